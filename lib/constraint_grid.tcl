# Constraint grid refinement

package require forgedelay::util
package require forgedelay::table
package require forgedelay::constraint
package provide forgedelay::constraint_grid 1.0

namespace eval ::fd::grid {
    # Rounds of a table at most
    variable rounds 8

    # Transients that one table may take over all its rounds. The setup of D
    # falling at ss_n40C_1v60 takes the most, 2621 on its 11x15 grid.
    variable ceiling 8000

    # Transients estimated for a deck before a round is split between decks.
    # A round is split by related-slew line, but a model load costs about as
    # much as 60 transients (10 CPU-s against 0.17), so one deck a line would
    # spend more CPU on loading than on searching. The estimate counts a search
    # as 10 transients and a probe as 3.
    variable deck_transients 400
    variable search_cost 10
    variable probe_cost 3

    # Share of an interval that a line placed at a bend keeps clear of either end
    variable bend_margin 0.05
}

proc ::fd::grid::key {pair} {
    return [::fd::constraint::point_key {*}$pair]
}

proc ::fd::grid::middle {low high} {
    return [format %.10g [expr {($low + $high) / 2.0}]]
}

# Fields that the refinement keeps on a table planned by ::fd::constraint::plan
proc ::fd::grid::start {entry} {
    foreach {name value} {store {} edge_store {} passed {} bends {} history {} transients 0 done 0 outcomes {} worst {} seed_table {} cpu 0.0 cpu_unknown 0} {
        dict set entry $name $value
    }
    dict set entry bends [dict create related {} constrained {}]
    return $entry
}

# A probe: where it lies, the grid points it interpolates between, and a key
# that names it by its neighbours, so that a passed probe stays passed while
# the grid keeps them
proc ::fd::grid::probe {kind pair neighbours} {
    set name $kind
    foreach neighbour $neighbours {
        append name " " [key $neighbour]
    }
    return [dict create kind $kind pair $pair neighbours $neighbours key $name]
}

# Every probe that the current grid needs
#
# Each interval of every grid line is probed at its midpoint. A cell that
# touches a line placed at a bend is probed at its centre too, because the
# bend can run diagonally through the cell while both of its edges agree
# with the table.
proc ::fd::grid::probes {entry} {
    set related_slews [dict get $entry related_slews]
    set constrained_slews [dict get $entry constrained_slews]
    set probes {}

    # Along the constrained slew, on every row
    foreach related $related_slews {
        foreach interval [::fd::table::intervals $constrained_slews] {
            lassign $interval low high
            lappend probes [probe constrained [list $related [middle $low $high]] \
                [list [list $related $low] [list $related $high]]]
        }
    }

    # Along the related slew, on every column
    set columns [expr {[llength $constrained_slews] == 0 ? [list ""] : $constrained_slews}]
    foreach constrained $columns {
        foreach interval [::fd::table::intervals $related_slews] {
            lassign $interval low high
            lappend probes [probe related [list [middle $low $high] $constrained] \
                [list [list $low $constrained] [list $high $constrained]]]
        }
    }

    # Centres of the cells beside a bend line
    if {[llength $constrained_slews] > 0} {
        set bent_related [dict get $entry bends related]
        set bent_constrained [dict get $entry bends constrained]
        foreach row [::fd::table::intervals $related_slews] {
            lassign $row related_low related_high
            foreach column [::fd::table::intervals $constrained_slews] {
                lassign $column constrained_low constrained_high
                set touches 0
                foreach value $row {
                    if {[on_line $bent_related $value]} {
                        set touches 1
                    }
                }
                foreach value $column {
                    if {[on_line $bent_constrained $value]} {
                        set touches 1
                    }
                }
                if {$touches} {
                    lappend probes [probe centre [list [middle {*}$row] [middle {*}$column]] [list \
                        [list $related_low $constrained_low] [list $related_low $constrained_high] \
                        [list $related_high $constrained_low] [list $related_high $constrained_high]]]
                }
            }
        }
    }
    return $probes
}

proc ::fd::grid::on_line {lines value} {
    foreach line $lines {
        if {[format %.10g $line] eq [format %.10g $value]} {
            return 1
        }
    }
    return 0
}

# Probes of the current grid that have neither passed nor a known value
proc ::fd::grid::open_probes {entry} {
    set open {}
    foreach probe [probes $entry] {
        if {[dict exists $entry passed [dict get $probe key]]} {
            continue
        }
        lappend open $probe
    }
    return $open
}

# Grid points of the current grid that the store lacks
proc ::fd::grid::needed {entry} {
    set needed {}
    foreach pair [::fd::constraint::pairs [dict get $entry related_slews] [dict get $entry constrained_slews]] {
        if {![dict exists $entry store [key $pair]]} {
            lappend needed $pair
        }
    }
    return $needed
}

# Known points of one grid line, as {position value} sorted by position
#
# A row is a related slew and runs along the constrained slew, a column the
# other way. Missed probes on the line count, because their values were
# searched to the same resolution as the grid's.
proc ::fd::grid::line_points {entry axis at} {
    set points {}
    dict for {name value} [dict get $entry store] {
        lassign $name related constrained
        if {$axis eq "row" && $constrained ne "" && [format %.10g $related] eq [format %.10g $at]} {
            lappend points [list $constrained $value]
        } elseif {$axis eq "column" && ($at eq "" ? $constrained eq "" : $constrained ne "" && [format %.10g $constrained] eq [format %.10g $at])} {
            lappend points [list $related $value]
        }
    }
    return [lsort -real -index 0 $points]
}

# Value estimated at a pair from the store, for a seed
#
# The estimate is linear along the pair's row through its known points, or
# along its column, or bilinear in the last table where the pair lies on
# neither.
proc ::fd::grid::estimate {entry pair} {
    lassign $pair related constrained
    if {$constrained ne ""} {
        set row [line_points $entry row $related]
        if {[llength $row] >= 2} {
            return [::fd::table::interpolate_1d [lmap point $row {lindex $point 0}] [lmap point $row {lindex $point 1}] $constrained]
        }
    }
    set column [line_points $entry column $constrained]
    if {[llength $column] >= 2} {
        return [::fd::table::interpolate_1d [lmap point $column {lindex $point 0}] [lmap point $column {lindex $point 1}] $related]
    }
    if {[dict exists $entry seed_table] && [dict get $entry seed_table] ne ""} {
        return [::fd::constraint::lookup [dict get $entry seed_table] $related $constrained]
    }
    return ""
}

# Estimated transients of one grid line's part of a round
proc ::fd::grid::line_cost {searches probes} {
    variable search_cost
    variable probe_cost
    return [expr {$searches * $search_cost + $probes * $probe_cost}]
}

# Related slew whose deck holds a point: its own for a grid point or a
# probe along a row, the lower neighbour's for a probe between rows
proc ::fd::grid::home {probe} {
    return [format %.10g [lindex [dict get $probe neighbours] 0 0]]
}

# Split the lines of a round into decks of at least the estimated transients
#
# costs is a dict of related slew to estimated transients. The count of
# decks is the total over deck_transients, at least one and at most one a
# line, and each deck takes a run of neighbouring lines. A deck is closed
# once it holds its share of the total, or when each deck still to fill
# needs one of the lines left. Returns a dict of related slew to deck number.
proc ::fd::grid::groups {costs} {
    variable deck_transients
    set lines [lsort -real [dict keys $costs]]
    set total 0
    foreach line $lines {
        set total [expr {$total + [dict get $costs $line]}]
    }
    set count [expr {max(1, min([llength $lines], int($total / $deck_transients)))}]
    set groups {}
    set sum 0
    set group 0
    set left [llength $lines]
    foreach line $lines {
        dict set groups $line $group
        set sum [expr {$sum + [dict get $costs $line]}]
        incr left -1
        if {$group < $count - 1 && ($sum >= $total * ($group + 1) / double($count) || $left == $count - 1 - $group)} {
            incr group
        }
    }
    return $groups
}

# Search points of one round, each with the deck it goes into
#
# Grid points come first in each deck, in rows along the constrained slew
# with every other row reversed, so that a point seeded from the one before
# starts near it. A probe follows them. When each of its neighbours is
# stored or searched earlier in the same deck it tests only the two ends of
# the bound about their mean, which is the table's own interpolation there,
# and goes on to a search only when it misses. Otherwise it is searched from
# the estimate, and its outcome is found after the round.
proc ::fd::grid::plan_round {entry round} {
    variable ::fd::constraint::first_width_ns
    variable ::fd::constraint::seeded_width_ns
    set edges [dict get $entry edges]
    set probe_width [bound]
    set needed [needed $entry]
    set open [open_probes $entry]

    # Probes whose value is known need no run
    set to_run {}
    foreach probe $open {
        if {![dict exists $entry store [key [dict get $probe pair]]]} {
            lappend to_run $probe
        }
    }

    # Cost each line, then group the lines into decks
    set costs {}
    foreach pair $needed {
        dict incr costs [format %.10g [lindex $pair 0]] [line_cost 1 0]
    }
    foreach probe $to_run {
        dict incr costs [home $probe] [line_cost 0 1]
    }
    if {[dict size $costs] == 0} {
        return {}
    }
    set groups [groups $costs]

    # Order each deck's grid points in snaking rows
    set decks {}
    foreach group [lsort -integer -unique [dict values $groups]] {
        dict set decks $group {}
    }
    set row 0
    foreach related [lsort -real -unique [lmap pair $needed {lindex $pair 0}]] {
        set row_pairs {}
        foreach pair $needed {
            if {[lindex $pair 0] == $related} {
                lappend row_pairs $pair
            }
        }
        if {[lindex $row_pairs 0 1] ne ""} {
            set row_pairs [lsort -real -index 1 $row_pairs]
            if {$row % 2} {
                set row_pairs [lreverse $row_pairs]
            }
        }
        dict lappend decks [dict get $groups [format %.10g $related]] {*}$row_pairs
        incr row
    }

    # Seed the grid points deck by deck
    set points {}
    set where {}
    dict for {group ordered} $decks {
        set deck_points {}
        set indices {}
        set position 0
        foreach pair $ordered {
            lassign $pair related constrained
            set found {}
            set edge_index 0
            foreach edge $edges {
                set width $seeded_width_ns
                set seed ""
                if {$round > 1} {
                    set seed [estimate $entry $pair]
                }
                if {$seed eq "" && $position == 0} {
                    set seed 0.0
                    set width $first_width_ns
                } elseif {$seed eq ""} {
                    set seed [::fd::constraint::first_round_seed $ordered $position $indices $edge_index]
                    if {$seed eq ""} {
                        set seed last
                    }
                }
                incr edge_index
                lappend found [llength $deck_points]
                lappend deck_points [dict create mode search edge $edge related_slew $related constrained_slew $constrained \
                    seed $seed width $width deck $group role grid]
            }
            dict set indices [key $pair] $found
            incr position
        }
        dict set points $group $deck_points
        dict set where $group $indices
    }

    # Add each probe to the deck of its home line
    foreach probe $to_run {
        set group [dict get $groups [home $probe]]
        set deck_points [dict get $points $group]
        set indices [dict get $where $group]
        set terms {}
        set ready 1
        foreach neighbour [dict get $probe neighbours] {
            set name [key $neighbour]
            if {[dict exists $entry store $name]} {
                lappend terms [format %.10g [dict get $entry store $name]]
            } elseif {[dict exists $indices $name]} {
                set found [dict get $indices $name]
                lappend terms [list [expr {[llength $found] > 1 ? "larger" : "point"}] {*}$found]
            } else {
                set ready 0
            }
        }
        lassign [dict get $probe pair] related constrained
        foreach edge $edges {
            if {$ready} {
                set point [dict create mode probe edge $edge related_slew $related constrained_slew $constrained \
                    seed $terms width $probe_width]
            } else {
                set seed [estimate $entry [dict get $probe pair]]
                if {$seed eq ""} {
                    set seed last
                }
                set point [dict create mode search edge $edge related_slew $related constrained_slew $constrained \
                    seed $seed width $seeded_width_ns]
            }
            dict set point deck $group
            dict set point role probe
            dict set point probe [dict get $probe key]
            lappend deck_points $point
        }
        dict set points $group $deck_points
    }
    return $points
}

# Search decks of one round of a table, one for each group of lines
proc ::fd::grid::round_decks {cells entry corner header round rail_share} {
    set decks {}
    dict for {group points} [plan_round $entry $round] {
        lappend decks [points_deck $cells $entry $corner $header $round $points $rail_share]
    }
    return $decks
}

# Search deck of one group's points, named by its round and group
proc ::fd::grid::points_deck {cells entry corner header round points rail_share} {
    foreach point $points {
        if {![dict exists $point deck] || ![dict exists $point role]} {
            ::fd::fail "[::fd::constraint::title $entry]: a point of round $round names no deck or role, so it was planned by an older refinement; characterise the corner again"
        }
    }
    set groups [lsort -unique [lmap point $points {dict get $point deck}]]
    if {[llength $groups] != 1} {
        ::fd::fail "[::fd::constraint::title $entry]: the points of a round deck name decks $groups, expected one"
    }
    set cell [dict get $entry cell]
    set deck [::fd::constraint::deck $cells $cell [dict get $entry constraint] \
        "[dict get $entry name].round$round.[lindex $groups 0]" $corner $header \
        [dict get $entry netlist] $points [dict get $entry load] $rail_share]
    dict set deck kind search
    dict set deck cell $cell
    return $deck
}

# Keep the values of a round's decks
#
# A grid point stores the widest of its edges' searches, and each edge on
# its own for the pulse width's crossing. A probe that passed within its
# bound is marked passed. A missed probe and a searched probe store their
# value, the widest edge's, as a known point.
proc ::fd::grid::keep {entry decks results rail_share} {
    set edge_values {}
    set probe_outcomes {}
    set transients 0
    foreach deck $decks {
        set name [dict get $deck name]
        if {![dict exists $results $name]} {
            ::fd::fail "[::fd::constraint::title $entry]: no results of deck $name"
        }
        set deck_results [dict get $results $name]
        set values [::fd::constraint::values $deck $deck_results $rail_share]
        set index 0
        foreach point [dict get $deck points] value $values {
            if {![dict exists $deck_results $index transients] || ![string is integer -strict [dict get $deck_results $index transients]]} {
                ::fd::fail "$name point $index: no count of transients"
            }
            incr transients [dict get $deck_results $index transients]
            incr index
            set pair [list [dict get $point related_slew] [dict get $point constrained_slew]]
            set edge [dict get $point edge]
            if {[dict get $point role] eq "grid"} {
                dict set edge_values [key $pair] $edge $value
                continue
            }
            if {[dict get $point mode] eq "search"} {
                set value [list searched $value]
            }
            dict lappend probe_outcomes [dict get $point probe] [list $pair $edge {*}$value]
        }
    }
    dict for {name found} $edge_values {
        dict set entry store $name [tcl::mathfunc::max {*}[dict values $found]]
        dict set entry edge_store $name $found
    }
    dict for {probe found} $probe_outcomes {
        dict set entry outcomes $probe [combine $found]
        set outcome [dict get $entry outcomes $probe]
        if {[lindex $outcome 1] ne ""} {
            dict set entry store [key [lindex $outcome 0]] [lindex $outcome 1]
            dict set entry edge_store [key [lindex $outcome 0]] [lindex $outcome 2]
        }
    }
    dict set entry transients [expr {[dict get $entry transients] + $transients}]
    dict set entry round_transients $transients
    return $entry
}

# One probe's outcome from its edges: {pair value edges}, value "" when it passed
#
# A probe of a pulse width runs both edges against the bound about the
# table's value, which is the wider edge. It passed when no edge lies
# above and one lies within. Otherwise its value is the widest searched
# edge, and an edge within lies inside the bound of a value that the wider
# edge beats.
proc ::fd::grid::combine {found} {
    set pair [lindex $found 0 0]
    set values {}
    set within 0
    set above 0
    foreach item $found {
        lassign $item item_pair edge outcome value
        if {$outcome eq "within"} {
            set within 1
            continue
        }
        if {$outcome ni {above below searched} || ![::fd::is_number $value]} {
            ::fd::fail "probe at slews $pair: edge $edge gives '$outcome $value', not within, above, below or searched with a value"
        }
        if {$outcome eq "above"} {
            set above 1
        }
        dict set values $edge $value
    }
    if {$within && !$above} {
        return [list $pair "" {}]
    }
    return [list $pair [tcl::mathfunc::max {*}[dict values $values]] $values]
}

# Bound of the specification in ns
proc ::fd::grid::bound {} {
    return [expr {$::fd::constraint::bound_ps / 1000.0}]
}

# Interpolated value at a probe: the mean of its neighbours
proc ::fd::grid::interpolated {entry probe} {
    set sum 0.0
    foreach neighbour [dict get $probe neighbours] {
        set name [key $neighbour]
        if {![dict exists $entry store $name]} {
            ::fd::fail "[::fd::constraint::title $entry]: no searched value at slews $neighbour"
        }
        set sum [expr {$sum + [dict get $entry store $name]}]
    }
    return [expr {$sum / [llength [dict get $probe neighbours]]}]
}

# Judge the round's probes, then place new lines where they missed
#
# Each missed interval gains one line a round, where the worst probe in it
# places it: at the bend that its line's known points show, or halfway.
proc ::fd::grid::refine {entry} {
    set bound [bound]
    set judged 0
    set misses {}
    foreach probe [open_probes $entry] {
        set name [dict get $probe key]
        set pair_key [key [dict get $probe pair]]
        if {[dict exists $entry outcomes $name] && [lindex [dict get $entry outcomes $name] 1] eq ""} {
            dict set entry passed $name 1
            incr judged
            continue
        }
        if {![dict exists $entry store $pair_key]} {
            ::fd::fail "[::fd::constraint::title $entry]: no probe outcome at slews [dict get $probe pair]"
        }
        incr judged
        set value [dict get $entry store $pair_key]
        set interpolated [interpolated $entry $probe]
        set distance [expr {$value - $interpolated}]
        if {abs($distance) <= $bound} {
            dict set entry passed $name 1
            continue
        }
        lappend misses [dict merge $probe [dict create value $value interpolated $interpolated distance $distance]]
    }
    dict set entry outcomes {}

    # Record the round
    set worst ""
    foreach miss $misses {
        if {$worst eq "" || abs([dict get $miss distance]) > abs([dict get $worst distance])} {
            set worst $miss
        }
    }
    set worst_ps [format %.3f [expr {$worst eq "" ? 0.0 : abs([dict get $worst distance]) * 1000.0}]]
    dict lappend entry history [dict create probes $judged missed [llength $misses] worst_ps $worst_ps]
    dict set entry worst $worst
    if {[llength $misses] == 0} {
        dict set entry done 1
        return $entry
    }

    # Place one line in each missed interval, the worst miss first
    set placed [dict create related {} constrained {}]
    set intervals [dict create related {} constrained {}]
    set sorted [lsort -command [list apply {{first second} {
        set a [expr {abs([dict get $first distance])}]
        set b [expr {abs([dict get $second distance])}]
        expr {$a > $b ? -1 : ($a < $b ? 1 : 0)}
    }}] $misses]
    foreach miss $sorted {
        foreach {axis low high line at} [split_intervals $entry $miss] {
            set interval [list $low $high]
            if {[dict exists $intervals $axis [key $interval]]} {
                continue
            }
            lassign [place $entry $axis $line $at $low $high] position bent
            dict set intervals $axis [key $interval] 1
            dict lappend placed $axis $position
            if {$bent} {
                dict set entry bends $axis [lsort -real -unique [concat [dict get $entry bends $axis] [list $position]]]
            }
        }
    }
    dict set entry seed_table [table $entry]
    foreach axis {related constrained} {
        dict set entry ${axis}_slews [lsort -real -unique [concat [dict get $entry ${axis}_slews] [dict get $placed $axis]]]
    }
    return $entry
}

# Intervals that a missed probe splits: {axis low high line at} for each
#
# A probe along a row splits its constrained interval, one along a column
# its related interval. A centre probe splits the interval that runs along
# the bend line beside it, so that the bend's course between rows or
# columns is followed more closely.
proc ::fd::grid::split_intervals {entry miss} {
    set neighbours [dict get $miss neighbours]
    switch -- [dict get $miss kind] {
        constrained {
            lassign $neighbours low high
            return [list constrained [lindex $low 1] [lindex $high 1] row [lindex $low 0]]
        }
        related {
            lassign $neighbours low high
            return [list related [lindex $low 0] [lindex $high 0] column [lindex $low 1]]
        }
        centre {
            lassign $neighbours corner_low - - corner_high
            lassign $corner_low related_low constrained_low
            lassign $corner_high related_high constrained_high
            set splits {}
            foreach column [list $constrained_low $constrained_high] {
                if {[on_line [dict get $entry bends constrained] $column]} {
                    lappend splits related $related_low $related_high column $column
                    break
                }
            }
            foreach row [list $related_low $related_high] {
                if {[on_line [dict get $entry bends related] $row]} {
                    lappend splits constrained $constrained_low $constrained_high row $row
                    break
                }
            }
            if {[llength $splits] == 0} {
                ::fd::fail "[::fd::constraint::title $entry]: the centre probe at [dict get $miss pair] touches no bend line"
            }
            return $splits
        }
        default {
            ::fd::fail "[::fd::constraint::title $entry]: probe kind '[dict get $miss kind]' is not constrained, related or centre"
        }
    }
}

# Position of a new line in a missed interval, and whether it lies at a bend
#
# A pulse width is the wider of two searches, so where they cross inside
# the interval the table has a kink, and the line goes there. Otherwise the
# line goes to the bend of two straight pieces that the line's known points
# show (the floor of a valley, or a ridge), when those pieces also give the
# probe's value within the bound. Everywhere else it goes halfway.
proc ::fd::grid::place {entry axis line at low high} {
    set fallback [list [middle $low $high] 0]
    set points [line_points $entry $line $at]
    set bend ""
    if {$axis eq "related" && [llength [dict get $entry constrained_slews]] == 0} {
        set bend [crossing $entry $low $high]
    }
    if {$bend eq ""} {
        set bend [bend $points $low $high]
    }
    if {$bend eq ""} {
        return $fallback
    }
    return [list $bend 1]
}

# Slew inside an interval where the rising and falling searches cross, or ""
proc ::fd::grid::crossing {entry low high} {
    set slews [list $low]
    set middle [middle $low $high]
    set names [list [key [list $low ""]]]
    if {[dict exists $entry edge_store [key [list $middle ""]]] && [dict size [dict get $entry edge_store [key [list $middle ""]]]] == 2} {
        lappend slews $middle
        lappend names [key [list $middle ""]]
    }
    lappend slews $high
    lappend names [key [list $high ""]]
    set differences {}
    foreach name $names {
        if {![dict exists $entry edge_store $name rise] || ![dict exists $entry edge_store $name fall]} {
            return ""
        }
        lappend differences [expr {[dict get $entry edge_store $name rise] - [dict get $entry edge_store $name fall]}]
    }
    for {set position 0} {$position < [llength $slews] - 1} {incr position} {
        set first [lindex $differences $position]
        set second [lindex $differences $position+1]
        if {$first * $second < 0} {
            set x0 [lindex $slews $position]
            set x1 [lindex $slews $position+1]
            return [clear $low $high [expr {$x0 + ($x1 - $x0) * $first / ($first - $second)}]]
        }
    }
    return ""
}

# Position kept clear of an interval's ends by the bend margin, to six digits
proc ::fd::grid::clear {low high position} {
    variable bend_margin
    set margin [expr {$bend_margin * ($high - $low)}]
    set position [expr {min(max($position, $low + $margin), $high - $margin)}]
    set text [format %.6g $position]
    if {$text <= $low || $text >= $high} {
        return [middle $low $high]
    }
    return $text
}

# Bend of two straight pieces inside an interval, from a line's known points, or ""
#
# The left piece runs through the interval's low end and the known point
# before it, the right piece through the high end and the point after it.
# They must meet inside the interval, and the larger of them for a valley
# (the smaller for a ridge) must give the probe's known value at the
# middle within the bound. A curve that bends smoothly across the interval
# fails that test and is split halfway.
proc ::fd::grid::bend {points low high} {
    set positions [lmap point $points {lindex $point 0}]
    set values [lmap point $points {lindex $point 1}]
    set middle [middle $low $high]
    set at_low [lsearch -exact -real $positions $low]
    set at_high [lsearch -exact -real $positions $high]
    set at_middle [lsearch -exact -real $positions $middle]
    if {$at_low < 1 || $at_high < 0 || $at_high >= [llength $positions] - 1 || $at_middle < 0} {
        return ""
    }
    set low_value [lindex $values $at_low]
    set high_value [lindex $values $at_high]
    set middle_value [lindex $values $at_middle]
    set left [expr {($low_value - [lindex $values $at_low-1]) / ($low - [lindex $positions $at_low-1])}]
    set right [expr {([lindex $values $at_high+1] - $high_value) / ([lindex $positions $at_high+1] - $high)}]
    if {$left == $right} {
        return ""
    }
    set position [expr {($high_value - $low_value + $left * $low - $right * $high) / ($left - $right)}]
    if {$position <= $low || $position >= $high} {
        return ""
    }
    set from_left [expr {$low_value + $left * ($middle - $low)}]
    set from_right [expr {$high_value + $right * ($middle - $high)}]
    set predicted [expr {$left < $right ? max($from_left, $from_right) : min($from_left, $from_right)}]
    if {abs($predicted - $middle_value) > [bound]} {
        return ""
    }
    return [clear $low $high $position]
}

# True when neither the share of missed probes nor the worst probe's
# distance has fallen for two rounds
#
# A count of missed probes can rise while the table converges, because the
# probes grow roughly with the square of the lines (at ss_n40C_1v60 the
# setup of D falling missed 9 of 12, 12 of 40 and 15 of 64).
proc ::fd::grid::stalled {entry} {
    set history [dict get $entry history]
    if {[llength $history] < 3} {
        return 0
    }
    set previous ""
    set flat 0
    foreach round [lrange $history end-2 end] {
        set share [expr {[dict get $round probes] == 0 ? 0.0 : double([dict get $round missed]) / [dict get $round probes]}]
        set worst [dict get $round worst_ps]
        if {$previous ne ""} {
            lassign $previous last_share last_worst
            if {$share >= $last_share && $worst >= $last_worst} {
                incr flat
            }
        }
        set previous [list $share $worst]
    }
    return [expr {$flat == 2}]
}

# Table of the current grid from the store, in ns
proc ::fd::grid::table {entry} {
    set related_slews [dict get $entry related_slews]
    set constrained_slews [dict get $entry constrained_slews]
    set rows {}
    foreach related $related_slews {
        set row {}
        foreach pair [::fd::constraint::pairs [list $related] $constrained_slews] {
            set name [key $pair]
            if {![dict exists $entry store $name]} {
                ::fd::fail "[::fd::constraint::title $entry]: no searched value at slews $pair"
            }
            lappend row [dict get $entry store $name]
        }
        if {[llength $constrained_slews] == 0} {
            lappend rows {*}$row
        } else {
            lappend rows $row
        }
    }
    return [dict create index_1 $related_slews index_2 $constrained_slews values $rows]
}

# Worst missed probe of the last round as words, for a left-out message
proc ::fd::grid::worst_words {entry} {
    set worst [dict get $entry worst]
    if {$worst eq ""} {
        return "no probe missed"
    }
    lassign [dict get $worst pair] related constrained
    set slews [expr {$constrained eq "" ? "slew $related ns" : "slews $related and $constrained ns"}]
    return [format "worst probe at %s: searched %.2f ps, table %.2f ps, %+.2f ps" $slews \
        [expr {[dict get $worst value] * 1e3}] [expr {[dict get $worst interpolated] * 1e3}] [expr {[dict get $worst distance] * 1e3}]]
}

# Outcome of a table after a round: done, more, or the reason it is left out
#
# A table is left out when it has taken more transients than the ceiling,
# when it has run every round, or when it has stalled.
proc ::fd::grid::verdict {entry round} {
    variable rounds
    variable ceiling
    if {[dict get $entry done]} {
        return done
    }
    set transients [dict get $entry transients]
    if {$transients > $ceiling} {
        set reason "its $transients transients passed the ceiling of $ceiling"
    } elseif {$round >= $rounds} {
        set reason "it has run all $rounds rounds"
    } elseif {[stalled $entry]} {
        set reason "neither its share of missed probes nor its worst probe's distance has fallen for two rounds"
    } else {
        return more
    }
    return [format "%s: left out after round %d, because %s (%d transients). %s. Missed probes by round: %s" \
        [::fd::constraint::title $entry] $round $reason $transients [string totitle [worst_words $entry] 0 0] [history_words $entry]]
}

# Missed probes of each round as words, with the worst distance
proc ::fd::grid::history_words {entry} {
    set words {}
    foreach round [dict get $entry history] {
        lappend words [format "%d of %d (%.1f ps)" [dict get $round missed] [dict get $round probes] [dict get $round worst_ps]]
    }
    return [join $words ", "]
}

# Final table and refinement figures of a table that is done
proc ::fd::grid::finish {entry round} {
    set last [lindex [dict get $entry history] end]
    dict set entry final [table $entry]
    dict set entry refinement [dict create rounds $round probes [dict get $last probes] \
        related_slews [llength [dict get $entry related_slews]] constrained_slews [llength [dict get $entry constrained_slews]] \
        transients [dict get $entry transients] cpu [format %.1f [dict get $entry cpu]] cpu_unknown [dict get $entry cpu_unknown] \
        bends [llength [concat [dict get $entry bends related] [dict get $entry bends constrained]]]]
    return $entry
}

# A finished table as words for the progress line
proc ::fd::grid::done_words {entry} {
    set refinement [dict get $entry refinement]
    set shape [dict get $refinement related_slews]
    if {[dict get $refinement constrained_slews] > 0} {
        append shape x[dict get $refinement constrained_slews]
    }
    return [format "%s done on %s slews after round %d with %d transients; its last %d probes lie within the %g ps bound" \
        [::fd::constraint::title $entry] $shape [dict get $refinement rounds] [dict get $refinement transients] \
        [dict get $refinement probes] $::fd::constraint::bound_ps]
}
