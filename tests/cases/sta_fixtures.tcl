# OpenSTA fixtures of the small wall design
#
# Run from the project's root with tclsh. Each session writes its reports
# into tests/fixtures/ through OpenSTA's own redirection, so that a fixture
# holds exactly what OpenSTA printed.

set cases tests/cases
set fixtures tests/fixtures

# Set up one session on the hot pair under bc_wc
proc session {sdf} {
    set lines [list \
        "read_liberty -min liberty/ff_100C_1v95/forgedelay_ff_100C_1v95.lib" \
        "read_liberty -max liberty/ss_100C_1v60/forgedelay_ss_100C_1v60.lib" \
        "read_verilog $::cases/sta_wall.v" \
        "link_design sta_wall" \
        "read_spef $::cases/sta_wall.spef" \
        "set_operating_conditions -analysis_type bc_wc" \
        "set_delay_calculator lumped_cap" \
        "create_clock -name sleep -period 10 \[get_ports clk\]" \
        "set_propagated_clock \[all_clocks\]" \
        "set_input_transition 0.1 \[all_inputs\]" \
        "set_input_delay 1 -clock sleep \[get_ports {d a}\]" \
        "set_output_delay 0 -clock sleep \[all_outputs\]"]
    if {$sdf ne ""} {
        lappend lines "read_sdf $::cases/$sdf"
    }
    return $lines
}

# Report the same arcs in every dcalc fixture
proc dcalc {name} {
    set path $::fixtures/$name
    set lines {}
    set redirect >
    foreach {from to side} {
        u_iso/A u_iso/X max
        u_iso/SLEEP u_iso/X min
        u_latch/SLEEP_B u_latch/D max
        u_latch/SLEEP_B u_latch/D min
        u_latch/SLEEP_B u_latch/Q max
        u_latch/D u_latch/Q max
        u_latch/SLEEP_B u_latch/SLEEP_B max
    } {
        lappend lines "report_dcalc -from $from -to $to -$side -digits 9 $redirect $path"
        set redirect >>
    }
    return $lines
}

set checks "report_checks -digits 9 -format full_clock_expanded -fields {capacitance slew input_pin net} -path_delay min_max -group_path_count 100 -endpoint_path_count 100"

set sessions [dict create \
    liberty [list {*}[session ""] {*}[dcalc sta_dcalc_liberty.txt] \
        "$checks > $fixtures/sta_paths_liberty.txt"] \
    sdf [list {*}[session sta_wall.sdf] {*}[dcalc sta_dcalc_sdf.txt] \
        "$checks > $fixtures/sta_paths_sdf.txt" \
        "report_annotated_delay -report_unannotated > $fixtures/sta_annotated_clean.txt" \
        "report_annotated_check -report_annotated -report_unannotated >> $fixtures/sta_annotated_clean.txt" \
        "report_annotated_delay > $fixtures/sta_annotated_counts.txt"] \
    cond [list {*}[session sta_wall_cond.sdf] \
        "report_annotated_delay -report_unannotated > $fixtures/sta_annotated_cond.txt" \
        "report_annotated_delay > $fixtures/sta_annotated_cond_counts.txt"] \
    picoseconds [list {*}[session sta_wall_ps.sdf] \
        "report_checks -digits 9 -format full_clock_expanded -fields {capacitance slew input_pin net} -path_delay max -from a -rise_to x > $fixtures/sta_paths_picoseconds.txt"]]

# Run each session and print its log
file mkdir build/sta_fixtures
dict for {name lines} $sessions {
    set script build/sta_fixtures/$name.tcl
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    puts "== $name"
    puts [exec sta -no_init -no_splash -exit $script 2>@1]
}
