source [file join [file dirname [file normalize [info script]]] common.tcl]

set driveKit [olpadpath::kit::resolve ihp-sg13g2]
set driveTyp [dict get $driveKit liberty_corners typ_1p20V_25C]
set driveNoCurrent [file join $casesDir drive_no_current.lib]

proc drive_log {name text} {
    set path [file join [scratch drive-$name] ngspice.log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc drive_row {cell direction error} {
    return [dict create cell $cell direction $direction current_ma 0 rating_ma 16 error_pct $error]
}

# drive_current

test drive-1.1 {drive_current of the two pads at typ_1p20V_25C} -body {
    lmap cell {sg13g2_IOPadOut16mA sg13g2_IOPadInOut30mA} {
        olpadpath::drive::rating [dict get $driveTyp io] $cell
    }
} -result {16 30}

test drive-1.2 {a pad pin without drive_current fails, though another pin has one} -body {
    olpadpath::drive::rating $driveNoCurrent sg13g2_IOPadOut16mA
} -returnCodes error -result "drive: pin pad of cell sg13g2_IOPadOut16mA in $driveNoCurrent has no drive_current"

test drive-1.3 {a cell without a pad pin fails} -body {
    olpadpath::drive::rating $driveNoCurrent sg13g2_IOPadInOut30mA
} -returnCodes error -result "drive: cell sg13g2_IOPadInOut30mA in $driveNoCurrent has no pin pad"

test drive-1.4 {a drive_current that is no number fails} -body {
    olpadpath::drive::rating $driveNoCurrent sg13g2_IOPadOut4mA
} -returnCodes error -match glob -result {*drive_current*}

test drive-1.5 {a cell missing from the Liberty fails} -body {
    olpadpath::drive::rating $driveNoCurrent sg13g2_IOPadIn
} -returnCodes error -match glob -result {*no cell 'sg13g2_IOPadIn'*}

# Pad current from a log

test drive-2.1 {a sink current is drawn negative from the pad source} -body {
    olpadpath::drive::read_current [drive_log sink "Circuit: pad\nipad = -1.600870000e-02\n"] sink
} -result 0.0160087

test drive-2.2 {a source current is pushed positive into the pad source} -body {
    olpadpath::drive::read_current [drive_log source "ipad = 1.598400000e-02\n"] source
} -result 0.015984

test drive-2.3 {a current flowing the other way fails} -body {
    olpadpath::drive::read_current [drive_log reversed "ipad = 1.598400000e-02\n"] sink
} -returnCodes error -match glob -result {drive: the pad current in * is 1.598400000e-02 A, which does not flow the sink way}

test drive-2.4 {a log without the current fails} -body {
    olpadpath::drive::read_current [drive_log none "Error: no such vector ipad\n"] sink
} -returnCodes error -match glob -result {drive: no pad current in *}

test drive-2.5 {a current that is not a finite number fails} -body {
    olpadpath::drive::read_current [drive_log nan "ipad = nan\n"] source
} -returnCodes error -match glob -result {drive: no pad current in *}

# Worst of the four errors

test drive-3.1 {the larger negative error wins in both orders} -body {
    set rows [list [drive_row a sink 0.5] [drive_row b source -2.0]]
    list [dict get [olpadpath::drive::worst $rows] cell] [dict get [olpadpath::drive::worst [lreverse $rows]] cell]
} -result {b b}

test drive-3.2 {the larger positive error wins in both orders} -body {
    set rows [list [drive_row a sink 3.0] [drive_row b source -2.0]]
    list [dict get [olpadpath::drive::worst $rows] cell] [dict get [olpadpath::drive::worst [lreverse $rows]] cell]
} -result {a a}

test drive-3.3 {the figure is the magnitude of the worst error} -body {
    lindex [olpadpath::drive::summary [list [drive_row a sink 0.06] [drive_row b source -39.97]]] end
} -result {pad_drive_error_worst_pct = 39.9700}

test drive-3.4 {no rows fail} -body {
    olpadpath::drive::worst {}
} -returnCodes error -result {drive: no current to judge}

# Netlist ports and bias

test drive-4.1 {ports come from the kit's subcircuit line; c2p_en holds the driver on} -body {
    set ports [olpadpath::drive::ports [dict get $driveKit netlists io] sg13g2_IOPadInOut30mA]
    list $ports [olpadpath::drive::connections sg13g2_IOPadInOut30mA $ports]
} -result {{vss vdd iovss iovdd p2c c2p c2p_en pad} {0 vdd 0 iovdd p2c c2p vdd pad}}

test drive-4.2 {ports over a continuation line} -body {
    olpadpath::drive::ports [file join $casesDir drive_odd_ports.spi] sg13g2_IOPadInOut30mA
} -result {vss vdd iovss iovdd p2c c2p c2p_en pad}

test drive-4.3 {a port without a bias fails} -body {
    set ports [olpadpath::drive::ports [file join $casesDir drive_odd_ports.spi] sg13g2_IOPadOut16mA]
    olpadpath::drive::connections sg13g2_IOPadOut16mA $ports
} -returnCodes error -result {drive: sg13g2_IOPadOut16mA has a port ie that the drive check cannot bias}

test drive-4.4 {a netlist without the cell fails} -body {
    olpadpath::drive::ports [file join $casesDir drive_odd_ports.spi] sg13g2_IOPadOut30mA
} -returnCodes error -match glob -result {drive: * has no subcircuit sg13g2_IOPadOut30mA}

test drive-4.5 {sink holds the pad at iovdd with c2p low, source at 0 V with c2p at vdd} -body {
    list [olpadpath::drive::bias $driveTyp sink] [olpadpath::drive::bias $driveTyp source]
} -result {{0 3.30} {1.20 0}}

# Options

test drive-5.1 {no -dir and no SIGNOFF_DIR fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    olpadpath::drive::run [dict create -kit ihp-sg13g2 -corner typ_1p20V_25C -netlist "" -dir "" -workers 2]
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {drive: -dir is not given and SIGNOFF_DIR is not set}

test drive-5.2 {a corner the kit's Liberty lacks fails} -body {
    olpadpath::drive::run [dict create -kit ihp-sg13g2 -corner typ_1p40V_60C -netlist "" -dir [scratch drive-corner] -workers 2]
} -returnCodes error -match glob -result {drive: kit 'ihp-sg13g2' has no Liberty corner 'typ_1p40V_60C' (it has: *typ_1p20V_25C*)}

test drive-5.3 {an unsupported kit fails} -body {
    olpadpath::drive::run [dict create -kit nokit -corner typ_1p20V_25C -netlist "" -dir [scratch drive-kit] -workers 2]
} -returnCodes error -match glob -result {kit 'nokit' is not supported*}

# Bench runs

test drive-6.1 {the bench currents match a plain operating point of the same cell within 0.1 percent} -setup {
    set dir [scratch drive-bench]
    set deck [join [list "* sg13g2_IOPadOut16mA sink and source by plain operating point" \
        {*}[olpadpath::kit::corner_lines $driveKit tt] ".include [dict get $driveKit netlists io]" \
        ".global sub!" "vsub sub! 0 0" ".temp 25" "" \
        "vvdd vdd 0 1.2" "viovdd iovdd 0 3.3" "vlow low 0 0" \
        "xsink 0 vdd 0 iovdd low sinkpad sg13g2_IOPadOut16mA" "vsink sinkpad 0 3.3" \
        "xsource 0 vdd 0 iovdd vdd sourcepad sg13g2_IOPadOut16mA" "vsource sourcepad 0 0" "" \
        ".control" "set numdgt = 10" "op" "print i(vsink) i(vsource)" ".endc" ".end"] \n]
    olpadpath::pool::prepare [file join $dir op] $deck\n [dict get $driveKit spiceinit]
} -body {
    set rows [olpadpath::drive::run [dict create -kit ihp-sg13g2 -corner typ_1p20V_25C -netlist "" \
        -dir [file join $dir bench] -workers 2]]
    olpadpath::pool::run [list [dict create name op dir [file join $dir op] outputs {}]] -workers 1 -quiet 1
    set channel [open [file join $dir op ngspice.log] r]
    set text [read $channel]
    close $channel
    regexp -line {^i\(vsink\)\s*=\s*(\S+)} $text -> sink
    regexp -line {^i\(vsource\)\s*=\s*(\S+)} $text -> source
    set direct [dict create sink [expr {-1e3 * $sink}] source [expr {1e3 * $source}]]
    lmap row $rows {
        if {[dict get $row cell] ne "sg13g2_IOPadOut16mA"} {
            continue
        }
        list [dict get $row direction] [expr {abs([dict get $row current_ma] / [dict get $direct [dict get $row direction]] - 1) < 0.001}]
    }
} -cleanup {
    file delete -force $dir
} -output {*
  sg13g2_IOPadOut16mA sink 16.* mA against drive_current 16 mA: *
pad_drive_error_worst_pct = *
} -match glob -result {{sink 1} {source 1}}

test drive-6.2 {a failing run stops the bench before any figure} -body {
    olpadpath::drive::run [dict create -kit ihp-sg13g2 -corner typ_1p20V_25C \
        -cells {sg13g2_IOPadOut16mA sg13g2_IOPadInOut30mA} -netlist [file join $casesDir drive_broken.spi] -dir [scratch drive-broken] -workers 2]
} -output {} -returnCodes error -match glob -result {drive: 4 of 4 runs failed*}

test drive-7.1 {every output pad cell of the I/O library is checked by default, and -cells naming one twice fails} -body {
    set rows [olpadpath::drive::run [dict create -kit ihp-sg13g2 -corner typ_1p20V_25C -cells "" -netlist "" -dir [scratch drive-all] -workers 2]]
    set cells [lsort -unique [lmap row $rows {dict get $row cell}]]
    list [llength $rows] $cells [expr {[tcl::mathfunc::max {*}[lmap row $rows {expr {abs([dict get $row error_pct])}}]] < 5}] \
        [catch {olpadpath::drive::run [dict create -kit ihp-sg13g2 -corner typ_1p20V_25C -cells {sg13g2_IOPadOut4mA sg13g2_IOPadOut4mA} \
            -netlist "" -dir [scratch drive-twice] -workers 2]} message] $message
} -result {18 {sg13g2_IOPadInOut16mA sg13g2_IOPadInOut30mA sg13g2_IOPadInOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA sg13g2_IOPadOut4mA sg13g2_IOPadTriOut16mA sg13g2_IOPadTriOut30mA sg13g2_IOPadTriOut4mA} 1 1 {drive: -cells names a cell twice: sg13g2_IOPadOut4mA sg13g2_IOPadOut4mA}}

cleanupTests
