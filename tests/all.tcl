package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# The last cleanupTests clears the counts, so they are read on the way in.
array set total {Passed 0 Failed 0 Skipped 0}
proc count_file {args} {
    foreach kind {Passed Failed Skipped} {
        set ::total($kind) $::tcltest::numTests($kind)
    }
}
trace add execution ::tcltest::cleanupTests enter count_file

set failed [runAllTests]
trace remove execution ::tcltest::cleanupTests enter count_file
puts "tests: $total(Passed) passed, $total(Failed) failed, $total(Skipped) skipped"
exit [expr {$failed || $total(Failed) > 0}]
