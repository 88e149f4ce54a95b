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

test pending-1.2.1 {a row of held-out Idlow between the grid supplies is an accuracy gate, under any check name} -body {
    lmap key {olpadpath:spec:idlow_between_worst_pct_sg13_lv_nmos olpadpath_ss:idlow_between_worst_pct_sg13_hv_pmos devices:sg13_lv_nmos/tt_between} {
        olpadpath::pending::is_accuracy $key
    }
} -result {1 1 0}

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

# CONFIGURATIONS AND FITS OF LISTED DEVICES

proc config_file {name text} {
    set path [file join [scratch pending-config-$name] olpadpath_ff.toml]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set listedRows [list [list devices:sg13_lv_nmos/ff "measured 6.86 %"] [list devices:npn13G2 "next release"]]
set ffConfig "\[\[corner\]\]\nname = \"fast_1p32V_3p6V_m40C\"\nprocess = \"ff\"\n# sg13_lv_nmos misses at ff\n\[\[bench\]\]\ncommand = 'bin/olpadpath playback -devices \"sg13_lv_pmos sg13_hv_nmos\"'\n"

test pending-2.1 {a configuration without the listed device, and fits without its record, pass} -body {
    olpadpath::pending::check_configs $listedRows [list [config_file clean $ffConfig]] [scratch pending-fits-clean]
} -result 1

test pending-2.2 {a configuration of that process that names the listed device fails, one of another process does not} -body {
    set named [string map {"sg13_lv_pmos sg13_hv_nmos" "sg13_lv_nmos sg13_lv_pmos"} $ffConfig]
    set other [string map {"process = \"ff\"" "process = \"ss\""} $named]
    list [catch {olpadpath::pending::check_configs $listedRows [list [config_file named $named]] [scratch pending-fits-named]} message] $message \
        [olpadpath::pending::check_configs $listedRows [list [config_file other $other]] [scratch pending-fits-other]]
} -match glob -result {1 {pending: * names sg13_lv_nmos, which stands on the pending list as a miss at ff} 1}

test pending-2.3 {a record of the listed device in the fits folder fails} -body {
    set fits [scratch pending-fits-record]
    close [open [file join $fits sg13_lv_nmos.ff.json] w]
    olpadpath::pending::check_configs $listedRows [list [config_file record $ffConfig]] $fits
} -returnCodes error -match glob -result {pending: *sg13_lv_nmos.ff.json exists, but sg13_lv_nmos stands on the pending list as a miss at ff}

test pending-2.3.1 {a record of a device listed under a suffixed item of its process fails too} -body {
    set fits [scratch pending-fits-suffixed]
    close [open [file join $fits sg13_lv_nmos.tt.json] w]
    lmap key {devices:sg13_lv_nmos/tt_between devices:sg13_lv_nmos/tt_cold} {
        catch {olpadpath::pending::check_configs [list [list $key "measured 6.30 %"]] [list [config_file suffixed $ffConfig]] $fits} message
        set message
    }
} -match glob -result {{pending: *sg13_lv_nmos.tt.json exists, but sg13_lv_nmos stands on the pending list as a miss at tt} {pending: *sg13_lv_nmos.tt.json exists, but sg13_lv_nmos stands on the pending list as a miss at tt}}

test pending-2.3.2 {a suffixed item of another process, or a record of another device, passes} -body {
    set fits [scratch pending-fits-other-process]
    close [open [file join $fits sg13_lv_nmos.tt.json] w]
    close [open [file join $fits sg13_lv_pmos.sf.json] w]
    olpadpath::pending::check_configs [list [list devices:sg13_lv_nmos/sf_between "measured 5.81 %"]] [list [config_file other-process $ffConfig]] $fits
} -result 1

test pending-2.3.3 {a device row whose item names no process fails, and device and process come in the list's order} -body {
    list [catch {olpadpath::pending::listed_devices [list [list devices:sg13_lv_nmos/between "6.30 %"]]} message] $message \
        [olpadpath::pending::listed_devices [list [list devices:sg13_hv_pmos/ss "11.04 %"] [list devices:npn13G2 "next"] [list devices:sg13_lv_nmos/tt_cold "9.66 %"]]]
} -result {1 {pending: row devices:sg13_lv_nmos/between names no process (ff, fs, sf, ss, tt) as the first word of its item} {sg13_hv_pmos ss sg13_lv_nmos tt}}

test pending-2.4 {a missing configuration fails} -body {
    olpadpath::pending::check_configs $listedRows [list [file join [scratch pending-config-none] olpadpath_ff.toml]] [scratch pending-fits-none]
} -returnCodes error -match glob -result {pending: configuration * does not exist}

cleanupTests
