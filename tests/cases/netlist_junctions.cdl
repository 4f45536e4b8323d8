* Cells for the strip rule of drain and source geometry

.SUBCKT case_ends A VGND VNB X
MN1 X A VGND VNB nfet_01v8 m=3 w=0.5 l=0.15 mult=1 sa=0.2 sb=0.3 sd=0.25
MN2 X A VGND VNB nfet_01v8 m=1 w=0.5 l=0.15 mult=1 sa=0.2 sb=0.3 sd=0.25
MN3 X A VGND VNB nfet_01v8 w=0.5 l=0.15 sa=0.2 sb=0.3 sd=0.25
.ENDS case_ends

.SUBCKT case_no_sa A VGND VNB X
MN1 X A VGND VNB nfet_01v8 m=1 w=0.5 l=0.15 mult=1 sb=0.3 sd=0.25
.ENDS case_no_sa

.SUBCKT case_no_sb A VGND VNB X
MN1 X A VGND VNB nfet_01v8 m=1 w=0.5 l=0.15 mult=1 sa=0.2 sd=0.25
.ENDS case_no_sb

.SUBCKT case_no_sd A VGND VNB X
MN7 X A VGND VNB nfet_01v8 m=1 w=0.5 l=0.15 mult=1 sa=0.2 sb=0.3
.ENDS case_no_sd

.SUBCKT case_half_finger A VGND VNB X
MN1 X A VGND VNB nfet_01v8 m=1.5 w=0.5 l=0.15 mult=1 sa=0.2 sb=0.3 sd=0.25
.ENDS case_half_finger

.SUBCKT case_no_width A VGND VNB X
MN1 X A VGND VNB nfet_01v8 m=1 w=0 l=0.15 mult=1 sa=0.2 sb=0.3 sd=0.25
.ENDS case_no_width
