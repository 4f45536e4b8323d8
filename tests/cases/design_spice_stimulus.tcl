# Data edges through the first two isolation cells, for the hand check

period 4.0

start {sleep 0 sleep_n 1 data0 0 data1 0 data2 0 data3 0 data4 0 data5 0}

event data0 1
event data0 0
event data1 1
event data1 0
