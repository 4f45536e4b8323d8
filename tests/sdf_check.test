# SDF proof tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::sdf_check
package require forgedelay::design

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set fixtures [file join $here fixtures]
set work [makeDirectory sdf_check]

# Return the error code and message of a failing script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned: $message"
    }
    return [list [dict get $options -errorcode] $message]
}

# Replace one exact piece of a text, failing when it is absent
proc edited {text old new} {
    if {[string first $old $text] < 0} {
        error "'$old' is not in the text"
    }
    return [string map [list $old $new] $text]
}

# Error in ps, allowance in ps and verdict of one comparison
proc judged {value reference pct ps} {
    set row [fd::sdf_check::compare test $value $reference $pct $ps]
    list [format %.3f [expr {[dict get $row error] * 1000}]] [format %.3f [expr {[dict get $row limit] * 1000}]] \
        [dict get $row pass]
}

# Comparison limits
set value_pct $fd::sdf_check::value_pct
set value_ps $fd::sdf_check::value_ps
set sum_ps $fd::sdf_check::sum_ps

test sdf_check-1.1 "the allowance is 1 % of a large reference and 1 ps under a small one" -body {
    list $value_pct $value_ps [format %.4f [expr {[fd::sdf_check::allowance 0.5 $value_pct $value_ps] * 1000}]] \
        [format %.4f [expr {[fd::sdf_check::allowance 0.05 $value_pct $value_ps] * 1000}]] \
        [format %.4f [expr {[fd::sdf_check::allowance -0.5 $value_pct $value_ps] * 1000}]]
} -result {1.0 1.0 5.0000 1.0000 5.0000}

test sdf_check-1.2 "a value 5.01 ps from 0.5 ns fails and 4.99 ps passes, on either side" -body {
    list [judged 0.50501 0.5 $value_pct $value_ps] [judged 0.50499 0.5 $value_pct $value_ps] \
        [judged 0.49499 0.5 $value_pct $value_ps] [judged 0.49501 0.5 $value_pct $value_ps]
} -result {{5.010 5.000 0} {4.990 5.000 1} {-5.010 5.000 0} {-4.990 5.000 1}}

test sdf_check-1.3 "a value 1.01 ps from 50 ps fails and 0.99 ps passes, on the 1 ps floor" -body {
    list [judged 0.05101 0.05 $value_pct $value_ps] [judged 0.05099 0.05 $value_pct $value_ps] \
        [judged 0.04899 0.05 $value_pct $value_ps]
} -result {{1.010 1.000 0} {0.990 1.000 1} {-1.010 1.000 0}}

test sdf_check-1.4 "a path sum 0.0051 ps from its arrival fails and 0.0049 ps passes, on the 0.005 ps floor" -body {
    set rows [list [fd::sdf_check::compare sum 0.4000051 0.4 0.0 $sum_ps] [fd::sdf_check::compare sum 0.4000049 0.4 0.0 $sum_ps] \
        [fd::sdf_check::compare sum 0.3999949 0.4 0.0 $sum_ps]]
    lmap row $rows {
        list [format %.4f [expr {[dict get $row error] * 1000}]] [format %.4f [expr {[dict get $row limit] * 1000}]] [dict get $row pass]
    }
} -result {{0.0051 0.0050 0} {0.0049 0.0050 1} {-0.0051 0.0050 0}}

# Pick the worst row of each check
set row_small {what small check iopath value 0.101 reference 0.1 error 0.001 limit 0.002 pass 1}
set row_large {what large check iopath value 0.0985 reference 0.1 error -0.0015 limit 0.002 pass 1}
set row_field {what field check field field min value 0.2 reference 0.2 error 0.0 limit 0.000005 pass 1}

proc worst_of {rows} {
    set found {}
    dict for {kind row} [fd::sdf_check::worst $rows] {
        lappend found $kind [dict get $row what] [dict get $row share] [dict get $row count]
    }
    return $found
}

test sdf_check-2.1 "the worst row is the larger share of its allowance in either order, and both rows are counted" -body {
    list [worst_of [list $row_small $row_large]] [worst_of [list $row_large $row_small]]
} -result {{iopath large 0.75 2} {iopath large 0.75 2}}

test sdf_check-2.2 "a field row is kept apart under its field" -body {
    worst_of [list $row_small $row_field $row_large]
} -result {iopath large 0.75 2 {field min} field 0.0 1}

# Split a session's log
test sdf_check-3.1 "a log is split at its section lines" -body {
    set sections [fd::sdf_check::sections "reading x.lib\n== dcalc max a b\nline one\nline two\n== paths max\n\n== end\n"]
    list [dict keys $sections] [fd::sdf_check::section $sections "dcalc max a b"]
} -result {{{dcalc max a b} {paths max}} {line one
line two}}

test sdf_check-3.2 "a log cut short of its end line fails" -body {
    list [failure {fd::sdf_check::sections "== dcalc max a b\nline one\n== paths max\n"}] [failure {fd::sdf_check::sections ""}]
} -result {{FORGEDELAY {the OpenSTA log stops before its last section}} {FORGEDELAY {the OpenSTA log stops before its last section}}}

test sdf_check-3.3 "a missing section fails naming it" -body {
    set sections [fd::sdf_check::sections "== paths max\nx\n== end\n"]
    failure {fd::sdf_check::section $sections "paths min"}
} -result {FORGEDELAY {the OpenSTA log has no section 'paths min'}}

# Read report_edges as OpenSTA 3.1 prints it
set edges_text "u_sleep_buf/X -> u_iso2/SLEEP wire\n  ^ -> ^ 0.001579646:0.001579646\n  v -> v 0.001578993:0.001580112\n"

proc edges_of {text} {
    fd::sdf_check::edges $text u_sleep_buf/X u_iso2/SLEEP
}

test sdf_check-4.1 "a clean report_edges text gives both edges, min and max" -body {
    edges_of $edges_text
} -result {rise {min 0.001579646 max 0.001579646} fall {min 0.001578993 max 0.001580112}}

test sdf_check-4.2 "a garbled number fails" -body {
    failure {edges_of [edited $edges_text 0.001578993 0.00157x993]}
} -result {FORGEDELAY {report_edges: cannot read 'v -> v 0.00157x993:0.001580112' for the wire u_sleep_buf/X -> u_iso2/SLEEP}}

test sdf_check-4.3 "another wire's report fails" -body {
    failure {edges_of [edited $edges_text u_iso2/SLEEP u_iso3/SLEEP]}
} -result {FORGEDELAY {report_edges: expected the wire u_sleep_buf/X -> u_iso2/SLEEP, found u_sleep_buf/X -> u_iso3/SLEEP}}

test sdf_check-4.4 "a missing edge fails" -body {
    failure {edges_of [edited $edges_text "  v -> v 0.001578993:0.001580112\n" ""]}
} -result {FORGEDELAY {report_edges: the wire u_sleep_buf/X -> u_iso2/SLEEP has no fall edge}}

test sdf_check-4.5 "an empty text fails" -body {
    list [lindex [failure {edges_of ""}] 0] [lindex [failure {edges_of "\n\n"}] 0]
} -result {FORGEDELAY FORGEDELAY}

test sdf_check-4.6 "an edge line before the wire line, and an edge that changes direction, fail" -body {
    list [failure {edges_of "  ^ -> ^ 0.001:0.001\nu_sleep_buf/X -> u_iso2/SLEEP wire\n  v -> v 0.001:0.001"}] \
        [failure {edges_of [edited $edges_text "v -> v" "^ -> v"]}]
} -result {{FORGEDELAY {report_edges: cannot read '^ -> ^ 0.001:0.001' for the wire u_sleep_buf/X -> u_iso2/SLEEP}} {FORGEDELAY {report_edges: cannot read '^ -> v 0.001578993:0.001580112' for the wire u_sleep_buf/X -> u_iso2/SLEEP}}}

# Sum the SDF entries along each fixture path
#
# The fixture was written by OpenSTA under bc_wc from the wall SDF. The SDF
# reader takes only what the project's writer writes, and refuses the WIDTH
# check of the latch, so the line is dropped from every copy. No path uses it.
set wall_text [fd::slurp [file join $cases sta_wall.sdf]]
set width_line "      (WIDTH (posedge SLEEP_B) (0.501:0.602:0.703))\n"
set wall_text [edited $wall_text $width_line ""]
set fixture_paths [fd::sta::paths [fd::slurp [file join $fixtures sta_paths_sdf.txt]]]

# Write a copy of the wall SDF and read it
proc wall {name text} {
    fd::sdf_read::parse [fd::write_file [file join $::work $name.sdf] $text]
}

# Each path's row, or its failure
proc sums {parsed} {
    set found {}
    foreach path $::fixture_paths {
        if {[catch {fd::sdf_check::path_sum $parsed $path} row]} {
            lappend found [list failed $row]
            continue
        }
        lappend found [list [dict get $row what] [format %.4f [expr {[dict get $row error] * 1000}]] [dict get $row pass]]
    }
    return $found
}

test sdf_check-5.1 "the reader refuses the WIDTH check of the wall SDF" -body {
    lindex [failure {fd::sdf_read::parse [file join $cases sta_wall.sdf]}] 1
} -match glob -result {*unknown keyword WIDTH in TIMINGCHECK}

test sdf_check-5.2 "a step takes the min field on min paths and the max field on max paths, and the IOPATH's own edge" -body {
    set parsed [wall clean $wall_text]
    list [fd::sdf_check::step_value $parsed u_iso/A u_iso/X r r min] [fd::sdf_check::step_value $parsed u_iso/A u_iso/X r r max] \
        [fd::sdf_check::step_value $parsed u_iso/SLEEP u_iso/X f f max] \
        [fd::sdf_check::step_value $parsed u_buf/X u_iso/SLEEP f f min] [fd::sdf_check::step_value $parsed a u_iso/A r r max] \
        [fd::sdf_check::step_value $parsed u_latch/SLEEP_B u_latch/Q r f max]
} -result {0.301 0.303 0.312 0.028 0.015 0.406}

test sdf_check-5.3 "a latch output edge from the closing edge of its enable has no IOPATH" -body {
    failure {fd::sdf_check::step_value [wall clean $wall_text] u_latch/SLEEP_B u_latch/Q f r max}
} -result {FORGEDELAY {the SDF holds 0 IOPATH entries for u_latch/SLEEP_B to u_latch/Q (f to r)}}

test sdf_check-5.4 "every fixture path's arrival equals the sum of its SDF entries within 0.005 ps" -body {
    set found [sums [wall clean $wall_text]]
    foreach entry $found {
        puts "  $entry"
    }
    set failed [lsearch -all -inline -index end $found 0]
    list [llength $fixture_paths] [llength [lsearch -all -index 0 -glob $found "min path *"]] \
        [llength [lsearch -all -index 0 -glob $found "max path *"]] $failed
} -result {18 8 10 {}}

test sdf_check-5.5 "the max rise of u_iso A to X raised by 0.01 ps fails its one path" -body {
    set text [edited $wall_text "(IOPATH A X (0.301:0.302:0.303)" "(IOPATH A X (0.301:0.302:0.30301)"]
    set found [sums [wall raised $text]]
    lsearch -all -inline -index end $found 0
} -result {{{max path a to x (r), 3 steps} -0.0101 0}}

test sdf_check-5.6 "a path step with no INTERCONNECT or no IOPATH fails naming the step" -body {
    set no_wire [edited $wall_text "        (INTERCONNECT a u_iso/A (0.013:0.014:0.015) (0.016:0.017:0.018))\n" ""]
    set no_path [edited $wall_text "        (IOPATH A X (0.301:0.302:0.303) (0.304:0.305:0.306))\n" ""]
    list [lsort -unique [lsearch -all -inline -index 0 [sums [wall no_wire $no_wire]] failed]] \
        [lsort -unique [lsearch -all -inline -index 0 [sums [wall no_path $no_path]] failed]]
} -result {{{failed {the SDF holds no entry for the step a to u_iso/A}}} {{failed {the SDF holds 0 IOPATH entries for u_iso/A to u_iso/X (f to f)}} {failed {the SDF holds 0 IOPATH entries for u_iso/A to u_iso/X (r to r)}}}}

# Prove the cold set's SDF of the test design in OpenSTA
#
# The inputs are built by make sdf. A missing input fails the case, so that
# the proof is never left out unseen.
set build [file join [fd::root] build]
set design_folder [file join $build design]
set sdf_folder [file join $build sdf]

proc cold_inputs {} {
    set wires [fd::design::read_wires [file join [fd::root] design iso_wall_wires.tcl]]
    set needed [list [file join $::sdf_folder iso_wall_cold.sdf] [file join $::sdf_folder iso_wall_cold.liberty] \
        [file join $::design_folder iso_wall_mapped.v] [file join $::design_folder iso_wall.spef]]
    foreach path $needed {
        if {![file isfile $path]} {
            error "[fd::relative $path] is missing; run 'make sdf' first"
        }
    }
    set inputs [fd::sdf_check::inputs cold $::design_folder $::sdf_folder $wires]
    set libraries [fd::slurp [dict get $inputs liberty_record]]
    dict for {field path} $libraries {
        if {![file isfile $path]} {
            error "[fd::relative $path] of the $field field is missing; run 'make sdf' first"
        }
    }
    return [list $inputs $libraries]
}

test sdf_check-6.1 "the cold set's SDF passes its proof and field checks" -body {
    lassign [cold_inputs] inputs libraries
    set result [fd::sdf_check::check cold $inputs $libraries [file join $work clean]]
    dict for {kind row} [fd::sdf_check::worst [dict get $result rows]] {
        puts "  $kind: [dict get $row count] compared, worst [dict get $row what]: [fd::sdf_check::format_row $row]"
    }
    list [dict get $result verdict] [dict get $result failures] [expr {[dict get $result paths] > 0}]
} -result {pass {} 1}

test sdf_check-6.2 "the min rise of u_iso2 A to X raised by 2 ps fails naming that IOPATH" -body {
    lassign [cold_inputs] inputs libraries
    set text [fd::slurp [dict get $inputs sdf]]
    set pattern {(\(INSTANCE u_iso2\)\s+\(DELAY\s+\(ABSOLUTE\s+\(IOPATH A X \()([0-9.]+)(:)}
    if {![regexp $pattern $text -> before value after]} {
        error "no IOPATH A X of u_iso2 in [dict get $inputs sdf]"
    }
    set raised [format %.6f [expr {$value + 0.002}]]
    puts "  u_iso2 A to X min rise $value ns written as $raised ns"
    regsub $pattern $text "\\1$raised\\3" text
    dict set inputs sdf [fd::write_file [file join $work raised iso_wall_cold.sdf] $text]
    set result [fd::sdf_check::check cold $inputs $libraries [file join $work raised]]
    foreach failure [dict get $result failures] {
        puts "  failed: $failure"
    }
    list [dict get $result verdict] [lsort -unique [lmap failure [dict get $result failures] {lindex [split $failure :] 0}]]
} -result {fail {{IOPATH u_iso2/A to u_iso2/X rise, min} {IOPATH u_iso2/A to u_iso2/X rise, min field}}}

test sdf_check-7.1 "a report's verdict is its last result line, and none without one" -body {
    set pass [makeFile "| sum | 1 |\nresult: pass\n" verdict_pass.txt]
    set fail [makeFile "failed: sum\nresult: fail\n" verdict_fail.txt]
    set early [makeFile "result: pass\nfailed: written after the result\n" verdict_early.txt]
    set none [makeFile "| sum | 1 |\n" verdict_none.txt]
    lmap path [list $pass $fail $early $none [file join [temporaryDirectory] verdict_missing.txt]] {
        fd::verdict $path
    }
} -result {pass fail {} {} {}}

cleanupTests
