namespace eval olpadpath::correlate {
    # A kit delay table that moves by no more than this share over its input transitions is flat.
    # The kit's rising pad-input tables move by 0.01 % at typ and ff and 2.5 to 3.0 % at ss, its
    # falling ones by 72 to 88 % over the same index.
    variable flatShare 0.05
}

# Pad-to-core arcs on a rising pad trip long before the pad's 1.65 V threshold, because the
# sg13g2_LevelDown inverter runs from the core supply, so their delay is near zero or negative.
proc olpadpath::correlate::own_line {stage} {
    return [expr {[dict get $stage library] eq "io" && [dict get $stage from_pin] eq "pad" && [dict get $stage in_edge] eq "rise"}]
}

# RUNS CAUGHT BY THEIR ARC

# Largest share by which the kit's delay table of a stage's arc moves over its input transitions,
# taken load by load
proc olpadpath::correlate::table_spread {corner stage} {
    set cell [dict get $stage cell]
    set path [dict get $corner [olpadpath::paths::library_of $corner $cell]]
    set table [olpadpath::loads::table $path $cell [dict get $stage to_pin] [dict get $stage from_pin] cell_[dict get $stage out_edge]]
    if {[dict get $table variable_1] ne "input_net_transition"} {
        error "correlate: the cell_[dict get $stage out_edge] table of $cell [dict get $stage from_pin]->[dict get $stage to_pin] in $path has [dict get $table variable_1] as its first index, not input_net_transition"
    }
    set rows [dict get $table values]
    set spread 0.0
    for {set column 0} {$column < [llength [lindex $rows 0]]} {incr column} {
        set values [lmap row $rows {lindex $row $column}]
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        set scale [expr {max(abs($low), abs($high))}]
        if {$scale > 0} {
            set spread [expr {max($spread, ($high - $low) / $scale)}]
        }
    }
    return $spread
}

# Stage delay in ns of a corner's bound run, from correlate's results where given, else from the
# run's log where correlate has left one; "" where neither holds it
proc olpadpath::correlate::bound_delay {pathDir stage results} {
    set run [file tail $pathDir]
    if {[dict exists $results $run]} {
        foreach row [dict get $results $run rows] {
            if {[dict get $row stage] == [dict get $stage stage]} {
                return [dict get $row ngspice_delay_ns]
            }
        }
        return ""
    }
    set log [file join $pathDir run ngspice.log]
    if {![file readable $log]} {
        return ""
    }
    set name delay_[dict get $stage stage]
    return [expr {[dict get [olpadpath::bind::read_measures $log [list $name]] $name] * 1e9}]
}

# Runs of a corner that a stage ratio cannot carry: a pad-to-core arc on a rising pad edge whose
# kit table is flat in input transition, or whose ngspice stage delay is negative. A dict of run
# and reason; with results "none" only the kit's tables are read.
proc olpadpath::correlate::caught {corner folder {results {}}} {
    variable flatShare
    set caught {}
    foreach pathDir [lsort [glob -nocomplain -directory $folder -type d *_rise *_fall]] {
        foreach stage [olpadpath::paths::read_stages [file join $pathDir stages.csv]] {
            if {![own_line $stage]} {
                continue
            }
            set reasons {}
            set spread [table_spread $corner $stage]
            if {$spread <= $flatShare} {
                lappend reasons [format "the kit's cell_%s table is flat in input transition (%.3f %% over its index)" \
                    [dict get $stage out_edge] [expr {100 * $spread}]]
            }
            set delay [expr {$results eq "none" ? "" : [bound_delay $pathDir $stage $results]}]
            if {$delay ne "" && $delay < 0} {
                lappend reasons [format "ngspice gives the stage %.1f ps" [expr {1000 * $delay}]]
            }
            if {[llength $reasons] > 0} {
                dict set caught [file tail $pathDir] [format "%s %s %s->%s on a rising pad edge: %s" [dict get $stage instance] \
                    [dict get $stage cell] [dict get $stage from_pin] [dict get $stage to_pin] [join $reasons ", and "]]
                break
            }
        }
    }
    return $caught
}

# A -leave_out or -skip list with its word arc replaced by the runs caught by their arc
proc olpadpath::correlate::expand {given caught} {
    set runs {}
    foreach word $given {
        foreach run [expr {$word eq "arc" ? [dict keys $caught] : [list $word]}] {
            if {$run ni $runs} {
                lappend runs $run
            }
        }
    }
    return $runs
}

# Lines of the caught runs, each with its reason and whether it is left out; a caught run left out
# must stand on the pending list
proc olpadpath::correlate::caught_lines {label option caught runs pendingPath} {
    set keys [lmap row [olpadpath::pending::read_list $pendingPath] {lindex $row 0}]
    set lines {}
    dict for {run reason} $caught {
        regexp {^(.+)_(rise|fall)$} $run -> name edge
        if {$run ni $runs} {
            lappend lines "$label: $run is caught by its arc but kept, as $option names it not: $reason"
            continue
        }
        if {"paths:$name/$edge" ni $keys} {
            error "$label: $run is caught by its arc ($reason), so $pendingPath must hold paths:$name/$edge with its measured error before $option leaves it out"
        }
        lappend lines "$label: $run left out by its arc: $reason"
    }
    return $lines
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

proc olpadpath::correlate::report {cornerName results leaveOut {caughtLines {}}} {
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
    if {[llength $caughtLines] > 0} {
        lappend lines "" "Runs caught by their arc, which a stage ratio cannot carry:"
        foreach line $caughtLines {
            lappend lines "  [regsub {^correlate: } $line {}]"
        }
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
    set given [dict get $options -leave_out]
    set pendingPath [dict get $options -pending]
    check_leave_out [lsearch -all -inline -not -exact $given arc] $pendingPath
    set corners [olpadpath::paths::corners_of $kit $name]

    # runs caught by the kit's tables alone are checked before any run
    dict for {cornerName corner} $corners {
        set folder [file normalize [file join [dict get $options -paths] $cornerName]]
        if {[file isdirectory $folder]} {
            set caught [caught $corner $folder none]
            caught_lines correlate -leave_out $caught [expand $given $caught] $pendingPath
        }
    }

    set files {}
    set figureLines {}
    dict for {cornerName corner} $corners {
        set results [corner $kit $cornerName $corner $options]
        set caught [caught $corner [file normalize [file join [dict get $options -paths] $cornerName]] $results]
        set leaveOut [expand $given $caught]
        set caughtLines [caught_lines correlate -leave_out $caught $leaveOut $pendingPath]
        foreach run $leaveOut {
            if {![dict exists $results $run]} {
                error "correlate: -leave_out names $run, which is no path and edge of $cornerName"
            }
        }
        lassign [report $cornerName $results $leaveOut $caughtLines] text stageErrors
        set figures [gate_figures $results $stageErrors $leaveOut]
        puts $text
        dict set files [file join [dict get $options -report] correlate_$cornerName.txt] $text

        set lines [list "# generated by bin/olpadpath correlate: correlation factor k = ngspice path delay / STA path delay" \
            "path,edge,sta_ns,ngspice_ns,k"]
        foreach run [dict get $figures kept] {
            set result [dict get $results $run]
            lappend lines [format "%s,%s,%.6f,%.6f,%.6f" [dict get $result path] [dict get $result edge] \
                [dict get $result sta_path_ns] [dict get $result ngspice_path_ns] [dict get $result k]]
        }
        dict set files [file join [dict get $options -paths] $cornerName k.csv] [join $lines \n]

        dict for {run result} $results {
            lappend figureLines [format "path_error_pct_%s = %.4f" $run [expr {100 * [dict get $result path_error]}]]
        }
        lappend figureLines [format "stage_median_error_pct = %.4f" [dict get $figures stage_median_error_pct]] \
            [format "path_kit_error_worst_pct = %.4f" [dict get $figures path_kit_error_worst_pct]]
    }

    # every corner's report and k.csv, written only once each corner has given its figures
    set written [olpadpath::write_files $files]
    puts [join $figureLines \n]
    olpadpath::report::done correlate $written $start
    return 1
}
