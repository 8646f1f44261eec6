namespace eval lakesizer::files {}

# Whole text of a file. what names the file in the error.
proc lakesizer::files::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path is missing"
    }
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

# Writes through a temporary file, so a failed run never leaves half a file
proc lakesizer::files::write_text {path text} {
    lindex [write_all [list $path $text]] 0
}

# Writes a dict of path and text. Every file goes to a temporary name first
# and all are renamed only when all are written, so a failed run leaves none
# of the set. A path that names a folder is refused before anything is written.
proc lakesizer::files::write_all {files} {
    dict for {path text} $files {
        if {[file isdirectory $path]} {
            error "$path is a folder, not a file to write"
        }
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
