# Leakage check tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::leakage

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set corner_name tt_025C_1v80
set inputiso sky130_fd_sc_hd__lpflow_inputiso0p_1
set good [file join $cases leakage_good.lib]
set bad [file join $cases leakage_bad.lib]
set work [makeDirectory leakage]
set forgedelay [file join [fd::root] bin forgedelay]

# Return the error code and message of a failing script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned: $message"
    }
    return [list [dict get $options -errorcode] $message]
}

# Round away the last bits of binary arithmetic
proc value {number} {
    return [format %.9g $number]
}

# Cell, state, error and verdict of each row
proc summary {rows} {
    lmap row $rows {list [dict get $row cell] [dict get $row state] [value [dict get $row error]] [dict get $row pass]}
}

# Point the flow at scratch folders for decks, runs and the cache
proc scratch {name} {
    set folder [file join $::work $name]
    set ::kept [list $::fd::char::work $::fd::cache::folder $::fd::char::netlists]
    set ::fd::char::work [file join $folder build]
    set ::fd::cache::folder [file join $::work cache]
    return $folder
}

proc restore {} {
    lassign $::kept ::fd::char::work ::fd::cache::folder ::fd::char::netlists
}

# Written values
test leakage-1 "written leakage in nW by state, other groups between them skipped" -body {
    list [fd::leakage::written $good $inputiso] [fd::leakage::written $good sky130_fd_sc_hd__lpflow_clkbufkapwr_2]
} -result {{!A&!SLEEP 0.0029 !A&SLEEP 0.0069 A&!SLEEP 8.25e-3 A&SLEEP 0.0069} {!A 0.0056 A 0.0029}}

test leakage-2 "a missing Liberty file fails and names it" -body {
    failure {fd::leakage::written [file join $cases leakage_missing.lib] $inputiso}
} -result [list FORGEDELAY "Liberty file [file join $cases leakage_missing.lib] not found"]

test leakage-3 "a garbled value fails and names the state" -body {
    failure {fd::leakage::written $bad garbled_value}
} -result [list FORGEDELAY "$bad: cell garbled_value: leakage in state A is '0.0029nW', not a positive number"]

test leakage-4 "a missing value fails and names the state" -body {
    failure {fd::leakage::written $bad no_value}
} -result [list FORGEDELAY "$bad: cell no_value leakage_power group 2 (A) has no value"]

test leakage-5 "a zero and a negative value fail" -body {
    list [failure {fd::leakage::written $bad zero_value}] [failure {fd::leakage::written $bad negative_value}]
} -result [list \
    [list FORGEDELAY "$bad: cell zero_value: leakage in state !A is '0', not a positive number"] \
    [list FORGEDELAY "$bad: cell negative_value: leakage in state !A is '-0.0056', not a positive number"]]

test leakage-6 "a group without a state and a state written twice fail" -body {
    list [failure {fd::leakage::written $bad no_when}] [failure {fd::leakage::written $bad twice}]
} -result [list \
    [list FORGEDELAY "$bad: cell no_when leakage_power group 1 has no when"] \
    [list FORGEDELAY "$bad: cell twice: state A has two leakage_power groups"]]

test leakage-7 "a cell with no leakage_power groups fails" -body {
    failure {fd::leakage::written $bad no_groups}
} -result [list FORGEDELAY "$bad: cell no_groups has no leakage_power groups"]

test leakage-8 "a cell that the Liberty lacks fails" -body {
    failure {fd::leakage::written $good sky130_fd_sc_hd__lpflow_isobufsrc_8}
} -result [list FORGEDELAY "$good: cell sky130_fd_sc_hd__lpflow_isobufsrc_8 not found"]

# Comparison against the 20% bound
#
# The error is taken against the simulation, so written 1.199 nW against
# 1 nW simulated is +19.9% and 0.801 nW is -19.9%.
proc one {written simulated} {
    fd::leakage::compare [dict create cell [dict create A $written]] [dict create cell [dict create A $simulated]]
}

test leakage-9 "written just inside 20% above the simulation passes" -body {
    summary [dict get [one 1.199 1.0] rows]
} -result {{cell A 0.199 1}}

test leakage-10 "written just past 20% above the simulation fails" -body {
    summary [dict get [one 1.201 1.0] rows]
} -result {{cell A 0.201 0}}

test leakage-11 "written just inside 20% below the simulation passes" -body {
    summary [dict get [one 0.801 1.0] rows]
} -result {{cell A -0.199 1}}

test leakage-12 "written just past 20% below the simulation fails" -body {
    summary [dict get [one 0.799 1.0] rows]
} -result {{cell A -0.201 0}}

# Worst state
#
# Cell p: A is +10% and !A -15%. Cell q: A is +12%. The worst is p !A,
# whichever order the states and cells come in.
set written_p {A 1.1 !A 0.85}
set simulated_p {A 1.0 !A 1.0}

test leakage-13 "the worst state is the largest error, the larger one last" -body {
    set result [fd::leakage::compare [dict create p $written_p q {A 0.0112}] [dict create p $simulated_p q {A 0.01}]]
    set worst [dict get $result worst]
    list [summary [dict get $result rows]] [dict get $worst cell] [dict get $worst state] \
        [dict get $worst written] [dict get $worst simulated] [value [dict get $worst error]]
} -result {{{p A 0.1 1} {p !A -0.15 1} {q A 0.12 1}} p !A 0.85 1.0 -0.15}

test leakage-14 "the worst state is the largest error, the larger one first" -body {
    set result [fd::leakage::compare [dict create q {A 0.0112} p {!A 0.85 A 1.1}] [dict create p {!A 1.0 A 1.0} q {A 0.01}]]
    set worst [dict get $result worst]
    list [summary [dict get $result rows]] [dict get $worst cell] [dict get $worst state] [value [dict get $worst error]]
} -result {{{q A 0.12 1} {p !A -0.15 1} {p A 0.1 1}} p !A -0.15}

test leakage-15 "the worst state that misses is reported with both values" -body {
    set result [fd::leakage::compare {p {A 0.5 !A 2.5}} {p {A 1.0 !A 2.0}}]
    fd::leakage::line [dict get $result worst]
} -result {p A: written 0.5 nW, simulated 1 nW, error -50.0 %, fail}

# Missing states and values
test leakage-16 "a state in the Liberty that the deck did not simulate fails" -body {
    failure {fd::leakage::compare {p {A 1.0 !A 1.0}} {p {A 1.0}}}
} -result {FORGEDELAY {p: state !A is in the Liberty but the deck did not simulate it}}

test leakage-17 "a simulated state that the Liberty lacks fails" -body {
    failure {fd::leakage::compare {p {A 1.0}} {p {A 1.0 !A 1.0}}}
} -result {FORGEDELAY {p: state !A was simulated but the Liberty has no leakage_power for it}}

test leakage-18 "a cell missing on either side fails" -body {
    list [failure {fd::leakage::compare {p {A 1.0} q {A 1.0}} {p {A 1.0}}}] \
        [failure {fd::leakage::compare {p {A 1.0}} {p {A 1.0} q {A 1.0}}}]
} -result {{FORGEDELAY {q has written leakage but was not simulated}} {FORGEDELAY {q was simulated but has no written leakage}}}

test leakage-19 "a simulated value that is not a positive number fails" -body {
    list [failure {fd::leakage::compare {p {A 1.0}} {p {A 0}}}] [failure {fd::leakage::compare {p {A 1.0}} {p {A 1pW}}}]
} -result {{FORGEDELAY {p: simulated leakage in state A is '0' nW, not a positive number}} {FORGEDELAY {p: simulated leakage in state A is '1pW' nW, not a positive number}}}

test leakage-20 "no state compared gives no worst and no pass" -body {
    set result [fd::leakage::compare {} {}]
    list [dict get $result rows] [dict get $result worst] \
        [fd::leakage::passed [dict merge $result {failures {}}]]
} -result {{} {} 0}

# Checks that cannot run
test leakage-21 "a corner whose Liberty is not written fails and names the path" -body {
    set path [file join $work lib $corner_name forgedelay_$corner_name.lib]
    failure {fd::leakage::check $corner_name $path [list $inputiso] 2}
} -result [list FORGEDELAY "the Liberty [file join $work lib tt_025C_1v80 forgedelay_tt_025C_1v80.lib] is not written; run 'forgedelay all' first"]

test leakage-22 "cells missing from the Liberty or the cell list fail, and the check does not pass" -setup {
    scratch absent
} -body {
    set result [fd::leakage::check $corner_name $good {sky130_fd_sc_hd__lpflow_isobufsrc_8 no_such_cell} 2]
    list [dict get $result rows] [dict get $result failures] [fd::leakage::passed $result]
} -cleanup {
    restore
} -result [list {} [list \
    "sky130_fd_sc_hd__lpflow_isobufsrc_8: $good: cell sky130_fd_sc_hd__lpflow_isobufsrc_8 not found" \
    "no_such_cell: not in the cell list"] 0]

# The copy of the netlist names a device model that the kit lacks, so
# ngspice stops before the first state.
test leakage-23 "a held deck that fails is listed with its reason, and the check does not pass" -setup {
    set folder [scratch failed]
    set plain [fd::slurp [file join [fd::root] netlists plain $inputiso.spice]]
    regsub {sky130_fd_pr__nfet_01v8\M} $plain sky130_fd_pr__nfet_01v8_missing broken
    fd::write_file [file join $folder netlists $inputiso.spice] $broken
    set ::fd::char::netlists [file join $folder netlists]
} -body {
    set result [fd::leakage::check $corner_name $good [list $inputiso] 2]
    set failures [dict get $result failures]
    puts "  [lindex $failures 0]"
    list [dict get $result rows] [llength $failures] [string match "$inputiso: the held deck failed: *" [lindex $failures 0]] \
        [fd::leakage::passed $result]
} -cleanup {
    restore
} -result {{} 1 1 0}

# Second simulation of the written figure
#
# The characterisation finds inputiso0p_1's leakage by DC op, and the check
# by holding each state for 1 s. Both decks run here in a scratch folder. The
# four states span a factor of about 3, so a state swapped for another or a
# power off by a factor of 2 would miss.
test leakage-24 "held transient against DC op for inputiso0p_1 at tt, every state within 20%" -setup {
    scratch second
} -body {
    set cells [fd::cells::load]
    set header [fd::kit::header $corner_name]
    set corner [fd::deck::corner $corner_name $header]
    set held [fd::leakage::deck $cells $inputiso $corner $header]
    set op [fd::deck::leakage $cells $inputiso $corner $header [fd::slurp [fd::char::netlist_path $inputiso]]]
    dict set op kind leakage
    dict set op cell $inputiso
    set results {}
    set left_out {}
    set manifest {}
    fd::char::run_decks leakage_second [list $held $op] 2 results left_out manifest
    if {[dict size $left_out] > 0} {
        error "a deck failed: $left_out"
    }
    set by_op [fd::char::leakages $op [dict get $results [dict get $op name]]]
    set by_held [fd::char::leakages $held [dict get $results [dict get $held name]]]
    set result [fd::leakage::compare [dict create $inputiso $by_op] [dict create $inputiso $by_held]]
    foreach row [dict get $result rows] {
        puts "  [fd::leakage::line $row]"
    }
    list [dict keys $by_held] [lmap row [dict get $result rows] {dict get $row pass}]
} -cleanup {
    restore
} -result {{!A&!SLEEP !A&SLEEP A&!SLEEP A&SLEEP} {1 1 1 1}}

# Run the command line and return its exit status and output
proc run {args} {
    set status [catch {exec [info nameofexecutable] $::forgedelay {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

# Indent output under the test's name
proc indent {text} {
    return [join [lmap line [split $text \n] {string cat "  " $line}] \n]
}

test leakage-25 "the command fails on a corner whose Liberty is not written, and says so in its table" -body {
    set out [file join $work unwritten]
    lassign [run leakage -corners $corner_name -out $out -quiet] status output
    set table [fd::slurp [file join $out checks leakage_$corner_name.txt]]
    set missing [file join $out lib $corner_name forgedelay_$corner_name.lib]
    puts [indent $output]
    list $status [string match "tt_025C_1v80: failed: the Liberty $missing is not written*FAIL*" $output] \
        [string match "Generated by forgedelay leakage *" $table] \
        [string match "*failed: the Liberty $missing is not written*result: fail\n" $table]
} -result {1 1 1 1}

# The held deck comes from the scratch cache when leakage-24 has run.
test leakage-26 "the command checks a written Liberty, prints each state and the worst, and keeps a table" -setup {
    set out [file join $work command]
    file mkdir [file join $out lib $corner_name]
    file copy -force $good [file join $out lib $corner_name forgedelay_$corner_name.lib]
} -body {
    lassign [run leakage -corners $corner_name -cells $inputiso -workers 2 -out $out -cache [file join $work cache]] status output
    puts [indent $output]
    set table [split [fd::slurp [file join $out checks leakage_$corner_name.txt]] \n]
    list $status [regexp -all -line {^tt_025C_1v80: sky130_fd_sc_hd__lpflow_inputiso0p_1 \S+: written .* pass$} $output] \
        [regexp -line {^tt_025C_1v80: worst sky130_fd_sc_hd__lpflow_inputiso0p_1 } $output] \
        [string match "Generated by forgedelay leakage from *" [lindex $table 0]] \
        [regexp -all -line {^sky130_fd_sc_hd__lpflow_inputiso0p_1 +\S+ +[0-9.e-]+ +[0-9.e-]+ +[+-][0-9.]+ +pass$} [join $table \n]] \
        [lindex $table end-1]
} -result {0 4 1 1 4 {result: pass}}

cleanupTests
