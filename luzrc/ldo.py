# ==============================================================================
# ldo.py     DTC rail regulator decks and figures
# ==============================================================================

import math
import re

import numpy as np

from luzrc import dco
from luzrc.measure import scalar
from luzrc.dtcdeck import source

SUPPLIES   = (1.71, 1.89)
TEMPS      = (-40.0, -30.0, 0.0, 27.0, 40.0, 85.0)
ENDS       = (-40.0, 85.0)
ANCHORS    = (-30.0, 40.0)
STEP       = 0.18e-9
IDLE_STEP  = 5e-9
RELTOL     = 1e-6
F_DRIVE    = 875e3
CYCLE      = 1 / F_DRIVE
FIRST_EDGE = CYCLE * 50 / 360
CHANGE     = CYCLE / 2 - FIRST_EDGE
EDGE_RISE  = 100e-12
HIGH       = 17.857e-9
BEFORE     = 1e-9
EDGES      = 6
LEAD       = 2
CODES      = (4, 60)
LOAD       = "40f"
BAND       = 9
FINE       = 512
RAMP       = 1e-6
START_STOP = 30e-6
START_STEP = 10e-9
START_TOL  = 0.5e-3
# A 1e6 H choke closes the loop for the operating point and opens it above a
# millihertz, and the 1 F coupling capacitor drives the divider's input.
CHOKE      = "1e6"
COUPLING   = "1"
BREAK      = "XRU0"

_DC  = re.compile(r"^dcpoint\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
_OFF = re.compile(r"^offpoint\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _series(values, name, least=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{name} needs at least {least} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def line_move(table):
    """Worst rail move between the supply ends, in mV, over TABLE, which maps
    a temperature to the rail at 1.71 V and at 1.89 V. Returns (mV, temp)."""
    if not table:
        raise ValueError("no rail values between the supply ends")
    worst = None
    for temp, pair in table.items():
        if len(pair) != 2:
            raise ValueError(f"at {temp} C the rail needs two supply ends, got {pair!r}")
        low, high = (scalar(value, f"rail at {temp} C") for value in pair)
        move = abs(high - low) * 1e3
        if worst is None or move > worst[0]:
            worst = (move, scalar(temp, "temperature"))
    return worst


def bow(temps, values, anchors=ANCHORS):
    """Largest distance in mV of the rail from the line through its values at
    the two anchor temperatures. Returns (mV, temp)."""
    temps = _series(temps, "temperatures", 5)
    values = _series(values, "rail values", 5)
    if temps.size != values.size:
        raise ValueError(f"{temps.size} temperatures against {values.size} rail values")
    if np.unique(temps).size != temps.size:
        raise ValueError("a temperature is given twice")
    index = []
    for anchor in anchors:
        hits = np.flatnonzero(np.isclose(temps, anchor))
        if hits.size != 1:
            raise ValueError(f"no rail value at the anchor {anchor:g} C")
        index.append(hits[0])
    first, second = index
    slope = (values[second] - values[first]) / (temps[second] - temps[first])
    distance = np.abs(values - (values[first] + slope * (temps - temps[first])))
    worst = int(np.argmax(distance))
    return float(distance[worst] * 1e3), float(temps[worst])


def settle(before, settled, lead=LEAD):
    """Worst distance in mV of the rail just before each target edge, from
    edge LEAD on, from its settled value. Returns (mV, edge index)."""
    before = _series(before, "rail before the edges", lead + 1)
    settled = scalar(settled, "settled rail")
    distance = np.abs(before[lead:] - settled)
    worst = int(np.argmax(distance))
    return float(distance[worst] * 1e3), worst + lead


def phase_margin(freqs, gains):
    """Phase margin in degrees and unity-gain frequency in Hz of a loop gain
    sampled at rising FREQS, with the sign that makes it positive and real at
    low frequency for negative feedback."""
    freqs = _series(freqs, "frequencies", 3)
    try:
        gains = np.asarray(gains, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ValueError(f"loop gain is not numeric: {error}") from None
    if gains.shape != freqs.shape or not np.all(np.isfinite(gains)):
        raise ValueError("loop gain must be finite and one value a frequency")
    if np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if gains[0].real <= 0 or abs(gains[0]) <= 1:
        raise ValueError(f"loop gain at {freqs[0]:g} Hz is {gains[0]:.3g}: "
                         "not a negative-feedback loop with gain")
    magnitude = np.abs(gains)
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise ValueError("loop gain never falls below one")
    k = below[0]
    phase = np.unwrap(np.angle(gains))
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    log_f = math.log(freqs[k - 1]) + share * (math.log(freqs[k]) - math.log(freqs[k - 1]))
    at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + math.degrees(at), math.exp(log_f)


def start_time(times, values, settled, tolerance=START_TOL):
    """Time after which the rail stays within TOLERANCE of SETTLED."""
    times = _series(times, "times", 3)
    values = _series(values, "rail values", 3)
    if times.size != values.size:
        raise ValueError(f"{times.size} times against {values.size} rail values")
    if np.any(np.diff(times) < 0):
        raise ValueError("times must not fall")
    settled = scalar(settled, "settled rail")
    outside = np.flatnonzero(np.abs(values - settled) > tolerance)
    if outside.size and outside[-1] == values.size - 1:
        raise ValueError("the rail is still outside its settled band at the end of the run")
    if outside.size == 0:
        return float(times[0])
    return float(times[outside[-1] + 1])


def own_power(supply_current, load_current, vdd):
    """Power in mW drawn from the supply beyond the load current."""
    supply_current = scalar(supply_current, "supply current")
    load_current = scalar(load_current, "load current")
    vdd = scalar(vdd, "supply")
    own = supply_current - load_current
    if supply_current <= 0 or own < 0 or vdd <= 0:
        raise ValueError(f"supply current {supply_current:.4g} A does not carry the load "
                         f"{load_current:.4g} A at {vdd:g} V")
    return own * vdd * 1e3


def halving_ok(full, half, low=None, high=None):
    """Whether halving the step moved a figure by at most a tenth of its
    margin from its limit."""
    full, half = scalar(full, "figure"), scalar(half, "halved figure")
    if low is None and high is None:
        raise ValueError("a halving check needs a limit")
    margins = [full - low] if low is not None else []
    margins += [high - full] if high is not None else []
    margin = min(margins)
    if margin <= 0:
        return False
    return abs(half - full) <= 0.1 * margin


def dc_points(text, count):
    """The rail and regulator supply current by (temp, vdd) from the DC run's
    dcpoint lines, which must number COUNT, and its one disabled point."""
    table = {}
    for temp, vdd, rail, draw in _DC.findall(text):
        key = (scalar(temp, "temperature"), scalar(vdd, "supply"))
        if key in table:
            raise ValueError(f"the point at {key[0]:g} C, {key[1]:g} V is printed twice")
        table[key] = (scalar(rail, "rail"), scalar(draw, "supply current"))
    if len(table) != count:
        raise ValueError(f"{len(table)} DC points printed, {count} expected")
    off = _OFF.findall(text)
    if len(off) != 1:
        raise ValueError(f"{len(off)} disabled points printed, one expected")
    return table, tuple(scalar(value, "disabled point") for value in off[0])


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def subckt_pins(text, name):
    """Pins of subcircuit NAME in a netlist, continuation lines included."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            pins = words[2:]
            for more in lines[k + 1:]:
                if not more.startswith("+"):
                    break
                pins += more[1:].split()
            pins = [pin for pin in pins if "=" not in pin]
            if not pins:
                raise ValueError(f"subcircuit {name} has no pins")
            return pins
    raise ValueError(f"no .subckt line of {name}")


def dtc_nodes(pins):
    """Deck nodes for the DTC's pins. Its supply, named vdtc or vdd, goes on
    the rail."""
    nodes = {}
    for pin in pins:
        if re.fullmatch(r"code\d|gain\d+|edge|cal|idtc|target", pin):
            nodes[pin] = pin
        elif pin in ("vdtc", "vdd"):
            nodes[pin] = "vdtc"
        elif pin == "vss":
            nodes[pin] = "0"
        else:
            raise ValueError(f"unknown DTC pin {pin}")
    for need in ("edge", "cal", "idtc", "target", "vss"):
        if need not in nodes:
            raise ValueError(f"the DTC has no {need} pin")
    if "vdtc" not in nodes and "vdd" not in nodes:
        raise ValueError("the DTC has no supply pin")
    if sorted(pin for pin in pins if pin.startswith("code")) != [f"code{k}" for k in range(6)]:
        raise ValueError("the DTC needs code5 to code0")
    return nodes


def gain_bits(pins):
    bits = sorted(int(pin[4:]) for pin in pins if re.fullmatch(r"gain\d+", pin))
    if not bits or bits != list(range(len(bits))):
        raise ValueError(f"gain pins are not gainN to gain0: {bits}")
    return len(bits)


def open_loop(text):
    """The regulator's subcircuit as luzrc_ldo_open, with the divider's top
    on an extra pin vsense instead of vdtc."""
    lines = text.splitlines()
    out, inside, done = [], False, False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "luzrc_ldo"]:
            inside = True
            out.append(line.replace("luzrc_ldo", "luzrc_ldo_open", 1))
            continue
        if inside and words and words[0].lower() == ".ends":
            inside = False
        if inside and words and words[0] == BREAK:
            if words[1:3].count("vdtc") != 1:
                raise ValueError(f"{BREAK} does not end on vdtc: {line}")
            words[words.index("vdtc", 1)] = "vsense"
            line = " ".join(words)
            done = True
        out.append(line)
    if not done:
        raise ValueError(f"no {BREAK} in luzrc_ldo to break the loop at")
    header = next(k for k, line in enumerate(out) if line.startswith(".subckt luzrc_ldo_open"))
    # pins may continue on + lines: the extra pin goes after the last of them
    last = header
    while last + 1 < len(out) and out[last + 1].startswith("+"):
        last += 1
    out[last] = out[last] + " vsense"
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def bias_lines(dac=False):
    """The bias cell with the comparators' inputs on its outputs, and the
    DAC's input diode as a stand-in where the DAC is left out."""
    lines = ["Xbias ibias_dco ibias_cmpa ibias_cmpb vref vdd 0 luzrc_bias",
             *dco.port_load().split("\n")[:2]]
    if not dac:
        lines.append("Xdco_load ibias_dco ibias_dco vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 "
                     "nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 "
                     "mult=1 m=1")
    return lines


def dc_text(vdd, load):
    """Bias and regulator with a DC load, the regulator on its own supply
    source so that its current is read apart from the bias cell's."""
    return "\n".join([f"Vdd vdd 0 {vdd}",
                      f"Vreg vreg 0 {vdd}",
                      f"Ven en 0 {vdd}",
                      *bias_lines(),
                      "Xldo vref vdtc en vreg 0 luzrc_ldo",
                      f"Iload vdtc 0 {load:.6g}"])


def loop_text(vdd, load):
    return "\n".join([f"Vdd vdd 0 {vdd}",
                      *bias_lines(),
                      "Xldo vref vdtc vdd vdd 0 vsense luzrc_ldo_open",
                      f"Lbreak vdtc vsense {CHOKE}",
                      f"Cinject vsense inject {COUPLING}",
                      "Vinject inject 0 dc 0 ac 1",
                      f"Iload vdtc 0 {load:.6g}"])


def edge_times(count=EDGES):
    return [FIRST_EDGE + k * CYCLE for k in range(count)]


def code_levels(count, vdd):
    """Levels in front of the code inverters, one code a cycle, each held
    from the change at 180 degrees to the next."""
    codes = [CODES[k % 2] for k in range(count)]
    waves = {}
    for bit in range(6):
        levels = [0.0 if (code >> bit) & 1 else vdd for code in codes]
        points = [(0.0, levels[0])]
        for k, (before, after) in enumerate(zip(levels, levels[1:])):
            if before != after:
                at = FIRST_EDGE + k * CYCLE + CHANGE
                points += [(at, before), (at + EDGE_RISE, after)]
        points.append((FIRST_EDGE + count * CYCLE, levels[-1]))
        waves[bit] = points
    return waves


def marks(step, count=EDGES):
    """Breakpoints every STEP through each edge's window and each code
    change, so that the step there is never longer than STEP."""
    points, value = [(0.0, 0.0)], 0.0
    for at in edge_times(count):
        for start, length in ((at - BEFORE, BEFORE + HIGH + 2e-9), (at + CHANGE - BEFORE, 6e-9)):
            t = start
            while t < start + length:
                points.append((t, value))
                value = 1.0 - value
                t += step
    return points


def settle_text(vdd, pins, gain):
    """The DTC on the regulated rail, with its selector edge once a drive
    cycle and its code alternating between CODES at 180 degrees."""
    nodes = dtc_nodes(pins)
    bits = gain_bits(pins)
    edge = [(0.0, vdd)]
    for at in edge_times():
        edge += [(at, vdd), (at + EDGE_RISE, 0.0), (at + EDGE_RISE + HIGH, 0.0),
                 (at + 2 * EDGE_RISE + HIGH, vdd)]
    lines = [f"Vdd vdd 0 {vdd}",
             f"Vreg vreg 0 {vdd}",
             f"Vload vload 0 {vdd}",
             *bias_lines(dac=True),
             dco.code_drivers(BAND, FINE, vdd),
             "Xdac band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 "
             "fine1 fine0 ibias_dco ictl idtc vdd 0 luzrc_dac",
             "Xictl ictl ictl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 "
             "pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1",
             "Xldo vref vdtc_out vreg vreg 0 luzrc_ldo",
             "Vsense vdtc_out vdtc 0",
             source("edge", "edge_n", edge),
             "Xedge edge_n 0 0 vdd vdd edge sky130_fd_sc_hd__inv_2"]
    for bit, points in code_levels(EDGES, vdd).items():
        lines += [source(f"c{bit}", f"c{bit}_n", points),
                  f"Xc{bit} c{bit}_n 0 0 vdd vdd code{bit} sky130_fd_sc_hd__inv_2"]
    for bit in range(bits):
        level = 0.0 if (gain >> bit) & 1 else vdd
        lines += [f"Vg{bit} g{bit}_n 0 {level:.4g}",
                  f"Xg{bit} g{bit}_n 0 0 vdd vdd gain{bit} sky130_fd_sc_hd__inv_2"]
    lines += [f"Vcal cal_n 0 {vdd:.4g}",
              "Xcal cal_n 0 0 vdd vdd cal sky130_fd_sc_hd__inv_2",
              "Xdtc " + " ".join(nodes[pin] for pin in pins) + " luzrc_dtc",
              f"Cload target 0 {LOAD}"]
    return "\n".join(lines)


def start_text(vdd, load_ohms):
    """Bias and regulator from a supply ramp of RAMP, the load as the
    resistor that draws the DC load at the settled rail."""
    return "\n".join([f"Vdd vdd 0 pwl(0 0 {RAMP:.6g} {vdd})",
                      *bias_lines(),
                      "Xldo vref vdtc vdd vdd 0 luzrc_ldo",
                      f"Rload vdtc 0 {load_ohms:.6g}"])
