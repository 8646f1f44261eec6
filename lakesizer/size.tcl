namespace eval lakesizer::size {
    variable grid 0.01                  ;# um, W grid (each half of W on the 5 nm grid)
    variable narrowest 0.42             ;# um, least unit width
    variable corner tt                  ;# table that sizing reads
    variable temperature 27
    variable vds_default 0.3            ;# V, magnitude
}

# CELL ENTRY
#
# A sized cell of the spec dict holds, besides its roles:
#   ports   subcircuit ports in order
#   ibias   current in uA into the bias pin, the reference of a role's ratio
#   budget  {net VDD current 5}, the most current in uA that the devices
#           with their source on that net may draw together
#   nets    NAME {d D g G s S b B} for every device, in netlist order
#   capacitors  NAME {value C top NET bottom NET}, square cap_mim_m3_1 of
#           capacitance C in F at the kit's nominal corner, optional
# and every role holds:
#   device, l      device type and length in um
#   gm_id          1/V, the inversion level of one unit
#   current        uA through one unit, or ratio, that current over ibias
#   units          NAME COUNT for every device of the role
#   vds, vsb       optional magnitudes in V of the table curve (0.3 and 0)
# A role sized for drive rather than bias (the output inverter) gives a
# fixed unit width w in um in place of gm_id and current.

proc lakesizer::size::number {value} {
    lakesizer::spec::number $value
}

proc lakesizer::size::positive {value} {
    expr {[number $value] && $value > 0}
}

# Checks the keys that a cell entry holds, so a spec can still load while
# its cells carry only device and l. The complete check is part of sizing.
proc lakesizer::size::validate_cell {cell entry where} {
    set at "$where: cell $cell"
    foreach key [dict keys $entry] {
        if {$key ni {ports ibias budget roles nets capacitors}} {
            error "$at: key $key is unknown"
        }
    }
    if {[dict exists $entry ports]} {
        check_ports [dict get $entry ports] $at
    }
    foreach key {ibias} {
        if {[dict exists $entry $key] && ![positive [dict get $entry $key]]} {
            error "$at: key $key is '[dict get $entry $key]', not a positive number"
        }
    }
    if {[dict exists $entry budget]} {
        check_budget $entry $at
    }
    dict for {role settings} [dict get $entry roles] {
        foreach key {gm_id current ratio w vds} {
            if {[dict exists $settings $key] && ![positive [dict get $settings $key]]} {
                error "$at role $role: key $key is '[dict get $settings $key]', not a positive number"
            }
        }
        if {[dict exists $settings vsb] && ![number [dict get $settings vsb]]} {
            error "$at role $role: key vsb is '[dict get $settings vsb]', not a number"
        }
        if {[dict exists $settings units]} {
            check_units $settings "$at role $role"
        }
    }
    check_nets $entry $at
    if {[dict exists $entry capacitors]} {
        set capacitors [dict get $entry capacitors]
        if {![lakesizer::spec::is_dict $capacitors] || [dict size $capacitors] == 0} {
            error "$at: key capacitors must be a dict of capacitors"
        }
        dict for {name capacitor} $capacitors {
            if {![lakesizer::spec::is_dict $capacitor]} {
                error "$at capacitor $name is not a dict"
            }
            foreach key {value top bottom} {
                if {![dict exists $capacitor $key]} {
                    error "$at capacitor $name has no key $key"
                }
            }
            if {![positive [dict get $capacitor value]]} {
                error "$at capacitor $name: key value is '[dict get $capacitor value]', not a positive number"
            }
        }
    }
}

proc lakesizer::size::net_name {name} {
    regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name
}

proc lakesizer::size::check_ports {ports at} {
    if {[catch {llength $ports} count] || $count == 0} {
        error "$at: key ports must be a list of port names"
    }
    set seen {}
    foreach port $ports {
        if {![net_name $port]} {
            error "$at: key ports holds '$port', not a net name"
        }
        if {$port in $seen} {
            error "$at: key ports names $port twice"
        }
        lappend seen $port
    }
}

proc lakesizer::size::check_budget {entry at} {
    set budget [dict get $entry budget]
    if {[catch {dict size $budget}] || ![dict exists $budget net] || ![dict exists $budget current]} {
        error "$at: key budget must be a dict with net and current"
    }
    foreach key [dict keys $budget] {
        if {$key ni {net current}} {
            error "$at: key budget $key is unknown"
        }
    }
    if {![net_name [dict get $budget net]]} {
        error "$at: key budget net is '[dict get $budget net]', not a net name"
    }
    if {![positive [dict get $budget current]]} {
        error "$at: key budget current is '[dict get $budget current]', not a positive number"
    }
}

proc lakesizer::size::check_units {settings at} {
    set units [dict get $settings units]
    if {[catch {dict size $units}] || [dict size $units] == 0} {
        error "$at: key units must be a dict of device name and unit count"
    }
    set twice [lakesizer::spec::repeated $units]
    if {$twice ne ""} {
        error "$at: key units names device $twice twice"
    }
    dict for {name count} $units {
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $name]} {
            error "$at: device name $name is not letters and digits"
        }
        if {![string is integer -strict $count] || $count < 1} {
            error "$at: device $name has $count units, not a whole number of 1 or more"
        }
    }
}

# Devices of the roles' units against the nets: one nets entry for every
# device, with exactly d, g, s and b, and every nets entry in one role. A
# cell with neither nets nor units has nothing to check yet.
proc lakesizer::size::check_nets {entry at} {
    if {[dict exists $entry nets]} {
        set nets [dict get $entry nets]
        if {![lakesizer::spec::is_dict $nets]} {
            error "$at: key nets must be a dict of device name and terminals"
        }
        set twice [lakesizer::spec::repeated $nets]
        if {$twice ne ""} {
            error "$at: key nets names device $twice twice"
        }
    }

    set placed [dict create]
    dict for {role settings} [dict get $entry roles] {
        if {![dict exists $settings units]} {
            if {[dict exists $entry nets]} {
                error "$at role $role: key units is missing"
            }
            continue
        }
        foreach name [dict keys [dict get $settings units]] {
            if {[dict exists $placed $name]} {
                error "$at role $role: device $name is also in role [dict get $placed $name]"
            }
            if {![dict exists $entry nets] || ![dict exists [dict get $entry nets] $name]} {
                error "$at role $role: device $name has no entry in nets"
            }
            dict set placed $name $role
        }
    }
    if {![dict exists $entry nets]} {
        return
    }
    dict for {name terminals} $nets {
        if {![dict exists $placed $name]} {
            error "$at: device $name of nets is in no role"
        }
        if {![lakesizer::spec::is_dict $terminals] || [lakesizer::spec::repeated $terminals] ne ""} {
            error "$at: device $name has terminals '$terminals' in nets, not a dict of d, g, s and b"
        }
        foreach key [dict keys $terminals] {
            if {$key ni {d g s b}} {
                error "$at: device $name has terminal $key in nets, not one of d, g, s and b"
            }
        }
        foreach key {d g s b} {
            if {![dict exists $terminals $key]} {
                error "$at: device $name has no terminal $key in nets"
            }
            if {![net_name [dict get $terminals $key]]} {
                error "$at: device $name has $key net '[dict get $terminals $key]' in nets, not a net name"
            }
        }
    }
}

# Every key that sizing needs, with the message naming the first one missing
proc lakesizer::size::check_cell {cell entry} {
    set at "cell $cell"
    foreach key {ports ibias budget nets roles} {
        if {![dict exists $entry $key]} {
            error "$at: key $key is missing"
        }
    }
    validate_cell $cell $entry spec

    dict for {role settings} [dict get $entry roles] {
        set here "$at role $role"
        foreach key {device l units} {
            if {![dict exists $settings $key]} {
                error "$here: key $key is missing"
            }
        }
        if {![dict exists $settings w]} {
            if {![dict exists $settings gm_id]} {
                error "$here: key gm_id is missing"
            }
            if {![dict exists $settings current] && ![dict exists $settings ratio]} {
                error "$here: key current (or ratio) is missing"
            }
            if {[dict exists $settings current] && [dict exists $settings ratio]} {
                error "$here: keys current and ratio are both given"
            }
        }
    }
}

# GRID

# Grid steps of the nearest grid point, counted whole so that 0.1 + 0.2
# style errors never move a width by one step
proc lakesizer::size::grid_steps {width} {
    variable grid
    expr {round($width / $grid + 1e-9)}
}

proc lakesizer::size::on_grid {width} {
    variable grid
    if {![positive $width]} {
        error "width $width is not a positive number"
    }
    set text [string trimright [format %.3f [expr {[grid_steps $width] * $grid}]] 0]
    return [string trimright $text .]
}

# Unit width on the grid inside the model's range. A grid point outside it
# is refused rather than moved to the limit, since the unit would then no
# longer carry its current at its gm/ID. The test is on the grid point, so a
# width that rounds onto the least one passes.
proc lakesizer::size::in_range {width model at source} {
    variable grid
    variable narrowest
    lakesizer::files::number $width "$at: w of $model from $source"
    if {![dict exists $lakesizer::sizes::widest $model]} {
        error "$at: model $model has no widest unit in lakesizer::sizes::widest"
    }
    set widest [dict get $lakesizer::sizes::widest $model]
    set steps [grid_steps $width]
    set computed [format "%s: w %.6g um from %s is %.6g um on the grid" \
        $at $width $source [expr {$steps * $grid}]]
    if {$steps < [grid_steps $narrowest]} {
        error "$computed, below the $narrowest um minimum of $model"
    }
    if {$steps > [grid_steps $widest]} {
        error "$computed, above the $widest um maximum of $model"
    }
    on_grid $width
}

# CURRENTS

proc lakesizer::size::unit_current {entry role} {
    set settings [dict get $entry roles $role]
    if {[dict exists $settings current]} {
        return [expr {double([dict get $settings current])}]
    }
    return [expr {[dict get $settings ratio] * [dict get $entry ibias]}]
}

# Current in uA that the devices with their source on the budget net draw
proc lakesizer::size::supply_current {entry} {
    set net [dict get $entry budget net]
    set total 0.0
    dict for {role settings} [dict get $entry roles] {
        if {[dict exists $settings w]} {
            continue
        }
        set current [unit_current $entry $role]
        dict for {name count} [dict get $settings units] {
            if {[dict get $entry nets $name s] eq $net} {
                set total [expr {$total + $count * $current}]
            }
        }
    }
    return $total
}

# SIZING

# Unit width in um from the table's ID/W at the role's gm/ID. pMOS curves
# are stored with negative VDS, so the magnitude from the spec is signed here.
proc lakesizer::size::unit_width {table cell entry role} {
    variable vds_default
    set settings [dict get $entry roles $role]
    set device [dict get $settings device]
    set names [dict keys [dict get $settings units]]
    set at "cell $cell role $role ([join $names {, }])"
    if {[dict exists $settings w]} {
        return [in_range [dict get $settings w] $device $at "the spec"]
    }
    set vds $vds_default
    if {[dict exists $settings vds]} {
        set vds [dict get $settings vds]
    }
    set vsb 0
    if {[dict exists $settings vsb]} {
        set vsb [dict get $settings vsb]
    }
    if {[string match p* $device]} {
        set vds [expr {-$vds}]
        set vsb [expr {-$vsb}]
    }

    # Name a NaN of the table here: the interpolation stops on it with a bare Tcl message
    set gm_id [dict get $settings gm_id]
    set what "$at: ID/W of $device at gm/ID $gm_id"
    try {
        set density [lakesizer::tables::lookup $table $device [dict get $settings l] $vsb $vds \
            gm_id $gm_id id_w]
    } trap {ARITH DOMAIN} {} {
        error "$what is not a finite number in table [dict get $table path]"
    }
    lakesizer::files::number $density $what
    if {$density <= 0} {
        error "$what is $density A/um, not a positive current density"
    }

    set current [unit_current $entry $role]
    set source [format "%.6g uA at ID/W %.6g A/um" $current $density]
    return [in_range [expr {$current * 1e-6 / $density}] $device $at $source]
}

# Sizes dict of one cell, in the form that the netlist and layout writers read
proc lakesizer::size::cell {spec cell table} {
    if {![dict exists $spec cells $cell]} {
        error "spec has no cell $cell"
    }
    set entry [dict get $spec cells $cell]
    check_cell $cell $entry

    set drawn [supply_current $entry]
    set budget [dict get $entry budget current]
    if {$drawn > $budget + 1e-9} {
        error [format "cell %s: devices on %s draw %.3g uA, over the budget of %.3g uA" \
            $cell [dict get $entry budget net] $drawn $budget]
    }

    set widths [dict create]
    dict for {role settings} [dict get $entry roles] {
        dict set widths $role [unit_width $table $cell $entry $role]
    }

    set devices [dict create]
    dict for {name terminals} [dict get $entry nets] {
        dict for {role settings} [dict get $entry roles] {
            if {[dict exists $settings units $name]} {
                break
            }
        }
        set device [dict create model [dict get $settings device] \
            w [dict get $widths $role] l [dict get $settings l] \
            units [dict get $settings units $name]]
        foreach key {d g s b} {
            dict set device $key [dict get $terminals $key]
        }
        dict set device role $role
        dict set devices $name $device
    }
    set sized [dict create ports [dict get $entry ports] devices $devices]
    if {[dict exists $entry capacitors]} {
        set kit [lakesizer::equations::mim_parameters]
        dict for {name capacitor} [dict get $entry capacitors] {
            set side [format %.2f [lakesizer::equations::mim_side [dict get $kit nom] [dict get $capacitor value]]]
            dict set sized capacitors $name [dict create model cap_mim_m3_1 w $side l $side \
                top [dict get $capacitor top] bottom [dict get $capacitor bottom]]
        }
    }
    if {[dict exists $sized capacitors]} {
        set nets [concat {*}[lmap {name device} $devices {
            lmap key {d g s b} {dict get $device $key}
        }]]
        if {[catch {lakesizer::sizes::check_capacitors $cell [dict get $sized capacitors] $nets \
                [dict keys $devices]} message]} {
            error "cell $cell: $message"
        }
    }
    return [dict create $cell $sized]
}

# Every sized cell of the spec, from the tables folder's tt table
proc lakesizer::size::design {spec folder} {
    variable corner
    variable temperature
    set path [file join $folder ${corner}_$temperature.tsv]
    set table [lakesizer::tables::load $path]
    set sizes [dict create]
    dict for {cell entry} [dict get $spec cells] {
        if {![dict exists $entry nets]} {
            continue
        }
        set sizes [dict merge $sizes [cell $spec $cell $table]]
    }
    if {[dict size $sizes] == 0} {
        error "spec has no cell with nets to size"
    }
    return $sizes
}

# Sizes file as the netlist and layout writers read it. It stays a plain dict
# with no comment line, because those writers read it as one.
proc lakesizer::size::write {sizes path} {
    set lines {}
    dict for {cell entry} $sizes {
        lappend lines "$cell \{" "    ports \{[dict get $entry ports]\}" "    devices \{"
        dict for {name device} [dict get $entry devices] {
            lappend lines [format "        %-4s \{%s\}" $name $device]
        }
        lappend lines "    \}"
        if {[dict exists $entry capacitors]} {
            lappend lines "    capacitors \{"
            dict for {name capacitor} [dict get $entry capacitors] {
                lappend lines [format "        %-4s \{%s\}" $name $capacitor]
            }
            lappend lines "    \}"
        }
        lappend lines "\}"
    }
    return [lakesizer::files::write_text $path [join $lines \n]\n]
}

# OFFSET FROM THE PELGROM TABLE

# The mirror is sized for offset: with the pair and the mirror referred to the
# input from the measured Pelgrom coefficients, the pair must hold at least
# the share that make split gates on, or no sizes are written.
proc lakesizer::size::offset_check {spec sizes cell pelgrom where} {
    set predicted [lakesizer::split::predict $spec $sizes $cell $pelgrom $where]
    set share [dict get $predicted share]
    if {![lakesizer::split::passes $share]} {
        error [format "cell %s: the pair holds %.5f of the offset variance from %s, below %g\
            (pair %.3f mV, all %.3f mV)" $cell $share $where $lakesizer::split::limit \
            [dict get $predicted sigma_pair_mv] [dict get $predicted sigma_all_mv]]
    }
    return $predicted
}
