package require Tcl 8.6

namespace eval lakesizer {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname $home]
}

foreach part {files kit ngspice spec corners tables mismatch size netlist layout sense split equations} {
    set path [file join $::lakesizer::home $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset part path

package provide lakesizer 0.1
