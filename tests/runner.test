# ngspice runner tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::runner
package require forgedelay::measure

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]

# Make a scratch folder
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# Build a job for a case deck, its log under a scratch folder
proc job {name folder {deck ""}} {
    global cases
    if {$deck eq ""} {
        set deck [file join $cases runner_$name.sp]
    }
    return [dict create name $name deck $deck log [file join $folder logs $name.log]]
}

# Judge a run as the flow does: the exit status, then the log
proc judge {results job} {
    set status [dict get $results [dict get $job name] status]
    if {$status ne "ok"} {
        return "rejected by the runner"
    }
    set log [dict get $job log]
    if {[catch {fd::measure::parse [fd::slurp $log] {0 v} $log} message]} {
        return "rejected by the parser"
    }
    return "passed with $message"
}

test runner-1 "two jobs on two workers both finish and log their results" -body {
    set folder [file join $scratch both]
    set jobs [list [job first $folder] [job second $folder]]
    set results [fd::runner::run $jobs 2 [file join $folder runs]]
    set summary {}
    foreach job $jobs {
        set name [dict get $job name]
        set outcome [dict get $results $name]
        lappend summary $name [dict get $outcome status] [dict get $outcome message] \
            [fd::is_number [dict get $outcome seconds]] \
            [fd::measure::parse [fd::slurp [dict get $job log]] {0 v} [dict get $job log]]
    }
    list [lsort [dict keys $results]] $summary
} -result {{first second} {first ok {} 1 {0 {v 0.9}} second ok {} 1 {0 {v 1.35}}}}

test runner-2 "each worker runs its deck in its own folder" -body {
    set folder [file join $scratch folders]
    set runs [file join $folder runs]
    fd::runner::run [list [job first $folder] [job second $folder]] 2 $runs
    set first [glob -nocomplain -directory $runs */runner_first.txt]
    set second [glob -nocomplain -directory $runs */runner_second.txt]
    list [llength $first] [llength $second] \
        [expr {[file dirname [lindex $first 0]] ne [file dirname [lindex $second 0]]}] \
        [lsort [glob -tails -directory $runs *]] \
        [file exists [file join [pwd] runner_first.txt]] [file exists [file join [pwd] runner_second.txt]]
} -result {1 1 1 {w1 w2} 0 0}

test runner-3 "three jobs on two workers all finish" -body {
    set folder [file join $scratch queue]
    set jobs [list [job first $folder] [job second $folder] \
        [job third $folder [file join $cases runner_first.sp]]]
    set results [fd::runner::run $jobs 2 [file join $folder runs]]
    lmap name {first second third} {dict get $results $name status}
} -result {ok ok ok}

# ngspice 45 exits with status 1 on this deck, but still prints an empty
# value and the 'fd end' line, so both checks are shown apart.
test runner-4 "a deck with a line that is not SPICE fails, and its log fails the parser" -body {
    set folder [file join $scratch syntax]
    set broken [job syntax $folder]
    set results [fd::runner::run [list $broken] 1 [file join $folder runs]]
    set log [dict get $broken log]
    catch {fd::measure::parse [fd::slurp $log] {0 v} $log} message options
    list [dict get $results syntax status] [dict get $options -errorcode] $message
} -result [list failed FORGEDELAY "[file join $scratch syntax logs syntax.log]: .measure v failed at point 0"]

# ngspice 45 prints a warning for this card, drops it, exits with status 0 and
# prints a full set of results from the circuit that is left.
test runner-5 "a deck whose resistor card ngspice drops does not pass" -body {
    set folder [file join $scratch short]
    set broken [job short_card $folder]
    judge [fd::runner::run [list $broken] 1 [file join $folder runs]] $broken
} -match glob -result {rejected by the *}

test runner-6 "a deck that does not exist fails" -body {
    set folder [file join $scratch missing]
    set absent [job absent $folder [file join $scratch no_such_deck.sp]]
    set outcome [dict get [fd::runner::run [list $absent] 1 [file join $folder runs]] absent]
    list [dict get $outcome status] \
        [string match "ngspice exited with an error ([dict get $absent log])*" [dict get $outcome message]]
} -result {failed 1}

test runner-7 "an empty job list gives an empty result" -body {
    fd::runner::run {} 2 [file join $scratch empty runs]
} -result {}

test runner-8 "a run folder with a space in its path runs its jobs" -body {
    set folder [file join $scratch "with space"]
    set results [fd::runner::run [list [job first $folder]] 1 [file join $folder runs]]
    dict get $results first
} -match glob -result {status ok *}

test runner-9 "the job list holds one line a job, deck and log apart by a tab" -body {
    set path [file join $scratch lists two.txt]
    fd::runner::job_list $path [list [job first /runs] [job second /runs]]
    fd::slurp $path
} -result "[file join $cases runner_first.sp]\t/runs/logs/first.log\n[file join $cases runner_second.sp]\t/runs/logs/second.log\n"

test runner-10 "an empty job list writes no line" -body {
    set path [file join $scratch lists none.txt]
    fd::runner::job_list $path {}
    string map {\n \\n} [fd::slurp $path]
} -result {}

file delete -force $scratch
cleanupTests
