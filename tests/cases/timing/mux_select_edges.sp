* mux2i_1 pin S charge of one input edge at one side state, from a 0 V sense source in series with the pin over the input ramp
* the window runs from the first to the last point of the ramp, found from the ramp's 10% and 90% crossings
* abstol stays at its default of 1 pA, because at 1e-16 the transient stops at its initial time point (time step too small)
* one edge per run, because an internal node is still settling 2 ns after an edge and moves the next charge by 0.2%
.option scale=1e-6 gmin=1e-16
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
.param slew=@SLEW@ load=@LOAD@ side_a0=@SIDE_A0@ side_a1=@SIDE_A1@ start=@START@ end=@END@
.param full={slew/0.6}

vrail rail 0 1.8
vwell nwell 0 1.8
vgnd ground 0 0
vsub pwell 0 0
vzero zero 0 {side_a0}
vone one 0 {side_a1}
vstim stim 0 pwl(0 {start} 100p {start} {100p+full} {end})
vsense stim pin 0
xdut zero one pin ground pwell nwell rail resp mux_wrap
cout resp 0 {load}

.subckt mux_wrap a0 a1 s g pw nw p o
xinner a0 a1 s g pw nw p o @CELL@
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
