source [file join [file dirname [file normalize [info script]]] common.tcl]

set entry [file join $topDir bin olpadpath]

test cli-1.1 {every command answers -help from tclsh} -body {
    lmap command {sweep fit playback pending loads} {
        regexp "usage: olpadpath $command" [exec tclsh $entry $command -help]
    }
} -result {1 1 1 1 1}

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
} -result {{(default: lv grid 0.60 0.75 0.90 1.05 1.20 1.35 1.50 1.65 V, hv grid 0.90 1.20 1.30 1.50 1.65 1.80 2.10 2.40 2.70 V plus the I/O supplies 3.00 3.30 3.60 V)}}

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

# OPTIONS CHECKED BEFORE ANY RUN

test cli-3.1 {an option given twice fails, naming both values} -body {
    olpadpath::main {liberty -corner typ_1p20V_25C -workers 2 -workers 3}
} -returnCodes error -match glob -result {olpadpath liberty: option -workers is given twice ('2' and '3'); give it once*}

test cli-3.2 {-workers of 0, of a word or of a fraction fails in the parser; 1 is taken} -body {
    list {*}[lmap workers {0 abc 1.5 -1} {
        catch {olpadpath::parse liberty [list -corner typ_1p20V_25C -workers $workers]} message
        set message
    }] [dict get [olpadpath::parse liberty {-corner typ_1p20V_25C -workers 1}] -workers]
} -result {{olpadpath liberty: -workers must be a whole number of at least 1, not '0'} {olpadpath liberty: -workers must be a whole number of at least 1, not 'abc'} {olpadpath liberty: -workers must be a whole number of at least 1, not '1.5'} {olpadpath liberty: -workers must be a whole number of at least 1, not '-1'} 1}

test cli-3.3 {padtable -workers 0 fails before any run folder is prepared} -body {
    set out [file join [scratch cli-padtable-workers] out]
    list [catch {olpadpath::main [list padtable -workers 0 -out $out -paths [scratch cli-padtable-paths]]} message] $message [file exists $out]
} -result {1 {olpadpath padtable: -workers must be a whole number of at least 1, not '0'} 0}

test cli-3.4 {a -report folder that is a file, or lies under one, fails in the parser; a new folder under a writable one is taken} -body {
    set dir [scratch cli-report]
    set file [write_text [file join $dir taken] ""]
    list [catch {olpadpath::parse liberty [list -corner typ_1p20V_25C -report $file]} one] $one \
        [catch {olpadpath::parse liberty [list -corner typ_1p20V_25C -report [file join $file reports]]} two] $two \
        [dict get [olpadpath::parse liberty [list -corner typ_1p20V_25C -report [file join $dir new reports]]] -report]
} -match glob -result {1 {olpadpath liberty: -report */taken is a file, not a folder} 1 {olpadpath liberty: -report */taken/reports cannot be made, because */taken is a file, not a folder} */new/reports}

test cli-3.5 {a derate SDC named where a folder stands fails in the parser} -body {
    olpadpath::parse derate [list -vdd 1.4 -temp 60 -out [scratch cli-derate-out]]
} -returnCodes error -match glob -result {olpadpath derate: -out */cli-derate-out is a folder, not a file}

test cli-3.6 {the process is taken in either spelling, and other corner names pass unchanged} -body {
    list [dict get [olpadpath::parse fit {-corner typ}] -corner] [dict get [olpadpath::parse sweep {-corner {typ slow fast sf}}] -corner] \
        [dict get [olpadpath::parse derate {-corner tt}] -corner] [dict get [olpadpath::parse padtable {-corner ss}] -corner] \
        [dict get [olpadpath::parse paths {-corner typ_1p20V_25C}] -corner] [dict get [olpadpath::parse correlate {-corner signoff}] -corner] \
        [dict get [olpadpath::parse fit {-corner all}] -corner]
} -result {tt {tt ss ff sf} typ slow typ_1p20V_25C signoff all}

test cli-3.7 {fit -corner typ looks for the tt tables} -body {
    olpadpath::main [list fit -corner typ -tables [scratch cli-typ-tables] -out [scratch cli-typ-fits]]
} -returnCodes error -match glob -result {fit: no device table in */cli-typ-tables/tt; run sweep first}

test cli-3.8 {a command run outside the kit's root says so and names the root; help still answers there} -body {
    set dir [scratch cli-elsewhere]
    set code [catch {exec sh -c {cd "$1" && tclsh "$2" derate -vdd 1.4 -temp 60} sh $dir $entry} message]
    list $code [string match "olpadpath: the working folder $dir is not the root of the kit, $topDir;*" $message] \
        [regexp {usage: olpadpath derate} [exec sh -c {cd "$1" && tclsh "$2" derate -help} sh $dir $entry]]
} -result {1 1 1}

test cli-3.9 {every report folder defaults to build/reports, so an ordinary run writes nothing committed} -body {
    lsort -unique [concat {*}[lmap command [dict keys $olpadpath::commands] {
        set line [option_line $command -report]
        expr {$line eq "" ? [continue] : [regexp -inline {\(default: [^)]*\)} $line]}
    }]]
} -result {{(default: build/reports)}}

test cli-3.10 {loads takes the process in either spelling and names nothing it writes} -body {
    list [dict get [olpadpath::parse loads {-corner ss}] -corner] [dict get [olpadpath::parse loads {-corner fast}] -corner] \
        [dict get $olpadpath::written loads]
} -result {slow fast {}}

# STAGED OUTPUT

test cli-4.1 {write_files puts every file in place, replacing the old text} -body {
    set dir [scratch cli-write]
    write_text [file join $dir a.txt] old
    olpadpath::write_files [dict create [file join $dir a.txt] new [file join $dir sub b.txt] second]
    list [read_text [file join $dir a.txt]] [read_text [file join $dir sub b.txt]] [glob -nocomplain -directory $dir *.new]
} -result [list "new\n" "second\n" {}]

test cli-4.2 {write_files that cannot write one file writes none, and the last good file stays} -body {
    set dir [scratch cli-write-failed]
    write_text [file join $dir a.txt] old
    write_text [file join $dir blocked] "a file where a folder must stand"
    set code [catch {olpadpath::write_files [dict create [file join $dir a.txt] new [file join $dir blocked b.txt] second]}]
    list $code [read_text [file join $dir a.txt]] [glob -nocomplain -directory $dir *.new]
} -result {1 old {}}

cleanupTests
