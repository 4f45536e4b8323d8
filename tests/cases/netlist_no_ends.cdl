* A subcircuit that is never closed
.SUBCKT case_open A VGND VNB X
MN1 X A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
