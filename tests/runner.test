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

# Stand-in ngspice
#
# A script named ngspice, first on PATH, sleeps the seconds that its deck
# names, so that the order in which workers are freed can be timed without
# loading the models. The long deck sleeps 2.5 s and the short one 0.5 s.
proc with_standin {script} {
    global scratch cases
    set bin [file join $scratch standin]
    file mkdir $bin
    file copy -force [file join $cases runner_standin_ngspice.sh] [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    set kept_path $::env(PATH)
    set ::env(PATH) "$bin:$kept_path"
    unset -nocomplain ::auto_execs(ngspice)
    rename ::fd::say ::fd::say_kept
    set ::printed {}
    proc ::fd::say {message} {
        lappend ::printed $message
    }
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $kept_path
        unset -nocomplain ::auto_execs(ngspice)
        rename ::fd::say {}
        rename ::fd::say_kept ::fd::say
    }
}

# Run named jobs on two workers; long sleeps, short and next do not
proc sleep_run {order folder} {
    global cases
    set jobs {}
    foreach name $order {
        set length [expr {$name eq "long" ? "long" : "short"}]
        lappend jobs [job $name $folder [file join $cases runner_sleep_$length.sp]]
    }
    return [fd::runner::run $jobs 2 [file join $folder runs]]
}

# Names and seconds of the printed progress lines, in print order
proc printed_times {} {
    set found {}
    foreach line $::printed {
        if {![regexp {^\s*\[\d+/\d+\] (\S+): ran in ([0-9.]+) s$} $line -> name seconds]} {
            error "unparsed progress line: $line"
        }
        lappend found $name $seconds
    }
    return $found
}

# Judge a stand-in run: the worker that takes the third job, when it starts,
# the print order, and whether each printed time lies between its deck's sleep
# and 1 s past it, which a time counted from a blocked handler does not
proc judge_pool {results} {
    set printed [printed_times]
    set own 1
    dict for {name seconds} $printed {
        set sleep [expr {$name eq "long" ? 2.5 : 0.5}]
        if {$seconds < $sleep || $seconds >= $sleep + 1.0} {
            set own 0
        }
    }
    puts [format "  printed %s" $printed]
    list [expr {[dict get $results next worker] eq [dict get $results short worker]}] \
        [expr {[dict get $results next started] < [dict get $results long ended]}] \
        [dict keys $printed] $own
}

test runner-11 "a short job's worker takes the next job while a long job started before it runs" -body {
    with_standin {
        set results [sleep_run {long short next} [file join $scratch pool_long_first]]
        judge_pool $results
    }
} -result {1 1 {short next long} 1}

test runner-12 "a short job's worker takes the next job while a long job started after it runs" -body {
    with_standin {
        set results [sleep_run {short long next} [file join $scratch pool_short_first]]
        judge_pool $results
    }
} -result {1 1 {short next long} 1}

test runner-13 "the stand-in fails a deck that names no sleep, and so does the runner" -body {
    with_standin {
        set folder [file join $scratch standin_bad]
        set results [fd::runner::run [list [job first $folder]] 1 [file join $folder runs]]
        dict get $results first status
    }
} -result failed

# CPU time from the shell

test runner-20 "the CPU time of a real run is a number of seconds" -body {
    set folder [file join $scratch cpu]
    set results [fd::runner::run [list [job first $folder]] 1 [file join $folder runs]]
    set cpu [dict get $results first cpu]
    list [fd::is_number $cpu] [expr {$cpu >= 0 && $cpu < 60}]
} -result {1 1}

test runner-21 "cpu_seconds adds the children's user and system time" -body {
    fd::runner::cpu_seconds "0m0.000000s 0m0.000000s\n1m13.690000s 0m0.560000s\n"
} -result 74.25

test runner-22 "cpu_seconds reads bash's form too" -body {
    fd::runner::cpu_seconds "0m0.000s 0m0.002s\n0m0.496s 0m0.045s"
} -result 0.541

test runner-23 "cpu_seconds gives nothing, never zero, for a missing or garbled line" -body {
    list [fd::runner::cpu_seconds ""] [fd::runner::cpu_seconds "0m0.0s 0m0.0s"] \
        [fd::runner::cpu_seconds "0m0.0s 0m0.0s\nuser 1.2 sys 0.3"]
} -result {{} {} {}}

test runner-24 "an error in the runner's own handler stops the run, never hangs it" -setup {
    rename fd::runner::cpu_seconds saved_cpu_seconds
    proc fd::runner::cpu_seconds {text} { error "planted handler error" }
} -body {
    set folder [file join $scratch handler]
    catch {fd::runner::run [list [job first $folder]] 1 [file join $folder runs]} message options
    list [dict get $options -errorcode] $message
} -cleanup {
    rename fd::runner::cpu_seconds {}
    rename saved_cpu_seconds fd::runner::cpu_seconds
} -result {FORGEDELAY {the runner stopped on an error in its own code: planted handler error}}

file delete -force $scratch
cleanupTests
