# POINTS

# Point of a combinational arc at one side state, input transition and load: the input rises at t1
# and falls at t2; delays, transitions, supply charge and settled levels of both edges
proc olpadpath::charlib::arc_point {setting facts arc side slew load} {
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set sense [dict get $side sense]
    set span [span $slew]
    set wait [wait_time $setting $output $facts $slew $load]
    set t1 50e-12
    set t2 [expr {$t1 + $span + $wait}]
    set stop [expr {$t2 + $span + $wait}]
    set waves [dict create $pin [list 0 [list [list $t1 $span 1] [list $t2 $span 0]]]]
    dict for {name value} [dict get $side side] {
        dict set waves $name [list $value {}]
    }
    set first [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
    set second [expr {$first eq "rise" ? "fall" : "rise"}]
    set measures [dict merge \
        [edge_measures $setting d1 s1 $pin rise $output $first] \
        [edge_measures $setting d2 s2 $pin fall $output $second] \
        [dict create q1 "integ i(vvdd) from=$t1 to=$t2" q2 "integ i(vvdd) from=$t2 to=$stop" \
            v1 "find v($output) at=$t2" v2 "find v($output) at=$stop"]]
    return [dict create waves $waves loads [all_loads $facts $load] stop $stop \
        step [step $slew [transition_estimate $setting $facts $output $load]] measures $measures \
        slew $slew load $load edges [list $first $second] t [list $t1 $t2 $stop]]
}

# Delay and transition measures of one input edge and the output edge it causes
proc olpadpath::charlib::edge_measures {setting delayName slewName pin pinEdge output outputEdge} {
    variable thresholds
    set half [level $setting [dict get $thresholds delay]]
    set low [level $setting [dict get $thresholds slew_low]]
    set high [level $setting [dict get $thresholds slew_high]]
    set measures [dict create $delayName "trig v($pin) val=$half $pinEdge=1 targ v($output) val=$half $outputEdge=1"]
    if {$outputEdge eq "rise"} {
        dict set measures $slewName "trig v($output) val=$low rise=1 targ v($output) val=$high rise=1"
    } else {
        dict set measures $slewName "trig v($output) val=$high fall=1 targ v($output) val=$low fall=1"
    }
    return $measures
}

# Output transition estimated from the output's probe runs (before them, 20 ns/pF)
proc olpadpath::charlib::transition_estimate {setting facts output load} {
    set key [list [dict get $facts name] $output]
    set perFarad [expr {[dict exists $setting drive $key] ? [dict get $setting drive $key] : 20e3}]
    return [expr {max(10e-12, $perFarad * $load)}]
}

# Time an output is given to settle after an input ramp ends: a fixed part and a multiple of the
# transition estimated from the output's probe runs (before them, 20 ns/pF)
proc olpadpath::charlib::wait_time {setting output facts slew load} {
    variable window
    return [expr {[dict get $window fixed] + [dict get $window transitions] * [transition_estimate $setting $facts $output $load]}]
}

# The least time a flip-flop's outputs are given after a clock or clear ramp: twice the slowest
# clock or clear delay of the probe runs (before them, 0.6 ns), as the event passes internal stages
proc olpadpath::charlib::flop_least_wait {setting facts} {
    set cell [dict get $facts name]
    if {![dict exists $setting intrinsic $cell]} {
        return 0.6e-9
    }
    return [expr {0.1e-9 + 2 * [dict get $setting intrinsic $cell]}]
}

# The longest settling time of a flip-flop's outputs
proc olpadpath::charlib::flop_wait {setting facts roles slew load} {
    return [tcl::mathfunc::max {*}[lmap output [dict keys [dict get $roles outputs]] {wait_time $setting $output $facts $slew $load}]]
}

# The fastest estimated output transition of a flip-flop
proc olpadpath::charlib::flop_transition {setting facts roles load} {
    return [tcl::mathfunc::min {*}[lmap output [dict keys [dict get $roles outputs]] {transition_estimate $setting $facts $output $load}]]
}

# Levels an output must have settled at, by the sense of its first edge
proc olpadpath::charlib::check_settled {setting what values edges} {
    variable settle_pct
    set vdd [dict get $setting vdd]
    set limit [expr {$vdd * $settle_pct / 100.0}]
    foreach name {v1 v2} edge $edges {
        set want [expr {$edge eq "rise" ? $vdd : 0.0}]
        set got [dict get $values $name]
        if {abs($got - $want) > $limit} {
            error "$what: the output is at [format %.4f $got] V where it should have settled at [format %.2f $want] V; the run's window is too short"
        }
    }
}

# Point of the clocked arcs of a flip-flop at one clock transition and load: D is 1 at the first
# rising clock edge and 0 at the second, so each output makes one edge of each direction
proc olpadpath::charlib::clock_point {setting facts roles slew load} {
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set span [span $slew]
    set wait [expr {max([flop_wait $setting $facts $roles $slew $load], [flop_least_wait $setting $facts])}]
    set q [quick]
    set rise1 0.4e-9
    set fall [expr {$rise1 + $span + $wait}]
    set dataFall [expr {$fall + $span + 0.1e-9}]
    set rise2 [expr {max($fall + $span + $wait, $dataFall + $q + 0.5e-9)}]
    set stop [expr {$rise2 + $span + $wait}]
    set waves [dict create $clock [list 0 [list [list $rise1 $span 1] [list $fall $span 0] [list $rise2 $span 1]]] \
        $data [list 1 [list [list $dataFall $q 0]]]]
    if {[dict get $roles clear] ne ""} {
        set active [dict get $roles clear_level]
        dict set waves [dict get $roles clear] [list $active [list [list 0.1e-9 $q [expr {1 - $active}]]]]
    }
    set measures [dict create q1 "integ i(vvdd) from=$rise1 to=$fall" q2 "integ i(vvdd) from=$rise2 to=$stop"]
    set edges {}
    dict for {output inverted} [dict get $roles outputs] {
        set first [expr {$inverted ? "fall" : "rise"}]
        set second [expr {$inverted ? "rise" : "fall"}]
        set name [string tolower $output]
        set measures [dict merge $measures \
            [edge_measures $setting d1_$name s1_$name $clock rise $output $first] \
            [edge_measures $setting d2_$name s2_$name $clock "rise" $output $second] \
            [dict create v1_$name "find v($output) at=$fall" v2_$name "find v($output) at=$stop"]]
        dict set edges $output [list $first $second]
    }
    # the second clock edge is the second rise of the clock
    dict for {output inverted} [dict get $roles outputs] {
        set name [string tolower $output]
        dict set measures d2_$name [string map {"rise=1 targ" "rise=2 targ"} [dict get $measures d2_$name]]
    }
    return [dict create waves $waves loads [all_loads $facts $load] stop $stop step [step $slew [flop_transition $setting $facts $roles $load]] measures $measures \
        slew $slew load $load edges $edges t [list $rise1 $fall $rise2 $stop]]
}

# Point of the clear arcs at one clear transition, load and side state of clock and data: the
# flip-flop stores 1, the side inputs take their levels, and the clear pin goes active
proc olpadpath::charlib::clear_point {setting facts roles side slew load} {
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles clear]
    set active [dict get $roles clear_level]
    set span [span $slew]
    set q [quick]
    # the clear passes through internal stages before the outputs move
    set wait [expr {max([flop_wait $setting $facts $roles $slew $load], [flop_least_wait $setting $facts])}]
    # the stored 1 (clock edge at 0.4 ns) and the side levels (by 0.72 ns) settle first
    set start [expr {0.8e-9 + $wait}]
    set stop [expr {$start + $span + $wait}]
    set clockRamps [list [list 0.4e-9 $q 1]]
    if {![dict get $side side $clock]} {
        lappend clockRamps [list 0.6e-9 $q 0]
    }
    set dataRamps [expr {[dict get $side side $data] ? {} : [list [list 0.7e-9 $q 0]]}]
    set waves [dict create $clock [list 0 $clockRamps] $data [list 1 $dataRamps] \
        $clear [list $active [list [list 0.1e-9 $q [expr {1 - $active}]] [list $start $span $active]]]]
    set pinEdge [expr {$active ? "rise" : "fall"}]
    set measures [dict create q1 "integ i(vvdd) from=$start to=$stop"]
    set edges {}
    dict for {output inverted} [dict get $roles outputs] {
        set edge [expr {$inverted ? "rise" : "fall"}]
        set name [string tolower $output]
        set measures [dict merge $measures [edge_measures $setting d1_$name s1_$name $clear $pinEdge $output $edge] \
            [dict create v1_$name "find v($output) at=$start" v2_$name "find v($output) at=$stop"]]
        dict set edges $output [list [expr {$edge eq "rise" ? "fall" : "rise"}] $edge]
    }
    return [dict create waves $waves loads [all_loads $facts $load] stop $stop step [step $slew [flop_transition $setting $facts $roles $load]] measures $measures \
        slew $slew load $load edges $edges t [list $start $stop]]
}

# FIGURES OF POINTS

# Table values of one arc point: {OUTPUT {cell_rise v rise_transition v cell_fall v fall_transition v
# rise_energy v fall_energy v}}, in seconds and joules. Energies are the supply's less the load's
# C V^2 where the supply charges it; leakage comes off later.
proc olpadpath::charlib::arc_values {setting kind point values} {
    set vdd [dict get $setting vdd]
    set load [dict get $point load]
    set cell [lindex [dict get $point key] 0 0]
    set leak [expr {[dict exists $setting leak $cell] ? [dict get $setting leak $cell] : 0.0}]
    set times [dict get $point t]
    set result {}
    switch -- $kind {
        arc {
            lassign [dict get $point edges] first second
            set output [dict get $point output]
            check_settled $setting "arc point" $values [list $first $second]
            lassign $times t1 t2 stop
            foreach edge [list $first $second] d {d1 d2} s {s1 s2} q {q1 q2} window [list [expr {$t2 - $t1}] [expr {$stop - $t2}]] {
                dict set result $output cell_$edge [dict get $values $d]
                dict set result $output ${edge}_transition [dict get $values $s]
                dict set result $output ${edge}_energy [expr {[energy $vdd [dict get $values $q] [expr {$edge eq "rise" ? $load : 0}]] - $leak * $window}]
            }
        }
        clock {
            set charged {q1 0 q2 0}
            dict for {output edges} [dict get $point edges] {
                set name [string tolower $output]
                foreach n {1 2} edge $edges {
                    dict set result $output cell_$edge [dict get $values d${n}_$name]
                    dict set result $output ${edge}_transition [dict get $values s${n}_$name]
                    if {$edge eq "rise"} {
                        dict incr charged q$n
                    }
                }
                foreach n {1 2} want $edges {
                    set got [dict get $values v${n}_$name]
                    if {abs($got - ($want eq "rise" ? $vdd : 0)) > $vdd * $olpadpath::charlib::settle_pct / 100.0} {
                        error "clock point: $output is at [format %.4f $got] V after its $want; the run's window is too short"
                    }
                }
            }
            # the event energy of each clock edge, with both outputs switching
            lassign $times rise1 fall rise2 stop
            dict set result "" event_energy [list \
                [expr {[energy $vdd [dict get $values q1] [expr {[dict get $charged q1] * $load}]] - $leak * ($fall - $rise1)}] \
                [expr {[energy $vdd [dict get $values q2] [expr {[dict get $charged q2] * $load}]] - $leak * ($stop - $rise2)}]]
        }
        clear {
            set charged 0
            dict for {output edges} [dict get $point edges] {
                set name [string tolower $output]
                lassign $edges before edge
                dict set result $output cell_$edge [dict get $values d1_$name]
                dict set result $output ${edge}_transition [dict get $values s1_$name]
                if {$edge eq "rise"} {
                    incr charged
                }
                foreach n {1 2} want [list $before $edge] {
                    set got [dict get $values v${n}_$name]
                    if {abs($got - ($want eq "rise" ? $vdd : 0)) > $vdd * $olpadpath::charlib::settle_pct / 100.0} {
                        error "clear point: $output is at [format %.4f $got] V where it should be settled [expr {$n == 1 ? {before} : {after}}] the clear; the run's window is too short or the state was not stored"
                    }
                }
            }
            lassign $times start stop
            dict set result "" event_energy [list [expr {[energy $vdd [dict get $values q1] [expr {$charged * $load}]] - $leak * ($stop - $start)}]]
        }
    }
    return $result
}

# The slowest clock or clear delay of each flip-flop at one input transition and load
proc olpadpath::charlib::flop_delays {jobs memo slew load failed} {
    set result {}
    foreach job $jobs {
        set cell [lindex [dict get $job id] 0]
        if {[dict get $job kind] ni {clock clear} || $cell in [dict keys $failed]} {
            continue
        }
        foreach index [range [llength [dict get $job states]]] {
            set key [list [dict get $job id] $index $slew $load]
            if {![dict exists $memo $key]} {
                continue
            }
            dict for {output values} [dict get $memo $key] {
                dict for {table value} $values {
                    if {[string match cell_* $table] && (![dict exists $result $cell] || $value > [dict get $result $cell])} {
                        dict set result $cell $value
                    }
                }
            }
        }
    }
    return $result
}

# Worst and least output transition of each {cell output} at one input transition and each load,
# over every arc job, state and edge that reaches the output
proc olpadpath::charlib::worst_transitions {jobs memo slew loads failed} {
    set result {}
    foreach job $jobs {
        set cell [lindex [dict get $job id] 0]
        if {$cell in [dict keys $failed]} {
            continue
        }
        foreach index [range [llength [dict get $job states]]] {
            foreach load $loads {
                set key [list [dict get $job id] $index $slew $load]
                if {![dict exists $memo $key]} {
                    continue
                }
                dict for {output values} [dict get $memo $key] {
                    if {$output eq ""} {
                        continue
                    }
                    foreach name {rise_transition fall_transition} {
                        if {![dict exists $values $name]} {
                            continue
                        }
                        set value [dict get $values $name]
                        set entry [list $cell $output]
                        if {![dict exists $result $entry $load]} {
                            dict set result $entry $load [dict create worst $value least $value]
                        } else {
                            dict set result $entry $load worst [expr {max($value, [dict get $result $entry $load worst])}]
                            dict set result $entry $load least [expr {min($value, [dict get $result $entry $load least])}]
                        }
                    }
                }
            }
        }
    }
    return $result
}

# JOBS

# Arc jobs of a cell: combinational arcs with their side states, or a flip-flop's clocked and
# clear arcs. {id kind pin outputs states}, each state a dict {side {...} sense S}.
proc olpadpath::charlib::arc_jobs {facts} {
    set cell [dict get $facts name]
    set jobs {}
    if {[dict get $facts ff] eq ""} {
        foreach arc [olpadpath::cellfacts::combinational_arcs $facts] {
            lappend jobs [dict create id "$cell [dict get $arc pin] [dict get $arc output]" kind arc pin [dict get $arc pin] \
                outputs [list [dict get $arc output]] states [dict get $arc states]]
        }
        return $jobs
    }
    set roles [olpadpath::cellfacts::flop_roles $facts]
    set outputs [dict keys [dict get $roles outputs]]
    lappend jobs [dict create id "$cell [dict get $roles clock]" kind clock pin [dict get $roles clock] outputs $outputs \
        states [list [dict create side {} sense non_unate]]]
    if {[dict get $roles clear] ne ""} {
        set states {}
        foreach side [olpadpath::cellfacts::assignments [list [dict get $roles clock] [dict get $roles data]]] {
            lappend states [dict create side $side sense [expr {[dict get $roles clear_level] ? "negative_unate" : "positive_unate"}]]
        }
        lappend jobs [dict create id "$cell [dict get $roles clear]" kind clear pin [dict get $roles clear] outputs $outputs states $states]
    }
    return $jobs
}

# The point of an arc job at one state, transition and load
proc olpadpath::charlib::job_point {setting job state slew load} {
    set facts [dict get $setting facts [lindex [dict get $job id] 0]]
    switch -- [dict get $job kind] {
        arc {
            set arc [dict create pin [dict get $job pin] output [lindex [dict get $job outputs] 0]]
            set point [arc_point $setting $facts $arc $state $slew $load]
            dict set point output [lindex [dict get $job outputs] 0]
            return $point
        }
        clock {
            return [clock_point $setting $facts [olpadpath::cellfacts::flop_roles $facts] $slew $load]
        }
        clear {
            return [clear_point $setting $facts [olpadpath::cellfacts::flop_roles $facts] $state $slew $load]
        }
    }
}

# Measure arc jobs at a list of {job stateIndex slew load} into the memo; returns cells that failed
proc olpadpath::charlib::measure_points {setting label wanted memoVar} {
    upvar 1 $memoVar memo
    set byCell {}
    set keys {}
    foreach item $wanted {
        lassign $item job index slew load
        set key [list [dict get $job id] $index $slew $load]
        if {[dict exists $memo $key] || $key in $keys} {
            continue
        }
        lappend keys $key
        set cell [lindex [dict get $job id] 0]
        set point [job_point $setting $job [lindex [dict get $job states] $index] $slew $load]
        dict set point key $key
        dict set point kind [dict get $job kind]
        dict lappend byCell "$cell [dict get $job kind]" $point
    }
    set groups {}
    dict for {cellKind points} $byCell {
        lassign $cellKind cell kind
        lappend groups [list $cell [expr {$kind eq "arc" ? "combinational" : $kind}] $points]
    }
    set outcome [run_groups $setting $label $groups]
    set failed [dict get $outcome failed]
    set results [dict get $outcome results]
    set index 0
    foreach group $groups {
        lassign $group cell kind points
        if {[dict exists $failed $cell]} {
            incr index
            continue
        }
        foreach point $points values [dict get $results $index] {
            if {[catch {arc_values $setting [dict get $point kind] $point $values} figures]} {
                dict set failed $cell "$label: [lindex [dict get $point key] 0] at [lindex [dict get $point key] 2] s, [lindex [dict get $point key] 3] F: $figures"
                break
            }
            dict set memo [dict get $point key] $figures
        }
        incr index
    }
    return $failed
}
