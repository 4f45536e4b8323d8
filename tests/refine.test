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
        slew_intervals {{0.1 0.2} {0.2 0.3}} load_intervals {{0.01 0.02}} done 0]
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
    list [dict get $refined done] [dict get $refined slews] [format %.3f [dict get $refined worst share]]
} -result {1 {0.1 0.2 0.3} 0.000}

test refine-2 "a probe 0.99 ps off, just inside half the 2 ps bound, splits nothing" -body {
    set values [list [list 0.011 0.012] [list 0.013 [expr {0.0145 + 0.00099}]]]
    set refined [fd::char::refine [arc] [tables] [probe slews {0.15 0.25} {0.01 0.02} $values] $header]
    list [dict get $refined done] [format %.3f [dict get $refined worst share]]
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
        format %.2f [dict get [fd::char::refine [arc] [tables] [probe slews {0.15 0.25} {0.01 0.02} $values] $header] worst share]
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

# Tables with their rows along the load axis
proc transposed {tables} {
    dict for {name table} $tables {
        set rows [dict get $table values]
        set columns {}
        for {set column 0} {$column < [llength [lindex $rows 0]]} {incr column} {
            lappend columns [lmap row $rows {lindex $row $column}]
        }
        dict set tables $name values $columns
    }
    return $tables
}

test refine-20 "a grid table with its rows along the load axis is refused, naming cell, arc, table and point" -body {
    fd::char::refine [arc] [transposed [tables]] [probe slews {0.15 0.25} {0.01 0.02} $on_slews] $header
} -returnCodes error -result {sample A to X cell_rise: 2 rows for 3 slews, none at slew 0.3}

# The probe tables come from arc_tables, so the fault is put there for this test
test refine-21 "a probe table with its rows along the load axis is refused, naming cell, arc, table and point" -setup {
    rename ::fd::char::arc_tables ::fd::char::arc_tables_kept
    proc ::fd::char::arc_tables {deck results header} {
        transposed [::fd::char::arc_tables_kept $deck $results $header]
    }
} -body {
    set values {{0.0105} {0.0125} {0.015}}
    fd::char::refine [arc] [tables] [probe loads {0.1 0.2 0.3} {0.015} $values] $header
} -cleanup {
    rename ::fd::char::arc_tables {}
    rename ::fd::char::arc_tables_kept ::fd::char::arc_tables
} -returnCodes error -result {sample A to X cell_rise, loads probes: 1 rows for 3 slews, none at slew 0.2}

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

# Store of results by point
proc point_values {value} {
    set seconds [expr {$value * 1e-9}]
    return [dict create start_level 0 middle_level 1.8 end_level 0 \
        cell_rise $seconds cell_fall $seconds rise_transition $seconds fall_transition $seconds]
}

proc stored_arc {} {
    set arc [arc]
    dict set arc edges {rise fall}
    dict set arc out_voltage 1.8
    set values {{0.010 0.011} {0.012 0.013} {0.014 0.016}}
    foreach slew {0.1 0.2 0.3} row $values {
        foreach load {0.01 0.02} value $row {
            dict set arc store [fd::char::point_key $slew $load] [point_values $value]
        }
    }
    return $arc
}

test refine-12 "a grid read back from the store gives the tables it was stored from" -body {
    lassign [fd::char::from_store [stored_arc] grid {0.1 0.2 0.3} {0.01 0.02}] deck results
    set tables [fd::char::arc_tables $deck $results $header]
    lmap row [dict get $tables cell_fall values] {lmap value $row {format %.4f $value}}
} -result {{0.0100 0.0110} {0.0120 0.0130} {0.0140 0.0160}}

test refine-13 "a grid point missing from the store fails and names it" -body {
    fd::char::from_store [stored_arc] grid {0.1 0.2 0.3} {0.01 0.02 0.04}
} -returnCodes error -match glob -result {grid: no result at slew 0.1 ns, load 0.04 pF}

test refine-14 "a round deck holds only the points the store lacks, once each" -body {
    set cells [fd::cells::load]
    set corner_header [fd::kit::header tt_025C_1v80]
    set corner [fd::deck::corner tt_025C_1v80 $corner_header]
    set cell sky130_fd_sc_hd__lpflow_isobufsrc_8
    set arc [stored_arc]
    dict set arc cell $cell
    dict set arc arc [lindex [fd::cells::arcs $cells $cell] 0]
    dict set arc netlist [fd::slurp [fd::char::netlist_path $cell]]
    set deck [fd::char::round_deck $cells $arc $corner $corner_header 1]
    list [dict get $deck name] [lmap pair [dict get $deck pairs] {fd::char::point_key {*}$pair}]
} -result {sky130_fd_sc_hd__lpflow_isobufsrc_8.A_X.round1 {{0.15 0.01} {0.15 0.02} {0.25 0.01} {0.25 0.02} {0.1 0.015} {0.2 0.015} {0.3 0.015}}}

test refine-15 "a round with every point stored needs no deck" -body {
    set arc [stored_arc]
    dict set arc slew_intervals {}
    dict set arc load_intervals {}
    fd::char::round_deck {} $arc {} {} 2
} -result {}

test refine-16 "keep stores a deck's results under their points" -body {
    set arc [fd::char::keep [arc] {pairs {{0.15 0.01} {0.25 0.02}}} [dict create 0 a 1 b]]
    dict get $arc store
} -result {{0.15 0.01} a {0.25 0.02} b}

test refine-17 "the final figure skips grid points and takes the worst probe, in either order" -body {
    set tables [tables]
    dict set tables derate 1.0
    set shares {}
    foreach {first second} {0.0006 0.0002 0.0002 0.0006} {
        set arc [stored_arc]
        dict set arc store [fd::char::point_key 0.15 0.01] [point_values [expr {0.011 + $first}]]
        dict set arc store [fd::char::point_key 0.25 0.02] [point_values [expr {0.0145 + $second}]]
        set worst [fd::char::final_worst $arc $tables]
        lappend shares [dict get $worst points] [format %.2f [dict get $worst share]]
    }
    set shares
} -result {2 0.30 2 0.30}

test refine-18 "the final figure divides stored transitions by the slew derate" -body {
    set tables [tables]
    dict set tables derate 0.5
    set arc [stored_arc]

    # A stored transition of 0.0055 ns reads 0.011 ns at derate 0.5, the table's value there
    set values [point_values 0.011]
    dict set values rise_transition 0.0055e-9
    dict set values fall_transition 0.0055e-9
    dict set arc store [fd::char::point_key 0.15 0.01] $values
    format %.2f [dict get [fd::char::final_worst $arc $tables] share]
} -result 0.00

test refine-19 "reading another limits file leaves the shipped limits in use" -body {
    fd::char::limits [makeFile "\[limits\]\narc_error_pct = 3\narc_error_ps = 1\n" limits_other.toml]
    fd::char::limits
} -result {arc_error_pct 5 arc_error_ps 2}

test refine-22 "the final figure refuses a table with its rows along the load axis" -body {
    set tables [transposed [tables]]
    dict set tables derate 1.0
    fd::char::final_worst [stored_arc] $tables
} -returnCodes error -result {sample A to X cell_rise: 2 rows for 3 slews, none at slew 0.3}

# A slew row added by a split is never probed along the load intervals that
# passed the round before, so a pair of the new row and an old interval goes
# unchecked. The constraint tables probe new lines; the delay tables do not
# yet, and the miss stands on signoff/pending as todo:method:arc_new_lines.
test refine-22 "a new slew row is probed along every load interval next round, or the miss is listed" -setup {
    package require forgedelay::pending
    set listed [expr {"todo:method:arc_new_lines" in [lmap row [fd::pending::read [file join [fd::root] signoff pending]] {lindex $row 0}]}]
} -body {
    set arc [dict create cell sample arc {related A pin X} slews {0.1 0.2 0.3} loads {0.01 0.02 0.03} \
        slew_intervals {{0.1 0.2} {0.2 0.3}} load_intervals {{0.01 0.02} {0.02 0.03}} done 0]
    set values {{0.010 0.011 0.012} {0.012 0.013 0.014} {0.014 0.016 0.018}}
    set tables {}
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        dict set tables $name [dict create index_1 {0.1 0.2 0.3} index_2 {0.01 0.02 0.03} values $values]
    }

    # Miss on the second slew interval, agree along the loads
    set on_slews [list {0.011 0.012 0.013} [list 0.013 [expr {0.0145 + 0.002}] 0.016]]
    set on_loads {{0.0105 0.0115} {0.0125 0.0135} {0.015 0.017}}
    set probes [concat [probe slews {0.15 0.25} {0.01 0.02 0.03} $on_slews] [probe loads {0.1 0.2 0.3} {0.015 0.025} $on_loads]]
    set refined [fd::char::refine $arc $tables $probes $header]
    set probed {}
    foreach {kind slews loads} [fd::char::round_sets $refined] {
        if {$kind eq "loads"} {
            foreach slew $slews {
                foreach load $loads {
                    lappend probed [list $slew $load]
                }
            }
        }
    }
    set missing [lmap load {0.015 0.025} {expr {[list 0.25 $load] in $probed ? [continue] : [list 0.25 $load]}}]
    puts "  refined slews [dict get $refined slews], load probes next round: $probed"
    if {$listed} {
        if {[llength $missing] == 0} {
            return "listed on signoff/pending, but it holds: remove the row"
        }
        puts "  listed miss: no load probe at [join $missing {, }]"
        return {}
    }
    return $missing
} -result {}

cleanupTests
