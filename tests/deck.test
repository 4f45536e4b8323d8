# Deck builder tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::deck
package require forgedelay::cache

set corner_name tt_025C_1v80
set isobuf sky130_fd_sc_hd__lpflow_isobufsrc_8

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

proc values {numbers} {
    return [lmap number $numbers {value $number}]
}

proc close_to {value expected {relative 1e-6}} {
    return [expr {abs($value - $expected) <= $relative * abs($expected)}]
}

proc arc_of {cells cell related} {
    foreach arc [fd::cells::arcs $cells $cell] {
        if {[dict get $arc related] eq $related} {
            return $arc
        }
    }
    error "$cell has no arc from $related"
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

# Times of a PWL list in ns, with the unit dropped
proc pwl_times {pwl} {
    set times {}
    foreach {time level} $pwl {
        lappend times [string trimright $time n]
    }
    return $times
}

# Read the kit's header and the cell list
set cells [fd::cells::load]
set header [fd::kit::header $corner_name]
set corner [fd::deck::corner $corner_name $header]
set netlist [fd::slurp [file join [fd::root] netlists plain $isobuf.spice]]

# Corner names

test deck-1 "tt_025C_1v80 reads as process tt, 25 C and 1.8 V" -body {
    fd::deck::corner $corner_name $header
} -result {name tt_025C_1v80 process tt temperature 25 voltage 1.8}

test deck-2 "ss_n40C_1v60 reads as -40 C and 1.6 V against its own header" -body {
    fd::deck::corner ss_n40C_1v60 [fd::kit::header ss_n40C_1v60]
} -result {name ss_n40C_1v60 process ss temperature -40 voltage 1.6}

test deck-3 "a garbled corner name fails" -body {
    failure {fd::deck::corner typical_025C_1v80 $header}
} -result {FORGEDELAY {corner name typical_025C_1v80 is not of the form tt_025C_1v80}}

test deck-4 "a corner name with its voltage written 1.80 fails" -body {
    failure {fd::deck::corner tt_025C_1.80 $header}
} -result {FORGEDELAY {corner name tt_025C_1.80 is not of the form tt_025C_1v80}}

test deck-5 "a header whose temperature is 100 C fails" -body {
    set changed $header
    dict set changed operating_conditions temperature 100.0
    failure {fd::deck::corner $corner_name $changed}
} -result {FORGEDELAY {corner tt_025C_1v80: the kit's operating conditions give 100.0 C}}

test deck-6 "a header whose voltage is 1.95 V fails" -body {
    set changed $header
    dict set changed operating_conditions voltage 1.95
    failure {fd::deck::corner $corner_name $changed}
} -result {FORGEDELAY {corner tt_025C_1v80: the kit's operating conditions give 1.95 V}}

test deck-7 "a header voltage 0.5 uV off passes and one 2 uV off fails" -body {
    set inside $header
    dict set inside operating_conditions voltage 1.8000005
    set outside $header
    dict set outside operating_conditions voltage 1.800002
    list [dict get [fd::deck::corner $corner_name $inside] voltage] \
        [failure {fd::deck::corner $corner_name $outside}]
} -result {1.8 {FORGEDELAY {corner tt_025C_1v80: the kit's operating conditions give 1.800002 V}}}

test deck-8 "a corner whose kit Liberty does not exist fails in the kit reader" -body {
    failure {fd::deck::corner tt_050C_1v80 [fd::kit::header tt_050C_1v80]}
} -match glob -result {FORGEDELAY {no Liberty for corner tt_050C_1v80 in */sky130_fd_sc_hd/lib}}

# Driver waveform
#
# Slews {0.1 0.3 0.7} ns. Each column of times changes slope along the slew
# axis (first column 0.05 then 0.075 per ns, middle 0.45 then 0.75, last 1.15
# then 1.75), so an answer from the wrong interval differs.
set waveform_header [dict create driver_waveform [dict create name ramp \
    index_1 {0.1 0.3 0.7} index_2 {0 0.5 1} \
    values {{0.01 0.06 0.17} {0.02 0.15 0.40} {0.05 0.45 1.10}}]]

test deck-9 "waveform on grid slews gives the table's rows" -body {
    list [values [fd::deck::waveform $waveform_header 0.1]] \
        [values [fd::deck::waveform $waveform_header 0.3]] \
        [values [fd::deck::waveform $waveform_header 0.7]]
} -result {{0.01 0 0.06 0.5 0.17 1} {0.02 0 0.15 0.5 0.4 1} {0.05 0 0.45 0.5 1.1 1}}

# At 0.2 ns (fraction 0.5 of 0.1..0.3): 0.01 + 0.01 * 0.5 = 0.015,
# 0.06 + 0.09 * 0.5 = 0.105, 0.17 + 0.23 * 0.5 = 0.285.
test deck-10 "waveform off the grid in the first interval" -body {
    values [fd::deck::waveform $waveform_header 0.2]
} -result {0.015 0 0.105 0.5 0.285 1}

# At 0.6 ns (fraction 0.75 of 0.3..0.7): 0.02 + 0.03 * 0.75 = 0.0425,
# 0.15 + 0.30 * 0.75 = 0.375, 0.40 + 0.70 * 0.75 = 0.925.
test deck-11 "waveform off the grid in the last interval" -body {
    values [fd::deck::waveform $waveform_header 0.6]
} -result {0.0425 0 0.375 0.5 0.925 1}

# At 0.9 ns (fraction 1.5 of 0.3..0.7): 0.02 + 0.03 * 1.5 = 0.065,
# 0.15 + 0.30 * 1.5 = 0.6, 0.40 + 0.70 * 1.5 = 1.45.
test deck-12 "waveform past the last slew continues the last interval" -body {
    values [fd::deck::waveform $waveform_header 0.9]
} -result {0.065 0 0.6 0.5 1.45 1}

# Input edges

test deck-13 "the PWL rises at the rise time and falls at the fall time, 0 to 100%" -body {
    fd::deck::edges_pwl $waveform_header 0.3 1.8 1.0 4.0
} -result {0 0 1.02n 0 1.15n 0.9 1.4n 1.8 4.02n 1.8 4.15n 0.9 4.4n 0}

test deck-14 "with the kit's header each edge spans slew/0.6, on and off the grid" -body {
    set bad {}
    foreach slew {0.01 0.1224745 0.2 1.0 1.5 2.0} {
        set pwl [fd::deck::edges_pwl $header $slew 1.8 0.1 5.0]
        set times [pwl_times $pwl]
        set rise [expr {[lindex $times 3] - [lindex $times 1]}]
        set fall [expr {[lindex $times 6] - [lindex $times 4]}]
        set ramp [expr {$slew / 0.6}]
        puts [format "  slew %s ns: rising edge %.6g ns, falling edge %.6g ns, slew/0.6 = %.6g ns" $slew $rise $fall $ramp]
        if {abs($rise - $ramp) > 1e-5 || abs($fall - $ramp) > 1e-5
                || ![close_to [fd::deck::ramp_ns $header $slew] $ramp]} {
            lappend bad $slew
        }
        if {[lindex $times 1] != 0.1 || [lindex $times 4] != 5.0} {
            lappend bad "$slew start"
        }
        set levels [lmap {time level} $pwl {set level}]
        if {$levels ne {0 0 0.9 1.8 1.8 0.9 0}} {
            lappend bad "$slew levels $levels"
        }
    }
    set bad
} -result {}

# Point timing
#
# At the kit's 0.1224745 ns slew the ramp is 0.20412415 ns, so with a 0.01 pF
# load the settling time is 0.5 + 0.20412415 + 50 * 0.01 = 1.20412415 ns, the
# fall edge starts at 0.1 + 0.20412415 + 1.20412415 = 1.5082483 ns. After the
# falling ramp the run keeps the fixed 0.5 ns and three quarters of the rest,
# 0.5 + 0.75 * 0.70412415 = 1.0280931 ns, so it ends at 1.5082483 +
# 0.20412415 + 1.0280931 = 2.7404656 ns. The step, slew/10 = 0.01224745 ns,
# is held at step_max_ns, and the stop is rounded up to 1097 steps of 2.5 ps.
test deck-15 "schedule of one point by hand" -body {
    set timing [fd::deck::schedule $header 0.1224745 0.01]
    list [value [dict get $timing rise]] [value [dict get $timing fall]] \
        [value [dict get $timing stop]] [value [dict get $timing step]]
} -result {0.1 1.5082483 2.7425 0.0025}

test deck-15b "the stop is a whole number of steps" -body {
    set timing [fd::deck::schedule $header 0.1224745 0.01]
    set steps [expr {[dict get $timing stop] / [dict get $timing step]}]
    expr {abs($steps - round($steps)) < 1e-6}
} -result 1

test deck-16 "schedule step: just above the slew that reaches step_max_ns" -body {
    value [fd::deck::step_ns 0.0251]
} -result 0.0025

test deck-17 "schedule step: just below the slew that reaches step_max_ns" -body {
    value [fd::deck::step_ns 0.0249]
} -result 0.00249

test deck-18 "schedule step: just below the slew that reaches step_min_ns" -body {
    value [fd::deck::step_ns 0.0049]
} -result 0.0005

test deck-19 "schedule step: just above the slew that reaches step_min_ns" -body {
    value [fd::deck::step_ns 0.0051]
} -result 0.00051

# Steps clear of half-step breakpoints
#
# The first case is the input of clkbufkapwr_2 A to X at ss_n40C_1v60, slew
# 1.48856775 ns and load 0.149756 pF, whose flat part of 10.46875 ns is 4187.5
# steps of 2.5 ps; ngspice aborted it. At 2.475 ps it is 4229.8 steps.
set aborted_breakpoints {0 0.1 1.34047 2.58095 13.0497 14.2902 15.5306}

test deck-20b "a flat input an odd number of half steps long moves the step down 1 %" -body {
    value [fd::deck::safe_step $aborted_breakpoints 25.99 0.0025]
} -result 0.002475

test deck-20c "breakpoints clear of half steps keep the preferred step" -body {
    value [fd::deck::safe_step {0 0.1 0.2} 0.3 0.0025]
} -result 0.0025

test deck-20d "a breakpoint 0.44 steps past a whole step is clear, 0.46 is not" -body {
    list [value [fd::deck::safe_step {0 0.1011} 0.2 0.0025]] [value [fd::deck::safe_step {0 0.10115} 0.2 0.0025]]
} -result {0.0025 0.002475}

test deck-20e "a breakpoint 0.56 steps past a whole step is clear, 0.54 is not" -body {
    list [value [fd::deck::safe_step {0 0.1014} 0.2 0.0025]] [value [fd::deck::safe_step {0 0.10135} 0.2 0.0025]]
} -result {0.0025 0.002475}

# Only the stop lies near a half step: the breakpoints are 20.25 steps apart
# and the stop, 0.2 ns, lies 39.5 steps after the last one. At 2.475 ps the
# first interval is 20.45 steps, so the step moves on to 2.45 ps.
test deck-20j "a stop a half step after the last breakpoint moves the step" -body {
    value [fd::deck::safe_step {0.0 0.050625 0.10125} 0.2 0.0025]
} -result 0.00245

# The intervals are 10.2 and 30.36 or 30.34 steps of 2.5 ps, and 10.3 and
# 30.65 steps of 2.475 ps, all clear at either step
test deck-20k "a stop 39.44 steps after the last breakpoint is clear, 39.46 is not" -body {
    list [value [fd::deck::safe_step {0.0 0.0255 0.1014} 0.2 0.0025]] \
        [value [fd::deck::safe_step {0.0 0.0255 0.10135} 0.2 0.0025]]
} -result {0.0025 0.002475}

test deck-20f "the smallest step moves up, never below its limit" -body {
    value [fd::deck::safe_step {0 0.10025} 0.2 $fd::deck::step_min_ns]
} -result 0.00051

test deck-20h "no step clear of every breakpoint within the tries fails" -body {
    set breakpoints {0}
    set time 0.0
    for {set attempt 0} {$attempt < $fd::deck::step_tries} {incr attempt} {
        set step [expr {double([format %.6g [expr {0.0025 * (1.0 - 0.01 * $attempt)}]])}]
        set time [expr {$time + 100.5 * $step}]
        lappend breakpoints $time
    }
    lindex [failure {fd::deck::safe_step $breakpoints [expr {$time + 1.0}] 0.0025}] 0
} -result FORGEDELAY

# The latch's enable deck at ss_100C_1v60, slew 0.01 ns: ten tries from
# 1 ps down to 0.91 ps each put an interval within 5 % of a half step
test deck-20l "the enable breakpoints at ss_100C_1v60 take the eleventh try" -body {
    value [fd::deck::safe_step {0.0 0.1 0.108333 0.116667 0.616667 0.625 0.633333 1.13333 1.15681 1.18029
        2.16685 2.17519 2.18352 2.68352 2.69185 2.70019 3.20019 3.22366 3.24714} 3.9 0.001]
} -result 0.0009

test deck-20i "the aborted point's schedule avoids the half step" -body {
    set timing [fd::deck::schedule [fd::kit::header ss_n40C_1v60] 1.48856775 0.149756]
    list [value [dict get $timing step]] [value [dict get $timing fall]]
} -result {0.002475 13.0496926}

test deck-20 "schedule step stays within its limits over the kit's slews" -body {
    set bad {}
    foreach slew [dict get $header driver_waveform index_1] {
        set step [dict get [fd::deck::schedule $header $slew 0.1] step]
        if {$step > $fd::deck::step_max_ns || $step < $fd::deck::step_min_ns} {
            lappend bad "$slew: $step"
        }
    }
    set bad
} -result {}

# Arc decks on the kit's header and the isobufsrc_8 netlist
set slews {0.01 0.5}
set loads {0.0005 0.05}
set a_deck [fd::deck::arc $cells $isobuf [arc_of $cells $isobuf A] $corner $header $netlist $slews $loads]
set sleep_deck [fd::deck::arc $cells $isobuf [arc_of $cells $isobuf SLEEP] $corner $header $netlist $slews $loads]
set a_text [dict get $a_deck text]
set sleep_text [dict get $sleep_deck text]

test deck-21 "the arc deck begins with its title line" -body {
    lindex [split $a_text \n] 0
} -result "forgedelay arc deck: $isobuf A to X at tt_025C_1v80"

test deck-22 "the arc deck names the simulator version" -body {
    set simulator [fd::deck::simulator]
    puts "  simulator: $simulator"
    list [regexp {^ngspice-\d+$} $simulator] [lines_with $a_text "* simulator:"]
} -result [list 1 [list "* simulator: [fd::deck::simulator]"]]

test deck-23 "the arc deck loads the kit's combined models, section tt, once" -body {
    lines_with $a_text .lib
} -result [list ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt"]

test deck-24 "the arc deck sets gmin, the temperature and one thread" -body {
    list [lines_with $a_text .option] [lines_with $a_text .temp] [lines_with $a_text "set num_threads"]
} -result {{{.option gmin=1e-15}} {{.temp 25}} {{set num_threads=1}}}

test deck-25 "the arc deck holds the netlist's text" -body {
    expr {[string first [string trim $netlist] $a_text] >= 0}
} -result 1

test deck-26 "the arc deck has one alter cload a point and ends after 4 points" -body {
    list [lines_with $a_text "alter cload"] [lines_with $a_text "echo \"fd end"] \
        [dict keys [dict get $a_deck expected]]
} -result {{{alter cload = 0.0005p} {alter cload = 0.05p} {alter cload = 0.0005p} {alter cload = 0.05p}} {{echo "fd end 4"}} {0 1 2 3}}

test deck-27 "the positive_unate A arc measures cell_rise on the rising input edge" -body {
    list [dict get $a_deck edges] [lsort -unique [lines_with $a_text "meas tran cell_"]]
} -result {{rise fall} {{meas tran cell_fall trig v(a) val=0.9 fall=1 targ v(x) val=0.9 fall=1} {meas tran cell_rise trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1}}}

test deck-28 "the negative_unate SLEEP arc measures cell_fall on the rising input edge" -body {
    list [dict get $sleep_deck edges] [lsort -unique [lines_with $sleep_text "meas tran cell_"]]
} -result {{fall rise} {{meas tran cell_fall trig v(sleep) val=0.9 rise=1 targ v(x) val=0.9 fall=1} {meas tran cell_rise trig v(sleep) val=0.9 fall=1 targ v(x) val=0.9 rise=1}}}

test deck-29 "transitions run 20 to 80% of 1.8 V in the sense of each output edge" -body {
    lsort -unique [concat [lines_with $sleep_text "meas tran fall_transition"] [lines_with $sleep_text "meas tran rise_transition"]]
} -result {{meas tran fall_transition trig v(x) val=1.44 fall=1 targ v(x) val=0.36 fall=1} {meas tran rise_transition trig v(x) val=0.36 rise=1 targ v(x) val=1.44 rise=1}}

test deck-30 "the SLEEP arc with its sense swapped measures cell_rise on the rising edge instead" -body {
    set swapped [arc_of $cells $isobuf SLEEP]
    dict set swapped sense positive_unate
    set text [dict get [fd::deck::arc $cells $isobuf $swapped $corner $header $netlist $slews $loads] text]
    list [expr {$text eq $sleep_text}] [lsort -unique [lines_with $text "meas tran cell_rise"]]
} -result {0 {{meas tran cell_rise trig v(sleep) val=0.9 rise=1 targ v(x) val=0.9 rise=1}}}

test deck-31 "the A arc holds SLEEP at 0 V and ramps A" -body {
    list [lsort -unique [lines_with $a_text "alter @vsleep"]] [llength [lines_with $a_text "alter @va\[pwl\] = \[ 0 0 0.1n 0 "]]
} -result {{{alter @vsleep[pwl] = [ 0 0 1 0 ]}} 4}

test deck-32 "the SLEEP arc holds A at 1.8 V and ramps SLEEP" -body {
    list [lsort -unique [lines_with $sleep_text "alter @va\["]] [llength [lines_with $sleep_text "alter @vsleep\[pwl\] = \[ 0 0 0.1n 0 "]]
} -result {{{alter @va[pwl] = [ 0 1.8 1 1.8 ]}} 4}

test deck-33 "the cache key changes when one character of the netlist changes" -body {
    set index [string first w=0.65 $netlist]
    set changed [string replace $netlist $index+5 $index+5 6]
    set again [fd::deck::arc $cells $isobuf [arc_of $cells $isobuf A] $corner $header $netlist $slews $loads]
    set other [fd::deck::arc $cells $isobuf [arc_of $cells $isobuf A] $corner $header $changed $slews $loads]
    list [expr {[string length $changed] == [string length $netlist]}] \
        [expr {[fd::cache::key [dict get $again text]] eq [fd::cache::key $a_text]}] \
        [expr {[fd::cache::key [dict get $other text]] eq [fd::cache::key $a_text]}]
} -result {1 1 0}

test deck-34 "an arc that leaves an input unset fails" -body {
    set arc [arc_of $cells $isobuf A]
    dict set arc side {}
    failure {fd::deck::arc $cells $isobuf $arc $corner $header $netlist $slews $loads}
} -result {FORGEDELAY {sky130_fd_sc_hd__lpflow_isobufsrc_8: arc A to X does not set input SLEEP}}

test deck-35 "a non-unate arc fails" -body {
    set arc [arc_of $cells $isobuf A]
    dict set arc sense non_unate
    failure {fd::deck::arc $cells $isobuf $arc $corner $header $netlist $slews $loads}
} -result {FORGEDELAY {sky130_fd_sc_hd__lpflow_isobufsrc_8: arc A to X: only unate arcs have a two-edge deck}}

# Capacitance and leakage in one deck
set shared_deck [fd::deck::capacitance_leakage $cells $isobuf $corner $header $netlist 0.1224745 0.0005]
set shared_text [dict get $shared_deck text]

test deck-47 "the shared deck runs both capacitance points before the four leakage points" -body {
    list [dict get $shared_deck expected] [dict get $shared_deck leakage_first] \
        [lmap line [lines_with $shared_text "* point"] {lrange $line 0 3}] [lines_with $shared_text "echo \"fd end"]
} -result {{0 {charge_rise charge_fall start_level middle_level end_level} 1 {charge_rise charge_fall start_level middle_level end_level} 2 leakage 3 leakage 4 leakage 5 leakage} 2 {{* point 0: pin} {* point 1: pin} {* point 2: !A&!SLEEP} {* point 3: !A&SLEEP} {* point 4: A&!SLEEP} {* point 5: A&SLEEP}} {{echo "fd end 6"}}}

test deck-48 "each capacitance point reads the output's rails, first edge from its pin's arc" -body {
    set rails [dict map {point rail} [dict get $shared_deck rails] {dict replace $rail voltage [value [dict get $rail voltage]]}]
    list $rails [llength [lines_with $shared_text "meas tran end_level find v(x)"]]
} -result {{0 {pin A first rise voltage 1.8} 1 {pin SLEEP first fall voltage 1.8}} 2}

test deck-49 "the shared deck loads the models once" -body {
    llength [lines_with $shared_text ".lib "]
} -result 1

# Leakage decks
set leakage_deck [fd::deck::leakage $cells $isobuf $corner $header $netlist]
set leakage_text [dict get $leakage_deck text]

test deck-36 "leakage has one point for each of the 4 input states, in when form" -body {
    list [dict get $leakage_deck states] [dict get $leakage_deck expected] [lines_with $leakage_text "echo \"fd end"]
} -result {{!A&!SLEEP !A&SLEEP A&!SLEEP A&SLEEP} {0 leakage 1 leakage 2 leakage 3 leakage} {{echo "fd end 4"}}}

test deck-37 "leakage sums the power of every pg_pin source" -body {
    lsort -unique [lines_with $leakage_text "let leakage"]
} -result {{let leakage = -(v(vpwr)*i(vvpwr) + v(vgnd)*i(vvgnd) + v(vpb)*i(vvpb) + v(vnb)*i(vvnb))}}

test deck-38 "each leakage point sets the inputs of its state" -body {
    lines_with $leakage_text "alter @v"
} -result {{alter @va[pwl] = [ 0 0 1 0 ]} {alter @vsleep[pwl] = [ 0 0 1 0 ]} {alter @va[pwl] = [ 0 0 1 0 ]} {alter @vsleep[pwl] = [ 0 1.8 1 1.8 ]} {alter @va[pwl] = [ 0 1.8 1 1.8 ]} {alter @vsleep[pwl] = [ 0 0 1 0 ]} {alter @va[pwl] = [ 0 1.8 1 1.8 ]} {alter @vsleep[pwl] = [ 0 1.8 1 1.8 ]}}

# Held leakage decks
set shifter sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
set shifter_netlist [fd::slurp [file join [fd::root] netlists plain $shifter.spice]]
set held_deck [fd::deck::leakage $cells $shifter $corner $header $shifter_netlist -held 1]
set held_text [dict get $held_deck text]

test deck-41 "a held state is stepped into from the inverted input, 10 ps after 0.1 ns" -body {
    lines_with $held_text "alter @v"
} -result {{alter @va[pwl] = [ 0 1.8 0.1n 1.8 0.11n 0 ]} {alter @va[pwl] = [ 0 0 0.1n 0 0.11n 1.8 ]}}

test deck-42 "a held state runs 100 ms by gear and averages the summed power over the second half" -body {
    list [lsort -unique [lines_with $held_text "option "]] [lsort -unique [lines_with $held_text "tran "]] \
        [lsort -unique [lines_with $held_text "meas tran leakage"]] [lsort -unique [lines_with $held_text "let power"]]
} -result {{{option method=gear}} {{tran 0.001 0.1 0 0.001}} {{meas tran leakage avg power from=0.05 to=0.1}} {{let power = -(v(lowlvpwr)*i(vlowlvpwr) + v(vpwr)*i(vvpwr) + v(vgnd)*i(vvgnd) + v(vpb)*i(vvpb) + v(vnb)*i(vvnb))}}}

test deck-43 "a held deck names each state and where it was entered from" -body {
    list [dict get $held_deck states] [lines_with $held_text "* point"]
} -result {{!A A} {{* point 0: !A, entered from A and held 0.1} {* point 1: A, entered from !A and held 0.1}}}

test deck-44 "a hold that is not a positive time fails" -body {
    failure {fd::deck::leakage $cells $shifter $corner $header $shifter_netlist -held 1 -hold_us 0}
} -result {FORGEDELAY {sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4: leakage hold '0' us is not a positive time}}

test deck-45 "an unknown leakage option fails" -body {
    failure {fd::deck::leakage $cells $shifter $corner $header $shifter_netlist -hold 5}
} -result {FORGEDELAY {unknown leakage deck option -hold}}

test deck-46 "the shifter's arc drives A from LOWLVPWR and measures X against VPWR" -body {
    set arc [arc_of $cells $shifter A]
    set low $header
    dict set low voltage_map LOWLVPWR 1.2
    set deck [fd::deck::arc_points $cells $shifter $arc $corner $low $shifter_netlist {{0.01 0.005}}]
    set text [dict get $deck text]
    list [values [list [dict get $deck in_voltage] [dict get $deck out_voltage]]] \
        [lines_with $text "vlowlvpwr "] [lines_with $text "vvpwr "] \
        [regexp -inline {trig v\(a\) val=[0-9.]+} $text] [regexp -inline {targ v\(x\) val=[0-9.]+} $text]
} -result {{1.2 1.8} {{vlowlvpwr lowlvpwr 0 1.2}} {{vvpwr vpwr 0 1.8}} {{trig v(a) val=0.6}} {{targ v(x) val=0.9}}}

# Latch decks
set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
set latch_netlist [fd::slurp [file join [fd::root] netlists plain $latch.spice]]

# Edge starts of a PWL in ns, each named by the level it goes to
proc edge_starts {pwl low_name high_name} {
    set starts {}
    set pairs {}
    foreach {time level} [lrange $pwl 2 end] {
        lappend pairs [string trimright $time n] $level
    }
    foreach {start start_level middle middle_level end end_level} $pairs {
        lappend starts [list $start [expr {$end_level == 0 ? $low_name : $high_name}]]
    }
    return $starts
}

# Time an enable point by hand
#
# At 0.5 ns the ramp lasts 0.83333333 ns, and at the fast 0.01 ns it lasts
# 0.01666667 ns, so each pause after a fast edge is 0.51666667 ns. The
# settling time is 0.5 + 0.83333333 + 50 * 0.0005 = 1.35833333 ns. SLEEP_B
# closes at 0.1 ns, D rises at 0.61666667, SLEEP_B opens at 1.13333333 and
# closes at 1.13333333 + 0.83333333 + 1.35833333 = 3.325, D falls at
# 3.84166667 and SLEEP_B opens at 4.35833333. The run ends 0.83333333 + 0.5
# + 0.75 * 0.85833333 = 1.97708333 ns later, at 6.33541667 ns, and the 1 ps
# step of the fast slew rounds the stop up to 6.336 ns.
set enable_timing [fd::deck::enable_schedule $cells $latch $header 0.5 0.01 0.0005 1.8]

# Order the enable and data edges of one point
test deck-50 "an enable point closes, sets D high, opens, closes, sets D low and opens" -body {
    set levels [dict get $enable_timing levels]
    set edges [concat [edge_starts [dict get $levels SLEEP_B] close open] [edge_starts [dict get $levels D] low high]]
    list [lsort -real -index 0 $edges] [lrange [dict get $levels SLEEP_B] 0 1] [lrange [dict get $levels D] 0 1]
} -result {{{0.1 close} {0.616667 high} {1.13333 open} {3.325 close} {3.84167 low} {4.35833 open}} {0 1.8} {0 0}}

# Compare the measured openings and the stop with the hand calculation
test deck-51 "an enable point measures at both openings and stops on a whole step" -body {
    set steps [expr {[dict get $enable_timing stop] / [dict get $enable_timing step]}]
    list [value [dict get $enable_timing first]] [value [dict get $enable_timing second]] \
        [value [dict get $enable_timing stop]] [value [dict get $enable_timing step]] \
        [expr {abs($steps - round($steps)) < 1e-6}]
} -result {1.13333333 4.35833333 6.336 0.001 1}

# Refuse an enable arc on a latch without a data input
test deck-52 "an enable point of a latch without data_in fails" -body {
    set changed $cells
    dict unset changed $latch latch data_in
    failure {fd::deck::enable_schedule $changed $latch $header 0.5 0.01 0.0005 1.8}
} -result [list FORGEDELAY "$latch: an enable arc needs the latch's data_in in the cell list"]

# Fill the enable template and measure both openings
test deck-53 "the enable arc fills enable_point.sp, Q rising at the first opening and falling at the second" -body {
    set deck [fd::deck::arc_points $cells $latch [arc_of $cells $latch SLEEP_B] $corner $header $latch_netlist \
        {{0.01 0.0005} {0.5 0.0005}}]
    set text [dict get $deck text]
    list [dict get $deck edges] [dict get $deck expected 1] [lsort -unique [lines_with $text "meas tran cell_"]] \
        [lines_with $text "meas tran middle_level"] [lindex [lines_with $text "* point"] 0]
} -result {{rise fall} {start_level middle_level end_level cell_rise rise_transition cell_fall fall_transition} {{meas tran cell_fall trig v(sleep_b) val=0.9 rise=2 targ v(q) val=0.9 fall=1} {meas tran cell_rise trig v(sleep_b) val=0.9 rise=1 targ v(q) val=0.9 rise=1}} {{meas tran middle_level find v(q) at=2.724n} {meas tran middle_level find v(q) at=4.35733n}} {* point 0: slew 0.01 ns, load 0.0005 pF, sleep_b opening onto a high and then a low data input}}

# List the latch's six leakage states
set latch_leakage [fd::deck::leakage $cells $latch $corner $header $latch_netlist]

test deck-54 "a latch has two open and four closed leakage states, each held by transient" -body {
    list [dict get $latch_leakage states] [dict size [dict get $latch_leakage expected]] \
        [lines_with [dict get $latch_leakage text] "echo \"fd end"]
} -result {{!D&!SLEEP_B&!Q !D&!SLEEP_B&Q !D&SLEEP_B&!Q D&!SLEEP_B&!Q D&!SLEEP_B&Q D&SLEEP_B&Q} 6 {{echo "fd end 6"}}}

# Write each stored state before D takes its own level
test deck-55 "each leakage state opens onto the stored level, closes at 0.11 ns and moves D 2 ns later" -body {
    set text [dict get $latch_leakage text]
    list [lines_with $text "alter @vd"] [lsort -unique [lines_with $text "alter @vsleep_b"]]
} -result {{{alter @vd[pwl] = [ 0 0 2.11n 0 2.12n 0 ]} {alter @vd[pwl] = [ 0 1.8 2.11n 1.8 2.12n 0 ]} {alter @vd[pwl] = [ 0 0 2.11n 0 2.12n 0 ]} {alter @vd[pwl] = [ 0 0 2.11n 0 2.12n 1.8 ]} {alter @vd[pwl] = [ 0 1.8 2.11n 1.8 2.12n 1.8 ]} {alter @vd[pwl] = [ 0 1.8 2.11n 1.8 2.12n 1.8 ]}} {{alter @vsleep_b[pwl] = [ 0 1.8 0.1n 1.8 0.11n 0 ]} {alter @vsleep_b[pwl] = [ 0 1.8 0.1n 1.8 0.11n 1.8 ]}}}

# Refuse a latch with a third input
test deck-56 "a latch with a third input fails its leakage deck" -body {
    set changed $cells
    dict set changed $latch pins EXTRA {direction input}
    failure {fd::deck::leakage $changed $latch $corner $header $latch_netlist}
} -result [list FORGEDELAY "$latch: a latch's leakage deck needs exactly its data and enable inputs, not D, SLEEP_B, EXTRA"]

# Hold D high while SLEEP_B toggles, and check only the held levels
test deck-57 "the SLEEP_B capacitance point is steady with D at 1.8 V, the D point rises with the latch open" -body {
    set part [fd::deck::capacitance_points $cells $latch $header 0.1224745 0.0005 0]
    set rails [dict map {point rail} [dict get $part rails] {dict replace $rail voltage [value [dict get $rail voltage]]}]
    set holds {}
    foreach point [dict get $part points] {
        lappend holds [lsearch -all -inline -regexp [split $point \n] {^alter @v\w+\[pwl\] = \[ 0 \S+ 1 \S+ \]$}]
    }
    list $rails $holds
} -result {{0 {pin D first rise voltage 1.8} 1 {pin SLEEP_B first steady voltage 1.8}} {{{alter @vsleep_b[pwl] = [ 0 1.8 1 1.8 ]}} {{alter @vd[pwl] = [ 0 1.8 1 1.8 ]}}}}

# Templates

test deck-39 "a template placeholder left unfilled fails" -body {
    failure {fd::deck::fill leakage_point.sp {INDEX 0 STATE A&SLEEP ALTERS {}}}
} -result {FORGEDELAY {decks/leakage_point.sp: placeholder POWER is not filled}}

test deck-40 "a template that does not exist fails" -body {
    failure {fd::deck::fill no_such_point.sp {INDEX 0}}
} -match glob -result {FORGEDELAY {file not found: */decks/no_such_point.sp}}

cleanupTests
