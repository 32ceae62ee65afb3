* cascode_filter operating point of MN_CASC at 10 mA, for the hand calculation

Vin vin 0 dc {vdd}
Vbst vbst 0 dc {vdd + 1.0}
Iload vint 0 10m
Xdut vin vbst vg vint 0 cascode_filter

.control
set num_threads=1

* same VBST search as the ac bench
op
let vint_target = v(vin) - 0.1
let sweep_start = v(vin) + 0.3
set vint_target = $&vint_target
set sweep_start = $&sweep_start
dc vbst $sweep_start 3.6 0.002
meas dc vbst_v when v(vint)=$vint_target
set vbst_v = $&vbst_v
alter vbst dc = $vbst_v
op

* device figures, schematic only (extracted devices are renumbered)
let id_a = @n.xdut.xm1.nsg13_hv_nmos[ids]
let gm_s = @n.xdut.xm1.nsg13_hv_nmos[gm]
let gmb_s = @n.xdut.xm1.nsg13_hv_nmos[gmb]
let gds_s = @n.xdut.xm1.nsg13_hv_nmos[gds]
let cgs_f = @n.xdut.xm1.nsg13_hv_nmos[cgs]
let cgd_f = @n.xdut.xm1.nsg13_hv_nmos[cgd]
let cgb_f = @n.xdut.xm1.nsg13_hv_nmos[cgb]
let cgsol_f = @n.xdut.xm1.nsg13_hv_nmos[cgsol]
let cgdol_f = @n.xdut.xm1.nsg13_hv_nmos[cgdol]
let vdss_v = @n.xdut.xm1.nsg13_hv_nmos[vdss]
let vds_v = v(vin) - v(vint)
let vg_v = v(vg)
print id_a gm_s gmb_s gds_s cgs_f cgd_f cgb_f cgsol_f cgdol_f vdss_v vds_v vg_v
.endc
.end
