package require Tcl 8.6

namespace eval olpadpath {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable commands {
        sweep {
            summary "sweep the devices of a kit and write Idsat, Idhigh, Idlow, Ideff and Vtsat tables"
            options {
                -kit ihp-sg13g2 "kit name"
                -devices {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos} "devices to sweep"
                -corner {tt ss ff sf fs} "process corners"
                -lengths nominal+adjacent "nominal+adjacent, or a list of lengths in um"
                -vdd "" "supplies: {lv {...} hv {...}}, or a bare list for the lv class (hv always holds the I/O supplies)"
                -temp {-40 25 125} "temperatures in C"
                -workers "" "parallel ngspice runs (default: number of cores)"
                -out build/devices "folder of the device tables"
                -cache build/cache "folder of the ngspice result cache"
                -benchmark "" "file for the job count, wall time, CPU time and pool efficiency"
            }
        }
        fit {
            summary "fit Idlow/Idsat = f(X) per device and corner, with the screening list and report"
            options {
                -devices all "devices to fit, or all"
                -corner all "process corners, or all found in the tables folder"
                -form cubic "form of f(X): quadratic, cubic, quartic, logquadratic, logcubic"
                -tables build/devices "folder of the device tables"
                -out fits "folder of the fits"
                -report build/reports "folder of the fit report"
                -pending signoff/pending "the pending list; a device and process listed there as a miss is written under -listed"
                -listed build/fits_listed "folder of the fits of listed misses, kept out of -out"
            }
        }
        playback {
            summary "play f(X) back against fresh ngspice runs at held-out points (a signoff bench)"
            options {
                -kit ihp-sg13g2 "kit name"
                -devices {sg13_lv_nmos sg13_lv_pmos} "devices to play back"
                -fits fits "folder of the fits"
                -tables build/devices "folder of the device tables"
                -vdd "" "supply of the point (default: SIGNOFF_VDD)"
                -temp "" "temperature in C (default: SIGNOFF_TEMP)"
                -corner "" "process corner (default: SIGNOFF_PROCESS)"
                -header "" "model header deck (default: SIGNOFF_HEADER)"
                -dir "" "run folder (default: SIGNOFF_DIR)"
                -workers "" "parallel ngspice runs (default: number of cores)"
            }
        }
        paths {
            summary "time the pad paths in OpenSTA on the kit's Liberty and emit their path decks"
            options {
                -kit ihp-sg13g2 "kit name"
                -netlist tests/cases/padslice.v "Verilog netlist of the slice"
                -sdc "" "constraints of the slice (default: the netlist's name with _PROCESS.sdc, or with .sdc at tt)"
                -paths "" "path list (default: the netlist's name with _PROCESS.paths where that file exists, else with .paths)"
                -corner typ "shipped corners: a process (typ, slow, fast) or one corner name"
                -out build/paths "folder of the path runs"
            }
        }
        loads {
            summary "the largest port load of each pad output pin within its max_capacitance and max_transition at every shipped corner of a process"
            options {
                -kit ihp-sg13g2 "kit name"
                -netlist tests/cases/padslice.v "Verilog netlist with the pad cells"
                -sdc "" "constraints that OpenSTA times the c2p slews with (default: the netlist's name with _PROCESS.sdc, or with .sdc at tt)"
                -corner typ "process whose shipped corners are all held, in either spelling (typ or tt, slow or ss, fast or ff)"
            }
        }
        correlate {
            summary "run the path decks in ngspice and compare them with OpenSTA on the kit's Liberty"
            options {
                -kit ihp-sg13g2 "kit name"
                -corner typ "shipped corners: a process, one corner name, or signoff for SIGNOFF_CORNER"
                -paths build/paths "folder of the path runs"
                -sdc "" "constraints of the slice, for the port loads (default: slice.sdc, the copy that paths keeps in the corner's folder)"
                -report build/reports "folder of the correlation report"
                -cache build/cache "folder of the ngspice result cache"
                -leave_out arc "path runs (NAME_EDGE) kept out of the figures and of k, each listed on the pending list as paths:NAME/EDGE; the word arc stands for the runs caught by their arc, a pad-to-core arc on a rising pad edge whose kit table is flat in input transition or whose ngspice stage delay is negative"
                -pending signoff/pending "the pending list, which must hold every run left out"
                -workers "" "parallel ngspice runs (default: number of cores)"
            }
        }
        direct {
            summary "run a shipped corner's path decks in ngspice at another core supply and temperature"
            options {
                -kit ihp-sg13g2 "kit name"
                -vdd "" "core supply in V, within the lv sweep grid"
                -temp "" "temperature in C, marked as extrapolated outside the shipped corners' range"
                -corner typ "process of the shipped corners"
                -base "" "shipped corner whose decks are run (default: the nearest core supply)"
                -paths build/paths "folder of the path runs"
                -sdc "" "constraints of the slice, for the port loads (default: slice.sdc, the copy that paths keeps in the corner's folder)"
                -cache build/cache "folder of the ngspice result cache"
                -report build/reports "folder of the direct report, direct_PROCESS_VDDV_TEMPC.txt"
                -workers "" "parallel ngspice runs (default: number of cores)"
            }
        }
        derate {
            summary "set_timing_derate lines that carry a shipped corner's paths to a core supply and temperature"
            options {
                -kit ihp-sg13g2 "kit name"
                -vdd "" "core supply in V, within the supplies of the pad stage table (1.05 to 1.65 V with its default grid); a factor above 2.0 is refused"
                -temp "" "temperature in C; outside -40 to 125 C it is marked as extrapolated"
                -corner typ "process of the shipped corners"
                -base "" "shipped corner derated from (default: the least CV/Ideff scaling)"
                -paths build/paths "folder of the path runs, with k.csv of each shipped corner"
                -tables build/devices "folder of the device tables"
                -fits fits "folder of the fits"
                -padtable build/padtable "folder of the pad stage delay tables"
                -sdc "" "constraints of the slice (default: slice.sdc, the copy that paths keeps in the base corner's folder, beside the netlist slice.v and path list slice.paths that it reads there)"
                -leave_out arc "path runs (NAME_EDGE) left out, each listed on the pending list as paths:NAME/EDGE; the word arc stands for the base corner's runs caught by their arc, as correlate finds them"
                -pending signoff/pending "the pending list"
                -out "" "the derate SDC (default: build/derate/derate_PROCESS_VDD_TEMP.sdc)"
                -report build/reports "folder of the derate report"
                -compare none "direct: also run the same decks in ngspice at the target and print the errors"
                -cache build/cache "folder of the ngspice result cache"
                -workers "" "parallel ngspice runs (default: number of cores)"
            }
        }
        padtable {
            summary "run a shipped corner's path decks on a grid of core supply and temperature and tabulate the pad stage delays"
            options {
                -kit ihp-sg13g2 "kit name"
                -corner typ "process of the shipped corners, every one of which must be a grid point"
                -base "" "shipped corner whose decks are run (default: the process's corner of lowest core supply)"
                -vdd "" "core supplies in V, within the lv sweep grid (default: 1.05 1.08 1.12 1.16 1.20 1.35 1.50 1.65 and the supplies of the process's shipped corners)"
                -temp {-40 25 125} "three temperatures in C"
                -skip arc "path runs (NAME_EDGE) not run, each listed on the pending list as paths:NAME/EDGE; the word arc stands for the base corner's runs caught by their arc, a pad-to-core arc on a rising pad edge whose kit table is flat in input transition or whose stage delay in the base's correlate run is negative"
                -pending signoff/pending "the pending list, which must hold every run skipped"
                -paths build/paths "folder of the path runs"
                -sdc "" "constraints of the slice, for the port loads (default: slice.sdc, the copy that paths keeps in the corner's folder)"
                -out build/padtable "folder of the table, PROCESS.csv"
                -check "" "a committed table whose stamps are held to the decks written now, with no run (padtable/slow.csv)"
                -cache build/cache "folder of the ngspice result cache"
                -workers "" "parallel ngspice runs (default: number of cores)"
            }
        }
        drive {
            summary "pad sink and source currents against the Liberty drive_current (a signoff bench)"
            options {
                -kit ihp-sg13g2 "kit name"
                -corner typ_1p20V_25C "shipped Liberty corner of the check, whatever the signoff corner"
                -cells "" "output pad cells checked (default: the 4, 16 and 30 mA cells of IOPadOut, IOPadTriOut and IOPadInOut)"
                -netlist "" "pad cell netlist (default: the kit's io netlist)"
                -dir "" "run folder (default: SIGNOFF_DIR)"
                -workers "" "parallel ngspice runs (default: number of cores)"
            }
        }
        liberty {
            summary "characterise stdcells in ngspice at one signoff corner and write their Liberty"
            options {
                -kit ihp-sg13g2 "kit name"
                -corner "" "signoff corner: a shipped one (typ_1p20V_25C) or an unseen one (u_1p40V_60C, u_ss_1p25V_0C)"
                -cells {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_buf_8 sg13g2_dfrbp_1} "stdcells to characterise"
                -max_transition 1.0 "the library's max_transition in ns, from 0.1 to 10, the top of every transition index, which starts at the fastest output transition of the cells (about 10 ps at typ_1p20V_25C); each output's max_capacitance is the load that reaches it"
                -out build/liberty "folder of the Liberty file, olpadpath_sg13g2_stdcell_CORNER.lib, and of its runs"
                -report build/reports "folder of the report, liberty_CORNER.txt"
                -name olpadpath_stdcell "signoff configuration name of the pending rows of cells left out (NAME:liberty:CELL/CORNER/present)"
                -check "" "a committed file held to the stamp of this command's inputs, with no run, and copied to -out as the corner's file where it holds"
                -pending signoff/pending "the pending list, which must hold every cell left out"
                -per_deck 24 "most points per ngspice run; a round of fewer points is spread over every worker"
                -cache build/cache "folder of the ngspice result cache"
                -workers "" "parallel ngspice runs (default: number of cores)"
            }
        }
        libcheck {
            summary "the project's own checks of a written stdcell Liberty: Yosys mapping, the slice's stdcell stages and a mapped design's whole paths in OpenSTA against ngspice"
            options {
                -kit ihp-sg13g2 "kit name"
                -check map "map: Yosys maps -design on the library alone; stages: OpenSTA on the library against direct ngspice runs of the path decks; paths: -design mapped on the library, its worst paths and the worst path through each heavy net timed in OpenSTA against ngspice runs with real load cells"
                -corner "" "signoff corner of the library, or with -check map a list of them (default: SIGNOFF_CORNER)"
                -lib "" "the Liberty file (default: build/liberty/olpadpath_sg13g2_stdcell_CORNER.lib)"
                -design "" "design that Yosys maps (default: tests/cases/libmap.v for map, tests/cases/fanout.v for paths)"
                -top "" "its top module (default: libmap for map, fanout for paths)"
                -clock clk "clock port of -design, for paths"
                -clock_transition 0.05 "clock transition in ns, for paths; within the input transitions of every table of the library"
                -input_transition 0.05 "transition of every other input in ns, for paths; within the same range"
                -worst 5 "number of worst register-to-register paths, one per endpoint, for paths"
                -heavy 16 "nets of at least this many load pins, each with the worst path through its driver, for paths"
                -runs {out16_rise out16_fall} "path runs (NAME_EDGE) whose stdcell stages are compared, on the netlist slice.v and path list slice.paths that paths keeps in the base corner's folder"
                -paths build/paths "folder of the path runs"
                -tables build/devices "folder of the device tables, for the derated stages"
                -fits fits "folder of the fits, for the derated stages"
                -padtable build/padtable "folder of the pad stage delay tables, for the derated stages"
                -pending signoff/pending "the pending list"
                -out build/libcheck "folder of the check's scripts and logs"
                -report build/reports "folder of the stage report, liberty_stages_CORNER.txt"
                -cache build/cache "folder of the ngspice result cache"
                -workers "" "parallel ngspice runs (default: number of cores)"
            }
        }
        pending {
            summary "check the pending list: every row parsed, no accuracy gate on it"
            options {
                -file signoff/pending "the pending list"
                -configs signoff/*.toml "the signoff configurations, none of which may name a device at a process where it is listed"
                -fits fits "folder of the fits, which may hold no record of a listed device"
            }
        }
    }

    # Process spellings each command takes in the other spelling
    variable spellings {
        sweep {typ tt slow ss fast ff}
        fit {typ tt slow ss fast ff}
        playback {typ tt slow ss fast ff}
        paths {tt typ ss slow ff fast}
        loads {tt typ ss slow ff fast}
        correlate {tt typ ss slow ff fast}
        direct {tt typ ss slow ff fast}
        derate {tt typ ss slow ff fast}
        padtable {tt typ ss slow ff fast}
    }

    # Options that name what a command writes
    variable written {
        sweep {-out folder -cache folder -benchmark file}
        fit {-out folder -report folder -listed folder}
        playback {-dir folder}
        paths {-out folder}
        loads {}
        correlate {-report folder -cache folder}
        direct {-report folder -cache folder}
        derate {-out file -report folder -cache folder}
        padtable {-out folder -cache folder}
        drive {-dir folder}
        liberty {-out folder -report folder -cache folder}
        libcheck {-out folder -report folder -cache folder}
        pending {}
    }
}

# A finite number: Tcl reads nan, inf and a value past the double range (1e400) as doubles, and
# refuses each of them in arithmetic
proc olpadpath::is_number {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {$value * 0.0}}]}]
}

# Note on the temperatures outside the range of the shipped corners, or "" if there is none
proc olpadpath::extrapolation_note {temps} {
    set outside [lsort -real -unique [lmap temp $temps {
        expr {[olpadpath::derate::extrapolated $temp] ? $temp : [continue]}
    }]]
    if {[llength $outside] == 0} {
        return ""
    }
    lassign $olpadpath::derate::shippedTemperatures low high
    set verb [expr {[llength $outside] == 1 ? "is" : "are"}]
    return "extrapolated: [join [lmap temp $outside {string cat $temp " C"}] { and }] $verb outside the $low to $high C of the shipped corners"
}

# Files of one command's output, written whole: a dict of path and text. Each text goes to its path
# with .new appended, and only when all of them are on disk are they renamed into place, so that a
# command that fails on the way writes none of them and the last good files stay.
proc olpadpath::write_files {files} {
    set staged {}
    if {[catch {
        dict for {path text} $files {
            file mkdir [file dirname $path]
            set channel [open $path.new w]
            lappend staged $path.new
            puts $channel $text
            close $channel
        }
    } message returnOptions]} {
        catch {close $channel}
        foreach path $staged {
            file delete $path
        }
        return -options $returnOptions $message
    }
    dict for {path text} $files {
        file rename -force $path.new $path
    }
    return [dict keys $files]
}

# Comma-separated rows under a header of known columns, as dicts; a row of another length fails
proc olpadpath::csv_rows {what lines columns} {
    set rows {}
    foreach line $lines {
        set values [split $line ,]
        if {[llength $values] != [llength $columns]} {
            error "$what has a garbled row '$line'"
        }
        set row {}
        foreach column $columns value $values {
            dict set row $column $value
        }
        lappend rows $row
    }
    return $rows
}

foreach part {kit pool vtsat sweep fit report playback pending liberty paths loads bind correlate shim drive interp derate direct padtable stagemap cellfacts
        charlib/decks charlib/runs charlib/arcs charlib/constraints charlib/capacitance charlib/power charlib/grids charlib/states
        charlib/characterise charlib/command libwrite designpaths libcheck padmodel} {
    source [file join [file dirname [info script]] $part.tcl]
}

proc olpadpath::usage {{command ""}} {
    variable commands
    if {$command eq ""} {
        set lines [list "usage: olpadpath COMMAND ?options?" ""]
        dict for {name info} $commands {
            lappend lines [format "  %-10s %s" $name [dict get $info summary]]
        }
        lappend lines "" "olpadpath COMMAND -help lists the options of a command."
        return [join $lines \n]
    }
    set info [dict get $commands $command]
    set lines [list "usage: olpadpath $command ?options?" "  [dict get $info summary]" ""]
    foreach {name default text} [dict get $info options] {
        if {![regexp {\(default: [^)]*\)$} $text]} {
            append text " (default: [shown_default $command $name $default])"
        }
        lappend lines [format "  %-10s %s" $name $text]
    }
    return [join $lines \n]
}

# Default as the help prints it; an empty default of sweep -vdd stands for the built-in grids
proc olpadpath::shown_default {command name default} {
    if {$command eq "sweep" && $name eq "-vdd" && $default eq ""} {
        return [join [olpadpath::sweep::grid_lines [olpadpath::sweep::supply_grid ""] {lv hv}] ", "]
    }
    return [expr {$default eq "" ? "none" : $default}]
}

# Option pairs over their defaults; an odd count, an unknown name or a name given twice fails
proc olpadpath::options {label defaults arguments {help ""}} {
    if {[llength $arguments] % 2 != 0} {
        error "$label: options come in pairs, got '$arguments'$help"
    }
    set options $defaults
    set given {}
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "$label: unknown option '$name' (options: [join [dict keys $defaults] {, }])$help"
        }
        if {[dict exists $given $name]} {
            error "$label: option $name is given twice ('[dict get $given $name]' and '$value'); give it once"
        }
        dict set given $name $value
        dict set options $name $value
    }
    return $options
}

proc olpadpath::parse {command arguments} {
    variable commands
    set defaults {}
    foreach {name default text} [dict get $commands $command options] {
        dict set defaults $name $default
    }
    set label "olpadpath $command"
    set options [olpadpath::options $label $defaults $arguments "\n[usage $command]"]
    if {[dict exists $options -workers]} {
        set workers [dict get $options -workers]
        if {$workers eq ""} {
            dict set options -workers [olpadpath::pool::cores]
        } elseif {![string is integer -strict $workers] || $workers < 1} {
            error "$label: -workers must be a whole number of at least 1, not '$workers'"
        }
    }
    if {[dict exists $options -corner]} {
        dict set options -corner [process_spelling $command [dict get $options -corner]]
    }
    check_writable $label $command $options
    return $options
}

# Process names as each command takes them: the device steps name the model sections (tt, ss,
# ff, sf, fs), the path steps the kit's Liberty corners (typ, slow, fast). Either spelling is taken.
proc olpadpath::process_spelling {command value} {
    variable spellings
    if {![dict exists $spellings $command]} {
        return $value
    }
    set map [dict get $spellings $command]
    return [lmap word $value {expr {[dict exists $map $word] ? [dict get $map $word] : $word}}]
}

# Folders and files that a command writes must be writable before any run: the path itself where
# it exists, else the nearest folder above it that does
proc olpadpath::check_writable {label command options} {
    variable written
    foreach {name kind} [dict get $written $command] {
        set path [dict get $options $name]
        if {$path eq ""} {
            continue
        }
        set probe [file normalize $path]
        if {[file exists $probe]} {
            if {$kind eq "folder" && ![file isdirectory $probe]} {
                error "$label: $name $path is a file, not a folder"
            }
            if {$kind eq "file" && [file isdirectory $probe]} {
                error "$label: $name $path is a folder, not a file"
            }
            if {![file writable $probe]} {
                error "$label: $name $path cannot be written"
            }
            continue
        }
        set parent [file dirname $probe]
        while {![file exists $parent]} {
            set parent [file dirname $parent]
        }
        if {![file isdirectory $parent]} {
            error "$label: $name $path cannot be made, because $parent is a file, not a folder"
        }
        if {![file writable $parent]} {
            error "$label: $name $path cannot be made, because $parent cannot be written"
        }
    }
}

# The working folder must be the kit's root, because every default names a file or folder relative
# to it (build/, fits/, signoff/pending, tests/cases/)
proc olpadpath::check_root {} {
    variable home
    set here [pwd]
    if {[catch {file stat $here heres; file stat $home homes}] ||
            $heres(dev) != $homes(dev) || $heres(ino) != $homes(ino)} {
        error "olpadpath: the working folder $here is not the root of the kit, $home; every default path is relative to that root, so change to it first (cd $home)"
    }
}

proc olpadpath::main {arguments} {
    variable commands
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    if {$command in {"" -help help}} {
        puts [usage]
        return
    }
    if {![dict exists $commands $command]} {
        error "olpadpath: unknown command '$command'\n[usage]"
    }
    if {"-help" in $rest} {
        puts [usage $command]
        return
    }
    check_root
    set options [parse $command $rest]
    switch -- $command {
        sweep {return [olpadpath::sweep::run $options]}
        fit {return [olpadpath::fit::run $options]}
        playback {return [olpadpath::playback::run $options]}
        pending {return [olpadpath::pending::run $options]}
        paths {
            # the closing line says what was written; a session prompt would echo the whole result
            olpadpath::paths::run $options
            return
        }
        loads {return [olpadpath::loads::run $options]}
        correlate {return [olpadpath::correlate::run $options]}
        drive {return [olpadpath::drive::run $options]}
        direct {
            olpadpath::direct::run $options
            return
        }
        padtable {return [olpadpath::padtable::run $options]}
        liberty {return [olpadpath::charlib::run $options]}
        libcheck {return [olpadpath::libcheck::run $options]}
        derate {
            olpadpath::derate::run $options
            return
        }
    }
}

proc olpadpath {args} {
    return [olpadpath::main $args]
}

package provide olpadpath 0.1
