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

# Full-swing time of the edges that only set a state up
proc olpadpath::charlib::quick {} {
    return 20e-12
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

# Largest time step of a transient: a twentieth of the output's estimated transition, or of the
# input ramp before there is an estimate, from 2 to 20 ps. The input ramp is straight between
# breakpoints, so it needs no step of its own. Against runs at 0.1 ps on 24 points of the
# inverter's grid, a 2 ps step moved a delay or transition by 0.07 ps at most, 5 ps by 0.35 ps and
# 10 ps by 1.3 ps (7.7 %); on a 1 ns output edge 20 ps moved the delay by 0.5 ps.
proc olpadpath::charlib::step {slew {transition ""}} {
    set edge [expr {$transition eq "" ? [span $slew] : $transition}]
    return [expr {max(2e-12, min(20e-12, $edge / 20.0))}]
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
