source [file join [file dirname [file normalize [info script]]] common.tcl]

# One line per stage: output, output domain, ratioed, then devices, gates and gate domain of each side
proc stage_lines {map} {
    set lines {}
    dict for {net stage} [dict get $map stages] {
        set line [list $net [dict get $stage output_domain] [dict get $stage ratioed]]
        foreach side {pulldown pullup} {
            foreach key {devices gates domain} {
                lappend line [dict get $stage $side $key]
            }
        }
        lappend lines $line
    }
    return $lines
}

# Gate net, gate domain and on-state |Vgs| supply of each transistor
proc drive_lines {map} {
    set lines {}
    foreach name [lsort [dict keys [dict get $map transistors]]] {
        set device [dict get $map transistors $name]
        lappend lines [list $name [dict get $device gate] [dict get $device gate_domain] [dict get $device vgs_supply]]
    }
    return $lines
}

test stagemap-1.1 {sg13g2_LevelUpInv: the latch stages are ratioed, gated from vdd and pulled up to iovdd} -body {
    set map [olpadpath::stagemap::cell [olpadpath::kit::resolve ihp-sg13g2] sg13g2_LevelUpInv -pins {i vdd}]
    join [stage_lines $map] \n
} -result {i_n vdd 0 sg13_lv_nmos i vdd sg13_lv_pmos i vdd
lvld iovdd 1 sg13_hv_nmos i vdd sg13_hv_pmos lvld_n iovdd
lvld_n iovdd 1 sg13_hv_nmos i_n vdd sg13_hv_pmos lvld iovdd
o iovdd 0 sg13_hv_nmos lvld_n iovdd sg13_hv_pmos lvld_n iovdd}

test stagemap-1.2 {sg13g2_LevelUpInv: Xn_lvld_n on i_n fights the weak Xp_lvld_n} -body {
    set stage [dict get [olpadpath::stagemap::cell [olpadpath::kit::resolve ihp-sg13g2] sg13g2_LevelUpInv -pins {i vdd}] stages lvld_n]
    list [dict get $stage nets] [dict get $stage pulldown] [dict get $stage pullup]
} -result {lvld_n {transistors Xn_lvld_n devices sg13_hv_nmos class hv polarity n gates i_n domain vdd w 1.9 wl 4.22222} {transistors Xp_lvld_n devices sg13_hv_pmos class hv polarity p gates lvld domain iovdd w 0.3 wl 0.666667}}

test stagemap-1.3 {sg13g2_LevelUpInv: each transistor's on-state drive} -body {
    join [drive_lines [olpadpath::stagemap::cell [olpadpath::kit::resolve ihp-sg13g2] sg13g2_LevelUpInv -pins {i vdd}]] \n
} -result {Xn_i_inv i vdd vdd
Xn_lvld i vdd vdd
Xn_lvld_n i_n vdd vdd
Xn_lvld_n_inv lvld_n iovdd iovdd
Xp_i_inv i vdd vdd
Xp_lvld lvld_n iovdd iovdd
Xp_lvld_n lvld iovdd iovdd
Xp_lvld_n_inv lvld_n iovdd iovdd}

test stagemap-1.4 {sg13g2_LevelUp: the same latch with i and i_n swapped on its pull-downs} -body {
    join [stage_lines [olpadpath::stagemap::cell [olpadpath::kit::resolve ihp-sg13g2] sg13g2_LevelUp -pins {i vdd}]] \n
} -result {i_n vdd 0 sg13_lv_nmos i vdd sg13_lv_pmos i vdd
lvld iovdd 1 sg13_hv_nmos i_n vdd sg13_hv_pmos lvld_n iovdd
lvld_n iovdd 1 sg13_hv_nmos i vdd sg13_hv_pmos lvld iovdd
o iovdd 0 sg13_hv_nmos lvld_n iovdd sg13_hv_pmos lvld_n iovdd}

test stagemap-1.5 {sg13g2_LevelDown: the hv inverter on vdd takes its gate from the pad through the protection resistor} -body {
    join [stage_lines [olpadpath::stagemap::cell [olpadpath::kit::resolve ihp-sg13g2] sg13g2_LevelDown -pins {pad iovdd}]] \n
} -result {core vdd 0 sg13_lv_nmos padres_n vdd sg13_lv_pmos padres_n vdd
padres_n vdd 0 sg13_hv_nmos padres iovdd sg13_hv_pmos padres iovdd}

test stagemap-1.6 {sg13g2_LevelDown: the hv PMOS is driven by the core supply, the hv NMOS by iovdd} -body {
    join [drive_lines [olpadpath::stagemap::cell [olpadpath::kit::resolve ihp-sg13g2] sg13g2_LevelDown -pins {pad iovdd}]] \n
} -result {Xn_hvinv padres iovdd iovdd
Xn_lvinv padres_n vdd vdd
Xp_hvinv padres iovdd vdd
Xp_lvinv padres_n vdd vdd}

test stagemap-1.7 {sg13g2_a21oi_1: one lv stage on VDD, its inputs on the cell's only supply} -body {
    set map [olpadpath::stagemap::cell [olpadpath::kit::resolve ihp-sg13g2] sg13g2_a21oi_1]
    set stage [dict get $map stages Y]
    list [dict get $map supplies] [dict get $map grounds] [dict get $map pins] [dict keys [dict get $map stages]] \
        [dict get $stage nets] [dict get $stage output_domain] [dict get $stage ratioed] \
        [dict get $stage pulldown] [dict get $stage pullup]
} -result {VDD VSS {Y VDD A1 VDD A2 VDD B1 VDD} Y {Y net1 net2} VDD 0 {transistors {XN0 XN1 XN2} devices sg13_lv_nmos class lv polarity n gates {A1 A2 B1} domain VDD w 2.22 wl 17.0769} {transistors {XP0 XP1 XP2} devices sg13_lv_pmos class lv polarity p gates {A1 A2 B1} domain VDD w 3.36 wl 25.8462}}

test stagemap-1.8 {sg13g2_IOPadOut16mA: the level shifter under two levels of hierarchy} -body {
    set map [olpadpath::stagemap::cell [olpadpath::kit::resolve ihp-sg13g2] sg13g2_IOPadOut16mA -pins {c2p vdd}]
    set stage [dict get $map stages Xgatelu/Xngate_levelup/lvld_n]
    list [dict get $stage ratioed] [dict get $stage pulldown transistors] [dict get $stage pulldown gates] \
        [dict get $stage pulldown domain] [dict get $stage output_domain] [dict get $map stages pad pullup gates]
} -result {1 Xgatelu/Xngate_levelup/Xn_lvld_n Xgatelu/Xngate_levelup/i_n vdd iovdd pgate}

test stagemap-2.1 {an unknown cell fails naming it} -body {
    olpadpath::stagemap::cell [olpadpath::kit::resolve ihp-sg13g2] sg13g2_LevelSideways
} -returnCodes error -match glob -result {stage map: cell 'sg13g2_LevelSideways' is in none of the netlists *}

test stagemap-2.2 {a two-supply cell without the supply of its input pin fails naming the gate net} -body {
    olpadpath::stagemap::cell [olpadpath::kit::resolve ihp-sg13g2] sg13g2_LevelUpInv
} -returnCodes error -match glob -result {stage map: gate net 'i' of cell 'sg13g2_LevelUpInv' has no driving stage, rail or pin supply*}

test stagemap-2.3 {a pin supply that is not a supply of the cell fails} -body {
    olpadpath::stagemap::cell [olpadpath::kit::resolve ihp-sg13g2] sg13g2_LevelUpInv -pins {i vss}
} -returnCodes error -result {stage map: supply 'vss' of pin 'i' is not a supply of cell 'sg13g2_LevelUpInv' (supplies: vdd iovdd)}

test stagemap-2.4 {an X line whose model name is gone fails naming the line} -body {
    olpadpath::stagemap::cell [olpadpath::kit::resolve ihp-sg13g2] sg13g2_LevelUpInv -pins {i vdd} \
        -netlists [list [file join $casesDir stagemap_garbled.spi]]
} -returnCodes error -match glob -result {stage map: *stagemap_garbled.spi:5: Xn_lvld_n names 'vss', which is neither a subcircuit of the netlists nor a device of the kit}

test stagemap-2.5 {an X line with parameters only fails} -body {
    olpadpath::stagemap::cell [olpadpath::kit::resolve ihp-sg13g2] sg13g2_LevelUpInv -pins {i vdd} \
        -netlists [list [file join $casesDir stagemap_bare.spi]]
} -returnCodes error -match glob -result {stage map: *stagemap_bare.spi:5: Xn_lvld_n has no subcircuit or model name after its nodes}

test stagemap-3.1 {a continued line, a gate behind a resistor and a pull-up held off through a resistor} -body {
    set map [olpadpath::stagemap::cell [olpadpath::kit::resolve ihp-sg13g2] stagemap_tied -pins {pad iovdd} \
        -netlists [list [file join $casesDir stagemap_tied.spi]]]
    set stage [dict get $map stages core]
    list [stage_lines $map] [drive_lines $map] [dict get $stage pullup w] [dict get $stage pullup wl] \
        [dict get $map transistors Xn_hvinv l]
} -result {{{core vdd 0 sg13_lv_nmos padres_n vdd {sg13_hv_pmos sg13_lv_pmos} {off padres_n} {iovdd vdd}} {padres_n vdd 0 sg13_hv_nmos padres iovdd sg13_hv_pmos padres iovdd}} {{Xn_hvinv padres iovdd iovdd} {Xn_lvinv padres_n vdd vdd} {Xp_hvinv padres iovdd vdd} {Xp_lvinv padres_n vdd vdd} {Xp_off off iovdd {}}} 18.07 58.7385 0.45}

cleanupTests
