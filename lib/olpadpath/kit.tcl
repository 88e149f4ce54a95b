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
            passives {
                tt {cornerRES.lib res_typ cornerCAP.lib cap_typ cornerDIO.lib dio_tt}
                ss {cornerRES.lib res_wcs cornerCAP.lib cap_wcs cornerDIO.lib dio_ss}
                ff {cornerRES.lib res_bcs cornerCAP.lib cap_bcs cornerDIO.lib dio_ff}
            }
            diodes diodes.lib
            netlists {
                stdcell libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
                io libs.ref/sg13g2_io/spice/sg13g2_io.spi
            }
            liberty {
                stdcell libs.ref/sg13g2_stdcell/lib
                io libs.ref/sg13g2_io/lib
            }
            liberty_process {typ tt slow ss fast ff}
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
    set netlists {}
    dict for {class relative} [dict get $entry netlists] {
        set path [file join $top $relative]
        if {![file readable $path]} {
            error "kit '$name': $class cell netlist $path is missing"
        }
        dict set netlists $class $path
    }
    return [dict create name $name root $top models $models spiceinit $spiceinit \
        devices $devices corners [dict get $entry corners] passives [dict get $entry passives] \
        diodes [file join $models [dict get $entry diodes]] netlists $netlists \
        liberty_corners [liberty_corners $name $top $entry]]
}

# Shipped Liberty corners: stdcell and I/O files paired by the process, core supply and temperature
# in their names, and the pair checked against both headers. The core supply and temperature come
# from the stdcell operating conditions and iovdd from the I/O voltage_map, never from a file name.
proc olpadpath::kit::liberty_corners {name top entry} {
    set folders [dict get $entry liberty]
    set stdcell {}
    foreach path [glob -nocomplain -directory [file join $top [dict get $folders stdcell]] *.lib] {
        if {[regexp {_(typ|slow|fast)_(\d+)p(\d+)V_(m?\d+)C\.lib$} [file tail $path] -> process whole fraction temp]} {
            set key [list $process [format %.2f $whole.$fraction] [string map {m -} $temp]]
            dict set stdcell $key $path
        }
    }
    set corners {}
    foreach path [glob -nocomplain -directory [file join $top [dict get $folders io]] *.lib] {
        if {![regexp {_((typ|slow|fast)_(\d+)p(\d+)V_\d+p\d+V_(m?\d+)C)\.lib$} [file tail $path] -> ioName process whole fraction temp]} {
            continue
        }
        set key [list $process [format %.2f $whole.$fraction] [string map {m -} $temp]]
        if {![dict exists $stdcell $key]} {
            continue
        }
        set stdcellPath [dict get $stdcell $key]
        set corner [regsub {^.*_((typ|slow|fast)_[^_]+_[^_]+)\.lib$} [file tail $stdcellPath] {\1}]
        if {[catch {
            set stdcellHeader [header $stdcellPath stdcell]
            set ioHeader [header $path io]
        } message]} {
            error "kit '$name': shipped corner $corner: $message"
        }
        set operating [dict get $stdcellHeader operating_conditions]
        set vdd [dict get $operating voltage]
        set celsius [dict get $operating temperature]
        set facts [list "the file names give" [lindex $key 1] [lindex $key 2] \
            "[file tail $path] gives" [dict get $ioHeader voltage_map vdd] [dict get $ioHeader operating_conditions temperature]]
        foreach {source core temperature} $facts {
            if {abs($core - $vdd) > 1e-6 || abs($temperature - $celsius) > 1e-6} {
                error "kit '$name': shipped corner $corner: [file tail $stdcellPath] gives $vdd V, $celsius C, but $source $core V, $temperature C"
            }
        }
        dict set corners $corner [dict create process [dict get $entry liberty_process $process] \
            vdd [format %.2f $vdd] iovdd [format %.2f [dict get $ioHeader voltage_map iovdd]] temp [format %g $celsius] \
            stdcell $stdcellPath io $path io_name $ioName]
    }
    if {[dict size $corners] == 0} {
        error "kit '$name': no stdcell and I/O Liberty files could be paired"
    }
    return [dict create {*}[lsort -stride 2 -index 0 $corners]]
}

# Liberty header of a kit file, read once per file and modification time
proc olpadpath::kit::header {path class} {
    variable headers
    set key [list $path $class [file mtime $path]]
    if {![info exists headers($key)]} {
        set headers($key) [olpadpath::liberty::read_header $path $class]
    }
    return $headers($key)
}

# Shipped corner of a name, which may also be the corner of its I/O file (slow_1p08V_3p0V_125C);
# "" when the kit ships no such corner
proc olpadpath::kit::shipped_corner {kit name} {
    set corners [dict get $kit liberty_corners]
    if {[dict exists $corners $name]} {
        return $name
    }
    dict for {corner info} $corners {
        if {[dict get $info io_name] eq $name} {
            return $corner
        }
    }
    return ""
}

# Library lines of every corner library that a cell deck needs at one process corner
proc olpadpath::kit::corner_lines {kit corner} {
    set lines {}
    foreach device {sg13_lv_nmos sg13_hv_nmos} {
        lassign [device_corner $kit $device $corner] library section
        lappend lines ".lib $library $section"
    }
    if {![dict exists $kit passives $corner]} {
        error "kit '[dict get $kit name]' has no resistor, capacitor and diode corners for '$corner'"
    }
    foreach {file section} [dict get $kit passives $corner] {
        set library [file join [dict get $kit models] $file]
        if {$section ni [library_sections $library]} {
            error "kit '[dict get $kit name]': $library has no section $section"
        }
        lappend lines ".lib $library $section"
    }
    return $lines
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
    lappend lines "shipped Liberty corners"
    dict for {corner info} [dict get $kit liberty_corners] {
        lappend lines {*}[corner_summary $kit $corner]
    }
    return [join $lines \n]
}

# Liberty pair, supplies and model sections of one shipped corner, as printed lines
proc olpadpath::kit::corner_summary {kit corner} {
    set info [dict get $kit liberty_corners $corner]
    set process [dict get $info process]
    set sections [lmap line [corner_lines $kit $process] {string cat [file tail [lindex $line 1]] " " [lindex $line 2]}]
    return [list [format "  %-16s %s, core %s V, iovdd %s V, %s C: %s with %s" $corner $process \
            [dict get $info vdd] [dict get $info iovdd] [dict get $info temp] \
            [file tail [dict get $info stdcell]] [file tail [dict get $info io]]] \
        "  [string repeat " " 16] models [join $sections {, }]"]
}
