# Table and interpolation tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::table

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

# Check index vectors
test table-1 "an increasing index passes" -body {
    fd::table::check_index {0.1 0.3 0.7} loads
} -result {}

test table-2 "an index that rises by the least step passes" -body {
    fd::table::check_index {0.3 0.3000001} loads
} -result {}

test table-3 "an index with a repeated value fails" -body {
    failure {fd::table::check_index {0.1 0.3 0.3} loads}
} -result {FORGEDELAY {loads: index is not strictly increasing at 0.3}}

test table-4 "a falling index fails" -body {
    failure {fd::table::check_index {0.3 0.1} loads}
} -result {FORGEDELAY {loads: index is not strictly increasing at 0.1}}

test table-5 "an index with a word in it fails" -body {
    failure {fd::table::check_index {0.1 slow 0.7} loads}
} -result {FORGEDELAY {loads: index value 'slow' is not a number}}

test table-6 "an index of one point fails" -body {
    failure {fd::table::check_index {0.1} loads}
} -result {FORGEDELAY {loads: an index needs two or more points}}

# Interpolate on one axis
#
# Index {1 2 4} and values {10 14 30} have slope 4 in the first interval and 8
# in the last, so an answer taken from the wrong interval differs.
set axis {1 2 4}
set line {10 14 30}

test table-7 "one axis: on the grid" -body {
    list [value [fd::table::interpolate_1d $axis $line 1]] \
        [value [fd::table::interpolate_1d $axis $line 2]] \
        [value [fd::table::interpolate_1d $axis $line 4]]
} -result {10 14 30}

test table-8 "one axis: inside the first interval, 10 + 4 * 0.5 = 12" -body {
    value [fd::table::interpolate_1d $axis $line 1.5]
} -result 12

test table-9 "one axis: inside the last interval, 14 + 16 * 0.5 = 22" -body {
    value [fd::table::interpolate_1d $axis $line 3]
} -result 22

test table-10 "one axis: past the last point, 14 + 16 * 1.5 = 38" -body {
    value [fd::table::interpolate_1d $axis $line 5]
} -result 38

test table-11 "one axis: before the first point, 10 + 4 * -1 = 6" -body {
    value [fd::table::interpolate_1d $axis $line 0]
} -result 6

test table-12 "one axis: a value count unlike the index fails" -body {
    failure {fd::table::interpolate_1d $axis {10 14} 1.5}
} -result {FORGEDELAY {interpolation: 2 values for 3 index points}}

test table-13 "one axis: a word among the values fails and names it" -body {
    failure {fd::table::interpolate_1d $axis {10 fast 30} 1.5}
} -match glob -result {FORGEDELAY *fast*}

# Interpolate in two axes
#
# Rows run along index_1 = {0.1 0.3 0.7}, columns along index_2 = {1 2 4}.
# The corners 10, 22, 20 and 52 differ, every entry differs, and neither the
# rows nor the columns have one slope, so the table is not one bilinear
# surface and an answer from the wrong cell differs.
set index1 {0.1 0.3 0.7}
set index2 {1 2 4}
set rows {{10 14 22} {13 19 31} {20 30 52}}

test table-14 "two axes: on grid points and the four corners" -body {
    lmap {x y} {0.3 2 0.1 1 0.1 4 0.7 1 0.7 4} {
        value [fd::table::interpolate $index1 $index2 $rows $x $y]
    }
} -result {19 10 22 20 52}

# At y = 1.5 (fraction 0.5): row 0.1 gives 10 + 4 * 0.5 = 12, row 0.3 gives
# 13 + 6 * 0.5 = 16. At x = 0.15 (fraction 0.25): 12 + 4 * 0.25 = 13.
test table-15 "two axes: off the grid in both axes, first intervals" -body {
    value [fd::table::interpolate $index1 $index2 $rows 0.15 1.5]
} -result 13

# At y = 3 (fraction 0.5 of 2..4): row 0.3 gives 19 + 12 * 0.5 = 25, row 0.7
# gives 30 + 22 * 0.5 = 41. At x = 0.6 (fraction 0.75 of 0.3..0.7):
# 25 + 16 * 0.75 = 37.
test table-16 "two axes: off the grid in the last interval of both axes" -body {
    value [fd::table::interpolate $index1 $index2 $rows 0.6 3]
} -result 37

# Row 0.3 at y = 1.5 gives 16, row 0.7 gives 20 + 10 * 0.5 = 25, and
# 16 + 9 * 0.75 = 22.75.
test table-17 "two axes: last interval of index_1, first of index_2" -body {
    value [fd::table::interpolate $index1 $index2 $rows 0.6 1.5]
} -result 22.75

# Row 0.1 at y = 3 gives 14 + 8 * 0.5 = 18, row 0.3 gives 25, and
# 18 + 7 * 0.25 = 19.75.
test table-18 "two axes: first interval of index_1, last of index_2" -body {
    value [fd::table::interpolate $index1 $index2 $rows 0.15 3]
} -result 19.75

# At y = 5 (fraction 1.5 of 2..4): row 0.3 gives 19 + 12 * 1.5 = 37, row 0.7
# gives 30 + 22 * 1.5 = 63. At x = 0.9 (fraction 1.5 of 0.3..0.7):
# 37 + 26 * 1.5 = 76.
test table-19 "two axes: past the last point of both axes" -body {
    value [fd::table::interpolate $index1 $index2 $rows 0.9 5]
} -result 76

# Column 2 holds 19 at x = 0.3 and 30 at x = 0.7: 19 + 11 * 1.5 = 35.5.
test table-20 "two axes: past the last point of index_1 only" -body {
    value [fd::table::interpolate $index1 $index2 $rows 0.9 2]
} -result 35.5

# Row 0.3 at y = 5 gives 37, as above.
test table-21 "two axes: past the last point of index_2 only" -body {
    value [fd::table::interpolate $index1 $index2 $rows 0.3 5]
} -result 37

# At y = 0.5 (fraction -0.5 of 1..2): row 0.1 gives 10 - 4 * 0.5 = 8, row 0.3
# gives 13 - 6 * 0.5 = 10. At x = 0 (fraction -0.5 of 0.1..0.3):
# 8 - 2 * 0.5 = 7.
test table-22 "two axes: before the first point of both axes" -body {
    value [fd::table::interpolate $index1 $index2 $rows 0.0 0.5]
} -result 7

test table-23 "two axes: a row count unlike index_1 fails" -body {
    failure {fd::table::interpolate $index1 $index2 [lrange $rows 0 1] 0.2 1.5}
} -result {FORGEDELAY {interpolation: 2 rows for 3 index_1 points}}

test table-24 "two axes: a short row fails" -body {
    failure {fd::table::interpolate $index1 $index2 {{10 14 22} {13 19} {20 30 52}} 0.2 1.5}
} -result {FORGEDELAY {interpolation: 2 values for 3 index points}}

test table-25 "two axes: a falling index_2 fails" -body {
    failure {fd::table::interpolate $index1 {1 4 2} $rows 0.2 1.5}
} -result {FORGEDELAY {interpolation index_2: index is not strictly increasing at 2}}

# Find the largest load within a transition limit
set loads {0.01 0.05 0.2}

# Worst {0.6 1.0 2.0} crosses 1.5 between 0.05 and 0.2:
# 0.05 + 0.15 * (1.5 - 1.0) / (2.0 - 1.0) = 0.125.
# The row {0.5 0.9 1.8} alone would give 0.05 + 0.15 * 0.6 / 0.9 = 0.15.
test table-26 "max_capacitance: the crossing is interpolated between two loads" -body {
    value [fd::table::max_capacitance $loads {{{0.6 1.0 2.0}}} 1.5]
} -result 0.125

test table-27 "max_capacitance: the greater transition in the last row" -body {
    value [fd::table::max_capacitance $loads {{{0.5 0.9 1.8} {0.6 1.0 2.0}}} 1.5]
} -result 0.125

test table-28 "max_capacitance: the greater transition in the first row" -body {
    value [fd::table::max_capacitance $loads {{{0.6 1.0 2.0} {0.5 0.9 1.8}}} 1.5]
} -result 0.125

test table-29 "max_capacitance: the greater transition in the second table" -body {
    value [fd::table::max_capacitance $loads {{{0.5 0.9 1.8}} {{0.6 1.0 2.0}}} 1.5]
} -result 0.125

test table-30 "max_capacitance: the greater transition in the first table" -body {
    value [fd::table::max_capacitance $loads {{{0.6 1.0 2.0}} {{0.5 0.9 1.8}}} 1.5]
} -result 0.125

test table-31 "max_capacitance: the worst is taken load by load across rows" -body {
    value [fd::table::max_capacitance $loads {{{0.6 0.9 2.0} {0.5 1.0 1.8}}} 1.5]
} -result 0.125

# A value equal to the limit is not past it. At the smallest load the search
# goes on: 0.01 + 0.04 * (1.5 - 1.5) / (1.8 - 1.5) = 0.01.
test table-32 "max_capacitance: the limit reached at the smallest load is not past it" -body {
    value [fd::table::max_capacitance $loads {{{1.5 1.8 2.0}}} 1.5]
} -result 0.01

test table-33 "max_capacitance: 0.001 past the limit at the smallest load fails" -body {
    failure {fd::table::max_capacitance $loads {{{1.501 1.8 2.0}}} 1.5}
} -result {FORGEDELAY {max_capacitance: the transition at the smallest load, 1.501, is past the limit 1.5}}

# 0.01 + 0.04 * (1.5 - 0.5) / (1.501 - 0.5) = 0.01 + 0.04 / 1.001 = 0.04996004
test table-34 "max_capacitance: 0.001 past the limit at a middle load" -body {
    value [fd::table::max_capacitance $loads {{{0.5 1.501 2.0}}} 1.5]
} -result 0.04996004

test table-35 "max_capacitance: the limit reached at the largest load gives that load" -body {
    value [fd::table::max_capacitance $loads {{{0.5 1.0 1.5}}} 1.5]
} -result 0.2

# 0.05 + 0.15 * (1.5 - 1.0) / (1.501 - 1.0) = 0.05 + 0.075 / 0.501 = 0.199700599
test table-36 "max_capacitance: 0.001 past the limit at the largest load" -body {
    value [fd::table::max_capacitance $loads {{{0.5 1.0 1.501}}} 1.5]
} -result 0.199700599

test table-37 "max_capacitance: no crossing gives the largest load" -body {
    value [fd::table::max_capacitance $loads {{{0.5 1.0 1.4}}} 1.5]
} -result 0.2

test table-38 "max_capacitance: a short row fails" -body {
    failure {fd::table::max_capacitance $loads {{{0.5 1.0 1.4} {0.5 1.0}}} 1.5}
} -result {FORGEDELAY {max_capacitance: a row of 2 values for 3 loads}}

test table-39 "max_capacitance: a long row fails" -body {
    failure {fd::table::max_capacitance $loads {{{0.5 1.0 1.4 1.6}}} 1.5}
} -result {FORGEDELAY {max_capacitance: a row of 4 values for 3 loads}}

test table-40 "max_capacitance: a word among the transitions fails" -body {
    failure {fd::table::max_capacitance $loads {{{0.5 slow 1.4}}} 1.5}
} -result {FORGEDELAY {max_capacitance: transition 'slow' is not a number}}

test table-41 "max_capacitance: a repeated load fails" -body {
    failure {fd::table::max_capacitance {0.01 0.05 0.05} {{{0.5 1.0 1.4}}} 1.5}
} -result {FORGEDELAY {max_capacitance loads: index is not strictly increasing at 0.05}}

test table-42 "max_capacitance: no table fails" -body {
    failure {fd::table::max_capacitance $loads {} 1.5}
} -result {FORGEDELAY {max_capacitance: no transition table}}

test table-43 "max_capacitance: a table with no rows fails" -body {
    failure {fd::table::max_capacitance $loads {{}} 1.5}
} -match glob -result {FORGEDELAY *}

test table-44 "max_capacitance: a limit that is not a number fails" -body {
    failure {fd::table::max_capacitance $loads {{{0.5 1.0 1.4}}} slow}
} -match glob -result {FORGEDELAY *slow*}

# Table shape
#
# Three slews by two loads, every value different.
set shaped [dict create index_1 {0.1 0.2 0.3} index_2 {0.01 0.02} values {{1 2} {3 4} {5 6}}]

test table-46 "a table with one number at each grid point passes" -body {
    fd::table::check_grid "cell A to X cell_rise" $shaped
} -result {}

test table-47 "a table with its rows along the load axis fails at the first slew without a row" -body {
    set transposed [dict replace $shaped values {{1 3 5} {2 4 6}}]
    failure {fd::table::check_grid "cell A to X cell_rise" $transposed}
} -result {FORGEDELAY {cell A to X cell_rise: 2 rows for 3 slews, none at slew 0.3}}

test table-48 "a table with one row too many fails" -body {
    set long [dict replace $shaped values {{1 2} {3 4} {5 6} {7 8}}]
    failure {fd::table::check_grid "cell A to X cell_rise" $long}
} -result {FORGEDELAY {cell A to X cell_rise: 4 rows for 3 slews, row 4 has no slew}}

test table-49 "a row one value short fails and names its slew" -body {
    set short [dict replace $shaped values {{1 2} {3} {5 6}}]
    failure {fd::table::check_grid "cell A to X cell_rise" $short}
} -result {FORGEDELAY {cell A to X cell_rise: the row at slew 0.2 holds 1 values for 2 loads}}

test table-50 "a row one value long fails and names its slew" -body {
    set long [dict replace $shaped values {{1 2} {3 4} {5 6 7}}]
    failure {fd::table::check_grid "cell A to X cell_rise" $long}
} -result {FORGEDELAY {cell A to X cell_rise: the row at slew 0.3 holds 3 values for 2 loads}}

test table-51 "an empty value fails and names its point" -body {
    set holed [dict replace $shaped values {{1 2} {3 {}} {5 6}}]
    failure {fd::table::check_grid "cell A to X cell_rise" $holed}
} -result {FORGEDELAY {cell A to X cell_rise: '' at slew 0.2, load 0.02 is not a number}}

test table-52 "a table without values fails" -body {
    failure {fd::table::check_grid "cell A to X cell_rise" [dict remove $shaped values]}
} -result {FORGEDELAY {cell A to X cell_rise: the table has no values}}

test table-53 "a garbled index fails and names its axis" -body {
    failure {fd::table::check_grid "cell A to X cell_rise" [dict replace $shaped index_2 {0.02 0.01}]}
} -result {FORGEDELAY {cell A to X cell_rise loads: index is not strictly increasing at 0.01}}

test table-54 "a probe table of one load passes where one point is allowed" -body {
    fd::table::check_grid "cell A to X cell_rise, loads probes" \
        [dict create index_1 {0.1 0.2} index_2 {0.015} values {{1} {2}}] {slew load} 1
} -result {}

test table-55 "a table of one load fails where two points are needed" -body {
    failure {fd::table::check_grid "cell A to X cell_rise" [dict create index_1 {0.1 0.2} index_2 {0.015} values {{1} {2}}]}
} -result {FORGEDELAY {cell A to X cell_rise loads: an index needs two or more points}}

test table-56 "a probe table with no load fails" -body {
    failure {fd::table::check_grid "cell A to X cell_rise, loads probes" \
        [dict create index_1 {0.1 0.2} index_2 {} values {{} {}}] {slew load} 1}
} -result {FORGEDELAY {cell A to X cell_rise, loads probes loads: the index is empty}}

test table-45 "integer indices and values interpolate in floating point" -body {
    list [fd::table::interpolate_1d {0 2} {0 1} 1] \
        [fd::table::interpolate {0 2} {0 2} {{0 0} {1 3}} 1 1] \
        [fd::table::max_capacitance {1 3} {{{1 4}}} 2]
} -result {0.5 1.0 1.6666666666666665}

cleanupTests
