namespace eval lakesizer::ngspice {
    variable init {
        set ngbehavior=hsa
        set ng_nomodcheck
        set num_threads=1
        set numdgt=10
    }
    variable most_jobs 256              ;# ngspice processes at a time
}

# Runs one deck in its own folder and returns the log text. The folder gets
# its own .spiceinit, so the kit's hsa behaviour holds wherever we start from.
proc lakesizer::ngspice::run {folder name deck} {
    variable init
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file mkdir $folder
    set spiceinit [open [file join $folder .spiceinit] w]
    foreach line [split [string trim $init] \n] {
        puts $spiceinit [string trim $line]
    }
    close $spiceinit
    set path [file join $folder $name.sp]
    set out [open $path w]
    puts $out $deck
    close $out

    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec env SPICE_USERINIT_DIR=[pwd] ngspice -b $name.sp >& $name.log} message]
    cd $here
    set text [lakesizer::files::read_text $log "ngspice log"]
    if {$failed} {
        error "ngspice failed on $path: [first_error $text $message]"
    }
    set problem [first_error $text ""]
    if {$problem ne ""} {
        error "ngspice reported an error on $path: $problem"
    }
    return $text
}

proc lakesizer::ngspice::first_error {text fallback} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y(?!\s*=)|simulation\(s\) aborted|timestep too small|could not find a valid modelname|unable to open} $line]} {
            return [string trim $line]
        }
    }
    return $fallback
}

# Values printed as "name = number", last one wins
proc lakesizer::ngspice::values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

proc lakesizer::ngspice::check_corner {vdd temp} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply $vdd is not a positive number"
    }
    if {![string is double -strict $temp]} {
        error "temperature $temp is not a number"
    }
}

# Model, temperature, parameter and include lines of a deck at one corner.
# parameters is a dict of name and value that follow vdd on its line.
proc lakesizer::ngspice::corner_lines {process vdd temp parameters includes} {
    check_corner $vdd $temp
    set lines [list ".lib [lakesizer::kit::library] $process" ".temp [format %g $temp]"]
    lappend lines ".param [join [lmap {name value} [dict merge [list vdd $vdd] $parameters] {
        set pair $name=$value
    }]]"
    foreach path $includes {
        lappend lines ".include $path"
    }
    return $lines
}

# PARALLEL RUNS

proc lakesizer::ngspice::start {folder name deck} {
    set place [file normalize [file join $folder $name]]
    file mkdir $place
    set spiceinit [open [file join $place .spiceinit] w]
    foreach line [split [string trim $lakesizer::ngspice::init] \n] {
        puts $spiceinit [string trim $line]
    }
    close $spiceinit
    set channel [open [file join $place $name.sp] w]
    puts -nonewline $channel $deck
    close $channel

    # The child takes the working folder it is started in
    set here [pwd]
    cd $place
    try {
        set channel [open |[list env SPICE_USERINIT_DIR=$place ngspice -b $name.sp 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::collect $channel $name]
}

proc lakesizer::ngspice::collect {channel name} {
    variable output
    variable status
    variable running
    append output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    # Only a blocking close waits for ngspice and returns its exit status
    fconfigure $channel -blocking 1
    set status($name) [expr {[catch {close $channel} message] ? $message : ""}]
    incr running -1
}

# decks is a dict of name -> deck text. Each deck runs in folder/name, with at
# most jobs ngspice processes at a time (default: one a core), and the result
# is a dict of name -> log text.
proc lakesizer::ngspice::batch {folder decks {jobs ""}} {
    variable most_jobs
    variable output
    variable status
    variable running
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {$jobs eq ""} {
        set jobs [lakesizer::files::cores]
    }
    set jobs [lakesizer::files::count $jobs "-jobs" $most_jobs]
    array unset output
    array unset status
    set running 0
    set waiting [dict keys $decks]
    while {[llength $waiting] || $running} {
        if {[llength $waiting] && $running < $jobs} {
            set name [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set output($name) ""
            start $folder $name [dict get $decks $name]
            incr running
            continue
        }
        vwait [namespace current]::running
    }

    set logs [dict create]
    foreach name [dict keys $decks] {
        set path [file join $folder $name $name.sp]
        set channel [open [file join $folder $name $name.log] w]
        puts -nonewline $channel $output($name)
        close $channel
        if {$status($name) ne ""} {
            error "ngspice failed on $path: [first_error $output($name) $status($name)]"
        }
        set problem [first_error $output($name) ""]
        if {$problem ne ""} {
            error "ngspice reported an error on $path: $problem"
        }
        dict set logs $name $output($name)
    }
    return $logs
}
