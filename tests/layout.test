source [file join [file dirname [file normalize [info script]]] common.tcl]

# FIXTURES

set provisional {
    capsensor_comparator {
        ports {VDD VSS INP INN IBIAS OUT}
        devices {
            MNB1 {model nfet_01v8_lvt w 1 l 4 units 1 d IBIAS g IBIAS s VSS b VSS role bias_n}
            MNB2 {model nfet_01v8_lvt w 1 l 4 units 1 d BP g IBIAS s VSS b VSS role bias_n}
            MPB1 {model pfet_01v8_lvt w 2 l 4 units 1 d BP g BP s VDD b VDD role bias_p}
            MPT  {model pfet_01v8_lvt w 2 l 4 units 2 d TAIL g BP s VDD b VDD role tail}
            MP1  {model pfet_01v8_lvt w 7.5 l 2 units 4 d MIR g INP s TAIL b TAIL role pair}
            MP2  {model pfet_01v8_lvt w 7.5 l 2 units 4 d X g INN s TAIL b TAIL role pair}
            MN1  {model nfet_01v8_lvt w 2 l 4 units 2 d MIR g MIR s VSS b VSS role mirror}
            MN2  {model nfet_01v8_lvt w 2 l 4 units 2 d X g MIR s VSS b VSS role mirror}
            MN3  {model nfet_01v8_lvt w 1 l 0.5 units 1 d Y g X s VSS b VSS role stage2_n}
            MP3  {model pfet_01v8_lvt w 2 l 4 units 1 d Y g BP s VDD b VDD role stage2_p}
            MN4  {model nfet_01v8_lvt w 1 l 0.5 units 1 d OUT g Y s VSS b VSS role inverter_n}
            MP4  {model pfet_01v8_lvt w 2 l 0.5 units 1 d OUT g Y s VDD b VDD role inverter_p}
        }
    }
}
set cell capsensor_comparator

proc with {sizes path value} {
    dict set sizes {*}$path $value
    return $sizes
}

proc without {sizes args} {
    dict unset sizes {*}$args
    return $sizes
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc centroid {plan device} {
    set xs {}
    set ys {}
    foreach unit [dict get $plan units] {
        if {[lindex $unit 0] eq $device} {
            lappend xs [lindex $unit 6]
            lappend ys [lindex $unit 7]
        }
    }
    return [list [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}] \
        [expr {[tcl::mathop::+ {*}$ys] / double([llength $ys])}]]
}

# INPUT CHECKS

test layout-input-1 {a missing cell is named} -body {
    failure {lakesizer::layout::plan $provisional other_cell}
} -result {sizes have no cell other_cell}

test layout-input-2 {a missing device key is named} -body {
    failure {lakesizer::layout::plan [without $provisional $cell devices MP2 units] $cell}
} -result {device MP2 of capsensor_comparator has no units}

test layout-input-3 {a missing gate net is named} -body {
    failure {lakesizer::layout::plan [without $provisional $cell devices MN4 g] $cell}
} -result {device MN4 of capsensor_comparator has no g}

test layout-input-4 {a cell without devices is refused} -body {
    failure {lakesizer::layout::plan [without $provisional $cell devices] $cell}
} -result {sizes of capsensor_comparator have no devices}

test layout-input-5 {an unknown model is named} -body {
    failure {lakesizer::layout::plan [with $provisional {capsensor_comparator devices MP1 model} pfet_01v8_hvt] $cell}
} -result {device MP1 of capsensor_comparator has unknown model pfet_01v8_hvt}

test layout-input-6 {zero units fail} -body {
    failure {lakesizer::layout::plan [with $provisional {capsensor_comparator devices MPT units} 0] $cell}
} -result {device MPT of capsensor_comparator has units 0, not a whole number of 1 or more}

test layout-input-7 {fractional units fail} -body {
    failure {lakesizer::layout::plan [with $provisional {capsensor_comparator devices MPT units} 2.5] $cell}
} -result {device MPT of capsensor_comparator has units 2.5, not a whole number of 1 or more}

test layout-input-8 {garbled units fail} -body {
    failure {lakesizer::layout::plan [with $provisional {capsensor_comparator devices MPT units} two] $cell}
} -result {key units of device MPT of capsensor_comparator is 'two', not a finite number}

test layout-input-9 {one unit is accepted} -body {
    failure {lakesizer::layout::plan [with $provisional {capsensor_comparator devices MPT units} 1] $cell}
} -result {no error}

test layout-input-10 {a length just under the pMOS minimum fails} -body {
    failure {lakesizer::layout::plan [with $provisional {capsensor_comparator devices MP4 l} 0.34] $cell}
} -result {device MP4 of capsensor_comparator has l 0.34, below the 0.35 um minimum of pfet_01v8_lvt}

test layout-input-11 {the pMOS minimum length is accepted} -body {
    failure {lakesizer::layout::plan [with $provisional {capsensor_comparator devices MP4 l} 0.35] $cell}
} -result {no error}

test layout-input-12 {a width just under the minimum fails} -body {
    failure {lakesizer::layout::plan [with $provisional {capsensor_comparator devices MN4 w} 0.41] $cell}
} -result {device MN4 of capsensor_comparator has w 0.41, below the 0.42 um minimum of nfet_01v8_lvt}

test layout-input-13 {the minimum width is accepted} -body {
    failure {lakesizer::layout::plan [with $provisional {capsensor_comparator devices MN4 w} 0.42] $cell}
} -result {no error}

test layout-input-14 {a width off the grid fails} -body {
    failure {lakesizer::layout::plan [with $provisional {capsensor_comparator devices MP1 w} 7.505] $cell}
} -result {device MP1 of capsensor_comparator has w 7.505, not on the 0.01 um grid}

test layout-input-15 {a negative length fails} -body {
    failure {lakesizer::layout::plan [with $provisional {capsensor_comparator devices MN1 l} -4] $cell}
} -result {device MN1 of capsensor_comparator has l -4, not a positive number}

test layout-input-16 {a port on no device fails} -body {
    failure {lakesizer::layout::plan [with $provisional {capsensor_comparator ports} {VDD VSS INP INN IBIAS OUT EN}] $cell}
} -result {port EN of capsensor_comparator is on no device}

# PLACEMENT

test layout-pattern-1 {one row is ABBA} -body {
    lakesizer::layout::centroid A B 2 1
} -result {{A B B A}}

test layout-pattern-2 {two rows cross} -body {
    lakesizer::layout::centroid A B 4 2
} -result {{A B B A} {B A A B}}

test layout-pattern-3 {the cross does not depend on which device comes first} -body {
    lakesizer::layout::centroid B A 4 2
} -result {{B A A B} {A B B A}}

test layout-pattern-4 {a single column is ABBA from bottom to top} -body {
    lakesizer::layout::centroid A B 2 4
} -result {A B B A}

test layout-pattern-5 {four units or more never take one row} -body {
    list [lakesizer::layout::row_counts 3] [lakesizer::layout::row_counts 4]
} -result {{1 2 6} {2 4 8}}

test layout-pair-1 {the pair units share one centroid} -body {
    set plan [lakesizer::layout::plan $provisional $cell]
    expr {[centroid $plan MP1] eq [centroid $plan MP2]}
} -result 1

test layout-pair-2 {the pair with two units each still shares one centroid} -body {
    set sizes [with $provisional {capsensor_comparator devices MP1 units} 2]
    set sizes [with $sizes {capsensor_comparator devices MP2 units} 2]
    set plan [lakesizer::layout::plan $sizes $cell]
    expr {[centroid $plan MP1] eq [centroid $plan MP2]}
} -result 1

test layout-pair-3 {the mirror units share one centroid} -body {
    set plan [lakesizer::layout::plan $provisional $cell]
    expr {[centroid $plan MN1] eq [centroid $plan MN2]}
} -result 1

test layout-wells-1 {the pair well and the VDD well are apart by the well spacing} -body {
    set wells [dict get [lakesizer::layout::plan $provisional $cell] wells]
    lassign [lsort -integer -index 2 $wells] lower upper
    list [llength $wells] [expr {[lindex $upper 2] - [lindex $lower 4] >= 1270}]
} -result {2 1}

test layout-shape-1 {the cell is at most twice as long as it is wide} -body {
    lassign [dict get [lakesizer::layout::plan $provisional $cell] bbox] x0 y0 x1 y1
    set ratio [expr {double($y1 - $y0) / ($x1 - $x0)}]
    expr {$ratio <= 2.0 && $ratio >= 0.5}
} -result 1

# SCRIPT

set script [lakesizer::layout::script [lakesizer::layout::plan $provisional $cell] build/capsensor/sizes.tcl]

test layout-script-1 {the first line names the generator and the source} -body {
    lindex [split $script \n] 0
} -result {# generated by lakesizer layout from build/capsensor/sizes.tcl, do not edit}

test layout-script-2 {one generator call for every unit} -body {
    set counts {}
    dict for {name device} [dict get $provisional $cell devices] {
        set model sky130_fd_pr__[dict get $device model]
        set found [regexp -all -line "^unit ${name}_\\d+ $model " $script]
        if {$found != [dict get $device units]} {
            lappend counts $name $found
        }
    }
    list $counts [regexp -all -line {^unit } $script]
} -result {{} 21}

test layout-script-3 {one port label for every port, in port order} -body {
    regexp -all -inline -line {^pin \S+ [1-9]} $script
} -result {{pin VDD 1} {pin VSS 2} {pin INP 3} {pin INN 4} {pin IBIAS 5} {pin OUT 6}}

test layout-script-4 {write puts the script at its path and leaves no temporary file} -setup {
    set folder [scratch_folder layout_write]
} -body {
    set path [lakesizer::layout::write $provisional $cell $folder/layout/$cell.tcl sizes.tcl]
    list [file exists $path] [file exists $path.tmp] [lindex [split [viewFile $path] \n] 0]
} -cleanup {
    file delete -force $folder
} -result {1 0 {# generated by lakesizer layout from sizes.tcl, do not edit}}

# MAGIC

test layout-run-1 {a missing script is named} -body {
    failure {lakesizer::layout::run /nonexistent/capsensor_comparator.tcl}
} -result {layout script /nonexistent/capsensor_comparator.tcl is missing}

test layout-run-2 {a script that stops leaves no layout behind} -constraints magic -setup {
    set folder [scratch_folder layout_run]
    set here [pwd]
    cd $folder
    file mkdir build/layout
    makeFile stale broken.gds [file join $folder build layout]
    makeFile "no_such_command\nquit -noprompt" broken.tcl $folder
} -body {
    set message [failure {lakesizer::layout::run broken.tcl}]
    list [string match {layout of broken from broken.tcl: Magic stopped: Error parsing*} $message] \
        [file exists build/layout/broken.gds] [file exists build/layout/broken.mag]
} -cleanup {
    cd $here
    file delete -force $folder
} -result {1 0 0}

# TAPS BETWEEN UNITS
proc long_units {count length} {
    set devices {}
    for {set i 0} {$i < $count} {incr i} {
        dict set devices M$i [dict create model nfet_01v8_lvt w 2 l $length units 1 \
            d A g NB s VSS b VSS role sink$i]
    }
    return $devices
}

test layout-taps-1 {units of L 20 um get a tap between every two} -body {
    set devices [long_units 4 20]
    lakesizer::layout::breaks $devices [dict keys $devices]
} -result {1 2 3}

test layout-taps-2 {short units get a tap only past 24 um of run, 16 just inside and 17 just past} -body {
    # a unit of L 0.5 um takes 1.43 um, so 16 of them run 22.88 um and 17 run 24.31 um
    set inside [long_units 16 0.5]
    set past [long_units 17 0.5]
    list [lakesizer::layout::breaks $inside [dict keys $inside]] \
        [lakesizer::layout::breaks $past [dict keys $past]]
} -result {{} 16}

test layout-taps-3 {every diffusion strip of a row of long units lies within 15 um of a tap} -body {
    set devices [long_units 3 20]
    set record [lakesizer::layout::arrange $devices [list {n thin VSS} [dict keys $devices] {}]]
    set taps {}
    set strips {}
    foreach item [dict get $record items] {
        if {[lindex $item 0] eq "tap"} {
            lappend taps [lindex $item 1]
        } else {
            lappend strips [expr {[lindex $item 1] - 10145}] [expr {[lindex $item 1] + 10145}]
        }
    }
    set far 0
    foreach strip $strips {
        set far [expr {max($far, [tcl::mathfunc::min {*}[lmap tap $taps {expr {abs($tap - $strip)}}]])}]
    }
    list [llength $taps] [expr {$far < 15000}]
} -result {4 1}

# CAPACITORS
# In testinverter A and Y span both rows and have metal1 trunks, while VSS
# and VDD stay on one track each with a metal2 label.

testConstraint kit [expr {![catch {lakesizer::kit::library}]}]

set cap_sizes [lakesizer::sizes::load [case_path cap_sizes.tcl]]
set cap_plan [lakesizer::layout::plan $cap_sizes testinverter]

test layout-cap-1 {the capacitor and a metal3 and a metal4 stack lie above the rows} -body {
    set rows [lindex [dict get [lakesizer::layout::plan [without $cap_sizes testinverter capacitors] testinverter] bbox] 3]
    lassign [lindex [dict get $cap_plan capacitors] 0] name side x y
    set stacks [lmap stack [dict get $cap_plan stacks] {
        list [lindex $stack 2] [expr {[lindex $stack 1] > $rows}]
    }]
    list [llength [dict get $cap_plan capacitors]] $name $side \
        [expr {$y - [lakesizer::layout::nm $side] / 2 > $rows}] $stacks
} -result {1 CC 9.85 1 {{metal3 1} {metal4 1}}}

test layout-cap-2 {the metal3 stack stands on the bottom net's trunk and the metal4 stack on the top net's} -body {
    set centres [lmap net {Y A} {
        lassign [dict get $cap_plan labels $net] layer x0 y0 x1 y1
        list $layer [expr {($x0 + $x1) / 2}]
    }]
    set stacks [lmap stack [dict get $cap_plan stacks] {list metal1 [lindex $stack 0]}]
    expr {$stacks eq $centres}
} -result 1

test layout-cap-3 {the script places the capacitor and both stacks in a CAPACITORS section} -body {
    set text [lakesizer::layout::script $cap_plan cap_sizes.tcl]
    set number {-?[0-9]+(?:\.[0-9]+)?}
    list [regexp -all -line {^# CAPACITORS$} $text] \
        [regexp -all -line "^capacitor CC 9\\.85 $number $number\$" $text] \
        [regexp -all -line "^stack $number $number metal3\$" $text] \
        [regexp -all -line "^stack $number $number metal4\$" $text] \
        [expr {[string first "# CAPACITORS" $text] < [string first "# FLAT CELL AND PORTS" $text]}]
} -result {1 1 1 1 1}

test layout-cap-4 {a cell without capacitors has no CAPACITORS section} -body {
    string first "# CAPACITORS" $script
} -result -1

test layout-cap-5 {a capacitor on a net without a metal1 trunk is refused naming the net} -body {
    failure {lakesizer::layout::plan [with $cap_sizes {testinverter capacitors CC top} VSS] testinverter}
} -result {capacitor CC of testinverter: net VSS has no metal1 trunk to reach}

test layout-cap-6 {Magic writes the GDS of a cell with a capacitor} -constraints {magic kit} -setup {
    set folder [scratch_folder layout_cap_run]
    set here [pwd]
    cd $folder
} -body {
    lakesizer::layout::write $cap_sizes testinverter testinverter.tcl cap_sizes.tcl
    lakesizer::layout::run testinverter.tcl
    list [file exists build/layout/testinverter.gds] [expr {[file size build/layout/testinverter.gds] > 0}]
} -cleanup {
    cd $here
    file delete -force $folder
} -result {1 1}

cleanupTests
