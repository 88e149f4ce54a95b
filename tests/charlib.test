source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [olpadpath::kit::resolve ihp-sg13g2]
set kitLiberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib]

# CORNERS

test charlib-1.1 {a shipped corner takes its process, supply and temperature from the kit} -body {
    olpadpath::charlib::corner $kit typ_1p20V_25C
} -result {name typ_1p20V_25C process tt vdd 1.20 temp 25}

test charlib-1.2 {unseen corners: tt by default, a named process, and a temperature below zero} -body {
    lmap name {u_1p40V_60C u_ss_1p25V_0C u_1p25V_m20C u_ff_1p65V_125C} {olpadpath::charlib::corner $kit $name}
} -result {{name u_1p40V_60C process tt vdd 1.40 temp 60} {name u_ss_1p25V_0C process ss vdd 1.25 temp 0} {name u_1p25V_m20C process tt vdd 1.25 temp -20} {name u_ff_1p65V_125C process ff vdd 1.65 temp 125}}

test charlib-1.3 {a garbled name fails, as does a shipped-looking name the kit does not ship} -body {
    lmap name {u_1p4V_60 u_xx_1p20V_25C typ_1p30V_25C} {
        list [catch {olpadpath::charlib::corner $kit $name} message] $message
    }
} -match glob -result {{1 {liberty: corner 'u_1p4V_60' is neither a shipped corner (fast_1p32V_m40C, *) nor an unseen one such as u_1p40V_60C or u_ss_1p25V_0C}} {1 {liberty: corner 'u_xx_1p20V_25C' is neither *}} {1 {liberty: corner 'typ_1p30V_25C' is neither *}}}

test charlib-1.4 {a supply outside the sweep grid fails} -body {
    olpadpath::charlib::corner $kit u_0p30V_25C
} -returnCodes error -result {direct: core supply 0.30 V is outside the lv sweep grid (0.60 to 1.65 V)}

test charlib-1.5 {supplies at both ends of the sweep grid are taken, those just past them are not} -body {
    lmap name {u_0p60V_25C u_0p59V_25C u_1p65V_25C u_1p66V_25C} {
        if {[catch {olpadpath::charlib::corner $kit $name} result]} {
            set result
        } else {
            dict get $result vdd
        }
    }
} -result {0.60 {direct: core supply 0.59 V is outside the lv sweep grid (0.60 to 1.65 V)} 1.65 {direct: core supply 1.66 V is outside the lv sweep grid (0.60 to 1.65 V)}}

test charlib-1.6 {a temperature written with a leading zero is read in decimal or the name is refused} -body {
    # each entry is 1 when the name is refused as a corner or gives the decimal temperature
    lmap {name temp} {u_1p40V_m010C -10 u_1p40V_010C 10 u_1p40V_m08C -8} {
        expr {[catch {olpadpath::charlib::corner $kit $name} result] ? [string match {liberty: corner *} $result] : [dict get $result temp] eq $temp}
    }
} -result {1 1 1}

test charlib-1.7 {an unknown kit fails before anything is read} -body {
    olpadpath::charlib::run [dict create -kit nokit -corner typ_1p20V_25C -max_transition 1.0 -cells sg13g2_inv_1]
} -returnCodes error -result {kit 'nokit' is not supported (supported: ihp-sg13g2)}

test charlib-1.8 {-max_transition of 0.1 and 10 ns is taken, 0.0999 and 10.01 ns are not} -body {
    lmap tmax {0.1 10 0.0999 10.01 0} {
        catch {olpadpath::charlib::run [dict create -kit ihp-sg13g2 -corner typ_1p20V_25C -max_transition $tmax -cells {}]} message
        set message
    }
} -result {{liberty: -cells names no cell} {liberty: -cells names no cell} {liberty: -max_transition is '0.0999', but it must be a time in ns from 0.1 to 10, because every transition index runs from the fastest output transition of the cells (about 10 ps at typ_1p20V_25C) up to it, and the floor keeps that span near a decade} {liberty: -max_transition is '10.01', but it must be a time in ns from 0.1 to 10, because every transition index runs from the fastest output transition of the cells (about 10 ps at typ_1p20V_25C) up to it, and the floor keeps that span near a decade} {liberty: -max_transition is '0', but it must be a time in ns from 0.1 to 10, because every transition index runs from the fastest output transition of the cells (about 10 ps at typ_1p20V_25C) up to it, and the floor keeps that span near a decade}}

test charlib-1.9 {a max_transition not above the fastest output transition fails in ps, with the value to give} -body {
    set setting [dict create corner {name typ_1p20V_25C} max_transition 1e-12]
    list [catch {olpadpath::charlib::check_transition_span $setting 16.18e-12} message] $message \
        [olpadpath::charlib::check_transition_span [dict replace $setting max_transition 16.19e-12] 16.18e-12]
} -result {1 {liberty: -max_transition 1 ps is not above the fastest output transition of the cells, 16.18 ps at typ_1p20V_25C, where every transition index starts; give -max_transition of at least 0.1618 ns, ten times that transition, so that the index spans a decade} {}}

# STIMULUS

test charlib-2.1 {a waveform of two ramps, with the unused slots one second apart at the last level} -body {
    olpadpath::charlib::wave_params A {0 {{1e-9 1e-10 1} {2e-9 1e-10 0}}}
} -result {w_A_l0 0 w_A_t1 1e-9 w_A_r1 1e-10 w_A_l1 1 w_A_t2 2e-9 w_A_r2 1e-10 w_A_l2 0 w_A_t3 3.0 w_A_r3 1e-12 w_A_l3 0 w_A_t4 4.0 w_A_r4 1e-12 w_A_l4 0}

test charlib-2.2 {a ramp may start where the one before ends, not 1 ps earlier} -body {
    set touching [olpadpath::charlib::wave_params A {0 {{1e-9 1e-10 1} {1.1e-9 1e-10 0}}}]
    list [dict get $touching w_A_t2] [catch {olpadpath::charlib::wave_params A {0 {{1e-9 1e-10 1} {1.099e-9 1e-10 0}}}} message] $message
} -result {1.1e-9 1 {liberty: the ramps of A overlap or go back in time (1e-9 1e-10 1; 1.099e-9 1e-10 0)}}

test charlib-2.3 {four ramps fill the slots, five are refused} -body {
    set four [olpadpath::charlib::wave_params CLK {0 {{1e-9 1e-11 1} {2e-9 1e-11 0} {3e-9 1e-11 1} {4e-9 1e-11 0}}}]
    list [llength $four] [dict get $four w_CLK_t4] \
        [catch {olpadpath::charlib::wave_params CLK {0 {{1e-9 1e-11 1} {2e-9 1e-11 0} {3e-9 1e-11 1} {4e-9 1e-11 0} {5e-9 1e-11 1}}}} message] $message
} -result {26 4e-9 1 {liberty: the waveform of CLK has 5 ramps, more than 4}}

test charlib-2.4 {a ramp of no length is refused} -body {
    olpadpath::charlib::wave_params A {1 {{1e-9 0 0}}}
} -returnCodes error -result {liberty: the ramps of A overlap or go back in time (1e-9 0 0)}

test charlib-2.5 {the full swing of a ramp is its 20 to 80 percent time over 0.6} -body {
    format %.4g [olpadpath::charlib::span 60e-12]
} -result 1e-10

test charlib-2.6 {the time step is a twentieth of the faster edge, held between 2 and 20 ps} -body {
    # spans of 20, 100, 1000 and 10000 ps, then the last against output edges of 50 and 1 ps
    lmap {slew transition} {12e-12 {} 60e-12 {} 600e-12 {} 6e-9 {} 6e-9 50e-12 6e-9 1e-12} {
        format %.3g [olpadpath::charlib::step $slew $transition]
    }
} -result {2e-12 5e-12 2e-11 2e-11 2.5e-12 2e-12}

# GRIDS

test charlib-3.1 {a geometric axis from the smallest to the largest index, rounded to 4 digits} -body {
    olpadpath::charlib::geometric 10e-12 1e-9 5
} -result {1e-11 3.162e-11 1e-10 3.162e-10 1e-09}

test charlib-3.2 {an axis that is empty, reversed or of one point fails} -body {
    lmap {low high count} {0 1e-9 5 1e-9 1e-11 5 1e-11 1e-9 1} {
        list [catch {olpadpath::charlib::geometric $low $high $count} message] $message
    }
} -result {{1 {liberty: no axis of 5 points from 0 to 1e-9}} {1 {liberty: no axis of 5 points from 1e-9 to 1e-11}} {1 {liberty: no axis of 1 points from 1e-11 to 1e-9}}}

test charlib-3.3 {mid-points of an axis, and an axis split at chosen intervals} -body {
    list [olpadpath::charlib::midpoints {1 2 4 8}] [olpadpath::charlib::split_axis {1 2 4 8} {0 2}] \
        [olpadpath::charlib::split_axis {1 2 4 8} {}]
} -result {{1.5 3 6} {1 1.5 2 4 6 8} {1 2 4 8}}

test charlib-3.4 {the estimate at a cell's centre is the mean of its four corners} -body {
    olpadpath::charlib::centre_estimate {30e-12 34e-12 40e-12 47e-12}
} -result 3.775e-11

test charlib-3.5 {at 100 ps, an estimate 5.01 percent off misses and one 4.99 percent off holds} -body {
    lmap estimate {105.01e-12 104.99e-12 94.99e-12 95.01e-12} {
        lassign [olpadpath::charlib::between_error $estimate 100e-12] pct excess
        list [format %.2f $pct] [expr {$excess > 0}]
    }
} -result {{5.01 1} {4.99 0} {5.01 1} {4.99 0}}

test charlib-3.6 {at 10 ps, 2 ps is allowed: 1.99 ps off holds and 2.01 ps off misses, on both sides} -body {
    lmap estimate {11.99e-12 12.01e-12 8.01e-12 7.99e-12} {
        lassign [olpadpath::charlib::between_error $estimate 10e-12] pct excess ps
        list [format %.2f $ps] [expr {$excess > 0}]
    }
} -result {{1.99 0} {2.01 1} {1.99 0} {2.01 1}}

test charlib-3.7 {three significant digits are rounded down, just below and just above a step} -body {
    lmap value {1.2399e-13 1.2401e-13 1.24e-13 9.999e-14 1.0001e-13 0.5 123456} {olpadpath::charlib::floor3 $value}
} -result {1.23e-13 1.24e-13 1.24e-13 9.99e-14 1e-13 0.5 1.23e+05}

# BETWEEN-POINT CHECK

# Memo of one state on a 3x3 grid: corner delays of 30 + 10 i + 4 j + 3 i j ps, so no two
# corners are equal, the centre delays given in ps by {i j}, centre transitions on the bilinear
# estimate, and centre energies far from any estimate
proc grid_memo {id slews loads centres} {
    set memo {}
    foreach i {0 1 2} slew $slews {
        foreach j {0 1 2} load $loads {
            dict set memo [list $id 0 $slew $load] [dict create Y [dict create \
                cell_rise [expr {(30 + 10 * $i + 4 * $j + 3 * $i * $j) * 1e-12}] \
                rise_transition [expr {(20 + 6 * $i + 5 * $j + 2 * $i * $j) * 1e-12}] rise_energy 1e-15]]
        }
    }
    foreach i {0 1} slew [olpadpath::charlib::midpoints $slews] {
        foreach j {0 1} load [olpadpath::charlib::midpoints $loads] {
            set x [expr {$i + 0.5}]
            set y [expr {$j + 0.5}]
            dict set memo [list $id 0 $slew $load] [dict create Y [dict create \
                cell_rise [expr {[dict get $centres "$i $j"] * 1e-12}] \
                rise_transition [expr {(20 + 6 * $x + 5 * $y + 2 * $x * $y) * 1e-12}] rise_energy 1.0]]
        }
    }
    return $memo
}

set gridJob {id {sg13g2_inv_1 A Y} states {{side {} sense negative_unate}}}
set gridSlews {2e-11 6e-11 1.8e-10}
set gridLoads {1e-15 5e-15 2.5e-14}

test charlib-4.1 {only the centre of the last interval misses: the last slew and load intervals are split} -body {
    # centre estimates 37.75, 43.25, 49.25 and 57.75 ps; the last is run at 50 ps (15.5 percent)
    set memo [grid_memo [dict get $gridJob id] $gridSlews $gridLoads {{0 0} 38.0 {0 1} 43.5 {1 0} 49.5 {1 1} 50.0}]
    set check [olpadpath::charlib::between_check $gridJob $gridSlews $gridLoads $memo]
    set worst [dict get $check worst]
    list [dict get $check slews] [dict get $check loads] [dict get $worst slew] [dict get $worst load] \
        [dict get $worst table] [format %.2f [dict get $worst pct]] [format %.2f [dict get $worst ps]]
} -result {1 1 1.2e-10 1.5e-14 cell_rise 15.50 7.75}

test charlib-4.2 {of two centres that miss, the worst is the larger miss in either place} -body {
    # first 4.75 ps off at the first centre and 7.75 ps at the last; then 10.75 ps and 4.75 ps
    lmap centres {{{0 0} 33.0 {0 1} 43.25 {1 0} 49.25 {1 1} 50.0} {{0 0} 27.0 {0 1} 43.25 {1 0} 49.25 {1 1} 53.0}} {
        set check [olpadpath::charlib::between_check $gridJob $gridSlews $gridLoads [grid_memo [dict get $gridJob id] $gridSlews $gridLoads $centres]]
        list [dict get $check slews] [dict get $check loads] [dict get $check worst slew] [dict get $check worst load] \
            [format %.2f [dict get $check worst ps]]
    }
} -result {{{0 1} {0 1} 1.2e-10 1.5e-14 7.75} {{0 1} {0 1} 4e-11 3e-15 10.75}}

test charlib-4.3 {a grid whose centres all hold splits nothing; energies are not checked} -body {
    set check [olpadpath::charlib::between_check $gridJob $gridSlews $gridLoads \
        [grid_memo [dict get $gridJob id] $gridSlews $gridLoads {{0 0} 37.75 {0 1} 43.25 {1 0} 49.25 {1 1} 57.75}]]
    list [dict get $check slews] [dict get $check loads] [expr {[dict get $check worst excess] <= 0}]
} -result {{} {} 1}

# PASS RULES

set passSetting {vdd 1.2}

test charlib-5.1 {a rising output passes just above half the supply and fails just below} -body {
    lmap vq {0.601 0.599} {olpadpath::charlib::passed $passSetting {expect rise} [dict create vq $vq vend 1.2]}
} -result {1 0}

test charlib-5.2 {a rising output must end within 2 percent of the supply} -body {
    # 2 percent of 1.2 V is 24 mV: the limit is 1.176 V
    lmap vend {1.177 1.175} {olpadpath::charlib::passed $passSetting {expect rise} [dict create vq 1.0 vend $vend]}
} -result {1 0}

test charlib-5.3 {a falling output passes just below half the supply and ends within 2 percent of ground} -body {
    list [olpadpath::charlib::passed $passSetting {expect fall} {vq 0.599 vend 0.0}] \
        [olpadpath::charlib::passed $passSetting {expect fall} {vq 0.601 vend 0.0}] \
        [olpadpath::charlib::passed $passSetting {expect fall} {vq 0.2 vend 0.023}] \
        [olpadpath::charlib::passed $passSetting {expect fall} {vq 0.2 vend 0.025}]
} -result {1 0 1 0}

test charlib-5.4 {a removal passes while the output stays below half; a stored value by the settle limit} -body {
    list [olpadpath::charlib::passed $passSetting {expect low} {qmax 0.599}] \
        [olpadpath::charlib::passed $passSetting {expect low} {qmax 0.601}] \
        [olpadpath::charlib::passed $passSetting {expect stored_high} {vend 1.177}] \
        [olpadpath::charlib::passed $passSetting {expect stored_high} {vend 1.175}] \
        [olpadpath::charlib::passed $passSetting {expect stored_low} {vend 0.023}] \
        [olpadpath::charlib::passed $passSetting {expect stored_low} {vend 0.025}]
} -result {1 0 1 0 1 0}

test charlib-5.5 {an unknown pass rule fails} -body {
    olpadpath::charlib::passed $passSetting {expect high} {vend 1.2}
} -returnCodes error -result {liberty: no pass rule 'high'}

# READING A RUN

proc run_folder {name text} {
    set dir [scratch $name]
    write_text [file join $dir ngspice.log] $text
    return $dir
}

set readPoints {{measures {d1 x s1 x}} {measures {d1 x s1 x}}}

test charlib-6.1 {the measures of each point are read by their prefix, in any letter case} -body {
    set dir [run_folder charlib-read "Circuit: * olpadpath liberty combinational sg13g2_inv_1 at typ_1p20V_25C\n\nP1_D1               =  2.345600e-11 targ=  9.834560e-11 trig=  7.489000e-11\np1_s1 = 3.100000e-11\np2_d1 = 2.500000e-11\np2_s1 = 3.300000e-11\n"]
    olpadpath::charlib::read_points $dir $readPoints
} -result {{d1 2.345600e-11 s1 3.100000e-11} {d1 2.500000e-11 s1 3.300000e-11}}

test charlib-6.2 {a missing measure fails the deck} -body {
    set dir [run_folder charlib-read-missing "p1_d1 = 2.3e-11\np1_s1 = 3.1e-11\np2_d1 = 2.5e-11\n"]
    olpadpath::charlib::read_points $dir $readPoints
} -returnCodes error -result "measure p2_s1 is missing (log [file join $::scratchRoot charlib-read-missing ngspice.log])"

test charlib-6.3 {a measure that is not a number fails the deck} -body {
    set dir [run_folder charlib-read-nan "p1_d1 = nan\np1_s1 = 3.1e-11\np2_d1 = 2.5e-11\np2_s1 = 3.3e-11\n"]
    olpadpath::charlib::read_points $dir $readPoints
} -returnCodes error -result "measure p1_d1 is 'nan', not a number (log [file join $::scratchRoot charlib-read-nan ngspice.log])"

test charlib-6.4 {a folder with no log fails} -body {
    set dir [scratch charlib-read-none]
    olpadpath::charlib::read_points $dir $readPoints
} -returnCodes error -result "no log in [file join $::scratchRoot charlib-read-none]"

# DECKS

set inverterFacts [olpadpath::cellfacts::read $kit sg13g2_inv_1 $kitLiberty]
set deckSetting [dict create corner {name typ_1p20V_25C temp 25} vdd 1.2 models {".lib X mos_tt"} netlist /path \
    facts [dict create sg13g2_inv_1 $inverterFacts]]
set inverterArc [lindex [olpadpath::cellfacts::combinational_arcs $inverterFacts] 0]
set inverterPoint [olpadpath::charlib::arc_point $deckSetting $inverterFacts $inverterArc [lindex [dict get $inverterArc states] 0] 60e-12 5e-15]

test charlib-7.1 {an arc deck holds the ramp source of A and the load c_Y in plain numbers, and sets the point's own values} -body {
    set text [olpadpath::charlib::deck $deckSetting combinational $inverterFacts [list $inverterPoint]]
    list [regexp -inline -line {^vin_A A 0 pwl\(.*$} $text] \
        [regexp -line {^c_Y Y 0 0$} $text] [regexp -all -line {^alter c_Y = 5e-15$} $text] \
        [regexp -all -line {^alter c_Y } $text] [regexp -inline -line {^alter @vin_A\[pwl\] = .*$} $text] \
        [regexp -line {^vvdd vdd_ 0 1\.2$} $text] \
        [regexp -line {^x1 Y A vdd_ vss_ sg13g2_inv_1$} $text] [regexp -line {^\.temp 25$} $text] [regexp -line {^\.lib X mos_tt$} $text]
} -result {{{vin_A A 0 pwl(0 0 1 0 1.000000000001 0 2 0 2.000000000001 0 3 0 3.000000000001 0 4 0 4.000000000001 0)}} 1 1 1 {{alter @vin_A[pwl] = [ 0 0 5e-11 0 1.5e-10 1.2 7.5e-10 1.2 8.5e-10 0 3 0 3.000000000001 0 4 0 4.000000000001 0 ]}} 1 1 1 1}

test charlib-7.2 {an arc deck runs one transient past the point's stop, with every measure named p1_} -body {
    set text [olpadpath::charlib::deck $deckSetting combinational $inverterFacts [list $inverterPoint]]
    set trans [regexp -all -inline -line {^tran (\S+) (\S+) 0 (\S+)$} $text]
    set names [lmap {whole name} [regexp -all -inline -line {^meas tran (\S+) } $text] {set name}]
    list [expr {[llength $trans] / 4}] [expr {[lindex $trans 2] > [dict get $inverterPoint stop]}] \
        [lsort $names] [lsort [lmap name [dict keys [dict get $inverterPoint measures]] {string cat p1_ $name}]]
} -result {1 1 {p1_d1 p1_d2 p1_q1 p1_q2 p1_s1 p1_s2 p1_v1 p1_v2} {p1_d1 p1_d2 p1_q1 p1_q2 p1_s1 p1_s2 p1_v1 p1_v2}}

test charlib-7.3 {an operating point gives op, a let and a print of each measure, and no transient} -body {
    set point [dict create waves {A {0 {}}} loads {Y 0} op 1 measures {i "i(vvdd)"}]
    set text [olpadpath::charlib::deck $deckSetting leakage $inverterFacts [list $point]]
    list [regexp -line {^op$} $text] [regexp -line {^let p1_i = i\(vvdd\)$} $text] [regexp -line {^print p1_i$} $text] \
        [regexp -line {^tran } $text]
} -result {1 1 1 0}

test charlib-7.4 {a point with nodesets has a deck of its own} -body {
    set point [dict create waves {A {0 {}}} loads {Y 0} op 1 measures {i "i(vvdd)"} nodesets {x1.n1 0.6}]
    set alone [olpadpath::charlib::deck $deckSetting leakage $inverterFacts [list $point]]
    list [regexp -line {^\.nodeset v\(x1\.n1\)=0\.6$} $alone] \
        [catch {olpadpath::charlib::deck $deckSetting leakage $inverterFacts [list $point $point]} message] $message
} -result {1 1 {liberty: a point with nodesets shares its deck with other points}}

test charlib-7.5 {a point that leaves an input without a waveform, or drives a pin that is no input, fails} -body {
    set bare [dict create waves {} loads {Y 0} op 1 measures {i "i(vvdd)"}]
    set stray [dict create waves {A {0 {}} Y {0 {}}} loads {Y 0} op 1 measures {i "i(vvdd)"}]
    list [catch {olpadpath::charlib::deck $deckSetting leakage $inverterFacts [list $bare]} one] $one \
        [catch {olpadpath::charlib::deck $deckSetting leakage $inverterFacts [list $stray]} two] $two
} -result {1 {liberty: a point of cell sg13g2_inv_1 gives input A no waveform} 1 {liberty: cell sg13g2_inv_1 has no input Y}}

# Lines of the control section of a deck, and those lines split at each analysis (tran or op)
# into the lines that set each point up
proc deck_points {text} {
    regexp {\n\.control\n(.*)\n\.endc\n} $text -> control
    set points {}
    set lines {}
    foreach line [split $control \n] {
        if {[regexp {^(tran |op$)} $line]} {
            lappend points $lines
            set lines {}
        } elseif {![regexp {^(set |meas |let |print |destroy all$)} $line]} {
            lappend lines $line
        }
    }
    return $points
}

set flopFacts [olpadpath::cellfacts::read $kit sg13g2_dfrbp_1 $kitLiberty]
set flopRoles [olpadpath::cellfacts::flop_roles $flopFacts]

test charlib-7.6 {a deck holds no alterparam, .param or reset, and each point sets every source and every load with alter} -body {
    set points [list [olpadpath::charlib::clock_point $deckSetting $flopFacts $flopRoles 30e-12 3e-15] \
        [olpadpath::charlib::clock_point $deckSetting $flopFacts $flopRoles 400e-12 60e-15]]
    set text [olpadpath::charlib::deck [dict replace $deckSetting facts [dict create sg13g2_dfrbp_1 $flopFacts]] clock $flopFacts $points]
    set setups [deck_points $text]
    list [regexp -all -line {^alterparam } $text] [regexp -all -line {^\.param } $text] [regexp -all -line {^reset$} $text] \
        [regexp -all -line {^(vin_|c_|vvdd).*\{} $text] [llength $setups] \
        [lmap setup $setups {join [lsort [lmap line $setup {lindex [regexp -inline {^alter (\S+) = } $line] 1}]]}] \
        [lmap setup $setups {lsearch -all -inline -not -regexp $setup {^alter }}] \
        [lmap line [lindex $setups 1] {expr {[string match {alter c_*} $line] ? $line : [continue]}}]
} -result {0 0 0 0 2 {{@vin_CLK[pwl] @vin_D[pwl] @vin_RESET_B[pwl] c_Q c_Q_N} {@vin_CLK[pwl] @vin_D[pwl] @vin_RESET_B[pwl] c_Q c_Q_N}} {{} {}} {{alter c_Q = 6e-14} {alter c_Q_N = 6e-14}}}

test charlib-7.7 {a point's PWL values are its waveform's times and levels times the supply, the unused slots one second apart} -body {
    set point [dict create waves {A {1 {{1e-9 2e-11 0}}} B {0 {{5e-11 1e-10 1} {7.5e-10 1.23456789e-10 0}}}} \
        loads {Y 1.23456789e-15} op 1 measures {i "i(vvdd)"}]
    set facts [olpadpath::cellfacts::read $kit sg13g2_nand2_1 $kitLiberty]
    set text [olpadpath::charlib::deck [dict replace $deckSetting vdd 1.65] leakage $facts [list $point]]
    set values {}
    foreach pin {A B} {
        regexp -line "^alter @vin_$pin\\\[pwl\\\] = \\\[ (.*) \\\]$" $text -> list
        lappend values [lmap value $list {format %.13g $value}]
    }
    list {*}$values [regexp -inline -line {^alter c_Y = .*$} $text] [regexp -inline -line {^vin_B B 0 .*$} $text]
} -result {{0 1.65 1e-09 1.65 1.02e-09 0 2 0 2.000000000001 0 3 0 3.000000000001 0 4 0 4.000000000001 0} {0 0 5e-11 0 1.5e-10 1.65 7.5e-10 1.65 8.734568e-10 0 3 0 3.000000000001 0 4 0 4.000000000001 0} {{alter c_Y = 1.234568e-15}} {{vin_B B 0 pwl(0 0 1 0 1.000000000001 0 2 0 2.000000000001 0 3 0 3.000000000001 0 4 0 4.000000000001 0)}}}

test charlib-7.8 {a point that leaves an output without a load, or loads a pin that is no output, fails} -body {
    set bare [dict create waves {A {0 {}}} loads {} op 1 measures {i "i(vvdd)"}]
    set stray [dict create waves {A {0 {}}} loads {Y 0 A 0} op 1 measures {i "i(vvdd)"}]
    list [catch {olpadpath::charlib::deck $deckSetting leakage $inverterFacts [list $bare]} one] $one \
        [catch {olpadpath::charlib::deck $deckSetting leakage $inverterFacts [list $stray]} two] $two
} -result {1 {liberty: a point of cell sg13g2_inv_1 gives output Y no load} 1 {liberty: cell sg13g2_inv_1 has no output A}}

test charlib-7.9 {in ngspice, a point of a two-point inverter deck gives the same figures whether it comes first or second} -body {
    set setting [dict create corner {name typ_1p20V_25C temp 25} vdd 1.20 models [olpadpath::kit::corner_lines $kit tt] \
        netlist [dict get $kit netlists stdcell] facts [dict create sg13g2_inv_1 $inverterFacts]]
    set state [lindex [dict get $inverterArc states] 0]
    # a fast ramp into a light load, and a slow one into a heavy load
    set fast [olpadpath::charlib::arc_point $setting $inverterFacts $inverterArc $state 30e-12 2e-15]
    set slow [olpadpath::charlib::arc_point $setting $inverterFacts $inverterArc $state 400e-12 60e-15]
    set jobs {}
    set texts {}
    foreach order {forward backward} points [list [list $fast $slow] [list $slow $fast]] {
        set dir [scratch charlib-7.9-$order]
        set text [olpadpath::charlib::deck $setting combinational $inverterFacts $points]
        lappend texts $text
        olpadpath::pool::prepare $dir $text [dict get $kit spiceinit]
        lappend jobs [dict create name $order dir $dir outputs {} points $points]
    }
    olpadpath::pool::run $jobs -workers 2 -quiet 1
    lassign [lmap job $jobs {olpadpath::charlib::read_points [dict get $job dir] [dict get $job points]}] forward backward
    list [lmap text $texts {list [regexp -all -line {^reset$} $text] [regexp -all -line {^alter } $text]}] \
        [dict size [lindex $forward 0]] [expr {[lindex $forward 0] eq [lindex $backward 1]}] \
        [expr {[lindex $forward 1] eq [lindex $backward 0]}] [expr {[lindex $forward 0] ne [lindex $forward 1]}]
} -result {{{0 4} {0 4}} 8 1 1 1}

# TABLES OF THE WRITTEN FILE

# An arc of two side states on a 2x2 grid; values are in ps and fJ, which the grouping does not mind
proc two_state_arc {senses} {
    set states [lmap side {{A1 0 A2 0} {A1 0 A2 1}} sense $senses {dict create side $side sense $sense}]
    return [dict create id {sg13g2_a21oi_1 B1 Y} states $states slews {1e-11 1e-10} loads {1e-15 1e-14}]
}

proc two_state_memo {arc first second} {
    set memo {}
    foreach index {0 1} tables [list $first $second] {
        set point 0
        foreach slew [dict get $arc slews] {
            foreach load [dict get $arc loads] {
                set values {}
                dict for {name list} $tables {
                    dict set values $name [lindex $list $point]
                }
                dict set memo [list [dict get $arc id] $index $slew $load] Y $values
                incr point
            }
        }
    }
    return $memo
}

set firstState {cell_rise {100 200 300 400} rise_transition {50 60 70 80} rise_energy {1 2 3 4}
    cell_fall {90 180 270 360} fall_transition {40 50 60 70} fall_energy {5 6 7 8}}
set secondState {cell_rise {104.99 190.5 310 390} rise_transition {51 59 71 79} rise_energy {11 12 13 14}
    cell_fall {89 185 265 370} fall_transition {41 52 58 72} fall_energy {15 16 17 18}}

test charlib-8.1 {states within 5 percent merge into one table holding the slowest state at each point} -body {
    set arc [two_state_arc {negative_unate negative_unate}]
    set groups [olpadpath::libwrite::arc_groups $arc [two_state_memo $arc $firstState $secondState] Y]
    list [llength $groups] [dict get [lindex $groups 0] when] [dict get [lindex $groups 0] sense] [dict get [lindex $groups 0] tables]
} -result {1 {} negative_unate {cell_rise {{104.99 200} {310 400}} rise_transition {{51 60} {71 80}} rise_energy {{11 2} {13 4}} cell_fall {{90 185} {270 370}} fall_transition {{40 52} {60 72}} fall_energy {{5 16} {7 18}}}}

test charlib-8.2 {the slowest state is picked whichever order the states come in} -body {
    set arc [two_state_arc {negative_unate negative_unate}]
    set one [dict get [lindex [olpadpath::libwrite::arc_groups $arc [two_state_memo $arc $firstState $secondState] Y] 0] tables]
    set two [dict get [lindex [olpadpath::libwrite::arc_groups $arc [two_state_memo $arc $secondState $firstState] Y] 0] tables]
    expr {$one eq $two}
} -result 1

test charlib-8.3 {a delay 5.01 percent apart keeps a table for each state under its when} -body {
    set arc [two_state_arc {negative_unate negative_unate}]
    set second $secondState
    dict set second cell_rise {105.01 190.5 310 390}
    set groups [olpadpath::libwrite::arc_groups $arc [two_state_memo $arc $firstState $second] Y]
    lmap group $groups {
        list [dict get $group when] [format %.2f [dict get $group spread]] [dict get $group tables cell_rise]
    }
} -result {{!A1&!A2 5.01 {{100 200} {300 400}}} {!A1&A2 5.01 {{105.01 190.5} {310 390}}}}

test charlib-8.4 {a transition 5.01 percent apart also keeps the states apart} -body {
    set arc [two_state_arc {negative_unate negative_unate}]
    set second $firstState
    dict set second fall_transition {40 50 60 73.507}
    llength [olpadpath::libwrite::arc_groups $arc [two_state_memo $arc $firstState $second] Y]
} -result 2

test charlib-8.5 {states of unlike senses keep their own tables even when equal} -body {
    set arc [two_state_arc {positive_unate negative_unate}]
    lmap group [olpadpath::libwrite::arc_groups $arc [two_state_memo $arc $firstState $firstState] Y] {
        list [dict get $group when] [dict get $group sense]
    }
} -result {{!A1&!A2 positive_unate} {!A1&A2 negative_unate}}

test charlib-8.6 {flat tables become rows of the load count} -body {
    list [olpadpath::libwrite::reshape {cell_rise {1 2 3 4 5 6} rise_transition {7 8 9 10 11 12}} 3] \
        [olpadpath::libwrite::reshape {cell_rise {1 2 3 4 5 6}} 2]
} -result {{cell_rise {{1 2 3} {4 5 6}} rise_transition {{7 8 9} {10 11 12}}} {cell_rise {{1 2} {3 4} {5 6}}}}

test charlib-8.7 {a table group carries its own index and scaled values, one row a line} -body {
    set lines [olpadpath::libwrite::table 8 cell_rise delay_2x3 {0.01 0.1} {0.001 0.002 0.004} {{1e-11 2e-11 3e-11} {4e-11 5e-11 6.123456e-11}} 1e9]
    string map [list "\\\n" <continued>] [join $lines |]
} -result {        cell_rise (delay_2x3) {|          index_1 ("0.01, 0.1");|          index_2 ("0.001, 0.002, 0.004");|          values ("0.01, 0.02, 0.03", <continued>            "0.04, 0.05, 0.061235");|        }}

test charlib-8.8 {a table of one index has no index_2} -body {
    join [olpadpath::libwrite::table 2 rise_constraint pulse_3 {0.01 0.02 0.03} "" {{1e-11 2e-11 3e-11}} 1e9] |
} -result {  rise_constraint (pulse_3) {|    index_1 ("0.01, 0.02, 0.03");|    values ("0.01, 0.02, 0.03");|  }}

# SECOND SIMULATION OF MAX_CAPACITANCE

# The first transition of a cell's table, one attribute of a cell's pin and one of the header,
# read from the committed sample
proc sample_figure {text cell pattern} {
    set start [string first "cell ($cell)" $text]
    set end [string first "\n  cell (" $text [expr {$start + 1}]]
    set body [string range $text $start [expr {$end < 0 ? "end" : $end}]]
    if {$start < 0 || ![regexp $pattern $body -> value]} {
        error "the sample has no '$pattern' in cell $cell"
    }
    return $value
}

test charlib-9.1 {a plain deck of the inverter at the sample's max_capacitance and smallest transition reaches max_transition} -body {
    set text [read_text [file join $topDir liberty olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib]]
    set load [expr {[sample_figure $text sg13g2_inv_1 {max_capacitance : ([0-9.eE+-]+);}] * 1e-12}]
    set slew [expr {[sample_figure $text sg13g2_inv_1 {index_1 \("([0-9.eE+-]+),}] * 1e-9}]
    regexp {default_max_transition : ([0-9.eE+-]+);} $text -> limit
    set kit [olpadpath::kit::resolve ihp-sg13g2]
    lassign [olpadpath::kit::device_corner $kit sg13_lv_nmos tt] library section
    set ramp [expr {$slew / 0.6}]
    set dir [scratch charlib-9.1]
    set deck [join [list "* inverter at max_capacitance" ".lib $library $section" \
        ".include [dict get $kit netlists stdcell]" ".temp 25" "vdd vdd 0 1.2" \
        "va a 0 pwl(0 0 0.1n 0 [expr {0.1e-9 + $ramp}] 1.2 6n 1.2 [expr {6e-9 + $ramp}] 0)" \
        "x1 y a vdd 0 sg13g2_inv_1" "cy y 0 $load" ".control" "tran 2p 12n" \
        "meas tran fall trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1" \
        "meas tran rise trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1" ".endc" ".end"] \n]
    olpadpath::pool::prepare $dir $deck\n [dict get $kit spiceinit]
    olpadpath::pool::run [list [dict create name inverter dir $dir outputs {}]] -workers 1 -quiet 1
    set log [read_text [file join $dir ngspice.log]]
    regexp -line {^fall\s*=\s*(\S+)} $log -> fall
    regexp -line {^rise\s*=\s*(\S+)} $log -> rise
    set worst [expr {max($fall, $rise) * 1e9}]
    # max_capacitance is rounded down to three digits, so the transition lies just below the limit
    list [expr {$worst <= $limit * 1.002}] [expr {$worst >= $limit * 0.97}]
} -result {1 1}

# WRITING THE CORNER'S FILE

# Options of a run whose files go to a scratch folder; the pending list holds the given keys
proc liberty_options {dir cells pending args} {
    write_text [file join $dir pending] [join [concat {{steps:jobs  not built yet}} [lmap key $pending {string cat $key "  left out"}]] \n]\n
    return [dict merge [dict create -kit ihp-sg13g2 -corner typ_1p20V_25C -cells $cells -max_transition 1.0 \
        -out [file join $dir out] -report [file join $dir reports] -name olpadpath_stdcell -pending [file join $dir pending] \
        -per_deck 24 -check "" -cache [file join $dir cache] -workers 1] $args]
}

# The corner's file and report under a scratch folder
proc liberty_file {dir} {
    return [file join $dir out olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib]
}

proc liberty_report {dir} {
    return [file join $dir reports liberty_typ_1p20V_25C.txt]
}

# Cell names of a library, in the order of its cell groups
proc cells_of {path} {
    lmap {whole name} [regexp -all -inline -line {^  cell \((\S+)\) \{$} [read_text $path]] {set name}
}

# The corner's file of an earlier run
proc old_file {dir text} {
    file mkdir [file join $dir out]
    return [write_text [liberty_file $dir] $text]
}

# A small library holding cell groups of the given names
proc liberty_text {cells} {
    set lines [list "library (olpadpath_sg13g2_stdcell_typ_1p20V_25C) \{"]
    foreach cell $cells {
        lappend lines "  cell ($cell) \{" "    area : 1;" "  \}"
    }
    return [join [concat $lines "\}"] \n]\n
}

# Stand-ins for the characterisation and the library text: every cell in ::failing fails with its
# reason, the others are kept, and each characterisation is counted in ::characterised
proc stand_in {} {
    rename olpadpath::charlib::characterise ::savedCharacterise
    rename olpadpath::libwrite::text ::savedLibertyText
    set ::characterised 0
    set ::failing {}
    proc olpadpath::charlib::characterise {setting} {
        incr ::characterised
        set cells {}
        set failed {}
        foreach cell [dict keys [dict get $setting facts]] {
            if {[dict exists $::failing $cell]} {
                dict set failed $cell [dict get $::failing $cell]
            } else {
                dict set cells $cell {max_capacitance {} arcs {}}
            }
        }
        return [dict create cells $cells failed $failed lmin 1.714e-15 smin 10.04e-12 memo {} setting $setting]
    }
    proc olpadpath::libwrite::text {setting result memo command} {
        liberty_text [lsort [dict keys [dict get $result cells]]]
    }
}

proc stand_in_cleanup {} {
    rename olpadpath::charlib::characterise {}
    rename ::savedCharacterise olpadpath::charlib::characterise
    rename olpadpath::libwrite::text {}
    rename ::savedLibertyText olpadpath::libwrite::text
}

test charlib-10.1 {the cells of a written file are read from its cell lines} -body {
    olpadpath::charlib::held_cells [file join $topDir liberty olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib]
} -result {sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_dfrbp_1 sg13g2_inv_1 sg13g2_mux2_1 sg13g2_nand2_1 sg13g2_nor2_1}

test charlib-10.2 {a run of one cell against the seven-cell file fails before any run and leaves the file as it was} -setup {
    stand_in
    set dir [scratch charlib-10.2]
    file mkdir [file join $dir out]
    file copy [file join $topDir liberty olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib] [liberty_file $dir]
} -body {
    set before [read_text [liberty_file $dir]]
    set code [catch {olpadpath::charlib::run [liberty_options $dir sg13g2_inv_1 {}]} message]
    list $code $message $::characterised [expr {[read_text [liberty_file $dir]] eq $before}] [file exists [liberty_report $dir]]
} -cleanup {
    stand_in_cleanup
} -match glob -result {1 {liberty: */olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib holds sg13g2_a21oi_1, sg13g2_buf_8, sg13g2_dfrbp_1, sg13g2_mux2_1, sg13g2_nand2_1, sg13g2_nor2_1, which -cells leaves out, and a corner's file is written whole from one run whose grids start at the least pin capacitance of its cells, so name every cell the file holds in -cells or give another -out} 0 1 0}

test charlib-10.3 {a run that names every cell of the file and one more replaces the file} -setup {
    stand_in
    set dir [scratch charlib-10.3]
    old_file $dir [liberty_text {sg13g2_nand2_1 sg13g2_inv_1}]
} -body {
    set result [olpadpath::charlib::run [liberty_options $dir {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1} {}]]
    list [expr {$result eq [liberty_file $dir]}] $::characterised [cells_of [liberty_file $dir]] \
        [file exists [liberty_report $dir]] [lsort [glob -nocomplain -tails -directory [file join $dir out] *]]
} -cleanup {
    stand_in_cleanup
} -result {1 1 {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1} 1 {olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib runs}}

test charlib-10.4 {a failed cell of the old file leaves the file and report as they were, and the run goes to .failed} -setup {
    stand_in
    set dir [scratch charlib-10.4]
    old_file $dir [liberty_text {sg13g2_inv_1 sg13g2_nand2_1}]
    file mkdir [file join $dir reports]
    write_text [liberty_report $dir] "last good report\n"
    set ::failing {sg13g2_nand2_1 {probe run probe_00001: measure p1_s1 is missing}}
} -body {
    set before [read_text [liberty_file $dir]]
    set code [catch {olpadpath::charlib::run [liberty_options $dir {sg13g2_inv_1 sg13g2_nand2_1} {olpadpath_stdcell:liberty:sg13g2_nand2_1/typ_1p20V_25C/present}]} message]
    list $code [string map [list $dir DIR] $message] [expr {[read_text [liberty_file $dir]] eq $before}] [read_text [liberty_report $dir]] \
        [cells_of [liberty_file $dir].failed] [string match "*left out\n  sg13g2_nand2_1: probe run*" [read_text [liberty_report $dir].failed]]
} -cleanup {
    stand_in_cleanup
} -result {1 {liberty: sg13g2_nand2_1 failed in this run, so DIR/out/olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib is left as it was; the run's output went to DIR/out/olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib.failed and DIR/reports/liberty_typ_1p20V_25C.txt.failed, and the report gives each reason under 'left out'} 1 {last good report
} sg13g2_inv_1 1}

test charlib-10.5 {a run in which every cell fails leaves the old file in place and writes only the report as .failed} -setup {
    stand_in
    set dir [scratch charlib-10.5]
    old_file $dir [liberty_text sg13g2_inv_1]
    # the .lib.failed of an earlier failed run
    write_text [liberty_file $dir].failed [liberty_text sg13g2_nor2_1]
    set ::failing {sg13g2_inv_1 {capacitance of A is not positive}}
} -body {
    set before [read_text [liberty_file $dir]]
    set code [catch {olpadpath::charlib::run [liberty_options $dir sg13g2_inv_1 {olpadpath_stdcell:liberty:sg13g2_inv_1/typ_1p20V_25C/present}]} message]
    list $code [string map [list $dir DIR] $message] [expr {[read_text [liberty_file $dir]] eq $before}] \
        [file exists [liberty_file $dir].failed] [file exists [liberty_report $dir].failed] [file exists [liberty_report $dir]]
} -cleanup {
    stand_in_cleanup
} -result {1 {liberty: sg13g2_inv_1 failed in this run, so DIR/out/olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib is left as it was; the run's output went to DIR/reports/liberty_typ_1p20V_25C.txt.failed, and the report gives each reason under 'left out'} 1 0 1 0}

test charlib-10.6 {with no old file, the cells kept are written and a failed cell must stand on the pending list} -setup {
    stand_in
    set ::failing {sg13g2_nand2_1 {leakage in state A&B is not positive}}
} -body {
    set listed [scratch charlib-10.6-listed]
    set unlisted [scratch charlib-10.6-unlisted]
    olpadpath::charlib::run [liberty_options $listed {sg13g2_inv_1 sg13g2_nand2_1} {olpadpath_stdcell:liberty:sg13g2_nand2_1/typ_1p20V_25C/present}]
    set code [catch {olpadpath::charlib::run [liberty_options $unlisted {sg13g2_inv_1 sg13g2_nand2_1} {}]} message]
    list [cells_of [liberty_file $listed]] $code [string map [list $unlisted DIR] $message] \
        [cells_of [liberty_file $unlisted]] [file exists [liberty_report $unlisted]] [file exists [liberty_file $unlisted].failed]
} -cleanup {
    stand_in_cleanup
} -result {sg13g2_inv_1 1 {liberty: 1 cells were left out and are not on DIR/pending: olpadpath_stdcell:liberty:sg13g2_nand2_1/typ_1p20V_25C/present} sg13g2_inv_1 1 0}

test charlib-10.7 {an existing file that holds no cell, or is a folder, fails before any run and stays} -setup {
    stand_in
    set dir [scratch charlib-10.7]
    old_file $dir "library (empty) \{\n\}\n"
    set folder [scratch charlib-10.7-folder]
    file mkdir [liberty_file $folder]
} -body {
    set codes {}
    set messages {}
    foreach root [list $dir $folder] {
        lappend codes [catch {olpadpath::charlib::run [liberty_options $root sg13g2_inv_1 {}]} message]
        lappend messages [string map [list $root DIR] $message]
    }
    list $codes $messages $::characterised [read_text [liberty_file $dir]] [file isdirectory [liberty_file $folder]]
} -cleanup {
    stand_in_cleanup
} -result {{1 1} {{liberty: DIR/out/olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib holds no cell (no 'cell (NAME)' line), so it is not taken as the corner's file; move it aside or give another -out} {liberty: DIR/out/olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib exists but is not a file, so it cannot be read for the cells it holds; move it aside or give another -out}} 0 {library (empty) {
}
} 1}

test charlib-10.8 {a library text that fails to be made leaves the old file whole} -setup {
    stand_in
    set dir [scratch charlib-10.8]
    old_file $dir [liberty_text sg13g2_inv_1]
    proc olpadpath::libwrite::text {setting result memo command} {
        error "stand-in library text: no text"
    }
} -body {
    set before [read_text [liberty_file $dir]]
    set code [catch {olpadpath::charlib::run [liberty_options $dir sg13g2_inv_1 {}]} message]
    list $code $message [expr {[read_text [liberty_file $dir]] eq $before}] [glob -nocomplain -tails -directory [file join $dir out] *.part]
} -cleanup {
    stand_in_cleanup
} -result {1 {stand-in library text: no text} 1 {}}

test charlib-10.9 {-max_transition below the floor fails before any run of a named cell} -setup {
    stand_in
    set dir [scratch charlib-10.9]
} -body {
    set code [catch {olpadpath::charlib::run [liberty_options $dir sg13g2_inv_1 {} -max_transition 0.0999]} message]
    list $code [string range $message 0 40] $::characterised [file exists [file join $dir out]]
} -cleanup {
    stand_in_cleanup
} -result {1 {liberty: -max_transition is '0.0999', but} 0 0}

# STAMPS

# The setting of a liberty run at a corner, as run builds it, with its work folder in scratch
proc stamp_setting {dir corner} {
    set kit [olpadpath::kit::resolve ihp-sg13g2]
    set info [olpadpath::charlib::corner $kit $corner]
    return [dict create kit $kit corner $info vdd [dict get $info vdd] \
        models [olpadpath::kit::corner_lines $kit [dict get $info process]] netlist [dict get $kit netlists stdcell] \
        spiceinit [dict get $kit spiceinit] work $dir per_deck 24]
}

test charlib-11.1 {the stamp repeats, and a template line, the command or the corner's models change it} -body {
    set dir [scratch charlib-stamp]
    set template [file join $dir liberty_combinational.sp]
    file copy [file join $topDir templates liberty_combinational.sp] $template
    set setting [stamp_setting [file join $dir work] typ_1p20V_25C]
    set command "bin/olpadpath liberty -corner typ_1p20V_25C -cells {sg13g2_inv_1} -max_transition 1.0"
    set first [olpadpath::charlib::stamp $setting $command "" [list $template]]
    set again [olpadpath::charlib::stamp $setting $command "" [list $template]]
    set other [olpadpath::charlib::stamp $setting [string map {1.0 0.9} $command] "" [list $template]]
    set ss [olpadpath::charlib::stamp [stamp_setting [file join $dir work] u_ss_1p25V_0C] $command "" [list $template]]
    write_text $template [string map {"@MODELS@" "@MODELS@\n* one more line"} [read_text $template]]
    set edited [olpadpath::charlib::stamp $setting $command "" [list $template]]
    list [expr {$first eq $again}] [expr {$first ne $other}] [expr {$first ne $ss}] [expr {$first ne $edited}]
} -result {1 1 1 1}

# Options of a check of the committed file of u_1p40V_60C
proc check_options {dir file} {
    return [dict create -kit ihp-sg13g2 -corner u_1p40V_60C -cells {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_buf_8 sg13g2_dfrbp_1} \
        -max_transition 1.0 -out [file join $dir out] -report [file join $dir reports] -name olpadpath_stdcell \
        -pending [file join $::topDir signoff pending] -per_deck 24 -check $file -cache [file join $dir cache] -workers 1]
}

test charlib-11.2 {the committed unseen-corner file holds its stamp and becomes the corner's file, with no run} -setup {
    rename olpadpath::charlib::characterise ::savedCharacterise
    set ::characterised 0
    proc olpadpath::charlib::characterise {setting} {incr ::characterised}
} -body {
    set dir [scratch charlib-check]
    set committed [file join $topDir liberty olpadpath_sg13g2_stdcell_u_1p40V_60C.lib]
    set written [olpadpath::charlib::run [check_options $dir $committed]]
    list [file tail $written] [expr {[read_text $written] eq [read_text $committed]}] $::characterised
} -cleanup {
    rename olpadpath::charlib::characterise {}
    rename ::savedCharacterise olpadpath::charlib::characterise
} -match glob -output "liberty: the stamp of *olpadpath_sg13g2_stdcell_u_1p40V_60C.lib holds\n*" -result {olpadpath_sg13g2_stdcell_u_1p40V_60C.lib 1 0}

test charlib-11.3 {a stale stamp, no stamp, another command, or no file fails, and nothing is put in place} -body {
    set dir [scratch charlib-check-bad]
    set text [read_text [file join $topDir liberty olpadpath_sg13g2_stdcell_u_1p40V_60C.lib]]
    regexp -line {^ \* stamp ([0-9a-f]{64})} $text -> stamp
    set stale [write_text [file join $dir stale.lib] [string map [list $stamp [string repeat 0 64]] $text]]
    set bare [write_text [file join $dir bare.lib] [regsub -line {^ \* stamp .*$} $text { *}]]
    set other [write_text [file join $dir other.lib] [string map {"-max_transition 1.0" "-max_transition 0.9"} $text]]
    set results {}
    foreach file [list $stale $bare $other [file join $dir none.lib]] {
        catch {olpadpath::charlib::run [check_options $dir $file]} message
        lappend results $message
    }
    lappend results [file exists [file join $dir out olpadpath_sg13g2_stdcell_u_1p40V_60C.lib]]
} -match glob -result {{liberty: */stale.lib is stale: its stamp differs from the one its command gives now, *} {liberty: */bare.lib holds no stamp line} {liberty: */other.lib was written by 'bin/olpadpath liberty -corner u_1p40V_60C -cells {*} -max_transition 0.9', not by '* -max_transition 1.0'; check it with that command's options} {liberty: */none.lib does not exist, so there is no committed file to check} 0}

test charlib-11.4 {the stamp reads every Tcl file of the charlib folder and five others, and one line changed in a copy of any of them changes it} -setup {
    proc ::note_readers {call op} {
        set ::stampReaders [lindex $call 2]
    }
    trace add execution olpadpath::pool::stamps enter ::note_readers
} -body {
    set dir [scratch charlib-stamp-parts]
    set setting [stamp_setting [file join $dir work] typ_1p20V_25C]
    set command "bin/olpadpath liberty -corner typ_1p20V_25C -cells {sg13g2_inv_1} -max_transition 1.0"
    set parts [lsort [glob -directory [file join $topDir lib olpadpath charlib] *.tcl]]
    set others [lmap name {libwrite cellfacts liberty pool kit} {file join $topDir lib olpadpath $name.tcl}]
    olpadpath::charlib::stamp $setting $command [olpadpath::charlib::facts_library [dict get $setting kit] tt]
    set named [lsearch -all -inline -glob $::stampReaders *.tcl]

    set copies {}
    foreach part $parts {
        file copy $part [file join $dir [file tail $part]]
        lappend copies [file join $dir [file tail $part]]
    }
    set first [olpadpath::charlib::stamp $setting $command "" $copies]
    set changed {}
    foreach copy $copies {
        set text [read_text $copy]
        set lines [split $text \n]
        lset lines 0 "[lindex $lines 0] # one line changed"
        write_text $copy [join $lines \n]
        lappend changed [expr {[olpadpath::charlib::stamp $setting $command "" $copies] ne $first}]
        write_text $copy $text
    }
    set again [olpadpath::charlib::stamp $setting $command "" $copies]
    list [expr {$named eq [concat $parts $others]}] [expr {[llength $parts] > 1}] [lsort -unique $changed] [expr {$again eq $first}]
} -cleanup {
    trace remove execution olpadpath::pool::stamps enter ::note_readers
    rename ::note_readers {}
} -result {1 1 1 1}

cleanupTests
