** ldo_cascode as of commit 6b50643, before the sensors' bias filter went from 10 to 1 pF and PSN from 30 to 20 um; VOUT breaks into a limit cycle after a full load release
.subckt ldo_cascode VIN VSS VOUT VSENSE VREF IBIAS VBST VSW VDRV VINT
*.PININFO VIN:B VSS:B VOUT:O VSENSE:I VREF:I IBIAS:I VBST:I VSW:I VDRV:B VINT:B
X1 VIN VBST VG VINT VSS cascode_filter
XMP VINT VPG VOUT VOUT sg13_hv_nmos w=500u l=0.45u ng=50 m=20
XNB0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=40u l=16u ng=1 m=1
XNB1 PTD IBIAS VSS VSS sg13_hv_nmos w=40u l=16u ng=1 m=4
XNB2 PD IBIAS VSS VSS sg13_hv_nmos w=40u l=16u ng=1 m=2
XNB2b PD IBIAS VSS VSS sg13_hv_nmos w=20u l=16u ng=1 m=1
XNB3 PS IBIAS VSS VSS sg13_hv_nmos w=4u l=16u ng=1 m=1
XPTD PTD PTD VDRV VDRV sg13_hv_pmos w=10u l=2u ng=1 m=1
XPT TAIL PTD VDRV VDRV sg13_hv_pmos w=10u l=2u ng=1 m=1
XP1 VA VFB TAIL TAIL sg13_hv_pmos w=8u l=4u ng=1 m=1
XP2 AD VREF TAIL TAIL sg13_hv_pmos w=8u l=4u ng=1 m=1
XN1 AD AD VSS VSS sg13_hv_nmos w=10u l=4u ng=1 m=1
XN2 VA AD VSS VSS sg13_hv_nmos w=10u l=4u ng=1 m=1
XCA VA VSS cap_cmim w=57.7e-6 l=57.7e-6 m=2
XFO VSS VA VO VO sg13_hv_pmos w=10u l=1u ng=1 m=1
XCPT PTD VDRV cap_cmim w=25.8e-6 l=25.8e-6 m=1
XRFB PTD PTF VSS rhigh w=0.5e-6 l=309e-6 m=1 b=0
XCFB PTF VDRV cap_cmim w=57.7e-6 l=57.7e-6 m=2
XFB VO PTF VDRV VDRV sg13_hv_pmos w=5u l=2u ng=1 m=1
XCVO VO VSS cap_cmim w=65e-6 l=65e-6 m=3
XRP PD VPG VOUT VOUT sg13_hv_nmos w=10u l=0.45u ng=1 m=1
XPD PD PD VDRV VDRV sg13_hv_pmos w=10u l=1u ng=1 m=5
XRPF PD PG VSS rhigh w=0.5e-6 l=309e-6 m=1 b=0
XCPF PG VDRV cap_cmim w=40e-6 l=40e-6 m=1
XPU1 VPG PG VDRV VDRV sg13_hv_pmos w=10u l=1u ng=1 m=20
XBUF VSS Z VPG VPG sg13_hv_pmos w=10u l=0.45u ng=1 m=20
XRS PS VPG VOUT VOUT sg13_hv_nmos w=7u l=0.45u ng=1 m=1
XPS PS PS VDRV VDRV sg13_hv_pmos w=20u l=2u ng=1 m=1
XPSN VBN PSF VDRV VDRV sg13_hv_pmos w=30u l=2u ng=1 m=1
XPSP NSD PSF VDRV VDRV sg13_hv_pmos w=20u l=2u ng=1 m=1
XRSF PS PSF VSS rhigh w=0.5e-6 l=309e-6 m=1 b=0
XCSF PSF VDRV cap_cmim w=57.7e-6 l=57.7e-6 m=2
XNSD NSD NSD VSS VSS sg13_hv_nmos w=20u l=2u ng=1 m=1
XNSP VBP NSD VSS VSS sg13_hv_nmos w=20u l=2u ng=1 m=1
XDN DNM VBN VO VO sg13_hv_nmos w=20u l=2u ng=1 m=1
XDNC VBN VBN DNM VO sg13_hv_nmos w=160u l=0.45u ng=1 m=1
XDP VBP VBP VO VO sg13_hv_pmos w=20u l=0.45u ng=1 m=1
XR1 VSENSE VFB VSS rppd w=0.5e-6 l=1181e-6 m=1 b=0
XR2 VFB VSS VSS rppd w=0.5e-6 l=1181e-6 m=1 b=0
XCFF VSENSE VFB cap_cmim w=25.8e-6 l=25.8e-6 m=1
XRB VOUT VSS VSS rppd w=1e-6 l=58e-6 m=1 b=0
XSN SNM VBN VOUT VOUT sg13_hv_nmos w=20u l=2u ng=1 m=1
XSNC SND VBN SNM VOUT sg13_hv_nmos w=160u l=0.45u ng=1 m=1
XSP SPD VBP VOUT VOUT sg13_hv_pmos w=20u l=0.45u ng=1 m=1
XMZD SND SND VDRV VDRV sg13_hv_pmos w=10u l=1u ng=1 m=1
XMZ1 Z SND VDRV VDRV sg13_hv_pmos w=10u l=1u ng=1 m=1
XMND SPD SPD VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
XMN1 Z SPD VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
XCZ Z VSS cap_cmim w=44.7e-6 l=44.7e-6 m=1
XCM VSS VOUT VSS VSS sg13_hv_nmos w=10u l=5u ng=1 m=480
XCMM VOUT VSS cap_cmim w=50e-6 l=50e-6 m=16
XCD VSS VDRV VSS VSS sg13_hv_nmos w=10u l=5u ng=1 m=240
XCDM VDRV VSS cap_cmim w=50e-6 l=50e-6 m=6
.ends
