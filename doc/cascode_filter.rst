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

The follower must pass 10 mA with about 100 mV across it at VIN = 1.5 V, because that is its share of the 264 mV of headroom. We started from 12 mm at L = 0.45 um. With VINT held at 1.4 V and 10 mA, the gate must reach 2.23 V (ff_hot) to 2.44 V (ss_cold), so VSW spans roughly 0.7 to 0.95 V above VIN at 1.5 V. The body sits at VSS, and at VSB = 1.4 V the threshold is near 0.9 V at tt.

At 100 mV the device sits just below its saturation voltage (vdss is 137 mV at tt), so the drain path is not small. VINT/VIN with the gate held is 0.128 (-17.9 dB) at tt and 0.199 (-14.1 dB) at ss_hot_fastrc, inside the 0.10 to 0.20 that the PSRR budget allows. A wider device or more VDS would lower it, and that trade belongs to the stage-1 model.

Filter corner
-------------

RF and CF set the corner near the loop's bandwidth. We start at 10 kHz with CF of about 70 pF, which asks for RF = 1/(2 pi 10 kHz 70 pF) = 227 kOhm.

The rhigh model narrows the drawn width by 0.04 um in the kit's subcircuit and by 0.04 um more in its r3_cmc card, and adds 80 Ohm um of head resistance at each end. So

  RF = 1360 Ohm/sq x 70 um / 0.42 um + 2 x 80 Ohm um / 0.5 um = 227.0 kOhm.

CF is 10 x 68 um x 68 um x 1.5 fF/um2 = 69.4 pF. Together they give 15.7 us and 10.1 kHz. The follower's gate adds about 8 pF at 10 mA (both overlap capacitances of about 3.5 pF, CGD and CGB, and CGS reduced by the follower's gain of 0.76), so the corner of the cell is lower, near 9 kHz at tt.

For comparison, the supply-ripple article (section "Improving PSRR with only on-chip capacitors") uses 700 kOhm and 70 pF: 1/(2 pi 700 kOhm 70 pF) = 3.25 kHz, which the article rounds to 3 kHz. We do not reuse that corner, because ours follows our own loop bandwidth, which the LDO-core work sets.

rhigh has a temperature coefficient of -2300 ppm/K and a process spread of 0.75 to 1.25 times, and cap_cmim of 0.9 to 1.1 times, so the corner moves by almost a factor of three over the corners: lowest cold with slow passives, highest hot with fast ones.
