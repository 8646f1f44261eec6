source [file join [file dirname [file normalize [info script]]] common.tcl]

testConstraint kit [expr {![catch {lakesizer::kit::library}]}]

set cell capsensor_comparator
set report_text [lakesizer::files::read_text [case_path compare_report.json] "report case"]
set values_text [lakesizer::files::read_text [case_path compare_values.csv] "values case"]

proc case_file {folder name text} {
    set path [file join [scratch_folder $folder] $name]
    lakesizer::files::write_text $path $text
}

proc predicted_row {corner figure item predicted tolerance} {
    dict create corner $corner figure $figure item $item predicted $predicted \
        unit [dict get $lakesizer::compare::units $figure] tolerance $tolerance source test line 0
}

# A figure's measurements as evaluate takes them, here a list of one
proc measurement {value {run op}} {
    list [dict create value $value run $run where "test case"]
}

proc passes {predicted measured tolerance} {
    dict get [lakesizer::compare::judge $predicted $measured $tolerance] pass
}

proc results_of {rows measured {pending {}}} {
    set evaluation [lakesizer::compare::evaluate $rows $measured $pending]
    list [lmap row [dict get $evaluation results] {dict get $row result}] [dict get $evaluation problems]
}

# RATIO TOLERANCE
foreach {case measured outcome} {
    above_inside  2.499 1
    above_past    2.501 0
    below_inside  1.601 1
    below_past    1.599 0
    equal         2.0   1
} {
    test compare-1.$case "ratio 1.25 on a prediction of 2 uA, measured $measured uA" -body {
        passes 2.0 $measured {ratio 1.25}
    } -result $outcome
}

test compare-1.sign {a measurement of the wrong sign fails a ratio however wide} -body {
    list [passes 2.0 -2.0 {ratio 1.25}] [passes -0.5 0.5 {ratio 100}] [passes -0.5 -0.6 {ratio 1.25}]
} -result {0 0 1}

test compare-1.sign_text {the miss of a wrong sign says so} -body {
    lindex [results_of [list [predicted_row tt_1v0 id MP1 0.6667 {ratio 1.25}]] \
        [dict create {tt_1v0 id MP1} [measurement -0.6462]]] 1
} -result {{MISS tt_1v0 id MP1 outside ratio 1.25: predicted 0.6667 uA, measured -0.6462 uA, of the wrong sign (op)}}

# ABSOLUTE TOLERANCE
foreach {case measured outcome} {
    above_inside -0.371 1
    above_past   -0.369 0
    below_inside -0.429 1
    below_past   -0.431 0
} {
    test compare-2.$case "abs 0.03 on a prediction of -0.4 V, measured $measured V" -body {
        passes -0.4 $measured {abs 0.03}
    } -result $outcome
}

test compare-2.sign {abs judges the difference alone, across zero} -body {
    list [passes 0.01 -0.01 {abs 0.03}] [passes 0.4 -0.4 {abs 0.03}]
} -result {1 0}

# TOLERANCE TEXT
test compare-3.0 {both kinds of tolerance are read} -body {
    list [lakesizer::compare::tolerance {ratio 1.25} here] [lakesizer::compare::tolerance {abs 0.03} here]
} -result {{ratio 1.25} {abs 0.03}}

foreach {case text message} {
    kind     {factor 2}  {here: tolerance 'factor 2' is not 'ratio R' or 'abs A'}
    garbled  {abs 0,03}  {here: tolerance 'abs 0,03' is not 'ratio R' or 'abs A'}
    short    {ratio}     {here: tolerance 'ratio' is not 'ratio R' or 'abs A'}
    narrow   {ratio 0.8} {here: tolerance 'ratio 0.8' is below 1}
    negative {abs -0.1}  {here: tolerance 'abs -0.1' is below 0}
} {
    test compare-3.$case "tolerance '$text' is refused" -body {
        lakesizer::compare::tolerance $text here
    } -returnCodes error -result $message
}

# WORST OF EACH KIND
test compare-4.0 {the worst ratio is the furthest factor either way, in both orders} -body {
    set high [dict merge [predicted_row tt_1v0 id MP1 1.0 {ratio 1.25}] {ratio 1.1 difference 0.1}]
    set low [dict merge [predicted_row ss_1v0 id MP2 1.0 {ratio 1.25}] {ratio 0.8 difference -0.2}]
    list [dict get [lakesizer::compare::worst [list $high $low]] id item] \
        [dict get [lakesizer::compare::worst [list $low $high]] id item]
} -result {MP2 MP2}

test compare-4.1 {the worst difference is the largest in size, in both orders} -body {
    set small [dict merge [predicted_row tt_1v0 vth MP1 -0.4 {abs 0.03}] {ratio 0.975 difference 0.01}]
    set large [dict merge [predicted_row tt_1v2 vth MN1 0.4 {abs 0.03}] {ratio 0.95 difference -0.02}]
    list [dict get [lakesizer::compare::worst [list $small $large]] vth corner] \
        [dict get [lakesizer::compare::worst [list $large $small]] vth corner]
} -result {tt_1v2 tt_1v2}

test compare-4.2 {a wrong sign is the worst ratio of all} -body {
    set far [dict merge [predicted_row tt_1v0 id MP1 1.0 {ratio 1.25}] {ratio 20.0 difference 19.0}]
    set flipped [dict merge [predicted_row tt_1v2 id MP1 1.0 {ratio 1.25}] {ratio -1.0 difference -2.0}]
    list [dict get [lakesizer::compare::worst [list $far $flipped]] id corner] \
        [dict get [lakesizer::compare::worst [list $flipped $far]] id corner]
} -result {tt_1v2 tt_1v2}

test compare-4.3 {kinds are kept apart and rows without a number are left out} -body {
    set vth [dict merge [predicted_row tt_1v0 vth MP1 -0.4 {abs 0.03}] {ratio 1 difference 0.0}]
    set unmeasured [predicted_row tt_1v0 id MP1 0.6 {ratio 1.25}]
    lsort [dict keys [lakesizer::compare::worst [list $vth $unmeasured]]]
} -result {vth}

# EVALUATION
test compare-5.0 {figures inside their tolerance pass with no problem} -body {
    results_of [list [predicted_row tt_1v0 vth MP1 -0.4341 {abs 0.03}] [predicted_row tt_1v0 id MP1 0.6667 {ratio 1.25}]] \
        [dict create {tt_1v0 vth MP1} [measurement -0.4341] {tt_1v0 id MP1} [measurement 0.6462]]
} -result {{pass pass} {}}

test compare-5.1 {a figure without a measurement fails naming corner, figure and item} -body {
    results_of [list [predicted_row tt_1v0 vth MP1 -0.4341 {abs 0.03}] [predicted_row ss_1v2 vth MP2 -0.45 {abs 0.03}]] \
        [dict create {tt_1v0 vth MP1} [measurement -0.4341]]
} -result {{pass {no measurement}} {{ss_1v2 vth MP2 has no measurement}}}

test compare-5.2 {a garbled measurement fails naming corner, figure, item and source} -body {
    results_of [list [predicted_row tt_1v0 node TAIL 0.69 {abs 0.05}]] [dict create {tt_1v0 node TAIL} [measurement 0.6g1]]
} -result {{{not a number}} {{tt_1v0 node TAIL: measurement '0.6g1' from test case is not a number}}}

test compare-5.3 {nan is not a measurement} -body {
    lindex [results_of [list [predicted_row tt_1v0 node TAIL 0.69 {abs 0.05}]] [dict create {tt_1v0 node TAIL} [measurement nan]]] 0
} -result {{not a number}}

test compare-5.4 {a miss fails with both figures and the tolerance} -body {
    results_of [list [predicted_row tt_1v0 vth MP1 0.4341 {abs 0.03}]] [dict create {tt_1v0 vth MP1} [measurement -0.43407]]
} -result {miss {{MISS tt_1v0 vth MP1 outside abs 0.03: predicted 0.4341 V, measured -0.4341 V (op)}}}

test compare-5.5 {a miss listed by figure and item passes as a listed miss} -body {
    results_of [list [predicted_row ss_1v0 delay $cell 900 {ratio 2}]] [dict create [list ss_1v0 delay $cell] [measurement 2145.5]] \
        [dict create lakesizer:predict:delay:$cell "the junction capacitance on X is left out"]
} -result {{{listed miss}} {}}

test compare-5.6 {a miss listed by figure alone covers every item of it} -body {
    results_of [list [predicted_row tt_1v0 vth MP1 -0.40 {abs 0.03}] [predicted_row tt_1v0 vth MP2 -0.40 {abs 0.03}]] \
        [dict create {tt_1v0 vth MP1} [measurement -0.45] {tt_1v0 vth MP2} [measurement -0.46]] \
        [dict create lakesizer:predict:vth "narrow units"]
} -result {{{listed miss} {listed miss}} {}}

test compare-5.7 {a listed miss that now passes fails asking for the row to go} -body {
    results_of [list [predicted_row ss_1v0 delay $cell 900 {ratio 2}]] [dict create [list ss_1v0 delay $cell] [measurement 1200]] \
        [dict create lakesizer:predict:delay "the junction capacitance on X is left out"]
} -result {pass {{signoff/pending lists lakesizer:predict:delay, but no figure under it misses: remove the row}}}

test compare-5.8 {a listed row does not cover a missing measurement} -body {
    lindex [results_of [list [predicted_row ss_1v0 delay $cell 900 {ratio 2}]] {} \
        [dict create lakesizer:predict:delay "the junction capacitance on X is left out"]] 1
} -result [list "ss_1v0 delay $cell has no measurement" \
    "signoff/pending lists lakesizer:predict:delay, but no figure under it misses: remove the row"]

# PENDING LIST
test compare-6.0 {only rows named lakesizer:predict are read, with their reasons} -body {
    lakesizer::compare::pending_rows [case_path compare_pending.txt]
} -result {lakesizer:predict:delay {the junction capacitance on X is left out, measured 2145.5 ns against 75.4 ns}}

test compare-6.1 {a missing pending list fails naming it} -body {
    lakesizer::compare::pending_rows [file join [scratch_folder compare_none] pending]
} -returnCodes error -match glob -result {pending list */compare_none/pending is missing}

# PREDICTED TABLE
test compare-7.0 {the predicted case is read with its tolerances} -body {
    set rows [lakesizer::compare::load_predicted [case_path compare_predicted.tsv]]
    list [llength $rows] [dict get [lindex $rows 0] tolerance] [dict get [lindex $rows end] corner]
} -result {9 {abs 0.03} ff_1v0_85c}

foreach {case from to message} {
    corner   "tt_1v0\tvth" "tt_1v1\tvth" {*line 3: corner 'tt_1v1' is not one of *}
    unit     "-0.4501\tV" "-0.4501\tmV" {*line 3: vth is given in 'mV', not V}
    number   "-0.4501\tV" "-0.45.01\tV" {*line 3: predicted vth of MP1 '-0.45.01' is not a number}
    figure   "\tvth\t" "\tvt\t" {*line 3: figure 'vt' is not one of *}
    zero     "1.5000\tuA" "0\tuA" {*line 5: a prediction of 0 cannot be judged by a ratio}
    twice    "\tvov\tMP1" "\tvth\tMP1" {*line 4: vth of MP1 at tt_1v0 is listed again (first on line 3)}
} {
    test compare-7.$case "a predicted table with a bad $case fails naming its line" -body {
        set text [lakesizer::files::read_text [case_path compare_predicted.tsv] case]
        set index [string first $from $text]
        set text [string replace $text $index [expr {$index + [string length $from] - 1}] $to]
        lakesizer::compare::load_predicted [case_file compare_predicted predicted.tsv $text]
    } -returnCodes error -match glob -result $message
}

test compare-7.empty {a predicted table of a header alone fails} -body {
    lakesizer::compare::load_predicted [case_file compare_predicted predicted.tsv \
        "corner\tfigure\titem\tpredicted\tunit\ttolerance\tsource\n"]
} -returnCodes error -match glob -result {predicted table */predicted.tsv holds no predicted figure}

test compare-7.missing {a missing predicted table fails naming it} -body {
    lakesizer::compare::load_predicted [file join [scratch_folder compare_none] predicted.tsv]
} -returnCodes error -match glob -result {predicted table */compare_none/predicted.tsv is missing}

test compare-7.coverage {every device, node and cell figure must be predicted} -body {
    # 6 corners of 2 devices by 5 figures and 2 nodes, 14 cell figures and the SENSE charge at
    # every sign-off corner, less the 9 of the case
    set rows [lakesizer::compare::load_predicted [case_path compare_predicted.tsv]]
    set info [lakesizer::compare::netlist_cell [case_path compare_cell.spice] compare_cell]
    set missing [lakesizer::compare::missing_predictions $rows $info $cell]
    list [expr {[llength $missing] - [dict size $lakesizer::sense::corners]}] [lrange $missing 0 2] \
        [lsearch -all -inline -glob $missing "tt_1v0 node *"] [lsearch -all -inline -glob $missing "* INP"] \
        [expr {[lindex $missing end] eq "[lindex [dict keys $lakesizer::sense::corners] end] sense_charge $cell"}]
} -result {77 {{tt_1v0 vgs MP1} {tt_1v0 vds MP1} {tt_1v0 id MN1}} {{tt_1v0 node A}} {} 1}

# SIGN-OFF REPORT
test compare-8.0 {the run is named by the report's version, name and path} -body {
    set rows [lakesizer::compare::load_predicted [case_path compare_predicted.tsv]]
    set found [lakesizer::compare::signoff_measurements $rows [case_path compare_report.json] \
        [case_path compare_values.csv] $project]
    list [lindex [dict get $found run] 1] [dict size [dict get $found measured]] \
        [dict get [lindex [dict get $found measured [list ss_1v0 delay $cell]] 0] value]
} -match glob -result {{signoff 1.6c run of capsensor, */compare_report.json (verdict PARTIAL)} 4 2145.5}

test compare-8.1 {a missing report fails naming it} -body {
    lakesizer::compare::signoff_report [file join [scratch_folder compare_none] report.json]
} -returnCodes error -match glob -result {sign-off report */compare_none/report.json is missing}

test compare-8.2 {an empty report fails} -body {
    lakesizer::compare::signoff_report [case_file compare_report report.json "\n"]
} -returnCodes error -match glob -result {sign-off report */report.json is empty}

test compare-8.3 {a report cut short fails} -body {
    lakesizer::compare::signoff_report [case_file compare_report report.json [string range $report_text 0 200]]
} -returnCodes error -match glob -result {sign-off report */report.json is not a JSON object}

test compare-8.4 {a report without checks.spec fails naming the section} -body {
    set text [string map {{"spec": } {"timing": }} $report_text]
    lakesizer::compare::signoff_report [case_file compare_report report.json $text]
} -returnCodes error -match glob -result {sign-off report */report.json has no checks.spec section with its items}

test compare-8.5 {a report without a verdict fails naming it} -body {
    set text [string map {{"verdict": "PARTIAL",} {}} $report_text]
    lakesizer::compare::signoff_report [case_file compare_report report.json $text]
} -returnCodes error -match glob -result {sign-off report */report.json has no verdict}

test compare-8.6 {a spec row that the report lacks fails naming it} -body {
    set text [string map {comparator_current comparator_supply} $report_text]
    set path [case_file compare_report report.json $text]
    lakesizer::compare::signoff_measurements [lakesizer::compare::load_predicted [case_path compare_predicted.tsv]] \
        $path [case_path compare_values.csv] $project
} -returnCodes error -match glob -result {sign-off report */report.json has no spec row comparator_current in checks.spec}

test compare-8.7 {figures of another design than the tree holds are refused} -body {
    set text [string map {{"inputs": {}} {"inputs": {"tests/cases/compare_values.csv": "00ff"}}} $report_text]
    set report [lakesizer::compare::signoff_report [case_file compare_report report.json $text]]
    lakesizer::compare::check_inputs $report $project
} -returnCodes error -match glob \
    -result {sign-off report */report.json was made from another tests/cases/compare_values.csv than the tree holds: run make signoff again}

test compare-8.8 {inputs that still carry their hashes pass} -body {
    set hash [sha2::sha256 -hex -filename [case_path compare_values.csv]]
    set text [string map [list {"inputs": {}} "\"inputs\": {\"tests/cases/compare_values.csv\": \"$hash\"}"] $report_text]
    lakesizer::compare::check_inputs [lakesizer::compare::signoff_report [case_file compare_report report.json $text]] $project
} -result {}

# SIGN-OFF FIGURES
test compare-9.0 {per-corner figures are taken by the first word of where} -body {
    set values [lakesizer::compare::signoff_values [case_path compare_values.csv] \
        {comparator_offset_sigma comparator_sense_charge}]
    list [dict keys [dict get $values comparator_offset_sigma]] [dict get $values comparator_sense_charge ff_1v0_85c value]
} -result {{tt_1v0 ff_1v2} 37.238116}

test compare-9.1 {an empty values file fails naming it} -body {
    lakesizer::compare::signoff_values [case_file compare_values values.csv ""] comparator_delay
} -returnCodes error -match glob -result {sign-off figures */values.csv are empty}

test compare-9.2 {a missing values file fails naming it} -body {
    lakesizer::compare::signoff_values [file join [scratch_folder compare_none] values.csv] comparator_delay
} -returnCodes error -match glob -result {sign-off figures */compare_none/values.csv is missing}

test compare-9.3 {a row that the values file lacks fails naming it} -body {
    set text [regsub -line {^comparator_delay,.*$} $values_text ""]
    lakesizer::compare::signoff_values [case_file compare_values values.csv $text] comparator_delay
} -returnCodes error -match glob -result {sign-off figures */values.csv have no row comparator_delay}

test compare-9.4 {a row of the schematic alone is refused} -body {
    set text [string map {2145.5,ns,layout 1676.8,ns,schematic} $values_text]
    lakesizer::compare::signoff_values [case_file compare_values values.csv $text] comparator_delay
} -returnCodes error -match glob \
    -result {sign-off figures */values.csv hold comparator_delay only from the schematic, not the extracted netlist}

test compare-9.5 {a short line fails naming it} -body {
    set text [string map {2145.5,ns,layout 2145.5,ns} $values_text]
    lakesizer::compare::signoff_values [case_file compare_values values.csv $text] comparator_delay
} -returnCodes error -match glob -result {sign-off figures */values.csv line 4: 4 fields, expected 5}

test compare-9.6 {a corner held twice fails} -body {
    lakesizer::compare::signoff_values [case_file compare_values values.csv \
        "$values_text[lindex [split $values_text \n] 3]\n"] comparator_delay
} -returnCodes error -match glob -result {sign-off figures */values.csv hold comparator_delay at ss_1v0 twice (lines 4 and 9)}

test compare-9.7 {a garbled sign-off number fails naming corner, figure and item} -body {
    set path [case_file compare_values values.csv [string map {2145.5 2l45.5} $values_text]]
    set rows [lakesizer::compare::load_predicted [case_path compare_predicted.tsv]]
    set found [lakesizer::compare::signoff_measurements $rows [case_path compare_report.json] $path $project]
    set problems [lindex [results_of $rows [dict get $found measured]] 1]
    lsearch -inline -glob $problems "ss_1v0 delay*"
} -match glob -result "ss_1v0 delay $cell: measurement '2l45.5' from */values.csv line 4 is not a number"

test compare-9.8 {a figure in another unit than predicted fails} -body {
    set path [case_file compare_values values.csv [string map {2145.5,ns 2.1455,us} $values_text]]
    lakesizer::compare::signoff_measurements [lakesizer::compare::load_predicted [case_path compare_predicted.tsv]] \
        [case_path compare_report.json] $path $project
} -returnCodes error -match glob -result {sign-off figures */values.csv line 4 give comparator_delay in 'us', the prediction is in ns}

# OFFSET SPLIT
test compare-10.0 {the split is read by corner and named with its samples and seed} -body {
    set found [lakesizer::compare::split_measurements [case_path compare_split.tsv]]
    list [dict keys [dict get $found measured]] [lindex [dict get $found run] 1]
} -match glob -result [list [list "tt_1v0 pair_share $cell" "tt_1v2 pair_share $cell"] \
    {make split, */compare_split.tsv (40 samples, seed 1)}]

test compare-10.1 {a split without pair_share fails} -body {
    set text [string map {pair_share share} [lakesizer::files::read_text [case_path compare_split.tsv] case]]
    lakesizer::compare::split_measurements [case_file compare_split offset_split.tsv $text]
} -returnCodes error -match glob -result {offset split */offset_split.tsv has no column pair_share}

# OPERATING POINT
test compare-11.0 {the netlist gives ports, devices with their polarity, and nets} -body {
    set info [lakesizer::compare::netlist_cell [case_path compare_cell.spice] compare_cell]
    list [dict get $info ports] [dict get $info devices MP1 polarity] [dict get $info devices MN1 polarity] \
        [dict get $info nets]
} -result {{VDD VSS INP INN IBIAS OUT} -1 1 {A VDD INP TAIL VSS}}

test compare-11.1 {a cell the netlist lacks fails} -body {
    lakesizer::compare::netlist_cell [case_path compare_cell.spice] nokit_cell
} -returnCodes error -match glob -result {netlist */compare_cell.spice has no subcircuit nokit_cell}

test compare-11.2 {the log parser gives a pMOS the kit's negative signs} -body {
    set info [lakesizer::compare::netlist_cell [case_path compare_cell.spice] compare_cell]
    set text [lakesizer::files::read_text [case_path compare_op_log.txt] "log case"]
    set figures [lakesizer::compare::parse_op $text $info "log case"]
    lmap figure {id vgs vds vth vov} {
        list [format %.4f [dict get $figures $figure MP1]] [format %.4f [dict get $figures $figure MN1]]
    }
} -result {{1.4333 1.4333} {-0.4733 -0.0318} {-0.4733 0.2438} {-0.4504 0.0852} {-0.0228 -0.1171}}

test compare-11.3 {node voltages are read as printed} -body {
    set info [lakesizer::compare::netlist_cell [case_path compare_cell.spice] compare_cell]
    set text [lakesizer::files::read_text [case_path compare_op_log.txt] "log case"]
    set figures [lakesizer::compare::parse_op $text $info "log case"]
    lmap net {A TAIL INP} {format %.4f [dict get $figures node $net]}
} -result {0.5267 0.2829 0.2511}

test compare-11.4 {a log without a device's value fails naming it} -body {
    set info [lakesizer::compare::netlist_cell [case_path compare_cell.spice] compare_cell]
    set text [regsub -line {^vth_mp1 = .*$} [lakesizer::files::read_text [case_path compare_op_log.txt] "log case"] ""]
    lakesizer::compare::parse_op $text $info "log case"
} -returnCodes error -result {log case has no value vth_mp1}

test compare-11.5 {a comparator that does not trip voids the run} -body {
    set info [lakesizer::compare::netlist_cell [case_path compare_cell.spice] compare_cell]
    set text [regsub -line {^trip = .*$} [lakesizer::files::read_text [case_path compare_op_log.txt] "log case"] \
        {trip = -2.0e-01}]
    lakesizer::compare::parse_op $text $info "log case"
} -returnCodes error -result {log case: the comparator did not trip within 150 mV (INP - INN is -200.0 mV)}

test compare-11.6 {the deck holds the corner, the servo and every device vector} -constraints kit -body {
    set info [lakesizer::compare::netlist_cell [case_path compare_cell.spice] compare_cell]
    set deck [lakesizer::compare::op_deck ss_1v2_m40c [case_path compare_cell.spice] compare_cell $info]
    set lines [split $deck \n]
    list [lindex [lsearch -inline -glob $lines ".lib *"] end] [lsearch -inline -glob $lines ".temp *"] \
        [lsearch -inline -glob $lines ".param *"] [lsearch -inline -glob $lines "eservo *"] \
        [lsearch -inline -glob $lines "let vth_mp1 *"] [lsearch -inline -glob $lines "let node_a *"]
} -result {ss {.temp -40} {.param vdd=1.2} {eservo INP INN OUT MID -1000}\
    {let vth_mp1 = @m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vth]} {let node_a = v(xdut.a)}}

test compare-11.7 {a cell with other ports than the comparator's is refused} -body {
    set info [dict create ports {VDD VSS IN OUT} devices {} nets {}]
    lakesizer::compare::op_deck tt_1v0 x.spice inverter $info
} -returnCodes error -result {inverter has ports VDD VSS IN OUT, expected VDD VSS INP INN IBIAS OUT}

test compare-11.8 {ngspice gives the committed comparator's pMOS the kit's signs at its trip point} \
        -constraints {ngspice kit} -body {
    set netlist [file join $project cells capsensor_comparator.spice]
    set info [lakesizer::compare::netlist_cell $netlist $cell]
    set found [lakesizer::compare::op_measurements tt_1v0 $netlist $cell $info [scratch_folder compare_op]]
    foreach {figure item} {vth MP1 vgs MP1 vds MP3 vth MNT node OUT id MNT} {
        set $figure$item [dict get [lindex [dict get $found measured [list tt_1v0 $figure $item]] 0] value]
    }
    list [expr {$vthMP1 < 0}] [expr {$vgsMP1 < 0}] [expr {$vdsMP3 < 0}] [expr {$vthMNT > 0}] \
        [expr {abs($nodeOUT - 0.5) < 1e-3}] [expr {$idMNT > 2.0 && $idMNT < 4.0}] \
        [file exists [file join $project build tests compare_op tt_1v0 tt_1v0.sp]]
} -result {1 1 1 1 1 1 1}

# SCHEMATIC RUN
set schematic_values [case_path compare_schematic/spec/values.csv]
set schematic_text [lakesizer::files::read_text $schematic_values "schematic case"]

# A copy of the schematic run's folder with its values.csv and netlist copy
# replaced where given, returning the path of its values.csv
proc schematic_run {name {values ""} {netlist ""}} {
    set folder [scratch_folder $name]
    file copy [case_path compare_schematic/spec] [case_path compare_schematic/netlists] $folder
    if {$values ne ""} {
        lakesizer::files::write_text [file join $folder spec values.csv] $values
    }
    if {$netlist ne ""} {
        lakesizer::files::write_text [file join $folder netlists compare_cell.schematic.spice] $netlist
    }
    file join $folder spec values.csv
}

proc schematic_of {values_path} {
    lakesizer::compare::schematic_measurements \
        [lakesizer::compare::load_predicted [case_path compare_predicted.tsv]] $values_path \
        [case_path compare_cell.spice] compare_cell
}

test compare-14.0 {the schematic delay is read and its run named} -body {
    set found [schematic_of $schematic_values]
    list [dict keys [dict get $found measured]] \
        [dict get [lindex [dict get $found measured [list ss_1v0 delay $cell]] 0] value] [dict get $found run]
} -match glob -result [list [list "ss_1v0 delay $cell"] 94.67597 \
    {schematic {signoff sim --schematic, comparator_delay at ss_1v0, */compare_schematic/spec/values.csv}}]

test compare-14.1 {a missing schematic values file fails naming it} -body {
    schematic_of [file join [scratch_folder compare_none] spec values.csv]
} -returnCodes error -match glob -result {sign-off figures */compare_none/spec/values.csv is missing}

test compare-14.2 {a schematic values file cut short fails naming the line} -body {
    schematic_of [schematic_run compare_schematic_short [string map {,ns,schematic ,ns} $schematic_text]]
} -returnCodes error -match glob -result {sign-off figures */values.csv line 2: 4 fields, expected 5}

test compare-14.3 {a values file with the delay only from the extracted netlist is refused} -body {
    schematic_of [schematic_run compare_schematic_layout [string map {schematic layout} $schematic_text]]
} -returnCodes error -match glob \
    -result {sign-off figures */values.csv hold comparator_delay only from the extracted netlist, not the schematic}

test compare-14.4 {a garbled schematic delay fails naming the file and line} -body {
    set path [schematic_run compare_schematic_garbled [string map {94.67597 94.6.7597} $schematic_text]]
    set rows [lakesizer::compare::load_predicted [case_path compare_predicted.tsv]]
    lsearch -inline -glob [lindex [results_of $rows [dict get [schematic_of $path] measured]] 1] "ss_1v0 delay*"
} -match glob -result "ss_1v0 delay $cell: measurement '94.6.7597' from */values.csv line 2 is not a number"

test compare-14.5 {a schematic run of another netlist than the one compared is refused} -body {
    set copy [lakesizer::files::read_text [case_path compare_schematic/netlists/compare_cell.schematic.spice] copy]
    schematic_of [schematic_run compare_schematic_other "" [string map {w=9.02 w=2.255} $copy]]
} -returnCodes error -match glob \
    -result {schematic run */compare_schematic_other simulated another compare_cell than */compare_cell.spice holds: run signoff sim again}

test compare-14.6 {a netlist copy that differs only in comments and spacing is the same netlist} -body {
    set copy [lakesizer::files::read_text [case_path compare_schematic/netlists/compare_cell.schematic.spice] copy]
    set path [schematic_run compare_schematic_spaced "" "* from elsewhere\n[string map {{ w=} {   w=}} $copy]"]
    dict size [dict get [schematic_of $path] measured]
} -result 1

test compare-14.7 {a schematic run without its netlist copy fails} -body {
    set path [schematic_run compare_schematic_no_copy]
    file delete [file join [file dirname [file dirname $path]] netlists compare_cell.schematic.spice]
    schematic_of $path
} -returnCodes error -match glob \
    -result {netlist copy of the schematic run */netlists/compare_cell.schematic.spice is missing}

test compare-14.8 {a schematic run at another corner than the prediction fails} -body {
    schematic_of [schematic_run compare_schematic_corner [string map {ss_1v0 ss_1v2} $schematic_text]]
} -returnCodes error -match glob -result {schematic figures */values.csv have no comparator_delay at ss_1v0}

test compare-14.9 {a schematic delay in another unit than predicted fails} -body {
    schematic_of [schematic_run compare_schematic_unit [string map {94.67597,ns 0.09467597,us} $schematic_text]]
} -returnCodes error -match glob \
    -result {schematic figures */values.csv line 2 give comparator_delay in 'us', the prediction is in ns}

# TWO MEASUREMENTS OF THE DELAY
# The case predicts 75.4 ns with ratio 2, so 150.79 ns lies inside and
# 150.81 ns just outside
proc both_delays {signed schematic {pending {}}} {
    set rows [lakesizer::compare::load_predicted [case_path compare_predicted.tsv]]
    set rows [lmap row $rows {expr {[dict get $row figure] eq "delay" ? $row : [continue]}}]
    set values [case_file compare_both_signoff values.csv [string map [list 2145.5 $signed] $::values_text]]
    set signoff [lakesizer::compare::signoff_measurements $rows [case_path compare_report.json] $values \
        $::project]
    set path [schematic_run compare_both_schematic [string map [list 94.67597 $schematic] $::schematic_text]]
    set measured [lakesizer::compare::gather [dict get $signoff measured] [dict get [schematic_of $path] measured]]
    set evaluation [lakesizer::compare::evaluate $rows $measured $pending]
    list [lmap row [dict get $evaluation results] {list [dict get $row run] [dict get $row result]}] \
        [dict get $evaluation problems]
}

test compare-15.0 {the delay passes when it is inside its tolerance of both runs} -body {
    both_delays 150.79 37.71
} -result {{{signoff pass} {schematic pass}} {}}

test compare-15.1 {inside the schematic run and just outside the extracted one fails on the extracted} -body {
    both_delays 150.81 94.67597
} -result [list {{signoff miss} {schematic pass}} \
    [list "MISS ss_1v0 delay $cell outside ratio 2: predicted 75.4 ns, measured 150.8 ns (signoff)"]]

test compare-15.2 {inside the extracted run and just outside the schematic one fails on the schematic} -body {
    both_delays 150.79 150.81
} -result [list {{signoff pass} {schematic miss}} \
    [list "MISS ss_1v0 delay $cell outside ratio 2: predicted 75.4 ns, measured 150.8 ns (schematic)"]]

test compare-15.3 {just outside on the fast side of the schematic run fails too} -body {
    lindex [both_delays 94.67597 37.69] 0
} -result {{signoff pass} {schematic miss}}

test compare-15.4 {a listed delay covers a miss of either run} -body {
    both_delays 150.79 150.81 [dict create lakesizer:predict:delay "the junction capacitance on X is left out"]
} -result {{{signoff pass} {schematic {listed miss}}} {}}

# PLANTED FAULT
set fault [file join $project tests faults pfet_threshold_sign.patch]

test compare-13.0 {the threshold patch is whole and applies to the committed reader} -body {
    set lines [split [string trimright [lakesizer::files::read_text $fault patch] \n] \n]
    set body [lrange $lines [expr {[lsearch -exact $lines ""] + 1}] end]
    set foreign [lsearch -all -inline -not -regexp $body {^(diff -u |--- |\+\+\+ |@@ |[ +-]|\\ No newline)}]
    exec patch --dry-run --silent -p1 -d $project -i $fault
    list [string match "Deliberate test bug:*" [lindex $lines 0]] $foreign
} -result {1 {}}

# The patched reader is loaded into a child interpreter, so the suite keeps the real one
test compare-13.1 {the patched reader gives a pfet_01v8_lvt threshold the wrong sign} -body {
    set folder [scratch_folder compare_fault]
    file mkdir [file join $folder lakesizer]
    file copy [file join $project lakesizer tables.tcl] [file join $folder lakesizer]
    exec patch --silent -p1 -d $folder -i $fault
    set child [interp create]
    try {
        $child eval [list lappend auto_path $project]
        $child eval {package require lakesizer}
        set lookup {{path device l vds vgs} {
            lakesizer::tables::lookup [lakesizer::tables::load $path] $device $l 0 $vds vgs $vgs vth
        }}
        set read {}
        foreach script [list {} [list source [file join $folder lakesizer tables.tcl]]] {
            $child eval $script
            foreach {device l vds vgs} {pfet_01v8_lvt 2 -0.6 -0.6 nfet_01v8_lvt 4 0.6 0.6} {
                set vth [$child eval [list apply $lookup [case_path table_subset.tsv] $device $l $vds $vgs]]
                lappend read [expr {$vth > 0}]
            }
        }
    } finally {
        interp delete $child
    }
    set read
} -result {0 1 1 1}

# COMMAND
test compare-12.0 {a predicted table short of the design fails before any run} -body {
    set folder [scratch_folder compare_run]
    lakesizer::compare::run [dict create predicted [case_path compare_predicted.tsv] \
        signoff [case_path compare_report.json] values [case_path compare_values.csv] \
        schematic-values [case_path compare_schematic/spec/values.csv] \
        split [case_path compare_split.tsv] netlist [file join $project cells capsensor_comparator.spice] \
        cell $cell pending [case_path compare_pending.txt] folder $folder out [file join $folder report.md]]
} -returnCodes error -match glob -result {predicted table */compare_predicted.tsv lacks * figures: tt_1v0 id MNB1, *}

# A predicted table that covers compare_cell, for the command without ngspice:
# the sign-off and schematic figures are taken before any operating point
proc covering_table {} {
    set lines [list [join {corner figure item predicted unit tolerance source} \t]]
    foreach corner $lakesizer::compare::binding {
        foreach device {MP1 MN1} {
            foreach {figure value tolerance} {id 1.5 {ratio 1.25} vgs 0.1 {abs 0.03} vds 0.1 {abs 0.05}
                    vth 0.1 {abs 0.03} vov 0.1 {abs 0.03}} {
                lappend lines [join [list $corner $figure $device $value \
                    [dict get $lakesizer::compare::units $figure] $tolerance test] \t]
            }
        }
        foreach net {A TAIL} {
            lappend lines [join [list $corner node $net 0.3 V {abs 0.05} test] \t]
        }
        lappend lines [join [list $corner offset_sigma compare_cell 2.0 mV {ratio 1.3} test] \t]
        lappend lines [join [list $corner pair_share compare_cell 0.9 1 {abs 0.1} test] \t]
    }
    lappend lines [join {ss_1v0 delay compare_cell 75.4 ns {ratio 2} test} \t]
    lappend lines [join {tt_1v2 current compare_cell 3.5 uA {ratio 1.15} test} \t]
    foreach corner [dict keys $lakesizer::sense::corners] {
        lappend lines [join [list $corner sense_charge compare_cell 30 fF {ratio 1.6} test] \t]
    }
    case_file compare_covering predicted.tsv [join $lines \n]\n
}

proc run_covering {args} {
    set folder [scratch_folder compare_covering_run]
    lakesizer::compare::run [dict merge [dict create predicted [covering_table] \
        signoff [case_path compare_report.json] values [case_path compare_values.csv] \
        schematic-values $::schematic_values split [case_path compare_split.tsv] \
        netlist [case_path compare_cell.spice] cell compare_cell pending [case_path compare_pending.txt] \
        folder $folder out [file join $folder report.md]] $args]
}

test compare-12.1 {the command fails on a missing schematic values file before any run} -body {
    run_covering schematic-values [file join [scratch_folder compare_none] spec values.csv]
} -returnCodes error -match glob -result {sign-off figures */compare_none/spec/values.csv is missing}

test compare-12.2 {the command fails on a schematic run of another netlist before any run} -body {
    set copy [lakesizer::files::read_text [case_path compare_schematic/netlists/compare_cell.schematic.spice] copy]
    run_covering schematic-values [schematic_run compare_covering_other "" [string map {l=0.9 l=0.5} $copy]]
} -returnCodes error -match glob \
    -result {schematic run */compare_covering_other simulated another compare_cell than */compare_cell.spice holds: run signoff sim again}

test compare-12.3 {the command goes on past a good schematic run to the offset split} -body {
    run_covering split [file join [scratch_folder compare_none] offset_split.tsv]
} -returnCodes error -match glob -result {offset split */compare_none/offset_split.tsv is missing}

cleanupTests
