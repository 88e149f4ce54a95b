namespace eval olpadpath::shim {
    variable models {darea dperim}
}

# Model statement of one model in a SPICE library text, with its continuation lines joined
proc olpadpath::shim::model_statement {text model} {
    set statement ""
    foreach line [split $text \n] {
        if {$statement ne ""} {
            if {[regexp {^\s*\+(.*)$} $line -> rest]} {
                append statement " " [string trim $rest]
                continue
            }
            return $statement
        }
        if {[regexp -nocase "^\\s*\\.model\\s+$model\\s" $line]} {
            set statement [string trim $line]
        }
    }
    return $statement
}

# The antenna diode models of the kit without their transit time. ngspice keeps the first
# declaration of a model, so the shim must come ahead of the corner libraries; after them it does nothing.
proc olpadpath::shim::text {kit} {
    variable models
    set path [dict get $kit diodes]
    if {![file readable $path]} {
        error "shim: diode model file $path does not exist"
    }
    set channel [open $path r]
    set source [read $channel]
    close $channel

    set lines [list "* generated from $path: [join $models { and }] without tt"]
    foreach model $models {
        set statement [model_statement $source $model]
        if {$statement eq ""} {
            error "shim: $path has no .MODEL $model"
        }
        set count [regsub -all -nocase {([\s(])tt\s*=\s*[^\s()]+\s*} $statement {\1} shimmed]
        if {$count == 0} {
            error "shim: .MODEL $model in $path has no tt parameter"
        }
        lappend lines [regsub -all {\s+\)} $shimmed ")"]
    }
    return "[join $lines \n]\n"
}

proc olpadpath::shim::write {kit path} {
    set text [text $kit]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
