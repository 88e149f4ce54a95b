source [file join [file dirname [file normalize [info script]]] common.tcl]

set fixturesDir [file join $testsDir fixtures]
set kit [olpadpath::kit::resolve ihp-sg13g2]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc setting {dir} {
    global kit casesDir
    return [dict create shim [olpadpath::shim::write $kit [file join $dir antenna_shim.lib]] \
        corner_lines [olpadpath::kit::corner_lines $kit tt] \
        netlists [list [dict get $kit netlists stdcell] [dict get $kit netlists io]] temp 25 vdd 1.20 iovdd 3.30 \
        loads [olpadpath::paths::sdc_loads [file join $casesDir padslice.sdc] 1e-12]]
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

# ONE PATH IN NGSPICE

set pathDir [scratch correlate-in-fall]
set stages [olpadpath::paths::read_stages [file join $fixturesDir stages_in_fall.csv]]
set deck [olpadpath::bind::deck [read_text [file join $fixturesDir emitted_in_fall.sp]] $stages [setting $pathDir]]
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
    set result [olpadpath::correlate::figures [dict create name in_fall dir [file join $pathDir run] stages $stages]]
    # STA: 66.683 + 54.264 + 111.757 = 232.704 ps
    list [format %.3f [expr {1000 * [dict get $result sta_path_ns]}]] \
        [expr {abs([dict get $result k] - [dict get $measures path] * 1e9 / 0.232704) < 1e-9}]
} -result {232.704 1}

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

cleanupTests
