# Stimulus of the pair netlist for the Icarus tests

period 2.5

start {a 1 sleep 0}

event sleep 1
event sleep 0
event a 0
event a 1
