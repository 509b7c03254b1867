# ==============================================================================
# selector.py     selector and divider edge figures
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np

from luzrc import measure

# timing of the selector bench's sources, as in its .param lines
T_DCO   = 1 / 28e6
T_START = 10e-9
T_SYNC  = T_START + T_DCO
T_STOP  = T_SYNC + 33.3 * T_DCO

# targets of the bench's code sources, in the order they are applied
STATES = (4, 8, 12, 16, 20, 24, 28, 32)
PHASES = (3, 6, 1, 4, 7, 2, 5, 0)
CODES  = tuple((8 * state + phase) % 256 for state, phase in zip(STATES, PHASES))

STEPS     = (0.18e-9, 0.09e-9)
RUN_FILES = ("selector_0.txt", "selector_1.txt")
RUN_NAMES = ("coarse", "half")
CPU_FILES = ("selector_cpu_0.txt", "selector_cpu_1.txt")
VECTORS   = ("v(vdd)", "v(i)", "v(q)", "v(ib)", "v(qb)", "v(edge)",
             *(f"v(ph{phase})" for phase in range(8)))

# the project rows' maximum for each figure with a step check, in ps
LIMITS    = {"mismatch": 5.0, "spread": 5.0, "quadrature": 20.0}
NO_MARGIN = 1000.0

# i, q, ib and qb edges of one drive cycle: (vector, rising, search start and
# nominal place, both in DCO periods from the first rise of i)
QUADRATURE = (
    ("v(ib)", False, -4,  0),
    ("v(q)",  True,   4,  8),
    ("v(qb)", False,  4,  8),
    ("v(i)",  False, 12, 16),
    ("v(ib)", True,  12, 16),
    ("v(q)",  False, 20, 24),
    ("v(qb)", True,  20, 24),
)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_run(path, step: float) -> dict:
    """One transient of the bench, checked for its vectors, its end time and
    its largest step."""
    data = measure.read_wrdata(path)
    missing = [name for name in ("time", *VECTORS) if name not in data]
    if missing:
        raise ValueError(f"{Path(path).name} lacks {', '.join(missing)}")
    check_run(data, step, Path(path).name)
    return data


def check_run(data: dict, step: float, name: str = "run"):
    t = data["time"]
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{name}: time is not in order")
    if t[-1] < T_STOP * (1 - 1e-9):
        raise ValueError(f"{name} ends at {t[-1]:.4g} s, before {T_STOP:.4g} s")
    widest = float(np.max(np.diff(t)))
    if widest > step * (1 + 1e-6):
        raise ValueError(f"{name} takes a {widest:.3g} s step, more than {step:.3g} s")


def run_cpu(text: str) -> list:
    """CPU seconds of each transient. ngspice's transient analysis time is a
    running total over the session, so each run is the difference."""
    totals = [float(value) for value in
              re.findall(r"^\s*Transient analysis time\s*=\s*(\S+)", text, flags=re.M)]
    if len(totals) != len(STEPS):
        raise ValueError(f"CPU times of {len(totals)} transients, {len(STEPS)} expected")
    seconds = [later - earlier for earlier, later in zip([0.0] + totals, totals)]
    if not all(second >= 0 for second in seconds):
        raise ValueError(f"CPU totals fall: {totals}")
    return seconds


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossing(t, v, level, after=-math.inf, rising=True, count=1, name="v") -> float:
    """The count-th crossing of level that starts at or after `after`, as
    ngspice's meas ... when ... td= finds it."""
    t = np.asarray(t, dtype=float)
    kept = t >= after
    times = measure.edge_times(t[kept], np.asarray(v, dtype=float)[kept], level, rising)
    if times.size < count:
        sense = "rising" if rising else "falling"
        raise ValueError(f"{name} has {times.size} {sense} crossings after "
                         f"{after:.4g} s, needs {count}")
    return float(times[count - 1])


def rising_count(t, v, level, start, stop) -> int:
    """Samples in [start, stop) where v is first above level."""
    t = np.asarray(t, dtype=float)
    high = np.asarray(v, dtype=float) > level
    rises = high[1:] & ~high[:-1]
    inside = (t[1:] >= start) & (t[1:] < stop)
    return int(np.count_nonzero(rises & inside))


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

def run_figures(data: dict) -> dict:
    t = data["time"]
    half = float(np.mean(data["v(vdd)"])) / 2
    if not half > 0:
        raise ValueError(f"supply reads {2 * half:.4g} V")

    t_i = crossing(t, data["v(i)"], half, name="i")
    t_i2 = crossing(t, data["v(i)"], half, count=2, name="i")

    # each code's edge against the phase it selects and its place on the grid
    delays, offsets, edges = [], [], []
    for state, phase in zip(STATES, PHASES):
        t_open = T_SYNC + (state - 1.8) * T_DCO
        edges.append(rising_count(t, data["v(edge)"], half, t_open, t_open + 4 * T_DCO))
        t_edge = crossing(t, data["v(edge)"], half, after=t_open, name="edge")
        t_phase = crossing(t, data[f"v(ph{phase})"], half, after=t_edge - T_DCO / 4,
                           name=f"ph{phase}")
        delays.append(t_edge - t_phase)
        offsets.append(t_edge - t_i - (8 * state + phase) * T_DCO / 8)

    errors = []
    for vector, rising, start, place in QUADRATURE:
        t_quad = crossing(t, data[vector], half, after=t_i + start * T_DCO, rising=rising,
                          name=vector)
        errors.append(t_quad - t_i - place * T_DCO)

    return {
        "delay_ps":    [1e12 * delay for delay in delays],
        "offset_ps":   [1e12 * offset for offset in offsets],
        "edges":       edges,
        "t0_ps":       1e12 * float(np.mean(offsets)),
        "mismatch_ps": 1e12 * (max(delays) - min(delays)),
        "spread_ps":   1e12 * (max(offsets) - min(offsets)),
        "quad_ps":     1e12 * max(abs(error) for error in errors),
        "period_ps":   1e12 * (t_i2 - t_i - 32 * T_DCO),
        "edges_min":   min(edges),
        "edges_max":   max(edges),
    }


# ------------------------------------------------------------------------------
# Figures of the bench
# ------------------------------------------------------------------------------

def step_ratio(coarse: float, fine: float, limit: float) -> float:
    """Change on halving the step, in tenths of the margin to a maximum."""
    if not coarse < limit:
        return NO_MARGIN
    return abs(fine - coarse) / (0.1 * (limit - coarse))


def figures(coarse: dict, fine: dict) -> dict:
    """Sign-off figures from the runs at the step and at half of it."""
    return {
        "phase_mismatch_ps":     coarse["mismatch_ps"],
        "code_spread_ps":        coarse["spread_ps"],
        "quadrature_error_ps":   coarse["quad_ps"],
        "mismatch_step_ratio":   step_ratio(coarse["mismatch_ps"], fine["mismatch_ps"],
                                            LIMITS["mismatch"]),
        "spread_step_ratio":     step_ratio(coarse["spread_ps"], fine["spread_ps"],
                                            LIMITS["spread"]),
        "quadrature_step_ratio": step_ratio(coarse["quad_ps"], fine["quad_ps"],
                                            LIMITS["quadrature"]),
        "edges_min":             min(coarse["edges_min"], fine["edges_min"]),
        "edges_max":             max(coarse["edges_max"], fine["edges_max"]),
        "t0_ps":                 coarse["t0_ps"],
    }


def report(runs: list, cpu: list) -> list:
    """Lines for the log: each code and run, the figures, then each run's CPU."""
    lines = []
    for step, run in zip(STEPS, runs):
        for code, delay, offset, count in zip(CODES, run["delay_ps"], run["offset_ps"],
                                               run["edges"]):
            lines.append(f"step {step:g} code {code}: path delay {delay:.6g} ps, "
                         f"offset {offset:.6g} ps, {count} edges")
        lines.append(f"step {step:g}: t0 {run['t0_ps']:.6g} ps, mismatch {run['mismatch_ps']:.6g} ps, "
                     f"spread {run['spread_ps']:.6g} ps, quadrature {run['quad_ps']:.6g} ps, "
                     f"period error {run['period_ps']:.6g} ps")
    for name, value in figures(*runs).items():
        lines.append(f"{name} = {value:.10g}")
    for name, seconds in zip(RUN_NAMES, cpu):
        lines.append(f"cpu_{name}_s = {seconds:.1f}")
    lines.append(f"cpu_s = {sum(cpu):.1f}")
    return lines
