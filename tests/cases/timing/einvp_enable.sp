* einvp_1 enable: TE rises with A held, from an operating point with Z at the other rail
* .ic holds Z alone while ngspice finds the start and lets go at t=0, so the stack nodes begin where a
* held bus leaves them. xheld is the same cell with TE low and a source on Z, and gives that level.
* slew is the index slew and derate the library's, so the 20%-80% time of the ramp is derate*slew
* abstol stays at 1e-15, because at 1e-16 the first step after .ic lets go of Z ends in "timestep too small"
.option scale=1e-6 gmin=1e-16 abstol=1e-15
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
.param slew=@SLEW@ load=@LOAD@ derate=@DERATE@ data=@DATA@ start=@START@
.param full={derate*slew/0.6}

vrail rail 0 1.8
vwell nwell 0 1.8
vgnd ground 0 0
vsub pwell 0 0
vdata data 0 {data}
venable enable 0 pwl(0 0 50p 0 {50p+full} 1.8)
xdut data enable ground pwell nwell rail out @CELL@
cout out 0 {load}
.ic v(out)=@START@

vbus bus 0 {start}
xheld data ground ground pwell nwell rail bus @CELL@

.control
tran 0.1p 3n 0 0.1p
meas tran enable_delay trig v(enable) val=0.9 rise=1 targ v(out) val=0.9 cross=1
meas tran stim_slew trig v(enable) val=0.36 rise=1 targ v(enable) val=1.44 rise=1
let out_start = v(out)[0]
let out_end = v(out)[length(time) - 1]
let snda_start = v(xdut.snda)[0]
let snda_held = v(xheld.snda)[0]
let sndteb_start = v(xdut.sndteb)[0]
let sndteb_held = v(xheld.sndteb)[0]
print enable_delay stim_slew out_start out_end snda_start snda_held sndteb_start sndteb_held
.endc
.end
