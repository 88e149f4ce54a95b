source [file join [file dirname [file normalize [info script]]] common.tcl]

set entry [file join $topDir bin olpadpath]

test cli-1.1 {every command answers -help from tclsh} -body {
    lmap command {sweep fit playback pending} {
        regexp "usage: olpadpath $command" [exec tclsh $entry $command -help]
    }
} -result {1 1 1 1}

test cli-1.2 {an unknown option fails and names itself} -body {
    exec tclsh $entry fit -colour blue
} -returnCodes error -match glob -result {*unknown option '-colour'*}

test cli-1.3 {an unknown command fails} -body {
    exec tclsh $entry tune
} -returnCodes error -match glob -result {*unknown command 'tune'*}

test cli-1.4 {options must come in pairs} -body {
    exec tclsh $entry fit -out
} -returnCodes error -match glob -result {*options come in pairs*}

test cli-1.5 {the same Tcl file serves inside sta} -body {
    set script [file join [scratch cli] sta.tcl]
    set channel [open $script w]
    puts $channel "source [list [file join $topDir bin olpadpath.tcl]]"
    puts $channel "olpadpath fit -help"
    close $channel
    regexp {usage: olpadpath fit} [exec sta -no_init -exit $script 2>@1]
} -result 1

test cli-1.6 {playback without a corner fails instead of guessing one} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    catch {olpadpath::main {playback -vdd 1.1 -temp 0}} message
    array set ::env $saved
    set message
} -match glob -result {*-corner is not given and SIGNOFF_PROCESS is not set*}

test cli-1.7 {fit with no corner folder fails and says to sweep first} -body {
    olpadpath::main [list fit -tables [scratch cli-empty] -out [scratch cli-fits]]
} -returnCodes error -match glob -result {*no corner folder*run sweep first*}

test cli-1.8 {fit of a named corner with no tables fails and says to sweep first} -body {
    olpadpath::main [list fit -corner tt -tables [scratch cli-empty-tt] -out [scratch cli-fits-tt]]
} -returnCodes error -match glob -result {*no device table*run sweep first*}

# HELP TEXT

proc option_line {command name} {
    return [lsearch -inline -regexp [split [olpadpath::usage $command] \n] "^  $name "]
}

test cli-2.1 {-workers names the number of cores once as its default} -body {
    lmap command {sweep playback correlate direct drive} {
        regexp -all {\(default: [^)]*\)} [option_line $command -workers] match
        list [regexp -all {\(default:} [option_line $command -workers]] $match
    }
} -result [lrepeat 5 {1 {(default: number of cores)}}]

test cli-2.2 {sweep -vdd prints the built-in lv and hv grids, with the I/O supplies of hv named} -body {
    regexp -inline {\(default: .*\)$} [lsearch -inline -regexp [split [exec tclsh $entry sweep -help] \n] {^  -vdd }]
} -result {{(default: lv grid 0.60 0.75 0.90 1.05 1.20 1.35 1.50 1.65 V, hv grid 0.90 1.20 1.50 1.80 2.10 2.40 2.70 V plus the I/O supplies 3.00 3.30 3.60 V)}}

test cli-2.3 {no option of any command prints more than one default} -body {
    set doubled {}
    foreach command [dict keys $olpadpath::commands] {
        foreach line [split [olpadpath::usage $command] \n] {
            if {[regexp -all {\(default:} $line] > 1} {
                lappend doubled "$command: [string trim $line]"
            }
        }
    }
    set doubled
} -result {}

test cli-2.4 {an option without a default prints none} -body {
    option_line direct -vdd
} -result {  -vdd       core supply in V, within the lv sweep grid (default: none)}

cleanupTests
