namespace eval olpadpath::charlib {
    # Library thresholds of the stdcell file, in percent of the swing
    variable thresholds {delay 50 slew_low 20 slew_high 80}
    # Ramp slots of each input source
    variable slots 4
    # Least settling of an output before the next edge or the end, in percent of the swing
    variable settle_pct 2
    # The time an output is given after an input ramp ends: fixed part and multiple of the estimated
    # transition (an exponential settles within 2 percent 2.3 transitions after its 50 percent point)
    variable window {fixed 0.2e-9 transitions 4}
    # Least and largest -max_transition in ns. Every transition index runs from the fastest output
    # transition of the cells (about 10 ps at typ_1p20V_25C) up to max_transition, and the floor
    # keeps that span near a decade.
    variable max_transition_range {0.1 10}
}

# CORNERS

# Process, core supply and temperature of a corner name: a shipped corner of the kit, or an unseen
# one written u_1p40V_60C (tt) or u_ss_1p25V_0C
proc olpadpath::charlib::corner {kit name} {
    set shipped [olpadpath::kit::shipped_corner $kit $name]
    if {$shipped ne ""} {
        set info [dict get $kit liberty_corners $shipped]
        return [dict create name $name process [dict get $info process] vdd [dict get $info vdd] temp [dict get $info temp]]
    }
    if {![regexp {^u_(?:(tt|ss|ff)_)?(\d+)p(\d+)V_(m?)(\d+)C$} $name -> process whole fraction minus temp]} {
        error "liberty: corner '$name' is neither a shipped corner ([join [dict keys [dict get $kit liberty_corners]] {, }]) nor an unseen one such as u_1p40V_60C or u_ss_1p25V_0C"
    }
    if {$process eq ""} {
        set process tt
    }
    set vdd [format %.2f $whole.$fraction]
    olpadpath::direct::check_supply $vdd
    # the digits are decimal even with a leading zero
    scan $temp %d degrees
    return [dict create name $name process $process vdd $vdd temp [expr {$minus eq "" ? $degrees : -$degrees}]]
}

# STIMULUS

# A waveform is a start level (0 or 1) and up to four ramps {start fullSwingTime level}; its slots
# are named w_PIN_l0, then w_PIN_tK, w_PIN_rK, w_PIN_lK for each slot K.
proc olpadpath::charlib::wave_params {pin wave} {
    variable slots
    lassign $wave level ramps
    if {[llength $ramps] > $slots} {
        error "liberty: the waveform of $pin has [llength $ramps] ramps, more than $slots"
    }
    set params [list w_${pin}_l0 $level]
    set previous 0.0
    set k 0
    foreach ramp $ramps {
        incr k
        lassign $ramp start span to
        # a ramp may start where the one before it ends
        if {$start < $previous - 1e-15 || $span <= 0} {
            error "liberty: the ramps of $pin overlap or go back in time ([join $ramps {; }])"
        }
        lappend params w_${pin}_t$k $start w_${pin}_r$k $span w_${pin}_l$k $to
        set previous [expr {$start + $span}]
        set level $to
    }
    # unused slots lie beyond any run, one second apart
    while {$k < $slots} {
        incr k
        lappend params w_${pin}_t$k [expr {double($k)}] w_${pin}_r$k 1e-12 w_${pin}_l$k $level
    }
    return $params
}

# Points {t0 v0 t1 v1 ...} of the PWL source of a waveform at a supply: the start level at 0, then
# for each slot the level held until the slot's start and the slot's level at its end. Each slot
# value is first rounded to seven significant digits, and every point is written in the fewest
# digits that read back as its double.
proc olpadpath::charlib::wave_points {pin wave vdd} {
    variable slots
    set values [dict map {name value} [wave_params $pin $wave] {expr {double([format %.6e $value])}}]
    set level [dict get $values w_${pin}_l0]
    set points [list 0.0 [expr {$level * $vdd}]]
    for {set k 1} {$k <= $slots} {incr k} {
        set start [dict get $values w_${pin}_t$k]
        lappend points $start [expr {$level * $vdd}] [expr {$start + [dict get $values w_${pin}_r$k]}]
        set level [dict get $values w_${pin}_l$k]
        lappend points [expr {$level * $vdd}]
    }
    return [lmap point $points {plain $point}]
}

# The shortest %g text of a number that reads back as the same double
proc olpadpath::charlib::plain {value} {
    for {set digits 1} {$digits < 17} {incr digits} {
        set text [format %.*g $digits $value]
        if {$text == $value} {
            return $text
        }
    }
    return [format %.17g $value]
}

# The alter line that sets a pin's PWL source to a waveform, and the one that sets a load
proc olpadpath::charlib::source_alter {pin wave vdd} {
    return "alter @vin_$pin\[pwl\] = \[ [join [wave_points $pin $wave $vdd] { }] \]"
}

proc olpadpath::charlib::load_alter {output farad} {
    return "alter c_$output = [plain [format %.6e $farad]]"
}

# Full-swing time of a ramp whose time between the slew thresholds is the index
proc olpadpath::charlib::span {slew} {
    variable thresholds
    return [expr {$slew * 100.0 / ([dict get $thresholds slew_high] - [dict get $thresholds slew_low])}]
}

# Voltage at a percentage of the swing
proc olpadpath::charlib::level {setting pct} {
    return [format %.6g [expr {[dict get $setting vdd] * $pct / 100.0}]]
}

# DECKS

# Deck text of a list of points of one cell. A point is a dict: waves {PIN wave}, loads {OUTPUT farad},
# stop (s), step (s) and measures {NAME line}, each line a measure without 'meas tran NAME'.
# Each point sets every input source and every load with alter before its analysis, so that no
# value of the point before it is carried over; the sources and loads hold plain numbers.
proc olpadpath::charlib::deck {setting kind facts points} {
    set cell [dict get $facts name]
    set vdd [dict get $setting vdd]
    set inputs [dict keys [dict filter [dict get $facts pins] script {name pin} {expr {[dict get $pin direction] eq "input"}}]]
    set outputs [dict keys [dict filter [dict get $facts pins] script {name pin} {expr {[dict get $pin direction] eq "output"}}]]
    # before the first point's alter lines: every input low and every load 0
    set sources [lmap pin $inputs {format "vin_%s %s 0 pwl(%s)" $pin $pin [join [wave_points $pin [list 0 {}] $vdd] { }]}]
    set loads [lmap output $outputs {format "c_%s %s 0 0" $output $output}]
    set ports [lmap port [dict get $facts ports] {
        expr {$port eq "VDD" ? "vdd_" : $port eq "VSS" ? "vss_" : $port}
    }]

    set lines {}
    set index 0
    foreach point $points {
        incr index
        dict for {pin wave} [dict get $point waves] {
            if {$pin ni $inputs} {
                error "liberty: cell $cell has no input $pin"
            }
        }
        foreach pin $inputs {
            if {![dict exists $point waves $pin]} {
                error "liberty: a point of cell $cell gives input $pin no waveform"
            }
            lappend lines [source_alter $pin [dict get $point waves $pin] $vdd]
        }
        dict for {output farad} [dict get $point loads] {
            if {$output ni $outputs} {
                error "liberty: cell $cell has no output $output"
            }
        }
        foreach output $outputs {
            if {![dict exists $point loads $output]} {
                error "liberty: a point of cell $cell gives output $output no load"
            }
            lappend lines [load_alter $output [dict get $point loads $output]]
        }
        if {[dict exists $point op]} {
            # an operating point: each measure is an expression of its vectors
            lappend lines op
            dict for {name line} [dict get $point measures] {
                lappend lines "let p${index}_$name = $line" "print p${index}_$name"
            }
            lappend lines "destroy all"
            continue
        }
        # the run goes a little past the stop, so that a reading at the stop lies inside it
        lappend lines [format "tran %.4g %.8g 0 %.4g" [dict get $point step] [expr {[dict get $point stop] * 1.001}] [dict get $point step]]
        dict for {name line} [dict get $point measures] {
            lappend lines "meas tran p${index}_$name $line"
        }
        lappend lines "destroy all"
    }
    # nodesets hold a stored state through an operating point; they are one deck's, so such a
    # deck holds one point. Without them a flip-flop's first operating point (clear active) needs
    # gmin stepping in every run, which took most of its time, so its cleared state is the hint.
    set nodesets {}
    foreach point $points {
        if {[dict exists $point nodesets]} {
            if {[llength $points] > 1} {
                error "liberty: a point with nodesets shares its deck with other points"
            }
            set nodesets [dict get $point nodesets]
        }
    }
    if {[dict size $nodesets] == 0 && [dict exists $setting nodesets $cell]} {
        set nodesets [dict get $setting nodesets $cell]
    }
    dict for {node value} $nodesets {
        lappend loads [format ".nodeset v(%s)=%.6g" $node $value]
    }
    set template [file join $olpadpath::home templates liberty_$kind.sp]
    if {![file readable $template]} {
        error "liberty: deck template $template does not exist"
    }
    set channel [open $template r]
    set text [read $channel]
    close $channel
    variable thresholds
    return [string map [list @CELL@ $cell @CORNER@ [dict get $setting corner name] \
        @SLEW_LOW@ [dict get $thresholds slew_low] @SLEW_HIGH@ [dict get $thresholds slew_high] \
        @MODELS@ [join [dict get $setting models] \n] @NETLIST@ [dict get $setting netlist] \
        @TEMP@ [dict get $setting corner temp] @VDD@ $vdd \
        @SOURCES@ [join $sources \n] @PORTS@ [join $ports { }] @LOADS@ [join $loads \n] \
        @POINTS@ [join $lines \n]] $text]
}

# Measured values of a finished deck, one dict per point in order; a point that lacks any of its
# measures makes the whole deck fail
proc olpadpath::charlib::read_points {dir points} {
    set log [file join $dir ngspice.log]
    if {![file readable $log]} {
        error "no log in $dir"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set found {}
    foreach {- name value} [regexp -all -inline -line {^(p\d+_[a-z0-9_]+)\s*=\s*(\S+)} [string tolower $text]] {
        if {![olpadpath::is_number $value]} {
            error "measure $name is '$value', not a number (log $log)"
        }
        dict set found $name $value
    }
    set results {}
    set index 0
    foreach point $points {
        incr index
        set values {}
        foreach name [dict keys [dict get $point measures]] {
            set key [string tolower p${index}_$name]
            if {![dict exists $found $key]} {
                error "measure $key is missing (log $log)"
            }
            dict set values $name [dict get $found $key]
        }
        lappend results $values
    }
    return $results
}

# RUNS

# Run groups of points: each group {cell kind points} becomes decks of at most -per points each,
# run through the pool. Returns {results {group index -> list of value dicts} failed {cell reason}}.
# A failed run fails its cell, whose other groups are still run and read.
proc olpadpath::charlib::run_groups {setting label groups} {
    set jobs {}
    set owner {}
    set number 0
    # a round of few points is spread over every worker, a large one in decks of at most per_deck
    set total [tcl::mathop::+ 0 {*}[lmap group $groups {llength [lindex $group 2]}]]
    set per [expr {max(1, min([dict get $setting per_deck], int(ceil(double($total) / [dict get $setting workers]))))}]
    foreach group $groups {
        lassign $group cell kind points
        set facts [dict get $setting facts $cell]
        for {set first 0} {$first < [llength $points]} {incr first $per} {
            set chunk [lrange $points $first [expr {$first + $per - 1}]]
            set dir [file join [dict get $setting work] $cell [format %s_%05d $label $number]]
            olpadpath::pool::prepare $dir [deck $setting $kind $facts $chunk] [dict get $setting spiceinit]
            lappend jobs [dict create name "$cell $label [file tail $dir]" dir $dir outputs {} points $chunk group [llength $owner] cell $cell]
            incr number
        }
        lappend owner $cell
    }
    set message ""
    set begun [clock milliseconds]
    if {[llength $jobs] > 0 && [catch {olpadpath::pool::run $jobs -workers [dict get $setting workers] -label "liberty $label" \
            -cache [dict get $setting cache] -quiet [dict get $setting quiet]} message options]} {
        if {![regexp "^liberty $label: \\d+ of \\d+ runs failed" $message]} {
            return -options $options $message
        }
    }
    set results {}
    set failed {}
    foreach job $jobs {
        set group [dict get $job group]
        if {[catch {read_points [dict get $job dir] [dict get $job points]} values]} {
            dict set failed [dict get $job cell] "$label run [file tail [dict get $job dir]]: $values"
            continue
        }
        dict lappend results $group {*}$values
    }
    if {![dict get $setting quiet]} {
        set count [tcl::mathop::+ 0 {*}[lmap job $jobs {llength [dict get $job points]}]]
        puts [format "liberty: %s: %d points in %d runs, %.1f s" $label $count [llength $jobs] [expr {([clock milliseconds] - $begun) / 1000.0}]]
    }
    return [dict create results $results failed $failed]
}

# POINTS

# Point of a combinational arc at one side state, input transition and load: the input rises at t1
# and falls at t2; delays, transitions, supply charge and settled levels of both edges
proc olpadpath::charlib::arc_point {setting facts arc side slew load} {
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set sense [dict get $side sense]
    set span [span $slew]
    set wait [wait_time $setting $output $facts $slew $load]
    set t1 50e-12
    set t2 [expr {$t1 + $span + $wait}]
    set stop [expr {$t2 + $span + $wait}]
    set waves [dict create $pin [list 0 [list [list $t1 $span 1] [list $t2 $span 0]]]]
    dict for {name value} [dict get $side side] {
        dict set waves $name [list $value {}]
    }
    set first [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
    set second [expr {$first eq "rise" ? "fall" : "rise"}]
    set measures [dict merge \
        [edge_measures $setting d1 s1 $pin rise $output $first] \
        [edge_measures $setting d2 s2 $pin fall $output $second] \
        [dict create q1 "integ i(vvdd) from=$t1 to=$t2" q2 "integ i(vvdd) from=$t2 to=$stop" \
            v1 "find v($output) at=$t2" v2 "find v($output) at=$stop"]]
    return [dict create waves $waves loads [all_loads $facts $load] stop $stop \
        step [step $slew [transition_estimate $setting $facts $output $load]] measures $measures \
        slew $slew load $load edges [list $first $second] t [list $t1 $t2 $stop]]
}

# Delay and transition measures of one input edge and the output edge it causes
proc olpadpath::charlib::edge_measures {setting delayName slewName pin pinEdge output outputEdge} {
    variable thresholds
    set half [level $setting [dict get $thresholds delay]]
    set low [level $setting [dict get $thresholds slew_low]]
    set high [level $setting [dict get $thresholds slew_high]]
    set measures [dict create $delayName "trig v($pin) val=$half $pinEdge=1 targ v($output) val=$half $outputEdge=1"]
    if {$outputEdge eq "rise"} {
        dict set measures $slewName "trig v($output) val=$low rise=1 targ v($output) val=$high rise=1"
    } else {
        dict set measures $slewName "trig v($output) val=$high fall=1 targ v($output) val=$low fall=1"
    }
    return $measures
}

# The same load on every output of a cell
proc olpadpath::charlib::all_loads {facts load} {
    set loads {}
    dict for {name pin} [dict get $facts pins] {
        if {[dict get $pin direction] eq "output"} {
            dict set loads $name $load
        }
    }
    return $loads
}

# Largest time step of a transient: a twentieth of the output's estimated transition, or of the
# input ramp before there is an estimate, from 2 to 20 ps. The input ramp is straight between
# breakpoints, so it needs no step of its own. Against runs at 0.1 ps on 24 points of the
# inverter's grid, a 2 ps step moved a delay or transition by 0.07 ps at most, 5 ps by 0.35 ps and
# 10 ps by 1.3 ps (7.7 %); on a 1 ns output edge 20 ps moved the delay by 0.5 ps.
proc olpadpath::charlib::step {slew {transition ""}} {
    set edge [expr {$transition eq "" ? [span $slew] : $transition}]
    return [expr {max(2e-12, min(20e-12, $edge / 20.0))}]
}

# Largest time step of a constraint or pulse-width run, whose reading is a level at a set time
proc olpadpath::charlib::search_step {} {
    return 10e-12
}

# Output transition estimated from the output's probe runs (before them, 20 ns/pF)
proc olpadpath::charlib::transition_estimate {setting facts output load} {
    set key [list [dict get $facts name] $output]
    set perFarad [expr {[dict exists $setting drive $key] ? [dict get $setting drive $key] : 20e3}]
    return [expr {max(10e-12, $perFarad * $load)}]
}

# Time an output is given to settle after an input ramp ends: a fixed part and a multiple of the
# transition estimated from the output's probe runs (before them, 20 ns/pF)
proc olpadpath::charlib::wait_time {setting output facts slew load} {
    variable window
    return [expr {[dict get $window fixed] + [dict get $window transitions] * [transition_estimate $setting $facts $output $load]}]
}

# The least time a flip-flop's outputs are given after a clock or clear ramp: twice the slowest
# clock or clear delay of the probe runs (before them, 0.6 ns), as the event passes internal stages
proc olpadpath::charlib::flop_least_wait {setting facts} {
    set cell [dict get $facts name]
    if {![dict exists $setting intrinsic $cell]} {
        return 0.6e-9
    }
    return [expr {0.1e-9 + 2 * [dict get $setting intrinsic $cell]}]
}

# The longest settling time of a flip-flop's outputs
proc olpadpath::charlib::flop_wait {setting facts roles slew load} {
    return [tcl::mathfunc::max {*}[lmap output [dict keys [dict get $roles outputs]] {wait_time $setting $output $facts $slew $load}]]
}

# The fastest estimated output transition of a flip-flop
proc olpadpath::charlib::flop_transition {setting facts roles load} {
    return [tcl::mathfunc::min {*}[lmap output [dict keys [dict get $roles outputs]] {transition_estimate $setting $facts $output $load}]]
}

# Levels an output must have settled at, by the sense of its first edge
proc olpadpath::charlib::check_settled {setting what values edges} {
    variable settle_pct
    set vdd [dict get $setting vdd]
    set limit [expr {$vdd * $settle_pct / 100.0}]
    foreach name {v1 v2} edge $edges {
        set want [expr {$edge eq "rise" ? $vdd : 0.0}]
        set got [dict get $values $name]
        if {abs($got - $want) > $limit} {
            error "$what: the output is at [format %.4f $got] V where it should have settled at [format %.2f $want] V; the run's window is too short"
        }
    }
}

# Full-swing time of the edges that only set a state up
proc olpadpath::charlib::quick {} {
    return 20e-12
}

# Point of the clocked arcs of a flip-flop at one clock transition and load: D is 1 at the first
# rising clock edge and 0 at the second, so each output makes one edge of each direction
proc olpadpath::charlib::clock_point {setting facts roles slew load} {
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set span [span $slew]
    set wait [expr {max([flop_wait $setting $facts $roles $slew $load], [flop_least_wait $setting $facts])}]
    set q [quick]
    set rise1 0.4e-9
    set fall [expr {$rise1 + $span + $wait}]
    set dataFall [expr {$fall + $span + 0.1e-9}]
    set rise2 [expr {max($fall + $span + $wait, $dataFall + $q + 0.5e-9)}]
    set stop [expr {$rise2 + $span + $wait}]
    set waves [dict create $clock [list 0 [list [list $rise1 $span 1] [list $fall $span 0] [list $rise2 $span 1]]] \
        $data [list 1 [list [list $dataFall $q 0]]]]
    if {[dict get $roles clear] ne ""} {
        set active [dict get $roles clear_level]
        dict set waves [dict get $roles clear] [list $active [list [list 0.1e-9 $q [expr {1 - $active}]]]]
    }
    set measures [dict create q1 "integ i(vvdd) from=$rise1 to=$fall" q2 "integ i(vvdd) from=$rise2 to=$stop"]
    set edges {}
    dict for {output inverted} [dict get $roles outputs] {
        set first [expr {$inverted ? "fall" : "rise"}]
        set second [expr {$inverted ? "rise" : "fall"}]
        set name [string tolower $output]
        set measures [dict merge $measures \
            [edge_measures $setting d1_$name s1_$name $clock rise $output $first] \
            [edge_measures $setting d2_$name s2_$name $clock "rise" $output $second] \
            [dict create v1_$name "find v($output) at=$fall" v2_$name "find v($output) at=$stop"]]
        dict set edges $output [list $first $second]
    }
    # the second clock edge is the second rise of the clock
    dict for {output inverted} [dict get $roles outputs] {
        set name [string tolower $output]
        dict set measures d2_$name [string map {"rise=1 targ" "rise=2 targ"} [dict get $measures d2_$name]]
    }
    return [dict create waves $waves loads [all_loads $facts $load] stop $stop step [step $slew [flop_transition $setting $facts $roles $load]] measures $measures \
        slew $slew load $load edges $edges t [list $rise1 $fall $rise2 $stop]]
}

# Point of the clear arcs at one clear transition, load and side state of clock and data: the
# flip-flop stores 1, the side inputs take their levels, and the clear pin goes active
proc olpadpath::charlib::clear_point {setting facts roles side slew load} {
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles clear]
    set active [dict get $roles clear_level]
    set span [span $slew]
    set q [quick]
    # the clear passes through internal stages before the outputs move
    set wait [expr {max([flop_wait $setting $facts $roles $slew $load], [flop_least_wait $setting $facts])}]
    # the stored 1 (clock edge at 0.4 ns) and the side levels (by 0.72 ns) settle first
    set start [expr {0.8e-9 + $wait}]
    set stop [expr {$start + $span + $wait}]
    set clockRamps [list [list 0.4e-9 $q 1]]
    if {![dict get $side side $clock]} {
        lappend clockRamps [list 0.6e-9 $q 0]
    }
    set dataRamps [expr {[dict get $side side $data] ? {} : [list [list 0.7e-9 $q 0]]}]
    set waves [dict create $clock [list 0 $clockRamps] $data [list 1 $dataRamps] \
        $clear [list $active [list [list 0.1e-9 $q [expr {1 - $active}]] [list $start $span $active]]]]
    set pinEdge [expr {$active ? "rise" : "fall"}]
    set measures [dict create q1 "integ i(vvdd) from=$start to=$stop"]
    set edges {}
    dict for {output inverted} [dict get $roles outputs] {
        set edge [expr {$inverted ? "rise" : "fall"}]
        set name [string tolower $output]
        set measures [dict merge $measures [edge_measures $setting d1_$name s1_$name $clear $pinEdge $output $edge] \
            [dict create v1_$name "find v($output) at=$start" v2_$name "find v($output) at=$stop"]]
        dict set edges $output [list [expr {$edge eq "rise" ? "fall" : "rise"}] $edge]
    }
    return [dict create waves $waves loads [all_loads $facts $load] stop $stop step [step $slew [flop_transition $setting $facts $roles $load]] measures $measures \
        slew $slew load $load edges $edges t [list $start $stop]]
}

# Point of one constraint at one offset. Setup and recovery offsets are before the clock's
# 50 percent point, hold and removal offsets after it; the constrained pin's 50 percent point is
# set by the offset. A push-out point passes when the output has crossed 50 percent at the
# reference delay plus 10 percent and is settled at the end; a removal point passes when the
# output never reaches 50 percent.
proc olpadpath::charlib::constraint_point {setting facts roles type edge constrained related offset reference load reach} {
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles clear]
    set q [quick]
    set clockSpan [span $related]
    set pinSpan [span $constrained]
    # the state is set up by 0.72 ns, and no offset within the reach moves a ramp ahead of that
    set clockHalf [expr {0.8e-9 + $reach + ($pinSpan + $clockSpan) / 2}]
    set clockStart [expr {$clockHalf - $clockSpan / 2}]
    set before [expr {$clockHalf - $offset - $pinSpan / 2}]
    set after [expr {$clockHalf + $offset - $pinSpan / 2}]
    set prepare [list [list 0.4e-9 $q 1] [list 0.6e-9 $q 0]]
    set waves {}
    if {$clear ne ""} {
        dict set waves $clear [list [dict get $roles clear_level] [list [list 0.1e-9 $q [expr {1 - [dict get $roles clear_level]}]]]]
    }
    switch -- $type/$edge {
        setup/rise {
            dict set waves $data [list 0 [list [list $before $pinSpan 1]]]
            dict set waves $clock [list 0 [list [list $clockStart $clockSpan 1]]]
            set expect rise
        }
        setup/fall {
            dict set waves $data [list 1 [list [list $before $pinSpan 0]]]
            dict set waves $clock [list 0 [concat $prepare [list [list $clockStart $clockSpan 1]]]]
            set expect fall
        }
        hold/rise {
            dict set waves $data [list 1 [list [list 0.7e-9 $q 0] [list $after $pinSpan 1]]]
            dict set waves $clock [list 0 [concat $prepare [list [list $clockStart $clockSpan 1]]]]
            set expect fall
        }
        hold/fall {
            dict set waves $data [list 1 [list [list $after $pinSpan 0]]]
            dict set waves $clock [list 0 [list [list $clockStart $clockSpan 1]]]
            set expect rise
        }
        recovery/rise - removal/rise {
            set at [expr {$type eq "recovery" ? $before : $after}]
            set active [dict get $roles clear_level]
            dict set waves $clear [list $active [list [list $at $pinSpan [expr {1 - $active}]]]]
            dict set waves $data [list 1 {}]
            dict set waves $clock [list 0 [list [list $clockStart $clockSpan 1]]]
            set expect [expr {$type eq "recovery" ? "rise" : "low"}]
        }
        default {
            error "liberty: no constraint '$type' of a $edge edge"
        }
    }
    set output [lindex [dict keys [dict filter [dict get $roles outputs] value 0]] 0]
    set stop [expr {$clockHalf + max($offset, 0.0) + $pinSpan + 1.1 * $reference + 0.3e-9}]
    if {$expect eq "low"} {
        set measures [dict create qmax "max v($output) from=$clockStart to=$stop"]
    } else {
        set measures [dict create vq "find v($output) at=[expr {$clockHalf + 1.1 * $reference}]" vend "find v($output) at=$stop"]
    }
    return [dict create waves $waves loads [all_loads $facts $load] stop $stop step [search_step] \
        measures $measures expect $expect]
}

# Whether a constraint or pulse point passed
proc olpadpath::charlib::passed {setting point values} {
    set half [expr {[dict get $setting vdd] / 2.0}]
    variable settle_pct
    set limit [expr {[dict get $setting vdd] * $settle_pct / 100.0}]
    switch -- [dict get $point expect] {
        rise {
            return [expr {[dict get $values vq] > $half && [dict get $values vend] > [dict get $setting vdd] - $limit}]
        }
        fall {
            return [expr {[dict get $values vq] < $half && [dict get $values vend] < $limit}]
        }
        low {
            return [expr {[dict get $values qmax] < $half}]
        }
        stored_high {
            return [expr {[dict get $values vend] > [dict get $setting vdd] - $limit}]
        }
        stored_low {
            return [expr {[dict get $values vend] < $limit}]
        }
    }
    error "liberty: no pass rule '[dict get $point expect]'"
}

# Point of a minimum pulse width: clock high (rise), clock low (fall) or the clear pin's active
# pulse, each of width between its 50 percent points; it passes when the new value is stored
proc olpadpath::charlib::pulse_point {setting facts roles pin edge slew width load} {
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles clear]
    set q [quick]
    set span [span $slew]
    set start 0.8e-9
    set waves [dict create $data [list 1 {}]]
    if {$clear ne ""} {
        dict set waves $clear [list [dict get $roles clear_level] [list [list 0.1e-9 $q [expr {1 - [dict get $roles clear_level]}]]]]
    }
    if {$pin eq $clock} {
        set from [expr {$edge eq "rise" ? 0 : 1}]
        dict set waves $clock [list $from [list [list $start $span [expr {1 - $from}]] [list [expr {$start + $width}] $span $from]]]
        set expect stored_high
    } else {
        set active [dict get $roles clear_level]
        dict set waves $clock [list 0 [list [list 0.4e-9 $q 1]]]
        dict set waves $clear [list $active [list [list 0.1e-9 $q [expr {1 - $active}]] \
            [list $start $span $active] [list [expr {$start + $width}] $span [expr {1 - $active}]]]]
        set expect stored_low
    }
    set output [lindex [dict keys [dict filter [dict get $roles outputs] value 0]] 0]
    set stop [expr {$start + $width + $span + 0.4e-9}]
    return [dict create waves $waves loads [all_loads $facts $load] stop $stop step [search_step] \
        measures [dict create vend "find v($output) at=$stop"] expect $expect]
}

# Point of the capacitance of one input: the pin rises at t1 and falls at t2, and the charge from
# the pin's source over each ramp is taken. A combinational input switches its output, with no
# load, in the first side state that lets it, so that the charge holds what the output's swing
# couples back, as a driver sees it in a path; a flip-flop's inputs move in a still state, where
# the clock's own inverters switch all the same.
proc olpadpath::charlib::capacitance_point {setting facts pin slew} {
    set span [span $slew]
    set t1 1e-9
    set t2 [expr {$t1 + $span + 1e-9}]
    set stop [expr {$t2 + $span + 1e-9}]
    if {[dict get $facts ff] ne ""} {
        set waves [quiet_state $facts $pin]
    } else {
        set waves [dict create $pin [list 0 {}]]
        set arc [lsearch -inline -index 1 -exact [lmap arc [olpadpath::cellfacts::combinational_arcs $facts] {list $arc [dict get $arc pin]}] $pin]
        dict for {name value} [dict get [lindex [dict get [lindex $arc 0] states] 0] side] {
            dict set waves $name [list $value {}]
        }
    }
    dict set waves $pin [list [lindex [dict get $waves $pin] 0] [list [list $t1 $span 1] [list $t2 $span 0]]]
    set measures [dict create qr "integ i(vin_$pin) from=$t1 to=$t2" qf "integ i(vin_$pin) from=$t2 to=$stop" \
        er "integ i(vvdd) from=$t1 to=$t2" ef "integ i(vvdd) from=$t2 to=$stop"]
    return [dict create waves $waves loads [all_loads $facts 0] stop $stop step [step $slew] measures $measures t [list $t1 $t2 $stop]]
}

# Waveforms of every input that hold a cell still while one pin moves: for a flip-flop, a clear
# pulse at the start and then clock, data and clear held (the pin itself starts low); for a
# combinational cell, side levels under which the pin does not reach an output, where there are any
proc olpadpath::charlib::quiet_state {facts pin} {
    set pins [dict get $facts pins]
    set inputs [dict keys [dict filter $pins script {name p} {expr {[dict get $p direction] eq "input"}}]]
    set waves {}
    if {[dict get $facts ff] ne ""} {
        set roles [olpadpath::cellfacts::flop_roles $facts]
        foreach input $inputs {
            dict set waves $input [list 0 {}]
        }
        set clear [dict get $roles clear]
        if {$clear ne "" && $clear ne $pin} {
            set active [dict get $roles clear_level]
            dict set waves $clear [list $active [list [list 0.1e-9 [quick] [expr {1 - $active}]]]]
        }
        return $waves
    }
    set others [lsearch -all -inline -not -exact $inputs $pin]
    set chosen ""
    foreach side [olpadpath::cellfacts::assignments $others] {
        set still 1
        dict for {output p} $pins {
            if {[dict get $p direction] ne "output"} {
                continue
            }
            set function [dict get $p function]
            if {[olpadpath::cellfacts::evaluate $function [dict merge $side [dict create $pin 0]]]
                    != [olpadpath::cellfacts::evaluate $function [dict merge $side [dict create $pin 1]]]} {
                set still 0
            }
        }
        if {$still} {
            set chosen $side
            break
        }
    }
    if {$chosen eq ""} {
        set chosen [lindex [olpadpath::cellfacts::assignments $others] 0]
    }
    dict set waves $pin [list 0 {}]
    dict for {name value} $chosen {
        dict set waves $name [list $value {}]
    }
    return $waves
}

# Leakage points of a cell, one per input state (and stored state of a flip-flop): the supply
# current averaged over the last nanosecond of a still run
proc olpadpath::charlib::leakage_points {facts} {
    set pins [dict get $facts pins]
    set inputs [dict keys [dict filter $pins script {name p} {expr {[dict get $p direction] eq "input"}}]]
    set points {}
    set q [quick]
    if {[dict get $facts ff] eq ""} {
        foreach state [olpadpath::cellfacts::assignments $inputs] {
            set waves [dict map {name value} $state {list $value {}}]
            lappend points [dict create waves $waves loads [all_loads $facts 0] op 1 measures [dict create i "i(vvdd)"] state $state]
        }
        return $points
    }
    set roles [olpadpath::cellfacts::flop_roles $facts]
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles clear]
    set active [dict get $roles clear_level]
    set output [lindex [dict keys [dict filter [dict get $roles outputs] value 0]] 0]
    foreach stored {0 1} {
        foreach state [olpadpath::cellfacts::assignments [list $clock $data {*}[expr {$clear eq "" ? {} : [list $clear]}]]] {
            if {$clear ne "" && [dict get $state $clear] == $active && $stored} {
                continue
            }
            # store the value with a clock edge, then move clock, data and clear to the state
            set clockRamps [list [list 1e-9 $q 1]]
            if {![dict get $state $clock]} {
                lappend clockRamps [list 2e-9 $q 0]
            }
            set waves [dict create $clock [list 0 $clockRamps] \
                $data [list $stored [expr {[dict get $state $data] == $stored ? {} : [list [list 2.5e-9 $q [dict get $state $data]]]}]]]
            if {$clear ne ""} {
                set ramps [list [list 0.1e-9 $q [expr {1 - $active}]]]
                if {[dict get $state $clear] == $active} {
                    lappend ramps [list 3e-9 $q $active]
                }
                dict set waves $clear [list $active $ramps]
            }
            set measures [dict create v "find v($output) at=5e-9"]
            foreach net [dict get $facts internal] {
                dict set measures n_[string tolower $net] "find v(x1.$net) at=5e-9"
            }
            lappend points [dict create waves $waves loads [all_loads $facts 0] stop 5e-9 step 10e-12 \
                measures $measures state [dict merge $state [dict create $output $stored]] stored $stored output $output]
        }
    }
    return $points
}

# The operating point of a flip-flop's leakage state: the inputs held at the state's levels, and
# every internal net given the level that the transient that stored the state left it at
proc olpadpath::charlib::leakage_op_point {facts point values} {
    set waves [dict map {name wave} [dict get $point waves] {
        lassign $wave level ramps
        if {[llength $ramps] > 0} {
            set level [lindex $ramps end 2]
        }
        list $level {}
    }]
    set nodesets {}
    foreach net [dict get $facts internal] {
        dict set nodesets x1.$net [dict get $values n_[string tolower $net]]
    }
    return [dict merge $point [dict create waves $waves op 1 measures [dict create i "i(vvdd)"] nodesets $nodesets]]
}

# FIGURES OF POINTS

# Table values of one arc point: {OUTPUT {cell_rise v rise_transition v cell_fall v fall_transition v
# rise_energy v fall_energy v}}, in seconds and joules. Energies are the supply's less the load's
# C V^2 where the supply charges it; leakage comes off later.
proc olpadpath::charlib::arc_values {setting kind point values} {
    set vdd [dict get $setting vdd]
    set load [dict get $point load]
    set cell [lindex [dict get $point key] 0 0]
    set leak [expr {[dict exists $setting leak $cell] ? [dict get $setting leak $cell] : 0.0}]
    set times [dict get $point t]
    set result {}
    switch -- $kind {
        arc {
            lassign [dict get $point edges] first second
            set output [dict get $point output]
            check_settled $setting "arc point" $values [list $first $second]
            lassign $times t1 t2 stop
            foreach edge [list $first $second] d {d1 d2} s {s1 s2} q {q1 q2} window [list [expr {$t2 - $t1}] [expr {$stop - $t2}]] {
                dict set result $output cell_$edge [dict get $values $d]
                dict set result $output ${edge}_transition [dict get $values $s]
                dict set result $output ${edge}_energy [expr {[energy $vdd [dict get $values $q] [expr {$edge eq "rise" ? $load : 0}]] - $leak * $window}]
            }
        }
        clock {
            set charged {q1 0 q2 0}
            dict for {output edges} [dict get $point edges] {
                set name [string tolower $output]
                foreach n {1 2} edge $edges {
                    dict set result $output cell_$edge [dict get $values d${n}_$name]
                    dict set result $output ${edge}_transition [dict get $values s${n}_$name]
                    if {$edge eq "rise"} {
                        dict incr charged q$n
                    }
                }
                foreach n {1 2} want $edges {
                    set got [dict get $values v${n}_$name]
                    if {abs($got - ($want eq "rise" ? $vdd : 0)) > $vdd * $olpadpath::charlib::settle_pct / 100.0} {
                        error "clock point: $output is at [format %.4f $got] V after its $want; the run's window is too short"
                    }
                }
            }
            # the event energy of each clock edge, with both outputs switching
            lassign $times rise1 fall rise2 stop
            dict set result "" event_energy [list \
                [expr {[energy $vdd [dict get $values q1] [expr {[dict get $charged q1] * $load}]] - $leak * ($fall - $rise1)}] \
                [expr {[energy $vdd [dict get $values q2] [expr {[dict get $charged q2] * $load}]] - $leak * ($stop - $rise2)}]]
        }
        clear {
            set charged 0
            dict for {output edges} [dict get $point edges] {
                set name [string tolower $output]
                lassign $edges before edge
                dict set result $output cell_$edge [dict get $values d1_$name]
                dict set result $output ${edge}_transition [dict get $values s1_$name]
                if {$edge eq "rise"} {
                    incr charged
                }
                foreach n {1 2} want [list $before $edge] {
                    set got [dict get $values v${n}_$name]
                    if {abs($got - ($want eq "rise" ? $vdd : 0)) > $vdd * $olpadpath::charlib::settle_pct / 100.0} {
                        error "clear point: $output is at [format %.4f $got] V where it should be settled [expr {$n == 1 ? {before} : {after}}] the clear; the run's window is too short or the state was not stored"
                    }
                }
            }
            lassign $times start stop
            dict set result "" event_energy [list [expr {[energy $vdd [dict get $values q1] [expr {$charged * $load}]] - $leak * ($stop - $start)}]]
        }
    }
    return $result
}

# Energy drawn from the supply (its charge times the supply) less C V^2 of the loads it charged
proc olpadpath::charlib::energy {vdd charge charged} {
    return [expr {-$vdd * $charge - $charged * $vdd * $vdd}]
}

# GRIDS

# Index of a geometric axis of a count of points from low to high, rounded to 4 digits
proc olpadpath::charlib::geometric {low high count} {
    if {$low <= 0 || $high <= $low || $count < 2} {
        error "liberty: no axis of $count points from $low to $high"
    }
    set axis {}
    for {set i 0} {$i < $count} {incr i} {
        lappend axis [round4 [expr {$low * pow($high / $low, double($i) / ($count - 1))}]]
    }
    return $axis
}

proc olpadpath::charlib::round4 {value} {
    return [format %.4g $value]
}

# Mid-points of an axis, one per interval
proc olpadpath::charlib::midpoints {axis} {
    set mids {}
    foreach a [lrange $axis 0 end-1] b [lrange $axis 1 end] {
        lappend mids [round4 [expr {($a + $b) / 2.0}]]
    }
    return $mids
}

# Bilinear interpolation at the centre of a grid cell: the mean of its four corners
proc olpadpath::charlib::centre_estimate {corners} {
    return [expr {([lindex $corners 0] + [lindex $corners 1] + [lindex $corners 2] + [lindex $corners 3]) / 4.0}]
}

# Error of an interpolated value against a direct one: {ratio excess}, the excess over the larger
# of 5 percent and 2 ps (at most 0 when within)
proc olpadpath::charlib::between_error {estimate direct} {
    set diff [expr {abs($estimate - $direct)}]
    set allowed [expr {max(0.05 * abs($direct), 2e-12)}]
    set pct [expr {abs($direct) > 0 ? 100.0 * $diff / abs($direct) : 0.0}]
    return [list $pct [expr {$diff - $allowed}] [expr {$diff * 1e12}]]
}

# FLOW

# Arc jobs of a cell: combinational arcs with their side states, or a flip-flop's clocked and
# clear arcs. {id kind pin outputs states}, each state a dict {side {...} sense S}.
proc olpadpath::charlib::arc_jobs {facts} {
    set cell [dict get $facts name]
    set jobs {}
    if {[dict get $facts ff] eq ""} {
        foreach arc [olpadpath::cellfacts::combinational_arcs $facts] {
            lappend jobs [dict create id "$cell [dict get $arc pin] [dict get $arc output]" kind arc pin [dict get $arc pin] \
                outputs [list [dict get $arc output]] states [dict get $arc states]]
        }
        return $jobs
    }
    set roles [olpadpath::cellfacts::flop_roles $facts]
    set outputs [dict keys [dict get $roles outputs]]
    lappend jobs [dict create id "$cell [dict get $roles clock]" kind clock pin [dict get $roles clock] outputs $outputs \
        states [list [dict create side {} sense non_unate]]]
    if {[dict get $roles clear] ne ""} {
        set states {}
        foreach side [olpadpath::cellfacts::assignments [list [dict get $roles clock] [dict get $roles data]]] {
            lappend states [dict create side $side sense [expr {[dict get $roles clear_level] ? "negative_unate" : "positive_unate"}]]
        }
        lappend jobs [dict create id "$cell [dict get $roles clear]" kind clear pin [dict get $roles clear] outputs $outputs states $states]
    }
    return $jobs
}

# The point of an arc job at one state, transition and load
proc olpadpath::charlib::job_point {setting job state slew load} {
    set facts [dict get $setting facts [lindex [dict get $job id] 0]]
    switch -- [dict get $job kind] {
        arc {
            set arc [dict create pin [dict get $job pin] output [lindex [dict get $job outputs] 0]]
            set point [arc_point $setting $facts $arc $state $slew $load]
            dict set point output [lindex [dict get $job outputs] 0]
            return $point
        }
        clock {
            return [clock_point $setting $facts [olpadpath::cellfacts::flop_roles $facts] $slew $load]
        }
        clear {
            return [clear_point $setting $facts [olpadpath::cellfacts::flop_roles $facts] $state $slew $load]
        }
    }
}

# Measure arc jobs at a list of {job stateIndex slew load} into the memo; returns cells that failed
proc olpadpath::charlib::measure_points {setting label wanted memoVar} {
    upvar 1 $memoVar memo
    set byCell {}
    set keys {}
    foreach item $wanted {
        lassign $item job index slew load
        set key [list [dict get $job id] $index $slew $load]
        if {[dict exists $memo $key] || $key in $keys} {
            continue
        }
        lappend keys $key
        set cell [lindex [dict get $job id] 0]
        set point [job_point $setting $job [lindex [dict get $job states] $index] $slew $load]
        dict set point key $key
        dict set point kind [dict get $job kind]
        dict lappend byCell "$cell [dict get $job kind]" $point
    }
    set groups {}
    dict for {cellKind points} $byCell {
        lassign $cellKind cell kind
        lappend groups [list $cell [expr {$kind eq "arc" ? "combinational" : $kind}] $points]
    }
    set outcome [run_groups $setting $label $groups]
    set failed [dict get $outcome failed]
    set results [dict get $outcome results]
    set index 0
    foreach group $groups {
        lassign $group cell kind points
        if {[dict exists $failed $cell]} {
            incr index
            continue
        }
        foreach point $points values [dict get $results $index] {
            if {[catch {arc_values $setting [dict get $point kind] $point $values} figures]} {
                dict set failed $cell "$label: [lindex [dict get $point key] 0] at [lindex [dict get $point key] 2] s, [lindex [dict get $point key] 3] F: $figures"
                break
            }
            dict set memo [dict get $point key] $figures
        }
        incr index
    }
    return $failed
}

# Slew of the ramp that pin capacitance is taken with
proc olpadpath::charlib::capacitance_slew {} {
    return 100e-12
}

# Characterise cells at one corner. The setting holds facts {CELL facts}, the supply, models and
# run options, and max_transition (s). Returns {cells {CELL figures} failed {CELL reason} lmin smin}.
proc olpadpath::charlib::characterise {setting} {
    set vdd [dict get $setting vdd]
    set failed {}
    set figures {}
    set cells [dict keys [dict get $setting facts]]
    set say [expr {[dict get $setting quiet] ? "list" : "puts"}]

    # Pin capacitance and the pin's own supply energy, in a still state
    set groups {}
    foreach cell $cells {
        set facts [dict get $setting facts $cell]
        set points {}
        dict for {pin info} [dict get $facts pins] {
            if {[dict get $info direction] eq "input"} {
                set point [capacitance_point $setting $facts $pin [capacitance_slew]]
                dict set point pin $pin
                lappend points $point
            }
        }
        lappend groups [list $cell capacitance $points]
    }
    set outcome [run_groups $setting capacitance $groups]
    set failed [dict merge $failed [dict get $outcome failed]]
    set index 0
    foreach group $groups {
        lassign $group cell kind points
        if {![dict exists $failed $cell]} {
            foreach point $points values [dict get $outcome results $index] {
                set pin [dict get $point pin]
                set rise [expr {-[dict get $values qr] / $vdd}]
                set fall [expr {[dict get $values qf] / $vdd}]
                if {$rise <= 0 || $fall <= 0} {
                    dict set failed $cell "capacitance of $pin is not positive (rise [format %.3g $rise] F, fall [format %.3g $fall] F)"
                    break
                }
                lassign [dict get $point t] t1 t2 stop
                dict set figures $cell pins $pin [dict create rise_capacitance $rise fall_capacitance $fall \
                    rise_energy [expr {-$vdd * [dict get $values er]}] fall_energy [expr {-$vdd * [dict get $values ef]}] \
                    windows [list [expr {$t2 - $t1}] [expr {$stop - $t2}]]]
            }
        }
        incr index
    }
    set capacitances {}
    dict for {cell info} $figures {
        dict for {pin pinInfo} [dict get $info pins] {
            lappend capacitances [dict get $pinInfo rise_capacitance] [dict get $pinInfo fall_capacitance]
        }
    }
    if {[llength $capacitances] == 0} {
        error "liberty: no cell has a measured pin capacitance:\n[join [lmap {c r} $failed {string cat "  $c: " $r}] \n]"
    }
    set lmin [round4 [tcl::mathfunc::min {*}$capacitances]]
    $say "liberty: smallest load (least pin capacitance) [format %.4g [expr {$lmin * 1e15}]] fF"

    # Leakage in every input state
    # a flip-flop's states are stored by a transient, whose internal levels then hold the
    # operating point; a combinational cell's states are operating points alone
    set groups {}
    foreach cell $cells {
        if {![dict exists $failed $cell] && [dict get $setting facts $cell ff] ne ""} {
            lappend groups [list $cell state [leakage_points [dict get $setting facts $cell]]]
        }
    }
    set outcome [run_groups $setting state $groups]
    set failed [dict merge $failed [dict get $outcome failed]]
    set opPoints {}
    set index 0
    foreach group $groups {
        lassign $group cell kind points
        if {![dict exists $failed $cell]} {
            foreach point $points values [dict get $outcome results $index] {
                set want [expr {[dict get $point stored] ? $vdd : 0.0}]
                if {abs([dict get $values v] - $want) > 0.1 * $vdd} {
                    dict set failed $cell "leakage state [olpadpath::cellfacts::when_text [dict get $point state]]: [dict get $point output] is at [format %.3f [dict get $values v]] V, so the state was not stored"
                    break
                }
                set op [leakage_op_point [dict get $setting facts $cell] $point $values]
                dict lappend opPoints $cell $op
                # the cleared state with every input low is the hint of the cell's later runs
                if {[lsearch -exact [dict values [dict get $point state]] 1] < 0} {
                    dict set setting nodesets $cell [dict get $op nodesets]
                }
            }
        }
        incr index
    }
    set groups {}
    foreach cell $cells {
        if {[dict exists $failed $cell]} {
            continue
        }
        if {[dict get $setting facts $cell ff] eq ""} {
            lappend groups [list $cell leakage [leakage_points [dict get $setting facts $cell]]]
        } else {
            foreach point [dict get $opPoints $cell] {
                lappend groups [list $cell leakage [list $point]]
            }
        }
    }
    set outcome [run_groups $setting leakage $groups]
    set failed [dict merge $failed [dict get $outcome failed]]
    set index 0
    set leakages {}
    foreach group $groups {
        lassign $group cell kind points
        if {![dict exists $failed $cell]} {
            foreach point $points values [dict get $outcome results $index] {
                set power [expr {-$vdd * [dict get $values i]}]
                if {$power <= 0} {
                    dict set failed $cell "leakage in state [olpadpath::cellfacts::when_text [dict get $point state]] is not positive ([format %.3g $power] W)"
                    break
                }
                dict lappend leakages $cell [dict create state [dict get $point state] power $power]
            }
        }
        incr index
    }
    dict for {cell states} $leakages {
        if {$cell ni [dict keys $failed]} {
            dict set figures $cell leakage $states
            dict set setting leak $cell [expr {[tcl::mathop::+ {*}[lmap state $states {dict get $state power}]] / [llength $states]}]
        }
    }

    # Probes: the fastest transition at the smallest load, and each output's max_capacitance,
    # the load whose worst transition at the smallest input transition is max_transition
    set jobs {}
    foreach cell $cells {
        if {![dict exists $failed $cell]} {
            foreach job [arc_jobs [dict get $setting facts $cell]] {
                lappend jobs $job
            }
        }
    }
    set memo {}
    set probe 50e-15
    set fast 1e-12
    set wanted {}
    foreach job $jobs {
        foreach state [dict get $job states] index [range [llength [dict get $job states]]] {
            lappend wanted [list $job $index $fast $lmin] [list $job $index $fast $probe]
        }
    }
    set failed [dict merge $failed [measure_points $setting probe $wanted memo]]
    set transitions [worst_transitions $jobs $memo $fast [list $lmin $probe] $failed]
    set fastest {}
    dict for {key byLoad} $transitions {
        lappend fastest [dict get $byLoad $lmin least]
    }
    if {[llength $fastest] == 0} {
        error "liberty: no cell has a measured output transition:\n[join [lmap {c r} $failed {string cat "  $c: " $r}] \n]"
    }
    set smin [round4 [tcl::mathfunc::min {*}$fastest]]
    check_transition_span $setting $smin
    dict for {cell delay} [flop_delays $jobs $memo $fast $lmin $failed] {
        dict set setting intrinsic $cell $delay
    }
    set tmax [dict get $setting max_transition]
    $say "liberty: smallest transition (fastest output at the smallest load) [format %.4g [expr {$smin * 1e12}]] ps"

    # secant on each output's worst transition against load, at the smallest input transition
    set known {}
    dict for {key byLoad} $transitions {
        set low [dict get $byLoad $lmin worst]
        set high [dict get $byLoad $probe worst]
        dict set known $key [list [list $lmin $low] [list $probe $high]]
        dict set setting drive $key [expr {($high - $low) / ($probe - $lmin)}]
    }
    set limits {}
    for {set round 1} {$round <= 5} {incr round} {
        set guesses {}
        dict for {key pairs} $known {
            if {[lindex $key 0] in [dict keys $failed]} {
                continue
            }
            lassign [lindex $pairs end-1] l1 t1
            lassign [lindex $pairs end] l2 t2
            if {($t2 - $t1) / ($l2 - $l1) <= 0} {
                dict set failed [lindex $key 0] "output [lindex $key 1]: the transition does not grow with load ([format %.3g $t1] s at [format %.3g $l1] F, [format %.3g $t2] s at [format %.3g $l2] F)"
                continue
            }
            set guess [round4 [expr {$l2 + ($tmax - $t2) * ($l2 - $l1) / ($t2 - $t1)}]]
            if {$guess <= $lmin} {
                dict set failed [lindex $key 0] "output [lindex $key 1] reaches max_transition below the smallest load"
                continue
            }
            if {abs($t2 - $tmax) <= 0.01 * $tmax} {
                dict set limits $key [floor3 $l2]
                continue
            }
            dict set guesses $key $guess
        }
        if {[dict size $guesses] == 0} {
            break
        }
        set wanted {}
        foreach job $jobs {
            set cell [lindex [dict get $job id] 0]
            foreach output [dict get $job outputs] {
                if {[dict exists $guesses [list $cell $output]]} {
                    foreach index [range [llength [dict get $job states]]] {
                        lappend wanted [list $job $index $smin [dict get $guesses [list $cell $output]]]
                    }
                }
            }
        }
        set failed [dict merge $failed [measure_points $setting max_capacitance $wanted memo]]
        dict for {key guess} $guesses {
            if {[lindex $key 0] in [dict keys $failed]} {
                continue
            }
            set worst [dict get [worst_transitions $jobs $memo $smin [list $guess] $failed] $key $guess worst]
            dict lappend known $key [list $guess $worst]
        }
    }
    dict for {key pairs} $known {
        if {![dict exists $limits $key] && [lindex $key 0] ni [dict keys $failed]} {
            dict set failed [lindex $key 0] "output [lindex $key 1]: max_capacitance not found in 5 rounds ([join [lmap p $pairs {format %.3g/%.3g {*}$p}] {, }] F/s)"
        }
    }
    dict for {key limit} $limits {
        dict set figures [lindex $key 0] max_capacitance [lindex $key 1] $limit
        $say [format "liberty: %s %s max_capacitance %.4g pF" {*}$key [expr {$limit * 1e12}]]
    }
    dict set setting lmin $lmin
    dict set setting smin $smin

    # Tables, each grid refined until bilinear interpolation holds between its points
    set gridResult [refine_grids $setting $jobs $figures $failed memo]
    lassign $gridResult figures failed

    # Constraints and pulse widths of the flip-flops
    lassign [constraints $setting $figures $failed memo] figures failed
    return [dict create cells $figures failed $failed lmin $lmin smin $smin memo $memo setting $setting]
}

# Every transition index runs from the fastest output transition up to max_transition. The floor
# of -max_transition keeps this about a decade wide at typ_1p20V_25C (10 ps fastest), but a slow
# corner can still bring the fastest transition up to max_transition.
proc olpadpath::charlib::check_transition_span {setting smin} {
    set tmax [dict get $setting max_transition]
    if {$tmax > $smin} {
        return
    }
    error [format "liberty: -max_transition %.4g ps is not above the fastest output transition of the cells, %.4g ps at %s, where every transition index starts; give -max_transition of at least %.4g ns, ten times that transition, so that the index spans a decade" \
        [expr {$tmax * 1e12}] [expr {$smin * 1e12}] [dict get $setting corner name] [expr {10 * $smin * 1e9}]]
}

proc olpadpath::charlib::range {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values $i
    }
    return $values
}

# The slowest clock or clear delay of each flip-flop at one input transition and load
proc olpadpath::charlib::flop_delays {jobs memo slew load failed} {
    set result {}
    foreach job $jobs {
        set cell [lindex [dict get $job id] 0]
        if {[dict get $job kind] ni {clock clear} || $cell in [dict keys $failed]} {
            continue
        }
        foreach index [range [llength [dict get $job states]]] {
            set key [list [dict get $job id] $index $slew $load]
            if {![dict exists $memo $key]} {
                continue
            }
            dict for {output values} [dict get $memo $key] {
                dict for {table value} $values {
                    if {[string match cell_* $table] && (![dict exists $result $cell] || $value > [dict get $result $cell])} {
                        dict set result $cell $value
                    }
                }
            }
        }
    }
    return $result
}

# Three significant digits, rounded down
proc olpadpath::charlib::floor3 {value} {
    set exponent [expr {int(floor(log10($value))) - 2}]
    set unit [expr {pow(10, $exponent)}]
    return [format %.3g [expr {floor($value / $unit + 1e-9) * $unit}]]
}

# Worst and least output transition of each {cell output} at one input transition and each load,
# over every arc job, state and edge that reaches the output
proc olpadpath::charlib::worst_transitions {jobs memo slew loads failed} {
    set result {}
    foreach job $jobs {
        set cell [lindex [dict get $job id] 0]
        if {$cell in [dict keys $failed]} {
            continue
        }
        foreach index [range [llength [dict get $job states]]] {
            foreach load $loads {
                set key [list [dict get $job id] $index $slew $load]
                if {![dict exists $memo $key]} {
                    continue
                }
                dict for {output values} [dict get $memo $key] {
                    if {$output eq ""} {
                        continue
                    }
                    foreach name {rise_transition fall_transition} {
                        if {![dict exists $values $name]} {
                            continue
                        }
                        set value [dict get $values $name]
                        set entry [list $cell $output]
                        if {![dict exists $result $entry $load]} {
                            dict set result $entry $load [dict create worst $value least $value]
                        } else {
                            dict set result $entry $load worst [expr {max($value, [dict get $result $entry $load worst])}]
                            dict set result $entry $load least [expr {min($value, [dict get $result $entry $load least])}]
                        }
                    }
                }
            }
        }
    }
    return $result
}

# Grid points per axis a refinement starts from, and the count an axis may not pass
variable olpadpath::charlib::grid {start 5 most 12}

# Refine the index grid of every arc job: each grid and the centres of its cells are run, and an
# interval whose centre misses (5 percent or 2 ps) on any delay or transition table of any state
# is halved on both axes, until every centre holds or an axis would pass its count
proc olpadpath::charlib::refine_grids {setting jobs figures failed memoVar} {
    upvar 1 $memoVar memo
    variable grid
    set say [expr {[dict get $setting quiet] ? "list" : "puts"}]
    set tmax [dict get $setting max_transition]
    set axes {}
    foreach job $jobs {
        set cell [lindex [dict get $job id] 0]
        if {$cell in [dict keys $failed]} {
            continue
        }
        set top [tcl::mathfunc::max {*}[lmap output [dict get $job outputs] {dict get $figures $cell max_capacitance $output}]]
        dict set axes [dict get $job id] [list [geometric [dict get $setting smin] $tmax [dict get $grid start]] \
            [geometric [dict get $setting lmin] $top [dict get $grid start]]]
    }
    lassign [cluster_states $setting $jobs $axes $failed memo] jobs axes failed
    set done {}
    for {set round 1} {1} {incr round} {
        set wanted {}
        foreach job $jobs {
            set id [dict get $job id]
            if {![dict exists $axes $id] || [dict exists $done $id] || [lindex $id 0] in [dict keys $failed]} {
                continue
            }
            lassign [dict get $axes $id] slews loads
            foreach index [range [llength [dict get $job states]]] {
                foreach {axisSlews axisLoads} [list $slews $loads [midpoints $slews] [midpoints $loads]] {
                    foreach slew $axisSlews {
                        foreach load $axisLoads {
                            lappend wanted [list $job $index $slew $load]
                        }
                    }
                }
            }
        }
        if {[llength $wanted] == 0} {
            break
        }
        set failed [dict merge $failed [measure_points $setting "grid$round" $wanted memo]]
        foreach job $jobs {
            set id [dict get $job id]
            set cell [lindex $id 0]
            if {![dict exists $axes $id] || [dict exists $done $id] || $cell in [dict keys $failed]} {
                continue
            }
            lassign [dict get $axes $id] slews loads
            set check [between_check $job $slews $loads $memo]
            set splitSlews [dict get $check slews]
            set splitLoads [dict get $check loads]
            if {[llength $splitSlews] == 0 && [llength $splitLoads] == 0} {
                dict set done $id [dict create slews $slews loads $loads worst [dict get $check worst]]
                $say [format "liberty: %s grid %dx%d, worst between points %s" $id [llength $slews] [llength $loads] [describe_error [dict get $check worst]]]
                continue
            }
            set newSlews [split_axis $slews $splitSlews]
            set newLoads [split_axis $loads $splitLoads]
            if {[llength $newSlews] > [dict get $grid most] || [llength $newLoads] > [dict get $grid most]} {
                dict set failed $cell "arc $id: between grid points [describe_error [dict get $check worst]] on a [llength $slews]x[llength $loads] grid, which may not grow past [dict get $grid most] points an axis"
                continue
            }
            dict set axes $id [list $newSlews $newLoads]
        }
    }
    foreach job $jobs {
        set id [dict get $job id]
        set cell [lindex $id 0]
        if {$cell in [dict keys $failed] || ![dict exists $done $id]} {
            continue
        }
        dict set figures $cell arcs $id [dict merge $job [dict get $done $id]]
    }
    return [list $figures $failed]
}

# Side states of one sense are first run at the four corners and the centre of the first grid.
# States within 5 percent of a slower one on every delay and transition there join its cluster,
# and a cluster goes on as its slowest state under the 'when' of the levels its states share, if
# no other state has those levels; a cluster of every state needs no 'when'. Clustered jobs take a
# new id, so that no screening run stands in for a grid point.
proc olpadpath::charlib::cluster_states {setting jobs axes failed memoVar} {
    upvar 1 $memoVar memo
    set say [expr {[dict get $setting quiet] ? "list" : "puts"}]
    set wanted {}
    set screened {}
    foreach job $jobs {
        set id [dict get $job id]
        set states [dict get $job states]
        set senses [lsort -unique [lmap state $states {dict get $state sense}]]
        if {![dict exists $axes $id] || [llength $states] < 2 || [llength $senses] > 1 || [lindex $id 0] in [dict keys $failed]} {
            continue
        }
        lassign [dict get $axes $id] slews loads
        set probe [dict replace $job id [list {*}$id screen]]
        set points [list [list [lindex $slews 0] [lindex $loads 0]] [list [lindex $slews 0] [lindex $loads end]] \
            [list [lindex $slews end] [lindex $loads 0]] [list [lindex $slews end] [lindex $loads end]] \
            [list [lindex [midpoints $slews] 1] [lindex [midpoints $loads] 1]]]
        foreach index [range [llength $states]] {
            foreach point $points {
                lappend wanted [list $probe $index {*}$point]
            }
        }
        dict set screened $id [list [dict get $probe id] $points]
    }
    if {[llength $wanted] == 0} {
        return [list $jobs $axes $failed]
    }
    set failed [dict merge $failed [measure_points $setting screen $wanted memo]]
    set result {}
    foreach job $jobs {
        set id [dict get $job id]
        if {![dict exists $screened $id] || [lindex $id 0] in [dict keys $failed]} {
            lappend result $job
            continue
        }
        lassign [dict get $screened $id] probeId points
        set states [dict get $job states]
        set values [lmap index [range [llength $states]] {
            lmap point $points {dict get $memo [list $probeId $index {*}$point]}
        }]
        set totals [lmap runs $values {
            set total 0.0
            foreach run $runs {
                dict for {output tables} $run {
                    dict for {table value} $tables {
                        if {[string match cell_* $table]} {
                            set total [expr {$total + $value}]
                        }
                    }
                }
            }
            set total
        }]
        set order [lsort -real -decreasing -indices $totals]
        set clusters {}
        foreach index $order {
            set placed 0
            foreach n [range [llength $clusters]] {
                set head [lindex $clusters $n 0]
                if {[state_spread [lindex $values $head] [lindex $values $index]] <= $olpadpath::libwrite::state_spread_pct} {
                    lset clusters $n [concat [lindex $clusters $n] $index]
                    set placed 1
                    break
                }
            }
            if {!$placed} {
                lappend clusters [list $index]
            }
        }
        if {[llength $clusters] == [llength $states]} {
            lappend result $job
            continue
        }
        set kept {}
        foreach cluster $clusters {
            set shared [dict get [lindex $states [lindex $cluster 0]] side]
            foreach index [lrange $cluster 1 end] {
                set shared [dict filter $shared script {name value} {expr {[dict get [lindex $states $index] side $name] == $value}}]
            }
            set covered [lmap index [range [llength $states]] {
                set side [dict get [lindex $states $index] side]
                expr {[dict size [dict filter $shared script {name value} {expr {[dict get $side $name] != $value}}]] == 0 ? $index : [continue]}
            }]
            if {[lsort -integer $covered] ne [lsort -integer $cluster]} {
                # the shared levels name other states too, so each state keeps its own table
                foreach index $cluster {
                    lappend kept [lindex $states $index]
                }
                continue
            }
            lappend kept [dict merge [lindex $states [lindex $cluster 0]] [dict create when [olpadpath::cellfacts::when_text $shared] \
                members [llength $cluster]]]
        }
        set newId [list {*}$id clustered]
        $say [format "liberty: %s: %d side states in %d tables" $id [llength $states] [llength $kept]]
        dict set axes $newId [dict get $axes $id]
        lappend result [dict replace $job id $newId states $kept]
    }
    return [list $result $axes $failed]
}

# Largest relative difference of any delay or transition between the screening runs of two states
proc olpadpath::charlib::state_spread {first second} {
    set spread 0.0
    foreach a $first b $second {
        dict for {output tables} $a {
            dict for {table value} $tables {
                if {![string match cell_* $table] && ![string match *_transition $table]} {
                    continue
                }
                set other [dict get $b $output $table]
                set least [expr {min($value, $other)}]
                if {$least > 0} {
                    set spread [expr {max($spread, 100.0 * abs($value - $other) / $least)}]
                }
            }
        }
    }
    return $spread
}

proc olpadpath::charlib::describe_error {worst} {
    if {$worst eq ""} {
        return "none"
    }
    dict with worst {
        set where [expr {$state eq "" ? "" : " in state $state"}]
        return [format "%.2f %% (%.2f ps) on %s %s%s at %.4g ps, %.4g fF" $pct $ps $output $table $where \
            [expr {$slew * 1e12}] [expr {$load * 1e15}]]
    }
}

# Side levels of a state, or the 'when' of a cluster of states; "" for a state with no side inputs
proc olpadpath::charlib::state_label {state} {
    if {[dict exists $state when]} {
        return [dict get $state when]
    }
    return [olpadpath::cellfacts::when_text [dict get $state side]]
}

# Centres of every grid cell against bilinear interpolation of their corners, over every state,
# output and delay or transition table: the intervals to halve and the worst error
proc olpadpath::charlib::between_check {job slews loads memo} {
    set id [dict get $job id]
    set splitSlews {}
    set splitLoads {}
    set worst ""
    set midSlews [midpoints $slews]
    set midLoads [midpoints $loads]
    foreach index [range [llength [dict get $job states]]] {
        for {set i 0} {$i < [llength $midSlews]} {incr i} {
            for {set j 0} {$j < [llength $midLoads]} {incr j} {
                set centre [dict get $memo [list $id $index [lindex $midSlews $i] [lindex $midLoads $j]]]
                set corners {}
                foreach a [list $i [expr {$i + 1}]] {
                    foreach b [list $j [expr {$j + 1}]] {
                        lappend corners [dict get $memo [list $id $index [lindex $slews $a] [lindex $loads $b]]]
                    }
                }
                dict for {output values} $centre {
                    if {$output eq ""} {
                        continue
                    }
                    dict for {table direct} $values {
                        if {![string match {cell_*} $table] && ![string match {*_transition} $table]} {
                            continue
                        }
                        set estimate [centre_estimate [lmap corner $corners {dict get $corner $output $table}]]
                        lassign [between_error $estimate $direct] pct excess ps
                        if {$excess > 0} {
                            # halve the axis whose curvature makes most of the miss, or both
                            set alongSlews [curvature_error $slews $i [lmap b [list $j [expr {$j + 1}]] {
                                lmap a [range [llength $slews]] {dict get $memo [list $id $index [lindex $slews $a] [lindex $loads $b]] $output $table}
                            }]]
                            set alongLoads [curvature_error $loads $j [lmap a [list $i [expr {$i + 1}]] {
                                lmap b [range [llength $loads]] {dict get $memo [list $id $index [lindex $slews $a] [lindex $loads $b]] $output $table}
                            }]]
                            set sum [expr {$alongSlews + $alongLoads}]
                            if {($sum <= 0 || $alongSlews >= 0.25 * $sum) && $i ni $splitSlews} {
                                lappend splitSlews $i
                            }
                            if {($sum <= 0 || $alongLoads >= 0.25 * $sum) && $j ni $splitLoads} {
                                lappend splitLoads $j
                            }
                        }
                        if {$worst eq "" || $excess > [dict get $worst excess]} {
                            set worst [dict create pct $pct ps $ps excess $excess output $output table $table \
                                state [state_label [lindex [dict get $job states] $index]] slew [lindex $midSlews $i] load [lindex $midLoads $j]]
                        }
                    }
                }
            }
        }
    }
    return [dict create slews $splitSlews loads $splitLoads worst $worst]
}

# Error of a straight line over interval i of an axis at its mid-point, from the parabola through
# the interval's ends and the nearest grid point beside them; the largest over several lines of
# values along the axis. An axis of two points gives 0.
proc olpadpath::charlib::curvature_error {axis i lines} {
    if {[llength $axis] < 3} {
        return 0.0
    }
    set third [expr {$i + 2 < [llength $axis] ? $i + 2 : $i - 1}]
    set xs [list [lindex $axis $i] [lindex $axis [expr {$i + 1}]] [lindex $axis $third]]
    set middle [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
    set largest 0.0
    foreach line $lines {
        set ys [list [lindex $line $i] [lindex $line [expr {$i + 1}]] [lindex $line $third]]
        set parabola 0.0
        foreach k {0 1 2} {
            set term [lindex $ys $k]
            foreach m {0 1 2} {
                if {$m != $k} {
                    set term [expr {$term * ($middle - [lindex $xs $m]) / ([lindex $xs $k] - [lindex $xs $m])}]
                }
            }
            set parabola [expr {$parabola + $term}]
        }
        set largest [expr {max($largest, abs($parabola - ([lindex $ys 0] + [lindex $ys 1]) / 2.0))}]
    }
    return $largest
}

# An axis with the mid-points of the given intervals added
proc olpadpath::charlib::split_axis {axis intervals} {
    set mids [midpoints $axis]
    set result {}
    for {set i 0} {$i < [llength $axis]} {incr i} {
        lappend result [lindex $axis $i]
        if {$i in $intervals} {
            lappend result [lindex $mids $i]
        }
    }
    return $result
}

# CONSTRAINTS

# Bisection to 1 ps, with counts as the only limits. The first bracket of an offset is
# +-(0.15 ns + a quarter of both ramps), of a pulse width from one ramp to 0.15 ns past two; a
# bracket whose ends do not hold is doubled, at most three times. Constraint tables are taken at
# the smallest and the largest transition of the index.
variable olpadpath::charlib::bisection {resolution 1e-12 rounds 16 reach 0.15e-9 share 0.25 widens 3 points 2}

# Setup and hold of data, recovery and removal of the clear pin, and the minimum pulse widths of
# every flip-flop, each at the grid of constrained and related transitions
proc olpadpath::charlib::constraints {setting figures failed memoVar} {
    upvar 1 $memoVar memo
    variable bisection
    set say [expr {[dict get $setting quiet] ? "list" : "puts"}]
    set slews [geometric [dict get $setting smin] [dict get $setting max_transition] [dict get $bisection points]]
    set lmin [dict get $setting lmin]
    set reach [dict get $bisection reach]
    set items {}
    set references {}
    foreach cell [dict keys [dict get $setting facts]] {
        set facts [dict get $setting facts $cell]
        if {[dict get $facts ff] eq "" || $cell in [dict keys $failed]} {
            continue
        }
        set roles [olpadpath::cellfacts::flop_roles $facts]
        set output [lindex [dict keys [dict filter [dict get $roles outputs] value 0]] 0]
        set kinds {setup rise setup fall hold rise hold fall}
        if {[dict get $roles clear] ne ""} {
            lappend kinds recovery rise removal rise
        }
        foreach {type edge} $kinds {
            foreach constrained $slews {
                foreach related $slews {
                    set high [expr {$reach + [dict get $bisection share] * ([span $constrained] + [span $related])}]
                    lappend items [dict create cell $cell kind constraint type $type edge $edge constrained $constrained related $related \
                        low [expr {-$high}] high $high reach $high widened 0 bracketed 0 roles $roles]
                }
            }
        }
        set pulses [list [dict get $roles clock] rise [dict get $roles clock] fall]
        if {[dict get $roles clear] ne ""} {
            lappend pulses [dict get $roles clear] [expr {[dict get $roles clear_level] ? "rise" : "fall"}]
        }
        foreach {pin edge} $pulses {
            foreach slew $slews {
                lappend items [dict create cell $cell kind pulse pin $pin edge $edge constrained $slew \
                    low [span $slew] high [expr {2 * [span $slew] + $reach}] widened 0 bracketed 0 roles $roles]
            }
        }
        # clock to output at ample margin, the base of every push-out
        foreach related $slews {
            foreach edge {rise fall} {
                set ample [expr {$reach + [span $related]}]
                set point [constraint_point $setting $facts $roles setup $edge $related $related $ample 0 $lmin $ample]
                set half [level $setting 50]
                set clockEdge [expr {$edge eq "rise" ? 1 : 2}]
                dict set point measures dref "trig v([dict get $roles clock]) val=$half rise=$clockEdge targ v($output) val=$half $edge=1"
                dict set point ref [list $cell $related $edge]
                dict lappend references $cell $point
            }
        }
    }
    if {[llength $items] == 0} {
        return [list $figures $failed]
    }
    set groups {}
    dict for {cell points} $references {
        lappend groups [list $cell constraint $points]
    }
    set outcome [run_groups $setting reference $groups]
    set failed [dict merge $failed [dict get $outcome failed]]
    set refs {}
    set index 0
    foreach group $groups {
        lassign $group cell kind points
        if {$cell ni [dict keys $failed]} {
            foreach point $points values [dict get $outcome results $index] {
                dict set refs [dict get $point ref] [dict get $values dref]
            }
        }
        incr index
    }

    # both ends until they hold, then halves until the bracket is within the resolution
    for {set round 0} {$round <= [dict get $bisection rounds] + [dict get $bisection widens]} {incr round} {
        set byCell {}
        set open 0
        foreach item $items n [range [llength $items]] {
            set cell [dict get $item cell]
            if {$cell in [dict keys $failed]} {
                continue
            }
            if {![dict get $item bracketed]} {
                set tries [list [dict get $item low] [dict get $item high]]
            } elseif {[dict get $item high] - [dict get $item low] > [dict get $bisection resolution]} {
                set tries [list [expr {([dict get $item low] + [dict get $item high]) / 2.0}]]
            } else {
                continue
            }
            foreach try $tries {
                set point [item_point $setting $item $try $refs $lmin]
                dict set point item $n
                dict set point try $try
                dict lappend byCell [list $cell [dict get $item kind]] $point
            }
            incr open
        }
        if {$open == 0} {
            break
        }
        set groups {}
        dict for {cellKind points} $byCell {
            lappend groups [list [lindex $cellKind 0] [lindex $cellKind 1] $points]
        }
        set outcome [run_groups $setting "bisection$round" $groups]
        set failed [dict merge $failed [dict get $outcome failed]]
        set index 0
        foreach group $groups {
            lassign $group cell kind points
            if {$cell in [dict keys $failed]} {
                incr index
                continue
            }
            set ends {}
            foreach point $points values [dict get $outcome results $index] {
                set n [dict get $point item]
                set item [lindex $items $n]
                set pass [passed $setting $point $values]
                set try [dict get $point try]
                if {![dict get $item bracketed]} {
                    dict set ends $n [expr {$try == [dict get $item low] ? "low" : "high"}] $pass
                    continue
                }
                dict set item [expr {$pass ? "high" : "low"}] $try
                lset items $n $item
            }
            dict for {n outcomeOf} $ends {
                set item [lindex $items $n]
                set lowPasses [dict get $outcomeOf low]
                set highPasses [dict get $outcomeOf high]
                if {[dict get $item kind] eq "pulse" && $lowPasses} {
                    # a pulse that only reaches the rail already stores the value
                    dict set item high [dict get $item low]
                    dict set item bracketed 1
                    dict set item note "a pulse that only reaches the rail stores the value"
                } elseif {!$lowPasses && $highPasses} {
                    dict set item bracketed 1
                } elseif {[dict get $item widened] < [dict get $bisection widens]} {
                    dict incr item widened
                    if {[dict get $item kind] eq "pulse"} {
                        dict set item high [expr {2 * [dict get $item high]}]
                    } else {
                        dict set item reach [expr {2 * [dict get $item reach]}]
                        dict set item low [expr {-[dict get $item reach]}]
                        dict set item high [dict get $item reach]
                    }
                } else {
                    dict set failed $cell [format "%s: no bracket holds after %d doublings: the shorter end (%.1f ps) %s, the longer (%.1f ps) %s" \
                        [item_name $item] [dict get $bisection widens] [expr {[dict get $item low] * 1e12}] \
                        [expr {$lowPasses ? "passes" : "fails"}] [expr {[dict get $item high] * 1e12}] [expr {$highPasses ? "passes" : "fails"}]]
                }
                lset items $n $item
            }
            incr index
        }
    }
    foreach item $items {
        set cell [dict get $item cell]
        if {$cell in [dict keys $failed]} {
            continue
        }
        if {![dict get $item bracketed] || [dict get $item high] - [dict get $item low] > [dict get $bisection resolution]} {
            dict set failed $cell "[item_name $item]: bisection not within 1 ps after [dict get $bisection rounds] rounds"
            continue
        }
        set found [expr {[dict exists $figures $cell constraints] ? [dict get $figures $cell constraints] : {}}]
        lappend found [dict create {*}[dict filter $item script {k v} {expr {$k ne "roles"}}] value [dict get $item high]]
        dict set figures $cell constraints $found
    }
    dict for {cell info} $figures {
        if {[dict exists $info constraints] && $cell ni [dict keys $failed]} {
            foreach item [dict get $info constraints] {
                $say [format "liberty: %s %.1f ps" [item_name $item] [expr {[dict get $item value] * 1e12}]]
            }
        }
    }
    return [list $figures $failed]
}

proc olpadpath::charlib::item_name {item} {
    if {[dict get $item kind] eq "pulse"} {
        return [format "%s min_pulse_width %s %s at %.4g ps" [dict get $item cell] [dict get $item pin] [dict get $item edge] \
            [expr {[dict get $item constrained] * 1e12}]]
    }
    return [format "%s %s %s at %.4g ps, related %.4g ps" [dict get $item cell] [dict get $item type] [dict get $item edge] \
        [expr {[dict get $item constrained] * 1e12}] [expr {[dict get $item related] * 1e12}]]
}

proc olpadpath::charlib::item_point {setting item try refs load} {
    set facts [dict get $setting facts [dict get $item cell]]
    set roles [dict get $item roles]
    if {[dict get $item kind] eq "pulse"} {
        return [pulse_point $setting $facts $roles [dict get $item pin] [dict get $item edge] [dict get $item constrained] $try $load]
    }
    set expect [dict get {setup/rise rise setup/fall fall hold/rise fall hold/fall rise recovery/rise rise removal/rise rise} \
        [dict get $item type]/[dict get $item edge]]
    set reference [dict get $refs [list [dict get $item cell] [dict get $item related] $expect]]
    return [constraint_point $setting $facts $roles [dict get $item type] [dict get $item edge] \
        [dict get $item constrained] [dict get $item related] $try $reference $load [dict get $item reach]]
}

# COMMAND

# The seven stdcells of the slice's Liberty step
variable olpadpath::charlib::slice_cells {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_buf_8 sg13g2_dfrbp_1}

# Kit stdcell Liberty that the facts are read from: the shipped file of the corner's process with
# the lowest supply, or of any process
proc olpadpath::charlib::facts_library {kit process} {
    set chosen ""
    dict for {name info} [dict get $kit liberty_corners] {
        if {[dict get $info process] eq $process && ($chosen eq "" || [dict get $info vdd] < [dict get $chosen vdd])} {
            set chosen $info
        }
    }
    if {$chosen eq ""} {
        set chosen [lindex [dict values [dict get $kit liberty_corners]] 0]
    }
    return [dict get $chosen stdcell]
}

proc olpadpath::charlib::run {options} {
    variable max_transition_range
    set start [clock milliseconds]
    set kit [olpadpath::kit::resolve [dict get $options -kit]]
    if {[dict get $options -corner] eq ""} {
        error "liberty: -corner is required (a shipped corner such as typ_1p20V_25C, or an unseen one such as u_1p40V_60C)"
    }
    set corner [corner $kit [dict get $options -corner]]

    # Options, before any run
    set tmax [dict get $options -max_transition]
    lassign $max_transition_range least most
    if {![olpadpath::is_number $tmax] || $tmax < $least || $tmax > $most} {
        error "liberty: -max_transition is '$tmax', but it must be a time in ns from $least to $most, because every transition index runs from the fastest output transition of the cells (about 10 ps at typ_1p20V_25C) up to it, and the floor keeps that span near a decade"
    }
    set cells [dict get $options -cells]
    if {[llength $cells] == 0} {
        error "liberty: -cells names no cell"
    }
    foreach cell $cells {
        if {[llength [lsearch -all -exact $cells $cell]] > 1} {
            error "liberty: cell $cell is named twice in -cells"
        }
    }
    set perDeck [dict get $options -per_deck]
    if {![string is integer -strict $perDeck] || $perDeck < 1} {
        error "liberty: -per_deck must be a whole number of at least 1"
    }
    set out [dict get $options -out]
    set libPath [file join $out "olpadpath_sg13g2_stdcell_[dict get $corner name].lib"]
    set reportPath [file join [dict get $options -report] "liberty_[dict get $corner name].txt"]

    # Cells of the corner's existing file
    set held {}
    if {[file exists $libPath]} {
        set held [held_cells $libPath]
        set absent [lmap cell $held {expr {$cell in $cells ? [continue] : $cell}}]
        if {[llength $absent] > 0} {
            error "liberty: $libPath holds [join $absent {, }], which -cells leaves out, and a corner's file is written whole from one run whose grids start at the least pin capacitance of its cells, so name every cell the file holds in -cells or give another -out"
        }
    }

    set source [facts_library $kit [dict get $corner process]]
    set facts {}
    foreach cell $cells {
        dict set facts $cell [olpadpath::cellfacts::read $kit $cell $source]
    }
    set pendingRows [olpadpath::pending::check [dict get $options -pending]]
    set work [file normalize [file join $out runs [dict get $corner name]]]
    set setting [dict create kit $kit corner $corner vdd [dict get $corner vdd] \
        models [olpadpath::kit::corner_lines $kit [dict get $corner process]] netlist [dict get $kit netlists stdcell] \
        spiceinit [dict get $kit spiceinit] work $work cache [file normalize [dict get $options -cache]] \
        workers [dict get $options -workers] per_deck $perDeck quiet 0 facts $facts \
        max_transition [expr {$tmax * 1e-9}]]
    set command "bin/olpadpath liberty -corner [dict get $corner name] -cells {$cells} -max_transition $tmax"
    dict set setting stamp [stamp $setting $command $source]

    # A committed file is held to the stamp of its command's inputs and, where it holds, becomes the
    # corner's file, with no run
    if {[dict get $options -check] ne ""} {
        check_stamp [dict get $options -check] $command [dict get $setting stamp]
        file mkdir $out
        if {[file normalize [dict get $options -check]] ne [file normalize $libPath]} {
            file copy -force [dict get $options -check] $libPath
        }
        olpadpath::report::done liberty [list $libPath] $start
        return $libPath
    }
    puts "liberty: [llength $cells] cells at [dict get $corner name] (process [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C), facts from [file tail $source]"
    set note [olpadpath::extrapolation_note [list [dict get $corner temp]]]
    if {$note ne ""} {
        puts "liberty: $note"
    }

    set result [characterise $setting]
    # the setting gains each cell's leakage and the axes' ends while characterising
    set setting [dict get $result setting]
    set memo [dict get $result memo]
    set failed [dict get $result failed]
    set kept [dict filter [dict get $result cells] script {cell info} {expr {$cell ni [dict keys $failed]}}]
    dict set result cells $kept

    # Texts of the run
    set libText ""
    if {[dict size $kept] > 0} {
        set libText [olpadpath::libwrite::text $setting $result $memo $command]
    }
    set reportText [join [report_lines $setting $result $command] \n]\n
    dict for {cell reason} $failed {
        puts "liberty: $cell left out of [file tail $libPath]: $reason"
    }
    set written [write_outputs $held [dict keys $kept] $failed $libPath $libText $reportPath $reportText]

    # a cell left out must stand on the pending list
    set keys [lmap row $pendingRows {lindex $row 0}]
    set missing {}
    foreach cell [dict keys $failed] {
        set key "[dict get $options -name]:liberty:$cell/[dict get $corner name]/present"
        if {$key ni $keys} {
            lappend missing $key
        }
    }
    olpadpath::report::done liberty $written $start
    if {[llength $missing] > 0} {
        error "liberty: [llength $missing] cells were left out and are not on [dict get $options -pending]: [join $missing {, }]"
    }
    return $libPath
}

# STAMPS

# Stamp of a characterisation, which stands for every figure of its file: a deck of the command's
# model sections and netlist, with the kit's root and $PDK_ROOT as tokens, every file that deck
# includes, the OSDI binaries, the ngspice version, the deck templates, the Tcl of the
# characteriser and the kit's files that the pin facts come from. Every later deck follows from
# these and the first results, so no deck of a later round is needed.
proc olpadpath::charlib::stamp {setting command factsSource {readers ""}} {
    if {$readers eq ""} {
        set home $olpadpath::home
        set readers [lmap name {charlib libwrite cellfacts liberty pool kit} {file join $home lib olpadpath $name.tcl}]
        lappend readers {*}[lsort [glob -directory [file join $home templates] liberty_*.sp]]
        set root [dict get $setting kit root]
        lappend readers $factsSource [file join $root libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v] \
            [file join $root libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef]
    }
    set dir [file join [dict get $setting work] stamp]
    set lines [list "* stamp of $command -per_deck [dict get $setting per_deck]" {*}[dict get $setting models] \
        ".include [dict get $setting netlist]" ".temp [dict get $setting corner temp]" ".end"]
    olpadpath::pool::prepare $dir [join $lines \n]\n [dict get $setting spiceinit]
    return [lindex [olpadpath::pool::stamps [list $dir] $readers] 0]
}

# The stamp line of a written file, held to the one its command gives now
proc olpadpath::charlib::check_stamp {path command stamp} {
    if {![file readable $path]} {
        error "liberty: $path does not exist, so there is no committed file to check"
    }
    set channel [open $path r]
    set head [read $channel 4000]
    close $channel
    if {![regexp {^/\* Generated by ([^\n]*)} $head -> written]} {
        error "liberty: $path has no first line naming the command that wrote it"
    }
    if {$written ne $command} {
        error "liberty: $path was written by '$written', not by '$command'; check it with that command's options"
    }
    if {![regexp -line {^ \* stamp ([0-9a-f]{64})} $head -> held]} {
        error "liberty: $path holds no stamp line"
    }
    if {$held ne $stamp} {
        error "liberty: $path is stale: its stamp differs from the one its command gives now, so a deck template, the characteriser's Tcl, a file of the kit or ngspice has changed; rebuild it with the command on its first line and commit it"
    }
    puts "liberty: the stamp of $path holds"
}

# Cells of an existing Liberty file, by its cell (NAME) lines
proc olpadpath::charlib::held_cells {path} {
    if {![file isfile $path]} {
        error "liberty: $path exists but is not a file, so it cannot be read for the cells it holds; move it aside or give another -out"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        error "liberty: $path cannot be read for the cells it holds ($message); restore it, move it aside or give another -out"
    }
    set cells [lmap {whole name} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^\s()"]+)"?\s*\)} $text] {set name}]
    if {[llength $cells] == 0} {
        error "liberty: $path holds no cell (no 'cell (NAME)' line), so it is not taken as the corner's file; move it aside or give another -out"
    }
    return $cells
}

# Write the corner's Liberty file and report of a run. The file is replaced only when the run kept
# every cell the old file held (held is empty when there was none). Otherwise the old file and
# report stay, the run's texts go beside them with .failed appended, and the command fails.
proc olpadpath::charlib::write_outputs {held kept failed libPath libText reportPath reportText} {
    set lost [lmap cell $held {expr {$cell in $kept ? [continue] : $cell}}]
    file mkdir [file dirname $libPath] [file dirname $reportPath]

    # Old file kept
    if {[llength $lost] > 0} {
        # the suffix keeps these texts out of every *.lib glob, and a stale one of an earlier run goes first
        file delete $libPath.failed $reportPath.failed
        set saved {}
        if {[llength $kept] > 0} {
            write_whole $libPath.failed $libText
            lappend saved $libPath.failed
        }
        write_whole $reportPath.failed $reportText
        lappend saved $reportPath.failed
        set names [dict keys $failed]
        foreach cell $lost {
            if {$cell ni $names} {
                lappend names $cell
            }
        }
        error "liberty: [join $names {, }] failed in this run, so $libPath is left as it was; the run's output went to [join $saved { and }], and the report gives each reason under 'left out'"
    }

    # File replaced
    set written {}
    if {[llength $kept] > 0} {
        write_whole $libPath $libText
        lappend written $libPath
    }
    write_whole $reportPath $reportText
    lappend written $reportPath
    file delete $libPath.failed $reportPath.failed
    return $written
}

# Write a file under a temporary name in its own folder and rename it into place, so that an
# interrupted write leaves the last whole file
proc olpadpath::charlib::write_whole {path text} {
    set temporary $path.[pid].part
    if {[catch {
        set channel [open $temporary w]
        puts -nonewline $channel $text
        close $channel
    } message options]} {
        catch {close $channel}
        file delete $temporary
        return -options $options $message
    }
    file rename -force $temporary $path
}

# Report of a characterisation: the axes' ends, each cell's grid and worst error between points,
# max_capacitance, constraints and every cell left out
proc olpadpath::charlib::report_lines {setting result command} {
    set lines [list "# generated by $command" ""]
    lappend lines [format "smallest load %.4g fF (least pin capacitance), smallest transition %.4g ps (fastest output at that load), max_transition %.4g ps" \
        [expr {[dict get $result lmin] * 1e15}] [expr {[dict get $result smin] * 1e12}] [expr {[dict get $setting max_transition] * 1e12}]]
    lappend lines ""
    dict for {cell info} [dict get $result cells] {
        lappend lines $cell
        dict for {output limit} [dict get $info max_capacitance] {
            lappend lines [format "  %-8s max_capacitance %.4g pF" $output [expr {$limit * 1e12}]]
        }
        dict for {id arc} [dict get $info arcs] {
            lappend lines [format "  arc %-14s grid %2dx%-2d worst between points %s" [lrange $id 1 end] \
                [llength [dict get $arc slews]] [llength [dict get $arc loads]] [describe_error [dict get $arc worst]]]
        }
        if {[dict exists $info constraints]} {
            foreach item [dict get $info constraints] {
                lappend lines [format "  %s %.1f ps" [lrange [item_name $item] 1 end] [expr {[dict get $item value] * 1e12}]]
            }
        }
    }
    if {[dict size [dict get $result failed]] > 0} {
        lappend lines "" "left out"
        dict for {cell reason} [dict get $result failed] {
            lappend lines "  $cell: $reason"
        }
    }
    return $lines
}
