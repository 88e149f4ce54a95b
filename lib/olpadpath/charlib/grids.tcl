# AXES

# Index of a geometric axis of a count of points from low to high, rounded to 4 digits
proc olpadpath::charlib::geometric {low high count} {
    if {$low <= 0 || $high <= $low || $count < 2} {
        error "liberty: no axis of $count points from $low to $high"
    }
    set axis {}
    for {set i 0} {$i < $count} {incr i} {
        lappend axis [round4 [expr {$low * pow($high / $low, double($i) / ($count - 1))}]]
    }
    return $axis
}

proc olpadpath::charlib::round4 {value} {
    return [format %.4g $value]
}

# Mid-points of an axis, one per interval
proc olpadpath::charlib::midpoints {axis} {
    set mids {}
    foreach a [lrange $axis 0 end-1] b [lrange $axis 1 end] {
        lappend mids [round4 [expr {($a + $b) / 2.0}]]
    }
    return $mids
}

# An axis with the mid-points of the given intervals added
proc olpadpath::charlib::split_axis {axis intervals} {
    set mids [midpoints $axis]
    set result {}
    for {set i 0} {$i < [llength $axis]} {incr i} {
        lappend result [lindex $axis $i]
        if {$i in $intervals} {
            lappend result [lindex $mids $i]
        }
    }
    return $result
}

proc olpadpath::charlib::range {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values $i
    }
    return $values
}

# BETWEEN POINTS

# Bilinear interpolation at the centre of a grid cell: the mean of its four corners
proc olpadpath::charlib::centre_estimate {corners} {
    return [expr {([lindex $corners 0] + [lindex $corners 1] + [lindex $corners 2] + [lindex $corners 3]) / 4.0}]
}

# Error of an interpolated value against a direct one: {ratio excess}, the excess over the larger
# of 5 percent and 2 ps (at most 0 when within)
proc olpadpath::charlib::between_error {estimate direct} {
    set diff [expr {abs($estimate - $direct)}]
    set allowed [expr {max(0.05 * abs($direct), 2e-12)}]
    set pct [expr {abs($direct) > 0 ? 100.0 * $diff / abs($direct) : 0.0}]
    return [list $pct [expr {$diff - $allowed}] [expr {$diff * 1e12}]]
}

# Centres of every grid cell against bilinear interpolation of their corners, over every state,
# output and delay or transition table: the intervals to halve and the worst error
proc olpadpath::charlib::between_check {job slews loads memo} {
    set id [dict get $job id]
    set splitSlews {}
    set splitLoads {}
    set worst ""
    set midSlews [midpoints $slews]
    set midLoads [midpoints $loads]
    foreach index [range [llength [dict get $job states]]] {
        for {set i 0} {$i < [llength $midSlews]} {incr i} {
            for {set j 0} {$j < [llength $midLoads]} {incr j} {
                set centre [dict get $memo [list $id $index [lindex $midSlews $i] [lindex $midLoads $j]]]
                set corners {}
                foreach a [list $i [expr {$i + 1}]] {
                    foreach b [list $j [expr {$j + 1}]] {
                        lappend corners [dict get $memo [list $id $index [lindex $slews $a] [lindex $loads $b]]]
                    }
                }
                dict for {output values} $centre {
                    if {$output eq ""} {
                        continue
                    }
                    dict for {table direct} $values {
                        if {![string match {cell_*} $table] && ![string match {*_transition} $table]} {
                            continue
                        }
                        set estimate [centre_estimate [lmap corner $corners {dict get $corner $output $table}]]
                        lassign [between_error $estimate $direct] pct excess ps
                        if {$excess > 0} {
                            # halve the axis whose curvature makes most of the miss, or both
                            set alongSlews [curvature_error $slews $i [lmap b [list $j [expr {$j + 1}]] {
                                lmap a [range [llength $slews]] {dict get $memo [list $id $index [lindex $slews $a] [lindex $loads $b]] $output $table}
                            }]]
                            set alongLoads [curvature_error $loads $j [lmap a [list $i [expr {$i + 1}]] {
                                lmap b [range [llength $loads]] {dict get $memo [list $id $index [lindex $slews $a] [lindex $loads $b]] $output $table}
                            }]]
                            if {[curved $alongSlews $alongLoads] && $i ni $splitSlews} {
                                lappend splitSlews $i
                            }
                            if {[curved $alongLoads $alongSlews] && $j ni $splitLoads} {
                                lappend splitLoads $j
                            }
                        }
                        if {$worst eq "" || $excess > [dict get $worst excess]} {
                            set worst [dict create pct $pct ps $ps excess $excess output $output table $table \
                                state [state_label [lindex [dict get $job states] $index]] slew [lindex $midSlews $i] load [lindex $midLoads $j]]
                        }
                    }
                }
            }
        }
    }
    return [dict create slews $splitSlews loads $splitLoads worst $worst]
}

# Error of a straight line over interval i of an axis at its mid-point, from the parabola through
# the interval's ends and the nearest grid point beside them; the largest over several lines of
# values along the axis. An axis of two points gives 0.
proc olpadpath::charlib::curvature_error {axis i lines} {
    if {[llength $axis] < 3} {
        return 0.0
    }
    set third [expr {$i + 2 < [llength $axis] ? $i + 2 : $i - 1}]
    set xs [list [lindex $axis $i] [lindex $axis [expr {$i + 1}]] [lindex $axis $third]]
    set middle [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
    set largest 0.0
    foreach line $lines {
        set ys [list [lindex $line $i] [lindex $line [expr {$i + 1}]] [lindex $line $third]]
        set parabola 0.0
        foreach k {0 1 2} {
            set term [lindex $ys $k]
            foreach m {0 1 2} {
                if {$m != $k} {
                    set term [expr {$term * ($middle - [lindex $xs $m]) / ([lindex $xs $k] - [lindex $xs $m])}]
                }
            }
            set parabola [expr {$parabola + $term}]
        }
        set largest [expr {max($largest, abs($parabola - ([lindex $ys 0] + [lindex $ys 1]) / 2.0))}]
    }
    return $largest
}

# Whether an axis is split for a miss: it makes at least a quarter of the curvature error of both
# axes, or neither axis shows any
proc olpadpath::charlib::curved {along other} {
    set sum [expr {$along + $other}]
    return [expr {$sum <= 0 || $along >= 0.25 * $sum}]
}

proc olpadpath::charlib::describe_error {worst} {
    if {$worst eq ""} {
        return "none"
    }
    dict with worst {
        set where [expr {$state eq "" ? "" : " in state $state"}]
        return [format "%.2f %% (%.2f ps) on %s %s%s at %.4g ps, %.4g fF" $pct $ps $output $table $where \
            [expr {$slew * 1e12}] [expr {$load * 1e15}]]
    }
}

# REFINEMENT

# Grid points per axis a refinement starts from, and the count an axis may not pass
variable olpadpath::charlib::grid {start 5 most 12}

# Refine the index grid of every arc job: each grid and the centres of its cells are run, and an
# interval whose centre misses (5 percent or 2 ps) on any delay or transition table of any state
# is halved on both axes, until every centre holds or an axis would pass its count
proc olpadpath::charlib::refine_grids {setting jobs figures failed memoVar} {
    upvar 1 $memoVar memo
    variable grid
    set say [expr {[dict get $setting quiet] ? "list" : "puts"}]
    set tmax [dict get $setting max_transition]
    set axes {}
    foreach job $jobs {
        set cell [lindex [dict get $job id] 0]
        if {$cell in [dict keys $failed]} {
            continue
        }
        set top [tcl::mathfunc::max {*}[lmap output [dict get $job outputs] {dict get $figures $cell max_capacitance $output}]]
        dict set axes [dict get $job id] [list [geometric [dict get $setting smin] $tmax [dict get $grid start]] \
            [geometric [dict get $setting lmin] $top [dict get $grid start]]]
    }
    lassign [cluster_states $setting $jobs $axes $failed memo] jobs axes failed
    set done {}
    for {set round 1} {1} {incr round} {
        set wanted {}
        foreach job $jobs {
            set id [dict get $job id]
            if {![dict exists $axes $id] || [dict exists $done $id] || [lindex $id 0] in [dict keys $failed]} {
                continue
            }
            lassign [dict get $axes $id] slews loads
            foreach index [range [llength [dict get $job states]]] {
                foreach {axisSlews axisLoads} [list $slews $loads [midpoints $slews] [midpoints $loads]] {
                    foreach slew $axisSlews {
                        foreach load $axisLoads {
                            lappend wanted [list $job $index $slew $load]
                        }
                    }
                }
            }
        }
        if {[llength $wanted] == 0} {
            break
        }
        set failed [dict merge $failed [measure_points $setting "grid$round" $wanted memo]]
        foreach job $jobs {
            set id [dict get $job id]
            set cell [lindex $id 0]
            if {![dict exists $axes $id] || [dict exists $done $id] || $cell in [dict keys $failed]} {
                continue
            }
            lassign [dict get $axes $id] slews loads
            set check [between_check $job $slews $loads $memo]
            set splitSlews [dict get $check slews]
            set splitLoads [dict get $check loads]
            if {[llength $splitSlews] == 0 && [llength $splitLoads] == 0} {
                dict set done $id [dict create slews $slews loads $loads worst [dict get $check worst]]
                $say [format "liberty: %s grid %dx%d, worst between points %s" $id [llength $slews] [llength $loads] [describe_error [dict get $check worst]]]
                continue
            }
            set newSlews [split_axis $slews $splitSlews]
            set newLoads [split_axis $loads $splitLoads]
            if {[llength $newSlews] > [dict get $grid most] || [llength $newLoads] > [dict get $grid most]} {
                dict set failed $cell "arc $id: between grid points [describe_error [dict get $check worst]] on a [llength $slews]x[llength $loads] grid, which may not grow past [dict get $grid most] points an axis"
                continue
            }
            dict set axes $id [list $newSlews $newLoads]
        }
    }
    foreach job $jobs {
        set id [dict get $job id]
        set cell [lindex $id 0]
        if {$cell in [dict keys $failed] || ![dict exists $done $id]} {
            continue
        }
        dict set figures $cell arcs $id [dict merge $job [dict get $done $id]]
    }
    return [list $figures $failed]
}
