# ==============================================================================
# test_ring.py     known-answer tests of the ring measurements
# ==============================================================================

import math

import numpy as np
import pytest

from luzrc import ring

F_RING = 28e6
T_RING = 1 / F_RING
VDD    = 1.8
LOW    = 0.2 * VDD
HIGH   = 0.8 * VDD


def phase_record(offsets, cycles=6, step=20e-12, swing=VDD, start=0.0):
    """Eight trapezoid phases, ph_k delayed by k*T/8 plus offsets[k]."""
    t = np.arange(0, cycles * T_RING, step)
    waves = {"time": t}
    rise = 100e-12 * F_RING
    for k in range(8):
        phase = ((t - start - k * T_RING / 8 - offsets[k]) * F_RING) % 1.0
        v = np.interp(phase, [0, rise, 0.5, 0.5 + rise, 1.0], [0, swing, swing, 0, 0])
        waves[f"ph{k}"] = np.where(t < start, 0.0, v)
    return waves


# ------------------------------------------------------------------------------
# Full-swing cycles
# ------------------------------------------------------------------------------

def test_cycles_sine_known_count():
    t = np.linspace(0, 1e-6, 200001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * F_RING * t)
    # 28 MHz over 0.5 us is 14 cycles
    assert ring.full_swing_cycles(t, v, LOW, HIGH, 0.5e-6, 1.0e-6) == 14
    # the first rise starts at mid-swing, so it is no full swing
    assert ring.full_swing_cycles(t, v, LOW, HIGH, 0.0, 1.0e-6) == 27


def test_cycles_half_frequency_halves_count():
    t = np.linspace(0, 1e-6, 200001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * F_RING / 2 * t)
    assert ring.full_swing_cycles(t, v, LOW, HIGH, 0.5e-6, 1.0e-6) == 7


def test_cycles_latched_and_small_swing_read_zero():
    t = np.linspace(0, 1e-6, 20001)
    assert ring.full_swing_cycles(t, np.full(t.size, VDD), LOW, HIGH, 0.5e-6, 1e-6) == 0
    assert ring.full_swing_cycles(t, np.zeros(t.size), LOW, HIGH, 0.5e-6, 1e-6) == 0
    ripple = 0.9 + 0.4 * np.sin(2 * np.pi * F_RING * t)
    assert ring.full_swing_cycles(t, ripple, LOW, HIGH, 0.5e-6, 1e-6) == 0


def test_cycles_ripple_on_high_threshold_counts_once():
    t = np.linspace(0, 100e-9, 10001)
    v = np.interp(t, [0, 10e-9, 20e-9, 30e-9, 40e-9, 50e-9, 100e-9],
                  [0, 1.5, 1.4, 1.5, 1.4, 1.6, 1.6])
    assert ring.full_swing_cycles(t, v, LOW, HIGH, 0, 100e-9) == 1


def test_cycles_start_late_in_window():
    waves = phase_record([0.0] * 8, cycles=20, start=15 * T_RING)
    counts = [ring.full_swing_cycles(waves["time"], waves[f"ph{k}"], LOW, HIGH,
                                     10 * T_RING, waves["time"][-1]) for k in range(8)]
    assert min(counts) in (4, 5)
    assert ring.fewest_cycles(waves, LOW, HIGH, 10 * T_RING, waves["time"][-1]) == min(counts)


def test_fewest_cycles_picks_the_stuck_phase_in_either_order():
    waves = phase_record([0.0] * 8, cycles=10)
    window = (2 * T_RING, waves["time"][-1])
    assert ring.fewest_cycles(waves, LOW, HIGH, *window) >= 7
    for stuck in ("ph0", "ph7"):
        broken = dict(waves)
        broken[stuck] = np.full(waves["time"].size, VDD)
        assert ring.fewest_cycles(broken, LOW, HIGH, *window) == 0


@pytest.mark.parametrize("args", [
    ([0, 1e-9], [0.0], LOW, HIGH, 0, 1e-9),
    ([0, 1e-9, 2e-9], [0.0, math.nan, 1.0], LOW, HIGH, 0, 2e-9),
    ([0, 2e-9, 1e-9], [0.0, 1.8, 0.0], LOW, HIGH, 0, 1e-9),
    ([0, 1e-9, 2e-9], [0.0, 1.8, 0.0], HIGH, LOW, 0, 2e-9),
    ([0, 1e-9, 2e-9], [0.0, 1.8, 0.0], LOW, HIGH, 2e-9, 1e-9),
    ([0, 1e-9, 2e-9], [0.0, 1.8, 0.0], LOW, HIGH, 0, 3e-9),
    ([0, 1e-9, 2e-9], ["a", "b", "c"], LOW, HIGH, 0, 2e-9),
])
def test_cycles_garbled_input_fails(args):
    with pytest.raises(ValueError):
        ring.full_swing_cycles(*args)


def test_fewest_cycles_missing_phase_fails():
    waves = phase_record([0.0] * 8)
    del waves["ph3"]
    with pytest.raises(ValueError):
        ring.fewest_cycles(waves, LOW, HIGH, 0, 2 * T_RING)
    with pytest.raises(ValueError):
        ring.fewest_cycles({"ph0": np.zeros(3)}, LOW, HIGH, 0, 1e-9)


# ------------------------------------------------------------------------------
# Phase spacing
# ------------------------------------------------------------------------------

def test_spacing_even_phases_read_zero():
    waves = phase_record([0.0] * 8)
    edges = ring.phase_edges(waves, VDD / 2, 0, waves["time"][-1])
    worst, period = ring.spacing_error(edges)
    assert period == pytest.approx(T_RING, rel=1e-6)
    assert worst == pytest.approx(0, abs=0.05e-12)


@pytest.mark.parametrize("late", [0, 3, 7])
def test_spacing_one_late_phase(late):
    offsets = [0.0] * 8
    offsets[late] = 12e-12
    waves = phase_record(offsets)
    worst, period = ring.spacing_error(ring.phase_edges(waves, VDD / 2, 0, waves["time"][-1]))
    assert period == pytest.approx(T_RING, rel=1e-6)
    assert worst == pytest.approx(12e-12, abs=0.1e-12)


def test_spacing_picks_worst_in_either_order():
    first = [0.0, 4e-12, 0, 0, 0, -9e-12, 0, 0]
    second = [0.0, -9e-12, 0, 0, 0, 4e-12, 0, 0]
    for offsets in (first, second):
        waves = phase_record(offsets)
        worst, _ = ring.spacing_error(ring.phase_edges(waves, VDD / 2, 0, waves["time"][-1]))
        assert worst == pytest.approx(9e-12, abs=0.1e-12)


def test_spacing_pairs_cancel_alternate_cycle_offset():
    waves = phase_record([0.0] * 8, cycles=6)
    t = waves["time"]
    # ph0 3 ps late on every other cycle, as a divider's alternate load would make it
    cycle = np.floor(t * F_RING).astype(int)
    shift = np.where(cycle % 2 == 1, 3e-12, 0.0)
    late = phase_record([3e-12] + [0.0] * 7, cycles=6)["ph0"]
    waves["ph0"] = np.where(shift > 0, late, waves["ph0"])
    edges = ring.phase_edges(waves, VDD / 2, 0, t[-1])
    paired, _ = ring.spacing_error(edges, pairs=True)
    single, _ = ring.spacing_error(edges)
    # five cycles: the odd one out biases the plain mean to 1.8 ps
    assert len(edges[0]) == 6
    assert paired == pytest.approx(1.5e-12, abs=0.1e-12)
    assert single == pytest.approx(1.8e-12, abs=0.1e-12)


def test_spacing_swapped_phases_fail_or_read_large():
    waves = phase_record([0.0] * 8)
    waves["ph2"], waves["ph3"] = waves["ph3"], waves["ph2"]
    try:
        worst, _ = ring.spacing_error(ring.phase_edges(waves, VDD / 2, 0, waves["time"][-1]))
    except ValueError:
        return
    assert worst > T_RING / 16


def test_spacing_inverted_phase_reads_large():
    offsets = [0.0] * 8
    offsets[4] = T_RING / 2
    waves = phase_record(offsets)
    with pytest.raises(ValueError):
        ring.spacing_error(ring.phase_edges(waves, VDD / 2, 0, waves["time"][-1]))


def test_spacing_missing_or_stuck_phase_fails():
    waves = phase_record([0.0] * 8)
    edges = ring.phase_edges(waves, VDD / 2, 0, waves["time"][-1])
    with pytest.raises(ValueError):
        ring.spacing_error(edges[:7])
    stuck = list(edges)
    stuck[5] = np.array([])
    with pytest.raises(ValueError):
        ring.spacing_error(stuck)
    with pytest.raises(ValueError):
        ring.spacing_error([edges[0][:1]] + edges[1:])


# ------------------------------------------------------------------------------
# Step halving
# ------------------------------------------------------------------------------

def test_step_share_known_answer_both_directions():
    assert ring.step_share(6.0, 6.2, 10.0) == pytest.approx(0.05)
    assert ring.step_share(6.0, 5.8, 10.0) == pytest.approx(0.05)
    assert ring.step_share(6.0, 6.8, 10.0) == pytest.approx(0.2)


def test_step_share_over_limit_fails_the_row():
    assert ring.step_share(10.0, 10.0, 10.0) == math.inf
    assert ring.step_share(12.0, 11.0, 10.0) == math.inf


@pytest.mark.parametrize("args", [(None, 1.0, 10.0), ("x", 1.0, 10.0), (1.0, math.nan, 10.0)])
def test_step_share_garbled_fails(args):
    with pytest.raises(ValueError):
        ring.step_share(*args)


# ------------------------------------------------------------------------------
# Settled window
# ------------------------------------------------------------------------------

def test_settled_window_skips_settling_cycles():
    edges = np.arange(8) * T_RING + 3e-9
    first, last = ring.settled_window(edges, 3, 2)
    assert first == pytest.approx(3e-9 + 3 * T_RING - T_RING / 16)
    assert last == pytest.approx(3e-9 + 5 * T_RING + T_RING / 16)
    waves = phase_record([0.0] * 8, cycles=8)
    window = ring.settled_window(ring.phase_edges(waves, VDD / 2, 0, waves["time"][-1])[0], 3, 2)
    worst, period = ring.spacing_error(ring.phase_edges(waves, VDD / 2, *window), pairs=True)
    assert period == pytest.approx(T_RING, rel=1e-6)
    assert worst == pytest.approx(0, abs=0.05e-12)


@pytest.mark.parametrize("args", [
    (np.arange(5) * T_RING, 3, 2),
    (np.arange(8) * T_RING, -1, 2),
    (np.arange(8) * T_RING, 1, 0),
    (np.arange(8) * T_RING, 1.5, 2),
    (np.array([0.0, 2 * T_RING, T_RING, 3 * T_RING, 4 * T_RING]), 1, 2),
])
def test_settled_window_short_or_garbled_fails(args):
    with pytest.raises(ValueError):
        ring.settled_window(*args)


# ------------------------------------------------------------------------------
# Saved state
# ------------------------------------------------------------------------------

def raw_file(path, names, rows, points=None):
    count = len(rows) if points is None else points
    header = ["Title: * state", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
    return path


def test_final_state_reads_last_point(tmp_path):
    names = ["time", "v(xdco.xring.op0)", "v(ph0)", "i(vdco)"]
    path = raw_file(tmp_path / "state.raw", names, [[0.0, 0.1, 0.2, 1e-4],
                                                    [1e-9, 1.5, 0.3, 2e-4]])
    assert ring.final_state(path) == {"xdco.xring.op0": 1.5, "ph0": 0.3}


def test_final_state_cut_short_or_wrong_fails(tmp_path):
    names = ["time", "v(ph0)"]
    with pytest.raises(ValueError):
        ring.final_state(raw_file(tmp_path / "short.raw", names, [[0.0, 0.1]], points=2))
    with pytest.raises(ValueError):
        ring.final_state(raw_file(tmp_path / "nan.raw", names, [[0.0, math.nan]]))
    text = tmp_path / "text.raw"
    text.write_text("Title: * state\nValues:\n 0 0.0\n")
    with pytest.raises(ValueError):
        ring.final_state(text)
    with pytest.raises(ValueError):
        ring.final_state(tmp_path / "missing.raw")
