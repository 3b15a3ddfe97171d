* ogleak three_state_enable transient, sent to the session after its operating points
* the output starts at the other rail through the preset, which lets go before the enable pin
* reaches any threshold, and the output must still sit there once the preset has let go
alter @{source}[pwl] = [ {ramp} ]
{sides}
alter @{preset}[pwl] = [ 0 {preset_level} 1 {preset_level} ]
alter @{release}[pwl] = [ {release_ramp} ]
alter c_load = {load}
tran {step} {stop} 0 {step}
meas tran delay trig v({input}) val={input_level} {input_edge}=1 targ v({output}) val={output_level} {output_edge}=1
meas tran transition trig v({output}) val={first_level} {output_edge}=1 targ v({output}) val={second_level} {output_edge}=1
meas tran charge integ i({source}) from=0 to={ramp_end}
meas tran start find v({output}) at={release_end}
let reached = time[length(time) - 1]
print delay transition charge start reached
* release at 0 takes the preset out of every later transient
alter @{release}[pwl] = [ 0 0 1 0 ]
destroy all
