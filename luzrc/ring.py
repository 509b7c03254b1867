# ==============================================================================
# ring.py     ring start-up and phase spacing measurements
# ==============================================================================

from pathlib import Path

import numpy as np

from .measure import _count, _edges, scalar, _waveform, edge_times

PHASES = 8


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def full_swing_cycles(t, v, low, high, t_from, t_to) -> int:
    """Rising swings from below LOW to above HIGH that end inside [t_from, t_to].

    A swing counts only if the signal was below LOW after the previous swing,
    so ripple around one threshold is never counted as a cycle."""
    t, v = _waveform(t, v)
    low, high = scalar(low, "low"), scalar(high, "high")
    t_from, t_to = scalar(t_from, "t_from"), scalar(t_to, "t_to")
    if not low < high:
        raise ValueError(f"low {low} must lie below high {high}")
    if not t_from < t_to:
        raise ValueError(f"window [{t_from}, {t_to}] is empty")
    if t_to > t[-1] or t_from < t[0]:
        raise ValueError(f"window [{t_from}, {t_to}] leaves the record [{t[0]}, {t[-1]}]")

    count, armed = 0, False
    for when, value in zip(t, v):
        if value < low:
            armed = True
        elif value > high and armed:
            armed = False
            if t_from <= when <= t_to:
                count += 1
    return count


def fewest_cycles(waves: dict, low, high, t_from, t_to) -> int:
    """The smallest full-swing count over every phase ph0..ph7 in WAVES."""
    if "time" not in waves:
        raise ValueError("record has no time vector")
    counts = []
    for k in range(PHASES):
        name = f"ph{k}"
        if name not in waves:
            raise ValueError(f"record has no {name}")
        counts.append(full_swing_cycles(waves["time"], waves[name], low, high, t_from, t_to))
    return min(counts)


# ------------------------------------------------------------------------------
# Phase spacing
# ------------------------------------------------------------------------------

def spacing_error(edges, pairs: bool = False) -> tuple:
    """Worst error of the mean spacing between successive phases against T/8.

    EDGES holds the rising-edge times of ph0..ph7 in order. Each cycle starts
    at a ph0 edge and takes the first edge of each later phase after the one
    before it, closing on the next ph0 edge. The spacings are averaged over
    the cycles, so the figure is the systematic error. With PAIRS, an odd last
    cycle is dropped, because the divider's first stage loads ph0 differently
    on alternate cycles. Returns (worst, period) in seconds."""
    if len(edges) != PHASES:
        raise ValueError(f"{len(edges)} phases given, needs {PHASES}")
    phases = [_edges(times, 1) for times in edges]
    starts = _edges(phases[0], 2)

    spacings = []
    for start, stop in zip(starts, starts[1:]):
        cycle, last = [start], start
        for times in phases[1:]:
            later = times[times > last]
            if later.size == 0 or later[0] >= stop:
                raise ValueError(f"no edge of a phase between ph0 edges at {start:.4g} s "
                                 f"and {stop:.4g} s")
            last = later[0]
            cycle.append(last)
        cycle.append(stop)
        spacings.append(np.diff(cycle))
    if pairs:
        spacings = spacings[:len(spacings) // 2 * 2]
    if not spacings:
        raise ValueError("no whole cycle of ph0 in the record")

    mean = np.mean(spacings, axis=0)
    period = float(mean.sum())
    return float(np.max(np.abs(mean - period / PHASES))), period


def phase_edges(waves: dict, level, t_from, t_to) -> list:
    """Rising crossings of LEVEL by ph0..ph7 inside [t_from, t_to]."""
    if "time" not in waves:
        raise ValueError("record has no time vector")
    edges = []
    for k in range(PHASES):
        name = f"ph{k}"
        if name not in waves:
            raise ValueError(f"record has no {name}")
        times = edge_times(waves["time"], waves[name], level, rising=True)
        edges.append(times[(times >= t_from) & (times <= t_to)])
    return edges


def settled_window(edges, settle, cycles) -> tuple:
    """The span from the ph0 edge that ends SETTLE whole cycles to the one
    CYCLES later, widened by a sixteenth of the mean period at each end so
    that both bounding edges lie inside it."""
    settle, cycles = _count(settle, "settle", 0), _count(cycles, "cycles", 1)
    edges = _edges(edges, 2)
    if edges.size < settle + cycles + 1:
        raise ValueError(f"{edges.size} ph0 edges, needs {settle + cycles + 1}")
    first, last = edges[settle], edges[settle + cycles]
    margin = (last - first) / cycles / 16
    return float(first - margin), float(last + margin)


def step_share(coarse, fine, limit) -> float:
    """How much of the margin to LIMIT halving the step used up.

    COARSE and FINE are a figure at the full and the half step, LIMIT its
    upper limit. A figure already at or over its limit has no margin, so the
    share is infinite."""
    coarse, fine, limit = (scalar(coarse, "coarse"), scalar(fine, "fine"),
                           scalar(limit, "limit"))
    margin = limit - coarse
    if margin <= 0:
        return float("inf")
    return abs(fine - coarse) / margin


# ------------------------------------------------------------------------------
# Saved state
# ------------------------------------------------------------------------------

def final_state(path) -> dict:
    """Every node voltage at the last point of a binary ngspice raw file,
    keyed by node name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise ValueError(f"{path} is no binary raw file")

    lines = head.decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines
                  if ":" in line and not line.startswith("\t"))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path} gives no vector or point count") from None
    names = [line.split("\t")[2] for line in lines if line.startswith("\t")]
    if len(names) != count or points < 1 or len(body) < 8 * count * points:
        raise ValueError(f"{path} names {len(names)} of {count} vectors or is cut short")

    last = np.frombuffer(body, dtype="<f8", count=count, offset=8 * count * (points - 1))
    if not np.all(np.isfinite(last)):
        raise ValueError(f"{path} ends on non-finite values")
    return {name[2:-1]: float(value) for name, value in zip(names, last)
            if name.startswith("v(") and name.endswith(")")}
