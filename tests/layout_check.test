source [file join [file dirname [file normalize [info script]]] common.tcl]

# KLAYOUT PYTHON
# A Python without klayout.db fails these tests instead of skipping them, so
# CI cannot pass with the checks unrun.
proc klayout_python {} {
    set candidates {}
    if {[info exists ::env(PYTHON_EXE)]} {
        lappend candidates $::env(PYTHON_EXE)
    }
    lappend candidates python3
    foreach python $candidates {
        if {[auto_execok $python] ne "" && ![catch {exec $python -c "import klayout.db" 2>@1}]} {
            return $python
        }
    }
    return ""
}
set python [klayout_python]

# Exit status and output of one layout_check.py run
proc run_check {args} {
    set log [file join $::layouts [pid]_[incr ::check_count].out]
    set status 0
    try {
        exec $::python [file join $::project lakesizer layout_check.py] {*}$args >& $log
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set output [string trim [lakesizer::files::read_text $log "layout check output"]]
    file delete $log
    list $status $output
}
set check_count 0

proc fail_lines {output} {
    lsearch -all -inline [split $output \n] "FAIL *"
}

proc check_array {name} {
    run_check centroid --gds [file join $::layouts $name.gds] --cell array --top SENSE --driven RAMP --ground VSS
}

proc check_ring {name} {
    run_check ring --gds [file join $::layouts $name.gds] --cell ring --net VSS
}

# CASES
set layouts [scratch_folder layout_check]
set made [catch {exec $python [case_path make_check_layouts.py] $layouts 2>@1} made_output]
lakesizer::files::write_text [file join $layouts garbled.gds] [string repeat "\x8f\x02\xd1 garbage \x00\x17" 40]

test layout-check-cases-1 {KLayout Python writes every case} -body {
    if {$python eq ""} {
        error "no Python here imports klayout.db: neither PYTHON_EXE nor python3"
    }
    if {$made} {
        error $made_output
    }
    lsort [glob -nocomplain -tails -directory $layouts *.gds]
} -result {array_good.gds array_missing_dummy.gds array_offset_c1.gds array_offset_c2.gds array_offset_inside.gds array_swapped.gds array_trim.gds array_two_labels.gds array_unlabelled.gds garbled.gds ring_gap.gds ring_good.gds ring_outside.gds ring_vdd.gds}

# CENTROID
test layout-check-centroid-1 {a good array passes and prints its table} -body {
    check_array array_good
} -result [list 0 [join {
    {class  count       x um       y um}
    {C1         8     24.000     16.000}
    {C2         7     24.000     16.000}
    {dummy     20     24.000     16.000}
    {centroid check of array: pass}
} \n]]

test layout-check-centroid-2 {a C1 and a C2 unit exchanged split the centroids} -body {
    lassign [check_array array_swapped] status output
    list $status [fail_lines $output]
} -result {1 {{FAIL C1 and C2 centroids differ by 0.000 2.143 um, more than one grid step (0.005 um)}}}

test layout-check-centroid-3 {a missing dummy leaves a unit without a neighbour} -body {
    lassign [check_array array_missing_dummy] status output
    list $status [fail_lines $output]
} -result {1 {{FAIL C1 unit at 8.000 8.000 has no unit on the left at 0.000 8.000}}}

test layout-check-centroid-4 {a centroid two grid steps off fails} -body {
    lassign [check_array array_offset_c1] status output
    list $status [lindex [fail_lines $output] 0]
} -result {1 {FAIL C1 and C2 centroids differ by 0.010 0.000 um, more than one grid step (0.005 um)}}

test layout-check-centroid-5 {a displaced C2 fails as a displaced C1 does} -body {
    lassign [check_array array_offset_c1] status_c1 output_c1
    lassign [check_array array_offset_c2] status_c2 output_c2
    set centroid_c1 [lsearch -inline [fail_lines $output_c1] "*centroids differ*"]
    set centroid_c2 [lsearch -inline [fail_lines $output_c2] "*centroids differ*"]
    list $status_c1 $status_c2 [expr {$centroid_c1 eq $centroid_c2}] $centroid_c2 \
        [llength [lsearch -all [fail_lines $output_c2] "FAIL C2 unit at 8.070 16.000 has no unit *"]]
} -result {1 1 1 {FAIL C1 and C2 centroids differ by 0.010 0.000 um, more than one grid step (0.005 um)} 4}

test layout-check-centroid-6 {a centroid under one grid step off passes} -body {
    lassign [check_array array_offset_inside] status output
    list $status [lsearch -inline [split $output \n] "C1 *"] [fail_lines $output]
} -result {0 {C1         8     24.002     16.000} {}}

test layout-check-centroid-7 {a trim capacitor is reported and kept out of the centroid} -body {
    lassign [check_array array_trim] status output
    list $status [lsearch -inline [split $output \n] "C2 *"] [lsearch -inline [split $output \n] "trim *"]
} -result {0 {C2         7     24.000     16.000} {trim C2 capacitor 2.000 x 2.000 um at 60.000 8.000, kept out of the centroid}}

test layout-check-centroid-8 {an unlabelled bottom net is named once} -body {
    lassign [check_array array_unlabelled] status output
    set lines [fail_lines $output]
    list $status [llength $lines] [string match {FAIL unlabelled net $*: bottom of the capacitor at 8.000 8.000} \
        [lindex $lines 0]] [lindex $lines 1]
} -result {1 2 1 {FAIL no C1 units (5.440 x 5.440 um capm)}}

test layout-check-centroid-9 {a net with two labels is named} -body {
    lassign [check_array array_two_labels] status output
    list $status [fail_lines $output]
} -result {1 {{FAIL net with several labels VDD, VSS: top of the capacitor at 0.000 0.000} {FAIL no C2 units (5.440 x 5.440 um capm)}}}

test layout-check-centroid-10 {another driven net leaves no C1 units and names every pair} -body {
    lassign [run_check centroid --gds [file join $layouts array_good.gds] --cell array --top SENSE --driven CLK --ground VSS] \
        status output
    set failures [fail_lines $output]
    list $status [llength $failures] [lindex $failures 0] [lindex $failures end]
} -result {1 9 {FAIL capacitor at 8.000 8.000 has top SENSE and bottom RAMP, neither C1, C2 nor dummy} {FAIL no C1 units (5.440 x 5.440 um capm)}}

# RING
test layout-check-ring-1 {a closed VSS ring around the devices passes} -body {
    check_ring ring_good
} -result [list 0 "guard ring (0,0;20,14) on net VSS around 5 device shapes\nring check of ring: pass"]

test layout-check-ring-2 {a gap of one contact pitch is named} -body {
    lassign [check_ring ring_gap] status output
    list $status [fail_lines $output]
} -result {1 {{FAIL guard ring is not closed: gap at (19.5,6.83;20,7.17)}}}

test layout-check-ring-3 {a ring on another net fails} -body {
    lassign [check_ring ring_vdd] status output
    list $status [fail_lines $output]
} -result {1 {{FAIL guard ring is on net VDD, not VSS}}}

test layout-check-ring-4 {a device outside the ring is named} -body {
    lassign [check_ring ring_outside] status output
    list $status [fail_lines $output]
} -result {1 {{FAIL diff shape (22,4;24,6) is not inside the guard ring}}}

test layout-check-ring-5 {an array without tap has no ring} -body {
    lassign [run_check ring --gds [file join $layouts array_good.gds] --cell array --net VSS] status output
    list $status [fail_lines $output]
} -result {1 {{FAIL no tap shapes in cell array, so no guard ring}}}

# INPUT
test layout-check-input-1 {a missing GDS fails both checks} -body {
    list [check_array no_such] [check_ring no_such]
} -result [list [list 1 "FAIL no GDS file [file join $layouts no_such.gds]\ncentroid check of array: 1 failure"] \
    [list 1 "FAIL no GDS file [file join $layouts no_such.gds]\nring check of ring: 1 failure"]]

test layout-check-input-2 {a garbled GDS fails both checks} -body {
    set path [file join $layouts garbled.gds]
    lassign [check_array garbled] status_centroid output_centroid
    lassign [check_ring garbled] status_ring output_ring
    list $status_centroid [string match "FAIL KLayout cannot read $path: *" $output_centroid] \
        $status_ring [string match "FAIL KLayout cannot read $path: *" $output_ring]
} -result {1 1 1 1}

test layout-check-input-3 {a missing cell fails both checks} -body {
    set path [file join $layouts array_good.gds]
    lassign [run_check centroid --gds $path --cell other --top SENSE --driven RAMP --ground VSS] status_centroid output_centroid
    lassign [run_check ring --gds $path --cell other --net VSS] status_ring output_ring
    list $status_centroid [fail_lines $output_centroid] $status_ring [fail_lines $output_ring]
} -result [list 1 [list "FAIL no cell other in [file join $layouts array_good.gds]"] \
    1 [list "FAIL no cell other in [file join $layouts array_good.gds]"]]

test layout-check-input-4 {a missing option is a usage error} -body {
    lassign [run_check ring --gds [file join $layouts ring_good.gds] --cell ring] status output
    list $status [lindex [split $output \n] end]
} -result {2 {layout_check.py ring: error: the following arguments are required: --net}}

cleanupTests
