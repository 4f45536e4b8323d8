# Corner dominance check tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::dominance
package require forgedelay::sdf

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set corner ss_100C_1v60
set max [file join $cases dominance_ss_n40C_1v60.lib]
set min [file join $cases dominance_ff_n40C_1v95.lib]
set dominance [file join $cases dominance_ss_100C_1v60.lib]
set work [makeDirectory dominance]
set buffer sky130_fd_sc_hd__lpflow_isobufsrc_8
set latch sky130_fd_sc_hd__lpflow_inputisolatch_1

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

# Excess, allowance and verdict of one value against the other corner's
proc judged {class direction value other} {
    set judged [fd::dominance::judge $class $direction $value $other]
    list [value [dict get $judged excess]] [value [dict get $judged allowance]] [dict get $judged pass]
}

# Write a pending list of dominance rows for the corner under test
proc pending {name items} {
    set lines [list "# dominance rows of a test"]
    foreach item $items {
        lappend lines "$item  listed by the test"
    }
    return [makeFile [join $lines \n] $name.pending]
}

# The cell list of the test libraries, whose latch has constraints alone
set test_cells [fd::cells::load]
dict set test_cells $latch arcs {}

# Run the check on the test libraries with a pending list
proc run {listed} {
    fd::dominance::check $::max $::min $::corner $::dominance [pending [llength $listed]_rows $listed] $::test_cells
}

# Items the test libraries break or cannot compare
set setup_item dominance:$corner:$latch/setup_falling_rise_constraint
set sleep_item dominance:$corner:$buffer/SLEEP-X

# Row of an item, class and other corner
proc row_of {result item class bound} {
    foreach row [dict get $result rows] {
        if {[dict get $row item] eq $item && [dict get $row class] eq $class && [dict get $row bound] eq $bound} {
            return $row
        }
    }
    error "no row for $item $class against $bound"
}

# Read each library's corner from its name
test dominance-1 "the corner of each library comes from its library name" -body {
    lmap path [list $dominance $max $min] {fd::dominance::header $path}
} -result {ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95}

# Name each table by item, with the when left out of the item
test dominance-2 "every table of the dominance library is keyed by its item and table name" -body {
    set keys [dict keys [fd::dominance::entries $dominance]]
    puts "  [llength $keys] tables, the first [lindex $keys 0]"
    lmap key $keys {string map [list $buffer/ "" $latch/ ""] $key}
} -result {{A-X cell_rise} {A-X cell_fall} {A-X rise_transition} {A-X fall_transition} {SLEEP-X cell_rise} {SLEEP-X cell_fall} {setup_falling_rise_constraint rise_constraint} {setup_falling_fall_constraint fall_constraint} {hold_falling_rise_constraint rise_constraint} {hold_falling_fall_constraint fall_constraint} {min_pulse_width rise_constraint}}

# The slow bound at 1 ns is 5 % of the max corner's 1 ns, 50 ps. Taken on
# the dominance value it would be 52.5 ps and let 1.0501 ns pass.
test dominance-3 "a delay 50.1 ps slower than 1 ns at the max corner fails and 49.9 ps passes" -body {
    list [judged delay slower 1.0501 1.0] [judged delay slower 1.0499 1.0]
} -result {{50.1 50 0} {49.9 50 1}}

test dominance-4 "a slew 2.1 ps slower than 20 ps at the max corner fails and 1.9 ps passes, on the 2 ps floor" -body {
    list [judged slew slower 0.0221 0.02] [judged slew slower 0.0219 0.02]
} -result {{2.1 2 0} {1.9 2 1}}

test dominance-5 "a delay 50.1 ps faster than 1 ns at the min corner fails and 49.9 ps passes" -body {
    list [judged delay faster 0.9499 1.0] [judged delay faster 0.9501 1.0]
} -result {{50.1 50 0} {49.9 50 1}}

test dominance-6 "a slew 2.1 ps faster than 20 ps at the min corner fails and 1.9 ps passes" -body {
    list [judged slew faster 0.0179 0.02] [judged slew faster 0.0181 0.02]
} -result {{2.1 2 0} {1.9 2 1}}

test dominance-7 "a setup 10.1 ps above the max corner fails and 9.9 ps passes, also below zero" -body {
    list [judged setup larger 0.1101 0.1] [judged setup larger 0.1099 0.1] [judged setup larger -0.0599 -0.07]
} -result {{10.1 10 0} {9.9 10 1} {10.1 10 0}}

test dominance-8 "a hold 10.1 ps above the min corner fails and 9.9 ps passes" -body {
    list [judged hold larger -0.0299 -0.04] [judged hold larger -0.0301 -0.04]
} -result {{10.1 10 0} {9.9 10 1}}

test dominance-9 "a pulse width 10.1 ps above the max corner fails and 9.9 ps passes" -body {
    list [judged pulse larger 0.3101 0.3] [judged pulse larger 0.3099 0.3]
} -result {{10.1 10 0} {9.9 10 1}}

test dominance-10 "a direction other than slower, faster or larger fails" -body {
    failure {fd::dominance::judge delay later 0.1 0.1}
} -result {FORGEDELAY {no dominance direction 'later'}}

# Pick the worst point of a table
set flat {index_1 {0.01 1.5} index_2 {0.001 0.1} values {{0.2 0.2} {0.2 0.2}}}
proc worst_of {rows} {
    set table [dict create index_1 {0.01 1.5} index_2 {0.001 0.1} values $rows]
    set worst [dict get [fd::dominance::compare_table $table $::flat delay slower] worst]
    list [value [dict get $worst excess]] [dict get $worst point]
}

test dominance-11 "two unequal points in either order give the same worst excess, each at its own point" -body {
    list [worst_of {{0.203 0.205} {0.1 0.1}}] [worst_of {{0.205 0.203} {0.1 0.1}}]
} -result {{5 {0.01 0.1}} {5 {0.01 0.001}}}

test dominance-12 "of two equal points the first is the worst" -body {
    worst_of {{0.1 0.205} {0.205 0.1}}
} -result {5 {0.01 0.1}}

# The point nearest its allowance is the worst, not the largest excess:
# 3 ps over 0.1 ns has 1 ps left of 2 ps, 30 ps over 1 ns has 20 ps of 50 ps.
test dominance-13 "the worst point of a table is the one furthest past its allowance" -body {
    set other {index_1 {0.01 1.5} index_2 {0.001 0.1} values {{0.1 0.6} {0.7 1.0}}}
    set table {index_1 {0.01 1.5} index_2 {0.001 0.1} values {{0.103 0.6} {0.7 1.03}}}
    set worst [dict get [fd::dominance::compare_table $table $other delay slower] worst]
    list [value [dict get $worst excess]] [value [dict get $worst allowance]] [dict get $worst point]
} -result {3 5 {0.01 0.001}}

# Pick the largest excess of a class
proc largest_of {rows} {
    lmap entry [fd::dominance::largest $rows {max ss_n40C_1v60 min ff_n40C_1v95}] {
        lassign $entry corner class row
        if {$row eq ""} continue
        list $corner $class [dict get $row item] [dict get $row peak_excess]
    }
}
set row_a {item a class setup bound ss_n40C_1v60 excess 4.0 peak_excess 4.0}
set row_b {item b class setup bound ss_n40C_1v60 excess 7.5 peak_excess 7.5}
set row_c {item c class setup bound ss_n40C_1v60 excess 7.5 peak_excess 7.5}
set row_d {item d class hold bound ff_n40C_1v95 excess -3.0 peak_excess -3.0}

test dominance-14 "the largest excess of a class is the same in either order of its rows, and the first of equals" -body {
    list [largest_of [list $row_a $row_b $row_d]] [largest_of [list $row_b $row_a $row_d]] \
        [largest_of [list $row_c $row_b $row_a]]
} -result {{{ss_n40C_1v60 setup b 7.5} {ff_n40C_1v95 hold d -3.0}} {{ss_n40C_1v60 setup b 7.5} {ff_n40C_1v95 hold d -3.0}} {{ss_n40C_1v60 setup c 7.5}}}

# The worst point against its allowance and the point of the largest excess
# differ where a larger value brings a larger allowance
test dominance-14b "a table keeps its worst point and its largest excess apart" -body {
    set other {index_1 {0.01 1.5} index_2 {0.001 0.1} values {{0.1 0.2} {0.3 1.0}}}
    set table {index_1 {0.01 1.5} index_2 {0.001 0.1} values {{0.1045 0.2} {0.3 1.04}}}
    set compared [fd::dominance::compare_table $table $other delay slower]
    list [format %.3f [dict get $compared worst excess]] [dict get $compared worst point] \
        [format %.3f [dict get $compared peak excess]] [dict get $compared peak point]
} -result {4.500 {0.01 0.001} 40.000 {1.5 0.1}}

# Count points outside the other grid
test dominance-15 "a point past the other grid is counted and not compared, and the ends take a slack of 1e-9" -body {
    set wide {index_1 {0.01 2.0} index_2 {0.001 0.1} values {{0.2 0.2} {0.9 0.9}}}
    set compared [fd::dominance::compare_table $wide $flat delay slower]
    list [dict get $compared compared] [dict get $compared outside] \
        [fd::dominance::inside {0.01 1.5} [expr {1.5 * (1 + 5e-10)}]] \
        [fd::dominance::inside {0.01 1.5} [expr {1.5 * (1 + 2e-9)}]] \
        [fd::dominance::inside {0.01 1.5} [expr {0.01 * (1 - 5e-10)}]] \
        [fd::dominance::inside {0.01 1.5} [expr {0.01 * (1 - 2e-9)}]]
} -result {2 2 1 0 1 0}

test dominance-16 "a table of one axis against a table of two fails" -body {
    failure {fd::dominance::compare_table {index_1 {0.01 1.5} index_2 {} values {0.2 0.3}} $flat pulse larger}
} -result {FORGEDELAY {a table of one axis cannot be compared with a table of two}}

# The max corner's A to X cell_rise is read at the dominance grid point
# 1.2 ns, 0.073 pF, 0.7 of the way along the last interval of both axes
# (0.5 to 1.5 ns, 0.01 to 0.1 pF). The row at 0.5 ns gives
# 0.241 + 0.7 * (0.738 - 0.241) = 0.5889, the row at 1.5 ns gives
# 0.389 + 0.7 * (0.902 - 0.389) = 0.7481, and between them
# 0.5889 + 0.7 * (0.7481 - 0.5889) = 0.70034 ns. Against the dominance
# value 0.7201 ns the excess is +19.76 ps, and the allowance 5 % of
# 0.70034 ns, 35.017 ps. The cell_fall table would give 0.62581 ns there.

# Check the whole libraries
test dominance-17 "the slow delay row of A to X matches a hand calculation off both grids in the last interval" -body {
    set row [row_of [run [list $setup_item $sleep_item]] $buffer/A-X delay ss_n40C_1v60]
    puts "  [fd::dominance::line $row]"
    list [dict get $row table] [dict get $row point] [value [dict get $row value]] [value [dict get $row other]] \
        [format %.3f [dict get $row excess]] [format %.3f [dict get $row allowance]] [dict get $row pass]
} -result {cell_rise {1.2 0.073} 0.7201 0.70034 19.760 35.017 1}

test dominance-18 "points outside the max corner grid are counted for each table and the row" -body {
    set result [run [list $setup_item $sleep_item]]
    set row [row_of $result $buffer/A-X delay ss_n40C_1v60]
    set fast [row_of $result $buffer/A-X delay ff_n40C_1v95]
    list [dict get $row compared] [dict get $row outside] [dict get $fast compared] [dict get $fast outside] \
        [lmap entry [dict get $result outside] {list [dict get $entry table] [dict get $entry count] [dict get $entry total]}]
} -result {8 10 18 0 {{cell_rise 5 9} {cell_fall 5 9} {rise_transition 5 9} {fall_transition 5 9}}}

test dominance-19 "a table missing at the max corner, one missing at the dominance corner and a class that neither has are not compared" -body {
    set result [run [list $setup_item $sleep_item]]
    lmap entry [dict get $result not_compared] {
        list [dict get $entry item] [dict get $entry table] [dict get $entry bound] [dict get $entry reason]
    }
} -result [list \
    [list $buffer/SLEEP-X cell_fall ss_n40C_1v60 "the ss_n40C_1v60 library has no such table"] \
    [list $buffer/SLEEP-X rise_transition ff_n40C_1v95 "the ss_100C_1v60 library has no such table"] \
    [list $buffer/SLEEP-X - ss_n40C_1v60 "neither the ss_100C_1v60 nor the ss_n40C_1v60 library has it"]]

test dominance-20 "the setup 12 ps above the max corner and the tables not compared are the exceptions" -body {
    set result [run [list $setup_item $sleep_item]]
    puts "  [fd::dominance::line [row_of $result $latch/setup_falling_rise_constraint setup ss_n40C_1v60]]"
    lmap entry [dict get $result exceptions] {list [dict get $entry item] [dict get $entry listed]}
} -result [list [list $latch/setup_falling_rise_constraint 1] [list $buffer/SLEEP-X 1]]

test dominance-21 "every exception listed passes, and rows of another corner are left alone" -body {
    set result [run [list $setup_item $sleep_item dominance:ff_100C_1v95:$buffer/A-X]]
    list [fd::dominance::passed $result] [dict get $result failures] [llength [dict get $result rows]]
} -result {1 {} 11}

test dominance-22 "an exception that is not listed fails" -body {
    set result [run [list $sleep_item]]
    list [fd::dominance::passed $result] [dict get $result unlisted] [string match "$latch/setup_falling_rise_constraint is an exception that * does not list as $setup_item: setup larger than ss_n40C_1v60 by 12.000 ps at rise_constraint (1.5, 1.5), allowance 10.000 ps" [lindex [dict get $result failures] 0]]
} -result [list 0 $latch/setup_falling_rise_constraint 1]

test dominance-23 "a listed item that is no exception fails with its row to remove" -body {
    set result [run [list $setup_item $sleep_item dominance:$corner:$buffer/A-X]]
    list [fd::dominance::passed $result] [dict get $result stale] \
        [string match "dominance:$corner:$buffer/A-X on * is no exception; remove the row" [lindex [dict get $result failures] 0]]
} -result [list 0 $buffer/A-X 1]

test dominance-24 "a table whose points all lie outside the max corner grid is not compared" -body {
    set result [fd::dominance::check $max $min $corner [file join $cases dominance_outside.lib] [pending outside {}] $test_cells]
    set found {}
    foreach entry [dict get $result not_compared] {
        if {[dict get $entry item] eq "$buffer/A-X" && [dict get $entry table] eq "cell_rise"} {
            lappend found [dict get $entry bound] [dict get $entry reason]
        }
    }
    list $found [fd::dominance::passed $result]
} -result {{ss_n40C_1v60 {none of its 4 points lies inside the ss_n40C_1v60 grid}} 0}

# Refuse inputs that cannot be checked
test dominance-25 "a missing Liberty file fails at either side" -body {
    set absent [file join $cases dominance_absent.lib]
    list [failure {fd::dominance::check $max $min $corner $absent}] [failure {fd::dominance::check $absent $min $corner $dominance}]
} -result [list [list FORGEDELAY "Liberty file [file join $cases dominance_absent.lib] not found"] \
    [list FORGEDELAY "Liberty file [file join $cases dominance_absent.lib] not found"]]

test dominance-26 "a garbled table fails" -body {
    failure {fd::dominance::check $max $min $corner [file join $cases dominance_garbled.lib] [pending garbled {}]}
} -match glob -result {FORGEDELAY {*dominance_garbled.lib: cell sky130_fd_sc_hd__lpflow_isobufsrc_8 pin X timing group related A cell_rise values*0.72x*}}

test dominance-27 "a time unit other than 1ns fails" -body {
    failure {fd::dominance::check $max $min $corner [file join $cases dominance_wrong_unit.lib]}
} -result [list FORGEDELAY "[file join $cases dominance_wrong_unit.lib]: library header: time_unit is '1ps', but the dominance bounds are taken in 1ns"]

test dominance-28 "a library of another corner, and one corner given twice, fail" -body {
    list [failure {fd::dominance::check $max $min ff_100C_1v95 $dominance}] [failure {fd::dominance::check $max $max $corner $dominance}]
} -result [list [list FORGEDELAY "$dominance holds the library of ss_100C_1v60, not of ff_100C_1v95"] \
    {FORGEDELAY {the dominance, max and min libraries must be three corners, not ss_100C_1v60, ss_n40C_1v60, ss_n40C_1v60}}]

test dominance-29 "two arcs that map to one item name fail" -body {
    failure {fd::dominance::check $max $min $corner [file join $cases dominance_clash.lib]}
} -result [list FORGEDELAY "item $buffer/A-X names two arcs: {X A {}} in [file join $cases dominance_clash.lib] and {X A !SLEEP} in [file join $cases dominance_clash.lib]"]

test dominance-30 "a missing pending list fails" -body {
    failure {fd::dominance::check $max $min $corner $dominance [file join $work absent.pending]}
} -result [list FORGEDELAY "file not found: [file join $work absent.pending]"]

# Write the report and read it back
set report_path [file join $work dominance_$corner.txt]
set result [run [list $setup_item $sleep_item]]
fd::write_file $report_path [fd::dominance::report $result]
set report_lines [split [string trimright [fd::slurp $report_path] \n] \n]

# Write a changed copy of the report
proc changed {name lines} {
    return [fd::write_file [file join $::work $name.txt] [join $lines \n]\n]
}

test dominance-31 "the report says what wrote it and names both other corners" -body {
    puts "  [lindex $report_lines 0]"
    list [string match "Generated by forgedelay dominance for corner $corner from *" [lindex $report_lines 0]] \
        [lrange $report_lines 1 2] [lindex $report_lines end]
} -result {1 {{max corner: ss_n40C_1v60 from tests/cases/dominance_ss_n40C_1v60.lib} {min corner: ff_n40C_1v95 from tests/cases/dominance_ff_n40C_1v95.lib}} {result: pass}}

test dominance-32 "the report gives the largest excess of each other corner and class" -body {
    set start [lsearch $report_lines "Largest excess: 7"]
    lrange $report_lines $start+1 $start+7
} -result [list \
    "against ss_n40C_1v60, delay: +19.760 ps, $buffer/A-X cell_rise at (1.2, 0.073)" \
    "against ss_n40C_1v60, slew: -2.000 ps, $buffer/A-X fall_transition at (0.01, 0.001)" \
    "against ss_n40C_1v60, setup: +12.000 ps, $latch/setup_falling_rise_constraint rise_constraint at (1.5, 1.5)" \
    "against ss_n40C_1v60, pulse: -6.000 ps, $latch/min_pulse_width rise_constraint at (0.01)" \
    "against ff_n40C_1v95, delay: -17.895 ps, $buffer/A-X cell_rise at (0.01, 0.001)" \
    "against ff_n40C_1v95, slew: -5.474 ps, $buffer/A-X rise_transition at (0.01, 0.001)" \
    "against ff_n40C_1v95, hold: +6.900 ps, $latch/hold_falling_rise_constraint rise_constraint at (0.01, 0.01)"]

test dominance-33 "the report reads back to the same rows, items and verdict" -body {
    set back [fd::dominance::read_report $report_path]
    set same {}
    foreach key {rows not_compared outside exceptions stale unlisted failures} {
        set before [dict get $result $key]
        set after [dict get $back $key]
        if {$key eq "rows"} {
            set before [lmap row $before {fd::dominance::line $row}]
            set after [lmap row $after {fd::dominance::line $row}]
        }
        lappend same $key [expr {$before eq $after}]
    }
    list $same [dict get $back result] [dict get $back corner] [dict get $back max_corner] [dict get $back min_corner] \
        [llength [dict get $back rows]]
} -result {{rows 1 not_compared 1 outside 1 exceptions 1 stale 1 unlisted 1 failures 1} pass ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95 11}

test dominance-34 "a failing check's report reads back as failing" -body {
    set failing [run [list $sleep_item]]
    set path [fd::write_file [file join $work failing.txt] [fd::dominance::report $failing]]
    set back [fd::dominance::read_report $path]
    list [dict get $back result] [dict get $back unlisted] [expr {[dict get $back failures] eq [dict get $failing failures]}]
} -result [list fail $latch/setup_falling_rise_constraint 1]

test dominance-35 "a missing report fails" -body {
    failure {fd::dominance::read_report [file join $work absent.txt]}
} -result [list FORGEDELAY "[file join $work absent.txt] is missing; run 'forgedelay dominance' first"]

test dominance-36 "a garbled row fails" -body {
    set position [lsearch -glob $report_lines "$buffer/A-X delay slower *"]
    set path [changed garbled_row [lreplace $report_lines $position $position \
        [string map {"excess +19.760 ps" "excess +19.760ps"} [lindex $report_lines $position]]]]
    failure {fd::dominance::read_report $path}
} -match glob -result {FORGEDELAY {*: cannot read the row '*/A-X delay slower than ss_n40C_1v60: cell_rise at (1.2, 0.073): 0.7201 ns against 0.70034 ns, excess +19.760ps, *'}}

test dominance-37 "a missing section fails" -body {
    set start [lsearch $report_lines "Outside the other grid: 4 tables"]
    set path [changed no_outside [lreplace $report_lines $start $start+5]]
    failure {fd::dominance::read_report $path}
} -match glob -result {FORGEDELAY {*no_outside.txt has no 'Outside the other grid' section where the line 'Largest excess: 7' stands}}

test dominance-38 "a line past the result, and a verdict that does not follow, fail" -body {
    set extra [changed extra [concat $report_lines [list "result: pass"]]]
    set verdict [changed verdict [lreplace $report_lines end end "result: fail"]]
    list [failure {fd::dominance::read_report $extra}] [failure {fd::dominance::read_report $verdict}]
} -result [list [list FORGEDELAY "[file join $work extra.txt]: cannot read the line 'result: pass'"] \
    [list FORGEDELAY "[file join $work verdict.txt]: the result 'fail' does not follow from the rows and the failures"]]

test dominance-39 "a largest excess line that does not follow from the rows fails" -body {
    set position [lsearch -glob $report_lines "against ss_n40C_1v60, setup: *"]
    set path [changed largest [lreplace $report_lines $position $position \
        [string map {+12.000 +11.000} [lindex $report_lines $position]]]]
    failure {fd::dominance::read_report $path}
} -match glob -result {FORGEDELAY {*largest.txt: the largest excess line 'against ss_n40C_1v60, setup: +11.000 ps, *' does not follow from the rows}}

# Corners that a proved SDF set covers
proc proved_of {verdicts} {
    fd::dominance::proved_corners $verdicts $fd::sdf::sets
}

test dominance-40 "a passing set proves its three corners and a failing set none, in either order" -body {
    list [proved_of {cold FAIL hot pass}] [proved_of {hot pass cold FAIL}] [proved_of {cold pass hot FAIL}] \
        [proved_of {hot FAIL cold pass}] [proved_of {cold FAIL hot FAIL}]
} -result {{ff_100C_1v95 {hot set} tt_025C_1v80 {hot set} ss_100C_1v60 {hot set}} {ff_100C_1v95 {hot set} tt_025C_1v80 {hot set} ss_100C_1v60 {hot set}} {ff_n40C_1v95 {cold set} tt_025C_1v80 {cold set} ss_n40C_1v60 {cold set}} {ff_n40C_1v95 {cold set} tt_025C_1v80 {cold set} ss_n40C_1v60 {cold set}} {}}

test dominance-41 "an unproved ss or ff corner fails naming it, in either order" -body {
    set committed {ss_100C_1v60 ff_100C_1v95}
    list [fd::dominance::uncovered $committed {ss_100C_1v60 {hot set}}] \
        [fd::dominance::uncovered [lreverse $committed] {ss_100C_1v60 {hot set}}] \
        [fd::dominance::uncovered $committed {ff_100C_1v95 {hot set}}]
} -result {{{ff_100C_1v95 is committed but fills no field of a proved corner set}} {{ff_100C_1v95 is committed but fills no field of a proved corner set}} {{ss_100C_1v60 is committed but fills no field of a proved corner set}}}

test dominance-42 "a tt corner is never required, and every corner proved gives no failure" -body {
    set all_proved [proved_of {cold pass hot pass}]
    list [fd::dominance::uncovered {tt_025C_1v80} {}] \
        [fd::dominance::uncovered {ff_n40C_1v95 ss_n40C_1v60 tt_025C_1v80 ss_100C_1v60 ff_100C_1v95} $all_proved]
} -result {{} {}}

# Check with a proved set that holds the dominance corner
proc run_proved {listed proved} {
    fd::dominance::check $::max $::min $::corner $::dominance [pending proved_[llength $listed]_rows $listed] $::test_cells $proved
}

test dominance-43 "an exception of a proved corner passes unlisted" -body {
    set result [run_proved {} [list $corner {hot set}]]
    list [fd::dominance::passed $result] [dict get $result failures] [dict get $result unlisted] \
        [lmap entry [dict get $result exceptions] {list [dict get $entry item] [fd::dominance::exception_state $entry]}]
} -result [list 1 {} {} [list [list $latch/setup_falling_rise_constraint {covered by the hot set}] [list $buffer/SLEEP-X {covered by the hot set}]]]

test dominance-44 "a listed exception of a proved corner fails with its row to remove" -body {
    set result [run_proved [list $setup_item] [list $corner {hot set}]]
    puts "  [lindex [dict get $result failures] 0]"
    list [fd::dominance::passed $result] [llength [dict get $result failures]] \
        [string match "$setup_item stands on *, but $corner fills a field of the proved hot set; remove the row" \
            [lindex [dict get $result failures] 0]]
} -result {0 1 1}

test dominance-45 "a proved set of another corner leaves the pending rows in force" -body {
    set result [run_proved [list $sleep_item] {ff_100C_1v95 {hot set}}]
    list [fd::dominance::passed $result] [dict get $result unlisted]
} -result [list 0 $latch/setup_falling_rise_constraint]

test dominance-46 "a covered exception reads back from the report, passing or failing" -body {
    set covered [run_proved {} [list $corner {hot set}]]
    set path [fd::write_file [file join $work covered.txt] [fd::dominance::report $covered]]
    set lines [split [fd::slurp $path] \n]
    set back [fd::dominance::read_report $path]
    set stale [run_proved [list $setup_item] [list $corner {hot set}]]
    set stale_back [fd::dominance::read_report [fd::write_file [file join $work covered_listed.txt] [fd::dominance::report $stale]]]
    list [lsearch -inline -glob $lines "$latch/setup_falling_rise_constraint, *"] [dict get $back result] \
        [expr {[dict get $back exceptions] eq [dict get $covered exceptions]}] [dict get $back unlisted] \
        [dict get $stale_back result] [expr {[dict get $stale_back failures] eq [dict get $stale failures]}] \
        [expr {[dict get $stale_back exceptions] eq [dict get $stale exceptions]}]
} -match glob -result [list "$latch/setup_falling_rise_constraint, covered by the hot set: setup larger than ss_n40C_1v60 by 12.000 ps *" pass 1 {} fail 1 1]

# The results document's section, from the report written above
test dominance-50 "the results section gives each corner pair, arc class and quantity with its largest excess and the check's run" -body {
    package require forgedelay::report
    set section [split [fd::report::dominance_section [list $corner $report_path]] \n]
    list [lsearch -inline -glob $section "| $corner | ss_n40C_1v60 | combinational | delay |*"] \
        [lsearch -inline -glob $section "| $corner | ff_n40C_1v95 | hold | hold |*"] \
        [llength [lsearch -all -glob $section "| $corner | tests/cases/dominance_ss_100C_1v60.lib | *| pass |"]]
} -result [list \
    "| $corner | ss_n40C_1v60 | combinational | delay | +19.76 | $buffer/A-X cell_rise at (1.2, 0.073) | +19.76 of 35.02 ps, $buffer/A-X cell_rise at (1.2, 0.073) | 1 | 0 |" \
    "| $corner | ff_n40C_1v95 | hold | hold | +6.90 | $latch/hold_falling_rise_constraint rise_constraint at (0.01, 0.01) | +6.90 of 10.00 ps, $latch/hold_falling_rise_constraint rise_constraint at (0.01, 0.01) | 2 | 0 |" 1]

test dominance-51 "the results section fails on a missing report and on another corner's report" -body {
    package require forgedelay::report
    list [lindex [failure {fd::report::dominance_section [list $corner [file join $work absent.txt]]}] 0] \
        [failure {fd::report::dominance_section [list ff_100C_1v95 $report_path]}]
} -result [list FORGEDELAY [list FORGEDELAY "$report_path is the dominance check of $corner, not of ff_100C_1v95"]]

cleanupTests
