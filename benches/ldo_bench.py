#!/usr/bin/env python3
"""Command bench of ldo_cascode for signoff: dc, psrr or loop at one corner.

The core has several nested high-gain loops, and a cold operating point found from scratch often
diverges. Every run therefore starts at 27 C, where Newton converges from a generic .nodeset, and
walks to the corner's temperature, VIN and load by dc sweeps. Each analysis starts from the .nodeset
of the state the walk reached, written from an ASCII raw file.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ankpsr import benchcalc, corners  # noqa: E402
from ankpsr.benchcalc import BenchError  # noqa: E402

SUPPLIES = ROOT / "benches" / "ldo_supplies.sp"
CONFIG = "signoff/ldo_cascode.toml"
CELLS = ("netlist/cascode_filter.spice", "netlist/ldo_cascode.spice")
KIT = "ihp-sg13g2"

VIN_START = 1.5
LOAD_START = 10e-3
DC_VINS = (1.5, 1.8, 1.9, 2.5, 3.0, 3.3, 3.6)  # 1.8 and 1.9 V lie either side of VDRV's fold-back knee
KNEE_SWEEP = (1.8, 1.95, 0.01)  # VIN at 0 mA across VDRV's knee, where VDRV peaks
DC_LOADS = (0.0, 0.1e-3, 1e-3, 10e-3)
LOOP_LOADS = (10e-3, 3e-3, 1e-3, 0.3e-3, 0.1e-3, 0.0)
LOAD_STEP = 0.1e-3
VIN_STEP = 0.05
PSRR_BAND = (10.0, 1e6)
REPLICA_CURRENT = 100.8e-6

# Rest transient of the loop bench: from each operating point a load kick of 10 % (at least 10 uA) is held
# for REST_HALF and then released. In each half VOUT must stand within REST_BAND of the half's last value
# from REST_SETTLE after the edge to the end of the half, and no more than REST_SWINGS of its half cycles
# may reach REST_SWING_SHARE of its largest deviation. A damped pair whose extremes fall by r a half cycle
# has 1 + floor(ln 0.1 / ln r) swings at a tenth: five pass it down to a damping ratio of about 0.18
# (r = 0.56) and six fail it below about 0.145 (r = 0.63). A loop that rings fast but lightly damped
# settles within REST_SETTLE and is caught by its swings. Before the sensors' bias change the core's inner
# loop rang at 10 mA with three or four swings, so a limit of three failed that core.
REST_LOADS = LOOP_LOADS
REST_KICK_SHARE = 0.1
REST_KICK_LEAST = 10e-6
REST_KICK_AT = 1e-6
REST_KICK_EDGE = 10e-9
REST_HALF = 20e-6
REST_RELEASE_AT = REST_KICK_AT + REST_HALF
REST_END = REST_RELEASE_AT + REST_HALF
REST_SETTLE = 10e-6
REST_BAND = 1e-3
REST_SWINGS = 5
REST_SWING_SHARE = 0.1

# Full load release: 0.1 to 10 mA in 100 ns at 20 us, held to 120 us and released in 100 ns. VOUT must lie
# within the specification's 1.164 to 1.236 V for the last 100 us, from 200 us after the load last moved.
RELEASE_BASE = 0.1e-3
RELEASE_PEAK = 10e-3
RELEASE_EDGE = 100e-9
RELEASE_STEP_AT = 20e-6
RELEASE_AT = 120e-6
RELEASE_STILL = 200e-6
RELEASE_JUDGED = 100e-6
RELEASE_END = RELEASE_AT + RELEASE_EDGE + RELEASE_STILL + RELEASE_JUDGED
RELEASE_BAND = (1.164, 1.236)
NEWTON_STEPS = 4
IBIAS_START = 1e-6
START_LOADS = (10e-3, 1e-3, 3e-3, 0.3e-3)

# Starting guess at 27 C, 1.5 V and 10 mA; every later state comes from the walk.
GENERIC = {
    "vout": 1.2, "vbst": 2.34, "vdrv": 2.7, "vint": 1.4, "xdut.vg": 2.34, "xdut.vpg": 1.89,
    "xdut.z": 1.2, "xdut.vo": 1.2, "xdut.va": 0.45, "xdut.vfb": 0.6, "xdut.vbn": 1.9, "xdut.vbp": 0.53,
    "xdut.dnm": 1.32, "xdut.snm": 1.32, "xdut.snd": 1.59, "xdut.spd": 0.71, "xdut.pd": 1.64,
    "xdut.pg": 1.64, "xdut.ps": 1.56, "xdut.psf": 1.56, "xdut.ptd": 1.6, "xdut.tail": 1.52,
    "xdut.ad": 0.6, "xdut.nsd": 0.7, "ibias": 0.6, "xdut.ptf": 1.6,
}

# Operating point printed by the psrr bench at 10 mA
OP_NODES = {"vint": "vint", "vg": "xdut.vg", "vdrv": "vdrv", "vpg": "xdut.vpg", "z": "xdut.z",
            "vo": "xdut.vo", "vbn": "xdut.vbn", "vbp": "xdut.vbp", "vout": "vout"}

# Sensor devices of the class-AB drive whose source and p-well sit on VOUT; the inner loop is
# broken by moving these terminals to their own net (design review, finding 10).
SENSORS = {"XSN": (3, 4), "XSNC": (4,), "XSP": (3, 4)}

# Operating state: a device that must conduct is off, or the gate filter carries current.
STATE_VOUT = (1.0, 1.4)
STATE_VG_DROP = 0.02
STATE_PULLUP_ROOM = 0.05
STATE_PASS_DRIVE = 0.1
STATE_CASCODE_DRIVE = 0.3


class Bench:
    def __init__(self, folder, header, cells, temp, ibias):
        self.folder = Path(folder)
        self.header = Path(header).read_text()
        self.cells = Path(cells).read_text()
        self.supplies = SUPPLIES.read_text()
        self.temp = temp
        self.ibias = ibias
        self.runs = 0
        self.setting = {"ibias": IBIAS_START, "vin": VIN_START, "viset": LOAD_START, "vswset": 0.85}

    def run(self, name, control, nodes, cells=None, temp=None, extra=""):
        """One ngspice run in its own folder; returns the vectors of the raw file it writes.

        With `temp` the header's .temp line is replaced: an 'option temp' inside the control
        section does not reach the kit's compiled models, so the walk starts from a header at 27 C.
        """
        self.runs += 1
        folder = self.folder / f"{self.runs:02d}_{name}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
        shutil.copy(Path(pdk_root, KIT, "libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
        header = self.header if temp is None else with_temperature(self.header, temp)
        deck = "\n".join([
            f"* ldo_cascode bench step {name}",
            header,
            cells or self.cells,
            self.supplies,
            extra,
            benchcalc.nodeset(nodes),
            ".control",
            "set num_threads=1",
            "set filetype=ascii",
            *(f"alter {source} dc = {value:.6g}" for source, value in self.setting.items()),
            control.strip(),
            "write out.raw",
            ".endc",
            ".end",
            "",
        ])
        (folder / "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "PDK_ROOT": pdk_root, "PDK": KIT})
        log = result.stdout + result.stderr
        (folder / "ngspice.log").write_text(log)
        failed = [line.strip() for line in log.splitlines()
                  if re.match(r"\s*(error|fatal)\b", line, re.I) or "simulation(s) aborted" in line.lower()]
        if result.returncode != 0 or failed:
            raise BenchError(f"{folder}: {failed[0] if failed else f'ngspice status {result.returncode}'}")
        return benchcalc.read_raw(folder / "out.raw"), log

    # WALK TO THE CORNER
    def start(self):
        """State at the corner's temperature and IBIAS, VIN = 1.5 V, 10 mA and VSW set from the replica."""
        state = None
        for load in START_LOADS:
            self.setting["viset"] = load
            try:
                data, _ = self.run(f"op27_{load * 1e3:g}mA", "op", GENERIC, temp=27)
                state = benchcalc.node_voltages(data)
            except BenchError:
                continue
            if state_margin(state) > 0:
                break
            state = None
        if state is None:
            raise BenchError(f"no valid operating point at 27 C for loads {START_LOADS}")
        if self.setting["viset"] != LOAD_START:
            data = self.sweep("load27", state, "viset", LOAD_START, LOAD_STEP, temp=27)
            state = benchcalc.node_voltages(data)
        if not math.isclose(self.temp, 27):
            step = -1 if self.temp < 27 else 1
            data, _ = self.run("temperature", f"dc temp 27 {self.temp:g} {step}", state, temp=27)
            if state_margin(benchcalc.node_voltages(data, 0)) <= 0:
                raise BenchError("the walk in temperature starts from a wrong operating point")
            state = benchcalc.node_voltages(data)
        if not math.isclose(self.ibias, IBIAS_START):
            data = self.sweep("ibias", state, "ibias", self.ibias, (self.ibias - IBIAS_START) / 10)
            state = benchcalc.node_voltages(data)

        # VSW: Newton on the replica's current, each step from the state before
        for step in range(NEWTON_STEPS):
            data, log = self.run(f"vsw{step}", "op\nprint i(vrs) @n.xrep.nsg13_hv_nmos[gm]", state)
            current, gm = _printed(log, "i(vrs)"), _printed(log, "@n.xrep.nsg13_hv_nmos[gm]")
            state = benchcalc.node_voltages(data)
            self.setting["vswset"] += (REPLICA_CURRENT + current) / gm
        data, _ = self.run("vsw", "op", state)
        self.vsw = self.setting["vswset"]
        return benchcalc.node_voltages(data)

    def sweep(self, name, state, source, stop, step, temp=None):
        """dc sweep of one source from its present setting; the nodes at every point of the sweep."""
        start = self.setting[source]
        count = int(round(abs(stop - start) / abs(step)))
        signed = abs(step) if stop >= start else -abs(step)
        data, self.last_log = self.run(name, f"dc {source} {start:.6g} {stop:.6g} {signed:.6g}", state, temp=temp)
        points = len(next(iter(data.values())))
        if points != count + 1:
            raise BenchError(f"{name}: {points} points, expected {count + 1}")
        self.setting[source] = stop
        return data

    def at_vin(self, state, vin):
        if math.isclose(vin, VIN_START):
            return state
        data = self.sweep(f"vin{vin:g}", state, "vin", vin, VIN_STEP)
        return benchcalc.node_voltages(data)


def study_bench(corner_name, folder, cells=None, supplies=None, vdd=VIN_START):
    """A bench outside sign-off at one corner of signoff/ldo_cascode.toml, by default on the committed netlists."""
    corner = corners.find(corners.load(ROOT / CONFIG, root=ROOT), corner_name)
    params = dict(corner.params, vdd=vdd)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = corners.header(corner) + "\n" + "\n".join(f".param {key}={value}" for key, value in params.items()) + "\n"
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells or committed_cells())
    bench = Bench(folder, folder / "header.spice", folder / "cells.spice", corner.temp, params["ibias"])
    if supplies is not None:
        bench.supplies = supplies
    return bench


def committed_cells():
    return "".join((ROOT / path).read_text() for path in CELLS)


def with_temperature(header, temp):
    text, count = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp:g}", header)
    if count != 1:
        raise BenchError(f"the header holds {count} .temp lines, not one")
    return text


def analysis_temp(log):
    """Temperature of the last analysis that ngspice reports in a log."""
    found = re.findall(r"Doing analysis at TEMP = (\S+)", log)
    if not found:
        raise BenchError("the log names no analysis temperature")
    return float(found[-1])


def _printed(log, name):
    found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise BenchError(f"{name} was not printed")
    value = float(found.group(1))
    if not math.isfinite(value):
        raise BenchError(f"{name} = {value}")
    return value


def state_margin(nodes):
    """Least margin in volts of the checks on a conducting, unlatched operating point."""
    vout = nodes["vout"]
    return min(
        vout - STATE_VOUT[0], STATE_VOUT[1] - vout,
        nodes["xdut.vg"] - nodes["vbst"] + STATE_VG_DROP,
        nodes["vdrv"] - nodes["xdut.vpg"] - STATE_PULLUP_ROOM,
        nodes["xdut.vpg"] - vout - STATE_PASS_DRIVE,
        nodes["xdut.vg"] - nodes["vint"] - STATE_CASCODE_DRIVE,
    )


def split_inner_loop(cells):
    """The cells with the drive's sensors moved onto their own net VOS and a probe to VOUT."""
    lines = cells.splitlines()
    inside = False
    moved = set()
    for number, line in enumerate(lines):
        fields = line.split()
        if fields[:2] == [".subckt", "ldo_cascode"]:
            inside = True
        elif inside and fields and fields[0].lower() == ".ends":
            lines.insert(number, "Vinner VOS VOUT dc 0 ac 0")
            break
        elif inside and fields and fields[0].upper() in SENSORS:
            for terminal in SENSORS[fields[0].upper()]:
                if fields[terminal].upper() != "VOUT":
                    raise BenchError(f"{fields[0]} terminal {terminal} is {fields[terminal]}, not VOUT")
                fields[terminal] = "VOS"
            lines[number] = " ".join(fields)
            moved.add(fields[0].upper())
    missing = set(SENSORS) - moved
    if missing or not inside:
        raise BenchError(f"no sensor devices {sorted(missing)} in ldo_cascode to break the inner loop at")
    return "\n".join(lines) + "\n"


# BENCHES
def dc(bench):
    state = bench.start()
    vin_data = bench.sweep("vin", state, "vin", DC_VINS[-1], VIN_STEP)
    points = [benchcalc.node_voltages(vin_data, index) for index in range(len(vin_data["v(vout)"]))]
    unloaded = {}
    for vin in DC_VINS:
        index = int(round((vin - VIN_START) / VIN_STEP))
        start = benchcalc.node_voltages(vin_data, index)
        bench.setting.update(vin=vin, viset=LOAD_START)
        data = bench.sweep(f"load{vin:g}", start, "viset", 0.0, LOAD_STEP)
        for load in DC_LOADS:
            points.append(benchcalc.node_voltages(data, int(round((LOAD_START - load) / LOAD_STEP))))
        unloaded[vin] = benchcalc.node_voltages(data)

    # The knee lies at VIN = (3.6 V + VDS of MN_CASC) / 2, just above 1.8 V at 0 mA
    low, high, step = KNEE_SWEEP
    bench.setting.update(vin=low, viset=0.0)
    knee = bench.sweep("knee", unloaded[low], "vin", high, step)
    points += [benchcalc.node_voltages(knee, index) for index in range(len(knee["v(vout)"]))]
    return {**dc_figures(points), "vsw_v": bench.vsw, "temp_c": analysis_temp(bench.last_log)}


def dc_figures(points):
    """VOUT's extremes, the least state margin, VDRV's extremes and the pull-up's least room over the points."""
    if not points:
        raise BenchError("the dc bench has no points")
    vouts = [nodes["vout"] for nodes in points]
    drives = [nodes["vdrv"] for nodes in points]
    margin = min(state_margin(nodes) for nodes in points)
    return {"vout_min": min(vouts), "vout_max": max(vouts), "state_margin_v": margin,
            "state_ok": 1 if margin > 0 else 0, "vdrv_min_v": min(drives), "vdrv_max_v": max(drives),
            "pullup_room_v": min(nodes["vdrv"] - nodes["xdut.vpg"] for nodes in points)}


def psrr(bench, vdd):
    state = bench.at_vin(bench.start(), vdd)
    data, log = bench.run("ac", "alter vin acmag = 1\nac dec 20 10 20e6", state)
    freqs = [f.real for f in data["frequency"]]
    transfer = [vout / vin for vout, vin in zip(data["v(vout)"], data["v(vin)"])]
    least, at = benchcalc.rejection_min(freqs, transfer, *PSRR_BAND)
    return {"psrr_min_db": least, "psrr_min_hz": at,
            "psrr_1meg_db": -benchcalc.db(benchcalc.value_at(freqs, transfer, 1e6)),
            "psrr_10meg_db": -benchcalc.db(benchcalc.value_at(freqs, transfer, 10e6)),
            "vint_1meg_db": benchcalc.db(benchcalc.value_at(freqs, data["v(vint)"], 1e6)),
            "vsw_v": bench.vsw, "temp_c": analysis_temp(log),
            **{f"{name}_v": state[node] for name, node in OP_NODES.items()}}


def loop(bench, vdd):
    state = bench.at_vin(bench.start(), vdd)
    loads = bench.sweep("load", state, "viset", 0.0, LOAD_STEP)
    inner_cells = split_inner_loop(bench.cells)
    results = {}
    halves = []
    for load in LOOP_LOADS:
        nodes = benchcalc.node_voltages(loads, int(round((LOAD_START - load) / LOAD_STEP)))
        bench.setting["viset"] = load
        (ugf, *outer_margins), (_, *inner_margins), log = loop_breaks(bench, load, nodes, inner_cells)
        results[load] = {"outer": tuple(outer_margins), "inner": tuple(inner_margins)}
        if load == LOAD_START:
            full_load_ugf = ugf
        if load in REST_LOADS:
            halves += rest_halves(*rest_transient(bench, load, nodes))
    return loop_figures(results, halves, full_load_ugf, analysis_temp(log))


def load_name(load):
    """The load in a run folder's or a figure's name: 0.1e-3 gives 0p1mA."""
    return f"{load * 1e3:g}mA".replace(".", "p")


def loop_breaks(bench, load, nodes, inner_cells):
    """(outer loop's margins, inner loop's margins, log of the inner run) at one load, each as loop_margins gives them."""
    name = load_name(load)
    outer, _ = bench.run(f"outer{name}", "alter vprobe acmag = 1\nac dec 40 10 1e9", nodes)
    inner, log = bench.run(f"inner{name}", "alter @v.xdut.vinner[acmag] = 1\nac dec 40 10 1e9",
                           {**nodes, "xdut.vos": nodes["vout"]}, cells=inner_cells)
    return loop_margins(outer, "v(vsense)"), loop_margins(inner, "v(xdut.vos)"), log


def loop_figures(results, halves, ugf, temp):
    """Figures of the loop bench, the summaries first, from each load's (phase margin, gain margin or
    None, gain-reduction margin or None) of both loops and the rest transient's halves.

    signoff prints the first 30 figures of a point, so the summaries lead, each loop's gain margins are
    given as their least over the loads, the gain-reduction margin as its least over both loops and
    every load, and only the inner loop's gain margin is also printed at each load.
    """
    if 0.0 not in results or not any(load > 0 for load in results):
        raise BenchError("the loop bench needs 0 mA and at least one load above it")
    margins = {load: min(loops["outer"][0], loops["inner"][0]) for load, loops in results.items()}
    figures = {"pm_min_deg": min(value for load, value in margins.items() if load > 0),
               "pm_noload_deg": margins[0.0], **rest_figures(halves)}
    for loop_name in ("outer", "inner"):
        gains = [loops[loop_name][1] for loops in results.values() if loops[loop_name][1] is not None]
        if gains:
            figures[f"gm_{loop_name}_db"] = min(gains)
    reductions = [loops[loop_name][2] for loops in results.values() for loop_name in ("outer", "inner")
                  if loops[loop_name][2] is not None]
    if reductions:
        figures["gr_db"] = min(reductions)
    figures.update(ugf_hz=ugf, temp_c=temp)
    for load, loops in results.items():
        name = load_name(load).lower()
        figures[f"pm_outer_{name}"] = loops["outer"][0]
        figures[f"pm_inner_{name}"] = loops["inner"][0]
        if loops["inner"][1] is not None:
            figures[f"gm_inner_{name}"] = loops["inner"][1]
    return figures


def loop_margins(data, injected):
    """(crossover Hz, phase margin, gain margin or None, gain-reduction margin or None) of the loop broken
    where injected is driven.

    The gain margin is the least one where the phase passes -180 degrees with |T| below one; a loop
    whose phase does not pass -180 degrees there up to the end of the sweep has none. The gain-reduction
    margin is the least 20 log |T| where the phase passes -180 degrees with |T| above one: how far the
    loop's gain may fall, at light bias or in slewing, before that conditionally stable point oscillates.
    """
    freqs = [f.real for f in data["frequency"]]
    gain = [-ret / inj for ret, inj in zip(data["v(vout)"], data[injected])]
    ugf, phase = benchcalc.worst_margin(benchcalc.phase_margins(freqs, gain))
    gains = benchcalc.gain_margins(freqs, gain)
    reductions = benchcalc.gain_reduction_margins(freqs, gain)
    return (ugf, phase, min(margin for _, margin in gains) if gains else None,
            min(margin for _, margin in reductions) if reductions else None)


def rest_transient(bench, load, nodes):
    """Times and VOUT of a load kick held from REST_KICK_AT to REST_RELEASE_AT, from the operating point in nodes."""
    kick = max(REST_KICK_SHARE * load, REST_KICK_LEAST)
    width = REST_HALF - REST_KICK_EDGE
    source = (f"Ikick vout 0 dc 0 pulse(0 {kick:.6g} {REST_KICK_AT:.6g} {REST_KICK_EDGE:.6g} "
              f"{REST_KICK_EDGE:.6g} {width:.6g} 1)")
    data, _ = bench.run(f"rest{load_name(load)}", f"save vout\ntran 2n {REST_END:.6g} 0 10n", nodes, extra=source)
    return until(data["time"], data["v(vout)"], REST_END)


def until(times, values, end):
    """The times and values up to end; a run that stops before end fails."""
    kept = [(time, value) for time, value in zip(times, values) if time <= end * (1 + 1e-9)]
    if not kept or kept[-1][0] < end * (1 - 1e-9):
        raise BenchError(f"the transient stops before {end:g} s")
    return [time for time, _ in kept], [value for _, value in kept]


def rest_half(times, vout, start, end):
    """(settling time, swings) of VOUT from the edge at start to end, judged against its value at end."""
    times, vout = until(times, vout, end)
    return (benchcalc.settling_time(times, vout, start, REST_BAND),
            benchcalc.swings(times, vout, start, REST_SWING_SHARE))


def rest_halves(times, vout):
    """(settling time, swings) after the kick and after its release."""
    return [rest_half(times, vout, REST_KICK_AT, REST_RELEASE_AT),
            rest_half(times, vout, REST_RELEASE_AT, REST_END)]


def rest_figures(halves):
    """The latest settling time and the most swings over the halves, and 1 when both lie within their limits."""
    if not halves:
        raise BenchError("no rest transient was run")
    latest = max(settle for settle, _ in halves)
    most = max(count for _, count in halves)
    settled = latest <= REST_SETTLE and most <= REST_SWINGS
    return {"rest_settle_us": latest * 1e6, "rest_swings": most, "rest_settled": 1 if settled else 0}


def release(bench, vdd, base=RELEASE_BASE):
    state = bench.at_vin(bench.start(), vdd)
    loads = bench.sweep("load", state, "viset", base, LOAD_STEP)
    width = RELEASE_AT - RELEASE_STEP_AT - RELEASE_EDGE
    step = (f"Vstep istep 0 dc 0 pulse(0 {RELEASE_PEAK - base:.6g} {RELEASE_STEP_AT:.6g} "
            f"{RELEASE_EDGE:.6g} {RELEASE_EDGE:.6g} {width:.6g} 1)\n"
            "Bstep vout 0 I = v(istep)*tanh(max(v(vout), 0)/0.05)")
    data, log = bench.run("release", f"save vout\ntran 10n {RELEASE_END:.6g} 0 20n",
                          benchcalc.node_voltages(loads), extra=step)
    return {**release_figures(data["time"], data["v(vout)"]), "temp_c": analysis_temp(log)}


def release_figures(times, vout):
    """VOUT's extremes over the judged window after the release, the time after the release at which VOUT
    last stood outside the band, and 1 when the window lies within the band."""
    if len(times) != len(vout):
        raise BenchError(f"the release transient has {len(times)} times for {len(vout)} values")
    times, vout = until(times, vout, RELEASE_END)
    still = RELEASE_AT + RELEASE_EDGE
    late = [value for time, value in zip(times, vout) if time >= still + RELEASE_STILL]
    if not late:
        raise BenchError("the release transient has no points in its judged window")
    if not all(math.isfinite(value) for value in vout):
        raise BenchError("the release transient holds a value that is not finite")
    low, high = RELEASE_BAND
    outside = [time for time, value in zip(times, vout) if time >= still and not low <= value <= high]
    held = low <= min(late) and max(late) <= high
    return {"settled": 1 if held else 0, "late_vout_min_v": min(late), "late_vout_max_v": max(late),
            "outside_until_us": (outside[-1] - still) * 1e6 if outside else 0.0}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=("dc", "psrr", "loop", "release"))
    arguments = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        bench = Bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_IBIAS"]))
        vdd = float(os.environ["SIGNOFF_VDD"])
        if arguments.bench == "dc":
            figures = dc(bench)
        elif arguments.bench == "psrr":
            figures = psrr(bench, vdd)
        elif arguments.bench == "loop":
            figures = loop(bench, vdd)
        else:
            figures = release(bench, vdd)
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
