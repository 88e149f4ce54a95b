source [file join [file dirname [file normalize [info script]]] common.tcl]

# Count printed beside one bin label of a histogram; labels are padded, so runs of spaces are folded
proc bin_count {text label} {
    foreach line [split $text \n] {
        set line [regsub -all { +} [string trim $line] " "]
        if {[string first $label $line] == 0} {
            return [lindex [string range $line [string length $label] end] 0]
        }
    }
    error "no bin '$label' in the histogram"
}

test report-1.1 {values just below and just above a bin edge land in their own bins} -body {
    set text [olpadpath::report::histogram edge {0.499 0.501 0.501}]
    list [bin_count $text "+0.0 .. +0.5"] [bin_count $text "+0.5 .. +1.0"] [bin_count $text "-0.5 .. +0.0"]
} -result {1 2 0}

test report-1.2 {values just inside the limits land in the end bins} -body {
    set text [olpadpath::report::histogram inside {-5.0 -4.999 4.999 4.999}]
    list [bin_count $text "< -5.0"] [bin_count $text "-5.0 .. -4.5"] [bin_count $text "+4.5 .. +5.0"] \
        [bin_count $text ">= +5.0"]
} -result {0 2 2 0}

test report-1.3 {values past the limits land in the overflow bins} -body {
    set text [olpadpath::report::histogram past {-5.001 -12.0 5.0 5.001 7.5 9.0}]
    list [bin_count $text "< -5.0"] [bin_count $text "-5.0 .. -4.5"] [bin_count $text "+4.5 .. +5.0"] \
        [bin_count $text ">= +5.0"]
} -result {2 0 0 4}

test report-1.4 {the title counts every value} -body {
    lindex [split [olpadpath::report::histogram title {-7.0 0.1 0.2 6.0}] \n] 0
} -result {title (4 points, percent)}

cleanupTests
