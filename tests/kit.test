source [file join [file dirname [file normalize [info script]]] common.tcl]

# Kit tree under scratch: cornerMOSlv.lib without mos_ss, cornerMOShv.lib with all five corners,
# and empty cell netlists and one Liberty pair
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
    foreach relative {libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice libs.ref/sg13g2_io/spice/sg13g2_io.spi
        libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib} {
        set path [file join $root ihp-sg13g2 $relative]
        file mkdir [file dirname $path]
        close [open $path w]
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

test kit-5.1 {shipped Liberty corners pair stdcell and I/O files by process, supply and temperature} -body {
    set corners [dict get [olpadpath::kit::resolve ihp-sg13g2] liberty_corners]
    set typ [dict get $corners typ_1p50V_25C]
    list [lsort [dict keys $corners]] [dict get $typ process] [dict get $typ vdd] [dict get $typ iovdd] \
        [dict get $typ temp] [file tail [dict get $typ io]]
} -result {{fast_1p32V_m40C fast_1p65V_m40C slow_1p08V_125C slow_1p35V_125C typ_1p20V_25C typ_1p50V_25C} tt 1.50 3.30 25 sg13g2_io_typ_1p5V_3p3V_25C.lib}

test kit-5.2 {a slow corner gives its process, both supplies and its temperature} -body {
    set slow [dict get [olpadpath::kit::resolve ihp-sg13g2] liberty_corners slow_1p08V_125C]
    list [dict get $slow process] [dict get $slow vdd] [dict get $slow iovdd] [dict get $slow temp]
} -result {ss 1.08 3.00 125}

test kit-5.3 {a fast corner at -40 C} -body {
    dict get [olpadpath::kit::resolve ihp-sg13g2] liberty_corners fast_1p32V_m40C temp
} -result -40

test kit-5.4 {corner lines hold both MOS classes and the three passive corners at tt} -body {
    lmap line [olpadpath::kit::corner_lines [olpadpath::kit::resolve ihp-sg13g2] tt] {
        list [file tail [lindex $line 1]] [lindex $line 2]
    }
} -result {{cornerMOSlv.lib mos_tt} {cornerMOShv.lib mos_tt} {cornerRES.lib res_typ} {cornerCAP.lib cap_typ} {cornerDIO.lib dio_tt}}

test kit-5.5 {corner lines for a corner without passive sections fail} -body {
    olpadpath::kit::corner_lines [olpadpath::kit::resolve ihp-sg13g2] sf
} -returnCodes error -match glob -result {*no resistor, capacitor and diode corners for 'sf'*}

cleanupTests
