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

cleanupTests
