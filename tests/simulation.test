# Simulation tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::characterise

set here [file dirname [file normalize [info script]]]
set corner_name tt_025C_1v80
set work [makeDirectory simulation]

# Load the characterisation that `make` wrote
proc characterisation {} {
    set path [file join [fd::root] build char $::corner_name.dict]
    if {![file exists $path]} {
        error "$path is missing: run make first"
    }
    return [fd::slurp $path]
}

# One cell of that characterisation, or an error that names the cell and why it is missing
proc characterised {cell} {
    set result [characterisation]
    if {![dict exists $result cells $cell]} {
        set reason "it is not in the cell list of the run"
        if {[dict exists $result left_out $cell]} {
            set reason "it was left out: [dict get $result left_out $cell]"
        }
        error "$cell is missing from build/char/$::corner_name.dict: $reason"
    }
    return [dict get $result cells $cell]
}

proc arc_of {cells cell related} {
    foreach arc [fd::cells::arcs $cells $cell] {
        if {[dict get $arc related] eq $related} {
            return $arc
        }
    }
    error "$cell has no arc from $related"
}

# Run decks through the runner and parse each log
proc run_decks {decks} {
    set jobs {}
    foreach deck $decks {
        set path [file join $::work [dict get $deck name].sp]
        fd::write_file $path [dict get $deck text]
        lappend jobs [dict create name [dict get $deck name] deck $path log [file join $::work [dict get $deck name].log]]
    }
    set runs [fd::runner::run $jobs 0 [file join $::work runs]]
    set results {}
    foreach deck $decks job $jobs {
        if {[dict get $runs [dict get $deck name] status] ne "ok"} {
            error [dict get $runs [dict get $deck name] message]
        }
        dict set results [dict get $deck name] \
            [fd::measure::parse [fd::slurp [dict get $job log]] [dict get $deck expected] [dict get $job log]]
    }
    return $results
}

test simulation-1 "halving the time step moves delays and slews by less than 0.5 ps" -body {
    set cells [fd::cells::load]
    set header [fd::kit::header $corner_name]
    set corner [fd::deck::corner $corner_name $header]
    set saved [list $fd::deck::step_max_ns $fd::deck::step_min_ns]

    # Build each sample arc at the normal and at half the step
    set decks {}
    foreach {cell related} {
        sky130_fd_sc_hd__lpflow_isobufsrc_8 A
        sky130_fd_sc_hd__lpflow_inputiso0p_1 SLEEP
    } {
        set arc [arc_of $cells $cell $related]
        lassign [fd::char::arc_grid [fd::kit::grids $corner_name $cell] $cell $arc] slews loads
        set slews [list [lindex $slews 0] [lindex $slews 2] [lindex $slews end]]
        set loads [list [lindex $loads 0] [lindex $loads 3] [lindex $loads end]]
        set netlist [fd::slurp [fd::char::netlist_path $cell]]
        foreach factor {1 2} {
            set fd::deck::step_max_ns [expr {[lindex $saved 0] / $factor}]
            set fd::deck::step_min_ns [expr {[lindex $saved 1] / $factor}]
            set deck [fd::deck::arc $cells $cell $arc $corner $header $netlist $slews $loads]
            dict set deck name $cell.$related.step$factor
            lappend decks $deck
        }
        lassign $saved fd::deck::step_max_ns fd::deck::step_min_ns
    }
    set results [run_decks $decks]

    # Compare every delay and slew of the two runs
    set worst 0.0
    set where ""
    foreach {normal halved} $decks {
        dict for {point values} [dict get $results [dict get $normal name]] {
            foreach name {cell_rise cell_fall rise_transition fall_transition} {
                set moved [expr {abs([dict get $values $name] - [dict get $results [dict get $halved name] $point $name]) * 1e12}]
                if {$moved > $worst} {
                    set worst $moved
                    set where "[dict get $normal name] point $point $name"
                }
            }
        }
    }
    puts [format "largest move %.3f ps at %s" $worst $where]
    expr {$worst < 0.5}
} -cleanup {
    lassign $saved fd::deck::step_max_ns fd::deck::step_min_ns
} -result 1

test simulation-2 "a deck written by hand gives the table's isobufsrc_8 A to X delays within 1%" -body {
    set cell sky130_fd_sc_hd__lpflow_isobufsrc_8
    set arc [lsearch -inline -index 1 [dict get [characterised $cell] arcs] A]
    if {$arc eq ""} {
        error "$cell has no A to X arc in build/char/$corner_name.dict"
    }
    set slew [lindex [dict get $arc tables cell_rise index_1] 2]
    set load [lindex [dict get $arc tables cell_rise index_2] 3]

    # Drive A with a PULSE ramp of 0 to 100% in slew/0.6 and measure with .meas
    set ramp [expr {$slew / 0.6}]
    set models [dict get [fd::kit::paths] models]
    set netlist [fd::char::netlist_path $cell]
    set deck [subst -nocommands {hand check of isobufsrc_8 A to X
.lib "$models" tt
.temp 25
.option gmin=1e-15
.include "$netlist"
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
vsleep sleep 0 0
va a 0 pulse(0 1.8 0.2n ${ramp}n ${ramp}n 3n 10n)
xcell a sleep vgnd vnb vpb vpwr x $cell
cx x 0 ${load}p
.tran 0.5p 7n 0 0.5p
.meas tran hand_rise trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1
.meas tran hand_fall trig v(a) val=0.9 fall=1 targ v(x) val=0.9 fall=1
.end
}]
    set path [file join $work hand.sp]
    fd::write_file $path $deck
    catch {exec ngspice -b $path 2>@1} log
    foreach name {hand_rise hand_fall} {
        if {![regexp "$name\\s+=\\s+(\\S+)" $log -> value($name)]} {
            error "the hand deck printed no $name:\n$log"
        }
    }
    set table_rise [lindex [dict get $arc tables cell_rise values] 2 3]
    set table_fall [lindex [dict get $arc tables cell_fall values] 2 3]
    puts [format "rise: table %.2f ps, hand %.2f ps; fall: table %.2f ps, hand %.2f ps" \
        [expr {$table_rise * 1e3}] [expr {$value(hand_rise) * 1e12}] \
        [expr {$table_fall * 1e3}] [expr {$value(hand_fall) * 1e12}]]
    list [expr {abs($table_rise / ($value(hand_rise) * 1e9) - 1) < 0.01}] \
        [expr {abs($table_fall / ($value(hand_fall) * 1e9) - 1) < 0.01}]
} -result {1 1}

test simulation-3 "the level shifter switches across its written input and output voltage ranges" -body {
    set cell sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
    set cells [fd::cells::load]
    set header [fd::kit::header $corner_name]
    set corner [fd::deck::corner $corner_name $header]
    set netlist [fd::slurp [fd::char::netlist_path $cell]]
    set arc [arc_of $cells $cell A]
    set ranges [dict get $cells $cell attributes]

    # Run one point at each pairing of the ranges' ends that shifts up or across
    lassign [dict get $ranges input_voltage_range] in_low in_high
    lassign [dict get $ranges output_voltage_range] out_low out_high
    set decks {}
    foreach {low high} [list $in_low $out_low $in_low $out_high $in_high $out_high] {
        set shifted $header
        dict set shifted voltage_map LOWLVPWR $low
        dict set shifted voltage_map VPWR $high
        dict set shifted voltage_map VPB $high
        set deck [fd::deck::arc_points $cells $cell $arc $corner $shifted $netlist {{0.1 0.01}}]
        dict set deck name "lsbuf_${low}_to_$high"
        lappend decks $deck
    }
    set results [run_decks $decks]
    set summary {}
    foreach deck $decks {
        set values [dict get $results [dict get $deck name]]
        fd::char::check_rails $deck $values
        puts [format "%s: rise %.1f ps, fall %.1f ps" [dict get $deck name] \
            [expr {[dict get $values 0 cell_rise] * 1e12}] [expr {[dict get $values 0 cell_fall] * 1e12}]]
        lappend summary [dict get $deck name] [dict get $deck in_voltage] [dict get $deck out_voltage] \
            [expr {[dict get $values 0 cell_rise] > 0 && [dict get $values 0 cell_fall] > 0}]
    }
    set summary
} -result {lsbuf_1.2_to_1.2 1.2 1.2 1 lsbuf_1.2_to_2.1 1.2 2.1 1 lsbuf_2.1_to_2.1 2.1 2.1 1}

# Stop between two steps
#
# R3-5's point, isobufsrc_8 SLEEP to X at tt with slew 0.01 ns and the kit's
# load 0.136796 pF, ran at a 1 ps step and stopped at 14.8463 ns, between two
# steps, where ngspice 45 aborted with "Timestep too small". The first deck
# puts that step and stop back into the deck that the builder writes today.
test simulation-4 "R3-5's point aborts with its stop between two steps and runs clean as the builder writes it" -body {
    set cell sky130_fd_sc_hd__lpflow_isobufsrc_8
    set cells [fd::cells::load]
    set header [fd::kit::header $corner_name]
    set corner [fd::deck::corner $corner_name $header]
    set netlist [fd::slurp [fd::char::netlist_path $cell]]
    set built [fd::deck::arc_points $cells $cell [arc_of $cells $cell SLEEP] $corner $header $netlist {{0.01 0.136796}}]
    dict set built name r35_built
    set stopped $built
    dict set stopped name r35_between_steps
    set count [regsub -line {^tran \S+ \S+ 0 \S+$} [dict get $built text] {tran 0.001n 14.8463n 0 0.001n} text]
    if {$count != 1} {
        error "the built deck has $count tran lines, 1 expected"
    }
    dict set stopped text $text
    regexp -line {^tran .*$} [dict get $built text] built_line
    puts "  as built: $built_line"

    # Run both and judge each as the flow does
    set decks [list $stopped $built]
    set jobs {}
    foreach deck $decks {
        set path [file join $work [dict get $deck name].sp]
        fd::write_file $path [dict get $deck text]
        lappend jobs [dict create name [dict get $deck name] deck $path log [file join $work [dict get $deck name].log]]
    }
    set runs [fd::runner::run $jobs 2 [file join $work runs]]
    set verdicts {}
    foreach deck $decks job $jobs {
        set log [dict get $job log]
        if {[catch {fd::measure::parse [fd::slurp $log] [dict get $deck expected] $log} parsed]} {
            puts "  [dict get $deck name]: $parsed"
            lappend verdicts [dict get $deck name] [dict get $runs [dict get $deck name] status] \
                [regexp {ngspice aborted an analysis: '.*[Tt]imestep too small} $parsed]
        } else {
            fd::char::check_rails $deck $parsed
            puts [format "  %s: cell_fall %.2f ps, cell_rise %.2f ps" [dict get $deck name] \
                [expr {[dict get $parsed 0 cell_fall] * 1e12}] [expr {[dict get $parsed 0 cell_rise] * 1e12}]]
            lappend verdicts [dict get $deck name] [dict get $runs [dict get $deck name] status] parsed
        }
    }
    set verdicts
} -result {r35_between_steps failed 1 r35_built ok parsed}

# One broken leakage point in a capacitance and leakage deck
#
# The third leakage point reads the current of a source that does not exist,
# so ngspice prints an error there. The whole deck must fail, the cell must
# be left out with the deck's log named, and no capacitance may be kept.
test simulation-5 "a failing leakage point fails its shared deck whole and names its log" -setup {
    set kept_work $fd::char::work
    set kept_cache $fd::cache::folder
    set fd::char::work [file join $work shared]
    set fd::cache::folder [file join $work shared cache]
} -body {
    set cell sky130_fd_sc_hd__lpflow_inputiso0p_1
    set cells [fd::cells::load]
    set header [fd::kit::header $corner_name]
    set corner [fd::deck::corner $corner_name $header]
    set netlist [fd::slurp [fd::char::netlist_path $cell]]
    set deck [fd::deck::capacitance_leakage $cells $cell $corner $header $netlist 0.1224745 0.0005]
    dict set deck kind capacitance_leakage
    dict set deck cell $cell
    set point [expr {[dict get $deck leakage_first] + 2}]
    set text [dict get $deck text]
    set start [string first "* point $point:" $text]
    set term [string first "i(vvpwr)" $text $start]
    if {$start < 0 || $term < 0} {
        error "leakage point $point has no VPWR power term to break"
    }
    dict set deck text [string replace $text $term [expr {$term + 7}] "i(vnosuch)"]
    set results {}
    set left_out {}
    set manifest {}
    fd::char::run_decks $corner_name [list $deck] 1 results left_out manifest
    set log [file join $fd::char::work logs $corner_name $cell.capacitance_leakage.log]
    set reason [expr {[dict exists $left_out $cell] ? [dict get $left_out $cell] : ""}]
    puts "  left out: $reason"
    list [dict exists $results [dict get $deck name]] [dict keys $left_out] \
        [expr {[string first $log $reason] >= 0}]
} -cleanup {
    set fd::char::work $kept_work
    set fd::cache::folder $kept_cache
} -result {0 sky130_fd_sc_hd__lpflow_inputiso0p_1 1}

# Setup search seeded far from its boundary
#
# The setup of D rising at the smallest slews lies near 14 ps at tt, so a
# point seeded 5 ns later passes at every value of its range (1.02 ns) and
# must stop after its widenings: the reference, the high end, the first low
# end and one low end a widening.
test simulation-6 "a setup search seeded 5 ns from its boundary stops at its range after its widenings and names its last value and margin" -body {
    set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
    set cells [fd::cells::load]
    set header [fd::kit::header $corner_name]
    set corner [fd::deck::corner $corner_name $header]
    set netlist [fd::slurp [fd::char::netlist_path $latch]]
    set setup [lindex [fd::cells::constraints $cells $latch] 0]
    lassign [fd::char::arc_grid [fd::kit::grids $corner_name $latch] $latch [lindex [fd::cells::arcs $cells $latch] 0]] slews loads
    set width $fd::constraint::seeded_width_ns
    set point [dict create edge rise related_slew 0.01 constrained_slew 0.01 seed 5.0 width $width]
    set deck [fd::constraint::deck $cells $latch $setup far_seed $corner $header $netlist [list $point] \
        [lindex $loads 0] $fd::char::rail_share]
    set results [dict get [run_decks [list $deck]] [dict get $deck name]]
    set limit [fd::constraint::widenings $width [fd::constraint::search_range 0.01 0.01]]
    set outcome [catch {fd::constraint::values $deck $results $fd::char::rail_share} message]
    puts "  $limit widenings allowed, [dict get $results 0 widenings] taken in [dict get $results 0 transients] transients"
    puts "  $message"
    set margin ""
    regexp {\(last value 3\.9800 ns, margin ([-0-9.]+)\)$} $message -> margin
    list $outcome $limit [dict get $results 0 widenings] [dict get $results 0 transients] \
        [string match "*point 0: the boundary lies outside the search range of \u00b11.0200 ns about the seed 5.0000 ns after 5 widenings*" $message] \
        [expr {$margin ne "" && $margin >= 0}]
} -result {1 5 5 8 1 1}

cleanupTests
