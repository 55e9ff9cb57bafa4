# ============================================================================
# mismatch.py : fixed-seed threshold mismatch on ASAP7 device lines
# ============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SIGMA_ONE_FIN = 30e-3      # volts, threshold sigma of a one-fin device

PARAMETER = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(\S+)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
REFERENCE = re.compile(r"^\{\s*([A-Za-z_][A-Za-z0-9_]*)\s*\}$")


class MismatchError(ValueError):
    pass


@dataclass
class Draw:
    line: int          # first line of the device in the netlist, from 1
    subckt: str        # enclosing subcircuit, "" at the top level
    device: str
    nfin: float
    m: float
    sigma: float
    value: float


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def _split_comment(text):
    """Body and inline comment of one physical line ('$ ' or ';' starts a comment)."""
    match = re.search(r"(\s\$|;)", text)
    if not match:
        return text, ""
    return text[:match.start()], text[match.start():]


def _logical_lines(lines):
    """Groups of physical line indices: a line and its '+' continuations."""
    groups = []
    for index, text in enumerate(lines):
        if text.startswith("+") and groups:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def _number(value, name, where, defaults):
    """A plain number, or {parameter} of the enclosing subcircuit with a plain default."""
    reference = REFERENCE.match(value)
    if reference:
        key = reference.group(1).lower()
        if key not in defaults:
            raise MismatchError("%s: %s=%s names no parameter of its subcircuit"
                                % (where, name, value))
        value = defaults[key]
    if not NUMBER.match(value):
        raise MismatchError("%s: %s=%s is not a plain number" % (where, name, value))
    number = float(value)
    if not number > 0:
        raise MismatchError("%s: %s=%s must be positive" % (where, name, value))
    return number


def _device_size(body, where, defaults):
    """nfin and m of one device line's body; every failure names the line."""
    tokens = re.sub(r"\s*=\s*", "=", body).split()
    positional = [token for token in tokens if "=" not in token]
    if len(positional) < 6:
        raise MismatchError("%s: a device needs drain, gate, source, bulk and model" % where)
    if any("=" in token for token in tokens[:len(positional)]):
        raise MismatchError("%s: garbled line, a node follows a parameter" % where)
    parameters = {}
    for token in tokens[len(positional):]:
        match = PARAMETER.fullmatch(token)
        if not match:
            raise MismatchError("%s: garbled parameter %s" % (where, token))
        key = match.group(1).lower()
        if key in parameters:
            raise MismatchError("%s: %s given twice" % (where, match.group(1)))
        parameters[key] = match.group(2)
    if "delvtrand" in parameters:
        raise MismatchError("%s: delvtrand is already set" % where)
    if "nfin" not in parameters:
        raise MismatchError("%s: device has no nfin" % where)
    nfin = _number(parameters["nfin"], "nfin", where, defaults)
    m = _number(parameters["m"], "m", where, defaults) if "m" in parameters else 1.0
    return nfin, m


# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------

def sigma_of(nfin, m=1.0):
    return SIGMA_ONE_FIN / np.sqrt(nfin * m)


def apply(text, seed, cells=None):
    """Netlist TEXT with delvtrand appended to every device line, and the draws.

    A device line starts with N. Draws are taken in netlist order from one
    seeded stream, so a seed and a netlist fix every value. With CELLS, only
    devices inside those subcircuits get a draw, and each named cell must be
    in the netlist. Note that a subcircuit instantiated twice shares its
    draws, so a bench that needs independent instances must restrict CELLS
    to subcircuits that it places once.

    A size written {name} takes the default of that parameter on the
    subcircuit's own line, since the draws are made before any instance is
    seen. A copy that stands for one instance must therefore carry that
    instance's sizes as its defaults.

    A positive delvtrand lowers the threshold magnitude in BSIM-CMG, for
    nmos and pmos alike. The distribution is symmetric, so the sign does not
    bias the draws.
    """
    if not isinstance(seed, (int, np.integer)) or seed < 0:
        raise MismatchError("seed must be a non-negative integer")
    wanted = None if cells is None else {cell.lower() for cell in cells}
    # RandomState keeps its stream fixed across numpy releases, which the
    # recorded draws rely on.
    stream = np.random.RandomState(seed)

    lines = text.splitlines()
    subckt = ""
    defaults = {}
    seen = set()
    draws = []
    for group in _logical_lines(lines):
        first = lines[group[0]]
        word = first.split()[0].lower() if first.split() else ""
        if word == ".subckt":
            if subckt:
                raise MismatchError("line %d: nested .subckt" % (group[0] + 1))
            fields = first.split()
            if len(fields) < 2:
                raise MismatchError("line %d: .subckt without a name" % (group[0] + 1))
            subckt = fields[1].lower()
            seen.add(subckt)
            header = " ".join(_split_comment(lines[index])[0].lstrip("+") for index in group)
            defaults = {key.lower(): value for key, value
                        in PARAMETER.findall(re.sub(r"\s*=\s*", "=", header))}
            continue
        if word == ".ends":
            subckt, defaults = "", {}
            continue
        if not first[:1] in ("N", "n"):
            continue
        if wanted is not None and subckt not in wanted:
            continue

        where = "line %d" % (group[0] + 1)
        parts = [_split_comment(lines[index]) for index in group]
        body = " ".join(part[0].lstrip("+") for part in parts)
        nfin, m = _device_size(body, where, defaults if subckt else {})
        sigma = sigma_of(nfin, m)
        value = float(sigma * stream.standard_normal())
        draws.append(Draw(group[0] + 1, subckt, first.split()[0], nfin, m, sigma, value))

        last = group[-1]
        text_body, comment = _split_comment(lines[last])
        lines[last] = "%s delvtrand=%.6e%s" % (text_body.rstrip(), value, comment)

    if subckt:
        raise MismatchError(".subckt %s is never closed" % subckt)
    if wanted is not None:
        missing = sorted(wanted - seen)
        if missing:
            raise MismatchError("no subcircuit %s in the netlist" % ", ".join(missing))
    if not draws:
        raise MismatchError("no device line found")
    ending = "\n" if text.endswith("\n") else ""
    return "\n".join(lines) + ending, draws


def write_record(path, draws, seed):
    """One row a device: line, subcircuit, device, nfin, m, sigma and value in volts."""
    rows = ["# seed %d, sigma %.1f mV on one fin over sqrt(nfin*m)" % (seed, SIGMA_ONE_FIN * 1e3),
            "# line subckt device nfin m sigma_v delvtrand_v"]
    for draw in draws:
        rows.append("%d %s %s %g %g %.6e %.6e" % (draw.line, draw.subckt or "-", draw.device,
                                                draw.nfin, draw.m, draw.sigma, draw.value))
    Path(path).write_text("\n".join(rows) + "\n")
