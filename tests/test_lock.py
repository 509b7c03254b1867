# ==============================================================================
# test_lock.py     lock checks of the loop bench on a made-up loop
# ==============================================================================

import numpy as np
import pytest

from bench_loader import load_bench
from luzrc import trace

T = 1.142857e-6
PS = 1e-12
FIRST_EDGE = 0.1e-6
BOOT = 1                 # sequencer state before the preset load

CODE_TIME   = 15 * PS    # crossing-to-target time of one fine code
THRESHOLD   = 225 * PS   # decision threshold in crossing-to-target time
SCATTER     = 6.9 * PS   # cycle-to-cycle scatter of the path deck
UNCERTAINTY = 36 * PS    # timing uncertainty of the in-lock run
TRANSIENT   = -0.9e-9    # first crossing after the operating point, late

START = 600
SETTLING_EDGES = 35      # 36 drive cycles: the load, then 17 A updates
SETTLING_ERROR = 8
SETTLING_GEAR  = 8
SETTLING_HOLD  = 8
SETTLING_SPAN  = 2
AGREEMENT      = 2
LOCK_EDGES     = 12      # two preset cycles, then ten drive cycles
LOCK_CYCLES    = 10
REVERSAL_BY    = 5
THRESHOLD_NEAR = 50 * PS
RELOCK_CODES   = 24
RELOCK_EDGES   = 66      # 66 drive cycles: the load, then 33 A updates

KEYS = ("time", "fine_before", "fine", "dec_a", "dec_b", "parity", "gear", "locked", "state",
        "band", "theta_a", "phase_b", "code")


# ------------------------------------------------------------------------------
# Made-up loop
# ------------------------------------------------------------------------------

def plant(lock_point):
    """Bang-bang sampler: 1 while the code in effect lies below the lock point."""
    return lambda index, code: int(code < lock_point)


def sequence(decisions):
    """Decisions given in order, whatever the code."""
    decisions = list(decisions)
    return lambda index, code: decisions[index]


def loop_run(start, lock_point, edges, gear=1, preset_cycles=1, decide=None, scatter=0.0,
             seed=1, transient=None):
    """Rows shaped as trace.drive_rows makes them, with filter A's crossing
    and the target edge of the cycle that each edge ends. The load comes at
    edge PRESET_CYCLES - 1, then an A update every other edge. Each A update
    steps the fine code by the gear in its decision's sense, and a reversal
    halves the gear after the step, down to 1. SCATTER moves each target
    edge by up to that much either way. TRANSIENT puts filter A's
    late start into the first full cycle (ending at edge 1): "late" lets the
    sampler follow the late crossing, "against" makes it decide 1 against it."""
    decide = decide or plant(lock_point)
    generator = np.random.default_rng(seed)
    load = preset_cycles - 1
    rows = {key: [] for key in KEYS}
    crossings, targets = [], []
    fine, last, index = start, None, 0
    for edge in range(edges):
        when = FIRST_EDGE + edge * T
        live = edge - load - 1
        update = live >= 0 and live % 2 == 0
        cross_to_target = (lock_point - fine) * CODE_TIME + THRESHOLD
        if edge == 1 and transient:
            cross_to_target += TRANSIENT
        noise = generator.uniform(-scatter, scatter) if scatter else 0.0
        crossings.append(when - T / 2)
        targets.append(when - T / 2 + cross_to_target + noise)

        decision = 0
        if update:
            decision = decide(index, fine)
            index += 1
        if edge == 1 and transient:
            decision = int(cross_to_target > THRESHOLD) if transient == "late" else 1
        before = fine
        if update:
            fine = before + (gear if decision else -gear)
            if last is not None and decision != last and gear > 1:
                gear //= 2
            last = decision

        rows["time"].append(when)
        rows["fine_before"].append(before)
        rows["fine"].append(fine)
        rows["dec_a"].append(decision)
        rows["dec_b"].append(0)
        rows["parity"].append(int(update) if live >= 0 else 0)
        rows["gear"].append(gear)
        rows["locked"].append(0)
        rows["state"].append(trace.TRACK if edge >= load else BOOT)
        rows["band"].append(12)
        rows["theta_a"].append(2187)
        rows["phase_b"].append(2004)
        rows["code"].append(2187)
    rows = {key: np.array(values) for key, values in rows.items()}
    return rows, np.array(crossings), np.array(targets)


def settling(start, lock_point, decide=None, transient=None):
    """A settling run on the stand-in, judged as the bench judges it."""
    rows, _, _ = loop_run(start, lock_point, SETTLING_EDGES, SETTLING_GEAR, decide=decide,
                          transient=transient)
    a_rows = trace.a_updates(trace.after_load(rows))
    held, first = trace.settled_window(a_rows, SETTLING_HOLD, SETTLING_SPAN)
    code = trace.settled_code(a_rows, SETTLING_HOLD) if held else np.nan
    return {"held": held, "first": first, "code": code, "a_rows": a_rows}


def settling_pair(predicted, lock_point, decide_up=None, decide_down=None, transient=None):
    up = settling(predicted + SETTLING_ERROR, lock_point, decide_up, transient)
    down = settling(predicted - SETTLING_ERROR, lock_point, decide_down, transient)
    passed = up["held"] and down["held"] and \
        trace.settling_pair(up["code"], down["code"], AGREEMENT)
    return passed, up, down


def in_lock_run(start, lock_point, scatter=0.0, seed=1, decide=None, transient=None,
                preset_cycles=2):
    """An in-lock run in gear 1, ten drive cycles after its preset cycles."""
    rows, crossings, targets = loop_run(start, lock_point, LOCK_EDGES + preset_cycles - 2,
                                        preset_cycles=preset_cycles, decide=decide,
                                        scatter=scatter, seed=seed, transient=transient)
    return rows, crossings, targets


def lock_chain(rows, crossings, targets, offset=THRESHOLD, dco_counts=None,
               target_counts=None):
    """The in-lock checks of the bench on the rows after the preset load:
    cycle checks, first reversal, and the threshold fitted inside the run
    with its sense, its distance from the front end's offset and the
    judgement of every decision against it."""
    load = int(np.flatnonzero(rows["state"] == trace.TRACK)[0])
    live = {key: values[:LOCK_CYCLES] for key, values in trace.after_load(rows).items()}
    a_index = load + 1 + np.flatnonzero(live["parity"] == 1)
    a_rows = trace.a_updates(live)
    dco_counts = [32] * LOCK_CYCLES if dco_counts is None else dco_counts
    target_counts = [1] * LOCK_CYCLES if target_counts is None else target_counts
    checks = trace.cycle_checks(live, dco_counts, target_counts, LOCK_CYCLES, LOCK_CYCLES // 2)
    checks.update(trace.reversal_check(a_rows, REVERSAL_BY, 1))
    threshold, sense = trace.fitted_threshold(a_rows["dec_a"], crossings[a_index],
                                              targets[a_index], UNCERTAINTY)
    checks["sense"] = sense
    checks["threshold_near"] = sense and abs(threshold - offset) <= THRESHOLD_NEAR
    if sense:
        agree, judged = trace.judge_decisions(a_rows["dec_a"], crossings[a_index],
                                              targets[a_index], threshold, UNCERTAINTY)
        checks["waveform"] = bool(np.all(agree[judged]))
    else:
        checks["waveform"] = False
    return checks


def failed(checks):
    return sorted(name for name, passed in checks.items() if not passed)


# ------------------------------------------------------------------------------
# The made-up loop itself
# ------------------------------------------------------------------------------

def test_loop_rows_known_answer():
    rows, _, _ = loop_run(START + 8, START, SETTLING_EDGES, SETTLING_GEAR)
    a_rows = trace.a_updates(trace.after_load(rows))
    assert list(a_rows["fine"][:7]) == [600, 592, 600, 596, 598, 599, 600]
    assert list(a_rows["gear"][:7]) == [8, 8, 4, 2, 1, 1, 1]
    assert len(a_rows["fine"]) == 17
    assert np.all(np.diff(trace.after_load(rows)["parity"]) != 0)


def test_loop_matches_the_bench():
    bench = load_bench("loop")
    assert (bench.SETTLING_ERROR, bench.SETTLING_GEAR, bench.SETTLING_HOLD, bench.SETTLING_SPAN,
            bench.AGREEMENT) == (SETTLING_ERROR, SETTLING_GEAR, SETTLING_HOLD, SETTLING_SPAN,
                                 AGREEMENT)
    assert (bench.PRESET_CYCLES, bench.LOCK_CYCLES, bench.REVERSAL_BY, bench.REVERSAL_WITHIN,
            bench.THRESHOLD_NEAR) == (2, LOCK_CYCLES, REVERSAL_BY, 1, THRESHOLD_NEAR)
    assert (bench.RELOCK_WITHIN, bench.RELOCK_HOLD) == (1, 4)
    assert bench.SETTLING_CYCLES == SETTLING_EDGES + 1
    assert 2 * (RELOCK_CODES + bench.RELOCK_MARGIN) + 2 == RELOCK_EDGES


def test_loop_rows_load_edge():
    rows, _, _ = in_lock_run(START, START)
    assert int(np.flatnonzero(rows["state"] == trace.TRACK)[0]) == 1
    live = trace.after_load(rows)
    assert len(live["time"]) == LOCK_CYCLES
    assert list(live["parity"][:2]) == [1, 0]


# ------------------------------------------------------------------------------
# Healthy loops
# ------------------------------------------------------------------------------

IN_LOCK_POINTS = [0, 1, 2, 3, 4, -1, -2, -3, 0.5, 1.5, 2.5, 3.5, -0.5, -1.5, -2.5, -3.5, -3.99]


@pytest.mark.parametrize("scatter", [0.0, SCATTER])
@pytest.mark.parametrize("distance", IN_LOCK_POINTS)
def test_in_lock_healthy(distance, scatter):
    rows, crossings, targets = in_lock_run(START, START + distance, scatter, seed=7)
    assert failed(lock_chain(rows, crossings, targets)) == []


@pytest.mark.parametrize("seed", range(20))
def test_in_lock_healthy_scatter_seeds(seed):
    rows, crossings, targets = in_lock_run(START, START + 2.5, SCATTER, seed=seed)
    assert failed(lock_chain(rows, crossings, targets)) == []


def test_in_lock_four_codes_below_on_the_lock_point():
    """A lock point exactly 4 codes below the start fails, although 3.99 codes
    below passes. The code on the lock point decides 0, so the code takes a
    fifth step down and first turns at the sixth A update."""
    rows, crossings, targets = in_lock_run(START, START - 4)
    assert failed(lock_chain(rows, crossings, targets)) == \
        ["after_within", "one_direction", "reversal", "sense", "threshold_near", "waveform"]
    assert list(trace.a_updates(trace.after_load(rows))["dec_a"]) == [0] * 5


@pytest.mark.parametrize("distance", [4.5, 5, -4.5, -5])
def test_in_lock_too_far_fails(distance):
    rows, crossings, targets = in_lock_run(START, START + distance)
    assert "reversal" in failed(lock_chain(rows, crossings, targets))


@pytest.mark.parametrize("offset", [0, 0.5, 3, -3, 7, -7])
def test_settling_pair_healthy(offset):
    passed, up, down = settling_pair(START, START + offset)
    assert passed
    centre = np.ceil(START + offset) - 0.5
    assert abs(trace.lock_code(up["a_rows"], down["a_rows"], SETTLING_HOLD) - centre) <= 0.5


def test_settling_pair_known_answer():
    passed, up, down = settling_pair(START, START)
    assert passed
    assert (up["code"], down["code"]) == (599.5, 599.5)
    assert (up["first"], down["first"]) == (4, 5)
    assert trace.lock_code(up["a_rows"], down["a_rows"], SETTLING_HOLD) == 600


def test_settling_pair_survives_the_transient():
    """The settling runs load at the first edge, so their first A update
    follows filter A's late start; the run from below loses one gear-8 step
    and still settles."""
    passed, up, down = settling_pair(START, START + 0.5, transient="late")
    assert passed
    assert down["a_rows"]["dec_a"][0] == 0


def test_relock_known_answer():
    rows, _, _ = loop_run(START + RELOCK_CODES, START, RELOCK_EDGES, gear=1)
    a_rows = trace.a_updates(trace.after_load(rows))
    assert trace.relock_updates(a_rows, START, 1, 4) == 23
    assert trace.relock_updates(a_rows, START, 0, 4) is None


def test_relock_from_below():
    rows, _, _ = loop_run(START - RELOCK_CODES, START, RELOCK_EDGES, gear=1)
    a_rows = trace.a_updates(trace.after_load(rows))
    assert trace.relock_updates(a_rows, START, 1, 4) == 23


# ------------------------------------------------------------------------------
# Stuck and inverted decisions, missing edges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stuck", [0, 1])
def test_stuck_in_lock_fails(stuck):
    """The logic follows a stuck decision correctly, so the cycle checks pass;
    the reversal and the fitted threshold stop it."""
    rows, crossings, targets = in_lock_run(START, START, decide=lambda index, code: stuck)
    assert failed(lock_chain(rows, crossings, targets)) == \
        ["after_within", "one_direction", "reversal", "sense", "threshold_near", "waveform"]


@pytest.mark.parametrize("stuck", [0, 1])
def test_stuck_settling_fails(stuck):
    passed, up, down = settling_pair(START, START, lambda index, code: stuck,
                                     lambda index, code: stuck)
    assert not passed and not up["held"] and not down["held"]


def inverted(lock_point):
    return lambda index, code: int(code >= lock_point)


@pytest.mark.parametrize("distance", [0, 0.5, -2])
def test_inverted_in_lock_fails(distance):
    """An inverted sampler runs the code away from the lock point."""
    rows, crossings, targets = in_lock_run(START, START + distance,
                                           decide=inverted(START + distance))
    checks = lock_chain(rows, crossings, targets)
    assert checks["cycles"] and checks["a_updates"] and checks["signs"]
    assert not checks["reversal"] and not checks["sense"]


def test_inverted_settling_fails():
    passed, up, down = settling_pair(START, START, inverted(START), inverted(START))
    assert not passed and not up["held"] and not down["held"]


def test_inverted_in_trace_only_fails():
    """Decisions flipped in the trace while the codes moved as before: the
    reversal and the fitted threshold pass them, and the signs check stops
    them."""
    rows, crossings, targets = in_lock_run(START, START + 0.5)
    rows["dec_a"] = np.where(rows["parity"] == 1, 1 - rows["dec_a"], rows["dec_a"])
    assert failed(lock_chain(rows, crossings, targets)) == ["signs"]


def test_inverted_sense_in_small_limit_cycle():
    """Flipped decisions in a tight limit cycle overlap by one code only, well
    inside twice the uncertainty, so the sense check alone passes them; the
    signs check stops the trace."""
    rows, crossings, targets = in_lock_run(START, START + 0.5)
    live = trace.after_load(rows)
    a_rows = trace.a_updates(live)
    index = 2 + np.flatnonzero(live["parity"] == 1)
    _, sense = trace.fitted_threshold(1 - a_rows["dec_a"], crossings[index], targets[index],
                                      UNCERTAINTY)
    assert sense
    _, sense = trace.fitted_threshold(1 - a_rows["dec_a"], crossings[index], targets[index], 0)
    assert not sense


@pytest.mark.parametrize("dco, target", [([32] * 4 + [31] + [32] * 5, [1] * 10),
                                         ([32] * 10, [1] * 6 + [0] + [1] * 3)])
def test_missing_edge_fails(dco, target):
    rows, crossings, targets = in_lock_run(START, START + 0.5)
    assert failed(lock_chain(rows, crossings, targets, dco_counts=dco, target_counts=target)) \
        == ["cycles"]


def test_missing_drive_cycle_fails():
    rows, crossings, targets = in_lock_run(START, START + 0.5)
    checks = trace.cycle_checks(trace.after_load(rows), [32] * 9, [1] * 9, LOCK_CYCLES,
                                LOCK_CYCLES // 2)
    assert not checks["cycles"]


# ------------------------------------------------------------------------------
# Filter A's late start
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("transient", ["late", "against"])
@pytest.mark.parametrize("distance", [0, 2, 3.5, -2.5])
def test_transient_kept_out_by_preset_cycles(distance, transient):
    """With two preset cycles the late first cycle ends on the load edge, so
    its decision is dropped with the rows before the load."""
    rows, crossings, targets = in_lock_run(START, START + distance, transient=transient)
    load = int(np.flatnonzero(rows["state"] == trace.TRACK)[0])
    assert load == 1
    assert targets[load] - crossings[load] < -0.5e-9
    assert failed(lock_chain(rows, crossings, targets)) == []


@pytest.mark.parametrize("distance", [1, 2, 3, 0.5])
def test_transient_late_caught_by_reversal(distance):
    """In the judged run, a first decision of 0 that follows the late crossing
    agrees with its waveform, so the sense and the judgement pass it; with the
    lock point above the start the code then climbs more than one code past
    the turn, which the reversal check stops."""
    rows, crossings, targets = in_lock_run(START, START + distance, transient="late",
                                           preset_cycles=1)
    checks = lock_chain(rows, crossings, targets)
    assert trace.a_updates(trace.after_load(rows))["dec_a"][0] == 0
    assert checks["sense"] and checks["waveform"]
    assert not checks["after_within"]


@pytest.mark.parametrize("distance", [0, -0.5, -2])
def test_transient_late_within_rules_passes(distance):
    """With the lock point at or below the start the late first decision is
    the one the loop would have made anyway, and the run passes."""
    rows, crossings, targets = in_lock_run(START, START + distance, transient="late",
                                           preset_cycles=1)
    assert failed(lock_chain(rows, crossings, targets)) == []


@pytest.mark.parametrize("distance", [0, 0.5, -2])
def test_transient_against_caught_by_threshold(distance):
    """A first decision of 1 against a margin of -0.9 ns: the decisions of
    each kind overlap by far more than twice the uncertainty, so the fitted
    threshold has no sense, and the waveform judgement fails with it."""
    rows, crossings, targets = in_lock_run(START, START + distance, transient="against",
                                           preset_cycles=1)
    checks = lock_chain(rows, crossings, targets)
    assert not checks["sense"] and not checks["threshold_near"] and not checks["waveform"]


def test_judgement_follows_the_sense():
    """Against its own fitted threshold, a run whose sense holds has every
    judged decision agreeing, so the waveform judgement can only fail with
    the sense; the front end's offset is the check from outside the run."""
    generator = np.random.default_rng(11)
    for _ in range(500):
        times = generator.uniform(-60, 60, 5) * PS + THRESHOLD
        decisions = generator.integers(0, 2, 5)
        threshold, sense = trace.fitted_threshold(decisions, np.zeros(5), times, UNCERTAINTY)
        if sense:
            agree, judged = trace.judge_decisions(decisions, np.zeros(5), times, threshold,
                                                  UNCERTAINTY)
            assert np.all(agree[judged])


# ------------------------------------------------------------------------------
# Random decisions
# ------------------------------------------------------------------------------

RANDOM_RUNS = 10000


def random_decisions(generator, count):
    decisions = generator.integers(0, 2, count)
    return lambda index, code: int(decisions[index])


def test_random_settling_fails():
    generator = np.random.default_rng(3)
    passed, _, _ = settling_pair(START, START, random_decisions(generator, 17),
                                 random_decisions(generator, 17))
    assert not passed


def test_one_random_in_lock_run_fails():
    """Two turns in a row leave the code two below the turn's code."""
    rows, crossings, targets = in_lock_run(START, START,
                                           decide=sequence([1, 0, 0, 1, 1]))
    assert failed(lock_chain(rows, crossings, targets)) == ["after_within"]


@pytest.fixture(scope="module")
def random_pairs():
    """Settling pairs with random decisions, each run its own seeded sequence."""
    generator = np.random.default_rng(2026)
    return [settling_pair(START, START, random_decisions(generator, 17),
                          random_decisions(generator, 17)) for _ in range(RANDOM_RUNS)]


def test_random_settling_pair_fraction(random_pairs):
    """0.24 % of 10,000 random pairs settled in both runs within 2 codes of
    each other (about 21 % of single runs settle), against a bound of 0.5 %."""
    passes = sum(passed for passed, _, _ in random_pairs)
    assert 0 < passes / RANDOM_RUNS < 0.005


def test_random_in_lock_fraction():
    """32.8 % of 10,000 random in-lock runs from the lock point passed the
    cycle checks, the reversal check and the fitted threshold with its
    distance from the front end's offset, against a bound of 40 % (12 of the
    32 sequences, 37.5 %, pass the reversal check alone). Five A updates
    around the lock point cannot tell a random sampler from a limit cycle,
    so the settling pair must stop it."""
    generator = np.random.default_rng(2027)
    passes = 0
    for seed in range(RANDOM_RUNS):
        rows, crossings, targets = in_lock_run(START, START, SCATTER, seed,
                                               random_decisions(generator, 5))
        passes += not failed(lock_chain(rows, crossings, targets))
    assert passes / RANDOM_RUNS < 0.4


def test_random_reversal_exact_count():
    """12 of the 32 sequences of five decisions pass the reversal check."""
    passes = 0
    for number in range(32):
        decisions = [(number >> bit) & 1 for bit in range(5)]
        rows, _, _ = in_lock_run(START, START, decide=sequence(decisions))
        a_rows = trace.a_updates(trace.after_load(rows))
        passes += all(trace.reversal_check(a_rows, REVERSAL_BY, 1).values())
    assert passes == 12


def test_random_chain_fraction(random_pairs):
    """The same random sampler through the settling pair and then the in-lock
    run at the pair's lock code: 0.01 % of 10,000, against a bound of 0.1 %.
    The codes that random pairs settle on lie up to 22 codes from the lock
    point, and the fitted threshold's distance from the front end's offset
    stops most of them."""
    generator = np.random.default_rng(2028)
    passes = 0
    for seed, (passed, up, down) in enumerate(random_pairs):
        if not passed:
            continue
        code = trace.lock_code(up["a_rows"], down["a_rows"], SETTLING_HOLD)
        rows, crossings, targets = in_lock_run(code, START, SCATTER, seed,
                                               random_decisions(generator, 5))
        passes += not failed(lock_chain(rows, crossings, targets))
    assert passes / RANDOM_RUNS < 0.001


# ------------------------------------------------------------------------------
# settling_pair and lock_code
# ------------------------------------------------------------------------------

def test_settling_pair_known_answer_values():
    assert trace.settling_pair(652.25, 652.75)
    assert trace.settling_pair(650.0, 652.0)
    assert not trace.settling_pair(650.0, 652.5)
    assert not trace.settling_pair(650.0, 651.5, tolerance=1)


def test_settling_pair_both_orders():
    for pair in [(652.25, 652.75), (650.0, 652.5), (576.75, 577.25)]:
        assert trace.settling_pair(*pair) == trace.settling_pair(*reversed(pair))


@pytest.mark.parametrize("pair", [(float("nan"), 600.0), (600.0, float("nan")),
                                  (float("inf"), 600.0)])
def test_settling_pair_garbled(pair):
    with pytest.raises(ValueError):
        trace.settling_pair(*pair)


def tail(codes, lead=(640, 620)):
    return {"fine": np.array(list(lead) + list(codes))}


def test_lock_code_known_answer():
    up, down = tail([652, 653] * 4), tail([652, 653] * 4)
    assert trace.lock_code(up, down, 8) == 653
    assert trace.lock_code(tail([651, 652] * 4), tail([652, 653] * 4), 8) == 652
    assert trace.lock_code(tail([652, 652, 653, 652] * 2), tail([652, 653, 653, 653] * 2), 8) \
        == 653
    assert trace.lock_code(tail([652, 652, 653, 652] * 2), tail([652, 652, 653, 653] * 2), 8) \
        == 652


def test_lock_code_both_orders():
    up, down = tail([651, 652] * 4), tail([653, 654, 653, 653] * 2)
    assert trace.lock_code(up, down, 8) == trace.lock_code(down, up, 8)


def test_lock_code_uses_the_last_updates():
    codes = [600, 601] * 4 + [610, 611] * 4
    assert trace.lock_code(tail(codes), tail(codes), 8) == 611
    assert trace.lock_code(tail(codes[::-1]), tail(codes[::-1]), 8) == 601


@pytest.mark.parametrize("up, down", [({"fine": np.arange(7)}, tail([600] * 8)),
                                      (tail([600] * 8), {"fine": np.array([])}),
                                      (tail([np.nan] + [600] * 7), tail([600] * 8)),
                                      (tail([600] * 8), tail([np.inf] * 8))])
def test_lock_code_garbled(up, down):
    with pytest.raises(ValueError):
        trace.lock_code(up, down, 8)


# ------------------------------------------------------------------------------
# reversal_check
# ------------------------------------------------------------------------------

def a_rows_of(decisions, start=600):
    """A updates in gear 1 stepping from START by DECISIONS."""
    steps = np.where(np.asarray(decisions) == 1, 1, -1)
    fine = start + np.cumsum(steps)
    return {"dec_a": np.asarray(decisions), "fine": fine,
            "fine_before": np.concatenate(([start], fine))[:-1]}


@pytest.mark.parametrize("decisions, expected", [
    ([0, 1, 0, 1, 0], (True, True, True)),
    ([1, 1, 1, 1, 0], (True, True, True)),
    ([1, 1, 0, 1, 1], (True, True, True)),
    ([1, 1, 0, 0, 1], (True, True, False)),
    ([1, 1, 1, 1, 1], (False, False, False)),
    ([0, 0, 0, 0, 0, 1], (False, False, False)),
    ([1, 0, 0, 0, 1], (True, True, False)),
])
def test_reversal_check_known_answer(decisions, expected):
    checks = trace.reversal_check(a_rows_of(decisions), 5, 1)
    assert (checks["reversal"], checks["one_direction"], checks["after_within"]) == expected


def test_reversal_check_order_matters():
    # the same decisions in another order
    assert all(trace.reversal_check(a_rows_of([1, 1, 0, 1, 0]), 5, 1).values())
    assert not all(trace.reversal_check(a_rows_of([1, 0, 0, 1, 1]), 5, 1).values())


def test_reversal_check_turn_on_the_previous_code():
    # the turn's code is the one before the reversing update
    checks = trace.reversal_check(a_rows_of([0, 0, 1, 0, 1]), 5, 1)
    assert all(checks.values())
    checks = trace.reversal_check(a_rows_of([0, 0, 1, 1, 0]), 5, 1)
    assert not checks["after_within"]


def test_reversal_check_standing_code_fails():
    a_rows = a_rows_of([0, 1, 0, 1, 0])
    a_rows["fine"][0] = a_rows["fine_before"][0]
    a_rows["fine_before"][1] = a_rows["fine"][0]
    assert not trace.reversal_check(a_rows, 5, 1)["one_direction"]


@pytest.mark.parametrize("damage", [
    lambda rows: dict(rows, fine=rows["fine"][:-1]),
    lambda rows: dict(rows, dec_a=np.array([0, 1, 2, 1, 0])),
    lambda rows: dict(rows, dec_a=np.array([0, 1, -1, 1, 0])),
    lambda rows: dict(rows, fine=np.where(np.arange(5) == 0, np.nan, rows["fine"])),
    lambda rows: dict(rows, fine_before=np.where(np.arange(5) == 3, np.nan,
                                                 rows["fine_before"])),
])
def test_reversal_check_garbled(damage):
    with pytest.raises(ValueError):
        trace.reversal_check(damage(a_rows_of([0, 1, 0, 1, 0])), 5, 1)


@pytest.mark.parametrize("decisions", [[], [0]])
def test_reversal_check_too_few_updates_fails(decisions):
    assert not any(trace.reversal_check(a_rows_of(decisions), 5, 1).values())


# ------------------------------------------------------------------------------
# fitted_threshold
# ------------------------------------------------------------------------------

def test_fitted_threshold_known_answer():
    times = np.array([240, 225, 240, 225, 240]) * PS
    threshold, sense = trace.fitted_threshold([1, 0, 1, 0, 1], np.zeros(5), times, 0)
    assert threshold == pytest.approx(232.5 * PS) and sense
    # overlap of 5 ps: a sense within twice an uncertainty of 2.6 ps, not 2.4 ps
    times = np.array([230, 235, 240, 225, 240]) * PS
    threshold, sense = trace.fitted_threshold([1, 0, 1, 0, 1], np.zeros(5), times, 2.6 * PS)
    assert threshold == pytest.approx(232.5 * PS) and sense
    assert not trace.fitted_threshold([1, 0, 1, 0, 1], np.zeros(5), times, 2.4 * PS)[1]


def test_fitted_threshold_crossings_and_targets():
    crossings = np.array([1.0, 2.0, 3.0]) * 1e-6
    threshold, sense = trace.fitted_threshold([0, 1, 0], crossings,
                                              crossings + np.array([200, 250, 210]) * PS, 0)
    assert threshold == pytest.approx(230 * PS) and sense


def test_fitted_threshold_order_matters():
    times = np.array([200, 215, 230, 245, 260]) * PS
    assert trace.fitted_threshold([0, 0, 1, 1, 1], np.zeros(5), times, 10 * PS)[1]
    assert not trace.fitted_threshold([1, 1, 1, 0, 0], np.zeros(5), times, 10 * PS)[1]
    # the same pairs of decision and time in another order
    order = [3, 0, 4, 1, 2]
    assert trace.fitted_threshold(np.array([0, 0, 1, 1, 1])[order], np.zeros(5),
                                  times[order], UNCERTAINTY) == \
        trace.fitted_threshold([0, 0, 1, 1, 1], np.zeros(5), times, UNCERTAINTY)


@pytest.mark.parametrize("decisions", [[0, 0, 0], [1, 1, 1], []])
def test_fitted_threshold_one_kind_fails(decisions):
    count = len(decisions)
    threshold, sense = trace.fitted_threshold(decisions, np.zeros(count),
                                              np.full(count, 225 * PS), UNCERTAINTY)
    assert not sense and np.isnan(threshold)


@pytest.mark.parametrize("decisions, crossings, targets", [
    ([0, 1], np.zeros(3), np.ones(3)),
    ([0, 1, 0], np.zeros(1), np.ones(3)),
    ([0, 1, 0], np.zeros(3), np.ones(1)),
    ([0, 1, 0], np.zeros(3), np.array([1.0, np.nan, 1.0])),
    ([0, 1, 0], np.array([np.nan, 0.0, 0.0]), np.ones(3)),
    ([0, 2, 0], np.zeros(3), np.ones(3)),
    ([0, 1, -1], np.zeros(3), np.ones(3)),
])
def test_fitted_threshold_garbled(decisions, crossings, targets):
    with pytest.raises(ValueError):
        trace.fitted_threshold(decisions, crossings, targets, UNCERTAINTY)


# ------------------------------------------------------------------------------
# relock_updates
# ------------------------------------------------------------------------------

def test_relock_updates_known_answer():
    fine = {"fine": np.array([623, 622, 621, 620, 601, 600, 601, 600])}
    assert trace.relock_updates(fine, 600, 1, 4) == 5
    assert trace.relock_updates(fine, 600, 1, 5) is None
    assert trace.relock_updates(fine, 600, 0, 1) == 8


def test_relock_updates_leaving_again():
    fine = {"fine": np.array([605, 601, 600, 603, 601, 600, 601, 600])}
    assert trace.relock_updates(fine, 600, 1, 4) == 5


def test_relock_updates_order_matters():
    fine = np.array([606, 604, 602, 601, 600, 601, 600, 601])
    assert trace.relock_updates({"fine": fine}, 600, 1, 4) == 4
    assert trace.relock_updates({"fine": fine[::-1]}, 600, 1, 4) is None


@pytest.mark.parametrize("fine", [[], [600, 601, 600]])
def test_relock_updates_too_few_fails(fine):
    assert trace.relock_updates({"fine": np.array(fine, int)}, 600, 1, 4) is None


@pytest.mark.parametrize("fine, code", [(np.array([620, 610, 600, 601, 600, 601]), np.nan),
                                        (np.array([620, 610, 600, 601, 600, 601]), np.inf),
                                        (np.array([620, np.nan, 600, 601, 600, 601]), 600)])
def test_relock_updates_garbled(fine, code):
    with pytest.raises(ValueError):
        trace.relock_updates({"fine": fine}, code, 1, 4)


# ------------------------------------------------------------------------------
# The bench's own in-lock checks, with its twin
# ------------------------------------------------------------------------------

def bench_run(rows, crossings, targets, cycles=LOCK_CYCLES, uncertainty=UNCERTAINTY):
    """What the bench's in_lock hands to lock_checks, from a made-up run."""
    load = int(np.flatnonzero(rows["state"] == trace.TRACK)[0])
    live = {key: values[:cycles] for key, values in trace.after_load(rows).items()}
    a_index = load + 1 + np.flatnonzero(live["parity"] == 1)
    a_rows = trace.a_updates(live)
    crossings, targets = crossings[a_index], targets[a_index]
    checks = trace.cycle_checks(live, [32] * cycles, [1] * cycles, cycles, cycles // 2)
    threshold, sense = trace.fitted_threshold(a_rows["dec_a"], crossings, targets, uncertainty)
    if sense:
        agree, judged = trace.judge_decisions(a_rows["dec_a"], crossings, targets, threshold,
                                              uncertainty)
    else:
        agree, judged = np.zeros(len(targets), bool), np.zeros(len(targets), bool)
    return {"checks": checks, "a_rows": a_rows, "agree": agree, "judged": judged,
            "threshold": threshold, "sense": sense, "times": targets - crossings,
            "cpu_s": 1.0, "cpu_per_us": 1.0}


def bench_checks(monkeypatch, capsys, lock, twin, offset=THRESHOLD, start=0):
    """The bench's lock_checks on made-up runs: its result and every check it
    printed. The window figures need a waveform, so they are left out."""
    bench = load_bench("loop")
    monkeypatch.setattr(bench, "window_figures", lambda run, vdd: {})
    monkeypatch.setattr(bench, "LOCK_START", start)
    monkeypatch.setattr(bench, "REVERSAL_BY", REVERSAL_BY + start)
    capsys.readouterr()
    passed = bench.lock_checks(lock, twin, offset, UNCERTAINTY, 1.8)
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("lock_") and value in ("0", "1") and \
                not any(part in name for part in ("update", "cpu", "judged")):
            printed[name[len("lock_"):]] = value == "1"
    return passed, printed


def healthy_pair(distance=1.5):
    rows, crossings, targets = in_lock_run(START, START + distance)
    twin_rows, twin_crossings, twin_targets = in_lock_run(START, START + distance)
    return (bench_run(rows, crossings, targets),
            bench_run(twin_rows, twin_crossings, twin_targets, cycles=3))


def test_bench_checks_healthy(monkeypatch, capsys):
    lock, twin = healthy_pair()
    passed, printed = bench_checks(monkeypatch, capsys, lock, twin)
    assert passed and all(printed.values())
    assert {"reversal", "threshold_near", "waveform", "twin_decisions"} <= set(printed)


def test_bench_checks_twin_decides_otherwise(monkeypatch, capsys):
    lock, twin = healthy_pair()
    twin["a_rows"] = dict(twin["a_rows"], dec_a=1 - twin["a_rows"]["dec_a"])
    passed, printed = bench_checks(monkeypatch, capsys, lock, twin)
    assert not passed and not printed["twin_decisions"]


def test_bench_checks_threshold_far_from_offset(monkeypatch, capsys):
    lock, twin = healthy_pair()
    passed, printed = bench_checks(monkeypatch, capsys, lock, twin,
                                   offset=THRESHOLD + THRESHOLD_NEAR + 10 * PS)
    assert not passed and not printed["threshold_near"]


@pytest.mark.parametrize("stuck", [0, 1])
def test_bench_checks_stuck(monkeypatch, capsys, stuck):
    rows, crossings, targets = in_lock_run(START, START + 1.5, decide=lambda index, fine: stuck)
    lock = bench_run(rows, crossings, targets)
    _, twin = healthy_pair()
    passed, printed = bench_checks(monkeypatch, capsys, lock, twin)
    assert not passed and not printed["reversal"] and not printed["waveform"]


def test_bench_checks_approach_must_step_down(monkeypatch, capsys):
    # started below its lock point, the run steps up first: the approach
    # run from above must fail its direction check
    rows, crossings, targets = in_lock_run(START, START + 2.5)
    lock = bench_run(rows, crossings, targets)
    passed, printed = bench_checks(monkeypatch, capsys, lock, None, start=6)
    assert not passed and not printed["toward"]
    rows, crossings, targets = in_lock_run(START, START - 2.5)
    lock = bench_run(rows, crossings, targets)
    passed, printed = bench_checks(monkeypatch, capsys, lock, None, start=6)
    assert passed and printed["toward"]
