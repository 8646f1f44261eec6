package require tcltest 2.5
namespace import -force ::tcltest::*

set project [file dirname [file dirname [file normalize [info script]]]]
if {$project ni $auto_path} {
    lappend auto_path $project
}
package require lakesizer

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint magic [expr {[auto_execok magic] ne ""}]

proc case_path {name} {
    file join $::project tests cases $name
}

proc scratch_folder {name} {
    set folder [file join $::project build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Exit status and output (stdout and stderr together) of one lakesizer run.
# Every run has its own log, so test files never share one.
proc run_tool {args} {
    set log [file join $::project build tests run_tool [pid]_[incr ::run_tool_count].out]
    file mkdir [file dirname $log]
    set status 0
    try {
        exec [info nameofexecutable] [file join $::project bin lakesizer] {*}$args >& $log
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set output [string trim [lakesizer::files::read_text $log "lakesizer output"]]
    file delete $log
    list $status $output
}
set run_tool_count 0
