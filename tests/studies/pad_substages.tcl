namespace eval pad_substages {
    # Slew thresholds, as fractions of each node's own supply
    variable slewLow 0.1
    variable slewHigh 0.9
}

# CELL STRUCTURE

# Resistor joins of a cell, flattened as in the stage map
proc pad_substages::joins {kit cellName} {
    set library [olpadpath::stagemap::library [dict values [dict get $kit netlists]]]
    set portMap {}
    foreach port [dict get $library $cellName ports] {
        dict set portMap $port $port
    }
    set transistors {}
    set joins {}
    olpadpath::stagemap::flatten $library [dict get $kit devices] [olpadpath::stagemap::kit_devices $kit] \
        $cellName "" $portMap [list $cellName] transistors joins
    return $joins
}

# Nets that move a net: its stage's gates, or the nets a resistor joins it to
proc pad_substages::inputs_of {map joins net} {
    if {[dict exists $map stages $net]} {
        set gates {}
        foreach side {pulldown pullup} {
            lappend gates {*}[dict get $map stages $net $side gates]
        }
        return [lsort -unique $gates]
    }
    set partners {}
    foreach {one other} $joins {
        if {$one eq $net} {
            lappend partners $other
        } elseif {$other eq $net} {
            lappend partners $one
        }
    }
    return [lsort -unique $partners]
}

proc pad_substages::reaches {map joins net target visited} {
    if {$net eq $target} {
        return 1
    }
    lappend visited $net
    foreach input [inputs_of $map $joins $net] {
        if {$input ni $visited && [reaches $map $joins $input $target $visited]} {
            return 1
        }
    }
    return 0
}

# Sub-stages from the input pin to the output pin for one output edge, walked back from the
# output: a falling net follows its pull-down gate, a rising one its pull-up gate, a net no stage
# drives its resistor. Each link is {net edge kind}, first link first.
proc pad_substages::chain {map joins fromPin toPin outEdge} {
    set links {}
    set net $toPin
    set edge $outEdge
    while {$net ne $fromPin} {
        if {[llength $links] > 20} {
            error "pad_substages: no chain from $fromPin to $toPin in [dict get $map cell]"
        }
        if {[dict exists $map stages $net]} {
            set side [expr {$edge eq "fall" ? "pulldown" : "pullup"}]
            set inputs [dict get $map stages $net $side gates]
            set kind stage
            set nextEdge [expr {$edge eq "fall" ? "rise" : "fall"}]
        } else {
            set inputs [inputs_of $map $joins $net]
            set kind resistor
            set nextEdge $edge
        }
        set found [lmap input $inputs {expr {[reaches $map $joins $input $fromPin [list $net]] ? $input : [continue]}}]
        if {[llength $found] != 1} {
            error "pad_substages: net $net of [dict get $map cell] ($edge) is moved from $fromPin through [llength $found] inputs ($found)"
        }
        set links [linsert $links 0 [list $net $edge $kind]]
        set net [lindex $found 0]
        set edge $nextEdge
    }
    return [list $edge $links]
}

# Supply of a net: its stage's, its pin's, or that of the net it is joined to
proc pad_substages::domain {map joins net} {
    if {[dict exists $map stages $net]} {
        return [dict get $map stages $net output_domain]
    }
    if {[dict exists $map pins $net]} {
        return [dict get $map pins $net]
    }
    foreach partner [inputs_of $map $joins $net] {
        if {[dict exists $map stages $partner] || [dict exists $map pins $partner]} {
            return [domain $map $joins $partner]
        }
    }
    error "pad_substages: net $net of [dict get $map cell] has no supply"
}

proc pad_substages::role {map net edge kind ports} {
    if {$kind eq "resistor"} {
        return "protection resistor"
    }
    set stage [dict get $map stages $net]
    set class [dict get $stage [expr {$edge eq "fall" ? "pulldown" : "pullup"}] class]
    if {[dict get $stage ratioed]} {
        return [expr {$edge eq "fall" ? "level shifter, ratioed pull-down" : "level shifter, latch pull-up"}]
    }
    if {$net in $ports} {
        return [expr {$class eq "lv" ? "lv output inverter" : "output driver"}]
    }
    if {$class eq "lv"} {
        set single [expr {[llength [dict get $stage pulldown transistors]] == 1 && [llength [dict get $stage pullup transistors]] == 1}]
        return [expr {$single ? "lv inverter" : "lv gate"}]
    }
    return [expr {[dict get $stage output_domain] eq "iovdd" ? "hv inverter" : "hv inverter on vdd"}]
}

# PAD STAGES

# Pad stages of a corner folder's path runs, each split into its sub-stages: a list of dicts of
# run, stage (its row of the stage table), links and structure (map, joins and ports of its cell)
proc pad_substages::studies {kit folder leaveOut ioLiberty} {
    set runs {}
    foreach pathDir [lsort [glob -nocomplain -directory $folder -type d *_rise *_fall]] {
        if {[file tail $pathDir] ni $leaveOut} {
            lappend runs [file tail $pathDir]
        }
    }
    if {[llength $runs] == 0} {
        error "pad_substages: $folder holds no kept path run; run paths and correlate first"
    }
    set library [olpadpath::stagemap::library [dict values [dict get $kit netlists]]]
    set studies {}
    set maps {}
    foreach run $runs {
        set stages [olpadpath::paths::read_stages [file join $folder $run stages.csv]]
        foreach stage $stages {
            if {[dict get $stage library] ne "io"} {
                continue
            }
            set cell [dict get $stage cell]
            if {![dict exists $maps $cell]} {
                set pins {}
                dict for {pin info} [olpadpath::liberty::read_cell $ioLiberty $cell] {
                    if {[dict get $info direction] in {input inout}} {
                        dict set pins $pin [dict get $info related_power_pin]
                    }
                }
                set map [olpadpath::stagemap::cell $kit $cell -pins $pins]
                dict set maps $cell [dict create map $map joins [joins $kit $cell] ports [dict get $library $cell ports]]
            }
            set structure [dict get $maps $cell]
            lassign [chain [dict get $structure map] [dict get $structure joins] [dict get $stage from_pin] \
                [dict get $stage to_pin] [dict get $stage out_edge]] inEdge links
            if {$inEdge ne [dict get $stage in_edge]} {
                error "pad_substages: $run $cell chain starts on a $inEdge edge, the path on [dict get $stage in_edge]"
            }
            lappend studies [dict create run $run stage $stage links $links structure $structure]
        }
    }
    return $studies
}

# DECKS

# Measured nodes of a study in a deck, input pin first, each as {node edge supply}; supplies
# holds the volts of vdd and iovdd
proc pad_substages::nodes {study text supplies} {
    set stage [dict get $study stage]
    set instance [dict get $stage instance]
    set structure [dict get $study structure]
    set prefix [prefix $text $instance]
    set nodes {}
    set links [concat [list [list [dict get $stage from_pin] [dict get $stage in_edge]]] [dict get $study links]]
    foreach link $links {
        lassign $link net edge
        set supply [dict get $supplies [domain [dict get $structure map] [dict get $structure joins] $net]]
        lappend nodes [list [node $prefix $instance $net [dict get $structure ports]] $edge $supply]
    }
    return $nodes
}

# Node prefix of a cell instance in a bound deck
proc pad_substages::prefix {text instance} {
    set owner ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current $name
        } elseif {[regexp -nocase "^x${instance}\\s" $line] && [info exists current]} {
            set owner $current
            break
        }
    }
    if {$owner eq "" || ![regexp -line -nocase "^(x\\S+)\\s.*\\s${owner}\\s*$" $text -> stageInstance]} {
        error "pad_substages: instance $instance is in no stage subcircuit of the deck"
    }
    return [string tolower "$stageInstance.x$instance"]
}

proc pad_substages::node {prefix instance net ports} {
    if {$net in $ports} {
        return [olpadpath::bind::node $instance/$net]
    }
    return [string tolower "$prefix.[string map {/ .} $net]"]
}

# Sub-stage measures ahead of the .tran line
proc pad_substages::deck {text stageNumber nodes} {
    variable slewLow
    variable slewHigh
    if {![regexp -line "^\\.measure tran delay_$stageNumber trig v\\(\\S+\\) val=\\S+ td=(\\S+)" $text -> td]} {
        error "pad_substages: the deck has no delay_$stageNumber measure"
    }
    set lines [list "* sub-stage delays at 50 percent and slews at 10 and 90 percent of each node's own supply"]
    for {set index 0} {$index < [llength $nodes]} {incr index} {
        lassign [lindex $nodes $index] name edge supply
        if {$index > 0} {
            lassign [lindex $nodes [expr {$index - 1}]] previous previousEdge previousSupply
            lappend lines [format ".measure tran sub_delay_%d trig v(%s) val=%g td=%s %s=1 targ v(%s) val=%g td=%s %s=1" \
                $index $previous [expr {$previousSupply / 2.0}] $td $previousEdge $name [expr {$supply / 2.0}] $td $edge]
        }
        lassign [expr {$edge eq "rise" ? [list $slewLow $slewHigh] : [list $slewHigh $slewLow]}] start end
        lappend lines [format ".measure tran sub_slew_%d trig v(%s) val=%g td=%s %s=1 targ v(%s) val=%g td=%s %s=1" \
            $index $name [expr {$start * $supply}] $td $edge $name [expr {$end * $supply}] $td $edge]
    }
    set out {}
    set placed 0
    foreach line [split $text \n] {
        if {!$placed && [string match -nocase ".tran *" $line]} {
            lappend out {*}$lines ""
            set placed 1
        }
        lappend out $line
    }
    if {!$placed} {
        error "pad_substages: the deck has no .tran line"
    }
    return [join $out \n]
}

proc pad_substages::read_text {path} {
    if {![file readable $path]} {
        error "pad_substages: $path does not exist; run correlate first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
