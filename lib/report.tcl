# Results report

package require json
package require csv
package require forgedelay::util
package require forgedelay::cells
package provide forgedelay::report 1.0

namespace eval ::fd::report {
    # Upper edges of the histogram bins, in percent of absolute error
    variable bins {1 2 5 10 15 20 25 30 40 50}
}

# Read one signoff run's report.json and reference tables
proc ::fd::report::read_run {folder} {
    set path [file join $folder report.json]
    if {[catch {::json::json2dict [::fd::slurp $path]} report]} {
        ::fd::fail "cannot read signoff's report $path: $report"
    }
    foreach key {version name verdict figures checks} {
        if {![dict exists $report $key]} {
            ::fd::fail "$path has no '$key' section"
        }
    }
    set references {}
    foreach csv_path [lsort [glob -nocomplain -directory [file join $folder models] reference.*.csv]] {
        regexp {reference\.(.*)\.csv$} [file tail $csv_path] -> corner
        dict set references $corner [read_reference $csv_path]
    }
    return [dict create report $report references $references path $path]
}

# Read a reference CSV into rows of cell, arc, table, own and kit values
proc ::fd::report::read_reference {path} {
    set lines [split [string trim [::fd::slurp $path]] \n]
    set columns [::csv::split [lindex $lines 0]]
    foreach needed {cell arc table own_ps kit_ps} {
        if {$needed ni $columns} {
            ::fd::fail "$path has no column $needed"
        }
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [::csv::split $line]
        if {[llength $values] != [llength $columns]} {
            ::fd::fail "$path line $number: [llength $values] fields for [llength $columns] columns"
        }
        set row {}
        foreach column $columns value $values {
            dict set row $column $value
        }
        foreach key {own_ps kit_ps} {
            if {![::fd::is_number [dict get $row $key]]} {
                ::fd::fail "$path line $number: $key '[dict get $row $key]' is not a number"
            }
        }
        if {[dict get $row kit_ps] == 0} {
            ::fd::fail "$path line $number: the kit's value is zero, so it has no relative error"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        ::fd::fail "$path holds no entries"
    }
    return $rows
}

# Signed error in percent, in floating point whatever the inputs look like
proc ::fd::report::relative {value reference} {
    return [expr {(double($value) - double($reference)) / double($reference) * 100.0}]
}

proc ::fd::report::median {values} {
    if {[llength $values] == 0} {
        ::fd::fail "median of no values"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {(double([lindex $sorted $middle-1]) + [lindex $sorted $middle]) / 2.0}]
}

# Count absolute errors in percent into the bins
proc ::fd::report::histogram {errors} {
    variable bins
    set counts [lrepeat [expr {[llength $bins] + 1}] 0]
    foreach error $errors {
        set slot [llength $bins]
        for {set index 0} {$index < [llength $bins]} {incr index} {
            if {abs($error) <= [lindex $bins $index]} {
                set slot $index
                break
            }
        }
        lset counts $slot [expr {[lindex $counts $slot] + 1}]
    }
    return $counts
}

# Arc class of an arc name such as A-X or SLEEP-X@A
proc ::fd::report::arc_class {cells cell arc} {
    set related [lindex [split $arc -] 0]
    foreach description [::fd::cells::arcs $cells $cell] {
        if {[dict get $description related] eq $related} {
            return [dict get $description class]
        }
    }
    ::fd::fail "no arc of $cell in the cell list starts at $related (from '$arc')"
}

proc ::fd::report::histogram_table {title groups} {
    variable bins
    set header "| $title |"
    set rule "|---|"
    set previous 0
    foreach edge $bins {
        append header " $previous–$edge % |"
        append rule "---:|"
        set previous $edge
    }
    append header " over $previous % | entries | median |"
    append rule "---:|---:|---:|"
    set lines [list $header $rule]
    dict for {name errors} $groups {
        set line "| $name |"
        foreach count [histogram $errors] {
            append line " $count |"
        }
        set absolute [lmap error $errors {expr {abs($error)}}]
        append line " [llength $errors] | [format %.1f [median $absolute]] % |"
        lappend lines $line
    }
    return [join $lines \n]
}

# Table of each arc's final grid after refinement
proc ::fd::report::grids {characterisations} {
    set lines [list "| Corner | Cell | Arc | Grid (slews × loads) | Rounds | Probes | Worst probe against the final table, share of the bound |" \
        "|---|---|---|---:|---:|---:|---:|"]
    foreach characterisation $characterisations {
        set corner [dict get $characterisation corner name]
        dict for {cell data} [dict get $characterisation cells] {
            foreach arc [dict get $data arcs] {
                set table [dict get $arc tables cell_rise]
                lappend lines [format "| %s | %s | %s to %s | %d × %d | %d | %d | %.2f |" $corner $cell \
                    [dict get $arc related] [dict get $arc pin] \
                    [llength [dict get $table index_1]] [llength [dict get $table index_2]] \
                    [dict get $arc refinement rounds] [dict get $arc refinement probes] \
                    [dict get $arc refinement worst_share]]
            }
        }
    }
    return [join $lines \n]
}

# Write the results document for one signoff run
proc ::fd::report::write {path folder run_text {characterisations {}}} {
    set cells [::fd::cells::load]
    set run [read_run $folder]
    set report [dict get $run report]
    set lines {}
    lappend lines "# forgedelay results" ""
    lappend lines "This file is generated by `forgedelay report` from signoff's report of the run below. Do not edit it." ""
    lappend lines "## Run" ""
    lappend lines $run_text ""
    lappend lines "signoff [dict get $report version] gave the verdict [dict get $report verdict] for configuration [dict get $report name]." ""

    # Final grids of the characterisation
    if {[llength $characterisations] > 0} {
        lappend lines "## Grids" ""
        lappend lines "Each arc starts on the kit's grid and gains points until a probe halfway along each interval stays within half of the specification's delay and slew bound. The last column compares every probe point of every round that is not on the final grid with the final table's interpolation. It is a figure at the probes, not a bound at every point between them." ""
        lappend lines [grids $characterisations] ""
    }

    # Kit median of each corner, as signoff computed it
    lappend lines "## Distance from the kit's tables" ""
    lappend lines "The error of an entry is (own − kit) / kit, over the entries that signoff compares with the kit's tables of the same corner (models/reference.CORNER.csv of its run). The corner's figure is signoff's, and each cell's median is computed here from that table by the same definition." ""
    lappend lines "| Corner | Cell | Entries | Median absolute error |" "|---|---|---:|---:|"
    set figures [dict get $report figures]
    dict for {corner rows} [dict get $run references] {
        set figure ""
        dict for {name value} $figures {
            if {[string match "kit_median_error_${corner}_*_pct" $name]} {
                set figure $value
            }
        }
        if {$figure eq ""} {
            ::fd::fail "[dict get $run path] has no kit median figure for $corner"
        }
        lappend lines "| $corner | all | [llength $rows] | [format %.1f $figure] % |"
        set by_cell {}
        foreach row $rows {
            dict lappend by_cell [dict get $row cell] [expr {abs([relative [dict get $row own_ps] [dict get $row kit_ps]])}]
        }
        dict for {cell errors} $by_cell {
            lappend lines "| $corner | $cell | [llength $errors] | [format %.1f [median $errors]] % |"
        }
    }
    lappend lines ""

    # Histograms per arc class against the kit
    dict for {corner rows} [dict get $run references] {
        set groups {}
        foreach row $rows {
            set class [arc_class $cells [dict get $row cell] [dict get $row arc]]
            dict lappend groups "$class [dict get $row table]" [relative [dict get $row own_ps] [dict get $row kit_ps]]
        }
        lappend lines "### Against the kit at $corner" ""
        lappend lines [histogram_table "Arc class and table" [dict_sorted $groups]] ""
    }

    # Histograms per arc class against signoff's own ngspice runs
    if {![dict exists $report checks arcs items]} {
        ::fd::fail "[dict get $run path] has no items of the arcs check; run signoff whole first"
    }
    set groups {}
    foreach item [dict get $report checks arcs items] {
        if {![dict exists $item table_ps] || ![dict exists $item ngspice_ps]} {
            continue
        }
        lassign [split [dict get $item name] /] cell corner kind arc
        set reference [tcl::mathfunc::max {*}[dict get $item ngspice_ps]]
        dict lappend groups "$corner [arc_class $cells $cell $arc] $kind" [relative [dict get $item table_ps] $reference]
    }
    if {[dict size $groups] == 0} {
        ::fd::fail "[dict get $run path] holds no delay or slew item of the arcs check"
    }
    lappend lines "## Against ngspice" ""
    lappend lines "Each entry is one delay or slew item of signoff's arcs check, on a grid point or between grid points, against signoff's own ngspice run (the slowest side state where it ran several)." ""
    lappend lines [histogram_table "Corner, arc class and quantity" [dict_sorted $groups]] ""
    ::fd::write_file $path [join $lines \n]
    return $path
}

proc ::fd::report::dict_sorted {groups} {
    set sorted {}
    foreach key [lsort [dict keys $groups]] {
        dict set sorted $key [dict get $groups $key]
    }
    return $sorted
}
