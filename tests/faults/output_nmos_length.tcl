# deliberate test bug: the output-stage NMOS of sg13g2_IOPadOut16mA gets twice its length
# in a run-time copy of the kit's pad netlist, build/faults/sg13g2_io.spi.
#
# The pull-down clamp subcircuit is shared by the other 16 mA pad cells, so they change too;
# sg13g2_IOPadInOut30mA has its own clamp and stays as the kit has it.
set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top lib]
package require olpadpath

set cell sg13g2_IOPadOut16mA
set kit [olpadpath::kit::resolve ihp-sg13g2]
set source [dict get $kit netlists io]
set target [file join $top build faults sg13g2_io.spi]

set channel [open $source r]
set lines [split [read $channel] \n]
close $channel

# pull-down clamp of the cell
set clamp ""
set inCell 0
foreach line $lines {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
        set inCell [expr {$name eq $cell}]
    } elseif {$inCell && [regexp -nocase {^\s*xnclamp\s.*\s(\S+)\s*$} $line -> clamp]} {
        break
    }
}
if {$clamp eq ""} {
    error "output_nmos_length: $source has no Xnclamp instance in $cell"
}

# doubled length of every NMOS in the clamp
set edited 0
set inClamp 0
set copy {}
foreach line $lines {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
        set inClamp [expr {$name eq $clamp}]
    } elseif {[regexp -nocase {^\s*\.ends} $line]} {
        set inClamp 0
    }
    if {$inClamp && [regexp {\ssg13_hv_nmos\s} $line]
        && [regexp {^(.*\sl=)([0-9.]+)um(\s.*)?$} $line -> head length tail]} {
        set line "$head[expr {2 * $length}]um$tail"
        incr edited
    }
    lappend copy $line
}
if {$edited == 0} {
    error "output_nmos_length: $clamp in $source has no sg13_hv_nmos with a length in um"
}

file mkdir [file dirname $target]
set channel [open $target w]
puts -nonewline $channel [join $copy \n]
close $channel
puts "output_nmos_length: $edited sg13_hv_nmos of $clamp at twice their length in $target"
