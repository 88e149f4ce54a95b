set home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $home lib]
package require olpadpath
cd $home

set defaults [dict create -kit ihp-sg13g2 -corner typ_1p20V_25C -lib "" -netlist tests/cases/padslice.v \
    -runs {out16_rise out16_fall} -transitions {0 0.01005 0.0186 0.024} -zero_ramp 0.1 -paths build/paths \
    -work build/studies/clock_transition -cache build/cache -workers 2]
if {[catch {olpadpath::options clock_transition $defaults $argv} options]} {
    puts stderr $options
    exit 2
}

# OPTION CHECKS
proc refuse {message} {
    puts stderr "clock_transition: $message"
    exit 2
}

set workers [dict get $options -workers]
if {![string is integer -strict $workers] || $workers < 1} {
    refuse "-workers must be a whole number of at least 1, not '$workers'"
}
set transitions [dict get $options -transitions]
if {[llength $transitions] == 0} {
    refuse "-transitions names no clock transition"
}
foreach transition $transitions {
    if {![olpadpath::is_number $transition] || $transition < 0} {
        refuse "clock transition '$transition' is not a number of ns of at least 0"
    }
}
if {[llength [lsort -real -unique $transitions]] != [llength $transitions]} {
    refuse "-transitions names a clock transition twice: $transitions"
}
set zeroRamp [dict get $options -zero_ramp]
if {![olpadpath::is_number $zeroRamp] || $zeroRamp <= 0} {
    refuse "-zero_ramp must be a positive number of ps, not '$zeroRamp'"
}

set kit [olpadpath::kit::resolve [dict get $options -kit]]
set cornerName [dict get $options -corner]
if {![dict exists $kit liberty_corners $cornerName]} {
    refuse "-corner $cornerName is not a shipped corner ([join [dict keys [dict get $kit liberty_corners]] {, }])"
}
set corner [dict get $kit liberty_corners $cornerName]
set lib [dict get $options -lib]
if {$lib eq ""} {
    set lib [file join build liberty olpadpath_sg13g2_stdcell_$cornerName.lib]
}
if {![file readable $lib]} {
    refuse "$lib does not exist; run liberty -corner $cornerName first"
}
set source [file normalize [file join [dict get $options -paths] $cornerName]]
set work [file normalize [dict get $options -work]]
if {![file isdirectory $source]} {
    refuse "$source does not exist; run paths -corner $cornerName first"
}
if {$work eq $source || [string first $source/ $work/] == 0} {
    refuse "-work must lie outside the folder of the shipped path runs"
}
set runs [dict get $options -runs]
if {[llength $runs] == 0} {
    refuse "-runs names no path run"
}
foreach run $runs {
    if {![file readable [file join $source $run emitted.sp]]} {
        refuse "$source holds no path run $run"
    }
    if {[dict get [lindex [olpadpath::paths::read_stages [file join $source $run stages.csv]] 0] from_pin] ne "CLK"} {
        refuse "path run $run does not start at a register's CLK pin"
    }
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# CLOCK OF THE DECKS

# Rising edges of the clock PWL as {start end} of each ramp. Every ramp must run from rail to
# rail between two points, as write_path_spice writes it.
proc clock_ramps {points} {
    set values [lmap {t v} $points {set v}]
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    set ramps {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq "" || $v0 >= $v1} {
            continue
        }
        if {$v0 != $low || $v1 != $high} {
            error "clock_transition: the clock rises from $v0 to $v1 V between two points, not from rail to rail"
        }
        lappend ramps [list $t0 $t1]
    }
    if {[llength $ramps] < 2} {
        error "clock_transition: the clock has [llength $ramps] rising edges, the preset and launch need two"
    }
    return $ramps
}

# The clock lines of a bound deck with the launch ramp replaced by one of the given time from rail
# to rail, about the same midpoint
proc set_launch_ramp {text ramp} {
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^v1\s+\S+\s+0\s+pwl\s*\(\s*$}]
    set last [lsearch -start [expr {max($first, 0)}] -regexp $lines {^\+\)\s*$}]
    if {$first < 0 || $last < 0} {
        error "clock_transition: the bound deck has no clock PWL of its own lines"
    }
    set points [olpadpath::bind::pwl_points [lrange $lines $first $last]]
    lassign [lindex [clock_ramps $points] 1] start end
    set middle [expr {($start + $end) / 2.0}]
    set found 0
    for {set line [expr {$first + 1}]} {$line < $last} {incr line} {
        if {![regexp {^\+(\S+)\s+(\S+)\s*$} [lindex $lines $line] -> time value]} {
            error "clock_transition: clock line '[lindex $lines $line]' is not one time and value"
        }
        if {$time == $start} {
            lset lines $line [format "+%.6e %s" [expr {$middle - $ramp / 2.0}] $value]
            incr found
        } elseif {$time == $end} {
            lset lines $line [format "+%.6e %s" [expr {$middle + $ramp / 2.0}] $value]
            incr found
        }
    }
    if {$found != 2} {
        error "clock_transition: the launch ramp of the bound deck is not two clock points"
    }
    return [join $lines \n]
}

set launch {}
puts "clock_transition: $cornerName, [file tail $lib] and [file tail [dict get $corner stdcell]], path runs [join $runs {, }]"
foreach run $runs {
    set stages [olpadpath::paths::read_stages [file join $source $run stages.csv]]
    set register [lindex $stages 0]
    set share [expr {[dict get $register in_slew_upper] - [dict get $register in_slew_lower]}]
    lassign [olpadpath::bind::split_deck [read_text [file join $source $run emitted.sp]]] clockLines
    lassign [clock_ramps [olpadpath::bind::pwl_points $clockLines]] preset launchRamp
    foreach {label ramp} [list preset $preset launch $launchRamp] {
        lassign $ramp start end
        puts [format "  %-11s %-6s edge at %8.4f ns: %5.1f ps from rail to rail, %5.1f ps between %g and %g of the swing" \
            $run $label [expr {($start + $end) / 2e-9}] [expr {($end - $start) * 1e12}] [expr {($end - $start) * $share * 1e12}] \
            [dict get $register in_slew_lower] [dict get $register in_slew_upper]]
    }
    dict set launch $run [expr {([lindex $launchRamp 1] - [lindex $launchRamp 0]) * $share * 1e9}]
}

# SDC COPIES
# A copy of the corner's SDC per clock transition, with its own set_clock_transition lines taken
# out and one placed after create_clock
set sdcLines [lsearch -all -inline -not -regexp [split [read_text [olpadpath::paths::run_sdc $source ""]] \n] \
    {^\s*set_clock_transition\M}]
set clockLine [lsearch -all -regexp $sdcLines {^\s*create_clock\M.*-name\s+(\S+)}]
if {[llength $clockLine] != 1} {
    refuse "the SDC of $source has [llength $clockLine] create_clock lines, the study needs one"
}
regexp {\-name\s+(\S+)} [lindex $sdcLines $clockLine] -> clockName
set sdcs {}
foreach transition $transitions {
    set path [file join $work sdc slice_clock_$transition.sdc]
    write_text $path [join [linsert $sdcLines [expr {$clockLine + 1}] "set_clock_transition $transition \[get_clocks $clockName\]"] \n]
    dict set sdcs $transition $path
}

# OPENSTA
set staDelays {}
foreach transition $transitions {
    foreach {label stdcell} [list ours [file normalize $lib] kit [dict get $corner stdcell]] {
        set stages [olpadpath::libcheck::sta_stages $stdcell [dict get $corner io] [dict get $options -netlist] \
            [dict get $sdcs $transition] $runs [file join $work sta ${label}_$transition]]
        foreach run $runs {
            set register [lindex [dict get $stages $run] 0]
            if {[dict get $register from_pin] ne "CLK"} {
                error "clock_transition: the first stage of $run in OpenSTA is [dict get $register instance] [dict get $register from_pin]->[dict get $register to_pin]"
            }
            if {abs([dict get $register sta_in_slew_ns] - $transition) > 1e-6} {
                error "clock_transition: OpenSTA gives [dict get $register sta_in_slew_ns] ns at CLK of $run with a clock transition of $transition ns"
            }
            dict set staDelays $run $label $transition [dict get $register sta_delay_ns]
        }
    }
}

# NGSPICE DECKS
# The bind step writes its run folders and antenna shim into the corner folder, so the runs are
# copied to -work and bound there. A transition of 0 is run as a ramp of -zero_ramp from rail to rail.
set copy [file join $work paths $cornerName]
file mkdir $copy
file copy -force [olpadpath::paths::run_sdc $source ""] [file join $copy slice.sdc]
foreach run $runs {
    file mkdir [file join $copy $run]
    file copy -force [file join $source $run emitted.sp] [file join $source $run stages.csv] [file join $copy $run]
}
set jobs {}
foreach job [olpadpath::direct::jobs $kit $cornerName [dict get $corner vdd] [dict get $corner temp] \
        [dict create -paths [file join $work paths] -sdc ""]] {
    set run [dict get $job name]
    set text [read_text [file join [dict get $job dir] deck.sp]]
    lappend jobs [dict merge $job [dict create name $run/deck run $run transition deck]]
    set register [lindex [dict get $job stages] 0]
    set share [expr {[dict get $register in_slew_upper] - [dict get $register in_slew_lower]}]
    foreach transition $transitions {
        set ramp [expr {$transition == 0 ? $zeroRamp * 1e-12 : $transition * 1e-9 / $share}]
        set dir [dict get $job dir]_clock$transition
        olpadpath::pool::prepare $dir [set_launch_ramp $text $ramp] [dict get $kit spiceinit]
        set variant [dict merge $job [dict create name $run/$transition dir $dir run $run transition $transition]]
        if {[dict exists $job fallback]} {
            dict set variant fallback [set_launch_ramp [dict get $job fallback] $ramp]
        }
        lappend jobs $variant
    }
}
puts "[llength $jobs] decks, $workers workers, cache [dict get $options -cache]"
olpadpath::pool::run $jobs -workers $workers -label clock_transition -cache [dict get $options -cache]
set spiceDelays {}
foreach job $jobs {
    set row [lindex [dict get [olpadpath::correlate::figures $job] rows] 0]
    dict set spiceDelays [dict get $job run] [dict get $job transition] [dict get $row ngspice_delay_ns]
}

# FIGURES
proc error_pct {value reference} {
    return [expr {100.0 * ($value - $reference) / $reference}]
}

foreach run $runs {
    set register [lindex [olpadpath::paths::read_stages [file join $source $run stages.csv]] 0]
    set deck [dict get $spiceDelays $run deck]
    puts ""
    puts [format "%s, %s %s CLK->%s (%s): the deck as bound, launch edge of %.1f ps, gives %.1f ps in ngspice" \
        $run [dict get $register instance] [dict get $register cell] [dict get $register to_pin] [dict get $register out_edge] \
        [expr {1000 * [dict get $launch $run]}] [expr {1000 * $deck}]]
    puts [format "%12s %10s %10s %12s %10s %10s %12s %10s" "clock (ps)" "ours (ps)" "kit (ps)" "ngspice (ps)" \
        "ours/deck" "kit/deck" "ours/same" "kit/same"]
    foreach transition $transitions {
        set ours [dict get $staDelays $run ours $transition]
        set kitDelay [dict get $staDelays $run kit $transition]
        set same [dict get $spiceDelays $run $transition]
        puts [format "%12.2f %10.1f %10.1f %12.1f %+9.2f%% %+9.2f%% %+11.2f%% %+9.2f%%" [expr {1000 * $transition}] \
            [expr {1000 * $ours}] [expr {1000 * $kitDelay}] [expr {1000 * $same}] \
            [error_pct $ours $deck] [error_pct $kitDelay $deck] [error_pct $ours $same] [error_pct $kitDelay $same]]
    }
}
puts ""
puts "ours/deck and kit/deck: OpenSTA against the deck as bound; ours/same and kit/same: against the same deck with its launch ramp set to that clock transition ($zeroRamp ps from rail to rail for 0)"
