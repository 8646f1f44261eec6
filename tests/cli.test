source [file join [file dirname [file normalize [info script]]] common.tcl]

set sizes [lakesizer::sizes::load [case_path sizes_two_cells.tcl]]
set spec [file join $project designs capsensor spec.tcl]

# Exit status and output (stdout and stderr together) of one lakesizer run
proc run_tool {args} {
    set log [file join $::project build tests cli.out]
    file mkdir [file dirname $log]
    set status 0
    try {
        exec [info nameofexecutable] [file join $::project bin lakesizer] {*}$args >& $log
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [string trim [lakesizer::files::read_text $log "lakesizer output"]]]
}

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
} -result {0 {lakesizer layout ?options?} 1}

test cli-option-5 {-help of the tool itself exits 0} -body {
    set result [run_tool -help]
    list [lindex $result 0] [first_line $result]
} -result {0 {usage: lakesizer COMMAND ?options?}}

test cli-option-6 {an unknown command fails naming it} -body {
    set result [run_tool nettlist]
    list [lindex $result 0] [first_line $result]
} -result {1 {lakesizer: unknown command 'nettlist'}}

cleanupTests
