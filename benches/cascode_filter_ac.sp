* cascode_filter small-signal paths at 10 mA

.param iload = 10m

Vin vin 0 dc {vdd} ac 1
Vbst vbst 0 dc {vdd + 1.0} ac 0
Iload vint 0 {iload}
Xdut vin vbst vg vint 0 cascode_filter

.control
set num_threads=1

* VBST for VDS = 0.1 V at this corner
op
let vin_dc = v(vin)
let vin_hi = vin_dc + 0.01
let vin_lo = vin_dc - 0.01
let vint_target = vin_dc - 0.1
let sweep_start = vin_dc + 0.3
set vin_dc = $&vin_dc
set vin_hi = $&vin_hi
set vin_lo = $&vin_lo
set vint_target = $&vint_target
set sweep_start = $&sweep_start
dc vbst $sweep_start 3.6 0.002
meas dc vbst_v when v(vint)=$vint_target
set vbst_v = $&vbst_v
alter vbst dc = $vbst_v
op
let vg_v = v(vg)
let vds_v = v(vin) - v(vint)
print vg_v vds_v

* line sensitivity from two operating points, as a cross-check of the ac figure
alter vin dc = $vin_hi
op
let vint_hi = v(vint)
set vint_hi = $&vint_hi
alter vin dc = $vin_lo
op
let dvint_dvin_dc = ($vint_hi - v(vint)) / 0.02
print dvint_dvin_dc
alter vin dc = $vin_dc

* VIN to VINT, VBST held
ac dec 20 10 100e6
meas ac vint_vin_10_db find vdb(vint) at=10
meas ac vint_vin_1meg_db find vdb(vint) at=1e6
meas ac vint_vin_10meg_db find vdb(vint) at=10e6

* VBST to VG, VIN held
alter vin acmag = 0
alter vbst acmag = 1
ac dec 20 10 100e6
meas ac vg_vbst_10_db find vdb(vg) at=10
let vg_corner_db = vg_vbst_10_db - 3.0103
meas ac rf_pole_hz when vdb(vg)=vg_corner_db fall=1
meas ac vg_vbst_1meg_db find vdb(vg) at=1e6
.endc
.end
