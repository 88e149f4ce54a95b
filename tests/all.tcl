# Runs every tests/*.test. A failing test whose name stands on signoff/pending
# as tests:NAME is a listed miss and does not fail the run; a listed test that
# passes does, because its row must then come off the list.
package require tcltest

set ::olpadpathTests(here) [file dirname [file normalize [info script]]]
set ::olpadpathTests(top) [file dirname $::olpadpathTests(here)]

# Test files that take most of the run, with their seconds on one busy core pair; the others
# count 2 s each. A whole run splits the files by these into two runs of this script side by
# side, each in its own process with its own scratch folders.
set ::olpadpathTests(weights) {fit 70 designpaths 32 correlate 23 direct 21 sweep 18 charlib 16 padmodel 14 paths 9 derate 9 loads 8 padtable 6 pool 5 drive 4}
set ::olpadpathTests(parts) 2

# Totals, failed test names and file errors of one run's printed text
proc olpadpathTests_figures {text} {
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
        return ""
    }
    set names [lsort -unique [lmap line [regexp -all -inline -line {^==== \S+ .* FAILED$} $text] {lindex $line 1}]]
    return [dict create total $total passed $passed skipped $skipped names $names fileErrors [regexp -all -line {^Test file error} $text]]
}

if {[llength $argv] == 0 && ![info exists ::env(OLPADPATH_TESTS_PART)]} {
    # SPLIT RUN
    set files [lsort [lmap path [glob -directory $::olpadpathTests(here) *.test] {file tail $path}]]
    set costs [lmap file $files {
        set name [file rootname $file]
        list $file [expr {[dict exists $::olpadpathTests(weights) $name] ? [dict get $::olpadpathTests(weights) $name] : 2}]
    }]
    set parts [lrepeat $::olpadpathTests(parts) {}]
    set loads [lrepeat $::olpadpathTests(parts) 0]
    foreach item [lsort -integer -decreasing -index 1 $costs] {
        set least [lsearch -exact $loads [tcl::mathfunc::min {*}$loads]]
        lset parts $least [linsert [lindex $parts $least] end [lindex $item 0]]
        lset loads $least [expr {[lindex $loads $least] + [lindex $item 1]}]
    }
    set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set channels {}
    set outputs {}
    foreach part $parts index [lsearch -all $parts *] {
        set output [file join $tmp olpadpath-tests-[pid]-part$index.txt]
        set ::env(OLPADPATH_TESTS_PART) $index
        lappend channels [open |[list [info nameofexecutable] [info script] -file $part >& $output] w]
        lappend outputs $output
    }
    unset ::env(OLPADPATH_TESTS_PART)

    # a part that fails exits 1, which close reports; its text decides
    set total 0
    set passed 0
    set skipped 0
    set failedNames {}
    set fileErrors 0
    foreach channel $channels output $outputs {
        catch {close $channel}
        if {![file readable $output]} {
            puts "a part of the test run wrote no output"
            exit 1
        }
        set channel [open $output r]
        set text [read $channel]
        close $channel
        file delete $output
        puts -nonewline $text
        set figures [olpadpathTests_figures $text]
        if {$figures eq ""} {
            puts "a part of the test run printed no totals"
            exit 1
        }
        incr total [dict get $figures total]
        incr passed [dict get $figures passed]
        incr skipped [dict get $figures skipped]
        incr fileErrors [dict get $figures fileErrors]
        lappend failedNames {*}[dict get $figures names]
    }
    set failedNames [lsort -unique $failedNames]
} else {
    # ONE RUN
    set ::olpadpathTests(log) [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] olpadpath-tests-[pid].txt]

    set ::olpadpathTests(scratch) [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] olpadpath-tests-[pid]]
    file mkdir $::olpadpathTests(scratch)
    tcltest::configure -testdir $::olpadpathTests(here) -tmpdir $::olpadpathTests(scratch) -singleproc 1 -outfile $::olpadpathTests(log) -errfile $::olpadpathTests(log) {*}$argv
    tcltest::runAllTests
    close [tcltest::outputChannel]

    set channel [open $::olpadpathTests(log) r]
    set text [read $channel]
    close $channel
    file delete $::olpadpathTests(log)
    file delete -force $::olpadpathTests(scratch) [file join [file dirname $::olpadpathTests(scratch)] olpadpath-scratch-[pid]]
    puts -nonewline $text
    set figures [olpadpathTests_figures $text]
    if {$figures eq ""} {
        puts "no test totals were printed"
        exit 1
    }
    dict with figures {
        set failedNames $names
    }
}

# LISTED MISSES
set listed {}
set pending [file join $::olpadpathTests(top) signoff pending]
if {[file readable $pending]} {
    set channel [open $pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests:(\S+)\s} $line -> name]} {
            lappend listed $name
        }
    }
    close $channel
}

# VERDICT
set misses [lmap name $failedNames {expr {$name in $listed ? $name : [continue]}}]
set unlisted [lmap name $failedNames {expr {$name in $listed ? [continue] : $name}}]
set stale {}
if {[llength $argv] == 0} {
    set stale [lmap name $listed {expr {$name in $failedNames ? [continue] : $name}}]
}
foreach name $misses {
    puts "listed miss (signoff/pending): $name"
}
foreach name $stale {
    puts "listed on signoff/pending but passed or absent, so the row must come off: $name"
}
if {$skipped > 0} {
    puts "$skipped tests were skipped"
}
puts "[llength $misses] listed misses"
puts "$passed passed, [llength $unlisted] failed"
exit [expr {[llength $unlisted] > 0 || $fileErrors > 0 || [llength $stale] > 0 || $total == 0 || $skipped > 0}]
