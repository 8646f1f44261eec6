namespace eval lakesizer::files {}

# Whole text of a file. what names the file in the error.
proc lakesizer::files::read_text {path what} {
    check_input $path $what
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of a tab-separated table whose first line that is neither blank nor a
# comment names the columns. Returns a list of {line row}, row a dict of
# column -> field. what names the table in the errors.
proc lakesizer::files::table_rows {text what columns} {
    set header {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        set fields [split $line \t]
        if {$header eq ""} {
            foreach column $columns {
                if {$column ni $fields} {
                    error "$what has no column $column"
                }
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$what line $number has [llength $fields] fields, the header has [llength $header]"
        }
        set row [dict create]
        foreach column $header value $fields {
            dict set row $column $value
        }
        lappend rows [list $number $row]
    }
    if {$header eq ""} {
        error "$what holds no header line"
    }
    return $rows
}

# An input file that exists, is no folder and can be read. The mode bits are
# read too, because root can read a file of mode 000.
proc lakesizer::files::check_input {path what} {
    if {$path eq ""} {
        error "$what is an empty path"
    }
    if {[file isdirectory $path]} {
        error "$what $path is a folder, not a file"
    }
    if {![file exists $path]} {
        error "$what $path is missing"
    }
    if {![file isfile $path]} {
        error "$what $path is not a plain file"
    }
    if {![file readable $path] || !([file attributes $path -permissions] & 0444)} {
        error "$what $path is not readable"
    }
    return $path
}

# A path to write: not empty, no folder, and no existing file that may not be
# written. file rename would replace a read-only file without a word, and
# root may write any file, so the mode bits are read as well.
proc lakesizer::files::check_output {path} {
    if {[string trim $path] eq ""} {
        error "the path to write is empty"
    }
    if {[file isdirectory $path]} {
        error "$path is a folder, not a file to write"
    }
    if {[file exists $path] && (![file writable $path] || !([file attributes $path -permissions] & 0222))} {
        error "$path is not writable, so it is not replaced"
    }
    return $path
}

# NUMBERS

# A finite number inside an optional range. what names the option or key in
# the error. NaN and Inf parse as doubles, so they are refused by name.
proc lakesizer::files::number {value what {least ""} {most ""}} {
    if {![string is double -strict $value]
        || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "$what is '$value', not a finite number"
    }
    if {$least ne "" && $value < $least} {
        error "$what is $value, below [range_text $least $most]"
    }
    if {$most ne "" && $value > $most} {
        error "$what is $value, above [range_text $least $most]"
    }
    return $value
}

proc lakesizer::files::range_text {least most} {
    if {$least ne "" && $most ne ""} {
        return "the range $least to $most"
    }
    if {$least ne ""} {
        return "the least value $least"
    }
    return "the greatest value $most"
}

# A count: a whole number from 1 up to a ceiling. The comparison is numeric,
# so a word or 1e12 never reaches a loop.
proc lakesizer::files::count {value what ceiling} {
    if {![regexp {^\s*\+?[0-9]+\s*$} $value]} {
        error "$what is '$value', not a whole number"
    }
    set value [scan [string trim $value] %lld]
    if {$value < 1 || $value > $ceiling} {
        error "$what is $value, outside 1 to $ceiling"
    }
    return $value
}

# Cores of this machine, the default of every -jobs
proc lakesizer::files::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "the core count could not be read from nproc"
    }
    return $count
}

# Writes through a temporary file, so a failed run never leaves half a file
proc lakesizer::files::write_text {path text} {
    lindex [write_all [list $path $text]] 0
}

# Writes a dict of path and text. Every file goes to a temporary name first
# and all are renamed only when all are written, so a failed run leaves none
# of the set. A path that names a folder is refused before anything is written.
proc lakesizer::files::write_all {files} {
    dict for {path text} $files {
        check_output $path
    }
    set written {}
    try {
        dict for {path text} $files {
            file mkdir [file dirname $path]
            set channel [open $path.tmp w]
            lappend written $path.tmp
            puts -nonewline $channel $text
            close $channel
        }
    } on error {message options} {
        file delete -force {*}$written
        return -options $options $message
    }
    dict for {path text} $files {
        file rename -force $path.tmp $path
    }
    return [dict keys $files]
}

# OPTIONS

# Options given as name-value pairs over a dict of defaults. what names the
# stage in the error, so an unknown or odd option never passes silently.
proc lakesizer::files::merge_options {defaults given what} {
    if {[llength $given] % 2} {
        error "$what options must be pairs of name and value"
    }
    set merged $defaults
    dict for {key value} $given {
        if {![dict exists $defaults $key]} {
            error "unknown $what option $key, expected one of [join [dict keys $defaults] {, }]"
        }
        dict set merged $key $value
    }
    return $merged
}
