* made-up cells, each with one fault for the netlist reader tests

.SUBCKT demo__unknown_model A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_9v9 m=1 w=0.65 l=0.15
.ENDS demo__unknown_model

.SUBCKT demo__broken_plus A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
+ sb=0.265 sd=0.28
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS demo__broken_plus

.SUBCKT demo__missing_w A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1 l=0.15
.ENDS demo__missing_w

.SUBCKT demo__missing_l A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65
.ENDS demo__missing_l

.SUBCKT demo__three_nodes A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND nfet_01v8 m=1 w=0.65 l=0.15
.ENDS demo__three_nodes

.SUBCKT demo__five_nodes A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS demo__five_nodes

.SUBCKT demo__zero_m A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=0 w=0.65 l=0.15
.ENDS demo__zero_m

.SUBCKT demo__half_m A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1.5 w=0.65 l=0.15
.ENDS demo__half_m

.SUBCKT demo__garbled_w A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.6x5 l=0.15
.ENDS demo__garbled_w

.SUBCKT demo__suffixed_w A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1 w=650000u l=0.15
.ENDS demo__suffixed_w

.SUBCKT demo__mult2 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=2
.ENDS demo__mult2

.SUBCKT demo__no_pininfo A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS demo__no_pininfo

.SUBCKT demo__resistor A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
RR0 Y A 1k
.ENDS demo__resistor

.SUBCKT demo__misspelt_sb A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sbb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS demo__misspelt_sb

.SUBCKT demo__drain_area A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 ad=0.169
.ENDS demo__drain_area

.SUBCKT demo__fingers A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 nf=2
.ENDS demo__fingers

.SUBCKT demo__no_ends A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
