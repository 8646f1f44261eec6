namespace eval lakesizer::sense {
    # Charge points, one ngspice run each. Every sign-off corner takes the
    # charge of the point with its process, supply and temperature.
    variable points {
        tt_1v0      {process tt vdd 1.0 temp 27 passive nom}
        tt_1v2      {process tt vdd 1.2 temp 27 passive nom}
        ss_1v0      {process ss vdd 1.0 temp 27 passive nom}
        ss_1v2      {process ss vdd 1.2 temp 27 passive nom}
        ff_1v0      {process ff vdd 1.0 temp 27 passive nom}
        ff_1v2      {process ff vdd 1.2 temp 27 passive nom}
        tt_1v0_m40c {process tt vdd 1.0 temp -40 passive nom}
        tt_1v2_m40c {process tt vdd 1.2 temp -40 passive nom}
        ss_1v0_m40c {process ss vdd 1.0 temp -40 passive nom}
        ss_1v2_m40c {process ss vdd 1.2 temp -40 passive nom}
        ff_1v0_m40c {process ff vdd 1.0 temp -40 passive nom}
        ff_1v2_m40c {process ff vdd 1.2 temp -40 passive nom}
        tt_1v0_85c  {process tt vdd 1.0 temp 85 passive nom}
        tt_1v2_85c  {process tt vdd 1.2 temp 85 passive nom}
        ss_1v0_85c  {process ss vdd 1.0 temp 85 passive nom}
        ss_1v2_85c  {process ss vdd 1.2 temp 85 passive nom}
        ff_1v0_85c  {process ff vdd 1.0 temp 85 passive nom}
        ff_1v2_85c  {process ff vdd 1.2 temp 85 passive nom}
    }

    # Sign-off corners: the binding corners take their points as they are.
    # The last two crossings are the combinations that bound the pulse step
    # of the native pair, the highest charge with cap-low and the lowest with
    # cap-high, as lakesizer equations chooses them.
    variable corners [dict merge [dict filter $points key tt_1v? ss_1v? ff_1v?] {
        ff_1v0_85c      {process ff vdd 1.0 temp 85 passive low}
        ss_1v2_m40c     {process ss vdd 1.2 temp -40 passive high}
        ss_1v0_m40c_low {process ss vdd 1.0 temp -40 passive low}
        ss_1v2_85c_high {process ss vdd 1.2 temp 85 passive high}
    }]

    variable columns {kind corner process vdd temp passive vtest_v total_ff switch_ff comparator_ff}
    variable measured {vtest_v total_ff switch_ff comparator_ff}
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
proc lakesizer::sense::deck {process vdd temp dut includes} {
    variable switch
    variable timing
    lakesizer::ngspice::check_corner $vdd $temp
    set head [lakesizer::ngspice::corner_lines $process $vdd $temp [list vtest [expr {$vdd / 4.0}]] $includes]
    set hold [dict get $timing hold]
    set settle [dict get $timing settle]
    set ramp [dict get $timing ramp]
    set start [format %g [expr {$hold + $settle}]]
    set stop [format %g [expr {$start + $ramp}]]
    set width [dict get $switch w]
    set drain [format "ad=%g pd=%g" [expr {0.29 * $width}] [expr {2 * ($width + 0.29)}]]
    set model sky130_fd_pr__nfet_01v8_lvt

    set lines [list "SENSE charge at $process [format %g $vdd] V [format %g $temp] C" {*}$head]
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

# CORNERS

# A corner row is a dict of process section, supply (V), temperature (C) and
# the kit's passive corner. The passive corner changes nothing in the deck,
# because the comparator holds no passive device, but equations reads it
# from the table.
proc lakesizer::sense::check_corners {corners} {
    if {[llength $corners] == 0 || [llength $corners] % 2} {
        error "corners must be a dict of name and corner row, not '$corners'"
    }
    dict for {name row} $corners {
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "corner name '$name' is not made of letters, digits and underscores"
        }
        if {[llength $row] % 2} {
            error "corner $name is '$row', not a dict"
        }
        foreach key {process vdd temp passive} {
            if {![dict exists $row $key]} {
                error "corner $name has no $key"
            }
        }
        set vdd [dict get $row vdd]
        if {![string is double -strict $vdd] || $vdd <= 0} {
            error "corner $name has supply '$vdd', not a positive number"
        }
        if {![string is double -strict [dict get $row temp]]} {
            error "corner $name has temperature '[dict get $row temp]', not a number"
        }
        if {[dict get $row passive] ni $lakesizer::equations::corners} {
            error "corner $name has passive corner '[dict get $row passive]',\
                not one of [join $lakesizer::equations::corners {, }]"
        }
    }
}

# MEASUREMENT

# Runs one deck per corner, up to jobs ngspice processes at a time, and
# returns one row dict a corner in the order of corners
proc lakesizer::sense::run_corners {folder corners dut includes {jobs ""}} {
    check_corners $corners
    set decks [dict create]
    dict for {name row} $corners {
        dict set decks $name [deck [dict get $row process] [dict get $row vdd] [dict get $row temp] \
            $dut $includes]
    }
    set logs [lakesizer::ngspice::batch $folder $decks $jobs]

    set rows {}
    dict for {name row} $corners {
        set found [parse [dict get $logs $name] "SENSE charge log of $name"]
        lappend rows [dict merge [dict create corner $name] $row $found]
    }
    return $rows
}

# Name of the charge point with the process, supply and temperature of a
# corner row
proc lakesizer::sense::point_of {name row} {
    variable points
    dict for {point settings} $points {
        if {[dict get $settings process] eq [dict get $row process]
                && [dict get $settings vdd] == [dict get $row vdd]
                && [dict get $settings temp] == [dict get $row temp]} {
            return $point
        }
    }
    error "corner $name ([dict get $row process], [dict get $row vdd] V, [dict get $row temp] C)\
        is at none of the SENSE charge points"
}

# Rows of the sign-off corners, each a copy of its point's measurement with
# the corner's own name and passive corner
proc lakesizer::sense::signoff_rows {point_rows} {
    variable corners
    variable measured
    set by_point [dict create]
    foreach row $point_rows {
        dict set by_point [dict get $row corner] $row
    }
    set rows {}
    dict for {name settings} $corners {
        set point [point_of $name $settings]
        if {![dict exists $by_point $point]} {
            error "no measurement of point $point for corner $name"
        }
        set row [dict merge [dict create kind signoff corner $name] $settings]
        lappend rows [dict merge $row [dict filter [dict get $by_point $point] key {*}$measured]]
    }
    return $rows
}

# SENSE charge of one cell of a sizes dict at every charge point, followed
# by the rows of the sign-off corners. Each point runs once.
proc lakesizer::sense::measure {sizes cell folder {jobs ""}} {
    variable points
    lakesizer::sizes::check_cell $sizes $cell
    file mkdir $folder
    set path [file normalize [file join $folder $cell.spice]]
    lakesizer::netlist::write $sizes $cell $path sizes
    set point_rows [lmap row [run_corners $folder $points [comparator_dut $cell] [list $path] $jobs] {
        dict merge [dict create kind point] $row
    }]
    return [list {*}$point_rows {*}[signoff_rows $point_rows]]
}

# TABLE

proc lakesizer::sense::write_table {rows path} {
    variable columns
    set lines [list "# generated by lakesizer sense, charge over VTEST taken at SENSE between 0 V and VTEST"]
    lappend lines "# point rows are measured, and signoff rows copy the point of their process, supply and temperature"
    lappend lines [join $columns \t]
    foreach row $rows {
        set fields {}
        foreach key $columns format {%s %s %s %.1f %g %s %.4g %.2f %.2f %.2f} {
            if {![dict exists $row $key]} {
                error "SENSE charge row '$row' has no $key"
            }
            lappend fields [format $format [dict get $row $key]]
        }
        lappend lines [join $fields \t]
    }
    return [lakesizer::files::write_text $path [join $lines \n]\n]
}

proc lakesizer::sense::is_number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {inf|nan} $value]}
}

# Reads a table of write_table back as a dict of point -> row dict and
# signoff -> row dict, each in the order of its list whatever the order of
# the file. Every point and every sign-off corner must be there exactly
# once and agree with its definition, and a sign-off row must carry the
# figures of its point.
proc lakesizer::sense::read_table {path} {
    variable corners
    variable points
    variable columns
    variable measured
    set what "SENSE charge table $path"
    set text [lakesizer::files::read_text $path "SENSE charge table"]
    set lists [dict create point $points signoff $corners]

    set found [dict create point {} signoff {}]
    set lines [dict create]
    foreach item [lakesizer::files::table_rows $text $what $columns] {
        lassign $item number row

        # KIND AND NAME
        set kind [dict get $row kind]
        if {![dict exists $lists $kind]} {
            error "$what line $number: kind '$kind' is not one of [join [dict keys $lists] {, }]"
        }
        set definitions [dict get $lists $kind]
        set name [dict get $row corner]
        if {![dict exists $definitions $name]} {
            error "$what line $number: $kind '$name' is not one of [join [dict keys $definitions] {, }]"
        }
        if {[dict exists $found $kind $name]} {
            error "$what line $number: $kind $name is listed twice"
        }

        # NUMBERS
        foreach column [list vdd temp {*}$measured] {
            if {![is_number [dict get $row $column]]} {
                error "$what line $number: $column '[dict get $row $column]' is not a number"
            }
        }
        if {[dict get $row vtest_v] <= 0} {
            error "$what line $number: VTEST [dict get $row vtest_v] V is not a positive voltage"
        }
        foreach column {total_ff switch_ff comparator_ff} {
            if {[dict get $row $column] < 0} {
                error "$what line $number: $column of $name is [dict get $row $column] fF, a negative charge"
            }
        }

        # AGREEMENT WITH THE DEFINITION
        dict for {key expected} [dict get $definitions $name] {
            set value [dict get $row $key]
            if {[string is double -strict $expected] ? $value != $expected : $value ne $expected} {
                error "$what line $number: $kind $name has $key $value, not $expected"
            }
        }
        dict set found $kind $name $row
        dict set lines $kind $name $number
    }

    set result [dict create]
    dict for {kind definitions} $lists {
        dict set result $kind [dict create]
        foreach name [dict keys $definitions] {
            if {![dict exists $found $kind $name]} {
                error "$what has no row of $kind $name"
            }
            dict set result $kind $name [dict get $found $kind $name]
        }
    }

    # SIGN-OFF ROWS AGAINST THEIR POINTS
    dict for {name row} [dict get $result signoff] {
        set point [point_of $name $row]
        foreach column $measured {
            set value [dict get $row $column]
            set expected [dict get $result point $point $column]
            if {$value != $expected} {
                error "$what line [dict get $lines signoff $name]: signoff $name has $column $value,\
                    not the $expected of point $point"
            }
        }
    }
    return $result
}

# The sign-off corners of a table as a dict of corner -> row dict
proc lakesizer::sense::load_table {path} {
    dict get [read_table $path] signoff
}

# The charge points of a table as a dict of point -> row dict
proc lakesizer::sense::load_points {path} {
    dict get [read_table $path] point
}

# Values of a stored log, for a report made after the runs
proc lakesizer::sense::load_log {path} {
    set text [lakesizer::files::read_text $path "SENSE charge log"]
    return [parse $text "SENSE charge log $path"]
}
