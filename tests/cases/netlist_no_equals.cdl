* A parameter without its equals sign
.SUBCKT case_equals A VGND VNB X
MN1 X A VGND VNB nfet_01v8 m=1
+ w0.65 l=0.15
.ENDS case_equals
