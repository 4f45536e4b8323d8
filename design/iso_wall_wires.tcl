# Isolation wall wire parasitics
#
# Each net is a star from its driver: the capacitance at the driver (pF),
# then each load pin or output port with the resistance (kohm) and the
# capacitance (pF) of its own branch. The values are those of short hd
# routes, tens of microns of met1 and li1.

input_slew 0.1
output_load 0.005

# Enables from the always-on domain
net sleep          0.0008 {u_sleep_buf/A   {0.030 0.0012}}
net sleep_n        0.0008 {u_sleep_n_buf/A {0.030 0.0012}}
net sleep_buf      0.0020 {
    u_iso0/SLEEP {0.045 0.0018}
    u_iso2/SLEEP {0.080 0.0031}
    u_iso3/SLEEP {0.060 0.0022}
    u_iso5/SLEEP {0.110 0.0040}
}
net sleep_n_buf    0.0015 {
    u_iso1/SLEEP_B  {0.050 0.0019}
    u_iso4/SLEEP_B  {0.070 0.0025}
    u_latch/SLEEP_B {0.090 0.0034}
}

# Data from the switchable domain
net data0          0.0006 {u_iso0/A {0.025 0.0009}}
net data1          0.0006 {u_iso1/A {0.025 0.0010}}
net data2          0.0006 {u_iso2/A {0.035 0.0013}}
net data3          0.0006 {u_iso3/A {0.025 0.0009}}
net data4          0.0006 {u_iso4/A {0.030 0.0011}}
net data5          0.0006 {u_iso5/A {0.040 0.0015}}

# Wall outputs
net held0          0.0007 {held0 {0.040 0.0016}}
net held1          0.0007 {held1 {0.040 0.0016}}
net held4          0.0007 {held4 {0.045 0.0017}}
net held2          0.0012 {
    held2      {0.060 0.0024}
    u_shift2/A {0.035 0.0014}
}
net wall3          0.0008 {u_shift3/A {0.030 0.0012}}
net wall5          0.0008 {u_shift5/A {0.040 0.0015}}

# Always-on side
net shifted2       0.0008 {u_latch/D {0.035 0.0013}}
net shifted        0.0009 {shifted   {0.050 0.0020}}
net shifted5       0.0009 {shifted5  {0.050 0.0020}}
net captured       0.0009 {captured  {0.045 0.0018}}
