source [file join [file dirname [file normalize [info script]]] common.tcl]

# One sweep job at 25 C, then second simulations at the same biases from a deck written here,
# so that a swapped bias, a wrong unit or a wrong Vtsat in the sweep shows as a value.

proc second_op {dir device length vgs vds} {
    set kit [olpadpath::kit::resolve ihp-sg13g2]
    lassign [olpadpath::kit::device_corner $kit $device tt] library section
    set deck [join [list "* second simulation" ".lib $library $section" ".temp 25" \
        "vdx dx 0 $vds" "vgx gx 0 $vgs" "x1 dx gx 0 0 $device w=1u l=${length}u ng=1" \
        ".control" "set numdgt = 10" "op" "print i(vdx)" ".endc" ".end"] \n]
    olpadpath::pool::prepare $dir $deck [dict get $kit spiceinit]
    olpadpath::pool::run [list [dict create name second dir $dir outputs {}]] -workers 1 -quiet 1
    set channel [open [file join $dir ngspice.log] r]
    set text [read $channel]
    close $channel
    regexp -line {^i\(vdx\)\s*=\s*(\S+)} $text -> current
    return [expr {abs($current) * 1e6}]
}

set deviceDir [scratch device]
set kit [olpadpath::kit::resolve ihp-sg13g2]
set jobs [olpadpath::sweep::plan $kit {sg13_lv_nmos sg13_lv_pmos} tt {0.13} {lv {1.2}} {25} $deviceDir]
foreach job $jobs {
    olpadpath::pool::prepare [dict get $job dir] [dict get $job deck] [dict get $kit spiceinit]
}
olpadpath::pool::run $jobs -workers 2 -quiet 1
set records {}
foreach job $jobs {
    dict set records [dict get $job device] [lindex [olpadpath::sweep::read_run [dict get $job dir] 1.0 0.13 {1.2}] 0]
}

foreach {n device sign} {1 sg13_lv_nmos 1 2 sg13_lv_pmos -1} {
    test device-$n.1 "$device Idhigh against a second operating point at Vgs = 1.2 V, Vds = 0.6 V" -body {
        set second [second_op [file join $deviceDir second_high_$n] $device 0.13 [expr {$sign * 1.2}] [expr {$sign * 0.6}]]
        expr {abs([dict get $records $device idhigh_ua_um] / $second - 1) < 1e-4}
    } -result 1

    test device-$n.2 "$device Idlow against a second operating point at Vgs = 0.6 V, Vds = 1.2 V" -body {
        set second [second_op [file join $deviceDir second_low_$n] $device 0.13 [expr {$sign * 0.6}] [expr {$sign * 1.2}]]
        expr {abs([dict get $records $device idlow_ua_um] / $second - 1) < 1e-4}
    } -result 1

    test device-$n.3 "$device drain current at Vgs = Vtsat, Vds = 1.2 V is 100 nA * W/L within 1 percent" -body {
        set vtsat [dict get $records $device vtsat_v]
        set second [second_op [file join $deviceDir second_vt_$n] $device 0.13 [expr {$sign * $vtsat}] [expr {$sign * 1.2}]]
        expr {abs($second / (0.1 / 0.13) - 1) < 0.01}
    } -result 1

    test device-$n.4 "$device Idlow < Idhigh < Idsat and Ideff is their mean" -body {
        set r [dict get $records $device]
        list [expr {[dict get $r idlow_ua_um] < [dict get $r idhigh_ua_um] && [dict get $r idhigh_ua_um] < [dict get $r idsat_ua_um]}] \
            [expr {abs([dict get $r ideff_ua_um] - ([dict get $r idhigh_ua_um] + [dict get $r idlow_ua_um]) / 2) < 1e-9}]
    } -result {1 1}
}

file delete -force $deviceDir
cleanupTests
