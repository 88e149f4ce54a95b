source [file join [file dirname [file normalize [info script]]] common.tcl]

set fixturesDir [file join $testsDir fixtures]
set kit [olpadpath::kit::resolve ihp-sg13g2]
set typ [dict get $kit liberty_corners typ_1p20V_25C]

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

test paths-3.4.1 {the corner's folder keeps the netlist and path list it was timed with beside its SDC, and a folder without them fails} -body {
    set dir [scratch paths-sources]
    file copy [file join $casesDir padslice.v] [file join $dir other.v]
    set list [file join $dir out16.paths]
    write_text $list "out16 {get_ports pad_out16}\n"
    olpadpath::paths::run [dict create -kit ihp-sg13g2 -netlist [file join $dir other.v] \
        -sdc [file join $casesDir padslice.sdc] -paths $list -corner typ_1p20V_25C -out [file join $dir out]]
    set folder [file join $dir out typ_1p20V_25C]
    lassign [olpadpath::paths::run_sources $folder] netlist listPath
    set results [list [file tail $netlist] [file tail $listPath] [string equal [read_text $netlist] [read_text [file join $casesDir padslice.v]]] \
        [read_text $listPath]]
    foreach name {slice.paths slice.v} {
        file delete [file join $folder $name]
        lappend results [catch {olpadpath::paths::run_sources $folder} message] [string map [list $dir DIR] $message]
    }
    set results
} -result {slice.v slice.paths 1 {out16 {get_ports pad_out16}
} 1 {paths: DIR/out/typ_1p20V_25C holds no slice.paths, the path list its path runs were timed with; run paths again} 1 {paths: DIR/out/typ_1p20V_25C holds no slice.v, the netlist its path runs were timed with; run paths again}}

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

test paths-3.8.1 {a run of two corners that fails at the second replaces neither folder} -setup {
    rename olpadpath::paths::time_corner olpadpath::paths::saved_time_corner
    proc olpadpath::paths::time_corner {cornerName args} {
        if {$cornerName eq "typ_1p50V_25C" && $::failSecond} {
            error "paths: stand-in failure at $cornerName"
        }
        return [saved_time_corner $cornerName {*}$args]
    }
} -body {
    set out [scratch paths-failed-second]
    set options [dict create -kit ihp-sg13g2 -netlist [file join $casesDir padslice.v] -sdc [file join $casesDir padslice.sdc] \
        -paths [write_text [file join $out good.paths] "out16 {get_ports pad_out16}\n"] -corner typ -out $out]
    set ::failSecond 0
    olpadpath::paths::run $options
    write_text [file join $out typ_1p20V_25C k.csv] "last good k\n"
    set ::failSecond 1
    set failed [catch {olpadpath::paths::run $options} message]
    list $failed [read_text [file join $out typ_1p20V_25C k.csv]] [file exists [file join $out typ_1p20V_25C.new]] \
        [file exists [file join $out typ_1p50V_25C.failed]] [file exists [file join $out typ_1p50V_25C out16_rise stages.csv]]
} -cleanup {
    rename olpadpath::paths::time_corner {}
    rename olpadpath::paths::saved_time_corner olpadpath::paths::time_corner
} -match glob -output * -result [list 1 "last good k\n" 0 1 1]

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

# PAD LOADS OF A PROCESS

# I/O library with one cell whose pad pin has the given max_capacitance and pin capacitances
proc pad_library {path maxCapacitance capacitances} {
    set lines [list "library (pad_room_test) {" "  time_unit : \"1ns\";" "  voltage_unit : \"1V\";" \
        "  capacitive_load_unit (1,pf);" "  nom_voltage : 1.2;" "  nom_temperature : 25;"]
    foreach {direction edge} {input rise input fall output rise output fall} {
        lappend lines "  ${direction}_threshold_pct_$edge : 50;"
    }
    foreach edge {rise fall} {
        lappend lines "  slew_lower_threshold_pct_$edge : 10;" "  slew_upper_threshold_pct_$edge : 90;"
    }
    lappend lines "  operating_conditions (corner) {" "    temperature : 25;" "    voltage : 1.2;" "  }"
    foreach {name value} {vdd 1.2 vss 0 iovdd 3.3 iovss 0} {
        lappend lines "  voltage_map ($name, $value);"
    }
    lappend lines "  cell (pad_cell) {" "    pin (pad) {" "      direction : inout;"
    if {$maxCapacitance ne ""} {
        lappend lines "      max_capacitance : $maxCapacitance;"
    }
    foreach {name value} $capacitances {
        lappend lines [expr {[string match *_range $name] ? "      $name ($value);" : "      $name : $value;"}]
    }
    lappend lines "    }" "  }" "}"
    return [write_text $path [join $lines \n]\n]
}

proc room_figures {room} {
    list [dict get $room corner] [format %.6f [dict get $room max_capacitance_pf]] [format %.6f [dict get $room own_pf]] \
        [format %.6f [dict get $room room_pf]]
}

test paths-4.1 {the ss room of both output pads is taken at slow_1p35V_125C, less the upper end of the pin's capacitance ranges} -body {
    set corners [olpadpath::paths::process_corners $kit ss]
    list [room_figures [olpadpath::paths::pad_room $corners sg13g2_IOPadInOut30mA pad]] \
        [room_figures [olpadpath::paths::pad_room $corners sg13g2_IOPadOut16mA pad]]
} -result {{slow_1p35V_125C 0.454808 0.387266 0.067542} {slow_1p35V_125C 2.064640 0.000000 2.064640}}

test paths-4.2 {the corner with the least room is picked in either order, though the other has the lower max_capacitance} -body {
    set dir [scratch paths-room-order]
    # a: 0.50 pF less 0.40 pF from its fall range; b: 0.48 pF less 0.30 pF
    set a [dict create io [pad_library [file join $dir a.lib] 0.50 {capacitance 0.35 fall_capacitance_range {0.30, 0.40}}]]
    set b [dict create io [pad_library [file join $dir b.lib] 0.48 {capacitance 0.30 rise_capacitance 0.29}]]
    lmap corners [list [dict create a $a b $b] [dict create b $b a $a]] {
        room_figures [olpadpath::paths::pad_room $corners pad_cell pad]
    }
} -result {{a 0.500000 0.400000 0.100000} {a 0.500000 0.400000 0.100000}}

test paths-4.3 {the greatest of the pin's capacitances is its own, whichever attribute holds it} -body {
    set dir [scratch paths-room-own]
    lmap capacitances {{capacitance 0.30} {capacitance 0.30 rise_capacitance 0.32} {fall_capacitance 0.33 capacitance 0.30}
            {capacitance 0.30 rise_capacitance_range {0.25, 0.34}} {}} {
        set corners [dict create x [dict create io [pad_library [file join $dir x.lib] 0.50 $capacitances]]]
        format %.2f [dict get [olpadpath::paths::pad_room $corners pad_cell pad] own_pf]
    }
} -result {0.30 0.32 0.33 0.34 0.00}

test paths-4.4 {a pad pin without max_capacitance fails} -body {
    set path [pad_library [file join [scratch paths-room-no-limit] x.lib] "" {capacitance 0.30}]
    olpadpath::paths::pad_room [dict create x [dict create io $path]] pad_cell pad
} -returnCodes error -match glob -result {paths: pin pad of pad_cell has no max_capacitance in */x.lib}

test paths-4.5 {a capacitance range whose ends are reversed or not numbers fails} -body {
    set dir [scratch paths-room-garbled]
    lmap range {{0.40, 0.30} {0.30, high}} {
        catch {olpadpath::paths::pad_room [dict create x [dict create io [pad_library [file join $dir x.lib] 0.50 [list fall_capacitance_range $range]]]] pad_cell pad} message
        regsub {^liberty: .*x\.lib: } $message ""
    }
} -result {{cell pad_cell pin pad: fall_capacitance_range at line 27 is (0.40,0.30), not (low, high)} {cell pad_cell pin pad: fall_capacitance_range at line 27 is (0.30,high), not (low, high)}}

test paths-4.6 {a pin that the cell lacks, and a process with no shipped corner, fail} -body {
    list [catch {olpadpath::paths::pad_room [olpadpath::paths::process_corners $kit ss] sg13g2_IOPadOut16mA p2c} message] $message \
        [catch {olpadpath::paths::process_corners $kit sf} message] $message
} -match glob -result {1 {paths: sg13g2_IOPadOut16mA has no pin p2c in *} 1 {paths: the kit ships no Liberty corner of process 'sf'}}

test paths-4.7 {loads round down to 10 fF, exact hundredths stay, and less than 10 fF of room fails} -body {
    list [lmap room {2.06464 0.067542 9.636523 2.06 0.01 0.0199} {olpadpath::paths::rounded_load $room}] \
        [catch {olpadpath::paths::rounded_load 0.0099} message] $message \
        [catch {olpadpath::paths::rounded_load -0.2} message] [catch {olpadpath::paths::rounded_load 0.06pF} message] $message
} -result {{2.06 0.06 9.63 2.06 0.01 0.01} 1 {paths: 0.0099 pF of room leaves no external load of 10 fF or more} 1 1 {paths: room '0.06pF' is not a number of pF}}

test paths-4.8 {the set_load lines are replaced in place by one line per port} -body {
    olpadpath::paths::replace_loads "# outputs\nset_output_delay 0 -clock clk \[get_ports a\]\nset_load 4 \[get_ports {a b}\]\nset_load 1 \[get_ports c\]\n# end" \
        [dict create b 0.06 a 2.06 c 1.00]
} -result "# outputs\nset_output_delay 0 -clock clk \[get_ports a\]\nset_load 0.06 \[get_ports b\]\nset_load 2.06 \[get_ports a\]\nset_load 1.00 \[get_ports c\]\n# end"

test paths-4.9 {an SDC without set_load, or loads for other ports than it loads, fails} -body {
    list [catch {olpadpath::paths::replace_loads "create_clock -period 20 \[get_ports clk\]" {a 1}} message] $message \
        [catch {olpadpath::paths::replace_loads "set_load 4 \[get_ports {a b}\]" {a 1}} message] $message
} -result {1 {paths: the SDC has no set_load line to replace} 1 {paths: the SDC loads a, b, but loads are given for a}}

test paths-4.10 {each output pad port reaches the pad pin of one instance; a port on no pad pin fails} -body {
    set netlist [file join $casesDir padslice.v]
    list [olpadpath::paths::pad_of_port $netlist pad_out16] [olpadpath::paths::pad_of_port $netlist pad_io30_out] \
        [catch {olpadpath::paths::pad_of_port $netlist q_in} message] $message
} -match glob -result {{out16_pad sg13g2_IOPadOut16mA} {io30o_pad sg13g2_IOPadInOut30mA} 1 {paths: port q_in reaches the pad pin of 0 instances in *padslice.v; one is expected}}

test paths-4.11 {the committed SDC of ss and ff is what its generator writes from the kit's Liberty} -body {
    set dir [scratch paths-sdc-generator]
    exec [info nameofexecutable] [file join $casesDir padslice_sdc.tcl] $dir
    lmap process {ss ff} {
        expr {[read_text [file join $dir padslice_$process.sdc]] eq [read_text [file join $casesDir padslice_$process.sdc]]}
    }
} -result {1 1}

test paths-4.12 {the loads of ss and ff, and the typical 4 pF within the room that tt leaves} -body {
    set loads [lmap process {ss ff} {olpadpath::paths::sdc_loads [file join $casesDir padslice_$process.sdc] 1e-12}]
    set corners [olpadpath::paths::process_corners $kit tt]
    set rooms [lmap cell {sg13g2_IOPadOut16mA sg13g2_IOPadInOut30mA} {format %.5f [dict get [olpadpath::paths::pad_room $corners $cell pad] room_pf]}]
    list {*}$loads $rooms [olpadpath::paths::sdc_loads [file join $casesDir padslice.sdc] 1e-12]
} -result {{pad_out16 2.06e-12 pad_io30_out 6e-14} {pad_out16 6.49e-12 pad_io30_out 9.63e-12} {4.21305 4.32837} {pad_out16 4e-12 pad_io30_out 4e-12}}

test paths-4.13 {the SDC and path list of each process} -body {
    set netlist [file join $casesDir padslice.v]
    lmap {process extension} {tt sdc ss sdc ff sdc tt paths ss paths ff paths} {
        file tail [olpadpath::paths::process_file $netlist $process $extension]
    }
} -result {padslice.sdc padslice_ss.sdc padslice_ff.sdc padslice.paths padslice_ss.paths padslice.paths}

test paths-4.14 {a process other than tt without an SDC of its own fails} -body {
    set dir [scratch paths-no-process-sdc]
    foreach name {padslice.v padslice.sdc padslice.paths} {
        file copy [file join $casesDir $name] $dir
    }
    list [file tail [olpadpath::paths::process_file [file join $dir padslice.v] tt sdc]] \
        [catch {olpadpath::paths::process_file [file join $dir padslice.v] ss sdc} message] $message
} -match glob -result {padslice.sdc 1 {paths: */padslice_ss.sdc does not exist, and the pad loads of ss must come from an SDC of its own}}

test paths-4.15 {the ss path list leaves io30_out out} -body {
    dict keys [olpadpath::paths::read_paths [file join $casesDir padslice_ss.paths]]
} -result {out16 in io30_in}

test paths-4.16 {the committed SDCs of padslice2 are what their generator writes, and its ss path list leaves tri30 out} -body {
    set dir [scratch paths-sdc2-generator]
    exec [info nameofexecutable] [file join $casesDir padslice2_sdc.tcl] $dir
    list {*}[lmap name {padslice2.sdc padslice2_ss.sdc} {
        expr {[read_text [file join $dir $name]] eq [read_text [file join $casesDir $name]]}
    }] [dict keys [olpadpath::paths::read_paths [file join $casesDir padslice2_ss.paths]]]
} -result {1 1 {out4 io16_out io4_in}}

test paths-4.17 {the loads of padslice2: the room that loads finds under max_capacitance less the pin's own and under max_transition} -body {
    lmap name {padslice2.sdc padslice2_ss.sdc} {olpadpath::paths::sdc_loads [file join $casesDir $name] 1}
} -result {{pad_out4 1.11 pad_tri30 4.38 pad_io16_out 3.91} {pad_out4 0.63 pad_tri30 0.02 pad_io16_out 1.82}}

# SLOW AND FAST CORNERS IN OPENSTA

# paths of the slice at one or more corners into a scratch folder, quietly; sdc and list "" take the process's own
proc slice_run {name corner {sdc ""} {list ""}} {
    global casesDir
    set out [scratch $name]
    set runs [olpadpath::paths::run [dict create -kit ihp-sg13g2 -netlist [file join $casesDir padslice.v] \
        -sdc $sdc -paths $list -corner $corner -out $out]]
    return [list $out $runs]
}

# The ss SDC with some of its lines replaced, in a scratch folder
proc ss_sdc {name replacements} {
    global casesDir
    return [write_text [file join [scratch $name] ss.sdc] [string map $replacements [read_text [file join $casesDir padslice_ss.sdc]]]]
}

test paths-5.1 {paths -corner slow times three paths at both slow corners with no violator and keeps the SDC it used} -body {
    lassign [slice_run paths-slow slow] out runs
    list [lsort -unique [lmap run $runs {lindex $run 0}]] [lsort [lmap run $runs {join [lrange $run 1 2] _}]] \
        [lmap corner {slow_1p08V_125C slow_1p35V_125C} {
            expr {[read_text [file join $out $corner slice.sdc]] eq [read_text [file join $casesDir padslice_ss.sdc]]}
        }]
} -match glob -output {*padslice_ss.sdc and padslice_ss.paths*} \
    -result {{slow_1p08V_125C slow_1p35V_125C} {in_fall in_fall in_rise in_rise io30_in_fall io30_in_fall io30_in_rise io30_in_rise out16_fall out16_fall out16_rise out16_rise} {1 1}}

test paths-5.2 {paths -corner fast times all four paths at both fast corners with the ff SDC} -body {
    lassign [slice_run paths-fast fast] out runs
    list [llength $runs] [lmap corner {fast_1p32V_m40C fast_1p65V_m40C} {
        expr {[read_text [file join $out $corner slice.sdc]] eq [read_text [file join $casesDir padslice_ff.sdc]]}
    }]
} -match glob -output {*padslice_ff.sdc and padslice.paths*} -result {16 {1 1}}

test paths-5.3 {with its c2p to pad arc timed at no external load, io30o_pad fails both slow corners on the kit's own slew} -body {
    set sdc [ss_sdc paths-slow-io30 [list "set_load 0.06 \[get_ports pad_io30_out\]" "set_load 0 \[get_ports pad_io30_out\]" \
        "set_disable_timing -from c2p -to pad \[get_cells io30o_pad\]" ""]]
    lmap corner {slow_1p08V_125C slow_1p35V_125C} {
        catch {slice_run paths-slow-io30-$corner $corner $sdc} message
        regexp {io30o_pad/pad\s+\S+\s+\S+\s+\S+ \(VIOLATED\)} $message line
        regsub -all {\s+} $line " "
    }
} -match glob -output * -result {{io30o_pad/pad 1.20 1.25 -0.05 (VIOLATED)} {io30o_pad/pad 1.20 1.30 -0.10 (VIOLATED)}}

test paths-5.4 {a load just past the room of io30o_pad/pad fails paths -corner slow, though OpenSTA lists no violator} -body {
    # room 0.067542 pF at slow_1p35V_125C: 0.0674 pF passes, 0.0676 pF is 0.06 fF over
    set list [write_text [file join [scratch paths-slow-list] out16.paths] "out16 {get_ports pad_out16}\n"]
    lmap load {0.0674 0.0676} {
        set sdc [ss_sdc paths-slow-past-sdc-$load [list "set_load 0.06 \[get_ports pad_io30_out\]" "set_load $load \[get_ports pad_io30_out\]"]]
        set failed [catch {slice_run paths-slow-past-$load slow_1p35V_125C $sdc $list} message]
        list $failed [regexp {Pin io30o_pad/pad \^\nmax capacitance +0.45\ncapacitance +0.45\n-+\nSlack +-0.00 \(VIOLATED\)} $message]
    }
} -match glob -output * -result {{0 0} {1 1}}

test paths-5.5 {paths -corner slow fails on out16 just past its max_capacitance, and just inside it on the table slew} -body {
    # room 2.06464 pF at slow_1p35V_125C; the table slew reaches the 1.20 ns max_transition at about 2.0636 pF
    set list [write_text [file join [scratch paths-slow-out16-list] out16.paths] "out16 {get_ports pad_out16}\n"]
    lmap load {2.0647 2.0645} {
        set sdc [ss_sdc paths-slow-out16-sdc-$load [list "set_load 2.06 \[get_ports pad_out16\]" "set_load $load \[get_ports pad_out16\]"]]
        catch {slice_run paths-slow-out16-$load slow_1p35V_125C $sdc $list} message
        list [regexp {max capacitance\n\nPin out16_pad/pad \^\nmax capacitance +2.06\ncapacitance +2.06\n-+\nSlack +-0.00 \(VIOLATED\)} $message] \
            [regexp {out16_pad/pad +1.20 +1.20 +-0.00 \(VIOLATED\)} $message]
    }
} -match glob -output * -result {{1 1} {0 1}}

test paths-5.6 {a corner folder without the SDC of its paths run fails; a given SDC is taken as it is} -body {
    set dir [scratch paths-run-sdc]
    list [catch {olpadpath::paths::run_sdc $dir ""} message] $message [olpadpath::paths::run_sdc $dir given.sdc]
} -match glob -result {1 {paths: * holds no slice.sdc, the SDC its path runs were timed with; run paths again} given.sdc}

test paths-5.8 {padslice2 is timed with no violator at both typical and both slow corners, tri30 left out at ss} -body {
    set out [scratch paths-slice2]
    set runs [olpadpath::paths::run [dict create -kit ihp-sg13g2 -netlist [file join $casesDir padslice2.v] \
        -sdc "" -paths "" -corner typ -out $out]]
    lappend runs {*}[olpadpath::paths::run [dict create -kit ihp-sg13g2 -netlist [file join $casesDir padslice2.v] \
        -sdc "" -paths "" -corner slow -out $out]]
    lmap corner {typ_1p20V_25C typ_1p50V_25C slow_1p08V_125C slow_1p35V_125C} {
        lsort [lmap run $runs {expr {[lindex $run 0] eq $corner ? [join [lrange $run 1 2] _] : [continue]}}]
    }
} -match glob -output {*padslice2_ss.sdc and padslice2_ss.paths*} -result {{io16_out_fall io16_out_rise io4_in_fall io4_in_rise out4_fall out4_rise tri30_fall tri30_rise} {io16_out_fall io16_out_rise io4_in_fall io4_in_rise out4_fall out4_rise tri30_fall tri30_rise} {io16_out_fall io16_out_rise io4_in_fall io4_in_rise out4_fall out4_rise} {io16_out_fall io16_out_rise io4_in_fall io4_in_rise out4_fall out4_rise}}

test paths-5.7 {a shipped corner is named by its I/O file's name as well} -body {
    dict keys [olpadpath::paths::corners_of $kit slow_1p35V_3p0V_125C]
} -result slow_1p35V_125C

cleanupTests
