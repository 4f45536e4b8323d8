# Timed-path check

package require forgedelay::util
package require forgedelay::cells
package require forgedelay::design
package require forgedelay::stimulus
package provide forgedelay::timed_paths 1.0

namespace eval ::fd::timed_paths {
    # Largest error of a path's delay against ngspice, as a share
    variable bound 0.10

    variable edges {rise fall}
}

# Input and output ports joined through cell arcs
#
# Returns a sorted list of {INPUT OUTPUT} pairs. nets comes from
# ::fd::design::connectivity.
proc ::fd::timed_paths::routes {netlist nets cells} {
    set driven {}
    dict for {net data} $nets {
        dict set driven [dict get $data driver] $net
    }

    # Walk forward from each input port, each pin at most once
    set pairs {}
    dict for {port direction} [dict get $netlist ports] {
        if {$direction ne "input"} {
            continue
        }
        set queue [list $port]
        set seen [dict create $port 1]
        while {[llength $queue] > 0} {
            set queue [lassign $queue node]
            set net [dict get $driven $node]
            foreach load [dict get $nets $net loads] {
                if {[dict exists $netlist ports $load]} {
                    dict set pairs [list $port $load] 1
                    continue
                }
                lassign [split $load /] instance pin
                set cell [dict get $netlist instances $instance cell]
                foreach arc [::fd::cells::arcs $cells $cell] {
                    if {[dict get $arc related] ne $pin} {
                        continue
                    }
                    set output $instance/[dict get $arc pin]
                    if {![dict exists $seen $output]} {
                        dict set seen $output 1
                        lappend queue $output
                    }
                }
            }
        }
    }
    return [lsort [dict keys $pairs]]
}

# Assign each output edge to the event before it
#
# Returns a dict from {EVENT OUTPUT EDGE} to the list of edge times. An edge
# before the first event or after the run's end fails, because no event
# can have caused it.
proc ::fd::timed_paths::assign {stimulus edges source} {
    set events [dict get $stimulus events]
    set first [dict get [lindex $events 0] time]
    set end [dict get $stimulus end]
    set result {}
    foreach edge $edges {
        lassign $edge output direction time
        if {$time < $first || $time >= $end} {
            ::fd::fail "$source: $output $direction at $time ns lies outside the events, from $first to $end ns"
        }
        set index 0
        foreach event $events {
            if {[dict get $event time] > $time} {
                break
            }
            set index [dict get $event index]
        }
        dict lappend result [list $index $output $direction] $time
    }
    return $result
}

# Compare one Icarus run with the ngspice run of the corner that fills its field
#
# Returns a dict with rows (one a matched edge: event, port, input edge,
# output, edge, both delays in ns and the error as a share), failures and
# the worst row's index.
proc ::fd::timed_paths::compare {stimulus routes icarus spice {limit ""}} {
    variable edges
    variable bound
    if {$limit eq ""} {
        set limit $bound
    }
    set simulated [assign $stimulus $icarus Icarus]
    set measured [assign $stimulus $spice ngspice]
    set events {}
    foreach event [dict get $stimulus events] {
        dict set events [dict get $event index] $event
    }

    set rows {}
    set failures {}
    set keys [lsort -unique [concat [dict keys $simulated] [dict keys $measured]]]
    foreach key [lsort -integer -index 0 [lsort -index 1 $keys]] {
        lassign $key index output direction
        set event [dict get $events $index]
        set port [dict get $event port]
        set name "event $index, $port [dict get $event edge] to $output $direction"

        # Match one edge on each side
        set counts {}
        foreach {side found} [list Icarus $simulated ngspice $measured] {
            set times {}
            if {[dict exists $found $key]} {
                set times [dict get $found $key]
            }
            dict set counts $side [llength $times]
        }
        if {[dict get $counts Icarus] != 1 || [dict get $counts ngspice] != 1} {
            lappend failures "$name: Icarus has [dict get $counts Icarus] edges and ngspice [dict get $counts ngspice], not one each"
            continue
        }
        if {[list $port $output] ni $routes} {
            lappend failures "$name: no timed path joins $port to $output"
            continue
        }

        # Time both delays from the event
        set icarus_delay [expr {[lindex [dict get $simulated $key] 0] - [dict get $event time]}]
        set spice_delay [expr {[lindex [dict get $measured $key] 0] - [dict get $event time]}]
        if {$spice_delay <= 0.0} {
            lappend failures "$name: the ngspice edge comes [format %.4f $spice_delay] ns after the event, not later"
            continue
        }
        set error [expr {($icarus_delay - $spice_delay) / $spice_delay}]
        set row [dict create event $index port $port input [dict get $event edge] \
            output $output edge $direction icarus $icarus_delay spice $spice_delay error $error]
        lappend rows $row
        if {abs($error) > $limit} {
            lappend failures [format "%s: Icarus %.4f ns against ngspice %.4f ns, %+.2f %%, beyond %g %%" \
                $name $icarus_delay $spice_delay [expr {100.0 * $error}] [expr {100.0 * $limit}]]
        }
    }

    # Check that every path was timed on both edges of its output
    foreach route $routes {
        lassign $route port output
        foreach direction $edges {
            set timed 0
            foreach row $rows {
                if {[dict get $row port] eq $port && [dict get $row output] eq $output && [dict get $row edge] eq $direction} {
                    set timed 1
                    break
                }
            }
            if {!$timed} {
                lappend failures "the path from $port to $output $direction is not timed by the stimulus"
            }
        }
    }
    return [dict create rows $rows failures $failures worst [worst $rows]]
}

# Index of the row with the largest error, either sign, or -1 for none
proc ::fd::timed_paths::worst {rows} {
    set worst -1
    set largest -1.0
    set index 0
    foreach row $rows {
        set size [expr {abs([dict get $row error])}]
        if {$size > $largest} {
            set largest $size
            set worst $index
        }
        incr index
    }
    return $worst
}

# Icarus runs and the ngspice corners that fill their fields
#
# Each run gives its set, its field (max or min), the Icarus delay
# selection and its corner.
proc ::fd::timed_paths::runs {sets} {
    package require forgedelay::sdf
    set runs {}
    foreach name $sets {
        set corners [::fd::sdf::set_corners $name]
        foreach field {max min} selection {MAXIMUM MINIMUM} {
            lappend runs [dict create set $name field $field selection $selection corner [dict get $corners $field]]
        }
    }
    return $runs
}

proc ::fd::timed_paths::run_name {run} {
    return "[dict get $run set] [dict get $run selection] ([dict get $run corner])"
}

# Check every run and write the report
#
# Returns a dict with the results of each run by its name and the overall
# verdict. A run whose edges cannot be read fails with the reason.
proc ::fd::timed_paths::check {stimulus routes runs icarus_folder spice_folder report} {
    set results {}
    set pass 1
    foreach run $runs {
        set name [run_name $run]
        set icarus_path [file join $icarus_folder "[dict get $run set]_[dict get $run field]" edges.txt]
        set spice_path [file join $spice_folder [dict get $run corner] edges.txt]
        try {
            set result [compare $stimulus $routes [::fd::stimulus::read_edges $icarus_path] \
                [::fd::stimulus::read_edges $spice_path]]
        } trap {FORGEDELAY} {message} {
            set result [dict create rows {} failures [list $message] worst -1]
        }
        dict set result icarus_path $icarus_path
        dict set result spice_path $spice_path
        dict set results $name $result
        if {[llength [dict get $result failures]] > 0} {
            set pass 0
        }
    }
    ::fd::write_file $report [report_text $runs $results $pass]
    return [dict create results $results pass $pass]
}

proc ::fd::timed_paths::percent {error} {
    return [format %+.2f [expr {100.0 * $error}]]
}

# Report of every run, one table a run, then the errors side by side
proc ::fd::timed_paths::report_text {runs results pass} {
    variable bound
    set lines [list "# Timed paths of the test design" ""]
    lappend lines "Each output edge of an Icarus run is timed from its input event and compared with the same edge of a transistor-level ngspice run at the corner that fills the run's field. The bound is [format %g [expr {100.0 * $bound}]] % a path." ""

    # Table of each run
    foreach run $runs {
        set name [run_name $run]
        set result [dict get $results $name]
        lappend lines "## $name" ""
        lappend lines "Icarus edges from [::fd::relative [dict get $result icarus_path]], ngspice edges from [::fd::relative [dict get $result spice_path]]." ""
        set rows [dict get $result rows]
        if {[llength $rows] > 0} {
            set worst [lindex $rows [dict get $result worst]]
            lappend lines "Paths: [llength $rows]. Worst: event [dict get $worst event], [dict get $worst port] [dict get $worst input] to [dict get $worst output] [dict get $worst edge], [percent [dict get $worst error]] %." ""
        }
        lappend lines "| Event | Input | Output | Icarus (ns) | ngspice (ns) | Error (%) |" "|---|---|---|---|---|---|"
        foreach row $rows {
            lappend lines [format "| %d | %s %s | %s %s | %.4f | %.4f | %s |" \
                [dict get $row event] [dict get $row port] [dict get $row input] \
                [dict get $row output] [dict get $row edge] \
                [dict get $row icarus] [dict get $row spice] [percent [dict get $row error]]]
        }
        lappend lines ""
        foreach failure [dict get $result failures] {
            lappend lines "- FAIL: $failure"
        }
        if {[llength [dict get $result failures]] > 0} {
            lappend lines ""
        }
    }

    # Errors of every run side by side
    lappend lines "## Errors by run" ""
    lappend lines {*}[error_table $runs $results] ""
    lappend lines "result: [expr {$pass ? "pass" : "fail"}]"
    return "[join $lines \n]\n"
}

# One row a path edge, one column a run, each cell the error in percent
proc ::fd::timed_paths::error_table {runs results} {
    set header [list Event Input Output]
    set keys {}
    set cells {}
    foreach run $runs {
        set name [run_name $run]
        lappend header "$name (%)"
        foreach row [dict get $results $name rows] {
            set key [list [dict get $row event] "[dict get $row port] [dict get $row input]" "[dict get $row output] [dict get $row edge]"]
            if {$key ni $keys} {
                lappend keys $key
            }
            dict set cells $key $name [percent [dict get $row error]]
        }
    }
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach key [lsort -integer -index 0 $keys] {
        set row $key
        foreach run $runs {
            set name [run_name $run]
            if {[dict exists $cells $key $name]} {
                lappend row [dict get $cells $key $name]
            } else {
                lappend row missing
            }
        }
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}
