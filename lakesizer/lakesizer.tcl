package require Tcl 8.6

namespace eval lakesizer {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname $home]
}

foreach part {files kit ngspice spec corners tables mismatch size sizes netlist layout capacitors sense split state equations agree headroom predict compare met buffer} {
    source [file join $::lakesizer::home $part.tcl]
}
unset part

package provide lakesizer 0.1
