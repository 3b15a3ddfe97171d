* probe F3: hd nand3_1 at -40 C against gmin
.option scale=1e-6
.lib "@MODELS@" tt
.include "@NETLIST@"
.option gmin=1e-16 abstol=1e-16
.temp -40

xdut A B C VGND VNB VPB VPWR Y sky130_fd_sc_hd__nand3_1
vvpwr VPWR 0 1.8
vvgnd VGND 0 0
vvpb VPB 0 1.8
vvnb VNB 0 0
va A 0 0
vb B 0 0
vc C 0 0

.control
set num_threads=1
set numdgt=12
* 1e-18 stands in for the lower gmin of the review, which was not recorded
foreach conductance 1e-15 1e-16 1e-18
  option gmin=$conductance
  * state bits are A, B, C from the top
  foreach state 0 1 2 3 4 5 6 7
    let bits = $state
    alter va dc=1.8*floor(bits/4)
    alter vb dc=1.8*(floor(bits/2)%2)
    alter vc dc=1.8*(bits%2)
    op
    let supply_current = -(vvpwr#branch + vvpb#branch)
    echo "F3 gmin $conductance state $state"
    print supply_current
  end
end
quit
.endc
.end
