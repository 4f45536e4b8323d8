# Pending list tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::pending

set pending [file join [fd::root] signoff pending]

test pending-1 "the project's pending list reads" -body {
    expr {[llength [fd::pending::read $pending]] > 0}
} -result 1

test pending-2 "no row of the project's pending list stands on an accuracy check" -body {
    fd::pending::accuracy_rows [fd::pending::read $pending]
} -result {}

test pending-3 "every not-built row of a cell names a cell of the cell list" -body {
    package require forgedelay::cells
    set cells [fd::cells::load]
    set strangers {}
    foreach row [fd::pending::read $pending] {
        if {[regexp {^todo:cell:(.+)$} [lindex $row 0] -> cell] && ![dict exists $cells $cell]} {
            lappend strangers $cell
        }
    }
    set strangers
} -result {}

test pending-4 "a row on signoff's kit median is an accuracy row" -body {
    set path [makeFile "forgedelay:reference:tt_025C_1v80/plain  30 %\ntodo:sdf:writer  not built\n" median.pending]
    lmap row [fd::pending::accuracy_rows [fd::pending::read $path]] {lindex $row 0}
} -result {forgedelay:reference:tt_025C_1v80/plain}

test pending-5 "rows on signoff's arcs and on the project's own accuracy checks are accuracy rows" -body {
    set path [makeFile [join {
        "forgedelay:arcs:sky130_fd_sc_hd__lpflow_isobufsrc_8/tt_025C_1v80/delay/A-X/rise  off"
        "check:unseen_leakage  off"
        "check:timed_paths:iso_wall  off"
        "check:kit_median:tt_025C_1v80  off"
        "forgedelay:liberty:ss_n40C_1v60/present  29.0 % median, left out"
        "todo:check:leakage_unseen  not built"
    } \n] accuracy.pending]
    lmap row [fd::pending::accuracy_rows [fd::pending::read $path]] {lindex $row 0}
} -result {forgedelay:arcs:sky130_fd_sc_hd__lpflow_isobufsrc_8/tt_025C_1v80/delay/A-X/rise check:unseen_leakage check:timed_paths:iso_wall check:kit_median:tt_025C_1v80}

test pending-6 "a row without a reason fails" -body {
    set path [makeFile "# comment\ntodo:sdf:writer\n" short.pending]
    fd::pending::read $path
} -returnCodes error -match glob -result {*line 2: a row needs a key and a reason*}

test pending-7 "a key without a check fails" -body {
    set path [makeFile "forgedelay  a whole project cannot be pending\n" bare.pending]
    fd::pending::read $path
} -returnCodes error -match glob -result {*key 'forgedelay' is not NAME:CHECK*}

test pending-8 "a key listed twice fails" -body {
    set path [makeFile "todo:sdf:writer  one\ntodo:sdf:writer  two\n" twice.pending]
    fd::pending::read $path
} -returnCodes error -match glob -result {*line 2: key 'todo:sdf:writer' is listed twice}

test pending-9 "a missing pending list fails" -body {
    fd::pending::read [file join [temporaryDirectory] no_such.pending]
} -returnCodes error -match glob -result {file not found*}

# Left-out parts

set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
set left_out_rows [join [list \
    "todo:sdf:writer  not built" \
    "left_out:tt_025C_1v80:$latch/hold_falling_fall_constraint  misses 2 of 12 probes after round 4" \
    "left_out:tt_025C_1v80:sky130_fd_sc_hd__lpflow_isobufsrc_8  the deck fails" \
    "left_out:ss_n40C_1v60:$latch/min_pulse_width  misses 1 of 3 probes after round 4" \
] \n]\n

# Read the reason of a listed table, named CELL/TABLE
test pending-10 "a listed table of a corner gives its reason" -body {
    set path [makeFile $left_out_rows left_out.pending]
    list [fd::pending::left_out tt_025C_1v80 $latch/hold_falling_fall_constraint $path] \
        [fd::pending::left_out tt_025C_1v80 sky130_fd_sc_hd__lpflow_isobufsrc_8 $path]
} -result {{misses 2 of 12 probes after round 4} {the deck fails}}

# Give nothing for an unlisted part, and for a part listed at another corner
test pending-11 "an unlisted part, a table of the listed cell and a row of another corner give no reason" -body {
    set path [makeFile $left_out_rows left_out.pending]
    list [fd::pending::left_out tt_025C_1v80 $latch/hold_falling_rise_constraint $path] \
        [fd::pending::left_out tt_025C_1v80 $latch $path] \
        [fd::pending::left_out tt_025C_1v80 $latch/min_pulse_width $path] \
        [fd::pending::left_out ss_n40C_1v60 sky130_fd_sc_hd__lpflow_isobufsrc_8 $path]
} -result {{} {} {} {}}

# Collect every left-out row of one corner, and none of another
test pending-12 "the listed parts of a corner are read item to reason, tables with their slash" -body {
    set path [makeFile $left_out_rows left_out.pending]
    list [fd::pending::left_out_items tt_025C_1v80 $path] [fd::pending::left_out_items ss_n40C_1v60 $path] \
        [fd::pending::left_out_items ff_n40C_1v95 $path]
} -result [list [list $latch/hold_falling_fall_constraint {misses 2 of 12 probes after round 4} \
    sky130_fd_sc_hd__lpflow_isobufsrc_8 {the deck fails}] \
    [list $latch/min_pulse_width {misses 1 of 3 probes after round 4}] {}]

# Fail on a garbled list rather than read it as empty
test pending-13 "a garbled pending list fails both readers" -body {
    set path [makeFile "left_out:tt_025C_1v80:$latch/min_pulse_width\n" left_out_garbled.pending]
    lmap script {
        {fd::pending::left_out tt_025C_1v80 $latch/min_pulse_width $path}
        {fd::pending::left_out_items tt_025C_1v80 $path}
    } {
        catch $script message
        string map [list $path PATH] $message
    }
} -result [list "PATH line 1: a row needs a key and a reason: 'left_out:tt_025C_1v80:$latch/min_pulse_width'" \
    "PATH line 1: a row needs a key and a reason: 'left_out:tt_025C_1v80:$latch/min_pulse_width'"]

cleanupTests
