source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project tests faults unified_diff.tcl]

# DIFF OF TWO FILES
test faults-diff-1 {files that differ give a plain unified diff} -body {
    set folder [scratch_folder faults_diff]
    set text [unified_diff [lakesizer::files::write_text $folder/old.txt "one\ntwo\n"] [lakesizer::files::write_text $folder/new.txt "one\nthree\n"] \
        cells/x.spice $folder]
    list [lrange [split $text \n] 0 1] [string match "*child process*" $text] [lrange [split $text \n] 3 5] \
        [glob -nocomplain -tails -directory $folder *.diff]
} -result {{{--- a/cells/x.spice} {+++ b/cells/x.spice}} 0 {{ one} -two +three} {}}

test faults-diff-2 {equal files give no text} -body {
    set folder [scratch_folder faults_diff_equal]
    unified_diff [lakesizer::files::write_text $folder/old.txt "one\n"] [lakesizer::files::write_text $folder/new.txt "one\n"] x.txt $folder
} -result {}

test faults-diff-3 {a missing file stops with the exit status of diff} -body {
    set folder [scratch_folder faults_diff_missing]
    list [catch {unified_diff $folder/no_such.txt [lakesizer::files::write_text $folder/new.txt "one\n"] x.txt $folder} message] \
        $message [glob -nocomplain -tails -directory $folder *.diff]
} -result {1 {diff of x.txt exited 2} {}}

# COMMITTED PATCHES
# After its header and a blank line a patch holds only diff lines, and it
# applies to the committed views.
proc patch_check {name} {
    set path [file join $::project tests faults $name.patch]
    set lines [split [string trimright [lakesizer::files::read_text $path patch] \n] \n]
    set body [lrange $lines [expr {[lsearch -exact $lines ""] + 1}] end]
    set foreign [lsearch -all -inline -not -regexp $body {^(diff -u |--- |\+\+\+ |@@ |[ +-]|\\ No newline)}]
    exec patch --dry-run --silent -p1 -d $::project -i $path
    list [string match "Deliberate test bug:*" [lindex $lines 0]] $foreign
}

test faults-patch-1 {the W/4 patch is whole and applies to the committed views} -body {
    patch_check comparator_pair_w4
} -result {1 {}}

test faults-patch-2 {the C2-halved patch is whole, applies to the committed layout and touches only it} -body {
    set text [lakesizer::files::read_text [file join $project tests faults c2_halved.patch] patch]
    list {*}[patch_check c2_halved] [regexp -all -line {^\+\+\+ } $text] \
        [regexp -all -line {^\+place \$\{cell\}_half .*;# C2$} $text] \
        [regexp {\+\+\+ b/layout/capsensor_capacitors.tcl} $text]
} -result {1 {} 1 7 1}

cleanupTests
