# Characterisation tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::characterise

set corner_name tt_025C_1v80
set inputiso sky130_fd_sc_hd__lpflow_inputiso0p_1
set work [makeDirectory characterise]

# Return the error code and message of a failing script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned: $message"
    }
    return [list [dict get $options -errorcode] $message]
}

# Return only the message of a failing script
proc failure_message {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error, returned: $message"
    }
    return $message
}

# Round away the last bits of binary arithmetic
proc value {number} {
    return [format %.9g $number]
}

proc rows {table} {
    return [lmap row [dict get $table values] {lmap number $row {value $number}}]
}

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

# Output rails
#
# A rising first edge puts the rail at 0 V before and after the edges and at
# 1.8 V between them, and 10% of 1.8 V is 0.18 V.
set rising {name rails_case out_voltage 1.8 edges {rise fall}}
set falling {name rails_case out_voltage 1.8 edges {fall rise}}

proc levels {start middle end} {
    return [dict create 0 [dict create start_level $start middle_level $middle end_level $end]]
}

test characterise-1 "rails: levels just inside 10% of each rail pass" -body {
    fd::char::check_rails $rising [levels 0.179 1.621 0.179]
    fd::char::check_rails $rising [levels -0.179 1.979 -0.179]
    fd::char::check_rails $falling [levels 1.621 0.179 1.621]
} -result {}

test characterise-2 "rails: a start level just past 10% fails" -body {
    failure {fd::char::check_rails $rising [levels 0.181 1.8 0]}
} -result {FORGEDELAY {rails_case point 0: start_level is 0.181 V, not within 10% of 0.0 V}}

test characterise-3 "rails: a middle level just past 10% fails" -body {
    failure {fd::char::check_rails $rising [levels 0 1.619 0]}
} -result {FORGEDELAY {rails_case point 0: middle_level is 1.619 V, not within 10% of 1.8 V}}

test characterise-4 "rails: an end level just past 10% fails" -body {
    failure {fd::char::check_rails $rising [levels 0 1.8 0.181]}
} -result {FORGEDELAY {rails_case point 0: end_level is 0.181 V, not within 10% of 0.0 V}}

test characterise-5 "rails: a falling first edge needs a start at 1.8 V, so 0 V fails" -body {
    failure {fd::char::check_rails $falling [levels 0 0 1.8]}
} -result {FORGEDELAY {rails_case point 0: start_level is 0 V, not within 10% of 1.8 V}}

test characterise-6 "rails: a falling first edge with a middle level just past 10% fails" -body {
    failure {fd::char::check_rails $falling [levels 1.8 0.181 1.8]}
} -result {FORGEDELAY {rails_case point 0: middle_level is 0.181 V, not within 10% of 0.0 V}}

test characterise-7 "rails: a falling first edge with an end level just past 10% fails" -body {
    failure {fd::char::check_rails $falling [levels 1.8 0 1.619]}
} -result {FORGEDELAY {rails_case point 0: end_level is 1.619 V, not within 10% of 1.8 V}}

test characterise-8 "rails: a second point past its rail fails and is named" -body {
    set results [dict create 0 {start_level 0 middle_level 1.8 end_level 0} \
        1 {start_level 0 middle_level 0.9 end_level 0}]
    failure {fd::char::check_rails $rising $results}
} -result {FORGEDELAY {rails_case point 1: middle_level is 0.9 V, not within 10% of 1.8 V}}

test characterise-9 "rails: a missing level fails and names it" -body {
    failure_message {fd::char::check_rails $rising {0 {start_level 0 end_level 0}}}
} -match glob -result {*middle_level*}

test characterise-10 "rails: a garbled level fails and names it" -body {
    failure_message {fd::char::check_rails $rising [levels 0 1.8V 0]}
} -match glob -result {*middle_level*}

# Pin capacitance
#
# Pin A: the rising swing draws -2.7e-15 C from the source, so its rise
# capacitance is 2.7e-15 / 1.8 = 1.5e-15 F = 0.0015 pF, and its falling swing
# returns 1.8e-15 C, 0.001 pF. Pin SLEEP: 3.6e-15 C gives 0.002 pF and
# 4.5e-15 C gives 0.0025 pF.
set capacitance_deck {name capacitance_case pins {A 1.8 SLEEP 1.8}}

test characterise-11 "capacitances in pF from charge over swing, rise from the negative charge" -body {
    set result [fd::char::capacitances $capacitance_deck {
        0 {charge_rise -2.7e-15 charge_fall 1.8e-15}
        1 {charge_rise -3.6e-15 charge_fall 4.5e-15}
    }]
    dict map {pin pair} $result {dict map {edge number} $pair {value $number}}
} -result {A {rise 0.0015 fall 0.001} SLEEP {rise 0.002 fall 0.0025}}

test characterise-12 "capacitances: the smallest charge of the right sign passes" -body {
    set result [fd::char::capacitances {name capacitance_case pins {A 1.8}} {0 {charge_rise -1e-21 charge_fall 1e-21}}]
    list [value [dict get $result A rise]] [value [dict get $result A fall]]
} -result {5.55555556e-10 5.55555556e-10}

test characterise-13 "capacitances: a rising charge of the wrong sign fails" -body {
    failure {fd::char::capacitances {name capacitance_case pins {A 1.8}} {0 {charge_rise 1e-21 charge_fall 1.8e-15}}}
} -match glob -result {FORGEDELAY {capacitance_case: pin A draws charge of the wrong sign (rise -5.55*e-10 pF, fall 0.001* pF)}}

test characterise-14 "capacitances: a falling charge of the wrong sign fails" -body {
    failure {fd::char::capacitances {name capacitance_case pins {A 1.8}} {0 {charge_rise -1.8e-15 charge_fall -1e-21}}}
} -match glob -result {FORGEDELAY {capacitance_case: pin A draws charge of the wrong sign (rise 0.001* pF, fall -5.55*e-10 pF)}}

test characterise-15 "capacitances: a zero charge fails" -body {
    failure {fd::char::capacitances {name capacitance_case pins {A 1.8}} {0 {charge_rise -1.8e-15 charge_fall 0}}}
} -match glob -result {FORGEDELAY {capacitance_case: pin A draws charge of the wrong sign *}}

test characterise-16 "capacitances: a missing charge fails and names it" -body {
    failure_message {fd::char::capacitances {name capacitance_case pins {A 1.8}} {0 {charge_rise -1.8e-15}}}
} -match glob -result {*charge_fall*}

test characterise-17 "capacitances: a garbled charge fails and names it" -body {
    failure_message {fd::char::capacitances {name capacitance_case pins {A 1.8}} {0 {charge_rise -1.8fC charge_fall 1.8e-15}}}
} -match glob -result {*charge_rise*}

# Leakage
set leakage_deck {name leakage_case states {!A&!SLEEP !A&SLEEP A&!SLEEP A&SLEEP}}

test characterise-18 "leakages in nW from W, in state order" -body {
    set result [fd::char::leakages $leakage_deck {
        0 {leakage 1.5e-12} 1 {leakage 2.25e-11} 2 {leakage 3e-10} 3 {leakage 4.75e-12}
    }]
    dict map {when number} $result {value $number}
} -result {!A&!SLEEP 0.0015 !A&SLEEP 0.0225 A&!SLEEP 0.3 A&SLEEP 0.00475}

test characterise-19 "leakages: the smallest positive power passes" -body {
    value [lindex [fd::char::leakages {name leakage_case states A} {0 {leakage 1e-21}}] 1]
} -result 1e-12

test characterise-20 "leakages: zero power fails" -body {
    failure {fd::char::leakages $leakage_deck {0 {leakage 1e-12} 1 {leakage 0} 2 {leakage 1e-12} 3 {leakage 1e-12}}}
} -result {FORGEDELAY {leakage_case: leakage in state !A&SLEEP is 0.0 nW, not positive}}

test characterise-21 "leakages: negative power fails" -body {
    failure {fd::char::leakages $leakage_deck {0 {leakage 1e-12} 1 {leakage 1e-12} 2 {leakage 1e-12} 3 {leakage -1e-21}}}
} -result {FORGEDELAY {leakage_case: leakage in state A&SLEEP is -1e-12 nW, not positive}}

test characterise-22 "leakages: a missing state fails and names it" -body {
    failure_message {fd::char::leakages $leakage_deck {0 {leakage 1e-12} 1 {leakage 1e-12} 2 {leakage 1e-12}}}
} -match glob -result {*point 3: no leakage*}

test characterise-23 "leakages: a garbled power fails and names it" -body {
    failure_message {fd::char::leakages {name leakage_case states A} {0 {leakage 1.5pW}}}
} -match glob -result {*leakage*1.5pW*}

# Arc tables
#
# Two slews by three loads. Point k = 3 * row + column, and every table value
# differs, so a transposed or shifted table shows. cell_rise at point k is
# (10 + k) ps, cell_fall (20 + 2k) ps, rise_transition (30 + 3k) ps and
# fall_transition (50 + 5k) ps. With a derate of 0.5 the transitions double.
set table_deck {name table_case out_voltage 1.8 edges {rise fall} slews {0.1 0.5} loads {0.01 0.02 0.04}}
set table_results {}
for {set k 0} {$k < 6} {incr k} {
    dict set table_results $k [dict create start_level 0 middle_level 1.8 end_level 0 \
        cell_rise [expr {(10 + $k) * 1e-12}] cell_fall [expr {(20 + 2 * $k) * 1e-12}] \
        rise_transition [expr {(30 + 3 * $k) * 1e-12}] fall_transition [expr {(50 + 5 * $k) * 1e-12}]]
}

test characterise-24 "arc tables: rows along slew, columns along load, in ns" -body {
    set tables [fd::char::arc_tables $table_deck $table_results {slew_derate_from_library 0.5}]
    list [dict get $tables cell_rise index_1] [dict get $tables cell_rise index_2] \
        [rows [dict get $tables cell_rise]] [rows [dict get $tables cell_fall]]
} -result {{0.1 0.5} {0.01 0.02 0.04} {{0.01 0.011 0.012} {0.013 0.014 0.015}} {{0.02 0.022 0.024} {0.026 0.028 0.03}}}

test characterise-25 "arc tables: transitions divided by a derate of 0.5" -body {
    set tables [fd::char::arc_tables $table_deck $table_results {slew_derate_from_library 0.5}]
    list [rows [dict get $tables rise_transition]] [rows [dict get $tables fall_transition]]
} -result {{{0.06 0.066 0.072} {0.078 0.084 0.09}} {{0.1 0.11 0.12} {0.13 0.14 0.15}}}

test characterise-26 "arc tables: a derate of 1 leaves transitions as measured" -body {
    set tables [fd::char::arc_tables $table_deck $table_results {slew_derate_from_library 1.0}]
    rows [dict get $tables rise_transition]
} -result {{0.03 0.033 0.036} {0.039 0.042 0.045}}

test characterise-27 "arc tables: a point off its rail fails" -body {
    set results $table_results
    dict set results 4 end_level 0.2
    failure {fd::char::arc_tables $table_deck $results {slew_derate_from_library 0.5}}
} -result {FORGEDELAY {table_case point 4: end_level is 0.2 V, not within 10% of 0.0 V}}

test characterise-28 "arc tables: a missing point fails and names the measure" -body {
    set results $table_results
    dict unset results 5 fall_transition
    failure_message {fd::char::arc_tables $table_deck $results {slew_derate_from_library 0.5}}
} -match glob -result {*fall_transition*}

test characterise-29 "arc tables: a garbled value fails and names the measure" -body {
    set results $table_results
    dict set results 2 cell_fall 24ps
    failure_message {fd::char::arc_tables $table_deck $results {slew_derate_from_library 0.5}}
} -match glob -result {*cell_fall*}

# Least max_capacitance over arcs
#
# Loads {0.01 0.05 0.2} pF. The A arc's worst transition, on its rising edge,
# is {0.6 1.0 2.0} ns and crosses 1.5 ns at 0.05 + 0.15 * 0.5 / 1.0 =
# 0.125 pF. The SLEEP arc's worst, on its falling edge, is {0.5 0.9 1.8} ns and
# crosses at 0.05 + 0.15 * 0.6 / 0.9 = 0.15 pF. The pin keeps 0.125 pF.
proc transition_deck {name related rise fall} {
    set deck [dict create name $name kind grid out_voltage 1.8 edges {rise fall} \
        slews {0.1 0.5} loads {0.01 0.05 0.2} refinement {rounds 1 worst_share 0.1} \
        arc [dict create related $related pin X sense positive_unate type combinational class combinational side {}]]
    set results {}
    set k 0
    foreach rise_row $rise fall_row $fall {
        foreach rise_value $rise_row fall_value $fall_row {
            dict set results $k [dict create start_level 0 middle_level 1.8 end_level 0 \
                cell_rise 1e-11 cell_fall 1e-11 \
                rise_transition [expr {$rise_value * 1e-9}] fall_transition [expr {$fall_value * 1e-9}]]
            incr k
        }
    }
    return [list $deck $results]
}
lassign [transition_deck A_case A {{0.4 0.8 1.6} {0.6 1.0 2.0}} {{0.3 0.5 0.9} {0.35 0.55 1.0}}] a_deck a_results
lassign [transition_deck SLEEP_case SLEEP {{0.2 0.4 0.8} {0.25 0.45 0.85}} {{0.45 0.85 1.7} {0.5 0.9 1.8}}] sleep_deck sleep_results
set limit_header {slew_derate_from_library 1.0 default_max_transition 1.5}

# Turn a grid deck into a finished arc as refinement hands it to assemble
proc finished_arc {deck results} {
    return [dict create cell case arc [dict get $deck arc] loads [dict get $deck loads] \
        refinement [dict get $deck refinement] \
        tables [fd::char::arc_tables $deck $results {slew_derate_from_library 1.0}]]
}
set a_arc [finished_arc $a_deck $a_results]
set sleep_arc [finished_arc $sleep_deck $sleep_results]

test characterise-30 "assemble keeps the least max_capacitance, lower arc first" -body {
    set data [fd::char::assemble [fd::cells::load] $inputiso {} {} $limit_header [list $a_arc $sleep_arc]]
    value [dict get $data max_capacitance X]
} -result 0.125

test characterise-31 "assemble keeps the least max_capacitance, lower arc last" -body {
    set data [fd::char::assemble [fd::cells::load] $inputiso {} {} $limit_header [list $sleep_arc $a_arc]]
    value [dict get $data max_capacitance X]
} -result 0.125

# max_capacitance from the worse output edge
#
# One arc at a time. The worse edge's transitions {0.6 1.0 2.0} ns cross
# 1.5 ns at 0.125 pF, and the better edge's {0.35 0.55 1.0} ns never cross, so
# a pin that reads one edge alone gets 0.2 pF when the other edge is worse.
set worse {{0.4 0.8 1.6} {0.6 1.0 2.0}}
set better {{0.3 0.5 0.9} {0.35 0.55 1.0}}

test characterise-41 "max_capacitance comes from the rising edge when it is the worse one" -body {
    set arc [finished_arc {*}[transition_deck rise_case A $worse $better]]
    set data [fd::char::assemble [fd::cells::load] $inputiso {} {} $limit_header [list $arc]]
    value [dict get $data max_capacitance X]
} -result 0.125

test characterise-42 "max_capacitance comes from the falling edge when it is the worse one" -body {
    set arc [finished_arc {*}[transition_deck fall_case A $better $worse]]
    set data [fd::char::assemble [fd::cells::load] $inputiso {} {} $limit_header [list $arc]]
    value [dict get $data max_capacitance X]
} -result 0.125

test characterise-43 "assemble refuses a table with its rows along the load axis" -body {
    set arc [finished_arc {*}[transition_deck rise_case A $worse $better]]
    set values [dict get $arc tables fall_transition values]
    dict set arc tables fall_transition values [list \
        [lmap row $values {lindex $row 0}] [lmap row $values {lindex $row 1}] [lmap row $values {lindex $row 2}]]
    failure {fd::char::assemble [fd::cells::load] $inputiso {} {} $limit_header [list $arc]}
} -result {FORGEDELAY {case A to X fall_transition: 3 rows for 2 slews, row 3 has no slew}}

# Failed measurements
#
# The copy of the netlist drives node Xcut from the output stage, so the port
# X only carries the load and never switches.
test characterise-32 "a cell whose output never switches is left out with the failing measure" -setup {
    set plain [fd::slurp [file join [fd::root] netlists plain $inputiso.spice]]
    set cuts [regsub -all -line {^(X\S+) X } $plain {\1 Xcut } cut]
    set cut_path [file join $work $inputiso.cut.spice]
    fd::write_file $cut_path $cut
    rename ::fd::char::netlist_path ::fd::char::netlist_path_kept
    proc ::fd::char::netlist_path {cell} [list return $cut_path]
    set kept_folder $::fd::cache::folder
    set ::fd::cache::folder [file join $work cache]
    set kept_work $::fd::char::work
    set ::fd::char::work [file join $work build]
} -body {
    set result [fd::char::corner $corner_name [list $inputiso]]
    set message [dict get $result left_out $inputiso]
    puts "  $cuts output devices cut, left out: $message"
    list $cuts [dict keys [dict get $result left_out]] [dict size [dict get $result cells]] \
        [regexp {\.measure [a-z_]+ failed|[a-z]+_level is} $message]
} -cleanup {
    rename ::fd::char::netlist_path {}
    rename ::fd::char::netlist_path_kept ::fd::char::netlist_path
    set ::fd::cache::folder $kept_folder
    set ::fd::char::work $kept_work
} -result [list 2 [list $inputiso] 0 1]

# Second simulation of max_capacitance
#
# The deck drives two copies of inputiso0p_1, one through A with SLEEP low and
# one through SLEEP with A high, each loaded with the characterised
# max_capacitance of X and driven by a 0 to 100% ramp of the grid's largest
# slew over 0.6. The worst 20 to 80% output transition must lie within 3% of
# the library's default_max_transition, on the same output edge as the
# tables' worst. The two rising edges lie within 1 ps of each other there, so
# only the edge is compared.
test characterise-33 "max_capacitance of inputiso0p_1 X against a second simulation" -body {
    set data [characterised $inputiso]
    set header [dict get [characterisation] header]
    set load [dict get $data max_capacitance X]
    set limit [dict get $header default_max_transition]

    # Find the worst table transition at that load and the largest slew
    set table_worst 0.0
    set table_name ""
    foreach arc [dict get $data arcs] {
        foreach table {rise_transition fall_transition} {
            set grid [dict get $arc tables $table]
            set slew [lindex [dict get $grid index_1] end]
            set transition [fd::table::interpolate_1d [dict get $grid index_2] [lindex [dict get $grid values] end] $load]
            if {$transition > $table_worst} {
                set table_worst $transition
                set table_name "[dict get $arc related] $table"
            }
        }
    }
    set ramp [expr {$slew / 0.6}]

    # Write and run the deck
    set models [dict get [fd::kit::paths] models]
    set netlist [file join [fd::root] netlists plain $inputiso.spice]
    set deck [subst -nocommands {hand check of inputiso0p_1 max_capacitance
.lib "$models" tt
.temp 25
.option gmin=1e-15
.include "$netlist"
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
va a 0 pulse(0 1.8 0.2n ${ramp}n ${ramp}n 15n 100n)
vsleep_low sleep_low 0 0
xa a sleep_low vgnd vnb vpb vpwr xa $inputiso
ca xa 0 ${load}p
va_high a_high 0 1.8
vsleep sleep 0 pulse(0 1.8 0.2n ${ramp}n ${ramp}n 15n 100n)
xs a_high sleep vgnd vnb vpb vpwr xs $inputiso
cs xs 0 ${load}p
.tran 2.5p 30n 0 2.5p
.meas tran a_rise_transition trig v(xa) val=0.36 rise=1 targ v(xa) val=1.44 rise=1
.meas tran a_fall_transition trig v(xa) val=1.44 fall=1 targ v(xa) val=0.36 fall=1
.meas tran sleep_fall_transition trig v(xs) val=1.44 fall=1 targ v(xs) val=0.36 fall=1
.meas tran sleep_rise_transition trig v(xs) val=0.36 rise=1 targ v(xs) val=1.44 rise=1
.end
}]
    set path [file join $work max_capacitance.sp]
    fd::write_file $path $deck
    puts "  running ngspice on $path"
    catch {exec ngspice -b $path 2>@1} log

    # Take the worst measured transition
    set worst 0.0
    set worst_name ""
    foreach name {a_rise_transition a_fall_transition sleep_fall_transition sleep_rise_transition} {
        if {![regexp "\\m$name\\s*=\\s*(\\S+)" $log -> measured] || ![fd::is_number $measured]} {
            error "the hand deck printed no $name:\n$log"
        }
        set measured [expr {$measured * 1e9 / [dict get $header slew_derate_from_library]}]
        puts [format "  %s: %.4f ns" $name $measured]
        if {$measured > $worst} {
            set worst $measured
            set worst_name $name
        }
    }
    puts [format "  max_capacitance %.5f pF at slew %s ns: table worst %.4f ns (%s), simulated worst %.4f ns (%s), limit %s ns" \
        $load $slew $table_worst $table_name $worst $worst_name $limit]
    set table_edge [lindex [split [lindex $table_name 1] _] 0]
    set simulated_edge [lindex [split $worst_name _] 1]
    list [expr {abs($worst / $limit - 1) < 0.03}] [expr {$table_edge eq $simulated_edge}]
} -result {1 1}

# Arc-level leave-out
#
# With one round allowed and a probe share of 0.45, only inputiso0p_1's SLEEP
# to X arc (0.43) settles on the kit's grid at tt. isobufsrc_8 A to X uses
# 0.50 there. The other arcs are left out one by one, inputiso0p_1 is kept
# with its one arc, and isobufsrc_8 loses every arc. The round-one decks come
# from the cache that make leaves, and run in ngspice where it has none.
test characterise-40 "an arc that misses after the last round is left out alone, with its error" -setup {
    set kept_rounds $::fd::char::rounds
    set kept_share $::fd::char::probe_share
    set ::fd::char::rounds 1
    set ::fd::char::probe_share 0.45
    set kept_work $::fd::char::work
    set ::fd::char::work [file join $work rounds]
} -body {
    set isobuf sky130_fd_sc_hd__lpflow_isobufsrc_8
    set result [fd::char::corner $corner_name [list $inputiso $isobuf]]
    set left [dict get $result left_out]
    if {![dict exists $left $inputiso/A-X]} {
        error "$inputiso A to X was not left out; left out: [join [dict keys $left] {, }]"
    }
    set message [dict get $left $inputiso/A-X]
    puts "  $inputiso/A-X: $message"
    list [lsort [dict keys $left]] \
        [expr {[dict exists $result cells $inputiso] ? [lmap arc [dict get $result cells $inputiso arcs] {dict get $arc related}] \
            : "$inputiso was left out whole: [dict get $left $inputiso]"}] \
        [regexp {worst probe uses 0\.[5-9]\d of the bound, above the 0\.45 allowed at a probe \((cell|rise|fall)_\w+ at slew [0-9.e-]+ ns, load [0-9.e-]+ pF: -?[0-9.]+ ps simulated, -?[0-9.]+ ps interpolated, [0-9.]+ %\)} $message]
} -cleanup {
    set ::fd::char::rounds $kept_rounds
    set ::fd::char::probe_share $kept_share
    set ::fd::char::work $kept_work
} -result [list [lsort [list $inputiso/A-X sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_isobufsrc_8/A-X sky130_fd_sc_hd__lpflow_isobufsrc_8/SLEEP-X]] SLEEP 1]

# Output rails of capacitance points
#
# Pin A's arc is positive unate, so X rises first and ends low. Pin SLEEP's
# is negative unate, so X falls first and ends high. The band at 1.8 V is
# 0.18 V.
set rails_deck {name capacitance_case rails {0 {pin A first rise voltage 1.8} 1 {pin SLEEP first fall voltage 1.8}}}

test characterise-48 "capacitance rails: levels inside the band pass for either first edge" -body {
    fd::char::capacitance_rails $rails_deck {
        0 {start_level 0.17 middle_level 1.63 end_level 0.179}
        1 {start_level 1.63 middle_level 0.17 end_level 1.621}
    }
} -result {}

test characterise-49 "capacitance rails: an end level just past the band fails and names the point" -body {
    failure {fd::char::capacitance_rails $rails_deck {
        0 {start_level 0 middle_level 1.8 end_level 0}
        1 {start_level 1.8 middle_level 0 end_level 1.619}
    }}
} -result {FORGEDELAY {capacitance_case point 1: end_level is 1.619 V, not within 10% of 1.8 V}}

test characterise-50 "capacitance rails: a point whose output moves the other way fails" -body {
    failure {fd::char::capacitance_rails $rails_deck {
        0 {start_level 1.8 middle_level 0 end_level 1.8}
        1 {start_level 1.8 middle_level 0 end_level 1.8}
    }}
} -result {FORGEDELAY {capacitance_case point 0: start_level is 1.8 V, not within 10% of 0.0 V}}

test characterise-51 "capacitance rails: a missing or garbled level fails and names it" -body {
    list [failure_message {fd::char::capacitance_rails $rails_deck {0 {start_level 0 middle_level 1.8} 1 {start_level 1.8 middle_level 0 end_level 1.8}}}] \
        [failure_message {fd::char::capacitance_rails $rails_deck {0 {start_level 0 middle_level 1.8 end_level 0} 1 {start_level 1.8 middle_level 0V end_level 1.8}}}]
} -result {{capacitance_case point 0: no end_level} {capacitance_case point 1: middle_level is '0V', not a number}}

# End levels against the rail band
#
# At 1.8 V the band is 0.18 V. An arc whose first output edge rises ends at
# 0 V, so end levels of 0.009 and 0.027 V use 0.05 and 0.15 of the band, and
# the worst is 0.15 in either order. One whose first edge falls ends at 1.8 V,
# where 1.773 V uses 0.15.
proc end_arc {edges store} {
    return [dict create cell cell_x arc {related A pin X} edges $edges out_voltage 1.8 store $store]
}

test characterise-46 "the worst end level is found in both orders, for either first edge" -body {
    set low {end_level 0.009}
    set high {end_level 0.027}
    set first [fd::char::end_worst [end_arc {rise fall} [dict create {0.1 0.01} $low {0.5 0.05} $high]]]
    set second [fd::char::end_worst [end_arc {rise fall} [dict create {0.5 0.05} $high {0.1 0.01} $low]]]
    set falling [fd::char::end_worst [end_arc {fall rise} [dict create {0.1 0.01} {end_level 1.791} {0.5 0.05} {end_level 1.773}]]]
    lmap worst [list $first $second $falling] {list [value [dict get $worst share]] [dict get $worst slew] [dict get $worst load]}
} -result {{0.15 0.5 0.05} {0.15 0.5 0.05} {0.15 0.5 0.05}}

test characterise-47 "a missing or garbled end level fails and names the point" -body {
    list [failure_message {fd::char::end_worst [end_arc {rise fall} {{0.1 0.01} {start_level 0}}]}] \
        [failure_message {fd::char::end_worst [end_arc {rise fall} {{0.1 0.01} {end_level 9mV}}]}]
} -result {{cell_x A to X: no end level at slew 0.1 ns, load 0.01 pF} {cell_x A to X: the end level at slew 0.1 ns, load 0.01 pF is '9mV', not a number}}

# Deck order and reasons

test characterise-44 "the longest deck starts first, and equal decks go by name" -body {
    set by_name {short {steps 10} long {steps 900} middle_b {steps 50} middle_a {steps 50}}
    set jobs [lmap name {short middle_b long middle_a} {dict create name $name}]
    lmap job [lsort -command [list fd::char::longer $by_name] $jobs] {dict get $job name}
} -result {long middle_a middle_b short}

test characterise-45 "decks are judged in plan order whatever order they ran in" -body {
    set decks [lmap name {first second third} {dict create name $name}]
    set jobs [lmap name {third first second} {dict create name $name}]
    lmap job [lsort -command [list fd::char::planned $decks] $jobs] {dict get $job name}
} -result {first second third}

test characterise-46 "every reason a cell is left out is kept, in order" -body {
    set left_out {}
    fd::char::leave_out left_out cell_a "leakage failed"
    fd::char::leave_out left_out cell_b "arc failed"
    fd::char::leave_out left_out cell_a "capacitance failed"
    set left_out
} -result {cell_a {leakage failed; capacitance failed} cell_b {arc failed}}

# Steady output rails
#
# A steady point (the latch's enable pin) is high after its first input
# edge writes the state, so only its middle and end levels are checked
# against 1.8 V, with the same band of 0.18 V.
set steady_deck {name steady_case rails {0 {pin SLEEP_B first steady voltage 1.8}}}

# Pass a steady point whatever its start level
test characterise-52 "steady rails: any start level, or none, passes with middle and end inside the band" -body {
    fd::char::check_point_rails $steady_deck {0 {start_level 0.9 middle_level 1.621 end_level 1.979}} 0 steady 1.8
    fd::char::check_point_rails $steady_deck {0 {start_level -5 middle_level 1.8 end_level 1.8}} 0 steady 1.8
    fd::char::capacitance_rails $steady_deck {0 {middle_level 1.8 end_level 1.621}}
} -result {}

# Refuse a steady point whose end level is just past the band
test characterise-53 "steady rails: an end level just past 10% fails, and so does a middle level" -body {
    list [failure {fd::char::check_point_rails $steady_deck {0 {start_level 0 middle_level 1.8 end_level 1.619}} 0 steady 1.8}] \
        [failure {fd::char::capacitance_rails $steady_deck {0 {start_level 1.8 middle_level 1.619 end_level 1.8}}}]
} -result {{FORGEDELAY {steady_case point 0: end_level is 1.619 V, not within 10% of 1.8 V}} {FORGEDELAY {steady_case point 0: middle_level is 1.619 V, not within 10% of 1.8 V}}}

cleanupTests
