namespace eval lakesizer::state {
    variable states {sense_0v trip}
    variable columns {corner process vdd temp state inp_v tail_v a_v x_v tail_ua cap_a_ff
        tail_vds tail_vdsat tail_sat pair_vds pair_vdsat pair_sat}
    variable bias 1e-6                  ;# A into IBIAS
    variable load 10e-15                ;# F on OUT
    variable gain 1000                  ;# servo gain from OUT to INP
    variable diode 0.01                 ;# relative error allowed on the bias diode's id
    variable two_terminal {cgdo {g d} cgso {g s} cgbo {g b} capbd {b d} capbs {b s}}
}

# DEVICES

# Devices and nets that the report reads, found from the roles and nets of
# the sizes: the tail, the pair device on each input, the bias diode, and
# the mirror node on the drain of the SENSE-side pair device
proc lakesizer::state::parts {sizes cell} {
    set devices [dict get [lakesizer::sizes::check_cell $sizes $cell] devices]
    set tail [lakesizer::split::role_devices $sizes $cell tail]
    if {[llength $tail] != 1} {
        error "$cell has [llength $tail] devices of role tail, not one"
    }
    set found [dict create tail [lindex $tail 0]]
    foreach name [lakesizer::split::role_devices $sizes $cell pair] {
        switch -- [dict get $devices $name g] {
            INP {dict set found sense $name}
            INN {dict set found test $name}
        }
    }
    dict for {name device} $devices {
        if {[dict get $device d] eq "IBIAS" && [dict get $device g] eq "IBIAS"} {
            dict set found diode $name
        }
    }
    foreach {key what} {sense "pair device on INP" test "pair device on INN" diode "diode on IBIAS"} {
        if {![dict exists $found $key]} {
            error "$cell has no $what"
        }
    }
    dict set found tail_net [dict get $devices [dict get $found tail] d]
    dict set found mirror [dict get $devices [dict get $found sense] d]
    dict set found x [dict get $devices [dict get $found test] d]
    return $found
}

# Capacitance terms of one node with every other node held, as a list of
# device and ngspice quantity whose values add up. The .op values cXY are
# the intrinsic dQX/dVY alone, so the cross terms of a diode come out
# negative. The overlap and junction capacitors are reported apart, and each
# counts when exactly one of its ends is on the node. Summed this way node A
# of the comparator agreed with an AC run of its three devices within 0.1 %.
proc lakesizer::state::node_terms {sizes cell node} {
    variable two_terminal
    set terms {}
    dict for {name device} [dict get [lakesizer::sizes::check_cell $sizes $cell] devices] {
        if {[dict get $device b] eq $node} {
            error "bulk of $name in $cell is on node $node, whose capacitance is not summed for a bulk"
        }
        set on [lmap terminal {g d s} {
            if {[dict get $device $terminal] ne $node} continue
            set terminal
        }]
        foreach one $on {
            foreach other $on {
                lappend terms [list $name c$one$other]
            }
        }
        foreach {quantity ends} $two_terminal {
            lassign $ends one other
            if {($one in $on) != ($other in $on)} {
                lappend terms [list $name $quantity]
            }
        }
    }
    if {[llength $terms] == 0} {
        error "no device of $cell has a gate, drain or source on node $node"
    }
    return $terms
}

proc lakesizer::state::vector {sizes cell instance name quantity} {
    set model [dict get $lakesizer::netlist::models [dict get $sizes $cell devices $name model]]
    string tolower "@m.$instance.x$name.m$model\[$quantity\]"
}

# Name and ngspice expression of every value printed for one state
proc lakesizer::state::quantities {sizes cell parts state} {
    set instance x$state
    set found [list ${state}_inp_v "v(inp_$state)"]
    foreach {key net} [list tail_v tail_net a_v mirror x_v x] {
        lappend found ${state}_$key "v($instance.[string tolower [dict get $parts $net]])"
    }
    lappend found ${state}_tail_a [vector $sizes $cell $instance [dict get $parts tail] id]
    lappend found ${state}_diode_a [vector $sizes $cell $instance [dict get $parts diode] id]
    foreach {key device} {tail tail pair test} {
        foreach quantity {vds vdsat} {
            lappend found ${state}_${key}_$quantity \
                [vector $sizes $cell $instance [dict get $parts $device] $quantity]
        }
    }
    foreach term [node_terms $sizes $cell [dict get $parts mirror]] {
        lassign $term name quantity
        lappend found [string tolower ${state}_${name}_$quantity] \
            [vector $sizes $cell $instance $name $quantity]
    }
    return $found
}

# DECK

# Both states sit in one deck as two copies of the cell, each with its own
# bias source. The trip copy is held by the servo of the offset bench.
proc lakesizer::state::deck {sizes cell process vdd temp includes} {
    variable states
    variable bias
    variable load
    variable gain
    set head [lakesizer::ngspice::corner_lines $process $vdd $temp {} $includes]
    set parts [parts $sizes $cell]
    set ports [dict get $sizes $cell ports]

    set lines [list "operating states of $cell at $process [format %g $vdd] V [format %g $temp] C"]
    lappend lines {*}$head

    lappend lines "" "* SUPPLIES"
    lappend lines "vdd VDD 0 {vdd}" "vss VSS 0 0" "vinn INN 0 {vdd/4}" "vmid MID 0 {vdd/2}"

    foreach state $states {
        set nets [dict create VDD VDD VSS VSS INP inp_$state INN INN IBIAS ibias_$state OUT out_$state]
        set connections [lmap port $ports {
            if {![dict exists $nets $port]} {
                error "port $port of $cell is not one of [join [dict keys $nets] {, }]"
            }
            dict get $nets $port
        }]
        lappend lines "" "* [string toupper [string map {_ " "} $state]]"
        if {$state eq "trip"} {
            lappend lines "e$state inp_$state INN out_$state MID -$gain"
        } else {
            lappend lines "v$state inp_$state 0 0"
        }
        lappend lines "ib$state 0 ibias_$state [format %g $bias]"
        lappend lines "x$state [join $connections] $cell"
        lappend lines "c$state out_$state 0 [format %g $load]"
    }

    lappend lines "" ".control" "op" "let vtest_v = v(INN)" "print vtest_v"
    foreach state $states {
        foreach {name expression} [quantities $sizes $cell $parts $state] {
            lappend lines "let $name = $expression" "print $name"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# LOG

# One row dict a state, in the order of states. A value that is printed but
# is no number is named as garbled rather than as missing.
proc lakesizer::state::parse {text sizes cell what} {
    variable states
    variable bias
    variable diode
    set parts [parts $sizes $cell]
    set values [lakesizer::ngspice::values $text]
    set names {vtest_v}
    foreach state $states {
        lappend names {*}[dict keys [quantities $sizes $cell $parts $state]]
    }
    foreach name $names {
        if {[dict exists $values $name]} {
            continue
        }
        if {[regexp -line -nocase "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $text -> garbled]} {
            error "$what gives $name as '$garbled', not a number"
        }
        error "$what has no value $name"
    }

    set vtest [dict get $values vtest_v]
    set rows {}
    foreach state $states {
        set get [dict create]
        foreach name [dict keys [quantities $sizes $cell $parts $state]] {
            dict set get [string range $name [string length ${state}_] end] [dict get $values $name]
        }

        # The bias diode has more than one unit and carries the whole bias,
        # so its id shows whether ngspice counts m in a device's current
        set current [dict get $get diode_a]
        if {abs($current - $bias) > $diode * $bias} {
            error [format "%s: bias diode %s reads %.4f uA of the %g uA bias at %s, so ngspice's id\
                is not the current of all units" $what [dict get $parts diode] [expr {1e6 * $current}] \
                [expr {1e6 * $bias}] $state]
        }
        if {$state eq "trip"} {
            set offset [expr {[dict get $get inp_v] - $vtest}]
            if {abs($offset) > $lakesizer::split::span} {
                error [format "%s: the trip copy settles %.1f mV from VTEST, so the comparator\
                    did not trip within %g mV" $what [expr {1000 * $offset}] \
                    [expr {1000 * $lakesizer::split::span}]]
            }
        }

        # row of the state
        set capacitance 0.0
        foreach term [node_terms $sizes $cell [dict get $parts mirror]] {
            set capacitance [expr {$capacitance + [dict get $get [string tolower [join $term _]]]}]
        }
        set row [dict create state $state cap_a_ff [expr {1e15 * $capacitance}] \
            tail_ua [expr {1e6 * [dict get $get tail_a]}]]
        foreach key {inp_v tail_v a_v x_v tail_vds tail_vdsat pair_vds pair_vdsat} {
            dict set row $key [dict get $get $key]
        }
        foreach device {tail pair} {
            dict set row ${device}_sat [saturated [dict get $get ${device}_vds] [dict get $get ${device}_vdsat]]
        }
        lappend rows $row
    }
    return $rows
}

proc lakesizer::state::saturated {vds vdsat} {
    expr {abs($vds) >= abs($vdsat)}
}

# MEASUREMENT

# One ngspice process a corner of lakesizer::sense::corners, side by side
# through lakesizer::ngspice::batch. Returns one row dict a corner and state.
proc lakesizer::state::measure {sizes cell folder {selection ""} {jobs ""}} {
    if {$selection eq ""} {
        set selection $lakesizer::sense::corners
    }
    lakesizer::sense::check_corners $selection
    parts $sizes $cell
    file mkdir $folder
    set path [file normalize [file join $folder $cell.spice]]
    lakesizer::netlist::write $sizes $cell $path sizes

    set decks [dict create]
    dict for {name row} $selection {
        dict set decks $name [deck $sizes $cell [dict get $row process] [dict get $row vdd] \
            [dict get $row temp] [list $path]]
    }
    set logs [lakesizer::ngspice::batch $folder $decks $jobs]

    set rows {}
    dict for {name row} $selection {
        set corner [dict create corner $name process [dict get $row process] vdd [dict get $row vdd] \
            temp [dict get $row temp]]
        foreach found [parse [dict get $logs $name] $sizes $cell "operating state log of $name"] {
            lappend rows [dict merge $corner $found]
        }
    }
    return $rows
}

# TABLE

proc lakesizer::state::write_table {rows sizes cell source path} {
    variable columns
    set parts [parts $sizes $cell]
    set nodes [join [lsort -unique [lmap term [node_terms $sizes $cell [dict get $parts mirror]] {
        lindex $term 0
    }]] ", "]
    set lines [list "# generated by lakesizer state from $source, schematic .op at each corner"]
    lappend lines "# state sense_0v has INP at 0 V, trip holds INP at the trip point by a servo from OUT,\
        INN is at VDD/4 in both"
    lappend lines "# tail_* is [dict get $parts tail] with its drain on [dict get $parts tail_net],\
        pair_* is [dict get $parts test] with its gate on INN, and node A is net [dict get $parts mirror],\
        the drain of [dict get $parts sense]"
    lappend lines "# tail_ua is ngspice's id of [dict get $parts tail], which includes its m"
    lappend lines "# cap_a_ff is node A with every other node held, summed from the .op charge derivatives,\
        overlap and junction capacitances of $nodes"
    lappend lines "# a device is saturated (sat yes) when |vds| is at least |vdsat|"
    lappend lines [join $columns \t]
    foreach row $rows {
        set fields {}
        foreach key $columns format {%s %s %.1f %g %s %.4f %.4f %.4f %.4f %.4f %.1f %.4f %.4f %s %.4f %.4f %s} {
            if {![dict exists $row $key]} {
                error "operating state row '$row' has no $key"
            }
            set value [dict get $row $key]
            if {$key in {tail_sat pair_sat}} {
                set value [expr {$value ? "yes" : "no"}]
            }
            lappend fields [format $format $value]
        }
        lappend lines [join $fields \t]
    }
    return [lakesizer::files::write_text $path [join $lines \n]\n]
}
