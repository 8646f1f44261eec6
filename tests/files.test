source [file join [file dirname [file normalize [info script]]] common.tcl]

test files-1.0 {text written is read back unchanged} -body {
    set path [file join [scratch_folder files] deep folder note.txt]
    lakesizer::files::write_text $path "one\ntwo\n"
    list [lakesizer::files::read_text $path note] [file exists $path.tmp]
} -result [list "one\ntwo\n" 0]

test files-1.1 {a missing file fails naming what it is} -body {
    lakesizer::files::read_text [file join $project build tests no_such_note.txt] "test note"
} -returnCodes error -match glob -result "test note */no_such_note.txt is missing"

test files-1.2 {a folder is not a file} -body {
    lakesizer::files::read_text [scratch_folder files_folder] "test note"
} -returnCodes error -match glob -result "test note *files_folder is missing"

# OPTIONS
test files-2.0 {given options override defaults and keep the rest} -body {
    lakesizer::files::merge_options {samples 40 seed 1} {seed 7} test
} -result {samples 40 seed 7}

test files-2.1 {an unknown option fails naming the stage and the choices} -body {
    lakesizer::files::merge_options {samples 40 seed 1} {seeds 7} test
} -returnCodes error -result {unknown test option seeds, expected one of samples, seed}

test files-2.2 {an odd option list fails} -body {
    lakesizer::files::merge_options {samples 40} {samples} test
} -returnCodes error -result {test options must be pairs of name and value}

cleanupTests
