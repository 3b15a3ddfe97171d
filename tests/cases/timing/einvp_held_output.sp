* einvp_1 with TE low and Z held at 0 V, then at the supply, by a source through a 0 V sense source
* operating points from ngspice's own start at the default vntol
.option scale=1e-6 gmin=1e-16 abstol=1e-16
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp @TEMP@
.param supply=@SUPPLY@ data=@DATA@

vrail rail 0 {supply}
vwell nwell 0 {supply}
vgnd ground 0 0
vsub pwell 0 0
vdata data 0 {data}
venable enable 0 0
vbus bus 0 0
vsense bus out 0
xdut data enable ground pwell nwell rail out einvp_wrap

.subckt einvp_wrap d en g pw nw p o
xinner d en g pw nw p o @CELL@
.ends

.control
set numdgt=12
op
let low_current = vsense#branch
print low_current
* reset drops the first solution, so that the high hold starts from ngspice's own start as well
reset
alter vbus dc=@SUPPLY@
op
let high_current = vsense#branch
print high_current
.endc
.end
