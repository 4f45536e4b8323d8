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

cleanupTests
