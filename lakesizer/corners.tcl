namespace eval lakesizer::corners {}

# Section names of the kit's combined model library, in file order. A
# section must close with its own .endl, so a cut or garbled file fails here
# instead of giving a short corner list.
proc lakesizer::corners::sections {{path ""}} {
    if {$path eq ""} {
        set path [lakesizer::kit::library]
    }
    set text [lakesizer::files::read_text $path "model library"]

    set found {}
    set open ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\.lib\s+(\S+)\s*$} $line -> name]} {
            if {$open ne ""} {
                error "$path line $number: section $name starts inside section $open"
            }
            set open $name
        } elseif {[regexp -nocase {^\.endl(?:\s+(\S+))?\s*$} $line -> name]} {
            if {$open eq ""} {
                error "$path line $number: .endl outside any section"
            }
            if {$name ne "" && $name ne $open} {
                error "$path line $number: .endl $name closes section $open"
            }
            lappend found $open
            set open ""
        }
    }
    if {$open ne ""} {
        error "$path: section $open has no .endl"
    }
    if {[llength $found] == 0} {
        error "$path holds no .lib section"
    }
    return $found
}

# Process sections that carry transistor corners, mismatch and Monte Carlo aside
proc lakesizer::corners::processes {sections} {
    lmap name $sections {
        if {[string match *_mm $name] || $name eq "mc"} continue
        set name
    }
}
