# ==============================================================================
# test_measure.py     known-answer tests of the measurements
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from luzrc import measure

CASES = Path(__file__).parent / "cases"

F_DCO      = 28e6
T_DCO      = 1 / F_DCO
F_DRIVE    = F_DCO / 32
F_LIMIT    = F_DRIVE / 4          # limit cycle of the fine loop, 218.75 kHz
SPUR_EDGES = 32 * 32 + 1          # 32 drive cycles of rising edges


def fm_edges(tones, f_carrier=F_DCO, count=SPUR_EDGES):
    """Rising edges of a clock whose phase carries beta*sin(2*pi*f*t + offset)
    for each (f, beta, offset) in tones."""
    index = np.arange(count, dtype=float)
    times = index / f_carrier
    for _ in range(6):
        phase = sum(beta * np.sin(2 * np.pi * f_tone * times + offset)
                    for f_tone, beta, offset in tones)
        times = (index - phase / (2 * np.pi)) / f_carrier
    return times + 3.1e-9


def trapezoid_clock(f_clock, cycles, rise=100e-12, high=1.8, step=20e-12):
    t = np.arange(0, cycles / f_clock, step)
    t = t + 1e-13 * np.sin(t * 1.3e9)
    phase = (t * f_clock) % 1.0
    ramp = rise * f_clock
    v = np.interp(phase, [0, ramp, 0.5, 0.5 + ramp, 1.0], [0, high, high, 0, 0])
    return t, v


# ------------------------------------------------------------------------------
# read_wrdata
# ------------------------------------------------------------------------------

def test_read_wrdata_ngspice_file():
    data = measure.read_wrdata(CASES / "wrdata_rc.txt")
    assert list(data) == ["time", "v(a)", "v(b)", "i(vdd)"]
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(200e-9)
    assert np.all(data["i(vdd)"] == pytest.approx(-1.8e-3))
    assert measure.frequency(data["time"], data["v(a)"], 0.0) == pytest.approx(F_DCO, rel=1e-4)


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "time v(a)\n",
    "time v(a)\n0 1\n",
    "time v(a)\n0 1\n1e-9 2 3\n",
    "time v(a) v(b)\n0 1 2\n1e-9 2\n",
    "time v(a)\n0 1\n1e-9 x\n",
    "time v(a)\n0 1\n1e-9 nan\n",
    "time v(a) time v(b)\n0 1 0 2\n1e-9 2 1e-9 3\n",
])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# Edges, frequency and periods
# ------------------------------------------------------------------------------

def test_edge_times_trapezoid():
    t, v = trapezoid_clock(F_DCO, 5)
    rising = measure.edge_times(t, v, 0.9)
    falling = measure.edge_times(t, v, 0.9, rising=False)
    assert rising == pytest.approx(np.arange(5) * T_DCO + 50e-12, abs=1e-15)
    assert falling == pytest.approx((np.arange(5) + 0.5) * T_DCO + 50e-12, abs=1e-15)


def test_edge_times_sine_direction():
    t = np.linspace(0, 3 * T_DCO, 1501)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * F_DCO * t - 0.3)
    offset = 0.3 / (2 * np.pi) * T_DCO
    assert measure.edge_times(t, v, 0.9) == pytest.approx(offset + np.arange(3) * T_DCO,
                                                          abs=1e-13)
    assert measure.edge_times(t, v, 0.9, rising=False) == pytest.approx(
        offset + (np.arange(3) + 0.5) * T_DCO, abs=1e-13)


def test_frequency_sine_uneven_steps():
    generator = np.random.default_rng(1)
    t = np.cumsum(generator.uniform(0.2e-9, 0.7e-9, 4000))
    v = 0.9 + 0.9 * np.sin(2 * np.pi * F_DCO * t + 1.0)
    assert measure.frequency(t, v, 0.9) == pytest.approx(F_DCO, rel=1e-5)


def test_frequency_square():
    t, v = trapezoid_clock(F_DCO * 1.001, 40)
    assert measure.frequency(t, v, 0.9) == pytest.approx(F_DCO * 1.001, rel=1e-7)


@pytest.mark.parametrize("t, v, level", [
    ([], [], 0.0),
    ([0, 1, 2], [0, 1], 0.5),
    ([0, 1, 2], [0, np.nan, 1], 0.5),
    ([0, 1, 2, 3], [0, 1, 0, 1], np.inf),
    ([0, 2, 1, 3], [0, 1, 0, 1], 0.5),
    ([0, 1, 2, 3], [0, 1, 1, 1], 0.5),
])
def test_frequency_bad_input(t, v, level):
    with pytest.raises(ValueError):
        measure.frequency(t, v, level)


def test_periods_and_pp():
    edges = np.arange(20) * T_DCO
    edges[8:] += 3e-12
    assert measure.periods(edges)[7] == pytest.approx(T_DCO + 3e-12, abs=1e-16)
    assert measure.period_pp(edges) == pytest.approx(3e-12, abs=1e-16)


@pytest.mark.parametrize("first, second", [(2e-12, -5e-12), (-5e-12, 2e-12)])
def test_period_pp_both_orders(first, second):
    spans = np.full(30, T_DCO)
    spans[4] += first
    spans[21] += second
    edges = np.concatenate(([0.0], np.cumsum(spans)))
    assert measure.period_pp(edges) == pytest.approx(7e-12, abs=1e-16)


@pytest.mark.parametrize("edges", [[], [0.0, 1e-9], [0, 2e-9, 1e-9, 3e-9], [0, 1e-9, np.nan]])
def test_period_pp_bad_input(edges):
    with pytest.raises(ValueError):
        measure.period_pp(edges)


# ------------------------------------------------------------------------------
# Supply power
# ------------------------------------------------------------------------------

def test_average_power_sign_and_window():
    t = np.linspace(0, 100e-9, 101)
    drawn = 1e-3 + 1e-3 * t / 100e-9
    power = measure.average_power(t, -drawn, 1.8, 20.5e-9, 60.5e-9)
    assert power == pytest.approx(1.8 * 1.405e-3, rel=1e-9)
    assert measure.average_power(t, drawn, 1.8, 20.5e-9, 60.5e-9) == pytest.approx(-power)


def test_average_power_ripple_and_vdd_waveform():
    t = np.linspace(0, 10 * T_DCO, 2001)
    current = -(0.8e-3 + 0.5e-3 * np.sin(2 * np.pi * F_DCO * t))
    vdd = np.full_like(t, 1.71)
    assert measure.average_power(t, current, vdd, 0, t[-1]) == pytest.approx(1.71 * 0.8e-3,
                                                                            rel=1e-5)


def test_average_power_ngspice_file():
    data = measure.read_wrdata(CASES / "wrdata_rc.txt")
    power = measure.average_power(data["time"], data["i(vdd)"], 1.8, 50e-9, 150e-9)
    assert power == pytest.approx(3.24e-3, rel=1e-6)


@pytest.mark.parametrize("t, i, vdd, start, stop", [
    ([], [], 1.8, 0, 1),
    ([0, 1, 2], [1, 1], 1.8, 0, 1),
    ([0, 1, 2], [1, 1, 1], [1.8, 1.8], 0, 1),
    ([0, 1, 2], [1, np.inf, 1], 1.8, 0, 1),
    ([0, 1, 2], [1, 1, 1], np.nan, 0, 1),
    ([0, 1, 2], [1, 1, 1], 1.8, 1, 1),
    ([0, 1, 2], [1, 1, 1], 1.8, 1, 0.5),
    ([0, 1, 2], [1, 1, 1], 1.8, -1, 1),
    ([0, 1, 2], [1, 1, 1], 1.8, 0, 3),
])
def test_average_power_bad_input(t, i, vdd, start, stop):
    with pytest.raises(ValueError):
        measure.average_power(t, i, vdd, start, stop)


# ------------------------------------------------------------------------------
# Spurs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("beta", [0.004, 0.02])
def test_spur_limit_cycle_tone(beta):
    edges = fm_edges([(F_LIMIT, beta, 0.4)])
    expected = 20 * math.log10(2 / beta)
    assert measure.spur_rejection_db(edges, F_DRIVE) == pytest.approx(expected, abs=0.02)


def test_spur_slowest_tone_one_period():
    edges = fm_edges([(F_DRIVE / 32, 0.01, 1.1)])
    levels = measure.spur_levels_dbc(edges, F_DRIVE)
    assert levels[32] == pytest.approx(20 * math.log10(0.005), abs=0.02)
    assert max(level for n, level in levels.items() if n != 32) < levels[32] - 60


def test_spur_off_bin_carrier():
    edges = fm_edges([(F_LIMIT, 0.01, 0.0)], f_carrier=F_DCO * (1 + 500e-6))
    assert measure.spur_rejection_db(edges, F_DRIVE) == pytest.approx(
        20 * math.log10(200), abs=0.05)


@pytest.mark.parametrize("order", [0, 1])
def test_spur_worst_of_two(order):
    tones = [(F_DRIVE / 2, 0.02, 0.3), (F_DRIVE / 16, 0.005, 2.0)]
    if order:
        tones = [(F_DRIVE / 2, 0.005, 0.3), (F_DRIVE / 16, 0.02, 2.0)]
    edges = fm_edges(tones)
    levels = measure.spur_levels_dbc(edges, F_DRIVE)
    loud, quiet = (2, 16) if order == 0 else (16, 2)
    assert levels[loud] == pytest.approx(20 * math.log10(0.01), abs=0.02)
    assert levels[quiet] == pytest.approx(20 * math.log10(0.0025), abs=0.02)
    assert measure.spur_rejection_db(edges, F_DRIVE) == pytest.approx(40.0, abs=0.02)


def test_spur_clean_clock():
    assert measure.spur_rejection_db(fm_edges([]), F_DRIVE) > 150


@pytest.mark.parametrize("edges, f_drive, submultiples", [
    ([], F_DRIVE, (1,)),
    (fm_edges([], count=513), F_DRIVE, (1, 2, 4, 8, 16, 32)),
    (np.delete(fm_edges([]), 500), F_DRIVE, (1, 2, 4, 8, 16, 32)),
    (np.insert(fm_edges([]), 500, 500.5 * T_DCO + 3.1e-9), F_DRIVE, (1,)),
    (fm_edges([])[::-1], F_DRIVE, (1,)),
    (np.where(np.arange(SPUR_EDGES) == 9, np.nan, fm_edges([])), F_DRIVE, (1,)),
    (fm_edges([]), -F_DRIVE, (1,)),
    (fm_edges([]), F_DCO, (1,)),
    (fm_edges([]), F_DRIVE, ()),
    (fm_edges([]), F_DRIVE, (0, 2)),
    (fm_edges([]), F_DRIVE, (1.5,)),
])
def test_spur_bad_input(edges, f_drive, submultiples):
    with pytest.raises(ValueError):
        measure.spur_rejection_db(edges, f_drive, submultiples)


# ------------------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------------------

def acquisition_trace(length=60):
    """Gear 1 from update 5, and a limit cycle of 440 and 441 from update 10."""
    gears = [32, 16, 8, 4, 2] + [1] * (length - 5)
    codes = [512, 480, 464, 456, 452, 446, 436, 432, 429, 426] + [
        440 + k % 2 for k in range(length - 10)]
    return np.array(codes), np.array(gears)


def test_lock_after_known_update():
    codes, gears = acquisition_trace()
    assert measure.lock_from_trace(codes, gears) == (True, 10 + 15)
    codes[5:10] = 440
    assert measure.lock_from_trace(codes, gears) == (True, 5 + 15)


def test_lock_tolerance_edge():
    codes = np.full(40, 600)
    gears = np.ones(40)
    codes[12] = 606
    assert measure.lock_from_trace(codes, gears) == (True, 15)
    codes[12] = 607
    assert measure.lock_from_trace(codes, gears) == (True, 13 + 15)
    codes[12] = 593
    assert measure.lock_from_trace(codes, gears) == (True, 13 + 15)


def test_lock_needs_gear_one():
    codes = np.full(40, 600)
    gears = np.full(40, 2)
    assert measure.lock_from_trace(codes, gears) == (False, None)
    gears[10:] = 1
    assert measure.lock_from_trace(codes, gears) == (True, 25)
    gears[:] = 1
    gears[8] = 8
    assert measure.lock_from_trace(codes, gears) == (True, 9 + 15)


def test_lock_drifting_code():
    codes = 500 + np.arange(80)
    assert measure.lock_from_trace(codes, np.ones(80)) == (False, None)
    assert measure.lock_from_trace(codes // 3, np.ones(80), tolerance=4) == (False, None)
    assert measure.lock_from_trace(codes // 3, np.ones(80), tolerance=5) == (True, 15)


def test_held_lock():
    codes, gears = acquisition_trace()
    locked, index = measure.lock_from_trace(codes, gears)
    assert locked and codes[index] == 441
    assert measure.held_lock(codes, gears, index, 16)
    codes[index + 16] = 447
    assert measure.held_lock(codes, gears, index, 16)
    codes[index + 16] = 448
    assert not measure.held_lock(codes, gears, index, 16)
    assert measure.held_lock(codes, gears, index, 15)
    codes[index + 16] = 440
    gears[index + 3] = 8
    assert not measure.held_lock(codes, gears, index, 16)


@pytest.mark.parametrize("codes, gears, window", [
    ([], [], 16),
    (np.full(10, 500), np.ones(10), 16),
    (np.full(20, 500), np.ones(19), 16),
    (np.where(np.arange(20) == 3, np.nan, 500), np.ones(20), 16),
    (np.full(20, 500), np.ones(20), 0),
])
def test_lock_bad_input(codes, gears, window):
    with pytest.raises(ValueError):
        measure.lock_from_trace(codes, gears, window=window)


@pytest.mark.parametrize("start, count", [(30, 30), (-1, 4), (0, 0), (2.5, 4)])
def test_held_lock_bad_input(start, count):
    with pytest.raises(ValueError):
        measure.held_lock(np.full(40, 500), np.ones(40), start, count)


# ------------------------------------------------------------------------------
# Output spectrum around the carrier
# ------------------------------------------------------------------------------

RECORD_CYCLES = 256               # eight drive cycles of the output clock
BIN = F_DCO / RECORD_CYCLES       # 109.375 kHz


def pm_clock(tones, rise=100e-12, high=1.8, margin=3):
    """Piecewise-linear clock whose phase carries beta*sin(2*pi*f*t) for each
    (f, beta) in tones, with linear edges RISE wide, over RECORD_CYCLES
    periods from its rising edge at t = 0 plus MARGIN periods either side."""
    halves = np.arange(-2 * margin, 2 * (RECORD_CYCLES + margin) + 1, dtype=float)
    times = halves / (2 * F_DCO)
    for _ in range(8):
        phase = sum(beta * np.sin(2 * np.pi * f * times) for f, beta in tones)
        times = (halves / 2 - phase / (2 * np.pi)) / F_DCO
    rising = (halves.astype(int) % 2) == 0
    t = np.ravel(np.column_stack((times - rise / 2, times + rise / 2)))
    v = np.ravel(np.column_stack((np.where(rising, 0, high), np.where(rising, high, 0))))
    return t, v


def expected_dbc(beta):
    from scipy.special import jv
    return 20 * math.log10(jv(1, beta) / jv(0, beta))


def test_fourier_of_a_sine():
    t = np.linspace(0, 10 / F_DCO, 20001)
    v = 0.7 * np.cos(2 * np.pi * F_DCO * t)
    line = measure.fourier(t, v, [F_DCO, 2 * F_DCO])
    assert abs(line[0]) == pytest.approx(0.7 / 2 * t[-1], rel=1e-6)
    assert abs(line[1]) < 1e-6 * abs(line[0])


@pytest.mark.parametrize("beta", [0.003, 0.02])
def test_sideband_pm_tone_at_drive_rate(beta):
    t, v = pm_clock([(8 * BIN, beta)])
    levels = measure.sideband_levels_dbc(t, v, 0.0, RECORD_CYCLES / F_DCO, RECORD_CYCLES,
                                         [1, 2, 4, 8])
    assert levels[8] == pytest.approx(expected_dbc(beta), abs=0.2)
    assert max(levels[1], levels[2], levels[4]) < expected_dbc(beta) - 30


def test_sideband_fm_tone_at_limit_cycle():
    # 3 kHz peak deviation at 218.75 kHz: beta = deviation / rate
    deviation, rate = 3e3, 2 * BIN
    t, v = pm_clock([(rate, deviation / rate)])
    levels = measure.sideband_levels_dbc(t, v, 0.0, RECORD_CYCLES / F_DCO, RECORD_CYCLES,
                                         [1, 2, 4, 8])
    assert levels[2] == pytest.approx(expected_dbc(deviation / rate), abs=0.2)


@pytest.mark.parametrize("strong, weak", [(1, 4), (4, 1)])
def test_sideband_two_tones_both_orders(strong, weak):
    t, v = pm_clock([(strong * BIN, 0.02), (weak * BIN, 0.002)])
    levels = measure.sideband_levels_dbc(t, v, 0.0, RECORD_CYCLES / F_DCO, RECORD_CYCLES,
                                         [1, 2, 4, 8])
    assert max(levels, key=levels.get) == strong
    assert levels[strong] == pytest.approx(expected_dbc(0.02), abs=0.3)
    assert levels[weak] == pytest.approx(expected_dbc(0.002), abs=0.5)


def test_sideband_clean_carrier():
    t, v = pm_clock([])
    levels = measure.sideband_levels_dbc(t, v, 0.0, RECORD_CYCLES / F_DCO, RECORD_CYCLES,
                                         [1, 2, 4, 8])
    assert max(levels.values()) < -100


def test_sideband_wrong_cycle_count_fails():
    # the record holds 257 periods, not the 256 it is said to hold
    t, v = pm_clock([])
    with pytest.raises(ValueError):
        measure.sideband_levels_dbc(t * 256 / 257, v, 0.0, RECORD_CYCLES / F_DCO,
                                    RECORD_CYCLES, [1, 2, 4, 8])


@pytest.mark.parametrize("damage", ["nan", "order", "window", "flat", "offset", "short"])
def test_sideband_garbled(damage):
    t, v = pm_clock([])
    start, stop, cycles, offsets = 0.0, RECORD_CYCLES / F_DCO, RECORD_CYCLES, [1, 2, 4, 8]
    if damage == "nan":
        v = v.copy()
        v[100] = np.nan
    elif damage == "order":
        t = t[::-1]
    elif damage == "window":
        stop = t[-1] + 1e-9
    elif damage == "flat":
        v = np.full_like(v, 0.9)
    elif damage == "offset":
        offsets = [256]
    elif damage == "short":
        t, v = t[:1], v[:1]
    with pytest.raises(ValueError):
        measure.sideband_levels_dbc(t, v, start, stop, cycles, offsets)


# ------------------------------------------------------------------------------
# Events within drive cycles
# ------------------------------------------------------------------------------

def test_counts_per_cycle():
    counts = measure.counts_per_cycle([0.5, 1.5, 1.7, 2.0, 3.5], [0.0, 1.0, 2.0, 3.0])
    assert list(counts) == [1, 2, 1]


@pytest.mark.parametrize("events, bounds", [([0.5, np.nan], [0.0, 1.0]),
                                            ([0.5], [1.0, 0.0]), ([0.5], [0.0])])
def test_counts_per_cycle_garbled(events, bounds):
    with pytest.raises(ValueError):
        measure.counts_per_cycle(events, bounds)


def test_event_in_cycle():
    assert measure.event_in_cycle([0.2, 1.4, 2.6], 1.0, 2.0) == 1.4
    with pytest.raises(ValueError):
        measure.event_in_cycle([0.2, 2.6], 1.0, 2.0)
    with pytest.raises(ValueError):
        measure.event_in_cycle([1.2, 1.6], 1.0, 2.0)


def test_first_after():
    assert measure.first_after([2.6, 1.4, 1.7, 0.2], 1.0, 2.0) == 1.4
    with pytest.raises(ValueError):
        measure.first_after([0.2, 2.6], 1.0, 2.0)
