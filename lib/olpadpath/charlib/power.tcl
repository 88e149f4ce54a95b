# LEAKAGE

# Leakage points of a cell, one per input state (and stored state of a flip-flop): the supply
# current averaged over the last nanosecond of a still run
proc olpadpath::charlib::leakage_points {facts} {
    set pins [dict get $facts pins]
    set inputs [dict keys [dict filter $pins script {name p} {expr {[dict get $p direction] eq "input"}}]]
    set points {}
    set q [quick]
    if {[dict get $facts ff] eq ""} {
        foreach state [olpadpath::cellfacts::assignments $inputs] {
            set waves [dict map {name value} $state {list $value {}}]
            lappend points [dict create waves $waves loads [all_loads $facts 0] op 1 measures [dict create i "i(vvdd)"] state $state]
        }
        return $points
    }
    set roles [olpadpath::cellfacts::flop_roles $facts]
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles clear]
    set active [dict get $roles clear_level]
    set output [lindex [dict keys [dict filter [dict get $roles outputs] value 0]] 0]
    foreach stored {0 1} {
        foreach state [olpadpath::cellfacts::assignments [list $clock $data {*}[expr {$clear eq "" ? {} : [list $clear]}]]] {
            if {$clear ne "" && [dict get $state $clear] == $active && $stored} {
                continue
            }
            # store the value with a clock edge, then move clock, data and clear to the state
            set clockRamps [list [list 1e-9 $q 1]]
            if {![dict get $state $clock]} {
                lappend clockRamps [list 2e-9 $q 0]
            }
            set waves [dict create $clock [list 0 $clockRamps] \
                $data [list $stored [expr {[dict get $state $data] == $stored ? {} : [list [list 2.5e-9 $q [dict get $state $data]]]}]]]
            if {$clear ne ""} {
                set ramps [list [list 0.1e-9 $q [expr {1 - $active}]]]
                if {[dict get $state $clear] == $active} {
                    lappend ramps [list 3e-9 $q $active]
                }
                dict set waves $clear [list $active $ramps]
            }
            set measures [dict create v "find v($output) at=5e-9"]
            foreach net [dict get $facts internal] {
                dict set measures n_[string tolower $net] "find v(x1.$net) at=5e-9"
            }
            lappend points [dict create waves $waves loads [all_loads $facts 0] stop 5e-9 step 10e-12 \
                measures $measures state [dict merge $state [dict create $output $stored]] stored $stored output $output]
        }
    }
    return $points
}

# The operating point of a flip-flop's leakage state: the inputs held at the state's levels, and
# every internal net given the level that the transient that stored the state left it at
proc olpadpath::charlib::leakage_op_point {facts point values} {
    set waves [dict map {name wave} [dict get $point waves] {
        lassign $wave level ramps
        if {[llength $ramps] > 0} {
            set level [lindex $ramps end 2]
        }
        list $level {}
    }]
    set nodesets {}
    foreach net [dict get $facts internal] {
        dict set nodesets x1.$net [dict get $values n_[string tolower $net]]
    }
    return [dict merge $point [dict create waves $waves op 1 measures [dict create i "i(vvdd)"] nodesets $nodesets]]
}

# ENERGY

# Energy drawn from the supply (its charge times the supply) less C V^2 of the loads it charged
proc olpadpath::charlib::energy {vdd charge charged} {
    return [expr {-$vdd * $charge - $charged * $vdd * $vdd}]
}
