source [file join [file dirname [file normalize [info script]]] common.tcl]

test corners-1.0 {the kit's library gives tt, ss, ff and their mismatch sections} -body {
    set sections [lakesizer::corners::sections]
    list [expr {"tt" in $sections}] [expr {"ss_mm" in $sections}] [expr {"ff" in $sections}]
} -result {1 1 1}

test corners-1.1 {process corners leave out mismatch and Monte Carlo} -body {
    lakesizer::corners::processes {tt ss tt_mm mc ff}
} -result {tt ss ff}

test corners-1.2 {the committed library case reads in file order} -body {
    lakesizer::corners::sections [case_path library_two_sections.spice]
} -result {tt ss}

test corners-2.0 {a section without .endl fails} -body {
    lakesizer::corners::sections [case_path library_open_section.spice]
} -returnCodes error -match glob -result "*section ss has no .endl"

test corners-2.1 {an .endl closing another section fails} -body {
    lakesizer::corners::sections [case_path library_crossed_sections.spice]
} -returnCodes error -match glob -result "*line 4: .endl ss closes section tt"

test corners-2.2 {a library without sections fails} -body {
    lakesizer::corners::sections [case_path library_no_sections.spice]
} -returnCodes error -match glob -result "*holds no .lib section"

test corners-2.3 {a missing library fails} -body {
    lakesizer::corners::sections [case_path no_such_library.spice]
} -returnCodes error -match glob -result "model library *no_such_library.spice is missing"


# TRANSISTOR SECTIONS AND PASSIVE CORNERS
test corners-3.0 {the kit's transistor sections are those with nominal res and cap} -body {
    lakesizer::corners::transistors [lakesizer::corners::library]
} -result {tt sf ff ss fs}

test corners-3.1 {the kit's passive corners are those its sections take for res and cap alike} -body {
    lakesizer::corners::passives [lakesizer::corners::library]
} -result {low high}

test corners-3.2 {a section reads its parameter corners from its includes} -body {
    lakesizer::corners::parameters [dict get [lakesizer::corners::library] hl]
} -result {fet tt res high cap low}

test corners-3.3 {a library without includes has every process section as a transistor section} -body {
    set library [lakesizer::corners::library [case_path library_two_sections.spice]]
    list [lakesizer::corners::transistors $library] [lakesizer::corners::passives $library]
} -result {{tt ss} {}}

test corners-3.4 {a crossing corner on a library without passive corners fails} -body {
    lakesizer::corners::fault {process tt res low cap low} [case_path library_two_sections.spice]
} -result {entry {process tt res low cap low} has res and cap, but the kit's library has no passive corner}

test corners-3.5 {the process of a bare section and of a crossing corner} -body {
    list [lakesizer::corners::process_of ss] [lakesizer::corners::process_of {res high cap high process ss}]
} -result {ss ss}

set number 0
foreach {entry reason} {
    tt                              {}
    fs                              {}
    {process ff res low cap low}    {}
    {cap high res high process ss}  {}
    {process sf res high cap high}  {}
    xx                              {names xx, which the kit's library does not define}
    tt_mm                           {names tt_mm, which is a mismatch section, not a process corner}
    mc                              {names mc, which is the Monte Carlo section, not a process corner}
    lh                              {names lh, which sets res low and cap high itself, a pair that signoff does not build}
    {process tt res high cap low}   {entry {process tt res high cap low} has res high and cap low; they must be both low or both high}
    {process tt res low cap high}   {entry {process tt res low cap high} has res low and cap high; they must be both low or both high}
    {process mc res low cap low}    {entry {process mc res low cap low} names process mc, which is the Monte Carlo section, not a process corner}
    {process tt res Low cap Low}    {entry {process tt res Low cap Low} has res 'Low', not low or high}
    {process tt res low cap low process ss} {entry {process tt res low cap low process ss} is neither a section name nor a dict of process, res and cap}
    {}                              {entry '' is neither a section name nor a dict of process, res and cap}
} {
    test corners-4.[incr number] "corner entry '$entry'" -body {
        lakesizer::corners::fault $entry
    } -result $reason
}

# LISTING
test corners-5.0 {lakesizer corners lists every corner a spec may name, and each passes} -body {
    set lines [split [string trim [exec [info nameofexecutable] [file join $project bin lakesizer] corners]] \n]
    list [llength $lines] [lrange $lines 0 5] [lsort -unique [lmap line $lines {lakesizer::corners::fault $line}]]
} -result {15 {tt sf ff ss fs {process tt res low cap low}} {{}}}

cleanupTests
