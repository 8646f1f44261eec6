source [file join [file dirname [file normalize [info script]]] common.tcl]

# Figures as signoff writes them to spec/values.csv, and the SENSE charge
# table as lakesizer sense writes it
set values {row,where,value,unit,netlist
comparator_offset_sigma,"tt_1v0, sigma of 40 samples",1.7604863,mV,layout
comparator_sense_charge,tt_1v0,94.8505052,fF,layout
comparator_sense_charge,ss_1v0,61.8404852,fF,layout
comparator_sense_charge,ff_1v0_85c,198.507636,fF,layout
comparator_area,the bounding box of capsensor_comparator,1875.5793,um2,layout
}
set table [lakesizer::files::read_text [case_path charges_inside.tsv] "charge case"]

proc case_file {folder name text} {
    set path [file join [scratch_folder $folder] $name]
    lakesizer::files::write_text $path $text
}

proc values_file {text} {
    case_file agree_values values.csv $text
}

proc table_file {text} {
    case_file agree_table sense_charge.tsv $text
}

# BOUNDS
foreach {case signed outcome} {
    low_inside 81 0
    low_past 79 1
    high_inside 159 0
    high_past 161 1
    half 50 1
    double 200 1
} {
    test agree-1.$case "a sign-off figure of $signed fF against 100 fF ($case)" -body {
        catch {lakesizer::agree::judge $signed 100 tt_1v0} result
    } -result $outcome
}

test agree-1.7 {a ratio past the bound fails with both figures and the bounds} -body {
    lakesizer::agree::judge 161 100 ff_1v0_85c
} -returnCodes error \
    -result {SENSE charge at ff_1v0_85c: sign-off 161.00 fF, schematic 100.00 fF, ratio 1.610, outside 0.8 to 1.6}

# SIGN-OFF FIGURES
test agree-2.0 {the row of the asked corner is read} -body {
    set path [values_file $values]
    list [lakesizer::agree::signoff_figure $path comparator_sense_charge tt_1v0] \
        [lakesizer::agree::signoff_figure $path comparator_sense_charge ff_1v0_85c]
} -result {94.8505052 198.507636}

test agree-2.1 {a missing figures file fails naming it} -body {
    lakesizer::agree::signoff_figure [file join [scratch_folder agree_none] values.csv] \
        comparator_sense_charge tt_1v0
} -returnCodes error -match glob -result {sign-off figures */agree_none/values.csv is missing}

test agree-2.2 {a corner the run did not reach fails} -body {
    lakesizer::agree::signoff_figure [values_file $values] comparator_sense_charge ss_1v2_m40c
} -returnCodes error -match glob -result {sign-off figures */values.csv have no comparator_sense_charge at ss_1v2_m40c}

test agree-2.3 {a garbled number fails naming its line} -body {
    lakesizer::agree::signoff_figure [values_file [string map {94.8505052 94.85o5052} $values]] \
        comparator_sense_charge tt_1v0
} -returnCodes error -match glob -result {sign-off figures */values.csv line 3: charge '94.85o5052' is not a number}

test agree-2.4 {a figure of the schematic alone fails} -body {
    set text [string map {94.8505052,fF,layout 84.1711452,fF,schematic} $values]
    lakesizer::agree::signoff_figure [values_file $text] comparator_sense_charge tt_1v0
} -returnCodes error -match glob \
    -result {sign-off figures */values.csv hold comparator_sense_charge at tt_1v0 only from the schematic, not the extracted netlist}

test agree-2.5 {a file without the netlist column fails} -body {
    set text [regsub -all -line {,[a-z]+$} $values ""]
    lakesizer::agree::signoff_figure [values_file $text] comparator_sense_charge tt_1v0
} -returnCodes error -match glob -result {sign-off figures */values.csv have no column netlist}

test agree-2.6 {a short line fails} -body {
    set text [string map {94.8505052,fF,layout 94.8505052,fF} $values]
    lakesizer::agree::signoff_figure [values_file $text] comparator_sense_charge tt_1v0
} -returnCodes error -match glob -result {sign-off figures */values.csv line 3: 4 fields, expected 5}

test agree-2.7 {nan is not a charge} -body {
    lakesizer::agree::signoff_figure [values_file [string map {94.8505052 nan} $values]] \
        comparator_sense_charge tt_1v0
} -returnCodes error -match glob -result {* charge 'nan' is not a number}

test agree-2.8 {an empty figures file fails} -body {
    lakesizer::agree::signoff_figure [values_file ""] comparator_sense_charge tt_1v0
} -returnCodes error -match glob -result {sign-off figures */values.csv are empty}

# SCHEMATIC TABLE
test agree-3.0 {the comparator column of the asked corner is read} -body {
    set path [table_file $table]
    list [lakesizer::agree::schematic_figure $path tt_1v0] [lakesizer::agree::schematic_figure $path ff_1v0_85c] \
        [lakesizer::agree::schematic_figure $path ss_1v2_85c_high]
} -result {30.00 51.50 28.50}

test agree-3.1 {the table of six corners without names or kinds is refused} -body {
    set text "process\tvdd\tvtest_v\ttotal_ff\tswitch_ff\tcomparator_ff\ntt\t1.0\t0.25\t85.08\t0.91\t84.17\n"
    lakesizer::agree::schematic_figure [table_file $text] tt_1v0
} -returnCodes error -match glob -result {SENSE charge table */sense_charge.tsv has no column kind}

test agree-3.2 {a corner that is not a sign-off corner fails} -body {
    lakesizer::agree::schematic_figure [table_file $table] tt_1v1
} -returnCodes error -match glob -result {SENSE charge table */sense_charge.tsv has no corner tt_1v1}

test agree-3.3 {a garbled number fails naming its line} -body {
    lakesizer::agree::schematic_figure [table_file [string map {\t30.00 \t30,00} $table]] tt_1v0
} -returnCodes error -match glob -result {SENSE charge table */sense_charge.tsv line 3: comparator_ff '30,00' is not a number}

test agree-3.4 {a charge of zero fails} -body {
    lakesizer::agree::schematic_figure [table_file [string map {\t30.00 \t0.00} $table]] tt_1v0
} -returnCodes error -match glob -result {* charge 0.00 fF is not positive}

test agree-3.5 {a missing table fails naming it} -body {
    lakesizer::agree::schematic_figure [file join [scratch_folder agree_none] sense_charge.tsv] tt_1v0
} -returnCodes error -match glob -result {SENSE charge table */agree_none/sense_charge.tsv is missing}

test agree-3.6 {a point listed twice fails} -body {
    set text $table[lindex [split $table \n] 2]\n
    lakesizer::agree::schematic_figure [table_file $text] tt_1v0
} -returnCodes error -match glob -result {SENSE charge table */sense_charge.tsv line 31: point tt_1v0 is listed twice}

test agree-3.7 {a sign-off corner listed twice fails} -body {
    set text $table[lindex [split $table \n] 20]\n
    lakesizer::agree::schematic_figure [table_file $text] tt_1v0
} -returnCodes error -match glob -result {SENSE charge table */sense_charge.tsv line 31: signoff tt_1v0 is listed twice}

test agree-3.8 {a charge point that is no sign-off corner is not compared} -body {
    lakesizer::agree::schematic_figure [table_file $table] tt_1v0_m40c
} -returnCodes error -match glob -result {SENSE charge table */sense_charge.tsv has no corner tt_1v0_m40c}

test agree-3.9 {a sign-off row that disagrees with its point fails} -body {
    set text [string map [list "signoff\ttt_1v0\ttt\t1.0\t27\tnom\t0.25\t31.20\t1.20\t30.00" \
        "signoff\ttt_1v0\ttt\t1.0\t27\tnom\t0.25\t31.20\t1.20\t30.10"] $table]
    lakesizer::agree::schematic_figure [table_file $text] tt_1v0
} -returnCodes error -match glob -result {SENSE charge table */sense_charge.tsv line 21: signoff tt_1v0 has comparator_ff 30.10, not the 30.00 of point tt_1v0}

# COMMAND
proc sense_check {args} {
    set status 0
    try {
        set output [exec [info nameofexecutable] [file join $::project bin lakesizer] sense-check {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [lindex [split [string trim $output] \n] 0]
}

test agree-4.0 {sense-check passes at tt_1v0 and prints the ratio} -body {
    sense_check -values [values_file [string map {94.8505052 36.0} $values]] -table [table_file $table]
} -result {0 {SENSE charge at tt_1v0: sign-off 36.00 fF, schematic 30.00 fF, ratio 1.200 (within 0.8 to 1.6)}}

test agree-4.1 {sense-check exits 1 when the figures are a factor of 2 apart} -body {
    sense_check -values [values_file [string map {94.8505052 60.0} $values]] -table [table_file $table]
} -result {1 {lakesizer: SENSE charge at tt_1v0: sign-off 60.00 fF, schematic 30.00 fF, ratio 2.000, outside 0.8 to 1.6}}

test agree-4.2 {sense-check exits 1 without a sign-off run} -body {
    sense_check -values [file join [scratch_folder agree_none] values.csv] -table [table_file $table] \
        -corner ff_1v0_85c
} -match glob -result {1 {lakesizer: sign-off figures */values.csv is missing}}

cleanupTests
