# COMMAND

# The seven stdcells of the slice's Liberty step
variable olpadpath::charlib::slice_cells {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_buf_8 sg13g2_dfrbp_1}

# Kit stdcell Liberty that the facts are read from: the shipped file of the corner's process with
# the lowest supply, or of any process
proc olpadpath::charlib::facts_library {kit process} {
    set chosen ""
    dict for {name info} [dict get $kit liberty_corners] {
        if {[dict get $info process] eq $process && ($chosen eq "" || [dict get $info vdd] < [dict get $chosen vdd])} {
            set chosen $info
        }
    }
    if {$chosen eq ""} {
        set chosen [lindex [dict values [dict get $kit liberty_corners]] 0]
    }
    return [dict get $chosen stdcell]
}

proc olpadpath::charlib::run {options} {
    variable max_transition_range
    set start [clock milliseconds]
    set kit [olpadpath::kit::resolve [dict get $options -kit]]
    if {[dict get $options -corner] eq ""} {
        error "liberty: -corner is required (a shipped corner such as typ_1p20V_25C, or an unseen one such as u_1p40V_60C)"
    }
    set corner [corner $kit [dict get $options -corner]]

    # Options, before any run
    set tmax [dict get $options -max_transition]
    lassign $max_transition_range least most
    if {![olpadpath::is_number $tmax] || $tmax < $least || $tmax > $most} {
        error "liberty: -max_transition is '$tmax', but it must be a time in ns from $least to $most, because every transition index runs from the fastest output transition of the cells (about 10 ps at typ_1p20V_25C) up to it, and the floor keeps that span near a decade"
    }
    set cells [dict get $options -cells]
    if {[llength $cells] == 0} {
        error "liberty: -cells names no cell"
    }
    foreach cell $cells {
        if {[llength [lsearch -all -exact $cells $cell]] > 1} {
            error "liberty: cell $cell is named twice in -cells"
        }
    }
    set perDeck [dict get $options -per_deck]
    if {![string is integer -strict $perDeck] || $perDeck < 1} {
        error "liberty: -per_deck must be a whole number of at least 1"
    }
    set out [dict get $options -out]
    set libPath [file join $out "olpadpath_sg13g2_stdcell_[dict get $corner name].lib"]
    set reportPath [file join [dict get $options -report] "liberty_[dict get $corner name].txt"]

    # Cells of the corner's existing file
    set held {}
    if {[file exists $libPath]} {
        set held [held_cells $libPath]
        set absent [lmap cell $held {expr {$cell in $cells ? [continue] : $cell}}]
        if {[llength $absent] > 0} {
            error "liberty: $libPath holds [join $absent {, }], which -cells leaves out, and a corner's file is written whole from one run whose grids start at the least pin capacitance of its cells, so name every cell the file holds in -cells or give another -out"
        }
    }

    set source [facts_library $kit [dict get $corner process]]
    set facts {}
    foreach cell $cells {
        dict set facts $cell [olpadpath::cellfacts::read $kit $cell $source]
    }
    set pendingRows [olpadpath::pending::check [dict get $options -pending]]
    set work [file normalize [file join $out runs [dict get $corner name]]]
    set setting [dict create kit $kit corner $corner vdd [dict get $corner vdd] \
        models [olpadpath::kit::corner_lines $kit [dict get $corner process]] netlist [dict get $kit netlists stdcell] \
        spiceinit [dict get $kit spiceinit] work $work cache [file normalize [dict get $options -cache]] \
        workers [dict get $options -workers] per_deck $perDeck quiet 0 facts $facts \
        max_transition [expr {$tmax * 1e-9}]]
    set command "bin/olpadpath liberty -corner [dict get $corner name] -cells {$cells} -max_transition $tmax"
    dict set setting stamp [stamp $setting $command $source]

    # A committed file is held to the stamp of its command's inputs and, where it holds, becomes the
    # corner's file, with no run
    if {[dict get $options -check] ne ""} {
        check_stamp [dict get $options -check] $command [dict get $setting stamp]
        file mkdir $out
        if {[file normalize [dict get $options -check]] ne [file normalize $libPath]} {
            file copy -force [dict get $options -check] $libPath.new
            file rename -force $libPath.new $libPath
        }
        olpadpath::report::done liberty [list $libPath] $start
        return $libPath
    }
    puts "liberty: [llength $cells] cells at [dict get $corner name] (process [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C), facts from [file tail $source]"
    set note [olpadpath::extrapolation_note [list [dict get $corner temp]]]
    if {$note ne ""} {
        puts "liberty: $note"
    }

    set result [characterise $setting]
    # the setting gains each cell's leakage and the axes' ends while characterising
    set setting [dict get $result setting]
    set memo [dict get $result memo]
    set failed [dict get $result failed]
    set kept [dict filter [dict get $result cells] script {cell info} {expr {$cell ni [dict keys $failed]}}]
    dict set result cells $kept

    # Texts of the run
    set libText ""
    if {[dict size $kept] > 0} {
        set libText [olpadpath::libwrite::text $setting $result $memo $command]
    }
    set reportText [join [report_lines $setting $result $command] \n]\n
    dict for {cell reason} $failed {
        puts "liberty: $cell left out of [file tail $libPath]: $reason"
    }

    # a cell left out must stand on the pending list, or the run replaces nothing
    set keys [lmap row $pendingRows {lindex $row 0}]
    set missing {}
    foreach cell [dict keys $failed] {
        set key "[dict get $options -name]:liberty:$cell/[dict get $corner name]/present"
        if {$key ni $keys} {
            lappend missing $key
        }
    }
    if {[llength $missing] > 0} {
        file mkdir [file dirname $reportPath]
        write_whole $reportPath.failed $reportText
        error "liberty: [llength $missing] cells were left out and are not on [dict get $options -pending]: [join $missing {, }]; $libPath is left as it was, and the run's report went to $reportPath.failed"
    }
    set written [write_outputs $held [dict keys $kept] $failed $libPath $libText $reportPath $reportText]
    olpadpath::report::done liberty $written $start
    return $libPath
}

# STAMPS

# Stamp of a characterisation, which stands for every figure of its file: a deck of the command's
# model sections and netlist, with the kit's root and $PDK_ROOT as tokens, every file that deck
# includes, the OSDI binaries, the ngspice version, the deck templates, the Tcl of the
# characteriser and the kit's files that the pin facts come from. Every later deck follows from
# these and the first results, so no deck of a later round is needed.
proc olpadpath::charlib::stamp {setting command factsSource {readers ""}} {
    if {$readers eq ""} {
        set home $olpadpath::home
        set readers [lsort [glob -directory [file join $home lib olpadpath charlib] *.tcl]]
        lappend readers {*}[lmap name {libwrite cellfacts liberty pool kit} {file join $home lib olpadpath $name.tcl}]
        lappend readers {*}[lsort [glob -directory [file join $home templates] liberty_*.sp]]
        set root [dict get $setting kit root]
        lappend readers $factsSource [file join $root libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v] \
            [file join $root libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef]
    }
    set dir [file join [dict get $setting work] stamp]
    set lines [list "* stamp of $command -per_deck [dict get $setting per_deck]" {*}[dict get $setting models] \
        ".include [dict get $setting netlist]" ".temp [dict get $setting corner temp]" ".end"]
    olpadpath::pool::prepare $dir [join $lines \n]\n [dict get $setting spiceinit]
    return [lindex [olpadpath::pool::stamps [list $dir] $readers] 0]
}

# The stamp line of a written file, held to the one its command gives now
proc olpadpath::charlib::check_stamp {path command stamp} {
    if {![file readable $path]} {
        error "liberty: $path does not exist, so there is no committed file to check"
    }
    set channel [open $path r]
    set head [read $channel 4000]
    close $channel
    if {![regexp {^/\* Generated by ([^\n]*)} $head -> written]} {
        error "liberty: $path has no first line naming the command that wrote it"
    }
    if {$written ne $command} {
        error "liberty: $path was written by '$written', not by '$command'; check it with that command's options"
    }
    if {![regexp -line {^ \* stamp ([0-9a-f]{64})} $head -> held]} {
        error "liberty: $path holds no stamp line"
    }
    if {$held ne $stamp} {
        error "liberty: $path is stale: its stamp differs from the one its command gives now, so a deck template, the characteriser's Tcl, a file of the kit or ngspice has changed; rebuild it with the command on its first line and commit it"
    }
    puts "liberty: the stamp of $path holds"
}

# OUTPUTS

# Cells of an existing Liberty file, by its cell (NAME) lines
proc olpadpath::charlib::held_cells {path} {
    if {![file isfile $path]} {
        error "liberty: $path exists but is not a file, so it cannot be read for the cells it holds; move it aside or give another -out"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        error "liberty: $path cannot be read for the cells it holds ($message); restore it, move it aside or give another -out"
    }
    set cells [lmap {whole name} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^\s()"]+)"?\s*\)} $text] {set name}]
    if {[llength $cells] == 0} {
        error "liberty: $path holds no cell (no 'cell (NAME)' line), so it is not taken as the corner's file; move it aside or give another -out"
    }
    return $cells
}

# Write the corner's Liberty file and report of a run. The file is replaced only when the run kept
# every cell the old file held (held is empty when there was none). Otherwise the old file and
# report stay, the run's texts go beside them with .failed appended, and the command fails.
proc olpadpath::charlib::write_outputs {held kept failed libPath libText reportPath reportText} {
    set lost [lmap cell $held {expr {$cell in $kept ? [continue] : $cell}}]
    file mkdir [file dirname $libPath] [file dirname $reportPath]

    # Old file kept
    if {[llength $lost] > 0} {
        # the suffix keeps these texts out of every *.lib glob, and a stale one of an earlier run goes first
        file delete $libPath.failed $reportPath.failed
        set saved {}
        if {[llength $kept] > 0} {
            write_whole $libPath.failed $libText
            lappend saved $libPath.failed
        }
        write_whole $reportPath.failed $reportText
        lappend saved $reportPath.failed
        set names [dict keys $failed]
        foreach cell $lost {
            if {$cell ni $names} {
                lappend names $cell
            }
        }
        error "liberty: [join $names {, }] failed in this run, so $libPath is left as it was; the run's output went to [join $saved { and }], and the report gives each reason under 'left out'"
    }

    # File and report replaced together, once both are written whole
    set texts {}
    if {[llength $kept] > 0} {
        dict set texts $libPath $libText
    }
    dict set texts $reportPath $reportText
    if {[catch {
        dict for {path text} $texts {
            write_whole $path.new $text
        }
    } message options]} {
        dict for {path text} $texts {
            file delete $path.new
        }
        return -options $options $message
    }
    dict for {path text} $texts {
        file rename -force $path.new $path
    }
    file delete $libPath.failed $reportPath.failed
    return [dict keys $texts]
}

# Write a file under a temporary name in its own folder and rename it into place, so that an
# interrupted write leaves the last whole file
proc olpadpath::charlib::write_whole {path text} {
    set temporary $path.[pid].part
    if {[catch {
        set channel [open $temporary w]
        puts -nonewline $channel $text
        close $channel
    } message options]} {
        catch {close $channel}
        file delete $temporary
        return -options $options $message
    }
    file rename -force $temporary $path
}

# Report of a characterisation: the axes' ends, each cell's grid and worst error between points,
# max_capacitance, constraints with the check of each table between its points, and every cell
# left out
proc olpadpath::charlib::report_lines {setting result command} {
    set lines [list "# generated by $command" ""]
    lappend lines [format "smallest load %.4g fF (least pin capacitance), smallest transition %.4g ps (fastest output at that load), max_transition %.4g ps" \
        [expr {[dict get $result lmin] * 1e15}] [expr {[dict get $result smin] * 1e12}] [expr {[dict get $setting max_transition] * 1e12}]]
    lappend lines "a point between table points misses where the written value, looked up as OpenSTA does, differs from the direct run by more than both 5 % and 2 ps"
    lappend lines ""
    dict for {cell info} [dict get $result cells] {
        lappend lines $cell
        dict for {output limit} [dict get $info max_capacitance] {
            lappend lines [format "  %-8s max_capacitance %.4g pF" $output [expr {$limit * 1e12}]]
        }
        dict for {id arc} [dict get $info arcs] {
            lappend lines [format "  arc %-14s grid %2dx%-2d worst between points %s" [lrange $id 1 end] \
                [llength [dict get $arc slews]] [llength [dict get $arc loads]] [describe_error [dict get $arc worst]]]
        }
        if {[dict exists $info constraints]} {
            foreach item [dict get $info constraints] {
                lappend lines [format "  %s %.1f ps" [lrange [item_name $item] 1 end] [expr {[dict get $item value] * 1e12}]]
            }
        }
        if {[dict exists $info constraint_tables]} {
            foreach table [dict get $info constraint_tables] {
                lappend lines [format "  %s %s table %dx%d, %d points added, last round %d, between points:" [dict get $table type] [dict get $table edge] \
                    [llength [dict get $table constrained]] [llength [dict get $table related]] [dict get $table added] [dict get $table rounds]]
                foreach step [dict get $table history] {
                    lappend lines [format "    round %d on %s, worst %s%s" [dict get $step round] [dict get $step size] \
                        [describe_check [dict get $step worst]] [expr {[dict get $step worst excess] > 0 ? ", misses" : ""}]]
                }
                foreach line [dict get $table checks] {
                    lappend lines [format "    %s, run in round %d" [describe_check $line] [dict get $line round]]
                }
            }
        }
    }
    if {[dict size [dict get $result failed]] > 0} {
        lappend lines "" "left out"
        dict for {cell reason} [dict get $result failed] {
            lappend lines "  $cell: $reason"
        }
    }
    return $lines
}
