import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

from ankpsr import corners, model, network
from ankpsr.cli import main
from ankpsr.sizing import load_cascode_filter

sys.path.insert(0, str(Path(__file__).parent))
from fake_tables import FakeTables  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def ctx():
    corner = corners.load(ROOT / "signoff/ldo_cascode.toml")[0]
    sizing = model.load_sizing(ROOT / "layout/ldo_cascode.toml")
    filter_sizing = load_cascode_filter(ROOT / sizing["cascode_filter"]["sizing"])
    return model.Context(corner, FakeTables(), sizing, filter_sizing)


# NETWORK
def test_rc_divider_against_hand():
    net = network.Network().r("in", "out", 1e3).c("out", "0", 1e-9)
    corner = 1 / (2 * math.pi * 1e3 * 1e-9)
    v = net.solve(corner, {"in": 1.0})["out"]
    assert abs(v) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert math.degrees(cmath.phase(v)) == pytest.approx(-45.0, abs=1e-6)


def test_transconductance_sense():
    # common source: gm from drain to ground controlled by the gate gives -gm R
    net = network.Network().gm("d", "0", "g", "0", 2e-3).r("d", "0", 10e3)
    assert net.solve(1.0, {"g": 1.0})["d"] == pytest.approx(-20.0)


def test_floating_node_is_refused():
    net = network.Network().c("a", "b", 1e-12)
    with pytest.raises(network.NetworkError):
        net.solve(0.0, {})


@pytest.mark.parametrize("bad", [-1.0, float("nan")])
def test_bad_elements(bad):
    with pytest.raises(network.NetworkError):
        network.Network().g("a", "0", bad)


# FORMULAS AGAINST HAND CALCULATION
def test_pump_resistance():
    assert model.pump_ohm(10e6, 20e-12) == pytest.approx(2500.0)
    assert model.pump_ohm(10e6, 3e-12) == pytest.approx(16666.67, rel=1e-6)


def test_article_corner():
    assert model.rc_corner_hz(700e3, 70e-12) == pytest.approx(3248.1, rel=1e-4)


def test_hold_time_and_linear_error():
    slope = (10e-3 - 0.1e-3) / 100e-9
    assert model.hold_time(166e-12, 0.060, slope) == pytest.approx(14.19e-9, rel=2e-3)
    assert model.hold_time(170e-12, 0.060, slope) == pytest.approx(14.36e-9, rel=2e-3)
    assert model.linear_error(slope, 10e6, 200e-12) == pytest.approx(0.1254, rel=2e-3)


def test_line_regulation_terms():
    assert model.line_regulation_pmos(0.5, 1e-4, 1e7) == pytest.approx(1 / 500)
    assert model.line_regulation_nmos(0.5, 1e-4, 1e7, 0.2, 500) == pytest.approx(1 / 50000)


def test_article_pole_zero_shape():
    t0, bw, pout = 1000.0, 1e3, 1e9
    dc = model.article_psrr(1.0, t0, bw, pout, 0.1)
    assert abs(dc) == pytest.approx(0.1 / 1001, rel=1e-3)
    # zero at BW_A: ten times BW_A gives ten times the ripple
    assert abs(model.article_psrr(10 * bw, t0, bw, pout, 0.1)) / abs(dc) == pytest.approx(10.0, rel=0.02)
    # flat above the UGF (t0 * bw) until the output pole
    flat = abs(model.article_psrr(100 * t0 * bw, t0, bw, pout, 0.1))
    assert flat == pytest.approx(0.1, rel=0.02)
    # the output pole lowers it again
    assert abs(model.article_psrr(10 * pout, t0, bw, pout, 0.1)) == pytest.approx(0.01, rel=0.02)


def test_filtered_front_pole():
    assert abs(model.filtered_front(1.0, 1e3, 0.0)) == pytest.approx(1.0, rel=1e-6)
    assert abs(model.filtered_front(100e3, 1e3, 0.0)) == pytest.approx(0.01, rel=1e-3)


# WORST CORNER AND LIMITS
def test_worst_in_both_orders():
    assert model.worst({"a": 41.0, "b": 39.0}, "min") == ("b", 39.0)
    assert model.worst({"b": 39.0, "a": 41.0}, "min") == ("b", 39.0)
    assert model.worst({"a": 55.0, "b": 61.0}, "max") == ("b", 61.0)
    assert model.worst({"b": 61.0, "a": 55.0}, "max") == ("b", 61.0)


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": "40"}])
def test_worst_refuses(values):
    with pytest.raises(model.ModelError):
        model.worst(values, "min")


def test_judge_just_past_limits():
    assert model.judge(40.0, 40, None)
    assert not model.judge(39.999, 40, None)
    assert model.judge(60.0, None, 60)
    assert not model.judge(60.001, None, 60)
    with pytest.raises(model.ModelError):
        model.judge(1.0)


def test_differs_both_ways():
    assert not model.differs("psrr", 41.4, 44.4)
    assert model.differs("psrr", 41.4, 44.5)
    assert model.differs("psrr", 44.5, 41.4)
    assert not model.differs("undershoot", 150.0, 100.0)
    assert model.differs("undershoot", 151.0, 100.0)
    assert model.differs("undershoot", 100.0, 151.0)
    assert model.differs("phase_margin", 45.0, 55.1)


# LOOP GAIN
def _single_pole(t0, fp):
    return [(f, t0 / (1 + 1j * f / fp)) for f in model.LOOP_FREQS]


def test_crossover_single_pole():
    f, pm = model.crossover(_single_pole(1000.0, 1e3))
    assert f == pytest.approx(1e6, rel=0.01)
    assert pm == pytest.approx(90.0, abs=0.5)


def test_crossover_two_poles():
    # equal second pole at the crossover gives 45 degrees
    rows = [(f, 1000 / (1 + 1j * f / 1e3) / (1 + 1j * f / 1e6) * math.sqrt(2)) for f in model.LOOP_FREQS]
    f, pm = model.crossover(rows)
    assert f == pytest.approx(1e6, rel=0.02)
    assert pm == pytest.approx(45.0, abs=1.0)


def test_crossover_refuses_positive_feedback():
    with pytest.raises(model.ModelError):
        model.crossover([(f, -t) for f, t in _single_pole(1000.0, 1e3)])


def test_crossover_refuses_no_crossing():
    with pytest.raises(model.ModelError):
        model.crossover([(f, 1e12 / (1 + 1j * f / 1e3)) for f in model.LOOP_FREQS])


# SIZING AND LIMITS FILES
def test_sizing_missing_file(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load_sizing(tmp_path / "none.toml")


def test_sizing_garbled(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[pass\nw = 1\n")
    with pytest.raises(model.ModelError):
        model.load_sizing(path)


@pytest.mark.parametrize("old,new", [
    ("w = 10000.0", "w = -10000.0"),
    ("body = \"vout\"                           # isolbox", "body = \"well\""),
    ("[bleeder]", "[bleed]"),
    ("cdrv = 80e-12", "cdrv = \"80p\""),
])
def test_sizing_refusals(tmp_path, old, new):
    text = (ROOT / "layout/ldo_cascode.toml").read_text()
    assert old in text
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(model.ModelError):
        model.load_sizing(path)


def test_limits_from_the_lock():
    limits = model.load_limits(ROOT / "signoff/ldo_cascode.limits.toml")
    assert limits["psrr"][0] == 40
    assert limits["undershoot"][1] == 60
    assert "psrr_10meg" not in limits and "vout_min_mismatch" not in limits


# MODEL ON MADE-UP TABLES
def test_front_end_terms_add_up(ctx):
    cand = model.candidate(model.CHOSEN)
    terms = model.front_end_terms(cand, ctx, 1e6)
    total = sum(vint for vint, _ in terms.values())
    rows = model.psrr_curve(cand, ctx, freqs=[1e6])
    assert total == pytest.approx(rows[0][2], rel=1e-9)


def test_front_end_against_hand(ctx):
    # drain path alone at 1 Hz: VG sits at VBST's ac ground, so VINT is the follower's floor with the pass device's gds
    cand = model.candidate(model.CHOSEN)
    casc = ctx.casc_op(10e-3 + ctx.standing)
    _, vout, vint = model.psrr_curve(cand, ctx, freqs=[1.0], which=("vin_d",))[0]
    # the loop holds the pass current, so the core is a current sink at 1 Hz
    hand = casc.gds / (casc.gm + casc.gmb + casc.gds)
    assert abs(vout) < 1e-3 * abs(vint)
    assert abs(vint) == pytest.approx(hand, rel=1e-3)


def test_rf_short_raises_front_end_at_1meg(ctx):
    cand = model.candidate(model.CHOSEN)
    intact = model.psrr_curve(cand, ctx, freqs=[1e6], which=("bst_src",))[0][2]
    shorted = model.psrr_curve(cand, ctx, freqs=[1e6], rf_shorted=True, which=("bst_src",))[0][2]
    assert abs(shorted) > 10 * abs(intact)


def test_gate_travel_against_curve(ctx):
    w = ctx.sizing["pass"]["w"]
    curve = ctx.tables.mos(model.NMOS, 0.45, ctx.vint - model.VOUT, 0.0)
    a = curve.at_current((0.1e-3 + ctx.standing) / w * 1e6)["vgs_v"]
    b = curve.at_current((10e-3 + ctx.standing) / w * 1e6)["vgs_v"]
    travel = model.gate_travel(ctx, "vout", 0.1e-3, 10e-3)
    assert travel["dvgs"] == pytest.approx(b - a, abs=1e-9)
    assert travel["charge"] > 0


def test_body_effect_raises_gate(ctx):
    assert model.headroom(ctx, 10e-3, pass_body="vss")["vpg"] > model.headroom(ctx, 10e-3, pass_body="vout")["vpg"]


def test_loaded_vbst_drops_vout(ctx):
    low = model.vout_with_loaded_vbst(ctx, 89e-6, 2500.0)
    assert low["drop"] == pytest.approx(0.2225)
    assert low["vout"] < model.VOUT


def test_iq_counts_vdrv_twice_below_knee(ctx):
    cand = model.candidate(model.CHOSEN)
    below, above = cand.iq(ctx, 1.5), cand.iq(ctx, 3.6)
    d = ctx.sizing["drive"]
    pullup = d["pullup_base"] * ctx.bias_scale + d["pullup_adaptive"] * ctx.standing
    sensor = d["sensor_bias"] * ctx.bias_scale + d["sensor_adaptive"] * ctx.standing
    drive = pullup * (1 + 1 / d["pullup_mirror_ratio"]) + 3 * sensor + ctx.sizing["boost"]["standing"] * ctx.bias_scale
    # at 3.6 V the pumps idle, and the half of the switching that scales with VIN is 3.6/1.5 times its 1.5 V value
    switching = ctx.sizing["bias"]["switching"]
    assert below - above == pytest.approx(drive + switching * (1 - 0.5 * 3.6 / 1.5), rel=1e-9)


def test_more_pullup_less_undershoot(ctx):
    weak = model.step_classab(ctx, with_boost=False, dt=0.05e-9).undershoot
    strong_sizing = {**ctx.sizing, "drive": {**ctx.sizing["drive"], "pullup_base": 40e-6}}
    strong_ctx = model.Context(ctx.corner, ctx.tables, strong_sizing, ctx.filter_sizing)
    strong = model.step_classab(strong_ctx, with_boost=False, dt=0.05e-9).undershoot
    assert strong < weak


def test_boost_lowers_undershoot(ctx):
    assert (model.step_classab(ctx, with_boost=True, dt=0.05e-9).undershoot
            < model.step_classab(ctx, with_boost=False, dt=0.05e-9).undershoot)


def test_plot_written(ctx, tmp_path):
    from ankpsr.plot import psrr_plot
    cand = model.candidate(model.CHOSEN)
    results = {cand.key: {ctx.name: {"curve": model.psrr_curve(cand, ctx, freqs=model.log_freqs(10, 1e7, 2)),
                                     "curve_short": model.psrr_curve(cand, ctx, rf_shorted=True,
                                                                     freqs=model.log_freqs(10, 1e7, 2))}}}
    path = tmp_path / "psrr.png"
    psrr_plot(results, [ctx], cand.key, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# COMMAND LINE
def test_cli_missing_tables(tmp_path, capsys):
    assert main(["model", "--tables-dir", str(tmp_path / "none"), "--corner", "tt"]) == 2
    assert "ankpsr:" in capsys.readouterr().err


def test_cli_garbled_table(tmp_path, capsys):
    (tmp_path / "tt.csv").write_text("# written by ankpsr model --tables\nnot,a,table\n1,2\n")
    (tmp_path / "passives.csv").write_text("# written by ankpsr model --tables\ncorner\n")
    assert main(["model", "--tables-dir", str(tmp_path), "--corner", "tt"]) == 2
    assert "ankpsr:" in capsys.readouterr().err


def test_cli_unknown_corner(capsys):
    assert main(["model", "--corner", "nokit_corner"]) == 2
    assert "no corner" in capsys.readouterr().err


# COMMITTED RECORDS
def _record(path):
    lines = (ROOT / path).read_text().splitlines(keepends=True)
    assert lines and lines[0].startswith("# ankpsr model")
    return "".join(lines[1:])


def test_model_record_is_current(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["model"]) == 0
    assert capsys.readouterr().out == _record("runs/model/ldo_model.txt")


def test_cell_record_is_current(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["model", "--compare-cell", "runs/model/filter_sweep_extracted.txt"]) == 0
    assert capsys.readouterr().out == _record("runs/model/cell_vs_ac.txt")


# SECOND SIMULATION OF THE STEP
STEP_DECK = """* pass device on the load ramp with its gate held
{header}
Vint vint 0 1.4
Vg vg 0 {vg}
Xpass vint vg vout vout sg13_hv_nmos w=500u l=0.45u ng=50 m=20
Cout vout 0 {cout}
Iload vout 0 pwl(0 {low} 100n {high})
.ic v(vout)=1.2
.control
set num_threads=1
tran 0.05n 300n uic
meas tran vmin min v(vout)
.endc
.end
"""


def test_held_gate_step_against_ngspice(tmp_path):
    """The Euler step with the gate held, against ngspice on the same device, COUT and ramp at tt."""
    from ankpsr import tables
    root_corners = corners.load(ROOT / "signoff/ldo_cascode.toml")
    corner = corners.find(root_corners, "tt")
    sizing = model.load_sizing(ROOT / "layout/ldo_cascode.toml")
    sizing = {**sizing, "bleeder": {"current": 1e-6}, "divider": {**sizing["divider"], "r1": 1e9, "r2": 1e9}}
    ctx = model.Context(corner, tables.load(ROOT / "tables", "tt"), sizing,
                        load_cascode_filter(ROOT / sizing["cascode_filter"]["sizing"]))
    held = model.step_follower(ctx, None, dt=0.02e-9)
    curve = ctx.tables.mos(model.NMOS, 0.45, ctx.vint - model.VOUT, 0.0)
    vgs = curve.at_current((model.STEP_LOW + ctx.standing) / 10000 * 1e6)["vgs_v"]
    deck = STEP_DECK.format(header=corners.header(corner), vg=model.VOUT + vgs, cout=ctx.cout,
                            low=model.STEP_LOW + ctx.standing, high=model.STEP_HIGH + ctx.standing)
    log = tables.run_ngspice(tmp_path / "step", deck)
    direct = model.VOUT - float(log.split("vmin")[1].split("=")[1].split()[0])
    # the held gate leaves VOUT to fall by the pass device's VGS rise, about 170 mV
    assert 0.1 < direct < 0.3
    assert held.undershoot == pytest.approx(direct, rel=0.05)


def test_crossover_takes_the_last_fall():
    # a loop gain that dips through 1, rises and falls again: the margin is read at the last fall
    rows = [(1.0, 10.0 + 0j), (2.0, 0.5 + 0j), (3.0, 5.0 + 0j), (4.0, 0.2 + 0j)]
    f, _ = model.crossover(rows)
    assert 3.0 < f < 4.0
    f, _ = model.crossover([(1.0, 10.0 + 0j), (2.0, 5.0 + 0j), (3.0, 0.5 + 0j), (4.0, 0.2 + 0j)])
    assert 2.0 < f < 3.0


def test_psrr_min_in_both_orders():
    a = [(10.0, 0.01, 0.1), (1e6, 0.001, 0.1)]
    b = [(10.0, 0.001, 0.1), (1e6, 0.01, 0.1)]
    assert model.psrr_min(a) == pytest.approx((40.0, 10.0))
    assert model.psrr_min(b) == pytest.approx((40.0, 1e6))


def test_psrr_min_ignores_points_above_1meg():
    rows = [(1e6, 0.001, 0.1), (10e6, 0.1, 0.1)]
    assert model.psrr_min(rows)[0] == pytest.approx(60.0)
    with pytest.raises(model.ModelError):
        model.psrr_min([(10e6, 0.1, 0.1)])


# SIZING STUDY
@pytest.mark.parametrize("text", ["bleeder.current", "bleeder=1", "bleeder.current=", "nokit.w=1",
                                  "bleeder.nokit=1", "bleeder.current=1e-6,x", "bleeder.current=-1", "bleeder.current=nan"])
def test_variation_refusals(ctx, text):
    with pytest.raises(model.ModelError):
        model.parse_variation(text, ctx.sizing)


def test_variation_leaves_the_start_alone(ctx):
    section, key, values = model.parse_variation("bleeder.current=20e-6,80e-6", ctx.sizing)
    assert (section, key, values) == ("bleeder", "current", [20e-6, 80e-6])
    trial = model.varied(ctx.sizing, {(section, key): 20e-6})
    assert trial["bleeder"]["current"] == 20e-6
    assert ctx.sizing["bleeder"]["current"] != 20e-6


def test_study_rows(ctx):
    limits = model.load_limits(ROOT / "signoff/ldo_cascode.limits.toml")
    text = model.study([ctx.corner], lambda name: ctx.tables, ctx.sizing, ctx.filter_sizing,
                       [("bleeder", "current", [20e-6, 80e-6])], limits)
    lines = text.splitlines()
    assert lines[0].split()[:3] == ["bleeder.current", "psrr", "min"]
    assert len(lines) == 4 and lines[2].split()[0] == "2e-05" and lines[3].split()[0] == "8e-05"


def test_limits_missing_or_garbled(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load_limits(tmp_path / "none.toml")
    path = tmp_path / "bad.toml"
    path.write_text("[[spec]\nname = 1\n")
    with pytest.raises(model.ModelError):
        model.load_limits(path)
