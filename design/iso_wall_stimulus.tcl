# Isolation wall stimulus
#
# One input changes an event, a period apart, so each output edge belongs to
# the event before it. Event N comes at N periods. The latch is open while
# sleep_n is high. Events 22 and 25 change its data while it is closed, and
# events 23 and 26 open it onto the changed data, which times the SLEEP_B to Q
# arc.

period 4.0

start {sleep 0 sleep_n 1 data0 0 data1 0 data2 0 data3 0 data4 0 data5 0}

# Data paths through the open wall
event data0 1
event data0 0
event data1 1
event data1 0
event data2 1
event data2 0
event data3 1
event data3 0
event data4 1
event data4 0
event data5 1
event data5 0

# Clamp paths, with the clamped data high and the latch open
event data0 1
event data2 1
event data3 1
event data5 1
event sleep 1
event sleep 0

# Enable paths of the inputiso1n_1 cells, with their data low
event sleep_n 0
event sleep_n 1

# Latch enable paths
event sleep_n 0
event sleep 1
event sleep_n 1
event sleep_n 0
event sleep 0
event sleep_n 1
