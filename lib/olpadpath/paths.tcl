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

# Slice file of a process: the netlist's name with _PROCESS and the extension where that file
# exists, else the netlist's name with the extension. The SDC sets the pad loads, so a process
# other than tt must have its own.
proc olpadpath::paths::process_file {netlist process extension} {
    set root [file rootname $netlist]
    set own ${root}_$process.$extension
    if {[file readable $own]} {
        return $own
    }
    if {$extension eq "sdc" && $process ne "tt"} {
        error "paths: $own does not exist, and the pad loads of $process must come from an SDC of its own"
    }
    return $root.$extension
}

# SDC of a paths run in its corner folder, or the one given
proc olpadpath::paths::run_sdc {folder given} {
    if {$given ne ""} {
        return $given
    }
    set path [file join $folder slice.sdc]
    if {![file readable $path]} {
        error "paths: $folder holds no slice.sdc, the SDC its path runs were timed with; run paths again"
    }
    return $path
}

# Netlist and path list that a corner's path runs were timed with, which paths keeps beside its SDC
proc olpadpath::paths::run_sources {folder} {
    set sources {}
    foreach {name what} {slice.v netlist slice.paths "path list"} {
        set path [file join $folder $name]
        if {![file readable $path]} {
            error "paths: $folder holds no $name, the $what its path runs were timed with; run paths again"
        }
        lappend sources $path
    }
    return $sources
}

# Instance and cell whose pad pin a port connects to
proc olpadpath::paths::pad_of_port {netlist port} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set found {}
    foreach {whole cell instance connections} [regexp -all -inline {(sg13g2_\w+)\s+(\w+)\s*\(([^;]*)\)\s*;} $text] {
        if {[regexp "\\.pad\\(\\s*$port\\s*\\)" $connections]} {
            lappend found [list $instance $cell]
        }
    }
    if {[llength $found] != 1} {
        error "paths: port $port reaches the pad pin of [llength $found] instances in $netlist; one is expected"
    }
    return [lindex $found 0]
}

# Shipped corners of one process (tt, ss, ff)
proc olpadpath::paths::process_corners {kit process} {
    set chosen [dict filter [dict get $kit liberty_corners] script {corner info} {expr {[dict get $info process] eq $process}}]
    if {[dict size $chosen] == 0} {
        error "paths: the kit ships no Liberty corner of process '$process'"
    }
    return $chosen
}

# Room for an external load on a pad pin: its max_capacitance less the greatest capacitance of its
# own that OpenSTA adds to the port load (the upper end of the rise and fall ranges where the
# library gives them), in pF, at the corner with the least room
proc olpadpath::paths::pad_room {corners cell pin} {
    set least ""
    dict for {name corner} $corners {
        set path [dict get $corner io]
        set unit [expr {[dict get [olpadpath::liberty::read_header $path io] capacitance_unit_f] / 1e-12}]
        set pins [olpadpath::liberty::read_cell $path $cell]
        if {![dict exists $pins $pin]} {
            error "paths: $cell has no pin $pin in $path"
        }
        set info [dict get $pins $pin]
        if {![dict exists $info max_capacitance]} {
            error "paths: pin $pin of $cell has no max_capacitance in $path"
        }
        set own 0.0
        foreach field {capacitance rise_capacitance fall_capacitance rise_capacitance_range fall_capacitance_range} {
            if {[dict exists $info $field]} {
                set own [expr {max($own, [lindex [dict get $info $field] end])}]
            }
        }
        set limit [expr {[dict get $info max_capacitance] * $unit}]
        set own [expr {$own * $unit}]
        set room [expr {$limit - $own}]
        if {$least eq "" || $room < [dict get $least room_pf]} {
            set least [dict create corner $name max_capacitance_pf $limit own_pf $own room_pf $room]
        }
    }
    if {$least eq ""} {
        error "paths: no shipped corner to take the room of $cell/$pin from"
    }
    return $least
}

# Load written into an SDC for a room in pF, rounded down to 10 fF. It must stay below the limit
# rather than on it, because at its own max_capacitance the 16 mA pad already exceeds its 1.20 ns
# max_transition in the kit's table (1.2002 ns at slow_1p35V_125C behind the slice's sg13g2_buf_8).
proc olpadpath::paths::rounded_load {room} {
    if {![olpadpath::is_number $room]} {
        error "paths: room '$room' is not a number of pF"
    }
    set load [expr {floor($room * 100 + 1e-9) / 100.0}]
    if {$load < 0.01} {
        error [format "paths: %.4f pF of room leaves no external load of 10 fF or more" $room]
    }
    return [format %.2f $load]
}

# SDC text with its set_load lines replaced by one line per port, in place of the first. The ports
# must be the ones that the text loads.
proc olpadpath::paths::replace_loads {text loads} {
    set lines {}
    set loaded {}
    foreach line [split $text \n] {
        if {![regexp {^\s*set_load\s+\S+\s+\[get_ports\s+\{?([^\]\}]+)\}?\]\s*$} $line -> ports]} {
            lappend lines $line
            continue
        }
        if {[llength $loaded] == 0} {
            dict for {port load} $loads {
                lappend lines "set_load $load \[get_ports $port\]"
            }
        }
        lappend loaded {*}$ports
    }
    if {[llength $loaded] == 0} {
        error "paths: the SDC has no set_load line to replace"
    }
    if {[lsort $loaded] ne [lsort [dict keys $loads]]} {
        error "paths: the SDC loads [join [lsort $loaded] {, }], but loads are given for [join [lsort [dict keys $loads]] {, }]"
    }
    return [join $lines \n]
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
    # OpenSTA leaves a capacitance violation of less than 1 fF out of the violator list, because it
    # compares the slack in farads with a fuzzy zero, so the worst pin of each check is reported too.
    lappend lines "puts \"@@ violators\"" "report_check_types -max_capacitance -max_slew -violators" \
        "report_check_types -max_capacitance -max_slew -verbose" "puts \"@@ end\""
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

# An OpenSTA script of the given setup lines and a max-delay report of each run (NAME_EDGE), to
# the endpoint of its path in the path list; written as dir/stem.tcl, run, and its log returned
proc olpadpath::paths::report_runs {setup runs endpoints dir stem} {
    set lines $setup
    foreach run $runs {
        regexp {^(.*)_(rise|fall)$} $run -> name edge
        if {![dict exists $endpoints $name]} {
            error "paths: path $name is not in the path list"
        }
        lappend lines "puts \"@@ path $name $edge\"" \
            "report_checks -${edge}_to \[[dict get $endpoints $name]\] -path_delay max -fields {slew cap input_pins} -digits 6" \
            "puts \"@@ end\""
    }
    file mkdir $dir
    set script [file join $dir $stem.tcl]
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    return [run_sta $script [file join $dir $stem.log]]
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

# Shipped corners of a process name (typ, slow, fast) or one corner by its own or its I/O file's name
proc olpadpath::paths::corners_of {kit name} {
    set corners [dict get $kit liberty_corners]
    set shipped [olpadpath::kit::shipped_corner $kit $name]
    if {$shipped ne ""} {
        return [dict create $shipped [dict get $corners $shipped]]
    }
    set chosen [dict filter $corners script {corner info} {string match ${name}_* $corner}]
    if {[dict size $chosen] == 0} {
        error "paths: no shipped corner matches '$name' (corners: [join [dict keys $corners] {, }])"
    }
    return $chosen
}

# One corner timed in a working folder. write_path_spice names that folder in each deck's model
# include, so the include is pointed at the corner folder that the deck will end up in.
proc olpadpath::paths::time_corner {cornerName corner netlist top sdc listPath stubText work dir} {
    set paths [read_paths $listPath]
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
    file copy -force $sdc [file join $work slice.sdc]
    file copy -force $netlist [file join $work slice.v]
    file copy -force $listPath [file join $work slice.paths]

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
    if {![file readable $netlist]} {
        error "paths: $netlist does not exist"
    }
    set corners [corners_of $kit [dict get $options -corner]]
    if {[info commands ::write_path_spice] ne "" && [dict size $corners] > 1} {
        error "paths: inside sta the session holds one corner's Liberty, so name one corner (of [join [dict keys $corners] {, }])"
    }

    # SDC and path list of each corner's process, unless given
    set inputs {}
    dict for {cornerName corner} $corners {
        set process [dict get $corner process]
        set sdc [dict get $options -sdc]
        if {$sdc eq ""} {
            set sdc [process_file $netlist $process sdc]
        }
        set listPath [dict get $options -paths]
        if {$listPath eq ""} {
            set listPath [process_file $netlist $process paths]
        }
        if {![file readable $sdc]} {
            error "paths: $sdc does not exist"
        }
        read_paths $listPath
        dict set inputs $cornerName [list $sdc $listPath]
    }
    lassign [netlist_cells $netlist] top cells
    set stubText [stubs $kit $cells]

    # Every corner is timed in <corner>.new, and the corners replace their folders whole only once
    # all have succeeded, so a failed run keeps the last good ones. The correlate runs and k.csv of
    # an old folder go with it.
    set results {}
    set written {}
    dict for {cornerName corner} $corners {
        set dir [file normalize [file join [dict get $options -out] $cornerName]]
        set work $dir.new
        file delete -force $work
        file mkdir $work
        lassign [dict get $inputs $cornerName] sdc listPath
        puts "paths: $cornerName with [file tail $sdc] and [file tail $listPath]"
        puts [join [olpadpath::kit::corner_summary $kit $cornerName] \n]
        if {[catch {time_corner $cornerName $corner $netlist $top $sdc $listPath $stubText $work $dir} runs]} {
            foreach done $written {
                file delete -force $done.new
            }
            file delete -force $dir.failed
            file rename $work $dir.failed
            error "[string map [list $work $dir.failed] $runs]\npaths: $dir and the other corners are left as they were, and the failed run is in $dir.failed"
        }
        lappend results {*}$runs
        lappend written $dir
    }
    foreach dir $written {
        replace $dir.new $dir
        file delete -force $dir.failed
    }
    olpadpath::report::done paths $written $start
    return $results
}
