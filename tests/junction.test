# Strip rule against the layout

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::extracted
package require forgedelay::pending

set top [fd::root]
set six {
    sky130_fd_sc_hd__lpflow_inputiso0p_1 sky130_fd_sc_hd__lpflow_inputiso1n_1
    sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkbufkapwr_2
    sky130_fd_sc_hd__lpflow_inputisolatch_1 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
}

# Cells whose miss stands on the pending list
set listed {}
foreach row [fd::pending::read [file join $top signoff pending]] {
    if {[regexp {^check:junctions:(.+)$} [lindex $row 0] -> cell]} {
        lappend listed $cell
    }
}

# Extract every cell once
set to [file join [temporaryDirectory] extracted]
set extracted [fd::extracted::extract [file join $top signoff layout.toml] $six $to [file join [temporaryDirectory] logs]]

test junction-1 "signoff extracts every cell" -body {
    llength $extracted
} -result 6

foreach cell $six path $extracted {
    test junction-2.[lsearch $six $cell] "the strip rule of $cell holds against the layout, or its miss is listed" -body {
        set rule [fd::extracted::read [file join $top netlists plain $cell.spice] $cell]
        set result [fd::extracted::compare $rule [fd::extracted::read $path $cell]]
        puts [format "  %s: total area %.2f, total perimeter %.2f" $cell \
            [dict get $result totals area_ratio] [dict get $result totals perimeter_ratio]]
        foreach row [dict get $result nets] {
            puts [format "    %-10s %-11s area %.2f perimeter %.2f" [dict get $row net] [dict get $row kind] \
                [dict get $row area_ratio] [dict get $row perimeter_ratio]]
        }
        set failures [dict get $result failures]
        if {$cell in $listed} {
            if {[llength $failures] == 0} {
                return "listed on signoff/pending, but it holds: remove the row"
            }
            puts "  listed miss: [join $failures {; }]"
            return {}
        }
        return $failures
    } -result {}
}

cleanupTests
