cascode_filter
==============

``cascode_filter`` is the front end of ``ldo_cascode``. The follower MN_CASC carries the load current from VIN to VINT, and its gate sits on the filter node VG. VG is fed from the pump output VBST through RF and held to VSS by CF. VIN ripple reaches VINT only through the follower's drain conductance and through CGD against CF, and VBST ripple is filtered by RF and CF before it reaches VG.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - VIN
     - drain of MN_CASC
   * - VBST
     - filter input, driven by the pump
   * - VG
     - gate of MN_CASC, top plate of CF
   * - VINT
     - source of MN_CASC, supply of the LDO core
   * - VSS
     - substrate, body of MN_CASC, bottom plate of CF

Sizes are kept in ``layout/cascode_filter.toml``. The layout generator and the schematic writer both read it, so one change there moves the layout, the schematic and the netlist together.

.. list-table::
   :header-rows: 1

   * - Device
     - Kit device
     - Size
   * - MN_CASC
     - sg13_hv_nmos
     - 24 rows of 50 fingers, 10 um by 0.45 um each, 12 mm in all
   * - RF
     - rhigh
     - w 0.5 um, l 70 um, about 227 kOhm at 27 C
   * - CF
     - cap_cmim
     - 10 units of 68 um by 68 um, 69.4 pF

Follower
--------

The follower must pass 10 mA with about 100 mV across it at VIN = 1.5 V, because that is its share of the 264 mV of headroom. We started from 12 mm at L = 0.45 um. With VINT held at 1.4 V and 10 mA, the gate must reach 2.23 V (ff_hot) to 2.44 V (ss_cold) on the extracted cell (runs/cascode_filter/filter_extracted.txt), so VSW must span about 0.73 to 0.94 V at VIN = 1.5 V. The body sits at VSS, and at VSB = 1.4 V the threshold is 0.87 V at tt (runs/cascode_filter/filter_op_schematic.txt).

At 100 mV the device sits just below its saturation voltage (vdss is 137 mV at tt), so the drain path is not small. VINT/VIN with the gate held is 0.13 (-17.7 dB) at tt and 0.20 (-13.9 dB) at ss_hot_fastrc on the extracted cell, inside the 0.10 to 0.20 that the PSRR budget allows. A wider device or more VDS would lower it, and that trade belongs to the stage-1 model.

Filter corner
-------------

RF and CF set the corner near the loop's bandwidth. We start at 10 kHz with CF of about 70 pF, which asks for RF = 1/(2 pi 10 kHz 70 pF) = 227 kOhm.

The rhigh model narrows the drawn width by 0.04 um in the kit's subcircuit and by 0.04 um more in its r3_cmc card, and adds 80 Ohm um of head resistance at each end. So

  RF = 1360 Ohm/sq x 70 um / 0.42 um + 2 x 80 Ohm um / 0.5 um = 227.0 kOhm.

CF is 10 x 68 um x 68 um x 1.5 fF/um2 = 69.4 pF. Together they give 15.7 us and 10.1 kHz. The follower's gate adds about 8.5 pF at 10 mA (both overlap capacitances of about 3.5 pF, CGD and CGB, and CGS reduced by the follower's gain of 0.76), so the corner of the cell is lower, near 9 kHz at tt.

For comparison, the supply-ripple article (section "Improving PSRR with only on-chip capacitors") uses 700 kOhm and 70 pF: 1/(2 pi 700 kOhm 70 pF) = 3.25 kHz, which the article rounds to 3 kHz. We do not reuse that corner, because ours follows our own loop bandwidth, which the LDO-core work sets.

rhigh has a temperature coefficient of -2300 ppm/K and a process spread of 0.75 to 1.25 times, and cap_cmim of 0.9 to 1.1 times, so the corner moves by almost a factor of three over the corners: lowest cold with slow passives, highest hot with fast ones.

Layout
------

``ankpsr/layout/cascode_filter.py`` draws the whole cell in KLayout from the sizing file (``make gds``). The cell is 420.0 um by 151.9 um, and signoff's LVS reports 63 795 um2 (runs/ci/clean_clone_8_cores.txt).

- MN_CASC is two columns of 12 nmosHV rows. Each row has its own poly gate strap and a ptap strip below it, so every N+ region stays within the 20 um of rule LU.b, and a closed ptap ring surrounds the array.
- Each row carries a VINT bus and a VIN bus on Metal2 to Metal4. The buses end on two collectors left of the array, 25 um wide on Metal5, TopMetal1 and TopMetal2, where the VIN and VINT pins sit on TopMetal2.
- CF is a 5 by 2 array of cap_cmim units whose plates are joined, over MN_CASC and the space beside it, with only Metal1 to Metal4 below. The top plate ties to the VG bus through a Metal2 to TopMetal1 stack, and the bottom plate reaches the guard ring, which is VSS.
- RF hangs from the VG bus at the right edge. VG and VBST are labelled on Metal2, VSS on TopMetal2.

Of CF, 12 889 um2 lies over MN_CASC and its guard ring, as ``make gds`` prints it (runs/ci/clean_clone_8_cores.txt). The rest is left over bare substrate, where the pass device of the LDO core can go later. The resistance of the VIN and VINT straps has not been measured yet. It belongs to the wiring report of the whole block (pending ``ankpsr:whole_layout``).

``make drc`` runs signoff's drc check alone while drawing. Sign-off runs DRC with the kit's KLayout deck, LVS and extraction through ``signoff`` (``parasitics = "rc"``).

Testbench
---------

Bench ``filter`` (benches/cascode_filter_ac.sp) loads VINT with 10 mA and drives VBST from an ideal source. A dc servo in the bench sets VBST so that VINT sits 100 mV below VIN in the operating point. The servo is open at every ac frequency, so one operating point serves both ac runs. The first ac run drives VIN and gives VINT/VIN with VBST held. The second drives VBST and gives VG/VBST and its -3 dB corner.

The bench prints VIN - VINT as ``vds_v``, and the row ``filter_servo`` holds it between 0.095 and 0.105 V at every corner. The servo's gain of 1000 moves it by only 1 mV for each volt that VBST lies from VIN + 0.85 V, so a value outside that band means the operating point is not the servo's, and the row fails sign-off before any other figure of the bench is read. The extracted runs read 0.09988 to 0.10009 V (runs/cascode_filter/filter_extracted.txt). The fault ``servo_senses_vg`` (tests/faults/servo_senses_vg.patch) points the servo at VG instead. Signoff's faults check runs the row alone with it applied and finds VINT 0.78 to 0.97 V below VIN at all nine corners on the extracted cell, so ``filter_servo`` fails (runs/cascode_filter/faults.txt). At tt on the schematic the same fault still gives a filter corner of 9 167 Hz and -24.9 dB at 1 MHz, both inside their stretch bounds, and only ``filter_servo`` misses (runs/cascode_filter/servo_fault_tt_schematic.txt).

Bench ``filter_op`` (benches/cascode_filter_op.sp) repeats the operating point on the schematic and prints the small-signal figures of MN_CASC. It reads device names, so it runs on the schematic only and has no row.

The figures below are from ``make filter-runs`` (runs/cascode_filter/filter_extracted.txt), on the extracted cell with rc parasitics, at VIN = 1.5 V and 10 mA. The schematic run (runs/cascode_filter/filter_schematic.txt) agrees within 1.5 % on the corner and 0.2 dB on the levels.

.. list-table::
   :header-rows: 1

   * - Corner
     - VBST (V)
     - RF CF corner (Hz)
     - VG/VBST at 1 MHz (dB)
     - VINT/VIN at 10 Hz (dB)
     - VINT/VIN at 1 MHz (dB)
   * - tt
     - 2.341
     - 8876
     - -41.0
     - -17.7
     - -14.7
   * - ss_cold
     - 2.439
     - 5653
     - -45.0
     - -20.0
     - -16.7
   * - ss_hot_fastrc
     - 2.377
     - 16136
     - -35.8
     - -13.9
     - -11.6
   * - ff_hot
     - 2.227
     - 16069
     - -35.9
     - -14.3
     - -11.8
   * - ff_cold_slowrc
     - 2.287
     - 5634
     - -45.0
     - -20.5
     - -16.9
   * - ss_hot_lowbias
     - 2.377
     - 9688
     - -40.3
     - -13.9
     - -11.6
   * - ff_hot_lowbias
     - 2.227
     - 8112
     - -41.8
     - -14.3
     - -12.2
   * - ss_cold_highbias
     - 2.439
     - 11239
     - -39.0
     - -20.0
     - -16.2
   * - ff_cold_highbias
     - 2.287
     - 11194
     - -39.0
     - -20.5
     - -16.3

The last four corners are the crossed-bias corners of the project's configuration. The filter has no bias current, so they differ from the locked corners only in how resistor and capacitor spreads pair with temperature.

The worst front end is at 125 C with the ss devices (ss_hot_fastrc and ss_hot_lowbias), with -11.6 dB at 1 MHz, that is 0.26 of the VIN ripple at VINT. Of that, the drain path alone is 0.20 (-13.9 dB at 10 Hz), at the upper end of the 0.10 to 0.20 in the PSRR budget, because MN_CASC runs 73 mV below its saturation voltage there. The LDO loop must then supply at least 28.4 dB at 1 MHz to meet the 40 dB PSRR row. VINT/VIN stays flat to 10 MHz in this bench because VINT has no capacitance here.

Hand calculation
----------------

``ankpsr handcalc`` (``make handcalc``) computes the filter corner and the drain-path floor by hand at tt and compares them with the extracted bench (runs/cascode_filter/handcalc_tt.txt). It first refuses either record whose ``vds_v`` lies outside the band of the ``filter_servo`` row, which it reads from signoff/ldo_cascode.toml. The schematic-only bench ``filter_op`` has no row, so this is its only guard.

- The corner uses RF from the rhigh formula above, CF from the drawn area, and the gate capacitance of MN_CASC from the operating point (CGS and CGD with their overlaps, CGB, and CGS reduced by the follower's gain gm/(gm+gmb+gds)). This gives 77.9 pF on VG and 9 001 Hz, against 8 876 Hz simulated (1.4 %).
- The floor is gds/(gm+gmb+gds) = 0.0278/(0.1653+0.0241+0.0278) = 0.128, that is -17.9 dB, against -17.7 dB simulated (0.19 dB).

The comparison fails past 15 % on the corner and 1 dB on the floor, so a factor of two in either, a swapped source, or a sign error fails it. tests/test_handcalc.py runs it on the committed records.

Small-signal model at every corner
----------------------------------

The stage-1 model carries the same two-node circuit with MN_CASC, RF and CF taken from the device tables instead of from the operating point (doc/ldo_model.rst). Bench ``filter_sweep`` prints VINT/VIN with VBST held and VG/VBST with VIN held from 10 Hz to 10 MHz at all nine corners. With a tolerance of 1.0 dB, all 342 points of the extracted cell agree, the worst by 0.16 dB (runs/model/cell_vs_ac.txt).

What was not run
----------------

- No transient run, and no run with the real pump. VBST is an ideal source in both benches.
- No mismatch run. The cell has no row of its own that asks for one.
- The runs cover VIN = 1.5 V only, which is where the PSRR row applies.
- The sf and fs corners were not run.
