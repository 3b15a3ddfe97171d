* nand2_1 with both inputs low, one operating point
.option scale=1e-6 gmin=1e-16 abstol=1e-16
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25

vdd supply 0 1.8
vnwell nwell 0 1.8
vss ground 0 0
vpwell pwell 0 0
xcell ground ground ground pwell nwell supply out sky130_fd_sc_hd__nand2_1

.control
set num_threads=1
set numdgt=12
op
let nwell_current = -i(vnwell)
let supply_current = -i(vdd)
print nwell_current supply_current
quit
.endc
.end
