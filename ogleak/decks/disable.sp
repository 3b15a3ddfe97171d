* ogleak three_state_disable transient on the hold instance, whose output a source holds at half the supply
* a disabled output crosses no level into a load, so the delay ends where the driver's current
* has fallen to a share of its enabled value
{sides}
alter @{source}[pwl] = [ {ramp} ]
alter @{output_source}[pwl] = [ 0 {half} 1 {half} ]
tran {step} {stop} 0 {step}
let drive = abs({output_source}#branch)
let enabled = {output_source}#branch[0]
let ending = {share} * abs(enabled)
let beginning = {upper} * abs(enabled)
meas tran delay trig v({input}) val={input_level} {input_edge}=1 targ drive val=$&ending fall=1
meas tran transition trig drive val=$&beginning fall=1 targ drive val=$&ending fall=1
meas tran charge integ i({source}) from=0 to={ramp_end}
let reached = time[length(time) - 1]
print delay transition charge enabled reached
destroy all
