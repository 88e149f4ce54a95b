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

# -done commands: one that notes each job's name, one that fails on every job
proc ::collect {job} {
    lappend ::delivered [dict get $job name]
}

proc ::refuse {job} {
    error "reader: [dict get $job name] is garbled"
}

# refuses a job from the cache, as a reader refuses a cut table, and takes a fresh one
proc ::refuse_cached {job} {
    lappend ::delivered [dict get $job name]
    if {[dict exists $job cached]} {
        error "reader: [dict get $job name] came from the cache"
    }
}

# A step into an RC load, whose delay between 50 percent points is a .measure of the deck
set stepDeck {* step
v1 1 0 pwl 0 0 1n 1
r1 1 2 1k
c1 2 0 1p
.measure tran rc trig v(1) val=0.5 rise=1 targ v(2) val=0.5 rise=1
.tran 1p 5n
.end
}

proc step_job {dir} {
    set spiceinit [file join $dir empty.spiceinit]
    close [open $spiceinit w]
    olpadpath::pool::prepare [file join $dir run] $::stepDeck $spiceinit
    return [dict create name step dir [file join $dir run] outputs {}]
}

proc step_delay {job} {
    regexp -line {^rc\s*=\s*(\S+)} [read_text [file join [dict get $job dir] ngspice.log]] -> value
    return $value
}

# The cached log of the only entry, cut just before a pattern or just after it
proc cut_cached_log {cache pattern after} {
    set log [file join [lindex [glob -directory $cache *] 0] ngspice.log]
    set text [read_text $log]
    set at [string first $pattern $text]
    if {$at < 0} {
        error "the cached log holds no '$pattern'"
    }
    write_text $log [string range $text 0 [expr {$after ? $at + [string length $pattern] - 1 : $at - 1}]]
}

test pool-3.6 {a cached log cut before its measures is dropped and run again, with one line that says so} -body {
    set dir [scratch pool-cache-cut]
    set cache [file join $dir cache]
    olpadpath::pool::run [list [step_job $dir]] -workers 1 -quiet 1 -cache $cache
    cut_cached_log $cache "Measurements" 0
    set job [step_job $dir]
    olpadpath::pool::run [list $job] -workers 1 -quiet 1 -cache $cache
    list [step_delay $job] [olpadpath::pool::log_complete [file join [lindex [glob -directory $cache *] 0] ngspice.log]]
} -errorOutput {ngspice: cache entry * of step is damaged (the log ends before ngspice finished); it was dropped and the run starts again
} -match glob -result {7.344721e-10 1}

test pool-3.7 {a cached log cut inside a number is not read as that number} -body {
    # 7.344721e-1 parses as 0.73 s, which the reader alone would take
    set dir [scratch pool-cache-number]
    set cache [file join $dir cache]
    olpadpath::pool::run [list [step_job $dir]] -workers 1 -quiet 1 -cache $cache
    cut_cached_log $cache "7.344721e-1" 1
    set job [step_job $dir]
    olpadpath::pool::run [list $job] -workers 1 -quiet 1 -cache $cache
    step_delay $job
} -errorOutput {ngspice: cache entry * of step is damaged (the log ends before ngspice finished); it was dropped and the run starts again
} -match glob -result 7.344721e-10

test pool-3.8 {a cached entry that -done refuses is dropped and run again; the fresh run's refusal stops the call} -body {
    set dir [scratch pool-cache-reader-refuses]
    set cache [file join $dir cache]
    olpadpath::pool::run [list [step_job $dir]] -workers 1 -quiet 1 -cache $cache
    set ::delivered {}
    olpadpath::pool::run [list [step_job $dir]] -workers 1 -quiet 1 -cache $cache -done ::refuse_cached
    set first $::delivered
    set ::delivered {}
    set code [catch {olpadpath::pool::run [list [step_job $dir]] -workers 1 -quiet 1 -cache $cache -done ::refuse} message]
    list $first $code $message
} -errorOutput {ngspice: cache entry * of step is damaged (reader: step came from the cache); it was dropped and the run starts again
ngspice: cache entry * of step is damaged (reader: step is garbled); it was dropped and the run starts again
} -match glob -result {{step step} 1 {reader: step is garbled}}

# Faults of a finished run folder from a deck and a log written here
proc faults_of {name deck log} {
    set dir [scratch pool-faults-$name]
    write_text [file join $dir deck.sp] $deck
    if {$log ne ""} {
        write_text [file join $dir ngspice.log] $log
    }
    return [olpadpath::pool::run_faults [dict create name $name dir $dir outputs {}]]
}

test pool-3.9 {a run is whole when its log ends as a batch or .control run ends and every measure reads as a number} -body {
    set batchEnd "\nTotal analysis time (seconds) = 0.04\n\nTotal elapsed time (seconds) = 0.053 \n\nTotal DRAM available = 24103.859 MB.\n"
    set controlDeck "* op\nv1 1 0 1\n.control\nop\nlet id = i(v1)\nprint id\n.endc\n.end\n"
    list [faults_of batch $::stepDeck "Measurements for Transient Analysis\n\nrc                  =  7.344721e-10 targ=  1.234472e-09 trig=  5.000000e-10\n$batchEnd"] \
        [faults_of control $controlDeck "id = -1.000000e-03\n\nNote: Simulation executed from .control section \n"] \
        [faults_of cut $::stepDeck "Measurements for Transient Analysis\n\nrc                  =  7.344721e-1"] \
        [faults_of failed $::stepDeck "rc                  =  failed\n$batchEnd"] \
        [faults_of absent $::stepDeck "Measurements for Transient Analysis\n$batchEnd"] \
        [faults_of control-cut $controlDeck "id = -1.000000e-03\n"] \
        [faults_of nolog $::stepDeck ""]
} -result {{} {} {{the log ends before ngspice finished}} {{measure rc is 'failed', not a number}} {{measure rc is missing}} {{the log ends before ngspice finished}} {{no log}}}

test pool-3.10 {the measures of a deck: .measure and meas lines and printed scalars, not printed vectors} -body {
    set dir [scratch pool-measures]
    write_text [file join $dir deck.sp] "* m\n.measure tran Delay_1 trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1\n.meas tran slew_1 when v(b)=0.5\n* meas tran p9_comment find v(a) at=1n\n.control\nmeas tran p1_d1 find v(a) at=1n\nprint p1_q\nprint v(2)\nprint idsat\n.endc\n.end\n"
    olpadpath::pool::deck_measures [file join $dir deck.sp]
} -result {delay_1 idsat p1_d1 p1_q slew_1}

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

# FALLBACK DECK

# The step deck stopped at 0.5 ns, before its output crosses 50 percent, with the whole deck as fallback
proc short_step_job {dir} {
    set job [step_job $dir]
    write_text [file join [dict get $job dir] deck.sp] [string map {".tran 1p 5n" ".tran 1p 0.5n"} $::stepDeck]
    return [dict replace $job fallback $::stepDeck]
}

test pool-6.1 {a run that misses a measure runs again with its fallback deck and gives the whole deck's figure} -body {
    set job [short_step_job [scratch pool-fallback]]
    olpadpath::pool::run [list $job] -workers 1 -quiet 1
    list [step_delay $job] [expr {[read_text [file join [dict get $job dir] deck.sp]] eq $::stepDeck}]
} -errorOutput "ngspice: step missed a measure (Error: measure  rc  trig(TARG) : out of interval); it runs again with its fallback deck\n" \
    -result {7.344721e-10 1}

test pool-6.2 {with the cache, the fallback deck's entry serves the next call} -body {
    set dir [scratch pool-fallback-cache]
    set cache [file join $dir cache]
    olpadpath::pool::run [list [short_step_job $dir]] -workers 1 -quiet 1 -cache $cache
    set job [short_step_job $dir]
    set runs [olpadpath::pool::run [list $job] -workers 1 -quiet 0 -cache $cache]
    list [llength [glob -directory $cache *]] [step_delay $job]
} -errorOutput {*ngspice: 1 of 1 runs from the cache*} -match glob -result {1 7.344721e-10}

test pool-6.3 {a fault other than a measure never takes the fallback, and a fallback that misses too fails} -body {
    set dir [scratch pool-fallback-broken]
    set broken [step_job $dir]
    write_text [file join [dict get $broken dir] deck.sp] [string map {"c1 2 0 1p" "c1 2 0 1p\nzz9 2 0 bogus 5"} $::stepDeck]
    set code [catch {olpadpath::pool::run [list [dict replace $broken fallback $::stepDeck]] -workers 1 -quiet 1} message]
    set short [short_step_job [scratch pool-fallback-short]]
    set codeShort [catch {olpadpath::pool::run [list [dict replace $short fallback [string map {".tran 1p 5n" ".tran 1p 0.6n"} $::stepDeck]]] -workers 1 -quiet 1} messageShort]
    list $code [string match "*zz9*" [read_text [file join [dict get $broken dir] deck.sp]]] $codeShort [string match "*step: Error: measure  rc *" $messageShort]
} -result {1 1 1 1}

# STAMPS

# A run folder under a root whose deck includes a copy of one of the kit's model files, by its
# absolute path under that root, and the kit's own diode library by its path under PDK_ROOT
proc stamped_run {root {deckText ""}} {
    file mkdir [file join $root models]
    set model [file join $root models diodes.lib]
    if {![file exists $model]} {
        file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models diodes.lib] $model
    }
    if {$deckText eq ""} {
        set deckText "* stamped\n.include $model\n.include [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_esd.lib]\nv1 1 0 1\nr1 1 0 1k\n.op\n.end\n"
    }
    set spiceinit [file join $root empty.spiceinit]
    close [open $spiceinit w]
    olpadpath::pool::prepare [file join $root build run] $deckText $spiceinit
    return [file join $root build run]
}

test pool-7.1 {a run's stamp is the same under another root, and its deck text counts} -body {
    set readers [list [file join $topDir lib olpadpath padtable.tcl]]
    set first [scratch pool-stamp-root-a]
    set second [scratch pool-stamp-root-b-at-another-depth/inner]
    set a [olpadpath::pool::stamps [list [stamped_run $first]] $readers $first]
    set b [olpadpath::pool::stamps [list [stamped_run $second]] $readers $second]
    set deck [read_text [file join $second build run deck.sp]]
    set c [olpadpath::pool::stamps [list [stamped_run $second [string map {"r1 1 0 1k" "r1 1 0 2k"} $deck]]] $readers $second]
    list [expr {$a eq $b}] [expr {$a eq $c}] [regexp {^[0-9a-f]{64}$} $a]
} -result {1 0 1}

test pool-7.2 {one byte changed in a copied model file changes the stamp} -body {
    set root [scratch pool-stamp-model]
    set readers [list [file join $topDir lib olpadpath padtable.tcl]]
    set before [olpadpath::pool::stamps [list [stamped_run $root]] $readers $root]
    set model [file join $root models diodes.lib]
    set text [read_text $model]
    set at [string first "0" $text]
    write_text $model [string replace $text $at $at 1]
    set after [olpadpath::pool::stamps [list [stamped_run $root]] $readers $root]
    expr {$before ne $after}
} -result 1

test pool-7.3 {one line changed in a reader changes the stamp, and a missing reader fails} -body {
    set root [scratch pool-stamp-reader]
    set reader [file join $root padtable.tcl]
    file copy [file join $topDir lib olpadpath padtable.tcl] $reader
    set before [olpadpath::pool::stamps [list [stamped_run $root]] [list $reader] $root]
    write_text $reader [string map {"# FILE" "# TABLE FILE"} [read_text $reader]]
    set after [olpadpath::pool::stamps [list [stamped_run $root]] [list $reader] $root]
    list [expr {$before ne $after}] [catch {olpadpath::pool::stamps [list [stamped_run $root]] [list [file join $root none.tcl]] $root} message] $message
} -match glob -result {1 1 {pool: reader file */none.tcl does not exist}}

# A STOPPED COMMAND

# A stand-in for ngspice that notes its process id in the run folder and waits
proc waiting_ngspice {dir} {
    file mkdir $dir
    set path [file join $dir ngspice]
    write_text $path "#!/bin/sh\necho \$\$ >> started\nexec sleep 600\n"
    file attributes $path -permissions 0755
    return $dir
}

# Process ids that the stand-in noted under a folder, once as many as wanted have started
proc started_runs {dir wanted} {
    for {set poll 0} {$poll < 400} {incr poll} {
        set ids [concat {*}[lmap file [glob -nocomplain -directory $dir */*/started] {read_text $file}]]
        if {[llength $ids] >= $wanted} {
            return $ids
        }
        after 50
    }
    error "fewer than $wanted runs started under $dir"
}

# A process that is still running: one that has ended but waits to be reaped is not
proc running {id} {
    if {[catch {open /proc/$id/stat r} channel]} {
        return 0
    }
    set stat [read $channel]
    close $channel
    return [expr {[lindex [string range $stat [string last ")" $stat]+1 end] 0] ne "Z"}]
}

foreach {number signal status} {5.1 TERM 143 5.2 INT 130} {
    test pool-$number "SIG$signal ends the runs under way, and the command exits with $status" -body {
        set dir [scratch pool-signal-$signal]
        set fake [waiting_ngspice [file join $dir bin]]
        set command [open |[list env PATH=$fake:$::env(PATH) tclsh [file join $topDir bin olpadpath] drive -dir [file join $dir runs] -workers 2 2>@1] r]
        set ids [started_runs [file join $dir runs] 2]
        exec kill -$signal [pid $command]
        set output [read $command]
        set code [catch {close $command} message options]
        # a signal is taken at once, but the process may still be exiting
        for {set poll 0} {$poll < 100} {incr poll} {
            set alive [lmap id $ids {expr {[running $id] ? $id : [continue]}}]
            if {[llength $alive] == 0} {
                break
            }
            after 20
        }
        list [llength $ids] [lindex [dict get $options -errorcode] end] [string trim $output] $alive
    } -result [list 2 $status "drive: stopped by SIG$signal; the 2 runs under way were ended, and 0 of 18 runs had finished" {}]
}

test pool-5.3 {a job taken off the queue after a stop is never started} -body {
    set job [pool_job after-stop $dividerDeck {}]
    set olpadpath::pool::state [dict create running 0 settling 0 queue {} stop "" signal SIGTERM pipes {} attempts {} \
        options [dict create -workers 1 -label ngspice] finished 0]
    olpadpath::pool::start $job
    list [dict get $olpadpath::pool::state running] [dict size [dict get $olpadpath::pool::state pipes]] \
        [file exists [file join [dict get $job dir] ngspice.log]]
} -cleanup {
    file delete -force [file dirname [dict get $job dir]]
} -result {0 0 0}

unset dividerDeck slowDeck stepDeck
cleanupTests
