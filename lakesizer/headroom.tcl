namespace eval lakesizer::headroom {
    variable roles {bias_n tail pair load stage2_p stage2_n}
    variable columns {corner sense_v device vds vdsat margin state note}
    variable state_columns {corner sense_v tail_v tail_ua mirror_ff note}
    variable first_stage {bias_diode tail pair_sense pair_test load_diode load_mirror}
    variable second_stage {stage2_p stage2_n}
    variable decided {tail pair_test}   ;# out of saturation by design once OUT has decided
    variable terminals {d drain g gate s source b bulk}
    variable vtest_ratio 0.25           ;# VTEST over VDD, as INN is driven
    variable tolerance 1e-6             ;# V, largest node change of the last pass
    variable passes 60
}

# DEVICES OF THE COMPARATOR

# The devices that the check needs, found by role and by how they are wired.
# Every part is a dict of the sizes entry plus its name and its current in A
# from the spec's ratio.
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
    dict set part tail [single $found tail "" $any]
    dict set part pair_sense [single $found pair "with its gate on INP" $on g INP]
    dict set part pair_test [single $found pair "with its gate on INN" $on g INN]
    dict set part load_diode [single $found load diode $diode]
    dict set part load_mirror [single $found load mirror $mirror]
    foreach role {stage2_p stage2_n} {
        dict set part $role [single $found $role "" $any]
    }
    wiring $part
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

# The solve takes the native-pair topology for granted, so every terminal
# that it relies on is held against the net it must share
proc lakesizer::headroom::wiring {part} {
    variable terminals
    foreach {first one second other} {
        tail g bias_diode d
        stage2_n g bias_diode d
        pair_sense s tail d
        pair_test s tail d
        load_diode d pair_sense d
        load_mirror g load_diode d
        load_mirror d pair_test d
        stage2_p g pair_test d
        stage2_n d stage2_p d
    } {
        set net [dict get $part $first $one]
        set expected [dict get $part $second $other]
        if {$net ne $expected} {
            error [format "%s has its %s on %s, not on %s with the %s of %s" [dict get $part $first name] \
                [dict get $terminals $one] $net $expected [dict get $terminals $other] [dict get $part $second name]]
        }
    }
}

# TABLE LOOKUPS

proc lakesizer::headroom::polarity {part} {
    lakesizer::tables::polarity [dict get $part model]
}

proc lakesizer::headroom::vds_grid {table part} {
    set points [lakesizer::tables::grid_values $table [dict get $part model] 3 {}]
    if {[llength $points] == 0} {
        error "table [dict get $table path] has no device [dict get $part model]"
    }
    lsort -real [lmap point $points {expr {abs($point)}}]
}

# VDS in kit signs inside the grid of the table. A bias below the first VDS
# curve is looked up on that curve, and the rows and the state table say so.
proc lakesizer::headroom::grid_vds {table part vds} {
    set values [vds_grid $table $part]
    set magnitude [expr {min(max([polarity $part] * $vds, [lindex $values 0]), [lindex $values end])}]
    expr {[polarity $part] * $magnitude}
}

# Lowest VGS swept for a part, in kit signs
proc lakesizer::headroom::vgs_floor {table part} {
    set columns [dict get $table columns]
    set column [lsearch -exact $columns vgs]
    set least ""
    dict for {key rows} [dict get $table curves] {
        if {[lindex $key 0] ne [dict get $part model]} {
            continue
        }
        foreach row $rows {
            set value [expr {[polarity $part] * [lindex $row $column]}]
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
    }
    if {$least eq ""} {
        error "table [dict get $table path] has no device [dict get $part model]"
    }
    expr {[polarity $part] * $least}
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

proc lakesizer::headroom::column {table part bias name} {
    lassign $bias vgs vsb vds
    lakesizer::tables::lookup $table [dict get $part model] [dict get $part l] \
        $vsb [grid_vds $table $part $vds] vgs $vgs $name
}

# BIAS FROM NODE VOLTAGES

proc lakesizer::headroom::volt {volts part terminal} {
    variable terminals
    set net [dict get $part $terminal]
    if {![dict exists $volts $net]} {
        error "[dict get $part name] has its [dict get $terminals $terminal] on net $net, which the headroom solve does not reach"
    }
    dict get $volts $net
}

# {vgs vsb vds} in kit signs, vsb taken as VS - VB for both types
proc lakesizer::headroom::bias {part volts} {
    set source [volt $volts $part s]
    list [expr {[volt $volts $part g] - $source}] [expr {$source - [volt $volts $part b]}] \
        [expr {[volt $volts $part d] - $source}]
}

proc lakesizer::headroom::drain_current {table part volts} {
    expr {[column $table $part [bias $part $volts] id_w] * [dict get $part w] * [dict get $part units]}
}

# Gate voltage at which a part carries current with its other terminals as in volts
proc lakesizer::headroom::gate_voltage {table part current volts} {
    lassign [bias $part $volts] gate bulk drain
    expr {[volt $volts $part s] + [vgs $table $part $current $bulk $drain]}
}

proc lakesizer::headroom::source_voltage {table part current volts} {
    lassign [bias $part $volts] gate bulk drain
    expr {[volt $volts $part g] - [vgs $table $part $current $bulk $drain]}
}

# Current of a part that shares its gate with a reference carrying current.
# The two forward lookups are taken at the same VGS, so the error of the
# linear interpolation between VGS rows, a few percent in weak inversion,
# cancels in their ratio.
proc lakesizer::headroom::copy_current {table reference current part volts} {
    set size [expr {double([dict get $part w] * [dict get $part units]) \
        / ([dict get $reference w] * [dict get $reference units])}]
    set own [column $table $part [bias $part $volts] id_w]
    set theirs [column $table $reference [bias $reference $volts] id_w]
    expr {$current * $size * $own / $theirs}
}

# Root of an increasing function of x between low and high, as {x clamp}
# with clamp low or high where the function keeps one sign over the range
proc lakesizer::headroom::bisect {function low high args} {
    variable tolerance
    if {[apply $function $low {*}$args] >= 0} {
        return [list $low low]
    }
    if {[apply $function $high {*}$args] <= 0} {
        return [list $high high]
    }
    while {$high - $low > $tolerance} {
        set middle [expr {($low + $high) / 2.0}]
        if {[apply $function $middle {*}$args] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    list [expr {($low + $high) / 2.0}] ""
}

# NODE VOLTAGES

proc lakesizer::headroom::start {part vdd inp inn} {
    set volts [dict create VDD $vdd VSS 0.0 INP $inp INN $inn]
    dict set volts [dict get $part bias_diode d] 0.4
    dict set volts [dict get $part tail d] [expr {max($inp, 0.1)}]
    dict set volts [dict get $part load_diode d] [expr {$vdd - 0.4}]
    dict set volts [dict get $part load_mirror d] [expr {$vdd - 0.4}]
    return $volts
}

proc lakesizer::headroom::nodes {part volts} {
    set node [dict create]
    foreach {name key} {IBIAS bias_diode TAIL tail A load_diode X load_mirror} {
        dict set node $name [dict get $volts [dict get $part $key d]]
    }
    return $node
}

proc lakesizer::headroom::largest_change {previous volts} {
    set change 0.0
    dict for {net value} $volts {
        if {[dict exists $previous $net]} {
            set change [expr {max($change, abs($value - [dict get $previous $net]))}]
        }
    }
    return $change
}

# Trip point with both inputs at sense and Y at VDD/2. The tail and the
# second-stage load carry IBIAS scaled by the table at their own VDS, and
# the pair and the mirror split the tail evenly. A pair that needs more VGS
# than sense leaves TAIL at 0 V, where MNT fails the check.
proc lakesizer::headroom::trip {table part vdd sense} {
    variable passes
    variable tolerance
    set volts [start $part $vdd $sense $sense]
    dict set volts [dict get $part stage2_p d] [expr {$vdd / 2.0}]
    set diode [dict get $part bias_diode]
    set bias [dict get $diode current]
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set previous $volts
        dict set volts [dict get $diode d] [gate_voltage $table $diode $bias $volts]
        set tail [copy_current $table $diode $bias [dict get $part tail] $volts]
        set half [expr {$tail / 2.0}]
        dict set volts [dict get $part load_diode d] \
            [gate_voltage $table [dict get $part load_diode] $half $volts]
        set notes [dict create]
        set source [source_voltage $table [dict get $part pair_sense] $half $volts]
        if {$source < 0} {
            set source 0.0
            dict lappend notes [dict get $part tail name] "TAIL held at 0 V"
        }
        dict set volts [dict get $part tail d] $source
        set stage [copy_current $table $diode $bias [dict get $part stage2_n] $volts]
        dict set volts [dict get $part load_mirror d] [gate_voltage $table [dict get $part stage2_p] $stage $volts]
        if {[largest_change $previous $volts] < $tolerance} {
            return [dict create volts $volts tail $tail notes $notes]
        }
    }
    error [format "node voltages did not settle in %d passes (last change %.3g V)" \
        $passes [largest_change $previous $volts]]
}

# Decided state with INP at sense and INN at VTEST. X can sink only what
# MP2 copies, so MN2 is in triode with X a little above TAIL, and TAIL
# settles where the tail carries what both pair devices carry. With SENSE
# below VTEST the SENSE-side device conducts as a follower, its gate below
# its source.
proc lakesizer::headroom::decided {table part vdd sense} {
    variable passes
    variable tolerance
    variable vtest_ratio
    set volts [start $part $vdd $sense [expr {$vdd * $vtest_ratio}]]
    set diode [dict get $part bias_diode]
    set bias [dict get $diode current]
    set pair [dict get $part pair_sense]
    set other [dict get $part pair_test]
    set floor [vgs_floor $table $pair]
    set least [lindex [vds_grid $table $other] 0]
    set balance {{voltage table part volts share} {
        dict set volts [dict get $part tail d] $voltage
        set diode [dict get $part bias_diode]
        set tail [copy_current $table $diode [dict get $diode current] [dict get $part tail] $volts]
        expr {$tail - (1 + $share) * [drain_current $table [dict get $part pair_sense] $volts]}
    } lakesizer::headroom}
    set sink {{voltage table part volts copy} {
        dict set volts [dict get $part load_mirror d] $voltage
        expr {[drain_current $table [dict get $part pair_test] $volts] - $copy}
    } lakesizer::headroom}
    set share 1.0                       ;# MP2 over MP1 current
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set previous $volts
        set notes [dict create]
        dict set volts [dict get $diode d] [gate_voltage $table $diode $bias $volts]

        # TAIL against the tail current
        set high [expr {[dict get $volts INP] - $floor}]
        lassign [bisect $balance 0.0 $high $table $part $volts $share] tail clamp
        dict set volts [dict get $part tail d] $tail
        if {$clamp eq "high"} {
            dict lappend notes [dict get $pair name] [format "VGS held at the table floor %g V" $floor]
        } elseif {$clamp eq "low"} {
            dict lappend notes [dict get $part tail name] "TAIL held at 0 V"
        }
        set current [drain_current $table $pair $volts]
        dict set volts [dict get $part load_diode d] \
            [gate_voltage $table [dict get $part load_diode] $current $volts]

        # X where MN2 sinks the mirror copy
        set copy [copy_current $table [dict get $part load_diode] $current [dict get $part load_mirror] $volts]
        lassign [bisect $sink [expr {$tail + $least}] $vdd $table $part $volts $copy] x clamp
        if {$clamp eq "high"} {
            error [format "%s cannot sink the %.3g uA that %s copies even with X at VDD, so the comparator\
                has not decided" [dict get $other name] [expr {$copy * 1e6}] [dict get $part load_mirror name]]
        } elseif {$clamp eq "low"} {
            dict lappend notes [dict get $other name] [format "X - TAIL below the VDS grid, held at %g V" $least]
        }
        dict set volts [dict get $part load_mirror d] $x
        set share [expr {$copy / $current}]

        # Each bisection stops within the tolerance, so the passes settle to a few times it
        if {[largest_change $previous $volts] < 10 * $tolerance} {
            set current [copy_current $table $diode $bias [dict get $part tail] $volts]
            return [dict create volts $volts tail $current notes $notes]
        }
    }
    error [format "node voltages did not settle in %d passes (last change %.3g V)" \
        $passes [largest_change $previous $volts]]
}

# Node voltages, the tail current in A and the notes of every clamp to the
# table grid, by device name
proc lakesizer::headroom::settle {table part vdd sense balance} {
    if {$balance} {
        return [trip $table $part $vdd $sense]
    }
    decided $table $part $vdd $sense
}

# IBIAS TAIL A and X in V to VSS. With balance set both inputs sit at
# sense and OUT at its trip point, otherwise INN sits at VTEST.
proc lakesizer::headroom::solve {table part vdd sense balance} {
    nodes $part [dict get [settle $table $part $vdd $sense $balance] volts]
}

# CHECK

# Rows {device vds vdsat margin state note}, magnitudes in V, and the state
# {tail_v tail_a mirror_f note} for one SENSE voltage. The second stage is
# checked at the trip point only, because Y is not solved once OUT has decided.
proc lakesizer::headroom::margins {table part vdd sense balance} {
    variable first_stage
    variable second_stage
    variable decided
    set solved [settle $table $part $vdd $sense $balance]
    set volts [dict get $solved volts]
    set notes [dict get $solved notes]
    set keys $first_stage
    if {$balance} {
        lappend keys {*}$second_stage
    }

    set rows {}
    foreach key $keys {
        set device [dict get $part $key]
        set name [dict get $device name]
        lassign [bias $device $volts] gate bulk drain
        set vds [expr {[polarity $device] * $drain}]
        set saturation [vdsat $table $device $gate $bulk $drain]
        set margin [expr {$vds - $saturation}]
        set state [expr {$margin >= 0 ? "saturation" : "triode"}]
        if {!$balance && $key in $decided} {
            append state " (decided)"
        }
        set note {}
        set least [lindex [vds_grid $table $device] 0]
        if {$vds < $least - 1e-9} {
            lappend note [format "VDS below the table grid, looked up at %g V" $least]
        }
        if {[dict exists $notes $name]} {
            lappend note {*}[dict get $notes $name]
        }
        lappend rows [list $name $vds $saturation $margin $state [join $note ", "]]
    }

    # Capacitance on A
    set mirror 0.0
    foreach {key name} {load_diode cgg_w load_mirror cgg_w pair_sense cgd_w} {
        set device [dict get $part $key]
        set mirror [expr {$mirror + [column $table $device [bias $device $volts] $name] \
            * [dict get $device w] * [dict get $device units]}]
    }
    set state_notes {}
    foreach row $rows {
        if {[lindex $row 0] in [list [dict get $part tail name] [dict get $part pair_sense name]]
                && [lindex $row 5] ne ""} {
            lappend state_notes "[lindex $row 0] [lindex $row 5]"
        }
    }
    set state [list [dict get $volts [dict get $part tail d]] [dict get $solved tail] $mirror \
        [join $state_notes ", "]]
    return [list [nodes $part $volts] $rows $state]
}

# Table path of a corner of lakesizer::sense::corners, as lakesizer tables names it
proc lakesizer::headroom::table_path {folder settings} {
    file join $folder "[dict get $settings process]_[format %g [dict get $settings temp]].tsv"
}

# Rows {corner sense_v device vds vdsat margin state note} and states
# {corner sense_v tail_v tail_a mirror_f note} at every corner, with SENSE
# at 0 V and at the trip point. Every table is loaded and checked for the
# vdsat column before the first solve.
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
    set states {}
    dict for {corner settings} $lakesizer::sense::corners {
        set table [dict get $tables [table_path $folder $settings]]
        set vdd [dict get $settings vdd]
        foreach sense [list 0.0 [expr {$vdd * $vtest_ratio}]] balance {0 1} {
            if {[catch {margins $table $part $vdd $sense $balance} result]} {
                error "headroom at $corner with SENSE at [format %g $sense] V: $result"
            }
            lassign $result node found state
            foreach row $found {
                lappend rows [list $corner $sense {*}$row]
            }
            lappend states [list $corner $sense {*}$state]
        }
    }
    dict create rows $rows states $states
}

# Rows of devices that must be in saturation
proc lakesizer::headroom::gated {rows} {
    lmap row $rows {
        if {[string match "*(decided)" [lindex $row 6]]} {
            continue
        }
        set row
    }
}

# Least gated margin of every corner, as corner -> row, in the order of the rows
proc lakesizer::headroom::least {rows} {
    set worst [dict create]
    foreach row [gated $rows] {
        set corner [lindex $row 0]
        if {![dict exists $worst $corner] || [lindex $row 5] < [lindex [dict get $worst $corner] 5]} {
            dict set worst $corner $row
        }
    }
    return $worst
}

# Message for the tightest gated row below zero, or an empty string
proc lakesizer::headroom::failure {rows} {
    set failed {}
    foreach row [gated $rows] {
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
        lappend lines [format "%-16s %7.3f V  %s with SENSE at %s V" $corner $margin $device [format %g $sense]]
    }
    return $lines
}

proc lakesizer::headroom::state_summary {states} {
    set lines {}
    foreach state $states {
        lassign $state corner sense tail current mirror note
        set line [format "%-16s SENSE %-5s TAIL %.3f V  tail %.3f uA  A %.1f fF" \
            $corner [format %g $sense] $tail [expr {$current * 1e6}] [expr {$mirror * 1e15}]]
        if {$note ne ""} {
            append line "  ($note)"
        }
        lappend lines $line
    }
    return $lines
}

proc lakesizer::headroom::field {text} {
    expr {$text eq "" ? "-" : $text}
}

proc lakesizer::headroom::table_text {rows source} {
    variable columns
    set lines [list "# generated by lakesizer headroom from $source" \
        "# vds and vdsat are magnitudes in V, and margin is vds less vdsat" \
        "# rows marked decided are out of saturation by design and do not gate" [join $columns \t]]
    foreach row $rows {
        lassign $row corner sense device vds saturation margin state note
        lappend lines [join [list $corner [format %g $sense] $device [format %.4f $vds] \
            [format %.4f $saturation] [format %.4f $margin] $state [field $note]] \t]
    }
    return [join $lines \n]\n
}

proc lakesizer::headroom::state_text {states source} {
    variable state_columns
    set lines [list "# generated by lakesizer headroom from $source" \
        "# mirror_ff is the gate capacitance of the mirror and the drain capacitance of the SENSE-side device on A" \
        [join $state_columns \t]]
    foreach state $states {
        lassign $state corner sense tail current mirror note
        lappend lines [join [list $corner [format %g $sense] [format %.4f $tail] \
            [format %.4f [expr {$current * 1e6}]] [format %.2f [expr {$mirror * 1e15}]] [field $note]] \t]
    }
    return [join $lines \n]\n
}
