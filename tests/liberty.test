source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $topDir lib olpadpath liberty.tcl]

set libraries [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref]
set stdcellTyp [file join $libraries sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set ioTyp [file join $libraries sg13g2_io lib sg13g2_io_typ_1p2V_3p3V_25C.lib]

# Kit stdcell header

test liberty-1.1 {stdcell typ_1p20V_25C units are 1 ns and 1 pF} -body {
    set header [olpadpath::liberty::read_header $stdcellTyp stdcell]
    list [dict get $header time_unit_s] [dict get $header capacitance_unit_f]
} -result {1e-9 1e-12}

test liberty-1.2 {stdcell typ_1p20V_25C operates at 1.2 V and 25 C} -body {
    set header [olpadpath::liberty::read_header $stdcellTyp stdcell]
    list [dict get $header operating_conditions voltage] [dict get $header operating_conditions temperature]
} -result {1.2 25}

test liberty-1.3 {stdcell typ_1p20V_25C slew thresholds are 20 and 80 percent} -body {
    set header [olpadpath::liberty::read_header $stdcellTyp stdcell]
    lmap key {slew_lower_threshold_rise slew_lower_threshold_fall slew_upper_threshold_rise slew_upper_threshold_fall} {
        dict get $header $key
    }
} -result {0.2 0.2 0.8 0.8}

test liberty-1.4 {stdcell typ_1p20V_25C delay thresholds are 50 percent} -body {
    set header [olpadpath::liberty::read_header $stdcellTyp stdcell]
    lmap key {input_threshold_rise input_threshold_fall output_threshold_rise output_threshold_fall} {
        dict get $header $key
    }
} -result {0.5 0.5 0.5 0.5}

test liberty-1.5 {a stdcell supply is the operating voltage, with or without a pin supply} -body {
    set header [olpadpath::liberty::read_header $stdcellTyp stdcell]
    list [olpadpath::liberty::supply $header] [olpadpath::liberty::supply $header VDD] [dict get $header voltage_map]
} -result {1.2 1.2 {}}

# Kit io header

test liberty-2.1 {io typ_1p2V_3p3V_25C slew thresholds are 10 and 90 percent} -body {
    set header [olpadpath::liberty::read_header $ioTyp io]
    lmap key {slew_lower_threshold_rise slew_lower_threshold_fall slew_upper_threshold_rise slew_upper_threshold_fall} {
        dict get $header $key
    }
} -result {0.1 0.1 0.9 0.9}

test liberty-2.2 {io typ_1p2V_3p3V_25C maps vdd to 1.2 V and iovdd to 3.3 V} -body {
    set header [olpadpath::liberty::read_header $ioTyp io]
    list [dict get $header voltage_map vdd] [dict get $header voltage_map iovdd]
} -result {1.2 3.3}

test liberty-2.3 {stdcell and io slew thresholds differ} -body {
    set stdcell [olpadpath::liberty::read_header $stdcellTyp stdcell]
    set io [olpadpath::liberty::read_header $ioTyp io]
    lmap key {slew_lower_threshold_rise slew_upper_threshold_fall} {
        expr {[dict get $stdcell $key] != [dict get $io $key]}
    }
} -result {1 1}

# Kit cells

test liberty-3.1 {IOPadOut16mA pad supply is iovdd, 3.3 V} -body {
    set header [olpadpath::liberty::read_header $ioTyp io]
    set pins [olpadpath::liberty::read_cell $ioTyp sg13g2_IOPadOut16mA]
    olpadpath::liberty::supply $header [dict get $pins pad related_power_pin]
} -result 3.3

test liberty-3.2 {IOPadOut16mA c2p supply is vdd, 1.2 V} -body {
    set header [olpadpath::liberty::read_header $ioTyp io]
    set pins [olpadpath::liberty::read_cell $ioTyp sg13g2_IOPadOut16mA]
    olpadpath::liberty::supply $header [dict get $pins c2p related_power_pin]
} -result 1.2

test liberty-3.3 {IOPadOut16mA pad drive current is 16} -body {
    dict get [olpadpath::liberty::read_cell $ioTyp sg13g2_IOPadOut16mA] pad drive_current
} -result 16

test liberty-3.4 {IOPadOut16mA pad has one arc from c2p; internal power groups are no arcs} -body {
    dict get [olpadpath::liberty::read_cell $ioTyp sg13g2_IOPadOut16mA] pad arcs
} -result {{related_pin c2p timing_sense positive_unate timing_type combinational}}

test liberty-3.5 {dfrbp_1 Q arcs are the CLK edge and the reset} -body {
    dict get [olpadpath::liberty::read_cell $stdcellTyp sg13g2_dfrbp_1] Q arcs
} -result {{related_pin CLK timing_sense non_unate timing_type rising_edge} {related_pin RESET_B timing_sense positive_unate timing_type clear}}

test liberty-3.6 {a pin group naming two pins gives both} -body {
    set pins [olpadpath::liberty::read_cell [file join $casesDir liberty_cells.lib] pair_nand]
    list [dict keys $pins] [dict get $pins B capacitance]
} -result {{A B Y} 0.002}

test liberty-3.7 {a timing group without timing_type is combinational} -body {
    set pins [olpadpath::liberty::read_cell [file join $casesDir liberty_cells.lib] pair_nand]
    lmap arc [dict get $pins Y arcs] {dict get $arc timing_type}
} -result {combinational combinational}

# Operating conditions choice

test liberty-4.1 {of two operating_conditions the default one is taken, though it comes second} -body {
    set header [olpadpath::liberty::read_header [file join $casesDir liberty_two_conditions.lib] stdcell]
    dict get $header operating_conditions
} -result {name typical process 1 temperature 25 voltage 1.2}

test liberty-4.2 {two operating_conditions and no default fail} -body {
    olpadpath::liberty::read_header [file join $casesDir liberty_two_conditions_no_default.lib] stdcell
} -returnCodes error -match glob -result {liberty: */liberty_two_conditions_no_default.lib: 2 operating_conditions groups (fast, typical) and no default_operating_conditions*}

# Broken inputs

test liberty-5.1 {an io header without iovdd in its voltage_map fails} -body {
    olpadpath::liberty::read_header [file join $casesDir liberty_io_no_iovdd.lib] io
} -returnCodes error -match glob -result {liberty: */liberty_io_no_iovdd.lib: voltage_map lacks iovdd, which an io library needs (found: vdd, iovss, vss)}

test liberty-5.2 {a garbled slew_upper_threshold_pct_rise fails} -body {
    olpadpath::liberty::read_header [file join $casesDir liberty_garbled_slew.lib] stdcell
} -returnCodes error -match glob -result {liberty: */liberty_garbled_slew.lib: slew_upper_threshold_pct_rise is '8O', not a percentage*}

test liberty-5.3 {a header without time_unit fails} -body {
    olpadpath::liberty::read_header [file join $casesDir liberty_no_time_unit.lib] stdcell
} -returnCodes error -match glob -result {liberty: */liberty_no_time_unit.lib: time_unit is missing}

test liberty-5.4 {the stdcell header read as class io fails on its missing voltage_map} -body {
    olpadpath::liberty::read_header $stdcellTyp io
} -returnCodes error -match glob -result {liberty: */sg13g2_stdcell_typ_1p20V_25C.lib: voltage_map lacks vdd, vss, iovdd, iovss, which an io library needs (found: none)}

test liberty-5.5 {a missing file fails} -body {
    olpadpath::liberty::read_header [file join $casesDir liberty_absent.lib] stdcell
} -returnCodes error -match glob -result {liberty: cannot read */liberty_absent.lib*}

test liberty-5.6 {a missing cell fails naming it} -body {
    olpadpath::liberty::read_cell $ioTyp sg13g2_IOPadOut99mA
} -returnCodes error -match glob -result {liberty: */sg13g2_io_typ_1p2V_3p3V_25C.lib has no cell 'sg13g2_IOPadOut99mA'}

test liberty-5.7 {a cell with a bus group fails} -body {
    olpadpath::liberty::read_cell [file join $casesDir liberty_cells.lib] word_buffer
} -returnCodes error -match glob -result {liberty: */liberty_cells.lib: cell word_buffer has a bus group (data) at line *}

test liberty-5.8 {an io supply missing from the voltage_map fails} -body {
    olpadpath::liberty::supply [olpadpath::liberty::read_header $ioTyp io] vddx
} -returnCodes error -match glob -result {liberty: library sg13g2_io_typ_1p2V_3p3V_25C has no voltage_map entry for 'vddx'*}

cleanupTests
