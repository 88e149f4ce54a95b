package require json

namespace eval olpadpath::libcheck {}

# Cell names of a Liberty file
proc olpadpath::libcheck::library_cells {path} {
    if {![file readable $path]} {
        error "libcheck: Liberty file $path does not exist; run liberty first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set cells [lmap {whole name} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $text] {set name}]
    if {[llength $cells] == 0} {
        error "libcheck: $path holds no cell"
    }
    return $cells
}

# MAPPING

# Cell types of a Yosys JSON netlist's top module, with their counts
proc olpadpath::libcheck::json_cells {path top} {
    if {![file readable $path]} {
        error "libcheck: Yosys wrote no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} netlist]} {
        error "libcheck: $path is no JSON netlist: $netlist"
    }
    if {![dict exists $netlist modules $top]} {
        error "libcheck: $path has no module $top"
    }
    set counts {}
    set module [dict get $netlist modules $top]
    if {[dict exists $module cells]} {
        dict for {name cell} [dict get $module cells] {
            if {![dict exists $cell type]} {
                error "libcheck: $path: cell $name of $top has no type"
            }
            dict incr counts [dict get $cell type]
        }
    }
    return $counts
}

# Figures of a mapped netlist: every cell, those from elsewhere (not in the library, Yosys's own
# gates included) and the flip-flops among ours
proc olpadpath::libcheck::map_figures {counts ours flops} {
    set total 0
    set foreign {}
    set flopCount 0
    dict for {type count} $counts {
        incr total $count
        if {$type ni $ours} {
            dict set foreign $type $count
        } elseif {$type in $flops} {
            incr flopCount $count
        }
    }
    return [dict create cells $total foreign_cells [tcl::mathop::+ 0 {*}[dict values $foreign]] foreign $foreign flop_cells $flopCount]
}

# Yosys maps a design on the written library alone (dfflibmap, then abc)
proc olpadpath::libcheck::map {lib design top dir} {
    if {[auto_execok yosys] eq ""} {
        error "libcheck: yosys is not on PATH"
    }
    if {![file readable $design]} {
        error "libcheck: design $design does not exist"
    }
    set ours [library_cells $lib]
    set flops [flop_cells $lib]
    file mkdir $dir
    set json [file join $dir mapped.json]
    file delete $json
    set script [file join $dir map.ys]
    set channel [open $script w]
    puts $channel [join [list "read_verilog [file normalize $design]" "synth -top $top" \
        "dfflibmap -liberty [file normalize $lib]" "abc -liberty [file normalize $lib]" "opt_clean" \
        "stat -liberty [file normalize $lib]" "write_json [file normalize $json]"] \n]
    close $channel
    set log [file join $dir map.log]
    set out [file join $dir yosys.out]
    if {[catch {exec yosys -q -l $log -s $script >& $out} message]} {
        set reason [yosys_reason [list $out $log] $message]
        if {[llength $flops] == 0} {
            append reason "; [file tail $lib] holds no flip-flop (no ff group) for dfflibmap"
        }
        error "libcheck: yosys failed on $script: $reason (log $log)"
    }
    return [map_figures [json_cells $json $top] $ours $flops]
}

# Yosys's own reason for a failed run, its first ERROR line with the place it names, else what the
# exit gave
proc olpadpath::libcheck::yosys_reason {files fallback} {
    foreach file $files {
        if {[file readable $file]} {
            foreach line [split [read_text $file] \n] {
                if {[regexp {^(.*?)ERROR: (.*)$} $line -> place reason]} {
                    return $place$reason
                }
            }
        }
    }
    return $fallback
}

# Cells of a Liberty file that hold an ff group
proc olpadpath::libcheck::flop_cells {path} {
    set flops {}
    set cell ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $line -> name]} {
            set cell $name
        } elseif {$cell ne "" && [regexp {^\s*ff\s*\(} $line] && $cell ni $flops} {
            lappend flops $cell
        }
    }
    return $flops
}

proc olpadpath::libcheck::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# STAGES

# The slice's paths timed in OpenSTA on the written stdcell file and the kit's I/O file of a base
# corner: the stages of each path and edge, on a netlist with its path list beside it under the same name
proc olpadpath::libcheck::sta_stages {lib ioLib netlist sdc names dir} {
    lassign [olpadpath::paths::netlist_cells $netlist] top cells
    set endpoints [olpadpath::paths::read_paths [file rootname $netlist].paths]
    set setup [list "read_liberty [list [file normalize $lib]]" "read_liberty [list $ioLib]" \
        "read_verilog [list [file normalize $netlist]]" "link_design $top" "read_sdc [list [file normalize $sdc]]"]
    set log [olpadpath::paths::report_runs $setup $names $endpoints $dir sta_library]
    set corner [dict create stdcell [file normalize $lib] io $ioLib]
    set result {}
    foreach run $names {
        regexp {^(.*)_(rise|fall)$} $run -> name edge
        dict set result $run [olpadpath::paths::stage_table $corner [olpadpath::paths::parse_report [olpadpath::paths::section $log "path $name $edge"]]]
    }
    return $result
}

# Sum of the stdcell stages of a path in OpenSTA against the same stages of the direct ngspice
# run; rows {instance cell from_pin to_pin library_ns ngspice_ns}
proc olpadpath::libcheck::compare_stages {run staStages rows} {
    if {[llength $staStages] != [llength $rows]} {
        error "libcheck: $run has [llength $staStages] stages in OpenSTA and [llength $rows] in ngspice"
    }
    set compared {}
    set sta 0.0
    set spice 0.0
    foreach stage $staStages row $rows {
        foreach field {instance from_pin to_pin} {
            if {[dict get $stage $field] ne [dict get $row $field]} {
                error "libcheck: $run: stage [dict get $row stage] is [dict get $row instance] [dict get $row from_pin]->[dict get $row to_pin] in ngspice and [dict get $stage instance] [dict get $stage from_pin]->[dict get $stage to_pin] in OpenSTA"
            }
        }
        if {[dict get $stage library] ne "stdcell"} {
            continue
        }
        set sta [expr {$sta + [dict get $stage sta_delay_ns]}]
        set spice [expr {$spice + [dict get $row ngspice_delay_ns]}]
        lappend compared [dict create instance [dict get $stage instance] cell [dict get $stage cell] \
            from_pin [dict get $stage from_pin] to_pin [dict get $stage to_pin] stage [dict get $row stage] \
            library_ns [dict get $stage sta_delay_ns] ngspice_ns [dict get $row ngspice_delay_ns]]
    }
    if {[llength $compared] == 0 || $spice <= 0} {
        error "libcheck: $run has no stdcell stage with a positive ngspice delay"
    }
    return [dict create stages $compared library_ns $sta ngspice_ns $spice error_pct [expr {100.0 * ($sta - $spice) / $spice}]]
}

# COMMAND

proc olpadpath::libcheck::run {options} {
    set start [clock milliseconds]
    set kit [olpadpath::kit::resolve [dict get $options -kit]]
    set name [dict get $options -corner]
    if {$name eq "" && [info exists ::env(SIGNOFF_CORNER)]} {
        set name $::env(SIGNOFF_CORNER)
    }
    if {$name eq ""} {
        error "libcheck: -corner is required (or SIGNOFF_CORNER)"
    }
    set written {}
    switch -- [dict get $options -check] {
        map {
            foreach {option value} {-design tests/cases/libmap.v -top libmap} {
                if {![dict exists $options $option] || [dict get $options $option] eq ""} {
                    dict set options $option $value
                }
            }
            # every corner named is mapped; the figures are the worst over them
            set worst {}
            foreach cornerName $name {
                set corner [olpadpath::charlib::corner $kit $cornerName]
                set lib [library_path $options $corner [llength $name]]
                # a folder of this process's own, since signoff may run the bench at every corner at once
                set figures [map $lib [dict get $options -design] [dict get $options -top] [file join [dict get $options -out] map-[pid] $cornerName]]
                dict for {type count} [dict get $figures foreign] {
                    puts "libcheck: $count cells of $type are not from [file tail $lib]"
                }
                puts "libcheck: [file tail $lib]: [dict get $figures cells] cells, [dict get $figures flop_cells] of them flip-flops, [dict get $figures foreign_cells] from elsewhere"
                foreach field {cells flop_cells} {
                    if {![dict exists $worst $field] || [dict get $figures $field] < [dict get $worst $field]} {
                        dict set worst $field [dict get $figures $field]
                    }
                }
                dict set worst foreign_cells [expr {([dict exists $worst foreign_cells] ? [dict get $worst foreign_cells] : 0) + [dict get $figures foreign_cells]}]
            }
            foreach field {cells foreign_cells flop_cells} {
                puts "$field = [dict get $worst $field]"
            }
        }
        stages {
            if {[llength $name] != 1} {
                error "libcheck: -check stages takes one corner, not '$name'"
            }
            set corner [olpadpath::charlib::corner $kit $name]
            set lib [library_path $options $corner 1]
            set dir [file join [dict get $options -out] [dict get $corner name]]
            lappend written [write_report [dict get $options -report] liberty_stages_[dict get $corner name].txt \
                [stages $kit $corner $lib $options $dir]]
        }
        paths {
            if {[llength $name] != 1} {
                error "libcheck: -check paths takes one corner, not '$name'"
            }
            set corner [olpadpath::charlib::corner $kit $name]
            set lib [library_path $options $corner 1]
            foreach {option value} {-design tests/cases/fanout.v -top fanout} {
                if {![dict exists $options $option] || [dict get $options $option] eq ""} {
                    dict set options $option $value
                }
            }
            set dir [file join [dict get $options -out] paths [dict get $corner name]]
            lappend written [write_report [dict get $options -report] liberty_paths_[dict get $corner name].txt \
                [olpadpath::designpaths::bench $kit $corner $lib $options $dir]]
        }
        default {
            error "libcheck: -check is map, stages or paths, not '[dict get $options -check]'"
        }
    }
    olpadpath::report::done libcheck $written $start
    return
}

# A report of lines written in a folder; its path
proc olpadpath::libcheck::write_report {folder name lines} {
    set path [file join $folder $name]
    olpadpath::write_files [dict create $path [join $lines \n]]
    return $path
}

# The Liberty file of a corner: -lib where one corner is named, else the one liberty writes
proc olpadpath::libcheck::library_path {options corner count} {
    set lib [dict get $options -lib]
    if {$lib ne "" && $count > 1} {
        error "libcheck: -lib names one file, but more than one corner is named"
    }
    if {$lib eq ""} {
        set lib [file join build liberty "olpadpath_sg13g2_stdcell_[dict get $corner name].lib"]
    }
    return $lib
}

# The stdcell stages of the paths on the written library against direct ngspice runs at the
# corner, and at an unseen corner the derated stages beside them; report lines, figures printed
proc olpadpath::libcheck::stages {kit corner lib options dir} {
    set process [dict get $corner process]
    set shippedProcess [dict get {tt typ ss slow ff fast} $process]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set base [olpadpath::kit::shipped_corner $kit [dict get $corner name]]
    set unseen [expr {$base eq ""}]
    if {$unseen} {
        set base [olpadpath::direct::nearest_base $kit $shippedProcess $vdd]
    }
    set baseInfo [dict get $kit liberty_corners $base]
    set folder [file join [dict get $options -paths] $base]
    set sdc [file join $folder slice.sdc]
    if {![file readable $sdc]} {
        error "libcheck: $sdc does not exist; run paths -corner $base first"
    }
    set names [dict get $options -runs]
    # The derate's SDC and report go to the check's working folder with its scripts and logs; no
    # later command reads them, so only the stage report is kept as this check's output.
    set derateOptions [dict create -kit [dict get $options -kit] -vdd $vdd -temp $temp -corner $shippedProcess \
        -base "" -paths [dict get $options -paths] -tables [dict get $options -tables] -fits [dict get $options -fits] \
        -padtable [dict get $options -padtable] -sdc "" \
        -leave_out arc -pending [dict get $options -pending] -out [file join $dir derate.sdc] \
        -report $dir -compare none -cache [dict get $options -cache] -workers [dict get $options -workers]]
    if {$unseen} {
        # the derate's own inputs are looked for before any run of this check
        olpadpath::derate::check_inputs $derateOptions
    }
    lassign [olpadpath::paths::run_sources $folder] netlist
    set staStages [sta_stages $lib [dict get $baseInfo io] $netlist $sdc $names $dir]
    set direct [olpadpath::direct::measure $kit $base $vdd $temp [dict create -paths [dict get $options -paths] \
        -sdc "" -cache [dict get $options -cache] -workers [dict get $options -workers]]]
    set derated {}
    if {$unseen} {
        set derated [dict get [olpadpath::derate::run $derateOptions] stage_delays]
    }
    set lines [list "# generated by bin/olpadpath libcheck -check stages -corner [dict get $corner name]: OpenSTA on [file tail $lib] and the kit's I/O Liberty of $base, against the decks of $base run in ngspice at $vdd V, $temp C" ""]
    set worst 0.0
    foreach run $names {
        if {![dict exists $direct $run]} {
            error "libcheck: the direct runs hold no $run"
        }
        set compared [compare_stages $run [dict get $staStages $run] [dict get $direct $run rows]]
        set heading [format "%-12s %-16s %-14s %-10s %10s %10s %8s" $run instance cell pins library ngspice error]
        if {$unseen} {
            append heading [format " %10s %8s" derated error]
        }
        lappend lines $heading
        set deratedSum 0.0
        foreach stage [dict get $compared stages] {
            set line [format "%-12s %-16s %-14s %-10s %10.1f %10.1f %+7.2f%%" "" [dict get $stage instance] [dict get $stage cell] \
                "[dict get $stage from_pin]->[dict get $stage to_pin]" [expr {1000 * [dict get $stage library_ns]}] \
                [expr {1000 * [dict get $stage ngspice_ns]}] \
                [expr {100 * ([dict get $stage library_ns] - [dict get $stage ngspice_ns]) / [dict get $stage ngspice_ns]}]]
            if {$unseen} {
                set value [lindex [dict get $derated $run] [expr {[dict get $stage stage] - 1}]]
                set deratedSum [expr {$deratedSum + $value}]
                append line [format " %10.1f %+7.2f%%" [expr {1000 * $value}] \
                    [expr {100 * ($value - [dict get $stage ngspice_ns]) / [dict get $stage ngspice_ns]}]]
            }
            lappend lines $line
        }
        set line [format "%-12s %-16s %-14s %-10s %10.1f %10.1f %+7.2f%%" "" "stdcell stages" "" "" \
            [expr {1000 * [dict get $compared library_ns]}] [expr {1000 * [dict get $compared ngspice_ns]}] [dict get $compared error_pct]]
        if {$unseen} {
            append line [format " %10.1f %+7.2f%%" [expr {1000 * $deratedSum}] \
                [expr {100 * ($deratedSum - [dict get $compared ngspice_ns]) / [dict get $compared ngspice_ns]}]]
        }
        lappend lines $line ""
        puts [format "stdcell_stage_error_pct_%s = %.4f" $run [dict get $compared error_pct]]
        set worst [expr {max($worst, abs([dict get $compared error_pct]))}]
    }
    puts [join $lines \n]
    puts [format "stdcell_stage_error_worst_pct = %.4f" $worst]
    return $lines
}
