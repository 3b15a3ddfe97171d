* ogleak charge of a three-state output with its driver off, on the hold instance
{sides}
alter @{source}[pwl] = [ {ramp} ]
tran {step} {stop} 0 {step}
meas tran charge integ i({source}) from=0 to={ramp_end}
let reached = time[length(time) - 1]
print charge reached
destroy all
