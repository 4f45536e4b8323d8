# Leakage check

package require forgedelay::util
package require forgedelay::cells
package require forgedelay::kit
package require forgedelay::deck
package require forgedelay::characterise
package provide forgedelay::leakage 1.0

namespace eval ::fd::leakage {
    # Largest share by which a written leakage may differ from the held simulation
    variable bound 0.2

    # Hold of each state by transient, ten times the characterisation's
    variable hold_us 1000000
}

# Written leakage of one cell in nW by state, from its leakage_power groups
proc ::fd::leakage::written {path cell} {
    if {![file isfile $path]} {
        ::fd::fail "Liberty file $path not found"
    }
    set states {}
    set count 0
    foreach statement [::fd::kit::cell_body $path $cell] {
        lassign $statement kind name arguments body
        if {$kind ne "group" || $name ne "leakage_power"} {
            continue
        }
        incr count
        set context "$path: cell $cell leakage_power group $count"
        set attributes [::fd::kit::attributes $body]
        set state [::fd::kit::single $attributes when $context]
        set value [::fd::kit::single $attributes value "$context ($state)"]
        if {![::fd::is_number $value] || $value <= 0} {
            ::fd::fail "$path: cell $cell: leakage in state $state is '$value', not a positive number"
        }
        if {[dict exists $states $state]} {
            ::fd::fail "$path: cell $cell: state $state has two leakage_power groups"
        }
        dict set states $state $value
    }
    if {$count == 0} {
        ::fd::fail "$path: cell $cell has no leakage_power groups"
    }
    return $states
}

# Deck of one cell with each state held by transient
proc ::fd::leakage::deck {cells cell corner header} {
    variable hold_us
    set netlist [::fd::slurp [::fd::char::netlist_path $cell]]
    set deck [::fd::deck::leakage $cells $cell $corner $header $netlist -held 1 -hold_us $hold_us]
    dict set deck name $cell.leakage_check
    dict set deck kind leakage_check
    dict set deck cell $cell
    return $deck
}

# Row of the largest error, the first of equals, or "" for no rows
proc ::fd::leakage::worst {rows} {
    return [::fd::char::worst_row $rows]
}

# Compare written and simulated leakage state by state
#
# Both sides map each cell to its states' leakage in nW, and every cell and
# state must appear on both. The error is taken against the simulation.
proc ::fd::leakage::compare {written simulated} {
    variable bound
    dict for {cell states} $simulated {
        if {![dict exists $written $cell]} {
            ::fd::fail "$cell was simulated but has no written leakage"
        }
    }
    set rows {}
    dict for {cell states} $written {
        if {![dict exists $simulated $cell]} {
            ::fd::fail "$cell has written leakage but was not simulated"
        }
        set held [dict get $simulated $cell]
        dict for {state value} $held {
            if {![dict exists $states $state]} {
                ::fd::fail "$cell: state $state was simulated but the Liberty has no leakage_power for it"
            }
        }
        dict for {state value} $states {
            if {![dict exists $held $state]} {
                ::fd::fail "$cell: state $state is in the Liberty but the deck did not simulate it"
            }
            set other [dict get $held $state]
            foreach {side number} [list written $value simulated $other] {
                if {![::fd::is_number $number] || $number <= 0} {
                    ::fd::fail "$cell: $side leakage in state $state is '$number' nW, not a positive number"
                }
            }
            set error [expr {($value - $other) / $other}]
            lappend rows [dict create cell $cell state $state written $value simulated $other \
                error $error pass [expr {abs($error) <= $bound}]]
        }
    }
    return [dict create rows $rows worst [worst $rows]]
}

# Check every state of the named cells in one corner's written Liberty
#
# A cell that cannot be checked is listed in failures with its reason, and
# its states are left out of the rows.
proc ::fd::leakage::check {corner_name path cell_names {workers 0}} {
    lassign [::fd::char::check_inputs $corner_name $path $cell_names] cells header corner

    # Read the written values and build one deck a cell
    set written {}
    set decks {}
    set failures {}
    foreach cell $cell_names {
        try {
            if {![dict exists $cells $cell]} {
                ::fd::fail "not in the cell list"
            }
            set states [written $path $cell]
            set deck [deck $cells $cell $corner $header]
        } trap {FORGEDELAY} {message} {
            lappend failures "$cell: $message"
            continue
        }
        dict set written $cell $states
        lappend decks $deck
    }

    set results {}
    set left_out {}
    set manifest {}
    if {[llength $decks] > 0} {
        ::fd::char::run_decks leakage_check_$corner_name $decks $workers results left_out manifest
    }

    # Compare each cell whose deck ran
    set rows {}
    foreach deck $decks {
        set cell [dict get $deck cell]
        if {[dict exists $left_out $cell]} {
            lappend failures "$cell: the held deck failed: [dict get $left_out $cell]"
            continue
        }
        try {
            set simulated [::fd::char::leakages $deck [dict get $results [dict get $deck name]]]
            set compared [compare [dict create $cell [dict get $written $cell]] [dict create $cell $simulated]]
        } trap {FORGEDELAY} {message} {
            lappend failures "$cell: $message"
            continue
        }
        lappend rows {*}[dict get $compared rows]
    }
    return [dict create corner $corner_name path $path rows $rows worst [worst $rows] failures $failures]
}

# A check passes when it compared some state, every state passed and nothing failed
proc ::fd::leakage::passed {result} {
    return [::fd::char::check_passed $result]
}

# One state as a line of text
proc ::fd::leakage::line {row} {
    return [format "%s %s: written %.6g nW, simulated %.6g nW, error %+.1f %%, %s" \
        [dict get $row cell] [dict get $row state] [dict get $row written] [dict get $row simulated] \
        [expr {[dict get $row error] * 100}] [expr {[dict get $row pass] ? "pass" : "fail"}]]
}

# Plain table of a check, with its failures and verdict
proc ::fd::leakage::table {result} {
    variable bound
    variable hold_us
    set date [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1]
    set lines [list [format "Generated by forgedelay leakage from %s at %s UTC, each state held %g us by transient, bound %g %%. Do not edit." \
        [::fd::relative [dict get $result path]] $date $hold_us [expr {$bound * 100}]]]
    lappend lines ""
    set format "%-44s %-16s %12s %14s %8s  %s"
    lappend lines [format $format cell state written_nW simulated_nW error_% result]
    foreach row [dict get $result rows] {
        lappend lines [format $format [dict get $row cell] [dict get $row state] \
            [format %.6g [dict get $row written]] [format %.6g [dict get $row simulated]] \
            [format %+.1f [expr {[dict get $row error] * 100}]] [expr {[dict get $row pass] ? "pass" : "fail"}]]
    }
    lappend lines ""
    foreach failure [dict get $result failures] {
        lappend lines "failed: $failure"
    }
    set worst [dict get $result worst]
    if {$worst ne ""} {
        lappend lines "worst: [line $worst]"
    }
    lappend lines "result: [expr {[passed $result] ? "pass" : "fail"}]"
    return [join $lines \n]\n
}
