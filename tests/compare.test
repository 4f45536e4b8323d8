# Library comparison tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::compare

set cases [file join [file dirname [file normalize [info script]]] cases]
set previous [file join $cases compare_previous.lib]
set current [file join $cases compare_current.lib]

proc failure_message {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error, returned: $message"
    }
    return $message
}

# Each row as cell, arc and table, point, share to 3 places and grid flag
proc summary {rows} {
    return [lmap row $rows {
        list [dict get $row cell] [fd::compare::describe [dict get $row key]] \
            [dict get $row slew] [dict get $row load] [format %.3f [dict get $row share]] [dict get $row on_grid]
    }]
}

proc row {share on_grid name} {
    return [dict create cell $name key {X A {} cell_rise} slew 0.1 load 0.01 previous 0.1 current 0.1 \
        on_grid $on_grid share $share]
}

# Entries and shares
#
# The bound is 5 % of the previous value or 2 ps, whichever is larger.
# cell_rise at 0.1 ns and 0.05 pF moves 0.5 ps on 200 ps (bound 10 ps, share
# 0.05). The added slew 0.3 ns is compared with the previous interpolation,
# 200 ps at 0.01 pF, against 201.1 ps (share 0.110). At 0.5 ns 300 ps moves
# to 301.6 ps (bound 15 ps, 0.107) and 400 ps to 401.9 ps (bound 20 ps,
# 0.095). cell_fall at 0.1 ns and 0.01 pF moves 0.21 ps on 10 ps, where the
# 2 ps floor holds (0.105, where 5 % alone would give 0.42).
test compare-1 "every entry of the written tables against the previous library" -body {
    summary [dict get [fd::compare::libraries $previous $current] rows]
} -result {{cmp_buf {A to X cell_rise} 0.1 0.01 0.000 1} {cmp_buf {A to X cell_rise} 0.1 0.05 0.050 1} {cmp_buf {A to X cell_rise} 0.3 0.01 0.110 0} {cmp_buf {A to X cell_rise} 0.3 0.05 0.000 0} {cmp_buf {A to X cell_rise} 0.5 0.01 0.107 1} {cmp_buf {A to X cell_rise} 0.5 0.05 0.095 1} {cmp_buf {A to X cell_fall} 0.1 0.01 0.105 1} {cmp_buf {A to X cell_fall} 0.1 0.05 0.000 1} {cmp_buf {A to X cell_fall} 0.5 0.01 0.000 1} {cmp_buf {A to X cell_fall} 0.5 0.05 0.000 1}}

test compare-2 "cells and tables in one library only are listed apart" -body {
    set result [fd::compare::libraries $previous $current]
    list [dict get $result only_previous] [dict get $result only_current]
} -result {cmp_gone {{cmp_buf A to X rise_transition}}}

test compare-3 "the largest change is found in both orders, on and off the previous grid" -body {
    set low [row 0.3 1 low]
    set high [row 0.5 1 high]
    set off [row 0.9 0 off]
    list [dict get [fd::compare::largest [list $low $high $off] 1] cell] \
        [dict get [fd::compare::largest [list $off $high $low] 1] cell] \
        [dict get [fd::compare::largest [list $low $off $high] 0] cell] \
        [fd::compare::largest [list $low $high] 0]
} -result {high high off {}}

test compare-4 "pin capacitance and leakage give their largest relative change" -body {
    set scalars [dict get [fd::compare::libraries $previous $current] scalars]
    lmap kind {capacitance leakage} {
        set top [dict get $scalars $kind]
        list [dict get $top name] [format %+.4f [dict get $top change]]
    }
} -result {{{pin A fall_capacitance} +0.0300} {{leakage when A} -0.0500}}

# Section text
test compare-5 "the section lists entries just past 0.1 of the bound and not one just inside" -body {
    set text [fd::compare::section [list tt_025C_1v80 test [fd::compare::libraries $previous $current]]]
    set listed [regexp -all -line {^\| tt_025C_1v80 \| cmp_buf \|} $text]
    list $listed [regexp -line {^\| tt_025C_1v80 \| test \| 8 \| 4 \| 0\.107 \| cmp_buf A to X cell_rise at 0\.5 ns, 0\.01 pF \| 2 \| 0\.110 \|$} $text] \
        [regexp {\| 0\.3 ns, 0\.01 pF \| 200\.000 \| 201\.100 \| \+1\.100 \| 0\.11 \| interpolation \|} $text] \
        [regexp {0\.5 ns, 0\.05 pF} $text] [regexp {in the previous library only: cmp_gone} $text]
} -result {3 1 1 0 1}

# Both cells of the previous library are compared with themselves, 12 entries
test compare-6 "a section with no change counts no entry changed and names no place" -body {
    set text [fd::compare::section [list tt_025C_1v80 same [fd::compare::libraries $previous $previous]]]
    list [regexp {No entry moves by more than 0\.1 of the bound\.} $text] \
        [regexp -line {^\| tt_025C_1v80 \| same \| 12 \| 0 \| 0\.000 \| none \| 0 \| none \|$} $text]
} -result {1 1}

# Missing and garbled input
test compare-7 "a missing library fails and names it" -body {
    failure_message {fd::compare::libraries $previous [file join $cases compare_missing.lib]}
} -match glob -result {Liberty file */compare_missing.lib not found}

test compare-8 "a garbled entry fails and names the table" -body {
    failure_message {fd::compare::libraries $previous [file join $cases compare_garbled.lib]}
} -match glob -result {*cmp_buf pin X timing group related A cell_rise values: '0.3x0' is not a number}

test compare-9 "a short row fails and names the table" -body {
    failure_message {fd::compare::libraries $previous [file join $cases compare_short_row.lib]}
} -match glob -result {*cmp_buf pin X timing group related A cell_rise: a row of 1 values for 2 loads}

test compare-10 "libraries with no table in common fail" -body {
    failure_message {fd::compare::libraries [file join $cases kit_good.lib] $current}
} -match glob -result {*have no delay or slew table in common}

test compare-11 "a revision that holds no published library fails" -body {
    failure_message {fd::compare::published tt_025C_1v80 no_such_revision [makeDirectory compare]}
} -match glob -result {cannot read liberty/tt_025C_1v80/forgedelay_tt_025C_1v80.lib at revision no_such_revision:*}

test compare-12 "a cell without leakage_power groups fails and names the cell" -body {
    set text [fd::slurp $current]
    regsub {leakage_power \(\) \{[^\}]*\}} $text {} stripped
    set path [makeFile $stripped compare_no_leakage.lib]
    failure_message {fd::compare::libraries $previous $path}
} -match glob -result {*compare_no_leakage.lib: cell cmp_buf has no leakage_power groups}

cleanupTests
