# ==============================================================================
# test_dtc.py     known-answer tests of the DTC figures
# ==============================================================================

import math

import numpy as np
import pytest

from bench_loader import load_bench
from luzrc import dtc

STEP = 70e-12
D0   = 6e-9


def straight(step=STEP):
    return D0 + step * np.arange(dtc.CODES)


# ------------------------------------------------------------------------------
# Code transfer
# ------------------------------------------------------------------------------

def test_transfer_of_a_straight_line():
    line = dtc.transfer(straight())
    assert line["step"] == pytest.approx(STEP, rel=1e-9)
    assert line["fullscale"] == pytest.approx(64 * STEP, rel=1e-9)
    assert line["inl"] == pytest.approx(0, abs=1e-9)
    assert line["dnl"] == pytest.approx(0, abs=1e-9)


def test_transfer_finds_a_bow():
    codes = np.arange(dtc.CODES)
    bow = 0.2 * STEP * np.sin(np.pi * codes / 63)
    line = dtc.transfer(straight() + bow)
    assert line["inl"] == pytest.approx(0.2, rel=1e-3)
    assert line["step"] == pytest.approx(STEP, rel=1e-9)


def test_transfer_finds_a_wide_code():
    delays = straight()
    delays[32:] += 0.5 * STEP
    line = dtc.transfer(delays)
    assert line["dnl"] > 0.45
    assert line["inl"] > 0.2


def test_transfer_rejects_a_swapped_code():
    delays = straight()
    delays[[10, 11]] = delays[[11, 10]]
    with pytest.raises(ValueError, match="monotonic"):
        dtc.transfer(delays)


@pytest.mark.parametrize("delays", [straight()[:63], list(straight()[:-1]) + [math.nan], "late", None])
def test_transfer_rejects_garbled_input(delays):
    with pytest.raises(ValueError):
        dtc.transfer(delays)


# ------------------------------------------------------------------------------
# Gain trim
# ------------------------------------------------------------------------------

def test_trim_room_from_either_end():
    assert dtc.trim_room_pct(63.5) == pytest.approx(50)
    assert dtc.trim_room_pct(5) == pytest.approx(5 / 127 * 100)
    assert dtc.trim_room_pct(122) == pytest.approx(5 / 127 * 100)
    assert dtc.trim_room_pct(4) < 4


def test_trim_room_outside_the_range_is_negative():
    assert dtc.trim_room_pct(-12.7) == pytest.approx(-10)
    assert dtc.trim_room_pct(139.7) == pytest.approx(-10)
    with pytest.raises(ValueError):
        dtc.trim_room_pct("x")


def test_trim_line_extrapolates_both_ways():
    assert dtc.trim_line([0, 127], [4.0e-9, 5.0e-9], 4.5e-9) == pytest.approx(63.5)
    assert dtc.trim_line([0, 127], [4.0e-9, 5.0e-9], 3.9e-9) == pytest.approx(-12.7)
    assert dtc.trim_line([0, 127], [4.0e-9, 5.0e-9], 5.1e-9) == pytest.approx(139.7)
    with pytest.raises(ValueError):
        dtc.trim_line([0, 127], [5.0e-9, 4.0e-9], 4.5e-9)
    with pytest.raises(ValueError):
        dtc.trim_line([0], [4.0e-9], 4.5e-9)


# ------------------------------------------------------------------------------
# Tracking
# ------------------------------------------------------------------------------

def test_tracking_takes_the_worst_end_in_both_orders():
    assert dtc.tracking_pct({-40.0: 1.002, 27.0: 1.0, 85.0: 0.995}) == pytest.approx(0.5)
    assert dtc.tracking_pct({-40.0: 0.995, 27.0: 1.0, 85.0: 1.002}) == pytest.approx(0.5)


def test_tracking_is_relative_to_the_trim_temperature():
    assert dtc.tracking_pct({-40.0: 1.1, 27.0: 1.1, 85.0: 1.1}) == pytest.approx(0)
    assert dtc.tracking_pct({-40.0: 0.9, 27.0: 0.9, 85.0: 0.9045}) == pytest.approx(0.5)


def test_tracking_without_the_trim_temperature_fails():
    with pytest.raises(ValueError):
        dtc.tracking_pct({-40.0: 1.0, 85.0: 1.0})
    with pytest.raises(ValueError):
        dtc.tracking_pct({27.0: 1.0})
    with pytest.raises(ValueError):
        dtc.tracking_pct({27.0: 1.0, 85.0: "x"})


# ------------------------------------------------------------------------------
# Time step
# ------------------------------------------------------------------------------

def test_halving_within_a_tenth_of_the_margin():
    assert dtc.halving_ok(0.10, 0.104, high=0.15)
    assert not dtc.halving_ok(0.10, 0.106, high=0.15)
    assert not dtc.halving_ok(0.10, 0.094, high=0.15)
    assert dtc.halving_ok(20.0, 18.5, low=4.0)
    assert not dtc.halving_ok(20.0, 18.3, low=4.0)


def test_halving_of_a_failing_figure_uses_its_distance_to_the_limit():
    assert dtc.halving_ok(0.2, 0.204, high=0.15)
    assert not dtc.halving_ok(0.2, 0.21, high=0.15)
    assert not dtc.halving_ok(3.0, 3.2, low=4.0)
    assert not dtc.halving_ok(0.15, 0.15, high=0.15)


def test_halving_needs_numbers_and_a_limit():
    with pytest.raises(ValueError):
        dtc.halving_ok(0.1, 0.1)
    with pytest.raises(ValueError):
        dtc.halving_ok(None, 0.1, high=0.15)


# ------------------------------------------------------------------------------
# Run window
# ------------------------------------------------------------------------------

def test_window_stretches_the_expected_delay():
    assert dtc.window(10e-9, 17.857e-9, 1.1, 0.5e-9) == pytest.approx(11.5e-9)
    assert dtc.window(10e-9, 17.857e-9, 1.0, 0.0) == pytest.approx(10e-9)


def test_window_never_passes_the_edge_high_time():
    assert dtc.window(16.5e-9, 17.857e-9, 1.1, 0.5e-9) == pytest.approx(17.857e-9)


@pytest.mark.parametrize("arguments", [(0.0, 17.857e-9, 1.1, 0.5e-9), (10e-9, 17.857e-9, 0.9, 0.5e-9),
                                       (10e-9, 17.857e-9, 1.1, -0.5e-9), (10e-9, 0.0, 1.1, 0.5e-9),
                                       (math.nan, 17.857e-9, 1.1, 0.5e-9), ("late", 17.857e-9, 1.1, 0.5e-9)])
def test_window_rejects_a_bad_estimate(arguments):
    with pytest.raises(ValueError):
        dtc.window(*arguments)


# ------------------------------------------------------------------------------
# Deck supplies
# ------------------------------------------------------------------------------

def _bench():
    return load_bench("dtc")


def _unsourced_rails(text):
    sources = {line.split()[1] for line in text.splitlines() if line.startswith("V")}
    rails = set()
    for line in text.splitlines():
        if line.startswith("X") and line.rstrip().endswith("sky130_fd_sc_hd__inv_2"):
            rails.update(line.split()[3:5])
    return rails - sources - {"0"}


def test_every_inverter_rail_of_the_deck_has_a_source():
    from types import SimpleNamespace
    bench = _bench()
    text = bench.dtc_text(SimpleNamespace(vdd=1.8), 9, 636, (0, 0, 64))
    assert _unsourced_rails(text) == set()


def test_a_deck_without_the_code_rail_source_is_found():
    from types import SimpleNamespace
    bench = _bench()
    text = bench.dtc_text(SimpleNamespace(vdd=1.8), 9, 636, (0, 0, 64))
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("Vload"))
    assert _unsourced_rails(broken) == {"vload"}
