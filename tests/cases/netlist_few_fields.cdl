* A device with three nodes
.SUBCKT case_few A VGND VNB X
MN1 X A VGND nfet_01v8
.ENDS case_few
