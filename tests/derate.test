source [file join [file dirname [file normalize [info script]]] common.tcl]

# BASE CORNER

test derate-1.1 {the base corner is the one with the least scaling, in both orders} -body {
    list [olpadpath::derate::pick_base {{typ_1p20V_25C 1.20 1.30} {typ_1p50V_25C 1.50 0.85}}] \
        [olpadpath::derate::pick_base {{typ_1p50V_25C 1.50 0.85} {typ_1p20V_25C 1.20 1.30}}]
} -result {typ_1p50V_25C typ_1p50V_25C}

test derate-1.2 {scaling up and down by the same ratio is a tie, which goes to the lower supply} -body {
    list [olpadpath::derate::pick_base {{typ_1p50V_25C 1.50 0.8} {typ_1p20V_25C 1.20 1.25}}] \
        [olpadpath::derate::pick_base {{typ_1p20V_25C 1.20 1.25} {typ_1p50V_25C 1.50 0.8}}]
} -result {typ_1p20V_25C typ_1p20V_25C}

test derate-1.3 {no candidate fails} -body {
    olpadpath::derate::pick_base {}
} -returnCodes error -result {derate: no shipped corner to derate from}

test derate-1.4 {a scaling that is not positive fails} -body {
    olpadpath::derate::pick_base {{typ_1p20V_25C 1.20 -0.5}}
} -returnCodes error -result {derate: scaling '-0.5' of typ_1p20V_25C is not a positive number}

# FACTOR LIMIT

test derate-2.1 {a factor of exactly 2.0 is written} -body {
    olpadpath::derate::instance_lines out16_nand negative_unate 2.0 1.5
} -result {{set_timing_derate -cell_delay -late -rise 1.500000 [get_cells out16_nand]} {set_timing_derate -cell_delay -late -fall 2.000000 [get_cells out16_nand]}}

test derate-2.2 {a factor just past 2.0 is refused with its value} -body {
    olpadpath::derate::instance_lines out16_nand positive_unate 2.0001 1.5
} -returnCodes error -result {derate: factor 2.0001 of out16_nand rise exceeds 2.0, where OpenSTA warns (STA-0469); the target is refused}

test derate-2.3 {a negative factor is refused} -body {
    olpadpath::derate::check_factor -0.2 out16_pad
} -returnCodes error -result {derate: factor '-0.2' of out16_pad is not a positive number}

test derate-2.4 {temperatures past -40 and 125 C are extrapolated, the limits are not} -body {
    lmap temp {-40 -40.5 125 125.5 60} {olpadpath::derate::extrapolated $temp}
} -result {0 1 0 1 0}

# KEYS

test derate-3.1 {a register's two output ratios share the rising clock key, and both are printed} -body {
    olpadpath::derate::instance_lines out16_reg clock 1.2 1.4
} -result {{# out16_reg: output rise 1.2000 and fall 1.4000 share the clock's rising edge; their mean is used} {set_timing_derate -cell_delay -late -rise 1.300000 [get_cells out16_reg]}}

test derate-3.2 {an unknown arc sense fails} -body {
    olpadpath::derate::instance_lines out16_mux non_unate 1.2 1.4
} -returnCodes error -result {derate: arc sense 'non_unate' of out16_mux is not positive_unate, negative_unate or clock}

test derate-3.3 {OpenSTA applies the written lines of an inverting cell to the intended output edge} -body {
    # a21oi A1 to Y inverts: an output-fall ratio of 1.5 must scale the fall delay alone
    set dir [scratch derate-keys]
    set channel [open [file join $dir t.v] w]
    puts $channel "module t (input a, input b, input c, output y);\n  sg13g2_a21oi_1 nand (.A1(a), .A2(b), .B1(c), .Y(y));\nendmodule"
    close $channel
    set lines [olpadpath::derate::instance_lines nand negative_unate 1.0 1.5]
    set channel [open [file join $dir t.tcl] w]
    puts $channel [join [list \
        "read_liberty [list [dict get [olpadpath::kit::resolve ihp-sg13g2] liberty_corners typ_1p20V_25C stdcell]]" \
        "read_verilog [list [file join $dir t.v]]" "link_design t" "create_clock -name clk -period 10" \
        "set_input_delay 0 -clock clk \[get_ports {a b c}\]" "set_output_delay 0 -clock clk \[get_ports y\]" \
        "set_case_analysis 1 \[get_ports b\]" "set_case_analysis 0 \[get_ports c\]" "set_wire_load_model -name Zero" \
        "foreach edge {rise fall} { report_checks -\${edge}_to \[get_ports y\] -format end -digits 6 }" \
        {*}$lines \
        "foreach edge {rise fall} { report_checks -\${edge}_to \[get_ports y\] -format end -digits 6 }"] \n]
    close $channel
    set log [exec sta -no_init -exit [file join $dir t.tcl] 2>@1]
    set delays [lmap {whole value} [regexp -all -inline -line {^y \(output\)\s+\S+\s+(\S+)} $log] {set value}]
    lassign $delays riseBefore fallBefore riseAfter fallAfter
    list [format %.4f [expr {$riseAfter / $riseBefore}]] [format %.4f [expr {$fallAfter / $fallBefore}]] \
        [regexp -line {^Warning} $log]
} -result {1.0000 1.5000 0}

# DEVICE CURRENTS

# Table rows of one device at 0.13 um: currents rise with Vdd and fall with T, and NMOS and
# PMOS differ by their scale, so every corner of the table differs
proc device_rows {device scale} {
    set rows {}
    foreach temp {-40 25 125} {
        foreach vdd {0.90 1.05 1.20 1.35 1.50 1.65} {
            set mobility [expr {1.0 - 0.002 * ($temp - 25)}]
            set idsat [expr {$scale * $mobility * 400.0 * ($vdd - 0.35) ** 1.3}]
            lappend rows [dict create device $device corner tt length_um 0.13 length_role fit temp_c $temp vdd_v $vdd \
                idsat_ua_um $idsat idhigh_ua_um [expr {0.8 * $idsat}] idlow_ua_um [expr {0.3 * $idsat * $vdd}] \
                ideff_ua_um 0 vtsat_v [expr {0.36 - 0.0005 * ($temp - 25)}]]
        }
    }
    return $rows
}

proc lv_test_models {} {
    return [dict create n [dict create device sg13_lv_nmos rows [device_rows sg13_lv_nmos 1.0] record "" length 0.13] \
        p [dict create device sg13_lv_pmos rows [device_rows sg13_lv_pmos 0.45] record "" length 0.13]]
}

test derate-4.1 {Ideff at a grid point is the mean of the table's Idhigh and Idlow} -body {
    set rows [device_rows sg13_lv_nmos 1.0]
    set row [lsearch -inline -regexp $rows {temp_c 25 vdd_v 1.20 }]
    set current [olpadpath::derate::device_current $rows "" 0.13 25 1.20]
    # Idsat = 400 * 0.85^1.3 = 323.82 uA/um; Ideff = 323.82 * (0.8 + 0.36) / 2 = 187.82 uA/um
    list [format %.2f [dict get $current ideff]] [format %.2f [expr {(0.8 + 0.3 * 1.2) * [dict get $row idsat_ua_um] / 2}]] \
        [dict get $current idlow_source]
} -result {187.82 187.82 {table, no fit}}

test derate-4.2 {CV/Ideff from 1.20 to 1.50 V at 25 C by hand, NMOS for a falling output and PMOS for a rising one} -body {
    # Idsat = scale * 400 (Vdd - 0.35)^1.3; Ideff = Idsat (0.8 + 0.3 Vdd) / 2
    # r = (1.5 / Ideff(1.5)) / (1.2 / Ideff(1.2)) = 1.25 * (0.85 / 1.15)^1.3 * (1.16 / 1.25) = 0.6749 * 1.16 = 0.7831
    # the scale of each polarity cancels here; derate-4.3 tells the two edges apart
    set models [lv_test_models]
    set base [dict create vdd 1.20 temp 25]
    set target [dict create vdd 1.50 temp 25]
    set hand [expr {1.25 * pow(0.85 / 1.15, 1.3) * (1.16 / 1.25)}]
    list [format %.4f $hand] [format %.4f [dict get [olpadpath::derate::stage_ratio $models fall $base $target] ratio]] \
        [format %.4f [dict get [olpadpath::derate::stage_ratio $models rise $base $target] ratio]]
} -result {0.7831 0.7831 0.7831}

test derate-4.3 {a falling output takes the NMOS current and a rising output the PMOS current} -body {
    set models [lv_test_models]
    dict set models p rows [lmap row [dict get $models p rows] {
        set gain [expr {1.0 + 0.5 * ([dict get $row vdd_v] - 0.9)}]
        foreach column {idsat_ua_um idhigh_ua_um idlow_ua_um} {
            dict set row $column [expr {[dict get $row $column] * $gain}]
        }
        set row
    }]
    set base [dict create vdd 1.20 temp 25]
    set target [dict create vdd 1.50 temp 25]
    # the PMOS currents gain a factor 1.3 / 1.15 from 1.20 to 1.50 V over the NMOS
    set fall [dict get [olpadpath::derate::stage_ratio $models fall $base $target] ratio]
    set rise [dict get [olpadpath::derate::stage_ratio $models rise $base $target] ratio]
    list [format %.4f $fall] [format %.4f [expr {$fall / $rise}]] [format %.4f [expr {1.3 / 1.15}]]
} -result {0.7831 1.1304 1.1304}

test derate-4.4 {the scaling of a target is the geometric mean of the two edges' ratios} -body {
    set models [lv_test_models]
    set base [dict create vdd 1.20 temp 25]
    set target [dict create vdd 1.40 temp 60]
    set fall [dict get [olpadpath::derate::stage_ratio $models fall $base $target] ratio]
    set rise [dict get [olpadpath::derate::stage_ratio $models rise $base $target] ratio]
    expr {abs([olpadpath::derate::scaling $models $base $target] - sqrt($fall * $rise)) < 1e-12}
} -result 1

test derate-4.5 {a point in weak inversion takes Idlow from the table, another from f(X)} -body {
    set record [olpadpath::fit::read_record [file join $casesDir fits_record.json]]
    set rows [device_rows sg13_lv_nmos 1.0]
    # Vdd/2 - Vtsat = 0.45 - 0.36 = 0.09 V < 0.154 V at 0.90 V; 0.75 - 0.36 = 0.39 V at 1.50 V
    list [dict get [olpadpath::derate::device_current $rows $record 0.13 25 0.90] idlow_source] \
        [dict get [olpadpath::derate::device_current $rows $record 0.13 25 1.50] idlow_source]
} -result {{table, weak inversion} f(X)}

# CORRELATION FACTORS AND KEYS

proc factors_file {name text} {
    set path [file join [scratch $name] k.csv]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test derate-5.1 {correlation factors read back by path and edge} -body {
    set path [factors_file derate-k "# generated\npath,edge,sta_ns,ngspice_ns,k\nout16,rise,2.3396,2.1842,0.9336\nout16,fall,2.1014,1.9339,0.9203\n"]
    set factors [olpadpath::derate::read_factors $path]
    list [dict get $factors {out16 rise}] [dict get $factors {out16 fall}]
} -result {0.9336 0.9203}

test derate-5.2 {a garbled, empty or missing factor file fails} -body {
    set garbled [factors_file derate-k-garbled "path,edge,sta_ns,ngspice_ns,k\nout16,up,2.3,2.1,0.93\n"]
    set empty [factors_file derate-k-empty "path,edge,sta_ns,ngspice_ns,k\n"]
    list [catch {olpadpath::derate::read_factors $garbled} one] $one [catch {olpadpath::derate::read_factors $empty} two] $two \
        [catch {olpadpath::derate::read_factors [file join [scratch derate-k-none] k.csv]} three] $three
} -match glob -result {1 {derate: * has a garbled row 'out16,up,2.3,2.1,0.93'} 1 {derate: * holds no correlation factor} 1 {derate: * does not exist; run correlate at the base corner first}}

test derate-5.3 {the sense of a stage as OpenSTA keys it} -body {
    lmap {from in out} {CLK rise fall A1 rise fall A0 fall fall} {
        olpadpath::derate::sense [dict create from_pin $from in_edge $in out_edge $out]
    }
} -result {clock negative_unate positive_unate}

test derate-5.4 {one timed output edge of an inverting cell goes under the other input key, and alone} -body {
    list [olpadpath::derate::partial_lines in_nand negative_unate {rise 1.2}] \
        [olpadpath::derate::partial_lines in_mux positive_unate {rise 1.2}] \
        [olpadpath::derate::partial_lines in_reg clock {fall 1.2}]
} -result {{{set_timing_derate -cell_delay -late -fall 1.200000 [get_cells in_nand]}} {{set_timing_derate -cell_delay -late -rise 1.200000 [get_cells in_mux]}} {{set_timing_derate -cell_delay -late -rise 1.200000 [get_cells in_reg]}}}

test derate-5.5 {a lone factor past 2.0 is refused too} -body {
    olpadpath::derate::partial_lines in_pad positive_unate {fall 2.0001}
} -returnCodes error -result {derate: factor 2.0001 of in_pad fall exceeds 2.0, where OpenSTA warns (STA-0469); the target is refused}

# THE COMMAND ON THE SLICE

# A shipped corner's path runs, a k.csv of unequal factors, synthetic lv tables with the test's fits
# record of each device, and a synthetic pad stage table whose delays rise as the supply falls and
# the temperature rises, all corners unequal
proc derate_setup {name} {
    global casesDir
    set dir [scratch $name]
    set paths [file join $dir paths]
    olpadpath::paths::run [dict create -kit ihp-sg13g2 -netlist [file join $casesDir padslice.v] \
        -sdc [file join $casesDir padslice.sdc] -paths "" -corner typ_1p20V_25C -out $paths]
    set lines [list "path,edge,sta_ns,ngspice_ns,k"]
    set rows {}
    set index 0
    foreach run {in_rise io30_in_rise io30_out_fall io30_out_rise out16_fall out16_rise} {
        regexp {^(.*)_(rise|fall)$} $run -> path edge
        lappend lines [format "%s,%s,1.0,0.9,%.4f" $path $edge [expr {0.90 + 0.01 * [incr index]}]]
        foreach stage [olpadpath::paths::read_stages [file join $paths typ_1p20V_25C $run stages.csv]] {
            if {[dict get $stage library] ne "io"} {
                continue
            }
            foreach vdd {1.05 1.20 1.35 1.50 1.65} {
                foreach temp {-40 25 125} {
                    lappend rows [dict merge [dict filter $stage key instance cell from_pin to_pin in_edge out_edge] \
                        [dict create path $path edge $edge vdd_v $vdd temp_c $temp \
                        delay_ns [format %.6f [expr {(1.0 + 0.1 * $index) * (1.0 + 0.002 * ($temp - 25)) * pow(1.2 / $vdd, 1.5)}]] \
                        stop short stamp [string repeat 5a 32]]]
                }
            }
        }
    }
    set channel [open [file join $paths typ_1p20V_25C k.csv] w]
    puts $channel [join $lines \n]
    close $channel
    olpadpath::padtable::write [file join $dir padtable typ.csv] $rows [list "bin/olpadpath padtable -corner typ: synthetic table of the derate tests"]
    foreach {device scale} {sg13_lv_nmos 1.0 sg13_lv_pmos 0.45} {
        olpadpath::sweep::write_table [olpadpath::sweep::table_path [file join $dir devices] tt $device] $device tt [device_rows $device $scale]
        file mkdir [file join $dir fits]
        write_text [olpadpath::fit::record_path [file join $dir fits] $device tt] \
            [string map [list sg13_lv_nmos $device] [read_text [file join $casesDir fits_record.json]]]
    }
    set pending [file join $dir pending]
    set channel [open $pending w]
    puts $channel "paths:in/fall      listed\npaths:io30_in/fall listed"
    close $channel
    return [dict create -kit ihp-sg13g2 -corner typ -base typ_1p20V_25C -paths $paths -tables [file join $dir devices] \
        -fits [file join $dir fits] -padtable [file join $dir padtable] \
        -sdc [file join $casesDir padslice.sdc] -leave_out {in_fall io30_in_fall} -pending $pending \
        -out [file join $dir derate.sdc] -report [file join $dir reports] -compare none -cache [file join $dir cache] -workers 1]
}

test derate-6.1 {OpenSTA gives every path the delay its written ratios give, with no warning} -body {
    set options [derate_setup derate-slice]
    set result [olpadpath::derate::run [dict merge $options [dict create -vdd 1.40 -temp 60]]]
    set text [read_text [dict get $options -out]]
    list [dict size [dict get $result derated]] [dict get $result base] \
        [llength [regexp -all -inline -line {^set_timing_derate} $text]] [regexp -line {^# io30o_reg: output rise} $text]
} -result {6 typ_1p20V_25C 24 1}

test derate-6.1.1 {a run that fails after its SDC is staged leaves no SDC and the last good one in place} -body {
    set options [dict merge [derate_setup derate-staged] [dict create -vdd 1.40 -temp 60]]
    olpadpath::derate::run $options
    set good [read_text [dict get $options -out]]
    set folder [file join [dict get $options -paths] typ_1p20V_25C]
    write_text [file join $folder slice.paths] "out16 {get_ports pad_out16}\n"
    set code [catch {olpadpath::derate::run [dict merge $options [dict create -vdd 1.35]]} message]
    list $code [string map [list $folder FOLDER] $message] [string equal [read_text [dict get $options -out]] $good] [file exists [dict get $options -out].new] \
        [glob -nocomplain -directory [dict get $options -report] *1.35V*]
} -result {1 {derate: path in of the runs in FOLDER is not in FOLDER/slice.paths, the path list they were timed with (out16)} 1 0 {}}

test derate-6.2 {the pad stage takes the table's ratio and k, a stdcell stage CV/Ideff and k} -body {
    set options [derate_setup derate-ratios]
    olpadpath::derate::run [dict merge $options [dict create -vdd 1.35 -temp 25]]
    set text [read_text [dict get $options -out]]
    # out16 rise is the sixth run, k = 0.96; its pad delay goes as (1.2 / Vdd)^1.5 = 0.83805 at 1.35 V
    regexp -line {^set_timing_derate -cell_delay -late -rise (\S+) \[get_cells out16_pad\]$} $text -> pad
    # a21oi A1 rise to Y fall in out16 rise (k 0.96): the NMOS CV/Ideff ratio from 1.20 to 1.35 V
    set models [lv_test_models]
    set nmos [dict get [olpadpath::derate::stage_ratio $models fall [dict create vdd 1.20 temp 25] [dict create vdd 1.35 temp 25]] ratio]
    regexp -line {^set_timing_derate -cell_delay -late -rise (\S+) \[get_cells out16_nand\]$} $text -> nand
    list [format %.5f $pad] [format %.5f [expr {0.96 * pow(1.2 / 1.35, 1.5)}]] [format %.5f $nand] [format %.5f [expr {0.96 * $nmos}]]
} -match glob -result {0.80453 0.80453 * *}

test derate-6.3 {a supply just past either end of the pad stage table is refused before any run} -body {
    set options [derate_setup derate-range]
    lmap vdd {1.04 1.66} {
        list [catch {olpadpath::derate::run [dict merge $options [dict create -vdd $vdd -temp 25]]} message] $message
    }
} -match glob -result {{1 {derate: core supply 1.04 V is outside the supported range 1.05 to 1.65 V*}} {1 {derate: core supply 1.66 V is outside the supported range 1.05 to 1.65 V*}}}

test derate-6.4 {a temperature past 125 C is marked as extrapolated in the SDC, one at 125 C is not} -body {
    set options [derate_setup derate-hot]
    lmap temp {125 126} {
        olpadpath::derate::run [dict merge $options [dict create -vdd 1.35 -temp $temp]]
        regexp -line {^# extrapolated: } [read_text [dict get $options -out]]
    }
} -result {0 1}

test derate-6.5 {a run left out that the pending list does not hold fails} -body {
    set options [derate_setup derate-unlisted]
    olpadpath::derate::run [dict merge $options [dict create -vdd 1.35 -temp 25 -leave_out {in_fall io30_in_fall out16_rise}]]
} -returnCodes error -match glob -result {correlate: -leave_out names out16_rise, but * has no row paths:out16/rise}

test derate-6.5.1 {by default the runs caught by their arc at the base are left out on lines of their own, and one the pending list lacks fails} -body {
    set options [dict merge [derate_setup derate-arc] [dict create -vdd 1.35 -temp 25 -leave_out arc]]
    set result [olpadpath::derate::run $options]
    set report [read_text [file join [dict get $options -report] derate_tt_1.35V_25C.txt]]
    write_text [dict get $options -pending] "paths:in/fall      listed\n"
    list [lsort [dict keys [dict get $result derated]]] [regexp -all -line {^(in|io30_in)_fall left out by its arc: } $report] \
        [catch {olpadpath::derate::run $options} message] [regsub { \(.*\), so } $message { (...), so }]
} -match glob -output {*derate: in_fall left out by its arc: *} -result {{in_rise io30_in_rise io30_out_fall io30_out_rise out16_fall out16_rise} 2 1 {derate: io30_in_fall is caught by its arc (...), so */pending must hold paths:io30_in/fall with its measured error before -leave_out leaves it out}}

test derate-6.6 {the base is the least scaling of the shipped corners, and never the target itself in a direct check} -body {
    set models [lv_test_models]
    set kit [olpadpath::kit::resolve ihp-sg13g2]
    set shipped [olpadpath::paths::corners_of $kit typ]
    set result {}
    foreach {vdd temp compare} {1.25 25 none 1.45 25 none 1.50 25 none 1.50 25 direct 1.20 25 direct} {
        lappend result [olpadpath::derate::choose_base $models $shipped [dict create vdd $vdd temp $temp] $compare]
    }
    set result
} -result {typ_1p20V_25C typ_1p50V_25C typ_1p50V_25C typ_1p20V_25C typ_1p50V_25C}

test derate-6.7 {with -compare direct each path error is the derated delay over the direct run, and a stage count that differs fails} -body {
    set options [derate_setup derate-compare]
    rename olpadpath::direct::measure measure_saved
    # stand-in for the ngspice runs: every path 1.0 ns, every stage 0.2 ns; out16_rise one stage short
    proc olpadpath::direct::measure {kit base vdd temp options} {
        set results {}
        foreach run {in_rise io30_in_rise io30_out_fall io30_out_rise out16_fall out16_rise} {
            set count [expr {[string match *in_rise $run] ? 3 : 5}]
            if {$run eq "out16_rise" && [info exists ::shortStage]} {
                incr count -1
            }
            dict set results $run [dict create ngspice_path_ns 1.0 rows [lrepeat $count [dict create ngspice_delay_ns 0.2]]]
        }
        return $results
    }
    try {
        set result [olpadpath::derate::run [dict merge $options [dict create -vdd 1.35 -temp 25 -compare direct]]]
        set mismatches {}
        dict for {run error} [dict get $result errors] {
            if {abs($error - 100 * ([dict get $result derated $run] - 1.0)) > 1e-9} {
                lappend mismatches $run
            }
        }
        set ::shortStage 1
        set short [catch {olpadpath::derate::run [dict merge $options [dict create -vdd 1.35 -temp 25 -compare direct]]} message]
    } finally {
        unset -nocomplain ::shortStage
        rename olpadpath::direct::measure {}
        rename measure_saved olpadpath::direct::measure
    }
    list [dict size [dict get $result errors]] $mismatches $short $message
} -result {6 {} 1 {derate: out16_rise has 5 stages in OpenSTA and 4 in ngspice}}

test derate-6.8 {an sf or fs target is refused with the missing base named} -body {
    lmap process {sf fs} {
        list [catch {olpadpath::derate::run [dict create -corner $process -vdd 1.20 -temp 25]} message] $message
    }
} -result {{1 {derate: the sf process ships no Liberty, so it has no base corner to derate from; its device fits are played back at corners of its own}} {1 {derate: the fs process ships no Liberty, so it has no base corner to derate from; its device fits are played back at corners of its own}}}

test derate-6.9 {a device with no record in the fits folder that stands on the pending list at the process takes Idlow from the table at the target and the base, and the SDC names both points with the pending key and the measured error; a device with a record does not} -body {
    set options [derate_setup derate-no-record]
    set dir [file dirname [dict get $options -fits]]
    file delete [olpadpath::fit::record_path [dict get $options -fits] sg13_lv_pmos tt]
    set pending [dict get $options -pending]
    write_text $pending "[read_text $pending]devices:sg13_lv_pmos/tt measured 7.10 % worst Idlow error at 0.90 V, 125 C (bound 5 %); playback on the full sweep outside CI\n"
    olpadpath::derate::run [dict merge $options [dict create -vdd 1.35 -temp 60]]
    set text [string map [list $dir DIR] [read_text [dict get $options -out]]]
    list [regexp -all -inline -line {^# Idlow of .*$} $text] \
        [regexp -all -inline -line {^#   out16_buf .*\)$} $text] \
        [regexp -line {sg13_lv_nmos, Idlow from the table} $text]
} -result {{{# Idlow of sg13_lv_pmos at 1.35 V, 60 C from the interpolated table: DIR/fits holds no record of it at tt, where it stands on DIR/pending as devices:sg13_lv_pmos/tt, measured 7.10 % worst Idlow error at 0.90 V, 125 C (bound 5 %)} {# Idlow of sg13_lv_pmos at 1.20 V, 25 C from the interpolated table: DIR/fits holds no record of it at tt, where it stands on DIR/pending as devices:sg13_lv_pmos/tt, measured 7.10 % worst Idlow error at 0.90 V, 125 C (bound 5 %)}} {{#   out16_buf    sg13g2_buf_8 A->X out fall r 0.9363 (CV/Ideff sg13_lv_nmos)} {#   out16_buf    sg13g2_buf_8 A->X out rise r 0.9434 (CV/Ideff sg13_lv_pmos, Idlow from the table)}} 0}

test derate-6.10 {the report and the SDC give the target's temperature distance from the base, with its sign} -body {
    set options [derate_setup derate-distance]
    olpadpath::derate::run [dict merge $options [dict create -vdd 1.35 -temp -20]]
    list [regexp -inline {[-+]\d+ C from its temperature} [read_text [dict get $options -out]]] \
        [regexp -inline {is [-+]\d+ C from the base's temperature} [read_text [file join [dict get $options -report] derate_tt_1.35V_-20C.txt]]]
} -result {{{-45 C from its temperature}} {{is -45 C from the base's temperature}}}

# MISSING INPUTS

# A derate with the ngspice pool and the OpenSTA runner replaced by stubs that note each call, as
# {code message calls}
proc derate_stubbed {options} {
    rename olpadpath::pool::run pool_run_saved
    rename olpadpath::paths::run_sta run_sta_saved
    set ::stubCalls {}
    proc olpadpath::pool::run {args} {
        lappend ::stubCalls pool::run
    }
    proc olpadpath::paths::run_sta {args} {
        lappend ::stubCalls paths::run_sta
    }
    try {
        set code [catch {olpadpath::derate::run $options} message]
    } finally {
        rename olpadpath::pool::run {}
        rename olpadpath::paths::run_sta {}
        rename pool_run_saved olpadpath::pool::run
        rename run_sta_saved olpadpath::paths::run_sta
    }
    return [list $code $message $::stubCalls]
}

proc append_pending {options text} {
    set pending [dict get $options -pending]
    write_text $pending "[read_text $pending]$text"
}

test derate-7.1 {a missing fits record whose device stands on no pending row fails before any run, naming the record and fit} -body {
    set options [derate_setup derate-no-fit]
    set dir [file dirname [dict get $options -fits]]
    file delete [olpadpath::fit::record_path [dict get $options -fits] sg13_lv_pmos tt]
    lassign [derate_stubbed [dict merge $options [dict create -vdd 1.35 -temp 60]]] code message calls
    list $code [string map [list $dir DIR] $message] $calls [file exists [dict get $options -out]]
} -result {1 {derate: 1 input of typ at 1.35 V, 60 C is missing, so nothing was run or written. Each is listed with the command that writes it, in the order the commands must run:
  DIR/fits/sg13_lv_pmos.tt.json, the fits record of sg13_lv_pmos at tt, which DIR/pending does not list as a miss (bin/olpadpath fit -corner tt)} {} 0}

test derate-7.2 {a pending row of the device at another process, or at tt_cold, does not excuse its missing tt record} -body {
    set options [derate_setup derate-other-row]
    set dir [file dirname [dict get $options -fits]]
    file delete [olpadpath::fit::record_path [dict get $options -fits] sg13_lv_nmos tt]
    append_pending $options "devices:sg13_lv_nmos/ff measured 6.86 % worst Idlow error at 1.50 V, 25 C (bound 5 %)\ndevices:sg13_lv_nmos/tt_cold measured 9.66 % Idlow error of f(X) at 1.125 V, -40 C (bound 5 %)\n"
    lassign [derate_stubbed [dict merge $options [dict create -vdd 1.35 -temp 60]]] code message calls
    list $code [lindex [split [string map [list $dir DIR] $message] \n] end] $calls [file exists [dict get $options -out]]
} -result {1 {  DIR/fits/sg13_lv_nmos.tt.json, the fits record of sg13_lv_nmos at tt, which DIR/pending does not list as a miss (bin/olpadpath fit -corner tt)} {} 0}

test derate-7.3 {a fits folder that does not exist, or that holds no record, fails naming the folder and fit, even where a device is listed} -body {
    set options [dict merge [derate_setup derate-no-fits] [dict create -vdd 1.35 -temp 60]]
    set dir [file dirname [dict get $options -fits]]
    append_pending $options "devices:sg13_lv_pmos/tt measured 7.10 % worst Idlow error at 0.90 V, 125 C (bound 5 %)\n"
    file delete -force [dict get $options -fits]
    set absent [derate_stubbed $options]
    file mkdir [dict get $options -fits]
    write_text [file join [dict get $options -fits] screening.csv] "device,corner\n"
    set empty [derate_stubbed $options]
    lmap result [list $absent $empty] {
        lassign $result code message calls
        list $code [lindex [split [string map [list $dir DIR] $message] \n] end] $calls
    }
} -result {{1 {  DIR/fits, the fits folder, which does not exist (bin/olpadpath fit -corner tt)} {}} {1 {  DIR/fits, the fits folder, which holds no fits record (bin/olpadpath fit -corner tt)} {}}}

test derate-7.4 {at slow with nothing built, one error lists every missing input with the command that writes it, in that command's spelling of the process, and nothing was run or written} -body {
    set dir [scratch derate-nothing]
    file mkdir [file join $dir fits]
    file copy [file join $casesDir fits_record.json] [file join $dir fits sg13_lv_nmos.tt.json]
    write_text [file join $dir pending] "paths:in/fall      listed\npaths:io30_in/fall listed\n"
    set options [dict create -kit ihp-sg13g2 -corner slow -vdd 1.20 -temp 60 -base "" -paths [file join $dir paths] \
        -tables [file join $dir devices] -fits [file join $dir fits] -padtable [file join $dir padtable] \
        -sdc "" -leave_out {in_fall io30_in_fall} -pending [file join $dir pending] \
        -out [file join $dir derate.sdc] -report [file join $dir reports] -compare direct -cache [file join $dir cache] -workers 1]
    lassign [derate_stubbed $options] code message calls
    list $code [string map [list $dir DIR] $message] $calls [lsort [lmap path [glob -directory $dir *] {file tail $path}]]
} -result {1 {derate: 9 inputs of slow at 1.20 V, 60 C are missing, so nothing was run or written. Each is listed with the command that writes it, in the order the commands must run:
  DIR/devices/ss/sg13_lv_nmos.csv, the device table of sg13_lv_nmos at ss (bin/olpadpath sweep -corner ss)
  DIR/devices/ss/sg13_lv_pmos.csv, the device table of sg13_lv_pmos at ss (bin/olpadpath sweep -corner ss)
  DIR/fits/sg13_lv_nmos.ss.json, the fits record of sg13_lv_nmos at ss, which DIR/pending does not list as a miss (bin/olpadpath fit -corner ss)
  DIR/fits/sg13_lv_pmos.ss.json, the fits record of sg13_lv_pmos at ss, which DIR/pending does not list as a miss (bin/olpadpath fit -corner ss)
  DIR/paths/slow_1p08V_125C, the path runs of slow_1p08V_125C (bin/olpadpath paths -corner slow)
  DIR/paths/slow_1p35V_125C, the path runs of slow_1p35V_125C (bin/olpadpath paths -corner slow)
  DIR/paths/slow_1p08V_125C/k.csv, the correlation factors of slow_1p08V_125C (bin/olpadpath correlate -corner slow)
  DIR/paths/slow_1p35V_125C/k.csv, the correlation factors of slow_1p35V_125C (bin/olpadpath correlate -corner slow)
  DIR/padtable/slow.csv, the pad stage table of slow (bin/olpadpath padtable -corner slow)} {} {fits pending}}

test derate-7.5 {only the corners that can be the base are asked for, and with -compare direct the decks of kept runs at the corner whose decks run} -body {
    set options [derate_setup derate-partial]
    set dir [file dirname [dict get $options -fits]]
    set folder [file join [dict get $options -paths] typ_1p20V_25C]
    file delete [file join $folder k.csv] [file join $folder slice.sdc] [file join $folder out16_rise emitted.sp] \
        [file join $folder in_fall emitted.sp] [file join $dir padtable typ.csv]
    set result {}
    foreach {base sdc vdd temp compare} [list typ_1p20V_25C "" 1.35 25 none "" "" 1.35 25 direct \
            typ_1p20V_25C [file join $dir none.sdc] 1.50 25 direct] {
        lassign [derate_stubbed [dict merge $options [dict create -base $base -sdc $sdc -vdd $vdd -temp $temp -compare $compare]]] code message calls
        lappend result [list $code [lrange [split [string map [list $dir DIR] $message] \n] 1 end] $calls]
    }
    lappend result [file exists [dict get $options -out]]
    join $result \n
} -result {1 {{  DIR/paths/typ_1p20V_25C/slice.sdc, the SDC that the path runs of typ_1p20V_25C were timed with (bin/olpadpath paths -corner typ)} {  DIR/paths/typ_1p20V_25C/k.csv, the correlation factors of typ_1p20V_25C (bin/olpadpath correlate -corner typ)} {  DIR/padtable/typ.csv, the pad stage table of typ (bin/olpadpath padtable -corner typ)}} {}
1 {{  DIR/paths/typ_1p20V_25C/slice.sdc, the SDC that the path runs of typ_1p20V_25C were timed with (bin/olpadpath paths -corner typ)} {  DIR/paths/typ_1p20V_25C/out16_rise/emitted.sp, the path deck that the direct runs bind (bin/olpadpath paths -corner typ)} {  DIR/paths/typ_1p50V_25C, the path runs of typ_1p50V_25C (bin/olpadpath paths -corner typ)} {  DIR/paths/typ_1p20V_25C/k.csv, the correlation factors of typ_1p20V_25C (bin/olpadpath correlate -corner typ)} {  DIR/paths/typ_1p50V_25C/k.csv, the correlation factors of typ_1p50V_25C (bin/olpadpath correlate -corner typ)} {  DIR/padtable/typ.csv, the pad stage table of typ (bin/olpadpath padtable -corner typ)}} {}
1 {{  DIR/none.sdc, the SDC given with -sdc} {  DIR/paths/typ_1p50V_25C, the path runs of typ_1p50V_25C (bin/olpadpath paths -corner typ)} {  DIR/paths/typ_1p20V_25C/k.csv, the correlation factors of typ_1p20V_25C (bin/olpadpath correlate -corner typ)} {  DIR/padtable/typ.csv, the pad stage table of typ (bin/olpadpath padtable -corner typ)}} {}
0}


test derate-7.5.1 {the netlist and path list that paths keeps in the base corner's folder are inputs, listed when missing} -body {
    set options [derate_setup derate-sources]
    set dir [file dirname [dict get $options -fits]]
    set folder [file join [dict get $options -paths] typ_1p20V_25C]
    file delete [file join $folder slice.v] [file join $folder slice.paths]
    lassign [derate_stubbed [dict merge $options [dict create -base typ_1p20V_25C -sdc "" -vdd 1.35 -temp 25 -compare none]]] code message calls
    list $code [lrange [split [string map [list $dir DIR] $message] \n] 1 end] $calls [file exists [dict get $options -out]]
} -result {1 {{  DIR/paths/typ_1p20V_25C/slice.v, the netlist that the path runs of typ_1p20V_25C were timed with (bin/olpadpath paths -corner typ)} {  DIR/paths/typ_1p20V_25C/slice.paths, the path list that the path runs of typ_1p20V_25C were timed with (bin/olpadpath paths -corner typ)}} {} 0}
test derate-7.6 {a pad stage table that is there but garbled still fails where it is read, with its own message} -body {
    set options [derate_setup derate-garbled-table]
    write_text [file join [dict get $options -padtable] typ.csv] "path,edge\n"
    olpadpath::derate::run [dict merge $options [dict create -vdd 1.35 -temp 25]]
} -returnCodes error -match glob -result {padtable: */padtable/typ.csv is not a pad stage table; its first line is 'path,edge'}

cleanupTests
