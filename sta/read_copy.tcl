# Reading of a set's SDF copy for Icarus Verilog
#
# The copy has no COND and no TIMINGCHECK, so only its delays are read back.
read_liberty -min $min_liberty
read_liberty -max $max_liberty
read_verilog $netlist
link_design $design
read_spef $spef
source $constraints
set_operating_conditions -analysis_type bc_wc
read_sdf $sdf
puts "== annotated delay"
report_annotated_delay -report_unannotated
puts "== end"
