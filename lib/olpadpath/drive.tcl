namespace eval olpadpath::drive {
    # every output pad cell of the I/O library
    variable cells {sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA sg13g2_IOPadTriOut4mA sg13g2_IOPadTriOut16mA sg13g2_IOPadTriOut30mA sg13g2_IOPadInOut4mA sg13g2_IOPadInOut16mA sg13g2_IOPadInOut30mA}
    variable directions {sink source}

    # Net of each pad cell port; c2p_en at vdd keeps the driver on
    variable nets {vss 0 iovss 0 vdd vdd iovdd iovdd c2p c2p c2p_en vdd p2c p2c pad pad}
}

# Port order of a cell from its .subckt line in a netlist
proc olpadpath::drive::ports {netlist cell} {
    if {![file readable $netlist]} {
        error "drive: netlist $netlist does not exist"
    }
    set channel [open $netlist r]
    set ports ""
    set inHeader 0
    while {[gets $channel line] >= 0} {
        if {$inHeader} {
            if {[regexp {^\s*\+(.*)$} $line -> rest]} {
                lappend ports {*}$rest
                continue
            }
            break
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest] && $name eq $cell} {
            set ports $rest
            set inHeader 1
        }
    }
    close $channel
    if {!$inHeader} {
        error "drive: $netlist has no subcircuit $cell"
    }
    return [lmap port $ports {expr {[string match *=* $port] ? [continue] : $port}}]
}

proc olpadpath::drive::connections {cell ports} {
    variable nets
    foreach needed {c2p pad} {
        if {$needed ni $ports} {
            error "drive: $cell has no port $needed (ports: $ports)"
        }
    }
    return [lmap port $ports {
        if {![dict exists $nets $port]} {
            error "drive: $cell has a port $port that the drive check cannot bias"
        }
        dict get $nets $port
    }]
}

# drive_current of a cell's pad pin. It is taken in mA, the unit the cell names rate it in;
# the kit files' current_unit (1uA) would make it 16 uA.
proc olpadpath::drive::rating {liberty cell} {
    set pins [olpadpath::liberty::read_cell $liberty $cell]
    if {![dict exists $pins pad]} {
        error "drive: cell $cell in $liberty has no pin pad"
    }
    if {![dict exists $pins pad drive_current]} {
        error "drive: pin pad of cell $cell in $liberty has no drive_current"
    }
    set value [dict get $pins pad drive_current]
    if {![olpadpath::is_number $value] || $value <= 0} {
        error "drive: drive_current of cell $cell in $liberty is '$value', not a positive number"
    }
    return $value
}

# Pad current of a run in amperes, positive in the driven direction
proc olpadpath::drive::read_current {log direction} {
    if {![file readable $log]} {
        error "drive: $log does not exist"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^ipad\s*=\s*(\S+)\s*$} $text -> value] || ![olpadpath::is_number $value]} {
        error "drive: no pad current in $log"
    }

    # ngspice counts a source's current from its + node through the source, so a pad
    # that sinks draws a negative current from vpad.
    set current [expr {$direction eq "sink" ? -$value : $value}]
    if {$current <= 0} {
        error "drive: the pad current in $log is $value A, which does not flow the $direction way"
    }
    return $current
}

# Row of the largest absolute error; a tie keeps the first
proc olpadpath::drive::worst {rows} {
    if {[llength $rows] == 0} {
        error "drive: no current to judge"
    }
    set result [lindex $rows 0]
    foreach row $rows {
        if {abs([dict get $row error_pct]) > abs([dict get $result error_pct])} {
            set result $row
        }
    }
    return $result
}

# Bias of one direction. The rating is the current with the pad held at the opposite rail:
# sg13g2_IOPadOut16mA gives 16.01 mA sink and 15.98 mA source at typ_1p20V_25C, against
# 6.70 and 5.52 mA at 0.4 V from either rail and 9.79 and 8.41 mA at 0.2 x iovdd.
proc olpadpath::drive::bias {corner direction} {
    if {$direction eq "sink"} {
        return [list 0 [dict get $corner iovdd]]
    }
    return [list [dict get $corner vdd] 0]
}

# An operating point stores no charge, so these decks go without the antenna shim.
proc olpadpath::drive::deck {kit cornerName corner netlist cell direction} {
    lassign [bias $corner $direction] core pad
    set ports [ports $netlist $cell]
    return [olpadpath::sweep::fill [file join $olpadpath::sweep::templates drive.sp] [list \
        @CELL@ $cell @DIRECTION@ $direction @CORNER@ $cornerName \
        @LIBRARIES@ [join [olpadpath::kit::corner_lines $kit [dict get $corner process]] \n] \
        @NETLIST@ $netlist @TEMP@ [dict get $corner temp] @VDD@ [dict get $corner vdd] \
        @IOVDD@ [dict get $corner iovdd] @CORE@ $core @PAD@ $pad \
        @PORTS@ [join [connections $cell $ports] " "]]]
}

proc olpadpath::drive::run {options} {
    variable cells
    variable directions
    set dir [dict get $options -dir]
    if {$dir eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            error "drive: -dir is not given and SIGNOFF_DIR is not set"
        }
        set dir $::env(SIGNOFF_DIR)
    }
    set dir [file normalize $dir]
    set kit [olpadpath::kit::resolve [dict get $options -kit]]

    # The check runs at its own -corner whatever the signoff corner is, because drive_current
    # belongs to a shipped Liberty corner and the bench runs once per signoff corner.
    set cornerName [dict get $options -corner]
    if {![dict exists $kit liberty_corners $cornerName]} {
        error "drive: kit '[dict get $kit name]' has no Liberty corner '$cornerName' (it has: [join [dict keys [dict get $kit liberty_corners]] {, }])"
    }
    set corner [dict get $kit liberty_corners $cornerName]
    set netlist [dict get $options -netlist]
    set netlist [file normalize [expr {$netlist eq "" ? [dict get $kit netlists io] : $netlist}]]

    # ratings before any run
    set chosen $cells
    if {[dict exists $options -cells] && [dict get $options -cells] ne ""} {
        set chosen [dict get $options -cells]
    }
    if {[llength [lsort -unique $chosen]] != [llength $chosen]} {
        error "drive: -cells names a cell twice: $chosen"
    }
    set ratings {}
    foreach cell $chosen {
        dict set ratings $cell [rating [dict get $corner io] $cell]
    }

    # runs
    set jobs {}
    foreach cell $chosen {
        foreach direction $directions {
            set name ${cell}_$direction
            set runDir [file join $dir drive $name]
            olpadpath::pool::prepare $runDir [deck $kit $cornerName $corner $netlist $cell $direction] \
                [dict get $kit spiceinit]
            lappend jobs [dict create name $name dir $runDir outputs {} cell $cell direction $direction]
        }
    }
    olpadpath::pool::run $jobs -workers [dict get $options -workers] -label drive

    # currents against the ratings
    set sinkPad [lindex [bias $corner sink] 1]
    puts [format "  %s (%s, vdd %s V, iovdd %s V, %s C): sink with the pad at %s V, source with the pad at 0 V" \
        $cornerName [dict get $corner process] [dict get $corner vdd] [dict get $corner iovdd] \
        [dict get $corner temp] $sinkPad]
    puts "  netlist $netlist"
    set rows {}
    foreach job $jobs {
        set cell [dict get $job cell]
        set direction [dict get $job direction]
        set current [expr {1e3 * [read_current [file join [dict get $job dir] ngspice.log] $direction]}]
        set rated [dict get $ratings $cell]
        lappend rows [dict create cell $cell direction $direction current_ma $current rating_ma $rated \
            error_pct [expr {100.0 * ($current / $rated - 1.0)}]]
    }
    puts [join [summary $rows] \n]
    return $rows
}

# Report lines of the measured currents, ending with the figure
proc olpadpath::drive::summary {rows} {
    set lines {}
    foreach row $rows {
        lappend lines [format "  %s %s %.2f mA against drive_current %s mA: %+.2f %%" [dict get $row cell] \
            [dict get $row direction] [dict get $row current_ma] [dict get $row rating_ma] [dict get $row error_pct]]
    }
    set worst [worst $rows]
    lappend lines [format "  worst: %s %s" [dict get $worst cell] [dict get $worst direction]]
    lappend lines [format "pad_drive_error_worst_pct = %.4f" [expr {abs([dict get $worst error_pct])}]]
    return $lines
}
