# ==============================================================================
# measure.py     waveform and code-trace measurements
# ==============================================================================

import math
from pathlib import Path

import numpy as np

GEAR_FINE      = 1
EDGE_SPREAD    = 0.25    # allowed period deviation from the fitted period
TONE_TOLERANCE = 1e-3    # record may fall this fraction short of a tone period


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _vector(values, name: str, minimum: int = 2) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def scalar(value, name: str) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {number}")
    return number


def _count(value, name: str, minimum: int) -> int:
    number = scalar(value, name)
    if number != int(number) or number < minimum:
        raise ValueError(f"{name} must be an integer of at least {minimum}, got {value}")
    return int(number)


def _same_length(first: np.ndarray, second: np.ndarray, names: str):
    if first.size != second.size:
        raise ValueError(f"{names} differ in length ({first.size} and {second.size})")


def _waveform(t, v, minimum: int = 2):
    t = _vector(t, "t", minimum)
    v = _vector(v, "v", minimum)
    _same_length(t, v, "t and v")
    if np.any(np.diff(t) < 0):
        raise ValueError("t is not in time order")
    return t, v


def _edges(edges, minimum: int) -> np.ndarray:
    edges = _vector(edges, "edges", minimum)
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not strictly increasing")
    return edges


# ------------------------------------------------------------------------------
# ngspice data
# ------------------------------------------------------------------------------

def read_wrdata(path) -> dict:
    """Vectors from an ngspice `wrdata` file written with wr_singlescale and
    wr_vecnames, keyed by the names in its first line (time first)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    names, rows = lines[0], lines[1:]
    if len(set(names)) != len(names):
        raise ValueError(f"{path} repeats a vector name (wr_singlescale not set?)")
    if len(rows) < 2:
        raise ValueError(f"{path} has {len(rows)} data rows, needs at least 2")

    data = np.empty((len(rows), len(names)))
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise ValueError(f"{path} line {number} has {len(row)} columns, "
                             f"header names {len(names)}")
        try:
            data[number - 2] = [float(token) for token in row]
        except ValueError:
            raise ValueError(f"{path} line {number} holds a non-numeric token") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds non-finite values")

    return {name: data[:, column].copy() for column, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Edges and periods
# ------------------------------------------------------------------------------

def edge_times(t, v, level, rising=True) -> np.ndarray:
    """Times where v crosses level in one direction, interpolated linearly.
    A sample exactly on the level belongs to the upper side."""
    t, v = _waveform(t, v)
    level = scalar(level, "level")

    below = v < level
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])

    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level) -> float:
    """Mean frequency over the whole periods between the first and last rising
    crossing."""
    edges = edge_times(t, v, level, rising=True)
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising crossings of {level}, needs at least 2")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise ValueError("rising crossings span no time")
    return (edges.size - 1) / span


def periods(edges) -> np.ndarray:
    return np.diff(_edges(edges, 2))


def period_pp(edges) -> float:
    """Longest minus shortest period, in seconds."""
    spans = periods(_edges(edges, 3))
    return float(spans.max() - spans.min())


# ------------------------------------------------------------------------------
# Supply power
# ------------------------------------------------------------------------------

def average_power(t, i_supply, vdd, t_start, t_stop) -> float:
    """Mean power drawn from a supply over [t_start, t_stop], in W.

    i_supply is the source current as ngspice prints it, i(Vdd), which flows
    into the positive terminal, so a supply that feeds the circuit shows a
    negative current. The power returned is vdd * -i(Vdd), positive when
    drawn. vdd is a number or a waveform on the same time points."""
    t, current = _waveform(t, i_supply)
    if np.ndim(vdd) == 0:
        voltage = np.full_like(t, scalar(vdd, "vdd"))
    else:
        voltage = _vector(vdd, "vdd")
        _same_length(t, voltage, "t and vdd")
    t_start = scalar(t_start, "t_start")
    t_stop = scalar(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError(f"window [{t_start}, {t_stop}] is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window [{t_start}, {t_stop}] leaves the record "
                         f"[{t[0]}, {t[-1]}]")

    # window ends interpolated
    power = -voltage * current
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, power)], power[inside],
                             [np.interp(t_stop, t, power)]))

    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t_stop - t_start))


# ------------------------------------------------------------------------------
# Spurs
# ------------------------------------------------------------------------------

def spur_levels_dbc(edges, f_drive, submultiples=(1, 2, 4, 8, 16, 32)) -> dict:
    """FM sideband level, in dBc, of the phase tone at f_drive/n for each n.

    The carrier period and phase come from a straight line fitted to the
    rising-edge times against their index. Each edge's deviation from that
    line is taken as carrier phase (2*pi per period) and resampled by linear
    interpolation onto a uniform grid of one sample per carrier period.

    The line and a sine and cosine at every tone are then fitted together by
    least squares over the whole record with uniform weight. That is the
    rectangular window, which is exact for tones that fall on bins, as they do
    in a record of whole drive cycles. Fitting the line jointly keeps it from
    absorbing part of a tone that spans only a few periods of the record.

    A phase tone of amplitude beta gives narrow-band FM sidebands of
    20*log10(beta/2) dBc. The record must last at least one period of the
    slowest tone."""
    f_drive = scalar(f_drive, "f_drive")
    if f_drive <= 0:
        raise ValueError(f"f_drive must be positive, got {f_drive}")
    divisors = sorted({_count(n, "submultiple", 1) for n in submultiples})
    if not divisors:
        raise ValueError("no submultiples given")
    tones = {n: f_drive / n for n in divisors}

    # carrier line
    edges = _edges(edges, 2 * len(tones) + 4)
    index = np.arange(edges.size, dtype=float)
    period, start = np.polyfit(index, edges, 1)
    spans = np.diff(edges)
    if np.any(np.abs(spans / period - 1) > EDGE_SPREAD):
        raise ValueError("edges have a missing or extra edge")
    if max(tones.values()) >= 0.5 / period:
        raise ValueError(f"f_drive {f_drive} is above half the carrier rate")
    length = (edges.size - 1) * period
    if length * min(tones.values()) < 1 - TONE_TOLERANCE:
        raise ValueError(f"record of {length:.4g} s is shorter than the period of "
                         f"f_drive/{divisors[-1]}")

    # uniform phase samples
    grid = start + index * period
    phase = 2 * np.pi * np.interp(grid, edges, edges - grid) / period

    # joint fit of line and tones
    elapsed = index * period
    columns = [np.ones_like(index), index - index.mean()]
    for f_tone in tones.values():
        columns += [np.cos(2 * np.pi * f_tone * elapsed),
                    np.sin(2 * np.pi * f_tone * elapsed)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), phase, rcond=None)[0]

    levels = {}
    for position, n in enumerate(tones):
        beta = math.hypot(*coefficients[2 + 2 * position: 4 + 2 * position])
        levels[n] = 20 * math.log10(beta / 2) if beta > 0 else -math.inf
    return levels


def spur_rejection_db(edges, f_drive, submultiples=(1, 2, 4, 8, 16, 32)) -> float:
    """Carrier over the worst FM sideband at f_drive and its sub-multiples, in
    dB (positive when the carrier is above it). See spur_levels_dbc."""
    return -max(spur_levels_dbc(edges, f_drive, submultiples).values())


# ------------------------------------------------------------------------------
# Lock from the fine-code trace
# ------------------------------------------------------------------------------

def _trace(codes, gears, minimum: int):
    codes = _vector(codes, "codes", minimum)
    gears = _vector(gears, "gears", minimum)
    _same_length(codes, gears, "codes and gears")
    return codes, gears


def lock_from_trace(codes, gears, window=16, tolerance=6) -> tuple:
    """Lock as the loop declares it, from the fine code and gear at each A update.

    Lock is declared at the last update of the first run of `window` updates,
    all in gear 1, whose fine codes stay within +-tolerance of the first one.
    Returns (locked, index of that update), or (False, None)."""
    window = _count(window, "window", 1)
    tolerance = scalar(tolerance, "tolerance")
    if tolerance < 0:
        raise ValueError(f"tolerance must not be negative, got {tolerance}")
    codes, gears = _trace(codes, gears, window)

    fine = gears == GEAR_FINE
    for start in range(codes.size - window + 1):
        stop = start + window
        if not fine[start:stop].all():
            continue
        if np.all(np.abs(codes[start:stop] - codes[start]) <= tolerance):
            return True, stop - 1
    return False, None


def held_lock(codes, gears, start, count, tolerance=6) -> bool:
    """Whether the `count` updates after `start` all stay in gear 1 with the
    fine code within +-tolerance of its value at `start`."""
    start = _count(start, "start", 0)
    count = _count(count, "count", 1)
    tolerance = scalar(tolerance, "tolerance")
    if tolerance < 0:
        raise ValueError(f"tolerance must not be negative, got {tolerance}")
    codes, gears = _trace(codes, gears, 1)
    if start + count >= codes.size:
        raise ValueError(f"trace of {codes.size} updates ends before update "
                         f"{start + count}")

    after = slice(start + 1, start + count + 1)
    in_gear = np.all(gears[after] == GEAR_FINE)
    return bool(in_gear and np.all(np.abs(codes[after] - codes[start]) <= tolerance))


# ------------------------------------------------------------------------------
# Output spectrum around the carrier
# ------------------------------------------------------------------------------

def fourier(t, v, frequencies) -> np.ndarray:
    """Fourier integral of the piecewise-linear waveform over its whole record,
    at each frequency, computed exactly segment by segment, so that no
    resampling folds the clock's harmonics onto the carrier."""
    t, v = _waveform(t, v)
    if np.any(np.diff(t) <= 0):
        raise ValueError("t is not strictly increasing")
    frequencies = _vector(frequencies, "frequencies", 1)
    if np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")

    start, width = t[:-1], np.diff(t)
    level, slope = v[:-1], np.diff(v) / width
    result = np.empty(frequencies.size, complex)
    for index, f in enumerate(frequencies):
        c = -2j * np.pi * f
        grow = np.exp(c * width)
        # integral of (level + slope * s) exp(c (start + s)) over s in [0, width]
        part = (level * (grow - 1) / c
                + slope * (grow * (width / c - 1 / c ** 2) + 1 / c ** 2))
        result[index] = np.sum(np.exp(c * (start - t[0])) * part)
    return result


def sideband_levels_dbc(t, v, start, stop, carrier_cycles, offsets) -> dict:
    """Sidebands of the output clock, in dBc, OFFSETS bins either side of the
    carrier, over a record [start, stop] of exactly CARRIER_CYCLES carrier
    periods (from one rising edge to another), so the carrier and every tone
    that repeats within the record fall on bins of 1/(stop - start).

    Each level is the stronger of the two sidebands against the carrier line;
    the carrier must be the strongest line of those measured."""
    t, v = _waveform(t, v)
    start, stop = scalar(start, "start"), scalar(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"record [{start}, {stop}] leaves the waveform [{t[0]}, {t[-1]}]")
    cycles = _count(carrier_cycles, "carrier_cycles", 2)
    bins = sorted({_count(m, "offset", 1) for m in offsets})
    if not bins:
        raise ValueError("no offsets given")
    if bins[-1] >= cycles:
        raise ValueError(f"offset {bins[-1]} bins reaches past the carrier bin {cycles}")

    # record cut at its ends by interpolation
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))

    spacing = 1 / (stop - start)
    wanted = [cycles] + [cycles + s * m for m in bins for s in (-1, 1)]
    lines = np.abs(fourier(times, values - np.mean(values), np.array(wanted) * spacing))
    carrier = lines[0]
    if not carrier > 0 or carrier <= np.max(lines[1:]):
        raise ValueError("the carrier is not the strongest line: no clock in the record")
    levels = {}
    for position, m in enumerate(bins):
        worst = max(lines[1 + 2 * position], lines[2 + 2 * position])
        levels[m] = 20 * math.log10(worst / carrier) if worst > 0 else -math.inf
    return levels


# ------------------------------------------------------------------------------
# Events within drive cycles
# ------------------------------------------------------------------------------

def counts_per_cycle(events, boundaries) -> np.ndarray:
    """Number of events in each interval [boundaries[k], boundaries[k + 1])."""
    events = np.asarray(events, float)
    boundaries = _edges(boundaries, 2)
    if events.ndim != 1 or not np.all(np.isfinite(events)):
        raise ValueError("events must be a one-dimensional list of finite times")
    positions = np.searchsorted(np.sort(events), boundaries, side="left")
    return np.diff(positions)


def event_in_cycle(events, first, last) -> float:
    """The one event in [first, last); none or several fail."""
    events = np.asarray(events, float)
    inside = events[(events >= first) & (events < last)]
    if len(inside) != 1:
        raise ValueError(f"{len(inside)} events between {first:.6e} and {last:.6e} s, "
                         "needs exactly one")
    return float(inside[0])


def first_after(events, start, stop) -> float:
    """The first event in [start, stop); none fails."""
    events = np.sort(np.asarray(events, float))
    inside = events[(events >= start) & (events < stop)]
    if not len(inside):
        raise ValueError(f"no event between {start:.6e} and {stop:.6e} s")
    return float(inside[0])


# ------------------------------------------------------------------------------
# Lock point from the block measurements
# ------------------------------------------------------------------------------

def predicted_fine(fine_path, f_path, target_delay, crossing_delay, f_crossing,
                   hz_per_code, k_rad) -> float:
    """Fine code at which A's target edge falls on A's effective crossing.

    The target path run at FINE_PATH gives the DCO at F_PATH and the target edge
    TARGET_DELAY after filter A's drive edge; the front-end run gives the
    effective crossing CROSSING_DELAY after that edge with the drive at
    F_CROSSING / 32. The target edge keeps its phase of the drive cycle as the
    DCO is tuned (selector and DTC are ratiometric), while the crossing's
    phase grows by K_RAD / 2 pi a unit of ln f (k = d phi / d ln RC)."""
    values = [scalar(x, name) for x, name in (
        (fine_path, "fine_path"), (f_path, "f_path"), (target_delay, "target_delay"),
        (crossing_delay, "crossing_delay"), (f_crossing, "f_crossing"),
        (hz_per_code, "hz_per_code"), (k_rad, "k_rad"))]
    fine_path, f_path, target_delay, crossing_delay, f_crossing, hz_per_code, k_rad = values
    if f_path <= 0 or f_crossing <= 0 or hz_per_code <= 0 or k_rad <= 0:
        raise ValueError("frequencies, the DCO gain and k must be positive")
    target_phase = target_delay * f_path / 32
    crossing_phase = crossing_delay * f_crossing / 32
    f_lock = f_crossing * math.exp(2 * math.pi * (target_phase - crossing_phase) / k_rad)
    return fine_path + (f_lock - f_path) / hz_per_code
