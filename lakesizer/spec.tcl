namespace eval lakesizer::spec {
    variable keys {block kit supply corners temperatures devices cells}
    variable optional {divider tolerances}
    variable devices {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt}

    # Project bounds in um inside the kit's length bins. A device not named
    # here keeps the kit's own edge.
    variable floors {pfet_01v8_lvt 0.35 nfet_03v3_nvt 0.5}
    variable ceilings {nfet_03v3_nvt 0.9}

    variable supply_range {1.0 1.2}
    variable temperature_range {-40 125}    ;# C, the kit's usual range

    # Divider keys and their units
    variable divider {
        c1          F
        tper        s
        vramp       V
        base_pulse  s
        sensitivity s/F
        step        F
    }

    # Figure kinds that a prediction carries a tolerance for
    variable figures {id vgs vds vth vov node offset_sigma pair_share delay current sense_charge}
}

# A spec file is a Tcl script that sets the variable spec. It runs in a safe
# interpreter, so a spec can hold expressions but cannot touch files.
proc lakesizer::spec::load {path} {
    set text [lakesizer::files::read_text $path "spec file"]

    # The script is caught inside the sandbox, because only there does the
    # error line count from the top of the file.
    set sandbox [interp create -safe]
    set code [$sandbox eval [list catch $text ::lakesizer_message ::lakesizer_options]]
    set failed [expr {$code == 1}]
    set where "spec file $path"
    if {$failed} {
        set message [$sandbox eval {set ::lakesizer_message}]
        append where " line [$sandbox eval {dict get $::lakesizer_options -errorline}]"
    } elseif {![$sandbox eval {info exists spec}]} {
        set failed 1
        set message "it does not set the variable spec"
    } else {
        set spec [$sandbox eval {set spec}]
    }
    interp delete $sandbox
    if {$failed} {
        error "$where: $message"
    }
    validate $spec $path
    return $spec
}

# A finite number; Inf and NaN parse as doubles but are no value of a spec
proc lakesizer::spec::number {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} finite] && $finite}
}

proc lakesizer::spec::is_dict {value} {
    expr {![catch {dict size $value}]}
}

# First key that a dict gives twice, or empty. dict get keeps the last of
# two, so a repeated key would silently drop the first entry.
proc lakesizer::spec::repeated {value} {
    set seen {}
    foreach {key item} $value {
        if {$key in $seen} {
            return $key
        }
        lappend seen $key
    }
    return ""
}

# Element count of a list, or an error naming the key when it is garbled
proc lakesizer::spec::list_size {value what} {
    if {[catch {llength $value} count]} {
        error "$what is not a list"
    }
    return $count
}

proc lakesizer::spec::validate {spec {where spec}} {
    variable keys
    variable optional
    variable devices
    variable supply_range
    variable temperature_range

    if {![is_dict $spec]} {
        error "$where: the spec is not a dict"
    }
    set twice [repeated $spec]
    if {$twice ne ""} {
        error "$where: key $twice is given twice"
    }
    foreach key $keys {
        if {![dict exists $spec $key]} {
            error "$where: key $key is missing"
        }
    }
    foreach key [dict keys $spec] {
        if {$key ni $keys && $key ni $optional} {
            error "$where: key $key is unknown"
        }
    }

    # NAMES AND KIT
    if {![regexp {^[a-z][a-z0-9_]*$} [dict get $spec block]]} {
        error "$where: key block must be a lower-case name, not '[dict get $spec block]'"
    }
    if {[dict get $spec kit] ne $lakesizer::kit::name} {
        error "$where: key kit is '[dict get $spec kit]', but the only kit is $lakesizer::kit::name"
    }

    # SUPPLY
    set supply [dict get $spec supply]
    if {![is_dict $supply] || ![dict exists $supply min] || ![dict exists $supply max]} {
        error "$where: key supply must be a dict with min and max"
    }
    foreach key [dict keys $supply] {
        if {$key ni {min max}} {
            error "$where: key supply $key is unknown"
        }
    }
    lassign $supply_range lowest highest
    foreach bound {min max} {
        set value [dict get $supply $bound]
        if {![number $value]} {
            error "$where: key supply $bound is '$value', not a number"
        }
        if {$value < $lowest || $value > $highest} {
            error "$where: key supply $bound is $value V, outside $lowest to $highest V"
        }
    }
    if {[dict get $supply min] > [dict get $supply max]} {
        error "$where: key supply has min above max"
    }

    # CORNERS AND TEMPERATURES
    if {[list_size [dict get $spec corners] "$where: key corners"] == 0} {
        error "$where: key corners is empty"
    }
    foreach corner [dict get $spec corners] {
        set reason [lakesizer::corners::fault $corner]
        if {$reason ne ""} {
            error "$where: key corners $reason"
        }
    }
    if {[list_size [dict get $spec temperatures] "$where: key temperatures"] == 0} {
        error "$where: key temperatures is empty"
    }
    lassign $temperature_range coldest hottest
    foreach temperature [dict get $spec temperatures] {
        if {![number $temperature]} {
            error "$where: key temperatures holds '$temperature', not a number"
        }
        if {$temperature < $coldest || $temperature > $hottest} {
            error "$where: key temperatures holds $temperature C, outside $coldest to $hottest C"
        }
    }

    # DEVICE SET
    if {[list_size [dict get $spec devices] "$where: key devices"] == 0} {
        error "$where: key devices is empty"
    }
    foreach device [dict get $spec devices] {
        if {$device ni $devices} {
            error "$where: key devices names $device, outside the device set ($devices)"
        }
    }

    # CELLS
    set cells [dict get $spec cells]
    if {![is_dict $cells] || [dict size $cells] == 0} {
        error "$where: key cells must be a non-empty dict of cells"
    }
    set twice [repeated $cells]
    if {$twice ne ""} {
        error "$where: key cells names cell $twice twice"
    }
    dict for {cell entry} $cells {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
            error "$where: key cells names '$cell', not a cell name of letters, digits and underscores"
        }
        if {![is_dict $entry] || ![dict exists $entry roles]} {
            error "$where: cell $cell has no key roles"
        }
        if {![is_dict [dict get $entry roles]]} {
            error "$where: cell $cell key roles is not a dict"
        }
        set twice [repeated [dict get $entry roles]]
        if {$twice ne ""} {
            error "$where: cell $cell key roles names role $twice twice"
        }
        dict for {role settings} [dict get $entry roles] {
            validate_role $spec $cell $role $settings $where
        }
        lakesizer::size::validate_cell $cell $entry $where
    }

    # DIVIDER AND TOLERANCES
    if {[dict exists $spec divider]} {
        validate_divider [dict get $spec divider] $where
    }
    if {[dict exists $spec tolerances]} {
        validate_tolerances [dict get $spec tolerances] $where
    }
    return $spec
}

proc lakesizer::spec::validate_divider {settings where} {
    variable divider
    if {![is_dict $settings]} {
        error "$where: key divider must be a dict"
    }
    foreach key [dict keys $divider] {
        if {![dict exists $settings $key]} {
            error "$where: key divider $key is missing"
        }
    }
    foreach key [dict keys $settings] {
        if {![dict exists $divider $key]} {
            error "$where: key divider $key is unknown"
        }
    }

    dict for {key unit} $divider {
        set value [dict get $settings $key]
        if {$key eq "vramp" && $value eq "vdd"} {
            continue
        }
        if {$key eq "step"} {
            if {[catch {llength $value} count] || $count == 0} {
                error "$where: key divider step must be a list of capacitance steps in F"
            }
            foreach item $value {
                if {![number $item] || $item <= 0} {
                    error "$where: key divider step holds '$item', not a positive number in F"
                }
            }
            continue
        }
        if {![number $value] || $value <= 0} {
            set expected "a positive number in $unit"
            if {$key eq "vramp"} {
                set expected "vdd or $expected"
            }
            error "$where: key divider $key is '$value', not $expected"
        }
    }
}

# Each figure kind takes {ratio R}, a measurement within a factor R of the
# prediction, or {abs A}, a difference of at most A in the figure's unit
proc lakesizer::spec::validate_tolerances {settings where} {
    variable figures
    if {![is_dict $settings] || [dict size $settings] == 0} {
        error "$where: key tolerances must be a non-empty dict of figure kind and tolerance"
    }
    set twice [repeated $settings]
    if {$twice ne ""} {
        error "$where: key tolerances $twice is given twice"
    }
    dict for {kind tolerance} $settings {
        set at "$where: key tolerances $kind"
        if {$kind ni $figures} {
            error "$at is unknown; the figure kinds are [join $figures {, }]"
        }
        if {[catch {llength $tolerance} count] || $count != 2} {
            error "$at is '$tolerance', not {ratio R} or {abs A}"
        }
        lassign $tolerance form value
        switch -- $form {
            ratio {
                if {![number $value] || $value <= 1} {
                    error "$at ratio is '$value', not a number above 1"
                }
            }
            abs {
                if {![number $value] || $value < 0} {
                    error "$at abs is '$value', not a number of 0 or more"
                }
            }
            default {
                error "$at is '$tolerance', not {ratio R} or {abs A}"
            }
        }
    }
}

proc lakesizer::spec::validate_role {spec cell role settings where} {
    set at "$where: cell $cell role $role"
    if {![is_dict $settings]} {
        error "$at is not a dict"
    }
    set twice [repeated $settings]
    if {$twice ne ""} {
        error "$at: key $twice is given twice"
    }
    foreach key [dict keys $settings] {
        if {$key ni {device l gm_id current ratio w units vds vsb}} {
            error "$at: key $key is unknown"
        }
    }
    foreach key {device l} {
        if {![dict exists $settings $key]} {
            error "$at: key $key is missing"
        }
    }
    set device [dict get $settings device]
    if {$device ni [dict get $spec devices]} {
        error "$at: key device names $device, outside the device set ([dict get $spec devices])"
    }
    set length [dict get $settings l]
    if {![number $length]} {
        error "$at: key l is '$length', not a number"
    }
    if {[length_fault $device $length] ne ""} {
        error "$at: key l is $length um, outside [ranges_text [length_ranges $device]] um for $device"
    }
}

# LENGTH BINS

# Lengths in um that a device may take: the kit's bins at its typical
# corner within the project's floor and ceiling, as {least most} intervals
proc lakesizer::spec::length_ranges {device} {
    variable floors
    variable ceilings
    set ranges {}
    foreach range [lakesizer::kit::lengths $device] {
        lassign $range least most
        if {[dict exists $floors $device]} {
            set least [expr {max($least, [dict get $floors $device])}]
        }
        if {[dict exists $ceilings $device]} {
            set most [expr {min($most, [dict get $ceilings $device])}]
        }
        if {$least <= $most} {
            lappend ranges [list $least $most]
        }
    }
    if {[llength $ranges] == 0} {
        error "the kit's length bins of $device leave no length within the project's bounds"
    }
    return $ranges
}

proc lakesizer::spec::ranges_text {ranges} {
    join [lmap range $ranges {format "%g to %g" {*}$range}] " or "
}

# Empty when a length in um lies in the ranges of a device. Otherwise
# {below LEAST}, {above MOST} or {gap FROM TO}, the gap between two bins.
proc lakesizer::spec::length_fault {device length} {
    set ranges [length_ranges $device]
    set previous ""
    foreach range $ranges {
        lassign $range least most
        if {$length < $least - 1e-9} {
            if {$previous eq ""} {
                return [list below $least]
            }
            return [list gap $previous $least]
        }
        if {$length <= $most + 1e-9} {
            return ""
        }
        set previous $most
    }
    return [list above $previous]
}

# Lengths to tabulate: every role length of each device in the set, or the
# device's shortest length where no role uses it
proc lakesizer::spec::lengths {spec} {
    set found [dict create]
    foreach device [dict get $spec devices] {
        dict set found $device {}
    }
    dict for {cell entry} [dict get $spec cells] {
        dict for {role settings} [dict get $entry roles] {
            dict lappend found [dict get $settings device] [dict get $settings l]
        }
    }
    dict for {device list} $found {
        if {[llength $list] == 0} {
            set list [lindex [length_ranges $device] 0 0]
        }
        dict set found $device [lsort -real -unique $list]
    }
    return $found
}

# Process sections that the spec's corners name, each once, bare sections
# and the transistor sections of crossing corners alike
proc lakesizer::spec::processes {spec} {
    set found {}
    foreach corner [dict get $spec corners] {
        set process [lakesizer::corners::process_of $corner]
        if {$process ni $found} {
            lappend found $process
        }
    }
    return $found
}
