source [file join [file dirname [file normalize [info script]]] common.tcl]

set fitsRecord [olpadpath::fit::read_record [file join $casesDir fits_record.json]]

test xvar-1.1 {X at 125 C from the fixed fits record} -body {
    # A = 2e-4 /K, B = 0.15 /V, alpha = 1.4; T = 125 C, Vdd = 1.2 V, Vtsat = 0.35 V
    # 1 - 0.5 / (1 - Vtsat/Vdd) = (Vdd/2 - Vtsat) / (Vdd - Vtsat) = 0.25 / 0.85 = 5/17 = 0.294118
    # (5/17)^1.4 = exp(1.4 * -1.223775) = exp(-1.713286) = 0.180273
    # [1 + 2e-4 * 100] [1 + 0.15 * 0.2] = 1.02 * 1.03 = 1.0506
    # X = 1.0506 * 0.180273 = 0.189394 (a flipped temperature term gives 0.98 * 1.03 * 0.180273 = 0.181967)
    format %.5f [olpadpath::fit::xvar [dict get $fitsRecord a_per_k] [dict get $fitsRecord b_per_v] \
        [dict get $fitsRecord alpha] 125 1.2 0.35]
} -result 0.18939

test xvar-1.2 {X at -40 C from the fixed fits record} -body {
    # 1 + 2e-4 * (-65) = 0.987; 0.987 * 1.03 = 1.01661
    # X = 1.01661 * 0.180273 = 0.183267 (a flipped temperature term gives 1.013 * 1.03 * 0.180273 = 0.188095)
    format %.5f [olpadpath::fit::xvar [dict get $fitsRecord a_per_k] [dict get $fitsRecord b_per_v] \
        [dict get $fitsRecord alpha] -40 1.2 0.35]
} -result 0.18327

test xvar-1.3 {predict_idlow at one point from the fixed fits record} -body {
    # X = 0.189394 as in fit-1.1; f(X) = 0.01 + 0.8 X + 0.5 X^2 - 0.2 X^3
    # = 0.01 + 0.151515 + 0.5 * 0.035870 - 0.2 * 0.0067936 = 0.01 + 0.151515 + 0.017935 - 0.001359 = 0.178091
    # Idlow = 0.178091 * 500 uA/um = 89.046 uA/um
    format %.3f [olpadpath::fit::predict_idlow $fitsRecord 125 1.2 0.35 500.0]
} -result 89.046

test xvar-1.4 {X is undefined when Vdd/2 equals Vtsat} -body {
    olpadpath::fit::xvar 2e-4 0.15 1.4 25 1.0 0.5
} -returnCodes error -match glob -result {X is undefined at Vdd = 1.0 V, Vtsat = 0.5 V*}

test xvar-1.5 {X is undefined just past Vdd/2 = Vtsat} -body {
    olpadpath::fit::xvar 2e-4 0.15 1.4 25 1.0 0.501
} -returnCodes error -match glob -result {X is undefined at Vdd = 1.0 V, Vtsat = 0.501 V*}

test xvar-1.6 {X is defined just inside Vdd/2 > Vtsat} -body {
    # (0.5 - 0.499) / (1.0 - 0.499) = 0.0019960; exp(1.4 * ln 0.0019960) = exp(-8.703248) = 1.6605e-04
    format %.4e [olpadpath::fit::xvar 2e-4 0.15 1.4 25 1.0 0.499]
} -result 1.6605e-04

cleanupTests
