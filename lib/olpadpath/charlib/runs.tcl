# Run groups of points: each group {cell kind points} becomes decks of at most -per points each,
# run through the pool. Returns {results {group index -> list of value dicts} failed {cell reason}}.
# A failed run fails its cell, whose other groups are still run and read.
proc olpadpath::charlib::run_groups {setting label groups} {
    set jobs {}
    set owner {}
    set number 0
    # a round of few points is spread over every worker, a large one in decks of at most per_deck
    set total [tcl::mathop::+ 0 {*}[lmap group $groups {llength [lindex $group 2]}]]
    set per [expr {max(1, min([dict get $setting per_deck], int(ceil(double($total) / [dict get $setting workers]))))}]
    foreach group $groups {
        lassign $group cell kind points
        set facts [dict get $setting facts $cell]
        for {set first 0} {$first < [llength $points]} {incr first $per} {
            set chunk [lrange $points $first [expr {$first + $per - 1}]]
            set dir [file join [dict get $setting work] $cell [format %s_%05d $label $number]]
            olpadpath::pool::prepare $dir [deck $setting $kind $facts $chunk] [dict get $setting spiceinit]
            lappend jobs [dict create name "$cell $label [file tail $dir]" dir $dir outputs {} points $chunk group [llength $owner] cell $cell]
            incr number
        }
        lappend owner $cell
    }
    set message ""
    set begun [clock milliseconds]
    if {[llength $jobs] > 0 && [catch {olpadpath::pool::run $jobs -workers [dict get $setting workers] -label "liberty $label" \
            -cache [dict get $setting cache] -quiet [dict get $setting quiet]} message options]} {
        if {![regexp "^liberty $label: \\d+ of \\d+ runs failed" $message]} {
            return -options $options $message
        }
    }
    set results {}
    set failed {}
    foreach job $jobs {
        set group [dict get $job group]
        if {[catch {read_points [dict get $job dir] [dict get $job points]} values]} {
            dict set failed [dict get $job cell] "$label run [file tail [dict get $job dir]]: $values"
            continue
        }
        dict lappend results $group {*}$values
    }
    if {![dict get $setting quiet]} {
        set count [tcl::mathop::+ 0 {*}[lmap job $jobs {llength [dict get $job points]}]]
        puts [format "liberty: %s: %d points in %d runs, %.1f s" $label $count [llength $jobs] [expr {([clock milliseconds] - $begun) / 1000.0}]]
    }
    return [dict create results $results failed $failed]
}
