source [file join [file dirname [file normalize [info script]]] common.tcl]

set fixturesDir [file join $testsDir fixtures]
set kit [olpadpath::kit::resolve ihp-sg13g2]

set typ [dict get $kit liberty_corners typ_1p20V_25C]

proc setting {dir} {
    global kit casesDir
    return [dict create shim [olpadpath::shim::write $kit [file join $dir antenna_shim.lib]] \
        corner_lines [olpadpath::kit::corner_lines $kit tt] \
        netlists [list [dict get $kit netlists stdcell] [dict get $kit netlists io]] temp 25 vdd 1.20 iovdd 3.30 \
        loads [olpadpath::paths::sdc_loads [file join $casesDir padslice.sdc] 1e-12]]
}

# One path run of correlate on results {name {path_error E rows {{stage error} ...}}}
proc synthetic {runs} {
    set results {}
    foreach {name pathError stageErrors} $runs {
        set rows {}
        set k 0
        foreach error $stageErrors {
            lappend rows [dict create stage [incr k] instance i$k library stdcell from_pin A to_pin Y in_edge rise \
                out_edge fall sta_delay_ns 0.1 ngspice_delay_ns [expr {0.1 * (1 + $error)}] sta_out_slew_ns 0.05 \
                ngspice_slew_ns 0.05 error $error]
        }
        regexp {^(.*)_(rise|fall)$} $name -> path edge
        dict set results $name [dict create path $path edge $edge rows $rows sta_path_ns 1.0 \
            ngspice_path_ns [expr {1 + $pathError}] path_error $pathError k [expr {1 + $pathError}]]
    }
    return $results
}

# Stage and path delays of a run, as read for the correlation
proc figures_of {job} {
    set result [olpadpath::correlate::figures $job]
    return [dict create path [dict get $result ngspice_path_ns] rows [lmap row [dict get $result rows] {
        list [dict get $row ngspice_delay_ns] [dict get $row ngspice_slew_ns]
    }]]
}

proc gate {results leaveOut} {
    lassign [olpadpath::correlate::report typ $results $leaveOut] text stageErrors
    set figures [olpadpath::correlate::gate_figures $results $stageErrors $leaveOut]
    return [list [format %.2f [dict get $figures stage_median_error_pct]] [format %.2f [dict get $figures path_kit_error_worst_pct]]]
}

proc pending_file {name rows} {
    set path [file join [scratch $name] pending]
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
    return $path
}

# Crossing time of a level in one direction in wrdata columns of time and value
proc crossing {rows column level edge} {
    set previous ""
    foreach row $rows {
        set t [lindex $row 0]
        set v [lindex $row $column]
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {($edge eq "rise" && $v0 < $level && $v >= $level) || ($edge eq "fall" && $v0 > $level && $v <= $level)} {
                return [expr {$t0 + ($level - $v0) / ($v - $v0) * ($t - $t0)}]
            }
        }
        set previous [list $t $v]
    }
    error "no $edge crossing of $level"
}

# PICKS

test correlate-1.1 {median of an odd and an even count, in any order} -body {
    list [olpadpath::correlate::median {5 1 3}] [olpadpath::correlate::median {4 1 3 2}] [olpadpath::correlate::median {2 4 1 3}]
} -result {3 2.5 2.5}

test correlate-1.3 {an empty median fails} -body {
    olpadpath::correlate::median {}
} -returnCodes error -result {correlate: no value to take a median of}

test correlate-1.4 {only a rising pad input of an I/O cell goes on its own line} -body {
    lmap {library pin edge} {io pad rise io pad fall stdcell A1 rise io c2p rise} {
        olpadpath::correlate::own_line [dict create library $library from_pin $pin in_edge $edge]
    }
} -result {1 0 0 0}

# FIGURES OVER THE RUNS KEPT

test correlate-1.5 {a left-out run leaves the stage median, with unequal errors in both orders} -body {
    # a_rise stages 10 and 30 percent, b_fall 2 and 4 percent
    set results [synthetic {a_rise 0.20 {0.10 0.30} b_fall -0.03 {0.02 0.04}}]
    set reversed [synthetic {b_fall -0.03 {0.02 0.04} a_rise 0.20 {0.10 0.30}}]
    list [gate $results {}] [gate $results a_rise] [gate $results b_fall] [gate $reversed a_rise] [gate $reversed b_fall]
} -result {{7.00 20.00} {3.00 3.00} {20.00 20.00} {3.00 3.00} {20.00 20.00}}

test correlate-1.6 {every run left out decides no figure} -body {
    gate [synthetic {a_rise 0.20 {0.10} b_fall -0.03 {0.02}}] {a_rise b_fall}
} -returnCodes error -result {correlate: every run is left out, so no path figure can be decided}

test correlate-1.7 {the worst of no value fails} -body {
    olpadpath::fit::worst {}
} -returnCodes error -result {no value to take the worst of}

test correlate-1.8 {a run left out must stand on the pending list as paths:NAME/EDGE} -body {
    set path [pending_file correlate-leave [list "paths:in/fall   measured -45 %" "steps:derate    not built yet"]]
    list [catch {olpadpath::correlate::check_leave_out in_fall $path}] \
        [catch {olpadpath::correlate::check_leave_out {in_fall in_rise} $path} message] $message
} -match glob -result {0 1 {correlate: -leave_out names in_rise, but * has no row paths:in/rise}}

test correlate-1.9 {a garbled run name and a missing pending list fail} -body {
    set path [pending_file correlate-garbled [list "paths:in/fall   measured -45 %"]]
    list [catch {olpadpath::correlate::check_leave_out in-fall $path} message] $message \
        [catch {olpadpath::correlate::check_leave_out in_fall [file join [scratch correlate-none] pending]} message] $message
} -match glob -result {1 {correlate: -leave_out names 'in-fall', which is not NAME_rise or NAME_fall} 1 {pending list * does not exist}}

# DRIVEN PIN OF A PORT, FROM ITS OWN LIBRARY

test correlate-1.10 {the pad pin is on iovdd at 10 and 90 percent, a stdcell pin on VDD at 20 and 80 percent} -body {
    set stages [olpadpath::paths::read_stages [file join $fixturesDir stages_in_fall.csv]]
    lmap stage [lrange $stages 0 1] {
        set pin [olpadpath::correlate::driven_pin $typ $stage]
        list [dict get $pin rail] [dict get $pin supply_v] [dict get $pin slew_lower] [dict get $pin slew_upper]
    }
} -result {{iovdd 3.3 0.1 0.9} {VDD 1.2 0.2 0.8}}

test correlate-1.11 {at another core supply a core pin moves and the pad pin stays on iovdd} -body {
    set stages [olpadpath::paths::read_stages [file join $fixturesDir stages_in_fall.csv]]
    lmap stage [lrange $stages 0 1] {dict get [olpadpath::correlate::driven_pin $typ $stage 1.4] supply_v}
} -result {3.3 1.4}

# ONE PATH IN NGSPICE

set pathDir [scratch correlate-in-fall]
set stages [olpadpath::paths::read_stages [file join $fixturesDir stages_in_fall.csv]]
set stimulus [olpadpath::correlate::driven_pin $typ [lindex $stages 0]]
set deck [olpadpath::bind::deck [read_text [file join $fixturesDir emitted_in_fall.sp]] $stages [dict merge [setting $pathDir] [dict create stimulus $stimulus]]]
set deck [string map [list "\n.end\n" "\n.control\nrun\nset wr_singlescale\nwrdata wave.txt v(in_pad__pad) v(in_pad__p2c) v(in_nand__Y)\n.endc\n.end\n"] $deck]
olpadpath::pool::prepare [file join $pathDir run] $deck [dict get $kit spiceinit]
olpadpath::pool::run [list [dict create name in_fall dir [file join $pathDir run] outputs {wave.txt}]] -workers 1 -quiet 1
set measures [olpadpath::bind::read_measures [file join $pathDir run ngspice.log] {path delay_1 delay_2 delay_3 slew_1 stimulus_slew stimulus_max}]
set wave [lmap line [split [string trim [read_text [file join $pathDir run wave.txt]]] \n] {regexp -all -inline {\S+} $line}]

test correlate-2.1 {the path delay is the sum of its stage delays} -body {
    set sum [expr {[dict get $measures delay_1] + [dict get $measures delay_2] + [dict get $measures delay_3]}]
    expr {abs([dict get $measures path] - $sum) < 0.5e-12}
} -result 1

test correlate-2.2 {a21oi A1 rising at 0.6 V to Y falling at 0.6 V, read again from the waveforms} -body {
    # A1 is a unity copy of p2c; 50 percent of the 1.2 V stdcell supply on both pins
    set delay [expr {[crossing $wave 3 0.6 fall] - [crossing $wave 2 0.6 rise]}]
    expr {abs($delay - [dict get $measures delay_2]) < 0.5e-12}
} -result 1

test correlate-2.3 {pad rising at 1.65 V to p2c rising at 0.6 V, read again from the waveforms} -body {
    set delay [expr {[crossing $wave 2 0.6 rise] - [crossing $wave 1 1.65 rise]}]
    list [expr {abs($delay - [dict get $measures delay_1]) < 0.5e-12}] [expr {$delay < 0}]
} -result {1 1}

test correlate-2.4 {p2c slew between 10 and 90 percent of 1.2 V, read again from the waveforms} -body {
    set slew [expr {[crossing $wave 2 1.08 rise] - [crossing $wave 2 0.12 rise]}]
    expr {abs($slew - [dict get $measures slew_1]) < 0.5e-12}
} -result 1

test correlate-2.5 {the pad input reaches iovdd with the STA slew at the pad pin} -body {
    list [format %.3f [dict get $measures stimulus_max]] [format %.4f [expr {[dict get $measures stimulus_slew] * 1e9}]]
} -result {3.300 0.6667}

test correlate-2.6 {the figures of the run: path error against the STA sum, and k} -body {
    set result [olpadpath::correlate::figures [dict create name in_fall dir [file join $pathDir run] stages $stages stimulus $stimulus]]
    # STA: 66.683 + 54.264 + 111.757 = 232.704 ps
    list [format %.3f [expr {1000 * [dict get $result sta_path_ns]}]] \
        [expr {abs([dict get $result k] - [dict get $measures path] * 1e9 / 0.232704) < 1e-9}]
} -result {232.704 1}

test correlate-2.7 {the stimulus check fails on a pad stage sized at 1.2 V with 20 and 80 percent thresholds} -body {
    # the stage table of the pad input as the stdcell library would give it; k came out 2.7359 this way
    set dir [scratch correlate-wrong-stimulus]
    set wrong [lreplace $stages 0 0 [dict merge [lindex $stages 0] [dict create in_supply_v 1.2 in_slew_lower 0.2 in_slew_upper 0.8]]]
    set job [olpadpath::correlate::bind_job $kit $typ [file join $dir in_fall] [file join $dir in_fall run] \
        [read_text [file join $fixturesDir emitted_in_fall.sp]] $wrong [setting $dir]]
    # the ramp to 1.2 V never reaches 90 percent of iovdd, so the run itself fails on that measure
    list [catch {olpadpath::pool::run [list $job] -workers 1 -quiet 1} message] $message
} -match glob -result {1 {*in_fall: Error: measure  stimulus_slew *out of interval*}}

test correlate-2.8 {a stimulus that keeps the library slew but not the pad's supply fails on its level} -body {
    # the same run read with the check's levels of a 1.2 V pin: the slew passes, the level does not
    set dir [scratch correlate-wrong-level]
    set wrong [lreplace $stages 0 0 [dict merge [lindex $stages 0] [dict create in_supply_v 1.2]]]
    set low [dict merge $stimulus [dict create supply_v 1.2]]
    set setting [dict merge [setting $dir] [dict create stimulus $low]]
    olpadpath::pool::prepare [file join $dir run] [olpadpath::bind::deck [read_text [file join $fixturesDir emitted_in_fall.sp]] $wrong $setting] [dict get $kit spiceinit]
    set job [dict create name in_fall dir [file join $dir run] outputs {} stages $wrong stimulus $stimulus]
    olpadpath::pool::run [list $job] -workers 1 -quiet 1
    olpadpath::correlate::figures $job
} -returnCodes error -result {correlate: in_fall stimulus max is 1.2 V, but sg13g2_IOPadIn/pad is on iovdd at 3.3 V}

test correlate-2.9 {a path deck that misses a measure at a too short stop gives the full stop's figures through its fallback} -setup {
    set savedStops $olpadpath::bind::stops
    # half the STA path delay after the launch edge, so the pad stage cannot have crossed
    dict set olpadpath::bind::stops short {0.5 0}
} -body {
    set dir [scratch correlate-fallback]
    set stages [olpadpath::paths::read_stages [file join $fixturesDir stages_out16_rise.csv]]
    set emitted [read_text [file join $fixturesDir emitted_out16_rise.sp]]
    set job [olpadpath::correlate::bind_job $kit $typ [file join $dir out16_rise] [file join $dir out16_rise short] $emitted $stages [setting $dir]]
    olpadpath::pool::prepare [file join $dir full] [olpadpath::bind::deck $emitted $stages [dict replace [setting $dir] stop full]] [dict get $kit spiceinit]
    set full [dict create name out16_rise_full dir [file join $dir full] outputs {}]
    olpadpath::pool::run [list $job $full] -workers 2 -quiet 1
    set fellBack [figures_of $job]
    set direct [figures_of [dict merge $job $full]]
    list [expr {$fellBack eq $direct}] [llength [dict get $direct rows]]
} -cleanup {
    set olpadpath::bind::stops $savedStops
} -errorOutput {*out16_rise missed a measure*it runs again with its fallback deck*} -match glob -result {1 5}

# SUB! TIE

test correlate-3.1 {sg13g2_IOPadIn passes both pad levels to p2c with sub! tied to ground} -body {
    set dir [scratch correlate-padin]
    set result {}
    foreach pad {3.3 0} {
        set lines [list "* sg13g2_IOPadIn operating point" ".include [olpadpath::shim::write $kit [file join $dir shim.lib]]"]
        lappend lines {*}[olpadpath::kit::corner_lines $kit tt] ".include [dict get $kit netlists io]" ".temp 25"
        lappend lines ".global sub!" "vsub sub! 0 0" "vvdd vdd 0 1.2" "viovdd iovdd 0 3.3" "vpad pad 0 $pad"
        lappend lines "xpad 0 vdd 0 iovdd p2c pad sg13g2_IOPadIn" ".control" "op" "print v(p2c)" ".endc" ".end"
        set runDir [file join $dir pad$pad]
        olpadpath::pool::prepare $runDir [join $lines \n] [dict get $kit spiceinit]
        olpadpath::pool::run [list [dict create name padin dir $runDir outputs {}]] -workers 1 -quiet 1
        regexp -line {^v\(p2c\)\s*=\s*(\S+)} [read_text [file join $runDir ngspice.log]] -> value
        lappend result [format %.2f $value]
    }
    set result
} -result {1.20 0.00}

# SLOW AND FAST CORNERS

test correlate-4.1 {the bound out16 deck at slow_1p35V_125C runs the pad on the I/O header's 3.0 V, loaded from the SDC of its paths run} -body {
    set out [scratch correlate-slow-deck]
    set list [file join $out out16.paths]
    set channel [open $list w]
    puts $channel "out16 {get_ports pad_out16}"
    close $channel
    olpadpath::paths::run [dict create -kit ihp-sg13g2 -netlist [file join $casesDir padslice.v] -sdc "" -paths $list \
        -corner slow_1p35V_3p0V_125C -out $out]
    set folder [file join $out slow_1p35V_125C]
    set corner [dict get $kit liberty_corners slow_1p35V_125C]
    set jobs [olpadpath::correlate::jobs $kit slow_1p35V_125C $corner $folder [olpadpath::paths::run_sdc $folder ""]]
    set deck [read_text [file join [dict get [lindex $jobs end] dir] deck.sp]]
    regexp -line {^v\d+ out16_pad__iovdd 0 (\S+)$} $deck -> iovdd
    regexp -line {^\.lib \S+cornerRES\.lib (\S+)$} $deck -> resistors
    list [dict get [lindex $jobs end] name] $iovdd [regexp -line {^C1 n1 0 2\.06e-12$} $deck] $resistors [regexp -line {^\.temp 125$} $deck]
} -match glob -output * -result {out16_rise 3.000 1 res_wcs 1}

test correlate-4.2 {a corner folder whose paths run kept no SDC fails before any run} -body {
    set out [scratch correlate-no-sdc]
    file mkdir [file join $out slow_1p35V_125C out16_rise]
    olpadpath::correlate::corner $kit slow_1p35V_125C [dict get $kit liberty_corners slow_1p35V_125C] \
        [dict create -paths $out -sdc "" -cache [file join $out cache] -workers 1]
} -match glob -output * -returnCodes error -result {paths: */slow_1p35V_125C holds no slice.sdc, the SDC its path runs were timed with; run paths again}

test correlate-4.3 {-corner signoff takes a shipped corner by its I/O file's name, and passes over an unseen corner} -setup {
    set saved [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : ""}]
} -body {
    set out [scratch correlate-signoff]
    set options [dict create -kit ihp-sg13g2 -corner signoff -paths $out -sdc "" -report $out -cache [file join $out cache] \
        -leave_out "" -pending [file join $topDir signoff pending] -workers 1]
    set ::env(SIGNOFF_CORNER) u_1p25V_0C
    set unseen [olpadpath::correlate::run $options]
    set ::env(SIGNOFF_CORNER) slow_1p35V_3p0V_125C
    list $unseen [catch {olpadpath::correlate::run $options} message] $message
} -cleanup {
    if {$saved eq ""} {
        unset -nocomplain ::env(SIGNOFF_CORNER)
    } else {
        set ::env(SIGNOFF_CORNER) $saved
    }
} -match glob -output {*u_1p25V_0C is not a shipped corner*} -result {0 1 {correlate: */slow_1p35V_125C does not exist; run paths -corner slow_1p35V_125C first}}

# RUNS CAUGHT BY THEIR ARC

set arcCorner [dict create io [file join $casesDir arc_tables.lib] stdcell [file join $casesDir liberty_cells.lib]]

# A corner folder of path runs from {run {{cell from to in out} ...} ...}, each stage 0.1 ns in STA
proc arc_folder {name runs} {
    set folder [scratch $name]
    foreach {run stages} $runs {
        file mkdir [file join $folder $run]
        set lines [list [join $olpadpath::paths::stageColumns ,]]
        set k 0
        foreach stage $stages {
            lassign $stage cell from to in out
            set library [expr {[string match pad_* $cell] ? "io" : "stdcell"}]
            lappend lines [join [list [incr k] i$k $cell $library $from $to $in $out 0.1 0.05 0.05 1.2 1.2 0.5 0.5 0.2 0.8 0.2 0.8] ,]
        }
        write_text [file join $folder $run stages.csv] [join $lines \n]\n
    }
    return $folder
}

# Results of correlate with one stage delay of a run in ns
proc arc_results {run delay} {
    return [dict create $run [dict create rows [list [dict create stage 1 ngspice_delay_ns $delay]]]]
}

test correlate-5.1 {a rising and a falling endpoint behind a rising pad input on a flat table are caught; a falling pad edge and an output run are not} -body {
    set folder [arc_folder correlate-caught {
        in_fall {{pad_first_column pad p2c rise rise} {sg13g2_inv_1 A Y rise fall}}
        io4_in_rise {{pad_second_column pad p2c rise rise} {sg13g2_buf_1 A X rise rise}}
        in_rise {{pad_first_column pad p2c fall fall} {sg13g2_inv_1 A Y fall rise}}
        out16_rise {{sg13g2_buf_1 A X rise rise}}
    }]
    set caught [olpadpath::correlate::caught $arcCorner $folder none]
    list [lsort [dict keys $caught]] [dict get $caught io4_in_rise]
} -result {{in_fall io4_in_rise} {i1 pad_second_column pad->p2c on a rising pad edge: the kit's cell_rise table is flat in input transition (4.900 % over its index)}}

test correlate-5.2 {a table that moves 4.9 % over its input transitions is flat and one that moves 5.1 % is not, in either column} -body {
    lmap {cell edge} {pad_first_column rise pad_first_column fall pad_second_column rise pad_second_column fall} {
        set stage [dict create cell $cell from_pin pad to_pin p2c out_edge $edge]
        expr {[olpadpath::correlate::table_spread $arcCorner $stage] <= $olpadpath::correlate::flatShare}
    }
} -result {1 0 1 0}

test correlate-5.3 {on a table that is not flat, a negative ngspice stage delay catches the run and a positive one does not} -body {
    set folder [arc_folder correlate-negative {
        in_fall {{pad_first_column pad p2c rise fall} {sg13g2_inv_1 A Y fall rise}}
    }]
    list [dict keys [olpadpath::correlate::caught $arcCorner $folder none]] \
        [dict get [olpadpath::correlate::caught $arcCorner $folder [arc_results in_fall -0.0012]] in_fall] \
        [dict keys [olpadpath::correlate::caught $arcCorner $folder [arc_results in_fall 0.0012]]]
} -result {{} {i1 pad_first_column pad->p2c on a rising pad edge: ngspice gives the stage -1.2 ps} {}}

test correlate-5.4 {the stage delay is read from the log of the corner's correlate run where no result is given; a garbled log fails} -body {
    set folder [arc_folder correlate-log {
        in_fall {{pad_first_column pad p2c rise fall} {sg13g2_inv_1 A Y fall rise}}
    }]
    file mkdir [file join $folder in_fall run]
    write_text [file join $folder in_fall run ngspice.log] "delay_1 = -3.90e-11\ndelay_2 = 5.0e-11\n"
    set negative [dict keys [olpadpath::correlate::caught $arcCorner $folder]]
    write_text [file join $folder in_fall run ngspice.log] "delay_1 = failed\n"
    list $negative [catch {olpadpath::correlate::caught $arcCorner $folder} message] $message
} -match glob -result {in_fall 1 {bind: measure delay_1 is missing or failed in */in_fall/run/ngspice.log}}

test correlate-5.5 {the kit's rising pad-input table of sg13g2_IOPadIn is flat at typ and its falling one is not} -body {
    lmap edge {rise fall} {
        set stage [dict create cell sg13g2_IOPadIn from_pin pad to_pin p2c out_edge $edge]
        expr {[olpadpath::correlate::table_spread $typ $stage] <= $olpadpath::correlate::flatShare}
    }
} -result {1 0}

test correlate-5.6 {a table indexed by load first, a row of another length and a missing table fail} -body {
    lmap {cell edge} {pad_load_first rise pad_short_row rise pad_load_first fall} {
        catch {olpadpath::correlate::table_spread $arcCorner [dict create cell $cell from_pin pad to_pin p2c out_edge $edge]} message
        regsub {^.*arc_tables.lib:? } $message {}
    }
} -result {{has total_output_net_capacitance as its first index, not input_net_transition} {cell pad_short_row pin p2c: cell_rise of the timing group from pad at line 95 (line 98): values row 2 has 1 values for the 2 points of index_2} {cell pad_load_first pin p2c: cell_fall of the timing group from pad at line 79 is missing}}

test correlate-5.7 {the word arc takes the caught runs in its place, once each, beside the runs named} -body {
    set caught [dict create in_fall a io4_in_rise b]
    list [olpadpath::correlate::expand arc $caught] [olpadpath::correlate::expand {out16_rise arc in_fall} $caught] \
        [olpadpath::correlate::expand {} $caught] [olpadpath::correlate::expand arc {}]
} -result {{in_fall io4_in_rise} {out16_rise in_fall io4_in_rise} {} {}}

test correlate-5.8 {a caught run left out stands on its own line and must be on the pending list; one kept is said so} -body {
    set pending [pending_file correlate-caught-pending [list "paths:in/fall   measured -45 %"]]
    set caught [dict create in_fall "flat" io4_in_rise "negative"]
    list [olpadpath::correlate::caught_lines correlate -leave_out $caught in_fall $pending] \
        [catch {olpadpath::correlate::caught_lines correlate -leave_out $caught {in_fall io4_in_rise} $pending} message] $message
} -match glob -result {{{correlate: in_fall left out by its arc: flat} {correlate: io4_in_rise is caught by its arc but kept, as -leave_out names it not: negative}} 1 {correlate: io4_in_rise is caught by its arc (negative), so * must hold paths:io4_in/rise with its measured error before -leave_out leaves it out}}

cleanupTests
