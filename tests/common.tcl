package require tcltest
namespace import -force ::tcltest::*

set testsDir [file dirname [file normalize [info script]]]
set topDir [file dirname $testsDir]
set casesDir [file join $testsDir cases]
if {[lsearch -exact $auto_path [file join $topDir lib]] < 0} {
    lappend auto_path [file join $topDir lib]
}
package require olpadpath

# Scratch folder for one test, emptied first; tests/all.tcl removes the root at the end
set scratchRoot [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] olpadpath-scratch-[pid]]

proc scratch {name} {
    set dir [file join $::scratchRoot $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Whole text of a file, and a file written from text
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
