source [file join [file dirname [file normalize [info script]]] common.tcl]

set report [case_path met_report.json]
set pending [case_path met_pending.txt]

proc scratch_file {folder name text} {
    lakesizer::files::write_text [file join [scratch_folder $folder] $name] $text
}

# Printed lines of a check of the given keys
proc judged {folder keys {reports {}} {pending_path {}}} {
    if {$reports eq ""} {
        set reports [list $::report]
    }
    if {$pending_path eq ""} {
        set pending_path $::pending
    }
    set list_path [lakesizer::files::write_text [file join $::project build tests $folder met] [join $keys \n]\n]
    dict get [lakesizer::met::check $list_path $reports $pending_path] lines
}

# Pending list in a fresh scratch folder, beside the list that judged writes there
proc pending_file {folder text} {
    lakesizer::files::write_text [file join [scratch_folder $folder] pending] $text
}

# Exit status and output (stdout and stderr together) of one lakesizer run
proc run_met {args} {
    set log [file join $::project build tests met.out]
    file mkdir [file dirname $log]
    set status 0
    try {
        exec [info nameofexecutable] [file join $::project bin lakesizer] met {*}$args >& $log
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string trim [lakesizer::files::read_text $log "lakesizer output"]]
}

# MET LIST
test met-1.read {comments, blank lines and notes are skipped, and every key keeps its line} -body {
    lmap row [lakesizer::met::load_list [case_path met_list.txt]] {
        dict values [dict remove $row key]
    }
} -result {{capsensor spec comparator_offset_sigma 4} {capsensor spec comparator_current 5}\
    {capsensor spec {comparator_offset[ff_1v2]} 6} {capsensor drc capsensor_comparator 9}\
    {capsensor lvs capsensor_comparator 10}}

test met-1.item_colon {an item keeps the colons after the check, as signoff splits keys} -body {
    set row [lindex [lakesizer::met::load_list [scratch_file met_item_colon met \
        "lakesizer:predict:vgs:MNCB  a figure\n"]] 0]
    dict values [dict remove $row key line]
} -result {lakesizer predict vgs:MNCB}

test met-1.twice {a key listed twice fails with both lines} -body {
    lakesizer::met::load_list [case_path met_list_twice.txt]
} -returnCodes error -match glob \
    -result {met list */tests/cases/met_list_twice.txt lists capsensor:spec:comparator_offset_sigma twice, on lines 1 and 4}

test met-1.two_parts {a key without its item fails with the file and line} -body {
    lakesizer::met::load_list [case_path met_list_two_parts.txt]
} -returnCodes error -match glob \
    -result {met list */tests/cases/met_list_two_parts.txt line 2: 'capsensor:spec' is not a key NAME:CHECK:ITEM}

test met-1.empty_check {a key with an empty check fails} -body {
    lakesizer::met::load_list [scratch_file met_empty_check met \
        "capsensor:spec:comparator_current\ncapsensor::comparator_current\n"]
} -returnCodes error -match glob \
    -result {met list */met_empty_check/met line 2: 'capsensor::comparator_current' is not a key NAME:CHECK:ITEM}

test met-1.wildcard {a wildcard in the list fails} -body {
    lakesizer::met::load_list [case_path met_list_wildcard.txt]
} -returnCodes error -match glob -result {met list */met_list_wildcard.txt line 1: 'capsensor:spec:comparator_\*' holds a wildcard*}

test met-1.missing {a missing list fails with its path} -body {
    lakesizer::met::load_list [case_path met_list_absent.txt]
} -returnCodes error -match glob -result {met list */tests/cases/met_list_absent.txt is missing}

test met-1.empty {a list of comments alone fails, because it would check nothing} -body {
    lakesizer::met::load_list [case_path met_list_empty.txt]
} -returnCodes error -match glob -result {met list */met_list_empty.txt holds no key}

# PENDING LIST
test met-2.read {keys and lines of the pending list, with no item for a whole check} -body {
    lmap row [lakesizer::met::load_pending $pending] {
        list [dict get $row key] [dict get $row item] [dict get $row line]
    }
} -result {{capsensor:spec:comparator_delay comparator_delay 4} {capsensor:spec:comparator_area comparator_area 5}\
    {capsensor:spec:pulse_* pulse_* 6} {iafcell:spec {} 7} {*:lef:capsensor_comparator capsensor_comparator 8}\
    {lakesizer:predict:vgs:MNCB vgs:MNCB 9}}

test met-2.garbled {a pending key without its check fails with the file and line} -body {
    lakesizer::met::load_pending [case_path met_pending_garbled.txt]
} -returnCodes error -match glob \
    -result {pending list */met_pending_garbled.txt line 3: 'capsensor' is not a key NAME:CHECK or NAME:CHECK:ITEM}

test met-2.missing {a missing pending list fails with its path} -body {
    lakesizer::met::load_pending [case_path met_pending_absent.txt]
} -returnCodes error -match glob -result {pending list */met_pending_absent.txt is missing}

test met-2.committed {the committed pending list reads} -body {
    expr {[llength [lakesizer::met::load_pending [file join $project signoff pending]]] > 0}
} -result 1

foreach {case pending_key listed outcome} {
    exact          capsensor:spec:comparator_delay  capsensor:spec:comparator_delay     1
    longer_item    capsensor:spec:comparator_delay  capsensor:spec:comparator_delay_ss  0
    other_name     capsensor:spec:comparator_delay  iafcell:spec:comparator_delay       0
    item_wildcard  capsensor:spec:comparator_*      capsensor:spec:comparator_delay     1
    name_wildcard  *:spec:comparator_delay          iafcell:spec:comparator_delay       1
    check_wildcard capsensor:*:capsensor_comparator capsensor:drc:capsensor_comparator  1
    whole_check    capsensor:spec                   capsensor:spec:comparator_current   1
    other_check    capsensor:spec                   capsensor:drc:capsensor_comparator  0
    variant        capsensor:spec:comparator_delay  capsensor-dense:spec:comparator_delay 1
    narrow_variant capsensor-dense:spec:comparator_delay capsensor:spec:comparator_delay 0
    longer_name    capsensor:spec:comparator_delay  capsensorx:spec:comparator_delay    0
    brackets       {capsensor:spec:offset[ff_1v2]}  capsensor:spec:offsetf              0
    brackets_equal {capsensor:spec:offset[ff_1v2]}  {capsensor:spec:offset[ff_1v2]}     1
    question       capsensor:spec:offset?           capsensor:spec:offsetx              0
    item_colon     lakesizer:predict:vgs:MNCB       lakesizer:predict:vgs:MNCB          1
} {
    test met-2.covers_$case "pending $pending_key over $listed" -body {
        lassign [lakesizer::met::parts $pending_key] name check item
        lassign [lakesizer::met::parts $listed] listed_name listed_check listed_item
        lakesizer::met::covers [dict create name $name check $check item $item] \
            $listed_name $listed_check $listed_item
    } -result $outcome
}

# SIGN-OFF REPORTS
test met-3.read {a report's name, checks and items} -body {
    set loaded [lakesizer::met::load_report $report]
    list [dict get $loaded name] [lsort [dict keys [dict get $loaded checks]]] \
        [llength [dict get $loaded checks spec]] [llength [dict get $loaded checks lef]]
} -result {capsensor {drc lef lvs spec} 7 0}

foreach {case file message} {
    missing      met_report_absent.json       {sign-off report */met_report_absent.json is missing}
    garbled      met_report_garbled.json      {sign-off report */met_report_garbled.json is not JSON}
    array        met_report_array.json        {sign-off report */met_report_array.json is not a JSON object}
    no_checks    met_report_no_checks.json    {sign-off report */met_report_no_checks.json has no checks}
    no_name      met_report_no_name.json      {sign-off report */met_report_no_name.json has no name}
    no_status    met_report_no_status.json    {sign-off report */met_report_no_status.json has an item without status under checks.spec (item 2)}
    no_item_name met_report_no_item_name.json {sign-off report */met_report_no_item_name.json has an item without name under checks.spec (item 1)}
    no_items     met_report_no_items.json     {sign-off report */met_report_no_items.json has no items under checks.spec}
} {
    test met-3.$case "a report that fails to read names its file ($case)" -body {
        lakesizer::met::load_report [case_path $file]
    } -returnCodes error -match glob -result $message
}

test met-3.trailing {a report with text after its object is not JSON} -body {
    lakesizer::met::load_report [scratch_file met_trailing report.json \
        "{\"name\": \"capsensor\", \"checks\": {}}\nSIGNOFF FAIL\n"]
} -returnCodes error -match glob -result {sign-off report */met_trailing/report.json is not JSON}

test met-3.empty {an empty report is not JSON} -body {
    lakesizer::met::load_report [scratch_file met_empty_report report.json ""]
} -returnCodes error -match glob -result {sign-off report */met_empty_report/report.json is not JSON}

test met-3.two_values {a report of two JSON objects in a row is not JSON} -body {
    lakesizer::met::load_report [scratch_file met_two_values report.json \
        "{\"name\": \"capsensor\", \"checks\": {}}\n{\"name\": \"capsensor\"}\n"]
} -returnCodes error -match glob -result {sign-off report */met_two_values/report.json is not JSON}

test met-3.same_name {two reports of one name fail} -body {
    lakesizer::met::load_reports [list $report [case_path met_report_twice.json]]
} -returnCodes error -match glob \
    -result {sign-off reports */met_report.json and */met_report_twice.json are both named capsensor}

test met-3.none {no report at all fails} -body {
    lakesizer::met::load_reports {}
} -returnCodes error -result {no sign-off report given}

test met-3.bad_report_stops {a bad report among good ones stops the check before any verdict} -body {
    lakesizer::met::check [case_path met_list.txt] \
        [list $report [case_path met_report_no_checks.json]] $pending
} -returnCodes error -match glob -result {sign-off report */met_report_no_checks.json has no checks}

# VERDICTS
test met-4.pass {a listed row that passes and stands in no pending row is met} -body {
    judged met_pass capsensor:spec:comparator_offset_sigma
} -result {{capsensor:spec:comparator_offset_sigma  met}}

test met-4.fail {a failing row fails with its status and text} -body {
    set pending_path [pending_file met_fail "# nothing open\n"]
    judged met_fail capsensor:spec:comparator_delay [list $report] $pending_path
} -match glob \
    -result {{capsensor:spec:comparator_delay  FAILED: fail in */met_report.json (2145.5 ns (at most 500) at ss_1v0)}}

test met-4.error {an item that could not run is not met} -body {
    set pending_path [pending_file met_error "# nothing open\n"]
    judged met_error capsensor:spec:comparator_powerup [list $report] $pending_path
} -match glob \
    -result {{capsensor:spec:comparator_powerup  FAILED: error in */met_report.json (the bench crashed at ss_1v0)}}

test met-4.fail_pending {a failing row under a pending row gives both reasons} -body {
    judged met_fail_pending capsensor:spec:comparator_delay
} -match glob -result {{capsensor:spec:comparator_delay  FAILED: fail in */met_report.json (2145.5 ns*); stands in */met_pending.txt as capsensor:spec:comparator_delay (line 4)}}

test met-4.pending_exact {a passing row that stands in the pending list under its own key fails} -body {
    set pending_path [pending_file met_pending_exact "capsensor:spec:comparator_current  moved back to open\n"]
    judged met_pending_exact capsensor:spec:comparator_current [list $report] $pending_path
} -match glob \
    -result {{capsensor:spec:comparator_current  FAILED: stands in */met_pending_exact/pending as capsensor:spec:comparator_current (line 1)}}

test met-4.pending_wildcard {a passing row under a pending key with a wildcard item fails} -body {
    set pending_path [pending_file met_pending_wildcard "# OPEN\n\ncapsensor:spec:comparator_c*  all current rows\n"]
    judged met_pending_wildcard capsensor:spec:comparator_current [list $report] $pending_path
} -match glob \
    -result {{capsensor:spec:comparator_current  FAILED: stands in */met_pending_wildcard/pending as capsensor:spec:comparator_c\* (line 3)}}

test met-4.pending_name_wildcard {a passing row under a pending key with a wildcard name fails} -body {
    set pending_path [pending_file met_pending_name "*:drc:capsensor_comparator  every configuration\n"]
    judged met_pending_name capsensor:drc:capsensor_comparator [list $report] $pending_path
} -match glob \
    -result {{capsensor:drc:capsensor_comparator  FAILED: stands in */met_pending_name/pending as \*:drc:capsensor_comparator (line 1)}}

test met-4.pending_check {a passing row under a pending key of its whole check fails} -body {
    judged met_pending_check iafcell:spec:rate_linearity [list [case_path met_report_iafcell.json]]
} -match glob \
    -result {{iafcell:spec:rate_linearity  FAILED: stands in */met_pending.txt as iafcell:spec (line 7)}}

test met-4.missing_item {a row missing from its check fails} -body {
    judged met_missing_item capsensor:spec:comparator_gain
} -match glob -result {{capsensor:spec:comparator_gain  FAILED: */met_report.json has no item comparator_gain under checks.spec}}

test met-4.missing_check {a row whose check is missing fails} -body {
    judged met_missing_check capsensor:pex:capsensor_comparator
} -match glob -result {{capsensor:pex:capsensor_comparator  FAILED: */met_report.json has no check pex}}

test met-4.empty_check {a row of a check without items (n/a) fails} -body {
    set pending_path [pending_file met_empty_check_items "# nothing open\n"]
    judged met_empty_check_items capsensor:lef:capsensor_comparator [list $report] $pending_path
} -match glob -result {{capsensor:lef:capsensor_comparator  FAILED: */met_report.json has no item capsensor_comparator under checks.lef}}

test met-4.no_report {a row whose name has no report fails} -body {
    set pending_path [pending_file met_no_report "# nothing open\n"]
    judged met_no_report iafcell:spec:rate_linearity [list $report] $pending_path
} -result {{iafcell:spec:rate_linearity  FAILED: no sign-off report named iafcell was given}}

test met-4.worst_pass_first {an item named twice fails when its second entry fails} -body {
    judged met_worst_pass_first capsensor:spec:comparator_offset_sigma [list [case_path met_report_twice.json]]
} -match glob -result {{capsensor:spec:comparator_offset_sigma  FAILED: fail in */met_report_twice.json (3.2 mV (at most 3) at ff_1v2)}}

test met-4.worst_fail_first {an item named twice fails when its first entry fails} -body {
    judged met_worst_fail_first capsensor:spec:comparator_current [list [case_path met_report_twice.json]]
} -match glob -result {{capsensor:spec:comparator_current  FAILED: fail in */met_report_twice.json (5.2 uA (at most 5) at ff_1v2)}}

# ORDER
test met-5.list_order {the verdict and the lines do not depend on the order of the list} -body {
    set forward [lakesizer::met::check [case_path met_list.txt] [list $report] $pending]
    set reversed [lakesizer::met::check [case_path met_list_reversed.txt] [list $report] $pending]
    list [expr {$forward eq $reversed}] [dict get $forward failed] [dict get $forward total]
} -result {1 0 5}

test met-5.report_order {the verdict and the lines do not depend on the order of the reports} -body {
    set keys {iafcell:spec:dead_zone capsensor:spec:comparator_current capsensor:spec:comparator_delay}
    set reports [list $report [case_path met_report_iafcell.json]]
    set forward [judged met_report_order $keys $reports]
    set reversed [judged met_report_order [lreverse $keys] [lreverse $reports]]
    list [expr {$forward eq $reversed}] [llength $forward]
} -result {1 3}

test met-5.lines {one line a listed row, sorted by key} -body {
    lakesizer::met::check [case_path met_list_failing.txt] \
        [list $report [case_path met_report_iafcell.json]] $pending
} -match glob -result [list lines [list \
    {capsensor:pex:capsensor_comparator      FAILED: */met_report.json has no check pex} \
    {capsensor:spec:comparator_delay         FAILED: fail in */met_report.json (2145.5 ns (at most 500) at ss_1v0); stands in */met_pending.txt as capsensor:spec:comparator_delay (line 4)} \
    {capsensor:spec:comparator_gain          FAILED: */met_report.json has no item comparator_gain under checks.spec} \
    {capsensor:spec:comparator_offset_sigma  met} \
    {capsensor:spec:comparator_powerup       FAILED: error in */met_report.json (the bench crashed at ss_1v0)} \
    {iafcell:spec:rate_linearity             FAILED: stands in */met_pending.txt as iafcell:spec (line 7)}] \
    failed 5 total 6]

# COMMAND LINE
test met-6.pass {lakesizer met exits 0 when every row is met} -body {
    run_met -list [case_path met_list.txt] -report $report -pending $pending
} -result [list 0 [join {
    {capsensor:drc:capsensor_comparator        met}
    {capsensor:lvs:capsensor_comparator        met}
    {capsensor:spec:comparator_current         met}
    {capsensor:spec:comparator_offset[ff_1v2]  met}
    {capsensor:spec:comparator_offset_sigma    met}
} \n]]

test met-6.fail {lakesizer met prints every row and exits 1 on a row not met} -body {
    set result [run_met -list [case_path met_list_failing.txt] \
        -report [list $report [case_path met_report_iafcell.json]] -pending $pending]
    list [lindex $result 0] [llength [split [lindex $result 1] \n]] [lindex [split [lindex $result 1] \n] end]
} -match glob -result {1 7 {lakesizer: 5 of 6 rows of */met_list_failing.txt are not met}}

test met-6.missing_list {lakesizer met fails on a missing list, naming it} -body {
    run_met -list [case_path met_list_absent.txt] -report $report -pending $pending
} -match glob -result {1 {lakesizer: met list */met_list_absent.txt is missing}}

test met-6.garbled_report {lakesizer met fails on a garbled report, naming it, and prints no verdict} -body {
    run_met -list [case_path met_list.txt] -report [case_path met_report_garbled.json] -pending $pending
} -match glob -result {1 {lakesizer: sign-off report */met_report_garbled.json is not JSON}}

test met-6.no_report {lakesizer met needs a report} -body {
    run_met -list [case_path met_list.txt] -report "" -pending $pending
} -match glob -result {2 {lakesizer met: needs -report
usage: lakesizer met ?options?
*}}

cleanupTests
