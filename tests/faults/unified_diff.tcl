# Unified diff of two files under one label, for the fault-patch generators.
# diff exits 1 when the files differ, which is the point here. Its output goes
# to a file so that Tcl's exit message never lands in a patch, and any other
# exit status stops the generator.
proc unified_diff {old new label scratch} {
    set part [file join $scratch [file tail $label].diff]
    try {
        exec diff -u --label a/$label --label b/$label $old $new > $part
    } trap {CHILDSTATUS} {message options} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status != 1} {
            file delete $part
            error "diff of $label exited $status"
        }
    }
    set channel [open $part r]
    set text [read $channel]
    close $channel
    file delete $part
    return $text
}
