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

cleanupTests
file delete -force $scratch
