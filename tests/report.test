# Results report tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::report

set cell sky130_fd_sc_hd__lpflow_isobufsrc_8
set cases [file join [file dirname [file normalize [info script]]] cases]

# Write a signoff run folder with a report and one reference table
proc run_folder {name report csv} {
    set folder [makeDirectory $name]
    file mkdir [file join $folder models]
    fd::write_file [file join $folder report.json] $report
    if {$csv ne ""} {
        fd::write_file [file join $folder models reference.tt_025C_1v80.csv] $csv
    }
    return $folder
}

proc item {name table ngspice} {
    return "{\"name\": \"$name\", \"status\": \"pass\", \"text\": \"\", \"table_ps\": $table, \"ngspice_ps\": \[[join $ngspice {, }]\]}"
}

proc report_json {items {figure 15.0}} {
    return "{\"version\": \"1.6c\", \"name\": \"forgedelay\", \"verdict\": \"PASS\",
        \"figures\": {\"kit_median_error_tt_025C_1v80_plain_pct\": $figure},
        \"checks\": {\"arcs\": {\"status\": \"pass\", \"items\": \[[join $items {, }]\]}}}"
}

# Rows of the markdown table whose header begins with the given text
proc table_rows {text header} {
    set rows {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            set inside [expr {[string first $header $line] == 0}]
        } elseif {![string match |* $line]} {
            break
        } elseif {![string match |---* $line]} {
            lappend rows $line
        }
    }
    if {!$inside} {
        error "no table begins with '$header'"
    }
    return $rows
}

# Reference rows of one cell's A-X rise delays against a kit value of 100 ps, one a signed error in percent
proc reference_csv {cell errors {table cell_rise}} {
    set lines [list cell,arc,timing_type,table,index,own_ps,kit_ps]
    foreach error $errors {
        lappend lines "$cell,A-X,combinational,$table,0 0,[expr {100 + $error}],100"
    }
    return [join $lines \n]\n
}

# Errors of 10 %, -20 % and 30 % for A-X, and 50 % for SLEEP-X@A
set csv "cell,arc,timing_type,table,index,own_ps,kit_ps
$cell,A-X,combinational,cell_rise,0 0,110,100
$cell,A-X,combinational,cell_rise,0 1,160,200
$cell,A-X,combinational,cell_fall,1 1,130,100
$cell,SLEEP-X@A,combinational,cell_fall,0 0,15,10
"

test report-1 "the median of an odd and of an even count" -body {
    list [fd::report::median {3 1 2}] [fd::report::median {4 1 3 2}]
} -result {2 2.5}

test report-2 "the median of nothing fails" -body {
    fd::report::median {}
} -returnCodes error -result {median of no values}

test report-3 "an error on a bin's edge falls in that bin, and one just past it in the next" -body {
    fd::report::histogram {5 5.001 -5 50 50.001}
} -result {0 0 2 1 0 0 0 0 0 1 1}

test report-4 "the arc class comes from the cell list by related pin" -body {
    set cells [fd::cells::load]
    list [fd::report::arc_class $cells $cell A-X] [fd::report::arc_class $cells $cell SLEEP-X@A]
} -result {combinational clamp}

test report-5 "an arc that no cell list arc starts fails" -body {
    fd::report::arc_class [fd::cells::load] $cell B-X
} -returnCodes error -match glob -result {no arc of * starts at B*}

test report-6 "per-cell medians and the corner's figure reach the document" -body {
    set items [list [item "$cell/tt_025C_1v80/delay/A-X/rise" 101 {100 90}] \
        [item "$cell/tt_025C_1v80/delay/A-X/rise/between" 99 {90 100}]]
    set folder [run_folder whole [report_json $items] $csv]
    set path [fd::report::write [file join $folder results.md] $folder "| Date | now |"]
    set text [fd::slurp $path]
    list [table_rows $text "| Corner | Cell | Entries |"] \
        [regexp {\| clamp \| cell_fall \|( 0 \|){9} 1 \| 0 \| 1 \| 50\.0 % \| \+50\.0 % \|} $text]
} -result {{{| tt_025C_1v80 | all | 4 | 15.0 % | +20.0 % |} {| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | 4 | 25.0 % | +20.0 % |}} 1}

test report-7 "an item is judged against its slowest side state, in either order" -body {
    set items [list [item "$cell/tt_025C_1v80/delay/A-X/rise" 101 {100 90}] \
        [item "$cell/tt_025C_1v80/delay/A-X/rise/between" 99 {90 100}]]
    set folder [run_folder sides [report_json $items] $csv]
    set text [fd::slurp [fd::report::write [file join $folder results.md] $folder ""]]
    regexp {### Against ngspice at tt_025C_1v80\n\n[^#]*\| combinational \| delay \|( \d+ \|){11} 2 \| 1\.0 % \| \+0\.0 % \|} $text
} -result 1

test report-8 "a missing report fails" -body {
    fd::report::read_run [makeDirectory empty_run]
} -returnCodes error -match glob -result {cannot read signoff's report*}

test report-9 "a report without its figures fails" -body {
    set folder [run_folder no_figures {{"version": "1.6c", "name": "x", "verdict": "PASS", "checks": {}}} $csv]
    fd::report::read_run $folder
} -returnCodes error -match glob -result {*has no 'figures' section}

test report-10 "a report without the arcs check fails" -body {
    set folder [run_folder no_arcs {{"version": "1.6c", "name": "x", "verdict": "PARTIAL", "figures": {"kit_median_error_tt_025C_1v80_plain_pct": 1}, "checks": {}}} $csv]
    fd::report::write [file join $folder results.md] $folder ""
} -returnCodes error -match glob -result {*has no items of the arcs check*}

test report-11 "a reference table without its own column fails" -body {
    set path [makeFile "cell,arc,table,kit_ps\nc,A-X,cell_rise,100\n" no_own.csv]
    fd::report::read_reference $path
} -returnCodes error -match glob -result {*has no column own_ps}

test report-12 "a garbled number in the reference table fails" -body {
    set path [makeFile "cell,arc,table,own_ps,kit_ps\nc,A-X,cell_rise,1o0,100\n" garbled.csv]
    fd::report::read_reference $path
} -returnCodes error -match glob -result {*line 2: own_ps '1o0' is not a number}

test report-13 "a zero kit value fails rather than dividing by it" -body {
    set path [makeFile "cell,arc,table,own_ps,kit_ps\nc,A-X,cell_rise,10,0\n" zero.csv]
    fd::report::read_reference $path
} -returnCodes error -match glob -result {*line 2: the kit's value is zero*}

test report-14 "a corner without signoff's median figure fails" -body {
    set items [list [item "$cell/tt_025C_1v80/delay/A-X/rise" 101 {100}]]
    set folder [run_folder no_median [string map {kit_median_error_tt_025C_1v80_plain_pct other_pct} [report_json $items]] $csv]
    fd::report::write [file join $folder results.md] $folder ""
} -returnCodes error -match glob -result {*has no kit median figure for tt_025C_1v80}


test report-15 "the signed median is the median of the signed errors, in either order and sign" -body {
    list [fd::report::medians {-30 -10 20}] [fd::report::medians {20 -10 -30}] \
        [fd::report::medians {30 10 -20}] [fd::report::medians {-20 10 30}]
} -result {{20 -10} {20 -10} {20 10} {20 10}}

test report-16 "a cell's signed median differs from its absolute one in size, in either row order and sign" -body {
    set items [list [item "$cell/tt_025C_1v80/delay/A-X/rise" 101 {100}]]
    set rows {}
    foreach {name errors} {forward {-30 -10 20} backward {20 -10 -30} positive {30 10 -20} reversed {-20 10 30}} {
        set folder [run_folder signed_$name [report_json $items] [reference_csv $cell $errors]]
        set text [fd::slurp [fd::report::write [file join $folder results.md] $folder ""]]
        lappend rows [lindex [table_rows $text "| Corner | Cell | Entries |"] 1]
    }
    set rows
} -result [list \
    "| tt_025C_1v80 | $cell | 3 | 20.0 % | -10.0 % |" "| tt_025C_1v80 | $cell | 3 | 20.0 % | -10.0 % |" \
    "| tt_025C_1v80 | $cell | 3 | 20.0 % | +10.0 % |" "| tt_025C_1v80 | $cell | 3 | 20.0 % | +10.0 % |"]

test report-17 "each table of each cell has its own medians, and the document says what a negative one means" -body {
    set items [list [item "$cell/tt_025C_1v80/delay/A-X/rise" 101 {100}]]
    set folder [run_folder per_table [report_json $items] $csv]
    set text [fd::slurp [fd::report::write [file join $folder results.md] $folder ""]]
    list [table_rows $text "| Corner | Cell | Table |"] \
        [string match "*A negative signed median means that forgedelay's entries are smaller (faster) than the kit's*" $text]
} -result [list [list \
    "| tt_025C_1v80 | $cell | cell_rise | 2 | 15.0 % | -5.0 % |" \
    "| tt_025C_1v80 | $cell | cell_fall | 2 | 40.0 % | +40.0 % |"] 1]

test report-18 "the corner's row covers the delays, not the constraints, with their figure in either order" -body {
    set items [list [item "$cell/tt_025C_1v80/delay/A-X/rise" 101 {100}]]
    set reference [reference_csv $cell {10 -20}][string map {cell,arc,timing_type,table,index,own_ps,kit_ps\n ""} \
        [reference_csv $cell {90 80} rise_constraint]]
    set rows {}
    foreach {name figures} {
        constraints_first {"kit_median_error_tt_025C_1v80_constraints_pct": 85.0, "kit_median_error_tt_025C_1v80_plain_pct": 15.0}
        delays_first {"kit_median_error_tt_025C_1v80_plain_pct": 15.0, "kit_median_error_tt_025C_1v80_constraints_pct": 85.0}
    } {
        set json [string map [list {"kit_median_error_tt_025C_1v80_plain_pct": 15.0} $figures] [report_json $items]]
        set folder [run_folder $name $json $reference]
        set text [fd::slurp [fd::report::write [file join $folder results.md] $folder ""]]
        lappend rows [lindex [table_rows $text "| Corner | Cell | Entries |"] 0] \
            [lindex [table_rows $text "| Corner | Cell | Table |"] end]
    }
    set rows
} -result [lrepeat 2 {| tt_025C_1v80 | all | 2 | 15.0 % | -5.0 % |} \
    "| tt_025C_1v80 | $cell | rise_constraint | 2 | 85.0 % | +85.0 % |"]

test report-19 "a corner with figures of both netlist kinds fails" -body {
    set items [list [item "$cell/tt_025C_1v80/delay/A-X/rise" 101 {100}]]
    set json [string map {{"kit_median_error_tt_025C_1v80_plain_pct": 15.0} {"kit_median_error_tt_025C_1v80_plain_pct": 15.0, "kit_median_error_tt_025C_1v80_extracted_pct": 25.0}} [report_json $items]]
    set folder [run_folder both_kinds $json $csv]
    fd::report::write [file join $folder results.md] $folder ""
} -returnCodes error -match glob -result {*has kit median figures of both netlist kinds for tt_025C_1v80*}

test report-20 "a garbled figure fails" -body {
    set items [list [item "$cell/tt_025C_1v80/delay/A-X/rise" 101 {100}]]
    set folder [run_folder garbled_figure [report_json $items {"15.o"}] $csv]
    fd::report::write [file join $folder results.md] $folder ""
} -returnCodes error -match glob -result {*kit_median_error_tt_025C_1v80_plain_pct '15.o' is not a number}

# Write a project folder of studies, each a name, a verdict and a dict of corner to figure and errors by cell
proc study_root {name studies} {
    set root [makeDirectory $name]
    foreach {study verdict corners} $studies {
        set figures {}
        dict for {corner data} $corners {
            lassign $data figure by_cell
            lappend figures "\"kit_median_error_${corner}_plain_pct\": $figure"
            set lines [list cell,arc,timing_type,table,index,own_ps,kit_ps]
            set entries 0
            dict for {cell errors} $by_cell {
                foreach error $errors {
                    lappend lines "$cell,A-X,combinational,cell_rise,0 0,[expr {100 + $error}],100"
                    incr entries
                }
            }
            fd::write_file [file join $root build signoff $study models reference.$corner.csv] [join $lines \n]\n
            fd::write_file [file join $root build studies $study char $corner.dict] [dict create \
                corner [dict create name $corner] cells [dict map {cell errors} $by_cell {list}] \
                decks_run $entries seconds 8.5 workers 4 netlists netlists/$study]
        }
        set report [file join $root build signoff $study report.json]
        fd::write_file $report "{\"version\": \"1.6c\", \"name\": \"$study\", \"verdict\": \"$verdict\",
            \"figures\": {[join $figures {, }]}, \"checks\": {}}"
        file mtime $report 1767225600
    }
    return $root
}

set buffer sky130_fd_sc_hd__lpflow_isobufsrc_8
set isolator sky130_fd_sc_hd__lpflow_inputiso0p_1

# Two studies whose every median differs, the first without the slow corner
set studies [list \
    extracted PASS [dict create tt_025C_1v80 [list 12.0 [dict create $buffer {-30 -10 20} $isolator {5 7}]]] \
    plain PARTIAL [dict create tt_025C_1v80 [list 21.0 [dict create $buffer {40 60 -50} $isolator {-3 -1}]] \
        ss_n40C_1v60 [list 34.0 [dict create $buffer {-70 -90} $isolator {8}]]]]
set descriptions {{extracted "Extracted netlists"} {plain "Plain netlists"}}

test report-21 "each study, cell and corner has its medians, and a corner a study lacks is not run" -body {
    set root [study_root two_studies $studies]
    table_rows [fd::report::study $descriptions $root] "| Study | Cell |"
} -result [list \
    "| extracted | $buffer | 20.0 % (-10.0 %) | not run |" \
    "| extracted | $isolator | 6.0 % (+6.0 %) | not run |" \
    "| extracted | all cells | 12.0 % (+5.0 %) | not run |" \
    "| plain | $buffer | 50.0 % (+40.0 %) | 80.0 % (-80.0 %) |" \
    "| plain | $isolator | 2.0 % (-2.0 %) | 8.0 % (+8.0 %) |" \
    "| plain | all cells | 21.0 % (-1.0 %) | 34.0 % (-70.0 %) |"]

test report-22 "the corners follow the first study, and each figure keeps its study in either order" -body {
    set root [study_root swapped $studies]
    set text [fd::report::study [lreverse $descriptions] $root]
    list [lindex [split $text \n] [lsearch [split $text \n] "| Study | Cell |*"]] [table_rows $text "| Study | Cell |"]
} -result [list "| Study | Cell | ss_n40C_1v60 | tt_025C_1v80 |" [list \
    "| plain | $buffer | 80.0 % (-80.0 %) | 50.0 % (+40.0 %) |" \
    "| plain | $isolator | 8.0 % (+8.0 %) | 2.0 % (-2.0 %) |" \
    "| plain | all cells | 34.0 % (-70.0 %) | 21.0 % (-1.0 %) |" \
    "| extracted | $buffer | not run | 20.0 % (-10.0 %) |" \
    "| extracted | $isolator | not run | 6.0 % (+6.0 %) |" \
    "| extracted | all cells | not run | 12.0 % (+5.0 %) |"]]

test report-23 "each figure names the run that made it" -body {
    set root [study_root runs $studies]
    set text [fd::report::study $descriptions $root]
    list [string match "## Netlist study\n*" $text] [table_rows $text "| Study | Description |"]
} -result {1 {{| extracted | Extracted netlists | netlists/extracted | tt_025C_1v80 | 2 | 5 | 8.5 | 4 | 1.6c | PASS | 2026-01-01 00:00 UTC |} {| plain | Plain netlists | netlists/plain | ss_n40C_1v60 | 2 | 3 | 8.5 | 4 | 1.6c | PARTIAL | 2026-01-01 00:00 UTC |} {| plain | Plain netlists | netlists/plain | tt_025C_1v80 | 2 | 5 | 8.5 | 4 | 1.6c | PARTIAL | 2026-01-01 00:00 UTC |}}}

test report-24 "the study section ends the results document" -body {
    set root [study_root appended $studies]
    set items [list [item "$cell/tt_025C_1v80/delay/A-X/rise" 101 {100}]]
    set folder [run_folder appended_run [report_json $items] $csv]
    set section [fd::report::study $descriptions $root]
    set text [fd::slurp [fd::report::write [file join $folder results.md] $folder "" {} $section]]
    expr {[string range $text end-[string length $section] end] eq "$section\n"}
} -result 1

test report-25 "a study without a signoff report fails, naming its folder and the way out" -body {
    set root [study_root no_report $studies]
    file delete [file join $root build signoff plain report.json]
    fd::report::study $descriptions $root
} -returnCodes error -match glob -result {study plain has no signoff report in */build/signoff/plain; run the study, or pass -studies "" to leave it out}

test report-26 "a garbled study report fails" -body {
    set root [study_root garbled_report $studies]
    fd::write_file [file join $root build signoff plain report.json] "\{\"version\": \"1.6c\", \"name\""
    fd::report::study $descriptions $root
} -returnCodes error -match glob -result {cannot read signoff's report */build/signoff/plain/report.json*}

test report-27 "a study report without a corner's figure fails" -body {
    set root [study_root no_figure $studies]
    set path [file join $root build signoff plain report.json]
    fd::write_file $path [string map {kit_median_error_ss_n40C_1v60_plain_pct other_pct} [fd::slurp $path]]
    fd::report::study $descriptions $root
} -returnCodes error -match glob -result {*/build/signoff/plain/report.json has no kit median figure for ss_n40C_1v60}

test report-28 "a study without a reference table fails" -body {
    set root [study_root no_reference $studies]
    file delete {*}[glob [file join $root build signoff extracted models *.csv]]
    fd::report::study $descriptions $root
} -returnCodes error -match glob -result {study extracted has no reference table in */build/signoff/extracted/models; run the study*}

test report-29 "a study without a corner's characterisation fails, naming its folder" -body {
    set root [study_root no_char $studies]
    file delete [file join $root build studies plain char ss_n40C_1v60.dict]
    fd::report::study $descriptions $root
} -returnCodes error -match glob -result {study plain has no characterisation at ss_n40C_1v60 in */build/studies/plain/char; run the study, or pass -studies "" to leave it out}

test report-30 "a characterisation without its netlists fails, naming the file" -body {
    set root [study_root no_netlists $studies]
    set path [file join $root build studies plain char ss_n40C_1v60.dict]
    fd::write_file $path [dict remove [fd::slurp $path] netlists]
    fd::report::study $descriptions $root
} -returnCodes error -match glob -result {*/build/studies/plain/char/ss_n40C_1v60.dict has no key netlists}

test report-31 "a garbled characterisation fails" -body {
    set root [study_root garbled_char $studies]
    fd::write_file [file join $root build studies plain char ss_n40C_1v60.dict] "corner \{name ss_n40C_1v60"
    fd::report::study $descriptions $root
} -returnCodes error -match glob -result {*/build/studies/plain/char/ss_n40C_1v60.dict is not a Tcl dict}

test report-32 "a characterisation of another corner fails" -body {
    set root [study_root other_corner $studies]
    set path [file join $root build studies plain char ss_n40C_1v60.dict]
    fd::write_file $path [dict replace [fd::slurp $path] corner {name tt_025C_1v80}]
    fd::report::study $descriptions $root
} -returnCodes error -match glob -result {*/ss_n40C_1v60.dict is not a characterisation at ss_n40C_1v60}

test report-33 "study configurations are named by their top-level name line, in file order, and described by their first comment" -body {
    set folder [makeDirectory configurations]
    fd::write_file [file join $folder b.toml] "# Plain netlists\ninclude = \"x.toml\"\nname = \"plain\"\n\n\[\[corner\]\]\nname = \"tt_025C_1v80\"\n"
    fd::write_file [file join $folder a.toml] "# Extracted netlists, with wires\nname = \"extracted\"  # the set\n"
    set configurations [fd::report::study_configurations $folder]
    list [dict keys $configurations] [lmap path [dict values $configurations] {fd::report::study_description $path}]
} -result {{extracted plain} {{Extracted netlists, with wires} {Plain netlists}}}

test report-34 "a study configuration whose only name is a corner's fails" -body {
    set folder [makeDirectory corner_name_only]
    fd::write_file [file join $folder probe.toml] "# Probe\ninclude = \"x.toml\"\n\n\[\[corner\]\]\nname = \"tt_025C_1v80\"\n"
    fd::report::study_configurations $folder
} -returnCodes error -match glob -result {*/probe.toml has no line name = "..." before its first table}

test report-35 "a study configuration that does not begin with a comment fails" -body {
    set path [makeFile "include = \"x.toml\"\nname = \"probe\"\n" no_comment.toml]
    fd::report::study_description $path
} -returnCodes error -match glob -result {*/no_comment.toml does not begin with a comment line that describes the study}

# Junction section
proc net_row {net kind area perimeter} {
    dict create net $net kind $kind area_ratio $area perimeter_ratio $perimeter
}

test report-36 "the furthest contacted net is taken by factor, in either order and either direction" -body {
    set high [net_row a contacted 1.5 1.0]
    set low [net_row b contacted 1.0 0.625]
    set inner [net_row c {stack inner} 2.5 2.5]
    list [fd::report::worst_net [list $high $low $inner] contacted] \
        [fd::report::worst_net [list $inner $low $high] contacted] \
        [fd::report::worst_net [list [net_row d contacted 0.7 1.0] [net_row e contacted 1.0 1.7]] contacted] \
        [fd::report::worst_net [list [net_row e contacted 1.0 1.7] [net_row d contacted 0.7 1.0]] contacted]
} -result {{b perimeter 0.625} {b perimeter 0.625} {e perimeter 1.7} {e perimeter 1.7}}

test report-37 "the junction section gives totals, stack inner nets, misses and every net" -body {
    set met [dict create cell cell_one totals {area_ratio 1.07 perimeter_ratio 1.12} failures {} \
        nets [list [net_row x contacted 1.14 1.11] [net_row sndpa {stack inner} 2.21 2.08]]]
    set missed [dict create cell cell_two totals {area_ratio 1.37 perimeter_ratio 1.4} \
        failures {{cell_two total area ratio 1.370 is more than 25 % from 1}} nets [list [net_row s0 contacted 1.74 1.88]]]
    set text [fd::report::junctions [list $met $missed] "Run here."]
    list [regexp {\| cell_one \| 1.07 \| 1.12 \| x, area 1.14 \| sndpa 2.21 \| met \|} $text] \
        [regexp {\| cell_two \| 1.37 \| 1.40 \| s0, perimeter 1.88 \| none \| missed: cell_two total area ratio 1.370 is more than 25 % from 1 \|} $text] \
        [regexp {\| cell_one \| sndpa \| stack inner \| 2.21 \| 2.08 \|} $text] [regexp {Run here\.} $text]
} -result {1 1 1 1}

test report-38 "a study's corners are read in the order of its corner tables" -body {
    set path [makeFile "# Probe study\nname = \"probe\"\n\n\[\[corner\]\]\nname = \"tt_025C_1v80\"\n\n\[\[corner\]\]\nname = \"ss_n40C_1v60\"\n\n\[library\]\nname = \"other\"\n" corners.toml]
    fd::report::study_corners $path
} -result {tt_025C_1v80 ss_n40C_1v60}

test report-39 "a study's own corner order comes before the order of its reference tables" -body {
    set root [study_root ordered $studies]
    set text [fd::report::study [list {plain "Plain netlists" {tt_025C_1v80 ss_n40C_1v60}} {extracted "Extracted netlists"}] $root]
    lindex [split $text \n] [lsearch [split $text \n] "| Study | Cell |*"]
} -result "| Study | Cell | tt_025C_1v80 | ss_n40C_1v60 |"


# Capacitance and leakage against ngspice
set item_name sky130_fd_sc_hd__lpflow_inputiso0p_1/tt_025C_1v80/capacitance/A

# 1.067 against the furthest end 0.9512 is 0.1158 / 0.9512 = +12.174 %, and 2.3 fF against 1.6 fF is 0.7 / 1.6 = +43.75 %
test report-40 "a capacitance item is judged against the furthest end of its range, in fF and pF" -body {
    lmap text {
        "capacitance is 1.067 fF; charge over swing in ngspice is 0.9512 to 1.08 fF"
        "capacitance is 0.0023 pF; charge over swing in ngspice is 1.6 to 2.5 fF"
        "rise_capacitance is 1.07 fF; charge over swing in ngspice is 1 fF"
        "capacitance is 2.3 fF; charge over swing in ngspice is 0.0016 to 0.0025 pF"
    } {format %.3f [fd::report::capacitance_error $item_name $text]}
} -result {12.174 43.750 7.000 43.750}

# 1 fF against the upper end 1.3 fF is -0.3 / 1.3 = -23.077 %, and 1.5 fF midway from 1 to 2 fF is +50 % against the lower end
test report-41 "the furthest end of a capacitance range is found with the range in either order and on either side" -body {
    lmap text {
        "capacitance is 1.067 fF; charge over swing in ngspice is 0.9512 to 1.08 fF"
        "capacitance is 1.067 fF; charge over swing in ngspice is 1.08 to 0.9512 fF"
        "capacitance is 1 fF; charge over swing in ngspice is 1.05 to 1.3 fF"
        "capacitance is 1 fF; charge over swing in ngspice is 1.3 to 1.05 fF"
        "capacitance is 1.5 fF; charge over swing in ngspice is 1 to 2 fF"
        "capacitance is 1.5 fF; charge over swing in ngspice is 2 to 1 fF"
    } {format %.3f [fd::report::capacitance_error $item_name $text]}
} -result {12.174 12.174 -23.077 -23.077 50.000 50.000}

# 1.5 nW against 1250 pW is +20 %, where the 1 nW at 1e-15 would give +50 %; 2.862 against 2.863 pW is -0.035 %
test report-42 "a leakage item is judged at the configured gmin, in pW, nW and fW" -body {
    lmap text {
        "Liberty gives 1.5 nW; all sources in ngspice give 1250 pW at the configured gmin and 1 nW at 1e-15"
        "Liberty gives 2.862 pW; all sources in ngspice give 2.863 pW at the configured gmin and 2.863 pW at 1e-15"
        "Liberty gives 920 fW; all sources in ngspice give 0.85 to 1 pW at the configured gmin and 0.7 pW at 1e-15"
        "Liberty gives 4.4 pW; all sources in ngspice give 4000 fW at the configured gmin and 3.9 to 4.1 pW at 1e-15"
    } {format %.3f [fd::report::leakage_error $item_name $text]}
} -result {20.000 -0.035 -8.000 10.000}

test report-43 "a garbled capacitance item fails with its name" -body {
    lmap text {
        "capacitance is 1.067 fF; charge over swing in ngspice is 0.9512 to fF"
        "capacitance is 1.067 fQ; charge over swing in ngspice is 0.9512 to 1.08 fF"
        "capacitance is 1.067 pW; charge over swing in ngspice is 0.9512 to 1.08 fF"
        "capacitance is 1,067 fF; charge over swing in ngspice is 0.9512 to 1.08 fF"
        "capacitance is 1.067 fF; charge over swing in ngspice is 0.9512 to 1.08 fF."
        "capacitance is 1.067 fF; charge over swing in ngspice is nan fF"
        "capacitance is 1.067 fF"
    } {
        list [catch {fd::report::capacitance_error $item_name $text} message] [string match "$item_name: *" $message]
    }
} -result [lrepeat 7 {1 1}]

test report-44 "a garbled leakage item fails with its name" -body {
    lmap text {
        "Liberty gives 2.862 pW; all sources in ngspice give 2.863 pW at the configured gmin"
        "Liberty gives 2.862 pW; all sources in ngspice give 2.863 pF at the configured gmin and 2.863 pW at 1e-15"
        "Liberty gives 2.862 pW; all sources in ngspice give 2.863 pW at the configured gmin and 2.863 pX at 1e-15"
        "Liberty gives 2.862; all sources in ngspice give 2.863 pW at the configured gmin and 2.863 pW at 1e-15"
        "Liberty gives 2.862 pW; all sources in ngspice give inf pW at the configured gmin and 2.863 pW at 1e-15"
        "Liberty gives 2.862 pW; all sources in ngspice give 0 pW at the configured gmin and 2.863 pW at 1e-15"
        "the cell's figure is 6.236 pW, and its states' are 2.862 to 8.276 pW"
    } {
        list [catch {fd::report::leakage_error $item_name $text} message] [string match "$item_name: *" $message]
    }
} -result [lrepeat 7 {1 1}]

test report-45 "an arc class that the report does not know fails" -body {
    set cells [dict create case_cell {arcs {{related A pin X sense positive_unate type combinational class retention side {}}}}]
    fd::report::arc_class $cells case_cell A-X
} -returnCodes error -result {arc A-X of case_cell has class 'retention' in the cell list, which is none of combinational, clamp, level_shift, always_on_buffer}

# Copy the case report and kit table into a run folder, with replacements in the report
proc case_folder {name {replacements {}}} {
    set folder [makeDirectory $name]
    fd::write_file [file join $folder report.json] [string map $replacements [fd::slurp [file join $::cases report_classes.json]]]
    file mkdir [file join $folder models]
    file copy [file join $::cases report_classes.csv] [file join $folder models reference.tt_025C_1v80.csv]
    return $folder
}

test report-46 "each corner has histograms by arc class, capacitance and leakage against ngspice, and by arc class against the kit" -body {
    set folder [case_folder classes]
    set text [fd::slurp [fd::report::write [file join $folder results.md] $folder ""]]
    set ngspice [regexp -inline -indices {### Against ngspice at ss_n40C_1v60} $text]
    list [table_rows $text "| Arc class | Table |"] \
        [table_rows [string range $text [lindex $ngspice 0 0] end] "| Class | Quantity |"] \
        [table_rows [string range $text [string first "### Against ngspice at tt_025C_1v80" $text] end] "| Class | Quantity |"] \
        [string match "*end of the range furthest from the Liberty value*" $text] \
        [string match "*at signoff's configured gmin*so that item is left out*" $text]
} -result [list [list \
    "| combinational | cell_rise | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 3.0 % | +3.0 % |" \
    "| clamp | cell_fall | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 12.0 % | -12.0 % |" \
    "| level shift | cell_rise | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 1 | 29.0 % | -29.0 % |" \
    "| level shift | fall_transition | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 8.0 % | +8.0 % |" \
    "| always-on buffer | cell_fall | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 1 | 16.0 % | +16.0 % |"] [list \
    "| combinational | delay | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0.8 % | -0.8 % |" \
    "| capacitance | pin capacitance | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 7.0 % | +7.0 % |"] [list \
    "| combinational | delay | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0.5 % | +0.5 % |" \
    "| combinational | slew | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 3.0 % | -3.0 % |" \
    "| clamp | delay | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 12.0 % | +12.0 % |" \
    "| level shift | delay | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 1 | 17.0 % | -17.0 % |" \
    "| level shift | slew | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 60.0 % | +60.0 % |" \
    "| always-on buffer | delay | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 4.5 % | +4.5 % |" \
    "| capacitance | pin capacitance | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 1 | 0 | 2 | 30.9 % | +30.9 % |" \
    "| leakage | leakage power | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 1 | 0 | 0 | 3 | 12.0 % | +12.0 % |"] 1 1]

test report-47 "a garbled capacitance, leakage or leakage mean item in the report fails the report with its name" -body {
    lmap {name replacements} {
        capacitance {{0.0023 pF;} {0.0023 pF,}}
        leakage {{920 fW;} {920 fW}}
        mean {{6 pW, and} {6 pW and}}
    } {
        set folder [case_folder garbled_$name $replacements]
        catch {fd::report::write [file join $folder results.md] $folder ""} message
        list $message [file exists [file join $folder results.md]]
    }
} -result [list \
    [list "sky130_fd_sc_hd__lpflow_inputiso0p_1/tt_025C_1v80/capacitance/SLEEP: cannot read the capacitance item 'capacitance is 0.0023 pF, charge over swing in ngspice is 2.5 to 1.6 fF'" 0] \
    [list "sky130_fd_sc_hd__lpflow_inputiso0p_1/tt_025C_1v80/leakage/A&SLEEP: cannot read the leakage item 'Liberty gives 920 fW all sources in ngspice give 0.85 to 1 pW at the configured gmin and 0.7 pW at 1e-15'" 0] \
    [list "sky130_fd_sc_hd__lpflow_inputiso0p_1/tt_025C_1v80/leakage/mean: cannot read the leakage item 'the cell's figure is 6 pW and its states' are 2 to 8 pW'" 0]]

test report-48 "a leakage run that signoff could not make fails the report" -body {
    fd::report::ngspice_entry {} {name c/tt_025C_1v80/leakage/run status fail text {the operating point did not converge}}
} -returnCodes error -result {c/tt_025C_1v80/leakage/run: signoff could not run leakage (the operating point did not converge)}

# Leakage check and benchmark sections

set leakage_table {Generated by forgedelay leakage from build/lib/tt_025C_1v80/forgedelay_tt_025C_1v80.lib at 2026-12-20 02:05 UTC, each state held 1e+06 us by transient, bound 20 %. Do not edit.

cell                                         state              written_nW   simulated_nW  error_%  result
sky130_fd_sc_hd__lpflow_inputiso0p_1         !A&!SLEEP          0.00286229     0.00286177     +0.0  pass
sky130_fd_sc_hd__lpflow_inputiso0p_1         A&SLEEP            0.00691382     0.00576151    +20.0  pass

worst: sky130_fd_sc_hd__lpflow_inputiso0p_1 A&SLEEP: written 0.00691382 nW, simulated 0.00576151 nW, error +20.0 %, pass
result: pass
}

test report-49 "the leakage section gives each corner's count of states, worst state and result" -body {
    set path [makeFile $leakage_table leakage_tt.txt]
    lrange [split [fd::report::leakage_section [list tt_025C_1v80 $path]] \n] end-2 end
} -result {{| Corner | States | Worst state | Written (nW) | Simulated (nW) | Error | Result | Run |} |---|---:|---|---:|---:|---:|---|---| {| tt_025C_1v80 | 2 | sky130_fd_sc_hd__lpflow_inputiso0p_1 A&SLEEP | 0.00691382 | 0.00576151 | +20.0 % | pass | 2026-12-20 02:05 UTC |}}

test report-50 "a missing leakage table, and one without its header, worst state or result, fail" -body {
    set no_header [makeFile [regsub {^Generated[^\n]*\n} $leakage_table ""] leakage_no_header.txt]
    set no_worst [makeFile [regsub -line {^worst: .*$} $leakage_table ""] leakage_no_worst.txt]
    set no_result [makeFile [regsub -line {^result: .*$} $leakage_table ""] leakage_no_result.txt]
    lmap path [list [file join [temporaryDirectory] leakage_none.txt] $no_header $no_worst $no_result] {
        catch {fd::report::leakage_section [list tt_025C_1v80 $path]} message
        string map [list [temporaryDirectory]/ ""] $message
    }
} -result {{leakage_none.txt is missing; run 'forgedelay leakage' first} {leakage_no_header.txt does not begin with the leakage check's header} {leakage_no_worst.txt has no worst state} {leakage_no_result.txt has no result line}}

test report-51 "the benchmark section lists the kept lines with the run's date, and says when no pair is recorded" -body {
    set path [makeFile "# Generated by forgedelay benchmark from build/benchmark/char at 2026-12-20 03:10 UTC\ntt_025C_1v80: 120.5 s\ngoal: 20 min\n" benchmark.txt]
    lrange [split [fd::report::benchmark_section $path [file join $cases report_pairs_none]] \n] 2 end
} -result {{`make benchmark` characterises the library from an empty cache with one worker on each core of `CORES` (0 and 1 unless you set it), and `forgedelay benchmark` reads its times and splits the CPU time of ngspice into model loading and analysis with a load-only deck. The run of 2026-12-20 03:10 UTC gave:} {} {- tt_025C_1v80: 120.5 s} {- goal: 20 min} {} {No side-by-side pair of trees is recorded in tests/cases/report_pairs_none.}}

test report-52 "a missing or foreign benchmark file fails" -body {
    set foreign [makeFile "tt_025C_1v80: 120.5 s\n" foreign_benchmark.txt]
    lmap path [list [file join [temporaryDirectory] no_benchmark.txt] $foreign] {
        catch {fd::report::benchmark_section $path} message
        string map [list [temporaryDirectory]/ ""] $message
    }
} -result {{no_benchmark.txt is missing; run 'make benchmark' first} {foreign_benchmark.txt does not begin with the benchmark's header}}

test report-53 "the verdict names when signoff wrote its report" -body {
    set items [list [item "$cell/tt_025C_1v80/delay/A-X/rise" 101 {100 90}]]
    set folder [run_folder dated [report_json $items] $csv]
    file mtime [file join $folder report.json] [clock scan "2026-12-19 23:45" -format {%Y-%m-%d %H:%M} -gmt 1]
    set text [fd::slurp [fd::report::write [file join $folder results.md] $folder ""]]
    regexp -inline -line {^signoff .* gave the verdict .*$} $text
} -match glob -result {{signoff * in the run whose report.json was written at 2026-12-19 23:45 UTC.}}

# Side-by-side pairs

# Pair 1 gives 27.0 / 36.0 = 0.750 CPU-min and 960.0 / 1200.0 = 0.800 of the wall
# time, and pair 2 gives 32.0 / 40.0 = 0.800 and 1062.5 / 1250.0 = 0.850.
test report-54 "the benchmark section gives each pair's trees, cores and ratios from the pairs beside the kept file" -setup {
    set folder [makeDirectory bench_pairs]
    fd::write_file [file join $folder benchmark.txt] "# Generated by forgedelay benchmark from build/benchmark/char at 2026-12-20 03:10 UTC\ngoal: 20 min\n"
    file copy [file join $cases report_pairs_good] [file join $folder pairs]
} -body {
    table_rows [fd::report::benchmark_section [file join $folder benchmark.txt]] "| Pair |"
} -cleanup {
    file delete -force $folder
} -result {{| 1 | 2026-12-20 10:00 UTC | 9cf7ad2 on cores 0,1 | 9cf7ad2 with uncommitted changes on cores 2,3 | 0.750 | 0.800 |} {| 2 | 2026-12-20 10:21 UTC | 9cf7ad2 on cores 2,3 | 9cf7ad2 with uncommitted changes on cores 0,1 | 0.800 | 0.850 |}}

test report-55 "a pair with a missing file, or with a garbled totals line, fails the report with the file's name" -body {
    lmap name {report_pairs_missing report_pairs_garbled} {
        catch {fd::report::pair_section [file join $cases $name]} message
        string map [list $cases/ ""] $message
    }
} -result {{file not found: report_pairs_missing/1/after.txt} {report_pairs_garbled/1/after.txt: unparsed line 'all 3 corners: 960.0 s (16.0 min) wall, 27.0 CPU minutes of ngspice, 0.470 CPU-s a table point, 5 cells, 2 cores'}}

# Write a pair folder whose after.txt is the good pair's, changed by a string map
proc changed_pair {name mapping} {
    set folder [makeDirectory $name]
    set good [file join $::cases report_pairs_good 1]
    file mkdir [file join $folder 1]
    file copy -force [file join $good before.txt] [file join $folder 1 before.txt]
    fd::write_file [file join $folder 1 after.txt] [string map $mapping [fd::slurp [file join $good after.txt]]]
    return $folder
}

test report-56 "a pair run without its header, with two totals, with no time or with other corners fails, and one just above no time passes" -body {
    set outcomes {}
    foreach {name mapping} {
        pair_no_header {{# Generated by benchmark-pair} {# Written by benchmark-pair}}
        pair_two_totals {{model loading in all} {all}}
        pair_zero_cpu {{27.0 CPU-min} {0.0 CPU-min}}
        pair_zero_wall {{960.0 s} {0 s}}
        pair_corners {{all 3 corners} {all 2 corners}}
        pair_small_cpu {{27.0 CPU-min} {0.1 CPU-min}}
    } {
        set folder [changed_pair $name $mapping]
        if {[catch {fd::report::pair_section $folder} message]} {
            lappend outcomes [string map [list [temporaryDirectory]/ ""] $message]
        } else {
            lappend outcomes [lindex [split $message \n] end]
        }
        file delete -force $folder
    }
    set outcomes
} -result {{pair_no_header/1/after.txt does not begin with benchmark-pair's line naming the revision, cores and start} {pair_two_totals/1/after.txt has 2 'all N corners:' lines, expected one} {pair_zero_cpu/1/after.txt: unparsed line 'all 3 corners: 960.0 s (16.0 min) wall, 0.0 CPU-min of ngspice, 0.470 CPU-s a table point, 5 cells, 2 cores'} {pair_zero_wall/1/after.txt: unparsed line 'all 3 corners: 0 s (16.0 min) wall, 27.0 CPU-min of ngspice, 0.470 CPU-s a table point, 5 cells, 2 cores'} {pair_corners/1: before.txt covers 3 corners and after.txt 2} {| 1 | 2026-12-20 10:00 UTC | 9cf7ad2 on cores 0,1 | 9cf7ad2 with uncommitted changes on cores 2,3 | 0.003 | 0.800 |}}

cleanupTests
