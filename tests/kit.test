source [file join [file dirname [file normalize [info script]]] common.tcl]

# Kit tree under scratch: cornerMOSlv.lib without mos_ss, cornerMOShv.lib with all five corners
proc fake_kit {name} {
    set root [scratch $name]
    set models [file join $root ihp-sg13g2 libs.tech ngspice models]
    file mkdir $models
    close [open [file join $root ihp-sg13g2 libs.tech ngspice .spiceinit] w]
    foreach {file corners} {cornerMOSlv.lib {tt ff sf fs} cornerMOShv.lib {tt ss ff sf fs}} {
        set channel [open [file join $models $file] w]
        foreach corner $corners {
            puts $channel "* corner $corner"
            puts $channel ".LIB mos_$corner"
            puts $channel "  .param corner_scale = 1.0"
            puts $channel ".ENDL mos_$corner"
            puts $channel ""
            puts $channel ".LIB mos_${corner}_mismatch"
            puts $channel ".ENDL mos_${corner}_mismatch"
            puts $channel ""
        }
        close $channel
    }
    return $root
}

test kit-1.1 {resolve ihp-sg13g2 finds five corners for each of the four devices} -body {
    set kit [olpadpath::kit::resolve ihp-sg13g2]
    set found {}
    foreach device {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos} {
        set sections [dict get $kit devices $device sections]
        lappend found $device [lsort [dict values $sections]]
    }
    set found
} -result {sg13_lv_nmos {mos_ff mos_fs mos_sf mos_ss mos_tt} sg13_lv_pmos {mos_ff mos_fs mos_sf mos_ss mos_tt} sg13_hv_nmos {mos_ff mos_fs mos_sf mos_ss mos_tt} sg13_hv_pmos {mos_ff mos_fs mos_sf mos_ss mos_tt}}

test kit-1.2 {device_corner gives the class library and section} -body {
    set kit [olpadpath::kit::resolve ihp-sg13g2]
    lassign [olpadpath::kit::device_corner $kit sg13_hv_pmos ss] library section
    list [file tail $library] $section [file exists $library]
} -result {cornerMOShv.lib mos_ss 1}

test kit-2.1 {resolve of an unsupported kit fails} -body {
    olpadpath::kit::resolve nokit
} -returnCodes error -match glob -result {kit 'nokit' is not supported*}

test kit-2.2 {device_corner with a corner the kit lacks fails naming the corner} -body {
    olpadpath::kit::device_corner [olpadpath::kit::resolve ihp-sg13g2] sg13_lv_nmos xx
} -returnCodes error -match glob -result {kit 'ihp-sg13g2': device sg13_lv_nmos has no section for corner 'xx'*}

test kit-2.3 {device_corner with an unknown device fails} -body {
    olpadpath::kit::device_corner [olpadpath::kit::resolve ihp-sg13g2] sg13_lv_xmos tt
} -returnCodes error -match glob -result {kit 'ihp-sg13g2' has no device 'sg13_lv_xmos'*}

test kit-3.1 {a corner library without mos_ss fails for ss} -setup {
    set root [fake_kit kit-no-ss]
} -body {
    olpadpath::kit::device_corner [olpadpath::kit::resolve ihp-sg13g2 $root] sg13_lv_nmos ss
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {kit 'ihp-sg13g2': device sg13_lv_nmos has no section for corner 'ss' in *cornerMOSlv.lib}

test kit-3.2 {the same fake kit gives ss for the hv devices} -setup {
    set root [fake_kit kit-no-ss]
} -body {
    lassign [olpadpath::kit::device_corner [olpadpath::kit::resolve ihp-sg13g2 $root] sg13_hv_nmos ss] library section
    list [file tail $library] $section
} -cleanup {
    file delete -force $root
} -result {cornerMOShv.lib mos_ss}

test kit-3.3 {a kit root without the corner library fails} -setup {
    set root [fake_kit kit-no-hv]
    file delete [file join $root ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
} -body {
    olpadpath::kit::resolve ihp-sg13g2 $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {kit 'ihp-sg13g2': corner library *cornerMOShv.lib of sg13_hv_* is missing}

test kit-4.1 {olpadpath sweep -kit nokit exits non-zero with the error on stderr} -setup {
    set dir [scratch kit-cli]
} -body {
    set errors [file join $dir stderr.txt]
    set code [catch {exec [info nameofexecutable] [file join $topDir bin olpadpath] sweep -kit nokit \
        -out [file join $dir devices] 2> $errors} output options]
    set channel [open $errors r]
    set text [read $channel]
    close $channel
    list $code [lrange [dict get $options -errorcode] 0 0] [lindex [dict get $options -errorcode] 2] \
        [string match "kit 'nokit' is not supported*" $text]
} -cleanup {
    file delete -force $dir
} -result {1 CHILDSTATUS 1 1}

cleanupTests
