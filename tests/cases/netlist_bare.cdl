* A device with its four nodes and model and nothing more
.SUBCKT case_bare A VGND VNB X
MN1 X A VGND VNB nfet_01v8
.ENDS case_bare
