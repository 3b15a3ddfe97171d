* made-up three-state inverter on the session deck's sources, written for ogleak
* no device models: xdut's driver is a behavioural current, and the current that xhold drives into its held output is a pwl source
.subckt made_up_einvp A TE VGND VNB VPB VPWR Z gain=0 pull=1e12 cz=1.5f drive=0 t1=100p t2=200p share=0
bdrive VGND Z i = {gain} * max(v(TE, VGND) - 0.9, 0) / 0.9 * (1.8 - v(A, VGND) - v(Z, VGND))
rpull Z VGND {pull}
cz Z VGND {cz}
idrive VGND Z pwl(0 {drive} {t1} {drive} {t2} {drive * share})
cte TE VGND 2f
.ends

xdut A TE VGND VNB VPB VPWR Z made_up_einvp gain=1m pull=@PULL@
vvpwr VPWR 0 1.8
vvgnd VGND 0 0
vvpb VPB 0 1.8
vvnb VNB 0 0
va A 0 dc 0 pwl(0 0 1 0)
vte TE 0 dc 0 pwl(0 0 1 0)
c_load Z 0 1e-15
vpreset preset 0 dc 0 pwl(0 0 1 0)
vrelease release 0 dc 0 pwl(0 0 1 0)
bpreset Z preset i = v(Z, preset) * v(release)

xhold hold_A hold_TE hold_VGND hold_VNB hold_VPB hold_VPWR hold_Z made_up_einvp drive=@DRIVE@ share=@SHARE@
vhold_vpwr hold_VPWR 0 1.8
vhold_vgnd hold_VGND 0 0
vhold_vpb hold_VPB 0 1.8
vhold_vnb hold_VNB 0 0
vhold_a hold_A 0 dc 0 pwl(0 0 1 0)
vhold_te hold_TE 0 dc 0 pwl(0 0 1 0)
vhold_z hold_Z 0 dc 0 pwl(0 0 1 0)
.end
