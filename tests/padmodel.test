source [file join [file dirname [file normalize [info script]]] common.tcl]

# Device and cross-domain tables of the pad devices at tt from a sweep of their own lengths, then
# second simulations of each class's devices at the cell's L and at the bias the class reads. The
# tables hold currents per um at W = 1 um and the model scales them by the cell's W, so each
# second simulation is run at W = 1 um and scaled by the cell's W in the same way.

set padKit [olpadpath::kit::resolve ihp-sg13g2]
set padDir [scratch padmodel]
foreach {devices lengths} {{sg13_lv_nmos sg13_lv_pmos} 0.13 {sg13_hv_nmos sg13_hv_pmos} {0.45 0.60}} {
    olpadpath::main [list sweep -devices $devices -corner tt -lengths $lengths -out [file join $padDir devices] \
        -cache [file join $padDir cache] -workers 2]
}
set padTables [olpadpath::padmodel::tables [file join $padDir devices] tt]

proc pad_map {cell pins} {
    return [olpadpath::stagemap::cell $::padKit $cell -pins $pins]
}

# Drain current magnitude in uA of one device at a bias, from a plain .op
proc second_op {name device w l vgs vds temp} {
    lassign [olpadpath::kit::device_corner $::padKit $device tt] library section
    set sign [expr {[string match *pmos $device] ? -1 : 1}]
    set deck [join [list "* second simulation" ".lib $library $section" ".temp $temp" \
        "vdx dx 0 [expr {$sign * $vds}]" "vgx gx 0 [expr {$sign * $vgs}]" "x1 dx gx 0 0 $device w=${w}u l=${l}u ng=1" \
        ".control" "set numdgt = 10" "op" "print i(vdx)" ".endc" ".end"] \n]
    set dir [file join $::padDir second $name]
    olpadpath::pool::prepare $dir $deck [dict get $::padKit spiceinit]
    olpadpath::pool::run [list [dict create name $name dir $dir outputs {}]] -workers 1 -quiet 1
    if {![regexp -line {^i\(vdx\)\s*=\s*(\S+)} [read_text [file join $dir ngspice.log]] -> current]} {
        error "second_op: no current in $dir"
    }
    return [expr {abs($current) * 1e6}]
}

proc near {value reference tolerance} {
    return [expr {abs($value / $reference - 1.0) < $tolerance}]
}

set inMap [pad_map sg13g2_IOPadIn {pad iovdd}]
set outMap [pad_map sg13g2_IOPadOut16mA {c2p vdd}]
set base {vdd 1.20 iovdd 3.30 temp 25}

# CLASSES

test padmodel-1.1 {the sub-stages of the pad input and output stages take their classes} -body {
    set classes {}
    foreach {map net edge kind} [list $inMap Xleveldown/padres fall resistor $inMap Xleveldown/padres_n rise stage \
            $inMap p2c fall stage $outMap Xgatelu/Xngate_levelup/i_n rise stage $outMap Xgatelu/Xngate_levelup/lvld_n fall stage \
            $outMap ngate rise stage $outMap Xgatelu/Xpgate_levelup/lvld_n rise stage $outMap pad fall stage] {
        lappend classes [dict get [olpadpath::padmodel::classify $map $net $edge $kind] class]
    }
    set classes
} -result {passive level_down follower lv_gate ratioed hv_gate hv_gate hv_gate}

test padmodel-1.2 {an edge picks its side: the p2c fall is pulled down by the lv NMOS, its rise up by the lv PMOS} -body {
    lmap edge {fall rise} {
        set sub [olpadpath::padmodel::classify $inMap p2c $edge stage]
        list [dict get $sub switching device] [dict get $sub switching w] [dict get $sub opposing device]
    }
} -result {{sg13_lv_nmos 2.75 sg13_lv_pmos} {sg13_lv_pmos 4.75 sg13_lv_nmos}}

test padmodel-1.3 {every stage of every signal pad cell takes a class on both edges; the clamps of the supply cells fail, held off} -body {
    set library [olpadpath::stagemap::library [dict values [dict get $padKit netlists]]]
    set io [dict get $padKit liberty_corners typ_1p20V_25C io]
    set classes {}
    set failed {}
    foreach cell [lsort [dict keys $library]] {
        if {![string match sg13g2_IOPad* $cell]} {
            continue
        }
        set pins {}
        dict for {pin info} [olpadpath::liberty::read_cell $io $cell] {
            if {[dict get $info direction] in {input inout}} {
                dict set pins $pin [dict get $info related_power_pin]
            }
        }
        dict for {net stage} [dict get [pad_map $cell $pins] stages] {
            foreach edge {rise fall} {
                if {[catch {olpadpath::padmodel::classify [pad_map $cell $pins] $net $edge stage} sub]} {
                    if {![string match "padmodel: the * of * is held off and cannot switch it" $sub]} {
                        error "$cell $net $edge: $sub"
                    }
                    lappend failed $cell
                } else {
                    lappend classes [dict get $sub class]
                }
            }
        }
    }
    list [lsort -unique $failed] [lsort -unique $classes]
} -result {{sg13g2_IOPadAnalog sg13g2_IOPadIOVdd sg13g2_IOPadVdd} {follower hv_gate level_down lv_gate ratioed}}

test padmodel-1.4 {a side of two device models fails: no class covers it} -body {
    set map [olpadpath::stagemap::cell $padKit stagemap_tied -pins {pad iovdd} -netlists [list [file join $casesDir stagemap_tied.spi]]]
    olpadpath::padmodel::classify $map core rise stage
} -returnCodes error -result {padmodel: the pullup of core in stagemap_tied has model sg13_hv_pmos, sg13_lv_pmos; one device of one length is needed}

test padmodel-1.5 {a kind that is neither stage nor resistor, and an edge that is neither rise nor fall, fail} -body {
    list [catch {olpadpath::padmodel::classify $inMap p2c fall wire} one] $one \
        [catch {olpadpath::padmodel::classify $inMap p2c up stage} two] $two
} -result {1 {padmodel: sub-stage kind 'wire' of p2c in sg13g2_IOPadIn is neither stage nor resistor} 1 {padmodel: edge 'up' of p2c in sg13g2_IOPadIn is neither rise nor fall}}

test padmodel-1.6 {a net no stage drives fails} -body {
    olpadpath::padmodel::classify $inMap nosuch fall stage
} -returnCodes error -result {padmodel: sg13g2_IOPadIn has no stage driving nosuch}

# CURRENTS AGAINST SECOND SIMULATIONS

test padmodel-2.1 {lv gate: W times the paper's Ideff of the lv NMOS at vdd, against .op at Idhigh and Idlow bias} -body {
    set sub [olpadpath::padmodel::classify $outMap Xgatelu/Xngate_levelup/i_n fall stage]
    set w [dict get $sub switching w]
    set model [dict get [olpadpath::padmodel::current $padTables $sub $base] current]
    set high [second_op lv_high sg13_lv_nmos 1.0 0.13 1.20 0.60 25]
    set low [second_op lv_low sg13_lv_nmos 1.0 0.13 0.60 1.20 25]
    list [dict get $sub class] [dict get $sub switching device] [near $model [expr {$w * ($high + $low) / 2.0}] 0.005]
} -result {lv_gate sg13_lv_nmos 1}

test padmodel-2.2 {lv gate on its rise: the lv PMOS, so a swapped edge shows} -body {
    set sub [olpadpath::padmodel::classify $outMap Xgatelu/Xngate_levelup/i_n rise stage]
    set w [dict get $sub switching w]
    set model [dict get [olpadpath::padmodel::current $padTables $sub $base] current]
    set high [second_op lvp_high sg13_lv_pmos 1.0 0.13 1.20 0.60 25]
    set low [second_op lvp_low sg13_lv_pmos 1.0 0.13 0.60 1.20 25]
    list [dict get $sub switching device] [near $model [expr {$w * ($high + $low) / 2.0}] 0.005]
} -result {sg13_lv_pmos 1}

test padmodel-2.9 {p2c inverter after the LevelDown: lv NMOS at vdd and its half less the lv PMOS at the half, both gated by the input} -body {
    set sub [olpadpath::padmodel::classify $inMap p2c fall stage]
    set model [olpadpath::padmodel::net_current $padTables $sub {vdd 1.50 iovdd 3.30 temp 25} 0.90]
    set full [second_op p2c_full sg13_lv_nmos 1.0 0.13 0.90 1.50 25]
    set half [second_op p2c_half sg13_lv_nmos 1.0 0.13 0.90 0.75 25]
    set fight [second_op p2c_fight sg13_lv_pmos 1.0 0.13 0.60 0.75 25]
    list [format %.2f [dict get $model gate_on]] [format %.2f [dict get $model gate_off]] \
        [near [dict get $model current] [expr {2.75 * ($full + $half) / 2.0 - 4.75 * $fight}] 0.005]
} -result {0.90 0.60 1}

test padmodel-2.3 {driver on iovdd: W times the hv NMOS Ideff at iovdd, at 0.60 um} -body {
    set sub [olpadpath::padmodel::classify $outMap pad fall stage]
    set w [dict get $sub switching w]
    set model [dict get [olpadpath::padmodel::current $padTables $sub $base] current]
    set high [second_op hv_high sg13_hv_nmos 1.0 0.60 3.30 1.65 25]
    set low [second_op hv_low sg13_hv_nmos 1.0 0.60 1.65 3.30 25]
    list [dict get $sub switching length] [near $model [expr {$w * ($high + $low) / 2.0}] 0.005]
} -result {0.6 1}

test padmodel-2.4 {ratioed pull-down: hv NMOS at vdd averaged over iovdd and its half, less the hv PMOS at iovdd and its half} -body {
    set sub [olpadpath::padmodel::classify $outMap Xgatelu/Xngate_levelup/lvld_n fall stage]
    set model [olpadpath::padmodel::current $padTables $sub $base]
    set full [second_op ls_full sg13_hv_nmos 1.0 0.45 1.20 3.30 25]
    set half [second_op ls_half sg13_hv_nmos 1.0 0.45 1.20 1.65 25]
    set fight [second_op ls_fight sg13_hv_pmos 1.0 0.45 3.30 1.65 25]
    list [dict get $model gate_on] [dict get $model gate_off] \
        [near [dict get $model current] [expr {1.9 * ($full + $half) / 2.0 - 0.3 * $fight}] 0.005]
} -result {1.2 3.30 1}

test padmodel-2.5 {LevelDown inverter with the pad low: the hv PMOS from vdd at vdd and its half, less the hv NMOS gated at the pad} -body {
    set sub [olpadpath::padmodel::classify $inMap Xleveldown/padres_n rise stage]
    set point {vdd 1.50 iovdd 3.30 temp 25}
    set model [olpadpath::padmodel::net_current $padTables $sub $point 0.45]
    set full [second_op ld_full sg13_hv_pmos 1.0 0.45 1.05 1.50 25]
    set half [second_op ld_half sg13_hv_pmos 1.0 0.45 1.05 0.75 25]
    set fight [second_op ld_fight sg13_hv_nmos 1.0 0.45 0.45 0.75 25]
    list [format %.2f [dict get $model gate_on]] [format %.2f [dict get $model gate_off]] \
        [near [dict get $model current] [expr {4.65 * ($full + $half) / 2.0 - 2.65 * $fight}] 0.005]
} -result {1.05 0.45 1}

test padmodel-2.6 {the LevelDown trip: the pad voltage where the net current turns positive, by hand from the two .op currents around it} -body {
    set sub [olpadpath::padmodel::classify $inMap Xleveldown/padres_n rise stage]
    set point {vdd 1.50 iovdd 3.30 temp 25}
    set trip [olpadpath::padmodel::trip $padTables $sub $point]
    set currents {}
    foreach x [list [expr {$trip - 0.01}] [expr {$trip + 0.01}]] {
        set pull [expr {4.65 * ([second_op trip_full_$x sg13_hv_pmos 1.0 0.45 [expr {1.5 - $x}] 1.50 25] \
            + [second_op trip_half_$x sg13_hv_pmos 1.0 0.45 [expr {1.5 - $x}] 0.75 25]) / 2.0}]
        lappend currents [expr {$pull - 2.65 * [second_op trip_fight_$x sg13_hv_nmos 1.0 0.45 $x 0.75 25]}]
    }
    list [expr {$trip > 0.5 && $trip < 1.0}] [expr {[lindex $currents 0] > 0}] [expr {[lindex $currents 1] < 0}]
} -result {1 1 1}

test padmodel-2.7 {ramp share of a same-domain gate by hand from the table's Vtsat and Idsat at iovdd and 0.15 V below} -body {
    set sub [olpadpath::padmodel::classify $outMap ngate rise stage]
    set figures [olpadpath::padmodel::current $padTables $sub $base]
    set rows [dict get $padTables rows sg13_hv_pmos]
    set vt [olpadpath::interp::figure $rows 0.45 25 3.30 vtsat_v]
    set alpha [expr {log([olpadpath::interp::figure $rows 0.45 25 3.30 idsat_ua_um] / [olpadpath::interp::figure $rows 0.45 25 3.15 idsat_ua_um]) / log((3.30 - $vt) / (3.15 - $vt))}]
    set share [expr {(0.5 - (1.0 - $vt / 3.30) / (1.0 + $alpha)) / 0.8}]
    list [expr {abs([olpadpath::padmodel::ramp_share $figures] - $share) < 1e-9}] [expr {$share > 0.1 && $share < 0.4}]
} -result {1 1}

test padmodel-2.8 {a passive sub-stage carries no current} -body {
    olpadpath::padmodel::current $padTables [olpadpath::padmodel::classify $inMap Xleveldown/padres fall resistor] $base
} -returnCodes error -result {padmodel: a passive sub-stage (Xleveldown/padres) carries no current of its own}

# LIMITS

test padmodel-3.1 {a gate at the cross-domain table's highest is read, one just past it is refused} -body {
    list [expr {[olpadpath::padmodel::cross_current $padTables sg13_hv_nmos 0.45 25 3.60 1.65] > 0}] \
        [catch {olpadpath::padmodel::cross_current $padTables sg13_hv_nmos 0.45 25 3.601 1.65} message] $message
} -result {1 1 {padmodel: gate 3.601 V of sg13_hv_nmos lies above the cross-domain table's highest, 3.60 V}}

test padmodel-3.2 {a drain at the lowest low drain is read, one just below it or just above the highest is refused} -body {
    list [expr {[olpadpath::padmodel::cross_current $padTables sg13_hv_pmos 0.45 25 1.2 0.45] > 0}] \
        [catch {olpadpath::padmodel::cross_current $padTables sg13_hv_pmos 0.45 25 1.2 0.449} low] $low \
        [catch {olpadpath::padmodel::cross_current $padTables sg13_hv_pmos 0.45 25 1.2 3.601} high] $high
} -result {1 1 {padmodel: drain 0.449 V of sg13_hv_pmos lies outside the cross-domain table's 0.45 to 3.6 V} 1 {padmodel: drain 3.601 V of sg13_hv_pmos lies outside the cross-domain table's 0.45 to 3.6 V}}

test padmodel-3.3 {a gate below the table's lowest reads the lowest gate's current, whichever gate below it is asked} -body {
    set lowest [olpadpath::padmodel::cross_current $padTables sg13_hv_nmos 0.45 25 0.30 0.75]
    list [expr {$lowest < 1e-3}] [expr {[olpadpath::padmodel::cross_current $padTables sg13_hv_nmos 0.45 25 0.0 0.75] == $lowest}] \
        [expr {[olpadpath::padmodel::cross_current $padTables sg13_hv_nmos 0.45 25 0.2999 0.75] == $lowest}] \
        [expr {[olpadpath::padmodel::cross_current $padTables sg13_hv_nmos 0.45 25 0.31 0.75] > $lowest}]
} -result {1 1 1 1}

# Core supply at which the ratioed pull-down's net current at full input crosses zero
proc ratioed_zero {sub} {
    set low 0.90
    set high 1.20
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[dict get [olpadpath::padmodel::current $::padTables $sub [dict create vdd $middle iovdd 3.30 temp 25]] current] > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

test padmodel-3.4 {a ratioed pull-down just above the core supply where it overtakes its pull-up switches, just below it fails} -body {
    set sub [olpadpath::padmodel::classify $outMap Xgatelu/Xngate_levelup/lvld_n fall stage]
    set zero [ratioed_zero $sub]
    set above [dict create vdd [expr {$zero + 0.005}] iovdd 3.30 temp 25]
    set below [dict create vdd [expr {$zero - 0.005}] iovdd 3.30 temp 25]
    list [expr {$zero > 0.9 && $zero < 1.05}] [expr {[olpadpath::padmodel::trip $padTables $sub $above] > 0}] \
        [catch {olpadpath::padmodel::ramp_charge $padTables $sub $below 25.0} message] [string match "padmodel: *no positive net current*" $message]
} -result {1 1 1 1}

test padmodel-3.5 {a base delay just after the trip time of a cross-domain stage predicts, one just before it fails} -body {
    set sub [dict merge [olpadpath::padmodel::classify $inMap Xleveldown/padres_n rise stage] {delay_ps 500 in_slew_ps 664 slew_ps 384}]
    set trip [olpadpath::padmodel::trip $padTables $sub $base]
    set crossing [expr {(1.65 - $trip) / (0.8 * 3.30 / 664.0)}]
    set point {vdd 1.50 iovdd 3.30 temp 25}
    list [expr {[dict get [olpadpath::padmodel::stage_delay $padTables $sub $base $point [expr {$crossing + 2.0}] 664 664] delay] > 0}] \
        [catch {olpadpath::padmodel::stage_delay $padTables $sub $base $point [expr {$crossing - 2.0}] 664 664} message] \
        [string match "padmodel: Xleveldown/padres_n rise crosses 50 percent *before its net current turns positive" $message]
} -result {1 1 1}

test padmodel-3.6 {an input slew that is not a positive time fails} -body {
    set sub [olpadpath::padmodel::classify $inMap Xleveldown/padres_n rise stage]
    list [catch {olpadpath::padmodel::ramp_charge $padTables $sub $base 0} one] $one \
        [catch {olpadpath::padmodel::ramp_charge $padTables $sub $base x} two]
} -result {1 {padmodel: input slew '0' of Xleveldown/padres_n is not a positive time} 1}

test padmodel-3.7 {the alpha-power exponent is refused where Vtsat lies above the supply 0.15 V below} -body {
    set rows {}
    foreach temp {-40 25 125} {
        foreach vdd {0.60 0.75 0.90 1.05 1.20} {
            lappend rows [dict create length_um 0.13 temp_c $temp vdd_v $vdd idsat_ua_um [expr {100.0 * $vdd}] \
                idhigh_ua_um [expr {90.0 * $vdd}] idlow_ua_um [expr {10.0 * $vdd}] ideff_ua_um [expr {50.0 * $vdd}] vtsat_v 0.62]
        }
    }
    set tables [olpadpath::padmodel::make_tables tt [dict create sg13_lv_nmos $rows] {}]
    set sub [olpadpath::padmodel::classify $outMap Xgatelu/Xngate_levelup/i_n fall stage]
    list [expr {[dict get [olpadpath::padmodel::current $tables $sub {vdd 0.78 iovdd 3.3 temp 25}] alpha] > 0}] \
        [catch {olpadpath::padmodel::current $tables $sub {vdd 0.76 iovdd 3.3 temp 25}} message] $message
} -result {1 1 {padmodel: sg13_lv_nmos at 0.760 V has Vtsat 0.620 V above 0.610 V, where the alpha-power exponent is read}}

# INTERPOLATION OF THE CROSS-DOMAIN TABLE

# Cross-domain table whose corners all differ: ln Id = -2 + 3 Vgs + 0.1 Vds + 0.05 Vgs Vds - 0.004 T
# + 0.001 Vgs T, linear along each axis, so the reading must be exact anywhere on it; rows in the
# order given, so that a table written the other way round must read the same
proc synthetic_cross {path order} {
    set lines [list "# synthetic" "device,corner,length_um,length_role,temp_c,vgs_v,vds_v,id_ua_um"]
    set points {}
    foreach temp {-40 25 125} {
        foreach vds {0.45 0.90 1.65 3.30 3.60} {
            foreach vgs {0.30 0.60 0.90 1.20 1.80 3.30 3.60} {
                set value [expr {exp(-2 + 3 * $vgs + 0.1 * $vds + 0.05 * $vgs * $vds - 0.004 * $temp + 0.001 * $vgs * $temp)}]
                lappend points "sg13_hv_nmos,tt,0.45,fit,$temp,$vgs,$vds,[format %.10g $value]"
            }
        }
    }
    if {$order eq "reversed"} {
        set points [lreverse $points]
    }
    write_text $path [join [concat $lines $points] \n]\n
    return [olpadpath::padmodel::make_tables tt {} [dict create sg13_hv_nmos [olpadpath::padmodel::read_cross $path]]]
}

proc synthetic_value {vgs vds temp} {
    return [expr {exp(-2 + 3 * $vgs + 0.1 * $vds + 0.05 * $vgs * $vds - 0.004 * $temp + 0.001 * $vgs * $temp)}]
}

set crossDir [scratch padmodel-cross]

test padmodel-4.1 {off the grid in gate, in drain and in temperature at once, and in the last interval of each} -body {
    set tables [synthetic_cross [file join $crossDir forward.csv] forward]
    lmap bias {{1.00 1.20 60} {3.45 3.45 100} {0.75 0.60 -10}} {
        lassign $bias vgs vds temp
        near [olpadpath::padmodel::cross_current $tables sg13_hv_nmos 0.45 $temp $vgs $vds] [synthetic_value $vgs $vds $temp] 1e-6
    }
} -result {1 1 1}

test padmodel-4.2 {rows written in the other order read the same} -body {
    set forward [synthetic_cross [file join $crossDir forward.csv] forward]
    set reversed [synthetic_cross [file join $crossDir reversed.csv] reversed]
    lmap bias {{1.00 1.20 60} {3.45 3.45 100}} {
        lassign $bias vgs vds temp
        expr {abs([olpadpath::padmodel::cross_current $forward sg13_hv_nmos 0.45 $temp $vgs $vds] \
            / [olpadpath::padmodel::cross_current $reversed sg13_hv_nmos 0.45 $temp $vgs $vds] - 1.0) < 1e-12}
    }
} -result {1 1}

test padmodel-4.3 {the ramp share reads each table temperature off the grid: unequal figures in both orders of temperature} -body {
    set sub [olpadpath::padmodel::classify $outMap ngate rise stage]
    set cold [olpadpath::padmodel::ramp_share [olpadpath::padmodel::current $padTables $sub {vdd 1.2 iovdd 3.3 temp -40}]]
    set hot [olpadpath::padmodel::ramp_share [olpadpath::padmodel::current $padTables $sub {vdd 1.2 iovdd 3.3 temp 125}]]
    set middle [olpadpath::padmodel::ramp_share [olpadpath::padmodel::current $padTables $sub {vdd 1.2 iovdd 3.3 temp 75}]]
    list [expr {$cold != $hot}] [expr {($middle - $cold) * ($hot - $middle) > 0}]
} -result {1 1}

# MISSING AND GARBLED TABLES

test padmodel-5.1 {a garbled current in a cross-domain table fails naming its row} -body {
    set path [file join $crossDir garbled.csv]
    write_text $path "device,corner,length_um,length_role,temp_c,vgs_v,vds_v,id_ua_um\nsg13_hv_nmos,tt,0.45,fit,25,0.30,0.45,1.0\nsg13_hv_nmos,tt,0.45,fit,25,0.60,0.45,1.O\n"
    olpadpath::padmodel::read_cross $path
} -returnCodes error -match glob -result {padmodel: cross-domain table */garbled.csv row 3: id_ua_um is '1.O', not a number}

test padmodel-5.2 {a cross-domain table with another header fails} -body {
    set path [file join $crossDir header.csv]
    write_text $path "device,corner,length_um,temp_c,vgs_v,vds_v,id_ua_um\n"
    olpadpath::padmodel::read_cross $path
} -returnCodes error -match glob -result {padmodel: cross-domain table */header.csv has header 'device,corner,length_um,temp_c,vgs_v,vds_v,id_ua_um', expected *}

test padmodel-5.3 {a curve whose gates differ from the others fails} -body {
    set path [file join $crossDir gates.csv]
    write_text $path "device,corner,length_um,length_role,temp_c,vgs_v,vds_v,id_ua_um\nsg13_hv_nmos,tt,0.45,fit,25,0.30,0.45,1.0\nsg13_hv_nmos,tt,0.45,fit,25,0.60,0.45,2.0\nsg13_hv_nmos,tt,0.45,fit,25,0.30,0.90,1.0\n"
    olpadpath::padmodel::read_cross $path
} -returnCodes error -match glob -result {padmodel: cross-domain table */gates.csv at 0.45 um, 0.9 V, 25 C has gates 0.30, other curves 0.30 0.60}

test padmodel-5.4 {a process whose tables lack the cross-domain ones fails when a cross-domain class reads them} -body {
    set tables [olpadpath::padmodel::make_tables tt [dict get $padTables rows] {}]
    olpadpath::padmodel::current $tables [olpadpath::padmodel::classify $outMap Xgatelu/Xngate_levelup/lvld_n fall stage] $base
} -returnCodes error -result {padmodel: no cross-domain table of sg13_hv_nmos at tt; run sweep first}

test padmodel-5.5 {a missing device table fails naming it} -body {
    olpadpath::padmodel::tables [file join $crossDir nosuch] tt
} -returnCodes error -match glob -result {device table */nosuch/tt/sg13_lv_nmos.csv does not exist}

test padmodel-5.6 {a point without iovdd, or with a garbled supply, fails} -body {
    set sub [olpadpath::padmodel::classify $outMap pad fall stage]
    list [catch {olpadpath::padmodel::current $padTables $sub {vdd 1.2 temp 25}} one] $one \
        [catch {olpadpath::padmodel::current $padTables $sub {vdd 1.2 iovdd 3.3x temp 25}} two] $two
} -result {1 {padmodel: the point {vdd 1.2 temp 25} gives no supply iovdd} 1 {padmodel: supply iovdd of the point is '3.3x', not a positive voltage}}

# PREDICTION

# Sub-stages of the pad input stage with their 1.20 V, 25 C delays and slews (ps)
proc input_links {} {
    set links {}
    foreach {net edge kind delay inSlew slew} {
        Xleveldown/padres fall resistor 9.405 666.698 664.027
        Xleveldown/padres_n rise stage 585.825 664.027 384.490
        p2c fall stage 64.411 384.490 98.048
    } {
        lappend links [dict merge [olpadpath::padmodel::classify $::inMap $net $edge $kind] \
            [dict create delay_ps $delay in_slew_ps $inSlew slew_ps $slew]]
    }
    return $links
}

test padmodel-6.1 {at the base point every sub-stage keeps its own delay and slews} -body {
    lmap sub [olpadpath::padmodel::predict $padTables [input_links] $base $base iovdd fall] {
        format "%.3f %.3f %.3f" [dict get $sub delay_ps] [dict get $sub in_slew_ps] [dict get $sub slew_ps]
    }
} -result {{9.405 666.698 664.027} {585.825 664.027 384.490} {64.411 384.490 98.048}}

test padmodel-6.2 {the p2c input slew is the LevelDown output slew carried to the point, and the pad keeps its own} -body {
    set point {vdd 1.50 iovdd 3.30 temp 25}
    lassign [olpadpath::padmodel::predict $padTables [input_links] $base $point iovdd fall] resistor leveldown p2c
    list [format %.3f [dict get $resistor in_slew_ps]] [expr {abs([dict get $p2c in_slew_ps] - [dict get $leveldown slew_ps]) < 1e-9}] \
        [expr {[dict get $leveldown slew_ps] < 384.490}] [expr {[dict get $leveldown delay_ps] < 585.825}]
} -result {666.698 1 1 1}

test padmodel-6.3 {an input on the core supply follows the lv CV/Ideff of its edge, so a swapped edge shows} -body {
    set point {vdd 1.50 iovdd 3.30 temp 25}
    set rise [olpadpath::padmodel::source_ratio $padTables vdd rise $base $point]
    set fall [olpadpath::padmodel::source_ratio $padTables vdd fall $base $point]
    set rows [dict get $padTables rows sg13_lv_pmos]
    set here [olpadpath::derate::device_current $rows "" 0.13 25 1.50]
    set there [olpadpath::derate::device_current $rows "" 0.13 25 1.20]
    list [expr {abs($rise - (1.50 / [dict get $here ideff]) / (1.20 / [dict get $there ideff])) < 1e-12}] [expr {$rise != $fall}] \
        [olpadpath::padmodel::source_ratio $padTables iovdd rise $base $point]
} -result {1 1 1.0}

test padmodel-6.4 {a sub-stage without its base slew fails} -body {
    set links [input_links]
    lset links 1 [dict remove [lindex $links 1] in_slew_ps]
    olpadpath::padmodel::predict $padTables $links $base {vdd 1.50 iovdd 3.30 temp 25} iovdd fall
} -returnCodes error -result {padmodel: sub-stage Xleveldown/padres_n has no number for in_slew_ps}

file delete -force $padDir $crossDir
cleanupTests
