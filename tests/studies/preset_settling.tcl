set home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $home lib]
package require olpadpath
cd $home

set defaults [dict create -kit ihp-sg13g2 -base typ_1p20V_25C -paths build/paths -sdc "" \
    -work /tmp/olpadpath_preset_settling/paths -cache /tmp/olpadpath_preset_settling/cache -workers 2 \
    -points {1.05 -40 1.65 -40 1.05 125 1.65 125} -launches {16 12 8} -limit 0.1]
if {[catch {olpadpath::options preset_settling $defaults $argv} options]} {
    puts stderr $options
    exit 2
}

# OPTION CHECKS
proc refuse {message} {
    puts stderr "preset_settling: $message"
    exit 2
}

set workers [dict get $options -workers]
if {![string is integer -strict $workers] || $workers < 1} {
    refuse "-workers must be a whole number of at least 1, not '$workers'"
}
set points [dict get $options -points]
if {[llength $points] == 0 || [llength $points] % 2 != 0} {
    refuse "-points must hold pairs of core supply (V) and temperature (C), not '$points'"
}
foreach {vdd temp} $points {
    if {[catch {olpadpath::direct::check_point $vdd $temp} message]} {
        refuse $message
    }
}
set launches [dict get $options -launches]
if {[llength $launches] == 0} {
    refuse "-launches names no launch time"
}
foreach launch $launches {
    if {![olpadpath::is_number $launch] || $launch <= 0} {
        refuse "launch time '$launch' is not a positive number of ns"
    }
}
if {[llength [lsort -real -unique $launches]] != [llength $launches]} {
    refuse "-launches names a launch time twice: $launches"
}
set limit [dict get $options -limit]
if {![olpadpath::is_number $limit] || $limit <= 0} {
    refuse "-limit must be a positive percentage, not '$limit'"
}

set kit [olpadpath::kit::resolve [dict get $options -kit]]
set base [dict get $options -base]
if {![dict exists $kit liberty_corners $base]} {
    refuse "-base $base is not a shipped corner ([join [dict keys [dict get $kit liberty_corners]] {, }])"
}
set source [file normalize [file join [dict get $options -paths] $base]]
set work [file normalize [file join [dict get $options -work] $base]]
if {![file isdirectory $source]} {
    refuse "$source does not exist; run paths -corner $base first"
}
if {$work eq $source} {
    refuse "-work must not be the folder of the shipped path runs"
}

# REGISTER PATH RUNS
set registerRuns {}
set portRuns {}
foreach pathDir [lsort [glob -nocomplain -directory $source -type d *_rise *_fall]] {
    set stages [olpadpath::paths::read_stages [file join $pathDir stages.csv]]
    if {[dict get [lindex $stages 0] from_pin] eq "CLK"} {
        lappend registerRuns [file tail $pathDir]
    } else {
        lappend portRuns [file tail $pathDir]
    }
}
if {[llength $registerRuns] == 0} {
    refuse "$source holds no path run that starts at a register"
}

# The bind step writes its run folders and antenna shim into the corner folder, so the register
# runs are copied to -work and bound there, to leave the shipped path runs as they are.
set sdc [olpadpath::paths::run_sdc $source [dict get $options -sdc]]
file mkdir $work
if {[dict get $options -sdc] eq ""} {
    file copy -force $sdc [file join $work slice.sdc]
}
foreach run $registerRuns {
    file mkdir [file join $work $run]
    file copy -force [file join $source $run emitted.sp] [file join $source $run stages.csv] [file join $work $run]
}
set skip [lmap pathDir [glob -nocomplain -directory $work -type d *_rise *_fall] {
    expr {[file tail $pathDir] in $registerRuns ? [continue] : [file tail $pathDir]}
}]

# CLOCK AND PRESET

# The clock PWL of a bound deck: its first line, its last and its points
proc clock_block {lines} {
    set first [lsearch -regexp $lines {^v1\s+\S+\s+0\s+pwl\s*\(\s*$}]
    if {$first < 0} {
        error "preset_settling: the bound deck has no clock PWL"
    }
    set last [lsearch -start $first -regexp $lines {^\+\)\s*$}]
    if {$last < 0} {
        error "preset_settling: the clock PWL of the bound deck does not end"
    }
    return [list $first $last [olpadpath::bind::pwl_points [lrange $lines $first $last]]]
}

proc edges_of {points} {
    set edges [lindex [olpadpath::bind::rising_edges $points] 0]
    if {[llength $edges] < 2} {
        error "preset_settling: the clock has [llength $edges] rising edges, the preset needs two"
    }
    return [lrange $edges 0 1]
}

proc edges_in {text} {
    return [edges_of [lindex [clock_block [split $text \n]] 2]]
}

proc close_to {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# A bound register deck with its launch edge moved to a new time. The preset edge stays, the time
# from it to the launch edge shrinks or grows by the move, and the falling edge and the D switch
# stay at its middle, as the bind step places them. Every ramp keeps its points' spacing. The
# launch edge, every edge after it, the measures' td= and the .tran stop move with the launch.
# Any other timed source is refused, because it would not move with the launch.
proc move_launch {text stages launch} {
    set lines [split $text \n]
    lassign [clock_block $lines] first last points
    lassign [edges_of $points] presetEdge todayLaunch
    set delta [expr {$launch - $todayLaunch}]
    set settle $olpadpath::bind::settle

    if {[llength [lsearch -all -regexp $lines {(?i)pwl\s*\(}]] != 2} {
        error "preset_settling: the bound deck holds a PWL other than the clock and the register's D"
    }

    # clock points
    set times [lmap {t v} $points {set t}]
    set presetEnd [expr {[lsearch -bisect -real $times $presetEdge] + 1}]
    set launchStart [lsearch -bisect -real $times [expr {$todayLaunch - 1e-15}]]
    set moved {}
    foreach time $times {
        set index [llength $moved]
        if {$index <= $presetEnd} {
            lappend moved $time
        } elseif {$index < $launchStart} {
            lappend moved [expr {$time + $delta / 2.0}]
        } else {
            lappend moved [expr {$time + $delta}]
        }
    }
    foreach earlier [lrange $moved 0 end-1] later [lrange $moved 1 end] {
        if {$later <= $earlier} {
            error [format "preset_settling: a launch at %.3f ns leaves no room for the falling clock edge between the preset edge at %.3f ns and the launch edge" \
                [expr {$launch * 1e9}] [expr {$presetEdge * 1e9}]]
        }
    }
    set index 0
    for {set line [expr {$first + 1}]} {$line < $last} {incr line} {
        if {![regexp {^\+(\S+)\s+(\S+)\s*$} [lindex $lines $line] -> time value]} {
            error "preset_settling: clock line '[lindex $lines $line]' is not one time and value"
        }
        lset lines $line [format "+%.6e %s" [lindex $moved $index] $value]
        incr index
    }
    if {$index != [llength $times]} {
        error "preset_settling: the clock PWL holds $index lines for [llength $times] points"
    }

    # D preset
    set dNode [olpadpath::bind::node [dict get [lindex $stages 0] instance]]__D
    set found [lsearch -all -regexp $lines "^v\\d+ $dNode 0 pwl\\("]
    if {[llength $found] != 1} {
        error "preset_settling: the bound deck holds [llength $found] PWL sources on $dNode, one is expected"
    }
    set line [lindex $found 0]
    if {![regexp {^(v\d+ \S+ 0 pwl\()([^)]*)\)\s*$} [lindex $lines $line] -> head body]
            || [llength [set values [regexp -all -inline {\S+} $body]]] != 6} {
        error "preset_settling: '[lindex $lines $line]' is not the bind step's preset of D"
    }
    lassign $values t0 v0 t1 v1 t2 v2
    if {$t0 != 0 || ![close_to $t1 [expr {($presetEdge + $todayLaunch) / 2.0}] 1e-12]} {
        error "preset_settling: the D switch of '[lindex $lines $line]' is not midway between the preset and launch edges"
    }
    lset lines $line [format "%s0 %s %.6e %s %.6e %s)" $head $v0 [expr {$t1 + $delta / 2.0}] $v1 [expr {$t2 + $delta / 2.0}] $v2]

    # measures
    set measures 0
    foreach line [lsearch -all -regexp $lines {^\.measure\s}] {
        set words {}
        foreach word [split [lindex $lines $line] " "] {
            if {[regexp {^td=(\S+)$} $word -> td]} {
                if {![olpadpath::is_number $td] || ![close_to $td [expr {$todayLaunch - $settle}] 1e-12]} {
                    error "preset_settling: measure '[lindex $lines $line]' does not start $settle s before the launch edge"
                }
                set word [format "td=%.6g" [expr {$td + $delta}]]
                incr measures
            }
            lappend words $word
        }
        lset lines $line [join $words " "]
    }
    if {$measures == 0} {
        error "preset_settling: the bound deck has no measure timed from the launch edge"
    }

    # transient stop
    set found [lsearch -all -regexp $lines {^\.tran\s}]
    if {[llength $found] != 1 || ![regexp {^(\.tran\s+\S+\s+)(\S+)(.*)$} [lindex $lines [lindex $found 0]] -> head stop tail]
            || ![olpadpath::is_number $stop] || $stop <= $todayLaunch} {
        error "preset_settling: the bound deck has no single .tran line that stops after the launch edge"
    }
    lset lines [lindex $found 0] [format "%s%.6g%s" $head [expr {$stop + $delta}] $tail]

    set text [join $lines \n]
    lassign [edges_in $text] newPreset newLaunch
    if {![close_to $newPreset $presetEdge 1e-14] || ![close_to $newLaunch $launch 1e-14]} {
        error [format "preset_settling: the moved clock has its edges at %.4f and %.4f ns, not %.4f and %.4f ns" \
            [expr {$newPreset * 1e9}] [expr {$newLaunch * 1e9}] [expr {$presetEdge * 1e9}] [expr {$launch * 1e9}]]
    }
    return $text
}

proc stop_of {text} {
    if {![regexp -line {^\.tran\s+\S+\s+(\S+)} $text -> stop] || ![olpadpath::is_number $stop]} {
        error "preset_settling: a deck has no .tran stop"
    }
    return $stop
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# DECKS
set jobs {}
set todayLaunch ""
set presetEdge ""
foreach {vdd temp} $points {
    set bound [olpadpath::direct::jobs $kit $base $vdd $temp [dict create -paths [dict get $options -work] -sdc [dict get $options -sdc] -skip $skip]]
    foreach job $bound {
        set text [read_text [file join [dict get $job dir] deck.sp]]
        lassign [edges_in $text] preset launch
        if {$todayLaunch eq ""} {
            set todayLaunch $launch
            set presetEdge $preset
            foreach moved $launches {
                if {[close_to [expr {$moved * 1e-9}] $todayLaunch 1e-12]} {
                    refuse "launch time $moved ns is today's launch edge, which every variant is compared with"
                }
            }
        } elseif {![close_to $launch $todayLaunch 1e-13] || ![close_to $preset $presetEdge 1e-13]} {
            error [format "preset_settling: %s has its clock edges at %.4f and %.4f ns, the other decks at %.4f and %.4f ns" \
                [dict get $job dir] [expr {$preset * 1e9}] [expr {$launch * 1e9}] [expr {$presetEdge * 1e9}] [expr {$todayLaunch * 1e9}]]
        }
        set run [dict get $job name]
        lappend jobs [dict merge $job [dict create name $run/[file tail [dict get $job dir]]/today launch today run $run]]
        foreach moved $launches {
            set dir [dict get $job dir]_launch${moved}ns
            olpadpath::pool::prepare $dir [move_launch $text [dict get $job stages] [expr {$moved * 1e-9}]] [dict get $kit spiceinit]
            set variant [dict merge $job [dict create name $run/[file tail [dict get $job dir]]/${moved}ns dir $dir launch $moved run $run]]

            # the pool writes a job's fallback deck into its folder when a measure is missed, so
            # the fallback of the deck as bound is moved too
            if {[dict exists $job fallback]} {
                dict set variant fallback [move_launch [dict get $job fallback] [dict get $job stages] [expr {$moved * 1e-9}]]
            }
            lappend jobs $variant
        }
    }
}

puts "preset_settling: register path runs of $base: [join $registerRuns {, }]"
puts "port path runs, which have no preset and are not run: [join $portRuns {, }]"
puts "points: [join [lmap {vdd temp} $points {format {%s V %s C} $vdd $temp}] {, }]"
puts [format "clock of the bound decks: preset edge %.3f ns, launch edge %.3f ns; launch edges run: %s ns" \
    [expr {$presetEdge * 1e9}] [expr {$todayLaunch * 1e9}] [join $launches {, }]]
puts "[llength $jobs] decks, [dict get $options -workers] workers, cache [dict get $options -cache]"

# RUNS
# A failed run is named and fails the study, and every launch whose runs all finished is still compared
set failed {}
set start [clock milliseconds]
if {[catch {olpadpath::pool::run $jobs -workers $workers -label preset_settling -cache [dict get $options -cache]} message]} {
    foreach line [lrange [split $message \n] 1 end] {
        if {[regexp {^  (\S+): (.*)$} $line -> name fault]} {
            dict set failed $name $fault
        }
    }
    if {[dict size $failed] == 0} {
        error $message
    }
}
set wall [expr {([clock milliseconds] - $start) / 1000.0}]

# FIGURES
proc log_seconds {dir label} {
    if {![regexp -line "^\\s*Total $label time \\(seconds\\) = (\\S+)" [read_text [file join $dir ngspice.log]] -> seconds]
            || ![olpadpath::is_number $seconds]} {
        error "preset_settling: $dir/ngspice.log gives no total $label time"
    }
    return $seconds
}

set figures {}
set times {}
foreach job $jobs {
    set launch [dict get $job launch]
    if {[dict exists $failed [dict get $job name]]} {
        dict lappend times $launch failed
        continue
    }
    dict set figures [list [dict get $job run] [dict get $job vdd] [dict get $job temp] $launch] [olpadpath::correlate::figures $job]
    dict lappend times $launch [list [log_seconds [dict get $job dir] elapsed] [log_seconds [dict get $job dir] analysis] \
        [stop_of [read_text [file join [dict get $job dir] deck.sp]]]]
}

proc change {new old} {
    if {$old == 0} {
        error "preset_settling: a figure of today's preset is zero, so its change has no percentage"
    }
    return [list [expr {1000 * ($new - $old)}] [expr {100 * ($new - $old) / $old}]]
}

proc keep_largest {largestName kind ps percent where} {
    upvar $largestName largest
    if {![dict exists $largest $kind] || abs($percent) > abs([lindex [dict get $largest $kind] 1])} {
        dict set largest $kind [list $ps $percent $where]
    }
}

# TIMES
puts ""
puts [format "%-12s %5s %17s %20s %13s %9s" "launch (ns)" decks ".tran stop (ns)" "ngspice elapsed (s)" "analysis (s)" speed-up]
set todayElapsed ""
foreach launch [concat today $launches] {
    set rows [dict get $times $launch]
    set finished [lsearch -all -inline -not -exact $rows failed]
    set label [expr {$launch eq "today" ? [format "%.1f today" [expr {$todayLaunch * 1e9}]] : $launch}]
    if {[llength $finished] < [llength $rows]} {
        puts [format "%-12s %5d  %d runs failed" $label [llength $rows] [expr {[llength $rows] - [llength $finished]}]]
        continue
    }
    set stops [lmap row $finished {expr {[lindex $row 2] * 1e9}}]
    set elapsed [tcl::mathop::+ {*}[lmap row $finished {lindex $row 0}]]
    set analysis [tcl::mathop::+ {*}[lmap row $finished {lindex $row 1}]]
    if {$launch eq "today"} {
        set todayElapsed $elapsed
    }
    set speedup -
    if {$todayElapsed ne ""} {
        set speedup [format %.2f [expr {$todayElapsed / $elapsed}]]
    }
    puts [format "%-12s %5d %17s %20.1f %13.1f %9s" $label [llength $rows] \
        [format "%.2f to %.2f" [tcl::mathfunc::min {*}$stops] [tcl::mathfunc::max {*}$stops]] $elapsed $analysis $speedup]
}

# CHANGES
puts ""
puts "Largest change against today's preset, by percent, over every run and point:"
puts [format "%-12s %-12s %12s %11s  %s" "launch (ns)" figure "change (ps)" "change (%)" "run, point, stage"]
set verdicts {}
foreach launch $launches {
    set largest {}
    set missing 0
    foreach job $jobs {
        if {[dict get $job launch] ne "today"} {
            continue
        }
        set key [list [dict get $job run] [dict get $job vdd] [dict get $job temp]]
        if {![dict exists $figures [linsert $key end today]] || ![dict exists $figures [linsert $key end $launch]]} {
            incr missing
            continue
        }
        set old [dict get $figures [linsert $key end today]]
        set new [dict get $figures [linsert $key end $launch]]
        set place [format "%s, %s V, %s C" {*}$key]
        foreach oldRow [dict get $old rows] newRow [dict get $new rows] {
            set stage [format "stage %s %s %s->%s" [dict get $oldRow stage] [dict get $oldRow instance] \
                [dict get $oldRow from_pin] [dict get $oldRow to_pin]]
            keep_largest largest "stage delay" {*}[change [dict get $newRow ngspice_delay_ns] [dict get $oldRow ngspice_delay_ns]] "$place, $stage"
            keep_largest largest "stage slew" {*}[change [dict get $newRow ngspice_slew_ns] [dict get $oldRow ngspice_slew_ns]] "$place, $stage"
        }
        keep_largest largest "path delay" {*}[change [dict get $new ngspice_path_ns] [dict get $old ngspice_path_ns]] $place
    }
    if {$missing > 0} {
        puts [format "%-12s %d runs and points cannot be compared, because a run failed" $launch $missing]
        dict set verdicts $launch "not decided, $missing runs and points failed"
        continue
    }
    set label $launch
    set worst 0.0
    foreach kind {"stage delay" "stage slew" "path delay"} {
        lassign [dict get $largest $kind] ps percent where
        puts [format "%-12s %-12s %+12.4f %+11.4f  %s" $label $kind $ps $percent $where]
        set label ""
        set worst [expr {max($worst, abs($percent))}]
    }
    dict set verdicts $launch [expr {$worst <= $limit ? [format "every figure within %g %% (largest %.4f %%)" $limit $worst] \
        : [format "over %g %% (largest %.4f %%)" $limit $worst]}]
}

puts ""
dict for {launch verdict} $verdicts {
    puts "launch $launch ns: $verdict"
}
set passing [lmap launch $launches {expr {[string match "every figure*" [dict get $verdicts $launch]] ? $launch : [continue]}}]
if {[llength $passing] > 0} {
    puts "shortest launch with every figure within $limit %: [tcl::mathfunc::min {*}$passing] ns"
} else {
    puts "no launch run keeps every figure within $limit %"
}
puts [format "pool wall time %.1f s" $wall]
if {[dict size $failed] > 0} {
    puts "[dict size $failed] runs failed:"
    dict for {name fault} $failed {
        puts "  $name: $fault"
    }
}
exit [expr {[dict size $failed] > 0}]
