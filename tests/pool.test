source [file join [file dirname [file normalize [info script]]] common.tcl]

set dividerDeck {* divider
v1 1 0 1
r1 1 2 1k
r2 2 0 3k
.control
op
print v(2)
.endc
.end
}

# One prepared job in scratch, with an empty .spiceinit and no kit models
proc pool_job {name deck outputs} {
    set dir [scratch pool-$name]
    set spiceinit [file join $dir empty.spiceinit]
    close [open $spiceinit w]
    set runDir [file join $dir run]
    olpadpath::pool::prepare $runDir $deck $spiceinit
    return [dict create name $name dir $runDir outputs $outputs]
}

test pool-1.1 {a good deck passes and prints the divider voltage} -setup {
    set job [pool_job good $dividerDeck {}]
} -body {
    # 1 V over 1 kOhm and 3 kOhm: v(2) = 3 / 4 = 0.75 V
    set count [olpadpath::pool::run [list $job] -workers 1 -quiet 1]
    list $count [regexp -line {^v\(2\) = 7\.50*e-01$} [read_text [file join [dict get $job dir] ngspice.log]]]
} -cleanup {
    file delete -force [file dirname [dict get $job dir]]
    unset -nocomplain job count
} -result {1 1}

test pool-1.2 {a run leaves the environment as it found it} -setup {
    set job [pool_job environment $dividerDeck {}]
    set before [lsort -stride 2 [array get ::env]]
} -body {
    olpadpath::pool::run [list $job] -workers 1 -quiet 1
    expr {[lsort -stride 2 [array get ::env]] eq $before}
} -cleanup {
    file delete -force [file dirname [dict get $job dir]]
    unset -nocomplain job before
} -result 1

test pool-1.3 {a run folder asks ngspice for one thread, after the kit's own lines} -setup {
    set job [pool_job threads $dividerDeck {}]
} -body {
    set lines [split [string trim [read_text [file join [dict get $job dir] .spiceinit]]] \n]
    list [lindex $lines end] [llength $lines]
} -result {{set num_threads=1} 1}

test pool-2.1 {a broken deck fails with an error naming its log} -setup {
    set deck [string map {"r2 2 0 3k" "r2 2 0 3k\nzz9 2 0 bogus 5"} $dividerDeck]
    set job [pool_job broken $deck {}]
} -body {
    set code [catch {olpadpath::pool::run [list $job] -workers 1 -quiet 1} message]
    list $code [string match "*(log [file join [dict get $job dir] ngspice.log])*" $message] \
        [string match "ngspice: 1 of 1 runs failed*" $message]
} -cleanup {
    file delete -force [file dirname [dict get $job dir]]
    unset -nocomplain job deck code message
} -result {1 1 1}

test pool-2.1.1 {a failed run names the first fault line of its log, not only the exit status} -setup {
    set deck [string map {"r2 2 0 3k" "r2 2 0 3k\nzz9 2 0 bogus 5"} $dividerDeck]
    set job [pool_job broken-first $deck {}]
} -body {
    catch {olpadpath::pool::run [list $job] -workers 1 -quiet 1} message
    set first [lindex [olpadpath::pool::log_faults [file join [dict get $job dir] ngspice.log]] 0]
    list [expr {$first ne ""}] [string first "broken-first: $first (log" $message] 
} -cleanup {
    file delete -force [file dirname [dict get $job dir]]
    unset -nocomplain job deck message first
} -match glob -result {1 [0-9]*}

proc log_file {name text} {
    set dir [file join $::scratchRoot $name]
    file mkdir $dir
    set path [file join $dir ngspice.log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test pool-2.1.2 {a singular first matrix that gmin stepping solves is no fault, one left unsolved is} -body {
    set solved [log_file pool-singular-solved "Warning: singular matrix:  check node out16_nand__y\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"]
    set left [log_file pool-singular-left "Warning: singular matrix:  check node out16_nand__y\n\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"]
    set late [log_file pool-singular-late "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node a\n"]
    list [olpadpath::pool::log_faults $solved] [olpadpath::pool::log_faults $left] [olpadpath::pool::log_faults $late]
} -result {{} {{Warning: singular matrix:  check node out16_nand__y}} {{Warning: singular matrix:  check node a}}}

test pool-2.2 {a run that leaves no declared output fails} -setup {
    set job [pool_job no-output $dividerDeck {curves.txt}]
} -body {
    olpadpath::pool::run [list $job] -workers 1 -quiet 1
} -cleanup {
    file delete -force [file dirname [dict get $job dir]]
    unset -nocomplain job
} -returnCodes error -match glob -result {ngspice: 1 of 1 runs failed*no-output: no output curves.txt (log *ngspice.log)}

test pool-2.3 {-workers 0 fails} -body {
    olpadpath::pool::run {} -workers 0
} -returnCodes error -result {pool: -workers must be a whole number of at least 1, not '0'}

test pool-2.4 {the default worker count is the cores this process may use, whatever OMP_NUM_THREADS and OMP_THREAD_LIMIT say} -setup {
    set saved [array get ::env OMP_*]
} -body {
    array unset ::env OMP_*
    set plain [olpadpath::pool::cores]
    set ::env(OMP_NUM_THREADS) 1
    set ::env(OMP_THREAD_LIMIT) 1
    list [expr {[olpadpath::pool::cores] == $plain}] [expr {$plain == [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]}]
} -cleanup {
    array unset ::env OMP_*
    array set ::env $saved
} -result {1 1}

# CACHE

# A divider whose lower resistor value comes from an included file
proc cached_job {dir value} {
    set netlist [file join $dir lower.inc]
    set channel [open $netlist w]
    puts $channel "r2 2 0 $value"
    close $channel
    set deck "* divider\nv1 1 0 1\nr1 1 2 1k\n.include $netlist\n.control\nop\nprint v(2)\n.endc\n.end\n"
    set spiceinit [file join $dir empty.spiceinit]
    close [open $spiceinit w]
    olpadpath::pool::prepare [file join $dir run] $deck $spiceinit
    return [dict create name divider dir [file join $dir run] outputs {}]
}

proc divider_voltage {job} {
    regexp -line {^v\(2\)\s*=\s*(\S+)} [read_text [file join [dict get $job dir] ngspice.log]] -> value
    return $value
}

test pool-3.1 {a second run of the same deck comes from the cache with the raw log} -body {
    set dir [scratch pool-cache-hit]
    set cache [file join $dir cache]
    olpadpath::pool::run [list [cached_job $dir 3k]] -workers 1 -quiet 1 -cache $cache
    set job [cached_job $dir 3k]
    olpadpath::pool::run [list $job] -workers 1 -quiet 1 -cache $cache
    list [llength [glob -directory $cache *]] [divider_voltage $job]
} -result {1 7.500000e-01}

test pool-3.2 {a changed included file misses the cache} -body {
    set dir [scratch pool-cache-miss]
    set cache [file join $dir cache]
    olpadpath::pool::run [list [cached_job $dir 3k]] -workers 1 -quiet 1 -cache $cache
    set job [cached_job $dir 1k]
    olpadpath::pool::run [list $job] -workers 1 -quiet 1 -cache $cache
    list [llength [glob -directory $cache *]] [divider_voltage $job]
} -result {2 5.000000e-01}

test pool-3.3 {a reader changed after the run still parses the cached raw output} -body {
    set dir [scratch pool-cache-reader]
    set cache [file join $dir cache]
    olpadpath::pool::run [list [cached_job $dir 3k]] -workers 1 -quiet 1 -cache $cache
    set job [cached_job $dir 3k]
    olpadpath::pool::run [list $job] -workers 1 -quiet 1 -cache $cache
    regexp -line {^v\(2\)\s*=\s*(\S+)} [read_text [file join [dict get $job dir] ngspice.log]] -> value
    format %.3f [expr {$value * 1000}]
} -result 750.000

test pool-3.4 {a failed run is never cached} -body {
    set dir [scratch pool-cache-fail]
    set cache [file join $dir cache]
    file mkdir $cache
    set spiceinit [file join $dir empty.spiceinit]
    close [open $spiceinit w]
    olpadpath::pool::prepare [file join $dir run] "* broken\nq1 1 2 3 nosuchmodel\n.op\n.end\n" $spiceinit
    catch {olpadpath::pool::run [list [dict create name broken dir [file join $dir run] outputs {}]] -workers 1 -quiet 1 -cache $cache}
    llength [glob -nocomplain -directory $cache *]
} -result 0

test pool-3.5 {a deck including a missing file fails before any run} -body {
    set dir [scratch pool-cache-missing]
    set spiceinit [file join $dir empty.spiceinit]
    close [open $spiceinit w]
    olpadpath::pool::prepare [file join $dir run] "* missing\n.include [file join $dir none.inc]\n.op\n.end\n" $spiceinit
    olpadpath::pool::run [list [dict create name missing dir [file join $dir run] outputs {}]] -workers 1 -quiet 1 -cache [file join $dir cache]
} -returnCodes error -match glob -result {pool: included file *none.inc does not exist}

# OUTPUT AS EACH RUN FINISHES

# A transient of about 1 s, against the divider's operating point of a few ms
set slowDeck {* slow
v1 1 0 pulse(0 1 0 1n 1n 5n 10n)
r1 1 2 1k
c1 2 0 1p
.control
tran 1p 150n
.endc
.end
}

# -done commands: one that notes each job's name, one that fails on every job
proc ::collect {job} {
    lappend ::delivered [dict get $job name]
}

proc ::refuse {job} {
    error "reader: [dict get $job name] is garbled"
}

test pool-4.1 {-done gets every job once, fresh and from the cache} -body {
    set dir [scratch pool-done]
    set cache [file join $dir cache]
    set jobs [lmap name {a b c} {pool_job done-$name $dividerDeck {}}]
    set ::delivered {}
    olpadpath::pool::run $jobs -workers 2 -quiet 1 -cache $cache -done ::collect
    set fresh [lsort $::delivered]
    set ::delivered {}
    olpadpath::pool::run $jobs -workers 2 -quiet 1 -cache $cache -done ::collect
    list $fresh [lsort $::delivered]
} -result {{done-a done-b done-c} {done-a done-b done-c}}

test pool-4.2 {an error of -done is raised as it is once the run started before it ends, and no job starts after it} -body {
    set jobs [lmap name {a b c} {pool_job stop-$name $dividerDeck {}}]
    set code [catch {olpadpath::pool::run $jobs -workers 1 -quiet 1 -done ::refuse} message]
    list $code $message [lmap job $jobs {file exists [file join [dict get $job dir] ngspice.log]}]
} -result {1 {reader: stop-a is garbled} {1 1 0}}

test pool-4.2.1 {a run that ends after -done has failed is still stored in the cache} -body {
    set cache [file join [scratch pool-stop-cache] cache]
    set jobs [lmap {name value} {a 3k b 4k c 5k} {pool_job stored-$name [string map [list "r2 2 0 3k" "r2 2 0 $value"] $dividerDeck] {}}]
    catch {olpadpath::pool::run $jobs -workers 1 -quiet 1 -cache $cache -done ::refuse} message
    list $message [llength [glob -nocomplain -directory $cache *]] [lmap job $jobs {file exists [file join [dict get $job dir] ngspice.log]}]
} -result {{reader: stored-a is garbled} 2 {1 1 0}}

test pool-4.3 {a run that finishes is replaced while an earlier, longer run goes on} -body {
    # the long run starts second, so that it is neither the first nor the last run to start
    set jobs [list [pool_job fast-a $dividerDeck {}] [pool_job slow $slowDeck {}] [pool_job fast-b $dividerDeck {}] \
        [pool_job fast-c $dividerDeck {}]]
    set ::delivered {}
    olpadpath::pool::run $jobs -workers 2 -quiet 1 -done ::collect
    set ::delivered
} -result {fast-a fast-b fast-c slow}

unset dividerDeck slowDeck
cleanupTests
