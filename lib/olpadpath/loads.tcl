namespace eval olpadpath::loads {
    variable padCells {^sg13g2_IOPad(Out|TriOut|InOut)}
    variable processes {typ tt slow ss fast ff}

    # Liberty timing_type of each OpenSTA edge role that can drive a pad pin
    variable roles {combinational combinational {tristate enable} three_state_enable {tristate disable} three_state_disable}

    # Table axis variables by the unit they carry
    variable timeAxes {input_net_transition input_transition_time related_pin_transition constrained_pin_transition output_pin_transition}
    variable capacitanceAxes {total_output_net_capacitance related_out_total_output_net_capacitance equal_or_opposite_output_net_capacitance}
    variable slewAxes {input_net_transition input_transition_time}
    variable loadAxes {total_output_net_capacitance}

    # Agreement asked of the slew predicted at the SDC's own load with OpenSTA's, in ns; OpenSTA
    # prints its slews to 1 fs and interpolates in single precision
    variable agreement 1e-5

    # Parsed headers, cells and capacitance rooms, by file, modification time and cell
    variable libraries
    variable cells
    variable rooms
}

# LIBERTY

# Units, lookup table templates and default_max_transition of a library. Times are scaled to ns
# and capacitances to pF.
proc olpadpath::loads::library {path} {
    variable libraries
    if {![file readable $path]} {
        error "loads: Liberty file $path does not exist"
    }
    set key [list $path [file mtime $path]]
    if {[info exists libraries($key)]} {
        return $libraries($key)
    }
    set header [olpadpath::liberty::read_header $path stdcell]
    set statements [olpadpath::liberty::parse $path [olpadpath::liberty::header_text $path] 1 1]
    set found [olpadpath::liberty::index [dict get [lindex $statements 0] body]]
    set timeScale [expr {[dict get $header time_unit_s] / 1e-9}]
    set templates {}
    if {[dict exists $found lu_table_template]} {
        foreach statement [dict get $found lu_table_template] {
            if {[dict get $statement kind] ne "group"} {
                continue
            }
            set inside [olpadpath::liberty::index [dict get $statement body]]
            set template [dict create line [dict get $statement line]]
            foreach name {variable_1 variable_2 variable_3} {
                dict set template $name [olpadpath::liberty::simple $path "lu_table_template ([lindex [dict get $statement values] 0]) " $inside $name]
            }
            foreach name {index_1 index_2 index_3} {
                if {[dict exists $inside $name]} {
                    dict set template $name [lindex [dict get $inside $name] 0]
                }
            }
            dict set templates [lindex [dict get $statement values] 0] $template
        }
    }
    set default [olpadpath::liberty::simple $path "" $found default_max_transition]
    if {$default ne ""} {
        olpadpath::liberty::number $path "" default_max_transition $default
        set default [expr {$default * $timeScale}]
    }
    set libraries($key) [dict create time_ns $timeScale \
        capacitance_pf [expr {[dict get $header capacitance_unit_f] / 1e-12}] \
        slew_derate [dict get $header slew_derate_from_library] \
        templates $templates default_max_transition_ns $default]
    return $libraries($key)
}

# Statements of one pin group of a cell, by name
proc olpadpath::loads::pin_group {path cell pin} {
    variable cells
    if {![file readable $path]} {
        error "loads: Liberty file $path does not exist"
    }
    set key [list $path [file mtime $path] $cell]
    if {![info exists cells($key)]} {
        if {[catch {
            lassign [olpadpath::liberty::cell_text $path $cell] first text
            set group [lindex [olpadpath::liberty::parse $path $text $first 0] 0]
        } message]} {
            if {[string match "*has no cell '$cell'" $message]} {
                error "loads: cell $cell (pin $pin) is not in $path"
            }
            error "loads: cell $cell pin $pin cannot be read from $path: $message"
        }
        set pins {}
        foreach statement [dict get $group body] {
            if {[dict get $statement kind] eq "group" && [dict get $statement name] eq "pin"} {
                foreach name [dict get $statement values] {
                    dict set pins $name [olpadpath::liberty::index [dict get $statement body]]
                }
            }
        }
        set cells($key) $pins
    }
    if {![dict exists $cells($key) $pin]} {
        error "loads: cell $cell in $path has no pin $pin"
    }
    return [dict get $cells($key) $pin]
}

# Numbers of one Liberty list attribute such as index_1 ("1, 3, 7")
proc olpadpath::loads::numbers {where text} {
    set values [lmap word [split [string map {, " "} $text]] {expr {$word eq "" ? [continue] : $word}}]
    foreach value $values {
        if {![olpadpath::is_number $value]} {
            error "$where: '$value' is not a number"
        }
    }
    if {[llength $values] == 0} {
        error "$where is empty"
    }
    return $values
}

# One timing table of a pin, for the timing group of the related pin (and timing type, where the
# pin has several groups from it): its axis variables, index_1, index_2 and values as a list of
# rows along index_1, with times in ns and capacitances in pF whatever the library's units
proc olpadpath::loads::table {path cell pin relatedPin name {timingType ""}} {
    variable timeAxes
    variable capacitanceAxes
    set found [pin_group $path $cell $pin]
    set library [library $path]
    set where "loads: $path: cell $cell pin $pin"

    # timing group of the related pin
    set groups {}
    if {[dict exists $found timing]} {
        foreach timing [dict get $found timing] {
            set inside [olpadpath::liberty::index [dict get $timing body]]
            set related [olpadpath::liberty::simple $path "cell $cell pin $pin: " $inside related_pin]
            if {$relatedPin ni [split $related]} {
                continue
            }
            set type [olpadpath::liberty::simple $path "cell $cell pin $pin: " $inside timing_type]
            set type [expr {$type eq "" ? "combinational" : $type}]
            if {$timingType ne "" && $type ne $timingType} {
                continue
            }
            lappend groups [list $type [dict get $timing line] $inside]
        }
    }
    set of [expr {$timingType eq "" ? "" : " of type $timingType"}]
    if {[llength $groups] == 0} {
        error "$where has no timing group from $relatedPin$of"
    }
    if {[llength $groups] > 1} {
        error "$where has [llength $groups] timing groups from $relatedPin$of ([join [lmap group $groups {format "%s at line %s" {*}[lrange $group 0 1]}] {, }]); name the timing type"
    }
    lassign [lindex $groups 0] type line inside
    set where "$where: $name of the timing group from $relatedPin at line $line"
    if {![dict exists $inside $name]} {
        error "$where is missing"
    }
    if {[llength [dict get $inside $name]] > 1} {
        error "$where is given [llength [dict get $inside $name]] times"
    }
    set statement [lindex [dict get $inside $name] 0]
    if {[dict get $statement kind] ne "group"} {
        error "$where is not a table group"
    }
    set where "$where (line [dict get $statement line])"
    set templateName [lindex [dict get $statement values] 0]
    if {![dict exists $library templates $templateName]} {
        error "$where names the template '$templateName', which the library does not define"
    }
    set template [dict get $library templates $templateName]
    if {[dict get $template variable_1] eq "" || [dict get $template variable_2] eq "" || [dict get $template variable_3] ne ""} {
        error "$where is not a table of two indices (template $templateName)"
    }
    set body [olpadpath::liberty::index [dict get $statement body]]

    # indices of the table, else of its template, in ns and pF
    set table [dict create variable_1 [dict get $template variable_1] variable_2 [dict get $template variable_2]]
    foreach axis {1 2} {
        set variable [dict get $template variable_$axis]
        if {[dict exists $body index_$axis]} {
            set source [lindex [dict get $body index_$axis] 0]
        } elseif {[dict exists $template index_$axis]} {
            set source [dict get $template index_$axis]
        } else {
            error "$where has no index_$axis, nor has its template $templateName"
        }
        if {[dict get $source kind] ne "complex" || [llength [dict get $source values]] != 1} {
            error "$where: index_$axis at line [dict get $source line] is not one quoted list"
        }
        set values [numbers "$where: index_$axis" [lindex [dict get $source values] 0]]
        for {set i 1} {$i < [llength $values]} {incr i} {
            if {[lindex $values $i] <= [lindex $values $i-1]} {
                error "$where: index_$axis ([join $values {, }]) does not rise"
            }
        }
        if {$variable in $timeAxes} {
            set scale [dict get $library time_ns]
        } elseif {$variable in $capacitanceAxes} {
            set scale [dict get $library capacitance_pf]
        } else {
            error "$where: axis variable $variable is neither a transition nor a load"
        }
        dict set table index_$axis [lmap value $values {expr {$value * $scale}}]
    }

    # values, one row per index_1 point
    if {![dict exists $body values]} {
        error "$where has no values"
    }
    set source [lindex [dict get $body values] 0]
    set rows [dict get $source values]
    set size1 [llength [dict get $table index_1]]
    set size2 [llength [dict get $table index_2]]
    if {[llength $rows] != $size1} {
        error "$where has [llength $rows] rows of values for the $size1 points of index_1"
    }
    set scale [dict get $library time_ns]
    set values {}
    foreach row $rows number [lsearch -all $rows *] {
        set row [numbers "$where: values row [expr {$number + 1}]" $row]
        if {[llength $row] != $size2} {
            error "$where: values row [expr {$number + 1}] has [llength $row] values for the $size2 points of index_2"
        }
        lappend values [lmap value $row {expr {$value * $scale}}]
    }
    dict set table values $values
    return $table
}

# max_transition of a pin in ns, its own or else the library's default, and where it comes from
proc olpadpath::loads::max_transition {path cell pin} {
    set found [pin_group $path $cell $pin]
    set library [library $path]
    set value [olpadpath::liberty::simple $path "cell $cell pin $pin: " $found max_transition]
    if {$value ne ""} {
        olpadpath::liberty::number $path "cell $cell pin $pin: " max_transition $value
        set limit [list [expr {$value * [dict get $library time_ns]}] pin]
    } elseif {[dict get $library default_max_transition_ns] ne ""} {
        set limit [list [dict get $library default_max_transition_ns] library]
    } else {
        error "loads: pin $pin of $cell has no max_transition in $path, and the library has no default_max_transition"
    }
    if {[lindex $limit 0] <= 0} {
        error "loads: the max_transition of pin $pin of $cell in $path is [lindex $limit 0] ns, not above zero"
    }
    return $limit
}

# Capacitance of a pin that OpenSTA adds to its net for a rising and a falling edge in a max
# analysis, in pF: the upper end of the edge's range, else its edge capacitance, else capacitance
proc olpadpath::loads::own_capacitance {path cell pin} {
    set found [pin_group $path $cell $pin]
    set unit [dict get [library $path] capacitance_pf]
    set where "cell $cell pin $pin: "
    set own {}
    foreach edge {rise fall} {
        set value 0.0
        if {[dict exists $found ${edge}_capacitance_range]} {
            set statement [lindex [dict get $found ${edge}_capacitance_range] 0]
            set ends [expr {[dict get $statement kind] eq "complex" ? [dict get $statement values] : {}}]
            if {[llength $ends] != 2} {
                error "loads: $path: ${where}${edge}_capacitance_range at line [dict get $statement line] is not (low, high)"
            }
            set value [olpadpath::liberty::number $path $where ${edge}_capacitance_range [lindex $ends 1]]
        } else {
            foreach name [list ${edge}_capacitance capacitance] {
                set text [olpadpath::liberty::simple $path $where $found $name]
                if {$text ne ""} {
                    set value [olpadpath::liberty::number $path $where $name $text]
                    break
                }
            }
        }
        dict set own $edge [expr {$value * $unit}]
    }
    return $own
}

# Capacitance room of pad_room at one corner, kept by file and modification time
proc olpadpath::loads::capacitance_room {cornerName corner cell} {
    variable rooms
    set path [dict get $corner io]
    set key [list $path [file mtime $path] $cell]
    if {![info exists rooms($key)]} {
        set rooms($key) [olpadpath::paths::pad_room [dict create $cornerName $corner] $cell pad]
    }
    return [dict replace $rooms($key) corner $cornerName]
}

# TABLE LOOKUP

# Interval of an axis that OpenSTA interpolates in: the one holding the value, the first below
# the axis and the last above it
proc olpadpath::loads::interval {axis value} {
    set size [llength $axis]
    if {$size <= 1 || $value <= [lindex $axis 0]} {
        return 0
    }
    if {$value >= [lindex $axis end]} {
        return [expr {$size - 2}]
    }
    set i 0
    while {[lindex $axis $i+1] <= $value} {
        incr i
    }
    return $i
}

# Table value at an input slew and a load as OpenSTA takes it: bilinear inside the table, and
# linear along the first or last interval of an axis outside it
proc olpadpath::loads::value {table slew load} {
    variable slewAxes
    variable loadAxes
    foreach axis {1 2} {
        set variable [dict get $table variable_$axis]
        if {$variable in $slewAxes} {
            set x($axis) $slew
        } elseif {$variable in $loadAxes} {
            set x($axis) $load
        } else {
            error "loads: a table indexed by $variable is not looked up by input slew and load"
        }
        set index($axis) [dict get $table index_$axis]
    }
    set values [dict get $table values]
    set i [interval $index(1) $x(1)]
    set j [interval $index(2) $x(2)]
    set size1 [llength $index(1)]
    set size2 [llength $index(2)]
    set dx1 0.0
    set dx2 0.0
    if {$size1 > 1} {
        set dx1 [expr {($x(1) - [lindex $index(1) $i]) / ([lindex $index(1) $i+1] - [lindex $index(1) $i])}]
    }
    if {$size2 > 1} {
        set dx2 [expr {($x(2) - [lindex $index(2) $j]) / ([lindex $index(2) $j+1] - [lindex $index(2) $j])}]
    }
    set i1 [expr {$size1 > 1 ? $i + 1 : $i}]
    set j1 [expr {$size2 > 1 ? $j + 1 : $j}]
    set y00 [lindex $values $i $j]
    set y01 [lindex $values $i $j1]
    set y10 [lindex $values $i1 $j]
    set y11 [lindex $values $i1 $j1]
    return [expr {(1 - $dx1) * (1 - $dx2) * $y00 + $dx1 * (1 - $dx2) * $y10 + $dx1 * $dx2 * $y11 + (1 - $dx1) * $dx2 * $y01}]
}

# Output slew of a transition table, which OpenSTA clips at zero
proc olpadpath::loads::slew {table inputSlew load} {
    return [expr {max(0.0, [value $table $inputSlew $load])}]
}

# Points of the load axis, whichever index holds it
proc olpadpath::loads::load_axis {table} {
    variable loadAxes
    foreach axis {1 2} {
        if {[dict get $table variable_$axis] in $loadAxes} {
            return [dict get $table index_$axis]
        }
    }
    error "loads: the table has no load axis"
}

# Least total load from a given one upward at which the output slew reaches a limit, or "" when
# it never does. At a fixed input slew the slew is linear in load between the inner points of the
# load axis and beyond them, so the crossing is solved on each piece in turn.
proc olpadpath::loads::reach {table inputSlew limit from} {
    set low $from
    set lowValue [value $table $inputSlew $low]
    if {$lowValue > $limit} {
        error [format "loads: the slew is already %.6f ns at %.6f pF, above %.6f ns" $lowValue $from $limit]
    }
    foreach edge [lrange [load_axis $table] 1 end-1] {
        if {$edge <= $low} {
            continue
        }
        set highValue [value $table $inputSlew $edge]
        if {$highValue >= $limit} {
            if {$highValue == $lowValue} {
                return $low
            }
            return [expr {$low + ($limit - $lowValue) * ($edge - $low) / ($highValue - $lowValue)}]
        }
        set low $edge
        set lowValue $highValue
    }
    set slope [expr {[value $table $inputSlew [expr {$low + 1.0}]] - $lowValue}]
    if {$slope <= 0} {
        return ""
    }
    return [expr {$low + ($limit - $lowValue) / $slope}]
}

# Input edges of an arc that give each output edge its slew, as OpenSTA builds its arcs: a
# combinational arc by its sense, a three-state arc from the rising (positive_unate) or falling
# (negative_unate) edge of its enable for both output edges
proc olpadpath::loads::input_edges {role sense output} {
    set opposite [dict get {rise fall fall rise} $output]
    switch -- $sense {
        positive_unate {set edges [expr {$role eq "combinational" ? $output : "rise"}]}
        negative_unate {set edges [expr {$role eq "combinational" ? $opposite : "fall"}]}
        default {set edges {rise fall}}
    }
    return $edges
}

# NETLIST

# Top module and the pad pins of its output pad cells (IOPadOut, IOPadTriOut, IOPadInOut), each
# with the port on its pad net and that port's direction ("" where the net is no port)
proc olpadpath::loads::pad_pins {netlist} {
    variable padCells
    if {![file readable $netlist]} {
        error "loads: netlist $netlist does not exist"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    if {![regexp {\mmodule\s+(\w+)} $text -> top]} {
        error "loads: $netlist has no module"
    }

    # port directions, in ANSI and in body declarations
    set directions {}
    set keywords [regexp -all -inline -indices {\m(?:input|output|inout)\M} $text]
    foreach span $keywords next [lrange $keywords 1 end] {
        lassign $span from to
        set end [expr {$next eq "" ? [string length $text] : [lindex $next 0]}]
        set names [string range $text [expr {$to + 1}] [expr {$end - 1}]]
        regsub {[;)].*$} $names "" names
        regsub -all {\m(?:wire|reg|logic|signed)\M|\[[^\]]*\]} $names " " names
        foreach name [split $names ,] {
            set name [string trim $name]
            if {[regexp {^\w+$} $name]} {
                dict set directions $name [string range $text $from $to]
            }
        }
    }

    set pads {}
    foreach {whole cell instance connections} [regexp -all -inline {(\w+)\s+(\w+)\s*\(([^;]*)\)\s*;} $text] {
        if {![regexp $padCells $cell]} {
            continue
        }
        if {![regexp {\.pad\s*\(\s*([^\s()]+)\s*\)} $connections -> net]} {
            error "loads: instance $instance of $cell in $netlist has no connection to its pad pin"
        }
        regsub {\[.*$} $net "" base
        set direction [expr {[dict exists $directions $base] ? [dict get $directions $base] : ""}]
        lappend pads [dict create instance $instance cell $cell port $net direction $direction]
    }
    set ports [lmap pad $pads {dict get $pad port}]
    foreach port [lsort -unique $ports] {
        set count [llength [lsearch -all -exact $ports $port]]
        if {$count > 1} {
            error "loads: port $port reaches the pad pins of $count instances in $netlist; one is expected"
        }
    }
    return [list $top $pads]
}

# OPENSTA

# Slews that OpenSTA gives one corner's design: for each pad instance its pad pin's rise and fall
# slews and its port's load in pF, and every edge into the pad pin with its role, sense, what
# keeps it from being timed, and the rise and fall slews of its related pin. The script goes to a
# new sta on its standard input, so nothing is written; inside sta too it runs apart from the
# session, because the process's corners each need their own libraries.
proc olpadpath::loads::sta_facts {corner netlist top sdc instances} {
    if {[auto_execok sta] eq ""} {
        error "loads: sta (OpenSTA) is not on PATH"
    }
    set lines [list "if \{\[catch \{"]
    lappend lines "read_liberty [list [dict get $corner stdcell]]" "read_liberty [list [dict get $corner io]]" \
        "read_verilog [list [file normalize $netlist]]" "link_design $top" \
        "read_sdc [list [file normalize $sdc]]" "set_wire_load_model -name Zero" "set_cmd_units -time ns -capacitance pF"
    lappend lines "foreach {instance port} [list $instances] \{" {
        set pin [get_pins $instance/pad]
        set load [expr {([sta::port_ext_pin_cap [get_ports $port] max] + [sta::port_ext_wire_cap [get_ports $port] max]) * 1e12}]
        puts [list @@ pad $instance [get_property $pin slew_max_rise] [get_property $pin slew_max_fall] $load]
        foreach edge [get_timing_edges -to $pin] {
            set from [$edge from_pin]
            puts [list @@ edge $instance [get_full_name $from] [$edge role] [$edge sense] \
                [$edge is_disabled_constraint] [$edge is_disabled_cond_default] [$edge is_disabled_loop] \
                [$edge is_disabled_bidirect_inst_path] [get_property $from slew_max_rise] [get_property $from slew_max_fall]]
        }
    }
    lappend lines "\}" "\} message\]\} \{" {    puts [list @@ failed $message]} "\} else \{" {    puts "@@ done"} "\}"
    if {[catch {exec sta -no_init -no_splash << [join $lines \n]\n 2>@1} text]} {
        error "loads: sta failed: $text"
    }
    set failed [regexp -inline -line {^@@ failed .*$} $text]
    set bad [regexp -all -inline -line {^(?:Warning|Error).*$} $text]
    if {[llength $failed] || [llength $bad] || ![regexp -line {^@@ done$} $text]} {
        set first [lindex [concat $failed $bad] 0]
        error "loads: OpenSTA did not time [file tail $netlist] with [file tail $sdc] at [file tail [dict get $corner io]][expr {$first eq "" ? "" : ": $first"}]"
    }

    set facts {}
    foreach line [split $text \n] {
        if {![string match "@@ *" $line] || [catch {llength $line}]} {
            continue
        }
        switch -- [lindex $line 1] {
            pad {
                lassign $line - - instance rise fall load
                dict set facts $instance pad [dict create rise $rise fall $fall load $load]
                dict set facts $instance edges {}
            }
            edge {
                lassign $line - - instance from role sense constraint cond loop bidirect rise fall
                dict with facts $instance {
                    lappend edges [dict create from $from role $role sense $sense \
                        disabled [expr {$constraint || $cond || $loop || $bidirect}] rise $rise fall $fall]
                }
            }
        }
    }
    foreach {instance port} $instances {
        if {![dict exists $facts $instance pad]} {
            error "loads: OpenSTA gave no slew for $instance/pad"
        }
        foreach value [concat [dict values [dict get $facts $instance pad]] \
                {*}[lmap edge [dict get $facts $instance edges] {list [dict get $edge rise] [dict get $edge fall]}]] {
            if {![olpadpath::is_number $value]} {
                error "loads: OpenSTA gave '$value' where a slew or load of $instance/pad was expected"
            }
        }
    }
    return $facts
}

# ROOMS

# Room for a port load on one pad pin at one corner: the capacitance room of pad_room, and the
# load at which each timed arc's rise_transition and fall_transition reach max_transition at the
# slew OpenSTA gives the arc's related pin, less the pin's own capacitance of that edge. The
# slews the tables give at the SDC's own load must be OpenSTA's.
proc olpadpath::loads::corner_room {cornerName corner pad facts} {
    variable roles
    variable agreement
    set path [dict get $corner io]
    set cell [dict get $pad cell]
    set instance [dict get $pad instance]
    set capacitance [capacitance_room $cornerName $corner $cell]
    lassign [max_transition $path $cell pad] limit limitSource
    set own [own_capacitance $path $cell pad]
    set load [dict get $facts pad load]
    if {[dict get [library $path] slew_derate] != 1} {
        error "loads: $path has a slew_derate_from_library of [dict get [library $path] slew_derate]; the rooms are solved for slews as the tables give them"
    }

    # each timed arc's transition tables, with the input slew of each output edge
    set lookups {}
    set slews {}
    foreach edge [dict get $facts edges] {
        set role [dict get $edge role]
        if {$role eq "wire" || [dict get $edge disabled]} {
            continue
        }
        if {![dict exists $roles $role]} {
            error "loads: $instance/pad is timed through an arc of role '$role' from [dict get $edge from], which loads does not take"
        }
        set related [string range [dict get $edge from] [string length $instance/] end]
        set line [format "%s/%s rise %s fall %s ns" $instance $related [dict get $edge rise] [dict get $edge fall]]
        if {$line ni $slews} {
            lappend slews $line
        }
        foreach output {rise fall} {
            set table [table $path $cell pad $related ${output}_transition [dict get $roles $role]]
            foreach input [input_edges $role [dict get $edge sense] $output] {
                lappend lookups [dict create table $table related $related output $output input $input \
                    input_slew_ns [dict get $edge $input] own_pf [dict get $own $output]]
            }
        }
    }

    # the tables against OpenSTA at the SDC's load
    foreach output {rise fall} {
        set predicted 0.0
        foreach lookup $lookups {
            if {[dict get $lookup output] eq $output} {
                set predicted [expr {max($predicted, [slew [dict get $lookup table] [dict get $lookup input_slew_ns] [expr {$load + [dict get $lookup own_pf]}]])}]
            }
        }
        set expected [dict get $facts pad $output]
        if {abs($predicted - $expected) > $agreement} {
            error [format "loads: at %s the tables of %s give %s/pad a %s slew of %.6f ns at the SDC's %.6f pF, but OpenSTA gives %s ns" \
                $cornerName $path $instance $output $predicted $load $expected]
        }
    }

    # least load at which a lookup reaches max_transition
    set room ""
    set arc ""
    foreach lookup $lookups {
        set table [dict get $lookup table]
        set inputSlew [dict get $lookup input_slew_ns]
        set ownEdge [dict get $lookup own_pf]
        set start [slew $table $inputSlew $ownEdge]
        if {$start > $limit} {
            error [format "loads: at %s the %s slew of pin pad of %s (%s) from %s is %.6f ns with no external load, above its %s ns max_transition, so no load fits (%s)" \
                $cornerName [dict get $lookup output] $cell $instance [dict get $lookup related] $start $limit $path]
        }
        set total [reach $table $inputSlew $limit $ownEdge]
        if {$total eq ""} {
            continue
        }
        set candidate [expr {$total - $ownEdge}]
        if {$room eq "" || $candidate < $room} {
            set room $candidate
            set arc [dict remove $lookup table]
        }
    }

    set capacitanceRoom [dict get $capacitance room_pf]
    set binds [expr {$room ne "" && $room < $capacitanceRoom ? "max_transition" : "max_capacitance"}]
    return [dict create corner $cornerName io $path max_capacitance_pf [dict get $capacitance max_capacitance_pf] \
        own_pf [dict get $capacitance own_pf] capacitance_room_pf $capacitanceRoom \
        max_transition_ns $limit max_transition_from $limitSource transition_room_pf $room arc $arc \
        related_slews $slews room_pf [expr {$binds eq "max_transition" ? $room : $capacitanceRoom}] binds $binds]
}

# Every transition table of a pin's timing groups, read once so that a garbled one fails before
# any run, whether or not its arc is timed
proc olpadpath::loads::check_tables {path cell pin} {
    set found [pin_group $path $cell $pin]
    if {![dict exists $found timing]} {
        return
    }
    foreach timing [dict get $found timing] {
        set inside [olpadpath::liberty::index [dict get $timing body]]
        set type [olpadpath::liberty::simple $path "cell $cell pin $pin: " $inside timing_type]
        foreach related [split [olpadpath::liberty::simple $path "cell $cell pin $pin: " $inside related_pin]] {
            foreach name {rise_transition fall_transition} {
                if {[dict exists $inside $name]} {
                    table $path $cell $pin $related $name [expr {$type eq "" ? "combinational" : $type}]
                }
            }
        }
    }
}

# Pads of a netlist split into outputs, whose pad net is an output or inout port, and inputs
proc olpadpath::loads::pads_of {netlist} {
    lassign [pad_pins $netlist] top pads
    set outputs {}
    set inputs {}
    foreach pad $pads {
        if {[dict get $pad direction] in {output inout}} {
            lappend outputs $pad
        } else {
            lappend inputs $pad
        }
    }
    if {[llength $outputs] == 0} {
        error "loads: $netlist has no pad output pin (no IOPadOut, IOPadTriOut or IOPadInOut pad on an output or inout port)"
    }
    return [dict create top $top outputs $outputs inputs $inputs]
}

# Rooms of every output pad pin over the given corners (the shipped corners of a process), each
# at its tightest corner and rounded down to 10 fF, with the pad inputs that get none
proc olpadpath::loads::pad_loads {corners netlist sdc} {
    set pads [pads_of $netlist]
    dict with pads {}

    # Liberty facts of every pad before any run
    dict for {cornerName corner} $corners {
        foreach pad $outputs {
            set path [dict get $corner io]
            set cell [dict get $pad cell]
            pin_group $path $cell pad
            max_transition $path $cell pad
            capacitance_room $cornerName $corner $cell
            check_tables $path $cell pad
        }
    }

    set instances [concat {*}[lmap pad $outputs {list [dict get $pad instance] [dict get $pad port]}]]
    set rooms {}
    dict for {cornerName corner} $corners {
        set facts [sta_facts $corner $netlist $top $sdc $instances]
        foreach pad $outputs {
            dict set rooms [dict get $pad port] $cornerName [corner_room $cornerName $corner $pad [dict get $facts [dict get $pad instance]]]
        }
    }

    set result {}
    foreach pad $outputs {
        set port [dict get $pad port]
        set room ""
        dict for {cornerName candidate} [dict get $rooms $port] {
            if {$room eq "" || [dict get $candidate room_pf] < [dict get $room room_pf]} {
                set room $candidate
            }
        }
        dict set room corners [dict get $rooms $port]
        if {[catch {olpadpath::paths::rounded_load [dict get $room room_pf]} load]} {
            error [format "loads: %s (pad of %s, %s) has %.6f pF of room under its %s at %s (%s), which leaves no external load of 10 fF or more" \
                $port [dict get $pad cell] [dict get $pad instance] [dict get $room room_pf] [dict get $room binds] [dict get $room corner] [dict get $room io]]
        }
        dict set result $port [dict merge $room [dict create instance [dict get $pad instance] cell [dict get $pad cell] load_pf $load]]
    }
    return [dict create corners [dict keys $corners] loads $result inputs $inputs]
}

# COMMAND

# pad_loads on an SDC given as text, which OpenSTA reads from a file of its own
proc olpadpath::loads::pad_loads_of_text {corners netlist text} {
    set channel [file tempfile path loads.sdc]
    puts $channel $text
    close $channel
    catch {pad_loads $corners $netlist $path} result options
    file delete $path
    return -options $options $result
}

# Comment line of an SDC that takes a port's load from pad_loads
proc olpadpath::loads::sdc_note {port room} {
    set note [format "# %s: %s/pad of %s at %s allows %.6f pF and holds %.6f pF itself, which leaves %.6f pF" \
        $port [dict get $room instance] [dict get $room cell] [dict get $room corner] \
        [dict get $room max_capacitance_pf] [dict get $room own_pf] [dict get $room capacitance_room_pf]]
    if {[dict get $room transition_room_pf] eq ""} {
        append note "; no arc into the pad pin is timed, so max_transition sets no load"
    } else {
        set arc [dict get $room arc]
        append note [format "; its %s slew from %s at %s ns reaches the %s ns max_transition at %.6f pF" \
            [dict get $arc output] [dict get $arc related] [dict get $arc input_slew_ns] \
            [dict get $room max_transition_ns] [dict get $room transition_room_pf]]
    }
    return [append note [format "; %s pF is %.6f pF rounded down to 10 fF" [dict get $room load_pf] [dict get $room room_pf]]]
}

proc olpadpath::loads::run {options} {
    variable processes
    set kit [olpadpath::kit::resolve [dict get $options -kit]]
    set netlist [dict get $options -netlist]
    if {![file readable $netlist]} {
        error "loads: netlist $netlist does not exist"
    }
    set name [dict get $options -corner]
    if {$name in [dict values $processes]} {
        set process $name
    } elseif {[dict exists $processes $name]} {
        set process [dict get $processes $name]
    } else {
        error "loads: -corner takes a process (typ, slow or fast, or tt, ss or ff), not '$name'"
    }
    pads_of $netlist
    set sdc [dict get $options -sdc]
    if {$sdc eq ""} {
        set sdc [olpadpath::paths::process_file $netlist $process sdc]
    }
    if {![file readable $sdc]} {
        error "loads: SDC $sdc does not exist"
    }

    set corners [olpadpath::paths::process_corners $kit $process]
    set found [pad_loads $corners $netlist $sdc]
    set loads [dict get $found loads]
    puts "loads: $netlist at $process ([join [dict get $found corners] {, }]) with the SDC $sdc"
    foreach pad [dict get $found inputs] {
        set port [dict get $pad port]
        set what [expr {[dict get $pad direction] eq "" ? "on no port" : "on the module input $port"}]
        puts "loads: [dict get $pad instance] ([dict get $pad cell]) has its pad $what, so it is a pad input and gets no load"
    }
    foreach cornerName [dict get $found corners] {
        dict for {port room} $loads {
            set corner [dict get $room corners $cornerName]
            foreach line [dict get $corner related_slews] {
                puts "loads: $cornerName: OpenSTA slew at $line"
            }
            if {[llength [dict get $corner related_slews]] == 0} {
                puts "loads: $cornerName: no arc into [dict get $room instance]/pad is timed with this SDC, so only max_capacitance limits $port"
            }
        }
    }

    # one line per pad pin at its tightest corner
    set format "%-14s %-12s %-22s %-16s %8s %8s %8s %9s  %-34s %5s"
    puts ""
    puts [format $format port instance cell corner max_cap own cap_room tran_room binds load]
    dict for {port room} $loads {
        set transition [dict get $room transition_room_pf]
        set binds [dict get $room binds]
        if {$binds eq "max_transition"} {
            set arc [dict get $room arc]
            append binds " ([dict get $arc related] [dict get $arc output], [dict get $room max_transition_ns] ns)"
        }
        puts [format $format $port [dict get $room instance] [dict get $room cell] [dict get $room corner] \
            [format %.6f [dict get $room max_capacitance_pf]] [format %.6f [dict get $room own_pf]] \
            [format %.6f [dict get $room capacitance_room_pf]] [expr {$transition eq "" ? "-" : [format %.6f $transition]}] \
            $binds [dict get $room load_pf]]
    }
    puts "(in pF; tran_room is the port load at which the pad pin's slew reaches max_transition, - where no timed arc reaches it)"
    puts ""
    dict for {port room} $loads {
        puts "load_pf_$port = [dict get $room load_pf]"
    }
    return $loads
}
