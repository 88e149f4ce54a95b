namespace eval olpadpath::pool {
    variable state
    variable guard ""
    variable digests
    variable closures
    variable version ""
}

# Cores this process may use. nproc also answers with OMP_NUM_THREADS or OMP_THREAD_LIMIT where
# either is set, and OMP_NUM_THREADS=1 is how a run is held to one thread, so both are left out.
proc olpadpath::pool::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "pool: nproc cannot count the cores: $count"
    }
    return $count
}

# Prepare a run folder: the deck and a copy of the kit's own .spiceinit.
proc olpadpath::pool::prepare {dir deckText spiceinit} {
    file mkdir $dir
    foreach stale [glob -nocomplain -directory $dir *] {
        file delete -force $stale
    }
    set channel [open [file join $dir deck.sp] w]
    puts -nonewline $channel $deckText
    close $channel
    file copy -force $spiceinit [file join $dir .spiceinit]

    # ngspice sets its own OpenMP thread count (2 by default) over OMP_NUM_THREADS, and two
    # spinning threads per run on a busy 2-core machine slow each run about a hundredfold.
    set channel [open [file join $dir .spiceinit] a]
    puts $channel "\nset num_threads=1"
    close $channel
}

# Scan a finished run's log for the lines that void a run.
proc olpadpath::pool::log_faults {log} {
    if {![file readable $log]} {
        return [list "no log"]
    }
    set faults {}
    set singular ""
    set channel [open $log r]
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^\s*error|timestep too small|simulation\(s\) aborted|no such vector|cannot recover|fatal} $line]} {
            lappend faults [string trim $line]
        } elseif {[regexp -nocase {singular matrix} $line]} {
            set singular [string trim $line]
        } elseif {$singular ne "" && [regexp -nocase {^\s*Note: (dynamic gmin|true gmin|source) stepping completed} $line]} {
            # a singular first matrix of the operating point that gmin or source stepping then solved
            set singular ""
        }
    }
    close $channel
    if {$singular ne ""} {
        lappend faults $singular
    }
    return $faults
}

# A batch run ends with ngspice's time summary, or, where a .control section ran the analyses,
# with the note that says so; a log without either was cut before ngspice finished
proc olpadpath::pool::log_complete {log} {
    if {![file readable $log]} {
        return 0
    }
    set channel [open $log r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[regexp {^\s*Note: Simulation executed from \.control section} [lindex $lines end]]} {
        return 1
    }
    return [expr {[lsearch -regexp $lines {^\s*Total elapsed time}] >= 0}]
}

# Names of the measures and printed scalars of a deck, in lower case as ngspice prints them
proc olpadpath::pool::deck_measures {deck} {
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set names {}
    foreach {whole name} [regexp -all -inline -nocase -line {^[ \t]*\.?meas(?:ure)?[ \t]+\w+[ \t]+(\w+)} $text] {
        lappend names [string tolower $name]
    }
    foreach {whole name} [regexp -all -inline -nocase -line {^[ \t]*print[ \t]+(\w+)[ \t]*$} $text] {
        lappend names [string tolower $name]
    }
    return [lsort -unique $names]
}

# What voids a finished run, fresh or from the cache: a fault line of the log, a log that was cut,
# a measure of the deck that is missing or is no number, or a declared output that is missing
proc olpadpath::pool::run_faults {job} {
    set dir [dict get $job dir]
    set log [file join $dir ngspice.log]
    set faults [log_faults $log]
    if {[llength $faults] > 0 && [lindex $faults 0] eq "no log"} {
        return $faults
    }
    if {![log_complete $log]} {
        lappend faults "the log ends before ngspice finished"
    }
    set channel [open $log r]
    set text [string tolower [read $channel]]
    close $channel
    foreach name [deck_measures [file join $dir deck.sp]] {
        set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
        if {[llength $values] == 0} {
            lappend faults "measure $name is missing"
        }
        foreach {whole value} $values {
            if {![olpadpath::is_number $value]} {
                lappend faults "measure $name is '$value', not a number"
                break
            }
        }
    }
    foreach output [dict get $job outputs] {
        if {![file exists [file join $dir $output]]} {
            lappend faults "no output $output"
        }
    }
    return $faults
}

# Run ngspice on every job; a job is a dict with name, dir and outputs (files the run must leave).
# Workers and attempts are counts; there is no wall-clock limit.
#
# With -cache, the keys of the first jobs are made before any run starts and the rest while those
# run, in batches. A finished run starts the next one at once; storing its output in the cache and
# the -done command, which is called with every job whose output is ready (fresh or from the
# cache), wait until no run needs starting. The first error of a cache key, a store or the -done
# command stops the queue, and is raised as it is once the runs under way have finished.
#
# A cache entry is checked as a fresh run is, and -done is called on it as on a fresh run; an entry
# that fails either is dropped and run again, once, with one line that says so.
#
# A job may hold a fallback deck text. A run of it whose only faults are missed measures is run
# once more with that deck in its folder, which then names the deck that gave the result.
#
# SIGINT, SIGTERM and SIGHUP end every run under way, each by its own process group, and the
# call then fails with the error code {OLPADPATH STOPPED SIGNAL}.
proc olpadpath::pool::run {jobs args} {
    variable state
    set options [dict merge [dict create -workers [cores] -label ngspice -attempts 2 -quiet 0 -done ""] $args]
    set workers [dict get $options -workers]
    if {![string is integer -strict $workers] || $workers < 1} {
        error "pool: -workers must be a whole number of at least 1, not '$workers'"
    }
    if {[auto_execok ngspice] eq ""} {
        error "pool: ngspice is not on PATH"
    }
    foreach tool {setsid kill} {
        if {[auto_execok $tool] eq ""} {
            error "pool: $tool is not on PATH"
        }
    }
    if {[dict exists $options -cache]} {
        # Digests and include closures live for one call only, because a file rewritten within
        # the same second keeps its modification time.
        variable digests
        variable closures
        array unset digests
        array unset closures
    }
    set state [dict create queue $jobs running 0 settling 0 done 0 hits 0 failed {} total [llength $jobs] \
        attempts {} options $options finished 0 stop "" keyed 0 ahead "" pipes {} signal "" fellback {}]
    trap_signals
    try {
        fill
        while {![dict get $state finished]} {
            vwait olpadpath::pool::state
        }
    } finally {
        release_signals
    }
    if {[dict get $state ahead] ne ""} {
        after cancel [dict get $state ahead]
    }
    if {[dict get $state signal] ne ""} {
        set signal [dict get $state signal]
        return -code error -errorcode [list OLPADPATH STOPPED $signal] \
            "[dict get $options -label]: stopped by $signal; the [llength [dict get $state ended]] runs under way were ended, and [dict get $state done] of [llength $jobs] runs had finished"
    }
    set hits [dict get $state hits]
    if {$hits > 0 && ![dict get $options -quiet]} {
        puts stderr "[dict get $options -label]: $hits of [llength $jobs] runs from the cache"
    }
    set failed [dict get $state failed]
    if {[llength $failed] > 0} {
        set lines [lmap f $failed {format "  %s: %s" [lindex $f 0] [lindex $f 1]}]
        error "[dict get $options -label]: [llength $failed] of [llength $jobs] runs failed\n[join $lines \n]"
    }
    if {[dict get $state stop] ne ""} {
        lassign [dict get $state stop] message info code
        return -code error -errorinfo $info -errorcode $code $message
    }
    return [llength $jobs]
}

# Start jobs until every worker is busy or the queue is empty; a job found in the cache is settled
# without a run
proc olpadpath::pool::fill {} {
    variable state
    set options [dict get $state options]
    while {[dict get $state stop] eq "" && [dict get $state running] < [dict get $options -workers]
            && [llength [dict get $state queue]] > 0} {
        if {[dict exists $options -cache] && ![key_queue]} {
            break
        }
        set queue [dict get $state queue]
        set job [lindex $queue 0]
        dict set state queue [lrange $queue 1 end]
        if {![dict exists $options -cache]} {
            start $job
        } elseif {[catch {cache_fetch [dict get $options -cache] $job} hit]} {
            halt $hit $::errorInfo $::errorCode
        } elseif {$hit && [llength [set faults [run_faults $job]]] > 0} {
            drop $job [lindex $faults 0]
        } elseif {$hit} {
            dict incr state done
            dict incr state hits
            settle_later [dict replace $job cached 1] 0
        } else {
            start $job
        }
    }
    # the next batch of keys is made while the runs go on
    if {[dict exists $options -cache] && [dict get $state stop] eq "" && [dict get $state ahead] eq ""
            && [llength [dict get $state queue]] > 0 && ![dict exists [lindex [dict get $state queue] 0] key]} {
        dict set state ahead [after idle olpadpath::pool::key_ahead]
    }
    check_finished
}

proc olpadpath::pool::key_ahead {} {
    variable state
    dict set state ahead ""
    if {[dict get $state stop] eq "" && [llength [dict get $state queue]] > 0} {
        key_queue
    }
    check_finished
}

# Keys of the jobs at the head of the queue: as many as there are workers before the first run,
# then batches of up to 200; false after an error, which stops the queue
proc olpadpath::pool::key_queue {} {
    variable state
    if {[dict exists [lindex [dict get $state queue] 0] key]} {
        return 1
    }
    set queue [dict get $state queue]
    set count [expr {[dict get $state keyed] == 0 ? [dict get $state options -workers] : 200}]
    set batch [lrange $queue 0 [expr {$count - 1}]]
    if {[catch {cache_keys [lmap job $batch {dict get $job dir}]} keys]} {
        halt $keys $::errorInfo $::errorCode
        return 0
    }
    set index 0
    foreach key $keys {
        lset queue $index [dict replace [lindex $queue $index] key $key]
        incr index
    }
    dict set state queue $queue
    dict incr state keyed [llength $batch]
    return 1
}

# The call ends when no run is under way or settling and no job can start
proc olpadpath::pool::check_finished {} {
    variable state
    if {[dict get $state running] == 0 && [dict get $state settling] == 0
            && ([dict get $state stop] ne "" || [llength [dict get $state queue]] == 0)} {
        dict set state finished 1
    }
}

# Stop the queue on the first error; the runs under way finish
proc olpadpath::pool::halt {message info code} {
    variable state
    if {[dict get $state stop] eq ""} {
        dict set state stop [list $message $info $code]
    }
    dict set state queue {}
}

# Store a finished run's output and hand the job to -done once the event loop has nothing more
# urgent, such as a run to start
proc olpadpath::pool::settle_later {job store} {
    variable state
    dict incr state settling
    after idle [list olpadpath::pool::settle $job $store]
}

proc olpadpath::pool::settle {job store} {
    variable state
    set options [dict get $state options]
    # a run that succeeded is stored even after the queue has stopped, so that it is not run again
    if {$store && [catch {cache_store [dict get $options -cache] $job} message]} {
        halt $message $::errorInfo $::errorCode
    }
    set command [dict get $options -done]
    if {$command ne "" && [dict get $state stop] eq "" && [catch {uplevel #0 [linsert $command end $job]} message]} {
        if {[dict exists $job cached] && [dict get $state signal] eq ""} {
            # the reader refused what the cache held: that entry, not the run, is suspect
            dict incr state done -1
            dict incr state hits -1
            drop [dict remove $job cached] [lindex [split $message \n] 0]
        } else {
            halt $message $::errorInfo $::errorCode
        }
    }
    dict incr state settling -1
    check_finished
}

# Faults that are all missed or failed measures, which a later stop can cure
proc olpadpath::pool::measures_only {faults} {
    foreach fault $faults {
        if {![regexp {^(Error: measure |measure \S+ is )} $fault]} {
            return 0
        }
    }
    return 1
}

# A job whose deck missed a measure runs its fallback deck in the same folder, from the cache
# where that deck has an entry
proc olpadpath::pool::fall_back {job reason} {
    variable state
    set options [dict get $state options]
    set name [dict get $job name]
    dict set state fellback $name 1
    dict set state attempts $name 0
    set dir [dict get $job dir]
    set channel [open [file join $dir deck.sp] w]
    puts -nonewline $channel [dict get $job fallback]
    close $channel
    puts stderr "[dict get $options -label]: $name missed a measure ($reason); it runs again with its fallback deck"
    if {![dict exists $options -cache]} {
        start $job
        return
    }
    if {[catch {
        dict set job key [lindex [cache_keys [list $dir]] 0]
        set hit [cache_fetch [dict get $options -cache] $job]
    } message]} {
        dict incr state done
        halt $message $::errorInfo $::errorCode
        return
    }
    if {$hit && [llength [set faults [run_faults $job]]] == 0} {
        dict incr state done
        dict incr state hits
        settle_later [dict replace $job cached 1] 0
    } elseif {$hit} {
        drop $job [lindex $faults 0]
    } else {
        start $job
    }
}

# A cache entry that a fresh run would fail on is removed and its job run again
proc olpadpath::pool::drop {job reason} {
    variable state
    set options [dict get $state options]
    set name [dict get $job name]
    file delete -force [file join [dict get $options -cache] [dict get $job key]]
    puts stderr "[dict get $options -label]: cache entry [dict get $job key] of $name is damaged ($reason); it was dropped and the run starts again"
    start $job
}

proc olpadpath::pool::start {job} {
    variable state
    # the trap runs at the next safe point, which can fall between taking a job and starting it
    if {[dict get $state signal] ne ""} {
        return
    }
    set dir [dict get $job dir]
    foreach output [dict get $job outputs] {
        file delete -force [file join $dir $output]
    }
    # One thread per run, and the kit name that the .spiceinit expands to load the OSDI models.
    # The shell stays until ngspice ends, holding the pipe: with 'exec ngspice >ngspice.log' the
    # pipe closed as the run began, and the close that followed waited for that one run, so no
    # other finished run was seen and replaced until it ended.
    # Each run leads a process group of its own, so that a stop can end the shell and ngspice together.
    set command [list setsid sh -c {cd "$1" && OMP_NUM_THREADS=1 PDK=ihp-sg13g2 ngspice -b deck.sp >ngspice.log 2>&1} sh $dir]
    set pipe [open |$command r]
    dict set state pipes $pipe [pid $pipe]
    dict incr state running
    dict set state attempts [dict get $job name] [expr {[dict exists $state attempts [dict get $job name]] ? [dict get $state attempts [dict get $job name]] + 1 : 1}]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list olpadpath::pool::finish $pipe $job]
}

proc olpadpath::pool::finish {pipe job} {
    variable state
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set exitFault ""
    if {[catch {close $pipe} message]} {
        set exitFault "ngspice exited with an error"
    }
    dict unset state pipes $pipe
    dict incr state running -1

    set dir [dict get $job dir]
    set log [file join $dir ngspice.log]
    # the first fault line of the log names the cause; the exit status only backs it up
    set faults [run_faults $job]
    if {$exitFault ne ""} {
        lappend faults $exitFault
    }

    set name [dict get $job name]
    set options [dict get $state options]
    if {[dict get $state signal] ne ""} {
        check_finished
        set state $state
        return
    }
    if {[llength $faults] > 0 && [dict exists $job fallback] && ![dict exists $state fellback $name]
            && [measures_only $faults]} {
        fall_back $job [lindex $faults 0]
        fill
        set state $state
        return
    }
    if {[llength $faults] > 0 && [dict get $state attempts $name] < [dict get $options -attempts]} {
        start $job
        return
    }
    dict incr state done
    if {[llength $faults] > 0} {
        dict lappend state failed [list $name "[lindex $faults 0] (log $log)"]
    } else {
        settle_later $job [dict exists $options -cache]
    }
    if {![dict get $options -quiet]} {
        puts stderr [format "%s: %d/%d done, %d failed  %s" [dict get $options -label] \
            [dict get $state done] [dict get $state total] [llength [dict get $state failed]] $name]
    }
    # the next run starts before this one's output is stored or read
    fill
    # wake the waiting caller
    set state $state
}

# SIGNALS

# Tclx traps the signals in an interpreter of its own, so that its commands stay out of the
# caller's namespace; the trap holds only while a pool runs
proc olpadpath::pool::trap_signals {} {
    variable guard
    if {$guard eq ""} {
        set guard [interp create]
        if {[catch {$guard eval {package require Tclx}} message]} {
            interp delete $guard
            set guard ""
            error "pool: Tclx is needed to end the runs when a command is stopped, and it cannot be loaded: $message (Debian package tclx8.4)"
        }
        interp alias $guard stopped {} olpadpath::pool::stopped
    }
    $guard eval {signal trap {SIGINT SIGTERM SIGHUP} {stopped %S}}
}

proc olpadpath::pool::release_signals {} {
    variable guard
    if {$guard ne ""} {
        $guard eval {signal default {SIGINT SIGTERM SIGHUP}}
    }
}

# End every run under way, by its process group, and let the call finish with the signal's name
proc olpadpath::pool::stopped {signal} {
    variable state
    if {[dict get $state signal] eq ""} {
        dict set state signal $signal
        dict set state ended [dict values [dict get $state pipes]]
        halt "stopped by $signal" "" NONE
    }
    dict for {pipe id} [dict get $state pipes] {
        catch {exec kill -TERM -- -$id}
    }
    check_finished
    set state $state
}

# CACHE

# Files that a file reads through .include and .lib, followed into the libraries themselves: the
# file first, then each file in the order first met. Each file's closure is read once per call.
proc olpadpath::pool::closure {path} {
    variable closures
    if {[info exists closures($path)]} {
        return $closures($path)
    }
    if {![file readable $path]} {
        error "pool: included file $path does not exist"
    }
    # a file that includes itself, or one that includes it, meets this entry and stops there
    set closures($path) [list $path]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    # .lib FILE SECTION reads a file, while .lib SECTION opens a section of this one
    set names [lmap {whole name} [regexp -all -inline -nocase -line {^[ \t]*\.inc(?:lude)?[ \t]+"?([^"\s]+)"?} $text] {set name}]
    lappend names {*}[lmap {whole name} [regexp -all -inline -nocase -line {^[ \t]*\.lib[ \t]+"?([^"\s]+)"?[ \t]+\S+} $text] {set name}]
    set files [dict create $path 1]
    foreach name $names {
        if {[file pathtype $name] ne "absolute"} {
            set name [file join [file dirname $path] $name]
        }
        foreach file [closure [file normalize $name]] {
            dict set files $file 1
        }
    }
    set closures($path) [dict keys $files]
    return $closures($path)
}

# sha256sum digest of one file, memoised by path, modification time and size
proc olpadpath::pool::digest {path} {
    variable digests
    set stamp [list $path [file mtime $path] [file size $path]]
    if {![info exists digests($stamp)]} {
        set digests($stamp) [lindex [exec sha256sum $path] 0]
    }
    return $digests($stamp)
}

proc olpadpath::pool::ngspice_version {} {
    variable version
    if {$version eq ""} {
        catch {exec ngspice -v} text
        if {![regexp {ngspice-\S+} $text version]} {
            error "pool: cannot read the ngspice version"
        }
    }
    return $version
}

# Keys of run folders: each one's deck and .spiceinit, the digest of every file they include and
# the ngspice version, written to its cache.key and hashed. The decks, .spiceinit files and key
# files are new in every folder, so each kind is read by one sha256sum call for the whole batch.
proc olpadpath::pool::cache_keys {dirs} {
    set decks [lmap dir $dirs {file normalize [file join $dir deck.sp]}]
    set spiceinits [lmap dir $dirs {file normalize [file join $dir .spiceinit]}]
    set own [own_digests [concat $decks $spiceinits]]
    set keyFiles {}
    foreach dir $dirs deck $decks spiceinit $spiceinits {
        set lines [list [ngspice_version]]
        foreach path [closure $deck] {
            lappend lines "[file tail $path] [expr {$path eq $deck ? [dict get $own $deck] : [digest $path]}]"
        }
        lappend lines "spiceinit [dict get $own $spiceinit]"

        # the compiled device models that the .spiceinit loads
        set channel [open $spiceinit r]
        set text [read $channel]
        close $channel
        foreach {whole path} [regexp -all -inline -line {^\s*osdi\s+'?([^'\s]+)'?} $text] {
            set path [string map [list {$PDK_ROOT} [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}] {$PDK} ihp-sg13g2] $path]
            if {![file readable $path]} {
                error "pool: the .spiceinit of $dir loads $path, which does not exist"
            }
            lappend lines "[file tail $path] [digest $path]"
        }
        set keyFile [file normalize [file join $dir cache.key]]
        set channel [open $keyFile w]
        puts -nonewline $channel [join $lines \n]
        close $channel
        lappend keyFiles $keyFile
    }
    set digests [own_digests $keyFiles]
    return [lmap keyFile $keyFiles {dict get $digests $keyFile}]
}

# Stamps of prepared run folders, which stand for their results wherever the kit's root and the
# PDK lie: each is the cache key with the deck's own digest taken over its text with the root and
# $PDK_ROOT written as tokens (a bound deck names every file by its absolute path), and with the
# digest of every reader file, the Tcl that turns the raw output into figures, added.
proc olpadpath::pool::stamps {dirs readers {root ""}} {
    if {$root eq ""} {
        set root $olpadpath::home
    }
    set tokens [list [file normalize $root] {$ROOT}]
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        lappend tokens [file normalize $::env(PDK_ROOT)] {$PDK_ROOT}
    }
    # the longer path first, so that one inside the other is written as its own token
    set tokens [concat {*}[lsort -decreasing -command {apply {{a b} {expr {[string length [lindex $a 0]] - [string length [lindex $b 0]]}}}} \
        [lmap {path token} $tokens {list $path $token}]]]
    foreach reader $readers {
        if {![file readable $reader]} {
            error "pool: reader file $reader does not exist"
        }
    }
    set readerLines [lmap {path digest} [own_digests [lmap reader $readers {file normalize $reader}]] {
        string cat "reader " [file tail $path] " " $digest
    }]
    cache_keys $dirs
    set stampFiles {}
    set texts {}
    foreach dir $dirs {
        set channel [open [file join $dir deck.sp] r]
        set deck [string map $tokens [read $channel]]
        close $channel
        set deckFile [file normalize [file join $dir stamp.deck]]
        set channel [open $deckFile w]
        puts -nonewline $channel $deck
        close $channel
        lappend texts $deckFile
    }
    set deckDigests [own_digests $texts]
    foreach dir $dirs deckFile $texts {
        set channel [open [file join $dir cache.key] r]
        set lines [split [read $channel] \n]
        close $channel
        set index [lsearch -glob $lines "deck.sp *"]
        if {$index < 0} {
            error "pool: the cache key of $dir names no deck"
        }
        lset lines $index "deck.sp [dict get $deckDigests $deckFile]"
        set stampFile [file normalize [file join $dir stamp.key]]
        set channel [open $stampFile w]
        puts -nonewline $channel [join [concat $lines $readerLines] \n]
        close $channel
        lappend stampFiles $stampFile
    }
    set digests [own_digests $stampFiles]
    return [lmap stampFile $stampFiles {dict get $digests $stampFile}]
}

# sha256sum digests of files read once, {path digest ...}, from one call of the command for each
# 400 files
proc olpadpath::pool::own_digests {paths} {
    set digests {}
    set lines {}
    for {set first 0} {$first < [llength $paths]} {incr first 400} {
        lappend lines {*}[split [exec sha256sum {*}[lrange $paths $first [expr {$first + 399}]]] \n]
    }
    foreach line $lines {
        if {![regexp {^([0-9a-f]{64})  (.*)$} $line -> digest path]} {
            error "pool: sha256sum printed '$line'"
        }
        dict set digests $path $digest
    }
    foreach path $paths {
        if {![dict exists $digests $path]} {
            error "pool: sha256sum gave no digest of $path"
        }
    }
    return $digests
}

proc olpadpath::pool::cache_fetch {cache job} {
    set entry [file join $cache [dict get $job key]]
    set files [concat ngspice.log [dict get $job outputs]]
    foreach name $files {
        if {![file exists [file join $entry $name]]} {
            return 0
        }
    }
    foreach name $files {
        file copy -force [file join $entry $name] [file join [dict get $job dir] $name]
    }
    return 1
}

# Raw output only; readers always parse it again
proc olpadpath::pool::cache_store {cache job} {
    set entry [file join $cache [dict get $job key]]
    set staging $entry.[pid]
    file delete -force $staging
    file mkdir $staging
    foreach name [concat ngspice.log [dict get $job outputs]] {
        file copy -force [file join [dict get $job dir] $name] [file join $staging $name]
    }
    file delete -force $entry
    file rename $staging $entry
}
