package require math::optimize
package require math::linearalgebra
package require json

namespace eval olpadpath::fit {
    variable ideality 1.5
    variable thermalMultiple 4
    variable boltzmannOverCharge 8.617333262e-5
    variable offCurveMultiple 3.0
    # Forms of f(X): a polynomial in X, or in ln X for ln f. The cubic is the method's own form;
    # the others serve the study of the form.
    variable forms {
        quadratic {degree 2 domain linear} cubic {degree 3 domain linear} quartic {degree 4 domain linear}
        logquadratic {degree 2 domain log} logcubic {degree 3 domain log}
    }
    variable form cubic
    variable alphaRange {1.0 2.0}
    variable points {}
}

# COMPOUND VARIABLE

# X = [1 + A (T - 25)] [1 + B (Vdd - 1)] [1 - 0.5 / (1 - Vtsat/Vdd)]^alpha
proc olpadpath::fit::xvar {a b alpha temp vdd vtsat} {
    set base [expr {1.0 - 0.5 / (1.0 - double($vtsat) / $vdd)}]
    if {$base <= 0} {
        error "X is undefined at Vdd = $vdd V, Vtsat = $vtsat V (Vdd/2 does not exceed Vtsat)"
    }
    return [expr {(1.0 + $a * ($temp - 25.0)) * (1.0 + $b * ($vdd - 1.0)) * pow($base, $alpha)}]
}

# Weak inversion: Vdd/2 - Vtsat < 4 n kT/q
proc olpadpath::fit::weak_margin {temp} {
    variable ideality
    variable thermalMultiple
    variable boltzmannOverCharge
    return [expr {$thermalMultiple * $ideality * $boltzmannOverCharge * ($temp + 273.15)}]
}

proc olpadpath::fit::is_weak {vdd vtsat temp} {
    return [expr {$vdd / 2.0 - $vtsat < [weak_margin $temp]}]
}

# POLYNOMIAL

proc olpadpath::fit::polynomial {coefficients x} {
    set value 0.0
    foreach c [lreverse $coefficients] {
        set value [expr {$value * $x + $c}]
    }
    return $value
}

proc olpadpath::fit::check_form {name} {
    variable forms
    if {![dict exists $forms $name]} {
        error "fit: form '$name' is not one of [join [dict keys $forms] {, }]"
    }
    return [dict get $forms $name]
}

# f(X) of a form
proc olpadpath::fit::shape {name coefficients x} {
    if {[dict get [check_form $name] domain] eq "log"} {
        return [expr {exp([polynomial $coefficients [expr {log($x)}]])}]
    }
    return [polynomial $coefficients $x]
}

# Least squares of f(X) on Idlow/Idsat such that relative errors count alike: weighted in the
# linear forms, plain on ln(Idlow/Idsat) in the log forms
proc olpadpath::fit::solve_polynomial {xs ratios} {
    variable form
    set info [check_form $form]
    set size [expr {[dict get $info degree] + 1}]
    if {[llength $xs] < $size} {
        error "fit: [llength $xs] points cannot fix a $form f(X)"
    }
    set log [expr {[dict get $info domain] eq "log"}]
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    foreach x $xs ratio $ratios {
        if {$log} {
            set weight 1.0
            set u [expr {log($x)}]
            set target [expr {log($ratio)}]
        } else {
            set weight [expr {1.0 / ($ratio * $ratio)}]
            set u $x
            set target $ratio
        }
        set powers {}
        set term 1.0
        for {set k 0} {$k < $size} {incr k} {
            lappend powers $term
            set term [expr {$term * $u}]
        }
        for {set i 0} {$i < $size} {incr i} {
            set pi [lindex $powers $i]
            lset right $i [expr {[lindex $right $i] + $weight * $pi * $target}]
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $weight * $pi * [lindex $powers $j]}]
            }
        }
    }
    return [math::linearalgebra::solveGauss $normal $right]
}

# Relative Idlow errors f(X) / (Idlow/Idsat) - 1
proc olpadpath::fit::residuals {coefficients xs ratios} {
    variable form
    return [lmap x $xs ratio $ratios {expr {[shape $form $coefficients $x] / $ratio - 1.0}}]
}

proc olpadpath::fit::worst {values} {
    if {[llength $values] == 0} {
        error "no value to take the worst of"
    }
    set result 0.0
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# OBJECTIVE

proc olpadpath::fit::xs_of {a b alpha} {
    variable points
    return [lmap p $points {xvar $a $b $alpha [dict get $p temp_c] [dict get $p vdd_v] [dict get $p vtsat_v]}]
}

proc olpadpath::fit::objective {a b alpha} {
    variable points
    variable alphaRange
    lassign $alphaRange low high
    if {$alpha < $low || $alpha > $high} {
        return [expr {1e3 + abs($alpha - ($low + $high) / 2.0)}]
    }
    if {[catch {xs_of $a $b $alpha} xs]} {
        return 1e3
    }
    foreach x $xs {
        if {$x <= 0} {
            return 1e3
        }
    }
    set ratios [lmap p $points {expr {[dict get $p idlow_ua_um] / [dict get $p idsat_ua_um]}}]
    if {[catch {solve_polynomial $xs $ratios} coefficients]} {
        return 1e3
    }
    return [expr {abs([worst [residuals $coefficients $xs $ratios]])}]
}

# Nelder-Mead on A, B and alpha from fixed starts, minimising the worst relative Idlow error
proc olpadpath::fit::fit_points {fitPoints} {
    variable points $fitPoints
    if {[llength $points] == 0} {
        error "fit: no unflagged point to fit"
    }
    set best ""
    foreach alpha {1.0 1.5 2.0} {
        set result [math::optimize::nelderMead olpadpath::fit::objective [list 0.0 0.0 $alpha] \
            -scale {5e-4 0.1 0.2} -ftol 1e-9 -maxiter 3000]
        set result [math::optimize::nelderMead olpadpath::fit::objective [dict get $result x] \
            -scale {1e-4 0.02 0.05} -ftol 1e-10 -maxiter 3000]
        if {$best eq "" || [dict get $result y] < [dict get $best y]} {
            set best $result
        }
    }
    lassign [dict get $best x] a b alpha
    if {[dict get $best y] >= 1e3} {
        error "fit: no A, B and alpha in range gives a defined X on every point"
    }
    set xs [xs_of $a $b $alpha]
    set ratios [lmap p $points {expr {[dict get $p idlow_ua_um] / [dict get $p idsat_ua_um]}}]
    set coefficients [solve_polynomial $xs $ratios]
    set errors [residuals $coefficients $xs $ratios]
    set sum 0.0
    foreach e $errors {
        set sum [expr {$sum + $e * $e}]
    }
    return [dict create a $a b $b alpha $alpha coefficients $coefficients \
        worst [worst $errors] rms [expr {sqrt($sum / [llength $errors])}] residuals $errors]
}

# Idlow predicted from Idsat and Vtsat through a fits record
proc olpadpath::fit::predict_idlow {record temp vdd vtsat idsat} {
    set x [xvar [dict get $record a_per_k] [dict get $record b_per_v] [dict get $record alpha] $temp $vdd $vtsat]
    return [expr {[shape [dict get $record form] [dict get $record coefficients] $x] * $idsat}]
}

# FITS RECORDS

proc olpadpath::fit::record_path {folder device corner} {
    return [file join $folder $device.$corner.json]
}

proc olpadpath::fit::json_list {values} {
    return "\[[join $values {, }]\]"
}

proc olpadpath::fit::record_text {record} {
    set lines {}
    lappend lines "\{\"generated_by\": \"bin/olpadpath fit from [dict get $record table]\","
    foreach key {device corner class form} {
        lappend lines "  \"$key\": \"[dict get $record $key]\","
    }
    foreach key {alpha a_per_k b_per_v fit_worst_pct fit_rms_pct fitted_points flagged_points} {
        lappend lines "  \"$key\": [dict get $record $key],"
    }
    foreach key {coefficients lengths_um heldout_lengths_um supplies_v temperatures_c} {
        lappend lines "  \"$key\": [json_list [dict get $record $key]],"
    }
    set note [olpadpath::extrapolation_note [dict get $record temperatures_c]]
    if {$note ne ""} {
        lappend lines "  \"extrapolated\": \"[string range $note 14 end]\","
    }
    lappend lines "  \"weak_inversion\": \"Vdd/2 - Vtsat < [dict get $record weak_rule]\""
    lappend lines "\}"
    return [join $lines \n]
}

proc olpadpath::fit::read_record {path} {
    if {![file readable $path]} {
        error "fits record $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} record]} {
        error "fits record $path is not valid JSON: $record"
    }
    foreach key {device corner form alpha a_per_k b_per_v coefficients} {
        if {![dict exists $record $key]} {
            error "fits record $path has no '$key'"
        }
    }
    foreach key {alpha a_per_k b_per_v} {
        if {![olpadpath::is_number [dict get $record $key]]} {
            error "fits record $path: $key is '[dict get $record $key]', not a number"
        }
    }
    check_form [dict get $record form]
    set coefficients [dict get $record coefficients]
    if {[llength $coefficients] < 2} {
        error "fits record $path has [llength $coefficients] coefficients"
    }
    foreach c $coefficients {
        if {![olpadpath::is_number $c]} {
            error "fits record $path: coefficient '$c' is not a number"
        }
    }
    return $record
}

# SCREENING

# Reasons a table row is kept out of the fit (weak inversion) or listed beside it (order)
proc olpadpath::fit::screen_row {row} {
    set reasons {}
    set vdd [dict get $row vdd_v]
    set vtsat [dict get $row vtsat_v]
    set temp [dict get $row temp_c]
    if {[is_weak $vdd $vtsat $temp]} {
        lappend reasons [format "weak inversion: Vdd/2 - Vtsat = %.3f V < %.3f V" \
            [expr {$vdd / 2.0 - $vtsat}] [weak_margin $temp]]
    }
    set idsat [dict get $row idsat_ua_um]
    set idhigh [dict get $row idhigh_ua_um]
    set idlow [dict get $row idlow_ua_um]
    if {!($idlow < $idhigh && $idhigh < $idsat)} {
        lappend reasons [format "order Idlow < Idhigh < Idsat broken: %.4g, %.4g, %.4g uA/um" $idlow $idhigh $idsat]
    }
    return $reasons
}

# RUN

proc olpadpath::fit::fit_table {tablePath} {
    set rows [olpadpath::sweep::read_table $tablePath]
    set device [dict get [lindex $rows 0] device]
    set corner [dict get [lindex $rows 0] corner]
    set kit [olpadpath::kit::resolve ihp-sg13g2]
    set class [dict get $kit devices $device class]

    set fitPoints {}
    set screening {}
    set flagged 0
    foreach row $rows {
        set reasons [screen_row $row]
        set weak [expr {[llength [lsearch -all -glob $reasons "weak*"]] > 0}]
        foreach reason $reasons {
            lappend screening [list $row $reason]
        }
        if {$weak} {
            incr flagged
            continue
        }
        if {[dict get $row length_role] eq "fit"} {
            lappend fitPoints $row
        }
    }

    set result [fit_points $fitPoints]
    set rms [dict get $result rms]
    foreach row $fitPoints residual [dict get $result residuals] {
        if {abs($residual) > $olpadpath::fit::offCurveMultiple * $rms} {
            lappend screening [list $row [format "off the curve: Idlow residual %+.2f %% > 3 x RMS %.2f %%" \
                [expr {100 * $residual}] [expr {100 * $rms}]]]
        }
    }

    set lengths {}
    set heldout {}
    foreach row $rows {
        if {[dict get $row length_role] eq "fit"} {
            lappend lengths [dict get $row length_um]
        } else {
            lappend heldout [dict get $row length_um]
        }
    }
    set lengths [lsort -real -unique $lengths]
    set heldout [lsort -real -unique $heldout]
    set record [dict create table $tablePath device $device corner $corner class $class form $olpadpath::fit::form \
        alpha [format %.6f [dict get $result alpha]] \
        a_per_k [format %.6e [dict get $result a]] \
        b_per_v [format %.6f [dict get $result b]] \
        fit_worst_pct [format %.3f [expr {100 * abs([dict get $result worst])}]] \
        fit_rms_pct [format %.3f [expr {100 * $rms}]] \
        fitted_points [llength $fitPoints] flagged_points $flagged \
        coefficients [lmap c [dict get $result coefficients] {format %.10g $c}] \
        lengths_um $lengths heldout_lengths_um $heldout \
        supplies_v [lsort -real -unique [lmap r $rows {dict get $r vdd_v}]] \
        temperatures_c [lsort -real -unique [lmap r $rows {dict get $r temp_c}]] \
        weak_rule "4 n kT/q, n = $olpadpath::fit::ideality"]
    return [dict create record $record screening $screening residuals [dict get $result residuals] \
        points $fitPoints rows $rows]
}

# Devices and processes that stand on the pending list as misses (devices:DEVICE/PROCESS)
proc olpadpath::fit::listed_misses {pendingPath} {
    set listed {}
    foreach row [olpadpath::pending::read_list $pendingPath] {
        if {[regexp {^devices:([^/]+)/([^/]+)$} [lindex $row 0] -> device process]} {
            lappend listed $device/$process
        }
    }
    return $listed
}

proc olpadpath::fit::run {options} {
    variable form
    set start [clock milliseconds]
    set listed [listed_misses [dict get $options -pending]]
    check_form [dict get $options -form]
    set form [dict get $options -form]
    set out [dict get $options -out]
    set tables [dict get $options -tables]
    set devices [dict get $options -devices]
    set corners [dict get $options -corner]
    if {$corners eq "all"} {
        set corners [lsort [lmap dir [glob -nocomplain -directory $tables -type d *] {file tail $dir}]]
        if {[llength $corners] == 0} {
            error "fit: no corner folder in $tables; run sweep first"
        }
    }
    set results {}
    set everyRecord {}

    # records and reports are collected, and written together once every corner has been fitted
    set files {}
    set lines {}
    foreach corner $corners {
        set results {}
        set paths {}
        if {$devices eq "all"} {
            set paths [lsort [lsearch -all -inline -not -glob [glob -nocomplain -directory [file join $tables $corner] *.csv] *.cross.csv]]
            if {[llength $paths] == 0} {
                error "fit: no device table in [file join $tables $corner]; run sweep first"
            }
        } else {
            foreach device $devices {
                lappend paths [olpadpath::sweep::table_path $tables $corner $device]
            }
        }
        foreach path $paths {
            set result [fit_table $path]
            set record [dict get $result record]
            set device [dict get $record device]

            # a model that misses stays out of the fits folder until it passes
            if {"$device/$corner" in $listed} {
                set recordPath [record_path [dict get $options -listed] $device $corner]
                set mark ", a listed miss ([dict get $options -pending] row devices:$device/$corner), kept out of $out"
            } else {
                set recordPath [record_path $out $device $corner]
                set mark ""
            }
            dict set files $recordPath [record_text $record]
            set note [olpadpath::extrapolation_note [dict get $record temperatures_c]]
            if {$note ne ""} {
                puts "fit: $device $corner $note"
            }
            puts [format "fit: %s %s alpha %.3f A %.3e /K B %.4f /V, worst %.2f %% over %d points, %d flagged -> %s%s" \
                $device $corner [dict get $record alpha] [dict get $record a_per_k] \
                [dict get $record b_per_v] [dict get $record fit_worst_pct] [dict get $record fitted_points] \
                [dict get $record flagged_points] $recordPath $mark]
            lappend results $result
            lappend everyRecord $result
        }
        set reportPath [file join [dict get $options -report] fit_$corner.txt]
        dict set files $reportPath [olpadpath::report::fit_report_text $corner $results]
        lappend lines "fit: report $reportPath"
    }
    set screeningPath [file join $out screening.csv]
    set summaryPath [file join [dict get $options -report] fit_summary.txt]
    dict set files $screeningPath [olpadpath::report::screening_text $everyRecord]
    dict set files $summaryPath [olpadpath::report::fit_summary_text $everyRecord]
    set count [tcl::mathop::+ 0 {*}[lmap result $everyRecord {llength [dict get $result screening]}]]
    lappend lines "fit: $count screened points -> $screeningPath" "fit: summary $summaryPath"
    olpadpath::write_files $files
    foreach line $lines {
        puts $line
    }
    olpadpath::report::done fit [dict keys $files] $start
    return [llength $everyRecord]
}
