source [file join [file dirname [file normalize [info script]]] common.tcl]

testConstraint kit [expr {![catch {lakesizer::kit::library}]}]

set sizes {
    comparator {
        ports {VDD VSS INP INN IBIAS OUT}
        devices {
            MPT {model pfet_01v8_lvt w 4 l 2 units 2 d TAIL g BP s VDD b VDD role tail}
            MP1 {model pfet_01v8_lvt w 8 l 2 units 1 d MIR g INP s TAIL b TAIL role pair}
            MP2 {model pfet_01v8_lvt w 8 l 2 units 1 d X g INN s TAIL b TAIL role pair}
            MN1 {model nfet_01v8_lvt w 4 l 1 units 1 d MIR g NB s VSS b VSS role sink}
            MN2 {model nfet_01v8_lvt w 4 l 1 units 1 d X g NB s VSS b VSS role sink}
            ML1 {model nfet_01v8_lvt w 4 l 4 units 1 d FOLD g FOLD s VDD b VDD role load}
            ML2 {model nfet_01v8_lvt w 4 l 4 units 1 d OUT g FOLD s VDD b VDD role load}
            MNB {model nfet_01v8_lvt w 1 l 4 units 1 d IBIAS g IBIAS s VSS b VSS role bias}
            MN3 {model nfet_01v8_lvt w 1 l 2 units 1 d OUT g X s VSS b VSS role stage2}
        }
    }
}

set spec {
    cells {
        comparator {
            ibias 1
            roles {
                pair {device pfet_01v8_lvt l 2 gm_id 10 ratio 0.5 units {MP1 1 MP2 1}}
                sink {device nfet_01v8_lvt l 1 gm_id 5 ratio 1 units {MN1 1 MN2 1}}
                load {device nfet_01v8_lvt l 4 gm_id 4 ratio 0.5 units {ML1 1 ML2 1}}
            }
        }
    }
}

proc full {trips nominal draws} {
    dict create trips $trips nominal $nominal draws $draws
}

# PREDICTION
test split-1.0 {prediction matches the hand calculation} -body {
    # gm of one device at balance: pair 10 * 0.5 = 5, sink 5 * 1 = 5, load 4 * 0.5 = 2 uS
    # sigma_pair = 12 / sqrt(8 * 2 * 1) = 3 mV
    # sigma_sink = 2 / sqrt(4 * 1 * 1) * 5 / 5 = 1 mV
    # sigma_load = 6 / sqrt(4 * 4 * 1) * 2 / 5 = 0.6 mV
    # share = 9 / (9 + 1 + 0.36) = 0.868726
    set predicted [lakesizer::split::predict $spec $sizes comparator \
        [lakesizer::split::load_pelgrom [case_path pelgrom_split.tsv]]]
    lmap key {sigma_pair_mv sigma_sink_mv sigma_load_mv sigma_all_mv share} {
        format %.6f [dict get $predicted $key]
    }
} -result {3.000000 1.000000 0.600000 3.218695 0.868726}

test split-1.7 {a larger sink error lowers the share, whichever role carries it} -body {
    set pelgrom [lakesizer::split::load_pelgrom [case_path pelgrom_split.tsv]]
    set wider $spec
    dict set wider cells comparator roles sink gm_id 10
    set first [lakesizer::split::predict $wider $sizes comparator $pelgrom]
    set swapped $spec
    dict set swapped cells comparator roles load gm_id 8
    set second [lakesizer::split::predict $swapped $sizes comparator $pelgrom]
    # sink at 2 mV and load at 0.6 mV, then sink at 1 mV and load at 1.2 mV
    list [format %.6f [dict get $first share]] [format %.6f [dict get $second share]]
} -result {0.673653 0.786713}

test split-1.1 {missing Pelgrom length fails naming device, length and what is there} -body {
    lakesizer::split::predict $spec $sizes comparator \
        [lakesizer::split::load_pelgrom [case_path pelgrom_no_length.tsv]] "Pelgrom table no_length"
} -returnCodes error -result {Pelgrom table no_length has no pfet_01v8_lvt row at L = 2 um (it has L = 0.5 um)}

test split-1.2 {garbled Pelgrom value fails naming line and column} -body {
    lakesizer::split::load_pelgrom [case_path pelgrom_garbled.tsv]
} -returnCodes error -match glob -result {Pelgrom table */pelgrom_garbled.tsv line 5: a_dvt '1x2' is not a positive number}

test split-1.3 {missing Pelgrom file fails naming it} -body {
    lakesizer::split::load_pelgrom [case_path no_such_pelgrom.tsv]
} -returnCodes error -match glob -result {Pelgrom table */no_such_pelgrom.tsv is missing}

test split-1.4 {Pelgrom table without a_dvt column fails} -body {
    set folder [scratch_folder split_pelgrom]
    set path [file join $folder no_column.tsv]
    set channel [open $path w]
    puts $channel "device\tl\ta_vt\npfet_01v8_lvt\t2\t8.5"
    close $channel
    lakesizer::split::load_pelgrom $path
} -returnCodes error -match glob -result {Pelgrom table */no_column.tsv has no column a_dvt}

test split-1.5 {role without gm_id in the spec fails} -body {
    lakesizer::split::predict [dict remove $spec cells] $sizes comparator \
        [lakesizer::split::load_pelgrom [case_path pelgrom_split.tsv]]
} -returnCodes error -result {spec has no gm_id for role pair of comparator}

test split-1.6 {pair devices of unequal width fail} -body {
    set uneven $sizes
    dict set uneven comparator devices MP2 w 6
    lakesizer::split::predict $spec $uneven comparator \
        [lakesizer::split::load_pelgrom [case_path pelgrom_split.tsv]]
} -returnCodes error -result {devices of role pair in comparator differ in w (MP1 has 8, MP2 has 6)}

# NETLIST VARIANTS
test split-2.0 {pair-only variant switches off every mismatch but the pair's} -body {
    set text [lakesizer::split::variant $sizes comparator comparator_pair {MP1 MP2} sizes]
    list [regexp -line {^\.subckt comparator_pair VDD VSS INP INN IBIAS OUT$} $text] \
        [regexp -line {^XMPT .* mult=1e6 m=2$} $text] \
        [regexp -line {^XMP1 .* mult=1 m=1$} $text] \
        [regexp -line {^XMN2 .* mult=1e6 m=1$} $text] \
        [regexp -line {^\.ends comparator_pair$} $text]
} -result {1 1 1 1 1}

test split-2.1 {cell without a pair fails} -body {
    lakesizer::split::role_devices {comparator {devices {MN1 {role mirror}}}} comparator pair
} -returnCodes error -result {sizes of comparator have no device of role pair}

# STATISTICS
test split-3.0 {paired draws give the share as a ratio of sums of squares} -body {
    set result [lakesizer::split::statistics [full {0.003 -0.001 0.002 0.000} 0.001 {0.1 0.2}] \
        [full {0.002 -0.001 0.001 0.001} 0.001 {0.1 0.2}]]
    lmap key {paired pair_share sigma_all_mv sigma_pair_mv nominal_mv} {
        format %.4f [dict get $result $key]
    }
} -result {1.0000 0.5000 1.5811 1.1180 1.0000}

test split-3.1 {unpaired draws give the share as a ratio of variances} -body {
    set result [lakesizer::split::statistics [full {0.003 -0.001 0.002 0.000} 0.001 {0.1 0.2}] \
        [full {0.002 -0.001 0.001 0.001} 0.001 {0.1 0.3}]]
    lmap key {paired pair_share} {format %.4f [dict get $result $key]}
} -result {0.0000 0.4750}

test split-3.2 {no draws read back counts as unpaired} -body {
    list [lakesizer::split::paired {} {}] [lakesizer::split::paired {0.1} {0.1 0.2}] \
        [lakesizer::split::paired {0.1 -0.2} {0.1 -0.2}]
} -result {0 0 1}

test split-3.3 {samples that never leave the nominal trip point fail} -body {
    lakesizer::split::statistics [full {0.001 0.001} 0.001 {}] [full {0.001 0.001} 0.001 {}]
} -returnCodes error -result {offset split: every sample trips at the nominal trip point, so there is no spread to split}

test split-3.4 {decks of unequal sample counts fail} -body {
    lakesizer::split::statistics [full {0.001 0.002} 0 {}] [full {0.001} 0 {}]
} -returnCodes error -result {offset split needs the same number of 2 or more samples in both decks, got 2 and 1}

# LIMIT
test split-4.0 {share just above and just below 85 %} -body {
    list [lakesizer::split::passes 0.8501] [lakesizer::split::passes 0.8499] [lakesizer::split::passes 0.85]
} -result {1 0 1}

test split-4.1 {only corners below the limit are listed} -body {
    lakesizer::split::failures {
        {corner tt vdd 1.0 pair_share 0.8501}
        {corner ss vdd 1.2 pair_share 0.8499}
    }
} -result {{ss 1.2 V (0.850)}}

# LOG
set log {
trip0 = 1.5e-03
draw0_0 = 2.0e-03
trip1 = -4.0e-03
draw1_0 = -1.0e-03
nominal = 1.0e-04
}

test split-5.0 {log gives trips, nominal and draws in copy order} -body {
    lakesizer::split::parse $log 2 1 "split log"
} -result {trips {1.5e-03 -4.0e-03} nominal 1.0e-04 draws {2.0e-03 -1.0e-03}}

test split-5.1 {log without a copy fails naming it} -body {
    lakesizer::split::parse $log 3 1 "split log"
} -returnCodes error -result {split log has no value trip2}

test split-5.2 {copy that never trips fails} -body {
    lakesizer::split::parse [string map {-4.0e-03 -5.0e-01} $log] 2 1 "split log"
} -returnCodes error -result {split log: trip1 is -500.0 mV, so the comparator did not trip within 150 mV}

test split-5.3 {deck that ngspice rejects fails naming the deck} -constraints ngspice -body {
    set folder [scratch_folder split_bad]
    lakesizer::split::run $folder {broken "broken deck\nx1 a b no_such_cell\n.end\n"}
} -returnCodes error -match glob -result {ngspice * on */split_bad/broken/broken.sp: *}

test split-5.4 {unknown option fails} -body {
    lakesizer::split::settings {copies 10}
} -returnCodes error -result {unknown split option copies, expected one of samples, seed}

# MEASUREMENT METHOD
test split-6.0 {stand-in comparators read back their planted offsets} -constraints {ngspice kit} -body {
    set folder [scratch_folder split_standin]
    set deck [lakesizer::split::deck tt_mm 1.0 1 standin_comparator \
        {vos=1.5m vos=-4m vos=20m} "standin_comparator vos=-0.5m" {} \
        [list [case_path standin_comparator.spice]]]
    set logs [lakesizer::split::run $folder [dict create standin $deck]]
    set parsed [lakesizer::split::parse [dict get $logs standin] 3 0 "stand-in log"]
    lmap trip [list {*}[dict get $parsed trips] [dict get $parsed nominal]] {
        format %.4f [expr {1000 * $trip}]
    }
} -result {1.5000 -4.0000 20.0000 -0.5000}

cleanupTests
