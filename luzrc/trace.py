# ==============================================================================
# trace.py     logic traces from ngspice's eprvcd
# ==============================================================================

import re
from pathlib import Path

import numpy as np

_VAR = re.compile(r"\$var\s+\S+\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end")
_SCALES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path) -> dict:
    """Every one-bit signal of a VCD as (times, values), values 0, 1 or -1 for x/z."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no trace file {path}")
    text = path.read_text(errors="replace")
    scale = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", text)
    if not scale or scale.group(2) not in _SCALES:
        raise ValueError(f"{path}: no readable $timescale")
    unit = int(scale.group(1)) * _SCALES[scale.group(2)]
    if "$enddefinitions" not in text:
        raise ValueError(f"{path}: no $enddefinitions")
    head, body = text.split("$enddefinitions", 1)

    names = {}
    for width, code, name in _VAR.findall(head):
        if width != "1":
            raise ValueError(f"{path}: signal {name} is {width} bits wide")
        names[code] = name
    if not names:
        raise ValueError(f"{path}: no signals")

    changes = {code: ([], []) for code in names}
    now = None
    for token in body.split():
        if token.startswith("$"):
            continue
        if token.startswith("#"):
            try:
                now = int(token[1:]) * unit
            except ValueError as err:
                raise ValueError(f"{path}: bad time {token}") from err
            continue
        value, code = token[0], token[1:]
        if value not in "01xXzZ" or code not in changes:
            raise ValueError(f"{path}: unreadable change {token!r}")
        if now is None:
            now = 0.0
        times, values = changes[code]
        times.append(now)
        values.append(int(value) if value in "01" else -1)

    return {names[code]: (np.array(t, float), np.array(v, int))
            for code, (t, v) in changes.items()}


def value_at(signal, when) -> np.ndarray:
    """A signal's value just before each time in WHEN."""
    times, values = signal
    if len(times) == 0:
        raise ValueError("signal has no value")
    index = np.searchsorted(times, np.asarray(when, float), side="left") - 1
    if np.any(index < 0):
        raise ValueError("asked for a value before the signal's first change")
    return values[index]


def rising_edges(signal) -> np.ndarray:
    times, values = signal
    previous = np.concatenate(([-1], values[:-1]))
    return times[(values == 1) & (previous == 0)]


def bus_at(signals, stem, width, when) -> np.ndarray:
    """An unsigned bus STEM<width-1>..STEM0 sampled just before each time."""
    total = np.zeros(len(np.atleast_1d(when)), dtype=np.int64)
    for bit in range(width):
        name = f"{stem}{bit}"
        if name not in signals:
            raise ValueError(f"trace has no signal {name}")
        values = value_at(signals[name], when)
        if np.any(values < 0):
            raise ValueError(f"{name} is unknown at a sampled time")
        total |= values.astype(np.int64) << bit
    return total


def bit_at(signals, name, when) -> np.ndarray:
    """A one-bit signal sampled just before each time; unknown fails."""
    if name not in signals:
        raise ValueError(f"trace has no signal {name}")
    values = value_at(signals[name], when)
    if np.any(values < 0):
        raise ValueError(f"{name} is unknown at a sampled time")
    return values.astype(np.int64)


def codes_differ(signals, expected, when) -> list:
    """The control bits whose trace value just before WHEN differs from
    EXPECTED (name: 0 or 1, traced as d_<name>); a missing or unknown bit fails."""
    return sorted(name for name, bit in expected.items()
                  if int(bit_at(signals, f"d_{name}", [when])[0]) != int(bit))


# ------------------------------------------------------------------------------
# Drive-cycle rows of the loop
# ------------------------------------------------------------------------------

TRACK = 8
SAMPLE_AFTER = 20e-9


def drive_rows(signals, stop, sample_after=SAMPLE_AFTER) -> dict:
    """One row per rising edge of clk_drv that the run (ending at STOP) outlasts
    by SAMPLE_AFTER: the codes and flags just after the logic has acted, with
    the fine code and decisions that the edge found."""
    if "d_clk_drv" not in signals:
        raise ValueError("trace has no signal d_clk_drv")
    edges = rising_edges(signals["d_clk_drv"])
    edges = edges[edges + sample_after < stop]
    if len(edges) < 3:
        raise ValueError(f"clk_drv rose {len(edges)} times: the divider or DCO did not run")
    after = edges + sample_after
    return {"time": edges,
            "fine_before": bus_at(signals, "d_fine", 10, edges),
            "dec_a": bit_at(signals, "d_dec_a", edges),
            "dec_b": bit_at(signals, "d_dec_b", edges),
            "fine": bus_at(signals, "d_fine", 10, after),
            "band": bus_at(signals, "d_band", 5, after),
            "gear": 32 >> bus_at(signals, "d_gear", 3, after),
            "parity": bit_at(signals, "d_parity", after),
            "locked": bit_at(signals, "d_locked", after),
            "state": bus_at(signals, "d_state", 4, after),
            "theta_a": bus_at(signals, "d_theta_a", 14, after),
            "phase_b": bus_at(signals, "d_phase_b", 14, after),
            "code": (bus_at(signals, "d_sel_st", 5, after) << 9)
            | (bus_at(signals, "d_sel_ph", 3, after) << 6)
            | bus_at(signals, "d_dtc_code", 6, after)}


def _rows(rows, keep) -> dict:
    return {name: np.asarray(values)[keep] for name, values in rows.items()}


def from_load(rows) -> dict:
    """The rows from the edge that loaded the preset (the first in TRACK) on,
    that edge first, so that drive cycle k runs from row k to row k + 1."""
    state = np.asarray(rows["state"])
    loaded = np.flatnonzero(state == TRACK)
    if not len(loaded):
        raise ValueError("the logic never loaded its preset (no edge in TRACK)")
    keep = np.zeros(len(state), bool)
    keep[loaded[0]:] = True
    return _rows(rows, keep)


def after_load(rows) -> dict:
    """The rows after the edge that loaded the preset (the first in TRACK)."""
    loaded = from_load(rows)
    return {name: values[1:] for name, values in loaded.items()}


def a_updates(rows) -> dict:
    """The A updates among live rows: the edges that ended an even cycle, after
    which B's code is applied (parity 1)."""
    return _rows(rows, np.asarray(rows["parity"]) == 1)


# ------------------------------------------------------------------------------
# Checks on the decisions
# ------------------------------------------------------------------------------

def step_signs(a_rows) -> np.ndarray:
    """Per A update, whether the fine code moved by its gear in the sense of
    its decision: up for 1, down for 0."""
    step = np.asarray(a_rows["fine"], int) - np.asarray(a_rows["fine_before"], int)
    sense = np.where(np.asarray(a_rows["dec_a"]) == 1, 1, -1)
    return step == sense * np.asarray(a_rows["gear"], int)


def alternating(decisions, start=0) -> bool:
    """Whether every decision from index START on differs from the one before it."""
    decisions = np.asarray(decisions, int)
    tail = decisions[max(start - 1, 0):]
    return len(tail) >= 2 and bool(np.all(np.diff(tail) != 0))


def held_lock(a_rows, hold) -> tuple:
    """(held, first): locked asserted at an A update and held to the end of the
    run over at least HOLD updates, the asserting one included."""
    locked = np.asarray(a_rows["locked"], int)
    if np.any((locked != 0) & (locked != 1)):
        raise ValueError("locked is neither 0 nor 1")
    clear = np.flatnonzero(locked == 0)
    first = 0 if not len(clear) else int(clear[-1]) + 1
    if first >= len(locked):
        return False, None
    return len(locked) - first >= hold, first


def settled_window(a_rows, hold, span) -> tuple:
    """(settled, first): the last HOLD A updates all in gear 1 with their fine
    codes within SPAN of each other; FIRST is the index of the earliest update
    from which that holds to the end."""
    fine = np.asarray(a_rows["fine"], int)
    gear = np.asarray(a_rows["gear"], int)
    first = len(fine)
    while first > 0 and gear[first - 1] == 1 and \
            fine[first - 1:].max() - fine[first - 1:].min() <= span:
        first -= 1
    if len(fine) - first < hold:
        return False, None
    return True, first


def settled_code(a_rows, hold) -> float:
    """Mean fine code over the last HOLD A updates."""
    fine = np.asarray(a_rows["fine"], float)
    if len(fine) < hold:
        raise ValueError(f"{len(fine)} A updates, needs {hold} to read a settled code")
    return float(np.mean(fine[-hold:]))


def settling_pair(code_up, code_down, tolerance=2.0) -> bool:
    """Whether the two settling starts ended on codes within TOLERANCE."""
    for name, value in (("code_up", code_up), ("code_down", code_down)):
        if not np.isfinite(value):
            raise ValueError(f"{name} is not a finite code: {value}")
    return bool(abs(code_up - code_down) <= tolerance)


def lock_code(a_up, a_down, hold) -> int:
    """The rounded mean of both settling runs' last HOLD fine codes."""
    tails = []
    for name, a_rows in (("up", a_up), ("down", a_down)):
        fine = np.asarray(a_rows["fine"], float)
        if len(fine) < hold:
            raise ValueError(f"settling run {name} has {len(fine)} A updates, needs {hold}")
        tails.append(fine[-hold:])
    tails = np.concatenate(tails)
    if not np.all(np.isfinite(tails)):
        raise ValueError("a settling run's last fine codes are not finite")
    return int(np.floor(np.mean(tails) + 0.5))


def judge(decisions, times, threshold, uncertainty) -> tuple:
    """Each decision against a threshold in crossing-to-target time: 1 where
    the target edge comes more than THRESHOLD after the crossing. Returns
    (margins, judged, agree); a decision is judged where its margin exceeds
    its UNCERTAINTY, and a missing time or uncertainty judges nothing."""
    decisions = np.asarray(decisions, int)
    times = np.asarray(times, float)
    uncertainty = np.broadcast_to(np.asarray(uncertainty, float), times.shape)
    if len(decisions) != len(times) or np.any((decisions != 0) & (decisions != 1)):
        raise ValueError("decisions and times differ in length or are garbled")
    if np.any(uncertainty < 0):
        raise ValueError("an uncertainty is negative")
    margins = times - threshold
    with np.errstate(invalid="ignore"):
        judged = np.isfinite(margins) & np.isfinite(uncertainty) & (np.abs(margins) > uncertainty)
        agree = np.isfinite(margins) & ((margins > 0) == (decisions == 1))
    return margins, judged, agree


# ------------------------------------------------------------------------------
# In-lock runs
# ------------------------------------------------------------------------------

def cycle_checks(loaded, dco_counts, target_counts, cycles, edges_per_cycle=32) -> tuple:
    """(checks, reasons) of a closed-loop run over its first CYCLES drive
    cycles, on LOADED, the rows from the preset load on. Cycle k runs from
    row k to row k + 1 at the codes of row k. Even cycles carry A's target
    and end in an A update (parity 1 after the edge), odd ones B's."""
    reasons = []
    rows = {name: np.asarray(values) for name, values in loaded.items()}
    count = min(len(rows["time"]) - 1, cycles)
    if count < cycles:
        reasons.append(f"{max(count, 0)} drive cycles after the preset load, needs {cycles}")
    if count < 1:
        return dict.fromkeys(("cycles", "a_updates", "signs", "b_updates", "targets",
                              "band"), False), reasons
    rows = {name: values[:count + 1] for name, values in rows.items()}

    # edges in each cycle
    dco = np.asarray(dco_counts, int)[:count]
    target = np.asarray(target_counts, int)[:count]
    for k in np.flatnonzero(dco != edges_per_cycle):
        reasons.append(f"cycle {k} holds {dco[k]} DCO edges, not {edges_per_cycle}")
    for k in np.flatnonzero(target != 1):
        reasons.append(f"cycle {k} holds {target[k]} target edges, not 1")
    edges = (count == cycles and len(dco) == count and len(target) == count
             and bool(np.all(dco == edges_per_cycle)) and bool(np.all(target == 1)))

    # A updates after even cycles only, the fine code moving nowhere else
    a_edge = np.arange(count) % 2 == 0
    parity = rows["parity"][1:]
    fine, before = rows["fine"].astype(int), rows["fine_before"].astype(int)
    wrong = np.flatnonzero(parity != a_edge)
    gaps = np.flatnonzero(before[1:] != fine[:-1])
    b_moves = np.flatnonzero(~a_edge & (fine[1:] != before[1:]))
    for k in wrong:
        reasons.append(f"the edge ending cycle {k} left parity {parity[k]}, "
                       f"not {int(a_edge[k])}")
    for k in gaps:
        reasons.append(f"the fine code changed from {fine[k]} to {before[k + 1]} "
                       f"between edges, in cycle {k}")
    for k in b_moves:
        reasons.append(f"the fine code moved from {before[k + 1]} to {fine[k + 1]} "
                       f"at the B update ending cycle {k}")
    a_ok = not len(wrong) and not len(gaps) and not len(b_moves)

    # each A update by the gear it found, in its decision's sense
    gear = rows["gear"][:-1].astype(int)
    sense = np.where(rows["dec_a"][1:] == 1, 1, -1)
    steps = fine[1:] - before[1:]
    bad_steps = np.flatnonzero(a_edge & (steps != sense * gear))
    for k in bad_steps:
        reasons.append(f"the A update ending cycle {k} stepped the fine code by {steps[k]} "
                       f"on decision {rows['dec_a'][k + 1]} in gear {gear[k]}")
    signs = bool(np.any(a_edge)) and not len(bad_steps)

    # phase_b by one code against each B decision, at B updates only
    phase = rows["phase_b"].astype(int)
    moves = np.diff(phase)
    expected = np.where(a_edge, 0, np.where(rows["dec_b"][1:] == 1, -1, 1))
    bad_moves = np.flatnonzero(moves != expected)
    for k in bad_moves:
        reasons.append(f"phase_b moved by {moves[k]} at the edge ending cycle {k}, "
                       f"not {expected[k]}")

    # each cycle's target code is its channel's
    code, theta = rows["code"][:-1].astype(int), rows["theta_a"].astype(int)
    want = np.where(a_edge, theta[:-1], phase[:-1])
    bad_codes = np.flatnonzero(code != want)
    moved_theta = np.flatnonzero(theta != theta[0])
    for k in bad_codes:
        reasons.append(f"cycle {k} ran at target code {code[k]}, not "
                       f"{'theta_a' if a_edge[k] else 'phase_b'} {want[k]}")
    for k in moved_theta:
        reasons.append(f"theta_a moved from {theta[0]} to {theta[k]} at row {k}")
    band = rows["band"].astype(int)
    if np.any(band != band[0]):
        reasons.append(f"the band moved from {band[0]} during the run")

    return {"cycles": edges, "a_updates": a_ok, "signs": signs,
            "b_updates": not len(bad_moves),
            "targets": not len(bad_codes) and not len(moved_theta),
            "band": bool(np.all(band == band[0]))}, reasons


def reversal_check(a_rows, by=5, within=1, toward=0) -> dict:
    """The first reversal of the A decision comes by update BY, every code
    step before it goes one way (down for TOWARD -1, up for +1, either for
    0), and every code after it lies within WITHIN of the code it turned at."""
    if not all(np.all(np.isfinite(np.asarray(a_rows[name], float)))
               for name in ("dec_a", "fine", "fine_before")):
        raise ValueError("A updates are garbled")
    decisions = np.asarray(a_rows["dec_a"], int)
    fine = np.asarray(a_rows["fine"], int)
    before = np.asarray(a_rows["fine_before"], int)
    if not (len(decisions) == len(fine) == len(before)) or \
            np.any((decisions != 0) & (decisions != 1)):
        raise ValueError("A updates are garbled")
    turns = np.flatnonzero(np.diff(decisions) != 0) + 1
    if not len(turns) or turns[0] > by - 1:
        return {"reversal": False, "one_direction": False, "after_within": False}
    first = int(turns[0])
    steps = np.sign(fine[:first] - before[:first])
    way = steps[0] if toward == 0 else np.sign(toward)
    turned_at = before[first]
    return {"reversal": True,
            "one_direction": bool(way != 0 and np.all(steps == way)),
            "after_within": bool(np.all(np.abs(fine[first:] - turned_at) <= within))}


def threshold_bracket(decisions, times, uncertainty) -> tuple:
    """The latest time decided 0 and the earliest decided 1, each moved away
    from the other kind by its own uncertainty; (NaN, NaN) without decisions
    of both kinds. Decisions with a missing time or uncertainty are left out."""
    decisions = np.asarray(decisions, int)
    times = np.asarray(times, float)
    uncertainty = np.broadcast_to(np.asarray(uncertainty, float), times.shape)
    if len(decisions) != len(times) or np.any((decisions != 0) & (decisions != 1)):
        raise ValueError("decisions and times differ in length or are garbled")
    known = np.isfinite(times) & np.isfinite(uncertainty)
    low, high = known & (decisions == 0), known & (decisions == 1)
    if not np.any(low) or not np.any(high):
        return np.nan, np.nan
    return (float(np.max(times[low] - uncertainty[low])),
            float(np.min(times[high] + uncertainty[high])))


def fitted_threshold(decisions, times, uncertainty) -> tuple:
    """One threshold in crossing-to-target time fitted to a channel's
    decisions: the midpoint of threshold_bracket, so that a cycle known less
    well pulls the threshold less. With one uncertainty for all this is the
    plain midpoint. Returns (threshold, sense); SENSE holds with decisions of
    both kinds whose moved times do not overlap."""
    latest, earliest = threshold_bracket(decisions, times, uncertainty)
    if not (np.isfinite(latest) and np.isfinite(earliest)):
        return np.nan, False
    return (latest + earliest) / 2, bool(latest <= earliest)


def relock_updates(a_rows, code, within=1, hold=4):
    """A updates from the step until the fine code is back within WITHIN of
    the settled CODE and stays there to the end over at least HOLD updates;
    None when it never gets back."""
    fine = np.asarray(a_rows["fine"], float)
    if not np.all(np.isfinite(fine)) or not np.isfinite(code):
        raise ValueError(f"relock codes or settled code {code} are not finite")
    outside = np.flatnonzero(np.abs(fine - code) > within)
    first = 0 if not len(outside) else int(outside[-1]) + 1
    if len(fine) - first < hold:
        return None
    return first + 1


def timing_check(move: float, scatter: float, fine_step: float) -> bool:
    """The halving move of the crossing-to-target time plus the deck's
    scatter at fixed codes within a quarter of a fine step."""
    values = np.array([move, scatter, fine_step], float)
    if not np.all(np.isfinite(values)) or move < 0 or scatter < 0 or fine_step <= 0:
        raise ValueError(f"timing check needs finite figures, got {values}")
    return bool(move + scatter <= fine_step / 4)
