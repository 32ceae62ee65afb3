Design review
=============

The plan of ``ldo_cascode`` was reviewed by reading and hand calculation before any design work, and again later by a second reading of the plan and the specification. Each finding is kept here with its failing case, its severity, the fix taken, and the test, run or pending row that covers it. A row that names a pending item is not covered yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A shunt clamp limited the pump to about 1 pF of flying capacitance, so with RF shorted the pump's own 100 kOhm still filtered VG and the PSRR row moved by less than 1 dB. The short_filter_resistor fault could not fail a correct design.
     - high
     - A stiff pump (two 20 pF flying capacitors in antiphase, about 2.5 kOhm) with VSW folded back and no clamp. With RF shorted the front end at 1 MHz falls from about -12 dB to about -3 dB.
     - The stage-1 model predicts the RF-shorted curve at every corner (runs/model/ldo_model.txt, doc/ldo_model.rst). With the 2 x 3 pF VBST pump the short costs 1.7 dB at the worst corner (51.8 to 50.1 dB), and 7.5 dB with a 2 x 20 pF pump, so the fault was expected to be a miss for this design. On the schematic the psrr bench catches it at one corner since the sensors' bias change, 38.3 dB at ss_hot_lowbias (finding 13 below, and LDO core of ldo_cascode, section The filter fault). The filter corner of the built cell is printed at every corner by row ``filter_corner`` (bench ``filter``).
   * - 2
     - At ss_hot_fastrc, 1.5 V and 10 mA the pass device and the wiring take 290 to 320 mV of the 264 mV headroom, and only the PSRR row shows it.
     - high
     - Pass device sized at ss and 125 C, wiring budgeted at 125 C (1.8 Ohm at 27 C), extraction with ``parasitics = "rc"``, and our own report of the VIN to VOUT series resistance.
     - ``cascode_filter`` is extracted with ``parasitics = "rc"``. The rest is pending (``ankpsr:core``, ``ankpsr:whole_layout``).
   * - 3
     - The CGD path and the gds path reach VINT in phase, so the front end gives only 11.5 to 15.5 dB at 1 MHz, and a PMOS pass device in triode cannot supply the remaining loop gain.
     - high
     - PSRR budget as a phasor sum, at least 29 dB of loop gain at 1 MHz, and a choice among three pass-device candidates by analysis.
     - The front end of the built cell is measured at every corner by bench ``filter`` (row ``filter_line_1meg``), and the model of the cell agrees with its .ac within 0.16 dB at all 342 points (runs/model/cell_vs_ac.txt). The model's phasor sum at 1 MHz gives -16.8 to -11.5 dB, the drain path dominating, and its comparison of four candidates is in doc/ldo_model.rst: only the class-AB follower core reaches 40 dB on paper (51.8 dB). spec:psrr is pending (``ankpsr:core``).
   * - 4
     - A 10 MHz loop follows the 0.1 to 10 mA ramp with at least 125 mV of error into 200 pF.
     - high
     - Crossover of at least 18 MHz at 0.1 mA and the lowest COUT, pass-gate slew within 10 ns, amplifier current taken at 0.7 uA.
     - The model prints the linear error at the chosen core's crossover (19 to 117 V at 0.37 to 0.90 MHz) beside the large-signal budget, which replaces the linear one (finding 14). The hand calculation of the ramp error at one point is a unit test (tests/test_model.py, 125 mV at 10 MHz and 200 pF). spec:undershoot is pending.
   * - 5
     - No bench started from VIN = 0, and IBIAS was the only bias, so a zero-current state and a slow VG ramp went unseen.
     - high
     - A start-up bench from VIN = 0 for 130 us with the real pump, a start-up path for the pump bias, the pass device held off until IBIAS is present, the bandgap on VIN, a system bench.
     - Pending ``ldo_cascode:spec:startup``, ``ldo_cascode:spec:startup_peak``, ``ankpsr:pump``, ``ankpsr:bandgap``.
   * - 6
     - At 0 mA the output pole falls near 13 kHz, and no bench measured the loop there.
     - medium
     - Loop bench at 0 mA and log-spaced loads at VIN 1.5 and 3.6 V, and the binding row phase_margin_noload.
     - Pending ``ldo_cascode:spec:phase_margin_noload``.
   * - 7
     - A constant VSW in the averaged pump gave false failures at ss_cold and false passes elsewhere, and inner nets cannot be probed under a layout fault.
     - medium
     - VSW is a labelled probe pin, and the averaged pump is V(VIN) + V(VSW) behind 1/(2 fclk CFLY).
     - Pending ``ankpsr:pump``.
   * - 8
     - A 1.2 MOhm divider and the amplifier's input capacitance put a pole near 2 to 3 MHz, inside the loop.
     - medium
     - A feed-forward capacitor matched to the input node, or a 120 kOhm divider, in the model and the extracted loop bench.
     - The model carries R1 and R2 (600 kOhm each), CFF (1 pF) and the amplifier's input capacitance on VFB in every candidate's loop (runs/model/ldo_model.txt). In the class-AB core the divider is in the slow outer loop only, so it does not set the phase margin. spec:phase_margin on the extracted netlist is pending.
   * - 9
     - 150 pF of MOS capacitance and 50 pF of MIM become 211 to 219 pF at ff_cold_slowrc.
     - medium
     - COUT near 180 pF nominal, proven at its lowest value for undershoot and phase margin.
     - Pending ``ldo_cascode:spec:cout``.
   * - 10
     - An inner loop cannot be probed in the flat extracted netlist, and COUT reads negative with the loop closed.
     - medium
     - A command bench that splits the inner net, and a cap bench with IBIAS at 0 and VOUT held through an inductor.
     - The loop bench (``benches/ldo_bench.py loop``) breaks the inner loop by moving the class-AB sensors' sources and p-wells to a net of their own in the netlist that signoff hands it, and takes the lower of the inner and outer margins (runs/ldo_core/loop_schematic.txt). It finds the sensors by name, so it runs on the schematic only. Pending ``ldo_cascode:spec:phase_margin`` (no layout) and ``ldo_cascode:spec:cout``.
   * - 11
     - Real-pump transients in every candidate made a study cost 35 to 70 CPU-hours.
     - medium
     - Averaged-pump benches at the two worst corners in the search, real-pump runs on at most 10 picks.
     - Pending ``ankpsr:optimiser``. CI prints the time of each step (``.ci/run``).
   * - 12
     - With IBIAS from 0.6 to 1.4 uA an amplifier sized at the low end draws 2.33 times as much at the high end, and IQ fails at ff_hot.
     - medium
     - IBIAS of 1.0 uA within 30 % in the locked corners, and the IQ budget given at 1.3 uA.
     - The model scales every bias current with the corner's IBIAS and predicts 165 uA at ibias = 1.3 uA and VIN = 1.5 V (runs/model/ldo_model.txt). Pending ``ldo_cascode:spec:iq``, ``bandgap:spec:ibias_min``, ``bandgap:spec:ibias_max``.

Second review
-------------

These cases came from a second reading of the plan and the specification. Where a part is built, the shortest simulation that shows the case was run. Where it is not, the rule goes into the part's pending row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - At VIN = 3.0 V the fold-back gives VSW = 0.6 V, which is also the gate drive of the cross-coupled pump's hv NMOS switches. They stay off, VBST rests on the keeper, and VOUT drops out at 10 mA. The dc bench drives VBST from an ideal VIN + VSW and the real-pump rows run only at 1.5 and 3.6 V, so no row sees it.
     - high
     - Holds for the plan. An sg13_hv_nmos switch of 100 um with its source at VIN and its body at VSS measures 113 Ohm (tt) and 170 Ohm (ss) at VIN = 1.5 V and VSW = 1.2 V, but 9.8 GOhm (tt) and 105 GOhm (ss) at VIN = 3.0 V and VSW = 0.6 V (runs/review_cases/pump_switch_drive.txt). The pump work must not rely on VSW as gate drive above VIN of about 2.5 V (for example a PMOS bypass from VIN to VBST there, or switches in isolated wells), and must run startup and dc at VIN of 2.7 and 3.0 V with the real pump.
     - Pending ``ankpsr:review:pump_foldback``. Not built yet.
   * - R2.2
     - The start-up bench has VREF and IBIAS from the start. If they arrive after VG has settled, the pass device turns on into an empty COUT with VINT above 2 V, and VOUT can pass 1.32 V before a 30 MHz loop reacts.
     - high
     - A start-up run that switches VREF and IBIAS on together after VG has settled, with vout_peak_v reporting the higher peak, and a soft start if it exceeds 1.32 V.
     - Pending ``ankpsr:review:late_reference_peak``. Not built yet.
   * - R2.3
     - No locked corner pairs 0.7 uA of IBIAS with 125 C or 1.3 uA with -40 C, although a temperature-compensated bandgap delivers either at any temperature. A design that just meets undershoot at ss_hot_fastrc would fail it at 0.7 uA.
     - medium
     - Four corners added in signoff/ldo_cascode.toml (ss_hot_lowbias, ff_hot_lowbias, ss_cold_highbias, ff_cold_highbias), held to the same rows. IBIAS follows the resistors, so the hot corners take res wcs and the cold ones res bcs. ss_hot_lowbias takes cap bcs, so 0.7 uA also meets the lowest COUT.
     - The corners run with every bench of ``ldo_cascode``. Today only bench ``filter`` runs there, because the LDO benches are not built.
   * - R2.4
     - The settled flag compares VOUT at 130 us with its own final value, so a block that never starts, or settles at 1.0 V, reads settled.
     - high
     - settled = 1 only when VOUT lies within 1.164 to 1.236 V at 130 us and stays there for a further 20 us.
     - Pending ``ankpsr:review:settled_flag``. Not built yet.

Review of changes
-----------------

The crossed-bias corners and the first layout of ``cascode_filter`` were given, with the locked specification and the plan and nothing else, to one fresh review by reading and hand calculation. Nothing was simulated in that review. Its findings follow, with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C.1
     - At ss_hot_lowbias an amplifier whose crossover scales with IBIAS falls from 18 MHz to about 10 MHz, so undershoot reaches about 130 mV and PSRR at 1 MHz about 36 dB. Restoring 18 MHz with current puts about 205 uA in the amplifier at ff_hot, over the IQ row.
     - high
     - The stage-1 model budgets crossover, UGF and slew at ss_hot_lowbias and IQ at ff_hot, and prefers a candidate whose crossover at 0.1 mA is set by the pass device or a local loop rather than by IBIAS. The corner stays.
     - The model budgets the case (runs/model/ldo_model.txt, section REVIEW CASE lowbias_loop): at ss_hot_lowbias the chosen core crosses at 0.37 MHz at 0.1 mA and 6.84 MHz at 10 mA, because its sensor bias follows the load, and the boost gives 46 mV. IQ at ff_hot is 182 uA. spec:undershoot, spec:psrr and spec:iq at the crossed corners are pending until their benches exist.
   * - C.2
     - No corner paired 0.7 uA with the lowest COUT (cap bcs), where undershoot and phase margin are proven.
     - medium
     - ss_hot_lowbias now takes cap bcs with res wcs.
     - The corner table in signoff/ldo_cascode.toml.
   * - C.3
     - Nine corners instead of five may not fit the CI budget once the real-pump transients exist.
     - medium
     - Each bench is timed on the extracted netlist as it is written. Today the whole CI run takes 2 min 46 s on 8 cores and 3 min 55 s pinned to 2 cores (doc/ci.rst). Mismatch samples stay at tt.
     - doc/ci.rst, with the step times that .ci/run prints.
   * - C.4
     - Three of the new corners seemed to lack vdd, vref and fclk.
     - low
     - None needed. The review saw only a summary of the change, and every corner in signoff/ldo_cascode.toml gives vdd and all five parameters.
     - ``signoff validate`` and the lock check in every CI run.
   * - C.5
     - Only 12 889 um2 of CF lies over MN_CASC and its ring, against 40 000 um2 of overlap in the area budget. Unless the pass device goes under the free part of CF, the block comes to about 226 000 um2, over the 200 000 um2 row.
     - medium
     - The free part of CF is kept for the pass device, and the whole-block layout must bring the overlap to at least 40 000 um2.
     - Pending ``ankpsr:review:cf_overlap`` and ``ldo_cascode:spec:area``.
   * - C.6
     - At the hot ss and ff corners MN_CASC needs 171 to 174 mV to saturate, against 100 mV of budget, and in weak inversion a wider device does not help. Its drain path is then 0.20 and the front end -11.6 dB, at the edge of the budget.
     - low
     - None in the cell. The PSRR budget already allows 0.20 on this path, and the stage-1 model must carry the measured drain path at every corner.
     - Row ``filter_line_1meg`` at every corner (stretch). The model carries the drain path from the tables at every corner (0.105 to 0.221 of VIN at 1 MHz).
   * - C.7
     - The filter corner at ff_cold_slowrc is 5.63 kHz, a time constant of 28.3 us. Five of them are 141 us, longer than the 130 us start-up window the plan gives.
     - low
     - The start-up bench must run for five worst-corner time constants of the extracted cell, or RF is trimmed, whichever the pump work chooses. The gap between 10.1 kHz from RF and CF alone and 8.9 kHz at tt is the gate capacitance of MN_CASC (doc/cascode_filter.rst).
     - Pending ``ankpsr:review:filter_tau`` and ``ldo_cascode:spec:startup``.
   * - C.8
     - The RF CF corner spreads by 2.9 times over the corners, so it cannot sit at the loop bandwidth everywhere.
     - low
     - None needed. Below the corner VG follows VBST and PSRR is the loop's. Above it the RF path is far below the CGD and drain paths at 1 MHz. The corner need only lie within a few times BW_A and far below the UGF.
     - Row ``filter_corner`` (stretch), and spec:psrr once it has a bench.
   * - C.9
     - 180 pF of COUT at nominal becomes 206 pF with cap wcs and ff oxide, over the 200 pF ceiling.
     - low
     - COUT, with the pass device's drain and the wiring, must stay at or below about 175 pF nominal.
     - Pending ``ankpsr:review:cout_nominal`` and ``ldo_cascode:spec:cout``.

The review found sound: the reason for the crossed corners, IQ staying worst at ff_hot, the VG reach at -40 C with fast passives, and the coverage that ss_hot_lowbias and ff_cold_highbias add.

Bench findings
--------------

These come from the benches themselves, not from a review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B.1
     - The filter benches set VBST with a dc servo. Before their .nodeset was added, one operating point settled at a wrong solution, and a bench in that state still prints a filter corner and line figures that look valid. No row held VIN - VINT.
     - medium
     - Row ``filter_servo`` holds the bench's VIN - VINT between 0.095 and 0.105 V at every corner, and ``ankpsr handcalc`` refuses an op or ac record outside the same band, read from the row.
     - Row ``filter_servo`` at nine corners, fault ``servo_senses_vg`` (runs/cascode_filter/faults.txt), tests/test_handcalc.py.

LDO-core probes and the drive-rail reviews
------------------------------------------

Findings 13 to 29 came from probes of four LDO cores behind the landed ``cascode_filter`` and from two reviews of the resulting changes to the plan, and the stage-1 model (doc/ldo_model.rst) carries the ones it can compute. Findings 30 to 35 came from probes and cross-checks of the landed core and from a review of the drive-rail change that followed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - With VBST held at ac ground, shorting RF raised the PSRR, so short_filter_resistor could never fail spec:psrr. With VBST following VIN the short took it to 22.2 dB.
     - high
     - Every supply-rejection bench of the LDO drives VBST from the averaged pump. The filter benches keep VBST held and say so.
     - The psrr bench drives VBST from the averaged pump at every corner. The fault short_filter_resistor is planted (tests/faults/short_filter_resistor.patch), and the PSRR split records RF shorted beside the intact core at every corner (runs/ldo_core/psrr_split_*.txt): it moves PSRR by 6.3 to 11.9 dB. signoff's faults check catches the fault on the schematic, at 38.3 dB at ss_hot_lowbias, the one corner below the row.
   * - 14
     - At 0.1 mA the pass device is in weak inversion, so no linear loop inside the current budget follows the ramp; the core undershot by 164 mV.
     - high
     - A large-signal budget: COUT alone holds 60 mV for about 14 ns, and the gate must be charged by a boosted drive.
     - The model budgets the hold time (13.8 to 14.6 ns), the gate travel by then (65 to 113 mV, 0.65 to 1.17 pC) and the current needed (46 to 82 uA), and runs a large-signal step of each core (runs/model/ldo_model.txt). Its comparison with the step bench at one point is pending (``ldo_cascode:spec:undershoot``).
   * - 15
     - The drive's 89 uA on VBST through 2.5 kOhm took 0.22 V off VG, and VOUT fell to 1.141 to 1.149 V.
     - high
     - VBST feeds the filter only; the drive and the boost run from VDRV.
     - The model repeats the case at every corner with the start's whole drive current (134 to 144 uA): 0.33 to 0.36 V off VG with a 2 x 20 pF pump and VOUT at 0.87 to 0.95 V by its cruder estimate, while the drive on VDRV leaves the pull-up 0.05 to 0.25 V of margin. On the schematic the drive runs from VDRV and VBST carries only leakage: VG equals VBST at every point of the dc bench (row ``core_state``), and VOUT is 1.207 to 1.210 V at ss_cold_highbias (runs/ldo_core/dc_schematic.txt). ``ldo_cascode:spec:vout_min`` is pending until the block has a layout.
   * - 16
     - The boost's 2.4 pC had no reservoir behind it.
     - high
     - The boost draws from CDRV (80 pF) or injects charge capacitively.
     - The model's headroom takes a 30 mV kick dip off VDRV and its step uses kicks from a regulated swing. Pending ``ldo_cascode:spec:undershoot``.
   * - 17
     - The PSRR row could pass on the averaged pump alone.
     - medium
     - The locked row psrr_real_pump.
     - Pending ``ldo_cascode:spec:psrr_real_pump``. The model does not model the switched pump.
   * - 18
     - Quiescent current was budgeted at VIN = 3.6 V, where the pumps idle.
     - medium
     - The iq row runs at 1.5, 2.5, 3.0 and 3.6 V, and VDRV's load counts twice.
     - The model counts VDRV's load twice below the fold-back knee and gives 150 to 182 uA at 1.5 V and 143 to 165 uA at 3.6 V (runs/model/ldo_model.txt). Pending ``ldo_cascode:spec:iq``.
   * - 19
     - The pass gate travels twice the budgeted 90 mV.
     - low
     - The budget gives the full travel and stage 1 takes it from the tables.
     - The model gives 134 to 209 mV with the body on VSS and 141 to 229 mV in the isolbox, 1.55 to 2.65 pC, with the 81 uA of bleeder and divider (runs/model/ldo_model.txt). The tables' gate charge agrees with a direct simulation of a 50-finger device within 1.3 % (runs/model/tables_check.txt).
   * - 20
     - A proportional boost chain needed about 20 ns to reach 100 uA.
     - high
     - The boost is budgeted by latency.
     - The model's step uses a 3 ns comparator latency. Pending ``ldo_cascode:spec:undershoot``.
   * - 21
     - Without the class-AB sensors and the adaptive pull-up the PSRR fell to 24.4 to 30.1 dB.
     - high
     - The full class-AB drive stays.
     - The core keeps both sensors and the load-adaptive pull-up, and the psrr bench gives 46.6 to 56.2 dB at the nine corners with VDRV charged from VINT (runs/ldo_core/psrr_schematic.txt). ``ldo_cascode:spec:psrr`` is pending until the block has a layout.
   * - 22
     - A plain doubler put twice VIN's ripple on the drive rail.
     - high
     - VDRV = VIN + VSWD with a regulated swing and a cascoded pull-up.
     - The model's VDRV carries VIN's ripple plus 30 % on VSWD, and its path reaches -52.5 dB at VOUT at 1 MHz, as large as the drain path at the hot corners. The VSWD study gives 54.0 to 48.1 dB of PSRR for none to all of VIN's ripple on VSWD (runs/model/study_vswd_ripple.txt). The psrr bench modelled VDRV the same way until VDRV's ripple was found to limit the schematic's PSRR at 38.8 dB. VDRV is now charged from VINT (finding 30), and the PSRR is 47.2 to 56.4 dB (runs/ldo_core/psrr_schematic.txt). The pull-up has no cascode on the schematic, because the cascode left no operating point at ss_cold (review of the core, below). ``ldo_cascode:spec:psrr`` is pending until the block has a layout.
   * - 23
     - A charge kick met the step at five of six corners; its threshold fired at rest at ff_cold_slowrc.
     - high
     - Threshold from matched long devices, long-channel bias mirrors, and a second step in the bench.
     - Pending ``ldo_cascode:spec:undershoot``.
   * - 24
     - The class-AB drive was poorly damped at 0 mA.
     - high
     - The bleeder is sized for the margin at 0 mA.
     - The model gives 37.3 to 48.3 degrees at 0 mA with an 80 uA bleeder, and 12.9 degrees with 20 uA (runs/model/study_bleeder.txt). Pending ``ldo_cascode:spec:phase_margin_noload``.
   * - 25
     - VDRV left the pull-up 0.22 to 0.28 V at ss_cold with the pass device's body on VSS.
     - high
     - The pass device goes into an isolbox with its body on VOUT.
     - The model's isolbox choice: with the body on VSS the pull-up lacks up to 0.19 V (ss_hot_fastrc), in the isolbox it keeps 0.05 to 0.25 V, 0.10 V at ss_cold. On the schematic the pass device's body is on VOUT and VDRV - VPG is 0.53 V or more at 10 mA with VDRV charged from VINT (runs/ldo_core/psrr_schematic.txt). One small isolated NMOS passes signoff's drc, lvs and pex (doc/iso_nmos.rst), with its isolbox read as wells. Pending ``ldo_cascode:spec:psrr`` (no layout) and ``ankpsr:tool:isolbox_junction``.
   * - 26
     - A down-kick resting on VDRV couples its ripple onto the pass gate.
     - medium
     - The down side rests on a quiet node or pulls down by discharge.
     - The model's kick capacitors rest on a quiet node. Pending ``ldo_cascode:spec:psrr``.
   * - 27
     - A fixed 1 pC kick is too large for a small step.
     - medium
     - Kicks of at most 0.5 pC, fired only while VOUT falls.
     - The model gives 0.52 to 0.93 pC for the 0.1 to 1 mA step, above one 0.5 pC quantum at every corner. Pending ``ldo_cascode:spec:undershoot``.
   * - 28
     - The boost's down side fires throughout start-up.
     - medium
     - The boost is held off until power-good.
     - Pending ``ldo_cascode:spec:startup``.
   * - 29
     - Real-pump benches at nine corners do not fit the CI budget.
     - medium
     - A switch across RF during start-up, the fewest clock periods, each bench timed.
     - Pending ``ankpsr:pump``.
   * - 30
     - With VDRV = VIN + VSWD and 30 % of VIN's ripple on VSWD, the landed core's least PSRR was 38.8 dB at ss_hot_fastrc, and neither VBST's ripple nor a shorted RF moved it by more than 0.6 dB.
     - high
     - VDRV is charged from VINT, the rail that MN_CASC has already filtered: top plates on VINT, bottom plates to min(VINT, 3.6 V - VIN), the load drawn twice from VINT. VINT is a probe pin of the block, so the bench reaches it.
     - The psrr bench at all nine corners: 46.6 to 56.2 dB (runs/ldo_core/psrr_schematic.txt). The split shows VBST's ripple worth at most 0.1 dB (psrr_split_*.txt), and the VDS study that the row holds down to about 45 mV of MN_CASC's VDS at ss_hot_fastrc (psrr_vds_ss_hot_fastrc.txt). ``ldo_cascode:spec:psrr`` is pending until the block has a layout, and ``ldo_cascode:spec:psrr_real_pump`` until the pump exists.
   * - 31
     - A swing keyed to VINT would let VDRV reach 3.71 V when the load is released at VIN = 3.6 V.
     - high
     - The swing is min(VINT, 3.6 V - VIN), keyed to VIN above the knee. The bench has no keeper, since it must stay off while the clock runs (D.8). With VDRV at VINT less the pump's drop at VIN = 3.6 V, the outer loop kept only 44.1 to 47.3 degrees at 0.1 mA with 5 pF at the amplifier's output, so that capacitor was doubled to 10 pF.
     - The dc bench's vdrv_max_v is 3.506 to 3.557 V over every point at all nine corners, a sweep across the knee included (runs/ldo_core/dc_schematic.txt). The loop bench at VIN = 3.6 V with 5 pF: runs/ldo_core/loop_ca5p_3v6.txt; with 10 pF, 59.6 degrees or more (loop_schematic.txt). VDRV's peak after a load release at VIN = 3.6 V is pending with the soa bench (``ldo_cascode:spec:soa``).
   * - 32
     - The fold-back knee moved to VIN of about 1.85 V.
     - medium
     - The dc bench has a point on each side of the knee, VIN = 1.8 and 1.9 V.
     - runs/ldo_core/dc_schematic.txt (VOUT and core_state at both points). The soa bench's knee point is pending (``ldo_cascode:spec:soa``).
   * - 33
     - The landed core alone draws 151.7 to 155.1 uA at 0 mA, VIN = 1.5 V, and with the parts not yet built the block would reach 202 to 205 uA.
     - high
     - The core is to be redesigned to the budget's lines, with the bleeder back to 15 to 25 uA and less standing current on VDRV.
     - Not done here. ``ldo_cascode:spec:iq``.
   * - 34
     - With CZ removed the loop bench reported 59 to 62 degrees while the core oscillated after a small kick.
     - high
     - The loop bench kicks the load by 10 % at each of its six loads at every corner and both VIN ends, holds the kick 20 us and releases it, and the row ``rest_settled`` of our own needs VOUT within 1 mV of each half's end value from 10 us after the edge, with at most five swings (D.2, D.5). The bench also prints each loop's gain margin and the gain-reduction margin (D.6).
     - Row ``rest_settled``: the intact core settles within 4.72 us with at most three swings everywhere (runs/ldo_core/loop_schematic.txt). Its planted cases open_z_cap and small_z_cap fail the row at all 18 points (loop_open_z_cap.txt, loop_small_z_cap.txt), open_z_cap with 63.4 degrees or more on both loop breaks, and signoff's faults check runs both. The ringing at 0 mA, ss_hot_lowbias, gives the inner loop's margin within 4 degrees (rest_check_ss_hot_lowbias_0.txt, tests/test_ldo_rest_check.py); at 0 and 0.1 mA its frequency misses (D.10). ``ldo_cascode:spec:rest_settled`` is pending until the block has a layout.
   * - 35
     - Without a boost the landed core undershoots 653 mV on the 0.1 to 10 mA step at ss_hot_lowbias.
     - high
     - The boost's kick moves Z as well as the pass gate.
     - Not done here. ``ldo_cascode:spec:undershoot``.

Review of the stage-1 start
---------------------------

The hand-sized start and the model's note were given, with the locked specification and the plan and nothing else, to one fresh review by reading and hand calculation. Nothing was simulated in that review. Its findings follow, with what was done. The figures in the fix column are from the model after the change (runs/model/ldo_model.txt).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S.1
     - Two sensors on 5.1 uA into 3 pF cannot give more than about 24 dB of loop gain at 1 MHz, and with the frozen-gate 23.1 dB the PSRR would be near 39 dB, not 51.7 dB.
     - high
     - Partly upheld. The frozen-gate least lies at low frequency, where VG follows VIN and the loop gain is large, so it does not add to the loop's share at 1 MHz. The record now prints both at 1 MHz: 33.7 to 44.6 dB frozen and 17.2 to 22.6 dB of loop, within 1.5 to 5.3 dB of the PSRR there. The model stays 10 dB above the probe of a similar core, which is named as an open point in doc/ldo_model.rst.
     - Pending ``ldo_cascode:spec:psrr``, run first at ss_hot_lowbias and ss_hot_fastrc.
   * - S.2
     - short_filter_resistor was listed as a miss before any bench measured it, and its small cost depends on a cancellation by the drive-rail path.
     - medium
     - The fault stays pending until the psrr bench gives PSRR with RF intact and shorted. The model's 1.7 dB is recorded in the pending row's reason.
     - The psrr split records RF intact and shorted at every corner (runs/ldo_core/psrr_split_*.txt). signoff's faults check catches the fault at one corner (LDO core of ldo_cascode, section The filter fault).
   * - S.3
     - VDRV's load left out the pull-up's diode (23 uA) and the NMOS sensor's mirror, so the pull-up margin fell to 0.02 V at ss_hot_fastrc.
     - medium
     - Every branch on VDRV is counted (the pull-up and its diode, three sensor branches, the boost's standing bias), and the VDRV pump is 2 x 24 pF. The pull-up keeps 0.05 to 0.25 V.
     - The HEADROOM table of the record. Pending ``ldo_cascode:spec:vout_min``.
   * - S.4
     - The quiescent total left out the pull-up's diode, the boost's standing bias and the rise of switching current with VIN, and the bleeder overran its budget line.
     - medium
     - All three are counted, with half the switching scaled by VIN. The model gives 182 uA at 1.5 V and 165 uA at 3.6 V, 18 uA under the row. The bleeder's 80 uA is kept for phase margin (runs/model/study_bleeder.txt).
     - Pending ``ldo_cascode:spec:iq``.
   * - S.5
     - The phase margin was 1 degree over the row, and the kick capacitors on the gate and Z were missing from the loop.
     - medium
     - The loop had one quantum's capacitor on each node, and now has all four. The kick swing was raised to 2.0 V so that the capacitors are smaller, which gives 45.7 degrees (runs/model/study_kick.txt).
     - Pending ``ldo_cascode:spec:phase_margin`` with the inner-loop injection at ff_cold_highbias.
   * - S.6
     - The kick rail had no reservoir, bias or area.
     - low
     - A 20 pF reservoir keeps four quanta from the 2.0 V swing within 5 %. It is counted in the area (195 033 um2 in all) and its regulator's bias in the boost's 4 uA of standing current.
     - The AREA table of the record. Pending ``ldo_cascode:spec:area``.

The review found sound: the VBST pump's 16.7 kOhm and the RF-shorted pole at 125 to 152 kHz, the quadrature arithmetic of the fault, the front-end sum, COUT of 176 pF at its highest corner, the hold times, the kick quantum against the small step's charge, MN_CASC in the substrate, regulation without a clock from about VIN = 3.2 V, and the absence of new stress at high VIN.

Review of the LDO core
----------------------

The core as built on the schematic differs from the plan in six points: the pull-up has no cascode, its load-adaptive share is 0.4 %, the NMOS sensor is self-cascoded in an isolbox, VO is a PMOS follower with 19 pF and a faster outer loop, the bias mirrors are plain long devices, and the benches walk to each corner by dc sweeps (doc/ldo_core.rst). The change was given with the locked specification and the plan and nothing else to one fresh review. It worked by reading and hand calculation, and ran a few single-device ngspice runs. Its findings follow, with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K.1
     - PSRR is 38.8 dB at ss_hot_fastrc, a locked corner, and misses at two more. The least lies at 0.5 to 0.9 MHz, just above the outer loop's crossing.
     - high
     - VDRV, whose ripple reached VO, is now charged from VINT (finding 30), and the outer loop crosses lower, at 66 to 167 kHz, with twice the capacitance at the amplifier's output. PSRR is 47.2 to 56.4 dB.
     - runs/ldo_core/psrr_schematic.txt. ``ldo_cascode:spec:psrr`` is pending until the block has a layout.
   * - K.2
     - The isolboxes' n-rings are not named. The bias diode's p-well sits on VO, and with its ring on VDRV about 0.3 pF against 19 pF would put -36 dB of VDRV on VO.
     - high
     - The rings belong on their own p-wells' nets or a quiet net, and never on VDRV. The schematic has no isolbox device (``ankpsr:tool:isolbox_junction``), so this is a rule for the layout. The VO follower's well is on VO, as the review asks.
     - ``ankpsr:layout:ldo_cascode``.
   * - K.3
     - The inner loop does not pass VSENSE, and the change did not say which probe gave 47.6 degrees.
     - high
     - The loop bench measures both probes at every load from 0 to 10 mA and at VIN 1.5 and 3.6 V, and pm_min_deg and pm_noload_deg are the lower of the two (doc/ldo_core.rst).
     - runs/ldo_core/loop_schematic.txt. Pending ``ldo_cascode:spec:phase_margin`` until the block has a layout.
   * - K.4
     - The replica's positive loop through VPG may still have a gain of 0.83 to 0.94 at low IBIAS by hand, and mismatch or triode could push it past one and latch VPG at VDRV. The adaptive current has no limit at start-up.
     - high
     - Not measured yet. Every point of the dc bench and the 30 mismatch samples at tt are valid states (row core_state, runs/ldo_core/dc_schematic.txt), which shows no latch at those points, but not the loop's margin.
     - ``ankpsr:review:replica_loop``.
   * - K.5
     - A dc temperature sweep followed by op in one ngspice run ran the op at 27 C, so the walk might not land on the corner.
     - medium
     - Every analysis after the walk is a new ngspice run whose header holds the corner's temperature, and each bench prints ``temp_c``, the temperature of its last analysis, read from the log.
     - The temp_c figure in runs/ldo_core/*_schematic.txt.
   * - K.6
     - VSW comes from a replica in the bench, not from the block's own regulator.
     - medium
     - Kept, because the LDO-core work asks for a bench source set from the replica calculation and never a servo on VINT. The regulator replaces it with the pumps.
     - ``ankpsr:pump``.
   * - K.7
     - IBIAS entered its diode through 300 kOhm of rhigh, which put the pin at 1.2 to 1.7 V at ss_cold, against a bandgap fed from VIN = 1.5 V.
     - medium
     - The resistor is removed. It only served the cascodes of the bias mirrors, which the core no longer has, and the pin now sits one VGS above VSS.
     - netlist/ldo_cascode.spice. A pin-voltage figure and the system bench are not written yet (``ankpsr:bandgap``).
   * - K.8
     - 19 pF on VO, 5 pF on VA (now 10 pF) and 2 x 10 pF of filter capacitors, two more isolboxes and 1.9 MOhm of rhigh may overrun the 24 000 um2 line of the amplifier and drive.
     - medium
     - The MIM is to be stacked over the drive's devices.
     - ``ldo_cascode:spec:area``.
   * - K.9
     - If the filtered gate of the VO follower's 2 uA had its capacitor on VSS, VDRV's ripple would become current into VO.
     - low
     - The capacitor is on VDRV (doc/ldo_core.rst).
     - netlist/ldo_cascode.spice.
   * - K.10
     - Undershoot, the release peak, start-up, iq, cout, soa and psrr_real_pump have no results for the changed drive.
     - medium
     - They follow with the boost, the core-closing work and the pumps.
     - The pending rows of each.
   * - K.11
     - With RF shorted PSRR moves by only 0.3 to 1.5 dB.
     - low
     - Recorded per corner. Since the sensors' bias change the short costs 6.3 to 11.9 dB and leaves 38.3 dB at ss_hot_lowbias, below the row at that corner only.
     - runs/ldo_core/psrr_split_*.txt and signoff's faults check.

The review found sound: dropping the pull-up's cascode (its own runs gave 1.4 to 1.9 uS of ripple current per volt of VDRV at 1 MHz, and the device stays saturated with 0.51 V across it), the sensors in isolboxes, VOUT's accuracy at the corners, and the plain long bias mirrors for DC.

Review of the drive-rail and rest-transient change
--------------------------------------------------

The change that charges VDRV from VINT (the bench's pump, the VINT pin, the doubled CA, the dc points either side of the knee, the gain margins and the loop bench's rest transient) was given with the locked specification and the plan and nothing else to one fresh review. It worked by reading and hand calculation and ran its own ngspice runs on copies of the tree, which are not committed; figures credited to the review's runs below come from those. Its findings follow, with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D.1
     - The bench's first VDRV pump was linear, VINT + VSWD behind its resistance, with a bench diode from VIN to VDRV standing in for the keeper. Wherever the keeper or a light load held VDRV above VINT + VSWD, the linear pump ran backwards and pushed current into VINT from ground, which no pump can do.
     - high
     - The pump only sources: a smooth max(0, (VINT + VSWD - VDRV) / R), drawn twice from VINT. The keeper diode is out of the bench (D.8).
     - benches/ldo_supplies.sp; every record in runs/ldo_core/ was remade with it.
   * - D.2
     - The rest transient passed marginal cores: with CZ at 0.23 of its value the kick rang with a damping near 0.02 in the review's run, yet came within 1 mV in 1.45 us, because the ring was smaller than the band.
     - high
     - rest_settled also needs five or fewer half cycles above a tenth of the largest deviation in each half (a damping of about 0.15 or less fails). The planted case small_z_cap draws CZ at a quarter of its area.
     - Row ``rest_settled``. small_z_cap at ss_hot_lowbias, 0.1 mA: eight swings and 0.87 us (runs/ldo_core/rest_small_z_cap.txt), and rest_settled is 0 at all 18 points (loop_small_z_cap.txt). signoff's faults check runs the case.
   * - D.3
     - The keeper diode held VDRV up at VIN = 3.6 V, where the pump idles, so the bench hid how little room the pull-up keeps below VDRV: without the diode VDRV - VPG was 0.328 V at ss_cold, VIN = 3.6 V and 10 mA in the review's run, and no figure showed it.
     - medium
     - The keeper is out of the bench, and the dc bench prints pullup_room_v, the least VDRV - VPG over all its points.
     - pullup_room_v is 0.310 V or more at all nine corners, least at ss_cold_highbias, and 0.338 V at ss_cold (runs/ldo_core/dc_schematic.txt). No row bounds it.
   * - D.4
     - The 10 us settling limit can fail a good core whose outer loop is slower: in the review's runs CA at 20 pF settled in 9.56 us and at 30 pF in 12 us, with more phase margin, not less.
     - medium
     - None in this change. The work that lowers the outer loop's crossing at light load (the core-current issue) meets the limit as it stands and must show its settling figure.
     - Not run here beyond the review's runs, which are not committed. The intact core settles within 4.72 us (runs/ldo_core/loop_schematic.txt).
   * - D.5
     - Kicks only at 0, 0.1 and 10 mA, and never released, left the middle loads and the falling edge unseen.
     - medium
     - The kick is given at all six loads of the loop bench, held 20 us and released, and each half is judged against its own end value.
     - runs/ldo_core/loop_schematic.txt (rest_settle_us and rest_swings are the worst of twelve halves a point).
   * - D.6
     - The inner loop's gain margin is only 7.5 to 13 dB at some loads in the review's runs, and the inner loop is conditionally stable: its phase passes -180 degrees below its crossover, so a cut in its gain could make it oscillate, and no figure showed how much.
     - medium
     - The loop bench prints each loop's least gain margin and gr_db, the least gain-reduction margin. No row of the specification bounds either, so they are printed, not judged. The core is not changed here.
     - Inner gain margin 9.8 dB or more, outer 12.0 dB or more, gain-reduction margin 8.7 dB or more, the inner loop's at 0 mA (runs/ldo_core/loop_schematic.txt). The rest transient shows at most three swings.
   * - D.7
     - Doubling CA costs the load step and area: in the review's step run without a boost at ss_hot_lowbias the undershoot stayed at 653 mV, the release peak rose from 1.3041 to 1.3123 V, the settling after the step from 7.65 to 8.49 us and after the release from 13.6 to 16.6 us, VA slews half as fast, and the second capacitor adds 3329 um2 of MIM.
     - medium
     - Kept, because with 5 pF phase_margin at VIN = 3.6 V falls below 45 degrees at three corners (runs/ldo_core/loop_ca5p_3v6.txt). The boost work sees the cost in its step bench.
     - The review's step runs are not committed. ``ldo_cascode:spec:undershoot``, ``ldo_cascode:spec:area``.
   * - D.8
     - Above the knee VSWD = 3.6 V - VIN follows VIN, so VDRV carries VIN's ripple again; in the review's runs PSRR at ss_hot_fastrc was 44.4 dB at 1.9 V and 43.5 dB at 2.5 V, and with the keeper diode 40.3 dB at 3.6 V against 63.3 dB without it.
     - medium
     - The psrr bench is also run at VIN = 1.9, 2.5, 3.0 and 3.6 V, outside the row. The keeper must stay off while the clock runs.
     - 42.2 dB or more at all nine corners and those four VINs, least at ss_hot_fastrc and 3.0 V (runs/ldo_core/psrr_high_vin.txt). ``ankpsr:review:keeper_clock`` for the keeper.
   * - D.9
     - The bench's pump has 2 x 24 pF against the plan's 2 x 18 pF, and the drive draws 124 to 142 uA from VINT at 10 mA in the review's runs, so the bench's VDRV is stiffer than the plan's pump would make it.
     - low
     - The bench keeps 2 x 24 pF as a stated assumption (doc/ldo_core.rst); the pump work sizes CFLY against VDRV's drop and the drive's current.
     - ``ankpsr:pump``.
   * - D.10
     - Some figures in doc/ldo_core.rst named no run that made them, and the comparison of the rest transient with the loop bench held only at 0 mA: at 0.1 mA the ringing is read at 0.49 of the inner loop's crossover.
     - low
     - The sections that this change touched name the run of each figure, or say that the run is not committed. The 0.1 mA case is written as a test and marked as an expected failure.
     - tests/test_ldo_rest_check.py, runs/ldo_core/rest_check_ss_hot_lowbias_0.0001.txt, ``ankpsr:miss:rest_check_light_load``.
   * - D.11
     - vdrv_max_v was taken at the dc bench's few VIN points, while VDRV peaks at the knee at 0 mA, between them.
     - low
     - The dc bench sweeps VIN from 1.80 to 1.95 V by 10 mV at 0 mA and adds VIN = 3.3 V to its load points.
     - vdrv_max_v 3.506 to 3.557 V (runs/ldo_core/dc_schematic.txt).
   * - D.12
     - The VINT probe pin and the planted cases on Z are not in the plan's tables of pins and faults.
     - low
     - The plan is not the project's to edit; the closing note of this work names the gap.
     - Not covered in the plan.


Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L.1
     - A full 10 to 0.1 mA release left VOUT in a limit cycle at 18 of 36 points.
     - high
     - Sensors' bias filter 10 to 1 pF, its top and bottom currents equal.
     - Row ``release_settled``, met at all 36 (runs/ldo_core/release_schematic.txt).
