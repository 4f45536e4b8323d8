# Grid refinement tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::characterise

set cases [file join [file dirname [file normalize [info script]]] cases]
set header {slew_derate_from_library 1.0}

# Arc on slews {0.1 0.2 0.3} and loads {0.01 0.02} whose tables hold 10 ps
# everywhere but for small slopes, so that the 2 ps floor sets the bound
proc arc {} {
    return [dict create cell sample arc {related A pin X} \
        slews {0.1 0.2 0.3} loads {0.01 0.02} \
        slew_intervals {{0.1 0.2} {0.2 0.3}} load_intervals {{0.01 0.02}} done 0 worst {}]
}

proc tables {} {
    set values {{0.010 0.011} {0.012 0.013} {0.014 0.016}}
    set tables {}
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        dict set tables $name [dict create index_1 {0.1 0.2 0.3} index_2 {0.01 0.02} values $values]
    }
    return $tables
}

# Probe deck and results: one value in ns for every table at each point
proc probe {kind slews loads values} {
    set deck [dict create name probe.$kind slews $slews loads $loads edges {rise fall} out_voltage 1.8]
    set results {}
    set index 0
    foreach row $values {
        foreach value $row {
            set seconds [expr {$value * 1e-9}]
            dict set results $index [dict create start_level 0 middle_level 1.8 end_level 0 \
                cell_rise $seconds cell_fall $seconds rise_transition $seconds fall_transition $seconds]
            incr index
        }
    }
    return [list $kind $deck $results]
}

# Interpolated values at the slew midpoints {0.15 0.25} on loads {0.01 0.02}
set on_slews {{0.011 0.012} {0.013 0.0145}}

test refine-1 "probes that agree with the table split nothing" -body {
    set refined [fd::char::refine [arc] [tables] [probe slews {0.15 0.25} {0.01 0.02} $on_slews] $header]
    list [dict get $refined done] [dict get $refined slews] [format %.3f [dict get $refined worst]]
} -result {1 {0.1 0.2 0.3} 0.000}

test refine-2 "a probe 0.99 ps off, just inside half the 2 ps bound, splits nothing" -body {
    set values [list [list 0.011 0.012] [list 0.013 [expr {0.0145 + 0.00099}]]]
    set refined [fd::char::refine [arc] [tables] [probe slews {0.15 0.25} {0.01 0.02} $values] $header]
    list [dict get $refined done] [format %.3f [dict get $refined worst]]
} -result {1 0.495}

test refine-3 "a probe 1.01 ps off splits its slew interval alone" -body {
    set values [list [list 0.011 0.012] [list 0.013 [expr {0.0145 + 0.00101}]]]
    set refined [fd::char::refine [arc] [tables] [probe slews {0.15 0.25} {0.01 0.02} $values] $header]
    list [dict get $refined done] [dict get $refined slews] [dict get $refined slew_intervals] \
        [dict get $refined loads] [dict get $refined load_intervals]
} -result {0 {0.1 0.2 0.25 0.3} {{0.2 0.25} {0.25 0.3}} {0.01 0.02} {}}

test refine-4 "a load probe past the bound splits the load interval" -body {
    set values [list [list 0.0105] [list 0.0125] [list [expr {0.015 - 0.0015}]]]
    set refined [fd::char::refine [arc] [tables] [probe loads {0.1 0.2 0.3} {0.015} $values] $header]
    list [dict get $refined loads] [dict get $refined load_intervals] [dict get $refined slews]
} -result {{0.01 0.015 0.02} {{0.01 0.015} {0.015 0.02}} {0.1 0.2 0.3}}

test refine-5 "the worst share is the greater of two probes, in either order" -body {
    set first [list [list [expr {0.011 + 0.0006}] 0.012] [list 0.013 [expr {0.0145 + 0.0002}]]]
    set second [list [list [expr {0.011 + 0.0002}] 0.012] [list 0.013 [expr {0.0145 + 0.0006}]]]
    lmap values [list $first $second] {
        format %.2f [dict get [fd::char::refine [arc] [tables] [probe slews {0.15 0.25} {0.01 0.02} $values] $header] worst]
    }
} -result {0.30 0.30}

test refine-6 "above 40 ps the 5 % share sets the bound" -body {
    set arc [arc]
    set tables [tables]
    foreach name [dict keys $tables] {
        dict set tables $name values {{0.100 0.110} {0.120 0.130} {0.140 0.160}}
    }

    # 5 % of 0.125 ns is 6.25 ps, so half the bound is 3.125 ps
    set inside [list [list 0.110 0.120] [list 0.130 [expr {0.145 + 0.0034}]]]
    set past [list [list 0.110 0.120] [list 0.130 [expr {0.145 + 0.0040}]]]
    lmap values [list $inside $past] {
        dict get [fd::char::refine $arc $tables [probe slews {0.15 0.25} {0.01 0.02} $values] $header] done
    }
} -result {1 0}

test refine-7 "a probe with a failed rail check fails the arc" -body {
    lassign [probe slews {0.15 0.25} {0.01 0.02} $on_slews] kind deck results
    dict set results 2 middle_level 0.5
    fd::char::refine [arc] [tables] [list $kind $deck $results] $header
} -returnCodes error -match glob -result {probe.slews point 2: middle_level is 0.5 V*}

test refine-8 "a probe missing a measurement fails" -body {
    lassign [probe slews {0.15 0.25} {0.01 0.02} $on_slews] kind deck results
    dict unset results 3 cell_fall
    fd::char::refine [arc] [tables] [list $kind $deck $results] $header
} -returnCodes error -match glob -result {*cell_fall*}

test refine-9 "the limits come from the specification's limits file" -body {
    fd::char::limits
} -result {arc_error_pct 5 arc_error_ps 2}

test refine-10 "a limits file without arc_error_ps fails" -body {
    set path [makeFile "kind = \"models\"\n\[limits\]\narc_error_pct = 5\n" limits_short.toml]
    fd::char::limits $path
} -returnCodes error -match glob -result {*gives no number for arc_error_ps}

test refine-11 "a limits file with a word for a bound fails" -body {
    set path [makeFile "\[limits\]\narc_error_pct = five\narc_error_ps = 2\n" limits_word.toml]
    fd::char::limits $path
} -returnCodes error -match glob -result {*gives no number for arc_error_pct}

# Restore the shipped limits for later callers
fd::char::limits [file join [fd::root] signoff forgedelay.limits.toml]
cleanupTests
