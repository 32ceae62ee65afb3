** written by xschem from xschem/cascode_filter.sch by make netlist
.subckt cascode_filter VIN VBST VG VINT VSS
*.PININFO VIN:B VBST:I VG:B VINT:O VSS:B
XM1 VIN VG VINT VSS sg13_hv_nmos w=500u l=0.45u ng=50 m=24
XR1 VBST VG VSS rhigh w=0.5e-6 l=70e-6 m=1 b=0
XC1 VG VSS cap_cmim w=68e-6 l=68e-6 m=10
.ends
