CI time
=======

``.ci/run`` prints the time of each step. The table below holds two runs of it on clean clones of the same commit, made on the 8-core development machine with an empty HOME: one free to use every core (runs/ci/clean_clone_8_cores.txt), and one pinned to two cores with ``taskset -c 0,1`` (runs/ci/clean_clone_2_cores.txt). Today only ``cascode_filter`` is drawn and only its bench runs, so these times are a floor for the budget in the plan, not a measurement of it.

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
     - 6
     - 6
     - 3
   * - unit tests
     - 19
     - 22
     - 3
   * - signoff ldo_cascode
     - 130
     - 195
     - 45 (drc, lvs, pex, spec and faults)
   * - signoff bandgap
     - 1
     - 1
     -
   * - whole run
     - 166
     - 235
     - 60

Inside ``signoff ldo_cascode`` on two cores, drc took 40 s, lvs 24 s, pex with rc parasitics 94 s, spec 173 s and the open_filter_cap fault 21 s, as signoff reports them. The checks overlap, so they add up to more than the step.

The bench ``filter`` takes 13 s at tt on the extracted cell (1200 finger devices and 13 854 resistors from the rc extraction), measured once with ngspice on one thread from signoff's run folder. An earlier form of the bench, which swept VBST to find its operating point, took about 3.5 minutes a corner on an earlier layout, so VBST is now set by a dc servo in one operating point.
