# ============================================================================
# slice_sizes.py : comparator sizes of a slice and their input load
# ============================================================================

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SLICE = ROOT / "spice" / "adc_slice.sp"

COMPARATORS   = ["km3", "km2", "km1", "k0", "kp1", "kp2", "kp3"]
SIZES         = ("mi", "ml", "mt", "mp")
BASE_FINGERS  = 8          # mi of the first-cut comparator, 64-fin devices
BASE_INPUT    = 2.6e-15    # one input of that comparator, gate and neutraliser
OTHER_SLICES  = 3

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SizeError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

def comparator_sizes(text=None):
    """{name: {size: value}} of every comparator instance X<name> in the slice
    netlist TEXT (spice/adc_slice.sp when not given)."""
    if text is None:
        if not SLICE.is_file():
            raise SizeError("%s is missing" % SLICE)
        text = SLICE.read_text(errors="replace")
    logical = []
    for line in text.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)

    found = {}
    for line in logical:
        body = re.split(r"\s\$|;", line, maxsplit=1)[0]
        fields = re.sub(r"\s*=\s*", "=", body).split()
        if not fields or fields[0][:1] not in "Xx":
            continue
        name = fields[0][1:].lower()
        if name not in COMPARATORS:
            continue
        if name in found:
            raise SizeError("comparator X%s is placed twice" % name)
        given = dict(field.split("=", 1) for field in fields if "=" in field)
        sizes = {}
        for size in SIZES:
            if size not in given:
                raise SizeError("X%s gives no %s" % (name, size))
            if not NUMBER.match(given[size]) or not float(given[size]) > 0:
                raise SizeError("X%s: %s=%s is not a positive number" % (name, size, given[size]))
            sizes[size] = float(given[size])
        found[name] = sizes
    missing = [name for name in COMPARATORS if name not in found]
    if missing:
        raise SizeError("no comparator %s in the slice" % ", ".join(missing))
    return found


def parameters(sizes):
    """The sizes of one instance as SPICE instance parameters."""
    return " ".join("%s=%g" % (size, sizes[size]) for size in SIZES)


# ----------------------------------------------------------------------------
# Input load
# ----------------------------------------------------------------------------
# The input of a comparator is its signal device's gate and neutralising
# capacitor, both in proportion to the fingers of its pairs.

def input_capacitance(sizes):
    return BASE_INPUT * sizes["mi"] / BASE_FINGERS


def slice_input(all_sizes):
    """Capacitance of one slice on each VGA output."""
    return sum(input_capacitance(all_sizes[name]) for name in COMPARATORS)


def other_slices(all_sizes):
    """The other three slices on the same VGA output."""
    return OTHER_SLICES * slice_input(all_sizes)


def shared_input(all_sizes, name):
    """Everything on a VGA output but comparator NAME of one slice."""
    return other_slices(all_sizes) + slice_input(all_sizes) - input_capacitance(all_sizes[name])


def farads(value):
    """A capacitance as a SPICE value in fF."""
    return "%.2ff" % (value * 1e15)
