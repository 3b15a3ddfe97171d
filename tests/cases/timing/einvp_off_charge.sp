* einvp_1 Z charge of one edge with TE low, from a 0 V sense source between the ramping source and Z
* the charge is integrated over the ramp alone, from its first to its last point
.option scale=1e-6 gmin=1e-16
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
.param slew=@SLEW@ derate=@DERATE@ data=@DATA@ start=@START@ end=@END@
.param full={derate*slew/0.6}

vrail rail 0 1.8
vwell nwell 0 1.8
vgnd ground 0 0
vsub pwell 0 0
vdata data 0 {data}
venable enable 0 0
vpush push 0 pwl(0 {start} 100p {start} {100p+full} {end})
vsense push out 0
xdut data enable ground pwell nwell rail out einvp_wrap

.subckt einvp_wrap d en g pw nw p o
xinner d en g pw nw p o @CELL@
.ends

.tran 0.1p 1n 0 0.1p
.meas tran charge integ i(vsense) from=100p to={100p+full}
.end
