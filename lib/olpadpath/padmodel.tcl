namespace eval olpadpath::padmodel {
    # Devices read for the pad sub-stages
    variable devices {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}

    # Supply step below the stage's own at which Idsat is read for the alpha-power exponent
    variable alphaStep 0.15

    # Time steps over the input ramp of a cross-domain stage
    variable rampSteps 400

    # 10-90 slews over a full ramp
    variable slewSpan 0.8

    variable loaded {}
    variable serial 0
}

# TABLES

# Device and cross-domain tables of one process, read once per folder
proc olpadpath::padmodel::tables {folder process} {
    variable devices
    variable loaded
    set key [list [file normalize $folder] $process]
    if {[dict exists $loaded $key]} {
        return [dict get $loaded $key]
    }
    set rows {}
    set cross {}
    foreach device $devices {
        dict set rows $device [olpadpath::sweep::read_table [olpadpath::sweep::table_path $folder $process $device]]
        set crossPath [file join $folder $process $device.cross.csv]
        if {[file exists $crossPath]} {
            dict set cross $device [read_cross $crossPath]
        }
    }
    set result [make_tables $process $rows $cross]
    dict set loaded $key $result
    return $result
}

# Tables of a process from device rows and cross-domain indexes, each set with a serial of its own
# that keys the gate curves read from it
proc olpadpath::padmodel::make_tables {process rows cross} {
    variable serial
    incr serial
    return [dict create id $serial process $process rows $rows cross $cross]
}

# Cross-domain table as length -> vds -> temp -> {vgs ln(Id)} sorted by gate; every drain and
# temperature of a length must hold the same gates, because the table is read gate curve by gate curve
proc olpadpath::padmodel::read_cross {path} {
    set channel [open $path r]
    set lines [lsearch -all -inline -not -regexp [split [string trim [read $channel]] \n] {^#}]
    close $channel
    set header device,corner,length_um,length_role,temp_c,vgs_v,vds_v,id_ua_um
    if {[lindex $lines 0] ne $header} {
        error "padmodel: cross-domain table $path has header '[lindex $lines 0]', expected '$header'"
    }
    set index {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 8} {
            error "padmodel: cross-domain table $path row $number has [llength $fields] fields, expected 8"
        }
        lassign $fields device corner length role temp vgs vds current
        foreach {name value} [list length_um $length temp_c $temp vgs_v $vgs vds_v $vds id_ua_um $current] {
            if {![olpadpath::is_number $value]} {
                error "padmodel: cross-domain table $path row $number: $name is '$value', not a number"
            }
        }
        if {$current <= 0} {
            error "padmodel: cross-domain table $path row $number: id_ua_um is $current; its logarithm is undefined"
        }
        dict lappend index [format %g $length] [list [format %g $vds] [format %g $temp] $vgs [expr {log($current)}]]
    }
    if {[dict size $index] == 0} {
        error "padmodel: cross-domain table $path has no rows"
    }
    set result {}
    dict for {length points} $index {
        set curves {}
        foreach point $points {
            lassign $point vds temp vgs value
            dict lappend curves $vds $temp [list $vgs $value]
        }
        set gates ""
        set byDrain {}
        foreach vds [lsort -real [dict keys $curves]] {
            set byTemp {}
            foreach {temp curve} [dict get $curves $vds] {
                dict lappend byTemp $temp $curve
            }
            foreach temp [lsort -real [dict keys $byTemp]] {
                set curve [lsort -real -index 0 [dict get $byTemp $temp]]
                set these [lmap point $curve {lindex $point 0}]
                if {$gates eq ""} {
                    set gates $these
                } elseif {$these ne $gates} {
                    error "padmodel: cross-domain table $path at $length um, $vds V, $temp C has gates $these, other curves $gates"
                }
                dict set byDrain $vds $temp $curve
            }
        }
        dict set result $length [dict create gates $gates drains $byDrain]
    }
    return $result
}

# Drain current in uA/um from a cross-domain table: ln Id by the quadratic in temperature at each
# table gate and drain, then by monotone cubic in drain, then in gate. A gate below the table's
# lowest is read at that gate, where the device is off (below 1 nA/um).
proc olpadpath::padmodel::cross_current {tables device length temp vgs vds} {
    set curve [gate_curve $tables $device $length $temp $vds]
    set gates [lmap point $curve {lindex $point 0}]
    set values [lmap point $curve {lindex $point 1}]
    if {$vgs > [lindex $gates end] + 1e-9} {
        error [format "padmodel: gate %.3f V of %s lies above the cross-domain table's highest, %s V" $vgs $device [lindex $gates end]]
    }
    set vgs [expr {max($vgs, [lindex $gates 0])}]
    return [expr {exp([olpadpath::interp::monotone_cubic $gates $values $vgs])}]
}

# Gate curve {vgs ln(Id)} at one temperature and drain, kept per process and bias
proc olpadpath::padmodel::gate_curve {tables device length temp vds} {
    variable curves
    set key [list [dict get $tables id] $device $length $temp $vds]
    if {[info exists curves($key)]} {
        return $curves($key)
    }
    if {![dict exists $tables cross $device]} {
        error "padmodel: no cross-domain table of $device at [dict get $tables process]; run sweep first"
    }
    set lengthKey [format %g $length]
    if {![dict exists $tables cross $device $lengthKey]} {
        error "padmodel: the cross-domain table of $device has no row at $length um"
    }
    set table [dict get $tables cross $device $lengthKey]
    set drains [lsort -real [dict keys [dict get $table drains]]]
    if {$vds < [lindex $drains 0] - 1e-9 || $vds > [lindex $drains end] + 1e-9} {
        error [format "padmodel: drain %.3f V of %s lies outside the cross-domain table's %s to %s V" \
            $vds $device [lindex $drains 0] [lindex $drains end]]
    }
    set curve {}
    set index 0
    foreach gate [dict get $table gates] {
        set byDrain {}
        foreach drain $drains {
            set temps [lsort -real [dict keys [dict get $table drains $drain]]]
            set values [lmap t $temps {lindex [dict get $table drains $drain $t] $index 1}]
            lappend byDrain [olpadpath::interp::quadratic $temps $values $temp]
        }
        lappend curve [list $gate [olpadpath::interp::monotone_cubic $drains $byDrain $vds]]
        incr index
    }
    set curves($key) $curve
    return $curve
}

# CLASSES

# Class of one sub-stage from the stage map: passive for a resistor, else by its devices and supplies
proc olpadpath::padmodel::classify {map net edge kind} {
    set cell [dict get $map cell]
    if {$edge ni {rise fall}} {
        error "padmodel: edge '$edge' of $net in $cell is neither rise nor fall"
    }
    if {$kind eq "resistor"} {
        return [dict create class passive net $net edge $edge ratioed 0]
    }
    if {$kind ne "stage"} {
        error "padmodel: sub-stage kind '$kind' of $net in $cell is neither stage nor resistor"
    }
    if {![dict exists $map stages $net]} {
        error "padmodel: $cell has no stage driving $net"
    }
    set stage [dict get $map stages $net]
    lassign [expr {$edge eq "fall" ? {pulldown pullup} : {pullup pulldown}}] side other
    set switching [side_device $map $net $side]
    set opposing [side_device $map $net $other]
    set output [dict get $stage output_domain]
    set common [dict create net $net edge $edge output $output switching $switching opposing $opposing \
        ratioed [dict get $stage ratioed]]

    if {[dict get $stage ratioed] && $edge eq "fall"} {
        if {[dict get $opposing drive] ne $output} {
            error "padmodel: the pull-up of ratioed $net in $cell is driven from [dict get $opposing drive], its output swings to $output; no class covers that"
        }
        if {[dict get $switching drive] eq $output} {
            error "padmodel: ratioed $net in $cell is pulled down from its own supply $output; no class covers that"
        }
        return [dict merge $common [dict create class ratioed input [dict get $switching domain]]]
    }
    if {[dict get $switching drive] eq $output && [dict get $switching domain] eq $output} {
        if {[follows_level_down $map [dict get $switching gates]]} {
            return [dict merge $common [dict create class follower input $output]]
        }
        set class [expr {[dict get $switching class] eq "lv" ? "lv_gate" : "hv_gate"}]
        return [dict merge $common [dict create class $class input $output]]
    }
    if {![dict get $stage ratioed] && [dict get $switching gates] eq [dict get $opposing gates]} {
        return [dict merge $common [dict create class level_down input [dict get $switching domain]]]
    }
    error "padmodel: $net $edge in $cell is gated from [dict get $switching domain] with drive [dict get $switching drive] and swings to $output; no class covers it"
}

# A gate net driven by an inverter whose gates swing on another supply than its output, so that
# its slow output is the whole input ramp of the gate it drives
proc olpadpath::padmodel::follows_level_down {map gates} {
    if {[llength $gates] != 1 || ![dict exists $map stages $gates]} {
        return 0
    }
    set driver [dict get $map stages $gates]
    if {[dict get $driver ratioed]} {
        return 0
    }
    foreach side {pulldown pullup} {
        if {[dict get $driver $side domain] eq [dict get $driver output_domain]} {
            return 0
        }
    }
    return 1
}

# One device model, length, gate net and supplies for a side of a stage
proc olpadpath::padmodel::side_device {map net side} {
    set stage [dict get $map stages $net]
    set names [dict get $stage $side transistors]
    set cell [dict get $map cell]
    if {[llength $names] == 0} {
        error "padmodel: $net in $cell has no $side"
    }
    set facts {}
    foreach key {model l gate_domain vgs_supply class polarity} {
        set values [lsort -unique [lmap name $names {dict get $map transistors $name $key}]]
        if {[llength $values] != 1} {
            error "padmodel: the $side of $net in $cell has $key [join $values {, }]; one device of one length is needed"
        }
        dict set facts $key [lindex $values 0]
    }
    if {[dict get $facts vgs_supply] eq ""} {
        error "padmodel: the $side of $net in $cell is held off and cannot switch it"
    }
    return [dict create device [dict get $facts model] length [dict get $facts l] w [dict get $stage $side w] \
        gates [dict get $stage $side gates] domain [dict get $facts gate_domain] drive [dict get $facts vgs_supply] \
        class [dict get $facts class] polarity [dict get $facts polarity]]
}

proc olpadpath::padmodel::supply {point name} {
    if {![dict exists $point $name]} {
        error "padmodel: the point [list $point] gives no supply $name"
    }
    set value [dict get $point $name]
    if {![olpadpath::is_number $value] || $value <= 0} {
        error "padmodel: supply $name of the point is '$value', not a positive voltage"
    }
    return $value
}

proc olpadpath::padmodel::temperature {point} {
    if {![dict exists $point temp] || ![olpadpath::is_number [dict get $point temp]]} {
        error "padmodel: the point [list $point] gives no temperature"
    }
    return [dict get $point temp]
}

# CURRENTS

# Current of a sub-stage at a point, in uA, with the swing it moves and the figures that set it.
# Same-domain gates take the paper's Ideff at their supply; a ratioed pull-down, a cross-domain
# inverter and the gate that follows one take the net current with their input at its full swing.
proc olpadpath::padmodel::current {tables sub point} {
    switch -- [dict get $sub class] {
        passive {
            error "padmodel: a passive sub-stage ([dict get $sub net]) carries no current of its own"
        }
        lv_gate - hv_gate {
            return [same_domain $tables $sub $point]
        }
        ratioed - level_down - follower {
            set vin [supply $point [dict get $sub input]]
            return [net_current $tables $sub $point [expr {[dict get $sub edge] eq "fall" ? $vin : 0.0}]]
        }
        default {
            error "padmodel: class '[dict get $sub class]' is none of passive, lv_gate, hv_gate, ratioed, level_down, follower"
        }
    }
}

# Paper's Ideff at the output supply, with Vtsat and the alpha-power exponent of Idsat there
proc olpadpath::padmodel::same_domain {tables sub point} {
    variable alphaStep
    set device [dict get $sub switching device]
    set length [dict get $sub switching length]
    set rows [dict get $tables rows $device]
    set temp [temperature $point]
    set vdd [supply $point [dict get $sub output]]
    set figures [olpadpath::derate::device_current $rows "" $length $temp $vdd]
    set vt [dict get $figures vtsat]
    set lower [expr {$vdd - $alphaStep}]
    set below [olpadpath::interp::figure $rows $length $temp $lower idsat_ua_um]
    if {$lower - $vt <= 0} {
        error [format "padmodel: %s at %.3f V has Vtsat %.3f V above %.3f V, where the alpha-power exponent is read" $device $vdd $vt $lower]
    }
    set alpha [expr {log([dict get $figures idsat] / $below) / log(($vdd - $vt) / ($lower - $vt))}]
    return [dict create current [expr {[dict get $sub switching w] * [dict get $figures ideff]}] swing $vdd \
        ideff [dict get $figures ideff] idhigh [dict get $figures idhigh] idlow [dict get $figures idlow] \
        vt $vt alpha $alpha]
}

# Gate-source voltage of a side with the input at x: a device gated by the input follows it, from
# ground for an NMOS and from the output supply for a PMOS; one gated elsewhere is fully on
proc olpadpath::padmodel::gate_drive {device input x point output} {
    if {[dict get $device gates] ne $input} {
        return [supply $point [dict get $device drive]]
    }
    return [expr {[dict get $device polarity] eq "n" ? $x : [supply $point $output] - $x}]
}

# Net current in uA with the input at x: the switching device averaged over its drain at the
# output's start and 50 percent points, less the opposing device at the 50 percent point
proc olpadpath::padmodel::net_current {tables sub point x} {
    set temp [temperature $point]
    set output [dict get $sub output]
    set vout [supply $point $output]
    set input [dict get $sub switching gates]
    set switching [dict get $sub switching]
    set opposing [dict get $sub opposing]
    set gateOn [gate_drive $switching $input $x $point $output]
    set gateOff [gate_drive $opposing $input $x $point $output]
    set pull [expr {([cross_current $tables [dict get $switching device] [dict get $switching length] $temp $gateOn $vout] \
        + [cross_current $tables [dict get $switching device] [dict get $switching length] $temp $gateOn [expr {$vout / 2.0}]]) / 2.0}]
    set fight [cross_current $tables [dict get $opposing device] [dict get $opposing length] $temp $gateOff [expr {$vout / 2.0}]]
    set net [expr {[dict get $switching w] * $pull - [dict get $opposing w] * $fight}]
    return [dict create current $net swing $vout pull $pull fight $fight gate_on $gateOn gate_off $gateOff]
}

# Input voltage at which the net current of a cross-domain stage turns positive, by bisection
proc olpadpath::padmodel::trip {tables sub point} {
    variable trips
    set key [list [dict get $tables id] [stage_key $sub] $point]
    if {![info exists trips($key)]} {
        set trips($key) [find_trip $tables $sub $point]
    }
    return $trips($key)
}

proc olpadpath::padmodel::find_trip {tables sub point} {
    set vin [supply $point [dict get $sub input]]
    set rising [expr {[dict get $sub edge] eq "fall"}]
    set far [expr {$rising ? $vin : 0.0}]
    set near [expr {$rising ? 0.0 : $vin}]
    if {[dict get [net_current $tables $sub $point $far] current] <= 0} {
        error [format "padmodel: %s %s has no positive net current with its input at %.3f V" \
            [dict get $sub net] [dict get $sub edge] $far]
    }
    if {[dict get [net_current $tables $sub $point $near] current] > 0} {
        return $near
    }
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($near + $far) / 2.0}]
        if {[dict get [net_current $tables $sub $point $middle] current] > 0} {
            set far $middle
        } else {
            set near $middle
        }
    }
    return [expr {($near + $far) / 2.0}]
}

# DELAYS

# Charge delivered over a linear input ramp of a cross-domain stage, as {t q} pairs from the start
# of the ramp (t = 0 at its 50 percent point, ps; q in uA ps), and the net current after it
proc olpadpath::padmodel::ramp_charge {tables sub point inSlew} {
    variable rampSteps
    variable slewSpan
    variable ramps
    if {![olpadpath::is_number $inSlew] || $inSlew <= 0} {
        error "padmodel: input slew '$inSlew' of [dict get $sub net] is not a positive time"
    }
    set key [list [dict get $tables id] [stage_key $sub] $point $inSlew]
    if {[info exists ramps($key)]} {
        return $ramps($key)
    }
    set vin [supply $point [dict get $sub input]]
    set slope [expr {$slewSpan * $vin / $inSlew}]
    set sign [expr {[dict get $sub edge] eq "fall" ? 1.0 : -1.0}]
    set half [expr {$vin / 2.0 / $slope}]
    set step [expr {2.0 * $half / $rampSteps}]
    set samples {}
    for {set k 0} {$k <= $rampSteps} {incr k} {
        set t [expr {-$half + $k * $step}]
        set x [expr {min($vin, max(0.0, $vin / 2.0 + $sign * $slope * $t))}]
        lappend samples $t [expr {max(0.0, [dict get [net_current $tables $sub $point $x] current])}]
    }
    set final [lindex $samples end]
    if {$final <= 0} {
        error [format "padmodel: %s %s has no positive net current at the end of its input ramp" [dict get $sub net] [dict get $sub edge]]
    }
    set curve [list [expr {-$half}] 0.0]
    set charge 0.0
    for {set k 1} {$k <= $rampSteps} {incr k} {
        set i0 [lindex $samples [expr {2 * $k - 1}]]
        set i1 [lindex $samples [expr {2 * $k + 1}]]
        set charge [expr {$charge + ($i0 + $i1) / 2.0 * $step}]
        lappend curve [lindex $samples [expr {2 * $k}]] $charge
    }
    set ramps($key) [dict create curve $curve final $final swing [supply $point [dict get $sub output]]]
    return $ramps($key)
}

# What sets a sub-stage's currents, as a key of the ramps and trips already worked out
proc olpadpath::padmodel::stage_key {sub} {
    return [lmap name {class net edge output input switching opposing} {dict get $sub $name}]
}

# Time at which the ramp charge reaches q
proc olpadpath::padmodel::charge_time {ramp q} {
    set curve [dict get $ramp curve]
    set last [lindex $curve end]
    if {$q > $last} {
        return [expr {[lindex $curve end-1] + ($q - $last) / [dict get $ramp final]}]
    }
    set previousT [lindex $curve 0]
    set previousQ [lindex $curve 1]
    foreach {t value} [lrange $curve 2 end] {
        if {$value >= $q} {
            if {$value == $previousQ} {
                return $t
            }
            return [expr {$previousT + ($q - $previousQ) / ($value - $previousQ) * ($t - $previousT)}]
        }
        set previousT $t
        set previousQ $value
    }
    return [lindex $curve end-1]
}

proc olpadpath::padmodel::charge_at {ramp time} {
    set curve [dict get $ramp curve]
    if {$time <= [lindex $curve 0]} {
        return 0.0
    }
    set previousT [lindex $curve 0]
    set previousQ [lindex $curve 1]
    foreach {t value} [lrange $curve 2 end] {
        if {$t >= $time} {
            return [expr {$previousQ + ($time - $previousT) / ($t - $previousT) * ($value - $previousQ)}]
        }
        set previousT $t
        set previousQ $value
    }
    return [expr {$previousQ + ($time - $previousT) * [dict get $ramp final]}]
}

# Share of the 10-90 input slew that a same-domain gate's delay follows, from the alpha-power
# delay of Sakurai and Newton for a ramp input, (1/2 - (1 - Vt/V) / (1 + alpha)) of the full ramp
proc olpadpath::padmodel::ramp_share {figures} {
    variable slewSpan
    set vt [expr {[dict get $figures vt] / [dict get $figures swing]}]
    return [expr {(0.5 - (1.0 - $vt) / (1.0 + [dict get $figures alpha])) / $slewSpan}]
}

# Delay and output slew ratio of one sub-stage at a point from its base delay and its input slews
proc olpadpath::padmodel::stage_delay {tables sub base point delay inSlew inSlewHere} {
    set where "[dict get $sub net] [dict get $sub edge]"
    switch -- [dict get $sub class] {
        passive {
            return [dict create delay $delay slew_ratio "" detail "passive"]
        }
        lv_gate - hv_gate {
            set atBase [same_domain $tables $sub $base]
            set here [same_domain $tables $sub $point]
            set ratio [expr {([dict get $here swing] / [dict get $here current]) / ([dict get $atBase swing] / [dict get $atBase current])}]
            set share [ramp_share $atBase]
            set shareHere [ramp_share $here]
            set step [expr {$delay - $share * $inSlew}]
            set predicted [expr {$shareHere * $inSlewHere + $step * $ratio}]
            return [dict create delay $predicted slew_ratio $ratio \
                detail [format "Ideff %.2f / %.2f uA/um, ramp share %.3f / %.3f, step delay %.2f ps at the base" \
                    [dict get $atBase ideff] [dict get $here ideff] $share $shareHere $step]]
        }
        ratioed - level_down - follower {
            set atBase [ramp_charge $tables $sub $base $inSlew]
            set here [ramp_charge $tables $sub $point $inSlewHere]
            set capacitance [expr {[charge_at $atBase $delay] / ([dict get $atBase swing] / 2.0)}]
            if {$capacitance <= 0} {
                error [format "padmodel: %s crosses 50 percent %.2f ps after its input, before its net current turns positive" $where $delay]
            }
            set swing [dict get $here swing]
            set predicted [charge_time $here [expr {$capacitance * $swing / 2.0}]]
            set baseSwing [dict get $atBase swing]
            set slewBase [expr {[charge_time $atBase [expr {0.9 * $capacitance * $baseSwing}]] - [charge_time $atBase [expr {0.1 * $capacitance * $baseSwing}]]}]
            set slewHere [expr {[charge_time $here [expr {0.9 * $capacitance * $swing}]] - [charge_time $here [expr {0.1 * $capacitance * $swing}]]}]
            return [dict create delay $predicted slew_ratio [expr {$slewHere / $slewBase}] \
                detail [format "trip %.3f / %.3f V, net %.2f / %.2f uA, C %.2f fF" \
                    [trip $tables $sub $base] [trip $tables $sub $point] [dict get $atBase final] [dict get $here final] \
                    [expr {$capacitance / 1000.0}]]]
        }
        default {
            error "padmodel: class '[dict get $sub class]' is none of passive, lv_gate, hv_gate, ratioed, level_down, follower"
        }
    }
}

# Ratio of the slew at a pad stage's input: an input on the core supply is driven by an lv stdcell
# and follows its CV/Ideff for the input edge; an input on another supply comes from the pad's own
# source and keeps its slew
proc olpadpath::padmodel::source_ratio {tables domain edge base point} {
    if {$domain ne "vdd"} {
        return 1.0
    }
    set device [expr {$edge eq "rise" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set rows [dict get $tables rows $device]
    set length [lindex [dict get $olpadpath::sweep::grids lv lengths] 0]
    set here [olpadpath::derate::device_current $rows "" $length [temperature $point] [supply $point vdd]]
    set there [olpadpath::derate::device_current $rows "" $length [temperature $base] [supply $base vdd]]
    return [expr {([supply $point vdd] / [dict get $here ideff]) / ([supply $base vdd] / [dict get $there ideff])}]
}

# Predicted sub-stages of one pad stage at a point. Each link is a classified sub-stage with its
# base delay_ps, in_slew_ps and slew_ps; the input slew of each is its base input slew times the
# slew ratio of the sub-stage that drives it, so that the part of its delay that follows its input
# slew moves with its driver.
proc olpadpath::padmodel::predict {tables links base point inDomain inEdge} {
    if {[llength $links] == 0} {
        error "padmodel: a pad stage needs at least one sub-stage"
    }
    set carried [source_ratio $tables $inDomain $inEdge $base $point]
    set result {}
    foreach link $links {
        foreach key {delay_ps in_slew_ps slew_ps} {
            if {![dict exists $link $key] || ![olpadpath::is_number [dict get $link $key]]} {
                error "padmodel: sub-stage [dict get $link net] has no number for $key"
            }
        }
        set inSlew [dict get $link in_slew_ps]
        set inSlewHere [expr {$inSlew * $carried}]
        set stage [stage_delay $tables $link $base $point [dict get $link delay_ps] $inSlew $inSlewHere]
        if {[dict get $stage slew_ratio] ne ""} {
            set carried [dict get $stage slew_ratio]
        }
        lappend result [dict create net [dict get $link net] edge [dict get $link edge] class [dict get $link class] \
            delay_ps [dict get $stage delay] in_slew_ps $inSlewHere slew_ps [expr {[dict get $link slew_ps] * $carried}] \
            detail [dict get $stage detail]]
    }
    return $result
}
