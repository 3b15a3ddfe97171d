* probe S1: hd nand3_1 with and without junction areas
.option scale=1e-6
.lib "@MODELS@" tt
.include "@NETLIST@"
.option gmin=1e-16 abstol=1e-16

* the same cell with the area words removed
.subckt sky130_fd_sc_hd__nand3_1_bare A B C VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=1 sa=0.265 sb=0.265 sd=0.28
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=1 sa=0.265 sb=0.265 sd=0.28
XMP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=1 sa=0.265 sb=0.265 sd=0.28
XMN0 Y A sndA VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 sa=0.265 sb=0.265 sd=0.28
XMN1 sndA B sndB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 sa=0.265 sb=0.265 sd=0.28
XMN2 sndB C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 sa=0.265 sb=0.265 sd=0.28
.ends

xareas A B C 0 0 areas_vpb areas_vpwr areas_y sky130_fd_sc_hd__nand3_1
xbare A B C 0 0 bare_vpb bare_vpwr bare_y sky130_fd_sc_hd__nand3_1_bare

vareas_vpwr areas_vpwr 0 1.8
vareas_vpb areas_vpb 0 1.8
vbare_vpwr bare_vpwr 0 1.8
vbare_vpb bare_vpb 0 1.8
va A 0 0
vb B 0 0
vc C 0 0

.control
set num_threads=1
set numdgt=12
* the sessions ran at gmin 1e-15 when S1 was measured, so both values are kept
foreach conductance 1e-16 1e-15
  option gmin=$conductance
  foreach level 0 1.8
    alter va dc=$level
    alter vb dc=$level
    alter vc dc=$level
    foreach celsius 25 125 150
      option temp=$celsius
      op
      let with_areas = -(vareas_vpwr#branch + vareas_vpb#branch)
      let without_areas = -(vbare_vpwr#branch + vbare_vpb#branch)
      let ratio = without_areas / with_areas
      echo "S1 gmin $conductance inputs $level V $celsius C"
      print with_areas without_areas ratio
    end
  end
end
quit
.endc
.end
