namespace eval lakesizer::predict {
    variable binding {tt_1v0 tt_1v2 ss_1v0 ss_1v2 ff_1v0 ff_1v2}
    variable delay_corner ss_1v0
    variable current_corner tt_1v2
    variable vtest_ratio 0.25           ;# INN over VDD
    variable overdrive 0.01             ;# V past INN, as benches/overdrive.sp steps INP
    variable nodes {TAIL A X Y IBIAS OUT}
    variable bias_figures {id vgs vds vth vov}
    variable units {
        id uA vgs V vds V vth V vov V node V
        offset_sigma mV pair_share 1 delay ns current uA sense_charge fF
    }
    variable formats {uA %.4g V %.4f mV %.3f 1 %.4f ns %.1f fF %.2f}
    variable columns {corner figure item predicted unit tolerance source}
    variable node_sources {
        X   "MP3 at MN3's current with its drain at Y"
        Y   "inverter switching point with OUT at VDD/2"
        OUT "trip point, OUT at VDD/2"
    }
    variable tolerance 1e-6             ;# V, the inverter's switching point
}

# TOLERANCES

# Tolerance of every figure as written in the table, "ratio R" or "abs A"
proc lakesizer::predict::tolerances {spec where} {
    variable units
    set found [dict create]
    foreach figure [dict keys $units] {
        if {![dict exists $spec tolerances $figure]} {
            error "$where has no tolerance for figure $figure"
        }
        set tolerance [dict get $spec tolerances $figure]
        if {![regexp {^\s*(ratio|abs)\s+(\S+)\s*$} $tolerance -> kind value]
                || ![string is double -strict $value]
                || !(($kind eq "ratio" && $value >= 1) || ($kind eq "abs" && $value >= 0))} {
            error "$where: tolerance of figure $figure is '$tolerance', expected ratio R with R of 1 or more\
                or abs A with A of 0 or more"
        }
        dict set found $figure "$kind $value"
    }
    return $found
}

# INPUTS

# Table of every binding corner, or of the corners given, each file loaded once
proc lakesizer::predict::corner_tables {folder {corners ""}} {
    variable binding
    if {$corners eq ""} {
        set corners $binding
    }
    set loaded [dict create]
    set found [dict create]
    foreach corner $corners {
        set path [lakesizer::headroom::table_path $folder [dict get $lakesizer::sense::corners $corner]]
        if {![dict exists $loaded $path]} {
            if {[catch {lakesizer::tables::load $path} table]} {
                error "corner $corner: $table"
            }
            dict set loaded $path $table
        }
        dict set found $corner [dict get $loaded $path]
    }
    return $found
}

proc lakesizer::predict::table_name {table} {
    file rootname [file tail [dict get $table path]]
}

# The parts of lakesizer::headroom::parts plus the inverter, after checking
# that the sizes and the spec list the same devices in the same roles
proc lakesizer::predict::parts {spec sizes cell where} {
    set part [lakesizer::headroom::parts $spec $sizes $cell $where]
    set entry [dict get $spec cells $cell]
    set devices [dict get $sizes $cell devices]

    set listed [dict create]
    dict for {role settings} [dict get $entry roles] {
        foreach name [dict keys [dict get $settings units]] {
            dict set listed $name $role
        }
    }
    dict for {name device} $devices {
        if {![dict exists $listed $name]} {
            error "$where: cell $cell has no device $name, which the sizes hold"
        }
        set role [dict get $listed $name]
        if {![dict exists $device role] || [dict get $device role] ne $role} {
            error "sizes give device $name of $cell no role $role, which the spec gives it"
        }
    }
    dict for {name role} $listed {
        if {![dict exists $devices $name]} {
            error "sizes of $cell have no device $name of role $role"
        }
    }

    foreach role {inverter_n inverter_p} {
        set names [lakesizer::split::role_devices $sizes $cell $role]
        if {[llength $names] != 1} {
            error "sizes hold [llength $names] devices of role $role, expected one"
        }
        set name [lindex $names 0]
        dict set part $role [dict merge [dict get $devices $name] [list name $name]]
    }
    return $part
}

# TABLE LOOKUPS

# A table column at a device's own bias (a dict of vgs, vds and vsb in kit signs)
proc lakesizer::predict::table_value {table device bias column} {
    lakesizer::tables::lookup $table [dict get $device model] [dict get $device l] [dict get $bias vsb] \
        [lakesizer::headroom::grid_vds $table $device [dict get $bias vds]] vgs [dict get $bias vgs] $column
}

# Current magnitude in A of a whole device
proc lakesizer::predict::drain_current {table device vgs vsb vds} {
    set density [table_value $table $device [dict create vgs $vgs vsb $vsb vds $vds] id_w]
    expr {$density * [dict get $device w] * [dict get $device units]}
}

# A capacitance column times the device's whole width, in F
proc lakesizer::predict::capacitance {table device bias column} {
    expr {[table_value $table $device $bias $column] * [dict get $device w] * [dict get $device units]}
}

# BIAS POINT

# Y where MN4 and MP4 carry the same current with OUT at VDD/2
proc lakesizer::predict::switching_point {table nmos pmos vdd} {
    variable tolerance
    set out [expr {$vdd / 2.0}]
    set low 0.0
    set high $vdd
    while {$high - $low > $tolerance} {
        set middle [expr {($low + $high) / 2.0}]
        set pull_down [drain_current $table $nmos $middle 0 $out]
        set pull_up [drain_current $table $pmos [expr {$middle - $vdd}] 0 [expr {$out - $vdd}]]
        if {$pull_down < $pull_up} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set middle [expr {($low + $high) / 2.0}]
    if {$middle < 0.01 || $middle > $vdd - 0.01} {
        error [format "the inverter %s and %s has no switching point inside the %.2f V supply" \
            [dict get $nmos name] [dict get $pmos name] $vdd]
    }
    return $middle
}

# Node voltages at the trip point: INN at VDD/4, OUT at VDD/2 and INP where
# that holds. IBIAS, TAIL and A come from the headroom solve with the pair
# balanced, so the systematic offset is neglected and INP is taken at INN.
# X is taken here with Y at the inverter's switching point.
proc lakesizer::predict::nodes {table part vdd} {
    variable vtest_ratio
    set sense [expr {$vdd * $vtest_ratio}]
    set node [lakesizer::headroom::solve $table $part $vdd $sense 1]
    foreach net {IBIAS TAIL A} {
        if {![dict exists $node $net]} {
            error "the headroom solve gives no node $net"
        }
    }

    # SECOND STAGE AND INVERTER
    set Y [switching_point $table [dict get $part inverter_n] [dict get $part inverter_p] $vdd]
    set X [expr {$vdd + [lakesizer::headroom::vgs $table [dict get $part stage2_p] \
        [dict get $part stage2_n current] 0 [expr {$Y - $vdd}]]}]

    return [dict create VDD $vdd VSS 0.0 INP $sense INN $sense \
        TAIL [dict get $node TAIL] A [dict get $node A] X $X Y $Y \
        IBIAS [dict get $node IBIAS] OUT [expr {$vdd / 2.0}]]
}

proc lakesizer::predict::part_name {part key} {
    dict get $part $key name
}

# Current in A and its source for every device of the parts. IBIAS flows in
# the diode whatever its ratio, the tail and the second stage follow the
# spec's ratios, and the pair and the mirror split the tail evenly. The
# inverter has no ratio, so its crowbar current at the switching point comes
# from the table.
proc lakesizer::predict::currents {table part node ibias} {
    set tail [dict get $part tail current]
    set half [expr {$tail / 2.0}]
    set stage [dict get $part stage2_n current]
    set found [dict create]
    dict set found [part_name $part bias_diode] [list $ibias "spec ibias, the bench's IBIAS into the diode"]
    dict set found [part_name $part tail] [list $tail "spec tail ratio times units"]
    foreach key {pair_sense pair_test load_diode load_mirror} {
        dict set found [part_name $part $key] [list $half "half the tail at the trip point"]
    }
    foreach key {stage2_n stage2_p} {
        dict set found [part_name $part $key] [list $stage "spec stage2_n ratio times units"]
    }
    set crowbar [drain_current $table [dict get $part inverter_n] [dict get $node Y] 0 [dict get $node OUT]]
    foreach key {inverter_n inverter_p} {
        dict set found [part_name $part $key] [list $crowbar \
            "table [table_name $table] id_w of [part_name $part inverter_n] at the switching point"]
    }
    return $found
}

proc lakesizer::predict::voltage {node net device} {
    if {![dict exists $node $net]} {
        error "device $device is on net $net, which the trip point does not solve"
    }
    dict get $node $net
}

# Bias of every device of the sizes, in kit signs, as name -> dict of id
# (A, a magnitude), vgs, vds, vsb, vth, vov and the source of id. The
# threshold is read at the device's own VGS, VDS and VSB, so a reader that
# gets a pMOS threshold's sign wrong shows here.
proc lakesizer::predict::bias_point {table part devices vdd ibias} {
    set node [nodes $table $part $vdd]
    set current [currents $table $part $node $ibias]
    set found [dict create]
    dict for {name device} $devices {
        if {![dict exists $current $name]} {
            error "device $name has no predicted current"
        }
        foreach terminal {d g s b} {
            set $terminal [voltage $node [dict get $device $terminal] $name]
        }
        set bias [dict create vgs [expr {$g - $s}] vds [expr {$d - $s}] vsb [expr {$s - $b}]]
        set threshold [table_value $table $device $bias vth]
        dict set bias vth $threshold
        dict set bias vov [expr {[dict get $bias vgs] - $threshold}]
        lassign [dict get $current $name] id source
        dict set bias id $id
        dict set bias source $source
        dict set found $name $bias
    }
    return [list $node $found]
}

# DELAY

# Time for a diode-connected mirror to move its current from start to cross
# when its input steps to final (A, C in F). With gm/ID held at one value,
# C dI/dt = gm_id I (final - I), whose solution makes ln(I / |final - I|)
# grow at gm_id final / C. A mirror that starts past the crossing takes no
# time.
proc lakesizer::predict::settling {capacitance gm_id start final cross} {
    foreach {name value} [list start $start final $final cross $cross] {
        if {$value <= 0} {
            error [format "mirror current %s is %.3g uA, so A does not settle" $name [expr {$value * 1e6}]]
        }
    }
    if {($cross - $final) * ($final - $start) >= 0} {
        error [format "mirror current %.3g uA at the crossing lies beyond its final %.3g uA,\
            coming from %.3g uA" [expr {$cross * 1e6}] [expr {$final * 1e6}] [expr {$start * 1e6}]]
    }
    if {($cross - $start) * ($final - $start) <= 0} {
        return 0.0
    }
    expr {$capacitance / ($gm_id * $final)
        * (log($cross / abs($final - $cross)) - log($start / abs($final - $start)))}
}

# Both edges of benches/overdrive.sp, as a dict of edge -> dict of the terms
# mirror, x and y in s. Each edge is A settling through the MP1 diode until
# the mirror's copy passes MN2's current, then X slewing with the signal
# current onto MP3's trip voltage, then Y slewing with the second stage's
# current onto the inverter's switching point. Before the fall INP sat at
# VDD/2 and MN1 took the whole tail, before the rise SENSE sat at 0 V in the
# decided state. X starts the rise on TAIL, which follows INP to its trip
# level within a few ns. The gates and drains of the devices on each node
# come from the tables at the trip point. Junction capacitance is left out,
# because the tables hold none, and so is the inverter's own time to move
# OUT.
proc lakesizer::predict::delay_edges {table part point decided vdd} {
    variable overdrive
    lassign $point node bias
    set at [dict create]
    foreach key {pair_sense pair_test load_diode load_mirror stage2_n stage2_p inverter_n inverter_p} {
        dict set at $key [dict get $bias [part_name $part $key]]
    }

    # CURRENTS
    set tail [dict get $part tail current]
    set half [expr {$tail / 2.0}]
    set signal [expr {[table_value $table [dict get $part pair_sense] [dict get $at pair_sense] gm_id]
        * $half * $overdrive}]
    set diode [dict get $part load_diode]
    set mirror [dict get $part load_mirror]
    set ratio [expr {([dict get $mirror w] * [dict get $mirror units])
        / ([dict get $diode w] * [dict get $diode units])}]
    set gm_id [table_value $table $diode [dict get $at load_diode] gm_id]
    set stage [dict get $part stage2_n current]
    set gate [expr {[dict get $decided A] - $vdd}]
    set resting [drain_current $table $diode $gate 0 $gate]

    # NODE CAPACITANCES
    set load [dict create A 0.0 X 0.0 Y 0.0]
    foreach {net key column} {
        A load_diode cgg_w A load_mirror cgg_w A pair_sense cgd_w
        X stage2_p cgg_w X load_mirror cgd_w X pair_test cgd_w
        Y inverter_n cgg_w Y inverter_p cgg_w Y stage2_p cgd_w Y stage2_n cgd_w
    } {
        dict set load $net [expr {[dict get $load $net]
            + [capacitance $table [dict get $part $key] [dict get $at $key] $column]}]
    }

    # EDGES
    set X [dict get $node X]
    set Y [dict get $node Y]
    set edges [dict create]
    dict set edges rise [list $resting [expr {$half + $signal / 2}] [expr {($half - $signal / 2) / $ratio}] \
        [expr {$X - [dict get $node TAIL]}] [expr {$vdd - $Y}]]
    dict set edges fall [list $tail [expr {$half - $signal / 2}] [expr {($half + $signal / 2) / $ratio}] \
        [expr {$vdd - $X}] $Y]
    set times [dict create]
    dict for {edge values} $edges {
        lassign $values start final cross x_swing y_swing
        if {[catch {settling [dict get $load A] $gm_id $start $final $cross} settled]} {
            error "delay, $edge edge: $settled"
        }
        dict set times $edge [dict create mirror $settled \
            x [expr {[dict get $load X] * $x_swing / $signal}] \
            y [expr {[dict get $load Y] * $y_swing / $stage}]]
    }
    return $times
}

proc lakesizer::predict::edge_total {terms} {
    tcl::mathop::+ {*}[dict values $terms]
}

# The slower edge of a dict of edge -> terms, as {edge time}
proc lakesizer::predict::slower {times} {
    set worst ""
    dict for {edge terms} $times {
        set time [edge_total $terms]
        if {$worst eq "" || $time > [lindex $worst 1]} {
            set worst [list $edge $time]
        }
    }
    return $worst
}

proc lakesizer::predict::delay_source {times table part} {
    lassign [slower $times] edge
    set parts {}
    foreach name [list $edge {*}[lsearch -all -inline -not -exact [dict keys $times] $edge]] {
        set terms [dict get $times $name]
        lappend parts [format "%s %.1f = A %.1f + X %.1f + Y %.1f ns" $name [expr {[edge_total $terms] * 1e9}] \
            [expr {[dict get $terms mirror] * 1e9}] [expr {[dict get $terms x] * 1e9}] \
            [expr {[dict get $terms y] * 1e9}]]
    }
    return "table [table_name $table]: A settling through [part_name $part load_diode] at fixed gm/ID,\
        X and Y slewing, slower edge first; [join $parts {; }]"
}

# FIGURES

# Rows {corner figure item value source}, values in the unit of the figure
proc lakesizer::predict::figures {spec sizes cell tables charges pelgrom where} {
    variable binding
    variable nodes
    variable delay_corner
    variable current_corner
    variable node_sources
    set part [parts $spec $sizes $cell $where]
    set devices [dict get $sizes $cell devices]
    set entry [dict get $spec cells $cell]
    if {![dict exists $entry budget net] || [dict get $entry budget net] ne "VDD"} {
        error "$where: cell $cell has no budget on net VDD, which the current figure sums"
    }
    set ibias [expr {[dict get $entry ibias] * 1e-6}]

    # The offset comes from one Pelgrom table (tt), so it is the same at every corner
    set offset [lakesizer::split::predict $spec $sizes $cell [dict get $pelgrom table] \
        "Pelgrom table [dict get $pelgrom path]"]
    set offset_source "tt Pelgrom table, pair and mirror load referred by gm/ID, same at every corner"

    set rows {}
    dict for {corner settings} $lakesizer::sense::corners {
        if {$corner in $binding} {
            set table [dict get $tables $corner]
            set name [table_name $table]
            set vdd [dict get $settings vdd]
            if {[catch {bias_point $table $part $devices $vdd $ibias} point]} {
                error "trip point at $corner: $point"
            }
            lassign $point node bias

            # NODES
            foreach net $nodes {
                set source "headroom solve, pair balanced at INN = VDD/4"
                if {[dict exists $node_sources $net]} {
                    set source [dict get $node_sources $net]
                }
                lappend rows [list $corner node $net [dict get $node $net] $source]
            }

            # DEVICES
            dict for {device values} $bias {
                lappend rows [list $corner id $device [expr {[dict get $values id] * 1e6}] [dict get $values source]]
                foreach figure {vgs vds} {
                    lappend rows [list $corner $figure $device [dict get $values $figure] "trip-point node voltages"]
                }
                lappend rows [list $corner vth $device [dict get $values vth] "table $name vth at the bias point"]
                lappend rows [list $corner vov $device [dict get $values vov] "vgs less the table $name vth"]
            }

            # OFFSET
            lappend rows [list $corner offset_sigma $cell [dict get $offset sigma_all_mv] $offset_source]
            lappend rows [list $corner pair_share $cell [dict get $offset share] $offset_source]

            if {$corner eq $delay_corner} {
                if {[catch {lakesizer::headroom::solve $table $part $vdd 0.0 0} decided]} {
                    error "decided state at $corner with SENSE at 0 V: $decided"
                }
                if {![dict exists $decided A]} {
                    error "the headroom solve gives no node A with SENSE at 0 V"
                }
                set times [delay_edges $table $part $point $decided $vdd]
                lappend rows [list $corner delay $cell [expr {[lindex [slower $times] 1] * 1e9}] \
                    [delay_source $times $table $part]]
            }
        }
        if {$corner eq $current_corner} {
            lappend rows [list $corner current $cell [lakesizer::size::supply_current $entry] \
                "sum of the spec's VDD branch currents, IBIAS not counted"]
        }
        lappend rows [list $corner sense_charge $cell \
            [lakesizer::agree::charge [dict get $charges $corner comparator_ff] \
                "SENSE charge table, corner $corner"] \
            "schematic transient of lakesizer sense, comparator_ff"]
    }
    return $rows
}

# TABLE

proc lakesizer::predict::table_text {rows tolerances inputs} {
    variable columns
    variable units
    variable formats
    lassign $inputs spec sizes folder charges pelgrom
    set lines [list "# generated by lakesizer predict from $sizes, $spec and $folder" \
        "# SENSE charge from $charges, offset from the Pelgrom table $pelgrom" \
        "# bias points at the trip point (INN at VDD/4, OUT at VDD/2), vgs vds vth vov in kit signs, id a magnitude" \
        [join $columns \t]]
    foreach row $rows {
        lassign $row corner figure item value source
        set unit [dict get $units $figure]
        lappend lines [join [list $corner $figure $item [format [dict get $formats $unit] $value] $unit \
            [dict get $tolerances $figure] $source] \t]
    }
    return [join $lines \n]\n
}

# Rows of a predicted table as dicts of its columns, each field checked
proc lakesizer::predict::parse_table {text what} {
    variable columns
    variable units
    set rows {}
    set seen [dict create]
    foreach item [lakesizer::files::table_rows $text $what $columns] {
        lassign $item number row
        set figure [dict get $row figure]
        if {![dict exists $units $figure]} {
            error "$what line $number: figure '$figure' is not one of [join [dict keys $units] {, }]"
        }
        if {[dict get $row unit] ne [dict get $units $figure]} {
            error "$what line $number: unit of $figure is '[dict get $row unit]', not [dict get $units $figure]"
        }
        if {![lakesizer::sense::is_number [dict get $row predicted]]} {
            error "$what line $number: predicted '[dict get $row predicted]' is not a number"
        }
        if {![regexp {^(ratio|abs) (\S+)$} [dict get $row tolerance] -> kind value]
                || ![string is double -strict $value]} {
            error "$what line $number: tolerance '[dict get $row tolerance]' is not ratio R or abs A"
        }
        set key [list [dict get $row corner] $figure [dict get $row item]]
        if {[dict exists $seen $key]} {
            error "$what line $number: $figure of [dict get $row item] at [dict get $row corner] is listed twice"
        }
        dict set seen $key 1
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$what has no rows"
    }
    return $rows
}

# REPORT

# The field as the table wrote it, or an empty cell
proc lakesizer::predict::field {value args} {
    if {[dict exists $value {*}$args]} {
        return [dict get $value {*}$args]
    }
    return ""
}

proc lakesizer::predict::report_text {rows cell inputs} {
    variable binding
    variable nodes
    variable bias_figures
    variable units
    lassign $inputs spec sizes folder charges pelgrom
    set lines [list "Generated by lakesizer predict from $sizes, $spec, $folder, $charges and $pelgrom." ""]
    lappend lines "# $cell predicted figures" ""
    lappend lines "We predict the bias point of $cell at its trip point, with INN at VDD/4 and INP where\
        OUT sits at VDD/2, from the device tables at the six binding corners. Currents come from the spec's\
        ratios and IBIAS, the node voltages from the headroom solve with the pair balanced, and each\
        threshold from the table at the device's own VGS, VDS and VSB. Voltages are in the kit's signs,\
        so a pMOS has a negative vgs, vds, vth and vov. `lakesizer compare` checks every row of\
        `predicted.tsv` against its ngspice measurement within the tolerance listed here." ""

    set value [dict create]
    set devices {}
    set cell_rows [dict create]
    foreach row $rows {
        set figure [dict get $row figure]
        set item [dict get $row item]
        dict set value [dict get $row corner] $figure $item [dict get $row predicted]
        if {$figure eq "id" && $item ni $devices} {
            lappend devices $item
        }
        if {$figure ni $bias_figures && $figure ne "node"} {
            dict lappend cell_rows $figure $row
        }
    }
    set present [lmap corner $binding {expr {[dict exists $value $corner] ? $corner : [continue]}}]

    # NODE VOLTAGES
    lappend lines "## Node voltages" "" "Voltages to VSS in V." ""
    lappend lines "| node | [join $present { | }] |" "|---[string repeat {|---} [llength $present]]|"
    foreach net $nodes {
        set fields [lmap corner $present {field $value $corner node $net}]
        lappend lines "| $net | [join $fields { | }] |"
    }
    lappend lines ""

    # DEVICES AT EACH CORNER
    foreach corner $present {
        lappend lines "## $corner" ""
        lappend lines "| device | id (uA) | vgs (V) | vds (V) | vth (V) | vov (V) |" "|---|---|---|---|---|---|"
        foreach device $devices {
            set fields [lmap figure $bias_figures {field $value $corner $figure $device}]
            lappend lines "| $device | [join $fields { | }] |"
        }
        lappend lines ""
    }

    # SOURCES OF THE BIAS POINTS
    if {[llength $present]} {
        set first [lindex $present 0]
        set sources [dict create]
        foreach row $rows {
            set figure [dict get $row figure]
            if {[dict get $row corner] eq $first && ($figure in $bias_figures || $figure eq "node")} {
                dict lappend sources [list $figure [dict get $row source] [dict get $row tolerance]] \
                    [dict get $row item]
            }
        }
        lappend lines "## Sources of the bias points" ""
        lappend lines "Sources as written at $first. The other corners read their own table in the same way." ""
        lappend lines "| figure | source | tolerance | items |" "|---|---|---|---|"
        foreach figure [list node {*}$bias_figures] {
            dict for {key names} $sources {
                lassign $key listed source tolerance
                if {$listed ne $figure} {
                    continue
                }
                if {[lsort $names] eq [lsort $devices]} {
                    set names [list "every device"]
                }
                lappend lines "| $figure | $source | $tolerance | [join $names {, }] |"
            }
        }
        lappend lines ""
    }

    # CELL FIGURES
    lappend lines "## Cell figures" ""
    lappend lines "The delay is that of benches/overdrive.sp at ss 1.0 V, where INP steps from VDD/4 on\
        the far side of INN to 10 mV past it. Each edge is the sum of three terms. The mirror node A\
        settles through the diode at the diode's table gm/ID until the copy on X passes the test-side\
        current, starting from the whole tail before the fall and from the state with SENSE at 0 V\
        before the rise. X then slews with the signal current (the pair's table gm/ID times half the\
        tail times 10 mV) onto the second stage's trip voltage, and Y slews with the second stage's\
        current onto the inverter's switching point. Node capacitances are the table's gate and drain\
        capacitances at the trip point. The tables hold no junction capacitance, so it is left out." ""
    lappend lines "| figure | corner | predicted | unit | tolerance | source |" "|---|---|---|---|---|---|"
    foreach figure [dict keys $units] {
        if {![dict exists $cell_rows $figure]} {
            continue
        }
        foreach row [dict get $cell_rows $figure] {
            lappend lines "| [join [lmap column {figure corner predicted unit tolerance source} {
                dict get $row $column
            }] { | }] |"
        }
    }
    return [join $lines \n]\n
}

# FILES

# Settings hold spec, sizes, cell, tables, charges, pelgrom, out and report.
# Both files are written together once every figure is known, or neither.
proc lakesizer::predict::write {settings} {
    foreach key {spec sizes cell tables charges pelgrom out report} {
        if {![dict exists $settings $key] || [dict get $settings $key] eq ""} {
            error "predict needs $key"
        }
    }
    dict with settings {}
    if {[file normalize $out] eq [file normalize $report]} {
        error "predicted table and report are both $out"
    }
    set where "spec file $spec"
    set spec_dict [lakesizer::spec::load $spec]
    set tolerances [tolerances $spec_dict $where]
    set sizes_dict [lakesizer::sizes::load $sizes]
    set charge_rows [lakesizer::sense::load_table $charges]
    set pelgrom_table [dict create path $pelgrom table [lakesizer::split::load_pelgrom $pelgrom]]
    set corner_tables [corner_tables $tables]

    set rows [figures $spec_dict $sizes_dict $cell $corner_tables $charge_rows $pelgrom_table $where]
    set inputs [list $spec $sizes $tables $charges $pelgrom]
    set text [table_text $rows $tolerances $inputs]
    set parsed [parse_table $text "predicted table $out"]
    return [lakesizer::files::write_all [dict create $out $text $report [report_text $parsed $cell $inputs]]]
}
