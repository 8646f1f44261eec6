source [file join [file dirname [file normalize [info script]]] common.tcl]
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lakesizer

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# Scratch files go to a folder of their own, never the working directory
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lakesizer_tables_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set subset [file join [file dirname [file normalize [info script]]] cases table_subset.tsv]
set table [lakesizer::tables::load $subset]

proc close_to {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

# Copy of the subset with one line changed or dropped
proc variant {name pattern replacement} {
    global subset
    set channel [open $subset r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    set index [lsearch -regexp $lines $pattern]
    set lines [lreplace $lines $index $index {*}$replacement]
    return [makeFile [join $lines \n] $name]
}

# READER

test tables-load-1 {subset loads with its corner and every curve} -body {
    list [dict get $table meta corner] [dict get $table meta signs] [dict size [dict get $table curves]]
} -result {tt kit 6}

test tables-sign-1 {committed pMOS row carries negative vgs, vds and vth} -body {
    set channel [open $subset r]
    set lines [split [read $channel] \n]
    close $channel
    set row [split [lindex $lines [lsearch -regexp $lines "^pfet_01v8_lvt\t2\t0\t-0.6\t-0.6\t"]] \t]
    lassign $row device l vsb vds vgs id_w gm_id gm_gds gmb_gm vth
    list [expr {$vgs < 0}] [expr {$vds < 0}] [expr {$vth < 0}] [expr {$vth > -0.6}] [expr {$id_w > 0}]
} -result {1 1 1 1 1}

test tables-sign-2 {lookup returns the pMOS threshold and VGS with the kit's signs} -body {
    set vth [lakesizer::tables::lookup $table pfet_01v8_lvt 2 0 -0.6 vgs -0.6 vth]
    set vgs [lakesizer::tables::lookup $table pfet_01v8_lvt 2 0 -0.6 gm_id 12 vgs]
    list [expr {$vth < -0.4}] [expr {$vgs < -0.5}]
} -result {1 1}

test tables-sign-3 {nMOS threshold stays positive} -body {
    expr {[lakesizer::tables::lookup $table nfet_01v8_lvt 4 0 0.6 vgs 0.6 vth] > 0.3}
} -result 1

test tables-garbled-1 {row with a missing field fails naming file and line} -body {
    set path [variant garbled.tsv "^pfet_01v8_lvt\t2\t0\t-0.6\t-0.6\t" \
        [list "pfet_01v8_lvt\t2\t0\t-0.6\t-0.6\t2.56017e-07"]]
    lakesizer::tables::load $path
} -returnCodes error -match glob -result "table *garbled.tsv line 151: 6 fields, expected 14"

test tables-garbled-2 {field that is not a number fails} -body {
    set path [variant word.tsv "^pfet_01v8_lvt\t2\t0\t-0.6\t-0.6\t" \
        [list "pfet_01v8_lvt\t2\t0\t-0.6\t-0.6\t2.56017e-07\t11.4351\t139.974\t0.24924\tminus\t7.1e-15\t4.9e-15\t1.5e-18\t2.2e-15"]]
    lakesizer::tables::load $path
} -returnCodes error -match glob -result "table *word.tsv line 151: vth \"minus\" is not a number"

test tables-column-1 {missing column fails} -body {
    set path [variant column.tsv "^device\t" \
        [list "device\tl\tvsb\tvds\tvgs\tid_w\tgm_id\tgm_gds\tgmb_gm\tvth\tcgg_w\tcgs_w\tcgd_w\tcgx_w"]]
    lakesizer::tables::load $path
} -returnCodes error -match glob -result "table *column.tsv line 11: column cgb_w is missing"

test tables-signs-1 {unknown sign convention fails} -body {
    set path [variant magnitude.tsv "^# signs" [list "# signs magnitude"]]
    lakesizer::tables::load $path
} -returnCodes error -match glob -result "table *magnitude.tsv line 11: unknown sign convention \"magnitude\", expected kit"

test tables-signs-2 {table without a sign convention fails} -body {
    set path [variant unsigned.tsv "^# signs" {}]
    lakesizer::tables::load $path
} -returnCodes error -match glob -result "table *unsigned.tsv line 10: no sign convention header*"

test tables-missing-1 {missing file fails} -body {
    lakesizer::tables::load [file join [temporaryDirectory] absent.tsv]
} -returnCodes error -match glob -result "table *absent.tsv is missing or unreadable"

# INTERPOLATION

# Neighbouring rows at vsb 0, vds -0.6:
#   vgs -0.56  id_w 1.56974e-07  gm_id 13.062   vth -0.470832
#   vgs -0.60  id_w 2.56017e-07  gm_id 11.4351  vth -0.470838
test tables-interpolate-1 {VGS halfway between two rows} -body {
    list [close_to [lakesizer::tables::lookup $table pfet_01v8_lvt 2 0 -0.6 vgs -0.58 id_w] 2.064955e-07] \
        [close_to [lakesizer::tables::lookup $table pfet_01v8_lvt 2 0 -0.6 vgs -0.58 vth] -0.470835]
} -result {1 1}

test tables-interpolate-2 {gm/ID of 12 between the same rows} -body {
    # fraction (13.062 - 12) / (13.062 - 11.4351) = 0.652775
    set vgs [lakesizer::tables::lookup $table pfet_01v8_lvt 2 0 -0.6 gm_id 12 vgs]
    close_to $vgs [expr {-0.56 - 0.04 * 0.652775}] 1e-5
} -result 1

test tables-interpolate-3 {VDS between grid curves} -body {
    # id_w at vgs -0.6 is 2.47438e-07 at vds -0.3 and 2.56017e-07 at vds -0.6
    close_to [lakesizer::tables::lookup $table pfet_01v8_lvt 2 0 -0.45 vgs -0.6 id_w] 2.517275e-07
} -result 1

test tables-interpolate-4 {grid point returns the row value} -body {
    lakesizer::tables::lookup $table nfet_01v8_lvt 4 0 0.6 vgs 1.2 id_w
} -result 1.65056e-5

# LIMITS

test tables-range-1 {pMOS VGS just past the sweep end fails} -body {
    lakesizer::tables::lookup $table pfet_01v8_lvt 2 0 -0.6 vgs -1.201 id_w
} -returnCodes error -match glob -result "vgs -1.201 is outside the table range for pfet_01v8_lvt l 2 vsb 0 vds -0.6 in *table_subset.tsv (0 to -1.2 V)"

test tables-range-2 {pMOS VGS of the wrong sign fails} -body {
    lakesizer::tables::lookup $table pfet_01v8_lvt 2 0 -0.6 vgs 0.001 id_w
} -returnCodes error -match glob -result "vgs 0.001 is outside the table range*"

test tables-range-3 {nMOS VGS just past the sweep end fails} -body {
    lakesizer::tables::lookup $table nfet_01v8_lvt 4 0 0.6 vgs 1.201 id_w
} -returnCodes error -match glob -result "vgs 1.201 is outside the table range*(0 to 1.2 V)"

test tables-range-4 {gm/ID just above the peak fails} -body {
    lakesizer::tables::lookup $table nfet_01v8_lvt 4 0 0.6 gm_id 32.87 vgs
} -returnCodes error -match glob -result "gm_id 32.87 is outside the table range*(2.26159 to 32.8608 *)"

test tables-range-5 {length not in the table fails} -body {
    lakesizer::tables::lookup $table nfet_01v8_lvt 2 0 0.6 vgs 0.6 id_w
} -returnCodes error -result "l 2 of nfet_01v8_lvt is not in table $subset (lengths 4)"

test tables-range-6 {VDS past the grid fails} -body {
    lakesizer::tables::lookup $table pfet_01v8_lvt 2 0 -0.61 vgs -0.6 id_w
} -returnCodes error -match glob -result "vds -0.61 is outside the table grid -0.6, -0.3 for pfet_01v8_lvt l 2 vsb 0 in *"

test tables-range-7 {unknown device and column fail} -body {
    list [catch {lakesizer::tables::lookup $table nfet_05v0 4 0 0.6 vgs 0.6 id_w} message] $message \
        [catch {lakesizer::tables::lookup $table nfet_01v8_lvt 4 0 0.6 vgs 0.6 gmb} message] $message
} -result [list 1 "table $subset has no device nfet_05v0" 1 "unknown table column gmb"]

# GM/ID BRANCH

test tables-branch-1 {peak in the second row is kept, rows below it dropped} -body {
    lakesizer::tables::gm_id_branch {{a 24} {b 25} {c 20} {d 10}} 1
} -result {{b 25} {c 20} {d 10}}

test tables-branch-2 {same values with the first two swapped} -body {
    lakesizer::tables::gm_id_branch {{a 25} {b 24} {c 20} {d 10}} 1
} -result {{a 25} {b 24} {c 20} {d 10}}

test tables-branch-3 {branch stops where gm/ID fails to fall} -body {
    lakesizer::tables::gm_id_branch {{a 25} {b 20} {c 21} {d 10}} 1
} -result {{a 25} {b 20}}

test tables-branch-4 {lookup on a curve that bends over at low VGS uses the upper branch} -body {
    set rows {
        "nfet_01v8_lvt\t1\t0\t0.6\t0\t1e-12\t10\t50\t0.2\t0.45\t1e-15\t1e-16\t1e-18\t9e-16\t0.1"
        "nfet_01v8_lvt\t1\t0\t0.6\t0.1\t2e-12\t20\t50\t0.2\t0.45\t1e-15\t1e-16\t1e-18\t9e-16\t0.1"
        "nfet_01v8_lvt\t1\t0\t0.6\t0.2\t1e-11\t28\t50\t0.2\t0.45\t1e-15\t1e-16\t1e-18\t9e-16\t0.1"
        "nfet_01v8_lvt\t1\t0\t0.6\t0.3\t1e-10\t18\t50\t0.2\t0.45\t1e-15\t1e-16\t1e-18\t9e-16\t0.1"
    }
    set text "# signs kit\n[join $lakesizer::tables::columns \t]\n[join [lmap row $rows {subst $row}] \n]\n"
    set bent [lakesizer::tables::load [makeFile $text bent.tsv]]
    lakesizer::tables::lookup $bent nfet_01v8_lvt 1 0 0.6 gm_id 23 vgs
} -result 0.25

# SWEEP

test tables-options-1 {unknown device and option fail before ngspice is started} -body {
    list [catch {lakesizer::tables::build tt 27 {nfet_05v0 1} $scratch} message] $message \
        [catch {lakesizer::tables::build tt 27 {nfet_01v8_lvt 1} $scratch step 0.01} message] $message \
        [catch {lakesizer::tables::build tt 27 {nfet_01v8_lvt 1} $scratch vds {0 0.6}} message] $message
} -result {1 {unknown device nfet_05v0, expected one of nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt} 1 {unknown table option step, expected one of width, vgs_step, vgs_top, vds, vsb} 1 {table option vds holds 0, below the least magnitude of 1e-6 V}}

test tables-build-1 {small build writes kit signs and leaves no partial file} -constraints ngspice -body {
    set folder [file join $scratch sweep]
    set path [lakesizer::tables::build tt 27 {pfet_01v8_lvt 1} $folder vds 0.6 vsb {0 0.2} vgs_step 0.1]
    set small [lakesizer::tables::load $path]
    list [file tail $path] [file exists $path.tmp] \
        [expr {[lakesizer::tables::lookup $small pfet_01v8_lvt 1 -0.2 -0.6 vgs -0.6 vth] < -0.3}] \
        [expr {[lakesizer::tables::lookup $small pfet_01v8_lvt 1 -0.2 -0.6 vgs -0.6 id_w]
               < [lakesizer::tables::lookup $small pfet_01v8_lvt 1 0 -0.6 vgs -0.6 id_w]}]
} -cleanup {
    file delete -force [file join $scratch sweep]
} -result {tt_27.tsv 0 1 1}

test tables-width-1 {values per um at the reference width hold at twice the width} -constraints ngspice -body {
    set folder [file join $scratch width]
    set worst 0.0
    foreach {device length} {pfet_01v8_lvt 2 nfet_01v8_lvt 4} {
        dict for {name value} [lakesizer::tables::width_check tt 27 $device $length 20 $folder] {
            set worst [expr {max($worst, $value)}]
        }
    }
    expr {$worst < 0.03 ? "within 3%" : "off by $worst"}
} -cleanup {
    file delete -force [file join $scratch width]
} -result {within 3%}

# POLARITY
test tables-polarity-1 {pMOS takes the negative sign and nMOS the positive} -body {
    lmap device {pfet_01v8_lvt nfet_01v8_lvt nfet_03v3_nvt} {lakesizer::tables::polarity $device}
} -result {-1 1 1}

test tables-polarity-2 {an unknown device has no polarity} -body {
    lakesizer::tables::polarity pfet_01v8_hvt
} -returnCodes error -match glob -result {unknown device pfet_01v8_hvt*}

# SECTIONS

# A kit folder whose combined library is the given case, or no library at all
proc fake_kit {name {library ""}} {
    global scratch
    set root [file join $scratch $name]
    set folder [file join $root sky130A libs.tech combined]
    file mkdir $folder
    if {$library ne ""} {
        file copy -force [file join [file dirname $::subset] $library] [file join $folder sky130.lib.spice]
    }
    return $root
}

set tool [file join [file dirname [file dirname [file normalize [info script]]]] bin lakesizer]


test tables-section-1 {process sections come from the kit's library, mismatch and Monte Carlo aside} -body {
    list [lakesizer::tables::sections] \
        [expr {[lakesizer::tables::sections] eq [lakesizer::corners::processes [lakesizer::corners::sections]]}]
} -result {{tt sf ff ss fs ll hh hl lh} 1}

test tables-section-2 {a mismatch section is refused before ngspice starts} -body {
    set folder [file join $scratch mismatch_section]
    list [catch {lakesizer::tables::build tt_mm 27 {nfet_01v8_lvt 1} $folder} message] $message \
        [file exists $folder]
} -match glob -result {1 {corner tt_mm is not a process section of */sky130.lib.spice (sections tt, sf, ff, ss, fs, ll, hh, hl, lh)} 0}

test tables-section-3 {a library without the section fails naming both} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [fake_kit two_sections library_two_sections.spice]
} -body {
    set folder [file join $scratch two_sections_out]
    list [catch {lakesizer::tables::build ff 27 {nfet_01v8_lvt 1} $folder} message] $message \
        [file exists $folder]
} -cleanup {
    set ::env(PDK_ROOT) $saved
    file delete -force [file join $scratch two_sections]
} -match glob -result {1 {corner ff is not a process section of */two_sections/sky130A/libs.tech/combined/sky130.lib.spice (sections tt, ss)} 0}

test tables-section-4 {a kit folder without the library fails naming the file} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [fake_kit no_library]
} -body {
    lakesizer::tables::build tt 27 {nfet_01v8_lvt 1} [file join $scratch no_library_out]
} -cleanup {
    set ::env(PDK_ROOT) $saved
    file delete -force [file join $scratch no_library]
} -returnCodes error -match glob -result {kit library */no_library/sky130A/libs.tech/combined/sky130.lib.spice is missing}

test tables-section-5 {lakesizer tables prints the sections and refuses a bad -sections value} -body {
    list [run_tool tables -sections 1] [run_tool tables -sections 2]
} -result {{0 {tt
sf
ff
ss
fs
ll
hh
hl
lh}} {1 {lakesizer: tables option -sections is 2, not 0 or 1}}}

test tables-section-6 {lakesizer tables refuses a section the library lacks and writes nothing} -body {
    set folder [file join $scratch cli_section]
    lassign [run_tool tables -spec [file join [file dirname [file dirname $tool]] designs capsensor spec.tcl] \
        -corner tt_mm -out $folder] status output
    list $status [string match "lakesizer: corner tt_mm is not a process section of *" $output] \
        [file exists $folder]
} -result {1 1 0}

# ROW CHECK

# One table row in column order. Columns the check does not read get
# plausible filler.
proc row {device l vsb vds vgs id_w gm_id vth} {
    set values [dict create device $device l $l vsb $vsb vds $vds vgs $vgs id_w $id_w gm_id $gm_id \
        gm_gds 50 gmb_gm 0.2 vth $vth cgg_w 1e-15 cgs_w 7e-16 cgd_w 1e-18 cgb_w 3e-16 vdsat 0.1]
    lmap column $lakesizer::tables::columns {dict get $values $column}
}

proc good_rows {} {
    list [row nfet_01v8_lvt 1 0 0.6 0 1e-12 30 0.45] \
        [row nfet_01v8_lvt 1 0 0.6 0.6 1e-7 15 0.45] \
        [row nfet_01v8_lvt 1 0 0.6 1.2 1e-5 3 0.45] \
        [row pfet_01v8_lvt 2 0 -0.6 0 1e-13 30 -0.5] \
        [row pfet_01v8_lvt 2 0 -0.6 -0.6 2e-8 14 -0.5] \
        [row pfet_01v8_lvt 2 0 -0.6 -1.2 3e-6 4 -0.5]
}

proc check {rows {temperature 27}} {
    lakesizer::tables::check_rows $rows {{nfet_01v8_lvt 1 10} {pfet_01v8_lvt 2 10}} \
        {vds 0.6 vsb 0} $temperature "table tt $temperature C"
}

# Good rows with the row at index replaced
proc changed {index args} {
    lreplace [good_rows] $index $index [row {*}$args]
}

test tables-rows-1 {rows of an nMOS and a pMOS curve pass} -body {
    check [good_rows]
} -result {}

test tables-rows-2 {a device whose curve is missing fails naming it} -body {
    check [lrange [good_rows] 0 2]
} -returnCodes error -result {table tt 27 C: pfet_01v8_lvt l 2 has no curve at vsb 0 vds -0.6}

test tables-rows-3 {gm/ID just under q/kT at 27 C passes and just over fails} -body {
    list [check [changed 0 nfet_01v8_lvt 1 0 0.6 0 1e-12 38.66 0.45]] \
        [catch {check [changed 0 nfet_01v8_lvt 1 0 0.6 0 1e-12 38.67 0.45]} message] $message
} -result {{} 1 {table tt 27 C: nfet_01v8_lvt l 1 vsb 0 vds 0.6 vgs 0: gm_id 38.67 is outside 0 to 38.66 1/V (q/kT)}}

test tables-rows-4 {the q/kT limit follows the temperature} -body {
    set rows [changed 0 nfet_01v8_lvt 1 0 0.6 0 1e-12 45 0.45]
    list [check $rows -40] [catch {check $rows 27}]
} -result {{} 1}

test tables-rows-5 {zero gm/ID, zero current and nan fail} -body {
    lmap rows [list [changed 1 nfet_01v8_lvt 1 0 0.6 0.6 1e-7 0 0.45] \
                   [changed 1 nfet_01v8_lvt 1 0 0.6 0.6 0 15 0.45] \
                   [changed 1 nfet_01v8_lvt 1 0 0.6 0.6 1e-7 nan 0.45]] {
        catch {check $rows} message
        lindex [split $message :] end
    }
} -result {{ gm_id 0 is outside 0 to 38.66 1/V (q/kT)} { id_w 0 is not a positive current density} { gm_id "nan" is not a finite number}}

test tables-rows-6 {a pMOS threshold with the nMOS sign fails} -body {
    check [changed 4 pfet_01v8_lvt 2 0 -0.6 -0.6 2e-8 14 0.5]
} -returnCodes error -result {table tt 27 C: pfet_01v8_lvt l 2 vsb 0 vds -0.6 vgs -0.6: vth 0.5 is outside the swept VGS (0 to -1.2 V)}

test tables-rows-7 {a threshold on the end of the sweep passes and just past it fails} -body {
    list [check [changed 1 nfet_01v8_lvt 1 0 0.6 0.6 1e-7 15 1.2]] \
        [catch {check [changed 1 nfet_01v8_lvt 1 0 0.6 0.6 1e-7 15 1.201]}]
} -result {{} 1}

test tables-rows-8 {a current that falls over the sweep fails, one that rises passes} -body {
    set falling [changed 2 nfet_01v8_lvt 1 0 0.6 1.2 1e-13 3 0.45]
    list [catch {check $falling} message] $message
} -result {1 {table tt 27 C: nfet_01v8_lvt l 1 vsb 0 vds 0.6: id_w falls from 1e-12 to 1e-13 A/um over the VGS sweep}}

# SECOND SIMULATION

# Each device at one bias in the kit's signs. The .op deck puts the source
# away from ground, so the nodes carry the signs that the sweep only implies.
set points {
    nfet_01v8_lvt {subckt sky130_fd_pr__nfet_01v8_lvt kind n l 4 vgs 0.6 vds 0.6 vsb 0.2}
    pfet_01v8_lvt {subckt sky130_fd_pr__pfet_01v8_lvt kind p l 2 vgs -0.6 vds -0.6 vsb -0.2}
    nfet_03v3_nvt {subckt sky130_fd_pr__nfet_03v3_nvt kind n l 0.6 vgs 0.2 vds 0.6 vsb 0.2}
}

# Both runs solve the same model at the same bias, so they differ only by
# ngspice's convergence tolerance (reltol 1e-3) and the table's six digits.
# 2 % on ID/W and gm/ID and 2 mV on the threshold leave room for that and
# still catch a factor of two or a flipped sign.
set tolerance {id_w {relative 0.02} gm_id {relative 0.02} vth {absolute 0.002}}

# Built once, at tt and 27 C, with one length a device
proc reference_table {} {
    global scratch points reference
    if {![info exists reference]} {
        set lengths [dict map {device point} $points {dict get $point l}]
        set path [lakesizer::tables::build tt 27 $lengths [file join $scratch second reference] \
            vds 0.6 vsb {0 0.2}]
        set reference [lakesizer::tables::load $path]
    }
    return $reference
}

# ID/W, gm/ID and the threshold of one device from its own .op, in the kit's signs
proc single_op {device width} {
    global scratch points
    dict with points $device {}
    set source [expr {$kind eq "p" ? 1.5 : 0.3}]
    set vector "@m.xm.m$subckt"
    set lines [list "single $device at one bias" ".lib [lakesizer::kit::library] tt" ".temp 27" \
        "vs s 0 $source" \
        "vg g 0 [expr {$source + $vgs}]" \
        "vd d 0 [expr {$source + $vds}]" \
        "vb b 0 [expr {$source - $vsb}]" \
        "xm d g s b $subckt w=$width l=$l" \
        ".control" "save $vector\[id\] $vector\[gm\] $vector\[vth\]" "op"]
    foreach quantity {id gm vth} {
        lappend lines "let $quantity = $vector\[$quantity\]"
    }
    lappend lines "print id gm vth" ".endc" ".end"
    set log [lakesizer::ngspice::run [file join $scratch second op_$device] op [join $lines \n]]
    set values [lakesizer::ngspice::values $log]
    foreach quantity {id gm vth} {
        if {![dict exists $values $quantity]} {
            error "no $quantity in the .op log of $device"
        }
    }
    set id [expr {abs([dict get $values id])}]

    # ngspice gives a pMOS threshold as a positive magnitude
    set vth [dict get $values vth]
    if {$kind eq "p"} {
        set vth [expr {-$vth}]
    }
    dict create id_w [expr {$id / $width}] gm_id [expr {[dict get $values gm] / $id}] vth $vth
}

proc verdict {name table op} {
    lassign [dict get $::tolerance $name] kind limit
    set difference [expr {abs($table - $op)}]
    if {$kind eq "relative"} {
        set difference [expr {$difference / abs($op)}]
    }
    expr {$difference <= $limit ? "ok" : "$name table $table op $op"}
}

test tables-verdict-1 {2 % on ID/W passes just inside and fails just past, either side} -body {
    list [verdict id_w 1.0199e-7 1e-7] [verdict id_w 0.9801e-7 1e-7] \
        [verdict id_w 1.0201e-7 1e-7] [verdict id_w 0.9799e-7 1e-7]
} -result {ok ok {id_w table 1.0201e-7 op 1e-7} {id_w table 0.9799e-7 op 1e-7}}

test tables-verdict-2 {2 mV on the threshold, and a flipped sign} -body {
    list [verdict vth -0.5219 -0.5200] [verdict vth -0.5221 -0.5200] [verdict vth 0.52 -0.52]
} -result {ok {vth table -0.5221 op -0.5200} {vth table 0.52 op -0.52}}

test tables-verdict-3 {a factor of two in gm/ID fails} -body {
    verdict gm_id 30 15
} -result {gm_id table 30 op 15}

foreach device [dict keys $points] {
    test tables-op-$device "table entries of $device at tt agree with its own .op" -constraints ngspice -body {
        set table [reference_table]
        dict with points $device {}
        set op [single_op $device [dict get $table meta width]]
        lmap name {id_w gm_id vth} {
            verdict $name [lakesizer::tables::lookup $table $device $l $vsb $vds vgs $vgs $name] \
                [dict get $op $name]
        }
    } -result {ok ok ok}
}
file delete -force [file join $scratch second]

# REPAIRS

# A stand-in ngspice first on PATH that only notes each start and fails.
# Returns the file of notes; plain_path puts the real one back.
proc fake_ngspice {} {
    set folder [scratch_folder tables_repair_fake]
    set script [file join $folder ngspice]
    set channel [open $script w]
    puts $channel "#!/bin/sh\necho started >> [file join $folder started]\nexit 1"
    close $channel
    file attributes $script -permissions 0755
    set ::saved_path $::env(PATH)
    set ::env(PATH) $folder:$::env(PATH)
    return [file join $folder started]
}

proc plain_path {} {
    set ::env(PATH) $::saved_path
}

proc starts {notes} {
    if {![file exists $notes]} {
        return 0
    }
    llength [split [string trim [lakesizer::files::read_text $notes "ngspice notes"]] \n]
}

proc contents {folder} {
    lsort [lmap path [glob -nocomplain -directory $folder *] {file tail $path}]
}

# The command line may refuse -temp itself or leave it to the table builder
test tables-repair-temperature-1 {lakesizer tables refuses a temperature past the kit's range or not finite before ngspice} -setup {
    set notes [fake_ngspice]
    set folder [scratch_folder tables_repair_temperature]
} -body {
    lmap temperature {1000 -300 nan} {
        lassign [run_tool tables -spec [file join $project designs capsensor spec.tcl] -corner tt \
            -temp $temperature -out $folder] status output
        list $status [lindex [split $output \n] 0] [contents $folder] [starts $notes]
    }
} -cleanup {
    plain_path
} -match glob -result {{1 {lakesizer: * is 1000, above the range -40 to 125} {} 0} {1 {lakesizer: * is -300, below the range -40 to 125} {} 0} {1 {lakesizer: * is 'nan', not a finite number} {} 0}}

test tables-repair-temperature-2 {just past either limit is refused, the limits themselves reach ngspice} -setup {
    set notes [fake_ngspice]
    set folder [scratch_folder tables_repair_limits]
} -body {
    set refused [lmap temperature {125.5 -40.5 inf} {
        catch {lakesizer::tables::build tt $temperature {nfet_01v8_lvt 1} $folder} message
        list $message [contents $folder] [starts $notes]
    }]
    set reached [lmap temperature {125 -40} {
        catch {lakesizer::tables::build tt $temperature {nfet_01v8_lvt 1} $folder} message
        string match "ngspice failed on *" $message
    }]
    list $refused $reached [starts $notes]
} -cleanup {
    plain_path
} -result {{{{temperature in C is 125.5, above the range -40 to 125} {} 0} {{temperature in C is -40.5, below the range -40 to 125} {} 0} {{temperature in C is 'inf', not a finite number} {} 0}} {1 1} 2}

test tables-repair-folder-1 {every run of one corner into one folder gets its own scratch folder} -setup {
    set notes [fake_ngspice]
    set folder [scratch_folder tables_repair_folder]
} -body {
    set first [lakesizer::tables::run_tag]
    set second [lakesizer::tables::run_tag]
    catch {lakesizer::tables::build tt 27 {nfet_01v8_lvt 1} $folder} message
    list [expr {$first ne $second}] [string match "[pid]_*" $first] \
        [string match "ngspice failed on $folder/run_tt_27_[pid]_*/sweep.sp*" $message]
} -cleanup {
    plain_path
} -result {1 1 1}

test tables-repair-folder-2 {two runs of one corner into one folder at once both write the table} -constraints ngspice -setup {
    set folder [scratch_folder tables_repair_concurrent]
    set out [file join $folder out]
    set script [file join $folder build.tcl]
    set channel [open $script w]
    puts $channel {
        lappend auto_path [lindex $argv 0]
        package require lakesizer
        if {[catch {lakesizer::tables::build tt 27 {pfet_01v8_lvt 1} [lindex $argv 1] \
                vds 0.6 vsb {0 0.2} vgs_step 0.1} message]} {
            puts "failed: $message"
            exit 1
        }
    }
    close $channel
} -body {
    set pipes [lmap run {1 2} {
        open |[list [info nameofexecutable] $script $project $out 2>@1] r
    }]
    set verdicts [lmap pipe $pipes {
        set text [read $pipe]
        if {[catch {close $pipe}]} {
            lsearch -inline -glob [split $text \n] "failed: *"
        } else {
            list ok
        }
    }]
    list $verdicts [contents $out]
} -result {{ok ok} tt_27.tsv}

test tables-repair-points-1 {a benchmark count that is no whole number from 1 to the ceiling is refused before ngspice} -setup {
    set notes [fake_ngspice]
    set folder [scratch_folder tables_repair_points]
} -body {
    lmap points {many 1e12 0 1001} {
        catch {lakesizer::tables::benchmark tt 27 {nfet_01v8_lvt 1} $folder $points} message
        list $message [contents $folder] [starts $notes]
    }
} -cleanup {
    plain_path
} -result {{{benchmark -points is 'many', not a whole number} {} 0} {{benchmark -points is '1e12', not a whole number} {} 0} {{benchmark -points is 0, outside 1 to 1000} {} 0} {{benchmark -points is 1001, outside 1 to 1000} {} 0}}

test tables-repair-points-2 {the ceiling passes the benchmark count check} -setup {
    set notes [fake_ngspice]
    set folder [scratch_folder tables_repair_ceiling]
} -body {
    catch {lakesizer::tables::benchmark tt 27 {nfet_01v8_lvt 1} $folder $lakesizer::tables::most_points} message
    list [string match "ngspice failed on *" $message] [starts $notes]
} -cleanup {
    plain_path
} -result {1 1}

cleanupTests
file delete -force $scratch
