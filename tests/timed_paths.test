# Timed-path check tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::timed_paths
package require forgedelay::compare

set cases [file join [fd::root] tests cases timed]
set stimulus [fd::stimulus::read [file join $cases stimulus.tcl] {a b}]
set routes {{a x} {b y}}

# Edges of the made-up design: a to x follows, b to y inverts
set spice {{x rise 2.300} {y rise 4.250} {x fall 6.310} {y fall 8.200}}

# Scale each delay from its event by a factor
proc scaled {edges factors} {
    set result {}
    foreach edge $edges factor $factors {
        lassign $edge output direction time
        set event [expr {2.0 * floor($time / 2.0)}]
        lappend result [list $output $direction [expr {$event + $factor * ($time - $event)}]]
    }
    return $result
}

proc errors {result} {
    lmap row [dict get $result rows] {format %.4f [dict get $row error]}
}

test timed_paths-1 "edges 5 % late pass, each timed from its own event" -body {
    set result [fd::timed_paths::compare $stimulus $routes [scaled $spice {1.05 1.05 1.05 1.05}] $spice]
    list [errors $result] [dict get $result failures] \
        [lmap row [dict get $result rows] {format %.3f [dict get $row spice]}]
} -result {{0.0500 0.0500 0.0500 0.0500} {} {0.300 0.250 0.310 0.200}}

test timed_paths-2 "a path just past 10 % late fails" -body {
    set result [fd::timed_paths::compare $stimulus $routes [scaled $spice {1.1002 1.0 1.0 1.0}] $spice]
    dict get $result failures
} -match glob -result {{event 1, a rise to x rise: Icarus 0.3301 ns against ngspice 0.3000 ns, +10.02 %, beyond 10 %}}

test timed_paths-3 "a path just past 10 % early fails, and one just inside passes" -body {
    set result [fd::timed_paths::compare $stimulus $routes [scaled $spice {0.8998 0.9002 1.0 1.0}] $spice]
    dict get $result failures
} -match glob -result {{event 1, a rise to x rise: * -10.02 %, beyond 10 %}}

test timed_paths-4 "the worst path is the larger error in either order" -body {
    set first [fd::timed_paths::compare $stimulus $routes [scaled $spice {1.03 0.93 1.0 1.0}] $spice]
    set second [fd::timed_paths::compare $stimulus $routes [scaled $spice {0.93 1.03 1.0 1.0}] $spice]
    list [dict get $first worst] [dict get $second worst]
} -result {1 0}

test timed_paths-4b "unequal paths fail on the one past the bound in either order, and it is the worst" -body {
    set results {}
    foreach factors {{1.12 0.97 1.0 1.0} {0.97 1.12 1.0 1.0}} {
        set result [fd::timed_paths::compare $stimulus $routes [scaled $spice $factors] $spice]
        set worst [lindex [dict get $result rows] [dict get $result worst]]
        lappend results [llength [dict get $result failures]] [format %.2f [dict get $worst error]] [dict get $worst event]
    }
    set results
} -result {1 0.12 1 1 0.12 2}

test timed_paths-5 "an edge missing from the Icarus run fails" -body {
    set result [fd::timed_paths::compare $stimulus $routes [lrange $spice 0 2] $spice]
    dict get $result failures
} -result {{event 4, b rise to y fall: Icarus has 0 edges and ngspice 1, not one each} {the path from b to y fall is not timed by the stimulus}}

test timed_paths-6 "an edge missing from the ngspice run fails" -body {
    set result [fd::timed_paths::compare $stimulus $routes $spice [lrange $spice 1 end]]
    dict get $result failures
} -result {{event 1, a rise to x rise: Icarus has 1 edges and ngspice 0, not one each} {the path from a to x rise is not timed by the stimulus}}

test timed_paths-7 "two edges of one output after one event fail" -body {
    set result [fd::timed_paths::compare $stimulus $routes $spice [linsert $spice 1 {x rise 2.9}]]
    dict get $result failures
} -result {{event 1, a rise to x rise: Icarus has 1 edges and ngspice 2, not one each} {the path from a to x rise is not timed by the stimulus}}

test timed_paths-8 "an edge with no timed path from its event's input fails" -body {
    set extra [linsert $spice 1 {x fall 4.5}]
    set result [fd::timed_paths::compare $stimulus $routes $extra $extra]
    dict get $result failures
} -result {{event 2, b fall to x fall: no timed path joins b to x}}

test timed_paths-9 "an edge before the first event fails" -body {
    fd::timed_paths::compare $stimulus $routes [linsert $spice 0 {x fall 0.1}] $spice
} -returnCodes error -result {Icarus: x fall at 0.1 ns lies outside the events, from 2.0 to 10.0 ns}

test timed_paths-10 "a garbled or missing ngspice edge file fails the run and the check" -body {
    set folder [file join [temporaryDirectory] timed]
    file mkdir $folder/icarus/cold_max $folder/icarus/cold_min $folder/spice/ss_n40C_1v60 $folder/spice/ff_n40C_1v95
    fd::stimulus::write_edges $folder/icarus/cold_max/edges.txt run $spice
    fd::stimulus::write_edges $folder/icarus/cold_min/edges.txt run $spice
    file copy [file join $cases edges_garbled.txt] $folder/spice/ss_n40C_1v60/edges.txt
    set result [fd::timed_paths::check $stimulus $routes [fd::timed_paths::runs cold] \
        $folder/icarus $folder/spice $folder/timed_paths.txt]
    list [dict get $result pass] \
        [lmap {name run} [dict get $result results] {string map [list [fd::relative $folder] FOLDER] [dict get $run failures]}] \
        [fd::verdict $folder/timed_paths.txt]
} -cleanup {
    file delete -force [file join [temporaryDirectory] timed]
} -result {0 {{{FOLDER/spice/ss_n40C_1v60/edges.txt:3: 'y falling 4.250000' is not OUTPUT rise|fall TIME_NS}} {{output edges FOLDER/spice/ff_n40C_1v95/edges.txt not found}}} fail}

test timed_paths-11 "a clean pair of runs passes and the report gives each path's error" -body {
    set folder [file join [temporaryDirectory] timed]
    file mkdir $folder/icarus/cold_max $folder/icarus/cold_min $folder/spice/ss_n40C_1v60 $folder/spice/ff_n40C_1v95
    foreach run {cold_max cold_min} corner {ss_n40C_1v60 ff_n40C_1v95} factor {1.02 0.97} {
        fd::stimulus::write_edges $folder/icarus/$run/edges.txt run [scaled $spice [lrepeat 4 $factor]]
        fd::stimulus::write_edges $folder/spice/$corner/edges.txt run $spice
    }
    set result [fd::timed_paths::check $stimulus $routes [fd::timed_paths::runs cold] \
        $folder/icarus $folder/spice $folder/timed_paths.txt]
    set text [fd::slurp $folder/timed_paths.txt]
    list [dict get $result pass] [fd::verdict $folder/timed_paths.txt] \
        [regexp -line {^\| 4 \| b rise \| y fall \| \+2\.00 \| -3\.00 \|$} $text]
} -cleanup {
    file delete -force [file join [temporaryDirectory] timed]
} -result {1 pass 1}

test timed_paths-12 "a report without a result line has no verdict" -body {
    set path [makeFile "# Timed paths\n| 1 | a rise |\n" cut.txt]
    list [fd::verdict $path] [fd::verdict [file join $cases nothere.txt]]
} -result {{} {}}

test timed_paths-13 "the test design has 15 timed paths, the latch's enable among them" -body {
    set folder [file join [temporaryDirectory] mapped]
    set liberty [file join [fd::root] liberty tt_025C_1v80 forgedelay_tt_025C_1v80.lib]
    set cells [fd::cells::load]
    set result [fd::design::build $liberty [fd::compare::cells $liberty] $cells $folder]
    set design_routes [fd::timed_paths::routes [dict get $result netlist] [dict get $result nets] $cells]
    list [llength $design_routes] [lsearch -all -inline -index 0 $design_routes sleep_n]
} -cleanup {
    file delete -force [file join [temporaryDirectory] mapped]
} -result {15 {{sleep_n captured} {sleep_n held1} {sleep_n held4}}}

test timed_paths-14 "the report section gives each run's worst path and the table of errors" -body {
    package require forgedelay::report
    set folder [file join [temporaryDirectory] timed]
    file mkdir $folder/icarus/cold_max $folder/icarus/cold_min $folder/spice/ss_n40C_1v60 $folder/spice/ff_n40C_1v95
    foreach run {cold_max cold_min} corner {ss_n40C_1v60 ff_n40C_1v95} factors {{1.02 1.0 1.0 1.0} {0.97 1.0 1.0 0.95}} {
        fd::stimulus::write_edges $folder/icarus/$run/edges.txt run [scaled $spice $factors]
        fd::stimulus::write_edges $folder/spice/$corner/edges.txt run $spice
    }
    fd::timed_paths::check $stimulus $routes [fd::timed_paths::runs cold] $folder/icarus $folder/spice $folder/timed_paths.txt
    fd::write_file $folder/annotation.txt "result: pass\n"
    fd::write_file $folder/mapping.txt "result: fail\n"
    set text [fd::report::timed_paths_section $folder/timed_paths.txt $folder/annotation.txt $folder/mapping.txt]
    list [regexp -all -inline -line {^- .*$} $text] [regexp -all -line {^\| [0-9]} $text] \
        [regexp -line {^Specify mapping check .*: fail\.$} $text]
} -cleanup {
    file delete -force [file join [temporaryDirectory] timed]
} -result {{{- cold MAXIMUM (ss_n40C_1v60): 4 path edges, the worst event 1, a rise to x rise, +2.00 %.} {- cold MINIMUM (ff_n40C_1v95): 4 path edges, the worst event 4, b rise to y fall, -5.00 %.}} 4 1}

test timed_paths-15 "the report section fails without a check's result line or the table of errors" -body {
    package require forgedelay::report
    set folder [file join [temporaryDirectory] timed]
    file mkdir $folder
    fd::write_file $folder/pass.txt "result: pass\n"
    fd::write_file $folder/cut.txt "# Timed paths\n"
    set results {}
    foreach {paths annotation} [list $folder/pass.txt $folder/cut.txt $folder/pass.txt $folder/nothere.txt $folder/cut.txt $folder/pass.txt] {
        catch {fd::report::timed_paths_section $paths $annotation $folder/pass.txt} message
        lappend results [string map [list [fd::relative $folder] FOLDER] $message]
    }
    set results
} -cleanup {
    file delete -force [file join [temporaryDirectory] timed]
} -result {{the timed-path section needs FOLDER/cut.txt with a result line; run make checks first} {the timed-path section needs FOLDER/nothere.txt with a result line; run make checks first} {the timed-path section needs FOLDER/cut.txt with a result line; run make checks first}}

cleanupTests
