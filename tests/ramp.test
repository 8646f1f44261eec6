source [file join [file dirname [file normalize [info script]]] common.tcl]

testConstraint numpy [expr {![catch {exec python3 -c "import numpy"}]}]

set ramp_script [file join $project benches ramp_post.py]
set ramp_standins {gain 1 offset 0 bow 0 zeta 1 f0 100meg supply_r 1g}

# The deck is put together as signoff does it, with the stand-ins for the
# buffer, the capacitor pair and the bias diode in place of the cells.
proc ramp_deck {bench vdd parameters} {
    set lines [split [lakesizer::files::read_text [file join $::project benches $bench.sp] file] \n]
    set deck [list [lindex $lines 0] ".param vdd=$vdd"]
    dict for {name value} [dict merge $::ramp_standins $parameters] {
        lappend deck ".param $name=$value"
    }
    foreach standin {ramp_buffer_ideal.spice ramp_cells_ideal.spice} {
        lappend deck [string trim [lakesizer::files::read_text [case_path $standin] file]]
    }
    foreach line [lrange $lines 1 end] {
        if {[string tolower [string trim $line]] eq ".end"} {
            break
        }
        lappend deck $line
    }
    lappend deck .end
    return [join $deck \n]
}

# Exit status and output of the post script on one folder
proc ramp_post {folder bench} {
    set status 0
    try {
        set output [exec env SIGNOFF_DIR=$folder python3 $::ramp_script $bench 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output
}

proc ramp_figures {folder bench} {
    lassign [ramp_post $folder $bench] status output
    if {$status != 0} {
        error "ramp_post.py $bench exited with $status: $output"
    }
    lakesizer::ngspice::values $output
}

proc ramp_simulate {name bench vdd parameters} {
    set folder [scratch_folder $name]
    lakesizer::ngspice::run $folder $bench [ramp_deck $bench $vdd $parameters]
    ramp_figures $folder $bench
}

proc ramp_near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected within $tolerance"
}

# HAND CALCULATIONS
# The stand-in's stage is a critically damped pair of poles at f0, so RAMP
# follows RAMP_IN late by 1/(pi f0).
proc ramp_offset_mv {vdd gain offset f0} {
    set level [expr {$vdd / 2 + 0.03}]
    expr {1e3 * ($level - ($level - $offset) / $gain - $vdd / 100e-6 / (acos(-1) * $f0))}
}

# After a fall of slope s the error of the critically damped stage is
# s/w (2 + w t) exp(-w t), solved for 1 mV by bisection.
proc ramp_settle_ns {vdd gain f0} {
    set omega [expr {2 * acos(-1) * $f0}]
    set target [expr {1e-3 * $omega / ($gain * $vdd / 100e-9)}]
    set low 0.0
    set high 50.0
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {(2 + $middle) * exp(-$middle) > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {100 + $low / $omega * 1e9}
}

# Slope error at the crossing of RAMP = u + bow u^2, in units of VDD
proc ramp_bow_slope_pct {vdd bow} {
    set level [expr {0.5 + 0.03 / $vdd}]
    set input [expr {(sqrt(1 + 4 * $bow * $level) - 1) / (2 * $bow)}]
    expr {200 * $bow * $input}
}

# Swings past 10 % of the step after the first peak of a second-order step
proc ramp_ring_count {zeta} {
    set ratio [expr {exp(-acos(-1) * $zeta / sqrt(1 - $zeta * $zeta))}]
    set count 0
    while {pow($ratio, $count + 1) > 0.1} {
        incr count
    }
    expr {$count - 1}
}

proc ramp_overshoot_pct {zeta} {
    expr {100 * exp(-acos(-1) * $zeta / sqrt(1 - $zeta * $zeta))}
}

# SYNTHETIC RECORDS
proc ramp_write {folder name header rows} {
    set lines [list " [join $header {  }]"]
    foreach row $rows {
        lappend lines " [join [lmap value $row {format %.10e $value}] {  }]"
    }
    lakesizer::files::write_text [file join $folder $name] [join $lines \n]\n
}

# RAMP_IN and RST as the ramp deck drives them, and RAMP from shape, a
# lambda of time and RAMP_IN. Samples are 10 ns apart up to the fall and
# 1 ns apart after it.
proc ramp_record {folder vdd shape} {
    set rows {}
    set times {}
    for {set i 0} {$i < 10200} {incr i} {
        lappend times [expr {$i * 10e-9}]
    }
    for {set i 0} {$i <= 2000} {incr i} {
        lappend times [expr {102e-6 + $i * 1e-9}]
    }
    foreach time $times {
        if {$time <= 2e-6} {
            set input 0.0
        } elseif {$time <= 102e-6} {
            set input [expr {$vdd * ($time - 2e-6) / 100e-6}]
        } else {
            set input [expr {max(0.0, $vdd * (1 - ($time - 102e-6) / 100e-9))}]
        }
        if {$time <= 2e-6 || ($time >= 102.01e-6 && $time <= 103e-6)} {
            set reset $vdd
        } elseif {$time < 102e-6 || $time >= 103.01e-6} {
            set reset 0.0
        } elseif {$time < 102.01e-6} {
            set reset [expr {$vdd * ($time - 102e-6) / 10e-9}]
        } else {
            set reset [expr {$vdd * (1 - ($time - 103e-6) / 10e-9)}]
        }
        lappend rows [list $time $input [apply $shape $time $input] $reset $vdd 3e-6]
    }
    ramp_write $folder ramp.dat {time v(RAMP_IN) v(RAMP) v(RST) v(VDD) idd} $rows
}

# Second-order step response, clipped at five steps either way
proc ramp_response {time f0 zeta} {
    set omega [expr {2 * acos(-1) * $f0}]
    if {$zeta == 1} {
        set value [expr {1 - exp(-$omega * $time) * (1 + $omega * $time)}]
    } else {
        set damped [expr {$omega * sqrt(1 - $zeta * $zeta)}]
        set value [expr {1 - exp(-$zeta * $omega * $time)
            * (cos($damped * $time) + $zeta / sqrt(1 - $zeta * $zeta) * sin($damped * $time))}]
    }
    expr {min(max($value, -4.0), 6.0)}
}

# RAMP_IN as the step deck drives it, and RAMP following it at once but for
# the 5 us after each step, where it takes a second-order response of f0
# and the level's zeta.
proc ramp_step_record {folder vdd dampings} {
    set levels {0.1 0.3 0.53 0.7 0.9}
    set rows {}
    for {set i 0} {$i <= 25000} {incr i} {
        set time [expr {$i * 2e-9}]
        set slot [expr {min(int($time / 10e-6), 4)}]
        set inside [expr {$time - $slot * 10e-6}]
        set level [expr {[lindex $levels $slot] * $vdd}]
        set previous [expr {$slot == 0 ? $level : [lindex $levels $slot-1] * $vdd + 0.01}]
        if {$inside < 1e-6} {
            set input [expr {$previous + ($level - $previous) * $inside / 1e-6}]
        } elseif {$inside <= 5e-6} {
            set input $level
        } else {
            set input [expr {$level + 0.01 * min(($inside - 5e-6) / 1e-9, 1.0)}]
        }
        set output $input
        if {$inside > 5e-6} {
            set zeta [lindex $dampings $slot]
            set output [expr {$level + 0.01 * [ramp_response [expr {$inside - 5e-6}] 10e6 $zeta]}]
        }
        lappend rows [list $time $input $output $vdd]
    }
    ramp_write $folder ramp_step.dat {time v(RAMP_IN) v(RAMP) v(VDD)} $rows
}

# DECKS
test ramp-0.0 {both decks keep their title, bring no cells or models, and write into the run folder} -body {
    lmap bench {ramp ramp_step} {
        set text [lakesizer::files::read_text [file join $project benches $bench.sp] file]
        set lines [split [ramp_deck $bench 1.0 {}] \n]
        list [string match capsensor_buffer* [lindex $lines 0]] [lindex $lines 1] \
            [regexp -nocase -line {^\s*\.(lib|include|subckt|model)\y} $text] \
            [regexp -line "^xdut VDD VSS RAMP_IN RAMP IBIAS capsensor_buffer$" $text] \
            [regexp -line "^xload SENSE RAMP RST VSS capsensor_capacitors$" $text] \
            [regexp -line "^wrdata $bench.dat " $text]
    }
} -result {{1 {.param vdd=1.0} 0 1 1 1} {1 {.param vdd=1.0} 0 1 1 1}}

# RAMP DECK
# With the default tolerances the solver leaves the tail of the fall about
# 0.2 ns early, so settle_ns is held to 0.5 ns.
test ramp-1.0 {gain of 0.99 gives -1 % of slope, its offset at the crossing and its settling} -constraints {ngspice numpy} -body {
    set figures [ramp_simulate ramp_gain ramp 1.0 {gain 0.99 supply_r 500k}]
    list [ramp_near [dict get $figures slope_err_pct] -1.00 0.01] \
        [ramp_near [dict get $figures offset_mv] [ramp_offset_mv 1.0 0.99 0 100e6] 0.005] \
        [ramp_near [dict get $figures inl_pct] 0 0.001] \
        [ramp_near [dict get $figures release_mv] 0 0.001] \
        [ramp_near [dict get $figures settle_ns] [ramp_settle_ns 1.0 0.99 100e6] 0.5] \
        [ramp_near [dict get $figures idd_ua] 2.0 0.002]
} -result {ok ok ok ok ok ok}

test ramp-1.1 {a bow of 2 % of VDD reads 0.32 % of INL and a steeper slope at 1.2 V} -constraints {ngspice numpy} -body {
    set figures [ramp_simulate ramp_bow ramp 1.2 {bow 0.02 supply_r 600k}]
    list [ramp_near [dict get $figures inl_pct] 0.32 0.016] \
        [ramp_near [dict get $figures slope_err_pct] [ramp_bow_slope_pct 1.2 0.02] 0.01] \
        [ramp_near [dict get $figures idd_ua] 2.0 0.002]
} -result {ok ok ok}

test ramp-1.2 {the opposite bow reads the same INL and a shallower slope} -constraints {ngspice numpy} -body {
    set figures [ramp_simulate ramp_bow ramp 1.0 {bow -0.02}]
    list [ramp_near [dict get $figures inl_pct] 0.32 0.016] \
        [ramp_near [dict get $figures slope_err_pct] [ramp_bow_slope_pct 1.0 -0.02] 0.01]
} -result {ok ok}

test ramp-1.3 {offset of +7 mV reads back at the crossing and at release} -constraints {ngspice numpy} -body {
    set figures [ramp_simulate ramp_offset ramp 1.0 {offset 7m}]
    list [ramp_near [dict get $figures offset_mv] [ramp_offset_mv 1.0 1 0.007 100e6] 0.005] \
        [ramp_near [dict get $figures release_mv] 7 0.001] \
        [ramp_near [dict get $figures slope_err_pct] 0 0.01]
} -result {ok ok ok}

test ramp-1.4 {offset of -7 mV reads back with its sign at 1.2 V} -constraints {ngspice numpy} -body {
    set figures [ramp_simulate ramp_offset ramp 1.2 {offset -7m}]
    list [ramp_near [dict get $figures offset_mv] [ramp_offset_mv 1.2 1 -0.007 100e6] 0.005] \
        [ramp_near [dict get $figures release_mv] -7 0.001]
} -result {ok ok}

test ramp-1.5 {a buffer 1000 times slower is still falling at release and reads unsettled} -constraints {ngspice numpy} -body {
    set figures [ramp_simulate ramp_slow ramp 1.0 {f0 100k}]
    list [dict get $figures settle_ns] [expr {[dict get $figures release_mv] > 100}]
} -result {10000.0000 1}

# STEP DECK
test ramp-2.0 {critically damped stage neither overshoots nor rings at any level} -constraints {ngspice numpy} -body {
    set figures [ramp_simulate ramp_step_damped ramp_step 1.0 {zeta 1 f0 10meg}]
    lmap level {10 30 53 70 90} {
        list [ramp_near [dict get $figures overshoot_pct_$level] 0 0.05] [dict get $figures ring_$level]
    }
} -result {{ok 0} {ok 0} {ok 0} {ok 0} {ok 0}}

test ramp-2.1 {zeta of 0.3 overshoots by 37.2 % and swings back once at every level} -constraints {ngspice numpy} -body {
    set figures [ramp_simulate ramp_step_ringing ramp_step 1.2 {zeta 0.3 f0 10meg}]
    set expected [ramp_overshoot_pct 0.3]
    concat [lmap level {10 30 53 70 90} {
        list [ramp_near [dict get $figures overshoot_pct_$level] $expected 0.3] [dict get $figures ring_$level]
    }] [ramp_ring_count 0.3] [ramp_near [dict get $figures overshoot_pct] $expected 0.3] [dict get $figures ring]
} -result {{ok 1} {ok 1} {ok 1} {ok 1} {ok 1} 1 ok 1}

test ramp-2.2 {zeta of 0.1 swings back six times} -constraints {ngspice numpy} -body {
    set figures [ramp_simulate ramp_step_ringing ramp_step 1.0 {zeta 0.1 f0 10meg}]
    list [ramp_ring_count 0.1] [dict get $figures ring_53] [dict get $figures ring] \
        [ramp_near [dict get $figures overshoot_pct_53] [ramp_overshoot_pct 0.1] 0.3]
} -result {6 6 6 ok}

# The undamped stage swings twice in each of its 50 periods after a step.
test ramp-2.3 {a steady oscillation gives a ring count near 100} -constraints {ngspice numpy} -body {
    set figures [ramp_simulate ramp_step_steady ramp_step 1.0 {zeta 0 f0 10meg}]
    lmap level {10 30 53 70 90} {
        expr {[dict get $figures ring_$level] >= 95}
    }
} -result {1 1 1 1 1}

# RAMP RECORDS
# RAMP falls from 0.992 V to 12 mV with a time constant of 100 ns, so it
# is 1 mV from its level at release when exp(-t/tau) - exp(-10) = 1 mV / 0.98 V.
test ramp-3.0 {exponential fall settles by the hand figure and keeps its low level} -constraints numpy -body {
    set folder [scratch_folder ramp_record_settled]
    ramp_record $folder 1.0 {{time input} {
        if {$time <= 102e-6} {
            return [expr {0.98 * $input + 0.012}]
        }
        expr {0.012 + 0.98 * exp(-($time - 102e-6) / 100e-9)}
    }}
    set figures [ramp_figures $folder ramp]
    set settle [expr {100 * log(0.98 / (1e-3 + 0.98 * exp(-10)))}]
    list [ramp_near [dict get $figures settle_ns] $settle 0.05] \
        [ramp_near [dict get $figures release_mv] [expr {12 + 980 * exp(-10)}] 0.001] \
        [ramp_near [dict get $figures slope_err_pct] -2.00 0.001] \
        [ramp_near [dict get $figures offset_mv] [expr {1e3 * (0.53 - 0.518 / 0.98)}] 0.001] \
        [ramp_near [dict get $figures idd_ua] 3.0 0.0001]
} -result {ok ok ok ok ok}

test ramp-3.1 {a kick after release that dies away leaves the settling alone} -constraints numpy -body {
    set folder [scratch_folder ramp_record_kick]
    ramp_record $folder 1.0 {{time input} {
        if {$time <= 102e-6} {
            return $input
        }
        set value [expr {0.012 + 0.988 * exp(-($time - 102e-6) / 100e-9)}]
        if {$time > 103.01e-6} {
            set value [expr {$value + 3e-3 * exp(-($time - 103.01e-6) / 50e-9)}]
        }
        return $value
    }}
    set settle [expr {100 * log(0.988 / (1e-3 + 0.988 * exp(-10)))}]
    ramp_near [dict get [ramp_figures $folder ramp] settle_ns] $settle 0.05
} -result ok

test ramp-3.2 {RAMP that rings on past release reads unsettled} -constraints numpy -body {
    set folder [scratch_folder ramp_record_ringing]
    ramp_record $folder 1.0 {{time input} {
        if {$time <= 102.5e-6} {
            return $input
        }
        expr {0.012 + 5e-3 * sin(2 * acos(-1) * 2e6 * $time)}
    }}
    dict get [ramp_figures $folder ramp] settle_ns
} -result 10000.0000

# The creep leaves RAMP more than 1 mV from its release level only 500 ns
# before release, and it is the tail of the record that shows it moving.
test ramp-3.3 {RAMP that creeps at 2 mV/us reads unsettled} -constraints numpy -body {
    set folder [scratch_folder ramp_record_creep]
    ramp_record $folder 1.0 {{time input} {
        expr {$time <= 102e-6 ? $input : 0.012 + max(0.0, 1 - ($time - 102e-6) / 100e-9) - 2e3 * ($time - 102e-6)}
    }}
    dict get [ramp_figures $folder ramp] settle_ns
} -result 10000.0000

test ramp-3.4 {RAMP stuck at VDD reads unsettled and gives no slope or offset} -constraints numpy -body {
    set folder [scratch_folder ramp_record_stuck]
    ramp_record $folder 1.2 {{time input} {return 1.2}}
    lassign [ramp_post $folder ramp] status output
    set figures [lakesizer::ngspice::values $output]
    list $status [dict get $figures settle_ns] [dict exists $figures slope_err_pct] \
        [dict exists $figures offset_mv] [ramp_near [dict get $figures release_mv] 1200 0.001] \
        [regexp {does not pass 0.630 V} $output]
} -result {0 10000.0000 0 0 ok 1}

# STEP RECORDS
# The worst of the levels is printed as overshoot_pct and ring, whichever
# level holds it.
test ramp-4.0 {ringing at the first level is named there and is the worst} -constraints numpy -body {
    set folder [scratch_folder ramp_step_first]
    ramp_step_record $folder 1.0 {0.1 1 1 1 1}
    set figures [ramp_figures $folder ramp_step]
    list [dict get $figures ring_10] [dict get $figures ring_90] [dict get $figures ring] \
        [ramp_near [dict get $figures overshoot_pct_10] [ramp_overshoot_pct 0.1] 0.1] \
        [ramp_near [dict get $figures overshoot_pct] [ramp_overshoot_pct 0.1] 0.1] \
        [ramp_near [dict get $figures overshoot_pct_90] 0 0.001]
} -result {6 0 6 ok ok ok}

test ramp-4.1 {ringing at the last level is named there and is the worst} -constraints numpy -body {
    set folder [scratch_folder ramp_step_last]
    ramp_step_record $folder 1.2 {1 1 1 1 0.1}
    set figures [ramp_figures $folder ramp_step]
    list [dict get $figures ring_10] [dict get $figures ring_90] [dict get $figures ring] \
        [ramp_near [dict get $figures overshoot_pct_90] [ramp_overshoot_pct 0.1] 0.1] \
        [ramp_near [dict get $figures overshoot_pct] [ramp_overshoot_pct 0.1] 0.1] \
        [ramp_near [dict get $figures overshoot_pct_10] 0 0.001]
} -result {0 6 6 ok ok ok}

test ramp-4.2 {a growing oscillation at the crossing gives a large ring count} -constraints numpy -body {
    set folder [scratch_folder ramp_step_growing]
    ramp_step_record $folder 1.0 {1 0.3 -0.02 0.3 1}
    set figures [ramp_figures $folder ramp_step]
    list [expr {[dict get $figures ring_53] > 50}] [expr {[dict get $figures overshoot_pct_53] > 100}] \
        [dict get $figures ring_30] [expr {[dict get $figures ring] == [dict get $figures ring_53]}]
} -result {1 1 1 1}

# DATA FILES
test ramp-5.0 {a missing record exits non-zero and names the file} -constraints numpy -body {
    set folder [scratch_folder ramp_missing]
    lassign [ramp_post $folder ramp] status output
    list $status [string match "*cannot read [file join $folder ramp.dat]*" $output]
} -result {1 1}

test ramp-5.1 {a record cut short exits non-zero and names the file and line} -constraints numpy -body {
    set folder [scratch_folder ramp_garbled]
    file copy [case_path ramp_garbled.dat] [file join $folder ramp.dat]
    lassign [ramp_post $folder ramp] status output
    list $status [string match "*[file join $folder ramp.dat] line 15 does not hold 6 finite values*" $output]
} -result {1 1}

test ramp-5.2 {a record without RST exits non-zero and names the column} -constraints numpy -body {
    set folder [scratch_folder ramp_no_reset]
    set rows {}
    for {set i 0} {$i < 20} {incr i} {
        lappend rows [list [expr {$i * 1e-9}] 0 0 1 0]
    }
    ramp_write $folder ramp.dat {time v(RAMP_IN) v(RAMP) v(VDD) idd} $rows
    lassign [ramp_post $folder ramp] status output
    list $status [string match "*[file join $folder ramp.dat] has no column v(rst)*" $output]
} -result {1 1}

test ramp-5.3 {a step record without steps exits non-zero and names the file} -constraints numpy -body {
    set folder [scratch_folder ramp_no_steps]
    set rows {}
    for {set i 0} {$i < 2000} {incr i} {
        lappend rows [list [expr {$i * 10e-9}] 0.5 0.5 1]
    }
    ramp_write $folder ramp_step.dat {time v(RAMP_IN) v(RAMP) v(VDD)} $rows
    lassign [ramp_post $folder ramp_step] status output
    list $status [string match "*[file join $folder ramp_step.dat] holds no step of RAMP_IN*" $output]
} -result {1 1}

test ramp-5.4 {an unknown bench name is a usage error} -constraints numpy -body {
    lassign [ramp_post [scratch_folder ramp_usage] ramp_fall] status output
    list $status [string match "usage: ramp_post.py ramp|ramp_step*" $output]
} -result {2 1}

cleanupTests
