namespace eval lakesizer::headroom {
    variable roles {bias_n cascode_bias bias_p tail pair sink cascode load stage2_n stage2_p}
    variable columns {corner sense_v device vds vdsat margin}
    variable vtest_ratio 0.25           ;# VTEST over VDD, as INN is driven
    variable tolerance 1e-5             ;# V, largest node change of the last pass
    variable passes 60
}

# DEVICES OF THE FIRST STAGE

# The devices that the check needs, found by role and by how they are wired:
# the SENSE-side pair device has its gate on INP, the sink and cascode on
# its side follow its drain, and each diode has its drain on its gate.
# Every part is a dict of the sizes entry plus its current in A.
proc lakesizer::headroom::parts {spec sizes cell where} {
    variable roles
    if {![dict exists $spec cells $cell]} {
        error "$where has no cell $cell"
    }
    set entry [dict get $spec cells $cell]
    foreach role $roles {
        if {![dict exists $entry roles $role]} {
            error "$where: cell $cell has no role $role, which the headroom check needs"
        }
        if {![dict exists $entry roles $role ratio] && ![dict exists $entry roles $role current]} {
            error "$where: role $role of cell $cell has no ratio or current"
        }
    }
    if {![dict exists $entry ibias]} {
        error "$where: cell $cell has no ibias"
    }
    set devices [dict get [lakesizer::sizes::check_cell $sizes $cell] devices]

    set found [dict create]
    foreach role $roles {
        set names [dict keys [dict filter $devices script {name device} {
            expr {[dict exists $device role] && [dict get $device role] eq $role}
        }]]
        if {[llength $names] == 0} {
            error "sizes of $cell have no device of role $role"
        }
        set unit [lakesizer::size::unit_current $entry $role]
        foreach name $names {
            if {![dict exists $entry roles $role units $name]} {
                error "$where: device $name of the sizes is not in role $role of cell $cell"
            }
            set device [dict get $devices $name]
            dict set device name $name
            dict set device current [expr {$unit * [dict get $entry roles $role units $name] * 1e-6}]
            dict lappend found $role $device
        }
    }

    set any {device {return 1}}
    set diode {device {expr {[dict get $device d] eq [dict get $device g]}}}
    set mirror {device {expr {[dict get $device d] ne [dict get $device g]}}}
    set on {{device terminal net} {expr {[dict get $device $terminal] eq $net}}}
    set part [dict create]
    dict set part bias_diode [single $found bias_n diode $diode]
    dict set part bias_mirror [single $found bias_n mirror $mirror]
    foreach role {cascode_bias bias_p tail stage2_n stage2_p} {
        dict set part $role [single $found $role "" $any]
    }
    dict set part pair_sense [single $found pair "with its gate on INP" $on g INP]
    dict set part pair_test [single $found pair "with its gate on INN" $on g INN]
    foreach side {sense test} {
        set net [dict get $part pair_$side d]
        dict set part sink_$side [single $found sink "on net $net" $on d $net]
        dict set part cascode_$side [single $found cascode "on net $net" $on s $net]
    }
    dict set part load_diode [single $found load diode $diode]
    dict set part load_mirror [single $found load mirror $mirror]
    return $part
}

# The one device of a role for which the lambda test holds
proc lakesizer::headroom::single {found role what test args} {
    set matches [lmap device [dict get $found $role] {
        if {![apply $test $device {*}$args]} {
            continue
        }
        set device
    }]
    set label [string trim "$role $what"]
    if {[llength $matches] != 1} {
        error "sizes hold [llength $matches] devices of role $label, expected one"
    }
    return [lindex $matches 0]
}

# TABLE LOOKUPS

proc lakesizer::headroom::polarity {part} {
    lakesizer::tables::polarity [dict get $part model]
}

# VDS in kit signs inside the grid of the table. A bias far from saturation
# may fall below the first VDS curve, and the lookup is then taken on that
# curve. Its saturation voltage barely moves with VDS, and the margin of
# such a device is negative anyway.
proc lakesizer::headroom::grid_vds {table part vds} {
    set points [lakesizer::tables::grid_values $table [dict get $part model] 3 {}]
    set values [lmap point $points {expr {abs($point)}}]
    set least [tcl::mathfunc::min {*}$values]
    set most [tcl::mathfunc::max {*}$values]
    set magnitude [expr {min(max([polarity $part] * $vds, $least), $most)}]
    expr {[polarity $part] * $magnitude}
}

# VGS in kit signs at which a part carries current (A) at vsb and vds
proc lakesizer::headroom::vgs {table part current vsb vds} {
    set density [expr {$current / ([dict get $part w] * [dict get $part units])}]
    lakesizer::tables::lookup $table [dict get $part model] [dict get $part l] \
        $vsb [grid_vds $table $part $vds] id_w $density vgs
}

proc lakesizer::headroom::vdsat {table part vgs vsb vds} {
    set value [lakesizer::tables::lookup $table [dict get $part model] [dict get $part l] \
        $vsb [grid_vds $table $part $vds] vgs $vgs vdsat]
    expr {abs($value)}
}

# NODE VOLTAGES

# Node voltages of the first stage with SENSE at sense, solved by passes over
# the nodes until none moves by more than the tolerance. With balance set the
# pair shares the tail, and X is taken at the second stage's threshold.
proc lakesizer::headroom::solve {table part vdd sense balance} {
    variable passes
    variable tolerance
    set bias [dict get $part bias_diode current]
    set tail [dict get $part tail current]
    set pair [expr {$balance ? $tail / 2.0 : $tail}]
    set folded [expr {[dict get $part sink_sense current] - $pair}]
    set other [expr {[dict get $part sink_test current] - ($tail - $pair)}]
    foreach side {sense test} carried [list $pair [expr {$tail - $pair}]] left [list $folded $other] {
        if {$left <= 0} {
            set sink [dict get $part sink_$side]
            error [format "sink %s carries %.3g uA, no more than the %.3g uA of its pair device,\
                so the folded branch is off" [dict get $sink name] [expr {[dict get $sink current] * 1e6}] \
                [expr {$carried * 1e6}]]
        }
    }
    set stage [dict get $part stage2_p current]

    set node [dict create NB 0.4 NC 0.6 BP [expr {$vdd - 0.5}] FOLD [expr {$vdd - 0.5}] \
        A 0.2 TAIL [expr {$sense + 0.5}] B 0.2 X 0.4]
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set previous $node
        dict with node {
            set NB [vgs $table [dict get $part bias_diode] $bias 0 $NB]
            set NC [expr {$NB + [vgs $table [dict get $part cascode_bias] \
                [dict get $part cascode_bias current] $NB [expr {$NC - $NB}]]}]
            set BP [expr {$vdd + [vgs $table [dict get $part bias_p] \
                [dict get $part bias_p current] 0 [expr {$BP - $vdd}]]}]
            set FOLD [expr {$vdd + [vgs $table [dict get $part load_diode] $folded 0 [expr {$FOLD - $vdd}]]}]
            set A [expr {$NC - [vgs $table [dict get $part cascode_sense] $folded $A [expr {$FOLD - $A}]]}]
            set TAIL [expr {$sense - [vgs $table [dict get $part pair_sense] $pair 0 [expr {$A - $TAIL}]]}]
            # The trip point of the second stage is taken with Y at mid-supply
            set X [vgs $table [dict get $part stage2_n] $stage 0 [expr {$vdd / 2.0}]]
            set B [expr {$NC - [vgs $table [dict get $part cascode_test] $other $B [expr {$X - $B}]]}]
        }
        set change 0.0
        dict for {name value} $node {
            set change [expr {max($change, abs($value - [dict get $previous $name]))}]
        }
        if {$change < $tolerance} {
            return $node
        }
    }
    error [format "node voltages did not settle in %d passes (last change %.3g V)" $passes $change]
}

# CHECK

# Rows of {device vds vdsat margin}, magnitudes in V, for one SENSE voltage
proc lakesizer::headroom::margins {table part vdd sense balance} {
    set node [solve $table $part $vdd $sense $balance]
    dict with node {}
    # part VGS VSB VDS, in kit signs
    set checks [list \
        sink_sense $NB 0 $A \
        pair_sense [expr {$sense - $TAIL}] 0 [expr {$A - $TAIL}] \
        cascode_sense [expr {$NC - $A}] $A [expr {$FOLD - $A}] \
        tail [expr {$BP - $vdd}] 0 [expr {$TAIL - $vdd}] \
        bias_mirror $NB 0 $BP]
    # The output side leaves saturation once the comparator has decided
    if {$balance} {
        lappend checks \
            sink_test $NB 0 $B \
            cascode_test [expr {$NC - $B}] $B [expr {$X - $B}] \
            load_mirror [expr {$FOLD - $vdd}] 0 [expr {$X - $vdd}] \
            pair_test [expr {$sense - $TAIL}] 0 [expr {$B - $TAIL}]
    }
    set rows {}
    foreach {name gate bulk drain} $checks {
        set device [dict get $part $name]
        set vds [expr {[polarity $device] * $drain}]
        set saturation [vdsat $table $device $gate $bulk $drain]
        lappend rows [list [dict get $device name] $vds $saturation [expr {$vds - $saturation}]]
    }
    return [list $node $rows]
}

# Table path of a corner of lakesizer::sense::corners, as lakesizer tables names it
proc lakesizer::headroom::table_path {folder settings} {
    file join $folder "[dict get $settings process]_[format %g [dict get $settings temp]].tsv"
}

# Every row {corner sense_v device vds vdsat margin} at every corner. Each
# table is loaded once and checked for the vdsat column first.
proc lakesizer::headroom::check {spec sizes cell folder {where spec}} {
    variable vtest_ratio
    set part [parts $spec $sizes $cell $where]
    set tables [dict create]
    dict for {corner settings} $lakesizer::sense::corners {
        set path [table_path $folder $settings]
        if {![dict exists $tables $path]} {
            set table [lakesizer::tables::load $path]
            if {"vdsat" ni [dict get $table columns]} {
                error "table $path has no vdsat column, so it was built before the headroom check; rebuild it with lakesizer tables"
            }
            dict set tables $path $table
        }
    }

    set rows {}
    dict for {corner settings} $lakesizer::sense::corners {
        set table [dict get $tables [table_path $folder $settings]]
        set vdd [dict get $settings vdd]
        set vtest [expr {$vdd * $vtest_ratio}]
        foreach sense [list 0.0 $vtest] balance {0 1} {
            if {[catch {margins $table $part $vdd $sense $balance} result]} {
                error "headroom at $corner with SENSE at [format %g $sense] V: $result"
            }
            foreach row [lindex $result 1] {
                lappend rows [list $corner $sense {*}$row]
            }
        }
    }
    return $rows
}

# Least margin of every corner, as corner -> row, in the order of the rows
proc lakesizer::headroom::least {rows} {
    set worst [dict create]
    foreach row $rows {
        set corner [lindex $row 0]
        if {![dict exists $worst $corner] || [lindex $row 5] < [lindex [dict get $worst $corner] 5]} {
            dict set worst $corner $row
        }
    }
    return $worst
}

# Message for the tightest row below zero, or an empty string
proc lakesizer::headroom::failure {rows} {
    set failed {}
    foreach row $rows {
        if {[lindex $row 5] < 0} {
            lappend failed $row
        }
    }
    set failed [lsort -real -index 5 $failed]
    if {[llength $failed] == 0} {
        return ""
    }
    lassign [lindex $failed 0] corner sense device vds saturation
    set message [format "headroom: %s at %s with SENSE at %s V has |VDS| %.3f V, below its saturation voltage %.3f V" \
        $device $corner [format %g $sense] $vds $saturation]
    if {[llength $failed] > 1} {
        append message " ([expr {[llength $failed] - 1}] more below zero)"
    }
    return $message
}

# REPORT

proc lakesizer::headroom::summary {rows} {
    set lines {}
    dict for {corner row} [least $rows] {
        lassign $row corner sense device vds saturation margin
        lappend lines [format "%-12s %7.3f V  %s with SENSE at %s V" $corner $margin $device [format %g $sense]]
    }
    return $lines
}

proc lakesizer::headroom::table_text {rows source} {
    variable columns
    set lines [list "# generated by lakesizer headroom from $source" \
        "# vds and vdsat are magnitudes in V, and margin is vds less vdsat" [join $columns \t]]
    foreach row $rows {
        lassign $row corner sense device vds saturation margin
        lappend lines [join [list $corner [format %g $sense] $device \
            [format %.4f $vds] [format %.4f $saturation] [format %.4f $margin]] \t]
    }
    return [join $lines \n]\n
}
