# ==============================================================================
# test_dco.py     known-answer tests of the DCO and band plan arithmetic
# ==============================================================================

import importlib.util
import math
from pathlib import Path

import pytest

from luzrc import dco
from luzrc.ngspice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("band_bench", ROOT / "benches" / "band.py")
band = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(band)

F = dco.TARGET_HZ


# ------------------------------------------------------------------------------
# fine_for and margin_pct
# ------------------------------------------------------------------------------

def test_fine_for_known_answer():
    assert dco.fine_for(27e6, 29e6, 28e6) == pytest.approx(511.5)
    assert dco.fine_for(27e6, 29e6, 27.5e6, 100, 300) == pytest.approx(150)
    assert dco.fine_for(27e6, 29e6, 30e6, 0, 100) == pytest.approx(150)


@pytest.mark.parametrize("args", [(29e6, 27e6, 28e6), (28e6, 28e6, 28e6)])
def test_fine_for_falling_range_fails(args):
    with pytest.raises(SpiceError):
        dco.fine_for(*args)


@pytest.mark.parametrize("args", [(float("nan"), 29e6, 28e6), (27e6, None, 28e6),
                                  (-1.0, 29e6, 28e6), (27e6, 29e6, 28e6, 5, 5)])
def test_fine_for_garbled_input_fails(args):
    with pytest.raises(ValueError):
        dco.fine_for(*args)


def test_margin_pct_known_answer():
    assert dco.margin_pct(27e6, 29.4e6) == pytest.approx(100 / 28)
    assert dco.margin_pct(27.72e6, 30e6) == pytest.approx(1.0)
    assert dco.margin_pct(28.28e6, 30e6) == pytest.approx(-1.0)


@pytest.mark.parametrize("args", [(29e6, 27e6), (27e6, float("inf")), (0.0, 29e6), ("27e6", 29e6)])
def test_margin_pct_garbled_input_fails(args):
    with pytest.raises((ValueError, TypeError)):
        dco.margin_pct(*args)


# ------------------------------------------------------------------------------
# best_band and overlap_pct
# ------------------------------------------------------------------------------

ENDS = {(4, 27.0): (26.0e6, 28.2e6), (5, 27.0): (26.9e6, 29.1e6), (6, 27.0): (27.8e6, 30.0e6)}


def test_best_band_known_answer():
    assert dco.best_band(ENDS, 27.0) == 5


def test_best_band_either_order():
    order = {key: ENDS[key] for key in reversed(list(ENDS))}
    assert dco.best_band(order, 27.0) == 5
    lopsided = {(4, 27.0): (27.0e6, 29.4e6), (5, 27.0): (27.9e6, 30.3e6)}
    assert dco.best_band(lopsided, 27.0) == 4
    swapped = {(4, 27.0): (25.8e6, 28.2e6), (5, 27.0): (26.6e6, 29.0e6)}
    assert dco.best_band(swapped, 27.0) == 5


def test_best_band_needs_the_temperature():
    with pytest.raises(ValueError):
        dco.best_band(ENDS, 85.0)


def test_overlap_known_answer():
    # band 5 starts 1.3 MHz under band 4's top, of a 2.2 MHz range
    assert dco.overlap_pct(ENDS, [4, 5], 27.0) == pytest.approx(1.3 / 2.2 * 100)
    assert dco.overlap_pct(ENDS, [4, 5, 6], 27.0) == pytest.approx(1.3 / 2.2 * 100)


def test_overlap_takes_the_worst_pair_in_either_place():
    tight_low = dict(ENDS)
    tight_low[5, 27.0] = (27.9e6, 30.1e6)
    tight_low[6, 27.0] = (28.1e6, 31.0e6)
    tight_high = dict(ENDS)
    tight_high[6, 27.0] = (28.9e6, 31.1e6)
    assert dco.overlap_pct(tight_low, [4, 5, 6], 27.0) == pytest.approx(0.3 / 2.2 * 100)
    assert dco.overlap_pct(tight_high, [4, 5, 6], 27.0) == pytest.approx(0.2 / 2.2 * 100)


def test_overlap_refuses_a_falling_band_order():
    falling = {(4, 27.0): (27.8e6, 30.0e6), (5, 27.0): (26.0e6, 28.2e6)}
    with pytest.raises(ValueError):
        dco.overlap_pct(falling, [4, 5], 27.0)
    with pytest.raises(ValueError):
        dco.overlap_pct(ENDS, [5, 4], 27.0)
    with pytest.raises(ValueError):
        dco.overlap_pct(ENDS, [4, 6], 27.0)


@pytest.mark.parametrize("bands", [[4], []])
def test_overlap_needs_two_bands(bands):
    with pytest.raises(ValueError):
        dco.overlap_pct(ENDS, bands, 27.0)


def test_overlap_missing_band_fails():
    with pytest.raises(KeyError):
        dco.overlap_pct(ENDS, [6, 7], 27.0)


# ------------------------------------------------------------------------------
# Curves, codes and accepted bands
# ------------------------------------------------------------------------------

def power_pairs(exponent=0.8, scale=28e6, i0=5e-6):
    return [(i0 * r, scale * r ** exponent) for r in (0.85, 1.0, 1.15)]


def test_curve_known_answer():
    curve = dco.fit_curve(power_pairs())
    assert curve.hz(5e-6) == pytest.approx(28e6, rel=1e-9)
    assert curve.amps(28e6 * 1.1 ** 0.8) == pytest.approx(5.5e-6, rel=1e-9)
    assert curve.exponent(5.3e-6) == pytest.approx(0.8, abs=1e-9)
    assert curve.residual_ppm < 1e-3


def test_curve_in_either_order():
    pairs = power_pairs(0.9)
    assert dco.fit_curve(pairs[::-1]).exponent(5e-6) == pytest.approx(0.9, abs=1e-9)


@pytest.mark.parametrize("pairs", [
    [(5e-6, 28e6)],
    [(4e-6, 29e6), (5e-6, 28e6), (6e-6, 30e6)],
    [(4e-6, 27e6), (4e-6, 28e6), (6e-6, 30e6)],
    [(4e-6, 27e6), (5e-6, float("nan")), (6e-6, 30e6)],
    [(-4e-6, 27e6), (5e-6, 28e6), (6e-6, 30e6)],
])
def test_curve_garbled_input_fails(pairs):
    with pytest.raises(ValueError):
        dco.fit_curve(pairs)


def test_curve_refuses_far_extrapolation():
    curve = dco.fit_curve(power_pairs())
    with pytest.raises(ValueError):
        curve.hz(3e-6)
    with pytest.raises(ValueError):
        curve.amps(60e6)


def test_code_for_known_answer():
    table = {0: 5.0e-6, 512: 5.25e-6, 1023: 5.55e-6}
    assert dco.code_for(table, 5.125e-6) == pytest.approx(256)
    assert dco.code_for(table, 5.40e-6) == pytest.approx(512 + 511 / 2)
    assert dco.code_for(table, 4.9e-6) == pytest.approx(-204.8)


@pytest.mark.parametrize("table", [{0: 5e-6}, {0: 5e-6, 512: 4.9e-6, 1023: 5.5e-6}])
def test_code_for_garbled_table_fails(table):
    with pytest.raises(ValueError):
        dco.code_for(table, 5.2e-6)


def test_accepted_bands_middle_half():
    tables = {band: {0: 1.0 + 0.04 * band, 1023: 1.1 + 0.04 * band} for band in range(8)}
    # 1.25 sits at code 511.5 of band 5, 920 of band 4 and 102 of band 6
    assert dco.accepted_bands(tables, 1.25) == [5]
    assert dco.accepted_bands(tables, 1.26843) == [5, 6]
    assert dco.accepted_bands(tables, 9.0) == []


# ------------------------------------------------------------------------------
# Phase spacing
# ------------------------------------------------------------------------------

def test_spacing_error_known_answer():
    period = 35.7e-9
    edges = [k * period / 8 for k in range(1, 8)]
    assert dco.spacing_error(edges, period) == pytest.approx(0, abs=1e-18)
    edges[2] += 10e-12
    assert dco.spacing_error(edges, period) == pytest.approx(10e-12)


def test_spacing_error_either_end():
    period = 35.7e-9
    first = [k * period / 8 for k in range(1, 8)]
    first[0] -= 12e-12
    last = [k * period / 8 for k in range(1, 8)]
    last[6] -= 12e-12
    assert dco.spacing_error(first, period) == pytest.approx(12e-12)
    assert dco.spacing_error(last, period) == pytest.approx(12e-12)


@pytest.mark.parametrize("edges, period", [
    ([1e-9] * 6, 35e-9),
    ([k * 4e-9 for k in range(7, 0, -1)], 35e-9),
    ([k * 4e-9 for k in range(1, 8)], 0.0),
    ([k * 4e-9 for k in range(1, 7)] + [float("nan")], 35e-9),
])
def test_spacing_error_garbled_input_fails(edges, period):
    with pytest.raises(ValueError):
        dco.spacing_error(edges, period)


# ------------------------------------------------------------------------------
# Band bench arithmetic
# ------------------------------------------------------------------------------

def fake_tables(step=0.035, fine=0.10, drift=None):
    """Control current tables in which band b spans (1 + step*b) .. (1 + step*b)(1 + fine) uA."""
    drift = drift or {27.0: 1.0, -40.0: 1.0, 85.0: 1.0}
    tables = {}
    for temp, scale in drift.items():
        tables[temp] = {}
        for b in range(8):
            base = 1e-6 * (1 + step * b) * scale
            tables[temp][b] = {code: base * (1 + fine * code / 1023) for code in band.TABLE_CODES}
    return tables


def fake_curves(i_28=1.16e-6, exponent=0.83):
    pairs = [(i_28 * r, 28e6 * r ** exponent) for r in (0.75, 1.0, 1.3)]
    curve = dco.fit_curve(pairs)
    return {temp: curve for temp in band.TEMPS}


def test_plan_known_answer():
    result = band.plan(fake_tables(), fake_curves())
    # 1.16 uA: band 3 (1.105 .. 1.2155) at code 511, band 4 (1.14 ..) at code 158
    assert result.accepted == [3]
    assert 2 in result.reachable and 4 in result.reachable
    expected = dco.margin_pct(28e6 * (1.105 / 1.16) ** 0.83, 28e6 * (1.2155 / 1.16) ** 0.83)
    assert result.hold == pytest.approx(expected, rel=1e-6)
    per_code = 1.105e-6 * 0.1 / 1023 / 1.16e-6
    assert result.step_ppm[85.0] == pytest.approx(0.83 * per_code * 1e6, rel=1e-6)


def test_plan_hold_takes_the_worse_end():
    cold = band.plan(fake_tables(drift={27.0: 1.0, -40.0: 0.96, 85.0: 1.0}), fake_curves())
    hot = band.plan(fake_tables(drift={27.0: 1.0, -40.0: 1.0, 85.0: 0.96}), fake_curves())
    assert cold.hold == pytest.approx(hot.hold)
    assert cold.hold < band.plan(fake_tables(), fake_curves()).hold


def test_step_check_shares():
    coarse = {"inside_pct": 2.0, "overlap_pct": 40.0, "hold_margin_pct": 1.0,
              "fine_step_ppm": [80.0, 90.0]}
    same = dict(coarse)
    assert band.step_check(coarse, same) == 0
    moved = dict(coarse, hold_margin_pct=0.95)
    assert band.step_check(coarse, moved) == pytest.approx(0.05)
    near_top = dict(coarse, fine_step_ppm=[80.0, 91.0])
    assert band.step_check(coarse, near_top) == pytest.approx(0.1)
    failing = dict(coarse, inside_pct=0.5)
    assert band.step_check(failing, failing) == math.inf


def test_step_check_refuses_mismatched_figures():
    coarse = {"inside_pct": 2.0, "overlap_pct": 40.0, "hold_margin_pct": 1.0,
              "fine_step_ppm": [80.0, 90.0]}
    with pytest.raises(ValueError):
        band.step_check(coarse, dict(coarse, fine_step_ppm=[80.0]))
    with pytest.raises(KeyError):
        band.step_check(coarse, {"inside_pct": 2.0})


def monotonic_dac(step=1e-9, base=5e-6):
    return {code: base + step * code for code in band.carry_codes()}


def test_carry_dnl_known_answer():
    amps = monotonic_dac()
    dnl = band.carry_dnl(amps)
    assert max(abs(value) for value in dnl.values()) < 1e-9
    # a segment 0.6 step short at 512: every later code loses it
    short = {code: value - (0.6e-9 if code >= 512 else 0) for code, value in amps.items()}
    dnl = band.carry_dnl(short)
    worst = min(dnl, key=dnl.get)
    assert worst == (511, 512)
    assert dnl[worst] == pytest.approx(0.4 * 63 / 62.4 - 1, rel=1e-6)


def test_carry_dnl_finds_a_backward_step_at_either_end():
    for code in (32, 992):
        amps = {c: v - (2e-9 if c >= code else 0) for c, v in monotonic_dac().items()}
        dnl = band.carry_dnl(amps)
        assert min(dnl, key=dnl.get) == (code - 1, code)
        assert dnl[code - 1, code] < -2


def test_carry_dnl_missing_code_fails():
    amps = monotonic_dac()
    del amps[640]
    with pytest.raises(KeyError):
        band.carry_dnl(amps)


def test_setting_ends_names_the_end_of_each_margin():
    cold = band.plan(fake_tables(drift={27.0: 1.0, -40.0: 0.96, 85.0: 1.0}), fake_curves())
    assert band.setting_ends(cold) == [-40.0]
    hot = band.plan(fake_tables(drift={27.0: 1.0, -40.0: 1.0, 85.0: 0.96}), fake_curves())
    assert band.setting_ends(hot) == [85.0]
    even = band.plan(fake_tables(), fake_curves())
    assert band.setting_ends(even) == [-40.0]


def test_setting_ends_takes_both_when_the_margins_split():
    result = band.plan(fake_tables(drift={27.0: 1.0, -40.0: 0.96, 85.0: 1.0}), fake_curves())
    result.overlap = {-40.0: 50.0, 85.0: 30.0}
    assert band.setting_ends(result) == [-40.0, 85.0]


def test_probe_point_takes_the_nearest_table_code():
    tables = fake_tables()[27.0]
    point = band.probe_point(tables, 1.16e-6)
    assert (point.band, point.fine, point.temp) == (3, 512, 27.0)
    low = band.probe_point(tables, 0.5e-6)
    assert (low.band, low.fine) == (0, 256)
    assert band.probe_point(tables, 2e-6).fine == 767


@pytest.mark.parametrize("args", [dict(points=[]), dict(step=0.2e-9), dict(step=0.0),
                                  dict(f_low_hz=[20e6, 21e6]), dict(f_low_hz=-1.0)])
def test_ring_runs_refuses_bad_input_before_running(args):
    call = dict(points=[dco.Point(3, 512, 27.0)], f_low_hz=20e6)
    call.update(args)
    with pytest.raises(ValueError):
        dco.ring_runs(None, call.pop("points"), "band_ring", **call)


def test_widened_shift_adds_the_tolerance_offset_either_way():
    assert band.widened(-50e-6) == pytest.approx(-50e-6 - band.TOLERANCE_SHIFT)
    assert band.widened(40e-6) == pytest.approx(40e-6 + band.TOLERANCE_SHIFT)
    assert abs(band.widened(0.0)) == pytest.approx(band.TOLERANCE_SHIFT)
