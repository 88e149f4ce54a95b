source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [olpadpath::kit::resolve ihp-sg13g2]

# Synthetic table whose corners all differ: delay = g(Vdd) h(T), with g convex in Vdd
# {2.0 1.6 1.4 1.3 1.25} ns at 1.05 to 1.65 V and h = 1 + 0.002 (T - 25) + 1e-5 (T - 25)^2.
# The monotone cubic scales with a positive factor and the quadratic is exact on h, so the
# hand values below are g's Hermite value times h. io30_out rise is twice out16 rise.
proc synthetic_rows {} {
    set rows {}
    foreach {path scale} {out16 1.0 io30_out 2.0} {
        foreach vdd {1.05 1.20 1.35 1.50 1.65} g {2.0 1.6 1.4 1.3 1.25} {
            foreach temp {-40 25 125} {
                set h [expr {1 + 0.002 * ($temp - 25) + 1e-5 * ($temp - 25) ** 2}]
                lappend rows [dict create path $path edge rise instance ${path}_pad cell sg13g2_IOPadOut16mA \
                    from_pin c2p to_pin pad in_edge rise out_edge rise vdd_v $vdd temp_c $temp \
                    delay_ns [format %.9f [expr {$scale * $g * $h}]] stop short stamp [string repeat 5a 32]]
            }
        }
    }
    return $rows
}

# Synthetic table on file, changed by a map over its text
proc table_file {name {map {}}} {
    set path [file join [scratch padtable-$name] table.csv]
    olpadpath::padtable::write $path [synthetic_rows] {"bin/olpadpath padtable -corner typ: synthetic table"}
    write_text $path [string map $map [read_text $path]]
    return $path
}

# INTERPOLATION

test padtable-1.1 {off the grid in both axes: 1.275 V between 1.20 and 1.35, -7.5 C between -40 and 25} -body {
    # g: tangents -2.0 and -1.0 ns/V at 1.20 and 1.35 V, so at the mid-point
    # 0.5 x 1.6 + 0.125 x 0.15 x -2.0 + 0.5 x 1.4 - 0.125 x 0.15 x -1.0 = 1.48125;
    # h(-7.5) = 1 - 0.065 + 0.0105625 = 0.9455625
    format %.9f [olpadpath::padtable::delay [synthetic_rows] out16 rise 1.275 -7.5]
} -result [format %.9f [expr {1.48125 * 0.9455625}]]

test padtable-1.2 {in the last interval of both axes: 1.575 V and 75 C} -body {
    # g: tangents -0.5 and -1/3 ns/V at 1.50 and 1.65 V, so
    # 0.5 x 1.3 + 0.125 x 0.15 x -0.5 + 0.5 x 1.25 - 0.125 x 0.15 x -1/3 = 1.271875; h(75) = 1.125
    format %.9f [olpadpath::padtable::delay [synthetic_rows] out16 rise 1.575 75]
} -result [format %.9f [expr {1.271875 * 1.125}]]

test padtable-1.3 {the path and edge select their own rows} -body {
    format %.9f [olpadpath::padtable::delay [synthetic_rows] io30_out rise 1.575 75]
} -result [format %.9f [expr {2 * 1.271875 * 1.125}]]

test padtable-1.4 {a temperature past 125 C is extrapolated on the quadratic, and the grid names the range} -body {
    # h(150) = 1 + 0.25 + 0.15625
    list [format %.9f [olpadpath::padtable::delay [synthetic_rows] out16 rise 1.50 150]] \
        [olpadpath::padtable::grid [synthetic_rows]]
} -result [list [format %.9f [expr {1.3 * 1.40625}]] {vdd {1.05 1.2 1.35 1.5 1.65} temp {-40 25 125}}]

test padtable-1.5 {the ratio at either base is exactly 1, and off the base it is the quotient of the hand values} -body {
    set rows [synthetic_rows]
    list [olpadpath::padtable::ratio $rows out16 rise 1.20 25 1.20 25] \
        [olpadpath::padtable::ratio $rows out16 rise 1.50 25 1.50 25] \
        [format %.9f [olpadpath::padtable::ratio $rows out16 rise 1.275 -7.5 1.20 25]]
} -result [list 1.0 1.0 [format %.9f [expr {1.48125 * 0.9455625 / 1.6}]]]

test padtable-1.6 {1.05 and 1.65 V give the table values at the ends of the grid} -body {
    lmap vdd {1.05 1.65} {format %.9f [olpadpath::padtable::delay [synthetic_rows] out16 rise $vdd 25]}
} -result {2.000000000 1.250000000}

# REFUSALS

test padtable-2.1 {a supply just past either end of the grid is refused} -body {
    lmap vdd {1.0499 1.6501} {
        catch {olpadpath::padtable::delay [synthetic_rows] out16 rise $vdd 25} message
        set message
    }
} -result {{padtable: core supply 1.0499 V is outside the table's 1.05 to 1.65 V} {padtable: core supply 1.6501 V is outside the table's 1.05 to 1.65 V}}

test padtable-2.2 {a zero or negative pad stage delay fails, wherever it stands on the grid} -body {
    lmap {index value} {0 0.000000 29 -0.036000} {
        set rows [synthetic_rows]
        set row [lindex $rows $index]
        dict set row delay_ns $value
        lset rows $index $row
        catch {olpadpath::padtable::delay $rows [dict get $row path] rise 1.3 25} message
        set message
    }
} -result {{padtable: the pad stage of out16 rise is 0.000000 ns at 1.05 V, -40 C; a ratio needs a positive delay} {padtable: the pad stage of io30_out rise is -0.036000 ns at 1.65 V, 125 C; a ratio needs a positive delay}}

test padtable-2.3 {a path or edge that the table lacks fails} -body {
    lmap {path edge} {out16 fall in rise} {
        catch {olpadpath::padtable::delay [synthetic_rows] $path $edge 1.3 25} message
        set message
    }
} -result {{padtable: the table has no pad stage of out16 fall} {padtable: the table has no pad stage of in rise}}

test padtable-2.4 {a garbled or missing supply or temperature fails} -body {
    lmap {vdd temp} {1.3x 25 "" 25 1.3 nan 1.3 ""} {
        catch {olpadpath::padtable::delay [synthetic_rows] out16 rise $vdd $temp} message
        set message
    }
} -result {{padtable: supply '1.3x' is not a number} {padtable: supply '' is not a number} {padtable: temperature 'nan' is not a number} {padtable: temperature '' is not a number}}

# READER

test padtable-3.1 {a written table reads back row for row} -body {
    set rows [olpadpath::padtable::read [table_file roundtrip]]
    list [llength $rows] [expr {$rows eq [synthetic_rows]}]
} -result {30 1}

test padtable-3.2 {a missing file fails} -body {
    olpadpath::padtable::read [file join [scratch padtable-missing] typ.csv]
} -returnCodes error -match glob -result {padtable: table */typ.csv does not exist; run padtable first}

test padtable-3.3 {a file of another command, or a wrong column line, fails} -body {
    list [catch {olpadpath::padtable::read [table_file first {"# generated by bin/olpadpath padtable" "# generated by bin/olpadpath direct"}]} message] $message \
        [catch {olpadpath::padtable::read [table_file header {,delay_ns ,delay_ps}]} message] $message
} -match glob -result {1 {padtable: * is not a pad stage table; its first line is '# generated by bin/olpadpath direct -corner typ: synthetic table'} 1 {padtable: * has the header 'path,edge,instance,cell,from_pin,to_pin,in_edge,out_edge,vdd_v,temp_c,delay_ps,stop,stamp' where 'path,edge,instance,cell,from_pin,to_pin,in_edge,out_edge,vdd_v,temp_c,delay_ns,stop,stamp' is expected}}

test padtable-3.4 {a garbled, non-finite or missing number, a short row, or an unknown edge fails} -body {
    lmap map {{,1.600000000 ,1.6O0000000} {,1.600000000 ,nan} {,1.600000000 ,inf} {,1.600000000 ,} {,1.35, ,1.3x,} {,125, ,}
            {out16,rise, out16,rize,}} {
        catch {olpadpath::padtable::read [table_file garbled $map]} message
        regsub {^padtable: \S+ } $message {padtable: TABLE }
    }
} -result {{padtable: TABLE has delay_ns '1.6O0000000' for out16 rise, not a finite number} {padtable: TABLE has delay_ns 'nan' for out16 rise, not a finite number} {padtable: TABLE has delay_ns 'inf' for out16 rise, not a finite number} {padtable: TABLE has delay_ns '' for out16 rise, not a finite number} {padtable: TABLE has vdd_v '1.3x' for out16 rise, not a finite number} {padtable: TABLE has a garbled row 'out16,rise,out16_pad,sg13g2_IOPadOut16mA,c2p,pad,rise,rise,1.05,2.600000000,short,5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a'} {padtable: TABLE has edge 'rize' for out16, not rise or fall}}

test padtable-3.5 {a table with a missing grid point fails, for the first path and the last} -body {
    set path [table_file incomplete]
    set lines [split [string trim [read_text $path]] \n]
    set messages {}
    foreach index {2 end} {
        write_text $path [join [lreplace $lines $index $index] \n]
        catch {olpadpath::padtable::read $path} message
        lappend messages [regsub {^padtable: \S+ } $message {padtable: TABLE }]
    }
    set messages
} -result {{padtable: TABLE lacks out16 rise at 1.05 V, -40 C} {padtable: TABLE lacks io30_out rise at 1.65 V, 125 C}}

test padtable-3.6 {a point held twice, or two pad stages on one path and edge, fails} -body {
    set path [table_file twice]
    set lines [split [string trim [read_text $path]] \n]
    write_text $path [join [linsert $lines 3 [lindex $lines 2]] \n]
    catch {olpadpath::padtable::read $path} twice
    write_text $path [join [lreplace $lines 2 2 [string map {out16_pad out16_other} [lindex $lines 2]]] \n]
    catch {olpadpath::padtable::read $path} instances
    lmap message [list $twice $instances] {regsub {^padtable: \S+ } $message {padtable: TABLE }}
} -result {{padtable: TABLE holds out16 rise at 1.05 V, -40 C twice} {padtable: TABLE holds 2 pad stages for out16 rise (out16_other, out16_pad); one is expected}}

test padtable-3.7 {a table of two temperatures, or with no row, fails} -body {
    set path [table_file short]
    set lines [split [string trim [read_text $path]] \n]
    write_text $path [join [lsearch -all -inline -not -regexp $lines {,125,}] \n]
    catch {olpadpath::padtable::read $path} temperatures
    write_text $path [join [lrange $lines 0 1] \n]
    catch {olpadpath::padtable::read $path} empty
    lmap message [list $temperatures $empty] {regsub {^padtable: \S+ } $message {padtable: TABLE }}
} -result {{padtable: TABLE has supplies 1.05 1.2 1.35 1.5 1.65 V and temperatures -40 25 C; it needs two or more supplies and three temperatures} {padtable: TABLE holds no pad stage}}

# GRID OF A BUILD

test padtable-4.1 {the default grid of each process holds its shipped corners, and its base is the corner of lowest supply} -body {
    set defaults {}
    foreach {name default text} [dict get $olpadpath::commands padtable options] {
        dict set defaults $name $default
    }
    lmap process {typ slow fast} {
        set corners [olpadpath::paths::corners_of $kit $process]
        set vdds [olpadpath::padtable::default_supplies $corners]
        olpadpath::padtable::check_grid $corners $vdds [dict get $defaults -temp]
        list $process [olpadpath::padtable::default_base $corners] $vdds
    }
} -result {{typ typ_1p20V_25C {1.05 1.08 1.12 1.16 1.20 1.35 1.50 1.65}} {slow slow_1p08V_125C {1.05 1.08 1.12 1.16 1.20 1.35 1.50 1.65}} {fast fast_1p32V_m40C {1.05 1.08 1.12 1.16 1.20 1.32 1.35 1.50 1.65}}}

test padtable-4.1.1 {the default base is the lower supply with the corners in either order, and a process with no corner fails} -body {
    set a [dict create vdd 1.35 temp 125]
    set b [dict create vdd 1.08 temp 125]
    list [olpadpath::padtable::default_base [dict create A $a B $b]] [olpadpath::padtable::default_base [dict create B $b A $a]] \
        [olpadpath::padtable::default_supplies [dict create A [dict create vdd 1.7 temp 0] B [dict create vdd 1.2 temp 0]]] \
        [catch {olpadpath::padtable::default_base {}} message] $message
} -result {B B {1.05 1.08 1.12 1.16 1.20 1.35 1.50 1.65 1.70} 1 {padtable: the process has no shipped corner}}

test padtable-4.2 {a grid without 1.50 V, or without 25 C, fails} -body {
    lmap {vdds temps} {{1.05 1.20 1.35 1.65} {-40 25 125} {1.05 1.20 1.35 1.50 1.65} {-40 20 125}} {
        catch {olpadpath::padtable::check_grid [olpadpath::paths::corners_of $kit typ] $vdds $temps} message
        set message
    }
} -result {{padtable: the grid lacks typ_1p50V_25C (1.50 V, 25 C), so a ratio from that base would not be exactly 1} {padtable: the grid lacks typ_1p20V_25C (1.20 V, 25 C), so a ratio from that base would not be exactly 1}}

test padtable-4.3 {a supply just past the lv grid, a garbled value, a repeated supply, or other than three temperatures fails} -body {
    lmap {vdds temps} {{0.59 1.20 1.50} {-40 25 125} {1.20 1.50 1.66} {-40 25 125} {1.20 1.5O} {-40 25 125}
            {1.20 1.50} {-40 nan 125} {1.20 1.20 1.50} {-40 25 125} {1.20 1.50} {-40 25 60 125} {1.20 1.50} {25 125}} {
        catch {olpadpath::padtable::check_grid [olpadpath::paths::corners_of $kit typ] $vdds $temps} message
        set message
    }
} -result {{direct: core supply 0.59 V is outside the lv sweep grid (0.60 to 1.65 V)} {direct: core supply 1.66 V is outside the lv sweep grid (0.60 to 1.65 V)} {padtable: -vdd value '1.5O' is not a number} {padtable: -temp value 'nan' is not a number} {padtable: -vdd needs two or more distinct supplies, got '1.20 1.20 1.50'} {padtable: -temp needs three distinct temperatures for the quadratic in T, got '-40 25 60 125'} {padtable: -temp needs three distinct temperatures for the quadratic in T, got '25 125'}}

test padtable-4.4 {a wrong kit, a corner name for the process, or a base of another process fails} -body {
    lmap {kitName process base} {nokit typ typ_1p20V_25C ihp-sg13g2 typ_1p20V_25C typ_1p20V_25C ihp-sg13g2 fast typ_1p20V_25C} {
        catch {olpadpath::main [list padtable -kit $kitName -corner $process -base $base -paths [scratch padtable-none] -workers 1]} message
        lindex [split $message \n] 0
    }
} -match glob -result {{kit 'nokit' is not supported (supported: ihp-sg13g2)} {padtable: -corner takes a process such as typ, not the corner typ_1p20V_25C} {padtable: typ_1p20V_25C is not a shipped corner of fast (corners: fast_*)}}

# BUILD WITH A STAND-IN POOL

# Path runs of typ_1p20V_25C, made once by OpenSTA
proc base_paths {} {
    global casesDir
    set out [file join $::scratchRoot padtable-paths]
    if {![file isdirectory [file join $out typ_1p20V_25C]]} {
        olpadpath::paths::run [dict create -kit ihp-sg13g2 -netlist [file join $casesDir padslice.v] \
            -sdc [file join $casesDir padslice.sdc] -paths "" -corner typ_1p20V_25C -out $out]
    }
    return $out
}

# The pool replaced by one that writes each run's log: every stage at its STA delay times
# 1.2 V / Vdd times (1 + 0.001 (T - 25)), and a pad input rising at -36 ps, as ngspice gives it
proc stand_in_pool {} {
    set ::poolJobs {}
    rename olpadpath::pool::run ::savedPoolRun
    proc olpadpath::pool::run {jobs args} {
        foreach job $jobs {
            lappend ::poolJobs [dict get $job name]
            # a correlate job runs at its corner, taken here as 1.2 V and 25 C
            set vdd [expr {[dict exists $job vdd] ? [dict get $job vdd] : 1.2}]
            set temp [expr {[dict exists $job temp] ? [dict get $job temp] : 25}]
            set factor [expr {1.2 / $vdd * (1 + 0.001 * ($temp - 25))}]
            set lines {}
            set total 0.0
            foreach stage [dict get $job stages] {
                set delay [expr {[dict get $stage sta_delay_ns] * $factor}]
                if {[olpadpath::correlate::own_line $stage]} {
                    set delay -0.036
                }
                set total [expr {$total + $delay}]
                lappend lines "delay_[dict get $stage stage] = [expr {$delay * 1e-9}]" "slew_[dict get $stage stage] = 5e-11"
            }
            lappend lines "path = [expr {$total * 1e-9}]"
            if {[dict get $job stimulus] ne ""} {
                lappend lines "stimulus_max = [dict get $job stimulus supply_v]" "stimulus_min = 0" \
                    "stimulus_slew = [expr {[dict get [lindex [dict get $job stages] 0] sta_in_slew_ns] * 1e-9}]"
            }
            write_text [file join [dict get $job dir] ngspice.log] [join $lines \n]\n
        }
        return [llength $jobs]
    }
}

proc restore_pool {} {
    rename olpadpath::pool::run {}
    rename ::savedPoolRun olpadpath::pool::run
}

proc build_options {out args} {
    global casesDir
    return [list padtable -paths [base_paths] -sdc [file join $casesDir padslice.sdc] -out $out \
        -cache [file join $out cache] -workers 1 {*}$args]
}

test padtable-5.1 {a build runs every kept path at every grid point in one pool and writes the table it reads} -setup {
    set out [scratch padtable-build]
    stand_in_pool
} -body {
    olpadpath::main [build_options $out -vdd {1.20 1.50} -temp {-40 25 125}]
    set rows [olpadpath::padtable::read [file join $out typ.csv]]
    set lines [split [read_text [file join $out typ.csv]] \n]
    list [llength $::poolJobs] [lindex $::poolJobs 0] [llength $rows] \
        [lsort -unique [lmap row $rows {list [dict get $row path] [dict get $row edge] [dict get $row instance]}]] \
        [format %.6f [olpadpath::padtable::ratio $rows out16 rise 1.50 25 1.20 25]] [lrange $lines 0 2]
} -cleanup {
    restore_pool
} -match glob -output {*padtable: wrote */typ.csv in * s*} -result {36 in_rise/tt_1.20V_-40C 36 {{in rise in_pad} {io30_in rise io30i_pad} {io30_out fall io30o_pad} {io30_out rise io30o_pad} {out16 fall out16_pad} {out16 rise out16_pad}} 0.800000 {{# generated by bin/olpadpath padtable -corner typ -base typ_1p20V_25C -out *: pad stages of the typ_1p20V_25C path decks in ngspice at 1.20 1.50 V and -40 25 125 C} {# each row's stamp covers its deck, *} {# path runs not run: in_fall, io30_in_fall}}}

test padtable-5.2 {a kept run whose pad stage delay is not positive fails the build, and no table is written} -setup {
    set out [scratch padtable-negative]
    stand_in_pool
} -body {
    catch {olpadpath::main [build_options $out -vdd {1.20 1.50} -skip {}]} message
    list $message [file exists [file join $out typ.csv]]
} -cleanup {
    restore_pool
} -result {{padtable: the pad stage of in_fall/tt_1.20V_-40C (in_pad pad->p2c) is -36.0 ps at 1.20 V, -40 C; a ratio needs a positive delay, so that run must stand on the pending list as a miss and be named in -skip} 0}

test padtable-5.3 {a failed run fails the build, and no table is written} -setup {
    set out [scratch padtable-failed]
    rename olpadpath::pool::run ::savedPoolRun
    proc olpadpath::pool::run {jobs args} {
        error "padtable: 1 of [llength $jobs] runs failed"
    }
} -body {
    catch {olpadpath::main [build_options $out -vdd {1.20 1.50}]} message
    list $message [file exists [file join $out typ.csv]]
} -cleanup {
    restore_pool
} -result {{padtable: 1 of 36 runs failed} 0}

test padtable-5.4 {a skipped run that the base lacks fails before any run} -setup {
    set out [scratch padtable-skip]
    stand_in_pool
} -body {
    set pending [file join $out pending]
    set channel [open $pending w]
    puts $channel "paths:in/fall      listed\npaths:in16/fall    listed"
    close $channel
    catch {olpadpath::main [build_options $out -vdd {1.20 1.50} -skip {in_fall in16_fall} -pending $pending]} message
    list [llength $::poolJobs] $message
} -cleanup {
    restore_pool
} -match glob -result {0 {direct: skipped path run 'in16_fall' is not in */typ_1p20V_25C (runs: in_fall, in_rise, io30_in_fall, io30_in_rise, io30_out_fall, io30_out_rise, out16_fall, out16_rise)}}

test padtable-5.5 {a skipped run that the pending list does not hold, or a garbled name, fails before any run} -setup {
    set out [scratch padtable-skip-unlisted]
    stand_in_pool
} -body {
    set pending [file join $out pending]
    set channel [open $pending w]
    puts $channel "paths:in/fall      listed"
    close $channel
    set result {}
    foreach skip {{in_fall out16_rise} {in_fall in-fall}} {
        catch {olpadpath::main [build_options $out -vdd {1.20 1.50} -skip $skip -pending $pending]} message
        lappend result $message
    }
    list [llength $::poolJobs] {*}$result
} -cleanup {
    restore_pool
} -match glob -result {0 {padtable: -skip names out16_rise, but * has no row paths:out16/rise} {padtable: -skip names 'in-fall', which is not NAME_rise or NAME_fall}}

test padtable-5.6 {by default the runs caught by their arc at the base are skipped, and one the pending list lacks fails before any run} -setup {
    set out [scratch padtable-arc]
    stand_in_pool
} -body {
    set pending [file join $out pending]
    write_text $pending "paths:in/fall      listed\n"
    catch {olpadpath::main [build_options $out -vdd {1.20 1.50} -pending $pending]} message
    list [llength $::poolJobs] $message
} -cleanup {
    restore_pool
} -match glob -result {0 {padtable: io30_in_fall is caught by its arc (io30i_pad sg13g2_IOPadInOut30mA pad->p2c on a rising pad edge: the kit's cell_rise table is flat in input transition (0.007 % over its index)), so */pending must hold paths:io30_in/fall with its measured error before -skip leaves it out}}

test padtable-5.7 {correlate that fails at its second corner writes no report and no k.csv of the first, and keeps the last good ones} -setup {
    set out [scratch padtable-correlate-staged]
    stand_in_pool
} -body {
    set paths [base_paths]
    file delete -force [file join $paths typ_1p50V_25C]
    set options [dict create -kit ihp-sg13g2 -corner typ_1p20V_25C -paths $paths -sdc "" -report $out \
        -cache [file join $out cache] -leave_out arc -pending [file join $topDir signoff pending] -workers 1]
    olpadpath::correlate::run $options
    set report [file join $out correlate_typ_1p20V_25C.txt]
    set kPath [file join $paths typ_1p20V_25C k.csv]
    set good [list [read_text $report] [read_text $kPath]]
    write_text $report "last good report\n"
    write_text $kPath "last good k\n"
    file mkdir [file join $paths typ_1p50V_25C out16_rise]
    file copy [file join $paths typ_1p20V_25C out16_rise stages.csv] [file join $paths typ_1p50V_25C out16_rise]
    set code [catch {olpadpath::correlate::run [dict replace $options -corner typ]} message]
    file delete -force [file join $paths typ_1p50V_25C]
    list [regexp {in_fall left out by its arc} [lindex $good 0]] [llength [split [string trim [lindex $good 1]] \n]] \
        $code [regexp {holds no slice.sdc} $message] [llength $::poolJobs] [read_text $report] [read_text $kPath] \
        [glob -nocomplain -directory $out *.new] [glob -nocomplain -directory [file join $paths typ_1p20V_25C] *.new]
} -cleanup {
    restore_pool
} -match glob -output * -result [list 1 8 1 1 16 "last good report\n" "last good k\n" {} {}]

# STAMPS

# Two runs of out16 rise under a root, each a folder with its short deck and a fallback deck, as
# padtable's jobs hold them; the decks include a copy of a kit model file under the root
proc stamp_jobs {root} {
    file mkdir [file join $root models]
    set model [file join $root models diodes.lib]
    if {![file exists $model]} {
        file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models diodes.lib] $model
    }
    set spiceinit [file join $root empty.spiceinit]
    close [open $spiceinit w]
    set jobs {}
    foreach vdd {1.20 1.50} {
        set deck "* out16 rise\n.include $model\nv1 1 0 $vdd\nr1 1 0 1k\n.tran 1p 2n\n.end\n"
        set dir [file join $root build paths out16_rise tt_${vdd}V_25C]
        olpadpath::pool::prepare $dir $deck $spiceinit
        lappend jobs [dict create name out16_rise dir $dir path out16 edge rise vdd $vdd temp 25 \
            fallback [string map {"2n" "4n"} $deck]]
    }
    return $jobs
}

# A committed table of those runs with the stamps of their decks, the second run at the full stop
proc stamp_table {root jobs readers {stops {short full}}} {
    set rows {}
    foreach job $jobs stop $stops {
        if {$stop eq "full"} {
            write_text [file join [dict get $job dir] deck.sp] [dict get $job fallback]
        }
        set stamp [lindex [olpadpath::pool::stamps [list [dict get $job dir]] $readers $root] 0]
        lappend rows [dict create path out16 edge rise instance out16_pad cell sg13g2_IOPadOut16mA from_pin c2p to_pin pad \
            in_edge rise out_edge rise vdd_v [dict get $job vdd] temp_c 25 delay_ns 1.5 stop $stop stamp $stamp]
    }
    set path [file join $root padtable slow.csv]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# generated by bin/olpadpath padtable -corner slow -out padtable: two runs"
    puts $channel [join $olpadpath::padtable::columns ,]
    foreach row $rows {
        puts $channel [join [lmap column $olpadpath::padtable::columns {dict get $row $column}] ,]
    }
    close $channel
    return $path
}

# check_stamps reads the table, whose grid check wants three temperatures, so the runs are
# checked through a table reader that takes one temperature
proc check_two {path jobs readers root} {
    rename olpadpath::padtable::check ::savedCheck
    proc olpadpath::padtable::check {rows source} {return $rows}
    try {
        return [olpadpath::padtable::check_stamps $path $jobs $readers $root]
    } finally {
        rename olpadpath::padtable::check {}
        rename ::savedCheck olpadpath::padtable::check
    }
}

test padtable-6.1 {a committed table holds against the decks written again, at another root too, with the fallback deck where a row says full} -body {
    set readers [list [file join $topDir lib olpadpath padtable.tcl]]
    set root [scratch padtable-stamps-made]
    set table [stamp_table $root [stamp_jobs $root] $readers]
    set clone [scratch padtable-stamps-clone/at/another/path]
    list [check_two $table [stamp_jobs $clone] $readers $clone] \
        [read_text [file join [dict get [lindex [stamp_jobs $clone] 1] dir] deck.sp]]
} -output "padtable: every stamp of */slow.csv holds, 2 runs\n" -match glob -result {2 {*.tran 1p 2n*}}

test padtable-6.2 {one byte of a copied model file, one line of a reader, or a row at the wrong stop makes the table stale, naming it} -body {
    set readers [list [file join $topDir lib olpadpath padtable.tcl]]
    set root [scratch padtable-stamps-stale]
    set table [stamp_table $root [stamp_jobs $root] $readers]
    set clone [scratch padtable-stamps-stale-clone]
    set jobs [stamp_jobs $clone]
    set model [file join $clone models diodes.lib]
    set text [read_text $model]
    write_text $model [string replace $text 100 100 [expr {[string index $text 100] eq "x" ? "y" : "x"}]]
    set byte [catch {check_two $table $jobs $readers $clone} one]
    set other [scratch padtable-stamps-reader]
    set reader [file join $other padtable.tcl]
    file copy [file join $topDir lib olpadpath padtable.tcl] $reader
    write_text $reader [string map {"# FILE" "# TABLE FILE"} [read_text $reader]]
    set line [catch {check_two $table [stamp_jobs $other] [list $reader] $other} two]
    set stopRoot [scratch padtable-stamps-stop]
    set short [stamp_table $stopRoot [stamp_jobs $stopRoot] $readers {short short}]
    set flipped [scratch padtable-stamps-stop-clone]
    set table [file join $flipped padtable slow.csv]
    set jobs [stamp_jobs $flipped]
    file mkdir [file dirname $table]
    write_text $table [string map {",short," ",full,"} [read_text $short]]
    set stop [catch {check_two $table $jobs $readers $flipped} three]
    list $byte $one $line $two $stop $three
} -match glob -result {1 {padtable: */padtable-stamps-stale/padtable/slow.csv is stale: 2 of 2 runs have another stamp than their decks give now (out16_rise at 1.2 V, 25 C, out16_rise at 1.5 V, 25 C), *} 1 {padtable: */slow.csv is stale: 2 of 2 runs *} 1 {padtable: */slow.csv is stale: * runs have another stamp *}}

test padtable-6.3 {a run of the command that the table lacks, or a row of a run it no longer makes, fails} -body {
    set readers [list [file join $topDir lib olpadpath padtable.tcl]]
    set root [scratch padtable-stamps-runs]
    set jobs [stamp_jobs $root]
    set table [stamp_table $root $jobs $readers]
    set lacking [catch {check_two $table [concat $jobs [list [dict replace [lindex $jobs 0] vdd 1.35]]] $readers $root} one]
    set extra [catch {check_two $table [lrange $jobs 0 0] $readers $root} two]
    list $lacking $one $extra $two
} -match glob -result {1 {padtable: */slow.csv lacks out16_rise at 1.35 V, 25 C, which its command runs now; rebuild the table} 1 {padtable: */slow.csv holds out16_rise at 1.5 V, 25 C, which its command no longer runs; rebuild the table}}

test padtable-6.4 {a garbled stop or stamp fails the reader} -body {
    list [catch {olpadpath::padtable::read [table_file stop {,short, ,shrt,}]} one] $one \
        [catch {olpadpath::padtable::read [table_file stamp {5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a5a 5a5a}]} two] $two
} -match glob -result {1 {padtable: * has stop 'shrt' for out16 rise, not short or full} 1 {padtable: * has a garbled stamp for out16 rise at 1.05 V, -40 C}}

cleanupTests
