* probe F1: body current of one off pfet_01v8_hvt
.option scale=1e-6
.lib "@MODELS@" tt
.option gmin=1e-16 abstol=1e-16

* MMP0 of hd nand3_1 with its extracted areas
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=1 sa=0.265 sb=0.265 sd=0.28 ad=0.26 as=0.165 pd=2.52 ps=1.33

vvpwr VPWR 0 1.8
vvpb VPB 0 1.8
va A 0 1.8
vy Y 0 0

.control
set num_threads=1
set numdgt=12
foreach celsius 25 125 150
  option temp=$celsius
  op
  let body_current = -vvpb#branch
  echo "F1 $celsius C"
  print body_current
end
quit
.endc
.end
