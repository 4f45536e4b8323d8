* A two-input NAND as an extraction gives it: fingers, layout net names and wiring capacitance
.subckt case_nand A B VGND VNB VPB VPWR X
X0 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.05 pd=0.6 as=0.1 ps=1.0 w=0.5 l=0.15
X1 VPWR A X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.0 as=0.05 ps=0.6
+ w=0.5 l=0.15
X2 X B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.05 pd=0.6 as=0.2 ps=2.0 w=1 l=0.15
X3 X A a_5_7 VNB sky130_fd_pr__nfet_01v8 ad=0.05 pd=0.6 as=0.05 ps=0.6 w=0.65 l=0.15
X4 a_5_7 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.05 pd=0.6 as=0.4 ps=4.0 w=0.65 l=0.15
Cw0 A X 1e-17
Rfloat0 well_1 0 1e15
.ends case_nand
