source [file join [file dirname [file normalize [info script]]] common.tcl]

set sizes [lakesizer::sizes::load [case_path sizes_two_cells.tcl]]

proc changed {path value} {
    set sizes $::sizes
    if {$value eq "-unset"} {
        dict unset sizes {*}$path
    } else {
        dict set sizes {*}$path $value
    }
    lakesizer::sizes::check_cell $sizes [lindex $path 0]
    return ok
}

proc sizes_file {name text} {
    lakesizer::files::write_text [file join $::project build tests sizes $name] $text
}

# FILES
test sizes-1.0 {the committed case loads with both cells} -body {
    dict keys $sizes
} -result {testinverter testmirror}

test sizes-1.1 {an empty sizes file fails naming the file} -body {
    lakesizer::sizes::load [sizes_file empty.tcl ""]
} -returnCodes error -match glob -result {sizes file */empty.tcl holds no cell}

test sizes-1.2 {a truncated sizes file is called garbled} -body {
    set text [lakesizer::files::read_text [case_path sizes_two_cells.tcl] case]
    lakesizer::sizes::load [sizes_file truncated.tcl [string range $text 0 200]]
} -returnCodes error -match glob -result {sizes file */truncated.tcl is garbled: *}

test sizes-1.3 {a missing sizes file fails naming the file} -body {
    lakesizer::sizes::load [file join $project build tests sizes no_such_sizes.tcl]
} -returnCodes error -match glob -result {sizes file */no_such_sizes.tcl is missing}

test sizes-1.4 {a bad cell of a file fails naming the file and the device} -body {
    set text [lakesizer::files::read_text [case_path sizes_two_cells.tcl] case]
    lakesizer::sizes::load [sizes_file short.tcl [string map {{w 2 l 0.5} {w 2 l 0.2}} $text]]
} -returnCodes error -match glob \
    -result {sizes file */short.tcl: device MP1 of testinverter has l 0.2, below the 0.35 um minimum of pfet_01v8_lvt}

# LENGTH BINS
test sizes-2.0 {pfet_01v8_lvt at 0.2 um fails} -body {
    changed {testinverter devices MP1 l} 0.2
} -returnCodes error -result {device MP1 of testinverter has l 0.2, below the 0.35 um minimum of pfet_01v8_lvt}

test sizes-2.1 {pfet_01v8_lvt at 0.34 um fails and 0.35 um passes} -body {
    list [catch {changed {testinverter devices MP1 l} 0.34}] [changed {testinverter devices MP1 l} 0.35]
} -result {1 ok}

test sizes-2.2 {nfet_03v3_nvt at 0.91 um fails and 0.9 um passes} -body {
    list [catch {changed {testmirror devices MF1 l} 0.91} message] $message \
        [changed {testmirror devices MF1 l} 0.9]
} -result {1 {device MF1 of testmirror has l 0.91, above the 0.9 um maximum of nfet_03v3_nvt} ok}

test sizes-2.3 {nfet_03v3_nvt at 0.49 um fails} -body {
    changed {testmirror devices MF1 l} 0.49
} -returnCodes error -result {device MF1 of testmirror has l 0.49, below the 0.5 um minimum of nfet_03v3_nvt}

test sizes-2.4 {each outer edge of the kit's bins passes, and 10 nm past it fails} -body {
    set results {}
    foreach {path inside outside} {
        {testinverter devices MN1 l} {0.15 20.2} {0.14 20.21}
        {testinverter devices MP1 l} {0.35 20.2} {0.34 20.21}
        {testmirror devices MF1 l}   {0.5 0.9}   {0.49 0.91}
    } {
        foreach length $inside {
            lappend results [changed $path $length]
        }
        foreach length $outside {
            catch {changed $path $length} message
            lappend results $message
        }
    }
    join $results \n
} -result [join {
    ok ok
    {device MN1 of testinverter has l 0.14, below the 0.15 um minimum of nfet_01v8_lvt}
    {device MN1 of testinverter has l 20.21, above the 20.2 um maximum of nfet_01v8_lvt}
    ok ok
    {device MP1 of testinverter has l 0.34, below the 0.35 um minimum of pfet_01v8_lvt}
    {device MP1 of testinverter has l 20.21, above the 20.2 um maximum of pfet_01v8_lvt}
    ok ok
    {device MF1 of testmirror has l 0.49, below the 0.5 um minimum of nfet_03v3_nvt}
    {device MF1 of testmirror has l 0.91, above the 0.9 um maximum of nfet_03v3_nvt}
} \n]

test sizes-2.5 {a 40 um device, which ngspice would reject, stops at sizes load} -body {
    set text [lakesizer::files::read_text [case_path sizes_two_cells.tcl] case]
    lakesizer::sizes::load [sizes_file long.tcl [string map {{w 2 l 4 units 2 d OUT} {w 2 l 40 units 2 d OUT}} $text]]
} -returnCodes error -match glob \
    -result {sizes file */long.tcl: device MN2 of testmirror has l 40, above the 20.2 um maximum of nfet_01v8_lvt}

# A kit whose tt and ss sections take the nfet_01v8_lvt bins with a gap
proc gap_kit {} {
    set root [file join $::project build tests sizes kit]
    set folder [file join $root sky130A libs.tech combined]
    file delete -force $root
    file mkdir $folder
    file copy [case_path library_gap_bins.spice] $folder/sky130.lib.spice
    file copy [case_path models_gap_bins.spice] $folder/models_gap_bins.spice
    return $root
}

test sizes-2.6 {a length in a gap between the kit's bins fails, the edges of the gap pass} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [gap_kit]
    set one [dict create testnfet [dict create ports {A B} devices [dict create \
        MN1 {model nfet_01v8_lvt w 2 l 1 units 1 d A g A s B b B}]]]
} -body {
    set results {}
    foreach length {1 1.01 1.99 2} {
        dict set one testnfet devices MN1 l $length
        if {[catch {lakesizer::sizes::check_cell $one testnfet} message]} {
            lappend results $message
        } else {
            lappend results ok
        }
    }
    join $results \n
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result [join {
    ok
    {device MN1 of testnfet has l 1.01, in the gap from 1 to 2 um between the kit's bins of nfet_01v8_lvt}
    {device MN1 of testnfet has l 1.99, in the gap from 1 to 2 um between the kit's bins of nfet_01v8_lvt}
    ok
} \n]

test sizes-2.7 {spec load names both ranges around a gap} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [gap_kit]
    set spec [lakesizer::files::read_text [case_path spec_minimal.tcl] case]
    set spec [lindex $spec 2]
    dict set spec devices nfet_01v8_lvt
    dict set spec corners {tt ss}
    dict set spec cells testcell roles {load {device nfet_01v8_lvt l 1.5}}
} -body {
    lakesizer::spec::validate $spec test
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {test: cell testcell role load: key l is 1.5 um, outside 0.15 to 1 or 2 to 20.2 um for nfet_01v8_lvt}

# WIDTH RANGE AND GRID
test sizes-3.0 {a width of 0.1 um fails} -body {
    changed {testinverter devices MN1 w} 0.1
} -returnCodes error -result {device MN1 of testinverter has w 0.1, below the 0.42 um minimum of nfet_01v8_lvt}

test sizes-3.1 {0.41 um fails and 0.42 um passes} -body {
    list [catch {changed {testinverter devices MN1 w} 0.41}] [changed {testinverter devices MN1 w} 0.42]
} -result {1 ok}

test sizes-3.2 {a width off the 10 nm grid fails} -body {
    changed {testinverter devices MP1 w} 6.003
} -returnCodes error -result {device MP1 of testinverter has w 6.003, not on the 0.01 um grid}

test sizes-3.3 {a length off the 10 nm grid fails} -body {
    changed {testmirror devices MN1 l} 4.005
} -returnCodes error -result {device MN1 of testmirror has l 4.005, not on the 0.01 um grid}

test sizes-3.4 {nfet_03v3_nvt wider than its widest bin fails, the bin edge passes} -body {
    list [catch {changed {testmirror devices MF1 w} 101.01} message] $message \
        [changed {testmirror devices MF1 w} 101]
} -result {1 {device MF1 of testmirror has w 101.01, above the 101 um maximum of nfet_03v3_nvt} ok}

# UNITS, CELLS AND NAMES
test sizes-4.0 {a cell with no devices fails} -body {
    changed {testinverter devices} {}
} -returnCodes error -result {sizes of testinverter list no devices}

test sizes-4.1 {a cell with no ports fails} -body {
    changed {testinverter ports} {}
} -returnCodes error -result {sizes of testinverter list no ports}

test sizes-4.2 {zero units fail} -body {
    changed {testmirror devices MN2 units} 0
} -returnCodes error -result {device MN2 of testmirror has units 0, not a whole number of 1 or more}

test sizes-4.3 {a garbled device entry fails} -body {
    changed {testmirror devices MN2} {model nfet_01v8_lvt w}
} -returnCodes error -result {device MN2 of testmirror is garbled}

test sizes-4.4 {a garbled device list fails} -body {
    changed {testmirror devices} "MN1 \{model"
} -returnCodes error -result {devices of testmirror are garbled}

test sizes-4.5 {a net that is not a plain name fails} -body {
    changed {testmirror devices MN2 d} OUT.1
} -returnCodes error -result {device MN2 of testmirror has d net OUT.1, not a plain net name}

test sizes-4.6 {a missing cell fails} -body {
    lakesizer::sizes::check_cell $sizes testbuffer
} -returnCodes error -result {sizes have no cell testbuffer}


# NAMES GIVEN TWICE
test sizes-repair-5.0 {a cell named twice fails naming it and the lines of both copies} -body {
    lakesizer::sizes::load [case_path sizes_repair_cell_twice.tcl]
} -returnCodes error -match glob \
    -result {sizes file */sizes_repair_cell_twice.tcl names cell testinverter twice, on lines 1 and 16}

test sizes-repair-5.1 {the other cell named twice, with a device of its name between the copies} -body {
    lakesizer::sizes::load [case_path sizes_repair_cell_twice_reordered.tcl]
} -returnCodes error -match glob \
    -result {sizes file */sizes_repair_cell_twice_reordered.tcl names cell testmirror twice, on lines 1 and 16}

test sizes-repair-5.2 {a device named twice in one cell fails naming the cell, the device and both lines} -body {
    lakesizer::sizes::load [case_path sizes_repair_device_twice.tcl]
} -returnCodes error -match glob \
    -result {sizes file */sizes_repair_device_twice.tcl names device MN2 of testmirror twice, on lines 12 and 14}

test sizes-repair-5.3 {check_cell refuses a device named twice in sizes read as text} -body {
    set text [lakesizer::files::read_text [case_path sizes_repair_device_twice.tcl] case]
    lakesizer::sizes::check_cell $text testmirror
} -returnCodes error -result {devices of testmirror name MN2 twice}

test sizes-repair-5.4 {a key named twice in one device fails naming the device and the key} -body {
    set folder [scratch_folder sizes_repair_key_twice]
    set text [lakesizer::files::read_text [case_path sizes_two_cells.tcl] case]
    set path [file join $folder sizes.tcl]
    lakesizer::files::write_text $path [string map {{w 1 l 0.5 units 1 d Y} {w 1 l 0.5 units 1 w 3 d Y}} $text]
    lakesizer::sizes::load $path
} -returnCodes error -match glob \
    -result {sizes file */sizes.tcl: device MN1 of testinverter names key w twice}

test sizes-repair-5.5 {devices and nets named like the cells still load} -body {
    set loaded [lakesizer::sizes::load [case_path sizes_repair_named_alike.tcl]]
    list [dict keys $loaded] [dict keys [dict get $loaded testmirror devices]]
} -result {{testinverter testmirror} {MN1 testinverter MF1}}

# NUMBERS THAT ARE NOT FINITE
proc repaired_sizes {folder path value} {
    set changed $::sizes
    dict set changed {*}$path $value
    lakesizer::size::write $changed [file join $folder sizes.tcl]
}

foreach {case path value message} {
    w_nan {testinverter devices MN1 w} NaN
        {key w of device MN1 of testinverter is 'NaN', not a finite number}
    l_inf {testmirror devices MN2 l} Inf
        {key l of device MN2 of testmirror is 'Inf', not a finite number}
    w_minus_inf {testinverter devices MP1 w} -Inf
        {key w of device MP1 of testinverter is '-Inf', not a finite number}
} {
    test sizes-repair-7.$case "sizes load names the device and key of $value" -body {
        set path [repaired_sizes [scratch_folder sizes_repair_$case] $path $value]
        lakesizer::sizes::load $path
    } -returnCodes error -match glob -result "sizes file */sizes.tcl: $message"
}

test sizes-repair-7.netlist {netlist refuses a width of NaN naming the key and writes nothing} -body {
    set folder [scratch_folder sizes_repair_netlist]
    set path [repaired_sizes $folder {testmirror devices MF1 w} NaN]
    set result [run_tool netlist -sizes $path -out $folder/cells]
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] 0] \
        [lsort [glob -nocomplain -tails -directory $folder *]]
} -match glob -result [list 1 \
    {lakesizer: sizes file */sizes.tcl: key w of device MF1 of testmirror is 'NaN', not a finite number} \
    sizes.tcl]

# CAPACITORS
set cap_sizes [lakesizer::sizes::load [case_path cap_sizes.tcl]]

# Check of testinverter with keys of its capacitor CC set or, given -unset, removed
proc capacitor_changed {args} {
    set sizes $::cap_sizes
    foreach {key value} $args {
        if {$value eq "-unset"} {
            dict unset sizes testinverter capacitors CC $key
        } else {
            dict set sizes testinverter capacitors CC $key $value
        }
    }
    lakesizer::sizes::check_cell $sizes testinverter
    return ok
}

test sizes-cap-1 {a cell with one capacitor loads and keeps it} -body {
    set loaded [lakesizer::sizes::load [case_path cap_sizes.tcl]]
    list [dict keys [dict get $loaded testinverter capacitors]] [dict get $loaded testinverter capacitors CC] \
        [dict exists $loaded testmirror capacitors]
} -result {CC {model cap_mim_m3_1 w 9.85 l 9.85 top A bottom Y} 0}

test sizes-cap-2 {a capacitor without one of its keys is refused naming the key} -body {
    set results {}
    foreach key {model w l top bottom} {
        catch {capacitor_changed $key -unset} message
        lappend results $message
    }
    join $results \n
} -result [join {
    {capacitor CC of testinverter has no model}
    {capacitor CC of testinverter has no w}
    {capacitor CC of testinverter has no l}
    {capacitor CC of testinverter has no top}
    {capacitor CC of testinverter has no bottom}
} \n]

test sizes-cap-3 {a capacitor of another model is refused} -body {
    capacitor_changed model cap_mim_m4_2
} -returnCodes error -result {capacitor CC of testinverter has model cap_mim_m4_2, not cap_mim_m3_1}

test sizes-cap-4 {sides of 1.99 and 30.01 um are refused, 2.0 and 30.0 um pass} -body {
    set results {}
    foreach side {1.99 2.0 30.0 30.01} {
        catch {capacitor_changed w $side l $side} message
        lappend results $message
    }
    join $results \n
} -result [join {
    {key w of capacitor CC of testinverter is 1.99, below the range 2.0 to 30.0}
    ok
    ok
    {key w of capacitor CC of testinverter is 30.01, above the range 2.0 to 30.0}
} \n]

test sizes-cap-5 {a side off the 10 nm grid is refused} -body {
    capacitor_changed w 9.855 l 9.855
} -returnCodes error -result {capacitor CC of testinverter has w 9.855, not on the 0.01 um grid}

test sizes-cap-6 {a capacitor whose w is not its l is refused} -body {
    capacitor_changed l 9.86
} -returnCodes error -result {capacitor CC of testinverter is not square}

test sizes-cap-7 {a plate on a net of no device is refused naming the plate and the net} -body {
    capacitor_changed bottom B
} -returnCodes error -result {capacitor CC of testinverter has its bottom plate on B, a net of no device}

test sizes-cap-8 {both plates on one net are refused} -body {
    capacitor_changed top Y
} -returnCodes error -result {capacitor CC of testinverter has both plates on Y}

test sizes-cap-9 {a garbled capacitors value and a garbled capacitor are refused} -body {
    set results {}
    foreach value [list "CC \{model" {CC {model cap_mim_m3_1 w}}] {
        set garbled $cap_sizes
        dict set garbled testinverter capacitors $value
        catch {lakesizer::sizes::check_cell $garbled testinverter} message
        lappend results $message
    }
    set results
} -result {{capacitors of testinverter are garbled} {capacitor CC of testinverter is garbled}}

test sizes-cap-10 {sizes load names the capacitor and key of a NaN w} -setup {
    set folder [scratch_folder sizes_cap_nan]
} -body {
    set changed $cap_sizes
    dict set changed testinverter capacitors CC w NaN
    lakesizer::sizes::load [lakesizer::size::write $changed [file join $folder sizes.tcl]]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob \
    -result {sizes file */sizes.tcl: key w of capacitor CC of testinverter is 'NaN', not a finite number}

# Sizes load looks for names given twice only among the devices, so a
# second CC replaces the first without a word.
test sizes-cap-11 {a capacitor named twice fails naming the cell, the capacitor and both lines} -setup {
    set folder [scratch_folder sizes_cap_twice]
} -body {
    set line "        CC   {model cap_mim_m3_1 w 9.85 l 9.85 top A bottom Y}"
    set text [lakesizer::files::read_text [case_path cap_sizes.tcl] case]
    set text [string map [list $line "$line\n        CC   {model cap_mim_m3_1 w 2 l 2 top A bottom Y}"] $text]
    lakesizer::sizes::load [lakesizer::files::write_text [file join $folder sizes.tcl] $text]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob \
    -result {sizes file */sizes.tcl names capacitor CC of testinverter twice, on lines 8 and 9}

cleanupTests
