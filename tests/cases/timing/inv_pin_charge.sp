* inverter input charge: one rising ramp, the current into pin A integrated until all settles
* a 0 V sense source in series, + side at the driver, so its current is the current into the pin
.option scale=1e-6 gmin=1e-16 abstol=1e-16
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
.param slew=@SLEW@ load=@LOAD@
.param full={slew/0.6}

vrail rail 0 1.8
vwell nwell 0 1.8
vgnd ground 0 0
vsub pwell 0 0
vstim stim 0 pwl(0 0 100p 0 {100p+full} 1.8)
vsense stim pin 0
xdut pin ground pwell nwell rail resp inv_wrap
cout resp 0 {load}

.subckt inv_wrap i g pw nw p o
xinner i g pw nw p o @CELL@
.ends

.tran 1p 3n 0 0.2p
.meas tran pin_charge integ i(vsense) from=0 to=3n
.meas tran out_end find v(resp) at=3n
.end
