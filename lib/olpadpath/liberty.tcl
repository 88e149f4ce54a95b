namespace eval olpadpath::liberty {
    # Header attribute of each threshold, and its key in a header dict
    variable thresholds {
        input_threshold_pct_rise input_threshold_rise
        input_threshold_pct_fall input_threshold_fall
        output_threshold_pct_rise output_threshold_rise
        output_threshold_pct_fall output_threshold_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_rise
        slew_lower_threshold_pct_fall slew_lower_threshold_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_rise
        slew_upper_threshold_pct_fall slew_upper_threshold_fall
    }
    variable ioSupplies {vdd vss iovdd iovss}
    variable divisors {"" 1 m 1000 u 1000000 n 1000000000 p 1000000000000 f 1000000000000000}
    variable directions {input output inout internal}
    variable senses {positive_unate negative_unate non_unate}

    # Parser state of the text being read
    variable tokens {}
    variable position 0
    variable origin ""
    variable partial 0
}

# FILE ACCESS

proc olpadpath::liberty::open_library {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "liberty: cannot read $path: no such readable file"
    }
    return [open $path r]
}

# Code part of one line, with the open-comment state carried across lines
proc olpadpath::liberty::code_of {line commentVar} {
    upvar 1 $commentVar inComment
    set code ""
    while {$line ne ""} {
        if {$inComment} {
            set end [string first */ $line]
            if {$end < 0} {
                return $code
            }
            set line [string range $line [expr {$end + 2}] end]
            set inComment 0
        } else {
            set start [string first /* $line]
            if {$start < 0} {
                return $code$line
            }
            append code [string range $line 0 [expr {$start - 1}]] " "
            set line [string range $line [expr {$start + 2}] end]
            set inComment 1
        }
    }
    return $code
}

# Library text up to the first cell group; the cells make up most of a file and stay unread.
proc olpadpath::liberty::header_text {path} {
    set channel [open_library $path]
    set lines {}
    set inComment 0
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*cell\s*\(} [code_of $line inComment]]} {
            break
        }
        lappend lines $line
    }
    close $channel
    return [join $lines \n]
}

# First line number and text of one cell group, found by its name and closed by brace count
proc olpadpath::liberty::cell_text {path cell} {
    set channel [open_library $path]
    set inComment 0
    set number 0
    set first 0
    set lines {}
    set depth 0
    set opened 0
    while {[gets $channel line] >= 0} {
        incr number
        set code [code_of $line inComment]
        if {!$first} {
            if {![regexp {^\s*cell\s*\(\s*"?([^\s")]+)"?\s*\)} $code -> name] || $name ne $cell} {
                continue
            }
            set first $number
        }
        lappend lines $line
        regsub -all {"[^"]*"} $code "" bare
        set opens [regexp -all {\{} $bare]
        incr depth [expr {$opens - [regexp -all {\}} $bare]}]
        if {$opens > 0} {
            set opened 1
        }
        if {$opened && $depth <= 0} {
            close $channel
            return [list $first [join $lines \n]]
        }
    }
    close $channel
    if {!$first} {
        error "liberty: $path has no cell '$cell'"
    }
    error "liberty: $path: cell '$cell' at line $first is not closed before the end of the file"
}

# TOKENS

# Tokens of a text as {kind text line}; kind is word, string or the punctuation itself
proc olpadpath::liberty::tokenize {path text firstLine} {
    regsub -all {\\[ \t]*\r?\n} $text " \n" text
    set pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+|"}
    set tokens {}
    set line $firstLine
    set last 0
    foreach span [regexp -all -inline -indices $pattern $text] {
        lassign $span from to
        incr line [regexp -all {\n} [string range $text $last [expr {$from - 1}]]]
        set last $from
        set piece [string range $text $from $to]
        switch -glob -- $piece {
            /\\** {
                if {[string match {/\**\*/} $piece] && [string length $piece] >= 4} {
                    continue
                }
                error "liberty: $path: comment at line $line is not closed"
            }
            \"?* {
                lappend tokens [list string [string range $piece 1 end-1] $line]
            }
            \" {
                error "liberty: $path: string at line $line is not closed"
            }
            \{ - \} - ( - ) - ; - : - , {
                lappend tokens [list $piece $piece $line]
            }
            default {
                lappend tokens [list word $piece $line]
            }
        }
    }
    return $tokens
}

# PARSER

# Statements of a text as dicts: kind simple (name value line), complex (name values line)
# or group (name values line body). A header text ends inside the library group, so with
# headerOnly set the groups still open at the end close there.
proc olpadpath::liberty::parse {path text firstLine headerOnly} {
    variable tokens [tokenize $path $text $firstLine]
    variable position 0
    variable origin $path
    variable partial $headerOnly
    return [parse_body ""]
}

proc olpadpath::liberty::parse_body {openedAt} {
    variable tokens
    variable position
    variable origin
    variable partial
    set statements {}
    while 1 {
        if {$position >= [llength $tokens]} {
            if {$openedAt eq "" || $partial} {
                return $statements
            }
            error "liberty: $origin: group at line $openedAt is not closed"
        }
        lassign [lindex $tokens $position] kind text line
        if {$kind eq "\}"} {
            if {$openedAt eq ""} {
                error "liberty: $origin: line $line closes a group that was never opened"
            }
            incr position
            return $statements
        }
        lappend statements [parse_statement]
    }
}

proc olpadpath::liberty::parse_statement {} {
    variable tokens
    variable position
    variable origin
    lassign [lindex $tokens $position] kind name line
    if {$kind ne "word"} {
        error "liberty: $origin: line $line: expected an attribute or group name, found '$name'"
    }
    incr position
    lassign [lindex $tokens $position] kind text
    switch -- $kind {
        : {
            incr position
            set values {}
            set lastLine $line
            set end ""
            while {$position < [llength $tokens]} {
                lassign [lindex $tokens $position] kind text valueLine
                # A value may also end at its line break, as in the kit's sg13g2_io_dummy.lib
                # (area : 32400.0 with no ';'), when the next line starts a new statement.
                set following [lindex $tokens $position+1 0]
                if {$valueLine > $lastLine && [llength $values] && $kind eq "word" && $following in {: (}} {
                    set end "line break"
                    break
                }
                if {$kind ni {word string ( ) ,}} {
                    set end $kind
                    break
                }
                set lastLine $valueLine
                lappend values $text
                incr position
            }
            if {$end eq ";"} {
                incr position
            } elseif {$end ni [list "\}" "line break"]} {
                error "liberty: $origin: line $line: $name has no ';' after its value"
            }
            if {[llength $values] == 0} {
                error "liberty: $origin: line $line: $name has no value"
            }
            return [dict create kind simple name $name value [join $values " "] line $line]
        }
        ( {
            incr position
            set values {}
            while 1 {
                if {$position >= [llength $tokens]} {
                    error "liberty: $origin: line $line: $name ( is not closed"
                }
                lassign [lindex $tokens $position] kind text
                incr position
                if {$kind eq ")"} {
                    break
                }
                if {$kind in {word string}} {
                    lappend values $text
                } elseif {$kind ne ","} {
                    error "liberty: $origin: line $line: '$text' inside $name ( )"
                }
            }
            lassign [lindex $tokens $position] kind
            if {$kind eq "\{"} {
                incr position
                set body [parse_body $line]
                return [dict create kind group name $name values $values line $line body $body]
            }
            if {$kind eq ";"} {
                incr position
            }
            return [dict create kind complex name $name values $values line $line]
        }
        default {
            error "liberty: $origin: line $line: expected ':' or '(' after $name, found '$text'"
        }
    }
}

# Statements of a group body by name, each name holding a list of statements
proc olpadpath::liberty::index {body} {
    set found {}
    foreach statement $body {
        dict lappend found [dict get $statement name] $statement
    }
    return $found
}

# Value of a simple attribute met at most once, or "" when absent
proc olpadpath::liberty::simple {path where found name} {
    if {![dict exists $found $name]} {
        return ""
    }
    set statements [dict get $found $name]
    set lines [lmap statement $statements {dict get $statement line}]
    if {[llength $statements] > 1} {
        error "liberty: $path: $where$name is given [llength $statements] times (lines [join $lines {, }])"
    }
    set statement [lindex $statements 0]
    if {[dict get $statement kind] ne "simple"} {
        error "liberty: $path: $where$name at line $lines is written as a [dict get $statement kind] statement, not 'name : value;'"
    }
    return [dict get $statement value]
}

proc olpadpath::liberty::required {path where found name} {
    set value [simple $path $where $found $name]
    if {$value eq ""} {
        error "liberty: $path: $where$name is missing"
    }
    return $value
}

proc olpadpath::liberty::number {path where name value} {
    if {![olpadpath::is_number $value]} {
        error "liberty: $path: $where$name is '$value', not a number"
    }
    return $value
}

# Multiplier and divisor of a unit such as 1ns, 10mV or (1,pf); "" when the text is no such unit
proc olpadpath::liberty::unit_parts {text base} {
    variable divisors
    if {![regexp {^\s*([0-9.eE+-]+)\s*([munpf]?)([A-Za-z]+)\s*$} $text -> multiplier prefix unit]} {
        return ""
    }
    if {![olpadpath::is_number $multiplier] || $multiplier <= 0 || ![string equal -nocase $unit $base]} {
        return ""
    }
    return [list $multiplier [dict get $divisors $prefix]]
}

proc olpadpath::liberty::scale {parts value} {
    lassign $parts multiplier divisor
    return [expr {$value * $multiplier / double($divisor)}]
}

# HEADER

# Units, thresholds, supplies and operating conditions of a library. Voltages are
# returned in volts; times and capacitances stay in library units beside their scale.
proc olpadpath::liberty::read_header {path class} {
    variable thresholds
    variable ioSupplies
    if {$class ni {stdcell io}} {
        error "liberty: class must be stdcell or io, not '$class'"
    }
    set statements [parse $path [header_text $path] 1 1]
    set library [lindex $statements 0]
    if {[llength $statements] == 0 || [dict get $library kind] ne "group" || [dict get $library name] ne "library"} {
        set seen [expr {[llength $statements] ? "'[dict get $library name]'" : "nothing"}]
        error "liberty: $path: the file does not start with a library group (found $seen)"
    }
    set found [index [dict get $library body]]
    set header [dict create path $path library [lindex [dict get $library values] 0] class $class]

    # Units
    foreach {name key base example} {
        time_unit time_unit_s s 1ns
        voltage_unit voltage_unit_v V 1V
        current_unit current_unit_a A 1uA
    } {
        set text [simple $path "" $found $name]
        if {$text eq ""} {
            if {$name eq "current_unit"} {
                continue
            }
            error "liberty: $path: $name is missing"
        }
        set parts [unit_parts $text $base]
        if {$parts eq ""} {
            error "liberty: $path: $name is '$text', not a unit such as $example"
        }
        dict set header $key [scale $parts 1]
        set unitOf($name) $parts
    }
    if {![dict exists $found capacitive_load_unit]} {
        error "liberty: $path: capacitive_load_unit is missing"
    }
    set statements [dict get $found capacitive_load_unit]
    set statement [lindex $statements 0]
    set line [dict get $statement line]
    if {[llength $statements] > 1} {
        error "liberty: $path: capacitive_load_unit is given [llength $statements] times (first at line $line)"
    }
    if {[dict get $statement kind] ne "complex"} {
        error "liberty: $path: capacitive_load_unit at line $line is written as a [dict get $statement kind] statement, not (1,pf)"
    }
    set values [dict get $statement values]
    set parts [expr {[llength $values] == 2 ? [unit_parts [join $values ""] F] : ""}]
    if {$parts eq ""} {
        error "liberty: $path: capacitive_load_unit is ([join $values ,]) at line $line, not (1,pf) or (1,ff)"
    }
    dict set header capacitance_unit_f [scale $parts 1]

    # Nominal corner
    dict set header nom_voltage [scale $unitOf(voltage_unit) [number $path "" nom_voltage [required $path "" $found nom_voltage]]]
    dict set header nom_temperature [number $path "" nom_temperature [required $path "" $found nom_temperature]]
    set process [simple $path "" $found nom_process]
    if {$process ne ""} {
        dict set header nom_process [number $path "" nom_process $process]
    }

    # Operating conditions
    set conditions {}
    if {[dict exists $found operating_conditions]} {
        foreach statement [dict get $found operating_conditions] {
            if {[dict get $statement kind] eq "group"} {
                dict set conditions [lindex [dict get $statement values] 0] $statement
            }
        }
    }
    set chosen [simple $path "" $found default_operating_conditions]
    if {[dict size $conditions] == 0} {
        error "liberty: $path: operating_conditions is missing"
    }
    if {$chosen eq ""} {
        if {[dict size $conditions] > 1} {
            error "liberty: $path: [dict size $conditions] operating_conditions groups ([join [dict keys $conditions] {, }]) and no default_operating_conditions to choose one"
        }
        set chosen [lindex [dict keys $conditions] 0]
    } elseif {![dict exists $conditions $chosen]} {
        error "liberty: $path: default_operating_conditions is '$chosen', but the operating_conditions groups are [join [dict keys $conditions] {, }]"
    }
    set inside [index [dict get $conditions $chosen body]]
    set where "operating_conditions ($chosen) "
    set operating [dict create name $chosen]
    set process [simple $path $where $inside process]
    if {$process ne ""} {
        dict set operating process [number $path $where process $process]
    }
    dict set operating temperature [number $path $where temperature [required $path $where $inside temperature]]
    dict set operating voltage [scale $unitOf(voltage_unit) [number $path $where voltage [required $path $where $inside voltage]]]
    dict set header operating_conditions $operating

    # Thresholds
    foreach {name key} $thresholds {
        set value [required $path "" $found $name]
        if {![olpadpath::is_number $value] || $value <= 0 || $value >= 100} {
            error "liberty: $path: $name is '$value', not a percentage between 0 and 100"
        }
        dict set header $key [expr {$value / 100.0}]
        set percent($name) $value
    }
    foreach edge {rise fall} {
        set lower $percent(slew_lower_threshold_pct_$edge)
        set upper $percent(slew_upper_threshold_pct_$edge)
        if {$lower >= $upper} {
            error "liberty: $path: slew_lower_threshold_pct_$edge ($lower) is not below slew_upper_threshold_pct_$edge ($upper)"
        }
    }
    set derate [simple $path "" $found slew_derate_from_library]
    if {$derate eq ""} {
        set derate 1
    } elseif {![olpadpath::is_number $derate] || $derate <= 0 || $derate > 1} {
        error "liberty: $path: slew_derate_from_library is '$derate', not a number above 0 and at most 1"
    }
    dict set header slew_derate_from_library $derate

    # Supply map
    set map {}
    if {[dict exists $found voltage_map]} {
        foreach statement [dict get $found voltage_map] {
            set values [expr {[dict get $statement kind] eq "complex" ? [dict get $statement values] : {}}]
            lassign $values name value
            if {[llength $values] != 2 || ![olpadpath::is_number $value]} {
                error "liberty: $path: voltage_map at line [dict get $statement line] is ([join $values ,]), not (name, voltage)"
            }
            if {[dict exists $map $name]} {
                error "liberty: $path: voltage_map names $name twice"
            }
            dict set map $name [scale $unitOf(voltage_unit) $value]
        }
    }
    if {$class eq "io"} {
        set lacking [lmap name $ioSupplies {expr {[dict exists $map $name] ? [continue] : $name}}]
        if {[llength $lacking]} {
            set have [expr {[dict size $map] ? [join [dict keys $map] {, }] : "none"}]
            error "liberty: $path: voltage_map lacks [join $lacking {, }], which an io library needs (found: $have)"
        }
    }
    dict set header voltage_map $map
    return $header
}

# Supply voltage of a pin: the operating voltage for stdcell, the named voltage_map entry for io
proc olpadpath::liberty::supply {header {pinSupply ""}} {
    set library [dict get $header library]
    if {[dict get $header class] eq "stdcell"} {
        return [dict get $header operating_conditions voltage]
    }
    if {$pinSupply eq ""} {
        error "liberty: library $library is class io, so a pin supply needs its related_power_pin name"
    }
    if {![dict exists $header voltage_map $pinSupply]} {
        error "liberty: library $library has no voltage_map entry for '$pinSupply' (it has: [join [dict keys [dict get $header voltage_map]] {, }])"
    }
    return [dict get $header voltage_map $pinSupply]
}

# CELLS

# Pins of one cell: direction, supplies, capacitances, drive current and timing arcs.
proc olpadpath::liberty::read_cell {path cell} {
    variable directions
    variable senses
    lassign [cell_text $path $cell] first text
    set group [lindex [parse $path $text $first 0] 0]
    set powerNames {}
    set pins {}
    foreach statement [dict get $group body] {
        set kind [dict get $statement kind]
        set name [dict get $statement name]
        set line [dict get $statement line]
        if {$kind ne "group"} {
            continue
        }
        switch -- $name {
            bus - bundle {
                error "liberty: $path: cell $cell has a $name group ([join [dict get $statement values] ,]) at line $line; bus and bundle pins are not read"
            }
            pg_pin {
                set voltage [simple $path "pg_pin of cell $cell: " [index [dict get $statement body]] voltage_name]
                foreach pgPin [dict get $statement values] {
                    dict set powerNames $pgPin $voltage
                }
            }
            pin {
                set names [dict get $statement values]
                if {[llength $names] == 0} {
                    error "liberty: $path: cell $cell has a pin group without a name at line $line"
                }
                set where "cell $cell pin [join $names ,]: "
                set found [index [dict get $statement body]]
                set pin {}
                foreach field {direction related_power_pin related_ground_pin max_capacitance capacitance
                        rise_capacitance fall_capacitance drive_current} {
                    set value [simple $path $where $found $field]
                    if {$value eq ""} {
                        continue
                    }
                    if {$field in {max_capacitance capacitance rise_capacitance fall_capacitance drive_current}} {
                        number $path $where $field $value
                    }
                    if {$field eq "direction" && $value ni $directions} {
                        error "liberty: $path: ${where}direction is '$value', not one of [join $directions {, }]"
                    }
                    dict set pin $field $value
                }
                foreach field {rise_capacitance_range fall_capacitance_range} {
                    if {![dict exists $found $field]} {
                        continue
                    }
                    set statement [lindex [dict get $found $field] 0]
                    set values [expr {[dict get $statement kind] eq "complex" ? [dict get $statement values] : {}}]
                    lassign $values low high
                    if {[llength $values] != 2 || ![olpadpath::is_number $low] || ![olpadpath::is_number $high] || $low > $high} {
                        error "liberty: $path: ${where}$field at line [dict get $statement line] is ([join $values ,]), not (low, high)"
                    }
                    dict set pin $field $values
                }

                # Timing arcs
                set arcs {}
                if {[dict exists $found timing]} {
                    foreach timing [dict get $found timing] {
                        set inside [index [dict get $timing body]]
                        set arcWhere "${where}timing group at line [dict get $timing line]: "
                        set arc [dict create related_pin [required $path $arcWhere $inside related_pin]]
                        set sense [simple $path $arcWhere $inside timing_sense]
                        if {$sense ne ""} {
                            if {$sense ni $senses} {
                                error "liberty: $path: ${arcWhere}timing_sense is '$sense', not one of [join $senses {, }]"
                            }
                            dict set arc timing_sense $sense
                        }
                        set type [simple $path $arcWhere $inside timing_type]
                        # Liberty takes a timing group without timing_type as combinational
                        dict set arc timing_type [expr {$type eq "" ? "combinational" : $type}]
                        lappend arcs $arc
                    }
                }
                dict set pin arcs $arcs
                foreach pinName $names {
                    if {[dict exists $pins $pinName]} {
                        error "liberty: $path: cell $cell has pin $pinName twice"
                    }
                    dict set pins $pinName $pin
                }
            }
        }
    }

    # The io supply of a pin is looked up in voltage_map by its related_power_pin name, which
    # is right only while each pg_pin carries a voltage_name equal to its own name; stop otherwise.
    if {[dict size $powerNames]} {
        dict for {pinName pin} $pins {
            foreach field {related_power_pin related_ground_pin} {
                if {![dict exists $pin $field]} {
                    continue
                }
                set pgPin [dict get $pin $field]
                if {![dict exists $powerNames $pgPin]} {
                    error "liberty: $path: cell $cell pin $pinName: $field is '$pgPin', which is no pg_pin of the cell"
                }
                set voltage [dict get $powerNames $pgPin]
                if {$voltage ne "" && $voltage ne $pgPin} {
                    error "liberty: $path: cell $cell pg_pin $pgPin has voltage_name '$voltage'; a supply looked up by the pin name would be wrong"
                }
            }
        }
    }
    return $pins
}
