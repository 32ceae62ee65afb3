import cmath
import math
from dataclasses import dataclass, field

from . import network
from . import tables as table_source
from .network import Network
from .sizing import SizingError, read_toml

VREF = 0.6
VOUT = 1.2
VOUT_HIGH = 1.236
VIN_LOW = 1.5
LOOP_LOADS = (0.0, 0.1e-3, 0.3e-3, 1e-3, 3e-3, 10e-3)
STEP_LOW, STEP_HIGH, STEP_TIME = 0.1e-3, 10e-3, 100e-9
UNDERSHOOT_BUDGET = 0.060
WIRING_V = 0.025
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
SHORT_OHM = 1e-3


class ModelError(ValueError):
    pass


def log_freqs(start, stop, per_decade):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


PSRR_FREQS = log_freqs(10.0, 10e6, 10)
LOOP_FREQS = log_freqs(10.0, 1e9, 40)


# SIZING FILE
_REQUIRED = {
    "cascode_filter": ("sizing", "vds_v", "body"),
    "pass": ("model", "w", "l", "body"),
    "drive": ("buffer_w", "buffer_l", "pullup_base", "pullup_adaptive", "pullup_l", "pullup_cascode_l",
              "pullup_w", "pullup_mirror_ratio", "boost_cap", "sensor_bias", "sensor_adaptive", "sensor_w", "sensor_l", "mirror_l", "mirror_w", "z_cap"),
    "boost": ("current", "standing", "rail_cap", "threshold_v", "reference_tau_s", "quantum_c", "quanta", "kick_swing_v", "trigger_delay_s"),
    "amplifier": ("tail", "input_w", "input_l", "load_l", "out_cap"),
    "divider": ("model", "w", "r1", "r2", "cff"),
    "cout": ("mos_area_um2", "mim_area_um2", "isolation_pf"),
    "bleeder": ("current",),
    "pump_vbst": ("cfly", "vsw_max"),
    "pump_vdrv": ("cfly", "cdrv", "vswd", "vswd_ripple", "kick_dip_v"),
    "bias": ("replica_vsw", "switching"),
}
_TEXT_KEYS = {"sizing", "body", "model"}


def _read_toml(path):
    try:
        return read_toml(path)
    except SizingError as error:
        raise ModelError(str(error)) from None


def load_sizing(path):
    sizing = _read_toml(path)
    for section, keys in _REQUIRED.items():
        table = sizing.get(section)
        if not isinstance(table, dict):
            raise ModelError(f"{path}: no [{section}] table")
        for key in keys:
            value = table.get(key)
            if key in _TEXT_KEYS:
                if not isinstance(value, str):
                    raise ModelError(f"{path}: [{section}] {key} must be a string")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                if not (key in ("isolation_pf", "vswd_ripple", "boost_cap") and value == 0):
                    raise ModelError(f"{path}: [{section}] {key} must be a positive number, not {value!r}")
    for section in ("cascode_filter", "pass"):
        if sizing[section]["body"] not in ("vss", "vout", "source"):
            raise ModelError(f"{path}: [{section}] body must be vss or vout")
    if sizing["pass"]["model"] != NMOS:
        raise ModelError(f"{path}: the hand-sized start has an {NMOS} pass device")
    return sizing


def load_limits(path):
    """Rows of the locked specification by name: (min, max, unit)."""
    data = _read_toml(path)
    rows = {}
    for spec in data.get("spec", []):
        if not isinstance(spec, dict) or "name" not in spec:
            raise ModelError(f"{path}: a [[spec]] row has no name")
        if spec.get("stretch") or spec.get("samples"):
            continue
        rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""))
    return rows


# WORST CORNER AND JUDGEMENT
def worst(values, sense):
    """(corner, value) of the worst corner: least for an 'at least' row, greatest for an 'at most' row."""
    if not values:
        raise ModelError("no corner to pick a worst from")
    for corner, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{corner}: {value!r} is not a figure")
    if sense == "min":
        return min(values.items(), key=lambda item: item[1])
    if sense == "max":
        return max(values.items(), key=lambda item: item[1])
    raise ModelError(f"unknown sense {sense!r}")


def judge(value, low=None, high=None):
    if low is None and high is None:
        raise ModelError("a row needs a min or a max")
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{value!r} is not a figure")
    return (low is None or value >= low) and (high is None or value <= high)


# DEVICES
@dataclass
class Op:
    vgs: float
    vth: float
    vdsat: float
    gm: float
    gmb: float
    gds: float
    cgs: float
    cgd: float
    cgb: float

    @property
    def cgg(self):
        return self.cgs + self.cgd + self.cgb


def mos_op(tables, device, l_um, w_um, current_a, vds_v, vsb_v):
    if w_um <= 0 or current_a <= 0:
        raise ModelError(f"{device} of w={w_um} um at {current_a} A has no operating point")
    curve = tables.mos(device, l_um, vds_v, vsb_v)
    point = curve.at_current(current_a / w_um * 1e6)
    return Op(vgs=point["vgs_v"], vth=point["vth_v"], vdsat=point["vdsat_v"],
              gm=point["gm"] * w_um, gmb=point["gmb"] * w_um, gds=point["gds"] * w_um,
              cgs=point["cgs"] * w_um, cgd=point["cgd"] * w_um, cgb=point["cgb"] * w_um)


def cascoded_conductance(lower, upper):
    """Output conductance of a device under a cascode."""
    return lower.gds * upper.gds / (upper.gm + upper.gmb + upper.gds)


# PASSIVES
def rhigh_ohm(tables, w_um, l_um):
    return table_source.resistor_ohm(tables, "rhigh", w_um, l_um)


def pump_ohm(fclk, cfly):
    """Averaged output resistance of two flying capacitors in antiphase."""
    return 1.0 / (2.0 * fclk * cfly)


def rc_corner_hz(r_ohm, c_farad):
    if r_ohm <= 0 or c_farad <= 0:
        raise ModelError(f"no corner for R={r_ohm}, C={c_farad}")
    return 1.0 / (2 * math.pi * r_ohm * c_farad)


# SUPPLY-RIPPLE ARTICLE: POLE-ZERO MODEL
def article_psrr(freq_hz, loop_dc, bw_hz, pout_hz, open_loop, front=1.0):
    """VOUT/VIN of the article's pole-zero model.

    Good rejection at DC set by the loop gain, a zero at the loop bandwidth, flattening at the UGF
    (loop_dc * bw), and the output pole beyond it. `open_loop` is VOUT/VINT with the loop open and
    `front` the phasor that the cascode front end passes from VIN to VINT.
    """
    s = 1j * freq_hz
    loop = loop_dc / (1 + s / bw_hz)
    return front * open_loop / (1 + s / pout_hz) / (1 + loop)


def filtered_front(freq_hz, corner_hz, direct):
    """Front end with the RF CF pole: the gate path falls above the corner, the direct path stays."""
    return direct + 1.0 / (1 + 1j * freq_hz / corner_hz) * (1 - direct)


# LECTURE: LINE REGULATION
def line_regulation_pmos(beta, gm1, ro1):
    return 1.0 / (beta * gm1 * ro1)


def line_regulation_nmos(beta, gm1, ro1, gm2, rds):
    return 1.0 / (beta * gm1 * ro1 * gm2 * rds)


# UNDERSHOOT BUDGET
def hold_time(cout, dv, slope):
    """Time that COUT alone holds VOUT within dv on a load ramp of the given slope."""
    if cout <= 0 or dv <= 0 or slope <= 0:
        raise ModelError("hold time needs a positive C, dV and slope")
    return math.sqrt(2 * cout * dv / slope)


def linear_error(slope, fu_hz, cout):
    """Error of a linear loop of crossover fu following a load ramp into COUT."""
    if fu_hz <= 0 or cout <= 0:
        raise ModelError("linear error needs a positive crossover and COUT")
    return slope / ((2 * math.pi * fu_hz) ** 2 * cout)


# CORNER CONTEXT
@dataclass
class Context:
    corner: object
    tables: object
    sizing: dict
    filter_sizing: object
    vin: float = VIN_LOW

    @property
    def name(self):
        return self.corner.name

    def param(self, key):
        try:
            return float(self.corner.params[key])
        except (KeyError, TypeError, ValueError):
            raise ModelError(f"corner {self.name} has no numeric {key}") from None

    @property
    def bias_scale(self):
        """Bias currents follow IBIAS, which is 1.0 uA at tt."""
        return self.param("ibias") / 1e-6

    @property
    def fclk(self):
        return self.param("fclk")

    # cascode_filter
    @property
    def casc_w(self):
        return self.filter_sizing.mn_casc.w_total

    @property
    def rf(self):
        return rhigh_ohm(self.tables, self.filter_sizing.rf.w, self.filter_sizing.rf.l)

    @property
    def cf(self):
        cf = self.filter_sizing.cf
        return table_source.cmim_farad(self.tables, cf.w, cf.l, cf.units)

    def casc_op(self, current):
        vds = self.sizing["cascode_filter"]["vds_v"]
        vsb = 0.0 if self.sizing["cascode_filter"]["body"] != "vss" else self.vin - vds
        return mos_op(self.tables, NMOS, self.filter_sizing.mn_casc.l, self.casc_w, current, vds, min(vsb, 1.4))

    @property
    def vint(self):
        return self.vin - self.sizing["cascode_filter"]["vds_v"]

    # pass device
    def pass_vsb(self, vout=VOUT):
        return vout if self.sizing["pass"]["body"] == "vss" else 0.0

    def pass_op(self, current, vout=VOUT, vds=None):
        """Pass device with the wiring's 25 mV at 10 mA taken off its VDS."""
        p = self.sizing["pass"]
        vds = self.vint - vout - WIRING_V * current / 10e-3 if vds is None else vds
        return mos_op(self.tables, NMOS, p["l"], p["w"], current, vds, self.pass_vsb(vout))

    @property
    def standing(self):
        """Current that the pass device carries besides the load: bleeder and divider."""
        divider = self.sizing["divider"]
        return self.sizing["bleeder"]["current"] + VOUT / (divider["r1"] + divider["r2"])

    # rails
    @property
    def r_vbst(self):
        return pump_ohm(self.fclk, self.sizing["pump_vbst"]["cfly"])

    @property
    def r_vdrv(self):
        return pump_ohm(self.fclk, self.sizing["pump_vdrv"]["cfly"])

    # output capacitance
    def cox_hv(self):
        """Gate capacitance per um2 of a long sg13_hv_nmos in strong inversion."""
        curve = self.tables.mos(NMOS, 1.0, 0.2, 0.0)
        point = curve.at_current(10.0)
        return (point["cgs"] + point["cgd"] + point["cgb"]) / 1.0

    @property
    def cout(self):
        c = self.sizing["cout"]
        return (c["mos_area_um2"] * self.cox_hv() + c["mim_area_um2"] * self.tables.passive("cmim_f_um2")
                + c["isolation_pf"] * 1e-12)


def contexts(corner_list, table_source, sizing, filter_sizing, vin=VIN_LOW):
    return [Context(corner, table_source(corner.name), sizing, filter_sizing, vin) for corner in corner_list]


# FRONT END
def add_front_end(net, ctx, load, rf_shorted=False):
    """VBST pump, RF, CF and MN_CASC from VIN to VINT.

    Fixed nodes: vin_d (MN_CASC drain), vin_cgd (the far plate of its CGD) and bst_src (the averaged pump,
    VIN + VSW), so that each path from VIN can be driven alone.
    """
    casc = ctx.casc_op(load + ctx.standing)
    net.r("bst_src", "vbst", ctx.r_vbst)
    net.r("vbst", "vg", SHORT_OHM if rf_shorted else ctx.rf)
    net.c("vg", "0", ctx.cf)
    net.gm("vin_d", "vint", "vg", "vint", casc.gm)
    net.g("vin_d", "vint", casc.gds)
    net.c("vg", "vin_cgd", casc.cgd)
    net.c("vg", "vint", casc.cgs)
    if ctx.sizing["cascode_filter"]["body"] == "vss":
        net.gm("vin_d", "vint", "0", "vint", casc.gmb)
        net.c("vg", "0", casc.cgb)
    else:
        net.c("vg", "vint", casc.cgb)
    return casc


def add_vdrv(net, ctx):
    net.r("drv_src", "vdrv", ctx.r_vdrv)
    net.c("vdrv", "0", ctx.sizing["pump_vdrv"]["cdrv"])


def add_output(net, ctx, load):
    """COUT, divider with its feed-forward capacitor, and the amplifier's input capacitance on VFB."""
    divider = ctx.sizing["divider"]
    amp = ctx.sizing["amplifier"]
    net.c("vout", "0", ctx.cout)
    net.r("vout", "vfb", divider["r1"])
    net.c("vout", "vfb", divider["cff"])
    net.r("vfb", "0", divider["r2"])
    pair = mos_op(ctx.tables, PMOS, amp["input_l"], amp["input_w"], amp["tail"] * ctx.bias_scale / 2, 0.5, 0.0)
    net.c("vfb", "0", pair.cgs + pair.cgd)
    # current-source load: no conductance


def add_nmos_pass(net, ctx, op, gate="vpg", control=None):
    """Pass NMOS from VINT to VOUT; `control` replaces the gate as the controlling node when the loop is broken."""
    net.gm("vint", "vout", control or gate, "vout", op.gm)
    net.g("vint", "vout", op.gds)
    net.c(gate, "vout", op.cgs)
    net.c(gate, "vint", op.cgd)
    if ctx.sizing["pass"]["body"] == "vss":
        net.gm("vint", "vout", "0", "vout", op.gmb)
        net.c(gate, "0", op.cgb)
    else:
        net.c(gate, "vout", op.cgb)


def add_pmos_pass(net, op, gate="vgp", control=None):
    net.gm("vint", "vout", "vint", "0", op.gm)
    net.gm("vint", "vout", "0", control or gate, op.gm)
    net.g("vint", "vout", op.gds)
    net.c(gate, "vint", op.cgs + op.cgb)
    net.c(gate, "vout", op.cgd)


# CANDIDATES
# Each builds the small-signal network of front end and core at one load. With `broken` set, the
# transconductance that every loop passes through is driven by the fixed node `test` instead of its
# control voltage, and the loop gain is minus that control voltage (Bode's return ratio).
SUPPLY_NODES = ("vin_d", "vin_cgd", "bst_src", "drv_src")


class Candidate:
    key = ""
    title = ""
    simulated = {}
    control = ""
    sizing_lines = ()

    def build(self, ctx, load, rf_shorted=False, broken=False):
        raise NotImplementedError

    def iq(self, ctx, vin):
        raise NotImplementedError

    def first_sizing(self, ctx):
        return list(self.sizing_lines)


def _outer_amp(net, ctx, node):
    """Slow OTA with a PMOS input pair: VFB up pulls `node` down."""
    amp = ctx.sizing["amplifier"]
    half = amp["tail"] * ctx.bias_scale / 2
    pair = mos_op(ctx.tables, PMOS, amp["input_l"], amp["input_w"], half, 0.5, 0.0)
    load = mos_op(ctx.tables, NMOS, amp["load_l"], amp["input_w"], half, 0.5, 0.0)
    net.gm(node, "0", "vfb", "0", pair.gm)
    net.g(node, "0", pair.gds + load.gds)
    net.c(node, "0", amp["out_cap"])
    return pair, load


class FollowerClassAB(Candidate):
    key = "follower_ab"
    title = "NMOS follower, buffered class-AB drive and transient boost"
    # the probe's undershoot with a transistor-level charge kick; 203 mV without any boost
    simulated = {"psrr": 41.4, "phase_margin": 56.0, "undershoot": 56.1, "undershoot_noboost": 203.0,
                 "iq_core": 23.5, "psrr_frozen": 27.2}
    control = "z"
    gate = "vpg"

    def drive(self, ctx, load):
        d = ctx.sizing["drive"]
        pullup = d["pullup_base"] * ctx.bias_scale + d["pullup_adaptive"] * (load + ctx.standing)
        buffer = mos_op(ctx.tables, PMOS, d["buffer_l"], d["buffer_w"], pullup, 1.0, 0.0)
        lower = mos_op(ctx.tables, PMOS, d["pullup_l"], d["pullup_w"], pullup, 0.2, 0.0)
        upper = mos_op(ctx.tables, PMOS, d["pullup_cascode_l"], d["pullup_w"], pullup, 0.2, 0.0)
        bias = d["sensor_bias"] * ctx.bias_scale + d["sensor_adaptive"] * (load + ctx.standing)
        sense_n = mos_op(ctx.tables, NMOS, d["sensor_l"], d["sensor_w"], bias, 0.5, 0.0)
        sense_p = mos_op(ctx.tables, PMOS, d["sensor_l"], d["sensor_w"], bias, 0.5, 0.0)
        mirror = mos_op(ctx.tables, PMOS, d["mirror_l"], d["mirror_w"], bias, 0.2, 0.0)
        return {"pullup": pullup, "buffer": buffer, "g_pullup": cascoded_conductance(lower, upper), "pullup_op": lower,
                "pullup_vdsat": lower.vdsat + upper.vdsat, "sense_n": sense_n, "sense_p": sense_p,
                "g_mirror": cascoded_conductance(mirror, mirror), "kick_c": self.kick_c(ctx)}

    @staticmethod
    def kick_c(ctx):
        """All the kick capacitors on one node: one per quantum."""
        boost = ctx.sizing["boost"]
        return boost["quanta"] * boost["quantum_c"] / boost["kick_swing_v"]

    def build(self, ctx, load, rf_shorted=False, broken=False):
        net = Network()
        add_front_end(net, ctx, load, rf_shorted)
        add_vdrv(net, ctx)
        op = ctx.pass_op(load + ctx.standing)
        add_nmos_pass(net, ctx, op)
        add_output(net, ctx, load)
        d = self.drive(ctx, load)

        # buffer: PMOS follower from Z onto the pass gate, its well on its source
        buffer = d["buffer"]
        net.gm("vpg", "0", "vpg", "test" if broken else "z", buffer.gm)
        net.g("vpg", "0", buffer.gds)
        net.c("z", "vpg", buffer.cgs)
        net.c("z", "0", buffer.cgd + buffer.cgb)
        net.g("vdrv", "vpg", d["g_pullup"])
        # capacitive boost: VOUT couples onto the pull-up's gate, whose diode sets the high-pass corner
        sizing = ctx.sizing["drive"]
        if sizing["boost_cap"] > 0:
            net.c("vout", "pb", sizing["boost_cap"])
            net.g("pb", "vdrv", d["pullup_op"].gm / sizing["pullup_mirror_ratio"])
            net.gm("vdrv", "vpg", "vdrv", "pb", d["pullup_op"].gm)

        # class-AB sensors on VOUT into Z, reference moved by the outer amplifier
        gm_sense = d["sense_n"].gm + d["sense_p"].gm
        net.gm("z", "0", "vout", "vo", gm_sense)
        net.g("z", "vdrv", d["g_mirror"])
        net.g("z", "0", d["sense_p"].gds)
        net.c("z", "0", ctx.sizing["drive"]["z_cap"] + d["kick_c"])
        net.c("vpg", "0", d["kick_c"])
        _outer_amp(net, ctx, "vo")
        return net

    def core_currents(self, ctx):
        """Currents at 0 mA on VDRV and on VIN, pumps, bias and divider left out."""
        return drive_current(ctx, 0.0), ctx.sizing["amplifier"]["tail"] * ctx.bias_scale

    def iq(self, ctx, vin):
        return _iq(ctx, vin, *self.core_currents(ctx))


class FollowerDirect(Candidate):
    key = "follower_direct"
    title = "NMOS follower, amplifier driving the pass gate directly"
    simulated = {"psrr": 32.6, "phase_margin": 44.0, "undershoot": 164.0}
    control = "vfb"
    gate = "vpg"
    tail = 20e-6
    sizing_lines = ("one-stage OTA on VDRV, PMOS input pair 20/1 um, 20 uA tail at ibias = 1.0 uA, "
                    "NMOS mirror load 1 um, output on the pass gate",)

    def amp(self, ctx):
        half = self.tail * ctx.bias_scale / 2
        pair = mos_op(ctx.tables, PMOS, 1.0, 20.0, half, 0.5, 0.0)
        load_n = mos_op(ctx.tables, NMOS, 1.0, 20.0, half, 1.0, 0.0)
        load_p = mos_op(ctx.tables, PMOS, 1.0, 20.0, half, 0.5, 0.0)
        return pair, load_n, load_p

    def build(self, ctx, load, rf_shorted=False, broken=False):
        net = Network()
        add_front_end(net, ctx, load, rf_shorted)
        add_vdrv(net, ctx)
        add_nmos_pass(net, ctx, ctx.pass_op(load + ctx.standing))
        add_output(net, ctx, load)
        pair, load_n, load_p = self.amp(ctx)
        net.gm("vpg", "0", "test" if broken else "vfb", "0", pair.gm)
        net.g("vpg", "0", load_n.gds)
        net.g("vpg", "vdrv", load_p.gds)
        return net

    def core_currents(self, ctx):
        return self.tail * ctx.bias_scale, 0.0

    def iq(self, ctx, vin):
        return _iq(ctx, vin, *self.core_currents(ctx))


class PmosFoldedFvf(Candidate):
    key = "pmos_fvf"
    title = "PMOS pass, folded and cascoded flipped voltage follower"
    simulated = {"psrr": 29.4, "phase_margin": 47.0, "undershoot": 426.0, "iq_core": 106.0}
    control = ("vr", "vout")
    gate = "x"
    pass_w = 6000.0
    control_bias = 20e-6
    miller = 1e-12
    sizing_lines = ("sg13_hv_pmos pass device 6 mm at L = 0.45 um, body on VINT",
                    "common-gate control device 20/0.45 um on 20 uA, folded into X through cascodes of L = 1 um",
                    "1 pF from X to VOUT",
                    "outer amplifier as in the hand-sized start")

    def pass_op(self, ctx, load):
        return mos_op(ctx.tables, PMOS, 0.45, self.pass_w, load + ctx.standing, 0.2, 0.0)

    def pull_down(self, ctx):
        """X falls on the class-A sink alone once the control device cuts off."""
        bias = self.control_bias * ctx.bias_scale
        control = mos_op(ctx.tables, PMOS, 0.45, 20.0, bias, 0.5, 0.0)
        return bias, control.gm

    def build(self, ctx, load, rf_shorted=False, broken=False):
        net = Network()
        add_front_end(net, ctx, load, rf_shorted)
        add_vdrv(net, ctx)
        op = self.pass_op(ctx, load)
        add_pmos_pass(net, op, gate="x")
        add_output(net, ctx, load)
        bias = self.control_bias * ctx.bias_scale
        control = mos_op(ctx.tables, PMOS, 0.45, 20.0, bias, 0.5, 0.0)
        fold_p = mos_op(ctx.tables, PMOS, 1.0, 20.0, bias, 0.2, 0.0)
        fold_n = mos_op(ctx.tables, NMOS, 1.0, 20.0, bias, 0.2, 0.0)
        if broken:
            net.gm("x", "0", "test", "0", control.gm)
        else:
            net.gm("x", "0", "vr", "vout", control.gm)
        net.g("x", "vint", cascoded_conductance(fold_p, fold_p))
        net.g("x", "0", cascoded_conductance(fold_n, fold_n))
        net.c("x", "0", 0.2e-12)
        net.c("x", "vout", self.miller)
        _outer_amp(net, ctx, "vr")
        return net

    def core_currents(self, ctx):
        return 0.0, (3 * self.control_bias + ctx.sizing["amplifier"]["tail"]) * ctx.bias_scale

    def iq(self, ctx, vin):
        return _iq(ctx, vin, *self.core_currents(ctx))


class PmosBuffered(Candidate):
    key = "pmos_buffered"
    title = "PMOS pass, buffered two-stage amplifier with adaptive bias"
    simulated = {}
    control = "vfb"
    gate = "vgp"
    pass_w = 6000.0
    stage1 = 10e-6
    stage2 = 20e-6
    buffer_base = 10e-6
    buffer_ratio = 0.01
    miller = 2e-12
    sizing_lines = ("sg13_hv_pmos pass device 6 mm at L = 0.45 um, body on VINT",
                    "PMOS input pair 20/1 um on 10 uA, NMOS common-source second stage 20/0.45 um on 20 uA "
                    "with a PMOS load from VINT, 2 pF Miller capacitor with a 1/gm2 nulling resistor",
                    "NMOS follower buffer 100/0.45 um from VINT onto the pass gate, 10 uA plus 1 % of the load")

    def pass_op(self, ctx, load):
        return mos_op(ctx.tables, PMOS, 0.45, self.pass_w, load + ctx.standing, 0.2, 0.0)

    def pull_down(self, ctx):
        """The buffer's sink at the starting load, or the first stage slewing the Miller capacitor."""
        scale = ctx.bias_scale
        sink = self.buffer_base * scale + self.buffer_ratio * (STEP_LOW + ctx.standing)
        op = self.pass_op(ctx, STEP_LOW)
        slew = self.stage1 * scale / self.miller * (op.cgs + op.cgd + op.cgb)
        return min(sink, slew), 1e-2

    def build(self, ctx, load, rf_shorted=False, broken=False):
        net = Network()
        add_front_end(net, ctx, load, rf_shorted)
        add_vdrv(net, ctx)
        add_pmos_pass(net, self.pass_op(ctx, load), gate="vgp")
        add_output(net, ctx, load)
        scale = ctx.bias_scale
        pair = mos_op(ctx.tables, PMOS, 1.0, 20.0, self.stage1 * scale / 2, 0.5, 0.0)
        mirror = mos_op(ctx.tables, NMOS, 1.0, 20.0, self.stage1 * scale / 2, 0.5, 0.0)
        second = mos_op(ctx.tables, NMOS, 0.45, 20.0, self.stage2 * scale, 0.5, 0.0)
        second_load = mos_op(ctx.tables, PMOS, 1.0, 20.0, self.stage2 * scale, 0.5, 0.0)
        buffer_current = self.buffer_base * scale + self.buffer_ratio * (load + ctx.standing)
        buffer = mos_op(ctx.tables, NMOS, 0.45, 100.0, buffer_current, 1.0, 0.0)
        sink = mos_op(ctx.tables, NMOS, 1.0, 20.0, buffer_current, 0.2, 0.0)

        net.gm("a1", "0", "test" if broken else "vfb", "0", pair.gm)
        net.g("a1", "0", pair.gds + mirror.gds)
        net.gm("a2", "0", "a1", "0", second.gm)
        net.g("a2", "0", second.gds)
        net.g("a2", "vint", second_load.gds)
        net.r("a1", "cc", 1.0 / second.gm)
        net.c("cc", "a2", self.miller)
        net.gm("vint", "vgp", "a2", "vgp", buffer.gm)
        net.g("vint", "vgp", buffer.gds)
        net.g("vgp", "0", sink.gds)
        net.c("a2", "vgp", buffer.cgs)
        net.c("a2", "0", buffer.cgd)
        return net

    def core_currents(self, ctx):
        scale = ctx.bias_scale
        return 0.0, (self.stage1 + self.stage2 + self.buffer_base) * scale + self.buffer_ratio * ctx.standing

    def iq(self, ctx, vin):
        return _iq(ctx, vin, *self.core_currents(ctx))


CANDIDATES = (FollowerDirect(), FollowerClassAB(), PmosFoldedFvf(), PmosBuffered())
CHOSEN = "follower_ab"


def candidate(key):
    for item in CANDIDATES:
        if item.key == key:
            return item
    raise ModelError(f"no candidate {key!r}")


# QUIESCENT CURRENT
def fold_back_knee(vsw):
    return 3.6 - vsw


def _iq(ctx, vin, on_vdrv, on_vin):
    """Quiescent current at 0 mA from VIN.

    VDRV's load is drawn twice from VIN while its pump runs, below the fold-back knee. Above the knee both
    pumps idle, so the switching current falls with the swing.
    """
    pump = ctx.sizing["pump_vdrv"]
    bias = ctx.sizing["bias"]
    pumping = vin < fold_back_knee(pump["vswd"])
    swing = max(0.0, min(pump["vswd"], 3.6 - vin)) / pump["vswd"]
    # half the switching is level shifters and clock buffers on VIN, half the bottom-plate drivers on the swing
    switching = bias["switching"] * (0.5 * vin / VIN_LOW + 0.5 * swing)
    return ((2 if pumping else 1) * on_vdrv + on_vin
            + bias["replica_vsw"] * ctx.bias_scale / 1.3
            + ctx.standing + switching)


# SMALL-SIGNAL ANALYSES
def supply_drive(ctx, which=SUPPLY_NODES, vbst_held=False):
    """Phasors of the supply nodes for 1 V of ripple on VIN."""
    values = {"vin_d": 1.0, "vin_cgd": 1.0, "bst_src": 0.0 if vbst_held else 1.0,
              "drv_src": 1.0 + ctx.sizing["pump_vdrv"]["vswd_ripple"]}
    return {node: (values[node] if node in which else 0.0) for node in SUPPLY_NODES}


def psrr_curve(cand, ctx, load=10e-3, rf_shorted=False, vbst_held=False, freqs=PSRR_FREQS, which=SUPPLY_NODES,
               frozen_gate=False):
    """VOUT/VIN and VINT/VIN phasors over frequency; `frozen_gate` holds the pass gate at ac ground."""
    net = cand.build(ctx, load, rf_shorted)
    fixed = supply_drive(ctx, which, vbst_held)
    fixed["test"] = 0.0
    if frozen_gate:
        fixed[cand.gate] = 0.0
    rows = []
    for f in freqs:
        v = net.solve(f, fixed)
        rows.append((f, v["vout"], v["vint"]))
    return rows


def psrr_min(rows, fmax=1e6):
    """Least rejection in dB up to fmax, and its frequency."""
    inside = [(-network.db(vout), f) for f, vout, _ in rows if f <= fmax * (1 + 1e-9)]
    if not inside:
        raise ModelError("no PSRR point up to the limit frequency")
    return min(inside)


def psrr_at(rows, freq):
    for f, vout, _ in rows:
        if abs(f / freq - 1) < 1e-6:
            return -network.db(vout)
    raise ModelError(f"no PSRR point at {freq} Hz")


def loop_gain(cand, ctx, load, freqs=LOOP_FREQS):
    net = cand.build(ctx, load, broken=True)
    fixed = {node: 0.0 for node in SUPPLY_NODES}
    fixed["test"] = 1.0
    positive, negative = cand.control if isinstance(cand.control, tuple) else (cand.control, "0")
    rows = []
    for f in freqs:
        v = net.solve(f, fixed)
        rows.append((f, -(v[positive] - v.get(negative, 0.0))))
    return rows


def crossover(rows):
    """UGF and phase margin of a loop gain: the last fall of |T| through 1, phase unwrapped from the start."""
    phases = []
    previous = None
    for _, t in rows:
        phase = math.degrees(cmath.phase(t))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        phases.append(phase)
        previous = phase
    if abs(rows[0][1]) <= 1:
        raise ModelError("loop gain is below 1 at the lowest frequency")
    if rows[0][1].real <= 0:
        raise ModelError("loop gain is not negative feedback at the lowest frequency")
    found = None
    for k in range(1, len(rows)):
        (f0, t0), (f1, t1) = rows[k - 1], rows[k]
        if abs(t0) >= 1 > abs(t1):
            x = math.log(abs(t0)) / (math.log(abs(t0)) - math.log(abs(t1)))
            f = f0 * (f1 / f0) ** x
            phase = phases[k - 1] + x * (phases[k] - phases[k - 1])
            found = (f, network.wrap_degrees(180 + phase))
    if found is None:
        raise ModelError("loop gain does not fall through 1 in the frequency range")
    return found


def loop_at(rows, freq):
    for f, t in rows:
        if abs(f / freq - 1) < 1e-6:
            return t
    raise ModelError(f"no loop-gain point at {freq} Hz")


def dc_loop_gain(rows):
    return abs(rows[0][1])


def bandwidth(rows):
    """Frequency where the loop gain has fallen 3 dB from its low-frequency value."""
    target = abs(rows[0][1]) / math.sqrt(2)
    for (f0, t0), (f1, t1) in zip(rows, rows[1:]):
        if abs(t0) >= target > abs(t1):
            x = math.log(abs(t0) / target) / math.log(abs(t0) / abs(t1))
            return f0 * (f1 / f0) ** x
    raise ModelError("loop gain never falls 3 dB")


def front_end_terms(cand, ctx, freq, load=10e-3, rf_shorted=False):
    """VINT/VIN split into the drain (gds), CGD and VBST paths, and the drive-rail path, at one frequency."""
    net = cand.build(ctx, load, rf_shorted)
    terms = {}
    for node in SUPPLY_NODES:
        fixed = supply_drive(ctx, (node,))
        fixed["test"] = 0.0
        v = net.solve(freq, fixed)
        terms[node] = (v["vint"], v["vout"])
    return terms


# LARGE-SIGNAL LOAD STEP
BOLTZMANN_Q = 8.617333e-5
SLOPE_FACTOR = 1.3


def thermal_voltage(temp_c):
    return BOLTZMANN_Q * (temp_c + 273.15)


def load_ramp(t, low=STEP_LOW, high=STEP_HIGH, rise=STEP_TIME):
    return low + (high - low) * min(max(t / rise, 0.0), 1.0)


@dataclass
class StepResult:
    undershoot: float
    minimum_at: float
    kicks: int = 0
    trace: list = field(default_factory=list)


def vgs_range(curve):
    values = curve.figures["vgs_v"]
    return values[0], values[-1]


def step_follower(ctx, gate_current, state=None, t_end=300e-9, dt=0.01e-9):
    """Euler run of an NMOS follower on the 0.1 to 10 mA ramp.

    `gate_current(t, e, dvout_dt, dvpg, state)` returns the current into the pass gate and a charge kicked
    onto it (None holds the gate), for an error e below the starting VOUT and a gate dvpg above its starting voltage. The
    follower's CGS (and CGB with its body on VOUT) is charged by VGS, CGD (or CGB on VSS) by the gate alone.
    """
    p = ctx.sizing["pass"]
    curve = ctx.tables.mos(NMOS, p["l"], ctx.vint - VOUT, ctx.pass_vsb())
    low, high = vgs_range(curve)
    w = p["w"]
    vgs0 = curve.at_current((STEP_LOW + ctx.standing) / w * 1e6)["vgs_v"]
    vout, vgs = VOUT, vgs0
    cout = ctx.cout
    state = {} if state is None else state
    lowest, lowest_at = vout, 0.0
    t = 0.0
    while t < t_end:
        point = curve.at_vgs(vgs)
        ipass = point["id_ua_um"] * 1e-6 * w
        dvout = (ipass - load_ramp(t) - ctx.standing) / cout
        c_source = (point["cgs"] + (point["cgb"] if p["body"] != "vss" else 0.0)) * w
        c_drain = (point["cgd"] + (point["cgb"] if p["body"] == "vss" else 0.0)) * w
        dvpg = vgs - vgs0 + vout - VOUT
        state["gate_c"] = c_source + c_drain
        if gate_current is None:
            dvg = 0.0
        else:
            igate, jump = gate_current(t, VOUT - vout, dvout, dvpg, state)
            # dVG = (i dt + q + C_source dVOUT) / (C_source + C_drain)
            dvg = (igate * dt + jump + c_source * dvout * dt) / (c_source + c_drain)
        vout += dvout * dt
        vgs = min(max(vgs + dvg - dvout * dt, low), high)
        if vout < lowest:
            lowest, lowest_at = vout, t
        t += dt
    return StepResult(undershoot=VOUT - lowest, minimum_at=lowest_at, kicks=state.get("kicks", 0))


def step_classab(ctx, with_boost=True, dt=0.01e-9):
    """Buffered class-AB drive: Z integrates the sensors' current, the buffer follows Z down, and the gate
    rises only on the pull-up, the boost's proportional current and its charge kicks."""
    d = candidate("follower_ab").drive(ctx, STEP_LOW)
    boost = ctx.sizing["boost"]
    n_ut = SLOPE_FACTOR * thermal_voltage(ctx.corner.temp)
    i_sense = ctx.sizing["drive"]["sensor_bias"] * ctx.bias_scale
    c_z = ctx.sizing["drive"]["z_cap"] + d["kick_c"] + d["buffer"].cgs + d["buffer"].cgd
    pullup = d["pullup"]

    def gate_current(t, e, dvout, dvpg, state):
        # each sensor delivers at most ten times its bias
        state["z"] += 2 * i_sense * math.sinh(max(min(e / n_ut, 3.0), -3.0)) * dt / c_z
        jump = 0.0
        i_boost = 0.0
        if with_boost:
            if state["armed_at"] is None and e >= boost["threshold_v"]:
                state["armed_at"] = t
            armed = state["armed_at"]
            if armed is not None and state["kicks"] < boost["quanta"]:
                due = armed + boost["trigger_delay_s"] * (state["kicks"] + 1)
                if t >= due and (state["kicks"] == 0 or dvout < 0):
                    state["kicks"] += 1
                    # the Z kick is sized to lift Z with the gate, so the buffer keeps the charge
                    jump = boost["quantum_c"]
                    state["z"] += boost["quantum_c"] / state["gate_c"]
            if armed is not None and t >= armed + boost["trigger_delay_s"]:
                i_boost = boost["current"] * min(max(e / boost["threshold_v"] - 1, 0.0), 1.0)
        i_buffer = pullup * math.exp(max(min((dvpg - state["z"]) / n_ut, 5.0), -30.0))
        return pullup + i_boost - i_buffer, jump

    return step_follower(ctx, gate_current, {"z": 0.0, "armed_at": None, "kicks": 0}, dt=dt)


def step_direct(ctx, dt=0.01e-9):
    """Amplifier on the gate: an OTA whose output current saturates at its tail."""
    cand = candidate("follower_direct")
    pair, _, _ = cand.amp(ctx)
    tail = cand.tail * ctx.bias_scale
    beta = VREF / VOUT

    def gate_current(t, e, dvout, dvpg, state):
        return max(min(pair.gm * beta * e, tail), -tail), 0.0

    return step_follower(ctx, gate_current, dt=dt)


def step_pmos(ctx, cand, dt=0.01e-9, t_end=300e-9):
    """PMOS pass device whose gate is pulled down at most by `cand.pull_down(ctx)`."""
    op = cand.pass_op(ctx, STEP_LOW)
    curve = ctx.tables.mos(PMOS, 0.45, 0.2, 0.0)
    low, high = vgs_range(curve)
    w = cand.pass_w
    vsg0 = op.vgs
    vsg, vout = vsg0, VOUT
    lowest = VOUT
    limit, gain = cand.pull_down(ctx)
    t = 0.0
    while t < t_end:
        point = curve.at_vgs(vsg)
        ipass = point["id_ua_um"] * 1e-6 * w
        dvout = (ipass - load_ramp(t) - ctx.standing) / ctx.cout
        e = VOUT - vout
        i_gate = min(gain * e, limit) if e > 0 else max(gain * e, -limit)
        c_source = (point["cgs"] + point["cgb"]) * w
        c_drain = point["cgd"] * w
        # VSG rises as the gate falls; CGD also sees VOUT
        dvsg = (i_gate * dt - c_drain * dvout * dt) / (c_source + c_drain)
        vout += dvout * dt
        vsg = min(max(vsg + dvsg, low), high)
        lowest = min(lowest, vout)
        t += dt
    return StepResult(undershoot=VOUT - lowest, minimum_at=0.0)


def undershoot(cand, ctx, dt=0.01e-9):
    if cand.key == "follower_ab":
        return step_classab(ctx, dt=dt)
    if cand.key == "follower_direct":
        return step_direct(ctx, dt=dt)
    return step_pmos(ctx, cand, dt=dt)


# GATE TRAVEL AND CHARGE
def gate_travel(ctx, body, low, high, vds=None):
    """VGS rise and gate charge of the pass device between two load states, body on VSS or VOUT."""
    p = ctx.sizing["pass"]
    vsb = VOUT if body == "vss" else 0.0
    vds = ctx.vint - VOUT if vds is None else vds
    curve = ctx.tables.mos(NMOS, p["l"], vds, vsb)
    w = p["w"]
    a = curve.at_current((low + ctx.standing) / w * 1e6)
    b = curve.at_current((high + ctx.standing) / w * 1e6)
    charge = curve.gate_charge((low + ctx.standing) / w * 1e6, (high + ctx.standing) / w * 1e6) * w
    return {"dvgs": b["vgs_v"] - a["vgs_v"], "charge": charge, "vgs_high": b["vgs_v"]}


def undershoot_budget(ctx, fu_hz=None):
    """Hold time of COUT alone, the load and gate travel reached by then, and the gate current needed."""
    slope = (STEP_HIGH - STEP_LOW) / STEP_TIME
    cout = ctx.cout
    hold = hold_time(cout, UNDERSHOOT_BUDGET, slope)
    reached = load_ramp(hold)
    early = gate_travel(ctx, ctx.sizing["pass"]["body"], STEP_LOW, reached)
    full = gate_travel(ctx, ctx.sizing["pass"]["body"], STEP_LOW, STEP_HIGH)
    result = {"cout": cout, "hold": hold, "load_at_hold": reached, "dvgs_at_hold": early["dvgs"],
              "charge_at_hold": early["charge"], "current_at_hold": early["charge"] / hold,
              "dvgs_full": full["dvgs"], "charge_full": full["charge"]}
    if fu_hz:
        result["linear_error"] = linear_error(slope, fu_hz, cout)
    return result


# HEADROOM AT VIN = 1.5 V
def drive_current(ctx, load):
    """Every branch on VDRV: the pull-up and its diode, the sensors with the NMOS side's mirror, and the boost's
    standing bias (comparator, reference and kick rail)."""
    d = ctx.sizing["drive"]
    through = load + ctx.standing
    pullup = d["pullup_base"] * ctx.bias_scale + d["pullup_adaptive"] * through
    sensor = d["sensor_bias"] * ctx.bias_scale + d["sensor_adaptive"] * through
    return pullup * (1 + 1 / d["pullup_mirror_ratio"]) + 3 * sensor + ctx.sizing["boost"]["standing"] * ctx.bias_scale


def vdrv_loaded(ctx, load):
    """VDRV less its pump's drop, half its ripple at fclk and a kick dip."""
    pump = ctx.sizing["pump_vdrv"]
    current = drive_current(ctx, load)
    ripple = current / (2 * ctx.fclk * pump["cdrv"])
    return ctx.vin + pump["vswd"] - current * ctx.r_vdrv - ripple / 2 - pump["kick_dip_v"], ripple


def headroom(ctx, load, pass_body=None, casc_body=None):
    """Voltages at VIN = 1.5 V and VOUT = 1.2 V: VSW that the replica needs, the pass gate, and the pull-up's room."""
    pass_body = pass_body or ctx.sizing["pass"]["body"]
    casc_body = casc_body or ctx.sizing["cascode_filter"]["body"]
    vds = ctx.sizing["cascode_filter"]["vds_v"]
    vint = ctx.vin - vds
    casc = mos_op(ctx.tables, NMOS, ctx.filter_sizing.mn_casc.l, ctx.casc_w, load + ctx.standing, vds,
                  min(vint, 1.4) if casc_body == "vss" else 0.0)
    vg = vint + casc.vgs
    p = ctx.sizing["pass"]
    pass_op = mos_op(ctx.tables, NMOS, p["l"], p["w"], load + ctx.standing, vint - VOUT,
                     VOUT if pass_body == "vss" else 0.0)
    vpg = VOUT + pass_op.vgs
    vdrv, ripple = vdrv_loaded(ctx, load)
    d = candidate("follower_ab").drive(ctx, load)
    need = d["pullup_vdsat"] + 0.1
    return {"vint": vint, "vg": vg, "vsw": vg - ctx.vin, "vbst": vg, "vpg": vpg, "vdrv": vdrv,
            "ripple": ripple, "room": vdrv - vpg, "need": need, "margin": vdrv - vpg - need}


def vout_with_loaded_vbst(ctx, current, pump_r, load=10e-3):
    """Finding 15: the drive on VBST. Its current through the pump takes VG and VINT down, and VOUT follows
    once the pass device runs out of VDS."""
    vds = ctx.sizing["cascode_filter"]["vds_v"]
    vint = ctx.vin - vds - current * pump_r
    p = ctx.sizing["pass"]
    op = mos_op(ctx.tables, NMOS, p["l"], p["w"], load + ctx.standing, 0.2, ctx.pass_vsb())
    return {"vint": vint, "vout": max(0.0, min(VOUT, vint - op.vdsat)), "drop": current * pump_r}


def vout_reach(cand, ctx, load=10e-3):
    """Highest VOUT the pass device holds at VIN = 1.5 V and the given load."""
    if cand.key.startswith("follower"):
        room = headroom(ctx, load)
        p = ctx.sizing["pass"]
        op = ctx.pass_op(load + ctx.standing)
        limit_gate = room["vdrv"] - room["need"] - op.vgs
        limit_drain = ctx.vint - WIRING_V - op.vdsat
        return min(VOUT, limit_gate, limit_drain)
    op = cand.pass_op(ctx, load)
    # the gate reaches 0.15 V, so VSG is at most VINT - 0.15 V
    curve = ctx.tables.mos(PMOS, 0.45, 0.2, 0.0)
    vsg_max = ctx.vint - 0.15
    return VOUT if op.vgs <= vsg_max else VOUT - (op.vgs - vsg_max)


# AREA
def area(ctx):
    s = ctx.sizing
    fs = ctx.filter_sizing
    density = ctx.tables.passive("cmim_f_um2")
    cox = ctx.cox_hv()
    items = {
        "CF": fs.cf.w * fs.cf.l * fs.cf.units,
        "VBST pump": 2 * s["pump_vbst"]["cfly"] / density,
        "VDRV pump, CDRV and kick rail": (2 * s["pump_vdrv"]["cfly"] + s["pump_vdrv"]["cdrv"] + s["boost"]["rail_cap"])
        / (density + cox),
        "COUT": max(s["cout"]["mos_area_um2"], s["cout"]["mim_area_um2"]),
        "MN_CASC with ring": 25000.0 * ctx.casc_w / 12000.0,
        "pass device in its isolbox": 30000.0 * s["pass"]["w"] / 10000.0,
        "amplifier, drive, boost, switches, bias, RF, R1/R2": 24000.0,
        "routing and margin": 40000.0,
    }
    overlap = min(items["CF"], 40000.0)
    return items, overlap, sum(items.values()) - overlap


# ARTICLE COMPARISON
ARTICLE_RF, ARTICLE_CF, ARTICLE_PSRR_10MEG = 700e3, 70e-12, 46.0


# EVALUATION
NOT_MODELLED = {
    "vout_min_mismatch": "mismatch is not modelled",
    "vout_max_mismatch": "mismatch is not modelled",
    "psrr_real_pump": "the switched pump is not modelled",
    "startup": "start-up is not modelled",
    "startup_peak": "start-up is not modelled",
    "soa": "device voltages are not modelled",
}
IQ_VIN = (1.5, 2.5, 3.0, 3.6)


def evaluate_corner(cand, ctx, step_dt=0.01e-9):
    rows = psrr_curve(cand, ctx)
    least, at = psrr_min(rows)
    shorted = psrr_curve(cand, ctx, rf_shorted=True)
    least_short, at_short = psrr_min(shorted)
    held = psrr_curve(cand, ctx, vbst_held=True)
    held_short = psrr_curve(cand, ctx, vbst_held=True, rf_shorted=True)
    margins = {}
    ugf = {}
    for load in LOOP_LOADS:
        f, pm = crossover(loop_gain(cand, ctx, load))
        margins[load], ugf[load] = pm, f
    t_light = loop_gain(cand, ctx, 0.1e-3)
    t_heavy = loop_gain(cand, ctx, 10e-3)
    _, vout10, _ = rows[0]
    _, vout_front, vint_front = psrr_curve(cand, ctx, freqs=[rows[0][0]], which=("vin_d", "vin_cgd", "bst_src"))[0]
    t0 = dc_loop_gain(t_heavy)
    if cand.key.startswith("follower"):
        op = ctx.pass_op(10e-3 + ctx.standing)
        lecture = line_regulation_nmos(1.0, t0, 1.0, op.gm, 1.0 / op.gds)
    else:
        lecture = line_regulation_pmos(1.0, t0, 1.0)
    frozen = psrr_curve(cand, ctx, frozen_gate=True)
    step = undershoot(cand, ctx, dt=step_dt)
    plain = step_classab(ctx, with_boost=False, dt=step_dt) if cand.key == "follower_ab" else step
    return {
        "undershoot_noboost": plain.undershoot * 1e3, "iq_core": sum(cand.core_currents(ctx)) * 1e6,
        "psrr": least, "psrr_at": at, "psrr_10meg": psrr_at(rows, 10e6),
        "psrr_short": least_short, "psrr_short_at": at_short,
        "psrr_held": psrr_min(held)[0], "psrr_held_short": psrr_min(held_short)[0],
        "psrr_frozen": psrr_min(frozen)[0], "psrr_frozen_1meg": psrr_at(frozen, 1e6),
        "loop_1meg": network.db(1 + loop_at(t_heavy, 1e6)),
        "phase_margin": min(margins[load] for load in LOOP_LOADS if load > 0),
        "phase_margin_noload": margins[0.0], "margins": margins, "ugf": ugf,
        "ugf_light": ugf[0.1e-3], "ugf_heavy": ugf[10e-3],
        "loop_dc": t0, "bandwidth": bandwidth(t_heavy), "bandwidth_light": bandwidth(t_light),
        "line_network": abs(vout_front / vint_front), "line_lecture": lecture,
        "undershoot": step.undershoot * 1e3, "kicks": step.kicks,
        "linear_error": linear_error((STEP_HIGH - STEP_LOW) / STEP_TIME, ugf[0.1e-3], ctx.cout),
        "vout_min": min(vout_reach(cand, ctx), VOUT * t0 / (1 + t0)),
        "vout_max": VOUT + abs(vout10) * (3.6 - VIN_LOW),
        "cout": ctx.cout * 1e12,
        "iq": {vin: cand.iq(ctx, vin) * 1e6 for vin in IQ_VIN},
        "curve": rows, "curve_short": shorted,
    }


def evaluate(cands, ctxs, step_dt=0.01e-9):
    return {cand.key: {ctx.name: evaluate_corner(cand, ctx, step_dt) for ctx in ctxs} for cand in cands}


ROW_FIGURES = {
    "vout_min": ("vout_min", "min", "{:.4f}"),
    "vout_max": ("vout_max", "max", "{:.4f}"),
    "psrr": ("psrr", "min", "{:.1f}"),
    "phase_margin": ("phase_margin", "min", "{:.1f}"),
    "phase_margin_noload": ("phase_margin_noload", "min", "{:.1f}"),
    "undershoot": ("undershoot", "max", "{:.0f}"),
    "cout": ("cout", "max", "{:.0f}"),
    "iq": ("iq", "max", "{:.0f}"),
    "undershoot_noboost": ("undershoot_noboost", "max", "{:.0f}"),
    "iq_core": ("iq_core", "max", "{:.1f}"),
    "psrr_frozen": ("psrr_frozen", "min", "{:.1f}"),
}
OWN_FIGURES = {"undershoot_noboost": "undershoot with the boost held off", "iq_core": "core current at 0 mA, uA",
               "psrr_frozen": "PSRR with the pass gate frozen, dB"}


def row_worst(results, row):
    """Worst corner of a candidate's figure for one row."""
    figure, sense, _ = ROW_FIGURES[row]
    if row == "iq":
        values = {corner: max(r["iq"].values()) for corner, r in results.items()}
    else:
        values = {corner: r[figure] for corner, r in results.items()}
    return worst(values, sense)


def article_curve(cand, ctx, result, freqs=PSRR_FREQS):
    """The article's pole-zero model with this corner's loop, pass stage and front end.

    For a follower the open-loop path from VINT is its drain conductance plus CGD lifting the gate
    against the node that drives it (the buffer's 1/gm, or the amplifier's output resistance).
    """
    fronts = {f: vint for f, _, vint in result["curve"]}
    if cand.key.startswith("follower"):
        op = ctx.pass_op(10e-3 + ctx.standing)
        if cand.key == "follower_ab":
            drive = cand.drive(ctx, 10e-3)["buffer"].gm
        else:
            _, load_n, load_p = cand.amp(ctx)
            drive = load_n.gds + load_p.gds
        pout = op.gm / (2 * math.pi * ctx.cout)
        curve = []
        for f in freqs:
            s = 2j * math.pi * f
            lift = s * op.cgd / (drive + s * op.cgg)
            open_loop = (op.gds + op.gm * lift) / (op.gm + op.gds)
            curve.append((f, article_psrr(f, result["loop_dc"], result["bandwidth"], pout, open_loop, fronts[f])))
        return curve
    op = cand.pass_op(ctx, 10e-3)
    pout = op.gds / (2 * math.pi * ctx.cout)
    return [(f, article_psrr(f, result["loop_dc"], result["bandwidth"], pout, 1.0, fronts[f])) for f in freqs]


def filter_corner(ctx):
    """RF CF corner with the follower's gate load, as doc/cascode_filter.rst computes it."""
    casc = ctx.casc_op(10e-3 + ctx.standing)
    gain = casc.gm / (casc.gm + casc.gmb + casc.gds)
    return rc_corner_hz(ctx.rf, ctx.cf + casc.cgd + casc.cgb + casc.cgs * (1 - gain))


# REPORT
def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    line = lambda cells: "  ".join(str(cell).rjust(width) for cell, width in zip(cells, widths)).rstrip()
    return [line(header), line(["-" * width for width in widths])] + [line(row) for row in rows]


def _db_diff(a, b):
    return abs(a - b)


SIMULATED_TOLERANCE = {"psrr": ("dB", 3.0), "phase_margin": ("deg", 10.0), "undershoot": ("ratio", 1.5),
                       "undershoot_noboost": ("ratio", 1.5), "iq_core": ("ratio", 1.5), "psrr_frozen": ("dB", 3.0)}


def differs(row, model_value, simulated):
    kind, limit = SIMULATED_TOLERANCE[row]
    if kind == "ratio":
        if model_value <= 0 or simulated <= 0:
            raise ModelError(f"{row}: a ratio needs positive figures")
        return max(model_value / simulated, simulated / model_value) > limit
    return abs(model_value - simulated) > limit


def report(ctxs, results, limits, header_lines=()):
    out = list(header_lines)
    by_name = {ctx.name: ctx for ctx in ctxs}
    chosen = results[CHOSEN]

    out += ["", "ARTICLE'S FILTER AGAINST OURS"]
    article_hz = rc_corner_hz(ARTICLE_RF, ARTICLE_CF)
    out.append(f"article: 700 kOhm and 70 pF give {article_hz:.0f} Hz (rounded there to 3 kHz); "
               f"46 dB at 10 MHz is the article's figure")
    rows = []
    for ctx in ctxs:
        r = chosen[ctx.name]
        rows.append([ctx.name, f"{ctx.rf / 1e3:.0f}", f"{ctx.cf * 1e12:.1f}", f"{rc_corner_hz(ctx.rf, ctx.cf):.0f}",
                     f"{filter_corner(ctx):.0f}", f"{r['bandwidth']:.0f}", f"{r['psrr_10meg']:.1f}",
                     f"{r['psrr_10meg'] - ARTICLE_PSRR_10MEG:+.1f}"])
    out += _table(["corner", "RF kOhm", "CF pF", "RF CF Hz", "with gate Hz", "BW_A Hz", "PSRR 10 MHz dB",
                   "vs 46 dB"], rows)
    out.append("compared, not gated")

    out += ["", "PASS DEVICE GATE TRAVEL AND CHARGE (VDS 0.2 V)"]
    rows = []
    for ctx in ctxs:
        cells = [ctx.name]
        for body in ("vss", "vout"):
            big = gate_travel(ctx, body, 0.1e-3, 10e-3)
            small = gate_travel(ctx, body, 0.1e-3, 1e-3)
            cells += [f"{big['dvgs'] * 1e3:.0f}", f"{big['charge'] * 1e12:.2f}",
                      f"{small['dvgs'] * 1e3:.0f}", f"{small['charge'] * 1e12:.2f}"]
        rows.append(cells)
    out += _table(["corner", "VSS mV 10", "VSS pC 10", "VSS mV 1", "VSS pC 1",
                   "VOUT mV 10", "VOUT pC 10", "VOUT mV 1", "VOUT pC 1"], rows)
    out.append("body on VSS (VSB 1.2 V) and on VOUT (isolbox); 0.1 to 10 mA and 0.1 to 1 mA")

    out += ["", "FRONT END AT 1 MHZ, CHOSEN CORE, 10 mA (magnitude and phase of VINT/VIN per path)"]
    rows = []
    for ctx in ctxs:
        for shorted in (False, True):
            terms = front_end_terms(candidate(CHOSEN), ctx, 1e6, rf_shorted=shorted)
            total = sum(vint for vint, _ in terms.values())
            cells = [ctx.name, "shorted" if shorted else "intact"]
            for node in SUPPLY_NODES:
                vint = terms[node][0]
                cells.append(f"{abs(vint):.4f}/{network.phase_deg(vint):.0f}")
            cells.append(f"{network.db(total):.1f}")
            rows.append(cells)
    out += _table(["corner", "RF", "gds", "CGD", "VBST", "VDRV", "sum dB"], rows)

    out += ["", "PATHS TO VOUT AT 1 MHZ, CHOSEN CORE, 10 mA (VOUT/VIN in dB per path, RF intact)"]
    rows = []
    for ctx in ctxs:
        terms = front_end_terms(candidate(CHOSEN), ctx, 1e6)
        total = sum(vout for _, vout in terms.values())
        rows.append([ctx.name] + [f"{network.db(terms[node][1]):.1f}" for node in SUPPLY_NODES]
                    + [f"{network.db(total):.1f}"])
    out += _table(["corner", "gds", "CGD", "VBST", "VDRV", "sum dB"], rows)
    out.append("VDRV carries VIN's ripple through its pump and the VSWD regulator, and reaches VOUT through the "
               "pull-up and the sensor mirror")

    out += ["", "HEADROOM AT VIN = 1.5 V AND 10 mA, CHOSEN SIZING"]
    rows = []
    for ctx in ctxs:
        h = headroom(ctx, 10e-3)
        rows.append([ctx.name, f"{h['vint']:.3f}", f"{h['vg']:.3f}", f"{h['vsw']:.3f}", f"{h['vpg']:.3f}",
                     f"{h['vdrv']:.3f}", f"{h['ripple'] * 1e3:.0f}", f"{h['room']:.3f}", f"{h['need']:.3f}",
                     f"{h['margin']:+.3f}"])
    out += _table(["corner", "VINT", "VG", "VSW", "VPG", "VDRV loaded", "ripple mV", "room", "need", "margin"], rows)
    out.append("room is VDRV loaded less VPG; need is the cascoded pull-up's two VDSAT and 0.1 V")

    out += ["", "ISOLBOX CHOICE (10 mA, VIN 1.5 V)"]
    rows = []
    for ctx in ctxs:
        cells = [ctx.name]
        for pass_body in ("vss", "vout"):
            h = headroom(ctx, 10e-3, pass_body=pass_body)
            cells += [f"{h['vpg']:.3f}", f"{h['margin']:+.3f}"]
        for casc_body in ("vss", "vout"):
            h = headroom(ctx, 10e-3, casc_body=casc_body)
            cells += [f"{h['vsw']:.3f}"]
        rows.append(cells)
    out += _table(["corner", "VPG body VSS", "margin", "VPG isolbox", "margin", "VSW MN_CASC VSS",
                   "VSW MN_CASC isolbox"], rows)

    out += ["", "FINDING 15: THE DRIVE ON VBST (10 mA, VIN 1.5 V)"]
    rows = []
    for ctx in ctxs:
        current = drive_current(ctx, 10e-3)
        plan = vout_with_loaded_vbst(ctx, current, pump_ohm(ctx.fclk, 20e-12))
        ours = vout_with_loaded_vbst(ctx, current, ctx.r_vbst)
        rows.append([ctx.name, f"{current * 1e6:.0f}", f"{plan['drop']:.3f}", f"{plan['vout']:.3f}",
                     f"{ours['drop']:.3f}", f"{ours['vout']:.3f}"])
    out += _table(["corner", "drive uA", "drop 2x20 pF", "VOUT", "drop 2x3 pF", "VOUT"], rows)
    out.append("with the drive on VDRV instead, VBST carries only leakage and VOUT holds (HEADROOM above)")

    out += ["", "UNDERSHOOT BUDGET, CHOSEN SIZING (0.1 to 10 mA in 100 ns)"]
    rows = []
    for ctx in ctxs:
        b = undershoot_budget(ctx, chosen[ctx.name]["ugf_light"])
        rows.append([ctx.name, f"{b['cout'] * 1e12:.0f}", f"{b['hold'] * 1e9:.1f}", f"{b['load_at_hold'] * 1e3:.2f}",
                     f"{b['dvgs_at_hold'] * 1e3:.0f}", f"{b['charge_at_hold'] * 1e12:.2f}",
                     f"{b['current_at_hold'] * 1e6:.0f}", f"{b['dvgs_full'] * 1e3:.0f}", f"{b['charge_full'] * 1e12:.2f}",
                     f"{b['linear_error']:.1f}"])
    out += _table(["corner", "COUT pF", "hold ns", "load mA", "dVGS mV", "charge pC", "current uA",
                   "full dVGS mV", "full pC", "linear V"], rows)
    out.append("linear: S / ((2 pi fu)^2 COUT) at the chosen core's crossover at 0.1 mA")

    for cand in CANDIDATES:
        res = results[cand.key]
        out += ["", f"CANDIDATE {cand.key}: {cand.title}"]
        rows = []
        for ctx in ctxs:
            r = res[ctx.name]
            rows.append([ctx.name, f"{r['psrr']:.1f}", f"{r['psrr_at'] / 1e3:.0f}", f"{r['psrr_frozen']:.1f}",
                         f"{r['psrr_short']:.1f}",
                         f"{r['psrr_held']:.1f}", f"{r['psrr_held_short']:.1f}", f"{r['psrr_10meg']:.1f}",
                         f"{r['phase_margin']:.1f}", f"{r['phase_margin_noload']:.1f}",
                         f"{r['ugf_light'] / 1e6:.2f}", f"{r['ugf_heavy'] / 1e6:.2f}", f"{r['bandwidth']:.0f}",
                         f"{r['undershoot']:.0f}", f"{r['linear_error']:.1f}", f"{r['vout_min']:.4f}",
                         f"{max(r['iq'].values()):.0f}"])
        out += _table(["corner", "PSRR", "at kHz", "gate frozen", "RF short", "VBST held", "held short", "10 MHz",
                       "PM", "PM 0 mA", "UGF 0.1 MHz", "UGF 10 MHz", "BW_A Hz", "under mV", "linear V",
                       "VOUT min", "IQ uA"], rows)
        rows = []
        for ctx in ctxs:
            r = res[ctx.name]
            rows.append([ctx.name, f"{r['psrr_frozen_1meg']:.1f}", f"{r['loop_1meg']:.1f}",
                         f"{r['psrr_frozen_1meg'] + r['loop_1meg']:.1f}", f"{psrr_at(r['curve'], 1e6):.1f}"])
        out += _table(["corner", "frozen at 1 MHz", "|1+T| at 1 MHz dB", "sum", "PSRR at 1 MHz"], rows)
        rows = []
        for ctx in ctxs:
            r = res[ctx.name]
            art = article_curve(cand, ctx, r)
            art_min = min(-network.db(v) for f, v in art if f <= 1e6 * (1 + 1e-9))
            rows.append([ctx.name, f"{r['line_network'] * 1e3:.3f}", f"{r['line_lecture'] * 1e3:.3f}",
                         f"{r['loop_dc']:.0f}", f"{art_min:.1f}", f"{r['psrr']:.1f}"])
        out += _table(["corner", "VINT line mV/V network", "mV/V lecture", "loop DC", "article PSRR",
                       "network PSRR"], rows)

    out += ["", "QUIESCENT CURRENT OF THE CHOSEN CORE AT 0 mA (uA)"]
    rows = [[ctx.name, f"{ctx.param('ibias') * 1e6:.1f}"] + [f"{chosen[ctx.name]['iq'][vin]:.0f}" for vin in IQ_VIN]
            for ctx in ctxs]
    out += _table(["corner", "ibias uA"] + [f"VIN {vin}" for vin in IQ_VIN], rows)

    if "ss_hot_lowbias" in by_name and "ff_hot" in by_name:
        ctx = by_name["ss_hot_lowbias"]
        r = chosen[ctx.name]
        d = candidate(CHOSEN).drive(ctx, STEP_LOW)
        gate = ctx.pass_op(STEP_LOW + ctx.standing)
        slew = d["pullup"] / (gate.cgs + gate.cgd + gate.cgb)
        out += ["", "REVIEW CASE lowbias_loop"]
        out.append(f"ss_hot_lowbias (0.7 uA, 125 C): crossover {r['ugf_light'] / 1e6:.2f} MHz at 0.1 mA, "
                   f"{r['ugf_heavy'] / 1e6:.2f} MHz at 10 mA, loop bandwidth {r['bandwidth']:.0f} Hz, "
                   f"pass-gate slew on the pull-up alone {slew / 1e6:.2f} mV/ns, undershoot {r['undershoot']:.0f} mV")
        out.append(f"ff_hot (1.3 uA): IQ {max(chosen['ff_hot']['iq'].values()):.0f} uA, "
                   f"at most {limits['iq'][1]} uA")

    # drawn areas, so the passive densities are taken at tt when it is run
    items, overlap, total = area(by_name.get("tt", ctxs[0]))
    out += ["", "AREA (um2)"]
    out += _table(["item", "area"], [[name, f"{value:.0f}"] for name, value in items.items()]
                  + [["CF over devices", f"-{overlap:.0f}"], ["total", f"{total:.0f}"]])

    out += ["", "CANDIDATES AT THEIR WORST CORNER"]
    rows = []
    for cand in CANDIDATES:
        res = results[cand.key]
        for row in limits:
            low, high, unit = limits[row]
            if row in NOT_MODELLED:
                rows.append([cand.key, row, "-", "-", "not modelled: " + NOT_MODELLED[row], ""])
                continue
            if row == "area":
                value, corner = total, "all"
            else:
                corner, value = row_worst(res, row)
            fmt = ROW_FIGURES.get(row, ("", "", "{:.0f}"))[2]
            sim = cand.simulated.get(row)
            note = ""
            if sim is not None:
                note = f"simulated {sim:g}" + (", differs" if differs(row, value, sim) else "")
            rows.append([cand.key, row, fmt.format(value), corner,
                         "meets" if judge(value, low, high) else "MISSES", note])
        for row, about in OWN_FIGURES.items():
            sim = cand.simulated.get(row)
            corner, value = row_worst(res, row)
            note = "" if sim is None else f"simulated {sim:g}" + (", differs" if differs(row, value, sim) else "")
            rows.append([cand.key, row, ROW_FIGURES[row][2].format(value), corner, about, note])
    out += _table(["candidate", "row", "model", "worst corner", "limit", "probe"], rows)

    worst_corner, worst_psrr = worst({name: r["psrr"] for name, r in chosen.items()}, "min")
    short = chosen[worst_corner]["psrr_short"]
    out += ["", "FAULT short_filter_resistor ON THE CHOSEN CORE"]
    out.append(f"worst PSRR corner {worst_corner}: {worst_psrr:.1f} dB with RF intact, {short:.1f} dB with RF shorted "
               f"and VBST following VIN; the row needs {limits['psrr'][0]} dB")
    low_short = worst({name: r["psrr_short"] for name, r in chosen.items()}, "min")
    out.append(f"least PSRR with RF shorted at any corner: {low_short[1]:.1f} dB at {low_short[0]}; "
               + ("the fault fails the row" if low_short[1] < limits["psrr"][0] else
                  "the fault does not take the row below its limit: a miss"))
    ctx = by_name[worst_corner]
    stiff = {**ctx.sizing, "pump_vbst": {**ctx.sizing["pump_vbst"], "cfly": 20e-12}}
    stiff_ctx = Context(ctx.corner, ctx.tables, stiff, ctx.filter_sizing, ctx.vin)
    cand = candidate(CHOSEN)
    intact = psrr_min(psrr_curve(cand, stiff_ctx))[0]
    shorted = psrr_min(psrr_curve(cand, stiff_ctx, rf_shorted=True))[0]
    out.append(f"for comparison only, a VBST pump of 2 x 20 pF ({pump_ohm(ctx.fclk, 20e-12):.0f} Ohm) at {worst_corner}: "
               f"{intact:.1f} dB intact, {shorted:.1f} dB shorted")
    return "\n".join(out) + "\n"


# SIZING STUDY
def parse_variation(text, sizing):
    """SECTION.KEY=V1,V2,... against the keys that the sizing file has."""
    name, sep, values = text.partition("=")
    section, dot, key = name.partition(".")
    if not sep or not dot or not values:
        raise ModelError(f"variation {text!r} is not SECTION.KEY=V1,V2")
    if section not in sizing or key not in sizing[section]:
        raise ModelError(f"variation {text!r}: the sizing has no {section}.{key}")
    numbers = []
    for value in values.split(","):
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"variation {text!r}: {value!r} is not a number") from None
        if not math.isfinite(number) or number < 0:
            raise ModelError(f"variation {text!r}: {value!r} is not a size")
        numbers.append(number)
    return section, key, numbers


def varied(sizing, changes):
    copy = {section: dict(table) if isinstance(table, dict) else table for section, table in sizing.items()}
    for (section, key), value in changes.items():
        copy[section][key] = value
    return copy


def study_corner(cand, ctx, step_dt=0.02e-9):
    margins = {load: crossover(loop_gain(cand, ctx, load))[1] for load in LOOP_LOADS}
    return {"psrr": psrr_min(psrr_curve(cand, ctx))[0],
            "phase_margin": min(pm for load, pm in margins.items() if load > 0),
            "phase_margin_noload": margins[0.0],
            "undershoot": undershoot(cand, ctx, dt=step_dt).undershoot * 1e3,
            "vout_min": vout_reach(cand, ctx),
            "iq": max(cand.iq(ctx, vin) for vin in IQ_VIN) * 1e6}


STUDY_ROWS = ("psrr", "phase_margin", "phase_margin_noload", "undershoot", "vout_min", "iq")


def study(corner_list, table_source, sizing, filter_sizing, variations, limits, key=CHOSEN):
    """Worst corner of the chosen core's rows for every combination of the varied sizes."""
    import itertools
    cand = candidate(key)
    tables_by_corner = {corner.name: table_source(corner.name) for corner in corner_list}
    names = [f"{section}.{item}" for section, item, _ in variations]
    header = names + [f"{row} {'min' if limits[row][0] is not None else 'max'}" for row in STUDY_ROWS]
    rows = []
    for combination in itertools.product(*(values for _, _, values in variations)):
        changes = {(section, item): value for (section, item, _), value in zip(variations, combination)}
        trial = varied(sizing, changes)
        per_corner = {}
        for corner in corner_list:
            ctx = Context(corner, tables_by_corner[corner.name], trial, filter_sizing)
            per_corner[corner.name] = study_corner(cand, ctx)
        cells = [f"{value:g}" for value in combination]
        for row in STUDY_ROWS:
            low, high, _ = limits[row]
            corner, value = worst({name: r[row] for name, r in per_corner.items()}, "min" if low is not None else "max")
            mark = "" if judge(value, low, high) else " MISSES"
            cells.append(f"{value:.4g} {corner}{mark}")
        rows.append(cells)
    return "\n".join(_table(header, rows)) + "\n"
