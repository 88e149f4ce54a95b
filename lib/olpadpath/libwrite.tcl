namespace eval olpadpath::libwrite {
    # Units of the written file, and the factor from SI to each
    variable units {time {1ns 1e9} capacitance {1pf 1e12} voltage {1V 1} current {1uA 1e6}
        leakage {1nW 1e9} energy {pJ 1e12}}
    # Side states of an arc whose delays and transitions differ by more than this get a table each
    variable state_spread_pct 5
}

proc olpadpath::libwrite::ns {seconds} {
    return [format %.5g [expr {$seconds * 1e9}]]
}

proc olpadpath::libwrite::pf {farads} {
    return [format %.5g [expr {$farads * 1e12}]]
}

proc olpadpath::libwrite::quoted {values} {
    return "\"[join $values {, }]\""
}

# Timing groups of one arc and output: {when sense tables}, tables {NAME {rows of values}} in
# SI, rows by input transition and columns by load. Side states whose tables differ by more than
# the spread keep a table each, under 'when'; otherwise one table holds, at each grid point, the
# state with the largest delay of that edge. States of unlike senses always keep their own.
proc olpadpath::libwrite::arc_groups {arc memo output} {
    variable state_spread_pct
    set id [dict get $arc id]
    set states [dict get $arc states]
    set slews [dict get $arc slews]
    set loads [dict get $arc loads]
    set perState {}
    foreach state $states index [olpadpath::charlib::range [llength $states]] {
        set tables {}
        foreach slew $slews {
            foreach load $loads {
                dict for {name value} [dict get $memo [list $id $index $slew $load] $output] {
                    dict lappend tables $name $value
                }
            }
        }
        lappend perState $tables
    }
    set senses [lsort -unique [lmap state $states {dict get $state sense}]]
    set spread 0.0
    set names [lsearch -all -inline -regexp [dict keys [lindex $perState 0]] {^cell_|_transition$}]
    foreach name $names {
        foreach point [olpadpath::charlib::range [expr {[llength $slews] * [llength $loads]}]] {
            set values [lmap tables $perState {lindex [dict get $tables $name] $point}]
            set low [tcl::mathfunc::min {*}$values]
            set high [tcl::mathfunc::max {*}$values]
            if {$low > 0} {
                set spread [expr {max($spread, 100.0 * ($high - $low) / $low)}]
            }
        }
    }
    set groups {}
    if {[llength $states] > 1 && ([llength $senses] > 1 || $spread > $state_spread_pct || [dict exists [lindex $states 0] when])} {
        foreach state $states tables $perState {
            # a cluster of side states carries the levels its states share
            set when [expr {[dict exists $state when] ? [dict get $state when] : [olpadpath::cellfacts::when_text [dict get $state side]]}]
            lappend groups [dict create when $when sense [dict get $state sense] tables [reshape $tables [llength $loads]] spread $spread]
        }
        return $groups
    }
    # the slowest side state at each point, edge by edge
    set merged {}
    foreach edge {rise fall} {
        if {![dict exists [lindex $perState 0] cell_$edge]} {
            continue
        }
        foreach point [olpadpath::charlib::range [expr {[llength $slews] * [llength $loads]}]] {
            set slowest 0
            foreach tables $perState n [olpadpath::charlib::range [llength $perState]] {
                if {[lindex [dict get $tables cell_$edge] $point] > [lindex [dict get [lindex $perState $slowest] cell_$edge] $point]} {
                    set slowest $n
                }
            }
            foreach name [list cell_$edge ${edge}_transition ${edge}_energy] {
                if {[dict exists [lindex $perState $slowest] $name]} {
                    dict lappend merged $name [lindex [dict get [lindex $perState $slowest] $name] $point]
                }
            }
        }
    }
    return [list [dict create when "" sense [lindex $senses 0] tables [reshape $merged [llength $loads]] spread $spread]]
}

# Flat tables (slew major) as rows of the given length
proc olpadpath::libwrite::reshape {tables columns} {
    set result {}
    dict for {name values} $tables {
        set rows {}
        for {set i 0} {$i < [llength $values]} {incr i $columns} {
            lappend rows [lrange $values $i [expr {$i + $columns - 1}]]
        }
        dict set result $name $rows
    }
    return $result
}

# Lines of one table group with its own index
proc olpadpath::libwrite::table {indent name template index1 index2 rows scale} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) {"]
    lappend lines "$pad  index_1 ([quoted $index1]);"
    if {$index2 ne ""} {
        lappend lines "$pad  index_2 ([quoted $index2]);"
    }
    set rowTexts [lmap row $rows {quoted [lmap value $row {format %.5g [expr {$value * $scale}]}]}]
    lappend lines "$pad  values ([join $rowTexts ", \\\n$pad    "]);"
    lappend lines "$pad}"
    return $lines
}

# The whole library text
proc olpadpath::libwrite::text {setting result memo command} {
    variable units
    set corner [dict get $setting corner]
    set name "olpadpath_sg13g2_stdcell_[dict get $corner name]"
    set vdd [dict get $setting vdd]
    set temp [dict get $corner temp]
    set tmax [dict get $setting max_transition]
    set thresholds $olpadpath::charlib::thresholds
    set lines [list "/* Generated by $command" \
        " * at [dict get $corner name] (process [dict get $corner process], core [format %.2f $vdd] V, [format %g $temp] C): every table," \
        " * capacitance, power and max_capacitance is from ngspice runs of the kit's transistor netlists," \
        " * and max_transition is the command's own limit; pins, functions and areas are read from the" \
        " * kit's Liberty, Verilog and LEF." \
        " * stamp [dict get $setting stamp] (the command's model sections, kit files, ngspice and characteriser)" \
        " */" "library ($name) {"]
    lappend lines "  delay_model : table_lookup;" "  technology (cmos);"
    lappend lines "  time_unit : \"[lindex [dict get $units time] 0]\";" "  voltage_unit : \"[lindex [dict get $units voltage] 0]\";" \
        "  current_unit : \"[lindex [dict get $units current] 0]\";" "  pulling_resistance_unit : \"1kohm\";" \
        "  leakage_power_unit : \"[lindex [dict get $units leakage] 0]\";" "  capacitive_load_unit (1,pf);"
    foreach edge {rise fall} {
        lappend lines "  input_threshold_pct_$edge : [dict get $thresholds delay];" "  output_threshold_pct_$edge : [dict get $thresholds delay];" \
            "  slew_lower_threshold_pct_$edge : [dict get $thresholds slew_low];" "  slew_upper_threshold_pct_$edge : [dict get $thresholds slew_high];"
    }
    lappend lines "  slew_derate_from_library : 1;" "  nom_process : 1;" "  nom_voltage : [format %.2f $vdd];" "  nom_temperature : [format %g $temp];" \
        "  operating_conditions ([dict get $corner name]) {" "    process : 1;" "    voltage : [format %.2f $vdd];" \
        "    temperature : [format %g $temp];" "  }" "  default_operating_conditions : [dict get $corner name];" \
        "  voltage_map (VDD, [format %.2f $vdd]);" "  voltage_map (VSS, 0);" \
        "  default_max_transition : [ns $tmax];" "  default_cell_leakage_power : 0;" "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0;" "  default_input_pin_cap : 0;" "  default_output_pin_cap : 0;"

    # templates: one per grid size; every table carries its own index
    set sizes {}
    set cells [dict get $result cells]
    set written [lsort [dict keys $cells]]
    foreach cell $written {
        if {[dict exists $cells $cell arcs]} {
            dict for {id arc} [dict get $cells $cell arcs] {
                dict set sizes "[llength [dict get $arc slews]]x[llength [dict get $arc loads]]" 1
            }
        }
    }
    foreach size [lsort [dict keys $sizes]] {
        lassign [split $size x] rows columns
        foreach {group template} [list lu_table_template delay_$size power_lut_template energy_$size] {
            lappend lines "  $group ($template) {" "    variable_1 : input_net_transition;" "    variable_2 : total_output_net_capacitance;" \
                "    index_1 ([quoted [olpadpath::charlib::range $rows]]);" "    index_2 ([quoted [olpadpath::charlib::range $columns]]);" "  }"
        }
    }
    lappend lines {*}[constraint_templates $cells]

    foreach cell $written {
        lappend lines {*}[cell_lines $setting $cell [dict get $cells $cell] $memo]
    }
    lappend lines "}"
    return [join $lines \n]\n
}

# Templates of the constraint tables of every size the cells' tables take, and of the pulse widths
proc olpadpath::libwrite::constraint_templates {cells} {
    set sizes {}
    dict for {cell info} $cells {
        if {[dict exists $info constraint_tables]} {
            foreach table [dict get $info constraint_tables] {
                dict set sizes "[llength [dict get $table constrained]]x[llength [dict get $table related]]" 1
            }
        }
    }
    set lines {}
    foreach size [lsort [dict keys $sizes]] {
        lassign [split $size x] rows columns
        lappend lines "  lu_table_template (constraint_$size) {" "    variable_1 : constrained_pin_transition;" \
            "    variable_2 : related_pin_transition;" "    index_1 ([quoted [olpadpath::charlib::range $rows]]);" \
            "    index_2 ([quoted [olpadpath::charlib::range $columns]]);" "  }"
    }
    set count [dict get $olpadpath::charlib::bisection points]
    lappend lines "  lu_table_template (pulse_$count) {" "    variable_1 : constrained_pin_transition;" \
        "    index_1 ([quoted [olpadpath::charlib::range $count]]);" "  }"
    return $lines
}

proc olpadpath::libwrite::cell_lines {setting cell info memo} {
    variable units
    set facts [dict get $setting facts $cell]
    set leakScale [lindex [dict get $units leakage] 1]
    set energyScale [lindex [dict get $units energy] 1]
    set lines [list "  cell ($cell) {" "    area : [dict get $facts area];"]
    set powers [lmap state [dict get $info leakage] {dict get $state power}]
    lappend lines "    cell_leakage_power : [format %.5g [expr {[tcl::mathop::+ {*}$powers] / [llength $powers] * $leakScale}]];"
    foreach state [dict get $info leakage] {
        lappend lines "    leakage_power () {" "      when : \"[olpadpath::cellfacts::when_text [dict get $state state]]\";" \
            "      value : [format %.5g [expr {[dict get $state power] * $leakScale}]];" "      related_pg_pin : VDD;" "    }"
    }
    lappend lines "    pg_pin (VDD) {" "      pg_type : primary_power;" "      voltage_name : VDD;" "    }" \
        "    pg_pin (VSS) {" "      pg_type : primary_ground;" "      voltage_name : VSS;" "    }"
    set ff [dict get $facts ff]
    if {$ff ne ""} {
        lappend lines "    ff ([dict get $ff state],[dict get $ff inverse]) {"
        foreach field {clocked_on next_state clear preset} {
            if {[dict get $ff $field] ne ""} {
                lappend lines "      $field : \"[dict get $ff $field]\";"
            }
        }
        lappend lines "    }"
    }

    set constraints [expr {[dict exists $info constraints] ? [dict get $info constraints] : {}}]
    dict for {pin pinFacts} [dict get $facts pins] {
        if {[dict get $pinFacts direction] ne "input"} {
            continue
        }
        set measured [dict get $info pins $pin]
        set rise [dict get $measured rise_capacitance]
        set fall [dict get $measured fall_capacitance]
        lappend lines "    pin ($pin) {" "      direction : input;" "      related_power_pin : VDD;" "      related_ground_pin : VSS;"
        if {[dict get $pinFacts clock]} {
            lappend lines "      clock : true;"
        }
        lappend lines "      capacitance : [pf [expr {($rise + $fall) / 2}]];" "      rise_capacitance : [pf $rise];" \
            "      fall_capacitance : [pf $fall];" "      max_transition : [ns [dict get $setting max_transition]];"
        if {$ff ne ""} {
            lappend lines {*}[constraint_lines $setting $pin $constraints]
            # the pin's own supply energy in a still state, per ramp
            lassign [dict get $measured windows] riseWindow fallWindow
            set leak [dict get $setting leak $cell]
            lappend lines "      internal_power () {" \
                "        rise_power (scalar) {" "          values (\"[format %.5g [expr {([dict get $measured rise_energy] - $leak * $riseWindow) * $energyScale}]]\");" "        }" \
                "        fall_power (scalar) {" "          values (\"[format %.5g [expr {([dict get $measured fall_energy] - $leak * $fallWindow) * $energyScale}]]\");" "        }" \
                "      }"
        }
        lappend lines "    }"
    }
    dict for {pin pinFacts} [dict get $facts pins] {
        if {[dict get $pinFacts direction] ne "output"} {
            continue
        }
        lappend lines "    pin ($pin) {" "      direction : output;" "      function : \"[dict get $pinFacts function]\";" \
            "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
            "      max_capacitance : [pf [dict get $info max_capacitance $pin]];"
        dict for {id arc} [dict get $info arcs] {
            if {$pin ni [dict get $arc outputs]} {
                continue
            }
            lappend lines {*}[timing_lines $setting $facts $arc $pin $memo]
        }
        lappend lines "    }"
    }
    lappend lines "  }"
    return $lines
}

proc olpadpath::libwrite::timing_lines {setting facts arc pin memo} {
    variable units
    set energyScale [lindex [dict get $units energy] 1]
    set slews [lmap s [dict get $arc slews] {ns $s}]
    set loads [lmap l [dict get $arc loads] {pf $l}]
    set size "[llength $slews]x[llength $loads]"
    set lines {}
    set kind [dict get $arc kind]
    set related [dict get $arc pin]
    if {$kind eq "arc"} {
        foreach group [arc_groups $arc $memo $pin] {
            lappend lines "      timing () {" "        related_pin : \"$related\";" "        timing_sense : [dict get $group sense];" \
                "        timing_type : combinational;"
            if {[dict get $group when] ne ""} {
                lappend lines "        when : \"[dict get $group when]\";"
            }
            set tables [dict get $group tables]
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                lappend lines {*}[table 8 $name delay_$size $slews $loads [dict get $tables $name] 1e9]
            }
            lappend lines "      }"
            lappend lines "      internal_power () {" "        related_pin : \"$related\";"
            if {[dict get $group when] ne ""} {
                lappend lines "        when : \"[dict get $group when]\";"
            }
            foreach name {rise fall} {
                lappend lines {*}[table 8 ${name}_power energy_$size $slews $loads [dict get $tables ${name}_energy] $energyScale]
            }
            lappend lines "      }"
        }
        return $lines
    }
    # flip-flop arcs: one state for the clock, the slowest or each side state for the clear
    if {$kind eq "clock"} {
        set group [lindex [arc_groups $arc $memo $pin] 0]
        lappend lines "      timing () {" "        related_pin : \"$related\";" "        timing_sense : non_unate;" "        timing_type : rising_edge;"
        foreach name {cell_rise rise_transition cell_fall fall_transition} {
            lappend lines {*}[table 8 $name delay_$size $slews $loads [dict get $group tables $name] 1e9]
        }
        lappend lines "      }"
        lappend lines {*}[event_power $arc $memo $pin $related $size $slews $loads {rise fall}]
        return $lines
    }
    # the output that follows the state falls as the clear goes active; its inverse rises
    set roles [olpadpath::cellfacts::flop_roles $facts]
    set inverted [dict get $roles outputs $pin]
    set sense [expr {[dict get $roles clear_level] == $inverted ? "positive_unate" : "negative_unate"}]
    foreach group [arc_groups $arc $memo $pin] {
        set tables [dict get $group tables]
        set edge [expr {[dict exists $tables cell_rise] ? "rise" : "fall"}]
        lappend lines "      timing () {" "        related_pin : \"$related\";" "        timing_sense : $sense;" \
            "        timing_type : [expr {$edge eq {fall} ? {clear} : {preset}}];"
        if {[dict get $group when] ne ""} {
            lappend lines "        when : \"[dict get $group when]\";"
        }
        foreach name [list cell_$edge ${edge}_transition] {
            lappend lines {*}[table 8 $name delay_$size $slews $loads [dict get $tables $name] 1e9]
        }
        lappend lines "      }"
    }
    lappend lines {*}[event_power $arc $memo $pin $related $size $slews $loads [expr {$kind eq "clear" ? "clear" : ""}]]
    return $lines
}

# A flip-flop's event energy (both outputs switch in one clock or clear event) goes to the output
# that follows the state only, so that it is counted once
proc olpadpath::libwrite::event_power {arc memo pin related size slews loads edges} {
    variable units
    set energyScale [lindex [dict get $units energy] 1]
    set id [dict get $arc id]
    set first [lindex [dict get $arc outputs] 0]
    if {$pin ne $first} {
        return {}
    }
    set states [dict get $arc states]
    set columns [llength $loads]
    set lines [list "      internal_power () {" "        related_pin : \"$related\";"]
    if {$edges eq "clear"} {
        # the slowest state's event at each point is not tracked; the mean over the side states is written
        set values {}
        foreach slew [dict get $arc slews] {
            foreach load [dict get $arc loads] {
                set sum 0.0
                foreach index [olpadpath::charlib::range [llength $states]] {
                    set sum [expr {$sum + [lindex [dict get $memo [list $id $index $slew $load] "" event_energy] 0]}]
                }
                lappend values [expr {$sum / [llength $states]}]
            }
        }
        lappend lines {*}[table 8 fall_power energy_$size $slews $loads [lindex [reshape [dict create v $values] $columns] 1] $energyScale]
    } else {
        foreach edge $edges n {0 1} {
            set values {}
            foreach slew [dict get $arc slews] {
                foreach load [dict get $arc loads] {
                    lappend values [lindex [dict get $memo [list $id 0 $slew $load] "" event_energy] $n]
                }
            }
            lappend lines {*}[table 8 ${edge}_power energy_$size $slews $loads [lindex [reshape [dict create v $values] $columns] 1] $energyScale]
        }
    }
    lappend lines "      }"
    return $lines
}

# Setup, hold, recovery, removal and pulse-width groups of one input pin. Each constraint table
# takes its own index from its points, which must fill its grid.
proc olpadpath::libwrite::constraint_lines {setting pin constraints} {
    set lines {}
    set byType {}
    foreach item $constraints {
        if {[dict get $item kind] eq "pulse"} {
            if {[dict get $item pin] eq $pin} {
                dict set byType min_pulse_width [dict get $item edge] [dict get $item constrained] [dict get $item value]
            }
            continue
        }
        set ff [dict get [dict get $setting facts [dict get $item cell]] ff]
        set target [expr {[dict get $item type] in {setup hold} ? [dict get $ff next_state] : [string trim [string map {! ""} [dict get $ff clear]]]}]
        if {$target ne $pin} {
            continue
        }
        dict set byType [dict get $item type]_rising related [dict get $ff clocked_on]
        dict set byType [dict get $item type]_rising [dict get $item edge] [list [dict get $item constrained] [dict get $item related]] [dict get $item value]
    }
    dict for {type entry} $byType {
        if {$type eq "min_pulse_width"} {
            lappend lines "        timing () {" "          related_pin : \"$pin\";" "          timing_type : min_pulse_width;"
            foreach edge {rise fall} {
                if {[dict exists $entry $edge]} {
                    set slews [lsort -real [dict keys [dict get $entry $edge]]]
                    set row [lmap s $slews {dict get $entry $edge $s}]
                    lappend lines {*}[table 10 ${edge}_constraint pulse_[llength $slews] [lmap s $slews {ns $s}] "" [list $row] 1e9]
                }
            }
            lappend lines "        }"
            continue
        }
        lappend lines "        timing () {" "          related_pin : \"[dict get $entry related]\";" "          timing_type : $type;"
        foreach edge {rise fall} {
            if {![dict exists $entry $edge]} {
                continue
            }
            set points [dict get $entry $edge]
            set constrained [lsort -real -unique [lmap point [dict keys $points] {lindex $point 0}]]
            set related [lsort -real -unique [lmap point [dict keys $points] {lindex $point 1}]]
            if {[dict size $points] != [llength $constrained] * [llength $related]} {
                error "liberty: the $type $edge table of $pin holds [dict size $points] points, which do not fill its [llength $constrained]x[llength $related] grid"
            }
            set rows [lmap c $constrained {lmap r $related {dict get $points [list $c $r]}}]
            lappend lines {*}[table 10 ${edge}_constraint constraint_[llength $constrained]x[llength $related] \
                [lmap s $constrained {ns $s}] [lmap s $related {ns $s}] $rows 1e9]
        }
        lappend lines "        }"
    }
    return [lmap line $lines {string range $line 2 end}]
}
