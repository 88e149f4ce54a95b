source [file join [file dirname [file normalize [info script]]] common.tcl]

# Table whose corners all differ: ln Id = 3 + 1.5 Vdd - 0.004 T + 0.002 Vdd T and
# Vtsat = 0.40 - 0.001 T + 0.01 Vdd, both linear in each axis, so the interpolation must be exact
proc synthetic_rows {} {
    set rows {}
    foreach temp {-40 25 125} {
        foreach vdd {0.60 0.75 0.90 1.05 1.20 1.35 1.50 1.65} {
            lappend rows [dict create length_um 0.13 temp_c $temp vdd_v $vdd \
                idsat_ua_um [expr {exp(3 + 1.5 * $vdd - 0.004 * $temp + 0.002 * $vdd * $temp)}] \
                vtsat_v [expr {0.40 - 0.001 * $temp + 0.01 * $vdd}]]
        }
    }
    return $rows
}

test interp-1.1 {monotone cubic is exact on a straight line, off the grid} -body {
    format %.9f [olpadpath::interp::monotone_cubic {0 1 2 3} {1 3 5 7} 0.5]
} -result 2.000000000

test interp-1.2 {monotone cubic in the last interval} -body {
    format %.9f [olpadpath::interp::monotone_cubic {0 1 2 3} {1 3 5 7} 2.75]
} -result 6.500000000

test interp-1.3 {monotone cubic keeps a step flat where the data are flat} -body {
    list [format %.6f [olpadpath::interp::monotone_cubic {0 1 2 3} {0 0 1 1} 0.5]] \
        [format %.6f [olpadpath::interp::monotone_cubic {0 1 2 3} {0 0 1 1} 2.5]]
} -result {0.000000 1.000000}

test interp-1.4 {monotone cubic refuses a point just past the last supply} -body {
    olpadpath::interp::monotone_cubic {0.60 1.65} {1 2} 1.6501
} -returnCodes error -result {interp: 1.6501 lies outside 0.60 to 1.65}

test interp-1.5 {abscissae that do not rise fail} -body {
    olpadpath::interp::monotone_cubic {0 2 1} {1 2 3} 0.5
} -returnCodes error -result {interp: abscissae do not rise at 1}

test interp-1.6 {a garbled value fails} -body {
    olpadpath::interp::monotone_cubic {0 1 2} {1 x 3} 0.5
} -returnCodes error -result {interp: garbled point '1 x'}

test interp-2.1 {quadratic through three temperatures is exact on a parabola, between and beyond them} -body {
    lmap x {0 60 150} {format %.6f [olpadpath::interp::quadratic {-40 25 125} \
        [lmap t {-40 25 125} {expr {1e-4 * $t * $t - 0.02 * $t + 1}}] $x]}
} -result {1.000000 0.160000 0.250000}

test interp-2.2 {a quadratic needs exactly three points} -body {
    olpadpath::interp::quadratic {25 125} {1 2} 60
} -returnCodes error -result {interp: a quadratic needs three points, it has 2}

test interp-3.1 {a current off the grid in both axes, from the logarithm} -body {
    # ln Id = 3 + 1.5 x 1.10 - 0.004 x 60 + 0.002 x 1.10 x 60 = 4.542
    format %.6f [olpadpath::interp::figure [synthetic_rows] 0.13 60 1.10 idsat_ua_um]
} -result [format %.6f [expr {exp(4.542)}]]

test interp-3.2 {a current in the last supply interval and the last temperature interval} -body {
    # ln Id = 3 + 1.5 x 1.60 - 0.004 x 100 + 0.002 x 1.60 x 100 = 5.32
    format %.6f [olpadpath::interp::figure [synthetic_rows] 0.13 100 1.60 idsat_ua_um]
} -result [format %.6f [expr {exp(5.32)}]]

test interp-3.3 {Vtsat is interpolated as it is, not as a logarithm} -body {
    # 0.40 - 0.001 x -20 + 0.01 x 1.25 = 0.4325
    format %.6f [olpadpath::interp::figure [synthetic_rows] 0.13 -20 1.25 vtsat_v]
} -result 0.432500

test interp-3.4 {a length that the table lacks fails} -body {
    olpadpath::interp::figure [synthetic_rows] 0.14 25 1.2 idsat_ua_um
} -returnCodes error -result {interp: the table has no row at 0.14 um}

test interp-3.5 {a zero current fails instead of a logarithm of zero} -body {
    set rows [synthetic_rows]
    set row [lindex $rows 3]
    dict set row idsat_ua_um 0
    lset rows 3 $row
    olpadpath::interp::figure $rows 0.13 25 1.2 idsat_ua_um
} -returnCodes error -match glob -result {interp: idsat_ua_um is 0 at 1.05 V, -40 C; its logarithm is undefined}

cleanupTests
