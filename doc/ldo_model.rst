Stage-1 model of ldo_cascode
============================

The stage-1 model predicts the binding rows of ``ldo_cascode`` from device data, checks the choice of core, and gives the hand-sized start that the schematic work begins from. It is code (``ankpsr model``), and every figure below comes from one of its records:

.. list-table::
   :header-rows: 1

   * - Record
     - Written by
   * - runs/model/ldo_model.txt
     - ``ankpsr model`` (``make model-runs``)
   * - doc/ldo_model_psrr.png
     - ``ankpsr model --plot doc/ldo_model_psrr.png`` (``make model-runs``)
   * - runs/model/cell_vs_ac.txt
     - ``ankpsr model --compare-cell runs/model/filter_sweep_extracted.txt`` (``make model-runs``)
   * - runs/model/filter_sweep_extracted.txt, filter_sweep_schematic.txt
     - ``signoff sim signoff/ldo_cascode.toml filter_sweep`` (with ``--schematic`` for the second)
   * - runs/model/study_*.txt
     - ``ankpsr model --vary SECTION.KEY=V1,V2`` (``make model-study``), one record a study
   * - runs/model/tables_check.txt
     - ``python -m ankpsr.tables check signoff/ldo_cascode.toml tables tt ss_cold ss_hot_fastrc ff_hot`` (``make tables``)
   * - tables/*.csv
     - ``ankpsr model --tables`` (``make tables``)

The unit tests regenerate runs/model/ldo_model.txt and runs/model/cell_vs_ac.txt and fail when the committed records differ, so the figures here are those of the committed code.

Device tables
-------------

``ankpsr model --tables`` runs one ngspice deck per corner, with the corners read from signoff/ldo_cascode.toml, and writes ``tables/<corner>.csv`` and ``tables/passives.csv``. Each MOS curve is a gate sweep of a device of 50 fingers of 10 um, as the layouts draw them, sampled at six drain-current densities a decade from 1 nA/um to 30 uA/um. The curves hold VGS, VT with body effect, VDSAT, gm, gmb, gds, CGS and CGD with their overlaps, and CGB, per um of width.

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - VDS (V)
     - VSB (V)
   * - sg13_hv_nmos
     - 0.45
     - 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 1.0
     - 0, 1.2, 1.4
   * - sg13_hv_nmos
     - 1.0
     - 0.2, 0.5, 1.0
     - 0
   * - sg13_hv_pmos
     - 0.45 and 1.0
     - 0.2, 0.5, 1.0
     - 0

The passive table holds the rhigh and rppd sheet resistance on their effective widths and their end resistance, from two lengths at w = 0.5 um, and the cap_cmim density of a 68 um square. At tt they equal the kit's cards (1360 and 260 Ohm/sq, 1.5024 fF/um2).

A second simulation checks the tables at four corners (runs/model/tables_check.txt). A 10 mm sg13_hv_nmos at VDS 0.2 V and VSB 1.2 V is forced to 0.1 and 10 mA by bisection on VGS. Both VGS agree within 0.01 mV, the VGS step within 0.02 mV, and the gate charge within 1.3 %. The kit gives single 10 um fingers 29 to 30 % more overlap capacitance per um than fingered devices, so a device drawn as single fingers carries about 20 % more gate charge than the tables say. That case is a listed miss in tests/test_tables.py.

The model
---------

Each candidate core is a small-signal nodal network built from the tables at one corner and load, together with the parts that all candidates share:

- The front end: the averaged VBST pump (VIN + VSW behind 1/(2 fclk CFLY)), RF, CF and MN_CASC. VBST follows VIN, and RF can be shorted.
- The drive rail: VDRV = VIN + VSWD behind its own pump resistance into CDRV. The VSWD regulator is taken to leave 30 % of VIN's ripple on VSWD. Its load is every branch on VDRV: the pull-up and its diode, the sensors and the NMOS side's mirror, and the boost's standing bias.
- The output: COUT, R1 and R2 with CFF, the amplifier's input capacitance on VFB, and a current-source load.

VIN drives the MN_CASC drain, its CGD and the two pumps as separate nodes, so the front end can be split into its paths and summed as phasors. The loop gain is the return ratio of the stage that every loop passes through. Phase margin is read at the last crossing of unity, and PSRR is the least rejection from 10 Hz to 1 MHz at VIN = 1.5 V and 10 mA.

Beside the network, the record prints the supply-ripple article's pole-zero form (section "The basic problem": DC loop gain, a zero at the loop bandwidth BW_A, flattening at the UGF, the output pole), fed with the network's front end, DC loop gain and BW_A. It also prints the lecture's line regulation, 1/(beta gm1 Ro1) for a PMOS pass device and 1/(beta gm1 Ro1 gm2 rds) for an NMOS one, beside the network's VINT-to-VOUT figure at 10 Hz.

``ankpsr model --vary`` evaluates the chosen core at every corner for each combination of sizes, and the studies cited below are its records.

The load step is a separate large-signal run. VOUT and the pass gate are integrated in 10 ps steps over 300 ns on the tables' current and gate capacitance, with each core's gate drive: its clamped current, the class-AB sensors and buffer, and the boost's quantised kicks and proportional current.

The quiescent current counts VDRV's load twice below the fold-back knee. Half of the 30 uA of switching is taken to scale with VIN (level shifters and clock buffers) and half with the pumps' swing. The model leaves out mismatch, the switched pump, start-up and device voltages. The rows vout_min_mismatch, vout_max_mismatch, psrr_real_pump, startup, startup_peak and soa are printed as not modelled.

The model of cascode_filter against its cell
--------------------------------------------

The front end was compared with ngspice .ac of the landed cell before anything was built on it. Bench ``filter_sweep`` prints VINT/VIN with VBST held and VG/VBST with VIN held, from 10 Hz to 10 MHz at three points a decade, at VIN = 1.5 V and 10 mA. The model is the same two-node circuit taken from the tables (ankpsr/filtermodel.py). Its tolerance is 1.0 dB on magnitude at every point, and it was fixed before the comparison was run.

On the extracted cell, all 342 points at the nine corners lie inside the tolerance. The worst error is 0.16 dB (ff_hot, VINT/VIN at 10 Hz), and the largest phase difference is 2.9 degrees at 10 MHz, which is printed but not judged (runs/model/cell_vs_ac.txt). No point is a miss.

The four candidates
-------------------

The table gives each candidate's worst corner over the nine corners, beside the figures that the probes simulated for the same cores (shared/architecture.md, section "Pass device and amplifier"). A difference of more than 3 dB, 10 degrees or a factor of 1.5 is marked in the record, and the term that the model lacks is named below the table. PSRR with the pass gate frozen is the least rejection from 10 Hz to 1 MHz with the gate held at ac ground, which is how the probe split the loop's share from the rest.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - NMOS follower, amplifier on the gate
     - NMOS follower, buffered class-AB drive and boost
     - PMOS pass, folded flipped voltage follower
     - PMOS pass, buffered two-stage
   * - vout_min (1.164 V)
     - 1.156, misses
     - 1.200
     - 1.200
     - 1.200
   * - vout_max (1.236 V)
     - 1.227
     - 1.200
     - 1.201
     - 1.203
   * - psrr (40 dB)
     - 19.8, misses (probe 32.6)
     - 51.8 (probe 41.4)
     - 24.1, misses (probe 29.4)
     - 16.9, misses
   * - phase_margin (45 deg)
     - 34.4, misses (probe 44)
     - 45.7 (probe 56.0)
     - 4.0, misses (probe 47.0)
     - -19.1, misses
   * - phase_margin_noload (30 deg)
     - 28.7, misses
     - 37.3
     - -3.5, misses
     - -6.2, misses
   * - undershoot (60 mV)
     - 606, misses (probe 164)
     - 47 (kick probe 56.1), 679 with the boost held off (probe 203)
     - 1363, misses (probe 426)
     - 1617, misses
   * - cout (200 pF)
     - 176
     - 176
     - 176
     - 176
   * - iq (200 uA)
     - 183
     - 182
     - 222, misses
     - 192
   * - area (200 000 um2)
     - 195 033
     - 195 033
     - 195 033
     - 195 033
   * - core current at 0 mA
     - 26.0 uA
     - 28.0 uA (probe 23.5)
     - 83.2 uA (probe 106)
     - 52.8 uA
   * - PSRR with the pass gate frozen
     - 23.1 dB
     - 23.1 dB (probe 27.2)
     - -21.2 dB
     - -4.3 dB

The area uses the class-AB core's pumps and COUT for every candidate, with the budget's lines for MN_CASC, the pass device, the small blocks and routing. The first sizings of the three rivals are in ``ankpsr/model.py`` (each candidate's ``sizing_lines``), and the class-AB core is the hand-sized start below. Where the model and the probes differ:

- Amplifier on the gate: the model's amplifier is a one-stage OTA from the tables with a DC gain near 30, while the probe used a behavioural amplifier. The missing term is the amplifier's gain, which also costs 34 to 44 mV of VOUT accuracy. The undershoot differs for the same reason, because a 20 uA tail slews the whole gate.
- Class-AB drive, PSRR: with the pass gate frozen the model and the probe lie within 4.1 dB of each other (23.1 against 27.2 dB), so the front end and the pass stage are carried. The loop's share differs. The model takes every current source in saturation, while in the probe the sensor mirror's self-cascoded device sat below saturation and its path into Z was the largest one from the drive rail (-45 dB), and the probe fed the drive from VBST. The missing term is the mirror's conductance out of saturation.
- Class-AB drive, phase margin: the sizings differ. The probe's core had a capacitive boost from VOUT and a load-adaptive pull-up with its own dynamics, while the model's Z is a plain integrator. Here the margin is set at light load by the output pole gm/COUT.
- Class-AB drive, undershoot without the boost: the model's pull-up stays at its 0.1 mA value, about 10 uA, through the step, and the probe's capacitive boost from VOUT is left out. With the boost the model gives 36 to 47 mV, and the transistor-level kick probe gave 33 to 56 mV.
- Folded flipped voltage follower: the model has no compensation network beyond 1 pF from X to VOUT, and the missing term is the probe's tuned compensation. The undershoot is slew-limited by the 20 uA sink on X, against the probe's 426 mV.
- The lecture's PMOS line regulation lies 1.8 to 12 times below the network, because the formula leaves out VINT's coupling into the gate drive (the fold current source into X, the second stage's load). For the NMOS cores the two agree (1.23 against 1.32 mV/V for the amplifier on the gate at tt).
- The article's pole-zero form gives 60.6 to 84.8 dB for the class-AB core against the network's 51.8 to 68.1 dB. The form assumes one loop pole and one path, but this core has two loops in cascade (a slow outer amplifier with BW_A of 3.5 to 8.3 kHz and a local loop that crosses at 6.8 to 10.9 MHz at 10 mA) and a second path through VDRV.

The model confirms the lead. On paper only the NMOS follower with the buffered class-AB drive and the transient boost meets PSRR, both phase-margin rows and undershoot together. Its phase margin of 45.7 degrees (ff_cold_highbias, 0.1 mA) is met with less than 1 degree to spare, and the boost carries the whole undershoot row: without it the pull-up lifts the gate at 0.9 mV/ns at ss_hot_lowbias. Both PMOS candidates miss PSRR by more than 15 dB and phase margin by more than 40 degrees. The plain flipped voltage follower was not modelled, because the probe showed that it drops out below VIN = 2.5 V.

PSRR of the chosen core
-----------------------

The article places the RF CF pole at the loop bandwidth (section "Improving PSRR with only on-chip capacitors"). Its 700 kOhm and 70 pF give 3.25 kHz. Our cell's corner with the gate load, 5.7 to 16.4 kHz, lies 1.1 to 2.8 times above the class-AB core's BW_A of 3.5 to 8.3 kHz, because the corner spreads with rhigh and cap_cmim while BW_A follows the outer amplifier (review of changes, C.8). The least PSRR lies at 316 kHz to 1 MHz, far above both, so the gap does not set it (doc/ldo_model_psrr.png).

The least PSRR is 51.8 dB at ss_hot_lowbias, at 316 kHz. At 1 MHz the record prints the frozen-gate rejection and the loop's |1 + T| side by side: 33.7 to 44.6 dB and 17.2 to 22.6 dB, which add to within 1.5 to 5.3 dB of the network's 55.9 to 68.1 dB there. The frozen-gate least of 23.1 dB lies at low frequency, where VG still follows VIN through the filter and the loop gain is large, so it does not add to the loop's share at 1 MHz.

At 1 MHz and 10 mA the drain path dominates VINT at every corner (0.105 to 0.221 of VIN). CGD against CF gives 0.037 to 0.048, in phase with it, and the VBST path 0.004 to 0.010 in quadrature. The front end passes -16.8 to -11.5 dB, worst at ss_hot_fastrc and ss_hot_lowbias, where MN_CASC at 0.1 V of VDS is near triode (review of changes, C.6). At VOUT the drive-rail path is as large as the drain path at the hot corners (-52.5 against -52.4 dB at ss_hot_lowbias), 5 dB below it at tt and about 10 dB below it at the cold corners. The VSWD study (runs/model/study_vswd_ripple.txt) gives 54.0, 51.8 and 48.1 dB with 0, 30 % and all of VIN's ripple left on VSWD, so the VSWD regulator's rejection is worth up to 6 dB of margin. Its fraction of 0.3 is an assumption of the sizing.

The drive study (runs/model/study_drive.txt) shows the trade that sets the sensors. Raising their load-adaptive share from 0.07 % to 0.14 % of the pass current lifts the phase margin by 0.3 to 0.9 degrees but drops the PSRR to 34.9 dB, and a larger Z costs PSRR.

Front end and the filter fault
------------------------------

With the 2 x 3 pF VBST pump (16.7 kOhm), shorting RF raises the VBST path to 0.078 to 0.106 of VIN at VINT. Its pole with CF lies at 125 to 152 kHz, so the path stays in quadrature and the front end rises by only 0.6 to 2.0 dB. At the worst corner (ss_hot_lowbias) the predicted PSRR falls from 51.8 dB to 50.1 dB with RF shorted and VBST following VIN, and with the plan's 2 x 20 pF pump it would read 44.3 dB. By the model, the short_filter_resistor fault therefore cannot take this design below the 40 dB row. The design keeps its margin, and the pump is not stiffened to catch the fault. The schematic's psrr bench disagrees at one corner (LDO core of ldo_cascode, section The filter fault).

Holding VBST at ac ground changes the predicted PSRR by at most 0.4 dB, because the light pump's VBST path is small (design review, finding 13).

Headroom and the isolbox
------------------------

At VIN = 1.5 V and 10 mA, MN_CASC at 0.1 V of VDS needs VSW of 0.73 V (ff_hot) to 0.94 V (ss_cold), inside the 1.3 V range. Every branch on VDRV draws 134 to 144 uA. With the 2 x 24 pF pump (2.1 kOhm), half its ripple (84 to 90 mV peak to peak on 80 pF) and a 30 mV kick dip, VDRV stays at 2.42 to 2.45 V.

With its body on VSS the pass gate sits at 2.00 to 2.21 V, and the cascoded pull-up (two VDSAT and 0.1 V, 0.35 to 0.47 V) lacks up to 0.19 V at ss_hot_fastrc and 0.12 V at ss_cold. In an isolbox with its body on VOUT the gate sits 0.22 to 0.25 V lower, and the pull-up keeps 0.05 to 0.25 V of margin at every corner, 0.10 V at ss_cold and 0.05 V at ss_hot_fastrc. The pass device therefore goes into the isolbox. MN_CASC stays in the substrate, because its VSW already fits and an isolbox would only lower VSW by 0.25 to 0.28 V.

With the drive on VBST instead (finding 15), its current through a 2 x 20 pF pump takes 0.33 to 0.36 V off VG and VINT, and the model puts VOUT at 0.87 to 0.95 V. With the 2 x 3 pF pump VBST collapses. The model is cruder here than the review's run, which gave 1.141 to 1.149 V for a drive of 89 uA with the pass gate at VBST, but both lie below 1.164 V, which is why the rails are split.

Undershoot
----------

COUT alone holds 60 mV for 13.8 to 14.6 ns on the 0.1 to 10 mA ramp, by which time the load has reached 1.46 to 1.55 mA. The pass gate must have risen 65 to 113 mV by then, a gate charge of 0.65 to 1.17 pC delivered at 46 to 82 uA on average. The whole travel is 141 to 229 mV and 1.68 to 2.65 pC (body on VOUT, with the 81 uA of bleeder and divider). The linear error S / ((2 pi fu)^2 COUT) at the core's crossover at 0.1 mA (0.37 to 0.90 MHz) is 19 to 117 V, so the step is carried by the boost, not by the loop.

The gate travel from 0.1 to 1 mA is 53 to 91 mV and 0.52 to 0.93 pC, so a kick quantum of 0.5 pC is below the charge of the small step at every corner (finding 27).

With four 0.5 pC quanta from a 2.0 V regulated swing, a 100 uA proportional path that is full at twice the 20 mV threshold, and 3 ns of comparator latency, the model gives 36 to 47 mV. The latency study (runs/model/study_latency.txt) gives 38 mV at 2 ns, 67 mV at 5 ns and 94 mV at 8 ns at the worst corner, so latency stays the parameter that the boost is designed for (finding 20). The kick study (runs/model/study_kick.txt) shows why the swing is 2.0 V: the kick capacitors load the gate and Z, and a 1.2 V swing with its larger capacitors leaves 45.1 degrees instead of 45.7.

A check of the integrator (tests/test_model.py) holds the pass gate and runs the same ramp in ngspice at tt. The model's droop is 194 mV against 188 mV in ngspice.

Loop, bias and the low-bias corner
----------------------------------

The class-AB core crosses at 0.37 to 0.90 MHz at 0.1 mA and at 6.8 to 10.9 MHz at 10 mA, because the sensors' bias follows the load (0.1 uA plus 0.07 % of the pass current). At ss_hot_lowbias (0.7 uA, 125 C) the crossover is 0.37 MHz at 0.1 mA and 6.84 MHz at 10 mA, the outer loop's bandwidth is 3.5 kHz, and the pull-up alone slews the gate at 0.91 mV/ns. The undershoot there is 46 mV and the phase margin 55.6 degrees. The crossover at 10 mA follows the load and not IBIAS, so the low bias costs 1.3 dB of PSRR against ss_hot_fastrc.

The quiescent current at 0 mA is worst at VIN = 1.5 V, where VDRV's load is drawn twice: 182 uA at ibias = 1.3 uA (ff_hot and ss_hot_fastrc), falling to 165 uA at 3.6 V. The bleeder of 80 uA is over the budget's line for divider and bleeder (15 to 25 uA), and the excess comes out of the margin, which leaves 18 uA. It buys the phase margin at 0 mA and the last degrees at 0.1 mA. The bleeder study (runs/model/study_bleeder.txt) gives 41.8 and 12.9 degrees (0.1 mA and 0 mA) with 20 uA, 44.0 and 30.6 degrees with 50 uA, and 45.7 and 37.3 degrees with 80 uA, at ff_cold_highbias.

The area total of 195 033 um2 leaves 5 000 um2. It uses the budget's lines for MN_CASC, the pass device, the small blocks and routing, and computes CF, the pumps, CDRV, the kick rail and COUT from the sizing.

Hand-sized start
----------------

``layout/ldo_cascode.toml`` holds the hand-sized start of the whole block. ``cascode_filter`` is kept as landed.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - Pass device
     - sg13_hv_nmos, 10 mm at L = 0.45 um, in an isolbox with its body on VOUT
     - The width from the probes (half the width cost 9 dB). The isolbox gives the pull-up 0.05 to 0.25 V of margin.
   * - Gate buffer
     - sg13_hv_pmos follower, 200/0.45 um
     - Its 1/gm holds the pass gate against CGD.
   * - Pull-up
     - cascoded sg13_hv_pmos, 200 um at L = 1 and 0.45 um, 10 uA plus 0.8 % of the pass current, diode at 1:4
     - Wide for a low VDSAT at 90 uA. The load-adaptive part keeps the buffer's pole above the crossover at 10 mA.
   * - Sensors and Z
     - sg13_hv_nmos and sg13_hv_pmos common-gate devices 20/0.45 um, 0.1 uA plus 0.07 % of the pass current each, 3 pF on Z
     - At light load the crossover must stay below the output pole, and at 10 mA the loop must be fast for PSRR (runs/model/study_drive.txt).
   * - Boost
     - four kicks of 0.5 pC (0.25 pF each from a 2.0 V regulated swing) onto the gate and Z, a 20 pF kick-rail reservoir, 100 uA proportional path, 20 mV threshold, reference behind 2.4 us, 4 uA of standing bias
     - Quantised below the charge of the 0.1 to 1 mA step, and fired about 3 ns after the threshold.
   * - Outer amplifier
     - PMOS input pair 20/1 um on 4 uA at ibias = 1.0 uA, 10 pF output
     - Sets VOUT's DC accuracy and crosses in the kilohertz range.
   * - Divider
     - rppd, 600 kOhm and 600 kOhm, 1 pF CFF
     - 1 uA, with CFF against the amplifier's input capacitance (finding 8).
   * - COUT
     - 24 000 um2 of sg13_hv_nmos gate under 40 000 um2 of cap_cmim, with 4 pF of isolation junction
     - 166 pF at tt and 176 pF at the highest corner, under the 175 pF nominal of review case C.9.
   * - Bleeder
     - 80 uA
     - Phase margin at 0 mA and 0.1 mA (runs/model/study_bleeder.txt).
   * - VBST pump
     - 2 x 3 pF, VSW up to 1.3 V
     - VBST carries only leakage.
   * - VDRV pump
     - 2 x 24 pF, 80 pF CDRV, VSWD 1.3 V
     - 2.1 kOhm keeps VDRV at 2.42 V or more with every branch of the drive on it.

The first sizings of the three rival cores are printed by the same code and are not part of the start.

Misses and open points
----------------------

- short_filter_resistor: predicted to cost 1.7 dB at the worst corner, so the model does not see it fail spec:psrr. On the schematic it costs 6.3 to 11.9 dB and fails the row at ss_hot_lowbias (LDO core of ldo_cascode, section The filter fault), so the model misses this path too.
- Phase margin: 45.7 degrees against 45, at ff_cold_highbias and 0.1 mA.
- PSRR: the model predicts 51.8 dB where the probe of a similar core simulated 41.4 dB. The frozen-gate figures lie within 4.1 dB, so the model's loop and drive-rail paths are the optimistic part.
- The model's undershoot without the boost (679 mV) is more than three times the probe's 203 mV, so the large-signal drive is only as good as its boost model. The step bench is the judge.
- The VSWD regulator's ripple fraction (0.3) and the split of the switching current are assumptions of the sizing, not figures of designed circuits.
- The article's 46 dB at 10 MHz is printed beside our 22.5 to 33.8 dB there. This is compared and not gated, because the stretch row psrr_10meg is 46 dB and our core's rejection at 10 MHz comes from COUT alone.
