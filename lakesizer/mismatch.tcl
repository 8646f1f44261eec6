package require math::statistics

namespace eval lakesizer::mismatch {
    variable defaults {
        samples 200
        seed 17
        area 4
        vgs 0.6
        vds 0.6
    }
}

# SAMPLE DECK

proc lakesizer::mismatch::options {given} {
    variable defaults
    set merged [lakesizer::files::merge_options $defaults $given mismatch]
    foreach key {samples seed} {
        set value [dict get $merged $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "mismatch option $key is $value, not a whole number of 1 or more"
        }
    }
    foreach key {area vgs vds} {
        set value [dict get $merged $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "mismatch option $key is $value, not a positive number"
        }
    }
    if {[dict get $merged samples] < 3} {
        error "mismatch needs at least 3 samples, got [dict get $merged samples]"
    }
    return $merged
}

# Groups are a list of {name device w l units}, and a units of {mult M m N}
# sets the two instance multipliers apart. Every instance has its own 0 V
# drain source, so the current read is the terminal current after m.
proc lakesizer::mismatch::deck {section seed samples groups vgs vds} {
    set lines [list "lake-sizer mismatch samples $section seed $seed"]
    lappend lines ".lib [lakesizer::kit::library] $section" ".option seed=$seed"
    lappend lines "vgn gn 0 $vgs" "vdn dn 0 $vds" "vgp gp 0 [expr {-$vgs}]" "vdp dp 0 [expr {-$vds}]"
    set saves {}
    set index 0
    foreach group $groups {
        lassign $group name device width length units
        set info [lakesizer::tables::model $device]
        set side [dict get $info type]
        if {[llength $units] == 1} {
            set units [list mult $units m $units]
        }
        set multipliers [join [lmap {key value} $units {
            if {$value eq ""} continue
            set pair $key=$value
        }]]
        for {set i 0} {$i < $samples} {incr i} {
            lappend lines "vs$index d$index d$side 0"
            lappend lines "xd$index d$index g$side 0 0 [dict get $info subckt] w=$width l=$length $multipliers"
            lappend saves [lakesizer::tables::vector $index [dict get $info subckt] vth] i(vs$index)
            incr index
        }
    }
    lappend lines ".control" "set filetype=ascii"
    foreach name $saves {
        lappend lines "save $name"
    }
    lappend lines "op" "write samples.raw" ".endc" ".end"
    return [join $lines \n]
}

# Runs the groups in one deck and returns, per group name, the lists of
# vth (kit signs) and drain current magnitude
proc lakesizer::mismatch::sample {folder section seed samples groups vgs vds} {
    file mkdir $folder
    file delete -force [file join $folder samples.raw]
    lakesizer::ngspice::run $folder samples [deck $section $seed $samples $groups $vgs $vds]
    set plot [lindex [lakesizer::tables::read_raw [file join $folder samples.raw]] 0]
    set result [dict create]
    set index 0
    foreach group $groups {
        lassign $group name device
        set info [lakesizer::tables::model $device]
        set sign [lakesizer::tables::polarity $device]
        set thresholds {}
        set currents {}
        for {set i 0} {$i < $samples} {incr i} {
            set vector [lakesizer::tables::vector $index [dict get $info subckt] vth]
            foreach key [list $vector i(vs$index)] {
                if {![dict exists $plot $key]} {
                    error "mismatch run in $folder did not return $key"
                }
            }
            lappend thresholds [expr {$sign * [dict get $plot $vector]}]
            lappend currents [expr {abs([dict get $plot i(vs$index)])}]
            incr index
        }
        dict set result $name [dict create vth $thresholds id $currents]
    }
    return $result
}

proc lakesizer::mismatch::spread {thresholds currents} {
    set vth_mean [math::statistics::mean $thresholds]
    set sigma_vth [math::statistics::stdev $thresholds]
    set id_mean [math::statistics::mean $currents]
    set relative [lmap id $currents {expr {$id / $id_mean - 1}}]
    set sigma_id [math::statistics::stdev $relative]

    # What is left of the current spread once the part that follows the
    # threshold is regressed out is taken as the current factor spread
    set shifts [lmap vth $thresholds {expr {abs($vth) - abs($vth_mean)}}]
    set sigma_beta [lindex [math::statistics::linear-model $shifts $relative] 2]
    return [dict create vth_mean $vth_mean sigma_vth $sigma_vth id_mean $id_mean \
        sigma_id $sigma_id sigma_beta $sigma_beta]
}

# PELGROM COEFFICIENTS

# lengths is a dict of device -> list of L in um. Every sample device has
# the same gate area (option area, um2), so W = area / L. Returns a dict of
# device -> L -> {w samples vth_mean sigma_vth a_vt a_dvt sigma_id a_beta}
# with sigma_vth in mV, a_vt = sigma_vth * sqrt(W L) of one device in mV um,
# a_dvt = sqrt(2) a_vt for the difference of a pair, sigma_id in % and a_beta
# in % um. Also writes outdir/pelgrom_CORNER.tsv.
proc lakesizer::mismatch::measure {corner lengths outdir args} {
    set settings [options $args]
    dict with settings {}
    set section ${corner}_mm
    set groups {}
    dict for {device list} $lengths {
        lakesizer::tables::model $device
        foreach length $list {
            if {![string is double -strict $length] || $length <= 0} {
                error "length $length of $device is not a positive number"
            }
            # Long devices keep a width the models bin, so the area grows past area
            set width [lakesizer::tables::rounded [expr {max($area / $length, 0.5)}]]
            lappend groups [list "$device $length" $device $width $length 1]
        }
    }
    if {[llength $groups] == 0} {
        error "no devices to sample"
    }

    puts "pelgrom $section: [llength $groups] device groups of $samples samples, seed $seed"
    set start [clock milliseconds]
    set folder [file join $outdir run_pelgrom_$corner]
    set data [sample $folder $section $seed $samples $groups $vgs $vds]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set result [dict create]
    set rows {}
    foreach group $groups {
        lassign $group name device width length
        set values [dict get $data $name]
        set stats [spread [dict get $values vth] [dict get $values id]]
        set root_area [expr {sqrt($width * $length)}]
        set sigma_vth [expr {1000 * [dict get $stats sigma_vth]}]
        set entry [dict create w $width samples $samples \
            vth_mean [dict get $stats vth_mean] sigma_vth $sigma_vth \
            a_vt [expr {$sigma_vth * $root_area}] \
            a_dvt [expr {sqrt(2) * $sigma_vth * $root_area}] \
            sigma_id [expr {100 * [dict get $stats sigma_id]}] \
            a_beta [expr {100 * [dict get $stats sigma_beta] * $root_area}]]
        dict set result $device $length $entry
        lappend rows [list $device $length $width $samples \
            {*}[lmap key {vth_mean sigma_vth a_vt a_dvt sigma_id a_beta} {
                format %.4g [dict get $entry $key]
            }]]
    }

    file mkdir $outdir
    set path [file join $outdir pelgrom_$corner.tsv]
    set channel [open $path.tmp w]
    puts $channel "# generated by lakesizer mismatch"
    puts $channel "# corner $corner"
    puts $channel "# section $section"
    puts $channel "# seed $seed"
    puts $channel "# bias |vgs| $vgs V, |vds| $vds V, vsb 0 V"
    puts $channel "# units l w um, vth_mean V (kit signs), sigma_vth mV, a_vt a_dvt mV um, sigma_id %, a_beta % um"
    puts $channel "# a_vt is sigma_vth of one device times sqrt(W L), a_dvt is the same for the difference of a pair"
    puts $channel [join {device l w samples vth_mean sigma_vth a_vt a_dvt sigma_id a_beta} \t]
    foreach row $rows {
        puts $channel [join $row \t]
    }
    close $channel
    file rename -force $path.tmp $path
    puts "pelgrom $section: wrote $path in [format %.1f $seconds] s"
    return $result
}

# MULTIPLIER CHECK

# Samples one unit against a device of units units written four ways:
# mult and m together (the house form), m alone and mult alone. Returns a
# dict of group -> {sigma_vth (mV) id_mean (A)} for single, both, m_only
# and mult_only.
proc lakesizer::mismatch::multiplier {corner device width length units folder args} {
    set settings [options $args]
    dict with settings {}
    if {![string is integer -strict $units] || $units < 2} {
        error "units $units is not a whole number of 2 or more"
    }
    set groups [list \
        [list single $device $width $length 1] \
        [list both $device $width $length $units] \
        [list m_only $device $width $length [list mult {} m $units]] \
        [list mult_only $device $width $length [list mult $units m {}]]]
    set data [sample $folder ${corner}_mm $seed $samples $groups $vgs $vds]
    set result [dict create]
    dict for {name values} $data {
        set stats [spread [dict get $values vth] [dict get $values id]]
        dict set result $name [dict create sigma_vth [expr {1000 * [dict get $stats sigma_vth]}] \
            id_mean [dict get $stats id_mean]]
    }
    return $result
}
