#!/usr/bin/env tclsh
# The playback bench with another step between the grid supplies (the bench plays 50 mV), to
# look for misses that its steps pass over. The step must be a multiple of 10 mV, so that Vdd/2
# lies on the 5 mV gate step of the deck.
set home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $home lib]
package require olpadpath

set usage "usage: tclsh tests/studies/playback_raster.tcl STEP_MV ?playback options?"
set step [lindex $argv 0]
if {![string is integer -strict $step] || $step <= 0 || $step % 10 != 0} {
    puts stderr "playback_raster: step '$step' is not a positive multiple of 10 mV\n$usage"
    exit 1
}
set olpadpath::playback::betweenStep $step

cd $home
if {[catch {olpadpath::main [concat playback [lrange $argv 1 end]]} message]} {
    puts stderr $message
    exit 1
}
