* einvp_1 disable: TE falls with A held, while a 0.9 V source holds Z through a 0 V sense source
* the output is off once the current into Z has fallen to 10% of its value at t=0
* slew is the index slew, derate the library's; the 20%-80% time of the ramp is derate*slew
.option scale=1e-6 gmin=1e-16
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
.param slew=@SLEW@ derate=@DERATE@ data=@DATA@
.param full={derate*slew/0.6}

vrail rail 0 1.8
vwell nwell 0 1.8
vgnd ground 0 0
vsub pwell 0 0
vdata data 0 {data}
venable enable 0 pwl(0 1.8 50p 1.8 {50p+full} 0)
vmid mid 0 0.9
vsense mid out 0
xdut data enable ground pwell nwell rail out einvp_wrap

.subckt einvp_wrap d en g pw nw p o
xinner d en g pw nw p o @CELL@
.ends

.control
tran 0.05p 1n 0 0.05p
meas tran start_current find i(vsense) at=0
let tenth = 0.1 * start_current
meas tran enable_half when v(enable)=0.9 fall=1
meas tran off when i(vsense)=$&tenth cross=1
let disable_delay = off - enable_half
print start_current disable_delay
.endc
.end
