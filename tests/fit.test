source [file join [file dirname [file normalize [info script]]] common.tcl]

# Table row with the keys that the fit reads
proc fit_row {temp vdd vtsat idsat idhigh idlow} {
    return [dict create temp_c $temp vdd_v $vdd vtsat_v $vtsat \
        idsat_ua_um $idsat idhigh_ua_um $idhigh idlow_ua_um $idlow]
}

# Synthetic point of a known fit: A = 3e-4 /K, B = 0.2 /V, alpha = 1.3, Vtsat = share * Vdd
proc synthetic_point {temp vdd share} {
    set vtsat [expr {$share * $vdd}]
    set x [expr {(1.0 + 3e-4 * ($temp - 25.0)) * (1.0 + 0.2 * ($vdd - 1.0)) \
        * pow(($vdd / 2.0 - $vtsat) / ($vdd - $vtsat), 1.3)}]
    set ratio [expr {0.02 + 0.9 * $x + 0.6 * $x * $x - 0.5 * $x * $x * $x}]
    set idsat [expr {400.0 * $vdd}]
    return [fit_row $temp $vdd $vtsat $idsat [expr {0.8 * $idsat}] [expr {$ratio * $idsat}]]
}

test fit-2.1 {weak-inversion margin 4 n kT/q at 25 C} -body {
    # 4 * 1.5 * 8.617333e-5 V/K * 298.15 K = 0.154155 V
    format %.4f [olpadpath::fit::weak_margin 25]
} -result 0.1542

test fit-2.2 {weak-inversion margin 4 n kT/q at 125 C} -body {
    # 4 * 1.5 * 8.617333e-5 V/K * 398.15 K = 0.205859 V
    format %.4f [olpadpath::fit::weak_margin 125]
} -result 0.2059

test fit-2.3 {is_weak just inside its limit at 25 C} -body {
    # Vdd/2 - Vtsat = 0.6 - 0.4459 = 0.1541 V < 0.154155 V
    olpadpath::fit::is_weak 1.2 0.4459 25
} -result 1

test fit-2.4 {is_weak just past its limit at 25 C} -body {
    # Vdd/2 - Vtsat = 0.6 - 0.4457 = 0.1543 V > 0.154155 V
    olpadpath::fit::is_weak 1.2 0.4457 25
} -result 0

test fit-2.5 {is_weak uses the temperature of the point} -body {
    # 0.1543 V clears the margin at 25 C but not 0.205859 V at 125 C
    olpadpath::fit::is_weak 1.2 0.4457 125
} -result 1

test fit-3.1 {worst picks the larger of two unequal values} -body {
    list [olpadpath::fit::worst {0.02 0.05}] [olpadpath::fit::worst {0.05 0.02}]
} -result {0.05 0.05}

test fit-3.2 {worst keeps the sign of a negative value of larger magnitude} -body {
    list [olpadpath::fit::worst {0.04 -0.06 0.05}] [olpadpath::fit::worst {-0.06 0.04}] \
        [olpadpath::fit::worst {0.04 -0.06}]
} -result {-0.06 -0.06 -0.06}

test fit-4.1 {solve_polynomial recovers a known cubic} -body {
    set coefficients {0.02 0.9 -0.4 0.15}
    set xs {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8}
    set ratios [lmap x $xs {olpadpath::fit::polynomial $coefficients $x}]
    set solved [olpadpath::fit::solve_polynomial $xs $ratios]
    lmap c $solved expected $coefficients {expr {abs($c - $expected) < 1e-9}}
} -result {1 1 1 1}

test fit-4.2 {solve_polynomial with fewer points than coefficients fails} -body {
    olpadpath::fit::solve_polynomial {0.1 0.2 0.3} {0.1 0.2 0.25}
} -returnCodes error -match glob -result {fit: 3 points cannot fix a cubic f(X)}

test fit-4.3 {fit_points recovers alpha, A and B of a synthetic table} -setup {
    set points {}
    foreach temp {-40 25 125} {
        foreach vdd {0.75 0.90 1.05 1.20 1.35 1.50 1.65} {
            foreach share {0.22 0.32 0.40} {
                lappend points [synthetic_point $temp $vdd $share]
            }
        }
    }
    set unseen {}
    foreach temp {0 60 100} {
        foreach vdd {1.10 1.40} {
            foreach share {0.26 0.36} {
                lappend unseen [synthetic_point $temp $vdd $share]
            }
        }
    }
} -body {
    set result [olpadpath::fit::fit_points $points]
    set record [dict create form cubic a_per_k [dict get $result a] b_per_v [dict get $result b] \
        alpha [dict get $result alpha] coefficients [dict get $result coefficients]]
    set worst 0.0
    foreach point $unseen {
        set predicted [olpadpath::fit::predict_idlow $record [dict get $point temp_c] [dict get $point vdd_v] \
            [dict get $point vtsat_v] [dict get $point idsat_ua_um]]
        set error [expr {abs($predicted / [dict get $point idlow_ua_um] - 1.0)}]
        set worst [expr {max($worst, $error)}]
    }
    list [expr {$worst < 1e-3}] [expr {abs([dict get $result alpha] - 1.3) < 0.05}] \
        [format "alpha %.4f A %.3e B %.4f worst %.2e" [dict get $result alpha] [dict get $result a] \
            [dict get $result b] $worst]
} -match glob -result {1 1 *}

test fit-5.1 {screen_row gives the weak-inversion reason} -body {
    # Vdd/2 - Vtsat = 0.3 - 0.2 = 0.1 V < 0.154 V at 25 C
    olpadpath::fit::screen_row [fit_row 25 0.6 0.2 200.0 150.0 20.0]
} -result {{weak inversion: Vdd/2 - Vtsat = 0.100 V < 0.154 V}}

test fit-5.2 {screen_row gives the order reason when Idlow exceeds Idhigh} -body {
    olpadpath::fit::screen_row [fit_row 25 1.2 0.35 500.0 100.0 120.0]
} -result {{order Idlow < Idhigh < Idsat broken: 120, 100, 500 uA/um}}

test fit-5.3 {screen_row gives the order reason when Idhigh exceeds Idsat} -body {
    olpadpath::fit::screen_row [fit_row 25 1.2 0.35 500.0 510.0 120.0]
} -result {{order Idlow < Idhigh < Idsat broken: 120, 510, 500 uA/um}}

test fit-5.4 {screen_row gives no reason for a strong point in order} -body {
    olpadpath::fit::screen_row [fit_row 25 1.2 0.35 500.0 400.0 90.0]
} -result {}

test fit-6.1 {read_record reads the fixed fits record} -body {
    set record [olpadpath::fit::read_record [file join $casesDir fits_record.json]]
    list [dict get $record device] [dict get $record alpha] [dict get $record a_per_k] \
        [dict get $record b_per_v] [dict get $record coefficients]
} -result {sg13_lv_nmos 1.4 2e-4 0.15 {0.01 0.8 0.5 -0.2}}

test fit-6.2 {read_record on a missing file fails} -body {
    olpadpath::fit::read_record [file join $casesDir no_such_record.json]
} -returnCodes error -match glob -result {fits record */no_such_record.json does not exist}

test fit-6.3 {read_record on garbled JSON fails} -body {
    olpadpath::fit::read_record [file join $casesDir fits_record_garbled.json]
} -returnCodes error -match glob -result {fits record */fits_record_garbled.json is not valid JSON*}

test fit-6.4 {read_record on a record without alpha fails} -body {
    olpadpath::fit::read_record [file join $casesDir fits_record_no_alpha.json]
} -returnCodes error -match glob -result {fits record */fits_record_no_alpha.json has no 'alpha'}

test fit-6.1 {a log form evaluates exp of a polynomial in ln X} -body {
    # exp(-1 + 0.5 ln 0.2) = exp(-1.804719) = exp(-1.8) x exp(-0.004719) = 0.165299 x 0.995292 = 0.164521
    format %.6f [olpadpath::fit::shape logquadratic {-1 0.5 0} 0.2]
} -result 0.164521

test fit-6.2 {an unknown form fails} -body {
    olpadpath::fit::shape rational {1 2} 0.2
} -returnCodes error -match glob -result {fit: form 'rational' is not one of *}

test fit-6.3 {the log-cubic least squares recovers its own coefficients} -body {
    set olpadpath::fit::form logcubic
    set xs {0.1 0.15 0.2 0.25 0.3 0.35 0.4}
    set ratios [lmap x $xs {olpadpath::fit::shape logcubic {-0.5 1.2 0.1 -0.02} $x}]
    set coefficients [olpadpath::fit::solve_polynomial $xs $ratios]
    set olpadpath::fit::form cubic
    lmap c $coefficients {format %.6f $c}
} -result {-0.500000 1.200000 0.100000 -0.020000}

# RECORDS OF LISTED MISSES

# A synthetic device table of one corner, fitted lengths only
proc synthetic_table {tables device corner {temps {-40 25 125}}} {
    set rows {}
    foreach length {0.13} {
        foreach temp $temps {
            foreach vdd {0.90 1.20 1.50 1.65} {
                set point [synthetic_point $temp $vdd 0.22]
                lappend rows [dict merge $point [dict create device $device corner $corner length_um $length \
                    length_role fit ideff_ua_um [expr {([dict get $point idhigh_ua_um] + [dict get $point idlow_ua_um]) / 2.0}]]]
            }
        }
    }
    olpadpath::sweep::write_table [olpadpath::sweep::table_path $tables $corner $device] $device $corner $rows
}

test fit-6.1 {a device and process listed as a miss is written under the listed folder, an unlisted one under -out} -body {
    set dir [scratch fit-listed]
    foreach corner {ff tt} {
        synthetic_table [file join $dir tables] sg13_lv_nmos $corner
    }
    set pending [file join $dir pending]
    set channel [open $pending w]
    puts $channel "devices:sg13_lv_nmos/ff    measured 6.86 % worst held-out Idlow error (bound 5 %)"
    puts $channel "devices:npn13G2            next release"
    close $channel
    set out [file join $dir fits]
    set listed [file join $dir listed]
    olpadpath::fit::run [dict create -form cubic -devices all -corner all -tables [file join $dir tables] \
        -out $out -report [file join $dir reports] -pending $pending -listed $listed]
    lmap path [list $out/sg13_lv_nmos.tt.json $out/sg13_lv_nmos.ff.json $listed/sg13_lv_nmos.ff.json $listed/sg13_lv_nmos.tt.json] {
        file exists $path
    }
} -result {1 0 1 0}

test fit-6.2 {a missing pending list fails before any fit} -body {
    set dir [scratch fit-no-pending]
    olpadpath::fit::run [dict create -form cubic -devices all -corner all -tables [file join $dir tables] \
        -out [file join $dir fits] -report [file join $dir reports] -pending [file join $dir pending] -listed [file join $dir listed]]
} -returnCodes error -match glob -result {pending list * does not exist}

test fit-6.3 {a table at 126 C marks the record, the report and the screening list as extrapolated, one at 125 C does not} -body {
    set result {}
    foreach hot {125 126} {
        set dir [scratch fit-extrapolated-$hot]
        synthetic_table [file join $dir tables] sg13_lv_pmos tt [list -40 25 $hot]
        set pending [file join $dir pending]
        close [open $pending w]
        olpadpath::fit::run [dict create -form cubic -devices all -corner all -tables [file join $dir tables] \
            -out [file join $dir fits] -report [file join $dir reports] -pending $pending -listed [file join $dir listed]]
        set record [olpadpath::fit::read_record [file join $dir fits sg13_lv_pmos.tt.json]]
        lappend result [expr {[dict exists $record extrapolated] ? [dict get $record extrapolated] : "none"}] \
            [llength [regexp -all -inline -line {^#? ?extrapolated: .*$} [read_text [file join $dir reports fit_tt.txt]][read_text [file join $dir fits screening.csv]]]]
    }
    set result
} -result {none 0 {126 C is outside the -40 to 125 C of the shipped corners} 2}

# A FAILED RUN

# A fit run with Nelder-Mead replaced by a stub that gives alpha ::fitAlpha and a residual of 1 %
# on every point, so that a run takes well under a second. Returns {code message}.
proc fit_stubbed {options} {
    rename olpadpath::fit::fit_points fit_points_saved
    proc olpadpath::fit::fit_points {fitPoints} {
        dict create a 3e-4 b 0.2 alpha $::fitAlpha coefficients {0.02 0.9 0.6 -0.5} worst 0.01 rms 0.01 \
            residuals [lrepeat [llength $fitPoints] 0.01]
    }
    try {
        set code [catch {olpadpath::fit::run $options} message]
    } finally {
        rename olpadpath::fit::fit_points {}
        rename fit_points_saved olpadpath::fit::fit_points
    }
    return [list $code $message]
}

proc fit_outputs {dir} {
    lmap name {fits/sg13_lv_nmos.ff.json fits/sg13_lv_nmos.tt.json fits/screening.csv reports/fit_ff.txt reports/fit_tt.txt reports/fit_summary.txt} {
        read_text [file join $dir $name]
    }
}

proc fit_options {dir} {
    set pending [write_text [file join $dir pending] ""]
    return [dict create -form cubic -devices all -corner all -tables [file join $dir tables] -out [file join $dir fits] \
        -report [file join $dir reports] -pending $pending -listed [file join $dir listed]]
}

test fit-7.1 {a run whose later corner holds a garbled table writes no record or report, and the last good ones stay} -body {
    set dir [scratch fit-garbled-later]
    foreach corner {ff tt} {
        synthetic_table [file join $dir tables] sg13_lv_nmos $corner
    }
    set ::fitAlpha 1.3
    set good [fit_stubbed [fit_options $dir]]
    set before [fit_outputs $dir]
    synthetic_table [file join $dir tables] sg13_lv_nmos ff {-40 25 100}
    file copy -force [file join $casesDir table_garbled.csv] [file join $dir tables tt sg13_lv_nmos.csv]
    set ::fitAlpha 1.6
    lassign [fit_stubbed [fit_options $dir]] code message
    list [lindex $good 0] $code [string match "device table *tt/sg13_lv_nmos.csv row * not a number" $message] \
        [expr {[fit_outputs $dir] eq $before}] [leftovers $dir]
} -output {*} -match glob -result {0 1 1 1 {}}

test fit-7.2 {a report folder that cannot be made after the records are fitted leaves every record as it was} -body {
    set dir [scratch fit-blocked-report]
    foreach corner {ff tt} {
        synthetic_table [file join $dir tables] sg13_lv_nmos $corner
    }
    set ::fitAlpha 1.3
    fit_stubbed [fit_options $dir]
    set before [fit_outputs $dir]
    set ::fitAlpha 1.6
    write_text [file join $dir blocked] "a file where a folder must stand"
    lassign [fit_stubbed [dict replace [fit_options $dir] -report [file join $dir blocked reports]]] code
    list $code [expr {[fit_outputs $dir] eq $before}] [leftovers $dir]
} -output {*} -match glob -result {1 1 {}}

cleanupTests
