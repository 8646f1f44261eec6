source [file join [file dirname [file normalize [info script]]] common.tcl]

# The table holds one curve per device with ID/W of 0.1, 0.2 and 0.4 uA/um
# at gm/ID 15, 10 and 5, so every width below follows from a short hand calculation.
set table [lakesizer::tables::load [case_path size_table.tsv]]

set base {
    block testblock
    kit sky130A
    supply {min 1.0 max 1.2}
    corners {tt ss ff}
    temperatures {27}
    devices {nfet_01v8_lvt pfet_01v8_lvt}
    cells {
        testcomparator {
            ports {VDD VSS INP INN IBIAS OUT}
            ibias 1
            budget {net VDD current 5}
            roles {
                tail   {device pfet_01v8_lvt l 2 gm_id 10 ratio 1 units {MPT 2}}
                pair   {device pfet_01v8_lvt l 2 gm_id 15 current 0.5 units {MP1 2 MP2 2}}
                mirror {device nfet_01v8_lvt l 4 gm_id 10 current 1 units {MN1 1 MN2 1}}
                output {device nfet_01v8_lvt l 4 w 1 units {MN4 1}}
            }
            nets {
                MPT {d TAIL g BP s VDD b VDD}
                MP1 {d MIR g INP s TAIL b TAIL}
                MP2 {d X g INN s TAIL b TAIL}
                MN1 {d MIR g MIR s VSS b VSS}
                MN2 {d X g MIR s VSS b VSS}
                MN4 {d OUT g X s VSS b VSS}
            }
        }
    }
}

proc sized {args} {
    set spec $::base
    foreach {path value} $args {
        if {$value eq "-unset"} {
            dict unset spec cells testcomparator {*}$path
        } else {
            dict set spec cells testcomparator {*}$path $value
        }
    }
    dict get [lakesizer::size::cell $spec testcomparator $::table] testcomparator devices
}

proc width {devices name} {
    dict get $devices $name w
}

# WIDTH FROM ID/W
test size-1.0 {nMOS width is the unit current over ID/W} -body {
    # 1 uA at 0.2 uA/um
    width [sized] MN1
} -result 5

test size-1.1 {pMOS width reads the curve of negative VDS} -body {
    # 0.5 uA at 0.1 uA/um
    width [sized] MP1
} -result 5

test size-1.2 {ratio takes the current from ibias} -body {
    # 2 uA at 0.2 uA/um
    width [sized {ibias} 2] MPT
} -result 10

test size-1.3 {gm/ID between rows is interpolated} -body {
    # 1 uA at 0.15 uA/um is 6.667 um, on the grid 6.67 um
    width [sized {roles mirror gm_id} 12.5] MN1
} -result 6.67

test size-1.4 {fixed width role keeps its width} -body {
    width [sized] MN4
} -result 1

test size-1.5 {devices take the units and nets of their role} -body {
    set devices [sized]
    list [dict get $devices MP2 units] [dict get $devices MP2 s] [dict get $devices MP2 role] \
        [dict keys $devices]
} -result {2 TAIL pair {MPT MP1 MP2 MN1 MN2 MN4}}

# GRID
test size-2.0 {just past a grid point rounds back to it} -body {
    lakesizer::size::on_grid 1.0001
} -result 1

test size-2.1 {just past half a step rounds up} -body {
    lakesizer::size::on_grid 1.0051
} -result 1.01

test size-2.2 {just short of half a step rounds down} -body {
    lakesizer::size::on_grid 1.0049
} -result 1

test size-2.3 {fixed width below the least stops rather than being raised to 0.42 um} -body {
    sized {roles output w} 0.3
} -returnCodes error -result {cell testcomparator role output (MN4): w 0.3 um from the spec is 0.3 um on the grid, below the 0.42 um minimum of nfet_01v8_lvt}

test size-2.4 {current that gives a narrow unit stops rather than being raised to 0.42 um} -body {
    # 0.05 uA at 0.2 uA/um is 0.25 um
    sized {roles mirror current} 0.05
} -returnCodes error -result {cell testcomparator role mirror (MN1, MN2): w 0.25 um from 0.05 uA at ID/W 2e-07 A/um is 0.25 um on the grid, below the 0.42 um minimum of nfet_01v8_lvt}

# BUDGET
test size-3.0 {current exactly at the budget passes} -body {
    # tail 2 units of 1 uA, and nothing else from VDD
    width [sized {budget current} 2] MPT
} -result 5

test size-3.1 {current just over the budget fails} -body {
    sized {budget current} 1.99
} -returnCodes error -result {cell testcomparator: devices on VDD draw 2 uA, over the budget of 1.99 uA}

test size-3.2 {budget counts the devices on its own net} -body {
    lakesizer::size::supply_current [dict get $base cells testcomparator]
} -result 2.0

# MISSING AND WRONG KEYS
test size-4.0 {role without gm_id fails naming it} -body {
    sized {roles mirror gm_id} -unset
} -returnCodes error -result {cell testcomparator role mirror: key gm_id is missing}

test size-4.1 {role without current or ratio fails} -body {
    sized {roles pair current} -unset
} -returnCodes error -result {cell testcomparator role pair: key current (or ratio) is missing}

test size-4.2 {role with current and ratio fails} -body {
    sized {roles pair ratio} 0.5
} -returnCodes error -result {cell testcomparator role pair: keys current and ratio are both given}

test size-4.3 {cell without a budget fails} -body {
    sized {budget} -unset
} -returnCodes error -result {cell testcomparator: key budget is missing}

test size-4.4 {device of a role without nets fails} -body {
    sized {nets MN2} -unset
} -returnCodes error -result {spec: cell testcomparator role mirror: device MN2 has no entry in nets}

test size-4.5 {device in two roles fails} -body {
    sized {roles output units} {MN4 1 MN2 1}
} -returnCodes error -result {spec: cell testcomparator role output: device MN2 is also in role mirror}

test size-4.6 {gm/ID that is not a number fails naming the key} -body {
    sized {roles pair gm_id} high
} -returnCodes error -result {spec: cell testcomparator role pair: key gm_id is 'high', not a positive number}

test size-4.7 {unit count that is not whole fails} -body {
    sized {roles pair units} {MP1 1.5 MP2 2}
} -returnCodes error -match glob -result {*device MP1 has 1.5 units, not a whole number of 1 or more}

test size-4.8 {gm/ID outside the table fails} -body {
    sized {roles pair gm_id} 30
} -returnCodes error -match glob -result {gm_id 30 is outside the table range*}

test size-4.9 {spec load checks the sizing keys that are present} -body {
    set spec $base
    dict set spec cells testcomparator roles pair gm_id -3
    lakesizer::spec::validate $spec test
} -returnCodes error -result {test: cell testcomparator role pair: key gm_id is '-3', not a positive number}

test size-4.11 {a nets entry with an extra terminal fails at sizing} -body {
    sized {nets MN4 w} X
} -returnCodes error -result {spec: cell testcomparator: device MN4 has terminal w in nets, not one of d, g, s and b}

test size-4.12 {a current of Inf fails naming the key} -body {
    sized {roles pair current} Inf
} -returnCodes error -result {spec: cell testcomparator role pair: key current is 'Inf', not a positive number}

test size-4.10 {missing table folder fails naming the table} -body {
    lakesizer::size::design $base [file join $project build tests no_tables]
} -returnCodes error -match glob -result {table */tt_27.tsv is missing or unreadable}

# FILE
test size-5.0 {written sizes read back as the same dict} -body {
    set folder [scratch_folder size]
    set sizes [lakesizer::size::cell $base testcomparator $table]
    set path [lakesizer::size::write $sizes [file join $folder sizes.tcl]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    expr {[dict get $text testcomparator devices MN1] eq [dict get $sizes testcomparator devices MN1]}
} -result 1

# OFFSET FROM THE PELGROM TABLE
# The native cases with a mirror coefficient of 17.9 mV um leave the pair a
# share of 0.8503, and 17.92 mV um leaves it 0.84999.
proc native_pelgrom {mirror} {
    dict create nfet_03v3_nvt {0.9 9} pfet_01v8_lvt [list 4 $mirror] nfet_01v8_lvt {1 2}
}
set native_spec [lakesizer::spec::load [case_path spec_native.tcl]]
set native_sizes [lakesizer::sizes::load [case_path sizes_native.tcl]]

test size-offset-1 {a pair share just inside the split limit passes} -body {
    set predicted [lakesizer::size::offset_check $native_spec $native_sizes capsensor_comparator \
        [native_pelgrom 17.9] "Pelgrom case"]
    format %.4f [dict get $predicted share]
} -result 0.8503

test size-offset-2 {a pair share just past the split limit stops with the share and the limit} -body {
    lakesizer::size::offset_check $native_spec $native_sizes capsensor_comparator [native_pelgrom 17.92] "Pelgrom case"
} -returnCodes error -match glob -result {cell capsensor_comparator: the pair holds 0.84999 of the offset variance from Pelgrom case, below 0.85 (pair 1.579 mV, all 1.713 mV)}

test size-offset-3 {a Pelgrom table without the pair's length stops} -body {
    lakesizer::size::offset_check $native_spec $native_sizes capsensor_comparator \
        [dict create nfet_03v3_nvt {0.5 9} pfet_01v8_lvt {4 6}] "Pelgrom case"
} -returnCodes error -match glob -result {*no nfet_03v3_nvt row at L = 0.9 um*}

test size-offset-4 {lakesizer size writes no sizes when the pair share is too low} -body {
    set folder [scratch_folder size_offset]
    set tables [file join $folder tables]
    file mkdir $tables
    file copy [case_path size_table.tsv] [file join $tables tt_27.tsv]

    # The base cell with its mirror as the role that the offset split refers
    set roles [dict get $base cells testcomparator roles]
    set roles [dict remove [dict replace $roles load [dict get $roles mirror]] mirror]
    set spec [dict replace $base cells [dict create testcomparator \
        [dict replace [dict get $base cells testcomparator] roles $roles]]]
    set spec_path [lakesizer::files::write_text [file join $folder spec.tcl] [list set spec $spec]\n]

    set results {}
    foreach {name mirror} {low 60 high 0.5} {
        set pelgrom [lakesizer::files::write_text [file join $folder pelgrom_$name.tsv] \
            "device\tl\ta_dvt\npfet_01v8_lvt\t2\t2\nnfet_01v8_lvt\t4\t$mirror\n"]
        set out [file join $folder sizes_$name.tcl]
        set status [catch {exec [info nameofexecutable] [file join $project bin lakesizer] size \
            -spec $spec_path -tables $tables -pelgrom $pelgrom -cell testcomparator -out $out 2>@1} message]
        lappend results $status [file exists $out] \
            [string match "*the pair holds 0.* of the offset variance*below 0.85*" $message]
    }
    set results
} -result {1 0 1 0 1 0}

# WIDTH RANGE
# The mirror takes 0.2 uA/um, so 0.084 uA gives the least width of 0.42 um
# and 202 uA the widest unit of 1010 um.

# Case table with every id_w set to value, as the tt table of a tables folder
proc doctored_tables {name value} {
    set folder [file join [scratch_folder $name] tables]
    file mkdir $folder
    set lines {}
    foreach line [split [string trimright [lakesizer::files::read_text [case_path size_table.tsv] table] \n] \n] {
        if {![string match #* $line] && ![string match device* $line]} {
            set line [join [lreplace [split $line \t] 5 5 $value] \t]
        }
        lappend lines $line
    }
    lakesizer::files::write_text [file join $folder tt_27.tsv] [join $lines \n]\n
    return $folder
}

# Exit status, last output line and the files left by lakesizer size on a
# doctored table
proc size_run {name value} {
    set tables [doctored_tables $name $value]
    set folder [file dirname $tables]
    set spec [lakesizer::files::write_text [file join $folder spec.tcl] [list set spec $::base]\n]
    lassign [run_tool size -spec $spec -tables $tables -out [file join $folder sizes.tcl]] status output
    list $status [lindex [split $output \n] end] [lsort [glob -nocomplain -tails -directory $folder *]]
}

test size-repair-1 {an id_w of 1e300 stops lakesizer size naming the devices and the width, and writes no sizes} -body {
    size_run size_repair_huge 1e300
} -match glob -result {1 {lakesizer*: cell testcomparator role tail (MPT): w 1e-306 um from 1 uA at ID/W 1e+300 A/um is 0 um on the grid, below the 0.42 um minimum of pfet_01v8_lvt} {spec.tcl tables}}

test size-repair-2 {a unit computed just below the least grid point stops} -body {
    # 0.0829 uA gives 0.4145 um, on the grid 0.41 um
    sized {roles mirror current} 0.0829
} -returnCodes error -result {cell testcomparator role mirror (MN1, MN2): w 0.4145 um from 0.0829 uA at ID/W 2e-07 A/um is 0.41 um on the grid, below the 0.42 um minimum of nfet_01v8_lvt}

test size-repair-3 {units at and rounding onto the least grid point pass, the grid point below stops} -body {
    # 0.084 uA gives 0.42 um and 0.0831 uA 0.4155 um
    list [width [sized {roles mirror current} 0.084] MN1] [width [sized {roles mirror current} 0.0831] MN1] \
        [catch {sized {roles mirror current} 0.0829}]
} -result {0.42 0.42 1}

test size-repair-4 {a unit computed one grid point past the widest stops} -body {
    # 202.002 uA gives 1010.01 um
    sized {roles mirror current} 202.002
} -returnCodes error -result {cell testcomparator role mirror (MN1, MN2): w 1010.01 um from 202.002 uA at ID/W 2e-07 A/um is 1010.01 um on the grid, above the 1010 um maximum of nfet_01v8_lvt}

test size-repair-5 {units at and rounding onto the widest pass, the grid point past it stops} -body {
    # 202 uA gives 1010 um and 202.0008 uA 1010.004 um
    list [width [sized {roles mirror current} 202] MN1] [width [sized {roles mirror current} 202.0008] MN1] \
        [catch {sized {roles mirror current} 202.002}]
} -result {1010 1010 1}

test size-repair-6 {an id_w of 1e-300 stops lakesizer size above the widest unit, and writes no sizes} -body {
    size_run size_repair_tiny 1e-300
} -match glob -result {1 {lakesizer*: cell testcomparator role tail (MPT): w 1e+294 um from 1 uA at ID/W 1e-300 A/um is 1e+294 um on the grid, above the 1010 um maximum of pfet_01v8_lvt} {spec.tcl tables}}

test size-repair-7 {an id_w of NaN stops lakesizer size naming the cell, the devices and the table} -body {
    size_run size_repair_nan NaN
} -match glob -result {1 {lakesizer*: cell testcomparator role tail (MPT): ID/W of pfet_01v8_lvt at gm/ID 10 is not a finite number in table */size_repair_nan/tables/tt_27.tsv} {spec.tcl tables}}

test size-repair-8 {an id_w so small that the width overflows to Inf stops naming the devices} -body {
    set table [lakesizer::tables::load [file join [doctored_tables size_repair_overflow 1e-320] tt_27.tsv]]
    dict get [lakesizer::size::cell $base testcomparator $table] testcomparator devices
} -returnCodes error -match glob -result {cell testcomparator role tail (MPT): w of pfet_01v8_lvt from 1 uA at ID/W *e-321 A/um is 'Inf', not a finite number}

# CAPACITORS
testConstraint kit [expr {![catch {lakesizer::kit::library}]}]

# size-repair-8 leaves a doctored table in table, so the case table is read again
set cap_table [lakesizer::tables::load [case_path size_table.tsv]]

proc with_capacitor {capacitor} {
    set spec $::base
    dict set spec cells testcomparator capacitors [list CC $capacitor]
    return $spec
}

test size-cap-1 {spec load refuses a capacitor without a value} -body {
    lakesizer::spec::validate [with_capacitor {top OUT bottom VSS}] test
} -returnCodes error -result {test: cell testcomparator capacitor CC has no key value}

test size-cap-2 {spec load refuses a capacitor of 0 F} -body {
    lakesizer::spec::validate [with_capacitor {value 0 top OUT bottom VSS}] test
} -returnCodes error -result {test: cell testcomparator capacitor CC: key value is '0', not a positive number}

test size-cap-3 {spec load refuses a capacitor of NaN F} -body {
    lakesizer::spec::validate [with_capacitor {value NaN top OUT bottom VSS}] test
} -returnCodes error -result {test: cell testcomparator capacitor CC: key value is 'NaN', not a positive number}

test size-cap-4 {spec load accepts a capacitor of 200 fF} -body {
    set checked [lakesizer::spec::validate [with_capacitor {value 200e-15 top OUT bottom VSS}] test]
    dict get $checked cells testcomparator capacitors
} -result {CC {value 200e-15 top OUT bottom VSS}}

test size-cap-5 {200 fF gives a square of 9.85 um at the kit's nominal corner} -constraints kit -body {
    set spec [with_capacitor {value 200e-15 top OUT bottom VSS}]
    dict get [lakesizer::size::cell $spec testcomparator $cap_table] testcomparator capacitors
} -result {CC {model cap_mim_m3_1 w 9.85 l 9.85 top OUT bottom VSS}}

test size-cap-6 {written sizes with a capacitor load back with it} -setup {
    set folder [scratch_folder size_cap]
} -body {
    set loaded [lakesizer::sizes::load [case_path cap_sizes.tcl]]
    set again [lakesizer::sizes::load [lakesizer::size::write $loaded [file join $folder sizes.tcl]]]
    list [dict get $again testinverter capacitors CC] [dict exists $again testmirror capacitors] \
        [expr {[dict get $again testinverter devices MN1] eq [dict get $loaded testinverter devices MN1]}]
} -cleanup {
    file delete -force $folder
} -result {{model cap_mim_m3_1 w 9.85 l 9.85 top A bottom Y} 0 1}

# 5 pF needs a side of 49.85 um, which sizing writes and sizes load refuses.
test size-cap-7 {a capacitor side past 30 um stops sizing} -constraints kit -body {
    lakesizer::size::cell [with_capacitor {value 5e-12 top OUT bottom VSS}] testcomparator $cap_table
} -returnCodes error -match glob -result {*capacitor CC*49.85*}

# Sizing writes plates on nets that no device has, and sizes load refuses them.
test size-cap-8 {a plate on a net of no device stops sizing} -constraints kit -body {
    lakesizer::size::cell [with_capacitor {value 200e-15 top A bottom B}] testcomparator $cap_table
} -returnCodes error -match glob -result {*capacitor CC*top plate on A*}

cleanupTests
