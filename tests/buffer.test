source [file join [file dirname [file normalize [info script]]] common.tcl]

testConstraint kit [expr {![catch {lakesizer::kit::library}]}]

set cell capsensor_buffer
set spec [lakesizer::spec::load [case_path buffer_spec.tcl]]
set sizes [lakesizer::sizes::load [case_path buffer_sizes.tcl]]
set part [lakesizer::buffer::parts $spec $sizes $cell spec]
set nets [lakesizer::buffer::solved_nets $part]

proc case_table {} {
    lakesizer::tables::load [case_path buffer_table_tt.tsv]
}

# The .op log of lakesizer buffer at tt_1v0 on these sizes
proc log_case {} {
    lakesizer::files::read_text [case_path buffer_op_log.txt] "buffer log case"
}

proc replaced {name value} {
    regsub -line "^$name = .*$" [log_case] "$name = $value"
}

proc rounded {values} {
    dict map {key value} $values {format %.4f $value}
}

# DEVICES
test buffer-1.0 {solve steps come from roles and wiring, currents from the ratios} -body {
    list [lmap step [dict get $part steps] {
        list [lindex $step 0] [lindex $step 1] [dict get [lindex $step 2] name]
    }] [dict map {name device} [dict get $part devices] {
        format %.2f [expr {1e6 * [dict get $device current]}]
    }] $nets
} -result {{{IBIAS g MNB1} {CA g MN3} {VBP g MP6} {VBC g MP7} {CB g MN5} {TAIL s MN2} {FA s MP3} {FB s MP4}} {MNT 0.60 MN1 0.30 MN2 0.30 MP1 0.90 MP2 0.90 MP3 0.60 MP4 0.60 MN3 0.60 MN4 0.60 MN5 1.45 MP5 1.35 MP6 0.45 MN6 0.45 MP7 0.45 MN7 0.45} {IBIAS CA VBP VBC CB TAIL FA FB RAMP}}

test buffer-1.1 {a net that no step sets fails naming the device and net} -body {
    set moved $sizes
    dict set moved $cell devices MN4 d SPARE
    lakesizer::buffer::parts $spec $moved $cell spec
} -returnCodes error -result {MN4 has its drain on net SPARE, which the buffer solve does not reach}

test buffer-1.2 {a second driver fails, since the solve needs exactly one} -body {
    set doubled $sizes
    dict set doubled $cell devices MN4 role driver
    set wider $spec
    dict set wider cells $cell roles driver units {MN5 1 MN4 1}
    dict set wider cells $cell roles mirror_n units {MN3 1}
    lakesizer::buffer::parts $wider $doubled $cell spec
} -returnCodes error -result {sizes hold 2 devices of role driver, expected one}

test buffer-1.3 {the compensation is the one capacitor on RAMP} -body {
    set none $spec
    dict unset none cells $cell capacitors
    list [lakesizer::buffer::compensation $spec $cell spec] \
        [catch {lakesizer::buffer::compensation $none $cell spec} message] $message
} -result {{CC 200e-15} 1 {spec: cell capsensor_buffer has 0 capacitors on RAMP, expected one}}

# NODE SOLVE
# The case table holds one VDS curve a device type, so each node is one
# log-linear interpolation of ID/W between two VGS rows 40 mV apart, at
# tt 1.0 V with RAMP_IN and RAMP at 0.52 V:
#   IBIAS  MNB1 1 uA / 16 um = 62.5 nA/um, rows 0.40 V (45.15) and 0.44 V (119.52 nA/um): 0.41336 V
#   VBP    MP6 0.45 uA / 4.12 um = 109.22 nA/um, |VGS| 0.52 (88.99) and 0.56 (155.44): 1 - 0.53470 V
#   VBC    MP7 0.45 uA / 1.41 um = 319.15 nA/um, |VGS| 0.68 (275.29) and 0.72 (378.19): 1 - 0.69862 V
#   CA     MN3 0.6 uA / 1.88 um = 319.15 nA/um, 0.48 (177.44) and 0.52 (348.25): 0.51482 V
#   CB     MN5 1.45 uA / 1.46 um = 993.15 nA/um, 0.52 (663.76) and 0.56 (1333.19): 0.54311 V
# The native pair and the cascodes have their VSB on the node they set. MN2
# at 102.04 nA/um needs 0.021269 V on the VSB 0.4 curve and 0.052255 V on
# the 0.6 curve, so TAIL = 0.52 - (0.021269 + 0.030986 (TAIL - 0.4) / 0.2)
# = 0.48549 V. MP3 at 175.95 nA/um needs |VGS| 0.446170 V at VSB -0.2 and
# 0.486152 V at -0.4, so FA = VBC + 0.486152 - 0.039982 (FA - 0.6) / 0.2
# = 0.75629 V, and FB the same.
test buffer-2.0 {node voltages at tt 1.0 V against the hand calculation} -body {
    rounded [lakesizer::buffer::solve [case_table] $part 1.0]
} -result {VDD 1.0000 VSS 0.0000 RAMP_IN 0.5200 RAMP 0.5200 IBIAS 0.4134 CA 0.5148 VBP 0.4653 VBC 0.3014 CB 0.5431 TAIL 0.4855 FA 0.7563 FB 0.7563}

test buffer-2.1 {device figures: a step device's VGS is its node difference, vov is vgs less vth} -body {
    set figures [lakesizer::buffer::predict_corner [case_table] $part 1.0]
    set node [dict get $figures node]
    list [format %.6f [expr {abs([dict get $figures vgs MN2] - (0.52 - [dict get $node TAIL]))}]] \
        [format %.6f [expr {abs([dict get $figures vgs MP6] - ([dict get $node VBP] - 1.0))}]] \
        [format %.6f [expr {abs([dict get $figures vov MP5] - ([dict get $figures vgs MP5] - [dict get $figures vth MP5]))}]] \
        [expr {[dict get $figures vth MP5] < 0}] [format %.2f [dict get $figures id MP1]] \
        [format %.2f [dict get $figures id MN5]]
} -result {0.000000 0.000000 0.000000 1 0.90 1.45}

test buffer-2.2 {slew is the tail over CC, and the fall is the slew plus one pole from the entry error} -body {
    set fall [lakesizer::buffer::predict_fall [case_table] $part 200e-15 1.0]
    set pole [expr {1e-9 * [dict get $fall pole_ns]}]
    set entry [expr {1e-3 * [dict get $fall entry_mv]}]
    set hand [expr {1e9 * ((1.0 - $entry) / 3e6 + $pole * log($entry / 1e-3))}]
    list [format %.3f [dict get $fall slew]] [format %.2f [expr {$entry / $pole / 1e6}]] \
        [format %.3f [expr {[dict get $fall fall] - $hand}]]
} -result {3.000 3.00 0.000}

test buffer-2.3 {a VSB just past the last curve follows the line of the last two, further out fails} -body {
    set table [case_table]
    set pair [dict get $part devices MN2]
    set at [lmap vsb {0.4 0.6 0.62} {
        lakesizer::buffer::lookup $table $pair $vsb 0.3 id_w 1e-7 vgs
    }]
    lassign $at low high past
    list [format %.6f [expr {$past - ($high + 0.1 * ($high - $low))}]] \
        [catch {lakesizer::buffer::lookup $table $pair 0.71 0.3 id_w 1e-7 vgs} message] \
        [string match {vsb 0.71 of MN2 is more than half a step outside the table grid 0.4, 0.6 for nfet_03v3_nvt*} $message]
} -result {0.000000 1 1}

test buffer-2.4 {a missing corner table fails naming it} -body {
    set folder [scratch_folder buffer_tables]
    file copy [case_path buffer_table_tt.tsv] $folder/tt_27.tsv
    lakesizer::buffer::predict $spec $sizes $cell $folder spec
} -returnCodes error -match glob -result {corner ss_1v0: table */buffer_tables/ss_27.tsv is missing or unreadable}

# DECKS
test buffer-3.0 {op deck: bias diode, one copy a level with RAMP_IN on its own source} -body {
    set deck [lakesizer::buffer::op_deck $sizes $cell $nets ss 1.2 -40 {/tmp/cell.spice}]
    list [regexp -line {^\.lib \S+sky130\.lib\.spice ss$} $deck] [regexp -line {^\.temp -40$} $deck] \
        [regexp -line {^\.param vdd=1\.2$} $deck] [regexp -line {^\.include /tmp/cell\.spice$} $deck] \
        [regexp -line {^ibias 0 IBIAS 1e-06$} $deck] \
        [regexp -line {^xmnb1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 mult=2 m=2$} $deck] \
        [regexp -line {^vl10 ramp_in_l10 0 \{0\.1\*vdd\}$} $deck] \
        [regexp -line {^xl52 VDD VSS ramp_in_l52 ramp_l52 IBIAS capsensor_buffer$} $deck] \
        [regexp -line {^let l90_mp7_vdsat = @m\.xl90\.xmp7\.msky130_fd_pr__pfet_01v8_lvt\[vdsat\]$} $deck] \
        [regexp -line {^let l52_node_ramp = v\(ramp_l52\)$} $deck] \
        [regexp -line {^let l52_node_ibias = v\(ibias\)$} $deck] \
        [regexp -line {^let l52_node_tail = v\(xl52\.tail\)$} $deck] \
        [llength [regexp -all -inline -line {^print } $deck]]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 252}

test buffer-3.1 {fall deck: step, C1 to SENSE through 10 kohm and the measurements} -body {
    set deck [lakesizer::buffer::fall_deck $sizes $cell ss 1.0 27 {/tmp/cell.spice}]
    list [regexp -line {^vstep ramp_in 0 pwl\(0 \{vdd\} 1e-07 \{vdd\} 2e-07 0\)$} $deck] \
        [regexp -line {^xdut VDD VSS ramp_in ramp IBIAS capsensor_buffer$} $deck] \
        [llength [regexp -all -inline -line {^xload\d sense ramp sky130_fd_pr__cap_mim_m3_1 w=5\.44 l=5\.44$} $deck]] \
        [regexp -line {^rsense sense 0 10000$} $deck] \
        [regexp -line {^meas tran fall_settled when fall_above=0 cross=last$} $deck] \
        [regexp -line {^let fall_above = v\(ramp\) - fall_low - 0\.001$} $deck] \
        [regexp -line {^meas tran fall_upper when v\(ramp\)=0\.7 fall=1$} $deck] \
        [regexp -line {^let slew_v_us = 0\.4 / \(fall_lower - fall_upper\) \* 1e-6$} $deck]
} -result {1 1 8 1 1 1 1 1}

# LOGS
test buffer-4.0 {committed log: kit signs, vov and the margin at 0.52 VDD} -body {
    # MP5: vgs -0.51435, vth -0.43093, vds 0.47953 less vdsat 0.10379
    set found [dict get [lakesizer::buffer::parse_op [log_case] $sizes $cell $nets "buffer log"] l52]
    list [format %.4f [dict get $found id MP5]] [format %.5f [dict get $found vgs MP5]] \
        [format %.5f [dict get $found vth MP5]] [format %.5f [dict get $found vov MP5]] \
        [format %.5f [dict get $found margin MP5]] [format %.5f [dict get $found node RAMP]] \
        [format %.5f [dict get $found node TAIL]]
} -result {1.3730 -0.51435 -0.43093 -0.08342 0.37574 0.52042 0.48374}

test buffer-4.1 {a value of nan fails naming it} -body {
    lakesizer::buffer::parse_op [replaced l52_mn5_vgs nan] $sizes $cell $nets "buffer log"
} -returnCodes error -result {buffer log gives l52_mn5_vgs as 'nan', not a number}

test buffer-4.2 {a garbled number fails naming it} -body {
    lakesizer::buffer::parse_op [replaced l90_node_cb 5.2.1e-01] $sizes $cell $nets "buffer log"
} -returnCodes error -result {buffer log gives l90_node_cb as '5.2.1e-01', not a number}

test buffer-4.3 {a device missing from the log fails naming its first value} -body {
    set text [regsub -all -line {^l\d\d_mp7_.*$} [log_case] ""]
    lakesizer::buffer::parse_op $text $sizes $cell $nets "buffer log"
} -returnCodes error -result {buffer log has no value l10_mp7_id}

proc fall_log {drift} {
    return "fall_ns = 6.156e+02\nslew_v_us = 2.852e+00\nfall_low = 1.32e-02\nfall_drift = $drift\n"
}

test buffer-4.4 {fall log: figures, RAMP still moving, a failed measurement} -body {
    list [lakesizer::buffer::parse_fall [fall_log 2e-05] "fall log"] \
        [catch {lakesizer::buffer::parse_fall [fall_log 3e-04] "fall log"} message] $message \
        [catch {lakesizer::buffer::parse_fall [regsub {fall_ns = \S+} [fall_log 0] {}] "fall log"} message] $message
} -result {{slew 2.852e+00 fall 6.156e+02 low_mv 13.2} 1 {fall log: RAMP still moves 0.300 mV in the last 500 ns, so its low level is not reached} 1 {fall log has no value fall_ns}}

# JUDGEMENT
proc verdict {figure predicted measured tolerance} {
    set rows [lakesizer::buffer::compare tt_1v0 0.52 $figure [list MN5 $predicted] [list MN5 $measured] $tolerance]
    dict get [lindex $rows 0] ok
}

test buffer-5.0 {abs tolerance just inside and just past, both directions} -body {
    lmap measured {0.5299 0.5301 0.4701 0.4699} {
        verdict vgs 0.5 $measured {abs 0.03}
    }
} -result {yes no yes no}

test buffer-5.1 {ratio tolerance just inside and just past, both directions} -body {
    lmap measured {1.2499 1.2501 0.8001 0.7999 -1.0} {
        verdict id 1.0 $measured {ratio 1.25}
    }
} -result {yes no yes no no}

test buffer-5.2 {slew and fall ratio of 1.5 just inside and just past, both directions} -body {
    list [lmap measured {4.4999 4.5001 2.0001 1.9999} {
        verdict slew 3.0 $measured $lakesizer::buffer::fall_tolerance
    }] [lmap measured {599.9 600.1 266.7 266.6} {
        verdict fall 400.0 $measured $lakesizer::buffer::fall_tolerance
    }]
} -result {{yes no yes no} {yes no yes no}}

test buffer-5.3 {an item without a measurement misses} -body {
    dict get [lindex [lakesizer::buffer::compare tt_1v0 0.52 node {TAIL 0.48} {} {abs 0.05}] 0] ok
} -result no

test buffer-5.4 {headroom gates at 0.52 VDD only, and the misses are listed} -body {
    set predicted {tt_1v0 {id {MN5 1.45} vgs {MN5 0.55} vth {MN5 0.49} vov {MN5 0.06} node {RAMP 0.52}}}
    set measured [dict create tt_1v0 [dict create \
        l10 {margin {MN5 -0.002}} \
        l52 {id {MN5 1.37} vgs {MN5 0.551} vth {MN5 0.491} vov {MN5 0.06} node {RAMP 0.5204} margin {MN5 -0.001}} \
        l90 {margin {MN5 0.8}}]]
    set rows [lakesizer::buffer::rows $predicted $measured [lakesizer::buffer::tolerances $spec spec]]
    list [lmap row $rows {list [dict get $row ramp_in] [dict get $row figure] [dict get $row ok]}] \
        [lmap row [lakesizer::buffer::misses $rows] {lakesizer::buffer::miss_text $row}]
} -result {{{0.52 id yes} {0.52 vgs yes} {0.52 vth yes} {0.52 vov yes} {0.52 node yes} {0.1 margin -} {0.52 margin no} {0.9 margin -}} {{tt_1v0 margin MN5 at 0.52 VDD: predicted -, measured -0.0010 V, tolerance min 0}}}

test buffer-5.5 {a figure without a tolerance in the spec fails naming it} -body {
    set loose $spec
    dict unset loose tolerances vov
    lakesizer::buffer::tolerances $loose "spec file buffer_spec.tcl"
} -returnCodes error -result {spec file buffer_spec.tcl has no tolerance for figure vov}

# COMMAND
test buffer-6.0 {the command needs a tables folder and exits 2} -body {
    set result [run_tool buffer -spec [case_path buffer_spec.tcl] -sizes [case_path buffer_sizes.tcl] \
        -out /tmp/buffer.tsv]
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] 0]
} -result {2 {lakesizer buffer: needs -tables}}

test buffer-6.1 {a missing table fails naming it before any run and writes nothing} -body {
    set folder [scratch_folder buffer_command]
    file copy [case_path buffer_table_tt.tsv] $folder/tt_27.tsv
    set result [run_tool buffer -spec [case_path buffer_spec.tcl] -sizes [case_path buffer_sizes.tcl] \
        -tables $folder -jobs 2 -out $folder/out/buffer.tsv]
    list [lindex $result 0] [string match "*corner ss_1v0: table */ss_27.tsv is missing or unreadable" \
        [lindex $result 1]] [file exists $folder/out]
} -result {1 1 0}

# RUN AT TT 1.0 V
test buffer-7.0 {one .op at tt 1.0 V: RAMP follows RAMP_IN, the tail carries its ratio, all saturated at 0.52 VDD} -constraints {ngspice kit} -body {
    set folder [scratch_folder buffer_tt]
    set measured [lakesizer::buffer::measure $sizes $cell $nets $folder 1 \
        [dict create tt_1v0 [dict get $lakesizer::sense::corners tt_1v0]]]
    set found [dict get $measured tt_1v0 l52]
    set least [tcl::mathfunc::min {*}[dict values [dict get $found margin]]]
    list [dict keys $measured] [dict keys [dict get $measured tt_1v0]] \
        [expr {abs([dict get $found node RAMP] - 0.52) < 0.002}] \
        [expr {abs([dict get $found id MNT] / 0.6 - 1) < 0.05}] [expr {$least > 0}] \
        [expr {[dict get $found vgs MP6] < 0 && [dict get $found vth MP6] < 0}]
} -result {tt_1v0 {l10 l52 l90} 1 1 1 1}

# LISTED MISSES
proc miss_row {corner figure item} {
    dict create corner $corner ramp_in 0.52 figure $figure item $item predicted -0.43 measured -0.39 \
        unit V tolerance "abs 0.03" ok no
}

test buffer-pending-1 {a pattern row lists the pMOS misses and not an nMOS one} -body {
    set pending [dict create lakesizer:buffer:vth:MP* reason]
    lakesizer::buffer::judge_pending [list [miss_row tt_1v0 vth MP3] [miss_row ss_1v0 vth MP5] \
        [miss_row tt_1v0 vth MN3]] $pending pending
} -result {{{LISTED 2 misses under lakesizer:buffer:vth:MP*}} {{tt_1v0 vth MN3 at 0.52 VDD: predicted -0.4300, measured -0.3900 V, tolerance abs 0.03}}}

test buffer-pending-2 {a row under which nothing misses is a problem, in either order of rows} -body {
    set pending [dict create lakesizer:buffer:id:MN4 reason lakesizer:buffer:vth:MP* reason]
    set rows [list [miss_row tt_1v0 vth MP1] [dict replace [miss_row tt_1v0 id MN4] ok yes]]
    list [lindex [lakesizer::buffer::judge_pending $rows $pending pending] 1] \
        [lindex [lakesizer::buffer::judge_pending [lreverse $rows] $pending pending] 1]
} -result {{{pending lists lakesizer:buffer:id:MN4, but no row under it misses: remove the row}} {{pending lists lakesizer:buffer:id:MN4, but no row under it misses: remove the row}}}

test buffer-pending-3 {an exact row wins over a pattern} -body {
    lakesizer::compare::listed [dict create lakesizer:buffer:vth:MP* a lakesizer:buffer:vth:MP3 b] vth MP3 \
        lakesizer:buffer:
} -result {lakesizer:buffer:vth:MP3}

cleanupTests
