namespace eval olpadpath::vtsat {}

# Constant-current threshold: the gate voltage magnitude at which the drain current
# magnitude first reaches target, interpolated in log(Id) between the bracketing points.
proc olpadpath::vtsat::constant_current {gates currents target} {
    if {[llength $gates] != [llength $currents]} {
        error "vtsat: [llength $gates] gate points against [llength $currents] currents"
    }
    if {[llength $gates] < 2} {
        error "vtsat: a curve needs at least two points, it has [llength $gates]"
    }
    if {![olpadpath::is_number $target] || $target <= 0} {
        error "vtsat: target current must be positive, not '$target'"
    }
    set previousGate ""
    set previousCurrent ""
    foreach gate $gates current $currents {
        if {![olpadpath::is_number $gate] || ![olpadpath::is_number $current]} {
            error "vtsat: garbled point '$gate $current'"
        }
        set gate [expr {abs($gate)}]
        set current [expr {abs($current)}]
        if {$current <= 0} {
            error "vtsat: zero current at gate $gate V"
        }
        if {$previousGate ne ""} {
            if {$gate <= $previousGate} {
                error "vtsat: gate voltage does not rise at $gate V"
            }
            if {$previousCurrent < $target && $current >= $target} {
                set low [expr {log($previousCurrent)}]
                set high [expr {log($current)}]
                set share [expr {(log($target) - $low) / ($high - $low)}]
                return [expr {$previousGate + $share * ($gate - $previousGate)}]
            }
        } elseif {$current >= $target} {
            error "vtsat: the curve starts above the target current ($current A at $gate V)"
        }
        set previousGate $gate
        set previousCurrent $current
    }
    error "vtsat: the curve never reaches $target A (last point $previousCurrent A at $previousGate V)"
}

# Target current of the constant-current method: 100 nA * W/L
proc olpadpath::vtsat::target {width length} {
    return [expr {100e-9 * $width / $length}]
}
