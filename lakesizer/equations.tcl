namespace eval lakesizer::equations {
    variable corners {nom low high}     ;# passive corners of the kit's MIM model
    variable model sky130_fd_pr__cap_mim_m3_1
    variable whole 1e-6                 ;# of a unit, for C1 as a whole count
    variable pair {unit 62.5e-15 n1 8 n2 7}    ;# MIM unit in F, units of C1 and C2
    variable window_row pulse_step_5ff  ;# spec row of the step window
    variable window_step 5e-15          ;# F, the step that row holds
    variable crossings {floor ss_1v2_m40c ceiling ff_1v0_85c}    ;# held against min and max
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
    if {![string is double -strict $value] || $value < 0} {
        error "parasitic at $corner is '$value', not a capacitance of 0 F or more"
    }
    return $value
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

# CROSSINGS AND TRIM

proc lakesizer::equations::check_pair {c1} {
    variable pair
    variable whole
    set unit [dict get $pair unit]
    set n1 [dict get $pair n1]
    if {abs($c1 - $n1 * $unit) > $whole * $unit} {
        error "C1 of [femto $c1] fF is not the $n1 units of [femto $unit] fF of the capacitor pair"
    }
}

# Effective C1 and C2 (F) and the step (s) for every dc of steps at every
# corner of a charge table (from lakesizer::sense::load_table), with a square
# trim of side (um) beside C2, or none for "". The units of C1 and C2 scale
# with the unit's factor at the corner's passive corner and the trim with a
# factor for its own size, while the wiring (F) and the comparator's charge
# do not scale.
proc lakesizer::equations::crossing_steps {kit charges wiring ratio tper steps side} {
    variable pair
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
        set c1 [expr {$factor * [dict get $pair n1] * $unit}]
        set c2 [expr {$factor * [dict get $pair n2] * $unit + $trim + $wiring + $charge}]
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

# Margin of the floor crossing less that of the ceiling crossing
proc lakesizer::equations::balance {kit charges wiring ratio tper window side} {
    variable crossings
    variable window_step
    lassign $window low high
    set table [crossing_steps $kit $charges $wiring $ratio $tper [list $window_step] $side]
    set floor [lindex [dict get $table [dict get $crossings floor] steps] 0]
    set ceiling [lindex [dict get $table [dict get $crossings ceiling] steps] 0]
    expr {($floor - $low) - ($high - $ceiling)}
}

# Trim beside C2 that puts the floor crossing as far above the window's min
# as the ceiling crossing is below its max. Every step grows with C2, so the
# balance of the two margins grows with the trim and is found by bisection on
# the side of the square. When the floor crossing already has the larger
# margin without a trim, none is drawn, because a trim cannot be negative.
# Returns a dict of side (um, "" for none), trim (F, nominal) and margins
# (corner -> s of the 5 fF step at every corner), and fails when any corner
# is left without a margin above zero.
proc lakesizer::equations::centre_trim {kit charges wiring ratio tper window} {
    variable pair
    variable crossings
    variable window_step
    set floor [dict get $crossings floor]
    set ceiling [dict get $crossings ceiling]
    foreach corner [list $floor $ceiling] {
        if {![dict exists $charges $corner]} {
            error "the charges hold no row of the crossing $corner"
        }
    }

    # BISECTION ON THE SIDE
    set balance [list balance $kit [dict filter $charges key $floor $ceiling] $wiring $ratio $tper $window]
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
    set margins [dict map {corner values} $table {
        margin [lindex [dict get $values steps] 0] $window
    }]
    set outside [dict keys [dict filter $margins script {corner value} {expr {$value <= 0}}]]
    if {[llength $outside]} {
        lassign $window low high
        set message [format "no trim keeps the %g fF step inside %g to %g ns at both crossings:\
            the best trim, %.2f fF, leaves a margin of %.2f ns at %s and %.2f ns at %s" \
            [expr {$window_step * 1e15}] [expr {$low * 1e9}] [expr {$high * 1e9}] [expr {$trim * 1e15}] \
            [expr {[dict get $margins $floor] * 1e9}] $floor [expr {[dict get $margins $ceiling] * 1e9}] $ceiling]
        set others [lmap corner $outside {
            if {$corner in [list $floor $ceiling]} continue
            set corner
        }]
        if {[llength $others]} {
            append message ", and the step is outside the window at [join $others {, }]"
        }
        error $message
    }
    dict create side $side trim $trim margins $margins
}

# Header and formatted rows of a crossing table, with a margin column when
# margins are given
proc lakesizer::equations::crossing_table {table steps {margins ""}} {
    set header {corner passive factor charge_ff trim_ff c1_ff c2_eff_ff}
    foreach dc $steps {
        lappend header step_[format %g [expr {$dc * 1e15}]]ff_ns
    }
    if {$margins ne ""} {
        lappend header margin_ns
    }
    set lines [list $header]
    dict for {corner values} $table {
        set line [list $corner [dict get $values passive] [format %.4f [dict get $values factor]]]
        foreach key {charge trim} {
            lappend line [format %.2f [expr {[dict get $values $key] * 1e15}]]
        }
        foreach key {c1 c2} {
            lappend line [format %.1f [expr {[dict get $values $key] * 1e15}]]
        }
        foreach width [dict get $values steps] {
            lappend line [format %.1f [expr {$width * 1e9}]]
        }
        if {$margins ne ""} {
            lappend line [format %.2f [expr {[dict get $margins $corner] * 1e9}]]
        }
        lappend lines $line
    }
    return $lines
}
