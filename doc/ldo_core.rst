LDO core of ldo_cascode
=======================

The core regulates VOUT to 1.2 V behind ``cascode_filter``. It is drawn at transistor level from kit devices only, in ``xschem/ldo_cascode.sch`` (written by ``make netlist`` from ``layout/ldo_cascode.toml`` and ``templates/ldo_cascode.sch.j2``), and its netlist is ``netlist/ldo_cascode.spice``. It has no layout yet, so every row below is judged on the schematic. The pumps, the level shifter, the keeper and the transient boost are not in the block yet, and the benches drive VBST, VSW and VDRV.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Direction
     - Use
   * - VIN
     - supply
     - 1.5 to 3.6 V input supply
   * - VSS
     - ground
     - substrate and return
   * - VOUT
     - output
     - 1.2 V rail, 0 to 10 mA
   * - VSENSE
     - input
     - feedback sense, tied to VOUT at the load
   * - VREF
     - input
     - 0.6 V from the bandgap
   * - IBIAS
     - input
     - 0.7 to 1.3 uA into the pin
   * - VBST
     - probe
     - pump output and filter input, open in use
   * - VSW
     - probe
     - VBST pump's driver rail, open in use
   * - VDRV
     - probe
     - gate-drive rail with CDRV, open in use
   * - VINT
     - probe
     - MN_CASC's source, the core's supply and the VDRV pump's input, open in use

Circuit
-------

The pass device is an sg13_hv_nmos source follower, 10 mm at L = 0.45 um (20 x 50 fingers of 10 um), with its drain on VINT and its p-well body on VOUT in an isolbox. Its gate VPG is held by a buffered class-AB drive that runs from VDRV.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - What it is
   * - Buffer and pull-up
     - An hv PMOS source follower (200/0.45 um) from Z onto VPG, and a PMOS pull-up (200/1 um) from VDRV into VPG. The pull-up carries 10 uA from IBIAS plus 0.4 % of the pass current, taken from a 1:1000 replica of the pass device through a 1 MOhm, 2.4 pF filter whose capacitor sits on VDRV.
   * - Class-AB sensors
     - An NMOS and a PMOS common-gate device with their sources on VOUT. The NMOS sensor is a self-cascoded pair (20/2 um under 160/0.45 um) in its own isolbox, so its drain does not follow VDRV, and it reaches Z through a PMOS mirror from VDRV. The PMOS sensor (20/0.45 um) reaches Z through an NMOS mirror.
   * - Sensor bias
     - Diodes of the same kinds put the sensors' gates at VBN and VBP around the reference VO. Their currents are 0.1 uA plus 0.07 % of the pass current, from a 1:1430 replica, filtered through 1 MOhm against 1 pF on VDRV. The top and bottom currents are equal, so the bias puts no current into VO.
   * - Z
     - The integrating node between the sensors' mirrors and the buffer, with 3 pF.
   * - Outer amplifier
     - A PMOS pair (8/4 um) on 4 uA at IBIAS = 1 uA, from VDRV, with an NMOS mirror load and 10 pF at its output VA (two cap_cmim of 57.7 x 57.7 um). A PMOS follower (10/1 um) carries VA onto VO, the sensors' reference, which has 19 pF. The follower runs on a fixed 2 uA from a gate filtered through 1 MOhm against 10 pF on VDRV.
   * - Bias
     - IBIAS into an NMOS diode of L = 16 um, so the pin sits one VGS above VSS. Mirrors of L = 16 um feed the amplifier's tail, the pull-up's base and the sensors' base.
   * - Divider
     - rppd, 600 kOhm and 600 kOhm, with 1 pF of cap_cmim across the upper resistor.
   * - Bleeder, COUT, CDRV
     - 15 kOhm of rppd (80 uA). COUT is 24 000 um2 of sg13_hv_nmos gate under 40 000 um2 of cap_cmim, CDRV 12 000 um2 of gate under 15 000 um2 of cap_cmim.

The inner loop runs from VOUT through the sensors, Z and the buffer to VPG and back through the pass device. It does not pass VSENSE. The outer loop runs from VSENSE through the divider, the amplifier and VO to the sensors' reference, and sets VOUT's DC accuracy.

Several parts differ from the hand-sized start (doc/ldo_model.rst), each for a reason found on the schematic:

- The pull-up and the Z mirror have no cascode. With a cascode the pull-up's lower device fell into triode at ss_cold, where VDRV stands only 0.5 V above VPG, and the operating point could not be found. The pull-up's current ripple from VDRV matters little, because VPG is held by the buffer (about 60 Ohm from VPG to VOUT at 1 MHz).
- The load-adaptive pull-up is 0.4 % of the pass current, not 0.8 %. The replica forms a positive loop through VPG, and at 0.8 % its gain came close to one.
- The NMOS sensor and its diode sit in isolboxes. With their bodies on VSS the sensors' gate stood at 2.2 to 2.4 V, too close to VDRV for the top current source.
- VO is a PMOS follower with 19 pF, not the amplifier's output. Loaded by the sensors' bias network, the amplifier's gain was only 15 and the outer loop gave 17 dB, and without the capacitor VO carried VDRV's ripple onto VOUT.
- The amplifier's output has 10 pF, not 5 pF. With VDRV charged from VINT, VDRV at VIN = 3.6 V is VINT less the pump's drop, 2.34 V at ss_hot_lowbias and 10 mA (psrr_high_vin record), and with 5 pF the outer loop's margin at 0.1 mA and VIN = 3.6 V fell to 44.1 to 47.3 degrees, below the row's 45 degrees at three corners (runs/ldo_core/loop_ca5p_3v6.txt). With 10 pF it is 59.6 degrees or more there (loop record). The outer loop now crosses at 60 to 158 kHz at 10 mA, nearer the plan's 30 to 55 kHz. The cost is on the load step: in the review's step run without a boost at ss_hot_lowbias, which is not committed, the release peak rose from 1.3041 to 1.3123 V and the settling after the step from 7.65 to 8.49 us, VA slews half as fast, and the second capacitor adds 3329 um2 of MIM (design review, D.7).
- The sensors' bias follows the pass current within about 1 us (1 MOhm against 1 pF), and its top and bottom currents are equal. With 10 pF it lagged a full load release by tens of microseconds. The inner loop's crossover follows the sensors' bias while the pass device's pole follows the load, so for that time the loop had almost no phase margin, and its ring grew into a limit cycle that the replicas then kept up (section Full load release). With the bias this fast, a top current 1.5 times the bottom one would carry every change of the bias into VO through the follower. With CSF at 1 pF and that ratio kept, the release bench passed at all 36 points, but PSRR at ss_hot_lowbias fell from 47.3 to 42.9 dB and the rest transient needed up to 7.2 us and five swings (runs/ldo_core/release_csf1_psn30.txt, psrr_csf1_psn30.txt, loop_csf1_psn30.txt). With equal currents the follower runs on its fixed 2 uA.

Benches
-------

``benches/ldo_bench.py`` is a command bench that signoff runs once for each corner (``dc``, ``psrr`` and ``loop`` in signoff/ldo_cascode.toml). The bench circuit is ``benches/ldo_supplies.sp``:

- VBST is VIN + VSW behind 1/(2 fclk CFLY) with 2 x 3 pF, so VIN's ripple reaches VBST whole.
- VSW is set per corner from a 1:100 replica of MN_CASC at 10.08 mA and 0.1 V of VDS, by Newton steps at VIN = 1.5 V, then held and folded back to 3.6 V - VIN. It never servos on the block's VINT.
- VDRV is VINT + VSWD behind 1/(2 fclk CFLY) with 2 x 24 pF, with VSWD = min(VINT, 3.6 V - VIN), and the pump draws its load twice from VINT through the VINT pin. Below the knee (VIN of about 1.85 V) it doubles VINT, the rail that MN_CASC has already filtered. Above it VDRV stays below 3.6 V by VIN - VINT at every load (design review, findings 30 to 32). The pump only sources: its current is a smooth max(0, (VINT + VSWD - VDRV) / R), because a pump driven past its open-circuit voltage delivers nothing, while a linear model would run backwards and push current into VINT (design review, D.1). The 2 x 24 pF, against the plan's 2 x 18 pF, is the bench's assumption until the pump work sizes CFLY (design review, D.9).
- VDRV has no keeper in the bench. The plan's keeper from VIN serves the mode without a clock, and with the clock running it must stay off: with the first form of the bench pump, a bench diode from VIN to VDRV carried VIN's ripple onto VDRV at VIN = 3.6 V and took PSRR there to 40.3 dB at ss_hot_fastrc in the review's run, which is not committed, against 63.3 dB without it (runs/ldo_core/psrr_high_vin.txt; design review, D.8). The keeper is built with the pump (``ankpsr:review:keeper_clock``).
- The load is a current sink that gives way below 0.1 V.

From scratch, Newton failed or converged to wrong states at the cold and slow corners, as the kit notes warn. The bench therefore starts at 27 C from a generic .nodeset, at 10 mA or a lighter load, walks to the corner's load, temperature and IBIAS by dc sweeps, sets VSW, and then walks VIN and the load. Each analysis starts from a .nodeset of the state it reached, written from an ASCII raw file. Each point of the dc bench is checked for a conducting, unlatched state, which the row ``core_state`` of our own judges.

- dc: VIN swept from 1.5 to 3.6 V by 50 mV at 10 mA, then 0, 0.1, 1 and 10 mA at VIN 1.5, 1.8, 1.9, 2.5, 3.0, 3.3 and 3.6 V, then VIN from 1.80 to 1.95 V by 10 mV at 0 mA, across VDRV's fold-back knee, where VDRV peaks (design review, D.11). VIN = 1.8 and 1.9 V lie either side of the knee at every load. Over all these points the bench prints VOUT's extremes, the least state margin, vdrv_min_v and vdrv_max_v, and pullup_room_v, the least VDRV - VPG, the room that the pull-up has left to its rail (design review, D.3).
- psrr: ac from 10 Hz to 20 MHz at VIN = 1.5 V and 10 mA. The least rejection from 10 Hz to 1 MHz is psrr_min_db.
- loop: at 0, 0.1, 0.3, 1, 3 and 10 mA. The outer loop is probed by a voltage source between VOUT and VSENSE. The inner loop is broken by moving the sensors' sources and p-wells from VOUT to a net of their own, in the netlist that signoff hands the bench, with a probe source between the two (design review, finding 10). The phase margin at each load is the lower of the two, taken at the worst downward crossing of unity. Each loop's gain margin is printed beside it, the least -20 log abs(T) where T crosses the negative real axis with abs(T) below one. A crossing with abs(T) above one lies below the crossover and makes the loop conditionally stable, so it is left out. Where no such crossing exists up to 1 GHz, no gain margin is printed. Where the phase does pass -180 degrees with abs(T) above one, the least 20 log abs(T) there is the gain-reduction margin: how far the loop's gain may fall, at a lighter bias or while a stage slews, before that conditionally stable point oscillates (design review, D.6). ``signoff sim`` prints the first 30 figures of a point, so the bench leads with its summaries: pm_min_deg, pm_noload_deg, the rest transient's figures, each loop's least gain margin over the loads (gm_outer_db, gm_inner_db) and gr_db, the least gain-reduction margin of both loops at every load, then each load's two phase margins and the inner loop's gain margin.
- rest transient, in the loop bench: at each of the six loads the load steps up by 10 % of itself (10 uA at 0 mA) in 10 ns, 1 us into a 41 us run from the operating point, is held for 20 us and steps back at 21 us. Each half is judged against VOUT's value at its own end. Its settling time is the latest time after the edge at which VOUT stood more than 1 mV from that value, and its swings are the half cycles of VOUT about that value that reach a tenth of the largest deviation. rest_settle_us is the latest settling time and rest_swings the most swings over the twelve halves. rest_settled is 1 only when the settling time is 10 us or less, so VOUT stays within 1 mV for the last 10 us of each half, and the swings are five or fewer. A damped pair whose extremes fall by r a half cycle has 1 + floor(ln 0.1 / ln r) swings, so five pass a damping ratio down to about 0.18 and six fail one below about 0.145. The count sees a fast, lightly damped ring that the 1 mV band misses (design review, D.2). The row ``rest_settled`` of our own holds the figure at 1 at both VIN ends.
- release: from 0.1 mA the load steps to 10 mA in 100 ns at 20 us, is held to 120 us and falls back to 0.1 mA in 100 ns, in a 420.1 us run at VIN = 1.5, 1.8, 2.5 and 3.6 V. The load is the bench's own sink, so it gives way below 0.1 V as the dc load does. VOUT must lie within the specification's 1.164 to 1.236 V from 200 us after the load last moved to the end of the run, and ``settled`` is 1 only then. The bench prints VOUT's extremes over that window (late_vout_min_v, late_vout_max_v) and outside_until_us, the last time after the release at which VOUT stood outside the band. The row ``release_settled`` of our own holds the figure at 1 at all four VIN.

``benches/ldo_release_check.py`` runs the release bench at one corner and the same four VIN twice more, outside sign-off: released to 0 mA, where only the bleeder loads VOUT and the pass device's pole is lowest, and released to 0.1 mA behind a VDRV pump of 2 x 18 pF, the plan's flying capacitors, in place of the bench's 2 x 24 pF.

The loop bench finds the three sensors by their instance names, so the inner-loop split works on the schematic only. An extracted netlist renumbers devices, and the bench then fails rather than skip the split.

Results on the schematic
------------------------

The figures come from ``make core-runs``: runs/ldo_core/dc_schematic.txt, psrr_schematic.txt and loop_schematic.txt (``signoff sim`` with ``--schematic``).

.. list-table::
   :header-rows: 1

   * - Corner
     - vout_min (V)
     - vout_max (V)
     - psrr_min_db
     - least at
     - pm_min_deg 1.5 / 3.6 V
     - pm_noload_deg 1.5 / 3.6 V
     - rest_settle_us 1.5 / 3.6 V
     - rest_swings 1.5 / 3.6 V
   * - tt
     - 1.2028
     - 1.2029
     - 52.4
     - 317 kHz
     - 60.3 / 62.5
     - 59.4 / 58.2
     - 0.44 / 0.59
     - 3 / 2
   * - ss_cold
     - 1.2047
     - 1.2049
     - 53.2
     - 178 kHz
     - 63.4 / 62.9
     - 63.5 / 58.2
     - 0.40 / 0.64
     - 3 / 2
   * - ss_hot_fastrc
     - 1.2023
     - 1.2024
     - 47.4
     - 224 kHz
     - 59.1 / 61.3
     - 57.2 / 57.2
     - 0.52 / 2.26
     - 2 / 2
   * - ff_hot
     - 1.1994
     - 1.1995
     - 49.3
     - 563 kHz
     - 56.6 / 61.2
     - 54.8 / 55.0
     - 0.51 / 2.23
     - 3 / 2
   * - ff_cold_slowrc
     - 1.2021
     - 1.2022
     - 56.2
     - 252 kHz
     - 60.9 / 63.4
     - 61.5 / 58.5
     - 0.38 / 0.59
     - 3 / 2
   * - ss_hot_lowbias
     - 1.2005
     - 1.2006
     - 46.6
     - 126 kHz
     - 58.0 / 59.6
     - 57.8 / 53.6
     - 2.66 / 4.11
     - 2 / 2
   * - ff_hot_lowbias
     - 1.1982
     - 1.1983
     - 50.1
     - 100 kHz
     - 60.8 / 60.3
     - 58.3 / 54.3
     - 3.19 / 4.72
     - 2 / 2
   * - ss_cold_highbias
     - 1.2069
     - 1.2072
     - 52.4
     - 447 kHz
     - 59.4 / 64.0
     - 58.7 / 59.1
     - 0.24 / 0.33
     - 3 / 2
   * - ff_cold_highbias
     - 1.2036
     - 1.2037
     - 54.5
     - 563 kHz
     - 56.5 / 62.9
     - 56.3 / 57.1
     - 0.24 / 0.31
     - 3 / 2

VOUT stays within 1.1982 to 1.2072 V, and every point of the dc bench is a valid state. The 30 mismatch samples at tt give 1.187 to 1.215 V (same dc record). PSRR is 46.6 to 56.2 dB, so the row holds with 6.6 dB of margin at its worst corner, ss_hot_lowbias. phase_margin holds 56.5 degrees or more and phase_margin_noload 53.6 degrees or more. After every kick and release VOUT is within 1 mV by 4.8 us, with two or three swings, against the row's 10 us and five. The stretch figure psrr_10meg_db is 19.9 to 32.3 dB against 46 dB, because COUT alone holds VOUT there.

At light load the kick rings near the inner loop's crossover, with a damping of 0.56 to 0.63 at ss_hot_lowbias (section Rest transients).

VDRV and the pull-up's room over every point of the dc bench, the knee sweep included (dc record):

.. list-table::
   :header-rows: 1

   * - Corner
     - vdrv_min_v
     - vdrv_max_v
     - pullup_room_v
   * - tt
     - 2.373
     - 3.534
     - 0.507
   * - ss_cold
     - 2.313
     - 3.542
     - 0.338
   * - ss_hot_fastrc
     - 2.313
     - 3.525
     - 0.440
   * - ff_hot
     - 2.443
     - 3.524
     - 0.720
   * - ff_cold_slowrc
     - 2.444
     - 3.541
     - 0.618
   * - ss_hot_lowbias
     - 2.341
     - 3.557
     - 0.469
   * - ff_hot_lowbias
     - 2.471
     - 3.557
     - 0.749
   * - ss_cold_highbias
     - 2.287
     - 3.506
     - 0.310
   * - ff_cold_highbias
     - 2.417
     - 3.506
     - 0.589

VDRV reaches at most 3.557 V (ss_hot_lowbias), so it stays below 3.6 V. The pull-up keeps 0.310 V or more from VDRV (ss_cold_highbias). The 80 uA bleeder covers the pass device's leakage at 125 C, since VOUT stays at or below 1.2024 V at every point of the hot corners, and it holds the margin at 0 mA. Each bench prints temp_c, the temperature of its last analysis, which is the corner's at every corner.

Gain margins, gain-reduction margins and crossover (loop record):

.. list-table::
   :header-rows: 1

   * - Corner
     - gm_outer_db 1.5 / 3.6 V
     - gm_inner_db 1.5 / 3.6 V
     - gr_db 1.5 / 3.6 V
     - outer crossover at 10 mA, 1.5 V (kHz)
   * - tt
     - 14.6 / 12.7
     - 11.3 / 13.4
     - 10.5 / 9.6
     - 100
   * - ss_cold
     - 16.1 / 13.3
     - 11.8 / 14.7
     - 11.4 / 10.0
     - 84
   * - ss_hot_fastrc
     - 13.8 / 12.4
     - 11.8 / 13.1
     - 9.9 / 9.2
     - 103
   * - ff_hot
     - 13.3 / 12.0
     - 10.6 / 11.9
     - 9.6 / 8.9
     - 108
   * - ff_cold_slowrc
     - 16.0 / 13.1
     - 10.6 / 13.3
     - 11.3 / 9.9
     - 89
   * - ss_hot_lowbias
     - 14.2 / 12.2
     - 11.2 / 12.8
     - 9.7 / 8.7
     - 70
   * - ff_hot_lowbias
     - 14.5 / 12.7
     - 11.4 / 12.8
     - 9.9 / 9.0
     - 60
   * - ss_cold_highbias
     - 14.8 / 12.7
     - 11.0 / 13.8
     - 10.8 / 9.8
     - 148
   * - ff_cold_highbias
     - 14.5 / 12.4
     - 9.8 / 12.4
     - 10.6 / 9.6
     - 157

The inner loop has 9.8 dB or more of gain margin and the outer loop 12.0 dB or more. The least gain-reduction margin, 8.7 to 11.4 dB, is the inner loop's at 0 mA. In a study run at ss_hot_lowbias, VIN = 3.6 V, and tt, VIN = 1.5 V (not committed), its phase passes -180 degrees there at 119 and 205 kHz, below its crossover, where the outer loop acts, with abs(T) of 2.7 and 3.4. At 10 mA the inner loop's own such point lies at 390 and 580 kHz with about 22 dB in the same run. A bias that cut the inner loop's gain by 8.7 dB at 0 mA would make it oscillate there. No row of the specification bounds a gain margin; the figures are printed so that a later change that erodes them is seen (design review, D.6). The sensors' bias change took 0.7 dB off the least gain-reduction margin, which was 9.4 dB before it.

Operating points at 10 mA and VIN = 1.5 V (psrr record):

.. list-table::
   :header-rows: 1

   * - Corner
     - VINT (V)
     - VG (V)
     - VDRV (V)
     - VPG (V)
     - VDRV - VPG (V)
     - VBN (V)
     - VO (V)
   * - tt
     - 1.399
     - 2.341
     - 2.537
     - 1.893
     - 0.644
     - 1.923
     - 1.204
   * - ss_cold
     - 1.399
     - 2.439
     - 2.557
     - 2.000
     - 0.557
     - 2.018
     - 1.205
   * - ss_hot_fastrc
     - 1.399
     - 2.377
     - 2.525
     - 1.902
     - 0.623
     - 1.896
     - 1.205
   * - ff_hot
     - 1.399
     - 2.227
     - 2.517
     - 1.754
     - 0.763
     - 1.794
     - 1.203
   * - ff_cold_slowrc
     - 1.399
     - 2.287
     - 2.545
     - 1.854
     - 0.690
     - 1.917
     - 1.203
   * - ss_hot_lowbias
     - 1.399
     - 2.377
     - 2.553
     - 1.900
     - 0.653
     - 1.894
     - 1.203
   * - ff_hot_lowbias
     - 1.399
     - 2.227
     - 2.545
     - 1.753
     - 0.792
     - 1.793
     - 1.202
   * - ss_cold_highbias
     - 1.399
     - 2.439
     - 2.531
     - 2.003
     - 0.528
     - 2.020
     - 1.208
   * - ff_cold_highbias
     - 1.399
     - 2.287
     - 2.518
     - 1.856
     - 0.662
     - 1.918
     - 1.205

VINT sits 0.1 V below VIN at every corner, as the VSW replica sets it. The pull-up keeps 0.53 V or more from VDRV at this point, and VDRV is 2.52 to 2.56 V.

PSRR above the knee
-------------------

The psrr row is measured at VIN = 1.5 V. ``make core-runs`` also runs the psrr bench at VIN = 1.9, 2.5, 3.0 and 3.6 V (runs/ldo_core/psrr_high_vin.txt):

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN 1.9 V (dB)
     - 2.5 V
     - 3.0 V
     - 3.6 V
   * - tt
     - 45.9
     - 45.0
     - 44.1
     - 66.2
   * - ss_cold
     - 46.1
     - 45.3
     - 44.2
     - 65.1
   * - ss_hot_fastrc
     - 44.1
     - 43.2
     - 42.2
     - 64.0
   * - ff_hot
     - 45.2
     - 44.3
     - 43.5
     - 65.4
   * - ff_cold_slowrc
     - 47.6
     - 46.8
     - 45.8
     - 68.0
   * - ss_hot_lowbias
     - 44.3
     - 43.4
     - 42.5
     - 63.6
   * - ff_hot_lowbias
     - 46.1
     - 45.1
     - 44.3
     - 67.6
   * - ss_cold_highbias
     - 44.9
     - 44.1
     - 43.0
     - 63.0
   * - ff_cold_highbias
     - 46.2
     - 45.5
     - 44.6
     - 65.3

Above the knee VSWD = 3.6 V - VIN follows VIN, so VDRV carries VIN's ripple again, and the least PSRR falls with VIN to 42.2 dB at ss_hot_fastrc and 3.0 V, 2.2 dB above 40 dB. At 3.6 V VSWD is zero, VBST is held at 3.6 V, MN_CASC takes about 1.1 V, VDRV is VINT less the pump's drop, and PSRR is 63.0 to 68.0 dB. No row of the specification asks for PSRR above 1.5 V; the record shows what the fold-back costs (design review, D.8).

The drive rail from VINT
------------------------

Before the drive rail moved to VINT, VDRV was VIN + VSWD, with 30 % of VIN's ripple left on VSWD by its regulator, and PSRR was 38.8 to 42.3 dB. VDRV's ripple reached the sensors' reference and the bias sources, and it was the limit (design review, finding 30). Fed from VINT, VDRV carries only what MN_CASC lets through. Together with the doubled capacitance at the amplifier's output, the least PSRR rose from 38.8 to 42.3 dB (the psrr record of commit b3be635) to 47.2 to 56.4 dB, and phase_margin at VIN = 1.5 V from 49.0 to 54.6 degrees to 52.3 to 60.3 degrees (the records of commit 6b50643). With the sensors' bias change that followed, PSRR is 46.6 to 56.2 dB and phase_margin at VIN = 1.5 V is 56.5 to 63.4 degrees (psrr and loop records). At VIN = 3.6 V the swing is zero and VDRV falls to VINT less the pump's drop, which cost the outer loop its margin at light load until CA was doubled (section Circuit).

MN_CASC's VDS
-------------

With VDRV fed from VINT, the VSW replica's accuracy now sets the PSRR row, because a smaller VDS takes MN_CASC toward triode and passes more of VIN onto VINT. ``benches/ldo_psrr_split.py ss_hot_fastrc --vds`` runs the psrr bench with the replica's VDS target moved (runs/ldo_core/psrr_vds_ss_hot_fastrc.txt):

.. list-table::
   :header-rows: 1

   * - VDS target (mV)
     - VIN - VINT (mV)
     - psrr_min_db
   * - 100
     - 101.3
     - 47.4
   * - 85
     - 86.3
     - 45.5
   * - 75
     - 76.2
     - 44.1
   * - 60
     - 61.1
     - 41.9
   * - 50
     - 51.0
     - 40.6
   * - 40
     - 40.8
     - 39.3
   * - 30
     - 30.7
     - 38.3

VIN - VINT lies 1.3 mV above the target because the VDRV pump's load, drawn twice from VINT, flows through MN_CASC but not through the replica. The row holds down to about 45 mV of VDS at the worst corner, so the VSW regulator may lose up to about 55 mV of its 100 mV target, by replica mismatch, offset or load, before the PSRR row fails. The pump issue's VSW regulator is sized to that.

PSRR split
----------

``benches/ldo_psrr_split.py`` runs the psrr bench four times at one corner: intact, with VBST free of VIN's ripple, with the pass gate frozen by 1 F to VSS, and with RF shorted as the fault does. ``make core-runs`` keeps one record a corner in runs/ldo_core/psrr_split_*.txt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Intact (dB)
     - VBST free of ripple
     - Pass gate frozen
     - RF shorted
     - RF shorted, least at
   * - tt
     - 52.4
     - 52.4
     - 29.4
     - 43.2
     - 126 kHz
   * - ss_cold
     - 53.2
     - 53.3
     - 30.6
     - 41.3
     - 100 kHz
   * - ss_hot_fastrc
     - 47.4
     - 47.5
     - 26.2
     - 40.4
     - 126 kHz
   * - ff_hot
     - 49.3
     - 49.3
     - 26.7
     - 43.0
     - 126 kHz
   * - ff_cold_slowrc
     - 56.2
     - 56.3
     - 31.0
     - 44.6
     - 100 kHz
   * - ss_hot_lowbias
     - 46.6
     - 46.9
     - 26.3
     - 38.3
     - 100 kHz
   * - ff_hot_lowbias
     - 50.1
     - 50.4
     - 26.9
     - 41.0
     - 80 kHz
   * - ss_cold_highbias
     - 52.4
     - 52.5
     - 30.3
     - 43.5
     - 159 kHz
   * - ff_cold_highbias
     - 54.5
     - 54.5
     - 30.8
     - 47.0
     - 159 kHz

VBST's ripple costs nothing measurable, because the 2 x 3 pF pump and CF keep it off VG above a few kHz. Freezing the pass gate costs 20.3 to 25.2 dB and moves the least to 178 Hz to 2.8 kHz, where VG still follows VIN through the filter, so the loop's hold on the gate carries the rejection. RF shorted costs 6.3 to 11.9 dB, and the least moves from 100 to 563 kHz down to 80 to 159 kHz, where the filter now matters more than VDRV's ripple.

While the core was being sized, dc runs at tt with VDRV free of ripple gave 65 dB at 1 MHz where the core gave 30 dB, so VDRV's ripple was the limit. Its largest path was VO: holding VO at ac ground gained 7 to 14 dB. The diode stack's current sources, the follower's bias and the NMOS sensor's drain each carried VDRV's ripple into the sensors' reference or into Z. Those runs were made on working copies of the netlist and are not committed. The steps that the committed design keeps are the self-cascoded NMOS sensor, the 19 pF on VO, and the VO follower's fixed bias from a gate filtered against 10 pF on VDRV. The sensors' bias filter, also 10 pF to VDRV at the time, is now 1 pF (section Circuit).

Rest transients
---------------

Two loop breaks do not prove the core stable (design review, finding 34), so the loop bench also kicks the load at each of its six loads and releases the kick 20 us later. With the intact core the latest of the twelve halves settles within 0.24 to 4.72 us, with two or three swings, at every corner and both VIN ends (loop record). The slowest cases, at the hot corners, are a slow return through about 1 mV after the dip, not a lasting ringing.

Two planted cases guard the row, each a patch to a copy of the tree that ``make fault-runs`` runs on the loop bench at every corner, and that signoff's faults check runs on the row:

- ``tests/faults/open_z_cap.patch`` leaves CZ, the 3 pF on Z, out of the schematic. The two loop breaks then read 63.4 to 70.5 degrees of phase_margin and 69.5 to 75.4 degrees at 0 mA, better than the intact core, and no inner-loop gain margin exists below 1 GHz. Yet VOUT never settles: every point has a half that is still more than 1 mV from its end value 20 us after its edge, with 322 to 690 swings, so rest_settled is 0 at all 18 points (runs/ldo_core/loop_open_z_cap.txt).
- ``tests/faults/small_z_cap.patch`` draws CZ at a quarter of its area. At ss_hot_lowbias, 0.1 mA and VIN = 1.5 V the kick then rings at 1.89 MHz with a damping of 0.096 and eight swings, yet comes within 1 mV in 0.87 us (runs/ldo_core/rest_small_z_cap.txt), so the 1 mV band alone passes that half and the count of swings fails it. Over the whole bench rest_settled is 0 at all 18 points (runs/ldo_core/loop_small_z_cap.txt). At ss_cold and VIN = 3.6 V every half settles within 0.49 us but one shows 15 swings, so there only the count fails the point. The loop breaks see this fault as well: phase_margin is missed at all 18 points and phase_margin_noload at 10.

``benches/ldo_rest_check.py`` compares the ringing after the kick with the loop bench at one operating point. It reads the ringing's frequency from the spacing of successive extremes and its damping from their decrement, converts the damping into the phase margin of a two-pole loop, and prints both loops' crossovers and margins beside it (runs/ldo_core/rest_check_ss_hot_lowbias_*.txt):

.. list-table::
   :header-rows: 1

   * - ss_hot_lowbias, VIN 1.5 V
     - Ringing
     - Damping
     - Margin from damping
     - Inner loop
     - Outer loop
   * - 0 mA
     - 131 kHz
     - 0.56
     - 56.2 degrees
     - 322 kHz, 59.4 degrees
     - 72 kHz, 57.8 degrees
   * - 0.1 mA
     - 276 kHz
     - 0.63
     - 61.3 degrees
     - 548 kHz, 64.8 degrees
     - 72 kHz, 63.4 degrees

At light load the ringing belongs to the inner loop, whose margin it gives within 4 degrees. The ringing frequency lies at 0.40 to 0.50 of the inner loop's crossover, because only two extremes stand above the floor at this damping and the outer loop's slow tail shifts the second. The unit test ``tests/test_ldo_rest_check.py`` repeats the 0 mA point and needs the two margins within 6 degrees, which a damping off by a factor of 2 would miss by 25 degrees or more. Its cases that also need the frequencies within a factor of 1.5 fail at 0 mA and at 0.1 mA, and are marked as expected failures and listed (``ankpsr:miss:rest_check_light_load``).

Full load release
-----------------

The release bench steps the load from 0.1 to 10 mA and back, each edge in 100 ns (section Benches). VOUT is back within 1.164 to 1.236 V at most 0.53 us after the release at every corner and all four VIN, and stays there, so release_settled is 1 at all 36 points (runs/ldo_core/release_schematic.txt):

.. list-table::
   :header-rows: 1

   * - Corner
     - outside_until_us 1.5 / 1.8 / 2.5 / 3.6 V
     - late VOUT (V)
   * - tt
     - 0.21 / 0.13 / 0.21 / 0.25
     - 1.2028 to 1.2028
   * - ss_cold
     - 0.03 / 0.03 / 0.03 / 0.15
     - 1.2047 to 1.2048
   * - ss_hot_fastrc
     - 0.26 / 0.25 / 0.27 / 0.31
     - 1.2024 to 1.2024
   * - ff_hot
     - 0.38 / 0.39 / 0.41 / 0.47
     - 1.1995 to 1.1995
   * - ff_cold_slowrc
     - 0.01 / 0.01 / 0.02 / 0.15
     - 1.2021 to 1.2021
   * - ss_hot_lowbias
     - 0.40 / 0.39 / 0.43 / 0.49
     - 1.2005 to 1.2005
   * - ff_hot_lowbias
     - 0.30 / 0.43 / 0.47 / 0.53
     - 1.1982 to 1.1983
   * - ss_cold_highbias
     - 0.01 / 0.01 / 0.01 / 0.03
     - 1.2069 to 1.2070
   * - ff_cold_highbias
     - 0.01 / 0.02 / 0.01 / 0.11
     - 1.2036 to 1.2037

The release check finds the same when the load falls to 0 mA and when VDRV's pump is the plan's 2 x 18 pF, whose 2.78 kOhm lets the drive's current pull VDRV further down than the bench's 2.08 kOhm. VOUT is back in the band within 0.91 us at all 72 points (runs/ldo_core/release_check_*.txt):

.. list-table::
   :header-rows: 1

   * - Corner
     - to 0 mA, outside_until_us 1.5 / 1.8 / 2.5 / 3.6 V
     - 2 x 18 pF pump, outside_until_us 1.5 / 1.8 / 2.5 / 3.6 V
   * - tt
     - 0.27 / 0.24 / 0.29 / 0.43
     - 0.21 / 0.12 / 0.21 / 0.25
   * - ss_cold
     - 0.05 / 0.04 / 0.05 / 0.31
     - 0.03 / 0.03 / 0.03 / 0.14
   * - ss_hot_fastrc
     - 0.46 / 0.43 / 0.49 / 0.57
     - 0.26 / 0.25 / 0.29 / 0.33
   * - ff_hot
     - 0.45 / 0.45 / 0.49 / 0.57
     - 0.40 / 0.39 / 0.43 / 0.47
   * - ff_cold_slowrc
     - 0.03 / 0.03 / 0.04 / 0.31
     - 0.01 / 0.02 / 0.02 / 0.15
   * - ss_hot_lowbias
     - 0.50 / 0.49 / 0.55 / 0.91
     - 0.41 / 0.39 / 0.43 / 0.49
   * - ff_hot_lowbias
     - 0.56 / 0.55 / 0.59 / 0.71
     - 0.44 / 0.43 / 0.47 / 0.55
   * - ss_cold_highbias
     - 0.03 / 0.04 / 0.03 / 0.23
     - 0.01 / 0.01 / 0.01 / 0.03
   * - ff_cold_highbias
     - 0.03 / 0.03 / 0.03 / 0.23
     - 0.01 / 0.01 / 0.01 / 0.11

After a release the pass current collapses at once, while the sensors' bias, filtered from a replica of the pass current, follows within about 1 us. Until it has, the inner loop crosses near the pass device's pole and rings for a few tenths of a microsecond, which is what outside_until_us measures. Two study runs, which are not committed, bound the margin. With equal bias currents and CSF at 4 or 6 pF, eight points of the release bench at six corners, five of which had failed on the earlier core, still settled, while at 10 pF four of them did not. And started from a state of the earlier core's limit cycle at tt and VIN = 2.5 V, with no load event, the present core settled to 1.2029 V within 50 us.

``tests/test_ldo_release.py`` compares the bench with second simulations at one point each. At tt and VIN = 1.5 V VOUT in the judged window must equal the dc operating point at 0.1 mA within 0.2 mV, and its last excursion outside the band must lie within 2 us of the release. On the core before the sensors' bias change (tests/cases/ldo_cascode_limit_cycle.spice), at tt and VIN = 2.5 V, the same case run outside this project gave VOUT from 0.835 to 1.990 V over 320 to 420 us, and the bench must find both extremes within 40 mV of those. It finds 0.819 and 1.992 V (the release record of commit fd849c7).

Comparison with the stage-1 model
---------------------------------

At one point each, with the tolerances that the model's record uses for the probes (3 dB and 10 degrees):

.. list-table::
   :header-rows: 1

   * - Figure
     - Model (runs/model/ldo_model.txt)
     - Bench
     - Difference
     - Within
   * - PSRR, ss_hot_lowbias, 10 mA
     - 51.8 dB
     - 46.6 dB
     - 5.2 dB
     - no, a miss
   * - Phase margin, ff_cold_highbias, 0.1 mA, VIN = 1.5 V
     - 45.7 degrees
     - 61.7 degrees (inner loop, the lower)
     - 16.0 degrees
     - no, a miss

The model still feeds VDRV from VIN + VSWD, holds the sensors' reference ideal, and evaluates the hand-sized start, while the schematic charges VDRV from VINT and has twice the amplifier's output capacitance. The pending row ``ankpsr:model_vs_ac`` keeps both misses.

The filter fault
----------------

With RF shorted the least PSRR falls to 38.3 to 47.0 dB (the psrr split records), 6.3 to 11.9 dB below the intact core, and below 40 dB at one corner, ss_hot_lowbias. The fault is planted as ``tests/faults/short_filter_resistor.patch`` and declared in signoff/ldo_cascode.toml with fails = "spec:psrr", and signoff's faults check catches it there on the schematic (38.28 dB at ss_hot_lowbias, one of nine corners outside). It is caught by 1.7 dB at a single corner, so a change that raises PSRR at ss_hot_lowbias by that much would let it through again. The sensors' bias change that brought it below the row was made for the full load release, and it cost the intact core 0.7 dB at that corner. Before it, the short left 40.3 dB there and the fault was a listed miss.

The fault draw
--------------

A draw of 16 device faults in ``ldo_cascode`` (seed 20261224, each device line equally likely, then one of open, short, half width or value, or double length) was run on the dc, psrr and loop benches of the core before this change, at tt. 8 were caught at tt, and 3 more by the loop bench at ff_hot. Of the five that no bench saw, XCZ open is now the planted case open_z_cap and is caught by rest_settled. The other four stand in signoff/pending as cases of our own, each with the bench that would see it:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Fault
     - What it did
     - Bench that would see it
   * - XPT, the amplifier's tail, at half width
     - the outer loop's crossover fell from 222 to 147 kHz, and no row moved
     - none yet; no row bounds the outer loop's crossover
   * - XCM, COUT's MOS part, at double length
     - COUT passed 200 pF
     - the cap bench (row cout)
   * - XCPT, the filter capacitor of the tail's gate, at half value
     - no figure moved by more than 0.02 dB
     - none known; the noise bench is the likeliest
   * - XRSF, the filter resistor of the sensors' bias, open
     - no row moved
     - the start-up bench

These were not rerun on the present core.

The isolbox
-----------

The pass device, the NMOS sensor and its diode sit in isolboxes in the design, but their netlists carry no isolbox device. signoff's LVS reads the isolbox as wells (doc/iso_nmos.rst) and refuses the kit's isolbox subcircuit in a schematic, so the p-well junctions to the isolation, about 4 pF on VOUT for the pass device, are in no simulated netlist. The pending row ``ankpsr:tool:isolbox_junction`` holds it.
