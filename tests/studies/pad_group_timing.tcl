set home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $home lib]
package require olpadpath
cd $home

set defaults [dict create -kit ihp-sg13g2 -corner typ_1p20V_25C -cell sg13g2_IOPadOut16mA \
    -transitions {0.01 1.0} -loads {0.1 4.2} -count 6 -rounds 1 -at {0.05 4.0} \
    -per_deck 1 -workers 2 -out build/studies/pad_group_timing -cache build/studies/pad_group_timing/cache]
if {[catch {olpadpath::options pad_group_timing $defaults $argv} options]} {
    puts stderr $options
    exit 2
}
proc refuse {message} {
    puts stderr "pad_group_timing: $message"
    exit 2
}
foreach name {-transitions -loads -at} {
    set pair [dict get $options $name]
    if {[llength $pair] != 2 || ![olpadpath::is_number [lindex $pair 0]] || ![olpadpath::is_number [lindex $pair 1]]
            || [lindex $pair 0] <= 0 || [lindex $pair 1] <= 0} {
        refuse "$name must be two positive numbers, not '$pair'"
    }
}
foreach name {-transitions -loads} {
    if {[lindex [dict get $options $name] 0] >= [lindex [dict get $options $name] 1]} {
        refuse "$name must run from low to high, not '[dict get $options $name]'"
    }
}
foreach name {-transitions -loads} axis {0 1} {
    lassign [dict get $options $name] low high
    set at [lindex [dict get $options -at] $axis]
    if {$at < $low || $at > $high} {
        refuse "-at [dict get $options -at] lies outside $name [dict get $options $name]"
    }
}
foreach {name least} {-count 2 -rounds 1 -per_deck 1 -workers 1} {
    set value [dict get $options $name]
    if {![string is integer -strict $value] || $value < $least} {
        refuse "$name must be a whole number of at least $least, not '$value'"
    }
}
set workers [dict get $options -workers]
set perDeck [dict get $options -per_deck]
set out [file normalize [dict get $options -out]]
set cache [file normalize [dict get $options -cache]]
if {[llength [glob -nocomplain -directory $cache *]] > 0} {
    refuse "cache $cache already holds entries, and the study times fresh runs; give an empty or new -cache folder"
}
if {![file readable /proc/self/stat]} {
    refuse "/proc/self/stat cannot be read, so the CPU time of the runs cannot be taken"
}
set ticks [exec getconf CLK_TCK]
set started [clock milliseconds]

# KIT FACTS
set kit [olpadpath::kit::resolve [dict get $options -kit]]
set cornerName [dict get $options -corner]
if {![dict exists $kit liberty_corners $cornerName]} {
    refuse "-corner $cornerName is not a shipped corner ([join [dict keys [dict get $kit liberty_corners]] {, }])"
}
set corner [dict get $kit liberty_corners $cornerName]
set cell [dict get $options -cell]
set ioPath [dict get $corner io]
set header [olpadpath::liberty::read_header $ioPath io]
set pins [olpadpath::liberty::read_cell $ioPath $cell]
foreach {pin direction} {c2p input pad output} {
    if {![dict exists $pins $pin] || [dict get $pins $pin direction] ne $direction} {
        refuse "$cell has no $direction pin $pin in $ioPath"
    }
}
set arcs [lmap arc [dict get $pins pad arcs] {expr {[dict get $arc related_pin] eq "c2p" ? $arc : [continue]}}]
if {[llength $arcs] != 1 || [dict get [lindex $arcs 0] timing_type] ne "combinational"
        || ![dict exists [lindex $arcs 0] timing_sense] || [dict get [lindex $arcs 0] timing_sense] ne "positive_unate"} {
    refuse "$cell has no single positive_unate combinational arc from c2p to pad in $ioPath"
}
set core [olpadpath::liberty::supply $header [dict get $pins c2p related_power_pin]]
set supply [olpadpath::liberty::supply $header [dict get $pins pad related_power_pin]]
set limit [expr {[dict get $pins pad max_capacitance] * [dict get $header capacitance_unit_f]}]

lassign [olpadpath::cellfacts::spice_nets [dict get $kit netlists io] $cell] ports
set nodes {vss vss_ vdd vdd_ iovss iovss_ iovdd iovdd_ c2p c2p pad pad}
foreach port $ports {
    if {![dict exists $nodes $port]} {
        refuse "$cell has port $port, and the study drives only the ports [join [dict keys $nodes] {, }]"
    }
}
if {[llength $ports] != [dict size $nodes]} {
    refuse "$cell has the ports [join $ports { }], not [join [dict keys $nodes] { }]"
}
set instance "x1 [join [lmap port $ports {dict get $nodes $port}] { }] $cell"
set shim [olpadpath::shim::write $kit [file join $out antenna_shim.lib]]

puts "$cell c2p to pad at $cornerName: c2p on [dict get $pins c2p related_power_pin] ($core V), pad on [dict get $pins pad related_power_pin] ($supply V), [format %.4g [expr {$limit * 1e12}]] pF max_capacitance of pad in [file tail $ioPath]"
puts [format "thresholds of %s: delay %g and %g percent, slew %g to %g percent (rise) and %g to %g percent (fall)" [file tail $ioPath] \
    [expr {100 * [dict get $header input_threshold_rise]}] [expr {100 * [dict get $header output_threshold_rise]}] \
    [expr {100 * [dict get $header slew_lower_threshold_rise]}] [expr {100 * [dict get $header slew_upper_threshold_rise]}] \
    [expr {100 * [dict get $header slew_lower_threshold_fall]}] [expr {100 * [dict get $header slew_upper_threshold_fall]}]]

# POINTS

# Edge estimates before the probes: a 3 ns delay and a 3 ns transition at any load, above the I/O
# library's figures of sg13g2_IOPadOut16mA at 4.2 pF and 20 ps (about 1.9 ns and 1.2 ns)
set estimates [dict create rise {delay {3e-9 0} transition {3e-9 0}} fall {delay {3e-9 0} transition {3e-9 0}}]

# Delay or transition of an edge at a load, from a line {at0 perFarad}
proc estimate {edge figure load} {
    lassign [dict get $::estimates $edge $figure] base slope
    return [expr {$base + $slope * $load}]
}

# Full-swing time of a c2p ramp whose time between the library's slew thresholds is the index
proc span {slew edge} {
    set lower [dict get $::header slew_lower_threshold_$edge]
    set upper [dict get $::header slew_upper_threshold_$edge]
    return [expr {$slew / ($upper - $lower)}]
}

# Time the pad is given after a c2p ramp ends: the delay twice and 3 transitions. At 0.1 pF a
# window of one delay and 3 transitions left the pad within 0.2 percent of its supply, yet the
# fall that followed came 1 percent early in delay and 3.4 percent short in transition against
# c2p falling at 4 ns.
proc wait_after {edge load} {
    return [expr {0.2e-9 + 2 * [estimate $edge delay $load] + 3 * [estimate $edge transition $load]}]
}

# Point of one input transition and load: c2p rises at t1 and falls at t2, and the pad follows
proc point {slew load} {
    set rise [span $slew rise]
    set fall [span $slew fall]
    set t1 50e-12
    set t2 [expr {$t1 + $rise + [wait_after rise $load]}]
    set stop [expr {$t2 + $fall + [wait_after fall $load]}]
    set pwl [list 0 0 $t1 0 [expr {$t1 + $rise}] $::core $t2 $::core [expr {$t2 + $fall}] 0]
    set measures {}
    foreach edge {rise fall} n {1 2} {
        set in [format %g [expr {[dict get $::header input_threshold_$edge] * $::core}]]
        set half [format %g [expr {[dict get $::header output_threshold_$edge] * $::supply}]]
        set low [format %g [expr {[dict get $::header slew_lower_threshold_$edge] * $::supply}]]
        set high [format %g [expr {[dict get $::header slew_upper_threshold_$edge] * $::supply}]]
        lassign [expr {$edge eq "rise" ? [list $low $high] : [list $high $low]}] from to
        dict set measures d$n "trig v(c2p) val=$in $edge=1 targ v(pad) val=$half $edge=1"
        dict set measures s$n "trig v(pad) val=$from $edge=1 targ v(pad) val=$to $edge=1"
    }
    dict set measures v1 "find v(pad) at=$t2"
    dict set measures v2 "find v(pad) at=$stop"
    set fastest [expr {min([estimate rise transition $load], [estimate fall transition $load])}]
    return [dict create slew $slew load $load pwl $pwl t [list $t1 $t2 $stop] stop $stop \
        step [olpadpath::charlib::step $slew $fastest] measures $measures]
}

# DECKS

# Deck of several points: each point sets the c2p source and the load with alter, runs its own
# analysis and prints ngspice's transient analysis time, which adds up over the deck
proc deck {points} {
    set lines [list "* olpadpath study pad_group_timing: $::cell c2p to pad at $::cornerName" \
        "* antenna diode models without transit time, ahead of the corner libraries" ".include $::shim"]
    lappend lines {*}[olpadpath::kit::corner_lines $::kit [dict get $::corner process]]
    lappend lines ".include [dict get $::kit netlists io]" ".temp [dict get $::corner temp]"
    # the protection resistors tie their body to sub!, which ngspice does not take as global
    lappend lines ".global sub!" "vsub sub! 0 0" ""
    lappend lines "vvdd vdd_ 0 $::core" "viovdd iovdd_ 0 $::supply" "vvss vss_ 0 0" "viovss iovss_ 0 0"
    lappend lines "vin_c2p c2p 0 pwl(0 0 1 0 2 0 3 0 4 0)" $::instance "c_pad pad 0 0" "" ".control" "set numdgt = 10"
    set index 0
    foreach point $points {
        incr index
        lappend lines "alter @vin_c2p\[pwl\] = \[ [join [lmap value [dict get $point pwl] {format %.6e $value}] { }] \]"
        lappend lines [format "alter c_pad = %.6e" [dict get $point load]]
        lappend lines [format "tran %.4g %.8g 0 %.4g" [dict get $point step] [expr {[dict get $point stop] * 1.001}] [dict get $point step]]
        dict for {name line} [dict get $point measures] {
            lappend lines "meas tran p${index}_$name $line"
        }
        lappend lines "rusage trantime" "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# CPU seconds of the reaped child processes (cutime and cstime of /proc/self/stat)
proc child_seconds {} {
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel
    set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ")" $text] + 1}] end]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($::ticks)}]
}

# Run points in decks of at most -per_deck points, spread over every worker as the stdcell step
# spreads a round of few points; returns the points with their figures and the round's times
proc run_points {label points} {
    set per [expr {max(1, min($::perDeck, int(ceil(double([llength $points]) / $::workers))))}]
    set jobs {}
    for {set first 0} {$first < [llength $points]} {incr first $per} {
        set chunk [lrange $points $first [expr {$first + $per - 1}]]
        set dir [file join $::out [format %s_%05d $label [llength $jobs]]]
        olpadpath::pool::prepare $dir [deck $chunk] [dict get $::kit spiceinit]
        lappend jobs [dict create name "$label [file tail $dir]" dir $dir outputs {} points $chunk]
    }
    set cpu [child_seconds]
    set begun [clock milliseconds]
    # one attempt, so that a run that fails is never hidden by a second one that passes
    olpadpath::pool::run $jobs -workers $::workers -label "pad_group_timing $label" -cache $::cache -attempts 1
    set wall [expr {([clock milliseconds] - $begun) / 1000.0}]
    set cpu [expr {[child_seconds] - $cpu}]

    set done {}
    set analyses 0.0
    foreach job $jobs {
        set dir [dict get $job dir]
        set values [olpadpath::charlib::read_points $dir [dict get $job points]]
        set channel [open [file join $dir ngspice.log] r]
        set times [lmap {whole value} [regexp -all -inline -line {^Transient analysis time = (\S+)} [read $channel]] {set value}]
        close $channel
        if {[llength $times] != [llength $values]} {
            error "pad_group_timing: [file join $dir ngspice.log] gives [llength $times] analysis times for [llength $values] points"
        }
        set previous 0.0
        foreach point [dict get $job points] figures $values time $times {
            check_settled $point $figures
            dict set point figures $figures
            dict set point seconds [expr {$time - $previous}]
            set previous $time
            lappend done $point
        }
        set analyses [expr {$analyses + $previous}]
    }
    return [dict create points $done wall $wall cpu $cpu analyses $analyses decks [llength $jobs]]
}

# Every delay and transition must be positive, and the pad must have settled within 2 percent of
# its supply before c2p falls and at the end
proc check_settled {point figures} {
    foreach name {d1 s1 d2 s2} {
        if {[dict get $figures $name] <= 0} {
            error [format "pad_group_timing: at %.4g ps and %.4g pF measure %s is %s, not positive" \
                [expr {[dict get $point slew] * 1e12}] [expr {[dict get $point load] * 1e12}] $name [dict get $figures $name]]
        }
    }
    set margin [expr {$::supply * $olpadpath::charlib::settle_pct / 100.0}]
    foreach name {v1 v2} want [list $::supply 0.0] {
        if {abs([dict get $figures $name] - $want) > $margin} {
            error [format "pad_group_timing: at %.4g ps and %.4g pF the pad is at %.4f V where it should have settled at %.2f V; the run's window is too short" \
                [expr {[dict get $point slew] * 1e12}] [expr {[dict get $point load] * 1e12}] [dict get $figures $name] $want]
        }
    }
}

proc table_values {figures} {
    return [dict create pad [dict create cell_rise [dict get $figures d1] rise_transition [dict get $figures s1] \
        cell_fall [dict get $figures d2] fall_transition [dict get $figures s2]]]
}

set timings {}
proc report_times {label result} {
    set line [format "%-8s %3d points in %3d decks: wall %7.1f s, CPU of the runs %7.1f s, of which ngspice's transient analyses %7.1f s" \
        $label [llength [dict get $result points]] [dict get $result decks] [dict get $result wall] [dict get $result cpu] [dict get $result analyses]]
    lappend ::timings $line
    puts $line
}

# PROBES
# Delay and transition of both edges at the smallest transition and the ends of the load axis,
# as lines in load, from which every later point is sized
lassign [dict get $options -transitions] lowSlew highSlew
lassign [dict get $options -loads] lowLoad highLoad
set lowSlew [expr {$lowSlew * 1e-9}]
set highSlew [expr {$highSlew * 1e-9}]
set lowLoad [expr {$lowLoad * 1e-12}]
set highLoad [expr {$highLoad * 1e-12}]
if {$highLoad > $limit} {
    puts [format "note: the load axis ends at %.4g pF, above the max_capacitance of pad, %.4g pF" [expr {$highLoad * 1e12}] [expr {$limit * 1e12}]]
}
set probes [run_points probe [list [point $lowSlew $lowLoad] [point $lowSlew $highLoad]]]
puts ""
report_times probe $probes
lassign [dict get $probes points] near far
foreach edge {rise fall} n {1 2} {
    foreach figure {delay transition} prefix {d s} {
        set a [dict get $near figures $prefix$n]
        set b [dict get $far figures $prefix$n]
        set slope [expr {($b - $a) / ($highLoad - $lowLoad)}]
        dict set estimates $edge $figure [list [expr {$a - $slope * $lowLoad}] $slope]
        puts [format "  probe %s %-10s %8.1f ps at %.4g pF, %8.1f ps at %.4g pF" $edge $figure \
            [expr {$a * 1e12}] [expr {$lowLoad * 1e12}] [expr {$b * 1e12}] [expr {$highLoad * 1e12}]]
    }
}

# GRID ROUNDS
set id [list $cell c2p pad]
set job [dict create id $id states [list [dict create side {} sense positive_unate]]]
set slews [olpadpath::charlib::geometric $lowSlew $highSlew [dict get $options -count]]
set loads [olpadpath::charlib::geometric $lowLoad $highLoad [dict get $options -count]]
set memo {}
set verdict ""
for {set round 1} {$round <= [dict get $options -rounds]} {incr round} {
    set wanted {}
    foreach {axisSlews axisLoads kind} [list $slews $loads grid [olpadpath::charlib::midpoints $slews] [olpadpath::charlib::midpoints $loads] centre] {
        foreach slew $axisSlews {
            foreach load $axisLoads {
                if {![dict exists $memo [list $id 0 $slew $load]]} {
                    lappend wanted [dict merge [point $slew $load] [dict create kind $kind]]
                }
            }
        }
    }
    set result [run_points round$round $wanted]
    set ran [list $slews $loads]

    puts ""
    puts [format "round %d, grid %dx%d: %d points" $round [llength $slews] [llength $loads] [llength $wanted]]
    puts [format "%-6s %9s %9s %12s %12s %12s %12s %8s %6s" kind "slew ps" "load pF" "rise ps" "rise tr ps" "fall ps" "fall tr ps" "tran s" step]
    foreach point [dict get $result points] {
        set figures [dict get $point figures]
        dict set memo [list $id 0 [dict get $point slew] [dict get $point load]] [table_values $figures]
        puts [format "%-6s %9.4g %9.4g %12.1f %12.1f %12.1f %12.1f %8.3f %4.1fps" [dict get $point kind] \
            [expr {[dict get $point slew] * 1e12}] [expr {[dict get $point load] * 1e12}] \
            [expr {[dict get $figures d1] * 1e12}] [expr {[dict get $figures s1] * 1e12}] \
            [expr {[dict get $figures d2] * 1e12}] [expr {[dict get $figures s2] * 1e12}] \
            [dict get $point seconds] [expr {[dict get $point step] * 1e12}]]
    }
    report_times round$round $result

    # Between points
    set midSlews [olpadpath::charlib::midpoints $slews]
    set midLoads [olpadpath::charlib::midpoints $loads]
    puts "between grid points, bilinear interpolation of each centre's four corners against its run (5 percent or 2 ps):"
    foreach table {cell_rise rise_transition cell_fall fall_transition} {
        set worst {0 0 0 0}
        set over 0
        for {set i 0} {$i < [llength $midSlews]} {incr i} {
            for {set j 0} {$j < [llength $midLoads]} {incr j} {
                set corners {}
                foreach a [list $i [expr {$i + 1}]] {
                    foreach b [list $j [expr {$j + 1}]] {
                        lappend corners [dict get $memo [list $id 0 [lindex $slews $a] [lindex $loads $b]] pad $table]
                    }
                }
                set direct [dict get $memo [list $id 0 [lindex $midSlews $i] [lindex $midLoads $j]] pad $table]
                lassign [olpadpath::charlib::between_error [olpadpath::charlib::centre_estimate $corners] $direct] pct excess ps
                if {$excess > 0} {
                    incr over
                }
                if {$pct > [lindex $worst 0]} {
                    set worst [list $pct $ps [lindex $midSlews $i] [lindex $midLoads $j]]
                }
            }
        }
        lassign $worst pct ps slew load
        puts [format "  %-16s worst %5.2f %% (%6.2f ps) at %.4g ps, %.4g pF; %d of %d centres over" $table $pct $ps \
            [expr {$slew * 1e12}] [expr {$load * 1e12}] $over [expr {[llength $midSlews] * [llength $midLoads]}]]
    }
    set check [olpadpath::charlib::between_check $job $slews $loads $memo]
    if {[llength [dict get $check slews]] == 0 && [llength [dict get $check loads]] == 0} {
        set verdict "the [llength $slews]x[llength $loads] grid holds after round $round"
        break
    }
    set newSlews [olpadpath::charlib::split_axis $slews [dict get $check slews]]
    set newLoads [olpadpath::charlib::split_axis $loads [dict get $check loads]]
    set most [dict get $olpadpath::charlib::grid most]
    if {[llength $newSlews] > $most || [llength $newLoads] > $most} {
        set verdict [format "after round %d the %dx%d grid does not hold (worst %s), and halving its intervals would pass %d points an axis" \
            $round [llength $slews] [llength $loads] [olpadpath::charlib::describe_error [dict get $check worst]] $most]
        break
    }
    set next 0
    foreach {axisSlews axisLoads} [list $newSlews $newLoads [olpadpath::charlib::midpoints $newSlews] [olpadpath::charlib::midpoints $newLoads]] {
        foreach slew $axisSlews {
            foreach load $axisLoads {
                if {![dict exists $memo [list $id 0 $slew $load]]} {
                    incr next
                }
            }
        }
    }
    set verdict [format "after round %d the %dx%d grid does not hold (worst %s): intervals %s of the transition axis and %s of the load axis are halved, so round %d runs a %dx%d grid with %d new points" \
        $round [llength $slews] [llength $loads] [olpadpath::charlib::describe_error [dict get $check worst]] \
        [expr {[llength [dict get $check slews]] ? [join [lsort -integer [dict get $check slews]] ,] : "none"}] \
        [expr {[llength [dict get $check loads]] ? [join [lsort -integer [dict get $check loads]] ,] : "none"}] \
        [expr {$round + 1}] [llength $newSlews] [llength $newLoads] $next]
    set slews $newSlews
    set loads $newLoads
}

# SUMMARY
# Bilinear interpolation of the last grid run at -at, to set beside the path runs of the kit
proc bilinear {axis value} {
    for {set i 0} {$i < [llength $axis] - 1} {incr i} {
        set a [lindex $axis $i]
        set b [lindex $axis [expr {$i + 1}]]
        if {$value >= $a && $value <= $b} {
            return [list $i [expr {($value - $a) / ($b - $a)}]]
        }
    }
    error "pad_group_timing: [format %.4g $value] lies outside the grid ([lindex $axis 0] to [lindex $axis end])"
}
lassign [dict get $options -at] atSlew atLoad
lassign $ran slews loads
lassign [bilinear $slews [expr {$atSlew * 1e-9}]] i u
lassign [bilinear $loads [expr {$atLoad * 1e-12}]] j v
puts ""
puts -nonewline [format "bilinear on the grid at %g ns and %g pF:" $atSlew $atLoad]
foreach table {cell_rise rise_transition cell_fall fall_transition} {
    set value 0.0
    foreach a [list $i [expr {$i + 1}]] wa [list [expr {1 - $u}] $u] {
        foreach b [list $j [expr {$j + 1}]] wb [list [expr {1 - $v}] $v] {
            set value [expr {$value + $wa * $wb * [dict get $memo [list $id 0 [lindex $slews $a] [lindex $loads $b]] pad $table]}]
        }
    }
    puts -nonewline [format " %s %.1f ps" $table [expr {$value * 1e12}]]
}
puts ""
puts $verdict
puts ""
puts "runs on $workers workers, at most $perDeck points a deck, cache $cache:"
foreach line $timings {
    puts "  $line"
}
puts [format "  whole study: wall %.1f s, CPU of its child processes %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}] [child_seconds]]
