# ==============================================================================
# dtc.py     DTC transfer, trim and tracking figures
# ==============================================================================

import math

import numpy as np

CODES     = 64
GAIN_BITS = 9
GAINS     = 512
TRIM_TEMP = 27.0


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _values(values, name: str, count: int = 0) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} needs at least two values, got shape {array.shape}")
    if count and array.size != count:
        raise ValueError(f"{name} has {array.size} values, needs {count}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _number(value, name: str) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


# ------------------------------------------------------------------------------
# Code transfer
# ------------------------------------------------------------------------------

def transfer(delays) -> dict:
    """Mean step, INL and DNL (in steps) of a delay per code, code 0 first.

    The step is the end-point slope, and INL is taken against the end-point
    line, so a bowed transfer is not hidden by a fit."""
    delays = _values(delays, "delays", CODES)
    steps = np.diff(delays)
    if np.any(steps <= 0):
        worst = int(np.argmin(steps))
        raise ValueError(f"delay is not monotonic: code {worst + 1} is not later than code {worst}")
    step = (delays[-1] - delays[0]) / (CODES - 1)
    line = delays[0] + step * np.arange(CODES)
    return {"step": step,
            "fullscale": CODES * step,
            "inl": float(np.max(np.abs(delays - line)) / step),
            "dnl": float(np.max(np.abs(steps / step - 1)))}


# ------------------------------------------------------------------------------
# Gain trim
# ------------------------------------------------------------------------------

def trim_room_pct(needed: float, gains: int = GAINS) -> float:
    """Distance of the needed gain code from the nearer end, in % of the range;
    negative when the trim cannot reach it."""
    needed = _number(needed, "needed")
    span = gains - 1
    return min(needed, span - needed) / span * 100


def trim_line(gains, fullscales, target: float) -> float:
    """Gain code whose full scale equals TARGET, on the line through two
    measured codes, also beyond them."""
    (low, high), (fs_low, fs_high) = _values(gains, "gains", 2), _values(fullscales, "fullscales", 2)
    target = _number(target, "target")
    if not high > low or not fs_high > fs_low:
        raise ValueError("full scale does not rise with the gain code")
    return float(low + (high - low) * (target - fs_low) / (fs_high - fs_low))


# ------------------------------------------------------------------------------
# Tracking of the ring
# ------------------------------------------------------------------------------

def tracking_pct(ratios: dict, reference: float = TRIM_TEMP) -> float:
    """Largest change of full scale over T_DCO/8 from the reference temperature, in %.

    RATIOS maps temperature to full scale over T_DCO/8 at one frozen trim."""
    if reference not in ratios or len(ratios) < 2:
        raise ValueError(f"ratios need {reference:g} C and at least one other temperature")
    base = _number(ratios[reference], "reference ratio")
    if base <= 0:
        raise ValueError("reference ratio must be positive")
    others = [_number(value, f"ratio at {temp:g} C") for temp, value in ratios.items()
              if temp != reference]
    return max(abs(value / base - 1) for value in others) * 100


# ------------------------------------------------------------------------------
# Memory of earlier codes
# ------------------------------------------------------------------------------

def memory(after: dict, held: dict) -> dict:
    """Largest distance of an edge, timed while its code alternated with
    another, from the mean of the same code's edges at a static code, plus
    the static edges' own cycle-to-cycle spread, which the distance cannot
    resolve below.

    AFTER and HELD map a code to its edge delays. Returns the distance and
    the code that sets it."""
    if not after:
        raise ValueError("no alternating edges")
    worst, code_of = -1.0, None
    for code, delays in after.items():
        if code not in held:
            raise ValueError(f"code {code} has no static edges")
        static = _positive(held[code], f"static edges of code {code}")
        for delay in _positive(delays, f"alternating edges of code {code}"):
            distance = float(abs(delay - static.mean()) + np.ptp(static))
            if distance > worst:
                worst, code_of = distance, code
    return {"worst": worst, "code": code_of}


def first_edge(pairs: dict, held: dict) -> dict:
    """Largest distance between the first edge after an operating point and
    the next at the same code, plus the spread of that code's later edges.
    PAIRS maps a code to those two delays, HELD to its later edges."""
    if not pairs:
        raise ValueError("no first edges")
    worst, code_of = -1.0, None
    for code, delays in pairs.items():
        if code not in held:
            raise ValueError(f"code {code} has no later edges")
        first, second = _positive(delays, f"first edges of code {code}", 2)
        later = _positive(held[code], f"later edges of code {code}")
        distance = float(abs(first - second) + np.ptp(later))
        if distance > worst:
            worst, code_of = distance, code
    return {"worst": worst, "code": code_of}


def _positive(values, name: str, count: int = 0) -> np.ndarray:
    array = np.atleast_1d(np.asarray(values, dtype=object))
    if array.ndim != 1 or array.size == 0 or (count and array.size != count):
        raise ValueError(f"{name}: needs {count or 'at least one'} value(s), got {values!r}")
    array = np.array([_number(value, name) for value in array])
    if not np.all(array > 0):
        raise ValueError(f"{name}: a delay is not positive")
    return array


# ------------------------------------------------------------------------------
# Fixed delay against the supply
# ------------------------------------------------------------------------------

def supply_move(cases: dict) -> dict:
    """Largest move of the mean delay between the supply ends, and the case
    that sets it. CASES maps a case (a temperature, say) to the delays timed
    at the low and at the high supply."""
    if not cases:
        raise ValueError("no supply cases")
    worst, case_of = -1.0, None
    for case, pair in cases.items():
        try:
            low, high = pair
        except (TypeError, ValueError):
            raise ValueError(f"case {case!r} needs delays at both supply ends, got {pair!r}") from None
        low = _positive(low, f"delays of {case!r} at the low supply")
        high = _positive(high, f"delays of {case!r} at the high supply")
        move = float(abs(low.mean() - high.mean()))
        if move > worst:
            worst, case_of = move, case
    return {"worst": worst, "case": case_of}


# ------------------------------------------------------------------------------
# Bias current
# ------------------------------------------------------------------------------

def idtc_move_pct(currents) -> float:
    """Spread of idtc over codes, in % of the mean."""
    currents = _values(currents, "currents")
    if not np.all(currents > 0):
        raise ValueError("currents must be positive")
    return float((currents.max() - currents.min()) / currents.mean() * 100)


# ------------------------------------------------------------------------------
# Run window
# ------------------------------------------------------------------------------

def window(expected: float, longest: float, ratio: float, slack: float) -> float:
    """Time after the edge by which the target must have crossed: the expected
    delay stretched by RATIO plus SLACK, and never beyond LONGEST."""
    expected, longest = _number(expected, "expected"), _number(longest, "longest")
    ratio, slack = _number(ratio, "ratio"), _number(slack, "slack")
    if not (expected > 0 and longest > 0 and ratio >= 1 and slack >= 0):
        raise ValueError("window needs a positive delay and bound, a ratio of 1 or more "
                         "and a slack of 0 or more")
    return min(expected * ratio + slack, longest)


# ------------------------------------------------------------------------------
# Time step
# ------------------------------------------------------------------------------

def halving_ok(figure: float, halved: float, low=None, high=None) -> bool:
    """True when halving the step moved FIGURE by at most a tenth of its margin.

    For a figure beyond its limit the margin is its distance to the limit, so
    the check says whether the failure itself is numerically sound."""
    figure = _number(figure, "figure")
    halved = _number(halved, "halved")
    if low is None and high is None:
        raise ValueError("a limit is needed")
    margins = []
    if low is not None:
        margins.append(figure - _number(low, "low"))
    if high is not None:
        margins.append(_number(high, "high") - figure)
    margin = abs(min(margins))
    return margin > 0 and abs(halved - figure) <= margin / 10

