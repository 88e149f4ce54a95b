source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [olpadpath::kit::resolve ihp-sg13g2]
set kitLiberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib]
set ourLiberty [file join $topDir liberty olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib]
set ourPins [olpadpath::designpaths::library_pins $ourLiberty]
set pairNetlist [olpadpath::designpaths::read_netlist [file join $casesDir designpaths_netlist.v] $ourPins]

# NETLIST

test designpaths-1.1 {drivers and loads of a flat netlist, ports and bus bits included} -body {
    set nets [dict get $pairNetlist nets]
    list [dict get $nets q] [dict get $nets clk driver] [dict get $nets {b[1]}] [dict get $nets y] \
        [dict get $pairNetlist instances pick1 pins]
} -result {{driver {launch Q} loads {{pick0 S} {pick1 S} {gate A}}} {port clk} {driver {port b} loads {{pick0 A1} {pick1 A0}}} {driver {capture Q}} {A0 {b[1]} A1 {b[0]} S q X x1}}

test designpaths-1.2 {a netlist that is missing, holds an unknown cell or pin, or drives a net twice fails} -body {
    set dir [scratch designpaths-netlist]
    set unknown [write_text [file join $dir unknown.v] "module m (a);\n input a;\n sg13g2_xor2_1 u1 (.A(a), .B(a), .X());\nendmodule\n"]
    set pin [write_text [file join $dir pin.v] "module m (a);\n input a;\n sg13g2_inv_1 u1 (.B(a), .Y());\nendmodule\n"]
    set twice [write_text [file join $dir twice.v] "module m (a);\n input a;\n wire y;\n sg13g2_inv_1 u1 (.A(a), .Y(y));\n sg13g2_inv_1 u2 (.A(a), .Y(y));\nendmodule\n"]
    set two [write_text [file join $dir two.v] "module m (a);\n input a;\nendmodule\nmodule n (a);\n input a;\nendmodule\n"]
    lmap path [list [file join $dir none.v] $unknown $pin $twice $two] {
        list [catch {olpadpath::designpaths::read_netlist $path $ourPins} message] [string map [list $dir DIR] $message]
    }
} -result {{1 {libcheck: netlist DIR/none.v does not exist}} {1 {libcheck: DIR/unknown.v: instance u1 is a sg13g2_xor2_1, which is in no Liberty file of the bench}} {1 {libcheck: DIR/pin.v: instance u1 connects pin B, which sg13g2_inv_1 does not have}} {1 {libcheck: DIR/twice.v: net y has two drivers}} {1 {libcheck: DIR/two.v holds 2 modules; the bench reads one flat module}}}

test designpaths-1.3 {a heavy net has at least the given load pins and a cell for its driver, in the order of the names} -body {
    list [olpadpath::designpaths::heavy_nets $pairNetlist 3] [olpadpath::designpaths::heavy_nets $pairNetlist 4] \
        [lmap item [olpadpath::designpaths::heavy_nets $pairNetlist 1] {lindex $item 0}]
} -result {{{q launch/Q 3}} {} {q x0 x1 x2}}

test designpaths-1.4 {an output carries the pin capacitance of its net in the file being timed; an open output carries none} -body {
    set table {sg13g2_dfrbp_1 {D 0.0015} sg13g2_inv_1 {A 0.003}}
    set olpadpath::designpaths::fanoutCount 4
    list [olpadpath::designpaths::output_loads $pairNetlist pick1 X] [olpadpath::designpaths::output_loads $pairNetlist sink Y] \
        [olpadpath::designpaths::output_loads $pairNetlist capture Q] \
        [olpadpath::designpaths::fanout_lines pick1/X {{spare D} {sink A}} $pairNetlist $table] \
        [olpadpath::designpaths::fanout_lines sink/Y {} $pairNetlist $table] \
        [catch {olpadpath::designpaths::fanout_lines gate/Y {{pick0 S}} $pairNetlist $table} message] $message
} -result {{{spare D}} {} {} {{cfan5 pick1/X 0 4.5e-15}} {} 1 {libcheck: pin S of sg13g2_mux2_1 has no capacitance in the file being timed}}

# LIBRARY

test designpaths-2.1 {a pin's capacitance is the largest of the three given, whichever edge holds it, and one without any fails} -body {
    set pins {one {A {direction input capacitance 0.002 rise_capacitance 0.003 fall_capacitance 0.001} Y {direction output}}
        two {A {direction input capacitance 0.002 rise_capacitance 0.001 fall_capacitance 0.003}}
        three {A {direction input capacitance 0.004}}}
    list [olpadpath::designpaths::pin_capacitances $pins] \
        [catch {olpadpath::designpaths::pin_capacitances {four {A {direction input}}}} message] $message
} -result {{one {A 0.003} two {A 0.003} three {A 0.004}} 1 {libcheck: pin A of four has no capacitance}}

test designpaths-2.2 {the transition range is the largest first and least last index_1 of the cells' tables} -body {
    set dir [scratch designpaths-range]
    set head "library (l) \{\n  lu_table_template (t) \{\n    index_1 (\"0, 9\");\n  \}\n"
    set good [write_text [file join $dir good.lib] "$head  cell (a) \{\n    index_1 (\"0.01, 0.1, 1\");\n    index_1 (\"0.02, 0.5\");\n  \}\n\}\n"]
    set garbled [write_text [file join $dir garbled.lib] "$head  cell (a) \{\n    index_1 (\"0.01, x\");\n  \}\n\}\n"]
    set bare [write_text [file join $dir bare.lib] "$head  cell (a) \{\n  \}\n\}\n"]
    list [olpadpath::designpaths::transition_range $good] \
        [catch {olpadpath::designpaths::transition_range $garbled} one] [string map [list $dir DIR] $one] \
        [catch {olpadpath::designpaths::transition_range $bare} two] [string map [list $dir DIR] $two]
} -result {{0.02 0.5} 1 {libcheck: DIR/garbled.lib has an index_1 value 'x' that is not a number} 1 {libcheck: DIR/bare.lib holds no table with an index_1}}

test designpaths-2.3 {transitions just outside the file's range, counts below 1 and a file of another supply fail} -body {
    lassign [olpadpath::designpaths::transition_range $ourLiberty] low high
    set span [format "%g to %g ns" $low $high]
    set options {-clock_transition 0.05 -input_transition 0.05 -worst 5 -heavy 16}
    set cases [list {} [list -clock_transition $low] [list -input_transition $high] [list -clock_transition [expr {$low * 0.999}]] \
        [list -input_transition [expr {$high * 1.001}]] {-worst 0} {-heavy 1.5} {-clock_transition -0.05}]
    set results [lmap change $cases {
        list [catch {olpadpath::designpaths::check_library $ourLiberty typ_1p20V_25C 1.20 [dict merge $options $change]} message] \
            [string map [list $span SPAN [expr {$low * 0.999}] LOW [expr {$high * 1.001}] HIGH] $message]
    }]
    lappend results [catch {olpadpath::designpaths::check_library $ourLiberty u_1p40V_60C 1.40 $options} message] $message
    set dir [scratch designpaths-wire]
    set wired [write_text [file join $dir wired.lib] [string map [list "  default_max_transition" "  default_wire_load : \"Zero\";\n  default_max_transition"] [read_text $ourLiberty]]]
    lappend results [catch {olpadpath::designpaths::check_library $wired typ_1p20V_25C 1.20 $options} message] $message
} -result {{0 1.0} {0 1.0} {0 1.0} {1 {libcheck: -clock_transition LOW ns lies outside the input transitions that every table of olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib spans (SPAN)}} {1 {libcheck: -input_transition HIGH ns lies outside the input transitions that every table of olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib spans (SPAN)}} {1 {libcheck: -worst must be a whole number of at least 1, not '0'}} {1 {libcheck: -heavy must be a whole number of at least 1, not '1.5'}} {1 {libcheck: -clock_transition must be a transition in ns above 0, not '-0.05'}} 1 {libcheck: olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib is characterised at 1.20 V, not at the 1.40 V of u_1p40V_60C} 1 {libcheck: wired.lib names a default wire load, which would give the nets parasitics; the bench times with none}}

# STA

test designpaths-3.1 {path reports split at their Startpoint lines; a section without one holds none} -body {
    set body "Startpoint: a\nx\nEndpoint: b\n\nStartpoint: c\ny\n"
    list [olpadpath::designpaths::split_reports $body] [olpadpath::designpaths::split_reports "No paths found.\n"]
} -result {{{Startpoint: a
x
Endpoint: b
} {Startpoint: c
y
}} {}}

test designpaths-3.2 {a path is pinned down by its start, every pin after it with its edge, and its endpoint} -body {
    set pins [list [dict create pin launch/CLK edge rise] [dict create pin launch/Q edge rise] [dict create pin pick0/S edge rise] \
        [dict create pin pick0/X edge fall] [dict create pin capture/D edge fall]]
    list [olpadpath::designpaths::path_args $pins] [olpadpath::designpaths::path_key $pins]
} -result {{-rise_from [get_pins launch/CLK] -rise_through [get_pins launch/Q] -rise_through [get_pins pick0/S] -fall_through [get_pins pick0/X] -fall_to [get_pins capture/D]} {launch/CLK^ launch/Q^ pick0/S^ pick0/Xv capture/Dv}}

test designpaths-3.3 {a condition of single pins reads as a side state in either notation, and any other fails} -body {
    list [olpadpath::designpaths::when_state "!A0&A1"] [olpadpath::designpaths::when_state "A1*!A2"] \
        [catch {olpadpath::designpaths::when_state "A0|A1"} message] $message
} -result {{A0 0 A1 1} {A1 1 A2 0} 1 {libcheck: condition 'A0|A1' is not single pins joined by & or *}}

set arcBody "arc {A1*!A2} ^ v 6.22528278926282e-11\narc {A1*!A2} v ^ 1.0500229158383334e-10\narc {!A1*A2} ^ v 6.198823399028441e-11\narc {!A1*A2} v ^ 9.459184824311961e-11\n"

test designpaths-3.4 {the arc that OpenSTA timed a stage by is the one of the stage's edges whose delay it gave, in either order} -body {
    set stage [dict create instance u1 cell sg13g2_a21oi_1 in_edge fall out_edge rise sta_delay_ns 0.105002]
    set reversed [join [lreverse [split [string trim $arcBody] \n]] \n]
    list [olpadpath::designpaths::timed_state $arcBody $stage] [olpadpath::designpaths::timed_state $reversed $stage] \
        [olpadpath::designpaths::timed_state $arcBody [dict replace $stage sta_delay_ns 0.094592]] \
        [olpadpath::designpaths::timed_state $reversed [dict replace $stage sta_delay_ns 0.094592]] \
        [olpadpath::designpaths::timed_state "arc {} v ^ 5e-11\n" [dict replace $stage sta_delay_ns 0.05]]
} -result {{A1 1 A2 0} {A1 1 A2 0} {A1 0 A2 1} {A1 0 A2 1} {}}

test designpaths-3.5 {a delay that no arc of the stage's edges gives, an unparsed line and no arc at all fail} -body {
    set stage [dict create instance u1 cell sg13g2_a21oi_1 in_edge rise out_edge fall sta_delay_ns 0.105002]
    lmap body [list $arcBody "arc A1 v ^ 1e-10\n" ""] {
        list [catch {olpadpath::designpaths::timed_state $body $stage} message] $message
    }
} -result {{1 {libcheck: no arc of u1 (sg13g2_a21oi_1) gives the 0.105002 ns that OpenSTA timed}} {1 {libcheck: u1: unparsed arc line 'arc A1 v ^ 1e-10'}} {1 {libcheck: OpenSTA printed no arc of u1 (sg13g2_a21oi_1)}}}

test designpaths-3.6 {the worst path error is the largest magnitude, a negative one included, in either order; none fails} -body {
    list [olpadpath::designpaths::worst_magnitude {4.9 -7.3 2.0}] [olpadpath::designpaths::worst_magnitude {2.0 -7.3 4.9}] \
        [olpadpath::designpaths::worst_magnitude {-1.5 6.8}] [olpadpath::designpaths::worst_magnitude {6.8 -1.5}] \
        [catch {olpadpath::designpaths::worst_magnitude {}} message] $message
} -result {7.3 7.3 6.8 6.8 1 {libcheck: no path error to take the worst of}}

# BINDING

set pairFacts {}
foreach cell {sg13g2_dfrbp_1 sg13g2_mux2_1 sg13g2_nand2_1 sg13g2_inv_1} {
    dict set pairFacts $cell [olpadpath::cellfacts::read $kit $cell $kitLiberty]
}
set pairCaps {sg13g2_dfrbp_1 {D 0.0015 CLK 0.002 RESET_B 0.002} sg13g2_mux2_1 {A0 0.002 A1 0.002 S 0.004} sg13g2_nand2_1 {A 0.003 B 0.003} sg13g2_inv_1 {A 0.003}}
set pairStages [list \
    [dict create stage 1 instance launch cell sg13g2_dfrbp_1 from_pin CLK to_pin Q in_edge rise out_edge rise sta_delay_ns 0.2 \
        sta_in_slew_ns 0.05 in_slew_lower 0.2 in_slew_upper 0.8 in_supply_v 1.2] \
    [dict create stage 2 instance pick0 cell sg13g2_mux2_1 from_pin S to_pin X in_edge rise out_edge fall sta_delay_ns 0.28 \
        sta_in_slew_ns 0.1 in_slew_lower 0.2 in_slew_upper 0.8 in_supply_v 1.2]]

test designpaths-4.1 {a gate tied for the other sense takes a side state that passes the STA edges, one tied right keeps its ties} -body {
    set lines [split [read_text [file join $casesDir designpaths_emitted.sp]] \n]
    set right [lmap line $lines {string map {"v1 pick0/A0 0 0.000" "v1 pick0/A0 0 1.200" "v2 pick0/A1 0 1.200" "v2 pick0/A1 0 0.000"} $line}]
    set rising [lreplace $pairStages 1 1 [dict replace [lindex $pairStages 1] out_edge rise]]
    list [olpadpath::designpaths::gate_levels $lines $pairStages {} $pairFacts] \
        [olpadpath::designpaths::gate_levels $right $pairStages {} $pairFacts] \
        [olpadpath::designpaths::gate_levels $lines $rising {} $pairFacts]
} -result {{pick0 {A0 1 A1 0}} {pick0 {A0 1 A1 0}} {pick0 {A0 0 A1 1}}}

test designpaths-4.2 {the state of the arc that OpenSTA timed is taken, and one of the other sense fails} -body {
    set lines [split [read_text [file join $casesDir designpaths_emitted.sp]] \n]
    list [olpadpath::designpaths::gate_levels $lines $pairStages {pick0 {A0 1 A1 0}} $pairFacts] \
        [catch {olpadpath::designpaths::gate_levels $lines $pairStages {pick0 {A0 0 A1 1}} $pairFacts} message] $message
} -result {{pick0 {A0 1 A1 0}} 1 {libcheck: the arc that OpenSTA timed pick0 (sg13g2_mux2_1) by, when A0 0 A1 1, does not take S rise to X fall}}

test designpaths-4.3 {the bound deck: load cells switch with the net and carry the pin capacitance of their own nets, the capturing register is placed, the clear is inactive and the wires are 10 mOhm} -body {
    set deck [olpadpath::designpaths::bind_loads [read_text [file join $casesDir designpaths_emitted.sp]] $pairStages {} \
        {capture sg13g2_dfrbp_1 D} $pairNetlist $pairFacts $pairCaps 1.2]
    set lines [split $deck \n]
    set picked {}
    foreach pattern {{^v2 launch/RESET_B } {^v[12] pick0/A[01] } {^xpick1 } {pick1/(A0|A1|X) } {^xgate } {gate/(B|Y) } {^R. launch/Q pick0/S } {^xcapture } {capture/(CLK|RESET_B|Q) 0 } {^R1 clk }} {
        lappend picked [lsearch -all -inline -regexp $lines $pattern]
    }
    set picked
} -result {{{v2 launch/RESET_B 0 1.200}} {{v1 pick0/A0 0 1.200} {v2 pick0/A1 0 0.000}} {{xpick1 pick1/X pick1/A0 pick1/A1 pick1/S pick1/VDD pick1/VSS sg13g2_mux2_1}} {{xpick1 pick1/X pick1/A0 pick1/A1 pick1/S pick1/VDD pick1/VSS sg13g2_mux2_1} {cfan1 pick1/X 0 1.5e-15} {vbpick1_2 pick1/A0 0 0.000} {vbpick1_3 pick1/A1 0 1.200}} {{xgate gate/Y gate/A gate/B gate/VDD gate/VSS sg13g2_nand2_1}} {{xgate gate/Y gate/A gate/B gate/VDD gate/VSS sg13g2_nand2_1} {cfan2 gate/Y 0 3e-15} {vbgate_2 gate/B 0 1.200}} {{R1 launch/Q pick0/S 0.01}} {{xcapture capture/Q capture/Q_N capture/CLK capture/D capture/RESET_B capture/VDD capture/VSS sg13g2_dfrbp_1}} {{vbcapture_3 capture/CLK 0 0.000} {vbcapture_4 capture/RESET_B 0 1.200}} {{R1 clk capture/CLK 0.01}}}

test designpaths-4.3.1 {a load cell that is also a gate of the path keeps the path's side inputs and its path input before the edge} -body {
    set group [dict create instance pick1 cell sg13g2_mux2_1 tied {A0 A1}]
    set lines [olpadpath::designpaths::load_lines $group {pick1 {A0 1 A1 0 B 1}} $pairFacts $pairNetlist $pairCaps 1.2]
    set alone [olpadpath::designpaths::load_lines $group {} $pairFacts $pairNetlist $pairCaps 1.2]
    list [lsearch -all -inline -regexp $lines {^vbpick1_[23] }] [lsearch -all -inline -regexp $alone {^vbpick1_[23] }] \
        [catch {olpadpath::designpaths::load_lines [dict replace $group tied A0] {} $pairFacts $pairNetlist $pairCaps 1.2} message] $message
} -result {{{vbpick1_2 pick1/A0 0 1.200} {vbpick1_3 pick1/A1 0 0.000}} {{vbpick1_2 pick1/A0 0 0.000} {vbpick1_3 pick1/A1 0 1.200}} 1 {libcheck: load pick1 has 2 inputs without a source in the emitted deck (A1, S), where one is on the net}}

test designpaths-4.4 {the clock ramps at the STA transition over the slew thresholds, about the same half-swing times} -body {
    set deck [olpadpath::designpaths::bind_loads [read_text [file join $casesDir designpaths_emitted.sp]] $pairStages {} \
        {capture sg13g2_dfrbp_1 D} $pairNetlist $pairFacts $pairCaps 1.2]
    lassign [olpadpath::bind::split_deck $deck] source
    set points [olpadpath::bind::pwl_points $source]
    set ramps {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 ne "" && $v0 != $v1} {
            lappend ramps [format "%.2f %.2f" [expr {($t1 - $t0) * 1e12}] [expr {($t0 + $t1) / 2 * 1e12}]]
        }
    }
    set ramps
} -result {{83.33 500.00} {83.33 3000.00} {83.33 5500.00} {83.33 8000.00}}

test designpaths-4.5 {a deck whose load pins sit behind controlled sources, or that has no clock or no stage, is refused} -body {
    set text [read_text [file join $casesDir designpaths_emitted.sp]]
    set controlled [string map [list "R1 launch/Q pick0/S 1.000e-04" "E3 el3 0 launch/Q 0 1.0\nR3 el3 pick0/S 1.0"] $text]
    set noClock [regsub {v1 clk 0 pwl\(.*?\+\)\n} $text ""]
    set noStage [regsub -all {\.ends} $text "* end"]
    lmap deck [list $controlled $noClock $noStage] {
        list [catch {olpadpath::designpaths::bind_loads $deck $pairStages {} {capture sg13g2_dfrbp_1 D} $pairNetlist $pairFacts $pairCaps 1.2} message] $message
    }
} -result {{1 {libcheck: the emitted deck models a load pin by a controlled source ('E3 el3 0 launch/Q 0 1.0'), as write_path_spice does where a wire load gives the nets parasitics; the bench times with no wire load}} {1 {libcheck: the emitted deck has no clock source}} {1 {libcheck: the emitted deck has no stage subcircuit}}}

# BENCH

test designpaths-5.1 {the bench's run of the path through the 32-pin select net, alone in a design of its own, agrees with a deck of the same path written by hand} -body {
    set dir [scratch designpaths-bench]
    set output [exec tclsh [file join $topDir bin olpadpath] libcheck -check paths -corner typ_1p20V_25C -lib $ourLiberty \
        -design [file join $casesDir fanout_select.v] -top select -worst 1 -heavy 32 -out $dir -report $dir \
        -cache [file join $dir cache] -workers 2 2>@1]
    set report [read_text [file join $dir liberty_paths_typ_1p20V_25C.txt]]
    if {![regexp -line {^(\S+) .* ngspice\s+(\S+) ps .* through sel_q \(32 pins\)$} $report -> run bench]} {
        error "no path through sel_q in the report:\n$report"
    }

    # the deck written by hand, run as every ngspice run is
    set hand [file join $dir hand]
    set text [string map [list @MODELS@ [join [olpadpath::kit::corner_lines $kit tt] \n] @NETLIST@ [dict get $kit netlists stdcell]] \
        [read_text [file join $casesDir fanout_select_path.sp]]]
    olpadpath::pool::prepare $hand $text [dict get $kit spiceinit]
    olpadpath::pool::run [list [dict create name hand dir $hand outputs {}]] -workers 1 -label hand -quiet 1
    set spice [expr {[dict get [olpadpath::bind::read_measures [file join $hand ngspice.log] path] path] * 1e12}]
    list [regexp -line "^liberty_path_error_pct_$run = " $output] [expr {abs($bench / $spice - 1) < 0.01 ? "within 1 percent" : "$bench ps against $spice ps"}]
} -result {1 {within 1 percent}}

cleanupTests
