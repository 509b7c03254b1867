# ==============================================================================
# test_ldo.py     known-answer tests of the regulator figures
# ==============================================================================

import math

import numpy as np
import pytest

from bench_loader import load_bench
from luzrc import ldo
from luzrc.ngspice import SpiceError

TEMPS = list(ldo.TEMPS)


# ------------------------------------------------------------------------------
# Line move
# ------------------------------------------------------------------------------

def test_line_move_takes_the_larger_end_in_either_order():
    cold, hot = (1.600, 1.6030), (1.600, 1.5955)
    assert ldo.line_move({-40.0: cold, 85.0: hot}) == pytest.approx((4.5, 85.0))
    assert ldo.line_move({85.0: hot, -40.0: cold}) == pytest.approx((4.5, 85.0))
    assert ldo.line_move({-40.0: hot, 85.0: cold}) == pytest.approx((4.5, -40.0))


def test_line_move_fails_a_rail_over_the_limit():
    move, _ = ldo.line_move({-40.0: (1.600, 1.6041), 85.0: (1.600, 1.600)})
    assert move > 4


@pytest.mark.parametrize("table", [{}, {-40.0: (1.6,)}, {-40.0: (1.6, "x")},
                                   {-40.0: (1.6, float("nan"))}])
def test_line_move_refuses_garbled_input(table):
    with pytest.raises(ValueError):
        ldo.line_move(table)


# ------------------------------------------------------------------------------
# Bow over temperature
# ------------------------------------------------------------------------------

def bowed(hot=3e-3, cold=0.5e-3):
    temps = np.array(TEMPS)
    extra = {-40.0: cold, 0.0: -1e-3, 27.0: -0.8e-3, 85.0: hot}
    return temps, 1.6 - 1e-4 * temps + np.array([extra.get(t, 0.0) for t in TEMPS])


def test_bow_is_the_distance_from_the_anchor_line():
    temps, values = bowed()
    assert ldo.bow(temps, values) == pytest.approx((3.0, 85.0))


def test_bow_in_either_order_and_either_end():
    temps, values = bowed()
    assert ldo.bow(temps[::-1], values[::-1]) == pytest.approx((3.0, 85.0))
    temps, values = bowed(hot=0.2e-3, cold=-2.5e-3)
    assert ldo.bow(temps, values) == pytest.approx((2.5, -40.0))


def test_bow_ignores_a_straight_slope():
    temps = np.array(TEMPS)
    assert ldo.bow(temps, 1.6 - 3e-4 * temps)[0] == pytest.approx(0, abs=1e-9)


def test_bow_fails_a_rail_over_the_limit():
    assert ldo.bow(*bowed(hot=2.1e-3))[0] > 2


@pytest.mark.parametrize("temps, values", [
    ([-40, 0, 27, 40, 85], [1.6] * 5),
    ([-40, -30, 40, 85], [1.6] * 4),
    ([-40, -30, -30, 40, 85], [1.6] * 5),
    ([-40, -30, 0, 40, 85], [1.6, 1.6, float("nan"), 1.6, 1.6]),
    ([-40, -30, 0, 40, 85], [1.6] * 6),
    ([-40, -30, 0, 40, 85], ["a"] * 5),
])
def test_bow_refuses_garbled_input(temps, values):
    with pytest.raises(ValueError):
        ldo.bow(temps, values)


# ------------------------------------------------------------------------------
# Settling before the edges
# ------------------------------------------------------------------------------

def test_settle_reads_from_the_third_edge():
    before = [1.6, 1.61, 1.6001, 1.6003, 1.5998, 1.6002]
    assert ldo.settle(before, 1.6) == pytest.approx((0.3, 3))


def test_settle_in_either_order():
    before = [1.6, 1.6, 1.6003, 1.5998, 1.6001, 1.5996]
    assert ldo.settle(before, 1.6) == pytest.approx((0.4, 5))
    before = [1.6, 1.6, 1.5996, 1.6001, 1.5998, 1.6003]
    assert ldo.settle(before, 1.6) == pytest.approx((0.4, 2))


def test_settle_fails_a_rail_over_the_limit():
    assert ldo.settle([1.6, 1.6, 1.6, 1.6006], 1.6)[0] > 0.5


@pytest.mark.parametrize("before, settled", [([1.6, 1.6], 1.6), ([1.6, 1.6, "x"], 1.6),
                                             ([1.6, 1.6, 1.6], None),
                                             ([1.6, 1.6, 1.6], float("inf"))])
def test_settle_refuses_garbled_input(before, settled):
    with pytest.raises(ValueError):
        ldo.settle(before, settled)


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

def loop(delay, gain=1e4, pole=100.0):
    """A one-pole loop with a pure delay: unity gain near gain * pole, and a
    phase margin of 90 degrees less the delay's phase there."""
    freqs = np.logspace(1, 8, 1401)
    return freqs, gain / (1 + 1j * freqs / pole) * np.exp(-2j * np.pi * freqs * delay)


def test_phase_margin_of_a_known_loop():
    margin, unity = ldo.phase_margin(*loop(50e-9))
    assert unity == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(90 - 0.0057 - 18, abs=0.05)


def test_phase_margin_falls_with_more_delay():
    margin, _ = ldo.phase_margin(*loop(100e-9))
    assert margin == pytest.approx(54, abs=0.05)
    margin, _ = ldo.phase_margin(*loop(130e-9))
    assert margin < 45


def test_phase_margin_refuses_positive_feedback():
    freqs, gains = loop(50e-9)
    with pytest.raises(ValueError):
        ldo.phase_margin(freqs, -gains)


@pytest.mark.parametrize("case", ["no crossing", "no gain", "falling", "short", "nan"])
def test_phase_margin_refuses_garbled_input(case):
    freqs, gains = loop(50e-9)
    if case == "no crossing":
        freqs, gains = freqs[:400], gains[:400]
    elif case == "no gain":
        gains = gains / 1e5
    elif case == "falling":
        freqs = freqs[::-1]
    elif case == "short":
        freqs, gains = freqs[:2], gains[:2]
    else:
        gains = gains.copy()
        gains[10] = np.nan
    with pytest.raises(ValueError):
        ldo.phase_margin(freqs, gains)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def test_start_time_of_an_exponential():
    times = np.linspace(0, 20e-6, 2001)
    rail = 1.6 * (1 - np.exp(-times / 1e-6))
    assert ldo.start_time(times, rail, 1.6) == pytest.approx(math.log(3200) * 1e-6, abs=10e-9)


def test_start_time_takes_the_last_exit():
    times = np.linspace(0, 10e-6, 1001)
    rail = np.full(times.size, 1.6)
    rail[times < 1e-6] = 0.0
    rail[(times > 4e-6) & (times < 5e-6)] = 1.602
    assert ldo.start_time(times, rail, 1.6) == pytest.approx(5e-6, abs=10e-9)


def test_start_time_fails_a_slow_rail():
    times = np.linspace(0, 40e-6, 4001)
    rail = 1.6 * (1 - np.exp(-times / 2e-6))
    assert ldo.start_time(times, rail, 1.6) > 10e-6


@pytest.mark.parametrize("case", ["unsettled", "lengths", "falling time", "nan"])
def test_start_time_refuses_garbled_input(case):
    times = np.linspace(0, 20e-6, 201)
    rail = 1.6 * (1 - np.exp(-times / 1e-6))
    if case == "unsettled":
        rail = rail - 0.01
    elif case == "lengths":
        rail = rail[:-1]
    elif case == "falling time":
        times = times[::-1]
    else:
        rail[5] = np.nan
    with pytest.raises(ValueError):
        ldo.start_time(times, rail, 1.6)


# ------------------------------------------------------------------------------
# Power and halving
# ------------------------------------------------------------------------------

def test_own_power_leaves_out_the_load():
    assert ldo.own_power(30e-6, 15e-6, 1.8) == pytest.approx(0.027)
    assert ldo.own_power(45e-6, 15e-6, 1.8) > 0.05


@pytest.mark.parametrize("supply, load, vdd", [(10e-6, 15e-6, 1.8), (-1e-6, 0.0, 1.8),
                                               (30e-6, 15e-6, 0.0), ("x", 15e-6, 1.8)])
def test_own_power_refuses_garbled_input(supply, load, vdd):
    with pytest.raises(ValueError):
        ldo.own_power(supply, load, vdd)


def test_halving_within_a_tenth_of_the_margin():
    assert ldo.halving_ok(0.1, 0.11, high=0.5)
    assert not ldo.halving_ok(0.1, 0.15, high=0.5)
    assert ldo.halving_ok(50.0, 49.6, low=45.0)
    assert not ldo.halving_ok(50.0, 49.4, low=45.0)
    assert not ldo.halving_ok(0.6, 0.6, high=0.5)


def test_halving_needs_a_limit():
    with pytest.raises(ValueError):
        ldo.halving_ok(0.1, 0.1)


# ------------------------------------------------------------------------------
# DC run output
# ------------------------------------------------------------------------------

def dc_log(points, off=True):
    lines = [f"dcpoint {t:g} {v:g} {1.6 + t * 1e-5:.6f} {2e-5 + v * 1e-6:.6e}" for t, v in points]
    if off:
        lines.append("offpoint 1.2e-12 8e-10")
    return "ngspice banner\n" + "\n".join(lines) + "\nrun_done = 1\n"


def test_dc_points_read_every_point():
    points = [(t, v) for t in (-40.0, 85.0) for v in (1.71, 1.89)]
    table, off = ldo.dc_points(dc_log(points), 4)
    assert table[85.0, 1.89] == pytest.approx((1.6 + 85e-5, 2e-5 + 1.89e-6))
    assert off == pytest.approx((1.2e-12, 8e-10))


@pytest.mark.parametrize("case", ["missing", "twice", "no off", "garbled"])
def test_dc_points_refuse_garbled_logs(case):
    points = [(t, v) for t in (-40.0, 85.0) for v in (1.71, 1.89)]
    text = dc_log(points)
    if case == "missing":
        text = dc_log(points[:3])
    elif case == "twice":
        text = dc_log(points[:3] + points[:1])
    elif case == "no off":
        text = dc_log(points, off=False)
    else:
        text = text.replace("dcpoint -40 1.71 1.599600", "dcpoint -40 1.71 nan")
    with pytest.raises(ValueError):
        ldo.dc_points(text, 4)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

DTC_NEW = (".subckt luzrc_dtc edge code5 code4 code3 code2 code1 code0 cal gain8 gain7 gain6 "
           "gain5 gain4 gain3 gain2 gain1 gain0 idtc target\n+ vdtc vss\nXMD idtc idtc vdtc vdtc m\n.ends\n")
DTC_OLD = (".subckt luzrc_dtc edge code5 code4 code3 code2 code1 code0 cal gain6 gain5 gain4 "
           "gain3 gain2 gain1 gain0 idtc target vdd vss w=1\n.ends\n")


def test_subckt_pins_follow_continuation_lines():
    pins = ldo.subckt_pins(DTC_NEW, "luzrc_dtc")
    assert pins[-3:] == ["target", "vdtc", "vss"] and len(pins) == 21
    assert ldo.gain_bits(pins) == 9
    assert ldo.subckt_pins(DTC_OLD, "luzrc_dtc")[-2:] == ["vdd", "vss"]


def test_dtc_supply_goes_on_the_rail_under_either_name():
    for text in (DTC_NEW, DTC_OLD):
        nodes = ldo.dtc_nodes(ldo.subckt_pins(text, "luzrc_dtc"))
        supply = "vdtc" if "vdtc" in nodes else "vdd"
        assert nodes[supply] == "vdtc" and nodes["vss"] == "0" and nodes["gain0"] == "gain0"


@pytest.mark.parametrize("text", ["", ".subckt luzrc_dac a b\n",
                                  ".subckt luzrc_dtc\n.ends\n"])
def test_subckt_pins_refuse_a_missing_cell(text):
    with pytest.raises(ValueError):
        ldo.subckt_pins(text, "luzrc_dtc")


@pytest.mark.parametrize("pins", [
    ["edge", "code5", "code4", "code3", "code2", "code1", "code0", "cal", "gain0", "idtc",
     "target", "vdtc", "vss", "trim"],
    ["edge", "code4", "code3", "code2", "code1", "code0", "cal", "gain0", "idtc", "target",
     "vdtc", "vss"],
    ["edge", "code5", "code4", "code3", "code2", "code1", "code0", "cal", "gain0", "idtc",
     "target", "vss"],
])
def test_dtc_nodes_refuse_unknown_pins(pins):
    with pytest.raises(ValueError):
        ldo.dtc_nodes(pins)


def test_gain_bits_refuse_a_gap():
    with pytest.raises(ValueError):
        ldo.gain_bits(["gain2", "gain0"])
    with pytest.raises(ValueError):
        ldo.gain_bits(["edge"])


LDO = (".subckt luzrc_ldo vref vdtc en vdd vss\nXRU0 ru1 vdtc vss sky130_fd_pr__res_high_po "
       "W=0.35 L=13\nXRU1 fb ru1 vss sky130_fd_pr__res_high_po W=0.35 L=13\n.ends\n")


def test_open_loop_moves_the_divider_top_to_a_new_pin():
    text = ldo.open_loop(LDO)
    assert ".subckt luzrc_ldo_open vref vdtc en vdd vss vsense" in text
    assert "XRU0 ru1 vsense vss" in text
    assert "XRU1 fb ru1 vss" in text


@pytest.mark.parametrize("text", [LDO.replace("XRU0", "XRA0"), LDO.replace("ru1 vdtc", "ru1 ru2"),
                                  ""])
def test_open_loop_refuses_a_netlist_it_cannot_break(text):
    with pytest.raises(ValueError):
        ldo.open_loop(text)


# ------------------------------------------------------------------------------
# Bench file reading
# ------------------------------------------------------------------------------

def test_bench_refuses_a_garbled_wave_file(tmp_path):
    bench = load_bench("ldo")
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack([np.arange(5.0), np.ones(5)]))
    assert bench.columns(good, 2).shape == (5, 2)
    with pytest.raises(SpiceError):
        bench.columns(good, 4)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1 x\n")
    with pytest.raises(SpiceError):
        bench.columns(bad, 2)
    with pytest.raises(SpiceError):
        bench.columns(tmp_path / "missing.txt", 2)
