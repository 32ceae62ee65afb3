# ankpsr

ankpsr sizes analog blocks on IHP SG13G2 and proves each choice in ngspice. Its central block, `ldo_cascode`, makes a quiet 1.2 V rail from a noisy 1.5 to 3.6 V supply. An sg13_hv_nmos source follower ahead of the regulator takes the supply ripple, and its gate is held through a large-R, small-C filter that a clocked charge pump lifts above VIN. A bandgap with npn13G2 devices and CMOS bias sits beside it.

The first cell built is `cascode_filter`: the follower MN_CASC, the filter resistor RF (rhigh) and the filter capacitor CF (cap_cmim). Its sizes live in `layout/cascode_filter.toml`, which both the layout generator and the schematic writer read. The design notes are in `doc/`.

The LDO core of `ldo_cascode` is drawn on the schematic (`xschem/ldo_cascode.sch`, written from the `[schematic]` sizes in `layout/ldo_cascode.toml`) and judged by four command benches, `benches/ldo_bench.py dc|psrr|loop|release`, at every corner (doc/ldo_core.rst). The loop bench judges stability by two loop breaks and by a small load kick in time, and the release bench steps the load from 0.1 to 10 mA and back. The pumps drive the core from averaged models in the bench until they are built, with VDRV charged from the filtered rail VINT.

The stage-1 model, `ankpsr model`, predicts the binding rows of the whole LDO from device tables measured with ngspice at every corner (`tables/`), compares four candidate cores, and starts from the hand-sized design in `layout/ldo_cascode.toml` (doc/ldo_model.rst).

## Use

Run the sign-off, which first builds every layout and netlist:

    make signoff

Run the tests:

    make test

Either command works as the first one on a fresh clone. Both build `.venv/` once from the machine's `python3` and install the package with its test extras into it (jinja2, pytest, the klayout module and matplotlib, from PyPI), so nothing is installed into the machine's own Python. A change to `pyproject.toml` rebuilds it, and `make distclean` removes it with `build/`.

## Tools

These must already be on the machine:

- the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default)
- KLayout, xschem, ngspice, Magic and Netgen on the path
- `signoff`, the sign-off command
- GNU make, bash and Python 3.11 or later as `python3` with its venv module (Debian's `python3-venv`), and access to PyPI for the first build of `.venv/`

`make signoff` runs `signoff run` on `signoff/ldo_cascode.toml` and then on `signoff/bandgap.toml`, and keeps each log in `build/`. `signoff` judges what `make` built against the locked specification in `signoff/`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`, which CI prints.

| Target | What it does |
|---|---|
| `make gds` | draws every layout from its sizing file into `build/gds/` |
| `make netlist` | writes the xschem schematics of cascode_filter and ldo_cascode from their sizing files and netlists them |
| `make drc` | runs signoff's drc check, the kit's KLayout deck, on the layouts |
| `make test` | runs the unit tests in `.venv/` |
| `make signoff` | builds and runs `signoff run` on both configurations |
| `make views` | copies the built schematics and netlists over the committed ones after a sizing change |
| `make filter-runs` | reruns the cascode_filter benches and the hand calculation into `runs/cascode_filter/` |
| `make tables` | measures the device tables of every corner with ngspice into `tables/` |
| `make model-runs` | reruns the stage-1 model, its PSRR plot and the cell comparison into `runs/model/` and `doc/` |
| `make core-runs` | reruns the LDO core's dc, psrr, loop and release benches on the schematic, the release to 0 mA and behind a weaker VDRV pump, the PSRR at VIN above the knee, the PSRR split, the PSRR against MN_CASC's VDS and the rest transient against the loop bench into `runs/ldo_core/` |
| `make fault-runs` | reruns the loop bench on copies of the tree with the planted faults on Z (open_z_cap, small_z_cap) into `runs/ldo_core/` |

`.ci/run` installs the Debian packages that the two commands need, runs `make test` and `make signoff` on a fresh clone, fails unless both configurations end in `SIGNOFF PASS` or `SIGNOFF OPEN`, and prints `signoff/pending` and the time of each step.
