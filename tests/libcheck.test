source [file join [file dirname [file normalize [info script]]] common.tcl]

set kitLiberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib]

# LIBRARY CELLS

test libcheck-1.1 {the cells of a Liberty file, quoted names included, and the flip-flops among them} -body {
    set path [file join $casesDir libcheck_cells.lib]
    list [olpadpath::libcheck::library_cells $path] [olpadpath::libcheck::flop_cells $path]
} -result {{sg13g2_inv_1 sg13g2_nand2_1 sg13g2_dfrbp_1} sg13g2_dfrbp_1}

test libcheck-1.2 {the kit's Liberty: dfrbp_1 is a flip-flop, nand2_1 is a cell and no flip-flop} -body {
    set cells [olpadpath::libcheck::library_cells $kitLiberty]
    set flops [olpadpath::libcheck::flop_cells $kitLiberty]
    list [expr {"sg13g2_dfrbp_1" in $cells}] [expr {"sg13g2_dfrbp_1" in $flops}] \
        [expr {"sg13g2_nand2_1" in $cells}] [expr {"sg13g2_nand2_1" in $flops}] \
        [expr {[llength [lmap flop $flops {expr {$flop in $cells ? [continue] : $flop}}]] == 0}]
} -result {1 1 1 0 1}

test libcheck-1.3 {a Liberty file that is missing or holds no cell fails} -body {
    set dir [scratch libcheck-empty]
    set empty [write_text [file join $dir empty.lib] "library (empty) {\n  time_unit : \"1ns\";\n}\n"]
    list [catch {olpadpath::libcheck::library_cells [file join $dir none.lib]} one] $one \
        [catch {olpadpath::libcheck::library_cells $empty} two] $two
} -result [list 1 "libcheck: Liberty file [file join $::scratchRoot libcheck-empty none.lib] does not exist; run liberty first" \
    1 "libcheck: [file join $::scratchRoot libcheck-empty empty.lib] holds no cell"]

# MAPPING

test libcheck-2.1 {cell types of the top module of a Yosys JSON netlist, with their counts} -body {
    olpadpath::libcheck::json_cells [file join $casesDir libcheck_mapped.json] libmap
} -result {sg13g2_dfrbp_1 2 sg13g2_nand2_1 2 sg13g2_inv_1 1 {$_AND_} 1 sg13g2_xor2_1 1}

test libcheck-2.2 {garbled JSON fails} -body {
    olpadpath::libcheck::json_cells [file join $casesDir libcheck_garbled.json] libmap
} -returnCodes error -match glob -result "libcheck: [file join $casesDir libcheck_garbled.json] is no JSON netlist: *"

test libcheck-2.3 {a netlist without the top module fails} -body {
    olpadpath::libcheck::json_cells [file join $casesDir libcheck_other_top.json] libmap
} -returnCodes error -result "libcheck: [file join $casesDir libcheck_other_top.json] has no module libmap"

test libcheck-2.4 {a netlist that Yosys did not write fails} -body {
    olpadpath::libcheck::json_cells [file join [scratch libcheck-no-json] mapped.json] libmap
} -returnCodes error -result "libcheck: Yosys wrote no netlist [file join $::scratchRoot libcheck-no-json mapped.json]"

test libcheck-2.5 {a cell without a type fails; a top module without cells holds none} -body {
    set dir [scratch libcheck-json]
    set untyped [write_text [file join $dir untyped.json] {{"modules": {"libmap": {"cells": {"u1": {"type": "sg13g2_inv_1"}, "u2": {"connections": {}}}}}}}]
    set bare [write_text [file join $dir bare.json] {{"modules": {"libmap": {"ports": {}}}}}]
    list [catch {olpadpath::libcheck::json_cells $untyped libmap} message] $message [olpadpath::libcheck::json_cells $bare libmap]
} -result [list 1 "libcheck: [file join $::scratchRoot libcheck-json untyped.json]: cell u2 of libmap has no type" {}]

test libcheck-2.6 {Yosys's own gates and a kit cell the library lacks are counted as foreign} -body {
    set counts [olpadpath::libcheck::json_cells [file join $casesDir libcheck_mapped.json] libmap]
    set library [file join $casesDir libcheck_cells.lib]
    olpadpath::libcheck::map_figures $counts [olpadpath::libcheck::library_cells $library] [olpadpath::libcheck::flop_cells $library]
} -result {cells 7 foreign_cells 2 foreign {{$_AND_} 1 sg13g2_xor2_1 1} flop_cells 2}

test libcheck-2.7 {a flip-flop from elsewhere is foreign and not one of our flip-flops} -body {
    olpadpath::libcheck::map_figures {sg13g2_dfrbp_1 3 sg13g2_dfrbp_2 2} {sg13g2_dfrbp_1 sg13g2_inv_1} {sg13g2_dfrbp_1}
} -result {cells 5 foreign_cells 2 foreign {sg13g2_dfrbp_2 2} flop_cells 3}

test libcheck-2.8 {the signoff limit on foreign cells fails on one cell from elsewhere and holds on none} -body {
    set text [read_text [file join $topDir signoff olpadpath_stdcell.limits.toml]]
    regexp {name = "map_foreign_cells"\s+figure = "map\.foreign_cells"\s+max = (\d+)} $text -> limit
    set ours {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_dfrbp_1}
    lmap counts {{sg13g2_inv_1 4 sg13g2_dfrbp_1 4} {sg13g2_inv_1 4 sg13g2_dfrbp_1 4 $_AND_ 1}} {
        expr {[dict get [olpadpath::libcheck::map_figures $counts $ours {sg13g2_dfrbp_1}] foreign_cells] <= $limit}
    }
} -result {1 0}

# STAGES

# The stdcell stages of out16 and its pad stage, as OpenSTA and the direct ngspice run give them
set staStages {
    {stage 1 instance out16_reg cell sg13g2_dfrbp_1 library stdcell from_pin CLK to_pin Q sta_delay_ns 0.250000}
    {stage 2 instance out16_nand cell sg13g2_a21oi_1 library stdcell from_pin A1 to_pin Y sta_delay_ns 0.050000}
    {stage 3 instance out16_buf cell sg13g2_buf_8 library stdcell from_pin A to_pin X sta_delay_ns 0.100000}
    {stage 4 instance out16_pad cell sg13g2_IOPadOut16mA library io from_pin c2p to_pin pad sta_delay_ns 2.000000}
}
set spiceRows {
    {stage 1 instance out16_reg from_pin CLK to_pin Q ngspice_delay_ns 0.2}
    {stage 2 instance out16_nand from_pin A1 to_pin Y ngspice_delay_ns 0.04}
    {stage 3 instance out16_buf from_pin A to_pin X ngspice_delay_ns 0.08}
    {stage 4 instance out16_pad from_pin c2p to_pin pad ngspice_delay_ns 1.5}
}

test libcheck-3.1 {only the stdcell stages are summed, and the error is in percent of ngspice} -body {
    # 0.40 ns in OpenSTA against 0.32 ns in ngspice: +25 percent, where the pad stage would make it +31.9
    set compared [olpadpath::libcheck::compare_stages out16_rise $staStages $spiceRows]
    list [format %.4f [dict get $compared library_ns]] [format %.4f [dict get $compared ngspice_ns]] \
        [format %.4f [dict get $compared error_pct]] [lmap stage [dict get $compared stages] {dict get $stage instance}]
} -result {0.4000 0.3200 25.0000 {out16_reg out16_nand out16_buf}}

test libcheck-3.2 {a compared stage keeps both delays and its place in the path} -body {
    lindex [dict get [olpadpath::libcheck::compare_stages out16_rise $staStages $spiceRows] stages] 1
} -result {instance out16_nand cell sg13g2_a21oi_1 from_pin A1 to_pin Y stage 2 library_ns 0.050000 ngspice_ns 0.04}

test libcheck-3.3 {a stage whose instance or pins differ between OpenSTA and ngspice fails} -body {
    set renamed [lreplace $spiceRows 1 1 {stage 2 instance out16_nor from_pin A1 to_pin Y ngspice_delay_ns 0.04}]
    set repinned [lreplace $spiceRows 1 1 {stage 2 instance out16_nand from_pin A2 to_pin Y ngspice_delay_ns 0.04}]
    list [catch {olpadpath::libcheck::compare_stages out16_rise $staStages $renamed} one] $one \
        [catch {olpadpath::libcheck::compare_stages out16_rise $staStages $repinned} two] $two
} -result {1 {libcheck: out16_rise: stage 2 is out16_nor A1->Y in ngspice and out16_nand A1->Y in OpenSTA} 1 {libcheck: out16_rise: stage 2 is out16_nand A2->Y in ngspice and out16_nand A1->Y in OpenSTA}}

test libcheck-3.4 {stage counts that differ fail} -body {
    olpadpath::libcheck::compare_stages out16_rise $staStages [lrange $spiceRows 0 2]
} -returnCodes error -result {libcheck: out16_rise has 4 stages in OpenSTA and 3 in ngspice}

test libcheck-3.5 {a path with no stdcell stage fails} -body {
    olpadpath::libcheck::compare_stages out16_rise [lrange $staStages 3 3] [lrange $spiceRows 3 3]
} -returnCodes error -result {libcheck: out16_rise has no stdcell stage with a positive ngspice delay}

# COMMAND

test libcheck-4.1 {an unknown kit fails} -body {
    olpadpath::libcheck::run [dict create -kit nokit -corner typ_1p20V_25C -check map -lib "" -out [scratch libcheck-nokit]]
} -returnCodes error -result {kit 'nokit' is not supported (supported: ihp-sg13g2)}

test libcheck-4.2 {a check that is not map, stages or paths fails} -body {
    olpadpath::libcheck::run [dict create -kit ihp-sg13g2 -corner typ_1p20V_25C -check timing -lib "" -out [scratch libcheck-check]]
} -returnCodes error -result {libcheck: -check is map, stages or paths, not 'timing'}

test libcheck-4.3 {with no -corner and no SIGNOFF_CORNER the check fails; a garbled corner fails} -setup {
    set saved [array get ::env SIGNOFF_CORNER]
    unset -nocomplain ::env(SIGNOFF_CORNER)
} -body {
    set options [dict create -kit ihp-sg13g2 -corner "" -check map -lib "" -out [scratch libcheck-corner]]
    list [catch {olpadpath::libcheck::run $options} one] $one \
        [catch {olpadpath::libcheck::run [dict replace $options -corner u_1p4V_60]} two] \
        [string match {liberty: corner 'u_1p4V_60' is neither a shipped corner *} $two]
} -cleanup {
    array set ::env $saved
    unset -nocomplain saved
} -result {1 {libcheck: -corner is required (or SIGNOFF_CORNER)} 1 1}

test libcheck-4.4 {at an unseen corner the derate's missing inputs fail before OpenSTA or ngspice runs} -setup {
    rename olpadpath::libcheck::sta_stages ::savedStaStages
    rename olpadpath::direct::measure ::savedMeasure
    set ::calls 0
    proc olpadpath::libcheck::sta_stages {args} {incr ::calls}
    proc olpadpath::direct::measure {args} {incr ::calls}
} -body {
    set dir [scratch libcheck-derate-inputs]
    set paths [file join $dir paths]
    file mkdir [file join $paths typ_1p50V_25C]
    write_text [file join $paths typ_1p50V_25C slice.sdc] ""
    set options [dict create -kit ihp-sg13g2 -check stages -corner u_1p40V_60C \
        -lib [file join $topDir liberty olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib] \
        -runs {out16_rise out16_fall} -paths $paths -tables [file join $dir devices] -fits [file join $dir fits] \
        -padtable [file join $dir padtable] -pending [file join $topDir signoff pending] -out [file join $dir out] \
        -report [file join $dir reports] -cache [file join $dir cache] -workers 1]
    list [catch {olpadpath::libcheck::run $options} message] [string match {derate: * of typ at 1.40 V, 60 C are missing, so nothing was run or written.*} $message] \
        [string match "*[file join $dir devices tt sg13_lv_nmos.csv]*" $message] $::calls
} -cleanup {
    rename olpadpath::libcheck::sta_stages {}
    rename olpadpath::direct::measure {}
    rename ::savedStaStages olpadpath::libcheck::sta_stages
    rename ::savedMeasure olpadpath::direct::measure
    unset -nocomplain ::calls
} -result {1 1 1 0}

# A FAILED CHECK

# A check with OpenSTA, the direct ngspice runs and the whole-path bench replaced by stubs: the
# stages of out16 as above, ::directRows as the direct runs, and ::benchLines as the bench's
# report, or an error where it is "refused". Returns {code message}.
proc libcheck_stubbed {options} {
    set names {olpadpath::libcheck::sta_stages olpadpath::direct::measure olpadpath::designpaths::bench}
    foreach name $names {
        rename $name ::saved[namespace tail $name]
    }
    proc olpadpath::libcheck::sta_stages {lib ioLib netlist sdc names dir} {
        dict create {*}[concat {*}[lmap run $names {list $run $::staStages}]]
    }
    proc olpadpath::direct::measure {args} {
        return $::directRows
    }
    proc olpadpath::designpaths::bench {args} {
        if {$::benchLines eq "refused"} {
            error "libcheck: fanout_q0_rise has an ngspice path delay of 0.0 ns"
        }
        return $::benchLines
    }
    try {
        set code [catch {olpadpath::libcheck::run $options} message]
    } finally {
        foreach name $names {
            rename $name {}
            rename ::saved[namespace tail $name] $name
        }
    }
    return [list $code $message]
}

proc libcheck_options {dir check} {
    set paths [file join $dir paths]
    file mkdir [file join $paths typ_1p20V_25C]
    foreach name {slice.sdc slice.v slice.paths} {
        write_text [file join $paths typ_1p20V_25C $name] ""
    }
    return [dict create -kit ihp-sg13g2 -check $check -corner typ_1p20V_25C \
        -lib [file join $::topDir liberty olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib] -design "" -top "" \
        -runs {out16_rise out16_fall} -paths $paths -tables [file join $dir devices] -fits [file join $dir fits] \
        -padtable [file join $dir padtable] -pending [file join $::topDir signoff pending] -out [file join $dir out] \
        -report [file join $dir reports] -cache [file join $dir cache] -workers 1]
}

test libcheck-6.1 {a stage check whose second run fails after the first is compared writes no report, and the last good one stays} -body {
    set dir [scratch libcheck-stages-failed]
    set options [libcheck_options $dir stages]
    set report [file join $dir reports liberty_stages_typ_1p20V_25C.txt]
    set ::directRows [dict create out16_rise [dict create rows $spiceRows] out16_fall [dict create rows $spiceRows]]
    set good [libcheck_stubbed $options]
    set before [read_text $report]
    set slower [lreplace $spiceRows 1 1 {stage 2 instance out16_nand from_pin A1 to_pin Y ngspice_delay_ns 0.05}]
    set ::directRows [dict create out16_rise [dict create rows $slower] out16_fall [dict create rows [lrange $spiceRows 0 2]]]
    lassign [libcheck_stubbed $options] code message
    list [lindex $good 0] [regexp -all -line {stdcell stages} $before] $code $message \
        [expr {[read_text $report] eq $before}] [leftovers $dir]
} -cleanup {
    unset -nocomplain ::directRows
} -output {*} -match glob -result {0 2 1 {libcheck: out16_fall has 4 stages in OpenSTA and 3 in ngspice} 1 {}}

test libcheck-6.2 {a path check whose bench fails writes no report, and the last good one stays} -body {
    set dir [scratch libcheck-paths-failed]
    set options [libcheck_options $dir paths]
    set report [file join $dir reports liberty_paths_typ_1p20V_25C.txt]
    set ::benchLines {{# generated by the stand-in bench} {fanout_q0_rise 3 stages}}
    set good [libcheck_stubbed $options]
    set before [read_text $report]
    set ::benchLines refused
    lassign [libcheck_stubbed $options] code message
    list [lindex $good 0] $before $code $message [expr {[read_text $report] eq $before}] [leftovers $dir]
} -cleanup {
    unset -nocomplain ::benchLines
} -output {*} -match glob -result {0 {# generated by the stand-in bench
fanout_q0_rise 3 stages
} 1 {libcheck: fanout_q0_rise has an ngspice path delay of 0.0 ns} 1 {}}

# YOSYS ON THE SAMPLE

test libcheck-5.1 {Yosys maps the small design on the committed sample alone, its register on the sample's flip-flop} -body {
    set dir [scratch libcheck-5.1]
    set figures [olpadpath::libcheck::map [file join $topDir liberty olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib] \
        [file join $casesDir libmap.v] libmap $dir]
    list [dict get $figures foreign_cells] [dict get $figures flop_cells] [expr {[dict get $figures cells] > [dict get $figures flop_cells]}]
} -result {0 4 1}

test libcheck-5.2 {a design that Yosys cannot read fails the check} -body {
    set dir [scratch libcheck-5.2]
    olpadpath::libcheck::map [file join $topDir liberty olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib] \
        [write_text [file join $dir broken.v] "module libmap (input a, output y);\n  assign y = ;\nendmodule\n"] libmap $dir
} -returnCodes error -match glob -result {libcheck: yosys failed on *map.ys: *syntax error* (log *map.log)}

test libcheck-5.3 {a library without a flip-flop fails with Yosys's own reason, and says that it holds none} -body {
    set dir [scratch libcheck-5.3]
    set text [read_text [file join $topDir liberty olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib]]
    set first [string first "  cell (sg13g2_dfrbp_1)" $text]
    set next [string first "\n  cell (" $text [expr {$first + 1}]]
    set end [expr {$next < 0 ? [string last "\n\}" $text] : $next}]
    set lib [write_text [file join $dir noflop.lib] [string replace $text $first $end]]
    list [olpadpath::libcheck::flop_cells $lib] [catch {olpadpath::libcheck::map $lib [file join $casesDir libmap.v] libmap $dir} message] $message
} -match glob -result {{} 1 {libcheck: yosys failed on *map.ys: FF * cannot be legalized: dffs with async set or reset are not supported; noflop.lib holds no flip-flop (no ff group) for dfflibmap (log *map.log)}}

cleanupTests
