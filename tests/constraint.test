# Constraint search tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::constraint

# Work with a probe bracket of half the bound, 5 ps, whatever share is shipped
set fd::constraint::probe_share 0.5

set corner_name tt_025C_1v80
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

proc close_to {value expected {relative 1e-6}} {
    return [expr {abs($value - $expected) <= $relative * abs($expected)}]
}

# Lines of a deck that begin with a literal prefix
proc lines_with {text prefix} {
    set found {}
    foreach line [split $text \n] {
        if {[string equal -length [string length $prefix] $prefix $line]} {
            lappend found $line
        }
    }
    return $found
}

# Control lines of each search point, from its title line to the next
proc point_blocks {text} {
    set blocks {}
    set block {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "\\* point *" $line]} {
            if {$inside} {
                lappend blocks $block
            }
            set block {}
            set inside 1
        } elseif {[string match "echo \"fd end *" $line]} {
            break
        }
        if {$inside} {
            lappend block $line
        }
    }
    if {$inside} {
        lappend blocks $block
    }
    return $blocks
}

# Faults of the PWL vectors of one point: each is made with vector(N), every
# element from 0 to N-1 is set before it is altered onto a source, and each
# vector goes onto its own source
proc vector_faults {block sources} {
    set faults {}
    set made {}
    foreach line $block {
        if {[regexp {^let (\w+) = vector\((\d+)\)$} $line -> name size]} {
            dict set made $name [dict create size $size set {}]
        } elseif {[regexp {^let (\w+)\[(\d+)\] = } $line -> name element]} {
            if {![dict exists $made $name]} {
                lappend faults "$name\[$element\] set before vector()"
                continue
            }
            dict set made $name set $element 1
        } elseif {[regexp {^alter @v(\w+)\[pwl\] = (\w+)$} $line -> source name]} {
            if {[dict get $sources $source] ne $name} {
                lappend faults "$name altered onto v$source"
            }
            if {![dict exists $made $name]} {
                lappend faults "$name altered before vector()"
                continue
            }
            set size [dict get $made $name size]
            set elements [lsort -integer [dict keys [dict get $made $name set]]]
            set wanted {}
            for {set element 0} {$element < $size} {incr element} {
                lappend wanted $element
            }
            if {$elements ne $wanted} {
                lappend faults "$name: vector($size) with elements $elements set"
            }
        }
    }
    return $faults
}

# Faults of a whole deck: one search block a point (two transients for a
# probe), the point's step on every tran line, whole-step reference stops,
# vectors, and each point's echoed names
proc deck_faults {deck sources} {
    set text [dict get $deck text]
    set faults {}
    set blocks [point_blocks $text]
    if {[llength $blocks] != [llength [dict get $deck points]]} {
        lappend faults "[llength $blocks] point blocks for [llength [dict get $deck points]] points"
    }
    set index 0
    foreach block $blocks {
        set point [lindex [dict get $deck points] $index]
        set limit $fd::constraint::search_limit
        if {[dict exists $point mode] && [dict get $point mode] eq "probe"} {
            set limit 3
        }
        set searches [llength [lsearch -all -exact $block "while fd_count lt $limit"]]
        set loads [llength [lsearch -all -glob $block "alter cload = *"]]
        if {$searches != 1 || $loads != 1} {
            lappend faults "point $index: $searches searches and $loads loads"
        }

        # Expect the long step once the smaller slew reaches its threshold
        set smaller [dict get $point related_slew]
        if {[dict get $point constrained_slew] ne "" && [dict get $point constrained_slew] < $smaller} {
            set smaller [dict get $point constrained_slew]
        }
        set step [expr {$smaller >= $fd::constraint::long_step_slew_ns ? $fd::constraint::long_step_ns : $fd::constraint::step_ns}]
        set step_text [format %gn $step]
        foreach line [lsearch -all -inline -glob $block "tran *"] {
            if {![regexp "^tran $step_text (\\S+) 0 $step_text\$" $line -> stop]} {
                lappend faults "point $index: $line"
            } elseif {$stop ne "\$&fd_stop"} {
                set steps [expr {[string trimright $stop n] / $step}]
                if {abs($steps - round($steps)) > 1e-6} {
                    lappend faults "point $index: stop $stop is not a whole number of steps"
                }
            }
        }
        lappend faults {*}[lmap fault [vector_faults $block $sources] {string cat "point $index: " $fault}]
        set echoed {}
        foreach line $block {
            if {[regexp "^echo \"fd $index (\\w+) = " $line -> name]} {
                lappend echoed $name
            }
        }
        if {$echoed ne [dict get $deck expected $index]} {
            lappend faults "point $index echoes $echoed, expected [dict get $deck expected $index]"
        }
        incr index
    }
    return $faults
}

# Read the kit's header, the cell list and the latch's netlist, and name
# the simulator so that building deck text starts no ngspice
set fd::deck::simulator ngspice-45
set cells [fd::cells::load]
set header [fd::kit::header $corner_name]
set corner [fd::deck::corner $corner_name $header]
set netlist [fd::slurp [file join [fd::root] netlists plain $latch.spice]]
lassign [fd::cells::constraints $cells $latch] setup hold pulse

# Timing types

# Map each timing type to its search
test constraint-1 "setup_falling, hold_falling and min_pulse_width map to their searches" -body {
    lmap type {setup_falling hold_falling min_pulse_width} {fd::constraint::kind $type}
} -result {setup hold pulse}

# Refuse a timing type without a search
test constraint-2 "a timing type without a search fails" -body {
    failure {fd::constraint::kind recovery_rising}
} -result {FORGEDELAY {no search for timing type 'recovery_rising'}}

# Name the table of each edge of each type
test constraint-3 "setup and hold fill the data edge's table, a pulse width always rise_constraint" -body {
    list [lmap type {setup_falling hold_falling min_pulse_width} {
        list [fd::constraint::table_name $type rise] [fd::constraint::table_name $type fall]
    }] [failure {fd::constraint::table_name removal_rising rise}]
} -result {{{rise_constraint fall_constraint} {rise_constraint fall_constraint} {rise_constraint rise_constraint}} {FORGEDELAY {no search for timing type 'removal_rising'}}}

# Driver waveform

# Compare the kit's 50 % crossing at 0.2 ns with slew/0.6/2
#
# The kit's ramp runs from 0 to 100 % in slew/0.6, so at 0.2 ns it lasts
# 0.33333333 ns and crosses 50 % after 0.16666667 ns.
test constraint-4 "the 50 % crossing of the kit's ramp at 0.2 ns lies halfway along its 0.333 ns" -body {
    set shape [fd::constraint::edge_shape $header 0.2 0.5]
    puts [format "  crossing %.9g ns, ramp %.9g ns" [dict get $shape crossing] [dict get $shape ramp]]
    list [close_to [dict get $shape crossing] [expr {0.2 / 0.6 / 2}]] [close_to [dict get $shape ramp] [expr {0.2 / 0.6}]] \
        [lmap {time level} [dict get $shape points] {value $level}]
} -result {1 1 {0 0.5 1}}

# Interpolate the crossing between waveform points
#
# A waveform of {0 0.4 1.0} ns at levels {0 0.5 1} crosses 30 % at
# 0.3 / 0.5 * 0.4 = 0.24 ns and 70 % at 0.4 + 0.2 / 0.5 * 0.6 = 0.64 ns.
set bent_header [dict create driver_waveform [dict create name bent \
    index_1 {0.1 1.0} index_2 {0 0.5 1} values {{0 0.4 1.0} {0 4.0 10.0}}]]

test constraint-5 "a crossing between waveform points is interpolated on its segment" -body {
    list [value [dict get [fd::constraint::edge_shape $bent_header 0.1 0.3] crossing]] \
        [value [dict get [fd::constraint::edge_shape $bent_header 0.1 0.7] crossing]]
} -result {0.24 0.64}

# Refuse a waveform that stops short of the threshold
test constraint-6 "a waveform that never reaches 50 % fails" -body {
    set short [dict create driver_waveform [dict create name short \
        index_1 {0.1 1.0} index_2 {0 0.4} values {{0 0.1} {0 1.0}}]]
    failure {fd::constraint::edge_shape $short 0.2 0.5}
} -result {FORGEDELAY {the driver waveform at slew 0.2 ns never crosses 50.0 %}}

# Accept the kit's ramp on and off the grid, and refuse a bent one
test constraint-7 "check_linear passes the kit's ramp and fails a waveform bent at 50 %" -body {
    foreach slew {0.01 0.2 0.5 1.5} {
        fd::constraint::check_linear [fd::constraint::edge_shape $header $slew 0.5] $slew
    }
    failure {fd::constraint::check_linear [fd::constraint::edge_shape $bent_header 0.1 0.5] 0.1}
} -result {FORGEDELAY {the pulse width search needs a straight driver ramp, and at slew 0.1 ns the waveform bends at level 0.5}}

# Search decks

set setup_points {
    {edge rise related_slew 0.01 constrained_slew 0.5 seed 0.0 width 0.0503}
    {edge fall related_slew 0.5 constrained_slew 0.01 seed last width 0.00517}
}
set pulse_points {
    {edge rise related_slew 0.01 constrained_slew {} seed 0.3 width 0.00517}
    {edge fall related_slew 0.5 constrained_slew {} seed last width 0.00517}
}
set setup_deck [fd::constraint::deck $cells $latch $setup setup_falling_rise_constraint $corner $header $netlist \
    $setup_points 0.0005 0.1]
set pulse_deck [fd::constraint::deck $cells $latch $pulse min_pulse_width $corner $header $netlist \
    $pulse_points 0.0005 0.1]
set sources {d fd_data_wave sleep_b fd_enable_wave}

# Check the setup deck's title, points, steps, vectors and names
test constraint-8 "the setup deck has one search a point, its steps, whole vectors and each point's names" -body {
    list [lindex [split [dict get $setup_deck text] \n] 0] [deck_faults $setup_deck $sources] \
        [dict get $setup_deck expected] [lines_with [dict get $setup_deck text] "echo \"fd end"]
} -result [list "forgedelay search deck: $latch setup_falling of D against SLEEP_B at tt_025C_1v80" {} \
    {0 {reference start_level converged transients passing failing phase} 1 {reference start_level converged transients passing failing phase}} \
    {{echo "fd end 2"}}]

# Check the pulse deck the same way
test constraint-9 "the pulse deck has one search a point, its step, whole vectors and each point's names" -body {
    list [deck_faults $pulse_deck $sources] [dict keys [dict get $pulse_deck expected]] \
        [lines_with [dict get $pulse_deck text] "* point"]
} -result {{} {0 1} {{* point 0: min_pulse_width of SLEEP_B, output rising, slew 0.01 ns} {* point 1: min_pulse_width of SLEEP_B, output falling, slew 0.5 ns}}}

# Hold the enable high through the setup reference and ramp the data input
test constraint-10 "the setup reference holds SLEEP_B at 1.8 V and measures D to Q in the data edge's sense" -body {
    set text [dict get $setup_deck text]
    list [lsort -unique [lines_with $text "alter @vsleep_b\[pwl\] = \["]] [lines_with $text "meas tran reference "]
} -result {{{alter @vsleep_b[pwl] = [ 0 1.8 1 1.8 ]}} {{meas tran reference trig v(d) val=0.9 rise=1 targ v(q) val=0.9 rise=1} {meas tran reference trig v(d) val=0.9 fall=1 targ v(q) val=0.9 fall=1}}}

# Refuse points that cannot be searched
test constraint-11 "a point without a key, with a slew that is not positive or with a bad edge fails" -body {
    lmap points [list \
        {{edge rise related_slew 0.01 constrained_slew 0.5 width 0.0503}} \
        {{edge rise related_slew 0 constrained_slew 0.5 seed 0.0 width 0.0503}} \
        {{edge rise related_slew 0.01 constrained_slew -0.5 seed 0.0 width 0.0503}} \
        {{edge up related_slew 0.01 constrained_slew 0.5 seed 0.0 width 0.0503}}] {
        lindex [failure {fd::constraint::deck $cells $latch $setup setup $corner $header $netlist $points 0.0005 0.1}] 1
    }
} -result [list \
    "$latch setup_falling: search point 'edge rise related_slew 0.01 constrained_slew 0.5 width 0.0503' has no seed" \
    "$latch setup_falling: related slew '0' of a search point is not a positive number" \
    "$latch setup_falling: constrained slew '-0.5' of a search point is not a positive number" \
    "$latch setup_falling: edge 'up' is not rise or fall"]

# Refuse an empty deck and a cell without a latch
test constraint-12 "an empty point list fails, and so does a cell without a latch" -body {
    set isobuf sky130_fd_sc_hd__lpflow_isobufsrc_8
    list [failure {fd::constraint::deck $cells $latch $setup setup $corner $header $netlist {} 0.0005 0.1}] \
        [failure {fd::constraint::deck $cells $isobuf $setup setup $corner $header $netlist $setup_points 0.0005 0.1}]
} -result [list [list FORGEDELAY "$latch setup_falling: a search deck needs one point or more"] \
    [list FORGEDELAY "sky130_fd_sc_hd__lpflow_isobufsrc_8: a constraint search needs the latch in the cell list"]]

# Turn each form of seed into a control expression
test constraint-33 "a seed is a number, last, or the average of numbers and earlier points" -body {
    list [fd::constraint::seed_expression 0.3 0] [fd::constraint::seed_expression last 1] \
        [fd::constraint::seed_expression {0.1 0.3} 0] [fd::constraint::seed_expression {{point 0}} 2] \
        [fd::constraint::seed_expression {{point 0} {point 1}} 2] [fd::constraint::seed_expression {{larger 0 1}} 2] \
        [fd::constraint::seed_expression {{larger 0 1} 0.2} 2]
} -result {3e-10 fd_last {(1e-10 + 3e-10) / 2} fd_result_0 {(fd_result_0 + fd_result_1) / 2} {((fd_result_0 gt fd_result_1) * fd_result_0 + (fd_result_0 le fd_result_1) * fd_result_1)} {(((fd_result_0 gt fd_result_1) * fd_result_0 + (fd_result_0 le fd_result_1) * fd_result_1) + 2e-10) / 2}}

# Refuse seeds that name no earlier point or are garbled
test constraint-34 "an empty seed, a later, own or negative point and a word fail" -body {
    lmap seed [list {} {{point 3}} {{point 5}} {{point -1}} {{larger 0 4}} {{point 0 1}} {0.1 soon}] {
        failure {fd::constraint::seed_expression $seed 3}
    }
} -result {{FORGEDELAY {point 3: an empty seed}} {FORGEDELAY {point 3: seed term 'point 3' names no earlier point}} {FORGEDELAY {point 3: seed term 'point 5' names no earlier point}} {FORGEDELAY {point 3: seed term 'point -1' names no earlier point}} {FORGEDELAY {point 3: seed term 'larger 0 4' names no earlier point}} {FORGEDELAY {point 3: seed term 'point 0 1' names more than one point}} {FORGEDELAY {point 3: seed term 'soon' is neither a number nor an earlier point}}}

# Refuse a larger term that does not name exactly two points
#
# Three names would silently drop the third point from the comparison.
test constraint-35 "a larger term naming three points fails" -body {
    failure {fd::constraint::seed_expression {{larger 0 1 2}} 3}
} -match glob -result {FORGEDELAY *}

# Searched values
#
# A rising point starts at 0 V and a falling one at 1.8 V, and 10 % of
# 1.8 V is 0.18 V.
set search_deck {name search_case voltage 1.8 points {{edge rise} {edge fall}}}

proc searched {args} {
    set results [dict create \
        0 {reference 1e-10 start_level 0.01 converged 1 transients 12 passing 1.2345e-10 failing 1.2310e-10} \
        1 {reference 2e-10 start_level 1.79 converged 1 transients 9 passing -4.5e-11 failing -4.6e-11}]
    foreach {point name level} $args {
        if {$level eq "-"} {
            dict unset results $point $name
        } else {
            dict set results $point $name $level
        }
    }
    return $results
}

# Give each converged point's passing value in ns
test constraint-13 "converged points give their passing values in ns" -body {
    lmap number [fd::constraint::values $search_deck [searched] 0.1] {value $number}
} -result {0.12345 -0.045}

# Refuse a search that did not converge
test constraint-14 "a point that did not converge fails and names its transients" -body {
    failure {fd::constraint::values $search_deck [searched 1 converged 0 1 transients 32] 0.1}
} -result {FORGEDELAY {search_case point 1: the search did not converge in 32 transients (passing -0.0450 ns, failing -0.0460 ns)}}

# Accept start levels just inside the band and refuse ones just past it
test constraint-15 "start levels just inside 10 % pass and just past it fail, rising and falling" -body {
    list [llength [fd::constraint::values $search_deck [searched 0 start_level 0.179 1 start_level 1.621] 0.1]] \
        [failure {fd::constraint::values $search_deck [searched 0 start_level 0.181] 0.1}] \
        [failure {fd::constraint::values $search_deck [searched 1 start_level 1.619] 0.1}]
} -result {2 {FORGEDELAY {search_case point 0: the output starts at 0.181 V, not within 10% of 0.0 V}} {FORGEDELAY {search_case point 1: the output starts at 1.619 V, not within 10% of 1.8 V}}}

# Refuse a missing or garbled value
test constraint-16 "a missing or non-numeric value fails and names it" -body {
    list [failure {fd::constraint::values $search_deck [searched 0 passing -] 0.1}] \
        [failure {fd::constraint::values $search_deck [searched 1 failing 4.6e-11s] 0.1}]
} -result {{FORGEDELAY {search_case point 0: no number for passing}} {FORGEDELAY {search_case point 1: no number for failing}}}

# Results of probe points in the given phases, rising and falling in turn
proc probe_results {phases} {
    set results {}
    set index 0
    foreach phase $phases {
        set level [expr {$index % 2 ? 1.79 : 0.01}]
        dict set results $index [dict create reference 1e-10 start_level $level converged 0 transients 2 \
            passing 1.3e-10 failing 1.2e-10]
        if {$phase ne "-"} {
            dict set results $index phase $phase
        }
        incr index
    }
    return $results
}

set probe_deck {name probe_case voltage 1.8 points {
    {edge rise mode probe} {edge fall mode probe} {edge rise mode probe} {edge fall mode search}}}

# Read a probe's phase as where the boundary lies against its bracket
test constraint-36 "probes in phases 0, 1 and 2 lie above, below and within, beside a searched value" -body {
    set results [probe_results {0 1 2 -}]
    dict set results 3 converged 1
    lmap outcome [fd::constraint::values $probe_deck $results 0.1] {
        expr {[string is double -strict $outcome] ? [value $outcome] : $outcome}
    }
} -result {above below within 0.13}

# Refuse a probe without a phase or with one out of range
test constraint-37 "a probe with a missing or garbled phase fails and names it" -body {
    set points {{edge rise mode probe}}
    set deck [dict replace $probe_deck points $points]
    list [failure {fd::constraint::values $deck [probe_results -] 0.1}] \
        [failure {fd::constraint::values $deck [probe_results 2.5] 0.1}] \
        [failure {fd::constraint::values $deck [probe_results 3] 0.1}]
} -result {{FORGEDELAY {probe_case point 0: no number for phase}} {FORGEDELAY {probe_case point 0: phase '2.5' is not 0, 1 or 2}} {FORGEDELAY {probe_case point 0: phase '3' is not 0, 1 or 2}}}

# Keeping and tables

# Entry of one table as plan gives it, on made-up grids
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

proc planned {name} {
    foreach entry [fd::constraint::plan $::cells $::latch [grids] latch_netlist 0.0005] {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "no planned entry $name"
}

# Keep the wider of a pulse width's two searches
test constraint-17 "keep takes the larger of a pair's rise and fall searches, in either order" -body {
    set deck {name pulse_case voltage 1.8 points {
        {edge rise related_slew 0.3 constrained_slew {}} {edge fall related_slew 0.3 constrained_slew {}}}}
    set kept {}
    foreach {rise fall} {3.1e-10 3.3e-10 3.3e-10 3.1e-10} {
        set results [dict create \
            0 [dict create start_level 0 converged 1 transients 10 passing $rise failing 3e-10] \
            1 [dict create start_level 1.8 converged 1 transients 10 passing $fall failing 3e-10]]
        lappend kept [dict map {key number} [dict get [fd::constraint::keep [planned min_pulse_width] $deck $results 0.1] store] {value $number}]
    }
    set kept
} -result {{0.3 0.33} {0.3 0.33}}

# Store of a setup table whose nine values all differ
#
# Rows run along the related slew {0.1 0.3 0.5}, columns along the
# constrained slew {0.1 0.3 0.5}.
set setup_rows {{0.10 0.12 0.17} {0.20 0.25 0.33} {0.40 0.48 0.61}}

proc stored {entry rows} {
    foreach related [dict get $entry related_slews] row $rows {
        if {[llength [dict get $entry constrained_slews]] == 0} {
            dict set entry store [fd::constraint::point_key $related ""] $row
            continue
        }
        foreach constrained [dict get $entry constrained_slews] number $row {
            dict set entry store [fd::constraint::point_key $related $constrained] $number
        }
    }
    return $entry
}

# Read a 2-D table back from the store
test constraint-18 "a setup table is read from the store with rows along the related slew" -body {
    fd::constraint::table [stored [planned setup_falling_rise_constraint] $setup_rows]
} -result {index_1 {0.1 0.3 0.5} index_2 {0.1 0.3 0.5} values {{0.10 0.12 0.17} {0.20 0.25 0.33} {0.40 0.48 0.61}}}

# Compare a lookup in the last interval of both axes with a hand calculation
#
# At related 0.4 and constrained 0.45 the fractions are 0.5 and 0.75. The
# row at 0.3 gives 0.25 + 0.75 * 0.08 = 0.31, the row at 0.5 gives
# 0.48 + 0.75 * 0.13 = 0.5775, and halfway between them is 0.44375.
test constraint-19 "a lookup off the grid in the last interval of both axes is bilinear" -body {
    set table [fd::constraint::table [stored [planned setup_falling_rise_constraint] $setup_rows]]
    value [fd::constraint::lookup $table 0.4 0.45]
} -result 0.44375

# Compare a 1-D lookup in the last interval with a hand calculation
#
# The pulse table holds {0.30 0.45 0.80}, so at 0.4 it reads
# 0.45 + 0.5 * 0.35 = 0.625.
test constraint-20 "a pulse table is one row, and a lookup in its last interval is linear" -body {
    set table [fd::constraint::table [stored [planned min_pulse_width] {0.30 0.45 0.80}]]
    list $table [value [fd::constraint::lookup $table 0.4 ""]]
} -result {{index_1 {0.1 0.3 0.5} index_2 {} values {0.30 0.45 0.80}} 0.625}

# Refuse a store that lacks a grid point
test constraint-21 "a store missing a grid point fails and names its slews" -body {
    set entry [stored [planned setup_falling_rise_constraint] $setup_rows]
    dict unset entry store [fd::constraint::point_key 0.3 0.5]
    failure {fd::constraint::table $entry}
} -result [list FORGEDELAY "$latch setup_falling D against SLEEP_B rise_constraint: no searched value at slews 0.3 0.5"]

# Planning

# Plan both tables of setup and hold and the one pulse table
test constraint-22 "plan gives two tables for setup and hold and one for the pulse width" -body {
    lmap entry [fd::constraint::plan $cells $latch [grids] latch_netlist 0.0005] {
        list [dict get $entry name] [dict get $entry table] [dict get $entry edges] \
            [dict get $entry related_intervals] [dict get $entry constrained_intervals]
    }
} -result {{setup_falling_rise_constraint rise_constraint rise {{0.1 0.3} {0.3 0.5}} {{0.1 0.3} {0.3 0.5}}} {setup_falling_fall_constraint fall_constraint fall {{0.1 0.3} {0.3 0.5}} {{0.1 0.3} {0.3 0.5}}} {hold_falling_rise_constraint rise_constraint rise {{0.1 0.3} {0.3 0.5}} {{0.1 0.3} {0.3 0.5}}} {hold_falling_fall_constraint fall_constraint fall {{0.1 0.3} {0.3 0.5}} {{0.1 0.3} {0.3 0.5}}} {min_pulse_width rise_constraint {rise fall} {{0.1 0.3} {0.3 0.5}} {}}}

# Refuse grids without a needed table
test constraint-23 "grids without the hold fall table fail and name it" -body {
    set grids [grids]
    dict unset grids {D SLEEP_B fall_constraint {} hold_falling}
    failure {fd::constraint::plan $cells $latch $grids latch_netlist 0.0005}
} -result [list FORGEDELAY "$latch: the kit has no hold_falling fall_constraint table of D against SLEEP_B to take a grid from"]

# Refuse a pulse table with a second index
test constraint-24 "a pulse table with a second index fails" -body {
    set grids [grids]
    dict set grids {SLEEP_B SLEEP_B rise_constraint {} min_pulse_width} index_2 {0.1 0.5}
    failure {fd::constraint::plan $cells $latch $grids latch_netlist 0.0005}
} -result [list FORGEDELAY "$latch: the kit's min_pulse_width table has a second index"]

# Refinement
#
# The grid lies on the plane 0.1 + 0.2 r - 0.3 c (ns), which bilinear
# interpolation holds exactly, so a missed probe's hint sits two bracket
# widths (10 ps) off the plane.
proc plane {related constrained} {
    return [expr {0.1 + 0.2 * $related - 0.3 * $constrained}]
}

# Setup entry after its first round, with the grid on the plane and every
# probe within except those given as related, constrained and outcome
proc probed {args} {
    set entry [planned setup_falling_rise_constraint]
    foreach {kind pairs} [fd::constraint::round_sets $entry] {
        foreach pair $pairs {
            set key [fd::constraint::point_key {*}$pair]
            if {$kind eq "grid"} {
                dict set entry store $key [plane {*}$pair]
            } else {
                dict set entry probes $key within
            }
        }
    }
    foreach {related constrained outcome} $args {
        set key [fd::constraint::point_key $related $constrained]
        if {![dict exists $entry probes $key]} {
            error "no probe at $related $constrained"
        }
        dict set entry probes $key $outcome
    }
    return $entry
}

proc split_of {entry} {
    set refined [fd::constraint::refine $entry]
    set hints [dict map {key hint} [dict get $refined hints] {lmap number $hint {value $number}}]
    list [dict get $refined done] [dict get $refined related_slews] [dict get $refined related_intervals] \
        [dict get $refined constrained_slews] [dict get $refined constrained_intervals] $hints
}

# Split nothing when every probe lies within its bracket
test constraint-25 "probes all within their brackets split nothing and set done" -body {
    split_of [probed]
} -result {1 {0.1 0.3 0.5} {} {0.1 0.3 0.5} {} {}}

# Split a related interval whose probe lies outside, the hint on its side
#
# The plane gives 0.09 ns at (0.4, 0.3), so the hint is 0.1 ns above and
# 0.08 ns below, with a 5 ps bracket.
test constraint-26 "a related probe within splits nothing, and above or below splits its interval alone" -body {
    lmap outcome {within above below} {split_of [probed 0.4 0.3 $outcome]}
} -result {{1 {0.1 0.3 0.5} {} {0.1 0.3 0.5} {} {}} {0 {0.1 0.3 0.4 0.5} {{0.3 0.4} {0.4 0.5}} {0.1 0.3 0.5} {} {{0.4 0.3} {0.1 0.005}}} {0 {0.1 0.3 0.4 0.5} {{0.3 0.4} {0.4 0.5}} {0.1 0.3 0.5} {} {{0.4 0.3} {0.08 0.005}}}}

# Split a constrained interval the same way
#
# The plane gives 0.06 ns at (0.1, 0.2).
test constraint-27 "a constrained probe within splits nothing, and above or below splits its interval alone" -body {
    lmap outcome {within above below} {split_of [probed 0.1 0.2 $outcome]}
} -result {{1 {0.1 0.3 0.5} {} {0.1 0.3 0.5} {} {}} {0 {0.1 0.3 0.5} {} {0.1 0.2 0.3 0.5} {{0.1 0.2} {0.2 0.3}} {{0.1 0.2} {0.07 0.005}}} {0 {0.1 0.3 0.5} {} {0.1 0.2 0.3 0.5} {{0.1 0.2} {0.2 0.3}} {{0.1 0.2} {0.05 0.005}}}}

# Count the probes and the missed ones whichever outcome comes first
#
# The first round probes two related midpoints on three columns and two
# constrained midpoints on three rows.
test constraint-28 "worst counts 12 probes and the missed ones, in either order of outcomes" -body {
    lmap {first second} {above below below above within above above within} {
        set refined [fd::constraint::refine [probed 0.2 0.1 $first 0.5 0.4 $second]]
        list [dict get $refined worst] [dict get $refined done]
    }
} -result {{{probes 12 missed 2} 0} {{probes 12 missed 2} 0} {{probes 12 missed 1} 0} {{probes 12 missed 1} 0}}

# Seed the next round from this round's table
test constraint-29 "refine keeps the round's table as the next round's seeds" -body {
    set entry [probed 0.4 0.3 above]
    expr {[dict get [fd::constraint::refine $entry] seed_table] eq [fd::constraint::table $entry]}
} -result 1

# Combine a pulse width's two probe edges
#
# The deck searches the grid point at 0.1 ns on both edges and probes 0.2 ns
# on both. Phase 0 lies above, 1 below and 2 within.
test constraint-30 "a pulse probe lies above if either edge does, else within if either does, in both orders" -body {
    set deck {name pulse_case voltage 1.8 points {
        {edge rise related_slew 0.1 constrained_slew {} mode search}
        {edge fall related_slew 0.1 constrained_slew {} mode search}
        {edge rise related_slew 0.2 constrained_slew {} mode probe}
        {edge fall related_slew 0.2 constrained_slew {} mode probe}}}
    set kept {}
    foreach {rise fall} {0 2 2 0 0 1 1 0 2 1 1 2 2 2 1 1} {
        set results [probe_results [list - - $rise $fall]]
        dict set results 0 converged 1
        dict set results 1 converged 1
        dict set results 1 passing 3.3e-10
        set entry [fd::constraint::keep [planned min_pulse_width] $deck $results 0.1]
        lappend kept [list [dict map {key number} [dict get $entry store] {value $number}] [dict get $entry probes]]
    }
    set kept
} -result {{{0.1 0.33} {0.2 above}} {{0.1 0.33} {0.2 above}} {{0.1 0.33} {0.2 above}} {{0.1 0.33} {0.2 above}} {{0.1 0.33} {0.2 within}} {{0.1 0.33} {0.2 within}} {{0.1 0.33} {0.2 within}} {{0.1 0.33} {0.2 below}}}

# Refuse a round whose probe gave no outcome
test constraint-38 "refine fails on a probe without an outcome and names its slews" -body {
    set entry [probed]
    dict unset entry probes [fd::constraint::point_key 0.3 0.4]
    failure {fd::constraint::refine $entry}
} -result [list FORGEDELAY "$latch setup_falling D against SLEEP_B rise_constraint: no probe outcome at slews 0.3 0.4"]

# Assembly

# Finish an entry with a table and a refinement record of its own
proc finished {entry} {
    dict set entry final [dict create index_1 {0.1 0.5} index_2 {} values [list [dict get $entry name]]]
    dict set entry refinement [dict create rounds 1 table [dict get $entry table]]
    return $entry
}

# Merge the tables of each constraint, in the cell list's order
test constraint-31 "assemble gives each constraint its rise and fall tables and keeps its keys and order" -body {
    set entries [lmap entry [fd::constraint::plan $cells $latch [grids] latch_netlist 0.0005] {finished $entry}]
    lassign $entries setup_rise setup_fall hold_rise hold_fall pulse_entry
    lmap constraint [fd::constraint::assemble [list $setup_rise $hold_rise $setup_fall $hold_fall $pulse_entry]] {
        list [dict remove $constraint tables refinement] \
            [dict map {name table} [dict get $constraint tables] {dict get $table values}] \
            [dict map {name record} [dict get $constraint refinement] {dict get $record table}]
    }
} -result {{{pin D related SLEEP_B type setup_falling class setup} {rise_constraint setup_falling_rise_constraint fall_constraint setup_falling_fall_constraint} {rise_constraint rise_constraint fall_constraint fall_constraint}} {{pin D related SLEEP_B type hold_falling class hold} {rise_constraint hold_falling_rise_constraint fall_constraint hold_falling_fall_constraint} {rise_constraint rise_constraint fall_constraint fall_constraint}} {{pin SLEEP_B related SLEEP_B type min_pulse_width class pulse_width related_output_pin Q} {rise_constraint min_pulse_width} {rise_constraint rise_constraint}}}

# Round decks

# Round deck of an entry with the latch's netlist
proc round_of {entry round} {
    dict set entry netlist $::netlist
    fd::constraint::round_deck $::cells $entry $::corner $::header $round 0.1
}

# Order the first round's grid points in rows, then probe each new interval
#
# The grid runs 0 to 8 in rows along the constrained slew, the row at 0.3
# reversed. Probes seed from their two grid neighbours by index: the related
# ones first, then the constrained ones.
test constraint-32 "a first round searches the grid in snaking rows seeded from the points before, then probes every interval from its neighbours" -body {
    set deck [round_of [planned setup_falling_rise_constraint] 1]
    list [dict get $deck name] [lmap point [dict get $deck points] {
        dict with point {list $mode $related_slew $constrained_slew $seed $width}
    }]
} -result [list $latch.setup_falling_rise_constraint.round1 {{search 0.1 0.1 0.0 0.0503} {search 0.1 0.3 {weighted 1 {point 0}} 0.00517} {search 0.1 0.5 {weighted 2 {point 1} -1 {point 0}} 0.00517} {search 0.3 0.5 {weighted 1 {point 2}} 0.00517} {search 0.3 0.3 {weighted 1 {point 3} 1 {point 1} -1 {point 2}} 0.00517} {search 0.3 0.1 {weighted 1 {point 4} 1 {point 0} -1 {point 1}} 0.00517} {search 0.5 0.1 {weighted 2 {point 5} -1 {point 0}} 0.00517} {search 0.5 0.3 {weighted 1 {point 6} 1 {point 4} -1 {point 5}} 0.00517} {search 0.5 0.5 {weighted 1 {point 7} 1 {point 3} -1 {point 4}} 0.00517} {probe 0.2 0.1 {{point 0} {point 5}} 0.005} {probe 0.2 0.3 {{point 1} {point 4}} 0.005} {probe 0.2 0.5 {{point 2} {point 3}} 0.005} {probe 0.4 0.1 {{point 5} {point 6}} 0.005} {probe 0.4 0.3 {{point 4} {point 7}} 0.005} {probe 0.4 0.5 {{point 3} {point 8}} 0.005} {probe 0.1 0.2 {{point 0} {point 1}} 0.005} {probe 0.1 0.4 {{point 1} {point 2}} 0.005} {probe 0.3 0.2 {{point 5} {point 4}} 0.005} {probe 0.3 0.4 {{point 4} {point 3}} 0.005} {probe 0.5 0.2 {{point 6} {point 7}} 0.005} {probe 0.5 0.4 {{point 7} {point 8}} 0.005}}]

# Name both grid neighbours of a probe along its own axis
test constraint-39 "a related and a constrained probe find their neighbours, and a slew off the midpoints fails" -body {
    set entry [planned setup_falling_rise_constraint]
    list [fd::constraint::neighbours $entry related 0.2 0.3] [fd::constraint::neighbours $entry constrained 0.5 0.4] \
        [fd::constraint::neighbours [planned min_pulse_width] related 0.4 {}] \
        [failure {fd::constraint::neighbours $entry related 0.3 0.3}] \
        [failure {fd::constraint::neighbours $entry constrained 0.1 0.5}]
} -result [list {{0.1 0.3} {0.3 0.3}} {{0.5 0.3} {0.5 0.5}} {{0.3 {}} {0.5 {}}} \
    [list FORGEDELAY "$latch setup_falling D against SLEEP_B rise_constraint: probe slew 0.3 is no midpoint of a related interval"] \
    [list FORGEDELAY "$latch setup_falling D against SLEEP_B rise_constraint: probe slew 0.5 is no midpoint of a constrained interval"]]

# Check the first round's deck text, and seed its probes from the results
# of the grid points in the same deck
test constraint-40 "first round probes average the in-deck results of their neighbours, the pulse width the larger edge" -body {
    set deck [round_of [planned setup_falling_rise_constraint] 1]
    set pulse_deck [round_of [planned min_pulse_width] 1]
    set seeds [lmap block [point_blocks [dict get $deck text]] {lsearch -inline -glob $block "let fd_seed = *"}]
    list [deck_faults $deck $sources] [deck_faults $pulse_deck $sources] [lrange $seeds 0 1] [lrange $seeds 9 end] \
        [lsearch -inline -glob [lindex [point_blocks [dict get $pulse_deck text]] 6] "let fd_seed = *"]
} -result {{} {} {{let fd_seed = 0} {let fd_seed = (1 * fd_result_0)}} {{let fd_seed = (fd_result_0 + fd_result_5) / 2} {let fd_seed = (fd_result_1 + fd_result_4) / 2} {let fd_seed = (fd_result_2 + fd_result_3) / 2} {let fd_seed = (fd_result_5 + fd_result_6) / 2} {let fd_seed = (fd_result_4 + fd_result_7) / 2} {let fd_seed = (fd_result_3 + fd_result_8) / 2} {let fd_seed = (fd_result_0 + fd_result_1) / 2} {let fd_seed = (fd_result_1 + fd_result_2) / 2} {let fd_seed = (fd_result_5 + fd_result_4) / 2} {let fd_seed = (fd_result_4 + fd_result_3) / 2} {let fd_seed = (fd_result_6 + fd_result_7) / 2} {let fd_seed = (fd_result_7 + fd_result_8) / 2}} {let fd_seed = (((fd_result_0 gt fd_result_1) * fd_result_0 + (fd_result_0 le fd_result_1) * fd_result_1) + ((fd_result_2 gt fd_result_3) * fd_result_2 + (fd_result_2 le fd_result_3) * fd_result_3)) / 2}}

# Seed a second round from the hint, the table and both kinds of neighbour
#
# The probe at (0.4, 0.3) lay above, so the new row at 0.4 takes the hint
# there and the plane elsewhere (0.15 and 0.03 ns). The new probes average
# a stored neighbour on the plane with a grid point of this deck.
test constraint-41 "a second round seeds its row from the hint and the table, probes its new line along the other axis, and seeds probes from stored and in-deck points" -body {
    set deck [round_of [fd::constraint::refine [probed 0.4 0.3 above]] 2]
    list [dict get $deck name] [deck_faults $deck $sources] [lmap point [dict get $deck points] {
        dict with point {list $mode $related_slew $constrained_slew $width}
    }] [lmap block [point_blocks [dict get $deck text]] {lsearch -inline -glob $block "let fd_seed = *"}]
} -result [list $latch.setup_falling_rise_constraint.round2 {} {{search 0.4 0.1 0.00517} {search 0.4 0.3 0.005} {search 0.4 0.5 0.00517} {probe 0.35 0.1 0.005} {probe 0.35 0.3 0.005} {probe 0.35 0.5 0.005} {probe 0.45 0.1 0.005} {probe 0.45 0.3 0.005} {probe 0.45 0.5 0.005} {probe 0.4 0.2 0.005} {probe 0.4 0.4 0.005}} {{let fd_seed = 1.5e-10} {let fd_seed = 1e-10} {let fd_seed = 3e-11} {let fd_seed = (1.3e-10 + fd_result_0) / 2} {let fd_seed = (7e-11 + fd_result_1) / 2} {let fd_seed = (1e-11 + fd_result_2) / 2} {let fd_seed = (fd_result_0 + 1.7e-10) / 2} {let fd_seed = (fd_result_1 + 1.1e-10) / 2} {let fd_seed = (fd_result_2 + 5e-11) / 2} {let fd_seed = (fd_result_0 + fd_result_1) / 2} {let fd_seed = (fd_result_1 + fd_result_2) / 2}}]

# A pulse width stops at a 1 ps floor, tests no narrower pulse, and stops
# there when the floor passes. Setup and hold have no floor.
test constraint-42 "a pulse deck clamps its low end and tested width to 1 ps and stops when 1 ps passes, a setup deck does not" -body {
    set pulse [point_blocks [dict get $pulse_deck text]]
    set setup [point_blocks [dict get $setup_deck text]]
    list [llength [lsearch -all -exact [lindex $pulse 0] "let fd_low = 1e-12"]] \
        [llength [lsearch -all -exact [lindex $pulse 0] "if fd_high le 1e-12"]] \
        [llength [lsearch -all -exact [lindex $pulse 0] "let fd_width_tested = 1e-12"]] \
        [llength [lsearch -all -glob [lindex $setup 0] "*1e-12*"]]
} -result {2 1 1 0}

# Skip the low end's run once a failed high end has become the low end
test constraint-43 "a search marks a failed high end as a known low end and skips the low end's run" -body {
    set block [lindex [point_blocks [dict get $setup_deck text]] 0]
    set at [lsearch -exact $block "let fd_phase = 1 + fd_low_known"]
    set loop [lsearch -exact $block "while fd_count lt $fd::constraint::search_limit"]
    set cleared [lsearch -all -exact $block "let fd_low_known = 0"]
    list [lrange $block $at-3 $at+4] [expr {[llength $cleared] == 1 && $cleared < $loop}] \
        [llength [lsearch -all -glob $block "*fd_low_known*"]]
} -result {{{if fd_phase eq 0} {if fd_margin ge 0} {let fd_high_margin = fd_margin} {let fd_phase = 1 + fd_low_known} else {let fd_low = fd_high} {let fd_low_margin = fd_margin} {let fd_low_known = 1}} 1 3}

# Seed a first round's pulse width searches edge by edge, extrapolating the
# third slew from the two before it (0.1, 0.3 and 0.5 ns: weights 2 and -1)
test constraint-44 "a first-round pulse width seeds each edge from its own edge's points" -body {
    set deck [round_of [planned min_pulse_width] 1]
    lmap point [dict get $deck points] {
        if {[dict get $point mode] ne "search"} {
            continue
        }
        list [dict get $point edge] [dict get $point related_slew] [dict get $point seed]
    }
} -result {{rise 0.1 0.0} {fall 0.1 0.0} {rise 0.3 {weighted 1 {point 0}}} {fall 0.3 {weighted 1 {point 1}}} {rise 0.5 {weighted 2 {point 2} -1 {point 0}}} {fall 0.5 {weighted 2 {point 3} -1 {point 1}}}}

# Refuse a weighted seed with an odd list, a word for a weight or a later point
test constraint-45 "a weighted seed needs pairs, numeric weights and earlier points" -body {
    list [fd::constraint::seed_expression {weighted 2 {point 1} -1 {point 0}} 3] \
        [lindex [failure {fd::constraint::seed_expression {weighted 2 {point 1} -1} 3}] 1] \
        [lindex [failure {fd::constraint::seed_expression {weighted two {point 1}} 3}] 1] \
        [lindex [failure {fd::constraint::seed_expression {weighted 1 {point 3}} 3}] 1]
} -result {{(2 * fd_result_1 + -1 * fd_result_0)} {point 3: a weighted seed needs weight and point pairs, not '2 {point 1} -1'} {point 3: seed weight 'two' is not a number} {point 3: seed term 'point 3' names no earlier point}}

# Stop a table whose missed probes have not fallen for two rounds, and no other
test constraint-46 "a table stalls when its missed probes do not fall for two rounds" -body {
    lmap history {{} {8 12} {8 12 15} {9 9 6} {12 14 0} {9 9 9} {15 12 12} {3 2 1 1}} {
        fd::constraint::stalled [dict create missed_history $history]
    }
} -result {0 0 1 0 0 1 0 0}

cleanupTests
