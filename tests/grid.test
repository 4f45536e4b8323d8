# Constraint grid refinement tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::constraint_grid
package require forgedelay::cells

set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
set cells [fd::cells::load]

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

# Entries as plan gives them, on made-up grids
#
# The grids are those of the kit's latch with {0.1 0.3 0.5} on each axis,
# and a pulse width on {0.1 0.3 0.5} alone.
proc grids {} {
    set grids {}
    foreach type {setup_falling hold_falling} {
        foreach table {rise_constraint fall_constraint} {
            dict set grids [list D SLEEP_B $table {} $type] {index_1 {0.1 0.3 0.5} index_2 {0.1 0.3 0.5}}
        }
    }
    dict set grids {SLEEP_B SLEEP_B rise_constraint {} min_pulse_width} {index_1 {0.1 0.3 0.5} index_2 {}}
    return $grids
}

proc planned {name {related {}} {constrained {}}} {
    foreach entry [fd::constraint::plan $::cells $::latch [grids] latch_netlist 0.0005] {
        if {[dict get $entry name] eq $name} {
            set entry [fd::grid::start $entry]
            if {$related ne ""} {
                dict set entry related_slews $related
            }
            if {$constrained ne ""} {
                dict set entry constrained_slews $constrained
            }
            return $entry
        }
    }
    error "no planned entry $name"
}

# Stand-in for ngspice
#
# Each point's value comes from a function of (related, constrained, edge)
# in ns. A probe compares it with the mean of its seed terms: within the
# bracket it stops after two transients, outside it searches on to the
# value in two more and the search's eight.
proc term_value {term results} {
    if {[string is double -strict $term]} {
        return $term
    }
    lassign $term kind first second
    set value [expr {[dict get $results $first passing] * 1e9}]
    if {$kind eq "larger"} {
        set value [expr {max($value, [dict get $results $second passing] * 1e9)}]
    }
    return $value
}

proc simulate {points function} {
    set results {}
    set index 0
    foreach point $points {
        set edge [dict get $point edge]
        set value [{*}$function [dict get $point related_slew] [dict get $point constrained_slew] $edge]
        set outside 0
        set transients 8
        if {[dict get $point mode] eq "probe"} {
            set seed [dict get $point seed]
            set mean [expr {[tcl::mathop::+ {*}[lmap term $seed {term_value $term $results}]] / double([llength $seed])}]
            set width [dict get $point width]
            if {$value > $mean + $width} {
                set outside 1
                set transients 10
            } elseif {$value < $mean - $width} {
                set outside -1
                set transients 10
            } else {
                set transients 2
            }
        }
        dict set results $index [dict create start_level [expr {$edge eq "rise" ? 0.0 : 1.8}] seed 0 range 1e-7 \
            converged 1 exhausted 0 widenings 0 transients $transients passing [expr {$value * 1e-9}] \
            failing [expr {$value * 1e-9 - 3e-13}] value 0 margin 0 outside $outside]
        incr index
    }
    return $results
}

# One round: plan it, run the stand-in, keep and refine
proc round {entry round function} {
    set decks {}
    set results {}
    dict for {group points} [fd::grid::plan_round $entry $round] {
        set name deck.$round.$group
        lappend decks [dict create name $name points $points voltage 1.8]
        dict set results $name [simulate $points $function]
    }
    return [fd::grid::refine [fd::grid::keep $entry $decks $results 0.1]]
}

# Rounds until the verdict is not more; returns the entry and the verdict
proc drive {entry function} {
    for {set number 1} {1} {incr number} {
        set entry [round $entry $number $function]
        set verdict [fd::grid::verdict $entry $number]
        if {$verdict ne "more"} {
            return [list $entry $verdict $number]
        }
    }
}

# Surfaces in ns
proc plane {related constrained edge} {
    return [expr {0.1 + 0.2 * $related - 0.3 * $constrained}]
}

# A V-shaped valley along the constrained slew whose floor moves from 0.6
# to 0.7 ns across the related slews, 1.5 ps of setup a ps of slew off it
proc valley {related constrained edge} {
    return [expr {0.1 + 1.5 * abs($constrained - (0.6 + 0.02 * $related))}]
}

# Probes

# Probe each interval of both axes of a 3x3 grid at its midpoint
test grid-1 "a 3x3 grid has six probes along its rows and six along its columns, each named by its neighbours" -body {
    set probes [fd::grid::probes [planned setup_falling_rise_constraint]]
    list [llength $probes] [lmap probe [lrange $probes 0 1] {dict get $probe pair}] \
        [dict get [lindex $probes 6] pair] [dict get [lindex $probes 6] key]
} -result {12 {{0.1 0.2} {0.1 0.4}} {0.2 0.1} {related 0.1 0.1 0.3 0.1}}

# Probe the centre of each cell beside a bend line, and only those
test grid-2 "a bend at constrained 0.3 adds the centres of all four cells, a bend at 0.5 the two beside it" -body {
    set entry [planned setup_falling_rise_constraint]
    set counts {}
    foreach bend {0.3 0.5} {
        dict set entry bends constrained [list $bend]
        set centres [lmap probe [fd::grid::probes $entry] {
            expr {[dict get $probe kind] eq "centre" ? [dict get $probe pair] : [continue]}
        }]
        lappend counts $centres
    }
    set counts
} -result {{{0.2 0.2} {0.2 0.4} {0.4 0.2} {0.4 0.4}} {{0.2 0.4} {0.4 0.4}}}

# A pulse width has probes along its one axis alone
test grid-3 "a pulse width on three slews has two probes and no centre" -body {
    set entry [planned min_pulse_width]
    dict set entry bends related {0.3}
    lmap probe [fd::grid::probes $entry] {list [dict get $probe kind] [dict get $probe pair]}
} -result {{related {0.2 {}}} {related {0.4 {}}}}

# Decks

# Search the first round's grid in snaking rows seeded from the points
# before it, then probe every interval from its neighbours in the deck
test grid-4 "a first round is one deck: its grid in snaking rows, then probes seeded from the grid points before them" -body {
    set plan [fd::grid::plan_round [planned setup_falling_rise_constraint] 1]
    list [dict keys $plan] [lmap point [dict get $plan 0] {
        dict with point {list $mode $related_slew $constrained_slew $seed}
    }]
} -result {0 {{search 0.1 0.1 0.0} {search 0.1 0.3 {weighted 1 {point 0}}} {search 0.1 0.5 {weighted 2 {point 1} -1 {point 0}}} {search 0.3 0.5 {weighted 1 {point 2}}} {search 0.3 0.3 {weighted 1 {point 3} 1 {point 1} -1 {point 2}}} {search 0.3 0.1 {weighted 1 {point 4} 1 {point 0} -1 {point 1}}} {search 0.5 0.1 {weighted 2 {point 5} -1 {point 0}}} {search 0.5 0.3 {weighted 1 {point 6} 1 {point 4} -1 {point 5}}} {search 0.5 0.5 {weighted 1 {point 7} 1 {point 3} -1 {point 4}}} {probe 0.1 0.2 {{point 0} {point 1}}} {probe 0.1 0.4 {{point 1} {point 2}}} {probe 0.3 0.2 {{point 5} {point 4}}} {probe 0.3 0.4 {{point 4} {point 3}}} {probe 0.5 0.2 {{point 6} {point 7}}} {probe 0.5 0.4 {{point 7} {point 8}}} {probe 0.2 0.1 {{point 0} {point 5}}} {probe 0.4 0.1 {{point 5} {point 6}}} {probe 0.2 0.3 {{point 1} {point 4}}} {probe 0.4 0.3 {{point 4} {point 7}}} {probe 0.2 0.5 {{point 2} {point 3}}} {probe 0.4 0.5 {{point 3} {point 8}}}}}

# Seed a pulse width's edges apart, and probe it with the larger edge of each neighbour
test grid-5 "a first-round pulse width seeds each edge from its own edge's points and probes the larger of each neighbour" -body {
    set plan [fd::grid::plan_round [planned min_pulse_width] 1]
    lmap point [dict get $plan 0] {dict with point {list $mode $edge $related_slew $seed}}
} -result {{search rise 0.1 0.0} {search fall 0.1 0.0} {search rise 0.3 {weighted 1 {point 0}}} {search fall 0.3 {weighted 1 {point 1}}} {search rise 0.5 {weighted 2 {point 2} -1 {point 0}}} {search fall 0.5 {weighted 2 {point 3} -1 {point 1}}} {probe rise 0.2 {{larger 0 1} {larger 2 3}}} {probe fall 0.2 {{larger 0 1} {larger 2 3}}} {probe rise 0.4 {{larger 2 3} {larger 4 5}}} {probe fall 0.4 {{larger 2 3} {larger 4 5}}}}

# Split the lines of a round into decks by their cost
#
# A deck is worth its model load at 400 estimated transients, so 799 make
# one deck and 800 make two, the lines kept in related order. A deck is
# closed once it holds half of 800, and a small first line still gets a
# deck of its own when there are only two lines for two decks.
test grid-6 "lines of 799 estimated transients share one deck, of 800 split into two, in related order" -body {
    list [fd::grid::groups {0.1 300 0.3 300 0.5 199}] [fd::grid::groups {0.5 200 0.1 300 0.3 300}] \
        [fd::grid::groups {0.1 10 0.3 4000}] [fd::grid::groups {0.1 4000 0.3 10}]
} -result {{0.1 0 0.3 0 0.5 0} {0.1 0 0.3 0 0.5 1} {0.1 0 0.3 1} {0.1 0 0.3 1}}

# Search a probe whose neighbour lies in another deck, and judge it after the round
#
# After a first round on the plane every probe has passed. A new row at 0.4
# costs 30 estimated transients and its probes 15, and the probes between
# 0.3 and 0.4 cost 9 on the line at 0.3, so with 20 a deck the two lines
# get a deck each. The probes between 0.3 and 0.4 then have a neighbour in
# the other deck and are searched, and those between 0.4 and 0.5 test their
# bracket about a stored value and one of their own deck.
test grid-7 "a probe with a neighbour in another deck is searched, and one with its neighbours at hand tests its bracket" -body {
    set entry [round [planned setup_falling_rise_constraint] 1 plane]
    dict set entry related_slews {0.1 0.3 0.4 0.5}
    dict set entry done 0
    set kept $fd::grid::deck_transients
    set fd::grid::deck_transients 20
    set plan [fd::grid::plan_round $entry 2]
    set fd::grid::deck_transients $kept
    set runs {}
    dict for {group points} $plan {
        foreach point $points {
            dict with point {
                set seed [lmap term $seed {expr {[string is double -strict $term] ? [value $term] : $term}}]
                lappend runs [list $deck $mode $role $related_slew $constrained_slew $seed]
            }
        }
    }
    set runs
} -result {{0 search probe 0.35 0.1 0.14} {0 search probe 0.35 0.3 0.08} {0 search probe 0.35 0.5 0.02} {1 search grid 0.4 0.1 0.15} {1 search grid 0.4 0.3 0.09} {1 search grid 0.4 0.5 0.03} {1 probe probe 0.4 0.2 {{point 0} {point 1}}} {1 probe probe 0.4 0.4 {{point 1} {point 2}}} {1 probe probe 0.45 0.1 {{point 0} 0.17}} {1 probe probe 0.45 0.3 {{point 1} 0.11}} {1 probe probe 0.45 0.5 {{point 2} 0.05}}}

# Keeping

# Keep the wider of a pulse width's edges, in either order, and each edge
test grid-8 "keep stores the larger of a pair's rise and fall searches, in either order, and each edge" -body {
    set kept {}
    foreach {rise fall} {0.31 0.33 0.33 0.31} {
        set points [list [dict create mode search edge rise related_slew 0.3 constrained_slew {} role grid] \
            [dict create mode search edge fall related_slew 0.3 constrained_slew {} role grid]]
        set results [simulate $points [list apply {{rise fall related constrained edge} {set $edge}} $rise $fall]]
        set entry [fd::grid::keep [planned min_pulse_width] [list [dict create name d points $points voltage 1.8]] \
            [dict create d $results] 0.1]
        lappend kept [dict map {key number} [dict get $entry store] {value $number}] \
            [dict map {key edges} [dict get $entry edge_store] {dict map {edge number} $edges {value $number}}] \
            [dict get $entry transients]
    }
    set kept
} -result {{0.3 0.33} {0.3 {rise 0.31 fall 0.33}} 16 {0.3 0.33} {0.3 {rise 0.33 fall 0.31}} 16}

# Combine a pulse width probe's two edges
test grid-9 "a pulse probe passes when an edge is within and none above, else takes the widest searched edge, in both orders" -body {
    lmap found {
        {{{0.2 {}} rise within {}} {{0.2 {}} fall below 0.1}}
        {{{0.2 {}} rise below 0.1} {{0.2 {}} fall within {}}}
        {{{0.2 {}} rise within {}} {{0.2 {}} fall above 0.5}}
        {{{0.2 {}} rise above 0.5} {{0.2 {}} fall within {}}}
        {{{0.2 {}} rise below 0.1} {{0.2 {}} fall below 0.12}}
        {{{0.2 {}} rise below 0.12} {{0.2 {}} fall below 0.1}}
        {{{0.2 {}} rise searched 0.3}}
    } {fd::grid::combine $found}
} -result {{{0.2 {}} {} {}} {{0.2 {}} {} {}} {{0.2 {}} 0.5 {fall 0.5}} {{0.2 {}} 0.5 {rise 0.5}} {{0.2 {}} 0.12 {rise 0.1 fall 0.12}} {{0.2 {}} 0.12 {rise 0.12 fall 0.1}} {{0.2 {}} 0.3 {rise 0.3}}}

# Refuse a garbled probe edge, and a round without its deck's results
test grid-10 "a garbled probe edge fails, and so does a deck without results or a point without its transients" -body {
    set points [list [dict create mode search edge rise related_slew 0.3 constrained_slew 0.3 role grid]]
    set results [simulate $points plane]
    set short [dict create d [dict create 0 [dict remove [dict get $results 0] transients]]]
    set deck [dict create name d points $points voltage 1.8]
    list [failure {fd::grid::combine {{{0.2 0.3} rise sideways 0.1}}}] \
        [failure {fd::grid::keep [planned setup_falling_rise_constraint] [list $deck] {} 0.1}] \
        [lindex [failure {fd::grid::keep [planned setup_falling_rise_constraint] [list $deck] $short 0.1}] 1]
} -result [list {FORGEDELAY {probe at slews 0.2 0.3: edge rise gives 'sideways 0.1', not within, above, below or searched with a value}} \
    [list FORGEDELAY "$latch setup_falling D against SLEEP_B rise_constraint: no results of deck d"] \
    {d point 0: no number for transients}]

# Refinement

# Leave a plane alone: every probe passes in the first round
test grid-11 "a table on a plane is done after one round with its twelve probes passed" -body {
    lassign [drive [planned setup_falling_rise_constraint] plane] entry verdict rounds
    list $verdict $rounds [dict get $entry history] [dict get $entry related_slews] [dict get $entry constrained_slews]
} -result {done 1 {{probes 12 missed 0 worst_ps 0.000}} {0.1 0.3 0.5} {0.1 0.3 0.5}}

# Split the interval of a missed probe halfway, and reuse its searched value
#
# The plane is lifted by 15 ps at (0.1, 0.2) alone, so that probe misses by
# 15 ps. The new column at 0.2 takes its value from the probe, and the next
# round searches only the two other rows.
proc bump {related constrained edge} {
    set value [plane $related $constrained $edge]
    if {abs($related - 0.1) < 1e-9 && abs($constrained - 0.2) < 1e-9} {
        set value [expr {$value + 0.015}]
    }
    return $value
}
test grid-12 "a probe 15 ps off splits its interval halfway, and its value becomes the new grid point" -body {
    set entry [round [planned setup_falling_rise_constraint] 1 bump]
    set plan [fd::grid::plan_round $entry 2]
    list [dict get $entry constrained_slews] [value [dict get $entry store 0.1\ 0.2]] [dict get $entry history] \
        [lmap point [dict get $plan 0] {expr {[dict get $point role] eq "grid" ? [list [dict get $point related_slew] [dict get $point constrained_slew]] : [continue]}}]
} -result {{0.1 0.2 0.3 0.5} 0.075 {{probes 12 missed 1 worst_ps 15.000}} {{0.3 0.2} {0.5 0.2}}}

# Pass a probe just inside the bound and miss one just past it
proc offset {amount related constrained edge} {
    set value [plane $related $constrained $edge]
    if {abs($related - 0.4) < 1e-9 && abs($constrained - 0.3) < 1e-9} {
        set value [expr {$value + $amount}]
    }
    return $value
}
test grid-13 "a related probe 9.99 ps off passes and one 10.01 ps off splits the related interval" -body {
    lmap amount {0.00999 0.01001 -0.01001} {
        set entry [round [planned setup_falling_rise_constraint] 1 [list offset $amount]]
        list [dict get $entry done] [dict get $entry related_slews] [value [dict get [lindex [dict get $entry history] 0] worst_ps]]
    }
} -result {{1 {0.1 0.3 0.5} 0} {0 {0.1 0.3 0.4 0.5} 10.01} {0 {0.1 0.3 0.4 0.5} 10.01}}

# Refuse a round whose probe has neither an outcome nor a value
test grid-14 "refine fails on a probe without an outcome and names its slews" -body {
    set entry [planned setup_falling_rise_constraint]
    foreach pair [fd::constraint::pairs {0.1 0.3 0.5} {0.1 0.3 0.5}] {
        dict set entry store [fd::grid::key $pair] [plane {*}$pair rise]
    }
    failure {fd::grid::refine $entry}
} -result [list FORGEDELAY "$latch setup_falling D against SLEEP_B rise_constraint: no probe outcome at slews 0.1 0.2"]

# Bends

# Find the bend of two straight pieces that give the probe's value
#
# The known points lie on 0.5 - x up to 0.4 and on 3x - 1.1 after it, so the
# pieces through 0.3 and 0.6 meet at 0.4. A smooth curve through the same
# ends and probe value gives no bend.
test grid-15 "two straight pieces that give the probe's value meet at the bend, and a smooth curve gives none" -body {
    set vee {{0.1 0.4} {0.3 0.2} {0.45 0.25} {0.6 0.7} {0.8 1.3}}
    set curve {{0.1 0.4} {0.3 0.2} {0.45 0.38} {0.6 0.7} {0.8 1.3}}
    list [fd::grid::bend $vee 0.3 0.6] [fd::grid::bend $curve 0.3 0.6] [fd::grid::bend [lrange $vee 1 end] 0.3 0.6] \
        [fd::grid::bend [lrange $vee 0 end-1] 0.3 0.6]
} -result {0.4 {} {} {}}

# Accept the bend's probe value just inside the bound and refuse it just past
#
# The pieces give 0.25 at 0.45, so a probe at 0.2599 still confirms the
# bend and one at 0.2601 does not.
test grid-16 "a probe 9.9 ps from the pieces confirms the bend and one 10.1 ps from them does not" -body {
    lmap probe {0.2599 0.2601 0.2401 0.2399} {
        fd::grid::bend [list {0.1 0.4} {0.3 0.2} [list 0.45 $probe] {0.6 0.7} {0.8 1.3}] 0.3 0.6
    }
} -result {0.4 {} 0.4 {}}

# Keep a bend clear of the interval's ends
test grid-17 "a bend at the very end of its interval is moved 5 % inside it" -body {
    list [fd::grid::clear 0.3 0.6 0.3001] [fd::grid::clear 0.3 0.6 0.5999] [fd::grid::clear 0.3 0.6 0.41]
} -result {0.315 0.585 0.41}

# Put a pulse width's kink where its two searches cross
#
# The rising search runs 0.30 to 0.50 and the falling one 0.40 to 0.36 over
# the interval 0.3 to 0.5, so they cross where 0.2 - 0.04 = 0.24 of their
# difference has closed: 0.3 + 0.2 * 0.1 / 0.24 = 0.38333.
test grid-18 "a pulse width's rising and falling searches cross inside the interval, in either order of edges" -body {
    set entry [planned min_pulse_width]
    dict set entry edge_store 0.3 {rise 0.30 fall 0.40}
    dict set entry edge_store 0.5 {rise 0.50 fall 0.36}
    set swapped $entry
    dict set swapped edge_store 0.3 {rise 0.40 fall 0.30}
    dict set swapped edge_store 0.5 {rise 0.36 fall 0.50}
    set apart $entry
    dict set apart edge_store 0.5 {rise 0.35 fall 0.36}
    list [fd::grid::crossing $entry 0.3 0.5] [fd::grid::crossing $swapped 0.3 0.5] [fd::grid::crossing $apart 0.3 0.5]
} -result {0.383333 0.383333 {}}

# Stalling

proc history {rounds} {
    dict create history [lmap round $rounds {
        lassign $round missed probes worst
        dict create probes $probes missed $missed worst_ps $worst
    }]
}

# Go on while the share of missed probes falls, even as their count rises
test grid-19 "a rising count with a falling share goes on, and a flat share and worst stall after two rounds" -body {
    lmap rounds {
        {{9 12 400} {12 40 150} {15 64 115}}
        {{9 12 400} {9 12 400} {9 12 400}}
        {{9 12 400} {9 12 400}}
        {{9 12 400} {9 12 400} {9 12 390}}
        {{9 12 400} {9 12 410} {10 12 410}}
        {{9 12 400} {8 12 410} {9 12 420}}
        {{2 10 20} {9 12 400} {9 12 400} {9 12 400}}
    } {fd::grid::stalled [history $rounds]}
} -result {0 1 0 0 1 0 1}

# Verdicts

# Leave out a table one transient past its ceiling, but not one at it
test grid-20 "a table at its ceiling goes on and one transient past it is left out with its worst probe" -body {
    set entry [round [planned setup_falling_rise_constraint] 1 bump]
    set used [dict get $entry transients]
    set kept $fd::grid::ceiling
    set fd::grid::ceiling $used
    set at [fd::grid::verdict $entry 1]
    set fd::grid::ceiling [expr {$used - 1}]
    set past [fd::grid::verdict $entry 1]
    set fd::grid::ceiling $kept
    list $used $at $past
} -result [list 104 more "$latch setup_falling D against SLEEP_B rise_constraint: left out after round 1, because its 104 transients passed the ceiling of 103 (104 transients). Worst probe at slews 0.1 and 0.2 ns: searched 75.00 ps, table 60.00 ps, +15.00 ps. Missed probes by round: 1 of 12 (15.0 ps)"]

# Leave out a table that has run every round
test grid-21 "a table still missing after the last round is left out, and one done in it is not" -body {
    set entry [round [planned setup_falling_rise_constraint] 1 bump]
    set done [round [planned setup_falling_rise_constraint] 1 plane]
    list [string match "*because it has run all $fd::grid::rounds rounds*" [fd::grid::verdict $entry $fd::grid::rounds]] \
        [fd::grid::verdict $done $fd::grid::rounds]
} -result {1 done}

# Follow a diagonal valley that halving alone does not
#
# The valley's floor is a sharp V that moves from 0.6 to 0.7 ns of the
# constrained slew across the related slews. Halving the missed intervals
# places lines near each row's floor only by bisection, and still misses
# after the last round. Lines at the bends put each row's floor on the
# grid, and the centre probes add rows where the floor moves between them.
test grid-22 "a diagonal valley converges with lines at its bends, and not with halving alone" -body {
    set start [planned setup_falling_fall_constraint {0.01 2.5 5} {0.01 2.5 5}]
    lassign [drive $start valley] entry verdict rounds
    set bends [dict get $entry bends]
    rename fd::grid::bend halving_bend
    proc fd::grid::bend {points low high} {return ""}
    lassign [drive $start valley] halved halved_verdict halved_rounds
    rename fd::grid::bend ""
    rename halving_bend fd::grid::bend
    list $verdict [expr {$rounds <= $fd::grid::rounds}] [expr {[llength [dict get $bends constrained]] > 0}] \
        [string match "*because it has run all $fd::grid::rounds rounds*" $halved_verdict] \
        [dict get [lindex [dict get $halved history] end] missed]
} -result {done 1 1 1 4}

# Keep testing a cell whose edges pass while its centre misses
#
# The column at 0.3 is a bend line. Every probe along the rows and columns
# lies on the plane, but the centre of the cell (0.2, 0.2) lies 12 ps off,
# so the table is not done and the related interval beside the bend is split.
proc twisted {related constrained edge} {
    set value [plane $related $constrained $edge]
    if {abs($related - 0.2) < 1e-9 && abs($constrained - 0.2) < 1e-9} {
        set value [expr {$value + 0.012}]
    }
    return $value
}
test grid-23 "a cell beside a bend line whose edges pass and whose centre misses is not done" -body {
    set entry [planned setup_falling_rise_constraint]
    dict set entry bends constrained {0.3}
    set entry [round $entry 1 twisted]
    list [dict get $entry done] [dict get $entry history] [dict get $entry related_slews] [dict get $entry constrained_slews]
} -result {0 {{probes 16 missed 1 worst_ps 12.000}} {0.1 0.2 0.3 0.5} {0.1 0.3 0.5}}

# Name the worst of two missed probes, whichever is probed first
#
# The probes at (0.1, 0.2) and (0.5, 0.4) are lifted by 12 and 20 ps, and
# then by 20 and 12 ps, so that the worst comes second and then first.
proc two_bumps {first second related constrained edge} {
    set value [plane $related $constrained $edge]
    if {abs($related - 0.1) < 1e-9 && abs($constrained - 0.2) < 1e-9} {
        set value [expr {$value + $first}]
    }
    if {abs($related - 0.5) < 1e-9 && abs($constrained - 0.4) < 1e-9} {
        set value [expr {$value + $second}]
    }
    return $value
}
test grid-24 "the worst of two missed probes is the larger miss, whichever comes first" -body {
    lmap amounts {{0.012 0.020} {0.020 0.012}} {
        set entry [round [planned setup_falling_rise_constraint] 1 [list two_bumps {*}$amounts]]
        list [dict get [dict get $entry worst] pair] [value [expr {[dict get [dict get $entry worst] distance] * 1e3}]] \
            [dict get [lindex [dict get $entry history] 0] worst_ps] [dict get $entry constrained_slews]
    }
} -result {{{0.5 0.4} 20 20.000 {0.1 0.2 0.3 0.4 0.5}} {{0.1 0.2} 20 20.000 {0.1 0.2 0.3 0.4 0.5}}}

cleanupTests
