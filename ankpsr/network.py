import cmath
import math


class NetworkError(ValueError):
    pass


GROUND = "0"


class Network:
    """Small-signal nodal network of conductances, capacitances and transconductances.

    Nodes named in `fixed` at solve time are driven sources; every other node is solved for.
    A transconductance drives `gm * (v(ctrl_p) - v(ctrl_n))` from `out_p` through itself into `out_n`.
    """

    def __init__(self):
        self.conductances = []
        self.capacitances = []
        self.transconductances = []

    def g(self, a, b, value):
        if not math.isfinite(value) or value < 0:
            raise NetworkError(f"conductance {value} between {a} and {b}")
        self.conductances.append((a, b, value))
        return self

    def r(self, a, b, ohm):
        if not math.isfinite(ohm) or ohm <= 0:
            raise NetworkError(f"resistance {ohm} between {a} and {b}")
        return self.g(a, b, 1.0 / ohm)

    def c(self, a, b, farad):
        if not math.isfinite(farad) or farad < 0:
            raise NetworkError(f"capacitance {farad} between {a} and {b}")
        self.capacitances.append((a, b, farad))
        return self

    def gm(self, out_p, out_n, ctrl_p, ctrl_n, value):
        if not math.isfinite(value):
            raise NetworkError(f"transconductance {value} from {out_p} to {out_n}")
        self.transconductances.append((out_p, out_n, ctrl_p, ctrl_n, value))
        return self

    def nodes(self):
        names = set()
        for a, b, _ in self.conductances + self.capacitances:
            names.update((a, b))
        for out_p, out_n, ctrl_p, ctrl_n, _ in self.transconductances:
            names.update((out_p, out_n, ctrl_p, ctrl_n))
        names.discard(GROUND)
        return sorted(names)

    def solve(self, freq_hz, fixed):
        """Node voltages at one frequency with the fixed nodes held at the given phasors."""
        fixed = dict(fixed)
        fixed[GROUND] = 0.0
        unknown = [node for node in self.nodes() if node not in fixed]
        index = {node: i for i, node in enumerate(unknown)}
        size = len(unknown)
        matrix = [[0j] * size for _ in range(size)]
        rhs = [0j] * size
        s = 2j * math.pi * freq_hz

        def stamp(row_node, col_node, value):
            if row_node not in index:
                return
            if col_node in index:
                matrix[index[row_node]][index[col_node]] += value
            else:
                rhs[index[row_node]] -= value * fixed[col_node]

        for a, b, value in self.conductances:
            self._admittance(stamp, a, b, value)
        for a, b, value in self.capacitances:
            self._admittance(stamp, a, b, s * value)
        # current gm*vc leaves out_p through the source and enters out_n
        for out_p, out_n, ctrl_p, ctrl_n, value in self.transconductances:
            stamp(out_p, ctrl_p, value)
            stamp(out_p, ctrl_n, -value)
            stamp(out_n, ctrl_p, -value)
            stamp(out_n, ctrl_n, value)

        solution = _gauss(matrix, rhs)
        voltages = dict(fixed)
        voltages.update({node: solution[index[node]] for node in unknown})
        return voltages

    @staticmethod
    def _admittance(stamp, a, b, y):
        stamp(a, a, y)
        stamp(a, b, -y)
        stamp(b, b, y)
        stamp(b, a, -y)


def _gauss(matrix, rhs):
    size = len(rhs)
    a = [row[:] + [rhs[i]] for i, row in enumerate(matrix)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda row: abs(a[row][col]))
        if abs(a[pivot][col]) < 1e-300:
            raise NetworkError("singular network: a node has no path to a fixed node")
        a[col], a[pivot] = a[pivot], a[col]
        for row in range(col + 1, size):
            factor = a[row][col] / a[col][col]
            if factor:
                for k in range(col, size + 1):
                    a[row][k] -= factor * a[col][k]
    x = [0j] * size
    for row in range(size - 1, -1, -1):
        total = a[row][size] - sum(a[row][k] * x[k] for k in range(row + 1, size))
        x[row] = total / a[row][row]
    return x


def db(value):
    magnitude = abs(value)
    if magnitude <= 0 or not math.isfinite(magnitude):
        raise NetworkError(f"{value} has no level in dB")
    return 20 * math.log10(magnitude)


def phase_deg(value):
    return math.degrees(cmath.phase(value))


def wrap_degrees(angle):
    """Angle folded into -180 to 180 degrees."""
    return (angle + 180.0) % 360.0 - 180.0
