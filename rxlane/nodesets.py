# ============================================================================
# nodesets.py : operating-point starts from the bias design
# ============================================================================
#
# From a zero start, plain Newton on the front end and the ADC spent all its
# iterations at tt and ff before gmin stepping, and every ac analysis repeated
# it. Starting the nets that decide it at the bias design's voltages, scaled by
# the corner's vdd, lets it converge on the first method.

NOMINAL_VDD = 0.70
PER_LINE    = 8

# ----------------------------------------------------------------------------
# Bias design at 0.7 V
# ----------------------------------------------------------------------------

TERMINATION = 0.450    # pads and the divider's centre tap
CTLE_OUT    = 0.500
VGA_OUT     = 0.465    # the ladder's vref, half a step above the centre
BIAS_GATE   = 0.400    # vbn_ctle and vbn_vga
LADDER_MID  = 0.450
LADDER_STEP = 0.030 * 0.9932  # the coupling gain of the comparators' inputs
CTLE_NODES  = {"sp": 0.212, "sn": 0.212, "tp": 0.080, "tn": 0.080, "tp2": 0.035, "tn2": 0.035}
VGA_CORE    = {"xp": 0.455, "xn": 0.455, "yp": 0.480, "yn": 0.480,
               "c1": 0.190, "c2": 0.210, "c3": 0.190, "fp": 0.210, "fn": 0.210,
               "pb": 0.270, "sp": 0.240, "sn": 0.240}
GATE_POLES  = 6        # switched gate capacitors, each behind an inverter on t_k
# The VGA's loops and degeneration branches, which a chain at code 15 also
# needs started: the common-mode and offset loops, the output stage and each
# branch's source node, with the gate-pole switches' middle nodes low.
VGA_LOOPS   = {"cms": VGA_OUT, "lpp": VGA_OUT, "lpn": VGA_OUT, "cmo": 0.420, "cmd": 0.420,
               "cm": 0.240, "dp": 0.430, "dn": 0.430, "gp": 0.430, "gn": 0.430,
               "cd": 0.300, "cc": 0.230}
VGA_BRANCH  = 0.240
VGA_BRANCHES = 15
# Comparator nodes with the clock high; with it low all four sit at vdd. The
# SR latches get no start, because with the clocks high at ff some settle in
# the other state from tt, and a start in the wrong one failed.
EVALUATING  = {"dl": 0.070, "dr": 0.070, "latl": 0.310, "latr": 0.310}
# A comparator alone with its clock low: the SR latch's set and reset inputs
# are low, its pull-up nodes at vdd and its outputs holding a 0. Either state
# is a solution, and without a start the latches balanced midway and plain
# Newton failed on decks of drawn comparators at tt and ff.
RESET_HIGH  = ("dl", "dr", "latl", "latr", "spx", "snx")
RESET_LOW   = ("setb", "rstb")
COMPARATORS = ("xkm3", "xkm2", "xkm1", "xk0", "xkp1", "xkp2", "xkp3")
TAPS        = {"m3": -3, "m2": -2, "m1": -1, "0": 0, "p1": 1, "p2": 2, "p3": 3}


class NodesetError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def _scale(vdd):
    vdd = float(vdd)
    if not 0.5 < vdd < 1.0:
        raise NodesetError("vdd %g V is outside the kit's range" % vdd)
    return vdd / NOMINAL_VDD


def front_end(vdd, code, pads=("padp", "padn", "vcm"), ctle="xctle", ctle_out=("inp", "inn"),
              vga="xvga", vga_out=("outp", "outn"), bias=("vbn_ctle", "vbn_vga")):
    """Starts of the termination, CTLE, VGA and VGA output nets at VGA CODE
    (CTLE None for a deck without one).

    The inverters that drive the gate-pole switches need the code's own
    start: at ff a start in the wrong state left a code's plain Newton 220 to
    940 iterations long, against 22 with the code's own.
    """
    if code not in range(16):
        raise NodesetError("VGA code %r is not 0 to 15" % (code,))
    scale = _scale(vdd)
    values = {}
    for net in pads:
        values[net] = TERMINATION
    for net in ctle_out:
        values[net] = CTLE_OUT
    for net in vga_out:
        values[net] = VGA_OUT
    for net in bias:
        values[net] = BIAS_GATE
    for net, volts in VGA_CORE.items():
        values["%s.%s" % (vga, net)] = volts
    if ctle:
        for net, volts in CTLE_NODES.items():
            values["%s.%s" % (ctle, net)] = volts
    values["%s.gtp" % vga] = CTLE_OUT
    values["%s.gtn" % vga] = CTLE_OUT
    values = {net: volts * scale for net, volts in values.items()}
    for k in range(1, GATE_POLES + 1):
        values["%s.tb%d" % (vga, k)] = float(vdd) if code < k else 0.0
    return values


def vga_loops(vdd, vga="xvga"):
    """Starts of the VGA's loops, output stage and degeneration branches."""
    scale = _scale(vdd)
    values = {"%s.%s" % (vga, net): volts * scale for net, volts in VGA_LOOPS.items()}
    for branch in range(1, VGA_BRANCHES + 1):
        for side in "ab":
            values["%s.b%d%s" % (vga, branch, side)] = VGA_BRANCH * scale
    for k in range(1, GATE_POLES + 1):
        for side in "pn":
            values["%s.m%d%s" % (vga, k, side)] = 0.0
    return values


def lane_front(vdd, code, pads=("vcm",)):
    """Starts of one lane's front end as its parents wire it (CTLE outputs
    ctlep and ctlen, VGA outputs adcp and adcn) at VGA CODE, with the VGA's
    loops."""
    values = front_end(vdd, code, pads=pads, ctle_out=("ctlep", "ctlen"),
                       vga_out=("adcp", "adcn"))
    values.update(vga_loops(vdd))
    return values


def ladder(vdd, taps="r_%s", vref="vref"):
    """Starts of the ladder's seven taps (TAPS % m3 ... p3) and its vref."""
    scale = _scale(vdd)
    values = {vref: VGA_OUT * scale}
    for tap, k in TAPS.items():
        values[taps % tap] = (LADDER_MID + k * LADDER_STEP) * scale
    return values


def adc_slice(vdd, clock_high, instance):
    """Starts of one slice's clock buffer and comparators, the clock held high or low."""
    vdd = float(vdd)
    scale = _scale(vdd)
    values = {"%s.clk" % instance: vdd if clock_high else 0.0,
              "%s.xclk.mid" % instance: 0.0 if clock_high else vdd}
    for comparator in COMPARATORS:
        for net, volts in EVALUATING.items():
            values["%s.%s.%s" % (instance, comparator, net)] = volts * scale if clock_high else vdd
    return values


def comparator_reset(vdd, instance, outputs):
    """Starts of one comparator held in reset by a low clock, its OUTPUTS
    (outp, outn) holding a 0."""
    vdd = float(vdd)
    _scale(vdd)
    values = {"%s.%s" % (instance, net): vdd for net in RESET_HIGH}
    values.update({"%s.%s" % (instance, net): 0.0 for net in RESET_LOW})
    values[outputs[0]] = 0.0
    values[outputs[1]] = vdd
    return values


def clock_buffer(vdd, clock_high, output, instance):
    """Starts of one clock buffer's output and its middle node, the clock held high or low."""
    vdd = float(vdd)
    _scale(vdd)
    return {output: vdd if clock_high else 0.0, "%s.mid" % instance: 0.0 if clock_high else vdd}


def converter(vdd, clock_high, instance, slices=4, latch_inputs=False):
    """Starts of the slices of one adc cell at INSTANCE: slice clocks,
    comparator nodes, and with LATCH_INPUTS and the clocks low the SR
    latches' inputs, low."""
    values = {}
    for index in range(slices):
        part = "%s.xs%d" % (instance, index)
        values.update(adc_slice(vdd, clock_high, part))
        if latch_inputs and not clock_high:
            for comparator in COMPARATORS:
                values.update({"%s.%s.%s" % (part, comparator, net): 0.0 for net in RESET_LOW})
    return values


def adc(vdd, clock_high, instance="xadc", vref="vref", slices=4, latch_inputs=False):
    """Starts of one adc_single at INSTANCE: its ladder's taps and vref, and
    its converter's slices."""
    values = ladder(vdd, instance + ".r_%s", vref)
    values.update(converter(vdd, clock_high, instance + ".xadc", slices, latch_inputs))
    return values


# ----------------------------------------------------------------------------
# Deck lines
# ----------------------------------------------------------------------------

def lines(*groups, prefix=""):
    """.nodeset lines of one or more {net: volts} groups, each net under PREFIX;
    a net given twice fails."""
    merged = {}
    for group in groups:
        for net, volts in group.items():
            if net in merged:
                raise NodesetError("node %s is set twice" % net)
            merged[net] = volts
    if not merged:
        raise NodesetError("no node to set")
    items = ["v(%s%s)=%.4f" % (prefix, net, volts) for net, volts in merged.items()]
    return [".nodeset " + " ".join(items[index:index + PER_LINE])
            for index in range(0, len(items), PER_LINE)]
