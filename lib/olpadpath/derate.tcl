namespace eval olpadpath::derate {
    # OpenSTA warns (STA-0469) on a derate factor above this, and the step allows no warning
    variable factorLimit 2.0
    variable shippedTemperatures {-40 125}
    variable lvDevices {n sg13_lv_nmos p sg13_lv_pmos}
}

# Base corner: the least scaling, |ln s|, from candidates {name vdd scale}; a tie goes to the lower supply
proc olpadpath::derate::pick_base {candidates} {
    if {[llength $candidates] == 0} {
        error "derate: no shipped corner to derate from"
    }
    set best ""
    foreach candidate [lsort -real -index 1 $candidates] {
        lassign $candidate name vdd scale
        if {![olpadpath::is_number $scale] || $scale <= 0} {
            error "derate: scaling '$scale' of $name is not a positive number"
        }
        set distance [expr {abs(log($scale))}]
        if {$best eq "" || $distance < [lindex $best 1] - 1e-12} {
            set best [list $name $distance]
        }
    }
    return [lindex $best 0]
}

proc olpadpath::derate::check_factor {factor where} {
    variable factorLimit
    if {![olpadpath::is_number $factor] || $factor <= 0} {
        error "derate: factor '$factor' of $where is not a positive number"
    }
    if {$factor > $factorLimit} {
        error [format "derate: factor %.4f of %s exceeds %.1f, where OpenSTA warns (STA-0469); the target is refused" $factor $where $factorLimit]
    }
    return $factor
}

# A temperature outside the kit's range of characterisation is extrapolated, never used for a gate
proc olpadpath::derate::extrapolated {temp} {
    variable shippedTemperatures
    lassign $shippedTemperatures low high
    return [expr {$temp < $low || $temp > $high}]
}

# set_timing_derate lines of one instance from its output-edge ratios. OpenSTA 3.1.0 keys
# -rise and -fall on the transition at the arc's input pin, so an inverting arc takes its
# output-fall ratio under -rise. Both edges of a register leave on the rising clock and share one key.
proc olpadpath::derate::instance_lines {instance sense riseRatio fallRatio} {
    foreach {edge ratio} [list rise $riseRatio fall $fallRatio] {
        check_factor $ratio "$instance $edge"
    }
    switch -- $sense {
        positive_unate {
            set keys [list rise $riseRatio fall $fallRatio]
            set note ""
        }
        negative_unate {
            set keys [list rise $fallRatio fall $riseRatio]
            set note ""
        }
        clock {
            set mean [expr {($riseRatio + $fallRatio) / 2.0}]
            set keys [list rise $mean]
            set note [format "# %s: output rise %.4f and fall %.4f share the clock's rising edge; their mean is used" \
                $instance $riseRatio $fallRatio]
        }
        default {
            error "derate: arc sense '$sense' of $instance is not positive_unate, negative_unate or clock"
        }
    }
    set lines {}
    if {$note ne ""} {
        lappend lines $note
    }
    foreach {key ratio} $keys {
        lappend lines [format "set_timing_derate -cell_delay -late -%s %.6f \[get_cells %s\]" $key $ratio $instance]
    }
    return $lines
}

# DEVICE CURRENTS

# Currents of one device at a temperature and supply: Idsat, Idhigh and Vtsat interpolated from
# its table, Idlow from f(X) where the point is not in weak inversion, else from the table
proc olpadpath::derate::device_current {rows record length temp vdd} {
    set idsat [olpadpath::interp::figure $rows $length $temp $vdd idsat_ua_um]
    set idhigh [olpadpath::interp::figure $rows $length $temp $vdd idhigh_ua_um]
    set vtsat [olpadpath::interp::figure $rows $length $temp $vdd vtsat_v]
    set flagged [olpadpath::fit::is_weak $vdd $vtsat $temp]
    if {$flagged || $record eq ""} {
        set idlow [olpadpath::interp::figure $rows $length $temp $vdd idlow_ua_um]
        set source [expr {$flagged ? "table, weak inversion" : "table, no fit"}]
    } else {
        set idlow [olpadpath::fit::predict_idlow $record $temp $vdd $vtsat $idsat]
        set source "f(X)"
    }
    if {!($idlow > 0 && $idhigh > 0)} {
        error [format "derate: currents of %s um at %s V, %s C are not positive (Idhigh %g, Idlow %g uA/um)" $length $vdd $temp $idhigh $idlow]
    }
    return [dict create idsat $idsat idhigh $idhigh idlow $idlow ideff [expr {($idhigh + $idlow) / 2.0}] \
        vtsat $vtsat flagged $flagged idlow_source $source]
}

# CV/Ideff of a same-domain stage at a target over its value at the base, for one output edge:
# the NMOS current pulls a falling output, the PMOS current a rising one
proc olpadpath::derate::stage_ratio {models edge base target} {
    set device [dict get $models [expr {$edge eq "fall" ? "n" : "p"}]]
    set here [device_current [dict get $device rows] [dict get $device record] [dict get $device length] \
        [dict get $target temp] [dict get $target vdd]]
    set there [device_current [dict get $device rows] [dict get $device record] [dict get $device length] \
        [dict get $base temp] [dict get $base vdd]]
    set ratio [expr {([dict get $target vdd] / [dict get $here ideff]) / ([dict get $base vdd] / [dict get $there ideff])}]
    return [dict create ratio $ratio target $here base $there]
}

# Device models of the stdcell stages: the lv NMOS and PMOS at their nominal length, with their
# fits records. A device without a record must be in listed (from listed_misses), and then takes
# Idlow from its table.
proc olpadpath::derate::lv_models {kit process tables fits {listed {}}} {
    variable lvDevices
    set models {}
    foreach {polarity device} $lvDevices {
        set rows [olpadpath::sweep::read_table [olpadpath::sweep::table_path $tables $process $device]]
        set recordPath [olpadpath::fit::record_path $fits $device $process]
        set miss {}
        if {[file exists $recordPath]} {
            set record [olpadpath::fit::read_record $recordPath]
        } elseif {[dict exists $listed $device]} {
            set record ""
            set miss [dict get $listed $device]
        } else {
            error "derate: fits record $recordPath does not exist, and $device stands on no pending row devices:$device/$process; run bin/olpadpath fit -corner $process"
        }
        set length [lindex [dict get $olpadpath::sweep::grids lv lengths] 0]
        dict set models $polarity [dict create device $device rows $rows record $record length $length listed $miss]
    }
    return $models
}

# Scaling of a target from a shipped corner: the geometric mean of the NMOS and PMOS CV/Ideff ratios
proc olpadpath::derate::scaling {models base target} {
    set product 1.0
    foreach edge {fall rise} {
        set product [expr {$product * [dict get [stage_ratio $models $edge $base $target] ratio]}]
    }
    return [expr {sqrt($product)}]
}

# Base corner of a target among the shipped corners; a check against direct runs never derates
# a shipped target from itself, which would be no evidence
proc olpadpath::derate::choose_base {models shipped target compare} {
    set candidates {}
    dict for {name corner} $shipped {
        set same [expr {abs([dict get $corner vdd] - [dict get $target vdd]) < 1e-9 && abs([dict get $corner temp] - [dict get $target temp]) < 1e-9}]
        if {$same && $compare eq "direct"} {
            continue
        }
        lappend candidates [list $name [dict get $corner vdd] [scaling $models $corner $target]]
    }
    return [pick_base $candidates]
}

# Correlation factors of a shipped corner, {path edge} -> k
proc olpadpath::derate::read_factors {path} {
    if {![file readable $path]} {
        error "derate: $path does not exist; run correlate at the base corner first"
    }
    set channel [open $path r]
    set lines [lsearch -all -inline -not -regexp [split [string trim [read $channel]] \n] {^#}]
    close $channel
    if {[lindex $lines 0] ne "path,edge,sta_ns,ngspice_ns,k"} {
        error "derate: $path has no k.csv header"
    }
    set factors {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] name edge sta ngspice k
        if {[llength [split $line ,]] != 5 || $edge ni {rise fall} || ![olpadpath::is_number $k] || $k <= 0} {
            error "derate: $path has a garbled row '$line'"
        }
        dict set factors [list $name $edge] $k
    }
    if {[dict size $factors] == 0} {
        error "derate: $path holds no correlation factor"
    }
    return $factors
}

# Sense of a stage's arc as OpenSTA keys its derate
proc olpadpath::derate::sense {stage} {
    if {[dict get $stage from_pin] eq "CLK"} {
        return clock
    }
    return [expr {[dict get $stage in_edge] eq [dict get $stage out_edge] ? "positive_unate" : "negative_unate"}]
}

# set_timing_derate lines of one instance where only some output edges are timed; an edge
# with no ratio keeps the base delay
proc olpadpath::derate::partial_lines {instance sense ratios} {
    if {[dict size $ratios] == 2} {
        return [instance_lines $instance $sense [dict get $ratios rise] [dict get $ratios fall]]
    }
    set edge [lindex [dict keys $ratios] 0]
    set ratio [check_factor [dict get $ratios $edge] "$instance $edge"]
    set key [expr {$sense eq "clock" ? "rise" : ($sense eq "negative_unate" ? ($edge eq "rise" ? "fall" : "rise") : $edge)}]
    return [list [format "set_timing_derate -cell_delay -late -%s %.6f \[get_cells %s\]" $key $ratio $instance]]
}

# INPUTS

# Devices that stand on the pending list as a miss at exactly this process (devices:DEVICE/PROCESS),
# as device -> {key reason}; a row of another process or of a suffixed one (tt_cold) is no such row
proc olpadpath::derate::listed_misses {rows process} {
    set listed {}
    foreach row $rows {
        lassign $row key reason
        if {[regexp {^devices:([^/]+)/([^/]+)$} $key -> device at] && $at eq $process} {
            dict set listed $device [list $key $reason]
        }
    }
    return $listed
}

# Pad stage table of the process, as padtable -corner writes it
proc olpadpath::derate::table_path {options} {
    return [file join [dict get $options -padtable] [dict get $options -corner].csv]
}

# Shipped corner at the target's own supply and temperature, or ""
proc olpadpath::derate::own_corner {shipped vdd temp} {
    dict for {name corner} $shipped {
        if {abs([dict get $corner vdd] - $vdd) < 1e-9 && abs([dict get $corner temp] - $temp) < 1e-9} {
            return $name
        }
    }
    return ""
}

# Every input of a derate that does not exist yet, as lines that name it and the command that
# writes it, in the order the commands must run. Only presence is looked at here, so that a
# garbled input still fails where it is read.
proc olpadpath::derate::missing_inputs {options shipped process listed} {
    set name [dict get $options -corner]
    set compare [dict get $options -compare]
    set own [own_corner $shipped [dict get $options -vdd] [dict get $options -temp]]
    set commands [list "" "bin/olpadpath sweep -corner $process" "bin/olpadpath fit -corner $process" \
        "bin/olpadpath paths -corner $name" "bin/olpadpath correlate -corner $name" "bin/olpadpath padtable -corner $name"]
    set items {}

    # slice sources
    set sdc [dict get $options -sdc]
    if {$sdc ne "" && ![file readable $sdc]} {
        lappend items [list 0 "$sdc, the SDC given with -sdc"]
    }

    # device tables and fits
    variable lvDevices
    foreach {polarity device} $lvDevices {
        set path [olpadpath::sweep::table_path [dict get $options -tables] $process $device]
        if {![file readable $path]} {
            lappend items [list 1 "$path, the device table of $device at $process"]
        }
    }
    set fits [dict get $options -fits]
    if {![file isdirectory $fits]} {
        lappend items [list 2 "$fits, the fits folder, which does not exist"]
    } elseif {[llength [glob -nocomplain -directory $fits -type f *.json]] == 0} {
        lappend items [list 2 "$fits, the fits folder, which holds no fits record"]
    } else {
        foreach {polarity device} $lvDevices {
            set path [olpadpath::fit::record_path $fits $device $process]
            if {![file exists $path] && ![dict exists $listed $device]} {
                lappend items [list 2 "$path, the fits record of $device at $process, which [dict get $options -pending] does not list as a miss"]
            }
        }
    }

    # path runs of every corner that can be the base, and of the one whose decks a direct check runs
    set base [dict get $options -base]
    if {$base ne ""} {
        set bases [list $base]
    } else {
        set bases [lmap corner [dict keys $shipped] {expr {$corner eq $own && $compare eq "direct" ? [continue] : $corner}}]
    }
    set decks {}
    if {$compare eq "direct"} {
        set decks [expr {$own ne "" ? [list $own] : $bases}]
    }
    foreach corner [dict keys $shipped] {
        if {$corner ni $bases && $corner ni $decks} {
            continue
        }
        set folder [file join [dict get $options -paths] $corner]
        if {![file isdirectory $folder]} {
            lappend items [list 3 "$folder, the path runs of $corner"]
        } else {
            set runs [glob -nocomplain -directory $folder -type d *_rise *_fall]
            if {[llength $runs] == 0} {
                lappend items [list 3 "$folder, which holds no path run"]
            }
            if {[catch {olpadpath::paths::run_sdc $folder $sdc}]} {
                lappend items [list 3 "[file join $folder slice.sdc], the SDC that the path runs of $corner were timed with"]
            }
            foreach {source what} {slice.v netlist slice.paths "path list"} {
                if {![file readable [file join $folder $source]]} {
                    lappend items [list 3 "[file join $folder $source], the $what that the path runs of $corner were timed with"]
                }
            }
            if {$corner in $decks} {
                foreach run [lsort $runs] {
                    set deck [file join $run emitted.sp]
                    if {[file tail $run] ni [dict get $options -leave_out] && ![file readable $deck]} {
                        lappend items [list 3 "$deck, the path deck that the direct runs bind"]
                    }
                }
            }
        }
        if {$corner in $bases && ![file readable [file join $folder k.csv]]} {
            lappend items [list 4 "[file join $folder k.csv], the correlation factors of $corner"]
        }
    }

    # pad stage table
    if {![file readable [table_path $options]]} {
        lappend items [list 5 "[table_path $options], the pad stage table of $name"]
    }

    return [lmap item [lsort -integer -index 0 $items] {
        lassign $item rank text
        expr {$rank == 0 ? $text : "$text ([lindex $commands $rank])"}
    }]
}

# Kit, shipped corners, process and listed misses of a derate whose inputs are all there; a missing
# input fails with every other one that is missing, before anything runs
proc olpadpath::derate::check_inputs {options} {
    set kit [olpadpath::kit::resolve [dict get $options -kit]]
    set shipped [olpadpath::paths::corners_of $kit [dict get $options -corner]]
    set process [dict get [lindex [dict values $shipped] 0] process]
    set base [dict get $options -base]
    if {$base ne "" && ![dict exists $shipped $base]} {
        error "derate: -base $base is not a shipped corner of [dict get $options -corner] ([join [dict keys $shipped] {, }])"
    }
    set compare [dict get $options -compare]
    if {$compare ni {direct none}} {
        error "derate: -compare is 'direct' or 'none', not '$compare'"
    }
    set listed [listed_misses [olpadpath::pending::read_list [dict get $options -pending]] $process]
    set missing [missing_inputs $options $shipped $process $listed]
    if {[llength $missing] > 0} {
        set verb [expr {[llength $missing] == 1 ? "is" : "are"}]
        error "derate: [olpadpath::sweep::count [llength $missing] input] of [dict get $options -corner] at [dict get $options -vdd] V, [dict get $options -temp] C $verb missing, so nothing was run or written. Each is listed with the command that writes it, in the order the commands must run:\n  [join $missing "\n  "]"
    }
    return [list $kit $shipped $process $listed]
}

# RUN

# OpenSTA on the base corner's Liberty, the slice, its SDC and the derate file: stage tables per
# path and edge, on the netlist and path list that the base corner's runs were timed with
proc olpadpath::derate::sta_paths {corner folder options derateFile runs dir} {
    lassign [olpadpath::paths::run_sources $folder] netlist listPath
    lassign [olpadpath::paths::netlist_cells $netlist] top cells
    set endpoints [olpadpath::paths::read_paths $listPath]
    foreach run $runs {
        regexp {^(.*)_(rise|fall)$} $run -> name edge
        if {![dict exists $endpoints $name]} {
            error "derate: path $name of the runs in $folder is not in $listPath, the path list they were timed with ([join [dict keys $endpoints] {, }])"
        }
    }
    set setup [list "read_liberty [list [dict get $corner stdcell]]" "read_liberty [list [dict get $corner io]]" \
        "read_verilog [list [file normalize $netlist]]" "link_design $top" \
        "read_sdc [list [file normalize [dict get $options -sdc]]]" "set_wire_load_model -name Zero" \
        "read_sdc [list [file normalize $derateFile]]"]
    set log [olpadpath::paths::report_runs $setup $runs $endpoints $dir sta_derated]
    set delays {}
    set stageDelays {}
    foreach run $runs {
        regexp {^(.*)_(rise|fall)$} $run -> name edge
        set stages [olpadpath::paths::stage_table $corner [olpadpath::paths::parse_report [olpadpath::paths::section $log "path $name $edge"]]]
        set sum 0.0
        foreach stage $stages {
            set sum [expr {$sum + [dict get $stage sta_delay_ns]}]
        }
        dict set delays $run $sum
        dict set stageDelays $run [lmap stage $stages {dict get $stage sta_delay_ns}]
    }
    return [list $delays $stageDelays]
}

proc olpadpath::derate::run {options} {
    set start [clock milliseconds]
    set vdd [dict get $options -vdd]
    set temp [dict get $options -temp]
    foreach {name value} [list -vdd $vdd -temp $temp] {
        if {![olpadpath::is_number $value]} {
            error "derate: $name '$value' is not a number"
        }
    }
    if {[dict get $options -corner] in {sf fs}} {
        error "derate: the [dict get $options -corner] process ships no Liberty, so it has no base corner to derate from; its device fits are played back at corners of its own"
    }

    # inputs, every missing one named at once before anything runs
    lassign [check_inputs $options] kit shipped process listed
    set base [dict get $options -base]
    set compare [dict get $options -compare]
    set pending [dict get $options -pending]

    set tablePath [table_path $options]
    set padRows [olpadpath::padtable::read $tablePath]
    set supplies [lsort -real -unique [lmap row $padRows {dict get $row vdd_v}]]
    set low [lindex $supplies 0]
    set high [lindex $supplies end]
    if {$vdd < $low - 1e-9 || $vdd > $high + 1e-9} {
        error "derate: core supply $vdd V is outside the supported range $low to $high V (the pad stage table, $tablePath); it is refused, never extrapolated"
    }
    set notes {}
    set note [olpadpath::extrapolation_note [list $temp]]
    if {$note ne ""} {
        lappend notes $note
        puts "derate: $note"
    }

    # base corner
    set models [lv_models $kit $process [dict get $options -tables] [dict get $options -fits] $listed]
    set target [dict create vdd $vdd temp $temp]
    if {$base eq ""} {
        set base [choose_base $models $shipped $target $compare]
    }
    set own [own_corner $shipped $vdd $temp]
    if {$compare eq "direct" && $own eq $base} {
        error "derate: the target is the base corner $base itself, which is no evidence; name another -base"
    }
    set baseCorner [dict get $shipped $base]
    set scale [scaling $models $baseCorner $target]
    set distance [expr {$temp - [dict get $baseCorner temp]}]

    # stage ratios and correlation factors
    set folder [file join [dict get $options -paths] $base]
    dict set options -sdc [olpadpath::paths::run_sdc $folder [dict get $options -sdc]]
    set factors [read_factors [file join $folder k.csv]]
    set given [dict get $options -leave_out]
    olpadpath::correlate::check_leave_out [lsearch -all -inline -not -exact $given arc] [dict get $options -pending]
    set caught [olpadpath::correlate::caught $baseCorner [file normalize $folder]]
    set leaveOut [olpadpath::correlate::expand $given $caught]
    set caughtLines [olpadpath::correlate::caught_lines derate -leave_out $caught $leaveOut [dict get $options -pending]]
    foreach line $caughtLines {
        puts $line
    }
    set runs {}
    foreach pathDir [lsort [glob -nocomplain -directory $folder -type d *_rise *_fall]] {
        if {[file tail $pathDir] ni $leaveOut} {
            lappend runs [file tail $pathDir]
        }
    }
    if {[llength $runs] == 0} {
        error "derate: $folder holds no path run to derate; run paths first"
    }
    set instances {}
    set members {}
    set baseSta {}
    set factorOf {}
    set timed {}
    set groups {}
    set flagged {}
    foreach run $runs {
        regexp {^(.*)_(rise|fall)$} $run -> name edge
        if {![dict exists $factors [list $name $edge]]} {
            error "derate: [file join $folder k.csv] has no factor for $run"
        }
        set k [dict get $factors [list $name $edge]]
        set comment [list [format "# %s: base %s, k %.4f" $run $base $k]]
        dict set baseSta $run 0.0
        foreach stage [olpadpath::paths::read_stages [file join $folder $run stages.csv]] {
            set outEdge [dict get $stage out_edge]
            if {[dict get $stage library] eq "io"} {
                set ratio [olpadpath::padtable::ratio $padRows $name $edge $vdd $temp [dict get $baseCorner vdd] [dict get $baseCorner temp]]
                set how "pad stage table"
            } else {
                set result [stage_ratio $models $outEdge $baseCorner $target]
                set ratio [dict get $result ratio]
                set device [dict get $models [expr {$outEdge eq "fall" ? "n" : "p"}] device]
                set how "CV/Ideff $device"
                foreach {point at} [list target "$vdd V, $temp C" base "[dict get $baseCorner vdd] V, [dict get $baseCorner temp] C"] {
                    switch -- [dict get $result $point idlow_source] {
                        "table, weak inversion" {
                            dict set flagged "$device $point" "Idlow of $device at $at from the table (weak inversion)"
                            set how "CV/Ideff $device, Idlow from the table"
                        }
                        "table, no fit" {
                            lassign [dict get $models [expr {$outEdge eq "fall" ? "n" : "p"}] listed] key reason
                            dict set flagged "$device $point" "Idlow of $device at $at from the interpolated table: [dict get $options -fits] holds no record of it at $process, where it stands on $pending as $key, [string trim [lindex [split $reason {;}] 0]]"
                            set how "CV/Ideff $device, Idlow from the table"
                        }
                    }
                }
            }
            set instance [dict get $stage instance]
            dict set members $name $instance 1
            dict set instances $instance sense [sense $stage]
            dict set instances $instance ratios $outEdge [expr {$k * $ratio}]
            lappend comment [format "#   %-12s %-8s %s->%s out %-4s r %.4f (%s)" $instance [dict get $stage cell] \
                [dict get $stage from_pin] [dict get $stage to_pin] $outEdge $ratio $how]
            dict lappend timed $run [list $instance $outEdge [dict get $stage sta_delay_ns]]
            dict set baseSta $run [expr {[dict get $baseSta $run] + [dict get $stage sta_delay_ns]}]
        }
        dict set factorOf $run $k
        dict set groups $name [concat [expr {[dict exists $groups $name] ? [dict get $groups $name] : {}}] $comment]
    }

    # delays the written lines give; a register's two edges share the mean of their factors
    set predicted {}
    dict for {run stages} $timed {
        set sum 0.0
        foreach item $stages {
            lassign $item instance outEdge delay
            set ratios [dict get $instances $instance ratios]
            set factor [dict get $ratios $outEdge]
            if {[dict get $instances $instance sense] eq "clock" && [dict size $ratios] == 2} {
                set factor [expr {([dict get $ratios rise] + [dict get $ratios fall]) / 2.0}]
            }
            set sum [expr {$sum + $delay * $factor}]
        }
        dict set predicted $run $sum
    }

    # SDC
    set lines [list [format "# generated by bin/olpadpath derate: %s at %s V, %s C from the shipped corner %s (CV/Ideff scaling %.4f, %+g C from its temperature)" \
        $process $vdd $temp $base $scale $distance]]
    foreach text [concat $notes [dict values $flagged]] {
        lappend lines "# $text"
    }
    dict for {name comment} $groups {
        lappend lines "" {*}$comment
        foreach instance [dict keys [dict get $members $name]] {
            set info [dict get $instances $instance]
            lappend lines {*}[partial_lines $instance [dict get $info sense] [dict get $info ratios]]
        }
    }
    set out [dict get $options -out]
    if {$out eq ""} {
        set out [file join build derate derate_${process}_${vdd}_${temp}.sdc]
    }
    # The SDC is written under a name of its own and takes its place only when every check of the
    # run has held, so a failed run leaves no SDC and the last good one stays.
    file mkdir [file dirname $out]
    set staged $out.new
    set reportPath [file join [dict get $options -report] derate_${process}_${vdd}V_${temp}C.txt]
    set channel [open $staged w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {
        # OpenSTA reads it, and must give the delays the ratios were written for
        lassign [sta_paths $baseCorner $folder $options $staged $runs [file join [file dirname $out] sta_${process}_${vdd}_${temp}]] derated deratedStages
        set report [list [format "# generated by bin/olpadpath derate: OpenSTA on %s with %s; the target %s V, %s C is %+g C from the base's temperature" \
            $base $out $vdd $temp $distance] {*}[lmap line $caughtLines {regsub {^derate: } $line {}}] "" \
            [format "%-14s %10s %8s %12s %12s" run "base STA" k predicted "OpenSTA"]]
        foreach run $runs {
            regexp {^(.*)_(rise|fall)$} $run -> name edge
            set want [dict get $predicted $run]
            set got [dict get $derated $run]
            if {abs($got / $want - 1) > 1e-3} {
                error [format "derate: OpenSTA gives %s %.1f ps with %s, where the ratios give %.1f ps; the derate keys do not act as written" \
                    $run [expr {1000 * $got}] $out [expr {1000 * $want}]]
            }
        }

        # direct ngspice runs of the same decks at the target
        set results {}
        if {$compare eq "direct"} {
            set deckBase [expr {$own eq "" ? $base : $own}]
            set results [olpadpath::direct::measure $kit $deckBase $vdd $temp [dict merge $options [dict create -skip $leaveOut]]]
        }

        set errors {}
        foreach run $runs {
            set line [format "%-14s %10.1f %8.4f %12.1f %12.1f" $run [expr {1000 * [dict get $baseSta $run]}] \
                [dict get $factorOf $run] [expr {1000 * [dict get $predicted $run]}] [expr {1000 * [dict get $derated $run]}]]
            if {[dict size $results] > 0} {
                if {![dict exists $results $run]} {
                    error "derate: the direct runs hold no $run"
                }
                set measured [dict get $results $run ngspice_path_ns]
                set error [expr {100 * ([dict get $derated $run] - $measured) / $measured}]
                dict set errors $run $error
                append line [format "   ngspice %10.1f   error %+7.2f %%" [expr {1000 * $measured}] $error]
            }
            lappend report $line
        }
        if {[dict size $results] > 0} {
            lappend report "" [olpadpath::report::histogram "derated path errors at $vdd V, $temp C" [dict values $errors] 1.0 10.0]

            # stage by stage, derated in OpenSTA against the same stage in ngspice
            foreach run $runs {
                set rows [dict get $results $run rows]
                set staDelays [dict get $deratedStages $run]
                if {[llength $rows] != [llength $staDelays]} {
                    error "derate: $run has [llength $staDelays] stages in OpenSTA and [llength $rows] in ngspice"
                }
                set stageErrors [lmap row $rows delay $staDelays {
                    expr {100 * ($delay - [dict get $row ngspice_delay_ns]) / [dict get $row ngspice_delay_ns]}
                }]
                lappend report "" [olpadpath::report::histogram "stage delay errors of $run, derated against ngspice" $stageErrors 1.0 10.0]
            }
        }
        set text [join $report \n]
        puts $text
        file mkdir [file dirname $reportPath]
        set channel [open $reportPath.new w]
        puts $channel $text
        close $channel
    } message returnOptions]} {
        file delete $staged $reportPath.new
        return -options $returnOptions $message
    }
    file rename -force $staged $out
    file rename -force $reportPath.new $reportPath
    dict for {run error} $errors {
        puts [format "derated_error_pct_%s = %.4f" $run $error]
    }
    if {[dict size $errors] > 0} {
        puts [format "derated_error_worst_pct = %.4f" [expr {abs([olpadpath::fit::worst [dict values $errors]])}]]
    }
    olpadpath::report::done derate [list $out $reportPath] $start
    return [dict create sdc $out base $base predicted $predicted derated $derated errors $errors stage_delays $deratedStages]
}

