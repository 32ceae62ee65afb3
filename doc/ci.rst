CI time
=======

``.ci/run`` prints the time of each step. The table below holds two runs of it on clean clones of commit 0c75a2c, made on the 8-core development machine with an empty HOME: one free to use every core (runs/ci/clean_clone_8_cores.txt), and one pinned to two cores with ``taskset -c 0,1`` (runs/ci/clean_clone_2_cores.txt). Only ``cascode_filter`` is drawn and only its benches run, so these times are a floor for the budget in the plan, not a measurement of it.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
     - Budget on 2 cores (min)
   * - apt packages
     - 2
     - 3
     - 4 for install, the venv included
   * - make test (builds .venv, then the unit tests)
     - 66
     - 72
     - 3 for unit tests
   * - make signoff (builds layouts and netlists, then both configurations)
     - 239
     - 356
     - 48 (build 3, drc lvs pex 8, spec 25, faults 12)
   * - whole run
     - 307
     - 431
     - 60

The unit tests themselves took 47 s on 8 cores and 50 s on 2 cores, against 14 s before the stage-1 model (runs/ci/first_command_make_test.txt), and the venv now also installs matplotlib. One test runs the whole model at nine corners and one the cell comparison, to compare them with their committed records (runs/model/ldo_model.txt and cell_vs_ac.txt), and two run ngspice (the table check at tt and the held-gate step).

Each of the README's two commands was also run as the first command on a clean clone of commit 39b6725, with an empty HOME and only a bare Python on the path (a venv of the system's Python 3.13 holding nothing but pip). ``make test`` passed its 94 tests (runs/ci/first_command_make_test.txt), and ``make signoff`` ended both configurations in SIGNOFF OPEN (runs/ci/first_command_make_signoff.txt).

The apt step found its packages already installed on this machine, so a new machine takes longer there. The venv is built with an empty HOME and so downloads its packages each time.

Inside ``signoff ldo_cascode`` on two cores, drc took 42 s, lvs 22 s, pex with rc parasitics 88 s, spec 138 s and the two faults 211 s, as signoff reports them. The faults check runs the clean and the faulted filter_servo row at all nine corners, besides LVS for open_filter_cap. The checks overlap, so they add up to more than the step.

The bench ``filter`` takes 13 s at tt on the extracted cell (1200 finger devices and 13 854 resistors from the rc extraction), measured once with ngspice on one thread from signoff's run folder. An earlier form of the bench, which swept VBST to find its operating point, took about 3.5 minutes a corner on an earlier layout, so VBST is now set by a dc servo in one operating point.
