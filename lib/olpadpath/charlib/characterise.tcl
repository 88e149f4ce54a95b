# Characterise cells at one corner. The setting holds facts {CELL facts}, the supply, models and
# run options, and max_transition (s). Returns {cells {CELL figures} failed {CELL reason} lmin smin}.
proc olpadpath::charlib::characterise {setting} {
    set vdd [dict get $setting vdd]
    set failed {}
    set figures {}
    set cells [dict keys [dict get $setting facts]]
    set say [expr {[dict get $setting quiet] ? "list" : "puts"}]

    # Pin capacitance and the pin's own supply energy, in a still state
    set groups {}
    foreach cell $cells {
        set facts [dict get $setting facts $cell]
        set points {}
        dict for {pin info} [dict get $facts pins] {
            if {[dict get $info direction] eq "input"} {
                set point [capacitance_point $setting $facts $pin [capacitance_slew]]
                dict set point pin $pin
                lappend points $point
            }
        }
        lappend groups [list $cell capacitance $points]
    }
    set outcome [run_groups $setting capacitance $groups]
    set failed [dict merge $failed [dict get $outcome failed]]
    set index 0
    foreach group $groups {
        lassign $group cell kind points
        if {![dict exists $failed $cell]} {
            foreach point $points values [dict get $outcome results $index] {
                set pin [dict get $point pin]
                set rise [expr {-[dict get $values qr] / $vdd}]
                set fall [expr {[dict get $values qf] / $vdd}]
                if {$rise <= 0 || $fall <= 0} {
                    dict set failed $cell "capacitance of $pin is not positive (rise [format %.3g $rise] F, fall [format %.3g $fall] F)"
                    break
                }
                lassign [dict get $point t] t1 t2 stop
                dict set figures $cell pins $pin [dict create rise_capacitance $rise fall_capacitance $fall \
                    rise_energy [expr {-$vdd * [dict get $values er]}] fall_energy [expr {-$vdd * [dict get $values ef]}] \
                    windows [list [expr {$t2 - $t1}] [expr {$stop - $t2}]]]
            }
        }
        incr index
    }
    set capacitances {}
    dict for {cell info} $figures {
        dict for {pin pinInfo} [dict get $info pins] {
            lappend capacitances [dict get $pinInfo rise_capacitance] [dict get $pinInfo fall_capacitance]
        }
    }
    if {[llength $capacitances] == 0} {
        error "liberty: no cell has a measured pin capacitance:\n[join [lmap {c r} $failed {string cat "  $c: " $r}] \n]"
    }
    set lmin [round4 [tcl::mathfunc::min {*}$capacitances]]
    $say "liberty: smallest load (least pin capacitance) [format %.4g [expr {$lmin * 1e15}]] fF"

    # Leakage in every input state
    # a flip-flop's states are stored by a transient, whose internal levels then hold the
    # operating point; a combinational cell's states are operating points alone
    set groups {}
    foreach cell $cells {
        if {![dict exists $failed $cell] && [dict get $setting facts $cell ff] ne ""} {
            lappend groups [list $cell state [leakage_points [dict get $setting facts $cell]]]
        }
    }
    set outcome [run_groups $setting state $groups]
    set failed [dict merge $failed [dict get $outcome failed]]
    set opPoints {}
    set index 0
    foreach group $groups {
        lassign $group cell kind points
        if {![dict exists $failed $cell]} {
            foreach point $points values [dict get $outcome results $index] {
                set want [expr {[dict get $point stored] ? $vdd : 0.0}]
                if {abs([dict get $values v] - $want) > 0.1 * $vdd} {
                    dict set failed $cell "leakage state [olpadpath::cellfacts::when_text [dict get $point state]]: [dict get $point output] is at [format %.3f [dict get $values v]] V, so the state was not stored"
                    break
                }
                set op [leakage_op_point [dict get $setting facts $cell] $point $values]
                dict lappend opPoints $cell $op
                # the cleared state with every input low is the hint of the cell's later runs
                if {[lsearch -exact [dict values [dict get $point state]] 1] < 0} {
                    dict set setting nodesets $cell [dict get $op nodesets]
                }
            }
        }
        incr index
    }
    set groups {}
    foreach cell $cells {
        if {[dict exists $failed $cell]} {
            continue
        }
        if {[dict get $setting facts $cell ff] eq ""} {
            lappend groups [list $cell leakage [leakage_points [dict get $setting facts $cell]]]
        } else {
            foreach point [dict get $opPoints $cell] {
                lappend groups [list $cell leakage [list $point]]
            }
        }
    }
    set outcome [run_groups $setting leakage $groups]
    set failed [dict merge $failed [dict get $outcome failed]]
    set index 0
    set leakages {}
    foreach group $groups {
        lassign $group cell kind points
        if {![dict exists $failed $cell]} {
            foreach point $points values [dict get $outcome results $index] {
                set power [expr {-$vdd * [dict get $values i]}]
                if {$power <= 0} {
                    dict set failed $cell "leakage in state [olpadpath::cellfacts::when_text [dict get $point state]] is not positive ([format %.3g $power] W)"
                    break
                }
                dict lappend leakages $cell [dict create state [dict get $point state] power $power]
            }
        }
        incr index
    }
    dict for {cell states} $leakages {
        if {$cell ni [dict keys $failed]} {
            dict set figures $cell leakage $states
            dict set setting leak $cell [expr {[tcl::mathop::+ {*}[lmap state $states {dict get $state power}]] / [llength $states]}]
        }
    }

    # Probes: the fastest transition at the smallest load, and each output's max_capacitance,
    # the load whose worst transition at the smallest input transition is max_transition
    set jobs {}
    foreach cell $cells {
        if {![dict exists $failed $cell]} {
            foreach job [arc_jobs [dict get $setting facts $cell]] {
                lappend jobs $job
            }
        }
    }
    set memo {}
    set probe 50e-15
    set fast 1e-12
    set wanted {}
    foreach job $jobs {
        foreach state [dict get $job states] index [range [llength [dict get $job states]]] {
            lappend wanted [list $job $index $fast $lmin] [list $job $index $fast $probe]
        }
    }
    set failed [dict merge $failed [measure_points $setting probe $wanted memo]]
    set transitions [worst_transitions $jobs $memo $fast [list $lmin $probe] $failed]
    set fastest {}
    dict for {key byLoad} $transitions {
        lappend fastest [dict get $byLoad $lmin least]
    }
    if {[llength $fastest] == 0} {
        error "liberty: no cell has a measured output transition:\n[join [lmap {c r} $failed {string cat "  $c: " $r}] \n]"
    }
    set smin [round4 [tcl::mathfunc::min {*}$fastest]]
    check_transition_span $setting $smin
    dict for {cell delay} [flop_delays $jobs $memo $fast $lmin $failed] {
        dict set setting intrinsic $cell $delay
    }
    set tmax [dict get $setting max_transition]
    $say "liberty: smallest transition (fastest output at the smallest load) [format %.4g [expr {$smin * 1e12}]] ps"

    # secant on each output's worst transition against load, at the smallest input transition
    set known {}
    dict for {key byLoad} $transitions {
        set low [dict get $byLoad $lmin worst]
        set high [dict get $byLoad $probe worst]
        dict set known $key [list [list $lmin $low] [list $probe $high]]
        dict set setting drive $key [expr {($high - $low) / ($probe - $lmin)}]
    }
    set limits {}
    for {set round 1} {$round <= 5} {incr round} {
        set guesses {}
        dict for {key pairs} $known {
            if {[lindex $key 0] in [dict keys $failed]} {
                continue
            }
            lassign [lindex $pairs end-1] l1 t1
            lassign [lindex $pairs end] l2 t2
            if {($t2 - $t1) / ($l2 - $l1) <= 0} {
                dict set failed [lindex $key 0] "output [lindex $key 1]: the transition does not grow with load ([format %.3g $t1] s at [format %.3g $l1] F, [format %.3g $t2] s at [format %.3g $l2] F)"
                continue
            }
            set guess [round4 [expr {$l2 + ($tmax - $t2) * ($l2 - $l1) / ($t2 - $t1)}]]
            if {$guess <= $lmin} {
                dict set failed [lindex $key 0] "output [lindex $key 1] reaches max_transition below the smallest load"
                continue
            }
            if {abs($t2 - $tmax) <= 0.01 * $tmax} {
                dict set limits $key [floor3 $l2]
                continue
            }
            dict set guesses $key $guess
        }
        if {[dict size $guesses] == 0} {
            break
        }
        set wanted {}
        foreach job $jobs {
            set cell [lindex [dict get $job id] 0]
            foreach output [dict get $job outputs] {
                if {[dict exists $guesses [list $cell $output]]} {
                    foreach index [range [llength [dict get $job states]]] {
                        lappend wanted [list $job $index $smin [dict get $guesses [list $cell $output]]]
                    }
                }
            }
        }
        set failed [dict merge $failed [measure_points $setting max_capacitance $wanted memo]]
        dict for {key guess} $guesses {
            if {[lindex $key 0] in [dict keys $failed]} {
                continue
            }
            set worst [dict get [worst_transitions $jobs $memo $smin [list $guess] $failed] $key $guess worst]
            dict lappend known $key [list $guess $worst]
        }
    }
    dict for {key pairs} $known {
        if {![dict exists $limits $key] && [lindex $key 0] ni [dict keys $failed]} {
            dict set failed [lindex $key 0] "output [lindex $key 1]: max_capacitance not found in 5 rounds ([join [lmap p $pairs {format %.3g/%.3g {*}$p}] {, }] F/s)"
        }
    }
    dict for {key limit} $limits {
        dict set figures [lindex $key 0] max_capacitance [lindex $key 1] $limit
        $say [format "liberty: %s %s max_capacitance %.4g pF" {*}$key [expr {$limit * 1e12}]]
    }
    dict set setting lmin $lmin
    dict set setting smin $smin

    # Tables, each grid refined until bilinear interpolation holds between its points
    set gridResult [refine_grids $setting $jobs $figures $failed memo]
    lassign $gridResult figures failed

    # Constraints and pulse widths of the flip-flops
    lassign [constraints $setting $figures $failed memo] figures failed
    return [dict create cells $figures failed $failed lmin $lmin smin $smin memo $memo setting $setting]
}

# Every transition index runs from the fastest output transition up to max_transition. The floor
# of -max_transition keeps this about a decade wide at typ_1p20V_25C (10 ps fastest), but a slow
# corner can still bring the fastest transition up to max_transition.
proc olpadpath::charlib::check_transition_span {setting smin} {
    set tmax [dict get $setting max_transition]
    if {$tmax > $smin} {
        return
    }
    error [format "liberty: -max_transition %.4g ps is not above the fastest output transition of the cells, %.4g ps at %s, where every transition index starts; give -max_transition of at least %.4g ns, ten times that transition, so that the index spans a decade" \
        [expr {$tmax * 1e12}] [expr {$smin * 1e12}] [dict get $setting corner name] [expr {10 * $smin * 1e9}]]
}

# Three significant digits, rounded down
proc olpadpath::charlib::floor3 {value} {
    set exponent [expr {int(floor(log10($value))) - 2}]
    set unit [expr {pow(10, $exponent)}]
    return [format %.3g [expr {floor($value / $unit + 1e-9) * $unit}]]
}
