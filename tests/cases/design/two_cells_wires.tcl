# Wires of the two-cell case
input_slew 0.2
output_load 0.004
net a     0.0005 {u_first/A {0.020 0.0010}}
net sleep 0.0005 {u_first/SLEEP {0.030 0.0010}}
net mid   0.0010 {u_second/A {0.050 0.0020}}
net x     0.0010 {x {0.040 0.0015}}
