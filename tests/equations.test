source [file join [file dirname [file normalize [info script]]] common.tcl]

testConstraint kit [expr {![catch {lakesizer::kit::library}]}]

namespace eval ::divider {
    variable c1 500e-15
    variable tper 100e-6
    variable base 50e-6
    variable slope 5e7                  ;# s/F (50 ns/fF)
    variable fixture [file join $::project tests fixtures cap_mim]
    variable plan {nom 1.0 low 0.86 high 1.14}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Copy of the fixture folder with one change to one file
proc garbled_kit {file from to} {
    set folder [scratch_folder garbled_kit]
    foreach path [glob [file join $::divider::fixture *.spice]] {
        file copy $path $folder
    }
    set path [file join $folder $file]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $folder
}

# HAND FIGURES
test equations-1.0 {the sensor's targets give VTEST = |Vramp|/4 and C2 = 500 fF} -body {
    set solution [lakesizer::equations::solve $divider::c1 $divider::tper 1.2 $divider::base $divider::slope]
    list [format %.6f [dict get $solution ratio]] [format %.6f [dict get $solution vtest]] \
        [format %.3f [expr {[dict get $solution c2] * 1e15}]]
} -result {0.250000 0.300000 500.000}

test equations-1.1 {a 5 fF step moves the pulse by 247.5 ns} -body {
    format %.1f [expr {[lakesizer::equations::step 500e-15 500e-15 100e-6 0.25 1.0 5e-15] * 1e9}]
} -result 247.5

test equations-1.2 {a 2 fF step moves the pulse by 99.6 ns} -body {
    format %.1f [expr {[lakesizer::equations::step 500e-15 500e-15 100e-6 0.25 1.0 2e-15] * 1e9}]
} -result 99.6

test equations-1.3 {the base pulse is 50 us and the slope 50 ns/fF} -body {
    list [format %.3f [expr {[lakesizer::equations::pulse 500e-15 500e-15 100e-6 0.25 1.0] * 1e6}]] \
        [format %.3f [expr {[lakesizer::equations::sensitivity 500e-15 500e-15 100e-6 0.25 1.0] * 1e-6}]]
} -result {50.000 50.000}

test equations-1.4 {the step is the exact difference, a little below the slope times dC} -body {
    set step [lakesizer::equations::step 500e-15 500e-15 100e-6 0.25 1.0 5e-15]
    set linear [expr {[lakesizer::equations::sensitivity 500e-15 500e-15 100e-6 0.25 1.0] * 5e-15}]
    list [expr {$step < $linear}] [near $step 247.525e-9 1e-12]
} -result {1 1}

# ROUND TRIP
test equations-2.0 {solving and putting the result back gives the targets} -body {
    set solution [lakesizer::equations::solve 300e-15 80e-6 1.1 30e-6 4e7]
    set vtest [dict get $solution vtest]
    set c2 [dict get $solution c2]
    list [near [lakesizer::equations::pulse 300e-15 $c2 80e-6 $vtest 1.1] 30e-6 1e-15] \
        [near [lakesizer::equations::sensitivity 300e-15 $c2 80e-6 $vtest 1.1] 4e7 1e-3]
} -result {1 1}

test equations-2.1 {a base pulse as long as Tper fails} -body {
    lakesizer::equations::solve 500e-15 100e-6 1.0 100e-6 5e7
} -returnCodes error -match glob -result {no pulse: a base pulse of 100 us must lie between 0 and Tper*}

test equations-2.2 {a slope that leaves no room for C2 fails} -body {
    # S C1 of 50 us equals Tper less the base pulse
    lakesizer::equations::solve 500e-15 100e-6 1.0 50e-6 1e8
} -returnCodes error -match glob -result {negative C2: the sensitivity times C1 (50 us)*}

test equations-2.3 {a slope just past the limit fails} -body {
    lakesizer::equations::solve 500e-15 100e-6 1.0 50e-6 1.01e8
} -returnCodes error -match glob -result {negative C2: *}

test equations-2.4 {a slope just inside the limit still solves} -body {
    set solution [lakesizer::equations::solve 500e-15 100e-6 1.0 50e-6 0.99e8]
    expr {[dict get $solution c2] > 0 && [dict get $solution ratio] > 0}
} -result 1

test equations-2.5 {a garbled input fails naming it} -body {
    lakesizer::equations::solve 500e-15 100us 1.0 50e-6 5e7
} -returnCodes error -result {Tper is '100us', not a positive number}

# NO-PULSE CONDITION
test equations-3.0 {VTEST just below C1/(C1+C2) |Vramp| gives a short pulse} -body {
    format %.1f [expr {[lakesizer::equations::pulse 500e-15 500e-15 100e-6 0.4999 1.0] * 1e9}]
} -result 20.0

test equations-3.1 {VTEST just above C1/(C1+C2) |Vramp| fails} -body {
    lakesizer::equations::pulse 500e-15 500e-15 100e-6 0.5001 1.0
} -returnCodes error -result {no pulse: VTEST 0.5001 V is not below C1/(C1+C2) |Vramp| = 0.5 V}

test equations-3.2 {VTEST exactly at C1/(C1+C2) |Vramp| fails rather than giving zero} -body {
    lakesizer::equations::pulse 500e-15 500e-15 100e-6 0.5 1.0
} -returnCodes error -match glob -result {no pulse: *}

test equations-3.3 {a step from a base with no pulse fails} -body {
    lakesizer::equations::step 500e-15 600e-15 100e-6 0.5 1.0 5e-15
} -returnCodes error -match glob -result {no pulse: *}

test equations-3.4 {the slope is refused where there is no pulse} -body {
    lakesizer::equations::sensitivity 500e-15 500e-15 100e-6 0.6 1.0
} -returnCodes error -match glob -result {no pulse: *}

# UNIT COUNTS
test equations-4.0 {C1 of 500 fF is eight 62.5 fF units} -body {
    lakesizer::equations::counts 62.5e-15 500e-15 490e-15 50e-15
} -result {n1 8 n2 7}

test equations-4.1 {C1 that is not a whole number of units fails} -body {
    lakesizer::equations::counts 60e-15 500e-15 490e-15 50e-15
} -returnCodes error -result {C1 of 500 fF is not a whole number of 60 fF units (8.333)}

test equations-4.2 {drawn C2 of 4.4 units rounds down} -body {
    dict get [lakesizer::equations::counts 100e-15 500e-15 490e-15 50e-15] n2
} -result 4

test equations-4.3 {drawn C2 of 4.6 units rounds up} -body {
    dict get [lakesizer::equations::counts 100e-15 500e-15 510e-15 50e-15] n2
} -result 5

test equations-4.4 {a tie at 4.5 units goes to the smaller count} -body {
    dict get [lakesizer::equations::counts 100e-15 500e-15 500e-15 50e-15] n2
} -result 4

test equations-4.5 {a parasitic as large as the target fails} -body {
    lakesizer::equations::counts 62.5e-15 500e-15 490e-15 490e-15
} -returnCodes error -match glob -result {a parasitic of 490 fF leaves no drawn C2*}

test equations-4.6 {a drawn C2 under half a unit fails} -body {
    lakesizer::equations::counts 62.5e-15 500e-15 80e-15 50e-15
} -returnCodes error -result {a drawn C2 of 30 fF rounds to no 62.5 fF unit}

test equations-4.7 {the nominal parasitic of a dict sets the count} -body {
    dict get [lakesizer::equations::counts 100e-15 500e-15 490e-15 {nom 30e-15 low 80e-15 high 0}] n2
} -result 5

test equations-4.8 {a parasitic dict without a corner fails} -body {
    lakesizer::equations::parasitic_at {nom 50e-15 low 40e-15} high
} -returnCodes error -result {parasitic 'nom 50e-15 low 40e-15' is neither a number nor a dict holding high}

# PASSIVE CORNERS WITH THE PLAN'S FACTORS
proc plan_steps {unit n1 n2} {
    set table [lakesizer::equations::corner_steps $unit $n1 $n2 $::divider::plan 50e-15 \
        0.25 100e-6 {5e-15}]
    dict map {corner values} $table {
        format %.0f [expr {[lindex [dict get $values steps] 0] * 1e9}]
    }
}

test equations-5.0 {100 fF units, C2 of 400 fF drawn falls to 193 ns at cap-high} -body {
    dict get [plan_steps 100e-15 5 4] high
} -result 193

test equations-5.1 {100 fF units, C2 of 500 fF drawn rises to 321 ns at cap-low} -body {
    dict get [plan_steps 100e-15 5 5] low
} -result 321

test equations-5.2 {62.5 fF units stay at 209 and 285 ns} -body {
    set steps [plan_steps 62.5e-15 8 7]
    list [dict get $steps high] [dict get $steps low]
} -result {209 285}

test equations-5.3 {C1 and the drawn C2 scale with the corner, the parasitic does not} -body {
    set values [dict get [lakesizer::equations::corner_steps 62.5e-15 8 7 $::divider::plan 50e-15 \
        0.25 100e-6 {5e-15}] low]
    list [format %.2f [expr {[dict get $values c1] * 1e15}]] \
        [format %.2f [expr {[dict get $values c2] * 1e15}]]
} -result {430.00 426.25}

test equations-5.4 {a missing corner factor fails} -body {
    lakesizer::equations::corner_steps 62.5e-15 8 7 {nom 1.0 low 0.86} 50e-15 0.25 100e-6 {5e-15}
} -returnCodes error -result {no factor for the high passive corner}

# KIT PARAMETERS
test equations-6.0 {the fixture gives the kit's area and edge terms} -body {
    set kit [lakesizer::equations::mim_parameters $divider::fixture]
    lmap corner {nom low high} {
        dict map {name value} [dict get $kit $corner] {format %.4g $value}
    }
} -result {{ca 2e-15 dw 0.15} {ca 1.78e-15 dw 0.055} {ca 2.23e-15 dw 0.245}}

test equations-6.1 {a 50 fF unit drops to 42.8 fF at cap-low} -body {
    set kit [lakesizer::equations::mim_parameters $divider::fixture]
    set side [lakesizer::equations::mim_side [dict get $kit nom] 50e-15]
    list [format %.3f $side] \
        [format %.1f [expr {[lakesizer::equations::mim_capacitance [dict get $kit low] $side] * 1e15}]]
} -result {4.850 42.8}

test equations-6.2 {factors of 62.5 and 100 fF units} -body {
    set kit [lakesizer::equations::mim_parameters $divider::fixture]
    lmap unit {62.5e-15 100e-15} {
        dict map {corner factor} [lakesizer::equations::mim_factors $kit $unit] {format %.3f $factor}
    }
} -result {{nom 1.000 low 0.860 high 1.153} {nom 1.000 low 0.866 high 1.145}}

test equations-6.3 {the kit itself matches the fixture} -constraints kit -body {
    expr {[lakesizer::equations::mim_parameters] eq
        [lakesizer::equations::mim_parameters $divider::fixture]}
} -result 1

test equations-6.4 {a garbled parameter fails naming it} -body {
    lakesizer::equations::mim_parameters [garbled_kit parameters_cap_low.spice \
        {corner_factor*-2.2000000000000002e-16} {corner_factor*-2.2x-16}]
} -returnCodes error -match glob \
    -result {kit MIM parameters */parameters_cap_low.spice: parameter sw_cap_mim_ca is missing or not of the form*}

test equations-6.5 {a missing parameter fails naming it} -body {
    lakesizer::equations::mim_parameters [garbled_kit parameters_cap_high.spice \
        {.param sw_cap_mim_dw} {.param sw_cap_mim_dx}]
} -returnCodes error -match glob \
    -result {kit MIM parameters */parameters_cap_high.spice: parameter sw_cap_mim_dw is missing*}

test equations-6.6 {a parameter set twice fails} -body {
    set line {.param sw_cap_mim_ca = {2e-15+corner_factor*0.0}}
    lakesizer::equations::mim_parameters [garbled_kit parameters_cap_nom.spice \
        $line "$line\n$line"]
} -returnCodes error -match glob -result {*parameter sw_cap_mim_ca is set 2 times}

test equations-6.7 {a missing corner file fails} -body {
    set folder [garbled_kit parameters_cap_nom.spice {} {}]
    file delete [file join $folder parameters_cap_high.spice]
    lakesizer::equations::mim_parameters $folder
} -returnCodes error -match glob -result {kit MIM parameters */parameters_cap_high.spice is missing}

test equations-6.8 {a model that no longer scales as (w + dw) (l + dw) fails} -body {
    lakesizer::equations::mim_parameters [garbled_kit models_capacitors.spice \
        {wc = {w+sw_cap_mim_dw*1e6}} {wc = {w}}]
} -returnCodes error -match glob -result {*sky130_fd_pr__cap_mim_m3_1 no longer draws C = ca (w + dw) (l + dw)*}

test equations-6.9 {a unit smaller than the edge term fails} -body {
    lakesizer::equations::mim_side {ca 2e-15 dw 0.15} 0.01e-15
} -returnCodes error -result {a unit of 0.01 fF is smaller than the MIM edge term}

# UNIT TABLE
test equations-7.0 {kit factors move the 62.5 fF cap-high step to 206.7 ns} -body {
    set kit [lakesizer::equations::mim_parameters $divider::fixture]
    set rows [lakesizer::equations::unit_choices $kit {62.5e-15} 500e-15 490e-15 50e-15 \
        0.25 100e-6 {5e-15 2e-15}]
    set lines [lakesizer::equations::table $rows {5e-15 2e-15}]
    list [lindex $lines 0] [lindex $lines 3]
} -result {{unit_ff side_um n1 n2 c2_drawn_ff corner factor c1_ff c2_eff_ff step_5ff_ns step_2ff_ns} {62.5 5.440 8 7 437.5 cap_high 1.1532 576.6 554.5 206.7 83.1}}

test equations-7.1 {the table file says it is generated} -body {
    set kit [lakesizer::equations::mim_parameters $divider::fixture]
    set rows [lakesizer::equations::unit_choices $kit {100e-15} 500e-15 490e-15 50e-15 \
        0.25 100e-6 {5e-15}]
    set path [lakesizer::equations::write_table spec.tcl {{vtest_ratio = 0.25}} $rows {5e-15} \
        [file join [scratch_folder equations] equations.tsv]]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [llength $lines] [string match "# generated by lakesizer equations from spec.tcl*" [lindex $lines 0]]
} -result {6 1}

# STEP WINDOW
proc limits_file {text} {
    lakesizer::files::write_text [file join [scratch_folder limits] limits.toml] $text
}

test equations-8.0 {the window of pulse_step_5ff comes from the project's limits} -body {
    lmap limit [lakesizer::equations::step_window [file join $project signoff capsensor.limits.toml]] {
        format %.0f [expr {$limit * 1e9}]
    }
} -result {200 300}

test equations-8.1 {a limits file without the row fails naming it} -body {
    lakesizer::equations::step_window [limits_file "\[\[spec\]\]\nname = \"pulse_step_2ff\"\nmin = 80\nmax = 120\nunit = \"ns\"\n"]
} -returnCodes error -match glob -result {limits file */limits.toml has no spec row pulse_step_5ff}

test equations-8.2 {a max that is not a number fails} -body {
    lakesizer::equations::step_window [limits_file "\[\[spec\]\]\nname = \"pulse_step_5ff\"\nmin = 200\nmax = \"3e2x\"\nunit = \"ns\"\n"]
} -returnCodes error -match glob -result {limits file */limits.toml: spec row pulse_step_5ff has no number max}

test equations-8.3 {a window in another unit fails} -body {
    lakesizer::equations::step_window [limits_file "\[\[spec\]\]\nname = \"pulse_step_5ff\"\nmin = 0.2\nmax = 0.3\nunit = \"us\"\n"]
} -returnCodes error -match glob -result {limits file */limits.toml: spec row pulse_step_5ff is not given in ns}

test equations-8.4 {keys of a corner table after the row are not taken as the row's} -body {
    set path [limits_file "\[\[spec\]\]\nname = \"pulse_step_5ff\"\nmin = 200 # ns\nmax = 300\nunit = \"ns\"\n\n\[\[corner\]\]\nmax = 1\n"]
    lmap limit [lakesizer::equations::step_window $path] {format %.0f [expr {$limit * 1e9}]}
} -result {200 300}

# CROSSINGS AND TRIM
namespace eval ::crossing {
    variable kit [lakesizer::equations::mim_parameters $::divider::fixture]
    variable window {200e-9 300e-9}
    variable wiring 20e-15
}

# Charge rows of every corner from a dict of corner -> comparator charge in fF
proc charge_rows {values} {
    dict map {corner row} $lakesizer::sense::corners {
        dict set row comparator_ff [dict get $values $corner]
    }
}

proc crossing_steps {charges side} {
    set table [lakesizer::equations::crossing_steps $::crossing::kit $charges $::crossing::wiring \
        0.25 100e-6 {5e-15} $side]
    dict map {corner values} $table {format %.1f [expr {[lindex [dict get $values steps] 0] * 1e9}]}
}

proc centre {charges} {
    lakesizer::equations::centre_trim $::crossing::kit $charges $::crossing::wiring 0.25 100e-6 \
        $::crossing::window
}

proc nanoseconds {values} {
    dict map {corner value} $values {format %.2f [expr {$value * 1e9}]}
}

set review {tt_1v0 30 tt_1v2 30 ss_1v0 29 ss_1v2 31 ff_1v0 33 ff_1v2 32 ff_1v0_85c 41.9 ss_1v2_m40c 14.9}

test equations-9.0 {the crossings at their own charges give 201.1 and 292.8 ns without a trim} -body {
    set steps [crossing_steps [charge_rows $review] ""]
    list [dict get $steps ss_1v2_m40c] [dict get $steps ff_1v0_85c] [dict get $steps tt_1v0]
} -result {201.1 292.8 241.3}

test equations-9.1 {C2 holds the unit factor, the wiring and the corner's own charge} -body {
    set values [dict get [lakesizer::equations::crossing_steps $crossing::kit [charge_rows $review] \
        20e-15 0.25 100e-6 {5e-15} ""] ff_1v0_85c]
    list [format %.4f [dict get $values factor]] [format %.2f [expr {[dict get $values c2] * 1e15}]]
} -result {0.8600 438.15}

test equations-9.2 {the trim scales with a factor of its own size} -body {
    set table [lakesizer::equations::crossing_steps $crossing::kit [charge_rows $review] \
        20e-15 0.25 100e-6 {5e-15} 1.0]
    set nominal [expr {[dict get $table tt_1v0 trim] * 1e15}]
    list [format %.3f $nominal] \
        [format %.3f [expr {[dict get $table ss_1v2_m40c trim] * 1e15 / $nominal}]] \
        [format %.3f [expr {[dict get $table ff_1v0_85c trim] * 1e15 / $nominal}]]
} -result {2.645 1.307 0.749}

test equations-9.3 {the review's charges centre with 6.17 fF and 3.91 ns at both crossings} -body {
    set centred [centre [charge_rows $review]]
    set margins [nanoseconds [dict get $centred margins]]
    list [format %.2f [expr {[dict get $centred trim] * 1e15}]] \
        [dict get $margins ss_1v2_m40c] [dict get $margins ff_1v0_85c]
} -result {6.17 3.91 3.91}

test equations-9.4 {charges just inside the condition leave 0.04 ns at both crossings} -body {
    set centred [centre [lakesizer::sense::load_table [case_path charges_inside.tsv]]]
    set margins [nanoseconds [dict get $centred margins]]
    list [format %.2f [expr {[dict get $centred trim] * 1e15}]] [format %.3f [dict get $centred side]] \
        [dict get $margins ss_1v2_m40c] [dict get $margins ff_1v0_85c]
} -result {1.57 0.737 0.04 0.04}

test equations-9.5 {charges just past the condition fail with the best trim and its margins} -body {
    centre [lakesizer::sense::load_table [case_path charges_past.tsv]]
} -returnCodes error -result {no trim keeps the 5 fF step inside 200 to 300 ns at both crossings: the best trim, 1.37 fF, leaves a margin of -0.05 ns at ss_1v2_m40c and -0.05 ns at ff_1v0_85c}

test equations-9.6 {the same charges in both row orders give the same trim} -body {
    set forward [centre [lakesizer::sense::load_table [case_path charges_inside.tsv]]]
    set reversed [centre [lakesizer::sense::load_table [case_path charges_reordered.tsv]]]
    list [expr {[dict get $forward side] == [dict get $reversed side]}] \
        [expr {[dict get $forward trim] == [dict get $reversed trim]}]
} -result {1 1}

test equations-9.7 {no trim is drawn when the cold crossing has the larger margin without one} -body {
    set charges [charge_rows [dict merge $review {ss_1v2_m40c 40}]]
    set centred [centre $charges]
    set margins [nanoseconds [dict get $centred margins]]
    list [dict get $centred side] [dict get $centred trim] \
        [expr {[dict get $margins ss_1v2_m40c] > [dict get $margins ff_1v0_85c]}]
} -result {{} 0.0 1}

test equations-9.8 {a hot charge that needs a negative trim fails at trim 0} -body {
    centre [charge_rows [dict merge $review {ss_1v2_m40c 40 ff_1v0_85c 53}]]
} -returnCodes error -match glob -result {no trim keeps the 5 fF step inside 200 to 300 ns at both crossings: the best trim, 0.00 fF, leaves a margin of * ns at ss_1v2_m40c and -0.* ns at ff_1v0_85c}

test equations-9.9 {charges without a crossing fail} -body {
    centre [dict remove [charge_rows $review] ss_1v2_m40c]
} -returnCodes error -result {the charges hold no row of the crossing ss_1v2_m40c}

test equations-9.10 {a C1 that is not the pair's eight units fails} -body {
    lakesizer::equations::check_pair 437.5e-15
} -returnCodes error -result {C1 of 437.5 fF is not the 8 units of 62.5 fF of the capacitor pair}

# COMMAND LINE
proc run_equations {folder args} {
    set log [file join $folder output.txt]
    set status 0
    try {
        exec [info nameofexecutable] [file join $::project bin lakesizer] equations \
            -spec [file join $::project designs capsensor spec.tcl] -out [file join $folder equations.tsv] \
            {*}$args >& $log
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set lines [split [string trim [lakesizer::files::read_text $log "lakesizer output"]] \n]
    list $status [lindex $lines end] [lsort [glob -nocomplain -tails -directory $folder *.tsv]]
}

proc comment_values {path} {
    set values [dict create]
    foreach line [split [lakesizer::files::read_text $path table] \n] {
        if {[regexp {^# (\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

test equations-10.0 {charges just inside pass and write the trim beside the unit table} -constraints kit -body {
    set folder [scratch_folder equations_inside]
    set result [run_equations $folder -charges [case_path charges_inside.tsv]]
    set values [comment_values [file join $folder trim.tsv]]
    list [lindex $result 0] [lindex $result 2] [dict get $values trim_ff] \
        [dict get $values margin_ss_1v2_m40c_ns] [dict get $values margin_ff_1v0_85c_ns]
} -result {0 {equations.tsv trim.tsv} 1.573 0.03902 0.03901}

test equations-10.1 {charges just past fail with a non-zero exit and write nothing} -constraints kit -body {
    set folder [scratch_folder equations_past]
    run_equations $folder -charges [case_path charges_past.tsv]
} -result {1 {lakesizer: no trim keeps the 5 fF step inside 200 to 300 ns at both crossings: the best trim, 1.37 fF, leaves a margin of -0.05 ns at ss_1v2_m40c and -0.05 ns at ff_1v0_85c} {}}

test equations-10.2 {a missing charge table fails naming it} -constraints kit -body {
    set folder [scratch_folder equations_missing]
    run_equations $folder -charges [case_path charges_none.tsv]
} -match glob -result {1 {lakesizer: SENSE charge table */charges_none.tsv is missing} {}}

test equations-10.3 {a garbled charge table fails naming the file and line} -constraints kit -body {
    set folder [scratch_folder equations_garbled]
    run_equations $folder -charges [case_path charges_garbled.tsv]
} -match glob -result {1 {lakesizer: SENSE charge table */charges_garbled.tsv line 5: comparator_ff '29,00' is not a number} {}}

test equations-10.4 {a wiring that is not a capacitance fails} -constraints kit -body {
    set folder [scratch_folder equations_wiring]
    run_equations $folder -charges [case_path charges_inside.tsv] -wiring -5e-15
} -result {1 {lakesizer: wiring '-5e-15' is not a capacitance of 0 F or more} {}}

test equations-10.5 {without charges only the unit table is written} -constraints kit -body {
    set folder [scratch_folder equations_plain]
    lindex [run_equations $folder] 2
} -result equations.tsv

cleanupTests
