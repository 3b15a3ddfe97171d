* ogleak transient of one arc edge, sent to the session after its operating points
* a held input keeps a flat pwl, because the transient reads pwl in place of dc
* the pin charge is taken over the input ramp alone, so that each edge and the load show in it
alter @{source}[pwl] = [ {ramp} ]
{sides}
alter c_load = {load}
tran {step} {stop} 0 {step}
meas tran delay trig v({input}) val={input_level} {input_edge}=1 targ v({output}) val={output_level} {output_edge}=1
meas tran transition trig v({output}) val={first_level} {output_edge}=1 targ v({output}) val={second_level} {output_edge}=1
meas tran charge integ i({source}) from=0 to={ramp_end}
let reached = time[length(time) - 1]
print delay transition charge reached
destroy all
