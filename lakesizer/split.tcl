package require math::statistics

namespace eval lakesizer::split {
    variable corners {tt 1.0 tt 1.2 ss 1.0 ss 1.2 ff 1.0 ff 1.2}
    variable defaults {samples 40 seed 1 seed2 2 jobs ""}
    variable most_samples 1000          ;# copies of the cell in one deck
    variable limit 0.85                 ;# least pair share of the offset variance
    variable referred {load}            ;# matched roles whose offset the pair must outweigh
    variable balance 0.01               ;# relative error allowed on the currents at balance
    variable huge 1e6                   ;# mult of the devices whose mismatch is switched off
    variable span 0.15                  ;# V, a trip point further out voids the run
    variable columns {corner vdd samples seed sigma_all_mv sigma_pair_mv pair_share predicted_share
        nominal_mv paired pass seed2 sigma_all_mv_seed2 sigma_pair_mv_seed2 share_seed2 paired_seed2}
}

# CELL VARIANTS

proc lakesizer::split::role_devices {sizes cell role} {
    if {![dict exists $sizes $cell devices]} {
        error "sizes have no devices of cell $cell"
    }
    set names {}
    dict for {name device} [dict get $sizes $cell devices] {
        if {[dict exists $device role] && [dict get $device role] eq $role} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        error "sizes of $cell have no device of role $role"
    }
    return $names
}

# The kit draws the threshold shift of a device as AGAUSS / sqrt(l w mult),
# while ngspice scales the current by m alone. Writing a device with a huge
# mult therefore removes its mismatch and leaves the bias point as it was.
proc lakesizer::split::variant {sizes cell name keep source} {
    variable huge
    set text [lakesizer::netlist::subcircuit $sizes $cell $source]
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^\.(subckt|ends) \S+(.*)$} $line -> keyword rest]} {
            set line ".$keyword $name$rest"
        } elseif {[regexp {^X(\S+) } $line -> device] && $device ni $keep} {
            if {![regsub { mult=\d+ } $line " mult=$huge " line]} {
                error "netlist line of $device in $cell has no mult"
            }
        }
        lappend lines $line
    }
    return [join $lines \n]\n
}

# DECK

# Every copy sits in its own servo loop: a VCVS drives INP from OUT so that
# OUT settles at VDD/2, and the operating point then holds the trip point of
# every copy at once. This gives the same trip point as a swept input (within
# a microvolt on this comparator) at a fraction of the time.
#
# copies lists the instance parameters of every copy ("" for none). The copy
# of reference comes last, so the draws of the copies before it do not change.
# draws lists {instance subckt} of the devices whose threshold draw is read.
proc lakesizer::split::deck {process vdd seed cell copies reference draws includes} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply $vdd is not a positive number"
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        error "seed $seed is not a whole number of 1 or more"
    }
    set lines [list "offset split of $cell at $process [format %g $vdd] V, seed $seed"]
    lappend lines ".lib [lakesizer::kit::library] $process"
    lappend lines ".option seed=$seed" ".temp 27" ".param vdd=$vdd"
    foreach path $includes {
        lappend lines ".include $path"
    }

    lappend lines "" "* SUPPLIES"
    lappend lines "vdd VDD 0 {vdd}" "vss VSS 0 0" "vinn INN 0 {vdd/4}" "vmid MID 0 {vdd/2}"

    lappend lines "" "* COPIES IN SERVO LOOPS"
    set index 0
    foreach parameters $copies {
        lappend lines "ib$index 0 IBIAS$index 1u" "es$index INP$index INN OUT$index MID -1"
        lappend lines [string trimright "xcopy$index VDD VSS INP$index INN IBIAS$index OUT$index $cell $parameters"]
        incr index
    }
    lappend lines "ibref 0 IBIASREF 1u" "esref INPREF INN OUTREF MID -1"
    lappend lines "xref VDD VSS INPREF INN IBIASREF OUTREF $reference"

    lappend lines "" ".control" "op"
    for {set index 0} {$index < [llength $copies]} {incr index} {
        lappend lines "let trip$index = v(INP$index) - v(INN)" "print trip$index"
        set count 0
        foreach draw $draws {
            lassign $draw instance subckt
            set vector [string tolower "@m.xcopy$index.$instance.m$subckt\[delvto\]"]
            lappend lines "let draw${index}_$count = $vector" "print draw${index}_$count"
            incr count
        }
    }
    lappend lines "let nominal = v(INPREF) - v(INN)" "print nominal"
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# LOG

proc lakesizer::split::parse {text samples draws what} {
    variable span
    set values [lakesizer::ngspice::values $text]
    set names {nominal}
    for {set index 0} {$index < $samples} {incr index} {
        lappend names trip$index
        for {set count 0} {$count < $draws} {incr count} {
            lappend names draw${index}_$count
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$what has no value $name"
        }
    }
    foreach name [lsearch -all -inline -regexp $names {^(trip|nominal)}] {
        set trip [dict get $values $name]
        if {abs($trip) > $span} {
            error "$what: $name is [format %.1f [expr {1000 * $trip}]] mV, so the comparator\
                did not trip within [format %g [expr {1000 * $span}]] mV"
        }
    }
    set trips {}
    set found {}
    for {set index 0} {$index < $samples} {incr index} {
        lappend trips [dict get $values trip$index]
        for {set count 0} {$count < $draws} {incr count} {
            lappend found [dict get $values draw${index}_$count]
        }
    }
    return [dict create trips $trips nominal [dict get $values nominal] draws $found]
}

# STATISTICS

# The same seed gives the same draw to the same instance in both decks when
# the draws read back agree
proc lakesizer::split::paired {full pair} {
    if {[llength $full] == 0 || [llength $full] != [llength $pair]} {
        return 0
    }
    foreach one $full other $pair {
        if {abs($one - $other) > 1e-9 * max(abs($one), abs($other), 1e-12)} {
            return 0
        }
    }
    return 1
}

# full and pair are the parsed decks. The spread is taken about the nominal
# trip point of each deck, which is the known mean of the mismatch. Paired
# samples give the share as a ratio of sums of squares, and unpaired samples
# as a ratio of sample variances.
proc lakesizer::split::statistics {full pair} {
    set samples [llength [dict get $full trips]]
    if {$samples < 2 || [llength [dict get $pair trips]] != $samples} {
        error "offset split needs the same number of 2 or more samples in both decks,\
            got $samples and [llength [dict get $pair trips]]"
    }
    set squares {}
    foreach parsed [list $full $pair] {
        set nominal [dict get $parsed nominal]
        set sum 0.0
        foreach trip [dict get $parsed trips] {
            set sum [expr {$sum + ($trip - $nominal) ** 2}]
        }
        lappend squares $sum
    }
    lassign $squares all only
    if {$all <= 0} {
        error "offset split: every sample trips at the nominal trip point, so there is no spread to split"
    }
    set matched [paired [dict get $full draws] [dict get $pair draws]]
    if {$matched} {
        set share [expr {$only / $all}]
    } else {
        set share [expr {[math::statistics::var [dict get $pair trips]]
            / [math::statistics::var [dict get $full trips]]}]
    }
    return [dict create samples $samples \
        sigma_all_mv [expr {1000 * sqrt($all / $samples)}] \
        sigma_pair_mv [expr {1000 * sqrt($only / $samples)}] \
        pair_share $share paired $matched \
        nominal_mv [expr {1000 * [dict get $full nominal]}]]
}

proc lakesizer::split::passes {share} {
    variable limit
    expr {$share >= $limit}
}

# MEASUREMENT

proc lakesizer::split::settings {given} {
    variable defaults
    variable most_samples
    set merged [lakesizer::files::merge_options $defaults $given split]
    if {[dict get $merged jobs] eq ""} {
        dict set merged jobs [lakesizer::files::cores]
    }
    foreach key {seed seed2} {
        set value [dict get $merged $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "split option $key is $value, not a whole number of 1 or more"
        }
    }
    dict set merged samples [lakesizer::files::count [dict get $merged samples] "split option samples" $most_samples]
    dict set merged jobs [lakesizer::files::count [dict get $merged jobs] "split option jobs" \
        $lakesizer::ngspice::most_jobs]
    if {[dict get $merged samples] < 2} {
        error "split needs at least 2 samples, got [dict get $merged samples]"
    }
    if {[dict get $merged seed2] == [dict get $merged seed]} {
        error "split seed2 is [dict get $merged seed2], the same as seed, so it would repeat the first run"
    }
    return $merged
}

proc lakesizer::split::corner_name {process vdd} {
    return ${process}_[string map {. v} [format %.1f $vdd]]
}

# Measures the pair share of one cell of a sizes dict with seed and again
# with seed2. Returns a list of row dicts, one a corner, in the order of
# selection. Only the share of seed decides pass, and the seed2 figures are
# carried in the same row under their own keys.
proc lakesizer::split::measure {sizes cell folder {given {}} {selection ""}} {
    variable corners
    set options [settings $given]
    if {$selection eq ""} {
        set selection $corners
    }
    if {[llength $selection] == 0 || [llength $selection] % 2} {
        error "corners must be pairs of process and supply, not '$selection'"
    }
    set samples [dict get $options samples]
    set runs [list "" [dict get $options seed] _seed2 [dict get $options seed2]]

    # NETLISTS
    set pair [role_devices $sizes $cell pair]
    set draws [lmap name $pair {
        set model [dict get $sizes $cell devices $name model]
        list x$name [dict get $lakesizer::netlist::models $model]
    }]
    file mkdir $folder
    set includes {}
    foreach {name keep} [list $cell [dict keys [dict get $sizes $cell devices]] \
            ${cell}_pair $pair ${cell}_nominal {}] {
        set path [file normalize [file join $folder $name.spice]]
        set channel [open $path w]
        puts -nonewline $channel [variant $sizes $cell $name $keep sizes]
        close $channel
        lappend includes $path
    }

    # DECKS
    set copies [lrepeat $samples ""]
    set decks [dict create]
    foreach {suffix seed} $runs {
        foreach {process vdd} $selection {
            set corner [corner_name $process $vdd]
            foreach {kind subckt} [list full $cell pair ${cell}_pair] {
                dict set decks ${corner}_$kind$suffix [deck ${process}_mm $vdd $seed $subckt $copies \
                    ${cell}_nominal $draws $includes]
            }
        }
    }
    set logs [lakesizer::ngspice::batch $folder $decks [dict get $options jobs]]

    set rows {}
    foreach {process vdd} $selection {
        set corner [corner_name $process $vdd]
        set row [dict create corner $process vdd $vdd]
        foreach {suffix seed} $runs {
            set parsed [dict create]
            foreach kind {full pair} {
                dict set parsed $kind [parse [dict get $logs ${corner}_$kind$suffix] $samples \
                    [llength $draws] "offset split log $corner $kind$suffix"]
            }
            set found [statistics [dict get $parsed full] [dict get $parsed pair]]
            if {$suffix eq ""} {
                set row [dict merge $row [dict create seed $seed] $found]
            } else {
                dict set row seed2 $seed
                foreach {key name} {sigma_all_mv sigma_all_mv sigma_pair_mv sigma_pair_mv
                        pair_share share paired paired} {
                    dict set row ${name}_seed2 [dict get $found $key]
                }
            }
        }
        lappend rows $row
    }
    return $rows
}

# PREDICTION

# Returns a dict of device -> l -> a_dvt (mV um)
proc lakesizer::split::load_pelgrom {path} {
    set text [lakesizer::files::read_text $path "Pelgrom table"]
    set table [dict create]
    foreach item [lakesizer::files::table_rows $text "Pelgrom table $path" {device l a_dvt}] {
        lassign $item number row
        foreach column {l a_dvt} {
            set value [dict get $row $column]
            if {![string is double -strict $value] || $value <= 0} {
                error "Pelgrom table $path line $number: $column '$value' is not a positive number"
            }
        }
        dict set table [dict get $row device] [dict get $row l] [dict get $row a_dvt]
    }
    if {[dict size $table] == 0} {
        error "Pelgrom table $path has no rows"
    }
    return $table
}

proc lakesizer::split::a_dvt {table device length where} {
    if {![dict exists $table $device]} {
        error "$where has no rows of $device"
    }
    dict for {listed value} [dict get $table $device] {
        if {abs($listed - $length) < 1e-9} {
            return $value
        }
    }
    error "$where has no $device row at L = $length um (it has L =\
        [join [lsort -real [dict keys [dict get $table $device]]] {, }] um)"
}

# Model and size of one role, taken from its first device after checking
# that every device of the role has the same size
proc lakesizer::split::role_size {sizes cell role} {
    set names [role_devices $sizes $cell $role]
    set first [dict get $sizes $cell devices [lindex $names 0]]
    set size [dict create]
    foreach key {model w l units} {
        if {![dict exists $first $key]} {
            error "device [lindex $names 0] of $cell has no $key"
        }
        dict set size $key [dict get $first $key]
    }
    foreach name [lrange $names 1 end] {
        foreach key {model w l units} {
            set value [dict get $sizes $cell devices $name $key]
            if {$value != [dict get $size $key]} {
                error "devices of role $role in $cell differ in $key ([lindex $names 0] has\
                    [dict get $size $key], $name has $value)"
            }
        }
    }
    return $size
}

# Threshold errors of the first stage referred to the input. The mirror
# load adds its error times its gm over the pair's gm, each taken from the
# spec's gm/ID and the current of one device at balance. The tail is common
# to both sides and the second stage is divided by the first stage's gain,
# so neither is counted.
proc lakesizer::split::predict {spec sizes cell pelgrom {where "Pelgrom table"}} {
    variable referred
    if {![dict exists $spec cells $cell roles]} {
        error "spec has no roles of $cell"
    }
    set entry [dict get $spec cells $cell]
    check_matched $entry $cell
    check_balance $entry $cell

    set sigma [dict create]
    foreach role [list pair {*}$referred] {
        if {![dict exists $entry roles $role gm_id]} {
            error "spec has no gm_id for role $role of $cell"
        }
        set size [role_size $sizes $cell $role]
        set coefficient [a_dvt $pelgrom [dict get $size model] [dict get $size l] $where]
        set area [expr {[dict get $size w] * [dict get $size l] * [dict get $size units]}]
        set gm [expr {[dict get $entry roles $role gm_id] * [balance_current $entry $role]}]
        dict set sigma $role [list [expr {$coefficient / sqrt($area)}] $gm]
    }

    lassign [dict get $sigma pair] pair pair_gm
    set result [dict create sigma_pair_mv $pair]
    set total [expr {$pair ** 2}]
    foreach role $referred {
        lassign [dict get $sigma $role] value gm
        set input [expr {$value * $gm / $pair_gm}]
        dict set result sigma_${role}_mv $input
        set total [expr {$total + $input ** 2}]
    }
    dict set result sigma_all_mv [expr {sqrt($total)}]
    dict set result share [expr {$pair ** 2 / $total}]
    return $result
}

# A role of two or more devices is a matched one, and every matched role
# must be the pair or one that predict refers to the input
proc lakesizer::split::check_matched {entry cell} {
    variable referred
    dict for {role settings} [dict get $entry roles] {
        if {[dict exists $settings units] && [dict size [dict get $settings units]] > 1
                && $role ni [list pair {*}$referred]} {
            error "role $role of $cell has matched devices, but the offset prediction refers only\
                [join [list pair {*}$referred] { and }] to the input"
        }
    }
}

# Current in uA of one device of a role with the inputs balanced, its unit
# current times its units
proc lakesizer::split::balance_current {entry role} {
    if {![dict exists $entry roles $role units]} {
        error "spec has no units for role $role"
    }
    set unit [lakesizer::size::unit_current $entry $role]
    set count [lindex [dict values [dict get $entry roles $role units]] 0]
    return [expr {$unit * $count}]
}

# At balance each pair device and each mirror device carries half of the
# tail. A spec whose ratios say otherwise would give predict the wrong gm.
proc lakesizer::split::check_balance {entry cell} {
    variable referred
    variable balance
    set half [expr {[balance_current $entry tail] / 2.0}]
    foreach role [list pair {*}$referred] {
        set current [balance_current $entry $role]
        if {abs($current - $half) > $balance * $half} {
            error [format "role %s of %s carries %.5g uA a device at balance, not half of the\
                %.5g uA tail" $role $cell $current [expr {2 * $half}]]
        }
    }
}

# TABLE

proc lakesizer::split::write_table {rows predicted path} {
    variable columns
    variable limit
    set lines [list "# generated by lakesizer split"]
    lappend lines "# sigma_all_mv and sigma_pair_mv are taken about the nominal trip point (nominal_mv)"
    lappend lines "# pair_share is the share of the input-referred offset variance held by the pair,\
        pass when it is at least $limit"
    lappend lines "# predicted_share comes from the tt Pelgrom table and the spec gm/ID of the pair and\
        the pMOS mirror, neglecting the tail and the second stage"
    lappend lines "# the columns ending in _seed2 repeat the measurement with seed seed2, for information,\
        and never gate"
    lappend lines [join $columns \t]
    foreach row $rows {
        set share [dict get $row pair_share]
        lappend lines [join [list [dict get $row corner] [format %.1f [dict get $row vdd]] \
            [dict get $row samples] [dict get $row seed] \
            [format %.3f [dict get $row sigma_all_mv]] [format %.3f [dict get $row sigma_pair_mv]] \
            [format %.4f $share] [format %.4f $predicted] \
            [format %.3f [dict get $row nominal_mv]] \
            [expr {[dict get $row paired] ? "yes" : "no"}] \
            [expr {[passes $share] ? "yes" : "no"}] \
            [dict get $row seed2] \
            [format %.3f [dict get $row sigma_all_mv_seed2]] \
            [format %.3f [dict get $row sigma_pair_mv_seed2]] \
            [format %.4f [dict get $row share_seed2]] \
            [expr {[dict get $row paired_seed2] ? "yes" : "no"}]] \t]
    }
    return [lakesizer::files::write_text $path [join $lines \n]\n]
}

# Corners whose pair share is below the limit, as "process vdd share"
proc lakesizer::split::failures {rows} {
    set failed {}
    foreach row $rows {
        if {![passes [dict get $row pair_share]]} {
            lappend failed [format "%s %.1f V (%.3f)" [dict get $row corner] [dict get $row vdd] \
                [dict get $row pair_share]]
        }
    }
    return $failed
}
