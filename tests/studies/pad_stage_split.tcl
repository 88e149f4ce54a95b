#!/usr/bin/env tclsh
set home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $home lib]
package require olpadpath
source [file join [file dirname [info script]] pad_substages.tcl]

namespace eval pad_stage_split {
    variable defaults {
        -kit ihp-sg13g2
        -process typ
        -paths build/paths
        -vdd ""
        -temp {-40 25 125}
        -skip arc
        -cache build/cache
        -workers 2
        -out build/studies/pad_stage_split
        -base-only 0
    }
    variable usage "usage: tclsh tests/studies/pad_stage_split.tcl ?-kit KIT? ?-process typ|slow|fast? ?-paths DIR? ?-vdd SUPPLIES? ?-temp TEMPS? ?-skip RUNS|arc? ?-cache DIR? ?-workers N? ?-out DIR? ?-base-only 0|1?"
    variable columns {process base run instance cell stage index role net edge kind in_domain out_domain vdd_v iovdd_v temp_c
        delay_ps slew_ps in_slew_ps stage_delay_ps stage_in_slew_ps}
}

# Grid points as {vdd temp}, or only the base corner's own point
proc pad_stage_split::points {vdds temps corner baseOnly} {
    set points {}
    foreach vdd $vdds {
        foreach temp $temps {
            set own [expr {[olpadpath::padtable::key $vdd] eq [olpadpath::padtable::key [dict get $corner vdd]]
                && [olpadpath::padtable::key $temp] eq [olpadpath::padtable::key [dict get $corner temp]]}]
            if {!$baseOnly || $own} {
                lappend points [list $vdd $temp]
            }
        }
    }
    return $points
}

# A CSV field, quoted where it holds a comma
proc pad_stage_split::field {value} {
    if {[string first , $value] >= 0} {
        return "\"$value\""
    }
    return $value
}

proc pad_stage_split::picoseconds {seconds} {
    return [format %.3f [expr {$seconds * 1e12}]]
}

# Sub-stage rows of one finished job
proc pad_stage_split::rows {job process base} {
    set study [dict get $job study]
    set stage [dict get $study stage]
    set structure [dict get $study structure]
    set map [dict get $structure map]
    set joins [dict get $structure joins]
    set count [llength [dict get $study links]]

    set whole [lmap row [dict get [olpadpath::correlate::figures $job] rows] {
        expr {[dict get $row stage] == [dict get $stage stage] ? $row : [continue]}
    }]
    set names {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend names sub_slew_$i
        if {$i > 0} {
            lappend names sub_delay_$i
        }
    }
    set measured [olpadpath::bind::read_measures [file join [dict get $job dir] ngspice.log] $names]
    set stageDelay [format %.3f [expr {[dict get [lindex $whole 0] ngspice_delay_ns] * 1e3}]]
    set stageInSlew [picoseconds [dict get $measured sub_slew_0]]

    set rows {}
    set input [dict get $stage from_pin]
    set index 0
    foreach link [dict get $study links] {
        incr index
        lassign $link net edge kind
        lappend rows [dict create process $process base $base run [dict get $study run] \
            instance [dict get $stage instance] cell [dict get $stage cell] stage [dict get $stage stage] index $index \
            role [pad_substages::role $map $net $edge $kind [dict get $structure ports]] net $net edge $edge kind $kind \
            in_domain [pad_substages::domain $map $joins $input] out_domain [pad_substages::domain $map $joins $net] \
            vdd_v [dict get $job vdd] iovdd_v [dict get $job iovdd] temp_c [dict get $job temp] \
            delay_ps [picoseconds [dict get $measured sub_delay_$index]] slew_ps [picoseconds [dict get $measured sub_slew_$index]] \
            in_slew_ps [picoseconds [dict get $measured sub_slew_[expr {$index - 1}]]] \
            stage_delay_ps $stageDelay stage_in_slew_ps $stageInSlew]
        set input $net
    }
    return $rows
}

# Per run and sub-stage: the delay at the base point and its least and greatest over the points
proc pad_stage_split::summary {rows base corner points fallbacks} {
    set baseKey [list [olpadpath::padtable::key [dict get $corner vdd]] [olpadpath::padtable::key [dict get $corner temp]]]
    set groups {}
    set totals {}
    set wholes {}
    foreach row $rows {
        set point [list [olpadpath::padtable::key [dict get $row vdd_v]] [olpadpath::padtable::key [dict get $row temp_c]]]
        dict lappend groups [list [dict get $row run] [dict get $row index]] [list $point [dict get $row delay_ps] $row]
        set key [list [dict get $row run] [dict get $row vdd_v] [dict get $row temp_c]]
        set total [expr {[dict exists $totals $key] ? [dict get $totals $key] : 0.0}]
        dict set totals $key [expr {$total + [dict get $row delay_ps]}]
        dict set wholes $key [dict get $row stage_delay_ps]
    }
    set where [expr {[llength $points] == 1 ? "at the base corner's own point" : "at [llength $points] points of supply and temperature"}]
    set lines [list [format "Sub-stages of the %s decks %s, iovdd %.2f V; delays in ps at 50 percent of each node's own supply" \
        $base $where [dict get $corner iovdd]]]
    lappend lines [format "%-14s %-2s %-33s %-31s %-4s %9s %-25s %-25s" run # role net edge base least greatest]
    dict for {group entries} $groups {
        set baseDelay ""
        foreach entry $entries {
            if {[lindex $entry 0] eq $baseKey} {
                set baseDelay [format %9.1f [lindex $entry 1]]
            }
        }
        set sorted [lsort -real -index 1 $entries]
        set places {}
        foreach entry [list [lindex $sorted 0] [lindex $sorted end]] {
            set row [lindex $entry 2]
            lappend places [format "%9.1f (%s V, %s C)" [lindex $entry 1] [dict get $row vdd_v] [dict get $row temp_c]]
        }
        set row [lindex $entries 0 2]
        lappend lines [format "%-14s %-2s %-33s %-31s %-4s %9s %-25s %-25s" [dict get $row run] [dict get $row index] \
            [dict get $row role] [dict get $row net] [dict get $row edge] $baseDelay {*}$places]
    }

    lappend lines "" "Sub-stage delays summed against the whole pad stage, largest difference over the points"
    set worst {}
    dict for {key total} $totals {
        set difference [expr {$total - [dict get $wholes $key]}]
        lassign $key run vdd temp
        if {![dict exists $worst $run] || abs($difference) > abs([lindex [dict get $worst $run] 0])} {
            dict set worst $run [list $difference $vdd $temp]
        }
    }
    dict for {run entry} $worst {
        lappend lines [format "  %-14s %+.3f ps at %s V, %s C" $run {*}$entry]
    }
    lappend lines "" "Runs on their fallback deck (full stop): [expr {[llength $fallbacks] > 0 ? [join $fallbacks {, }] : "none"}]"
    return $lines
}

proc pad_stage_split::main {arguments} {
    variable defaults
    variable usage
    variable columns
    if {"-help" in $arguments} {
        puts $usage
        return
    }
    set options [olpadpath::options pad_stage_split $defaults $arguments "\n$usage"]
    set start [clock milliseconds]
    if {[dict get $options -base-only] ni {0 1}} {
        error "pad_stage_split: -base-only is 0 or 1, not '[dict get $options -base-only]'"
    }
    set workers [dict get $options -workers]
    if {![string is integer -strict $workers] || $workers < 1} {
        error "pad_stage_split: -workers must be a whole number of at least 1, not '$workers'"
    }
    set process [olpadpath::process_spelling padtable [dict get $options -process]]
    if {$process ni {typ slow fast}} {
        error "pad_stage_split: -process is typ, slow or fast, not '[dict get $options -process]'"
    }

    # Base corner and grid, as padtable takes them
    set kit [olpadpath::kit::resolve [dict get $options -kit]]
    set corners [olpadpath::paths::corners_of $kit $process]
    set base [olpadpath::padtable::default_base $corners]
    set corner [dict get $corners $base]
    set vdds [dict get $options -vdd]
    if {$vdds eq ""} {
        set vdds [olpadpath::padtable::default_supplies $corners]
    }
    set temps [dict get $options -temp]
    olpadpath::padtable::check_grid $corners $vdds $temps
    set points [points $vdds $temps $corner [dict get $options -base-only]]

    # Runs caught by their arc
    set folder [file normalize [file join [dict get $options -paths] $base]]
    if {![file isdirectory $folder]} {
        error "pad_stage_split: $folder does not exist; run paths -corner $process first"
    }
    set caught [olpadpath::correlate::caught $corner $folder]
    set skip [olpadpath::correlate::expand [dict get $options -skip] $caught]
    dict for {run reason} $caught {
        puts "pad_stage_split: $run [expr {$run in $skip ? "left out" : "kept"}], caught by its arc: $reason"
    }

    # Pad stages of the kept runs, one per run
    set studies {}
    foreach study [pad_substages::studies $kit $folder $skip [dict get $corner io]] {
        if {[dict exists $studies [dict get $study run]]} {
            error "pad_stage_split: [dict get $study run] holds more than one pad stage"
        }
        dict set studies [dict get $study run] $study
    }

    # Moved decks with the sub-stage measures, each in its own folder
    set jobs {}
    foreach point $points {
        lassign $point vdd temp
        set supplies [dict create vdd $vdd iovdd [dict get $corner iovdd]]
        set moved [olpadpath::direct::jobs $kit $base $vdd $temp \
            [dict create -paths [dict get $options -paths] -sdc "" -skip $skip]]
        foreach job $moved {
            set study [dict get $studies [dict get $job name]]
            set stageNumber [dict get $study stage stage]
            set text [pad_substages::read_text [file join [dict get $job dir] deck.sp]]
            set nodes [pad_substages::nodes $study $text $supplies]
            set dir [file normalize [file join [dict get $options -out] $base [dict get $job name] [file tail [dict get $job dir]]]]
            olpadpath::pool::prepare $dir [pad_substages::deck $text $stageNumber $nodes] [dict get $kit spiceinit]
            lappend jobs [dict merge $job [dict create name [dict get $job name]/[file tail $dir] dir $dir \
                fallback [pad_substages::deck [dict get $job fallback] $stageNumber $nodes] \
                study $study iovdd [dict get $corner iovdd]]]
        }
    }
    olpadpath::pool::run $jobs -workers $workers -label pad_stage_split -cache [dict get $options -cache]

    # Rows and summary
    set rows {}
    set fallbacks {}
    foreach job $jobs {
        lappend rows {*}[rows $job $process $base]
        if {[pad_substages::read_text [file join [dict get $job dir] deck.sp]] eq [dict get $job fallback]} {
            lappend fallbacks [dict get $job name]
        }
    }
    set lines [list [join $columns ,]]
    foreach row $rows {
        lappend lines [join [lmap column $columns {field [dict get $row $column]}] ,]
    }
    set path [file join [dict get $options -out] substages_$process.csv]
    olpadpath::write_files [dict create $path [join $lines \n]]
    puts [join [summary $rows $base $corner $points $fallbacks] \n]
    olpadpath::report::done pad_stage_split [list $path "[llength $jobs] run folders in [dict get $options -out]"] $start
}

if {[catch {pad_stage_split::main $argv} message]} {
    puts stderr $message
    exit 1
}
exit 0
