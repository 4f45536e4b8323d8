# Transistor-level runs of the test design

package require forgedelay::util
package require forgedelay::kit
package require forgedelay::deck
package require forgedelay::design
package require forgedelay::stimulus
package require forgedelay::runner
package require forgedelay::measure
package provide forgedelay::design_spice 1.0

namespace eval ::fd::design_spice {
    variable default_corners {ss_n40C_1v60 ff_n40C_1v95 ss_100C_1v60 ff_100C_1v95}

    # Supplies that take another supply's voltage, as signoff biases them
    variable bias {KAPWR VPWR LOWLVPWR VPWR}

    # Share of the supply within which each output must sit at the end of every window
    variable rail_share 0.1
}

# Read the mapped netlist, its SPEF, the wires file and the stimulus
proc ::fd::design_spice::inputs {mapped spef wires_path stimulus_path} {
    set netlist [::fd::design::read_netlist $mapped]
    set wires [::fd::design::read_wires $wires_path]
    set nets [::fd::design::read_spef $spef]
    set stimulus [::fd::stimulus::read $stimulus_path [::fd::design::ports $netlist input]]
    return [dict create netlist $netlist nets $nets wires $wires stimulus $stimulus \
        paths [dict create mapped $mapped spef $spef wires $wires_path stimulus $stimulus_path]]
}

# Net of every port and instance pin in the SPEF, checked against the netlist
proc ::fd::design_spice::places {netlist nets} {
    set places {}
    dict for {net data} $nets {
        foreach pin [linsert [dict get $data loads] 0 [dict get $data driver]] {
            if {[dict exists $places $pin]} {
                ::fd::fail "the SPEF puts $pin on both [dict get $places $pin] and $net"
            }
            dict set places $pin $net
        }
    }

    # Check each port and pin of the netlist
    set ports [dict get $netlist ports]
    set instances [dict get $netlist instances]
    foreach port [dict keys $ports] {
        if {![dict exists $places $port]} {
            ::fd::fail "port $port is on no net of the SPEF"
        }
        if {[dict get $places $port] ne $port} {
            ::fd::fail "port $port is on the SPEF net [dict get $places $port], not on its own"
        }
    }
    dict for {instance data} $instances {
        dict for {pin net} [dict get $data pins] {
            if {![dict exists $places $instance/$pin]} {
                ::fd::fail "instance $instance pin $pin is on no net of the SPEF"
            }
            if {[dict get $places $instance/$pin] ne $net} {
                ::fd::fail "instance $instance pin $pin is on $net in the netlist but on [dict get $places $instance/$pin] in the SPEF"
            }
        }
    }

    # Check that the SPEF names nothing else
    dict for {pin net} $places {
        set parts [split $pin /]
        if {[llength $parts] == 1} {
            if {![dict exists $ports $pin]} {
                ::fd::fail "the SPEF net $net names $pin, which is not a port of the netlist"
            }
        } elseif {[llength $parts] != 2 || ![dict exists $instances [lindex $parts 0] pins [lindex $parts 1]]} {
            ::fd::fail "the SPEF net $net names $pin, which is not a pin of the netlist"
        }
    }
    return $places
}

# Voltage of every power and bias pin of the cells used
proc ::fd::design_spice::rails {cells used header} {
    variable bias
    set rails {}
    foreach cell $used {
        if {![dict exists $cells $cell]} {
            ::fd::fail "$cell is not in the cell list"
        }
        dict for {pin info} [dict get $cells $cell pg_pins] {
            set name [dict get $info voltage_name]
            if {[dict exists $bias $pin]} {
                set name [dict get $bias $pin]
            }
            set voltage [::fd::deck::supply_voltage $name $header]
            if {[dict exists $rails $pin] && [dict get $rails $pin] != $voltage} {
                ::fd::fail "$cell: pg_pin $pin takes $voltage V, another cell's $pin [dict get $rails $pin] V"
            }
            dict set rails $pin $voltage
        }
    }
    return $rails
}

# Voltage of a signal pin's own supply
proc ::fd::design_spice::pin_rail {cells cell pin rails} {
    if {![dict exists $cells $cell pins $pin]} {
        ::fd::fail "$cell has no pin $pin in the cell list"
    }
    set supply VPWR
    if {[dict exists $cells $cell pins $pin related_power_pin]} {
        set supply [dict get $cells $cell pins $pin related_power_pin]
    }
    if {![dict exists $rails $supply]} {
        ::fd::fail "$cell: pin $pin is related to $supply, which is not a pg_pin of the cell"
    }
    return [dict get $rails $supply]
}

# Time at which the driver waveform crosses a share of its swing
proc ::fd::design_spice::crossing {waveform share} {
    if {[lindex $waveform 1] != 0 || [lindex $waveform end] != 1} {
        ::fd::fail "the driver waveform runs from [lindex $waveform 1] to [lindex $waveform end], not from 0 to 1"
    }
    foreach {time level} [lrange $waveform 0 end-2] {next_time next_level} [lrange $waveform 2 end] {
        if {$next_level > $level && $share >= $level && $share <= $next_level} {
            return [expr {$time + ($share - $level) / ($next_level - $level) * ($next_time - $time)}]
        }
    }
    ::fd::fail "the driver waveform never crosses $share of its swing"
}

# Time from the start of each edge's waveform to its input threshold
proc ::fd::design_spice::leads {header waveform} {
    set rise [expr {[dict get $header input_threshold_pct_rise] / 100.0}]
    set fall [expr {1.0 - [dict get $header input_threshold_pct_fall] / 100.0}]
    return [dict create rise [crossing $waveform $rise] fall [crossing $waveform $fall]]
}

# PWL points of one input as {TIME_NS VOLTS}, each edge at its event's time
proc ::fd::design_spice::pwl {waveform leads voltage start events} {
    set points [list [list 0 [expr {$start * $voltage}]]]
    set last 0.0
    foreach event $events {
        set edge [dict get $event edge]
        set begin [expr {[dict get $event time] - [dict get $leads $edge]}]
        foreach {offset level} $waveform {
            set time [expr {double([format %.12g [expr {$begin + $offset}]])}]
            if {$time <= $last} {
                ::fd::fail "event [dict get $event index] ([dict get $event port] $edge) starts its waveform at $time ns, not after the input's last point at $last ns"
            }
            set value [expr {$edge eq "rise" ? $level : 1.0 - $level}]
            lappend points [list $time [expr {$value * $voltage}]]
            set last $time
        }
    }
    return $points
}

# Transient deck of the whole design at one corner
#
# Each window runs from one event to the next, and the last one to the end
# of the stimulus. Window 0 ends at the first event and only gives the
# levels that the run starts from.
proc ::fd::design_spice::deck {corner_name header design cells netlist_folder {preferred ""}} {
    set corner [::fd::deck::corner $corner_name $header]
    set netlist [dict get $design netlist]
    set nets [dict get $design nets]
    set wires [dict get $design wires]
    set stimulus [dict get $design stimulus]
    set module [dict get $netlist module]
    set instances [dict get $netlist instances]
    set used [lsort -unique [lmap instance [dict keys $instances] {dict get $instances $instance cell}]]
    set rails [rails $cells $used $header]

    # Check that the SPEF and the netlist connect the same pins
    places $netlist $nets

    # Read each cell's netlist and its port order
    set cell_texts {}
    set orders {}
    foreach cell $used {
        set text [string trim [::fd::slurp [file join $netlist_folder $cell.spice]]]
        if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
            ::fd::fail "netlist of $cell has no .subckt line for it"
        }
        dict set orders $cell [regexp -all -inline {\S+} $ports]
        lappend cell_texts $text
    }

    # Tie ground rails to node 0 and give every other rail its source
    set rail_nodes {}
    set supplies {}
    foreach pin [lsort [dict keys $rails]] {
        set voltage [dict get $rails $pin]
        if {$voltage == 0} {
            dict set rail_nodes $pin 0
            continue
        }
        set name [string tolower $pin]
        dict set rail_nodes $pin $name
        lappend supplies "v$name $name 0 [format %.10g $voltage]"
    }

    # Connect each instance's pins by name
    set instance_lines {}
    foreach instance [lsort [dict keys $instances]] {
        set cell [dict get $instances $instance cell]
        set pins [dict get $instances $instance pins]
        set order [dict get $orders $cell]
        foreach pin [dict keys $pins] {
            if {$pin ni $order} {
                ::fd::fail "instance $instance connects $pin, which the netlist of $cell does not have"
            }
        }
        set connected {}
        foreach port $order {
            if {[dict exists $pins $port]} {
                lappend connected [::fd::design::node $instance/$port]
            } elseif {[dict exists $rail_nodes $port]} {
                lappend connected [dict get $rail_nodes $port]
            } else {
                ::fd::fail "instance $instance leaves $port of $cell open"
            }
        }
        lappend instance_lines "x$instance [join $connected] $cell"
    }

    # Write each wire as the SPEF gives it
    set wire_lines {}
    foreach net [lsort [dict keys $nets]] {
        set data [dict get $nets $net]
        lappend wire_lines "* $net"
        set index 0
        dict for {spef_node value} [dict get $data caps] {
            lappend wire_lines "c_${net}_[incr index] [::fd::design::node $spef_node] 0 [format %.10g [expr {$value * 1e-12}]]"
        }
        set index 0
        foreach resistor [dict get $data resistors] {
            lassign $resistor first second value
            if {$value <= 0} {
                ::fd::fail "net $net: the resistor from $first to $second is $value kohm, which ngspice cannot take"
            }
            lappend wire_lines "r_${net}_[incr index] [::fd::design::node $first] [::fd::design::node $second] [format %.10g [expr {$value * 1e3}]]"
        }
    }

    # Load each output and set its thresholds
    set output_load [expr {[dict get $wires output_load] * 1e-12}]
    set loads {}
    set outputs {}
    foreach port [lsort [dict keys [dict get $netlist ports]]] {
        if {[dict get $netlist ports $port] ne "output"} {
            continue
        }
        if {![regexp {^[a-z_][a-z0-9_]*$} $port]} {
            ::fd::fail "output $port is not a lower-case name that ngspice keeps as a vector name"
        }
        set driver [dict get $nets $port driver]
        if {[llength [split $driver /]] != 2} {
            ::fd::fail "output $port is driven by $driver, not by an instance pin"
        }
        lassign [split $driver /] instance pin
        set voltage [pin_rail $cells [dict get $instances $instance cell] $pin $rails]
        dict set outputs $port [dict create voltage $voltage \
            rise [expr {[dict get $header output_threshold_pct_rise] / 100.0 * $voltage}] \
            fall [expr {[dict get $header output_threshold_pct_fall] / 100.0 * $voltage}]]
        lappend loads "cload_$port [::fd::design::node $port] 0 [format %.10g $output_load]"
    }
    if {[dict size $outputs] == 0} {
        ::fd::fail "the design has no output"
    }

    # Drive each input with the kit's waveform at the input slew
    set slew [dict get $wires input_slew]
    set waveform [::fd::deck::waveform $header $slew]
    set leads [leads $header $waveform]
    set events [dict get $stimulus events]
    set inputs {}
    set breakpoints {}
    foreach port [lsort [dict keys [dict get $netlist ports]]] {
        if {[dict get $netlist ports $port] ne "input"} {
            continue
        }
        set voltage ""
        foreach load [dict get $nets $port loads] {
            if {[llength [split $load /]] != 2} {
                ::fd::fail "input $port drives $load, not an instance pin"
            }
            lassign [split $load /] instance pin
            set own [pin_rail $cells [dict get $instances $instance cell] $pin $rails]
            if {$voltage ne "" && $own != $voltage} {
                ::fd::fail "input $port drives pins of $voltage V and $own V"
            }
            set voltage $own
        }
        set own_events [lmap event $events {expr {[dict get $event port] eq $port ? $event : [continue]}}]
        set points [pwl $waveform $leads $voltage [dict get $stimulus start $port] $own_events]
        set text "v_$port [::fd::design::node $port] 0 pwl(0 [format %.10g [lindex $points 0 1]]"
        set count 0
        foreach point [lrange $points 1 end] {
            lassign $point time value
            if {$count % ([llength $waveform] / 2) == 0} {
                append text "\n+"
            }
            append text " [format %.12g $time]n [format %.10g $value]"
            lappend breakpoints $time
            incr count
        }
        lappend inputs "$text)"
    }
    set breakpoints [lsort -real -unique [linsert $breakpoints 0 0.0]]

    # Choose a step that keeps clear of every breakpoint's half step
    if {$preferred eq ""} {
        set preferred [::fd::deck::step_ns $slew]
    }
    set end [dict get $stimulus end]
    set step [::fd::deck::safe_step $breakpoints $end $preferred]
    set stop [expr {ceil($end / $step - 1e-6) * $step}]

    # Measure every output's edges and end level in each window
    #
    # Each edge is timed from its window's start, because ngspice keeps
    # seven digits of a measure (0.1 ps at 100 ns) and echo prints six.
    set lead [expr {max([dict get $leads rise], [dict get $leads fall])}]
    set times [lmap event $events {dict get $event time}]
    set windows {}
    set expected {}
    set measure_lines {}
    for {set index 0} {$index <= [llength $events]} {incr index} {
        set start [expr {$index == 0 ? 0.0 : [lindex $times $index-1]}]
        set finish [expr {$index < [llength $events] ? [lindex $times $index] : $end}]
        set level_time [expr {$finish - $lead}]
        if {$level_time <= $start} {
            ::fd::fail "window $index from $start to $finish ns is shorter than the input waveform's lead of $lead ns"
        }
        lappend windows [dict create index $index start $start end $finish level_time $level_time]
        if {$index == 0} {
            lappend measure_lines "* window 0, before the first event"
        } else {
            set event [lindex $events $index-1]
            lappend measure_lines "* window $index, [dict get $event port] [dict get $event edge] at [::fd::num $start] ns"
        }
        set names {}
        set echoes {}
        dict for {port thresholds} $outputs {
            if {$index > 0} {
                foreach edge {rise fall} {
                    lappend measure_lines [format "meas tran %s_%s_%d trig at=%sn targ v(%s) val=%s %s=1 from=%sn to=%sn" \
                        $port $edge $index [::fd::num $start] [::fd::design::node $port] [format %.10g [dict get $thresholds $edge]] \
                        $edge [::fd::num $start] [::fd::num $finish]]
                    lappend names ${port}_$edge
                }
            }
            lappend measure_lines [format "meas tran %s_level_%d find v(%s) at=%sn" $port $index [::fd::design::node $port] [format %.12g $level_time]]
            lappend names ${port}_level
        }
        foreach name $names {
            lappend measure_lines "echo \"fd $index $name = \$&${name}_$index\""
        }
        dict set expected $index $names
    }

    set paths [dict get $design paths]
    set text [::fd::deck::fill design_tran.sp [dict create \
        DESIGN $module CORNER $corner_name NGSPICE [::fd::deck::simulator] \
        MODELS [dict get [::fd::kit::paths] models] PROCESS [dict get $corner process] \
        TEMPERATURE [dict get $corner temperature] \
        MAPPED [::fd::relative [dict get $paths mapped]] SPEF [::fd::relative [dict get $paths spef]] \
        STIMULUS [::fd::relative [dict get $paths stimulus]] \
        CELLS [join $cell_texts \n\n] SUPPLIES [join $supplies \n] INSTANCES [join $instance_lines \n] \
        WIRES [join $wire_lines \n] LOADS [join $loads \n] SLEW $slew INPUTS [join $inputs \n] \
        STEP [format %.6gn $step] STOP [format %.10gn $stop] MEASURES [join $measure_lines \n] \
        COUNT [dict size $expected]]]
    return [dict create name ${module}_$corner_name corner $corner_name text $text expected $expected \
        windows $windows outputs $outputs step $step stop $stop breakpoints $breakpoints leads $leads]
}

# Read the result lines of a run's log
#
# Every window prints "fd WINDOW NAME = VALUE" and the run ends with
# "fd end COUNT". A window without an output edge prints an empty value for
# it, and ngspice reports that measure as out of interval, which is read as
# no edge. Any other empty value, a value that is not a number, an unparsed
# result line or any other ngspice warning or error fails the run.
proc ::fd::design_spice::parse {text expected {source log}} {
    set edge_measures {}
    dict for {point names} $expected {
        foreach name $names {
            if {[regexp {_(rise|fall)$} $name]} {
                dict set edge_measures ${name}_$point [list $point $name]
            }
        }
    }

    # Read the result lines, a failed edge measure left empty
    lassign [::fd::measure::result_lines $text $source "in window" 1] results count

    # Accept a failed edge measure, then screen the line as any deck's
    set failed {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^Error: measure\s+(\S+)\s+trig\(TARG\) : out of interval$} $line -> measure]
                || [regexp {^Error: &(\S+): no such variable\.$} $line -> measure]} {
            if {![dict exists $edge_measures $measure]} {
                ::fd::fail "$source: ngspice reported '$line', which is not an edge measure of the deck"
            }
            if {[string match "Error: measure*" $line]} {
                dict set failed $measure 1
            }
            continue
        }
        ::fd::measure::screen $line $source
    }

    # Check that the run ended and gave every value
    if {$count eq ""} {
        ::fd::fail "$source: no 'fd end' line, so the run did not finish"
    }
    if {$count != [dict size $expected]} {
        ::fd::fail "$source: the run ended after $count windows, [dict size $expected] expected"
    }
    dict for {point names} $expected {
        foreach name $names {
            if {![dict exists $results $point $name]} {
                ::fd::fail "$source: $name in window $point printed no result line"
            }
            set value [dict get $results $point $name]
            set measure ${name}_$point
            if {$value ne ""} {
                if {[dict exists $failed $measure]} {
                    ::fd::fail "$source: ngspice reported $measure out of interval but printed $value for it"
                }
                continue
            }
            if {![dict exists $edge_measures $measure]} {
                ::fd::fail "$source: $name in window $point failed"
            }
            if {![dict exists $failed $measure]} {
                ::fd::fail "$source: $name in window $point is empty, but ngspice reported no failed measure for it"
            }
            dict set results $point $name none
        }
    }
    dict for {point values} $results {
        foreach name [dict keys $values] {
            if {![dict exists $expected $point] || $name ni [dict get $expected $point]} {
                ::fd::fail "$source: unexpected result $name in window $point"
            }
        }
    }
    return $results
}

# Output edges of a parsed run as {OUTPUT rise|fall TIME_NS}
#
# Each output must sit within the rail share of a rail at the end of every
# window, and its edges in a window must alternate from its level at the end
# of the window before to its level at the end of this one, so that an
# unfinished or missed edge fails instead of giving a wrong time.
proc ::fd::design_spice::edges {results windows outputs} {
    variable rail_share
    set edges {}
    dict for {port thresholds} $outputs {
        set voltage [dict get $thresholds voltage]
        set previous ""
        foreach window $windows {
            set index [dict get $window index]
            set level [dict get $results $index ${port}_level]
            if {abs($level) <= $rail_share * $voltage} {
                set high 0
            } elseif {abs($level - $voltage) <= $rail_share * $voltage} {
                set high 1
            } else {
                ::fd::fail [format "%s is at %.4g V at %.6g ns, the end of window %d, not within %g %% of a rail of %g V" \
                    $port $level [dict get $window level_time] $index [expr {$rail_share * 100}] $voltage]
            }
            if {$index == 0} {
                set previous $high
                continue
            }

            # Order the window's edges and follow them from the last level
            set found {}
            foreach edge {rise fall} {
                set value [dict get $results $index ${port}_$edge]
                if {$value eq "none"} {
                    continue
                }
                set length [expr {[dict get $window end] - [dict get $window start]}]
                set offset [expr {$value * 1e9}]
                if {$offset < 0 || $offset > $length} {
                    ::fd::fail "$port $edge in window $index lies $offset ns after its start, outside the window of $length ns"
                }
                lappend found [list $port $edge [expr {[dict get $window start] + $offset}]]
            }
            set state $previous
            foreach edge [lsort -real -index 2 $found] {
                set direction [lindex $edge 1]
                if {($direction eq "rise") == $state} {
                    ::fd::fail [format "%s %ss at %.6f ns in window %d while it is already %s" \
                        $port $direction [lindex $edge 2] $index [expr {$state ? "high" : "low"}]]
                }
                set state [expr {$direction eq "rise"}]
                lappend edges $edge
            }
            if {$state != $high} {
                ::fd::fail [format "%s ends window %d %s at %.4g V, but its edges there leave it %s" \
                    $port $index [expr {$high ? "high" : "low"}] $level [expr {$state ? "high" : "low"}]]
            }
            set previous $high
        }
    }
    return [lsort -real -index 2 $edges]
}

# Write, run and read the deck of each corner
#
# Returns a dict from corner to {status ok|failed message TEXT deck PATH
# log PATH edges COUNT path EDGES_PATH seconds N cpu N}. A corner that fails
# has its old edges file removed.
proc ::fd::design_spice::run {corners design cells netlist_folder folder {workers 0}} {
    set jobs {}
    set decks {}
    set results {}
    foreach corner $corners {
        set corner_folder [file join $folder $corner]
        file delete [file join $corner_folder edges.txt]
        try {
            set deck [deck $corner [::fd::kit::header $corner] $design $cells $netlist_folder]
        } trap {FORGEDELAY} {message} {
            dict set results $corner [dict create status failed message $message]
            continue
        }
        set path [::fd::write_file [file join $corner_folder [dict get $deck name].sp] [dict get $deck text]]
        ::fd::say [format "spice: %s: %s, step %.4g ps to %.6g ns, %d windows" $corner [::fd::relative $path] \
            [expr {[dict get $deck step] * 1000}] [dict get $deck stop] [dict size [dict get $deck expected]]]
        dict set decks $corner $deck
        lappend jobs [dict create name $corner deck $path log [file join $corner_folder [dict get $deck name].log]]
    }
    set runs [::fd::runner::run $jobs $workers [file join $folder runs]]

    # Read each run's edges
    foreach job $jobs {
        set corner [dict get $job name]
        set deck [dict get $decks $corner]
        set run [dict get $runs $corner]
        set row [dict create deck [dict get $job deck] log [dict get $job log] \
            seconds [dict get $run seconds] cpu [dict get $run cpu]]
        try {
            if {[dict get $run status] ne "ok"} {
                ::fd::fail [dict get $run message]
            }
            set log [dict get $job log]
            set parsed [parse [::fd::slurp $log] [dict get $deck expected] [::fd::relative $log]]
            set edges [edges $parsed [dict get $deck windows] [dict get $deck outputs]]
            set path [file join $folder $corner edges.txt]
            ::fd::stimulus::write_edges $path \
                "output edges of the transistor-level run at $corner, deck [::fd::relative [dict get $job deck]]" $edges
            set row [dict merge $row [dict create status ok edges [llength $edges] path $path]]
        } trap {FORGEDELAY} {message} {
            set row [dict merge $row [dict create status failed message $message]]
        }
        dict set results $corner $row
    }
    return $results
}
