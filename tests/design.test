# Test design tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::design
package require forgedelay::cells
package require forgedelay::compare

set cases [file join [fd::root] tests cases design]
set liberty [file join [fd::root] liberty tt_025C_1v80 forgedelay_tt_025C_1v80.lib]
set library_cells [fd::compare::cells $liberty]
set directions [fd::design::directions [fd::cells::load]]

# Replace one line of a case file into a new file
proc edited {path from to name} {
    set text [fd::slurp $path]
    if {[string first $from $text] < 0} {
        error "$from is not in $path"
    }
    return [makeFile [string map [list $from $to] $text] $name]
}

test design-1 "the mapped test design holds every library cell and only library cells" -body {
    set folder [file join [temporaryDirectory] mapped]
    set result [fd::design::build $liberty $library_cells [fd::cells::load] $folder]
    list [lsort [dict keys [dict get $result used]]] [dict size [dict get $result netlist instances]] \
        [dict get $result used sky130_fd_sc_hd__lpflow_inputisolatch_1]
} -cleanup {
    file delete -force [file join [temporaryDirectory] mapped]
} -result [list [lsort $library_cells] 12 u_latch]

test design-2 "a netlist without one library cell fails, naming it" -body {
    set netlist [fd::design::read_netlist [file join $cases two_cells.v]]
    fd::design::check_cells $netlist $library_cells
} -returnCodes error -match glob -result {the mapped design holds no sky130_fd_sc_hd__lpflow_inputiso1n_1, no *}

test design-3 "a cell that is not in the library fails" -body {
    set path [edited [file join $cases two_cells.v] sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 sky130_fd_sc_hd__buf_1 stranger.v]
    fd::design::check_cells [fd::design::read_netlist $path] $library_cells
} -returnCodes error -result {instance u_second is a sky130_fd_sc_hd__buf_1, which is not a cell of the library}

test design-4 "a statement that is not a port, wire or instance fails" -body {
    fd::design::read_netlist [file join $cases assign.v]
} -returnCodes error -match glob -result {*cannot read the statement 'assign x = a'}

test design-5 "a connection to an undeclared net fails" -body {
    set path [edited [file join $cases two_cells.v] ".X(mid)" ".X(lost)" undeclared.v]
    fd::design::read_netlist $path
} -returnCodes error -match glob -result {*instance u_first pin X is on lost, which is not declared}

test design-6 "drivers and loads of each net" -body {
    set nets [fd::design::connectivity [fd::design::read_netlist [file join $cases two_cells.v]] $directions]
    list [dict get $nets mid driver] [dict get $nets mid loads] [dict get $nets x loads] [dict get $nets a driver_kind]
} -result {u_first/X u_second/A x port}

test design-7 "an unconnected cell pin fails" -body {
    set path [edited [file join $cases two_cells.v] ".SLEEP(sleep)," "" open.v]
    fd::design::connectivity [fd::design::read_netlist $path] $directions
} -returnCodes error -result {instance u_first: pin SLEEP of sky130_fd_sc_hd__lpflow_inputiso0p_1 is not connected}

test design-8 "a branch to a pin that is not a load fails" -body {
    set nets [fd::design::connectivity [fd::design::read_netlist [file join $cases two_cells.v]] $directions]
    set path [edited [file join $cases two_cells_wires.tcl] "u_second/A" "u_first/A" stray_wires.tcl]
    fd::design::check_wires $nets [fd::design::read_wires $path]
} -returnCodes error -match glob -result {net mid: load u_second/A has no branch*}

test design-9 "a net without wires fails" -body {
    set nets [fd::design::connectivity [fd::design::read_netlist [file join $cases two_cells.v]] $directions]
    set path [edited [file join $cases two_cells_wires.tcl] "net x " "net y " missing_wires.tcl]
    fd::design::check_wires $nets [fd::design::read_wires $path]
} -returnCodes error -result {net x has no wire parasitics}

test design-10 "a garbled resistance, a missing input slew and a missing file fail" -body {
    set results {}
    set path [edited [file join $cases two_cells_wires.tcl] "0.050 0.0020" "0.05O 0.0020" garbled_wires.tcl]
    lappend results [catch {fd::design::read_wires $path} message] $message
    set path [edited [file join $cases two_cells_wires.tcl] "input_slew 0.2" "" no_slew_wires.tcl]
    lappend results [catch {fd::design::read_wires $path} message] [string match "*no input_slew" $message]
    lappend results [catch {fd::design::read_wires [file join $cases none.tcl]} message] [string match "*not found" $message]
} -match glob -result {1 {*net mid branch to u_second/A resistance '0.05O' is not a number of zero or more} 1 1 1 1}

test design-11 "the written SPEF reads back with its totals, driver and loads" -body {
    set netlist [fd::design::read_netlist [file join $cases two_cells.v]]
    set nets [fd::design::connectivity $netlist $directions]
    set wires [fd::design::read_wires [file join $cases two_cells_wires.tcl]]
    set path [makeFile [fd::design::spef $netlist $nets $wires "today"] pair.spef]
    set read [fd::design::read_spef $path]
    list [dict get $read mid total] [dict get $read mid driver] [dict get $read mid loads] [dict get $read a driver]
} -result {0.003 u_first/X u_second/A a}

# Hand calculation: the branch node n:1 carries 0.002 pF and both loads
# beyond it, so u_near/A sees 0.1 * (0.002 + 0.001 + 0.0005 + 0.002 + 0.0015)
# + 0.2 * (0.001 + 0.0005) = 0.0007 + 0.0003 ns, and u_far/A
# 0.0007 + 0.3 * (0.002 + 0.0015) = 0.00175 ns.
test design-12 "Elmore delays of a branched tree against a hand calculation" -body {
    set net [dict get [fd::design::read_spef [file join $cases tree.spef]] n]
    set delays [fd::design::elmore n $net {u_near/A 0.0005 u_far/A 0.0015}]
    list [format %.6f [dict get $delays u_near/A]] [format %.6f [dict get $delays u_far/A]]
} -result {0.001000 0.001750}

test design-13 "a coupling capacitor, a missing *END and a wrong unit fail" -body {
    set path [file join $cases tree.spef]
    set results {}
    set bad [edited $path "2 n:1 0.002" "2 n:1 u_far:A 0.002" coupling.spef]
    lappend results [string match "*coupling capacitor is not read*" [lindex [list [catch {fd::design::read_spef $bad} message] $message] 1]]
    set bad [edited $path "*END" "" open.spef]
    lappend results [string match "*net n has no \\*END" [lindex [list [catch {fd::design::read_spef $bad} message] $message] 1]]
    set bad [edited $path "*C_UNIT 1 PF" "*C_UNIT 1 FF" unit.spef]
    lappend results [string match "*\\*C_UNIT must be '1 PF'" [lindex [list [catch {fd::design::read_spef $bad} message] $message] 1]]
} -result {1 1 1}

test design-14 "a total that differs from the sum of the capacitors fails" -body {
    set bad [edited [file join $cases tree.spef] "*D_NET n 0.006" "*D_NET n 0.012" total.spef]
    fd::design::read_spef $bad
} -returnCodes error -match glob -result {*net n gives a total of 0.012 pF, its capacitors sum to 0.006}

test design-15 "a resistor loop fails" -body {
    set bad [edited [file join $cases tree.spef] "3 n:1 u_far:A 0.3" "3 n:1 u_far:A 0.3\n4 u_near:A u_far:A 0.1" loop.spef]
    fd::design::elmore n [dict get [fd::design::read_spef $bad] n] {}
} -returnCodes error -match glob -result {net n: its resistors form a loop at *}

test design-16 "OpenSTA reads the mapped design and its SPEF with no error or warning" -body {
    package require forgedelay::sta
    set folder [file join [temporaryDirectory] spef]
    set result [fd::design::build $liberty $library_cells [fd::cells::load] $folder]
    set script [join [list \
        [list read_liberty $liberty] \
        [list read_verilog [dict get $result mapped]] \
        "link_design iso_wall" \
        [list read_spef [dict get $result spef]] \
        "report_net -digits 6 sleep_buf"] \n]
    set log [fd::sta::run $script [file join $folder read.log]]
    regexp {Wire capacitance: (\S+)} $log -> wire
    set wire
} -cleanup {
    file delete -force [file join [temporaryDirectory] spef]
} -result 0.013100

cleanupTests
