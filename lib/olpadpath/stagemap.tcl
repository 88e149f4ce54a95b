namespace eval olpadpath::stagemap {
    variable supplyNames {vdd iovdd VDD}
    variable groundNames {vss iovss VSS}

    # The kit's poly resistors pass a signal between their first two terminals
    variable resistors {rsil rhigh rppd}

    variable parsed {}
    variable kitDevices {}
}

# Stage map of one cell; -pins gives input pins their supply, -netlists replaces the kit's netlists
proc olpadpath::stagemap::cell {kit cellName args} {
    variable supplyNames
    variable groundNames
    set options [olpadpath::options "stage map" \
        [dict create -pins {} -netlists [dict values [dict get $kit netlists]]] $args]

    set library [library [dict get $options -netlists]]
    if {![dict exists $library $cellName]} {
        error "stage map: cell '$cellName' is in none of the netlists [join [dict get $options -netlists] {, }]"
    }
    set ports [dict get $library $cellName ports]

    # Rails and pin supplies
    set supplies [lmap port $ports {expr {$port in $supplyNames ? $port : [continue]}}]
    set grounds [lmap port $ports {expr {$port in $groundNames ? $port : [continue]}}]
    set rails [concat $supplies $grounds]
    set pins {}
    foreach port $ports {
        if {$port ni $rails && [llength $supplies] == 1} {
            dict set pins $port [lindex $supplies 0]
        }
    }
    dict for {pin supply} [dict get $options -pins] {
        if {$pin ni $ports} {
            error "stage map: cell '$cellName' has no pin '$pin' (ports: $ports)"
        }
        if {$supply ni $supplies} {
            error "stage map: supply '$supply' of pin '$pin' is not a supply of cell '$cellName' (supplies: $supplies)"
        }
        dict set pins $pin $supply
    }

    # Flat transistors and resistor joins
    set mos [dict get $kit devices]
    set known [kit_devices $kit]
    set portMap {}
    foreach port $ports {
        dict set portMap $port $port
    }
    set transistors {}
    set joins {}
    flatten $library $mos $known $cellName "" $portMap [list $cellName] transistors joins

    # Channel-connected groups
    set groupOf {}
    dict for {name device} $transistors {
        foreach terminal {drain source} {
            set net [dict get $device $terminal]
            if {$net ni $rails} {
                union groupOf $net $net
            }
        }
        set drain [dict get $device drain]
        set source [dict get $device source]
        if {$drain ni $rails && $source ni $rails} {
            union groupOf $drain $source
        }
    }
    set groups {}
    set groupOfTransistor {}
    dict for {name device} $transistors {
        set channel [lmap terminal {drain source} {
            set net [dict get $device $terminal]
            expr {$net in $rails ? [continue] : $net}
        }]
        if {[llength $channel] == 0} {
            continue
        }
        set root [find groupOf [lindex $channel 0]]
        dict set groupOfTransistor $name $root
        if {![dict exists $groups $root]} {
            dict set groups $root [dict create transistors {} nets {}]
        }
        dict set groups $root transistors [linsert [dict get $groups $root transistors] end $name]
    }
    foreach net [dict keys $groupOf] {
        set root [find groupOf $net]
        dict set groups $root nets [linsert [dict get $groups $root nets] end $net]
    }

    # Signals joined by resistors
    set signalOf {}
    foreach {one other} $joins {
        union signalOf $one $other
    }
    set gateNets {}
    dict for {name device} $transistors {
        dict set gateNets [find signalOf [dict get $device gate]] 1
    }

    # Output nets of each group
    set stages {}
    set groupOfOutput {}
    dict for {root group} $groups {
        set outputs [lmap net [dict get $group nets] {
            expr {$net in $ports || [dict exists $gateNets [find signalOf $net]] ? $net : [continue]}
        }]
        if {[llength $outputs] == 0} {
            error "stage map: cell '$cellName' has a channel-connected group on [lsort [dict get $group nets]] that drives no gate and no port"
        }
        set pullUp [lmap name [dict get $group transistors] {
            expr {[dict get $transistors $name polarity] eq "p" ? $name : [continue]}
        }]

        # A stage without a pull-up holds its output at the ground its pull-down reaches
        set reached {}
        set candidates [expr {[llength $pullUp] ? $supplies : $grounds}]
        foreach name [expr {[llength $pullUp] ? $pullUp : [dict get $group transistors]}] {
            foreach terminal {drain source} {
                set net [dict get $transistors $name $terminal]
                if {$net in $candidates && $net ni $reached} {
                    lappend reached $net
                }
            }
        }
        if {[llength $reached] > 1} {
            error "stage map: cell '$cellName' pulls [lsort $outputs] to more than one rail ([join $reached {, }])"
        }
        dict set groups $root domain [lindex $reached 0]
        dict set groups $root outputs $outputs
        foreach net $outputs {
            dict set groupOfOutput $net $root
        }
    }

    # Gate domains
    set driven {}
    dict for {net root} $groupOfOutput {
        set domain [dict get $groups $root domain]
        if {$domain ne ""} {
            dict lappend driven [find signalOf $net] $domain
        }
    }
    dict for {name device} $transistors {
        set gate [dict get $device gate]
        set domain [gate_domain $cellName $gate [find signalOf $gate] $driven $rails $pins signalOf]
        set chain ""
        if {[dict exists $groupOfTransistor $name]} {
            set chain [dict get $groups [dict get $groupOfTransistor $name] domain]
        }

        # A gate tied to the rail that holds the transistor off leaves it no on-state drive
        set tied [lmap rail $supplies {expr {[find signalOf $rail] eq [find signalOf $gate] ? $rail : [continue]}}]
        if {[dict get $device polarity] eq "n"} {
            set drive [expr {$domain in $grounds ? "" : $domain}]
        } else {
            set drive [expr {[llength $tied] ? "" : $chain}]
        }
        dict set transistors $name gate_domain $domain
        dict set transistors $name vgs_supply $drive
    }

    # Stage records
    dict for {root group} $groups {
        set members [dict get $group transistors]
        foreach net [dict get $group outputs] {
            set stage [dict create output $net nets [lsort [dict get $group nets]]]
            foreach {side polarity} {pulldown n pullup p} {
                dict set stage $side [side $transistors $members $polarity]
            }
            dict set stage output_domain [dict get $group domain]
            dict set stage ratioed [ratioed $net $root $members $transistors $groupOfOutput $groups]
            dict set stages $net $stage
        }
    }
    set ordered {}
    foreach net [lsort [dict keys $stages]] {
        dict set ordered $net [dict get $stages $net]
    }
    return [dict create cell $cellName supplies $supplies grounds $grounds pins $pins \
        stages $ordered transistors $transistors]
}

# A net driven by a stage swings to that stage's output domain, else it sits on its rail, else
# it swings to the supply given for the pin; nets joined by a resistor count as one.
proc olpadpath::stagemap::gate_domain {cellName gate signal driven rails pins signalVar} {
    upvar 1 $signalVar signalOf
    if {[dict exists $driven $signal]} {
        set domains [lsort -unique [dict get $driven $signal]]
        if {[llength $domains] > 1} {
            error "stage map: gate net '$gate' of cell '$cellName' is driven from more than one supply ([join $domains {, }])"
        }
        return [lindex $domains 0]
    }
    set found {}
    foreach rail $rails {
        if {[find signalOf $rail] eq $signal} {
            lappend found $rail
        }
    }
    if {[llength $found] == 0} {
        dict for {pin supply} $pins {
            if {[find signalOf $pin] eq $signal} {
                lappend found $supply
            }
        }
    }
    set found [lsort -unique $found]
    if {[llength $found] == 0} {
        error "stage map: gate net '$gate' of cell '$cellName' has no driving stage, rail or pin supply (give it with -pins)"
    }
    if {[llength $found] > 1} {
        error "stage map: gate net '$gate' of cell '$cellName' reaches more than one supply ([join $found {, }])"
    }
    return [lindex $found 0]
}

proc olpadpath::stagemap::side {transistors members polarity} {
    set names {}
    set devices {}
    set classes {}
    set gates {}
    set domains {}
    set width 0.0
    set ratio 0.0
    foreach name $members {
        set device [dict get $transistors $name]
        if {[dict get $device polarity] ne $polarity} {
            continue
        }
        lappend names $name
        lappend devices [dict get $device model]
        lappend classes [dict get $device class]
        lappend gates [dict get $device gate]
        lappend domains [dict get $device gate_domain]
        set width [expr {$width + [dict get $device w] * [dict get $device m]}]
        set ratio [expr {$ratio + [dict get $device w] * [dict get $device m] / [dict get $device l]}]
    }
    return [dict create transistors [lsort $names] devices [lsort -unique $devices] \
        class [lsort -unique $classes] polarity $polarity gates [lsort -unique $gates] \
        domain [lsort -unique $domains] w [expr {round($width * 1e6) / 1e6}] wl [expr {double([format %.6g $ratio])}]]
}

# Ratioed: a pull-up gated by another stage's output while this stage drives a gate of that stage
proc olpadpath::stagemap::ratioed {net root members transistors groupOfOutput groups} {
    foreach name $members {
        set device [dict get $transistors $name]
        if {[dict get $device polarity] ne "p"} {
            continue
        }
        set gate [dict get $device gate]
        if {![dict exists $groupOfOutput $gate] || [dict get $groupOfOutput $gate] eq $root} {
            continue
        }
        foreach other [dict get $groups [dict get $groupOfOutput $gate] transistors] {
            if {[dict get $transistors $other gate] eq $net} {
                return 1
            }
        }
    }
    return 0
}

# Union-find on a dict of net -> parent
proc olpadpath::stagemap::find {setsVar net} {
    upvar 1 $setsVar sets
    if {![dict exists $sets $net]} {
        dict set sets $net $net
        return $net
    }
    while {[dict get $sets $net] ne $net} {
        set net [dict get $sets $net]
    }
    return $net
}

proc olpadpath::stagemap::union {setsVar one other} {
    upvar 1 $setsVar sets
    set first [find sets $one]
    set second [find sets $other]
    if {$first ne $second} {
        dict set sets $second $first
    }
}

# Subcircuit and model names of the kit's model libraries
proc olpadpath::stagemap::kit_devices {kit} {
    variable kitDevices
    set models [dict get $kit models]
    if {![dict exists $kitDevices $models]} {
        set names {}
        foreach path [glob -nocomplain -directory $models *.lib] {
            set channel [open $path r]
            while {[gets $channel line] >= 0} {
                if {[regexp -nocase {^\s*\.(?:subckt|model)\s+(\S+)} $line -> name]} {
                    dict set names $name 1
                }
            }
            close $channel
        }
        dict set kitDevices $models $names
    }
    return [dict get $kitDevices $models]
}

# Flatten one instance; nets and transistors below the top take the instance path with /
proc olpadpath::stagemap::flatten {library mos known subckt prefix portMap chain transistorsVar joinsVar} {
    variable resistors
    upvar 1 $transistorsVar transistors $joinsVar joins
    foreach element [dict get $library $subckt elements] {
        lassign $element where instance nodes model parameters
        set nets [lmap node $nodes {net $node $prefix $portMap}]
        set path $prefix$instance

        if {[dict exists $mos $model]} {
            if {[llength $nets] != 4} {
                error "stage map: $where: $instance of $model needs drain, gate, source and bulk, got '$nodes'"
            }
            set device [dict create model $model class [dict get $mos $model class] \
                polarity [dict get $mos $model polarity]]
            foreach terminal {drain gate source bulk} net $nets {
                dict set device $terminal $net
            }
            foreach {key default} {w "" l "" m 1 ng 1} {
                if {[dict exists $parameters $key]} {
                    set value [number $where $key [dict get $parameters $key]]
                } elseif {$default eq ""} {
                    error "stage map: $where: $instance of $model has no $key"
                } else {
                    set value $default
                }
                dict set device $key [expr {$key in {w l} ? [microns $value] : $value}]
            }
            dict set transistors $path $device
        } elseif {[dict exists $library $model]} {
            if {$model in $chain} {
                error "stage map: $where: $model instantiates itself through [join $chain { > }]"
            }
            set ports [dict get $library $model ports]
            if {[llength $ports] != [llength $nets]} {
                error "stage map: $where: $instance connects [llength $nets] nets to $model, which has [llength $ports] ports"
            }
            set inner {}
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            flatten $library $mos $known $model $path/ $inner [linsert $chain end $model] transistors joins
        } elseif {$model in $resistors} {
            lappend joins [lindex $nets 0] [lindex $nets 1]
        } elseif {![dict exists $known $model]} {
            error "stage map: $where: $instance names '$model', which is neither a subcircuit of the netlists nor a device of the kit"
        }
    }
}

# Nets of a subcircuit: ports take the caller's net, names ending in ! are global
proc olpadpath::stagemap::net {node prefix portMap} {
    if {[dict exists $portMap $node]} {
        return [dict get $portMap $node]
    }
    if {[string index $node end] eq "!"} {
        return $node
    }
    return $prefix$node
}

# SPICE number with scale suffix; letters after the suffix are a unit and are ignored
proc olpadpath::stagemap::number {where key text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$} $text -> mantissa scale]} {
        error "stage map: $where: $key=$text is not a number"
    }
    set factor [expr {$scale eq "" ? 1.0 : [dict get $scales [string tolower $scale]]}]
    return [expr {$mantissa * $factor}]
}

# Metres to microns, rounded to the picometre so that 740.00n reads 0.74
proc olpadpath::stagemap::microns {value} {
    return [expr {round($value * 1e12) / 1e6}]
}

# Subcircuits of several netlists; a cell defined twice is an error
proc olpadpath::stagemap::library {paths} {
    set library {}
    foreach path $paths {
        dict for {name subckt} [read_netlist $path] {
            if {[dict exists $library $name]} {
                error "stage map: subcircuit $name is defined in both [dict get $library $name file] and $path"
            }
            dict set library $name $subckt
        }
    }
    return $library
}

proc olpadpath::stagemap::read_netlist {path} {
    variable parsed
    if {![file readable $path]} {
        error "stage map: netlist $path does not exist"
    }
    set key [list [file normalize $path] [file mtime $path] [file size $path]]
    if {[dict exists $parsed $key]} {
        return [dict get $parsed $key]
    }

    # Logical lines
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "stage map: $path:$number: continuation line with nothing to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    # Subcircuits
    set subckts {}
    set current ""
    foreach entry $lines {
        lassign $entry number line
        set where $path:$number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "stage map: $where: .subckt inside $current"
            }
            set current [lindex $words 1]
            if {$current eq ""} {
                error "stage map: $where: .subckt without a name"
            }
            set ports [lmap word [lrange $words 2 end] {expr {[string match *=* $word] ? [continue] : $word}}]
            dict set subckts $current [dict create file $path ports $ports elements {}]
        } elseif {$first eq ".ends"} {
            if {$current eq ""} {
                error "stage map: $where: .ends without .subckt"
            }
            set current ""
        } elseif {[string index $first 0] eq "."} {
            continue
        } elseif {$current eq ""} {
            continue
        } elseif {[string index $first 0] eq "x"} {
            set elements [dict get $subckts $current elements]
            dict set subckts $current elements [linsert $elements end [element $where $words]]
        } else {
            error "stage map: $where: element '[lindex $words 0]' in $current is not an X line"
        }
    }
    if {$current ne ""} {
        error "stage map: $path: subcircuit $current has no .ends"
    }
    dict set parsed $key $subckts
    return $subckts
}

# One X line: instance, nodes, subcircuit or model name, then name=value parameters
proc olpadpath::stagemap::element {where words} {
    set instance [lindex $words 0]
    set names {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters] > 0} {
            error "stage map: $where: $instance has '$word' after its parameters"
        } else {
            lappend names $word
        }
    }
    if {[llength $names] < 2} {
        error "stage map: $where: $instance has no subcircuit or model name after its nodes"
    }
    return [list $where $instance [lrange $names 0 end-1] [lindex $names end] $parameters]
}
