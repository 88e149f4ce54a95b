namespace eval olpadpath::cellfacts {
    # Liberty function operators and the Tcl expression operator of each
    variable operators {! ! * && & && + || | || ^ ^ ( ( ) )}
}

# FACTS OF THE KIT
# Pin names, directions, functions and the ff group come from the kit's Liberty, the ports from its
# Verilog and the size from its LEF. No table, capacitance, power or limit is read.

# Facts of one stdcell: pins {NAME {direction D function F clock 0|1}}, ff (or ""), area in um2
proc olpadpath::cellfacts::read {kit cell libertyPath} {
    lassign [olpadpath::liberty::cell_text $libertyPath $cell] first text
    set group [lindex [olpadpath::liberty::parse $libertyPath $text $first 0] 0]
    set pins {}
    set ff ""
    foreach statement [dict get $group body] {
        if {[dict get $statement kind] ne "group"} {
            continue
        }
        set found [olpadpath::liberty::index [dict get $statement body]]
        switch -- [dict get $statement name] {
            pin {
                foreach name [dict get $statement values] {
                    set where "cell $cell pin $name: "
                    set pin [dict create direction [olpadpath::liberty::required $libertyPath $where $found direction] \
                        function [olpadpath::liberty::simple $libertyPath $where $found function] \
                        clock [expr {[olpadpath::liberty::simple $libertyPath $where $found clock] eq "true"}]]
                    if {[dict get $pin direction] ni {input output}} {
                        error "cellfacts: $libertyPath: ${where}direction '[dict get $pin direction]' is not input or output; only such stdcell pins are characterised"
                    }
                    dict set pins $name $pin
                }
            }
            ff {
                set names [dict get $statement values]
                if {[llength $names] != 2} {
                    error "cellfacts: $libertyPath: cell $cell: ff group ([join $names ,]) does not name two state variables"
                }
                set ff [dict create state [lindex $names 0] inverse [lindex $names 1]]
                foreach field {clocked_on next_state clear preset} {
                    dict set ff $field [olpadpath::liberty::simple $libertyPath "cell $cell ff: " $found $field]
                }
                foreach field {clocked_on next_state} {
                    if {[dict get $ff $field] eq ""} {
                        error "cellfacts: $libertyPath: cell $cell ff group has no $field"
                    }
                }
            }
            latch - statetable {
                error "cellfacts: $libertyPath: cell $cell has a [dict get $statement name] group; only combinational cells and ff groups are characterised"
            }
        }
    }
    if {[dict size $pins] == 0} {
        error "cellfacts: $libertyPath: cell $cell has no pin"
    }
    set outputs [dict keys [dict filter $pins script {name pin} {expr {[dict get $pin direction] eq "output"}}]]
    if {[llength $outputs] == 0} {
        error "cellfacts: $libertyPath: cell $cell has no output pin"
    }
    foreach output $outputs {
        if {[dict get $pins $output function] eq ""} {
            error "cellfacts: $libertyPath: cell $cell output $output has no function"
        }
    }

    # The Verilog module and the SPICE subcircuit must hold the same signal pins
    set ports [verilog_ports [file join [dict get $kit root] libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v] $cell]
    if {[lsort $ports] ne [lsort [dict keys $pins]]} {
        error "cellfacts: cell $cell: the Verilog ports ([join [lsort $ports] {, }]) are not the Liberty pins ([join [lsort [dict keys $pins]] {, }])"
    }
    lassign [spice_nets [dict get $kit netlists stdcell] $cell] subcircuit internal
    foreach pin [dict keys $pins] {
        if {$pin ni $subcircuit} {
            error "cellfacts: cell $cell: pin $pin is no port of its SPICE subcircuit ([join $subcircuit { }])"
        }
    }
    return [dict create name $cell pins $pins ff $ff area [lef_area [file join [dict get $kit root] libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef] $cell] \
        ports $subcircuit internal $internal]
}

proc olpadpath::cellfacts::file_text {path what} {
    if {![file readable $path]} {
        error "cellfacts: $what $path does not exist"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# Ports of a Verilog module, in the order of its header
proc olpadpath::cellfacts::verilog_ports {path cell} {
    set text [file_text $path "Verilog"]
    if {![regexp "(?:^|\\n)\\s*module\\s+[string map {. \\.} $cell]\\s*\\((\[^)\]*)\\)\\s*;" $text -> ports]} {
        error "cellfacts: $path has no module $cell"
    }
    return [lmap port [split $ports ,] {string trim $port}]
}

# Ports of a SPICE subcircuit in order, and its internal nets: the nodes of its instances that
# are no port (instance lines: name, nodes, model, then parameters with '=')
proc olpadpath::cellfacts::spice_nets {path cell} {
    set text [file_text $path "SPICE netlist"]
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "cellfacts: $path has no subcircuit $cell"
    }
    set ports [regexp -all -inline {\S+} $ports]
    regexp -nocase -line -indices "^\\s*\\.subckt\\s+$cell\\s" $text start
    set body [string range $text [lindex $start 1] end]
    set internal {}
    foreach line [lrange [split $body \n] 1 end] {
        if {[regexp -nocase {^\s*\.ends} $line]} {
            break
        }
        if {![regexp -nocase {^\s*[xm]} $line]} {
            continue
        }
        set tokens [regexp -all -inline {\S+} $line]
        set first [lsearch -glob $tokens *=*]
        set nodes [lrange $tokens 1 [expr {($first < 0 ? [llength $tokens] : $first) - 2}]]
        foreach node $nodes {
            if {$node ni $ports && $node ni $internal} {
                lappend internal $node
            }
        }
    }
    return [list $ports $internal]
}

# Area of a macro from its LEF SIZE, in um2
proc olpadpath::cellfacts::lef_area {path cell} {
    set text [file_text $path "LEF"]
    set start [string first "MACRO $cell\n" $text]
    if {$start < 0} {
        error "cellfacts: $path has no macro $cell"
    }
    set end [string first "END $cell" $text $start]
    if {$end < 0 || ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $text $start $end] -> width height]} {
        error "cellfacts: $path: macro $cell has no SIZE"
    }
    return [format %.4f [expr {$width * $height}]]
}

# BOOLEAN FUNCTIONS

# Tcl expression of a Liberty function over an array 'values' of 0 and 1. Only the operators
# ! * & + | ^ and parentheses are read; a postfix ' or two names side by side are refused.
proc olpadpath::cellfacts::expression {function} {
    variable operators
    set result ""
    set previous operator
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!*&+|^()]|\S} $function] {
        if {[dict exists $operators $token]} {
            if {$token eq "!" || $token eq "("} {
                if {$previous eq "operand"} {
                    error "cellfacts: function '$function': an operand is followed by '$token'; implied AND is not read"
                }
            }
            append result " [dict get $operators $token] "
            set previous [expr {$token eq ")" ? "operand" : "operator"}]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $token]} {
            if {$previous eq "operand"} {
                error "cellfacts: function '$function': two operands side by side; implied AND is not read"
            }
            append result " \$values($token) "
            set previous operand
        } else {
            error "cellfacts: function '$function': '$token' is not read"
        }
    }
    if {$previous ne "operand"} {
        error "cellfacts: function '$function' ends in an operator or is empty"
    }
    return [string trim $result]
}

# Names that a function reads
proc olpadpath::cellfacts::names_of {function} {
    return [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]]
}

# Value (0 or 1) of a function at one assignment, a dict of name to 0 or 1
proc olpadpath::cellfacts::evaluate {function assignment} {
    set code [expression $function]
    foreach name [names_of $function] {
        if {![dict exists $assignment $name]} {
            error "cellfacts: function '$function' reads $name, which has no value"
        }
        set values($name) [dict get $assignment $name]
    }
    if {[catch {expr $code} value]} {
        error "cellfacts: function '$function' cannot be evaluated: $value"
    }
    return [expr {$value ? 1 : 0}]
}

# Every assignment of 0 and 1 to a list of names, as dicts, the first name changing slowest
proc olpadpath::cellfacts::assignments {names} {
    set all [list {}]
    foreach name $names {
        set next {}
        foreach partial $all {
            foreach value {0 1} {
                lappend next [dict merge $partial [dict create $name $value]]
            }
        }
        set all $next
    }
    return $all
}

# Liberty 'when' text of a side state, such as "!A1&A2"
proc olpadpath::cellfacts::when_text {state} {
    return [join [lmap {name value} $state {expr {$value ? $name : "!$name"}}] &]
}

# ARCS

# Combinational arcs of a cell: one per input and output, each with its side states. A side state
# is an assignment of the other inputs under which the input switches the output; each carries the
# sense of the output. {pin P output O states {{side {...} sense positive_unate} ...}}
proc olpadpath::cellfacts::combinational_arcs {facts} {
    set pins [dict get $facts pins]
    set inputs [dict keys [dict filter $pins script {name pin} {expr {[dict get $pin direction] eq "input"}}]]
    set arcs {}
    dict for {output pin} $pins {
        if {[dict get $pin direction] ne "output"} {
            continue
        }
        set function [dict get $pin function]
        foreach input $inputs {
            if {$input ni [names_of $function]} {
                continue
            }
            set others [lsearch -all -inline -not -exact $inputs $input]
            set states {}
            foreach side [assignments $others] {
                set low [evaluate $function [dict merge $side [dict create $input 0]]]
                set high [evaluate $function [dict merge $side [dict create $input 1]]]
                if {$low != $high} {
                    lappend states [dict create side $side sense [expr {$high ? "positive_unate" : "negative_unate"}]]
                }
            }
            if {[llength $states] == 0} {
                error "cellfacts: cell [dict get $facts name]: input $input never switches output $output"
            }
            lappend arcs [dict create pin $input output $output states $states]
        }
    }
    return $arcs
}

# Pins of a flip-flop by role: clock, data, clear (active level), outputs by the state they follow
proc olpadpath::cellfacts::flop_roles {facts} {
    set ff [dict get $facts ff]
    if {$ff eq ""} {
        error "cellfacts: cell [dict get $facts name] has no ff group"
    }
    if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} [dict get $ff clocked_on] -> clock]} {
        error "cellfacts: cell [dict get $facts name]: clocked_on '[dict get $ff clocked_on]' is not one rising clock pin"
    }
    if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} [dict get $ff next_state] -> data]} {
        error "cellfacts: cell [dict get $facts name]: next_state '[dict get $ff next_state]' is not one data pin"
    }
    if {[dict get $ff preset] ne ""} {
        error "cellfacts: cell [dict get $facts name]: a preset pin is not characterised"
    }
    set clear ""
    set clearLevel ""
    if {[dict get $ff clear] ne ""} {
        if {![regexp {^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} [dict get $ff clear] -> bang clear]} {
            error "cellfacts: cell [dict get $facts name]: clear '[dict get $ff clear]' is not one pin"
        }
        set clearLevel [expr {$bang eq "!" ? 0 : 1}]
    }
    set follows {}
    dict for {name pin} [dict get $facts pins] {
        if {[dict get $pin direction] ne "output"} {
            continue
        }
        set function [string trim [dict get $pin function]]
        if {$function eq [dict get $ff state]} {
            dict set follows $name 0
        } elseif {$function eq [dict get $ff inverse]} {
            dict set follows $name 1
        } else {
            error "cellfacts: cell [dict get $facts name]: output $name has function '$function', not a state of the ff group"
        }
    }
    foreach pin [list $clock $data {*}[expr {$clear eq "" ? {} : [list $clear]}]] {
        if {![dict exists $facts pins $pin] || [dict get $facts pins $pin direction] ne "input"} {
            error "cellfacts: cell [dict get $facts name]: ff pin $pin is no input of the cell"
        }
    }
    return [dict create clock $clock data $data clear $clear clear_level $clearLevel outputs $follows]
}
