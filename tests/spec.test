source [file join [file dirname [file normalize [info script]]] common.tcl]

# Loads the minimal case, applies one change, and validates the result
proc changed_spec {args} {
    set spec [lakesizer::spec::load [case_path spec_minimal.tcl]]
    foreach {path value} $args {
        if {$value eq "-unset"} {
            dict unset spec {*}$path
        } else {
            dict set spec {*}$path $value
        }
    }
    lakesizer::spec::validate $spec test
}

# GOOD CASES
test spec-1.0 {the minimal case loads} -body {
    dict get [lakesizer::spec::load [case_path spec_minimal.tcl]] block
} -result testblock

test spec-1.1 {the design spec loads} -body {
    dict get [lakesizer::spec::load [file join $project designs capsensor spec.tcl]] block
} -result capsensor

test spec-1.2 {pfet_01v8_lvt at exactly 0.35 um passes} -body {
    dict get [changed_spec {cells testcell roles pair l} 0.35] block
} -result testblock

test spec-1.3 {nfet_03v3_nvt at 0.9 um passes} -body {
    dict get [changed_spec {cells testcell roles follower l} 0.9] block
} -result testblock

# MISSING AND UNKNOWN KEYS
foreach key {block kit supply corners temperatures devices cells} {
    test spec-2.$key "missing key $key fails" -body {
        changed_spec [list $key] -unset
    } -returnCodes error -match glob -result "*key $key is missing"
}

test spec-2.unknown {unknown key fails} -body {
    changed_spec {vdd} 1.0
} -returnCodes error -match glob -result "*key vdd is unknown"

test spec-2.role-l {role without a length fails} -body {
    changed_spec {cells testcell roles load l} -unset
} -returnCodes error -match glob -result "*role load: key l is missing"

test spec-2.role-device {role without a device fails} -body {
    changed_spec {cells testcell roles load device} -unset
} -returnCodes error -match glob -result "*role load: key device is missing"

# WRONG TYPES
test spec-3.0 {supply bound that is not a number fails} -body {
    changed_spec {supply min} one
} -returnCodes error -match glob -result "*key supply min is 'one', not a number"

test spec-3.1 {length that is not a number fails} -body {
    changed_spec {cells testcell roles pair l} long
} -returnCodes error -match glob -result "*key l is 'long', not a number"

test spec-3.2 {temperature that is not a number fails} -body {
    changed_spec {temperatures} {27 hot}
} -returnCodes error -match glob -result "*key temperatures holds 'hot', not a number"

test spec-3.3 {supply that is not a dict fails} -body {
    changed_spec {supply} {1.0 to 1.2}
} -returnCodes error -match glob -result "*key supply must be a dict with min and max"

test spec-3.4 {roles that are not a dict fail} -body {
    changed_spec {cells testcell roles} {pair}
} -returnCodes error -match glob -result "*cell testcell key roles is not a dict"

# SUPPLY RANGE
test spec-4.0 {supply just under 1.0 V fails} -body {
    changed_spec {supply min} 0.99
} -returnCodes error -match glob -result "*supply min is 0.99 V, outside 1.0 to 1.2 V"

test spec-4.1 {supply just over 1.2 V fails} -body {
    changed_spec {supply max} 1.21
} -returnCodes error -match glob -result "*supply max is 1.21 V, outside 1.0 to 1.2 V"

test spec-4.2 {min above max fails} -body {
    changed_spec {supply} {min 1.2 max 1.1}
} -returnCodes error -match glob -result "*supply has min above max"

# DEVICES AND LENGTHS
test spec-5.0 {device outside the set fails} -body {
    changed_spec {devices} {nfet_01v8_lvt pfet_01v8_lvt nfet_01v8}
} -returnCodes error -match glob -result "*key devices names nfet_01v8, outside the device set*"

test spec-5.1 {role with a device outside the spec's set fails} -body {
    changed_spec {cells testcell roles load device} pfet_01v8_hvt
} -returnCodes error -match glob -result "*role load: key device names pfet_01v8_hvt*"

test spec-5.2 {pfet_01v8_lvt just under 0.35 um fails} -body {
    changed_spec {cells testcell roles pair l} 0.349
} -returnCodes error -match glob -result "*role pair: key l is 0.349 um, outside 0.35 to 100 um for pfet_01v8_lvt"

test spec-5.3 {nfet_03v3_nvt just under 0.5 um fails} -body {
    changed_spec {cells testcell roles follower l} 0.49
} -returnCodes error -match glob -result "*key l is 0.49 um, outside 0.5 to 0.9 um for nfet_03v3_nvt"

test spec-5.4 {nfet_03v3_nvt just over 0.9 um fails} -body {
    changed_spec {cells testcell roles follower l} 0.91
} -returnCodes error -match glob -result "*key l is 0.91 um, outside 0.5 to 0.9 um for nfet_03v3_nvt"

# KIT AND CORNERS
test spec-6.0 {an unknown kit fails} -body {
    changed_spec {kit} nokit
} -returnCodes error -match glob -result "*key kit is 'nokit', but the only kit is sky130A"

test spec-6.1 {a corner the library lacks fails} -body {
    changed_spec {corners} {tt xx}
} -returnCodes error -match glob -result "*key corners names xx, which the kit's library does not define"

test spec-6.2 {a mismatch section is not a corner} -body {
    changed_spec {corners} {tt_mm}
} -returnCodes error -match glob -result "*key corners names tt_mm*"

test spec-6.3 {no corner fails} -body {
    changed_spec {corners} {}
} -returnCodes error -match glob -result "*key corners is empty"

# FILES
test spec-7.0 {a missing spec file fails} -body {
    lakesizer::spec::load [case_path no_such_spec.tcl]
} -returnCodes error -match glob -result "spec file *no_such_spec.tcl is missing"

test spec-7.1 {a garbled spec file fails naming the line where the open brace starts} -setup {
    set path [file join [scratch_folder spec] garbled.tcl]
    set channel [open $path w]
    puts $channel "# truncated spec"
    puts $channel ""
    puts $channel "set spec \{block capsensor kit"
    close $channel
} -body {
    lakesizer::spec::load $path
} -returnCodes error -match glob -result "spec file *garbled.tcl line 3: missing close-brace"

test spec-7.4 {an error deeper in a spec file gives its own line} -setup {
    set path [file join [scratch_folder spec] expression.tcl]
    set channel [open $path w]
    puts $channel "set length 2"
    puts $channel "set width \[expr \{\$length *\}\]"
    puts $channel "set spec \{\}"
    close $channel
} -body {
    lakesizer::spec::load $path
} -returnCodes error -match glob -result "spec file *expression.tcl line 2: missing operand*"

test spec-7.2 {a file that sets no spec fails} -setup {
    set path [file join [scratch_folder spec] empty.tcl]
    close [open $path w]
} -body {
    lakesizer::spec::load $path
} -returnCodes error -match glob -result "*does not set the variable spec"

test spec-7.3 {a spec file cannot open files} -setup {
    set path [file join [scratch_folder spec] reader.tcl]
    set channel [open $path w]
    puts $channel {set spec [open /etc/hostname]}
    close $channel
} -body {
    lakesizer::spec::load $path
} -returnCodes error -match glob -result {spec file *reader.tcl line 1: invalid command name "open"}

# DIVIDER
set divider {c1 500e-15 tper 100e-6 vramp vdd base_pulse 50e-6 sensitivity 5e7 step {5e-15 2e-15}}

test spec-8.0 {a spec without a divider passes} -body {
    dict exists [changed_spec] divider
} -result 0

test spec-8.1 {the design spec holds the sensor's divider} -body {
    dict get [lakesizer::spec::load [file join $project designs capsensor spec.tcl]] divider
} -result $divider

test spec-8.2 {a ramp given in volts passes} -body {
    dict get [changed_spec {divider} $divider {divider vramp} 1.2] divider vramp
} -result 1.2

foreach key {c1 tper vramp base_pulse sensitivity step} {
    test spec-8.missing-$key "divider without $key fails" -body {
        changed_spec {divider} $divider [list divider $key] -unset
    } -returnCodes error -match glob -result "*key divider $key is missing"
}

test spec-8.3 {an unknown divider key fails} -body {
    changed_spec {divider} $divider {divider c3} 1e-12
} -returnCodes error -match glob -result "*key divider c3 is unknown"

test spec-8.4 {a divider that is not a dict fails} -body {
    changed_spec {divider} {c1 500e-15 tper}
} -returnCodes error -match glob -result "*key divider must be a dict"

test spec-8.5 {a capacitance with a unit suffix fails naming the key} -body {
    changed_spec {divider} $divider {divider c1} 500f
} -returnCodes error -match glob -result "*key divider c1 is '500f', not a positive number in F"

test spec-8.6 {a ramp that is neither vdd nor a number fails} -body {
    changed_spec {divider} $divider {divider vramp} vcc
} -returnCodes error -match glob -result "*key divider vramp is 'vcc', not vdd or a positive number in V"

test spec-8.7 {a zero period fails} -body {
    changed_spec {divider} $divider {divider tper} 0
} -returnCodes error -match glob -result "*key divider tper is '0', not a positive number in s"

test spec-8.8 {a tiny positive period passes} -body {
    dict get [changed_spec {divider} $divider {divider tper} 1e-12] divider tper
} -result 1e-12

test spec-8.9 {a negative sensitivity fails} -body {
    changed_spec {divider} $divider {divider sensitivity} -5e7
} -returnCodes error -match glob -result "*key divider sensitivity is '-5e7', not a positive number in s/F"

test spec-8.10 {an empty step list fails} -body {
    changed_spec {divider} $divider {divider step} {}
} -returnCodes error -match glob -result "*key divider step must be a list of capacitance steps in F"

test spec-8.11 {a garbled step list fails} -body {
    changed_spec {divider} $divider {divider step} "5e-15 \{2e-15"
} -returnCodes error -match glob -result "*key divider step must be a list of capacitance steps in F"

test spec-8.12 {a step that is not a number fails} -body {
    changed_spec {divider} $divider {divider step} {5e-15 2fF}
} -returnCodes error -match glob -result "*key divider step holds '2fF', not a positive number in F"

cleanupTests
