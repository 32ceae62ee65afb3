* cascode_filter operating point of MN_CASC at 10 mA, for the hand calculation

Vin vin 0 dc {vdd}
Iload vint 0 10m
Xdut vin vbst vg vint 0 cascode_filter

* VBST SERVO
* Same servo as the ac bench: VINT held at VIN - 0.1 V.
Vtarget target vin dc -0.1
Eerror error 0 target vint 1000
Rservo error hold 1e9
Cservo hold 0 1
Vbst_start bst_start 0 dc {vdd + 0.85}
Eservo vbst bst_start hold 0 1
.nodeset v(vint)={vdd - 0.1} v(hold)=0

.control
set num_threads=1
op

* device figures, schematic only (extracted devices are renumbered)
let vbst_v = v(vbst)
let vds_v = v(vin) - v(vint)
let id_a = @n.xdut.xm1.nsg13_hv_nmos[ids]
let gm_s = @n.xdut.xm1.nsg13_hv_nmos[gm]
let gmb_s = @n.xdut.xm1.nsg13_hv_nmos[gmb]
let gds_s = @n.xdut.xm1.nsg13_hv_nmos[gds]
let cgs_f = @n.xdut.xm1.nsg13_hv_nmos[cgs]
let cgd_f = @n.xdut.xm1.nsg13_hv_nmos[cgd]
let cgb_f = @n.xdut.xm1.nsg13_hv_nmos[cgb]
let cgsol_f = @n.xdut.xm1.nsg13_hv_nmos[cgsol]
let cgdol_f = @n.xdut.xm1.nsg13_hv_nmos[cgdol]
let vth_v = @n.xdut.xm1.nsg13_hv_nmos[vth]
let vdss_v = @n.xdut.xm1.nsg13_hv_nmos[vdss]
print vbst_v vds_v id_a gm_s gmb_s gds_s cgs_f cgd_f cgb_f cgsol_f cgdol_f vth_v vdss_v
.endc
.end
