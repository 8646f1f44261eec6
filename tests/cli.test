source [file join [file dirname [file normalize [info script]]] common.tcl]

set sizes [lakesizer::sizes::load [case_path sizes_two_cells.tcl]]
set spec [file join $project designs capsensor spec.tcl]


# The first line of the tool's own, which carries its message
proc first_line {result} {
    foreach line [split [lindex $result 1] \n] {
        if {[string match lakesizer* $line] || [string match usage:* $line]} {
            return $line
        }
    }
    return ""
}

proc listing {folder} {
    lsort [glob -nocomplain -tails -directory $folder *]
}

# A sizes file in the test's folder, from the committed case with changes
proc changed_sizes {folder args} {
    set changed $::sizes
    foreach {path value} $args {
        dict set changed {*}$path $value
    }
    lakesizer::size::write $changed [file join $folder sizes.tcl]
}

# ONE CHECK FOR NETLIST AND LAYOUT
foreach {case path value message} {
    short_pfet {testinverter devices MP1 l} 0.2
        {device MP1 of testinverter has l 0.2, below the 0.35 um minimum of pfet_01v8_lvt}
    narrow {testinverter devices MN1 w} 0.1
        {device MN1 of testinverter has w 0.1, below the 0.42 um minimum of nfet_01v8_lvt}
    off_grid {testinverter devices MP1 w} 6.003
        {device MP1 of testinverter has w 6.003, not on the 0.01 um grid}
    no_devices {testmirror devices} {}
        {sizes of testmirror list no devices}
} {
    test cli-check-$case "netlist and layout refuse the same sizes with the same message ($case)" -body {
        set folder [scratch_folder cli_check_$case]
        set path [changed_sizes $folder $path $value]
        set netlist [run_tool netlist -sizes $path -out $folder/cells]
        set layout [run_tool layout -sizes $path -out $folder/layout]
        list [lindex $netlist 0] [lindex $layout 0] [expr {[first_line $netlist] eq [first_line $layout]}] \
            [first_line $netlist] [listing $folder]
    } -match glob -result [list 1 1 1 "lakesizer: sizes file */sizes.tcl: $message" sizes.tcl]
}

# OUTPUT THAT NAMES A FOLDER
test cli-out-folder-1 {equations refuses an -out that is a folder} -body {
    set folder [scratch_folder cli_out_equations]
    set result [run_tool equations -spec $spec -out $folder]
    list [lindex $result 0] [first_line $result] [listing $folder]
} -match glob -result {1 {lakesizer: */cli_out_equations is a folder, not a file to write} {}}

test cli-out-folder-2 {size refuses an -out that is a folder} -body {
    set folder [scratch_folder cli_out_size]
    file copy [case_path size_table.tsv] $folder/tt_27.tsv
    file mkdir $folder/sizes
    set result [run_tool size -spec [case_path spec_sized.tcl] -tables $folder -out $folder/sizes]
    list [lindex $result 0] [first_line $result] [listing $folder/sizes]
} -match glob -result {1 {lakesizer: */cli_out_size/sizes is a folder, not a file to write} {}}

test cli-out-folder-3 {size writes to a file path in the same set-up} -body {
    set folder [scratch_folder cli_out_size_file]
    file copy [case_path size_table.tsv] $folder/tt_27.tsv
    set result [run_tool size -spec [case_path spec_sized.tcl] -tables $folder -out $folder/sizes.tcl]
    list [lindex $result 0] [dict keys [lakesizer::sizes::load $folder/sizes.tcl]]
} -result {0 testmirror}

# EMPTY AND GARBLED SIZES FILES
test cli-empty-1 {netlist and layout refuse an empty sizes file naming it} -body {
    set folder [scratch_folder cli_empty]
    close [open $folder/sizes.tcl w]
    set netlist [run_tool netlist -sizes $folder/sizes.tcl -out $folder/cells]
    set layout [run_tool layout -sizes $folder/sizes.tcl -out $folder/layout]
    list [lindex $netlist 0] [first_line $netlist] [lindex $layout 0] [first_line $layout] [listing $folder]
} -match glob -result {1 {lakesizer: sizes file */cli_empty/sizes.tcl holds no cell} 1 {lakesizer: sizes file */cli_empty/sizes.tcl holds no cell} sizes.tcl}

test cli-garbled-1 {every reader of a truncated sizes file calls it garbled and names it} -body {
    set folder [scratch_folder cli_garbled]
    set text [lakesizer::files::read_text [case_path sizes_two_cells.tcl] case]
    lakesizer::files::write_text $folder/sizes.tcl [string range $text 0 200]
    set messages {}
    foreach arguments [list \
            [list netlist -sizes $folder/sizes.tcl -out $folder/cells] \
            [list layout -sizes $folder/sizes.tcl -out $folder/layout] \
            [list sense -sizes $folder/sizes.tcl -cell testinverter -out $folder/sense.tsv] \
            [list split -sizes $folder/sizes.tcl -spec $spec -pelgrom [case_path pelgrom_split.tsv] \
                -cell testinverter -out $folder/split.tsv]] {
        set result [run_tool {*}$arguments]
        lappend messages [list [lindex $result 0] [string match \
            "lakesizer: sizes file $folder/sizes.tcl is garbled: *" [first_line $result]]]
    }
    list $messages [listing $folder]
} -result {{{1 1} {1 1} {1 1} {1 1}} sizes.tcl}

# ALL OR NOTHING
test cli-set-1 {a bad second cell leaves no netlist or layout of the first} -body {
    set folder [scratch_folder cli_set]
    set path [changed_sizes $folder {testmirror devices MN2 units} 0]
    set netlist [run_tool netlist -sizes $path -out $folder/cells]
    set layout [run_tool layout -sizes $path -out $folder/layout]
    list [lindex $netlist 0] [lindex $layout 0] [listing $folder]
} -result {1 1 sizes.tcl}

test cli-set-2 {an output path that is a folder stops the whole set} -body {
    set folder [scratch_folder cli_set_folder]
    set path [changed_sizes $folder]
    file mkdir $folder/cells/testmirror.spice
    set result [run_tool netlist -sizes $path -out $folder/cells]
    list [lindex $result 0] [first_line $result] [listing $folder/cells]
} -match glob -result {1 {lakesizer: */testmirror.spice is a folder, not a file to write} testmirror.spice}

test cli-set-3 {good sizes give one netlist and one layout script per cell} -body {
    set folder [scratch_folder cli_set_good]
    set path [changed_sizes $folder]
    set netlist [run_tool netlist -sizes $path -out $folder/cells]
    set layout [run_tool layout -sizes $path -out $folder/layout]
    list [lindex $netlist 0] [lindex $layout 0] [listing $folder/cells] [listing $folder/layout]
} -result {0 0 {testinverter.spice testmirror.spice} {testinverter.tcl testmirror.tcl}}

# CORNERS BEFORE NGSPICE
foreach command {pelgrom benchmark} {
    test cli-corner-$command "$command refuses a corner of no kit section before ngspice starts" -body {
        set folder [scratch_folder cli_corner_$command]
        set result [run_tool $command -spec $spec -corner xx -out $folder]
        list [lindex $result 0] [first_line $result] [listing $folder]
    } -match glob -result {1 {lakesizer: corner xx is not a corner of */designs/capsensor/spec.tcl} {}}
}

test cli-corner-mismatch {pelgrom refuses a corner whose _mm section the library lacks} -setup {
    set folder [scratch_folder cli_corner_mm]
    set kit [file join $folder kit sky130A libs.tech combined]
    file mkdir $kit
    # Spec load reads the length bins from the tt section's model files
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]
    set library [lakesizer::files::read_text [case_path library_two_sections.spice] case]
    lakesizer::files::write_text $kit/sky130.lib.spice \
        [string map [list ".endl tt" ".include $models\n.endl tt"] $library]
    set text [lakesizer::files::read_text [case_path spec_minimal.tcl] case]
    lakesizer::files::write_text $folder/spec.tcl [string map {{corners {tt ss ff}} {corners {tt ss}}} $text]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $folder kit]
} -body {
    set result [run_tool pelgrom -spec $folder/spec.tcl -corner tt -out $folder/tables]
    list [lindex $result 0] [first_line $result] [file exists $folder/tables]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {1 {lakesizer: corner tt has no mismatch section tt_mm in the kit's library} 0}

# KIT
test cli-kit-1 {a run without PDK_ROOT stops naming it} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    set result [run_tool corners]
    list [lindex $result 0] [first_line $result]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {1 {lakesizer: PDK_ROOT is not set}}

# OPTIONS
test cli-option-1 {a misspelled option is named} -body {
    set result [run_tool netlist -sizez x.tcl]
    list [lindex $result 0] [first_line $result]
} -result {2 {lakesizer netlist: unknown option -sizez}}

test cli-option-2 {a stray word after the options is refused} -body {
    set result [run_tool netlist -sizes x.tcl cells]
    list [lindex $result 0] [first_line $result]
} -result {2 {lakesizer netlist: unexpected argument "cells" after the options}}

test cli-option-3 {an option without its value is named} -body {
    set result [run_tool equations -spec]
    list [lindex $result 0] [first_line $result]
} -result {2 {lakesizer equations: option -spec needs a value}}

test cli-option-4 {-help lists the options and exits 0} -body {
    set result [run_tool layout -help]
    list [lindex $result 0] [first_line $result] [string match "*-sizes value*sizes file*" [lindex $result 1]]
} -result {0 {usage: lakesizer layout ?options?} 1}

test cli-option-5 {-help of the tool itself exits 0} -body {
    set result [run_tool -help]
    list [lindex $result 0] [first_line $result]
} -result {0 {usage: lakesizer COMMAND ?options?}}

test cli-option-6 {an unknown command fails naming it} -body {
    set result [run_tool nettlist]
    list [lindex $result 0] [first_line $result]
} -result {2 {lakesizer: unknown command 'nettlist'}}

# REPAIRS

# A stand-in ngspice on PATH that counts the runs alive at every start. With
# real 0 it runs no simulation, so the tool fails once the runs have ended.
proc counted_run {folder real args} {
    set log [file join $folder ngspice.count]
    set bin [file join $folder bin]
    file mkdir $bin
    file copy -force [case_path ngspice_counter.sh] [file join $bin ngspice]
    set path $::env(PATH)
    set ::env(NGSPICE_REAL) [expr {$real ? [auto_execok ngspice] : ""}]
    set ::env(NGSPICE_COUNT_LOG) $log
    set ::env(PATH) $bin:$path
    try {
        set result [run_tool {*}$args]
    } finally {
        set ::env(PATH) $path
        unset ::env(NGSPICE_REAL) ::env(NGSPICE_COUNT_LOG)
    }
    set starts {}
    if {[file exists $log]} {
        foreach line [split [string trim [lakesizer::files::read_text $log "count log"]] \n] {
            lappend starts [lindex $line 1]
        }
    }
    list $result $starts
}

test cli-repair-1.1 {sense -jobs 1 starts its 18 ngspice processes one at a time, -jobs 4 up to four} -body {
    lmap jobs {1 4} {
        set folder [scratch_folder cli_repair_jobs_$jobs]
        lassign [counted_run $folder 0 sense -sizes [case_path sizes_native.tcl] -jobs $jobs \
            -out [file join $folder sense_charge.tsv]] result starts
        set most [tcl::mathfunc::max {*}$starts]
        list [lindex $result 0] [llength $starts] $most
    }
} -result {{1 18 1} {1 18 4}}

test cli-repair-1.2 {a -jobs that is no count under the ceiling starts no ngspice} -body {
    set folder [scratch_folder cli_repair_jobs_bad]
    lmap jobs {0 257 many 2.5} {
        lassign [counted_run $folder 0 sense -sizes [case_path sizes_native.tcl] -jobs $jobs \
            -out [file join $folder sense_charge.tsv]] result starts
        list [lindex $result 0] [first_line $result] [llength $starts]
    }
} -result {{1 {lakesizer: -jobs is 0, outside 1 to 256} 0} {1 {lakesizer: -jobs is 257, outside 1 to 256} 0}\
    {1 {lakesizer: -jobs is 'many', not a whole number} 0} {1 {lakesizer: -jobs is '2.5', not a whole number} 0}}

test cli-repair-1.4 {without -jobs, sense runs no more ngspice processes at a time than there are cores} -body {
    set folder [scratch_folder cli_repair_jobs_default]
    lassign [counted_run $folder 0 sense -sizes [case_path sizes_native.tcl] \
        -out [file join $folder sense_charge.tsv]] result starts
    list [llength $starts] [expr {[tcl::mathfunc::max {*}$starts] <= [lakesizer::files::cores]}]
} -result {18 1}

test cli-repair-1.3 {every stage that runs ngspice side by side takes -jobs} -body {
    lmap command {sense split state compare buffer} {
        string match "*-jobs value*ngspice runs at a time*" [lindex [run_tool $command -h] 1]
    }
} -result {1 1 1 1 1}

test cli-repair-1.5 {one JOBS of the Makefile reaches every stage that runs ngspice or signoff} -body {
    set text [exec make -n -B -C $project JOBS=3 sense split state check-predicted check-buffer signoff tables 2>@1]
    set lines [split [string map [list \\\n " "] $text] \n]
    set found {}
    foreach {name pattern limit} {
        sense {lakesizer sense } {-jobs 3 }
        split {lakesizer split } {-jobs 3 }
        state {lakesizer state } {-jobs 3 }
        compare {lakesizer compare } {-jobs 3 }
        buffer {lakesizer buffer } {-jobs 3 }
        signoff_run {signoff run } {-j 3}
        signoff_sim {signoff sim } {-j 3}
        tables {make --no-print-directory } {-j3 }
    } {
        set matching [lsearch -all -inline -glob $lines "*$pattern*"]
        set limited [lsearch -all -inline -glob $matching "*$limit*"]
        lappend found $name [llength $matching] [expr {[llength $matching] == [llength $limited]}]
    }
    set found
} -result {sense 1 1 split 1 1 state 1 1 compare 1 1 buffer 1 1 signoff_run 2 1 signoff_sim 1 1 tables 1 1}

test cli-repair-2 {a benchmark count that is no whole number under the ceiling stops before any table} -body {
    set folder [scratch_folder cli_repair_points]
    lmap points {many 1e12 0 1001} {
        set result [run_tool benchmark -spec $spec -points $points -out $folder]
        list [lindex $result 0] [first_line $result] [listing $folder]
    }
} -result {{1 {lakesizer: -points is 'many', not a whole number} {}} {1 {lakesizer: -points is '1e12', not a whole number} {}}\
    {1 {lakesizer: -points is 0, outside 1 to 1000} {}} {1 {lakesizer: -points is 1001, outside 1 to 1000} {}}}

test cli-repair-4.1 {equations with no unit capacitance stops and writes nothing} -body {
    set folder [scratch_folder cli_repair_units]
    set result [run_tool equations -spec $spec -units "" -out [file join $folder equations.tsv]]
    list [lindex $result 0] [first_line $result] [listing $folder]
} -result {1 {lakesizer: -units '' names no unit capacitance} {}}

test cli-repair-4.2 {no command or an empty one stops with the usage} -body {
    set none [run_tool]
    set empty [run_tool ""]
    list [lindex $none 0] [first_line $none] [lindex $empty 0] [first_line $empty] \
        [string match "*usage: lakesizer COMMAND*" [lindex $none 1]]
} -result {2 {lakesizer: no command given} 2 {lakesizer: no command given} 1}

test cli-repair-6.1 {an empty -out is refused and leaves no temporary file} -body {
    set folder [scratch_folder cli_repair_out_empty]
    set here [pwd]
    cd $folder
    try {
        set equations [run_tool equations -spec $spec -out ""]
        set size [run_tool size -spec $spec -out ""]
        set netlist [run_tool netlist -sizes [case_path sizes_two_cells.tcl] -out ""]
    } finally {
        cd $here
    }
    list [lindex $equations 0] [first_line $equations] [lindex $size 0] [first_line $size] \
        [lindex $netlist 0] [first_line $netlist] [listing $folder] [glob -nocomplain -directory $folder .tmp]
} -result {1 {lakesizer: -out: the path to write is empty} 2 {lakesizer size: needs -out} 2 {lakesizer netlist: needs -out} {} {}}

test cli-repair-6.2 {a read-only file named by -out is not replaced} -body {
    set folder [scratch_folder cli_repair_out_readonly]
    set path [file join $folder equations.tsv]
    lakesizer::files::write_text $path "kept\n"
    file attributes $path -permissions 0444
    set result [run_tool equations -spec $spec -out $path]
    list [lindex $result 0] [first_line $result] [lakesizer::files::read_text $path kept] \
        [file attributes $path -permissions] [listing $folder]
} -cleanup {
    file attributes $path -permissions 0644
} -match glob -result {1 {lakesizer: -out: */equations.tsv is not writable, so it is not replaced} {kept
} 00444 equations.tsv}

test cli-repair-7 {a NaN to a numeric option is named by the option} -body {
    set folder [scratch_folder cli_repair_nan]
    set out [file join $folder equations.tsv]
    set results {}
    foreach arguments [list [list tables -spec $spec -corner tt -temp NaN -out $folder] \
            [list equations -spec $spec -target nan -out $out] \
            [list equations -spec $spec -parasitic NaN -out $out] \
            [list equations -spec $spec -parasitic {nom 50e-15 low nan high 60e-15} -out $out] \
            [list equations -spec $spec -wiring -inf -out $out] \
            [list equations -spec $spec -units "62.5 nan" -out $out]] {
        set result [run_tool {*}$arguments]
        lappend results [list [lindex $result 0] [first_line $result]]
    }
    list $results [listing $folder]
} -result {{{1 {lakesizer: -temp is 'NaN', not a finite number}} {1 {lakesizer: -target is 'nan', not a finite number}}\
    {1 {lakesizer: -parasitic is 'NaN', not a finite number}}\
    {1 {lakesizer: -parasitic: parasitic at low is 'nan', not a finite number}}\
    {1 {lakesizer: -wiring is '-inf', not a finite number}} {1 {lakesizer: -units value is 'nan', not a finite number}}} {}}

test cli-repair-8 {tables refuses a temperature outside -40 to 125 C before ngspice starts} -constraints ngspice -body {
    set folder [scratch_folder cli_repair_temp]
    lmap temp {1000 -300 125.5 -40.5} {
        lassign [counted_run $folder 1 tables -spec $spec -corner tt -temp $temp -out [file join $folder tables]] \
            result starts
        list [lindex $result 0] [first_line $result] [llength $starts] [file exists [file join $folder tables]]
    }
} -result {{1 {lakesizer: -temp is 1000, above the range -40 to 125} 0 0} {1 {lakesizer: -temp is -300, below the range -40 to 125} 0 0}\
    {1 {lakesizer: -temp is 125.5, above the range -40 to 125} 0 0} {1 {lakesizer: -temp is -40.5, below the range -40 to 125} 0 0}}

test cli-repair-9.1 {a folder or an unreadable file given as -spec or -sizes is called what it is} -body {
    set folder [scratch_folder cli_repair_inputs]
    set locked [file join $folder locked.tcl]
    lakesizer::files::write_text $locked "set spec {}\n"
    file attributes $locked -permissions 0000
    set results {}
    foreach arguments [list [list equations -spec $folder -out [file join $folder out.tsv]] \
            [list equations -spec $locked -out [file join $folder out.tsv]] \
            [list netlist -sizes $folder -out [file join $folder cells]] \
            [list netlist -sizes $locked -out [file join $folder cells]]] {
        set result [run_tool {*}$arguments]
        lappend results [list [lindex $result 0] [first_line $result]]
    }
    set results
} -cleanup {
    file attributes $locked -permissions 0644
} -match glob -result {{1 {lakesizer: spec file */cli_repair_inputs is a folder, not a file}}\
    {1 {lakesizer: spec file */locked.tcl is not readable}}\
    {1 {lakesizer: sizes file */cli_repair_inputs is a folder, not a file}}\
    {1 {lakesizer: sizes file */locked.tcl is not readable}}}

test cli-repair-9.2 {magic -script with a folder stops before Magic starts} -body {
    set folder [scratch_folder cli_repair_magic]
    set result [run_tool magic -script $folder]
    list [lindex $result 0] [first_line $result] [string match *Magic* [lindex $result 1]]
} -match glob -result {1 {lakesizer: layout script */cli_repair_magic is a folder, not a file} 0}

test cli-repair-11 {sense with a cell that the sizes lack creates nothing} -body {
    set folder [scratch_folder cli_repair_cell]
    set result [run_tool sense -sizes [case_path sizes_native.tcl] -cell nosuch \
        -out [file join $folder sense_charge.tsv]]
    list [lindex $result 0] [first_line $result] [listing $folder]
} -result {1 {lakesizer: sizes have no cell nosuch} {}}

test cli-repair-12 {netlist, layout and compare need -out, so a bare run changes no committed file} -body {
    lmap command {netlist layout compare} {
        set result [run_tool $command -sizes [case_path sizes_two_cells.tcl]]
        if {$command eq "compare"} {
            set result [run_tool $command]
        }
        list [lindex $result 0] [first_line $result]
    }
} -result {{2 {lakesizer netlist: needs -out}} {2 {lakesizer layout: needs -out}} {2 {lakesizer compare: needs -out}}}

test cli-repair-13.1 {-h and --help print the usage and exit 0, at the top and for a command} -body {
    lmap arguments {-h --help {tables -h} {tables --help} {tables -help}} {
        set result [run_tool {*}$arguments]
        list [lindex $result 0] [first_line $result]
    }
} -result {{0 {usage: lakesizer COMMAND ?options?}} {0 {usage: lakesizer COMMAND ?options?}}\
    {0 {usage: lakesizer tables ?options?}} {0 {usage: lakesizer tables ?options?}} {0 {usage: lakesizer tables ?options?}}}

test cli-repair-13.2 {usage errors exit 2 with one prefix and the command's usage} -body {
    lmap arguments {nosuch {tables -bogus 1} {tables -spec} {tables -corner tt} {netlist -out x}} {
        set result [run_tool {*}$arguments]
        set lines [split [lindex $result 1] \n]
        list [lindex $result 0] [lindex $lines 0] [string match usage:* [lindex $lines 1]]
    }
} -result {{2 {lakesizer: unknown command 'nosuch'} 1} {2 {lakesizer tables: unknown option -bogus} 1}\
    {2 {lakesizer tables: option -spec needs a value} 1} {2 {lakesizer tables: needs -spec} 1}\
    {2 {lakesizer netlist: needs -sizes} 1}}

test cli-repair-13.3 {the usage marks required options} -body {
    set lines [split [lindex [run_tool netlist -h] 1] \n]
    lmap line [lrange $lines 1 2] {string trim $line}
} -result {{-sizes value         sizes file (required)} {-out value           output folder, such as cells (required)}}

cleanupTests
