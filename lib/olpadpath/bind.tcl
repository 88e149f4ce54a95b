namespace eval olpadpath::bind {
    variable stepCap 10e-12
    variable settle 1e-9
    variable piFloor 10e-3
    # Stop after the launch edge, as multiples of the STA path delay and a fixed time. The short
    # stop left at least 1.12, 1.38 and 0.37 ns after the last crossing over the pad stage grids of
    # typ, ss and ff; a run that misses a measure there runs again at the full stop.
    variable stops {short {2.0 1e-9} full {3.0 2e-9}}
}

# Instance and pin separators of OpenSTA become double underscores, because ngspice
# expressions would read a slash in a node name as a division.
proc olpadpath::bind::node {name} {
    return [string map {/ __} $name]
}

proc olpadpath::bind::rename {line} {
    return [regsub -all {([A-Za-z0-9_]+)/([A-Za-z0-9_]+)} $line {\1__\2}]
}

# Points of a PWL source as a flat list of time and value
proc olpadpath::bind::pwl_points {lines} {
    set text [join [lmap line $lines {string trimleft $line +}] " "]
    if {![regexp {pwl\s*\((.*)\)} $text -> body]} {
        error "bind: source '$text' is not a PWL"
    }
    set points [regexp -all -inline {\S+} $body]
    if {[llength $points] % 2 != 0 || [llength $points] < 4} {
        error "bind: PWL '$body' does not hold time and value pairs"
    }
    foreach value $points {
        if {![olpadpath::is_number $value]} {
            error "bind: PWL value '$value' is not a number"
        }
    }
    return $points
}

# Times at which a PWL crosses half its swing upwards
proc olpadpath::bind::rising_edges {points} {
    set values [lmap {t v} $points {set v}]
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    set middle [expr {($high + $low) / 2.0}]
    set edges {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} {
            break
        }
        if {$v0 < $middle && $v1 >= $middle} {
            lappend edges [expr {$t0 + ($middle - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    return [list $edges $high]
}

# Deck text split into the head, the input source and the rest, with stage subcircuits kept whole
proc olpadpath::bind::split_deck {text} {
    set lines [split $text \n]
    set source {}
    set rest {}
    set inSource 0
    foreach line $lines {
        if {$inSource} {
            lappend source $line
            if {[string match "+)*" [string trim $line]]} {
                set inSource 0
            }
            continue
        }
        if {[regexp -nocase {^v1\s+\S+\s+0\s+pwl\s*\(} $line]} {
            set inSource 1
            lappend source $line
            continue
        }
        lappend rest $line
    }
    if {[llength $source] == 0} {
        error "bind: the emitted deck has no input source"
    }
    return [list $source $rest]
}

# A runnable deck from an emitted one, for one path and edge at one shipped corner
proc olpadpath::bind::deck {emitted stages setting} {
    variable stepCap
    variable settle
    variable piFloor
    lassign [split_deck $emitted] source rest
    set first [lindex $stages 0]
    set last [lindex $stages end]
    set registerStart [expr {[dict get $first from_pin] eq "CLK"}]

    # header
    set lines [list [lindex $rest 0] ""]
    lappend lines "* antenna diode models without transit time, ahead of the corner libraries"
    lappend lines ".include [dict get $setting shim]"
    lappend lines {*}[dict get $setting corner_lines]
    foreach netlist [dict get $setting netlists] {
        lappend lines ".include $netlist"
    }
    lappend lines ".temp [dict get $setting temp]" ".global sub!" "vsub sub! 0 0" ""

    # input source
    set sourceNode [lindex [regexp -inline -nocase {^v1\s+(\S+)} [lindex $source 0]] 1]
    set points [pwl_points $source]
    set totalDelay 0.0
    foreach stage $stages {
        set totalDelay [expr {$totalDelay + [dict get $stage sta_delay_ns] * 1e-9}]
    }
    if {$registerStart} {
        lassign [rising_edges $points] edges high
        if {[llength $edges] < 2} {
            error "bind: the clock of the emitted deck has [llength $edges] rising edges, the preset needs two"
        }
        if {abs($high - [dict get $first in_supply_v]) > 1e-6} {
            error "bind: the clock swings to $high V, the register's supply is [dict get $first in_supply_v] V"
        }
        set launch [lindex $edges 1]
        set presetTime [expr {([lindex $edges 0] + $launch) / 2.0}]
        set measureFrom [expr {$launch - $settle}]
        lappend lines {*}[lmap line $source {rename $line}]
    } else {
        set supply [dict get $first in_supply_v]
        set ramp [expr {[dict get $first sta_in_slew_ns] * 1e-9 / ([dict get $first in_slew_upper] - [dict get $first in_slew_lower])}]
        lassign [expr {[dict get $first in_edge] eq "rise" ? [list 0 $supply] : [list $supply 0]}] from to
        set launch $settle
        set measureFrom 0
        lappend lines "* input port driven to its pad pin's supply, ramp from the STA slew at that pin"
        lappend lines [format "v1 %s 0 pwl(0 %g %g %g %g %g)" [node $sourceNode] $from $launch $from [expr {$launch + $ramp}] $to]
    }
    variable stops
    set kind [expr {[dict exists $setting stop] ? [dict get $setting stop] : "short"}]
    if {![dict exists $stops $kind]} {
        error "bind: the stop is short or full, not '$kind'"
    }
    lassign [dict get $stops $kind] multiple fixed
    set stop [expr {$launch + $multiple * $totalDelay + $fixed}]

    # stages, with port loads from the SDC and the register preset
    set loads [dict get $setting loads]
    set currentNet ""
    set driver ""
    foreach line $rest {
        if {[regexp -nocase {^\s*\.(include|print|tran|end)\M} $line] || $line eq [lindex $rest 0]} {
            continue
        }
        if {[regexp {^\* Net (\S+)} $line -> net]} {
            set currentNet $net
        } elseif {[regexp {^\* Gate (\S+) \S+ -> (\S+)} $line -> instance pin]} {
            set driver $instance/$pin
        } elseif {[regexp {^\.ends} $line]} {
            set currentNet ""
            set driver ""
        }

        # write_path_spice ties an inout pin to a source as if it were a side input, and gives the
        # driving pin its Liberty capacitance, which the transistor netlist already holds
        if {$driver ne "" && [regexp "^\[vVcC\]\\d+ [string map {/ \\/} $driver] 0 " $line]} {
            continue
        }
        if {[regexp {^C1 n1 0 \S+$} $line] && [dict exists $loads $currentNet]} {
            set line [format "C1 n1 0 %g" [dict get $loads $currentNet]]
        }

        # Pi resistances below 10 mOhm are raised to it. write_path_spice gives a wire of the Zero wire
        # load a milliohm or less (0.5 mOhm on the inout pad's net), and at 3.3 V such a stamp puts the
        # current roundoff at the pad above ngspice's abstol, so the operating point fails at scattered corners.
        if {[regexp {^(RPI \S+ n1) (\S+)$} $line -> head value] && [olpadpath::is_number $value] && $value < $piFloor} {
            set line [format "%s %g" $head $piFloor]
        }
        set line [rename $line]
        if {[regexp {^v\d+ \S+__(VDD|vdd|iovdd) 0 (\S+)$} $line -> pin value]} {
            set expected [dict get $setting [expr {$pin eq "iovdd" ? "iovdd" : "vdd"}]]
            if {abs($value - $expected) > 1e-6} {
                error "bind: '$line' does not hold the corner's $pin of $expected V"
            }
        }
        if {$registerStart && [regexp "^(v\\d+) ([node [dict get $first instance]]__D) 0 (\\S+)$" $line -> name dNode value]} {
            set opposite [expr {$value == 0 ? [dict get $first in_supply_v] : 0}]
            set line [format "%s %s 0 pwl(0 %g %g %g %g %s)" $name $dNode $opposite $presetTime $opposite \
                [expr {$presetTime + 10e-12}] $value]
        }
        lappend lines $line
    }

    # measures at each pin's own threshold and supply
    lappend lines "" "* stage delays and output slews"
    set td [format %g $measureFrom]
    foreach stage $stages {
        set k [dict get $stage stage]
        set in [node [dict get $stage instance]/[dict get $stage from_pin]]
        set out [node [dict get $stage instance]/[dict get $stage to_pin]]
        set inLevel [format %g [expr {[dict get $stage in_threshold] * [dict get $stage in_supply_v]}]]
        set outLevel [format %g [expr {[dict get $stage out_threshold] * [dict get $stage out_supply_v]}]]
        set inEdge [dict get $stage in_edge]
        set outEdge [dict get $stage out_edge]
        lappend lines ".measure tran delay_$k trig v($in) val=$inLevel td=$td $inEdge=1 targ v($out) val=$outLevel td=$td $outEdge=1"
        set low [format %g [expr {[dict get $stage slew_lower] * [dict get $stage out_supply_v]}]]
        set high [format %g [expr {[dict get $stage slew_upper] * [dict get $stage out_supply_v]}]]
        lassign [expr {$outEdge eq "rise" ? [list $low $high] : [list $high $low]}] start end
        lappend lines ".measure tran slew_$k trig v($out) val=$start td=$td $outEdge=1 targ v($out) val=$end td=$td $outEdge=1"
    }
    set in [node [dict get $first instance]/[dict get $first from_pin]]
    set out [node [dict get $last instance]/[dict get $last to_pin]]
    lappend lines [format ".measure tran path trig v(%s) val=%g td=%s %s=1 targ v(%s) val=%g td=%s %s=1" \
        $in [expr {[dict get $first in_threshold] * [dict get $first in_supply_v]}] $td [dict get $first in_edge] \
        $out [expr {[dict get $last out_threshold] * [dict get $last out_supply_v]}] $td [dict get $last out_edge]]
    if {!$registerStart} {
        # levels of the driven pin as its own library gives them, for the run-time stimulus check
        if {![dict exists $setting stimulus]} {
            error "bind: a path from an input port needs the supply and slew thresholds of its driven pin"
        }
        set stimulus [dict get $setting stimulus]
        set low [expr {[dict get $stimulus slew_lower] * [dict get $stimulus supply_v]}]
        set high [expr {[dict get $stimulus slew_upper] * [dict get $stimulus supply_v]}]
        set inEdge [dict get $first in_edge]
        lassign [expr {$inEdge eq "rise" ? [list $low $high] : [list $high $low]}] start end
        lappend lines [format ".measure tran stimulus_slew trig v(%s) val=%g %s=1 targ v(%s) val=%g %s=1" $in $start $inEdge $in $end $inEdge]
        lappend lines [format ".measure tran stimulus_max max v(%s)" $in] [format ".measure tran stimulus_min min v(%s)" $in]
    }
    lappend lines "" [format ".tran 1p %g 0 %g" $stop $stepCap] ".end"
    return [join $lines \n]\n
}

# Measures printed by ngspice, in seconds and volts; a missing or failed one fails
proc olpadpath::bind::read_measures {log names} {
    if {![file readable $log]} {
        error "bind: no ngspice log $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set values {}
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![olpadpath::is_number $value]} {
            error "bind: measure $name is missing or failed in $log"
        }
        dict set values $name $value
    }
    return $values
}

# An emitted deck and its stage table moved from the base core supply to another one: every
# source, PWL level and stage supply at the base value takes the target value, iovdd stays.
proc olpadpath::bind::retarget {emitted stages from to} {
    set lines {}
    foreach line [split $emitted \n] {
        if {[regexp {^(v\d+ \S+ 0 )(\S+)$} $line -> head value] && [olpadpath::is_number $value] && abs($value - $from) < 1e-6} {
            set line [format "%s%.4f" $head $to]
        } elseif {[regexp {^\+(\S+) (\S+)$} $line -> time value] && [olpadpath::is_number $value] && abs($value - $from) < 1e-6} {
            set line [format "+%s %.4e" $time $to]
        }
        lappend lines $line
    }
    set moved {}
    foreach stage $stages {
        foreach key {in_supply_v out_supply_v} {
            if {abs([dict get $stage $key] - $from) < 1e-6} {
                dict set stage $key $to
            }
        }
        lappend moved $stage
    }
    return [list [join $lines \n] $moved]
}
