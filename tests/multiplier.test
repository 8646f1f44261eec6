package require tcltest
namespace import ::tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lakesizer

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lakesizer_multiplier_[pid]]

# The kit divides its threshold mismatch by sqrt(mult) and ignores m, while
# ngspice scales the current by m, so only the two together make four units.
test multiplier-1 {four units written mult=4 m=4 halve the threshold sigma and carry four times the current} -constraints ngspice -body {
    set result [lakesizer::mismatch::multiplier tt pfet_01v8_lvt 1 1 4 $scratch samples 60 seed 5]
    set single [dict get $result single]
    set both [dict get $result both]
    set sigma_ratio [expr {[dict get $both sigma_vth] / [dict get $single sigma_vth]}]
    set current_ratio [expr {[dict get $both id_mean] / [dict get $single id_mean]}]
    set m_only [expr {[dict get $result m_only sigma_vth] / [dict get $single sigma_vth]}]
    set mult_only [expr {[dict get $result mult_only id_mean] / [dict get $single id_mean]}]
    list [expr {$sigma_ratio > 0.35 && $sigma_ratio < 0.65}] \
        [expr {$current_ratio > 3.8 && $current_ratio < 4.2}] \
        [expr {$m_only > 0.75}] \
        [expr {$mult_only > 0.9 && $mult_only < 1.1}]
} -cleanup {
    file delete -force $scratch
} -result {1 1 1 1}

test multiplier-2 {a single unit is refused} -body {
    lakesizer::mismatch::multiplier tt pfet_01v8_lvt 1 1 1 $scratch
} -returnCodes error -result {units 1 is not a whole number of 2 or more}

cleanupTests
