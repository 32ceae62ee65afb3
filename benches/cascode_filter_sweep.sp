* cascode_filter frequency sweep at 10 mA, against the small-signal model

Vin vin 0 dc {vdd} ac 1
Iload vint 0 10m
Xdut vin vbst vg vint 0 cascode_filter

* VBST SERVO
* Same servo as the filter bench: VINT held at VIN - 0.1 V in the operating point, open at every ac frequency.
Vtarget target vin dc -0.1
Eerror error 0 target vint 1000
Rservo error hold 1e9
Cservo hold 0 1
Vbst_start bst_start 0 dc {vdd + 0.85}
Eservo bst_servo bst_start hold 0 1
Vbst vbst bst_servo dc 0 ac 0
.nodeset v(vint)={vdd - 0.1} v(hold)=0

* PART OF THE SWEEP
* signoff sim prints at most 30 figures of a run, so each run measures one curve in one unit.
* Run with --at part=1,2,3,4 (VINT/VIN in dB and degrees, then VG/VBST). Without it, the deck does not run.
Vpart part 0 dc {part}

.control
set num_threads=1
set units=degrees

op
let vbst_v = v(vbst)
let vds_v = v(vin) - v(vint)
let part_value = v(part)
set part_number = "$&part_value"
print vbst_v vds_v

* Points are three a decade, rounded to whole hertz, so every name gives its frequency exactly.
* The sweep runs past 10 MHz to keep the last point inside it.
if $part_number <= 2
  ac dec 100 10 20e6
else
  alter vin acmag = 0
  alter vbst acmag = 1
  ac dec 100 10 20e6
end

* VIN TO VINT, VBST HELD
if $part_number = 1
  meas ac vint_vin_db_f10 find vdb(vint) at=10
  meas ac vint_vin_db_f22 find vdb(vint) at=22
  meas ac vint_vin_db_f46 find vdb(vint) at=46
  meas ac vint_vin_db_f100 find vdb(vint) at=100
  meas ac vint_vin_db_f215 find vdb(vint) at=215
  meas ac vint_vin_db_f464 find vdb(vint) at=464
  meas ac vint_vin_db_f1000 find vdb(vint) at=1e3
  meas ac vint_vin_db_f2150 find vdb(vint) at=2.15e3
  meas ac vint_vin_db_f4640 find vdb(vint) at=4.64e3
  meas ac vint_vin_db_f10000 find vdb(vint) at=10e3
  meas ac vint_vin_db_f21500 find vdb(vint) at=21.5e3
  meas ac vint_vin_db_f46400 find vdb(vint) at=46.4e3
  meas ac vint_vin_db_f100000 find vdb(vint) at=100e3
  meas ac vint_vin_db_f215000 find vdb(vint) at=215e3
  meas ac vint_vin_db_f464000 find vdb(vint) at=464e3
  meas ac vint_vin_db_f1000000 find vdb(vint) at=1e6
  meas ac vint_vin_db_f2150000 find vdb(vint) at=2.15e6
  meas ac vint_vin_db_f4640000 find vdb(vint) at=4.64e6
  meas ac vint_vin_db_f10000000 find vdb(vint) at=10e6
end
if $part_number = 2
  meas ac vint_vin_deg_f10 find vp(vint) at=10
  meas ac vint_vin_deg_f22 find vp(vint) at=22
  meas ac vint_vin_deg_f46 find vp(vint) at=46
  meas ac vint_vin_deg_f100 find vp(vint) at=100
  meas ac vint_vin_deg_f215 find vp(vint) at=215
  meas ac vint_vin_deg_f464 find vp(vint) at=464
  meas ac vint_vin_deg_f1000 find vp(vint) at=1e3
  meas ac vint_vin_deg_f2150 find vp(vint) at=2.15e3
  meas ac vint_vin_deg_f4640 find vp(vint) at=4.64e3
  meas ac vint_vin_deg_f10000 find vp(vint) at=10e3
  meas ac vint_vin_deg_f21500 find vp(vint) at=21.5e3
  meas ac vint_vin_deg_f46400 find vp(vint) at=46.4e3
  meas ac vint_vin_deg_f100000 find vp(vint) at=100e3
  meas ac vint_vin_deg_f215000 find vp(vint) at=215e3
  meas ac vint_vin_deg_f464000 find vp(vint) at=464e3
  meas ac vint_vin_deg_f1000000 find vp(vint) at=1e6
  meas ac vint_vin_deg_f2150000 find vp(vint) at=2.15e6
  meas ac vint_vin_deg_f4640000 find vp(vint) at=4.64e6
  meas ac vint_vin_deg_f10000000 find vp(vint) at=10e6
end

* VBST TO VG, VIN HELD
if $part_number = 3
  meas ac vg_vbst_db_f10 find vdb(vg) at=10
  meas ac vg_vbst_db_f22 find vdb(vg) at=22
  meas ac vg_vbst_db_f46 find vdb(vg) at=46
  meas ac vg_vbst_db_f100 find vdb(vg) at=100
  meas ac vg_vbst_db_f215 find vdb(vg) at=215
  meas ac vg_vbst_db_f464 find vdb(vg) at=464
  meas ac vg_vbst_db_f1000 find vdb(vg) at=1e3
  meas ac vg_vbst_db_f2150 find vdb(vg) at=2.15e3
  meas ac vg_vbst_db_f4640 find vdb(vg) at=4.64e3
  meas ac vg_vbst_db_f10000 find vdb(vg) at=10e3
  meas ac vg_vbst_db_f21500 find vdb(vg) at=21.5e3
  meas ac vg_vbst_db_f46400 find vdb(vg) at=46.4e3
  meas ac vg_vbst_db_f100000 find vdb(vg) at=100e3
  meas ac vg_vbst_db_f215000 find vdb(vg) at=215e3
  meas ac vg_vbst_db_f464000 find vdb(vg) at=464e3
  meas ac vg_vbst_db_f1000000 find vdb(vg) at=1e6
  meas ac vg_vbst_db_f2150000 find vdb(vg) at=2.15e6
  meas ac vg_vbst_db_f4640000 find vdb(vg) at=4.64e6
  meas ac vg_vbst_db_f10000000 find vdb(vg) at=10e6
end
if $part_number = 4
  meas ac vg_vbst_deg_f10 find vp(vg) at=10
  meas ac vg_vbst_deg_f22 find vp(vg) at=22
  meas ac vg_vbst_deg_f46 find vp(vg) at=46
  meas ac vg_vbst_deg_f100 find vp(vg) at=100
  meas ac vg_vbst_deg_f215 find vp(vg) at=215
  meas ac vg_vbst_deg_f464 find vp(vg) at=464
  meas ac vg_vbst_deg_f1000 find vp(vg) at=1e3
  meas ac vg_vbst_deg_f2150 find vp(vg) at=2.15e3
  meas ac vg_vbst_deg_f4640 find vp(vg) at=4.64e3
  meas ac vg_vbst_deg_f10000 find vp(vg) at=10e3
  meas ac vg_vbst_deg_f21500 find vp(vg) at=21.5e3
  meas ac vg_vbst_deg_f46400 find vp(vg) at=46.4e3
  meas ac vg_vbst_deg_f100000 find vp(vg) at=100e3
  meas ac vg_vbst_deg_f215000 find vp(vg) at=215e3
  meas ac vg_vbst_deg_f464000 find vp(vg) at=464e3
  meas ac vg_vbst_deg_f1000000 find vp(vg) at=1e6
  meas ac vg_vbst_deg_f2150000 find vp(vg) at=2.15e6
  meas ac vg_vbst_deg_f4640000 find vp(vg) at=4.64e6
  meas ac vg_vbst_deg_f10000000 find vp(vg) at=10e6
end
.endc
.end
