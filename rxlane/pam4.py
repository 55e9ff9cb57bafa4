# ============================================================================
# pam4.py : PAM4 PRBS7 pattern and bench source waveforms
# ============================================================================

import numpy as np

UI = 125e-12
STEP = UI / 20            # time step of the real-number model
GRAY_LEVEL = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}


def prbs7(count, seed=0x7F):
    """count bits of x^7 + x^6 + 1 from a non-zero 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be 1 to 127, got %r" % seed)
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = new
        state = ((state << 1) | new) & 0x7F
    return bits


def symbols_from_bits(bits):
    """Two bits a symbol, MSB first, Gray-mapped to levels 0..3 from the lowest."""
    bits = np.asarray(bits)
    if bits.size % 2:
        raise ValueError("odd number of bits")
    pairs = bits.reshape(-1, 2)
    return np.array([GRAY_LEVEL[(int(msb), int(lsb))] for msb, lsb in pairs], dtype=np.int8)


def prbs7_symbols(count, seed=0x7F):
    return symbols_from_bits(prbs7(2 * count, seed))


def level_volts(symbols, vppd):
    """Differential level of each symbol, outer levels at +-vppd/2."""
    return (np.asarray(symbols, dtype=float) - 1.5) / 1.5 * (vppd / 2)


def pwl(levels, edge, start=0.0, ui=UI, initial=None):
    """Time-value pairs of a symbol stream with linear edges of EDGE seconds (0 to 100 %)."""
    if not 0 < edge < ui:
        raise ValueError("edge of %g s does not fit a %g s unit interval" % (edge, ui))
    levels = np.asarray(levels, dtype=float)
    first = levels[0] if initial is None else initial
    points = [(0.0, first)]
    previous = first
    for index, value in enumerate(levels):
        begin = start + index * ui
        if value != previous:
            if begin > points[-1][0]:
                points.append((begin, previous))
            points.append((begin + edge, value))
        previous = value
    points.append((start + len(levels) * ui, previous))
    return points


def pwl_text(points):
    return " ".join("%.4e %.6f" % (time, value) for time, value in points)


def pwl_source(points, per_line=8):
    """A PWL source's value, its time-value pairs folded PER_LINE numbers a line."""
    text = pwl_text(points).split()
    folded = ["+ " + " ".join(text[index:index + per_line])
              for index in range(0, len(text), per_line)]
    return "\n".join(["PWL("] + folded + ["+ )"])


# ----------------------------------------------------------------------------
# Host
# ----------------------------------------------------------------------------
# The specification's bench source: each leg 50 ohm with 150 fF at its pin,
# coupled by the module's 100 nF capacitor into the channel.

HOST_LEGS = (("p", 1), ("n", -1))


def host_lines(drive, pads="padp padn"):
    """Source legs, pin capacitance, module coupling and channel into PADS;
    DRIVE(sign) gives each leg's source value (sign +1 for p, -1 for n)."""
    lines = []
    for leg, sign in HOST_LEGS:
        lines += ["Vsrc%s src%s 0 %s" % (leg, leg, drive(sign)),
                  "Rsrc%s src%s tx%s 50" % (leg, leg, leg),
                  "Ctx%s tx%s 0 150f" % (leg, leg),
                  "Cac%s tx%s ac%s 100n" % (leg, leg, leg)]
    lines.append("Xchannel acp acn %s channel" % pads)
    return lines


def prbs_host_lines(symbols, vppd, edge):
    """The host sending SYMBOLS at VPPD from 0 V, with linear edges of EDGE seconds."""
    levels = level_volts(symbols, 2 * vppd)
    return host_lines(lambda sign: pwl_source(pwl(sign * levels / 2, edge, initial=0.0)))
