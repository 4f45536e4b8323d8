# OpenSTA runner and report reader tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::sta

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set fixtures [file join $here fixtures]
set work [makeDirectory sta]

# Return the error code and message of a failing script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned: $message"
    }
    return [list [dict get $options -errorcode] $message]
}

proc fixture {name} {
    return [fd::slurp [file join $::fixtures $name]]
}

# Replace one exact piece of a fixture's text, failing when it is absent
proc edited {text old new} {
    if {[string first $old $text] < 0} {
        error "'$old' is not in the fixture"
    }
    return [string map [list $old $new] $text]
}

# Session on the hot pair with the wall SDF
proc session {analysis} {
    set root [fd::root]
    return [join [list \
        "read_liberty -min [file join $root liberty ff_100C_1v95 forgedelay_ff_100C_1v95.lib]" \
        "read_liberty -max [file join $root liberty ss_100C_1v60 forgedelay_ss_100C_1v60.lib]" \
        "read_verilog [file join $::cases sta_wall.v]" \
        "link_design sta_wall" \
        "read_spef [file join $::cases sta_wall.spef]" \
        "set_operating_conditions -analysis_type $analysis" \
        "set_delay_calculator lumped_cap" \
        "create_clock -name sleep -period 10 \[get_ports clk\]" \
        "set_propagated_clock \[all_clocks\]" \
        "set_input_transition 0.1 \[all_inputs\]" \
        "set_input_delay 1 -clock sleep \[get_ports {d a}\]" \
        "set_output_delay 0 -clock sleep \[all_outputs\]" \
        "read_sdf [file join $::cases sta_wall.sdf]" \
        "report_checks -digits 9 -format full_clock_expanded -fields {slew input_pin} -path_delay min_max -to u_latch/D -group_path_count 10 -endpoint_path_count 10"] \n]
}

# Check lines of the latch's data pin by path type and data edge
proc latch_checks {analysis} {
    fd::say "running OpenSTA on the wall design under $analysis"
    set log [fd::sta::run [session $analysis] [file join $::work $analysis.log]]
    set checks {}
    foreach path [fd::sta::paths $log] {
        set edge [dict get [lindex [dict get $path points] end] edge]
        set line [dict get $path check_line]
        dict set checks [dict get $path path_type]_$edge [list [dict get $line label] [dict get $line place] [format %.3f [dict get $line value]]]
    }
    return $checks
}

# SDF timing check fields under each analysis type

test sta-1.1 {under bc_wc setup takes the max field and hold the min field} -body {
    set checks [latch_checks bc_wc]
    list [dict get $checks max_r] [dict get $checks max_f] [dict get $checks min_r] [dict get $checks min_f]
} -result {{{library setup time} borrowing -0.333} {{library setup time} borrowing -0.343} {{library hold time} required 0.444} {{library hold time} required 0.454}}

# OpenSTA 3.1.0 reads the hold crosswise here but not the setup, which
# still takes the max field.
test sta-1.2 {under the default analysis type hold takes the max field} -body {
    set checks [latch_checks on_chip_variation]
    list [dict get $checks max_r] [dict get $checks max_f] [dict get $checks min_r] [dict get $checks min_f]
} -result {{{library setup time} borrowing -0.333} {{library setup time} borrowing -0.343} {{library hold time} required 0.666} {{library hold time} required 0.676}}

# Runner

test sta-2.1 {a clean script returns its log} -body {
    fd::sta::run "puts {latch ready}" [file join $work clean.log]
} -result "latch ready\n"

test sta-2.2 {a missing OpenSTA fails} -body {
    set saved $fd::sta::program
    set fd::sta::program forgedelay_no_such_sta
    try {
        failure {fd::sta::run "puts x" [file join $work missing.log]}
    } finally {
        set fd::sta::program $saved
    }
} -result {FORGEDELAY {OpenSTA (forgedelay_no_such_sta) is not on the PATH}}

test sta-2.3 {a warning fails and is quoted} -body {
    lindex [failure {fd::sta::run "read_verilog [file join $cases sta_wall.v]\nlink_design sta_wall" [file join $work warning.log]}] 1
} -match regexp -result {printed 4 warning or error lines .*\n  Warning 198: .*u_buf}

test sta-2.4 {an error exits non-zero and fails} -body {
    lindex [failure {fd::sta::run "no_such_command" [file join $work error.log]}] 1
} -match regexp -result {exited with status 1 .*\n  Error: .*no_such_command}

test sta-2.5 {a log named like its script is refused} -body {
    lindex [failure {fd::sta::run "puts x" [file join $work same.tcl]}] 1
} -match glob -result {*would overwrite its own script}

# Paths

test sta-3.1 {every path of the fixture is read} -body {
    set paths [fd::sta::paths [fixture sta_paths_sdf.txt]]
    lmap path $paths {list [dict get $path startpoint] [dict get $path endpoint] [dict get $path path_type]}
} -result {{clk x min} {u_latch q min} {u_latch q min} {a x min} {a x min} {clk x min} {d u_latch min} {d u_latch min} {d u_latch max} {d u_latch max} {clk x max} {u_latch q max} {u_latch q max} {a x max} {a x max} {u_latch q max} {u_latch q max} {clk x max}}

test sta-3.2 {a path keeps its clock lines, pins, edges and sums} -body {
    set path [lindex [fd::sta::paths [fixture sta_paths_sdf.txt]] 0]
    list [lmap point [dict get $path points] {
        list [dict get $point kind] [fd::sta::value_of $point pin] [fd::sta::value_of $point edge] [dict get $point incr] [dict get $point arrival]
    }] [dict get $path data_arrival] [dict get $path required] [dict get $path slack]
} -result {{{clock_edge {} r 0.000000000 0.000000000} {clock_source_latency {} {} 0.000000000 0.000000000} {pin clk r 0.000000000 0.000000000} {pin u_buf/A r 0.001000000 0.001000000} {pin u_buf/X r 0.101000004 0.101999998} {pin u_iso/SLEEP r 0.024999997 0.127000004} {pin u_iso/X f 0.310000002 0.437000006} {pin x f 0.045999981 0.482999980}} 0.482999980 0.000000000 0.482999980}

test sta-3.3 {a path through the latch keeps the time given to it} -body {
    set path [lindex [fd::sta::paths [fixture sta_paths_sdf.txt]] 11]
    lmap point [dict get $path points] {list [dict get $point kind] [fd::sta::value_of $point pin]}
} -result {{clock_edge {}} {clock_source_latency {}} {pin clk} {pin u_buf/A} {pin u_buf/X} {pin u_latch/SLEEP_B} {time_given {}} {pin u_latch/D} {pin u_latch/Q} {pin q}}

test sta-3.4 {the hold line is read from the required side} -body {
    dict get [lindex [fd::sta::paths [fixture sta_paths_liberty.txt]] 6] check_line
} -result {label {library hold time} value 0.012220345 place required}

test sta-3.5 {a garbled line inside a path fails} -body {
    lindex [failure {fd::sta::paths [edited [fixture sta_paths_sdf.txt] "v u_iso/X (sky130" "v u_iso/X sky130"]}] 1
} -match glob -result {report_checks: line * cannot be read: *u_iso/X sky130*}

test sta-3.6 {a garbled number inside a path fails} -body {
    lindex [failure {fd::sta::paths [edited [fixture sta_paths_sdf.txt] "0.101000004    0.101999998 ^ u_buf/X" "0.1010x0004    0.101999998 ^ u_buf/X"]}] 1
} -match glob -result {report_checks: line * cannot be read: *0.1010x0004*}

test sta-3.7 {a path without its arrival line fails} -body {
    set text [fixture sta_paths_picoseconds.txt]
    regsub {\n +1\.000362873   data arrival time\n} $text "\n" text
    lindex [failure {fd::sta::paths $text}] 1
} -match glob -result {report_checks: line * cannot be read: *}

test sta-3.8 {a path cut off after its points fails} -body {
    set text [fixture sta_paths_picoseconds.txt]
    set text [string range $text 0 [string first "data arrival time" $text]+[string length "data arrival time"]]
    lindex [failure {fd::sta::paths $text}] 1
} -match glob -result {report_checks: path from a * has no required}

test sta-3.9 {an empty report fails} -body {
    failure {fd::sta::paths "No paths found.\n"}
} -result {FORGEDELAY {report_checks: line 1 cannot be read: 'No paths found.'}}

test sta-3.10 {a report with no text fails} -body {
    failure {fd::sta::paths ""}
} -result {FORGEDELAY {report_checks: no path in the report}}

test sta-3.11 {an unknown description line fails} -body {
    lindex [failure {fd::sta::paths [edited [fixture sta_paths_sdf.txt] "clock reconvergence pessimism" "clock reconvergence optimism"]}] 1
} -match glob -result {*cannot be read: *clock reconvergence optimism*}

test sta-3.12 {a garbled borrowing line fails} -body {
    lindex [failure {fd::sta::paths [edited [fixture sta_paths_sdf.txt] "actual time borrow                      1.126999974" "actual time borrow"]}] 1
} -match glob -result {*cannot be read: 'actual time borrow'}

test sta-3.13 {picosecond values read a thousand times too small} -body {
    set path [lindex [fd::sta::paths [fixture sta_paths_picoseconds.txt]] 0]
    lmap point [dict get $path points] {
        if {[dict get $point kind] ne "pin"} continue
        list [dict get $point pin] [dict get $point incr]
    }
} -result {{a 0.000000000} {u_iso/A 0.000014988} {u_iso/X 0.000302980} {x 0.000044964}}

# Delay calculation

test sta-4.1 {the Liberty calculation and the annotated value are both read} -body {
    set sets [fd::sta::dcalc [fixture sta_dcalc_sdf.txt]]
    set edge [lindex [dict get [lindex $sets 0] edges] 0]
    list [dict get [lindex $sets 0] cell] [dict get [lindex $sets 0] type] \
        [dict get $edge from] [dict get $edge from_edge] [dict get $edge to] [dict get $edge to_edge] \
        [dict get $edge delay] [dict get $edge slew] [dict get $edge annotated] [dict get $edge annotated_value]
} -result {sky130_fd_sc_hd__lpflow_isobufsrc_8 combinational A r X r 0.192892656 0.067708515 1 0.303000003}

test sta-4.2 {a session without SDF reads no annotation} -body {
    lmap set [fd::sta::dcalc [fixture sta_dcalc_liberty.txt]] {
        list [dict get $set type] {*}[lmap edge [dict get $set edges] {dict get $edge annotated}]
    }
} -result {{combinational 0 0} {combinational 0 0} {setup 0 0} {hold 0 0} {{Latch En to Q} 0 0} {{Latch D to Q} 0 0} {width 0}}

test sta-4.3 {check arcs give their check values} -body {
    lmap set [lrange [fd::sta::dcalc [fixture sta_dcalc_sdf.txt]] 2 3] {
        lmap edge [dict get $set edges] {list [dict get $edge to_edge] [dict get $edge check] [dict get $edge annotated_value]}
    }
} -result {{{r -0.002288368 0.333000004} {f 0.256200403 0.342999995}} {{r 0.012220345 0.444000006} {f -0.092374302 0.453999996}}}

test sta-4.4 {the one-axis width table is read} -body {
    set edge [lindex [dict get [lindex [fd::sta::dcalc [fixture sta_dcalc_sdf.txt]] end] edges] 0]
    list [dict get $edge check] [dict get $edge variables] [dict get $edge annotated_value]
} -result {0.330232173 {related_pin_transition 0.181283459} 0.703000009}

test sta-4.5 {a garbled table row fails} -body {
    lindex [failure {fd::sta::dcalc [edited [fixture sta_dcalc_sdf.txt] "0.079370096 | 0.179515004" "0.079370096 0.179515004"]}] 1
} -match glob -result {report_dcalc: line 11 cannot be read: *0.079370096 0.179515004*}

test sta-4.6 {an arc without its delay line fails} -body {
    lindex [failure {fd::sta::dcalc [edited [fixture sta_dcalc_sdf.txt] "Delay = 0.192892656\n\n" ""]}] 1
} -match glob -result {report_dcalc: line * cannot be read: *}

test sta-4.7 {a report cut inside an arc fails} -body {
    set text [fixture sta_dcalc_sdf.txt]
    failure {fd::sta::dcalc [string range $text 0 [string first "Slew = " $text]-1]}
} -result {FORGEDELAY {report_dcalc: the report ends inside an arc}}

test sta-4.8 {an empty report fails} -body {
    failure {fd::sta::dcalc "\n"}
} -result {FORGEDELAY {report_dcalc: no arc in the report}}

test sta-4.9 {a second annotated value fails} -body {
    lindex [failure {fd::sta::dcalc [edited [fixture sta_dcalc_sdf.txt] "Annotated value = 0.303000003\n" "Annotated value = 0.303000003\nAnnotated value = 0.1\n"]}] 1
} -match glob -result {report_dcalc: line * cannot be read: 'Annotated value = 0.1'}

# Annotation reports

test sta-5.1 {a clean report passes} -body {
    fd::sta::require_annotated [fixture sta_annotated_clean.txt]
} -result 1

test sta-5.2 {a report with one arc not annotated fails naming it} -body {
    failure {fd::sta::require_annotated [fixture sta_annotated_cond.txt]}
} -result {FORGEDELAY {not every arc is annotated: delay rows not annotated: cell arcs (1); arcs: delay u_iso/SLEEP -> u_iso/X A}}

test sta-5.3 {counts without the list fail naming the row} -body {
    failure {fd::sta::require_annotated [fixture sta_annotated_cond_counts.txt]}
} -result {FORGEDELAY {not every arc is annotated: delay rows not annotated: cell arcs (1) (no list of arcs: run the report with -report_unannotated)}}

test sta-5.4 {the check table and its list of annotated arcs are read} -body {
    set report [lindex [fd::sta::annotated [fixture sta_annotated_clean.txt]] 1]
    list [dict get $report kind] [dict get $report rows {cell hold arcs}] \
        [lmap arc [dict get $report lists annotated] {dict get $arc kind}]
} -result {check {total 1 annotated 1 not_annotated 0} {width setup hold}}

test sta-5.5 {a garbled row fails} -body {
    lindex [failure {fd::sta::annotated [edited [fixture sta_annotated_counts.txt] "internal net arcs                     3" "internal net arcs                     x"]}] 1
} -match glob -result {annotated report: line 5 cannot be read: *}

test sta-5.6 {a table without its total fails} -body {
    set text [fixture sta_annotated_counts.txt]
    failure {fd::sta::annotated [string range $text 0 [string last "-----" $text]+5]}
} -result {FORGEDELAY {annotated report: the report ends inside a table}}

test sta-5.7 {a total that its rows do not make fails} -body {
    lindex [failure {fd::sta::annotated [edited [fixture sta_annotated_counts.txt] "    14          14           0" "    15          15           0"]}] 1
} -match glob -result {*total of total is 15, but its rows add up to 14}

test sta-5.8 {a row that does not add up fails} -body {
    lindex [failure {fd::sta::annotated [edited [fixture sta_annotated_counts.txt] "cell arcs                             6           6" "cell arcs                             6           5"]}] 1
} -match glob -result {*row 'cell arcs' does not add up*}

test sta-5.9 {a list longer than the count fails} -body {
    set text [edited [fixture sta_annotated_clean.txt] "Unannotated Arcs\n                 " "Unannotated Arcs\n delay              u_buf/A -> u_buf/X \n                 "]
    lindex [failure {fd::sta::require_annotated $text}] 1
} -match glob -result {*delay table counts 0 arcs not annotated but lists 1}

test sta-5.10 {an empty report fails} -body {
    failure {fd::sta::annotated ""}
} -result {FORGEDELAY {annotated report: no table in the report}}

cleanupTests
