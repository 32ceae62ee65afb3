import shutil

import pytest

from ankpsr import corners, tables

CASES = "tests/cases"
CONFIG = "signoff/ldo_cascode.toml"
NMOS = "sg13_hv_nmos"


def stage(tmp_path, curves="tables_small.csv", passives="tables_passives.csv", corner="small"):
    """Copies two case files into a folder under the names that load() reads."""
    if curves:
        shutil.copy(f"{CASES}/{curves}", tmp_path / f"{corner}.csv")
    if passives:
        shutil.copy(f"{CASES}/{passives}", tmp_path / "passives.csv")
    return tmp_path


@pytest.fixture
def small(tmp_path):
    return tables.load(stage(tmp_path), "small")


# INTERPOLATION AGAINST HAND VALUES
def test_grid_point_is_the_table_row(small):
    row = small.mos(NMOS, 0.45, 0.1, 0.0).at_current(1.0)
    assert row["vgs_v"] == pytest.approx(0.7)
    assert row["gm"] == pytest.approx(2e-5)
    assert row["cgb"] == pytest.approx(0.2e-15)


def test_between_grid_points(small):
    # Halfway in VDS, VSB and log(ID): the four curves averaged at 0.1 and at 1 uA/um, then the mean in log(ID).
    # VGS: (0.6 + 0.58 + 0.9 + 0.88) / 4 = 0.74 and (0.7 + 0.68 + 1.0 + 0.98) / 4 = 0.84, so 0.79 V.
    # gm: 1.9e-6 and 1.9e-5 S/um, geometric mean 6.0083e-6. CGS: 1.0375 and 1.0875 fF/um, so 1.0625.
    row = small.mos(NMOS, 0.45, 0.15, 0.6).at_current(10 ** -0.5)
    assert row["vgs_v"] == pytest.approx(0.79, abs=1e-9)
    assert row["gm"] == pytest.approx(6.0083e-6, rel=1e-4)
    assert row["cgs"] == pytest.approx(1.0625e-15, rel=1e-9)
    assert row["vth_v"] == pytest.approx(0.74, abs=1e-9)


def test_keys(small):
    curve = small.mos(NMOS, 0.45, 0.1, 0.0)
    keys = {"vgs_v", "vth_v", "vdsat_v", "gm", "gmb", "gds", "cgs", "cgd", "cgb"}
    assert set(curve.at_current(0.1)) == keys
    assert set(curve.at_vgs(0.6)) == keys | {"id_ua_um"}


def test_at_vgs_inverts_at_current(small):
    row = small.mos(NMOS, 0.45, 0.1, 0.0).at_vgs(0.65)
    assert row["id_ua_um"] == pytest.approx(10 ** -0.5, rel=1e-9)
    assert row["gm"] == pytest.approx(2e-5 * 10 ** -0.5, rel=1e-9)
    assert row["cgs"] == pytest.approx(1.3e-15, rel=1e-9)


def test_gate_charge_hand_integral(small):
    # CGS + CGD + CGB is 1.7, 1.85 and 2.0 fF/um at 0.5, 0.6 and 0.7 V, a straight line in VGS:
    # from 0.5 to 0.7 V the charge is 0.2 V x 1.85 fF/um.
    curve = small.mos(NMOS, 0.45, 0.1, 0.0)
    assert curve.gate_charge(0.01, 1.0) == pytest.approx(3.7e-16, rel=1e-9)
    assert curve.gate_charge(1.0, 0.01) == pytest.approx(-3.7e-16, rel=1e-9)


def test_gate_charge_between_table_points(small):
    # 0.55 to 0.75 V, where the sum is 1.775 and 2.075 fF/um
    curve = small.mos(NMOS, 0.45, 0.1, 0.0)
    assert curve.gate_charge(10 ** -1.5, 10 ** 0.5) == pytest.approx(0.2 * 1.925e-15, rel=1e-9)


def test_blend_keeps_densities_every_neighbour_reaches(small):
    # The curve at VDS 0.2 V, VSB 1.2 V stops at 1 uA/um, so the blend stops there too
    curve = small.mos(NMOS, 0.45, 0.15, 0.6)
    curve.at_current(1.0)
    with pytest.raises(tables.TableError, match="outside the curve"):
        curve.at_current(1.01)


# EDGES OF THE GRID
@pytest.mark.parametrize("vds, vsb", [(0.1, 0.0), (0.2, 0.0), (0.1, 1.2), (0.2, 1.2)])
def test_grid_edges_are_inside(small, vds, vsb):
    small.mos(NMOS, 0.45, vds, vsb)


@pytest.mark.parametrize("vds, vsb, what", [
    (0.0999, 0.0, "VDS"), (0.2001, 0.0, "VDS"), (0.1, -0.0001, "VSB"), (0.1, 1.2001, "VSB"),
])
def test_just_past_grid_edge(small, vds, vsb, what):
    with pytest.raises(tables.TableError, match=f"{what} = .* lies outside the table's"):
        small.mos(NMOS, 0.45, vds, vsb)


def test_density_edges(small):
    curve = small.mos(NMOS, 0.45, 0.1, 0.0)
    assert curve.at_current(0.01)["vgs_v"] == pytest.approx(0.5)
    assert curve.at_current(10.0)["vgs_v"] == pytest.approx(0.8)
    for density in (0.0099, 10.01):
        with pytest.raises(tables.TableError, match="outside the curve"):
            curve.at_current(density)
    for vgs in (0.4999, 0.8001):
        with pytest.raises(tables.TableError, match="outside the curve"):
            curve.at_vgs(vgs)


def test_unknown_device_or_length(small):
    with pytest.raises(tables.TableError, match="no such device"):
        small.mos("sg13_hv_pmos", 0.45, 0.1, 0.0)
    with pytest.raises(tables.TableError, match="L = 0.45 um"):
        small.mos(NMOS, 1.0, 0.1, 0.0)


def test_passives(small):
    assert small.passive("rhigh_sheet_ohm") == 1360
    assert small.passive("cmim_f_um2") == pytest.approx(1.5024e-15)
    with pytest.raises(tables.TableError, match="no passive figure"):
        small.passive("rsil_sheet_ohm")


# GARBLED FILES
@pytest.mark.parametrize("case, line, message", [
    ("tables_missing_column.csv", 3, "missing column cgb_f_um"),
    ("tables_extra_column.csv", 3, "extra column note"),
    ("tables_bad_number.csv", 9, "vgs_v '0.6O' is not a number"),
    ("tables_not_finite.csv", 10, "gm_s_um 'nan' is not finite"),
    ("tables_not_increasing.csv", 6, "ID is not strictly increasing in VGS"),
    ("tables_duplicate_row.csv", 7, "repeats the row of line 5"),
    ("tables_no_generator.csv", 1, "no comment naming its generator"),
])
def test_garbled_curves(tmp_path, case, line, message):
    stage(tmp_path, curves=case)
    with pytest.raises(tables.TableError, match=f"small.csv:{line}: {message}"):
        tables.load(tmp_path, "small")


@pytest.mark.parametrize("case, where, message", [
    ("tables_passives_no_row.csv", "", "no row of corner small"),
    ("tables_passives_duplicate.csv", ":6", "repeats the row of corner small on line 4"),
    ("tables_passives_bad_number.csv", ":5", "rhigh_sheet_ohm '1.36k' is not a number"),
    ("tables_passives_not_finite.csv", ":5", "cmim_f_um2 'inf' is not finite"),
    ("tables_passives_missing_column.csv", ":3", "missing column rppd_end_ohm"),
    ("tables_passives_extra_column.csv", ":3", "extra column rsil_sheet_ohm"),
    ("tables_passives_no_generator.csv", ":1", "no comment naming its generator"),
])
def test_garbled_passives(tmp_path, case, where, message):
    stage(tmp_path, passives=case)
    with pytest.raises(tables.TableError, match=f"passives.csv{where}: {message}"):
        tables.load(tmp_path, "small")


def test_missing_files(tmp_path):
    stage(tmp_path, passives=None)
    with pytest.raises(tables.TableError, match="passives.csv: cannot read"):
        tables.load(tmp_path, "small")
    with pytest.raises(tables.TableError, match="other.csv: cannot read"):
        tables.load(tmp_path, "other")


# MEASUREMENT STEPS
SWEEP_NAMES = [f"@n.xc01.nsg13_hv_nmos[{figure}]" for figure in tables.FIGURES]


def test_sample_curve_hand_values():
    sweep = tables.read_wrdata(f"{CASES}/tables_sweep.txt", SWEEP_NAMES)
    rows = tables.sample_curve(sweep, densities=(0.0005, 0.001, 10 ** -2.5, 1.0, 2.0), width_um=10.0)

    # 0.5 nA/um lies below the sweep and 2 uA/um above it, so both are left out
    assert [row["id_ua_um"] for row in rows] == [0.001, 10 ** -2.5, 1.0]
    first, middle, last = rows
    assert first["vgs_v"] == pytest.approx(0.0, abs=1e-12)
    assert first["cgs_f_um"] == pytest.approx((2e-15 + 4e-15) / 10)
    assert first["cgd_f_um"] == pytest.approx((1e-15 + 4e-15) / 10)
    assert first["vth_v"] == pytest.approx(0.4)

    # Halfway in log(ID) between the first two rows
    assert middle["vgs_v"] == pytest.approx(0.05)
    assert middle["gm_s_um"] == pytest.approx((2e-7 + 2e-6) / 2 / 10)
    assert middle["cgb_f_um"] == pytest.approx(2.5e-16)
    assert middle["vdsat_v"] == pytest.approx(0.06)
    assert last["vgs_v"] == pytest.approx(0.3)
    assert last["gds_s_um"] == pytest.approx(1e-7)


def test_sample_curve_refuses_falling_current():
    sweep = tables.read_wrdata(f"{CASES}/tables_sweep_falling.txt", SWEEP_NAMES)
    with pytest.raises(tables.MeasureError, match="drain current falls with VGS"):
        tables.sample_curve(sweep, densities=(0.001, 1.0), width_um=10.0)


def test_wrdata_refusals():
    with pytest.raises(tables.MeasureError, match=r"tables_wrdata_garbled.txt:4: cannot read"):
        tables.read_wrdata(f"{CASES}/tables_wrdata_garbled.txt", SWEEP_NAMES)
    with pytest.raises(tables.MeasureError, match="columns .* expected"):
        tables.read_wrdata(f"{CASES}/tables_sweep.txt", SWEEP_NAMES[:-1])
    with pytest.raises(tables.MeasureError, match="cannot read"):
        tables.read_wrdata(f"{CASES}/tables_nowhere.txt", SWEEP_NAMES)


def test_resistor_figures():
    # rhigh of w = 0.5 um: 1360 Ohm per square over 0.42 um, 320 Ohm in both ends
    short = 1360 * 20 / 0.42 + 320
    long = 1360 * 120 / 0.42 + 320
    sheet, end = tables.resistor_figures(short, long, "rhigh")
    assert sheet == pytest.approx(1360, rel=1e-12)
    assert end == pytest.approx(320, rel=1e-9)
    assert tables.effective_width_um("rppd", 0.5) == pytest.approx(0.512)


def test_effective_width_against_two_widths(tmp_path):
    # Second simulation of the width rule: the slope per um at w = 0.5 and 2 um fixes the lost width,
    # and the end resistance falls as 1/w of the drawn width
    log = tables.run_ngspice(tmp_path / "run", open(f"{CASES}/tables_resistor_widths.sp").read())
    r = tables._printed(log, [f"r{index}" for index in range(1, 9)], "resistor widths")
    for resistor, (long_narrow, short_narrow, long_wide, short_wide) in (
            ("rhigh", (r["r1"], r["r2"], r["r3"], r["r4"])), ("rppd", (r["r5"], r["r6"], r["r7"], r["r8"]))):
        narrow = (long_narrow - short_narrow) / 100
        wide = (long_wide - short_wide) / 100
        lost = (2.0 - 0.5 * narrow / wide) / (1 - narrow / wide)
        assert lost == pytest.approx(tables.NARROWING_UM[resistor], abs=1e-4)
        end_narrow = short_narrow - 20 * narrow
        end_wide = short_wide - 20 * wide
        assert end_wide == pytest.approx(end_narrow * 0.5 / 2.0, rel=1e-3)


def test_densities():
    ratios = [b / a for a, b in zip(tables.DENSITIES_UA_UM, tables.DENSITIES_UA_UM[1:-1])]
    assert all(ratio == pytest.approx(10 ** (1 / 6), rel=1e-4) for ratio in ratios)
    for decade in (0.001, 0.01, 0.1, 1.0, 10.0):
        assert decade in tables.DENSITIES_UA_UM
    assert tables.DENSITIES_UA_UM[0] == 0.001 and tables.DENSITIES_UA_UM[-1] == 30.0


def test_deck():
    corner = corners.find(corners.load(CONFIG), "ss_hot_lowbias")
    deck = tables._deck(corner)
    assert corners.header(corner) in deck
    assert "set num_threads=1" in deck
    assert deck.count(f" ng={tables.FINGERS}\n") == sum(len(vds) * len(vsb) for _, _, vds, vsb in tables.GRID)
    assert f"dc vgs 0 {tables.VGS_STOP_V:g} {tables.VGS_STEP_V:g}" in deck
    assert tables.VGS_STEP_V <= 0.005


def test_measure_needs_a_job():
    with pytest.raises(tables.MeasureError, match="jobs = 0"):
        tables.measure(CONFIG, "build/tables_unused", jobs=0)


# NGSPICE RUNS
def test_ngspice_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tables.MeasureError, match="ngspice is not on the path"):
        tables.run_ngspice(tmp_path / "run", "* empty\n.end\n")


def test_ngspice_error_is_refused(tmp_path):
    deck = open(f"{CASES}/tables_broken_deck.sp").read()
    with pytest.raises(tables.MeasureError, match="deck.sp: ngspice ended with status"):
        tables.run_ngspice(tmp_path / "run", deck)


def test_ngspice_log_error_is_refused(tmp_path):
    # ngspice ends with status 0 here, so only the log tells
    deck = open(f"{CASES}/tables_error_deck.sp").read()
    with pytest.raises(tables.MeasureError, match="vector nowhere is not available"):
        tables.run_ngspice(tmp_path / "run", deck)


# GENERATED TABLES
def test_every_corner_has_tables():
    for corner in corners.load(CONFIG):
        corner_tables = tables.load("tables", corner.name)
        assert corner_tables.temp_c == corner.temp


def test_passives_at_tt_against_kit_cards():
    # Kit figures at 27 C, typical: rsh 1360 and 260 Ohm, end resistance 80 and 35 Ohm um per end over
    # w = 0.5 um, and MIM area and perimeter densities of 1.5 fF/um2 and 40 aF/um over 68 x 68 um.
    tt = tables.load("tables", "tt")
    assert tt.passive("rhigh_sheet_ohm") == pytest.approx(1360, rel=1e-3)
    assert tt.passive("rhigh_end_ohm") == pytest.approx(2 * 80 / 0.5, rel=1e-3)
    assert tt.passive("rppd_sheet_ohm") == pytest.approx(260, rel=1e-3)
    assert tt.passive("rppd_end_ohm") == pytest.approx(2 * 35 / 0.5, rel=1e-3)
    assert tt.passive("cmim_f_um2") == pytest.approx(1.5e-15 + 40e-18 * 4 / 68, rel=1e-3)


@pytest.fixture(scope="module")
def direct_tt():
    results = tables.check(CONFIG, "tables", ["tt"], work_dir="build/tables_test")
    return {result["build"]: result for result in results}


@pytest.mark.parametrize("build", ["50 fingers", "single fingers"])
def test_direct_vgs_step_at_tt(direct_tt, build):
    result = direct_tt[build]
    table, direct = result["step"]
    assert 0.1 < direct < 0.3
    assert abs(table - direct) <= tables.CHECK_VGS_LIMIT_V
    assert result["vgs_ok"] and result["voltages_ok"]


def test_direct_gate_charge_50_fingers_at_tt(direct_tt):
    result = direct_tt["50 fingers"]
    assert result["charge_ok"] and result["figures_ok"]


@pytest.mark.xfail(strict=True, reason="the kit's overlap capacitance per um falls with the finger count, so tables "
                                       "of 50-finger devices put less gate charge on single 10 um fingers")
def test_direct_gate_charge_single_fingers_at_tt(direct_tt):
    table, direct = direct_tt["single fingers"]["charge"]
    assert abs(table / direct - 1) <= tables.CHECK_CHARGE_LIMIT


def test_check_judges_the_table_build_alone():
    judged, single = tables.JUDGED_BUILD, "single fingers"
    assert tables.check_passes([{"build": judged, "ok": True}, {"build": single, "ok": False}])
    assert tables.check_passes([{"build": single, "ok": False}, {"build": judged, "ok": True}])
    assert not tables.check_passes([{"build": judged, "ok": False}, {"build": single, "ok": True}])
    assert not tables.check_passes([{"build": single, "ok": True}])
    assert not tables.check_passes([])


class _Passives:
    def passive(self, name):
        return {"rhigh_sheet_ohm": 1360.0, "rhigh_end_ohm": 320.0, "cmim_f_um2": 1.5e-15}[name]


def test_resistor_against_hand():
    # 1360 Ohm/sq over 70 um on 0.42 um, and 320 Ohm of ends at 0.5 um, which is 160 Ohm at 1 um
    assert tables.resistor_ohm(_Passives(), "rhigh", 0.5, 70.0) == pytest.approx(1360 * 70 / 0.42 + 320)
    assert tables.resistor_ohm(_Passives(), "rhigh", 1.0, 70.0) == pytest.approx(1360 * 70 / 0.92 + 160)
    assert tables.cmim_farad(_Passives(), 68.0, 68.0, 10) == pytest.approx(69.36e-12)


@pytest.mark.parametrize("w,l", [(0.08, 10.0), (0.5, 0.0)])
def test_resistor_without_body(w, l):
    with pytest.raises(tables.TableError):
        tables.resistor_ohm(_Passives(), "rhigh", w, l)
