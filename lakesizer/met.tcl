package require json

namespace eval lakesizer::met {}

# KEYS

# NAME:CHECK:ITEM split as signoff splits it, on the first two colons only,
# because item names such as vgs:MNCB hold colons of their own
proc lakesizer::met::parts {key} {
    if {![regexp {^([^:]*):([^:]*)(?::(.*))?$} $key -> name check item]} {
        return {}
    }
    list $name $check $item
}

# Only * is a wildcard, since item names hold brackets
proc lakesizer::met::matches {pattern text} {
    string match [string map {\\ \\\\ ? \\? [ \\[ ] \\]} $pattern] $text
}

# Lines that are neither blank nor comments, as {number key note}
proc lakesizer::met::entries {text} {
    set entries {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> key note
        lappend entries [list $number $key $note]
    }
    return $entries
}

# MET LIST

# Rows of the met list as dicts of key, name, check, item and line
proc lakesizer::met::load_list {path} {
    set what "met list $path"
    set rows {}
    set lines [dict create]
    foreach entry [entries [lakesizer::files::read_text $path "met list"]] {
        lassign $entry number key
        lassign [parts $key] name check item
        if {$name eq "" || $check eq "" || $item eq ""} {
            error "$what line $number: '$key' is not a key NAME:CHECK:ITEM"
        }
        if {[string first * $key] >= 0} {
            error "$what line $number: '$key' holds a wildcard, and every row must be named on its own"
        }
        if {[dict exists $lines $key]} {
            error "$what lists $key twice, on lines [dict get $lines $key] and $number"
        }
        dict set lines $key $number
        lappend rows [dict create key $key name $name check $check item $item line $number]
    }
    if {![llength $rows]} {
        error "$what holds no key"
    }
    return $rows
}

# PENDING LIST

# Rows of signoff/pending as dicts of key, name, check, item and line. A key
# without an item stands for the whole check.
proc lakesizer::met::load_pending {path} {
    set rows {}
    foreach entry [entries [lakesizer::files::read_text $path "pending list"]] {
        lassign $entry number key
        lassign [parts $key] name check item
        if {$name eq "" || $check eq ""} {
            error "pending list $path line $number: '$key' is not a key NAME:CHECK or NAME:CHECK:ITEM"
        }
        lappend rows [dict create key $key name $name check $check item $item line $number]
    }
    return $rows
}

# A pending row under a configuration's file name also covers its variants
# (capsensor covers capsensor-dense). The * of signoff is taken in every part
# here, so a row that could hide a met row always counts.
proc lakesizer::met::covers {pending name check item} {
    set pending_name [dict get $pending name]
    if {![matches $pending_name $name] && [string first $pending_name- $name] != 0} {
        return 0
    }
    if {![matches [dict get $pending check] $check]} {
        return 0
    }
    set pending_item [dict get $pending item]
    expr {$pending_item eq "" || [matches $pending_item $item]}
}

# SIGN-OFF REPORTS

# A report as a dict of path, name and checks, checks a dict of check name
# and its items, each a dict holding at least name and status
proc lakesizer::met::load_report {path} {
    set what "sign-off report $path"
    set text [lakesizer::files::read_text $path "sign-off report"]
    # json::validate passes an empty text and several values in a row, so
    # the values are counted as well
    if {[catch {json::validate $text} valid] || !$valid
            || [catch {json::many-json2dict $text} values] || [llength $values] != 1} {
        error "$what is not JSON"
    }
    set report [lindex $values 0]
    if {[catch {dict size $report}] || [string index [string trim $text] 0] ne "\{"} {
        error "$what is not a JSON object"
    }
    if {![dict exists $report name] || [dict get $report name] eq ""} {
        error "$what has no name"
    }
    if {![dict exists $report checks] || [catch {dict size [dict get $report checks]} size] || !$size} {
        error "$what has no checks"
    }
    set checks [dict create]
    dict for {check result} [dict get $report checks] {
        if {[catch {dict exists $result items} present] || !$present} {
            error "$what has no items under checks.$check"
        }
        set items {}
        set number 0
        foreach item [dict get $result items] {
            incr number
            foreach field {name status} {
                if {[catch {dict exists $item $field} present] || !$present} {
                    error "$what has an item without $field under checks.$check (item $number)"
                }
            }
            if {![dict exists $item text]} {
                dict set item text ""
            }
            lappend items $item
        }
        dict set checks $check $items
    }
    dict create path $path name [dict get $report name] checks $checks
}

# Reports by their name. Two reports of one name would leave a row's
# verdict to the order of the paths, so they are refused.
proc lakesizer::met::load_reports {paths} {
    if {![llength $paths]} {
        error "no sign-off report given"
    }
    set reports [dict create]
    foreach path $paths {
        set report [load_report $path]
        set name [dict get $report name]
        if {[dict exists $reports $name]} {
            error "sign-off reports [dict get $reports $name path] and $path are both named $name"
        }
        dict set reports $name $report
    }
    return $reports
}

# JUDGEMENT

# Reasons that a listed row is not met now, empty when it is met
proc lakesizer::met::reasons {row reports pending pending_path} {
    dict with row {}
    set reasons {}

    # REPORT
    if {![dict exists $reports $name]} {
        lappend reasons "no sign-off report named $name was given"
    } else {
        set report [dict get $reports $name]
        set path [dict get $report path]
        if {![dict exists $report checks $check]} {
            lappend reasons "$path has no check $check"
        } else {
            set found 0
            foreach entry [dict get $report checks $check] {
                if {[dict get $entry name] ne $item} {
                    continue
                }
                set found 1
                set status [dict get $entry status]
                if {$status ne "pass"} {
                    set text [dict get $entry text]
                    lappend reasons "$status in $path[expr {$text eq "" ? "" : " ($text)"}]"
                }
            }
            if {!$found} {
                lappend reasons "$path has no item $item under checks.$check"
            }
        }
    }

    # PENDING LIST
    foreach entry $pending {
        if {[covers $entry $name $check $item]} {
            lappend reasons "stands in $pending_path as [dict get $entry key] (line [dict get $entry line])"
        }
    }
    return $reasons
}

# One result a listed row, sorted by key, as dicts of key, met and reasons
proc lakesizer::met::judge {rows reports pending pending_path} {
    set results {}
    foreach row [lsort -command [list apply {{a b} {
        string compare [dict get $a key] [dict get $b key]
    }}] $rows] {
        set reasons [reasons $row $reports $pending $pending_path]
        lappend results [dict create key [dict get $row key] met [expr {![llength $reasons]}] reasons $reasons]
    }
    return $results
}

proc lakesizer::met::lines {results} {
    set width 0
    foreach result $results {
        set width [expr {max($width, [string length [dict get $result key]])}]
    }
    lmap result $results {
        if {[dict get $result met]} {
            format "%-*s  met" $width [dict get $result key]
        } else {
            format "%-*s  FAILED: %s" $width [dict get $result key] [join [dict get $result reasons] "; "]
        }
    }
}

# Every file is read and checked before any row is judged, so a bad file
# stops the run with its own message and prints no verdicts.
proc lakesizer::met::check {list_path report_paths pending_path} {
    set rows [load_list $list_path]
    set reports [load_reports $report_paths]
    set pending [load_pending $pending_path]
    set results [judge $rows $reports $pending $pending_path]
    set failed 0
    foreach result $results {
        incr failed [expr {![dict get $result met]}]
    }
    dict create lines [lines $results] failed $failed total [llength $results]
}
