# Field check of one corner
#
# Only this corner's Liberty is read, with no SDF, so each value is
# OpenSTA's own calculation at the corner.
set sta_report_default_digits 9
read_liberty $liberty
read_verilog $netlist
link_design $design
read_spef $spef
source $constraints
set_operating_conditions -analysis_type single
set_delay_calculator lumped_cap

# Cell arcs with the loads lumped, as the SDF writer takes them
foreach arc $arcs {
    lassign $arc from to
    foreach side {max min} {
        puts "== dcalc $side $from $to"
        report_dcalc -from $from -to $to -$side -digits 9
    }
}

# Wire delays need the RC network, so the default calculator
set_delay_calculator dmp_ceff_elmore
foreach wire $wires {
    lassign $wire from to
    puts "== wire $from $to"
    report_edges -from $from -to $to
}
puts "== end"
