source [file join [file dirname [file normalize [info script]]] common.tcl]

# Loads the minimal case, applies one change, and validates the result
proc changed_spec {args} {
    set spec [lakesizer::spec::load [case_path spec_minimal.tcl]]
    foreach {path value} $args {
        if {$value eq "-unset"} {
            dict unset spec {*}$path
        } else {
            dict set spec {*}$path $value
        }
    }
    lakesizer::spec::validate $spec test
}

# GOOD CASES
test spec-1.0 {the minimal case loads} -body {
    dict get [lakesizer::spec::load [case_path spec_minimal.tcl]] block
} -result testblock

test spec-1.1 {the design spec loads} -body {
    dict get [lakesizer::spec::load [file join $project designs capsensor spec.tcl]] block
} -result capsensor

test spec-1.2 {pfet_01v8_lvt at exactly 0.35 um passes} -body {
    dict get [changed_spec {cells testcell roles pair l} 0.35] block
} -result testblock

test spec-1.3 {nfet_03v3_nvt at 0.9 um passes} -body {
    dict get [changed_spec {cells testcell roles follower l} 0.9] block
} -result testblock

# MISSING AND UNKNOWN KEYS
foreach key {block kit supply corners temperatures devices cells} {
    test spec-2.$key "missing key $key fails" -body {
        changed_spec [list $key] -unset
    } -returnCodes error -match glob -result "*key $key is missing"
}

test spec-2.unknown {unknown key fails} -body {
    changed_spec {vdd} 1.0
} -returnCodes error -match glob -result "*key vdd is unknown"

test spec-2.role-l {role without a length fails} -body {
    changed_spec {cells testcell roles load l} -unset
} -returnCodes error -match glob -result "*role load: key l is missing"

test spec-2.role-device {role without a device fails} -body {
    changed_spec {cells testcell roles load device} -unset
} -returnCodes error -match glob -result "*role load: key device is missing"

# WRONG TYPES
test spec-3.0 {supply bound that is not a number fails} -body {
    changed_spec {supply min} one
} -returnCodes error -match glob -result "*key supply min is 'one', not a number"

test spec-3.1 {length that is not a number fails} -body {
    changed_spec {cells testcell roles pair l} long
} -returnCodes error -match glob -result "*key l is 'long', not a number"

test spec-3.2 {temperature that is not a number fails} -body {
    changed_spec {temperatures} {27 hot}
} -returnCodes error -match glob -result "*key temperatures holds 'hot', not a number"

test spec-3.3 {supply that is not a dict fails} -body {
    changed_spec {supply} {1.0 to 1.2}
} -returnCodes error -match glob -result "*key supply must be a dict with min and max"

test spec-3.4 {roles that are not a dict fail} -body {
    changed_spec {cells testcell roles} {pair}
} -returnCodes error -match glob -result "*cell testcell key roles is not a dict"

# SUPPLY RANGE
test spec-4.0 {supply just under 1.0 V fails} -body {
    changed_spec {supply min} 0.99
} -returnCodes error -match glob -result "*supply min is 0.99 V, outside 1.0 to 1.2 V"

test spec-4.1 {supply just over 1.2 V fails} -body {
    changed_spec {supply max} 1.21
} -returnCodes error -match glob -result "*supply max is 1.21 V, outside 1.0 to 1.2 V"

test spec-4.2 {min above max fails} -body {
    changed_spec {supply} {min 1.2 max 1.1}
} -returnCodes error -match glob -result "*supply has min above max"

# DEVICES AND LENGTHS
test spec-5.0 {device outside the set fails} -body {
    changed_spec {devices} {nfet_01v8_lvt pfet_01v8_lvt nfet_01v8}
} -returnCodes error -match glob -result "*key devices names nfet_01v8, outside the device set*"

test spec-5.1 {role with a device outside the spec's set fails} -body {
    changed_spec {cells testcell roles load device} pfet_01v8_hvt
} -returnCodes error -match glob -result "*role load: key device names pfet_01v8_hvt*"

test spec-5.2 {pfet_01v8_lvt just under 0.35 um fails} -body {
    changed_spec {cells testcell roles pair l} 0.349
} -returnCodes error -match glob -result "*role pair: key l is 0.349 um, outside 0.35 to 20.2 um for pfet_01v8_lvt"

test spec-5.3 {nfet_03v3_nvt just under 0.5 um fails} -body {
    changed_spec {cells testcell roles follower l} 0.49
} -returnCodes error -match glob -result "*key l is 0.49 um, outside 0.5 to 0.9 um for nfet_03v3_nvt"

test spec-5.4 {nfet_03v3_nvt just over 0.9 um fails} -body {
    changed_spec {cells testcell roles follower l} 0.91
} -returnCodes error -match glob -result "*key l is 0.91 um, outside 0.5 to 0.9 um for nfet_03v3_nvt"

# KIT AND CORNERS
test spec-6.0 {an unknown kit fails} -body {
    changed_spec {kit} nokit
} -returnCodes error -match glob -result "*key kit is 'nokit', but the only kit is sky130A"

test spec-6.1 {a corner the library lacks fails} -body {
    changed_spec {corners} {tt xx}
} -returnCodes error -match glob -result "*key corners names xx, which the kit's library does not define"

test spec-6.2 {a mismatch section is not a corner} -body {
    changed_spec {corners} {tt_mm}
} -returnCodes error -match glob -result "*key corners names tt_mm*"

test spec-6.3 {no corner fails} -body {
    changed_spec {corners} {}
} -returnCodes error -match glob -result "*key corners is empty"

test spec-6.4 {crossing corners of a transistor section with res and cap both low or both high pass} -body {
    lakesizer::spec::processes [lakesizer::spec::load [case_path spec_crossings.tcl]]
} -result {tt ff ss}

test spec-6.5 {a spec file naming nokit fails naming the file and the key} -body {
    lakesizer::spec::load [case_path spec_nokit.tcl]
} -returnCodes error -match glob -result "*spec_nokit.tcl: key kit is 'nokit', but the only kit is sky130A"

foreach {case corner message} {
    monte_carlo     mc                                  {names mc, which is the Monte Carlo section, not a process corner}
    passive_section ll                                  {names ll, which sets res low and cap low itself; write it as {process tt res low cap low}}
    unequal_section hl                                  {names hl, which sets res high and cap low itself, a pair that signoff does not build}
    high_low        {process ss res high cap low}       {entry {process ss res high cap low} has res high and cap low; they must be both low or both high}
    low_high        {process ff res low cap high}       {entry {process ff res low cap high} has res low and cap high; they must be both low or both high}
    nominal         {process ff res nom cap nom}        {entry {process ff res nom cap nom} has res 'nom', not low or high}
    cap_typical     {process ff res low cap typical}    {entry {process ff res low cap typical} has cap 'typical', not low or high}
    no_process      {res low cap low}                   {entry {res low cap low} has no process}
    no_cap          {process ss res high}               {entry {process ss res high} has no cap}
    odd_list        {process ss res}                    {entry {process ss res} is neither a section name nor a dict of process, res and cap}
    unknown_key     {process ss res high cap high temp 85} {entry {process ss res high cap high temp 85} has the unknown key temp}
    unknown_process {process xx res low cap low}        {entry {process xx res low cap low} names process xx, which the kit's library does not define}
    mismatch_process {process ss_mm res high cap high}  {entry {process ss_mm res high cap high} names process ss_mm, which is a mismatch section, not a process corner}
    passive_process {process hh res high cap high}      {entry {process hh res high cap high} names process hh, which sets res high and cap high itself; write it as {process tt res high cap high}}
} {
    test spec-6.corner-$case "corner entry $corner fails naming the entry" -body {
        changed_spec {corners} [list tt $corner]
    } -returnCodes error -result "test: key corners $message"
}

test spec-6.6 {a garbled corner list fails} -body {
    changed_spec {corners} "tt \{ss"
} -returnCodes error -result {test: key corners is not a list}

test spec-6.7 {a garbled corner entry fails} -body {
    changed_spec {corners} [list tt "\{ss"]
} -returnCodes error -result "test: key corners entry '\{ss' is neither a section name nor a dict of process, res and cap"

test spec-6.8 {the tool takes a crossing corner's transistor section as a corner of the spec} -body {
    set folder [scratch_folder spec]
    set log [file join $folder tool.out]
    set status [catch {exec [info nameofexecutable] [file join $project bin lakesizer] benchmark \
        -spec [case_path spec_crossings.tcl] -corner sf -out $folder/tables >& $log}]
    list $status [lindex [split [lakesizer::files::read_text $log log] \n] 0] [file exists $folder/tables]
} -match glob -result {1 {lakesizer: corner sf is not a corner of */spec_crossings.tcl} 0}

test spec-6.9 {processes of the spec name each transistor section once} -body {
    lakesizer::spec::processes [changed_spec {corners} {ss {process ss res low cap low} {process ss res high cap high} ff}]
} -result {ss ff}

# FILES
test spec-7.0 {a missing spec file fails} -body {
    lakesizer::spec::load [case_path no_such_spec.tcl]
} -returnCodes error -match glob -result "spec file *no_such_spec.tcl is missing"

test spec-7.1 {a garbled spec file fails naming the line where the open brace starts} -setup {
    set path [file join [scratch_folder spec] garbled.tcl]
    set channel [open $path w]
    puts $channel "# truncated spec"
    puts $channel ""
    puts $channel "set spec \{block capsensor kit"
    close $channel
} -body {
    lakesizer::spec::load $path
} -returnCodes error -match glob -result "spec file *garbled.tcl line 3: missing close-brace"

test spec-7.4 {an error deeper in a spec file gives its own line} -setup {
    set path [file join [scratch_folder spec] expression.tcl]
    set channel [open $path w]
    puts $channel "set length 2"
    puts $channel "set width \[expr \{\$length *\}\]"
    puts $channel "set spec \{\}"
    close $channel
} -body {
    lakesizer::spec::load $path
} -returnCodes error -match glob -result "spec file *expression.tcl line 2: missing operand*"

test spec-7.2 {a file that sets no spec fails} -setup {
    set path [file join [scratch_folder spec] empty.tcl]
    close [open $path w]
} -body {
    lakesizer::spec::load $path
} -returnCodes error -match glob -result "*does not set the variable spec"

test spec-7.3 {a spec file cannot open files} -setup {
    set path [file join [scratch_folder spec] reader.tcl]
    set channel [open $path w]
    puts $channel {set spec [open /etc/hostname]}
    close $channel
} -body {
    lakesizer::spec::load $path
} -returnCodes error -match glob -result {spec file *reader.tcl line 1: invalid command name "open"}

# DIVIDER
set divider {c1 500e-15 tper 100e-6 vramp vdd base_pulse 50e-6 sensitivity 5e7 step {5e-15 2e-15}}

test spec-8.0 {a spec without a divider passes} -body {
    dict exists [changed_spec] divider
} -result 0

test spec-8.1 {the design spec holds the sensor's divider} -body {
    dict get [lakesizer::spec::load [file join $project designs capsensor spec.tcl]] divider
} -result $divider

test spec-8.2 {a ramp given in volts passes} -body {
    dict get [changed_spec {divider} $divider {divider vramp} 1.2] divider vramp
} -result 1.2

foreach key {c1 tper vramp base_pulse sensitivity step} {
    test spec-8.missing-$key "divider without $key fails" -body {
        changed_spec {divider} $divider [list divider $key] -unset
    } -returnCodes error -match glob -result "*key divider $key is missing"
}

test spec-8.3 {an unknown divider key fails} -body {
    changed_spec {divider} $divider {divider c3} 1e-12
} -returnCodes error -match glob -result "*key divider c3 is unknown"

test spec-8.4 {a divider that is not a dict fails} -body {
    changed_spec {divider} {c1 500e-15 tper}
} -returnCodes error -match glob -result "*key divider must be a dict"

test spec-8.5 {a capacitance with a unit suffix fails naming the key} -body {
    changed_spec {divider} $divider {divider c1} 500f
} -returnCodes error -match glob -result "*key divider c1 is '500f', not a positive number in F"

test spec-8.6 {a ramp that is neither vdd nor a number fails} -body {
    changed_spec {divider} $divider {divider vramp} vcc
} -returnCodes error -match glob -result "*key divider vramp is 'vcc', not vdd or a positive number in V"

test spec-8.7 {a zero period fails} -body {
    changed_spec {divider} $divider {divider tper} 0
} -returnCodes error -match glob -result "*key divider tper is '0', not a positive number in s"

test spec-8.8 {a tiny positive period passes} -body {
    dict get [changed_spec {divider} $divider {divider tper} 1e-12] divider tper
} -result 1e-12

test spec-8.9 {a negative sensitivity fails} -body {
    changed_spec {divider} $divider {divider sensitivity} -5e7
} -returnCodes error -match glob -result "*key divider sensitivity is '-5e7', not a positive number in s/F"

test spec-8.10 {an empty step list fails} -body {
    changed_spec {divider} $divider {divider step} {}
} -returnCodes error -match glob -result "*key divider step must be a list of capacitance steps in F"

test spec-8.11 {a garbled step list fails} -body {
    changed_spec {divider} $divider {divider step} "5e-15 \{2e-15"
} -returnCodes error -match glob -result "*key divider step must be a list of capacitance steps in F"

test spec-8.12 {a step that is not a number fails} -body {
    changed_spec {divider} $divider {divider step} {5e-15 2fF}
} -returnCodes error -match glob -result "*key divider step holds '2fF', not a positive number in F"

# KEYS AND TYPES AT EVERY LEVEL
set sized [lakesizer::files::read_text [case_path spec_sized.tcl] case]
set sized [lindex $sized 2]

# Applies changes to the sized case and validates it
proc changed_sized {args} {
    set spec $::sized
    foreach {path value} $args {
        if {$value eq "-unset"} {
            dict unset spec {*}$path
        } else {
            dict set spec {*}$path $value
        }
    }
    lakesizer::spec::validate $spec test
}

test spec-9.0 {the sized case passes} -body {
    dict get [changed_sized] block
} -result testblock

foreach {case path value message} {
    top_twice       {}                                  {}              {}
    supply_key      {supply typ}                        1.1             {key supply typ is unknown}
    cell_key        {cells testmirror area}             100             {cell testmirror: key area is unknown}
    role_key        {cells testmirror roles source vgs} 0.5             {cell testmirror role source: key vgs is unknown}
    budget_key      {cells testmirror budget limit}     5               {cell testmirror: key budget limit is unknown}
    terminal_key    {cells testmirror nets MP1 w}       OUT             {cell testmirror: device MP1 has terminal w in nets, not one of d, g, s and b}
    block_name      {block}                             Test-Block      {key block must be a lower-case name, not 'Test-Block'}
    cell_name       {cells test.mirror}                 {roles {}}      {key cells names 'test.mirror', not a cell name of letters, digits and underscores}
    devices_empty   {devices}                           {}              {key devices is empty}
    devices_garbled {devices}                           "nfet_01v8_lvt \{" {key devices is not a list}
    temps_garbled   {temperatures}                      "27 \{85"      {key temperatures is not a list}
    temps_empty     {temperatures}                      {}              {key temperatures is empty}
    cells_empty     {cells}                             {}              {key cells must be a non-empty dict of cells}
    ports_garbled   {cells testmirror ports}            "VDD \{VSS"    {cell testmirror: key ports must be a list of port names}
    ports_empty     {cells testmirror ports}            {}              {cell testmirror: key ports must be a list of port names}
    ports_name      {cells testmirror ports}            {VDD VSS IBIAS OUT.1} {cell testmirror: key ports holds 'OUT.1', not a net name}
    ports_twice     {cells testmirror ports}            {VDD VSS OUT OUT} {cell testmirror: key ports names OUT twice}
    ibias_text      {cells testmirror ibias}            1uA             {cell testmirror: key ibias is '1uA', not a positive number}
    budget_list     {cells testmirror budget}           {VDD 5}         {cell testmirror: key budget must be a dict with net and current}
    budget_net      {cells testmirror budget net}       VDD!            {cell testmirror: key budget net is 'VDD!', not a net name}
    budget_current  {cells testmirror budget current}   0               {cell testmirror: key budget current is '0', not a positive number}
    units_name      {cells testmirror roles source units} {M-P1 1}      {cell testmirror role source: device name M-P1 is not letters and digits}
    units_twice     {cells testmirror roles mirror units} {MN1 1 MN2 1 MN1 2} {cell testmirror role mirror: key units names device MN1 twice}
    role_twice      {cells testmirror roles source}     {device pfet_01v8_lvt l 2 l 4 units {MP1 1}} {cell testmirror role source: key l is given twice}
    vsb_text        {cells testmirror roles mirror vsb} low             {cell testmirror role mirror: key vsb is 'low', not a number}
} {
    if {$case eq "top_twice"} continue
    test spec-9.$case "a wrong $case fails naming the key path" -body {
        changed_sized $path $value
    } -returnCodes error -result "test: $message"
}

test spec-9.top_twice {a top-level key given twice fails} -body {
    lakesizer::spec::validate [concat $sized [list kit sky130A]] test
} -returnCodes error -result {test: key kit is given twice}

test spec-9.cells_twice {a cell given twice fails} -body {
    set cells [dict get $sized cells]
    changed_sized {cells} [concat $cells $cells]
} -returnCodes error -result {test: key cells names cell testmirror twice}

test spec-9.roles_twice {a role given twice fails} -body {
    set roles [dict get $sized cells testmirror roles]
    changed_sized {cells testmirror roles} [concat $roles [list source [dict get $roles source]]]
} -returnCodes error -result {test: cell testmirror key roles names role source twice}

test spec-9.number_inf {Inf is no number of a spec} -body {
    changed_sized {cells testmirror roles mirror vsb} Inf
} -returnCodes error -result {test: cell testmirror role mirror: key vsb is 'Inf', not a number}

# NETS AGAINST ROLES
test spec-10.0 {a device of a role without a nets entry fails} -body {
    changed_sized {cells testmirror nets MN2} -unset
} -returnCodes error -result {test: cell testmirror role mirror: device MN2 has no entry in nets}

test spec-10.1 {a nets entry of no role fails} -body {
    changed_sized {cells testmirror nets MN3} {d OUT g IBIAS s VSS b VSS}
} -returnCodes error -result {test: cell testmirror: device MN3 of nets is in no role}

test spec-10.2 {a nets entry without b fails} -body {
    changed_sized {cells testmirror nets MN1 b} -unset
} -returnCodes error -result {test: cell testmirror: device MN1 has no terminal b in nets}

test spec-10.3 {a nets entry given twice fails} -body {
    set nets [dict get $sized cells testmirror nets]
    changed_sized {cells testmirror nets} [concat $nets [list MN1 [dict get $nets MN1]]]
} -returnCodes error -result {test: cell testmirror: key nets names device MN1 twice}

test spec-10.4 {a terminal given twice fails} -body {
    changed_sized {cells testmirror nets MN1} {d IBIAS g IBIAS s VSS b VSS d OUT}
} -returnCodes error -result {test: cell testmirror: device MN1 has terminals 'd IBIAS g IBIAS s VSS b VSS d OUT' in nets, not a dict of d, g, s and b}

test spec-10.5 {a net that is not a plain name fails} -body {
    changed_sized {cells testmirror nets MN1 g} {IBIAS[0]}
} -returnCodes error -result {test: cell testmirror: device MN1 has g net 'IBIAS[0]' in nets, not a net name}

test spec-10.6 {a device in two roles fails} -body {
    changed_sized {cells testmirror roles source units} {MP1 1 MN2 1}
} -returnCodes error -result {test: cell testmirror role mirror: device MN2 is also in role source}

test spec-10.7 {a role without units in a cell with nets fails} -body {
    changed_sized {cells testmirror roles source units} -unset
} -returnCodes error -result {test: cell testmirror role source: key units is missing}

test spec-10.8 {units without any nets fail} -body {
    changed_sized {cells testmirror nets} -unset
} -returnCodes error -result {test: cell testmirror role source: device MP1 has no entry in nets}

test spec-10.9 {nets that are not a dict fail} -body {
    changed_sized {cells testmirror nets} {MP1 {d OUT g IBIAS s VDD b VDD} MN1}
} -returnCodes error -result {test: cell testmirror: key nets must be a dict of device name and terminals}

# TEMPERATURES
foreach {temperature passes} {-40 1 -40.01 0 125 1 125.01 0} {
    if {$passes} {
        test spec-11.$temperature "a temperature of $temperature C passes" -body {
            dict get [changed_spec {temperatures} [list 27 $temperature]] temperatures
        } -result [list 27 $temperature]
    } else {
        test spec-11.$temperature "a temperature of $temperature C fails" -body {
            changed_spec {temperatures} [list 27 $temperature]
        } -returnCodes error -result "test: key temperatures holds $temperature C, outside -40 to 125 C"
    }
}

# TOLERANCES
set tolerances [dict get [lakesizer::spec::load [file join $project designs capsensor spec.tcl]] tolerances]

test spec-12.0 {the design spec gives a tolerance for every figure kind} -body {
    lsort [dict keys $tolerances]
} -result [lsort $lakesizer::spec::figures]

test spec-12.1 {a ratio just above 1 and an abs of 0 pass} -body {
    dict get [changed_spec {tolerances} {delay {ratio 1.001} node {abs 0}}] tolerances
} -result {delay {ratio 1.001} node {abs 0}}

foreach {case tolerances message} {
    ratio_one       {delay {ratio 1}}           {key tolerances delay ratio is '1', not a number above 1}
    ratio_below     {delay {ratio 0.8}}         {key tolerances delay ratio is '0.8', not a number above 1}
    ratio_inf       {delay {ratio Inf}}         {key tolerances delay ratio is 'Inf', not a number above 1}
    abs_negative    {node {abs -0.001}}         {key tolerances node abs is '-0.001', not a number of 0 or more}
    abs_nan         {node {abs NaN}}            {key tolerances node abs is 'NaN', not a number of 0 or more}
    abs_text        {node {abs 50mV}}           {key tolerances node abs is '50mV', not a number of 0 or more}
    unknown_kind    {gain {ratio 1.2}}          {key tolerances gain is unknown; the figure kinds are id, vgs, vds, vth, vov, node, offset_sigma, pair_share, delay, current, sense_charge}
    unknown_form    {delay {pct 10}}            {key tolerances delay is 'pct 10', not {ratio R} or {abs A}}
    bare_number     {delay 1.5}                 {key tolerances delay is '1.5', not {ratio R} or {abs A}}
    three_words     {delay {ratio 1.5 ns}}      {key tolerances delay is 'ratio 1.5 ns', not {ratio R} or {abs A}}
    twice           {delay {ratio 2} delay {ratio 3}} {key tolerances delay is given twice}
    empty           {}                          {key tolerances must be a non-empty dict of figure kind and tolerance}
    not_dict        {delay}                     {key tolerances must be a non-empty dict of figure kind and tolerance}
} {
    test spec-12.$case "tolerance $case fails" -body {
        changed_spec {tolerances} $tolerances
    } -returnCodes error -result "test: $message"
}

# LENGTH BINS
test spec-13.0 {the kit's bins give each device its range} -body {
    lmap device $lakesizer::spec::devices {list $device [lakesizer::spec::length_ranges $device]}
} -result {{nfet_01v8_lvt {{0.15 20.2}}} {pfet_01v8_lvt {{0.35 20.2}}} {nfet_03v3_nvt {{0.5 0.9}}}}

foreach {role device inside outside} {
    load     nfet_01v8_lvt {0.15 20.2} {0.14 20.21}
    pair     pfet_01v8_lvt {0.35 20.2} {0.34 20.21}
    follower nfet_03v3_nvt {0.5 0.9}   {0.49 0.91}
} {
    set range [lakesizer::spec::ranges_text [lakesizer::spec::length_ranges $device]]
    foreach length $inside {
        test spec-13.$device-$length "$device at $length um passes" -body {
            dict get [changed_spec [list cells testcell roles $role l] $length] cells testcell roles $role l
        } -result $length
    }
    foreach length $outside {
        test spec-13.$device-$length "$device at $length um fails" -body {
            changed_spec [list cells testcell roles $role l] $length
        } -returnCodes error -result "test: cell testcell role $role: key l is $length um, outside $range um for $device"
    }
}

test spec-13.1 {a 40 um device, which ngspice would reject, stops at spec load} -body {
    changed_spec {cells testcell roles load l} 40
} -returnCodes error -result {test: cell testcell role load: key l is 40 um, outside 0.15 to 20.2 um for nfet_01v8_lvt}

# Each edge between two bins, 10 nm to either side
foreach {role device} {load nfet_01v8_lvt pair pfet_01v8_lvt follower nfet_03v3_nvt} {
    set inner {}
    foreach bin [lakesizer::kit::length_bins $device] {
        lappend inner [lindex $bin 0]
    }
    lassign [lindex [lakesizer::spec::length_ranges $device] 0] least most
    foreach edge [lsort -real -unique $inner] {
        if {$edge <= $least || $edge >= $most} continue
        foreach length [list [expr {$edge - 0.01}] [expr {$edge + 0.01}]] {
            set length [format %g $length]
            test spec-13.$device-inner-$length "$device at $length um, beside the bin edge at $edge um, passes" -body {
                dict get [changed_spec [list cells testcell roles $role l] $length] cells testcell roles $role l
            } -result $length
        }
    }
}

# MODEL FILES
test spec-14.0 {bins of one width row that do not meet leave a gap} -body {
    lakesizer::kit::lengths nfet_01v8_lvt [case_path library_gap_bins.spice]
} -result {{0.15 1.0} {2.0 20.2}}

# A library with a tt section that includes one model file, both written
# to the test's folder
proc model_case {name models {library ".lib tt\n.include models.spice\n.endl tt\n"}} {
    set folder [file join $::project build tests spec models_$name]
    lakesizer::files::write_text $folder/models.spice $models
    lakesizer::files::write_text $folder/sky130.lib.spice $library
}

set subcircuit ".subckt sky130_fd_pr__nfet_01v8_lvt d g s b\nM1 d g s b case_model l=\{l\} w=\{w\}\n.ends\n"

test spec-14.1 {a card without lmax fails naming it} -body {
    lakesizer::kit::lengths nfet_01v8_lvt [model_case no_lmax \
        "$subcircuit.model case_model.1 nmos\n+ lmin = 1.5E-7 wmin = 1E-6\n+ wmax = 1E-4\n"]
} -returnCodes error -match glob -result {kit model file */models.spice: card case_model.1 has no lmax}

test spec-14.2 {a card whose lmin is not below lmax fails} -body {
    lakesizer::kit::lengths nfet_01v8_lvt [model_case empty_bin \
        "$subcircuit.model case_model.1 nmos\n+ lmin = 2E-6 lmax = 2E-6 wmin = 1E-6 wmax = 1E-4\n"]
} -returnCodes error -match glob -result {kit model file */models.spice: card case_model.1 has an empty bin}

test spec-14.3 {a garbled edge fails} -body {
    lakesizer::kit::lengths nfet_01v8_lvt [model_case garbled_edge \
        "$subcircuit.model case_model.1 nmos\n+ lmin = {lmin_nfet} lmax = 2E-6 wmin = 1E-6 wmax = 1E-4\n"]
} -returnCodes error -match glob -result {kit model file */models.spice: card case_model.1 has lmin '{lmin_nfet}', not a positive length}

test spec-14.4 {a model without cards fails} -body {
    lakesizer::kit::lengths nfet_01v8_lvt [model_case no_cards $subcircuit]
} -returnCodes error -match glob -result {kit model file */models.spice holds no card of case_model for nfet_01v8_lvt}

test spec-14.5 {a subcircuit without a transistor fails} -body {
    lakesizer::kit::lengths nfet_01v8_lvt [model_case no_transistor \
        ".subckt sky130_fd_pr__nfet_01v8_lvt d g s b\nR1 d s 1k\n.ends\n"]
} -returnCodes error -match glob -result {kit model file */models.spice: sky130_fd_pr__nfet_01v8_lvt instantiates no transistor model}

test spec-14.6 {a library whose tt section defines no such device fails} -body {
    lakesizer::kit::lengths pfet_01v8_lvt [model_case no_device $subcircuit]
} -returnCodes error -match glob -result {no file of section tt of */sky130.lib.spice defines sky130_fd_pr__pfet_01v8_lvt}

test spec-14.7 {a library without a tt section fails} -body {
    lakesizer::kit::lengths nfet_01v8_lvt [model_case no_tt $subcircuit ".lib ss\n.include models.spice\n.endl ss\n"]
} -returnCodes error -match glob -result {model library */sky130.lib.spice has no section tt to read the bins of nfet_01v8_lvt from}

test spec-14.8 {a missing model file fails naming it} -body {
    lakesizer::kit::lengths nfet_01v8_lvt [model_case no_file $subcircuit ".lib tt\n.include gone.spice\n.endl tt\n"]
} -returnCodes error -match glob -result {kit model file */gone.spice is missing}

test spec-14.9 {a changed model file is read again} -body {
    set library [model_case changed "$subcircuit.model case_model.1 nmos\n+ lmin = 1E-6 lmax = 2E-6 wmin = 1E-6 wmax = 1E-4\n"]
    set before [lakesizer::kit::lengths nfet_01v8_lvt $library]
    model_case changed "$subcircuit.model case_model.1 nmos\n+ lmin = 1E-6 lmax = 4.5E-6 wmin = 1E-6 wmax = 1E-4\n"
    list $before [lakesizer::kit::lengths nfet_01v8_lvt $library]
} -result {{{1.0 2.0}} {{1.0 4.5}}}

test spec-14.10 {width rows whose lengths do not overlap leave no length} -body {
    lakesizer::kit::lengths nfet_01v8_lvt [model_case disjoint_rows [join [list $subcircuit \
        ".model case_model.1 nmos\n+ lmin = 1.5E-7 lmax = 1E-6 wmin = 1E-6 wmax = 1E-4" \
        ".model case_model.2 nmos\n+ lmin = 2E-6 lmax = 2E-5 wmin = 4.2E-7 wmax = 1E-6" \
        ".model case_model.3 nmos\n+ lmin = 1E-6 lmax = 2E-6 wmin = 1E-4 wmax = 1E-3\n"] \n]]
} -result {}

cleanupTests
