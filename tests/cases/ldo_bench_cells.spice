* cells for the inner-loop split
.subckt cascode_filter VIN VBST VG VINT VSS
.ends
.subckt ldo_cascode VIN VSS VOUT VSENSE VREF IBIAS VBST VSW VDRV
XMP VINT VPG VOUT VOUT sg13_hv_nmos w=500u l=0.45u ng=50 m=20
XSN SNM VBN VOUT VOUT sg13_hv_nmos w=20u l=2u ng=1 m=1
XSNC SND VBN SNM VOUT sg13_hv_nmos w=160u l=0.45u ng=1 m=1
XSP SPD VBP VOUT VOUT sg13_hv_pmos w=20u l=0.45u ng=1 m=1
.ends
