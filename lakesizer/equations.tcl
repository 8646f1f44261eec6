namespace eval lakesizer::equations {
    variable corners {nom low high}     ;# passive corners of the kit's MIM model
    variable model sky130_fd_pr__cap_mim_m3_1
    variable whole 1e-6                 ;# of a unit, for C1 as a whole count
    variable pair {unit 62.5e-15 n1 8 n2 7}    ;# MIM unit in F, units of C1 and C2
    variable fringe 0.0                 ;# F a unit that extraction finds beside the unit's own model
    variable window_row pulse_step_5ff  ;# spec row of the step window
    variable window_step 5e-15          ;# F, the step that row holds
    variable charge_row comparator_sense_charge     ;# sign-off row of the extracted charge
}

proc lakesizer::equations::positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$name is '$value', not a positive number"
    }
}

proc lakesizer::equations::femto {value} {
    format %.4g [expr {$value * 1e15}]
}

proc lakesizer::equations::micro {value} {
    format %.4g [expr {$value * 1e6}]
}

# EQUATIONS 4.5 AND 4.6

# Pulse width in s of equation 4.5 (Design of Integrated On-Chip Impedance
# Sensors, section 4.1). C1 and C2 in F, Tper in s, VTEST and the ramp
# amplitude |Vramp| in V.
proc lakesizer::equations::pulse {c1 c2 tper vtest ramp} {
    foreach {name value} [list C1 $c1 C2 $c2 Tper $tper VTEST $vtest |Vramp| $ramp] {
        positive $name $value
    }

    # Compared without a division, so that VTEST exactly at the divider's
    # final voltage is refused rather than giving a pulse of a few fs.
    if {$vtest * ($c1 + $c2) >= $c1 * $ramp} {
        error [format "no pulse: VTEST %g V is not below C1/(C1+C2) |Vramp| = %g V" \
            $vtest [expr {$c1 / ($c1 + $c2) * $ramp}]]
    }
    expr {$tper * (1.0 - $vtest / $ramp * ($c1 + $c2) / $c1)}
}

# Slope dT/dC1 in s/F of equation 4.6, with the arguments of pulse
proc lakesizer::equations::sensitivity {c1 c2 tper vtest ramp} {
    pulse $c1 $c2 $tper $vtest $ramp
    expr {$vtest * $tper * $c2 / ($ramp * $c1 * $c1)}
}

# Change of the pulse in s when C1 grows by dc (F), taken from equation 4.5
# at both values rather than from the slope
proc lakesizer::equations::step {c1 c2 tper vtest ramp dc} {
    if {![string is double -strict $dc]} {
        error "capacitance step is '$dc', not a number"
    }
    set base [pulse $c1 $c2 $tper $vtest $ramp]
    set grown [pulse [expr {$c1 + $dc}] $c2 $tper $vtest $ramp]
    expr {$grown - $base}
}

# VTEST/|Vramp| and the effective C2 (F) that give a base pulse (s) and a
# sensitivity (s/F) at C1 (F), for a ramp of period Tper (s) and amplitude
# |Vramp| (V). Returns a dict of ratio, vtest (V) and c2 (F).
#
# With r = VTEST/|Vramp|, equation 4.6 gives r C2 = S C1^2 / Tper. Put into
# equation 4.5 that leaves r = (Tper - base - S C1) / Tper and
# C2 = S C1^2 / (Tper - base - S C1).
proc lakesizer::equations::solve {c1 tper ramp base slope} {
    foreach {name value} [list C1 $c1 Tper $tper |Vramp| $ramp sensitivity $slope] {
        positive $name $value
    }
    if {![string is double -strict $base]} {
        error "base pulse is '$base', not a number"
    }
    if {$base <= 0 || $base >= $tper} {
        error "no pulse: a base pulse of [micro $base] us must lie between 0 and Tper ([micro $tper] us)"
    }

    # Exactly at the limit the difference is rounding noise, so a slack
    # below 1e-9 of Tper counts as none.
    set slack [expr {$tper - $base - $slope * $c1}]
    if {$slack <= 1e-9 * $tper} {
        error "negative C2: the sensitivity times C1 ([micro [expr {$slope * $c1}]] us) must be\
            less than Tper less the base pulse ([micro [expr {$tper - $base}]] us)"
    }
    set ratio [expr {$slack / $tper}]
    dict create ratio $ratio vtest [expr {$ratio * $ramp}] c2 [expr {$slope * $c1 * $c1 / $slack}]
}

# KIT MIM PARAMETERS

# Value of one corner parameter of the kit. Every section of the kit's
# library sets corner_factor to 1, and the Monte Carlo term after the
# braces is zero outside the mc section, so only the braces are read.
proc lakesizer::equations::parameter {text name path} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set pattern "^\\.param\\s+$name\\s*=\\s*\\{\\s*($number)\\s*(?:\\+\\s*corner_factor\\s*\\*\\s*($number)\\s*)?\\}"
    set found [regexp -all -line -nocase -- "^\\.param\\s+$name\\s*=" $text]
    if {$found > 1} {
        error "kit MIM parameters $path: parameter $name is set $found times"
    }
    if {![regexp -line -nocase -- $pattern $text -> base delta]} {
        error "kit MIM parameters $path: parameter $name is missing or not of the form {value+corner_factor*delta}"
    }
    if {$delta eq ""} {
        set delta 0
    }
    expr {$base + $delta}
}

# The corner factors below hold only while the kit's model draws
# C = ca (w + dw) (l + dw), so its subcircuit is checked first.
proc lakesizer::equations::check_model {path} {
    variable model
    set text [lakesizer::files::read_text $path "kit capacitor models"]
    if {![regexp -nocase -- "\\.subckt\\s+$model\\s(.*?)\\.ends\\s+$model" $text -> body]} {
        error "kit capacitor models $path: subcircuit $model is missing"
    }
    set body [string map {" " "" \t "" + ""} [string tolower $body]]
    foreach expected {
        "wc=\{w+sw_cap_mim_dw*1e6\}"
        "lc=\{l+sw_cap_mim_dw*1e6\}"
        "carea=\{sw_cap_mim_ca*wc*lc*"
        "c=\{carea\}"
    } {
        set flat [string map {+ ""} $expected]
        if {[string first $flat $body] < 0} {
            error "kit capacitor models $path: $model no longer draws C = ca (w + dw) (l + dw)\
                (no '$expected')"
        }
    }
}

# Area capacitance ca (F/um2) and edge extension dw (um) of cap_mim_m3_1 at
# the nom, low and high passive corners, from the kit's continuous models in
# folder (default: the kit's own). The model takes w and l in um.
proc lakesizer::equations::mim_parameters {{folder ""}} {
    variable corners
    if {$folder eq ""} {
        set folder [file join [file dirname [lakesizer::kit::library]] continuous]
    }
    check_model [file join $folder models_capacitors.spice]

    set result [dict create]
    foreach corner $corners {
        set path [file join $folder parameters_cap_$corner.spice]
        set text [lakesizer::files::read_text $path "kit MIM parameters"]
        set ca [parameter $text sw_cap_mim_ca $path]
        set dw [expr {[parameter $text sw_cap_mim_dw $path] * 1e6}]
        if {$ca <= 0} {
            error "kit MIM parameters $path: sw_cap_mim_ca is $ca, not a positive capacitance"
        }
        dict set result $corner [dict create ca $ca dw $dw]
    }
    return $result
}

# Capacitance in F of a square cap_mim_m3_1 of side a (um)
proc lakesizer::equations::mim_capacitance {parameters side} {
    dict with parameters {
        expr {$ca * ($side + $dw) ** 2}
    }
}

# Side in um of the square that gives capacitance (F)
proc lakesizer::equations::mim_side {parameters capacitance} {
    positive "unit capacitance" $capacitance
    set side [dict with parameters {expr {sqrt($capacitance / $ca) - $dw}}]
    if {$side <= 0} {
        error "a unit of [femto $capacitance] fF is smaller than the MIM edge term"
    }
    return $side
}

# Capacitance of the nominal unit at each passive corner over its nominal value
proc lakesizer::equations::mim_factors {kit unit} {
    variable corners
    set side [mim_side [dict get $kit nom] $unit]
    set factors [dict create]
    foreach corner $corners {
        dict set factors $corner [expr {[mim_capacitance [dict get $kit $corner] $side] / $unit}]
    }
    return $factors
}

# CAPACITOR PAIR

# Sense-node parasitic (F) at a passive corner, from one number or a dict of
# nom, low and high
proc lakesizer::equations::parasitic_at {parasitic corner} {
    if {[string is double -strict $parasitic]} {
        set value $parasitic
    } elseif {[catch {dict get $parasitic $corner} value]} {
        error "parasitic '$parasitic' is neither a number nor a dict holding $corner"
    }
    lakesizer::files::number $value "parasitic at $corner" 0
}

# Unit counts n1 and n2 of C1 and the drawn C2 for a unit (F). C1 must be a
# whole number of units, and the drawn C2 is the effective target less the
# nominal parasitic, rounded to the nearest count.
proc lakesizer::equations::counts {unit c1 target parasitic} {
    variable whole
    foreach {name value} [list unit $unit C1 $c1 "C2 target" $target] {
        positive $name $value
    }

    set exact [expr {$c1 / $unit}]
    set n1 [expr {round($exact)}]
    if {$n1 < 1 || abs($exact - $n1) > $whole} {
        error "C1 of [femto $c1] fF is not a whole number of [femto $unit] fF units\
            ([format %.3f $exact])"
    }

    set drawn [expr {$target - [parasitic_at $parasitic nom]}]
    if {$drawn <= 0} {
        error "a parasitic of [femto [parasitic_at $parasitic nom]] fF leaves no drawn C2\
            for an effective C2 of [femto $target] fF"
    }

    # A tie goes to the smaller count. The step rises faster towards cap-low
    # than it falls towards cap-high, so the lower C2 keeps more margin.
    set exact [expr {$drawn / $unit}]
    set n2 [expr {int(floor($exact))}]
    if {$exact - $n2 > 0.5 + $whole} {
        incr n2
    }
    if {$n2 < 1} {
        error "a drawn C2 of [femto $drawn] fF rounds to no [femto $unit] fF unit"
    }
    dict create n1 $n1 n2 $n2
}

# Effective C1 and C2 (F) and the pulse step (s) for every dc of steps at
# each passive corner. C1 and the drawn C2 scale by the corner's factor,
# and the parasitic and dc do not. The ratio is VTEST/|Vramp|.
proc lakesizer::equations::corner_steps {unit n1 n2 factors parasitic ratio tper steps} {
    variable corners
    set result [dict create]
    foreach corner $corners {
        if {![dict exists $factors $corner]} {
            error "no factor for the $corner passive corner"
        }
        set factor [dict get $factors $corner]
        positive "factor at $corner" $factor
        set c1 [expr {$factor * $n1 * $unit}]
        set c2 [expr {$factor * $n2 * $unit + [parasitic_at $parasitic $corner]}]
        set widths {}
        foreach dc $steps {
            if {[catch {step $c1 $c2 $tper $ratio 1.0 $dc} width]} {
                error "[femto $unit] fF unit at cap-$corner: $width"
            }
            lappend widths $width
        }
        dict set result $corner [dict create factor $factor c1 $c1 c2 $c2 steps $widths]
    }
    return $result
}

# One row a unit and passive corner, with the factors taken from the kit
proc lakesizer::equations::unit_choices {kit units c1 target parasitic ratio tper steps} {
    set rows {}
    foreach unit $units {
        set side [mim_side [dict get $kit nom] $unit]
        set counts [counts $unit $c1 $target $parasitic]
        dict with counts {}
        set table [corner_steps $unit $n1 $n2 [mim_factors $kit $unit] $parasitic $ratio $tper $steps]
        dict for {corner values} $table {
            lappend rows [dict merge [dict create unit $unit side $side n1 $n1 n2 $n2 \
                drawn [expr {$n2 * $unit}] corner $corner] $values]
        }
    }
    return $rows
}

# TABLE

# Header and formatted rows of the unit table
proc lakesizer::equations::table {rows steps} {
    set header {unit_ff side_um n1 n2 c2_drawn_ff corner factor c1_ff c2_eff_ff}
    foreach dc $steps {
        lappend header step_[format %g [expr {$dc * 1e15}]]ff_ns
    }
    set lines [list $header]
    foreach row $rows {
        set line [list [format %g [expr {[dict get $row unit] * 1e15}]] \
            [format %.3f [dict get $row side]] [dict get $row n1] [dict get $row n2] \
            [format %.1f [expr {[dict get $row drawn] * 1e15}]] cap_[dict get $row corner] \
            [format %.4f [dict get $row factor]] [format %.1f [expr {[dict get $row c1] * 1e15}]] \
            [format %.1f [expr {[dict get $row c2] * 1e15}]]]
        foreach width [dict get $row steps] {
            lappend line [format %.1f [expr {$width * 1e9}]]
        }
        lappend lines $line
    }
    return $lines
}

# Text of a table file: the generated line, comments and tab-separated rows
proc lakesizer::equations::table_text {source comments lines} {
    set text [list "# generated by lakesizer equations from $source and the kit's cap_mim_m3_1 corners"]
    foreach comment $comments {
        lappend text "# $comment"
    }
    foreach line $lines {
        lappend text [join $line \t]
    }
    return [join $text \n]\n
}

# Writes the solved divider as header lines and the unit table below them
proc lakesizer::equations::write_table {source comments rows steps path} {
    lakesizer::files::write_text $path [table_text $source $comments [table $rows $steps]]
}

# Rows of cells padded to their column widths, for the terminal
proc lakesizer::equations::aligned {lines} {
    set widths [lmap cell [lindex $lines 0] {string length $cell}]
    foreach line $lines {
        set widths [lmap cell $line width $widths {expr {max($width, [string length $cell])}}]
    }
    lmap line $lines {
        join [lmap cell $line width $widths {format %${width}s $cell}] {  }
    }
}

# STEP WINDOW

# Keys of one [[spec]] row of a limits file. Only the flat "key = value"
# lines of the row are read, which is all that a spec row holds.
proc lakesizer::equations::spec_row {path name} {
    set text [lakesizer::files::read_text $path "limits file"]
    set rows {}
    set row ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*\]} $line]} {
            if {$row ne ""} {
                lappend rows $row
            }
            # An empty dict reads as no row, so a spec row starts with a key of its own
            set row [expr {$line eq {[[spec]]} ? [dict create kind spec] : ""}]
            continue
        }
        if {$row ne "" && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            if {![regexp {^"([^"]*)"} $value -> value]} {
                regsub {\s*#.*$} $value {} value
            }
            dict set row $key $value
        }
    }
    if {$row ne ""} {
        lappend rows $row
    }

    set matches [lmap row $rows {
        if {![dict exists $row name] || [dict get $row name] ne $name} continue
        set row
    }]
    if {[llength $matches] == 0} {
        error "limits file $path has no spec row $name"
    }
    if {[llength $matches] > 1} {
        error "limits file $path holds spec row $name [llength $matches] times"
    }
    return [lindex $matches 0]
}

# Window of the 5 fF step as {min max} in s
proc lakesizer::equations::step_window {path} {
    variable window_row
    set row [spec_row $path $window_row]
    set limits {}
    foreach key {min max} {
        if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]} {
            error "limits file $path: spec row $window_row has no number $key"
        }
        lappend limits [dict get $row $key]
    }
    if {![dict exists $row unit] || [dict get $row unit] ne "ns"} {
        error "limits file $path: spec row $window_row is not given in ns"
    }
    lassign $limits low high
    if {$low >= $high} {
        error "limits file $path: spec row $window_row has min $low ns, not below its max $high ns"
    }
    list [expr {$low * 1e-9}] [expr {$high * 1e-9}]
}

# BINDING COMBINATIONS AND TRIM

proc lakesizer::equations::check_pair {c1} {
    variable pair
    variable whole
    set unit [dict get $pair unit]
    set n1 [dict get $pair n1]
    if {abs($c1 - $n1 * $unit) > $whole * $unit} {
        error "C1 of [femto $c1] fF is not the $n1 units of [femto $unit] fF of the capacitor pair"
    }
}

# Every charge point (from lakesizer::sense::load_points) at every passive
# corner, named POINT_PASSIVE, as rows of point, process, vdd, temp,
# passive and comparator_ff
proc lakesizer::equations::combinations {points} {
    variable corners
    set result [dict create]
    dict for {point row} $points {
        foreach passive $corners {
            set combination [dict create point $point passive $passive]
            foreach key {process vdd temp comparator_ff} {
                if {![dict exists $row $key]} {
                    error "point $point has no $key"
                }
                dict set combination $key [dict get $row $key]
            }
            dict set result ${point}_$passive $combination
        }
    }
    return $result
}

# The step grows with the comparator's charge and falls with the MIM factor,
# so the highest charge at cap-low gives the longest step (the ceiling
# combination) and the lowest charge at cap-high the shortest (the floor
# combination). Equal charges go to the point whose name sorts first, so
# the order of the rows does not change the choice.
proc lakesizer::equations::binding {points} {
    if {[dict size $points] == 0} {
        error "no SENSE charge points to choose the binding combinations from"
    }
    set pairs {}
    dict for {point row} $points {
        if {![dict exists $row comparator_ff] || ![lakesizer::sense::is_number [dict get $row comparator_ff]]} {
            error "point $point has no charge that is a number"
        }
        lappend pairs [list $point [dict get $row comparator_ff]]
    }
    set pairs [lsort -index 0 $pairs]
    set highest [lindex [lsort -real -decreasing -index 1 $pairs] 0 0]
    set lowest [lindex [lsort -real -increasing -index 1 $pairs] 0 0]
    dict create ceiling ${highest}_low floor ${lowest}_high
}

# Combination of every sign-off corner of a corner list, as combination ->
# corner
proc lakesizer::equations::signoff_combinations {corners} {
    set result [dict create]
    dict for {name row} $corners {
        dict set result [lakesizer::sense::point_of $name $row]_[dict get $row passive] $name
    }
    return $result
}

# Text of a combination for messages, such as "ss_1v0_m40c_low (ss, 1.0 V, -40 C, cap low)"
proc lakesizer::equations::described {name combination} {
    dict with combination {
        format "%s (%s, %.1f V, %g C, cap %s)" $name $process $vdd $temp $passive
    }
}

# Sign-off corner of each binding combination as a dict of bound ->
# corner, failing when the list of lakesizer sense holds none
proc lakesizer::equations::signoff_binding {binding combinations signoff} {
    set result [dict create]
    dict for {bound name} $binding {
        if {![dict exists $signoff $name]} {
            error "lakesizer::sense::corners holds no sign-off corner of the $bound combination\
                [described $name [dict get $combinations $name]]"
        }
        dict set result $bound [dict get $signoff $name]
    }
    return $result
}

# Effective C1 and C2 (F) and the step (s) for every dc of steps at every
# row of charges (corner or combination -> passive and comparator_ff), with
# a square trim of side (um) beside C2, or none for "". The units of C1 and
# C2 scale with the unit's factor at the row's passive corner and the trim
# with a factor for its own size, while the wiring (F), the fringe that
# extraction adds to every unit and the comparator's charge do not scale.
proc lakesizer::equations::crossing_steps {kit charges wiring ratio tper steps side} {
    variable pair
    variable fringe
    set unit [dict get $pair unit]
    set factors [mim_factors $kit $unit]
    set result [dict create]
    dict for {corner row} $charges {
        set passive [dict get $row passive]
        if {![dict exists $factors $passive]} {
            error "corner $corner has passive corner '$passive', not one of [join [dict keys $factors] {, }]"
        }
        set factor [dict get $factors $passive]
        set charge [expr {[dict get $row comparator_ff] * 1e-15}]
        set trim [expr {$side eq "" ? 0.0 : [mim_capacitance [dict get $kit $passive] $side]}]
        set c1 [expr {[dict get $pair n1] * ($factor * $unit + $fringe)}]
        set c2 [expr {[dict get $pair n2] * ($factor * $unit + $fringe) + $trim + $wiring + $charge}]
        set widths {}
        foreach dc $steps {
            if {[catch {step $c1 $c2 $tper $ratio 1.0 $dc} width]} {
                error "$corner: $width"
            }
            lappend widths $width
        }
        dict set result $corner [dict create passive $passive factor $factor charge $charge \
            trim $trim c1 $c1 c2 $c2 steps $widths]
    }
    return $result
}

# Distance (s) of a step inside the window, negative outside
proc lakesizer::equations::margin {width window} {
    lassign $window low high
    expr {min($width - $low, $high - $width)}
}

# Margin of the floor combination less that of the ceiling combination
proc lakesizer::equations::balance {kit charges wiring ratio tper window floor ceiling side} {
    variable window_step
    lassign $window low high
    set table [crossing_steps $kit [dict filter $charges key $floor $ceiling] $wiring $ratio $tper \
        [list $window_step] $side]
    set shortest [lindex [dict get $table $floor steps] 0]
    set longest [lindex [dict get $table $ceiling steps] 0]
    expr {($shortest - $low) - ($high - $longest)}
}

# Trim beside C2 that puts the floor combination as far above the window's
# min as the ceiling combination is below its max. Every step grows with C2,
# so the balance of the two margins grows with the trim and is found by
# bisection on the side of the square. When the floor already has the larger
# margin without a trim, none is drawn, because a trim cannot be negative.
# Returns a dict of side (um, "" for none), trim (F, nominal) and margins
# (row -> s of the 5 fF step at every row of charges), and fails when any
# row is left without a margin above zero.
proc lakesizer::equations::centre_trim {kit charges wiring ratio tper window floor ceiling} {
    variable pair
    variable window_step
    foreach name [list $floor $ceiling] {
        if {![dict exists $charges $name]} {
            error "the charges hold no row of the combination $name"
        }
    }

    # BISECTION ON THE SIDE
    set balance [list balance $kit $charges $wiring $ratio $tper $window $floor $ceiling]
    if {[{*}$balance ""] >= 0} {
        set side ""
    } else {
        set drawn [expr {[dict get $pair n2] * [dict get $pair unit]}]
        set low 0.0
        set high [mim_side [dict get $kit nom] $drawn]
        if {[{*}$balance $high] < 0} {
            error "no trim up to the drawn C2 ([femto $drawn] fF) brings $floor as far inside\
                the step window as $ceiling"
        }
        while {$high - $low > 1e-6} {
            set middle [expr {($low + $high) / 2.0}]
            if {[{*}$balance $middle] < 0} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set side $high
    }
    set trim [expr {$side eq "" ? 0.0 : [mim_capacitance [dict get $kit nom] $side]}]

    # MARGINS
    set table [crossing_steps $kit $charges $wiring $ratio $tper [list $window_step] $side]
    set margins [dict map {name values} $table {
        margin [lindex [dict get $values steps] 0] $window
    }]
    set outside [dict keys [dict filter $margins script {name value} {expr {$value <= 0}}]]
    if {[llength $outside]} {
        lassign $window low high
        set message [format "no trim keeps the %g fF step inside %g to %g ns at both binding combinations:\
            the best trim, %.2f fF, leaves a margin of %.2f ns at %s (floor) and %.2f ns at %s (ceiling)" \
            [expr {$window_step * 1e15}] [expr {$low * 1e9}] [expr {$high * 1e9}] [expr {$trim * 1e15}] \
            [expr {[dict get $margins $floor] * 1e9}] $floor [expr {[dict get $margins $ceiling] * 1e9}] $ceiling]
        set others [lmap name $outside {
            if {$name in [list $floor $ceiling]} continue
            set name
        }]
        if {[llength $others]} {
            append message ", and the step is outside the window at [join $others {, }]"
        }
        error $message
    }
    dict create side $side trim $trim margins $margins
}

# Header and formatted rows of the combination table, with the bound that a
# row sets (ceiling, floor or -) and the sign-off corner that holds it (or -)
proc lakesizer::equations::combination_table {table combinations steps margins binding signoff} {
    set header {combination point cap factor charge_ff trim_ff c1_ff c2_eff_ff}
    foreach dc $steps {
        lappend header step_[format %g [expr {$dc * 1e15}]]ff_ns
    }
    lappend header margin_ns bound signoff
    set bounds [lreverse $binding]
    set lines [list $header]
    dict for {name values} $table {
        set line [list $name [dict get $combinations $name point] [dict get $values passive] \
            [format %.4f [dict get $values factor]]]
        foreach key {charge trim} {
            lappend line [format %.2f [expr {[dict get $values $key] * 1e15}]]
        }
        foreach key {c1 c2} {
            lappend line [format %.1f [expr {[dict get $values $key] * 1e15}]]
        }
        foreach width [dict get $values steps] {
            lappend line [format %.1f [expr {$width * 1e9}]]
        }
        lappend line [format %.2f [expr {[dict get $margins $name] * 1e9}]]
        lappend line [expr {[dict exists $bounds $name] ? [dict get $bounds $name] : "-"}]
        lappend line [expr {[dict exists $signoff $name] ? [dict get $signoff $name] : "-"}]
        lappend lines $line
    }
    return $lines
}

# EXTRACTED CHARGES

# Charge in fF of the extracted comparator at every sign-off corner (a dict
# of corner -> row), read from signoff's spec/values.csv. Returns corner ->
# charge in the order of corners.
proc lakesizer::equations::extracted_charges {path corners} {
    variable charge_row
    set what "sign-off figures $path"
    set found [dict get [lakesizer::compare::signoff_values $path [list $charge_row]] $charge_row]

    dict for {corner figure} $found {
        if {![dict exists $corners $corner]} {
            error "$what line [dict get $figure line]: $charge_row at $corner, which is no sign-off corner\
                of lakesizer::sense::corners"
        }
    }
    set missing [lmap corner [dict keys $corners] {
        if {[dict exists $found $corner]} continue
        set corner
    }]
    if {[llength $missing]} {
        set noun [expr {[llength $missing] == 1 ? "corner" : "corners"}]
        error "$what have no extracted $charge_row at the sign-off $noun [join $missing {, }]"
    }

    set result [dict create]
    foreach corner [dict keys $corners] {
        set figure [dict get $found $corner]
        set where "$what line [dict get $figure line]"
        if {[dict get $figure unit] ne "fF"} {
            error "$where: $charge_row at $corner is given in '[dict get $figure unit]', not fF"
        }
        dict set result $corner [lakesizer::agree::charge [dict get $figure value] $where]
    }
    return $result
}

# Sign-off rows of a charge table with the extracted charge as comparator_ff
# and the schematic charge of the row's point as schematic_ff
proc lakesizer::equations::extracted_rows {signoff extracted} {
    dict map {corner row} $signoff {
        dict create point [lakesizer::sense::point_of $corner $row] passive [dict get $row passive] \
            schematic_ff [dict get $row comparator_ff] comparator_ff [dict get $extracted $corner]
    }
}

# Trim centred on the extracted charges of a values file, for a charge table
# read by lakesizer::sense::read_table. The binding combinations stay those
# of the schematic points even where the extracted charges would order the
# corners differently, because the 18 points are measured on the schematic
# only and the sign-off measures just its ten corners. Returns the dict of
# centre_trim with binding (bound -> corner) and rows added.
proc lakesizer::equations::extracted_trim {kit table path wiring ratio tper window} {
    set points [dict get $table point]
    set binding [signoff_binding [binding $points] [combinations $points] \
        [signoff_combinations $lakesizer::sense::corners]]
    set signoff [dict get $table signoff]
    set rows [extracted_rows $signoff [extracted_charges $path $signoff]]
    try {
        set centred [centre_trim $kit $rows $wiring $ratio $tper $window \
            [dict get $binding floor] [dict get $binding ceiling]]
    } on error message {
        error "extracted charges of $path: $message"
    }
    dict merge $centred [dict create binding $binding rows $rows]
}

# Header and formatted rows of the extracted table, one a sign-off corner
proc lakesizer::equations::extracted_table {table rows steps margins binding} {
    set header {corner point cap factor schematic_ff extracted_ff trim_ff c1_ff c2_eff_ff}
    foreach dc $steps {
        lappend header step_[format %g [expr {$dc * 1e15}]]ff_ns
    }
    lappend header margin_ns bound
    set bounds [lreverse $binding]
    set lines [list $header]
    dict for {corner values} $table {
        set row [dict get $rows $corner]
        set line [list $corner [dict get $row point] [dict get $values passive] \
            [format %.4f [dict get $values factor]] \
            [format %.2f [dict get $row schematic_ff]] [format %.2f [dict get $row comparator_ff]] \
            [format %.2f [expr {[dict get $values trim] * 1e15}]]]
        foreach key {c1 c2} {
            lappend line [format %.1f [expr {[dict get $values $key] * 1e15}]]
        }
        foreach width [dict get $values steps] {
            lappend line [format %.1f [expr {$width * 1e9}]]
        }
        lappend line [format %.2f [expr {[dict get $margins $corner] * 1e9}]]
        lappend line [expr {[dict exists $bounds $corner] ? [dict get $bounds $corner] : "-"}]
        lappend lines $line
    }
    return $lines
}

# SIGN-OFF CONFIGURATION

# The [[corner]] entries of a sign-off configuration as a list of dicts of
# name, process, vdd, temp, res, cap and line, the line of the entry's
# header. Only those entries are read, and the file's include is not
# followed. Every line of an entry must be "key = value", the six keys must
# each be there once, strings quoted and vdd and temp numbers, and res and
# cap must be passive corners.
proc lakesizer::equations::config_corners {path} {
    variable corners
    set what "sign-off configuration $path"
    set text [lakesizer::files::read_text $path "sign-off configuration"]
    set keys {name process vdd temp res cap}
    set number {[-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    set header {^\[(\[?)\s*([A-Za-z0-9_.-]+)\s*\](\]?)\s*(?:#.*)?$}

    set entries {}
    set entry ""
    set count 0
    foreach line [split $text \n] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }

        # TABLE HEADERS
        if {[string match {\[*} $line]} {
            set matched [regexp $header $line -> open table close]
            if {$matched && [string length $open] != [string length $close]} {
                set matched 0
            }
            if {!$matched && ($entry ne "" || [regexp {^\[\[?\s*corner} $line])} {
                error "$what line $count: '$line' is not a table header"
            }
            if {!$matched} {
                continue
            }
            if {$entry ne ""} {
                lappend entries [config_entry $entry $keys $what]
            }
            set entry [expr {$open eq "\[" && $table eq "corner" ? [dict create line $count] : ""}]
            continue
        }
        if {$entry eq ""} {
            continue
        }

        # KEYS OF A CORNER ENTRY
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(\S.*)$} $line -> key value]} {
            error "$what line $count: '$line' is not a key = value line of a \[\[corner\]\] entry"
        }
        if {[dict exists $entry $key]} {
            error "$what line $count: the \[\[corner\]\] entry holds $key twice"
        }
        switch -- $key {
            name - process - res - cap {
                if {![regexp {^"([^"\\]+)"\s*(?:#.*)?$} $value -> value]} {
                    error "$what line $count: $key is $value, not a quoted string"
                }
                if {$key in {res cap} && $value ni $corners} {
                    error "$what line $count: $key is '$value', not one of [join $corners {, }]"
                }
            }
            vdd - temp {
                if {![regexp "^($number)\\s*(?:#.*)?\$" $value -> value]} {
                    error "$what line $count: $key is $value, not a number"
                }
            }
        }
        dict set entry $key $value
    }
    if {$entry ne ""} {
        lappend entries [config_entry $entry $keys $what]
    }
    return $entries
}

proc lakesizer::equations::config_entry {entry keys what} {
    foreach key $keys {
        if {![dict exists $entry $key]} {
            error "$what line [dict get $entry line]: the \[\[corner\]\] entry has no $key"
        }
    }
    dict filter $entry key {*}$keys line
}

# Fails unless a corner of the configuration has the process, supply,
# temperature and cap corner of each binding combination. Returns a dict of
# bound -> name of that corner.
proc lakesizer::equations::check_config {path entries binding combinations} {
    set result [dict create]
    dict for {bound name} $binding {
        set combination [dict get $combinations $name]
        foreach entry $entries {
            if {[dict get $entry process] eq [dict get $combination process]
                    && [dict get $entry vdd] == [dict get $combination vdd]
                    && [dict get $entry temp] == [dict get $combination temp]
                    && [dict get $entry cap] eq [dict get $combination passive]} {
                dict set result $bound [dict get $entry name]
                break
            }
        }
        if {![dict exists $result $bound]} {
            error "sign-off configuration $path holds no corner of the $bound combination\
                [described $name $combination]"
        }
    }
    return $result
}
