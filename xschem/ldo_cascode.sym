v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 -80 120 -80 {}
L 4 100 -40 120 -40 {}
L 4 100 40 120 40 {}
L 4 100 80 120 80 {}
L 4 0 120 0 140 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VIN dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=VOUT dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=VSENSE dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=VREF dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=IBIAS dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VBST dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=VSW dir=in}
B 5 117.5 37.5 122.5 42.5 {name=VDRV dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=VINT dir=inout}
T {VIN} -95 -86 0 0 0.2 0.2 {layer=7}
T {VBST} -95 -46 0 0 0.2 0.2 {layer=7}
T {VSW} -95 -6 0 0 0.2 0.2 {layer=7}
T {VREF} -95 34 0 0 0.2 0.2 {layer=7}
T {IBIAS} -95 74 0 0 0.2 0.2 {layer=7}
T {VOUT} 95 -86 0 1 0.2 0.2 {layer=7}
T {VSENSE} 95 -46 0 1 0.2 0.2 {layer=7}
T {VDRV} 95 34 0 1 0.2 0.2 {layer=7}
T {VINT} 95 74 0 1 0.2 0.2 {layer=7}
T {VSS} -12 98 0 0 0.2 0.2 {layer=7}
T {@symname} -50 -110 0 0 0.25 0.25 {}
T {@name} 105 -140 0 0 0.2 0.2 {}
