* inv_1 pin A charge of one input edge, from a 0 V sense source in series with the pin over the input ramp
* the window runs from the first to the last point of the ramp, found from the ramp's 10% and 90% crossings
.option scale=1e-6 gmin=1e-16
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
.param slew=@SLEW@ load=@LOAD@ start=@START@ end=@END@
.param full={slew/0.6}

vrail rail 0 1.8
vwell nwell 0 1.8
vgnd ground 0 0
vsub pwell 0 0
vstim stim 0 pwl(0 {start} 100p {start} {100p+full} {end})
vsense stim pin 0
xdut pin ground pwell nwell rail resp inv_wrap
cout resp 0 {load}

.subckt inv_wrap i g pw nw p o
xinner i g pw nw p o @CELL@
.ends

.control
tran 0.1p 2n 0 0.1p
meas tran low_cross when v(stim)=0.18 cross=1
meas tran high_cross when v(stim)=1.62 cross=1
let middle = (low_cross + high_cross) / 2
let half = abs(high_cross - low_cross) * 5 / 8
let window_from = middle - half
let window_to = middle + half
meas tran charge integ i(vsense) from=$&window_from to=$&window_to
meas tran out_start find v(resp) at=0
meas tran out_end find v(resp) at=2n
.endc
.end
