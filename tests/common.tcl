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
