# ----------------------------------------------------------------------------
# biquad.py  Behavioural model of the boost biquad
# ----------------------------------------------------------------------------

import numpy as np
from scipy import optimize

CODES      = range(8)
LOW_HZ     = 1e6            # the ac bench's DC reference
SEARCH_HZ  = 1.6e9          # top of the trim's sweep
NODES      = ("v1", "v2", "vo")
ELEMENTS   = ("y1", "y2", "yo", "gm11a", "gm11b", "gm22a", "gm22b", "gm34",
              "ys11b", "ys22a", "ys22b", "ys34", "yr11b", "yr22a", "yr22b", "yr34",
              "dac_leak", "dac_bit0", "dac_bit1", "dac_bit2", "buffer")
VO         = NODES.index("vo")


class ModelError(Exception):
    pass


class Biquad:
    """Per-side node equations of V1, V2 and VO, then the buffer.

    Every element is g + s*c from the block runs. An opened group's input
    admittance ys loads the node that drives it, and its reverse admittance
    yr couples its output node back into that node."""

    def __init__(self, elements):
        missing = [name for name in ELEMENTS if name not in elements]
        if missing:
            raise ModelError(f"no value of {', '.join(missing)}")
        self.elements = {}
        for name in ELEMENTS:
            try:
                g, c = (float(value) for value in elements[name])
            except (TypeError, ValueError):
                raise ModelError(f"{name} = {elements[name]!r} is not a pair of numbers")
            if not (np.isfinite(g) and np.isfinite(c)):
                raise ModelError(f"{name} = {elements[name]!r} is not finite")
            self.elements[name] = (g, c)
        self.buffer_gain, self.buffer_pole_hz = self.elements["buffer"]
        self.conductance = self.node_matrix(lambda name: self.elements[name][0])
        self.capacitance = self.node_matrix(lambda name: self.elements[name][1])
        if abs(np.linalg.det(self.capacitance)) == 0 or abs(np.linalg.det(self.conductance)) == 0:
            raise ModelError("the node matrices are singular")

    # ------------------------------------------------------------------------
    # Node equations
    # ------------------------------------------------------------------------
    @staticmethod
    def node_matrix(element):
        """M with M [V1 V2 VO] = b Vin, from each element's g (or c) alone."""
        y1    = element("y1") + element("ys22a")
        y2    = element("y2") + element("ys34")
        yo    = element("yo") + element("ys11b") + element("ys22b")
        gm11b = element("gm11b")
        gm22a = element("gm22a")
        gm22b = element("gm22b")
        gm34  = element("gm34")
        yr11b = element("yr11b")
        yr22a = element("yr22a")
        yr22b = element("yr22b")
        yr34  = element("yr34")

        # y1 V1 = gm11a Vin - gm11b VO + yr22a V2
        # y2 V2 = gm22a V1 - gm22b VO + yr34 VO
        # yo VO = gm34 V2 - gmk Vin + yr11b V1 + yr22b V2
        return np.array([[y1,      -yr22a,          gm11b],
                         [-gm22a,  y2,              gm22b - yr34],
                         [-yr11b,  -(gm34 + yr22b), yo]], dtype=float)

    def gmk(self, code, part):
        """The boost DAC at a code: the off-state leakage plus each segment that is on."""
        if code not in CODES:
            raise ModelError(f"code {code} is not one of 0 to 7")
        value = self.elements["dac_leak"][part]
        for bit in range(3):
            if (code >> bit) & 1:
                value += self.elements[f"dac_bit{bit}"][part]
        return value

    def input_vector(self, code, part):
        return np.array([self.elements["gm11a"][part], 0.0, -self.gmk(code, part)])

    # ------------------------------------------------------------------------
    # Responses
    # ------------------------------------------------------------------------
    def buffer(self, s):
        return self.buffer_gain / (1 + s / (2 * np.pi * self.buffer_pole_hz))

    def matrix(self, s):
        s = np.atleast_1d(s)[:, None, None]
        return self.conductance + s * self.capacitance

    def nodes(self, frequency, code):
        """V1, V2, VO per volt of Vin, one row a frequency."""
        s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        drive = self.input_vector(code, 0) + s[:, None] * self.input_vector(code, 1)
        return np.linalg.solve(self.matrix(s), drive[:, :, None])[:, :, 0]

    def response(self, frequency, code):
        """Vout / Vin."""
        s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        return self.buffer(s) * self.nodes(frequency, code)[:, VO]

    def transimpedance(self, frequency, node):
        """Vout per ampere injected into one side of a node."""
        s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        inject = np.zeros((s.size, 3, 1), dtype=complex)
        inject[:, NODES.index(node), 0] = 1
        return self.buffer(s) * np.linalg.solve(self.matrix(s), inject)[:, VO, 0]

    def state_space(self, code):
        """A, B, C, D of Vout / Vin, the buffer's state last."""
        inverse = np.linalg.inv(self.capacitance)
        feed = inverse @ self.input_vector(code, 1)
        a = -inverse @ self.conductance
        b = inverse @ self.input_vector(code, 0) + a @ feed

        # V = x + feed*Vin; the buffer follows VO
        pole = 2 * np.pi * self.buffer_pole_hz
        a_full = np.zeros((4, 4))
        a_full[:3, :3] = a
        a_full[3, :3] = pole * self.buffer_gain * np.eye(3)[VO]
        a_full[3, 3] = -pole
        b_full = np.append(b, pole * self.buffer_gain * feed[VO])
        c_full = np.array([0.0, 0.0, 0.0, 1.0])
        return a_full, b_full[:, None], c_full[None, :], np.zeros((1, 1))

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------
    def f0_hz(self):
        """Where the phase of Vout/Vin at code 0 has fallen 90 degrees from DC."""
        reference = self.response(0.0, 0)[0]
        grid = np.geomspace(LOW_HZ, SEARCH_HZ, 2000)
        real = (self.response(grid, 0) / reference).real
        crossing = np.nonzero(np.diff(np.sign(real)) < 0)[0]
        if crossing.size == 0:
            raise ModelError("the model's phase does not reach -90 degrees below 1.6 GHz")
        low, high = grid[crossing[0]], grid[crossing[0] + 1]
        return optimize.brentq(lambda f: (self.response(f, 0)[0] / reference).real,
                               low, high, xtol=1e-3)

    def boost_db(self, code, f0):
        gain = np.abs(self.response([LOW_HZ, f0], code))
        return 20 * np.log10(gain[1] / gain[0])

    def ka(self, code, f0):
        """K/A at f0: the numerator's rise from DC, which the code alone sets."""
        s = 2j * np.pi * f0
        numerator = self.nodes(f0, code)[0, VO] * np.linalg.det(self.matrix(s)[0])
        return abs(numerator) / abs(self.nodes(0.0, code)[0, VO] * np.linalg.det(self.conductance)) - 1

    def poles(self):
        a = -np.linalg.inv(self.capacitance) @ self.conductance
        return np.linalg.eigvals(a)

    def pole_pair(self):
        """Natural frequency in Hz and Q of the lowest complex pole pair, or
        of the two lowest real poles where the pair has split."""
        poles = self.poles()
        if np.any(poles.real >= 0):
            raise ModelError("the node equations have a pole in the right half plane")
        upper = [pole for pole in poles if pole.imag > 0]
        if upper:
            pole = min(upper, key=abs)
            pair = (pole, pole.conjugate())
        else:
            pair = sorted(poles.real, key=abs)[:2]
        product, total = (pair[0] * pair[1]).real, -(pair[0] + pair[1]).real
        return np.sqrt(product) / (2 * np.pi), np.sqrt(product) / total

    def real_pole_hz(self):
        """The third pole of the node equations, beside the lowest pair."""
        poles = sorted(self.poles(), key=abs)
        upper = [pole for pole in poles if pole.imag > 0]
        if upper:
            pair = min(upper, key=abs)
            rest = [pole for pole in poles if abs(pole.imag) == 0]
        else:
            rest = poles[2:]
        if len(rest) != 1:
            raise ModelError("the node equations have no real pole beside the pair")
        return abs(rest[0].real) / (2 * np.pi)

    def node(self, name):
        """g and c of a whole node, its opened loads included."""
        parts = {"v1": ("y1", "ys22a"), "v2": ("y2", "ys34"), "vo": ("yo", "ys11b", "ys22b")}[name]
        return tuple(sum(self.elements[part][index] for part in parts) for index in (0, 1))

    def vo_pole_hz(self):
        g, c = self.node("vo")
        return g / (2 * np.pi * c)

    def natural_hz(self):
        """gm/C of the loop as counted, sqrt(gm34 gm22a gm11b / (g_VO C_V1 C_V2))."""
        product = self.elements["gm34"][0] * self.elements["gm22a"][0] * self.elements["gm11b"][0]
        return np.sqrt(product / (self.node("vo")[0] * self.node("v1")[1] * self.node("v2")[1])) / (2 * np.pi)

    def output_noise(self, frequency, densities):
        """Output density from the loops-open node densities, V/sqrt(Hz).

        Each node's noise current is its open density times its open
        admittance; the buffer's own part is what the open output holds
        beyond the VO noise it carries."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        power = np.zeros(s.size)
        for node, name in zip(NODES, ("y1", "y2", "yo")):
            g, c = self.elements[name]
            closed = self.transimpedance(frequency, node)
            power += densities[node] ** 2 * np.abs(closed * (g + s * c)) ** 2
        buffer_own = densities["out"] ** 2 - np.abs(self.buffer(s)) ** 2 * densities["vo"] ** 2
        if np.any(buffer_own < 0):
            raise ModelError("the open output holds less noise than the VO noise it carries")
        return np.sqrt(power + buffer_own)


def max_error(model, transistor):
    """Largest |model - transistor| over the codes, and its code."""
    if set(model) != set(transistor):
        raise ModelError("the model and the transistors give boosts of different codes")
    errors = {code: abs(model[code] - transistor[code]) for code in model}
    worst = max(errors, key=errors.get)
    return errors[worst], worst
