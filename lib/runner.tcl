# ngspice runner

package require forgedelay::util
package provide forgedelay::runner 1.0

namespace eval ::fd::runner {
    variable state

    # Text that each running job's shell printed, by channel
    variable outputs
}

proc ::fd::runner::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        ::fd::fail "cannot count the cores with nproc: $count"
    }
    return $count
}

# Write the job list: one line a job, deck path and log path apart by a tab
proc ::fd::runner::job_list {path jobs} {
    set text ""
    foreach job $jobs {
        append text "[dict get $job deck]\t[dict get $job log]\n"
    }
    ::fd::write_file $path $text
}

# Run every job on a pool of workers, one run folder and one ngspice each
#
# Returns a dict from job name to {status ok|failed seconds N message TEXT
# worker FOLDER started MS ended MS}. A job fails when ngspice exits non-zero;
# what the log holds is judged by the measurement parser afterwards.
proc ::fd::runner::run {jobs {workers 0} {folder ""}} {
    variable state
    if {$workers < 1} {
        set workers [cores]
    }
    if {$folder eq ""} {
        set folder [file join [::fd::root] build runs]
    }
    if {[auto_execok ngspice] eq ""} {
        ::fd::fail "ngspice is not on PATH"
    }
    set state [dict create queue $jobs running 0 done 0 total [llength $jobs] results {} free {}]
    for {set worker 1} {$worker <= $workers} {incr worker} {
        set directory [file join $folder w$worker]
        file mkdir $directory
        dict lappend state free $directory
    }
    if {[llength $jobs] == 0} {
        return {}
    }

    # Stop on an error in a handler, which would otherwise leave vwait waiting for ever
    set previous [interp bgerror {}]
    interp bgerror {} ::fd::runner::handler_error
    dict set state error ""
    try {
        start_next
        while {[dict get $state done] < [dict get $state total] && [dict get $state error] eq ""} {
            vwait ::fd::runner::state
        }
    } finally {
        interp bgerror {} $previous
    }
    if {[dict get $state error] ne ""} {
        ::fd::fail "the runner stopped on an error in its own code: [dict get $state error]"
    }
    return [dict get $state results]
}

proc ::fd::runner::handler_error {message options} {
    variable state
    dict set state error $message
}

# CPU seconds of the shell's children from the output of times, or "" when it is missing
#
# times prints the shell's own user and system time on one line and its
# children's on the next, each as minutes and seconds (0m13.69s 0m0.56s).
proc ::fd::runner::cpu_seconds {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        return ""
    }
    set pattern {^(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s$}
    if {![regexp $pattern [string trim [lindex $lines end]] -> user_minutes user sys_minutes sys]} {
        return ""
    }
    return [expr {60 * $user_minutes + $user + 60 * $sys_minutes + $sys}]
}

# Start queued jobs while a worker is free
proc ::fd::runner::start_next {} {
    variable state
    while {[llength [dict get $state queue]] > 0 && [llength [dict get $state free]] > 0} {
        set job [lindex [dict get $state queue] 0]
        dict set state queue [lrange [dict get $state queue] 1 end]
        set directory [lindex [dict get $state free] 0]
        dict set state free [lrange [dict get $state free] 1 end]

        set deck [file normalize [dict get $job deck]]
        set log [file normalize [dict get $job log]]
        file mkdir [file dirname $log]
        file delete $log
        # Pass the paths as arguments so that no shell quoting is needed.
        # The shell must outlive ngspice and hold the pipe until it exits. With
        # exec, or under a shell that execs the last command of -c itself (bash
        # does), the pipe closes at once and the handler blocks in close until
        # that deck ends, whatever the other workers do.
        # The shell's times builtin then prints the CPU time of ngspice on the pipe.
        set command {cd "$1" || exit 1; ngspice -b "$2" > "$3" 2>&1; status=$?; times; exit $status}
        set channel [open |[list sh -c $command sh $directory $deck $log] r]
        fconfigure $channel -blocking 0
        set ::fd::runner::outputs($channel) ""
        fileevent $channel readable [list ::fd::runner::finished $channel $job $directory [clock milliseconds]]
        dict incr state running
    }
}

proc ::fd::runner::finished {channel job directory started} {
    variable state
    variable outputs
    append outputs($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    set message ""
    if {[catch {close $channel} message]} {
        set status failed
        set message "ngspice exited with an error ([dict get $job log]): $message"
    }
    set ended [clock milliseconds]
    set seconds [expr {($ended - $started) / 1000.0}]
    set cpu [cpu_seconds $outputs($channel)]
    unset outputs($channel)
    set name [dict get $job name]
    dict set state results $name [dict create status $status seconds $seconds cpu $cpu message $message \
        worker [file tail $directory] started $started ended $ended]
    dict incr state running -1
    dict incr state done
    dict lappend state free $directory
    ::fd::say [format "  \[%d/%d\] %s: %s in %.1f s" [dict get $state done] [dict get $state total] \
        $name [expr {$status eq "ok" ? "ran" : "FAILED"}] $seconds]
    start_next
}
