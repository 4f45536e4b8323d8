# Deck builder

package require forgedelay::util
package require forgedelay::cells
package require forgedelay::kit
package provide forgedelay::deck 1.0

namespace eval ::fd::deck {
    variable simulator ""

    # Settling allowance after an input edge: a fixed part plus a pull-up or
    # pull-down of this resistance on the load. The rail checks of each point
    # fail when it is too short, so it never hides an unfinished edge.
    variable settle_fixed_ns 0.5
    variable settle_kohm 50.0

    # Share of the ramp and load parts of that allowance after the second
    # edge. The fixed part stays whole, because at ss_n40C_1v60 the falling
    # delay of inputiso1n_1 A to X at the smallest load is 0.30 ns. Half was
    # too little: inputiso0p_1 SLEEP to X rising at ss_n40C_1v60 (0.01 ns,
    # 0.28 pF) reached 90 % of its swing after 0.90 of it on the plain
    # netlist and 1.14 on the C-only extraction. At three quarters these are
    # 0.62 and 0.78. The first edge keeps the whole allowance, because halving
    # it moved cell_fall by up to 5.9 ps.
    variable second_settle_share 0.75

    # Largest and smallest time step, and steps a slew. At 5 ps the fastest
    # output edges (4 ps slews at the smallest load) moved by 0.75 ps when the
    # step was halved, and at 2.5 ps by 0.13 ps at most.
    variable step_max_ns 0.0025
    variable step_min_ns 0.0005
    variable steps_per_slew 10.0

    # Steps of 1 % that the step chooser tries. Ten were too few for the
    # enable deck of the latch at ss_100C_1v60 (slew 0.01 ns, 19 breakpoints),
    # where the eleventh, 0.9 of the preferred step, was the first clear one.
    variable step_tries 20

    # Start of the first input edge
    variable start_ns 0.1
}

# Name the simulator once, so that a new version changes every cache key
proc ::fd::deck::simulator {} {
    variable simulator
    if {$simulator eq ""} {
        # ngspice -v may exit non-zero after printing its banner
        catch {exec ngspice -v 2>@1} output
        if {![regexp {(ngspice-\d+)} $output -> simulator]} {
            ::fd::fail "ngspice is not on PATH or gives no version: $output"
        }
    }
    return $simulator
}

# Fill a template from decks/, failing on any placeholder left open
proc ::fd::deck::fill {template mapping} {
    set path [file join [::fd::root] decks $template]
    set pairs {}
    dict for {key value} $mapping {
        lappend pairs "{{$key}}" $value
    }
    set text [string map $pairs [::fd::slurp $path]]
    if {[regexp {\{\{([A-Z_0-9]+)\}\}} $text -> open]} {
        ::fd::fail "decks/$template: placeholder $open is not filled"
    }
    return $text
}

# Read process, temperature and supply from a corner name and check them against its kit header
proc ::fd::deck::corner {name header} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)$} $name -> process sign degrees whole fraction]} {
        ::fd::fail "corner name $name is not of the form tt_025C_1v80"
    }
    set temperature [expr {($sign eq "n" ? -1 : 1) * [scan $degrees %d]}]
    set voltage [expr {double("$whole.$fraction")}]
    set conditions [dict get $header operating_conditions]
    if {abs([dict get $conditions temperature] - $temperature) > 1e-6} {
        ::fd::fail "corner $name: the kit's operating conditions give [dict get $conditions temperature] C"
    }
    if {abs([dict get $conditions voltage] - $voltage) > 1e-6} {
        ::fd::fail "corner $name: the kit's operating conditions give [dict get $conditions voltage] V"
    }
    return [dict create name $name process $process temperature $temperature voltage $voltage]
}

# Voltage of a pin's own domain
proc ::fd::deck::pin_voltage {cells cell pin header} {
    set pins [dict get $cells $cell pins]
    set pg_pins [dict get $cells $cell pg_pins]
    if {[dict exists $pins $pin related_power_pin]} {
        set supply [dict get $pins $pin related_power_pin]
    } else {
        set supply VPWR
    }
    set name [dict get $pg_pins $supply voltage_name]
    return [supply_voltage $name $header]
}

proc ::fd::deck::supply_voltage {name header} {
    set map [dict get $header voltage_map]
    if {![dict exists $map $name]} {
        ::fd::fail "the kit's voltage_map has no $name"
    }
    return [dict get $map $name]
}

# Times of the driver waveform for one slew, in ns, with the normalized voltages
proc ::fd::deck::waveform {header slew} {
    set waveform [dict get $header driver_waveform]
    set slews [dict get $waveform index_1]
    set levels [dict get $waveform index_2]
    set rows [dict get $waveform values]

    # Interpolate each column along the slew axis, linearly past either end
    set last [expr {[llength $slews] - 1}]
    set low 0
    while {$low < $last - 1 && $slew > [lindex $slews $low+1]} {
        incr low
    }
    set high [expr {$low + 1}]
    set fraction [expr {($slew - [lindex $slews $low]) / ([lindex $slews $high] - [lindex $slews $low])}]
    set points {}
    foreach level $levels column [lindex $rows $low] next [lindex $rows $high] {
        lappend points [expr {$column + $fraction * ($next - $column)}] $level
    }
    return $points
}

# PWL of one input: a rising edge at rise_ns and a falling edge at fall_ns
proc ::fd::deck::edges_pwl {header slew voltage rise_ns fall_ns} {
    set values [list 0 0]
    foreach {time level} [waveform $header $slew] {
        lappend values [format %.6gn [expr {$rise_ns + $time}]] [format %.6g [expr {$level * $voltage}]]
    }
    foreach {time level} [waveform $header $slew] {
        lappend values [format %.6gn [expr {$fall_ns + $time}]] [format %.6g [expr {(1.0 - $level) * $voltage}]]
    }
    return $values
}

# Length of the input ramp from the first to the last waveform point
proc ::fd::deck::ramp_ns {header slew} {
    set points [waveform $header $slew]
    return [expr {[lindex $points end-1] - [lindex $points 0]}]
}

proc ::fd::deck::step_ns {slew} {
    variable step_max_ns
    variable step_min_ns
    variable steps_per_slew
    return [expr {min($step_max_ns, max($step_min_ns, $slew / $steps_per_slew))}]
}

# Timing of one two-edge point
proc ::fd::deck::schedule {header slew load_pf} {
    variable settle_fixed_ns
    variable settle_kohm
    variable second_settle_share
    variable start_ns
    set ramp [ramp_ns $header $slew]
    set settle [expr {$settle_fixed_ns + $ramp + $settle_kohm * $load_pf}]
    set rise $start_ns
    set fall [expr {$rise + $ramp + $settle}]
    set end [expr {$fall + $ramp + $settle_fixed_ns + $second_settle_share * ($settle - $settle_fixed_ns)}]

    # Breakpoints of the input as the deck writes them
    set breakpoints [list 0.0]
    foreach edge [list $rise $fall] {
        foreach {time level} [waveform $header $slew] {
            lappend breakpoints [format %.6g [expr {$edge + $time}]]
        }
    }
    set step [safe_step $breakpoints $end [step_ns $slew]]
    set stop [expr {ceil($end / $step - 1e-6) * $step}]
    return [dict create rise $rise fall $fall stop $stop step $step]
}

# Slew of the edges that only write a state: the smallest of the driver waveform's table
proc ::fd::deck::fast_slew {header} {
    return [lindex [dict get $header driver_waveform index_1] 0]
}

# Timing and inputs of one enable point: two rising enable edges, one a Q edge
#
# The latch starts open with its data input low, so the operating point is
# unique. Each measured edge follows a closing edge and a data edge at the
# fast slew, so that the stored state is written by the transient and the
# point does not depend on the DC solution of a closed latch.
proc ::fd::deck::enable_schedule {cells cell header slew fast load_pf voltage} {
    variable settle_fixed_ns
    variable settle_kohm
    variable second_settle_share
    variable start_ns
    if {![dict exists $cells $cell latch data_in]} {
        ::fd::fail "$cell: an enable arc needs the latch's data_in in the cell list"
    }
    set data [dict get $cells $cell latch data_in]
    set enable [dict get $cells $cell latch enable]
    set ramp [ramp_ns $header $slew]
    set fast_ramp [ramp_ns $header $fast]
    set pause [expr {$fast_ramp + $settle_fixed_ns}]
    set settle [expr {$settle_fixed_ns + $ramp + $settle_kohm * $load_pf}]

    # Close, set the data high, open; close, set it low, open
    set close_1 $start_ns
    set data_1 [expr {$close_1 + $pause}]
    set open_1 [expr {$data_1 + $pause}]
    set close_2 [expr {$open_1 + $ramp + $settle}]
    set data_2 [expr {$close_2 + $pause}]
    set open_2 [expr {$data_2 + $pause}]
    set end [expr {$open_2 + $ramp + $settle_fixed_ns + $second_settle_share * ($settle - $settle_fixed_ns)}]

    set enable_wave [list 0 [format %.6g $voltage]]
    set data_wave [list 0 0]
    set breakpoints [list 0.0]
    foreach {edge time edge_slew} [list fall $close_1 $fast rise $open_1 $slew fall $close_2 $fast rise $open_2 $slew] {
        foreach {offset level} [waveform $header $edge_slew] {
            set value [expr {$edge eq "rise" ? $level : 1.0 - $level}]
            lappend enable_wave [format %.6gn [expr {$time + $offset}]] [format %.6g [expr {$value * $voltage}]]
            lappend breakpoints [format %.6g [expr {$time + $offset}]]
        }
    }
    foreach {edge time} [list rise $data_1 fall $data_2] {
        foreach {offset level} [waveform $header $fast] {
            set value [expr {$edge eq "rise" ? $level : 1.0 - $level}]
            lappend data_wave [format %.6gn [expr {$time + $offset}]] [format %.6g [expr {$value * $voltage}]]
            lappend breakpoints [format %.6g [expr {$time + $offset}]]
        }
    }
    set breakpoints [lsort -real -unique $breakpoints]
    set step [safe_step $breakpoints $end [step_ns [expr {min($slew, $fast)}]]]
    set stop [expr {ceil($end / $step - 1e-6) * $step}]
    set levels [dict create $enable $enable_wave $data $data_wave]
    foreach pin [::fd::cells::inputs $cells $cell] {
        if {![dict exists $levels $pin]} {
            ::fd::fail "$cell: the enable arc does not set input $pin"
        }
    }
    return [dict create levels $levels first $open_1 second $open_2 stop $stop step $step]
}

# Largest step from a short list that ngspice can take through every breakpoint
#
# ngspice 45 aborts with "Timestep too small" when two breakpoints lie an odd
# number of half steps apart. A flat input of 10.46875 ns at a 2.5 ps step
# (4187.5 steps) stopped at the second breakpoint with a step of 3e-24 s,
# and moving either breakpoint by 10 fs ran clean. The
# stop is taken as a whole number of steps, because a stop between two steps
# failed the same way. The step is moved by 1 % at a time, down from the
# largest step and up from the smallest, until every interval and the stop
# are clear of a half step by 5 % of a step.
proc ::fd::deck::safe_step {breakpoints end preferred} {
    variable step_min_ns
    variable step_tries
    set sign [expr {$preferred <= $step_min_ns ? 1 : -1}]
    for {set attempt 0} {$attempt < $step_tries} {incr attempt} {
        set step [expr {double([format %.6g [expr {$preferred * (1.0 + $sign * 0.01 * $attempt)}]])}]
        set stop [expr {ceil($end / $step - 1e-6) * $step}]
        set times [concat $breakpoints [list $stop]]
        set clear 1
        for {set index 1} {$index < [llength $times]} {incr index} {
            set steps [expr {([lindex $times $index] - [lindex $times $index-1]) / $step}]
            if {abs($steps - floor($steps) - 0.5) < 0.05} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $step
        }
    }
    ::fd::fail "no time step within [expr {$step_tries - 1}] % of $preferred ns keeps the breakpoints [join $breakpoints { }] ns clear of half steps"
}

# Alter lines that set every input source for one point
proc ::fd::deck::alters {levels} {
    set lines {}
    dict for {pin values} $levels {
        lappend lines "alter @v[string tolower $pin]\[pwl\] = \[ [join $values { }] \]"
    }
    return [join $lines \n]
}

proc ::fd::deck::constant {voltage} {
    return [list 0 [format %.6g $voltage] 1 [format %.6g $voltage]]
}

# Frame shared by every deck: models, netlist, supplies, inputs and the load
proc ::fd::deck::frame {kind what cells cell corner header netlist output points count} {
    set paths [::fd::kit::paths]

    # Read the subcircuit's port order from the netlist
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $netlist -> ports]} {
        ::fd::fail "netlist of $cell has no .subckt line for it"
    }
    set ports [string trim $ports]

    set supplies {}
    dict for {pin info} [dict get $cells $cell pg_pins] {
        set voltage [supply_voltage [dict get $info voltage_name] $header]
        lappend supplies "v[string tolower $pin] [string tolower $pin] 0 [format %.6g $voltage]"
    }
    set inputs {}
    foreach pin [::fd::cells::inputs $cells $cell] {
        lappend inputs "v[string tolower $pin] [string tolower $pin] 0 pwl(0 0 1 0)"
    }
    set lowered {}
    foreach port $ports {
        lappend lowered [string tolower $port]
    }

    return [fill frame.sp [dict create \
        KIND $kind WHAT $what CELL $cell CORNER [dict get $corner name] \
        NGSPICE [simulator] MODELS [dict get $paths models] \
        PROCESS [dict get $corner process] TEMPERATURE [dict get $corner temperature] \
        NETLIST [string trim $netlist] SUPPLIES [join $supplies \n] INPUTS [join $inputs \n] \
        PORTS [join $lowered { }] OUTPUT [string tolower $output] LOAD 1f \
        POINTS $points COUNT $count]]
}

# Output edges of a two-edge deck in order, from the arc's sense
#
# An enable arc of a latch opens it twice a point, first onto a high and then
# onto a low data input, so its output rises and then falls.
proc ::fd::deck::edges {cell arc} {
    if {[dict exists $arc type] && [dict get $arc type] eq "rising_edge"} {
        return {rise fall}
    }
    switch -- [dict get $arc sense] {
        positive_unate { return {rise fall} }
        negative_unate { return {fall rise} }
        default {
            ::fd::fail "$cell: arc [dict get $arc related] to [dict get $arc pin]: only unate arcs have a two-edge deck"
        }
    }
}

# Every slew and load pair of a grid, rows along slew
proc ::fd::deck::grid_pairs {slews loads} {
    set pairs {}
    foreach slew $slews {
        foreach load $loads {
            lappend pairs [list $slew $load]
        }
    }
    return $pairs
}

# Deck of one arc over its slew and load grid, both output edges a point
proc ::fd::deck::arc {cells cell arc corner header netlist slews loads} {
    set deck [arc_points $cells $cell $arc $corner $header $netlist [grid_pairs $slews $loads]]
    dict set deck slews $slews
    dict set deck loads $loads
    return $deck
}

# Deck of one arc at a list of slew and load pairs
proc ::fd::deck::arc_points {cells cell arc corner header netlist pairs} {
    set related [dict get $arc related]
    set output [dict get $arc pin]
    set in_voltage [pin_voltage $cells $cell $related $header]
    set out_voltage [pin_voltage $cells $cell $output $header]
    set lower [expr {[dict get $header slew_lower_threshold_pct_rise] / 100.0}]
    set upper [expr {[dict get $header slew_upper_threshold_pct_rise] / 100.0}]
    set lower_fall [expr {[dict get $header slew_lower_threshold_pct_fall] / 100.0}]
    set upper_fall [expr {[dict get $header slew_upper_threshold_pct_fall] / 100.0}]
    set input_threshold [expr {[dict get $header input_threshold_pct_rise] / 100.0}]
    set output_threshold [expr {[dict get $header output_threshold_pct_rise] / 100.0}]
    if {[dict get $header input_threshold_pct_fall] != [dict get $header input_threshold_pct_rise]
            || [dict get $header output_threshold_pct_fall] != [dict get $header output_threshold_pct_rise]} {
        ::fd::fail "the decks measure one delay threshold for both edges, and the kit gives two"
    }

    set edges [edges $cell $arc]
    set mapping [dict create IN [string tolower $related] OUT [string tolower $output] \
        V_IN [format %.6g [expr {$input_threshold * $in_voltage}]] \
        V_OUT [format %.6g [expr {$output_threshold * $out_voltage}]]]
    foreach edge $edges number {1 2} {
        dict set mapping DELAY_$number cell_$edge
        dict set mapping TRANSITION_$number ${edge}_transition
        dict set mapping EDGE_$number $edge
        if {$edge eq "rise"} {
            dict set mapping FROM_$number [format %.6g [expr {$lower * $out_voltage}]]
            dict set mapping TO_$number [format %.6g [expr {$upper * $out_voltage}]]
        } else {
            dict set mapping FROM_$number [format %.6g [expr {$upper_fall * $out_voltage}]]
            dict set mapping TO_$number [format %.6g [expr {$lower_fall * $out_voltage}]]
        }
    }

    # Hold the side inputs and sweep the points
    set enable [expr {[dict exists $arc type] && [dict get $arc type] eq "rising_edge"}]
    set fast [fast_slew $header]
    set points {}
    set expected {}
    set steps 0
    set index 0
    foreach pair $pairs {
        lassign $pair slew load
        if {![::fd::is_number $slew] || ![::fd::is_number $load] || $slew <= 0 || $load < 0} {
            ::fd::fail "$cell: arc $related to $output: point '$pair' is not a slew and a load"
        }
        # Open a latch twice, or ramp the related input up and down with the side inputs held
        if {$enable} {
            set timing [enable_schedule $cells $cell $header $slew $fast $load $in_voltage]
            set levels [dict get $timing levels]
            set template enable_point.sp
            set start [expr {[dict get $timing first] - 0.001}]
            set middle [expr {[dict get $timing second] - 0.001}]
        } else {
            set timing [schedule $header $slew $load]
            set levels {}
            foreach pin [::fd::cells::inputs $cells $cell] {
                if {$pin eq $related} {
                    dict set levels $pin [edges_pwl $header $slew $in_voltage [dict get $timing rise] [dict get $timing fall]]
                } elseif {[dict exists $arc side $pin]} {
                    dict set levels $pin [constant [expr {[dict get $arc side $pin] * [pin_voltage $cells $cell $pin $header]}]]
                } else {
                    ::fd::fail "$cell: arc $related to $output does not set input $pin"
                }
            }
            set template arc_point.sp
            set start [expr {[dict get $timing rise] * 0.5}]
            set middle [expr {[dict get $timing fall] - 0.001}]
        }
        set steps [expr {$steps + [dict get $timing stop] / [dict get $timing step]}]
        set point $mapping
        dict set point INDEX $index
        dict set point SLEW $slew
        dict set point LOAD $load
        dict set point ALTERS [alters $levels]
        dict set point CAPACITANCE [format %.6gp $load]
        dict set point STEP [format %.6gn [dict get $timing step]]
        dict set point STOP [format %.10gn [dict get $timing stop]]
        dict set point T_START [format %.6gn $start]
        dict set point T_MIDDLE [format %.6gn $middle]
        dict set point T_END [format %.6gn [expr {[dict get $timing stop] - 0.001}]]
        lappend points [fill $template $point]
        dict set expected $index [list start_level middle_level end_level \
            [dict get $mapping DELAY_1] [dict get $mapping TRANSITION_1] \
            [dict get $mapping DELAY_2] [dict get $mapping TRANSITION_2]]
        incr index
    }

    set what "$related to $output"
    set text [frame arc $what $cells $cell $corner $header $netlist $output [join $points \n] $index]
    return [dict create name "$cell.${related}_$output" text $text expected $expected \
        pairs $pairs edges $edges in_voltage $in_voltage out_voltage $out_voltage steps $steps]
}

# Output pin of a cell
proc ::fd::deck::output_pin {cells cell} {
    dict for {pin info} [dict get $cells $cell pins] {
        if {[dict get $info direction] eq "output"} {
            return $pin
        }
    }
    ::fd::fail "$cell has no output pin in the cell list"
}

# Points of every input pin's capacitance, charge over swing at one slew and load
proc ::fd::deck::capacitance_points {cells cell header slew load first} {
    set output [output_pin $cells $cell]
    set out_voltage [pin_voltage $cells $cell $output $header]
    set points {}
    set expected {}
    set pins {}
    set rails {}
    set steps 0
    set index $first
    foreach pin [::fd::cells::inputs $cells $cell] {
        # Take the side state of the pin's own arc, so that the output switches
        set own ""
        foreach arc [::fd::cells::arcs $cells $cell] {
            if {[dict get $arc related] eq $pin} {
                set own $arc
                break
            }
        }
        if {$own eq ""} {
            ::fd::fail "$cell: input $pin has no arc to give its side state and output edges"
        }
        # Hold a latch's data input high while its enable pin toggles, so that
        # the output stays high once the first opening has written it
        set first [lindex [edges $cell $own] 0]
        set side [dict get $own side]
        if {[dict get $own type] eq "rising_edge"} {
            set first steady
            set side {}
            foreach other [::fd::cells::inputs $cells $cell] {
                if {$other ne $pin} {
                    dict set side $other 1
                }
            }
        }
        set voltage [pin_voltage $cells $cell $pin $header]
        set timing [schedule $header $slew $load]
        set steps [expr {$steps + [dict get $timing stop] / [dict get $timing step]}]
        set levels {}
        foreach other [::fd::cells::inputs $cells $cell] {
            if {$other eq $pin} {
                dict set levels $other [edges_pwl $header $slew $voltage [dict get $timing rise] [dict get $timing fall]]
            } else {
                dict set levels $other [constant [expr {[dict get $side $other] * [pin_voltage $cells $cell $other $header]}]]
            }
        }
        lappend points [fill capacitance_point.sp [dict create \
            INDEX $index IN [string tolower $pin] OUT [string tolower $output] SLEW $slew LOAD $load \
            ALTERS [alters $levels] CAPACITANCE [format %.6gp $load] \
            STEP [format %.6gn [dict get $timing step]] STOP [format %.6gn [dict get $timing stop]] \
            T_START [format %.6gn [dict get $timing rise]] T_MIDDLE [format %.6gn [dict get $timing fall]] \
            T_START_LEVEL [format %.6gn [expr {[dict get $timing rise] * 0.5}]] \
            T_MIDDLE_LEVEL [format %.6gn [expr {[dict get $timing fall] - 0.001}]] \
            T_END_LEVEL [format %.6gn [expr {[dict get $timing stop] - 0.001}]]]]
        dict set expected $index {charge_rise charge_fall start_level middle_level end_level}
        dict set rails $index [dict create pin $pin first $first voltage $out_voltage]
        lappend pins $pin $voltage
        incr index
    }
    return [dict create points $points expected $expected pins $pins rails $rails steps $steps]
}

# Points of the leakage power in every input state, every supply and bias source summed
#
# A cell with a cross-coupled pair can hold either state in DC, so with
# -held each state is written by a transient from the state with every input
# inverted and the power is averaged over the second half of the hold. The
# hold integrates by gear, because at its long steps the trapezoidal rule
# rang by microwatts about a leakage of picowatts. It lasts 100 ms, because an
# inner node of isobufsrc_8 at ss_n40C_1v60 still drew 4 times its DC leakage
# after 1 ms.
proc ::fd::deck::leakage_points {cells cell header first options} {
    variable start_ns
    set held 0
    set hold_us 100000.0
    foreach {option value} $options {
        switch -- $option {
            -held { set held $value }
            -hold_us { set hold_us $value }
            default { ::fd::fail "unknown leakage deck option $option" }
        }
    }
    if {![::fd::is_number $hold_us] || $hold_us <= 0} {
        ::fd::fail "$cell: leakage hold '$hold_us' us is not a positive time"
    }
    set terms {}
    foreach pin [dict keys [dict get $cells $cell pg_pins]] {
        set node [string tolower $pin]
        lappend terms "v($node)*i(v$node)"
    }
    set power "-([join $terms { + }])"

    set inputs [::fd::cells::inputs $cells $cell]
    if {[dict exists $cells $cell latch]} {
        return [latch_leakage_points $cells $cell $header $first $hold_us $power]
    }
    set count [expr {1 << [llength $inputs]}]
    set points {}
    set expected {}
    set states {}
    for {set state_index 0} {$state_index < $count} {incr state_index} {
        set index [expr {$first + $state_index}]
        set levels {}
        set state {}
        set previous {}
        set bit [llength $inputs]
        foreach pin $inputs {
            incr bit -1
            set level [expr {($state_index >> $bit) & 1}]
            set voltage [pin_voltage $cells $cell $pin $header]
            if {$held} {
                # Step from the inverted level into the state
                set edge [expr {$start_ns + 0.01}]
                dict set levels $pin [list 0 [format %.6g [expr {(1 - $level) * $voltage}]] \
                    ${start_ns}n [format %.6g [expr {(1 - $level) * $voltage}]] \
                    ${edge}n [format %.6g [expr {$level * $voltage}]]]
            } else {
                dict set levels $pin [constant [expr {$level * $voltage}]]
            }
            lappend state [expr {$level ? $pin : "!$pin"}]
            lappend previous [expr {$level ? "!$pin" : $pin}]
        }
        set when [join $state &]
        if {$held} {
            set hold [expr {$hold_us * 1e-6}]
            lappend points [fill leakage_held_point.sp [dict create INDEX $index STATE $when \
                FROM [join $previous &] ALTERS [alters $levels] POWER $power \
                HOLD [format %.6g $hold] STEP [format %.6g [expr {$hold / 100.0}]] \
                FROM_TIME [format %.6g [expr {$hold / 2.0}]]]]
        } else {
            lappend points [fill leakage_point.sp [dict create INDEX $index STATE $when \
                ALTERS [alters $levels] POWER $power]]
        }
        dict set expected $index leakage
        lappend states $when
    }
    set steps [expr {$held ? 100 * $count : $count}]
    return [dict create points $points expected $expected states $states steps $steps held $held]
}

# Leakage points of a latch in every state of its inputs and stored output
#
# Each state is written by transient: the latch starts open with its data
# input at the stored level, then closes, and then the data input takes its
# own level. An open latch stores its data input, so it has two states and a
# closed one four.
proc ::fd::deck::latch_leakage_points {cells cell header first hold_us power} {
    variable start_ns
    set data [dict get $cells $cell latch data_in]
    set enable [dict get $cells $cell latch enable]
    set inputs [::fd::cells::inputs $cells $cell]
    if {[lsort $inputs] ne [lsort [list $data $enable]]} {
        ::fd::fail "$cell: a latch's leakage deck needs exactly its data and enable inputs, not [join $inputs {, }]"
    }
    set output [output_pin $cells $cell]
    set data_voltage [pin_voltage $cells $cell $data $header]
    set enable_voltage [pin_voltage $cells $cell $enable $header]
    set close [expr {$start_ns + 0.01}]
    set change [expr {$close + 2.0}]
    set hold [expr {$hold_us * 1e-6}]
    set points {}
    set expected {}
    set states {}
    set index $first
    foreach data_level {0 1} {
        foreach enable_level {0 1} {
            foreach stored {0 1} {
                if {$enable_level && $stored != $data_level} {
                    continue
                }
                set enable_wave [list 0 [format %.6g $enable_voltage] ${start_ns}n [format %.6g $enable_voltage] \
                    ${close}n [format %.6g [expr {$enable_level * $enable_voltage}]]]
                set data_wave [list 0 [format %.6g [expr {$stored * $data_voltage}]] \
                    ${change}n [format %.6g [expr {$stored * $data_voltage}]] \
                    [format %.6gn [expr {$change + 0.01}]] [format %.6g [expr {$data_level * $data_voltage}]]]
                set levels [dict create $data $data_wave $enable $enable_wave]
                set state {}
                foreach pin $inputs {
                    set level [expr {$pin eq $data ? $data_level : $enable_level}]
                    lappend state [expr {$level ? $pin : "!$pin"}]
                }
                lappend state [expr {$stored ? $output : "!$output"}]
                set when [join $state &]
                lappend points [fill leakage_held_point.sp [dict create INDEX $index STATE $when \
                    FROM "an open latch with $data [expr {$stored ? "high" : "low"}]" ALTERS [alters $levels] POWER $power \
                    HOLD [format %.6g $hold] STEP [format %.6g [expr {$hold / 100.0}]] \
                    FROM_TIME [format %.6g [expr {$hold / 2.0}]]]]
                dict set expected $index leakage
                lappend states $when
                incr index
            }
        }
    }
    return [dict create points $points expected $expected states $states steps [expr {100 * [llength $states]}] held 1]
}

# Deck of the leakage power in every input state
proc ::fd::deck::leakage {cells cell corner header netlist args} {
    set part [leakage_points $cells $cell $header 0 $args]
    set what [expr {[dict get $part held] ? "leakage, each state held by transient" : "leakage"}]
    set text [frame leakage $what $cells $cell $corner $header $netlist [output_pin $cells $cell] \
        [join [dict get $part points] \n] [dict size [dict get $part expected]]]
    return [dict create name "$cell.leakage" text $text expected [dict get $part expected] \
        states [dict get $part states] leakage_first 0 steps [dict get $part steps]]
}

# Deck of a cell's pin capacitance and then its leakage, so that the models load once for both
#
# The capacitance points run first, because a held leakage point switches the
# integration method to gear for the rest of the deck. Any failure fails the
# whole deck: ngspice writes its errors at once and buffers the results around
# them, so a failure cannot be traced to one point by its place in the log.
proc ::fd::deck::capacitance_leakage {cells cell corner header netlist slew load args} {
    set capacitance [capacitance_points $cells $cell $header $slew $load 0]
    set first [dict size [dict get $capacitance expected]]
    set leakage [leakage_points $cells $cell $header $first $args]
    set what [expr {[dict get $leakage held] ? "input capacitance, then leakage with each state held by transient" \
        : "input capacitance, then leakage"}]
    set points [concat [dict get $capacitance points] [dict get $leakage points]]
    set expected [dict merge [dict get $capacitance expected] [dict get $leakage expected]]
    set text [frame capacitance_leakage $what $cells $cell $corner $header $netlist [output_pin $cells $cell] \
        [join $points \n] [dict size $expected]]
    return [dict create name "$cell.capacitance_leakage" text $text expected $expected \
        pins [dict get $capacitance pins] rails [dict get $capacitance rails] slew $slew load $load \
        states [dict get $leakage states] leakage_first $first \
        steps [expr {[dict get $capacitance steps] + [dict get $leakage steps]}]]
}
