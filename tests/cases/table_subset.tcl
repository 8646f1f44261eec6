# Rows of the built tt table on the given curves, {device l vsb vds} each,
# written to a case file under a first line that names the generator. With
# every 2 only every second row of the 20 mV VGS sweep is kept.
set project [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $project
package require lakesizer

proc write_subset {name header curves {every 1}} {
    set source [file join $::project build tables tt_27.tsv]
    set lines [list $header]
    foreach line [split [string trim [lakesizer::files::read_text $source "tt table"]] \n] {
        if {[string match "# generated*" $line]} {
            continue
        }
        if {[string match "#*" $line] || [string match "device*" $line]} {
            lappend lines $line
            continue
        }
        set fields [split $line \t]
        if {[lrange $fields 0 3] ni $curves} {
            continue
        }
        set steps [expr {round(abs([lindex $fields 4]) / 0.02)}]
        if {$steps % $every == 0} {
            lappend lines $line
        }
    }
    lakesizer::files::write_text [file join $::project tests cases $name] [join $lines \n]\n
}
