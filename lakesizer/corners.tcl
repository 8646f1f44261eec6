namespace eval lakesizer::corners {
    variable parts {process res cap}    ;# keys of a crossing corner
}

# Sections of the kit's combined model library in file order, each with the
# files it includes as written. A section must close with its own .endl, so
# a cut or garbled file fails here instead of giving a short corner list.
proc lakesizer::corners::library {{path ""}} {
    if {$path eq ""} {
        set path [lakesizer::kit::library]
    }
    set text [lakesizer::files::read_text $path "model library"]

    set found [dict create]
    set open ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\.lib\s+(\S+)\s*$} $line -> name]} {
            if {$open ne ""} {
                error "$path line $number: section $name starts inside section $open"
            }
            set open $name
            set includes {}
        } elseif {[regexp -nocase {^\.endl(?:\s+(\S+))?\s*$} $line -> name]} {
            if {$open eq ""} {
                error "$path line $number: .endl outside any section"
            }
            if {$name ne "" && $name ne $open} {
                error "$path line $number: .endl $name closes section $open"
            }
            dict set found $open $includes
            set open ""
        } elseif {$open ne "" && [regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> file]} {
            lappend includes $file
        }
    }
    if {$open ne ""} {
        error "$path: section $open has no .endl"
    }
    if {[dict size $found] == 0} {
        error "$path holds no .lib section"
    }
    return $found
}

proc lakesizer::corners::sections {{path ""}} {
    dict keys [library $path]
}

# Process sections that carry transistor corners, mismatch and Monte Carlo aside
proc lakesizer::corners::processes {sections} {
    lmap name $sections {
        if {[string match *_mm $name] || $name eq "mc"} continue
        set name
    }
}

# Corner of each kind (fet, res, cap) that a section takes, read from the
# names of the kit's parameters_KIND_CORNER.spice files that it includes
proc lakesizer::corners::parameters {includes} {
    set found [dict create]
    foreach file $includes {
        if {[regexp {(?:^|/)parameters_(fet|res|cap)_([A-Za-z0-9]+)\.spice$} $file -> kind corner]} {
            dict set found $kind $corner
        }
    }
    return $found
}

# Process sections of a parsed library whose res and cap are nominal. The
# kit's ll, hh, hl and lh sections hold tt transistors with a passive
# corner, so they are left out here.
proc lakesizer::corners::transistors {library} {
    set found {}
    foreach name [processes [dict keys $library]] {
        set passive [dict remove [parameters [dict get $library $name]] fet]
        if {[llength [lsearch -all -inline -not -exact [dict values $passive] nom]] == 0} {
            lappend found $name
        }
    }
    return $found
}

# Passive corners that the library's sections take for res and for cap
# alike, nom aside. signoff builds a crossing corner from the same
# parameter files.
proc lakesizer::corners::passives {library} {
    set seen [dict create res {} cap {}]
    foreach name [processes [dict keys $library]] {
        dict for {kind corner} [parameters [dict get $library $name]] {
            if {$kind ne "fet" && $corner ne "nom"} {
                dict lappend seen $kind $corner
            }
        }
    }
    set found {}
    foreach corner [dict get $seen res] {
        if {$corner ni $found && $corner in [dict get $seen cap]} {
            lappend found $corner
        }
    }
    return $found
}

# Transistor section of a corner entry: the entry itself, or the process of
# a crossing corner {process SECTION res CORNER cap CORNER}
proc lakesizer::corners::process_of {entry} {
    if {[llength $entry] == 1} {
        return [lindex $entry 0]
    }
    return [dict get $entry process]
}

# CHECK OF ONE ENTRY

# Empty when a corner entry is a transistor section of the library, or a
# transistor section with res and cap both at one passive corner, as
# signoff builds its crossings. Otherwise the reason, worded to follow
# "key corners".
proc lakesizer::corners::fault {entry {path ""}} {
    variable parts
    set library [library $path]
    if {[catch {llength $entry} count] || $count == 0} {
        return "entry '$entry' is neither a section name nor a dict of process, res and cap"
    }
    if {$count == 1} {
        set reason [section_fault $library [lindex $entry 0]]
        if {$reason ne ""} {
            return "names [lindex $entry 0], which $reason"
        }
        return ""
    }

    # CROSSING CORNER
    set at "entry {$entry}"
    if {$count % 2 || [dict size $entry] * 2 != $count} {
        return "$at is neither a section name nor a dict of process, res and cap"
    }
    foreach key [dict keys $entry] {
        if {$key ni $parts} {
            return "$at has the unknown key $key"
        }
    }
    foreach key $parts {
        if {![dict exists $entry $key]} {
            return "$at has no $key"
        }
    }
    set process [dict get $entry process]
    set reason [section_fault $library $process]
    if {$reason ne ""} {
        return "$at names process $process, which $reason"
    }
    set passives [passives $library]
    if {[llength $passives] == 0} {
        return "$at has res and cap, but the kit's library has no passive corner"
    }
    foreach key {res cap} {
        if {[dict get $entry $key] ni $passives} {
            return "$at has $key '[dict get $entry $key]', not [join $passives { or }]"
        }
    }
    if {[dict get $entry res] ne [dict get $entry cap]} {
        return "$at has res [dict get $entry res] and cap [dict get $entry cap];\
            they must be both [join $passives { or both }]"
    }
    return ""
}

proc lakesizer::corners::section_fault {library name} {
    if {$name in [transistors $library]} {
        return ""
    }
    if {![dict exists $library $name]} {
        return "the kit's library does not define"
    }
    if {[string match *_mm $name]} {
        return "is a mismatch section, not a process corner"
    }
    if {$name eq "mc"} {
        return "is the Monte Carlo section, not a process corner"
    }
    set own [dict merge {fet ? res ? cap ?} [parameters [dict get $library $name]]]
    dict with own {}
    if {$res eq $cap && $res in [passives $library]} {
        return "sets res $res and cap $cap itself; write it as {process $fet res $res cap $cap}"
    }
    return "sets res $res and cap $cap itself, a pair that signoff does not build"
}
