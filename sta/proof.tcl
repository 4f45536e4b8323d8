# Proof of one corner set's SDF
set sta_report_default_digits 9
source [file join [file dirname [info script]] read_set.tcl]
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
