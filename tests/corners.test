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

cleanupTests
