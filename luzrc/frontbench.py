# ==============================================================================
# frontbench.py     front-end crossings, drive and comparator delay
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from luzrc.frontend import DIVIDE, EDGE, RISE, _pwl, _rising, _target, flip, stimulus
from luzrc.ngspice import LEVELS as LEVELS_DIR, SpiceError, need, run_deck

LEVELS = ("luzrc_frontend.spice",)
F_DCO = 28e6
T_DRV = DIVIDE / F_DCO
SWING = 0.33
SETTLE = 2
IDLE_DEG = 150.0
STEP = 0.18e-9
SUPPLY_ENDS = (1.71, 1.89)

# At the default trtol of 7 the StrongARM's 50 ps regeneration got two or
# three time points inside the 0.18 ns cap and resolved against its input.
# At the default reltol of 1e-3 the delay search's flips wandered by about
# 1 ps with the time grid (22 uV at the preamplifier output, against mV of
# tolerance on nodes near 1.3 V), and so did the sampler's kickback into
# the filters, by 3 ps at filter A's crossing. The whole front end runs at
# trtol 3 and reltol 1e-4, which costs about half of trtol 1 at reltol 1e-5
# and keeps every crossing within 0.7 ps of trtol 1 at reltol 1e-6, against
# margins of nanoseconds. The delay search keeps trtol 1 and reltol 1e-5,
# because trtol 3 moved its flips by up to 0.06 ps.
OPTIONS = ".option method=trap trtol=3 reltol=1e-4"
DELAY_OPTIONS = ".option method=trap trtol=1 reltol=1e-5"
# The kick of a 77 kohm filter A moves its crossing by about 1 ps at ss, and
# at trtol 3 and reltol 1e-4 halving the step changed that by 0.5 ps, so the
# kick runs take the delay search's setting.
KICK_OPTIONS = DELAY_OPTIONS

# Filter stand-ins of the delay run: resistor and capacitor of each filter
STAND_IN = {"a": (77e3, 2.3e-12), "b": (80e3, 2.0e-12)}
RAMP_ZERO = 20e-9
RESET_AT = 5e-9
SEARCH_SPAN = (-0.3e-9, 0.9e-9)
SEARCH_NEAR = 12e-12         # half window around a prediction from other searches
SEARCH_HALVED = 0.12e-12     # half window around the same search at twice the step
SEARCH_WIDTH = 0.03e-12
SEARCH_TRIALS = 48
SEARCH_GROWTH = 8
CLOSED = SEARCH_WIDTH * 1.001  # rounding of the printed delays
DECISION_WAIT = 8e-9         # stand-in decisions are read this long after the clock edge
WALK_TAIL = 0.5
DECISION_READ = 15e-9        # decisions are read this long after the target edge


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

def _first_after(times, start, end=np.inf):
    inside = times[(times >= start) & (times < end)]
    return float(inside[0]) if len(inside) else None


def load_table(path, names):
    """Columns of a wrdata file (single scale); a short or ragged file fails."""
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise SpiceError(f"no waveform data in {path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 100:
        raise SpiceError(f"waveform data in {path} has shape {np.shape(table)}")
    return {name: table[:, k] for k, name in enumerate(names)}


def time_mean(time, wave):
    """Average of WAVE over its time span, weighted by time and not by sample."""
    span = time[-1] - time[0]
    if not span > 0:
        raise SpiceError("a waveform with no time span has no mean")
    return float(np.trapezoid(wave, time) / span)


def crossing_after_d0(time, d0_wave, diff_wave, start, t_drv=T_DRV):
    """Time from the first rising d0 after START to the next rising zero of
    the filter difference, and the slope of the difference there."""
    d0 = _first_after(_rising(time, d0_wave), start, start + t_drv)
    if d0 is None:
        raise SpiceError("d0 does not rise in the measured cycle")
    zeros = _rising(time, diff_wave)
    zero = _first_after(zeros, d0, d0 + t_drv / 2)
    if zero is None:
        raise SpiceError("the filter difference does not cross zero rising after d0")
    near = (time > zero - 2e-9) & (time < zero + 2e-9)
    if np.count_nonzero(near) < 4:
        raise SpiceError("too few points around the zero crossing for its slope")
    slope = np.polyfit(time[near] - zero, diff_wave[near], 1)[0]
    if slope <= 0:
        raise SpiceError("the filter difference falls at its rising zero")
    return d0, zero - d0, slope


def curvature(temps, values, anchors=(-30.0, 40.0)):
    """Largest distance of VALUES from the line through the two anchor temperatures."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.shape != values.shape or len(temps) < 3 or not np.all(np.isfinite(values)):
        raise SpiceError("curvature needs three or more finite values, one a temperature")
    at = [np.nonzero(np.isclose(temps, anchor))[0] for anchor in anchors]
    if any(len(index) != 1 for index in at):
        raise SpiceError(f"no single value at each of {anchors}")
    (t0, t1), (v0, v1) = anchors, (values[at[0][0]], values[at[1][0]])
    line = v0 + (v1 - v0) * (temps - t0) / (t1 - t0)
    return float(np.max(np.abs(values - line)))


def step_ratio(figure, halved, limit_low=None, limit_high=None):
    """Change on halving the step, in tenths of the figure's margin to its
    limits; infinite when the figure has no margin left."""
    margins = [figure - limit_low if limit_low is not None else np.inf,
               limit_high - figure if limit_high is not None else np.inf]
    margin = min(margins)
    if not np.isfinite(margin) or margin <= 0:
        return np.inf
    return abs(halved - figure) / (0.1 * margin)


# ------------------------------------------------------------------------------
# Whole front end with ideal-rail reference filters
# ------------------------------------------------------------------------------

def _square(start, rises, high, low, t_drv):
    first, second = (low, high) if rises else (high, low)
    return _pwl([(0, first), (start, first), (start + RISE, second),
                 (start + t_drv / 2, second), (start + t_drv / 2 + RISE, first), (t_drv, first)])


def _circuit(t_drv, target_delays, reference=True, options=OPTIONS):
    high, low = f"{{vdd/2+{SWING}}}", f"{{vdd/2-{SWING}}}"
    vdd, zero = "{vdd}", "0"
    drive = "\n".join([
        f"vsi  si  0 pwl({_square(EDGE, False, vdd, zero, t_drv)}) r=0",
        f"vsib sib 0 pwl({_square(EDGE, True, vdd, zero, t_drv)}) r=0",
        f"vsq  sq  0 pwl({_square(EDGE + t_drv / 4, False, vdd, zero, t_drv)}) r=0",
        f"vsqb sqb 0 pwl({_square(EDGE + t_drv / 4, True, vdd, zero, t_drv)}) r=0"])
    circuit = stimulus(drive, _target(t_drv, target_delays)) + f"{options}\n"
    if not reference:
        return circuit
    return circuit + f"""* reference: identical filters on ideal rails, loaded by identical preamplifiers
vrd0 rd0 0 pwl({_square(EDGE, True, high, low, t_drv)}) r=0
vrd1 rd1 0 pwl({_square(EDGE + t_drv / 4, True, high, low, t_drv)}) r=0
vrd2 rd2 0 pwl({_square(EDGE, False, high, low, t_drv)}) r=0
vrd3 rd3 0 pwl({_square(EDGE + t_drv / 4, False, high, low, t_drv)}) r=0
vref_supply vrf 0 {{vdd}}
xrbias rib_dco rib_a rib_b rvref vrf 0 luzrc_bias
xrdco  rib_dco rib_dco 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
xrppfa rd0 rd1 rd2 rd3 rfa_p rfa_n 0 luzrc_ppf_a
xrzcda rfa_p rfa_n rib_a rza_p rza_n vrf 0 luzrc_zcd
xrppfb rd0 rd1 rd2 rd3 rfb_p rfb_n 0 luzrc_ppf_b
xrsubb rd0 rd2 rfb_p rfb_n 0 luzrc_ppf_b_substrate
xrzcdb rfb_p rfb_n rib_b rzb_p rzb_n vrf 0 luzrc_zcd
"""


WAVES = ["time", "dmid_a", "dmid_b", "diff_a", "diff_b", "rmid", "rdiff_a", "rdiff_b",
         "swing", "deca", "decb", "tgt"]
REFERENCE_WAVES = ("rmid", "rdiff_a", "rdiff_b")

_VECTORS = """let dmid_a = v(xfe.da0) - (v(xfe.vdrv_hi) + v(xfe.vdrv_lo))/2
let dmid_b = v(xfe.db0) - (v(xfe.vdrv_hi) + v(xfe.vdrv_lo))/2
let diff_a = v(xfe.fa_p) - v(xfe.fa_n)
let diff_b = v(xfe.fb_p) - v(xfe.fb_n)
let swing = v(xfe.vdrv_hi) - v(xfe.vdrv_lo)
let deca = v(dec_a)/v(vfe)
let decb = v(dec_b)/v(vfe)
let tgt = v(target) - v(vfe)/2
set wr_singlescale
"""

_REFERENCE_VECTORS = """let rmid = v(rd0) - v(vfe)/2
let rdiff_a = v(rfa_p) - v(rfa_n)
let rdiff_b = v(rfb_p) - v(rfb_n)
"""


def _waves(reference):
    names = WAVES if reference else [name for name in WAVES if name not in REFERENCE_WAVES]
    vectors = _VECTORS + (_REFERENCE_VECTORS if reference else "")
    return names, vectors + f"wrdata {{file}} {' '.join(names[1:])}\n"

_NODES = """meas tran amin_p min v(xfe.fa_p)
meas tran amin_n min v(xfe.fa_n)
meas tran bmin_p min v(xfe.fb_p)
meas tran bmin_n min v(xfe.fb_n)
meas tran amax_p max v(xfe.fa_p)
meas tran amax_n max v(xfe.fa_n)
meas tran bmax_p max v(xfe.fb_p)
meas tran bmax_n max v(xfe.fb_n)
let node_min_v = min(min(amin_p, amin_n), min(bmin_p, bmin_n))
let node_max_v = max(max(amax_p, amax_n), max(bmax_p, bmax_n))
let node_margin_v = vecmax(v(vfe)) + 0.2 - node_max_v
print node_min_v node_max_v node_margin_v
let vmax = 0
let gbmax = 0
foreach side a b
  let g1 = v(xfe.f{$side}_p)
  let g2 = v(xfe.f{$side}_n)
  let tl = v(xfe.xzcd{$side}.tail)
  let dn = v(xfe.z{$side}_n)
  let dp = v(xfe.z{$side}_p)
  let cm = v(xfe.xzcd{$side}.cm)
  let st = v(xfe.xsmp{$side}.tail)
  let xn = v(xfe.xsmp{$side}.xn)
  let xp = v(xfe.xsmp{$side}.xp)
  let on = v(xfe.xsmp{$side}.on)
  let op = v(xfe.xsmp{$side}.op)
  let vfe = v(vfe)
  let dv = vecmax(abs(g1-tl)) vecmax(abs(g1-dn)) vecmax(abs(dn-tl)) vecmax(abs(g2-tl)) vecmax(abs(g2-dp)) vecmax(abs(dp-tl)) vecmax(abs(vfe-cm)) vecmax(abs(vfe-dn)) vecmax(abs(vfe-dp)) vecmax(abs(cm-dn)) vecmax(abs(cm-dp)) vecmax(abs(dp-xn)) vecmax(abs(dp-st)) vecmax(abs(xn-st)) vecmax(abs(dn-xp)) vecmax(abs(dn-st)) vecmax(abs(xp-st)) vecmax(abs(op-on)) vecmax(abs(op-xn)) vecmax(abs(on-xn)) vecmax(abs(on-xp)) vecmax(abs(op-xp)) vecmax(abs(vfe-on)) vecmax(abs(vfe-op)) vecmax(abs(vfe-tl))
  let vmax = max(vmax, vecmax(dv))
  let gbmax = max(gbmax, max(vecmax(abs(g1-tl)), vecmax(abs(g2-tl))))
end
let max_device_v = vmax
let max_gate_bulk_v = max(max(node_max_v, -node_min_v), gbmax)
print max_device_v max_gate_bulk_v
meas tran ife avg i(vfe)
let frontend_ma = -ife*1000
print frontend_ma
"""


@dataclass
class Condition:
    vdd: float
    step: float
    nodes: bool = False


@dataclass
class Drive:
    vdd: float
    step: float
    crossing_a: float
    crossing_b: float
    reference_a: float
    reference_b: float
    slope_a: float
    slope_b: float
    swing: float
    d0_time: float
    target_lag: float


def supply_runs(corner, name, conditions, cycles=SETTLE + 1, reference=True):
    """One ngspice run over CONDITIONS: crossings of the front end, and of the
    ideal-rail reference where asked, after d0 rises in the last cycle, and
    the swing."""
    names, write = _waves(reference)
    lines = []
    for index, condition in enumerate(conditions):
        lines += [f"alterparam vdd = {condition.vdd}", "reset",
                  f"tran 0.1n {(cycles - 0.5) * T_DRV:.6e} {(cycles - 1) * T_DRV:.6e} {condition.step:.4e}",
                  write.format(file=f"{name}_{index}.txt")]
        if condition.nodes:
            lines.append(_NODES)
        lines.append(f"echo condition_done = {index}")
    body = (_circuit(T_DRV, [IDLE_DEG / 360 * T_DRV] * cycles, reference) + ".control\n"
            + "\n".join(lines) + "\n.endc\n")
    run = run_deck(corner, name, body, levels=LEVELS)
    done = run.figures.get("condition_done")
    done = done if isinstance(done, list) else [done]
    if len(done) != len(conditions):
        raise SpiceError(f"{name}: {len(done)} of {len(conditions)} conditions finished")

    results = []
    start = (cycles - 1) * T_DRV
    for index, condition in enumerate(conditions):
        wave = load_table(corner.workdir / f"{name}_{index}.txt", names)
        time = wave["time"]
        d0, cross_a, slope_a = crossing_after_d0(time, wave["dmid_a"], wave["diff_a"], start)
        _, cross_b, slope_b = crossing_after_d0(time, wave["dmid_b"], wave["diff_b"], start)
        ref_a = ref_b = np.nan
        if reference:
            _, ref_a, _ = crossing_after_d0(time, wave["rmid"], wave["rdiff_a"], start)
            _, ref_b, _ = crossing_after_d0(time, wave["rmid"], wave["rdiff_b"], start)
        asked = start + EDGE + IDLE_DEG / 360 * T_DRV
        fire = _first_after(_rising(time, wave["tgt"]), asked - 1e-9, asked + 5e-9)
        if fire is None:
            raise SpiceError("the target edge does not rise in the measured cycle")
        results.append(Drive(condition.vdd, condition.step, cross_a, cross_b, ref_a, ref_b,
                             slope_a, slope_b, time_mean(time, wave["swing"]), d0, fire - asked))
    return results, run


# ------------------------------------------------------------------------------
# Walk of the target edge over both filters' crossings
# ------------------------------------------------------------------------------

def walk(corner, name, vdd, centre_a, centre_b, offsets):
    """Target delays after the source edge; A's trials in even cycles, B's in odd."""
    idle = IDLE_DEG / 360 * T_DRV
    delays = [idle] * SETTLE
    for offset in offsets:
        delays += [centre_a + offset, centre_b + offset]

    # run ends one read after the last decision
    if max(delays[-2:]) + EDGE + 2 * DECISION_READ >= WALK_TAIL * T_DRV:
        raise SpiceError(f"{name}: the last target edge falls too late for the shortened run")
    stop = (len(delays) - 1) * T_DRV + EDGE + delays[-1] + 2 * DECISION_READ
    names, write = _waves(reference=False)
    body = (_circuit(T_DRV, delays, reference=False) + ".control\n"
            f"alterparam vdd = {vdd}\nreset\n"
            f"tran 0.1n {stop:.6e} {(SETTLE - 1) * T_DRV:.6e} {STEP:.4e}\n"
            + write.format(file=f"{name}.txt") + "echo walk_done = 1\n.endc\n")
    run = run_deck(corner, name, body, levels=LEVELS)
    need(run.figures, "walk_done")
    wave = load_table(corner.workdir / f"{name}.txt", names)
    return decisions(wave, len(delays)), run


def decisions(wave, cycles, t_drv=T_DRV):
    """Per cycle from SETTLE on: target delay after d0 at the sampler, and both decisions."""
    time = wave["time"]
    d0 = _rising(time, wave["dmid_a"])
    fires = _rising(time, wave["tgt"])
    rows = []
    for cycle in range(SETTLE, cycles):
        start = cycle * t_drv
        edge = _first_after(d0, start, start + t_drv / 2)
        fire = None if edge is None else _first_after(fires, edge - t_drv / 4, edge + t_drv / 2)
        if fire is None:
            raise SpiceError(f"no d0 edge or target edge in cycle {cycle}")
        at = np.searchsorted(time, fire + DECISION_READ)
        if at >= len(time):
            raise SpiceError(f"the run ends before the decision of cycle {cycle}")
        rows.append((cycle, fire - edge, wave["deca"][at] > 0.5, wave["decb"][at] > 0.5))
    return rows


def walk_bracketed(rows):
    """Whether each side's decisions turn from 0 at its earliest trial to 1 at its latest."""
    for parity, column in ((0, 2), (1, 3)):
        side = sorted((row[1], row[column]) for row in rows if (row[0] - SETTLE) % 2 == parity)
        if not side or side[0][1] or not side[-1][1]:
            return False
    return True


def walk_flips(rows):
    """Flip of A from even walk cycles and of B from odd ones."""
    side_a = [row for row in rows if (row[0] - SETTLE) % 2 == 0]
    side_b = [row for row in rows if (row[0] - SETTLE) % 2 == 1]
    t_a = flip([row[1] for row in side_a], [row[2] for row in side_a], tolerance=0)
    t_b = flip([row[1] for row in side_b], [row[3] for row in side_b], tolerance=0)
    return t_a, t_b


# ------------------------------------------------------------------------------
# Sampler kickback into the filters
# ------------------------------------------------------------------------------

# The filter nodes reach the preamplifier gates through 0 V sources, so that
# the charge the sampler pulls through the preamplifier can be integrated.
SENSED = {"xzcda": ("fa_p", "fa_n"), "xzcdb": ("fb_p", "fb_n")}
KICK_WAVES = ["time", "dmid_a", "dmid_b", "diff_a", "diff_b", "tgt",
              "ia_p", "ia_n", "ib_p", "ib_n"]
KICK_CASES = ("far", "near_a", "near_b")

# The kick is measured in the second drive cycle to halve the cost of the
# runs. At tt its moves came within 0.2 ps of those in the third cycle,
# although the crossings themselves were still 90 ps from settled.
KICK_CYCLE = 1

# In lock the target edge lands within about half a nanosecond of a zero
# crossing. It is set 1 ns ahead of the crossing, after the longest decision
# time (0.65 ns at ss), so that the crossing sees the whole of the kick.
KICK_LEAD = 1e-9
KICK_TAIL = 20e-9            # run ends this long after the later predicted crossing
KICK_BEFORE = 0.5e-9         # charge is summed from this long before the edge


def sensed_frontend(text):
    """The front-end level with an ammeter between each filter node and its
    preamplifier input; a level whose preamplifier lines differ fails."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in SENSED:
            nodes = SENSED[words[0].lower()]
            if [word.lower() for word in words[1:3]] != list(nodes):
                raise SpiceError(f"{words[0]} does not take {nodes} as its inputs")
            lines += [f"vsense_{node} {node} {node}_gate 0" for node in nodes]
            line = " ".join([words[0]] + [f"{node}_gate" for node in nodes] + words[3:])
        lines.append(line)
    found = sum(line.lower().startswith("vsense_") for line in lines)
    if found != 2 * len(SENSED):
        raise SpiceError(f"the front-end level has {found // 2} of {len(SENSED)} preamplifiers")
    return "\n".join(lines) + "\n"


def window_charge(time, current, start, end):
    """Integral of CURRENT from START to END, with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or not np.all(np.isfinite(current)):
        raise SpiceError("a current and its time points do not match")
    if np.any(np.diff(time) <= 0):
        raise SpiceError("time points do not increase")
    if not time[0] <= start < end <= time[-1]:
        raise SpiceError(f"the window {start:.4e} to {end:.4e} s lies outside the run")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.interp(points, time, current)
    return float(np.trapezoid(values, points))


def kick_move(far, near, side, start=KICK_CYCLE * T_DRV, t_drv=T_DRV):
    """Move of SIDE's rising crossing from FAR to NEAR, the lead of NEAR's
    target edge before it, and the charge into each filter node between
    the edge and the crossing, less FAR's charge in the same window. FAR's
    edge must fall after the crossing and NEAR's before it."""
    crossing, fire = {}, {}
    for case, wave in (("far", far), ("near", near)):
        d0, delay, _ = crossing_after_d0(wave["time"], wave[f"dmid_{side}"],
                                         wave[f"diff_{side}"], start, t_drv)
        crossing[case] = d0 + delay
        fire[case] = _first_after(_rising(wave["time"], wave["tgt"]), start, start + t_drv)
    if fire["far"] is not None and fire["far"] <= crossing["far"]:
        raise SpiceError(f"far run: the target edge precedes {side}'s crossing")
    if fire["near"] is None:
        raise SpiceError("near run: no target edge in the measured cycle")
    lead = crossing["near"] - fire["near"]
    if not 0 < lead < 3 * KICK_LEAD:
        raise SpiceError(f"near run: the target edge lands {lead * 1e9:.3g} ns "
                         f"before {side}'s crossing")
    begin = fire["near"] - KICK_BEFORE
    charge = {}
    for node in ("p", "n"):
        # ammeter current flows from the filter node into the gate
        near_q = window_charge(near["time"], near[f"i{side}_{node}"], begin, crossing["near"])
        far_q = window_charge(far["time"], far[f"i{side}_{node}"], begin, crossing["near"])
        charge[node] = -(near_q - far_q)
    return crossing["near"] - crossing["far"], lead, charge["p"], charge["n"]


_KICK_VECTORS = """let dmid_a = v(xfe.da0) - (v(xfe.vdrv_hi) + v(xfe.vdrv_lo))/2
let dmid_b = v(xfe.db0) - (v(xfe.vdrv_hi) + v(xfe.vdrv_lo))/2
let diff_a = v(xfe.fa_p) - v(xfe.fa_n)
let diff_b = v(xfe.fb_p) - v(xfe.fb_n)
let tgt = v(target) - v(vfe)/2
let ia_p = i(v.xfe.vsense_fa_p)
let ia_n = i(v.xfe.vsense_fa_n)
let ib_p = i(v.xfe.vsense_fb_p)
let ib_n = i(v.xfe.vsense_fb_n)
set wr_singlescale"""


def _kick_run(corner, name, vdd, delay, stop, steps):
    """Front end with sensed filter nodes and the target DELAY after the
    source edge in the measured cycle, once at each step of STEPS."""
    level = sensed_frontend((LEVELS_DIR / LEVELS[0]).read_text())
    target = [IDLE_DEG / 360 * T_DRV] * KICK_CYCLE + [delay]
    lines = []
    for index, step in enumerate(steps):
        lines += [f"alterparam vdd = {vdd}", "reset",
                  f"tran 0.1n {stop:.6e} {KICK_CYCLE * T_DRV:.6e} {step:.4e}", _KICK_VECTORS,
                  f"wrdata {name}_{index}.txt {' '.join(KICK_WAVES[1:])}",
                  f"echo kick_done = {index}"]
    body = (level + _circuit(T_DRV, target, reference=False, options=KICK_OPTIONS) + ".control\n"
            + "\n".join(lines) + "\n.endc\n")
    run = run_deck(corner, name, body)
    done = run.figures.get("kick_done")
    done = done if isinstance(done, list) else [done]
    if done != list(range(len(steps))):
        raise SpiceError(f"{name}: {len(done)} of {len(steps)} steps finished")
    waves = [load_table(corner.workdir / f"{name}_{index}.txt", KICK_WAVES)
             for index in range(len(steps))]
    return waves, run


def kick_runs(corner, name, vdd, latest, lag, steps=(STEP, STEP / 2)):
    """Waves of each case of KICK_CASES at each step of STEPS, and the runs.

    The far run holds the target until after both crossings, which LATEST
    predicts after the source edge. Each near run sets the target KICK_LEAD
    ahead of its filter's crossing in the far run, less the target
    inverter's LAG."""
    start = KICK_CYCLE * T_DRV
    stop = start + EDGE + latest + KICK_TAIL
    waves, runs = {}, {}
    far, runs["far"] = _kick_run(corner, f"{name}_far", vdd, IDLE_DEG / 360 * T_DRV, stop, steps)
    for index, wave in enumerate(far):
        waves["far", index] = wave
    for side in "ab":
        d0, delay, _ = crossing_after_d0(far[0]["time"], far[0][f"dmid_{side}"],
                                         far[0][f"diff_{side}"], start)
        edge = d0 + delay - KICK_LEAD - lag - start - EDGE
        case = f"near_{side}"
        near, runs[case] = _kick_run(corner, f"{name}_{case}", vdd, edge, stop, steps)
        for index, wave in enumerate(near):
            waves[case, index] = wave
    return waves, runs


# ------------------------------------------------------------------------------
# Comparator delay on a filter stand-in, by bisection of the target edge
# ------------------------------------------------------------------------------

def _delay_circuit(slopes):
    parts = ["""
vcmp vc 0 {vdd}
vstim vs 0 {vdd}
xbias ibias_dco ibias_a ibias_b vref vc 0 luzrc_bias
xdco  ibias_dco ibias_dco 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
vmid mid 0 {vdd/2}
""" + DELAY_OPTIONS + "\n"]
    for side, (resistance, capacitance) in STAND_IN.items():
        slope = slopes[side]
        start = -RAMP_ZERO * slope
        stop = 2 * RAMP_ZERO + 100e-9
        end = (stop - RAMP_ZERO) * slope
        parts.append(f"""
* filter {side}: ramp through the filter's resistor and capacitor
vr{side} r{side} 0 pwl(0 {start:.6e} {stop:.6e} {end:.6e})
ep{side} sp{side} mid r{side} 0 0.5
en{side} sn{side} mid r{side} 0 -0.5
rp{side} sp{side} in{side}p {resistance:.6g}
cp{side} sp{side} in{side}p {capacitance:.6g}
rn{side} sn{side} in{side}n {resistance:.6g}
cn{side} sn{side} in{side}n {capacitance:.6g}
vt{side} t{side} 0 pwl(0 {{vdd}} 1n {{vdd}})
xck{side} t{side} 0 0 vs vs clk{side} sky130_fd_sc_hd__inv_2
xz{side} in{side}p in{side}n ibias_{side} z{side}p z{side}n vc 0 luzrc_zcd
xs{side} clk{side} z{side}p z{side}n dec{side} vc 0 luzrc_sampler
xl{side} dec{side} 0 0 vs vs dl{side} sky130_fd_sc_hd__inv_2
""")
    return "".join(parts)


def _trial(step):
    """One trial at the delays held in the variables mid_a and mid_b; leaves
    the decisions in the vectors da and db."""
    lines = []
    for side in "ab":
        # Edge times go in as vector elements because $& prints six digits,
        # which would put the edge on a 0.1 ps grid.
        edge = f"$mid_{side} + {RAMP_ZERO}"
        points = [0, "$v1", RESET_AT, "$v1", RESET_AT + RISE, 0, RESET_AT + 8e-9, 0,
                  RESET_AT + 8e-9 + RISE, "$v1", edge, "$v1", f"{edge} + {RISE}", 0,
                  f"{edge} + 10e-9", 0]
        lines.append(f"let pwl_{side} = vector({len(points)})")
        lines += [f"let pwl_{side}[{index}] = {value}" for index, value in enumerate(points)]
        lines.append(f"alter @vt{side}[pwl] = pwl_{side}")

    # the run ends just after the later decision is read
    lines += [f"let t = {RAMP_ZERO + DECISION_WAIT + 1e-9} + max($mid_a, $mid_b)",
              f"tran 2p $&t 0 {step:.4e}"]
    for side in "ab":
        lines += [f"let t = $mid_{side} + {RAMP_ZERO + DECISION_WAIT}",
                  f"meas tran d{side} find v(dec{side}) at=$&t",
                  f"let d{side} = d{side}/$v1"]
    return lines


def _set(name, expression):
    return [f"let t = {expression}", f"set {name} = \"$&t\""]


def _choose(side):
    """Next trial delay of one side: the bracket's middle, or an end that no
    trial has confirmed once the bracket is a quarter of its window or closed.
    A finished side keeps its bracket while the other side goes on."""
    lo, hi = f"$lo_{side}", f"$hi_{side}"

    # mode 0 bisects, 1 and 2 try the low and high ends, 3 holds
    return [f"let w = ({hi}) - ({lo})",
            f"let check = (($oklo_{side} lt 0.5) + ($okhi_{side} lt 0.5))"
            f" * ((w lt {SEARCH_WIDTH}) + (w lt ($w0_{side})/4))",
            f"let done = (w lt {CLOSED}) * ($oklo_{side} gt 0.5) * ($okhi_{side} gt 0.5)",
            "if done gt 0.5",
            f"  set mode_{side} = 3",
            *["  " + line for line in _set(f"mid_{side}", f"(({lo}) + ({hi}))/2")],
            "else",
            "if check gt 0.5",
            f"  if $oklo_{side} lt 0.5",
            f"    set mode_{side} = 1", f"    set mid_{side} = \"{lo}\"",
            "  else",
            f"    set mode_{side} = 2", f"    set mid_{side} = \"{hi}\"",
            "  end",
            "else",
            f"  set mode_{side} = 0",
            *["  " + line for line in _set(f"mid_{side}", f"(({lo}) + ({hi}))/2")],
            "end",
            "end"]


def _update(side):
    """Bracket after a trial. An end that decides wrongly when tried moves
    the window past it, twice as far at each further move."""
    grow_low = [f"set hi_{side} = \"$lo_{side}\"", f"set okhi_{side} = 1",
                *_set(f"lo_{side}", f"($lo_{side}) - $gap_{side}")]
    grow_high = [f"set lo_{side} = \"$hi_{side}\"", f"set oklo_{side} = 1",
                 *_set(f"hi_{side}", f"($hi_{side}) + $gap_{side}")]
    grown = [*_set(f"w0_{side}", f"$gap_{side}"), *_set(f"gap_{side}", f"2*$gap_{side}"),
             *_set(f"grow_{side}", f"$grow_{side} + 1"),
             f"if $grow_{side} gt {SEARCH_GROWTH}", "  echo bad_edge = 1",
             f"  set oklo_{side} = 1", f"  set okhi_{side} = 1", f"  set hi_{side} = \"$lo_{side}\"",
             "end"]
    return [f"if $mode_{side} lt 0.5",
            f"  if d{side} gt 0.5",
            f"    set hi_{side} = \"$mid_{side}\"", f"    set okhi_{side} = 1",
            "  else",
            f"    set lo_{side} = \"$mid_{side}\"", f"    set oklo_{side} = 1",
            "  end",
            "end",
            f"if $mode_{side} eq 1",
            f"  if d{side} gt 0.5",
            *["    " + line for line in grow_low + grown],
            "  else", f"    set oklo_{side} = 1", "  end",
            "end",
            f"if $mode_{side} eq 2",
            f"  if d{side} lt 0.5",
            *["    " + line for line in grow_high + grown],
            "  else", f"    set okhi_{side} = 1", "  end",
            "end"]


def _busy():
    terms = [f"(($hi_{side}) - ($lo_{side}) gt {CLOSED}) + ($oklo_{side} lt 0.5)"
             f" + ($okhi_{side} lt 0.5)" for side in "ab"]
    return f"let busy = {' + '.join(terms)}"


def search_plan(conditions, near=SEARCH_NEAR):
    """Where each search starts: None for a window around the stand-in's zero
    crossing, else the weights of earlier results whose sum predicts the flip
    and the half width of the window around it.

    A search at a temperature and supply searched before starts at that
    result; one in a series of temperatures at a supply and step starts on
    the line through the last two, or at the last result."""
    plan = []
    for index, (vdd, temp, step) in enumerate(conditions):
        earlier = list(enumerate(conditions[:index]))
        same = [k for k, (v, t, _) in earlier if np.isclose(v, vdd) and np.isclose(t, temp)]
        series = [(k, t) for k, (v, t, s) in earlier if np.isclose(v, vdd) and np.isclose(s, step)]
        if same:
            plan.append(({same[-1]: 1.0}, SEARCH_HALVED))
        elif len(series) >= 2 and not np.isclose(series[-1][1], series[-2][1]):
            (k1, t1), (k2, t2) = series[-2:]
            share = (temp - t1) / (t2 - t1)
            plan.append(({k1: 1.0 - share, k2: share}, near))
        elif earlier:
            plan.append(({series[-1][0] if series else index - 1: 1.0}, near))
        else:
            plan.append((None, None))
    return plan


def search_script(conditions, span=SEARCH_SPAN, near=SEARCH_NEAR):
    """Control lines that find, by bisection, the target delay after each
    stand-in's zero crossing at which its sampler flips, for each (vdd, temp,
    step); every later search starts near the results of earlier ones."""
    low, high = span
    lines = []
    for index, ((vdd, temp, step), (weights, half)) in enumerate(
            zip(conditions, search_plan(conditions, near))):
        lines += [f"alterparam vdd = {vdd}", "reset", f"option temp = {temp}", f"set v1 = {vdd}"]

        # window around the stand-in's own zero crossing, or around a prediction
        if weights is None:
            lines += ["set mid_a = 0", "set mid_b = 0", *_trial(step)]
            for side in "ab":
                lines += [f"meas tran z{side} when v(in{side}p)=v(in{side}n) rise=1 from=10n",
                          *_set(f"lo_{side}", f"z{side} - {RAMP_ZERO} + {low}"),
                          *_set(f"hi_{side}", f"z{side} - {RAMP_ZERO} + {high}"),
                          *_set(f"w0_{side}", f"{high - low}"), *_set(f"gap_{side}", f"{high - low}")]
        else:
            for side in "ab":
                centre = " + ".join(f"{weight:.12g}*$r{k}_{side}" for k, weight in weights.items())
                lines += [*_set(f"c_{side}", centre),
                          *_set(f"lo_{side}", f"$c_{side} - {half}"),
                          *_set(f"hi_{side}", f"$c_{side} + {half}"),
                          *_set(f"w0_{side}", f"{2 * half}"), *_set(f"gap_{side}", f"{4 * half}")]
        for side in "ab":
            lines += [f"set oklo_{side} = 0", f"set okhi_{side} = 0", f"set grow_{side} = 0"]

        # bisection with the ends confirmed on the way
        lines += ["set trials = 0", _busy(),
                  f"repeat {SEARCH_TRIALS}",
                  "  if busy gt 0.5",
                  *["    " + line for line in _choose("a") + _choose("b") + _trial(step)
                    + _update("a") + _update("b") + _set("trials", "$trials + 1")],
                  "  end",
                  "  " + _busy(),
                  "end",
                  "if busy gt 0.5", "  echo open_search = 1", "end"]

        # stand-in zero crossing and target inverter delay, from the last trial
        lines += ["meas tran za when v(inap)=v(inan) rise=1 from=10n",
                  "meas tran zb when v(inbp)=v(inbn) rise=1 from=10n",
                  "let half = $v1/2",
                  "meas tran ca when v(clka)=$&half rise=2",
                  "meas tran cb when v(clkb)=$&half rise=2"]
        for side in "ab":
            lines += [*_set(f"r{index}_{side}", f"(($lo_{side}) + ($hi_{side}))/2"),
                      f"let flip_{side} = $r{index}_{side} + {RAMP_ZERO}"
                      f" + (c{side} - ($mid_{side}) - {RAMP_ZERO}) - z{side}",
                      f"let width_{side} = ($hi_{side}) - ($lo_{side})"]
        lines += [f"echo delay_case = {index}",
                  "echo delay_trials = $trials",
                  "print flip_a flip_b width_a width_b"]
    return "\n".join(lines)


def read_delays(figures, count, name="delay"):
    """(flip_a, flip_b) of each of COUNT searches; a window that kept growing,
    a search out of trials, a lost case or a bracket wider than SEARCH_WIDTH
    fails."""
    if "bad_edge" in figures:
        raise SpiceError(f"{name}: a search window kept growing without a flip")
    if "open_search" in figures:
        raise SpiceError(f"{name}: a search ran out of trials")
    found = {}
    for key in ("delay_case", "flip_a", "flip_b", "width_a", "width_b"):
        value = figures.get(key)
        found[key] = [] if value is None else value if isinstance(value, list) else [value]
    if any(len(values) != count for values in found.values()):
        raise SpiceError(f"{name}: {len(found['delay_case'])} of {count} delay searches finished")
    if found["delay_case"] != list(range(count)):
        raise SpiceError(f"{name}: delay searches out of order: {found['delay_case']}")
    widths = np.array(found["width_a"] + found["width_b"])
    flips = np.array(found["flip_a"] + found["flip_b"])
    if not np.all(np.isfinite(flips)) or not np.all((widths > 0) & (widths <= CLOSED)):
        raise SpiceError(f"{name}: a search did not close to {SEARCH_WIDTH * 1e12:.2f} ps")
    return list(zip(found["flip_a"], found["flip_b"]))


def delay_runs(corner, name, slopes, conditions, span=SEARCH_SPAN, near=SEARCH_NEAR):
    """Target delay after the stand-in's zero crossing at which each sampler
    flips, for each (vdd, temp, step) in CONDITIONS, both filters at once."""
    body = (_delay_circuit(slopes) + ".control\n" + search_script(conditions, span, near)
            + "\n.endc\n")
    run = run_deck(corner, name, body)
    return read_delays(run.figures, len(conditions), name), run


# ------------------------------------------------------------------------------
# Supply move of the crossings, piece by piece
# ------------------------------------------------------------------------------

RAIL_LINE = "xref  vref vdrv_hi vdrv_lo vdd vss luzrc_drvref"
PIECE_CASES = ("bare", "reference", "ideal", "level", "real")
PIECES = (("filter", None, "bare"),
          ("load", "bare", "reference"),
          ("drivers", "reference", "ideal"),
          ("rail_level", "ideal", "level"),
          ("ripple", "level", "real"))


def ideal_rail_level(text, name, high, low):
    """The front-end level renamed NAME, with its drive rails replaced by
    ideal sources at HIGH and LOW (expressions)."""
    if text.count(RAIL_LINE) != 1 or text.count(".subckt luzrc_frontend ") != 1:
        raise SpiceError("the front-end level has no single drive-rail instance")
    body = text[text.index(".subckt luzrc_frontend "):text.index(".ends luzrc_frontend")]
    body = body.replace(".subckt luzrc_frontend ", f".subckt {name} ")
    body = body.replace(RAIL_LINE, f"vhi vdrv_hi vss {{{high}}}\nvlo vdrv_lo vss {{{low}}}")
    return body + f".ends {name}\n"


def piece_moves(low, high):
    """Move of each piece of PIECES between two supplies, from the crossing
    times of every case of PIECE_CASES at LOW and HIGH, and the preamplifier's
    move from 'preamp' (its output crossing less its input crossing)."""
    moves = {}
    for name, before, after in PIECES:
        try:
            ends = [crossing[after] - (crossing[before] if before else 0.0)
                    for crossing in (low, high)]
        except KeyError as error:
            raise SpiceError(f"no crossing for {error} at one supply end") from error
        moves[name] = ends[1] - ends[0]
    if "preamp" not in low or "preamp" not in high:
        raise SpiceError("no preamplifier crossing at one supply end")
    moves["preamp"] = high["preamp"] - low["preamp"]
    if not all(np.isfinite(value) for value in moves.values()):
        raise SpiceError("a piece has no finite move")
    return moves


def _piece_instance(tag, level):
    return f"""
xdi{tag}  si  0 0 vstim vstim i{tag}  sky130_fd_sc_hd__inv_2
xdib{tag} sib 0 0 vstim vstim ib{tag} sky130_fd_sc_hd__inv_2
xdq{tag}  sq  0 0 vstim vstim q{tag}  sky130_fd_sc_hd__inv_2
xdqb{tag} sqb 0 0 vstim vstim qb{tag} sky130_fd_sc_hd__inv_2
xb{tag} ibd{tag} iba{tag} ibb{tag} vr{tag} vfe 0 luzrc_bias
xd{tag} ibd{tag} ibd{tag} 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
xf{tag} i{tag} q{tag} ib{tag} qb{tag} target iba{tag} ibb{tag} vr{tag} dec{tag}_a dec{tag}_b vfe 0 {level}
"""


def _piece_vectors(tag):
    x = f"xf{tag}" if tag else "xfe"
    vectors = {f"{tag}hi": f"v({x}.vdrv_hi)", f"{tag}lo": f"v({x}.vdrv_lo)"}
    for side in "ab":
        vectors[f"{tag}mid_{side}"] = f"v({x}.d{side}0) - (v({x}.vdrv_hi) + v({x}.vdrv_lo))/2"
        vectors[f"{tag}diff_{side}"] = f"v({x}.f{side}_p) - v({x}.f{side}_n)"
        vectors[f"{tag}out_{side}"] = f"v({x}.z{side}_p) - v({x}.z{side}_n)"
    return vectors


BARE_FILTERS = """
xbppfa rd0 rd1 rd2 rd3 bfa_p bfa_n 0 luzrc_ppf_a
xbppfb rd0 rd1 rd2 rd3 bfb_p bfb_n 0 luzrc_ppf_b
xbsubb rd0 rd2 bfb_p bfb_n 0 luzrc_ppf_b_substrate
"""


def _piece_run(corner, name, tag, level, conditions, levels_text):
    """One run over CONDITIONS (vdd, step, rail high, rail low) with the
    bench's front end, its reference, bare filters and one front end on the
    ideal rails of LEVEL."""
    vectors = {"rmid": "v(rd0) - v(vfe)/2"}
    for side in "ab":
        vectors[f"ref_{side}"] = f"v(rf{side}_p) - v(rf{side}_n)"
        vectors[f"bare_{side}"] = f"v(bf{side}_p) - v(bf{side}_n)"
    vectors.update(_piece_vectors(""))
    vectors.update(_piece_vectors(tag))
    names = ["time"] + list(vectors)
    lines = []
    for index, (vdd, step, high, low) in enumerate(conditions):
        lines += [f"alterparam vdd = {vdd}", f"alterparam rail_high = {high:.6f}",
                  f"alterparam rail_low = {low:.6f}", "reset",
                  f"tran 0.1n {(SETTLE + 0.5) * T_DRV:.6e} {SETTLE * T_DRV:.6e} {step:.4e}"]
        lines += [f"let {key} = {value}" for key, value in vectors.items()]
        lines += ["set wr_singlescale", f"wrdata {name}_{index}.txt {' '.join(names[1:])}",
                  f"echo condition_done = {index}"]
    body = (_circuit(T_DRV, [IDLE_DEG / 360 * T_DRV] * (SETTLE + 1)) + BARE_FILTERS
            + levels_text + _piece_instance(tag, level)
            + ".param rail_high = 1.23 rail_low = 0.57\n.control\n" + "\n".join(lines) + "\n.endc\n")
    run = run_deck(corner, name, body, levels=LEVELS)
    done = run.figures.get("condition_done")
    done = done if isinstance(done, list) else [done]
    if len(done) != len(conditions):
        raise SpiceError(f"{name}: {len(done)} of {len(conditions)} conditions finished")
    return [load_table(corner.workdir / f"{name}_{index}.txt", names)
            for index in range(len(conditions))], run


def _piece_crossings(wave, tag, side, start):
    time = wave["time"]
    _, real, slope = crossing_after_d0(time, wave[f"mid_{side}"], wave[f"diff_{side}"], start)
    _, out, _ = crossing_after_d0(time, wave[f"mid_{side}"], wave[f"out_{side}"], start)
    _, ideal, _ = crossing_after_d0(time, wave[f"{tag}mid_{side}"], wave[f"{tag}diff_{side}"], start)
    _, reference, _ = crossing_after_d0(time, wave["rmid"], wave[f"ref_{side}"], start)
    _, bare, _ = crossing_after_d0(time, wave["rmid"], wave[f"bare_{side}"], start)
    return {"real": real, "preamp": out - real, "ideal": ideal, "reference": reference,
            "bare": bare, "slope": slope}


def piece_runs(corner, name, steps):
    """Crossings of every case of PIECE_CASES at both supply ends, at each
    step of STEPS: a first run with rails at VDD/2 +- SWING, a second with
    rails at the mean levels that luzrc_drvref gave in the first."""
    text = (LEVELS_DIR / LEVELS[0]).read_text()
    start = SETTLE * T_DRV
    conditions = [(vdd, step) for step in steps for vdd in SUPPLY_ENDS]
    nominal = [(vdd, step, vdd / 2 + SWING, vdd / 2 - SWING) for vdd, step in conditions]
    ideal = ideal_rail_level(text, "luzrc_frontend_ideal", "rail_high", "rail_low")
    first, run_ideal = _piece_run(corner, f"{name}_ideal", "i", "luzrc_frontend_ideal",
                                  nominal, ideal)
    sel = [wave["time"] >= start for wave in first]
    levels = [(vdd, step, time_mean(wave["time"][keep], wave["hi"][keep]),
               time_mean(wave["time"][keep], wave["lo"][keep]))
              for (vdd, step), wave, keep in zip(conditions, first, sel)]
    second, run_level = _piece_run(corner, f"{name}_level", "l", "luzrc_frontend_ideal",
                                   levels, ideal)
    results = []
    for index, (vdd, step) in enumerate(conditions):
        crossing = {}
        for side in "ab":
            found = _piece_crossings(first[index], "i", side, start)
            found["level"] = _piece_crossings(second[index], "l", side, start)["ideal"]
            crossing[side] = found
        results.append((vdd, step, levels[index][2], levels[index][3], crossing))
    return results, (run_ideal, run_level)
