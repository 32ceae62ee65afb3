* cascode_filter small-signal paths at 10 mA

Vin vin 0 dc {vdd} ac 1
Iload vint 0 10m
Xdut vin vbst vg vint 0 cascode_filter

* VBST SERVO
* The servo holds VINT at VIN - 0.1 V in the operating point and is open at every ac frequency,
* so one operating point serves every corner. A dc sweep of VBST cost minutes on the extracted cell.
Vtarget target vin dc -0.1
Eerror error 0 target vint 1000
Rservo error hold 1e9
Cservo hold 0 1
Vbst_start bst_start 0 dc {vdd + 0.85}
Eservo bst_servo bst_start hold 0 1
Vbst vbst bst_servo dc 0 ac 0
.nodeset v(vint)={vdd - 0.1} v(hold)=0

.control
set num_threads=1

op
let vbst_v = v(vbst)
let vds_v = v(vin) - v(vint)
print vbst_v vds_v

* VIN to VINT, VBST held
ac dec 1 10 20e6
meas ac vint_vin_10_db find vdb(vint) at=10
meas ac vint_vin_1meg_db find vdb(vint) at=1e6
meas ac vint_vin_10meg_db find vdb(vint) at=10e6

* VBST to VG, VIN held
alter vin acmag = 0
alter vbst acmag = 1
ac dec 10 100 1e6
meas ac vg_vbst_100_db find vdb(vg) at=100
let vg_corner_db = vg_vbst_100_db - 3.0103
meas ac rf_pole_hz when vdb(vg)=vg_corner_db fall=1
meas ac vg_vbst_1meg_db find vdb(vg) at=1e6
.endc
.end
