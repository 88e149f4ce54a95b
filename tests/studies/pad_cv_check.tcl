#!/usr/bin/env tclsh
set home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $home lib]
package require olpadpath
source [file join [file dirname [info script]] pad_substages.tcl]

namespace eval pad_cv_check {
    variable defaults {
        -kit ihp-sg13g2
        -base typ_1p20V_25C
        -target typ_1p50V_25C
        -paths build/paths
        -tables build/devices
        -fits fits
        -leave_out {in_fall io30_in_fall}
        -cache build/cache
        -workers 2
        -out build/studies/pad_cv_check
        -bound 5.0
    }
    variable usage "usage: tclsh tests/studies/pad_cv_check.tcl ?-base CORNER? ?-target CORNER? ?-paths DIR? ?-tables DIR? ?-fits DIR? ?-leave_out RUNS? ?-cache DIR? ?-workers N? ?-out DIR? ?-bound PERCENT?"
}

# DEVICE TABLES

proc pad_cv_check::table {options device} {
    variable tables
    if {![info exists tables($device)]} {
        set tables($device) [olpadpath::sweep::read_table \
            [olpadpath::sweep::table_path [dict get $options -tables] [dict get $options process] $device]]
    }
    return $tables($device)
}

proc pad_cv_check::record {options device} {
    set path [olpadpath::fit::record_path [dict get $options -fits] $device [dict get $options process]]
    return [expr {[file exists $path] ? [olpadpath::fit::read_record $path] : ""}]
}

# Cross-domain rows of one drain voltage, keyed by gate voltage so that interp::figure reads them
proc pad_cv_check::cross_rows {options device vds} {
    set path [file join [dict get $options -tables] [dict get $options process] $device.cross.csv]
    if {![file readable $path]} {
        error "pad_cv_check: cross-domain table $path does not exist; run sweep first"
    }
    set channel [open $path r]
    set lines [lsearch -all -inline -not -regexp [split [string trim [read $channel]] \n] {^#}]
    close $channel
    set columns [split [lindex $lines 0] ,]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach column $columns value [split $line ,] {
            dict set row $column $value
        }
        if {abs([dict get $row vds_v] - $vds) < 1e-6} {
            lappend rows [dict create length_um [dict get $row length_um] temp_c [dict get $row temp_c] \
                vdd_v [dict get $row vgs_v] id_ua_um [dict get $row id_ua_um]]
        }
    }
    if {[llength $rows] == 0} {
        error "pad_cv_check: $path has no drain at $vds V"
    }
    return $rows
}

# One value of a key over the transistors of a side
proc pad_cv_check::single {map side key net} {
    set values [lsort -unique [lmap name [dict get $map stages $net $side transistors] {dict get $map transistors $name $key}]]
    if {[llength $values] != 1} {
        error "pad_cv_check: the $side of $net in [dict get $map cell] has $key [join $values {, }]"
    }
    return [lindex $values 0]
}

# MODEL RATIO

# Model ratio of one sub-stage, with the devices and biases read
proc pad_cv_check::model {options map net edge kind base target} {
    if {$kind eq "resistor"} {
        return [dict create ratio 1.0 bias "passive, not scaled"]
    }
    set stage [dict get $map stages $net]
    set side [expr {$edge eq "fall" ? "pulldown" : "pullup"}]
    set device [lindex [dict get $stage $side devices] 0]
    set length [single $map $side l $net]
    set gate [single $map $side vgs_supply $net]
    set drain [dict get $stage output_domain]
    set temp [dict get $base temp]

    # A ratioed pull-down turns on after its gate has switched, so it takes its current at full gate
    # drive averaged over the output's first half swing, less the fighting pull-up's saturation current.
    if {[dict get $stage ratioed] && $edge eq "fall"} {
        set fighter [lindex [dict get $stage pullup devices] 0]
        set fighterLength [single $map pullup l $net]
        set fighterGate [single $map pullup vgs_supply $net]
        if {$fighterGate ne $drain} {
            error "pad_cv_check: the pull-up of $net is gated to $fighterGate, its drain swings to $drain"
        }
        set widthDown [dict get $stage pulldown w]
        set widthUp [dict get $stage pullup w]
        set currents {}
        foreach corner [list $base $target] {
            set vg [dict get $corner $gate]
            set vd [dict get $corner $drain]
            set full [olpadpath::interp::figure [cross_rows $options $device $vd] $length $temp $vg id_ua_um]
            set half [olpadpath::interp::figure [cross_rows $options $device [expr {$vd / 2.0}]] $length $temp $vg id_ua_um]
            set pull [expr {($full + $half) / 2.0}]
            set fight [dict get [olpadpath::derate::device_current [table $options $fighter] [record $options $fighter] \
                $fighterLength $temp $vd] idsat]
            set midway [olpadpath::interp::figure [cross_rows $options $fighter [expr {$vd / 2.0}]] $fighterLength $temp $vd id_ua_um]
            set netCurrent [expr {$widthDown * $pull - $widthUp * $fight}]
            if {$netCurrent <= 0} {
                error [format "pad_cv_check: %s has a net current of %.1f uA at %s = %.2f V" $net $netCurrent $gate $vg]
            }
            lappend currents [dict create vg $vg vd $vd pull $pull fight $fight midway $midway net $netCurrent \
                netMidway [expr {$widthDown * $pull - $widthUp * $midway}]]
        }
        lassign $currents atBase atTarget
        set ratio [expr {([dict get $atTarget vd] / [dict get $atTarget net]) / ([dict get $atBase vd] / [dict get $atBase net])}]
        set midwayRatio [expr {[dict get $atBase netMidway] / [dict get $atTarget netMidway]}]
        set bias [format "%s %.2f um W %.2f at Vgs = %s (%.2f / %.2f V), Id at Vds %.2f and %.2f V, mean %.1f / %.1f uA/um; less %s %.2f um W %.2f, Idsat at %.2f V %.1f uA/um; net %.1f / %.1f uA (with the pull-up at Vds %.2f V, %.1f uA/um: ratio %.4f)" \
            $device $length $widthDown $gate [dict get $atBase vg] [dict get $atTarget vg] [dict get $atBase vd] [expr {[dict get $atBase vd] / 2.0}] \
            [dict get $atBase pull] [dict get $atTarget pull] $fighter $fighterLength $widthUp [dict get $atBase vd] [dict get $atBase fight] \
            [dict get $atBase net] [dict get $atTarget net] [expr {[dict get $atBase vd] / 2.0}] [dict get $atBase midway] $midwayRatio]
        return [dict create ratio $ratio bias $bias]
    }

    # Gate and drain on one supply
    if {$gate ne $drain} {
        error "pad_cv_check: $net of [dict get $map cell] is gated from $gate and swings to $drain, and no rule covers that"
    }
    set polarity [expr {$edge eq "fall" ? "n" : "p"}]
    set models [dict create $polarity [dict create device $device rows [table $options $device] \
        record [record $options $device] length $length]]
    set result [olpadpath::derate::stage_ratio $models $edge \
        [dict create vdd [dict get $base $drain] temp $temp] [dict create vdd [dict get $target $drain] temp $temp]]
    set atBase [dict get $result base]
    set atTarget [dict get $result target]
    set sources [lsort -unique [list [dict get $atBase idlow_source] [dict get $atTarget idlow_source]]]
    if {[llength $sources] > 1} {
        set sources [list [dict get $atBase idlow_source] [dict get $atTarget idlow_source]]
    }
    set bias [format "%s %.2f um, Vg = Vd = %s (%.2f / %.2f V), Ideff %.1f / %.1f uA/um, Idlow %s" \
        $device $length $drain [dict get $base $drain] [dict get $target $drain] \
        [dict get $atBase ideff] [dict get $atTarget ideff] [join $sources { / }]]
    return [dict create ratio [dict get $result ratio] bias $bias]
}

# STUDY

proc pad_cv_check::main {arguments} {
    variable defaults
    variable usage
    if {"-help" in $arguments} {
        puts $usage
        return
    }
    set options [olpadpath::options pad_cv_check $defaults $arguments "\n$usage"]
    set start [clock milliseconds]
    set kit [olpadpath::kit::resolve [dict get $options -kit]]
    set corners {}
    foreach key {-base -target} {
        set name [dict get $options $key]
        if {![dict exists $kit liberty_corners $name]} {
            error "pad_cv_check: $key $name is not a shipped corner"
        }
        set info [dict get $kit liberty_corners $name]
        dict set corners $name [dict create name $name vdd [dict get $info vdd] iovdd [dict get $info iovdd] \
            temp [dict get $info temp] process [dict get $info process] io [dict get $info io]]
    }
    if {[dict size $corners] != 2} {
        error "pad_cv_check: -base and -target are the same corner"
    }
    lassign [dict keys $corners] baseName targetName
    set base [dict get $corners $baseName]
    set target [dict get $corners $targetName]
    foreach key {temp iovdd process} {
        if {[dict get $base $key] != [dict get $target $key]} {
            error "pad_cv_check: $baseName and $targetName differ in $key; only the core supply may change"
        }
    }
    dict set options process [dict get $base process]

    # Pad stages of the kept runs
    set studies [pad_substages::studies $kit [file join [dict get $options -paths] $baseName] \
        [dict get $options -leave_out] [dict get $base io]]

    # Bound decks with the sub-stage measures, at both corners
    set jobs {}
    foreach study $studies {
        set stage [dict get $study stage]
        foreach name [list $baseName $targetName] {
            set corner [dict get $corners $name]
            set text [pad_substages::read_text [file join [dict get $options -paths] $name [dict get $study run] run deck.sp]]
            set nodes [pad_substages::nodes $study $text $corner]
            set dir [file normalize [file join [dict get $options -out] $name [dict get $study run]]]
            olpadpath::pool::prepare $dir [pad_substages::deck $text [dict get $stage stage] $nodes] [dict get $kit spiceinit]
            lappend jobs [dict create name $name/[dict get $study run] dir $dir outputs {} \
                run [dict get $study run] corner $name count [llength $nodes] stage [dict get $stage stage]]
        }
    }
    olpadpath::pool::run $jobs -workers [dict get $options -workers] -label pad_cv_check -cache [dict get $options -cache]

    set measured {}
    foreach job $jobs {
        set k [dict get $job stage]
        set names [list path delay_$k]
        for {set i 0} {$i < [dict get $job count]} {incr i} {
            lappend names sub_slew_$i
            if {$i > 0} {
                lappend names sub_delay_$i
            }
        }
        dict set measured [dict get $job corner] [dict get $job run] \
            [olpadpath::bind::read_measures [file join [dict get $job dir] ngspice.log] $names]
    }

    # Table
    set bound [dict get $options -bound]
    set lines [list [format "Pad stages by sub-stage: %s (base) to %s (target), %s C, iovdd %.2f V, process %s" \
        $baseName $targetName [dict get $base temp] [dict get $base iovdd] [dict get $base process]] \
        "Delays at 50 percent of each node's own supply, slews from 10 to 90 percent; error of the model ratio against the measured one." ""]
    set biases {}
    set misses {}
    set summary {}
    foreach study $studies {
        set run [dict get $study run]
        set stage [dict get $study stage]
        set structure [dict get $study structure]
        set map [dict get $structure map]
        set k [dict get $stage stage]
        set atBase [dict get $measured $baseName $run]
        set atTarget [dict get $measured $targetName $run]
        set whole [expr {[dict get $atBase delay_$k] * 1e12}]
        set wholeTarget [expr {[dict get $atTarget delay_$k] * 1e12}]
        lappend lines [format "%s: %s %s %s->%s, %s to %s" $run [dict get $stage instance] [dict get $stage cell] \
            [dict get $stage from_pin] [dict get $stage to_pin] [dict get $stage in_edge] [dict get $stage out_edge]]
        lappend lines [format "  %-2s %-33s %-31s %-4s %9s %9s %8s %8s %8s %7s  %s" # sub-stage node edge \
            "[dict get $base vdd] V ps" "[dict get $target vdd] V ps" measured model "error %" weight \
            "out slew ps at [dict get $base vdd] / [dict get $target vdd] V"]
        set sum 0.0
        set weighted 0.0
        set index 0
        foreach link [dict get $study links] {
            incr index
            lassign $link net edge kind
            set delay [expr {[dict get $atBase sub_delay_$index] * 1e12}]
            set delayTarget [expr {[dict get $atTarget sub_delay_$index] * 1e12}]
            set ratio [expr {$delayTarget / $delay}]
            set result [model $options $map $net $edge $kind $base $target]
            set modelRatio [dict get $result ratio]
            set error [expr {100.0 * ($modelRatio - $ratio) / $ratio}]
            set weight [expr {$delay / $whole}]
            set sum [expr {$sum + $delay}]
            set weighted [expr {$weighted + $weight * $modelRatio}]
            set role [pad_substages::role $map $net $edge $kind [dict get $structure ports]]
            lappend lines [format "  %-2d %-33s %-31s %-4s %9.1f %9.1f %8.4f %8.4f %+8.2f %7.3f  %6.1f / %6.1f" $index $role \
                $net $edge $delay $delayTarget $ratio $modelRatio $error $weight \
                [expr {[dict get $atBase sub_slew_$index] * 1e12}] [expr {[dict get $atTarget sub_slew_$index] * 1e12}]]
            dict lappend biases [dict get $result bias] "[dict get $stage cell] $net $edge ($role)"
            if {abs($error) > $bound} {
                lappend misses [format "%s %s %s %s: model %.4f, measured %.4f, %+.1f %%, %.1f ps of %.1f ps at %s V" \
                    $run $role $net $edge $modelRatio $ratio $error $delay $whole [dict get $base vdd]]
            }
        }
        set wholeRatio [expr {$wholeTarget / $whole}]
        set path [expr {[dict get $atTarget path] * 1e12}]
        set predicted [expr {$path - $wholeTarget + $weighted * $whole}]
        lappend lines [format "  sub-stages sum to %.1f ps against the stage's own measure of %.1f ps at %s V" $sum $whole [dict get $base vdd]]
        lappend lines [format "  whole pad stage: %.1f ps at %s V, %.1f ps at %s V; measured ratio %.4f, weighted model ratio %.4f, error %+.2f %%" \
            $whole [dict get $base vdd] $wholeTarget [dict get $target vdd] $wholeRatio $weighted [expr {100.0 * ($weighted - $wholeRatio) / $wholeRatio}]]
        lappend lines [format "  whole path at %s V: measured %.1f ps; with this pad stage derated and the other stages as measured %.1f ps, error %+.2f %%" \
            [dict get $target vdd] $path $predicted [expr {100.0 * ($predicted - $path) / $path}]] ""
        lappend summary [format "  %-14s %8.4f %8.4f %+8.2f %+9.2f" $run $wholeRatio $weighted \
            [expr {100.0 * ($weighted - $wholeRatio) / $wholeRatio}] [expr {100.0 * ($predicted - $path) / $path}]]
    }

    lappend lines "Pad stages, measured ratio against the weighted model ratio, and the path error at [dict get $target vdd] V"
    lappend lines [format "  %-14s %8s %8s %8s %9s" run measured model "stage %" "path %"]
    lappend lines {*}$summary ""
    lappend lines "Devices and biases, $baseName / $targetName"
    dict for {bias names} $biases {
        lappend lines "  $bias"
        foreach name [lsort -unique $names] {
            lappend lines "    $name"
        }
    }
    lappend lines "" [format "Sub-stages whose model ratio misses the measured one by more than %g percent:" $bound]
    if {[llength $misses] == 0} {
        lappend misses none
    }
    foreach miss $misses {
        lappend lines "  $miss"
    }
    puts [join $lines \n]
    olpadpath::report::done pad_cv_check [list "[llength $jobs] run folders in [dict get $options -out]"] $start
}

if {[catch {pad_cv_check::main $argv} message]} {
    puts stderr $message
    exit 1
}
exit 0
