source [file join [file dirname [file normalize [info script]]] common.tcl]

testConstraint kit [expr {![catch {lakesizer::kit::library}]}]

set cell capsensor_comparator
set sizes {
    capsensor_comparator {
        ports {VDD VSS INP INN IBIAS OUT}
        devices {
            MNB1 {model nfet_01v8_lvt w 8 l 1 units 2 d IBIAS g IBIAS s VSS b VSS role bias_n}
            MNT  {model nfet_01v8_lvt w 8 l 1 units 6 d TAIL g IBIAS s VSS b VSS role tail}
            MN1  {model nfet_03v3_nvt w 9.02 l 0.9 units 4 d A g INP s TAIL b VSS role pair}
            MN2  {model nfet_03v3_nvt w 9.02 l 0.9 units 4 d X g INN s TAIL b VSS role pair}
            MP1  {model pfet_01v8_lvt w 7.75 l 4 units 8 d A g A s VDD b VDD role load}
            MP2  {model pfet_01v8_lvt w 7.75 l 4 units 8 d X g A s VDD b VDD role load}
            MP3  {model pfet_01v8_lvt w 5.33 l 1 units 1 d Y g X s VDD b VDD role stage2_p}
            MN3  {model nfet_01v8_lvt w 8 l 1 units 1 d Y g IBIAS s VSS b VSS role stage2_n}
            MN4  {model nfet_01v8_lvt w 1 l 0.5 units 1 d OUT g Y s VSS b VSS role inverter_n}
            MP4  {model pfet_01v8_lvt w 2 l 0.5 units 1 d OUT g Y s VDD b VDD role inverter_p}
        }
    }
}

proc log_case {} {
    lakesizer::files::read_text [case_path state_op_log.txt] "state log case"
}

proc replaced {name value} {
    regsub -line "^$name = .*$" [log_case] "$name = $value"
}

# DEVICES
test state-1.0 {tail, pair devices, bias diode and nodes come from roles and nets} -body {
    lakesizer::state::parts $sizes $cell
} -result {tail MNT sense MN1 test MN2 diode MNB1 tail_net TAIL mirror A x X}

test state-1.1 {cell without a diode on IBIAS fails naming it} -body {
    set broken $sizes
    dict set broken $cell devices MNB1 g VSS
    lakesizer::state::parts $broken $cell
} -returnCodes error -result {capsensor_comparator has no diode on IBIAS}

test state-1.2 {node A sums the diode with its cross terms, the mirror gate and the pair drain} -body {
    lakesizer::state::node_terms $sizes $cell A
} -result {{MN1 cdd} {MN1 cgdo} {MN1 capbd} {MP1 cgg} {MP1 cgd} {MP1 cdg} {MP1 cdd} {MP1 cgso} {MP1 cgbo} {MP1 capbd} {MP2 cgg} {MP2 cgdo} {MP2 cgso} {MP2 cgbo}}

test state-1.3 {a bulk on the node fails, because its terms are not summed} -body {
    set broken $sizes
    dict set broken $cell devices MP1 b A
    lakesizer::state::node_terms $broken $cell A
} -returnCodes error -result {bulk of MP1 in capsensor_comparator is on node A, whose capacitance is not summed for a bulk}

test state-1.4 {a node that no device touches fails} -body {
    lakesizer::state::node_terms $sizes $cell NOWHERE
} -returnCodes error -result {no device of capsensor_comparator has a gate, drain or source on node NOWHERE}

# DECK
test state-2.0 {deck holds SENSE at 0 V, the servo copy, bias, load and the corner} -body {
    set deck [lakesizer::state::deck $sizes $cell ss 1.2 -40 {/tmp/cell.spice}]
    list [regexp -line {^\.lib \S+sky130\.lib\.spice ss$} $deck] \
        [regexp -line {^\.temp -40$} $deck] [regexp -line {^\.param vdd=1\.2$} $deck] \
        [regexp -line {^\.include /tmp/cell\.spice$} $deck] \
        [regexp -line {^vinn INN 0 \{vdd/4\}$} $deck] \
        [regexp -line {^vsense_0v inp_sense_0v 0 0$} $deck] \
        [regexp -line {^etrip inp_trip INN out_trip MID -1000$} $deck] \
        [regexp -line {^ibtrip 0 ibias_trip 1e-06$} $deck] \
        [regexp -line {^xtrip VDD VSS inp_trip INN ibias_trip out_trip capsensor_comparator$} $deck] \
        [regexp -line {^ctrip out_trip 0 1e-14$} $deck] \
        [regexp -line {^let trip_tail_a = @m\.xtrip\.xmnt\.msky130_fd_pr__nfet_01v8_lvt\[id\]$} $deck] \
        [regexp -line {^let sense_0v_mp1_cdg = @m\.xsense_0v\.xmp1\.msky130_fd_pr__pfet_01v8_lvt\[cdg\]$} $deck] \
        [regexp -line {^let trip_pair_vdsat = @m\.xtrip\.xmn2\.msky130_fd_pr__nfet_03v3_nvt\[vdsat\]$} $deck] \
        [llength [regexp -all -inline -line {^print } $deck]] [regexp -line {^op$} $deck]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 49 1}

test state-2.1 {instances follow the port order of the cell} -body {
    set moved $sizes
    dict set moved $cell ports {INP INN VDD VSS OUT IBIAS}
    set deck [lakesizer::state::deck $moved $cell tt 1.0 27 {}]
    regexp -line -inline {^xsense_0v .*$} $deck
} -result {{xsense_0v inp_sense_0v INN VDD VSS out_sense_0v ibias_sense_0v capsensor_comparator}}

test state-2.2 {a port the bench does not drive fails naming it} -body {
    set moved $sizes
    dict set moved $cell ports {VDD VSS INP INN IBIAS OUT TEST}
    dict set moved $cell devices MN3 g TEST
    lakesizer::state::deck $moved $cell tt 1.0 27 {}
} -returnCodes error -result {port TEST of capsensor_comparator is not one of VDD, VSS, INP, INN, IBIAS, OUT}

test state-2.3 {supply and temperature must be numbers} -body {
    list [catch {lakesizer::state::deck $sizes $cell tt 1.0V 27 {}} one] $one \
        [catch {lakesizer::state::deck $sizes $cell tt 1.0 hot {}} two] $two
} -result {1 {supply 1.0V is not a positive number} 1 {temperature hot is not a number}}

# LOG
test state-3.0 {committed log gives both states with node A summed by hand} -body {
    # sense_0v: MN1 0.0262 + 9.7731 + 0.9194, MP1 634.8093 - 0.1163 - 103.6909 + 0.1551
    # + 1.24 + 0.0032 + 11.4681, MP2 634.6064 + 1.24 + 1.24 + 0.0032 = 1191.68 fF
    # trip: MN1 0.2078 + 9.9701 + 0.9225, MP1 648.2717 - 0.1198 - 110.7270 + 0.1599
    # + 1.24 + 0.0032 + 11.4241, MP2 648.2908 + 1.24 + 1.24 + 0.0032 = 1212.13 fF
    set rows [lakesizer::state::parse [log_case] $sizes $cell "state log"]
    lmap row $rows {
        list [dict get $row state] [format %.4f [dict get $row tail_v]] \
            [format %.4f [dict get $row tail_ua]] [format %.2f [dict get $row cap_a_ff]] \
            [dict get $row tail_sat] [dict get $row pair_sat]
    }
} -result {{sense_0v 0.0840 2.5604 1191.68 1 0} {trip 0.2829 2.8648 1212.13 1 1}}

test state-3.1 {a missing value fails naming it} -body {
    set text [regsub -line {^trip_mp2_cgbo = .*$} [log_case] ""]
    lakesizer::state::parse $text $sizes $cell "state log"
} -returnCodes error -result {state log has no value trip_mp2_cgbo}

test state-3.2 {a garbled number fails naming it, as does nan} -body {
    list [catch {lakesizer::state::parse [replaced trip_tail_v 2.82.9e-01] $sizes $cell "state log"} one] $one \
        [catch {lakesizer::state::parse [replaced sense_0v_mp1_cgg nan] $sizes $cell "state log"} two] $two
} -result {1 {state log gives trip_tail_v as '2.82.9e-01', not a number} 1 {state log gives sense_0v_mp1_cgg as 'nan', not a number}}

proc outcome {name value} {
    global sizes cell
    if {[catch {lakesizer::state::parse [replaced $name $value] $sizes $cell "state log"} message]} {
        return $message
    }
    return ok
}

test state-3.3 {bias diode current just inside and just past 1 % either way} -body {
    lmap value {1.0099e-06 1.0101e-06 0.9901e-06 0.9899e-06 0.5e-06} {
        outcome trip_diode_a $value
    }
} -result {ok {state log: bias diode MNB1 reads 1.0101 uA of the 1 uA bias at trip, so ngspice's id is not the current of all units} ok {state log: bias diode MNB1 reads 0.9899 uA of the 1 uA bias at trip, so ngspice's id is not the current of all units} {state log: bias diode MNB1 reads 0.5000 uA of the 1 uA bias at trip, so ngspice's id is not the current of all units}}

test state-3.4 {trip copy just inside and just past 150 mV from VTEST} -body {
    lmap value {0.3999 0.4001 0.1001 0.0999} {
        outcome trip_inp_v $value
    }
} -result {ok {state log: the trip copy settles 150.1 mV from VTEST, so the comparator did not trip within 150 mV} ok {state log: the trip copy settles -150.1 mV from VTEST, so the comparator did not trip within 150 mV}}

test state-3.5 {saturation compares magnitudes, in both orders} -body {
    list [lakesizer::state::saturated 0.1 0.05] [lakesizer::state::saturated 0.05 0.1] \
        [lakesizer::state::saturated 0.05 0.05] [lakesizer::state::saturated -0.2 -0.1] \
        [lakesizer::state::saturated -0.1 -0.2]
} -result {1 0 1 1 0}

# TABLE
test state-4.0 {table names the devices and holds one row a corner and state} -body {
    set folder [scratch_folder state_table]
    set rows [lmap row [lakesizer::state::parse [log_case] $sizes $cell "state log"] {
        dict merge {corner tt_1v0 process tt vdd 1.0 temp 27} $row
    }]
    set path [lakesizer::state::write_table $rows $sizes $cell sizes.tcl $folder/state.tsv]
    set lines [split [string trim [lakesizer::files::read_text $path table]] \n]
    list [string match {*MNT with its drain on TAIL, pair_* is MN2 with its gate on INN, and node A is net A, the drain of MN1} [lindex $lines 2]] \
        [lindex $lines end-1] [lindex $lines end]
} -result [list 1 [join {tt_1v0 tt 1.0 27 sense_0v 0.0000 0.0840 0.5346 0.0851 2.5604 1191.7 0.0840 0.0449 yes 0.0011 0.1514 no} \t] \
    [join {tt_1v0 tt 1.0 27 trip 0.2511 0.2829 0.5267 0.5420 2.8648 1212.1 0.2829 0.0449 yes 0.2591 0.0528 yes} \t]]

test state-4.1 {a row without a column fails and writes nothing} -body {
    set folder [scratch_folder state_table_short]
    set rows [lakesizer::state::parse [log_case] $sizes $cell "state log"]
    set message [list [catch {lakesizer::state::write_table $rows $sizes $cell sizes.tcl $folder/state.tsv} message] \
        [string match {operating state row * has no corner} $message]]
    lappend message [glob -nocomplain -tails -directory $folder *]
} -result {1 1 {}}

test state-4.2 {the command needs a sizes file} -body {
    set result [list [catch {exec tclsh [file join $::project bin lakesizer] state -out /tmp/state.tsv} message]]
    lappend result [lindex [split $message \n] 0]
} -result {1 {lakesizer state: needs -sizes}}

# RUN AT TT 1.0 V
# One ngspice run, read by the three tests below
proc tt_run {} {
    global sizes cell tt_rows tt_values
    if {![info exists tt_rows]} {
        set folder [scratch_folder state_tt]
        set tt_rows [lakesizer::state::measure $sizes $cell $folder \
            [dict create tt_1v0 [dict get $lakesizer::sense::corners tt_1v0]]]
        set tt_values [lakesizer::ngspice::values \
            [lakesizer::files::read_text $folder/tt_1v0/tt_1v0.log log]]
    }
    return $tt_rows
}

test state-5.0 {TAIL at tt 1.0 V lies in its window at SENSE = 0 V and at the trip point} -constraints {ngspice kit} -body {
    lmap row [tt_run] low {0 0.05} high {0.2 0.3} {
        set tail [dict get $row tail_v]
        list [dict get $row state] [expr {$tail > $low && $tail < $high}]
    }
} -result {{sense_0v 1} {trip 1}}

# The table holds intrinsic capacitance per um of width, so the mirror gate
# is cgg_w times 7.75 um times 8 units a device. A sum that lost m or the
# diode's cross terms would miss the total by far more than 15 %.
test state-5.1 {mirror gate and node A against the table's cgg_w times width} -constraints {ngspice kit} -body {
    set trip [lindex [tt_run] 1]
    set table [lakesizer::tables::load [case_path state_table_pfet.tsv]]
    set vgs [expr {[dict get $trip a_v] - 1.0}]
    set vds [expr {[dict get $trip x_v] - 1.0}]
    set hand [expr {1e15 * 7.75 * 8 * [lakesizer::tables::lookup $table pfet_01v8_lvt 4 0 $vds vgs $vgs cgg_w]}]
    set gate [expr {1e15 * [dict get $tt_values trip_mp2_cgg]}]
    set total [dict get $trip cap_a_ff]
    list [expr {abs($gate / $hand - 1) < 0.02}] [expr {abs($total / (2 * $hand) - 1) < 0.15}] \
        [format %.0f $hand] [format %.0f $gate] [format %.0f $total]
} -match glob -result {1 1 * * *}

# A second simulation: the three devices on A alone, every other node held
# at its trip voltage, and A driven by an AC source
test state-5.2 {node A at the trip point agrees with an AC run within 1 %} -constraints {ngspice kit} -body {
    set trip [lindex [tt_run] 1]
    set netlist [lakesizer::netlist::subcircuit $sizes $cell sizes]
    set lines [list "node A by AC" ".lib [lakesizer::kit::library] tt" ".temp 27"]
    lappend lines "vdd VDD 0 1.0" "vss VSS 0 0" "vx X 0 [dict get $trip x_v]" \
        "vtail TAIL 0 [dict get $trip tail_v]" "vinp INP 0 [dict get $trip inp_v]" \
        "va A 0 dc [dict get $trip a_v] ac 1"
    lappend lines {*}[regexp -all -inline -line {^XM(?:N1|P1|P2) .*$} $netlist]
    lappend lines ".control" "ac lin 1 1e6 1e6" "let cap_ac = imag(-i(va)) / (2 * pi * 1e6)" \
        "print cap_ac" ".endc" ".end"
    set folder [scratch_folder state_ac]
    set logs [lakesizer::ngspice::batch $folder [dict create ac [join $lines \n]\n]]
    set ac [expr {1e15 * [dict get [lakesizer::ngspice::values [dict get $logs ac]] cap_ac]}]
    list [expr {abs([dict get $trip cap_a_ff] / $ac - 1) < 0.01}] [format %.1f $ac]
} -match glob -result {1 *}

cleanupTests
