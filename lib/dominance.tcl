# Corner dominance check

package require forgedelay::util
package require forgedelay::kit
package require forgedelay::table
package require forgedelay::constraint
package require forgedelay::constraint_check
package require forgedelay::characterise
package require forgedelay::compare
package require forgedelay::pending
package require forgedelay::cells
package provide forgedelay::dominance 1.0

namespace eval ::fd::dominance {
    variable classes {
        cell_rise delay
        cell_fall delay
        rise_transition slew
        fall_transition slew
    }

    # Side (max or min corner) and direction of each class's bound. The
    # pulse width bound is the project's own addition, beyond the delays,
    # slews, setup and hold that the requirements name.
    variable bounds {
        delay {max slower min faster}
        slew {max slower min faster}
        setup {max larger}
        hold {min larger}
        pulse {max larger}
    }

    # Relative slack on the ends of the other corner's grid
    variable tolerance 1e-9

    variable time_unit 1ns
}

# Corner of a written Liberty, from its library name, after checking its time unit
proc ::fd::dominance::header {path} {
    variable time_unit
    if {![file isfile $path]} {
        ::fd::fail "Liberty file $path not found"
    }
    lassign [::fd::kit::library_statements $path] name statements
    set context "$path: library header"
    if {![regexp {^forgedelay_([A-Za-z0-9_]+)$} $name -> corner]} {
        ::fd::fail "$context: library '$name' is not named forgedelay_CORNER"
    }
    set unit [::fd::kit::single [::fd::kit::attributes $statements] time_unit $context]
    if {$unit ne $time_unit} {
        ::fd::fail "$context: time_unit is '$unit', but the dominance bounds are taken in $time_unit"
    }
    return $corner
}

# Class of a constraint timing type
proc ::fd::dominance::constraint_class {type context} {
    switch -- $type {
        setup_rising - setup_falling { return setup }
        hold_rising - hold_falling { return hold }
        min_pulse_width { return pulse }
        default { ::fd::fail "$context: no dominance bound for a constraint of timing type '$type'" }
    }
}

# Setup, hold and pulse width tables of a cell, each as an entry
#
# A pulse width table has one axis, so it goes through the constraint
# check's reader. The other tables go through the comparison's reader,
# because the constraint check's reader knows only the latch's falling types.
proc ::fd::dominance::constraint_entries {path cell} {
    set entries {}
    foreach pin_group [::fd::constraint_check::groups [::fd::kit::cell_body $path $cell] pin] {
        lassign $pin_group arguments pin_body
        set pin [lindex $arguments 0]
        foreach timing_group [::fd::constraint_check::groups $pin_body timing] {
            set timing [lindex $timing_group 1]
            set attributes [::fd::kit::attributes $timing]
            set context "$path: cell $cell pin $pin timing group"
            foreach name {rise_constraint fall_constraint} {
                set found [::fd::constraint_check::groups $timing $name]
                if {[llength $found] == 0} {
                    continue
                }
                set related [::fd::kit::single $attributes related_pin $context]
                set type combinational
                if {[dict exists $attributes timing_type]} {
                    set type [::fd::kit::single $attributes timing_type $context]
                }
                set class [constraint_class $type $context]
                set where "$type $name of $pin related to $related"
                if {$class eq "pulse"} {
                    set item $cell/$type
                    set table [::fd::constraint_check::read_table $path $cell \
                        [dict create pin $pin related $related type $type] $name]
                } else {
                    set item $cell/${type}_$name
                    if {[llength $found] > 1} {
                        ::fd::fail "$path: cell $cell $where is written [llength $found] times"
                    }
                    set table [::fd::compare::read_table [lindex $found 0 1] "$path: cell $cell $where"]
                }
                lappend entries [dict create item $item name $name class $class \
                    arc [list $pin $related $type] where $where table $table]
            }
        }
    }
    return $entries
}

# Note that an item names one arc, failing when a second arc takes its name
proc ::fd::dominance::claim {arcsName item arc path} {
    upvar 1 $arcsName arcs
    if {![dict exists $arcs $item]} {
        dict set arcs $item [list $arc $path]
        return
    }
    lassign [dict get $arcs $item] known known_path
    if {$known ne $arc} {
        ::fd::fail "item $item names two arcs: {$known} in $known_path and {$arc} in $path"
    }
}

# Every delay, slew and constraint table of a library, keyed by {ITEM TABLE}
proc ::fd::dominance::entries {path} {
    variable classes
    set entries {}
    set arcs {}
    foreach cell [::fd::compare::cells $path] {
        set found {}
        dict for {key table} [::fd::compare::tables $path $cell] {
            lassign $key pin related when name
            lappend found [dict create item $cell/$related-$pin name $name class [dict get $classes $name] \
                arc [list $pin $related $when] where [::fd::compare::describe $key] table $table]
        }
        lappend found {*}[constraint_entries $path $cell]
        foreach entry $found {
            set item [dict get $entry item]
            claim arcs $item [dict get $entry arc] $path
            set key [list $item [dict get $entry name]]
            if {[dict exists $entries $key]} {
                ::fd::fail "$path: cell $cell [dict get $entry where] appears twice"
            }
            dict set entries $key [dict merge $entry [dict create cell $cell]]
        }
    }
    return $entries
}

# Whether a value lies within an index, ends included with a relative slack
proc ::fd::dominance::inside {index value} {
    variable tolerance
    set low [lindex $index 0]
    set high [lindex $index end]
    return [expr {$value >= $low - $tolerance * abs($low) && $value <= $high + $tolerance * abs($high)}]
}

# Excess and allowance in ps of one value against the other corner's, with the verdict
#
# Slower and larger take the dominance value minus the other, faster the
# other minus the dominance value, so a positive excess is on the wrong side.
proc ::fd::dominance::judge {class direction value other} {
    switch -- $direction {
        slower - larger { set excess [expr {($value - $other) * 1000.0}] }
        faster { set excess [expr {($other - $value) * 1000.0}] }
        default { ::fd::fail "no dominance direction '$direction'" }
    }
    if {$class in {delay slew}} {
        set limits [::fd::char::limits]
        set allowance [expr {max([dict get $limits arc_error_pct] / 100.0 * abs($other) * 1000.0, \
            double([dict get $limits arc_error_ps]))}]
    } else {
        set allowance [expr {double($::fd::constraint::bound_ps)}]
    }
    return [dict create excess $excess allowance $allowance pass [expr {$excess <= $allowance}]]
}

# Every grid point of a dominance table inside the other table's grid, judged
#
# The worst point is the one whose excess lies furthest past its allowance,
# the first of equals, so that the verdict of a table is the verdict of its
# worst point. The peak is the point of the largest excess, which can differ
# where the allowance grows with the value. Points outside the other grid are
# counted, not compared.
proc ::fd::dominance::compare_table {table other class direction} {
    set one_axis [expr {[llength [dict get $table index_2]] == 0}]
    if {$one_axis != ([llength [dict get $other index_2]] == 0)} {
        ::fd::fail "a table of one axis cannot be compared with a table of two"
    }
    set points {}
    foreach x [dict get $table index_1] row [dict get $table values] {
        if {$one_axis} {
            lappend points [list $x "" $row]
            continue
        }
        foreach y [dict get $table index_2] value $row {
            lappend points [list $x $y $value]
        }
    }

    set worst ""
    set peak ""
    set compared 0
    set outside 0
    foreach point $points {
        lassign $point x y value
        if {![inside [dict get $other index_1] $x] || (!$one_axis && ![inside [dict get $other index_2] $y])} {
            incr outside
            continue
        }
        incr compared
        set interpolated [::fd::constraint::lookup $other $x $y]
        set judged [judge $class $direction $value $interpolated]
        set margin [expr {[dict get $judged excess] - [dict get $judged allowance]}]
        set found [dict merge $judged [dict create point [list $x $y] value $value other $interpolated margin $margin]]
        if {$worst eq "" || $margin > [dict get $worst margin]} {
            set worst $found
        }
        if {$peak eq "" || [dict get $judged excess] > [dict get $peak excess]} {
            set peak $found
        }
    }
    return [dict create worst $worst peak $peak compared $compared outside $outside]
}

# Reason that a table of one library has no partner in the other
proc ::fd::dominance::absent {library cell} {
    if {$cell ni [dict get $library cells]} {
        return "the [dict get $library corner] library has no cell $cell"
    }
    return "the [dict get $library corner] library has no such table"
}

# Row of the largest excess of each side and class, the first of equals, or "" where none was compared
proc ::fd::dominance::largest {rows side_corners} {
    variable bounds
    set found {}
    foreach {side corner} $side_corners {
        dict for {class class_bounds} $bounds {
            if {![dict exists $class_bounds $side]} {
                continue
            }
            set top ""
            foreach row $rows {
                if {[dict get $row class] eq $class && [dict get $row bound] eq $corner
                        && ($top eq "" || [dict get $row peak_excess] > [dict get $top peak_excess])} {
                    set top $row
                }
            }
            lappend found [list $corner $class $top]
        }
    }
    return $found
}

# Items and classes that the cell list gives a cell
proc ::fd::dominance::expected_items {cells cell} {
    set items {}
    foreach arc [::fd::cells::arcs $cells $cell] {
        set item $cell/[dict get $arc related]-[dict get $arc pin]
        lappend items $item delay $item slew
    }
    foreach constraint [::fd::cells::constraints $cells $cell] {
        set type [dict get $constraint type]
        set class [constraint_class $type "$cell cell list"]
        if {$class eq "pulse"} {
            lappend items $cell/$type $class
        } else {
            lappend items $cell/${type}_rise_constraint $class $cell/${type}_fall_constraint $class
        }
    }
    return $items
}

# Read one library with its corner, cells and tables
proc ::fd::dominance::library {path} {
    set corner [header $path]
    return [dict create corner $corner path $path cells [::fd::compare::cells $path] entries [entries $path]]
}

# Check a dominance corner's library against the max and min corners' libraries
#
# Each item, class and bound gives one row, from the worst point over the
# item's tables of that class. An item that breaks a bound, or has a table
# that could not be compared, is an exception, and must stand on the pending
# list as dominance:CORNER:ITEM. A listed item that is no exception fails too.
# An item of the cell list that neither library holds is not compared.
proc ::fd::dominance::check {max_path min_path corner path {pending ""} {cells ""} {proved ""}} {
    variable bounds
    if {$pending eq ""} {
        set pending [file join [::fd::root] signoff pending]
    }
    if {$cells eq ""} {
        set cells [::fd::cells::load]
    }

    # Read the three libraries
    set libraries {}
    foreach side {dominance max min} file [list $path $max_path $min_path] {
        dict set libraries $side [library $file]
    }
    set named [dict get $libraries dominance corner]
    if {$named ne $corner} {
        ::fd::fail "$path holds the library of $named, not of $corner"
    }
    set corners [lmap side {dominance max min} {dict get $libraries $side corner}]
    if {[llength [lsort -unique $corners]] != 3} {
        ::fd::fail "the dominance, max and min libraries must be three corners, not [join $corners {, }]"
    }
    set arcs {}
    foreach side {dominance max min} {
        dict for {key entry} [dict get $libraries $side entries] {
            claim arcs [dict get $entry item] [dict get $entry arc] [dict get $libraries $side path]
        }
    }

    # Compare each table with its partner at the max and min corners
    set dominance [dict get $libraries dominance]
    set groups {}
    set not_compared {}
    set outside {}
    foreach side {max min} {
        set other [dict get $libraries $side]
        set other_corner [dict get $other corner]
        dict for {key entry} [dict get $dominance entries] {
            set class [dict get $entry class]
            if {![dict exists $bounds $class $side]} {
                continue
            }
            set direction [dict get $bounds $class $side]
            lassign $key item name
            if {![dict exists $other entries $key]} {
                lappend not_compared [dict create item $item class $class bound $other_corner table $name \
                    reason [absent $other [dict get $entry cell]]]
                continue
            }
            set compared [compare_table [dict get $entry table] [dict get $other entries $key table] $class $direction]
            set total [expr {[dict get $compared compared] + [dict get $compared outside]}]
            if {[dict get $compared outside] > 0} {
                lappend outside [dict create item $item bound $other_corner table $name \
                    count [dict get $compared outside] total $total]
            }
            if {[dict get $compared compared] == 0} {
                lappend not_compared [dict create item $item class $class bound $other_corner table $name \
                    reason "none of its $total points lies inside the $other_corner grid"]
                continue
            }
            dict lappend groups [list $item $class $side] [dict merge $compared [dict create name $name direction $direction]]
        }
        dict for {key entry} [dict get $other entries] {
            set class [dict get $entry class]
            if {[dict exists $bounds $class $side] && ![dict exists $dominance entries $key]} {
                lappend not_compared [dict create item [lindex $key 0] class $class bound $other_corner \
                    table [lindex $key 1] reason [absent $dominance [dict get $entry cell]]]
            }
        }
    }

    # Note the cell list's items that neither library holds
    set present [lsort -unique [concat {*}[lmap side {dominance max min} {dict get $libraries $side cells}]]]
    foreach cell $present {
        if {![dict exists $cells $cell]} {
            continue
        }
        foreach {item class} [expected_items $cells $cell] {
            foreach side {max min} {
                if {![dict exists $bounds $class $side]} {
                    continue
                }
                set other_corner [dict get $libraries $side corner]
                if {[dict exists $groups [list $item $class $side]]} {
                    continue
                }
                set noted 0
                foreach entry $not_compared {
                    if {[dict get $entry item] eq $item && [dict get $entry class] eq $class && [dict get $entry bound] eq $other_corner} {
                        set noted 1
                    }
                }
                if {!$noted} {
                    lappend not_compared [dict create item $item class $class bound $other_corner table - \
                        reason "neither the $corner nor the $other_corner library has it"]
                }
            }
        }
    }

    # Keep the worst table of each item, class and side
    set rows {}
    set order {}
    dict for {key entry} [dict get $dominance entries] {
        set group [list [lindex $key 0] [dict get $entry class]]
        if {$group ni $order} {
            lappend order $group
        }
    }
    foreach group $order {
        foreach side {max min} {
            if {![dict exists $groups [list {*}$group $side]]} {
                continue
            }
            set worst ""
            set peak ""
            set compared 0
            set outside_count 0
            foreach table [dict get $groups [list {*}$group $side]] {
                incr compared [dict get $table compared]
                incr outside_count [dict get $table outside]
                set point [dict get $table worst]
                if {$worst eq "" || [dict get $point margin] > [dict get $worst margin]} {
                    set worst [dict merge $point [dict create table [dict get $table name] direction [dict get $table direction]]]
                }
                set point [dict get $table peak]
                if {$peak eq "" || [dict get $point excess] > [dict get $peak excess]} {
                    set peak [dict merge $point [dict create table [dict get $table name]]]
                }
            }
            lassign $group item class
            lappend rows [dict create item $item class $class direction [dict get $worst direction] \
                bound [dict get $libraries $side corner] table [dict get $worst table] point [dict get $worst point] \
                value [dict get $worst value] other [dict get $worst other] excess [dict get $worst excess] \
                allowance [dict get $worst allowance] pass [dict get $worst pass] \
                compared $compared outside $outside_count \
                peak_excess [dict get $peak excess] peak_table [dict get $peak table] peak_point [dict get $peak point]]
        }
    }

    # Gather the exceptions with their reasons
    set reasons {}
    foreach row $rows {
        if {![dict get $row pass]} {
            dict lappend reasons [dict get $row item] [format "%s %s than %s by %.3f ps at %s %s, allowance %.3f ps" \
                [dict get $row class] [dict get $row direction] [dict get $row bound] [dict get $row excess] \
                [dict get $row table] [point [dict get $row point]] [dict get $row allowance]]
        }
    }
    foreach entry $not_compared {
        dict lappend reasons [dict get $entry item] \
            "[dict get $entry table] not compared with [dict get $entry bound]: [dict get $entry reason]"
    }

    # Match the exceptions with the pending list, unless a proved set holds the corner
    set prefix dominance:$corner:
    set covered [expr {[dict exists $proved $corner] ? [dict get $proved $corner] : ""}]
    set listed {}
    foreach row [::fd::pending::read $pending] {
        lassign $row key reason
        if {[string match $prefix* $key]} {
            dict set listed [string range $key [string length $prefix] end] $reason
        }
    }
    set exceptions {}
    set unlisted {}
    set failures {}
    dict for {item texts} $reasons {
        set is_listed [dict exists $listed $item]
        lappend exceptions [dict create item $item reason [join $texts {; }] listed $is_listed covered $covered]
        if {$covered ne ""} {
            if {$is_listed} {
                lappend failures "$prefix$item stands on $pending, but $corner fills a field of the proved $covered; remove the row"
            }
        } elseif {!$is_listed} {
            lappend unlisted $item
            lappend failures "$item is an exception that $pending does not list as $prefix$item: [join $texts {; }]"
        }
    }
    set stale {}
    dict for {item reason} $listed {
        if {![dict exists $reasons $item]} {
            lappend stale $item
            lappend failures "$prefix$item on $pending is no exception; remove the row"
        }
    }
    if {[llength $rows] == 0} {
        lappend failures "no table of $path could be compared"
    }

    return [dict create corner $corner path $path covered $covered max_corner [dict get $libraries max corner] max_path $max_path \
        min_corner [dict get $libraries min corner] min_path $min_path pending $pending rows $rows \
        not_compared $not_compared outside $outside exceptions $exceptions unlisted $unlisted stale $stale \
        failures $failures largest [largest $rows [list max [dict get $libraries max corner] min [dict get $libraries min corner]]]]
}

# Proved set of each corner, from the verdicts of the SDF proofs
#
# verdicts maps each set to pass or FAIL, and sets each set to its
# corners by field.
proc ::fd::dominance::proved_corners {verdicts sets} {
    set proved {}
    dict for {name verdict} $verdicts {
        if {$verdict ne "pass"} {
            continue
        }
        dict for {field corner} [dict get $sets $name] {
            dict set proved $corner "$name set"
        }
    }
    return $proved
}

# Committed ss and ff corners that fill no field of a proved set
proc ::fd::dominance::uncovered {committed proved} {
    set failures {}
    foreach corner $committed {
        set process [lindex [split $corner _] 0]
        if {$process ni {ss ff}} {
            continue
        }
        if {![dict exists $proved $corner]} {
            lappend failures "$corner is committed but fills no field of a proved corner set"
        }
    }
    return $failures
}

# A check passes when it compared some table and every exception, and only those, are listed
proc ::fd::dominance::passed {result} {
    return [expr {[llength [dict get $result failures]] == 0 && [llength [dict get $result rows]] > 0}]
}

# Whether an exception is listed, or covered by a proved set
proc ::fd::dominance::exception_state {entry} {
    if {[dict exists $entry covered] && [dict get $entry covered] ne ""} {
        return "covered by the [dict get $entry covered][expr {[dict get $entry listed] ? ", listed" : ""}]"
    }
    return [expr {[dict get $entry listed] ? "listed" : "not listed"}]
}

# Grid point as text, one or two index values
proc ::fd::dominance::point {pair} {
    lassign $pair x y
    if {$y eq ""} {
        return "([format %.6g $x])"
    }
    return "([format %.6g $x], [format %.6g $y])"
}

# One row as a line of text
proc ::fd::dominance::line {row} {
    return [format "%s %s %s than %s: %s at %s: %.6g ns against %.6g ns, excess %+.3f ps, allowance %.3f ps, %d compared, %d outside, %s; largest excess %+.3f ps at %s %s" \
        [dict get $row item] [dict get $row class] [dict get $row direction] [dict get $row bound] \
        [dict get $row table] [point [dict get $row point]] [dict get $row value] [dict get $row other] \
        [dict get $row excess] [dict get $row allowance] [dict get $row compared] [dict get $row outside] \
        [expr {[dict get $row pass] ? "pass" : "fail"}] [dict get $row peak_excess] [dict get $row peak_table] \
        [point [dict get $row peak_point]]]
}

# Largest excess of one side and class as a line of text
proc ::fd::dominance::largest_line {entry} {
    lassign $entry corner class row
    if {$row eq ""} {
        return "against $corner, $class: none compared"
    }
    return [format "against %s, %s: %+.3f ps, %s %s at %s" $corner $class [dict get $row peak_excess] \
        [dict get $row item] [dict get $row peak_table] [point [dict get $row peak_point]]]
}

proc ::fd::dominance::bounds_line {} {
    set limits [::fd::char::limits]
    return [format "bounds: delay and slew %g %% or %g ps of the other corner's value, setup, hold and pulse width %g ps" \
        [dict get $limits arc_error_pct] [dict get $limits arc_error_ps] $::fd::constraint::bound_ps]
}

# Text of build/checks/dominance_CORNER.txt
proc ::fd::dominance::report {result} {
    set date [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1]
    set lines [list [format "Generated by forgedelay dominance for corner %s from %s at %s UTC. Do not edit." \
        [dict get $result corner] [::fd::relative [dict get $result path]] $date]]
    lappend lines "max corner: [dict get $result max_corner] from [::fd::relative [dict get $result max_path]]" \
        "min corner: [dict get $result min_corner] from [::fd::relative [dict get $result min_path]]" \
        "pending list: [::fd::relative [dict get $result pending]]" [bounds_line]

    lappend lines "" "Compared rows: [llength [dict get $result rows]]"
    foreach row [dict get $result rows] {
        lappend lines [line $row]
    }

    lappend lines "" "Not compared: [llength [dict get $result not_compared]]"
    foreach entry [dict get $result not_compared] {
        lappend lines [format "%s %s %s against %s: %s" [dict get $entry item] [dict get $entry class] \
            [dict get $entry table] [dict get $entry bound] [dict get $entry reason]]
    }

    lappend lines "" "Outside the other grid: [llength [dict get $result outside]] tables"
    foreach entry [dict get $result outside] {
        lappend lines [format "%s %s against %s: %d of %d points" [dict get $entry item] [dict get $entry table] \
            [dict get $entry bound] [dict get $entry count] [dict get $entry total]]
    }

    lappend lines "" "Largest excess: [llength [dict get $result largest]]"
    foreach entry [dict get $result largest] {
        lappend lines [largest_line $entry]
    }

    lappend lines "" "Exceptions: [llength [dict get $result exceptions]]"
    foreach entry [dict get $result exceptions] {
        lappend lines "[dict get $entry item], [exception_state $entry]: [dict get $entry reason]"
    }

    lappend lines "" "Stale rows: [llength [dict get $result stale]]"
    foreach item [dict get $result stale] {
        lappend lines "dominance:[dict get $result corner]:$item, no exception; remove the row"
    }

    lappend lines ""
    foreach failure [dict get $result failures] {
        lappend lines "failed: $failure"
    }
    lappend lines "result: [expr {[passed $result] ? "pass" : "fail"}]"
    return [join $lines \n]\n
}

# Lines of one section of a report, after its heading "TITLE: N" and up to the next blank line
proc ::fd::dominance::section {path linesName title {unit ""}} {
    upvar 1 $linesName lines
    set heading [lindex $lines 0]
    set pattern "^$title: (\\d+)[expr {$unit eq "" ? "" : " $unit"}]\$"
    if {![regexp $pattern $heading -> count]} {
        ::fd::fail "$path has no '$title' section where the line '$heading' stands"
    }
    set body [lrange $lines 1 $count]
    if {[llength $body] != $count || "" in $body} {
        ::fd::fail "$path: the '$title' section gives $count lines but holds fewer"
    }
    set lines [lrange $lines $count+1 end]
    if {[lindex $lines 0] ne ""} {
        ::fd::fail "$path: cannot read the line '[lindex $lines 0]' after the '$title' section"
    }
    set lines [lrange $lines 1 end]
    return $body
}

# Read a report back, failing on a missing file, a missing section or a line it cannot read
#
# The largest excess lines and the verdict must follow from the rows and
# failures, so that a report edited by hand or cut short is refused.
proc ::fd::dominance::read_report {path} {
    if {![file isfile $path]} {
        ::fd::fail "$path is missing; run 'forgedelay dominance' first"
    }
    set lines [split [string trimright [::fd::slurp $path] \n] \n]

    # Header
    set pattern {^Generated by forgedelay dominance for corner (\S+) from (.+) at (\d{4}-\d\d-\d\d \d\d:\d\d) UTC\. Do not edit\.$}
    if {![regexp $pattern [lindex $lines 0] -> corner liberty date]} {
        ::fd::fail "$path does not begin with the dominance check's header"
    }
    if {![regexp {^max corner: (\S+) from (.+)$} [lindex $lines 1] -> max_corner max_path]
            || ![regexp {^min corner: (\S+) from (.+)$} [lindex $lines 2] -> min_corner min_path]
            || ![regexp {^pending list: (.+)$} [lindex $lines 3] -> pending]
            || ![string match "bounds: *" [lindex $lines 4]] || [lindex $lines 5] ne ""} {
        ::fd::fail "$path: the header does not name the max corner, the min corner, the pending list and the bounds"
    }
    set lines [lrange $lines 6 end]

    # Rows
    set rows {}
    set row_pattern {^(\S+) (delay|slew|setup|hold|pulse) (slower|faster|larger) than (\S+): (\S+) at \(([^,)]+)(?:, ([^)]+))?\): (\S+) ns against (\S+) ns, excess (\S+) ps, allowance (\S+) ps, (\d+) compared, (\d+) outside, (pass|fail); largest excess (\S+) ps at (\S+) \(([^,)]+)(?:, ([^)]+))?\)$}
    foreach text [section $path lines "Compared rows"] {
        if {![regexp $row_pattern $text -> item class direction bound table x y value other excess allowance \
                compared outside verdict peak_excess peak_table peak_x peak_y]} {
            ::fd::fail "$path: cannot read the row '$text'"
        }
        foreach number [list $x $value $other $excess $allowance $peak_excess $peak_x] {
            if {![::fd::is_number $number]} {
                ::fd::fail "$path: '$number' is not a number in the row '$text'"
            }
        }
        lappend rows [dict create item $item class $class direction $direction bound $bound table $table \
            point [list $x $y] value $value other $other excess $excess allowance $allowance \
            pass [expr {$verdict eq "pass"}] compared $compared outside $outside \
            peak_excess $peak_excess peak_table $peak_table peak_point [list $peak_x $peak_y]]
    }

    # Tables not compared and points outside
    set not_compared {}
    foreach text [section $path lines "Not compared"] {
        if {![regexp {^(\S+) (delay|slew|setup|hold|pulse) (\S+) against (\S+): (.+)$} $text -> item class table bound reason]} {
            ::fd::fail "$path: cannot read the not compared line '$text'"
        }
        lappend not_compared [dict create item $item class $class bound $bound table $table reason $reason]
    }
    set outside {}
    foreach text [section $path lines "Outside the other grid" tables] {
        if {![regexp {^(\S+) (\S+) against (\S+): (\d+) of (\d+) points$} $text -> item table bound count total]} {
            ::fd::fail "$path: cannot read the outside line '$text'"
        }
        lappend outside [dict create item $item bound $bound table $table count $count total $total]
    }

    # Largest excess, which must be the rows' own
    #
    # Accept any row whose printed excess ties with the largest, because two
    # excesses that differ below a femtosecond print alike.
    set largest [largest $rows [list max $max_corner min $min_corner]]
    set written [section $path lines "Largest excess"]
    if {[llength $written] != [llength $largest]} {
        ::fd::fail "$path gives [llength $written] largest excess lines for [llength $largest] sides and classes"
    }
    set matched {}
    foreach entry $largest text $written {
        lassign $entry corner_name class top
        set found [expr {$text eq [largest_line $entry] ? $top : ""}]
        foreach row $rows {
            if {$top ne "" && [dict get $row class] eq $class && [dict get $row bound] eq $corner_name
                    && [dict get $row peak_excess] == [dict get $top peak_excess] && $text eq [largest_line [list $corner_name $class $row]]} {
                set found $row
            }
        }
        if {$text ne [largest_line [list $corner_name $class $found]]} {
            ::fd::fail "$path: the largest excess line '$text' does not follow from the rows"
        }
        lappend matched [list $corner_name $class $found]
    }
    set largest $matched

    # Exceptions and stale rows
    set exceptions {}
    set unlisted {}
    foreach text [section $path lines "Exceptions"] {
        if {![regexp {^(\S+), (listed|not listed|covered by the \S+ set(?:, listed)?): (.+)$} $text -> item listed reason]} {
            ::fd::fail "$path: cannot read the exception line '$text'"
        }
        set covered ""
        regexp {^covered by the (\S+ set)} $listed -> covered
        set is_listed [expr {$listed eq "listed" || [string match "*, listed" $listed]}]
        lappend exceptions [dict create item $item reason $reason listed $is_listed covered $covered]
        if {$listed eq "not listed"} {
            lappend unlisted $item
        }
    }
    set stale {}
    foreach text [section $path lines "Stale rows"] {
        if {![regexp {^dominance:(\S+?):(\S+), no exception; remove the row$} $text -> stale_corner item]
                || $stale_corner ne $corner} {
            ::fd::fail "$path: cannot read the stale row line '$text'"
        }
        lappend stale $item
    }

    # Failures and verdict
    if {![regexp {^result: (pass|fail)$} [lindex $lines end] -> verdict]} {
        ::fd::fail "$path does not end with a result line"
    }
    set failures {}
    foreach text [lrange $lines 0 end-1] {
        if {![regexp {^failed: (.+)$} $text -> failure]} {
            ::fd::fail "$path: cannot read the line '$text'"
        }
        lappend failures $failure
    }
    set result [dict create corner $corner path $liberty date $date max_corner $max_corner max_path $max_path \
        min_corner $min_corner min_path $min_path pending $pending rows $rows not_compared $not_compared \
        outside $outside largest $largest exceptions $exceptions unlisted $unlisted stale $stale failures $failures]
    if {$verdict ne [expr {[passed $result] ? "pass" : "fail"}]} {
        ::fd::fail "$path: the result '$verdict' does not follow from the rows and the failures"
    }
    dict set result result $verdict
    return $result
}
