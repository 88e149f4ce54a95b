# POINTS

# Largest time step of a constraint or pulse-width run, whose reading is a level at a set time
proc olpadpath::charlib::search_step {} {
    return 10e-12
}

# Point of one constraint at one offset. Setup and recovery offsets are before the clock's
# 50 percent point, hold and removal offsets after it; the constrained pin's 50 percent point is
# set by the offset. A push-out point passes when the output has crossed 50 percent at the
# reference delay plus 10 percent and is settled at the end; a removal point passes when the
# output never reaches 50 percent.
proc olpadpath::charlib::constraint_point {setting facts roles type edge constrained related offset reference load reach} {
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles clear]
    set q [quick]
    set clockSpan [span $related]
    set pinSpan [span $constrained]
    # the state is set up by 0.72 ns, and no offset within the reach moves a ramp ahead of that
    set clockHalf [expr {0.8e-9 + $reach + ($pinSpan + $clockSpan) / 2}]
    set clockStart [expr {$clockHalf - $clockSpan / 2}]
    set before [expr {$clockHalf - $offset - $pinSpan / 2}]
    set after [expr {$clockHalf + $offset - $pinSpan / 2}]
    set prepare [list [list 0.4e-9 $q 1] [list 0.6e-9 $q 0]]
    set waves {}
    if {$clear ne ""} {
        dict set waves $clear [list [dict get $roles clear_level] [list [list 0.1e-9 $q [expr {1 - [dict get $roles clear_level]}]]]]
    }
    switch -- $type/$edge {
        setup/rise {
            dict set waves $data [list 0 [list [list $before $pinSpan 1]]]
            dict set waves $clock [list 0 [list [list $clockStart $clockSpan 1]]]
            set expect rise
        }
        setup/fall {
            dict set waves $data [list 1 [list [list $before $pinSpan 0]]]
            dict set waves $clock [list 0 [concat $prepare [list [list $clockStart $clockSpan 1]]]]
            set expect fall
        }
        hold/rise {
            dict set waves $data [list 1 [list [list 0.7e-9 $q 0] [list $after $pinSpan 1]]]
            dict set waves $clock [list 0 [concat $prepare [list [list $clockStart $clockSpan 1]]]]
            set expect fall
        }
        hold/fall {
            dict set waves $data [list 1 [list [list $after $pinSpan 0]]]
            dict set waves $clock [list 0 [list [list $clockStart $clockSpan 1]]]
            set expect rise
        }
        recovery/rise - removal/rise {
            set at [expr {$type eq "recovery" ? $before : $after}]
            set active [dict get $roles clear_level]
            dict set waves $clear [list $active [list [list $at $pinSpan [expr {1 - $active}]]]]
            dict set waves $data [list 1 {}]
            dict set waves $clock [list 0 [list [list $clockStart $clockSpan 1]]]
            set expect [expr {$type eq "recovery" ? "rise" : "low"}]
        }
        default {
            error "liberty: no constraint '$type' of a $edge edge"
        }
    }
    set output [lindex [dict keys [dict filter [dict get $roles outputs] value 0]] 0]
    set stop [expr {$clockHalf + max($offset, 0.0) + $pinSpan + 1.1 * $reference + 0.3e-9}]
    if {$expect eq "low"} {
        set measures [dict create qmax "max v($output) from=$clockStart to=$stop"]
    } else {
        set measures [dict create vq "find v($output) at=[expr {$clockHalf + 1.1 * $reference}]" vend "find v($output) at=$stop"]
    }
    return [dict create waves $waves loads [all_loads $facts $load] stop $stop step [search_step] \
        measures $measures expect $expect]
}

# Whether a constraint or pulse point passed
proc olpadpath::charlib::passed {setting point values} {
    set half [expr {[dict get $setting vdd] / 2.0}]
    variable settle_pct
    set limit [expr {[dict get $setting vdd] * $settle_pct / 100.0}]
    switch -- [dict get $point expect] {
        rise {
            return [expr {[dict get $values vq] > $half && [dict get $values vend] > [dict get $setting vdd] - $limit}]
        }
        fall {
            return [expr {[dict get $values vq] < $half && [dict get $values vend] < $limit}]
        }
        low {
            return [expr {[dict get $values qmax] < $half}]
        }
        stored_high {
            return [expr {[dict get $values vend] > [dict get $setting vdd] - $limit}]
        }
        stored_low {
            return [expr {[dict get $values vend] < $limit}]
        }
    }
    error "liberty: no pass rule '[dict get $point expect]'"
}

# Point of a minimum pulse width: clock high (rise), clock low (fall) or the clear pin's active
# pulse, each of width between its 50 percent points; it passes when the new value is stored
proc olpadpath::charlib::pulse_point {setting facts roles pin edge slew width load} {
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles clear]
    set q [quick]
    set span [span $slew]
    set start 0.8e-9
    set waves [dict create $data [list 1 {}]]
    if {$clear ne ""} {
        dict set waves $clear [list [dict get $roles clear_level] [list [list 0.1e-9 $q [expr {1 - [dict get $roles clear_level]}]]]]
    }
    if {$pin eq $clock} {
        set from [expr {$edge eq "rise" ? 0 : 1}]
        dict set waves $clock [list $from [list [list $start $span [expr {1 - $from}]] [list [expr {$start + $width}] $span $from]]]
        set expect stored_high
    } else {
        set active [dict get $roles clear_level]
        dict set waves $clock [list 0 [list [list 0.4e-9 $q 1]]]
        dict set waves $clear [list $active [list [list 0.1e-9 $q [expr {1 - $active}]] \
            [list $start $span $active] [list [expr {$start + $width}] $span [expr {1 - $active}]]]]
        set expect stored_low
    }
    set output [lindex [dict keys [dict filter [dict get $roles outputs] value 0]] 0]
    set stop [expr {$start + $width + $span + 0.4e-9}]
    return [dict create waves $waves loads [all_loads $facts $load] stop $stop step [search_step] \
        measures [dict create vend "find v($output) at=$stop"] expect $expect]
}

# BISECTION

# Bisection to 1 ps, with counts as the only limits. The first bracket of an offset is
# +-(0.15 ns + a quarter of both ramps), of a pulse width from one ramp to 0.15 ns past two; a
# bracket whose ends do not hold is doubled, at most three times. Constraint tables are taken at
# the smallest and the largest transition of the index.
variable olpadpath::charlib::bisection {resolution 1e-12 rounds 16 reach 0.15e-9 share 0.25 widens 3 points 2}

# Setup and hold of data, recovery and removal of the clear pin, and the minimum pulse widths of
# every flip-flop, each at the grid of constrained and related transitions
proc olpadpath::charlib::constraints {setting figures failed memoVar} {
    upvar 1 $memoVar memo
    variable bisection
    set say [expr {[dict get $setting quiet] ? "list" : "puts"}]
    set slews [geometric [dict get $setting smin] [dict get $setting max_transition] [dict get $bisection points]]
    set lmin [dict get $setting lmin]
    set reach [dict get $bisection reach]
    set items {}
    set references {}
    foreach cell [dict keys [dict get $setting facts]] {
        set facts [dict get $setting facts $cell]
        if {[dict get $facts ff] eq "" || $cell in [dict keys $failed]} {
            continue
        }
        set roles [olpadpath::cellfacts::flop_roles $facts]
        set output [lindex [dict keys [dict filter [dict get $roles outputs] value 0]] 0]
        set kinds {setup rise setup fall hold rise hold fall}
        if {[dict get $roles clear] ne ""} {
            lappend kinds recovery rise removal rise
        }
        foreach {type edge} $kinds {
            foreach constrained $slews {
                foreach related $slews {
                    set high [expr {$reach + [dict get $bisection share] * ([span $constrained] + [span $related])}]
                    lappend items [dict create cell $cell kind constraint type $type edge $edge constrained $constrained related $related \
                        low [expr {-$high}] high $high reach $high widened 0 bracketed 0 roles $roles]
                }
            }
        }
        set pulses [list [dict get $roles clock] rise [dict get $roles clock] fall]
        if {[dict get $roles clear] ne ""} {
            lappend pulses [dict get $roles clear] [expr {[dict get $roles clear_level] ? "rise" : "fall"}]
        }
        foreach {pin edge} $pulses {
            foreach slew $slews {
                lappend items [dict create cell $cell kind pulse pin $pin edge $edge constrained $slew \
                    low [span $slew] high [expr {2 * [span $slew] + $reach}] widened 0 bracketed 0 roles $roles]
            }
        }
        # clock to output at ample margin, the base of every push-out
        foreach related $slews {
            foreach edge {rise fall} {
                set ample [expr {$reach + [span $related]}]
                set point [constraint_point $setting $facts $roles setup $edge $related $related $ample 0 $lmin $ample]
                set half [level $setting 50]
                set clockEdge [expr {$edge eq "rise" ? 1 : 2}]
                dict set point measures dref "trig v([dict get $roles clock]) val=$half rise=$clockEdge targ v($output) val=$half $edge=1"
                dict set point ref [list $cell $related $edge]
                dict lappend references $cell $point
            }
        }
    }
    if {[llength $items] == 0} {
        return [list $figures $failed]
    }
    set groups {}
    dict for {cell points} $references {
        lappend groups [list $cell constraint $points]
    }
    set outcome [run_groups $setting reference $groups]
    set failed [dict merge $failed [dict get $outcome failed]]
    set refs {}
    set index 0
    foreach group $groups {
        lassign $group cell kind points
        if {$cell ni [dict keys $failed]} {
            foreach point $points values [dict get $outcome results $index] {
                dict set refs [dict get $point ref] [dict get $values dref]
            }
        }
        incr index
    }

    # both ends until they hold, then halves until the bracket is within the resolution
    for {set round 0} {$round <= [dict get $bisection rounds] + [dict get $bisection widens]} {incr round} {
        set byCell {}
        set open 0
        foreach item $items n [range [llength $items]] {
            set cell [dict get $item cell]
            if {$cell in [dict keys $failed]} {
                continue
            }
            if {![dict get $item bracketed]} {
                set tries [list [dict get $item low] [dict get $item high]]
            } elseif {[dict get $item high] - [dict get $item low] > [dict get $bisection resolution]} {
                set tries [list [expr {([dict get $item low] + [dict get $item high]) / 2.0}]]
            } else {
                continue
            }
            foreach try $tries {
                set point [item_point $setting $item $try $refs $lmin]
                dict set point item $n
                dict set point try $try
                dict lappend byCell [list $cell [dict get $item kind]] $point
            }
            incr open
        }
        if {$open == 0} {
            break
        }
        set groups {}
        dict for {cellKind points} $byCell {
            lappend groups [list [lindex $cellKind 0] [lindex $cellKind 1] $points]
        }
        set outcome [run_groups $setting "bisection$round" $groups]
        set failed [dict merge $failed [dict get $outcome failed]]
        set index 0
        foreach group $groups {
            lassign $group cell kind points
            if {$cell in [dict keys $failed]} {
                incr index
                continue
            }
            set ends {}
            foreach point $points values [dict get $outcome results $index] {
                set n [dict get $point item]
                set item [lindex $items $n]
                set pass [passed $setting $point $values]
                set try [dict get $point try]
                if {![dict get $item bracketed]} {
                    dict set ends $n [expr {$try == [dict get $item low] ? "low" : "high"}] $pass
                    continue
                }
                dict set item [expr {$pass ? "high" : "low"}] $try
                lset items $n $item
            }
            dict for {n outcomeOf} $ends {
                set item [lindex $items $n]
                set lowPasses [dict get $outcomeOf low]
                set highPasses [dict get $outcomeOf high]
                if {[dict get $item kind] eq "pulse" && $lowPasses} {
                    # a pulse that only reaches the rail already stores the value
                    dict set item high [dict get $item low]
                    dict set item bracketed 1
                    dict set item note "a pulse that only reaches the rail stores the value"
                } elseif {!$lowPasses && $highPasses} {
                    dict set item bracketed 1
                } elseif {[dict get $item widened] < [dict get $bisection widens]} {
                    dict incr item widened
                    if {[dict get $item kind] eq "pulse"} {
                        dict set item high [expr {2 * [dict get $item high]}]
                    } else {
                        dict set item reach [expr {2 * [dict get $item reach]}]
                        dict set item low [expr {-[dict get $item reach]}]
                        dict set item high [dict get $item reach]
                    }
                } else {
                    dict set failed $cell [format "%s: no bracket holds after %d doublings: the shorter end (%.1f ps) %s, the longer (%.1f ps) %s" \
                        [item_name $item] [dict get $bisection widens] [expr {[dict get $item low] * 1e12}] \
                        [expr {$lowPasses ? "passes" : "fails"}] [expr {[dict get $item high] * 1e12}] [expr {$highPasses ? "passes" : "fails"}]]
                }
                lset items $n $item
            }
            incr index
        }
    }
    foreach item $items {
        set cell [dict get $item cell]
        if {$cell in [dict keys $failed]} {
            continue
        }
        if {![dict get $item bracketed] || [dict get $item high] - [dict get $item low] > [dict get $bisection resolution]} {
            dict set failed $cell "[item_name $item]: bisection not within 1 ps after [dict get $bisection rounds] rounds"
            continue
        }
        set found [expr {[dict exists $figures $cell constraints] ? [dict get $figures $cell constraints] : {}}]
        lappend found [dict create {*}[dict filter $item script {k v} {expr {$k ne "roles"}}] value [dict get $item high]]
        dict set figures $cell constraints $found
    }
    dict for {cell info} $figures {
        if {[dict exists $info constraints] && $cell ni [dict keys $failed]} {
            foreach item [dict get $info constraints] {
                $say [format "liberty: %s %.1f ps" [item_name $item] [expr {[dict get $item value] * 1e12}]]
            }
        }
    }
    return [list $figures $failed]
}

proc olpadpath::charlib::item_name {item} {
    if {[dict get $item kind] eq "pulse"} {
        return [format "%s min_pulse_width %s %s at %.4g ps" [dict get $item cell] [dict get $item pin] [dict get $item edge] \
            [expr {[dict get $item constrained] * 1e12}]]
    }
    return [format "%s %s %s at %.4g ps, related %.4g ps" [dict get $item cell] [dict get $item type] [dict get $item edge] \
        [expr {[dict get $item constrained] * 1e12}] [expr {[dict get $item related] * 1e12}]]
}

proc olpadpath::charlib::item_point {setting item try refs load} {
    set facts [dict get $setting facts [dict get $item cell]]
    set roles [dict get $item roles]
    if {[dict get $item kind] eq "pulse"} {
        return [pulse_point $setting $facts $roles [dict get $item pin] [dict get $item edge] [dict get $item constrained] $try $load]
    }
    set expect [dict get {setup/rise rise setup/fall fall hold/rise fall hold/fall rise recovery/rise rise removal/rise rise} \
        [dict get $item type]/[dict get $item edge]]
    set reference [dict get $refs [list [dict get $item cell] [dict get $item related] $expect]]
    return [constraint_point $setting $facts $roles [dict get $item type] [dict get $item edge] \
        [dict get $item constrained] [dict get $item related] $try $reference $load [dict get $item reach]]
}
