namespace eval lakesizer::capacitors {
    variable defaults {
        cell capsensor_capacitors
        ports {SENSE RAMP RST VSS}
        rows 3
        columns 5
        gap 1.4
        track 0.5
        strap 3.2
        ring_margin 2.0
        ring_width 0.41
        switch {device nfet_01v8_lvt l 0.5 tau 50e-9 process ss vdd 1.0 vds 0.05}
        leakage {process ff temp 85 vds 0.3}
    }
    variable switch_grid 0.01           ;# um
    variable tolerances {fringe 0.1 wiring 1.0}     ;# fF, extracted against assumed
}

# GEOMETRY

# One square cap_mim_m3_1 of side (um) as Magic's generator draws it, in um
# from its origin: the met3 bottom plate, the met4 over the top plate, the
# met4 strip on the bottom plate's via3 column and the centre of the top
# plate's met4
proc lakesizer::capacitors::drawn {side} {
    set half [expr {$side / 2.0}]
    dict create \
        plate [list [expr {-$half - 0.93}] [expr {-$half - 0.2}] [expr {$half + 0.93}] [expr {$half + 0.2}]] \
        top [list [expr {-$half - 0.535}] [expr {-$half + 0.195}] [expr {$half - 0.925}] [expr {$half - 0.195}]] \
        strip [list [expr {$half + 0.43}] [expr {-$half - 0.14}] [expr {$half + 0.91}] [expr {$half + 0.14}]] \
        centre -0.73
}

# ARRAY

# Unit classes on the grid with its dummy ring, bottom row first. C2 takes
# the centre row and the centre column, C1 the rest, so both are point
# symmetric about the centre and their centroids coincide.
proc lakesizer::capacitors::classes {rows columns n1 n2} {
    if {$rows % 2 == 0 || $columns % 2 == 0} {
        error "array of $rows by $columns has no centre unit"
    }
    set middle_row [expr {$rows / 2}]
    set middle_column [expr {$columns / 2}]
    set grid {}
    set counts [dict create C1 0 C2 0]
    for {set i 0} {$i < $rows + 2} {incr i} {
        set row {}
        for {set j 0} {$j < $columns + 2} {incr j} {
            if {$i == 0 || $j == 0 || $i == $rows + 1 || $j == $columns + 1} {
                lappend row dummy
                continue
            }
            set class [expr {$i - 1 == $middle_row || $j - 1 == $middle_column ? "C2" : "C1"}]
            dict incr counts $class
            lappend row $class
        }
        lappend grid $row
    }
    if {[dict get $counts C1] != $n1 || [dict get $counts C2] != $n2} {
        error "array of $rows by $columns gives [dict get $counts C1] units of C1 and\
            [dict get $counts C2] of C2, not $n1 and $n2"
    }
    return $grid
}

# Side in um of the trim beside C2 on the 10 nm grid, from the trim table
# of lakesizer equations; 0 when the table asks for no trim
proc lakesizer::capacitors::trim_side {path} {
    set text [lakesizer::files::read_text $path "trim table"]
    if {![regexp -line {^# trim_side_um = (\S+)$} $text -> side]} {
        error "trim table $path has no line trim_side_um"
    }
    lakesizer::files::number $side "trim_side_um of $path" 0
    if {$side > 0 && $side < 2.0} {
        error "trim table $path asks for a $side um trim, below the 2 um least side of cap_mim_m3_1"
    }
    return [format %.2f $side]
}

# SWITCH

# Width of the reset switch from the table of its sizing corner. Its
# on-resistance comes from ID/W at VGS = VDD and the least VDS of the grid,
# and it must hold R times C at tau or less for the capacitance given.
proc lakesizer::capacitors::switch_size {table settings capacitance} {
    variable switch_grid
    dict with settings {}
    foreach {name value} [list l $l tau $tau vdd $vdd vds $vds] {
        lakesizer::files::number $value "switch $name" 0
    }
    lakesizer::files::number $capacitance "switch load" 0
    foreach {name value} [list l $l tau $tau vds $vds] {
        if {$value <= 0} {
            error "switch $name is $value, not a positive value"
        }
    }
    set density [lakesizer::tables::lookup $table $device $l 0 $vds vgs $vdd id_w]
    lakesizer::files::number $density "switch ID/W at VGS $vdd V" 0
    if {$density <= 0} {
        error "switch ID/W at VGS $vdd V and VDS $vds V is $density A/um, so it never conducts"
    }
    set resistance_um [expr {$vds / $density}]
    set needed [expr {$resistance_um * $capacitance / $tau}]
    set steps [expr {int(ceil($needed / $switch_grid - 1e-9))}]
    set width [expr {max($steps * $switch_grid, $lakesizer::size::narrowest)}]
    set width [format %.2f $width]
    set resistance [expr {$resistance_um / $width}]
    dict create device $device w $width l $l resistance $resistance \
        tau [expr {$resistance * $capacitance}] load $capacitance needed_w $needed
}

# Off current of the switch at the leakage corner, A
proc lakesizer::capacitors::switch_leakage {table size vds} {
    set density [lakesizer::tables::lookup $table [dict get $size device] [dict get $size l] 0 $vds vgs 0 id_w]
    lakesizer::files::number $density "switch off ID/W" 0
    expr {$density * [dict get $size w]}
}

# PLAN

# Everything the netlist and the layout need: the grid of units with their
# centres, the switch, the trim and the ring. Lengths in um.
proc lakesizer::capacitors::plan {given} {
    variable defaults
    set settings [lakesizer::files::merge_options $defaults [dict remove $given unit n1 n2 side trim switch_size] \
        capacitors]
    foreach key {unit n1 n2 side trim switch_size} {
        if {![dict exists $given $key]} {
            error "capacitor plan needs $key"
        }
    }
    dict with settings {}
    set side [dict get $given side]
    set size [dict get $given switch_size]
    set grid [classes $rows $columns [dict get $given n1] [dict get $given n2]]
    lakesizer::files::number $side "unit side" 2.0 30.0
    set trim [dict get $given trim]
    if {$trim != 0} {
        lakesizer::files::number $trim "trim side" 2.0 30.0
    }

    # UNIT CENTRES
    lassign [dict get [drawn $side] plate] left bottom right top
    set pitch_x [expr {$right - $left + $gap}]
    set pitch_y [expr {$top - $bottom + $gap}]
    set units {}
    set i 0
    foreach row $grid {
        set j 0
        foreach class $row {
            lappend units [dict create class $class row $i column $j \
                x [expr {$j * $pitch_x}] y [expr {$i * $pitch_y}]]
            incr j
        }
        incr i
    }
    set last_row [expr {$rows + 1}]
    set last_column [expr {$columns + 1}]
    set array_box [list [expr {$left}] [expr {$bottom}] \
        [expr {$last_column * $pitch_x + $right}] [expr {$last_row * $pitch_y + $top}]]

    dict create cell $cell ports $ports grid $grid units $units pitch_x $pitch_x pitch_y $pitch_y \
        side $side unit [dict get $given unit] trim [dict get $given trim] switch $size \
        array_box $array_box settings $settings
}

# DESIGN

# Plan of the pair from the tables folder and the trim table. The switch is
# sized on the ss table with C1, C2 and the trim at cap-high, and its leakage
# read from the ff 85 C one. Returns the plan, the lines to print and the
# source named in the views.
proc lakesizer::capacitors::design {folder trim_path} {
    variable defaults
    set switch [dict get $defaults switch]
    set leakage [dict get $defaults leakage]
    set sizing [file join $folder [dict get $switch process]_27.tsv]
    set hot [file join $folder [dict get $leakage process]_[dict get $leakage temp].tsv]
    set pair $lakesizer::equations::pair
    set kit [lakesizer::equations::mim_parameters]
    set high [dict get $kit high]
    set side [format %.2f [lakesizer::equations::mim_side [dict get $kit nom] [dict get $pair unit]]]
    set units [expr {[dict get $pair n1] + [dict get $pair n2]}]
    set trim [trim_side $trim_path]
    set load [expr {$units * [lakesizer::equations::mim_capacitance $high $side]}]
    if {$trim > 0} {
        set load [expr {$load + [lakesizer::equations::mim_capacitance $high $trim]}]
    }

    set size [switch_size [lakesizer::tables::load $sizing] $switch $load]
    set off [switch_leakage [lakesizer::tables::load $hot] $size [dict get $leakage vds]]
    set plan [plan [dict merge $pair [dict create side $side trim $trim switch_size $size]]]

    set lines {}
    lappend lines [format "capacitor pair: %d units of %.2f um (%g fF), %d in C1 and %d in C2, trim %s" \
        $units $side [expr {[dict get $pair unit] * 1e15}] [dict get $pair n1] [dict get $pair n2] \
        [expr {$trim > 0 ? "[format %.2f $trim] um" : "none"}]]
    lappend lines [format "reset switch: %s w %s l %s, %.1f kohm at %s %.1f V, tau %.2f ns with %.1f fF\
        (cap-high), limit %g ns" [dict get $size device] [dict get $size w] [dict get $size l] \
        [expr {[dict get $size resistance] / 1e3}] [dict get $switch process] [dict get $switch vdd] \
        [expr {[dict get $size tau] * 1e9}] [expr {$load * 1e15}] [expr {[dict get $switch tau] * 1e9}]]
    lappend lines [format "off leakage at %s %s C and VDS %g V: %.2f pA" [dict get $leakage process] \
        [dict get $leakage temp] [dict get $leakage vds] [expr {$off * 1e12}]]
    dict create plan $plan lines $lines source "$sizing and $trim_path"
}

# NETLIST

proc lakesizer::capacitors::netlist {plan source} {
    set cell [dict get $plan cell]
    set side [format %g [dict get $plan side]]
    set lines [list "* generated by lakesizer capacitors from $source, do not edit"]
    lappend lines ".subckt $cell [join [dict get $plan ports]]"
    set count [dict create C1 0 C2 0 dummy 0]
    foreach unit [dict get $plan units] {
        set class [dict get $unit class]
        dict incr count $class
        switch -- $class {
            C1 {set nets {SENSE RAMP}}
            C2 {set nets {SENSE VSS}}
            dummy {set nets {VSS VSS}}
        }
        set name [expr {$class eq "dummy" ? "XD" : "X$class"}]_[dict get $count $class]
        lappend lines "$name [join $nets] sky130_fd_pr__cap_mim_m3_1 w=$side l=$side mf=1"
    }
    set trim [dict get $plan trim]
    if {$trim > 0} {
        set trim [format %g $trim]
        lappend lines "XCT SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=$trim l=$trim mf=1"
    }
    set size [dict get $plan switch]
    lappend lines "XMR SENSE RST VSS VSS sky130_fd_pr__[dict get $size device]\
        w=[format %g [dict get $size w]] l=[format %g [dict get $size l]] mult=1 m=1"
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

# LAYOUT

proc lakesizer::capacitors::box_line {layer x0 y0 x1 y1} {
    format "rect %s %.3f %.3f %.3f %.3f" $layer $x0 $y0 $x1 $y1
}

proc lakesizer::capacitors::layout {plan source} {
    set settings [dict get $plan settings]
    dict with settings {}
    set pitch_x [dict get $plan pitch_x]
    set pitch_y [dict get $plan pitch_y]
    set grid [dict get $plan grid]
    set size [dict get $plan switch]
    set side [dict get $plan side]
    set drawn [drawn $side]
    lassign [dict get $drawn top] top_left top_bottom top_right top_top
    lassign [dict get $drawn strip] strip_left strip_bottom strip_right strip_top
    lassign [dict get $plan array_box] array_left array_bottom array_right array_top
    set half_track [expr {$track / 2.0}]
    set half_strap [expr {$strap / 2.0}]
    set top_centre [dict get $drawn centre]
    set trim [dict get $plan trim]

    set lines [list "# generated by lakesizer capacitors from $source, do not edit"]
    lappend lines "" "set cell [dict get $plan cell]" "set folder build/layout" "units internal" ""
    lappend lines {*}[split [string trim {
# HELPERS
proc area {x0 y0 x1 y1} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3fum $value}]
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

proc square {x y half} {
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One child cell a device, drawn by the kit's generator at its own origin
proc device {child model parameters} {
    cellname create $child
    pushstack $child
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $parameters]
    popstack
}

proc place {child x y} {
    getcell $child child 0um 0um parent ${x}um ${y}um
}

# Metal1 up to metal5 at one point
proc stack {x y} {
    square $x $y 0.6
    sky130::via4_draw
    square $x $y 0.2
    sky130::via3_draw
    square $x $y 0.2
    sky130::via2_draw
    square $x $y 0.3
    paint metal3
    square $x $y 0.15
    sky130::via1_draw
}

# Metal1 up to metal3 at one point
proc stack3 {x y} {
    square $x $y 0.2
    sky130::via2_draw
    square $x $y 0.15
    sky130::via1_draw
}

# One side of the p-tap guard ring, from x0 y0 to x1 y1 along its centre line
proc ring_side {x0 y0 x1 y1 width} {
    set half [expr {$width / 2.0}]
    if {$y0 == $y1} {
        rect psd $x0 [expr {$y0 - $half}] $x1 [expr {$y0 + $half}]
        rect psc [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y0 + 0.085}]
        rect locali [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y0 + 0.085}]
        area [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y0 + 0.085}]
        sky130::mcon_draw
        rect metal1 [expr {$x0 - 0.115}] [expr {$y0 - 0.115}] [expr {$x1 + 0.115}] [expr {$y0 + 0.115}]
    } else {
        rect psd [expr {$x0 - $half}] $y0 [expr {$x0 + $half}] $y1
        rect psc [expr {$x0 - 0.085}] [expr {$y0 + 0.3}] [expr {$x0 + 0.085}] [expr {$y1 - 0.3}]
        rect locali [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x0 + 0.085}] [expr {$y1 + 0.085}]
        area [expr {$x0 - 0.085}] [expr {$y0 + 0.3}] [expr {$x0 + 0.085}] [expr {$y1 - 0.3}]
        sky130::mcon_draw vert
        rect metal1 [expr {$x0 - 0.115}] [expr {$y0 - 0.115}] [expr {$x0 + 0.115}] [expr {$y1 + 0.115}]
    }
}

proc ring {x0 y0 x1 y1 width} {
    ring_side $x0 $y0 $x1 $y0 $width
    ring_side $x0 $y1 $x1 $y1 $width
    ring_side $x0 $y0 $x0 $y1 $width
    ring_side $x1 $y0 $x1 $y1 $width
}

proc pin {name index layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}
}] \n]

    # DEVICES
    lappend lines "" "cellname create \${cell}_parts" "load \${cell}_parts" ""
    lappend lines "# DEVICES"
    lappend lines [format "device \${cell}_unit sky130_fd_pr__cap_mim_m3_1 {w %s l %s}" $side $side]
    if {$trim > 0} {
        lappend lines [format "device \${cell}_trim sky130_fd_pr__cap_mim_m3_1 {w %s l %s}" $trim $trim]
    }
    lappend lines [format "device \${cell}_switch sky130_fd_pr__%s {w %s l %s nf 1 m 1 guard 0 topc 1 botc 0}" \
        [dict get $size device] [dict get $size w] [dict get $size l]]
    lappend lines "load \${cell}_parts"

    # UNITS
    lappend lines "" "# UNITS"
    set paint {}
    set vias {}
    set active_x {}
    foreach unit [dict get $plan units] {
        dict with unit {}
        lappend lines [format "place \${cell}_unit %.3f %.3f ;# %s" $x $y $class]
        switch -- $class {
            dummy {
                # Top plate shorted to the bottom plate's strip, both on VSS
                lappend paint [box_line metal4 [expr {$x + $top_right - 0.2}] [expr {$y - 0.6}] \
                    [expr {$x + $strip_left + 0.2}] [expr {$y + 0.6}]]
            }
            default {
                lappend vias [format "stack_top %.3f %.3f" [expr {$x + $top_centre}] $y]
            }
        }
    }

    # SENSE
    # Every active top plate reaches a metal5 strap of its row, and the
    # straps meet on a spine over the centre column that runs down to the
    # switch.
    set rows_active [lsort -integer -unique [lmap unit [dict get $plan units] {
        expr {[dict get $unit class] eq "dummy" ? [continue] : [dict get $unit row]}
    }]]
    set first_x [expr {$pitch_x + $top_centre}]
    set last_x [expr {$columns * $pitch_x + $top_centre}]
    set spine_x [expr {($columns + 1) / 2 * $pitch_x + $top_centre}]
    foreach row $rows_active {
        set y [expr {$row * $pitch_y}]
        lappend paint [box_line metal5 [expr {$first_x - $half_strap}] [expr {$y - $half_strap}] \
            [expr {$last_x + $half_strap}] [expr {$y + $half_strap}]]
    }
    # TRIM
    # Under the spine, below the C2 column, with its bottom plate bridged in
    # metal3 to the dummy above it
    set below $array_bottom
    if {$trim > 0} {
        lassign [dict get [drawn $trim] plate] trim_left trim_bottom trim_right trim_top
        set trim_x [expr {$spine_x - $top_centre}]
        set trim_y [expr {$array_bottom - $gap - $trim_top}]
        lappend lines [format "place \${cell}_trim %.3f %.3f" $trim_x $trim_y]
        lappend vias [format "stack_top %.3f %.3f" $spine_x $trim_y]
        lappend paint [box_line metal3 [expr {$trim_x - 1.0}] [expr {$trim_y + $trim_top - 0.05}] \
            [expr {$trim_x + 1.0}] [expr {$array_bottom + 0.05}]]
        set below [expr {$trim_y + $trim_bottom}]
    }
    set stack_y [expr {$below - 4.6}]
    set switch_y [expr {$below - 2.3}]
    lappend paint [box_line metal5 [expr {$spine_x - $half_strap}] [expr {$stack_y - $half_strap}] \
        [expr {$spine_x + $half_strap}] [expr {[lindex $rows_active end] * $pitch_y + $half_strap}]]

    # RAMP
    # Tracks in the channels outside the first and last active rows, joined
    # in the channel before the last dummy column. C1 bottom plates reach
    # them from their via3 strips.
    set low_track [expr {([lindex $rows_active 0] - 0.5) * $pitch_y}]
    set high_track [expr {([lindex $rows_active end] + 0.5) * $pitch_y}]
    set side_track [expr {($columns + 0.5) * $pitch_x}]
    set stub_x0 [expr {$pitch_x + $strip_left}]
    foreach y [list $low_track $high_track] {
        lappend paint [box_line metal4 [expr {$stub_x0}] [expr {$y - $half_track}] \
            [expr {$side_track + $half_track}] [expr {$y + $half_track}]]
    }
    lappend paint [box_line metal4 [expr {$side_track - $half_track}] [expr {$low_track - $half_track}] \
        [expr {$side_track + $half_track}] [expr {$high_track + $half_track}]]
    foreach unit [dict get $plan units] {
        if {[dict get $unit class] ne "C1"} {
            continue
        }
        set x [dict get $unit x]
        set y [dict get $unit y]
        if {[dict get $unit row] == [lindex $rows_active 0]} {
            set y0 [expr {$low_track - $half_track}]
            set y1 [expr {$y + $strip_bottom + 0.2}]
        } elseif {[dict get $unit row] == [lindex $rows_active end]} {
            set y0 [expr {$y + $strip_top - 0.2}]
            set y1 [expr {$high_track + $half_track}]
        } else {
            error "C1 unit in row [dict get $unit row] has no RAMP track beside it"
        }
        lappend paint [box_line metal4 [expr {$x + $strip_left}] $y0 [expr {$x + $strip_right}] $y1]
    }

    # VSS BOTTOM PLATES
    # Bridges in metal3 join the dummy ring and the C2 units, so every VSS
    # plate is one piece of metal3.
    set vss {}
    foreach unit [dict get $plan units] {
        if {[dict get $unit class] ne "C1"} {
            dict set vss [list [dict get $unit row] [dict get $unit column]] 1
        }
    }
    foreach unit [dict get $plan units] {
        set i [dict get $unit row]
        set j [dict get $unit column]
        if {![dict exists $vss [list $i $j]]} {
            continue
        }
        set x [dict get $unit x]
        set y [dict get $unit y]
        if {[dict exists $vss [list $i [expr {$j + 1}]]]} {
            lappend paint [box_line metal3 [expr {$x + 3.6}] [expr {$y - 1.0}] \
                [expr {$x + $pitch_x - 3.6}] [expr {$y + 1.0}]]
        }
        if {[dict exists $vss [list [expr {$i + 1}] $j]]} {
            lappend paint [box_line metal3 [expr {$x - 1.0}] [expr {$y + 2.87}] \
                [expr {$x + 1.0}] [expr {$y + $pitch_y - 2.87}]]
        }
    }

    # SWITCH AND RING
    # The switch sits under the spine with its drain on the SENSE stack below
    # it and its source on the ring.
    set ring_x0 [expr {$array_left - $ring_margin}]
    set ring_x1 [expr {$array_right + $ring_margin}]
    set ring_y0 [expr {$stack_y - 0.6 - $ring_margin}]
    set ring_y1 [expr {$array_top + $ring_margin}]
    set switch_x [expr {$spine_x - 0.395}]
    set diffusion_bottom [expr {$switch_y + 0.055 - [dict get $size w]}]
    lappend lines [format "place \${cell}_switch %.3f %.3f" $switch_x $switch_y]
    lappend paint [box_line metal1 [expr {$spine_x - 0.115}] $stack_y [expr {$spine_x + 0.115}] \
        [expr {$diffusion_bottom + 0.2}]]
    lappend paint [box_line metal1 [expr {$switch_x - 0.51}] [expr {$ring_y0}] [expr {$switch_x - 0.28}] \
        [expr {$diffusion_bottom + 0.2}]]
    lappend paint [box_line metal3 -0.5 [expr {$ring_y0 - 0.3}] 0.5 [expr {$array_bottom + 0.1}]]
    lappend vias [format "stack3 %.3f %.3f" 0 $ring_y0]
    lappend vias [format "stack %.3f %.3f" $spine_x $stack_y]

    lappend lines "" "# WIRING"
    lappend lines {*}$paint
    lappend lines "" "# VIAS"
    lappend lines {*}[lmap via $vias {
        if {[string match stack_top* $via]} {
            lassign $via - x y
            format "square %.3f %.3f 0.8\nsky130::via4_draw" $x $y
        } else {
            set via
        }
    }]
    lappend lines "" "# GUARD RING"
    lappend lines [format "ring %.3f %.3f %.3f %.3f %s" $ring_x0 $ring_y0 $ring_x1 $ring_y1 $ring_width]

    # PORTS
    set gate_y [expr {$switch_y + 0.33}]
    lappend lines "" "# FLAT CELL AND PORTS" "flatten \$cell" "load \$cell" \
        "cellname delete \${cell}_parts" "cellname delete \${cell}_unit" "cellname delete \${cell}_switch"
    if {$trim > 0} {
        lappend lines "cellname delete \${cell}_trim"
    }
    lappend lines [format "pin SENSE 1 metal5 %.3f %.3f %.3f %.3f" [expr {$spine_x - 0.4}] \
        [expr {$stack_y + 1.0}] [expr {$spine_x + 0.4}] [expr {$stack_y + 1.8}]]
    lappend lines [format "pin RAMP 2 metal4 %.3f %.3f %.3f %.3f" [expr {$side_track - 0.2}] \
        [expr {($low_track + $high_track) / 2 - 0.2}] [expr {$side_track + 0.2}] \
        [expr {($low_track + $high_track) / 2 + 0.2}]]
    lappend lines [format "pin RST 3 metal1 %.3f %.3f %.3f %.3f" [expr {$switch_x - 0.1}] [expr {$gate_y - 0.1}] \
        [expr {$switch_x + 0.1}] [expr {$gate_y + 0.1}]]
    lappend lines [format "pin VSS 4 metal1 %.3f %.3f %.3f %.3f" [expr {$ring_x0 - 0.1}] \
        [expr {($ring_y0 + $ring_y1) / 2 - 0.1}] [expr {$ring_x0 + 0.1}] [expr {($ring_y0 + $ring_y1) / 2 + 0.1}]]

    lappend lines "" "# OUTPUT" {*}[lakesizer::layout::output_lines]
    return [join $lines \n]\n
}

# EXTRACTED FRINGE AND WIRING

# The fringe a unit and the wiring on SENSE that make equations assumed,
# against those of a sign-off run at one corner: the fringe from the C1
# coupling over the units of C1, and the wiring from SENSE's parasitic less
# the fringe of the C2 units and the trim's own model. assumed is a dict of
# fringe and wiring in F. Returns the lines to print and fails past either
# tolerance.
proc lakesizer::capacitors::check_extracted {values trim_path assumed corner} {
    variable tolerances
    set pair $lakesizer::equations::pair
    foreach key {fringe wiring} {
        if {![dict exists $assumed $key]} {
            error "assumed figures have no $key"
        }
        lakesizer::files::number [dict get $assumed $key] "assumed $key" 0
    }
    set coupling [lakesizer::agree::signoff_figure $values capacitor_c1_coupling $corner]
    set parasitic [lakesizer::agree::signoff_figure $values capacitor_sense_parasitic $corner]
    set side [trim_side $trim_path]
    set kit [lakesizer::equations::mim_parameters]
    set trim [expr {$side > 0 ? [lakesizer::equations::mim_capacitance [dict get $kit nom] $side] * 1e15 : 0.0}]

    set fringe [expr {$coupling / [dict get $pair n1]}]
    set wiring [expr {$parasitic - [dict get $pair n2] * $fringe - $trim}]
    set lines [list [format "extracted capacitor pair at %s from %s" $corner $values]]
    lappend lines [format "  %-8s %10s %10s %10s" figure measured assumed limit]
    set failed {}
    foreach {key measured} [list fringe $fringe wiring $wiring] {
        set expected [expr {[dict get $assumed $key] * 1e15}]
        set limit [dict get $tolerances $key]
        lappend lines [format "  %-8s %7.3f fF %7.3f fF %7.3f fF" $key $measured $expected $limit]
        if {abs($measured - $expected) > $limit} {
            lappend failed [format "%s %.3f fF against %.3f fF" $key $measured $expected]
        }
    }
    lappend lines [format "  from C1 coupling %.3f fF, SENSE parasitic %.3f fF and a trim of %.3f fF (%s um)" \
        $coupling $parasitic $trim $side]
    if {[llength $failed]} {
        error "[join $lines \n]\nthe extraction no longer gives what make equations assumed: [join $failed {, }]"
    }
    return $lines
}
