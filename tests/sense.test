source [file join [file dirname [file normalize [info script]]] common.tcl]

testConstraint kit [expr {![catch {lakesizer::kit::library}]}]

set good {
vtest_v = 2.500000e-01
total_ff = 6.000000e+01
switch_ff = 1.000000e+00
}

# MEASUREMENT METHOD
test sense-1.0 {a plain 50 fF capacitor reads back its own value} -constraints {ngspice kit} -body {
    set folder [scratch_folder sense]
    set row [lindex [lakesizer::sense::run_corners $folder {tt 1.0} "ccheck SENSE 0 50f" {}] 0]
    lassign $row process vdd vtest total switch capacitor
    # Q = C VTEST, so the charge over VTEST is C itself
    list $process [expr {abs($capacitor - 50.0) < 1.0}] [expr {$switch > 0 && $switch < 5}]
} -result {tt 1 1}

test sense-1.1 {the deck holds SENSE through the switch and ramps it to VTEST} -body {
    set deck [lakesizer::sense::deck ss 1.2 "ccheck SENSE 0 50f" {}]
    list [regexp {xswitch SENSE RST VSS VSS sky130_fd_pr__nfet_01v8_lvt} $deck] \
        [regexp {vsense SENSE 0 pwl\(0 0 2e-06 0 5.2e-05 \{vtest\}\)} $deck] \
        [regexp {param vdd=1.2 vtest=0.3} $deck]
} -result {1 1 1}

# LOG
test sense-2.0 {the comparator share is the total less the switch} -body {
    dict get [lakesizer::sense::parse $good] comparator_ff
} -result 59.0

test sense-2.1 {empty log fails naming the missing value} -body {
    lakesizer::sense::parse ""
} -returnCodes error -result {SENSE charge log has no value vtest_v}

test sense-2.2 {garbled value fails} -body {
    lakesizer::sense::parse [string map {6.000000e+01 6.0x0e+01} $good]
} -returnCodes error -result {SENSE charge log has no value total_ff}

test sense-2.3 {negative charge fails} -body {
    lakesizer::sense::parse [string map {1.000000e+00 -1.000000e+00} $good]
} -returnCodes error -match glob -result {SENSE charge log gives switch_ff -1* fF, a negative charge}

test sense-2.4 {VTEST of 0 V fails} -body {
    lakesizer::sense::parse [string map {2.500000e-01 0.0} $good]
} -returnCodes error -result {SENSE charge log gives VTEST 0.0 V, not a positive voltage}

test sense-2.5 {missing log file fails naming it} -body {
    lakesizer::sense::load_log [file join $project build tests no_such_sense.log]
} -returnCodes error -match glob -result {SENSE charge log */no_such_sense.log is missing}

test sense-2.6 {corner list that is not pairs fails} -body {
    lakesizer::sense::run_corners [file join $project build tests sense_pairs] {tt 1.0 ss} "" {}
} -returnCodes error -result {corners must be pairs of process and supply, not 'tt 1.0 ss'}

# TABLE
test sense-3.0 {table rows keep their corner order} -body {
    set folder [scratch_folder sense_table]
    set path [lakesizer::sense::write_table {{tt 1.0 0.25 60 1 59} {ff 1.2 0.3 55.5 0.9 54.6}} \
        [file join $folder sense_charge.tsv]]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [llength $lines] [lindex $lines 1] [lindex $lines 3]
} -result [list 4 "process\tvdd\tvtest_v\ttotal_ff\tswitch_ff\tcomparator_ff" "ff\t1.2\t0.3\t55.50\t0.90\t54.60"]

cleanupTests
