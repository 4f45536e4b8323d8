# Results report tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::report

set cell sky130_fd_sc_hd__lpflow_isobufsrc_8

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
    list [regexp {\| tt_025C_1v80 \| all \| 4 \| 15\.0 % \|} $text] \
        [regexp "\\| tt_025C_1v80 \\| $cell \\| 4 \\| 25\\.0 % \\|" $text] \
        [regexp {\| clamp cell_fall \|( 0 \|){9} 1 \| 0 \| 1 \| 50\.0 % \|} $text]
} -result {1 1 1}

test report-7 "an item is judged against its slowest side state, in either order" -body {
    set items [list [item "$cell/tt_025C_1v80/delay/A-X/rise" 101 {100 90}] \
        [item "$cell/tt_025C_1v80/delay/A-X/rise/between" 99 {90 100}]]
    set folder [run_folder sides [report_json $items] $csv]
    set text [fd::slurp [fd::report::write [file join $folder results.md] $folder ""]]
    regexp {\| tt_025C_1v80 combinational delay \|( \d+ \|){11} 2 \| 1\.0 % \|} $text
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

cleanupTests
