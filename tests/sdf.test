# SDF writer tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::sdf
package require forgedelay::cells
package require forgedelay::compare
package require forgedelay::kit
package require forgedelay::characterise

set committed [file join [fd::root] liberty]
proc committed_library {corner} {
    return [file join $::committed $corner forgedelay_$corner.lib]
}
proc set_paths {name} {
    set paths {}
    dict for {field corner} [fd::sdf::set_corners $name] {
        dict set paths $field [committed_library $corner]
    }
    return $paths
}

# Map the design once with the committed tt Liberty
set folder [makeDirectory sdf]
puts "mapping the test design into $folder"
set built [fd::design::build [committed_library tt_025C_1v80] \
    [fd::compare::cells [committed_library tt_025C_1v80]] [fd::cells::load] [file join $folder design]]
set design [fd::sdf::read_design [dict get $built mapped] [dict get $built spef] \
    [file join [fd::root] design iso_wall_wires.tcl]]
puts "writing the cold set from liberty/"
set cold [fd::sdf::write cold $design [set_paths cold] [file join $folder cold] date "2026-12-21 00:00:00"]
fd::sdf::write cold $design [set_paths cold] [file join $folder cold] date "2026-12-21 00:00:00" for icarus

# Timing entry of one arc in one field
proc entry {result field instance from} {
    foreach entry [dict get $result timings $field iopaths] {
        if {[dict get $entry instance] eq $instance && [dict get $entry from] eq $from} {
            return $entry
        }
    }
    error "no arc from $from at $instance"
}

# Hand calculation: data2 drives u_iso2/A at the design's input slew, and
# u_iso2/X carries the wire's 0.005 pF, the output port's 0.005 pF and the
# level shifter's A rise_capacitance. The four entries around that point
# are interpolated along the load, then along the slew.
test sdf-1 "the isobufsrc_8 A to X rise delay equals a hand calculation from its four table entries" -body {
    set library [fd::libtiming::read [committed_library tt_025C_1v80]]
    set cap [dict get $library cells sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 pins A rise_capacitance]
    set slew 0.1
    set load [expr {0.0012 + 0.0024 + 0.0014 + 0.005 + $cap}]
    set arc [lsearch -inline -index 3 [lmap arc [dict get $library cells sky130_fd_sc_hd__lpflow_isobufsrc_8 arcs] {
        list [dict get $arc tables] [dict get $arc type] [dict get $arc when] [dict get $arc related]
    }] A]
    set table [dict get [lindex $arc 0] cell_rise]
    lassign [dict get $table index_1] -> -> s0 s1
    lassign [dict get $table index_2] -> -> -> c0 c1
    set rows [dict get $table values]
    set v00 [lindex $rows 2 3]
    set v01 [lindex $rows 2 4]
    set v10 [lindex $rows 3 3]
    set v11 [lindex $rows 3 4]
    puts "slews $s0 $s1, loads $c0 $c1, entries $v00 $v01 $v10 $v11, point ($slew, $load)"
    if {!($s0 < $slew && $slew < $s1 && $c0 < $load && $load < $c1)} {
        error "the point ($slew, $load) is not inside the cell the hand calculation takes"
    }
    set along [expr {($load - $c0) / ($c1 - $c0)}]
    set low [expr {$v00 + ($v01 - $v00) * $along}]
    set high [expr {$v10 + ($v11 - $v10) * $along}]
    set hand [expr {$low + ($high - $low) * ($slew - $s0) / ($s1 - $s0)}]
    set written [dict get [entry $cold typ u_iso2 A] delay rise]
    puts [format "hand %.6f ns, writer %.6f ns" $hand $written]
    list [format %.9f [dict get [entry $cold typ u_iso2 A] load rise]] [format %.9f $load] [expr {abs($written - $hand) < 1e-9}]
} -match glob -result {* * 1}

test sdf-1b "the hand calculation's load is the one the writer took" -body {
    set library [fd::libtiming::read [committed_library tt_025C_1v80]]
    set cap [dict get $library cells sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 pins A rise_capacitance]
    expr {abs([dict get [entry $cold typ u_iso2 A] load rise] - (0.01 + $cap)) < 1e-12}
} -result 1

# Second simulation: the clamp arc of u_iso2 at tt, with SLEEP ramped at the
# slews the writer gives that pin and X loaded as the writer loads it
test sdf-2 "the isobufsrc_8 SLEEP to X typ delays agree with an ngspice run at the instance's slews and load" -body {
    set entry [entry $cold typ u_iso2 SLEEP]
    set cell sky130_fd_sc_hd__lpflow_isobufsrc_8
    set fall_ramp [expr {[dict get $entry input_slew rise] / 0.6}]
    set rise_ramp [expr {[dict get $entry input_slew fall] / 0.6}]
    set load [dict get $entry load rise]
    if {abs([dict get $entry load fall] / $load - 1) > 1e-3} {
        error "the rise and fall loads differ by more than 0.1 %, so one capacitor cannot stand for both"
    }
    set models [dict get [fd::kit::paths] models]
    set netlist [fd::char::netlist_path $cell]
    set deck [subst -nocommands {second simulation of u_iso2 SLEEP to X
.lib "$models" tt
.temp 25
.option gmin=1e-15
.include "$netlist"
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
va a 0 1.8
vsleep sleep 0 pulse(1.8 0 0.2n ${fall_ramp}n ${rise_ramp}n 3n 10n)
xcell a sleep vgnd vnb vpb vpwr x $cell
cx x 0 ${load}p
.tran 0.5p 8n 0 0.5p
.meas tran second_rise trig v(sleep) val=0.9 fall=1 targ v(x) val=0.9 rise=1
.meas tran second_fall trig v(sleep) val=0.9 rise=1 targ v(x) val=0.9 fall=1
.end
}]
    set path [file join $folder second.sp]
    fd::write_file $path $deck
    puts "running ngspice on $path"
    catch {exec ngspice -b $path 2>@1} log
    set results {}
    foreach edge {rise fall} {
        if {![regexp "second_$edge\\s+=\\s+(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "the deck printed no second_$edge:\n$log"
        }
        set simulated [expr {$value * 1e9}]
        set written [dict get $entry delay $edge]
        set limit [expr {max(0.05 * $simulated, 0.002)}]
        puts [format "%s: SDF %.2f ps, ngspice %.2f ps, allowance %.2f ps" $edge [expr {$written * 1e3}] \
            [expr {$simulated * 1e3}] [expr {$limit * 1e3}]]
        lappend results [expr {abs($written - $simulated) <= $limit}]
    }
    set results
} -result {1 1}

# The swapped edge would be caught: the two delays lie a factor of 2 apart
test sdf-2b "the clamp arc's rise and fall delays differ by more than the allowance of sdf-2" -body {
    set entry [entry $cold typ u_iso2 SLEEP]
    expr {[dict get $entry delay rise] > 1.5 * [dict get $entry delay fall]}
} -result 1

test sdf-3 "a set whose ss Liberty lacks one constraint table is refused, naming the table" -body {
    set text [fd::slurp [committed_library ss_n40C_1v60]]
    set start [string first "timing_type : hold_falling;" $text]
    set from [string first "fall_constraint" $text $start]
    set to [expr {[string first "\}" $text $from] + 1}]
    set path [file join $folder lacking ss_n40C_1v60.lib]
    fd::write_file $path [string replace $text $from $to ""]
    set paths [dict replace [set_paths cold] max $path]
    fd::sdf::write cold $design $paths [file join $folder lacking]
} -returnCodes error -match glob -result {set cold: its corners differ in their timing groups*ss_n40C_1v60 lacks sky130_fd_sc_hd__lpflow_inputisolatch_1 *hold_falling*fall_constraint*}

test sdf-4 "a set whose corner is not written is refused, naming the corner" -body {
    set paths [dict replace [set_paths hot] max [file join $folder none forgedelay_ss_100C_1v60.lib]]
    fd::sdf::write hot $design $paths [file join $folder none]
} -returnCodes error -match glob -result {set hot: the max field's corner ss_100C_1v60 is not written*}

test sdf-5 "a library of the wrong corner in a field is refused" -body {
    set paths [dict replace [set_paths cold] max [committed_library ss_100C_1v60]]
    fd::sdf::write cold $design $paths [file join $folder swapped]
} -returnCodes error -match glob -result {set cold: *forgedelay_ss_100C_1v60.lib is corner ss_100C_1v60, but the max field needs ss_n40C_1v60}

test sdf-6 "an unknown set is refused" -body {
    fd::sdf::set_corners warm
} -returnCodes error -result {unknown corner set 'warm', expected one of: cold, hot}

test sdf-7 "the header gives each set's own corners" -body {
    set hot [fd::sdf::write hot $design [set_paths hot] [file join $folder hot] date "2026-12-21 00:00:00"]
    set lines {}
    foreach result [list $cold $hot] {
        set text [fd::slurp [dict get $result sdf]]
        foreach key {VOLTAGE PROCESS TEMPERATURE TIMESCALE SDFVERSION DIVIDER} {
            regexp "\\($key (\[^)\]+)\\)" $text -> value
            lappend lines $key $value
        }
    }
    set lines
} -result {VOLTAGE 1.95:1.80:1.60 PROCESS {"ff:tt:ss"} TEMPERATURE -40:25:-40 TIMESCALE 1ns SDFVERSION {"3.0"} DIVIDER / VOLTAGE 1.95:1.80:1.60 PROCESS {"ff:tt:ss"} TEMPERATURE 100:25:100 TIMESCALE 1ns SDFVERSION {"3.0"} DIVIDER /}

test sdf-8 "a negative hold is written as 0, reported, and kept signed in the record" -body {
    set negatives [dict get $cold negatives]
    set row [lsearch -inline -index 3 [lmap row $negatives {list [dict get $row field] [dict get $row kind] [dict get $row data] [dict get $row value]}] *]
    set text [fd::slurp [dict get $cold sdf]]
    regexp {\(HOLD \(negedge D\) \(negedge SLEEP_B\) \(([^)]+)\)\)} $text -> triple
    set typ [lindex [lmap row $negatives {
        expr {[dict get $row field] eq "typ" && [dict get $row kind] eq "HOLD" && [dict get $row data] eq "negedge D" ? [dict get $row value] : [continue]}
    }] 0]
    list [lindex [split $triple :] 1] [expr {$typ < 0}] [string match "*| u_latch | HOLD | negedge D | negedge SLEEP_B | typ |*" [fd::slurp [dict get $cold record]]]
} -result {0.000000 1 1}

test sdf-9 "the Icarus copy writes COND as a plain IOPATH and leaves out TIMINGCHECK" -body {
    set text [fd::slurp [dict get $cold icarus]]
    list [regexp {COND} $text] [regexp {TIMINGCHECK} $text] [regexp {\(IOPATH SLEEP X } $text] [regexp {\(IOPATH A X } $text]
} -result {0 0 1 1}

test sdf-10 "an arc whose condition leaves one other input free has more than one enabling state" -body {
    set library [dict create cells [dict create three [dict create pins [dict create \
        A {direction input} B {direction input} SLEEP {direction input} X {direction output}]]]]
    list [fd::sdf::single_state $library three {related SLEEP when A}] \
        [fd::sdf::single_state $library three {related SLEEP when A&!B}] \
        [fd::sdf::single_state $library three {related SLEEP when !B&A}] \
        [fd::sdf::single_state $library three {related SLEEP when A|B}] \
        [fd::sdf::single_state $library three {related SLEEP when A&A}]
} -result {0 1 1 0 0}

test sdf-11 "a load past max_capacitance is an error" -body {
    set library [fd::libtiming::read [committed_library tt_025C_1v80]]
    dict set library cells sky130_fd_sc_hd__lpflow_isobufsrc_8 pins X max_capacitance 0.0156
    fd::sdf::timing $design $library max
} -returnCodes error -match glob -result {tt_025C_1v80: instance u_iso* (sky130_fd_sc_hd__lpflow_isobufsrc_8) arc * to X: the rise load 0.015619 pF is past max_capacitance 0.0156 pF}

test sdf-12 "a load just below max_capacitance is written" -body {
    set library [fd::libtiming::read [committed_library tt_025C_1v80]]
    dict set library cells sky130_fd_sc_hd__lpflow_isobufsrc_8 pins X max_capacitance 0.01562
    dict exists [fd::sdf::timing $design $library max] iopaths
} -result 1

test sdf-13 "the max field keeps the greater slew of two arcs at one pin and the min field the lesser" -body {
    set library [fd::libtiming::read [committed_library tt_025C_1v80]]
    set results {}
    foreach rule {max min} {
        set timing [fd::sdf::timing $design $library $rule]
        set slews {}
        foreach entry [dict get $timing iopaths] {
            if {[dict get $entry instance] eq "u_iso2"} {
                lappend slews [dict get $entry slew rise]
            }
        }
        set kept [dict get $timing slews u_shift2/A rise]
        lappend results [expr {$kept == [tcl::mathfunc::$rule {*}$slews]}] [expr {[lindex $slews 0] != [lindex $slews 1]}]
    }
    set results
} -result {1 1 1 1}

test sdf-14 "a merge that keeps the first arc's slew whichever is greater would differ" -body {
    set library [fd::libtiming::read [committed_library tt_025C_1v80]]
    set timing [fd::sdf::timing $design $library max]
    set first [lindex [lmap entry [dict get $timing iopaths] {
        expr {[dict get $entry instance] eq "u_iso2" ? [dict get $entry slew rise] : [continue]}
    }] 0]
    expr {$first != [dict get $timing slews u_shift2/A rise]}
} -result 1

test sdf-15 "fields out of order are reported and kept in their own positions" -body {
    set rows [dict get $cold disorder]
    set row [lindex $rows 0]
    lassign [lindex $row 1] low typical high
    list [expr {[llength $rows] > 0}] [expr {!($low <= $typical && $typical <= $high)}] \
        [string match "*[fd::sdf::format_value $low]:[fd::sdf::format_value $typical]:[fd::sdf::format_value $high]*" [fd::slurp [dict get $cold sdf]]]
} -result {1 1 1}

test sdf-16 "each field of an IOPATH is its own corner's value" -body {
    set results {}
    foreach field {min typ max} {
        set library [fd::libtiming::read [dict get [set_paths cold] $field]]
        set rule [expr {$field eq "min" ? "min" : "max"}]
        set timing [fd::sdf::timing $design $library $rule]
        set own [lindex [lmap entry [dict get $timing iopaths] {
            expr {[dict get $entry instance] eq "u_latch" && [dict get $entry from] eq "D" ? [dict get $entry delay fall] : [continue]}
        }] 0]
        lappend results [expr {$own == [dict get [entry $cold $field u_latch D] delay fall]}]
    }
    set results
} -result {1 1 1}

test sdf-17 "a setup takes max slews and a hold min slews in every field" -body {
    set library [fd::libtiming::read [committed_library ff_n40C_1v95]]
    set by_max [fd::sdf::timing $design $library max]
    set by_min [fd::sdf::timing $design $library min]
    set field [fd::sdf::field_timing $design $library min]
    set results {}
    foreach {kind source} [list SETUP $by_max HOLD $by_min] {
        foreach entry [dict get $field checks] {
            if {[dict get $entry kind] ne $kind} {
                continue
            }
            set keys [dict filter $entry key kind data_edge]
            lappend results [expr {[dict get $entry value] == [dict get [fd::sdf::find [dict get $source checks] $keys] value]}]
        }
    }
    set results
} -result {1 1 1 1}

test sdf-18 "an input pin on no net of the SPEF fails, naming it" -body {
    set library [fd::libtiming::read [committed_library tt_025C_1v80]]
    set broken $design
    dict set broken spef_nets [dict remove [dict get $design spef_nets] data2]
    fd::sdf::timing $broken $library max
} -returnCodes error -result {tt_025C_1v80: instance u_iso2 pin A lies on no net of the SPEF}

test sdf-19 "the Icarus copy is written on its own, and only for icarus" -body {
    set only [file join $folder only]
    fd::sdf::write cold $design [set_paths cold] $only for icarus
    set written [lsort [lmap path [glob -directory $only *] {file tail $path}]]
    list $written [catch {fd::sdf::write cold $design [set_paths cold] $only for vcs} message] $message
} -result {iso_wall_cold_icarus.sdf 1 {set cold: no SDF copy for 'vcs', only for icarus}}

cleanupTests
