* inverter: one rising then one falling input ramp, each edge from a settled state
* slew is the index slew, derate the library's; the 20%-80% time of the ramp is derate*slew
.option scale=1e-6 gmin=1e-16 abstol=1e-16
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
.param slew=@SLEW@ load=@LOAD@ derate=@DERATE@
.param full={derate*slew/0.6}

vrail rail 0 1.8
vwell nwell 0 1.8
vgnd ground 0 0
vsub pwell 0 0
vstim stim 0 pwl(0 0 100p 0 {100p+full} 1.8 2n 1.8 {2n+full} 0)
xdut stim ground pwell nwell rail resp inv_wrap
cout resp 0 {load}

.subckt inv_wrap i g pw nw p o
xinner i g pw nw p o @CELL@
.ends

.tran 1p 4n 0 0.2p
* output falls after the rising input, rises after the falling one; 50% is 0.9 V, 20%/80% 0.36/1.44 V
.meas tran fall_delay trig v(stim) val=0.9 rise=1 targ v(resp) val=0.9 fall=1
.meas tran fall_slew trig v(resp) val=1.44 fall=1 targ v(resp) val=0.36 fall=1
.meas tran rise_delay trig v(stim) val=0.9 fall=1 targ v(resp) val=0.9 rise=1
.meas tran rise_slew trig v(resp) val=0.36 rise=1 targ v(resp) val=1.44 rise=1
.meas tran stim_slew trig v(stim) val=0.36 rise=1 targ v(stim) val=1.44 rise=1
.end
