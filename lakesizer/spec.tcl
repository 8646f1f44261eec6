namespace eval lakesizer::spec {
    variable keys {block kit supply corners temperatures devices cells}
    variable devices {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt}

    # Length range in um of each device, as the project uses it
    variable lengths {
        nfet_01v8_lvt {0.15 100}
        pfet_01v8_lvt {0.35 100}
        nfet_03v3_nvt {0.5 0.9}
    }
    variable supply_range {1.0 1.2}
    variable optional {divider}

    # Divider keys and their units
    variable divider {
        c1          F
        tper        s
        vramp       V
        base_pulse  s
        sensitivity s/F
        step        F
    }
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

proc lakesizer::spec::number {value} {
    string is double -strict $value
}

proc lakesizer::spec::is_dict {value} {
    expr {![catch {dict size $value}]}
}

proc lakesizer::spec::validate {spec {where spec}} {
    variable keys
    variable optional
    variable devices
    variable lengths
    variable supply_range

    if {![is_dict $spec]} {
        error "$where: the spec is not a dict"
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
    set sections [lakesizer::corners::processes [lakesizer::corners::sections]]
    if {[llength [dict get $spec corners]] == 0} {
        error "$where: key corners is empty"
    }
    foreach corner [dict get $spec corners] {
        if {$corner ni $sections} {
            error "$where: key corners names $corner, which the kit's library does not define"
        }
    }
    if {[llength [dict get $spec temperatures]] == 0} {
        error "$where: key temperatures is empty"
    }
    foreach temperature [dict get $spec temperatures] {
        if {![number $temperature]} {
            error "$where: key temperatures holds '$temperature', not a number"
        }
    }

    # DEVICE SET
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
    dict for {cell entry} $cells {
        if {![is_dict $entry] || ![dict exists $entry roles]} {
            error "$where: cell $cell has no key roles"
        }
        if {![is_dict [dict get $entry roles]]} {
            error "$where: cell $cell key roles is not a dict"
        }
        dict for {role settings} [dict get $entry roles] {
            validate_role $spec $cell $role $settings $where
        }
        lakesizer::size::validate_cell $cell $entry $where
    }

    # DIVIDER
    if {[dict exists $spec divider]} {
        validate_divider [dict get $spec divider] $where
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

proc lakesizer::spec::validate_role {spec cell role settings where} {
    variable lengths
    set at "$where: cell $cell role $role"
    if {![is_dict $settings]} {
        error "$at is not a dict"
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
    lassign [dict get $lengths $device] shortest longest
    if {$length < $shortest - 1e-9 || $length > $longest + 1e-9} {
        error "$at: key l is $length um, outside $shortest to $longest um for $device"
    }
}

# Lengths to tabulate: every role length of each device in the set, or the
# device's shortest length where no role uses it
proc lakesizer::spec::lengths {spec} {
    variable lengths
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
            set list [lindex [dict get $lengths $device] 0]
        }
        dict set found $device [lsort -real -unique $list]
    }
    return $found
}
