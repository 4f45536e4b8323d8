# Proof of one corner set's SDF
#
# The set's ff Liberty is read for min paths and its ss Liberty for max
# paths, under bc_wc, because the default analysis reads an SDF hold check
# crosswise, from the max field.
set sta_report_default_digits 9
read_liberty -min $min_liberty
read_liberty -max $max_liberty
read_verilog $netlist
link_design $design
read_spef $spef
source $constraints
set_operating_conditions -analysis_type bc_wc
set_delay_calculator lumped_cap
read_sdf $sdf

# Annotation of every arc
puts "== annotated delay"
report_annotated_delay -report_unannotated
puts "== annotated check"
report_annotated_check -setup -hold -report_unannotated

# Liberty calculation and annotated value of each arc
foreach arc $arcs {
    lassign $arc from to
    foreach side {max min} {
        puts "== dcalc $side $from $to"
        report_dcalc -from $from -to $to -$side -digits 9
    }
}

# Every path, min and max
foreach side {max min} {
    puts "== paths $side"
    report_checks -path_delay $side -format full_clock_expanded -fields {slew capacitance input_pin net} \
        -digits 9 -group_path_count 1000 -endpoint_path_count 1000
}

# Setup and hold at the latch's data pin, each edge
foreach pin $latch_data {
    foreach side {max min} {
        foreach edge {rise fall} {
            puts "== check $side $edge $pin"
            report_checks -path_delay $side -${edge}_to $pin -format full_clock_expanded \
                -fields {slew capacitance input_pin net} -digits 9
        }
    }
}
puts "== end"
