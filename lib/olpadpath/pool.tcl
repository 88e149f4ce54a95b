namespace eval olpadpath::pool {
    variable state
    variable digests
    variable version ""
}

proc olpadpath::pool::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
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

# Run ngspice on every job; a job is a dict with name, dir and outputs (files the run must leave).
# Workers and attempts are counts; there is no wall-clock limit.
proc olpadpath::pool::run {jobs args} {
    variable state
    set options [dict merge [dict create -workers [cores] -label ngspice -attempts 2 -quiet 0] $args]
    set workers [dict get $options -workers]
    if {![string is integer -strict $workers] || $workers < 1} {
        error "pool: -workers must be a whole number of at least 1, not '$workers'"
    }
    if {[auto_execok ngspice] eq ""} {
        error "pool: ngspice is not on PATH"
    }
    set queue {}
    set hits 0
    if {[dict exists $options -cache]} {
        # Digests live for one call only, because a file rewritten within the same second
        # keeps its modification time.
        variable digests
        array unset digests
        set jobs [lmap job $jobs {dict set job key [cache_key [dict get $job dir]]}]
        foreach job $jobs {
            if {[cache_fetch [dict get $options -cache] $job]} {
                incr hits
            } else {
                lappend queue $job
            }
        }
    } else {
        set queue $jobs
    }
    set state [dict create queue $queue running 0 done $hits failed {} total [llength $jobs] \
        attempts {} options $options finished 0]
    if {$hits > 0 && ![dict get $options -quiet]} {
        puts stderr "[dict get $options -label]: $hits of [llength $jobs] runs from the cache"
    }
    if {[llength $queue] == 0} {
        return [llength $jobs]
    }
    for {set i 0} {$i < $workers && [llength [dict get $state queue]] > 0} {incr i} {
        launch
    }
    vwait olpadpath::pool::state
    while {![dict get $state finished]} {
        vwait olpadpath::pool::state
    }
    set failed [dict get $state failed]
    if {[llength $failed] > 0} {
        set lines [lmap f $failed {format "  %s: %s" [lindex $f 0] [lindex $f 1]}]
        error "[dict get $options -label]: [llength $failed] of [llength $jobs] runs failed\n[join $lines \n]"
    }
    return [llength $jobs]
}

proc olpadpath::pool::launch {} {
    variable state
    set queue [dict get $state queue]
    set job [lindex $queue 0]
    dict set state queue [lrange $queue 1 end]
    start $job
}

proc olpadpath::pool::start {job} {
    variable state
    set dir [dict get $job dir]
    foreach output [dict get $job outputs] {
        file delete -force [file join $dir $output]
    }
    # One thread per run, and the kit name that the .spiceinit expands to load the OSDI models
    set command [list sh -c {cd "$1" && OMP_NUM_THREADS=1 PDK=ihp-sg13g2 exec ngspice -b deck.sp >ngspice.log 2>&1} sh $dir]
    set pipe [open |$command r]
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
    dict incr state running -1

    set dir [dict get $job dir]
    set log [file join $dir ngspice.log]
    # the first fault line of the log names the cause; the exit status only backs it up
    set faults [log_faults $log]
    if {$exitFault ne ""} {
        lappend faults $exitFault
    }
    foreach output [dict get $job outputs] {
        if {![file exists [file join $dir $output]]} {
            lappend faults "no output $output"
        }
    }

    set name [dict get $job name]
    set options [dict get $state options]
    if {[llength $faults] > 0 && [dict get $state attempts $name] < [dict get $options -attempts]} {
        start $job
        return
    }
    dict incr state done
    if {[llength $faults] > 0} {
        dict lappend state failed [list $name "[lindex $faults 0] (log $log)"]
    } elseif {[dict exists $options -cache]} {
        cache_store [dict get $options -cache] $job
    }
    if {![dict get $options -quiet]} {
        puts stderr [format "%s: %d/%d done, %d failed  %s" [dict get $options -label] \
            [dict get $state done] [dict get $state total] [llength [dict get $state failed]] $name]
    }
    if {[llength [dict get $state queue]] > 0} {
        launch
    } elseif {[dict get $state running] == 0} {
        dict set state finished 1
    }
    # wake the waiting caller
    set state $state
}

# CACHE

# Files a deck reads through .include and .lib, followed into the libraries themselves
proc olpadpath::pool::closure {path {seen {}}} {
    if {[dict exists $seen $path]} {
        return $seen
    }
    if {![file readable $path]} {
        error "pool: included file $path does not exist"
    }
    dict set seen $path 1
    set channel [open $path r]
    set text [read $channel]
    close $channel
    # .lib FILE SECTION reads a file, while .lib SECTION opens a section of this one
    set names [lmap {whole name} [regexp -all -inline -nocase -line {^[ \t]*\.inc(?:lude)?[ \t]+"?([^"\s]+)"?} $text] {set name}]
    lappend names {*}[lmap {whole name} [regexp -all -inline -nocase -line {^[ \t]*\.lib[ \t]+"?([^"\s]+)"?[ \t]+\S+} $text] {set name}]
    foreach name $names {
        if {[file pathtype $name] ne "absolute"} {
            set name [file join [file dirname $path] $name]
        }
        set seen [closure [file normalize $name] $seen]
    }
    return $seen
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

# Key of a run folder: its deck and .spiceinit, the digest of every file they include, the ngspice version
proc olpadpath::pool::cache_key {dir} {
    set deck [file join $dir deck.sp]
    set lines [list [ngspice_version]]
    foreach path [dict keys [closure [file normalize $deck]]] {
        lappend lines "[file tail $path] [digest $path]"
    }
    set spiceinit [file join $dir .spiceinit]
    lappend lines "spiceinit [digest $spiceinit]"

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
    set scratch [file join $dir cache.key]
    set channel [open $scratch w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return [lindex [exec sha256sum $scratch] 0]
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
