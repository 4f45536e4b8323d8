* Small cells for the netlist converter tests

.SUBCKT case_inv A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I
*.PININFO VPWR:I X:O
MP1 X A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MN1 X A VGND VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS case_inv

.SUBCKT case_vport A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MP1 X A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
MN1 X A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS case_vport

.SUBCKT case_listport A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MP1 X A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
MN1 X A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS case_listport

.SUBCKT case_direction A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MP1 X A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
MN1 X A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS case_direction

.SUBCKT case_nomodule A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MP1 X A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
MN1 X A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS case_nomodule

.SUBCKT case_pininfo A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:I
MP1 X A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
MN1 X A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS case_pininfo
