# Test design stimulus

package require forgedelay::util
package provide forgedelay::stimulus 1.0

namespace eval ::fd::stimulus {}

# Read a stimulus file
#
# The file is Tcl run in a safe interpreter that knows only period, start
# and event. Event N (from 1) comes at N periods, and the run ends a period
# after the last one.
proc ::fd::stimulus::read {path ports} {
    if {![file isfile $path]} {
        ::fd::fail "stimulus $path not found"
    }
    set reader [interp create -safe]
    $reader eval {
        set result [dict create events {}]
        proc period {value} { dict set ::result period $value }
        proc start {levels} { dict set ::result start $levels }
        proc event {port value} { dict lappend ::result events [list $port $value] }
    }
    try {
        $reader eval [::fd::slurp $path]
        set data [$reader eval {set result}]
    } on error {message} {
        ::fd::fail "$path: $message"
    } finally {
        interp delete $reader
    }

    # Check the period and the starting levels
    foreach key {period start} {
        if {![dict exists $data $key]} {
            ::fd::fail "$path: no $key"
        }
    }
    set period [dict get $data period]
    if {![::fd::is_number $period] || $period <= 0} {
        ::fd::fail "$path: period '$period' is not a positive number"
    }
    set start [dict get $data start]
    if {[catch {dict size $start}]} {
        ::fd::fail "$path: start '$start' is not a list of PORT LEVEL pairs"
    }
    foreach port $ports {
        if {![dict exists $start $port]} {
            ::fd::fail "$path: input $port has no starting level"
        }
    }
    set levels {}
    dict for {port level} $start {
        if {$port ni $ports} {
            ::fd::fail "$path: $port is not an input of the design"
        }
        if {$level ni {0 1}} {
            ::fd::fail "$path: starting level '$level' of $port is not 0 or 1"
        }
        dict set levels $port $level
    }

    # Time each event and check that it changes its input
    if {[llength [dict get $data events]] == 0} {
        ::fd::fail "$path: no event"
    }
    set events {}
    set index 0
    foreach event [dict get $data events] {
        incr index
        lassign $event port level
        if {$port ni $ports} {
            ::fd::fail "$path: event $index names $port, which is not an input of the design"
        }
        if {$level ni {0 1}} {
            ::fd::fail "$path: event $index sets $port to '$level', not 0 or 1"
        }
        if {$level == [dict get $levels $port]} {
            ::fd::fail "$path: event $index sets $port to $level, which it already is"
        }
        dict set levels $port $level
        lappend events [dict create index $index time [expr {$index * $period}] \
            port $port edge [expr {$level ? "rise" : "fall"}]]
    }
    return [dict create period $period start $start events $events \
        end [expr {($index + 1) * $period}]]
}

# Write output edges, one line each: OUTPUT EDGE TIME_NS
proc ::fd::stimulus::write_edges {path title edges} {
    set lines [list "# $title"]
    foreach edge [lsort -real -index 2 $edges] {
        lassign $edge output direction time
        lappend lines [format "%s %s %.6f" $output $direction $time]
    }
    ::fd::write_file $path "[join $lines \n]\n"
}

# Read output edges written by write_edges, failing on any other line
proc ::fd::stimulus::read_edges {path} {
    if {![file isfile $path]} {
        ::fd::fail "output edges [::fd::relative $path] not found"
    }
    set edges {}
    set number 0
    foreach line [split [::fd::slurp $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        if {[llength $line] != 3 || [lindex $line 1] ni {rise fall} || ![::fd::is_number [lindex $line 2]]} {
            ::fd::fail "[::fd::relative $path]:$number: '$line' is not OUTPUT rise|fall TIME_NS"
        }
        lappend edges [list [lindex $line 0] [lindex $line 1] [expr {double([lindex $line 2])}]]
    }
    return $edges
}
