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

cleanupTests
