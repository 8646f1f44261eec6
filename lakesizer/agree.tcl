namespace eval lakesizer::agree {
    variable row comparator_sense_charge
    # The extracted comparator carries its own wiring on INP, which puts the
    # folded comparator at 28.2 fF against 19.4 fF on the schematic at tt
    # 1.0 V (ratio 1.45). Extraction adds capacitance and removes none, so
    # the low side is held closer. Both bounds still fail a factor of 2.
    variable bounds {0.8 1.6}
}

# SIGN-OFF FIGURE

# The extracted figure of a row at one corner, from signoff's spec/values.csv.
# report.json keeps only the worst corner of a row, so it is not read.
proc lakesizer::agree::signoff_figure {path row corner} {
    set extracted {}
    set schematic 0
    foreach entry [lakesizer::compare::signoff_lines $path] {
        if {[dict get $entry row] ne $row || [dict get $entry where] ne $corner} {
            continue
        }
        if {[dict get $entry netlist] ne "layout"} {
            incr schematic
            continue
        }
        lappend extracted $entry
    }

    if {[llength $extracted] == 0 && $schematic} {
        error "sign-off figures $path hold $row at $corner only from the schematic, not the extracted netlist"
    }
    if {[llength $extracted] == 0} {
        error "sign-off figures $path have no $row at $corner"
    }
    if {[llength $extracted] > 1} {
        error "sign-off figures $path hold $row at $corner [llength $extracted] times"
    }
    set entry [lindex $extracted 0]
    return [charge [dict get $entry value] "sign-off figures $path line [dict get $entry line]"]
}

# SCHEMATIC FIGURE

# The comparator's charge at one corner, from the table of lakesizer sense
proc lakesizer::agree::schematic_figure {path corner} {
    set rows [lakesizer::sense::load_table $path]
    if {![dict exists $rows $corner]} {
        error "SENSE charge table $path has no corner $corner"
    }
    return [charge [dict get $rows $corner comparator_ff] "SENSE charge table $path, corner $corner"]
}

# A charge in fF, which must be a positive number because it divides
proc lakesizer::agree::charge {value what} {
    if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
        error "$what: charge '$value' is not a number"
    }
    if {$value <= 0} {
        error "$what: charge $value fF is not positive"
    }
    return $value
}

# COMPARISON

# Returns a dict of both figures and their ratio. Outside the bounds it
# fails with a message that carries all three.
proc lakesizer::agree::judge {signed schematic corner} {
    variable bounds
    lassign $bounds lowest highest
    set ratio [expr {double($signed) / $schematic}]
    set text [format "SENSE charge at %s: sign-off %.2f fF, schematic %.2f fF, ratio %.3f" \
        $corner $signed $schematic $ratio]
    if {$ratio < $lowest || $ratio > $highest} {
        error "$text, outside $lowest to $highest"
    }
    return [dict create signoff $signed schematic $schematic ratio $ratio text "$text (within $lowest to $highest)"]
}

proc lakesizer::agree::sense {values table corner} {
    variable row
    set signed [signoff_figure $values $row $corner]
    set schematic [schematic_figure $table $corner]
    return [judge $signed $schematic $corner]
}
