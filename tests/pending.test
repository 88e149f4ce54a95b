source [file join [file dirname [file normalize [info script]]] common.tcl]

proc pending_file {name text} {
    set path [file join [scratch pending-$name] pending]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test pending-1.1 {project rows and a tool row pass} -body {
    llength [olpadpath::pending::check [pending_file good \
        "steps:derate   not built yet: derate step\n# comment\n\ndevices:sg13_hv_nmos/tt   not built yet\nolpadpath:faults:x   tool: the command cannot plant it\n"]]
} -result 3

test pending-1.2 {a spec row is an accuracy gate and fails} -body {
    olpadpath::pending::check [pending_file spec "olpadpath:spec:idlow_heldout_worst_pct_sg13_lv_nmos   6.1 % at u_1p25V_m20C\n"]
} -returnCodes error -match glob -result {*accuracy gates*idlow_heldout_worst_pct_sg13_lv_nmos*}

test pending-1.3 {a whole spec check, a reference median and a blanket row fail} -body {
    lmap key {olpadpath:spec olpadpath:reference:typ olpadpath:* paths:derated_error_worst_pct steps:derate} {
        olpadpath::pending::is_accuracy $key
    }
} -result {1 1 1 1 0}

test pending-1.4 {a row without a reason fails} -body {
    olpadpath::pending::check [pending_file bare "steps:derate\n"]
} -returnCodes error -match glob -result {*line 1 has no reason*}

test pending-1.5 {a key that is not NAME:ITEM fails} -body {
    olpadpath::pending::check [pending_file key "derate   not built yet\n"]
} -returnCodes error -match glob -result {*key 'derate' is not NAME:ITEM*}

test pending-1.6 {a missing list fails} -body {
    olpadpath::pending::check [file join [scratch pending-missing] pending]
} -returnCodes error -match glob -result {*does not exist*}

test pending-1.7 {the committed list passes} -body {
    expr {[llength [olpadpath::pending::check [file join $topDir signoff pending]]] > 0}
} -result 1

cleanupTests
