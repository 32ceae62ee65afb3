v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by make netlist from layout/cascode_filter.toml and templates/cascode_filter.sch.j2, and copied here by make views. Edit those, not this file.} -200 -320 0 0 0.3 0.3 {}
T {MN_CASC} 260 -140 0 0 0.25 0.25 {layer=8}
T {RF} 40 -200 0 0 0.25 0.25 {layer=8}
T {CF} 40 -60 0 0 0.25 0.25 {layer=8}
N -160 -240 0 -240 {lab=VBST}
N 0 -240 0 -210 {lab=VBST}
N 0 -150 0 -120 {lab=VG}
N 0 -120 0 -90 {lab=VG}
N -160 -120 0 -120 {lab=VG}
N 0 -120 180 -120 {lab=VG}
N 0 -30 0 20 {lab=VSS}
N -160 20 0 20 {lab=VSS}
N 220 -150 220 -240 {lab=VIN}
N 220 -240 380 -240 {lab=VIN}
N 220 -90 220 -20 {lab=VINT}
N 220 -20 380 -20 {lab=VINT}
N 220 -120 300 -120 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -120 0 0 {name=M1 l=0.45u w=500u ng=50 m=24 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 0 -180 0 0 {name=R1 w=0.5e-6 l=70e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 0 -60 0 0 {name=C1 model=cap_cmim w=68e-6 l=68e-6 m=10 spiceprefix=X}
C {iopin.sym} 380 -240 0 0 {name=p1 lab=VIN}
C {ipin.sym} -160 -240 0 0 {name=p2 lab=VBST}
C {iopin.sym} -160 -120 0 1 {name=p3 lab=VG}
C {opin.sym} 380 -20 0 0 {name=p4 lab=VINT}
C {iopin.sym} -160 20 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} 300 -120 0 1 {name=p6 lab=VSS}
