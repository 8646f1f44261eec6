source [file join [file dirname [file normalize [info script]]] common.tcl]

testConstraint kit [expr {![catch {lakesizer::kit::library}]}]

set good {
vtest_v = 2.500000e-01
total_ff = 6.000000e+01
switch_ff = 1.000000e+00
}

# MEASUREMENT METHOD
test sense-1.0 {a plain 50 fF capacitor reads back its own value at two temperatures run side by side} -constraints {ngspice kit} -body {
    set folder [scratch_folder sense]
    set rows [lakesizer::sense::run_corners $folder {
        warm {process tt vdd 1.0 temp 27 passive nom}
        cold {process ss vdd 1.2 temp -40 passive high}
    } "ccheck SENSE 0 50f" {}]
    # Q = C VTEST, so the charge over VTEST is C itself
    lmap row $rows {
        list [dict get $row corner] [dict get $row temp] [dict get $row passive] \
            [expr {abs([dict get $row comparator_ff] - 50.0) < 1.0}] \
            [expr {[dict get $row switch_ff] > 0 && [dict get $row switch_ff] < 5}] \
            [file exists [file join $folder [dict get $row corner] [dict get $row corner].log]]
    }
} -result {{warm 27 nom 1 1 1} {cold -40 high 1 1 1}}

test sense-1.1 {the deck holds SENSE through the switch and ramps it to VTEST} -body {
    set deck [lakesizer::sense::deck ss 1.2 27 "ccheck SENSE 0 50f" {}]
    list [regexp {xswitch SENSE RST VSS VSS sky130_fd_pr__nfet_01v8_lvt} $deck] \
        [regexp {vsense SENSE 0 pwl\(0 0 2e-06 0 5.2e-05 \{vtest\}\)} $deck] \
        [regexp {param vdd=1.2 vtest=0.3} $deck]
} -result {1 1 1}

test sense-1.2 {the deck runs at its own temperature} -body {
    set deck [lakesizer::sense::deck ss 1.2 -40 "ccheck SENSE 0 50f" {}]
    list [lindex [split $deck \n] 0] [regexp -line {^\.temp -40$} $deck] [regexp {\.temp 27} $deck]
} -result {{SENSE charge at ss 1.2 V -40 C} 1 0}

test sense-1.3 {a temperature that is not a number fails} -body {
    lakesizer::sense::deck ss 1.2 cold "" {}
} -returnCodes error -result {temperature cold is not a number}

test sense-1.4 {the sign-off corners keep their names and add the two binding combinations} -body {
    dict map {name row} $lakesizer::sense::corners {
        list [dict get $row process] [dict get $row vdd] [dict get $row temp] [dict get $row passive]
    }
} -result {tt_1v0 {tt 1.0 27 nom} tt_1v2 {tt 1.2 27 nom} ss_1v0 {ss 1.0 27 nom} ss_1v2 {ss 1.2 27 nom} ff_1v0 {ff 1.0 27 nom} ff_1v2 {ff 1.2 27 nom} ff_1v0_85c {ff 1.0 85 low} ss_1v2_m40c {ss 1.2 -40 high} ss_1v0_m40c_low {ss 1.0 -40 low} ss_1v2_85c_high {ss 1.2 85 high}}

test sense-1.5 {the 18 charge points cover tt, ss and ff by 1.0 and 1.2 V by -40, 27 and 85 C once each} -body {
    set triples [lsort -unique [lmap {name row} $lakesizer::sense::points {
        list [dict get $row process] [dict get $row vdd] [dict get $row temp]
    }]]
    list [dict size $lakesizer::sense::points] [llength $triples] \
        [lsort -unique [lmap {name row} $lakesizer::sense::points {dict get $row passive}]] \
        [lsort [dict keys $lakesizer::sense::points]]
} -result {18 18 nom {ff_1v0 ff_1v0_85c ff_1v0_m40c ff_1v2 ff_1v2_85c ff_1v2_m40c ss_1v0 ss_1v0_85c ss_1v0_m40c ss_1v2 ss_1v2_85c ss_1v2_m40c tt_1v0 tt_1v0_85c tt_1v0_m40c tt_1v2 tt_1v2_85c tt_1v2_m40c}}

test sense-1.6 {every sign-off corner takes the point of its process, supply and temperature} -body {
    dict map {name row} $lakesizer::sense::corners {
        lakesizer::sense::point_of $name $row
    }
} -result {tt_1v0 tt_1v0 tt_1v2 tt_1v2 ss_1v0 ss_1v0 ss_1v2 ss_1v2 ff_1v0 ff_1v0 ff_1v2 ff_1v2 ff_1v0_85c ff_1v0_85c ss_1v2_m40c ss_1v2_m40c ss_1v0_m40c_low ss_1v0_m40c ss_1v2_85c_high ss_1v2_85c}

foreach {case row} {
    supply {process tt vdd 1.1 temp 27 passive nom}
    temperature {process ss vdd 1.0 temp 0 passive nom}
    process {process sf vdd 1.0 temp 27 passive nom}
} {
    test sense-1.7-$case "a corner at none of the points fails ($case)" -body {
        lakesizer::sense::point_of odd $row
    } -returnCodes error -match glob -result {corner odd (*) is at none of the SENSE charge points}
}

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

# CORNER ROWS
foreach {case corners message} {
    odd {tt_1v0 {process tt vdd 1.0 temp 27 passive nom} ss}
        {corners must be a dict of name and corner row, not 'tt_1v0 {process tt vdd 1.0 temp 27 passive nom} ss'}
    no_temp {tt_1v0 {process tt vdd 1.0 passive nom}}
        {corner tt_1v0 has no temp}
    bad_supply {tt_1v0 {process tt vdd -1.0 temp 27 passive nom}}
        {corner tt_1v0 has supply '-1.0', not a positive number}
    bad_passive {tt_1v0 {process tt vdd 1.0 temp 27 passive typical}}
        {corner tt_1v0 has passive corner 'typical', not one of nom, low, high}
    bad_name {{tt 1v0} {process tt vdd 1.0 temp 27 passive nom}}
        {corner name 'tt 1v0' is not made of letters, digits and underscores}
} {
    test sense-2.6-$case "a bad corner row fails before ngspice starts ($case)" -body {
        lakesizer::sense::run_corners [file join $project build tests sense_corners] $corners "" {}
    } -returnCodes error -result $message
}

# TABLE
proc point_row {point vtest total switch} {
    dict merge [dict create kind point corner $point] [dict get $lakesizer::sense::points $point] \
        [dict create vtest_v $vtest total_ff $total switch_ff $switch comparator_ff [expr {$total - $switch}]]
}

proc read_lines {path} {
    split [string trim [lakesizer::files::read_text $path table]] \n
}

# A copy of charges_inside.tsv with one change
proc changed_charges {from to} {
    set text [lakesizer::files::read_text [case_path charges_inside.tsv] case]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "charges_inside.tsv holds no '$from'"
    }
    lakesizer::files::write_text [file join [scratch_folder sense_charges] charges.tsv] $changed
}

# Point rows of charges_inside.tsv
proc inside_points {} {
    dict values [lakesizer::sense::load_points [case_path charges_inside.tsv]]
}

test sense-3.0 {table rows keep their order and name their kind and corner} -body {
    set folder [scratch_folder sense_table]
    set path [lakesizer::sense::write_table [list [point_row tt_1v0 0.25 60 1] \
        [point_row ss_1v2_m40c 0.3 15.5 0.9]] [file join $folder sense_charge.tsv]]
    set lines [read_lines $path]
    list [llength $lines] [string match "# generated by lakesizer sense*" [lindex $lines 0]] \
        [lindex $lines 2] [lindex $lines 4]
} -result [list 5 1 "kind\tcorner\tprocess\tvdd\ttemp\tpassive\tvtest_v\ttotal_ff\tswitch_ff\tcomparator_ff" \
    "point\tss_1v2_m40c\tss\t1.2\t-40\tnom\t0.3\t15.50\t0.90\t14.60"]

test sense-3.1 {a row without its passive corner is refused} -body {
    lakesizer::sense::write_table [list [dict remove [point_row tt_1v0 0.25 60 1] passive]] \
        [file join [scratch_folder sense_table_short] sense_charge.tsv]
} -returnCodes error -match glob -result {SENSE charge row '*' has no passive}

test sense-3.2 {sign-off rows copy their point and carry their own passive corner} -body {
    set rows [lakesizer::sense::signoff_rows [inside_points]]
    lmap row $rows {
        list [dict get $row kind] [dict get $row corner] [dict get $row passive] [dict get $row comparator_ff]
    }
} -result {{signoff tt_1v0 nom 30.00} {signoff tt_1v2 nom 30.00} {signoff ss_1v0 nom 29.00} {signoff ss_1v2 nom 31.00} {signoff ff_1v0 nom 33.00} {signoff ff_1v2 nom 32.00} {signoff ff_1v0_85c low 51.50} {signoff ss_1v2_m40c high 10.00} {signoff ss_1v0_m40c_low low 33.50} {signoff ss_1v2_85c_high high 28.50}}

test sense-3.3 {sign-off rows without the measurement of their point fail} -body {
    lakesizer::sense::signoff_rows [lmap row [inside_points] {
        expr {[dict get $row corner] eq "ss_1v2_85c" ? [continue] : $row}
    }]
} -returnCodes error -result {no measurement of point ss_1v2_85c for corner ss_1v2_85c_high}

# CHARGE TABLE READER
test sense-4.0 {the sign-off rows read back in corner order} -body {
    set rows [lakesizer::sense::load_table [case_path charges_inside.tsv]]
    list [dict keys $rows] [dict get $rows ff_1v0_85c comparator_ff] [dict get $rows ss_1v2_m40c passive] \
        [dict get $rows ss_1v2_85c_high comparator_ff]
} -result {{tt_1v0 tt_1v2 ss_1v0 ss_1v2 ff_1v0 ff_1v2 ff_1v0_85c ss_1v2_m40c ss_1v0_m40c_low ss_1v2_85c_high} 51.50 high 28.50}

test sense-4.1 {rows in reverse order read the same} -body {
    list [expr {[lakesizer::sense::read_table [case_path charges_reordered.tsv]] eq
        [lakesizer::sense::read_table [case_path charges_inside.tsv]]}] \
        [dict keys [lakesizer::sense::load_points [case_path charges_reordered.tsv]]]
} -result [list 1 [dict keys $lakesizer::sense::points]]

test sense-4.2 {a written table reads back} -body {
    set table [lakesizer::sense::read_table [case_path charges_inside.tsv]]
    set rows [concat [lmap row [dict values [dict get $table point]] {dict merge {kind point} $row}] \
        [lmap row [dict values [dict get $table signoff]] {dict merge {kind signoff} $row}]]
    set path [lakesizer::sense::write_table $rows [file join [scratch_folder sense_round] sense_charge.tsv]]
    list [dict map {corner row} [lakesizer::sense::load_table $path] {dict get $row comparator_ff}] \
        [dict get [lakesizer::sense::load_points $path] ss_1v0_m40c comparator_ff]
} -result {{tt_1v0 30.00 tt_1v2 30.00 ss_1v0 29.00 ss_1v2 31.00 ff_1v0 33.00 ff_1v2 32.00 ff_1v0_85c 51.50 ss_1v2_m40c 10.00 ss_1v0_m40c_low 33.50 ss_1v2_85c_high 28.50} 33.50}

test sense-4.3 {a missing table fails naming it} -body {
    lakesizer::sense::load_table [case_path charges_none.tsv]
} -returnCodes error -match glob -result {SENSE charge table */charges_none.tsv is missing}

test sense-4.4 {a garbled number fails naming the file, line and column} -body {
    lakesizer::sense::load_table [case_path charges_garbled.tsv]
} -returnCodes error -match glob \
    -result {SENSE charge table */charges_garbled.tsv line 5: comparator_ff '29,00' is not a number}

test sense-4.5 {the points of a garbled table fail as well} -body {
    lakesizer::sense::load_points [case_path charges_garbled.tsv]
} -returnCodes error -match glob \
    -result {SENSE charge table */charges_garbled.tsv line 5: comparator_ff '29,00' is not a number}

foreach {case from to message} {
    short_line "\t1.20\t33.00" "\t1.20 33.00" {line 7 has 9 fields, the header has 10}
    no_point "point\ttt_1v2_85c\ttt\t1.2\t85\tnom\t0.3\t30.20\t1.20\t29.00\n" "" {has no row of point tt_1v2_85c}
    no_crossing "signoff\tss_1v2_85c_high\tss\t1.2\t85\thigh\t0.3\t29.70\t1.20\t28.50\n" ""
        {has no row of signoff ss_1v2_85c_high}
    no_binding "signoff\tss_1v2\tss\t1.2\t27\tnom\t0.3\t32.20\t1.20\t31.00\n" "" {has no row of signoff ss_1v2}
    negative "\t11.20\t1.20\t10.00" "\t11.20\t1.20\t-10.00" {line 12: comparator_ff of ss_1v2_m40c is -10.00 fF, a negative charge}
    twice "point\ttt_1v2\ttt\t1.2" "point\ttt_1v0\ttt\t1.2" {line 4: point tt_1v0 is listed twice}
    unknown "point\ttt_1v2\ttt\t1.2" "point\ttt_1v3\ttt\t1.2" {line 4: point 'tt_1v3' is not one of *}
    point_as_signoff "point\ttt_1v2_m40c" "signoff\ttt_1v2_m40c" {line 10: signoff 'tt_1v2_m40c' is not one of *}
    kind "point\ttt_1v2\t" "points\ttt_1v2\t" {line 4: kind 'points' is not one of point, signoff}
    wrong_passive "\t85\tlow" "\t85\tnom" {line 27: signoff ff_1v0_85c has passive nom, not low}
    point_passive "point\tss_1v0_85c\tss\t1.0\t85\tnom" "point\tss_1v0_85c\tss\t1.0\t85\tlow"
        {line 17: point ss_1v0_85c has passive low, not nom}
    wrong_temp "\t-40\thigh" "\t27\thigh" {line 28: signoff ss_1v2_m40c has temp 27, not -40}
    no_column "\tcomparator_ff\n" "\tcomparator\n" {has no column comparator_ff}
    no_kind "kind\tcorner" "type\tcorner" {has no column kind}
    infinite "\t29.00\n" "\tInf\n" {line 5: comparator_ff 'Inf' is not a number}
    apart "signoff\tss_1v2_85c_high\tss\t1.2\t85\thigh\t0.3\t29.70\t1.20\t28.50"
        "signoff\tss_1v2_85c_high\tss\t1.2\t85\thigh\t0.3\t29.70\t1.20\t28.51"
        {line 30: signoff ss_1v2_85c_high has comparator_ff 28.51, not the 28.50 of point ss_1v2_85c}
    apart_vtest "signoff\tss_1v0_m40c_low\tss\t1.0\t-40\tlow\t0.25" "signoff\tss_1v0_m40c_low\tss\t1.0\t-40\tlow\t0.3"
        {line 29: signoff ss_1v0_m40c_low has vtest_v 0.3, not the 0.25 of point ss_1v0_m40c}
} {
    test sense-4.6-$case "a bad charge table fails naming the file and the fault ($case)" -body {
        lakesizer::sense::load_table [changed_charges $from $to]
    } -returnCodes error -match glob -result "SENSE charge table */sense_charges/charges.tsv $message"
}

test sense-4.7 {the table of the eight corners before the charge points is refused} -body {
    set text "corner\tprocess\tvdd\ttemp\tpassive\tvtest_v\ttotal_ff\tswitch_ff\tcomparator_ff\n"
    append text "tt_1v0\ttt\t1.0\t27\tnom\t0.25\t31.20\t1.20\t30.00\n"
    lakesizer::sense::load_table [lakesizer::files::write_text \
        [file join [scratch_folder sense_old] charges.tsv] $text]
} -returnCodes error -match glob -result {SENSE charge table */sense_old/charges.tsv has no column kind}

cleanupTests
