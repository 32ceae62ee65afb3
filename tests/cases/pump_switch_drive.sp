* hv nmos pump switch on-resistance at the plan's fold-back drive
* A switch from VIN to a flying capacitor's top plate sees VGS = VSW with its source at VIN and its body at VSS.
.lib cornerMOShv.lib mos_tt
.param vsw = 0.6
.param vin = 3.0
Vg g 0 {vin + vsw}
Vs s 0 {vin}
Vd d 0 {vin + 0.05}
XM1 d g s 0 sg13_hv_nmos w=100u l=0.45u ng=10 m=1
.control
set num_threads=1
foreach corner 1
 alterparam vsw = 0.6
 alterparam vin = 3.0
 reset
 op
 let r_fold = 0.05 / -i(vd)
 print r_fold
 alterparam vsw = 1.2
 alterparam vin = 1.5
 reset
 op
 let r_low = 0.05 / -i(vd)
 print r_low
end
.endc
.end
