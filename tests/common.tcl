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

# Files under a folder left by a write that never finished: .new, .tmp and .part names
proc leftovers {dir} {
    set found {}
    foreach path [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $path]} {
            lappend found {*}[leftovers $path]
        } elseif {[regexp {\.(new|tmp|part)$} $path]} {
            lappend found $path
        }
    }
    return $found
}
