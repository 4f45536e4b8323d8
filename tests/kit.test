# Kit reader tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::kit

set cases [file join [file dirname [file normalize [info script]]] cases]
set corner tt_025C_1v80
set isobuf sky130_fd_sc_hd__lpflow_isobufsrc_8
set latch sky130_fd_sc_hd__lpflow_inputisolatch_1

proc case {name} {
    return [file join $::cases $name]
}

# Check that a vector rises strictly
proc rising {vector} {
    for {set k 1} {$k < [llength $vector]} {incr k} {
        if {[lindex $vector $k] <= [lindex $vector $k-1]} {
            return 0
        }
    }
    return 1
}

proc close_to {value expected {relative 1e-5}} {
    return [expr {abs($value - $expected) <= $relative * abs($expected)}]
}

# Compare results as lists, so that long ones can wrap
customMatch list {apply {{expected actual} {expr {[list {*}$expected] eq [list {*}$actual]}}}}

# Kit Liberty header

test kit-1 "one corner's header and two cells' grids read in under 5 s" -body {
    set start [clock milliseconds]
    fd::kit::header $corner
    fd::kit::grids $corner $isobuf
    fd::kit::grids $corner $latch
    set elapsed [expr {[clock milliseconds] - $start}]
    puts "  header and two cells took $elapsed ms"
    expr {$elapsed < 5000}
} -result 1

test kit-2 "the header holds exactly the agreed keys" -body {
    dict keys [fd::kit::header $corner]
} -result {library time_unit voltage_unit leakage_power_unit current_unit
    pulling_resistance_unit capacitive_load_unit input_threshold_pct_rise
    input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
    slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
    slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    slew_derate_from_library default_max_transition nom_process nom_voltage
    nom_temperature default_operating_conditions operating_conditions
    voltage_map driver_waveform violation_delay_degrade_pct} -match list

test kit-3 "tt units, thresholds, derate and transition limit" -body {
    set header [fd::kit::header $corner]
    set result [list [dict get $header library] [dict get $header time_unit] \
        [dict get $header voltage_unit] [dict get $header capacitive_load_unit]]
    foreach name {input_threshold_pct_rise input_threshold_pct_fall
            output_threshold_pct_rise output_threshold_pct_fall} {
        lappend result [expr {[dict get $header $name] == 50}]
    }
    foreach name {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall} {
        lappend result [expr {[dict get $header $name] == 20}]
    }
    foreach name {slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        lappend result [expr {[dict get $header $name] == 80}]
    }
    lappend result [expr {[dict get $header slew_derate_from_library] == 1.0}]
    lappend result [expr {[dict get $header default_max_transition] == 1.5}]
} -result {sky130_fd_sc_hd__tt_025C_1v80 1ns 1V {1.0000000000 pf} 1 1 1 1 1 1 1 1 1 1}

test kit-4 "tt operating conditions and nominal values" -body {
    set header [fd::kit::header $corner]
    set conditions [dict get $header operating_conditions]
    list [dict get $header default_operating_conditions] [dict get $conditions name] \
        [expr {[dict get $conditions process] == 1.0}] \
        [expr {[dict get $conditions voltage] == 1.8}] \
        [expr {[dict get $conditions temperature] == 25}] \
        [dict get $conditions tree_type] \
        [expr {[dict get $header nom_voltage] == 1.8}] \
        [expr {[dict get $header nom_temperature] == 25}] \
        [expr {[dict get $header nom_process] == 1.0}]
} -result {tt_025C_1v80 tt_025C_1v80 1 1 1 balanced_tree 1 1 1}

test kit-5 "tt voltage map holds KAPWR and LOWLVPWR at VPWR" -body {
    set map [dict get [fd::kit::header $corner] voltage_map]
    list [expr {[dict get $map KAPWR] == 1.8}] [expr {[dict get $map LOWLVPWR] == 1.8}] \
        [expr {[dict get $map VPWR] == 1.8}] [expr {[dict get $map VGND] == 0}]
} -result {1 1 1 1}

test kit-6 "tt driver waveform is a ramp reaching full swing in slew/0.6" -body {
    set waveform [dict get [fd::kit::header $corner] driver_waveform]
    set voltages [dict get $waveform index_2]
    set full [lsearch -exact -real $voltages 1.0]
    set zero [lsearch -exact -real $voltages 0.0]
    set bad {}
    foreach slew [dict get $waveform index_1] row [dict get $waveform values] {
        if {![close_to [lindex $row $full] [expr {$slew / 0.6}]] || [lindex $row $zero] != 0} {
            lappend bad $slew
        }
    }
    list [dict get $waveform name] [expr {$full >= 0 && $zero >= 0}] \
        [expr {[llength [dict get $waveform index_1]] > 1}] $bad
} -result {ramp 1 1 {}}

test kit-7 "tt violation_delay_degrade_pct comes from the timing groups" -body {
    expr {[dict get [fd::kit::header $corner] violation_delay_degrade_pct] == 10}
} -result 1

# Kit grids and area

test kit-8 "isobufsrc_8 tt grids hold the delay and transition tables of both arcs" -body {
    lsort [dict keys [fd::kit::grids $corner $isobuf]]
} -result [lsort {
    {X A cell_rise {} combinational} {X A cell_fall {} combinational}
    {X A rise_transition {} combinational} {X A fall_transition {} combinational}
    {X SLEEP cell_rise {} combinational} {X SLEEP cell_fall {} combinational}
    {X SLEEP rise_transition {} combinational} {X SLEEP fall_transition {} combinational}
}]

test kit-9 "isobufsrc_8 tt vectors have 7 rising entries from 0.01 to 1.5 ns" -body {
    set bad {}
    dict for {key grid} [fd::kit::grids $corner $isobuf] {
        foreach name {index_1 index_2} {
            set vector [dict get $grid $name]
            if {[llength $vector] != 7 || ![rising $vector]} {
                lappend bad "$key $name"
            }
        }
        set slews [dict get $grid index_1]
        if {[lindex $slews 0] != 0.01 || [lindex $slews end] != 1.5} {
            lappend bad "$key ends"
        }
        if {[lindex $key 4] ne "combinational" || [dict keys $grid] ne {index_1 index_2}} {
            lappend bad "$key type"
        }
    }
    set bad
} -result {}

test kit-10 "the latch's setup, hold and pulse width tables keep keys of their own" -body {
    set grids [fd::kit::grids $corner $latch]
    set setup [dict get $grids {D SLEEP_B rise_constraint {} setup_falling}]
    set hold [dict get $grids {D SLEEP_B rise_constraint {} hold_falling}]
    list [lsort [dict keys $grids {D SLEEP_B *}]] [llength [dict get $setup index_1]] \
        [llength [dict get $setup index_2]] [expr {$setup eq $hold}] \
        [dict get [dict get $grids {SLEEP_B SLEEP_B rise_constraint {} min_pulse_width}] index_2]
} -result {{{D SLEEP_B fall_constraint {} hold_falling} {D SLEEP_B fall_constraint {} setup_falling} {D SLEEP_B rise_constraint {} hold_falling} {D SLEEP_B rise_constraint {} setup_falling}} 3 3 1 {}}

test kit-11 "isobufsrc_8 area from the LEF" -body {
    expr {[fd::kit::area $isobuf] == 8.74 * 2.72}
} -result 1

# Small Liberty cases

test kit-12 "a file path stands in for a corner" -body {
    expr {[fd::kit::liberty_path [case kit_good.lib]] eq [case kit_good.lib]}
} -result 1

test kit-13 "case header values as written" -body {
    set header [fd::kit::header [case kit_good.lib]]
    dict remove $header operating_conditions voltage_map driver_waveform
} -result {library kit_case_typical time_unit 1ns voltage_unit 1V leakage_power_unit 1nW
    current_unit 1mA pulling_resistance_unit 1kohm capacitive_load_unit {1.0000000000 pf}
    input_threshold_pct_rise 55.000000000 input_threshold_pct_fall 45.000000000
    output_threshold_pct_rise 60.000000000 output_threshold_pct_fall 40.000000000
    slew_lower_threshold_pct_rise 30.000000000 slew_lower_threshold_pct_fall 10.000000000
    slew_upper_threshold_pct_rise 70.000000000 slew_upper_threshold_pct_fall 90.000000000
    slew_derate_from_library 0.5000000000 default_max_transition 1.2500000000
    nom_process 1.0000000000 nom_voltage 1.7000000000 nom_temperature 30.000000000
    default_operating_conditions case_typical violation_delay_degrade_pct 12.500000000} -match list

test kit-14 "case header picks the named operating conditions, not the first" -body {
    dict get [fd::kit::header [case kit_good.lib]] operating_conditions
} -result {name case_typical process 1.0000000000 voltage 1.7000000000 temperature 30.000000000 tree_type balanced_tree}

test kit-15 "case voltage map and driver waveform" -body {
    set header [fd::kit::header [case kit_good.lib]]
    list [dict get $header voltage_map] [dict get $header driver_waveform]
} -result {{VPWR 1.7000000000 KAPWR 1.6500000000 VGND 0.0000000000} {name ramp index_1 {0.0200000000 0.6000000000} index_2 {0.0000000000 0.5000000000 1.0000000000} values {{0.0000000000 0.0166666667 0.0333333333} {0.0000000000 0.5000000000 1.0000000000}}}}

test kit-16 "case grids join continued lines and ignore internal power" -body {
    fd::kit::grids [case kit_good.lib] case_buffer
} -result {{X A cell_rise {} combinational} {index_1 {0.0100000000 1.2500000000} index_2 {0.0005000000 0.0100000000 0.2000000000}} {X A cell_fall {} combinational} {index_1 {0.0200000000 1.0000000000} index_2 {0.0010000000 0.0200000000 0.3000000000}} {X B rise_transition !A combinational} {index_1 {0.0300000000 0.3000000000 3.0000000000} index_2 {}}}

test kit-17 "case latch grids keep setup and hold apart and split two related pins" -body {
    fd::kit::grids [case kit_good.lib] case_latch
} -result {{D EN rise_constraint {} setup_falling} {index_1 {0.0100000000 1.5000000000} index_2 {0.0100000000 1.5000000000}} {D EN rise_constraint {} hold_falling} {index_1 {0.0100000000 1.5000000000} index_2 {0.0100000000 1.5000000000}} {EN EN rise_constraint {} min_pulse_width} {index_1 {0.0100000000 1.5000000000} index_2 {}} {Q D cell_rise {} combinational} {index_1 {0.0100000000 1.5000000000} index_2 {}} {Q EN cell_rise {} combinational} {index_1 {0.0100000000 1.5000000000} index_2 {}} {Q D fall_transition {} combinational} {index_1 {} index_2 {}} {Q EN fall_transition {} combinational} {index_1 {} index_2 {}}}

test kit-18 "case area takes the exact macro, not one sharing its prefix" -body {
    list [expr {[fd::kit::area case_buffer [case kit_good.lef]] == 1.38 * 2.72}] \
        [expr {[fd::kit::area case_buffer_wide [case kit_good.lef]] == 2.76 * 2.72}]
} -result {1 1}

# Missing and garbled inputs

test kit-19 "a kit that is not installed fails" -setup {
    set saved [dict get [fd::kit::configure] kit]
    fd::kit::configure -kit nokit
} -body {
    fd::kit::liberty_path $corner
} -cleanup {
    fd::kit::configure -kit $saved
} -returnCodes error -match glob -result "kit nokit not found under *"

test kit-20 "a missing corner fails naming the corner and the folder" -body {
    fd::kit::liberty_path nocorner
} -returnCodes error -match glob -result "no Liberty for corner nocorner in */sky130_fd_sc_hd/lib"

test kit-21 "a missing Liberty file fails" -body {
    fd::kit::header [case kit_missing.lib]
} -returnCodes error -match glob -result "Liberty file */kit_missing.lib not found"

test kit-22 "a header without one threshold fails" -body {
    fd::kit::header [case kit_no_threshold.lib]
} -returnCodes error -match glob -result "*kit_no_threshold.lib: library header has no slew_upper_threshold_pct_rise"

test kit-23 "a non-numeric threshold fails" -body {
    fd::kit::header [case kit_bad_threshold.lib]
} -returnCodes error -match glob -result "*kit_bad_threshold.lib: library header: input_threshold_pct_rise is not a number ('fifty')"

test kit-24 "a header that does not parse fails" -body {
    fd::kit::header [case kit_garbled_header.lib]
} -returnCodes error -match glob -result "*kit_garbled_header.lib: library header: cannot parse time_unit, expected ':' or '(' but found '\"1ns\"'"

test kit-25 "a comment that is never closed fails" -body {
    fd::kit::header [case kit_open_comment.lib]
} -returnCodes error -match glob -result "*kit_open_comment.lib: comment opened at character * is never closed"

test kit-26 "a driver waveform with one row too many fails" -body {
    fd::kit::header [case kit_bad_waveform.lib]
} -returnCodes error -match glob -result "*kit_bad_waveform.lib: library header: normalized_driver_waveform: values has 3 rows but index_1 has 2 entries"

test kit-27 "a declared degrade percentage that no timing group sets fails" -body {
    fd::kit::header [case kit_no_degrade.lib]
} -returnCodes error -match glob -result "*kit_no_degrade.lib: violation_delay_degrade_pct is declared but no timing group sets it"

test kit-28 "a cell missing from the file fails" -body {
    fd::kit::grids [case kit_good.lib] case_missing
} -returnCodes error -match glob -result "*kit_good.lib: cell case_missing not found"

test kit-29 "a real cell missing from the kit fails" -body {
    fd::kit::grids $corner sky130_fd_sc_hd__lpflow_missing_1
} -returnCodes error -match glob -result "*tt_025C_1v80.lib: cell sky130_fd_sc_hd__lpflow_missing_1 not found"

test kit-30 "a cell group that is never closed fails" -body {
    fd::kit::grids [case kit_bad_cells.lib] case_unclosed
} -returnCodes error -match glob -result "*kit_bad_cells.lib: cell case_unclosed: unbalanced braces, the cell group is never closed"

test kit-31 "an extra closing brace in a cell fails" -body {
    fd::kit::grids [case kit_bad_cells.lib] case_extra_brace
} -returnCodes error -match glob -result "*kit_bad_cells.lib: cell case_extra_brace: unbalanced braces, text follows the cell group's closing brace"

test kit-32 "two setup groups with different grids under one key fail" -body {
    fd::kit::grids [case kit_clash.lib] case_setup_twice
} -returnCodes error -match glob -result "*kit_clash.lib: cell case_setup_twice pin D related EN rise_constraint: two setup_falling groups give different index_1 for the same table"

test kit-33 "an index with a repeated value fails" -body {
    fd::kit::grids [case kit_bad_cells.lib] case_flat_index
} -returnCodes error -match glob -result "*cell case_flat_index pin X related A cell_rise index_1: index does not rise strictly at 0.5000000000, 0.5000000000"

test kit-34 "an index with a word in it fails" -body {
    fd::kit::grids [case kit_bad_cells.lib] case_word_index
} -returnCodes error -match glob -result "*cell case_word_index pin X related A cell_rise index_1: 'fast' is not a number"

test kit-35 "a timing group without timing_type fails" -body {
    fd::kit::grids [case kit_bad_cells.lib] case_no_type
} -returnCodes error -match glob -result "*cell case_no_type pin X related A timing group has no timing_type"

test kit-36 "a table without its own index fails" -body {
    fd::kit::grids [case kit_bad_cells.lib] case_no_index
} -returnCodes error -match glob -result "*cell case_no_index pin X related A cell_rise has no index_1 of its own"

test kit-37 "a cell without timing tables fails" -body {
    fd::kit::grids [case kit_bad_cells.lib] case_no_timing
} -returnCodes error -match glob -result "*kit_bad_cells.lib: cell case_no_timing has no timing tables"

test kit-38 "a cell that appears twice fails" -body {
    fd::kit::grids [case kit_bad_cells.lib] case_twice
} -returnCodes error -match glob -result "*kit_bad_cells.lib: cell case_twice appears 2 times"

test kit-39 "a LEF without the macro fails" -body {
    fd::kit::area case_missing [case kit_good.lef]
} -returnCodes error -match glob -result "*kit_good.lef: macro case_missing not found"

test kit-40 "a LEF SIZE without BY fails" -body {
    fd::kit::area case_no_by [case kit_bad.lef]
} -returnCodes error -match glob -result "*kit_bad.lef: macro case_no_by has a garbled SIZE line (SIZE 1.380 X 2.720 ;)"

test kit-41 "a LEF SIZE with a word fails" -body {
    fd::kit::area case_word_size [case kit_bad.lef]
} -returnCodes error -match glob -result "*kit_bad.lef: macro case_word_size has a garbled SIZE line (SIZE wide BY 2.720 ;)"

test kit-42 "a LEF SIZE of zero width fails" -body {
    fd::kit::area case_zero_width [case kit_bad.lef]
} -returnCodes error -match glob -result "*kit_bad.lef: macro case_zero_width has a garbled SIZE line (SIZE 0.000 BY 2.720 ;)"

test kit-43 "a LEF macro without SIZE fails" -body {
    fd::kit::area case_no_size [case kit_bad.lef]
} -returnCodes error -match glob -result "*kit_bad.lef: macro case_no_size has 0 SIZE lines, expected one"

test kit-44 "a LEF macro without END fails" -body {
    fd::kit::area case_no_end [case kit_bad.lef]
} -returnCodes error -match glob -result "*kit_bad.lef: macro case_no_end has no END case_no_end"

test kit-45 "a missing LEF fails" -body {
    fd::kit::area case_buffer [case kit_missing.lef]
} -returnCodes error -match glob -result "file not found: */kit_missing.lef"

test kit-46 "cell names come in file order, and a missing file fails" -body {
    list [fd::kit::cell_names [case kit_good.lib]] \
        [catch {fd::kit::cell_names [case kit_missing.lib]} message] [string match "file not found: *kit_missing.lib" $message]
} -result {{case_buffer case_latch} 1 1}

# Timing types in the grid keys

test kit-47 "setup and hold with different grids keep their own keys" -body {
    fd::kit::grids [case kit_bad_cells.lib] case_clash
} -result {{D EN rise_constraint {} setup_falling} {index_1 {0.0100000000 1.5000000000} index_2 {0.0100000000 1.5000000000}} {D EN rise_constraint {} hold_falling} {index_1 {0.0100000000 1.2500000000} index_2 {0.0100000000 1.5000000000}}}

test kit-48 "two conditional groups that disagree fail naming the condition" -body {
    fd::kit::grids [case kit_clash.lib] case_when_twice
} -returnCodes error -match glob -result "*kit_clash.lib: cell case_when_twice pin X related A cell_rise: two combinational groups when !B give different index_2 for the same table"

test kit-rewrite "a Liberty rewritten at the same path within one second is read again" -body {
    set path [makeFile "library (one) {\n  cell (\"first\") {\n  }\n}\n" rewritten.lib]
    set before [fd::kit::cell_names $path]
    makeFile "library (one) {\n  cell (\"first\") {\n  }\n  cell (\"second\") {\n  }\n}\n" rewritten.lib
    list $before [fd::kit::cell_names $path]
} -result {first {first second}}

cleanupTests
