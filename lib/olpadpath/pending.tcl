namespace eval olpadpath::pending {
    # Keys of accuracy gates, which may never stand on the pending list
    variable accuracy {
        *:spec *:spec:* *:reference *:reference:* *:arcs *:arcs:* *:goals:*
        *idlow_heldout* *kit_median* *stage_median* *path_kit_error* *derated_error* *pad_drive_error*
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

proc olpadpath::pending::run {options} {
    set rows [check [dict get $options -file]]
    puts "pending: [llength $rows] rows, no accuracy gate among them"
    return [llength $rows]
}
