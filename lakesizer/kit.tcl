namespace eval lakesizer::kit {
    variable name sky130A
    variable typical tt                 ;# library section whose model bins are read
    variable bins_read [dict create]    ;# library and device -> files, their stamp, bins
}

proc lakesizer::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

proc lakesizer::kit::library {} {
    variable name
    set path [file join [root] $name libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "kit library $path is missing"
    }
    return $path
}

proc lakesizer::kit::magicrc {} {
    variable name
    set path [file join [root] $name libs.tech magic $name.magicrc]
    if {![file readable $path]} {
        error "kit magicrc $path is missing"
    }
    return $path
}

# MODEL BINS

# Size and time of each file, so a cached read is taken only while its
# files are unchanged
proc lakesizer::kit::stamp {paths} {
    lmap path $paths {
        if {[catch {list [file size $path] [file mtime $path]} result]} {
            set result missing
        }
        set result
    }
}

# File of the typical section of a library that defines the device's
# subcircuit, and the text of that file
proc lakesizer::kit::model_file {device library} {
    variable typical
    set sections [lakesizer::corners::library $library]
    if {![dict exists $sections $typical]} {
        error "model library $library has no section $typical to read the bins of $device from"
    }
    set pattern "^\\.subckt\\s+sky130_fd_pr__${device}\\s"
    foreach file [dict get $sections $typical] {
        set path [file join [file dirname $library] $file]
        set text [lakesizer::files::read_text $path "kit model file"]
        if {[regexp -nocase -line $pattern $text]} {
            return [list $path $text]
        }
    }
    error "no file of section $typical of $library defines sky130_fd_pr__$device"
}

# Length and width bins in um of a device at the typical corner, as
# {lmin lmax wmin wmax} a bin in file order. The device's subcircuit names
# one model, whose binned cards model.1, model.2, ... hold the edges.
#
# The bins come from the files that the combined library includes, which
# are the models ngspice runs. The per-device files under libs.ref carry
# other bins (nfet_01v8_lvt up to 100 um) and are not read.
proc lakesizer::kit::length_bins {device {library ""}} {
    variable bins_read
    if {$library eq ""} {
        set library [library]
    }
    set key [list $library $device]
    if {[dict exists $bins_read $key]} {
        lassign [dict get $bins_read $key] paths stamp bins
        if {[stamp $paths] eq $stamp} {
            return $bins
        }
    }

    lassign [model_file $device $library] path text
    set subcircuit "^\\.subckt\\s+sky130_fd_pr__${device}\\s.*?^\\.ends"
    if {![regexp -nocase -lineanchor -- $subcircuit $text body]} {
        error "kit model file $path: sky130_fd_pr__$device has no .ends"
    }
    if {![regexp -nocase -line {^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+([A-Za-z_][A-Za-z0-9_]*)} $body -> model]} {
        error "kit model file $path: sky130_fd_pr__$device instantiates no transistor model"
    }

    # BINNED CARDS
    set pattern [format {^\.model\s+%s(?:\.\d+)?\s[^\n]*(?:\n\+[^\n]*)*} $model]
    set cards [regexp -all -inline -nocase -lineanchor $pattern $text]
    set bins [lmap card $cards {card_bin [string map {\n+ " "} $card] $path}]
    if {[llength $bins] == 0} {
        error "kit model file $path holds no card of $model for $device"
    }
    dict set bins_read $key [list [list $library $path] [stamp [list $library $path]] $bins]
    return $bins
}

# Bin edges of one model card in um, rounded to the nm
proc lakesizer::kit::card_bin {card path} {
    regexp {^\S+\s+(\S+)} $card -> name
    set edges {}
    foreach key {lmin lmax wmin wmax} {
        if {![regexp -nocase "\\m$key\\s*=\\s*(\\S+)" $card -> value]} {
            error "kit model file $path: card $name has no $key"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "kit model file $path: card $name has $key '$value', not a positive length"
        }
        lappend edges [expr {round($value * 1e9) / 1000.0}]
    }
    lassign $edges lmin lmax wmin wmax
    if {$lmin >= $lmax || $wmin >= $wmax} {
        error "kit model file $path: card $name has an empty bin"
    }
    return $edges
}

# Lengths in um that the kit models at every width, as a sorted list of
# {least most} intervals. Bins of one width row that do not meet leave a
# gap, and a length must lie in its interval at every width row.
proc lakesizer::kit::lengths {device {library ""}} {
    set rows [dict create]
    foreach bin [length_bins $device $library] {
        lassign $bin lmin lmax wmin wmax
        dict lappend rows [list $wmin $wmax] [list $lmin $lmax]
    }
    set covered {}
    set first 1
    dict for {row spans} $rows {
        set merged {}
        foreach span [lsort -real -index 0 $spans] {
            lassign $span least most
            if {[llength $merged] && $least <= [lindex $merged end 1]} {
                lset merged end 1 [expr {max([lindex $merged end 1], $most)}]
            } else {
                lappend merged $span
            }
        }
        if {$first} {
            set covered $merged
            set first 0
        } else {
            set covered [overlap $covered $merged]
        }
    }
    return $covered
}

# Intersection of two sorted lists of {least most} intervals
proc lakesizer::kit::overlap {first second} {
    set result {}
    foreach a $first {
        foreach b $second {
            set least [expr {max([lindex $a 0], [lindex $b 0])}]
            set most [expr {min([lindex $a 1], [lindex $b 1])}]
            if {$least <= $most} {
                lappend result [list $least $most]
            }
        }
    }
    return [lsort -real -index 0 $result]
}
