namespace eval olpadpath::sweep {
    # Default grids per device class; held-out lengths are swept but never fitted. The hv class
    # also gets gate curves with the drain at each I/O supply and its half (io), for the level
    # shifters, and at half the core supplies (core), for the hv inverter on vdd behind the pad.
    # The lv class gets them at the core supplies and their halves, for the p2c inverter that
    # follows it. Gates of these curves are read at every grid supply and at the added gates,
    # which hold the trip points of those stages. The hv grid holds 1.30 and 1.65 V beside its 0.30 V
    # steps, where the playback between the grid supplies needed fitted points (Held-out playback).
    variable grids {
        lv {lengths {0.13 0.15 0.17} heldout {0.14 0.16}
            supplies {0.60 0.75 0.90 1.05 1.20 1.35 1.50 1.65} io {}
            core {0.45 0.60 0.75 0.90 1.05 1.20 1.35 1.50 1.65}
            gates {0.30 0.35 0.40 0.45 0.50 0.55 0.65 0.70 0.80 0.85 0.95 1.00 1.10 1.15}}
        hv {lengths {0.45 0.55 0.60} heldout {0.50}
            supplies {0.90 1.20 1.30 1.50 1.65 1.80 2.10 2.40 2.70 3.00 3.30 3.60} io {1.50 1.65 1.80 3.00 3.30 3.60}
            core {0.45 0.60 0.75 0.90}
            gates {0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.95 1.00 1.05 1.10 1.15}}
    }
    # I/O supplies that every hv grid holds, whatever -vdd gives
    variable ioSupplies {3.00 3.30 3.60}
    variable width 1.0
    variable gateStep 0.005
    # gate step of the core-supply drain curves; every gate they are read at lies on it
    variable coreStep 0.05
    # rows of each finished run of a sweep, by run folder
    variable readings
    variable columns {device corner length_um length_role temp_c vdd_v idsat_ua_um idhigh_ua_um idlow_ua_um ideff_ua_um vtsat_v}
}

set olpadpath::sweep::templates [file normalize [file join [file dirname [info script]] .. .. templates]]

# Supply grid of each class from the -vdd option: a per-class dict, or a bare list for lv only
proc olpadpath::sweep::supply_grid {option} {
    variable grids
    variable ioSupplies
    set result {}
    dict for {class grid} $grids {
        dict set result $class [dict get $grid supplies]
    }
    if {$option eq ""} {
        return $result
    }
    set isDict [expr {[llength $option] % 2 == 0 && [llength $option] > 0}]
    if {$isDict} {
        foreach key [dict keys $option] {
            if {![dict exists $grids $key]} {
                set isDict 0
            }
        }
    }
    set given [expr {$isDict ? $option : [dict create lv $option]}]
    dict for {class supplies} $given {
        if {[llength $supplies] == 0} {
            error "sweep: -vdd gives no supply for class $class"
        }
        set clean {}
        foreach vdd $supplies {
            if {![olpadpath::is_number $vdd] || $vdd <= 0} {
                error "sweep: supply '$vdd' of class $class is not a positive voltage"
            }
            lappend clean [format %.3f $vdd]
        }
        if {$class eq "hv"} {
            foreach vdd $ioSupplies {
                lappend clean [format %.3f $vdd]
            }
        }
        dict set result $class [lsort -real -unique $clean]
    }
    return $result
}

# Supplies of each class swept, one line per class, with the I/O supplies of hv named as such
proc olpadpath::sweep::grid_lines {supplyGrid classes} {
    variable ioSupplies
    set lines {}
    foreach class $classes {
        set own {}
        set io {}
        foreach vdd [dict get $supplyGrid $class] {
            if {$class eq "hv" && [lsearch -exact -real $ioSupplies $vdd] >= 0} {
                lappend io $vdd
            } else {
                lappend own $vdd
            }
        }
        set parts {}
        if {[llength $own] > 0} {
            lappend parts "$own V"
        }
        if {[llength $io] > 0} {
            lappend parts "the I/O supplies $io V"
        }
        lappend lines "$class grid [join $parts { plus }]"
    }
    return $lines
}

# Every shipped corner's core supply must lie inside the grid of each class swept, because the
# level shifters run hv devices from the core supply and derate reads both classes there.
proc olpadpath::sweep::check_grid {kit supplyGrid classes} {
    foreach class $classes {
        set grid [dict get $supplyGrid $class]
        set low [tcl::mathfunc::min {*}$grid]
        set high [tcl::mathfunc::max {*}$grid]
        dict for {corner info} [dict get $kit liberty_corners] {
            set vdd [dict get $info vdd]
            if {$vdd < $low - 1e-9 || $vdd > $high + 1e-9} {
                error "sweep: the $class grid ($low to $high V) does not hold the core supply $vdd V of $corner"
            }
        }
    }
}

proc olpadpath::sweep::length_plan {class option} {
    variable grids
    if {$option eq "nominal+adjacent"} {
        set grid [dict get $grids $class]
        return [list [dict get $grid lengths] [dict get $grid heldout]]
    }
    foreach length $option {
        if {![olpadpath::is_number $length] || $length <= 0} {
            error "sweep: length '$length' is not a positive number of micrometres"
        }
    }
    return [list $option {}]
}

proc olpadpath::sweep::fill {template mapping} {
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set text [string map $mapping $text]
    if {[regexp {@[A-Z]+@} $text placeholder]} {
        error "sweep: template [file tail $template] leaves $placeholder unfilled"
    }
    return $text
}

proc olpadpath::sweep::job_name {device length temp} {
    return [format "%s_l%s_t%s" $device $length $temp]
}

# One job per device, length, process corner and temperature; all supplies share the job.
proc olpadpath::sweep::plan {kit devices corners lengthOption vddOption temps out} {
    variable width
    variable gateStep
    variable coreStep
    set supplyGrid [supply_grid $vddOption]
    set jobs {}
    foreach device $devices {
        foreach corner $corners {
            lassign [olpadpath::kit::device_corner $kit $device $corner] library section
            set info [dict get $kit devices $device]
            set class [dict get $info class]
            set sign [expr {[dict get $info polarity] eq "p" ? -1 : 1}]
            lassign [length_plan $class $lengthOption] fitted heldout
            foreach length [concat $fitted $heldout] {
                set role [expr {$length in $fitted ? "fit" : "heldout"}]
                foreach temp $temps {
                    set name [job_name $device $length $temp]
                    set dir [file join $out $corner raw $name]
                    set drains [dict get $olpadpath::sweep::grids $class io]
                    set coreDrains [dict get $olpadpath::sweep::grids $class core]
                    set gates [dict get $olpadpath::sweep::grids $class gates]
                    set gateMax [tcl::mathfunc::max {*}[dict get $supplyGrid $class]]
                    set outputs {curves.txt}
                    set cross {}
                    if {[llength $drains] > 0} {
                        lappend cross [fill [file join $olpadpath::sweep::templates sweep_cross.sp] [list \
                            @SIGN@ $sign @STEP@ $gateStep @DRAINS@ $drains @GATE_MAX@ $gateMax]]
                    }
                    if {[llength $coreDrains] > 0} {
                        lappend cross [fill [file join $olpadpath::sweep::templates sweep_cross.sp] [list \
                            @SIGN@ $sign @STEP@ $coreStep @DRAINS@ $coreDrains @GATE_MAX@ $gateMax]]
                    }
                    if {[llength $cross] > 0} {
                        lappend outputs cross.txt
                    } else {
                        lappend cross "* no cross-domain drains for the $class class"
                    }
                    set cross [join $cross \n]
                    set deck [fill [file join $olpadpath::sweep::templates sweep.sp] [list \
                        @DEVICE@ $device @WIDTH@ $width @LENGTH@ $length @CORNER@ $corner \
                        @TEMP@ $temp @LIBRARY@ $library @SECTION@ $section @SIGN@ $sign \
                        @STEP@ $gateStep @SUPPLIES@ [dict get $supplyGrid $class] @CROSS@ $cross]]
                    lappend jobs [dict create name $name dir $dir deck $deck outputs $outputs \
                        device $device corner $corner length $length role $role temp $temp \
                        supplies [dict get $supplyGrid $class] drains $drains core_drains $coreDrains gates $gates]
                }
            }
        }
    }
    return $jobs
}

# Figures printed by the deck, per supply, in amperes
proc olpadpath::sweep::read_figures {log supplies} {
    if {![file readable $log]} {
        error "sweep reader: no log $log"
    }
    set channel [open $log r]
    set figures {}
    set supply ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^supply\s+(\S+)\s*$} $line -> value]} {
            set supply [format %.3f $value]
        } elseif {[regexp {^(idsat|idhigh|idlow)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$supply eq ""} {
                close $channel
                error "sweep reader: $name before any supply in $log"
            }
            if {![olpadpath::is_number $value]} {
                close $channel
                error "sweep reader: garbled $name '$value' at supply $supply in $log"
            }
            dict set figures $supply $name $value
        }
    }
    close $channel
    foreach vdd $supplies {
        set key [format %.3f $vdd]
        foreach name {idsat idhigh idlow} {
            if {![dict exists $figures $key $name]} {
                error "sweep reader: no $name at supply $vdd in $log"
            }
        }
    }
    return $figures
}

# Gate curves written by wrdata, one block per supply: {gate drain current} rows
proc olpadpath::sweep::read_curves {path} {
    if {![file readable $path]} {
        error "sweep reader: no curve table $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set blocks {}
    set block {}
    set columns 0
    set number 0
    foreach line $lines {
        incr number
        # scan splits the line at white space as wrdata does; a fourth field makes a wrong row
        set count [scan $line " %s %s %s %s" gate drain current extra]
        if {$count < 1} {
            continue
        }
        if {$gate eq "v-sweep"} {
            if {$count != 3 || ![string match v(*) $drain] || ![string match i(*) $current]} {
                error "sweep reader: $path line $number has columns '[string trim $line]', expected v-sweep, a drain voltage and a current"
            }
            if {[llength $block] > 0} {
                lappend blocks $block
            }
            set block {}
            set columns 3
            continue
        }
        if {$columns != 3 || $count != 3} {
            error "sweep reader: $path line $number is not a row of three numbers"
        }
        # the finite numbers of olpadpath::is_number, checked in one go; the first bad field is named
        if {![string is double -strict $gate] || ![string is double -strict $drain] || ![string is double -strict $current]
                || [catch {expr {$gate * 0.0 + $drain * 0.0 + $current * 0.0}}]} {
            foreach field [list $gate $drain $current] {
                if {![olpadpath::is_number $field]} {
                    error "sweep reader: $path line $number has a garbled number '$field'"
                }
            }
        }
        lappend block [list $gate $drain $current]
    }
    if {[llength $block] > 0} {
        lappend blocks $block
    }
    return $blocks
}

# Records of one run: figures in uA/um and Vtsat in V, one per supply
proc olpadpath::sweep::read_run {dir width length supplies} {
    set figures [read_figures [file join $dir ngspice.log] $supplies]
    set blocks [read_curves [file join $dir curves.txt]]
    if {[llength $blocks] != [llength $supplies]} {
        error "sweep reader: $dir has [llength $blocks] gate curves for [llength $supplies] supplies"
    }
    set scale [expr {1e6 / $width}]
    set target [olpadpath::vtsat::target $width $length]
    set records {}
    foreach vdd $supplies block $blocks {
        set last [lindex $block end]
        if {abs(abs([lindex $last 1]) - $vdd) > 1e-6 || abs(abs([lindex $last 0]) - $vdd) > 1e-6} {
            error "sweep reader: the curve for supply $vdd in $dir ends at gate [lindex $last 0] V, drain [lindex $last 1] V"
        }
        set vtsat [olpadpath::vtsat::constant_current \
            [lmap row $block {lindex $row 0}] [lmap row $block {lindex $row 2}] $target]
        set key [format %.3f $vdd]
        set idsat [expr {abs([dict get $figures $key idsat]) * $scale}]
        set idhigh [expr {abs([dict get $figures $key idhigh]) * $scale}]
        set idlow [expr {abs([dict get $figures $key idlow]) * $scale}]
        lappend records [dict create vdd_v $vdd idsat_ua_um $idsat idhigh_ua_um $idhigh \
            idlow_ua_um $idlow ideff_ua_um [expr {($idhigh + $idlow) / 2.0}] vtsat_v $vtsat]
    }
    return $records
}

# Cross-domain currents in uA/um: drain at each I/O supply or its half, gate at each grid supply.
# The rows of the added gates and core-supply drains follow those of the grid supplies and I/O
# drains, so that every row those alone give stands as it did before they were added.
proc olpadpath::sweep::read_cross {dir width supplies drains {coreDrains {}} {gates {}}} {
    variable gateStep
    set blocks [read_curves [file join $dir cross.txt]]
    set allDrains [concat $drains $coreDrains]
    if {[llength $blocks] != [llength $allDrains]} {
        error "sweep reader: $dir has [llength $blocks] cross-domain curves for [llength $allDrains] drains"
    }
    set points {}
    foreach vds $drains {
        foreach vgs $supplies {
            lappend points $vds $vgs
        }
    }
    set coreGates [lsort -real [concat $supplies $gates]]
    foreach vds $allDrains {
        foreach vgs [expr {$vds in $coreDrains ? $coreGates : $gates}] {
            lappend points $vds $vgs
        }
    }
    set curves {}
    foreach vds $allDrains block $blocks {
        if {abs(abs([lindex $block 0 1]) - $vds) > 1e-6} {
            error "sweep reader: the cross-domain curve for $vds V in $dir has its drain at [lindex $block 0 1] V"
        }
        dict set curves $vds $block
    }
    set records {}
    foreach {vds vgs} $points {
        set block [dict get $curves $vds]
        # the gate steps from 0 by gateStep, so a grid supply's row is first looked for at its
        # index; a curve that is off that step is searched row by row
        set current ""
        set row [lindex $block [expr {round($vgs / $gateStep)}]]
        if {[llength $row] == 3 && abs(abs([lindex $row 0]) - $vgs) < 1e-6} {
            set current [expr {abs([lindex $row 2]) * 1e6 / $width}]
        } else {
            foreach row $block {
                if {abs(abs([lindex $row 0]) - $vgs) < 1e-6} {
                    set current [expr {abs([lindex $row 2]) * 1e6 / $width}]
                    break
                }
            }
        }
        if {$current eq ""} {
            error "sweep reader: the cross-domain curve for $vds V in $dir has no point at gate $vgs V"
        }
        lappend records [dict create vgs_v $vgs vds_v $vds id_ua_um $current]
    }
    return $records
}

proc olpadpath::sweep::cross_text {device corner rows} {
    set lines [list "# generated by bin/olpadpath sweep: $device $corner cross-domain currents, uA/um at gate and drain voltages in V"]
    set note [olpadpath::extrapolation_note [lmap row $rows {dict get $row temp_c}]]
    if {$note ne ""} {
        lappend lines "# $note"
    }
    lappend lines "device,corner,length_um,length_role,temp_c,vgs_v,vds_v,id_ua_um"
    foreach row $rows {
        lappend lines [join [list [dict get $row device] [dict get $row corner] [dict get $row length_um] \
            [dict get $row length_role] [dict get $row temp_c] [dict get $row vgs_v] [dict get $row vds_v] \
            [format %.6g [dict get $row id_ua_um]]] ,]
    }
    return [join $lines \n]
}

proc olpadpath::sweep::write_cross {path device corner rows} {
    olpadpath::write_files [dict create $path [cross_text $device $corner $rows]]
}

# CPU seconds of waited-for children (ngspice through sh), from /proc
proc olpadpath::sweep::child_cpu {} {
    if {[catch {open /proc/self/stat r} channel]} {
        return ""
    }
    set fields [split [lindex [split [read $channel] )] end]]
    close $channel
    set fields [lsearch -all -inline -not -exact $fields ""]
    # cutime and cstime are fields 16 and 17 of the whole line, 14 and 15 after the command name
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

proc olpadpath::sweep::count {number noun} {
    return [expr {$number == 1 ? "1 $noun" : "$number ${noun}s"}]
}

proc olpadpath::sweep::table_path {out corner device} {
    return [file join $out $corner $device.csv]
}

proc olpadpath::sweep::table_text {device corner rows} {
    variable columns
    variable width
    set lines [list "# generated by bin/olpadpath sweep: $device $corner, W = $width um; currents in uA/um, voltages in V, temperatures in C"]
    set note [olpadpath::extrapolation_note [lmap row $rows {dict get $row temp_c}]]
    if {$note ne ""} {
        lappend lines "# $note"
    }
    lappend lines [join $columns ,]
    foreach row $rows {
        set values {}
        foreach column $columns {
            set value [dict get $row $column]
            if {[string match *_ua_um $column] || $column eq "vtsat_v"} {
                set value [format %.6g $value]
            }
            lappend values $value
        }
        lappend lines [join $values ,]
    }
    return [join $lines \n]
}

proc olpadpath::sweep::write_table {path device corner rows} {
    olpadpath::write_files [dict create $path [table_text $device $corner $rows]]
}

# Device table back as a list of row dicts; a missing or garbled table fails.
proc olpadpath::sweep::read_table {path} {
    variable columns
    if {![file readable $path]} {
        error "device table $path does not exist"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set lines [lsearch -all -inline -not -regexp $lines {^#}]
    if {[llength $lines] < 2} {
        error "device table $path has no rows"
    }
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "device table $path has header '[lindex $lines 0]', expected '[join $columns ,]'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [split $line ,]
        if {[llength $values] != [llength $columns]} {
            error "device table $path row $number has [llength $values] fields, expected [llength $columns]"
        }
        set row {}
        foreach column $columns value $values {
            if {$column ni {device corner length_role} && ![olpadpath::is_number $value]} {
                error "device table $path row $number: $column is '$value', not a number"
            }
            dict set row $column $value
        }
        lappend rows $row
    }
    return $rows
}

# Table rows of one finished run, kept by its folder until the tables are written
proc olpadpath::sweep::read_job {job} {
    variable width
    variable readings
    set common [dict create device [dict get $job device] corner [dict get $job corner] \
        length_um [dict get $job length] length_role [dict get $job role] temp_c [dict get $job temp]]
    set rows [lmap record [read_run [dict get $job dir] $width [dict get $job length] [dict get $job supplies]] {
        dict merge $common $record
    }]
    set crossRows {}
    if {[llength [dict get $job drains]] + [llength [dict get $job core_drains]] > 0} {
        set crossRows [lmap record [read_cross [dict get $job dir] $width [dict get $job supplies] [dict get $job drains] \
            [dict get $job core_drains] [dict get $job gates]] {
            dict merge $common $record
        }]
    }
    set readings([dict get $job dir]) [list $rows $crossRows]
}

proc olpadpath::sweep::run {options} {
    set start [clock milliseconds]
    set kit [olpadpath::kit::resolve [dict get $options -kit]]
    puts [olpadpath::kit::describe $kit]
    set devices [dict get $options -devices]
    set corners [dict get $options -corner]
    foreach device $devices {
        foreach corner $corners {
            olpadpath::kit::device_corner $kit $device $corner
        }
    }
    if {[llength [dict get $options -temp]] == 0} {
        error "sweep: -temp gives no temperature"
    }
    foreach temp [dict get $options -temp] {
        if {![olpadpath::is_number $temp]} {
            error "sweep: temperature '$temp' is not a number"
        }
    }
    set note [olpadpath::extrapolation_note [dict get $options -temp]]
    set classes [lsort -unique [lmap device $devices {dict get $kit devices $device class}]]
    set supplyGrid [supply_grid [dict get $options -vdd]]
    check_grid $kit $supplyGrid $classes
    foreach line [grid_lines $supplyGrid $classes] {
        puts "sweep: $line"
    }
    if {$note ne ""} {
        puts "sweep: $note"
    }

    set out [dict get $options -out]
    set jobs [plan $kit $devices $corners [dict get $options -lengths] [dict get $options -vdd] \
        [dict get $options -temp] $out]
    foreach job $jobs {
        olpadpath::pool::prepare [dict get $job dir] [dict get $job deck] [dict get $kit spiceinit]
    }
    puts "sweep: [count [llength $jobs] job] on [count [dict get $options -workers] worker]"
    set startWall [clock milliseconds]
    set startCpu [child_cpu]
    # each run's output is read as soon as it is ready, while the other runs go on
    variable readings
    array unset readings
    olpadpath::pool::run $jobs -workers [dict get $options -workers] -label sweep -cache [dict get $options -cache] \
        -done olpadpath::sweep::read_job
    set wall [expr {([clock milliseconds] - $startWall) / 1000.0}]
    set cpu [expr {$startCpu eq "" ? "" : [child_cpu] - $startCpu}]

    # the tables in the order of the jobs, whatever the order the runs finished in
    set tables {}
    set crossTables {}
    foreach job $jobs {
        set key [list [dict get $job device] [dict get $job corner]]
        if {![info exists readings([dict get $job dir])]} {
            error "sweep: the pool returned without the output of [dict get $job name]"
        }
        lassign $readings([dict get $job dir]) rows crossRows
        foreach row $rows {
            dict lappend tables $key $row
        }
        foreach row $crossRows {
            dict lappend crossTables $key $row
        }
    }
    array unset readings

    # every table and the benchmark are written together once all runs have been read
    set files {}
    set lines {}
    dict for {key rows} $tables {
        lassign $key device corner
        set path [table_path $out $corner $device]
        dict set files $path [table_text $device $corner $rows]
        lappend lines "sweep: wrote $path ([llength $rows] points)"
        if {[dict exists $crossTables $key]} {
            set crossPath [file join $out $corner $device.cross.csv]
            dict set files $crossPath [cross_text $device $corner [dict get $crossTables $key]]
            lappend lines "sweep: wrote $crossPath ([llength [dict get $crossTables $key]] points)"
        }
    }
    if {[dict get $options -benchmark] ne ""} {
        set path [dict get $options -benchmark]
        set benchmark [list "# generated by bin/olpadpath sweep -benchmark: one run of the sweep below"]
        if {$note ne ""} {
            lappend benchmark "# $note"
        }
        lappend benchmark "command: bin/olpadpath sweep -devices {$devices} -corner {$corners} -workers [dict get $options -workers]" \
            "machine: [olpadpath::pool::cores] cores" "jobs: [llength $jobs]" [format "wall time: %.1f s" $wall]
        if {$cpu ne ""} {
            lappend benchmark [format "ngspice CPU time: %.1f s" $cpu] \
                [format "pool efficiency: %.2f (CPU time over wall time times workers)" [expr {$cpu / ($wall * [dict get $options -workers])}]]
        }
        dict set files $path [join $benchmark \n]
        lappend lines "sweep: benchmark $path"
    }
    olpadpath::write_files $files
    foreach line $lines {
        puts $line
    }

    set written [list [count [dict size $tables] "device table"]]
    if {[dict size $crossTables] > 0} {
        lappend written [count [dict size $crossTables] "cross-domain table"]
    }
    set written [list "[join $written { and }] in $out"]
    if {[dict get $options -benchmark] ne ""} {
        lappend written [dict get $options -benchmark]
    }
    if {$note ne ""} {
        puts "sweep: $note"
    }
    olpadpath::report::done sweep $written $start
    return [dict keys $tables]
}
