set home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $home lib]
package require olpadpath
cd $home

set defaults [dict create -kit ihp-sg13g2 -corners {typ_1p20V_25C u_1p40V_60C} \
    -cells {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_buf_8} \
    -loads {2 4 10} -slow 400 -methods all -liberty liberty -out build/studies/pin_capacitance \
    -report build/studies/pin_capacitance/summary.txt -cache build/cache -per_deck 24 -workers 2 -benches 1]
if {[catch {olpadpath::options pin_capacitance $defaults $argv} options]} {
    puts stderr $options
    exit 2
}

# OPTION CHECKS
proc refuse {message} {
    puts stderr "pin_capacitance: $message"
    exit 2
}
foreach {name least} {-per_deck 1 -workers 1} {
    set value [dict get $options $name]
    if {![string is integer -strict $value] || $value < $least} {
        refuse "$name must be a whole number of at least $least, not '$value'"
    }
}
if {[dict get $options -benches] ni {0 1}} {
    refuse "-benches is 1 (both benches on every variant) or 0 (the variants are written and not judged)"
}
set loads [dict get $options -loads]
if {[llength $loads] == 0} {
    refuse "-loads names no load"
}
foreach load $loads {
    if {![regexp {^\d+$} $load] || $load == 0} {
        refuse "load '$load' is not a whole positive number of fF"
    }
}
if {4 ni $loads} {
    refuse "-loads must hold 4, the load of the recommended method and its shared variant"
}
set slow [dict get $options -slow]
if {![olpadpath::is_number $slow] || $slow <= 100} {
    refuse "-slow must be a ramp of more than the characteriser's 100 ps, not '$slow'"
}
set cells [dict get $options -cells]
if {[llength $cells] == 0} {
    refuse "-cells names no cell"
}
set corners [dict get $options -corners]
if {[llength $corners] == 0} {
    refuse "-corners names no corner"
}
set kit [olpadpath::kit::resolve [dict get $options -kit]]
set out [file normalize [dict get $options -out]]
foreach name $corners {
    set committed [file join [dict get $options -liberty] olpadpath_sg13g2_stdcell_$name.lib]
    if {![file readable $committed]} {
        refuse "$committed does not exist; every variant is a copy of the corner's committed file"
    }
}
set started [clock milliseconds]

# RUNS AND METHODS
# A run is a side state, the ramp's time between the slew thresholds and the load on every output.
# A method takes its figures from one run and one charge window, with each edge's own figure or
# their mean on both.
set runs [dict create still {still 100e-12 0} switching {switching 100e-12 0} slow [list switching [expr {$slow * 1e-12}] 0]]
foreach load $loads {
    dict set runs load$load [list switching 100e-12 [expr {$load * 1e-15}]]
}
set methods [dict create \
    still {run still window full edges apart text "first still state, whole ramp and 1 ns after (inverter and buffer switch)"} \
    switching {run switching window full edges apart text "switching output, no load, whole ramp and 1 ns after (the characteriser's method)"} \
    switching_shared {run switching window full edges shared text "as switching, the mean of both edges on each"} \
    half {run switching window half edges apart text "switching output, no load, up to the ramp's 50 percent point"} \
    half_slow [list run slow window half edges apart text "as half, on a ramp of $slow ps"] \
    upper {run switching window upper edges apart text "switching output, no load, up to the ramp's 80 percent point"} \
    upper_shared {run switching window upper edges shared text "as upper, the mean of both edges on each"} \
    ramp {run switching window ramp edges apart text "switching output, no load, during the ramp alone"}]
foreach load $loads {
    dict set methods ramp_${load}fF [list run load$load window ramp edges apart text "switching output under $load fF, during the ramp alone"]
}
dict set methods ramp_4fF_shared {run load4 window ramp edges shared text "as ramp_4fF, the mean of both edges on each"}
set chosen [dict get $options -methods]
if {$chosen eq "all"} {
    set chosen [dict keys $methods]
}
foreach method $chosen {
    if {![dict exists $methods $method]} {
        refuse "method '$method' is none of [join [dict keys $methods] {, }]"
    }
}
if {"switching" ni $chosen} {
    refuse "-methods must hold switching, against which the committed files and the heavy nets are read"
}

# MEASUREMENT

# Waves of one input: the side levels of the chosen state, and the pin rising at t1 and falling at t2
proc ramp_waves {side pin t1 t2 span} {
    set waves {}
    dict for {name value} $side {
        dict set waves $name [list $value {}]
    }
    dict set waves $pin [list 0 [list [list $t1 $span 1] [list $t2 $span 0]]]
    return $waves
}

# Charge windows of each ramp: the whole ramp with 1 ns after it, up to its 50 and 80 percent
# points, and the ramp alone
proc charge_measures {pin t1 t2 stop span} {
    set measures {}
    foreach edge {r f} start [list $t1 $t2] end [list $t2 $stop] {
        dict set measures q$edge "integ i(vin_$pin) from=$start to=$end"
        dict set measures h$edge "integ i(vin_$pin) from=$start to=[expr {$start + 0.5 * $span}]"
        dict set measures u$edge "integ i(vin_$pin) from=$start to=[expr {$start + 0.8 * $span}]"
        dict set measures p$edge "integ i(vin_$pin) from=$start to=[expr {$start + $span}]"
    }
    return $measures
}

# The characteriser's own capacitance point of a pin, with the state, ramp and load of a run. The
# still state is the characteriser's earlier choice, which keeps the switching state where the
# cell has no still one.
proc run_point {setting facts pin state slew load} {
    set point [olpadpath::charlib::capacitance_point $setting $facts $pin $slew]
    lassign [dict get $point t] t1 t2 stop
    set span [olpadpath::charlib::span $slew]
    if {$state eq "still"} {
        set side [dict map {name wave} [dict remove [olpadpath::charlib::quiet_state $facts $pin] $pin] {lindex $wave 0}]
        dict set point waves [ramp_waves $side $pin $t1 $t2 $span]
    }
    dict set point loads [olpadpath::charlib::all_loads $facts $load]
    dict set point measures [dict merge [dict get $point measures] [charge_measures $pin $t1 $t2 $stop $span]]
    dict set point pin $pin
    return $point
}

# Whether an output follows the pin in a side state
proc switches {facts pin side} {
    dict for {output info} [dict get $facts pins] {
        if {[dict get $info direction] eq "output"} {
            set function [dict get $info function]
            if {[olpadpath::cellfacts::evaluate $function [dict merge $side [dict create $pin 0]]]
                    != [olpadpath::cellfacts::evaluate $function [dict merge $side [dict create $pin 1]]]} {
                return 1
            }
        }
    }
    return 0
}

set measured {}
set stills {}
foreach name $corners {
    set corner [olpadpath::charlib::corner $kit $name]
    set source [olpadpath::charlib::facts_library $kit [dict get $corner process]]
    set facts {}
    foreach cell $cells {
        set cellFacts [olpadpath::cellfacts::read $kit $cell $source]
        if {[dict get $cellFacts ff] ne ""} {
            refuse "$cell is a flip-flop, whose pins the study leaves as they are"
        }
        dict set facts $cell $cellFacts
    }
    set vdd [dict get $corner vdd]
    set setting [dict create kit $kit corner $corner vdd $vdd \
        models [olpadpath::kit::corner_lines $kit [dict get $corner process]] netlist [dict get $kit netlists stdcell] \
        spiceinit [dict get $kit spiceinit] work [file join $out runs $name] cache [file normalize [dict get $options -cache]] \
        workers [dict get $options -workers] per_deck [dict get $options -per_deck] quiet 1 facts $facts]
    dict for {label run} $runs {
        lassign $run state slew load
        set groups {}
        foreach cell $cells {
            set points {}
            dict for {pin info} [dict get $facts $cell pins] {
                if {[dict get $info direction] eq "input"} {
                    lappend points [run_point $setting [dict get $facts $cell] $pin $state $slew $load]
                }
            }
            lappend groups [list $cell capacitance $points]
        }
        set outcome [olpadpath::charlib::run_groups $setting $label $groups]
        if {[dict size [dict get $outcome failed]] > 0} {
            error "pin_capacitance: $label runs failed at $name: [dict get $outcome failed]"
        }
        foreach group $groups index [lsearch -all $groups *] {
            lassign $group cell - points
            foreach point $points values [dict get $outcome results $index] {
                set pin [dict get $point pin]
                if {$label eq "still"} {
                    set side [dict remove [dict map {p wave} [dict get $point waves] {lindex $wave 0}] $pin]
                    dict set stills $cell $pin [expr {[switches [dict get $facts $cell] $pin $side] ? "none" : [olpadpath::cellfacts::when_text $side]}]
                }
                set figures {}
                foreach edge {r f} sign {-1 1} edgeName {rise fall} {
                    dict set figures full_$edgeName [expr {$sign * [dict get $values q$edge] / $vdd}]
                    dict set figures half_$edgeName [expr {$sign * [dict get $values h$edge] / (0.5 * $vdd)}]
                    dict set figures upper_$edgeName [expr {$sign * [dict get $values u$edge] / (0.8 * $vdd)}]
                    dict set figures ramp_$edgeName [expr {$sign * [dict get $values p$edge] / $vdd}]
                }
                dict for {key value} $figures {
                    if {$value <= 0} {
                        error "pin_capacitance: $cell $pin at $name, run $label: $key is [format %.4g $value] F, not positive"
                    }
                }
                dict set measured $name $label $cell $pin $figures
            }
        }
    }
}

# WINDOW CHECKS
# The whole-window charge is a difference of two settled states, so no output load may move it.
# On the slow ramp every output settles within the ramp, so the ramp window must give it too.
proc worst_gap {name labelA keyA labelB keyB} {
    set worst {0 "" ""}
    dict for {cell pins} [dict get $::measured $name $labelA] {
        dict for {pin figures} $pins {
            foreach edge {rise fall} {
                set a [dict get $figures ${keyA}_$edge]
                set b [dict get $::measured $name $labelB $cell $pin ${keyB}_$edge]
                set pct [expr {100.0 * abs($a - $b) / $b}]
                if {$pct > [lindex $worst 0]} {
                    set worst [list $pct "[string map {sg13g2_ ""} $cell]/$pin" $edge]
                }
            }
        }
    }
    return $worst
}
set checks {}
foreach name $corners {
    foreach load $loads {
        lappend checks [list $name "whole window under $load fF against no load" {*}[worst_gap $name load$load full switching full]]
    }
    lappend checks [list $name "ramp window against whole window on the $slow ps ramp" {*}[worst_gap $name slow ramp slow full]]
}
foreach check $checks {
    lassign $check name text pct where edge
    puts [format "pin_capacitance: %s at %s: worst %.2f %% (%s %s)" $text $name $pct $where $edge]
    if {$pct > 2.0} {
        error "pin_capacitance: $text at $name differs by [format %.2f $pct] % ($where $edge), more than 2 %"
    }
}

# Rise and fall capacitance of a pin by a method
proc method_caps {method name cell pin} {
    set rule [dict get $::methods $method]
    set figures [dict get $::measured $name [dict get $rule run] $cell $pin]
    set rise [dict get $figures [dict get $rule window]_rise]
    set fall [dict get $figures [dict get $rule window]_fall]
    if {[dict get $rule edges] eq "shared"} {
        set rise [set fall [expr {($rise + $fall) / 2}]]
    }
    return [list $rise $fall]
}

# VARIANTS

# A copy of a committed file with the capacitance, rise_capacitance and fall_capacitance of the
# given input pins replaced ({CELL {PIN {rise fall}}}, farads), its first line naming the study
proc write_variant {committed path figures note} {
    set channel [open $committed r]
    set lines [split [read $channel] \n]
    close $channel
    if {![string match "/\\* Generated by *" [lindex $lines 0]]} {
        error "pin_capacitance: $committed does not begin with the line naming its command"
    }
    lset lines 0 "/* Generated by tests/studies/pin_capacitance.tcl from [file tail $committed], input pin capacitance of the combinational cells: $note"
    set cell ""
    set pin ""
    set changed 0
    set out {}
    foreach line $lines {
        if {[regexp {^  cell \((\S+)\) \{$} $line -> cell]} {
            set pin ""
        } elseif {[regexp {^    pin \((\S+)\) \{$} $line -> pin]} {
        } elseif {$pin ne "" && [dict exists $figures $cell $pin]
                && [regexp {^(      )(capacitance|rise_capacitance|fall_capacitance) : \S+;$} $line -> indent field]} {
            lassign [dict get $figures $cell $pin] rise fall
            set value [dict get [dict create capacitance [expr {($rise + $fall) / 2}] rise_capacitance $rise fall_capacitance $fall] $field]
            set line "$indent$field : [olpadpath::libwrite::pf $value];"
            incr changed
        }
        lappend out $line
    }
    set wanted [expr {3 * [tcl::mathop::+ 0 {*}[lmap {c pins} $figures {dict size $pins}]]}]
    if {$changed != $wanted} {
        error "pin_capacitance: $committed holds $changed of the $wanted capacitance lines of the pins to change"
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [join $out \n]
    close $channel
}

# Rise and fall capacitance of every input of the cells in a Liberty file (farads)
proc file_caps {path cells} {
    set table {}
    set unit [dict get [olpadpath::liberty::read_header $path stdcell] capacitance_unit_f]
    foreach cell $cells {
        dict for {pin info} [olpadpath::liberty::read_cell $path $cell] {
            if {[dict get $info direction] eq "input"} {
                dict set table $cell $pin [list [expr {[dict get $info rise_capacitance] * $unit}] [expr {[dict get $info fall_capacitance] * $unit}]]
            }
        }
    }
    return $table
}

set variants {}
foreach name $corners {
    set committed [file join [dict get $options -liberty] olpadpath_sg13g2_stdcell_$name.lib]
    set held [file_caps $committed $cells]

    # The switching run against the committed file
    set worst {0 "" ""}
    dict for {cell pins} $held {
        dict for {pin pair} $pins {
            foreach written $pair ours [method_caps switching $name $cell $pin] {
                set pct [expr {100.0 * abs($ours - $written) / $written}]
                if {$pct > [lindex $worst 0]} {
                    set worst [list $pct $cell $pin]
                }
            }
        }
    }
    puts [format "pin_capacitance: the switching run at %s against %s: worst %.3f %% (%s %s)" $name [file tail $committed] {*}$worst]
    if {[lindex $worst 0] > 0.5} {
        error "pin_capacitance: the switching run does not give the committed figures at $name, so the variants would differ from the committed file in more than their method"
    }

    foreach method $chosen {
        set figures {}
        dict for {cell pins} $held {
            foreach pin [dict keys $pins] {
                dict set figures $cell $pin [method_caps $method $name $cell $pin]
            }
        }
        set path [file join $out $method olpadpath_sg13g2_stdcell_$name.lib]
        write_variant $committed $path $figures "$method, [dict get $methods $method text]"
        dict set variants $method $name $path
    }
}

# BENCHES

# One libcheck run on a variant; its figures, each by name
proc bench {check method name path} {
    global out options
    set folder [file join $out $method]
    set log [file join $folder $check.$name.log]
    set command [list [file join $::home bin olpadpath] libcheck -check $check -corner $name -lib $path \
        -workers [dict get $options -workers] -cache [file normalize [dict get $options -cache]] \
        -out [file join $folder libcheck] -report [file join $folder reports]]
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        error "pin_capacitance: libcheck -check $check -corner $name failed on $path ($message); log $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set figures {}
    foreach {whole key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {![olpadpath::is_number $value]} {
            error "pin_capacitance: $log gives $key as '$value'"
        }
        dict set figures $key $value
    }
    return $figures
}

# The run of a paths figure with the greatest error, with its sign
proc worst_run {figures} {
    set worst {"" 0.0}
    dict for {key value} $figures {
        if {[regexp {^liberty_path_error_pct_(.*)$} $key -> run] && abs($value) > abs([lindex $worst 1])} {
            set worst [list $run $value]
        }
    }
    return $worst
}

set results {}
if {[dict get $options -benches]} {
    foreach method $chosen {
        foreach name $corners {
            set path [dict get $variants $method $name]
            set paths [bench paths $method $name $path]
            set stages [bench stages $method $name $path]
            foreach {figures key} [list $paths liberty_path_error_worst_pct $stages stdcell_stage_error_worst_pct] {
                if {![dict exists $figures $key]} {
                    error "pin_capacitance: libcheck gave no $key for $method at $name"
                }
            }
            dict set results $method $name [dict create paths [dict get $paths liberty_path_error_worst_pct] \
                worst [worst_run $paths] stages [dict get $stages stdcell_stage_error_worst_pct] \
                kit [expr {[dict exists $paths kit_path_error_worst_pct] ? [dict get $paths kit_path_error_worst_pct] : ""}] \
                signed [lmap run {out16_rise out16_fall} {dict get $stages stdcell_stage_error_pct_$run}]]
            puts [format "pin_capacitance: %-18s %-14s paths %6.2f %% (%s %+.2f %%), stages %6.2f %%" $method $name \
                [dict get $paths liberty_path_error_worst_pct] {*}[worst_run $paths] [dict get $stages stdcell_stage_error_worst_pct]]
        }
    }
}

# HEAVY NETS
# A register that drives a heavy net on a bench path: the lumped load at which OpenSTA on the
# written flip-flop table gives the ngspice delay and the ngspice slew of that stage, beside the
# summed pin capacitance of each method on the net. The switching variant's runs are read.

# Delay and slew (ns) of the written flip-flop's CLK->Q on each lumped load (pF)
proc flop_sweep {lib edge clockTransition loads dir} {
    file mkdir $dir
    set verilog [file join $dir flop.v]
    set channel [open $verilog w]
    puts $channel "module flop (clk, d, q);\ninput clk, d;\noutput q;\nsg13g2_dfrbp_1 r (.CLK(clk), .D(d), .RESET_B(1'b1), .Q(q), .Q_N());\nendmodule"
    close $channel
    set lines [list "read_liberty [list [file normalize $lib]]" "read_verilog [list $verilog]" "link_design flop" \
        "create_clock -name clk -period 5 \[get_ports clk\]" "set_clock_transition $clockTransition \[get_clocks clk\]" \
        "set_input_delay 0 -clock clk \[get_ports d\]" "set_output_delay 0 -clock clk \[get_ports q\]"]
    foreach load $loads {
        lappend lines "set_load $load \[get_ports q\]" "puts \"@@ load $load\"" \
            "report_checks -to \[get_ports q\] -${edge}_to \[get_ports q\] -fields {slew cap} -digits 6" "puts \"@@ end\""
    }
    set script [file join $dir sweep.tcl]
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    set log [olpadpath::paths::run_sta $script [file join $dir sweep.log]]
    set sweep {}
    foreach load $loads {
        set body [olpadpath::paths::section $log "load $load"]
        if {![regexp -line {^\s*\S+\s+(\S+)\s+(\S+)\s+\S+\s+[v^]\s+r/Q\s} $body -> slew delay]} {
            error "pin_capacitance: no r/Q line at $load pF in [file join $dir sweep.log]"
        }
        lappend sweep [list $load $delay $slew]
    }
    return $sweep
}

# The load at which a column of a sweep reaches a value, between two swept loads
proc lumped_load {sweep column value} {
    foreach a [lrange $sweep 0 end-1] b [lrange $sweep 1 end] {
        set low [lindex $a $column]
        set high [lindex $b $column]
        if {($value - $low) * ($value - $high) <= 0 && $high != $low} {
            return [expr {[lindex $a 0] + ([lindex $b 0] - [lindex $a 0]) * ($value - $low) / ($high - $low)}]
        }
    }
    error "pin_capacitance: [format %.4g $value] ns lies outside the swept loads"
}

set heavy {}
set sweepLoads [lmap i [olpadpath::charlib::range 141] {expr {0.020 + 0.002 * $i}}]
foreach name [expr {[dict get $options -benches] ? $corners : {}}] {
    set folder [file join $out switching]
    set report [file join $folder reports liberty_paths_$name.txt]
    set runsDir [file join $folder libcheck paths $name]
    set channel [open $report r]
    set text [read $channel]
    close $channel
    set netlist [olpadpath::designpaths::read_netlist [file join $runsDir map mapped.v] \
        [olpadpath::designpaths::library_pins [dict get $variants switching $name]]]
    set lines [split $text \n]
    foreach index [lsearch -all -regexp $lines {through \S+ \(\d+ pins\)}] {
        regexp {^(\S+)\s.*through (\S+) \((\d+) pins\)} [lindex $lines $index] -> run net count
        if {![regexp {^\s+(\S+)\s+sg13g2_dfrbp_1\s+CLK->Q\s} [lindex $lines [expr {$index + 1}]] -> instance]
                || [dict get $netlist nets $net driver] ne [list $instance Q]} {
            continue
        }
        set body [olpadpath::paths::section [olpadpath::libcheck::read_text [file join $runsDir emit.log]] "path $run"]
        if {![regexp -line {^\s*(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+([v^])\s+\S+/Q\s} $body -> staCap staSlew staDelay mark]} {
            error "pin_capacitance: no Q line of $instance in the OpenSTA report of $run"
        }
        set edge [expr {$mark eq "^" ? "rise" : "fall"}]
        set spice {}
        foreach field {delay_1 slew_1} {
            set log [olpadpath::libcheck::read_text [file join $runsDir $run run ngspice.log]]
            if {![regexp -line "^$field\\s*=\\s*(\\S+)" $log -> value]} {
                error "pin_capacitance: the ngspice log of $run has no $field"
            }
            lappend spice [expr {$value * 1e9}]
        }
        set sweep [flop_sweep [dict get $variants switching $name] $edge 0.05 $sweepLoads [file join $out heavy $name $run]]
        set sums {}
        set others {}
        foreach method $chosen {
            set sum 0.0
            foreach load [dict get $netlist nets $net loads] {
                lassign $load other pin
                set cell [dict get $netlist instances $other cell]
                if {$cell in $cells} {
                    lassign [method_caps $method $name $cell $pin] rise fall
                    set sum [expr {$sum + ($edge eq "rise" ? $rise : $fall)}]
                } else {
                    if {![dict exists $others $cell]} {
                        dict set others $cell [dict get [file_caps [dict get $variants switching $name] [list $cell]] $cell]
                    }
                    set sum [expr {$sum + [lindex [dict get $others $cell $pin] [expr {$edge eq "rise" ? 0 : 1}]]}]
                }
            }
            dict set sums $method [expr {$sum * 1e12}]
        }
        lappend heavy [dict create corner $name run $run net $net count $count edge $edge sta [list $staCap $staDelay $staSlew] \
            spice $spice equivalent [list [lumped_load $sweep 1 [lindex $spice 0]] [lumped_load $sweep 2 [lindex $spice 1]]] sums $sums]
    }
}

# SUMMARY
proc kit_base {kit name} {
    set corner [olpadpath::charlib::corner $kit $name]
    set base [olpadpath::kit::shipped_corner $kit $name]
    if {$base eq ""} {
        set base [olpadpath::direct::nearest_base $kit [dict get {tt typ ss slow ff fast} [dict get $corner process]] [dict get $corner vdd]]
    }
    return $base
}

set lines [list "# generated by tests/studies/pin_capacitance.tcl [join $argv { }]" \
    "# input pin capacitance of the combinational stdcells by method, each written into a copy of the committed Liberty file and judged by libcheck -check paths and -check stages" ""]
lappend lines "methods (a 100 ps ramp between the slew thresholds unless named; charge of the pin's source over the window, divided by the window's swing):"
foreach method $chosen {
    lappend lines [format "  %-18s %s" $method [dict get $methods $method text]]
}
lappend lines "" "checks of the charge windows:"
foreach check $checks {
    lassign $check name text pct where edge
    lappend lines [format "  %s at %s: worst %.2f %% (%s %s)" $text $name $pct $where $edge]
}
lappend lines "" "still states (first in the order of the kit's pins): [join [lmap {cell pins} $stills {join [lmap {pin state} $pins {string cat [string map {sg13g2_ ""} $cell] / $pin " " $state}] {, }}] {, }]"
foreach name $corners {
    set base [kit_base $kit $name]
    set kitCaps [file_caps [dict get $kit liberty_corners $base stdcell] $cells]
    lappend lines "" "pin capacitance at $name in fF, rise/fall; kit from its $base file"
    set header [format "  %-18s" method]
    set kitLine [format "  %-18s" kit]
    set pins {}
    foreach cell $cells {
        foreach pin [dict keys [dict get $kitCaps $cell]] {
            lappend pins [list $cell $pin]
            append header [format " %13s" "[string map {sg13g2_ ""} $cell]/$pin"]
            append kitLine [format " %6.3f/%6.3f" {*}[lmap value [dict get $kitCaps $cell $pin] {expr {$value * 1e15}}]]
        }
    }
    lappend lines $header $kitLine
    foreach method $chosen {
        set line [format "  %-18s" $method]
        foreach pair $pins {
            append line [format " %6.3f/%6.3f" {*}[lmap value [method_caps $method $name {*}$pair] {expr {$value * 1e15}}]]
        }
        lappend lines $line
    }
}
if {[dict size $results] > 0} {
    lappend lines "" "worst errors of the benches (percent, at most 10): paths is liberty_path_error_worst_pct with its run and signed error, stages is stdcell_stage_error_worst_pct with the signed out16_rise and out16_fall sums"
    foreach name $corners {
        set kitFigure [dict get $results switching $name kit]
        lappend lines "" "$name[expr {$kitFigure eq "" ? "" : [format ", the kit's own file on the same paths %.2f %%" $kitFigure]}]"
        foreach method $chosen {
            set result [dict get $results $method $name]
            lassign [dict get $result worst] run signed
            lappend lines [format "  %-18s paths %6.2f %% (%-14s %+6.2f %%)  stages %6.2f %% (%+6.2f, %+6.2f)  %s" $method \
                [dict get $result paths] $run $signed [dict get $result stages] {*}[dict get $result signed] \
                [expr {max([dict get $result paths], [dict get $result stages]) <= 10.0 ? "passes" : "misses"}]]
        }
    }
}
if {[llength $heavy] > 0} {
    lappend lines "" "heavy nets driven by a register on the switching variant's paths: OpenSTA's lumped load with its delay and slew, the ngspice delay and slew, the lumped loads that give each on the written CLK->Q table, and each method's summed pin capacitance on the net (fF, ps)"
    foreach item $heavy {
        lassign [dict get $item sta] cap delay slew
        lassign [dict get $item spice] spiceDelay spiceSlew
        lassign [dict get $item equivalent] forDelay forSlew
        lappend lines [format "  %s %s, %s (%d pins, %s): OpenSTA %.1f fF, %.1f ps, slew %.1f ps; ngspice %.1f ps, slew %.1f ps; lumped for the delay %.1f fF, for the slew %.1f fF" \
            [dict get $item corner] [dict get $item run] [dict get $item net] [dict get $item count] [dict get $item edge] \
            [expr {$cap * 1e3}] [expr {$delay * 1e3}] [expr {$slew * 1e3}] [expr {$spiceDelay * 1e3}] [expr {$spiceSlew * 1e3}] \
            [expr {$forDelay * 1e3}] [expr {$forSlew * 1e3}]]
        lappend lines "    [join [lmap {method sum} [dict get $item sums] {format "%s %.1f" $method [expr {$sum * 1e3}]}] {, }]"
    }
}
lappend lines "" [format "whole study: %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
set report [dict get $options -report]
file mkdir [file dirname $report]
set channel [open $report w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
