set home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $home lib]
package require olpadpath
cd $home

set defaults [dict create -kit ihp-sg13g2 -tables build/devices -direct build/studies/interp_midpoints/devices \
    -fits fits -listed build/fits_listed -pending signoff/pending -base typ_1p20V_25C -limit 2.5]
if {[catch {olpadpath::options interp_midpoints $defaults $argv} options]} {
    puts stderr $options
    exit 2
}
set kit [olpadpath::kit::resolve [dict get $options -kit]]
set corners [dict get $kit liberty_corners]
if {![dict exists $corners [dict get $options -base]]} {
    puts stderr "interp_midpoints: -base [dict get $options -base] is not a shipped corner ([join [dict keys $corners] {, }])"
    exit 2
}
set baseCorner [dict get $corners [dict get $options -base]]
set base [dict create vdd [dict get $baseCorner vdd] temp [dict get $baseCorner temp]]
set process [dict get $baseCorner process]
set listed [olpadpath::derate::listed_misses [olpadpath::pending::read_list [dict get $options -pending]] $process]
set models [olpadpath::derate::lv_models $kit $process [dict get $options -tables] [dict get $options -fits] $listed]

# The record that f(X) direct is measured on: the one derate reads, or for a listed miss, which
# derate takes from the table, the one fit keeps in -listed; without either the column is empty
set fitRecords {}
foreach polarity {n p} {
    set record [dict get $models $polarity record]
    set path [olpadpath::fit::record_path [dict get $options -listed] [dict get $models $polarity device] $process]
    if {$record eq "" && [file exists $path]} {
        set record [olpadpath::fit::read_record $path]
    }
    dict set fitRecords $polarity $record
}
set length [dict get $models n length]

# GRIDS
proc key {vdd temp} {
    return [format "%.3f %g" $vdd $temp]
}

proc rows_at {rows length} {
    set result {}
    foreach row $rows {
        if {abs([dict get $row length_um] - $length) < 1e-9} {
            dict set result [key [dict get $row vdd_v] [dict get $row temp_c]] $row
        }
    }
    return $result
}

proc on_axis {values value} {
    foreach item $values {
        if {abs($item - $value) < 1e-9} {
            return 1
        }
    }
    return 0
}

proc interval {values value} {
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        if {$value >= $low - 1e-9 && $value <= $high + 1e-9} {
            return [list $low $high]
        }
    }
    return ""
}

set tableRows {}
set directRows {}
foreach polarity {n p} {
    set device [dict get $models $polarity device]
    dict set tableRows $polarity [rows_at [dict get $models $polarity rows] $length]
    set path [olpadpath::sweep::table_path [dict get $options -direct] $process $device]
    if {[catch {olpadpath::sweep::read_table $path} rows]} {
        puts stderr "interp_midpoints: $rows; sweep the points off the grid with bin/olpadpath sweep -out [dict get $options -direct] first"
        exit 2
    }
    dict set directRows $polarity [rows_at $rows $length]
    if {[dict size [dict get $directRows $polarity]] == 0} {
        puts stderr "interp_midpoints: $path has no row at $length um"
        exit 2
    }
}
set supplies [lsort -real -unique [lmap k [dict keys [dict get $tableRows n]] {lindex $k 0}]]
set temps [lsort -real -unique [lmap k [dict keys [dict get $tableRows n]] {lindex $k 1}]]
puts "table [dict get $options -tables]: $length um, supplies [join $supplies { }] V, temperatures [join $temps { }] C"
puts "direct [dict get $options -direct]: [dict size [dict get $directRows n]] points per device"
puts "base [dict get $options -base]: [dict get $base vdd] V, [dict get $base temp] C"

# Grid points of the direct sweep must give the table's own rows, or the two sweeps ran different decks
set figures {idsat_ua_um idhigh_ua_um idlow_ua_um vtsat_v}
set repeated 0
set drift 0.0
foreach polarity {n p} {
    dict for {point row} [dict get $directRows $polarity] {
        if {![dict exists $tableRows $polarity $point]} {
            continue
        }
        incr repeated
        foreach figure $figures {
            set want [dict get $tableRows $polarity $point $figure]
            set drift [expr {max($drift, abs([dict get $row $figure] / $want - 1))}]
        }
    }
}
puts [format "grid points in both sweeps: %d, largest difference %.2g %%" $repeated [expr {100 * $drift}]]
if {$drift > 1e-4} {
    puts stderr "interp_midpoints: the direct sweep does not reproduce the table at its grid points"
    exit 2
}

# POINTS
# Every direct point inside the table's range and off its grid on at least one axis
set points {}
foreach point [dict keys [dict get $directRows n]] {
    lassign $point vdd temp
    set offSupply [expr {![on_axis $supplies $vdd]}]
    set offTemp [expr {![on_axis $temps $temp]}]
    if {!($offSupply || $offTemp) || [interval $supplies $vdd] eq "" || [interval $temps $temp] eq ""} {
        continue
    }
    lappend points [list $vdd $temp [expr {$offSupply && $offTemp ? "VT" : ($offSupply ? "V" : "T")}]]
}
set points [lsort -real -index 0 [lsort -real -index 1 $points]]

# TABLE
set columns {idsat idhigh idlow_table idlow fitted ideff ratio}
set labels {Idsat Idhigh "Idlow table" "Idlow derate" "f(X) direct" "Ideff derate" "CV/Ideff ratio"}
puts ""
puts "errors in percent, interpolated over direct minus one"
puts "  off: the axes off the table grid; Idlow t: from the table; Idlow d: as derate takes it, f(X) or the table where marked w (weak inversion)"
puts "    or where the device has no record in [dict get $options -fits] ([join [lmap p {n p} {expr {[dict get $models $p record] eq {} ? [dict get $models $p device] : [continue]}}] {, }])"
puts "  f(X) d: f(X) on the direct Idsat and Vtsat, the fit's own error; ratio i and d: CV/Ideff from the base, interpolated and direct"
puts [format "%-7s %6s %6s %-3s %8s %8s %8s %9s %8s %8s %9s %9s %8s" device V C off Idsat Idhigh "Idlow t" "Idlow d" "f(X) d" Ideff \
    "ratio i" "ratio d" ratio]
set worst {}
set over {}
foreach polarity {n p} {
    set device [dict get $models $polarity device]
    set edge [expr {$polarity eq "n" ? "fall" : "rise"}]
    set there [dict get $tableRows $polarity [key [dict get $base vdd] [dict get $base temp]]]
    set directBase [expr {[dict get $base vdd] / [dict get $there ideff_ua_um]}]
    foreach point $points {
        lassign $point vdd temp axis
        set direct [dict get $directRows $polarity [key $vdd $temp]]
        set result [olpadpath::derate::stage_ratio $models $edge $base [dict create vdd $vdd temp $temp]]
        set here [dict get $result target]
        set tableIdlow [olpadpath::interp::figure [dict get $models $polarity rows] $length $temp $vdd idlow_ua_um]
        set directRatio [expr {$vdd / [dict get $direct ideff_ua_um] / $directBase}]
        set errors [dict create \
            idsat [expr {100 * ([dict get $here idsat] / [dict get $direct idsat_ua_um] - 1)}] \
            idhigh [expr {100 * ([dict get $here idhigh] / [dict get $direct idhigh_ua_um] - 1)}] \
            idlow_table [expr {100 * ($tableIdlow / [dict get $direct idlow_ua_um] - 1)}] \
            idlow [expr {100 * ([dict get $here idlow] / [dict get $direct idlow_ua_um] - 1)}] \
            ideff [expr {100 * ([dict get $here ideff] / [dict get $direct ideff_ua_um] - 1)}] \
            ratio [expr {100 * ([dict get $result ratio] / $directRatio - 1)}]]
        set mark " "
        set fitted [format %8s -]
        if {[dict get $here flagged]} {
            set mark w
        } elseif {[dict get $fitRecords $polarity] ne ""} {
            set own [olpadpath::fit::predict_idlow [dict get $fitRecords $polarity] $temp $vdd \
                [dict get $direct vtsat_v] [dict get $direct idsat_ua_um]]
            dict set errors fitted [expr {100 * ($own / [dict get $direct idlow_ua_um] - 1)}]
            set fitted [format %+8.3f [dict get $errors fitted]]
        }
        set line [format "%-7s %6.3f %6g %-3s %+8.3f %+8.3f %+8.3f %+8.3f%s %s %+8.3f %9.4f %9.4f %+8.3f" \
            [string range $device 5 end] $vdd $temp $axis {*}[lmap column {idsat idhigh idlow_table idlow} {dict get $errors $column}] \
            $mark $fitted [dict get $errors ideff] [dict get $result ratio] $directRatio [dict get $errors ratio]]
        if {abs([dict get $errors ratio]) > [dict get $options -limit]} {
            append line "  over"
            lappend over [list $vdd $temp]
        }
        puts $line
        foreach column [dict keys $errors] {
            foreach group [list all $axis] {
                set value [dict get $errors $column]
                if {![dict exists $worst $column $group] || abs($value) > abs([lindex [dict get $worst $column $group] 0])} {
                    dict set worst $column $group [list $value "$device at $vdd V, $temp C"]
                }
            }
        }
    }
}

# WORST PER FIGURE
puts ""
puts [format "%-15s %9s %9s %9s %9s  %s" "worst error %" all "V only" "T only" "V and T" "at"]
foreach column $columns label $labels {
    if {![dict exists $worst $column all]} {
        puts [format "%-15s %9s" $label -]
        continue
    }
    set line [format "%-15s %+9.3f" $label [lindex [dict get $worst $column all] 0]]
    foreach group {V T VT} {
        if {[dict exists $worst $column $group]} {
            append line [format " %+9.3f" [lindex [dict get $worst $column $group] 0]]
        } else {
            append line [format " %9s" -]
        }
    }
    puts "$line  [lindex [dict get $worst $column all] 1]"
}

# Where the ratio misses, the table needs the middle of each interval that holds a miss
set worstRatio [lindex [dict get $worst ratio all] 0]
puts ""
puts [format "worst CV/Ideff ratio error %+.3f %% (%s), limit %.1f %%" $worstRatio [lindex [dict get $worst ratio all] 1] [dict get $options -limit]]
if {[llength $over] > 0} {
    set needSupplies {}
    set needTemps {}
    foreach point $over {
        lassign $point vdd temp
        if {![on_axis $supplies $vdd]} {
            lassign [interval $supplies $vdd] low high
            lappend needSupplies [format %.3f [expr {($low + $high) / 2.0}]]
        }
        if {![on_axis $temps $temp]} {
            lassign [interval $temps $temp] low high
            lappend needTemps [format %g [expr {($low + $high) / 2.0}]]
        }
    }
    puts "[llength $over] points over the limit; the table grid would need supplies {[lsort -real -unique $needSupplies]} V and temperatures {[lsort -real -unique $needTemps]} C"
}
exit [expr {abs($worstRatio) > [dict get $options -limit]}]
