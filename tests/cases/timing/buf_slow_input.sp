* buffer: one falling then one rising input ramp of the slowest index slew, at a light load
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
vstim stim 0 pwl(0 1.8 100p 1.8 {100p+full} 0 5n 0 {5n+full} 1.8)
xdut stim ground pwell nwell rail resp buf_wrap
cout resp 0 {load}

.subckt buf_wrap i g pw nw p o
xinner i g pw nw p o @CELL@
.ends

.tran 0.1p 9n 0 0.1p
* output falls after the falling input and rises after the rising one
.meas tran fall_delay trig v(stim) val=0.9 fall=1 targ v(resp) val=0.9 fall=1
.meas tran fall_slew trig v(resp) val=1.44 fall=1 targ v(resp) val=0.36 fall=1
.meas tran rise_delay trig v(stim) val=0.9 rise=1 targ v(resp) val=0.9 rise=1
.meas tran rise_slew trig v(resp) val=0.36 rise=1 targ v(resp) val=1.44 rise=1
.end
