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

# Median absolute and median signed error of signed errors
proc ::fd::report::medians {errors} {
    return [list [median [lmap error $errors {expr {abs($error)}}]] [median $errors]]
}

proc ::fd::report::errors {rows} {
    return [lmap row $rows {relative [dict get $row own_ps] [dict get $row kit_ps]}]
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

proc ::fd::report::percent {value} {
    return "[format %.1f $value] %"
}

proc ::fd::report::signed {value} {
    return "[format %+.1f $value] %"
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
    append header " over $previous % | entries | median | signed median |"
    append rule "---:|---:|---:|---:|"
    set lines [list $header $rule]
    dict for {name errors} $groups {
        set line "| $name |"
        foreach count [histogram $errors] {
            append line " $count |"
        }
        lassign [medians $errors] absolute middle
        append line " [llength $errors] | [percent $absolute] | [signed $middle] |"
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

# Write the results document for one signoff run, with any further sections at its end
proc ::fd::report::write {path folder run_text {characterisations {}} {appendix ""}} {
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
    lappend lines "The error of an entry is (own − kit) / kit, over the entries that signoff compares with the kit's tables of the same corner (models/reference.CORNER.csv of its run). The absolute median of a whole corner is signoff's figure, and every other median is computed here from that table by the same definition. Like signoff's figure, the first table leaves out constraint entries at a corner that has delay and slew entries." ""
    lappend lines "The signed median is the median of the signed errors. A negative signed median means that forgedelay's entries are smaller (faster) than the kit's, and too much added capacitance would show as a positive one." ""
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
        dict for {key table_rows} [grouped $rows {cell table}] {
            lassign $key cell table
            lassign [medians [errors $table_rows]] absolute middle
            lappend lines "| $corner | $cell | $table | [llength $table_rows] | [percent $absolute] | [signed $middle] |"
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
    if {$appendix ne ""} {
        lappend lines $appendix ""
    }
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
