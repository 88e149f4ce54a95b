source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [olpadpath::kit::resolve ihp-sg13g2]
set kitLiberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib]
set kitLef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef]
set kitVerilog [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v]

# Hand-made facts of the kit's a21oi, mux2 and dfrbp
set a21oiFacts {name sg13g2_a21oi_1 ff {} pins {
    Y {direction output function !((A1*A2)+B1) clock 0}
    A1 {direction input function {} clock 0} A2 {direction input function {} clock 0} B1 {direction input function {} clock 0}}}
set mux2Facts {name sg13g2_mux2_1 ff {} pins {
    X {direction output function (!S*A0)+(S*A1) clock 0}
    A0 {direction input function {} clock 0} A1 {direction input function {} clock 0} S {direction input function {} clock 0}}}
set dfrbpFacts {name sg13g2_dfrbp_1
    ff {state IQ inverse IQN clocked_on CLK next_state D clear !RESET_B preset {}}
    pins {Q {direction output function IQ clock 0} Q_N {direction output function IQN clock 0}
        CLK {direction input function {} clock 1} D {direction input function {} clock 0} RESET_B {direction input function {} clock 0}}}

# KIT FACTS

test cellfacts-1.1 {nand2_1: pin directions and the output's function from the kit's Liberty} -body {
    set facts [olpadpath::cellfacts::read $kit sg13g2_nand2_1 $kitLiberty]
    list [lsort [dict keys [dict get $facts pins]]] \
        [lmap pin {A B Y} {dict get $facts pins $pin direction}] [dict get $facts pins Y function] [dict get $facts ff]
} -result {{A B Y} {input input output} !(A*B) {}}

test cellfacts-1.2 {nand2_1: the area is the LEF SIZE, 1.92 by 3.78} -body {
    set facts [olpadpath::cellfacts::read $kit sg13g2_nand2_1 $kitLiberty]
    list [dict get $facts area] [olpadpath::cellfacts::lef_area $kitLef sg13g2_nand2_1] [format %.4f [expr {1.92 * 3.78}]]
} -result {7.2576 7.2576 7.2576}

test cellfacts-1.3 {dfrbp_1: pins, output functions, the clock flag and the ff group} -body {
    set facts [olpadpath::cellfacts::read $kit sg13g2_dfrbp_1 $kitLiberty]
    set pins [dict get $facts pins]
    list [lmap pin {CLK D RESET_B Q Q_N} {dict get $pins $pin direction}] \
        [dict get $pins Q function] [dict get $pins Q_N function] \
        [lmap pin {CLK D RESET_B} {dict get $pins $pin clock}] [dict get $facts ff]
} -result {{input input input output output} IQ IQN {1 0 0} {state IQ inverse IQN clocked_on CLK next_state D clear !RESET_B preset {}}}

test cellfacts-1.4 {dfrbp_1: the subcircuit's ports in order, and internal nets that hold net5 and no port} -body {
    set facts [olpadpath::cellfacts::read $kit sg13g2_dfrbp_1 $kitLiberty]
    set ports [dict get $facts ports]
    set internal [dict get $facts internal]
    list $ports [expr {"net5" in $internal}] [lmap port $ports {expr {$port in $internal ? $port : [continue]}}]
} -result {{Q Q_N CLK D RESET_B VDD VSS} 1 {}}

test cellfacts-1.5 {a cell that the Liberty does not hold fails} -body {
    olpadpath::cellfacts::read $kit sg13g2_nothere_1 $kitLiberty
} -returnCodes error -result "liberty: $kitLiberty has no cell 'sg13g2_nothere_1'"

test cellfacts-1.6 {Verilog ports come in header order; a module the file lacks fails} -body {
    list [olpadpath::cellfacts::verilog_ports $kitVerilog sg13g2_nand2_1] \
        [catch {olpadpath::cellfacts::verilog_ports $kitVerilog sg13g2_nothere_1} message] $message
} -result [list {Y A B} 1 "cellfacts: $kitVerilog has no module sg13g2_nothere_1"]

test cellfacts-1.7 {SPICE ports and internal nets of nand2_1; a subcircuit the netlist lacks fails} -body {
    set netlist [dict get $kit netlists stdcell]
    list [olpadpath::cellfacts::spice_nets $netlist sg13g2_nand2_1] \
        [catch {olpadpath::cellfacts::spice_nets $netlist sg13g2_nothere_1} message] $message
} -result [list {{Y A B VDD VSS} net1} 1 "cellfacts: [dict get $kit netlists stdcell] has no subcircuit sg13g2_nothere_1"]

test cellfacts-1.8 {a macro the LEF lacks, and a LEF that does not exist, fail} -body {
    set missing [file join [scratch cellfacts-lef] none.lef]
    list [catch {olpadpath::cellfacts::lef_area $kitLef sg13g2_nothere_1} one] $one \
        [catch {olpadpath::cellfacts::lef_area $missing sg13g2_nand2_1} two] $two
} -result [list 1 "cellfacts: $kitLef has no macro sg13g2_nothere_1" 1 "cellfacts: LEF [file join $::scratchRoot cellfacts-lef none.lef] does not exist"]

test cellfacts-1.9 {a Liberty pin that the Verilog module lacks fails} -body {
    olpadpath::cellfacts::read $kit sg13g2_nand2_1 [file join $casesDir libchar_cells.lib]
} -returnCodes error -result {cellfacts: cell sg13g2_nand2_1: the Verilog ports (A, B, Y) are not the Liberty pins (A, B, C, Y)}

test cellfacts-1.10 {an inout pin, an output with no function and a latch group fail} -body {
    lmap cell {sg13g2_inv_1 sg13g2_buf_1 sg13g2_dlhq_1} {
        list [catch {olpadpath::cellfacts::read $kit $cell [file join $casesDir libchar_cells.lib]} message] \
            [string range $message [string first "cell " $message] end]
    }
} -result {{1 {cell sg13g2_inv_1 pin A: direction 'inout' is not input or output; only such stdcell pins are characterised}} {1 {cell sg13g2_buf_1 output X has no function}} {1 {cell sg13g2_dlhq_1 has a latch group; only combinational cells and ff groups are characterised}}}

# BOOLEAN FUNCTIONS

test cellfacts-2.1 {a function becomes a Tcl expression over the values array} -body {
    regsub -all {\s+} [olpadpath::cellfacts::expression {!(A*B)+C^D|E&F}] " "
} -result {! ( $values(A) && $values(B) ) || $values(C) ^ $values(D) || $values(E) && $values(F)}

test cellfacts-2.2 {implied AND is refused, between two names and before a parenthesis or an inversion} -body {
    lmap function {{A B} {A (B)} {A !B}} {
        list [catch {olpadpath::cellfacts::expression $function} message] $message
    }
} -result {{1 {cellfacts: function 'A B': two operands side by side; implied AND is not read}} {1 {cellfacts: function 'A (B)': an operand is followed by '('; implied AND is not read}} {1 {cellfacts: function 'A !B': an operand is followed by '!'; implied AND is not read}}}

test cellfacts-2.3 {a trailing operator or an empty function is refused} -body {
    lmap function {{A+} {A*B*} {!} {}} {
        list [catch {olpadpath::cellfacts::expression $function} message] $message
    }
} -result {{1 {cellfacts: function 'A+' ends in an operator or is empty}} {1 {cellfacts: function 'A*B*' ends in an operator or is empty}} {1 {cellfacts: function '!' ends in an operator or is empty}} {1 {cellfacts: function '' ends in an operator or is empty}}}

test cellfacts-2.4 {a postfix inversion and a constant are not read} -body {
    lmap function {{A'} {A*1}} {
        list [catch {olpadpath::cellfacts::expression $function} message] $message
    }
} -result {{1 {cellfacts: function 'A'': ''' is not read}} {1 {cellfacts: function 'A*1': '1' is not read}}}

test cellfacts-2.5 {truth tables of the a21oi, mux2 and an XOR over every assignment} -body {
    lmap {function names} {!((A1*A2)+B1) {A1 A2 B1} (!S*A0)+(S*A1) {S A0 A1} A^B {A B}} {
        join [lmap assignment [olpadpath::cellfacts::assignments $names] {olpadpath::cellfacts::evaluate $function $assignment}] ""
    }
} -result {10101000 00110101 0110}

test cellfacts-2.6 {XOR binds tighter than AND, AND tighter than OR, and an inversion tightest} -body {
    # at B=0 C=0 D=1, (B*C)^D would be 1; at A=1 B=0 C=1 D=1, (A+B)*(C^D) would be 0
    list [olpadpath::cellfacts::evaluate A+B*C^D {A 0 B 0 C 0 D 1}] [olpadpath::cellfacts::evaluate A+B*C^D {A 1 B 0 C 1 D 1}] \
        [olpadpath::cellfacts::evaluate !A*B {A 0 B 0}]
} -result {0 1 0}

test cellfacts-2.7 {a name with no value fails} -body {
    olpadpath::cellfacts::evaluate {!(A*B)} {A 1}
} -returnCodes error -result {cellfacts: function '!(A*B)' reads B, which has no value}

test cellfacts-2.8 {names of a function, assignments with the first name slowest, and when texts} -body {
    list [olpadpath::cellfacts::names_of {(!S*A0)+(S*A1)}] [olpadpath::cellfacts::assignments {A B}] \
        [olpadpath::cellfacts::assignments {}] [olpadpath::cellfacts::when_text {A1 0 A2 1}] [olpadpath::cellfacts::when_text {}]
} -result {{A0 A1 S} {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} {{}} !A1&A2 {}}

# COMBINATIONAL ARCS

test cellfacts-3.1 {a21oi B1 switches Y in three side states, all negative_unate} -body {
    set arc [lsearch -inline -index 1 [olpadpath::cellfacts::combinational_arcs $a21oiFacts] B1]
    dict get $arc states
} -result {{side {A1 0 A2 0} sense negative_unate} {side {A1 0 A2 1} sense negative_unate} {side {A1 1 A2 0} sense negative_unate}}

test cellfacts-3.2 {a21oi A1 switches Y in the single state A2=1, B1=0} -body {
    set arc [lsearch -inline -index 1 [olpadpath::cellfacts::combinational_arcs $a21oiFacts] A1]
    list [dict get $arc output] [dict get $arc states]
} -result {Y {{side {A2 1 B1 0} sense negative_unate}}}

test cellfacts-3.3 {every a21oi input has one arc to Y} -body {
    lmap arc [olpadpath::cellfacts::combinational_arcs $a21oiFacts] {
        list [dict get $arc pin] [dict get $arc output] [llength [dict get $arc states]]
    }
} -result {{A1 Y 1} {A2 Y 1} {B1 Y 3}}

test cellfacts-3.4 {mux2 S has two side states of unlike senses} -body {
    set arc [lsearch -inline -index 1 [olpadpath::cellfacts::combinational_arcs $mux2Facts] S]
    dict get $arc states
} -result {{side {A0 0 A1 1} sense positive_unate} {side {A0 1 A1 0} sense negative_unate}}

test cellfacts-3.5 {mux2 A0 switches X only while S is 0, positive_unate} -body {
    set arc [lsearch -inline -index 1 [olpadpath::cellfacts::combinational_arcs $mux2Facts] A0]
    dict get $arc states
} -result {{side {A1 0 S 0} sense positive_unate} {side {A1 1 S 0} sense positive_unate}}

test cellfacts-3.6 {an input that the function names but that never switches the output fails} -body {
    olpadpath::cellfacts::combinational_arcs {name odd_1 ff {} pins {
        Y {direction output function (A*B)+(A*!B) clock 0} A {direction input function {} clock 0} B {direction input function {} clock 0}}}
} -returnCodes error -result {cellfacts: cell odd_1: input B never switches output Y}

# FLIP-FLOP ROLES

test cellfacts-4.1 {dfrbp: clock, data, a clear active at 0, and the outputs by the state they follow} -body {
    olpadpath::cellfacts::flop_roles $dfrbpFacts
} -result {clock CLK data D clear RESET_B clear_level 0 outputs {Q 0 Q_N 1}}

test cellfacts-4.2 {a clear written without inversion is active at 1} -body {
    set facts $dfrbpFacts
    dict set facts ff clear RESET
    dict set facts pins RESET [dict get $facts pins RESET_B]
    dict unset facts pins RESET_B
    dict get [olpadpath::cellfacts::flop_roles $facts] clear_level
} -result 1

test cellfacts-4.3 {a preset fails} -body {
    set facts $dfrbpFacts
    dict set facts ff preset !SET_B
    olpadpath::cellfacts::flop_roles $facts
} -returnCodes error -result {cellfacts: cell sg13g2_dfrbp_1: a preset pin is not characterised}

test cellfacts-4.4 {a cell with no ff group fails} -body {
    olpadpath::cellfacts::flop_roles $a21oiFacts
} -returnCodes error -result {cellfacts: cell sg13g2_a21oi_1 has no ff group}

test cellfacts-4.5 {an output that follows no state of the ff group, and an ff pin that is no input, fail} -body {
    set facts $dfrbpFacts
    dict set facts pins Q_N function !IQ
    set other $dfrbpFacts
    dict set other ff next_state DATA
    list [catch {olpadpath::cellfacts::flop_roles $facts} one] $one [catch {olpadpath::cellfacts::flop_roles $other} two] $two
} -result {1 {cellfacts: cell sg13g2_dfrbp_1: output Q_N has function '!IQ', not a state of the ff group} 1 {cellfacts: cell sg13g2_dfrbp_1: ff pin DATA is no input of the cell}}

cleanupTests
