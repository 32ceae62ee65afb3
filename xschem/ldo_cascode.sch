v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by make netlist from layout/ldo_cascode.toml and templates/ldo_cascode.sch.j2, and copied here by make views. Edit those, not this file.} -600 -2000 0 0 0.3 0.3 {}
C {iopin.sym} -500 -1600 0 1 {name=p1 lab=VIN}
C {iopin.sym} -500 -1540 0 1 {name=p2 lab=VSS}
C {opin.sym} -500 -1480 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -500 -1420 0 0 {name=p4 lab=VSENSE}
C {ipin.sym} -500 -1360 0 0 {name=p5 lab=VREF}
C {ipin.sym} -500 -1300 0 0 {name=p6 lab=IBIAS}
C {ipin.sym} -500 -1240 0 0 {name=p7 lab=VBST}
C {ipin.sym} -500 -1180 0 0 {name=p8 lab=VSW}
C {iopin.sym} -500 -1120 0 1 {name=p9 lab=VDRV}
C {iopin.sym} -500 -1060 0 1 {name=p10 lab=VINT}
T {front end} 0 -1800 0 0 0.4 0.4 {layer=8}
C {cascode_filter.sym} 200 -1600 0 0 {name=X1}
N 100 -1620 60 -1620 {lab=VIN}
C {lab_pin.sym} 60 -1620 0 0 {name=l_X1_vin lab=VIN}
N 100 -1580 60 -1580 {lab=VBST}
C {lab_pin.sym} 60 -1580 0 0 {name=l_X1_vbst lab=VBST}
N 300 -1620 340 -1620 {lab=VINT}
C {lab_pin.sym} 340 -1620 0 1 {name=l_X1_vint lab=VINT}
N 300 -1580 340 -1580 {lab=VG}
C {lab_pin.sym} 340 -1580 0 1 {name=l_X1_vg lab=VG}
N 200 -1520 200 -1500 {lab=VSS}
C {lab_pin.sym} 200 -1500 0 1 {name=l_X1_vss lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -1600 0 0 {name=MP l=0.45u w=500u ng=50 m=20 model=sg13_hv_nmos spiceprefix=X}
N 540 -1600 520 -1600 {lab=VPG}
C {lab_pin.sym} 520 -1600 0 0 {name=l_MP_g lab=VPG}
N 580 -1630 580 -1650 {lab=VINT}
C {lab_pin.sym} 580 -1650 0 1 {name=l_MP_d lab=VINT}
N 580 -1570 580 -1550 {lab=VOUT}
C {lab_pin.sym} 580 -1550 0 1 {name=l_MP_s lab=VOUT}
N 580 -1600 580 -1570 {lab=VOUT}
T {bias from IBIAS} 900 -1800 0 0 0.4 0.4 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -1600 0 0 {name=NB0 l=16u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 960 -1600 940 -1600 {lab=IBIAS}
C {lab_pin.sym} 940 -1600 0 0 {name=l_NB0_g lab=IBIAS}
N 1000 -1630 1000 -1650 {lab=IBIAS}
C {lab_pin.sym} 1000 -1650 0 1 {name=l_NB0_d lab=IBIAS}
N 1000 -1570 1000 -1550 {lab=VSS}
C {lab_pin.sym} 1000 -1550 0 1 {name=l_NB0_s lab=VSS}
N 1000 -1600 1000 -1570 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -1600 0 0 {name=NB1 l=16u w=40u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
N 1220 -1600 1200 -1600 {lab=IBIAS}
C {lab_pin.sym} 1200 -1600 0 0 {name=l_NB1_g lab=IBIAS}
N 1260 -1630 1260 -1650 {lab=PTD}
C {lab_pin.sym} 1260 -1650 0 1 {name=l_NB1_d lab=PTD}
N 1260 -1570 1260 -1550 {lab=VSS}
C {lab_pin.sym} 1260 -1550 0 1 {name=l_NB1_s lab=VSS}
N 1260 -1600 1260 -1570 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -1600 0 0 {name=NB2 l=16u w=40u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
N 1480 -1600 1460 -1600 {lab=IBIAS}
C {lab_pin.sym} 1460 -1600 0 0 {name=l_NB2_g lab=IBIAS}
N 1520 -1630 1520 -1650 {lab=PD}
C {lab_pin.sym} 1520 -1650 0 1 {name=l_NB2_d lab=PD}
N 1520 -1570 1520 -1550 {lab=VSS}
C {lab_pin.sym} 1520 -1550 0 1 {name=l_NB2_s lab=VSS}
N 1520 -1600 1520 -1570 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -1600 0 0 {name=NB2b l=16u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1740 -1600 1720 -1600 {lab=IBIAS}
C {lab_pin.sym} 1720 -1600 0 0 {name=l_NB2b_g lab=IBIAS}
N 1780 -1630 1780 -1650 {lab=PD}
C {lab_pin.sym} 1780 -1650 0 1 {name=l_NB2b_d lab=PD}
N 1780 -1570 1780 -1550 {lab=VSS}
C {lab_pin.sym} 1780 -1550 0 1 {name=l_NB2b_s lab=VSS}
N 1780 -1600 1780 -1570 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 -1600 0 0 {name=NB3 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2000 -1600 1980 -1600 {lab=IBIAS}
C {lab_pin.sym} 1980 -1600 0 0 {name=l_NB3_g lab=IBIAS}
N 2040 -1630 2040 -1650 {lab=PS}
C {lab_pin.sym} 2040 -1650 0 1 {name=l_NB3_d lab=PS}
N 2040 -1570 2040 -1550 {lab=VSS}
C {lab_pin.sym} 2040 -1550 0 1 {name=l_NB3_s lab=VSS}
N 2040 -1600 2040 -1570 {lab=VSS}
T {outer amplifier} 2600 -1800 0 0 0.4 0.4 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -1600 0 0 {name=PTD l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2680 -1600 2660 -1600 {lab=PTD}
C {lab_pin.sym} 2660 -1600 0 0 {name=l_PTD_g lab=PTD}
N 2720 -1570 2720 -1550 {lab=PTD}
C {lab_pin.sym} 2720 -1550 0 1 {name=l_PTD_d lab=PTD}
N 2720 -1630 2720 -1650 {lab=VDRV}
C {lab_pin.sym} 2720 -1650 0 1 {name=l_PTD_s lab=VDRV}
N 2720 -1600 2720 -1630 {lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 -1600 0 0 {name=PT l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2940 -1600 2920 -1600 {lab=PTD}
C {lab_pin.sym} 2920 -1600 0 0 {name=l_PT_g lab=PTD}
N 2980 -1570 2980 -1550 {lab=TAIL}
C {lab_pin.sym} 2980 -1550 0 1 {name=l_PT_d lab=TAIL}
N 2980 -1630 2980 -1650 {lab=VDRV}
C {lab_pin.sym} 2980 -1650 0 1 {name=l_PT_s lab=VDRV}
N 2980 -1600 2980 -1630 {lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 -1600 0 0 {name=P1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3200 -1600 3180 -1600 {lab=VFB}
C {lab_pin.sym} 3180 -1600 0 0 {name=l_P1_g lab=VFB}
N 3240 -1570 3240 -1550 {lab=VA}
C {lab_pin.sym} 3240 -1550 0 1 {name=l_P1_d lab=VA}
N 3240 -1630 3240 -1650 {lab=TAIL}
C {lab_pin.sym} 3240 -1650 0 1 {name=l_P1_s lab=TAIL}
N 3240 -1600 3240 -1630 {lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 3480 -1600 0 0 {name=P2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3460 -1600 3440 -1600 {lab=VREF}
C {lab_pin.sym} 3440 -1600 0 0 {name=l_P2_g lab=VREF}
N 3500 -1570 3500 -1550 {lab=AD}
C {lab_pin.sym} 3500 -1550 0 1 {name=l_P2_d lab=AD}
N 3500 -1630 3500 -1650 {lab=TAIL}
C {lab_pin.sym} 3500 -1650 0 1 {name=l_P2_s lab=TAIL}
N 3500 -1600 3500 -1630 {lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 3740 -1600 0 0 {name=N1 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3720 -1600 3700 -1600 {lab=AD}
C {lab_pin.sym} 3700 -1600 0 0 {name=l_N1_g lab=AD}
N 3760 -1630 3760 -1650 {lab=AD}
C {lab_pin.sym} 3760 -1650 0 1 {name=l_N1_d lab=AD}
N 3760 -1570 3760 -1550 {lab=VSS}
C {lab_pin.sym} 3760 -1550 0 1 {name=l_N1_s lab=VSS}
N 3760 -1600 3760 -1570 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -1600 0 0 {name=N2 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3980 -1600 3960 -1600 {lab=AD}
C {lab_pin.sym} 3960 -1600 0 0 {name=l_N2_g lab=AD}
N 4020 -1630 4020 -1650 {lab=VA}
C {lab_pin.sym} 4020 -1650 0 1 {name=l_N2_d lab=VA}
N 4020 -1570 4020 -1550 {lab=VSS}
C {lab_pin.sym} 4020 -1550 0 1 {name=l_N2_s lab=VSS}
N 4020 -1600 4020 -1570 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4260 -1600 0 0 {name=CA model=cap_cmim w=57.7e-6 l=57.7e-6 m=2 spiceprefix=X}
N 4260 -1630 4260 -1650 {lab=VA}
C {lab_pin.sym} 4260 -1650 0 1 {name=l_CA_p lab=VA}
N 4260 -1570 4260 -1550 {lab=VSS}
C {lab_pin.sym} 4260 -1550 0 1 {name=l_CA_m lab=VSS}
T {VO follower and its bias} 0 -1200 0 0 0.4 0.4 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -1000 0 0 {name=FO l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 80 -1000 60 -1000 {lab=VA}
C {lab_pin.sym} 60 -1000 0 0 {name=l_FO_g lab=VA}
N 120 -970 120 -950 {lab=VSS}
C {lab_pin.sym} 120 -950 0 1 {name=l_FO_d lab=VSS}
N 120 -1030 120 -1050 {lab=VO}
C {lab_pin.sym} 120 -1050 0 1 {name=l_FO_s lab=VO}
N 120 -1000 120 -1030 {lab=VO}
C {sg13g2_pr/cap_cmim.sym} 360 -1000 0 0 {name=CPT model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
N 360 -1030 360 -1050 {lab=PTD}
C {lab_pin.sym} 360 -1050 0 1 {name=l_CPT_p lab=PTD}
N 360 -970 360 -950 {lab=VDRV}
C {lab_pin.sym} 360 -950 0 1 {name=l_CPT_m lab=VDRV}
C {sg13g2_pr/rhigh.sym} 620 -1000 0 0 {name=RFB w=0.5e-6 l=309e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 620 -1030 620 -1050 {lab=PTD}
C {lab_pin.sym} 620 -1050 0 1 {name=l_RFB_p lab=PTD}
N 620 -970 620 -950 {lab=PTF}
C {lab_pin.sym} 620 -950 0 1 {name=l_RFB_m lab=PTF}
C {sg13g2_pr/cap_cmim.sym} 880 -1000 0 0 {name=CFB model=cap_cmim w=57.7e-6 l=57.7e-6 m=2 spiceprefix=X}
N 880 -1030 880 -1050 {lab=PTF}
C {lab_pin.sym} 880 -1050 0 1 {name=l_CFB_p lab=PTF}
N 880 -970 880 -950 {lab=VDRV}
C {lab_pin.sym} 880 -950 0 1 {name=l_CFB_m lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -1000 0 0 {name=FB l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1120 -1000 1100 -1000 {lab=PTF}
C {lab_pin.sym} 1100 -1000 0 0 {name=l_FB_g lab=PTF}
N 1160 -970 1160 -950 {lab=VO}
C {lab_pin.sym} 1160 -950 0 1 {name=l_FB_d lab=VO}
N 1160 -1030 1160 -1050 {lab=VDRV}
C {lab_pin.sym} 1160 -1050 0 1 {name=l_FB_s lab=VDRV}
N 1160 -1000 1160 -1030 {lab=VDRV}
C {sg13g2_pr/cap_cmim.sym} 1400 -1000 0 0 {name=CVO model=cap_cmim w=65e-6 l=65e-6 m=3 spiceprefix=X}
N 1400 -1030 1400 -1050 {lab=VO}
C {lab_pin.sym} 1400 -1050 0 1 {name=l_CVO_p lab=VO}
N 1400 -970 1400 -950 {lab=VSS}
C {lab_pin.sym} 1400 -950 0 1 {name=l_CVO_m lab=VSS}
T {pull-up and buffer} 1700 -1200 0 0 0.4 0.4 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -1000 0 0 {name=RP l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1780 -1000 1760 -1000 {lab=VPG}
C {lab_pin.sym} 1760 -1000 0 0 {name=l_RP_g lab=VPG}
N 1820 -1030 1820 -1050 {lab=PD}
C {lab_pin.sym} 1820 -1050 0 1 {name=l_RP_d lab=PD}
N 1820 -970 1820 -950 {lab=VOUT}
C {lab_pin.sym} 1820 -950 0 1 {name=l_RP_s lab=VOUT}
N 1820 -1000 1820 -970 {lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -1000 0 0 {name=PD l=1u w=10u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
N 2040 -1000 2020 -1000 {lab=PD}
C {lab_pin.sym} 2020 -1000 0 0 {name=l_PD_g lab=PD}
N 2080 -970 2080 -950 {lab=PD}
C {lab_pin.sym} 2080 -950 0 1 {name=l_PD_d lab=PD}
N 2080 -1030 2080 -1050 {lab=VDRV}
C {lab_pin.sym} 2080 -1050 0 1 {name=l_PD_s lab=VDRV}
N 2080 -1000 2080 -1030 {lab=VDRV}
C {sg13g2_pr/rhigh.sym} 2320 -1000 0 0 {name=RPF w=0.5e-6 l=309e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2320 -1030 2320 -1050 {lab=PD}
C {lab_pin.sym} 2320 -1050 0 1 {name=l_RPF_p lab=PD}
N 2320 -970 2320 -950 {lab=PG}
C {lab_pin.sym} 2320 -950 0 1 {name=l_RPF_m lab=PG}
C {sg13g2_pr/cap_cmim.sym} 2580 -1000 0 0 {name=CPF model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 2580 -1030 2580 -1050 {lab=PG}
C {lab_pin.sym} 2580 -1050 0 1 {name=l_CPF_p lab=PG}
N 2580 -970 2580 -950 {lab=VDRV}
C {lab_pin.sym} 2580 -950 0 1 {name=l_CPF_m lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 -1000 0 0 {name=PU1 l=1u w=10u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X}
N 2820 -1000 2800 -1000 {lab=PG}
C {lab_pin.sym} 2800 -1000 0 0 {name=l_PU1_g lab=PG}
N 2860 -970 2860 -950 {lab=VPG}
C {lab_pin.sym} 2860 -950 0 1 {name=l_PU1_d lab=VPG}
N 2860 -1030 2860 -1050 {lab=VDRV}
C {lab_pin.sym} 2860 -1050 0 1 {name=l_PU1_s lab=VDRV}
N 2860 -1000 2860 -1030 {lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -1000 0 0 {name=BUF l=0.45u w=10u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X}
N 3080 -1000 3060 -1000 {lab=Z}
C {lab_pin.sym} 3060 -1000 0 0 {name=l_BUF_g lab=Z}
N 3120 -970 3120 -950 {lab=VSS}
C {lab_pin.sym} 3120 -950 0 1 {name=l_BUF_d lab=VSS}
N 3120 -1030 3120 -1050 {lab=VPG}
C {lab_pin.sym} 3120 -1050 0 1 {name=l_BUF_s lab=VPG}
N 3120 -1000 3120 -1030 {lab=VPG}
T {sensor bias} 0 -600 0 0 0.4 0.4 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -400 0 0 {name=RS l=0.45u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 80 -400 60 -400 {lab=VPG}
C {lab_pin.sym} 60 -400 0 0 {name=l_RS_g lab=VPG}
N 120 -430 120 -450 {lab=PS}
C {lab_pin.sym} 120 -450 0 1 {name=l_RS_d lab=PS}
N 120 -370 120 -350 {lab=VOUT}
C {lab_pin.sym} 120 -350 0 1 {name=l_RS_s lab=VOUT}
N 120 -400 120 -370 {lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -400 0 0 {name=PS l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 340 -400 320 -400 {lab=PS}
C {lab_pin.sym} 320 -400 0 0 {name=l_PS_g lab=PS}
N 380 -370 380 -350 {lab=PS}
C {lab_pin.sym} 380 -350 0 1 {name=l_PS_d lab=PS}
N 380 -430 380 -450 {lab=VDRV}
C {lab_pin.sym} 380 -450 0 1 {name=l_PS_s lab=VDRV}
N 380 -400 380 -430 {lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -400 0 0 {name=PSN l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 600 -400 580 -400 {lab=PSF}
C {lab_pin.sym} 580 -400 0 0 {name=l_PSN_g lab=PSF}
N 640 -370 640 -350 {lab=VBN}
C {lab_pin.sym} 640 -350 0 1 {name=l_PSN_d lab=VBN}
N 640 -430 640 -450 {lab=VDRV}
C {lab_pin.sym} 640 -450 0 1 {name=l_PSN_s lab=VDRV}
N 640 -400 640 -430 {lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -400 0 0 {name=PSP l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 860 -400 840 -400 {lab=PSF}
C {lab_pin.sym} 840 -400 0 0 {name=l_PSP_g lab=PSF}
N 900 -370 900 -350 {lab=NSD}
C {lab_pin.sym} 900 -350 0 1 {name=l_PSP_d lab=NSD}
N 900 -430 900 -450 {lab=VDRV}
C {lab_pin.sym} 900 -450 0 1 {name=l_PSP_s lab=VDRV}
N 900 -400 900 -430 {lab=VDRV}
C {sg13g2_pr/rhigh.sym} 1140 -400 0 0 {name=RSF w=0.5e-6 l=309e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1140 -430 1140 -450 {lab=PS}
C {lab_pin.sym} 1140 -450 0 1 {name=l_RSF_p lab=PS}
N 1140 -370 1140 -350 {lab=PSF}
C {lab_pin.sym} 1140 -350 0 1 {name=l_RSF_m lab=PSF}
C {sg13g2_pr/cap_cmim.sym} 1400 -400 0 0 {name=CSF model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
N 1400 -430 1400 -450 {lab=PSF}
C {lab_pin.sym} 1400 -450 0 1 {name=l_CSF_p lab=PSF}
N 1400 -370 1400 -350 {lab=VDRV}
C {lab_pin.sym} 1400 -350 0 1 {name=l_CSF_m lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -400 0 0 {name=NSD l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1640 -400 1620 -400 {lab=NSD}
C {lab_pin.sym} 1620 -400 0 0 {name=l_NSD_g lab=NSD}
N 1680 -430 1680 -450 {lab=NSD}
C {lab_pin.sym} 1680 -450 0 1 {name=l_NSD_d lab=NSD}
N 1680 -370 1680 -350 {lab=VSS}
C {lab_pin.sym} 1680 -350 0 1 {name=l_NSD_s lab=VSS}
N 1680 -400 1680 -370 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 -400 0 0 {name=NSP l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1900 -400 1880 -400 {lab=NSD}
C {lab_pin.sym} 1880 -400 0 0 {name=l_NSP_g lab=NSD}
N 1940 -430 1940 -450 {lab=VBP}
C {lab_pin.sym} 1940 -450 0 1 {name=l_NSP_d lab=VBP}
N 1940 -370 1940 -350 {lab=VSS}
C {lab_pin.sym} 1940 -350 0 1 {name=l_NSP_s lab=VSS}
N 1940 -400 1940 -370 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -400 0 0 {name=DN l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2160 -400 2140 -400 {lab=VBN}
C {lab_pin.sym} 2140 -400 0 0 {name=l_DN_g lab=VBN}
N 2200 -430 2200 -450 {lab=DNM}
C {lab_pin.sym} 2200 -450 0 1 {name=l_DN_d lab=DNM}
N 2200 -370 2200 -350 {lab=VO}
C {lab_pin.sym} 2200 -350 0 1 {name=l_DN_s lab=VO}
N 2200 -400 2200 -370 {lab=VO}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -400 0 0 {name=DNC l=0.45u w=160u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 -400 2400 -400 {lab=VBN}
C {lab_pin.sym} 2400 -400 0 0 {name=l_DNC_g lab=VBN}
N 2460 -430 2460 -450 {lab=VBN}
C {lab_pin.sym} 2460 -450 0 1 {name=l_DNC_d lab=VBN}
N 2460 -370 2460 -350 {lab=DNM}
C {lab_pin.sym} 2460 -350 0 1 {name=l_DNC_s lab=DNM}
N 2460 -400 2520 -400 {lab=VO}
C {lab_pin.sym} 2520 -400 0 1 {name=l_DNC_b lab=VO}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -400 0 0 {name=DP l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2680 -400 2660 -400 {lab=VBP}
C {lab_pin.sym} 2660 -400 0 0 {name=l_DP_g lab=VBP}
N 2720 -370 2720 -350 {lab=VBP}
C {lab_pin.sym} 2720 -350 0 1 {name=l_DP_d lab=VBP}
N 2720 -430 2720 -450 {lab=VO}
C {lab_pin.sym} 2720 -450 0 1 {name=l_DP_s lab=VO}
N 2720 -400 2720 -430 {lab=VO}
T {divider and bleeder} 3000 -600 0 0 0.4 0.4 {layer=8}
C {sg13g2_pr/rppd.sym} 3100 -400 0 0 {name=R1 w=0.5e-6 l=1181e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3100 -430 3100 -450 {lab=VSENSE}
C {lab_pin.sym} 3100 -450 0 1 {name=l_R1_p lab=VSENSE}
N 3100 -370 3100 -350 {lab=VFB}
C {lab_pin.sym} 3100 -350 0 1 {name=l_R1_m lab=VFB}
C {sg13g2_pr/rppd.sym} 3360 -400 0 0 {name=R2 w=0.5e-6 l=1181e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3360 -430 3360 -450 {lab=VFB}
C {lab_pin.sym} 3360 -450 0 1 {name=l_R2_p lab=VFB}
N 3360 -370 3360 -350 {lab=VSS}
C {lab_pin.sym} 3360 -350 0 1 {name=l_R2_m lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3620 -400 0 0 {name=CFF model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
N 3620 -430 3620 -450 {lab=VSENSE}
C {lab_pin.sym} 3620 -450 0 1 {name=l_CFF_p lab=VSENSE}
N 3620 -370 3620 -350 {lab=VFB}
C {lab_pin.sym} 3620 -350 0 1 {name=l_CFF_m lab=VFB}
C {sg13g2_pr/rppd.sym} 3880 -400 0 0 {name=RB w=1e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3880 -430 3880 -450 {lab=VOUT}
C {lab_pin.sym} 3880 -450 0 1 {name=l_RB_p lab=VOUT}
N 3880 -370 3880 -350 {lab=VSS}
C {lab_pin.sym} 3880 -350 0 1 {name=l_RB_m lab=VSS}
T {sensors and Z} 0 0 0 0 0.4 0.4 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=SN l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 80 200 60 200 {lab=VBN}
C {lab_pin.sym} 60 200 0 0 {name=l_SN_g lab=VBN}
N 120 170 120 150 {lab=SNM}
C {lab_pin.sym} 120 150 0 1 {name=l_SN_d lab=SNM}
N 120 230 120 250 {lab=VOUT}
C {lab_pin.sym} 120 250 0 1 {name=l_SN_s lab=VOUT}
N 120 200 120 230 {lab=VOUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 200 0 0 {name=SNC l=0.45u w=160u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 340 200 320 200 {lab=VBN}
C {lab_pin.sym} 320 200 0 0 {name=l_SNC_g lab=VBN}
N 380 170 380 150 {lab=SND}
C {lab_pin.sym} 380 150 0 1 {name=l_SNC_d lab=SND}
N 380 230 380 250 {lab=SNM}
C {lab_pin.sym} 380 250 0 1 {name=l_SNC_s lab=SNM}
N 380 200 440 200 {lab=VOUT}
C {lab_pin.sym} 440 200 0 1 {name=l_SNC_b lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 200 0 0 {name=SP l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 600 200 580 200 {lab=VBP}
C {lab_pin.sym} 580 200 0 0 {name=l_SP_g lab=VBP}
N 640 230 640 250 {lab=SPD}
C {lab_pin.sym} 640 250 0 1 {name=l_SP_d lab=SPD}
N 640 170 640 150 {lab=VOUT}
C {lab_pin.sym} 640 150 0 1 {name=l_SP_s lab=VOUT}
N 640 200 640 170 {lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 200 0 0 {name=MZD l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 860 200 840 200 {lab=SND}
C {lab_pin.sym} 840 200 0 0 {name=l_MZD_g lab=SND}
N 900 230 900 250 {lab=SND}
C {lab_pin.sym} 900 250 0 1 {name=l_MZD_d lab=SND}
N 900 170 900 150 {lab=VDRV}
C {lab_pin.sym} 900 150 0 1 {name=l_MZD_s lab=VDRV}
N 900 200 900 170 {lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 200 0 0 {name=MZ1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1120 200 1100 200 {lab=SND}
C {lab_pin.sym} 1100 200 0 0 {name=l_MZ1_g lab=SND}
N 1160 230 1160 250 {lab=Z}
C {lab_pin.sym} 1160 250 0 1 {name=l_MZ1_d lab=Z}
N 1160 170 1160 150 {lab=VDRV}
C {lab_pin.sym} 1160 150 0 1 {name=l_MZ1_s lab=VDRV}
N 1160 200 1160 170 {lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MND l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1380 200 1360 200 {lab=SPD}
C {lab_pin.sym} 1360 200 0 0 {name=l_MND_g lab=SPD}
N 1420 170 1420 150 {lab=SPD}
C {lab_pin.sym} 1420 150 0 1 {name=l_MND_d lab=SPD}
N 1420 230 1420 250 {lab=VSS}
C {lab_pin.sym} 1420 250 0 1 {name=l_MND_s lab=VSS}
N 1420 200 1420 230 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 200 0 0 {name=MN1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1640 200 1620 200 {lab=SPD}
C {lab_pin.sym} 1620 200 0 0 {name=l_MN1_g lab=SPD}
N 1680 170 1680 150 {lab=Z}
C {lab_pin.sym} 1680 150 0 1 {name=l_MN1_d lab=Z}
N 1680 230 1680 250 {lab=VSS}
C {lab_pin.sym} 1680 250 0 1 {name=l_MN1_s lab=VSS}
N 1680 200 1680 230 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1920 200 0 0 {name=CZ model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
N 1920 170 1920 150 {lab=Z}
C {lab_pin.sym} 1920 150 0 1 {name=l_CZ_p lab=Z}
N 1920 230 1920 250 {lab=VSS}
C {lab_pin.sym} 1920 250 0 1 {name=l_CZ_m lab=VSS}
T {COUT and CDRV} 2300 0 0 0 0.4 0.4 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=CM l=5u w=10u ng=1 m=480 model=sg13_hv_nmos spiceprefix=X}
N 2380 200 2360 200 {lab=VOUT}
C {lab_pin.sym} 2360 200 0 0 {name=l_CM_g lab=VOUT}
N 2420 170 2420 150 {lab=VSS}
C {lab_pin.sym} 2420 150 0 1 {name=l_CM_d lab=VSS}
N 2420 230 2420 250 {lab=VSS}
C {lab_pin.sym} 2420 250 0 1 {name=l_CM_s lab=VSS}
N 2420 200 2420 230 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2660 200 0 0 {name=CMM model=cap_cmim w=50e-6 l=50e-6 m=16 spiceprefix=X}
N 2660 170 2660 150 {lab=VOUT}
C {lab_pin.sym} 2660 150 0 1 {name=l_CMM_p lab=VOUT}
N 2660 230 2660 250 {lab=VSS}
C {lab_pin.sym} 2660 250 0 1 {name=l_CMM_m lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 200 0 0 {name=CD l=5u w=10u ng=1 m=240 model=sg13_hv_nmos spiceprefix=X}
N 2900 200 2880 200 {lab=VDRV}
C {lab_pin.sym} 2880 200 0 0 {name=l_CD_g lab=VDRV}
N 2940 170 2940 150 {lab=VSS}
C {lab_pin.sym} 2940 150 0 1 {name=l_CD_d lab=VSS}
N 2940 230 2940 250 {lab=VSS}
C {lab_pin.sym} 2940 250 0 1 {name=l_CD_s lab=VSS}
N 2940 200 2940 230 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3180 200 0 0 {name=CDM model=cap_cmim w=50e-6 l=50e-6 m=6 spiceprefix=X}
N 3180 170 3180 150 {lab=VDRV}
C {lab_pin.sym} 3180 150 0 1 {name=l_CDM_p lab=VDRV}
N 3180 230 3180 250 {lab=VSS}
C {lab_pin.sym} 3180 250 0 1 {name=l_CDM_m lab=VSS}
