package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -singleproc 1 {*}$argv

# The last cleanupTests clears the counts, so they are read on the way in.
namespace eval ::suite {
    variable total
    array set total {Passed 0 Failed 0 Skipped 0}
}
proc ::suite::count {args} {
    variable total
    foreach kind {Passed Failed Skipped} {
        set total($kind) $::tcltest::numTests($kind)
    }
}
trace add execution ::tcltest::cleanupTests enter ::suite::count

# A test file that stops with an error runs none of its tests, so it is
# counted as one failure of its own in the closing line.
set failed [runAllTests]
trace remove execution ::tcltest::cleanupTests enter ::suite::count
set broken [expr {$failed && $::suite::total(Failed) == 0}]
puts "tests: $::suite::total(Passed) passed, [expr {$::suite::total(Failed) + $broken}] failed,\
    $::suite::total(Skipped) skipped"
exit [expr {$failed || $::suite::total(Failed) > 0}]
