namespace eval olpadpath::derate {
    # OpenSTA warns (STA-0469) on a derate factor above this, and the step allows no warning
    variable factorLimit 2.0
    variable shippedTemperatures {-40 125}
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
