# Tables and interpolation

package require forgedelay::util
package provide forgedelay::table 1.0

namespace eval ::fd::table {}

# Each pair of neighbouring index values
proc ::fd::table::intervals {index} {
    set pairs {}
    for {set position 0} {$position < [llength $index] - 1} {incr position} {
        lappend pairs [list [lindex $index $position] [lindex $index $position+1]]
    }
    return $pairs
}

proc ::fd::table::midpoints {pairs} {
    return [lmap pair $pairs {expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}}]
}

# Check that an index vector is numeric and strictly increasing
proc ::fd::table::check_index {index what {least 2}} {
    if {[llength $index] < $least} {
        ::fd::fail [expr {$least == 1 ? "$what: the index is empty" : "$what: an index needs two or more points"}]
    }
    set previous ""
    foreach value $index {
        if {![::fd::is_number $value]} {
            ::fd::fail "$what: index value '$value' is not a number"
        }
        if {$previous ne "" && $value <= $previous} {
            ::fd::fail "$what: index is not strictly increasing at $value"
        }
        set previous $value
    }
}

# Check that a table holds one number at each point of its grid
#
# what names the cell, arc and table, and axes the two index axes. A probe
# table may hold one point on an axis, so least is 1 there.
proc ::fd::table::check_grid {what table {axes {slew load}} {least 2}} {
    lassign $axes first second
    foreach key {index_1 index_2 values} {
        if {![dict exists $table $key]} {
            ::fd::fail "$what: the table has no $key"
        }
    }
    set index_1 [dict get $table index_1]
    set index_2 [dict get $table index_2]
    set rows [dict get $table values]
    check_index $index_1 "$what ${first}s" $least
    check_index $index_2 "$what ${second}s" $least

    # Name the first point without a row, or the first row without a point
    set count [llength $rows]
    if {$count < [llength $index_1]} {
        ::fd::fail "$what: $count rows for [llength $index_1] ${first}s, none at $first [lindex $index_1 $count]"
    }
    if {$count > [llength $index_1]} {
        ::fd::fail "$what: $count rows for [llength $index_1] ${first}s, row [expr {[llength $index_1] + 1}] has no $first"
    }
    foreach x $index_1 row $rows {
        if {[llength $row] != [llength $index_2]} {
            ::fd::fail "$what: the row at $first $x holds [llength $row] values for [llength $index_2] ${second}s"
        }
        foreach y $index_2 value $row {
            if {![::fd::is_number $value]} {
                ::fd::fail "$what: '$value' at $first $x, $second $y is not a number"
            }
        }
    }
}

# Interval of an index that holds x, the last one past either end
proc ::fd::table::interval {index x} {
    set last [expr {[llength $index] - 2}]
    set low 0
    while {$low < $last && $x > [lindex $index $low+1]} {
        incr low
    }
    return $low
}

# Linear interpolation on one axis, extrapolating from the end intervals
proc ::fd::table::interpolate_1d {index values x} {
    check_index $index "interpolation"
    if {[llength $values] != [llength $index]} {
        ::fd::fail "interpolation: [llength $values] values for [llength $index] index points"
    }
    foreach value $values {
        if {![::fd::is_number $value]} {
            ::fd::fail "interpolation: table value '$value' is not a number"
        }
    }
    if {![::fd::is_number $x]} {
        ::fd::fail "interpolation: '$x' is not a number"
    }
    set low [interval $index $x]
    set x0 [lindex $index $low]
    set x1 [lindex $index $low+1]
    set y0 [lindex $values $low]
    set y1 [lindex $values $low+1]
    return [expr {$y0 + (double($y1) - $y0) * (double($x) - $x0) / (double($x1) - $x0)}]
}

# Bilinear interpolation in a table of rows along index_1, linear past its ends
proc ::fd::table::interpolate {index_1 index_2 rows x y} {
    check_index $index_1 "interpolation index_1"
    check_index $index_2 "interpolation index_2"
    if {[llength $rows] != [llength $index_1]} {
        ::fd::fail "interpolation: [llength $rows] rows for [llength $index_1] index_1 points"
    }
    if {![::fd::is_number $x]} {
        ::fd::fail "interpolation: '$x' is not a number"
    }
    set low [interval $index_1 $x]
    set first [interpolate_1d $index_2 [lindex $rows $low] $y]
    set second [interpolate_1d $index_2 [lindex $rows $low+1] $y]
    set x0 [lindex $index_1 $low]
    set x1 [lindex $index_1 $low+1]
    return [expr {$first + (double($second) - $first) * (double($x) - $x0) / (double($x1) - $x0)}]
}

# Largest load whose worst output transition stays within a limit
#
# The worst transition at each load is the greatest over every row of every
# table given. The load is interpolated linearly where that worst crosses the
# limit, and is never beyond the largest load characterised.
proc ::fd::table::max_capacitance {loads tables limit} {
    check_index $loads "max_capacitance loads"
    if {[llength $tables] == 0} {
        ::fd::fail "max_capacitance: no transition table"
    }
    if {![::fd::is_number $limit]} {
        ::fd::fail "max_capacitance: limit '$limit' is not a number"
    }
    foreach table $tables {
        if {[llength $table] == 0} {
            ::fd::fail "max_capacitance: a transition table has no rows"
        }
    }
    set worst {}
    for {set column 0} {$column < [llength $loads]} {incr column} {
        set greatest ""
        foreach table $tables {
            foreach row $table {
                if {[llength $row] != [llength $loads]} {
                    ::fd::fail "max_capacitance: a row of [llength $row] values for [llength $loads] loads"
                }
                set value [lindex $row $column]
                if {![::fd::is_number $value]} {
                    ::fd::fail "max_capacitance: transition '$value' is not a number"
                }
                if {$greatest eq "" || $value > $greatest} {
                    set greatest $value
                }
            }
        }
        lappend worst $greatest
    }

    if {[lindex $worst 0] > $limit} {
        ::fd::fail "max_capacitance: the transition at the smallest load, [lindex $worst 0], is past the limit $limit"
    }
    for {set column 1} {$column < [llength $loads]} {incr column} {
        set value [lindex $worst $column]
        if {$value > $limit} {
            set previous [lindex $worst $column-1]
            set load0 [lindex $loads $column-1]
            set load1 [lindex $loads $column]
            return [expr {$load0 + (double($load1) - $load0) * (double($limit) - $previous) / (double($value) - $previous)}]
        }
    }
    return [lindex $loads end]
}
