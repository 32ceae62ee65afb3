LDO core of ldo_cascode
=======================

The core regulates VOUT to 1.2 V behind ``cascode_filter``. It is drawn at transistor level from kit devices only, in ``xschem/ldo_cascode.sch`` (written by ``make netlist`` from ``layout/ldo_cascode.toml`` and ``templates/ldo_cascode.sch.j2``), and its netlist is ``netlist/ldo_cascode.spice``. It has no layout yet, so every row below is judged on the schematic. The pumps, the level shifter, the keeper and the transient boost are not in the block yet, and the benches drive VBST, VSW and VDRV.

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
     - Diodes of the same kinds put the sensors' gates at VBN and VBP around the reference VO. Their currents are 0.1 uA plus 0.07 % of the pass current, from a 1:1430 replica, filtered through 1 MOhm against 10 pF on VDRV. The top current is 1.5 times the bottom one, and the difference biases the VO follower.
   * - Z
     - The integrating node between the sensors' mirrors and the buffer, with 3 pF.
   * - Outer amplifier
     - A PMOS pair (8/4 um) on 4 uA at IBIAS = 1 uA, from VDRV, with an NMOS mirror load and 5 pF at its output VA. A PMOS follower (10/1 um) carries VA onto VO, the sensors' reference, which has 19 pF. The follower has a fixed 2 uA as well, from a gate filtered through 1 MOhm against 10 pF on VDRV.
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

Benches
-------

``benches/ldo_bench.py`` is a command bench that signoff runs once for each corner (``dc``, ``psrr`` and ``loop`` in signoff/ldo_cascode.toml). The bench circuit is ``benches/ldo_supplies.sp``:

- VBST is VIN + VSW behind 1/(2 fclk CFLY) with 2 x 3 pF, so VIN's ripple reaches VBST whole.
- VSW is set per corner from a 1:100 replica of MN_CASC at 10.08 mA and 0.1 V of VDS, by Newton steps at VIN = 1.5 V, then held and folded back to 3.6 V - VIN. It never servos on the block's VINT.
- VDRV is VIN + VSWD behind 2 x 24 pF, with 30 % of VIN's ripple on VSWD and the load drawn twice from VIN.
- The load is a current sink that gives way below 0.1 V.

From scratch, Newton failed or converged to wrong states at the cold and slow corners, as the kit notes warn. The bench therefore starts at 27 C from a generic .nodeset, at 10 mA or a lighter load, walks to the corner's load, temperature and IBIAS by dc sweeps, sets VSW, and then walks VIN and the load. Each analysis starts from a .nodeset of the state it reached, written from an ASCII raw file. Each point of the dc bench is checked for a conducting, unlatched state, which the row ``core_state`` of our own judges.

- dc: VIN 1.5, 1.8, 2.5, 3.0 and 3.6 V by 0, 0.1, 1 and 10 mA.
- psrr: ac from 10 Hz to 20 MHz at VIN = 1.5 V and 10 mA. The least rejection from 10 Hz to 1 MHz is psrr_min_db.
- loop: at 0, 0.1, 0.3, 1, 3 and 10 mA. The outer loop is probed by a voltage source between VOUT and VSENSE. The inner loop is broken by moving the sensors' sources and p-wells from VOUT to a net of their own, in the netlist that signoff hands the bench, with a probe source between the two (design review, finding 10). The phase margin at each load is the lower of the two, taken at the worst downward crossing of unity.

The bench finds the three sensors by their instance names, so the inner-loop split works on the schematic only. An extracted netlist renumbers devices, and the bench then fails rather than skip the split.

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
   * - tt
     - 1.2030
     - 1.2049
     - 40.6
     - 632 kHz
     - 51.9 / 50.6
     - 44.9 / 43.6
   * - ss_cold
     - 1.2049
     - 1.2071
     - 40.3
     - 563 kHz
     - 54.4 / 53.5
     - 47.4 / 46.5
   * - ss_hot_fastrc
     - 1.2026
     - 1.2049
     - 38.8
     - 632 kHz
     - 49.2 / 48.5
     - 42.4 / 41.8
   * - ff_hot
     - 1.1997
     - 1.2015
     - 40.3
     - 709 kHz
     - 49.0 / 47.6
     - 41.7 / 40.4
   * - ff_cold_slowrc
     - 1.2022
     - 1.2038
     - 42.3
     - 632 kHz
     - 54.6 / 52.6
     - 47.5 / 45.3
   * - ss_hot_lowbias
     - 1.2007
     - 1.2027
     - 39.0
     - 502 kHz
     - 49.1 / 48.1
     - 40.2 / 39.3
   * - ff_hot_lowbias
     - 1.1984
     - 1.2001
     - 41.6
     - 502 kHz
     - 49.9 / 48.3
     - 41.1 / 39.4
   * - ss_cold_highbias
     - 1.2072
     - 1.2097
     - 39.4
     - 796 kHz
     - 52.9 / 52.2
     - 47.2 / 46.7
   * - ff_cold_highbias
     - 1.2038
     - 1.2055
     - 41.1
     - 893 kHz
     - 52.2 / 50.9
     - 46.8 / 45.1

VOUT stays within 1.198 to 1.210 V, phase_margin holds 47.6 degrees or more and phase_margin_noload 39.3 degrees or more, and every point of the dc bench is a valid state. The 30 mismatch samples at tt give 1.187 to 1.217 V (same dc record). PSRR misses the 40 dB row at ss_hot_fastrc, ss_hot_lowbias and ss_cold_highbias, by at most 1.2 dB, and the row stays pending with 38.8 dB. The stretch figure psrr_10meg_db is 21.0 to 35.5 dB against 46 dB, because COUT alone holds VOUT there.

The 80 uA bleeder covers the pass device's leakage at 125 C, since VOUT stays at or below 1.205 V at 0 mA at the hot corners, and it holds the margin at 0 mA. The outer loop crosses at 135 to 349 kHz, and the inner loop's margin is 52 to 63 degrees at 10 mA. Each bench prints temp_c, the temperature of its last analysis, which is the corner's at every corner. The outer loop's margin is the lower one at light load.

Operating points at 10 mA and VIN = 1.5 V (psrr record):

.. list-table::
   :header-rows: 1

   * - Corner
     - VG (V)
     - VDRV (V)
     - VPG (V)
     - VDRV - VPG (V)
     - VBN (V)
     - VO (V)
   * - ss_cold_highbias
     - 2.439
     - 2.516
     - 2.005
     - 0.511
     - 2.040
     - 1.195
   * - ss_cold
     - 2.439
     - 2.542
     - 2.002
     - 0.540
     - 2.038
     - 1.192
   * - ss_hot_fastrc
     - 2.377
     - 2.511
     - 1.905
     - 0.607
     - 1.923
     - 1.186
   * - ff_hot
     - 2.227
     - 2.503
     - 1.756
     - 0.746
     - 1.820
     - 1.185

VINT sits 0.1 V below VIN at every corner, as the VSW replica sets it. The pull-up keeps 0.51 V or more from VDRV, and the sensors' gate 0.48 V or more.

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
   * - tt
     - 40.6
     - 40.7
     - 29.4
     - 40.3
   * - ss_cold
     - 40.3
     - 40.3
     - 30.5
     - 40.0
   * - ss_hot_fastrc
     - 38.8
     - 38.8
     - 26.3
     - 38.3
   * - ff_hot
     - 40.3
     - 40.3
     - 27.0
     - 39.8
   * - ff_cold_slowrc
     - 42.3
     - 42.4
     - 31.1
     - 42.0
   * - ss_hot_lowbias
     - 39.0
     - 39.0
     - 26.6
     - 38.5
   * - ff_hot_lowbias
     - 41.6
     - 41.6
     - 27.2
     - 41.0
   * - ss_cold_highbias
     - 39.4
     - 39.4
     - 30.2
     - 39.2
   * - ff_cold_highbias
     - 41.1
     - 41.1
     - 30.8
     - 40.8

VBST's ripple costs nothing measurable, because the 2 x 3 pF pump and CF keep it off VG above a few kHz. Freezing the pass gate costs 9 to 14 dB and moves the least to a few hundred Hz, where VG still follows VIN through the filter, so the loop's hold on the gate carries the rejection at low frequency. RF shorted costs 0.2 to 0.6 dB.

While the core was being sized, dc runs at tt with VDRV free of ripple gave 65 dB at 1 MHz where the core gave 30 dB, so VDRV's ripple was the limit. Its largest path was VO: holding VO at ac ground gained 7 to 14 dB. The diode stack's current sources, the follower's bias and the NMOS sensor's drain each carried VDRV's ripple into the sensors' reference or into Z. Those runs were made on working copies of the netlist and are not committed. The steps that the committed design keeps are the self-cascoded NMOS sensor, the 19 pF on VO, the bias of the VO follower from the diode stack and a filtered gate, and 10 pF on the two filter capacitors to VDRV.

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
     - 39.0 dB
     - 12.8 dB
     - no, a miss
   * - Phase margin, ff_cold_highbias, 0.1 mA, VIN = 1.5 V
     - 45.7 degrees
     - 52.7 degrees (outer loop)
     - 7.0 degrees
     - yes

The model's drive-rail path reaches VOUT only through the pull-up and the sensor mirror's output conductance, and it holds the sensors' reference ideal. On the schematic VDRV's ripple reaches the reference, which the model lacks, and the schematic's sizing differs from the hand-sized start that the model evaluates. The pending row ``ankpsr:model_vs_ac`` keeps the miss.

The filter fault
----------------

With RF shorted the least PSRR moves by 0.2 to 0.6 dB (the psrr split records), as the stage-1 model predicted for the light 2 x 3 pF pump. The fault is planted as ``tests/faults/short_filter_resistor.patch`` and declared in signoff/ldo_cascode.toml with fails = "spec:psrr". Since the row already misses without the fault, signoff's faults check counts it as unable to catch anything, and it is listed as pending. Even with the row met, a short that costs 0.6 dB could not take a design with margin below 40 dB. The design is not weakened to make it bite.

The isolbox
-----------

The pass device, the NMOS sensor and its diode sit in isolboxes in the design, but their netlists carry no isolbox device. signoff's LVS reads the isolbox as wells (doc/iso_nmos.rst) and refuses the kit's isolbox subcircuit in a schematic, so the p-well junctions to the isolation, about 4 pF on VOUT for the pass device, are in no simulated netlist. The pending row ``ankpsr:tool:isolbox_junction`` holds it.
