v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 20 100 20 {}
L 4 80 -20 100 -20 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VIN dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VBST dir=in}
B 5 97.5 17.5 102.5 22.5 {name=VG dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=VINT dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VIN} -75 -26 0 0 0.2 0.2 {layer=7}
T {VBST} -75 14 0 0 0.2 0.2 {layer=7}
T {VG} 75 14 0 1 0.2 0.2 {layer=7}
T {VINT} 75 -26 0 1 0.2 0.2 {layer=7}
T {VSS} -12 38 0 0 0.2 0.2 {layer=7}
T {@symname} -45 -50 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
