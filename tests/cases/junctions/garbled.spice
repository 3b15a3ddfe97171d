* made-up extractions, each with one garbled line

.subckt demo__bad_number A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1x6 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
.ends

.subckt demo__suffix A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=650n l=0.15
.ends

.subckt demo__no_ps A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 w=0.65 l=0.15
.ends

.subckt demo__zero_area A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
.ends

.subckt demo__three_nodes A Y VGND VNB
X0 Y A VGND sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
.ends

.subckt demo__unknown_model A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_05v0 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
.ends

.subckt demo__half_m A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15 m=1.5
.ends

.subckt demo__capacitor A Y VGND VNB
C0 Y VGND 0.1f
.ends

.subckt demo__empty A Y VGND VNB
.ends

.subckt demo__loose_plus A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
* a comment breaks the statement
+ m=2
.ends

.subckt demo__other_parameter A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15 nrd=0.1
.ends
