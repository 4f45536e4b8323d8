# Constraint search

package require forgedelay::util
package require forgedelay::cells
package require forgedelay::kit
package require forgedelay::deck
package require forgedelay::table
package provide forgedelay::constraint 1.0

namespace eval ::fd::constraint {
    # A search stops when its passing and failing values lie closer than
    # this, so that the written value is within 0.4 ps of the boundary
    variable resolution_ns 0.0004

    # Share of the resolution that a regula falsi estimate keeps from either
    # end. Falling back to the midpoint near an end instead cost the setup of
    # D falling at ss_n40C_1v60 408 transients for 46 points against 267,
    # with every value within 0.22 ps.
    variable guard_share 0.45

    # Transients a point may take, reference included
    variable search_limit 32

    # Half width of the first bracket, unseeded and seeded. The odd digits
    # keep the first values off round multiples of the time step.
    variable first_width_ns 0.0503
    variable seeded_width_ns 0.00517

    # Search range about a point's seed: this plus the point's related and
    # constrained slews (the related slew alone for a pulse width). A bracket
    # triples its half width at each widening, and its end is cut at the
    # range, so a point takes at most the widenings that carry its first half
    # width there (5 from a seeded bracket at 1.02 ns, 3 from an unseeded
    # one). A point whose end at the range still lies on the same side fails.
    # Without it a wrong stimulus widened until each transient lasted
    # microseconds.
    variable range_ns 1.0

    # Time step of a search, and the smaller slew from which the long one is
    # taken. The arcs' rule gives 1 ps at the smallest slew, and at tt the 27
    # values of three 3x3 tables moved by 0.2 ps at most at 2.5 ps, for two
    # thirds of the CPU. At ss_n40C_1v60, 5 ps moved setup by 0.52 ps with
    # both slews at 0.01 ns and by 0.06 ps at most with either slew at 1.25 ns
    # or more. The stop is a whole number of steps, which ngspice prints
    # exactly in its six digits below 100 ns.
    variable step_ns 0.0025
    variable long_step_ns 0.005
    variable long_step_slew_ns 0.1

    # Bound between points. A probe takes the whole bound, as the grid rule
    # reads. At half of it the tables at ss_n40C_1v60 reached 10x9 slews and
    # 2220 CPU-s, against 7x7 and 1090 CPU-s, and the unseen points at tt and
    # ff_n40C_1v95 still held 10 ps with the whole bound (4.7 and 7.4 ps at
    # worst).
    variable bound_ps 10.0
}

# Kind of search for a timing type
proc ::fd::constraint::kind {type} {
    switch -- $type {
        setup_falling { return setup }
        hold_falling { return hold }
        min_pulse_width { return pulse }
        default { ::fd::fail "no search for timing type '$type'" }
    }
}

# Liberty table that one search edge fills
#
# Setup and hold take the edge of the constrained data input. A pulse width
# is the wider of the searches that open the latch onto a high and onto a
# low data input, both written as the enable's rise_constraint.
proc ::fd::constraint::table_name {type edge} {
    if {[kind $type] eq "pulse"} {
        return rise_constraint
    }
    return ${edge}_constraint
}

# Offsets and levels of the driver waveform at one slew, with its crossing of a threshold
proc ::fd::constraint::edge_shape {header slew threshold} {
    set points [::fd::deck::waveform $header $slew]
    set crossing ""
    foreach {time level} $points {
        if {[info exists previous_time] && $level >= $threshold && $previous_level < $threshold} {
            set crossing [expr {$previous_time + ($threshold - $previous_level) / ($level - $previous_level) * ($time - $previous_time)}]
        }
        if {$level == $threshold && $crossing eq ""} {
            set crossing $time
        }
        set previous_time $time
        set previous_level $level
    }
    if {$crossing eq ""} {
        ::fd::fail "the driver waveform at slew $slew ns never crosses [expr {$threshold * 100}] %"
    }
    return [dict create points $points crossing $crossing ramp [expr {[lindex $points end-1] - [lindex $points 0]}]]
}

# Check that the driver waveform is one straight ramp, which the pulse search needs
proc ::fd::constraint::check_linear {shape slew} {
    set points [dict get $shape points]
    set ramp [dict get $shape ramp]
    set start [lindex $points 0]
    foreach {time level} $points {
        if {abs(($time - $start) / $ramp - $level) > 1e-4} {
            ::fd::fail "the pulse width search needs a straight driver ramp, and at slew $slew ns the waveform bends at level $level"
        }
    }
}

# Control lines that fill vector NAME with a PWL of edges, times from control expressions
#
# Each edge is {expression rise|fall shape}: its waveform starts at the time
# the expression gives, in seconds. The vector keeps full precision, where a
# substituted value would keep six digits.
proc ::fd::constraint::wave_lines {name initial voltage edges} {
    set values [list 0 [format %.6g $initial]]
    foreach edge $edges {
        lassign $edge start direction shape
        foreach {offset level} [dict get $shape points] {
            set value [expr {$direction eq "rise" ? $level : 1.0 - $level}]
            lappend values "$start + [format %.10g [expr {$offset * 1e-9}]]" [format %.6g [expr {$value * $voltage}]]
        }
    }
    return [list "let $name = vector([llength $values])" {*}[element_lines $name 0 $values]]
}

# Control lines that set elements of vector NAME from FIRST on
proc ::fd::constraint::element_lines {name first values} {
    set lines {}
    set index $first
    foreach value $values {
        lappend lines "let $name\[$index\] = $value"
        incr index
    }
    return $lines
}

# Half width of a point's search range in ns
proc ::fd::constraint::search_range {related_slew constrained_slew} {
    variable range_ns
    set range [expr {$range_ns + $related_slew}]
    if {$constrained_slew ne ""} {
        set range [expr {$range + $constrained_slew}]
    }
    return $range
}

# Widenings that carry a bracket's end from its first half width to the range
#
# After k widenings the end lies width * (3^(k+1) - 1) / 2 from the seed.
proc ::fd::constraint::widenings {width range} {
    set reach $width
    set step $width
    for {set count 0} {$count < 64} {incr count} {
        if {$reach >= $range} {
            return $count
        }
        set step [expr {3 * $step}]
        set reach [expr {$reach + $step}]
    }
    ::fd::fail "a bracket of half width $width ns does not reach the search range of $range ns in 64 widenings"
}

# Control text of one search point
#
# The point first runs a reference transient, which gives the delay that the
# pass rule pushes out and the output level before the measured edge. The
# search then keeps a passing and a failing value and moves between them by
# regula falsi with the Illinois halving, each estimate kept a guard inside
# either end. A pass has a margin of zero or more: the output is past half
# its swing at the deadline and ends within the rail share of its level, or
# for hold, never leaves the stored level by more than the rail share. A
# probe stops after its first two transients when they hold the boundary,
# and searches on like any point when they do not.
proc ::fd::constraint::point_text {context index} {
    variable resolution_ns
    variable search_limit
    variable guard_share
    dict with context {}

    # Reference with the latch left open, or the pulse left high, once a slot
    set reference ""
    if {$reference_new} {
        set reference_stop [expr {ceil($reference_stop / $step - 1e-6) * $step}]
        set reference [::fd::deck::fill search_reference.sp [dict merge $reference_mapping [dict create \
            STEP [format %gn $step] STOP [format %.10gn $reference_stop] \
            TRIGGER $trigger TRIGGER_EDGE $trigger_edge OUTPUT_EDGE $output_edge OUT $output \
            HALF [format %.6g $half] T_CHECK [format %.6gn $reference_check] SLOT $reference_slot]]]
    }

    # Setup and hold have no floor, so theirs lies a second below any value tried
    set floor_text -1
    if {$floor ne ""} {
        set floor_text [format %.10g [expr {$floor * 1e-9}]]
    }
    set step_seconds [format %.10g [expr {$step * 1e-9}]]
    set text [::fd::deck::fill search_point.sp [dict create \
        INDEX $index WHAT $what CAPACITANCE [format %.6gp $load] REFERENCE $reference SLOT $reference_slot \
        SEED [seed_expression $seed $index] RANGE [format %.10g [expr {$range * 1e-9}]] FLOOR $floor_text \
        PROBE [expr {$mode eq "probe"}] WIDTH [format %.10g [expr {$width * 1e-9}]] \
        WIDENINGS [widenings $width $range] LIMIT $search_limit \
        RESOLUTION [format %.10g [expr {$resolution_ns * 1e-9}]] \
        GUARD [format %.10g [expr {$guard_share * $resolution_ns * 1e-9}]] \
        STIMULUS $stimulus STEP [format %gn $step] STEP_SECONDS $step_seconds MARGIN $margin]]
    return [join [lsearch -all -inline -not -exact [split [string trimright $text \n] \n] ""] \n]
}

# Control expression of a seed in seconds
#
# A seed is "last" (the previous point's result), a number in ns, or a list
# of terms to average, each a number in ns, "point N" for the result of an
# earlier point of the same deck, or "larger N M" for the larger of two.
proc ::fd::constraint::seed_expression {seed index} {
    if {$seed eq "last"} {
        return fd_last
    }
    if {[llength $seed] == 0} {
        ::fd::fail "point $index: an empty seed"
    }
    if {[lindex $seed 0] eq "weighted"} {
        return [weighted_expression [lrange $seed 1 end] $index]
    }
    set terms {}
    foreach term $seed {
        if {[llength $term] >= 2 && [lindex $term 0] in {point larger}} {
            set names {}
            foreach other [lrange $term 1 end] {
                if {![string is integer -strict $other] || $other < 0 || $other >= $index} {
                    ::fd::fail "point $index: seed term '$term' names no earlier point"
                }
                lappend names fd_result_$other
            }
            if {[lindex $term 0] eq "point" && [llength $names] != 1} {
                ::fd::fail "point $index: seed term '$term' names more than one point"
            }
            if {[lindex $term 0] eq "larger" && [llength $names] != 2} {
                ::fd::fail "point $index: seed term '$term' does not name two points"
            }
            if {[llength $names] == 1} {
                lappend terms [lindex $names 0]
            } else {
                lassign $names first second
                lappend terms "(($first gt $second) * $first + ($first le $second) * $second)"
            }
        } elseif {[::fd::is_number $term]} {
            lappend terms [format %.10g [expr {$term * 1e-9}]]
        } else {
            ::fd::fail "point $index: seed term '$term' is neither a number nor an earlier point"
        }
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return "([join $terms { + }]) / [llength $terms]"
}

# Margin of the delay rule: past half the swing at the deadline
#
# An output that passes half its swing in time but does not end within the
# rail share of its new level fails by its end margin.
proc ::fd::constraint::delay_margin {edge output half after voltage rail_share} {
    return [::fd::deck::fill search_delay_margin.sp [dict create \
        OUT $output SIGN [expr {$edge eq "rise" ? 1 : -1}] HALF [format %.6g $half] \
        VOLTAGE [format %.6g $voltage] RAIL_SHARE [format %.6g $rail_share] AFTER [format %.6g $after]]]
}

# Control expression of a weighted sum of earlier points' results
proc ::fd::constraint::weighted_expression {terms index} {
    if {[llength $terms] == 0 || [llength $terms] % 2} {
        ::fd::fail "point $index: a weighted seed needs weight and point pairs, not '$terms'"
    }
    set parts {}
    foreach {weight term} $terms {
        if {![::fd::is_number $weight]} {
            ::fd::fail "point $index: seed weight '$weight' is not a number"
        }
        if {[llength $term] != 2 || [lindex $term 0] ne "point"
                || ![string is integer -strict [lindex $term 1]] || [lindex $term 1] < 0 || [lindex $term 1] >= $index} {
            ::fd::fail "point $index: seed term '$term' names no earlier point"
        }
        lappend parts "[format %.10g $weight] * fd_result_[lindex $term 1]"
    }
    return "([join $parts { + }])"
}

# Seed of a first-round point from the points searched before it in the deck
#
# A point in the first row is extrapolated along the row from the two before
# it, and a point in a later row takes the bilinear estimate from its row's
# previous point and the two points of the row before. The first point of a
# later row is extrapolated along its column. Each term is the result of the
# same edge, so that the two edges of a pulse width seed apart.
proc ::fd::constraint::first_round_seed {ordered position indices edge_index} {
    lassign [lindex $ordered $position] related constrained
    set index_of [lambda_index $indices $edge_index]
    set done [lrange $ordered 0 $position-1]

    # Points of the same row before this one, nearest last
    set row {}
    set before_rows {}
    foreach pair $done {
        if {[lindex $pair 0] == $related} {
            lappend row $pair
        } else {
            dict lappend before_rows [lindex $pair 0] $pair
        }
    }
    set one_dimensional [expr {$constrained eq ""}]
    if {$one_dimensional} {
        set row $done
        set before_rows {}
    }
    set last_row ""
    if {[dict size $before_rows] > 0} {
        set last_row [lindex [dict keys $before_rows] end]
    }
    set at [expr {$one_dimensional ? 0 : 1}]

    # Bilinear from the row before, where it holds both columns
    if {[llength $row] > 0 && $last_row ne ""} {
        set previous [lindex $row end]
        set above [find_pair [dict get $before_rows $last_row] $constrained]
        set above_previous [find_pair [dict get $before_rows $last_row] [lindex $previous 1]]
        if {$above ne "" && $above_previous ne ""} {
            return [list weighted 1 [list point [{*}$index_of $previous]] 1 [list point [{*}$index_of $above]] \
                -1 [list point [{*}$index_of $above_previous]]]
        }
    }

    # Extrapolate along the row, or along the column for a row's first point
    if {[llength $row] >= 2} {
        lassign [lrange $row end-1 end] second first
        set x [lindex [list $related $constrained] $at]
        set x1 [lindex $first $at]
        set x2 [lindex $second $at]
    } elseif {[llength $row] == 0 && [dict size $before_rows] >= 2} {
        set rows [dict keys $before_rows]
        set first [find_pair [dict get $before_rows [lindex $rows end]] $constrained]
        set second [find_pair [dict get $before_rows [lindex $rows end-1]] $constrained]
        if {$first eq "" || $second eq ""} {
            return ""
        }
        set x $related
        set x1 [lindex $first 0]
        set x2 [lindex $second 0]
    } else {
        set neighbour ""
        if {[llength $row] == 1} {
            set neighbour [lindex $row 0]
        } elseif {$last_row ne ""} {
            set neighbour [find_pair [dict get $before_rows $last_row] $constrained]
        }
        if {$neighbour eq ""} {
            return ""
        }
        return [list weighted 1 [list point [{*}$index_of $neighbour]]]
    }
    set fraction [expr {($x - $x1) / ($x1 - $x2)}]
    return [list weighted [format %.10g [expr {1.0 + $fraction}]] [list point [{*}$index_of $first]] \
        [format %.10g [expr {-$fraction}]] [list point [{*}$index_of $second]]]
}

# Command prefix that gives a pair's point index for one edge
proc ::fd::constraint::lambda_index {indices edge_index} {
    return [list apply {{indices edge_index pair} {
        lindex [dict get $indices [::fd::constraint::point_key {*}$pair]] $edge_index
    }} $indices $edge_index]
}

# Pair of a list with a given constrained slew, or ""
proc ::fd::constraint::find_pair {pairs constrained} {
    foreach pair $pairs {
        if {[lindex $pair 1] == $constrained} {
            return $pair
        }
    }
    return ""
}

# Stimulus, stop and margin of one point of a setup or hold search
#
# The value searched is the time from the data edge to the closing edge for
# setup, and from the closing edge to the data edge for hold, both at 50 %.
# Both edges start no earlier than the deck's start time.
proc ::fd::constraint::setup_hold_context {kind edge header voltage data enable output related_slew constrained_slew settle rail_share} {
    set output [string tolower $output]
    variable ::fd::deck::start_ns
    set threshold [expr {[dict get $header input_threshold_pct_rise] / 100.0}]
    set data_shape [edge_shape $header $constrained_slew $threshold]
    set enable_shape [edge_shape $header $related_slew $threshold]
    set half [expr {$threshold * $voltage}]
    set degrade [expr {1.0 + [dict get $header violation_delay_degrade_pct] / 100.0}]
    set anchor [expr {($start_ns + max([dict get $data_shape crossing], [dict get $enable_shape crossing])) * 1e-9}]
    set before [expr {$edge eq "rise" ? 0.0 : $voltage}]
    set after [expr {$voltage - $before}]
    set data_crossing [format %.10g [expr {[dict get $data_shape crossing] * 1e-9}]]
    set enable_crossing [format %.10g [expr {[dict get $enable_shape crossing] * 1e-9}]]
    set data_wave [wave_lines fd_data_wave $before $voltage [list [list "fd_data_half - $data_crossing" $edge $data_shape]]]
    set pins [dict create DATA [string tolower $data] ENABLE [string tolower $enable]]

    # Reference: the data edge through the open latch
    set reference_mapping [dict merge $pins [dict create WHAT "$data [expr {$edge eq "rise" ? "rising" : "falling"}] through the open latch" \
        WAVES [join [list "let fd_data_half = [format %.10g $anchor]" {*}$data_wave] \n] \
        ENABLE_WAVE "\[ 0 [format %.6g $voltage] 1 [format %.6g $voltage] \]"]]
    set data_ramp [expr {[dict get $data_shape ramp] * 1e-9}]
    set reference_stop [expr {($anchor + $data_ramp) * 1e9 + 2.0 * $settle + [dict get $data_shape ramp]}]

    # Search: setup moves the data edge earlier, hold moves it later
    set enable_wave [wave_lines fd_enable_wave $voltage $voltage [list [list "fd_enable_half - $enable_crossing" fall $enable_shape]]]
    set stimulus [::fd::deck::fill search_$kind.sp [dict merge $pins [dict create \
        ANCHOR [format %.10g $anchor] WAVES [join [concat $data_wave $enable_wave] \n] DEGRADE [format %.6g $degrade] \
        TAIL [format %.10g [expr {$settle * 1e-9}]] \
        DATA_CROSSING $data_crossing DATA_RAMP [format %.10g $data_ramp] \
        ENABLE_CROSSING $enable_crossing ENABLE_RAMP [format %.10g [expr {[dict get $enable_shape ramp] * 1e-9}]]]]]
    if {$kind eq "setup"} {
        set margin [delay_margin $edge $output $half $after $voltage $rail_share]
    } else {
        set margin [::fd::deck::fill search_hold_margin.sp [dict create \
            EXTREME [expr {$before == 0.0 ? "max" : "min"}] OUT $output T_FROM [format %.6gn [expr {$start_ns * 0.5}]] \
            RAIL_SHARE [format %.6g $rail_share] BEFORE [format %.6g $before] VOLTAGE [format %.6g $voltage]]]
    }
    return [dict create reference_mapping $reference_mapping reference_stop $reference_stop \
        reference_check [expr {$start_ns * 0.5}] \
        trigger [string tolower $data] trigger_edge $edge output_edge $edge half $half floor "" \
        stimulus $stimulus margin $margin]
}

# Stimulus, stop and margin of one point of a pulse width search
#
# The latch starts open with the data input at the output's old level, closes
# at the fast slew, and the data input then moves to the new level. The value
# searched is the width of the enable's high pulse at 50 %. A pulse narrower
# than its ramp is cut to a triangle, which a straight ramp allows. At slow
# slews a triangle that just reaches 50 % can write the latch, so the search
# stops at a floor of 1 ps and writes it when that width passes.
proc ::fd::constraint::pulse_context {edge header voltage data enable output related_slew fast settle rail_share} {
    set output [string tolower $output]
    variable ::fd::deck::start_ns
    variable ::fd::deck::settle_fixed_ns
    set threshold [expr {[dict get $header input_threshold_pct_rise] / 100.0}]
    set shape [edge_shape $header $related_slew $threshold]
    check_linear $shape $related_slew
    set fast_shape [edge_shape $header $fast $threshold]
    set half [expr {$threshold * $voltage}]
    set degrade [expr {1.0 + [dict get $header violation_delay_degrade_pct] / 100.0}]
    set after [expr {$edge eq "rise" ? $voltage : 0.0}]
    set before [expr {$voltage - $after}]
    set pause [expr {[dict get $fast_shape ramp] + $settle_fixed_ns}]
    set close $start_ns
    set change [expr {$close + $pause}]
    set open [expr {($change + $pause) * 1e-9}]
    set ramp [expr {[dict get $shape ramp] * 1e-9}]
    set crossing [expr {[dict get $shape crossing] * 1e-9}]
    set closing [list [format %.10g [expr {$close * 1e-9}]] fall $fast_shape]
    set data_wave [wave_lines fd_data_wave $before $voltage \
        [list [list [format %.10g [expr {$change * 1e-9}]] $edge $fast_shape]]]
    set pins [dict create DATA [string tolower $data] ENABLE [string tolower $enable]]

    # Reference: the enable opens and stays high
    set enable_wave [wave_lines fd_enable_wave $voltage $voltage [list $closing [list [format %.10g $open] rise $shape]]]
    set reference_mapping [dict merge $pins [dict create WHAT "$enable opening the latch and held high" \
        WAVES [join [concat $data_wave $enable_wave] \n] ENABLE_WAVE fd_enable_wave]]

    # Search: the closing edge, then a trapezoid at or above the ramp or a triangle below it
    set fixed [list 0 [format %.6g $voltage]]
    foreach {offset level} [dict get $fast_shape points] {
        lappend fixed [format %.10g [expr {$close * 1e-9 + $offset * 1e-9}]] [format %.6g [expr {(1.0 - $level) * $voltage}]]
    }
    set open_text [format %.10g $open]
    set ramp_text [format %.10g $ramp]
    set half_ramp [format %.10g [expr {$ramp / 2}]]
    set fall_start "($open_text + fd_width_tested)"
    set peak_time "($open_text + ($ramp_text + fd_width_tested) / 2)"
    set peak_level "([format %.6g $voltage] * ($ramp_text + fd_width_tested) / (2 * $ramp_text))"
    set high [format %.6g $voltage]
    set middle [format %.6g [expr {$voltage / 2}]]
    set trapezoid [list $open_text 0 "$open_text + $half_ramp" $middle "$open_text + $ramp_text" $high \
        $fall_start $high "$fall_start + $half_ramp" $middle "$fall_start + $ramp_text" 0]
    set triangle [list $open_text 0 "($open_text + $peak_time) / 2" "$peak_level / 2" $peak_time $peak_level \
        "$peak_time + 1e-15" $peak_level "($peak_time + $fall_start + $ramp_text) / 2" "$peak_level / 2" "$fall_start + $ramp_text" 0]
    set waves [list {*}$data_wave "let fd_enable_wave = vector([expr {[llength $fixed] + [llength $trapezoid]}])" \
        {*}[element_lines fd_enable_wave 0 $fixed]]
    set stimulus [::fd::deck::fill search_pulse.sp [dict merge $pins [dict create \
        WAVES [join $waves \n] RAMP $ramp_text OPEN $open_text \
        TRAPEZOID [join [element_lines fd_enable_wave [llength $fixed] $trapezoid] \n] \
        TRIANGLE [join [element_lines fd_enable_wave [llength $fixed] $triangle] \n] \
        CROSSING [format %.10g [expr {$open + $crossing}]] DEGRADE [format %.6g $degrade] \
        TAIL [format %.10g [expr {$settle * 1e-9}]]]]]
    return [dict create reference_mapping $reference_mapping reference_stop [expr {($open + $ramp) * 1e9 + 2.0 * $settle}] \
        reference_check [expr {$open * 1e9 - 0.001}] \
        trigger [string tolower $enable] trigger_edge rise output_edge $edge half $half floor 0.001 \
        stimulus $stimulus margin [delay_margin $edge $output $half $after $voltage $rail_share]]
}

# Deck of one search table
#
# Each point is a dict of edge (the data edge for setup and hold, the output
# edge for a pulse width), related_slew, constrained_slew (empty for a pulse
# width), seed (ns, or "last" for the previous point's result) and width (ns).
proc ::fd::constraint::deck {cells cell constraint name corner header netlist points load rail_share} {
    variable step_ns
    variable long_step_ns
    variable long_step_slew_ns
    variable ::fd::deck::settle_fixed_ns
    variable ::fd::deck::settle_kohm
    set type [dict get $constraint type]
    set kind [kind $type]
    if {![dict exists $cells $cell latch]} {
        ::fd::fail "$cell: a constraint search needs the latch in the cell list"
    }
    if {[llength $points] == 0} {
        ::fd::fail "$cell $type: a search deck needs one point or more"
    }
    set data [dict get $cells $cell latch data_in]
    set enable [dict get $cells $cell latch enable]
    set output [::fd::deck::output_pin $cells $cell]
    set voltage [::fd::deck::pin_voltage $cells $cell $output $header]
    set settle [expr {$settle_fixed_ns + $settle_kohm * $load}]
    set fast [::fd::deck::fast_slew $header]
    foreach point $points {
        foreach key {edge related_slew constrained_slew seed width} {
            if {![dict exists $point $key]} {
                ::fd::fail "$cell $type: search point '$point' has no $key"
            }
        }
        set related_slew [dict get $point related_slew]
        if {![::fd::is_number $related_slew] || $related_slew <= 0} {
            ::fd::fail "$cell $type: related slew '$related_slew' of a search point is not a positive number"
        }
    }
    set texts {}
    set expected {}
    set slots {}
    set steps 0
    set index 0
    foreach point $points {
        set edge [dict get $point edge]
        if {$edge ni {rise fall}} {
            ::fd::fail "$cell $type: edge '$edge' is not rise or fall"
        }
        set related_slew [dict get $point related_slew]
        set constrained_slew [dict get $point constrained_slew]
        if {$kind eq "pulse"} {
            set context [pulse_context $edge $header $voltage $data $enable $output $related_slew $fast $settle $rail_share]
            set what "$type of $enable, output [expr {$edge eq "rise" ? "rising" : "falling"}], slew $related_slew ns"
        } else {
            if {![::fd::is_number $constrained_slew] || $constrained_slew <= 0} {
                ::fd::fail "$cell $type: constrained slew '$constrained_slew' of a search point is not a positive number"
            }
            set context [setup_hold_context $kind $edge $header $voltage $data $enable $output \
                $related_slew $constrained_slew $settle $rail_share]
            set what "$type of $data ${edge} against $enable, slews $related_slew and $constrained_slew ns"
        }
        set smaller [expr {$kind eq "pulse" ? $related_slew : min($related_slew, $constrained_slew)}]
        set step [expr {$smaller >= $long_step_slew_ns ? $long_step_ns : $step_ns}]
        dict set context step $step
        dict set context output [string tolower $output]
        dict set context load $load
        dict set context what $what
        dict set context seed [dict get $point seed]
        dict set context range [search_range $related_slew [expr {$kind eq "pulse" ? "" : $constrained_slew}]]
        set width [dict get $point width]
        if {![::fd::is_number $width] || $width <= 0 || $width >= [dict get $context range]} {
            ::fd::fail "$cell $type: width '$width' of a search point is not a positive number below its search range of [dict get $context range] ns"
        }
        dict set context width $width
        dict set context mode [expr {[dict exists $point mode] ? [dict get $point mode] : "search"}]
        if {[dict get $context mode] ni {search probe}} {
            ::fd::fail "$cell $type: mode '[dict get $context mode]' of a search point is not search or probe"
        }

        # Share the reference between points whose reference stimulus is the same
        set reference_key [list $edge [expr {$kind eq "pulse" ? $related_slew : $constrained_slew}]]
        dict set context reference_new [expr {![dict exists $slots $reference_key]}]
        if {![dict exists $slots $reference_key]} {
            dict set slots $reference_key [dict size $slots]
        }
        dict set context reference_slot [dict get $slots $reference_key]
        lappend texts [point_text $context $index]
        dict set expected $index [list reference start_level seed range converged exhausted widenings transients \
            passing failing value margin outside]
        set steps [expr {$steps + 12 * [dict get $context reference_stop] / $step}]
        incr index
    }

    # Make the vectors that outlive a transient's plot in the constant plot first
    # Start fd_last at the first point's seed where that is a number
    set first_seed [dict get [lindex $points 0] seed]
    if {![::fd::is_number $first_seed]} {
        set first_seed 0.0
    }
    set body [list "let fd_last = [format %.10g [expr {$first_seed * 1e-9}]]"]
    foreach vector {fd_reference fd_start fd_margin fd_end_margin} {
        lappend body "let $vector = 0"
    }
    for {set point 0} {$point < $index} {incr point} {
        lappend body "let fd_result_$point = 0"
    }
    foreach slot [dict values $slots] {
        lappend body "let fd_reference_$slot = 0" "let fd_start_$slot = 0"
    }
    lappend body {*}$texts
    set text [::fd::deck::frame search "$type of $data against $enable" $cells $cell $corner $header $netlist \
        $output [join $body \n] $index]
    return [dict create name "$cell.$name" text $text expected $expected points $points \
        constraint $constraint load $load voltage $voltage steps $steps]
}

# Searched values of a deck in ns, failing on a search that did not converge or a wrong start
#
# A probe point gives a pair instead: "within {}" when its first bracket held
# the boundary, else "above VALUE" or "below VALUE" with the value that its
# search went on to find. The echoed values keep six digits, so a passing
# value may lie outside its range by that rounding of the seed, the range
# and itself.
proc ::fd::constraint::values {deck results rail_share} {
    set values {}
    set voltage [dict get $deck voltage]
    set index 0
    foreach point [dict get $deck points] {
        set where "[dict get $deck name] point $index"
        foreach name {start_level seed range converged exhausted widenings transients passing failing value margin outside} {
            if {![dict exists $results $index $name] || ![::fd::is_number [dict get $results $index $name]]} {
                ::fd::fail "$where: no number for $name"
            }
            set $name [dict get $results $index $name]
        }
        set start [expr {[dict get $point edge] eq "rise" ? 0.0 : $voltage}]
        if {abs($start_level - $start) > $rail_share * $voltage} {
            ::fd::fail "$where: the output starts at $start_level V, not within [expr {round($rail_share * 100)}]% of $start V"
        }

        # Fail a boundary outside the range, and a result that left it
        if {$exhausted != 0} {
            ::fd::fail [format "%s: the boundary lies outside the search range of \u00b1%.4f ns about the seed %.4f ns after %d widenings (last value %.4f ns, margin %.3f)" \
                $where [expr {$range * 1e9}] [expr {$seed * 1e9}] [expr {int($widenings)}] [expr {$value * 1e9}] $margin]
        }
        if {abs($passing - $seed) > $range + 1e-5 * ($range + abs($seed))} {
            ::fd::fail [format "%s: the passing value %.4f ns lies outside the search range of \u00b1%.4f ns about the seed %.4f ns" \
                $where [expr {$passing * 1e9}] [expr {$range * 1e9}] [expr {$seed * 1e9}]]
        }

        # Stop a probe whose first bracket held the boundary, else require convergence
        set probe [expr {[dict exists $point mode] && [dict get $point mode] eq "probe"}]
        if {$probe} {
            if {$outside != -1 && $outside != 0 && $outside != 1} {
                ::fd::fail "$where: outside '$outside' is not -1, 0 or 1"
            }
            if {$outside == 0} {
                lappend values {within {}}
                incr index
                continue
            }
        }
        if {$converged != 1} {
            ::fd::fail [format "%s: the search did not converge in %d transients (passing %.4f ns, failing %.4f ns)" \
                $where $transients [expr {$passing * 1e9}] [expr {$failing * 1e9}]]
        }
        if {$probe} {
            lappend values [list [expr {$outside == 1 ? "above" : "below"}] [expr {$passing * 1e9}]]
        } else {
            lappend values [expr {$passing * 1e9}]
        }
        incr index
    }
    return $values
}

proc ::fd::constraint::point_key {related constrained} {
    if {$constrained eq ""} {
        return [format %.10g $related]
    }
    return [format "%.10g %.10g" $related $constrained]
}

# Search tables of one cell on the kit's grids of the corner
#
# Setup and hold give one table a data edge. A pulse width is one table whose
# points search both output edges and keep the wider pulse.
proc ::fd::constraint::plan {cells cell grids netlist load} {
    set entries {}
    foreach constraint [::fd::cells::constraints $cells $cell] {
        set type [dict get $constraint type]
        set pin [dict get $constraint pin]
        set related [dict get $constraint related]
        if {[kind $type] eq "pulse"} {
            set tables [list rise_constraint {rise fall}]
        } else {
            set tables [list rise_constraint rise fall_constraint fall]
        }
        foreach {table edges} $tables {
            set key [list $pin $related $table "" $type]
            if {![dict exists $grids $key]} {
                ::fd::fail "$cell: the kit has no $type $table table of $pin against $related to take a grid from"
            }
            set related_slews [dict get $grids $key index_1]
            set constrained_slews [dict get $grids $key index_2]
            ::fd::table::check_index $related_slews "$cell $type $table related slews"
            if {[kind $type] eq "pulse"} {
                if {[llength $constrained_slews] != 0} {
                    ::fd::fail "$cell: the kit's $type table has a second index"
                }
            } else {
                ::fd::table::check_index $constrained_slews "$cell $type $table constrained slews"
            }
            set name [expr {[kind $type] eq "pulse" ? $type : "${type}_$table"}]
            lappend entries [dict create kind constraint cell $cell constraint $constraint table $table \
                edges $edges name $name netlist $netlist load $load \
                related_slews $related_slews constrained_slews $constrained_slews \
                related_intervals [::fd::table::intervals $related_slews] constrained_intervals [::fd::table::intervals $constrained_slews] \
                store {} probes {} hints {} seed_table {} new_related {} new_constrained {} done 0]
        }
    }
    return $entries
}

# Slew pairs of a grid, one slew alone for a pulse width
proc ::fd::constraint::pairs {related_slews constrained_slews} {
    set pairs {}
    foreach related $related_slews {
        if {[llength $constrained_slews] == 0} {
            lappend pairs [list $related ""]
            continue
        }
        foreach constrained $constrained_slews {
            lappend pairs [list $related $constrained]
        }
    }
    return $pairs
}

# Interpolated value of a table at one pair
proc ::fd::constraint::lookup {table related constrained} {
    if {[llength [dict get $table index_2]] == 0} {
        return [::fd::table::interpolate_1d [dict get $table index_1] [dict get $table values] $related]
    }
    return [::fd::table::interpolate [dict get $table index_1] [dict get $table index_2] \
        [dict get $table values] $related $constrained]
}

# Cell and table as messages name them
proc ::fd::constraint::title {entry} {
    set constraint [dict get $entry constraint]
    return "[dict get $entry cell] [dict get $constraint type] [dict get $constraint pin] against [dict get $constraint related] [dict get $entry table]"
}

# Constraints of one cell for Liberty, each with its tables
proc ::fd::constraint::assemble {entries} {
    set constraints {}
    set order {}
    foreach entry $entries {
        set constraint [dict get $entry constraint]
        set key [dict get $constraint type]
        if {![dict exists $constraints $key]} {
            dict set constraints $key [dict merge $constraint [dict create tables {} refinement {}]]
            lappend order $key
        }
        dict set constraints $key tables [dict get $entry table] [dict get $entry final]
        dict set constraints $key refinement [dict get $entry table] [dict get $entry refinement]
    }
    return [lmap key $order {dict get $constraints $key}]
}
