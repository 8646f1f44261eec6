package require tcltest
namespace import ::tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lakesizer

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lakesizer_mismatch_[pid]]

test mismatch-options-1 {bad options fail before ngspice is started} -body {
    set messages {}
    foreach options {{samples 2} {samples many} {seed 0} {area -1} {colour red} {samples}} {
        catch {lakesizer::mismatch::measure tt {nfet_01v8_lvt 1} $scratch {*}$options} message
        lappend messages $message
    }
    join $messages \n
} -result {mismatch needs at least 3 samples, got 2
mismatch option samples is many, not a whole number of 1 or more
mismatch option seed is 0, not a whole number of 1 or more
mismatch option area is -1, not a positive number
unknown mismatch option colour, expected one of samples, seed, area, vgs, vds
mismatch options must be pairs of name and value}

test mismatch-options-2 {unknown device and bad length fail} -body {
    list [catch {lakesizer::mismatch::measure tt {nfet_05v0 1} $scratch} message] $message \
        [catch {lakesizer::mismatch::measure tt {nfet_01v8_lvt {1 -2}} $scratch} message] $message \
        [catch {lakesizer::mismatch::measure tt {} $scratch} message] $message
} -result {1 {unknown device nfet_05v0, expected one of nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt} 1 {length -2 of nfet_01v8_lvt is not a positive number} 1 {no devices to sample}}

test mismatch-spread-1 {spread of known samples} -body {
    set stats [lakesizer::mismatch::spread {0.40 0.42 0.44} {1.0e-6 0.9e-6 0.8e-6}]
    list [format %.4f [dict get $stats vth_mean]] [format %.4f [dict get $stats sigma_vth]] \
        [format %.3f [dict get $stats sigma_id]] [expr {[dict get $stats sigma_beta] < 1e-9}]
} -result {0.4200 0.0200 0.111 1}

# The kit sets sigma_vth sqrt(W L) of nfet_01v8_lvt to 5.456 mV um, and 100
# samples estimate a sigma to about 7 %, so 20 % is about three sigma
test mismatch-pelgrom-1 {measured A_VT of nfet_01v8_lvt is near the kit's coefficient} -constraints ngspice -body {
    set result [lakesizer::mismatch::measure tt {nfet_01v8_lvt 1} $scratch samples 100 seed 3]
    set a_vt [dict get $result nfet_01v8_lvt 1 a_vt]
    set path [file join $scratch pelgrom_tt.tsv]
    list [expr {abs($a_vt - 5.456) / 5.456 < 0.2}] [file exists $path] [file exists $path.tmp]
} -cleanup {
    file delete -force $scratch
} -result {1 1 0}

cleanupTests
