lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require olpadpath
