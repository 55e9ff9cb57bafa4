# ============================================================================
# channel.py : link budget of the package and flex channel
# ============================================================================

import ast
import operator
import re
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid

from rxlane import spice
from rxlane.pam4 import UI

ROOT = Path(__file__).resolve().parents[1]
LADDER = ROOT / "benches" / "parts" / "channel_ladder.sp"

Z_REF = 50.0
EDGE = 25e-12


class ChannelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Netlist of the ladder
# ----------------------------------------------------------------------------

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![A-Za-z_0-9.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                    re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow,
             ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"sqrt": np.sqrt}


def spice_value(text, params):
    """Value of a SPICE number or {expression} over the parameters seen so far."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]

    def scaled(match):
        value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
        return repr(value)

    source = NUMBER.sub(scaled, text)
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise ChannelError("cannot read the value '%s'" % text)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise ChannelError("unknown parameter '%s' in '%s'" % (node.id, text))
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) \
                and node.func.id.lower() in FUNCTIONS and len(node.args) == 1:
            return float(FUNCTIONS[node.func.id.lower()](walk(node.args[0])))
        raise ChannelError("unsupported expression '%s'" % text)

    return walk(tree)


def netlist_lines(text):
    """Logical lines of a SPICE file, continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ChannelError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Name -> (ports, body lines) of every .subckt of a file."""
    found = {}
    current = None
    for line in netlist_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ChannelError("nested .subckt %s" % words[1])
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ChannelError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise ChannelError(".subckt %s has no .ends" % current[0])
    return found


class Ladder:
    """The channel ladder as written in benches/parts/channel_ladder.sp."""

    def __init__(self, path=LADDER):
        path = Path(path)
        if not path.is_file():
            raise ChannelError("ladder netlist %s is missing" % path)
        cells = subcircuits(path.read_text())
        for name in ("channel", "channel_leg", "channel_section"):
            if name not in cells:
                raise ChannelError("%s has no .subckt %s" % (path, name))
        self.path = path

        # section parameters and elements
        ports, body = cells["channel_section"]
        if len(ports) != 2:
            raise ChannelError("channel_section must have two ports, has %s" % ports)
        self.ports = [port.lower() for port in ports]
        self.params = {}
        self.elements = []
        for line in body:
            words = line.split()
            if words[0].lower() == ".param":
                for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                    self.params[name.lower()] = spice_value(value, self.params)
            elif words[0][0].lower() in "rlc" and len(words) == 4:
                value = spice_value(words[3], self.params)
                if not value > 0:
                    raise ChannelError("%s has a value of %g" % (words[0], value))
                self.elements.append((words[0][0].lower(), words[1].lower(),
                                      words[2].lower(), value))
            else:
                raise ChannelError("unexpected line in channel_section: %s" % line)
        for name in ("sections", "rdc", "rs", "ltot", "ctot", "tand"):
            if name not in self.params:
                raise ChannelError("channel_section has no parameter %s" % name)

        # leg: one chain of sections
        ports, body = cells["channel_leg"]
        node = ports[0].lower()
        for line in body:
            words = line.lower().split()
            if len(words) != 4 or words[0][0] != "x" or words[1] != node \
                    or words[3] != "channel_section":
                raise ChannelError("channel_leg is not one chain of sections at: %s" % line)
            node = words[2]
        if node != ports[1].lower():
            raise ChannelError("channel_leg chain ends at %s, not at %s" % (node, ports[1]))
        self.sections = len(body)
        if self.sections != round(self.params["sections"]):
            raise ChannelError("channel_leg has %d sections, the parameter says %g"
                               % (self.sections, self.params["sections"]))

        # channel: two equal legs
        ports, body = cells["channel"]
        legs = sorted(tuple(line.lower().split()[1:]) for line in body)
        inp, inn, outp, outn = [port.lower() for port in ports]
        if legs != sorted([(inp, outp, "channel_leg"), (inn, outn, "channel_leg")]):
            raise ChannelError("channel is not two legs from inp to outp and inn to outn")

    def section_abcd(self, freq):
        """ABCD matrices (F, 2, 2) of one section, by nodal analysis of its elements."""
        freq = np.asarray(freq, dtype=float)
        omega = 2j * np.pi * freq
        nodes = sorted({node for _, a, b, _ in self.elements for node in (a, b)} - {"0"})
        inner = [node for node in nodes if node not in self.ports]
        index = {node: i for i, node in enumerate(self.ports + inner)}
        inductors = [element for element in self.elements if element[0] == "l"]
        size = len(index) + len(inductors) + 2
        matrix = np.zeros((freq.size, size, size), dtype=complex)

        def stamp(a, b, admittance):
            for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if p in index and q in index:
                    matrix[:, index[p], index[q]] += sign * admittance

        branch = len(index)
        for kind, a, b, value in self.elements:
            if kind == "r":
                stamp(a, b, 1.0 / value)
            elif kind == "c":
                stamp(a, b, omega * value)
            else:
                for node, sign in ((a, 1), (b, -1)):
                    if node in index:
                        matrix[:, index[node], branch] += sign
                        matrix[:, branch, index[node]] += sign
                matrix[:, branch, branch] = -omega * value
                branch += 1

        # port voltage sources; their currents give the Y parameters
        for port in range(2):
            matrix[:, port, branch + port] = 1
            matrix[:, branch + port, port] = 1
        drive = np.zeros((freq.size, size, 2), dtype=complex)
        drive[:, branch, 0] = 1
        drive[:, branch + 1, 1] = 1
        solution = np.linalg.solve(matrix, drive)
        y = -solution[:, branch:branch + 2, :]
        y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
        determinant = y11 * y22 - y12 * y21
        return np.stack([np.stack([-y22 / y21, -1 / y21], -1),
                         np.stack([-determinant / y21, -y11 / y21], -1)], -2)

    def ladder_abcd(self, freq):
        return np.linalg.matrix_power(self.section_abcd(freq), self.sections)

    # ------------------------------------------------------------------------
    # Continuous line
    # ------------------------------------------------------------------------

    def rlgc(self, freq):
        """R, L, G, C of one leg, totals over its length, above 0 Hz.

        The skin term Rs*sqrt(f) comes with an equal internal reactance, as a
        causal skin effect must, so L lies above the external ltot. C and
        tan(delta) are constant.
        """
        freq = np.asarray(freq, dtype=float)
        if np.any(freq <= 0):
            raise ChannelError("the continuous line is defined above 0 Hz only")
        p = self.params
        omega = 2 * np.pi * freq
        skin = p["rs"] * np.sqrt(freq)
        return (p["rdc"] + skin, p["ltot"] + skin / omega,
                omega * p["ctot"] * p["tand"], np.full_like(freq, p["ctot"]))

    def z0_gamma(self, freq):
        """Characteristic impedance and propagation constant of one leg (length one)."""
        resistance, inductance, conductance, capacitance = self.rlgc(freq)
        omega = 2 * np.pi * np.asarray(freq, dtype=float)
        series = resistance + 1j * omega * inductance
        shunt = conductance + 1j * omega * capacitance
        return np.sqrt(series / shunt), np.sqrt(series * shunt)

    def line_abcd(self, freq):
        z0, gamma = self.z0_gamma(freq)
        cosh, sinh = np.cosh(gamma), np.sinh(gamma)
        return np.stack([np.stack([cosh, z0 * sinh], -1),
                         np.stack([sinh / z0, cosh], -1)], -2)


def s21_from_abcd(abcd, z_ref=Z_REF):
    """S21 of a two-port between equal real references."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return 2.0 / (a + b / z_ref + c * z_ref + d)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def check_response(freq, s21):
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if freq.ndim != 1 or freq.shape != s21.shape:
        raise ChannelError("frequency and S21 must be 1-D arrays of one length")
    if freq.size < 2:
        raise ChannelError("S21 needs at least two frequencies, has %d" % freq.size)
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s21))):
        raise ChannelError("S21 data hold a non-finite value")
    if freq[0] < 0 or np.any(np.diff(freq) <= 0):
        raise ChannelError("frequencies must be non-negative and rising")
    return freq, s21


def read_s21(path):
    """Frequency and complex S21 from an ngspice wrdata file of real(s21) imag(s21)."""
    try:
        data = spice.read_wrdata(path, ["real", "imag"])
    except spice.SimulationError as error:
        raise ChannelError(str(error))
    return check_response(data["scale"], data["real"] + 1j * data["imag"])


def insertion_loss_db(freq, s21, at):
    """Insertion loss, positive in dB, at one frequency inside the data."""
    freq, s21 = check_response(freq, s21)
    if not freq[0] <= at <= freq[-1]:
        raise ChannelError("%g Hz is outside the data, %g to %g Hz" % (at, freq[0], freq[-1]))
    if np.any(np.abs(s21) == 0):
        raise ChannelError("S21 holds an exact zero")
    return float(-np.interp(at, freq, 20 * np.log10(np.abs(s21))))


def uniform_grid(freq, s21):
    freq, s21 = check_response(freq, s21)
    step = freq[1] - freq[0]
    if freq[0] != 0 or not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise ChannelError("an inverse FFT needs S21 on a uniform grid from 0 Hz")
    return freq, s21, step


def impulse_samples(freq, s21, spectrum):
    """Time samples of IFFT(S21 * spectrum) on the grid that the data imply."""
    freq, s21, step = uniform_grid(freq, s21)
    product = s21 * spectrum(freq)
    product[0] = product[0].real
    count = 2 * (freq.size - 1)
    dt = 1.0 / (count * step)
    return np.arange(count) * dt, np.fft.irfft(product, n=count) / dt


def pulse_response(freq, s21, width=UI, edge=EDGE, start=0.0):
    """Response to a unit pulse of WIDTH at half height with linear EDGE ramps.

    The pulse leaves 0 at START. The time grid is 1 / (2 fmax) over 1 / df, and
    the answer wraps round after 1 / df, so df must be small enough for the
    response to die out within that period.
    """
    if not 0 <= edge <= width:
        raise ChannelError("edge %g s must lie between 0 and the width %g s" % (edge, width))

    def trapezoid(f):
        centre = start + edge / 2 + width / 2
        return width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)

    return impulse_samples(freq, s21, trapezoid)


def step_response(freq, s21, edge=0.0, start=0.0):
    """Response to a unit step leaving 0 at START with a linear EDGE ramp.

    The step is the running integral of the impulse response and ends at the dc
    S21 after 1 / df. The skin branch at 5 MHz creeps for tens of ns, so the
    ladder needs df of 10 MHz or less for its step to hold 1 % at 10 ns.
    """
    if edge < 0:
        raise ChannelError("edge %g s is negative" % edge)

    def ramp(f):
        return np.sinc(f * edge) * np.exp(-2j * np.pi * f * (start + edge / 2))

    time, impulse = impulse_samples(freq, s21, ramp)
    return time, cumulative_trapezoid(impulse, time, initial=0.0)


# ----------------------------------------------------------------------------
# Simulation of the ladder
# ----------------------------------------------------------------------------

TERMINATIONS = """\
.include {ladder}
Rsp srcp inp 50
Rsn srcn inn 50
Xch inp inn outp outn channel
Rlp outp 0 50
Rln outn 0 50
"""


def simulate_ac(folder, sweep, ladder=LADDER):
    """S21dd of the ladder from an ngspice .ac run; SWEEP is the .ac argument list."""
    deck = ("channel ac\n" + TERMINATIONS.format(ladder=Path(ladder).resolve())
            + "Vp srcp 0 dc 0 ac 0.5\nVn srcn 0 dc 0 ac 0.5 180\n.ac %s\n" % sweep
            + spice.control(["run", "let s21 = 2*(v(outp)-v(outn))",
                             "wrdata s21.dat real(s21) imag(s21)"]) + ".end\n")
    spice.run(deck, folder, "ac", osdi=False)
    return read_s21(Path(folder) / "s21.dat")


def simulate_pulse(folder, stop, width=UI, edge=EDGE, start=0.0, step=0.5e-12,
                   ladder=LADDER):
    """Differential output of the ladder for a unit incident pulse, from ngspice .tran.

    Each leg's source is 1 V behind 50 ohm, a 2 V differential open-circuit
    swing, so the incident differential wave is 1 V.
    """
    pulse = "pulse(0 %s %g %g %g %g 1)" % ("%s", start, edge, edge, width - edge)
    deck = ("channel pulse\n" + TERMINATIONS.format(ladder=Path(ladder).resolve())
            + "Vp srcp 0 " + pulse % "1" + "\nVn srcn 0 " + pulse % "-1" + "\n"
            + ".tran %g %g 0 %g\n" % (step, stop, step)
            + spice.control(["run", "linearize v(outp) v(outn)",
                             "let out = v(outp)-v(outn)", "wrdata pulse.dat out"]) + ".end\n")
    spice.run(deck, folder, "pulse", osdi=False)
    data = spice.read_wrdata(Path(folder) / "pulse.dat", ["out"])
    return data["scale"], data["out"]
