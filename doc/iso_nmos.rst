iso_nmos
========

``iso_nmos`` is one small sg13_hv_nmos in an isolbox, drawn to see how the sign-off tools read the kit's isolbox before the pass device of ``ldo_cascode`` is laid out. The pass device will sit in an isolbox with its p-well body on its source (VOUT), so this cell ties its body to S the same way.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
     - Label
   * - D
     - drain
     - Metal1
   * - G
     - gate strap
     - Metal1
   * - S
     - source, p-well body inside the isolbox
     - Metal2
   * - ISO
     - n-ring and nBuLay of the isolbox, to a positive rail in use
     - Metal1
   * - VSS
     - substrate ring outside the isolbox
     - Metal1

Layout
------

``ankpsr/layout/iso_nmos.py`` draws the cell in KLayout from the kit's PCells (``make gds``). The Makefile passes the sizes as ``-rd w=10 -rd l=0.45 -rd fingers=2``, and the generator refuses a missing size, one that is not a number, and a finger under 0.3 um or off the 10 nm grid.

- The device is one nmosHV PCell, w = 10 um, l = 0.45 um, ng = 2, with our own poly gate strap below it and a ThickGateOx box over the device and its taps.
- Two ptap strips, 0.5 um wide, sit 0.6 um left and right of the device's Activ. They join the two source strips on a Metal2 bar above the device, and the drain leaves on Metal1 above that bar.
- The isolbox PCell is drawn with l = 10.06 um and w = 13.7 um (outer NWell), wellwidth 1.05 um and its contact ring (``cont_ring = "O"``). Its opening keeps 1.5 um between the inner NWell edge and anything drawn inside.
- A closed ptap ring, 0.8 um wide and 1.0 um outside the isolbox NWell, is VSS.

The cell is 13.86 um by 17.50 um. We kept the body taps close to the device because Magic builds its p-well from the diffusion, grown by 0.13 um and closed over gaps under 0.84 um (ihp-sg13g2-cifin.tech). A tap much further than about 1.1 um from the device could leave the body as a separate piece of p-well in Magic's view. We did not try a wider gap.

Sign-off
--------

``signoff run signoff/ldo_cascode.toml --only drc,lvs,pex`` passes for ``iso_nmos``, with ``parasitics = "rc"``. On its own the cell took 9 s on 2 cores (drc 9 s, lvs and pex about 1 s each).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation
   * - lvs
     - 1 devices and 5 ports match, 242.55 um2
   * - pex
     - 4.963 fF and 9 resistors of wiring

Magic has no isolbox device in its extraction style, and extracts the isolbox as wells only. The NWell ring and nBuLay form the net ISO, the p-well inside nBuLay is its own net (S), because the style's substrate excludes the deep n-well, and the ring outside is VSS. The body reaches the taps through p-well resistors of 378 Ohm and 215 Ohm in the rc netlist. With nBuLay removed from the GDS, LVS fails with "the ports S and VSS are shorted (that net is the substrate's)", so Magic does see the isolation.

``netlist/iso_nmos.spice`` therefore holds the transistor alone (``XM1 D G S S sg13_hv_nmos w=10u l=0.45u ng=2 m=1``), and ISO and VSS reach no device in it. We first wrote the isolbox into it as ``XD1 S ISO VSS isolbox l=10.06u w=13.7u``. signoff then sends the cell to the kit's KLayout deck, but its own schematic reader stops first.

- lvs: "in the schematic, XD1 uses isolbox, which is neither a defined subcircuit nor a device of the kit". A ``D1`` line gives the same message, since signoff writes it as ``XD1``.
- pex: "Magic can't extract the isolbox of iso_nmos: name the project's own netlist as its 'extracted'".

Note that the simulated netlist has none of the isolbox's junctions, only 1.61 fF of wiring from ISO to VSS and 1.17 fF from ISO to S. By hand from the model card, the inner junction (dpwdnw) of this isolbox alone is about 0.1 pF at zero bias, and it grows with the area of the pass device.

Kit LVS
-------

We ran the kit's deck once in deep mode (``run_lvs.py --run_mode=deep``) on a CDL form with the isolbox. It took 4.2 s.

::

   .SUBCKT iso_nmos D G S ISO VSS
   M1 D G S S sg13_hv_nmos W=10u L=0.45u ng=2 m=1
   D1 S ISO VSS isolbox l=10.06u w=13.7u
   .ENDS

The deck does recognise the isolbox. It extracts ``D$1 S $I3 VSS isolbox a=137.822p p=47.52u``, which is the area and perimeter of the outer NWell, with the terminals S (inner p-well), I (nBuLay) and Bn (substrate) in the order of the ngspice subcircuit ``isolbox isosub NWell bn``. The transistor and both sizes match. The outcome is nonetheless "Comparison mode: FAIL (netlists do not match)", with the single error "Port mismatch '$I3' vs. 'ISO'".

- The deck connects nBuLay to nothing but the isolbox's I terminal, and the n+ ring lies under the PCell's Recog.diode layer, so it is no ntap. The I terminal thus never reaches the contact ring or the ISO label, whatever is drawn.
- With ``--ignore_top_ports_mismatch`` the same files give "Comparison mode: PASS (netlists match)".
- With the I terminal on an internal net and ISO left unconnected in the CDL, the strict run also passes, because a pin with no device is dropped on both sides. A strict pass therefore says nothing about ISO, and we do not keep that form.

No CDL is committed, since the strict run does not pass. A SPICE form with ``XM1`` and ``XD1`` lines reads as an empty schematic in the deck and fails as well.
