source [file join [file dirname [file normalize [info script]]] common.tcl]

# The deck is put together as signoff does it, with a behavioural stand-in
# for the comparator and no kit models.
proc bench_deck {bench vdd standin parameters} {
    set lines [split [lakesizer::files::read_text [file join $::project benches $bench.sp] file] \n]
    set deck [list [lindex $lines 0] ".param vdd=$vdd"]
    dict for {name value} $parameters {
        lappend deck ".param $name=$value"
    }
    foreach line [lrange $lines 1 end] {
        if {[string tolower [string trim $line]] eq ".end"} {
            break
        }
        lappend deck $line
    }
    lappend deck [string trim [lakesizer::files::read_text [case_path $standin] file]] .end
    return [join $deck \n]
}

# A failed measure can abort the run, so the log is read back either way.
proc bench_log {folder bench vdd standin {parameters {}}} {
    set folder [scratch_folder $folder]
    set deck [bench_deck $bench $vdd $standin $parameters]
    if {[catch {lakesizer::ngspice::run $folder $bench $deck} log]} {
        set log [lakesizer::files::read_text [file join $folder $bench.log] file]
    }
    return $log
}

proc bench_values {args} {
    lakesizer::ngspice::values [bench_log {*}$args]
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected within $tolerance"
}

# DECK
test benches-0.0 {the deck keeps its title, takes vdd first and ends once} -body {
    set lines [split [bench_deck offset 1.2 bench_comparator_ideal.spice {planted_vos 5m}] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines end] \
        [llength [lsearch -all -exact $lines .end]] \
        [llength [lsearch -all -glob $lines ".subckt capsensor_comparator *"]]
} -result {{capsensor_comparator input-referred offset} {.param vdd=1.2} {.param planted_vos=5m} .end 1 1}

# OFFSET
test benches-1.0 {planted offset of +5.4 mV reads back with its sign} -constraints ngspice -body {
    set values [bench_values benches_offset offset 1.0 bench_comparator_ideal.spice {planted_vos 5.4m}]
    within [dict get $values vos_mv] 5.4 0.05
} -result ok

test benches-1.1 {planted offset of -5.4 mV reads back with its sign} -constraints ngspice -body {
    set values [bench_values benches_offset offset 1.2 bench_comparator_ideal.spice {planted_vos -5.4m}]
    within [dict get $values vos_mv] -5.4 0.05
} -result ok

test benches-1.2 {output that never reaches VDD/2 gives no offset} -constraints ngspice -body {
    set log [bench_log benches_offset offset 1.0 bench_comparator_clipped.spice \
        {floor_level 0 top_level 0.4}]
    list [dict exists [lakesizer::ngspice::values $log] vos_mv] \
        [regexp {no trip point within 150 mV} $log]
} -result {0 1}

test benches-1.3 {planted offset just inside 150 mV reads back, just past it gives none} -constraints ngspice -body {
    set inside [bench_values benches_offset offset 1.0 bench_comparator_ideal.spice {planted_vos 149m}]
    set past [bench_values benches_offset offset 1.0 bench_comparator_ideal.spice {planted_vos 151m}]
    list [within [dict get $inside vos_mv] 149 0.05] [dict exists $past vos_mv]
} -result {ok 0}

# OVERDRIVE
# Each input edge takes 1 ns and passes VTEST after far/(far+over) of it, 0.96 ns
# at 1.0 V, and the RC then reaches VDD/2 after tau ln2.
test benches-2.0 {slow rising edge sets the delay} -constraints ngspice -body {
    set values [bench_values benches_overdrive overdrive 1.0 bench_comparator_rc.spice \
        {rise_r 200k fall_r 100k}]
    set cross [expr {0.25 / 0.26}]
    set rise [expr {$cross + 200 * log(2)}]
    set fall [expr {$cross + 100 * log(2)}]
    list [within [dict get $values delay_rise_ns] $rise [expr {0.02 * $rise}]] \
        [within [dict get $values delay_fall_ns] $fall [expr {0.02 * $fall}]] \
        [expr {[dict get $values delay_ns] == [dict get $values delay_rise_ns]}]
} -result {ok ok 1}

test benches-2.1 {slow falling edge sets the delay} -constraints ngspice -body {
    set values [bench_values benches_overdrive overdrive 1.2 bench_comparator_rc.spice \
        {rise_r 100k fall_r 200k}]
    set cross [expr {0.3 / 0.31}]
    set rise [expr {$cross + 100 * log(2)}]
    set fall [expr {$cross + 200 * log(2)}]
    list [within [dict get $values delay_rise_ns] $rise [expr {0.02 * $rise}]] \
        [within [dict get $values delay_fall_ns] $fall [expr {0.02 * $fall}]] \
        [expr {[dict get $values delay_ns] == [dict get $values delay_fall_ns]}]
} -result {ok ok 1}

test benches-2.2 {output that never reaches VDD/2 gives no delay} -constraints ngspice -body {
    set log [bench_log benches_overdrive overdrive 1.0 bench_comparator_clipped.spice \
        {floor_level 0 top_level 0.4}]
    list [dict exists [lakesizer::ngspice::values $log] delay_ns] \
        [regexp {meas tran rise .* failed} $log]
} -result {0 1}

# SUPPLY
test benches-3.0 {plain 500k reads V/R in both states} -constraints ngspice -body {
    set values [bench_values benches_supply comparator_supply 1.2 bench_comparator_load.spice \
        {high_extra 0 low_extra 0}]
    list [within [dict get $values idd_ua] 2.4 0.0024] \
        [within [dict get $values idd_low_ua] 2.4 0.0024] \
        [within [dict get $values idd_high_ua] 2.4 0.0024]
} -result {ok ok ok}

test benches-3.1 {larger current with output high is judged} -constraints ngspice -body {
    set values [bench_values benches_supply comparator_supply 1.0 bench_comparator_load.spice \
        {high_extra 1.5u low_extra 0}]
    list [within [dict get $values idd_ua] 3.5 0.0035] \
        [within [dict get $values idd_low_ua] 2.0 0.002]
} -result {ok ok}

test benches-3.2 {larger current with output low is judged} -constraints ngspice -body {
    set values [bench_values benches_supply comparator_supply 1.0 bench_comparator_load.spice \
        {high_extra 0 low_extra 0.8u}]
    list [within [dict get $values idd_ua] 2.8 0.0028] \
        [within [dict get $values idd_high_ua] 2.0 0.002]
} -result {ok ok}

test benches-3.3 {output that never goes high gives no supply current} -constraints ngspice -body {
    set values [bench_values benches_supply comparator_supply 1.2 bench_comparator_clipped.spice \
        {floor_level 0 top_level 0.4}]
    list [dict exists $values idd_low_ua] [dict exists $values idd_ua]
} -result {1 0}

test benches-3.4 {output that never goes low gives no supply current} -constraints ngspice -body {
    set values [bench_values benches_supply comparator_supply 1.2 bench_comparator_clipped.spice \
        {floor_level 0.6 top_level 1}]
    list [dict exists $values idd_high_ua] [dict exists $values idd_ua]
} -result {1 0}

# SENSE CHARGE
test benches-4.0 {linear charges read back, the switch's own taken off} -constraints ngspice -body {
    set values [bench_values benches_sense sense 1.0 bench_comparator_cap.spice \
        {sense_cap 30f drain_cap 5f}]
    list [within [dict get $values charge_ff] 30 0.1] [within [dict get $values switch_ff] 5 0.1] \
        [within [dict get $values total_ff] 35 0.1] [within [dict get $values vtest_v] 0.25 1e-6]
} -result {ok ok ok ok}

test benches-4.1 {charge is taken over VTEST at 1.2 V too} -constraints ngspice -body {
    set values [bench_values benches_sense sense 1.2 bench_comparator_cap.spice \
        {sense_cap 12f drain_cap 1f}]
    list [within [dict get $values charge_ff] 12 0.1] [within [dict get $values vtest_v] 0.3 1e-6]
} -result {ok ok}

# POWER-UP
test benches-5.0 {comparator that follows its input at once} -constraints ngspice -body {
    set values [bench_values benches_powerup powerup 1.2 bench_comparator_load.spice \
        {high_extra 0 low_extra 0}]
    list [format %g [dict get $values ok]] [format %g [dict get $values ready_us]] \
        [within [dict get $values idd_end_ua] 2.4 0.0024] [within [dict get $values idd_ratio] 1 0.001]
} -result {1 0 ok ok}

test benches-5.1 {output held high after the ramp sets ready_us} -constraints ngspice -body {
    set values [bench_values benches_powerup powerup 1.0 bench_comparator_late.spice \
        {ready_at 13u late_at 1 late_extra 0}]
    list [format %g [dict get $values ok]] [within [dict get $values ready_us] 3 0.02]
} -result {1 ok}

test benches-5.2 {current that only the transient draws shows in idd_ratio} -constraints ngspice -body {
    set values [bench_values benches_powerup powerup 1.2 bench_comparator_late.spice \
        {ready_at 0 late_at 15u late_extra 1.2u}]
    list [within [dict get $values idd_steady_ua] 2.4 0.0024] [within [dict get $values idd_ratio] 1.5 0.0015]
} -result {ok ok}

test benches-5.3 {output that never goes high gives ok 0 and a full run} -constraints ngspice -body {
    set values [bench_values benches_powerup powerup 1.0 bench_comparator_clipped.spice \
        {floor_level 0 top_level 0.4}]
    list [format %g [dict get $values ok]] [dict exists $values idd_ratio]
} -result {0 1}

test benches-5.4 {output stuck high gives ok 0 and no ready_us} -constraints ngspice -body {
    set log [bench_log benches_powerup powerup 1.0 bench_comparator_clipped.spice \
        {floor_level 0.6 top_level 1}]
    set values [lakesizer::ngspice::values $log]
    list [format %g [dict get $values ok]] [dict exists $values ready_us] [dict exists $values idd_ratio] \
        [regexp {OUT stayed high after the ramp} $log]
} -result {0 0 1 1}

# The late stand-in follows VDD until ready_at, so OUT counts as high from
# the moment the ramp passes 0.3 V (3 us at 1.0 V, 2.5 us at 1.2 V) until
# ready_at, and peaks at the supply it has then.
test benches-5.5 {an output that follows the ramp is a glitch with its height, time and length} -constraints ngspice -body {
    set values [bench_values benches_glitch powerup 1.0 bench_comparator_late.spice \
        {ready_at 6u late_at 1 late_extra 0}]
    list [within [dict get $values glitch_v] 0.6 0.005] [within [dict get $values glitch_at_us] 6 0.02] \
        [within [dict get $values glitch_us] 3 0.02]
} -result {ok ok ok}

test benches-5.6 {the glitch length counts from the 0.3 V supply floor at 1.2 V too} -constraints ngspice -body {
    set values [bench_values benches_glitch powerup 1.2 bench_comparator_late.spice \
        {ready_at 6u late_at 1 late_extra 0}]
    list [within [dict get $values glitch_v] 0.72 0.006] [within [dict get $values glitch_us] 3.5 0.02]
} -result {ok ok}

test benches-5.7 {an output that falls just past the supply floor counts, one just before it does not} -constraints ngspice -body {
    set past [bench_values benches_glitch powerup 1.0 bench_comparator_late.spice \
        {ready_at 3.1u late_at 1 late_extra 0}]
    set before [bench_values benches_glitch powerup 1.0 bench_comparator_late.spice \
        {ready_at 2.9u late_at 1 late_extra 0}]
    list [within [dict get $past glitch_us] 0.1 0.02] [within [dict get $before glitch_us] 0 0.001]
} -result {ok ok}

cleanupTests
