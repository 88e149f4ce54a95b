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

cleanupTests
