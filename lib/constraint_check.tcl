# Constraint check

package require forgedelay::util
package require forgedelay::cells
package require forgedelay::kit
package require forgedelay::deck
package require forgedelay::table
package require forgedelay::constraint
package require forgedelay::characterise
package require forgedelay::pending
package provide forgedelay::constraint_check 1.0

namespace eval ::fd::constraint_check {
    # Share of the way along the first and the last interval of an index
    # where a check point sits. Neither may be a half, because the
    # characterisation probes every midpoint.
    variable first_fraction 0.7
    variable last_fraction 0.3

    # Floor point placement
    variable floor_fraction 0.4
    variable floor_fallback 0.35
    variable floor_shift 0.3

    # Two slews closer than this in ns count as one, because slews are
    # written to six digits and a probe's midpoint to ten
    variable slew_tolerance 1e-6
}

# Groups of one name among statements, each as {arguments body}
proc ::fd::constraint_check::groups {statements wanted} {
    set found {}
    foreach statement $statements {
        lassign $statement kind name arguments body
        if {$kind eq "group" && $name eq $wanted} {
            lappend found [list $arguments $body]
        }
    }
    return $found
}

# Body of the one pin group of a cell that names the pin
proc ::fd::constraint_check::pin_body {path cell pin} {
    set found {}
    foreach group [groups [::fd::kit::cell_body $path $cell] pin] {
        lassign $group names body
        if {$pin in $names} {
            lappend found $body
        }
    }
    if {[llength $found] != 1} {
        ::fd::fail "$path: cell $cell has [llength $found] pin groups for $pin, expected one"
    }
    return [lindex $found 0]
}

# Body of the one timing group of a pin with a related pin and timing type
#
# Liberty takes a timing group without timing_type as combinational.
proc ::fd::constraint_check::timing_body {path cell pin related type} {
    set found {}
    foreach group [groups [pin_body $path $cell $pin] timing] {
        set body [lindex $group 1]
        set attributes [::fd::kit::attributes $body]
        set context "$path: cell $cell pin $pin timing group"
        set group_related [::fd::kit::single $attributes related_pin $context]
        set group_type combinational
        if {[dict exists $attributes timing_type]} {
            set group_type [::fd::kit::single $attributes timing_type $context]
        }
        if {$group_related eq $related && $group_type eq $type} {
            lappend found $body
        }
    }
    if {[llength $found] != 1} {
        ::fd::fail "$path: cell $cell pin $pin has [llength $found] $type timing groups related to $related, expected one"
    }
    return [lindex $found 0]
}

# Arguments of the one complex attribute of a name, or "" when it is absent and may be
proc ::fd::constraint_check::one_line {body name context {optional 0}} {
    set lines [::fd::kit::complex_statements $body $name]
    if {[llength $lines] == 0 && $optional} {
        return ""
    }
    if {[llength $lines] != 1} {
        ::fd::fail "$context has [llength $lines] $name lines, expected one"
    }
    return [lindex $lines 0]
}

# Read one constraint table as index_1, index_2 and values
#
# A setup or hold table is a grid of rows along the related slew, and a
# pulse width table a vector along it with an empty index_2.
proc ::fd::constraint_check::read_table {path cell constraint name} {
    set pin [dict get $constraint pin]
    set related [dict get $constraint related]
    set type [dict get $constraint type]
    set context "$path: cell $cell pin $pin $type related $related $name"
    set timing [timing_body $path $cell $pin $related $type]
    set found [groups $timing $name]
    if {[llength $found] == 0} {
        ::fd::fail "$context: the table is missing"
    }
    if {[llength $found] > 1} {
        ::fd::fail "$context: the table is written [llength $found] times"
    }
    set body [lindex $found 0 1]

    set index_1 [::fd::kit::index_vector [one_line $body index_1 $context] "$context index_1"]
    set second [one_line $body index_2 $context 1]
    set values [one_line $body values $context]
    if {[::fd::constraint::kind $type] eq "pulse"} {
        if {$second ne ""} {
            ::fd::fail "$context has an index_2, but a pulse width table has one index"
        }
        ::fd::table::check_index $index_1 "$context related slews"
        set vector [::fd::kit::numbers [join $values ,] "$context values"]
        if {[llength $vector] != [llength $index_1]} {
            ::fd::fail "$context: [llength $vector] values for [llength $index_1] related slews"
        }
        return [dict create index_1 $index_1 index_2 {} values $vector]
    }
    if {$second eq ""} {
        ::fd::fail "$context has no index_2"
    }
    set index_2 [::fd::kit::index_vector $second "$context index_2"]
    set rows [lmap row $values {::fd::kit::numbers $row "$context values"}]
    set table [dict create index_1 $index_1 index_2 $index_2 values $rows]
    ::fd::table::check_grid $context $table {{related slew} {constrained slew}}
    return $table
}

# Every constraint table of a cell in a written Liberty, in cell list order
#
# Each entry names the constraint, the table and the edges that the search
# runs for it: the data edge for setup and hold, both output edges for a
# pulse width.
proc ::fd::constraint_check::written {path cells cell {corner ""}} {
    if {![file isfile $path]} {
        ::fd::fail "Liberty file $path not found"
    }
    if {![dict exists $cells $cell]} {
        ::fd::fail "$cell is not in the cell list"
    }
    set constraints [::fd::cells::constraints $cells $cell]
    if {[llength $constraints] == 0} {
        ::fd::fail "$cell has no constraints in the cell list"
    }
    set entries {}
    foreach constraint $constraints {
        set type [dict get $constraint type]
        set edges {}
        foreach edge {rise fall} {
            dict lappend edges [::fd::constraint::table_name $type $edge] $edge
        }
        dict for {name table_edges} $edges {
            # Leave out a table that the characterisation left out and signoff/pending lists
            set item [expr {[::fd::constraint::kind $type] eq "pulse" ? "$cell/$type" : "$cell/${type}_$name"}]
            if {$corner ne "" && [::fd::pending::left_out $corner $item] ne ""} {
                lappend entries [dict create cell $cell constraint $constraint type $type name $name \
                    edges $table_edges listed $item]
                continue
            }
            lappend entries [dict create cell $cell constraint $constraint type $type name $name \
                edges $table_edges table [read_table $path $cell $constraint $name]]
        }
    }
    return $entries
}

# Load of the characterisation: the smallest load of the data input's delay table
proc ::fd::constraint_check::load {path cells cell} {
    if {![dict exists $cells $cell latch data_in]} {
        ::fd::fail "$cell: the cell list gives no latch data input"
    }
    set data [dict get $cells $cell latch data_in]
    set output [::fd::deck::output_pin $cells $cell]
    set timing [timing_body $path $cell $output $data combinational]
    set context "$path: cell $cell pin $output combinational related $data cell_rise"
    set found [groups $timing cell_rise]
    if {[llength $found] != 1} {
        ::fd::fail "$context: [llength $found] tables, expected one"
    }
    set loads [::fd::kit::index_vector [one_line [lindex $found 0 1] index_2 $context] "$context index_2"]
    if {[lindex $loads 0] < 0} {
        ::fd::fail "$context: the smallest load [lindex $loads 0] pF is negative"
    }
    return [lindex $loads 0]
}

# Value a share of the way along one interval, kept to six digits
proc ::fd::constraint_check::along {low high fraction} {
    return [format %.6g [expr {$low + $fraction * ($high - $low)}]]
}

# Unseen slew pairs of a table, off its grid and off every midpoint
#
# A grid takes four pairs: the last interval of both axes, the first of
# both, and each axis's last interval with the other's first. A pulse width
# vector takes one slew in its first and one in its last interval.
proc ::fd::constraint_check::points {table} {
    variable first_fraction
    variable last_fraction
    foreach fraction [list $first_fraction $last_fraction] {
        if {![::fd::is_number $fraction] || $fraction <= 0 || $fraction >= 1 || $fraction == 0.5} {
            ::fd::fail "a check point fraction must lie between 0 and 1 and not at 0.5, not '$fraction'"
        }
    }
    set axes {}
    foreach key {index_1 index_2} what {related constrained} {
        set index [dict get $table $key]
        if {$key eq "index_2" && [llength $index] == 0} {
            continue
        }
        ::fd::table::check_index $index "check points: $what slews"
        dict set axes $key [list \
            [along [lindex $index 0] [lindex $index 1] $first_fraction] \
            [along [lindex $index end-1] [lindex $index end] $last_fraction]]
    }
    lassign [dict get $axes index_1] related_first related_last
    if {![dict exists $axes index_2]} {
        return [list [list $related_first ""] [list $related_last ""]]
    }
    lassign [dict get $axes index_2] constrained_first constrained_last
    return [list \
        [list $related_last $constrained_last] \
        [list $related_first $constrained_first] \
        [list $related_last $constrained_first] \
        [list $related_first $constrained_last]]
}

# Position of the first least value of a list
proc ::fd::constraint_check::least_position {values} {
    set least 0
    for {set position 1} {$position < [llength $values]} {incr position} {
        if {[lindex $values $position] < [lindex $values $least]} {
            set least $position
        }
    }
    return $least
}

# Whether a slew lies on a grid line of an index or on a midpoint between two
proc ::fd::constraint_check::on_line {index slew} {
    variable slew_tolerance
    foreach line [concat $index [::fd::table::midpoints [::fd::table::intervals $index]]] {
        if {abs($slew - $line) <= $slew_tolerance} {
            return 1
        }
    }
    return 0
}

# Neighbour of a grid position on the side of the lower value, the lower slew of equals
#
# value gives the table's value at a neighbour's position.
proc ::fd::constraint_check::lower_side {count position value} {
    set neighbours {}
    foreach neighbour [list [expr {$position - 1}] [expr {$position + 1}]] {
        if {$neighbour >= 0 && $neighbour < $count} {
            lappend neighbours $neighbour
        }
    }
    set chosen [lindex $neighbours 0]
    foreach neighbour [lrange $neighbours 1 end] {
        if {[{*}$value $neighbour] < [{*}$value $chosen]} {
            set chosen $neighbour
        }
    }
    return $chosen
}

# Point on the searched floor of a table, between two grid lines
#
# The floor of a row of a setup or hold table is the constrained slew of
# its least value, the first of equal least values. The point lies between
# the two neighbouring rows whose floors lie farthest apart, the pair at the
# larger related slews of equal distances, 0.4 of the way from the lower row
# to the upper one and the same share of the way from the lower row's floor
# to the upper row's floor. When both floors lie on one column, the
# constrained slew is moved 0.3 of the way into the neighbouring interval
# whose far end, interpolated at the point's related slew, is lower (the
# lower slew's side of equal ends, and the only interval at the first or
# last column). When the point lands on another grid line or on a midpoint,
# 0.35 is used for both shares instead, because the characterisation probes
# every midpoint. A pulse width vector has its floor at the slew of the
# least value, and its point lies 0.4 of the way into the interval towards
# the lower neighbouring value (the lower slew's side of equal neighbours,
# and the only neighbour at an end). A point that still lands on a line
# fails.
proc ::fd::constraint_check::floor_point {table} {
    variable floor_fraction
    variable floor_fallback
    variable floor_shift
    variable slew_tolerance
    foreach fraction [list $floor_fraction $floor_fallback $floor_shift] {
        if {![::fd::is_number $fraction] || $fraction <= 0 || $fraction >= 1 || $fraction == 0.5} {
            ::fd::fail "a floor point fraction must lie between 0 and 1 and not at 0.5, not '$fraction'"
        }
    }
    set related_index [dict get $table index_1]
    set constrained_index [dict get $table index_2]
    set values [dict get $table values]

    # Place a pulse width's point beside its least value
    if {[llength $constrained_index] == 0} {
        ::fd::table::check_index $related_index "floor point: related slews"
        if {[llength $values] != [llength $related_index]} {
            ::fd::fail "floor point: [llength $values] values for [llength $related_index] related slews"
        }
        foreach value $values {
            if {![::fd::is_number $value]} {
                ::fd::fail "floor point: value '$value' is not a number"
            }
        }
        set floor [least_position $values]
        set side [lower_side [llength $values] $floor [list lindex $values]]
        set slew [along [lindex $related_index $floor] [lindex $related_index $side] $floor_fraction]
        if {[on_line $related_index $slew]} {
            ::fd::fail "floor point: the slew $slew lies on a grid line or a midpoint"
        }
        return [list $slew ""]
    }

    # Find each row's floor and the neighbouring rows whose floors lie farthest apart
    ::fd::table::check_grid "floor point" $table {{related slew} {constrained slew}}
    set floors [lmap row $values {least_position $row}]
    set lower 0
    set farthest -1.0
    for {set row 0} {$row < [llength $floors] - 1} {incr row} {
        set distance [expr {abs([lindex $constrained_index [lindex $floors $row+1]]
            - [lindex $constrained_index [lindex $floors $row]])}]
        if {$distance >= $farthest - $slew_tolerance} {
            set lower $row
            set farthest [expr {max($farthest, $distance)}]
        }
    }
    set related_low [lindex $related_index $lower]
    set related_high [lindex $related_index $lower+1]
    set floor_low [lindex $floors $lower]
    set floor_high [lindex $floors $lower+1]

    # Move off a shared column towards the lower side
    if {$floor_low == $floor_high} {
        set related [along $related_low $related_high $floor_fraction]
        set side [lower_side [llength $constrained_index] $floor_low \
            [list apply {{table related index column} {
                ::fd::constraint::lookup $table $related [lindex $index $column]
            }} $table $related $constrained_index]]
        set constrained [along [lindex $constrained_index $floor_low] [lindex $constrained_index $side] $floor_shift]
        set candidates [list [list $related $constrained]]
    } else {
        set candidates {}
        foreach fraction [list $floor_fraction $floor_fallback] {
            lappend candidates [list [along $related_low $related_high $fraction] \
                [along [lindex $constrained_index $floor_low] [lindex $constrained_index $floor_high] $fraction]]
        }
    }
    foreach candidate $candidates {
        lassign $candidate related constrained
        if {![on_line $related_index $related] && ![on_line $constrained_index $constrained]} {
            return $candidate
        }
    }
    ::fd::fail "floor point: between related slews $related_low and $related_high every placement lands on a grid line or a midpoint, the last at $related and $constrained ns"
}

# Search deck of one table at its corner-cell points and its floor point, each seeded from the table
proc ::fd::constraint_check::deck {cells entry corner header netlist load} {
    set table [dict get $entry table]
    set pairs [points $table]
    set kinds [lrepeat [llength $pairs] "corner cell"]
    lappend pairs [floor_point $table]
    lappend kinds floor
    set search_points {}
    foreach pair $pairs {
        lassign $pair related constrained
        set seed [::fd::constraint::lookup $table $related $constrained]
        foreach edge [dict get $entry edges] {
            lappend search_points [dict create edge $edge related_slew $related constrained_slew $constrained \
                seed $seed width $::fd::constraint::seeded_width_ns]
        }
    }
    set cell [dict get $entry cell]
    set deck [::fd::constraint::deck $cells $cell [dict get $entry constraint] \
        "check_[dict get $entry type]_[dict get $entry name]" $corner $header $netlist $search_points $load \
        $::fd::char::rail_share]
    dict set deck kind constraint_check
    dict set deck cell $cell
    dict set deck pairs $pairs
    dict set deck kinds $kinds
    dict set deck entry $entry
    return $deck
}

# Searched value at each pair of a deck in ns, the larger of a pair's edges
proc ::fd::constraint_check::searched {deck results} {
    set values [::fd::constraint::values $deck $results $::fd::char::rail_share]
    set edges [llength [dict get $deck entry edges]]
    set kept {}
    for {set position 0} {$position < [llength $values]} {incr position $edges} {
        lappend kept [tcl::mathfunc::max {*}[lrange $values $position [expr {$position + $edges - 1}]]]
    }
    return $kept
}

# Row of the largest error, the first of equals, or "" for no rows
proc ::fd::constraint_check::worst {rows} {
    return [::fd::char::worst_row $rows]
}

# Compare searched and written values, both in ns, with the error in ps
#
# Each entry gives cell, table, related, constrained, searched and written.
proc ::fd::constraint_check::compare {entries} {
    set bound $::fd::constraint::bound_ps
    set rows {}
    foreach entry $entries {
        foreach key {cell table related constrained searched written} {
            if {![dict exists $entry $key]} {
                ::fd::fail "comparison entry '$entry' has no $key"
            }
        }
        set where "[dict get $entry cell] [dict get $entry table]"
        foreach side {searched written} {
            if {![::fd::is_number [dict get $entry $side]]} {
                ::fd::fail "$where: the $side value '[dict get $entry $side]' is not a number"
            }
        }
        set error [expr {([dict get $entry searched] - [dict get $entry written]) * 1000.0}]
        lappend rows [dict merge $entry [dict create error $error pass [expr {abs($error) <= $bound}]]]
    }
    return [dict create rows $rows worst [worst $rows]]
}

# Latch cells to check: those of the cell list with constraints that the Liberty holds or that are asked for
proc ::fd::constraint_check::cells_to_check {path requested {cells ""}} {
    if {![file isfile $path]} {
        ::fd::fail "the Liberty $path is not written; run 'forgedelay all' first"
    }
    if {$cells eq ""} {
        set cells [::fd::cells::load]
    }
    set present [::fd::kit::cell_names $path]
    set chosen {}
    dict for {cell description} $cells {
        if {[llength [::fd::cells::constraints $cells $cell]] > 0 && ($cell in $present || $cell in $requested)} {
            lappend chosen $cell
        }
    }
    if {[llength $chosen] == 0} {
        ::fd::fail "$path holds no latch cell of the cell list, and none was asked for"
    }
    return $chosen
}

# Check every constraint table of the named cells in one corner's written Liberty
#
# A cell or table that cannot be checked is listed in failures with its
# reason, and its rows are left out.
proc ::fd::constraint_check::check {corner_name path cell_names {workers 0}} {
    lassign [::fd::char::check_inputs $corner_name $path $cell_names] cells header corner

    # Read the written tables and build one deck a table
    set decks {}
    set failures {}
    set listed {}
    foreach cell $cell_names {
        try {
            set entries [written $path $cells $cell $corner_name]
            set load [load $path $cells $cell]
            set netlist [::fd::slurp [::fd::char::netlist_path $cell]]
            set cell_decks {}
            foreach entry $entries {
                if {[dict exists $entry listed]} {
                    lappend listed [dict get $entry listed]
                    continue
                }
                lappend cell_decks [deck $cells $entry $corner $header $netlist $load]
            }
        } trap {FORGEDELAY} {message} {
            lappend failures "$cell: $message"
            continue
        }
        lappend decks {*}$cell_decks
    }

    set results {}
    set left_out {}
    set manifest {}
    if {[llength $decks] > 0} {
        ::fd::char::run_decks constraint_check_$corner_name $decks $workers results left_out manifest
    }

    # Compare each table whose deck ran
    set rows {}
    foreach deck $decks {
        set cell [dict get $deck cell]
        set entry [dict get $deck entry]
        set title "[dict get $entry type] [dict get $entry name]"
        if {![dict exists $results [dict get $deck name]]} {
            set reason [expr {[dict exists $left_out $cell] ? [dict get $left_out $cell] : "no results"}]
            lappend failures "$cell $title: the search deck failed: $reason"
            continue
        }
        try {
            set values [searched $deck [dict get $results [dict get $deck name]]]
            set compared {}
            foreach pair [dict get $deck pairs] kind [dict get $deck kinds] value $values {
                lassign $pair related constrained
                lappend compared [dict create cell $cell table $title point $kind related $related constrained $constrained \
                    searched $value written [::fd::constraint::lookup [dict get $entry table] $related $constrained]]
            }
            set compared [compare $compared]
        } trap {FORGEDELAY} {message} {
            lappend failures "$cell $title: $message"
            continue
        }
        lappend rows {*}[dict get $compared rows]
    }
    return [dict create corner $corner_name path $path rows $rows worst [worst $rows] failures $failures listed $listed]
}

# A check passes when it compared some point, every point passed and nothing failed
proc ::fd::constraint_check::passed {result} {
    return [::fd::char::check_passed $result]
}

# One point as a line of text
proc ::fd::constraint_check::line {row} {
    set constrained [dict get $row constrained]
    set slews [expr {$constrained eq "" ? "slew [format %.6g [dict get $row related]] ns"
        : "slews [format %.6g [dict get $row related]] and [format %.6g $constrained] ns"}]
    return [format "%s %s, %s point, at %s: searched %.6g ns, written %.6g ns, error %+.2f ps, %s" \
        [dict get $row cell] [dict get $row table] [dict get $row point] $slews [dict get $row searched] [dict get $row written] \
        [dict get $row error] [expr {[dict get $row pass] ? "pass" : "fail"}]]
}

# Column titles of the report's table
proc ::fd::constraint_check::columns {} {
    return "| Cell | Table | Point | Related slew (ns) | Constrained slew (ns) | Searched (ns) | Written (ns) | Error (ps) | Result |"
}

# Report of a check: every point in a Markdown table, the failures, the worst and the verdict
proc ::fd::constraint_check::report {result} {
    set date [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1]
    set lines [list [format "Generated by forgedelay constraints for corner %s from %s at %s UTC, bound %g ps. Do not edit." \
        [dict get $result corner] [::fd::relative [dict get $result path]] $date $::fd::constraint::bound_ps]]
    lappend lines "" [columns] "|---|---|---|---:|---:|---:|---:|---:|---|"
    foreach row [dict get $result rows] {
        set constrained [dict get $row constrained]
        lappend lines [format "| %s | %s | %s | %.6g | %s | %.6g | %.6g | %+.2f | %s |" \
            [dict get $row cell] [dict get $row table] [dict get $row point] [dict get $row related] \
            [expr {$constrained eq "" ? "-" : [format %.6g $constrained]}] \
            [dict get $row searched] [dict get $row written] [dict get $row error] \
            [expr {[dict get $row pass] ? "pass" : "fail"}]]
    }
    lappend lines ""
    foreach failure [dict get $result failures] {
        lappend lines "failed: $failure"
    }
    if {[dict exists $result listed]} {
        foreach item [dict get $result listed] {
            lappend lines "not written, listed on signoff/pending: $item"
        }
    }
    set worst [dict get $result worst]
    if {$worst ne ""} {
        lappend lines "worst: [line $worst]"
    }
    lappend lines "result: [expr {[passed $result] ? "pass" : "fail"}]"
    return [join $lines \n]\n
}

# Read a report back, failing on a missing or garbled one
#
# The worst line and the verdict must agree with the rows and failures, so
# that a report edited by hand or cut short is refused.
proc ::fd::constraint_check::read_report {path} {
    if {![file isfile $path]} {
        ::fd::fail "$path is missing; run 'forgedelay constraints' first"
    }
    set lines [split [string trimright [::fd::slurp $path] \n] \n]
    set pattern {^Generated by forgedelay constraints for corner (\S+) from (.+) at (\d{4}-\d\d-\d\d \d\d:\d\d) UTC, bound (\S+) ps\. Do not edit\.$}
    if {![regexp $pattern [lindex $lines 0] -> corner liberty date bound] || ![::fd::is_number $bound]} {
        ::fd::fail "$path does not begin with the constraint check's header"
    }
    if {[lindex $lines 1] ne "" || [lindex $lines 2] ne [columns] || ![string match "|---|*" [lindex $lines 3]]} {
        ::fd::fail "$path: the table of points does not follow the header"
    }

    # Read the points
    set rows {}
    set number 4
    while {$number < [llength $lines] && [string match "|*" [lindex $lines $number]]} {
        set text [lindex $lines $number]
        incr number
        set cells [lmap cell [lrange [split $text |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 9 || ![string match "*|" $text]} {
            ::fd::fail "$path line $number: a row of the table has [llength $cells] columns, expected 9"
        }
        lassign $cells cell table point related constrained searched written error verdict
        if {$point ni {"corner cell" floor}} {
            ::fd::fail "$path line $number: point '$point' is not a corner cell or the floor"
        }
        if {$constrained eq "-"} {
            set constrained ""
        }
        foreach {name value} [list "related slew" $related searched $searched written $written error $error] {
            if {![::fd::is_number $value]} {
                ::fd::fail "$path line $number: $name '$value' is not a number"
            }
        }
        if {$constrained ne "" && ![::fd::is_number $constrained]} {
            ::fd::fail "$path line $number: constrained slew '$constrained' is not a number"
        }
        if {$verdict ni {pass fail}} {
            ::fd::fail "$path line $number: result '$verdict' is not pass or fail"
        }
        lappend rows [dict create cell $cell table $table point $point related $related constrained $constrained \
            searched $searched written $written error $error pass [expr {$verdict eq "pass"}]]
    }

    # Require one floor point in each table that has points
    set floors {}
    foreach row $rows {
        dict incr floors [list [dict get $row cell] [dict get $row table]] [expr {[dict get $row point] eq "floor"}]
    }
    dict for {key count} $floors {
        if {$count != 1} {
            ::fd::fail "$path: [join $key] has [expr {$count == 0 ? "no" : $count}] floor points, expected one"
        }
    }

    # Read the failures, the worst and the verdict
    set rest [lrange $lines $number end]
    if {[lindex $rest 0] ne ""} {
        ::fd::fail "$path line [expr {$number + 1}]: '[lindex $rest 0]' follows the table"
    }
    set failures {}
    set listed {}
    set worst_text ""
    set verdict ""
    foreach text [lrange $rest 1 end] {
        if {$verdict ne ""} {
            ::fd::fail "$path: text follows the result line"
        }
        if {[regexp {^failed: (.+)$} $text -> failure]} {
            lappend failures $failure
        } elseif {[regexp {^not written, listed on signoff/pending: (\S+)$} $text -> item]} {
            lappend listed $item
        } elseif {[regexp {^worst: (.+)$} $text -> found]} {
            if {$worst_text ne ""} {
                ::fd::fail "$path has two worst lines"
            }
            set worst_text $found
        } elseif {[regexp {^result: (pass|fail)$} $text -> found]} {
            set verdict $found
        } else {
            ::fd::fail "$path: cannot read the line '$text'"
        }
    }
    if {$verdict eq ""} {
        ::fd::fail "$path has no result line"
    }
    # Accept any row whose printed error ties with the largest, because two
    # errors of opposite sign can round to the same two decimals
    set result [dict create corner $corner path $liberty date $date bound $bound rows $rows \
        worst [worst $rows] failures $failures listed $listed]
    if {$worst_text eq "" && [llength $rows] > 0} {
        ::fd::fail "$path has points but no worst line"
    }
    if {$worst_text ne ""} {
        set largest [expr {abs([dict get $result worst error])}]
        set matched ""
        foreach row $rows {
            if {abs([dict get $row error]) == $largest && [line $row] eq $worst_text} {
                set matched $row
            }
        }
        if {$matched eq ""} {
            ::fd::fail "$path: the worst line does not match the table's worst point"
        }
        dict set result worst $matched
    }
    if {$verdict ne [expr {[passed $result] ? "pass" : "fail"}]} {
        ::fd::fail "$path: the result '$verdict' does not follow from the table and the failures"
    }
    dict set result result $verdict
    return $result
}
