source [file join [file dirname [file normalize [info script]]] common.tcl]

test vtsat-1.1 {crossing between sweep points, log-linear} -body {
    # 1e-8 A at 0.300 V and 1e-6 A at 0.305 V: 1e-7 A lies half way in log(Id)
    format %.6f [olpadpath::vtsat::constant_current {0.295 0.300 0.305 0.310} {1e-9 1e-8 1e-6 1e-5} 1e-7]
} -result 0.302500

test vtsat-1.2 {crossing a third of the way between two points} -body {
    # 5e-8 A at 0.400 V, 4e-7 A at 0.405 V, target 1e-7 A:
    # ln(1e-7/5e-8) / ln(4e-7/5e-8) = ln 2 / ln 8 = 1/3, so 0.400 + 0.005/3 = 0.401667 V
    # (a linear interpolation in Id would give 0.400714 V)
    format %.6f [olpadpath::vtsat::constant_current {0.395 0.400 0.405 0.410} {1e-8 5e-8 4e-7 1e-6} 1e-7]
} -result 0.401667

test vtsat-1.3 {crossing in the last interval of the curve} -body {
    # 1e-8 A at 0.9 V and 1e-6 A at 1.2 V: half way in log(Id) is 1.05 V
    format %.6f [olpadpath::vtsat::constant_current {0.0 0.3 0.6 0.9 1.2} {1e-11 1e-10 1e-9 1e-8 1e-6} 1e-7]
} -result 1.050000

test vtsat-1.4 {a point exactly at the target gives its own gate voltage} -body {
    format %.6f [olpadpath::vtsat::constant_current {0.300 0.305 0.310} {1e-8 1e-7 1e-6} 1e-7]
} -result 0.305000

test vtsat-1.5 {PMOS curve in negative numbers uses magnitudes} -body {
    format %.6f [olpadpath::vtsat::constant_current {0.0 -0.005 -0.010 -0.015} {-1e-9 -1e-8 -1e-6 -1e-5} 1e-7]
} -result 0.007500

test vtsat-2.1 {a curve that never reaches the target fails} -body {
    olpadpath::vtsat::constant_current {0.0 0.3 0.6} {1e-10 1e-9 9.9e-8} 1e-7
} -returnCodes error -match glob -result {vtsat: the curve never reaches 1e-7 A (last point 9.9e-8 A at 0.6 V)}

test vtsat-2.2 {a curve that starts above the target fails} -body {
    olpadpath::vtsat::constant_current {0.0 0.3 0.6} {2e-7 1e-6 1e-5} 1e-7
} -returnCodes error -match glob -result {vtsat: the curve starts above the target current*}

test vtsat-2.3 {a curve that starts exactly at the target fails} -body {
    olpadpath::vtsat::constant_current {0.0 0.3 0.6} {1e-7 1e-6 1e-5} 1e-7
} -returnCodes error -match glob -result {vtsat: the curve starts above the target current*}

test vtsat-2.4 {a garbled number fails} -body {
    olpadpath::vtsat::constant_current {0.0 0.3 0.6} {1e-9 1.0e-7x 1e-5} 1e-7
} -returnCodes error -match glob -result {vtsat: garbled point '0.3 1.0e-7x'}

test vtsat-2.5 {a gate list that repeats a point fails} -body {
    olpadpath::vtsat::constant_current {0.0 0.3 0.3 0.6} {1e-9 1e-8 2e-8 1e-5} 1e-7
} -returnCodes error -match glob -result {vtsat: gate voltage does not rise at 0.3 V}

test vtsat-2.6 {a gate list that falls fails} -body {
    olpadpath::vtsat::constant_current {0.6 0.3 0.0} {1e-9 1e-8 1e-5} 1e-7
} -returnCodes error -match glob -result {vtsat: gate voltage does not rise at 0.3 V}

test vtsat-2.7 {unequal list lengths fail} -body {
    olpadpath::vtsat::constant_current {0.0 0.3 0.6} {1e-9 1e-8 1e-6 1e-5} 1e-7
} -returnCodes error -match glob -result {vtsat: 3 gate points against 4 currents}

test vtsat-3.1 {target current is 100 nA * W/L} -body {
    # W = 1 um, L = 0.13 um: 100e-9 * 1 / 0.13 = 7.6923e-07 A
    format %.4e [olpadpath::vtsat::target 1.0 0.13]
} -result 7.6923e-07

cleanupTests
