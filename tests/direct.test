source [file join [file dirname [file normalize [info script]]] common.tcl]

set fixturesDir [file join $testsDir fixtures]
set kit [olpadpath::kit::resolve ihp-sg13g2]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# RETARGET

test direct-1.1 {core sources, side values and the clock move to the target supply, iovdd stays} -body {
    lassign [olpadpath::bind::retarget [read_text [file join $fixturesDir emitted_out16_rise.sp]] \
        [olpadpath::paths::read_stages [file join $fixturesDir stages_out16_rise.csv]] 1.2 1.1] text stages
    list [lsearch -all -inline -regexp [split $text \n] {^v\d+ out16_(reg/VDD|nand/A2|pad/vdd|pad/iovdd) }] \
        [lsearch -all -inline -regexp [split $text \n] {^\+2\.015e-09 }] \
        [lmap stage $stages {list [dict get $stage in_supply_v] [dict get $stage out_supply_v]}]
} -result {{{v3 out16_reg/VDD 0 1.1000} {v1 out16_nand/A2 0 1.1000} {v2 out16_pad/vdd 0 1.1000} {v4 out16_pad/iovdd 0 3.300}} {{+2.015e-09 1.1000e+00}} {{1.1 1.1} {1.1 1.1} {1.1 1.1} {1.1 1.1} {1.1 3.3}}}

test direct-1.2 {zero-volt sources and the pad's own supply are left alone} -body {
    lassign [olpadpath::bind::retarget "v1 a 0 0.000\nv2 b 0 3.300\nv3 c 0 1.200" {} 1.2 1.5] text stages
    set text
} -result "v1 a 0 0.000\nv2 b 0 3.300\nv3 c 0 1.5000"

# BASE OF THE DIRECT RUNS

test direct-2.1 {the nearest shipped supply, with unequal distances in both directions and a tie to the lower} -body {
    lmap vdd {1.10 1.36 1.34 1.35 1.60} {olpadpath::direct::nearest_base $kit typ $vdd}
} -result {typ_1p20V_25C typ_1p50V_25C typ_1p20V_25C typ_1p20V_25C typ_1p50V_25C}

# A SECOND ROUTE TO THE SAME RUN

test direct-3.1 {the 1.20 V deck run at 1.50 V gives the 1.50 V corner's own deck within 1 percent} -body {
    set out [scratch direct-route]
    set options [dict create -kit ihp-sg13g2 -netlist [file join $casesDir padslice.v] -sdc [file join $casesDir padslice.sdc] -paths ""]
    foreach corner {typ_1p20V_25C typ_1p50V_25C} {
        olpadpath::paths::run [dict merge $options [dict create -corner $corner -out $out]]
        foreach dir [glob -directory [file join $out $corner] -type d *] {
            if {[file tail $dir] ne "out16_rise"} {
                file delete -force $dir
            }
        }
    }
    set direct [olpadpath::direct::run [dict create -kit ihp-sg13g2 -vdd 1.50 -temp 25 -corner typ -base typ_1p20V_25C \
        -paths $out -sdc [file join $casesDir padslice.sdc] -cache [file join $out cache] -workers 2]]
    set own [olpadpath::correlate::corner $kit typ_1p50V_25C [dict get $kit liberty_corners typ_1p50V_25C] \
        [dict create -paths $out -sdc [file join $casesDir padslice.sdc] -cache [file join $out cache] -workers 2]]
    set a [dict get $direct out16_rise ngspice_path_ns]
    set b [dict get $own out16_rise ngspice_path_ns]
    expr {abs($a / $b - 1) < 0.01}
} -result 1

cleanupTests
