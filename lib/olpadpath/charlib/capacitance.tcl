# Point of the capacitance of one input: the pin rises at t1 and falls at t2, and the charge from
# the pin's source while each ramp lasts is taken. A combinational input switches its output into
# a small load, in the first side state that lets it, so that the charge holds what the output's
# swing couples back during the edge, as a driver sees it in a path; charge drawn after the edge
# comes while the driver already holds the rail and moves neither its delay nor its slew. A
# flip-flop's inputs move in a still state, where the clock's own inverters switch all the same.
proc olpadpath::charlib::capacitance_point {setting facts pin slew} {
    set span [span $slew]
    set t1 1e-9
    set t2 [expr {$t1 + $span + 1e-9}]
    set stop [expr {$t2 + $span + 1e-9}]
    if {[dict get $facts ff] ne ""} {
        set waves [quiet_state $facts $pin]
    } else {
        set waves [dict create $pin [list 0 {}]]
        set arc [lsearch -inline -index 1 -exact [lmap arc [olpadpath::cellfacts::combinational_arcs $facts] {list $arc [dict get $arc pin]}] $pin]
        dict for {name value} [dict get [lindex [dict get [lindex $arc 0] states] 0] side] {
            dict set waves $name [list $value {}]
        }
    }
    dict set waves $pin [list [lindex [dict get $waves $pin] 0] [list [list $t1 $span 1] [list $t2 $span 0]]]
    set measures [dict create qr "integ i(vin_$pin) from=$t1 to=[expr {$t1 + $span}]" qf "integ i(vin_$pin) from=$t2 to=[expr {$t2 + $span}]" \
        er "integ i(vvdd) from=$t1 to=$t2" ef "integ i(vvdd) from=$t2 to=$stop"]
    return [dict create waves $waves loads [all_loads $facts [capacitance_load]] stop $stop step [step $slew] measures $measures t [list $t1 $t2 $stop]]
}

# Slew of the ramp that pin capacitance is taken with
proc olpadpath::charlib::capacitance_slew {} {
    return 100e-12
}

# Load on every output while pin capacitance is taken, about one input of the small cells
proc olpadpath::charlib::capacitance_load {} {
    return 4e-15
}
