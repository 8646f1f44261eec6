source [file join [file dirname [file normalize [info script]]] common.tcl]

testConstraint kit [expr {![catch {lakesizer::kit::library}]}]

# The ss 27 C curves of nfet_01v8_lvt at l 0.5 give ID/W = 11.14 uA/um at
# VGS 1.0 V and VDS 0.05 V, so R times W is 0.05 / 11.1436e-6 = 4487 ohm um.
set table [lakesizer::tables::load [case_path capacitors_table.tsv]]
set switch [dict get $lakesizer::capacitors::defaults switch]
set scratch [scratch_folder capacitors]

proc trim_table {name side} {
    set path [file join $::scratch $name.tsv]
    lakesizer::files::write_text $path "# unit_ff = 62.5\n# trim_side_um = $side\n"
}

# Rows of capacitor figures at tt_1v0, as row, value in fF and netlist
proc values_file {name rows} {
    set lines [list row,where,value,unit,netlist]
    foreach {row value netlist} $rows {
        lappend lines "capacitor_$row,tt_1v0,$value,fF,$netlist"
    }
    lakesizer::files::write_text [file join $::scratch $name.csv] [join $lines \n]\n
}

proc pair_values {name coupling parasitic} {
    values_file $name [list c1_coupling $coupling layout sense_parasitic $parasitic layout]
}

proc check {values} {
    lakesizer::capacitors::check_extracted $values [case_path capacitors_trim.tsv] \
        {fringe 4.2e-15 wiring 14e-15} tt_1v0
}

proc sized {capacitance} {
    lakesizer::capacitors::switch_size $::table $::switch $capacitance
}

proc pair_plan {trim} {
    set size [sized 1e-12]
    lakesizer::capacitors::plan [dict merge $lakesizer::equations::pair \
        [dict create side 5.44 trim $trim switch_size $size]]
}

proc mean {values} {
    expr {double([tcl::mathop::+ {*}$values]) / [llength $values]}
}

proc count_lines {text pattern} {
    llength [regexp -all -inline -line $pattern $text]
}

# CLASSES
test capacitors-1.0 {3 by 5 gives 8 C1, 7 C2 and a ring of 20 dummies} -body {
    set grid [lakesizer::capacitors::classes 3 5 8 7]
    set counts [dict create C1 0 C2 0 dummy 0]
    foreach class [concat {*}$grid] {
        dict incr counts $class
    }
    set ring [concat [lindex $grid 0] [lindex $grid end] [lmap row $grid {lindex $row 0}] \
        [lmap row $grid {lindex $row end}]]
    list $counts [lsort -unique $ring]
} -result {{C1 8 C2 7 dummy 20} dummy}

test capacitors-1.1 {the grid is point symmetric and the centroids coincide} -body {
    set grid [lakesizer::capacitors::classes 3 5 8 7]
    set turned [lreverse [lmap row $grid {lreverse $row}]]
    set centroids {}
    foreach class {C1 C2} {
        set rows {}
        set columns {}
        for {set i 0} {$i < [llength $grid]} {incr i} {
            foreach j [lsearch -all -exact [lindex $grid $i] $class] {
                lappend rows $i
                lappend columns $j
            }
        }
        lappend centroids $class [mean $rows] [mean $columns]
    }
    list [expr {$turned eq $grid}] $centroids
} -result {1 {C1 2.0 3.0 C2 2.0 3.0}}

test capacitors-1.2 {an even row or column count has no centre unit} -body {
    lmap shape {{4 5} {3 4}} {
        catch {lakesizer::capacitors::classes {*}$shape 8 7} message
        set message
    }
} -result {{array of 4 by 5 has no centre unit} {array of 3 by 4 has no centre unit}}

test capacitors-1.3 {counts that the grid does not give are refused} -body {
    lakesizer::capacitors::classes 3 5 9 7
} -returnCodes error -result {array of 3 by 5 gives 8 units of C1 and 7 of C2, not 9 and 7}

# TRIM SIDE
test capacitors-2.0 {the trim side is rounded to the 10 nm grid} -body {
    lakesizer::capacitors::trim_side [case_path capacitors_trim.tsv]
} -result 5.15

test capacitors-2.1 {no trim reads as 0.00, and 2 um is the least side} -body {
    list [lakesizer::capacitors::trim_side [trim_table none 0]] \
        [lakesizer::capacitors::trim_side [trim_table least 2.0]]
} -result {0.00 2.00}

test capacitors-2.2 {a trim just under 2 um is refused} -body {
    lakesizer::capacitors::trim_side [trim_table under 1.99]
} -returnCodes error -match glob \
    -result {trim table */under.tsv asks for a 1.99 um trim, below the 2 um least side of cap_mim_m3_1}

foreach {case text result} {
    no_line "# unit_ff = 62.5\n" {trim table */no_line.tsv has no line trim_side_um}
    nan "# trim_side_um = nan\n" {trim_side_um of */nan.tsv is 'nan', not a finite number}
    word "# trim_side_um = five\n" {trim_side_um of */word.tsv is 'five', not a finite number}
    words "# trim_side_um = 5.15 um\n" {trim table */words.tsv has no line trim_side_um}
} {
    test capacitors-2.3.$case "a garbled trim table is refused by its path ($case)" -body {
        set path [file join $scratch $case.tsv]
        lakesizer::files::write_text $path $text
        lakesizer::capacitors::trim_side $path
    } -returnCodes error -match glob -result $result
}

test capacitors-2.4 {a missing trim table is refused by its path} -body {
    lakesizer::capacitors::trim_side [file join $scratch absent.tsv]
} -returnCodes error -match glob -result {trim table */absent.tsv is missing}

# SWITCH
# 0.42 um holds 50 ns up to 0.42 * 50 ns / 4487 ohm um = 4.68 pF. At 4.7 pF
# it would give 50.2 ns, so the width steps to 0.43 um.
test capacitors-3.0 {tau just met at the narrowest width} -body {
    set size [sized 4.6e-12]
    list [dict get $size w] [expr {[dict get $size needed_w] < 0.42}] [expr {[dict get $size tau] <= 50e-9}]
} -result {0.42 1 1}

test capacitors-3.1 {tau just missed at the narrowest width steps the width} -body {
    set size [sized 4.7e-12]
    list [dict get $size w] [expr {[dict get $size needed_w] > 0.42}] [expr {[dict get $size tau] <= 50e-9}]
} -result {0.43 1 1}

test capacitors-3.2 {a load of NaN is refused by name} -body {
    sized NaN
} -returnCodes error -result {switch load is 'NaN', not a finite number}

test capacitors-3.3 {a tau of NaN is refused by name} -body {
    lakesizer::capacitors::switch_size $table [dict replace $switch tau NaN] 1e-12
} -returnCodes error -result {switch tau is 'NaN', not a finite number}

test capacitors-3.4 {a tau of 0 is refused by name} -body {
    lakesizer::capacitors::switch_size $table [dict replace $switch tau 0] 1e-12
} -returnCodes error -match glob -result {switch tau is 0*}

# LEAKAGE
test capacitors-4.0 {the off current is positive and goes with the width} -body {
    set narrow [dict create device nfet_01v8_lvt l 0.5 w 0.42]
    set wide [dict replace $narrow w 0.84]
    set first [lakesizer::capacitors::switch_leakage $table $narrow 0.3]
    set second [lakesizer::capacitors::switch_leakage $table $wide 0.3]
    set again [lakesizer::capacitors::switch_leakage $table $narrow 0.3]
    list [expr {$first > 0}] [format %.6f [expr {$second / $first}]] [format %.6f [expr {$second / $again}]]
} -result {1 2.000000 2.000000}

# PLAN AND NETLIST
test capacitors-5.0 {the netlist holds the units, the trim and the switch} -body {
    set text [lakesizer::capacitors::netlist [pair_plan 5.15] case]
    list [count_lines $text {^XC1_\d+ SENSE RAMP .* w=5.44 l=5.44 }] \
        [count_lines $text {^XC2_\d+ SENSE VSS .* w=5.44 l=5.44 }] \
        [count_lines $text {^XD_\d+ VSS VSS .* w=5.44 l=5.44 }] \
        [regexp -inline -line {^XCT .*$} $text] [regexp -inline -line {^XMR .*$} $text] \
        [regexp -inline -line {^\.subckt .*$} $text]
} -result {8 7 20 {{XCT SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15 mf=1}}\
    {{XMR SENSE RST VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 mult=1 m=1}}\
    {{.subckt capsensor_capacitors SENSE RAMP RST VSS}}}

test capacitors-5.1 {no trim leaves no trim line} -body {
    set text [lakesizer::capacitors::netlist [pair_plan 0.00] case]
    list [count_lines $text {^XCT }] [count_lines $text {^X}]
} -result {0 36}

test capacitors-5.2 {a plan without the switch size is refused} -body {
    lakesizer::capacitors::plan [dict merge $lakesizer::equations::pair {side 5.44 trim 0}]
} -returnCodes error -result {capacitor plan needs switch_size}

test capacitors-5.3 {a plan with a trim under 2 um is refused} -body {
    pair_plan 1.5
} -returnCodes error -result {trim side is 1.5, below the range 2.0 to 30.0}

# LAYOUT
test capacitors-6.0 {the script places 35 units, the trim, four pins and quits} -body {
    set text [lakesizer::capacitors::layout [pair_plan 5.15] case]
    list [count_lines $text {^place \$\{cell\}_unit }] \
        [lmap class {C1 C2 dummy} {count_lines $text "^place .*;# $class\$"}] \
        [count_lines $text {^place \$\{cell\}_trim }] \
        [lmap line [regexp -all -inline -line {^pin .*$} $text] {lrange $line 1 2}] \
        [lindex [split [string trim $text] \n] end]
} -result {35 {8 7 20} 1 {{SENSE 1} {RAMP 2} {RST 3} {VSS 4}} {quit -noprompt}}

test capacitors-6.1 {no trim places no trim} -body {
    set text [lakesizer::capacitors::layout [pair_plan 0.00] case]
    list [count_lines $text {^place \$\{cell\}_unit }] [count_lines $text {_trim}]
} -result {35 0}

# EXTRACTED FRINGE AND WIRING
# Trim of 5.15 um at the nominal corner (ca 2 fF/um2, dw 0.15 um):
# 2 * 5.3^2 = 56.18 fF. The case values hold a C1 coupling of 33.6 fF and a
# SENSE parasitic of 99.58 fF at tt_1v0, so the fringe is 33.6 / 8 = 4.2 fF
# and the wiring 99.58 - 7 * 4.2 - 56.18 = 14.0 fF. Rows of ss_1v0 and of the
# schematic carry other values and must be passed over.
test capacitors-7.0 {figures equal to the assumed ones pass} -constraints kit -body {
    set lines [check [case_path capacitors_values.csv]]
    list [lmap line [lrange $lines 2 3] {lrange $line 0 1}] [string trim [lindex $lines end]]
} -result {{{fringe 4.200} {wiring 14.000}}\
    {from C1 coupling 33.600 fF, SENSE parasitic 99.580 fF and a trim of 56.180 fF (5.15 um)}}

# Fringe 4.29 fF from 34.32 fF, wiring 99.31 - 30.03 - 56.18 = 13.10 fF
test capacitors-7.1 {figures just inside both tolerances pass} -constraints kit -body {
    llength [check [pair_values inside 34.32 99.31]]
} -result 5

# The fringe cases move the parasitic by 7 times the fringe step, so the
# wiring stays at 14.0 fF: 100.35 - 30.17 - 56.18 and 98.81 - 28.63 - 56.18.
foreach {case coupling parasitic result} {
    fringe_above 34.48 100.35 {fringe 4.310 fF against 4.200 fF}
    fringe_below 32.72 98.81 {fringe 4.090 fF against 4.200 fF}
    wiring_above 33.6 100.59 {wiring 15.010 fF against 14.000 fF}
    wiring_below 33.6 98.57 {wiring 12.990 fF against 14.000 fF}
} {
    test capacitors-7.2.$case "a figure just past its tolerance fails ($case)" -constraints kit -body {
        catch {check [pair_values $case $coupling $parasitic]} message
        lindex [split $message \n] end
    } -result "the extraction no longer gives what make equations assumed: $result"
}

test capacitors-7.3 {a missing row fails} -body {
    check [values_file missing {c1_coupling 33.6 layout}]
} -returnCodes error -match glob -result {sign-off figures */missing.csv have no capacitor_sense_parasitic at tt_1v0}

test capacitors-7.4 {a garbled value fails} -body {
    check [case_path capacitors_values_garbled.csv]
} -returnCodes error -match glob \
    -result {sign-off figures */capacitors_values_garbled.csv line 2: charge 'pending' is not a number}

test capacitors-7.5 {a row only from the schematic fails} -body {
    check [values_file schematic {c1_coupling 33.6 schematic sense_parasitic 99.58 layout}]
} -returnCodes error -match glob -result {sign-off figures */schematic.csv hold capacitor_c1_coupling\
    at tt_1v0 only from the schematic, not the extracted netlist}

# COMMANDS
test capacitors-8.0 {capacitors without -trim is a usage error} -body {
    set folder [scratch_folder capacitors_usage]
    lassign [run_tool capacitors -cells $folder/cells -layout $folder/layout] status output
    list $status [lrange [split $output \n] 0 1]
} -result {2 {{lakesizer capacitors: needs -trim} {usage: lakesizer capacitors ?options?}}}

# The tables folder is empty: the trim must be refused before any table is read.
test capacitors-8.1 {capacitors refuses a 1.5 um trim and writes nothing} -constraints kit -body {
    set folder [scratch_folder capacitors_small_trim]
    set path [file join $folder trim.tsv]
    lakesizer::files::write_text $path "# trim_side_um = 1.5\n"
    file mkdir $folder/tables
    lassign [run_tool capacitors -tables $folder/tables -trim $path -cells $folder/cells \
        -layout $folder/layout] status output
    list $status [string equal $output "lakesizer: trim table $path asks for a 1.5 um trim,\
        below the 2 um least side of cap_mim_m3_1"] [lsort [glob -nocomplain -directory $folder -tails *]]
} -result {1 1 {tables trim.tsv}}

test capacitors-8.2 {capacitors-check with a garbled values file exits 1} -body {
    run_tool capacitors-check -values [case_path capacitors_values_garbled.csv] \
        -trim [case_path capacitors_trim.tsv] -fringe 4.2e-15 -wiring 14e-15
} -match glob -result {1 {lakesizer: sign-off figures */capacitors_values_garbled.csv line 2:\
    charge 'pending' is not a number}}

cleanupTests
