* Two equal series stacks in parallel, whose inner nets no device tells apart
.subckt case_twin A VGND VNB X
XMN1 X A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1 as=0.1 pd=1 ps=1
XMN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1 as=0.1 pd=1 ps=1
XMN3 X A n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1 as=0.1 pd=1 ps=1
XMN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1 as=0.1 pd=1 ps=1
.ends case_twin
