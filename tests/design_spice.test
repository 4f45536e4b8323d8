# Transistor-level run tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::design_spice
package require forgedelay::cells
package require forgedelay::compare
package require forgedelay::sdf
package require forgedelay::sdf_read

set cases [file join [fd::root] tests cases]
set committed [file join [fd::root] liberty]
set corner_name ss_n40C_1v60
set cells [fd::cells::load]
set header [fd::kit::header $corner_name]
set netlists [file join [fd::root] netlists plain]

proc committed_library {corner} {
    return [file join $::committed $corner forgedelay_$corner.lib]
}

# Return the error code and message of a failing script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned: $message"
    }
    return [list [dict get $options -errorcode] $message]
}

# Map the design once with the committed tt Liberty
set folder [makeDirectory design_spice]
puts "mapping the test design into $folder"
set built [fd::design::build [committed_library tt_025C_1v80] \
    [fd::compare::cells [committed_library tt_025C_1v80]] $cells [file join $folder design]]
set wires_path [file join [fd::root] design iso_wall_wires.tcl]
set design [fd::design_spice::inputs [dict get $built mapped] [dict get $built spef] $wires_path \
    [file join [fd::root] design iso_wall_stimulus.tcl]]
puts "writing the deck of $corner_name"
set deck [fd::design_spice::deck $corner_name $header $design $cells $netlists]
set text [dict get $deck text]

# Deck lines with continuation lines joined
set lines {}
foreach line [split $text \n] {
    if {[string index $line 0] eq "+"} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

proc words_of {prefix} {
    return [lmap line $::lines {expr {[string match "$prefix *" $line] ? [regexp -all -inline {\S+} $line] : [continue]}}]
}

# Numbers of a PWL source as {TIME_NS VOLTS} pairs
proc pwl_points {port} {
    set line [lsearch -inline -glob $::lines "v_$port $port 0 pwl(*"]
    if {$line eq ""} {
        error "no PWL source for $port"
    }
    regexp {pwl\(([^)]*)\)} $line -> body
    set points {}
    foreach {time value} $body {
        lappend points [list [expr {[string trimright $time n] + 0.0}] $value]
    }
    return $points
}

test design_spice-1 "the deck begins with its title and loads the corner's models" -body {
    set head [lindex [split $text \n] 0]
    list $head [expr {[lsearch -exact $lines {.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" ss}] >= 0}] \
        [expr {".temp -40" in $lines}] [expr {".option gmin=1e-15" in $lines}] [expr {"set num_threads=1" in $lines}]
} -match glob -result {{forgedelay spice deck: iso_wall at ss_n40C_1v60} 1 1 1 1}

test design_spice-2 "each power and bias pin is on its corner's supply, grounds on node 0" -body {
    lsort [lmap words [words_of v*] {expr {[string match v_* [lindex $words 0]] ? [continue] : [join $words]}}]
} -result {{vkapwr kapwr 0 1.6} {vlowlvpwr lowlvpwr 0 1.6} {vvpb vpb 0 1.6} {vvpwr vpwr 0 1.6}}

test design_spice-3 "three instances as written by hand" -body {
    lmap instance {u_latch u_shift2 u_sleep_buf} {join [lindex [words_of x$instance] 0]}
} -result {{xu_latch u_latch:D u_latch:SLEEP_B 0 0 vpb vpwr u_latch:Q sky130_fd_sc_hd__lpflow_inputisolatch_1} {xu_shift2 u_shift2:A lowlvpwr 0 0 vpb vpwr u_shift2:X sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4} {xu_sleep_buf u_sleep_buf:A kapwr 0 0 vpb vpwr u_sleep_buf:X sky130_fd_sc_hd__lpflow_clkbufkapwr_2}}

test design_spice-4 "every instance is present once with each pin on its own node and each supply on its rail" -body {
    set rails {VPWR vpwr KAPWR kapwr LOWLVPWR lowlvpwr VPB vpb VGND 0 VNB 0}
    set problems {}
    set instances [dict get $design netlist instances]
    dict for {instance data} $instances {
        set found [words_of x$instance]
        if {[llength $found] != 1} {
            lappend problems "$instance has [llength $found] lines"
            continue
        }
        set cell [dict get $data cell]
        set subckt [lsearch -inline -regexp [split [fd::slurp [file join $netlists $cell.spice]] \n] {^\.subckt }]
        set wanted [list x$instance]
        foreach port [lrange $subckt 2 end] {
            lappend wanted [expr {[dict exists $data pins $port] ? "$instance:$port" : [dict get $rails $port]}]
        }
        lappend wanted $cell
        if {[lindex $found 0] ne $wanted} {
            lappend problems "$instance is '[join [lindex $found 0]]', not '[join $wanted]'"
        }
    }
    list [llength [words_of x*]] [dict size $instances] $problems
} -result {12 12 {}}

test design_spice-5 "every SPEF capacitor and resistor is in the deck with its value" -body {
    set nets [fd::design::read_spef [dict get $built spef]]
    set missing {}
    set caps 0
    set resistors 0
    dict for {net data} $nets {
        dict for {node value} [dict get $data caps] {
            incr caps
            set node [string map {/ :} $node]
            set match [lmap words [words_of c_${net}_*] {expr {[lrange $words 1 2] eq [list $node 0]
                && abs([lindex $words 3] - $value * 1e-12) <= 1e-9 * $value * 1e-12 ? $words : [continue]}}]
            if {[llength $match] != 1} {
                lappend missing "C $net $node $value pF"
            }
        }
        foreach resistor [dict get $data resistors] {
            incr resistors
            lassign $resistor first second value
            set ends [list [string map {/ :} $first] [string map {/ :} $second]]
            set match [lmap words [words_of r_${net}_*] {expr {[lrange $words 1 2] eq $ends
                && abs([lindex $words 3] - $value * 1e3) <= 1e-9 * $value * 1e3 ? $words : [continue]}}]
            if {[llength $match] != 1} {
                lappend missing "R $net $ends $value kohm"
            }
        }
    }
    puts "$caps capacitors and $resistors resistors of the SPEF"
    list $missing [expr {[llength [words_of c_*]] == $caps}] [expr {[llength [words_of r_*]] == $resistors}] $caps $resistors
} -result {{} 1 1 46 26}

test design_spice-6 "each output port carries the output load" -body {
    lsort [lmap words [words_of cload_*] {join $words}]
} -result {{cload_captured captured 0 5e-15} {cload_held0 held0 0 5e-15} {cload_held1 held1 0 5e-15} {cload_held2 held2 0 5e-15} {cload_held4 held4 0 5e-15} {cload_shifted shifted 0 5e-15} {cload_shifted5 shifted5 0 5e-15}}

# Hand calculation: the kit's ss_n40C_1v60 driver waveform at 0.1 ns lies
# between its rows for 0.0793700 and 0.2236068 ns, whose 50 % points are
# 0.0661417080 and 0.1863390 ns and whose ends are 0.1322834200 and
# 0.3726780 ns. The first data0 rise comes at event 1, 4 ns.
test design_spice-7 "data0's first rise reaches 0.8 V exactly at 4 ns, as computed by hand" -body {
    set share [expr {(0.1 - 0.0793700) / (0.2236068 - 0.0793700)}]
    set half [expr {0.0661417080 + $share * (0.1863390 - 0.0661417080)}]
    set full [expr {0.1322834200 + $share * (0.3726780 - 0.1322834200)}]
    puts [format "50 %% point %.11f ns and end %.11f ns after the waveform's start" $half $full]
    set points [lrange [pwl_points data0] 1 3]
    list [expr {abs([lindex $points 0 0] - (4.0 - $half)) < 1e-9}] [lindex $points 0 1] \
        [expr {abs([lindex $points 1 0] - 4.0) < 1e-9}] [lindex $points 1 1] \
        [expr {abs([lindex $points 2 0] - (4.0 - $half + $full)) < 1e-9}] [lindex $points 2 1]
} -result {1 0 1 0.8 1 1.6}

test design_spice-8 "every input crosses 0.8 V at each of its events' times and starts at its start level" -body {
    set stimulus [dict get $design stimulus]
    set problems {}
    set count 0
    foreach port [dict keys [dict get $stimulus start]] {
        set points [pwl_points $port]
        if {[lindex $points 0] ne [list 0.0 [expr {[dict get $stimulus start $port] ? 1.6 : 0}]]} {
            lappend problems "$port starts at [lindex $points 0]"
        }
        set crossings {}
        foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
            lassign $first t0 v0
            lassign $second t1 v1
            if {($v0 - 0.8) * ($v1 - 0.8) < 0 || ($v1 == 0.8 && $v0 != 0.8)} {
                lappend crossings [expr {$t0 + (0.8 - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            }
        }
        set times [lmap event [dict get $stimulus events] {expr {[dict get $event port] eq $port ? [dict get $event time] : [continue]}}]
        if {[llength $crossings] != [llength $times]} {
            lappend problems "$port crosses [llength $crossings] times for [llength $times] events"
            continue
        }
        foreach crossing $crossings time $times {
            incr count
            if {abs($crossing - $time) > 1e-9} {
                lappend problems "$port crosses at $crossing ns, its event at $time ns"
            }
        }
    }
    list $count $problems
} -result {26 {}}

test design_spice-9 "the step is 2.5 ps, the stop a whole number of steps at the stimulus's end" -body {
    list [dict get $deck step] [dict get $deck stop] [expr {"tran 0.0025n 108n 0 0.0025n" in $lines}]
} -result {0.0025 108.0 1}

test design_spice-10 "each window measures both edges of every output from its event to the next" -body {
    list [llength [lsearch -all -glob $lines "meas tran *"]] \
        [lsearch -inline -glob $lines "meas tran held0_rise_2 *"] \
        [lsearch -inline -glob $lines "meas tran captured_fall_26 *"] \
        [lsearch -inline -glob $lines "meas tran held0_level_0 *"]
} -result {553 {meas tran held0_rise_2 trig at=8n targ v(held0) val=0.8 rise=1 from=8n to=12n} {meas tran captured_fall_26 trig at=104n targ v(captured) val=0.8 fall=1 from=104n to=108n} {meas tran held0_level_0 find v(held0) at=3.91666663125n}}

# Supplies and connections

test design_spice-11 "KAPWR and LOWLVPWR take VPWR's voltage whatever the voltage map gives them" -body {
    set fake [dict create voltage_map {VPWR 1.6 KAPWR 1.2 LOWLVPWR 1.1 VGND 0 VNB 0 VPB 1.6}]
    set rails [fd::design_spice::rails $cells {sky130_fd_sc_hd__lpflow_clkbufkapwr_2 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4} $fake]
    lsort -stride 2 $rails
} -result {KAPWR 1.6 LOWLVPWR 1.6 VGND 0 VNB 0 VPB 1.6 VPWR 1.6}

test design_spice-12 "a voltage map without a supply fails" -body {
    fd::design_spice::rails $cells sky130_fd_sc_hd__lpflow_inputiso0p_1 [dict create voltage_map {VPWR 1.6 VGND 0 VNB 0}]
} -returnCodes error -result {the kit's voltage_map has no VPB}

test design_spice-13 "a cell missing from the cell list fails" -body {
    fd::design_spice::rails $cells sky130_fd_sc_hd__buf_1 $header
} -returnCodes error -result {sky130_fd_sc_hd__buf_1 is not in the cell list}

# Read the built SPEF with one pin moved to another net's line
proc moved_spef {from to} {
    set text [fd::slurp [dict get $::built spef]]
    if {[string first $from $text] < 0} {
        error "$from is not in the SPEF"
    }
    return [fd::design::read_spef [makeFile [string map [list $from $to] $text] moved.spef]]
}

test design_spice-14 "a pin that the SPEF puts on another net than the netlist fails" -body {
    set nets [moved_spef "*I u_iso1:A I" "*I u_iso0:A I"]
    fd::design_spice::places [dict get $design netlist] $nets
} -returnCodes error -match glob -result {the SPEF puts u_iso0/A on both data* and data*}

test design_spice-15 "a netlist pin that the SPEF leaves out fails" -body {
    set nets [moved_spef "*I u_iso1:A I\n" ""]
    fd::design_spice::places [dict get $design netlist] $nets
} -returnCodes error -result {instance u_iso1 pin A is on no net of the SPEF}

test design_spice-16 "a SPEF pin that the netlist does not have fails" -body {
    set nets [moved_spef "*I u_iso1:A I" "*I u_iso9:A I"]
    fd::design_spice::places [dict get $design netlist] $nets
} -returnCodes error -result {instance u_iso1 pin A is on no net of the SPEF}

test design_spice-17 "a missing cell netlist fails" -body {
    set empty [makeDirectory no_netlists]
    fd::design_spice::deck $corner_name $header $design $cells $empty
} -returnCodes error -match glob -result {file not found: *sky130_fd_sc_hd__lpflow_clkbufkapwr_2.spice}

# Waveforms

set ramp {0.0 0 1.0 0.5 2.0 1}

test design_spice-18 "the lead of each edge is found at its own threshold, rise and fall unequal in both orders" -body {
    set low [fd::design_spice::leads {input_threshold_pct_rise 30 input_threshold_pct_fall 70} $ramp]
    set high [fd::design_spice::leads {input_threshold_pct_rise 70 input_threshold_pct_fall 30} $ramp]
    lmap value [concat $low $high] {expr {[string is double $value] ? [format %.9g $value] : $value}}
} -result {rise 0.6 fall 0.6 rise 1.4 fall 1.4}

test design_spice-19 "a falling edge's lead is where the falling input crosses its threshold" -body {
    fd::design_spice::leads {input_threshold_pct_rise 50 input_threshold_pct_fall 25} $ramp
} -result {rise 1.0 fall 1.5}

test design_spice-20 "each edge of a PWL crosses its threshold at its event's time" -body {
    set events [list [dict create index 1 port a time 4.0 edge rise] [dict create index 2 port a time 8.0 edge fall]]
    fd::design_spice::pwl $ramp {rise 1.0 fall 1.5} 2.0 0 $events
} -result {{0 0.0} {3.0 0.0} {4.0 1.0} {5.0 2.0} {6.5 2.0} {7.5 1.0} {8.5 0.0}}

test design_spice-21 "an edge that starts before the last one ends fails" -body {
    set events [list [dict create index 1 port a time 4.0 edge rise] [dict create index 2 port a time 5.9 edge fall]]
    fd::design_spice::pwl $ramp {rise 1.0 fall 1.0} 2.0 0 $events
} -returnCodes error -result {event 2 (a fall) starts its waveform at 4.9 ns, not after the input's last point at 5.0 ns}

test design_spice-22 "an edge just clear of the last one's end is taken" -body {
    set events [list [dict create index 1 port a time 4.0 edge rise] [dict create index 2 port a time 6.001 edge fall]]
    lindex [fd::design_spice::pwl $ramp {rise 1.0 fall 1.0} 2.0 0 $events] 4
} -result {5.001 2.0}

test design_spice-23 "a driver waveform that does not run from 0 to 1 fails" -body {
    fd::design_spice::crossing {0.0 0 1.0 0.5 2.0 0.9} 0.5
} -returnCodes error -result {the driver waveform runs from 0 to 0.9, not from 0 to 1}

# Result parser

set rc_expected {0 out_level 1 {out_rise out_fall out_level} 2 {out_rise out_fall out_level} 3 {out_rise out_fall out_level}}
set rc_log [fd::slurp [file join $cases design_spice_rc.log]]
set rc_results {0 {out_level 1.83818E-16} 1 {out_rise 1.93788E-11 out_fall none out_level 1.8} 2 {out_rise none out_fall none out_level 1.8} 3 {out_rise none out_fall 1.93788E-11 out_level 5.70663E-86}}

# Replace one piece of the stored log
proc rc_with {old new} {
    if {[string first $old $::rc_log] < 0} {
        error "'$old' is not in the stored log"
    }
    return [string map [list $old $new] $::rc_log]
}

test design_spice-24 "a clean log with an edge in every window parses" -body {
    fd::design_spice::parse "Circuit: parser case
fd 0 out_level = 0.001
fd 1 out_rise = 1.5E-10
fd 1 out_fall = 2.1E-09
fd 1 out_level = 0.002
fd end 2
Note: Simulation executed from .control section" {0 out_level 1 {out_rise out_fall out_level}}
} -result {0 {out_level 0.001} 1 {out_rise 1.5E-10 out_fall 2.1E-09 out_level 0.002}}

test design_spice-25 "a stored ngspice 45 log reads each failed edge measure as no edge" -body {
    fd::design_spice::parse $rc_log $rc_expected
} -result $rc_results

test design_spice-26 "ngspice 45 prints a failed measure for a window without a crossing, read as no edge" -body {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set work [makeDirectory rc_run]
    file copy -force [file join $cases design_spice_rc.sp] $work
    catch {exec sh -c {cd "$1" && ngspice -b design_spice_rc.sp > design_spice_rc.log 2>&1} sh $work}
    set log [fd::slurp [file join $work design_spice_rc.log]]
    list [regexp {Error: measure\s+out_rise_2\s+trig\(TARG\) : out of interval} $log] \
        [fd::design_spice::parse $log $rc_expected]
} -result [list 1 $rc_results]

test design_spice-27 "a garbled result line fails" -body {
    failure {fd::design_spice::parse [rc_with "fd 1 out_rise = 1.93788E-11" "fd 1 out_rise 1.93788E-11"] $rc_expected}
} -result {FORGEDELAY {log line 35: unparsed result line 'fd 1 out_rise 1.93788E-11'}}

test design_spice-28 "a result that is not a number fails" -body {
    fd::design_spice::parse [rc_with "fd 1 out_level = 1.8" "fd 1 out_level = 1.8V"] $rc_expected
} -returnCodes error -result {log line 37: out_level in window 1 is '1.8V', not a number}

test design_spice-29 "an ngspice warning fails" -body {
    fd::design_spice::parse [rc_with "No. of Data Rows" "Warning: singular matrix: check node out\nNo. of Data Rows"] $rc_expected
} -returnCodes error -result {log: ngspice reported 'Warning: singular matrix: check node out'}

test design_spice-30 "the kit's Eta0 warning passes" -body {
    expr {[fd::design_spice::parse [rc_with "No. of Data Rows" "Warning: Eta0 = -0.0286127 is negative.\nNo. of Data Rows"] $rc_expected] eq $rc_results}
} -result 1

test design_spice-31 "an aborted analysis fails" -body {
    fd::design_spice::parse [rc_with "No. of Data Rows" "doAnalyses: TRAN:  Timestep too small; time = 4.1e-09\nNo. of Data Rows"] $rc_expected
} -returnCodes error -result {log: ngspice aborted an analysis: 'Timestep too small; time = 4.1e-09'}

test design_spice-32 "a log without its end line fails" -body {
    fd::design_spice::parse [rc_with "fd end 4" ""] $rc_expected
} -returnCodes error -result {log: no 'fd end' line, so the run did not finish}

test design_spice-33 "a log that ends after fewer windows fails" -body {
    fd::design_spice::parse [rc_with "fd end 4" "fd end 3"] $rc_expected
} -returnCodes error -result {log: the run ended after 3 windows, 4 expected}

test design_spice-34 "a window without its result line fails" -body {
    fd::design_spice::parse [rc_with "fd 2 out_level = 1.8\n" ""] $rc_expected
} -returnCodes error -result {log: out_level in window 2 printed no result line}

test design_spice-35 "a failed level measure fails" -body {
    fd::design_spice::parse [rc_with "fd 2 out_level = 1.8" "fd 2 out_level = "] $rc_expected
} -returnCodes error -result {log: out_level in window 2 failed}

test design_spice-36 "an empty edge value that ngspice did not report as failed fails" -body {
    fd::design_spice::parse [rc_with "Error: measure  out_fall_1  trig(TARG) : out of interval\n" ""] $rc_expected
} -returnCodes error -result {log: out_fall in window 1 is empty, but ngspice reported no failed measure for it}

test design_spice-37 "a failed measure that is not an edge measure of the deck fails" -body {
    fd::design_spice::parse [rc_with "Error: measure  out_fall_1 " "Error: measure  out_fall_9 "] $rc_expected
} -returnCodes error -result {log: ngspice reported 'Error: measure  out_fall_9  trig(TARG) : out of interval', which is not an edge measure of the deck}

test design_spice-38 "a measure reported failed that printed a value fails" -body {
    fd::design_spice::parse [rc_with "Error: measure  out_fall_1 " "Error: measure  out_rise_1 "] $rc_expected
} -returnCodes error -result {log: ngspice reported out_rise_1 out of interval but printed 1.93788E-11 for it}

test design_spice-39 "a result for a window the deck does not have fails" -body {
    fd::design_spice::parse [rc_with "fd end 4" "fd 7 out_level = 0\nfd end 4"] $rc_expected
} -returnCodes error -result {log: unexpected result out_level in window 7}

# Edges from the parsed results

set windows [list \
    [dict create index 0 start 0.0 end 4.0 level_time 3.9] \
    [dict create index 1 start 4.0 end 8.0 level_time 7.9] \
    [dict create index 2 start 8.0 end 12.0 level_time 11.9]]
set outputs {out {voltage 1.6 rise 0.8 fall 0.8}}

# Results of one output: level 0, then rise, fall and level of windows 1 and 2
proc results {start first second} {
    return [dict create 0 [dict create out_level $start] \
        1 [dict create out_rise [lindex $first 0] out_fall [lindex $first 1] out_level [lindex $first 2]] \
        2 [dict create out_rise [lindex $second 0] out_fall [lindex $second 1] out_level [lindex $second 2]]]
}

test design_spice-40 "a rise and a later fall in one window are read in time order" -body {
    fd::design_spice::edges [results 0 {1e-10 2e-9 0} {none none 0}] $windows $outputs
} -result {{out rise 4.1} {out fall 6.0}}

test design_spice-41 "a fall and a later rise in one window are read in time order" -body {
    fd::design_spice::edges [results 0 {1e-10 none 1.6} {3e-9 5e-10 1.6}] $windows $outputs
} -result {{out rise 4.1} {out fall 8.5} {out rise 11.0}}

test design_spice-42 "windows without an edge keep the level" -body {
    fd::design_spice::edges [results 1.6 {none none 1.6} {none 2.5e-10 0}] $windows $outputs
} -result {{out fall 8.25}}

test design_spice-43 "an end level just inside 10 % of either rail passes" -body {
    fd::design_spice::edges [results 0.159 {1e-10 none 1.441} {none none 1.441}] $windows $outputs
} -result {{out rise 4.1}}

test design_spice-44 "an end level just past 10 % of the low rail fails" -body {
    fd::design_spice::edges [results 0.161 {1e-10 none 1.6} {none none 1.6}] $windows $outputs
} -returnCodes error -result {out is at 0.161 V at 3.9 ns, the end of window 0, not within 10 % of a rail of 1.6 V}

test design_spice-45 "an end level just past 10 % of the high rail fails" -body {
    fd::design_spice::edges [results 0 {1e-10 none 1.6} {none none 1.439}] $windows $outputs
} -returnCodes error -result {out is at 1.439 V at 11.9 ns, the end of window 2, not within 10 % of a rail of 1.6 V}

test design_spice-46 "a rise while the output is already high fails" -body {
    fd::design_spice::edges [results 0 {1e-10 none 1.6} {2e-10 none 1.6}] $windows $outputs
} -returnCodes error -result {out rises at 8.200000 ns in window 2 while it is already high}

test design_spice-47 "a level change without an edge fails, so a missed edge is never silent" -body {
    fd::design_spice::edges [results 0 {none none 1.6} {none none 1.6}] $windows $outputs
} -returnCodes error -result {out ends window 1 high at 1.6 V, but its edges there leave it low}

test design_spice-48 "two edges that leave the wrong level fail" -body {
    fd::design_spice::edges [results 0 {2e-9 1e-10 1.6} {none none 1.6}] $windows $outputs
} -returnCodes error -result {out falls at 4.100000 ns in window 1 while it is already low}

test design_spice-49 "an edge past its window fails" -body {
    fd::design_spice::edges [results 0 {4.5e-9 none 1.6} {none none 1.6}] $windows $outputs
} -returnCodes error -result {out rise in window 1 lies 4.5 ns after its start, outside the window of 4.0 ns}

# Second simulation against the SDF

# Max field of one SDF entry's edge, an IOPATH at an instance or an INTERCONNECT of the top cell
proc sdf_max {sdf kind instance from to edge} {
    foreach cell [dict get $sdf cells] {
        if {[dict get $cell instance_plain] ne $instance} {
            continue
        }
        foreach entry [dict get $cell [expr {$kind eq "IOPATH" ? "iopaths" : "interconnects"}]] {
            if {[dict get $entry from_plain] eq $from && [dict get $entry to_plain] eq $to
                    && ($kind ne "IOPATH" || [dict get $entry cond] eq "")} {
                return [lindex [dict get $entry $edge] 2]
            }
        }
    }
    error "the SDF has no $kind from $from to $to at '$instance'"
}

# data1 through inputiso1n_1 rises in about half the time that it falls, so
# a swapped edge fails here as surely as a factor of 2.
test design_spice-50 "edges of a short run at ss_n40C_1v60 lie within 10 % of the SDF's max sums on their paths" -body {
    set paths {}
    dict for {field corner} [fd::sdf::set_corners cold] {
        dict set paths $field [committed_library $corner]
    }
    puts "writing the cold set's SDF from liberty/"
    set written [fd::sdf::write cold [fd::sdf::read_design [dict get $built mapped] [dict get $built spef] $wires_path] \
        $paths [file join $folder sdf] date "2026-12-21 00:00:00"]
    set sdf [fd::sdf_read::parse [dict get $written sdf]]

    puts "running the short stimulus at $corner_name"
    set short [fd::design_spice::inputs [dict get $built mapped] [dict get $built spef] $wires_path \
        [file join $cases design_spice_stimulus.tcl]]
    set run [dict get [fd::design_spice::run [list $corner_name] $short $cells $netlists [file join $folder sim] 1] $corner_name]
    if {[dict get $run status] ne "ok"} {
        error [dict get $run message]
    }
    set edges [fd::stimulus::read_edges [dict get $run path]]

    set verdicts {}
    foreach {event port instance output edge} {
        1 data0 u_iso0 held0 rise
        2 data0 u_iso0 held0 fall
        3 data1 u_iso1 held1 rise
        4 data1 u_iso1 held1 fall
    } {
        set found [lsearch -all -inline -index 0 [lsearch -all -inline -index 1 $edges $edge] $output]
        if {[llength $found] != 1} {
            error "$output has [llength $found] ${edge}s in the run"
        }
        set measured [expr {[lindex $found 0 2] - 4.0 * $event}]
        set parts [list [sdf_max $sdf INTERCONNECT "" $port $instance/A $edge] \
            [sdf_max $sdf IOPATH $instance A X $edge] [sdf_max $sdf INTERCONNECT "" $instance/X $output $edge]]
        set sum [tcl::mathop::+ {*}$parts]
        set error [expr {($measured - $sum) / $sum}]
        puts [format "%s %s to %s %s: ngspice %.6f ns, SDF %.6f ns (%s), error %+.2f %%" \
            $port $edge $output $edge $measured $sum [join [lmap part $parts {format %.6f $part}] " + "] [expr {$error * 100}]]
        lappend verdicts [expr {abs($error) <= 0.1}]
    }
    list [llength $edges] $verdicts
} -result {4 {1 1 1 1}}

cleanupTests
