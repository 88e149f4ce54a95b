source [file join [file dirname [file normalize [info script]]] common.tcl]

# Liberty header of one class: the stdcell operating conditions, or an I/O voltage_map as name and value pairs
proc liberty_header {library class voltage temperature {voltageMap {}}} {
    set lines [list "library ($library) {" "  time_unit : \"1ns\";" "  voltage_unit : \"1V\";" \
        "  capacitive_load_unit (1,pf);" "  nom_voltage : $voltage;" "  nom_temperature : $temperature;"]
    foreach {direction edge} {input rise input fall output rise output fall} {
        lappend lines "  ${direction}_threshold_pct_$edge : 50;"
    }
    foreach edge {rise fall} {
        lappend lines "  slew_lower_threshold_pct_$edge : 20;" "  slew_upper_threshold_pct_$edge : 80;"
    }
    lappend lines "  operating_conditions (corner) {" "    process : 1;" "    temperature : $temperature;" \
        "    voltage : $voltage;" "  }" "  default_operating_conditions : corner;"
    foreach {name value} $voltageMap {
        lappend lines "  voltage_map ($name, $value);"
    }
    lappend lines "}"
    return [join $lines \n]\n
}

# Kit tree under scratch: cornerMOSlv.lib without mos_ss, cornerMOShv.lib with all five corners,
# empty cell netlists, and one Liberty pair whose I/O header takes the given voltage_map and temperature
proc fake_kit {name {ioMap {vdd 1.2 vss 0 iovdd 3.3 iovss 0}} {ioTemperature 25} {stdcellVoltage 1.2}} {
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
    foreach relative {libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice libs.ref/sg13g2_io/spice/sg13g2_io.spi} {
        set path [file join $root ihp-sg13g2 $relative]
        file mkdir [file dirname $path]
        close [open $path w]
    }
    foreach {relative text} [list \
            libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib [liberty_header fake_stdcell stdcell $stdcellVoltage 25] \
            libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib [liberty_header fake_io io 1.2 $ioTemperature $ioMap]] {
        set path [file join $root ihp-sg13g2 $relative]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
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

# SHIPPED CORNERS OF THE SLOW AND FAST PROCESSES

test kit-6.1 {iovdd of every shipped corner is its I/O header's: 3.0 V slow, 3.3 V typical, 3.6 V fast} -body {
    dict map {corner info} [dict get [olpadpath::kit::resolve ihp-sg13g2] liberty_corners] {dict get $info iovdd}
} -result {fast_1p32V_m40C 3.60 fast_1p65V_m40C 3.60 slow_1p08V_125C 3.00 slow_1p35V_125C 3.00 typ_1p20V_25C 3.30 typ_1p50V_25C 3.30}

test kit-6.2 {iovdd follows the I/O header where the file name says another supply} -setup {
    set root [fake_kit kit-iovdd {vdd 1.2 vss 0 iovdd 3.45 iovss 0}]
} -body {
    dict get [olpadpath::kit::resolve ihp-sg13g2 $root] liberty_corners typ_1p20V_25C iovdd
} -cleanup {
    file delete -force $root
} -result 3.45

test kit-6.3 {an I/O header without iovdd fails, naming the corner} -setup {
    set root [fake_kit kit-no-iovdd {vdd 1.2 vss 0 iovss 0}]
} -body {
    olpadpath::kit::resolve ihp-sg13g2 $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {kit 'ihp-sg13g2': shipped corner typ_1p20V_25C: liberty: *sg13g2_io_typ_1p2V_3p3V_25C.lib: voltage_map lacks iovdd, which an io library needs*}

test kit-6.4 {a garbled iovdd fails} -setup {
    set root [fake_kit kit-garbled-iovdd {vdd 1.2 vss 0 iovdd 3.3V iovss 0}]
} -body {
    olpadpath::kit::resolve ihp-sg13g2 $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {kit 'ihp-sg13g2': shipped corner typ_1p20V_25C: liberty: *voltage_map at line * is (iovdd,3.3V), not (name, voltage)}

test kit-6.5 {an I/O file at another temperature than its stdcell pair fails} -setup {
    set root [fake_kit kit-io-temperature {vdd 1.2 vss 0 iovdd 3.3 iovss 0} 27]
} -body {
    olpadpath::kit::resolve ihp-sg13g2 $root
} -cleanup {
    file delete -force $root
} -returnCodes error -result {kit 'ihp-sg13g2': shipped corner typ_1p20V_25C: sg13g2_stdcell_typ_1p20V_25C.lib gives 1.2 V, 25 C, but sg13g2_io_typ_1p2V_3p3V_25C.lib gives 1.2 V, 27 C}

test kit-6.6 {an I/O file whose vdd differs from its stdcell pair fails} -setup {
    set root [fake_kit kit-io-vdd {vdd 1.25 vss 0 iovdd 3.3 iovss 0}]
} -body {
    olpadpath::kit::resolve ihp-sg13g2 $root
} -cleanup {
    file delete -force $root
} -returnCodes error -result {kit 'ihp-sg13g2': shipped corner typ_1p20V_25C: sg13g2_stdcell_typ_1p20V_25C.lib gives 1.2 V, 25 C, but sg13g2_io_typ_1p2V_3p3V_25C.lib gives 1.25 V, 25 C}

test kit-6.7 {a stdcell header whose supply differs from its file name fails} -setup {
    set root [fake_kit kit-stdcell-vdd {vdd 1.25 vss 0 iovdd 3.3 iovss 0} 25 1.25]
} -body {
    olpadpath::kit::resolve ihp-sg13g2 $root
} -cleanup {
    file delete -force $root
} -returnCodes error -result {kit 'ihp-sg13g2': shipped corner typ_1p20V_25C: sg13g2_stdcell_typ_1p20V_25C.lib gives 1.25 V, 25 C, but the file names give 1.20 V, 25 C}

test kit-6.8 {each I/O file pairs with the stdcell file of its process, core supply and temperature} -body {
    dict map {corner info} [dict get [olpadpath::kit::resolve ihp-sg13g2] liberty_corners] {
        list [file tail [dict get $info stdcell]] [file tail [dict get $info io]]
    }
} -result {fast_1p32V_m40C {sg13g2_stdcell_fast_1p32V_m40C.lib sg13g2_io_fast_1p32V_3p6V_m40C.lib} fast_1p65V_m40C {sg13g2_stdcell_fast_1p65V_m40C.lib sg13g2_io_fast_1p65V_3p6V_m40C.lib} slow_1p08V_125C {sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_io_slow_1p08V_3p0V_125C.lib} slow_1p35V_125C {sg13g2_stdcell_slow_1p35V_125C.lib sg13g2_io_slow_1p35V_3p0V_125C.lib} typ_1p20V_25C {sg13g2_stdcell_typ_1p20V_25C.lib sg13g2_io_typ_1p2V_3p3V_25C.lib} typ_1p50V_25C {sg13g2_stdcell_typ_1p50V_25C.lib sg13g2_io_typ_1p5V_3p3V_25C.lib}}

test kit-6.9 {corner lines at ss and ff take the worst-case and best-case resistor and capacitor sections} -body {
    set kit [olpadpath::kit::resolve ihp-sg13g2]
    lmap process {ss ff} {
        lmap line [olpadpath::kit::corner_lines $kit $process] {list [file tail [lindex $line 1]] [lindex $line 2]}
    }
} -result {{{cornerMOSlv.lib mos_ss} {cornerMOShv.lib mos_ss} {cornerRES.lib res_wcs} {cornerCAP.lib cap_wcs} {cornerDIO.lib dio_ss}} {{cornerMOSlv.lib mos_ff} {cornerMOShv.lib mos_ff} {cornerRES.lib res_bcs} {cornerCAP.lib cap_bcs} {cornerDIO.lib dio_ff}}}

test kit-6.10 {describe prints the Liberty pair, supplies and model sections of every shipped corner} -body {
    set lines [split [olpadpath::kit::describe [olpadpath::kit::resolve ihp-sg13g2]] \n]
    set at [lsearch -glob $lines "  slow_1p35V_125C *"]
    list [llength [lsearch -all -glob $lines "  *_*V_*C  *, core *"]] [string trim [lindex $lines $at]] [string trim [lindex $lines $at+1]]
} -result {6 {slow_1p35V_125C  ss, core 1.35 V, iovdd 3.00 V, 125 C: sg13g2_stdcell_slow_1p35V_125C.lib with sg13g2_io_slow_1p35V_3p0V_125C.lib} {models cornerMOSlv.lib mos_ss, cornerMOShv.lib mos_ss, cornerRES.lib res_wcs, cornerCAP.lib cap_wcs, cornerDIO.lib dio_ss}}

test kit-6.11 {a shipped corner is found by its own name or by its I/O file's, and nothing else} -body {
    set kit [olpadpath::kit::resolve ihp-sg13g2]
    lmap name {slow_1p35V_125C slow_1p35V_3p0V_125C fast_1p32V_3p6V_m40C typ_1p2V_3p3V_25C slow_1p35V_3p3V_125C slow} {
        olpadpath::kit::shipped_corner $kit $name
    }
} -result {slow_1p35V_125C slow_1p35V_125C fast_1p32V_m40C typ_1p20V_25C {} {}}

cleanupTests
