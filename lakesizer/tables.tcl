namespace eval lakesizer::tables {
    variable models {
        nfet_01v8_lvt {subckt sky130_fd_pr__nfet_01v8_lvt type n floor 0}
        pfet_01v8_lvt {subckt sky130_fd_pr__pfet_01v8_lvt type p floor 0}
        nfet_03v3_nvt {subckt sky130_fd_pr__nfet_03v3_nvt type n floor -0.4}
    }
    # The native device is in moderate inversion at VGS 0 (about 1 uA/um at
    # tt), so its rows start at the floor above rather than 0 V.
    # The kit's models move with W up to about 7 um (pfet_01v8_lvt at L 2 um
    # shifts its threshold by 60 mV from W 1 to 7 um), so values per um taken
    # at this width hold for units of 7 um and wider only.
    variable grid {
        width 10
        vgs_step 0.02
        vgs_top 1.2
        vds {0.05 0.1 0.15 0.2 0.3 0.5 0.6 0.9 1.2}
        vsb {0 0.2 0.4 0.6}
    }
    variable columns {device l vsb vds vgs id_w gm_id gm_gds gmb_gm vth cgg_w cgs_w cgd_w cgb_w vdsat}
    variable optional {vdsat}           ;# tables written before it may lack the column
    variable quantities {id gm gds gmbs vth cgg cgs cgd cgb vdsat}
    variable signs kit
    variable boltzmann 8.617333262e-5   ;# k/q in V/K
    variable runs 0                     ;# runs started by this process
    variable most_points 1000           ;# benchmark points run one at a time
}

# GRID AND DECK

proc lakesizer::tables::model {device} {
    variable models
    if {![dict exists $models $device]} {
        error "unknown device $device, expected one of [join [dict keys $models] {, }]"
    }
    return [dict get $models $device]
}

# -1 for pMOS, whose kit signs are negative, and 1 for nMOS
proc lakesizer::tables::polarity {device} {
    expr {[dict get [model $device] type] eq "p" ? -1 : 1}
}

proc lakesizer::tables::merge_grid {options} {
    variable grid
    set merged [lakesizer::files::merge_options $grid $options table]
    foreach key {width vgs_step vgs_top} {
        set value [dict get $merged $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "table option $key is $value, not a positive number"
        }
    }
    # A VDS of 0 would leave the polarity of a curve unknown to the reader
    foreach {key least} {vds 1e-6 vsb 0} {
        if {[llength [dict get $merged $key]] == 0} {
            error "table option $key is empty"
        }
        foreach value [dict get $merged $key] {
            if {![string is double -strict $value] || $value < $least} {
                error "table option $key holds $value, below the least magnitude of $least V"
            }
        }
    }
    return $merged
}

proc lakesizer::tables::vector {index subckt quantity} {
    return "@m.xd$index.m$subckt\[$quantity\]"
}

# Instances are a list of {device l w}. Every device sits with its source at
# 0 V and follows three master sources (gate, drain, bulk) through its own
# VCVS, so a pMOS simply gets gains of -1, -1 and +1.
proc lakesizer::tables::deck {corner temperature instances grid} {
    variable quantities
    set floor 0.0
    foreach instance $instances {
        set floor [expr {min($floor, [dict get [model [lindex $instance 0]] floor])}]
    }
    set step [dict get $grid vgs_step]
    set count [expr {int(round(([dict get $grid vgs_top] - $floor) / $step))}]
    set top [expr {$floor + $count * $step}]

    set lines [list "lake-sizer device sweep $corner [format %g $temperature] C"]
    lappend lines ".lib [lakesizer::kit::library] $corner" ".temp $temperature"
    lappend lines "vgate gate 0 0" "vdrain drain 0 0" "vbulk bulk 0 0"
    set saves [list v(drain) v(bulk)]
    set index 0
    foreach instance $instances {
        lassign $instance device length width
        set subckt [dict get [model $device] subckt]
        set sign [polarity $device]
        lappend lines "xd$index d$index g$index 0 b$index $subckt w=$width l=$length"
        lappend lines "eg$index g$index 0 gate 0 $sign"
        lappend lines "ed$index d$index 0 drain 0 $sign"
        lappend lines "eb$index b$index 0 bulk 0 [expr {-$sign}]"
        foreach quantity $quantities {
            lappend saves [vector $index $subckt $quantity]
        }
        incr index
    }

    lappend lines ".control" "set filetype=ascii" "set appendwrite"
    foreach name $saves {
        lappend lines "save $name"
    }
    foreach vds [dict get $grid vds] {
        lappend lines "alter vdrain dc = $vds"
        foreach vsb [dict get $grid vsb] {
            lappend lines "alter vbulk dc = $vsb" "dc vgate $floor $top $step" "write sweep.raw"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# ASCII RAW READER

# Returns a list of plots, each a dict of vector name -> list of values
proc lakesizer::tables::read_raw {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set plots {}
    set lines [split $text \n]
    set total [llength $lines]
    set i 0
    while {$i < $total} {
        set line [lindex $lines $i]
        if {![regexp {^No\. Variables:\s*(\d+)} $line -> variables]} {
            incr i
            continue
        }
        incr i
        regexp {^No\. Points:\s*(\d+)} [lindex $lines $i] -> points
        incr i 2
        set names {}
        # Device quantities come back wrapped as i(@m...) or v(@m...)
        for {set k 0} {$k < $variables} {incr k} {
            set name [lindex [lindex $lines $i] 1]
            regexp {^[iv]\((@.*)\)$} $name -> name
            lappend names $name
            incr i
        }
        incr i
        set values [lrepeat $variables {}]
        set data [dict create]
        set stream {}
        while {[llength $stream] < $points * ($variables + 1) && $i < $total} {
            lappend stream {*}[lindex $lines $i]
            incr i
        }
        if {[llength $stream] != $points * ($variables + 1)} {
            error "raw file $path ends inside a plot"
        }
        for {set k 0} {$k < $variables} {incr k} {
            set column {}
            for {set p 0} {$p < $points} {incr p} {
                lappend column [lindex $stream [expr {$p * ($variables + 1) + 1 + $k}]]
            }
            dict set data [lindex $names $k] $column
        }
        lappend plots $data
    }
    return $plots
}

# SWEEP

proc lakesizer::tables::number {value} {
    return [format %.6g $value]
}

proc lakesizer::tables::rounded {value} {
    return [format %.6g [expr {round($value * 1e6) / 1e6}]]
}

# Runs one deck and returns the table rows in column order
proc lakesizer::tables::sweep {folder corner temperature instances grid} {
    variable quantities
    file mkdir $folder
    file delete -force [file join $folder sweep.raw]
    lakesizer::ngspice::run $folder sweep [deck $corner $temperature $instances $grid]
    set plots [read_raw [file join $folder sweep.raw]]
    set expected [expr {[llength [dict get $grid vds]] * [llength [dict get $grid vsb]]}]
    if {[llength $plots] != $expected} {
        error "sweep in $folder gave [llength $plots] plots, expected $expected"
    }

    set rows {}
    set index 0
    foreach instance $instances {
        lassign $instance device length width
        set info [model $device]
        set subckt [dict get $info subckt]
        set sign [polarity $device]
        set floor [dict get $info floor]
        foreach plot $plots {
            set vds [lindex [dict get $plot v(drain)] 0]
            set vsb [lindex [dict get $plot v(bulk)] 0]
            set series [list [dict get $plot v(v-sweep)]]
            foreach quantity $quantities {
                lappend series [dict get $plot [vector $index $subckt $quantity]]
            }
            lassign $series vgs_list id_list gm_list gds_list gmbs_list vth_list \
                cgg_list cgs_list cgd_list cgb_list vdsat_list
            foreach vgs $vgs_list id $id_list gm $gm_list gds $gds_list gmbs $gmbs_list \
                vth $vth_list cgg $cgg_list cgs $cgs_list cgd $cgd_list cgb $cgb_list \
                vdsat $vdsat_list {
                if {$vgs < $floor - 1e-9} {
                    continue
                }
                set id [expr {abs($id)}]
                # ngspice gives pMOS vgs, vds and vth as magnitudes and the
                # off-diagonal capacitances as negative matrix terms
                lappend rows [list $device [rounded $length] [rounded [expr {$sign * $vsb}]] \
                    [rounded [expr {$sign * $vds}]] [rounded [expr {$sign * $vgs}]] \
                    [number [expr {$id / $width}]] \
                    [number [expr {$id > 0 ? $gm / $id : 0}]] \
                    [number [expr {$gds != 0 ? $gm / $gds : 0}]] \
                    [number [expr {$gm != 0 ? $gmbs / $gm : 0}]] \
                    [rounded [expr {$sign * $vth}]] \
                    [number [expr {$cgg / $width}]] [number [expr {-$cgs / $width}]] \
                    [number [expr {-$cgd / $width}]] [number [expr {-$cgb / $width}]] \
                    [rounded [expr {$sign * $vdsat}]]]
            }
        }
        incr index
    }
    return $rows
}

# WIDTH SCALING

# Sweeps one device at the reference width and at width in one deck and
# returns the largest relative difference of id_w, gm_id and cgg_w between
# the two, over rows with |VGS| of at least vgs_least
proc lakesizer::tables::width_check {corner temperature device length width folder {vgs_least 0.3}} {
    set grid [merge_grid {vds 0.6 vsb 0}]
    set reference [dict get $grid width]
    set rows [sweep $folder $corner $temperature \
        [list [list $device $length $reference] [list $device $length $width]] $grid]
    set half [expr {[llength $rows] / 2}]
    set worst [dict create id_w 0.0 gm_id 0.0 cgg_w 0.0]
    variable columns
    foreach first [lrange $rows 0 [expr {$half - 1}]] second [lrange $rows $half end] {
        set vgs [lindex $first [lsearch -exact $columns vgs]]
        if {abs($vgs) < $vgs_least} {
            continue
        }
        dict for {name value} $worst {
            set position [lsearch -exact $columns $name]
            set a [lindex $first $position]
            set b [lindex $second $position]
            dict set worst $name [expr {max($value, abs($b - $a) / abs($a))}]
        }
    }
    return $worst
}

# SECTIONS

# Process sections of the kit's library, mismatch and Monte Carlo aside
proc lakesizer::tables::sections {} {
    set processes [lakesizer::corners::processes [lakesizer::corners::sections]]
    if {[llength $processes] == 0} {
        error "kit library [lakesizer::kit::library] holds no process section"
    }
    return $processes
}

proc lakesizer::tables::check_section {corner} {
    set processes [sections]
    if {$corner ni $processes} {
        error "corner $corner is not a process section of [lakesizer::kit::library]\
            (sections [join $processes {, }])"
    }
}

# ROW CHECK

# Tcl takes nan and inf for numbers, and nan compares false both ways
proc lakesizer::tables::finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {double($value)}} number]
          && abs($number) < Inf}
}

# Fails unless every device and length has a curve at every VSB and VDS of
# the grid, and every row carries a positive current, a gm/ID above 0 and at
# most q/kT, and a threshold inside the swept VGS. The current must also rise
# from the bottom of each curve to its top.
proc lakesizer::tables::check_rows {rows instances grid temperature where} {
    variable columns
    variable boltzmann
    set limit [expr {1.0 / ($boltzmann * ($temperature + 273.15))}]
    foreach name {device l vsb vds vgs id_w gm_id vth} {
        set at($name) [lsearch -exact $columns $name]
    }

    # CURVES
    set curves [dict create]
    foreach row $rows {
        set key [list [lindex $row $at(device)] [rounded [lindex $row $at(l)]] \
            [rounded [lindex $row $at(vsb)]] [rounded [lindex $row $at(vds)]]]
        dict lappend curves $key $row
    }
    foreach instance $instances {
        lassign $instance device length
        set sign [polarity $device]
        foreach vds [dict get $grid vds] {
            foreach vsb [dict get $grid vsb] {
                set key [list $device [rounded $length] [rounded [expr {$sign * $vsb}]] \
                    [rounded [expr {$sign * $vds}]]]
                if {![dict exists $curves $key] || [llength [dict get $curves $key]] < 2} {
                    error "$where: $device l [lindex $key 1] has no curve at vsb [lindex $key 2] vds [lindex $key 3]"
                }
            }
        }
    }

    # ROWS
    dict for {key curve} $curves {
        lassign $key device length vsb vds
        set sign [polarity $device]
        set ordered [lsort -real -index 0 [lmap row $curve {
            list [expr {$sign * [lindex $row $at(vgs)]}] $row
        }]]
        set bottom [lindex $ordered 0 0]
        set top [lindex $ordered end 0]
        foreach row $curve {
            set id_w [lindex $row $at(id_w)]
            set gm_id [lindex $row $at(gm_id)]
            set vth [lindex $row $at(vth)]
            set here "$where: $device l $length vsb $vsb vds $vds vgs [lindex $row $at(vgs)]"
            foreach name {id_w gm_id vth} {
                if {![finite [set $name]]} {
                    error "$here: $name \"[set $name]\" is not a finite number"
                }
            }
            if {$id_w <= 0} {
                error "$here: id_w $id_w is not a positive current density"
            }
            if {$gm_id <= 0 || $gm_id > $limit} {
                error "$here: gm_id $gm_id is outside 0 to [format %.4g $limit] 1/V (q/kT)"
            }
            if {$sign * $vth < $bottom || $sign * $vth > $top} {
                error "$here: vth $vth is outside the swept VGS\
                    ([rounded [expr {$sign * $bottom}]] to [rounded [expr {$sign * $top}]] V)"
            }
        }
        set first [lindex $ordered 0 1 $at(id_w)]
        set last [lindex $ordered end 1 $at(id_w)]
        if {$last <= $first} {
            error "$where: $device l $length vsb $vsb vds $vds: id_w falls from $first\
                to $last A/um over the VGS sweep"
        }
    }
}

# BUILD

# Tag of one run, unique across processes and within one. Two runs into one
# output folder would otherwise share a scratch folder and append to each
# other's raw file.
proc lakesizer::tables::run_tag {} {
    variable runs
    return [pid]_[incr runs]
}

# lengths is a dict of device -> list of L in um, for example
# {nfet_01v8_lvt {0.5 1 2 4} pfet_01v8_lvt {0.35 0.5 1 2 4}}. Options may set
# width (um), vgs_step, vgs_top, vds and vsb (magnitudes in V). Returns the
# path of the table written to outdir/CORNER_TEMP.tsv.
proc lakesizer::tables::build {corner temperature lengths outdir args} {
    variable columns
    variable signs
    set grid [merge_grid $args]
    set width [dict get $grid width]
    set instances {}
    dict for {device list} $lengths {
        model $device
        foreach length $list {
            if {![string is double -strict $length] || $length <= 0} {
                error "length $length of $device is not a positive number"
            }
            lappend instances [list $device $length $width]
        }
    }
    if {[llength $instances] == 0} {
        error "no devices to sweep"
    }
    lakesizer::files::number $temperature "temperature in C" {*}$lakesizer::spec::temperature_range
    check_section $corner

    set name "${corner}_[format %g $temperature]"
    set path [lakesizer::files::check_output [file join $outdir $name.tsv]]
    set tag [run_tag]
    set folder [file join $outdir run_${name}_$tag]
    puts "tables $corner [format %g $temperature] C: [llength $instances] devices,\
        [llength [dict get $grid vds]] VDS by [llength [dict get $grid vsb]] VSB"
    set start [clock milliseconds]
    set rows [sweep $folder $corner $temperature $instances $grid]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    check_rows $rows $instances $grid $temperature "table $corner [format %g $temperature] C"

    file mkdir $outdir
    set temporary $path.$tag.tmp
    set channel [open $temporary w]
    puts $channel "# generated by lakesizer tables"
    puts $channel "# corner $corner"
    puts $channel "# temperature [format %g $temperature]"
    puts $channel "# simulator [simulator_version [file join $folder sweep.log]]"
    puts $channel "# library [lakesizer::kit::library]"
    puts $channel "# width $width"
    puts $channel "# units l um, vsb vds vgs vth vdsat V, id_w A/um, gm_id 1/V, c*_w F/um"
    puts $channel "# signs $signs"
    puts $channel "# pMOS rows carry the kit's signs: vgs, vds, vth and vdsat are negative and vsb is VS - VB"
    puts $channel "# id_w is a magnitude, capacitances are positive and hold no junction part"
    puts $channel [join $columns \t]
    foreach row $rows {
        puts $channel [join $row \t]
    }
    close $channel
    file rename -force $temporary $path

    # A failed run keeps its folder for the log and raw file. A finished one
    # drops it, since every run makes a new one.
    file delete -force $folder
    puts "tables $corner [format %g $temperature] C: wrote [llength $rows] rows to $path\
        in [format %.1f $seconds] s"
    return $path
}

proc lakesizer::tables::simulator_version {log} {
    set version ngspice
    if {[file readable $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        regexp {ngspice-\d+} $text version
    }
    if {$version eq "ngspice" && ![catch {exec ngspice -v} text]} {
        regexp {ngspice-\d+} $text version
    }
    return $version
}

# READER

proc lakesizer::tables::load {path} {
    variable columns
    variable optional
    variable signs
    if {![file readable $path]} {
        error "table $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set meta [dict create]
    set header {}
    set curves [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            set words [string trim [string range $line 1 end]]
            set key [lindex [split $words] 0]
            if {$key in {corner temperature width signs simulator library}} {
                dict set meta $key [string trim [string range $words [string length $key] end]]
            }
            continue
        }
        set fields [split $line \t]
        if {$header eq ""} {
            if {![dict exists $meta signs]} {
                error "table $path line $number: no sign convention header (# signs $signs) before the column names"
            }
            if {[dict get $meta signs] ne $signs} {
                error "table $path line $number: unknown sign convention \"[dict get $meta signs]\", expected $signs"
            }
            foreach column $columns {
                if {$column ni $fields && $column ni $optional} {
                    error "table $path line $number: column $column is missing"
                }
            }
            set header $fields
            set present [lmap column $columns {expr {$column in $fields ? $column : [continue]}}]
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "table $path line $number: [llength $fields] fields, expected [llength $header]"
        }
        set row [dict create]
        foreach column $header field $fields {
            if {$column ne "device" && ![string is double -strict $field]} {
                error "table $path line $number: $column \"$field\" is not a number"
            }
            dict set row $column $field
        }
        set key [list [dict get $row device] [rounded [dict get $row l]] \
            [rounded [dict get $row vsb]] [rounded [dict get $row vds]]]
        dict lappend curves $key [lmap column $present {dict get $row $column}]
    }
    if {$header eq ""} {
        error "table $path has no column names"
    }
    if {[dict size $curves] == 0} {
        error "table $path has no rows"
    }
    return [dict create path $path meta $meta columns $present curves $curves]
}

# LOOKUP

proc lakesizer::tables::grid_values {table device position fixed} {
    set found {}
    dict for {key rows} [dict get $table curves] {
        set match 1
        dict for {slot value} $fixed {
            if {[lindex $key $slot] ne $value} {
                set match 0
            }
        }
        if {[lindex $key 0] eq $device && $match} {
            lappend found [lindex $key $position]
        }
    }
    return [lsort -real -unique $found]
}

# Neighbouring grid points of value, as {low high weight}. A value on the
# grid gives itself twice.
proc lakesizer::tables::bracket {values value name where} {
    set epsilon 1e-9
    foreach point $values {
        if {abs($point - $value) < $epsilon} {
            return [list $point $point 0.0]
        }
    }
    set low ""
    set high ""
    foreach point $values {
        if {$point < $value} {
            set low $point
        } elseif {$high eq ""} {
            set high $point
        }
    }
    if {$low eq "" || $high eq ""} {
        error "$name $value is outside the table grid [join $values {, }] for $where"
    }
    return [list $low $high [expr {($value - $low) / ($high - $low)}]]
}

# L must be a grid length. VSB and VDS between grid points are interpolated
# linearly from the two neighbouring curves. A lookup in id_w gives the
# inverse of the curve, for example the VGS that carries a current density.
proc lakesizer::tables::lookup {table device l vsb vds xname xvalue yname} {
    set columns [dict get $table columns]
    if {$xname ni {vgs gm_id id_w}} {
        error "lookup in $xname is not supported, use vgs, gm_id or id_w"
    }
    if {$yname ni $columns || $yname in {device l vsb vds}} {
        error "unknown table column $yname"
    }
    foreach {name value} [list l $l vsb $vsb vds $vds $xname $xvalue] {
        if {![string is double -strict $value]} {
            error "$name $value is not a number"
        }
    }
    set path [dict get $table path]
    set lengths [grid_values $table $device 1 {}]
    if {[llength $lengths] == 0} {
        error "table $path has no device $device"
    }
    set length ""
    foreach point $lengths {
        if {abs($point - $l) < 1e-9} {
            set length [rounded $point]
        }
    }
    if {$length eq ""} {
        error "l $l of $device is not in table $path (lengths [join $lengths {, }])"
    }

    set where "$device l $length"
    set grid [grid_values $table $device 2 [list 1 $length]]
    lassign [bracket $grid $vsb vsb "$where in $path"] vsb_low vsb_high vsb_weight
    set result 0.0
    foreach vsb_point [list $vsb_low $vsb_high] vsb_part [list [expr {1 - $vsb_weight}] $vsb_weight] {
        set vsb_key [rounded $vsb_point]
        set grid [grid_values $table $device 3 [list 1 $length 2 $vsb_key]]
        lassign [bracket $grid $vds vds "$where vsb $vsb_key in $path"] vds_low vds_high vds_weight
        foreach vds_point [list $vds_low $vds_high] vds_part [list [expr {1 - $vds_weight}] $vds_weight] {
            set vds_key [rounded $vds_point]
            set polarity [expr {$vds_point < 0 ? -1 : 1}]
            set value [curve_lookup [dict get $table curves [list $device $length $vsb_key $vds_key]] \
                $columns $polarity $xname $xvalue $yname "$where vsb $vsb_key vds $vds_key in $path"]
            set result [expr {$result + $vsb_part * $vds_part * $value}]
        }
    }
    return $result
}

# Rows of one curve as x and y lists with x increasing. VGS is taken times
# the polarity of the curve (the sign of its VDS), so pMOS curves and the
# negative VGS rows of the native device need no special case.
proc lakesizer::tables::curve_points {rows columns polarity xname yname} {
    set vgs [lsearch -exact $columns vgs]
    set gm_id [lsearch -exact $columns gm_id]
    set id_w [lsearch -exact $columns id_w]
    set ycolumn [lsearch -exact $columns $yname]
    set ordered [lsort -real -index 0 [lmap row $rows {
        list [expr {$polarity * [lindex $row $vgs]}] $row
    }]]
    set rows [lmap pair $ordered {lindex $pair 1}]
    if {$xname eq "gm_id"} {
        set rows [lreverse [gm_id_branch $rows $gm_id]]
    } elseif {$xname eq "id_w"} {
        set rows [current_branch $rows $id_w]
    }
    set xs {}
    set ys {}
    foreach row $rows {
        if {$xname eq "vgs"} {
            lappend xs [expr {$polarity * [lindex $row $vgs]}]
        } elseif {$xname eq "id_w"} {
            lappend xs [expr {log([lindex $row $id_w])}]
        } else {
            lappend xs [lindex $row $gm_id]
        }
        lappend ys [lindex $row $ycolumn]
    }
    return [list $xs $ys]
}

# Where leakage sets ID at the bottom of a sweep, gm/ID falls again below
# some VGS and is no longer single-valued. Only the rows from the greatest
# gm/ID upwards in |VGS| are used, up to the first row that fails to fall.
proc lakesizer::tables::gm_id_branch {rows column} {
    set peak 0
    set best [lindex $rows 0 $column]
    for {set i 1} {$i < [llength $rows]} {incr i} {
        if {[lindex $rows $i $column] > $best} {
            set best [lindex $rows $i $column]
            set peak $i
        }
    }
    set last $peak
    while {$last + 1 < [llength $rows]
           && [lindex $rows [expr {$last + 1}] $column] < [lindex $rows $last $column]} {
        incr last
    }
    return [lrange $rows $peak $last]
}

# Rows from the top of the sweep down to where ID stops falling, in rising
# order. Leakage can flatten ID at the bottom, and a current taken there
# would have no single VGS.
proc lakesizer::tables::current_branch {rows column} {
    set last [expr {[llength $rows] - 1}]
    set first $last
    while {$first > 0 && [lindex $rows [expr {$first - 1}] $column] > 0
           && [lindex $rows [expr {$first - 1}] $column] < [lindex $rows $first $column]} {
        incr first -1
    }
    return [lrange $rows $first $last]
}

proc lakesizer::tables::curve_lookup {rows columns polarity xname xvalue yname where} {
    lassign [curve_points $rows $columns $polarity $xname $yname] xs ys
    # Current density is interpolated in its logarithm, which is nearly
    # linear in VGS below threshold
    if {$xname eq "id_w" && $xvalue <= 0} {
        error "id_w $xvalue is not a positive current density for $where"
    }
    switch -- $xname {
        vgs {set folded [expr {$polarity * $xvalue}]}
        id_w {set folded [expr {log($xvalue)}]}
        default {set folded $xvalue}
    }
    set count [llength $xs]
    if {$count < 2} {
        error "curve for $where has fewer than two usable rows"
    }
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$folded < $first - 1e-12 || $folded > $last + 1e-12} {
        if {$xname eq "vgs"} {
            set range "[rounded [expr {$polarity * $first}]] to [rounded [expr {$polarity * $last}]] V"
        } elseif {$xname eq "id_w"} {
            set range "[number [expr {exp($first)}]] to [number [expr {exp($last)}]] A/um"
        } else {
            set range "[number $first] to [number $last] on the branch above its peak"
        }
        error "$xname $xvalue is outside the table range for $where ($range)"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $folded} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    if {$x1 == $x0} {
        return $y0
    }
    return [expr {$y0 + ($y1 - $y0) * ($folded - $x0) / ($x1 - $x0)}]
}

# BENCHMARK

# Times one corner built in one deck against one ngspice run per bias point.
# A handful of points is run both ways, and the per-point cost is scaled to
# the row count of the full table.
proc lakesizer::tables::benchmark {corner temperature lengths outdir {points 10}} {
    variable most_points
    set points [lakesizer::files::count $points "benchmark -points" $most_points]
    set folder [file join $outdir benchmark]
    file mkdir $folder

    set start [clock milliseconds]
    set path [build $corner $temperature $lengths $folder]
    set build_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set rows 0
    dict for {key curve} [dict get [load $path] curves] {
        incr rows [llength $curve]
    }

    set device [lindex [dict keys $lengths] 0]
    set length [lindex [dict get $lengths $device] 0]
    set info [model $device]
    set sign [polarity $device]
    set subckt [dict get $info subckt]
    set biases {}
    for {set i 0} {$i < $points} {incr i} {
        lappend biases [expr {$sign * (0.3 + 0.06 * $i)}]
    }
    set vds [expr {$sign * 0.6}]
    set library [lakesizer::kit::library]
    set head [list "lake-sizer benchmark point" ".lib $library $corner" ".temp $temperature" \
        "xd0 d g 0 0 $subckt w=5 l=$length" "vd d 0 $vds"]
    set save "save [vector 0 $subckt gm] [vector 0 $subckt id]"

    puts "benchmark: $points single-point runs of $device l $length"
    set start [clock milliseconds]
    set single {}
    foreach vgs $biases {
        set deck [join [concat $head [list "vg g 0 $vgs" ".control" $save "op" \
            "print [vector 0 $subckt gm]" ".endc" ".end"]] \n]
        set log [lakesizer::ngspice::run [file join $folder point] point $deck]
        lappend single [gm_from_log $log]
    }
    set single_seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set start [clock milliseconds]
    set lines [concat $head [list "vg g 0 0" ".control" $save]]
    foreach vgs $biases {
        lappend lines "alter vg dc = $vgs" "op" "print [vector 0 $subckt gm]"
    }
    lappend lines ".endc" ".end"
    set log [lakesizer::ngspice::run [file join $folder deck] deck [join $lines \n]]
    set together [gm_from_log $log all]
    set deck_seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set worst 0.0
    foreach a $single b $together {
        set worst [expr {max($worst, abs($a - $b) / max(abs($a), 1e-30))}]
    }
    set per_point [expr {$single_seconds / $points}]
    set per_row [expr {$build_seconds / $rows}]
    set lines [list \
        "lake-sizer tables benchmark, $corner [format %g $temperature] C" \
        "" \
        [format "%-44s %10s" "full corner in one deck, rows" $rows] \
        [format "%-44s %10.1f" "full corner in one deck, s" $build_seconds] \
        [format "%-44s %10.2f" "full corner, ms per row" [expr {1000 * $per_row}]] \
        [format "%-44s %10.1f" "$points points, one run per point, s" $single_seconds] \
        [format "%-44s %10.2f" "one run per point, s per point" $per_point] \
        [format "%-44s %10.1f" "$points points in one deck, s" $deck_seconds] \
        [format "%-44s %10.0f" "full corner at one run per point, s (scaled)" [expr {$per_point * $rows}]] \
        [format "%-44s %10.0f" "ratio of per-point to one-deck time" [expr {$per_point / $per_row}]] \
        [format "%-44s %10.2g" "largest gm difference between the two ways" $worst]]
    set report [file join $outdir benchmark.txt]
    set channel [open $report.tmp w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $report.tmp $report
    puts [join $lines \n]
    return $report
}

proc lakesizer::tables::gm_from_log {log {which last}} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp {\[gm\]\s*=\s*(\S+)} $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "no gm printed in benchmark log"
    }
    return [expr {$which eq "all" ? $found : [lindex $found end]}]
}
