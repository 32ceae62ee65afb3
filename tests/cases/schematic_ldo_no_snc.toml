[schematic]
# front end
MP = { model = "sg13_hv_nmos", w = 500.0, l = 0.45, ng = 50, m = 20 }

# bias
NB0 = { model = "sg13_hv_nmos", w = 40.0, l = 16.0, ng = 1, m = 1 }
NB1 = { model = "sg13_hv_nmos", w = 40.0, l = 16.0, ng = 1, m = 4 }
NB2 = { model = "sg13_hv_nmos", w = 40.0, l = 16.0, ng = 1, m = 2 }
NB2b = { model = "sg13_hv_nmos", w = 20.0, l = 16.0, ng = 1, m = 1 }
NB3 = { model = "sg13_hv_nmos", w = 4.0, l = 16.0, ng = 1, m = 1 }

# outer amplifier
PTD = { model = "sg13_hv_pmos", w = 10.0, l = 2.0, ng = 1, m = 1 }
PT = { model = "sg13_hv_pmos", w = 10.0, l = 2.0, ng = 1, m = 1 }
P1 = { model = "sg13_hv_pmos", w = 8.0, l = 4.0, ng = 1, m = 1 }
P2 = { model = "sg13_hv_pmos", w = 8.0, l = 4.0, ng = 1, m = 1 }
N1 = { model = "sg13_hv_nmos", w = 10.0, l = 4.0, ng = 1, m = 1 }
N2 = { model = "sg13_hv_nmos", w = 10.0, l = 4.0, ng = 1, m = 1 }
CA = { model = "cap_cmim", w = 57.7, l = 57.7, m = 1 }

# VO follower
FO = { model = "sg13_hv_pmos", w = 10.0, l = 1.0, ng = 1, m = 1 }
CPT = { model = "cap_cmim", w = 25.8, l = 25.8, m = 1 }
RFB = { model = "rhigh", w = 0.5, l = 309.0, b = 0 }
CFB = { model = "cap_cmim", w = 40.0, l = 40.0, m = 1 }
FB = { model = "sg13_hv_pmos", w = 5.0, l = 2.0, ng = 1, m = 1 }
CVO = { model = "cap_cmim", w = 65.0, l = 65.0, m = 3 }

# pull-up and buffer
RP = { model = "sg13_hv_nmos", w = 10.0, l = 0.45, ng = 1, m = 1 }
PD = { model = "sg13_hv_pmos", w = 10.0, l = 1.0, ng = 1, m = 5 }
RPF = { model = "rhigh", w = 0.5, l = 309.0, b = 0 }
CPF = { model = "cap_cmim", w = 40.0, l = 40.0, m = 1 }
PU1 = { model = "sg13_hv_pmos", w = 10.0, l = 1.0, ng = 1, m = 20 }
BUF = { model = "sg13_hv_pmos", w = 10.0, l = 0.45, ng = 1, m = 20 }

# sensor bias
RS = { model = "sg13_hv_nmos", w = 7.0, l = 0.45, ng = 1, m = 1 }
PS = { model = "sg13_hv_pmos", w = 20.0, l = 2.0, ng = 1, m = 1 }
PSN = { model = "sg13_hv_pmos", w = 30.0, l = 2.0, ng = 1, m = 1 }
PSP = { model = "sg13_hv_pmos", w = 20.0, l = 2.0, ng = 1, m = 1 }
RSF = { model = "rhigh", w = 0.5, l = 309.0, b = 0 }
CSF = { model = "cap_cmim", w = 40.0, l = 40.0, m = 1 }
NSD = { model = "sg13_hv_nmos", w = 20.0, l = 2.0, ng = 1, m = 1 }
NSP = { model = "sg13_hv_nmos", w = 20.0, l = 2.0, ng = 1, m = 1 }
DN = { model = "sg13_hv_nmos", w = 20.0, l = 2.0, ng = 1, m = 1 }
DNC = { model = "sg13_hv_nmos", w = 160.0, l = 0.45, ng = 1, m = 1 }
DP = { model = "sg13_hv_pmos", w = 20.0, l = 0.45, ng = 1, m = 1 }

# sensors and Z
SN = { model = "sg13_hv_nmos", w = 20.0, l = 2.0, ng = 1, m = 1 }
SP = { model = "sg13_hv_pmos", w = 20.0, l = 0.45, ng = 1, m = 1 }
MZD = { model = "sg13_hv_pmos", w = 10.0, l = 1.0, ng = 1, m = 1 }
MZ1 = { model = "sg13_hv_pmos", w = 10.0, l = 1.0, ng = 1, m = 1 }
MND = { model = "sg13_hv_nmos", w = 10.0, l = 1.0, ng = 1, m = 1 }
MN1 = { model = "sg13_hv_nmos", w = 10.0, l = 1.0, ng = 1, m = 1 }
CZ = { model = "cap_cmim", w = 44.7, l = 44.7, m = 1 }

# divider and bleeder
R1 = { model = "rppd", w = 0.5, l = 1181.0, b = 0 }
R2 = { model = "rppd", w = 0.5, l = 1181.0, b = 0 }
CFF = { model = "cap_cmim", w = 25.8, l = 25.8, m = 1 }
RB = { model = "rppd", w = 1.0, l = 58.0, b = 0 }

# COUT and CDRV
CM = { model = "sg13_hv_nmos", w = 10.0, l = 5.0, ng = 1, m = 480 }
CMM = { model = "cap_cmim", w = 50.0, l = 50.0, m = 16 }
CD = { model = "sg13_hv_nmos", w = 10.0, l = 5.0, ng = 1, m = 240 }
CDM = { model = "cap_cmim", w = 50.0, l = 50.0, m = 6 }
