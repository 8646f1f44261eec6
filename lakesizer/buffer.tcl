namespace eval lakesizer::buffer {
    variable pending_prefix lakesizer:buffer:   ;# rows of signoff/pending that list misses
    variable input RAMP_IN
    variable output RAMP
    variable crossing 0.52              ;# RAMP_IN over VDD at the compared operating point
    variable levels {l10 0.1 l52 0.52 l90 0.9}
    variable gated l52                  ;# the only level whose headroom gates
    variable bias 1e-6                  ;# A into IBIAS
    variable diode {name MNB1 model nfet_01v8_lvt w 8 l 1 units 2 d IBIAS g IBIAS s VSS b VSS}
    variable figures {id vgs vth vov node}
    variable units {id uA vgs V vth V vov V node V margin V slew V/us fall ns}
    variable quantities {id vgs vth vds vdsat}
    variable columns {corner ramp_in figure item predicted measured unit tolerance ok}
    variable fall_corners {ss_1v0 ss_1v2_m40c}
    variable fall_tolerance {ratio 1.5}
    variable load {units 8 w 5.44 l 5.44 resistor 10e3}
    variable timing {hold 100e-9 fall 100e-9 run 3e-6 step 1e-9 slope {0.7 0.3} drift_window 500e-9}
    variable band 1e-3                  ;# V above the low level that ends the fall
    variable drift 0.25e-3              ;# V that RAMP may still move in the drift window
    variable tolerance 1e-6             ;# V, largest node change of the last pass
    variable passes 60
}

# DEVICES

# Devices of the cell with their current in A from the spec's ratio, and
# the steps of the node solve as {net terminal device}. A step on g sets the
# gate net from the source, one on s sets the source net from the gate.
proc lakesizer::buffer::parts {spec sizes cell where} {
    variable input
    variable output
    variable diode
    variable bias
    if {![dict exists $spec cells $cell]} {
        error "$where has no cell $cell"
    }
    set entry [dict get $spec cells $cell]
    if {![dict exists $entry ibias]} {
        error "$where: cell $cell has no ibias"
    }
    set devices [dict get [lakesizer::sizes::check_cell $sizes $cell] devices]
    set ports [dict get $sizes $cell ports]
    foreach port [list VDD VSS IBIAS $input $output] {
        if {$port ni $ports} {
            error "$cell has no port $port"
        }
    }

    set found [dict create]
    dict for {name device} $devices {
        if {![dict exists $device role]} {
            error "sizes give device $name of $cell no role"
        }
        set role [dict get $device role]
        if {![dict exists $entry roles $role units $name]} {
            error "$where: device $name of the sizes is not in role $role of cell $cell"
        }
        set settings [dict get $entry roles $role]
        if {![dict exists $settings ratio] && ![dict exists $settings current]} {
            error "$where: role $role of cell $cell has no ratio or current"
        }
        set unit [lakesizer::size::unit_current $entry $role]
        dict set device name $name
        dict set device current [expr {$unit * [dict get $settings units $name] * 1e-6}]
        dict set found $name $device
    }

    # SOLVE STEPS
    set steps [list [list IBIAS g [dict merge $diode [list current $bias]]]]
    dict for {name device} $found {
        if {[dict get $device d] eq [dict get $device g]} {
            lappend steps [list [dict get $device g] g $device]
        }
    }
    set driver [single $found driver "" {}]
    lappend steps [list [dict get $driver g] g $driver]
    set pair [single $found pair "with its gate on $input" [list g $input]]
    lappend steps [list [dict get $pair s] s $pair]
    foreach name [role_names $found cascode_p] {
        set device [dict get $found $name]
        lappend steps [list [dict get $device s] s $device]
    }

    # Every net must be set by one step or held by the bench
    set reached [list VDD VSS $input $output]
    foreach step $steps {
        set net [lindex $step 0]
        if {$net in $reached} {
            error "net $net of $cell is set twice in the buffer solve"
        }
        lappend reached $net
    }
    dict for {name device} $found {
        foreach {terminal label} {d drain g gate s source b bulk} {
            if {[dict get $device $terminal] ni $reached} {
                error "$name has its $label on net [dict get $device $terminal], which the buffer solve does not reach"
            }
        }
    }
    return [dict create devices $found steps $steps]
}

proc lakesizer::buffer::role_names {devices role} {
    set names [dict keys [dict filter $devices script {name device} {
        expr {[dict get $device role] eq $role}
    }]]
    if {[llength $names] == 0} {
        error "sizes have no device of role $role, which the buffer solve needs"
    }
    return $names
}

# The one device of a role whose terminals are on the nets given
proc lakesizer::buffer::single {devices role what nets} {
    set matches {}
    foreach name [role_names $devices $role] {
        set device [dict get $devices $name]
        set match 1
        dict for {terminal net} $nets {
            if {[dict get $device $terminal] ne $net} {
                set match 0
            }
        }
        if {$match} {
            lappend matches $device
        }
    }
    if {[llength $matches] != 1} {
        error "sizes hold [llength $matches] devices of role [string trim "$role $what"], expected one"
    }
    return [lindex $matches 0]
}

# The capacitor on the output, as {name value}, value in F
proc lakesizer::buffer::compensation {spec cell where} {
    variable output
    set found {}
    if {[dict exists $spec cells $cell capacitors]} {
        dict for {name capacitor} [dict get $spec cells $cell capacitors] {
            if {$output in [list [dict get $capacitor top] [dict get $capacitor bottom]]} {
                lappend found $name [dict get $capacitor value]
            }
        }
    }
    if {[llength $found] != 2} {
        error "$where: cell $cell has [expr {[llength $found] / 2}] capacitors on $output, expected one"
    }
    return $found
}

# TABLE LOOKUPS

# {vgs vsb vds} in kit signs from node voltages, vsb taken as VS - VB
proc lakesizer::buffer::bias {device volts} {
    foreach terminal {d g s b} {
        set net [dict get $device $terminal]
        if {![dict exists $volts $net]} {
            error "[dict get $device name] is on net $net, which has no voltage yet"
        }
        set $terminal [dict get $volts $net]
    }
    list [expr {$g - $s}] [expr {$s - $b}] [expr {$d - $s}]
}

# A VSB past the last curve of the table by up to half a grid step is taken
# on the straight line through the last two curves. The native pair's
# source sits above 0.6 V at ff 1.2 V, where the tables stop.
proc lakesizer::buffer::lookup {table device vsb vds xname xvalue yname} {
    set model [dict get $device model]
    set length [dict get $device l]
    set vds [lakesizer::headroom::grid_vds $table $device $vds]
    set grid [lakesizer::tables::grid_values $table $model 2 [list 1 [lakesizer::tables::rounded $length]]]
    if {[llength $grid] < 2 || ($vsb >= [lindex $grid 0] && $vsb <= [lindex $grid end])} {
        return [lakesizer::tables::lookup $table $model $length $vsb $vds $xname $xvalue $yname]
    }
    if {$vsb > [lindex $grid end]} {
        lassign [lrange $grid end-1 end] inner edge
    } else {
        lassign [lrange $grid 0 1] edge inner
    }
    if {abs($vsb - $edge) > abs($edge - $inner) / 2.0} {
        error "vsb $vsb of [dict get $device name] is more than half a step outside the table grid\
            [join $grid {, }] for $model l $length in [dict get $table path]"
    }
    set at_edge [lakesizer::tables::lookup $table $model $length $edge $vds $xname $xvalue $yname]
    set at_inner [lakesizer::tables::lookup $table $model $length $inner $vds $xname $xvalue $yname]
    expr {$at_edge + ($at_edge - $at_inner) * ($vsb - $edge) / ($edge - $inner)}
}

# VGS in kit signs at which a device carries its own current
proc lakesizer::buffer::gate_source {table device vsb vds} {
    set density [expr {[dict get $device current] / ([dict get $device w] * [dict get $device units])}]
    lookup $table $device $vsb $vds id_w $density vgs
}

proc lakesizer::buffer::column {table device vgs vsb vds name} {
    lookup $table $device $vsb $vds vgs $vgs $name
}

# NODE SOLVE

# Node voltages with RAMP_IN and RAMP at the crossing level. The passes
# repeat until no node moves, since a body or drain on a solved node moves
# the VGS that set it.
proc lakesizer::buffer::solve {table part vdd} {
    variable input
    variable output
    variable crossing
    variable passes
    variable tolerance
    set level [expr {$crossing * $vdd}]
    set volts [dict create VDD $vdd VSS 0.0 $input $level $output $level]
    foreach step [dict get $part steps] {
        dict set volts [lindex $step 0] [expr {$vdd / 2.0}]
    }
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set change 0.0
        foreach step [dict get $part steps] {
            lassign $step net terminal device
            lassign [bias $device $volts] vgs vsb vds
            set gate [gate_source $table $device $vsb $vds]
            if {$terminal eq "g"} {
                set value [expr {[dict get $volts [dict get $device s]] + $gate}]
            } else {
                set value [expr {[dict get $volts [dict get $device g]] - $gate}]
            }
            set change [expr {max($change, abs($value - [dict get $volts $net]))}]
            dict set volts $net $value
        }
        if {$change < $tolerance} {
            return $volts
        }
    }
    error [format "node voltages did not settle in %d passes (last change %.3g V)" $passes $change]
}

proc lakesizer::buffer::solved_nets {part} {
    variable output
    list {*}[lmap step [dict get $part steps] {lindex $step 0}] $output
}

# Figures of one corner as figure -> item -> value, in uA and V. VGS is the
# table's at the device's own current with its VSB and VDS from the node
# solve, so a mirror copy gets its own VGS rather than its reference's.
proc lakesizer::buffer::predict_corner {table part vdd} {
    set volts [solve $table $part $vdd]
    set found [dict create]
    dict for {name device} [dict get $part devices] {
        lassign [bias $device $volts] node_vgs vsb vds
        set vgs [gate_source $table $device $vsb $vds]
        set vth [column $table $device $vgs $vsb $vds vth]
        dict set found id $name [expr {1e6 * [dict get $device current]}]
        dict set found vgs $name $vgs
        dict set found vth $name $vth
        dict set found vov $name [expr {$vgs - $vth}]
    }
    foreach net [solved_nets $part] {
        dict set found node $net [dict get $volts $net]
    }
    return $found
}

# Slew in V/us and fall in ns. After the slew the loop settles as one
# pole, CC over the gm of the RAMP_IN-side pair device, from the error at
# which that pole's slope equals the slew (tail current over gm) down to the
# band. The slow creep to the low level once the tail starves near 0 V is
# left out, so this figure is short of the measured fall.
proc lakesizer::buffer::predict_fall {table part capacitance vdd} {
    variable band
    variable input
    set tail [dict get [single [dict get $part devices] tail "" {}] current]
    set pair [single [dict get $part devices] pair "with its gate on $input" [list g $input]]
    set volts [solve $table $part $vdd]
    lassign [bias $pair $volts] node_vgs vsb vds
    set vgs [gate_source $table $pair $vsb $vds]
    set gm [expr {[column $table $pair $vgs $vsb $vds gm_id] * [dict get $pair current]}]

    set slew [expr {$tail / $capacitance}]
    set pole [expr {$capacitance / $gm}]
    set entry [expr {$tail / $gm}]
    if {$entry > $band} {
        set fall [expr {($vdd - $entry) / $slew + $pole * log($entry / $band)}]
    } else {
        set fall [expr {$vdd / $slew}]
    }
    dict create slew [expr {$slew * 1e-6}] fall [expr {$fall * 1e9}] pole_ns [expr {$pole * 1e9}] \
        entry_mv [expr {$entry * 1e3}]
}

# Table of every sign-off corner, each file loaded once before any solve
proc lakesizer::buffer::corner_tables {folder} {
    lakesizer::predict::corner_tables $folder [dict keys $lakesizer::sense::corners]
}

# Predicted figures of every corner as corner -> figure -> item -> value,
# with slew and fall of the cell at the fall corners
proc lakesizer::buffer::predict {spec sizes cell folder where} {
    variable fall_corners
    set part [parts $spec $sizes $cell $where]
    lassign [compensation $spec $cell $where] name capacitance
    set tables [corner_tables $folder]
    set found [dict create]
    dict for {corner settings} $lakesizer::sense::corners {
        set table [dict get $tables $corner]
        set vdd [dict get $settings vdd]
        if {[catch {predict_corner $table $part $vdd} figures]} {
            error "operating point at $corner: $figures"
        }
        if {$corner in $fall_corners} {
            if {[catch {predict_fall $table $part $capacitance $vdd} fall]} {
                error "fall at $corner: $fall"
            }
            dict set figures slew $cell [dict get $fall slew]
            dict set figures fall $cell [dict get $fall fall]
        }
        dict set found $corner $figures
    }
    return $found
}

# DECKS

proc lakesizer::buffer::diode_line {} {
    variable diode
    format "x%s %s %s %s %s %s w=%s l=%s mult=%d m=%d" [string tolower [dict get $diode name]] \
        [dict get $diode d] [dict get $diode g] [dict get $diode s] [dict get $diode b] \
        [dict get $lakesizer::netlist::models [dict get $diode model]] [dict get $diode w] \
        [dict get $diode l] [dict get $diode units] [dict get $diode units]
}

proc lakesizer::buffer::instance {sizes cell name input output} {
    set nets [dict create VDD VDD VSS VSS IBIAS IBIAS $lakesizer::buffer::input $input \
        $lakesizer::buffer::output $output]
    set connections [lmap port [dict get $sizes $cell ports] {
        if {![dict exists $nets $port]} {
            error "port $port of $cell is not one of [join [dict keys $nets] {, }]"
        }
        dict get $nets $port
    }]
    return "$name [join $connections] $cell"
}

proc lakesizer::buffer::vector {sizes cell instance name quantity} {
    set model [dict get $lakesizer::netlist::models [dict get $sizes $cell devices $name model]]
    string tolower "@m.$instance.x$name.m$model\[$quantity\]"
}

# Name and ngspice expression of every value printed for one level
proc lakesizer::buffer::op_quantities {sizes cell nets level} {
    variable quantities
    variable input
    variable output
    set outside [dict create VDD VDD VSS VSS IBIAS IBIAS $input ramp_in_$level $output ramp_$level]
    set found {}
    dict for {name device} [dict get $sizes $cell devices] {
        foreach quantity $quantities {
            lappend found [string tolower ${level}_${name}_$quantity] \
                [vector $sizes $cell x$level $name $quantity]
        }
    }
    foreach net $nets {
        set probe [expr {[dict exists $outside $net] ? [dict get $outside $net] : "x$level.$net"}]
        lappend found [string tolower ${level}_node_$net] "v([string tolower $probe])"
    }
    return $found
}

# One copy of the cell a level, each with RAMP_IN on its own source and the
# loop closed inside the cell. The copies share the bias diode, which the
# mirrors load with gates alone.
proc lakesizer::buffer::op_deck {sizes cell nets process vdd temp includes} {
    variable levels
    set lines [list "operating points of $cell at $process [format %g $vdd] V [format %g $temp] C"]
    lappend lines {*}[lakesizer::ngspice::corner_lines $process $vdd $temp {} $includes]
    lappend lines "" "* SUPPLIES AND BIAS"
    lappend lines "vdd VDD 0 {vdd}" "vss VSS 0 0" "ibias 0 IBIAS [format %g $lakesizer::buffer::bias]" \
        [diode_line]
    dict for {level ratio} $levels {
        lappend lines "" "* RAMP_IN AT $ratio VDD"
        lappend lines "v$level ramp_in_$level 0 {$ratio*vdd}"
        lappend lines [instance $sizes $cell x$level ramp_in_$level ramp_$level]
    }
    lappend lines "" ".control" "op"
    dict for {level ratio} $levels {
        foreach {name expression} [op_quantities $sizes $cell $nets $level] {
            lappend lines "let $name = $expression" "print $name"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# RAMP_IN falls from VDD to 0 V after a hold, with C1 of the capacitor pair
# from RAMP to SENSE and SENSE held at 0 V through the reset resistance
proc lakesizer::buffer::fall_deck {sizes cell process vdd temp includes} {
    variable load
    variable timing
    variable band
    dict with timing {}
    set start [format %g $hold]
    set end [format %g [expr {$hold + $fall}]]
    set stop [format %g [expr {$hold + $run}]]
    lassign $slope upper lower
    set lines [list "fall of $cell at $process [format %g $vdd] V [format %g $temp] C,\
        RAMP_IN stepped from VDD to 0 V"]
    lappend lines {*}[lakesizer::ngspice::corner_lines $process $vdd $temp {} $includes]
    lappend lines "" "* SUPPLIES AND BIAS"
    lappend lines "vdd VDD 0 {vdd}" "vss VSS 0 0" "ibias 0 IBIAS [format %g $lakesizer::buffer::bias]" \
        [diode_line]
    lappend lines "" "* STEP AND LOAD"
    lappend lines "vstep ramp_in 0 pwl(0 {vdd} $start {vdd} $end 0)"
    lappend lines [instance $sizes $cell xdut ramp_in ramp]
    for {set unit 1} {$unit <= [dict get $load units]} {incr unit} {
        lappend lines "xload$unit sense ramp sky130_fd_pr__cap_mim_m3_1 w=[dict get $load w] l=[dict get $load l]"
    }
    lappend lines "rsense sense 0 [format %g [dict get $load resistor]]"

    lappend lines "" ".control" "tran [format %g $step] $stop 0 [format %g $step]"
    lappend lines "meas tran fall_low find v(ramp) at=$stop"
    lappend lines "meas tran fall_before find v(ramp) at=[format %g [expr {$hold + $run - $drift_window}]]"
    lappend lines "let fall_above = v(ramp) - fall_low - [format %g $band]"
    lappend lines "meas tran fall_settled when fall_above=0 cross=last"
    lappend lines "meas tran fall_upper when v(ramp)=[format %g [expr {$upper * $vdd}]] fall=1"
    lappend lines "meas tran fall_lower when v(ramp)=[format %g [expr {$lower * $vdd}]] fall=1"
    lappend lines "let fall_ns = (fall_settled - $start) * 1e9"
    lappend lines "let slew_v_us = [format %g [expr {($upper - $lower) * $vdd}]] / (fall_lower - fall_upper) * 1e-6"
    lappend lines "let fall_drift = fall_before - fall_low"
    lappend lines "print fall_ns slew_v_us fall_low fall_drift"
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# LOGS

# Values of a log by name. A value that is printed but is no number is
# named as garbled rather than as missing.
proc lakesizer::buffer::read_values {text names what} {
    set values [lakesizer::ngspice::values $text]
    set found [dict create]
    foreach name $names {
        if {[dict exists $values $name] && [lakesizer::sense::is_number [dict get $values $name]]} {
            dict set found $name [dict get $values $name]
            continue
        }
        if {[regexp -line -nocase "^\\s*[string map {. \\.} $name]\\s*=\\s*(.*?)\\s*\$" $text -> garbled]} {
            error "$what gives $name as '$garbled', not a number"
        }
        error "$what has no value $name"
    }
    return $found
}

# Figures of an .op log as level -> figure -> item -> value, in uA and V
# with the kit's signs. ngspice prints a pMOS vgs, vds, vth and vdsat as
# magnitudes, and the id of a device written with m holds all its units.
proc lakesizer::buffer::parse_op {text sizes cell nets what} {
    variable levels
    variable quantities
    set names {}
    dict for {level ratio} $levels {
        lappend names {*}[dict keys [op_quantities $sizes $cell $nets $level]]
    }
    set values [read_values $text $names $what]

    set found [dict create]
    dict for {level ratio} $levels {
        dict for {name device} [dict get $sizes $cell devices] {
            set sign [lakesizer::tables::polarity [dict get $device model]]
            set get [dict create]
            foreach quantity $quantities {
                dict set get $quantity [dict get $values [string tolower ${level}_${name}_$quantity]]
            }
            set vgs [expr {$sign * [dict get $get vgs]}]
            set vth [expr {$sign * [dict get $get vth]}]
            dict set found $level id $name [expr {1e6 * abs([dict get $get id])}]
            dict set found $level vgs $name $vgs
            dict set found $level vth $name $vth
            dict set found $level vov $name [expr {$vgs - $vth}]
            dict set found $level margin $name [expr {abs([dict get $get vds]) - abs([dict get $get vdsat])}]
        }
        foreach net $nets {
            dict set found $level node $net [dict get $values [string tolower ${level}_node_$net]]
        }
    }
    return $found
}

# Slew in V/us and fall in ns of a transient log
proc lakesizer::buffer::parse_fall {text what} {
    variable drift
    variable timing
    set values [read_values $text {fall_ns slew_v_us fall_low fall_drift} $what]
    if {abs([dict get $values fall_drift]) > $drift} {
        error [format "%s: RAMP still moves %.3f mV in the last %g ns, so its low level is not reached" \
            $what [expr {1e3 * [dict get $values fall_drift]}] [expr {1e9 * [dict get $timing drift_window]}]]
    }
    foreach name {fall_ns slew_v_us} {
        if {[dict get $values $name] <= 0} {
            error "$what gives $name [dict get $values $name], not a positive figure"
        }
    }
    dict create slew [dict get $values slew_v_us] fall [dict get $values fall_ns] \
        low_mv [expr {1e3 * [dict get $values fall_low]}]
}

# MEASUREMENT

# One .op deck a corner and one transient deck a fall corner, all side by
# side through lakesizer::ngspice::batch. Returns corner -> level -> figure
# -> item -> value, with the transient's figures under level step.
proc lakesizer::buffer::measure {sizes cell nets folder {jobs ""} {selection ""}} {
    variable fall_corners
    if {$selection eq ""} {
        set selection $lakesizer::sense::corners
    }
    lakesizer::sense::check_corners $selection
    lakesizer::sizes::check_cell $sizes $cell
    file mkdir $folder
    set path [file normalize [file join $folder $cell.spice]]
    lakesizer::netlist::write $sizes $cell $path sizes

    set decks [dict create]
    dict for {corner row} $selection {
        dict set decks $corner [op_deck $sizes $cell $nets [dict get $row process] [dict get $row vdd] \
            [dict get $row temp] [list $path]]
        if {$corner in $fall_corners} {
            dict set decks fall_$corner [fall_deck $sizes $cell [dict get $row process] [dict get $row vdd] \
                [dict get $row temp] [list $path]]
        }
    }
    set logs [lakesizer::ngspice::batch $folder $decks $jobs]

    set found [dict create]
    dict for {corner row} $selection {
        set log [file join $folder $corner $corner.log]
        dict set found $corner [parse_op [dict get $logs $corner] $sizes $cell $nets "operating point log $log"]
        if {$corner in $fall_corners} {
            set log [file join $folder fall_$corner fall_$corner.log]
            set fall [parse_fall [dict get $logs fall_$corner] "fall log $log"]
            dict set found $corner step slew $cell [dict get $fall slew]
            dict set found $corner step fall $cell [dict get $fall fall]
        }
    }
    return $found
}

# JUDGEMENT

# Tolerance of every compared figure from the spec, as {ratio R} or {abs A}
proc lakesizer::buffer::tolerances {spec where} {
    variable figures
    variable fall_tolerance
    set found [dict create]
    foreach figure $figures {
        if {![dict exists $spec tolerances $figure]} {
            error "$where has no tolerance for figure $figure"
        }
        dict set found $figure [lakesizer::compare::tolerance [dict get $spec tolerances $figure] \
            "$where, tolerance of $figure"]
    }
    foreach figure {slew fall} {
        dict set found $figure $fall_tolerance
    }
    return $found
}

# Rows of the comparison at one corner, level and figure kind. predicted
# and measured are item -> value. An item without a measurement is a miss.
proc lakesizer::buffer::compare {corner level figure predicted measured tolerance} {
    variable units
    set rows {}
    dict for {item value} $predicted {
        set row [dict create corner $corner ramp_in $level figure $figure item $item predicted $value \
            unit [dict get $units $figure] tolerance [join $tolerance]]
        if {![dict exists $measured $item] || ![lakesizer::sense::is_number [dict get $measured $item]]} {
            lappend rows [dict merge $row {measured - ok no}]
            continue
        }
        set value [dict get $measured $item]
        set judged [lakesizer::compare::judge [dict get $row predicted] $value $tolerance]
        lappend rows [dict merge $row [dict create measured $value ok \
            [expr {[dict get $judged pass] ? "yes" : "no"}]]]
    }
    return $rows
}

# Headroom rows of one corner and level, gating when gate is set
proc lakesizer::buffer::headroom {corner level margins gate} {
    variable units
    set rows {}
    dict for {item margin} $margins {
        set ok [expr {!$gate ? "-" : $margin >= 0 ? "yes" : "no"}]
        lappend rows [dict create corner $corner ramp_in $level figure margin item $item predicted - \
            measured $margin unit [dict get $units margin] tolerance [expr {$gate ? "min 0" : "-"}] ok $ok]
    }
    return $rows
}

# Every row of the table, in the order of the corners
proc lakesizer::buffer::rows {predicted measured tolerances} {
    variable figures
    variable levels
    variable gated
    set rows {}
    dict for {corner expected} $predicted {
        set ratio [dict get $levels $gated]
        foreach figure $figures {
            lappend rows {*}[compare $corner $ratio $figure [dict get $expected $figure] \
                [dict get $measured $corner $gated $figure] [dict get $tolerances $figure]]
        }
        dict for {level ratio} $levels {
            lappend rows {*}[headroom $corner $ratio [dict get $measured $corner $level margin] \
                [expr {$level eq $gated}]]
        }
        foreach figure {slew fall} {
            if {![dict exists $expected $figure]} {
                continue
            }
            set found {}
            if {[dict exists $measured $corner step $figure]} {
                set found [dict get $measured $corner step $figure]
            }
            lappend rows {*}[compare $corner step $figure [dict get $expected $figure] $found \
                [dict get $tolerances $figure]]
        }
    }
    return $rows
}

proc lakesizer::buffer::misses {rows} {
    lmap row $rows {
        if {[dict get $row ok] ne "no"} continue
        set row
    }
}

# REPORT

proc lakesizer::buffer::value_text {value unit} {
    if {![lakesizer::sense::is_number $value]} {
        return $value
    }
    format [dict get {uA %.4f V %.4f V/us %.3f ns %.1f} $unit] $value
}

proc lakesizer::buffer::miss_text {row} {
    set unit [dict get $row unit]
    format "%s %s %s at %s VDD: predicted %s, measured %s %s, tolerance %s" [dict get $row corner] \
        [dict get $row figure] [dict get $row item] [dict get $row ramp_in] \
        [value_text [dict get $row predicted] $unit] [value_text [dict get $row measured] $unit] $unit \
        [dict get $row tolerance]
}

proc lakesizer::buffer::table_text {rows source} {
    variable columns
    variable levels
    variable gated
    variable timing
    variable load
    set lines [list "# generated by lakesizer buffer from $source"]
    lappend lines "# predicted from the tables of each corner's process and temperature with RAMP_IN and RAMP\
        at [dict get $levels $gated] VDD, every current from its role's ratio times ibias"
    lappend lines "# measured by ngspice .op on the schematic with the bias diode MNB1 (8/1 um, 2 units) fed\
        with 1 uA on IBIAS and RAMP_IN held by a source, the loop closed in the cell"
    lappend lines "# ramp_in is RAMP_IN over VDD at the .op, vgs vth and vov carry the kit's signs, and id is a magnitude"
    lappend lines "# margin is |vds| less ngspice's vdsat of the device and gates at [dict get $levels $gated] VDD only"
    lappend lines "# step rows come from RAMP_IN falling from VDD to 0 V in [format %g [expr {1e9 * [dict get $timing fall]}]] ns\
        into [dict get $load units] units of [dict get $load w] um cap_mim_m3_1 to SENSE, which\
        [format %g [expr {[dict get $load resistor] / 1e3}]] kohm hold at 0 V, passives at their nominal corner"
    lappend lines "# slew is taken from [lindex [dict get $timing slope] 0] to [lindex [dict get $timing slope] 1] VDD,\
        fall from the start of the step until RAMP stays within 1 mV of its level at the end of the run"
    lappend lines [join $columns \t]
    foreach row $rows {
        set unit [dict get $row unit]
        lappend lines [join [lmap column $columns {
            set value [dict get $row $column]
            if {$column in {predicted measured}} {
                set value [value_text $value $unit]
            }
            set value
        }] \t]
    }
    return [join $lines \n]\n
}

# How far a row lies from its prediction: the factor either way for a
# ratio, the size of the difference for abs
proc lakesizer::buffer::distance {row} {
    if {![lakesizer::sense::is_number [dict get $row measured]]} {
        return Inf
    }
    set predicted [dict get $row predicted]
    set measured [dict get $row measured]
    if {[string match ratio* [dict get $row tolerance]]} {
        set ratio [expr {$measured / double($predicted)}]
        return [expr {$ratio <= 0 ? Inf : max($ratio, 1.0 / $ratio)}]
    }
    expr {abs($measured - $predicted)}
}

proc lakesizer::buffer::distance_text {row} {
    if {![lakesizer::sense::is_number [dict get $row measured]]} {
        return "none"
    }
    set predicted [dict get $row predicted]
    set measured [dict get $row measured]
    if {[string match ratio* [dict get $row tolerance]]} {
        return [format "x%.3f" [expr {$measured / double($predicted)}]]
    }
    format "%+.1f mV" [expr {1e3 * ($measured - $predicted)}]
}

# Lines to print: the worst row of every figure at each corner, the margin
# of every device at each level, and the slew and fall
proc lakesizer::buffer::summary {rows} {
    variable figures
    variable levels
    variable gated
    set crossing [dict get $levels $gated]
    set lines [list "operating point at RAMP_IN = $crossing VDD, worst item of each figure\
        (measured over predicted, or measured less predicted)"]
    set worst [dict create]
    set margins [dict create]
    set devices {}
    set falls {}
    foreach row $rows {
        set corner [dict get $row corner]
        set figure [dict get $row figure]
        if {$figure in $figures} {
            if {![dict exists $worst $corner $figure]
                    || [distance $row] > [distance [dict get $worst $corner $figure]]} {
                dict set worst $corner $figure $row
            }
        } elseif {$figure eq "margin"} {
            dict set margins $corner [dict get $row ramp_in] [dict get $row item] [dict get $row measured]
            if {[dict get $row item] ni $devices} {
                lappend devices [dict get $row item]
            }
        } else {
            lappend falls $row
        }
    }
    dict for {corner found} $worst {
        set line [format "  %-16s" $corner]
        foreach figure $figures {
            set row [dict get $found $figure]
            append line [format "  %-4s %-10s %-5s %-3s" $figure [distance_text $row] [dict get $row item] \
                [dict get $row ok]]
        }
        lappend lines [string trimright $line]
    }

    lappend lines "" "saturation margin |vds| - vdsat in mV, gating at $crossing VDD only"
    lappend lines [format "  %-16s %-5s %s" corner level [join [lmap name $devices {format %6s $name}] ""]]
    dict for {corner by_level} $margins {
        dict for {level found} $by_level {
            lappend lines [format "  %-16s %-5s %s" $corner $level [join [lmap name $devices {
                format %6.0f [expr {1e3 * [dict get $found $name]}]
            }] ""]]
        }
    }

    lappend lines "" "fall with RAMP_IN stepped from VDD to 0 V"
    foreach row $falls {
        set unit [dict get $row unit]
        lappend lines [format "  %-16s %-5s predicted %9s %-4s measured %9s %-4s %-8s %s" [dict get $row corner] \
            [dict get $row figure] [value_text [dict get $row predicted] $unit] $unit \
            [value_text [dict get $row measured] $unit] $unit [distance_text $row] [dict get $row ok]]
    }
    return $lines
}

# COMMAND

# Misses that a row of the pending list names are listed, the others are
# problems, and so is a row under which nothing misses. Returns the listed
# lines and the problems.
proc lakesizer::buffer::judge_pending {rows pending path} {
    variable pending_prefix
    set problems {}
    set used [dict create]
    foreach row [misses $rows] {
        set key [lakesizer::compare::listed $pending [dict get $row figure] [dict get $row item] $pending_prefix]
        if {$key eq ""} {
            lappend problems [miss_text $row]
            continue
        }
        dict incr used $key
    }
    set listed [lmap key [lsort [dict keys $used]] {
        set line "LISTED [dict get $used $key] misses under $key"
    }]
    foreach key [dict keys $pending] {
        if {![dict exists $used $key]} {
            lappend problems "$path lists $key, but no row under it misses: remove the row"
        }
    }
    list $listed $problems
}

# settings holds spec, sizes, tables, cell, jobs, pending and out. Returns
# the lines to print, and fails after writing the table when a figure misses
# that the pending list does not name (lakesizer:buffer:FIGURE or
# lakesizer:buffer:FIGURE:ITEM), or when a row of the list has no miss.
proc lakesizer::buffer::run {settings} {
    variable pending_prefix
    set spec_path [dict get $settings spec]
    set sizes_path [dict get $settings sizes]
    set folder [dict get $settings tables]
    set cell [dict get $settings cell]
    set out [dict get $settings out]
    set spec [lakesizer::spec::load $spec_path]
    set sizes [lakesizer::sizes::load $sizes_path]
    set where "spec file $spec_path"
    set tolerances [tolerances $spec $where]
    set predicted [predict $spec $sizes $cell $folder $where]

    set nets [solved_nets [parts $spec $sizes $cell $where]]
    set measured [measure $sizes $cell $nets [file join [file dirname $out] buffer] [dict get $settings jobs]]
    set rows [rows $predicted $measured $tolerances]
    set written [lakesizer::files::write_all [dict create $out \
        [table_text $rows "$sizes_path, $spec_path and $folder"]]]

    set lines [summary $rows]
    lappend lines "" "wrote [join $written]"
    set pending_path [dict get $settings pending]
    lassign [judge_pending $rows [lakesizer::compare::pending_rows $pending_path $pending_prefix] $pending_path] \
        listed problems
    lappend lines {*}$listed
    if {[llength $problems]} {
        puts [join $lines \n]
        flush stdout
        error "[llength $problems] problems in [llength $rows] rows of $cell:\n  [join $problems "\n  "]"
    }
    lappend lines "all [llength $rows] rows of $cell are inside their tolerances or listed misses"
    return $lines
}
