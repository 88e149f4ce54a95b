namespace eval olpadpath::paths {
    variable stageColumns {stage instance cell library from_pin to_pin in_edge out_edge
        sta_delay_ns sta_in_slew_ns sta_out_slew_ns in_supply_v out_supply_v in_threshold out_threshold
        in_slew_lower in_slew_upper slew_lower slew_upper}
}

# INPUTS

# Path list: name and endpoint command per line
proc olpadpath::paths::read_paths {path} {
    if {![file readable $path]} {
        error "paths: path list $path does not exist"
    }
    set channel [open $path r]
    set paths {}
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2 || ![regexp {^get_(ports|pins) \S+$} [lindex $line 1]]} {
            close $channel
            error "paths: $path line $number is not 'NAME {get_ports|get_pins OBJECT}'"
        }
        dict set paths [lindex $line 0] [lindex $line 1]
    }
    close $channel
    if {[dict size $paths] == 0} {
        error "paths: $path names no path"
    }
    return $paths
}

proc olpadpath::paths::netlist_cells {netlist} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp {\mmodule\s+(\w+)} $text -> top]} {
        error "paths: $netlist has no module"
    }
    set cells [lsort -unique [lmap {whole cell} [regexp -all -inline -line {^\s*(sg13g2_\w+)\s+\w+\s*\(} $text] {set cell}]]
    return [list $top $cells]
}

# Port loads of set_load lines in farads, per port
proc olpadpath::paths::sdc_loads {sdc capacitanceUnit} {
    set channel [open $sdc r]
    set text [read $channel]
    close $channel
    set loads {}
    foreach {whole value ports} [regexp -all -inline -line {^\s*set_load\s+(\S+)\s+\[get_ports\s+\{?([^\]\}]+)\}?\]} $text] {
        if {![olpadpath::is_number $value]} {
            error "paths: set_load '$value' in $sdc is not a number"
        }
        foreach port $ports {
            dict set loads $port [expr {$value * $capacitanceUnit}]
        }
    }
    return $loads
}

# Stub subcircuits (header and .ends) of the kit cells, for port order only, because
# write_path_spice takes the last token of every X line of a full netlist as a subcircuit name.
proc olpadpath::paths::stubs {kit cells} {
    set found {}
    dict for {class path} [dict get $kit netlists] {
        set channel [open $path r]
        set text [string map [list "\n+" " "] [read $channel]]
        close $channel
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && $name in $cells} {
                set ports [lmap token $rest {expr {[string match *=* $token] ? [continue] : $token}}]
                dict set found $name ".subckt $name [join $ports { }]\n.ends\n"
            }
        }
    }
    foreach cell $cells {
        if {![dict exists $found $cell]} {
            error "paths: cell $cell is in no kit netlist"
        }
    }
    return [join [lmap cell $cells {dict get $found $cell}] ""]
}

# STA

proc olpadpath::paths::sta_script {corner netlist top sdc paths dir} {
    set lines {}
    lappend lines "read_liberty [list [dict get $corner stdcell]]" "read_liberty [list [dict get $corner io]]"
    lappend lines "read_verilog [list [file normalize $netlist]]" "link_design $top"
    lappend lines "read_sdc [list [file normalize $sdc]]" "set_wire_load_model -name Zero"
    lappend lines "puts \"@@ violators\"" "report_check_types -max_capacitance -max_slew -violators" "puts \"@@ end\""
    dict for {name endpoint} $paths {
        foreach edge {rise fall} {
            set stem [file join $dir ${name}_$edge]
            lappend lines "puts \"@@ path $name $edge\""
            lappend lines "report_checks -${edge}_to \[$endpoint\] -path_delay max -fields {slew cap input_pins} -digits 6"
            lappend lines "puts \"@@ end\""
            lappend lines "write_path_spice -path_args {-${edge}_to \[$endpoint\] -path_delay max} -spice_file [list $stem/emitted.sp] -lib_subckt_file [list [file join $dir stubs.sp]] -model_file [list [file join $dir models.sp]] -power VDD -ground VSS -simulator ngspice"
        }
    }
    return [join $lines \n]\n
}

# Inside sta the script runs in the session itself, with its output captured; from tclsh it
# runs in a new sta. Either way the same file runs and every line it prints is checked.
proc olpadpath::paths::run_sta {script log} {
    if {[info commands ::sta::redirect_string_begin] ne "" && [info commands ::write_path_spice] ne ""} {
        # On a terminal Tcl writes stdout with CRLF line ends, and the capture keeps them for puts
        # lines but not for OpenSTA's own reports, so the captured text is brought to plain LF.
        ::sta::redirect_string_begin
        set failed [catch {uplevel #0 [list source $script]} message]
        set text [string map [list \r\n \n] [::sta::redirect_string_end]]
        set channel [open $log w]
        puts -nonewline $channel $text
        close $channel
        if {$failed} {
            error "paths: the OpenSTA session failed on $script (log $log): $message"
        }
    } else {
        if {[auto_execok sta] eq ""} {
            error "paths: sta (OpenSTA) is not on PATH"
        }
        if {[catch {exec sta -no_init -exit $script >& $log} message]} {
            error "paths: sta failed on $script (log $log): $message"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }
    set bad [regexp -all -inline -line {^(?:Warning|Error).*$} $text]
    if {[llength $bad] > 0} {
        error "paths: OpenSTA printed [llength $bad] warnings or errors (log $log), first: [lindex $bad 0]"
    }
    return $text
}

proc olpadpath::paths::lines {text} {
    return [split [string map [list \r\n \n] $text] \n]
}

proc olpadpath::paths::section {text name} {
    set lines [lines $text]
    set begin [lsearch -exact $lines "@@ $name"]
    set end [expr {$begin < 0 ? -1 : [lsearch -exact -start $begin $lines "@@ end"]}]
    if {$end < 0} {
        error "paths: the OpenSTA log has no section '$name'"
    }
    return [join [lrange $lines [expr {$begin + 1}] [expr {$end - 1}]] \n]
}

proc olpadpath::paths::check_violators {body} {
    foreach line [lines $body] {
        if {[string match "*VIOLATED*" $line]} {
            error "paths: OpenSTA reports a max_capacitance or max_slew violation:\n$body"
        }
    }
}

# Pins of the data path in a report_checks text report, from start to endpoint
proc olpadpath::paths::parse_report {body} {
    set pins {}
    set arrival 0
    foreach line [lines $body] {
        if {[string match "*data arrival time*" $line]} {
            set arrival 1
            break
        }
        if {[regexp {^\s*(?:([-0-9.eE]+)\s+)?([-0-9.eE]+)\s+([-0-9.eE]+)\s+([-0-9.eE]+)\s+([v^])\s+(\S+)\s+\((\S+)\)\s*$} \
                $line -> cap slew delay time edge pin cell]} {
            lappend pins [dict create pin $pin cell $cell edge [expr {$edge eq "^" ? "rise" : "fall"}] \
                cap $cap slew $slew delay $delay time $time]
        }
    }
    if {!$arrival || [llength $pins] < 2} {
        error "paths: the report has no data path:\n$body"
    }
    return $pins
}

# GATE STAGES

proc olpadpath::paths::library_of {corner cell} {
    variable cellLibraries
    foreach class {stdcell io} {
        set path [dict get $corner $class]
        if {![info exists cellLibraries($path)]} {
            set channel [open $path r]
            set cellLibraries($path) [lmap {whole name} [regexp -all -inline -line {^\s*cell\s*\(\s*"?(\w+)"?\s*\)} [read $channel]] {set name}]
            close $channel
        }
        if {$cell in $cellLibraries($path)} {
            return $class
        }
    }
    error "paths: cell $cell is in neither Liberty file of the corner"
}

# Supply and thresholds of one cell pin, from its library header and its related_power_pin
proc olpadpath::paths::pin_electrical {corner cell pin} {
    variable headers
    variable cells
    set class [library_of $corner $cell]
    set path [dict get $corner $class]
    if {![info exists headers($path)]} {
        set headers($path) [olpadpath::liberty::read_header $path $class]
    }
    set header $headers($path)
    if {$class eq "stdcell"} {
        return [list $class $header [olpadpath::liberty::supply $header]]
    }
    if {![info exists cells($path,$cell)]} {
        set cells($path,$cell) [olpadpath::liberty::read_cell $path $cell]
    }
    set name [lindex [split $pin /] end]
    if {![dict exists $cells($path,$cell) $name related_power_pin]} {
        error "paths: pin $name of $cell has no related_power_pin in $path"
    }
    return [list $class $header [olpadpath::liberty::supply $header [dict get $cells($path,$cell) $name related_power_pin]]]
}

# Stages of a path: each input pin followed by an output pin of the same instance
proc olpadpath::paths::stage_table {corner pins} {
    set stages {}
    set index 0
    for {set i 0} {$i < [llength $pins] - 1} {incr i} {
        set from [lindex $pins $i]
        set to [lindex $pins [expr {$i + 1}]]
        set instance [file dirname [dict get $from pin]]
        if {[dict get $from cell] in {in out} || $instance eq "." || $instance ne [file dirname [dict get $to pin]]} {
            continue
        }
        incr index
        lassign [pin_electrical $corner [dict get $from cell] [dict get $from pin]] class inHeader inSupply
        lassign [pin_electrical $corner [dict get $to cell] [dict get $to pin]] class outHeader outSupply
        set unit [expr {[dict get $outHeader time_unit_s] / 1e-9}]
        set inEdge [dict get $from edge]
        set outEdge [dict get $to edge]
        lappend stages [dict create stage $index instance $instance cell [dict get $from cell] library $class \
            from_pin [file tail [dict get $from pin]] to_pin [file tail [dict get $to pin]] \
            in_edge $inEdge out_edge $outEdge \
            sta_delay_ns [format %.6f [expr {([dict get $to time] - [dict get $from time]) * $unit}]] \
            sta_in_slew_ns [format %.6f [expr {[dict get $from slew] * $unit}]] \
            sta_out_slew_ns [format %.6f [expr {[dict get $to slew] * $unit}]] \
            in_supply_v $inSupply out_supply_v $outSupply \
            in_threshold [dict get $inHeader input_threshold_$inEdge] \
            out_threshold [dict get $outHeader output_threshold_$outEdge] \
            in_slew_lower [dict get $inHeader slew_lower_threshold_$inEdge] \
            in_slew_upper [dict get $inHeader slew_upper_threshold_$inEdge] \
            slew_lower [dict get $outHeader slew_lower_threshold_$outEdge] \
            slew_upper [dict get $outHeader slew_upper_threshold_$outEdge]]
    }
    if {[llength $stages] == 0} {
        error "paths: the path has no gate stage"
    }
    return $stages
}

proc olpadpath::paths::write_stages {path stages} {
    variable stageColumns
    set channel [open $path w]
    puts $channel "# generated by bin/olpadpath paths: gate stages of one path and edge, STA on the kit's Liberty"
    puts $channel [join $stageColumns ,]
    foreach stage $stages {
        puts $channel [join [lmap column $stageColumns {dict get $stage $column}] ,]
    }
    close $channel
}

proc olpadpath::paths::read_stages {path} {
    variable stageColumns
    if {![file readable $path]} {
        error "paths: stage table $path does not exist; run paths first"
    }
    set channel [open $path r]
    set lines [lsearch -all -inline -not -regexp [split [string trim [read $channel]] \n] {^#}]
    close $channel
    if {[lindex $lines 0] ne [join $stageColumns ,] || [llength $lines] < 2} {
        error "paths: stage table $path has no header or no stage"
    }
    return [olpadpath::csv_rows "paths: stage table $path" [lrange $lines 1 end] $stageColumns]
}

# RUN

# Shipped corners of a process name (typ, slow, fast) or one corner by its full name
proc olpadpath::paths::corners_of {kit name} {
    set corners [dict get $kit liberty_corners]
    if {[dict exists $corners $name]} {
        return [dict create $name [dict get $corners $name]]
    }
    set chosen [dict filter $corners script {corner info} {string match ${name}_* $corner}]
    if {[dict size $chosen] == 0} {
        error "paths: no shipped corner matches '$name' (corners: [join [dict keys $corners] {, }])"
    }
    return $chosen
}

# One corner timed in a working folder. write_path_spice names that folder in each deck's model
# include, so the include is pointed at the corner folder that the deck will end up in.
proc olpadpath::paths::time_corner {cornerName corner netlist top sdc paths stubText work dir} {
    set channel [open [file join $work stubs.sp] w]
    puts -nonewline $channel $stubText
    close $channel
    close [open [file join $work models.sp] w]
    dict for {name endpoint} $paths {
        foreach edge {rise fall} {
            file mkdir [file join $work ${name}_$edge]
        }
    }
    set script [file join $work sta.tcl]
    set channel [open $script w]
    puts -nonewline $channel [sta_script $corner $netlist $top $sdc $paths $work]
    close $channel
    puts "paths: OpenSTA at $cornerName"
    set log [run_sta $script [file join $work sta.log]]
    check_violators [section $log violators]

    set runs {}
    dict for {name endpoint} $paths {
        foreach edge {rise fall} {
            set folder [file join $work ${name}_$edge]
            set body [section $log "path $name $edge"]
            set channel [open [file join $folder report.txt] w]
            puts $channel $body
            close $channel
            set stages [stage_table $corner [parse_report $body]]
            write_stages [file join $folder stages.csv] $stages

            # emitted deck
            set emitted [glob -nocomplain -directory $folder emitted.sp*.sp]
            if {[llength $emitted] != 1} {
                error "paths: write_path_spice left [llength $emitted] decks for $name $edge in $folder"
            }
            set channel [open [lindex $emitted 0] r]
            set deck [read $channel]
            close $channel
            set channel [open [file join $folder emitted.sp] w]
            puts -nonewline $channel [string map [list [file join $work models.sp] [file join $dir models.sp]] $deck]
            close $channel
            file delete [lindex $emitted 0]

            set sum 0.0
            foreach stage $stages {
                set sum [expr {$sum + [dict get $stage sta_delay_ns]}]
            }
            puts [format "  %-10s %-4s %d stages, STA %.1f ps" $name $edge [llength $stages] [expr {1000 * $sum}]]
            lappend runs [list $cornerName $name $edge [file join $dir ${name}_$edge]]
        }
    }
    return $runs
}

# A rename onto an existing folder moves the source inside it, so the old corner folder is
# moved aside first and put back if the new one cannot take its place.
proc olpadpath::paths::replace {work dir} {
    set old $dir.old
    file delete -force $old
    if {[file exists $dir]} {
        file rename $dir $old
    }
    if {[catch {file rename $work $dir} message]} {
        if {[file exists $old]} {
            file rename $old $dir
        }
        error "paths: $work could not take the place of $dir: $message"
    }
    file delete -force $old
}

proc olpadpath::paths::run {options} {
    set start [clock milliseconds]
    set kit [olpadpath::kit::resolve [dict get $options -kit]]
    set netlist [dict get $options -netlist]
    set sdc [dict get $options -sdc]
    foreach path [list $netlist $sdc] {
        if {![file readable $path]} {
            error "paths: $path does not exist"
        }
    }
    set listPath [dict get $options -paths]
    if {$listPath eq ""} {
        set listPath [file rootname $netlist].paths
    }
    set paths [read_paths $listPath]
    lassign [netlist_cells $netlist] top cells
    set stubText [stubs $kit $cells]

    set corners [corners_of $kit [dict get $options -corner]]
    if {[info commands ::write_path_spice] ne "" && [dict size $corners] > 1} {
        error "paths: inside sta the session holds one corner's Liberty, so name one corner (of [join [dict keys $corners] {, }])"
    }

    # Each corner is timed in <corner>.new and replaces <corner> whole once it has succeeded, so a
    # failed run keeps the last good one. The correlate runs and k.csv of the old folder go with it.
    set results {}
    set written {}
    dict for {cornerName corner} $corners {
        set dir [file normalize [file join [dict get $options -out] $cornerName]]
        set work $dir.new
        file delete -force $work
        file mkdir $work
        if {[catch {time_corner $cornerName $corner $netlist $top $sdc $paths $stubText $work $dir} runs]} {
            file delete -force $dir.failed
            file rename $work $dir.failed
            error "[string map [list $work $dir.failed] $runs]\npaths: $dir is left as it was, and the failed run is in $dir.failed"
        }
        replace $work $dir
        file delete -force $dir.failed
        lappend results {*}$runs
        lappend written $dir
    }
    olpadpath::report::done paths $written $start
    return $results
}
