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
# bracket whose ends do not hold is doubled, at most three times. Constraint tables start at
# the smallest and the largest transition of the index. A grid point that a table gains later
# starts at the table's value there +-32 ps (near).
variable olpadpath::charlib::bisection {resolution 1e-12 rounds 16 reach 0.15e-9 share 0.25 widens 3 points 2 near 32e-12}

# Rounds of the check of a constraint table between its points, the last of which must hold, and
# the place of the second point in a table's last cell, as a share of both its intervals
variable olpadpath::charlib::table_check {rounds 5 last 0.75}

# Setup and hold of data, recovery and removal of the clear pin, and the minimum pulse widths of
# every flip-flop. Each constraint table is run on its grid and at its check points together. A
# table that misses between its points gains the geometric mean of the intervals that bracket a
# miss, and in the next round every point run so far off its grid is checked again, beside the
# centre of each new cell that holds a point that missed.
proc olpadpath::charlib::constraints {setting figures failed memoVar} {
    upvar 1 $memoVar memo
    variable bisection
    variable table_check
    set say [expr {[dict get $setting quiet] ? "list" : "puts"}]
    set slews [geometric [dict get $setting smin] [dict get $setting max_transition] [dict get $bisection points]]
    set reach [dict get $bisection reach]
    set roles {}
    set tables {}
    set pulses {}
    foreach cell [dict keys [dict get $setting facts]] {
        set facts [dict get $setting facts $cell]
        if {[dict get $facts ff] eq "" || $cell in [dict keys $failed]} {
            continue
        }
        set cellRoles [olpadpath::cellfacts::flop_roles $facts]
        dict set roles $cell $cellRoles
        set kinds {setup rise setup fall hold rise hold fall}
        if {[dict get $cellRoles clear] ne ""} {
            lappend kinds recovery rise removal rise
        }
        foreach {type edge} $kinds {
            set points {}
            foreach point [check_points $slews $slews] {
                dict set points $point 1
            }
            dict set tables [list $cell $type $edge] [dict create constrained $slews related $slews points $points checks {} rounds 0 \
                history {} estimates {}]
        }
        set pins [list [dict get $cellRoles clock] rise [dict get $cellRoles clock] fall]
        if {[dict get $cellRoles clear] ne ""} {
            lappend pins [dict get $cellRoles clear] [expr {[dict get $cellRoles clear_level] ? "rise" : "fall"}]
        }
        foreach {pin edge} $pins {
            foreach slew $slews {
                lappend pulses [dict create cell $cell kind pulse pin $pin edge $edge constrained $slew \
                    low [span $slew] high [expr {2 * [span $slew] + $reach}] widened 0 bracketed 0 roles $cellRoles]
            }
        }
    }
    if {[dict size $roles] == 0} {
        return [list $figures $failed]
    }

    # Rounds: every point without a value, then the check of each open table
    set found {}
    set widths {}
    set refs {}
    set done {}
    for {set round 1} {1} {incr round} {
        set open [lmap key [dict keys $tables] {
            expr {[dict exists $done $key] || [lindex $key 0] in [dict keys $failed] ? [continue] : $key}
        }]
        if {[llength $open] == 0} {
            break
        }
        set wanted {}
        foreach key $open {
            set table [dict get $tables $key]
            foreach constrained [dict get $table constrained] {
                foreach related [dict get $table related] {
                    dict set wanted [list {*}$key $constrained $related] 1
                }
            }
            foreach point [dict keys [dict get $table points]] {
                dict set wanted [list {*}$key {*}$point] 1
            }
        }
        set items {}
        foreach key [dict keys $wanted] {
            if {[dict exists $found $key]} {
                continue
            }
            lassign $key cell type edge constrained related
            set item [constraint_item $cell $type $edge $constrained $related [dict get $roles $cell]]
            set estimates [dict get $tables [list $cell $type $edge] estimates]
            if {[dict exists $estimates [list $constrained $related]]} {
                set item [centred $item [dict get $estimates [list $constrained $related]] [dict get $bisection near]]
            }
            lappend items $item
        }
        if {$round == 1} {
            lappend items {*}$pulses
        }
        set prefix [expr {$round == 1 ? "" : "round${round}_"}]
        lassign [clock_references $setting $items $refs $failed ${prefix}reference] refs failed
        lassign [bisect $setting $items $refs $failed ${prefix}bisection] items failed
        foreach item $items {
            if {[dict get $item kind] eq "pulse"} {
                dict lappend widths [dict get $item cell] $item
            } else {
                dict set found [lmap name {cell type edge constrained related} {dict get $item $name}] $item
            }
        }

        foreach key $open {
            lassign $key cell type edge
            if {$cell in [dict keys $failed]} {
                continue
            }
            set table [dict get $tables $key]
            set constrained [dict get $table constrained]
            set related [dict get $table related]
            set rows [lmap c $constrained {lmap r $related {dict get $found [list {*}$key $c $r] value}}]
            set points {}
            dict for {point first} [dict get $table points] {
                lassign $point c r
                if {$c ni $constrained || $r ni $related} {
                    lappend points [list $c $r [dict get $found [list {*}$key $c $r] value]]
                }
            }
            set check [between_table $constrained $related $rows $points]
            dict set table checks [lmap line [dict get $check lines] {
                dict replace $line round [dict get $table points [list [dict get $line constrained] [dict get $line related]]]
            }]
            dict set table rounds $round
            dict lappend table history [dict create round $round size "[llength $constrained]x[llength $related]" worst [dict get $check worst]]
            foreach line [dict get $check lines] {
                $say [format "liberty: %s %s %s round %d between table points %s%s" $cell $type $edge $round [describe_check $line] \
                    [expr {[dict get $line excess] > 0 ? ", misses" : ""}]]
            }
            set splitConstrained [dict get $check constrained]
            set splitRelated [dict get $check related]
            if {[llength $splitConstrained] == 0 && [llength $splitRelated] == 0} {
                dict set done $key 1
            } elseif {$round >= [dict get $table_check rounds]} {
                dict set failed $cell [format "%s %s: between table points %s on a %dx%d table in round %d, the last allowed" \
                    $type $edge [describe_check [dict get $check worst]] [llength $constrained] [llength $related] $round]
            } else {
                set newConstrained [split_geometric $constrained $splitConstrained]
                set newRelated [split_geometric $related $splitRelated]
                set missed [lmap line [dict get $check lines] {
                    expr {[dict get $line excess] > 0 ? [list [dict get $line constrained] [dict get $line related]] : [continue]}
                }]
                set cells [missed_cells $newConstrained $newRelated [new_cells $newConstrained $newRelated $constrained $related] $missed]
                foreach point [cell_centres $newConstrained $newRelated $cells] {
                    if {![dict exists $table points $point]} {
                        dict set table points $point [expr {$round + 1}]
                    }
                }
                set written [lmap row $rows {lmap value $row {expr {[olpadpath::libwrite::ns $value] * 1e-9}}}]
                dict set table estimates {}
                foreach c $newConstrained {
                    foreach r $newRelated {
                        if {$c ni $constrained || $r ni $related} {
                            dict set table estimates [list $c $r] [bilinear $constrained $related $written $c $r]
                        }
                    }
                }
                dict set table constrained $newConstrained
                dict set table related $newRelated
            }
            dict set tables $key $table
        }
    }

    # Figures of every cell that holds
    set start [expr {[llength $slews] * [llength $slews]}]
    dict for {key table} $tables {
        lassign $key cell type edge
        if {$cell in [dict keys $failed]} {
            continue
        }
        set grid {}
        foreach constrained [dict get $table constrained] {
            foreach related [dict get $table related] {
                lappend grid [dict remove [dict get $found [list {*}$key $constrained $related]] roles]
            }
        }
        set held [expr {[dict exists $figures $cell constraints] ? [dict get $figures $cell constraints] : {}}]
        dict set figures $cell constraints [concat $held $grid]
        dict set table added [expr {[llength $grid] - $start}]
        set tablesOf [expr {[dict exists $figures $cell constraint_tables] ? [dict get $figures $cell constraint_tables] : {}}]
        dict set figures $cell constraint_tables [linsert $tablesOf end [dict create type $type edge $edge {*}$table]]
    }
    dict for {cell items} $widths {
        if {$cell ni [dict keys $failed]} {
            dict set figures $cell constraints [concat [dict get $figures $cell constraints] [lmap item $items {dict remove $item roles}]]
        }
    }
    dict for {cell info} $figures {
        if {[dict exists $info constraints] && $cell ni [dict keys $failed]} {
            foreach item [dict get $info constraints] {
                $say [format "liberty: %s %.1f ps" [item_name $item] [expr {[dict get $item value] * 1e12}]]
            }
            foreach table [dict get $info constraint_tables] {
                $say [format "liberty: %s %s %s table %dx%d, %d points added, last round %d" $cell [dict get $table type] [dict get $table edge] \
                    [llength [dict get $table constrained]] [llength [dict get $table related]] [dict get $table added] [dict get $table rounds]]
            }
        }
    }
    return [list $figures $failed]
}

proc olpadpath::charlib::constraint_item {cell type edge constrained related roles} {
    variable bisection
    set high [expr {[dict get $bisection reach] + [dict get $bisection share] * ([span $constrained] + [span $related])}]
    return [dict create cell $cell kind constraint type $type edge $edge constrained $constrained related $related \
        centre 0.0 half $high first $high low [expr {-$high}] high $high reach $high widened 0 bracketed 0 roles $roles]
}

# A constraint item whose bracket is the given half width about a centre. The reach places the
# clock, and it never falls below that of the first bracket about zero: a clock placed earlier
# brings the edges that set the state up closer to it, which moved a hold point by 16 ps.
proc olpadpath::charlib::centred {item centre half} {
    return [dict replace $item centre $centre half $half low [expr {$centre - $half}] high [expr {$centre + $half}] \
        reach [expr {max([dict get $item first], abs($centre) + $half)}]]
}

# Clock to output at ample margin, the base of every push-out, at each related transition of the
# constraint items that has none yet
proc olpadpath::charlib::clock_references {setting items refs failed label} {
    variable bisection
    set lmin [dict get $setting lmin]
    set half [level $setting 50]
    set byCell {}
    foreach item $items {
        set cell [dict get $item cell]
        if {[dict get $item kind] ne "constraint" || $cell in [dict keys $failed]} {
            continue
        }
        set related [dict get $item related]
        if {[dict exists $refs [list $cell $related rise]] || [dict exists $byCell $cell $related]} {
            continue
        }
        set facts [dict get $setting facts $cell]
        set roles [dict get $item roles]
        set output [lindex [dict keys [dict filter [dict get $roles outputs] value 0]] 0]
        set ample [expr {[dict get $bisection reach] + [span $related]}]
        foreach edge {rise fall} {
            set point [constraint_point $setting $facts $roles setup $edge $related $related $ample 0 $lmin $ample]
            set clockEdge [expr {$edge eq "rise" ? 1 : 2}]
            dict set point measures dref "trig v([dict get $roles clock]) val=$half rise=$clockEdge targ v($output) val=$half $edge=1"
            dict set point ref [list $cell $related $edge]
            dict set byCell $cell $related $edge $point
        }
    }
    if {[dict size $byCell] == 0} {
        return [list $refs $failed]
    }
    set groups {}
    dict for {cell byRelated} $byCell {
        lappend groups [list $cell constraint [concat {*}[lmap byEdge [dict values $byRelated] {dict values $byEdge}]]]
    }
    set outcome [run_groups $setting $label $groups]
    set failed [dict merge $failed [dict get $outcome failed]]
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
    return [list $refs $failed]
}

# Bisection of every item at once, a batch of runs a round: both ends until they hold, then halves
# until the bracket is within the resolution. Returns the items of the cells that hold, each with
# its value (the passing end), and the failed cells.
proc olpadpath::charlib::bisect {setting items refs failed label} {
    variable bisection
    set lmin [dict get $setting lmin]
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
        set outcome [run_groups $setting "$label$round" $groups]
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
                        set item [centred $item [dict get $item centre] [expr {2 * [dict get $item half]}]]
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
    set resolved {}
    foreach item $items {
        set cell [dict get $item cell]
        if {$cell in [dict keys $failed]} {
            continue
        }
        if {![dict get $item bracketed] || [dict get $item high] - [dict get $item low] > [dict get $bisection resolution]} {
            dict set failed $cell "[item_name $item]: bisection not within 1 ps after [dict get $bisection rounds] rounds"
            continue
        }
        lappend resolved [dict replace $item value [dict get $item high]]
    }
    return [list [lmap item $resolved {expr {[dict get $item cell] in [dict keys $failed] ? [continue] : $item}}] $failed]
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

# BETWEEN TABLE POINTS

# Value of a table at a point as OpenSTA looks it up: bilinear in the grid cell that holds the
# point, where a point on an inner index value takes the cell above it. Rows go with the first
# index and columns with the second. A point outside the table is refused, since OpenSTA would
# extrapolate there and no check point lies outside.
proc olpadpath::charlib::bilinear {index1 index2 rows x y} {
    foreach index [list $index1 $index2] {
        if {[llength $index] < 2} {
            error "liberty: a table index needs two values, it has [llength $index] ([join $index {, }])"
        }
        foreach value $index {
            if {![olpadpath::is_number $value]} {
                error "liberty: the table index '[join $index {, }]' holds '$value', not a number"
            }
        }
        foreach a [lrange $index 0 end-1] b [lrange $index 1 end] {
            if {$b <= $a} {
                error "liberty: the table index '[join $index {, }]' does not rise at $b"
            }
        }
    }
    if {[llength $rows] != [llength $index1]} {
        error "liberty: a table of [llength $index1] index_1 values has [llength $rows] rows"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index2]} {
            error "liberty: a table of [llength $index2] index_2 values has a row of [llength $row] ([join $row {, }])"
        }
        foreach value $row {
            if {![olpadpath::is_number $value]} {
                error "liberty: a table value is '$value', not a number"
            }
        }
    }
    foreach value [list $x $y] index [list $index1 $index2] {
        if {![olpadpath::is_number $value] || $value < [lindex $index 0] || $value > [lindex $index end]} {
            error "liberty: the point '$x $y' lies outside the table ([lindex $index1 0] to [lindex $index1 end], [lindex $index2 0] to [lindex $index2 end])"
        }
    }
    set i [axis_interval $index1 $x]
    set j [axis_interval $index2 $y]
    set dx [expr {double($x - [lindex $index1 $i]) / ([lindex $index1 [expr {$i + 1}]] - [lindex $index1 $i])}]
    set dy [expr {double($y - [lindex $index2 $j]) / ([lindex $index2 [expr {$j + 1}]] - [lindex $index2 $j])}]
    set y00 [lindex $rows $i $j]
    set y01 [lindex $rows $i [expr {$j + 1}]]
    set y10 [lindex $rows [expr {$i + 1}] $j]
    set y11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $dx) * (1 - $dy) * $y00 + (1 - $dx) * $dy * $y01 + $dx * (1 - $dy) * $y10 + $dx * $dy * $y11}]
}

# Interval of an index that holds a value, as OpenSTA finds it: the last whose lower end is at or
# below the value, and the last interval at or past the top
proc olpadpath::charlib::axis_interval {index value} {
    set last [expr {[llength $index] - 2}]
    for {set i $last} {$i > 0} {incr i -1} {
        if {$value >= [lindex $index $i]} {
            return $i
        }
    }
    return 0
}

# An index with the geometric mean of each given interval added, rounded to 4 digits as the
# index is. The transition index is geometric, and the constraint tables bend most at its fast end.
proc olpadpath::charlib::split_geometric {index intervals} {
    set result {}
    foreach i [range [llength $index]] {
        lappend result [lindex $index $i]
        if {$i in $intervals} {
            lappend result [round4 [expr {sqrt([lindex $index $i] * [lindex $index $i+1])}]]
        }
    }
    return $result
}

# Cells of a table grid, {i j} by interval of the first and the second index, that are not cells
# of the earlier grid: every cell when there is none
proc olpadpath::charlib::new_cells {index1 index2 {earlier1 {}} {earlier2 {}}} {
    set cells {}
    foreach i [range [expr {[llength $index1] - 1}]] {
        set first [lrange $index1 $i [expr {$i + 1}]]
        set kept1 [expr {[lsearch -exact [intervals $earlier1] $first] >= 0}]
        foreach j [range [expr {[llength $index2] - 1}]] {
            set second [lrange $index2 $j [expr {$j + 1}]]
            if {!$kept1 || [lsearch -exact [intervals $earlier2] $second] < 0} {
                lappend cells [list $i $j]
            }
        }
    }
    return $cells
}

proc olpadpath::charlib::intervals {index} {
    return [lmap a [lrange $index 0 end-1] b [lrange $index 1 end] {list $a $b}]
}

# First check points of a table: the centre of the table, and the point at the share 'last' of
# both intervals of its last cell, between that cell's centre and its far corner. Values are
# rounded to 4 digits as the index is.
proc olpadpath::charlib::check_points {index1 index2} {
    variable table_check
    set share [dict get $table_check last]
    set points [list [list [round4 [expr {([lindex $index1 0] + [lindex $index1 end]) / 2.0}]] \
        [round4 [expr {([lindex $index2 0] + [lindex $index2 end]) / 2.0}]]]]
    lappend points [list [round4 [expr {[lindex $index1 end-1] + $share * ([lindex $index1 end] - [lindex $index1 end-1])}]] \
        [round4 [expr {[lindex $index2 end-1] + $share * ([lindex $index2 end] - [lindex $index2 end-1])}]]]
    return $points
}

# Centres of the given cells of a table grid, rounded to 4 digits as the index is
proc olpadpath::charlib::cell_centres {index1 index2 cells} {
    lmap cell $cells {
        lassign $cell i j
        list [round4 [expr {([lindex $index1 $i] + [lindex $index1 $i+1]) / 2.0}]] \
            [round4 [expr {([lindex $index2 $j] + [lindex $index2 $j+1]) / 2.0}]]
    }
}

# The given cells of a table grid that hold at least one of the points, edges included
proc olpadpath::charlib::missed_cells {index1 index2 cells points} {
    lmap cell $cells {
        lassign $cell i j
        set held 0
        foreach point $points {
            lassign $point x y
            if {$x >= [lindex $index1 $i] && $x <= [lindex $index1 $i+1] && $y >= [lindex $index2 $j] && $y <= [lindex $index2 $j+1]} {
                set held 1
                break
            }
        }
        expr {$held ? $cell : [continue]}
    }
}

# Written values of a table against direct values between its points. Each point
# {index1 index2 direct} gets the value of the table as written and looked up by OpenSTA, and
# misses when they differ by more than both 5 percent of the direct value and 2 ps. A point that
# misses splits the intervals that bracket it, on the index whose curvature makes most of the
# miss or on both, as the delay grids are split. Returns the lines of every point, the worst line
# (largest excess over what is allowed) and the intervals to split on each index.
proc olpadpath::charlib::between_table {index1 index2 rows points} {
    set written [lmap row $rows {lmap value $row {expr {[olpadpath::libwrite::ns $value] * 1e-9}}}]
    set lines {}
    set worst ""
    set split1 {}
    set split2 {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "liberty: a check point is '$point', not {index_1 index_2 direct}"
        }
        lassign $point x y direct
        if {![olpadpath::is_number $direct]} {
            error "liberty: the direct value at '$x $y' is '$direct', not a number"
        }
        set value [bilinear $index1 $index2 $written $x $y]
        lassign [between_error $value $direct] pct excess
        set line [dict create constrained $x related $y direct $direct written $value pct $pct excess $excess]
        lappend lines $line
        if {$worst eq "" || $excess > [dict get $worst excess]} {
            set worst $line
        }
        if {$excess <= 0} {
            continue
        }
        set i [axis_interval $index1 $x]
        set j [axis_interval $index2 $y]
        set along1 [curvature_error $index1 $i [lmap b [list $j [expr {$j + 1}]] {lmap row $written {lindex $row $b}}]]
        set along2 [curvature_error $index2 $j [lrange $written $i [expr {$i + 1}]]]
        if {[curved $along1 $along2] && $i ni $split1} {
            lappend split1 $i
        }
        if {[curved $along2 $along1] && $j ni $split2} {
            lappend split2 $j
        }
    }
    return [dict create lines $lines worst $worst constrained [lsort -integer $split1] related [lsort -integer $split2]]
}

proc olpadpath::charlib::describe_check {line} {
    if {$line eq ""} {
        return "none"
    }
    dict with line {
        return [format "at %.4g ps, related %.4g ps: direct %.1f ps, written %.1f ps, miss %+.1f ps (%.2f %%)" \
            [expr {$constrained * 1e12}] [expr {$related * 1e12}] [expr {$direct * 1e12}] [expr {$written * 1e12}] \
            [expr {($written - $direct) * 1e12}] $pct]
    }
}
