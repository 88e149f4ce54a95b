source [file join [file dirname [file normalize [info script]]] common.tcl]

set fixturesDir [file join $testsDir fixtures]
set kit [olpadpath::kit::resolve ihp-sg13g2]
set typ [dict get $kit liberty_corners typ_1p20V_25C]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# PATH LIST AND NETLIST

test paths-1.1 {the slice's path list names four endpoints} -body {
    dict keys [olpadpath::paths::read_paths [file join $casesDir padslice.paths]]
} -result {out16 io30_out in io30_in}

test paths-1.2 {a path list line without an endpoint command fails} -body {
    olpadpath::paths::read_paths [write_text [file join [scratch paths-list] bad.paths] "out16 pad_out16\n"]
} -returnCodes error -match glob -result {*line 1 is not 'NAME {get_ports|get_pins OBJECT}'}

test paths-1.3 {the slice uses seven kit cells under module padslice} -body {
    olpadpath::paths::netlist_cells [file join $casesDir padslice.v]
} -result {padslice {sg13g2_IOPadIn sg13g2_IOPadInOut30mA sg13g2_IOPadOut16mA sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_dfrbp_1 sg13g2_mux2_1}}

test paths-1.4 {set_load gives 4 pF on both output pads} -body {
    olpadpath::paths::sdc_loads [file join $casesDir padslice.sdc] 1e-12
} -result {pad_out16 4e-12 pad_io30_out 4e-12}

test paths-1.5 {stubs keep the kit's port order and drop parameters} -body {
    olpadpath::paths::stubs $kit {sg13g2_a21oi_1 sg13g2_IOPadIn}
} -result ".subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS\n.ends\n.subckt sg13g2_IOPadIn vss vdd iovss iovdd p2c pad\n.ends\n"

test paths-1.6 {a cell in no kit netlist fails} -body {
    olpadpath::paths::stubs $kit {sg13g2_a21oi_1 sg13g2_nosuchcell}
} -returnCodes error -result {paths: cell sg13g2_nosuchcell is in no kit netlist}

# REPORT AND STAGES

test paths-2.1 {report pins from clock pin to the output port, with edges} -body {
    set pins [olpadpath::paths::parse_report [read_text [file join $fixturesDir report_out16_rise.txt]]]
    lmap pin $pins {list [dict get $pin pin] [dict get $pin edge]}
} -result {{out16_reg/CLK rise} {out16_reg/Q fall} {out16_nand/A1 fall} {out16_nand/Y rise} {out16_mux/A0 rise} {out16_mux/X rise} {out16_buf/A rise} {out16_buf/X rise} {out16_pad/c2p rise} {out16_pad/pad rise} {pad_out16 rise}}

test paths-2.2 {stage delays are arrival differences, with each pin's own library and supply} -body {
    set stages [olpadpath::paths::stage_table $typ [olpadpath::paths::parse_report [read_text [file join $fixturesDir report_out16_rise.txt]]]]
    set pad [lindex $stages end]
    list [llength $stages] [dict get $pad sta_delay_ns] [dict get $pad library] [dict get $pad in_supply_v] \
        [dict get $pad out_supply_v] [dict get $pad slew_lower] [dict get [lindex $stages 0] slew_lower]
} -result {5 1.902929 io 1.2 3.3 0.1 0.2}

test paths-2.3 {the pad input stage of the in path starts at the pad pin, fed from iovdd} -body {
    set stages [olpadpath::paths::stage_table $typ [olpadpath::paths::parse_report [read_text [file join $fixturesDir report_in_fall.txt]]]]
    set pad [lindex $stages 0]
    list [dict get $pad instance] [dict get $pad from_pin] [dict get $pad in_edge] [dict get $pad in_supply_v] \
        [dict get $pad out_supply_v] [dict get $pad sta_in_slew_ns]
} -result {in_pad pad rise 3.3 1.2 0.666667}

test paths-2.4 {a report cut before the arrival time fails} -body {
    olpadpath::paths::parse_report [join [lrange [split [read_text [file join $fixturesDir report_out16_rise.txt]] \n] 0 12] \n]
} -returnCodes error -match glob -result {paths: the report has no data path*}

test paths-2.5 {a violation in the check types section fails} -body {
    olpadpath::paths::check_violators "max slew\n\nPin io30o_pad/pad v\nmax slew    1.20\nslew        1.90\nSlack      -0.70 (VIOLATED)"
} -returnCodes error -match glob -result {*max_capacitance or max_slew violation*}

test paths-2.6 {a missing log section fails} -body {
    olpadpath::paths::section "@@ path out16 rise\nbody\n@@ end" "path out16 fall"
} -returnCodes error -result {paths: the OpenSTA log has no section 'path out16 fall'}

test paths-2.7 {stage table round trip} -body {
    set stages [olpadpath::paths::read_stages [file join $fixturesDir stages_out16_rise.csv]]
    set path [file join [scratch paths-stages] stages.csv]
    olpadpath::paths::write_stages $path $stages
    expr {[olpadpath::paths::read_stages $path] eq $stages}
} -result 1

test paths-2.8 {a garbled stage row fails} -body {
    set lines [split [string trim [read_text [file join $fixturesDir stages_out16_rise.csv]]] \n]
    lset lines 3 "2,out16_nand,sg13g2_a21oi_1"
    olpadpath::paths::read_stages [write_text [file join [scratch paths-garbled] stages.csv] [join $lines \n]]
} -returnCodes error -match glob -result {*garbled row*}

test paths-2.9 {a section whose markers end in CRLF, as captured from a terminal, is found} -body {
    olpadpath::paths::section "@@ violators\r\n@@ end\r\n@@ path out16 rise\r\nStartpoint: out16_reg\nPath Type: max\n\r\n@@ end\r\n" "path out16 rise"
} -result "Startpoint: out16_reg\nPath Type: max\n"

test paths-2.10 {an empty section gives an empty body, not the next section's text} -body {
    olpadpath::paths::section "@@ violators\n@@ end\n@@ path out16 rise\nslack (VIOLATED)\n@@ end\n" violators
} -result {}

test paths-2.11 {a section without its end marker fails} -body {
    olpadpath::paths::section "@@ violators\nmax slew\n" violators
} -returnCodes error -result {paths: the OpenSTA log has no section 'violators'}

test paths-2.12 {a report with CRLF line ends gives the same pins} -body {
    set text [read_text [file join $fixturesDir report_out16_rise.txt]]
    expr {[olpadpath::paths::parse_report [string map [list \n \r\n] $text]] eq [olpadpath::paths::parse_report $text]}
} -result 1

# OPENSTA

test paths-3.1 {a warning from OpenSTA fails the step} -body {
    set dir [scratch paths-warning]
    olpadpath::paths::run_sta [write_text [file join $dir sta.tcl] "read_liberty [file join $dir none.lib]\n"] [file join $dir sta.log]
} -returnCodes error -match glob -result {paths: *}

test paths-3.2 {a shipped corner by process name gives both typical corners} -body {
    dict keys [olpadpath::paths::corners_of $kit typ]
} -result {typ_1p20V_25C typ_1p50V_25C}

test paths-3.3 {an unknown corner fails} -body {
    olpadpath::paths::corners_of $kit nominal
} -returnCodes error -match glob -result {paths: no shipped corner matches 'nominal'*}

test paths-3.4 {the slice times at typ_1p20V_25C with no warning and no violation} -body {
    set out [scratch paths-run]
    set runs [olpadpath::paths::run [dict create -kit ihp-sg13g2 -netlist [file join $casesDir padslice.v] \
        -sdc [file join $casesDir padslice.sdc] -paths "" -corner typ_1p20V_25C -out $out]]
    set stages [olpadpath::paths::read_stages [file join $out typ_1p20V_25C out16_rise stages.csv]]
    list [llength $runs] [dict get [lindex $stages end] sta_delay_ns] [file exists [file join $out typ_1p20V_25C out16_rise emitted.sp]]
} -result {8 1.902929 1}

test paths-3.5 {inside sta the same script runs in the session and gives the same stage table} -body {
    set out [scratch paths-session]
    set script [file join $out session.tcl]
    set channel [open $script w]
    puts $channel "source [list [file join $topDir bin olpadpath.tcl]]"
    puts $channel "olpadpath paths -corner typ_1p20V_25C -netlist [list [file join $casesDir padslice.v]] -sdc [list [file join $casesDir padslice.sdc]] -out [list $out]"
    puts $channel "report_checks -rise_to \[get_ports pad_out16\] -format end"
    close $channel
    set staLog [exec sta -no_init -exit $script 2>@1]
    set session [olpadpath::paths::read_stages [file join $out typ_1p20V_25C out16_rise stages.csv]]
    set fixture [olpadpath::paths::read_stages [file join $fixturesDir stages_out16_rise.csv]]
    list [expr {$session eq $fixture}] [regexp {pad_out16 \(output\)} $staLog]
} -result {1 1}

test paths-3.6 {inside sta two corners at once are refused} -body {
    set out [scratch paths-session-two]
    set script [file join $out session.tcl]
    set channel [open $script w]
    puts $channel "source [list [file join $topDir bin olpadpath.tcl]]"
    puts $channel "olpadpath paths -corner typ -netlist [list [file join $casesDir padslice.v]] -sdc [list [file join $casesDir padslice.sdc]] -out [list $out]"
    close $channel
    catch {exec sta -no_init -exit $script 2>@1} staLog
    regexp {inside sta the session holds one corner's Liberty} $staLog
} -result 1

test paths-3.7 {inside sta the text captured from a terminal is returned and logged with plain line ends} -body {
    set dir [scratch paths-capture]
    set session [interp create]
    $session eval [list lappend auto_path [file join $topDir lib]]
    $session eval {
        package require olpadpath
        namespace eval ::sta {}
        proc ::sta::redirect_string_begin {} {}
        proc ::sta::redirect_string_end {} {return "@@ violators\r\n@@ end\r\n@@ path out16 rise\r\nPath Type: max\n@@ end\r\n"}
        proc ::write_path_spice {args} {}
    }
    set text [$session eval [list olpadpath::paths::run_sta [write_text [file join $dir sta.tcl] ""] [file join $dir sta.log]]]
    interp delete $session
    set channel [open [file join $dir sta.log] r]
    fconfigure $channel -translation lf
    set log [read $channel]
    close $channel
    list [string first \r $text] [string first \r $log] [olpadpath::paths::section $text "path out16 rise"]
} -result {-1 -1 {Path Type: max}}

test paths-3.8 {a failed run leaves the earlier run of the corner as it was and keeps its own aside} -body {
    set out [scratch paths-failed]
    set options [dict create -kit ihp-sg13g2 -netlist [file join $casesDir padslice.v] \
        -sdc [file join $casesDir padslice.sdc] -corner typ_1p20V_25C -out $out]
    olpadpath::paths::run [dict replace $options -paths [write_text [file join $out good.paths] "out16 {get_ports pad_out16}\n"]]
    set folder [file join $out typ_1p20V_25C out16_rise]
    set before [lmap name {stages.csv emitted.sp} {read_text [file join $folder $name]}]
    set failed [catch {olpadpath::paths::run [dict replace $options -paths [write_text [file join $out bad.paths] "out16 {get_ports pad_nosuch}\n"]]} message]
    set after [lmap name {stages.csv emitted.sp} {read_text [file join $folder $name]}]
    list $failed [expr {$before eq $after}] [file exists [file join $out typ_1p20V_25C.new]] \
        [file exists [file join $out typ_1p20V_25C.failed sta.log]] [string match "*typ_1p20V_25C.failed*" $message]
} -result {1 1 0 1 1}

test paths-3.9 {a good run replaces the corner folder whole and its deck includes that folder's models} -body {
    set out [scratch paths-replace]
    set options [dict create -kit ihp-sg13g2 -netlist [file join $casesDir padslice.v] -sdc [file join $casesDir padslice.sdc] \
        -paths [write_text [file join $out good.paths] "out16 {get_ports pad_out16}\n"] -corner typ_1p20V_25C -out $out]
    olpadpath::paths::run $options
    set dir [file join $out typ_1p20V_25C]
    write_text [file join $dir k.csv] "path,edge,sta_ns,ngspice_ns,k\n"
    file mkdir [file join $dir out16_rise run] $dir.failed
    olpadpath::paths::run $options
    regexp {\.include "([^"]*)"} [read_text [file join $dir out16_rise emitted.sp]] -> include
    list [file exists [file join $dir k.csv]] [file exists [file join $dir out16_rise run]] \
        [file exists $dir.failed] [file exists $dir.new] [file exists $dir.old] \
        [expr {$include eq [file join $dir models.sp] && [file exists $include]}]
} -match glob -result {0 0 0 0 0 1} -output "*paths: wrote */typ_1p20V_25C in * s\n"

cleanupTests
