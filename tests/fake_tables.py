import math

from ankpsr.tables import Curve

DENSITIES = [10 ** (k / 6) for k in range(-18, 10)]


def ekv_curve(l_um, vds, vsb, ispec=0.5, vt0=0.7, temp=27.0, pmos=False, label="fake"):
    """Smooth made-up device: EKV current, a body effect, a finite output conductance and gate capacitance."""
    n = 1.3
    ut = 8.617e-5 * (temp + 273.15)
    vt = vt0 + 0.4 * (math.sqrt(0.7 + vsb) - math.sqrt(0.7))
    cox = 2.0e-15
    ids, figures = [], {key: [] for key in ("vgs_v", "vth_v", "vdsat_v", "gm", "gmb", "gds", "cgs", "cgd", "cgb")}
    for density in DENSITIES:
        ic = density / ispec
        vov = 2 * n * ut * math.log(math.exp(math.sqrt(ic)) - 1)
        vgs = vt + vov
        current = density * 1e-6
        gm = current / (n * ut) * (1 - math.exp(-math.sqrt(ic))) / math.sqrt(ic)
        vdsat = 2 * ut * math.sqrt(ic + 0.25) + 3 * ut
        gds = current / (4.0 * l_um + vds) * (1 + 3 * max(0.0, vdsat - vds) / vdsat)
        share = ic / (ic + 1)
        ids.append(density)
        figures["vgs_v"].append(vgs)
        figures["vth_v"].append(vt)
        figures["vdsat_v"].append(vdsat)
        figures["gm"].append(gm)
        figures["gmb"].append(gm * (n - 1))
        figures["gds"].append(gds)
        figures["cgs"].append(cox * l_um * (0.1 + 0.57 * share) + 0.3e-15)
        figures["cgd"].append(0.3e-15)
        figures["cgb"].append(cox * l_um * 0.3 * (1 - share))
    return Curve(ids, figures, label)


class FakeTables:
    def __init__(self, corner="tt", temp=27.0, rhigh=1360.0, rppd=260.0, cmim=1.5e-15, speed=1.0):
        self.corner = corner
        self.temp = temp
        self.speed = speed
        self.values = {"rhigh_sheet_ohm": rhigh, "rhigh_end_ohm": 320.0, "rppd_sheet_ohm": rppd,
                       "rppd_end_ohm": 100.0, "cmim_f_um2": cmim}

    def mos(self, device, l_um, vds_v, vsb_v):
        pmos = device == "sg13_hv_pmos"
        return ekv_curve(l_um, vds_v, vsb_v, ispec=(0.2 if pmos else 0.5) * self.speed,
                         vt0=0.65 if pmos else 0.7, temp=self.temp, pmos=pmos)

    def passive(self, name):
        return self.values[name]
