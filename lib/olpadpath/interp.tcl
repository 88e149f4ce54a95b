namespace eval olpadpath::interp {}

proc olpadpath::interp::check_axis {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "interp: [llength $xs] abscissae against [llength $ys] values"
    }
    if {[llength $xs] < 2} {
        error "interp: an axis needs at least two points, it has [llength $xs]"
    }
    foreach x $xs y $ys {
        if {![olpadpath::is_number $x] || ![olpadpath::is_number $y]} {
            error "interp: garbled point '$x $y'"
        }
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {[lindex $xs $i] <= [lindex $xs [expr {$i - 1}]]} {
            error "interp: abscissae do not rise at [lindex $xs $i]"
        }
    }
}

# Monotone cubic (Fritsch and Carlson) through the points; outside them it refuses, never extrapolates
proc olpadpath::interp::monotone_cubic {xs ys x} {
    check_axis $xs $ys
    set n [llength $xs]
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < $first - 1e-12 || $x > $last + 1e-12} {
        error "interp: $x lies outside $first to $last"
    }
    set slopes {}
    for {set i 0} {$i < $n - 1} {incr i} {
        lappend slopes [expr {([lindex $ys [expr {$i + 1}]] - [lindex $ys $i]) / double([lindex $xs [expr {$i + 1}]] - [lindex $xs $i])}]
    }
    set tangents [list [lindex $slopes 0]]
    for {set i 1} {$i < $n - 1} {incr i} {
        set left [lindex $slopes [expr {$i - 1}]]
        set right [lindex $slopes $i]
        lappend tangents [expr {$left * $right <= 0 ? 0.0 : ($left + $right) / 2.0}]
    }
    lappend tangents [lindex $slopes end]
    for {set i 0} {$i < $n - 1} {incr i} {
        set slope [lindex $slopes $i]
        if {$slope == 0} {
            lset tangents $i 0.0
            lset tangents [expr {$i + 1}] 0.0
            continue
        }
        set alpha [expr {[lindex $tangents $i] / $slope}]
        set beta [expr {[lindex $tangents [expr {$i + 1}]] / $slope}]
        set norm [expr {$alpha * $alpha + $beta * $beta}]
        if {$norm > 9.0} {
            set tau [expr {3.0 / sqrt($norm)}]
            lset tangents $i [expr {$tau * $alpha * $slope}]
            lset tangents [expr {$i + 1}] [expr {$tau * $beta * $slope}]
        }
    }
    set i 0
    while {$i < $n - 2 && $x > [lindex $xs [expr {$i + 1}]]} {
        incr i
    }
    set x0 [lindex $xs $i]
    set h [expr {[lindex $xs [expr {$i + 1}]] - $x0}]
    set t [expr {($x - $x0) / $h}]
    set h00 [expr {2 * $t ** 3 - 3 * $t ** 2 + 1}]
    set h10 [expr {$t ** 3 - 2 * $t ** 2 + $t}]
    set h01 [expr {-2 * $t ** 3 + 3 * $t ** 2}]
    set h11 [expr {$t ** 3 - $t ** 2}]
    return [expr {$h00 * [lindex $ys $i] + $h10 * $h * [lindex $tangents $i] \
        + $h01 * [lindex $ys [expr {$i + 1}]] + $h11 * $h * [lindex $tangents [expr {$i + 1}]]}]
}

# Quadratic through three points (Lagrange); beyond them it extrapolates, and the caller marks that
proc olpadpath::interp::quadratic {xs ys x} {
    check_axis $xs $ys
    if {[llength $xs] != 3} {
        error "interp: a quadratic needs three points, it has [llength $xs]"
    }
    lassign $xs x0 x1 x2
    lassign $ys y0 y1 y2
    return [expr {$y0 * ($x - $x1) * ($x - $x2) / double(($x0 - $x1) * ($x0 - $x2)) \
        + $y1 * ($x - $x0) * ($x - $x2) / double(($x1 - $x0) * ($x1 - $x2)) \
        + $y2 * ($x - $x0) * ($x - $x1) / double(($x2 - $x0) * ($x2 - $x1))}]
}

# One figure of a device table at a length, temperature and supply: ln of a current (or Vtsat
# as it is) in Vdd by monotone cubic at each table temperature, then in T by the quadratic
proc olpadpath::interp::figure {rows length temp vdd column} {
    set logarithm [string match *_ua_um $column]
    set byTemp {}
    foreach row $rows {
        if {abs([dict get $row length_um] - $length) > 1e-9} {
            continue
        }
        set value [dict get $row $column]
        if {$logarithm} {
            if {$value <= 0} {
                error "interp: $column is $value at [dict get $row vdd_v] V, [dict get $row temp_c] C; its logarithm is undefined"
            }
            set value [expr {log($value)}]
        }
        dict lappend byTemp [dict get $row temp_c] [list [dict get $row vdd_v] $value]
    }
    if {[dict size $byTemp] == 0} {
        error "interp: the table has no row at $length um"
    }
    set temps [lsort -real [dict keys $byTemp]]
    set values {}
    foreach t $temps {
        set points [lsort -real -index 0 [dict get $byTemp $t]]
        lappend values [monotone_cubic [lmap p $points {lindex $p 0}] [lmap p $points {lindex $p 1}] $vdd]
    }
    set value [quadratic $temps $values $temp]
    return [expr {$logarithm ? exp($value) : $value}]
}
