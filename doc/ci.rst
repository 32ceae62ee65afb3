CI time
=======

``.ci/run`` prints the time of each step. The table below holds two runs of it on clean clones of commit ef5013f, made one after the other on the 8-core development machine with an empty HOME: one pinned to two cores with ``taskset -c 0,1`` (runs/ci/clean_clone_2_cores.txt), and one free to use every core (runs/ci/clean_clone_8_cores.txt). For its first minute the 2-core run shared the machine with one ngspice run on another core. Two clean-clone runs must not share a machine, because their klayout runs race on the kit's /tmp/via_stack_code_pre.py, as one earlier run did. Only ``cascode_filter`` and ``iso_nmos`` are drawn, and the LDO core's benches run on its schematic, so these times are a floor for the budget in the plan, not a measurement of it.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
     - Budget on 2 cores (min)
   * - apt packages
     - 3
     - 4
     - 4 for install, the venv included
   * - make test (builds .venv, then the unit tests)
     - 135
     - 135
     - 3 for unit tests
   * - make signoff (builds layouts and netlists, then both configurations)
     - 1040
     - 1461
     - 48 (build 3, drc lvs pex 8, spec 25, faults 12)
   * - whole run
     - 1178
     - 1600
     - 60

The unit tests themselves took 112 s on 8 cores and 113 s on 2, because they run one at a time. One test runs the whole model at nine corners and one the cell comparison, to compare them with their committed records (runs/model/ldo_model.txt and cell_vs_ac.txt), and a few run ngspice (the table check at tt, the held-gate step, the RC check of the bench calculation, the rest transient against the loop bench at two loads, the release bench at tt on the present core and on the one before the sensors' bias change) or xschem.

Each of the README's two commands was also run as the first command on a clean clone of commit 39b6725, with an empty HOME and only a bare Python on the path (a venv of the system's Python 3.13 holding nothing but pip). ``make test`` passed its 94 tests (runs/ci/first_command_make_test.txt), and ``make signoff`` ended both configurations in SIGNOFF OPEN (runs/ci/first_command_make_signoff.txt).

The apt step found its packages already installed on this machine, so a new machine takes longer there. The venv is built with an empty HOME and so downloads its packages each time.

Inside ``signoff ldo_cascode`` on two cores, drc took 53 s, lvs 20 s, pex with rc parasitics 98 s, spec 673 s and the five faults 779 s, as signoff reports them. The faults check overruns its 12-minute line of the plan by about 1 minute, while the whole run stays within 60 minutes. On eight cores the faults took 806 s, so more cores do not shorten them. The spec check runs the LDO core's command benches on the schematic: dc at nine corners and 30 mismatch samples at tt, psrr at nine corners, loop at nine corners and both VIN ends, with a 41 us rest transient at each of its six loads, and release at nine corners and four VIN, a 420 us transient each. The faults check runs the clean and the faulted filter_servo row at all nine corners, LVS for open_filter_cap, the psrr row for short_filter_resistor, and the loop bench at all 18 points for each of open_z_cap and small_z_cap, whose cores ring or oscillate through every rest transient and so take longer to simulate than the intact core. The checks overlap, so they add up to more than the step.

Run alone with one thread at tt on the schematic, ``signoff sim`` took 3 s for psrr, 51 s for loop at both VIN ends with its twelve rest transients, and 169 s for dc with its 30 mismatch samples, each of which now sweeps VIN across the knee and has a point at 3.3 V, on commit d7ea3b7. The release bench took 59 s for its four VIN on commit ef5013f (runs/ci/ldo_bench_times_tt.txt). Each bench walks to the corner's operating point in a few short ngspice runs before its analysis (doc/ldo_core.rst). None of them has an extracted netlist to be timed on yet.

The bench ``filter`` takes 13 s at tt on the extracted cell (1200 finger devices and 13 854 resistors from the rc extraction), measured once with ngspice on one thread from signoff's run folder. An earlier form of the bench, which swept VBST to find its operating point, took about 3.5 minutes a corner on an earlier layout, so VBST is now set by a dc servo in one operating point.
