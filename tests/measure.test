# Measurement parser tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::measure

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set fixtures [file join $here fixtures]

# Make a scratch folder
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# Return the error code and message of a failing script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned: $message"
    }
    return [list [dict get $options -errorcode] $message]
}

set two {0 {cell_rise cell_fall} 1 {cell_rise cell_fall}}
set clean {Circuit: parser case
fd 0 cell_rise = 6.02994E-11
fd 0 cell_fall = 8.21781E-11
No. of Data Rows : 418
fd 1 cell_rise = 6.79499E-11
fd 1 cell_fall = 8.87991E-11
fd end 2
Note: Simulation executed from .control section}

# Replace one line of the clean log
proc clean_with {old new} {
    global clean
    return [string map [list $old $new] $clean]
}

test measure-1 "a clean log with two points parses" -body {
    fd::measure::parse $clean $two
} -result {0 {cell_rise 6.02994E-11 cell_fall 8.21781E-11} 1 {cell_rise 6.79499E-11 cell_fall 8.87991E-11}}

test measure-2 "a capacitance log written by ngspice 45 parses" -body {
    fd::measure::parse [fd::slurp [file join $fixtures measure_capacitance.log]] \
        {0 {charge_rise charge_fall} 1 {charge_rise charge_fall}}
} -result {0 {charge_rise -1.94008E-15 charge_fall 1.90105E-15} 1 {charge_rise -1.97494E-15 charge_fall 1.97494E-15}}

set fourPoints {
    0 {cell_rise rise_transition} 1 {cell_rise rise_transition}
    2 {cell_rise rise_transition} 3 {cell_rise rise_transition}
}

test measure-3 "a failed .measure in a stored ngspice log names the measure and the point" -body {
    set path [file join $cases measure_failed.log]
    failure {fd::measure::parse [fd::slurp $path] $fourPoints $path}
} -match glob -result {FORGEDELAY {*measure_failed.log: .measure cell_rise failed at point 3}}

test measure-4 "a failed .measure fails when ngspice runs the deck now" -body {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set log [file join $scratch measure_failed.log]
    set exit [catch {exec ngspice -b [file join $cases measure_failed.sp] >& $log}]
    list $exit [failure {fd::measure::parse [fd::slurp $log] $fourPoints now}]
} -result {0 {FORGEDELAY {now: .measure cell_rise failed at point 3}}}

test measure-5 "a log that still holds an ngspice error fails, even with the failed point cut out" -body {
    set text [fd::slurp [file join $cases measure_failed.log]]
    set kept [join [lsearch -all -inline -not -glob [split $text \n] "fd 3 *"] \n]
    catch {fd::measure::parse [string map {"fd end 4" "fd end 3"} $kept] \
        [dict remove $fourPoints 3]} message
    set message
} -match glob -result {log: ngspice reported 'Error: measure*out of interval'}

test measure-5b "the good points of that log hold the values ngspice printed" -body {
    set text [fd::slurp [file join $cases measure_failed.log]]
    set kept [join [lsearch -all -inline -not -regexp [split $text \n] {^fd 3 |^Error|failed!$}] \n]
    fd::measure::parse [string map {"fd end 4" "fd end 3"} $kept] \
        [dict remove $fourPoints 3]
} -result {0 {cell_rise 9.68912E-12 rise_transition 3.15165E-11} 1 {cell_rise 7.03551E-11 rise_transition 1.38666E-10} 2 {cell_rise 6.93251E-10 rise_transition 1.38629E-09}}

test measure-6 "a value with trailing text is not a number" -body {
    failure {fd::measure::parse [clean_with "= 8.87991E-11" "= 8.87991E-11 targ= 1.2E-10"] $two}
} -result {FORGEDELAY {log line 6: cell_fall at point 1 is '8.87991E-11 targ= 1.2E-10', not a number}}

test measure-7 "a NaN value is not a number" -body {
    failure {fd::measure::parse [clean_with "= 6.02994E-11" "= nan"] $two}
} -result {FORGEDELAY {log line 2: cell_rise at point 0 is 'nan', not a number}}

test measure-8 "a result line with a word for its point does not parse" -body {
    failure {fd::measure::parse [clean_with "fd 1 cell_rise" "fd one cell_rise"] $two}
} -result {FORGEDELAY {log line 5: unparsed result line 'fd one cell_rise = 6.79499E-11'}}

test measure-9 "a result line without an equals sign does not parse" -body {
    failure {fd::measure::parse [clean_with "fd 0 cell_fall = " "fd 0 cell_fall "] $two}
} -result {FORGEDELAY {log line 3: unparsed result line 'fd 0 cell_fall 8.21781E-11'}}

test measure-10 "an 'fd end' line without a count does not parse" -body {
    failure {fd::measure::parse [clean_with "fd end 2" "fd end"] $two}
} -result {FORGEDELAY {log line 7: unparsed result line 'fd end'}}

test measure-11 "a value printed twice fails" -body {
    failure {fd::measure::parse [clean_with "fd 1 cell_fall" "fd 0 cell_rise = 6.1E-11\nfd 1 cell_fall"] $two}
} -result {FORGEDELAY {log line 6: cell_rise at point 0 is printed twice}}

test measure-12 "a log cut off before 'fd end' fails" -body {
    failure {fd::measure::parse [clean_with "fd end 2" ""] $two sweep.log}
} -result {FORGEDELAY {sweep.log: no 'fd end' line, so the run did not finish}}

test measure-13 "an empty log fails" -body {
    failure {fd::measure::parse "" $two}
} -result {FORGEDELAY {log: no 'fd end' line, so the run did not finish}}

test measure-14 "'fd end' one short of the expected count fails" -body {
    failure {fd::measure::parse [clean_with "fd end 2" "fd end 1"] $two}
} -result {FORGEDELAY {log: the deck ended after 1 points, 2 expected}}

test measure-15 "'fd end' one past the expected count fails" -body {
    failure {fd::measure::parse [clean_with "fd end 2" "fd end 3"] $two}
} -result {FORGEDELAY {log: the deck ended after 3 points, 2 expected}}

test measure-16 "an expected name that was never printed fails" -body {
    failure {fd::measure::parse [clean_with "fd 1 cell_fall = 8.87991E-11" ""] $two}
} -result {FORGEDELAY {log: .measure cell_fall failed at point 1 (no value printed)}}

test measure-17 "an expected point that was never printed fails" -body {
    set text [string map {"fd 1 " "fd 2 "} $clean]
    failure {fd::measure::parse $text $two}
} -result {FORGEDELAY {log: .measure cell_rise failed at point 1 (no value printed)}}

test measure-18 "a point that was not expected fails" -body {
    failure {fd::measure::parse [clean_with "fd end 2" "fd end 1"] {0 {cell_rise cell_fall}}}
} -result {FORGEDELAY {log: result for unexpected point 1}}

test measure-19 "a name that was not expected fails" -body {
    failure {fd::measure::parse $clean {0 {cell_rise} 1 {cell_rise cell_fall}}}
} -result {FORGEDELAY {log: unexpected result cell_fall at point 0}}

test measure-20 "format_results writes result lines and the end count" -body {
    fd::measure::format_results {0 {cell_rise 6.02994E-11 cell_fall 8.21781E-11} 1 {cell_rise 6.79499E-11 cell_fall 8.87991E-11}}
} -result "fd 0 cell_rise = 6.02994E-11\nfd 0 cell_fall = 8.21781E-11\nfd 1 cell_rise = 6.79499E-11\nfd 1 cell_fall = 8.87991E-11\nfd end 2\n"

test measure-21 "results survive a round trip through format_results" -body {
    set results [fd::measure::parse [fd::slurp [file join $fixtures measure_capacitance.log]] \
        {0 {charge_rise charge_fall} 1 {charge_rise charge_fall}}]
    set again [fd::measure::parse [fd::measure::format_results $results] \
        {0 {charge_rise charge_fall} 1 {charge_rise charge_fall}}]
    expr {$again eq $results}
} -result 1

test measure-30 "the kit's ss model parameter warning alone lets a log through" -body {
    fd::measure::parse [clean_with "No. of Data Rows" "Warning: Eta0 = -0.0286127 is negative.\nNo. of Data Rows"] $two
} -result {0 {cell_rise 6.02994E-11 cell_fall 8.21781E-11} 1 {cell_rise 6.79499E-11 cell_fall 8.87991E-11}}

test measure-31 "any other warning fails the log" -body {
    failure {fd::measure::parse [clean_with "No. of Data Rows" "Warning: Eta0 = -0.0286127 is negative and more\nNo. of Data Rows"] $two}
} -result {FORGEDELAY {log: ngspice reported 'Warning: Eta0 = -0.0286127 is negative and more'}}

test measure-32 "a fatal line fails the log" -body {
    failure {fd::measure::parse [clean_with "No. of Data Rows" "Fatal: model bin not found\nNo. of Data Rows"] $two}
} -result {FORGEDELAY {log: ngspice reported 'Fatal: model bin not found'}}

test measure-33 "an analysis aborted for a too small time step fails the log" -body {
    failure {fd::measure::parse [clean_with "No. of Data Rows" " Reference value :  1.02163e-08doAnalyses: TRAN:  Timestep too small; time = 1.48463e-08, timestep = 1.25e-24: trouble with node \"vsleep#branch\"\nNo. of Data Rows"] $two}
} -match glob -result {FORGEDELAY {log: ngspice aborted an analysis: 'Timestep too small; time = 1.48463e-08*'}}

test measure-34 "a log that says its simulations were aborted fails" -body {
    failure {fd::measure::parse [clean_with "No. of Data Rows" "tran simulation(s) aborted\nNo. of Data Rows"] $two}
} -result {FORGEDELAY {log: ngspice aborted an analysis: 'simulation(s) aborted'}}

file delete -force $scratch
cleanupTests
