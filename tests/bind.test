source [file join [file dirname [file normalize [info script]]] common.tcl]

set fixturesDir [file join $testsDir fixtures]
set kit [olpadpath::kit::resolve ihp-sg13g2]

proc bound {run {shim /shim/antenna_shim.lib}} {
    global fixturesDir kit casesDir
    set setting [dict create shim $shim corner_lines [olpadpath::kit::corner_lines $kit tt] \
        netlists [list [dict get $kit netlists stdcell] [dict get $kit netlists io]] temp 25 vdd 1.20 iovdd 3.30 \
        loads [olpadpath::paths::sdc_loads [file join $casesDir padslice.sdc] 1e-12]]
    set stages [olpadpath::paths::read_stages [file join $fixturesDir stages_$run.csv]]
    if {[dict get [lindex $stages 0] from_pin] ne "CLK"} {
        dict set setting stimulus [olpadpath::correlate::driven_pin [dict get $kit liberty_corners typ_1p20V_25C] [lindex $stages 0]]
    }
    return [olpadpath::bind::deck [read_text [file join $fixturesDir emitted_$run.sp]] $stages $setting]
}

proc lines_matching {text pattern} {
    return [lsearch -all -inline -regexp [split $text \n] $pattern]
}

# DECK TEXT

test bind-1.1 {the shim comes before the corner libraries, the kit netlists replace the stubs} -body {
    set lines [split [bound out16_rise] \n]
    set shim [lsearch -glob $lines ".include /shim/antenna_shim.lib"]
    set mos [lsearch -glob $lines ".lib *cornerMOSlv.lib mos_tt"]
    list [expr {$shim >= 0 && $shim < $mos}] [llength [lsearch -all -glob $lines "*.subckt\"*"]] \
        [llength [lsearch -all -glob $lines ".include *sg13g2_io.spi"]] [llength [lsearch -all -glob $lines "*models.sp*"]]
} -result {1 0 1 0}

test bind-1.2 {temperature, sub! and the step cap are set, and no node keeps a slash} -body {
    # launch at 22.0 ns, STA path 2.351174 ns: stop at 22.0 + 2 x 2.351174 + 1 = 27.7023 ns
    set text [bound out16_rise]
    list [llength [lines_matching $text {^\.temp 25$}]] [llength [lines_matching $text {^\.global sub!$}]] \
        [llength [lines_matching $text {^vsub sub! 0 0$}]] [lines_matching $text {^\.tran}] \
        [llength [lines_matching $text {^[^.*].*[A-Za-z0-9_]/[A-Za-z0-9_]}]]
} -result {1 1 1 {{.tran 1p 2.77023e-08 0 1e-11}} 0}

test bind-1.2.1 {the full stop is the launch edge plus three STA path delays plus 2 ns; another stop fails} -body {
    global fixturesDir kit casesDir
    set setting [dict create shim x corner_lines {} netlists {} temp 25 vdd 1.20 iovdd 3.30 \
        loads [olpadpath::paths::sdc_loads [file join $casesDir padslice.sdc] 1e-12]]
    set emitted [read_text [file join $fixturesDir emitted_out16_rise.sp]]
    set stages [olpadpath::paths::read_stages [file join $fixturesDir stages_out16_rise.csv]]
    list [lines_matching [olpadpath::bind::deck $emitted $stages [dict replace $setting stop full]] {^\.tran}] \
        [catch {olpadpath::bind::deck $emitted $stages [dict replace $setting stop long]} message] $message
} -result {{{.tran 1p 3.10535e-08 0 1e-11}} 1 {bind: the stop is short or full, not 'long'}}

test bind-1.3 {the launching register is preset to the opposite state before the second clock edge} -body {
    # clock edges at 1.9995 and 22.0 ns, so D changes half way, at 11.99975 ns
    lines_matching [bound out16_rise] {out16_reg__D 0}
} -result {{v1 out16_reg__D 0 pwl(0 1.2 1.19997e-08 1.2 1.20097e-08 0.000)}}

test bind-1.4 {the pad stage is measured from c2p at 0.6 V to pad at 1.65 V, both rising} -body {
    lines_matching [bound out16_rise] {^\.measure tran delay_5 }
} -result {{.measure tran delay_5 trig v(out16_pad__c2p) val=0.6 td=2.1e-08 rise=1 targ v(out16_pad__pad) val=1.65 td=2.1e-08 rise=1}}

test bind-1.5 {the pad slew is measured at its library's 10 and 90 percent of iovdd} -body {
    lines_matching [bound out16_rise] {^\.measure tran slew_5 }
} -result {{.measure tran slew_5 trig v(out16_pad__pad) val=0.33 td=2.1e-08 rise=1 targ v(out16_pad__pad) val=2.97 td=2.1e-08 rise=1}}

test bind-1.6 {a falling stdcell output is measured from 80 to 20 percent} -body {
    lines_matching [bound out16_rise] {^\.measure tran slew_1 }
} -result {{.measure tran slew_1 trig v(out16_reg__Q) val=0.96 td=2.1e-08 fall=1 targ v(out16_reg__Q) val=0.24 td=2.1e-08 fall=1}}

test bind-1.7 {the output port carries the SDC load alone} -body {
    set text [bound io30_out_fall]
    list [lines_matching $text {^C1 n1 0 4e-12$}] [lines_matching $text {^C\d+ io30o_pad__pad }] [lines_matching $text {^v\d+ io30o_pad__pad }]
} -result {{{C1 n1 0 4e-12}} {} {}}

test bind-1.8 {the pad input is driven to iovdd with the STA slew at the pad pin} -body {
    # 0.666667 ns between 10 and 90 percent is 0.833333 ns for the whole ramp, started 1 ns in
    lines_matching [bound in_fall] {^v1 pad_in }
} -result {{v1 pad_in 0 pwl(0 0 1e-09 0 1.83333e-09 3.3)}}

test bind-1.8.1 {the stimulus is measured between the pad library's 10 and 90 percent of iovdd} -body {
    lines_matching [bound in_fall] {^\.measure tran stimulus_}
} -result {{.measure tran stimulus_slew trig v(in_pad__pad) val=0.33 rise=1 targ v(in_pad__pad) val=2.97 rise=1} {.measure tran stimulus_max max v(in_pad__pad)} {.measure tran stimulus_min min v(in_pad__pad)}}

test bind-1.8.2 {a path from an input port without its driven pin's levels fails} -body {
    global fixturesDir kit
    olpadpath::bind::deck [read_text [file join $fixturesDir emitted_in_fall.sp]] \
        [olpadpath::paths::read_stages [file join $fixturesDir stages_in_fall.csv]] \
        [dict create shim x corner_lines {} netlists {} temp 25 vdd 1.2 iovdd 3.3 loads {}]
} -returnCodes error -result {bind: a path from an input port needs the supply and slew thresholds of its driven pin}

test bind-1.9 {a deck without a PWL source fails} -body {
    olpadpath::bind::deck "* empty\n.end\n" {} {}
} -returnCodes error -result {bind: the emitted deck has no input source}

test bind-1.10 {a clock with one rising edge cannot preset the register} -body {
    set text [read_text [file join $fixturesDir emitted_out16_rise.sp]]
    regsub {v1 clk 0 pwl\(.*?\+\)} $text "v1 clk 0 pwl(\n+0 0\n+2e-09 0\n+2.03e-09 1.2\n+6e-08 1.2\n+)" text
    olpadpath::bind::deck $text [olpadpath::paths::read_stages [file join $fixturesDir stages_out16_rise.csv]] \
        [dict create shim x corner_lines {} netlists {} temp 25 vdd 1.2 iovdd 3.3 loads {}]
} -returnCodes error -result {bind: the clock of the emitted deck has 1 rising edges, the preset needs two}

test bind-1.11 {rising edges of a PWL at half swing} -body {
    lassign [olpadpath::bind::rising_edges {0 0 1e-9 0 1.1e-9 1.2 2e-9 1.2 2.1e-9 0 3e-9 0 3.2e-9 1.2}] edges high
    list [lmap edge $edges {format %.4g $edge}] $high
} -result {{1.05e-09 3.1e-09} 1.2}

test bind-1.12 {side inputs keep the values of case analysis} -body {
    lines_matching [bound out16_rise] {^v\d+ out16_(nand__A2|nand__B1|mux__S|mux__A1|reg__RESET_B) }
} -result {{v2 out16_reg__RESET_B 0 1.200} {v1 out16_nand__A2 0 1.200} {v2 out16_nand__B1 0 0.000} {v1 out16_mux__A1 0 0.000} {v2 out16_mux__S 0 0.000}}

test bind-1.13 {a deck whose supplies are not the corner's fails} -body {
    global fixturesDir kit casesDir
    olpadpath::bind::deck [read_text [file join $fixturesDir emitted_out16_rise.sp]] \
        [olpadpath::paths::read_stages [file join $fixturesDir stages_out16_rise.csv]] \
        [dict create shim x corner_lines {} netlists {} temp 25 vdd 1.50 iovdd 3.30 loads {}]
} -returnCodes error -result {bind: 'v3 out16_reg__VDD 0 1.200' does not hold the corner's VDD of 1.50 V}

test bind-1.14 {a pi resistance below 10 mOhm is raised to it, a larger one stays} -body {
    global fixturesDir kit casesDir
    set emitted [regsub {RPI io30o_buf/X n1 1.000e-03} [read_text [file join $fixturesDir emitted_io30_out_fall.sp]] {RPI io30o_buf/X n1 2.5}]
    set setting [dict create shim x corner_lines {} netlists {} temp 25 vdd 1.20 iovdd 3.30 \
        loads [olpadpath::paths::sdc_loads [file join $casesDir padslice.sdc] 1e-12]]
    set text [olpadpath::bind::deck $emitted [olpadpath::paths::read_stages [file join $fixturesDir stages_io30_out_fall.csv]] $setting]
    lines_matching $text {^RPI (clk|io30o_buf__X|io30o_pad__pad) }
} -result {{RPI clk n1 0.01} {RPI io30o_buf__X n1 2.5} {RPI io30o_pad__pad n1 0.01}}

# MEASURES

test bind-2.1 {a failed measure is an error, never a value} -body {
    set dir [scratch bind-measure]
    set channel [open [file join $dir ngspice.log] w]
    puts $channel "delay_1             =  1.704925e-10 targ=  2.217050e-08 trig=  2.200000e-08"
    puts $channel " .measure tran delay_2 trig v(a) val=0.6 rise=1 targ v(b) val=0.6 fall=1 failed!"
    close $channel
    olpadpath::bind::read_measures [file join $dir ngspice.log] {delay_1 delay_2}
} -returnCodes error -match glob -result {bind: measure delay_2 is missing or failed in *}

cleanupTests
