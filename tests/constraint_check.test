# Constraint check tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::constraint_check

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set corner_name tt_025C_1v80
set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
set good [file join $cases constraint_check_good.lib]
set bad [file join $cases constraint_check_bad.lib]
set work [makeDirectory constraint_check]
set forgedelay [file join [fd::root] bin forgedelay]
set cells [fd::cells::load]

# Give each faulty cell of the bad Liberty the latch's description
set bad_cells {}
foreach name {missing_table short_row word no_index} {
    dict set bad_cells $name [dict get $cells $latch]
}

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

# Table, error and verdict of each row
proc summary {rows} {
    lmap row $rows {list [dict get $row table] [value [dict get $row error]] [dict get $row pass]}
}

# Written table of the good Liberty by type and name
proc table_of {type name} {
    foreach entry [fd::constraint_check::written $::good $::cells $::latch] {
        if {[dict get $entry type] eq $type && [dict get $entry name] eq $name} {
            return [dict get $entry table]
        }
    }
    error "no $type $name table"
}

# Faults of one axis of chosen points: on the grid, at a midpoint, or missing the last interval
proc axis_faults {what index values} {
    set faults {}
    set midpoints [fd::table::midpoints [fd::table::intervals $index]]
    foreach value $values {
        foreach grid $index {
            if {abs($value - $grid) < 1e-9} {
                lappend faults "$what $value on the grid"
            }
        }
        foreach middle $midpoints {
            if {abs($value - $middle) < 1e-9} {
                lappend faults "$what $value at a midpoint"
            }
        }
    }
    set last 0
    foreach value $values {
        if {$value > [lindex $index end-1] && $value < [lindex $index end]} {
            set last 1
        }
    }
    if {!$last} {
        lappend faults "$what: no point in the last interval"
    }
    return $faults
}

# Read every table of the latch with its edges and axes
test constraint_check-1 "every table of the latch is read, with its edges and its orientation" -body {
    lmap entry [fd::constraint_check::written $good $cells $latch] {
        set table [dict get $entry table]
        list [dict get $entry type] [dict get $entry name] [dict get $entry edges] \
            [llength [dict get $table index_1]] [llength [dict get $table index_2]] [lindex [dict get $table values] 2]
    }
} -result {{setup_falling rise_constraint rise 3 4 {-0.061 0.0015 0.0933 0.267}} {setup_falling fall_constraint fall 3 4 {-0.0447 0.0139 0.1066 0.3176}} {hold_falling rise_constraint rise 3 4 {0.0806 0.0227 -0.0688 -0.2594}} {hold_falling fall_constraint fall 3 4 {0.0639 0.0091 -0.0829 -0.2911}} {min_pulse_width rise_constraint {rise fall} 4 0 0.758}}

# Take the load from the D to Q table, not the SLEEP_B one
test constraint_check-2 "the load is the smallest load of the combinational D to Q table" -body {
    fd::constraint_check::load $good $cells $latch
} -result 0.0005

# Choose points off the grid and off every midpoint of each table
test constraint_check-3 "each table's points are off the grid and every midpoint, and use the last interval of each axis" -body {
    set faults {}
    set chosen {}
    foreach entry [fd::constraint_check::written $good $cells $latch] {
        set table [dict get $entry table]
        set pairs [fd::constraint_check::points $table]
        set related [lmap pair $pairs {lindex $pair 0}]
        set constrained [lmap pair $pairs {lindex $pair 1}]
        lappend faults {*}[axis_faults related [dict get $table index_1] $related]
        if {[llength [dict get $table index_2]] > 0} {
            lappend faults {*}[axis_faults constrained [dict get $table index_2] $constrained]
        }
        set written [lmap pair $pairs {value [fd::constraint::lookup $table {*}$pair]}]
        if {[llength [lsort -unique $written]] != [llength $written]} {
            lappend faults "[dict get $entry type] [dict get $entry name]: two points read the same value"
        }
        lappend chosen [llength $pairs]
    }
    puts "  setup rise points: [fd::constraint_check::points [table_of setup_falling rise_constraint]]"
    list $faults $chosen [fd::constraint_check::points [table_of min_pulse_width rise_constraint]]
} -result {{} {4 4 4 4 2} {{0.213 {}} {1.08 {}}}}

# Place the four grid points in the first and last intervals
test constraint_check-4 "the four points of a grid take the first and last interval of both axes" -body {
    fd::constraint_check::points [table_of setup_falling rise_constraint]
} -result {{0.8 0.87} {0.353 0.143} {0.8 0.143} {0.353 0.87}}

# Refuse an index of one point
test constraint_check-5 "a table with a single point on either index fails" -body {
    list [failure {fd::constraint_check::points {index_1 {0.01} index_2 {0.01 0.5} values {{0.1 0.2}}}}] \
        [failure {fd::constraint_check::points {index_1 {0.01 0.5} index_2 {0.5} values {0.1 0.2}}}] \
        [failure {fd::constraint_check::points {index_1 {0.3} index_2 {} values {0.1}}}]
} -result {{FORGEDELAY {check points: related slews: an index needs two or more points}} {FORGEDELAY {check points: constrained slews: an index needs two or more points}} {FORGEDELAY {check points: related slews: an index needs two or more points}}}

# At related 0.8 and constrained 0.87 ns the setup rise table is read 0.3 of
# the way along both last intervals. The row at 0.5 ns gives
# 0.1318 + 0.3 * (0.3049 - 0.1318) = 0.18373, the row at 1.5 ns gives
# 0.0933 + 0.3 * (0.267 - 0.0933) = 0.14541, and between them
# 0.18373 + 0.3 * (0.14541 - 0.18373) = 0.172234 ns. The pulse width at
# 0.213 ns is 0.187 + 0.7 * (0.412 - 0.187) = 0.3445 ns.

# Interpolate the written table at an off-grid point
test constraint_check-6 "the written value at an off-grid point matches a hand calculation" -body {
    list [format %.6f [fd::constraint::lookup [table_of setup_falling rise_constraint] 0.8 0.87]] \
        [format %.6f [fd::constraint::lookup [table_of min_pulse_width rise_constraint] 0.213 ""]]
} -result {0.172234 0.344500}

# The error is searched minus written, so 0.10999 ns searched against
# 0.1 ns written is +9.99 ps.
proc one {searched written} {
    fd::constraint_check::compare [list [dict create cell c table "setup_falling rise_constraint" \
        related 0.8 constrained 0.87 searched $searched written $written]]
}

# Compare just inside and just past the bound above the table
test constraint_check-7 "a point 9.99 ps above the table passes and 10.01 ps above fails" -body {
    list [summary [dict get [one 0.10999 0.1] rows]] [summary [dict get [one 0.11001 0.1] rows]]
} -result {{{{setup_falling rise_constraint} 9.99 1}} {{{setup_falling rise_constraint} 10.01 0}}}

# Compare just inside and just past the bound below the table
test constraint_check-8 "a point 9.99 ps below the table passes and 10.01 ps below fails" -body {
    list [summary [dict get [one 0.09001 0.1] rows]] [summary [dict get [one 0.08999 0.1] rows]]
} -result {{{{setup_falling rise_constraint} -9.99 1}} {{{setup_falling rise_constraint} -10.01 0}}}

# Errors of +3, -7 and +5 ps: the worst is -7 whichever order the rows come
# in, and of two equal errors the first is kept.
proc rows_of {errors} {
    set entries {}
    foreach {table error} $errors {
        lappend entries [dict create cell c table $table related 0.8 constrained 0.87 \
            searched [expr {0.1 + $error / 1000.0}] written 0.1]
    }
    return $entries
}

# Pick the worst with the larger error last
test constraint_check-9 "the worst point is the largest error, the larger one last" -body {
    set result [fd::constraint_check::compare [rows_of {a 3 b -7 c 5}]]
    list [summary [dict get $result rows]] [dict get $result worst table] [value [dict get $result worst error]]
} -result {{{a 3 1} {b -7 1} {c 5 1}} b -7}

# Pick the worst with the larger error first, and the first of equals
test constraint_check-10 "the worst point is the largest error, the larger one first, and the first of equals" -body {
    set result [fd::constraint_check::compare [rows_of {b -7 c 5 a 3}]]
    set equal [fd::constraint_check::compare [rows_of {d 4 e -4}]]
    list [dict get $result worst table] [value [dict get $result worst error]] [dict get $equal worst table]
} -result {b -7 d}

# Give no pass for an empty comparison
test constraint_check-11 "no point compared gives no worst and no pass" -body {
    set result [fd::constraint_check::compare {}]
    list [dict get $result rows] [dict get $result worst] [fd::constraint_check::passed [dict merge $result {failures {}}]]
} -result {{} {} 0}

# Fail on a missing table
test constraint_check-12 "a missing table fails and names cell, pin, type and table" -body {
    failure {fd::constraint_check::written $bad $bad_cells missing_table}
} -result [list FORGEDELAY "$bad: cell missing_table pin D hold_falling related SLEEP_B fall_constraint: the table is missing"]

# Fail on a short row, a word and a missing index
test constraint_check-13 "a short row, a word and a missing index fail" -body {
    list [failure {fd::constraint_check::written $bad $bad_cells short_row}] \
        [failure {fd::constraint_check::written $bad $bad_cells word}] \
        [failure {fd::constraint_check::written $bad $bad_cells no_index}]
} -result [list \
    [list FORGEDELAY "$bad: cell short_row pin D setup_falling related SLEEP_B rise_constraint: the row at related slew 0.5 holds 2 values for 3 constrained slews"] \
    [list FORGEDELAY "$bad: cell word pin D setup_falling related SLEEP_B rise_constraint values: 'slow' is not a number"] \
    [list FORGEDELAY "$bad: cell no_index pin D setup_falling related SLEEP_B rise_constraint has 0 index_1 lines, expected one"]]

# Fail on a missing Liberty file and a missing cell
test constraint_check-14 "a missing Liberty file and a missing cell fail" -body {
    set missing [file join $cases constraint_check_missing.lib]
    list [failure {fd::constraint_check::written $missing $cells $latch}] \
        [failure {fd::constraint_check::written $bad $cells $latch}] \
        [failure {fd::constraint_check::load $bad $cells $latch}]
} -result [list \
    [list FORGEDELAY "Liberty file [file join $cases constraint_check_missing.lib] not found"] \
    [list FORGEDELAY "$bad: cell $latch not found"] \
    [list FORGEDELAY "$bad: cell $latch not found"]]

# List a missing latch as a failure of the check
test constraint_check-15 "a check of a Liberty without the latch runs nothing and does not pass" -body {
    set result [fd::constraint_check::check $corner_name $bad [list $latch] 2]
    list [dict get $result rows] [dict get $result failures] [fd::constraint_check::passed $result]
} -result [list {} [list "$latch: $bad: cell $latch not found"] 0]

# Choose the latch cells that the Liberty holds
test constraint_check-16 "a Liberty that holds no latch cell gives none to check" -body {
    list [fd::constraint_check::cells_to_check $good {}] \
        [failure {fd::constraint_check::cells_to_check $bad sky130_fd_sc_hd__lpflow_inputiso0p_1}]
} -result [list [list $latch] [list FORGEDELAY "$bad holds no latch cell of the cell list, and none was asked for"]]

# Sample check of two tables, each with one corner-cell point and its floor point
set sample [dict create corner $corner_name path $good failures {} rows [list \
    [dict create cell $latch table "setup_falling rise_constraint" point "corner cell" related 0.8 constrained 0.87 \
        searched 0.1752 written 0.172234 error 2.966 pass 1] \
    [dict create cell $latch table "min_pulse_width rise_constraint" point "corner cell" related 0.213 constrained "" \
        searched 0.3381 written 0.3445 error -6.4 pass 1] \
    [dict create cell $latch table "setup_falling rise_constraint" point floor related 0.9 constrained 0.6 \
        searched 0.1502 written 0.148714 error 1.486 pass 1] \
    [dict create cell $latch table "min_pulse_width rise_constraint" point floor related 0.206 constrained "" \
        searched 0.3412 written 0.3428 error -1.6 pass 1]]]
dict set sample worst [fd::constraint_check::worst [dict get $sample rows]]

# Write a report and read it back
test constraint_check-17 "a report is read back with its rows, worst and verdict" -body {
    set path [makeFile [fd::constraint_check::report $sample] constraints_read.txt]
    set text [fd::slurp $path]
    puts [join [lmap line [split [string trim $text] \n] {string cat "  " $line}] \n]
    set read [fd::constraint_check::read_report $path]
    list [dict get $read corner] [dict get $read path] [dict get $read result] \
        [lmap row [dict get $read rows] {list [dict get $row table] [dict get $row point] [dict get $row constrained] [dict get $row error]}] \
        [dict get $read worst table]
} -result [list $corner_name [fd::relative $good] pass \
    {{{setup_falling rise_constraint} {corner cell} 0.87 +2.97} {{min_pulse_width rise_constraint} {corner cell} {} -6.40} {{setup_falling rise_constraint} floor 0.6 +1.49} {{min_pulse_width rise_constraint} floor {} -1.60}} \
    {min_pulse_width rise_constraint}]

# Refuse a missing, garbled, cut or contradicted report
test constraint_check-18 "a missing report, a garbled row and a verdict against the rows fail" -body {
    set text [fd::constraint_check::report $sample]
    set garbled [makeFile [string map {"| 0.1752 |" "| fast |"} $text] constraints_garbled.txt]
    set cut [makeFile [string map {"result: pass" ""} $text] constraints_cut.txt]
    set failing $sample
    set rows [dict get $sample rows]
    lset rows 0 [dict replace [lindex $rows 0] pass 0]
    dict set failing rows $rows
    set turned [makeFile [string map {"result: fail" "result: pass"} [fd::constraint_check::report $failing]] constraints_turned.txt]
    set missing [file join $work constraints_none.txt]
    list [failure {fd::constraint_check::read_report $missing}] [failure {fd::constraint_check::read_report $garbled}] \
        [failure {fd::constraint_check::read_report $cut}] [failure {fd::constraint_check::read_report $turned}]
} -result [list \
    [list FORGEDELAY "[file join $work constraints_none.txt] is missing; run 'forgedelay constraints' first"] \
    [list FORGEDELAY "[file join [temporaryDirectory] constraints_garbled.txt] line 5: searched 'fast' is not a number"] \
    [list FORGEDELAY "[file join [temporaryDirectory] constraints_cut.txt] has no result line"] \
    [list FORGEDELAY "[file join [temporaryDirectory] constraints_turned.txt]: the result 'pass' does not follow from the table and the failures"]]

# Errors of -3.436 and +3.444 ps both print as 3.44 ps, so the second row,
# the true worst, must be read back from a file whose rows print equal.
test constraint_check-21 "a worst line whose printed error ties with another row's is read back" -body {
    set tied $sample
    set rows [dict get $sample rows]
    lset rows 0 [dict replace [lindex $rows 0] error -3.436]
    lset rows 1 [dict replace [lindex $rows 1] error 3.444]
    dict set tied rows $rows
    dict set tied worst [fd::constraint_check::worst $rows]
    set path [makeFile [fd::constraint_check::report $tied] constraints_tied.txt]
    set read [fd::constraint_check::read_report $path]
    list [dict get $tied worst table] [dict get $read worst table] [dict get $read worst error]
} -result {{min_pulse_width rise_constraint} {min_pulse_width rise_constraint} +3.44}

# Tables left out and listed on signoff/pending

# Entries of the latch as type, name and either the table's row count or the listed item
proc entry_summary {entries} {
    lmap entry $entries {
        if {[dict exists $entry listed]} {
            list [dict get $entry type] [dict get $entry name] listed [dict get $entry listed] [dict exists $entry table]
        } else {
            list [dict get $entry type] [dict get $entry name] table [llength [dict get $entry table index_1]]
        }
    }
}

# Read every table as before at a corner that has no left_out rows
test constraint_check-22 "a corner without left_out rows reads every table as without a corner" -body {
    set with_corner [fd::constraint_check::written $good $cells $latch nx_000C_0v00]
    list [expr {$with_corner eq [fd::constraint_check::written $good $cells $latch]}] [entry_summary $with_corner]
} -result {1 {{setup_falling rise_constraint table 3} {setup_falling fall_constraint table 3} {hold_falling rise_constraint table 3} {hold_falling fall_constraint table 3} {min_pulse_width rise_constraint table 4}}}

# The project's own pending list is left alone: the test points the
# project root at a scratch folder that holds a pending list of its own.
set listed_root [makeDirectory listed_root]
file mkdir [file join $listed_root signoff]
fd::write_file [file join $listed_root signoff pending] [join [list \
    "left_out:$corner_name:missing_table/hold_falling_fall_constraint  misses 2 of 12 probes" \
    "left_out:$corner_name:missing_table/min_pulse_width  misses 1 of 3 probes" \
    "left_out:ss_n40C_1v60:missing_table/setup_falling_rise_constraint  misses 1 of 12 probes"] \n]\n

# Leave out listed tables that the Liberty lacks, and read the rest
test constraint_check-23 "listed tables come back by item with no table, the others are read, and another corner's row is not taken" -setup {
    set kept_root $::fd::root
    set ::fd::root $listed_root
} -body {
    list [entry_summary [fd::constraint_check::written $bad $bad_cells missing_table $corner_name]] \
        [failure {fd::constraint_check::written $bad $bad_cells missing_table ss_n40C_1v60}]
} -cleanup {
    set ::fd::root $kept_root
} -result [list {{setup_falling rise_constraint table 2} {setup_falling fall_constraint table 2} {hold_falling rise_constraint table 2} {hold_falling fall_constraint listed missing_table/hold_falling_fall_constraint 0} {min_pulse_width rise_constraint listed missing_table/min_pulse_width 0}} \
    [list FORGEDELAY "$bad: cell missing_table pin D hold_falling related SLEEP_B fall_constraint: the table is missing"]]

# Write the listed tables into a report and read them back in order
test constraint_check-24 "a report names each listed table on a line of its own and reads them back" -body {
    set listed $sample
    dict set listed listed [list $latch/hold_falling_rise_constraint $latch/min_pulse_width]
    set path [makeFile [fd::constraint_check::report $listed] constraints_listed.txt]
    set read [fd::constraint_check::read_report $path]
    list [lsearch -all -inline [split [fd::slurp $path] \n] "not written*"] [dict get $read listed] \
        [dict get $read result] [llength [dict get $read rows]] [dict get [fd::constraint_check::read_report [makeFile \
            [fd::constraint_check::report $sample] constraints_unlisted.txt]] listed]
} -result [list [list \
    "not written, listed on signoff/pending: $latch/hold_falling_rise_constraint" \
    "not written, listed on signoff/pending: $latch/min_pulse_width"] \
    [list $latch/hold_falling_rise_constraint $latch/min_pulse_width] pass 4 {}]

# Refuse a listed line without one item, or one after the result
test constraint_check-25 "a listed line with an empty or spaced item, or after the result line, fails" -body {
    set listed $sample
    dict set listed listed [list $latch/min_pulse_width]
    set text [fd::constraint_check::report $listed]
    set line "not written, listed on signoff/pending: $latch/min_pulse_width"
    set empty [makeFile [string map [list $line "not written, listed on signoff/pending: "] $text] constraints_listed_empty.txt]
    set spaced [makeFile [string map [list $line "$line hold"] $text] constraints_listed_spaced.txt]
    set late [makeFile "[string map [list $line\n ""] $text]$line\n" constraints_listed_late.txt]
    lmap path [list $empty $spaced $late] {
        lindex [failure {fd::constraint_check::read_report $path}] 1
    }
} -result [list \
    "[file join [temporaryDirectory] constraints_listed_empty.txt]: cannot read the line 'not written, listed on signoff/pending: '" \
    "[file join [temporaryDirectory] constraints_listed_spaced.txt]: cannot read the line 'not written, listed on signoff/pending: $latch/min_pulse_width hold'" \
    "[file join [temporaryDirectory] constraints_listed_late.txt]: text follows the result line"]

# Floor points

# Setup or hold table from its two indices and rows
proc grid_table {index_1 index_2 rows} {
    dict create index_1 $index_1 index_2 $index_2 values $rows
}

# Floor point of each table, to six digits
proc floors_of {tables} {
    lmap table $tables {lmap slew [fd::constraint_check::floor_point $table] {
        expr {$slew eq "" ? "" : [format %.6g $slew]}
    }}
}

# The floor moves from column 0 to 1 and then 1 to 3 (0.19 then 1.0 ns),
# so the upper pair is taken: 0.5 + 0.4 * 1.0 = 0.9 and 0.2 + 0.4 * 1.0 =
# 0.6 ns. In the second table it moves 1.19 then 0.7 ns, giving
# 0.01 + 0.4 * 0.49 = 0.206 and 0.01 + 0.4 * 1.19 = 0.486 ns. In the third
# it moves down from 1.2 to 0.01 ns, giving 1.2 - 0.4 * 1.19 = 0.724 ns.
set diagonal_slews {0.01 0.2 0.5 1.2 2.0}
set falls_at_0 {0.10 0.12 0.15 0.20 0.30}
set falls_at_1 {0.14 0.08 0.11 0.16 0.25}
set falls_at_2 {0.25 0.15 0.06 0.09 0.20}
set falls_at_3 {0.30 0.20 0.10 0.05 0.12}

# Take the neighbouring rows whose floors lie farthest apart
test constraint_check-26 "the floor point lies between the rows whose floors lie farthest apart, the larger distance last or first" -body {
    floors_of [list \
        [grid_table {0.01 0.5 1.5} $diagonal_slews [list $falls_at_0 $falls_at_1 $falls_at_3]] \
        [grid_table {0.01 0.5 1.5} $diagonal_slews [list $falls_at_0 $falls_at_3 $falls_at_2]] \
        [grid_table {0.01 0.5} $diagonal_slews [list $falls_at_3 $falls_at_0]]]
} -result {{0.9 0.6} {0.206 0.486} {0.206 0.724}}

# The first row holds its least value at 0.1 and 1.0 ns, and the first is
# its floor, so the floors step 0.3 ns twice. In binary 0.4 - 0.1 comes out
# larger than 0.7 - 0.4, yet the later pair is taken: 0.5 + 0.4 * 1.0 = 0.9
# and 0.4 + 0.4 * 0.3 = 0.52 ns. Taking the last of equal least values
# would give the first pair instead.
test constraint_check-27 "of equal distances the pair at the larger related slews is taken, and a row's floor is the first of equal least values" -body {
    floors_of [list [grid_table {0.01 0.5 1.5} {0.1 0.4 0.7 1.0} {
        {0.1 0.2 0.3 0.1}
        {0.2 0.05 0.1 0.2}
        {0.3 0.2 0.02 0.1}}]]
} -result {{0.9 0.52}}

# Both rows hold their floor at 0.7 ns, and the point's related slew is
# 0.01 + 0.4 * 0.49 = 0.206 ns. In the first table the lower row is lower
# at 0.4 ns and the upper row at 1.0 ns; at the point 0.4 ns gives
# 0.15 + 0.4 * 0.1 = 0.19 and 1.0 ns 0.2 - 0.4 * 0.04 = 0.184, so the point
# moves up to 0.7 + 0.3 * 0.3 = 0.79 ns. The second table is the mirror and
# moves down to 0.61 ns, and so does the third, whose sides are equal.
test constraint_check-28 "floors on one column move 0.3 into the side lower at the point's related slew, in both orders and of equal sides" -body {
    set slews {0.1 0.4 0.7 1.0}
    floors_of [list \
        [grid_table {0.01 0.5} $slews {{0.3 0.15 0.1 0.2} {0.3 0.25 0.1 0.16}}] \
        [grid_table {0.01 0.5} $slews {{0.3 0.2 0.1 0.15} {0.3 0.16 0.1 0.25}}] \
        [grid_table {0.01 0.5} $slews {{0.3 0.2 0.1 0.2} {0.35 0.25 0.12 0.25}}]]
} -result {{0.206 0.79} {0.206 0.61} {0.206 0.61}}

# Floors on the first column move to 0.1 + 0.3 * 0.3 = 0.19 ns, and on the
# last to 1.0 - 0.3 * 0.3 = 0.91 ns, whatever the other side would give.
test constraint_check-29 "floors on the first or last column move into the only interval" -body {
    set slews {0.1 0.4 0.7 1.0}
    floors_of [list \
        [grid_table {0.01 0.5} $slews {{0.05 0.1 0.2 0.3} {0.06 0.12 0.2 0.3}}] \
        [grid_table {0.01 0.5} $slews {{0.3 0.2 0.1 0.05} {0.3 0.2 0.1 0.06}}]]
} -result {{0.206 0.19} {0.206 0.91}}

# Floors at 0.1 and 2.0 ns put 0.4 of the way at 0.86 ns, the midpoint of
# 0.62 and 1.1 ns, so 0.35 is used: 0.01 + 0.35 * 0.49 = 0.1815 and
# 0.1 + 0.35 * 1.9 = 0.765 ns. Floors at 0.1 and 1.1 ns put it on the grid
# line at 0.5 ns, which gives 0.45 ns. With lines at 0.45 and 0.55 ns both
# shares land, one on a midpoint and one on a line, and the table fails.
test constraint_check-30 "a floor point on a midpoint or another grid line takes 0.35, and one that lands again fails" -body {
    set falling {0.05 0.1 0.2 0.3}
    set rising {0.3 0.2 0.1 0.05}
    list [floors_of [list \
        [grid_table {0.01 0.5} {0.1 0.62 1.1 2.0} [list $falling $rising]] \
        [grid_table {0.01 0.5} {0.1 0.5 1.1 2.0} [list $falling {0.3 0.2 0.05 0.1}]]]] \
        [failure {fd::constraint_check::floor_point [grid_table {0.01 0.5} {0.1 0.45 0.55 1.1} [list $falling $rising]]}]
} -result {{{0.1815 0.765} {0.1815 0.45}} {FORGEDELAY {floor point: between related slews 0.01 and 0.5 every placement lands on a grid line or a midpoint, the last at 0.1815 and 0.45 ns}}}

# On slews of 0.01, 0.5, 1.5 and 3.0 ns the point lies 0.4 of the way from
# the least value towards its lower neighbour: 0.206 ns from the first end,
# 2.4 ns from the last, 1.1 ns from 1.5 ns towards a lower left neighbour
# (or equal neighbours) and 2.1 ns towards a lower right one. Of the equal
# least values at 0.5 and 3.0 ns the first is the floor, giving 0.9 ns.
test constraint_check-31 "a pulse width's floor point lies 0.4 into the interval of its lower neighbour, at either end and in the middle" -body {
    floors_of [lmap values {
        {0.1 0.2 0.3 0.4}
        {0.4 0.3 0.2 0.1}
        {0.3 0.1 0.05 0.2}
        {0.3 0.2 0.05 0.1}
        {0.3 0.2 0.05 0.2}
        {0.3 0.05 0.2 0.05}
    } {dict create index_1 {0.01 0.5 1.5 3.0} index_2 {} values $values}]
} -result {{0.206 {}} {2.4 {}} {1.1 {}} {2.1 {}} {1.1 {}} {0.9 {}}}

# Refuse a garbled table
test constraint_check-32 "a floor point of a garbled table fails: a word, a short row, a falling index, a short vector" -body {
    list \
        [failure {fd::constraint_check::floor_point [grid_table {0.01 0.5} {0.1 0.4} {{0.1 slow} {0.2 0.1}}]}] \
        [failure {fd::constraint_check::floor_point [grid_table {0.01 0.5} {0.1 0.4} {{0.1 0.2} {0.2}}]}] \
        [failure {fd::constraint_check::floor_point [grid_table {0.5 0.01} {0.1 0.4} {{0.1 0.2} {0.2 0.1}}]}] \
        [failure {fd::constraint_check::floor_point {index_1 {0.01 0.5 1.5} index_2 {} values {0.1 0.2}}}] \
        [failure {fd::constraint_check::floor_point {index_1 {0.01 0.5} index_2 {} values {0.1 fast}}}]
} -result {{FORGEDELAY {floor point: 'slow' at related slew 0.01, constrained slew 0.4 is not a number}} {FORGEDELAY {floor point: the row at related slew 0.5 holds 1 values for 2 constrained slews}} {FORGEDELAY {floor point related slews: index is not strictly increasing at 0.01}} {FORGEDELAY {floor point: 2 values for 3 related slews}} {FORGEDELAY {floor point: value 'fast' is not a number}}}

# Every row of the setup rise table has its floor at 0.01 ns and every row
# of the hold tables at 1.5 ns, so of the equal distances the rows at 0.5
# and 1.5 ns are taken (related 0.9 ns), and the point moves into the only
# interval: 0.01 + 0.3 * 0.19 = 0.067 or 1.5 - 0.3 * 0.9 = 1.23 ns. The
# pulse width is least at 0.01 ns, giving 0.01 + 0.4 * 0.29 = 0.126 ns.

# Check the floor point of every written table against its grid
test constraint_check-33 "every table of the latch has a floor point off its grid and every midpoint" -body {
    set faults {}
    set chosen {}
    foreach entry [fd::constraint_check::written $good $cells $latch] {
        set table [dict get $entry table]
        set pair [fd::constraint_check::floor_point $table]
        foreach key {index_1 index_2} slew $pair {
            set index [dict get $table $key]
            foreach line [concat $index [fd::table::midpoints [fd::table::intervals $index]]] {
                if {abs($slew - $line) < 1e-9} {
                    lappend faults "[dict get $entry type] [dict get $entry name]: $key $slew on a line"
                }
            }
        }
        puts "  [dict get $entry type] [dict get $entry name] floor point: $pair"
        lappend chosen $pair
    }
    list $faults $chosen
} -result {{} {{0.9 0.067} {0.9 0.067} {0.9 1.23} {0.9 1.23} {0.126 {}}}}

# Search each table's floor point last in its deck
test constraint_check-34 "a table's deck searches its corner-cell points and then its floor point" -body {
    set header [fd::kit::header $corner_name]
    set corner [fd::deck::corner $corner_name $header]
    set netlist [fd::slurp [fd::char::netlist_path $latch]]
    set load [fd::constraint_check::load $good $cells $latch]
    lmap entry [fd::constraint_check::written $good $cells $latch] {
        set deck [fd::constraint_check::deck $cells $entry $corner $header $netlist $load]
        list [dict get $deck kinds] [lindex [dict get $deck pairs] end] [llength [dict get $deck points]] \
            [lmap point [lrange [dict get $deck points] end-[expr {[llength [dict get $entry edges]] - 1}] end] {
                list [dict get $point related_slew] [dict get $point constrained_slew]
            }]
    }
} -result {{{{corner cell} {corner cell} {corner cell} {corner cell} floor} {0.9 0.067} 5 {{0.9 0.067}}} {{{corner cell} {corner cell} {corner cell} {corner cell} floor} {0.9 0.067} 5 {{0.9 0.067}}} {{{corner cell} {corner cell} {corner cell} {corner cell} floor} {0.9 1.23} 5 {{0.9 1.23}}} {{{corner cell} {corner cell} {corner cell} {corner cell} floor} {0.9 1.23} 5 {{0.9 1.23}}} {{{corner cell} {corner cell} floor} {0.126 {}} 6 {{0.126 {}} {0.126 {}}}}}

# Compare at a floor point just inside and just past the bound
test constraint_check-35 "a floor point 9.99 ps off passes and 10.01 ps off fails, and keeps its mark" -body {
    set compared [fd::constraint_check::compare [list \
        [dict create cell c table "setup_falling fall_constraint" point floor related 0.9 constrained 0.6 \
            searched 0.10999 written 0.1] \
        [dict create cell c table "setup_falling rise_constraint" point floor related 0.9 constrained 0.6 \
            searched 0.08999 written 0.1]]]
    list [summary [dict get $compared rows]] [lmap row [dict get $compared rows] {dict get $row point}] \
        [dict get $compared worst table]
} -result {{{{setup_falling fall_constraint} 9.99 1} {{setup_falling rise_constraint} -10.01 0}} {floor floor} {setup_falling rise_constraint}}

# Refuse a report in which a table has no floor point, two, or an unknown point
test constraint_check-36 "a report with a table of no floor point or of two, or a point of another kind, fails to read" -body {
    set none $sample
    set rows [dict get $sample rows]
    lset rows 2 [dict replace [lindex $rows 2] point "corner cell"]
    dict set none rows $rows
    set two $sample
    set rows [dict get $sample rows]
    lset rows 1 [dict replace [lindex $rows 1] point floor]
    dict set two rows $rows
    dict set two worst [fd::constraint_check::worst $rows]
    set text [fd::constraint_check::report $sample]
    set paths [list \
        [makeFile [fd::constraint_check::report $none] constraints_no_floor.txt] \
        [makeFile [fd::constraint_check::report $two] constraints_two_floors.txt] \
        [makeFile [string map {"| floor | 0.9 |" "| centre | 0.9 |"} $text] constraints_centre.txt] \
        [makeFile [string map {"| floor | 0.9 |" "| 0.9 |"} $text] constraints_no_point.txt]]
    lmap path $paths {failure {fd::constraint_check::read_report $path}}
} -result [list \
    [list FORGEDELAY "[file join [temporaryDirectory] constraints_no_floor.txt]: $latch setup_falling rise_constraint has no floor points, expected one"] \
    [list FORGEDELAY "[file join [temporaryDirectory] constraints_two_floors.txt]: $latch min_pulse_width rise_constraint has 2 floor points, expected one"] \
    [list FORGEDELAY "[file join [temporaryDirectory] constraints_centre.txt] line 7: point 'centre' is not a corner cell or the floor"] \
    [list FORGEDELAY "[file join [temporaryDirectory] constraints_no_point.txt] line 7: a row of the table has 8 columns, expected 9"]]

# Run the command line and return its exit status and output
proc run {args} {
    set status [catch {exec [info nameofexecutable] $::forgedelay {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

# Run the command on a corner without a Liberty
test constraint_check-19 "the command fails on a corner whose Liberty is not written, and says so in its report" -body {
    set out [file join $work unwritten]
    lassign [run constraints -corners $corner_name -out $out -quiet] status output
    puts [join [lmap line [split $output \n] {string cat "  " $line}] \n]
    set missing [file join $out lib $corner_name forgedelay_$corner_name.lib]
    set read [fd::constraint_check::read_report [file join $out checks constraints_$corner_name.txt]]
    list $status [string match "tt_025C_1v80: failed: the Liberty $missing is not written*constraint check FAIL*" $output] \
        [dict get $read failures] [dict get $read result]
} -result [list 1 1 [list "the Liberty [file join $work unwritten lib tt_025C_1v80 forgedelay_tt_025C_1v80.lib] is not written; run 'forgedelay all' first"] fail]

# Second simulation of a searched value
#
# The search finds the setup of D rising against SLEEP_B falling at
# 0.01 ns on both pins. A plain transient written here, with three copies of
# the latch on one D source, then places the closing edge 1 ps either side
# of that value and holds a third copy open for the reference delay. The
# copy 1 ps inside must reach half its swing by the D edge plus 1.1 times
# the reference and end within 10 % of VPWR, and the copy 1 ps outside must
# not. A search off by a factor or run on the other edge would miss.

# Time at which a sampled waveform first rises through a level
proc rising {times levels level} {
    foreach time $times value $levels {
        if {[info exists previous] && $previous < $level && $value >= $level} {
            return [expr {$previous_time + ($level - $previous) / ($value - $previous) * ($time - $previous_time)}]
        }
        set previous $value
        set previous_time $time
    }
    error "the waveform never rises through $level"
}

# Level of a sampled waveform at a time
proc level_at {times levels at} {
    foreach time $times value $levels {
        if {[info exists previous_time] && $time >= $at} {
            return [expr {$previous + ($value - $previous) * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous $value
        set previous_time $time
    }
    error "the waveform ends before $at"
}

# PWL text of one edge whose 50 % crossing lies at a time in ns
proc edge_pwl {header slew voltage half_ns direction} {
    set points [fd::deck::waveform $header $slew]
    foreach {time level} $points {
        if {[info exists previous] && $previous < 0.5 && $level >= 0.5} {
            set crossing [expr {$previous_time + (0.5 - $previous) / ($level - $previous) * ($time - $previous_time)}]
        }
        set previous $level
        set previous_time $time
    }
    set start [expr {$direction eq "rise" ? 0.0 : $voltage}]
    set values [list 0 $start]
    foreach {time level} $points {
        set volts [expr {$direction eq "rise" ? $level * $voltage : (1.0 - $level) * $voltage}]
        lappend values [format %.6fn [expr {$half_ns - $crossing + $time}]] [format %.6g $volts]
    }
    return "pwl([join $values { }])"
}

# Confirm a searched setup with a plain transient
test constraint_check-20 "a plain transient confirms the searched setup of D rising at tt, 1 ps either side" -setup {
    set kept [list $::fd::char::work $::fd::cache::folder]
    set ::fd::char::work [file join $work second build]
    set ::fd::cache::folder [file join $work second cache]
} -body {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set header [fd::kit::header $corner_name]
    set corner [fd::deck::corner $corner_name $header]
    set netlist_path [fd::char::netlist_path $latch]
    set netlist [fd::slurp $netlist_path]
    set setup [lindex [fd::cells::constraints $cells $latch] 0]
    lassign [fd::char::arc_grid [fd::kit::grids $corner_name $latch] $latch [lindex [fd::cells::arcs $cells $latch] 0]] slews loads
    set load [lindex $loads 0]

    # Search one point, unseeded as the characterisation's first point is
    set point [dict create edge rise related_slew 0.01 constrained_slew 0.01 seed 0.0 width $::fd::constraint::first_width_ns]
    set deck [fd::constraint::deck $cells $latch $setup second_setup $corner $header $netlist [list $point] $load \
        $::fd::char::rail_share]
    dict set deck kind search
    dict set deck cell $latch
    set results {}
    set left_out {}
    set manifest {}
    fd::char::run_decks second_search [list $deck] 2 results left_out manifest
    if {[dict size $left_out] > 0} {
        error "the search deck failed: $left_out"
    }
    set value [lindex [fd::constraint::values $deck [dict get $results [dict get $deck name]] $::fd::char::rail_share] 0]
    puts [format "  searched setup %.4f ps at load %g pF" [expr {$value * 1000}] $load]

    # Write the plain transient: D rises once, each copy's SLEEP_B falls at its own time
    set voltage [dict get $header voltage_map VPWR]
    set data_half [expr {0.2 + abs($value)}]
    set closings [dict create plus [expr {$data_half + $value + 0.001}] minus [expr {$data_half + $value - 0.001}]]
    set settle [expr {$::fd::deck::settle_fixed_ns + $::fd::deck::settle_kohm * $load}]
    set stop [expr {$data_half + 2.0}]
    set models [dict get [fd::kit::paths] models]
    set lines [list "plain transient: $latch setup of D rising against SLEEP_B falling at $corner_name" \
        ".lib \"$models\" [dict get $corner process]" ".temp [dict get $corner temperature]" ".option gmin=1e-15" \
        ".include \"$netlist_path\"" \
        "vvpwr vpwr 0 $voltage" "vvpb vpb 0 $voltage" "vvgnd vgnd 0 0" "vvnb vnb 0 0" \
        "vd d 0 [edge_pwl $header 0.01 $voltage $data_half rise]" \
        "vsleep_open sleep_open 0 $voltage" \
        "xopen d sleep_open vgnd vnb vpb vpwr q_open $latch" "copen q_open 0 ${load}p"]
    dict for {name closing} $closings {
        lappend lines "vsleep_$name sleep_$name 0 [edge_pwl $header 0.01 $voltage $closing fall]" \
            "x$name d sleep_$name vgnd vnb vpb vpwr q_$name $latch" "c$name q_$name 0 ${load}p"
    }
    set waves [file join $work second plain.txt]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" \
        "tran 1p [format %.4fn $stop] 0 1p" "wrdata $waves v(q_open) v(q_plus) v(q_minus)" ".endc" ".end"
    set plain [fd::write_file [file join $work second plain.sp] [join $lines \n]\n]
    if {[catch {exec ngspice -b $plain 2>@1} log]} {
        error "ngspice failed on $plain: $log"
    }
    if {[regexp -nocase -line {^.*(error|aborted|too small).*$} $log found]} {
        error "ngspice reported '$found'"
    }

    # Read the waveforms and judge both copies by the search's rule
    set rows [lrange [split [string trim [fd::slurp $waves]] \n] 1 end]
    set times [lmap row $rows {expr {[lindex $row 0] * 1e9}}]
    foreach name {open plus minus} column {1 2 3} {
        set wave($name) [lmap row $rows {lindex $row $column}]
    }
    set half [expr {$voltage / 2.0}]
    set reference [expr {[rising $times $wave(open) $half] - $data_half}]
    set degrade [expr {1.0 + [dict get $header violation_delay_degrade_pct] / 100.0}]
    set deadline [expr {$data_half + $degrade * $reference}]
    set verdicts {}
    dict for {name closing} $closings {
        set closing_end [expr {$closing + [fd::deck::ramp_ns $header 0.01]}]
        set end [expr {max($deadline, $closing_end) + $settle}]
        set at_deadline [level_at $times $wave($name) $deadline]
        set at_end [level_at $times $wave($name) $end]
        set captured [expr {$at_deadline >= $half && abs($at_end - $voltage) <= $::fd::char::rail_share * $voltage}]
        puts [format "  closing %+.1f ps from the D edge: Q %.4f V at the deadline (%.4f ns), %.4f V at the end, %s" \
            [expr {($closing - $data_half) * 1000}] $at_deadline $deadline $at_end [expr {$captured ? "captured" : "missed"}]]
        lappend verdicts $name $captured
    }
    puts [format "  open-latch D to Q delay %.4f ns" $reference]
    set verdicts
} -cleanup {
    lassign $kept ::fd::char::work ::fd::cache::folder
} -result {plus 1 minus 0}

cleanupTests
