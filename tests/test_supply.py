# ==============================================================================
# test_supply.py     supply bench measurements and lock-point arithmetic
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from luzrc import supply, targetpath
from luzrc.ngspice import Corner, SpiceError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = Path(__file__).parent / "cases"
T_DRV   = 32 / 28e6
SCALE   = supply.CODES / T_DRV          # codes per second at 28 MHz


# ------------------------------------------------------------------------------
# Runs at a chosen supply
# ------------------------------------------------------------------------------

def test_header_overrides_vdd_after_the_include(tmp_path):
    corner = Corner("tt", tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, 1.8, 27, "tt")
    low = supply.at_supply(corner, 1.71)
    high = supply.at_supply(corner, 1.89)
    lines = low.header.read_text().splitlines()
    assert lines[1] == f".include {tmp_path / 'h.spice'}"
    assert lines[2] == ".param vdd=1.71"
    assert low.vdd == 1.71 and low.workdir == tmp_path
    assert high.header != low.header and high.header.read_text().splitlines()[2] == ".param vdd=1.89"


def test_header_refuses_a_supply_in_millivolts(tmp_path):
    corner = Corner("tt", tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, 1.8, 27, "tt")
    with pytest.raises(ValueError):
        supply.at_supply(corner, 1710)


def test_planned_stops_are_not_failures():
    log = (CASES / "supply_paused.log").read_text()
    assert supply.fatal_lines(log) == []


def test_real_failures_still_fail():
    log = (CASES / "supply_paused.log").read_text()
    broken = log + "\ndoAnalyses: Too many iterations without convergence\ntran simulation(s) aborted\n"
    bad = supply.fatal_lines(broken)
    assert any(line.startswith("doAnalyses: Too many") for line in bad)
    assert supply.fatal_lines("Error: unknown subckt: luzrc_nokit\n")


# ------------------------------------------------------------------------------
# Probes and flips
# ------------------------------------------------------------------------------

def test_probe_lines_are_read_in_order():
    text = "junk\nprobe 5 a 1.50394E-07 1\nprobe 6 b 1.45746E-07 0\n"
    probes = supply.read_probes(text, 2)
    assert [(p.cycle, p.path, p.decision) for p in probes] == [(5, "a", 1), (6, "b", 0)]
    assert probes[0].asked == pytest.approx(150.394e-9)


@pytest.mark.parametrize("line", ["probe 5 a 1.5e-07 1.8", "probe 5 c 1.5e-07 1",
                                  "probe 5 a nan 1", "probe five a 1e-7 1", "probe 5 a 1e-7"])
def test_garbled_probe_lines_fail(line):
    with pytest.raises(SpiceError):
        supply.read_probes(line + "\n", 1)


def test_missing_probes_fail():
    with pytest.raises(SpiceError):
        supply.read_probes("probe 5 a 1.5e-07 1\n", 2)


def test_flip_known_answer_in_either_order():
    delays = [140e-9, 150e-9, 145e-9, 147.5e-9, 146.25e-9]
    decisions = [0, 1, 0, 1, 0]
    middle, gap = supply.flip(delays, decisions)
    assert middle == pytest.approx(146.875e-9)
    assert gap == pytest.approx(1.25e-9)
    again = supply.flip(delays[::-1], decisions[::-1])
    assert again == pytest.approx((middle, gap))


@pytest.mark.parametrize("decisions", [[1, 1, 1, 1], [0, 0, 0, 0]])
def test_stuck_decisions_fail(decisions):
    with pytest.raises(SpiceError):
        supply.flip([1e-9, 2e-9, 3e-9, 4e-9], decisions)


def test_swapped_or_random_decisions_fail():
    with pytest.raises(SpiceError):
        supply.flip([1e-9, 2e-9, 3e-9, 4e-9], [1, 1, 0, 0])
    with pytest.raises(SpiceError):
        supply.flip([1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9], [0, 1, 0, 1, 0, 1])
    rng = np.random.default_rng(7)
    delays = 145e-9 + rng.uniform(-1e-9, 1e-9, 30)
    with pytest.raises(SpiceError):
        supply.flip(delays, rng.integers(0, 2, 30))


def test_a_disagreement_close_to_the_flip_is_allowed():
    delays = [145.000e-9, 145.664e-9, 145.666e-9, 145.667e-9, 146.000e-9]
    decisions = [0, 0, 1, 0, 1]
    middle, gap = supply.flip(delays, decisions)
    assert abs(middle - 145.6665e-9) < 1.5e-12
    assert 1e-12 < gap < 5e-12
    assert supply.flip(delays[::-1], decisions[::-1])[0] == pytest.approx(middle, abs=1e-15)


def test_garbled_decisions_fail():
    with pytest.raises(SpiceError):
        supply.flip([1e-9, 2e-9], [0, 2])
    with pytest.raises(SpiceError):
        supply.flip([1e-9], [0])


# ------------------------------------------------------------------------------
# Crossings from a waveform
# ------------------------------------------------------------------------------

def synthetic_run(t_flip_a, t_flip_b, filter_a, filter_b, slope, delays, swap=False):
    """Waveforms of a crossing run: d0 rises at each cycle's source edge plus
    0.2 ns, filters cross zero FILTER after it (moved by SLOPE * ln f in the
    fast cycles), and a target pulse fires DELAYS after d0."""
    search = supply.Search(supply.Window(-1e-9, 1e-9), supply.Window(-1e-9, 1e-9),
                           steps=len(delays) // 2 - 2, maxstep=0.18e-9, settle=1, slope_cycles=2)
    total = search.cycles()
    starts = supply.cycle_starts(T_DRV, 2, total)
    first = search.slope_cycles + search.settle
    step = 0.01e-9
    time = np.arange(0, starts[-1], step)
    dmid, diff_a, diff_b, target = (np.full_like(time, -1.0) for _ in range(4))
    probes = []
    for cycle in range(total):
        start, stop = starts[cycle], starts[cycle + 1]
        period = stop - start
        d0 = start + supply.EDGE + 0.2e-9
        lift = slope * math.log(T_DRV / period) if cycle < 2 else 0.0
        dmid[(time >= d0) & (time < d0 + period / 2)] = 1.0
        diff_a[(time >= d0 + filter_a + lift) & (time < d0 + period / 2)] = 1.0
        diff_b[(time >= d0 + filter_b + lift) & (time < d0 + period / 2)] = 1.0
        delay = delays[cycle - first] if cycle >= first else 0.4 * period
        fired = d0 + delay + 0.3e-9
        target[(time >= fired) & (time < fired + 18e-9)] = 1.0
        if cycle >= first:
            path = "a" if (cycle - first) % 2 == 0 else "b"
            flip_at = t_flip_a if path == "a" else t_flip_b
            decision = int(delay > flip_at)
            probes.append(supply.Probe(cycle, path, delay, 1 - decision if swap else decision))
    wave = {"time": time, "dmid": dmid, "diff_a": diff_a, "diff_b": diff_b,
            "v(target)": (target + 1) * 0.9}
    return wave, probes, starts


def test_crossings_known_answer():
    delays = [147e-9, 143e-9, 149e-9, 144e-9, 148e-9, 142e-9, 150e-9, 145e-9]
    wave, probes, starts = synthetic_run(148.3e-9, 143.6e-9, 152e-9, 147e-9, 28e-9, delays)
    found = supply.crossings(wave, probes, starts, 2, 1.8)
    assert found.t_a == pytest.approx(148.8e-9, abs=0.05e-9)
    assert found.t_b == pytest.approx(143.8e-9, abs=0.05e-9)
    assert found.asked_a == pytest.approx((148e-9, 149e-9))
    assert found.scatter_a < 0.02e-9
    assert found.filter_a == pytest.approx(152e-9, abs=0.1e-9)
    assert found.slope_a == pytest.approx(28e-9, rel=0.02)
    assert found.slope_b == pytest.approx(28e-9, rel=0.02)


def test_crossings_with_swapped_decisions_fail():
    delays = [147e-9, 143e-9, 149e-9, 144e-9, 148e-9, 142e-9, 150e-9, 145e-9]
    wave, probes, starts = synthetic_run(148.3e-9, 143.6e-9, 152e-9, 147e-9, 28e-9, delays,
                                         swap=True)
    with pytest.raises(SpiceError):
        supply.crossings(wave, probes, starts, 2, 1.8)


def test_crossings_without_target_edges_fail():
    delays = [147e-9, 143e-9, 149e-9, 144e-9, 148e-9, 142e-9, 150e-9, 145e-9]
    wave, probes, starts = synthetic_run(148.3e-9, 143.6e-9, 152e-9, 147e-9, 28e-9, delays)
    wave["v(target)"] = np.zeros_like(wave["time"])
    with pytest.raises(SpiceError):
        supply.crossings(wave, probes, starts, 2, 1.8)


def test_search_deck_stops_once_a_cycle():
    search = supply.Search(supply.Window(-1e-9, 1e-9), supply.Window(-2e-9, 2e-9), 3, 0.18e-9)
    text = supply.crossing_deck(T_DRV, search)
    assert text.count("stop when time") == search.cycles() - 1
    assert text.count("echo probe") == 2 * (3 + 2)
    quiet = supply.Search(supply.Window(-1e-9, 1e-9), supply.Window(-2e-9, 2e-9), 3, 0.18e-9,
                          confirm=False)
    assert supply.crossing_deck(T_DRV, quiet).count("echo probe") == 2 * 3
    assert "0.18n" not in text and "1.8e-10" in text
    assert "trtol=1" in text
    with pytest.raises(ValueError):
        supply.crossing_deck(T_DRV, supply.Search(supply.Window(1e-9, -1e-9),
                                                  supply.Window(-1e-9, 1e-9), 3, 0.18e-9))


# ------------------------------------------------------------------------------
# Target polynomial
# ------------------------------------------------------------------------------

def test_p5_slope_of_the_present_package():
    assert supply.p5_slope((ROOT / "rtl" / "luzrc_p5_pkg.sv").read_text()) == \
        pytest.approx(18874 / 2 ** 15)


def test_p5_slope_known_answer():
    text = ("localparam int FRAC_BITS = 8;\nlocalparam int U_SHIFT = 6;\n"
            "localparam int P1 = 3 << FRAC_BITS;\n")
    assert supply.p5_slope(text) == pytest.approx(3 / 64)


@pytest.mark.parametrize("text", ["localparam int FRAC_BITS = 8;\nlocalparam int U_SHIFT = 7;\n",
                                  "localparam int FRAC_BITS = 8;\nlocalparam int U_SHIFT = 7;\n"
                                  "localparam int P1 = NOKIT << 2;\n",
                                  "localparam int P1 = __import__('os');\n"])
def test_p5_slope_garbled_fails(text):
    with pytest.raises(ValueError):
        supply.p5_slope(text)


# ------------------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------------------

def point(**changes):
    values = dict(t_a=150e-9, t_b=145e-9, slope_a=28e-9, slope_b=30e-9, offset=6e-9)
    values.update(changes)
    return supply.Point(**values)


def linear_ppm(delta_a, delta_b, slope):
    base = point()
    gain_a, gain_b = base.gains(0.0)
    return -(delta_a - slope * delta_b) * SCALE / (gain_a - slope * gain_b) * 1e6


def test_a_alone_known_answer_and_sign():
    shift = supply.supply_shift(point(), point(t_a=150.01e-9), 0.576)
    expected = linear_ppm(10e-12, 0.0, 0.576)
    assert expected < 0
    assert shift.continuous_ppm == pytest.approx(expected, rel=0.02)
    assert shift.a_ppm == pytest.approx(expected, rel=0.02)
    assert shift.b_ppm == pytest.approx(0.0, abs=1e-6)
    assert 10 < abs(expected) / 10 < 16


def test_b_and_path_known_answer():
    shift = supply.supply_shift(point(), point(t_b=145.01e-9, offset=6.01e-9), 0.576)
    assert shift.b_ppm == pytest.approx(linear_ppm(0.0, 10e-12, 0.576), rel=0.02)
    assert shift.b_ppm > 0
    assert shift.path_ppm == pytest.approx(linear_ppm(-10e-12, -10e-12, 0.576), rel=0.02)


def test_either_supply_order_gives_one_figure():
    low, high = point(), point(t_a=150.02e-9, t_b=144.99e-9)
    forward = supply.supply_shift(low, high, 0.576)
    backward = supply.supply_shift(high, low, 0.576)
    assert forward.continuous_ppm == pytest.approx(-backward.continuous_ppm, rel=1e-3)
    assert forward.shift_ppm == pytest.approx(backward.shift_ppm, rel=1e-3)


def test_rounding_spread_known_answer():
    shift = supply.supply_shift(point(), point(), 0.0)
    gain_a, _ = point().gains(shift.log_f_low)
    assert shift.rounding_ppm == pytest.approx(1e6 / gain_a, rel=1e-3)
    followed = supply.supply_shift(point(), point(), 0.576)
    assert followed.rounding_ppm > 2 * shift.rounding_ppm
    assert followed.shift_ppm == pytest.approx(followed.rounding_ppm)


def test_lock_inputs_that_cannot_lock_fail():
    with pytest.raises(ValueError):
        supply.supply_shift(point(), point(t_a=float("nan")), 0.576)
    with pytest.raises(ValueError):
        supply.supply_shift(point(), point(), 1.2)


def test_crossing_bound_known_answer():
    per_ps = abs(linear_ppm(1e-12, 0.0, 0.576))
    per_ps_b = abs(linear_ppm(0.0, 1e-12, 0.576))
    bound = supply.crossing_bound(point(), point(), 0.576, {"low_a": 2e-12, "high_b": 1e-12})
    assert bound == pytest.approx(2 * per_ps + per_ps_b, rel=0.03)
    with pytest.raises(ValueError):
        supply.crossing_bound(point(), point(), 0.576, {"low_c": 1e-12})
    with pytest.raises(ValueError):
        supply.crossing_bound(point(), point(), 0.576, {"low_a": float("nan")})


def test_halving_check():
    assert supply.halving_check(1000, 1050, 2000) == pytest.approx((50, 100))
    with pytest.raises(SpiceError):
        supply.halving_check(1000, 1150, 2000)
    with pytest.raises(ValueError):
        supply.halving_check(1000, float("nan"), 2000)


# ------------------------------------------------------------------------------
# Target path
# ------------------------------------------------------------------------------

def test_code_bits_known_answer():
    bits = targetpath.code_bits(10, 512, 2025)
    assert [bits[f"band{k}"] for k in range(4, -1, -1)] == [0, 1, 0, 1, 0]
    assert bits["fine9"] == 1 and sum(bits[f"fine{k}"] for k in range(9)) == 0
    assert sum(bits[f"sel_st{k}"] << k for k in range(5)) == 3
    assert sum(bits[f"sel_ph{k}"] << k for k in range(3)) == 7
    assert sum(bits[f"dtc_code{k}"] << k for k in range(6)) == 41
    assert bits["dtc_cal"] == 0 and bits["dtc_gain8"] == 1


def test_code_bits_out_of_range_fail():
    with pytest.raises(ValueError):
        targetpath.code_bits(32, 0, 0)
    with pytest.raises(ValueError):
        targetpath.code_bits(0, 0, 16384)


def path_wave(f_dco=28e6, d2=430e-9, delay=152e-9, stop=0.7e-6):
    step = 0.02e-9
    time = np.arange(0, stop, step)
    phase = (time * f_dco) % 1.0
    ph0 = np.where(phase < 0.5, 1.8, 0.0)
    drive = np.where((time >= d2) & (time < d2 + 200e-9), 0.3, -0.3)
    target = np.where((time >= d2 + delay) & (time < d2 + delay + 20e-9), 1.8, 0.0)
    edge = np.where((time >= d2 + delay - 9e-9) & (time < d2 + delay + 20e-9), 1.8, 0.0)
    return {"time": time, "drive": drive, "v(xana.target)": target, "v(xana.edge)": edge,
            "v(xana.ph0)": ph0}


def test_path_timing_known_answer():
    edge, selected, fired, f_dco = targetpath.timing(path_wave(), 1.8)
    assert fired - edge == pytest.approx(152e-9, abs=0.05e-9)
    assert fired - selected == pytest.approx(9e-9, abs=0.05e-9)
    assert f_dco == pytest.approx(28e6, rel=1e-4)
    result = targetpath.Path(code=2025, delay_s=fired - edge, dtc_s=fired - selected,
                             f_dco=f_dco, t_drive=edge, t_target=fired, cpu_s=0)
    assert result.offset_s == pytest.approx(152e-9 - 2025 * T_DRV / 16384, abs=0.1e-9)


def test_path_offset_moves_with_the_dtc_share_only():
    result = targetpath.Path(code=2025, delay_s=152e-9, dtc_s=9e-9, f_dco=28e6, t_drive=0,
                             t_target=0, cpu_s=0)
    own = 9e-9 - 41 * T_DRV / 16384
    assert result.offset_at(28e6) == pytest.approx(result.offset_s)
    assert result.offset_at(28e6 * 1.01) == pytest.approx(result.offset_s - own * 0.01 / 1.01)
    with pytest.raises(ValueError):
        result.offset_at(0.0)


def test_path_timing_without_edges_fails():
    wave = path_wave()
    wave["v(xana.target)"] = np.zeros_like(wave["time"])
    with pytest.raises(SpiceError):
        targetpath.timing(wave, 1.8)
    with pytest.raises(SpiceError):
        targetpath.timing(path_wave(d2=50e-9), 1.8)
    wave = path_wave()
    wave["v(xana.edge)"] = np.zeros_like(wave["time"])
    with pytest.raises(SpiceError):
        targetpath.timing(wave, 1.8)


# ------------------------------------------------------------------------------
# Paused runs
# ------------------------------------------------------------------------------

PAUSED = """v1 a 0 pulse(0 1 10n 1n 1n 20n 100n)
r1 a b 1k
c1 b 0 1p
.control
stop when time = 50n
tran 0.1n 200n
resume
{finish}
.endc"""


def tiny_corner(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* nokit header\n.param vdd=1.8\n")
    netlist.write_text("* no cells\n")
    return Corner("tt", header, netlist, tmp_path / "run", 1.8, 27, "tt")


def test_paused_run_that_finishes_passes(tmp_path):
    run = supply.run_paused(tiny_corner(tmp_path), "paused", PAUSED.format(finish="echo run_done = 1"))
    assert run.figures["run_done"] == 1


def test_paused_run_that_does_not_finish_fails(tmp_path):
    with pytest.raises(SpiceError):
        supply.run_paused(tiny_corner(tmp_path), "paused", PAUSED.format(finish="echo nothing"))
    with pytest.raises(SpiceError):
        supply.run_paused(tiny_corner(tmp_path), "broken",
                          PAUSED.format(finish="echo run_done = 1").replace("r1 a b", "x1 a b nokit"))


# ------------------------------------------------------------------------------
# Steady target path
# ------------------------------------------------------------------------------

def steady_wave(delays=(48e-9, 48.1e-9), d2=(200e-9, 1343e-9), dtc=9e-9, f_dco=28e6,
                stop=1.5e-6):
    step = 0.02e-9
    time = np.arange(0, stop, step)
    ph0 = np.where((time * f_dco) % 1.0 < 0.5, 1.8, 0.0)
    drive = np.full_like(time, -0.3)
    target = np.zeros_like(time)
    edge = np.zeros_like(time)
    for start, delay in zip(d2, delays):
        drive[(time >= start) & (time < start + T_DRV / 2)] = 0.3
        target[(time >= start + delay) & (time < start + delay + 20e-9)] = 1.8
        edge[(time >= start + delay - dtc) & (time < start + delay + 20e-9)] = 1.8
    return {"time": time, "v(xana.xfe.da2)": drive, "v(xana.xfe.vdrv_hi)": np.full_like(time, 1.2),
            "v(xana.xfe.vdrv_lo)": np.full_like(time, -1.2), "v(xana.target)": target,
            "v(xana.edge)": edge, "v(xana.ph0)": ph0}


def test_steady_times_known_answer():
    found = targetpath.steady_times(steady_wave(), 1.8, 2, 300)
    assert found.delay == pytest.approx(48.1e-9, abs=1e-12)
    assert found.dtc == pytest.approx(9e-9, abs=1e-12)
    assert found.f_dco == pytest.approx(28e6, rel=1e-4)
    assert found.code == 300


def test_steady_times_wrong_edge_count_fails():
    with pytest.raises(SpiceError, match="target edges"):
        targetpath.steady_times(steady_wave(), 1.8, 1, 300)
    wave = steady_wave()
    wave["v(xana.target)"] = np.zeros_like(wave["time"])
    with pytest.raises(SpiceError):
        targetpath.steady_times(wave, 1.8, 2, 300)


def test_steady_times_without_drive_or_selector_fails():
    wave = steady_wave()
    wave["v(xana.xfe.da2)"] = np.full_like(wave["time"], -0.3)
    with pytest.raises(SpiceError, match="d2"):
        targetpath.steady_times(wave, 1.8, 2, 300)
    wave = steady_wave()
    wave["v(xana.edge)"] = np.zeros_like(wave["time"])
    with pytest.raises(SpiceError, match="selector"):
        targetpath.steady_times(wave, 1.8, 2, 300)
    with pytest.raises(SpiceError, match="ring"):
        targetpath.steady_times(steady_wave(d2=(20e-9,), delays=(30e-9,)), 1.8, 1, 300)


def test_steady_offset_moves_with_the_dtc_share_only():
    path = targetpath.SteadyPath(code=2025, delay=152e-9, dtc=9e-9, f_dco=28e6)
    assert path.offset(28e6) == pytest.approx(152e-9 - 2025 * T_DRV / 16384)
    fast = targetpath.SteadyPath(code=2025, delay=152e-9, dtc=9e-9, f_dco=28e6 * 1.01)
    own = 2025 * 32 / (28e6 * 1.01) / 16384
    dtc_part = 41 * 32 * (1 / (28e6 * 1.01) - 1 / 28e6) / 16384
    assert fast.offset(28e6) == pytest.approx(152e-9 - own + dtc_part)
    assert dtc_part < 0
    with pytest.raises(ValueError):
        path.offset(0.0)


# ------------------------------------------------------------------------------
# Accounting
# ------------------------------------------------------------------------------

def accounted(**changes):
    low = point()
    high = point(t_a=150.03e-9, t_b=145.01e-9, offset=5.9e-9)
    high = supply.Point(**{**high.__dict__, **changes})
    return low, high, supply.accounting(low, high, supply.supply_shift(low, high, 0.576))


def test_accounting_known_answer():
    _, _, parts = accounted()
    assert parts["a_move_ps"] == pytest.approx(30.0)
    assert parts["b_move_ps"] == pytest.approx(10.0)
    assert parts["path_move_ps"] == pytest.approx(-100.0)
    assert parts["common_ps"] == pytest.approx(120.0)
    assert parts["a_against_b_ps"] == pytest.approx(20.0)
    assert parts["rounding_ppm"] == pytest.approx(parts["rounding_low_ppm"]
                                                  + parts["rounding_high_ppm"])
    assert parts["a_part_ppm"] < 0 < parts["b_part_ppm"] and parts["path_part_ppm"] < 0
    supply.accounting_check(parts)


def test_accounting_in_either_supply_order():
    low, high, forward = accounted()
    backward = supply.accounting(high, low, supply.supply_shift(high, low, 0.576))
    assert backward["common_ps"] == pytest.approx(-forward["common_ps"])
    assert backward["a_against_b_ps"] == pytest.approx(-forward["a_against_b_ps"])
    assert backward["shift_ppm"] == pytest.approx(forward["shift_ppm"], rel=1e-3)
    supply.accounting_check(backward)


@pytest.mark.parametrize("name", ["a_part_ppm", "b_part_ppm", "path_part_ppm"])
def test_accounting_with_a_part_of_the_wrong_sign_fails(name):
    _, _, parts = accounted()
    parts[name] = -parts[name]
    with pytest.raises(ValueError):
        supply.accounting_check(parts)


@pytest.mark.parametrize("left_out", ["rounding_low_ppm", "rounding_high_ppm"])
def test_accounting_with_a_rounding_left_out_fails(left_out):
    _, _, parts = accounted()
    parts["shift_ppm"] -= parts[left_out]
    with pytest.raises(ValueError):
        supply.accounting_check(parts)
    _, _, parts = accounted()
    parts[left_out] = 0.0
    with pytest.raises(ValueError):
        supply.accounting_check(parts)


def test_accounting_with_wrong_or_missing_moves_fails():
    _, _, parts = accounted()
    parts["common_ps"] = parts["path_move_ps"]
    with pytest.raises(ValueError, match="common"):
        supply.accounting_check(parts)
    _, _, parts = accounted()
    parts["a_against_b_ps"] = -parts["a_against_b_ps"]
    with pytest.raises(ValueError):
        supply.accounting_check(parts)
    _, _, parts = accounted()
    del parts["b_move_ps"]
    with pytest.raises(ValueError, match="lacks"):
        supply.accounting_check(parts)
    _, _, parts = accounted()
    parts["a_part_ppm"] = float("nan")
    with pytest.raises(ValueError):
        supply.accounting_check(parts)


# ------------------------------------------------------------------------------
# Target code
# ------------------------------------------------------------------------------

CODE_TIME = T_DRV / 16384


def test_place_code_known_answer():
    delay = lambda code: 7.0e-9 + code * CODE_TIME
    t_a = 2300 * CODE_TIME - 0.7e-9 + 7.0e-9
    assert supply.place_code(t_a, delay, -0.7e-9) == 2300
    assert supply.place_code(t_a + 0.4 * CODE_TIME, delay, -0.7e-9) == 2300
    assert supply.place_code(t_a + 0.6 * CODE_TIME, delay, -0.7e-9) == 2301


def test_place_code_follows_a_short_dtc():
    # A DTC that spans 60 codes' time over its 64 codes reaches only 59 codes
    # into its step, so a crossing 62 codes into it lands nearer the next
    # step's code 0.
    delay = lambda code: 7.0e-9 + code * CODE_TIME * 60 / 64
    t_a = 2 * 64 * CODE_TIME - 0.7e-9 + 7.0e-9 + 62 * CODE_TIME
    assert supply.place_code(t_a, delay, -0.7e-9) == 3 * 64
    assert supply.place_code(t_a - 4 * CODE_TIME, delay, -0.7e-9) == 2 * 64 + 62


def test_place_code_garbled_input_fails():
    delay = lambda code: 7.0e-9 + code * CODE_TIME
    with pytest.raises(ValueError):
        supply.place_code(float("nan"), delay, -0.7e-9)
    with pytest.raises(ValueError):
        supply.place_code(-1e-9, delay, -0.7e-9)
    with pytest.raises(ValueError):
        supply.place_code(100e-9, lambda code: float("nan"), -0.7e-9)
