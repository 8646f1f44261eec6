namespace eval lakesizer::layout {
    # gate is the Magic type that the generator paints under the gate and
    # poly_contact the distance from the gate edge to its contact centre, in
    # nm. Thick-oxide units are spaced 400 nm apart because Magic asks for
    # 370 nm between MV diffusion and tap (diff/tap.15b).
    variable models {
        nfet_01v8_lvt {kit sky130_fd_pr__nfet_01v8_lvt type n gate nmoslvt poly_contact 275 oxide thin gap 350}
        pfet_01v8_lvt {kit sky130_fd_pr__pfet_01v8_lvt type p gate pmoslvt poly_contact 320 oxide thin gap 350}
        nfet_03v3_nvt {kit sky130_fd_pr__nfet_03v3_nvt type n gate nnmos poly_contact 275 oxide thick gap 400}
    }

    # Tap layers by well type and oxide
    variable taps {
        n,thin {diffusion psd contact psc}
        p,thin {diffusion nsd contact nsc}
        n,thick {diffusion mvpsd contact mvpsc}
    }

    # Lengths in nm. The first group restates the generator's own geometry
    # for one finger with a top gate contact only.
    variable rule [dict create \
        diffusion_extension 290 \
        contact_offset 145 \
        stripe_half 115 \
        poly_bottom 130 \
        poly_contact_top 165 \
        tap_half 205 \
        tap_enclosure 120 \
        via_half 130 \
        track_pitch 500 \
        track_half 150 \
        track_clearance 250 \
        track_overhang 250 \
        trunk_pitch 500 \
        trunk_half 150 \
        trunk_clearance 500 \
        label_length 400 \
        well_margin 250 \
        well_spacing 1270 \
        ndiff_well_spacing 340 \
        row_gap_min 600 \
        edge_margin 300 \
        tap_reach 24000 \
    ]

    variable aspect 2.0 ;# longest side over shortest, preferred
}

proc lakesizer::layout::nm {value} {
    return [expr {round($value * 1000.0)}]
}

proc lakesizer::layout::um {value} {
    set text [format %.3f [expr {$value / 1000.0}]]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# PLACEMENT

# Devices are grouped by well: model type, oxide and body net.
proc lakesizer::layout::groups {devices ports} {
    variable models
    set groups [dict create]
    dict for {name device} $devices {
        set model [dict get $models [dict get $device model]]
        set key [list [dict get $model type] [dict get $model oxide] [dict get $device b]]
        dict lappend groups $key $name
    }
    # n groups first, then p groups whose body is a port, then the rest
    set order [lsort -command [list apply {{ports a b} {
        set rank {}
        foreach key [list $a $b] {
            lassign $key type oxide body
            lappend rank [expr {$type eq "n" ? 0 : ($body in $ports ? 1 : 2)}]
        }
        if {[lindex $rank 0] != [lindex $rank 1]} {
            return [expr {[lindex $rank 0] - [lindex $rank 1]}]
        }
        return [string compare $a $b]
    }} $ports] [dict keys $groups]]
    set result {}
    foreach key $order {
        lappend result $key [dict get $groups $key]
    }
    return $result
}

# Matched sets of a group, as pairs of device names. Two devices with the
# same role and the same model and size form a set.
proc lakesizer::layout::matched {devices names} {
    set roles [dict create]
    foreach name $names {
        if {[dict exists $devices $name role]} {
            dict lappend roles [dict get $devices $name role] $name
        }
    }
    set sets {}
    dict for {role members} $roles {
        if {$role eq "" || [llength $members] != 2} {
            continue
        }
        lassign $members first second
        set same 1
        foreach key {model w l units} {
            if {[dict get $devices $first $key] ne [dict get $devices $second $key]} {
                set same 0
            }
        }
        if {$same} {
            lappend sets $members
        }
    }
    return $sets
}

# Common-centroid rows of a matched set: ABBA along each row, and every
# second pair of rows the complement, so that one column becomes ABBA too.
proc lakesizer::layout::centroid {first second units rows} {
    set columns [expr {2 * $units / $rows}]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        set slots [pattern $first $second $columns]
        if {($row % 4) in {1 2}} {
            set slots [lmap slot $slots {expr {$slot eq $first ? $second : $first}}]
        }
        lappend result $slots
    }
    return $result
}

proc lakesizer::layout::pattern {first second length} {
    set slots {}
    for {set i 0} {$i < $length} {incr i} {
        lappend slots [expr {($i % 4) in {0 3} ? $first : $second}]
    }
    return $slots
}

# Row counts a matched set may take: one row below four units, then every
# even divisor of the slot count.
proc lakesizer::layout::row_counts {units} {
    set counts [expr {$units < 4 ? {1} : {}}]
    for {set rows 2} {$rows <= 2 * $units} {incr rows 2} {
        if {(2 * $units) % $rows == 0} {
            lappend counts $rows
        }
    }
    return $counts
}

proc lakesizer::layout::gap {devices name} {
    variable models
    return [dict get $models [dict get $devices $name model] gap]
}

proc lakesizer::layout::pitch {devices name} {
    variable rule
    return [expr {[nm [dict get $devices $name l]] + 2 * [dict get $rule diffusion_extension] \
        + [gap $devices $name]}]
}

proc lakesizer::layout::slots_width {devices slots} {
    variable rule
    set tap [expr {2 * [dict get $rule tap_half] + [gap $devices [lindex $slots 0]]}]
    set width [expr {2 * $tap + [llength [breaks $devices $slots]] * $tap}]
    foreach name $slots {
        incr width [pitch $devices $name]
    }
    return $width
}

# Slots that get a tap before them. Magic's latch-up rules keep every
# diffusion within 15 um of a tap, so a row of long units needs taps
# between them, not only at its ends.
proc lakesizer::layout::breaks {devices slots} {
    variable rule
    set found {}
    set run 0
    set index 0
    foreach name $slots {
        set pitch [pitch $devices $name]
        if {$run > 0 && $run + $pitch > [dict get $rule tap_reach]} {
            lappend found $index
            set run 0
        }
        incr run $pitch
        incr index
    }
    return $found
}

# Rows of slots, bottom first, each no wider than target where possible. A
# matched set takes the fewest rows that fit, and other devices fill the
# rows first fit. A row is {key slots pair}, pair naming the matched set whose
# rows must stay evenly spaced.
proc lakesizer::layout::rows {devices ports target} {
    set rows {}
    dict for {key names} [groups $devices $ports] {
        set group {}
        set sets [matched $devices $names]
        set loose {}
        foreach pair $sets {
            lassign $pair first second
            set units [dict get $devices $first units]
            set counts [row_counts $units]
            set count [lindex $counts end]
            foreach candidate $counts {
                set columns [expr {2 * $units / $candidate}]
                if {[slots_width $devices [lrepeat $columns $first]] <= $target} {
                    set count $candidate
                    break
                }
            }
            set arrangement [centroid $first $second $units $count]
            if {$count == 1} {
                lappend loose [lindex $arrangement 0]
                continue
            }
            foreach slots $arrangement {
                lappend group [list $key $slots $pair]
            }
        }
        set paired [concat {*}$sets]
        foreach name $names {
            if {$name ni $paired} {
                lappend loose [lrepeat [dict get $devices $name units] $name]
            }
        }
        foreach slots $loose {
            set pieces [list $slots]
            if {[fit $devices $group $slots $target] < 0 && [llength $slots] > 1
                    && [lindex $slots 0] eq [lindex $slots end]} {
                set pieces [lmap slot $slots {list $slot}]
            }
            foreach piece $pieces {
                set index [fit $devices $group $piece $target]
                if {$index < 0} {
                    lappend group [list $key $piece {}]
                } else {
                    lset group $index 1 [concat [lindex $group $index 1] $piece]
                }
            }
        }
        lappend rows {*}$group
    }
    return $rows
}

proc lakesizer::layout::fit {devices group slots target} {
    set index 0
    foreach row $group {
        if {[slots_width $devices [concat [lindex $row 1] $slots]] <= $target} {
            return $index
        }
        incr index
    }
    return -1
}

# Row widths worth trying: from the widest single unit to everything in
# one row, in steps of about five percent.
proc lakesizer::layout::targets {devices} {
    set low 0
    set high 0
    dict for {name device} $devices {
        set low [expr {max($low, [slots_width $devices [list $name]])}]
        incr high [expr {[dict get $device units] * [pitch $devices $name]}]
    }
    set high [expr {max($low, $high)}]
    set targets {}
    for {set width $low} {$width < $high} {set width [expr {round($width * 1.05) + 10}]} {
        lappend targets $width
    }
    lappend targets $high
    return $targets
}

# ROUTING PLAN

# Every row has a channel of gate tracks above it and one of diffusion
# tracks below it, one metal2 track for each net. Terminals drop to their
# track in metal1, and nets on more than one track are joined by a metal1
# trunk beside the rows. Of the row widths tried, the one giving the
# smallest cell no more than twice as long as it is wide is kept.
proc lakesizer::layout::plan {sizes cell} {
    variable aspect
    set entry [lakesizer::sizes::check_cell $sizes $cell]
    set best {}
    foreach target [targets [dict get $entry devices]] {
        set candidate [build $cell $entry $target]
        lassign [dict get $candidate bbox] x0 y0 x1 y1
        set width [expr {double($x1 - $x0)}]
        set height [expr {double($y1 - $y0)}]
        set cost [list [expr {max($width / $height, $height / $width) > $aspect}] \
            [expr {$width * $height}]]
        if {$best eq "" || [lindex $cost 0] < [lindex $lowest 0]
                || ([lindex $cost 0] == [lindex $lowest 0] && [lindex $cost 1] < [lindex $lowest 1])} {
            set best $candidate
            set lowest $cost
        }
    }
    return [add_capacitors $best $entry]
}

# CAPACITORS

# Every capacitor of the cell goes above the rows, centred on them. The
# bottom net's trunk rises to a via stack up to metal3, which runs across to
# the centre and up into the bottom plate. The top net's trunk rises higher
# to a stack up to metal4, which goes round the capacitor's left side into
# the top plate, away from the bottom plate's metal4 strip on the right.
proc lakesizer::layout::add_capacitors {plan entry} {
    dict set plan capacitors {}
    dict set plan stacks {}
    if {![dict exists $entry capacitors]} {
        return $plan
    }
    lassign [dict get $plan bbox] left bottom right height
    set labels [dict get $plan labels]
    set paint [dict get $plan paint]
    set base $height
    dict for {name capacitor} [dict get $entry capacitors] {
        set trunks [dict create]
        foreach terminal {top bottom} {
            set net [dict get $capacitor $terminal]
            if {![dict exists $labels $net] || [lindex [dict get $labels $net] 0] ne "metal1"} {
                error "capacitor $name of [dict get $plan cell]: net $net has no metal1 trunk to reach"
            }
            lassign [dict get $labels $net] - x0 y0 x1 y1
            dict set trunks $terminal [list [expr {($x0 + $x1) / 2}] $y1]
        }
        lassign [dict get $trunks bottom] bottom_x bottom_end
        lassign [dict get $trunks top] top_x top_end
        set half [expr {[nm [dict get $capacitor w]] / 2}]
        set bottom_y [expr {$base + 800}]
        set top_y [expr {$base + 2300}]
        set centre_x [expr {($left + $right) / 2}]
        set centre_y [expr {$top_y + 1500 + $half + 200 + 1000}]
        set plate_bottom [expr {$centre_y - $half - 200}]
        set side_x [expr {$centre_x - $half - 2000}]

        # Trunks up to their stacks
        lappend paint [list metal1 [expr {$bottom_x - 150}] $bottom_end [expr {$bottom_x + 150}] \
            [expr {$bottom_y + 200}]]
        lappend paint [list metal1 [expr {$top_x - 150}] $top_end [expr {$top_x + 150}] [expr {$top_y + 200}]]
        dict lappend plan stacks [list $bottom_x $bottom_y metal3] [list $top_x $top_y metal4]

        # Bottom plate in metal3
        lappend paint [list metal3 [expr {min($bottom_x, $centre_x) - 200}] [expr {$bottom_y - 200}] \
            [expr {max($bottom_x, $centre_x) + 200}] [expr {$bottom_y + 200}]]
        lappend paint [list metal3 [expr {$centre_x - 200}] [expr {$bottom_y - 200}] [expr {$centre_x + 200}] \
            [expr {$plate_bottom + 100}]]

        # Top plate in metal4, round the left side
        lappend paint [list metal4 [expr {min($top_x, $side_x) - 200}] [expr {$top_y - 200}] \
            [expr {max($top_x, $side_x) + 200}] [expr {$top_y + 200}]]
        lappend paint [list metal4 [expr {$side_x - 200}] [expr {$top_y - 200}] [expr {$side_x + 200}] \
            [expr {$centre_y + 200}]]
        lappend paint [list metal4 [expr {$side_x - 200}] [expr {$centre_y - 200}] \
            [expr {$centre_x - $half - 535 + 500}] [expr {$centre_y + 200}]]

        dict lappend plan capacitors [list $name [dict get $capacitor w] $centre_x $centre_y]
        set left [expr {min($left, $side_x - 500)}]
        set right [expr {max($right, $centre_x + $half + 930 + 500)}]
        set base [expr {$centre_y + $half + 200}]
    }
    dict set plan paint $paint
    dict set plan bbox [list $left $bottom $right [expr {$base + 300}]]
    return $plan
}

proc lakesizer::layout::build {cell entry target} {
    variable models
    variable taps
    variable rule
    set devices [dict get $entry devices]
    foreach key [dict keys $rule] {
        set $key [dict get $rule $key]
    }

    set rows [rows $devices [dict get $entry ports] $target]
    set widest [tcl::mathfunc::max {*}[lmap row $rows {slots_width $devices [lindex $row 1]}]]
    set records [lmap row $rows {arrange $devices $row}]
    lassign [stack $records] records tracks height

    # Units and taps with their drops
    set units {}
    set tap_list {}
    set paint {}
    set vias {}
    set drops [dict create]
    set counters [dict create]
    foreach record $records {
        lassign [dict get $record key] type oxide body
        set base [dict get $record base]
        set gate_channel [dict get $record gate_channel]
        set diffusion_channel [dict get $record diffusion_channel]
        foreach item [dict get $record items] {
            if {[lindex $item 0] eq "tap"} {
                set x [lindex $item 1]
                lappend tap_list [list [dict get $taps $type,$oxide] $x $base \
                    [expr {$base + [dict get $record height]}] $body]
                set track [dict get $tracks $diffusion_channel $body]
                lappend paint [list metal1 [expr {$x - $stripe_half}] [expr {$track - $via_half}] \
                    [expr {$x + $stripe_half}] [expr {$base + $tap_enclosure}]]
                lappend vias [list $x $track]
                dict lappend drops [list $diffusion_channel $body] $x
                continue
            }
            lassign $item - x name
            set device [dict get $devices $name]
            set model [dict get $models [dict get $device model]]
            set length [nm [dict get $device l]]
            set width [nm [dict get $device w]]
            dict incr counters $name
            lappend units [list $name [dict get $counters $name] [dict get $model kit] \
                [dict get $model gate] [dict get $device w] [dict get $device l] $x $base]
            set offset [expr {$length / 2 + $contact_offset}]
            foreach terminal {d s} side {-1 1} {
                set net [dict get $device $terminal]
                set stripe [expr {$x + $side * $offset}]
                set track [dict get $tracks $diffusion_channel $net]
                lappend paint [list metal1 [expr {$stripe - $stripe_half}] [expr {$track - $via_half}] \
                    [expr {$stripe + $stripe_half}] [expr {$base + min($width, 2 * $stripe_half)}]]
                lappend vias [list $stripe $track]
                dict lappend drops [list $diffusion_channel $net] $stripe
            }
            set net [dict get $device g]
            set contact [expr {$base + $width + [dict get $model poly_contact]}]
            set track [dict get $tracks $gate_channel $net]
            lappend paint [list metal1 [expr {$x - $stripe_half}] $contact \
                [expr {$x + $stripe_half}] [expr {$track + $via_half}]]
            lappend vias [list $x $track]
            dict lappend drops [list $gate_channel $net] $x
        }
    }

    # Trunks on the side nearer the mean of their drops
    set sides [dict create left {} right {}]
    foreach net [lsort -unique [lmap key [dict keys $drops] {lindex $key 1}]] {
        set keys [lsearch -all -inline -index 1 -exact [dict keys $drops] $net]
        if {[llength $keys] < 2} {
            continue
        }
        set xs [concat {*}[lmap key $keys {dict get $drops $key}]]
        set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
        dict lappend sides [expr {$mean < $widest / 2.0 ? "left" : "right"}] [list $net $mean]
    }
    set trunks [dict create]
    set position 0
    foreach item [lsort -real -index 1 [dict get $sides left]] {
        dict set trunks [lindex $item 0] [expr {-$trunk_clearance - $position * $trunk_pitch}]
        incr position
    }
    set left [expr {-$trunk_clearance - max(0, $position - 1) * $trunk_pitch - $trunk_half - $edge_margin}]
    set position 0
    foreach item [lsort -real -decreasing -index 1 [dict get $sides right]] {
        dict set trunks [lindex $item 0] [expr {$widest + $trunk_clearance + $position * $trunk_pitch}]
        incr position
    }
    set right [expr {$widest + $trunk_clearance + max(0, $position - 1) * $trunk_pitch \
        + $trunk_half + $edge_margin}]

    # Tracks, trunks and labels
    set labels [dict create]
    set spans [dict create]
    dict for {key xs} $drops {
        lassign $key channel net
        set y [dict get $tracks $channel $net]
        if {[dict exists $trunks $net]} {
            lappend xs [dict get $trunks $net]
            lappend vias [list [dict get $trunks $net] $y]
            dict lappend spans $net $y
        }
        set low [expr {[tcl::mathfunc::min {*}$xs] - $track_overhang}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + $track_overhang}]
        lappend paint [list metal2 $low [expr {$y - $track_half}] $high [expr {$y + $track_half}]]
        if {![dict exists $trunks $net] && ![dict exists $labels $net]} {
            dict set labels $net [list metal2 $low [expr {$y - $track_half}] \
                [expr {$low + $label_length}] [expr {$y + $track_half}]]
        }
    }
    dict for {net x} $trunks {
        set ys [dict get $spans $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - $track_overhang}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + $track_overhang}]
        lappend paint [list metal1 [expr {$x - $trunk_half}] $low [expr {$x + $trunk_half}] $high]
        dict set labels $net [list metal1 [expr {$x - $trunk_half}] [expr {$high - $label_length}] \
            [expr {$x + $trunk_half}] $high]
    }

    return [dict create cell $cell ports [dict get $entry ports] units $units taps $tap_list \
        wells [wells $records] paint $paint vias $vias labels $labels \
        bbox [list $left 0 $right $height]]
}

# One row placed in x, with a tap at each end. Rows start at the left edge,
# so the columns of a matched set line up from row to row.
proc lakesizer::layout::arrange {devices row} {
    variable models
    variable rule
    set tap_half [dict get $rule tap_half]
    lassign $row key slots matched
    lassign $key type oxide body
    set x 0
    set left $x
    set items [list [list tap [expr {$x + $tap_half}]]]
    incr x [expr {2 * $tap_half + [gap $devices [lindex $slots 0]]}]
    set height 0
    set top 0
    set gates {}
    set diffusions [list $body]
    set breaks [breaks $devices $slots]
    set index 0
    foreach name $slots {
        if {$index in $breaks} {
            lappend items [list tap [expr {$x + $tap_half}]]
            incr x [expr {2 * $tap_half + [gap $devices $name]}]
        }
        incr index
        set device [dict get $devices $name]
        set model [dict get $models [dict get $device model]]
        set width [nm [dict get $device w]]
        lappend items [list unit [expr {$x + [nm [dict get $device l]] / 2 \
            + [dict get $rule diffusion_extension]}] $name]
        incr x [pitch $devices $name]
        set height [expr {max($height, $width)}]
        set top [expr {max($top, $width + [dict get $model poly_contact] \
            + [dict get $rule poly_contact_top])}]
        lappend gates [dict get $device g]
        lappend diffusions [dict get $device d] [dict get $device s]
    }
    lappend items [list tap [expr {$x + $tap_half}]]
    return [dict create key $key matched $matched items $items height $height top $top \
        gates [lsort -unique $gates] diffusions [lsort -unique $diffusions] \
        left $left right [expr {$x + 2 * $tap_half}]]
}

# Rows and channels in y, bottom first. Each channel holds the gate tracks
# of the row below it and the diffusion tracks of the row above it, and is
# widened where the rows are in different wells. The rows of a matched set
# are spaced evenly, so that the centroids of its devices stay together.
proc lakesizer::layout::stack {records} {
    variable rule
    set clearance [dict get $rule track_clearance]
    set pitch [dict get $rule track_pitch]
    set count [llength $records]

    # Channel heights
    set heights {}
    for {set index 0} {$index <= $count} {incr index} {
        set below [expr {$index > 0 ? [lindex $records $index-1] : {}}]
        set above [expr {$index < $count ? [lindex $records $index] : {}}]
        set needed [expr {($below eq "" ? 0 : $clearance) + ($above eq "" ? 0 : $clearance)}]
        set used [expr {($below eq "" ? 0 : [llength [dict get $below gates]]) \
            + ($above eq "" ? 0 : [llength [dict get $above diffusions]])}]
        if {$used} {
            incr needed [expr {($used - 1) * $pitch}]
        }
        if {$below ne "" && $above ne ""} {
            set needed [expr {max($needed, [row_gap $below $above])}]
        }
        lappend heights $needed
    }

    # Even spacing inside matched sets
    set runs [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set matched [dict get [lindex $records $index] matched]
        if {$matched ne ""} {
            dict lappend runs $matched $index
        }
    }
    dict for {matched indices} $runs {
        set top [tcl::mathfunc::max {*}[lmap index $indices {dict get [lindex $records $index] top}]]
        foreach index $indices {
            lset records $index [dict replace [lindex $records $index] top $top]
        }
        set inner [lrange $indices 1 end]
        if {[llength $inner]} {
            set height [tcl::mathfunc::max {*}[lmap index $inner {lindex $heights $index}]]
            foreach index $inner {
                lset heights $index $height
            }
        }
    }

    # Tracks and row bases
    set tracks [dict create]
    set y [dict get $rule edge_margin]
    for {set index 0} {$index <= $count} {incr index} {
        set below [expr {$index > 0 ? [lindex $records $index-1] : {}}]
        set above [expr {$index < $count ? [lindex $records $index] : {}}]
        set lower [expr {$below eq "" ? {} : [dict get $below gates]}]
        set upper [expr {$above eq "" ? {} : [dict get $above diffusions]}]
        set end [expr {$y + [lindex $heights $index]}]

        if {$below ne ""} {
            set channel [expr {2 * $index - 1}]
            set position [expr {$y + $clearance}]
            foreach net $lower {
                dict set tracks $channel $net $position
                incr position $pitch
            }
            lset records $index-1 [dict replace $below gate_channel $channel]
        }
        if {$above eq ""} {
            set y $end
            continue
        }
        set channel [expr {2 * $index}]
        set position [expr {$end - $clearance - ([llength $upper] - 1) * $pitch}]
        foreach net $upper {
            dict set tracks $channel $net $position
            incr position $pitch
        }
        set base [expr {$end + [dict get $rule poly_bottom]}]
        set base [expr {$base + (5 - $base % 5) % 5}]
        lset records $index [dict replace $above diffusion_channel $channel base $base]
        set y [expr {$base + [dict get $above top]}]
    }
    return [list $records $tracks [expr {$y + [dict get $rule edge_margin]}]]
}

# Rows of different wells keep the well spacing between them.
proc lakesizer::layout::row_gap {below above} {
    variable rule
    set lower [lindex [dict get $below key] 0]
    set upper [lindex [dict get $above key] 0]
    set gap [dict get $rule row_gap_min]
    if {[dict get $below key] eq [dict get $above key]} {
        return $gap
    }
    set margin [dict get $rule well_margin]
    if {$lower eq "p" && $upper eq "p"} {
        set gap [expr {max($gap, 2 * $margin + [dict get $rule well_spacing])}]
    } elseif {$lower ne $upper} {
        set gap [expr {max($gap, $margin + [dict get $rule ndiff_well_spacing])}]
    }
    return $gap
}

# One n-well over every run of rows of the same p group.
proc lakesizer::layout::wells {records} {
    variable rule
    set margin [dict get $rule well_margin]
    set wells {}
    set count [llength $records]
    set index 0
    while {$index < $count} {
        set key [dict get [lindex $records $index] key]
        set last $index
        while {$last + 1 < $count && [dict get [lindex $records $last+1] key] eq $key} {
            incr last
        }
        if {[lindex $key 0] eq "p"} {
            set run [lrange $records $index $last]
            set left [tcl::mathfunc::min {*}[lmap record $run {dict get $record left}]]
            set right [tcl::mathfunc::max {*}[lmap record $run {dict get $record right}]]
            set low [expr {[dict get [lindex $run 0] base] - [dict get $rule poly_bottom]}]
            set high [expr {[dict get [lindex $run end] base] + [dict get [lindex $run end] top]}]
            lappend wells [list nwell [expr {$left - $margin}] [expr {$low - $margin}] \
                [expr {$right + $margin}] [expr {$high + $margin}]]
        }
        set index [expr {$last + 1}]
    }
    return $wells
}

# SCRIPT

proc lakesizer::layout::script {plan source} {
    set cell [dict get $plan cell]
    set lines [list "# generated by lakesizer layout from $source, do not edit"]
    lappend lines "" "set cell $cell" "set folder build/layout" "units internal" ""
    lappend lines {*}[split [string trim {
# HELPERS
proc area {x0 y0 x1 y1} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3fum $value}]
}

proc unit {name model gate parameters x y} {
    set child ${::cell}_$name
    cellname create $child
    pushstack $child
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $parameters \
        {nf 1 m 1 guard 0 topc 1 botc 0}]
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $gate
    lassign [select bbox] x0 y0 x1 y1
    select clear
    popstack
    # The generator rounds its own offset, so the instance is placed by the
    # bottom edge of the gate that it actually drew.
    getcell $child child [format %.3fum [expr {($x0 + $x1) / 400.0}]] \
        [format %.3fum [expr {$y0 / 200.0}]] parent ${x}um ${y}um
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

proc via {x y} {
    area [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc tap {diffusion contact x y0 y1} {
    rect $diffusion [expr {$x - 0.205}] $y0 [expr {$x + 0.205}] $y1
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.12}]
    rect locali [expr {$x - 0.085}] [expr {$y0 + 0.04}] [expr {$x + 0.085}] [expr {$y1 - 0.04}]
    area [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.12}]
    sky130::mcon_draw vert
}

proc pin {name index layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}
}] \n]
    lappend lines "" "cellname create \${cell}_units" "load \${cell}_units" ""

    lappend lines "# UNITS"
    foreach unit [dict get $plan units] {
        lassign $unit name number model gate w l x y
        lappend lines [format "unit %s_%d %s %s {w %s l %s} %s %s" $name $number $model $gate $w $l \
            [um $x] [um $y]]
    }

    lappend lines "" "# TAPS"
    foreach tap [dict get $plan taps] {
        lassign $tap layers x y0 y1 net
        lappend lines [format "tap %s %s %s %s %s" [dict get $layers diffusion] \
            [dict get $layers contact] [um $x] [um $y0] [um $y1]]
    }

    lappend lines "" "# WELLS"
    foreach well [dict get $plan wells] {
        lappend lines [rect_line $well]
    }

    lappend lines "" "# WIRING"
    foreach item [dict get $plan paint] {
        lappend lines [rect_line $item]
    }
    foreach via [dict get $plan vias] {
        lassign $via x y
        lappend lines "via [um $x] [um $y]"
    }

    # Capacitors from the kit's generator, at their own origin, and the
    # stacks that reach their plates
    if {[llength [dict get $plan capacitors]]} {
        lappend lines "" "# CAPACITORS" {*}[split [string trim {
proc capacitor {name side x y} {
    set child ${::cell}_$name
    cellname create $child
    pushstack $child
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side]]
    popstack
    getcell $child child 0um 0um parent ${x}um ${y}um
}

proc square {x y half} {
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal1 up to metal3, or to metal4
proc stack {x y top} {
    via $x $y
    square $x $y 0.15
    sky130::via2_draw
    square $x $y 0.3
    paint metal3
    if {$top eq "metal4"} {
        square $x $y 0.2
        sky130::via3_draw
    }
}
}] \n]
        foreach capacitor [dict get $plan capacitors] {
            lassign $capacitor name side x y
            lappend lines [format "capacitor %s %s %s %s" $name $side [um $x] [um $y]]
        }
        foreach stack [dict get $plan stacks] {
            lassign $stack x y top
            lappend lines "stack [um $x] [um $y] $top"
        }
    }

    lappend lines "" "# FLAT CELL AND PORTS" "flatten \$cell" "load \$cell" "cellname delete \${cell}_units"
    set ports [dict get $plan ports]
    set labels [dict get $plan labels]
    set nets [concat $ports [lsort [lmap net [dict keys $labels] {expr {$net in $ports ? [continue] : $net}}]]]
    foreach net $nets {
        lassign [dict get $labels $net] layer x0 y0 x1 y1
        set index [expr {[lsearch -exact $ports $net] + 1}]
        lappend lines [format "pin %s %d %s %s %s %s %s" $net $index $layer [um $x0] [um $y0] \
            [um $x1] [um $y1]]
    }

    lappend lines "" "# OUTPUT" {*}[lakesizer::layout::output_lines]
    return [join $lines \n]\n
}

# Last lines of every layout script: the GDS and the .mag written aside and
# renamed together
proc lakesizer::layout::output_lines {} {
    split [string trim {
set temporary $folder/.$cell.tmp
file delete -force $temporary
file mkdir $temporary
# The GDS goes first because save renames the cell after its path.
gds write $temporary/$cell.gds
save $temporary/$cell
file rename -force $temporary/$cell.gds $folder/$cell.gds
file rename -force $temporary/$cell.mag $folder/$cell.mag
file delete -force $temporary
quit -noprompt
}] \n
}

proc lakesizer::layout::rect_line {item} {
    lassign $item layer x0 y0 x1 y1
    return [format "rect %s %s %s %s %s" $layer [um $x0] [um $y0] [um $x1] [um $y1]]
}

# FILES AND MAGIC

proc lakesizer::layout::text {sizes cell source} {
    return [script [plan $sizes $cell] $source]
}

proc lakesizer::layout::write {sizes cell path source} {
    return [lakesizer::files::write_text $path [text $sizes $cell $source]]
}

# Runs a layout script from the project root. Old outputs are removed first,
# so a failed run never leaves a layout behind.
proc lakesizer::layout::run {script} {
    lakesizer::files::check_input $script "layout script"
    set cell [file rootname [file tail $script]]
    set folder build/layout
    set outputs [list $folder/$cell.gds $folder/$cell.mag]
    file delete -force {*}$outputs $folder/.$cell.tmp
    file mkdir $folder
    set command [list magic -dnull -noconsole -rcfile [lakesizer::kit::magicrc] $script]
    set failed [catch {exec {*}$command < /dev/null 2>@1} log]
    set problem ""
    if {$failed} {
        set problem "Magic failed"
    } elseif {[regexp {Error parsing [^\n]*} $log line]} {
        set problem "Magic stopped: $line"
    } else {
        foreach output $outputs {
            if {![file exists $output] || [file size $output] == 0} {
                set problem "Magic wrote no $output"
                break
            }
        }
    }
    if {$problem ne ""} {
        file delete -force {*}$outputs $folder/.$cell.tmp
        set tail [join [lrange [split [string trim $log] \n] end-9 end] \n]
        error "layout of $cell from $script: $problem\n$tail"
    }
    return $outputs
}
