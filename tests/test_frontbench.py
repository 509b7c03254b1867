# ==============================================================================
# test_frontbench.py     crossings, curvature and step checks of the front end
# ==============================================================================

import subprocess

import numpy as np
import pytest

from luzrc import frontbench as fb
from luzrc.ngspice import SpiceError, parse_figures

T_DRV = fb.T_DRV
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def square_cycle(d0_at, zero_at, slope=3.6e6, cycles=2, step=0.1e-9):
    """d0 rising at D0_AT each cycle and a filter difference rising through
    zero at ZERO_AT after it with SLOPE in V/s, falling half a cycle later."""
    time = np.arange(0, cycles * T_DRV, step)
    phase = (time - d0_at) % T_DRV
    d0 = np.where(phase < T_DRV / 2, 0.33, -0.33)
    rising = slope * (phase - zero_at)
    diff = np.where(phase < T_DRV / 2, np.clip(rising, -0.5, 0.5), -0.5)
    return time, d0, diff


def test_crossing_known_answer():
    time, d0, diff = square_cycle(12e-9, 150e-9)
    edge, crossing, slope = fb.crossing_after_d0(time, d0, diff, T_DRV)
    assert edge == pytest.approx(T_DRV + 12e-9, abs=0.11e-9)
    assert crossing == pytest.approx(150e-9, abs=0.11e-9)
    assert slope == pytest.approx(3.6e6, rel=1e-3)


def test_crossing_follows_a_later_zero():
    time, d0, diff = square_cycle(12e-9, 150e-9)
    _, early, _ = fb.crossing_after_d0(time, d0, diff, T_DRV)
    time, d0, diff = square_cycle(12e-9, 300e-9)
    _, late, _ = fb.crossing_after_d0(time, d0, diff, T_DRV)
    assert late - early == pytest.approx(150e-9, abs=0.2e-9)


def test_crossing_with_swapped_filter_sign_fails():
    time, d0, diff = square_cycle(12e-9, 150e-9)
    with pytest.raises(SpiceError):
        fb.crossing_after_d0(time, d0, -np.abs(diff) - 0.01, T_DRV)


def test_crossing_without_d0_fails():
    time, d0, diff = square_cycle(12e-9, 150e-9)
    with pytest.raises(SpiceError):
        fb.crossing_after_d0(time, np.full_like(d0, 0.33), diff, T_DRV)


def test_time_mean_ignores_the_density_of_time_points():
    # ten times as many points on the high half as on the low half
    time = np.concatenate([np.linspace(0, 1e-6, 1001), np.linspace(1e-6, 2e-6, 101)[1:]])
    wave = np.where(time <= 1e-6, 0.7, 0.6)
    assert np.mean(wave) > 0.69
    assert fb.time_mean(time, wave) == pytest.approx(0.65, abs=1e-3)
    with pytest.raises(SpiceError):
        fb.time_mean(np.zeros(5), np.ones(5))


def test_curvature_known_answer():
    temps = [-40, -30, 27, 40, 85]
    line = [2e-12 * t for t in temps]
    assert fb.curvature(temps, line) == pytest.approx(0, abs=1e-18)
    bowed = [value + 1e-15 * (t - 5) ** 2 for value, t in zip(line, temps)]
    # line through -30 and 40 C removed: residual at 85 C is the largest
    expected = max(abs(1e-15 * (t - 5) ** 2 - (1e-15 * 35 ** 2)) for t in temps)
    assert fb.curvature(temps, bowed) == pytest.approx(expected, rel=1e-9)


def test_curvature_picks_the_worst_end_in_either_order():
    temps = [-40, -30, 40, 85]
    one = [5e-12, 0, 0, -1e-12]
    other = [-1e-12, 0, 0, 5e-12]
    assert fb.curvature(temps, one) == pytest.approx(5e-12)
    assert fb.curvature(temps, other) == pytest.approx(5e-12)
    assert fb.curvature(temps[::-1], one[::-1]) == pytest.approx(5e-12)


@pytest.mark.parametrize("temps, values", [
    ([-40, 40, 85], [0, 0, 0]),                 # no -30 C anchor
    ([-40, -30, 40], [0, 0]),                   # lengths differ
    ([-40, -30, 40, 85], [0, np.nan, 0, 0]),    # lost value
    ([-30, 40], [0, 0]),                        # too few
])
def test_curvature_bad_input_fails(temps, values):
    with pytest.raises(SpiceError):
        fb.curvature(temps, values)


def test_step_ratio():
    assert fb.step_ratio(8.0, 8.1, None, 10.0) == pytest.approx(0.5)
    assert fb.step_ratio(8.0, 7.9, None, 10.0) == pytest.approx(0.5)
    assert fb.step_ratio(40.0, 40.5, 30.0, 70.0) == pytest.approx(0.5)
    assert fb.step_ratio(65.0, 65.5, 30.0, 70.0) == pytest.approx(1.0)
    assert fb.step_ratio(12.0, 12.0, None, 10.0) == np.inf


def walk_wave(flip_a, flip_b, delays, cycles, step=0.02e-9):
    """Waveforms of a walk: d0 at 12 ns, the target at each delay, and
    decisions that are 1 where the delay is past each flip."""
    time = np.arange(0, cycles * T_DRV, step)
    phase = time % T_DRV
    cycle = (time // T_DRV).astype(int)
    d0 = np.where((phase > 12e-9) & (phase < 12e-9 + T_DRV / 2), 1.0, -1.0)
    tgt = -np.ones_like(time)
    deca = np.zeros_like(time)
    decb = np.zeros_like(time)
    for k, delay in enumerate(delays):
        start = k * T_DRV + 12e-9 + delay
        high = (time >= start) & (time < start + 18e-9)
        tgt[high] = 1.0
        after = (time >= start) & (cycle == k)
        deca[after] = float(delay > flip_a)
        decb[after] = float(delay > flip_b)
    return {"time": time, "dmid_a": d0, "tgt": tgt, "deca": deca, "decb": decb}


def test_walk_flips_known_answer():
    delays = [400e-9, 400e-9]
    for offset in (-0.3e-9, -0.1e-9, 0.1e-9, 0.3e-9):
        delays += [150e-9 + offset, 140e-9 + offset]
    wave = walk_wave(150.15e-9, 139.95e-9, delays, len(delays))
    rows = fb.decisions(wave, len(delays))
    t_a, t_b = fb.walk_flips(rows)
    assert t_a == pytest.approx(150.2e-9, abs=0.25e-9)
    assert t_b == pytest.approx(140.0e-9, abs=0.25e-9)
    assert t_a - t_b == pytest.approx(10.2e-9, abs=0.25e-9)


def test_walk_with_inverted_decisions_fails():
    delays = [400e-9, 400e-9]
    for offset in (-0.3e-9, -0.1e-9, 0.1e-9, 0.3e-9):
        delays += [150e-9 + offset, 140e-9 + offset]
    wave = walk_wave(150.15e-9, 139.95e-9, delays, len(delays))
    wave["deca"] = 1.0 - wave["deca"]
    with pytest.raises(SpiceError):
        fb.walk_flips(fb.decisions(wave, len(delays)))


def test_walk_without_a_target_fails():
    delays = [400e-9] * 6
    wave = walk_wave(150e-9, 140e-9, delays, len(delays))
    wave["tgt"][:] = -1.0
    with pytest.raises(SpiceError):
        fb.decisions(wave, len(delays))


def test_walk_near_the_flip_known_answer():
    delays = [400e-9, 400e-9]
    for offset in (-0.1e-9, 0.1e-9):
        delays += [150e-9 + offset, 140e-9 + offset]
    rows = fb.decisions(walk_wave(150.05e-9, 139.95e-9, delays, len(delays)), len(delays))
    assert fb.walk_bracketed(rows)
    t_a, t_b = fb.walk_flips(rows)
    assert t_a == pytest.approx(150e-9, abs=0.01e-9)
    assert t_b == pytest.approx(140e-9, abs=0.01e-9)


@pytest.mark.parametrize("flip_a, flip_b", [
    (150.2e-9, 139.95e-9),      # A's flip past its latest trial
    (150.05e-9, 139.8e-9),      # B's flip before its earliest trial
])
def test_walk_missing_the_flip_is_not_bracketed(flip_a, flip_b):
    delays = [400e-9, 400e-9]
    for offset in (-0.1e-9, 0.1e-9):
        delays += [150e-9 + offset, 140e-9 + offset]
    rows = fb.decisions(walk_wave(flip_a, flip_b, delays, len(delays)), len(delays))
    assert not fb.walk_bracketed(rows)


def test_decks_without_the_reference_write_no_reference_waves():
    names, write = fb._waves(reference=False)
    assert not set(fb.REFERENCE_WAVES) & set(names)
    assert "rfa_p" not in write and "rfa_p" not in fb._circuit(T_DRV, [100e-9] * 3, reference=False)
    names, write = fb._waves(reference=True)
    assert names == fb.WAVES and "rdiff_b" in write.format(file="x.txt")
    assert "xrzcdb" in fb._circuit(T_DRV, [100e-9] * 3)


def test_load_table_refuses_garbled_files(tmp_path):
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("0 1 2\n1 2\n")
    with pytest.raises(SpiceError):
        fb.load_table(ragged, ["time", "a", "b"])
    with pytest.raises(SpiceError):
        fb.load_table(tmp_path / "missing.txt", ["time", "a"])
    short = tmp_path / "short.txt"
    short.write_text("\n".join(f"{k} {k}" for k in range(10)))
    with pytest.raises(SpiceError):
        fb.load_table(short, ["time", "a"])


# ------------------------------------------------------------------------------
# Delay search on stand-ins with known sampler delays
# ------------------------------------------------------------------------------

def search_toy(tmp_path, conditions, swap=None, span=fb.SEARCH_SPAN):
    """Run the search on tests/cases/search_toy.sp: A's sampler decides 250 ps
    and B's 400 ps after the zero crossing, and the clock's 50% point comes
    50 ps after its input's fall, so A flips at 300 ps and B at 450 ps."""
    deck = (CASES / "search_toy.sp").read_text()
    if swap:
        deck = deck.replace(*swap)
    deck += ".control\n" + fb.search_script(conditions, span) + "\n.endc\n.end\n"
    (tmp_path / "toy.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    return parse_figures(done.stdout)


def test_delay_search_known_answer(tmp_path):
    conditions = [(1.8, 27.0, 0.05e-9), (1.8, 27.0, 0.025e-9)]
    flips = fb.read_delays(search_toy(tmp_path, conditions), len(conditions))
    for flip_a, flip_b in flips:
        assert flip_a == pytest.approx(300e-12, abs=0.03e-12)
        assert flip_b == pytest.approx(450e-12, abs=0.03e-12)


def test_delay_search_follows_a_flip_outside_its_window(tmp_path):
    # both flips lie past the end of the first window, and B's past its first growth
    conditions = [(1.8, 27.0, 0.05e-9), (1.8, 40.0, 0.05e-9)]
    figures = search_toy(tmp_path, conditions, span=(-0.3e-9, 0.05e-9))
    for flip_a, flip_b in fb.read_delays(figures, len(conditions)):
        assert flip_a == pytest.approx(300e-12, abs=0.03e-12)
        assert flip_b == pytest.approx(450e-12, abs=0.03e-12)


def test_search_plan_starts_near_earlier_results():
    temps = [-40.0, -30.0, 27.0, 40.0, 85.0]
    conditions = [(1.8, temp, 0.05e-9) for temp in temps] + [(1.8, temp, 0.025e-9) for temp in temps]
    plan = fb.search_plan(conditions)
    assert plan[0] == (None, None)
    assert plan[1] == ({0: 1.0}, fb.SEARCH_NEAR)
    weights, half = plan[2]
    assert weights == pytest.approx({0: -5.7, 1: 6.7}) and half == fb.SEARCH_NEAR
    assert plan[4][0] == pytest.approx({2: 1 - 58 / 13, 3: 58 / 13})
    for index, temp in enumerate(temps):
        assert plan[5 + index] == ({index: 1.0}, fb.SEARCH_HALVED)
    supply = fb.search_plan([(1.71, 27.0, 0.05e-9), (1.89, 27.0, 0.05e-9)], near=100e-12)
    assert supply == [(None, None), ({0: 1.0}, 100e-12)]


@pytest.mark.parametrize("swap", [
    ("v(hold_a) > 0 ? 1.8 : 0", "v(hold_a) > 0 ? 0 : 1.8"),    # inverted decision
    ("v(hold_b) > 0 ? 1.8 : 0", "1.8"),                        # stuck at 1
])
def test_delay_search_with_wrong_decisions_fails(tmp_path, swap):
    figures = search_toy(tmp_path, [(1.8, 27.0, 0.05e-9)], swap)
    with pytest.raises(SpiceError):
        fb.read_delays(figures, 1)


def search_figures(flips, widths):
    figures = {"delay_case": list(range(len(flips))),
               "flip_a": [flip[0] for flip in flips], "flip_b": [flip[1] for flip in flips],
               "width_a": [width[0] for width in widths], "width_b": [width[1] for width in widths]}
    return {key: value[0] if len(value) == 1 else value for key, value in figures.items()}


def test_read_delays_keeps_the_order_of_cases():
    flips = [(200e-12, 210e-12), (300e-12, 290e-12)]
    figures = search_figures(flips, [(0.02e-12, 0.02e-12)] * 2)
    assert fb.read_delays(figures, 2) == flips
    assert fb.read_delays(search_figures(flips[::-1], [(0.02e-12, 0.02e-12)] * 2), 2) == flips[::-1]


@pytest.mark.parametrize("change", [
    lambda figures: figures.pop("flip_b"),                            # lost figure
    lambda figures: figures.update(delay_case=[1, 0]),                # out of order
    lambda figures: figures.update(width_a=[0.02e-12, 0.1e-12]),       # search left open
    lambda figures: figures.update(width_b=[0.02e-12, 0.0]),           # collapsed bracket
    lambda figures: figures.update(flip_a=[200e-12, np.nan]),         # no value
    lambda figures: figures.update(bad_edge=1.0),                     # window kept growing
    lambda figures: figures.update(open_search=1.0),                  # out of trials
])
def test_read_delays_garbled_fails(change):
    figures = search_figures([(200e-12, 210e-12), (300e-12, 290e-12)], [(0.02e-12, 0.02e-12)] * 2)
    change(figures)
    with pytest.raises(SpiceError):
        fb.read_delays(figures, 2)


def test_walk_with_a_trial_past_the_shortened_run_fails():
    with pytest.raises(SpiceError):
        fb.walk(None, "walk", 1.8, 150e-9, 0.5 * fb.T_DRV, (-0.1e-9, 0.1e-9))
