set home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $home lib]
package require olpadpath
cd $home

set defaults [dict create -kit ihp-sg13g2 -table build/padtable/typ.csv -base typ_1p20V_25C -paths build/paths \
    -sdc tests/cases/padslice.sdc -cache build/cache -workers 3 -skip {in_fall io30_in_fall} -limit 2.5 \
    -points {1.10 0 1.25 -20 1.40 60 1.45 100}]
if {[catch {olpadpath::options padtable_midpoints $defaults $argv} options]} {
    puts stderr $options
    exit 2
}
set kit [olpadpath::kit::resolve [dict get $options -kit]]
set rows [olpadpath::padtable::read [dict get $options -table]]
set grid [olpadpath::padtable::grid $rows]
puts "table [dict get $options -table]: supplies [join [dict get $grid vdd] { }] V, temperatures [join [dict get $grid temp] { }] C"

# POINTS
# The middle of every supply interval at the middle of every temperature interval, then -points
proc middles {values} {
    set middles {}
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend middles [format %.10g [expr {($low + $high) / 2.0}]]
    }
    return $middles
}
set points {}
foreach temp [middles [dict get $grid temp]] {
    foreach vdd [middles [dict get $grid vdd]] {
        lappend points $vdd $temp
    }
}
lappend points {*}[dict get $options -points]

# RUNS
set jobs {}
foreach {vdd temp} $points {
    foreach job [olpadpath::direct::jobs $kit [dict get $options -base] $vdd $temp $options] {
        dict set job name [dict get $job name]/[file tail [dict get $job dir]]
        lappend jobs $job
    }
}

# A failed run is named in the table and fails the study, and the runs that finished are still compared
set failed {}
if {[catch {olpadpath::pool::run $jobs -workers [dict get $options -workers] -label midpoints -cache [dict get $options -cache]} message]} {
    foreach line [lrange [split $message \n] 1 end] {
        if {[regexp {^  (\S+): (.*)$} $line -> name fault]} {
            dict set failed $name $fault
        }
    }
    if {[dict size $failed] == 0} {
        error $message
    }
}

# TABLE
puts ""
puts [format "%-6s %7s  %-9s %-5s %14s %12s %9s" "V" "C" path edge "table (ps)" "direct (ps)" "error %"]
set worst {0.0 ""}
foreach job $jobs {
    if {[dict exists $failed [dict get $job name]]} {
        puts [format "%-6s %7s  %-9s %-5s  run failed: %s" [dict get $job vdd] [dict get $job temp] [dict get $job path] \
            [dict get $job edge] [dict get $failed [dict get $job name]]]
        continue
    }
    foreach stage [dict get [olpadpath::correlate::figures $job] rows] {
        if {[dict get $stage library] ne "io"} {
            continue
        }
        set vdd [dict get $job vdd]
        set temp [dict get $job temp]
        set direct [dict get $stage ngspice_delay_ns]
        set table [olpadpath::padtable::delay $rows [dict get $job path] [dict get $job edge] $vdd $temp]
        set error [expr {100 * ($table / $direct - 1)}]
        set mark [expr {abs($error) > [dict get $options -limit] ? "  over" : ""}]
        if {$temp < [lindex [dict get $grid temp] 0] || $temp > [lindex [dict get $grid temp] end]} {
            append mark "  extrapolated"
        }
        puts [format "%-6s %7s  %-9s %-5s %14.1f %12.1f %+9.2f%s" $vdd $temp [dict get $job path] [dict get $job edge] \
            [expr {1000 * $table}] [expr {1000 * $direct}] $error $mark]
        if {abs($error) > abs([lindex $worst 0])} {
            set worst [list $error "[dict get $job path] [dict get $job edge] at $vdd V, $temp C"]
        }
    }
}

puts ""
puts [format "worst error %+.2f %% (%s), limit %.1f %%" {*}$worst [dict get $options -limit]]
if {[dict size $failed] > 0} {
    puts "[dict size $failed] runs failed"
}
exit [expr {abs([lindex $worst 0]) > [dict get $options -limit] || [dict size $failed] > 0}]
