namespace eval lakesizer::sizes {
    # Widest unit in um that the kit's model bins reach
    variable widest {
        nfet_01v8_lvt 1010
        pfet_01v8_lvt 1010
        nfet_03v3_nvt 101
    }
}

# Sizes file as lakesizer size writes it, with every cell checked. A file
# that does not parse is called garbled here, because dict exists reads it
# as empty and a later step would only say that the cell is missing.
proc lakesizer::sizes::load {path} {
    set sizes [lakesizer::files::read_text $path "sizes file"]
    if {[catch {dict size $sizes} count]} {
        error "sizes file $path is garbled: $count"
    }
    if {$count == 0} {
        error "sizes file $path holds no cell"
    }

    # NAMES GIVEN TWICE
    # A dict keeps the last of two copies without a word, so a cell or device
    # given twice is refused here with the lines of both.
    set cells [element_lines $sizes]
    lassign [twice $cells] cell first second
    if {$cell ne ""} {
        error "sizes file $path names cell $cell twice, on lines $first and $second"
    }
    foreach {cell cell_line entry entry_line} $cells {
        foreach {key key_line value value_line} [element_lines $entry $entry_line] {
            if {$key ni {devices capacitors}} {
                continue
            }
            lassign [twice [element_lines $value $value_line]] name first second
            if {$name ne ""} {
                set kind [expr {$key eq "devices" ? "device" : "capacitor"}]
                error "sizes file $path names $kind $name of $cell twice, on lines $first and $second"
            }
        }
    }

    dict for {cell entry} $sizes {
        if {[catch {check_cell $sizes $cell} message]} {
            error "sizes file $path: $message"
        }
    }
    return $sizes
}

# Start line of every element of a list text, as a flat list of element and
# line. A chunk runs from a line at the top level until the text parses as a
# list again, and all its elements get its first line, where size write puts
# both a key and the brace of its value. A search for the name would be
# fooled by a device or net of the same name.
proc lakesizer::sizes::element_lines {text {first 1}} {
    set elements {}
    set chunk ""
    set number [expr {$first - 1}]
    foreach line [split $text \n] {
        incr number
        if {$chunk eq ""} {
            set start $number
        }
        append chunk $line \n
        if {[string is list $chunk]} {
            foreach element $chunk {
                lappend elements $element $start
            }
            set chunk ""
        }
    }
    return $elements
}

# First key that a list of key, line, value and line gives twice, with the
# lines of its first two copies, or empty
proc lakesizer::sizes::twice {elements} {
    set seen [dict create]
    foreach {key line value start} $elements {
        if {[dict exists $seen $key]} {
            return [list $key [dict get $seen $key] $line]
        }
        dict set seen $key $line
    }
    return {}
}

# Capacitors of a sized cell: square cap_mim_m3_1 of side w = l on the 10 nm
# grid within the generator's 2 to 30 um, each plate on a net of the
# transistors. Returns the plate nets.
proc lakesizer::sizes::check_capacitors {cell capacitors nets devices} {
    if {![lakesizer::spec::is_dict $capacitors] || [dict size $capacitors] == 0} {
        error "capacitors of $cell are garbled"
    }
    set twice [lakesizer::spec::repeated $capacitors]
    if {$twice ne ""} {
        error "capacitors of $cell name $twice twice"
    }
    set plates {}
    dict for {name capacitor} $capacitors {
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $name]} {
            error "capacitor name $name of $cell is not letters and digits"
        }
        if {$name in $devices} {
            error "capacitor $name of $cell has the name of a device"
        }
        if {![lakesizer::spec::is_dict $capacitor]} {
            error "capacitor $name of $cell is garbled"
        }
        foreach key {model w l top bottom} {
            if {![dict exists $capacitor $key]} {
                error "capacitor $name of $cell has no $key"
            }
        }
        if {[dict get $capacitor model] ne "cap_mim_m3_1"} {
            error "capacitor $name of $cell has model [dict get $capacitor model], not cap_mim_m3_1"
        }
        foreach key {w l} {
            set value [lakesizer::files::number [dict get $capacitor $key] "key $key of capacitor $name of $cell" \
                2.0 30.0]
            set nm [expr {$value * 1000.0}]
            if {abs($nm - round($nm)) > 0.01 || round($nm) % 10 != 0} {
                error "capacitor $name of $cell has $key $value, not on the 0.01 um grid"
            }
        }
        if {[dict get $capacitor w] != [dict get $capacitor l]} {
            error "capacitor $name of $cell is not square"
        }
        foreach key {top bottom} {
            set net [dict get $capacitor $key]
            if {$net ni $nets} {
                error "capacitor $name of $cell has its $key plate on $net, a net of no device"
            }
            lappend plates $net
        }
        if {[dict get $capacitor top] eq [dict get $capacitor bottom]} {
            error "capacitor $name of $cell has both plates on [dict get $capacitor top]"
        }
    }
    return $plates
}

# One check of a sized cell for every writer of it: keys, names given twice,
# model, finite numbers, unit count, the kit's length bins, width range, the
# 10 nm grid, net names and ports
proc lakesizer::sizes::check_cell {sizes cell} {
    variable widest
    if {![dict exists $sizes $cell]} {
        error "sizes have no cell $cell"
    }
    set entry [dict get $sizes $cell]
    if {![lakesizer::spec::is_dict $entry]} {
        error "sizes of $cell are garbled"
    }
    set key [lakesizer::spec::repeated $entry]
    if {$key ne ""} {
        error "sizes of $cell name key $key twice"
    }
    foreach key {ports devices} {
        if {![dict exists $entry $key]} {
            error "sizes of $cell have no $key"
        }
    }
    if {[catch {llength [dict get $entry ports]} count] || $count == 0} {
        error "sizes of $cell list no ports"
    }
    set devices [dict get $entry devices]
    if {![lakesizer::spec::is_dict $devices]} {
        error "devices of $cell are garbled"
    }
    if {[dict size $devices] == 0} {
        error "sizes of $cell list no devices"
    }
    set name [lakesizer::spec::repeated $devices]
    if {$name ne ""} {
        error "devices of $cell name $name twice"
    }

    set nets {}
    dict for {name device} $devices {
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $name]} {
            error "device name $name of $cell is not letters and digits"
        }
        if {![lakesizer::spec::is_dict $device]} {
            error "device $name of $cell is garbled"
        }
        set key [lakesizer::spec::repeated $device]
        if {$key ne ""} {
            error "device $name of $cell names key $key twice"
        }
        foreach key {model w l units d g s b} {
            if {![dict exists $device $key]} {
                error "device $name of $cell has no $key"
            }
        }
        set model [dict get $device model]
        if {$model ni $lakesizer::spec::devices} {
            error "device $name of $cell has unknown model $model"
        }
        foreach key {units w l} {
            lakesizer::files::number [dict get $device $key] "key $key of device $name of $cell"
        }
        set units [dict get $device units]
        if {![string is integer -strict $units] || $units < 1} {
            error "device $name of $cell has units $units, not a whole number of 1 or more"
        }
        foreach key {w l} {
            set value [dict get $device $key]
            if {$value <= 0} {
                error "device $name of $cell has $key $value, not a positive number"
            }
            set nm [expr {$value * 1000.0}]
            if {abs($nm - round($nm)) > 0.01 || round($nm) % 10 != 0} {
                error "device $name of $cell has $key $value, not on the 0.01 um grid"
            }
        }

        # LENGTH BINS AND WIDTH RANGE
        set length [dict get $device l]
        lassign [lakesizer::spec::length_fault $model $length] fault bound other
        switch -- $fault {
            below {
                error "device $name of $cell has l $length, below the [format %g $bound] um minimum of $model"
            }
            above {
                error "device $name of $cell has l $length, above the [format %g $bound] um maximum of $model"
            }
            gap {
                error "device $name of $cell has l $length, in the gap from [format %g $bound] to\
                    [format %g $other] um between the kit's bins of $model"
            }
        }
        set width [dict get $device w]
        set least $lakesizer::size::narrowest
        set most [dict get $widest $model]
        if {$width < $least - 1e-9} {
            error "device $name of $cell has w $width, below the $least um minimum of $model"
        }
        if {$width > $most + 1e-9} {
            error "device $name of $cell has w $width, above the $most um maximum of $model"
        }

        foreach key {d g s b} {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $device $key]]} {
                error "device $name of $cell has $key net [dict get $device $key], not a plain net name"
            }
            lappend nets [dict get $device $key]
        }
    }
    if {[dict exists $entry capacitors]} {
        lappend nets {*}[check_capacitors $cell [dict get $entry capacitors] $nets [dict keys $devices]]
    }
    foreach port [dict get $entry ports] {
        if {$port ni $nets} {
            error "port $port of $cell is on no device"
        }
    }
    return $entry
}
