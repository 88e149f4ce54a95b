namespace eval olpadpath::playback {
    # Supplies off every grid, played back on every length of a class at the corner's temperature,
    # because the core supplies of the signoff corners leave nearly every hv point in weak inversion
    variable offgrid {lv {} hv {1.95 2.55 3.15 3.45}}
    # Step in mV of the supplies played back between the grid supplies of a class, on every length
    variable betweenStep 50
}

proc olpadpath::playback::setting {options name variable} {
    set value [dict get $options $name]
    if {$value eq ""} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "playback: $name is not given and $variable is not set"
        }
        set value $::env($variable)
    }
    return $value
}

# Nearest grid value; a tie goes to the lower one
proc olpadpath::playback::nearest {value grid} {
    if {[llength $grid] == 0} {
        error "playback: empty grid"
    }
    set best ""
    foreach point [lsort -real $grid] {
        if {$best eq "" || abs($point - $value) < abs($best - $value) - 1e-12} {
            set best $point
        }
    }
    return $best
}

# Current magnitude of a gate curve at one gate voltage; the point must lie on the sweep grid
proc olpadpath::playback::current_at {block gate} {
    foreach row $block {
        if {abs(abs([lindex $row 0]) - $gate) < 1e-6} {
            return [expr {abs([lindex $row 2])}]
        }
    }
    error "playback: no sweep point at gate $gate V"
}

# Held-out lengths at every grid supply and the corner's own. The fitted lengths at every grid
# supply and the corner's own where the temperature is off the fitted grid, for the fit saw no
# point at that temperature, and at the corner's own supply where only that supply is off the grid.
proc olpadpath::playback::points {record vdd temp} {
    variable offgrid
    set supplies [dict get $record supplies_v]
    set tempOnGrid [on_grid $temp [dict get $record temperatures_c]]
    set extra [expr {[dict exists $offgrid [dict get $record class]] ? [dict get $offgrid [dict get $record class]] : {}}]
    set plan {}
    foreach length [dict get $record heldout_lengths_um] {
        dict set plan $length [lsort -real -unique [concat $supplies [list [format %.2f $vdd]] $extra]]
    }
    foreach length [dict get $record lengths_um] {
        set own {}
        if {!$tempOnGrid} {
            set own [concat $supplies [list [format %.2f $vdd]]]
        } elseif {![on_grid $vdd $supplies]} {
            set own [list [format %.2f $vdd]]
        }
        if {[llength $own] + [llength $extra] > 0} {
            dict set plan $length [lsort -real -unique [concat $own $extra]]
        }
    }
    return $plan
}

# Supplies between the grid supplies: every multiple of betweenStep from the lowest grid supply to
# the highest that lies off the grid. Those below the weak-inversion edge come back flagged, so
# the unflagged ones start at the lowest unflagged supply of each length and temperature.
proc olpadpath::playback::between {supplies} {
    variable betweenStep
    if {[llength $supplies] < 2} {
        error "playback: a supply grid of [llength $supplies] points has nothing between its points"
    }
    set low [expr {round(1000 * [tcl::mathfunc::min {*}$supplies])}]
    set high [expr {round(1000 * [tcl::mathfunc::max {*}$supplies])}]
    set result {}
    for {set mv [expr {$betweenStep * int(ceil(double($low) / $betweenStep))}]} {$mv < $high} {incr mv $betweenStep} {
        set supply [format %.2f [expr {$mv / 1000.0}]]
        if {![on_grid $supply $supplies]} {
            lappend result $supply
        }
    }
    return $result
}

# Figures a played supply counts in: held-out, between, or both
proc olpadpath::playback::point_kinds {supply heldout between} {
    set kinds {}
    if {[on_grid $supply $heldout]} {
        lappend kinds held-out
    }
    if {[on_grid $supply $between]} {
        lappend kinds between
    }
    if {[llength $kinds] == 0} {
        error "playback: supply $supply V is neither a held-out nor a between point"
    }
    return $kinds
}

proc olpadpath::playback::on_grid {value grid} {
    foreach point $grid {
        if {abs($point - $value) < 1e-9} {
            return 1
        }
    }
    return 0
}

# What a held-out point counts for: {at the corner's own supply, at a supply off the grid, a fitted
# length at a grid supply}; the last is played only where the temperature is off the fitted grid
proc olpadpath::playback::marks {record length supply vdd} {
    set onSupplyGrid [on_grid $supply [dict get $record supplies_v]]
    return [list [expr {abs($supply - $vdd) < 1e-9}] [expr {!$onSupplyGrid}] \
        [expr {$onSupplyGrid && [on_grid $length [dict get $record lengths_um]]}]]
}

# Entry {error label ...} of the greatest |error|; of equal ones the first
proc olpadpath::playback::worst_entry {entries} {
    if {[llength $entries] == 0} {
        error "playback: no point to take the worst of"
    }
    set worst ""
    foreach entry $entries {
        if {$worst eq "" || abs([lindex $entry 0]) > abs([lindex $worst 0])} {
            set worst $entry
        }
    }
    return $worst
}

# Relative Idlow error of f(X) at one played-back point, or "flagged"
proc olpadpath::playback::point_error {record temp vdd block width length} {
    set last [lindex $block end]
    if {abs(abs([lindex $last 0]) - $vdd) > 1e-6 || abs(abs([lindex $last 1]) - $vdd) > 1e-6} {
        error "playback: the curve for $vdd V ends at gate [lindex $last 0] V, drain [lindex $last 1] V"
    }
    set idsat [expr {abs([lindex $last 2])}]
    set idlow [current_at $block [expr {$vdd / 2.0}]]
    set vtsat [olpadpath::vtsat::constant_current [lmap r $block {lindex $r 0}] [lmap r $block {lindex $r 2}] \
        [olpadpath::vtsat::target $width $length]]
    if {[olpadpath::fit::is_weak $vdd $vtsat $temp]} {
        return [list flagged $vtsat]
    }
    set predicted [olpadpath::fit::predict_idlow $record $temp $vdd $vtsat $idsat]
    return [list [expr {$predicted / $idlow - 1.0}] $vtsat]
}

# Idsat at one grid point by a plain operating point, against the sweep table
proc olpadpath::playback::idsat_ratio {kit device corner tables vdd temp dir} {
    set rows [olpadpath::sweep::read_table [olpadpath::sweep::table_path $tables $corner $device]]
    set supplies [lsort -real -unique [lmap r $rows {dict get $r vdd_v}]]
    set temps [lsort -real -unique [lmap r $rows {dict get $r temp_c}]]
    set lengths {}
    foreach row $rows {
        if {[dict get $row length_role] eq "fit"} {
            lappend lengths [dict get $row length_um]
        }
    }
    if {[llength $lengths] == 0} {
        error "playback: the table of $device has no fitted length"
    }
    set length [lindex [lsort -real $lengths] 0]
    set gridVdd [nearest $vdd $supplies]
    set gridTemp [nearest $temp $temps]
    set tableIdsat ""
    foreach row $rows {
        if {[dict get $row length_um] == $length && [dict get $row vdd_v] == $gridVdd && [dict get $row temp_c] == $gridTemp} {
            set tableIdsat [dict get $row idsat_ua_um]
        }
    }
    if {$tableIdsat eq ""} {
        error "playback: the table of $device has no point at $length um, $gridVdd V, $gridTemp C"
    }
    set width $olpadpath::sweep::width
    lassign [olpadpath::kit::device_corner $kit $device $corner] library section
    set sign [expr {[dict get $kit devices $device polarity] eq "p" ? -1 : 1}]
    set deck [olpadpath::sweep::fill [file join $olpadpath::sweep::templates op.sp] [list \
        @DEVICE@ $device @WIDTH@ $width @LENGTH@ $length @TEMP@ $gridTemp @LIBRARY@ $library \
        @SECTION@ $section @DRAIN@ [expr {$sign * $gridVdd}]]]
    set runDir [file join $dir ${device}_op]
    olpadpath::pool::prepare $runDir $deck [dict get $kit spiceinit]
    olpadpath::pool::run [list [dict create name ${device}_op dir $runDir outputs {}]] -workers 1 -label op -quiet 1
    set channel [open [file join $runDir ngspice.log] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^id\s*=\s*(\S+)\s*$} $text -> current] || ![olpadpath::is_number $current] || $current == 0} {
        error "playback: no operating-point current in [file join $runDir ngspice.log]"
    }
    set opIdsat [expr {abs($current) * 1e6 / $width}]
    return [list [expr {$tableIdsat / $opIdsat}] $length $gridVdd $gridTemp $tableIdsat $opIdsat]
}

proc olpadpath::playback::order_breaks {kit device corner tables} {
    set rows [olpadpath::sweep::read_table [olpadpath::sweep::table_path $tables $corner $device]]
    set count 0
    foreach row $rows {
        if {[llength [lsearch -all -glob [olpadpath::fit::screen_row $row] "order*"]] > 0} {
            incr count
        }
    }
    return $count
}

proc olpadpath::playback::run {options} {
    set vdd [setting $options -vdd SIGNOFF_VDD]
    set temp [setting $options -temp SIGNOFF_TEMP]
    set corner [setting $options -corner SIGNOFF_PROCESS]
    set kit [olpadpath::kit::resolve [dict get $options -kit]]
    set inSignoff [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""}]
    if {[dict get $options -dir] eq "" && !$inSignoff} {
        dict set options -dir [file join build playback ${corner}_${vdd}V_${temp}C]
    }
    set dir [file normalize [setting $options -dir SIGNOFF_DIR]]
    if {[dict get $options -header] eq "" && !$inSignoff} {
        # outside signoff the header is the kit's corner libraries and the temperature, a working
        # file of the runs beside their folders
        file mkdir $dir
        set header [file join $dir header.spice]
        set lines [list "* $corner $vdd V $temp C"]
        foreach device {sg13_lv_nmos sg13_hv_nmos} {
            lappend lines ".lib [join [olpadpath::kit::device_corner $kit $device $corner]]"
        }
        lappend lines ".temp $temp"
        set channel [open $header w]
        puts $channel [join $lines \n]
        close $channel
        dict set options -header $header
    }
    set header [file normalize [setting $options -header SIGNOFF_HEADER]]
    foreach {name value} [list vdd $vdd temperature $temp] {
        if {![olpadpath::is_number $value]} {
            error "playback: $name '$value' is not a number"
        }
    }
    if {![file readable $header]} {
        error "playback: model header $header does not exist"
    }
    set width $olpadpath::sweep::width
    set gateStep $olpadpath::sweep::gateStep

    set jobs {}
    set records {}
    foreach device [dict get $options -devices] {
        set record [olpadpath::fit::read_record [olpadpath::fit::record_path [dict get $options -fits] $device $corner]]
        dict set records $device $record
        set sign [expr {[dict get $kit devices $device polarity] eq "p" ? -1 : 1}]
        set heldout [points $record $vdd $temp]
        set raster [between [dict get $record supplies_v]]
        foreach length [lsort -real [concat [dict get $record lengths_um] [dict get $record heldout_lengths_um]]] {
            set own [expr {[dict exists $heldout $length] ? [dict get $heldout $length] : {}}]
            set supplies [lsort -real -unique [concat $own $raster]]
            set name ${device}_l$length
            set runDir [file join $dir $name]
            set deck [olpadpath::sweep::fill [file join $olpadpath::sweep::templates playback.sp] [list \
                @DEVICE@ $device @WIDTH@ $width @LENGTH@ $length @HEADER@ $header @SIGN@ $sign \
                @STEP@ $gateStep @SUPPLIES@ $supplies]]
            olpadpath::pool::prepare $runDir $deck [dict get $kit spiceinit]
            lappend jobs [dict create name $name dir $runDir outputs {playback.txt} device $device \
                length $length supplies $supplies heldout $own between $raster]
        }
    }
    olpadpath::pool::run $jobs -workers [dict get $options -workers] -label playback

    # held-out points (held-out lengths, the corner's supply, the hv supplies off the grid and the
    # fitted lengths at the grid supplies of a temperature off the fitted grid) and points between
    # the grid supplies are judged apart; a point may be both
    set errors {}
    set flagged {}
    set betweenErrors {}
    set betweenFlagged {}
    foreach job $jobs {
        set device [dict get $job device]
        set blocks [olpadpath::sweep::read_curves [file join [dict get $job dir] playback.txt]]
        if {[llength $blocks] != [llength [dict get $job supplies]]} {
            error "playback: [dict get $job dir] has [llength $blocks] curves for [llength [dict get $job supplies]] supplies"
        }
        foreach supply [dict get $job supplies] block $blocks {
            lassign [point_error [dict get $records $device] $temp $supply $block $width [dict get $job length]] error vtsat
            set label [format "%s l=%s um %.3f V %s C" $device [dict get $job length] $supply $temp]
            set kinds [point_kinds $supply [dict get $job heldout] [dict get $job between]]
            set isHeldout [expr {"held-out" in $kinds}]
            set isBetween [expr {"between" in $kinds}]
            if {$error eq "flagged"} {
                if {$isHeldout} {
                    dict lappend flagged $device $label
                }
                if {$isBetween} {
                    dict lappend betweenFlagged $device $label
                }
                puts [format "  %-40s Vtsat %.4f V  flagged (weak inversion)  %s" $label $vtsat [join $kinds ", "]]
                continue
            }
            if {$isHeldout} {
                dict lappend errors $device [concat [list $error $label] \
                    [marks [dict get $records $device] [dict get $job length] $supply $vdd]]
            }
            if {$isBetween} {
                dict lappend betweenErrors $device [list $error $label]
            }
            puts [format "  %-40s Vtsat %.4f V  Idlow error %+.3f %%  %s" $label $vtsat [expr {100 * $error}] [join $kinds ", "]]
        }
    }

    foreach device [dict get $options -devices] {
        set entries [expr {[dict exists $errors $device] ? [dict get $errors $device] : {}}]
        if {[llength $entries] == 0} {
            error "playback: $device has no unflagged point at $vdd V, $temp C, so its Idlow error is undecided"
        }
        set worst [worst_entry $entries]
        set own [llength [lsearch -all -index 2 $entries 1]]
        puts [format "  %s worst at %s" $device [lindex $worst 1]]
        puts [olpadpath::report::histogram "$device Idlow error" [lmap e $entries {expr {100 * [lindex $e 0]}}]]
        puts [format "idlow_heldout_worst_pct_%s = %.4f" $device [expr {100 * abs([lindex $worst 0])}]]
        puts [format "idlow_heldout_points_%s = %d" $device [llength $entries]]
        puts [format "idlow_corner_supply_points_%s = %d" $device $own]
        puts [format "idlow_offgrid_supply_points_%s = %d" $device [llength [lsearch -all -index 3 $entries 1]]]
        puts [format "idlow_offgrid_temp_points_%s = %d" $device [llength [lsearch -all -index 4 $entries 1]]]
        puts [format "idlow_flagged_points_%s = %d" $device [expr {[dict exists $flagged $device] ? [llength [dict get $flagged $device]] : 0}]]

        # between the grid supplies: no unflagged point leaves the worst undecided, so no figure
        set between [expr {[dict exists $betweenErrors $device] ? [dict get $betweenErrors $device] : {}}]
        if {[llength $between] > 0} {
            set worst [worst_entry $between]
            puts [format "  %s worst between the grid supplies at %s" $device [lindex $worst 1]]
            puts [olpadpath::report::histogram "$device Idlow error between the grid supplies" [lmap e $between {expr {100 * [lindex $e 0]}}]]
            puts [format "idlow_between_worst_pct_%s = %.4f" $device [expr {100 * abs([lindex $worst 0])}]]
        } else {
            puts "  $device has no unflagged point between the grid supplies at $vdd V, $temp C; its worst is undecided"
        }
        puts [format "idlow_between_points_%s = %d" $device [llength $between]]
        puts [format "idlow_between_flagged_points_%s = %d" $device [expr {[dict exists $betweenFlagged $device] ? [llength [dict get $betweenFlagged $device]] : 0}]]

        lassign [idsat_ratio $kit $device $corner [dict get $options -tables] $vdd $temp $dir] ratio length gridVdd gridTemp tableIdsat opIdsat
        puts [format "  %s Idsat at %s um, %s V, %s C: table %.6g, operating point %.6g uA/um" \
            $device $length $gridVdd $gridTemp $tableIdsat $opIdsat]
        puts [format "idsat_sweep_ratio_%s = %.6f" $device $ratio]
        puts [format "sweep_order_breaks_%s = %d" $device [order_breaks $kit $device $corner [dict get $options -tables]]]
    }
}
