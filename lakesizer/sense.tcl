namespace eval lakesizer::sense {
    variable corners {tt 1.0 tt 1.2 ss 1.0 ss 1.2 ff 1.0 ff 1.2}
    variable switch {w 1 l 0.5}         ;# reset switch, um
    variable timing {
        hold 1e-6
        settle 1e-6
        ramp 50e-6
    }
    variable load 10e-15                ;# F on OUT, as in the sensor
}

# DECK

# The charge that SENSE takes between 0 V and VTEST, read as the integral of
# the current of an ideal ramp source. Two copies run side by side: the
# switch with the device under test, and the switch alone. The switch holds
# SENSE while RST is asserted and is released before the ramp starts, so the
# charge it injects at release goes into the source and is not counted.
#
# The ramp takes 50 us to reach VTEST, which is the slope of SENSE in the
# sensor (VDD/2 over the 100 us sawtooth), so slow charge in the comparator
# is seen as the sensor sees it.
#
# dut holds the netlist lines of the device under test between SENSE and
# VSS, with VDD, VTEST, IBIAS and OUT available. The switch drain gets the
# junction of a contacted diffusion (0.29 um long), because a schematic
# instance without ad and pd has none.
proc lakesizer::sense::deck {process vdd dut includes} {
    variable switch
    variable timing
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply $vdd is not a positive number"
    }
    set hold [dict get $timing hold]
    set settle [dict get $timing settle]
    set ramp [dict get $timing ramp]
    set start [format %g [expr {$hold + $settle}]]
    set stop [format %g [expr {$start + $ramp}]]
    set width [dict get $switch w]
    set drain [format "ad=%g pd=%g" [expr {0.29 * $width}] [expr {2 * ($width + 0.29)}]]
    set model sky130_fd_pr__nfet_01v8_lvt
    set vtest [expr {$vdd / 4.0}]

    set lines [list "SENSE charge at $process [format %g $vdd] V"]
    lappend lines ".lib [lakesizer::kit::library] $process"
    lappend lines ".temp 27"
    lappend lines ".param vdd=$vdd vtest=$vtest"
    foreach path $includes {
        lappend lines ".include $path"
    }
    lappend lines "" "* SUPPLIES AND RESET"
    lappend lines "vdd VDD 0 {vdd}" "vss VSS 0 0" "ibias 0 IBIAS 1u" "vvtest VTEST 0 {vtest}"
    lappend lines "vrst RST 0 pwl(0 {vdd} $hold {vdd} [format %g [expr {$hold + 10e-9}]] 0)"
    set ramp_source "pwl(0 0 $start 0 $stop {vtest})"

    lappend lines "" "* SWITCH AND DEVICE UNDER TEST"
    lappend lines "vsense SENSE 0 $ramp_source"
    lappend lines "xswitch SENSE RST VSS VSS $model w=$width l=[dict get $switch l] $drain"
    lappend lines {*}[split [string trim $dut] \n]

    lappend lines "" "* SWITCH ALONE"
    lappend lines "valone ALONE 0 $ramp_source"
    lappend lines "xalone ALONE RST VSS VSS $model w=$width l=[dict get $switch l] $drain"

    lappend lines "" ".control" "tran 10n $stop"
    lappend lines "meas tran q_total integ i(vsense) from=$start to=$stop"
    lappend lines "meas tran q_switch integ i(valone) from=$start to=$stop"
    lappend lines "let vtest_v = v(VTEST)\[0\]"
    # The sources deliver the charge, so their branch currents are negative
    lappend lines "let total_ff = -q_total / vtest_v * 1e15"
    lappend lines "let switch_ff = -q_switch / vtest_v * 1e15"
    lappend lines "print vtest_v total_ff switch_ff"
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# The comparator as the sensor connects it
proc lakesizer::sense::comparator_dut {cell} {
    variable load
    return "xdut VDD VSS SENSE VTEST IBIAS OUT $cell\ncout OUT 0 $load"
}

# LOG

proc lakesizer::sense::parse {text {what "SENSE charge log"}} {
    set values [lakesizer::ngspice::values $text]
    set found [dict create]
    foreach name {vtest_v total_ff switch_ff} {
        if {![dict exists $values $name]} {
            error "$what has no value $name"
        }
        dict set found $name [dict get $values $name]
    }
    if {[dict get $found vtest_v] <= 0} {
        error "$what gives VTEST [dict get $found vtest_v] V, not a positive voltage"
    }
    foreach name {total_ff switch_ff} {
        if {[dict get $found $name] < 0} {
            error "$what gives $name [dict get $found $name] fF, a negative charge"
        }
    }
    dict set found comparator_ff [expr {[dict get $found total_ff] - [dict get $found switch_ff]}]
    return $found
}

# MEASUREMENT

# Runs one deck per corner (pairs of process and supply) and returns a list
# of rows {process vdd vtest_v total_ff switch_ff comparator_ff}
proc lakesizer::sense::run_corners {folder corners dut includes} {
    if {[llength $corners] == 0 || [llength $corners] % 2} {
        error "corners must be pairs of process and supply, not '$corners'"
    }
    set rows {}
    foreach {process vdd} $corners {
        set name sense_${process}_[string map {. v} [format %.1f $vdd]]
        set text [lakesizer::ngspice::run $folder $name [deck $process $vdd $dut $includes]]
        set found [parse $text "SENSE charge log of $process [format %g $vdd] V"]
        lappend rows [list $process $vdd {*}[lmap key {vtest_v total_ff switch_ff comparator_ff} {
            dict get $found $key
        }]]
    }
    return $rows
}

# SENSE charge of one cell of a sizes dict at the six corners
proc lakesizer::sense::measure {sizes cell folder {selection ""}} {
    variable corners
    if {$selection eq ""} {
        set selection $corners
    }
    file mkdir $folder
    set path [file normalize [file join $folder $cell.spice]]
    lakesizer::netlist::write $sizes $cell $path sizes
    return [run_corners $folder $selection [comparator_dut $cell] [list $path]]
}

proc lakesizer::sense::write_table {rows path} {
    set lines [list "# generated by lakesizer sense, charge over VTEST taken at SENSE between 0 V and VTEST"]
    lappend lines [join {process vdd vtest_v total_ff switch_ff comparator_ff} \t]
    foreach row $rows {
        lassign $row process vdd vtest total switch comparator
        lappend lines [join [list $process $vdd [format %.4g $vtest] [format %.2f $total] \
            [format %.2f $switch] [format %.2f $comparator]] \t]
    }
    return [lakesizer::files::write_text $path [join $lines \n]\n]
}

# Values of a stored log, for a report made after the runs
proc lakesizer::sense::load_log {path} {
    set text [lakesizer::files::read_text $path "SENSE charge log"]
    return [parse $text "SENSE charge log $path"]
}
