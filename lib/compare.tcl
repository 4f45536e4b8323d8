# Library comparison

package require forgedelay::util
package require forgedelay::kit
package require forgedelay::table
package require forgedelay::characterise
package require forgedelay::leakage
package provide forgedelay::compare 1.0

namespace eval ::fd::compare {
    variable table_names {cell_rise cell_fall rise_transition fall_transition}

    # Share of the bound above which a change is listed entry by entry
    variable listed_share 0.1
}

# Cell names of a Liberty file in file order
proc ::fd::compare::cells {path} {
    if {![file isfile $path]} {
        ::fd::fail "Liberty file $path not found"
    }
    set names [::fd::kit::cell_names $path]
    if {[llength $names] == 0} {
        ::fd::fail "$path has no cell group"
    }
    return $names
}

# Delay and slew tables of one cell, keyed by {PIN RELATED WHEN TABLE}
proc ::fd::compare::tables {path cell} {
    variable table_names
    set tables {}
    foreach statement [::fd::kit::cell_body $path $cell] {
        lassign $statement kind name arguments pin_body
        if {$kind ne "group" || $name ne "pin"} {
            continue
        }
        set pin [lindex $arguments 0]
        foreach timing $pin_body {
            lassign $timing kind name arguments timing_body
            if {$kind ne "group" || $name ne "timing"} {
                continue
            }
            set attributes [::fd::kit::attributes $timing_body]
            set context "$path: cell $cell pin $pin timing group"
            set related [::fd::kit::single $attributes related_pin $context]
            set when [expr {[dict exists $attributes when] ? [::fd::kit::single $attributes when $context] : ""}]
            foreach group $timing_body {
                lassign $group kind table arguments body
                if {$kind ne "group" || $table ni $table_names} {
                    continue
                }
                set where "$context related $related $table"
                set key [list $pin $related $when $table]
                if {[dict exists $tables $key]} {
                    ::fd::fail "$where appears twice"
                }
                dict set tables $key [read_table $body $where]
            }
        }
    }
    return $tables
}

# One table's index vectors and rows of numbers
proc ::fd::compare::read_table {body where} {
    set table {}
    foreach name {index_1 index_2 values} {
        set lines [::fd::kit::complex_statements $body $name]
        if {[llength $lines] != 1} {
            ::fd::fail "$where has [llength $lines] $name lines, expected one"
        }
        if {$name eq "values"} {
            dict set table values [lmap row [lindex $lines 0] {::fd::kit::numbers $row "$where values"}]
        } else {
            dict set table $name [::fd::kit::index_vector [lindex $lines 0] "$where $name"]
        }
    }
    if {[llength [dict get $table values]] != [llength [dict get $table index_1]]} {
        ::fd::fail "$where: [llength [dict get $table values]] rows for [llength [dict get $table index_1]] slews"
    }
    foreach row [dict get $table values] {
        if {[llength $row] != [llength [dict get $table index_2]]} {
            ::fd::fail "$where: a row of [llength $row] values for [llength [dict get $table index_2]] loads"
        }
    }
    return $table
}

# Pin capacitances in pF and leakage in nW of one cell, keyed by a readable name
#
# The leakage states are read as the leakage check reads them, so a cell
# without leakage_power groups, or with a state twice, fails here too.
proc ::fd::compare::scalars {path cell} {
    set values {}
    foreach statement [::fd::kit::cell_body $path $cell] {
        lassign $statement kind name arguments body
        if {$kind ne "group"} {
            continue
        }
        set attributes [::fd::kit::attributes $body]
        set context "$path: cell $cell $name [join $arguments]"
        if {$name eq "pin"} {
            foreach attribute {capacitance rise_capacitance fall_capacitance} {
                if {[dict exists $attributes $attribute]} {
                    dict set values "pin [lindex $arguments 0] $attribute" \
                        [::fd::kit::single_number $attributes $attribute $context]
                }
            }
        }
    }
    dict for {when value} [::fd::leakage::written $path $cell] {
        dict set values "leakage when $when" $value
    }
    return $values
}

# Largest relative change of the pin capacitances and of the leakage over the cells of both libraries
proc ::fd::compare::scalar_changes {previous current} {
    set largest [dict create capacitance "" leakage ""]
    foreach cell [cells $current] {
        if {$cell ni [cells $previous]} {
            continue
        }
        set old [scalars $previous $cell]
        dict for {name value} [scalars $current $cell] {
            if {![dict exists $old $name]} {
                continue
            }
            set was [dict get $old $name]
            if {$was == 0} {
                ::fd::fail "$previous: cell $cell $name is 0, so no relative change can be taken"
            }
            set change [expr {($value - $was) / abs($was)}]
            set kind [expr {[string match leakage* $name] ? "leakage" : "capacitance"}]
            set top [dict get $largest $kind]
            if {$top eq "" || abs($change) > abs([dict get $top change])} {
                dict set largest $kind [dict create cell $cell name $name previous $was current $value change $change]
            }
        }
    }
    return $largest
}

# Position of a value in an index, or -1 when it is not a grid point
proc ::fd::compare::position {index value} {
    set position 0
    foreach point $index {
        if {abs($point - $value) <= 1e-9 * max(abs($point), 1e-12)} {
            return $position
        }
        incr position
    }
    return -1
}

# Every entry of the current library against the previous one, as a share of the bound
#
# An entry on a grid point of the previous table is compared with that entry,
# and any other with the previous table's interpolation at its point. Cells
# and tables found in one library only are listed, not compared.
proc ::fd::compare::libraries {previous current} {
    set rows {}
    set only_previous {}
    set only_current {}
    set previous_cells [cells $previous]
    set current_cells [cells $current]
    foreach cell $previous_cells {
        if {$cell ni $current_cells} {
            lappend only_previous $cell
        }
    }
    foreach cell $current_cells {
        if {$cell ni $previous_cells} {
            lappend only_current $cell
            continue
        }
        set old [tables $previous $cell]
        set new [tables $current $cell]
        dict for {key table} $old {
            if {![dict exists $new $key]} {
                lappend only_previous "$cell [describe $key]"
            }
        }
        dict for {key table} $new {
            if {![dict exists $old $key]} {
                lappend only_current "$cell [describe $key]"
                continue
            }
            set before [dict get $old $key]
            foreach slew [dict get $table index_1] row [dict get $table values] {
                foreach load [dict get $table index_2] value $row {
                    set slew_position [position [dict get $before index_1] $slew]
                    set load_position [position [dict get $before index_2] $load]
                    if {$slew_position >= 0 && $load_position >= 0} {
                        set was [lindex [dict get $before values] $slew_position $load_position]
                        set on_grid 1
                    } else {
                        set was [::fd::table::interpolate [dict get $before index_1] [dict get $before index_2] \
                            [dict get $before values] $slew $load]
                        set on_grid 0
                    }
                    lappend rows [dict create cell $cell key $key slew $slew load $load \
                        previous $was current $value on_grid $on_grid share [::fd::char::share $was $value]]
                }
            }
        }
    }
    if {[llength $rows] == 0} {
        ::fd::fail "$previous and $current have no delay or slew table in common"
    }
    return [dict create rows $rows only_previous $only_previous only_current $only_current \
        scalars [scalar_changes $previous $current]]
}

# Arc and table of a key as text
proc ::fd::compare::describe {key} {
    lassign $key pin related when table
    set text "$related to $pin"
    if {$when ne ""} {
        append text " when $when"
    }
    return "$text $table"
}

# Row of the largest share, the first of equals, among rows on or off the previous grid
proc ::fd::compare::largest {rows on_grid} {
    set largest ""
    foreach row $rows {
        if {[dict get $row on_grid] != $on_grid} {
            continue
        }
        if {$largest eq "" || [dict get $row share] > [dict get $largest share]} {
            set largest $row
        }
    }
    return $largest
}

# One row as table cells: cell, arc and table, point, values in ps and share
proc ::fd::compare::cells_of {row} {
    return [format "%s | %s | %.6g ns, %.6g pF | %.3f | %.3f | %+.3f | %.2f" \
        [dict get $row cell] [describe [dict get $row key]] [dict get $row slew] [dict get $row load] \
        [expr {[dict get $row previous] * 1e3}] [expr {[dict get $row current] * 1e3}] \
        [expr {([dict get $row current] - [dict get $row previous]) * 1e3}] [dict get $row share]]
}

# Section of the results document for each corner's comparison
#
# comparisons holds the corner, the previous library's name and the result
# of libraries for each corner.
proc ::fd::compare::section {comparisons} {
    variable listed_share
    set limits [::fd::char::limits]
    set bound "[dict get $limits arc_error_pct] % or [dict get $limits arc_error_ps] ps"
    set lines [list "## Change against the previous library" ""]
    lappend lines "Each delay and slew entry of the written library is compared with the library named in the table, at the same slew and load. Where the point is not on the previous grid, the previous table is interpolated there, and such entries are counted apart because the interpolation adds its own error. A change is given as a share of the specification's bound of $bound, taken on the previous value. Every entry that moves by more than $listed_share of the bound is listed below the table." ""
    lappend lines "| Corner | Previous library | Entries on its grid | Entries changed | Largest change, share of the bound | Where | Entries off its grid | Largest change off its grid |" \
        "|---|---|---:|---:|---:|---|---:|---:|"
    set listed {}
    foreach {corner name result} $comparisons {
        set rows [dict get $result rows]
        set on [lmap row $rows {if {![dict get $row on_grid]} continue; set row}]
        set off [lmap row $rows {if {[dict get $row on_grid]} continue; set row}]
        set top [largest $rows 1]
        set top_off [largest $rows 0]
        set changed [llength [lmap row $on {if {[dict get $row share] == 0} continue; set row}]]
        set share none
        set where none
        set share_off none
        if {$top ne ""} {
            set share [format %.3f [dict get $top share]]
        }
        if {$top ne "" && $changed > 0} {
            set where [format "%s %s at %.6g ns, %.6g pF" [dict get $top cell] [describe [dict get $top key]] \
                [dict get $top slew] [dict get $top load]]
        }
        if {$top_off ne ""} {
            set share_off [format %.3f [dict get $top_off share]]
        }
        lappend lines [format "| %s | %s | %d | %d | %s | %s | %d | %s |" $corner $name [llength $on] $changed \
            $share $where [llength $off] $share_off]
        foreach row $rows {
            if {[dict get $row share] > $listed_share} {
                set previous_value [lindex {interpolation grid} [dict get $row on_grid]]
                lappend listed "| $corner | [cells_of $row] | $previous_value |"
            }
        }
        foreach {side names} [list "the previous library only" [dict get $result only_previous] \
                "the written library only" [dict get $result only_current]] {
            if {[llength $names] > 0} {
                lappend listed_apart "$corner, in $side: [join $names {, }]"
            }
        }
    }
    lappend lines ""
    if {[llength $listed] == 0} {
        lappend lines "No entry moves by more than $listed_share of the bound."
    } else {
        lappend lines "| Corner | Cell | Arc and table | Point | Previous (ps) | Written (ps) | Change (ps) | Share of the bound | Previous value from |" \
            "|---|---|---|---|---:|---:|---:|---:|---|"
        lappend lines {*}$listed
    }

    # Pin capacitance and leakage, which the bound does not cover
    lappend lines "" "The pin capacitances and leakage states of the same cells are compared as relative changes." ""
    lappend lines "| Corner | Quantity | Largest change | Where | Previous | Written |" "|---|---|---:|---|---:|---:|"
    foreach {corner name result} $comparisons {
        foreach {kind unit} {capacitance pF leakage nW} {
            set top [dict get $result scalars $kind]
            if {$top eq ""} {
                lappend lines "| $corner | $kind | none | no value in common | | |"
                continue
            }
            lappend lines [format "| %s | %s | %+.3f %% | %s %s | %.6g %s | %.6g %s |" $corner $kind \
                [expr {[dict get $top change] * 100}] [dict get $top cell] [dict get $top name] \
                [dict get $top previous] $unit [dict get $top current] $unit]
        }
    }
    if {[info exists listed_apart]} {
        lappend lines "" "Cells and tables that are not compared, because one library lacks them:" ""
        foreach line $listed_apart {
            lappend lines "- $line"
        }
    }
    return [join $lines \n]
}

# Path of a corner's published library, from liberty/ or from a git revision of it
#
# A revision's file is written under folder, because git keeps no copy on disk.
proc ::fd::compare::published {corner revision folder} {
    set name [file join liberty $corner forgedelay_$corner.lib]
    if {$revision eq ""} {
        set path [file join [::fd::root] $name]
        if {![file isfile $path]} {
            ::fd::fail "$name is not published"
        }
        return $path
    }
    if {[catch {exec git -C [::fd::root] show $revision:$name} text]} {
        ::fd::fail "cannot read $name at revision $revision: $text"
    }
    return [::fd::write_file [file join $folder $revision $corner.lib] $text\n]
}
