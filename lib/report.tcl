# Results report

package require json
package require csv
package require forgedelay::util
package require forgedelay::cells
package require forgedelay::constraint
package provide forgedelay::report 1.0

namespace eval ::fd::report {
    # Upper edges of the histogram bins, in percent of absolute error
    variable bins {1 2 5 10 15 20 25 30 40 50}

    # Upper edges of the bins of constraints, in ps of absolute error
    variable ps_bins {1 2 5 10 20 50 100 200 500 1000}

    # Arc and constraint classes of the cell list, with the names the document gives them
    variable classes {
        combinational combinational
        clamp clamp
        level_shift {level shift}
        always_on_buffer {always-on buffer}
        latch_data {latch data}
        latch_enable {latch enable}
        setup setup
        hold hold
        pulse_width {pulse width}
    }

    # Timing types of the constraints, by the kind that names them in signoff's items
    variable constraint_types {setup setup_falling hold hold_falling pulse min_pulse_width}

    # Order of the rows within a class
    variable quantities {delay slew cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}

    # Powers of ten of the prefixes in signoff's units
    variable prefixes {a -18 f -15 p -12 n -9 u -6 m -3 {} 0}

    # A number as signoff prints it with %.4g
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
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
    foreach needed {cell arc table own_ps kit_ps timing_type} {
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
        # Allow a zero kit value in a constraint, whose error is taken in ps
        if {[dict get $row kit_ps] == 0 && ![constraint_row $row]} {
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

# Median absolute and median signed error of signed errors
proc ::fd::report::medians {errors} {
    return [list [median [lmap error $errors {expr {abs($error)}}]] [median $errors]]
}

# Relative errors in percent of reference rows
proc ::fd::report::errors {rows} {
    return [lmap row $rows {
        if {[dict get $row kit_ps] == 0} {
            ::fd::fail "[dict get $row cell] [dict get $row arc] [dict get $row table]: the kit's value is zero, so it has no relative error"
        }
        relative [dict get $row own_ps] [dict get $row kit_ps]
    }]
}

# Whether a reference row is a setup, hold or pulse width entry
proc ::fd::report::constraint_row {row} {
    variable constraint_types
    return [expr {[dict get $row timing_type] in [dict values $constraint_types]}]
}

# Error of a reference row against the kit with its unit: ps for a constraint, else percent
#
# A constraint can lie close to zero (the kit's setup can be 0.8 ps), where
# a relative error means nothing.
proc ::fd::report::kit_error {row} {
    if {[constraint_row $row]} {
        return [list [expr {double([dict get $row own_ps]) - double([dict get $row kit_ps])}] ps]
    }
    return [list [relative [dict get $row own_ps] [dict get $row kit_ps]] %]
}

# Group rows by their values under the given columns, in the order they first appear
proc ::fd::report::grouped {rows columns} {
    set groups {}
    foreach row $rows {
        dict lappend groups [lmap column $columns {dict get $row $column}] $row
    }
    return $groups
}

# Keep the rows that signoff's kit median covers
proc ::fd::report::judged {rows} {
    # Leave out constraints where the corner has delays and slews, because signoff does
    set delays {}
    foreach row $rows {
        if {![string match *_constraint [dict get $row table]]} {
            lappend delays $row
        }
    }
    if {[llength $delays] > 0} {
        return $delays
    }
    return $rows
}

# Signoff's kit median of one corner, from plain or extracted netlists
proc ::fd::report::kit_figure {run corner} {
    set figures [dict get $run report figures]
    set found {}
    foreach kind {plain extracted} {
        if {[dict exists $figures kit_median_error_${corner}_${kind}_pct]} {
            lappend found kit_median_error_${corner}_${kind}_pct
        }
    }
    if {[llength $found] == 0} {
        ::fd::fail "[dict get $run path] has no kit median figure for $corner"
    }
    if {[llength $found] > 1} {
        ::fd::fail "[dict get $run path] has kit median figures of both netlist kinds for $corner ([join $found {, }]), so neither stands for the whole corner"
    }
    set value [dict get $figures [lindex $found 0]]
    if {![::fd::is_number $value]} {
        ::fd::fail "[dict get $run path]: [lindex $found 0] '$value' is not a number"
    }
    return $value
}

proc ::fd::report::percent {value {unit %}} {
    return "[format %.1f $value] $unit"
}

proc ::fd::report::signed {value {unit %}} {
    return "[format %+.1f $value] $unit"
}

# Count absolute errors into the bins, by default those in percent
proc ::fd::report::histogram {errors {bins ""}} {
    if {$bins eq ""} {
        set bins $::fd::report::bins
    }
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

# Class in the cell list of an arc, such as A-X or SLEEP-X@A, or of a constraint, such as SLEEP_B-D
#
# A delay's arc runs from its related pin to its output, and a constraint's
# from its related pin to its constrained pin. A timing type, where one is
# given, must match as well.
proc ::fd::report::arc_class {cells cell arc {type ""}} {
    variable constraint_types
    set ends [split $arc -]
    if {[llength $ends] != 2} {
        ::fd::fail "$cell: '$arc' is not an arc of two pins"
    }
    lassign $ends related pin
    if {$type in [dict values $constraint_types]} {
        foreach constraint [::fd::cells::constraints $cells $cell] {
            if {[dict get $constraint related] eq $related && [dict get $constraint pin] eq $pin
                    && [dict get $constraint type] eq $type} {
                return [known_class $cell $arc [dict get $constraint class]]
            }
        }
        ::fd::fail "no constraint of $cell in the cell list is a $type of $pin related to $related (from '$arc')"
    }

    # Drop the side condition of a clamp arc
    set pin [lindex [split $pin @] 0]
    foreach description [::fd::cells::arcs $cells $cell] {
        if {[dict get $description related] eq $related && [dict get $description pin] eq $pin
                && ($type eq "" || [dict get $description type] eq $type)} {
            return [known_class $cell $arc [dict get $description class]]
        }
    }
    set typed [expr {$type eq "" ? "" : " with timing type $type"}]
    ::fd::fail "no arc of $cell in the cell list starts at $related and ends at $pin$typed (from '$arc')"
}

# Check that the report has a name for a class of the cell list
proc ::fd::report::known_class {cell arc class} {
    variable classes
    if {![dict exists $classes $class]} {
        ::fd::fail "arc $arc of $cell has class '$class' in the cell list, which is none of [join [dict keys $classes] {, }]"
    }
    return $class
}

proc ::fd::report::class_name {class} {
    variable classes
    return [dict get $classes $class]
}

# Convert a number in a unit such as pF or nW to the target unit, fF or pW
proc ::fd::report::convert {name value unit target} {
    variable prefixes
    set base [string index $target end]
    if {![regexp {^([a-z]?)([FW])$} $unit -> prefix found] || $found ne $base || ![dict exists $prefixes $prefix]} {
        ::fd::fail "$name: '$unit' is not a unit of [expr {$base eq "F" ? "capacitance" : "power"}]"
    }
    set shift [expr {[dict get $prefixes $prefix] - [dict get $prefixes [string index $target 0]]}]
    return [expr {double($value) * 10.0 ** $shift}]
}

# Signed error of a Liberty value against the end of ngspice's range furthest from it
proc ::fd::report::furthest {name value ends} {
    # Keep the lower end on a tie, whose relative error is the larger
    set ends [lsort -real $ends]
    set reference [lindex $ends 0]
    foreach end [lrange $ends 1 end] {
        if {abs($value - $end) > abs($value - $reference)} {
            set reference $end
        }
    }
    if {$reference == 0} {
        ::fd::fail "$name: ngspice gives 0, so the item has no relative error"
    }
    return [relative $value $reference]
}

# Signed error of a pin capacitance item, such as "capacitance is 1.067 fF; charge over swing in ngspice is 0.9512 to 1.08 fF"
proc ::fd::report::capacitance_error {name text} {
    variable number
    set pattern "^(?:rise_|fall_)?capacitance is (${number}) (\\w+); charge over swing in ngspice is (${number})(?: to (${number}))? (\\w+)\$"
    if {![regexp $pattern $text -> value unit low high range_unit]} {
        ::fd::fail "$name: cannot read the capacitance item '$text'"
    }
    return [range_error $name $value $unit [list $low $high] $range_unit fF]
}

# Signed error of a leakage item against all sources at the configured gmin
proc ::fd::report::leakage_error {name text} {
    variable number
    set gmin_span "(${number})(?: to (${number}))? (\\w+) at the configured gmin"
    set floor_span "${number}(?: to ${number})? \[a-z\]?W at ${number}"
    set pattern "^Liberty gives (${number}) (\\w+); all sources in ngspice give $gmin_span and $floor_span\$"
    if {![regexp $pattern $text -> value unit low high range_unit]} {
        ::fd::fail "$name: cannot read the leakage item '$text'"
    }
    return [range_error $name $value $unit [list $low $high] $range_unit pW]
}

# Signed error of a value against the furthest end of a range, both converted to the target unit
proc ::fd::report::range_error {name value unit ends range_unit target} {
    set converted [lmap end $ends {
        if {$end eq ""} continue
        convert $name $end $range_unit $target
    }]
    return [furthest $name [convert $name $value $unit $target] $converted]
}

# Corner, class, quantity and signed error of one arcs item against ngspice, or nothing for an item that is not counted
proc ::fd::report::ngspice_entry {cells item} {
    variable number
    foreach key {name text} {
        if {![dict exists $item $key]} {
            ::fd::fail "an item of the arcs check has no $key: $item"
        }
    }
    set name [dict get $item name]
    set text [dict get $item text]
    lassign [split $name /] cell corner kind arc

    if {$kind eq "capacitance"} {
        return [list $corner capacitance "pin capacitance" [capacitance_error $name $text]]
    }
    if {$kind eq "leakage"} {
        if {$arc eq "run"} {
            ::fd::fail "$name: signoff could not run leakage ($text)"
        }
        # Check the mean's text and leave it out, because it compares Liberty with Liberty
        if {$arc eq "mean"} {
            if {![regexp "^the cell's figure is ${number} \[a-z\]?W, and its states' are ${number}(?: to ${number})? \[a-z\]?W\$" $text]} {
                ::fd::fail "$name: cannot read the leakage item '$text'"
            }
            return {}
        }
        return [list $corner leakage "leakage power" [leakage_error $name $text]]
    }

    # Skip items with no table figure, such as energy and constraints
    if {![dict exists $item table_ps] || ![dict exists $item ngspice_ps]} {
        return {}
    }

    # Judge a delay or slew against the slowest side state
    set table [dict get $item table_ps]
    set values [dict get $item ngspice_ps]
    if {[llength $values] == 0} {
        ::fd::fail "$name: ngspice_ps is empty"
    }
    foreach value [linsert $values 0 $table] {
        if {![::fd::is_number $value]} {
            ::fd::fail "$name: '$value' in table_ps or ngspice_ps is not a number"
        }
    }
    set reference [::tcl::mathfunc::max {*}$values]
    if {$reference == 0} {
        ::fd::fail "$name: ngspice gives 0 ps, so the item has no relative error"
    }
    return [list $corner [class_name [arc_class $cells $cell $arc]] $kind [relative $table $reference]]
}

# Cell, corner, class, item, status and text of a setup, hold or pulse width item, or nothing for another item
#
# signoff gives these items as text only, with no table or ngspice figure.
proc ::fd::report::constraint_entry {cells item} {
    variable constraint_types
    foreach key {name status text} {
        if {![dict exists $item $key]} {
            ::fd::fail "an item of the arcs check has no $key: $item"
        }
    }
    set parts [split [dict get $item name] /]
    lassign $parts cell corner kind arc
    if {![dict exists $constraint_types $kind]} {
        return {}
    }
    set class [arc_class $cells $cell $arc [dict get $constraint_types $kind]]
    return [list $cell $corner [class_name $class] [join [lrange $parts 2 end] /] [dict get $item status] [dict get $item text]]
}

proc ::fd::report::rank {order value} {
    set index [lsearch -exact $order $value]
    return [expr {$index < 0 ? [llength $order] : $index}]
}

# Order histogram rows, keyed by class and table or quantity, as the classes are listed
proc ::fd::report::sorted_rows {groups} {
    variable classes
    variable quantities
    set order [concat [dict values $classes] capacitance leakage]
    set ranked [lmap key [dict keys $groups] {
        list [rank $order [lindex $key 0]] [rank $quantities [lindex $key 1]] [lindex $key 1] $key
    }]
    # Sort from the last key to the first, relying on lsort being stable
    set ranked [lsort -index 2 $ranked]
    set ranked [lsort -integer -index 1 $ranked]
    set ranked [lsort -integer -index 0 $ranked]
    set sorted {}
    foreach entry $ranked {
        set key [lindex $entry 3]
        dict set sorted $key [dict get $groups $key]
    }
    return $sorted
}

# Histogram of each group of signed errors, by default in percent
proc ::fd::report::histogram_table {columns groups {bins ""} {unit %}} {
    if {$bins eq ""} {
        set bins $::fd::report::bins
    }
    set header "|"
    set rule "|"
    foreach column $columns {
        append header " $column |"
        append rule "---|"
    }
    set previous 0
    foreach edge $bins {
        append header " $previous–$edge $unit |"
        append rule "---:|"
        set previous $edge
    }
    append header " over $previous $unit | entries | median | signed median |"
    append rule "---:|---:|---:|---:|"
    set lines [list $header $rule]
    dict for {key errors} $groups {
        set line "|"
        foreach value $key {
            append line " $value |"
        }
        foreach count [histogram $errors $bins] {
            append line " $count |"
        }
        lassign [medians $errors] absolute middle
        append line " [llength $errors] | [percent $absolute $unit] | [signed $middle $unit] |"
        lappend lines $line
    }
    return [join $lines \n]
}

# Table of each constraint table's final grid after refinement
proc ::fd::report::constraint_grids {characterisations} {
    set lines [list "| Corner | Cell | Constraint | Table | Grid (related × constrained slews) | Lines at bends | Rounds | Probes of the last round | Transients | CPU (s) |" \
        "|---|---|---|---|---:|---:|---:|---:|---:|---:|"]
    set count 0
    foreach characterisation $characterisations {
        set corner [dict get $characterisation corner name]
        dict for {cell data} [dict get $characterisation cells] {
            if {![dict exists $data constraints]} {
                continue
            }
            foreach constraint [dict get $data constraints] {
                dict for {name table} [dict get $constraint tables] {
                    if {![dict exists $constraint refinement $name transients]} {
                        ::fd::fail "$corner $cell [dict get $constraint type] $name: the characterisation has no refinement figures; run 'forgedelay all' again"
                    }
                    set refinement [dict get $constraint refinement $name]
                    set shape [llength [dict get $table index_1]]
                    if {[llength [dict get $table index_2]] > 0} {
                        append shape " × [llength [dict get $table index_2]]"
                    }
                    # Give no CPU time for a table whose decks came partly from the cache
                    set cpu [expr {[dict get $refinement cpu_unknown] > 0 ? "-" : [format %.1f [dict get $refinement cpu]]}]
                    lappend lines [format "| %s | %s | %s of %s against %s | %s | %s | %d | %d | %d | %d | %s |" $corner $cell \
                        [dict get $constraint type] [dict get $constraint pin] [dict get $constraint related] $name $shape \
                        [dict get $refinement bends] [dict get $refinement rounds] [dict get $refinement probes] \
                        [dict get $refinement transients] $cpu]
                    incr count
                }
            }
        }
    }
    if {$count == 0} {
        return ""
    }
    return [join $lines \n]
}

# Table of each arc's final grid after refinement
proc ::fd::report::grids {characterisations} {
    set lines [list "| Corner | Cell | Arc | Grid (slews × loads) | Rounds | Probes | Worst probe against the final table, share of the bound | Worst end level, share of the rail band |" \
        "|---|---|---|---:|---:|---:|---:|---:|"]
    foreach characterisation $characterisations {
        set corner [dict get $characterisation corner name]
        dict for {cell data} [dict get $characterisation cells] {
            foreach arc [dict get $data arcs] {
                set table [dict get $arc tables cell_rise]
                if {![dict exists $arc refinement end_share]} {
                    ::fd::fail "$corner $cell [dict get $arc related] to [dict get $arc pin]: the characterisation has no end level figure; run 'forgedelay all' again"
                }
                lappend lines [format "| %s | %s | %s to %s | %d × %d | %d | %d | %.2f | %.3f |" $corner $cell \
                    [dict get $arc related] [dict get $arc pin] \
                    [llength [dict get $table index_1]] [llength [dict get $table index_2]] \
                    [dict get $arc refinement rounds] [dict get $arc refinement probes] \
                    [dict get $arc refinement worst_share] [dict get $arc refinement end_share]]
            }
        }
    }
    return [join $lines \n]
}

# Write the results document for one signoff run, with any further sections at its end
proc ::fd::report::write {path folder run_text {characterisations {}} {appendix ""}} {
    variable ps_bins
    set cells [::fd::cells::load]
    set run [read_run $folder]
    set report [dict get $run report]
    set lines {}
    lappend lines "# forgedelay results" ""
    lappend lines "This file is generated by `forgedelay report` from signoff's report of the run below. Do not edit it." ""
    lappend lines "## Run" ""
    lappend lines $run_text ""
    set written [clock format [file mtime [dict get $run path]] -format {%Y-%m-%d %H:%M} -gmt 1]
    lappend lines "signoff [dict get $report version] gave the verdict [dict get $report verdict] for configuration [dict get $report name] in the run whose report.json was written at $written UTC." ""

    # Final grids of the characterisation
    if {[llength $characterisations] > 0} {
        lappend lines "## Grids" ""
        lappend lines "Each arc starts on the kit's grid and gains points until a probe halfway along each interval stays within half of the specification's delay and slew bound. The next to last column compares every probe point of every round that is not on the final grid with the final table's interpolation. It is a figure at the probes, not a bound at every point between them. The last column gives the output level just before each point's stop, over every grid and probe point, as a share of the 10 % of the supply within which the rail check requires it. A share near 1 means that the settling time after the second input edge is nearly too short for some point." ""
        lappend lines [grids $characterisations] ""
        set constraint_table [constraint_grids $characterisations]
        if {$constraint_table ne ""} {
            lappend lines [format "The setup, hold and pulse width tables start on the kit's 3×3 grid and gain slews until every probe of a round lies within the specification's %g ps bound of the table's interpolation, by the rule in the README (The isolation latch). A line at a bend is one placed where the searched values bend, not halfway. The transients are those of every search and probe of the table, and the CPU time is that of its decks, model loading included. A dash means that some of its decks came from the cache. The section on unseen points gives the searched error between grid points." \
                $::fd::constraint::bound_ps] ""
            lappend lines $constraint_table ""
        }
    }

    # Kit median of each corner, as signoff computed it
    lappend lines "## Distance from the kit's tables" ""
    lappend lines "The error of an entry is (own − kit) / kit, over the entries that signoff compares with the kit's tables of the same corner (models/reference.CORNER.csv of its run). The absolute median of a whole corner is signoff's figure, and every other median is computed here from that table by the same definition. Like signoff's figure, the first table leaves out constraint entries at a corner that has delay and slew entries." ""
    lappend lines "The signed median is the median of the signed errors. A negative signed median means that forgedelay's entries are smaller (faster) than the kit's, and too much added capacitance would show as a positive one." ""
    lappend lines "A setup, hold or pulse width entry can lie close to zero (the kit's setup can be 0.8 ps), where a relative error means nothing. Outside the first table, the error of these entries is therefore given in ps, as own − kit. The second table names each of their tables with its timing type, because setup, hold and pulse width share the table names rise_constraint and fall_constraint." ""
    lappend lines "| Corner | Cell | Entries | Median absolute error | Median signed error |" "|---|---|---:|---:|---:|"
    dict for {corner rows} [dict get $run references] {
        set rows [judged $rows]
        set figure [kit_figure $run $corner]
        lappend lines "| $corner | all | [llength $rows] | [percent $figure] | [signed [median [errors $rows]]] |"
        dict for {key cell_rows} [grouped $rows cell] {
            lassign [medians [errors $cell_rows]] absolute middle
            lappend lines "| $corner | [lindex $key 0] | [llength $cell_rows] | [percent $absolute] | [signed $middle] |"
        }
    }
    lappend lines ""

    # List the medians of each table of each cell
    lappend lines "| Corner | Cell | Table | Entries | Median absolute error | Median signed error |" "|---|---|---|---:|---:|---:|"
    dict for {corner rows} [dict get $run references] {
        set groups {}
        foreach row $rows {
            set table [dict get $row table]
            if {[constraint_row $row]} {
                set table "[dict get $row timing_type] $table"
            }
            lassign [kit_error $row] error unit
            dict lappend groups [list [dict get $row cell] $table $unit] $error
        }
        dict for {key table_errors} $groups {
            lassign $key cell table unit
            lassign [medians $table_errors] absolute middle
            lappend lines "| $corner | $cell | $table | [llength $table_errors] | [percent $absolute $unit] | [signed $middle $unit] |"
        }
    }
    lappend lines ""

    # Histograms per class against the kit, constraints in ps
    lappend lines "The histograms below count the absolute error of every entry of a corner by class and table. The setup, hold and pulse width classes follow in a table of their own with bins in ps." ""
    dict for {corner rows} [dict get $run references] {
        set groups {}
        set constraint_groups {}
        foreach row $rows {
            set class [class_name [arc_class $cells [dict get $row cell] [dict get $row arc] [dict get $row timing_type]]]
            lassign [kit_error $row] error unit
            if {$unit eq "ps"} {
                dict lappend constraint_groups [list $class [dict get $row table]] $error
            } else {
                dict lappend groups [list $class [dict get $row table]] $error
            }
        }
        lappend lines "### Against the kit at $corner" ""
        if {[dict size $groups] > 0} {
            lappend lines [histogram_table {"Arc class" Table} [sorted_rows $groups]] ""
        }
        if {[dict size $constraint_groups] > 0} {
            lappend lines [histogram_table {"Arc class" Table} [sorted_rows $constraint_groups] $ps_bins ps] ""
        }
    }

    # Histograms per class against signoff's own ngspice runs
    if {![dict exists $report checks arcs items]} {
        ::fd::fail "[dict get $run path] has no items of the arcs check; run signoff whole first"
    }
    set groups {}
    set constraint_items {}
    foreach item [dict get $report checks arcs items] {
        set entry [constraint_entry $cells $item]
        if {[llength $entry] > 0} {
            lappend constraint_items $entry
            continue
        }
        set entry [ngspice_entry $cells $item]
        if {[llength $entry] > 0} {
            lassign $entry corner class quantity error
            dict lappend groups [list $corner $class $quantity] $error
        }
    }
    if {[dict size $groups] == 0} {
        ::fd::fail "[dict get $run path] holds no delay, slew, capacitance or leakage item of the arcs check"
    }
    lappend lines "## Against ngspice" ""
    lappend lines "Each entry compares a value of forgedelay's Liberty with signoff's own ngspice run of the same netlist, and its error is (Liberty − ngspice) / ngspice. A delay or slew entry is one item of signoff's arcs check, on a grid point or between grid points, against the slowest side state where signoff ran several. A capacitance entry is one input pin against its charge over swing. signoff gives that charge as a range over several input changes, and the error is taken against the end of the range furthest from the Liberty value. A leakage entry is one input state against the power of all sources at signoff's configured gmin, taken from the furthest end in the same way where it is a range. signoff also compares the cell's leakage with the range of its states, which is a check of Liberty against Liberty with no ngspice run, so that item is left out. Energy items are not counted, and setup, hold and pulse width items are listed after the histograms." ""
    foreach corner [lsort -unique [lmap key [dict keys $groups] {lindex $key 0}]] {
        set rows {}
        dict for {key errors} $groups {
            if {[lindex $key 0] eq $corner} {
                dict set rows [lrange $key 1 end] $errors
            }
        }
        lappend lines "### Against ngspice at $corner" ""
        lappend lines [histogram_table {Class Quantity} [sorted_rows $rows]] ""
    }

    # List the constraint items, which have no figure to count
    if {[llength $constraint_items] > 0} {
        lappend lines "### Setup, hold and pulse width against ngspice" ""
        lappend lines "signoff judges a setup, hold or pulse width entry by its own simulations and gives the result as text with no figure to count, so these items are listed as signoff wrote them. The item names the kind, the related and constrained pins and the edge of the constrained pin." ""
        lappend lines "| Cell | Corner | Class | Item | Result | signoff's text |" "|---|---|---|---|---|---|"
        foreach entry $constraint_items {
            lappend lines "| [join [lmap field $entry {string map {| \\|} $field}] { | }] |"
        }
        lappend lines ""
    }
    if {$appendix ne ""} {
        lappend lines $appendix ""
    }
    ::fd::write_file $path [join $lines \n]
    return $path
}

# Map the name of each study configuration in a folder to its file, in file order
proc ::fd::report::study_configurations {folder} {
    set configurations {}
    foreach path [lsort [glob -nocomplain -directory $folder *.toml]] {
        # Read the top-level name only, because each corner table has a name too
        set name ""
        foreach line [split [::fd::slurp $path] \n] {
            if {[string match {\[*} [string trim $line]]} {
                break
            }
            if {[regexp {^\s*name\s*=\s*"([^"]*)"\s*(#.*)?$} $line -> name]} {
                break
            }
        }
        if {$name eq ""} {
            ::fd::fail "$path has no line name = \"...\" before its first table"
        }
        if {[dict exists $configurations $name]} {
            ::fd::fail "$path and [dict get $configurations $name] both have the name $name"
        }
        dict set configurations $name $path
    }
    return $configurations
}

# Describe a study by the first line of its configuration, a comment
proc ::fd::report::study_description {path} {
    set first [lindex [split [::fd::slurp $path] \n] 0]
    if {![regexp {^# (.*\S)} $first -> description]} {
        ::fd::fail "$path does not begin with a comment line that describes the study"
    }
    return $description
}

# Read one corner's characterisation of a study
proc ::fd::report::read_characterisation {path corner} {
    set result [::fd::slurp $path]
    if {[catch {dict size $result}]} {
        ::fd::fail "$path is not a Tcl dict"
    }
    foreach key {corner cells decks_run seconds workers netlists} {
        if {![dict exists $result $key]} {
            ::fd::fail "$path has no key $key"
        }
    }
    if {![dict exists $result corner name] || [dict get $result corner name] ne $corner} {
        ::fd::fail "$path is not a characterisation at $corner"
    }
    if {[catch {dict size [dict get $result cells]}]} {
        ::fd::fail "$path: its cells are not a Tcl dict"
    }
    foreach key {decks_run workers} {
        if {![string is integer -strict [dict get $result $key]]} {
            ::fd::fail "$path: $key '[dict get $result $key]' is not a count"
        }
    }
    if {![::fd::is_number [dict get $result seconds]]} {
        ::fd::fail "$path: seconds '[dict get $result seconds]' is not a number"
    }
    return $result
}

# Section on the netlist study from each study's signoff run and characterisations
proc ::fd::report::study {studies {root ""}} {
    if {$root eq ""} {
        set root [::fd::root]
    }
    set leave_out "run the study, or pass -studies \"\" to leave it out"

    # Read each study's signoff run and the characterisation of each of its corners
    set runs {}
    set corners {}
    foreach study $studies {
        lassign $study name description order
        foreach corner $order {
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
        if {[dict exists $runs $name]} {
            ::fd::fail "study $name is listed twice"
        }
        set folder [file join $root build signoff $name]
        if {![file isfile [file join $folder report.json]]} {
            ::fd::fail "study $name has no signoff report in $folder; $leave_out"
        }
        set run [read_run $folder]
        if {[dict size [dict get $run references]] == 0} {
            ::fd::fail "study $name has no reference table in [file join $folder models]; $leave_out"
        }
        set characterisations {}
        foreach corner [dict keys [dict get $run references]] {
            set path [file join $root build studies $name char $corner.dict]
            if {![file isfile $path]} {
                ::fd::fail "study $name has no characterisation at $corner in [file dirname $path]; $leave_out"
            }
            dict set characterisations $corner [read_characterisation $path $corner]
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
        dict set runs $name [dict create description $description run $run characterisations $characterisations]
    }

    set lines {}
    lappend lines "## Netlist study" ""
    lappend lines "A study characterises the same cells with another set of netlists and judges it by signoff's kit median only. Each field gives the median absolute error against the kit's tables and, in parentheses, the median signed error, by the definitions above. The absolute median of all cells is signoff's figure for the corner. The verdict in the second table is signoff's, against the plain or the extracted bound, whichever signoff applied to the set." ""

    # Tabulate the medians of each study, cell and corner
    set header "| Study | Cell |"
    set rule "|---|---|"
    foreach corner $corners {
        append header " $corner |"
        append rule "---:|"
    }
    lappend lines $header $rule
    dict for {name study} $runs {
        set run [dict get $study run]
        set references [dict get $run references]
        set cells {}
        dict for {corner rows} $references {
            foreach row $rows {
                if {[dict get $row cell] ni $cells} {
                    lappend cells [dict get $row cell]
                }
            }
        }
        foreach cell $cells {
            set line "| $name | $cell |"
            foreach corner $corners {
                if {![dict exists $references $corner]} {
                    append line " not run |"
                    continue
                }
                set by_cell [grouped [judged [dict get $references $corner]] cell]
                if {![dict exists $by_cell [list $cell]]} {
                    append line " not compared |"
                    continue
                }
                lassign [medians [errors [dict get $by_cell [list $cell]]]] absolute middle
                append line " [percent $absolute] ([signed $middle]) |"
            }
            lappend lines $line
        }
        set line "| $name | all cells |"
        foreach corner $corners {
            if {![dict exists $references $corner]} {
                append line " not run |"
                continue
            }
            set middle [median [errors [judged [dict get $references $corner]]]]
            append line " [percent [kit_figure $run $corner]] ([signed $middle]) |"
        }
        lappend lines $line
    }
    lappend lines ""

    # Name the run behind each figure
    lappend lines "The figures above come from these runs. The date is that of signoff's report file." ""
    lappend lines "| Study | Description | Netlists | Corner | Cells | Decks run | Seconds | Workers | signoff | Verdict | Report date |" \
        "|---|---|---|---|---:|---:|---:|---:|---|---|---|"
    dict for {name study} $runs {
        set report [dict get $study run report]
        set date [clock format [file mtime [dict get $study run path]] -format {%Y-%m-%d %H:%M} -gmt 1]
        dict for {corner result} [dict get $study characterisations] {
            lappend lines [format "| %s | %s | %s | %s | %d | %d | %.1f | %d | %s | %s | %s UTC |" $name \
                [dict get $study description] [dict get $result netlists] $corner [dict size [dict get $result cells]] \
                [dict get $result decks_run] [dict get $result seconds] [dict get $result workers] \
                [dict get $report version] [dict get $report verdict] $date]
        }
    }
    return [join $lines \n]
}

# Net of a comparison furthest from its layout value, by factor, over area and perimeter
proc ::fd::report::worst_net {rows kind} {
    set worst ""
    set distance -1.0
    foreach row $rows {
        if {[dict get $row kind] ne $kind} {
            continue
        }
        foreach quantity {area perimeter} {
            set ratio [dict get $row ${quantity}_ratio]
            if {abs(log($ratio)) > $distance} {
                set distance [expr {abs(log($ratio))}]
                set worst [list [dict get $row net] $quantity $ratio]
            }
        }
    }
    return $worst
}

# Section on the strip rule against the layout's junctions
proc ::fd::report::junctions {comparisons run_text} {
    set lines [list "## Junction geometry against the layout" ""]
    lappend lines "Each ratio is the strip rule's drain and source area or perimeter, summed on one net of netlists/plain, over the same sum from Magic's C-only extraction of the kit's layout. $run_text The cell's total area must lie within 25 % of the layout's, its total perimeter within 35 %, and every contacted net within a factor of 1.6. Inner nets of series stacks are drawn as short strips with no contact, so they are listed and left out of the bounds." ""
    lappend lines "| Cell | Total area | Total perimeter | Furthest contacted net | Stack inner nets | Bounds |" "|---|---:|---:|---|---|---|"
    foreach comparison $comparisons {
        set rows [dict get $comparison nets]
        lassign [worst_net $rows contacted] net quantity ratio
        set furthest [expr {$net eq "" ? "none" : [format "%s, %s %.2f" $net $quantity $ratio]}]
        set inner [lmap row $rows {
            if {[dict get $row kind] ne "stack inner"} continue
            format "%s %.2f" [dict get $row net] [dict get $row area_ratio]
        }]
        set verdict [expr {[llength [dict get $comparison failures]] ? "missed: [join [dict get $comparison failures] {; }]" : "met"}]
        lappend lines [format "| %s | %.2f | %.2f | %s | %s | %s |" [dict get $comparison cell] \
            [dict get $comparison totals area_ratio] [dict get $comparison totals perimeter_ratio] $furthest \
            [expr {[llength $inner] ? [join $inner {, }] : "none"}] $verdict]
    }
    lappend lines "" "| Cell | Net | Kind | Area ratio | Perimeter ratio |" "|---|---|---|---:|---:|"
    foreach comparison $comparisons {
        foreach row [dict get $comparison nets] {
            lappend lines [format "| %s | %s | %s | %.2f | %.2f |" [dict get $comparison cell] [dict get $row net] \
                [dict get $row kind] [dict get $row area_ratio] [dict get $row perimeter_ratio]]
        }
    }
    return "[join $lines \n]\n"
}

# Corner names of a configuration, in the order of its [[corner]] tables
proc ::fd::report::study_corners {path} {
    set corners {}
    set inside 0
    foreach line [split [::fd::slurp $path] \n] {
        set text [string trim $line]
        if {[string match {\[*} $text]} {
            set inside [expr {$text eq {[[corner]]}}]
        } elseif {$inside && [regexp {^name\s*=\s*"([^"]*)"} $text -> corner]} {
            lappend corners $corner
        }
    }
    return $corners
}

# Section of the leakage check, from the table that `forgedelay leakage` kept for each corner
proc ::fd::report::leakage_section {paths} {
    set lines [list "## Leakage at unseen points" ""]
    lappend lines "`forgedelay leakage` simulates every leakage state of each written library a second time, holding the state by transient, and compares it with the written value (bound 20 %, error against the simulation). The worst state of each corner is given below from `build/checks/leakage_CORNER.txt` of the run named in its last column." ""
    lappend lines "| Corner | States | Worst state | Written (nW) | Simulated (nW) | Error | Result | Run |" "|---|---:|---|---:|---:|---:|---|---|"
    foreach {corner path} $paths {
        if {![file exists $path]} {
            ::fd::fail "$path is missing; run 'forgedelay leakage' first"
        }
        set text [::fd::slurp $path]
        if {![regexp {^Generated by forgedelay leakage from \S+ at ([^,]+ UTC),} $text -> date]} {
            ::fd::fail "$path does not begin with the leakage check's header"
        }
        if {![regexp -line {^worst: (\S+) (\S+): written (\S+) nW, simulated (\S+) nW, error (\S+) %, (pass|fail)$} $text -> cell state written simulated error verdict]} {
            ::fd::fail "$path has no worst state"
        }
        if {![regexp -line {^result: (pass|fail)$} $text -> result]} {
            ::fd::fail "$path has no result line"
        }
        set states [regexp -all -line {^\S+ +\S+ +\S+ +\S+ +[-+][0-9.]+ +(pass|fail)$} $text]
        lappend lines "| $corner | $states | $cell $state | $written | $simulated | $error % | $result | $date |"
    }
    return [join $lines \n]
}

# Slews of a constraint check's point, related then constrained
proc ::fd::report::point_slews {row} {
    set text [format %.6g [dict get $row related]]
    if {[dict get $row constrained] ne ""} {
        append text ", [format %.6g [dict get $row constrained]]"
    }
    return $text
}

# Section of the constraint check, from the report that `forgedelay constraints` kept for each corner
proc ::fd::report::constraint_section {paths} {
    package require forgedelay::constraint_check
    set lines [list "## Setup and hold at unseen points" ""]
    lappend lines "`forgedelay constraints` searches every setup, hold and pulse width table of each written library again at slews off its grid and off every midpoint, and compares the search with the table's interpolation. A setup or hold table is searched at four slew pairs in the corner cells of its grid, and a pulse width table at two slews in its end intervals. Every table is also searched at one floor point, which lies between two grid lines beside its least values, where a setup or hold table's floor moves farthest from one related slew to the next (its rule is given in forgedelay, section Checks). The error is searched − written in ps, and a point passes within the bound. Each table's worst point and its floor point are given below with their slews (related, then constrained) from `build/checks/constraints_CORNER.txt`. The second table names the Liberty that each check read and when it ran, from the first line of its file. The commit is the one given under Run." ""

    # Read each corner's report, and note the corners that have none
    set checks {}
    set missing {}
    foreach {corner path} $paths {
        if {![file exists $path]} {
            lappend missing $corner $path
            continue
        }
        set check [::fd::constraint_check::read_report $path]
        if {[dict get $check corner] ne $corner} {
            ::fd::fail "$path is the constraint check of [dict get $check corner], not of $corner"
        }
        dict set checks $corner $check
    }

    # Give the worst point and the floor point of each table
    if {[dict size $checks] > 0} {
        lappend lines "| Corner | Cell | Table | Points | Worst error (ps) | Worst at slews (ns) | Floor error (ps) | Floor at slews (ns) | Bound (ps) | Result |" \
            "|---|---|---|---:|---:|---|---:|---|---:|---|"
    }
    dict for {corner check} $checks {
        set bound [dict get $check bound]
        dict for {key rows} [grouped [dict get $check rows] {cell table}] {
            lassign $key cell table
            set worst [::fd::constraint_check::worst $rows]
            set result pass
            foreach row $rows {
                if {[dict get $row point] eq "floor"} {
                    set floor $row
                }
                if {![dict get $row pass]} {
                    set result fail
                }
            }
            lappend lines [format "| %s | %s | %s | %d | %+.2f | %s | %+.2f | %s | %g | %s |" $corner $cell $table [llength $rows] \
                [dict get $worst error] [point_slews $worst] [dict get $floor error] [point_slews $floor] $bound $result]
        }
    }
    if {[dict size $checks] > 0} {
        lappend lines ""
    }

    # Name each check's run and its verdict
    lappend lines "| Corner | Liberty | Checked at | Points | Result |" "|---|---|---|---:|---|"
    dict for {corner check} $checks {
        lappend lines "| $corner | [dict get $check path] | [dict get $check date] UTC | [llength [dict get $check rows]] | [dict get $check result] |"
    }
    foreach {corner path} $missing {
        lappend lines "| $corner | none | none | 0 | missing |"
    }

    # Say why a check failed or is missing, and which tables were not written
    dict for {corner check} $checks {
        if {[dict exists $check listed] && [llength [dict get $check listed]] > 0} {
            lappend lines "" "At $corner these tables were left out of the library, stand on \`signoff/pending\`, and were not checked:" ""
            foreach item [dict get $check listed] {
                lappend lines "- $item"
            }
        }
        if {[llength [dict get $check failures]] > 0} {
            lappend lines "" "The check at $corner reported these failures:" ""
            foreach failure [dict get $check failures] {
                lappend lines "- $failure"
            }
        }
    }
    foreach {corner path} $missing {
        lappend lines "" "No constraint check was found for $corner, because [::fd::relative $path] is missing, so its setup, hold and pulse width tables are not checked here. Run `forgedelay constraints` to write it."
    }
    return [join $lines \n]
}

# Section of the dominance check, from the report that `forgedelay dominance` kept for each corner
proc ::fd::report::dominance_section {paths} {
    package require forgedelay::dominance
    set cells [::fd::cells::load]
    set lines [list "## Corner dominance" ""]
    lappend lines "`forgedelay dominance` compares every table of each dominance corner with the SDF corners that fill max and min, at each grid point that lies inside their grids, with their values interpolated there. A delay or slew may be no slower than at the max corner and no faster than at the min corner beyond 5 % or 2 ps, setup and the pulse width no larger than at the max corner beyond 10 ps, and hold no larger than at the min corner beyond 10 ps. The excess is how far the dominance corner lies past the other corner in ps, positive on the wrong side. The table gives the largest excess of each corner pair, arc class and quantity, where it lies (slew and load in ns and pF, or the related and constrained slews), and the point that comes closest to its bound, with the allowance there. The libraries and the time of each check follow the table, from the first lines of `build/checks/dominance_CORNER.txt`." ""
    lappend lines "| Dominance corner | Against | Arc class | Quantity | Largest excess (ps) | Where | Worst against its allowance | Items | Failing items |" \
        "|---|---|---|---|---:|---|---|---:|---:|"
    set notes {}
    set runs {}
    foreach {corner path} $paths {
        set check [::fd::dominance::read_report $path]
        if {[dict get $check corner] ne $corner} {
            ::fd::fail "$path is the dominance check of [dict get $check corner], not of $corner"
        }
        lappend runs "| $corner | [dict get $check path] | [dict get $check max_path] | [dict get $check min_path] | [dict get $check date] UTC | [dict get $check result] |"

        # Group the rows of each side and quantity by the cell list's arc class
        foreach entry [dict get $check largest] {
            lassign $entry other quantity top
            if {$top eq ""} {
                lappend lines "| $corner | $other | | $quantity | none compared | | | 0 | 0 |"
                continue
            }
            set groups {}
            foreach row [dict get $check rows] {
                if {[dict get $row class] ne $quantity || [dict get $row bound] ne $other} {
                    continue
                }
                lassign [split [dict get $row item] /] cell arc
                if {$quantity in {delay slew}} {
                    set class [class_name [arc_class $cells $cell $arc]]
                } else {
                    set class [dict get {setup setup hold hold pulse {pulse width}} $quantity]
                }
                dict lappend groups $class $row
            }
            dict for {class rows} $groups {
                set peak ""
                set worst ""
                set failing 0
                foreach row $rows {
                    set margin [expr {[dict get $row excess] - [dict get $row allowance]}]
                    if {$worst eq "" || $margin > [dict get $worst margin]} {
                        set worst [dict merge $row [dict create margin $margin]]
                    }
                    if {$peak eq "" || [dict get $row peak_excess] > [dict get $peak peak_excess]} {
                        set peak $row
                    }
                    if {![dict get $row pass]} {
                        incr failing
                    }
                }
                lappend lines [format "| %s | %s | %s | %s | %+.2f | %s %s at %s | %+.2f of %.2f ps, %s %s at %s | %d | %d |" \
                    $corner $other $class $quantity [dict get $peak peak_excess] [dict get $peak item] [dict get $peak peak_table] \
                    [::fd::dominance::point [dict get $peak peak_point]] [dict get $worst excess] [dict get $worst allowance] \
                    [dict get $worst item] [dict get $worst table] [::fd::dominance::point [dict get $worst point]] \
                    [llength $rows] $failing]
            }
        }
        foreach entry [dict get $check not_compared] {
            lappend notes "- $corner, [dict get $entry item] [dict get $entry table] against [dict get $entry bound]: [dict get $entry reason]"
        }
        foreach entry [dict get $check exceptions] {
            if {[dict exists $entry covered] && [dict get $entry covered] ne ""} {
                lappend notes "- $corner, [dict get $entry item] is an exception that the proved [dict get $entry covered] covers, because $corner fills one of its fields: [dict get $entry reason]"
            } elseif {![dict get $entry listed]} {
                lappend notes "- $corner, [dict get $entry item] is an exception that \`signoff/pending\` does not list: [dict get $entry reason]"
            }
        }
        if {[dict get $check result] ne "pass"} {
            lappend notes "- The check of $corner failed ([join [dict get $check failures] {; }])."
        }
    }
    lappend lines "" "| Dominance corner | Liberty | Max corner's | Min corner's | Checked at | Result |" "|---|---|---|---|---|---|" {*}$runs
    if {[llength $notes] > 0} {
        lappend lines "" "These tables could not be compared, failed the check, or lie outside the max or min corner's bound. Each stands on \`signoff/pending\` by name unless said otherwise:" "" {*}$notes
    }
    return [join $lines \n]
}

# SDF of the test design: each set's proof and the negative limits written as 0
#
# sets maps each set to its proof report and the writer's record.
proc ::fd::report::sdf_section {sets} {
    package require forgedelay::sdf_check
    set lines [list "## SDF of the test design" ""]
    lappend lines "\`forgedelay sdf\` writes the SDF of the isolation wall for the cold and hot corner sets, and \`forgedelay sta\` proves each in OpenSTA under bc_wc (annotation, IOPATH values against OpenSTA's own lumped-load calculation within 1 % or 1 ps, path arrivals against the sums of SDF entries within 0.005 ps, the latch's setup and hold against the Liberty tables within 1 % or 1 ps) and checks each field against its own corner (within 0.005 ps, wires within 1 % or 0.005 ps). The table gives each kind of check's count and worst entry, from \`build/checks/sdf_SET.txt\`." ""
    foreach {name proof record} $sets {
        if {![file isfile $proof] || ![file isfile $record]} {
            ::fd::fail "the SDF section needs [::fd::relative $proof] and [::fd::relative $record]; run make sta first"
        }
        set text [::fd::slurp $proof]
        set verdict [::fd::verdict $proof]
        if {$verdict eq ""} {
            ::fd::fail "[::fd::relative $proof] does not end with a result line"
        }
        lappend lines "### The $name set" "" "Proof result: $verdict ([lindex [split $text \n] 0])" ""
        set table [regexp -all -inline -line {^\|.*\|$} $text]
        if {[llength $table] < 3} {
            ::fd::fail "[::fd::relative $proof] has no table of checks"
        }
        lappend lines {*}$table ""
        foreach line [regexp -all -inline -line {^failed: .*$} $text] {
            lappend lines "- $line"
        }

        # Negative limits from the writer's record
        set record_text [::fd::slurp $record]
        if {![regexp {## Negative limits written as 0\n\n(.*?)\n\n##} $record_text -> negatives]} {
            ::fd::fail "[::fd::relative $record] has no section of negative limits"
        }
        lappend lines "Setup and hold limits that are negative in the Liberty and written as 0 in the SDF:" "" $negatives ""
    }
    return [string trimright [join $lines \n]]
}

# Timed paths of the test design: each path's error at each corner
proc ::fd::report::timed_paths_section {path annotation mapping} {
    package require forgedelay::timed_paths
    set lines [list "## Timed paths of the test design" ""]
    lappend lines "\`forgedelay icarus\` simulates the test design in Icarus Verilog with the written models on each set's Icarus copy, MAXIMUM and MINIMUM, and \`forgedelay spice\` runs the same mapped netlist at transistor level, with the SPEF's resistors and capacitors and the input slew that the SDF writer assumed, at the corner that fills each field. \`forgedelay paths\` times each output edge from its input event in both and compares them, 10 % a path. Each cell below is a path's error in percent, Icarus against ngspice, from \`build/checks/timed_paths.txt\`. The commit is the one given under Run." ""
    foreach {name file} [list "Specify mapping" $mapping "Annotation" $annotation] {
        set verdict [::fd::verdict $file]
        if {$verdict eq ""} {
            ::fd::fail "the timed-path section needs [::fd::relative $file] with a result line; run make checks first"
        }
        lappend lines "$name check (\`[::fd::relative $file]\`): $verdict." ""
    }
    set verdict [::fd::verdict $path]
    if {$verdict eq ""} {
        ::fd::fail "the timed-path section needs [::fd::relative $path] with a result line; run make checks first"
    }
    set text [::fd::slurp $path]
    lappend lines "Timed-path check: $verdict." ""
    foreach line [regexp -all -inline -line {^(?:## .*|Paths: .*)$} $text] {
        if {[string match "## *" $line]} {
            set run [string range $line 3 end]
        } elseif {[info exists run] && [regexp {^Paths: (\d+)\. Worst: (.*)$} $line -> count worst]} {
            lappend lines "- $run: $count path edges, the worst $worst"
        }
    }
    lappend lines ""
    if {![regexp {## Errors by run\n\n((?:\|[^\n]*\|\n)+)} $text -> table]} {
        ::fd::fail "[::fd::relative $path] has no table of errors by run"
    }
    lappend lines [string trimright $table] ""
    foreach line [regexp -all -inline -line {^- FAIL: .*$} $text] {
        lappend lines $line
    }
    return [string trimright [join $lines \n]]
}

# Read the first line of benchmark.txt: the run's folder in its clone, the commit, the run's date and when it was read
proc ::fd::report::benchmark_header {path header} {
    if {![regexp {^# Generated by forgedelay benchmark from (.+) of the clone at commit (\S*), run on (\S*), read at (\d{4}-\d\d-\d\d \d\d:\d\d UTC)$} $header -> \
            source commit run read]} {
        if {[regexp {^# Generated by forgedelay benchmark from \S+ at } $header]} {
            ::fd::fail "$path has the header of an older forgedelay benchmark, which names no commit; run 'forgedelay benchmark' on that characterisation again"
        }
        ::fd::fail "$path does not begin with the benchmark's header"
    }
    if {![regexp {^[0-9a-f]{4,40}$} $commit]} {
        ::fd::fail "$path names '$commit' as the commit of its run, which is not a git commit"
    }
    if {[catch {clock format [clock scan $run -format %Y-%m-%d -gmt 1] -format %Y-%m-%d -gmt 1} date] || $date ne $run} {
        ::fd::fail "$path gives '$run' as the date of its run, which is not a date"
    }
    if {[file pathtype $source] ne "relative" || ".." in [file split $source]} {
        ::fd::fail "$path names the characterisation by '$source', which is not a folder within its clone"
    }
    return [list $source $commit $run $read]
}

# Section of the benchmark, from the benchmark.txt that `forgedelay benchmark` kept
proc ::fd::report::benchmark_section {path {pairs ""}} {
    if {![file exists $path]} {
        ::fd::fail "$path is missing; run 'make benchmark' first"
    }
    if {$pairs eq ""} {
        set pairs [file join [file dirname $path] pairs]
    }
    set lines [split [string trim [::fd::slurp $path]] \n]
    lassign [benchmark_header $path [lindex $lines 0]] source commit run read
    set section [list "## Benchmark" ""]
    lappend section "`make benchmark` characterises the library from an empty cache with one worker on each core of `CORES` (0 and 1 unless you set it), and `forgedelay benchmark` reads its times and splits the CPU time of ngspice into model loading and analysis with a load-only deck."
    if {$source eq [::fd::relative [file join [file dirname $path] char]]} {
        lappend section "" "The run of $run at commit $commit, read at $read, gave:" ""
    } else {
        lappend section "" "The figures below come from `$source` of the clone at commit $commit, run on $run and read at $read. They are not from a run of `make benchmark`, and `signoff/pending` names that run:" ""
    }
    foreach line [lrange $lines 1 end] {
        lappend section "- $line"
    }
    lappend section "" [pair_section $pairs]
    return [join $section \n]
}

# Read one run of a side-by-side pair: its tree, cores, start and totals
proc ::fd::report::pair_run {path} {
    set lines [split [string trim [::fd::slurp $path]] \n]
    if {![regexp {^# Generated by benchmark-pair from revision (.+) on cores (\d+(?:,\d+)*), started at (.+)$} [lindex $lines 0] -> \
            revision cores started]} {
        ::fd::fail "$path does not begin with benchmark-pair's line naming the revision, cores and start"
    }

    # Take the totals from the line that every version of forgedelay benchmark prints
    set totals [lsearch -all -inline -regexp $lines {^all \S+ corners:}]
    if {[llength $totals] != 1} {
        ::fd::fail "$path has [llength $totals] 'all N corners:' lines, expected one"
    }
    set line [lindex $totals 0]
    if {![regexp {^all (\d+) corners: (\S+) s \(\S+ min\) wall, (\S+) CPU-min of ngspice,} $line -> corners wall cpu]
            || ![::fd::is_number $wall] || ![::fd::is_number $cpu] || $wall <= 0 || $cpu <= 0} {
        ::fd::fail "$path: unparsed line '$line'"
    }
    return [dict create revision $revision cores $cores started $started corners $corners wall $wall cpu $cpu]
}

# Ratios of the side-by-side pairs, one folder a pair
proc ::fd::report::pair_section {folder} {
    set pairs [lsort -dictionary [glob -nocomplain -types d -directory $folder *]]
    if {[llength $pairs] == 0} {
        return "No side-by-side pair of trees is recorded in [::fd::relative $folder]."
    }
    set lines [list "`make benchmark-pair` runs an earlier revision and this tree at once on cores of their own, and then again with the cores swapped. A ratio below 1 means that the later tree takes less time." ""]
    lappend lines "| Pair | Started | Before | After | ngspice CPU, after/before | Wall, after/before |" "|---|---|---|---|---:|---:|"
    foreach pair $pairs {
        set before [pair_run [file join $pair before.txt]]
        set after [pair_run [file join $pair after.txt]]
        if {[dict get $before corners] ne [dict get $after corners]} {
            ::fd::fail "$pair: before.txt covers [dict get $before corners] corners and after.txt [dict get $after corners]"
        }
        lappend lines [format "| %s | %s | %s on cores %s | %s on cores %s | %.3f | %.3f |" \
            [file tail $pair] [dict get $before started] [dict get $before revision] [dict get $before cores] \
            [dict get $after revision] [dict get $after cores] \
            [expr {[dict get $after cpu] / [dict get $before cpu]}] [expr {[dict get $after wall] / [dict get $before wall]}]]
    }
    return [join $lines \n]
}
