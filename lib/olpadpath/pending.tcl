namespace eval olpadpath::pending {
    # Keys of accuracy gates, which may never stand on the pending list
    variable accuracy {
        *:spec *:spec:* *:reference *:reference:* *:arcs *:arcs:* *:goals:*
        *idlow_heldout* *idlow_between* *kit_median* *stage_median* *path_kit_error* *derated_error* *pad_drive_error*
    }
}

# Rows of the pending list as {key reason}; a row without a reason or with a malformed key fails.
proc olpadpath::pending::read_list {path} {
    if {![file readable $path]} {
        error "pending list $path does not exist"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string match "#*" [string trim $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "pending list $path line $number has no reason: '$line'"
        }
        if {![regexp {^[A-Za-z0-9_.*/+-]+(:[A-Za-z0-9_.*/+-]+){1,2}$} $key]} {
            error "pending list $path line $number: key '$key' is not NAME:ITEM or NAME:CHECK:ITEM"
        }
        lappend rows [list $key [string trim $reason]]
    }
    return $rows
}

# An accuracy row names a judged figure of the signoff run, or is a blanket NAME:* row.
proc olpadpath::pending::is_accuracy {key} {
    variable accuracy
    foreach pattern $accuracy {
        if {[string match $pattern $key]} {
            return 1
        }
    }
    set parts [split $key :]
    return [expr {[llength $parts] == 2 && [lindex $parts 1] eq "*"}]
}

proc olpadpath::pending::check {path} {
    set rows [read_list $path]
    set offending [lmap row $rows {expr {[is_accuracy [lindex $row 0]] ? [lindex $row 0] : [continue]}}]
    if {[llength $offending] > 0} {
        error "pending list $path holds accuracy gates, which may never stand on it: [join $offending {, }]"
    }
    return $rows
}

# Device and process of every devices:DEVICE/ITEM row, the process being the item's first word
# (tt of tt, tt_between or tt_cold); an item whose first word is no process of a kit fails
proc olpadpath::pending::listed_devices {rows} {
    set processes [lsort -unique [concat {*}[lmap {name kit} $olpadpath::kit::kits {dict get $kit corners}]]]
    set listed {}
    foreach row $rows {
        set key [lindex $row 0]
        if {[regexp {^devices:([^/]+)/([^/]+)$} $key -> device item]} {
            set process [lindex [split $item _] 0]
            if {$process ni $processes} {
                error "pending: row $key names no process ([join $processes {, }]) as the first word of its item"
            }
            lappend listed $device $process
        }
    }
    return $listed
}

# A device listed as a miss at a process, under any item of that process, has no record in the
# fits folder, and no configuration of that process names it, so no bench ever reads a model that misses
proc olpadpath::pending::check_configs {rows configs fits} {
    set listed [listed_devices $rows]
    foreach {device process} $listed {
        set record [olpadpath::fit::record_path $fits $device $process]
        if {[file exists $record]} {
            error "pending: $record exists, but $device stands on the pending list as a miss at $process"
        }
    }
    foreach config $configs {
        if {![file readable $config]} {
            error "pending: configuration $config does not exist"
        }
        set channel [open $config r]
        set text [join [lsearch -all -inline -not -regexp [split [read $channel] \n] {^\s*#}] \n]
        close $channel
        set processes [lsort -unique [lmap {whole process} [regexp -all -inline -line {^process\s*=\s*"(\w+)"} $text] {set process}]]
        foreach {device process} $listed {
            if {$process in $processes && [string first $device $text] >= 0} {
                error "pending: $config names $device, which stands on the pending list as a miss at $process"
            }
        }
    }
    return [llength $configs]
}

proc olpadpath::pending::run {options} {
    set rows [check [dict get $options -file]]
    set configs [lsearch -all -inline -not -glob [glob -nocomplain [dict get $options -configs]] *.limits.toml]
    if {[llength $configs] == 0} {
        error "pending: no signoff configuration matches [dict get $options -configs]"
    }
    check_configs $rows $configs [dict get $options -fits]
    puts "pending: [llength $rows] rows, no accuracy gate among them; [llength $configs] configurations name no listed device, and [dict get $options -fits] holds no listed record"
    return [llength $rows]
}
