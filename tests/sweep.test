source [file join [file dirname [file normalize [info script]]] common.tcl]

# Run folder in scratch with a log and a curve table from tests/cases
proc run_folder {name logCase curvesCase} {
    global casesDir
    set dir [scratch sweep-$name]
    file copy [file join $casesDir $logCase] [file join $dir ngspice.log]
    file copy [file join $casesDir $curvesCase] [file join $dir curves.txt]
    return $dir
}

proc table_row {length role temp vdd idsat idhigh idlow vtsat} {
    return [dict create device sg13_lv_nmos corner tt length_um $length length_role $role temp_c $temp \
        vdd_v $vdd idsat_ua_um $idsat idhigh_ua_um $idhigh idlow_ua_um $idlow \
        ideff_ua_um [expr {($idhigh + $idlow) / 2.0}] vtsat_v $vtsat]
}

test sweep-1.1 {read_curves splits the wrdata table into one block per supply} -body {
    set blocks [olpadpath::sweep::read_curves [file join $casesDir sweep_curves.txt]]
    list [llength $blocks] [llength [lindex $blocks 0]] [llength [lindex $blocks 1]] [lindex $blocks 1 end]
} -result {2 4 5 {1.2000000000e+00 1.2000000000e+00 -1.1000000000e-03}}

test sweep-1.2 {read_run converts amperes to uA/um and finds Vtsat} -body {
    # W = 2 um, L = 0.2 um; at 0.60 V the log gives Idsat -4.5e-4 A, Idhigh -3.6e-4 A, Idlow -1.0e-4 A
    # Idsat = 4.5e-4 A * 1e6 uA/A / 2 um = 225 uA/um; Idhigh = 180 uA/um; Idlow = 50 uA/um
    # Ideff = (180 + 50) / 2 = 115 uA/um
    # target 100 nA * 2 / 0.2 = 1e-6 A lies half way in log(Id) between 1e-7 A at 0.25 V and 1e-5 A at 0.30 V
    set dir [run_folder read sweep_figures.txt sweep_curves.txt]
    set record [lindex [olpadpath::sweep::read_run $dir 2.0 0.2 {0.60 1.20}] 0]
    lmap key {vdd_v idsat_ua_um idhigh_ua_um idlow_ua_um ideff_ua_um vtsat_v} {
        format %.4f [dict get $record $key]
    }
} -cleanup {
    file delete -force $dir
} -result {0.6000 225.0000 180.0000 50.0000 115.0000 0.2750}

test sweep-1.3 {read_run gives the second supply its own figures} -body {
    # at 1.20 V: 1.1e-3, 8.4e-4 and 3.0e-4 A over 2 um; Ideff = (420 + 150) / 2 = 285 uA/um
    set dir [run_folder read sweep_figures.txt sweep_curves.txt]
    set record [lindex [olpadpath::sweep::read_run $dir 2.0 0.2 {0.60 1.20}] 1]
    lmap key {vdd_v idsat_ua_um idhigh_ua_um idlow_ua_um ideff_ua_um vtsat_v} {
        format %.4f [dict get $record $key]
    }
} -cleanup {
    file delete -force $dir
} -result {1.2000 550.0000 420.0000 150.0000 285.0000 0.3250}

test sweep-2.1 {a truncated wrdata row fails} -body {
    olpadpath::sweep::read_curves [file join $casesDir sweep_curves_truncated.txt]
} -returnCodes error -match glob -result {sweep reader: *sweep_curves_truncated.txt line 11 is not a row of three numbers}

test sweep-2.2 {a wrdata table without the drain column fails} -body {
    olpadpath::sweep::read_curves [file join $casesDir sweep_curves_two_columns.txt]
} -returnCodes error -match glob -result {sweep reader: *sweep_curves_two_columns.txt line 1 has columns*}

test sweep-2.3 {a garbled current in the wrdata table fails} -body {
    olpadpath::sweep::read_curves [file join $casesDir sweep_curves_garbled.txt]
} -returnCodes error -match glob -result {sweep reader: *sweep_curves_garbled.txt line 4 has a garbled number '-1.00000O0000e-05'}

test sweep-2.4 {a garbled gate voltage in the first row of a block fails} -body {
    olpadpath::sweep::read_curves [file join $casesDir sweep_curves_garbled_gate.txt]
} -returnCodes error -match glob -result {sweep reader: *sweep_curves_garbled_gate.txt line 7 *}

test sweep-2.5 {a log without idlow at one supply fails} -body {
    set dir [run_folder no-idlow sweep_figures_no_idlow.txt sweep_curves.txt]
    olpadpath::sweep::read_run $dir 2.0 0.2 {0.60 1.20}
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {sweep reader: no idlow at supply 1.20 in *ngspice.log}

test sweep-2.6 {a garbled current in the log fails} -body {
    set dir [run_folder garbled-log sweep_figures_garbled.txt sweep_curves.txt]
    olpadpath::sweep::read_run $dir 2.0 0.2 {0.60 1.20}
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {sweep reader: garbled idlow '-3.0000O0000e-04' at supply 1.200 in *}

test sweep-2.7 {fewer curve blocks than supplies fails} -body {
    set dir [run_folder one-block sweep_figures.txt sweep_curves_one_block.txt]
    olpadpath::sweep::read_run $dir 2.0 0.2 {0.60 1.20}
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {sweep reader: * has 1 gate curves for 2 supplies}

test sweep-2.8 {a missing curve table fails} -body {
    olpadpath::sweep::read_curves [file join $casesDir no_such_curves.txt]
} -returnCodes error -match glob -result {sweep reader: no curve table *no_such_curves.txt}

test sweep-2.9 {an infinite current in the log fails} -body {
    set dir [run_folder infinite-log sweep_figures_infinite.txt sweep_curves.txt]
    olpadpath::sweep::read_run $dir 2.0 0.2 {0.60 1.20}
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {sweep reader: garbled idsat 'inf' at supply 1.200 in *}

test sweep-2.10 {a wrdata header with the current before the drain voltage fails} -body {
    olpadpath::sweep::read_curves [file join $casesDir sweep_curves_swapped_columns.txt]
} -returnCodes error -match glob -result {sweep reader: *sweep_curves_swapped_columns.txt line 1 has columns*}

test sweep-2.11 {a number past the double range, nan or inf in any column of a curve row fails, and the field is named} -body {
    set text [read_text [file join $casesDir sweep_curves.txt]]
    set dir [scratch sweep-overflow]
    set results {}
    foreach bad {1.0e400 nan -inf} {
        foreach column {0 1 2} {
            set lines [split $text \n]
            # the second line is the first row of numbers of the first block
            set fields [regexp -all -inline {\S+} [lindex $lines 1]]
            lset fields $column $bad
            lset lines 1 " [join $fields {  }]"
            set path [write_text [file join $dir curves.txt] [join $lines \n]]
            catch {olpadpath::sweep::read_curves $path} message
            lappend results [string map [list $path CURVES] $message]
        }
    }
    lsort -unique $results
} -result {{sweep reader: CURVES line 2 has a garbled number '-inf'} {sweep reader: CURVES line 2 has a garbled number '1.0e400'} {sweep reader: CURVES line 2 has a garbled number 'nan'}}

test sweep-2.12 {is_number takes finite doubles and refuses nan, inf, a value past the double range and garbage} -body {
    list [lmap value {1.5e-3 -0 1e300 " 2.5"} {olpadpath::is_number $value}] \
        [lmap value {nan NaN inf -Inf 1e400 -1e400 1.5O "" 1_000} {olpadpath::is_number $value}]
} -result {{1 1 1 1} {0 0 0 0 0 0 0 0 0}}

test sweep-3.1 {write_table then read_table gives the rows back} -body {
    set rows [list [table_row 0.13 fit 25 0.6 225 180 50 0.275] [table_row 0.14 heldout -40 1.2 550 420 150 0.325]]
    set path [file join [scratch sweep-table] tt sg13_lv_nmos.csv]
    olpadpath::sweep::write_table $path sg13_lv_nmos tt $rows
    set back [olpadpath::sweep::read_table $path]
    set differences {}
    foreach row $rows other $back {
        dict for {column value} $row {
            set read [dict get $other $column]
            if {[string is double -strict $value] ? $read != $value : $read ne $value} {
                lappend differences "$column $value $read"
            }
        }
    }
    list [llength $back] $differences
} -cleanup {
    file delete -force [file dirname [file dirname $path]]
} -result {2 {}}

test sweep-3.2 {read_table on a missing file fails} -body {
    olpadpath::sweep::read_table [file join $casesDir no_such_table.csv]
} -returnCodes error -match glob -result {device table *no_such_table.csv does not exist}

test sweep-3.3 {read_table on a wrong header fails} -body {
    olpadpath::sweep::read_table [file join $casesDir table_wrong_header.csv]
} -returnCodes error -match glob -result {device table *table_wrong_header.csv has header*}

test sweep-3.4 {read_table on a row with a non-number fails} -body {
    olpadpath::sweep::read_table [file join $casesDir table_garbled.csv]
} -returnCodes error -match glob -result {device table *table_garbled.csv row 3: idsat_ua_um is '55O', not a number}

test sweep-4.1 {supply_grid gives the default grids} -body {
    olpadpath::sweep::supply_grid ""
} -result {lv {0.60 0.75 0.90 1.05 1.20 1.35 1.50 1.65} hv {0.90 1.20 1.30 1.50 1.65 1.80 2.10 2.40 2.70 3.00 3.30 3.60}}

test sweep-4.2 {a bare supply list applies to the lv class only} -body {
    olpadpath::sweep::supply_grid {1.1 0.9}
} -result {lv {0.900 1.100} hv {0.90 1.20 1.30 1.50 1.65 1.80 2.10 2.40 2.70 3.00 3.30 3.60}}

test sweep-4.3 {a per-class dict sets its own class, and the hv grid keeps the I/O supplies} -body {
    olpadpath::sweep::supply_grid {hv {3.3 1.8}}
} -result {lv {0.60 0.75 0.90 1.05 1.20 1.35 1.50 1.65} hv {1.800 3.000 3.300 3.600}}

test sweep-4.4 {a supply that is not a number fails} -body {
    olpadpath::sweep::supply_grid {0.9 1.1x}
} -returnCodes error -result {sweep: supply '1.1x' of class lv is not a positive voltage}

test sweep-4.5 {a zero supply fails} -body {
    olpadpath::sweep::supply_grid {lv {0.0 1.2}}
} -returnCodes error -result {sweep: supply '0.0' of class lv is not a positive voltage}

test sweep-4.6 {the default grids hold the core supply of every shipped corner} -body {
    olpadpath::sweep::check_grid [olpadpath::kit::resolve ihp-sg13g2] [olpadpath::sweep::supply_grid ""] {lv hv}
} -result {}

test sweep-4.7 {a bare list that stops short of 1.65 V fails on the fast corner} -body {
    olpadpath::sweep::check_grid [olpadpath::kit::resolve ihp-sg13g2] [olpadpath::sweep::supply_grid {0.60 1.20 1.60}] {lv}
} -returnCodes error -result {sweep: the lv grid (0.600 to 1.600 V) does not hold the core supply 1.65 V of fast_1p65V_m40C}

test sweep-4.8 {an hv grid that starts above 1.08 V fails on the slow corner} -body {
    olpadpath::sweep::check_grid [olpadpath::kit::resolve ihp-sg13g2] [olpadpath::sweep::supply_grid {hv {1.2 2.4}}] {hv}
} -returnCodes error -result {sweep: the hv grid (1.200 to 3.600 V) does not hold the core supply 1.08 V of slow_1p08V_125C}

test sweep-4.9 {a grid is checked only for the classes swept} -body {
    olpadpath::sweep::check_grid [olpadpath::kit::resolve ihp-sg13g2] [olpadpath::sweep::supply_grid {hv {1.2 2.4}}] {lv}
} -result {}

test sweep-6.1 {cross-domain currents at each gate supply and drain, in uA/um} -body {
    set dir [scratch sweep-cross]
    file copy [file join $casesDir sweep_cross.txt] [file join $dir cross.txt]
    # 7.0e-05 A on W = 2 um is 35 uA/um
    lmap record [olpadpath::sweep::read_cross $dir 2.0 {0.90 1.20} {1.50 3.30}] {
        list [dict get $record vgs_v] [dict get $record vds_v] [format %.3f [dict get $record id_ua_um]]
    }
} -result {{0.90 1.50 10.000} {1.20 1.50 30.000} {0.90 3.30 12.000} {1.20 3.30 35.000}}

test sweep-6.2 {a drain that is not the one asked for fails} -body {
    set dir [scratch sweep-cross-drain]
    file copy [file join $casesDir sweep_cross.txt] [file join $dir cross.txt]
    olpadpath::sweep::read_cross $dir 2.0 {0.90} {1.50 3.00}
} -returnCodes error -match glob -result {sweep reader: the cross-domain curve for 3.00 V in * has its drain at 3.30000000e+00 V}

test sweep-6.3 {a gate supply missing from the curve fails} -body {
    set dir [scratch sweep-cross-gate]
    file copy [file join $casesDir sweep_cross.txt] [file join $dir cross.txt]
    olpadpath::sweep::read_cross $dir 2.0 {0.90 1.50} {1.50 3.30}
} -returnCodes error -match glob -result {sweep reader: the cross-domain curve for 1.50 V in * has no point at gate 1.50 V}

test sweep-6.4 {fewer cross-domain curves than drains fails} -body {
    set dir [scratch sweep-cross-count]
    file copy [file join $casesDir sweep_cross.txt] [file join $dir cross.txt]
    olpadpath::sweep::read_cross $dir 2.0 {0.90} {1.50 1.65 3.30}
} -returnCodes error -match glob -result {sweep reader: * has 2 cross-domain curves for 3 drains}

# A PMOS cross-domain curve on the sweep's gate step: row i at gate -i * 5 mV carries -i uA,
# from the gate FIRST on; the rows of 0.90 and 1.20 V are 180 and 240 when it starts at 0
proc stepped_cross {dir first} {
    set lines [list " v-sweep  v(drain)  i(vd)"]
    for {set i $first} {$i <= 260} {incr i} {
        lappend lines [format " %.10e  %.10e  %.10e" [expr {-$i * 0.005}] -1.5 [expr {-$i * 1e-6}]]
    }
    write_text [file join $dir cross.txt] [join $lines \n]\n
}

test sweep-6.5 {a curve on the gate step gives the row of each supply, from gate 0 or from a later start} -body {
    lmap first {0 1 7} {
        set dir [scratch sweep-cross-step-$first]
        stepped_cross $dir $first
        # 180 uA on W = 2 um is 90 uA/um at 0.90 V; 240 uA is 120 uA/um at 1.20 V
        lmap record [olpadpath::sweep::read_cross $dir 2.0 {0.90 1.20} {1.50}] {
            format %.3f [dict get $record id_ua_um]
        }
    }
} -result {{90.000 120.000} {90.000 120.000} {90.000 120.000}}

test sweep-6.6 {a curve on the gate step that stops below a supply fails} -body {
    set dir [scratch sweep-cross-short]
    stepped_cross $dir 0
    olpadpath::sweep::read_cross $dir 2.0 {0.90 1.35} {1.50}
} -returnCodes error -match glob -result {sweep reader: the cross-domain curve for 1.50 V in * has no point at gate 1.35 V}

# A curve on the core-drain step: gates 0 to 1.20 V by 0.05 V, -k uA at the k-th row
proc core_curve {drain} {
    set lines [list " v-sweep  v(drain)  i(vd)"]
    for {set k 0} {$k <= 24} {incr k} {
        lappend lines [format " %.10e  %.10e  %.10e" [expr {$k * 0.05}] $drain [expr {-$k * 1e-6}]]
    }
    return $lines
}

test sweep-6.7 {core drains and added gates follow the rows of the I/O drains at the grid supplies, which stand as before} -body {
    set dir [scratch sweep-cross-core]
    stepped_cross $dir 0
    set text [read_text [file join $dir cross.txt]]
    write_text [file join $dir cross.txt] "$text[join [core_curve 0.45] \n]\n"
    lmap record [olpadpath::sweep::read_cross $dir 2.0 {0.90 1.20} {1.50} {0.45} {0.30 0.95}] {
        list [dict get $record vgs_v] [dict get $record vds_v] [format %.3f [dict get $record id_ua_um]]
    }
} -result {{0.90 1.50 90.000} {1.20 1.50 120.000} {0.30 1.50 30.000} {0.95 1.50 95.000} {0.30 0.45 3.000} {0.90 0.45 9.000} {0.95 0.45 9.500} {1.20 0.45 12.000}}

test sweep-6.8 {a core-drain curve that stops below an added gate fails} -body {
    set dir [scratch sweep-cross-core-short]
    write_text [file join $dir cross.txt] "[join [core_curve 0.45] \n]\n"
    olpadpath::sweep::read_cross $dir 1.0 {0.90} {} {0.45} {1.25}
} -returnCodes error -match glob -result {sweep reader: the cross-domain curve for 0.45 V in * has no point at gate 1.25 V}

test sweep-6.9 {each class's deck sweeps its core drains on their own gate step after the I/O drains} -body {
    set kit [olpadpath::kit::resolve ihp-sg13g2]
    lmap device {sg13_lv_nmos sg13_hv_pmos} {
        set job [lindex [olpadpath::sweep::plan $kit $device tt 0.45 "" 25 [scratch sweep-plan-core]] 0]
        list [regexp -all -line {^foreach vds (.*)$} [dict get $job deck]] \
            [lmap {all drains} [regexp -all -inline -line {^foreach vds (.*)$} [dict get $job deck]] {set drains}] \
            [regexp -all -line {let vstep = -?1 \* 0\.05$} [dict get $job deck]] [dict get $job outputs]
    }
} -result {{1 {{0.45 0.60 0.75 0.90 1.05 1.20 1.35 1.50 1.65}} 1 {curves.txt cross.txt}} {2 {{1.50 1.65 1.80 3.00 3.30 3.60} {0.45 0.60 0.75 0.90}} 1 {curves.txt cross.txt}}}

test sweep-5.1 {length_plan nominal+adjacent for lv} -body {
    olpadpath::sweep::length_plan lv nominal+adjacent
} -result {{0.13 0.15 0.17} {0.14 0.16}}

test sweep-5.2 {length_plan with a given list fits all of it} -body {
    olpadpath::sweep::length_plan lv {0.13 0.20}
} -result {{0.13 0.20} {}}

test sweep-4.10 {the default grids print per class, the I/O supplies of hv named as such} -body {
    olpadpath::sweep::grid_lines [olpadpath::sweep::supply_grid ""] {lv hv}
} -result {{lv grid 0.60 0.75 0.90 1.05 1.20 1.35 1.50 1.65 V} {hv grid 0.90 1.20 1.30 1.50 1.65 1.80 2.10 2.40 2.70 V plus the I/O supplies 3.00 3.30 3.60 V}}

test sweep-4.11 {the I/O supplies that join a given hv grid are named, and only classes swept print} -body {
    set grid [olpadpath::sweep::supply_grid {hv {1.0 1.8}}]
    list [olpadpath::sweep::grid_lines $grid {hv}] [llength [olpadpath::sweep::grid_lines $grid {lv}]]
} -result {{{hv grid 1.000 1.800 V plus the I/O supplies 3.000 3.300 3.600 V}} 1}

# EXTRAPOLATED TEMPERATURES

proc marks {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return [lsearch -all -inline -glob $lines {# extrapolated*}]
}

test sweep-7.1 {a device table at -41 or 126 C is marked as extrapolated, at -40 or 125 C it is not} -body {
    set dir [scratch sweep-marks]
    lmap temp {-41 -40 125 126} {
        set path [file join $dir $temp.csv]
        olpadpath::sweep::write_table $path sg13_lv_nmos tt [list [table_row 0.13 fit $temp 1.2 550 420 150 0.325]]
        marks $path
    }
} -result {{{# extrapolated: -41 C is outside the -40 to 125 C of the shipped corners}} {} {} {{# extrapolated: 126 C is outside the -40 to 125 C of the shipped corners}}}

test sweep-7.2 {a table with temperatures past both ends names each once and reads back whole} -body {
    set rows {}
    foreach temp {126 -41 25 126} {
        lappend rows [table_row 0.13 fit $temp 1.2 550 420 150 0.325]
    }
    set path [file join [scratch sweep-marks-both] tt sg13_lv_nmos.csv]
    olpadpath::sweep::write_table $path sg13_lv_nmos tt $rows
    list [marks $path] [lmap row [olpadpath::sweep::read_table $path] {dict get $row temp_c}]
} -result {{{# extrapolated: -41 C and 126 C are outside the -40 to 125 C of the shipped corners}} {126 -41 25 126}}

test sweep-7.3 {a cross-domain table past the range is marked} -body {
    set path [file join [scratch sweep-marks-cross] cross.csv]
    olpadpath::sweep::write_cross $path sg13_hv_nmos tt [list [dict create device sg13_hv_nmos corner tt \
        length_um 0.45 length_role fit temp_c 150 vgs_v 1.2 vds_v 3.3 id_ua_um 35.0]]
    marks $path
} -result {{# extrapolated: 150 C is outside the -40 to 125 C of the shipped corners}}

# ONE SMALL RUN

test sweep-8.1 {a small sweep at 150 C prints its grids and the mark first, marks its tables and ends with what it wrote} -body {
    set out [scratch sweep-small]
    olpadpath::sweep::run [dict create -kit ihp-sg13g2 -devices {sg13_lv_nmos sg13_hv_nmos} -corner tt \
        -lengths 0.45 -vdd "" -temp 150 -workers 2 -out $out -cache [file join $out cache] -benchmark ""]
    list [marks [file join $out tt sg13_lv_nmos.csv]] [marks [file join $out tt sg13_hv_nmos.cross.csv]] \
        [llength [olpadpath::sweep::read_table [file join $out tt sg13_hv_nmos.csv]]]
} -match glob -output {*sweep: hv grid 0.90 1.20 1.30 1.50 1.65 1.80 2.10 2.40 2.70 V plus the I/O supplies 3.00 3.30 3.60 V
sweep: lv grid 0.60 0.75 0.90 1.05 1.20 1.35 1.50 1.65 V
sweep: extrapolated: 150 C is outside the -40 to 125 C of the shipped corners
sweep: 2 jobs on 2 workers
*sweep: wrote 2 device tables and 2 cross-domain tables in */sweep-small in * s
} -result {{{# extrapolated: 150 C*}} {{# extrapolated: 150 C*}} 12}

test sweep-8.2 {a garbled or missing temperature fails before any run} -body {
    lmap temps {{25 1O0} {} {25 nan}} {
        catch {olpadpath::sweep::run [dict create -kit ihp-sg13g2 -devices sg13_lv_nmos -corner tt -lengths 0.13 \
            -vdd "" -temp $temps -workers 1 -out [scratch sweep-garbled] -cache "" -benchmark ""]} message
        list $message [glob -nocomplain -directory [file join $::scratchRoot sweep-garbled] *]
    }
} -output {*} -match glob -result {{{sweep: temperature '1O0' is not a number} {}} {{sweep: -temp gives no temperature} {}} {{sweep: temperature 'nan' is not a number} {}}}

# A FAILED RUN

# A sweep with the pool and the run readers replaced by stubs: every run gives the figures of one
# point times ::sweepScale, and one cross-domain current per drain, and the runs of the device in
# ::sweepRefused are refused. Returns {code message}.
proc sweep_stubbed {options} {
    rename olpadpath::pool::run pool_run_saved
    rename olpadpath::sweep::read_run read_run_saved
    rename olpadpath::sweep::read_cross read_cross_saved
    proc olpadpath::sweep::read_cross {dir width supplies drains {coreDrains {}} {gates {}}} {
        lmap vds [concat $drains $coreDrains] {
            dict create vgs_v 1.20 vds_v $vds id_ua_um [expr {100.0 * $::sweepScale}]
        }
    }
    proc olpadpath::pool::run {jobs args} {
        # the benchmark divides by the wall time, which must not round to 0 ms
        after 5
        foreach job $jobs {
            {*}[dict get $args -done] $job
        }
    }
    proc olpadpath::sweep::read_run {dir width length supplies} {
        if {[string match *$::sweepRefused* [file tail $dir]]} {
            error "sweep reader: garbled idlow '1O0' at supply 0.600 in [file join $dir ngspice.log]"
        }
        lmap vdd $supplies {
            dict create vdd_v $vdd idsat_ua_um [expr {500.0 * $::sweepScale}] idhigh_ua_um [expr {400.0 * $::sweepScale}] \
                idlow_ua_um [expr {150.0 * $::sweepScale}] ideff_ua_um [expr {275.0 * $::sweepScale}] vtsat_v 0.35
        }
    }
    try {
        set code [catch {olpadpath::sweep::run $options} message]
    } finally {
        rename olpadpath::pool::run {}
        rename olpadpath::sweep::read_run {}
        rename olpadpath::sweep::read_cross {}
        rename pool_run_saved olpadpath::pool::run
        rename read_run_saved olpadpath::sweep::read_run
        rename read_cross_saved olpadpath::sweep::read_cross
    }
    return [list $code $message]
}

proc sweep_outputs {dir} {
    lmap name {tt/sg13_lv_nmos.csv tt/sg13_lv_pmos.csv tt/sg13_lv_nmos.cross.csv tt/sg13_lv_pmos.cross.csv benchmark.txt} {
        read_text [file join $dir $name]
    }
}

test sweep-9.1 {a run whose second device is refused by the reader writes no table and no benchmark, and the last good ones stay} -body {
    set dir [scratch sweep-refused]
    set options [dict create -kit ihp-sg13g2 -devices {sg13_lv_nmos sg13_lv_pmos} -corner tt -lengths 0.13 -vdd "" \
        -temp 25 -workers 1 -out $dir -cache "" -benchmark [file join $dir benchmark.txt]]
    set ::sweepScale 1.0
    set ::sweepRefused none
    set good [sweep_stubbed $options]
    set before [sweep_outputs $dir]
    set ::sweepScale 2.0
    set ::sweepRefused sg13_lv_pmos
    lassign [sweep_stubbed $options] code message
    list [lindex $good 0] [llength [olpadpath::sweep::read_table [file join $dir tt sg13_lv_nmos.csv]]] \
        $code [string match "sweep reader: garbled idlow *" $message] [expr {[sweep_outputs $dir] eq $before}] [leftovers $dir]
} -output {*} -match glob -result {0 8 1 1 1 {}}

test sweep-9.2 {a benchmark that cannot be written after the tables are made leaves every table as it was} -body {
    set dir [scratch sweep-no-benchmark]
    set options [dict create -kit ihp-sg13g2 -devices {sg13_lv_nmos sg13_lv_pmos} -corner tt -lengths 0.13 -vdd "" \
        -temp 25 -workers 1 -out $dir -cache "" -benchmark [file join $dir benchmark.txt]]
    set ::sweepScale 1.0
    set ::sweepRefused none
    sweep_stubbed $options
    set before [sweep_outputs $dir]
    write_text [file join $dir blocked] "a file where a folder must stand"
    set ::sweepScale 2.0
    lassign [sweep_stubbed [dict replace $options -benchmark [file join $dir blocked benchmark.txt]]] code
    list $code [expr {[sweep_outputs $dir] eq $before}] [leftovers $dir]
} -output {*} -match glob -result {1 1 {}}

# THE CI SAMPLE, WHOLE

# Digests of the CI sample's tables, from the committed list
proc sample_digests {} {
    set digests {}
    foreach line [split [string trim [read_text [file join $::casesDir sweep_tt_tables.sha256]]] \n] {
        if {[string match "#*" $line]} {
            continue
        }
        if {![regexp {^([0-9a-f]{64})  (\S+)$} $line -> digest name]} {
            error "sweep_tt_tables.sha256 has a garbled line '$line'"
        }
        dict set digests $name $digest
    }
    return $digests
}

proc table_digests {dir} {
    set digests {}
    foreach path [lsort [glob -directory $dir *.csv]] {
        dict set digests [file tail $path] [lindex [exec sha256sum $path] 0]
    }
    return $digests
}

test sweep-7.1 {the CI sample's tables are byte for byte the committed ones, from fresh runs and from the cache} -body {
    set out [scratch sweep-sample]
    set options [list sweep -corner tt -out [file join $out devices] -cache [file join $out cache] -workers [olpadpath::pool::cores]]
    olpadpath::main $options
    set fresh [table_digests [file join $out devices tt]]
    file delete -force [file join $out devices]
    olpadpath::main $options
    set cached [table_digests [file join $out devices tt]]
    set want [sample_digests]
    list [dict size $want] [expr {$fresh eq $want}] [expr {$cached eq $want}]
} -match glob -errorOutput {*sweep: 54 of 54 runs from the cache*} -result {8 1 1}

cleanupTests
