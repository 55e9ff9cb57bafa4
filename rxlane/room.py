# ============================================================================
# room.py : gain rooms of the chain against the outer threshold
# ============================================================================

import re
import tomllib
from pathlib import Path

import numpy as np

from rxlane import measure
from rxlane.measure import MeasureError

MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
SET_BY_CONDITION = ("vdd", "rscale", "cscale")
TT_SPREADS = (("tt_low_rc", 0.8), ("tt_high_rc", 1.2))


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

def crossings(path):
    """Crossed corners of a configuration as {name: condition}; a bad entry fails."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError("crossings: cannot read %s: %s" % (path, error))
    found = {}
    for corner in data.get("corner", []):
        try:
            params = corner["params"]
            condition = {"name": corner["name"], "process": corner["process"],
                         "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
                         "rscale": float(params["rscale"]), "cscale": float(params["cscale"])}
        except (KeyError, TypeError, ValueError) as error:
            raise MeasureError("crossings: corner %s is incomplete: %s"
                               % (corner.get("name", "?"), error))
        found[condition["name"]] = condition
    if not found:
        raise MeasureError("crossings: %s holds no corner" % path)
    return found


def conditions(corner, process, own, crossed):
    """Conditions of a run at CORNER: its own, then the crossings of its process.

    At a crossing the run takes that crossing alone, since the locked corner
    of its process already runs it beside its own. The typical corner adds R
    and C together at both ends of their spread.
    """
    if process not in MODEL_FILES:
        raise MeasureError("conditions: unknown process '%s'" % process)
    first = dict(own, name=corner, process=process, own=True)
    if corner in crossed:
        return [first]
    found = [first]
    for condition in crossed.values():
        if condition["process"] == process:
            found.append(dict(condition, own=False))
    if process == "tt":
        for name, scale in TT_SPREADS:
            found.append(dict(own, name=name, process=process, rscale=scale, cscale=scale,
                              own=False))
    return found


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def corner_header(text, process, own):
    """Lines of a corner header that a condition keeps, and its device models.

    The header must include exactly one device-model file, the one of
    PROCESS, and set the temperature, supply and R and C scales of OWN,
    which a condition then writes afresh.
    """
    if process not in MODEL_FILES:
        raise MeasureError("header: unknown process '%s'" % process)
    kept, models, replaced = [], [], {}
    for line in text.splitlines():
        words = line.split()
        low = [word.lower() for word in words]
        if low[:1] == [".include"] and len(words) == 2:
            name = Path(words[1].strip("'\"")).name
            if name in MODEL_FILES.values():
                models.append(name)
        if low[:1] == [".temp"] and len(words) == 2:
            replaced["temp"] = words[1]
            continue
        if low[:1] == [".param"]:
            match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", line.strip(), re.I)
            if match and match.group(1).lower() in SET_BY_CONDITION:
                replaced[match.group(1).lower()] = match.group(2)
                continue
        kept.append(line)
    if models != [MODEL_FILES[process]]:
        raise MeasureError("header: device models %s, expected %s alone"
                           % (models or "none", MODEL_FILES[process]))
    missing = sorted(set(SET_BY_CONDITION + ("temp",)) - set(replaced))
    if missing:
        raise MeasureError("header: %s not set" % ", ".join(missing))
    for name, text in replaced.items():
        try:
            value = float(text)
        except ValueError:
            raise MeasureError("header: %s is garbled: '%s'" % (name, text))
        if not np.isclose(value, own[name], rtol=1e-9, atol=1e-12):
            raise MeasureError("header: %s is %s, the corner's is %g" % (name, text, own[name]))
    return kept


def condition_header(kept, condition):
    values = [condition[name] for name in ("temp",) + SET_BY_CONDITION]
    if not all(np.isfinite(values)) or condition["vdd"] <= 0 \
            or condition["rscale"] <= 0 or condition["cscale"] <= 0:
        raise MeasureError("condition %s holds a bad value" % condition["name"])
    lines = list(kept)
    lines += [".temp %g" % condition["temp"],
              ".param vdd=%g" % condition["vdd"],
              ".param rscale=%g" % condition["rscale"],
              ".param cscale=%g" % condition["cscale"]]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError("netlist: continuation with no line before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """Ports and body lines of subcircuit NAME."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        low = words[0].lower()
        if low == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if ports is not None:
                raise MeasureError("netlist: subcircuit %s defined twice" % name)
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            inside = True
        elif low == ".ends":
            inside = False
        elif inside:
            body.append(words)
    if ports is None:
        raise MeasureError("netlist: no subcircuit %s" % name)
    return ports, body


def pair_sources(text, name):
    """Source nodes of the devices driven by the first two ports of subcircuit NAME.

    Gates on the port itself are taken first. Failing those, a gate may
    take the port through one series element, a coupling capacitor or a
    gate resistor. Each side must lead to exactly one source node.
    """
    ports, body = subcircuit(text, name)
    if len(ports) < 2:
        raise MeasureError("netlist: %s has fewer than two ports" % name)
    devices = [words for words in body if words[0][0].lower() in "mn" and len(words) >= 5]
    found = []
    for port in ports[:2]:
        sources = {words[3] for words in devices if words[2] == port}
        if not sources:
            gates = {words[2] if words[1] == port else words[1] for words in body
                     if words[0][0].lower() in "rc" and len(words) >= 3 and port in words[1:3]}
            sources = {words[3] for words in devices if words[2] in gates}
        if len(sources) != 1:
            raise MeasureError("netlist: input %s of %s drives %d source nodes"
                               % (port, name, len(sources)))
        found.append(sources.pop())
    return found


# ----------------------------------------------------------------------------
# Levels and rooms
# ----------------------------------------------------------------------------

def outer_threshold(r_p3, r_m3):
    """Outer comparator threshold at the ADC input, r_p3 against r_m3 differentially."""
    if not np.isfinite(r_p3) or not np.isfinite(r_m3):
        raise MeasureError("threshold: non-finite tap")
    if r_p3 <= r_m3:
        raise MeasureError("threshold: r_p3 (%g V) not above r_m3 (%g V)" % (r_p3, r_m3))
    return float(r_p3 - r_m3)


def outer_level(time, diff, sent, first, count, delays, ui=measure.UI):
    """Mean outer PAM4 level at the best-phase eye centre, half of top less bottom.

    Returns (level, eye, delay, theta); a closed eye has no centre and fails.
    """
    sent = np.asarray(sent)
    if first < 0 or first + count > sent.size:
        raise MeasureError("outer level: symbols %d to %d not sent" % (first, first + count))
    eye, delay, theta, _ = measure.lane_eye(time, diff, sent, first, count, 0.0, delays, ui=ui)
    if eye <= 0:
        raise MeasureError("outer level: the eye is closed (%.1f mV)" % (eye * 1e3))
    instants = (first + delay + np.arange(count)) * ui + theta
    levels = measure.level_means(measure.sample(time, diff, instants, "outer level"),
                                 sent[first:first + count])
    if not levels[3] > levels[0]:
        raise MeasureError("outer level: top level not above the bottom one")
    return float((levels[3] - levels[0]) / 2), float(eye), int(delay), float(theta)


def room_db(level, threshold, above):
    """dB by which LEVEL lies above THRESHOLD, or below it if not ABOVE."""
    values = np.array([level, threshold], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("room: level and threshold must be positive")
    room = 20 * np.log10(level / threshold)
    return float(room if above else -room)


def worst(table, what="room"):
    """Condition and value of the smallest room of a {condition: room} table."""
    return measure.lowest(table, what)
