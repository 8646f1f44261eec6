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
} -returnCodes error -match glob -result "test note *files_folder is a folder, not a file"

test files-1.3 {a path that names a folder is refused and leaves no temporary file} -body {
    set folder [scratch_folder files_target]
    list [catch {lakesizer::files::write_text $folder "one\n"} message] $message \
        [glob -nocomplain -directory $folder *]
} -match glob -result {1 {*/files_target is a folder, not a file to write} {}}

# SETS OF FILES
test files-3.0 {a set is written whole} -body {
    set folder [scratch_folder files_set]
    lakesizer::files::write_all [list $folder/a.txt one $folder/b.txt two]
    list [lakesizer::files::read_text $folder/a.txt a] [lakesizer::files::read_text $folder/b.txt b] \
        [lsort [glob -tails -directory $folder *]]
} -result {one two {a.txt b.txt}}

test files-3.1 {a set with one folder among its paths writes none of its files} -body {
    set folder [scratch_folder files_set_folder]
    file mkdir $folder/b.txt
    list [catch {lakesizer::files::write_all [list $folder/a.txt one $folder/b.txt two]} message] \
        [lsort [glob -tails -directory $folder *]]
} -result {1 b.txt}

test files-3.2 {a set that fails while writing leaves neither file nor temporary file} -body {
    set folder [scratch_folder files_set_blocked]
    # a plain file where the second file's folder must go
    close [open $folder/blocked w]
    list [catch {lakesizer::files::write_all [list $folder/a.txt one $folder/blocked/b.txt two]}] \
        [lsort [glob -tails -directory $folder *]]
} -result {1 blocked}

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

# TABLE ROWS
test files-4.0 {rows keep their line numbers, comments and blank lines skipped} -body {
    lakesizer::files::table_rows "# note\na\tb\n\n1\t2\n3\t4\n" "table t" {a}
} -result {{4 {a 1 b 2}} {5 {a 3 b 4}}}

test files-4.1 {a table without a header line fails} -body {
    lakesizer::files::table_rows "# only a note\n" "table t" {a}
} -returnCodes error -result {table t holds no header line}

test files-4.2 {a missing column fails naming it} -body {
    lakesizer::files::table_rows "a\tc\n1\t2\n" "table t" {a b}
} -returnCodes error -result {table t has no column b}

test files-4.3 {a short line fails naming its line} -body {
    lakesizer::files::table_rows "a\tb\n1\t2\n3\n" "table t" {a}
} -returnCodes error -result {table t line 3 has 1 fields, the header has 2}

cleanupTests
