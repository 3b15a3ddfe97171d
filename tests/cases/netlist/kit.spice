* made-up cell in the kit SPICE form, the twin of demo__nand2 in good.cdl

.subckt demo__nand2 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_1# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VGND B a_2# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 a_2# A Y VNB
+ sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt demo__resistor A B
R0 A B 1k
.ends

.subckt demo__fingers A VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u nf=2
.ends
