* An extraction with a line that is neither a device nor an element
.subckt case_nand A B VGND VNB VPB VPWR X
X0 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.05 pd=0.6 as=0.1 ps=1.0 w=0.5 l=0.15
L1 A X 1n
.ends case_nand
