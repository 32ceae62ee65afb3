# ankpsr

ankpsr sizes analog blocks on IHP SG13G2 and proves each choice in ngspice. Its central block, `ldo_cascode`, makes a quiet 1.2 V rail from a noisy 1.5 to 3.6 V supply. An sg13_hv_nmos source follower ahead of the regulator takes the supply ripple, and its gate is held through a large-R, small-C filter that a clocked charge pump lifts above VIN. A bandgap with npn13G2 devices and CMOS bias sits beside it.

The first cell built is `cascode_filter`: the follower MN_CASC, the filter resistor RF (rhigh) and the filter capacitor CF (cap_cmim). Its sizes live in `layout/cascode_filter.toml`, which both the layout generator and the schematic writer read. The design notes are in `doc/`.

## Use

Build the layouts and netlists and run the sign-off:

    make signoff

Run the tests:

    make test

## Tools

The flow runs on a machine with the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default), KLayout, xschem, ngspice, Magic and Netgen on the path, and Python 3.11 or later (`pip install -e '.[test]'`).

The project needs `signoff`, the sign-off command installed on the machine. It judges what `make` built against the locked specification in `signoff/`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`, which CI prints.

| Target | What it does |
|---|---|
| `make gds` | draws every layout from its sizing file into `build/gds/` |
| `make netlist` | writes the xschem schematic from the sizing file and netlists it |
| `make drc` | runs signoff's drc check, the kit's KLayout deck, on the layouts |
| `make test` | runs the unit tests |
| `make signoff` | builds and runs `signoff run signoff/ldo_cascode.toml` |
| `make views` | copies the built schematic and netlist over the committed ones after a sizing change |
| `make filter-runs` | reruns the cascode_filter benches and the hand calculation into `runs/cascode_filter/` |

`.ci/run` installs what it needs, builds every layout and netlist from source, runs the tests and both sign-off configurations, and prints `signoff/pending` and the time of each step.
