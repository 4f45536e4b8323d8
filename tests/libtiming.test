# Liberty timing reader tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::libtiming

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set committed [file join [file dirname $here] liberty tt_025C_1v80 forgedelay_tt_025C_1v80.lib]
set small [file join $cases libtiming_small.lib]
set ::fd::quiet 1

proc failure_message {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error, returned: $message"
    }
    return $message
}

# Write the small case with some text replaced, under a name of its own
proc variant {name replacements} {
    global small
    set text [::fd::slurp $small]
    set changed [string map $replacements $text]
    if {$changed eq $text} {
        error "variant $name changes nothing"
    }
    return [makeFile $changed libtiming_$name.lib]
}

# Arc of a cell by pin, related pin and timing type
proc arc {library cell pin related type} {
    foreach arc [dict get $library cells $cell arcs] {
        if {[dict get $arc pin] eq $pin && [dict get $arc related] eq $related && [dict get $arc type] eq $type} {
            return $arc
        }
    }
    error "no arc $pin $related $type in $cell"
}

proc rounded {value} {
    return [format %.9f $value]
}

# Committed library
puts "reading the committed tt_025C_1v80 library"
set tt [fd::libtiming::read $committed]
set latch sky130_fd_sc_hd__lpflow_inputisolatch_1

test libtiming-1 "the committed library gives its header and every cell" -body {
    list [dict get $tt corner] [dict get $tt time_unit] [dict get $tt capacitive_load_unit] \
        [dict get $tt nom_voltage] [dict get $tt nom_temperature] [dict get $tt nom_process] \
        [dict get $tt default_max_transition] [dict keys [dict get $tt cells]]
} -result {tt_025C_1v80 1ns {1 pF} 1.8 25 1 1.5 {sky130_fd_sc_hd__lpflow_inputiso0p_1 sky130_fd_sc_hd__lpflow_inputiso1n_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkbufkapwr_2 sky130_fd_sc_hd__lpflow_inputisolatch_1 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4}}

test libtiming-2 "the isobufsrc_8 clamp arc keeps its when and sdf_cond" -body {
    set arc [arc $tt sky130_fd_sc_hd__lpflow_isobufsrc_8 X SLEEP combinational]
    list [dict get $arc when] [dict get $arc sdf_cond] [dict get $arc sense] [dict keys [dict get $arc tables]] \
        [dict get [arc $tt sky130_fd_sc_hd__lpflow_isobufsrc_8 X A combinational] when]
} -result {A A negative_unate {cell_rise rise_transition cell_fall fall_transition} {}}

test libtiming-3 "the latch gives four constraint tables on D and a one-axis pulse width" -body {
    set found {}
    foreach arc [dict get $tt cells $latch arcs] {
        dict for {name table} [dict get $arc tables] {
            if {[string match *_constraint $name]} {
                lappend found [list [dict get $arc pin] [dict get $arc type] $name \
                    [dict get $table variable_1] [dict exists $table variable_2] [llength [dict get $table index_1]]]
            }
        }
    }
    set found
} -result {{D setup_falling rise_constraint related_pin_transition 1 5} {D setup_falling fall_constraint related_pin_transition 1 4} {D hold_falling rise_constraint related_pin_transition 1 5} {D hold_falling fall_constraint related_pin_transition 1 4} {SLEEP_B min_pulse_width rise_constraint related_pin_transition 0 5}}

test libtiming-4 "pins give their direction, capacitances, limit, function and clock flag" -body {
    set pins [dict get $tt cells $latch pins]
    list [dict get $pins Q max_capacitance] [dict get $pins Q function] [dict get $pins Q direction] \
        [dict get $pins SLEEP_B clock] [dict get $pins D clock] [dict get $pins D rise_capacitance] \
        [dict get $pins D fall_capacitance] [dict get $tt cells sky130_fd_sc_hd__lpflow_isobufsrc_8 pins X max_capacitance] \
        [dict get $tt cells $latch area]
} -result {0.162058 IQ output 1 0 0.001309494444 0.001284016667 0.420237 13.7632}

test libtiming-5 "a constraint table knows which axis is the related slew" -body {
    set table [dict get [arc $tt $latch D SLEEP_B hold_falling] tables fall_constraint]
    list [dict get $table variable_1] [dict get $table variable_2] [dict get $table index_2] [lindex [dict get $table values] 0 0]
} -result {related_pin_transition constrained_pin_transition {0.01 0.5 1 1.5} -0.152085}

# Refused libraries
test libtiming-6 "an output without max_capacitance fails" -body {
    failure_message {fd::libtiming::read [file join $cases libtiming_no_max_capacitance.lib]}
} -match glob -result {*libtiming_no_max_capacitance.lib: cell case_and2 pin X: output pin has no max_capacitance}

test libtiming-7 "a when without sdf_cond fails" -body {
    failure_message {fd::libtiming::read [file join $cases libtiming_when_only.lib]}
} -match glob -result {*libtiming_when_only.lib: cell case_and2 pin X related B combinational: when "A" has no sdf_cond}

test libtiming-8 "an sdf_cond without when fails" -body {
    failure_message {fd::libtiming::read [variant cond_only {{when : "A";} {}}]}
} -match glob -result {*: cell case_and2 pin X related B combinational: sdf_cond "A" has no when}

test libtiming-9 "a garbled number fails with its place in the table" -body {
    failure_message {fd::libtiming::read [file join $cases libtiming_garbled.lib]}
} -match glob -result {*libtiming_garbled.lib: cell case_and2 pin X related A combinational cell_rise: '0.2l' at slew 0.3, load 0.03 is not a number}

test libtiming-10 "a garbled index fails" -body {
    failure_message {fd::libtiming::read [variant garbled_index {{index_2 ("0.01, 0.03, 0.07");} {index_2 ("0.01, 0.03x, 0.07");}}]}
} -match glob -result {*cell case_and2 pin X related A combinational cell_rise loads: index value '0.03x' is not a number}

test libtiming-11 "a table on a template the header lacks fails" -body {
    failure_message {fd::libtiming::read [file join $cases libtiming_unknown_template.lib]}
} -match glob -result {*libtiming_unknown_template.lib: cell case_and2 pin X related A combinational cell_rise: template delay_4x4 is not defined in the library header}

test libtiming-12 "a garbled pin capacitance fails" -body {
    failure_message {fd::libtiming::read [variant garbled_capacitance {{rise_capacitance : 0.0016;} {rise_capacitance : 0.0016x;}}]}
} -match glob -result {*cell case_and2 pin A: rise_capacitance is not a number ('0.0016x')}

test libtiming-13 "a row one value short fails" -body {
    failure_message {fd::libtiming::read [variant short_row {{"0.16, 0.21, 0.31"} {"0.16, 0.21"}}]}
} -match glob -result {*cell_rise: the row at slew 0.3 holds 2 values for 3 loads}

test libtiming-14 "a pulse width table with a value short of its index fails" -body {
    failure_message {fd::libtiming::read [variant short_pulse {{values ("0.2, 0.25, 0.4");} {values ("0.2, 0.25");}}]}
} -match glob -result {*pin B related B min_pulse_width rise_constraint: 2 values for 3 related slews}

test libtiming-15 "an input without rise_capacitance fails" -body {
    failure_message {fd::libtiming::read [variant no_rise {{rise_capacitance : 0.0016;} {}}]}
} -match glob -result {*cell case_and2 pin A: input pin has no rise_capacitance}

test libtiming-16 "an input without fall_capacitance fails" -body {
    failure_message {fd::libtiming::read [variant no_fall {{fall_capacitance : 0.0020;} {}}]}
} -match glob -result {*cell case_and2 pin B: input pin has no fall_capacitance}

test libtiming-17 "a time unit other than 1ns fails" -body {
    failure_message {fd::libtiming::read [variant ps {{time_unit : "1ns";} {time_unit : "1ps";}}]}
} -match glob -result {*library header: time_unit is '1ps', but timing is read in 1ns}

test libtiming-18 "a load unit other than 1 pF fails" -body {
    failure_message {fd::libtiming::read [variant ff {{capacitive_load_unit (1, pf);} {capacitive_load_unit (1, ff);}}]}
} -match glob -result {*library header: capacitive_load_unit is '1, ff', but loads are read in 1 pF}

test libtiming-19 "a cell without pins fails" -body {
    set text [::fd::slurp $small]
    set start [string first {pin ("A")} $text]
    set path [makeFile "[string range $text 0 $start-1]\}\n\}\n" libtiming_no_pins.lib]
    failure_message {fd::libtiming::read $path}
} -match glob -result {*libtiming_no_pins.lib: cell case_and2 has no pins}

test libtiming-20 "a missing file fails with its name" -body {
    failure_message {fd::libtiming::read [file join $cases libtiming_absent.lib]}
} -match glob -result {Liberty file *libtiming_absent.lib not found}

# Timing groups of two libraries
proc without_table {library cell pin related type table corner} {
    set arcs {}
    foreach arc [dict get $library cells $cell arcs] {
        if {[dict get $arc pin] eq $pin && [dict get $arc related] eq $related && [dict get $arc type] eq $type} {
            dict unset arc tables $table
        }
        lappend arcs $arc
    }
    dict set library cells $cell arcs $arcs
    dict set library corner $corner
    return $library
}

test libtiming-21 "equal libraries give no difference" -body {
    fd::libtiming::same_groups $tt [fd::libtiming::read $committed]
} -result {}

test libtiming-22 "a copy lacking one constraint table is named, given first or second" -body {
    set copy [without_table $tt $latch D SLEEP_B hold_falling fall_constraint ss_100C_1v60]
    list [fd::libtiming::same_groups $tt $copy] [fd::libtiming::same_groups $copy $tt]
} -result {{{ss_100C_1v60 lacks sky130_fd_sc_hd__lpflow_inputisolatch_1 D hold_falling SLEEP_B fall_constraint}} {{ss_100C_1v60 lacks sky130_fd_sc_hd__lpflow_inputisolatch_1 D hold_falling SLEEP_B fall_constraint}}}

test libtiming-23 "a lacking arc and a lacking cell are named, given first or second" -body {
    set copy $tt
    set arcs [lmap arc [dict get $tt cells sky130_fd_sc_hd__lpflow_isobufsrc_8 arcs] {
        if {[dict get $arc related] eq "SLEEP"} continue
        set arc
    }]
    dict set copy cells sky130_fd_sc_hd__lpflow_isobufsrc_8 arcs $arcs
    dict unset copy cells sky130_fd_sc_hd__lpflow_clkbufkapwr_2
    dict set copy corner ff_100C_1v95
    list [fd::libtiming::same_groups $tt $copy] [fd::libtiming::same_groups $copy $tt]
} -result {{{ff_100C_1v95 lacks sky130_fd_sc_hd__lpflow_isobufsrc_8 X combinational SLEEP when A} {ff_100C_1v95 lacks sky130_fd_sc_hd__lpflow_clkbufkapwr_2}} {{ff_100C_1v95 lacks sky130_fd_sc_hd__lpflow_isobufsrc_8 X combinational SLEEP when A} {ff_100C_1v95 lacks sky130_fd_sc_hd__lpflow_clkbufkapwr_2}}}

test libtiming-24 "the committed library is named when it is the one that lacks a table" -body {
    set reduced [without_table $tt $latch D SLEEP_B setup_falling rise_constraint tt_025C_1v80]
    set full $tt
    dict set full corner ss_n40C_1v60
    list [fd::libtiming::same_groups $full $reduced] [fd::libtiming::same_groups $reduced $full]
} -result {{{tt_025C_1v80 lacks sky130_fd_sc_hd__lpflow_inputisolatch_1 D setup_falling SLEEP_B rise_constraint}} {{tt_025C_1v80 lacks sky130_fd_sc_hd__lpflow_inputisolatch_1 D setup_falling SLEEP_B rise_constraint}}}

# Lookup
#
# The A to X cell_rise of the small case, slews 0.1, 0.3 and 0.7 ns down
# and loads 0.01, 0.03 and 0.07 pF across:
#
#   0.10  0.14  0.22
#   0.16  0.21  0.31
#   0.25  0.32  0.47
#
# No two values are equal, and 0.10 + 0.21 differs from 0.14 + 0.16, so
# the surface is not a plane. cell_fall holds the same numbers with the
# loads down and the slews across.
set small_library [fd::libtiming::read $small]
set rise [dict get [arc $small_library case_and2 X A combinational] tables cell_rise]
set fall [dict get [arc $small_library case_and2 X A combinational] tables cell_fall]

# Slew 0.4 is 0.25 of the way from 0.3 to 0.7 and load 0.04 is 0.25 of the
# way from 0.03 to 0.07. At slew 0.3: 0.21 + 0.25 * 0.10 = 0.235. At slew
# 0.7: 0.32 + 0.25 * 0.15 = 0.3575. Between them: 0.235 + 0.25 * 0.1225 =
# 0.265625.
test libtiming-25 "lookup inside the grid, off it in both axes" -body {
    rounded [fd::libtiming::lookup $rise 0.4 0.04]
} -result 0.265625000

# Slew 0.9 is 1.5 intervals from 0.3 in the last one, and load 0.02 halfway
# along the first. At slew 0.3: 0.185. At slew 0.7: 0.285. So
# 0.185 + 1.5 * 0.1 = 0.335.
test libtiming-26 "lookup past the last slew extends the last interval" -body {
    rounded [fd::libtiming::lookup $rise 0.9 0.02]
} -result 0.335000000

# Load 0.09 is 1.5 intervals from 0.03 in the last one, and slew 0.2
# halfway along the first. At slew 0.1: 0.14 + 1.5 * 0.08 = 0.26. At slew
# 0.3: 0.21 + 1.5 * 0.10 = 0.36. Halfway: 0.31.
test libtiming-27 "lookup past the last load extends the last interval" -body {
    rounded [fd::libtiming::lookup $rise 0.2 0.09]
} -result 0.310000000

# Both past the end: at slew 0.3, 0.36. At slew 0.7: 0.32 + 1.5 * 0.15 =
# 0.545. Then 0.36 + 1.5 * 0.185 = 0.6375.
test libtiming-28 "lookup past the grid on both axes" -body {
    rounded [fd::libtiming::lookup $rise 0.9 0.09]
} -result 0.637500000

# Below the grid, slew 0 and load 0 are half an interval before the first
# points. At slew 0.1: 0.10 - 0.5 * 0.04 = 0.08. At slew 0.3: 0.16 - 0.5 *
# 0.05 = 0.135. Then 0.08 - 0.5 * 0.055 = 0.0525.
test libtiming-29 "lookup below the grid extends the first interval" -body {
    rounded [fd::libtiming::lookup $rise 0 0]
} -result 0.052500000

test libtiming-30 "lookup_by gives the same answers whichever axis the template puts first" -body {
    set results {}
    foreach {slew load} {0.4 0.04 0.9 0.02 0.2 0.09 0.9 0.09 0 0} {
        set point [list total_output_net_capacitance $load input_net_transition $slew]
        lappend results [rounded [fd::libtiming::lookup_by $rise $point]] [rounded [fd::libtiming::lookup_by $fall $point]]
    }
    set results
} -result {0.265625000 0.265625000 0.335000000 0.335000000 0.310000000 0.310000000 0.637500000 0.637500000 0.052500000 0.052500000}

# Pulse width 0.2, 0.25, 0.4 at slews 0.1, 0.3, 0.7: slew 0.5 gives
# 0.25 + 0.5 * 0.15 = 0.325, and slew 0.9 gives 0.25 + 1.5 * 0.15 = 0.475.
test libtiming-31 "a one-axis table is looked up along its one variable" -body {
    set pulse [dict get [arc $small_library case_and2 B B min_pulse_width] tables rise_constraint]
    list [rounded [fd::libtiming::lookup $pulse 0.5]] [rounded [fd::libtiming::lookup_by $pulse {related_pin_transition 0.9}]]
} -result {0.325000000 0.475000000}

test libtiming-32 "lookup_by fails on a variable the table lacks, and on one left out" -body {
    list [failure_message {fd::libtiming::lookup_by $rise {related_pin_transition 0.1 total_output_net_capacitance 0.01}}] \
        [failure_message {fd::libtiming::lookup_by $rise {input_net_transition 0.1}}]
} -result {{lookup_by: the table has no variable related_pin_transition, only input_net_transition, total_output_net_capacitance} {lookup_by: no value given for the table's variable total_output_net_capacitance}}

test libtiming-33 "lookup fails when the count of values does not fit the table" -body {
    set pulse [dict get [arc $small_library case_and2 B B min_pulse_width] tables rise_constraint]
    list [failure_message {fd::libtiming::lookup $rise 0.1}] [failure_message {fd::libtiming::lookup $pulse 0.1 0.01}]
} -result {{lookup: the table has two variables (input_net_transition, total_output_net_capacitance), but one value was given} {lookup: the table has one variable (related_pin_transition), but two values were given}}

cleanupTests
