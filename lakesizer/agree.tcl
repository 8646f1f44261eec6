package require csv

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
    set text [lakesizer::files::read_text $path "sign-off figures"]
    set header ""
    set extracted {}
    set schematic 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [::csv::split $line]
        if {$header eq ""} {
            set header $fields
            foreach name {row where value netlist} {
                set column($name) [lsearch -exact $header $name]
                if {$column($name) < 0} {
                    error "sign-off figures $path have no column $name"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "sign-off figures $path line $number: [llength $fields] fields, expected [llength $header]"
        }
        if {[lindex $fields $column(row)] ne $row || [lindex $fields $column(where)] ne $corner} {
            continue
        }
        if {[lindex $fields $column(netlist)] ne "layout"} {
            incr schematic
            continue
        }
        lappend extracted [list $number [lindex $fields $column(value)]]
    }

    if {$header eq ""} {
        error "sign-off figures $path are empty"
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
    lassign [lindex $extracted 0] number value
    return [charge $value "sign-off figures $path line $number"]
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
