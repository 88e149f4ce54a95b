source [file join [file dirname [file normalize [info script]]] common.tcl]

proc shim_case_kit {name} {
    return [dict create name ihp-sg13g2 diodes [file join $::casesDir $name]]
}

proc shim_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Text shim

test shim-1.1 {the kit's shim names its source and holds darea and dperim without tt} -body {
    set kit [olpadpath::kit::resolve ihp-sg13g2]
    set lines [split [string trim [olpadpath::shim::text $kit]] \n]
    list [llength $lines] [expr {[lindex $lines 0] eq "* generated from [dict get $kit diodes]: darea and dperim without tt"}] \
        [lindex $lines 1 1] [lindex $lines 2 1] [regexp -nocase {[\s(]tt\s*=} [join $lines]]
} -result {3 1 darea dperim 0}

test shim-1.2 {the kit's models are copied unchanged apart from tt} -body {
    set kit [olpadpath::kit::resolve ihp-sg13g2]
    set shim [split [string trim [olpadpath::shim::text $kit]] \n]
    set kitLines [split [shim_read [dict get $kit diodes]] \n]
    lmap model {darea dperim} shimmed [lrange $shim 1 2] {
        set original [lsearch -inline -regexp $kitLines "^\\.MODEL $model "]
        expr {[string map [list " tt=7.009E-007" ""] $original] eq $shimmed}
    }
} -result {1 1}

test shim-1.3 {continuation lines, tt first, TT spaced in capitals, and only the first declaration} -body {
    olpadpath::shim::text [shim_case_kit shim_continued.lib]
} -result "* generated from [file join $casesDir shim_continued.lib]: darea and dperim without tt
.MODEL darea D (tnom=27 is=2.315E-019 n=1.009 rs=2.193E+005 cj0=9.371E-016 bv=11.64)
.model dperim D (tnom=27 is=3.851E-021 cj=1.821E-017 vj=0.598)
"

test shim-1.4 {a diode file without dperim fails} -body {
    olpadpath::shim::text [shim_case_kit shim_no_dperim.lib]
} -returnCodes error -result "shim: [file join $casesDir shim_no_dperim.lib] has no .MODEL dperim"

test shim-1.5 {a model without tt fails; trs and ttt are no tt} -body {
    olpadpath::shim::text [shim_case_kit shim_no_tt.lib]
} -returnCodes error -result "shim: .MODEL dperim in [file join $casesDir shim_no_tt.lib] has no tt parameter"

test shim-1.6 {a missing diode file fails} -body {
    olpadpath::shim::text [shim_case_kit shim_absent.lib]
} -returnCodes error -result "shim: diode model file [file join $casesDir shim_absent.lib] does not exist"

test shim-1.7 {write puts the text in a new folder} -body {
    set kit [olpadpath::kit::resolve ihp-sg13g2]
    set path [file join [scratch shim-write] deep antenna_shim.lib]
    list [expr {[olpadpath::shim::write $kit $path] eq $path}] [expr {[shim_read $path] eq [olpadpath::shim::text $kit]}]
} -result {1 1}

# Pad edge with and without the shim

# sg13g2_IOPadOut16mA c2p rise to pad at tt, 1.2 V, 3.3 V, 25 C, 4 pF. The kit's models stall the
# run about 20 ps after the pad crosses 1.65 V (1.98 ns), so the stop time of 2.2 ns is past both.
# The edge rises because a falling first edge does not stall: it crawls near 0.7 ns for minutes.
proc pad_edge_deck {kit shim} {
    set lines [list "* sg13g2_IOPadOut16mA c2p rise to pad, 4 pF"]
    if {$shim ne ""} {
        lappend lines ".include $shim"
    }
    lappend lines {*}[olpadpath::kit::corner_lines $kit tt] ".include [dict get $kit netlists io]" \
        ".global sub!" "vsub sub! 0 0" ".temp 25" "" \
        "vvdd vdd 0 1.2" "viovdd iovdd 0 3.3" "xpad 0 vdd 0 iovdd c2p pad sg13g2_IOPadOut16mA" \
        "cpad pad 0 4p" "vc2p c2p 0 pwl(0 0 0.2n 0 0.25n 1.2)" "" \
        ".control" "tran 1p 2.2n 0 10p" \
        "meas tran c2p_cross when v(c2p)=0.6 rise=1" "meas tran pad_cross when v(pad)=1.65 rise=1" \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

proc shim_measure {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" [shim_read $log] -> value]} {
        error "no $name in $log"
    }
    return $value
}

test shim-2.1 {the pad delay with the shim equals the stalling run's delay within 1 percent} -setup {
    set kit [olpadpath::kit::resolve ihp-sg13g2]
    set dir [scratch shim-edge]
    set shim [olpadpath::shim::write $kit [file join $dir antenna_shim.lib]]
    set jobs {}
    foreach {name include} [list kit "" shimmed $shim] {
        set runDir [file join $dir $name]
        olpadpath::pool::prepare $runDir [pad_edge_deck $kit $include] [dict get $kit spiceinit]
        lappend jobs [dict create name $name dir $runDir outputs {}]
    }
} -body {
    catch {olpadpath::pool::run $jobs -workers 2 -attempts 1 -label shim -quiet 1} message
    set delays {}
    foreach name {kit shimmed} {
        set runLog [file join $dir $name ngspice.log]
        dict set delays $name [expr {[shim_measure $runLog pad_cross] - [shim_measure $runLog c2p_cross]}]
    }
    set kitLog [shim_read [file join $dir kit ngspice.log]]
    set stall [regexp {Timestep too small; time = (\S+),} $kitLog -> stallTime]
    list [string match "shim: 1 of 2 runs failed\n  kit: *" $message] $stall \
        [expr {$stall && $stallTime > [shim_measure [file join $dir kit ngspice.log] pad_cross]}] \
        [expr {abs([dict get $delays shimmed] / [dict get $delays kit] - 1) < 0.01}]
} -cleanup {
    file delete -force $dir
} -result {1 1 1 1}

cleanupTests
