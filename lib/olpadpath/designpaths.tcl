namespace eval olpadpath::designpaths {
    variable period 5.0 ;# ns, long enough for every path of the bench to settle inside one cycle
    variable fields {slew cap input_pins}
    variable wireFloor 10e-3 ;# ohm
    variable fanoutCount 0
}

# MAPPING

# Yosys maps a design on one Liberty file alone and writes it as a flat Verilog netlist. Cells of
# the file that the design places by name are read from it as black boxes. Names that Verilog
# would escape are made plain, so that every instance and pin can stand as a SPICE node.
proc olpadpath::designpaths::map {lib design top dir} {
    if {[auto_execok yosys] eq ""} {
        error "libcheck: yosys is not on PATH"
    }
    if {![file readable $design]} {
        error "libcheck: design $design does not exist"
    }
    set ours [olpadpath::libcheck::library_cells $lib]
    set flops [olpadpath::libcheck::flop_cells $lib]
    file mkdir $dir
    set netlist [file join $dir mapped.v]
    set json [file join $dir mapped.json]
    file delete $netlist $json
    set library [file normalize $lib]
    set script [file join $dir map.ys]
    set channel [open $script w]
    puts $channel [join [list "read_liberty -lib $library" "read_verilog [file normalize $design]" "synth -top $top" \
        "dfflibmap -liberty $library" "abc -liberty $library" "opt_clean -purge" "rename -unescape" \
        "write_verilog -noattr -noexpr [file normalize $netlist]" "write_json [file normalize $json]"] \n]
    close $channel
    set log [file join $dir map.log]
    set out [file join $dir yosys.out]
    if {[catch {exec yosys -q -l $log -s $script >& $out} message]} {
        error "libcheck: yosys failed on $script: [olpadpath::libcheck::yosys_reason [list $out $log] $message] (log $log)"
    }
    set figures [olpadpath::libcheck::map_figures [olpadpath::libcheck::json_cells $json $top] $ours $flops]
    if {[dict get $figures foreign_cells] > 0} {
        error "libcheck: the mapped $top holds cells that are not in [file tail $lib]: [dict get $figures foreign]"
    }
    if {[dict get $figures flop_cells] == 0} {
        error "libcheck: the mapped $top holds no flip-flop of [file tail $lib], so it has no register-to-register path"
    }
    return [list $netlist $figures]
}

# NETLIST

# Instances, nets and ports of a flat Verilog netlist: instances {NAME {cell C pins {PIN NET ...}}},
# nets {NET {driver {INSTANCE PIN}|{port NAME} loads {{INSTANCE PIN} ...}}}. Pin directions
# come from the Liberty pins of each cell; a cell that no Liberty file given holds fails.
proc olpadpath::designpaths::read_netlist {path cellPins} {
    if {![file readable $path]} {
        error "libcheck: netlist $path does not exist"
    }
    set text [regsub -all {//[^\n]*} [olpadpath::libcheck::read_text $path] ""]
    set text [regsub -all {/\*.*?\*/} $text ""]
    set modules [regexp -all -inline {\mmodule\M} $text]
    if {[llength $modules] != 1} {
        error "libcheck: $path holds [llength $modules] modules; the bench reads one flat module"
    }
    set nets {}
    foreach {whole direction name} [regexp -all -inline {\m(input|output|inout)\s+(?:\[\s*\d+\s*:\s*\d+\s*\]\s*)?([A-Za-z_]\w*)\s*;} $text] {
        if {$direction eq "input"} {
            foreach bit [port_bits $text $name] {
                dict set nets $bit driver [list port $name]
            }
        }
    }
    set instances {}
    foreach {whole cell name body} [regexp -all -inline {\m([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(([^;]*)\)\s*;} $text] {
        if {$cell in {module}} {
            continue
        }
        if {![dict exists $cellPins $cell]} {
            error "libcheck: $path: instance $name is a $cell, which is in no Liberty file of the bench"
        }
        set pins {}
        foreach {whole pin net} [regexp -all -inline {\.([A-Za-z_]\w*)\s*\(\s*([^()]*?)\s*\)} $body] {
            if {![dict exists $cellPins $cell $pin]} {
                error "libcheck: $path: instance $name connects pin $pin, which $cell does not have"
            }
            dict set pins $pin $net
            if {$net eq "" || [regexp {^\d+'[bhd]} $net]} {
                continue
            }
            set direction [dict get $cellPins $cell $pin direction]
            if {$direction eq "output"} {
                if {[dict exists $nets $net driver]} {
                    error "libcheck: $path: net $net has two drivers"
                }
                dict set nets $net driver [list $name $pin]
            } else {
                set loads [expr {[dict exists $nets $net loads] ? [dict get $nets $net loads] : {}}]
                dict set nets $net loads [linsert $loads end [list $name $pin]]
            }
        }
        if {[dict exists $instances $name]} {
            error "libcheck: $path: instance $name is placed twice"
        }
        dict set instances $name [dict create cell $cell pins $pins]
    }
    if {[dict size $instances] == 0} {
        error "libcheck: $path places no cell"
    }
    return [dict create instances $instances nets $nets]
}

# Bit names of a port as OpenSTA names them: NAME, or NAME[i] over its range
proc olpadpath::designpaths::port_bits {text name} {
    if {[regexp "\\m(?:input|output|inout)\\s+\\\[\\s*(\\d+)\\s*:\\s*(\\d+)\\s*\\\]\\s*$name\\s*;" $text -> high low]} {
        set bits {}
        for {set i [expr {min($high, $low)}]} {$i <= max($high, $low)} {incr i} {
            lappend bits "$name\[$i\]"
        }
        return $bits
    }
    return [list $name]
}

# Nets driven by a cell and loaded by at least a given number of pins, as {NET DRIVER_PIN COUNT}
proc olpadpath::designpaths::heavy_nets {netlist minimum} {
    set heavy {}
    dict for {net info} [dict get $netlist nets] {
        if {![dict exists $info driver] || ![dict exists $info loads]} {
            continue
        }
        lassign [dict get $info driver] instance pin
        set count [llength [dict get $info loads]]
        if {$instance ne "port" && $count >= $minimum} {
            lappend heavy [list $net $instance/$pin $count]
        }
    }
    return [lsort -index 0 $heavy]
}

# LIBRARY

# Pins of every cell of a Liberty file, with their direction and capacitance
proc olpadpath::designpaths::library_pins {path} {
    set cells {}
    foreach cell [olpadpath::libcheck::library_cells $path] {
        dict set cells $cell [olpadpath::liberty::read_cell $path $cell]
    }
    return $cells
}

# Input transitions that every table of a Liberty file spans: the largest first and the least
# last value of its index_1 lists, in the file's time unit
proc olpadpath::designpaths::transition_range {path} {
    set text [olpadpath::libcheck::read_text $path]
    set start [string first "\n  cell (" $text]
    if {$start < 0} {
        error "libcheck: $path holds no cell"
    }
    set low -Inf
    set high Inf
    foreach {whole values} [regexp -all -inline {index_1\s*\(\s*"([^"]*)"\s*\)} [string range $text $start end]] {
        set numbers [lmap value [split $values ,] {string trim $value}]
        foreach number $numbers {
            if {![olpadpath::is_number $number]} {
                error "libcheck: $path has an index_1 value '$number' that is not a number"
            }
        }
        set low [expr {max($low, [lindex $numbers 0])}]
        set high [expr {min($high, [lindex $numbers end])}]
    }
    if {$low == -Inf} {
        error "libcheck: $path holds no table with an index_1"
    }
    return [list $low $high]
}

# STA

# Constraints of the bench: one clock on a port with a transition, and a transition on every other
# input; no wire load, since the written files define none
proc olpadpath::designpaths::sdc_text {clock clockTransition inputTransition} {
    variable period
    return [join [list "create_clock -name $clock -period $period \[get_ports $clock\]" \
        "set_clock_transition $clockTransition \[get_clocks $clock\]" \
        "set_input_transition $inputTransition \[delete_from_list \[all_inputs\] \[get_ports $clock\]\]" \
        "set_input_delay 0 -clock $clock \[delete_from_list \[all_inputs\] \[get_ports $clock\]\]" \
        "set_output_delay 0 -clock $clock \[all_outputs\]"] \n]\n
}

# Setup lines of an OpenSTA session on one stdcell file
proc olpadpath::designpaths::setup {lib netlist top sdc} {
    return [list "read_liberty [list [file normalize $lib]]" "read_verilog [list [file normalize $netlist]]" \
        "link_design $top" "read_sdc [list [file normalize $sdc]]"]
}

# Path reports of a section that holds one or more, split at their Startpoint lines
proc olpadpath::designpaths::split_reports {body} {
    set reports {}
    set current {}
    foreach line [olpadpath::paths::lines $body] {
        if {[string match "Startpoint:*" $line] && [llength $current] > 0} {
            lappend reports [join $current \n]
            set current {}
        }
        lappend current $line
    }
    if {[string match "*Startpoint:*" [join $current \n]]} {
        lappend reports [join $current \n]
    }
    return $reports
}

# report_checks arguments that pin one path down: its start, every pin after it with its edge,
# and its endpoint
proc olpadpath::designpaths::path_args {pins} {
    set args {}
    set last [expr {[llength $pins] - 1}]
    foreach pin $pins index [lsearch -all $pins *] {
        set edge [dict get $pin edge]
        set role [expr {$index == 0 ? "from" : ($index == $last ? "to" : "through")}]
        lappend args "-${edge}_$role \[get_pins [dict get $pin pin]\]"
    }
    return [join $args " "]
}

# Key of a path: its pins with their edges
proc olpadpath::designpaths::path_key {pins} {
    return [join [lmap pin $pins {string cat [dict get $pin pin] [expr {[dict get $pin edge] eq "rise" ? "^" : "v"}]}] " "]
}

# Paths of the bench on one file: the worst register-to-register paths, one per endpoint, and the
# worst such path through the driver of each heavy net; each {label LABEL run LABEL_EDGE net NET
# pins PINS}, with a path found twice kept once under its first label and the net it runs through. A path that ends on the
# register it starts from cannot be run, because its deck ties that register's data pin, so such
# paths are returned apart.
proc olpadpath::designpaths::find_paths {setupLines worst heavy dir} {
    set reach "-from \[all_registers -clock_pins\] -to \[all_registers -data_pins\]"
    variable fields
    set lines $setupLines
    lappend lines "puts \"@@ worst\"" "report_checks $reach -group_path_count $worst -endpoint_path_count 1 -path_delay max -fields {$fields} -digits 6" "puts \"@@ end\""
    foreach item $heavy {
        lassign $item net driver
        lappend lines "puts \"@@ net $driver\"" "report_checks $reach -through \[get_pins $driver\] -path_delay max -fields {$fields} -digits 6" "puts \"@@ end\""
    }
    set log [run_script $lines $dir find]

    set paths {}
    set reports [split_reports [olpadpath::paths::section $log worst]]
    if {[llength $reports] == 0} {
        error "libcheck: OpenSTA found no register-to-register path (log [file join $dir find.log])"
    }
    set index 0
    foreach report $reports {
        incr index
        lappend found [list worst$index "" $report]
    }
    foreach item $heavy {
        lassign $item net driver count
        set reports [split_reports [olpadpath::paths::section $log "net $driver"]]
        if {[llength $reports] != 1} {
            error "libcheck: OpenSTA gave [llength $reports] paths through $driver, the driver of net $net, where one was asked for"
        }
        lappend found [list [string map {/ _} $driver] $net [lindex $reports 0]]
    }
    set kept {}
    foreach item $found {
        lassign $item label net report
        set pins [olpadpath::paths::parse_report $report]
        set key [path_key $pins]
        if {[dict exists $kept $key]} {
            # a worst path that also runs through a heavy net names the net
            if {$net ne "" && [dict get $kept $key net] eq ""} {
                dict set kept $key net $net
            }
            continue
        }
        dict set kept $key [dict create label $label run ${label}_[dict get [lindex $pins end] edge] net $net pins $pins]
    }
    set loops {}
    dict for {key path} $kept {
        set pins [dict get $path pins]
        if {[file dirname [dict get [lindex $pins 0] pin]] eq [file dirname [dict get [lindex $pins end] pin]]} {
            lappend loops $path
        } else {
            lappend paths $path
        }
    }
    return [list $paths $loops]
}

# An OpenSTA script of setup lines and the given lines, written as dir/stem.tcl and run
proc olpadpath::designpaths::run_script {lines dir stem} {
    file mkdir $dir
    set script [file join $dir $stem.tcl]
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    return [olpadpath::paths::run_sta $script [file join $dir $stem.log]]
}

# Each path reported again on a file by its own pins, with its deck emitted and each stage's arcs
# printed where emit is set; {RUN {pins PINS arcs {INSTANCE TEXT}}}, the pins of each report
# being the path's own
proc olpadpath::designpaths::report_paths {setupLines paths dir stem {emit 0}} {
    variable fields
    set lines $setupLines
    foreach path $paths {
        set label [dict get $path run]
        set args [path_args [dict get $path pins]]
        lappend lines "puts \"@@ path $label\"" "report_checks $args -path_delay max -fields {$fields} -digits 6" "puts \"@@ end\""
        if {$emit} {
            set folder [file join $dir $label]
            file mkdir $folder
            foreach stale [glob -nocomplain -directory $folder emitted.sp*] {
                file delete $stale
            }
            lappend lines "write_path_spice -path_args {$args -path_delay max} -spice_file [list [file join $folder emitted.sp]] -lib_subckt_file [list [file join $dir stubs.sp]] -model_file [list [file join $dir models.sp]] -power VDD -ground VSS -simulator ngspice"
            foreach from [lrange [dict get $path pins] 0 end-1] to [lrange [dict get $path pins] 1 end] {
                set instance [file dirname [dict get $from pin]]
                if {$instance eq [file dirname [dict get $to pin]]} {
                    lappend lines {*}[arc_lines $label [dict get $from pin] [dict get $to pin]]
                }
            }
        }
    }
    set log [run_script $lines $dir $stem]
    set result {}
    foreach path $paths {
        set label [dict get $path run]
        set pins [olpadpath::paths::parse_report [olpadpath::paths::section $log "path $label"]]
        if {[path_key $pins] ne [path_key [dict get $path pins]]} {
            error "libcheck: OpenSTA timed another path for $label on the pins of the path found ([file join $dir $stem.log])"
        }
        dict set result $label pins $pins
        if {$emit} {
            foreach from [lrange $pins 0 end-1] to [lrange $pins 1 end] {
                set instance [file dirname [dict get $from pin]]
                if {$instance eq [file dirname [dict get $to pin]]} {
                    dict set result $label arcs $instance [olpadpath::paths::section $log "arcs $label $instance"]
                }
            }
        }
    }
    return $result
}

# The deck that write_path_spice left for a path, under one name
proc olpadpath::designpaths::emitted_deck {folder} {
    set decks [glob -nocomplain -directory $folder emitted.sp*.sp]
    if {[llength $decks] != 1} {
        error "libcheck: write_path_spice left [llength $decks] decks in $folder"
    }
    set text [olpadpath::libcheck::read_text [lindex $decks 0]]
    foreach stale [glob -nocomplain -directory $folder emitted.sp*] {
        file delete $stale
    }
    set channel [open [file join $folder emitted.sp] w]
    puts -nonewline $channel $text
    close $channel
    return $text
}

# Side state of a condition of single pins joined by & or *, such as "!A0&A1" or OpenSTA's
# "A1*!A2", as a dict of pin to 0 or 1
proc olpadpath::designpaths::when_state {when} {
    set state {}
    foreach term [split [string map {" " ""} $when] &*] {
        if {![regexp {^(!?)([A-Za-z_]\w*)$} $term -> bang pin]} {
            error "libcheck: condition '$when' is not single pins joined by & or *"
        }
        dict set state $pin [expr {$bang eq "!" ? 0 : 1}]
    }
    return $state
}

# OpenSTA lines that print every arc of one stage: its condition, edges and max delay in seconds
proc olpadpath::designpaths::arc_lines {label from to} {
    set instance [file dirname $from]
    return [list "puts \"@@ arcs $label $instance\"" \
        "foreach edge \[get_timing_edges -from \[get_pins $from\] -to \[get_pins $to\]\] { foreach arc \[\$edge timing_arcs\] { puts \"arc {\[\$edge cond\]} \[\$arc from_edge\] \[\$arc to_edge\] \[lindex \[\$edge arc_delays \$arc\] end\]\" } }" \
        "puts \"@@ end\""]
}

# Side state of the arc that OpenSTA timed a stage by: the arc of the stage's edges whose max
# delay is the stage's delay; "" where that arc has no condition. OpenSTA takes the worst of the
# conditional arcs of a pin pair, and write_path_spice does not tie the side inputs to its state.
proc olpadpath::designpaths::timed_state {body stage} {
    set edges [dict create ^ rise v fall]
    set arcs 0
    foreach line [olpadpath::paths::lines $body] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^arc \{([^\}]*)\} ([v^]) ([v^]) (\S+)$} $line -> when from to delay] || ![olpadpath::is_number $delay]} {
            error "libcheck: [dict get $stage instance]: unparsed arc line '$line'"
        }
        incr arcs
        if {[dict get $edges $from] ne [dict get $stage in_edge] || [dict get $edges $to] ne [dict get $stage out_edge]} {
            continue
        }
        if {abs($delay * 1e9 - [dict get $stage sta_delay_ns]) <= 1.5e-6} {
            return [expr {$when eq "" ? "" : [when_state $when]}]
        }
    }
    if {$arcs == 0} {
        error "libcheck: OpenSTA printed no arc of [dict get $stage instance] ([dict get $stage cell])"
    }
    error "libcheck: no arc of [dict get $stage instance] ([dict get $stage cell]) gives the [dict get $stage sta_delay_ns] ns that OpenSTA timed"
}

# BINDING

# Side input levels (0 or 1) under which a pin of a cell passes its edge to an output: the first
# side state of a combinational arc, and for a flip-flop's data pin the clock low and the clear
# inactive
proc olpadpath::designpaths::side_levels {facts pin} {
    set pins [dict get $facts pins]
    if {[dict get $facts ff] ne ""} {
        set roles [olpadpath::cellfacts::flop_roles $facts]
        if {$pin ne [dict get $roles data]} {
            error "libcheck: pin $pin of [dict get $facts name] is not its data pin; only a flip-flop's data pin can load a net of the bench"
        }
        set levels [dict create [dict get $roles clock] 0]
        if {[dict get $roles clear] ne ""} {
            dict set levels [dict get $roles clear] [expr {1 - [dict get $roles clear_level]}]
        }
        return $levels
    }
    foreach arc [olpadpath::cellfacts::combinational_arcs $facts] {
        if {[dict get $arc pin] eq $pin} {
            return [dict get [lindex [dict get $arc states] 0] side]
        }
    }
    error "libcheck: pin $pin of [dict get $facts name] switches no output"
}

# Lines of one cell instance with its supplies, side inputs and output loads, named as
# write_path_spice names the pins of a load
proc olpadpath::designpaths::instance_lines {instance facts pin levels netlist capacitances vdd} {
    set cell [dict get $facts name]
    set nodes [lmap port [dict get $facts ports] {string cat $instance / $port}]
    set lines [list "x$instance [join $nodes { }] $cell"]
    set count 0
    foreach port [dict get $facts ports] {
        if {$port eq $pin} {
            continue
        }
        incr count
        if {$port in {VDD VSS}} {
            lappend lines [format "vb%s_%d %s/%s 0 %.3f" $instance $count $instance $port [expr {$port eq "VDD" ? $vdd : 0.0}]]
        } elseif {[dict get $facts pins $port direction] eq "input"} {
            if {![dict exists $levels $port]} {
                error "libcheck: no level for input $port of $instance ($cell)"
            }
            lappend lines [format "vb%s_%d %s/%s 0 %.3f" $instance $count $instance $port [expr {[dict get $levels $port] * $vdd}]]
        } else {
            lappend lines {*}[fanout_lines $instance/$port [output_loads $netlist $instance $port] $netlist $capacitances]
        }
    }
    return $lines
}

# Load pins {INSTANCE PIN} of the net on an output; none where the output is open
proc olpadpath::designpaths::output_loads {netlist instance pin} {
    if {![dict exists $netlist instances $instance pins $pin]} {
        return {}
    }
    set net [dict get $netlist instances $instance pins $pin]
    if {$net eq "" || ![dict exists $netlist nets $net loads]} {
        return {}
    }
    return [dict get $netlist nets $net loads]
}

# The load on one node of a load cell: the summed pin capacitance of the pins its net drives, in
# the file being timed. It only sets how fast the load cell's own output swings. Placing those
# cells from the kit's netlist instead moved no path of tests/cases/fanout.v by more than 0.8
# percent at typ_1p20V_25C, and took the bench from 64 to 162 s on 2 cores.
proc olpadpath::designpaths::fanout_lines {node loads netlist capacitances} {
    variable fanoutCount
    if {[llength $loads] == 0} {
        return {}
    }
    set load 0.0
    foreach pin $loads {
        lassign $pin other otherPin
        set cell [dict get $netlist instances $other cell]
        if {![dict exists $capacitances $cell $otherPin]} {
            error "libcheck: pin $otherPin of $cell has no capacitance in the file being timed"
        }
        set load [expr {$load + [dict get $capacitances $cell $otherPin] * 1e-12}]
    }
    return [list [format "cfan%d %s 0 %g" [incr fanoutCount] $node $load]]
}

# Capacitance of each input pin in pF, as a table {CELL {PIN C}}: the largest of capacitance,
# rise_capacitance and fall_capacitance
proc olpadpath::designpaths::pin_capacitances {cellPins} {
    set table {}
    dict for {cell pins} $cellPins {
        dict for {pin info} $pins {
            if {[dict get $info direction] ne "input"} {
                continue
            }
            set values [lmap field {capacitance rise_capacitance fall_capacitance} {
                expr {[dict exists $info $field] ? [dict get $info $field] : [continue]}
            }]
            if {[llength $values] == 0} {
                error "libcheck: pin $pin of $cell has no capacitance"
            }
            dict set table $cell $pin [tcl::mathfunc::max {*}$values]
        }
    }
    return $table
}

# A path deck with the bench's own load pins. write_path_spice places the cell of every load pin
# of a net without parasitics, but ties its side inputs to 0, leaves its outputs open and places
# nothing at the endpoint. Each load cell is given side inputs under which it switches with the
# net, each of its outputs carries the pin capacitance of its own net, the capturing cell is placed
# at the endpoint, and the clock ramps at the STA clock transition. A deck whose load pins sit behind
# controlled sources, as they do where a wire load gives the nets parasitics, is refused.
proc olpadpath::designpaths::bind_loads {emitted stages timed endpoint netlist facts capacitances vdd} {
    variable wireFloor
    set lines [split $emitted \n]
    foreach line $lines {
        if {[regexp {^[Ee]\d+ } $line]} {
            error "libcheck: the emitted deck models a load pin by a controlled source ('$line'), as write_path_spice does where a wire load gives the nets parasitics; the bench times with no wire load"
        }
    }

    variable fanoutCount 0
    set levels [gate_levels $lines $stages $timed $facts]

    # A load cell that is also a gate of the path is that gate as the net finds it: its side inputs
    # as the path holds them and its path input before the path's edge.
    set onPath {}
    foreach stage $stages {
        set gate [dict get $stage instance]
        if {[dict exists $levels $gate]} {
            dict set onPath $gate [dict merge [dict get $levels $gate] \
                [dict create [dict get $stage from_pin] [expr {[dict get $stage in_edge] eq "rise" ? 0 : 1}]]]
        }
    }

    # load cells, with the side inputs that make them switch
    set out {}
    set inLoads 0
    set group ""
    set gate ""
    set gateCell ""
    foreach line $lines {
        # Pin-to-pin resistances below 10 mOhm are raised to it, because the 0.1 mOhm that
        # write_path_spice gives a net without parasitics fails the operating point of a deck
        # with many of them.
        if {[regexp {^(R\d+ \S+ \S+) (\S+)$} $line -> head value] && [olpadpath::is_number $value] && $value < $wireFloor} {
            set line [format "%s %g" $head $wireFloor]
        }

        # write_path_spice ties the clear of a launching register to 0 unless the clear's net
        # holds a constant, so it is tied inactive here
        if {[regexp {^\* Gate (\S+) } $line -> gate]} {
            set gateCell ""
        } elseif {[string match ".ends*" $line]} {
            set gate ""
            set gateCell ""
        } elseif {$gate ne "" && [regexp {^x(\S+) .* (\S+)$} $line -> instance cell] && $instance eq $gate} {
            set gateCell $cell
        } elseif {$gateCell ne "" && [dict get $facts $gateCell ff] ne "" \
                && [regexp {^(v\d+) (\S+)/(\S+) 0 \S+$} $line -> source instance port] && $instance eq $gate} {
            set roles [olpadpath::cellfacts::flop_roles [dict get $facts $gateCell]]
            if {$port eq [dict get $roles clear]} {
                set line [format "%s %s/%s 0 %.3f" $source $instance $port [expr {(1 - [dict get $roles clear_level]) * $vdd}]]
            }
        } elseif {$gateCell ne "" && [regexp {^(v\d+) (\S+)/(\S+) 0 \S+$} $line -> source instance port] && $instance eq $gate \
                && [dict exists $levels $gate $port]} {
            set line [format "%s %s/%s 0 %.3f" $source $instance $port [expr {[dict get $levels $gate $port] * $vdd}]]
        }

        if {$group ne ""} {
            if {[regexp {^v\d+ (\S+)/(\S+) 0 \S+$} $line -> instance port] && $instance eq [dict get $group instance]} {
                dict lappend group tied $port
                continue
            }
            lappend out {*}[load_lines $group $onPath $facts $netlist $capacitances $vdd]
            set group ""
        }
        if {[string match "\\* Load pins*" $line]} {
            set inLoads 1
        } elseif {[string match "\\* Net *" $line] || [string match ".ends*" $line]} {
            set inLoads 0
        }
        if {$inLoads && [regexp {^x(\S+) (.*) (\S+)$} $line -> instance nodes cell]} {
            if {![dict exists $facts $cell]} {
                error "libcheck: load cell $cell of $instance has no facts"
            }
            set ports [dict get $facts $cell ports]
            if {[llength $nodes] != [llength $ports]} {
                error "libcheck: load $instance in the emitted deck has [llength $nodes] nodes, $cell has [llength $ports] ports"
            }
            set group [dict create instance $instance cell $cell tied {}]
            continue
        }
        lappend out $line
    }
    if {$group ne ""} {
        lappend out {*}[load_lines $group $onPath $facts $netlist $capacitances $vdd]
    }

    # capturing cell at the endpoint
    lassign $endpoint instance cell pin
    set ends [lsearch -all -regexp $out {^\.ends}]
    if {[llength $ends] == 0} {
        error "libcheck: the emitted deck has no stage subcircuit"
    }
    set capture [instance_lines $instance [dict get $facts $cell] $pin [side_levels [dict get $facts $cell] $pin] $netlist $capacitances $vdd]
    set out [linsert $out [lindex $ends end] "* Capturing cell" {*}$capture]
    return [join [clock_ramps $out [lindex $stages 0]] \n]
}

# Side input levels of each combinational gate of the path under which it passes its input edge
# to the output edge of the STA path: the state of the arc that OpenSTA timed it by where that arc
# has a 'when' (timed, by instance). Otherwise a gate whose ties from write_path_spice pass the
# edge keeps them, and one whose ties do not takes the first side state that does; write_path_spice
# ties a gate without regard to the edge, so the select of a mux can be tied for the other sense.
proc olpadpath::designpaths::gate_levels {lines stages timed facts} {
    set ties {}
    set gate ""
    foreach line $lines {
        if {[regexp {^\* Gate (\S+) } $line -> gate]} {
            continue
        }
        if {[string match ".ends*" $line] || [string match "\\* Load pins*" $line]} {
            set gate ""
        } elseif {$gate ne "" && [regexp {^v\d+ (\S+)/(\S+) 0 (\S+)$} $line -> instance port value] && $instance eq $gate} {
            dict set ties $gate $port $value
        }
    }
    set levels {}
    foreach stage $stages {
        set cell [dict get $stage cell]
        set gate [dict get $stage instance]
        if {[dict get $facts $cell ff] ne ""} {
            continue
        }
        set pin [dict get $stage from_pin]
        set want [expr {[dict get $stage in_edge] eq [dict get $stage out_edge] ? "positive_unate" : "negative_unate"}]
        set state [expr {[dict exists $timed $gate] ? [dict get $timed $gate] : ""}]
        set chosen ""
        set found 0
        set kept 0
        foreach arc [olpadpath::cellfacts::combinational_arcs [dict get $facts $cell]] {
            if {[dict get $arc pin] ne $pin || [dict get $arc output] ne [dict get $stage to_pin]} {
                continue
            }
            foreach state [dict get $arc states] {
                if {[dict get $state sense] ne $want} {
                    continue
                }
                set side [dict get $state side]
                set same 1
                dict for {port level} $side {
                    if {$timed ne "" && [dict exists $timed $gate] && [dict get $timed $gate] ne ""} {
                        set reference [expr {[dict exists $timed $gate $port] ? [dict get $timed $gate $port] : -1}]
                    } elseif {[dict exists $ties $gate $port]} {
                        set reference [expr {[dict get $ties $gate $port] / [dict get $stage in_supply_v]}]
                    } else {
                        set reference -1
                    }
                    if {abs($reference - $level) > 1e-3} {
                        set same 0
                    }
                }
                if {$same && !$kept} {
                    set chosen $side
                    set kept 1
                }
                if {!$found} {
                    set chosen $side
                    set found 1
                }
            }
        }
        if {[dict exists $timed $gate] && [dict get $timed $gate] ne "" && !$kept} {
            error "libcheck: the arc that OpenSTA timed $gate ($cell) by, when [dict get $timed $gate], does not take [dict get $stage from_pin] [dict get $stage in_edge] to [dict get $stage to_pin] [dict get $stage out_edge]"
        }
        if {!$found} {
            error "libcheck: $gate ($cell) has no side state under which [dict get $stage from_pin] [dict get $stage in_edge] gives [dict get $stage to_pin] [dict get $stage out_edge]"
        }
        dict set levels $gate $chosen
    }
    return $levels
}

# Lines of one load cell of the emitted deck: the pin on the net is its one input without a source
proc olpadpath::designpaths::load_lines {group onPath facts netlist capacitances vdd} {
    set instance [dict get $group instance]
    set cellFacts [dict get $facts [dict get $group cell]]
    set tied [dict get $group tied]
    set open [lmap port [dict get $cellFacts ports] {
        expr {$port ni $tied && $port ni {VDD VSS} && [dict get $cellFacts pins $port direction] eq "input" ? $port : [continue]}
    }]
    if {[llength $open] != 1} {
        error "libcheck: load $instance has [llength $open] inputs without a source in the emitted deck ([join $open {, }]), where one is on the net"
    }
    set pin [lindex $open 0]
    if {[dict exists $onPath $instance]} {
        set levels [dict remove [dict get $onPath $instance] $pin]
    } else {
        set levels [side_levels $cellFacts $pin]
    }
    return [instance_lines $instance $cellFacts $pin $levels $netlist $capacitances $vdd]
}

# The clock source with each edge ramped at the STA transition of the launching clock pin, taken
# from its slew thresholds to the full swing, about the same half-swing time
proc olpadpath::designpaths::clock_ramps {lines first} {
    set ramp [expr {[dict get $first sta_in_slew_ns] * 1e-9 / ([dict get $first in_slew_upper] - [dict get $first in_slew_lower])}]
    set start [lsearch -regexp $lines {^v1\s+\S+\s+0\s+pwl\s*\(}]
    if {$start < 0} {
        error "libcheck: the emitted deck has no clock source"
    }
    set end [lsearch -start $start -regexp $lines {^\+\)}]
    if {$end < 0} {
        error "libcheck: the clock source of the emitted deck does not end"
    }
    set points [olpadpath::bind::pwl_points [lrange $lines $start $end]]
    set moved {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} {
            break
        }
        if {$v0 != $v1} {
            set middle [expr {($t0 + $t1) / 2.0}]
            lappend moved [expr {$middle - $ramp / 2}] $v0 [expr {$middle + $ramp / 2}] $v1
        }
    }
    set times [lmap {t v} $moved {set t}]
    if {[llength $moved] == 0 || [lindex $times 0] <= 0 || [lsort -real $times] ne $times} {
        error "libcheck: the clock of the emitted deck cannot take a ramp of [format %.1f [expr {$ramp * 1e12}]] ps"
    }
    set source [list [lindex $lines $start] [format "+%.6e %.4e" 0.0 [lindex $points 1]]]
    foreach {t v} $moved {
        lappend source [format "+%.6e %.4e" $t $v]
    }
    lappend source [format "+%.6e %.4e" [lindex $points end-1] [lindex $points end]] "+)"
    return [concat [lrange $lines 0 [expr {$start - 1}]] $source [lrange $lines [expr {$end + 1}] end]]
}

# BENCH

# Largest magnitude of a list of signed errors; a list without one fails
proc olpadpath::designpaths::worst_magnitude {errors} {
    if {[llength $errors] == 0} {
        error "libcheck: no path error to take the worst of"
    }
    return [tcl::mathfunc::max {*}[lmap error $errors {expr {abs($error)}}]]
}

# The bench's options and library checked before any run: the transitions lie within every
# table of the file, the counts are whole, and the file is the corner's and defines no default wire
# load; the file's time unit in ns
proc olpadpath::designpaths::check_library {lib name vdd options} {
    foreach option {-clock_transition -input_transition} {
        set value [dict get $options $option]
        if {![olpadpath::is_number $value] || $value <= 0} {
            error "libcheck: $option must be a transition in ns above 0, not '$value'"
        }
    }
    foreach option {-worst -heavy} {
        set value [dict get $options $option]
        if {![string is integer -strict $value] || $value < 1} {
            error "libcheck: $option must be a whole number of at least 1, not '$value'"
        }
    }
    if {![file readable $lib]} {
        error "libcheck: Liberty file $lib does not exist; run liberty -corner $name first"
    }
    set header [olpadpath::liberty::read_header $lib stdcell]
    if {abs([olpadpath::liberty::supply $header] - $vdd) > 1e-6} {
        error [format "libcheck: %s is characterised at %.2f V, not at the %.2f V of %s" [file tail $lib] [olpadpath::liberty::supply $header] $vdd $name]
    }
    if {[regexp -line {^\s*default_wire_load\s*:} [olpadpath::libcheck::read_text $lib]]} {
        error "libcheck: [file tail $lib] names a default wire load, which would give the nets parasitics; the bench times with none"
    }
    set unit [expr {[dict get $header time_unit_s] / 1e-9}]
    lassign [transition_range $lib] low high
    foreach option {-clock_transition -input_transition} {
        set value [expr {[dict get $options $option] / $unit}]
        if {$value < $low || $value > $high} {
            error [format "libcheck: %s %s ns lies outside the input transitions that every table of %s spans (%g to %g ns)" \
                $option [dict get $options $option] [file tail $lib] [expr {$low * $unit}] [expr {$high * $unit}]]
        }
    }
    return $unit
}

# A design mapped on a written stdcell file, timed in OpenSTA on it, and its worst paths and the
# worst path through each heavy net run in ngspice at the file's corner with real load cells; at a
# shipped corner the kit's own file is timed on the same paths. Report lines, figures printed.
proc olpadpath::designpaths::bench {kit corner lib options dir} {
    set dir [file normalize $dir]
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    check_library $lib $name $vdd $options

    # kit files of the process: the shipped corner, else the nearest one
    set shipped [olpadpath::kit::shipped_corner $kit $name]
    set base $shipped
    if {$base eq ""} {
        set base [olpadpath::direct::nearest_base $kit [dict get {tt typ ss slow ff fast} [dict get $corner process]] $vdd]
    }
    set baseInfo [dict get $kit liberty_corners $base]
    set kitLib [dict get $baseInfo stdcell]

    # mapping and netlist
    set design [dict get $options -design]
    set top [dict get $options -top]
    lassign [map $lib $design $top [file join $dir map]] netlistPath figures
    puts "libcheck: [file tail $design] mapped on [file tail $lib]: [dict get $figures cells] cells, [dict get $figures flop_cells] of them flip-flops"
    set ourPins [library_pins $lib]
    set capacitances [pin_capacitances $ourPins]
    set netlist [read_netlist $netlistPath $ourPins]
    set used [lsort -unique [lmap {instance info} [dict get $netlist instances] {dict get $info cell}]]
    set heavy [heavy_nets $netlist [dict get $options -heavy]]

    # paths on our file, then on the kit's
    set sdc [file join $dir bench.sdc]
    set channel [open $sdc w]
    puts -nonewline $channel [sdc_text [dict get $options -clock] [dict get $options -clock_transition] [dict get $options -input_transition]]
    close $channel
    set ours [setup $lib $netlistPath $top $sdc]
    lassign [find_paths $ours [dict get $options -worst] $heavy $dir] paths loops
    foreach loop $loops {
        puts "libcheck: [dict get $loop run] is not run: it ends on the register it starts from ([path_key [dict get $loop pins]])"
    }
    if {[llength $paths] == 0} {
        error "libcheck: every path found ends on the register it starts from, so none can be run"
    }
    set channel [open [file join $dir stubs.sp] w]
    puts -nonewline $channel [olpadpath::paths::stubs $kit $used]
    close $channel
    close [open [file join $dir models.sp] w]
    set emitted [report_paths $ours $paths $dir emit 1]
    set kitPins {}
    if {$shipped ne ""} {
        set kitPins [report_paths [setup $kitLib $netlistPath $top $sdc] $paths $dir kit]
    }

    # facts of the cells, from the kit's file
    set facts {}
    foreach cell $used {
        dict set facts $cell [olpadpath::cellfacts::read $kit $cell $kitLib]
    }

    # decks
    set shim [olpadpath::shim::write $kit [file join $dir antenna_shim.lib]]
    set setting [dict create shim $shim corner_lines [olpadpath::kit::corner_lines $kit [dict get $corner process]] \
        netlists [list [dict get $kit netlists stdcell]] temp $temp vdd $vdd iovdd [dict get $baseInfo iovdd] loads {}]
    set ourCorner [dict create stdcell [file normalize $lib] io [dict get $baseInfo io]]
    set jobs {}
    foreach path $paths {
        set run [dict get $path run]
        set folder [file join $dir $run]
        set pins [dict get $path pins]
        set stages [olpadpath::paths::stage_table $ourCorner $pins]
        set last [lindex $pins end]
        set endpoint [list [file dirname [dict get $last pin]] [dict get $last cell] [file tail [dict get $last pin]]]
        set timed {}
        foreach stage $stages {
            set cell [dict get $stage cell]
            if {[dict get $facts $cell ff] ne ""} {
                continue
            }
            dict set timed [dict get $stage instance] [timed_state [dict get $emitted $run arcs [dict get $stage instance]] $stage]
        }
        set deck [bind_loads [emitted_deck $folder] $stages $timed $endpoint $netlist $facts $capacitances $vdd]
        lappend jobs [olpadpath::correlate::bind_job $kit $ourCorner $folder [file join $folder run] $deck $stages $setting]
    }
    olpadpath::pool::run $jobs -workers [dict get $options -workers] -label libcheck -cache [dict get $options -cache]

    # figures
    set kitCorner [dict create stdcell $kitLib io [dict get $baseInfo io]]
    set lines [list "# generated by bin/olpadpath libcheck -check paths -corner $name: [file tail $design] mapped by Yosys on [file tail $lib] alone, timed in OpenSTA on it with no wire load (the file defines none), a clock transition of [dict get $options -clock_transition] ns and input transitions of [dict get $options -input_transition] ns, against ngspice runs of the same paths at $vdd V, $temp C with the kit's netlist of every load cell and of the capturing register" \
        "# error = (OpenSTA - ngspice) / ngspice; a path through a heavy net names the net and its load pins"]
    if {$shipped ne ""} {
        lappend lines "# kit = OpenSTA on [file tail $kitLib] for the same pins, against the same runs"
    } else {
        lappend lines "# $name is no shipped corner, so the kit's file is not timed"
    }
    foreach loop $loops {
        lappend lines "# not run: [dict get $loop run] ends on the register it starts from"
    }
    lappend lines ""
    set errors {}
    set kitErrors {}
    set loads [dict create {*}[concat {*}[lmap item $heavy {list [lindex $item 0] [lindex $item 2]}]]]
    foreach path $paths job $jobs {
        set run [dict get $path run]
        set result [olpadpath::correlate::figures $job]
        set spice [dict get $result ngspice_path_ns]
        set sta [dict get $result sta_path_ns]
        if {$spice <= 0} {
            error "libcheck: $run has an ngspice path delay of $spice ns"
        }
        set error [expr {100.0 * ($sta - $spice) / $spice}]
        set net [dict get $path net]
        set heading [format "%-22s %3d stages  ours %8.1f ps  ngspice %8.1f ps  error %+6.2f%%" $run [llength [dict get $result rows]] [expr {1000 * $sta}] [expr {1000 * $spice}] $error]
        set kitStages {}
        if {$shipped ne ""} {
            set kitStages [olpadpath::paths::stage_table $kitCorner [dict get $kitPins $run pins]]
            set kitSta [tcl::mathop::+ 0.0 {*}[lmap stage $kitStages {dict get $stage sta_delay_ns}]]
            set kitError [expr {100.0 * ($kitSta - $spice) / $spice}]
            append heading [format "  kit %8.1f ps  error %+6.2f%%" [expr {1000 * $kitSta}] $kitError]
            lappend kitErrors $kitError
            puts [format "kit_path_error_pct_%s = %.4f" $run $kitError]
        }
        if {$net ne ""} {
            append heading "  through $net ([dict get $loads $net] pins)"
        }
        lappend lines $heading
        foreach row [dict get $result rows] index [lsearch -all [dict get $result rows] *] {
            set line [format "    %-28s %-15s %-9s %8.1f %8.1f %+7.2f%%" [dict get $row instance] [dict get $row cell] \
                "[dict get $row from_pin]->[dict get $row to_pin]" [expr {1000 * [dict get $row sta_delay_ns]}] \
                [expr {1000 * [dict get $row ngspice_delay_ns]}] \
                [expr {100.0 * ([dict get $row sta_delay_ns] - [dict get $row ngspice_delay_ns]) / [dict get $row ngspice_delay_ns]}]]
            if {$shipped ne ""} {
                set kitStage [lindex $kitStages $index]
                append line [format " %8.1f %+7.2f%%" [expr {1000 * [dict get $kitStage sta_delay_ns]}] \
                    [expr {100.0 * ([dict get $kitStage sta_delay_ns] - [dict get $row ngspice_delay_ns]) / [dict get $row ngspice_delay_ns]}]]
            }
            lappend lines $line
        }
        lappend lines ""
        puts [format "liberty_path_error_pct_%s = %.4f" $run $error]
        lappend errors $error
    }
    puts [join $lines \n]
    if {$shipped ne ""} {
        puts [format "kit_path_error_worst_pct = %.4f" [worst_magnitude $kitErrors]]
    }
    puts [format "liberty_path_error_worst_pct = %.4f" [worst_magnitude $errors]]
    return $lines
}
