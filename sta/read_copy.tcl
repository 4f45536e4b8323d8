# Reading of a set's SDF copy for Icarus Verilog
#
# The copy has no COND and no TIMINGCHECK, so only its delays are read back.
source [file join [file dirname [info script]] read_set.tcl]
read_sdf $sdf
puts "== annotated delay"
report_annotated_delay -report_unannotated
puts "== end"
