# Runs every tests/*.test in one process. A failing test whose name stands on
# signoff/pending as tests:NAME is a listed miss and does not fail the run;
# a listed test that passes does, because its row must then come off the list.
package require tcltest

set ::olpadpathTests(here) [file dirname [file normalize [info script]]]
set ::olpadpathTests(top) [file dirname $::olpadpathTests(here)]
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
set failed [lsort -unique [regexp -all -inline -line {^==== \S+ .* FAILED$} $text]]
set failedNames [lsort -unique [lmap line $failed {lindex $line 1}]]
set fileErrors [regexp -all -line {^Test file error} $text]
if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failedCount]} {
    puts "no test totals were printed"
    exit 1
}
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
