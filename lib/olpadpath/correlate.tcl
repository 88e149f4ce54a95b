namespace eval olpadpath::correlate {}

# Pad-to-core arcs on a rising pad trip long before the pad's 1.65 V threshold, because the
# sg13g2_LevelDown inverter runs from the core supply, so their delay is near zero or negative.
proc olpadpath::correlate::own_line {stage} {
    return [expr {[dict get $stage library] eq "io" && [dict get $stage from_pin] eq "pad" && [dict get $stage in_edge] eq "rise"}]
}

proc olpadpath::correlate::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "correlate: no value to take a median of"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# Supply and slew thresholds of the pin a port drives, read again from that pin's own Liberty
# at the corner, so that the stimulus is checked against the library and not against the stage
# table that sized it. A core-supply pin takes -core where the decks run at another core supply.
proc olpadpath::correlate::driven_pin {corner stage {core ""}} {
    set cell [dict get $stage cell]
    set pin [dict get $stage from_pin]
    set edge [dict get $stage in_edge]
    set class [olpadpath::paths::library_of $corner $cell]
    set path [dict get $corner $class]
    set header [olpadpath::liberty::read_header $path $class]
    if {$class eq "stdcell"} {
        set rail VDD
        set supply [olpadpath::liberty::supply $header]
    } else {
        set pins [olpadpath::liberty::read_cell $path $cell]
        if {![dict exists $pins $pin related_power_pin]} {
            error "correlate: pin $pin of $cell has no related_power_pin in $path"
        }
        set rail [dict get $pins $pin related_power_pin]
        set supply [olpadpath::liberty::supply $header $rail]
    }
    if {$core ne "" && $rail in {VDD vdd}} {
        set supply $core
    }
    return [dict create pin $cell/$pin rail $rail supply_v $supply \
        slew_lower [dict get $header slew_lower_threshold_$edge] slew_upper [dict get $header slew_upper_threshold_$edge]]
}

# One path and edge bound for ngspice in its run folder, as a pool job
proc olpadpath::correlate::bind_job {kit corner pathDir runDir emitted stages setting {core ""}} {
    set first [lindex $stages 0]
    set stimulus {}
    if {[dict get $first from_pin] ne "CLK"} {
        set stimulus [driven_pin $corner $first $core]
        dict set setting stimulus $stimulus
    }
    olpadpath::pool::prepare $runDir [olpadpath::bind::deck $emitted $stages $setting] [dict get $kit spiceinit]
    set fallback [olpadpath::bind::deck $emitted $stages [dict replace $setting stop full]]
    regexp {^(.*)_(rise|fall)$} [file tail $pathDir] -> name edge
    return [dict create name [file tail $pathDir] dir $runDir outputs {} path $name edge $edge stages $stages stimulus $stimulus \
        fallback $fallback]
}

# Bound decks of every path and edge of one corner, as pool jobs
proc olpadpath::correlate::jobs {kit cornerName corner folder sdc} {
    set shim [file join $folder antenna_shim.lib]
    olpadpath::shim::write $kit $shim
    set setting [dict create shim $shim corner_lines [olpadpath::kit::corner_lines $kit [dict get $corner process]] \
        netlists [list [dict get $kit netlists stdcell] [dict get $kit netlists io]] temp [dict get $corner temp] \
        vdd [dict get $corner vdd] iovdd [dict get $corner iovdd] \
        loads [olpadpath::paths::sdc_loads $sdc 1e-12]]
    set jobs {}
    foreach pathDir [lsort [glob -nocomplain -directory $folder -type d *_rise *_fall]] {
        set stages [olpadpath::paths::read_stages [file join $pathDir stages.csv]]
        set emitted [file join $pathDir emitted.sp]
        if {![file readable $emitted]} {
            error "correlate: $emitted does not exist; run paths first"
        }
        set channel [open $emitted r]
        set text [read $channel]
        close $channel
        lappend jobs [bind_job $kit $corner $pathDir [file join $pathDir run] $text $stages $setting]
    }
    if {[llength $jobs] == 0} {
        error "correlate: $folder holds no path run; run paths first"
    }
    return $jobs
}

# Stage and path figures of one bound run
proc olpadpath::correlate::figures {job} {
    set stages [dict get $job stages]
    set names {path}
    foreach stage $stages {
        lappend names delay_[dict get $stage stage] slew_[dict get $stage stage]
    }
    set first [lindex $stages 0]
    set portStart [expr {[dict get $first from_pin] ne "CLK"}]
    set log [file join [dict get $job dir] ngspice.log]

    # the stimulus must reach its pin's supply, and take the STA slew at that pin between the
    # library's own slew thresholds
    if {$portStart} {
        set expected [dict get $job stimulus]
        set supply [dict get $expected supply_v]
        set levels [olpadpath::bind::read_measures $log {stimulus_max stimulus_min}]
        foreach {name target} [list stimulus_max $supply stimulus_min 0] {
            if {abs([dict get $levels $name] - $target) > 0.01 * $supply} {
                error [format "correlate: %s stimulus %s is %g V, but %s is on %s at %g V" [dict get $job name] \
                    [string range $name 9 end] [dict get $levels $name] [dict get $expected pin] [dict get $expected rail] $supply]
            }
        }
        set slew [expr {[dict get [olpadpath::bind::read_measures $log stimulus_slew] stimulus_slew] * 1e9}]
        if {abs($slew / [dict get $first sta_in_slew_ns] - 1) > 0.01} {
            error [format "correlate: %s stimulus slew is %.4f ns between %g and %g of %g V, STA has %.4f ns" \
                [dict get $job name] $slew [dict get $expected slew_lower] [dict get $expected slew_upper] \
                [dict get $expected supply_v] [dict get $first sta_in_slew_ns]]
        }
    }
    set values [olpadpath::bind::read_measures $log $names]

    set rows {}
    set staPath 0.0
    foreach stage $stages {
        set k [dict get $stage stage]
        set sta [dict get $stage sta_delay_ns]
        set staPath [expr {$staPath + $sta}]
        set ngspice [expr {[dict get $values delay_$k] * 1e9}]
        lappend rows [dict merge $stage [dict create ngspice_delay_ns $ngspice \
            ngspice_slew_ns [expr {[dict get $values slew_$k] * 1e9}] \
            error [expr {$sta == 0 ? "" : ($ngspice - $sta) / $sta}]]]
    }
    set ngspicePath [expr {[dict get $values path] * 1e9}]
    return [dict create rows $rows sta_path_ns $staPath ngspice_path_ns $ngspicePath \
        path_error [expr {($ngspicePath - $staPath) / $staPath}] k [expr {$ngspicePath / $staPath}]]
}

proc olpadpath::correlate::corner {kit cornerName corner options} {
    set folder [file normalize [file join [dict get $options -paths] $cornerName]]
    if {![file isdirectory $folder]} {
        error "correlate: $folder does not exist; run paths -corner $cornerName first"
    }
    puts "correlate: $cornerName"
    puts [join [olpadpath::kit::corner_summary $kit $cornerName] \n]
    set jobs [jobs $kit $cornerName $corner $folder [olpadpath::paths::run_sdc $folder [dict get $options -sdc]]]
    olpadpath::pool::run $jobs -workers [dict get $options -workers] -label correlate -cache [dict get $options -cache]

    set results {}
    foreach job $jobs {
        dict set results [dict get $job name] [dict merge [figures $job] [dict create path [dict get $job path] edge [dict get $job edge]]]
    }
    return $results
}

proc olpadpath::correlate::report {cornerName results leaveOut} {
    set lines [list "# generated by bin/olpadpath correlate: ngspice on the kit's schematic netlists against OpenSTA on the kit's Liberty, $cornerName" ""]
    set stageErrors {}
    set ownLines {}
    set byClass {}
    dict for {name result} $results {
        set mark [expr {$name in $leaveOut ? ", left out (listed on signoff/pending)" : ""}]
        lappend lines [format "%s (%s %s): STA %.1f ps, ngspice %.1f ps, error %+.2f %%, k %.4f%s" $name \
            [dict get $result path] [dict get $result edge] [expr {1000 * [dict get $result sta_path_ns]}] \
            [expr {1000 * [dict get $result ngspice_path_ns]}] [expr {100 * [dict get $result path_error]}] [dict get $result k] $mark]
        lappend lines [format "  %-2s %-12s %-22s %-9s %10s %10s %9s %10s %10s" # instance arc edges "STA ps" "ngspice ps" "error %" "STA slew" "ng slew"]
        set pathErrors {}
        foreach row [dict get $result rows] {
            set arc "[dict get $row from_pin]->[dict get $row to_pin]"
            set edges "[string index [dict get $row in_edge] 0]->[string index [dict get $row out_edge] 0]"
            set error [dict get $row error]
            set note ""
            if {[own_line $row]} {
                set note "  rising pad input, own line"
                lappend ownLines [format "%s %s %s: STA %.1f ps, ngspice %.1f ps" $name [dict get $row instance] $arc \
                    [expr {1000 * [dict get $row sta_delay_ns]}] [expr {1000 * [dict get $row ngspice_delay_ns]}]]
            } else {
                lappend pathErrors [expr {100 * $error}]
                if {$name ni $leaveOut} {
                    lappend stageErrors [expr {100 * $error}]
                    dict lappend byClass [dict get $row library] [expr {100 * $error}]
                }
            }
            lappend lines [format "  %-2s %-12s %-22s %-9s %10.1f %10.1f %+9.2f %10.1f %10.1f%s" [dict get $row stage] \
                [dict get $row instance] $arc $edges [expr {1000 * [dict get $row sta_delay_ns]}] \
                [expr {1000 * [dict get $row ngspice_delay_ns]}] [expr {100 * $error}] \
                [expr {1000 * [dict get $row sta_out_slew_ns]}] [expr {1000 * [dict get $row ngspice_slew_ns]}] $note]
        }
        lappend lines [olpadpath::report::histogram "  stage delay errors of $name" $pathErrors 5.0 25.0] ""
    }
    dict for {class values} $byClass {
        lappend lines [olpadpath::report::histogram "stage delay errors, $class cells, runs kept" $values 5.0 25.0] ""
    }
    lappend lines "Rising pad-input arcs, reported on their own lines and kept out of the stage median:"
    foreach line $ownLines {
        lappend lines "  $line"
    }
    return [list [join $lines \n] $stageErrors]
}

# Every run left out must stand on the pending list as paths:NAME/EDGE
proc olpadpath::correlate::check_leave_out {leaveOut pendingPath} {
    set keys [lmap row [olpadpath::pending::read_list $pendingPath] {lindex $row 0}]
    foreach run $leaveOut {
        if {![regexp {^(.+)_(rise|fall)$} $run -> name edge]} {
            error "correlate: -leave_out names '$run', which is not NAME_rise or NAME_fall"
        }
        if {"paths:$name/$edge" ni $keys} {
            error "correlate: -leave_out names $run, but $pendingPath has no row paths:$name/$edge"
        }
    }
}

# Stage median and worst path error over the runs kept; neither is decided on no run
proc olpadpath::correlate::gate_figures {results stageErrors leaveOut} {
    set kept [dict filter $results script {run result} {expr {$run ni $leaveOut}}]
    if {[dict size $kept] == 0} {
        error "correlate: every run is left out, so no path figure can be decided"
    }
    set pathErrors [lmap {run result} $kept {expr {100 * [dict get $result path_error]}}]
    return [dict create stage_median_error_pct [median [lmap value $stageErrors {expr {abs($value)}}]] \
        path_kit_error_worst_pct [expr {abs([olpadpath::fit::worst $pathErrors])}] kept [dict keys $kept]]
}

proc olpadpath::correlate::run {options} {
    set start [clock milliseconds]
    set kit [olpadpath::kit::resolve [dict get $options -kit]]
    set name [dict get $options -corner]
    if {$name eq "signoff"} {
        if {![info exists ::env(SIGNOFF_CORNER)]} {
            error "correlate: -corner signoff needs SIGNOFF_CORNER"
        }
        set name $::env(SIGNOFF_CORNER)
        if {[olpadpath::kit::shipped_corner $kit $name] eq ""} {
            puts "correlate: $name is not a shipped corner, so the kit has no table to correlate with"
            return 0
        }
    }
    set leaveOut [dict get $options -leave_out]
    check_leave_out $leaveOut [dict get $options -pending]
    set written {}
    dict for {cornerName corner} [olpadpath::paths::corners_of $kit $name] {
        set results [corner $kit $cornerName $corner $options]
        foreach run $leaveOut {
            if {![dict exists $results $run]} {
                error "correlate: -leave_out names $run, which is no path and edge of $cornerName"
            }
        }
        lassign [report $cornerName $results $leaveOut] text stageErrors
        set figures [gate_figures $results $stageErrors $leaveOut]
        file mkdir [dict get $options -report]
        set reportPath [file join [dict get $options -report] correlate_$cornerName.txt]
        set channel [open $reportPath w]
        puts $channel $text
        close $channel
        puts $text

        set kPath [file join [dict get $options -paths] $cornerName k.csv]
        set channel [open $kPath w]
        puts $channel "# generated by bin/olpadpath correlate: correlation factor k = ngspice path delay / STA path delay"
        puts $channel "path,edge,sta_ns,ngspice_ns,k"
        foreach run [dict get $figures kept] {
            set result [dict get $results $run]
            puts $channel [format "%s,%s,%.6f,%.6f,%.6f" [dict get $result path] [dict get $result edge] \
                [dict get $result sta_path_ns] [dict get $result ngspice_path_ns] [dict get $result k]]
        }
        close $channel
        lappend written $reportPath $kPath

        dict for {run result} $results {
            puts [format "path_error_pct_%s = %.4f" $run [expr {100 * [dict get $result path_error]}]]
        }
        puts [format "stage_median_error_pct = %.4f" [dict get $figures stage_median_error_pct]]
        puts [format "path_kit_error_worst_pct = %.4f" [dict get $figures path_kit_error_worst_pct]]
    }
    olpadpath::report::done correlate $written $start
    return 1
}
