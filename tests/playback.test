source [file join [file dirname [file normalize [info script]]] common.tcl]

test playback-1.1 {nearest picks the closer of two unequal distances} -body {
    # 1.10 is 0.05 from 1.05 and 0.10 from 1.20; 1.16 is 0.11 from 1.05 and 0.04 from 1.20
    list [olpadpath::playback::nearest 1.10 {1.05 1.20}] [olpadpath::playback::nearest 1.16 {1.05 1.20}]
} -result {1.05 1.20}

test playback-1.2 {nearest gives the same values on a grid in the other order} -body {
    list [olpadpath::playback::nearest 1.10 {1.20 1.05}] [olpadpath::playback::nearest 1.16 {1.20 1.05}]
} -result {1.05 1.20}

test playback-1.3 {a tie goes to the lower grid value} -body {
    list [olpadpath::playback::nearest 1.125 {1.05 1.20}] [olpadpath::playback::nearest 1.125 {1.20 1.05}]
} -result {1.05 1.05}

test playback-1.4 {nearest on negative temperatures} -body {
    # -20 is 20 from -40 and 45 from 25; 0 is 40 from -40 and 25 from 25
    list [olpadpath::playback::nearest -20 {-40 25 125}] [olpadpath::playback::nearest 0 {125 25 -40}]
} -result {-40 25}

test playback-1.5 {nearest on an empty grid fails} -body {
    olpadpath::playback::nearest 1.10 {}
} -returnCodes error -result {playback: empty grid}

test playback-2.1 {current_at gives the magnitude at a sweep point} -body {
    olpadpath::playback::current_at {{0.0 1.2 -1e-9} {0.6 1.2 -2.5e-4} {1.2 1.2 -5e-4}} 0.6
} -result 0.00025

test playback-2.2 {current_at on a point missing from the curve fails} -body {
    olpadpath::playback::current_at {{0.0 1.2 -1e-9} {0.6 1.2 -2.5e-4} {1.2 1.2 -5e-4}} 0.3
} -returnCodes error -result {playback: no sweep point at gate 0.3 V}

test playback-3.1 {points off the grid in supply and temperature: every length gets every grid supply and the corner supply} -body {
    set record [dict create class lv lengths_um {0.13 0.15 0.17} heldout_lengths_um {0.14 0.16} \
        supplies_v {0.60 0.75 0.90 1.05 1.20} temperatures_c {-40 25 125}]
    set plan [olpadpath::playback::points $record 1.10 0]
    lmap length {0.13 0.14 0.15 0.16 0.17} {dict get $plan $length}
} -result {{0.60 0.75 0.90 1.05 1.10 1.20} {0.60 0.75 0.90 1.05 1.10 1.20} {0.60 0.75 0.90 1.05 1.10 1.20} {0.60 0.75 0.90 1.05 1.10 1.20} {0.60 0.75 0.90 1.05 1.10 1.20}}

test playback-3.2 {points off the grid: every length is planned once} -body {
    set record [dict create class lv lengths_um {0.13 0.15 0.17} heldout_lengths_um {0.14 0.16} \
        supplies_v {0.60 0.75 0.90 1.05 1.20} temperatures_c {-40 25 125}]
    lsort -real [dict keys [olpadpath::playback::points $record 1.10 0]]
} -result {0.13 0.14 0.15 0.16 0.17}

test playback-3.3 {points at a fitted supply and temperature leave the fitted lengths out} -body {
    set record [dict create class lv lengths_um {0.13 0.15 0.17} heldout_lengths_um {0.14 0.16} \
        supplies_v {0.60 0.75 0.90 1.05 1.20} temperatures_c {-40 25 125}]
    set plan [olpadpath::playback::points $record 1.20 25]
    list [lsort -real [dict keys $plan]] [dict get $plan 0.14]
} -result {{0.14 0.16} {0.60 0.75 0.90 1.05 1.20}}

test playback-3.4 {points at a fitted supply but an off-grid temperature give the fitted lengths every grid supply once} -body {
    set record [dict create class lv lengths_um {0.13 0.15 0.17} heldout_lengths_um {0.14 0.16} \
        supplies_v {0.60 0.75 0.90 1.05 1.20} temperatures_c {-40 25 125}]
    set plan [olpadpath::playback::points $record 1.20 26]
    list [lsort -real [dict keys $plan]] [dict get $plan 0.13] [dict get $plan 0.17]
} -result {{0.13 0.14 0.15 0.16 0.17} {0.60 0.75 0.90 1.05 1.20} {0.60 0.75 0.90 1.05 1.20}}

test playback-3.4.1 {points at a fitted temperature but an off-grid supply give the fitted lengths the corner supply only} -body {
    set record [dict create class lv lengths_um {0.13 0.15 0.17} heldout_lengths_um {0.14 0.16} \
        supplies_v {0.60 0.75 0.90 1.05 1.20} temperatures_c {-40 25 125}]
    set plan [olpadpath::playback::points $record 1.10 -40]
    list [dict get $plan 0.13] [dict get $plan 0.14]
} -result {1.10 {0.60 0.75 0.90 1.05 1.10 1.20}}

test playback-3.4.2 {marks: a fitted length at a grid supply counts as such, a held-out length or an off-grid supply does not} -body {
    set record [dict create class lv lengths_um {0.13 0.15 0.17} heldout_lengths_um {0.14 0.16} \
        supplies_v {0.60 0.75 0.90 1.05 1.20} temperatures_c {-40 25 125}]
    list [olpadpath::playback::marks $record 0.13 0.90 1.10] [olpadpath::playback::marks $record 0.14 0.90 1.10] \
        [olpadpath::playback::marks $record 0.13 1.10 1.10] [olpadpath::playback::marks $record 0.15 1.20 1.20]
} -result {{0 0 1} {0 0 0} {1 1 0} {1 0 1}}

test playback-3.5 {hv points add the off-grid hv supplies on every length, even at a fitted corner} -body {
    set record [dict create class hv lengths_um {0.45 0.55 0.60} heldout_lengths_um {0.50} \
        supplies_v {0.90 1.20 1.50 1.65 1.80 2.10 2.40 2.70 3.00 3.30 3.60} temperatures_c {-40 25 125}]
    set plan [olpadpath::playback::points $record 1.20 25]
    list [dict get $plan 0.45] [dict get $plan 0.50]
} -result {{1.95 2.55 3.15 3.45} {0.90 1.20 1.50 1.65 1.80 1.95 2.10 2.40 2.55 2.70 3.00 3.15 3.30 3.45 3.60}}

test playback-3.6 {hv points at an off-grid corner give the fitted lengths every grid supply, the corner's own and the off-grid hv supplies} -body {
    set record [dict create class hv lengths_um {0.45 0.55 0.60} heldout_lengths_um {0.50} \
        supplies_v {0.90 1.20 1.50 1.65 1.80 2.10 2.40 2.70 3.00 3.30 3.60} temperatures_c {-40 25 125}]
    dict get [olpadpath::playback::points $record 1.10 0] 0.60
} -result {0.90 1.10 1.20 1.50 1.65 1.80 1.95 2.10 2.40 2.55 2.70 3.00 3.15 3.30 3.45 3.60}

# SUPPLIES BETWEEN THE GRID SUPPLIES

test playback-3.7 {between on the lv grid: every 50 mV step off the grid, from the lowest grid supply to the highest} -body {
    olpadpath::playback::between {0.60 0.75 0.90 1.05 1.20 1.35 1.50 1.65}
} -result {0.65 0.70 0.80 0.85 0.95 1.00 1.10 1.15 1.25 1.30 1.40 1.45 1.55 1.60}

test playback-3.8 {between on an uneven hv grid leaves out a grid supply that lies on a step and keeps the steps beside it} -body {
    set raster [olpadpath::playback::between {0.90 1.20 1.50 1.65 1.80 2.10}]
    list [lrange $raster 0 2] [lsearch -inline -all -regexp $raster {^1\.[5-7]}] [llength $raster]
} -result {{0.95 1.00 1.05} {1.55 1.60 1.70 1.75} 19}

test playback-3.9 {between on a grid whose ends lie off the 50 mV steps starts and ends inside the grid} -body {
    olpadpath::playback::between {0.92 1.00 1.13}
} -result {0.95 1.05 1.10}

test playback-3.10 {between on a grid given in another order gives the same steps} -body {
    olpadpath::playback::between {1.65 0.60 1.20 0.90}
} -result [olpadpath::playback::between {0.60 0.90 1.20 1.65}]

test playback-3.11 {between on a grid of one supply fails} -body {
    olpadpath::playback::between {1.20}
} -returnCodes error -result {playback: a supply grid of 1 points has nothing between its points}

test playback-3.12 {a supply counts as held-out, between or both, and one in neither list fails} -body {
    set heldout {0.60 1.10 1.20}
    set between {0.65 1.10}
    list [olpadpath::playback::point_kinds 0.60 $heldout $between] [olpadpath::playback::point_kinds 0.65 $heldout $between] \
        [olpadpath::playback::point_kinds 1.10 $heldout $between] [catch {olpadpath::playback::point_kinds 1.25 $heldout $between} message] $message
} -result {held-out between {held-out between} 1 {playback: supply 1.25 V is neither a held-out nor a between point}}

test playback-3.13 {worst_entry takes the greatest magnitude, whichever sign and order} -body {
    set entries {{0.031 a} {-0.052 b} {0.047 c}}
    list [lindex [olpadpath::playback::worst_entry $entries] 1] [lindex [olpadpath::playback::worst_entry [lreverse $entries]] 1] \
        [lindex [olpadpath::playback::worst_entry {{0.052 d} {-0.031 e}}] 1] [lindex [olpadpath::playback::worst_entry {{-0.031 e} {0.052 d}}] 1]
} -result {b b d d}

test playback-3.14 {worst_entry of equal magnitudes keeps the first, and of no entry fails} -body {
    list [lindex [olpadpath::playback::worst_entry {{0.05 first} {-0.05 second}}] 1] \
        [catch {olpadpath::playback::worst_entry {}} message] $message
} -result {first 1 {playback: no point to take the worst of}}

# A CONFIGURATION WITH ONE RECORD ABSENT

# The ff devices of the committed configuration's playback bench, and a fits folder that holds
# their records and none of sg13_lv_nmos or sg13_hv_pmos, whose ff fits miss and are listed
proc ff_setup {name} {
    global casesDir
    set dir [scratch $name]
    set fits [file join $dir fits]
    file mkdir $fits
    set text [read_text [file join $casesDir fits_record.json]]
    set config [read_text [file join $::topDir signoff olpadpath_ff.toml]]
    regexp {bin/olpadpath playback -devices "([^"]*)"} $config -> devices
    foreach device $devices {
        set record [string map [list {"device": "sg13_lv_nmos"} "\"device\": \"$device\"" {"corner": "tt"} {"corner": "ff"}] $text]
        write_text [olpadpath::fit::record_path $fits $device ff] $record
    }
    write_text [file join $dir header.spice] "* stand-in header\n.temp 25\n"
    return [list $devices [list playback -fits $fits -tables [file join $dir tables] -vdd 1.32 -temp -40 -corner ff \
        -header [file join $dir header.spice] -dir [file join $dir run] -workers 1]]
}

test playback-4.1 {the ff configuration names no device without a record, and the bench makes runs of those devices only} -setup {
    lassign [ff_setup playback-ff] devices arguments
    rename olpadpath::pool::run ::savedPoolRun
    proc olpadpath::pool::run {jobs args} {
        set ::playbackDevices [lsort -unique [lmap job $jobs {dict get $job device}]]
        error "stand-in pool: no run"
    }
} -body {
    catch {olpadpath::main [concat $arguments [list -devices $devices]]} message
    list $devices $::playbackDevices $message
} -cleanup {
    rename olpadpath::pool::run {}
    rename ::savedPoolRun olpadpath::pool::run
} -result {{sg13_lv_pmos sg13_hv_nmos} {sg13_hv_nmos sg13_lv_pmos} {stand-in pool: no run}}

test playback-4.2 {naming the device whose record is absent fails before any run, with the record's path} -setup {
    lassign [ff_setup playback-ff-absent] devices arguments
    rename olpadpath::pool::run ::savedPoolRun
    set ::playbackRuns 0
    proc olpadpath::pool::run {jobs args} {
        incr ::playbackRuns
    }
} -body {
    catch {olpadpath::main [concat $arguments [list -devices [concat $devices sg13_lv_nmos]]]} message
    list $::playbackRuns $message
} -cleanup {
    rename olpadpath::pool::run {}
    rename ::savedPoolRun olpadpath::pool::run
} -match glob -result {0 {fits record */fits/sg13_lv_nmos.ff.json does not exist}}

# SIGNOFF CORNERS

# Unseen corners {config name vdd temp process} of the committed signoff configurations
proc unseen_corners {} {
    set corners {}
    foreach config [lsort [glob -directory [file join $::topDir signoff] *.toml]] {
        foreach block [lrange [split [read_text $config] \[] 1 end] {
            if {[regexp {^corner\]\]\s+name = "(u_[^"]+)"\s+process = "(\w+)"\s+vdd = (\S+)\s+temp = (\S+)} $block -> name process vdd temp]} {
                lappend corners [list [file tail $config] $name $vdd $temp $process]
            }
        }
    }
    return $corners
}

test playback-5.1 {no unseen signoff corner lies on a sweep grid, a pad stage grid or a table temperature} -body {
    set sweepSupplies [concat [dict get $olpadpath::sweep::grids lv supplies] [dict get $olpadpath::sweep::grids hv supplies]]
    set kit [olpadpath::kit::resolve ihp-sg13g2]
    set padSupplies [concat {*}[lmap process {typ slow fast} {
        olpadpath::padtable::default_supplies [olpadpath::paths::corners_of $kit $process]
    }]]
    set onGrid {}
    set corners [unseen_corners]
    foreach corner $corners {
        lassign $corner config name vdd temp
        foreach value [concat $sweepSupplies $padSupplies] {
            if {abs($value - $vdd) < 1e-9} {
                lappend onGrid "$name supply $vdd V"
            }
        }
        if {$temp in {-40 25 125}} {
            lappend onGrid "$name temperature $temp C"
        }
    }
    list [llength $corners] [lsort -unique [lmap corner $corners {lindex $corner 0}]] $onGrid
} -result {11 {olpadpath.toml olpadpath_ff.toml olpadpath_fs.toml olpadpath_sf.toml olpadpath_ss.toml olpadpath_stdcell.toml} {}}

cleanupTests
