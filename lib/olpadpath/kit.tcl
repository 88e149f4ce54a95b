namespace eval olpadpath::kit {
    # Device families of each supported kit, and the corner library of each
    variable kits {
        ihp-sg13g2 {
            dir ihp-sg13g2
            models libs.tech/ngspice/models
            spiceinit libs.tech/ngspice/.spiceinit
            devices {
                sg13_lv_nmos {library cornerMOSlv.lib class lv polarity n}
                sg13_lv_pmos {library cornerMOSlv.lib class lv polarity p}
                sg13_hv_nmos {library cornerMOShv.lib class hv polarity n}
                sg13_hv_pmos {library cornerMOShv.lib class hv polarity p}
            }
            corners {tt ss ff sf fs}
        }
    }
}

proc olpadpath::kit::names {} {
    variable kits
    return [dict keys $kits]
}

# Resolve a kit name to its files; nothing else in the project knows file names inside the kit.
proc olpadpath::kit::resolve {name {root ""}} {
    variable kits
    if {![dict exists $kits $name]} {
        error "kit '$name' is not supported (supported: [join [names] {, }])"
    }
    if {$root eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "PDK_ROOT is not set, so kit '$name' cannot be found"
        }
        set root $::env(PDK_ROOT)
    }
    set entry [dict get $kits $name]
    set top [file join $root [dict get $entry dir]]
    set models [file join $top [dict get $entry models]]
    set spiceinit [file join $top [dict get $entry spiceinit]]
    foreach path [list $top $models $spiceinit] {
        if {![file exists $path]} {
            error "kit '$name': $path does not exist"
        }
    }

    set devices {}
    set sectionsOf {}
    dict for {device info} [dict get $entry devices] {
        set library [file join $models [dict get $info library]]
        if {![dict exists $sectionsOf $library]} {
            if {![file readable $library]} {
                error "kit '$name': corner library $library of $device is missing"
            }
            dict set sectionsOf $library [library_sections $library]
        }
        set found {}
        foreach section [dict get $sectionsOf $library] {
            if {[regexp {^mos_(tt|ss|ff|sf|fs)$} $section -> corner]} {
                dict set found $corner $section
            }
        }
        dict set devices $device [dict merge $info [dict create library $library sections $found]]
    }
    return [dict create name $name root $top models $models spiceinit $spiceinit \
        devices $devices corners [dict get $entry corners]]
}

proc olpadpath::kit::library_sections {path} {
    set sections {}
    set channel [open $path r]
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> section]} {
            lappend sections $section
        }
    }
    close $channel
    return $sections
}

# Corner library and section of one device at one process corner
proc olpadpath::kit::device_corner {kit device corner} {
    set devices [dict get $kit devices]
    if {![dict exists $devices $device]} {
        error "kit '[dict get $kit name]' has no device '$device' (it has: [join [dict keys $devices] {, }])"
    }
    set info [dict get $devices $device]
    if {![dict exists $info sections $corner]} {
        error "kit '[dict get $kit name]': device $device has no section for corner '$corner' in [dict get $info library]"
    }
    return [list [dict get $info library] [dict get $info sections $corner]]
}

proc olpadpath::kit::describe {kit} {
    set lines {}
    lappend lines "kit [dict get $kit name] at [dict get $kit root]"
    dict for {device info} [dict get $kit devices] {
        set corners [dict keys [dict get $info sections]]
        lappend lines [format "  %-14s %-16s %s" $device [file tail [dict get $info library]] \
            [join [lmap c $corners {dict get $info sections $c}] " "]]
    }
    return [join $lines \n]
}
