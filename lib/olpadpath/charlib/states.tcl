# STILL STATES

# Waveforms of every input that hold a cell still while one pin moves: for a flip-flop, a clear
# pulse at the start and then clock, data and clear held (the pin itself starts low); for a
# combinational cell, side levels under which the pin does not reach an output, where there are any
proc olpadpath::charlib::quiet_state {facts pin} {
    set pins [dict get $facts pins]
    set inputs [dict keys [dict filter $pins script {name p} {expr {[dict get $p direction] eq "input"}}]]
    set waves {}
    if {[dict get $facts ff] ne ""} {
        set roles [olpadpath::cellfacts::flop_roles $facts]
        foreach input $inputs {
            dict set waves $input [list 0 {}]
        }
        set clear [dict get $roles clear]
        if {$clear ne "" && $clear ne $pin} {
            set active [dict get $roles clear_level]
            dict set waves $clear [list $active [list [list 0.1e-9 [quick] [expr {1 - $active}]]]]
        }
        return $waves
    }
    set others [lsearch -all -inline -not -exact $inputs $pin]
    set chosen ""
    foreach side [olpadpath::cellfacts::assignments $others] {
        set still 1
        dict for {output p} $pins {
            if {[dict get $p direction] ne "output"} {
                continue
            }
            set function [dict get $p function]
            if {[olpadpath::cellfacts::evaluate $function [dict merge $side [dict create $pin 0]]]
                    != [olpadpath::cellfacts::evaluate $function [dict merge $side [dict create $pin 1]]]} {
                set still 0
            }
        }
        if {$still} {
            set chosen $side
            break
        }
    }
    if {$chosen eq ""} {
        set chosen [lindex [olpadpath::cellfacts::assignments $others] 0]
    }
    dict set waves $pin [list 0 {}]
    dict for {name value} $chosen {
        dict set waves $name [list $value {}]
    }
    return $waves
}

# CLUSTERS

# Side states of one sense are first run at the four corners and the centre of the first grid.
# States within 5 percent of a slower one on every delay and transition there join its cluster,
# and a cluster goes on as its slowest state under the 'when' of the levels its states share, if
# no other state has those levels; a cluster of every state needs no 'when'. Clustered jobs take a
# new id, so that no screening run stands in for a grid point.
proc olpadpath::charlib::cluster_states {setting jobs axes failed memoVar} {
    upvar 1 $memoVar memo
    set say [expr {[dict get $setting quiet] ? "list" : "puts"}]
    set wanted {}
    set screened {}
    foreach job $jobs {
        set id [dict get $job id]
        set states [dict get $job states]
        set senses [lsort -unique [lmap state $states {dict get $state sense}]]
        if {![dict exists $axes $id] || [llength $states] < 2 || [llength $senses] > 1 || [lindex $id 0] in [dict keys $failed]} {
            continue
        }
        lassign [dict get $axes $id] slews loads
        set probe [dict replace $job id [list {*}$id screen]]
        set points [list [list [lindex $slews 0] [lindex $loads 0]] [list [lindex $slews 0] [lindex $loads end]] \
            [list [lindex $slews end] [lindex $loads 0]] [list [lindex $slews end] [lindex $loads end]] \
            [list [lindex [midpoints $slews] 1] [lindex [midpoints $loads] 1]]]
        foreach index [range [llength $states]] {
            foreach point $points {
                lappend wanted [list $probe $index {*}$point]
            }
        }
        dict set screened $id [list [dict get $probe id] $points]
    }
    if {[llength $wanted] == 0} {
        return [list $jobs $axes $failed]
    }
    set failed [dict merge $failed [measure_points $setting screen $wanted memo]]
    set result {}
    foreach job $jobs {
        set id [dict get $job id]
        if {![dict exists $screened $id] || [lindex $id 0] in [dict keys $failed]} {
            lappend result $job
            continue
        }
        lassign [dict get $screened $id] probeId points
        set states [dict get $job states]
        set values [lmap index [range [llength $states]] {
            lmap point $points {dict get $memo [list $probeId $index {*}$point]}
        }]
        set totals [lmap runs $values {
            set total 0.0
            foreach run $runs {
                dict for {output tables} $run {
                    dict for {table value} $tables {
                        if {[string match cell_* $table]} {
                            set total [expr {$total + $value}]
                        }
                    }
                }
            }
            set total
        }]
        set order [lsort -real -decreasing -indices $totals]
        set clusters {}
        foreach index $order {
            set placed 0
            foreach n [range [llength $clusters]] {
                set head [lindex $clusters $n 0]
                if {[state_spread [lindex $values $head] [lindex $values $index]] <= $olpadpath::libwrite::state_spread_pct} {
                    lset clusters $n [concat [lindex $clusters $n] $index]
                    set placed 1
                    break
                }
            }
            if {!$placed} {
                lappend clusters [list $index]
            }
        }
        if {[llength $clusters] == [llength $states]} {
            lappend result $job
            continue
        }
        set kept {}
        foreach cluster $clusters {
            set shared [dict get [lindex $states [lindex $cluster 0]] side]
            foreach index [lrange $cluster 1 end] {
                set shared [dict filter $shared script {name value} {expr {[dict get [lindex $states $index] side $name] == $value}}]
            }
            set covered [lmap index [range [llength $states]] {
                set side [dict get [lindex $states $index] side]
                expr {[dict size [dict filter $shared script {name value} {expr {[dict get $side $name] != $value}}]] == 0 ? $index : [continue]}
            }]
            if {[lsort -integer $covered] ne [lsort -integer $cluster]} {
                # the shared levels name other states too, so each state keeps its own table
                foreach index $cluster {
                    lappend kept [lindex $states $index]
                }
                continue
            }
            lappend kept [dict merge [lindex $states [lindex $cluster 0]] [dict create when [olpadpath::cellfacts::when_text $shared] \
                members [llength $cluster]]]
        }
        set newId [list {*}$id clustered]
        $say [format "liberty: %s: %d side states in %d tables" $id [llength $states] [llength $kept]]
        dict set axes $newId [dict get $axes $id]
        lappend result [dict replace $job id $newId states $kept]
    }
    return [list $result $axes $failed]
}

# Largest relative difference of any delay or transition between the screening runs of two states
proc olpadpath::charlib::state_spread {first second} {
    set spread 0.0
    foreach a $first b $second {
        dict for {output tables} $a {
            dict for {table value} $tables {
                if {![string match cell_* $table] && ![string match *_transition $table]} {
                    continue
                }
                set other [dict get $b $output $table]
                set least [expr {min($value, $other)}]
                if {$least > 0} {
                    set spread [expr {max($spread, 100.0 * abs($value - $other) / $least)}]
                }
            }
        }
    }
    return $spread
}

# Side levels of a state, or the 'when' of a cluster of states; "" for a state with no side inputs
proc olpadpath::charlib::state_label {state} {
    if {[dict exists $state when]} {
        return [dict get $state when]
    }
    return [olpadpath::cellfacts::when_text [dict get $state side]]
}
