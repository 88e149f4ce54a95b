#!/usr/bin/env tclsh
# usage: tclsh tests/cases/padslice2_sdc.tcl ?FOLDER?
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] lib]
package require olpadpath

set out [expr {$argc > 0 ? [lindex $argv 0] : $here}]
set netlist [file join $here padslice2.v]
set kit [olpadpath::kit::resolve ihp-sg13g2]

# CONSTRAINTS OF EVERY PROCESS
# The pad loads are put in place of the set_load line.
set base {
# Clock and side inputs
create_clock -name clk -period 20 [get_ports clk]
# write_path_spice does not take this transition. It ramps each clock edge over the kit's least input
# transition of CLK, 18.6 ps for these three flip-flops as for sg13g2_dfrbp_1, so the launch edge is
# the 24 ps between 20 and 80 percent of padslice.sdc.
set_clock_transition 0.024 [get_clocks clk]
set_case_analysis 1 [get_ports {rst_n side_high en_high}]
set_case_analysis 0 [get_ports {side_low en_low c2p_low}]

# Pad inputs
set_input_delay 0 -clock clk [get_ports {pad_io4_in d_out4 d_tri30 d_io16}]
set_input_transition 0.5 [get_ports pad_io4_in]
set_input_transition 0.05 [get_ports {d_out4 d_tri30 d_io16}]

# Pad outputs
set_output_delay 0 -clock clk [get_ports {pad_out4 pad_tri30 pad_io16_out q_io4_in}]
set_load 0 [get_ports {pad_out4 pad_tri30 pad_io16_out}]

# Three-state and bidirectional pads
# The enables are held, and OpenSTA still gives the pad pins the slew of the three-state arcs, so
# those arcs are disabled; the driver of io4i_pad is off.
set_disable_timing -from c2p_en -to pad [get_cells {tri30_pad io16o_pad io4i_pad}]
set_disable_timing -from c2p -to pad [get_cells io4i_pad]
}

# TRANSITION TABLES

# Rise and fall transition tables of the c2p to pad arc, as {index_1 index_2 rows}
proc transition_tables {path cell} {
    lassign [olpadpath::liberty::cell_text $path $cell] first text
    set group [lindex [olpadpath::liberty::parse $path $text $first 0] 0]
    set tables {}
    foreach pin [dict get [olpadpath::liberty::index [dict get $group body]] pin] {
        if {[dict get $pin values] ne "pad"} {
            continue
        }
        foreach timing [dict get [olpadpath::liberty::index [dict get $pin body]] timing] {
            set found [olpadpath::liberty::index [dict get $timing body]]
            if {[olpadpath::liberty::simple $path $cell $found related_pin] ne "c2p"} {
                continue
            }
            foreach name {rise_transition fall_transition} {
                set table [olpadpath::liberty::index [dict get [lindex [dict get $found $name] 0] body]]
                set axes [lmap key {index_1 index_2} {split [lindex [dict get [lindex [dict get $table $key] 0] values] 0] ,}]
                set rows [lmap row [dict get [lindex [dict get $table values] 0] values] {split $row ,}]
                dict set tables $name [list {*}$axes $rows]
            }
        }
    }
    if {[dict size $tables] != 2} {
        error "$cell in $path has no c2p to pad transition tables"
    }
    return $tables
}

# Bilinear lookup with linear extrapolation beyond the table, as OpenSTA does
proc segment {axis value} {
    set last [expr {[llength $axis] - 2}]
    for {set i 0} {$i < $last && $value > [lindex $axis $i+1]} {incr i} {}
    set low [lindex $axis $i]
    set high [lindex $axis $i+1]
    return [list $i [expr {($value - $low) / double($high - $low)}]]
}

proc lookup {table slew load} {
    lassign $table slews loads rows
    lassign [segment $slews $slew] i u
    lassign [segment $loads $load] j v
    set corners {}
    foreach di {0 1} {
        foreach dj {0 1} {
            lappend corners [lindex $rows $i+$di $j+$dj]
        }
    }
    lassign $corners a b c d
    return [expr {(1 - $u) * ((1 - $v) * $a + $v * $b) + $u * ((1 - $v) * $c + $v * $d)}]
}

# Worst rise or fall transition at a total load over every input transition of the table
proc worst_transition {tables load} {
    set worst 0.0
    dict for {name table} $tables {
        foreach slew [lindex $table 0] {
            set worst [expr {max($worst, [lookup $table $slew $load])}]
        }
    }
    return $worst
}

# Room of a pad pin with its transition held to the library's max_transition: the room under
# max_capacitance where the transition holds there, else the external load that reaches it, or 0
# where the transition is above it with no external load
proc transition_room {corners cell own room} {
    set least ""
    dict for {name corner} $corners {
        set path [dict get $corner io]
        regexp {default_max_transition\s*:\s*([0-9.eE+-]+)} [olpadpath::liberty::header_text $path] -> limit
        set tables [transition_tables $path $cell]
        set at [worst_transition $tables [expr {$own + $room}]]
        set allowed $room
        if {$at > $limit} {
            set low 0.0
            set high $room
            set at [worst_transition $tables $own]
            if {$at > $limit} {
                set allowed 0.0
            } else {
                for {set i 0} {$i < 60} {incr i} {
                    set middle [expr {($low + $high) / 2}]
                    if {[worst_transition $tables [expr {$own + $middle}]] > $limit} {
                        set high $middle
                    } else {
                        set low $middle
                    }
                }
                set allowed $low
            }
        }
        if {$least eq "" || $allowed < [dict get $least room_pf]} {
            set least [dict create corner $name limit_ns $limit at_room_ns $at room_pf $allowed]
        }
    }
    return $least
}

# PAD LOADS OF EACH PROCESS
# A pad whose transition is above max_transition with no external load keeps the load that its
# max_capacitance allows, and its c2p to pad arc is disabled, so its path must stay out of the
# process's path list.
set ports {pad_out4 pad_tri30 pad_io16_out}
foreach process {tt ss} {
    set corners [olpadpath::paths::process_corners $kit $process]
    set loads {}
    set notes {}
    set disabled {}
    foreach port $ports {
        lassign [olpadpath::paths::pad_of_port $netlist $port] instance cell
        set room [olpadpath::paths::pad_room $corners $cell pad]
        set held [transition_room $corners $cell [dict get $room own_pf] [dict get $room room_pf]]
        set note [format "# %s: %s/pad of %s allows %.6f pF at %s and holds %.6f pF itself, %.6f pF of room" \
            $port $instance $cell [dict get $room max_capacitance_pf] [dict get $room corner] [dict get $room own_pf] \
            [dict get $room room_pf]]
        if {[dict get $held room_pf] == 0} {
            append note [format "; its transition is %.4f ns at %s with no external load" [dict get $held at_room_ns] [dict get $held corner]]
            lappend disabled "" "# $instance" \
                [format "# The kit's table gives the pad pin of %s a transition of %.4f ns at %s with no external load," \
                    $cell [dict get $held at_room_ns] [dict get $held corner]] \
                [format "# above its %.2f ns max_transition, so the c2p to pad arc of %s is not timed at %s." \
                    [dict get $held limit_ns] $instance $process] \
                "set_disable_timing -from c2p -to pad \[get_cells $instance\]"
        } elseif {[dict get $held room_pf] < [dict get $room room_pf]} {
            append note [format "; its transition reaches %.2f ns at %s with %.6f pF" [dict get $held limit_ns] \
                [dict get $held corner] [dict get $held room_pf]]
            set room $held
        } else {
            append note [format "; its worst transition there is %.4f ns at %s (max_transition %.2f ns)" \
                [dict get $held at_room_ns] [dict get $held corner] [dict get $held limit_ns]]
        }
        dict set loads $port [olpadpath::paths::rounded_load [dict get $room room_pf]]
        lappend notes "$note; [dict get $loads $port] pF is that rounded down to 10 fF"
    }
    set lines [list "# generated by tests/cases/padslice2_sdc.tcl from the pad pins of the kit's $process Liberty ([join [dict keys $corners] {, }])"]
    lappend lines "# The transitions are the worst of the c2p to pad rise and fall tables over their input transitions."
    lappend lines {*}$notes "" [olpadpath::paths::replace_loads [string trim $base \n] $loads] {*}$disabled
    set path [file join $out [expr {$process eq "tt" ? "padslice2.sdc" : "padslice2_$process.sdc"}]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "wrote $path"
}
