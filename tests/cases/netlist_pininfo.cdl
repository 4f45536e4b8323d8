* A port direction entry without its colon
.SUBCKT case_pins A VGND VNB X
*.PININFO A-I VGND:I VNB:I X:O
MN1 X A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS case_pins
