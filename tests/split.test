source [file join [file dirname [file normalize [info script]]] common.tcl]

testConstraint kit [expr {![catch {lakesizer::kit::library}]}]

set sizes {
    comparator {
        ports {VDD VSS INP INN IBIAS OUT}
        devices {
            MNB {model nfet_01v8_lvt w 4 l 1 units 1 d IBIAS g IBIAS s VSS b VSS role bias_n}
            MNT {model nfet_01v8_lvt w 4 l 1 units 2 d TAIL g IBIAS s VSS b VSS role tail}
            MN1 {model nfet_03v3_nvt w 10 l 0.9 units 1 d A g INP s TAIL b VSS role pair}
            MN2 {model nfet_03v3_nvt w 10 l 0.9 units 1 d X g INN s TAIL b VSS role pair}
            MP1 {model pfet_01v8_lvt w 4 l 4 units 1 d A g A s VDD b VDD role load}
            MP2 {model pfet_01v8_lvt w 4 l 4 units 1 d X g A s VDD b VDD role load}
            MP3 {model pfet_01v8_lvt w 2 l 1 units 1 d OUT g X s VDD b VDD role stage2_p}
            MN3 {model nfet_01v8_lvt w 1 l 1 units 1 d OUT g IBIAS s VSS b VSS role stage2_n}
        }
    }
}

set spec {
    cells {
        comparator {
            ibias 1
            roles {
                bias_n   {device nfet_01v8_lvt l 1 gm_id 5 ratio 1 units {MNB 1}}
                tail     {device nfet_01v8_lvt l 1 gm_id 5 ratio 0.5 units {MNT 2}}
                pair     {device nfet_03v3_nvt l 0.9 gm_id 10 ratio 0.5 units {MN1 1 MN2 1}}
                load     {device pfet_01v8_lvt l 4 gm_id 4 ratio 0.5 units {MP1 1 MP2 1}}
                stage2_p {device pfet_01v8_lvt l 1 gm_id 10 ratio 1 units {MP3 1}}
                stage2_n {device nfet_01v8_lvt l 1 gm_id 10 ratio 1 units {MN3 1}}
            }
        }
    }
}

proc full {trips nominal draws} {
    dict create trips $trips nominal $nominal draws $draws
}

proc native_pelgrom {} {
    lakesizer::split::load_pelgrom [case_path pelgrom_native.tsv]
}

# PREDICTION
test split-1.0 {prediction matches the hand calculation} -body {
    # gm of one device at balance: pair 10 * 0.5 = 5 uS, load 4 * 0.5 = 2 uS
    # sigma_pair = 9 / sqrt(10 * 0.9 * 1) = 3 mV
    # sigma_load = 6 / sqrt(4 * 4 * 1) * 2 / 5 = 0.6 mV
    # share = 9 / (9 + 0.36) = 0.961538
    set predicted [lakesizer::split::predict $spec $sizes comparator [native_pelgrom]]
    list [lsort [dict keys $predicted]] [lmap key {sigma_pair_mv sigma_load_mv sigma_all_mv share} {
        format %.6f [dict get $predicted $key]
    }]
} -result {{share sigma_all_mv sigma_load_mv sigma_pair_mv} {3.000000 0.600000 3.059412 0.961538}}

test split-1.7 {a stronger load gm and a larger load coefficient lower the share alike} -body {
    set stronger $spec
    dict set stronger cells comparator roles load gm_id 8
    set first [lakesizer::split::predict $stronger $sizes comparator [native_pelgrom]]
    set wider [dict create nfet_03v3_nvt {0.9 9} pfet_01v8_lvt {4 12}]
    set second [lakesizer::split::predict $spec $sizes comparator $wider]
    # load at 1.2 mV either way: share = 9 / (9 + 1.44) = 0.862069
    list [format %.6f [dict get $first share]] [format %.6f [dict get $second share]]
} -result {0.862069 0.862069}

test split-1.1 {missing Pelgrom length fails naming device, length and what is there} -body {
    lakesizer::split::predict $spec $sizes comparator \
        [lakesizer::split::load_pelgrom [case_path pelgrom_native_no_length.tsv]] "Pelgrom table no_length"
} -returnCodes error -result {Pelgrom table no_length has no nfet_03v3_nvt row at L = 0.9 um (it has L = 0.5 um)}

test split-1.14 {Pelgrom table without the pair's device fails naming it} -body {
    lakesizer::split::predict $spec $sizes comparator \
        [lakesizer::split::load_pelgrom [case_path pelgrom_no_length.tsv]] "Pelgrom table no_length"
} -returnCodes error -result {Pelgrom table no_length has no rows of nfet_03v3_nvt}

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
    set missing $spec
    dict unset missing cells comparator roles pair gm_id
    lakesizer::split::predict $missing $sizes comparator [native_pelgrom]
} -returnCodes error -result {spec has no gm_id for role pair of comparator}

test split-1.8 {spec without the cell's roles fails} -body {
    lakesizer::split::predict [dict remove $spec cells] $sizes comparator [native_pelgrom]
} -returnCodes error -result {spec has no roles of comparator}

test split-1.6 {pair devices of unequal width fail} -body {
    set uneven $sizes
    dict set uneven comparator devices MN2 w 6
    lakesizer::split::predict $spec $uneven comparator [native_pelgrom]
} -returnCodes error -result {devices of role pair in comparator differ in w (MN1 has 10, MN2 has 6)}

test split-1.9 {the Pelgrom length of the load is looked up too} -body {
    lakesizer::split::predict $spec $sizes comparator [dict create nfet_03v3_nvt {0.9 9} pfet_01v8_lvt {2 6}] \
        "Pelgrom table short"
} -returnCodes error -result {Pelgrom table short has no pfet_01v8_lvt row at L = 4 um (it has L = 2 um)}

test split-1.10 {a matched role that is not referred to the input fails} -body {
    set folded $spec
    dict set folded cells comparator roles sink {device nfet_01v8_lvt l 1 gm_id 5 ratio 1 units {MN5 1 MN6 1}}
    lakesizer::split::predict $folded $sizes comparator [native_pelgrom]
} -returnCodes error -result {role sink of comparator has matched devices, but the offset prediction refers only pair and load to the input}

test split-1.11 {currents at balance of the capsensor spec are half the tail each} -body {
    set entry [dict get [lakesizer::spec::load [file join $::project designs capsensor spec.tcl]] \
        cells capsensor_comparator]
    lmap role {tail pair load} {format %.4f [lakesizer::split::balance_current $entry $role]}
} -result {3.0000 1.5000 1.5000}

test split-1.12 {pair and load just inside and just past 1 % of half the tail} -body {
    lmap {role ratio} {load 0.50495 load 0.50505 load 0.49505 load 0.49495 pair 0.50505 pair 0.49495} {
        set entry [dict get $spec cells comparator]
        dict set entry roles $role ratio $ratio
        if {[catch {lakesizer::split::check_balance $entry comparator} message]} {
            set message
        } else {
            set message ok
        }
    }
} -result {ok {role load of comparator carries 0.50505 uA a device at balance, not half of the 1 uA tail} ok {role load of comparator carries 0.49495 uA a device at balance, not half of the 1 uA tail} {role pair of comparator carries 0.50505 uA a device at balance, not half of the 1 uA tail} {role pair of comparator carries 0.49495 uA a device at balance, not half of the 1 uA tail}}

test split-1.13 {spec without a tail fails naming it} -body {
    set entry [dict get $spec cells comparator]
    dict unset entry roles tail
    lakesizer::split::check_balance $entry comparator
} -returnCodes error -result {spec has no units for role tail}

# NETLIST VARIANTS
test split-2.0 {pair-only variant switches off every mismatch but the pair's} -body {
    set text [lakesizer::split::variant $sizes comparator comparator_pair {MN1 MN2} sizes]
    list [regexp -line {^\.subckt comparator_pair VDD VSS INP INN IBIAS OUT$} $text] \
        [regexp -line {^XMNT .* mult=1e6 m=2$} $text] \
        [regexp -line {^XMN1 .* mult=1 m=1$} $text] \
        [regexp -line {^XMP2 .* mult=1e6 m=1$} $text] \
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
    lakesizer::ngspice::batch $folder {broken "broken deck\nx1 a b no_such_cell\n.end\n"}
} -returnCodes error -match glob -result {ngspice * on */split_bad/broken/broken.sp: *}

test split-5.4 {unknown option fails} -body {
    lakesizer::split::settings {copies 10}
} -returnCodes error -result {unknown split option copies, expected one of samples, seed, seed2, jobs}

test split-5.5 {second seed defaults to 2 and must differ from the first} -body {
    list [lakesizer::split::settings {}] \
        [catch {lakesizer::split::settings {seed 3 seed2 3}} one] $one \
        [catch {lakesizer::split::settings {seed2 0}} two] $two \
        [lakesizer::split::settings {seed 2 seed2 1 jobs 3}]
} -result [list [list samples 40 seed 1 seed2 2 jobs [lakesizer::files::cores]] 1 \
    {split seed2 is 3, the same as seed, so it would repeat the first run} 1 \
    {split option seed2 is 0, not a whole number of 1 or more} {samples 40 seed 2 seed2 1 jobs 3}]

test split-5.6 {samples and jobs are counts under their ceilings} -body {
    lmap given {{samples many} {samples 1e12} {samples 1001} {jobs 0} {jobs 257} {jobs 2.5}} {
        catch {lakesizer::split::settings $given} message
        set message
    }
} -result {{split option samples is 'many', not a whole number} {split option samples is '1e12', not a whole number}\
    {split option samples is 1001, outside 1 to 1000} {split option jobs is 0, outside 1 to 256}\
    {split option jobs is 257, outside 1 to 256} {split option jobs is '2.5', not a whole number}}

# TABLE
set rows {
    {corner tt vdd 1.0 seed 1 samples 40 sigma_all_mv 2.1 sigma_pair_mv 2.0 pair_share 0.8501
        nominal_mv 1.2 paired 1 seed2 2 sigma_all_mv_seed2 2.4 sigma_pair_mv_seed2 2.0
        share_seed2 0.70 paired_seed2 1}
    {corner ss vdd 1.2 seed 1 samples 40 sigma_all_mv 2.2 sigma_pair_mv 1.9 pair_share 0.8499
        nominal_mv 0.9 paired 1 seed2 2 sigma_all_mv_seed2 2.0 sigma_pair_mv_seed2 1.95
        share_seed2 0.95 paired_seed2 0}
}

test split-7.0 {seed2 columns follow the gating columns and never decide pass} -body {
    set folder [scratch_folder split_table]
    set path [lakesizer::split::write_table $rows 0.9377 $folder/offset_split.tsv]
    set lines [lsearch -all -inline -not [split [string trim [lakesizer::files::read_text $path table]] \n] #*]
    list {*}$lines [lakesizer::split::failures $rows]
} -result [list [join {corner vdd samples seed sigma_all_mv sigma_pair_mv pair_share predicted_share nominal_mv paired pass seed2 sigma_all_mv_seed2 sigma_pair_mv_seed2 share_seed2 paired_seed2} \t] \
    [join {tt 1.0 40 1 2.100 2.000 0.8501 0.9377 1.200 yes yes 2 2.400 2.000 0.7000 yes} \t] \
    [join {ss 1.2 40 1 2.200 1.900 0.8499 0.9377 0.900 yes no 2 2.000 1.950 0.9500 no} \t] \
    {{ss 1.2 V (0.850)}}]

test split-7.1 {the header says the seed2 columns do not gate} -body {
    set folder [scratch_folder split_table_header]
    set path [lakesizer::split::write_table $rows 0.9377 $folder/offset_split.tsv]
    lsearch -all -inline [split [lakesizer::files::read_text $path table] \n] {*seed2*never gate*}
} -result {{# the columns ending in _seed2 repeat the measurement with seed seed2, for information, and never gate}}

test split-7.2 {compare reads the table with the seed2 columns as before} -body {
    set folder [scratch_folder split_table_compare]
    set path [lakesizer::split::write_table $rows 0.9377 $folder/offset_split.tsv]
    set found [lakesizer::compare::split_measurements $path]
    list [lmap {key value} [dict get $found measured] {
        list $key [string match "*value [dict get {tt_1v0 0.8501 ss_1v2 0.8499} [lindex $key 0]] *" $value]
    }] \
        [string match "make split, * (40 samples, seed 1)" [lindex [dict get $found run] 1]]
} -result {{{{tt_1v0 pair_share capsensor_comparator} 1} {{ss_1v2 pair_share capsensor_comparator} 1}} 1}

test split-7.3 {a row without its seed2 figures fails and writes nothing} -body {
    set folder [scratch_folder split_table_short]
    set short [list [dict remove [lindex $rows 0] share_seed2]]
    list [catch {lakesizer::split::write_table $short 0.9 $folder/offset_split.tsv}] \
        [glob -nocomplain -tails -directory $folder *]
} -result {1 {}}

# MEASUREMENT METHOD
test split-6.0 {stand-in comparators read back their planted offsets} -constraints {ngspice kit} -body {
    set folder [scratch_folder split_standin]
    set deck [lakesizer::split::deck tt_mm 1.0 1 standin_comparator \
        {vos=1.5m vos=-4m vos=20m} "standin_comparator vos=-0.5m" {} \
        [list [case_path standin_comparator.spice]]]
    set logs [lakesizer::ngspice::batch $folder [dict create standin $deck]]
    set parsed [lakesizer::split::parse [dict get $logs standin] 3 0 "stand-in log"]
    lmap trip [list {*}[dict get $parsed trips] [dict get $parsed nominal]] {
        format %.4f [expr {1000 * $trip}]
    }
} -result {1.5000 -4.0000 20.0000 -0.5000}

# Two samples of the native-pair comparator at tt 1.0 V, run with both seeds
set native {
    capsensor_comparator {
        ports {VDD VSS INP INN IBIAS OUT}
        devices {
            MNB1 {model nfet_01v8_lvt w 8 l 1 units 2 d IBIAS g IBIAS s VSS b VSS role bias_n}
            MNT  {model nfet_01v8_lvt w 8 l 1 units 6 d TAIL g IBIAS s VSS b VSS role tail}
            MN1  {model nfet_03v3_nvt w 9.02 l 0.9 units 4 d A g INP s TAIL b VSS role pair}
            MN2  {model nfet_03v3_nvt w 9.02 l 0.9 units 4 d X g INN s TAIL b VSS role pair}
            MP1  {model pfet_01v8_lvt w 7.75 l 4 units 8 d A g A s VDD b VDD role load}
            MP2  {model pfet_01v8_lvt w 7.75 l 4 units 8 d X g A s VDD b VDD role load}
            MP3  {model pfet_01v8_lvt w 5.33 l 1 units 1 d Y g X s VDD b VDD role stage2_p}
            MN3  {model nfet_01v8_lvt w 8 l 1 units 1 d Y g IBIAS s VSS b VSS role stage2_n}
            MN4  {model nfet_01v8_lvt w 1 l 0.5 units 1 d OUT g Y s VSS b VSS role inverter_n}
            MP4  {model pfet_01v8_lvt w 2 l 0.5 units 1 d OUT g Y s VDD b VDD role inverter_p}
        }
    }
}

test split-6.1 {the second seed runs beside the first and draws other samples} -constraints {ngspice kit} -body {
    set folder [scratch_folder split_seed2]
    set rows [lakesizer::split::measure $native capsensor_comparator $folder {samples 2} {tt 1.0}]
    set row [lindex $rows 0]
    list [llength $rows] [dict get $row seed] [dict get $row seed2] [dict get $row paired] \
        [dict get $row paired_seed2] [expr {[dict get $row sigma_all_mv] != [dict get $row sigma_all_mv_seed2]}] \
        [lsort [glob -tails -type d -directory $folder *]]
} -result {1 1 2 1 1 1 {tt_1v0_full tt_1v0_full_seed2 tt_1v0_pair tt_1v0_pair_seed2}}

cleanupTests
