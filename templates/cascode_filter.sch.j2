v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by make netlist from {{ sizing }} and {{ template }}, and copied here by make views. Edit those, not this file.} -200 -320 0 0 0.3 0.3 {}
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
C {sg13g2_pr/{{ mos.model }}.sym} 200 -120 0 0 {name=M1 l={{ mos.l }}u w={{ mos.w }}u ng={{ mos.ng }} m={{ mos.m }} model={{ mos.model }} spiceprefix=X}
C {sg13g2_pr/{{ res.model }}.sym} 0 -180 0 0 {name=R1 w={{ res.w }}e-6 l={{ res.l }}e-6 model={{ res.model }} body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/{{ cap.model }}.sym} 0 -60 0 0 {name=C1 model={{ cap.model }} w={{ cap.w }}e-6 l={{ cap.l }}e-6 m={{ cap.m }} spiceprefix=X}
C {iopin.sym} 380 -240 0 0 {name=p1 lab=VIN}
C {ipin.sym} -160 -240 0 0 {name=p2 lab=VBST}
C {iopin.sym} -160 -120 0 1 {name=p3 lab=VG}
C {opin.sym} 380 -20 0 0 {name=p4 lab=VINT}
C {iopin.sym} -160 20 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} 300 -120 0 1 {name=p6 lab=VSS}
