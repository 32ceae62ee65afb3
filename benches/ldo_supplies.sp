* ldo_cascode bench circuit: supplies, load and averaged pumps, read by benches/ldo_bench.py
* The driver adds the kit header, the cells, the .nodeset and the .control section.

Vin vin 0 dc {vdd} ac 0
Vref vref 0 dc {vref}
Ibias 0 ibias dc {ibias}
Xdut vin 0 vout vsense vref ibias vbst vsw vdrv vint ldo_cascode
Vprobe vsense vout dc 0 ac 0

* LOAD
* A current sink that gives way below 0.1 V, so a failed iteration cannot drive VOUT far negative.
Viset iset 0 dc 10m
Bload vout 0 I = v(iset)*tanh(max(v(vout), 0)/0.05)

* VSW SETTING
* A 1:100 replica of MN_CASC at 10.08 mA and 0.1 V of VDS, like the VSW regulator's replica.
* The driver sets Vswset by Newton steps on the replica's current at VIN = 1.5 V and then holds it,
* so VSW never servos on the block's own VINT.
XREP vin vgr vrs 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=12
Vrs vin vrs dc 0.1
Vswset vswset 0 dc 0.85
Egr vgr vin vswset 0 1

* VBST PUMP, AVERAGED
* VIN + VSW behind 1/(2 fclk CFLY) with 2 x 3 pF, VSW folded back so that VBST stays at or below 3.6 V
Bvsw vsw 0 V = min(min(v(vswset), 1.3), 3.6 - v(vin))
Ebst bsrc vin vsw 0 1
Rbst bsrc vbst {1/(2*fclk*3e-12)}

* VDRV PUMP, AVERAGED
* Top plates on VINT and bottom plates swinging to VSWD = min(VINT, 3.6 - VIN), behind 2 x 24 pF. Below the
* knee it doubles VINT; above it the swing is keyed to VIN, so VDRV stays below 3.6 V by VIN - VINT at any
* load. The pump draws its load twice from VINT.
* The pump only sources: its current is a soft max(0, drop / R), because a pump driven past its open-circuit
* voltage delivers nothing, and a linear model would run backwards and push current into VINT from ground.
.param rdrv = {1/(2*fclk*24e-12)}
Bvswd vswd 0 V = max(min(v(vint), 3.6 - v(vin)), 0)
Bdrv vint vdrv I = 0.01*ln(1 + exp((v(vint) + v(vswd) - v(vdrv))/0.01))/rdrv
Bdrv2 vint 0 I = 0.01*ln(1 + exp((v(vint) + v(vswd) - v(vdrv))/0.01))/rdrv
