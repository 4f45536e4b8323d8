* Cells that read cleanly but must not convert

.SUBCKT case_parameter A VGND VNB X
MN1 X A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 nf=2
.ENDS case_parameter

.SUBCKT case_model A VGND VNB X
MN1 X A VGND VNB mystery_fet m=1 w=0.65 l=0.15
.ENDS case_model

.SUBCKT case_scaled A VGND VNB X
MN1 X A VGND VNB nfet_01v8 m=1 w=0.65u l=0.15
.ENDS case_scaled

.SUBCKT case_resistor A X
R1 A X short
.ENDS case_resistor
