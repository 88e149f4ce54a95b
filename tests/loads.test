source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [olpadpath::kit::resolve ihp-sg13g2]
set pads [file join $casesDir loads_pads.lib]
set slice [file join $casesDir padslice.v]

# Copy of one shipped corner whose I/O Liberty has the given text replaced; each replacement must
# match exactly once
proc edited_corner {name cornerName edits} {
    set corner [dict get $::kit liberty_corners $cornerName]
    set text [read_text [dict get $corner io]]
    foreach {old new} $edits {
        set at [string first $old $text]
        if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} {
            error "edited_corner: '$old' is not in [dict get $corner io] exactly once"
        }
        set text [string map [list $old $new] $text]
    }
    set path [write_text [file join [scratch loads-lib-$name] [file tail [dict get $corner io]]] $text]
    return [dict create $cornerName [dict replace $corner io $path]]
}

# Checks that OpenSTA reports violated on padslice.v at one corner with the given port loads, as
# {check pin} pairs
proc violations {name corner loads} {
    set dir [scratch loads-sta-$name]
    set sdc [write_text [file join $dir slice.sdc] [olpadpath::paths::replace_loads [read_text [file join $::casesDir padslice.sdc]] $loads]\n]
    set script [write_text [file join $dir check.tcl] [join [list \
        "read_liberty [list [dict get $corner stdcell]]" "read_liberty [list [dict get $corner io]]" \
        "read_verilog [list $::slice]" "link_design padslice" "read_sdc [list $sdc]" "set_wire_load_model -name Zero" \
        "report_check_types -max_capacitance -max_slew -violators -digits 6"] \n]\n]
    set found {}
    set check ""
    foreach line [split [olpadpath::paths::run_sta $script [file join $dir check.log]] \n] {
        if {[regexp {^max (slew|capacitance)$} $line -> check]} {
            continue
        }
        if {[regexp {^(\S+)\s+\S+\s+\S+\s+-\S+ \(VIOLATED\)$} $line -> pin]} {
            lappend found [list $check $pin]
        }
    }
    return $found
}

proc room_row {room} {
    set transition [dict get $room transition_room_pf]
    list [dict get $room corner] [format %.6f [dict get $room capacitance_room_pf]] \
        [expr {$transition eq "" ? "-" : [format %.6f $transition]}] [dict get $room binds] [dict get $room load_pf]
}

# TIMING TABLES

test loads-1.1 {the kit's rise_transition of the 16 mA output pad at slow_1p35V_125C, in ns and pF} -body {
    set table [olpadpath::loads::table [dict get $kit liberty_corners slow_1p35V_125C io] sg13g2_IOPadOut16mA pad c2p rise_transition]
    list [dict get $table variable_1] [dict get $table variable_2] [dict get $table index_1] [dict get $table index_2] \
        [lindex [dict get $table values] 0] [llength [dict get $table values]]
} -result {input_net_transition total_output_net_capacitance {0.02 0.1 0.17 0.33 0.64 1.26 2.5} {1.0 3.0 7.0 9.0 12.0 15.0} {0.76837 1.42757 2.74078 3.40974 4.42518 5.44941} 7}

test loads-1.2 {a library in ps and fF gives ns and pF, with the template's indices where the table has none, in either axis order} -body {
    lmap name {rise_transition fall_transition cell_rise} {
        set table [olpadpath::loads::table $pads pad_table pad c2p $name]
        list [dict get $table variable_1] [dict get $table index_1] [dict get $table index_2] [lmap value [lindex [dict get $table values] 1] {format %.3f $value}]
    }
} -result {{input_net_transition {0.02 0.1 0.4} {1.0 3.0 7.0} {0.560 1.180 2.620}} {total_output_net_capacitance {1.0 3.0 7.0} {0.02 0.1 0.4} {1.200 1.280 1.500}} {input_net_transition {0.02 0.1 0.4} {1.0 3.0 7.0} {0.950 1.560 2.800}}}

test loads-1.3 {two timing groups from one pin need the timing type, which picks one} -body {
    list [catch {olpadpath::loads::table $pads pad_table pad c2p_en rise_transition} message] $message \
        [lindex [dict get [olpadpath::loads::table $pads pad_table pad c2p_en rise_transition three_state_disable] values] 0]
} -result [list 1 "loads: $pads: cell pad_table pin pad has 2 timing groups from c2p_en (three_state_enable at line 70, three_state_disable at line 78); name the timing type" {0.3 0.3 0.3}]

test loads-1.4 {a garbled value, a short row and a table of one index fail, naming the file, cell, pin and lines} -body {
    lmap cell {pad_garbled_value pad_short_row pad_limit} {
        catch {olpadpath::loads::table $pads $cell pad c2p rise_transition} message
        string map [list $pads LIB] $message
    }
} -result {{loads: LIB: cell pad_garbled_value pin pad: rise_transition of the timing group from c2p at line 120 (line 123): values row 2: '1l80' is not a number} {loads: LIB: cell pad_short_row pin pad: rise_transition of the timing group from c2p at line 136 (line 139): values row 2 has 2 values for the 3 points of index_2} {loads: LIB: cell pad_limit pin pad: rise_transition of the timing group from c2p at line 101 (line 104) is not a table of two indices (template load_only_3)}}

test loads-1.5 {a missing file, cell, pin, timing group or table fails} -body {
    lmap arguments [list [list $pads.missing pad_table pad c2p rise_transition] [list $pads sg13g2_IOPadOut16mA pad c2p rise_transition] \
            [list $pads pad_table p2c c2p rise_transition] [list $pads pad_table pad i rise_transition] [list $pads pad_table pad c2p cell_fall]] {
        catch {olpadpath::loads::table {*}$arguments} message
        string map [list $pads LIB] $message
    }
} -result {{loads: Liberty file LIB.missing does not exist} {loads: cell sg13g2_IOPadOut16mA (pin pad) is not in LIB} {loads: cell pad_table in LIB has no pin p2c} {loads: LIB: cell pad_table pin pad has no timing group from i} {loads: LIB: cell pad_table pin pad: cell_fall of the timing group from c2p at line 44 is missing}}

test loads-1.6 {max_transition is the pin's own, else the library's default, and the kit's pad pins take 1.2 ns} -body {
    list [olpadpath::loads::max_transition $pads pad_limit pad] [olpadpath::loads::max_transition $pads pad_table pad] \
        [olpadpath::loads::max_transition [dict get $kit liberty_corners fast_1p65V_m40C io] sg13g2_IOPadInOut30mA pad]
} -result {{0.9 pin} {1.2 library} {1.2 library}}

test loads-1.7 {the pin's own capacitance of each edge is the upper end of its range, else its edge value, else capacitance} -body {
    list [olpadpath::loads::own_capacitance $pads pad_table pad] \
        [olpadpath::loads::own_capacitance [dict get $kit liberty_corners typ_1p20V_25C io] sg13g2_IOPadInOut30mA pad]
} -result {{rise 0.2 fall 0.18} {rise 0.372349 fall 0.374009}}

# LOOKUP AS OPENSTA TAKES IT

# rise_transition of pad_table in ns, slews down and loads across:
#          1 pF   3 pF   7 pF
#   0.02   0.50   1.10   2.50
#   0.10   0.56   1.18   2.62
#   0.40   0.70   1.40   2.90
# Between the points, at 0.06 ns and 2 pF: (0.50 + 1.10 + 0.56 + 1.18) / 4 = 0.835.
# In the last cell, at 0.25 ns and 5 pF: (1.18 + 2.62 + 1.40 + 2.90) / 4 = 2.025.
# Past the last points, at 0.5 ns and 9 pF: 1.473333 at 3 pF and 2.993333 at 7 pF along the slews
# (dx = 4/3), then 1.473333 + 1.5 * 1.52 = 3.753333.
# Below the first load, at 0.5 pF: 0.50 - 0.25 * 0.60 = 0.35 at 0.02 ns, 0.53 - 0.25 * 0.61 = 0.3775 at
# 0.06 ns. Below the first slew, at 0 ns and 1 pF: 0.50 - 0.25 * 0.06 = 0.485.
# fall_transition holds the same values plus 0.1 ns with its axes the other way round.
test loads-2.1 {the table between its points, in its last cell, past its last points and below its first ones} -body {
    set rise [olpadpath::loads::table $pads pad_table pad c2p rise_transition]
    set fall [olpadpath::loads::table $pads pad_table pad c2p fall_transition]
    lmap {slew load} {0.06 2.0 0.25 5.0 0.5 9.0 0.02 0.5 0.06 0.5 0.0 1.0 0.1 3.0} {
        list [format %.6f [olpadpath::loads::value $rise $slew $load]] [format %.6f [expr {[olpadpath::loads::value $fall $slew $load] - 0.1}]]
    }
} -result {{0.835000 0.835000} {2.025000 2.025000} {3.753333 3.753333} {0.350000 0.350000} {0.377500 0.377500} {0.485000 0.485000} {1.180000 1.180000}}

test loads-2.2 {a negative extrapolated slew is clipped to zero, as OpenSTA clips it} -body {
    set rise [olpadpath::loads::table $pads pad_table pad c2p rise_transition]
    list [format %.4f [olpadpath::loads::value $rise 0.02 -1.0]] [olpadpath::loads::slew $rise 0.02 -1.0]
} -result {-0.1000 0.0}

# At 0.06 ns the rise slew is 0.53 ns at 1 pF, 1.14 ns at 3 pF and 2.56 ns at 7 pF: 0.305 ns/pF up to
# 3 pF (and below 1 pF) and 0.355 ns/pF above it (and past 7 pF).
#   0.8 ns:  1 + 0.27 / 0.305 = 1.885246 pF
#   2.0 ns:  3 + 0.86 / 0.355 = 5.422535 pF
#   3.0 ns:  3 + 1.86 / 0.355 = 8.239437 pF, past the last load point
#   0.4 ns:  1 - 0.13 / 0.305 = 0.573770 pF, below the first load point, from 0.2 pF
test loads-2.3 {the load at which the slew reaches a limit, on each piece of the table and beyond it} -body {
    set rise [olpadpath::loads::table $pads pad_table pad c2p rise_transition]
    lmap {limit from} {0.8 1.0 2.0 1.0 3.0 1.0 0.4 0.2 0.8 0.2 2.0 4.0} {
        format %.6f [olpadpath::loads::reach $rise 0.06 $limit $from]
    }
} -result {1.885246 5.422535 8.239437 0.573770 1.885246 5.422535}

test loads-2.4 {a slew that falls with load never reaches the limit, and one already above it at the start fails} -body {
    set fall [olpadpath::loads::table $pads pad_limit pad c2p fall_transition]
    set rise [olpadpath::loads::table $pads pad_table pad c2p rise_transition]
    list [olpadpath::loads::reach $fall 0.1 0.95 1.0] [catch {olpadpath::loads::reach $rise 0.06 0.25 0.2} message] $message
} -result {{} 1 {loads: the slew is already 0.286000 ns at 0.200000 pF, above 0.250000 ns}}

test loads-2.5 {the input edge of each output edge, as OpenSTA builds combinational and three-state arcs} -body {
    lmap {role sense} {combinational positive_unate combinational negative_unate combinational non_unate
            {tristate enable} positive_unate {tristate enable} negative_unate {tristate disable} negative_unate} {
        list [olpadpath::loads::input_edges $role $sense rise] [olpadpath::loads::input_edges $role $sense fall]
    }
} -result {{rise fall} {fall rise} {{rise fall} {rise fall}} {rise rise} {fall fall} {fall fall}}

# The fall_transition of sg13g2_IOPadOut16mA pad from c2p at slow_1p35V_125C, in ns:
#          1 pF       3 pF
#   0.02   0.925738   1.44139
#   0.10   0.925882   1.44140
# OpenSTA gives c2p a falling slew of 0.046496 ns there with padslice_ss.sdc, so dx = 0.3312, the slew
# is 0.925786 ns at 1 pF and 1.441393 ns at 3 pF, rising 0.257804 ns/pF, and reaches 1.2 ns at
# 1 + 0.274214 / 0.257804 = 2.063655 pF. The pin holds no capacitance of its own. The rise table
# (0.76837 and 1.42757 ns at 0.02 ns) at the rising slew of 0.050708 ns reaches it at 2.309377 pF.
test loads-3.1 {the transition room of the 16 mA pad at slow_1p35V_125C by hand from the kit's table} -body {
    set io [dict get $kit liberty_corners slow_1p35V_125C io]
    list [format %.6f [olpadpath::loads::reach [olpadpath::loads::table $io sg13g2_IOPadOut16mA pad c2p fall_transition] 0.046496 1.2 0.0]] \
        [format %.6f [olpadpath::loads::reach [olpadpath::loads::table $io sg13g2_IOPadOut16mA pad c2p rise_transition] 0.050708 1.2 0.0]]
} -result {2.063655 2.309377}

test loads-3.2 {the room at one corner from OpenSTA's slews, which the tables must give back at the SDC's load} -body {
    set corners [dict create typ_1p20V_25C [dict get $kit liberty_corners typ_1p20V_25C]]
    set pad [dict create instance out16_pad cell sg13g2_IOPadOut16mA port pad_out16 direction output]
    # OpenSTA at typ_1p20V_25C with padslice.sdc: c2p at 0.046635 and 0.043413 ns, the pad at 1.155215 and 1.119592 ns with 4 pF
    set edge [dict create from out16_pad/c2p role combinational sense positive_unate disabled 0 rise 0.046635 fall 0.043413]
    set good [dict create pad [dict create rise 1.155215 fall 1.119592 load 4.0] edges [list $edge]]
    set room [olpadpath::loads::corner_room typ_1p20V_25C [dict get $corners typ_1p20V_25C] $pad $good]
    set bad [dict replace $good pad [dict create rise 1.155215 fall 1.129592 load 4.0]]
    list [format %.6f [dict get $room transition_room_pf]] [dict get $room binds] [dict get $room arc output] \
        [catch {olpadpath::loads::corner_room typ_1p20V_25C [dict get $corners typ_1p20V_25C] $pad $bad} message] $message
} -match glob -result {4.210723 max_transition rise 1 {loads: at typ_1p20V_25C the tables of * give out16_pad/pad a fall slew of 1.119592 ns at the SDC's 4.000000 pF, but OpenSTA gives 1.129592 ns}}

# NETLIST

test loads-4.1 {the output pads of the slice, and its bidirectional pad on a module input} -body {
    lassign [olpadpath::loads::pad_pins $slice] top found
    list $top [lmap pad $found {list [dict get $pad instance] [dict get $pad cell] [dict get $pad port] [dict get $pad direction]}]
} -result {padslice {{out16_pad sg13g2_IOPadOut16mA pad_out16 output} {io30o_pad sg13g2_IOPadInOut30mA pad_io30_out output} {io30i_pad sg13g2_IOPadInOut30mA pad_io30_in input}}}

test loads-4.2 {ports declared in the module body, a commented instance and a pad on a wire} -body {
    set found [olpadpath::loads::pads_of [file join $casesDir loads_ports.v]]
    lmap kind {outputs inputs} {
        lmap pad [dict get $found $kind] {list [dict get $pad instance] [dict get $pad port] [dict get $pad direction]}
    }
} -result {{{tri_pad pad_a output} {bidir_pad pad_b inout}} {{input_pad pad_c input} {inner_pad spare {}}}}

test loads-4.3 {a netlist with no pad output fails, and so does the command on it} -body {
    set netlist [file join $casesDir loads_no_output.v]
    list [catch {olpadpath::loads::pads_of $netlist} message] $message \
        [catch {olpadpath::main [list loads -netlist $netlist -corner typ]} message] $message
} -result [list 1 "loads: [file join $casesDir loads_no_output.v] has no pad output pin (no IOPadOut, IOPadTriOut or IOPadInOut pad on an output or inout port)" \
    1 "loads: [file join $casesDir loads_no_output.v] has no pad output pin (no IOPadOut, IOPadTriOut or IOPadInOut pad on an output or inout port)"]

# THE COMMAND ON THE SLICE

test loads-5.1 {typ: the 16 mA pad is held by max_transition and the 30 mA pad by max_capacitance, and the typical 4 pF fit both} -body {
    set loads [olpadpath::main [list loads -netlist $slice -corner typ]]
    set typical [olpadpath::paths::sdc_loads [file join $casesDir padslice.sdc] 1e-12]
    list [dict map {port room} $loads {room_row $room}] \
        [dict map {port room} $loads {expr {[dict get $typical $port] / 1e-12 <= [dict get $room load_pf]}}]
} -match glob -output "*with the SDC [file join $casesDir padslice.sdc]\n*io30i_pad (sg13g2_IOPadInOut30mA) has its pad on the module input pad_io30_in, so it is a pad input and gets no load\n*typ_1p20V_25C: OpenSTA slew at out16_pad/c2p rise 0.046635 fall 0.043413 ns\n*pad_out16 *out16_pad *sg13g2_IOPadOut16mA *typ_1p20V_25C *4.213050 0.000000 4.213050 *4.210723 *max_transition (c2p rise, 1.2 ns) *4.21\n*load_pf_pad_out16 = 4.21\nload_pf_pad_io30_out = 4.32\n" \
    -result {{pad_out16 {typ_1p20V_25C 4.213050 4.210723 max_transition 4.21} pad_io30_out {typ_1p50V_25C 4.328373 4.347075 max_capacitance 4.32}} {pad_out16 1 pad_io30_out 1}}

test loads-5.2 {slow in the other spelling: the loads of padslice_ss.sdc, with no arc timed into the 30 mA pad} -body {
    set loads [olpadpath::main [list loads -netlist $slice -corner ss]]
    list [dict map {port room} $loads {room_row $room}] [dict map {port load} [olpadpath::paths::sdc_loads [file join $casesDir padslice_ss.sdc] 1e-12] {
        format %.2f [expr {$load / 1e-12}]
    }]
} -match glob -output "*with the SDC [file join $casesDir padslice_ss.sdc]\n*slow_1p35V_125C: no arc into io30o_pad/pad is timed with this SDC, so only max_capacitance limits pad_io30_out\n*" \
    -result {{pad_out16 {slow_1p35V_125C 2.064640 2.063655 max_transition 2.06} pad_io30_out {slow_1p35V_125C 0.067542 - max_capacitance 0.06}} {pad_out16 2.06 pad_io30_out 0.06}}

test loads-5.3 {fast: the loads of padslice_ff.sdc} -body {
    set loads [olpadpath::main [list loads -netlist $slice -corner fast]]
    list [dict map {port room} $loads {room_row $room}] [dict map {port load} [olpadpath::paths::sdc_loads [file join $casesDir padslice_ff.sdc] 1e-12] {
        format %.2f [expr {$load / 1e-12}]
    }]
} -match glob -output "*load_pf_pad_out16 = 6.49\nload_pf_pad_io30_out = 9.63\n" \
    -result {{pad_out16 {fast_1p32V_m40C 6.495520 6.493032 max_transition 6.49} pad_io30_out {fast_1p32V_m40C 9.636523 9.730942 max_capacitance 9.63}} {pad_out16 6.49 pad_io30_out 9.63}}

test loads-5.4 {every corner of the process is held, and the room kept is the least of them} -body {
    set loads [olpadpath::loads::pad_loads [olpadpath::paths::process_corners $kit tt] $slice [file join $casesDir padslice.sdc]]
    set room [dict get $loads loads pad_io30_out]
    list [dict keys [dict get $room corners]] [lmap corner [dict values [dict get $room corners]] {format %.6f [dict get $corner room_pf]}] \
        [format %.6f [dict get $room room_pf]]
} -result {{typ_1p20V_25C typ_1p50V_25C} {4.460511 4.328373} 4.328373}

test loads-5.5 {three-state arcs timed at ff give back OpenSTA's slews at the pad, and at typ no load fits} -body {
    set ports [file join $casesDir loads_ports.v]
    set sdc [file join $casesDir loads_ports.sdc]
    set fast [olpadpath::loads::pad_loads [olpadpath::paths::process_corners $kit ff] $ports $sdc]
    list [dict map {port room} [dict get $fast loads] {room_row $room}] \
        [catch {olpadpath::loads::pad_loads [olpadpath::paths::process_corners $kit tt] $ports $sdc} message] $message
} -match glob -result {{pad_a {fast_1p65V_m40C 6.256277 6.258861 max_capacitance 6.25} pad_b {fast_1p65V_m40C 1.443934 1.443662 max_transition 1.44}} 1 {loads: at typ_1p20V_25C the rise slew of pin pad of sg13g2_IOPadTriOut16mA (tri_pad) from c2p_en is 1.240260 ns with no external load, above its 1.2 ns max_transition, so no load fits (*sg13g2_io_typ_1p2V_3p3V_25C.lib)}}

test loads-5.6 {with the enables held and their arcs cut, the three-state pad on an output port and the bidirectional one on an inout port get loads} -body {
    set found [olpadpath::loads::pad_loads [olpadpath::paths::process_corners $kit tt] [file join $casesDir loads_ports.v] [file join $casesDir loads_ports_held.sdc]]
    list [dict map {port room} [dict get $found loads] {room_row $room}] [lmap pad [dict get $found inputs] {dict get $pad instance}]
} -result {{pad_a {typ_1p20V_25C 3.971130 3.969835 max_transition 3.96} pad_b {typ_1p50V_25C 0.866277 0.866391 max_capacitance 0.86}} {input_pad inner_pad}}

test loads-5.7 {the slow corners with the typical SDC time c2p to pad of the 30 mA pad, whose slew is over its limit with no load} -body {
    olpadpath::main [list loads -netlist $slice -corner slow -sdc [file join $casesDir padslice.sdc]]
} -returnCodes error -match glob -result {loads: at slow_1p08V_125C the fall slew of pin pad of sg13g2_IOPadInOut30mA (io30o_pad) from c2p is 1.254777 ns with no external load, above its 1.2 ns max_transition, so no load fits (*sg13g2_io_slow_1p08V_3p0V_125C.lib)}

test loads-5.8 {an enable held by set_case_analysis alone leaves the three-state arcs timed, as OpenSTA times them} -body {
    set text [read_text [file join $casesDir padslice.sdc]]
    set cut "set_disable_timing -from c2p_en -to pad \[get_cells {io30o_pad io30i_pad}\]\n"
    if {[string first $cut $text] < 0} {
        error "padslice.sdc no longer cuts the enable arcs"
    }
    set sdc [write_text [file join [scratch loads-enable-held] padslice.sdc] [string map [list $cut ""] $text]]
    olpadpath::loads::pad_loads [olpadpath::paths::process_corners $kit tt] $slice $sdc
} -returnCodes error -match glob -result {loads: at typ_1p20V_25C the rise slew of pin pad of sg13g2_IOPadInOut30mA (io30o_pad) from c2p_en is 1.313399 ns with no external load, above its 1.2 ns max_transition, so no load fits (*)}

test loads-5.9 {a room under 10 fF fails, naming the port, cell, corner and file} -body {
    # max_capacitance of the 30 mA pad 5 fF above its own 0.387266 pF
    set corners [edited_corner short slow_1p35V_125C {{max_capacitance : 0.454808;} {max_capacitance : 0.392266;}}]
    olpadpath::loads::pad_loads $corners $slice [file join $casesDir padslice_ss.sdc]
} -returnCodes error -match glob -result {loads: pad_io30_out (pad of sg13g2_IOPadInOut30mA, io30o_pad) has 0.005000 pF of room under its max_capacitance at slow_1p35V_125C (*/loads-lib-short/sg13g2_io_slow_1p35V_3p0V_125C.lib), which leaves no external load of 10 fF or more}

# MISSING AND GARBLED INPUTS

test loads-6.1 {a missing netlist, a missing SDC, a process without its own SDC and a corner that is no process fail} -body {
    set ports [file join $casesDir loads_ports.v]
    lmap arguments [list [list -netlist [file join $casesDir nosuch.v]] [list -sdc [file join $casesDir nosuch.sdc]] \
            [list -netlist $ports -corner slow] [list -corner typ_1p20V_25C] [list -corner sf]] {
        catch {olpadpath::main [list loads {*}$arguments]} message
        string map [list $casesDir CASES] $message
    }
} -result {{loads: netlist CASES/nosuch.v does not exist} {loads: SDC CASES/nosuch.sdc does not exist} {paths: CASES/loads_ports_ss.sdc does not exist, and the pad loads of ss must come from an SDC of its own} {loads: -corner takes a process (typ, slow or fast, or tt, ss or ff), not 'typ_1p20V_25C'} {loads: -corner takes a process (typ, slow or fast, or tt, ss or ff), not 'sf'}}

test loads-6.2 {a garbled table of the kit's file, untimed or not, fails before any run, naming the file, cell and pin} -body {
    set corners [edited_corner garbled typ_1p20V_25C {{"0.510924, 0.942338} {"0.510924, 0.94z338}}]
    olpadpath::loads::pad_loads $corners $slice [file join $casesDir nosuch.sdc]
} -returnCodes error -match glob -result {loads: */loads-lib-garbled/sg13g2_io_typ_1p2V_3p3V_25C.lib: cell sg13g2_IOPadOut16mA pin pad: rise_transition of the timing group from c2p at line * (line *): values row 1: '0.94z338' is not a number}

test loads-6.3 {a pad cell missing from the Liberty and a pad pin without max_capacitance fail before any run} -body {
    set noLimit [edited_corner no-limit typ_1p20V_25C {{max_capacitance : 4.21305;} {}}]
    list [catch {olpadpath::loads::pad_loads [dict create x [dict create stdcell "" io $pads]] $slice [file join $casesDir nosuch.sdc]} message] \
        [string map [list $pads LIB] $message] \
        [catch {olpadpath::loads::pad_loads $noLimit $slice [file join $casesDir nosuch.sdc]} message] $message
} -match glob -result {1 {loads: cell sg13g2_IOPadOut16mA (pin pad) is not in LIB} 1 {paths: pin pad of sg13g2_IOPadOut16mA has no max_capacitance in */loads-lib-no-limit/sg13g2_io_typ_1p2V_3p3V_25C.lib}}

# AGAINST OPENSTA'S OWN CHECKS

test loads-7.1 {with max_capacitance out of the way the 16 mA pad is held by max_transition: OpenSTA takes its load and refuses 10 fF more} -body {
    set corners [edited_corner wide typ_1p20V_25C {{max_capacitance : 4.21305;} {max_capacitance : 5;}}]
    set room [dict get [olpadpath::loads::pad_loads $corners $slice [file join $casesDir padslice.sdc]] loads pad_out16]
    set corner [dict get $corners typ_1p20V_25C]
    set load [dict get $room load_pf]
    list [room_row $room] [violations wide-at $corner [dict create pad_out16 $load pad_io30_out 1]] \
        [violations wide-over $corner [dict create pad_out16 [expr {$load + 0.01}] pad_io30_out 1]]
} -result {{typ_1p20V_25C 5.000000 4.210723 max_transition 4.21} {} {{slew out16_pad/pad}}}

test loads-7.2 {the 30 mA pad is held by max_capacitance at typ_1p50V_25C: OpenSTA takes its load and refuses 10 fF more} -body {
    set room [dict get [olpadpath::loads::pad_loads [olpadpath::paths::process_corners $kit tt] $slice [file join $casesDir padslice.sdc]] loads pad_io30_out]
    set corner [dict get $kit liberty_corners typ_1p50V_25C]
    set load [dict get $room load_pf]
    list [room_row $room] [violations cap-at $corner [dict create pad_out16 1 pad_io30_out $load]] \
        [violations cap-over $corner [dict create pad_out16 1 pad_io30_out [expr {$load + 0.01}]]]
} -result {{typ_1p50V_25C 4.328373 4.347075 max_capacitance 4.32} {} {{capacitance io30o_pad/pad}}}

cleanupTests
