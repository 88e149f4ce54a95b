#!/usr/bin/env tclsh
set home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $home lib]
package require olpadpath
package require csv

namespace eval pad_stage_model {
    variable defaults {
        -kit ihp-sg13g2
        -split build/studies/pad_stage_split
        -processes {typ slow fast}
        -tables build/devices
        -fits fits
        -whole {typ build/padtable/typ.csv slow padtable/slow.csv fast padtable/fast.csv}
        -out build/studies/pad_stage_model
        -bound 5.0
    }
    variable usage "usage: tclsh tests/studies/pad_stage_model.tcl ?-split DIR? ?-processes {typ slow fast}? ?-tables DIR? ?-fits DIR? ?-whole {PROCESS TABLE ...}? ?-out DIR? ?-bound PERCENT?"
    variable columns {process base run instance cell stage index role net edge kind in_domain out_domain vdd_v iovdd_v temp_c delay_ps slew_ps in_slew_ps stage_delay_ps stage_in_slew_ps}
    variable processNames {typ tt slow ss fast ff}

    # Report groups of the sub-stages, in the order they are printed
    variable groups {
        "lv gates" "ratioed level shifters" "hv inverters after a ratioed fall" "latch pull-ups"
        "drivers and hv inverters on iovdd" "sg13g2_LevelDown hv inverter" "p2c inverter" "protection resistors"
    }
}

# SPLIT TABLES

proc pad_stage_model::read_split {path} {
    variable columns
    if {![file readable $path]} {
        error "pad_stage_model: $path does not exist; run tests/studies/pad_stage_split.tcl first"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set lines [lsearch -all -inline -not -regexp $lines {^#}]
    if {[csv::split [lindex $lines 0]] ne $columns} {
        error "pad_stage_model: $path has the header '[lindex $lines 0]', expected '[join $columns ,]'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [csv::split $line]
        if {[llength $values] != [llength $columns]} {
            error "pad_stage_model: $path row $number has [llength $values] fields, expected [llength $columns]"
        }
        set row {}
        foreach column $columns value $values {
            if {[string match *_ps $column] || [string match *_v $column] || $column in {temp_c index stage}} {
                if {![olpadpath::is_number $value]} {
                    error "pad_stage_model: $path row $number: $column is '$value', not a number"
                }
            }
            dict set row $column $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "pad_stage_model: $path holds no sub-stage"
    }
    return $rows
}

proc pad_stage_model::point_key {vdd temp} {
    return [format "%.3f/%g" $vdd $temp]
}

# Sub-stages of each pad stage by point: {run stage} -> point key -> index-ordered rows
proc pad_stage_model::stages_of {rows} {
    set stages {}
    foreach row $rows {
        set key [list [dict get $row run] [dict get $row stage]]
        set point [point_key [dict get $row vdd_v] [dict get $row temp_c]]
        dict set stages $key $point [dict get $row index] $row
    }
    set ordered {}
    dict for {key points} $stages {
        dict for {point byIndex} $points {
            set indices [lsort -integer [dict keys $byIndex]]
            if {[lindex $indices 0] != 1 || [lindex $indices end] != [llength $indices]} {
                error "pad_stage_model: [join $key { stage }] at $point has sub-stages $indices, not 1 to [llength $indices]"
            }
            dict set ordered $key $point [lmap i $indices {dict get $byIndex $i}]
        }
    }
    return $ordered
}

# STAGE MAPS

proc pad_stage_model::stage_map {kit corner cell} {
    variable maps
    if {![info exists maps($cell)]} {
        set pins {}
        dict for {pin info} [olpadpath::liberty::read_cell [dict get $kit liberty_corners $corner io] $cell] {
            if {[dict get $info direction] in {input inout}} {
                dict set pins $pin [dict get $info related_power_pin]
            }
        }
        set maps($cell) [olpadpath::stagemap::cell $kit $cell -pins $pins]
    }
    return $maps($cell)
}

# Report group of one sub-stage, from its class and the sub-stage before it
proc pad_stage_model::group {sub previous ports} {
    switch -- [dict get $sub class] {
        passive {return "protection resistors"}
        ratioed {return "ratioed level shifters"}
        level_down {return "sg13g2_LevelDown hv inverter"}
        follower - lv_gate {
            return [expr {[dict get $sub net] in $ports ? "p2c inverter" : "lv gates"}]
        }
        hv_gate {
            if {[dict get $sub ratioed]} {
                return "latch pull-ups"
            }
            if {$previous ne "" && [dict get $previous class] eq "ratioed"} {
                return "hv inverters after a ratioed fall"
            }
            return "drivers and hv inverters on iovdd"
        }
    }
    error "pad_stage_model: no report group for class [dict get $sub class]"
}

# PLAIN CV/IDEFF

# The sub-stage ratio of the plain CV/Ideff model: each sub-stage on its own, no slew term
proc pad_stage_model::plain_ratio {options tables process sub base point} {
    if {[dict get $sub class] eq "passive"} {
        return 1.0
    }
    set switching [dict get $sub switching]
    set device [dict get $switching device]
    set temp [dict get $point temp]
    set record [record $options $device $process]
    if {[dict get $sub class] eq "ratioed"} {
        set opposing [dict get $sub opposing]
        set currents {}
        foreach corner [list $base $point] {
            set vg [dict get $corner [dict get $switching drive]]
            set vd [dict get $corner [dict get $sub output]]
            set pull [expr {([olpadpath::padmodel::cross_current $tables $device [dict get $switching length] [dict get $corner temp] $vg $vd] \
                + [olpadpath::padmodel::cross_current $tables $device [dict get $switching length] [dict get $corner temp] $vg [expr {$vd / 2.0}]]) / 2.0}]
            set fighter [dict get $opposing device]
            set fight [dict get [olpadpath::derate::device_current [dict get $tables rows $fighter] [record $options $fighter $process] \
                [dict get $opposing length] [dict get $corner temp] $vd] idsat]
            set net [expr {[dict get $switching w] * $pull - [dict get $opposing w] * $fight}]
            if {$net <= 0} {
                error [format "pad_stage_model: the plain model gives %s a net current of %.1f uA" [dict get $sub net] $net]
            }
            lappend currents [expr {$vd / $net}]
        }
        return [expr {[lindex $currents 1] / [lindex $currents 0]}]
    }
    set supply [dict get $switching drive]
    set polarity [expr {[dict get $sub edge] eq "fall" ? "n" : "p"}]
    set models [dict create $polarity [dict create device $device rows [dict get $tables rows $device] \
        record $record length [dict get $switching length]]]
    set result [olpadpath::derate::stage_ratio $models [dict get $sub edge] \
        [dict create vdd [dict get $base $supply] temp [dict get $base temp]] \
        [dict create vdd [dict get $point $supply] temp $temp]]
    return [dict get $result ratio]
}

proc pad_stage_model::record {options device process} {
    set path [olpadpath::fit::record_path [dict get $options -fits] $device $process]
    return [expr {[file exists $path] ? [olpadpath::fit::read_record $path] : ""}]
}

# FIGURES

proc pad_stage_model::error_pct {predicted measured} {
    return [expr {100.0 * ($predicted - $measured) / $measured}]
}

# Least, greatest and worst of {value label} pairs
proc pad_stage_model::spread {pairs} {
    set sorted [lsort -real -index 0 $pairs]
    set worst [lindex [lsort -real -decreasing -command {apply {{a b} {
        expr {abs([lindex $a 0]) < abs([lindex $b 0]) ? -1 : abs([lindex $a 0]) > abs([lindex $b 0]) ? 1 : 0}
    }}} $pairs] 0]
    return [list [lindex $sorted 0 0] [lindex $sorted end 0] [lindex $worst 0] [lindex $worst 1]]
}

proc pad_stage_model::point_name {point} {
    return [format "%.2f V, %g C" [dict get $point vdd] [dict get $point temp]]
}

# STUDY

proc pad_stage_model::main {arguments} {
    variable defaults
    variable usage
    variable groups
    variable processNames
    if {"-help" in $arguments} {
        puts $usage
        return
    }
    set options [olpadpath::options pad_stage_model $defaults $arguments "\n$usage"]
    set start [clock milliseconds]
    set kit [olpadpath::kit::resolve [dict get $options -kit]]
    set bound [dict get $options -bound]
    set outDir [dict get $options -out]
    file mkdir $outDir

    set lines {}
    set classErrors {}
    set wholeLines {}
    set verdicts {}
    set predictionRows [list "process,run,stage,index,net,edge,class,vdd_v,temp_c,measured_ps,plain_ps,model_ps"]
    foreach process [dict get $options -processes] {
        if {![dict exists $processNames $process]} {
            error "pad_stage_model: process '$process' is none of typ, slow, fast"
        }
        set processCode [dict get $processNames $process]
        set splitPath [file join [dict get $options -split] substages_$process.csv]
        set rows [read_split $splitPath]
        set baseName [lsort -unique [lmap row $rows {dict get $row base}]]
        if {[llength $baseName] != 1} {
            error "pad_stage_model: $splitPath names the bases $baseName; one is needed"
        }
        if {![dict exists $kit liberty_corners $baseName]} {
            error "pad_stage_model: base $baseName of $splitPath is not a shipped corner"
        }
        set corner [dict get $kit liberty_corners $baseName]
        set base [dict create vdd [dict get $corner vdd] iovdd [dict get $corner iovdd] temp [dict get $corner temp]]
        set baseKey [point_key [dict get $base vdd] [dict get $base temp]]
        set tables [olpadpath::padmodel::tables [dict get $options -tables] $processCode]
        set stages [stages_of $rows]

        # Whole-stage delays of the pad table
        if {![dict exists [dict get $options -whole] $process]} {
            error "pad_stage_model: -whole names no pad stage table of $process"
        }
        set wholeRows [olpadpath::padtable::read [dict get [dict get $options -whole] $process]]
        set gridPoints [lsort -unique [lmap row $wholeRows {list [dict get $row vdd_v] [dict get $row temp_c]}]]

        dict for {key points} $stages {
            lassign $key run stageNumber
            if {![dict exists $points $baseKey]} {
                error "pad_stage_model: $run stage $stageNumber has no sub-stages at the base $baseName"
            }
            set baseRows [dict get $points $baseKey]
            set cell [dict get [lindex $baseRows 0] cell]
            set map [stage_map $kit $baseName $cell]
            set ports [dict get [olpadpath::stagemap::library [dict values [dict get $kit netlists]]] $cell ports]
            set links {}
            set previous ""
            foreach row $baseRows {
                set sub [olpadpath::padmodel::classify $map [dict get $row net] [dict get $row edge] [dict get $row kind]]
                dict set sub group [group $sub $previous $ports]
                foreach column {delay_ps in_slew_ps slew_ps} {
                    dict set sub $column [dict get $row $column]
                }
                lappend links $sub
                set previous $sub
            }
            set first [lindex $baseRows 0]
            set inDomain [dict get $first in_domain]
            set inEdge [expr {[dict get $first kind] eq "resistor" ? [dict get $first edge] \
                : [expr {[dict get $first edge] eq "rise" ? "fall" : "rise"}]}]
            if {![regexp {^(.+)_(rise|fall)$} $run -> pathName pathEdge]} {
                error "pad_stage_model: run '$run' is not a path and an endpoint edge"
            }

            # Sub-stages against their own measure at every point of the split table
            set predictions {}
            dict for {pointKey pointRows} $points {
                set pointRow [lindex $pointRows 0]
                set point [dict create vdd [dict get $pointRow vdd_v] iovdd [dict get $pointRow iovdd_v] temp [dict get $pointRow temp_c]]
                set predicted [olpadpath::padmodel::predict $tables $links $base $point $inDomain $inEdge]
                dict set predictions $pointKey $predicted
                foreach sub $links row $pointRows model $predicted {
                    if {[dict get $row net] ne [dict get $sub net] || [dict get $row edge] ne [dict get $sub edge]} {
                        error "pad_stage_model: $run at $pointKey has [dict get $row net] [dict get $row edge] where the base has [dict get $sub net] [dict get $sub edge]"
                    }
                    set measured [dict get $row delay_ps]
                    set plain [expr {[dict get $sub delay_ps] * [plain_ratio $options $tables $processCode $sub $base $point]}]
                    set label "$run [dict get $sub net] [dict get $sub edge] at [point_name $point]"
                    if {$process eq "typ"} {
                        dict lappend classErrors [dict get $sub group] \
                            [list [error_pct $plain $measured] [error_pct [dict get $model delay_ps] $measured] $label]
                    }
                    lappend predictionRows [join [list $process $run $stageNumber [dict get $row index] [dict get $sub net] [dict get $sub edge] \
                        [dict get $sub class] [dict get $point vdd] [dict get $point temp] $measured [format %.3f $plain] \
                        [format %.3f [dict get $model delay_ps]]] ,]
                }
            }

            # Summed model against the pad table's whole stage at every grid point
            set pairs {}
            foreach gridPoint $gridPoints {
                lassign $gridPoint vdd temp
                set point [dict create vdd $vdd iovdd [dict get $base iovdd] temp $temp]
                set measured [expr {1000.0 * [olpadpath::padtable::delay $wholeRows $pathName $pathEdge $vdd $temp]}]
                set pointKey [point_key $vdd $temp]
                if {[dict exists $predictions $pointKey]} {
                    set predicted [dict get $predictions $pointKey]
                } else {
                    set predicted [olpadpath::padmodel::predict $tables $links $base $point $inDomain $inEdge]
                }
                set sum 0.0
                set plainSum 0.0
                foreach sub $links model $predicted {
                    set sum [expr {$sum + [dict get $model delay_ps]}]
                    set plainSum [expr {$plainSum + [dict get $sub delay_ps] * [plain_ratio $options $tables $processCode $sub $base $point]}]
                }
                lappend pairs [list [error_pct $sum $measured] [point_name $point] [error_pct $plainSum $measured]]
            }
            lassign [spread [lmap pair $pairs {lrange $pair 0 1}]] least greatest worst where
            lassign [spread [lmap pair $pairs {list [lindex $pair 2] [lindex $pair 1]}]] plainLeast plainGreatest plainWorst plainWhere
            set held [expr {abs($worst) <= $bound}]
            dict lappend verdicts $process $held
            lappend wholeLines [format "  %-5s %-14s %-22s %+7.2f to %+7.2f %%, worst %+7.2f %% at %-15s (plain CV/Ideff worst %+7.2f %% at %s)%s" \
                $process $run $cell $least $greatest $worst $where $plainWorst $plainWhere [expr {$held ? "" : "  OUTSIDE"}]]
        }
    }

    # Report
    lappend lines "Pad sub-stage model against the measured sub-stage delays at every point of the tt split table" \
        "(error of the predicted delay; plain is CV/Ideff of each sub-stage alone, model is padmodel)" ""
    lappend lines [format "  %-36s %5s  %-34s %-34s  %s" group count "plain least / greatest / worst %" "model least / greatest / worst %" "worst point of the model"]
    foreach group $groups {
        if {![dict exists $classErrors $group]} {
            continue
        }
        set entries [dict get $classErrors $group]
        lassign [spread [lmap entry $entries {list [lindex $entry 0] [lindex $entry 2]}]] pl pg pw
        lassign [spread [lmap entry $entries {list [lindex $entry 1] [lindex $entry 2]}]] ml mg mw mwhere
        lappend lines [format "  %-36s %5d  %+8.2f %+8.2f %+8.2f %-7s %+8.2f %+8.2f %+8.2f %-7s  %s" $group [llength $entries] \
            $pl $pg $pw "" $ml $mg $mw "" $mwhere]
    }
    lappend lines "" "Summed model against the whole pad stage of the pad stage table at every grid point" {*}$wholeLines ""
    dict for {process held} $verdicts {
        set all [expr {[lsearch -exact $held 0] < 0}]
        lappend lines [format "  %s: %s" $process [expr {$all ? "every pad stage within $bound percent at every grid point" \
            : "[llength [lsearch -all -exact $held 0]] of [llength $held] pad stages outside $bound percent"}]]
    }
    set report [join $lines \n]
    puts $report
    olpadpath::write_files [dict create [file join $outDir report.txt] $report\n \
        [file join $outDir predictions.csv] [join $predictionRows \n]\n]
    olpadpath::report::done pad_stage_model [list [file join $outDir report.txt] [file join $outDir predictions.csv]] $start
}

if {[catch {pad_stage_model::main $argv} message]} {
    puts stderr $::errorInfo
    exit 1
}
exit 0
