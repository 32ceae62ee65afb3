CI time
=======

``.ci/run`` prints the time of each step. The table below holds two runs of it on clean clones of the same commit, made on the 8-core development machine with an empty HOME: one free to use every core, and one pinned to two cores with ``taskset -c 0,1``. Today only ``cascode_filter`` is drawn and only its bench runs, so these times are a floor for the budget in the plan, not a measurement of it.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
     - Budget (min)
   * - install
     - 10
     - 11
     - 4
   * - build layouts and netlists
     - 5
     - 4
     - 3
   * - unit tests
     - 19
     - 17
     - 3
   * - signoff ldo_cascode
     - 128
     - 189
     - 45 (drc, lvs, pex, spec and faults)
   * - signoff bandgap
     - 1
     - 1
     -
   * - whole run
     - 163
     - 222
     - 60

Inside ``signoff ldo_cascode`` on two cores, drc took 38 s, lvs 19 s, pex with rc parasitics 82 s, spec 164 s and the open_filter_cap fault 24 s, as signoff reports them. The checks overlap, so they add up to more than the step.

The bench ``filter`` takes 13 s at tt on the extracted cell (1200 finger devices and 13 854 resistors from the rc extraction), measured once with ngspice on one thread from signoff's run folder. An earlier form of the bench, which swept VBST to find its operating point, took about 3.5 minutes a corner on an earlier layout, so VBST is now set by a dc servo in one operating point.
