# Cell list tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::cells

set cases [file join [file dirname [file normalize [info script]]] cases]

test cells-1 "the shipped cell list reads and holds all six cells" -body {
    set cells [fd::cells::load]
    lsort [dict keys $cells]
} -result [lsort {
    sky130_fd_sc_hd__lpflow_inputiso0p_1 sky130_fd_sc_hd__lpflow_inputiso1n_1
    sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkbufkapwr_2
    sky130_fd_sc_hd__lpflow_inputisolatch_1 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
}]

test cells-2 "ports list pg_pins as inputs" -body {
    set cells [fd::cells::load]
    fd::cells::ports $cells sky130_fd_sc_hd__lpflow_isobufsrc_8
} -result {A input SLEEP input X output VPWR input VGND input VPB input VNB input}

test cells-3 "a garbled cell list fails" -body {
    fd::cells::load [file join $cases cells_garbled.tcl]
} -returnCodes error -match glob -result "*not a Tcl dict*"

test cells-4 "an arc from an output fails" -body {
    fd::cells::load [file join $cases cells_bad_arc.tcl]
} -returnCodes error -match glob -result "*arc from X, which is not an input*"

test cells-5 "a missing cell list fails" -body {
    fd::cells::load [file join $cases no_such_cells.tcl]
} -returnCodes error -match glob -result "file not found*"

test cells-6 "bistable must be a boolean" -setup {
    set path [file join [temporaryDirectory] cells_bistable.tcl]
    set text [fd::slurp [file join [fd::root] cells cells.tcl]]
    fd::write_file $path [string map {"bistable true" "bistable sometimes"} $text]
} -body {
    fd::cells::load $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result "*lsbuf_lh_isowell_4: bistable must be true or false"

test cells-7 "each characterised cell's arcs carry a class the report knows" -body {
    set cells [fd::cells::load]
    set classes {}
    foreach cell [dict keys $cells] {
        foreach arc [fd::cells::arcs $cells $cell] {
            dict set classes [dict get $arc class] 1
        }
    }
    lsort [dict keys $classes]
} -result {always_on_buffer clamp combinational latch_data latch_enable level_shift}

# Read the latch's entry with its three constraints
test cells-8 "the shipped latch names its data and enable inputs and three constraints" -body {
    set cells [fd::cells::load]
    set cell sky130_fd_sc_hd__lpflow_inputisolatch_1
    list [dict get $cells $cell latch] \
        [lmap constraint [fd::cells::constraints $cells $cell] {dict get $constraint type}] \
        [fd::cells::constraints $cells sky130_fd_sc_hd__lpflow_isobufsrc_8]
} -result {{names {IQ IQ_N} data_in D enable SLEEP_B} {setup_falling hold_falling min_pulse_width} {}}

# Refuse a latch that names no data input
test cells-9 "a latch without data_in fails" -body {
    fd::cells::load [file join $cases cells_latch_no_data_in.tcl]
} -returnCodes error -match glob -result "*cells_latch_no_data_in.tcl: sky130_fd_sc_hd__lpflow_inputisolatch_1: the latch has no data_in"

# Refuse a constraint type without a search
test cells-10 "a constraint of an unknown type fails and names the known ones" -body {
    fd::cells::load [file join $cases cells_latch_unknown_constraint.tcl]
} -returnCodes error -match glob -result "*: constraint type 'recovery_rising' is not setup_falling, hold_falling or min_pulse_width"

# Refuse a constraint on the output
test cells-11 "a constraint on a pin that is not an input fails" -body {
    fd::cells::load [file join $cases cells_latch_output_constraint.tcl]
} -returnCodes error -match glob -result "*: constraint setup_falling on Q, which is not an input"

# Refuse constraints on a cell without a latch
test cells-12 "constraints on a cell without a latch fail" -body {
    fd::cells::load [file join $cases cells_latch_missing.tcl]
} -returnCodes error -match glob -result "*cells_latch_missing.tcl: sky130_fd_sc_hd__lpflow_inputiso0p_1: constraints need a latch"

cleanupTests
