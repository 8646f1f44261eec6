source [file join [file dirname [file normalize [info script]]] common.tcl]

# LOG SCAN
test ngspice-1.0 {an error line is found} -body {
    lakesizer::ngspice::first_error "Circuit: x\nError: measure coarse failed\n" none
} -result {Error: measure coarse failed}

test ngspice-1.1 {a value named error is not an error} -body {
    lakesizer::ngspice::first_error "error = 3.0\n" none
} -result none

test ngspice-1.2 {a word that starts with error is not an error} -body {
    lakesizer::ngspice::first_error "errors were counted: 0\n" none
} -result none

test ngspice-1.3 {a missing model is an error} -body {
    lakesizer::ngspice::first_error "could not find a valid modelname\n" none
} -result {could not find a valid modelname}

test ngspice-1.4 {the first of two errors is given} -body {
    lakesizer::ngspice::first_error "Fatal: one\nError: two\n" none
} -result {Fatal: one}

# VALUES
test ngspice-2.0 {printed values are read, the last one wins} -body {
    lakesizer::ngspice::values "vos_mv = 1.5\nVOS_MV = -2.25e+00\ndelay_ns = 3\n"
} -result {vos_mv -2.25e+00 delay_ns 3}

test ngspice-2.1 {a garbled number is not a value} -body {
    lakesizer::ngspice::values "vos_mv = 1.5x\ndelay_ns = nan\n"
} -result {}

# RUNS
test ngspice-3.0 {a deck with an error fails and names the deck} -constraints ngspice -body {
    lakesizer::ngspice::run [scratch_folder ngspice_error] broken "broken deck\nr1 a 0 nosuchvalue\n.end"
} -returnCodes error -match glob -result "ngspice *broken.sp*"

test ngspice-3.1 {a clean deck gives its printed value} -constraints ngspice -body {
    set log [lakesizer::ngspice::run [scratch_folder ngspice_clean] clean \
        "clean deck\nv1 a 0 2\nr1 a 0 1k\n.control\nop\nlet current_ma = -i(v1)*1000\nprint current_ma\n.endc\n.end"]
    expr {abs([dict get [lakesizer::ngspice::values $log] current_ma] - 2.0) < 1e-9}
} -result 1

# CORNER LINES
test ngspice-corner-1 {corner lines hold the section, the temperature, vdd first and the includes} -body {
    set lines [lakesizer::ngspice::corner_lines ss 1.2 -40 {vtest 0.3} {/tmp/a.spice}]
    list [string match ".lib * ss" [lindex $lines 0]] [lrange $lines 1 end]
} -result {1 {{.temp -40} {.param vdd=1.2 vtest=0.3} {.include /tmp/a.spice}}}

test ngspice-corner-2 {a supply of zero or a garbled temperature stops before any line} -body {
    list [catch {lakesizer::ngspice::corner_lines tt 0 27 {} {}} one] $one \
        [catch {lakesizer::ngspice::corner_lines tt 1.0 hot {} {}} two] $two
} -result {1 {supply 0 is not a positive number} 1 {temperature hot is not a number}}

cleanupTests
