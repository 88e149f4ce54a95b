source [file join [file dirname [file normalize [info script]]] common.tcl]

# OPENSTA ON A TERMINAL

# The session runs on a pseudo-terminal from script (util-linux), because a terminal stdout
# changes how OpenSTA captures puts; a pipe or a file does not show the fault.
test interactive-1.1 {paths in a terminal sta session times one path as the tclsh route does} -body {
    if {[auto_execok script] eq ""} {
        error "script (util-linux) is not on PATH, so no terminal session can be driven"
    }
    set dir [scratch interactive-terminal]
    set pathList [file join $dir out16.paths]
    set channel [open $pathList w]
    puts $channel "out16 {get_ports pad_out16}"
    close $channel
    set common [list -corner typ_1p20V_25C -netlist [file join $casesDir padslice.v] \
        -sdc [file join $casesDir padslice.sdc] -paths $pathList]

    exec [info nameofexecutable] [file join $topDir bin olpadpath] paths {*}$common -out [file join $dir batch]
    set commands [join [list "source [list [file join $topDir bin olpadpath.tcl]]" \
        "olpadpath paths $common -out [list [file join $dir session]]" exit] \n]\n
    set transcript [exec timeout 120 script -qec "sta -no_init" /dev/null << $commands 2>@1]

    set stagePath [file join $dir session typ_1p20V_25C out16_rise stages.csv]
    if {![file exists $stagePath]} {
        error "the session wrote no stage table:\n$transcript"
    }
    set delays {}
    foreach route {batch session} {
        set sum 0.0
        set stages [olpadpath::paths::read_stages [file join $dir $route typ_1p20V_25C out16_rise stages.csv]]
        foreach stage $stages {
            set sum [expr {$sum + [dict get $stage sta_delay_ns]}]
        }
        lappend delays [format %.6f $sum]
    }
    list [llength $stages] [expr {[lindex $delays 0] == [lindex $delays 1]}] [regexp {out16\s+rise 5 stages} $transcript]
} -result {5 1 1}

cleanupTests
