package require json
package require csv
package require sha256

namespace eval lakesizer::compare {
    variable columns {corner figure item predicted unit tolerance source}
    variable units {
        id uA vgs V vds V vth V vov V node V
        offset_sigma mV pair_share 1 delay ns current uA sense_charge fF
    }
    variable device_figures {id vgs vds vth vov}
    variable signoff_rows {
        offset_sigma comparator_offset_sigma
        delay        comparator_delay
        current      comparator_current
        sense_charge comparator_sense_charge
    }
    variable schematic_rows {
        delay comparator_delay
    }
    variable binding {tt_1v0 tt_1v2 ss_1v0 ss_1v2 ff_1v0 ff_1v2}
    variable cell_figures [list offset_sigma $binding pair_share $binding delay ss_1v0 current tt_1v2 \
        sense_charge [dict keys $lakesizer::sense::corners]]
    variable ports {VDD VSS INP INN IBIAS OUT}
    variable driven {VDD VSS INP INN}   ;# held by the deck's sources and servo
    variable servo 1000                 ;# gain from OUT to INP, as in benches/offset.sp
    variable span 0.15                  ;# V, a trip point further out voids the run
    variable pending_prefix lakesizer:predict:
}

# PREDICTED TABLE

# A tolerance as {ratio R} with R of 1 or more, or {abs A} with A of 0 or more
proc lakesizer::compare::tolerance {text what} {
    if {[llength $text] != 2} {
        error "$what: tolerance '$text' is not 'ratio R' or 'abs A'"
    }
    lassign $text kind limit
    if {$kind ni {ratio abs} || ![lakesizer::sense::is_number $limit]} {
        error "$what: tolerance '$text' is not 'ratio R' or 'abs A'"
    }
    if {($kind eq "ratio" && $limit < 1) || ($kind eq "abs" && $limit < 0)} {
        error "$what: tolerance '$text' is below [expr {$kind eq "ratio" ? 1 : 0}]"
    }
    return [list $kind $limit]
}

# Rows of predicted.tsv as dicts of its columns and the line number
proc lakesizer::compare::load_predicted {path} {
    variable columns
    variable units
    set what "predicted table $path"
    set text [lakesizer::files::read_text $path "predicted table"]
    set rows {}
    set seen [dict create]
    foreach entry [lakesizer::files::table_rows $text $what $columns] {
        lassign $entry number row
        set where "$what line $number"
        set corner [dict get $row corner]
        set figure [dict get $row figure]
        set item [dict get $row item]
        if {![dict exists $lakesizer::sense::corners $corner]} {
            error "$where: corner '$corner' is not one of [join [dict keys $lakesizer::sense::corners] {, }]"
        }
        if {![dict exists $units $figure]} {
            error "$where: figure '$figure' is not one of [join [dict keys $units] {, }]"
        }
        if {[dict get $row unit] ne [dict get $units $figure]} {
            error "$where: $figure is given in '[dict get $row unit]', not [dict get $units $figure]"
        }
        if {![lakesizer::sense::is_number [dict get $row predicted]]} {
            error "$where: predicted $figure of $item '[dict get $row predicted]' is not a number"
        }
        set limit [tolerance [dict get $row tolerance] $where]
        if {[lindex $limit 0] eq "ratio" && [dict get $row predicted] == 0} {
            error "$where: a prediction of 0 cannot be judged by a ratio"
        }
        set key [list $corner $figure $item]
        if {[dict exists $seen $key]} {
            error "$where: $figure of $item at $corner is listed again (first on line [dict get $seen $key])"
        }
        dict set seen $key $number
        dict set row tolerance $limit
        dict set row line $number
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$what holds no predicted figure"
    }
    return $rows
}

# Every figure that the table must hold for the cell, as "corner figure item"
# strings of those it lacks
proc lakesizer::compare::missing_predictions {rows cell_info cell} {
    variable binding
    variable device_figures
    variable cell_figures
    variable driven
    set present [dict create]
    foreach row $rows {
        dict set present [list [dict get $row corner] [dict get $row figure] [dict get $row item]] 1
    }
    set wanted {}
    foreach corner $binding {
        foreach device [dict keys [dict get $cell_info devices]] {
            foreach figure $device_figures {
                lappend wanted [list $corner $figure $device]
            }
        }
        foreach net [dict get $cell_info nets] {
            if {$net ni $driven} {
                lappend wanted [list $corner node $net]
            }
        }
    }
    dict for {figure corners} $cell_figures {
        foreach corner $corners {
            lappend wanted [list $corner $figure $cell]
        }
    }
    set missing {}
    foreach key $wanted {
        if {![dict exists $present $key]} {
            lappend missing [join $key]
        }
    }
    return $missing
}

# JUDGEMENT

# ratio R passes a measurement of the prediction's sign within a factor R of
# it either way, abs A a difference of at most A
proc lakesizer::compare::judge {predicted measured tolerance} {
    lassign $tolerance kind limit
    set difference [expr {$measured - $predicted}]
    set ratio [expr {$predicted == 0 ? "" : $measured / double($predicted)}]
    if {$kind eq "ratio"} {
        set pass [expr {$ratio ne "" && $ratio >= 1.0 / $limit && $ratio <= $limit}]
    } else {
        set pass [expr {abs($difference) <= $limit}]
    }
    return [dict create pass $pass ratio $ratio difference $difference]
}

# How far a judged row is from its prediction in its tolerance's terms: the
# factor either way for a ratio, with a wrong sign the furthest of all, and
# the size of the difference for abs
proc lakesizer::compare::distance {row} {
    if {[lindex [dict get $row tolerance] 0] eq "ratio"} {
        set ratio [dict get $row ratio]
        if {$ratio eq "" || $ratio <= 0} {
            return Inf
        }
        return [expr {max($ratio, 1.0 / $ratio)}]
    }
    return [expr {abs([dict get $row difference])}]
}

# The row furthest from its prediction of every figure kind, from rows that
# have a numeric measurement. The first of equal rows is kept.
proc lakesizer::compare::worst {results} {
    set found [dict create]
    foreach row $results {
        if {![dict exists $row difference]} {
            continue
        }
        set figure [dict get $row figure]
        set distance [distance $row]
        if {![dict exists $found $figure] || $distance > [dict get $found $figure distance]} {
            dict set found $figure [dict merge $row [dict create distance $distance]]
        }
    }
    return $found
}

# PENDING MISSES

# Rows of signoff/pending named lakesizer:predict:FIGURE or
# lakesizer:predict:FIGURE:ITEM, as a dict of key and reason
proc lakesizer::compare::pending_rows {path {prefix ""}} {
    variable pending_prefix
    if {$prefix eq ""} {
        set prefix $pending_prefix
    }
    set text [lakesizer::files::read_text $path "pending list"]
    set rows [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        if {[string match $prefix* $key]} {
            dict set rows $key $reason
        }
    }
    return $rows
}

proc lakesizer::compare::listed {pending figure item {prefix ""}} {
    variable pending_prefix
    if {$prefix eq ""} {
        set prefix $pending_prefix
    }
    foreach key [list $prefix$figure:$item $prefix$figure] {
        if {[dict exists $pending $key]} {
            return $key
        }
    }

    # An item of a row may be a pattern, such as MP* for every pMOS unit
    foreach key [lsort [dict keys $pending]] {
        if {[string match {*[*?]*} $key] && [string match $key $prefix$figure:$item]} {
            return $key
        }
    }
    return ""
}

# EVALUATION

# measured is a dict of {corner figure item} -> list of {value run where},
# and a figure with several measurements is judged against each of them.
# Returns the judged rows and the problems, each of which fails the
# comparison.
proc lakesizer::compare::evaluate {rows measured pending} {
    set results {}
    set problems {}
    set covered [dict create]
    foreach row $rows {
        set corner [dict get $row corner]
        set figure [dict get $row figure]
        set item [dict get $row item]
        set name "$corner $figure $item"
        set key [list $corner $figure $item]
        if {![dict exists $measured $key] || [llength [dict get $measured $key]] == 0} {
            dict set row result "no measurement"
            dict set row run ""
            lappend results $row
            lappend problems "$name has no measurement"
            continue
        }
        foreach measure [dict get $measured $key] {
            set judged $row
            set value [dict get $measure value]
            dict set judged run [dict get $measure run]
            dict set judged measured $value
            if {![lakesizer::sense::is_number $value]} {
                dict set judged result "not a number"
                lappend results $judged
                lappend problems "$name: measurement '$value' from [dict get $measure where] is not a number"
                continue
            }

            set judgement [judge [dict get $row predicted] $value [dict get $row tolerance]]
            set judged [dict merge $judged [dict remove $judgement pass]]
            if {[dict get $judgement pass]} {
                dict set judged result pass
            } elseif {[set pending_key [listed $pending $figure $item]] ne ""} {
                dict set judged result "listed miss"
                dict set judged pending $pending_key
                dict incr covered $pending_key
            } else {
                dict set judged result miss
                lappend problems [miss_text $judged]
            }
            lappend results $judged
        }
    }

    dict for {key reason} $pending {
        if {![dict exists $covered $key]} {
            lappend problems "signoff/pending lists $key, but no figure under it misses: remove the row"
        }
    }
    return [dict create results $results problems $problems]
}

# Measurements of found added to those of measured, keeping both where a
# figure has more than one
proc lakesizer::compare::gather {measured found} {
    dict for {key measures} $found {
        dict lappend measured $key {*}$measures
    }
    return $measured
}

proc lakesizer::compare::miss_text {row {label MISS}} {
    set unit [dict get $row unit]
    set text [format "%s %s %s %s outside %s: predicted %s, measured %s" $label \
        [dict get $row corner] [dict get $row figure] [dict get $row item] \
        [join [dict get $row tolerance]] [with_unit [dict get $row predicted] $unit] \
        [with_unit [dict get $row measured] $unit]]
    if {[lindex [dict get $row tolerance] 0] eq "ratio" && [dict get $row ratio] ne ""
            && [dict get $row ratio] <= 0} {
        append text ", of the wrong sign"
    }
    return "$text ([dict get $row run])"
}

proc lakesizer::compare::with_unit {value unit {format %.4g}} {
    set text [format $format $value]
    if {$unit ne "1"} {
        append text " $unit"
    }
    return $text
}

proc lakesizer::compare::distance_text {row} {
    if {[lindex [dict get $row tolerance] 0] eq "ratio"} {
        return [format "ratio %.3f" [dict get $row ratio]]
    }
    return "difference [with_unit [dict get $row difference] [dict get $row unit] %+.4g]"
}

# SIGN-OFF RUN

# The run as a dict of path, version, name, verdict, the spec rows that its
# checks.spec section holds, and the hashes of the inputs it read
proc lakesizer::compare::signoff_report {path} {
    set text [lakesizer::files::read_text $path "sign-off report"]
    if {[string trim $text] eq ""} {
        error "sign-off report $path is empty"
    }
    if {[catch {::json::json2dict $text} report] || [catch {dict size $report}]} {
        error "sign-off report $path is not a JSON object"
    }
    foreach key {version name verdict inputs} {
        if {![dict exists $report $key]} {
            error "sign-off report $path has no $key"
        }
    }
    if {[catch {dict exists $report checks spec items} present] || !$present} {
        error "sign-off report $path has no checks.spec section with its items"
    }
    set rows {}
    foreach item [dict get $report checks spec items] {
        if {[catch {dict get $item name} name]} {
            error "sign-off report $path has a checks.spec item without a name"
        }
        lappend rows $name
    }
    return [dict create path $path version [dict get $report version] name [dict get $report name] \
        verdict [dict get $report verdict] rows $rows inputs [dict get $report inputs]]
}

# Figures of a run that read other files than the tree holds now belong to
# another design, so every input must still carry the hash that signoff took
proc lakesizer::compare::check_inputs {report root} {
    set path [dict get $report path]
    if {[catch {dict size [dict get $report inputs]}]} {
        error "sign-off report $path has inputs that are not a list of files and hashes"
    }
    dict for {name hash} [dict get $report inputs] {
        set file [file join $root $name]
        if {![file isfile $file]} {
            error "sign-off report $path was made from $name, which is no longer there: run make signoff again"
        }
        if {[sha2::sha256 -hex -filename $file] ne $hash} {
            error "sign-off report $path was made from another $name than the tree holds: run make signoff again"
        }
    }
}

# Lines of signoff's spec/values.csv as dicts of row, where, value, unit,
# netlist and line, after the header and field counts are checked
proc lakesizer::compare::signoff_lines {path} {
    set text [lakesizer::files::read_text $path "sign-off figures"]
    set header ""
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [::csv::split $line]
        if {$header eq ""} {
            set header $fields
            foreach name {row where value unit netlist} {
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
        set entry [dict create line $number]
        foreach name {row where value unit netlist} {
            dict set entry $name [lindex $fields $column($name)]
        }
        lappend lines $entry
    }
    if {$header eq ""} {
        error "sign-off figures $path are empty"
    }
    return $lines
}

# Per-corner figures of the asked spec rows from spec/values.csv, as a dict of
# row -> corner -> {value unit line}. The corner is the first word of where.
# Only figures of the asked netlist kind are taken (layout for the extracted
# netlist, schematic), and a row that the file holds only from the other
# kind is refused.
proc lakesizer::compare::signoff_values {path rows {kind layout}} {
    set names {layout "the extracted netlist" schematic "the schematic"}
    if {![dict exists $names $kind]} {
        error "netlist kind '$kind' is not layout or schematic"
    }
    set found [dict create]
    set other [dict create]
    foreach entry [signoff_lines $path] {
        dict with entry {}
        if {$row ni $rows} {
            continue
        }
        if {![regexp {^([^\s,]+)} $where -> corner]} {
            error "sign-off figures $path line $line: where '$where' names no corner"
        }
        if {$netlist ne $kind} {
            dict set other $row $netlist
            continue
        }
        if {[dict exists $found $row $corner]} {
            error "sign-off figures $path hold $row at $corner twice (lines\
                [dict get $found $row $corner line] and $line)"
        }
        dict set found $row $corner [dict create value $value unit $unit line $line]
    }
    foreach row $rows {
        if {[dict exists $found $row]} {
            continue
        }
        if {[dict exists $other $row]} {
            set held [dict get $other $row]
            set held [expr {[dict exists $names $held] ? [dict get $names $held] : "netlist '$held'"}]
            error "sign-off figures $path hold $row only from $held, not [dict get $names $kind]"
        }
        error "sign-off figures $path have no row $row"
    }
    return $found
}

# Measurements of the predicted sign-off figures, keyed as in evaluate
proc lakesizer::compare::signoff_measurements {rows report_path values_path root} {
    variable signoff_rows
    set report [signoff_report $report_path]
    check_inputs $report $root
    set wanted {}
    foreach row $rows {
        set figure [dict get $row figure]
        if {[dict exists $signoff_rows $figure]} {
            set spec_row [dict get $signoff_rows $figure]
            if {$spec_row ni [dict get $report rows]} {
                error "sign-off report $report_path has no spec row $spec_row in checks.spec"
            }
            lappend wanted $spec_row
        }
    }
    set values [signoff_values $values_path [lsort -unique $wanted]]

    set measured [dict create]
    foreach row $rows {
        set figure [dict get $row figure]
        if {![dict exists $signoff_rows $figure]} {
            continue
        }
        set spec_row [dict get $signoff_rows $figure]
        set corner [dict get $row corner]
        if {![dict exists $values $spec_row $corner]} {
            continue
        }
        set entry [dict get $values $spec_row $corner]
        set where "$values_path line [dict get $entry line]"
        if {[dict get $entry unit] ne [dict get $row unit]} {
            error "sign-off figures $where give $spec_row in '[dict get $entry unit]',\
                the prediction is in [dict get $row unit]"
        }
        dict lappend measured [list $corner $figure [dict get $row item]] [dict create \
            value [dict get $entry value] run signoff where $where]
    }
    set label [format "signoff %s run of %s, %s (verdict %s)" [dict get $report version] \
        [dict get $report name] $report_path [dict get $report verdict]]
    return [dict create measured $measured run [list signoff $label]]
}

# SCHEMATIC RUN

# Lines of the subcircuit cell in a netlist, each with its words joined by
# one space, comments and blank lines left out
proc lakesizer::compare::subcircuit_lines {path cell what} {
    set text [lakesizer::files::read_text $path $what]
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} {
            continue
        }
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        }
        if {$inside} {
            lappend lines [join $words]
        }
        if {$inside && $keyword eq ".ends"} {
            return $lines
        }
    }
    error "$what $path holds no whole subcircuit $cell"
}

# Schematic figures of the predicted rows that a run of signoff sim
# --schematic measures, from its spec/values.csv. The run keeps its own copy
# of the netlist in netlists/, which must hold the same subcircuit as the
# netlist compared here, or the figures belong to another design.
proc lakesizer::compare::schematic_measurements {rows values_path netlist cell} {
    variable schematic_rows
    set wanted {}
    foreach row $rows {
        if {[dict exists $schematic_rows [dict get $row figure]]} {
            lappend wanted [dict get $schematic_rows [dict get $row figure]]
        }
    }
    set values [signoff_values $values_path [lsort -unique $wanted] schematic]

    set run_folder [file dirname [file dirname $values_path]]
    set copy [file join $run_folder netlists $cell.schematic.spice]
    set simulated [subcircuit_lines $copy $cell "netlist copy of the schematic run"]
    if {$simulated ne [subcircuit_lines $netlist $cell netlist]} {
        error "schematic run $run_folder simulated another $cell than $netlist holds: run signoff sim again"
    }

    set measured [dict create]
    set corners {}
    foreach row $rows {
        set figure [dict get $row figure]
        if {![dict exists $schematic_rows $figure]} {
            continue
        }
        set spec_row [dict get $schematic_rows $figure]
        set corner [dict get $row corner]
        if {![dict exists $values $spec_row $corner]} {
            error "schematic figures $values_path have no $spec_row at $corner"
        }
        set entry [dict get $values $spec_row $corner]
        set where "$values_path line [dict get $entry line]"
        if {[dict get $entry unit] ne [dict get $row unit]} {
            error "schematic figures $where give $spec_row in '[dict get $entry unit]',\
                the prediction is in [dict get $row unit]"
        }
        dict lappend measured [list $corner $figure [dict get $row item]] [dict create \
            value [dict get $entry value] run schematic where $where]
        lappend corners $corner
    }
    set label [format "signoff sim --schematic, %s at %s, %s" [join [lsort -unique $wanted] {, }] \
        [join [lsort -unique $corners] {, }] $values_path]
    return [dict create measured $measured run [list schematic $label]]
}

# OFFSET SPLIT

proc lakesizer::compare::split_measurements {path} {
    set what "offset split $path"
    set text [lakesizer::files::read_text $path "offset split"]
    set measured [dict create]
    set samples {}
    set seeds {}
    foreach entry [lakesizer::files::table_rows $text $what {corner vdd samples seed pair_share}] {
        lassign $entry number row
        if {![lakesizer::sense::is_number [dict get $row vdd]]} {
            error "$what line $number: vdd '[dict get $row vdd]' is not a number"
        }
        set corner [lakesizer::split::corner_name [dict get $row corner] [dict get $row vdd]]
        set key [list $corner pair_share capsensor_comparator]
        if {[dict exists $measured $key]} {
            error "$what holds corner $corner twice"
        }
        dict set measured $key [list [dict create value [dict get $row pair_share] run split \
            where "$path line $number"]]
        lappend samples [dict get $row samples]
        lappend seeds [dict get $row seed]
    }
    if {[dict size $measured] == 0} {
        error "$what holds no corner"
    }
    set label [format "make split, %s (%s samples, seed %s)" $path \
        [join [lsort -unique $samples] " and "] [join [lsort -unique $seeds] " and "]]
    return [dict create measured $measured run [list split $label]]
}

# OPERATING POINT

# Ports, devices and nets of one subcircuit of a netlist. A device is a dict
# of its subcircuit model and polarity, -1 for pMOS and 1 for nMOS.
proc lakesizer::compare::netlist_cell {path cell} {
    set text [lakesizer::files::read_text $path netlist]
    set ports ""
    set devices [dict create]
    set nets {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$keyword eq ".ends"} {
            break
        }
        if {![string match x* $keyword]} {
            continue
        }
        set model [lindex $words 5]
        if {![regexp {_([np])fet_} $model -> type]} {
            error "netlist $path: device [lindex $words 0] of $cell has model '$model', not an nfet or a pfet"
        }
        dict set devices [string range [lindex $words 0] 1 end] \
            [dict create model $model polarity [expr {$type eq "p" ? -1 : 1}]]
        foreach net [lrange $words 1 4] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    if {$ports eq ""} {
        error "netlist $path has no subcircuit $cell"
    }
    if {[dict size $devices] == 0} {
        error "netlist $path: subcircuit $cell holds no device"
    }
    return [dict create ports $ports devices $devices nets $nets]
}

proc lakesizer::compare::vector_name {figure item} {
    string tolower ${figure}_$item
}

# INP follows OUT through the same servo as benches/offset.sp, so the
# operating point is the trip point with OUT at VDD/2
proc lakesizer::compare::op_deck {corner netlist cell cell_info} {
    variable ports
    variable servo
    if {![dict exists $lakesizer::sense::corners $corner]} {
        error "corner $corner is not one of [join [dict keys $lakesizer::sense::corners] {, }]"
    }
    if {[lsort [dict get $cell_info ports]] ne [lsort $ports]} {
        error "$cell has ports [dict get $cell_info ports], expected [join $ports]"
    }
    set entry [dict get $lakesizer::sense::corners $corner]
    set lines [list "operating point of $cell at $corner, trip point held by a servo"]
    lappend lines ".lib [lakesizer::kit::library] [dict get $entry process]"
    lappend lines ".temp [dict get $entry temp]" ".param vdd=[dict get $entry vdd]"
    lappend lines ".include [file normalize $netlist]"

    lappend lines "" "* SUPPLIES AND INPUTS"
    lappend lines "vdd VDD 0 {vdd}" "vss VSS 0 0" "ibias 0 IBIAS 1u" "vtest INN 0 {vdd/4}" "vmid MID 0 {vdd/2}"
    lappend lines "xdut [join [dict get $cell_info ports]] $cell"
    lappend lines "eservo INP INN OUT MID -$servo"

    lappend lines "" ".control" "op" "let trip = v(inp) - v(inn)" "print trip"
    dict for {device info} [dict get $cell_info devices] {
        set instance [string tolower "@m.xdut.x$device.m[dict get $info model]"]
        foreach quantity {id vgs vds vth} {
            set name [vector_name $quantity $device]
            lappend lines "let $name = $instance\[$quantity\]" "print $name"
        }
    }
    foreach net [dict get $cell_info nets] {
        set name [vector_name node $net]
        set probe [expr {$net in [dict get $cell_info ports] ? $net : "xdut.$net"}]
        lappend lines "let $name = v([string tolower $probe])" "print $name"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Figures of an .op log as a dict of figure -> item -> value, in uA and V.
# ngspice prints a pMOS vgs, vds and vth as positive magnitudes, so they are
# turned to the kit's signs here. The id of a device written mult=N m=N
# already holds all N units.
proc lakesizer::compare::parse_op {text cell_info what} {
    variable span
    set values [lakesizer::ngspice::values $text]
    set wanted [list trip]
    dict for {device info} [dict get $cell_info devices] {
        foreach quantity {id vgs vds vth} {
            lappend wanted [vector_name $quantity $device]
        }
    }
    foreach net [dict get $cell_info nets] {
        lappend wanted [vector_name node $net]
    }
    foreach name $wanted {
        if {![dict exists $values $name]} {
            error "$what has no value $name"
        }
    }
    set trip [dict get $values trip]
    if {abs($trip) > $span} {
        error "$what: the comparator did not trip within [format %g [expr {1000 * $span}]] mV\
            (INP - INN is [format %.1f [expr {1000 * $trip}]] mV)"
    }

    set figures [dict create]
    dict for {device info} [dict get $cell_info devices] {
        set sign [dict get $info polarity]
        foreach quantity {vgs vds vth} {
            set $quantity [expr {$sign * [dict get $values [vector_name $quantity $device]]}]
            dict set figures $quantity $device [set $quantity]
        }
        dict set figures id $device [expr {1e6 * abs([dict get $values [vector_name id $device]])}]
        dict set figures vov $device [expr {$vgs - $vth}]
    }
    foreach net [dict get $cell_info nets] {
        dict set figures node $net [dict get $values [vector_name node $net]]
    }
    return $figures
}

# One ngspice run per corner, in folder/CORNER with one thread, up to jobs
# of them at a time
proc lakesizer::compare::op_measurements {corners netlist cell cell_info folder {jobs ""}} {
    set decks [dict create]
    foreach corner $corners {
        dict set decks $corner [op_deck $corner $netlist $cell $cell_info]
    }
    set logs [lakesizer::ngspice::batch $folder $decks $jobs]

    set measured [dict create]
    set runs {}
    foreach corner $corners {
        set place [file join $folder $corner]
        set path [file join $place $corner.log]
        set figures [parse_op [dict get $logs $corner] $cell_info "operating point log $path"]
        dict for {figure items} $figures {
            dict for {item value} $items {
                dict lappend measured [list $corner $figure $item] \
                    [dict create value $value run "op $corner" where $path]
            }
        }
        lappend runs "op $corner" "ngspice .op of $netlist at $corner, [file join $place $corner.sp]"
    }
    return [dict create measured $measured runs $runs]
}

# REPORT

proc lakesizer::compare::cell_text {row column} {
    switch -- $column {
        predicted {
            set unit [dict get $row unit]
            return [expr {$unit eq "1" ? [dict get $row predicted] : "[dict get $row predicted] $unit"}]
        }
        measured {
            if {![dict exists $row measured]} {
                return ""
            }
            set value [dict get $row measured]
            return [expr {[lakesizer::sense::is_number $value] ? [with_unit $value [dict get $row unit]] : $value}]
        }
        ratio {
            if {![dict exists $row ratio] || [dict get $row ratio] eq ""} {
                return ""
            }
            return [format %.3f [dict get $row ratio]]
        }
        tolerance {
            return [join [dict get $row tolerance]]
        }
        default {
            return [dict get $row $column]
        }
    }
}

proc lakesizer::compare::table_lines {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

proc lakesizer::compare::report_text {predicted_path cell evaluation runs pending} {
    set results [dict get $evaluation results]
    set counts [dict create pass 0 "listed miss" 0]
    foreach row $results {
        dict incr counts [dict get $row result]
    }

    set lines [list "<!-- generated by lakesizer compare from $predicted_path, do not edit -->"]
    lappend lines "# $cell, measured against predicted" ""
    lappend lines "Every figure that `lakesizer predict` writes for $cell is paired here with its\
        measurement and judged by the tolerance of its kind from the spec. The bias points come\
        from an ngspice `.op` of the committed schematic, with INN at VDD/4 and INP on the servo\
        of the offset bench, so that OUT sits at VDD/2. The pair share comes from `make split`,\
        and the offset, delay, current and SENSE charge from the sign-off run on the extracted\
        netlist. The delay is judged a second time against the schematic run of `signoff sim\
        --schematic`, and each run has a row of its own. A listed miss is one that\
        `signoff/pending` names with its reason." ""
    set count_rows {}
    dict for {result count} $counts {
        lappend count_rows [list $result $count]
    }
    lappend count_rows [list all [llength $results]]
    lappend lines {*}[table_lines {result figures} $count_rows] ""

    lappend lines "## Runs" ""
    set run_rows {}
    foreach {label text} $runs {
        lappend run_rows [list $label $text]
    }
    lappend lines {*}[table_lines {run {made by}} $run_rows] ""

    lappend lines "## Worst figure of each kind" ""
    set worst_rows {}
    dict for {figure row} [worst $results] {
        lappend worst_rows [list $figure [join [dict get $row tolerance]] [distance_text $row] \
            "[dict get $row corner] [dict get $row item]" [dict get $row result]]
    }
    lappend lines {*}[table_lines {figure tolerance worst at result} $worst_rows] ""

    set columns {figure item predicted measured ratio tolerance result run}
    foreach corner [dict keys $lakesizer::sense::corners] {
        set corner_rows {}
        foreach row $results {
            if {[dict get $row corner] eq $corner} {
                lappend corner_rows [lmap column $columns {cell_text $row $column}]
            }
        }
        if {[llength $corner_rows]} {
            lappend lines "## $corner" "" {*}[table_lines $columns $corner_rows] ""
        }
    }

    set listed_rows {}
    dict for {key reason} $pending {
        lappend listed_rows [list $key $reason]
    }
    if {[llength $listed_rows]} {
        lappend lines "## Listed misses" "" {*}[table_lines {row reason} $listed_rows] ""
    }
    return [join $lines \n]
}

# COMMAND

# settings holds predicted, signoff, values, schematic-values, split,
# netlist, cell, pending, folder and out. Returns the lines to print, and
# fails after writing the report when any figure misses or lacks a
# measurement.
proc lakesizer::compare::run {settings} {
    variable signoff_rows
    variable schematic_rows
    variable device_figures
    set cell [dict get $settings cell]
    set predicted_path [dict get $settings predicted]
    set rows [load_predicted $predicted_path]
    set netlist [dict get $settings netlist]
    set cell_info [netlist_cell $netlist $cell]
    set missing [missing_predictions $rows $cell_info $cell]
    if {[llength $missing]} {
        error "predicted table $predicted_path lacks [llength $missing] figures:\
            [join [lrange $missing 0 9] {, }][expr {[llength $missing] > 10 ? ", ..." : ""}]"
    }
    set pending [pending_rows [dict get $settings pending]]

    # MEASUREMENTS
    set figures [lsort -unique [lmap row $rows {dict get $row figure}]]
    set measured [dict create]
    set runs {}
    set signoff_figures [lmap figure $figures {
        expr {[dict exists $signoff_rows $figure] ? $figure : [continue]}
    }]
    if {[llength $signoff_figures]} {
        set found [signoff_measurements $rows [dict get $settings signoff] [dict get $settings values] \
            $lakesizer::root]
        set measured [gather $measured [dict get $found measured]]
        lappend runs {*}[dict get $found run]
    }
    if {[llength [lmap figure $figures {expr {[dict exists $schematic_rows $figure] ? $figure : [continue]}}]]} {
        set found [schematic_measurements $rows [dict get $settings schematic-values] $netlist $cell]
        set measured [gather $measured [dict get $found measured]]
        lappend runs {*}[dict get $found run]
    }
    if {"pair_share" in $figures} {
        set found [split_measurements [dict get $settings split]]
        set measured [gather $measured [dict get $found measured]]
        lappend runs {*}[dict get $found run]
    }
    set op_corners {}
    foreach corner [dict keys $lakesizer::sense::corners] {
        foreach row $rows {
            if {[dict get $row corner] eq $corner && [dict get $row figure] in [list {*}$device_figures node]} {
                lappend op_corners $corner
                break
            }
        }
    }
    if {[llength $op_corners]} {
        set jobs [expr {[dict exists $settings jobs] ? [dict get $settings jobs] : ""}]
        set found [op_measurements $op_corners $netlist $cell $cell_info [dict get $settings folder] $jobs]
        set measured [gather $measured [dict get $found measured]]
        lappend runs {*}[dict get $found runs]
    }

    # JUDGEMENT AND REPORT
    set evaluation [evaluate $rows $measured $pending]
    set out [lakesizer::files::write_text [dict get $settings out] \
        [report_text $predicted_path $cell $evaluation $runs $pending]]
    set lines {}
    foreach row [dict get $evaluation results] {
        if {[dict get $row result] eq "listed miss"} {
            lappend lines "[miss_text $row LISTED] ([dict get $row pending])"
        }
    }
    dict for {figure row} [worst [dict get $evaluation results]] {
        lappend lines [format "worst %-13s %-22s at %s %s, %s" $figure [distance_text $row] \
            [dict get $row corner] [dict get $row item] [dict get $row result]]
    }
    lappend lines "wrote $out"
    set problems [dict get $evaluation problems]
    if {[llength $problems]} {
        puts [join $lines \n]
        flush stdout
        error "[llength $problems] problems in [llength $rows] predicted figures:\n  [join $problems "\n  "]"
    }
    lappend lines "all [llength $rows] predicted figures agree with their measurements or are listed misses"
    return $lines
}
