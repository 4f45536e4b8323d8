# Stimulus tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::stimulus

set cases [file join [fd::root] tests cases timed]

test stimulus-1 "events come a period apart from the first period, and the run ends a period after the last" -body {
    set stimulus [fd::stimulus::read [file join $cases stimulus.tcl] {a b}]
    list [lmap event [dict get $stimulus events] {list [dict get $event time] [dict get $event port] [dict get $event edge]}] \
        [dict get $stimulus end]
} -result {{{2.0 a rise} {4.0 b fall} {6.0 a fall} {8.0 b rise}} 10.0}

test stimulus-2 "an event that sets an input to its own level fails" -body {
    fd::stimulus::read [file join $cases garbled_stimulus.tcl] {a b}
} -returnCodes error -match glob -result {*event 2 sets a to 1, which it already is}

test stimulus-3 "an input without a starting level fails" -body {
    fd::stimulus::read [file join $cases stimulus.tcl] {a b c}
} -returnCodes error -match glob -result {*input c has no starting level}

test stimulus-4 "a port that is not an input fails" -body {
    fd::stimulus::read [file join $cases stimulus.tcl] {a}
} -returnCodes error -match glob -result {*b is not an input of the design}

test stimulus-5 "a missing stimulus fails" -body {
    fd::stimulus::read [file join $cases nothere.tcl] {a b}
} -returnCodes error -match glob -result {stimulus * not found}

test stimulus-6 "the design's own stimulus reads, 26 events over 108 ns" -body {
    set stimulus [fd::stimulus::read [file join [fd::root] design iso_wall_stimulus.tcl] \
        {sleep sleep_n data0 data1 data2 data3 data4 data5}]
    list [llength [dict get $stimulus events]] [dict get $stimulus end]
} -result {26 108.0}

test stimulus-7 "edges written and read back keep their order by time" -body {
    set path [file join [temporaryDirectory] edges.txt]
    fd::stimulus::write_edges $path "made-up run" {{y fall 4.25} {x rise 2.3}}
    fd::stimulus::read_edges $path
} -cleanup {
    file delete -force [file join [temporaryDirectory] edges.txt]
} -result {{x rise 2.3} {y fall 4.25}}

test stimulus-8 "a garbled edge line fails, naming its line" -body {
    fd::stimulus::read_edges [file join $cases edges_garbled.txt]
} -returnCodes error -match glob -result {*edges_garbled.txt:3: 'y falling 4.250000' is not OUTPUT rise|fall TIME_NS}

test stimulus-9 "a missing edge file fails" -body {
    fd::stimulus::read_edges [file join $cases nothere.txt]
} -returnCodes error -match glob -result {output edges * not found}

cleanupTests
