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


# ------------------------------------------------------------------------------
# Sampler kickback
# ------------------------------------------------------------------------------

LEVEL = (fb.LEVELS_DIR / fb.LEVELS[0]).read_text()


def kick_wave(zero_at, fire=None, kick=0.0, step=0.1e-9):
    """Two drive cycles with both filters crossing ZERO_AT after d0, a target
    edge at FIRE in the second cycle, and KICK coulombs drawn from filter
    A's positive node over the 0.2 ns after the edge, on top of a gate
    current of 10 nA."""
    time, d0, diff = square_cycle(12e-9, zero_at, step=step)
    tgt = -np.ones_like(time)
    gate = np.full_like(time, 10e-9)
    current = gate.copy()
    if fire is not None:
        tgt[(time >= fire) & (time < fire + 18e-9)] = 1.0
        current[(time >= fire) & (time < fire + 0.2e-9)] += kick / 0.2e-9
    zeros = np.zeros_like(time)
    return {"time": time, "dmid_a": d0, "dmid_b": d0, "diff_a": diff, "diff_b": diff.copy(),
            "tgt": tgt, "ia_p": current, "ia_n": gate, "ib_p": zeros, "ib_n": zeros}


def test_kick_move_known_answer():
    crossing = T_DRV + 12e-9 + 150e-9
    far = kick_wave(150e-9)
    near = kick_wave(150e-9 + 3e-12, fire=crossing - 1e-9, kick=0.4e-15)
    move, lead, charge_p, charge_n = fb.kick_move(far, near, "a")
    assert move == pytest.approx(3e-12, abs=1e-15)
    assert lead == pytest.approx(1e-9 + 3e-12, abs=0.11e-9)
    assert charge_p == pytest.approx(-0.4e-15, rel=1e-6)
    assert charge_n == pytest.approx(0, abs=1e-21)


def test_kick_move_has_the_sign_of_the_move():
    crossing = T_DRV + 12e-9 + 150e-9
    far = kick_wave(150e-9)
    later, _, _, _ = fb.kick_move(far, kick_wave(150e-9 + 4e-12, fire=crossing - 1e-9), "b")
    earlier, _, _, _ = fb.kick_move(far, kick_wave(150e-9 - 4e-12, fire=crossing - 1e-9), "b")
    assert later == pytest.approx(-earlier, abs=1e-15) and later > 0


def test_kick_move_with_far_and_near_swapped_fails():
    crossing = T_DRV + 12e-9 + 150e-9
    far = kick_wave(150e-9)
    near = kick_wave(150e-9 + 3e-12, fire=crossing - 1e-9, kick=0.4e-15)
    with pytest.raises(SpiceError):
        fb.kick_move(near, far, "a")


@pytest.mark.parametrize("fire, change", [
    (-0.5e-9, None),                            # edge after the crossing
    (5e-9, None),                               # edge far ahead of the crossing
    (None, None),                               # no edge at all
    (1e-9, lambda wave: wave["ia_p"].__setitem__(500, np.nan)),   # lost current point
    (1e-9, lambda wave: wave["diff_a"].__imul__(-1)),             # filter sign swapped
])
def test_kick_move_garbled_fails(fire, change):
    crossing = T_DRV + 12e-9 + 150e-9
    near = kick_wave(150e-9, fire=None if fire is None else crossing - fire)
    if change:
        change(near)
    with pytest.raises(SpiceError):
        fb.kick_move(kick_wave(150e-9), near, "a")


def test_kick_move_with_a_far_edge_ahead_of_the_crossing_fails():
    crossing = T_DRV + 12e-9 + 150e-9
    far = kick_wave(150e-9, fire=crossing - 30e-9)
    with pytest.raises(SpiceError):
        fb.kick_move(far, kick_wave(150e-9, fire=crossing - 1e-9), "a")


def test_window_charge_known_answer():
    time = np.linspace(0, 10e-9, 101)
    assert fb.window_charge(time, np.full_like(time, 1e-6), 2e-9, 4e-9) == pytest.approx(2e-15)
    # ramp over a window whose ends fall between time points
    ramp = time * 1e-6 / 1e-9
    expected = 0.5 * 1e-6 / 1e-9 * (7.05e-9 ** 2 - 2.03e-9 ** 2)
    assert fb.window_charge(time, ramp, 2.03e-9, 7.05e-9) == pytest.approx(expected, rel=1e-9)


def test_window_charge_ignores_the_density_of_time_points():
    time = np.concatenate([np.linspace(0, 5e-9, 501), np.linspace(5e-9, 10e-9, 11)[1:]])
    current = np.where(time < 5e-9, 1e-6, 2e-6)
    assert fb.window_charge(time, current, 1e-9, 4e-9) == pytest.approx(3e-15)
    assert fb.window_charge(time, current, 6e-9, 9e-9) == pytest.approx(6e-15)


@pytest.mark.parametrize("time, current, start, end", [
    (np.linspace(0, 1e-8, 11), np.ones(11), 4e-9, 2e-9),           # window reversed
    (np.linspace(0, 1e-8, 11), np.ones(11), -1e-9, 2e-9),          # before the run
    (np.linspace(0, 1e-8, 11), np.ones(11), 2e-9, 2e-8),           # past the run
    (np.linspace(0, 1e-8, 11), np.ones(10), 2e-9, 4e-9),           # lengths differ
    (np.linspace(1e-8, 0, 11), np.ones(11), 2e-9, 4e-9),           # time falling
    (np.linspace(0, 1e-8, 11), np.r_[np.ones(5), np.nan, np.ones(5)], 2e-9, 4e-9),
])
def test_window_charge_garbled_fails(time, current, start, end):
    with pytest.raises(SpiceError):
        fb.window_charge(time, current, start, end)


def test_sensed_frontend_puts_an_ammeter_before_each_preamplifier():
    sensed = fb.sensed_frontend(LEVEL)
    for node in ("fa_p", "fa_n", "fb_p", "fb_n"):
        assert f"vsense_{node} {node} {node}_gate 0" in sensed
    assert "xzcda fa_p_gate fa_n_gate ibias_cmpa za_p za_n vdd vss luzrc_zcd" in sensed
    assert "xppfa da0 da1 da2 da3 fa_p fa_n vss luzrc_ppf_a" in sensed
    assert len(sensed.splitlines()) == len(LEVEL.splitlines()) + 4


@pytest.mark.parametrize("swap", [
    ("xzcda fa_p fa_n", "xzcda fa_n fa_p"),     # inputs in the other order
    ("xzcdb fb_p fb_n", "xzcdb fb_p fb_x"),     # another node
    ("xzcdb", "* xzcdb"),                       # preamplifier lost
])
def test_sensed_frontend_refuses_another_level(swap):
    with pytest.raises(SpiceError):
        fb.sensed_frontend(LEVEL.replace(*swap))


def test_kickback_rows_hold_moves_to_5_ps():
    import tomllib
    rows = tomllib.loads((CASES.parents[1] / "signoff" / "frontend.toml").read_text())["spec"]
    limits = {row["figure"]: row["max"] for row in rows if row["name"].startswith("kickback")}
    assert limits == {"frontend.kickback_a_ps": 5, "frontend.kickback_b_ps": 5}

    # a 6 ps move misses the row and has no margin for the step check
    crossing = T_DRV + 12e-9 + 150e-9
    move, _, _, _ = fb.kick_move(kick_wave(150e-9), kick_wave(150e-9 - 6e-12, fire=crossing - 1e-9), "a")
    figure = abs(move) * 1e12
    assert figure > limits["frontend.kickback_a_ps"]
    assert fb.step_ratio(figure, figure, None, 5.0) == np.inf


def test_kick_runs_use_the_delay_search_setting(monkeypatch, tmp_path):
    decks = []

    def fake_run(corner, name, body, levels=(), title=None):
        decks.append(body)
        raise SpiceError("stop after the deck")

    monkeypatch.setattr(fb, "run_deck", fake_run)
    with pytest.raises(SpiceError):
        fb._kick_run(None, "kick", 1.8, 100e-9, 2e-6, (fb.STEP,))
    assert fb.KICK_OPTIONS in decks[0] and fb.OPTIONS not in decks[0]
    assert fb.OPTIONS in fb._circuit(T_DRV, [100e-9], reference=False)


# ------------------------------------------------------------------------------
# Supply pieces
# ------------------------------------------------------------------------------

PIECE_LOW = {"bare": 150e-9, "reference": 157e-9, "ideal": 157.2e-9, "level": 157.3e-9,
             "real": 159e-9, "preamp": 0.29e-9}
PIECE_HIGH = {"bare": 150e-9, "reference": 156.9e-9, "ideal": 157.05e-9, "level": 157.17e-9,
              "real": 158.96e-9, "preamp": 0.28e-9}


def test_piece_moves_known_answer():
    moves = fb.piece_moves(PIECE_LOW, PIECE_HIGH)
    expected = {"filter": 0.0, "load": -100e-12, "drivers": -50e-12, "rail_level": 20e-12,
                "ripple": 90e-12, "preamp": -10e-12}
    assert set(moves) == set(expected)
    for name, value in expected.items():
        assert moves[name] == pytest.approx(value, abs=1e-15), name
    total = sum(moves[name] for name, *_ in fb.PIECES)
    assert total == pytest.approx(PIECE_HIGH["real"] - PIECE_LOW["real"], abs=1e-15)


def test_piece_moves_change_sign_with_the_supply_ends_swapped():
    forward = fb.piece_moves(PIECE_LOW, PIECE_HIGH)
    backward = fb.piece_moves(PIECE_HIGH, PIECE_LOW)
    for name in forward:
        assert backward[name] == pytest.approx(-forward[name], abs=1e-15)


@pytest.mark.parametrize("case", ["bare", "reference", "ideal", "level", "real", "preamp"])
def test_piece_moves_missing_case_fails(case):
    high = {key: value for key, value in PIECE_HIGH.items() if key != case}
    with pytest.raises(SpiceError):
        fb.piece_moves(PIECE_LOW, high)


def test_piece_moves_not_finite_fails():
    with pytest.raises(SpiceError):
        fb.piece_moves(PIECE_LOW, dict(PIECE_HIGH, level=np.nan))


def test_ideal_rail_level_replaces_only_the_rails():
    text = fb.ideal_rail_level(LEVEL, "fe_ideal", "rail_high", "rail_low")
    assert text.startswith(".subckt fe_ideal ") and text.rstrip().endswith(".ends fe_ideal")
    assert "vhi vdrv_hi vss {rail_high}" in text and "vlo vdrv_lo vss {rail_low}" in text
    assert "luzrc_drvref" not in text and ".subckt luzrc_ppf_b_substrate" not in text
    assert text.count("luzrc_drv\n") == 2 and "xzcda fa_p fa_n" in text


@pytest.mark.parametrize("swap", [
    ("xref  vref vdrv_hi vdrv_lo vdd vss luzrc_drvref", "* rails gone"),
    (".subckt luzrc_frontend ", ".subckt luzrc_other "),
])
def test_ideal_rail_level_refuses_another_level(swap):
    with pytest.raises(SpiceError):
        fb.ideal_rail_level(LEVEL.replace(*swap), "fe_ideal", "rail_high", "rail_low")
