# Reading of one corner set
#
# The set's ff Liberty is read for min paths and its ss Liberty for max
# paths, under bc_wc, because the default analysis reads an SDF hold check
# crosswise, from the max field.
read_liberty -min $min_liberty
read_liberty -max $max_liberty
read_verilog $netlist
link_design $design
read_spef $spef
source $constraints
set_operating_conditions -analysis_type bc_wc
