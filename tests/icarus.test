# Icarus Verilog run and annotation check tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::icarus

set cases [file join [file dirname [file normalize [info script]]] cases]
set models [fd::icarus::models [file join $cases icarus_models]]
set work [makeDirectory icarus]

proc case {name} {
    return [file join $::cases $name]
}

proc failure_message {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error, returned: $message"
    }
    return $message
}

# Write a model file with the given `timescale line
proc model {name timescale} {
    return [makeFile "// Model with $timescale\n$timescale\nmodule $name (X, A);\n  output X; input A;\n  buf (X, A);\nendmodule" $name.v]
}

# Pair netlist run on one field of an SDF case
proc pair_run {field sdf {models ""}} {
    if {$models eq ""} {
        set models $::models
    }
    puts "running Icarus on the pair netlist with [file tail $sdf], $field field"
    return [fd::icarus::run pair $field [dict create \
        sdf $sdf \
        netlist [case design/two_cells.v] \
        models $models \
        stimulus [case icarus_pair_stimulus.tcl] \
        folder [file join $::work pair_${field}_[file rootname [file tail $sdf]]]]]
}

# Log lines

test icarus-1.1 "a log with one skipped instance fails on its line" -body {
    fd::icarus::log_failures [fd::slurp [case icarus_skipped_instance.txt]]
} -result {{SDF ERROR: build/sdf/iso_wall_cold_icarus.sdf:80: Unable to find u_nothere in scope tb.dut.}}

test icarus-1.2 "a log with one skipped pin fails on its line" -body {
    fd::icarus::log_failures [fd::slurp [case icarus_skipped_pin.txt]]
} -result {{SDF ERROR: build/sdf/iso_wall_cold_icarus.sdf:64: Unable to match ModPath B -> X in tb.dut.u_iso1}}

test icarus-1.3 "a log with one COND warning fails on its line" -body {
    fd::icarus::log_failures [fd::slurp [case icarus_cond.txt]]
} -result {{SDF WARNING: build/sdf/iso_wall_cold.sdf:54: COND not supported.}}

test icarus-1.4 "a clean log passes" -body {
    fd::icarus::log_failures [fd::slurp [case icarus_clean.txt]]
} -result {}

test icarus-1.5 "a port path error and the NULL handle beside it both fail" -body {
    fd::icarus::log_failures [fd::slurp [case icarus_port_path.txt]]
} -result {{SDF ERROR: build/sdf/iso_wall_cold_icarus.sdf:80: Submodule u_nothere in port path not found!} {ERROR: NULL handle passed to vpi_scan.}}

test icarus-1.6 "an error or warning line of any spelling fails" -body {
    fd::icarus::log_failures "VCD warning: no file\nsomething: error while reading\nToo many errors\nchange 1.0000 x 1"
} -result {{VCD warning: no file} {something: error while reading} {Too many errors}}

test icarus-1.7 "the testbench's own lines pass whatever the port is called" -body {
    fd::icarus::log_failures "change 1.0000 error 1\nchange 2.0000 warning x\nend 3.0000"
} -result {}

test icarus-1.8 "a missing log fails" -body {
    fd::icarus::annotation [file join $work absent.log] [case sdf_1ns.sdf] $models
} -match glob -result {{vvp log */absent.log not found}}

test icarus-1.9 "a clean log with a 1ns SDF on 1ns models passes" -body {
    fd::icarus::annotation [case icarus_clean.txt] [case sdf_1ns.sdf] $models
} -result {}

# TIMESCALE against the models

test icarus-2.1 "an SDF TIMESCALE of 1ps on 1ns models fails the check of a clean log" -body {
    fd::icarus::annotation [case icarus_clean.txt] [case sdf_1ps.sdf] $models
} -result {{the SDF TIMESCALE 1ps differs from the models' time unit 1ns, and Icarus would read every value in 1ns}}

test icarus-2.2 "an SDF TIMESCALE of 1ns on 1ps models fails" -body {
    fd::icarus::timescale_failures [case sdf_1ns.sdf] [list [model ps_cell "`timescale 1ps/1ps"]]
} -result {{the SDF TIMESCALE 1ns differs from the models' time unit 1ps, and Icarus would read every value in 1ps}}

test icarus-2.3 "a 10ns model against a 1ns SDF fails, just past equal" -body {
    fd::icarus::timescale_failures [case sdf_1ns.sdf] [list [model ten_cell "`timescale 10ns/1ps"]]
} -result {{the SDF TIMESCALE 1ns differs from the models' time unit 10ns, and Icarus would read every value in 10ns}}

test icarus-2.4 "a unit written with spaces reads as the same unit" -body {
    fd::icarus::timescale_failures [case sdf_1ns.sdf] [list [model spaced_cell "`timescale 1 ns / 1 ps"]]
} -result {}

test icarus-2.5 "models with differing time units fail, in either order" -body {
    set first [model first_cell "`timescale 1ns/1ps"]
    set second [model second_cell "`timescale 1ps/1ps"]
    list [llength [fd::icarus::timescale_failures [case sdf_1ns.sdf] [list $first $second]]] \
        [fd::icarus::timescale_failures [case sdf_1ps.sdf] [list $second $first]]
} -match glob -result {1 {{the models differ in their time unit: 1ps in */second_cell.v; 1ns in */first_cell.v}}}

test icarus-2.6 "two directives of one file that differ fail" -body {
    set path [makeFile "`timescale 1ns/1ps\nmodule a (X); output X; endmodule\n`timescale 1ps/1ps\nmodule b (X); output X; endmodule" two_units.v]
    fd::icarus::timescale_failures [case sdf_1ns.sdf] [list $path]
} -match glob -result {{the models differ in their time unit: 1ns in */two_units.v; 1ps in */two_units.v}}

test icarus-2.7 "a model without a `timescale fails" -body {
    set path [makeFile "// timescale 1ns/1ps in a comment only\nmodule a (X); output X; endmodule" no_unit.v]
    fd::icarus::timescale_failures [case sdf_1ns.sdf] [list $path]
} -match glob -result {{*no_unit.v has no `timescale}}

test icarus-2.8 "a garbled `timescale fails" -body {
    fd::icarus::timescale_failures [case sdf_1ns.sdf] [list [model garbled_cell "`timescale ns/ps"]]
} -match glob -result {{*garbled_cell.v has a `timescale that cannot be read}}

test icarus-2.9 "a unit that Verilog does not know fails" -body {
    fd::icarus::timescale_failures [case sdf_1ns.sdf] [list [model odd_cell "`timescale 5ns/1ps"]]
} -match glob -result {{*odd_cell.v: time unit '5ns' is not 1, 10 or 100 of s, ms, us, ns, ps or fs}}

test icarus-2.10 "an SDF without a TIMESCALE fails" -body {
    fd::icarus::timescale_failures [case sdf_no_timescale.sdf] $models
} -match glob -result {{the SDF TIMESCALE cannot be read: *the header has no TIMESCALE}}

test icarus-2.11 "a missing SDF fails" -body {
    fd::icarus::timescale_failures [case absent.sdf] $models
} -match glob -result {{the SDF TIMESCALE cannot be read: SDF file *absent.sdf not found}}

test icarus-2.12 "a model folder without a .v file fails" -body {
    failure_message {fd::icarus::models [makeDirectory no_models]}
} -match glob -result {model folder * holds no .v file}

# Testbench text

set pair [fd::design::read_netlist [case design/two_cells.v]]
set pair_stimulus [fd::stimulus::read [case icarus_pair_stimulus.tcl] {a sleep}]

test icarus-3.1 "each event comes at its own number of periods from time 0" -body {
    regexp -all -inline -line {^ *#\S+ \S+ = 1'b[01];$} [fd::icarus::testbench $pair $pair_stimulus /sdf/pair.sdf]
} -result {{        #2.5 sleep = 1'b1;} {        #5 sleep = 1'b0;} {        #7.5 a = 1'b0;} {        #10 a = 1'b1;}}

test icarus-3.2 "the inputs start at their levels at time 0, and the run ends a period after the last event" -body {
    set text [fd::icarus::testbench $pair $pair_stimulus /sdf/pair.sdf]
    list [regexp -all -inline -line {^ *\S+ = 1'b[01];$} $text] [regexp -inline -line {^ *#\S+ begin$} $text]
} -result {{{        a = 1'b1;} {        sleep = 1'b0;}} {{        #12.5 begin}}}

test icarus-3.3 "\$sdf_annotate gets exactly the SDF and the design's instance" -body {
    set text [fd::icarus::testbench $pair $pair_stimulus /sdf/pair.sdf]
    regexp -all -inline {\$sdf_annotate\(([^()]*)\)} $text
} -result {{$sdf_annotate("/sdf/pair.sdf", dut)} {"/sdf/pair.sdf", dut}}

test icarus-3.4 "every output is printed with its time in ns" -body {
    regexp -all -inline -line {^ *always .*$} [fd::icarus::testbench $pair $pair_stimulus /sdf/pair.sdf]
} -result {{    always @(x) $display("change %.4f x %b", $realtime, x);}}

test icarus-3.5 "an event off the 1 ps grid is refused" -body {
    set stimulus $pair_stimulus
    dict set stimulus events [list [dict create index 1 time 0.0015 port a edge fall]]
    failure_message {fd::icarus::testbench $pair $stimulus /sdf/pair.sdf}
} -result {stimulus time 0.0015 ns is not a whole number of ps}

test icarus-3.6 "an SDF path with a quote is refused" -body {
    failure_message {fd::icarus::testbench $pair $pair_stimulus {/sdf/pa"ir.sdf}}
} -match glob -result {SDF path * holds a quote or a backslash*}

# Output edges

test icarus-4.1 "changes from x before the first event settle, and later changes are edges" -body {
    fd::icarus::edges "change 0.5 x 1\nchange 2.9 x 0\nchange 5.5 x 1\nend 12.5" x 2.5
} -result {{{x fall 2.9} {x rise 5.5}} {}}

test icarus-4.2 "an output going to x or z fails" -body {
    lindex [fd::icarus::edges "change 0.5 x 1\nchange 2.9 x x\nchange 3.0 x 1\nchange 4.0 x z\nchange 5.0 x 0\nend 12.5" x 2.5] 1
} -result {{x went to x at 2.9 ns} {x went to z at 4.0 ns}}

test icarus-4.3 "settling at the first event fails, and just before it passes" -body {
    list [lindex [fd::icarus::edges "change 2.5 x 1\nend 12.5" x 2.5] 1] \
        [fd::icarus::edges "change 2.499 x 1\nend 12.5" x 2.5]
} -result {{{x settled from x only at 2.5 ns, after the first event at 2.5 ns}} {{} {}}}

test icarus-4.4 "an output that never settles fails" -body {
    fd::icarus::edges "change 0.5 x 1\nend 12.5" {x y} 2.5
} -result {{} {{y ends at x}}}

test icarus-4.5 "a log without the end line fails" -body {
    lindex [fd::icarus::edges "change 0.5 x 1" x 2.5] 1
} -result {{the simulation did not reach the testbench's end}}

test icarus-4.6 "a change of an unknown output or a garbled time fails" -body {
    lindex [fd::icarus::edges "change 0.5 x 1\nchange 1.0 w 1\nchange 1.x x 0\nend 12.5" x 2.5] 1
} -result {{cannot read the change line 'change 1.0 w 1'} {cannot read the change line 'change 1.x x 0'}}

# Runs of the pair netlist

# Edges of a run as OUTPUT EDGE TIME, the time to 1 fs
proc run_edges {run} {
    return [lmap edge [fd::stimulus::read_edges [file join [dict get $run folder] edges.txt]] {
        lreplace $edge 2 2 [format %.6f [lindex $edge 2]]
    }]
}

# Sum of an event time and hand-picked SDF entries, to 1 fs
proc sum {args} {
    return [format %.6f [tcl::mathop::+ {*}$args]]
}

# Hand sums of the pair SDF, input INTERCONNECT, u_first's IOPATH, the
# INTERCONNECT between them and u_second's IOPATH, added to the event time.
# Event 1 raises sleep (x falls), 2 lowers it (x rises), 3 lowers a (x
# falls) and 4 raises it (x rises). Every entry is a whole number of ps.
test icarus-5.1 "the MAXIMUM run gives every edge as the sum of the max fields" -body {
    set run [pair_run max [case icarus_pair.sdf]]
    list [dict get $run verdict] [dict get $run corner] [run_edges $run]
} -result [list pass ss_n40C_1v60 [list \
    [list x fall [sum 2.5 0.009 0.330 0.018 0.370]] \
    [list x rise [sum 5.0 0.012 0.390 0.015 0.420]] \
    [list x fall [sum 7.5 0.006 0.260 0.018 0.370]] \
    [list x rise [sum 10.0 0.003 0.230 0.015 0.420]]]]

test icarus-5.2 "the MINIMUM run gives every edge as the sum of the min fields" -body {
    set run [pair_run min [case icarus_pair.sdf]]
    list [dict get $run verdict] [dict get $run corner] [run_edges $run]
} -result [list pass ff_n40C_1v95 [list \
    [list x fall [sum 2.5 0.007 0.110 0.016 0.250]] \
    [list x rise [sum 5.0 0.010 0.160 0.013 0.300]] \
    [list x fall [sum 7.5 0.004 0.140 0.016 0.250]] \
    [list x rise [sum 10.0 0.001 0.120 0.013 0.300]]]]

test icarus-5.3 "an SDF instance missing from the netlist fails the run with vvp's message, and no edges are written" -body {
    set run [pair_run max [case icarus_pair_missing.sdf]]
    list [dict get $run verdict] [dict get $run failures] [file exists [file join [dict get $run folder] edges.txt]]
} -match glob -result {fail {{SDF ERROR: *icarus_pair_missing.sdf:30: Unable to find u_nothere in scope tb.dut.}} 0}

test icarus-5.4 "a model that does not compile fails the run" -body {
    set broken [makeFile "`timescale 1ns/1ps\nmodule sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 (X, A)\n  output X;\nendmodule" broken_cell.v]
    set run [pair_run max [case icarus_pair.sdf] [list $broken]]
    list [dict get $run verdict] [lindex [dict get $run failures] 0] [llength [dict get $run commands]]
} -match glob -result {fail {iverilog exited with status * (log *iverilog.log)} 1}

test icarus-5.5 "an SDF that names no corners fails the run" -body {
    set run [pair_run max [case sdf_1ns.sdf]]
    list [dict get $run verdict] [dict get $run failures]
} -match glob -result {fail {{*sdf_1ns.sdf does not name the corners of its fields in its first lines}}}

test icarus-5.6 "the record lists each run's commands, failures and verdict, and fails with one failed run" -body {
    set good [pair_run min [case icarus_pair.sdf]]
    set bad [pair_run max [case icarus_pair_missing.sdf]]
    set text [fd::icarus::report [list $good $bad]]
    list [regexp -all -line {^  command: (iverilog|vvp) } $text] [regexp -all -line {^  verdict: pass$} $text] \
        [regexp -all -line {^  failed: SDF ERROR: } $text] [lindex [split [string trim $text] \n] end]
} -result {4 1 1 {result: fail}}

test icarus-5.7 "a record of passing runs passes, and one of no run fails" -body {
    set good [pair_run min [case icarus_pair.sdf]]
    list [lindex [split [string trim [fd::icarus::report [list $good]]] \n] end] \
        [lindex [split [string trim [fd::icarus::report {}]] \n] end]
} -result {{result: pass} {result: fail}}

test icarus-5.8 "a run without iverilog on the PATH fails" -setup {
    set saved_path $env(PATH)
    set env(PATH) [makeDirectory empty_path]
    array unset ::auto_execs
} -body {
    set run [pair_run max [case icarus_pair.sdf]]
    list [dict get $run verdict] [dict get $run failures]
} -cleanup {
    set env(PATH) $saved_path
    array unset ::auto_execs
} -result {fail {{iverilog is not on the PATH}}}

# Command line

# Run the command line and return its exit status and output
proc command {args} {
    set status [catch {exec [info nameofexecutable] [file join [fd::root] bin forgedelay] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

test icarus-7.1 "a model folder that does not exist fails the command and its record" -setup {
    set out [makeDirectory command_no_models]
} -body {
    list {*}[command icarus -set cold -out $out] [fd::slurp [file join $out checks annotation.txt]]
} -cleanup {
    file delete -force $out
} -match glob -result {1 {icarus: failed: model folder */command_no_models/verilog not found} {failed: model folder */command_no_models/verilog not found
result: fail
}}

test icarus-7.2 "-models must name a folder" -body {
    command icarus -models [file join [temporaryDirectory] absent_models]
} -match glob -result {1 {forgedelay: -models: */absent_models is not a folder}}

test icarus-7.3 "a set whose Icarus copy is missing fails both its runs and the command" -setup {
    set out [makeDirectory command_no_sdf]
} -body {
    lassign [command icarus -set hot -out $out -models [case icarus_models]] status output
    list $status [regexp -all -line {^icarus: hot (MAXIMUM|MINIMUM) \(unknown\): 0 edges, 1 failures, FAIL$} $output] \
        [lindex [split [string trim [fd::slurp [file join $out checks annotation.txt]]] \n] end]
} -cleanup {
    file delete -force $out
} -result {1 2 {result: fail}}

test icarus-7.4 "a set's two runs pass and write their edges, printing one line a run" -setup {
    set out [makeDirectory command_cold]
    foreach name {sdf/iso_wall_cold_icarus.sdf design/iso_wall_mapped.v} {
        set source [file join [fd::root] build $name]
        if {![file exists $source]} {
            error "$source is missing: run make sdf first"
        }
        file mkdir [file join $out [file dirname $name]]
        file copy $source [file join $out $name]
    }
} -body {
    lassign [command icarus -set cold -out $out -models [case icarus_models]] status output
    puts $output
    list $status [regexp -all -line {^icarus: cold (MAXIMUM|MINIMUM) \((ss|ff)_n40C_1v(60|95)\): [1-9][0-9]* edges, 0 failures, pass$} $output] \
        [file exists [file join $out sim icarus cold_max edges.txt]] [file exists [file join $out sim icarus cold_min edges.txt]] \
        [lindex [split [string trim [fd::slurp [file join $out checks annotation.txt]]] \n] end]
} -cleanup {
    file delete -force $out
} -result {0 2 1 1 {result: pass}}

# Timed paths of the test design

# Field of one edge on the first SDF line that holds a key, after a start
proc entry {text key field edge {start 0}} {
    set at [string first $key $text $start]
    if {$at < 0} {
        error "the SDF has no '$key'"
    }
    set line [lindex [split [string range $text $at end] \n] 0]
    set triples [regexp -all -inline {\(([-0-9.]+):([-0-9.]+):([-0-9.]+)\)} $line]
    if {[llength $triples] != 8} {
        error "'$line' does not hold a rise and a fall triple"
    }
    set index [expr {[dict get {rise 0 fall 4} $edge] + [dict get {min 1 max 3} $field]}]
    return [lindex $triples $index]
}

# Entries of the data1 to held1 path in one field of an SDF
proc hand_entries {text field edge} {
    return [list \
        [entry $text "(INTERCONNECT data1 u_iso1/A " $field $edge] \
        [entry $text "(IOPATH A X " $field $edge [string first "(INSTANCE u_iso1)" $text]] \
        [entry $text "(INTERCONNECT u_iso1/X held1 " $field $edge]]
}

foreach name {cold hot} {
    foreach field {max min} {
        test icarus-6.$name.$field "the $name set's $field field times data1 to held1 as the hand sum of its SDF entries" -body {
            set root [fd::root]
            set sdf [file join $root build sdf iso_wall_${name}_icarus.sdf]
            set netlist [file join $root build design iso_wall_mapped.v]
            foreach path [list $sdf $netlist] {
                if {![file exists $path]} {
                    error "$path is missing: run make sdf first"
                }
            }
            puts "running Icarus on the test design with the $name set's $field field"
            set run [fd::icarus::run $name $field [dict create sdf $sdf netlist $netlist models $models \
                stimulus [file join $root design iso_wall_stimulus.tcl] folder [file join $work ${name}_$field]]]
            if {[dict get $run verdict] ne "pass"} {
                error "the run failed: [join [dict get $run failures] {; }]"
            }
            set edges [fd::stimulus::read_edges [file join [dict get $run folder] edges.txt]]
            set events [dict get [fd::stimulus::read [file join $root design iso_wall_stimulus.tcl] \
                {sleep sleep_n data0 data1 data2 data3 data4 data5}] events]
            set text [fd::slurp $sdf]

            # Compare the first held1 edge after each data1 event, within 1 ps
            # and half a ps of rounding for each entry
            set results {}
            foreach event $events {
                if {[dict get $event port] ne "data1"} {
                    continue
                }
                set edge [dict get $event edge]
                set start [dict get $event time]
                set found [lsearch -inline -exact -index 0 [lmap item $edges {
                    if {[lindex $item 2] <= $start || [lindex $item 1] ne $edge} continue
                    set item
                }] held1]
                if {$found eq ""} {
                    error "no held1 $edge after data1 at $start ns"
                }
                set entries [hand_entries $text $field $edge]
                set total [tcl::mathop::+ {*}$entries]
                set delay [expr {[lindex $found 2] - $start}]
                set limit [expr {0.001 + 0.0005 * [llength $entries]}]
                puts [format "%s %s: held1 %s %.3f ps after data1, hand sum %.3f ps (%s)" $name $field $edge \
                    [expr {$delay * 1000}] [expr {$total * 1000}] [join $entries " + "]]
                lappend results $edge [expr {abs($delay - $total) <= $limit}]
            }
            set results
        } -result {rise 1 fall 1}
    }
}

cleanupTests
