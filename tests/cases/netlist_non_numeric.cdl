* A width that is not a number
.SUBCKT case_word A VGND VNB X
MN1 X A VGND VNB nfet_01v8 m=1 w=wide l=0.15
.ENDS case_word
