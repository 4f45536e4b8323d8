# Constraint search tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::constraint
package require forgedelay::constraint_grid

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

# Faults of a whole deck: one search block a point, a probe flag only on
# probes, the point's step on every tran line, whole-step reference stops,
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
        set probe [expr {[dict exists $point mode] && [dict get $point mode] eq "probe"}]
        if {[lsearch -all -exact $block "let fd_probe = $probe"] eq ""} {
            lappend faults "point $index: no 'let fd_probe = $probe'"
        }
        set searches [llength [lsearch -all -exact $block "while fd_count lt $fd::constraint::search_limit"]]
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

set echoed_names {reference start_level seed range converged exhausted widenings transients passing failing value margin outside}

# Check the setup deck's title, points, steps, vectors and names
test constraint-8 "the setup deck has one search a point, its steps, whole vectors and each point's names" -body {
    list [lindex [split [dict get $setup_deck text] \n] 0] [deck_faults $setup_deck $sources] \
        [dict get $setup_deck expected] [lines_with [dict get $setup_deck text] "echo \"fd end"]
} -result [list "forgedelay search deck: $latch setup_falling of D against SLEEP_B at tt_025C_1v80" {} \
    [dict create 0 $echoed_names 1 $echoed_names] \
    {{echo "fd end 2"}}]

# Check the pulse deck the same way
test constraint-9 "the pulse deck has one search a point, its step, whole vectors and each point's names" -body {
    list [deck_faults $pulse_deck $sources] [dict keys [dict get $pulse_deck expected]] \
        [lines_with [dict get $pulse_deck text] "* point"]
} -result {{} {0 1} {{* point 0: min_pulse_width of SLEEP_B, output rising, slew 0.01 ns} {* point 1: min_pulse_width of SLEEP_B, output falling, slew 0.5 ns}}}

# Check a hold deck the same way, with its excursion measured from the stored level
test constraint-53 "the hold deck has one search a point, and measures the rising point's highest and the falling point's lowest output" -body {
    set hold_deck [fd::constraint::deck $cells $latch $hold hold_falling_rise_constraint $corner $header $netlist \
        $setup_points 0.0005 0.1]
    list [deck_faults $hold_deck $sources] [lines_with [dict get $hold_deck text] "meas tran fd_extreme"] \
        [llength [lines_with [dict get $hold_deck text] "meas tran fd_at_deadline"]]
} -result {{} {{meas tran fd_extreme max v(q) from=0.05n to=$&fd_end} {meas tran fd_extreme min v(q) from=0.05n to=$&fd_end}} 0}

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
        0 {reference 1e-10 start_level 0.01 seed 1.2e-10 range 1.51e-9 converged 1 exhausted 0 widenings 0
            transients 12 passing 1.2345e-10 failing 1.2310e-10 value 1.2310e-10 margin -0.003 outside 0} \
        1 {reference 2e-10 start_level 1.79 seed 0 range 1.02e-9 converged 1 exhausted 0 widenings 1
            transients 9 passing -4.5e-11 failing -4.6e-11 value -4.5e-11 margin 0.002 outside -1}]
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
        [failure {fd::constraint::values $search_deck [searched 1 failing 4.6e-11s] 0.1}] \
        [failure {fd::constraint::values $search_deck [searched 0 range -] 0.1}] \
        [failure {fd::constraint::values $search_deck [searched 1 exhausted yes] 0.1}]
} -result {{FORGEDELAY {search_case point 0: no number for passing}} {FORGEDELAY {search_case point 1: no number for failing}} {FORGEDELAY {search_case point 0: no number for range}} {FORGEDELAY {search_case point 1: no number for exhausted}}}

# Search range

# Name the range and the widenings that reach it
#
# A seeded bracket of 5.17 ps reaches 0.626 ns after 4 widenings and
# 1.88 ns after 5, and an unseeded one of 50.3 ps reaches 0.654 and
# 2.01 ns after 2 and 3. A bracket of 1 ns reaches 4 ns after 1 and 13 ns
# after 2, so a range just past either needs one more.
test constraint-47 "the range is 1 ns and the slews, and the widenings are those that reach it, on and just past each reach" -body {
    list [value [fd::constraint::search_range 0.01 0.01]] [value [fd::constraint::search_range 0.5 {}]] \
        [fd::constraint::widenings 0.00517 1.02] [fd::constraint::widenings 0.0503 1.02] \
        [lmap range {0.9999 1 1.0001 3.9999 4 4.0001 13 13.0001} {fd::constraint::widenings 1 $range}]
} -result {1.02 1.5 5 3 {0 0 1 1 1 2 2 3}}

# Write each point's range and widenings into its block
test constraint-48 "each point's block carries its range, widenings and seed as the deck's vectors" -body {
    lmap deck [list $setup_deck $pulse_deck] {
        lmap block [point_blocks [dict get $deck text]] {
            list [lsearch -inline -glob $block "let fd_range = *"] \
                [lsort -unique [lsearch -all -inline -glob $block "if fd_widenings ge *"]] \
                [lsearch -inline -glob $block "let fd_seed = *"]
        }
    }
} -result {{{{let fd_range = 1.51e-09} {{if fd_widenings ge 3}} {let fd_seed = 0}} {{let fd_range = 1.51e-09} {{if fd_widenings ge 5}} {let fd_seed = fd_last}}} {{{let fd_range = 1.01e-09} {{if fd_widenings ge 5}} {let fd_seed = 3e-10}} {{let fd_range = 1.5e-09} {{if fd_widenings ge 5}} {let fd_seed = fd_last}}}}

# Refuse a width that is not positive or reaches the range
#
# The point's slews of 0.01 ns give a range of 1.02 ns.
test constraint-49 "a width of zero, below zero, garbled or at the range fails, and one just inside it passes" -body {
    set point {edge rise related_slew 0.01 constrained_slew 0.01 seed 0.0}
    lmap width {0 -0.005 5ps 1.02 1.0199} {
        set outcome [failure {fd::constraint::deck $cells $latch $setup setup $corner $header $netlist \
            [list [dict replace $point width $width]] 0.0005 0.1}]
        expr {[string match "no error*" $outcome] ? "passes" : [lindex $outcome 1]}
    }
} -result [list \
    "$latch setup_falling: width '0' of a search point is not a positive number below its search range of 1.02 ns" \
    "$latch setup_falling: width '-0.005' of a search point is not a positive number below its search range of 1.02 ns" \
    "$latch setup_falling: width '5ps' of a search point is not a positive number below its search range of 1.02 ns" \
    "$latch setup_falling: width '1.02' of a search point is not a positive number below its search range of 1.02 ns" \
    passes]

# Fail a point whose bracket reached its range on the same side, above or below
test constraint-50 "an exhausted point fails naming its range, seed, widenings, last value and margin, above and below" -body {
    list [failure {fd::constraint::values $search_deck [searched 1 exhausted 1 1 converged 0 1 widenings 5 \
            1 seed 5e-11 1 value -9.7e-10 1 margin -0.31] 0.1}] \
        [failure {fd::constraint::values $search_deck [searched 0 exhausted 1 0 converged 0 0 widenings 3 \
            0 seed 0 0 range 1.51e-9 0 value -1.51e-9 0 margin 0.256795] 0.1}]
} -result [list \
    [list FORGEDELAY "search_case point 1: the boundary lies outside the search range of \u00b11.0200 ns about the seed 0.0500 ns after 5 widenings (last value -0.9700 ns, margin -0.310)"] \
    [list FORGEDELAY "search_case point 0: the boundary lies outside the search range of \u00b11.5100 ns about the seed 0.0000 ns after 3 widenings (last value -1.5100 ns, margin 0.257)"]]

# Accept a passing value just inside the range and refuse one just past it
#
# Point 1's seed is 0 and its range 1.02 ns, so 1.0199 ns passes on either
# side and 1.0201 ns fails.
test constraint-51 "a converged value just inside the range passes on either side, and one just past it fails" -body {
    list [lmap number [fd::constraint::values $search_deck [searched 1 passing 1.0199e-9] 0.1] {value $number}] \
        [lmap number [fd::constraint::values $search_deck [searched 1 passing -1.0199e-9] 0.1] {value $number}] \
        [failure {fd::constraint::values $search_deck [searched 1 passing 1.0201e-9] 0.1}] \
        [failure {fd::constraint::values $search_deck [searched 1 passing -1.0201e-9] 0.1}]
} -result [list {0.12345 1.0199} {0.12345 -1.0199} \
    [list FORGEDELAY "search_case point 1: the passing value 1.0201 ns lies outside the search range of \u00b11.0200 ns about the seed 0.0000 ns"] \
    [list FORGEDELAY "search_case point 1: the passing value -1.0201 ns lies outside the search range of \u00b11.0200 ns about the seed 0.0000 ns"]]

# Results of probe points on the given sides of their first bracket (1
# above, -1 below, 0 within), rising and falling in turn
#
# A probe within stops after two transients without converging. One that
# missed searches on and converges 20 ps past its seed, on its side.
proc probe_results {sides} {
    set results {}
    set index 0
    foreach side $sides {
        set level [expr {$index % 2 ? 1.79 : 0.01}]
        set missed [expr {[string is double -strict $side] && $side != 0}]
        set passing [expr {$missed ? 1.3e-10 + $side * 2e-11 : 1.3e-10}]
        dict set results $index [dict create reference 1e-10 start_level $level seed 1.25e-10 range 1.02e-9 \
            converged $missed exhausted 0 widenings [expr {2 * $missed}] transients [expr {$missed ? 9 : 2}] \
            passing $passing failing [expr {$passing - 3e-13}] value $passing margin 0.001]
        if {$side ne "-"} {
            dict set results $index outside $side
        }
        incr index
    }
    return $results
}

set probe_deck {name probe_case voltage 1.8 points {
    {edge rise mode probe} {edge fall mode probe} {edge rise mode probe} {edge fall mode search}}}

# Read where a probe's boundary lies against its first bracket, and the value
# that a missed probe searched on to
test constraint-36 "probes above, below and within give their outcome and searched value, beside a searched value" -body {
    set results [probe_results {1 -1 0 0}]
    dict set results 3 converged 1
    lmap outcome [fd::constraint::values $probe_deck $results 0.1] {
        lmap part $outcome {expr {[string is double -strict $part] ? [value $part] : $part}}
    }
} -result {{above 0.15} {below 0.11} {within {}} 0.13}

# Refuse a probe without an outcome or with one out of range
test constraint-37 "a probe with a missing or garbled outcome fails and names it" -body {
    set points {{edge rise mode probe}}
    set deck [dict replace $probe_deck points $points]
    list [failure {fd::constraint::values $deck [probe_results -] 0.1}] \
        [failure {fd::constraint::values $deck [probe_results 0.5] 0.1}] \
        [failure {fd::constraint::values $deck [probe_results 2] 0.1}] \
        [failure {fd::constraint::values $deck [probe_results above] 0.1}]
} -result {{FORGEDELAY {probe_case point 0: no number for outside}} {FORGEDELAY {probe_case point 0: outside '0.5' is not -1, 0 or 1}} {FORGEDELAY {probe_case point 0: outside '2' is not -1, 0 or 1}} {FORGEDELAY {probe_case point 0: no number for outside}}}

# Refuse a missed probe whose search went on without converging, or ran out of range
test constraint-52 "a missed probe that did not converge or reached its range fails like a search, above and below" -body {
    set points {{edge rise mode probe} {edge fall mode probe}}
    set deck [dict replace $probe_deck points $points]
    set above [probe_results {1 0}]
    dict set above 0 converged 0
    set below [probe_results {0 -1}]
    dict set below 1 converged 0
    set exhausted $below
    dict set exhausted 1 exhausted 1
    list [failure {fd::constraint::values $deck $above 0.1}] [failure {fd::constraint::values $deck $below 0.1}] \
        [failure {fd::constraint::values $deck $exhausted 0.1}]
} -result [list \
    {FORGEDELAY {probe_case point 0: the search did not converge in 9 transients (passing 0.1500 ns, failing 0.1497 ns)}} \
    {FORGEDELAY {probe_case point 1: the search did not converge in 9 transients (passing 0.1100 ns, failing 0.1097 ns)}} \
    [list FORGEDELAY "probe_case point 1: the boundary lies outside the search range of \u00b11.0200 ns about the seed 0.1250 ns after 2 widenings (last value 0.1100 ns, margin 0.001)"]]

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
    fd::grid::table [stored [planned setup_falling_rise_constraint] $setup_rows]
} -result {index_1 {0.1 0.3 0.5} index_2 {0.1 0.3 0.5} values {{0.10 0.12 0.17} {0.20 0.25 0.33} {0.40 0.48 0.61}}}

# Compare a lookup in the last interval of both axes with a hand calculation
#
# At related 0.4 and constrained 0.45 the fractions are 0.5 and 0.75. The
# row at 0.3 gives 0.25 + 0.75 * 0.08 = 0.31, the row at 0.5 gives
# 0.48 + 0.75 * 0.13 = 0.5775, and halfway between them is 0.44375.
test constraint-19 "a lookup off the grid in the last interval of both axes is bilinear" -body {
    set table [fd::grid::table [stored [planned setup_falling_rise_constraint] $setup_rows]]
    value [fd::constraint::lookup $table 0.4 0.45]
} -result 0.44375

# Compare a 1-D lookup in the last interval with a hand calculation
#
# The pulse table holds {0.30 0.45 0.80}, so at 0.4 it reads
# 0.45 + 0.5 * 0.35 = 0.625.
test constraint-20 "a pulse table is one row, and a lookup in its last interval is linear" -body {
    set table [fd::grid::table [stored [planned min_pulse_width] {0.30 0.45 0.80}]]
    list $table [value [fd::constraint::lookup $table 0.4 ""]]
} -result {{index_1 {0.1 0.3 0.5} index_2 {} values {0.30 0.45 0.80}} 0.625}

# Refuse a store that lacks a grid point
test constraint-21 "a store missing a grid point fails and names its slews" -body {
    set entry [stored [planned setup_falling_rise_constraint] $setup_rows]
    dict unset entry store [fd::constraint::point_key 0.3 0.5]
    failure {fd::grid::table $entry}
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

# Deck details

# A pulse width stops at a 1 ps floor, tests no narrower pulse, and stops
# there when the floor passes. Setup and hold have no floor: theirs lies
# a second below the seed, far past the range of any point.
test constraint-42 "a pulse deck clamps its low end and tested width to 1 ps and stops when 1 ps passes, a setup deck does not" -body {
    set pulse [lindex [point_blocks [dict get $pulse_deck text]] 0]
    set setup [lindex [point_blocks [dict get $setup_deck text]] 0]
    list [lsearch -all -inline -glob $pulse "let fd_floor = *"] \
        [llength [lsearch -all -exact $pulse "let fd_low = fd_floor"]] \
        [llength [lsearch -all -exact $pulse "if fd_high le fd_floor"]] \
        [llength [lsearch -all -exact $pulse "let fd_width_tested = fd_floor"]] \
        [lsearch -all -inline -glob $setup "let fd_floor = *"] [llength [lsearch -all -glob $setup "*1e-12*"]] \
        [llength [lsearch -all -glob $setup "*fd_width_tested*"]]
} -result {{{let fd_floor = 1e-12}} 2 1 1 {{let fd_floor = -1}} 0 0}

# Skip the low end's run once a failed high end has become the low end
test constraint-43 "a search marks a failed high end as a known low end and skips the low end's run" -body {
    set block [lindex [point_blocks [dict get $setup_deck text]] 0]
    set at [lsearch -exact $block "let fd_phase = 1 + fd_low_known"]
    set loop [lsearch -exact $block "while fd_count lt $fd::constraint::search_limit"]
    set cleared [lsearch -all -exact $block "let fd_low_known = 0"]
    list [lrange $block $at-3 $at+4] [expr {[llength $cleared] == 1 && $cleared < $loop}] \
        [llength [lsearch -all -glob $block "*fd_low_known*"]]
} -result {{{if fd_phase eq 0} {if fd_margin ge 0} {let fd_high_margin = fd_margin} {let fd_phase = 1 + fd_low_known} else {let fd_low = fd_high} {let fd_low_margin = fd_margin} {let fd_low_known = 1}} 1 3}

# Refuse a weighted seed with an odd list, a word for a weight or a later point
test constraint-45 "a weighted seed needs pairs, numeric weights and earlier points" -body {
    list [fd::constraint::seed_expression {weighted 2 {point 1} -1 {point 0}} 3] \
        [lindex [failure {fd::constraint::seed_expression {weighted 2 {point 1} -1} 3}] 1] \
        [lindex [failure {fd::constraint::seed_expression {weighted two {point 1}} 3}] 1] \
        [lindex [failure {fd::constraint::seed_expression {weighted 1 {point 3}} 3}] 1]
} -result {{(2 * fd_result_1 + -1 * fd_result_0)} {point 3: a weighted seed needs weight and point pairs, not '2 {point 1} -1'} {point 3: seed weight 'two' is not a number} {point 3: seed term 'point 3' names no earlier point}}

cleanupTests
