# ==============================================================================
# test_lock.py     loop bench's lock checks on made-up closed-loop runs
# ==============================================================================

from dataclasses import dataclass, field, replace
from types import SimpleNamespace

import numpy as np
import pytest

from bench_loader import load_bench
from luzrc import trace
from luzrc.loopdeck import T_DRIVE, Preset

PS = 1e-12
FIRST_EDGE = 0.1e-6      # first clk_drv rise, the preset load with one preset cycle
BOOT = 1                 # sequencer state before the preset load
VDD = 1.8
RAIL_HI, RAIL_LO = 1.23, 0.57
EDGE = 20 * PS           # half the width of every made-up edge
SWING = 0.1              # filter differential either side of a crossing

CROSS_A = 152e-9         # filter crossings after their d0
CROSS_B = 150e-9
CROSS_PER_CODE = 2 * PS  # move of a crossing after d0 a fine code, (k - phi) / k of a step
OFFSET_A = 180 * PS      # effective offsets, as the front-end bench gives them
OFFSET_B = 140 * PS
B_STEP = T_DRIVE / 32 / 8 / 64   # one DTC code, 69.75 ps

FINE_STEPS = {"tt": 15.01 * PS, "ss": 13.90 * PS, "ff": 15.37 * PS}
SCATTER = 5 * PS         # fixed-code scatter, peak to peak
WALK = 1 * PS
COMMON = 15 * PS
START_REST = (130 * PS, 4 * PS, 1 * PS)   # filter's late crossing in the first cycles
HEALTHY_RUNS = 200       # healthy runs a corner with lock points drawn anywhere

START, PHASE_B, THETA_A, BAND = 604, 2006, 2187, 9
PRESET = Preset(band=BAND, fine=START, theta_a=THETA_A, phase_b=PHASE_B, gear=1)
SETTLING_PRESET = replace(PRESET, gear=8)


# ------------------------------------------------------------------------------
# Made-up loop
# ------------------------------------------------------------------------------

@dataclass
class Loop:
    """A closed loop on the made-up plant. Each A update steps the fine code
    by its gear in its decision's sense, and a reversal halves the gear.
    Each B update steps phase_b by one against its decision. A's
    crossing-to-target time falls by FINE_STEP a fine code and meets its
    threshold LOCK_A codes below the start code. B's rises by B_STEP a
    phase_b code, meets its threshold LOCK_B codes below B's start, and
    falls by a fine step a fine code as A's does. The measured crossings
    scatter by SCATTER peak to peak, which the samplers do not see, and
    LATE_A and LATE_B put each filter's crossing late in the first cycles.

    A decision is the sampler's on the waveform ("probe"), on the waveform
    without the late start ("steady"), against the waveform ("inverted"),
    or a function of (index, code) for stuck and random decisions. Each
    channel named in TURNED has its plant's slope and its sampler's sense
    turned together, so that its codes move as in a healthy loop. MISSING
    names faults as (kind, cycle), with kind one of "dco", "target",
    "cross_a", "cross_b", "d0_a" and "d0_b". CODE_FAULTS overwrites a row's
    value after a cycle, as {name: (cycle, value)}."""
    fine_step: float = FINE_STEPS["tt"]
    lock_a: float = 2.5
    lock_b: float = 2.0
    scatter: float = SCATTER
    seed: int = 1
    late_a: tuple = START_REST
    late_b: tuple = START_REST
    decide_a: object = "probe"
    decide_b: object = "probe"
    turned: tuple = ()
    missing: tuple = ()
    move: float = 0.0    # crossing-to-target move of a half-step twin
    edges: bool = True   # DCO edges on clk_out
    code_faults: dict = field(default_factory=dict)


def decide(rule, index, code, probe, steady):
    if rule == "probe":
        return int(probe > 0)
    if rule == "steady":
        return int(steady > 0)
    if rule == "inverted":
        return int(probe <= 0)
    return int(rule(index, code))


def pulses(rises, falls, low, high, start=0.0):
    """Knots of a signal at LOW with a pulse to HIGH from each rise to its fall."""
    times = np.column_stack((rises - EDGE, rises + EDGE, falls - EDGE, falls + EDGE)).ravel()
    values = np.tile([low, high, high, low], len(rises))
    return np.concatenate(([start], times)), np.concatenate(([low], values))


def differential(crossings, falls, glitches):
    """Knots of a filter differential: a short rising glitch before each d0,
    then its rising zero crossing and the falling one half a cycle on."""
    glitch = np.column_stack((glitches - 1e-9, glitches, glitches + 1e-9))
    glitch_values = np.tile([-SWING, 0.2 * SWING, -SWING], (len(glitches), 1))
    swing = np.column_stack((crossings - 1e-9, crossings + 1e-9, falls - 1e-9, falls + 1e-9))
    swing_values = np.tile([-SWING, SWING, SWING, -SWING], (len(crossings), 1))
    times = np.concatenate((glitch.ravel(), swing.ravel()))
    values = np.concatenate((glitch_values.ravel(), swing_values.ravel()))
    order = np.argsort(times, kind="stable")
    return np.concatenate(([0.0], times[order])), np.concatenate(([-SWING], values[order]))


def simulate(loop, preset, tstop_cycles, preset_cycles=1):
    """Rows as trace.drive_rows gives them and a sparse piecewise-linear
    waveform as read_wrdata gives it, for a run of TSTOP_CYCLES drive cycles
    from PRESET."""
    stop = tstop_cycles * T_DRIVE
    count = int(np.floor((stop - trace.SAMPLE_AFTER - FIRST_EDGE) / T_DRIVE)) + 1
    edges = FIRST_EDGE + T_DRIVE * np.arange(count)
    load = preset_cycles - 1
    generator = np.random.default_rng(loop.seed)
    slope_a = -1 if "a" in loop.turned else 1
    slope_b = -1 if "b" in loop.turned else 1
    lock_fine = preset.fine - loop.lock_a
    lock_phase = preset.phase_b - loop.lock_b
    missing = set(loop.missing)

    rows = {key: [] for key in ("time", "fine_before", "fine", "dec_a", "dec_b", "parity",
                                "gear", "locked", "state", "band", "theta_a", "phase_b",
                                "code")}

    def row(when, before, after, decisions, parity, gear, state, phase, code):
        for key, value in (("time", when), ("fine_before", before), ("fine", after),
                           ("dec_a", decisions[0]), ("dec_b", decisions[1]),
                           ("parity", parity), ("gear", gear), ("locked", 0),
                           ("state", state), ("band", preset.band),
                           ("theta_a", preset.theta_a), ("phase_b", phase), ("code", code)):
            rows[key].append(value)

    fine, phase, gear, last = preset.fine, preset.phase_b, preset.gear, None
    for edge in range(load + 1):
        row(edges[edge], fine, fine, (0, 0), 0, gear, preset_state(edge, load), phase,
            preset.theta_a)

    cycles = count - load - 1
    events = {key: np.full(cycles, np.nan) for key in ("d0", "cross_a", "cross_b", "target")}
    a_index = b_index = 0
    for k in range(cycles):
        first = edges[load + k]
        d0 = first + T_DRIVE / 2
        noise = generator.uniform(-loop.scatter / 2, loop.scatter / 2, 2)
        late = [rest[k] if k < len(rest) else 0.0 for rest in (loop.late_a, loop.late_b)]
        drift = (fine - preset.fine) * CROSS_PER_CODE
        steady_a = d0 + CROSS_A + drift
        steady_b = d0 + CROSS_B + drift
        # each sampler's margin on the cycle's target edge, from the codes, so
        # that a code on its lock point ties exactly and decides 0
        time_a = slope_a * (lock_fine - fine) * loop.fine_step
        time_b = slope_b * ((phase - lock_phase) * B_STEP - (fine - preset.fine) * loop.fine_step)
        if k % 2 == 0:
            time_b = OFFSET_A + CROSS_A - OFFSET_B - CROSS_B + time_a
            target = d0 + CROSS_A + drift + OFFSET_A + time_a
        else:
            time_a = OFFSET_B + CROSS_B - OFFSET_A - CROSS_A + time_b
            target = d0 + CROSS_B + drift + OFFSET_B + time_b
        target += loop.move
        events["d0"][k], events["target"][k] = d0, target
        events["cross_a"][k] = steady_a + late[0] + noise[0]
        events["cross_b"][k] = steady_b + late[1] + noise[1]

        # both samplers decide on the target edge, the cycle's channel counts
        steady = (time_a + loop.move, time_b + loop.move)
        probe = (steady[0] - late[0], steady[1] - late[1])
        probe = (slope_a * probe[0], slope_b * probe[1])
        steady = (slope_a * steady[0], slope_b * steady[1])
        decisions = [int(probe[0] > 0), int(probe[1] > 0)]
        before = fine
        if k % 2 == 0:
            decisions[0] = decide(loop.decide_a, a_index, fine, probe[0], steady[0])
            a_index += 1
            fine = before + (gear if decisions[0] else -gear)
            if last is not None and decisions[0] != last and gear > 1:
                gear //= 2
            last = decisions[0]
            code = phase
        else:
            decisions[1] = decide(loop.decide_b, b_index, phase, probe[1], steady[1])
            b_index += 1
            phase += -1 if decisions[1] else 1
            code = preset.theta_a
        row(edges[load + k + 1], before, fine, decisions, int(k % 2 == 0), gear, trace.TRACK,
            phase, code)
        for key, (cycle, value) in loop.code_faults.items():
            if cycle == k:
                rows[key][-1] = value
                if key == "fine":
                    fine = value
    rows = {key: np.array(values) for key, values in rows.items()}
    return rows, waveform(loop, edges, events, stop, missing), 1.0


def preset_state(edge, load):
    return trace.TRACK if edge == load else BOOT


def waveform(loop, edges, events, stop, missing):
    """The probed nodes as a sparse piecewise-linear record."""
    cycles = len(events["d0"])
    keep = {kind: np.array([(kind, k) not in missing for k in range(cycles)])
            for kind in ("target", "cross_a", "cross_b", "d0_a", "d0_b")}
    signals = {}

    # DCO, drive and target edges
    if loop.edges:
        period = T_DRIVE / 32
        load = len(edges) - cycles - 1
        index = np.arange(-3, int((stop - edges[0]) / period))
        gone = [32 * (load + k) + 10 for kind, k in missing if kind == "dco"]
        rises = edges[0] + period * (index[~np.isin(index, gone)] + 0.5)
        rises = rises[(rises > EDGE) & (rises + period / 2 + EDGE < stop)]
        signals["v(clk_out)"] = pulses(rises, rises + period / 2, 0.0, VDD)
    else:
        signals["v(clk_out)"] = (np.array([0.0]), np.array([VDD]))

    # the stand-in's drive phase, stalled one DCO period for each missing edge
    period = T_DRIVE / 32
    load = len(edges) - cycles - 1
    gone = sorted(32 * (load + k) + 10 for kind, k in missing if kind == "dco")
    times = np.arange(0.0, stop, period / 4)
    counts = (times - edges[0]) / period
    for shift, index in enumerate(gone):
        counts -= np.clip((times - edges[0]) / period - index - shift, 0.0, 1.0)
    signals["v(xana.xclk.phase)"] = (times, counts / 32)
    signals["v(clk_drv)"] = pulses(edges, edges + T_DRIVE / 2, 0.0, VDD)
    target = events["target"][keep["target"]]
    signals["v(xana.target)"] = pulses(target, target + 10e-9, 0.0, VDD)

    # each filter's d0 and differential
    falls = events["d0"] + T_DRIVE / 2
    for channel in "ab":
        keep_d0 = keep[f"d0_{channel}"]
        signals[f"v(xana.xfe.d{channel}0)"] = pulses(events["d0"][keep_d0], falls[keep_d0],
                                                     RAIL_LO, RAIL_HI)
        crossings = events[f"cross_{channel}"]
        kept = keep[f"cross_{channel}"]
        times, values = differential(crossings[kept], crossings[kept] + T_DRIVE / 2,
                                     events["d0"] - 20e-9)
        signals[f"diff_{channel}"] = (times, values)

    grid = np.unique(np.concatenate([times for times, _ in signals.values()] + [[0.0, stop]]))
    grid = grid[(grid >= 0) & (grid <= stop)]
    wave = {"time": grid}
    for name, (times, values) in signals.items():
        wave[name] = np.interp(grid, times, values)
    for channel in "ab":
        difference = wave.pop(f"diff_{channel}")
        wave[f"v(xana.xfe.f{channel}_p)"] = 0.9 + difference / 2
        wave[f"v(xana.xfe.f{channel}_n)"] = 0.9 - difference / 2
    wave["v(xana.xfe.vdrv_hi)"] = np.full(len(grid), RAIL_HI)
    wave["v(xana.xfe.vdrv_lo)"] = np.full(len(grid), RAIL_LO)
    wave["i(vdd)"] = np.full(len(grid), -1e-3)
    return wave


# ------------------------------------------------------------------------------
# The bench on made-up runs
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench():
    return load_bench("loop")


def corner(tmp_path, name="tt"):
    return SimpleNamespace(name=name, vdd=VDD, workdir=tmp_path)


def replace_runs(monkeypatch, bench, loops):
    """The bench's closed_run replaced by made-up runs, LOOPS by run name."""
    def closed_run(corner, name, preset, tstop_cycles, behavioural=None, step=None,
                   preset_cycles=1):
        return simulate(loops[name], preset, tstop_cycles, preset_cycles)
    monkeypatch.setattr(bench, "closed_run", closed_run)


def run_in_lock(bench, where, loop, twin=None, preset=PRESET, offset_a=OFFSET_A,
                offset_b=OFFSET_B, distance=None, capsys=None):
    """The bench's in_lock, its twin and lock_checks on made-up runs. Returns
    (passed, printed, lock) with every printed figure."""
    lock = bench.in_lock(where, "lock", preset, bench.LOCK_CYCLES, SCATTER, WALK)
    half = None
    if twin is not None:
        half = bench.in_lock(where, "lock_half", preset, bench.TWIN_CYCLES, SCATTER, WALK,
                             step=bench.STEP / 2)
    if capsys is not None:
        capsys.readouterr()
    passed = bench.lock_checks(lock, half, offset_a, offset_b, COMMON, distance, VDD)
    printed = {"_notes": []}
    if capsys is not None:
        for line in capsys.readouterr().out.splitlines():
            name, found, value = line.partition(" = ")
            if found:
                printed[name] = float(value)
            elif line.startswith("note: "):
                printed["_notes"].append(line)
    return passed, printed, lock


def checks_of(printed, prefix="lock_"):
    names = ("cycles", "a_updates", "signs", "b_updates", "targets", "band", "crossings",
             "rest", "reversal", "one_direction", "after_within", "sense_a", "sense_b",
             "threshold_near_a", "threshold_near_b", "judged_count", "waveform", "reference",
             "centre")
    found = {name: printed[prefix + name] == 1 for name in names if prefix + name in printed}
    found.update({name[len(prefix):]: value == 1 for name, value in printed.items()
                  if name.startswith(prefix + "twin_") and value in (0, 1)})
    return found


def failed(printed):
    return sorted(name for name, passed in checks_of(printed).items() if not passed)


def settling_pair(bench, monkeypatch, where, lock_point, decide_up="probe", decide_down="probe",
                  seed=1, edges=False, **options):
    """Both settling runs through the bench's settling, 8 codes either side
    of the prediction at START, and the pair check the bench makes. The
    stand-in builds no output clock unless EDGES."""
    runs = {}
    for side, start, rule in (("up", START + 8, decide_up), ("down", START - 8, decide_down)):
        loop = Loop(lock_a=start - lock_point, seed=seed + (side == "down"), edges=edges,
                    decide_a=rule, **options)
        replace_runs(monkeypatch, bench, {f"settling_{side}": loop})
        runs[side] = bench.settling(where, f"settling_{side}",
                                    replace(SETTLING_PRESET, fine=start), {})
    up, down = runs["up"], runs["down"]
    passed = (up["held"] and down["held"]
              and trace.settling_pair(up["code"], down["code"], bench.AGREEMENT)
              and all(run["edges_ok"] and run["codes_ok"] for run in runs.values()))
    return passed, up, down


def sequence(decisions):
    decisions = list(decisions)
    return lambda index, code: decisions[index]


# ------------------------------------------------------------------------------
# The made-up loop against the bench's reading of it
# ------------------------------------------------------------------------------

def test_bench_constants(bench):
    assert (bench.LOCK_START, bench.B_START, bench.PRESET_CYCLES, bench.LOCK_CYCLES,
            bench.REVERSAL_BY, bench.REVERSAL_WITHIN) == (4, 2, 2, 10, 5, 1)
    assert (bench.THRESHOLD_NEAR, bench.JUDGED_A, bench.JUDGED_TOTAL,
            bench.REFERENCE_WITHIN, bench.TWIN_CYCLES) == (50 * PS, 1, 3, 2, 3)
    assert bench.SETTLING_CYCLES == 36 and bench.STAND_IN_PHASE == "xana.xclk.phase"


def test_made_up_run_known_answer():
    rows, wave, _ = simulate(Loop(lock_a=2.5, scatter=0.0), PRESET, 10.5)
    loaded = trace.from_load(rows)
    assert list(loaded["parity"][1:11]) == [1, 0] * 5
    a_rows = trace.a_updates(trace.after_load(rows))
    assert list(a_rows["fine"][:5]) == [603, 602, 601, 602, 601]
    assert list(loaded["phase_b"][1:11:2]) == [2006, 2005, 2004, 2003, 2004]
    assert list(loaded["code"][:4]) == [THETA_A, 2006, THETA_A, 2005]
    assert np.all(np.diff(wave["time"]) > 0)


def test_events_read_back_by_the_bench(bench):
    loop = Loop(lock_a=2.5)
    rows, wave, _ = simulate(loop, PRESET, 10.5)
    events = bench.waveform_events(wave, VDD)
    live, bounds, crossings, targets = bench.a_cycle_times(rows, events, 10)
    assert len(bounds) == 11 and len(live["time"]) == 10
    d0 = bounds[:-1:2] + T_DRIVE / 2
    assert np.all(np.abs(crossings - d0 - CROSS_A) < 140 * PS)
    assert np.all(np.abs(crossings[1:] - d0[1:] - CROSS_A) < 10 * PS)
    assert len(events["out"]) >= 32 * 10 and len(events["d0_b"]) == len(events["d0_a"])


# ------------------------------------------------------------------------------
# Healthy loops
# ------------------------------------------------------------------------------

ON_THE_EDGE = pytest.param(4.0, marks=pytest.mark.xfail(strict=True, reason=(
    "a lock point exactly 4 codes below puts the fifth A update's code on its threshold, "
    "where it decides 0, and the first reversal comes at the sixth update, past REVERSAL_BY")))
LOCK_POINTS = [0, 0.5, 1, 1.5, 2, 2.5, 3, 3.5, ON_THE_EDGE, 0.3, 1.7, 2.9, 3.99]


@pytest.mark.parametrize("lock_a", LOCK_POINTS)
@pytest.mark.parametrize("corner_name", sorted(FINE_STEPS))
def test_in_lock_healthy(bench, monkeypatch, capsys, tmp_path, corner_name, lock_a):
    seed = int(lock_a * 100) + len(corner_name)
    loop = Loop(fine_step=FINE_STEPS[corner_name], lock_a=lock_a, seed=seed)
    replace_runs(monkeypatch, bench, {"lock": loop})
    passed, printed, lock = run_in_lock(bench, corner(tmp_path, corner_name), loop,
                                        capsys=capsys)
    assert failed(printed) == []
    assert passed
    assert printed["lock_judged_a"] >= 1 and printed["lock_judged"] >= 3
    assert "power_mw" in printed and "spur_rejection_db" in printed
    table = (tmp_path / "lock_decisions.csv").read_text().splitlines()
    assert table[0] == ("cycle,channel,code,decision,cross_to_target_ps,margin_ps,"
                        "uncertainty_ps,judged,agree")
    assert len(table) == 1 + bench.LOCK_CYCLES


def test_settling_pair_healthy(bench, monkeypatch, tmp_path):
    for lock_point in (START, START + 0.5, START - 3.3, START + 7):
        passed, up, down = settling_pair(bench, monkeypatch, corner(tmp_path), lock_point)
        assert passed, (up["reasons"], down["reasons"])
        assert abs(trace.lock_code(up["a_rows"], down["a_rows"], bench.SETTLING_HOLD)
                   - lock_point) <= 1
        assert list(up["dco_counts"]) == [32] * len(up["dco_counts"])
        assert list(up["target_counts"]) == [1] * len(up["target_counts"])


@pytest.mark.xfail(strict=True, reason=(
    "96.5% of 600 pass: 2.5% fail after_within where the 130 ps rest of A's start turns "
    "the first decision of a lock point near the start, and 1.0% fail twin_decisions "
    "where the twin's own draw of the scatter turns a decision that both runs judge"))
def test_in_lock_healthy_anywhere(bench, monkeypatch, capsys, tmp_path, figures):
    """Lock points drawn anywhere in the healthy range, A's 0 to 4 codes
    below its start and B's 1.5 to 2.5 below its own, with the twin at a
    2 ps halving move, at each corner."""
    generator = np.random.default_rng(11)
    runs = passes = 0
    causes = {}
    for corner_name, fine_step in sorted(FINE_STEPS.items()):
        for seed in range(HEALTHY_RUNS):
            loop = Loop(fine_step=fine_step, lock_a=generator.uniform(0, 4),
                        lock_b=generator.uniform(1.5, 2.5), seed=seed)
            replace_runs(monkeypatch, bench, {"lock": loop,
                                              "lock_half": replace(loop, move=2 * PS)})
            passed, printed, _ = run_in_lock(bench, corner(tmp_path, corner_name), loop,
                                             twin=True, capsys=capsys)
            runs += 1
            passes += passed
            for name in failed(printed):
                causes[name] = causes.get(name, 0) + 1
    figures["in-lock pass fraction, healthy lock points drawn anywhere"] = \
        f"{passes / runs:.4f} of {runs}"
    for name, count in sorted(causes.items()):
        figures[f"  of which failing {name}"] = f"{count / runs:.4f}"
    assert passes == runs


# ------------------------------------------------------------------------------
# Stuck, inverted and random decisions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stuck", [0, 1])
@pytest.mark.parametrize("channel", ["a", "b"])
def test_stuck_in_lock_fails(bench, monkeypatch, capsys, tmp_path, channel, stuck):
    loop = Loop(**{f"decide_{channel}": lambda index, code: stuck})
    replace_runs(monkeypatch, bench, {"lock": loop})
    passed, printed, _ = run_in_lock(bench, corner(tmp_path), loop, capsys=capsys)
    assert not passed
    assert f"sense_{channel}" in failed(printed)
    if channel == "a":
        assert {"reversal", "waveform"} & set(failed(printed))


@pytest.mark.parametrize("stuck", [0, 1])
def test_stuck_settling_fails(bench, monkeypatch, tmp_path, stuck):
    passed, up, down = settling_pair(bench, monkeypatch, corner(tmp_path), START,
                                     lambda index, code: stuck, lambda index, code: stuck)
    assert not passed and not up["held"] and not down["held"]


@pytest.mark.parametrize("channel", ["a", "b"])
def test_inverted_in_lock_fails(bench, monkeypatch, capsys, tmp_path, channel):
    """A sampler against its waveform runs its code away from the lock point."""
    loop = Loop(lock_a=2.5, **{f"decide_{channel}": "inverted"})
    replace_runs(monkeypatch, bench, {"lock": loop})
    passed, printed, _ = run_in_lock(bench, corner(tmp_path), loop, capsys=capsys)
    assert not passed
    assert {"waveform", f"sense_{channel}"} & set(failed(printed))
    if channel == "a":
        assert "reversal" in failed(printed)


@pytest.mark.parametrize("lock_a", [0.5, 2.5, 3.5])
@pytest.mark.parametrize("turned", [("a",), ("b",), ("a", "b")])
def test_turned_in_lock_fails(bench, monkeypatch, capsys, tmp_path, turned, lock_a):
    """The plant's slope and the sampler's sense turned together: the codes
    move as in a healthy loop, and only the waveform tells. A late start
    would turn the first decisions too, so the filters start clean."""
    loop = Loop(lock_a=lock_a, turned=turned, late_a=(), late_b=())
    replace_runs(monkeypatch, bench, {"lock": loop})
    passed, printed, _ = run_in_lock(bench, corner(tmp_path), loop, capsys=capsys)
    assert not passed
    healthy = {"cycles", "a_updates", "signs", "b_updates", "targets", "reversal",
               "one_direction", "after_within"}
    assert not healthy & set(failed(printed))
    assert {"waveform", "sense_a", "sense_b", "threshold_near_a", "threshold_near_b"} \
        & set(failed(printed))


def test_inverted_settling_fails(bench, monkeypatch, tmp_path):
    passed, up, down = settling_pair(bench, monkeypatch, corner(tmp_path), START,
                                     "inverted", "inverted")
    assert not passed and not up["held"] and not down["held"]


RANDOM_RUNS = 2000


def random_decisions(generator, count):
    decisions = generator.integers(0, 2, count)
    return lambda index, code: int(decisions[index])


def random_in_lock(bench, monkeypatch, capsys, tmp_path):
    """Random A and B decisions, each run its own, A's lock point drawn 0 to
    4 codes below the start and B's 2 codes below its own. Each run is
    judged alone, as if its twin repeated its decisions, and beside a twin
    that decides at random as well. Returns both pass fractions."""
    generator = np.random.default_rng(2026)
    loops = {}
    replace_runs(monkeypatch, bench, loops)
    where = corner(tmp_path)
    alone = beside = 0
    for seed in range(RANDOM_RUNS):
        loops["lock"] = Loop(lock_a=generator.uniform(0, 4), seed=seed,
                             decide_a=random_decisions(generator, 5),
                             decide_b=random_decisions(generator, 5))
        loops["lock_half"] = replace(loops["lock"], move=2 * PS,
                                     decide_a=random_decisions(generator, 2),
                                     decide_b=random_decisions(generator, 1))
        lock = bench.in_lock(where, "lock", PRESET, bench.LOCK_CYCLES, SCATTER, WALK)
        passed = bench.lock_checks(lock, None, OFFSET_A, OFFSET_B, COMMON, None, VDD)
        alone += passed
        if passed:
            twin = bench.in_lock(where, "lock_half", PRESET, bench.TWIN_CYCLES, SCATTER, WALK,
                                 step=bench.STEP / 2)
            beside += bench.lock_checks(lock, twin, OFFSET_A, OFFSET_B, COMMON, None, VDD)
        capsys.readouterr()
    return alone / RANDOM_RUNS, beside / RANDOM_RUNS


def test_random_in_lock_fraction(bench, monkeypatch, capsys, tmp_path, figures):
    """The bench judges the in-lock run beside its twin."""
    alone, beside = random_in_lock(bench, monkeypatch, capsys, tmp_path)
    figures["in-lock runs with their twins passing with random decisions"] = \
        f"{beside:.4f} of {RANDOM_RUNS}"
    figures["  the runs alone"] = f"{alone:.4f}"
    assert beside <= 0.01


@pytest.mark.xfail(strict=True, reason=(
    "1.55% of 2,000 in-lock runs judged without their twins pass with random A and B "
    "decisions, against 1%: each channel's threshold is fitted to its own decisions, and A's "
    "50 ps window around the offset holds more than three fine codes"))
def test_random_in_lock_alone_fraction(bench, monkeypatch, capsys, tmp_path):
    alone, _ = random_in_lock(bench, monkeypatch, capsys, tmp_path)
    assert alone <= 0.01


def test_random_settling_pair_fraction(bench, monkeypatch, capsys, tmp_path, figures):
    """Random A decisions, an independent sequence for each run of the pair."""
    generator = np.random.default_rng(2027)
    where = corner(tmp_path)
    passes = singles = 0
    for seed in range(RANDOM_RUNS):
        passed, up, down = settling_pair(bench, monkeypatch, where, START + 0.3,
                                         random_decisions(generator, 18),
                                         random_decisions(generator, 18), seed=seed,
                                         decide_b=random_decisions(generator, 18))
        passes += passed
        singles += up["held"] + down["held"]
        capsys.readouterr()
    figures["settling pairs passing with random decisions"] = \
        f"{passes / RANDOM_RUNS:.4f} of {RANDOM_RUNS}"
    figures["settling runs holding with random decisions"] = \
        f"{singles / (2 * RANDOM_RUNS):.4f} of {2 * RANDOM_RUNS}"
    assert passes / RANDOM_RUNS <= 0.01


# ------------------------------------------------------------------------------
# Missing edges and crossings, codes that move where none may
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["dco", "target"])
@pytest.mark.parametrize("cycle", [4, 5])
def test_missing_edge_in_lock_fails(bench, monkeypatch, capsys, tmp_path, kind, cycle):
    """Cycle 4 carries A's target, cycle 5 B's."""
    loop = Loop(missing=((kind, cycle),))
    replace_runs(monkeypatch, bench, {"lock": loop})
    passed, printed, _ = run_in_lock(bench, corner(tmp_path), loop, capsys=capsys)
    assert not passed
    assert "cycles" in failed(printed)
    note = ("31 DCO edges, not 32" if kind == "dco" else "0 target edges, not 1")
    assert f"note: lock: cycle {cycle} holds {note}" in printed["_notes"]


@pytest.mark.parametrize("kind, cycle", [("cross_a", 4), ("cross_b", 5), ("cross_a", 5),
                                         ("d0_a", 6), ("d0_b", 7)])
def test_missing_crossing_in_lock_fails(bench, monkeypatch, capsys, tmp_path, kind, cycle):
    loop = Loop(missing=((kind, cycle),))
    replace_runs(monkeypatch, bench, {"lock": loop})
    passed, printed, _ = run_in_lock(bench, corner(tmp_path), loop, capsys=capsys)
    assert not passed
    assert "crossings" in failed(printed)
    assert any(f"cycle {cycle} holds" in note for note in printed["_notes"])


@pytest.mark.parametrize("kind, cycle", [("cross_a", 0), ("cross_b", 2), ("d0_b", 1)])
def test_missing_crossing_in_the_start_fails(bench, monkeypatch, capsys, tmp_path, kind, cycle):
    """A crossing missing where a start rest is measured leaves the rest
    unmeasured, and that cycle unjudged."""
    loop = Loop(missing=((kind, cycle),))
    replace_runs(monkeypatch, bench, {"lock": loop})
    passed, printed, lock = run_in_lock(bench, corner(tmp_path), loop, capsys=capsys)
    assert not passed
    assert {"crossings", "rest"} <= set(failed(printed))
    assert not lock["a"]["judged"][0] if kind == "cross_a" else not lock["b"]["judged"][0]


@pytest.mark.parametrize("kind", ["dco", "target"])
@pytest.mark.parametrize("cycle", [0, 1])
def test_missing_edge_in_twin_fails(bench, monkeypatch, capsys, tmp_path, kind, cycle):
    loop = Loop()
    replace_runs(monkeypatch, bench, {"lock": loop,
                                      "lock_half": replace(loop, missing=((kind, cycle),))})
    passed, printed, _ = run_in_lock(bench, corner(tmp_path), loop, twin=True, capsys=capsys)
    assert not passed
    assert failed(printed) == ["twin_cycles"]
    assert any(note.startswith(f"note: lock: twin: cycle {cycle} holds")
               for note in printed["_notes"])


@pytest.mark.parametrize("cycle", [4, 5])
def test_missing_target_edge_in_settling_fails(bench, monkeypatch, tmp_path, cycle):
    passed, up, down = settling_pair(bench, monkeypatch, corner(tmp_path), START,
                                     missing=(("target", cycle),))
    assert not passed and up["held"] and down["held"]
    assert not up["edges_ok"] and up["codes_ok"]
    assert f"cycle {cycle} holds 0 target edges, not 1" in up["reasons"]


@pytest.mark.parametrize("cycle", [4, 5])
def test_missing_dco_edge_in_settling_fails(bench, monkeypatch, tmp_path, cycle):
    """A stall of the stand-in's drive phase by one DCO period fails its cycle."""
    passed, up, _ = settling_pair(bench, monkeypatch, corner(tmp_path), START)
    assert passed and list(up["dco_counts"]) == [32] * len(up["dco_counts"])
    _, up, _ = settling_pair(bench, monkeypatch, corner(tmp_path), START,
                             missing=(("dco", cycle),))
    assert not up["edges_ok"]
    assert f"cycle {cycle} holds 31 DCO edges, not 32" in up["reasons"]


def test_settling_run_without_stand_in_phase_fails(bench, monkeypatch, tmp_path):
    loop = Loop(lock_a=8)
    replace_runs(monkeypatch, bench, {"settling_up": loop})
    original = bench.closed_run

    def without_phase(*args, **kwargs):
        rows, wave, cpu = original(*args, **kwargs)
        return rows, {k: v for k, v in wave.items() if "xclk" not in k}, cpu

    monkeypatch.setattr(bench, "closed_run", without_phase)
    with pytest.raises(bench.SpiceError, match="xana.xclk.phase"):
        bench.settling(corner(tmp_path), "settling_up", replace(SETTLING_PRESET, fine=START + 8), {})


FAULTS = {
    "fine at a B update": ({"fine": (3, 599)}, "a_updates"),
    "phase_b at an A update": ({"phase_b": (4, 1990)}, "b_updates"),
    "theta_a": ({"theta_a": (6, THETA_A + 1)}, "targets"),
    "target code": ({"code": (6, 77)}, "targets"),
    "fine between edges": ({"fine_before": (5, 590)}, "a_updates"),
    "band": ({"band": (7, BAND + 1)}, "band"),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_code_moves_where_none_may_fail(bench, monkeypatch, capsys, tmp_path, fault):
    faults, check = FAULTS[fault]
    loop = Loop(code_faults=faults)
    replace_runs(monkeypatch, bench, {"lock": loop})
    passed, printed, _ = run_in_lock(bench, corner(tmp_path), loop, capsys=capsys)
    assert not passed and check in failed(printed)


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_code_moves_in_settling_fail(bench, monkeypatch, tmp_path, fault):
    faults, _ = FAULTS[fault]
    _, up, _ = settling_pair(bench, monkeypatch, corner(tmp_path), START, code_faults=faults)
    assert up["edges_ok"] and not up["codes_ok"] and up["reasons"]


def test_rest_needs_one_fine_code_for_b(bench, monkeypatch, capsys, tmp_path):
    """B's rest is the move from the second drive cycle to the third, across
    a B update that must leave the fine code alone."""
    loop = Loop(code_faults={"fine": (1, 602)})
    replace_runs(monkeypatch, bench, {"lock": loop})
    passed, printed, lock = run_in_lock(bench, corner(tmp_path), loop, capsys=capsys)
    assert not passed and "rest" in failed(printed)
    assert np.isnan(lock["rest_b"]) and not lock["b"]["judged"][0]


def test_a_cycle_times_missing_target(bench):
    """A cycle without its target edge or crossing gives no time, and no error."""
    rows, wave, _ = simulate(Loop(missing=(("target", 4), ("cross_a", 6))), PRESET, 10.5)
    events = bench.waveform_events(wave, VDD)
    _, _, crossings, targets = bench.a_cycle_times(rows, events, 10)
    assert np.isnan(targets[2]) and np.isnan(crossings[3])
    assert np.all(np.isfinite(np.delete(targets, 2)))
    assert np.all(np.isfinite(np.delete(crossings, 3)))


def test_too_few_cycles_fails_with_a_reason(bench, monkeypatch, tmp_path):
    replace_runs(monkeypatch, bench, {"lock": Loop()})
    monkeypatch.setattr(bench, "END_MARGIN", -0.7e-6)
    with pytest.raises(bench.SpiceError, match="drive cycles after the preset load"):
        bench.in_lock(corner(tmp_path), "lock", PRESET, bench.LOCK_CYCLES, SCATTER, WALK)


def test_no_load_fails_with_a_reason(bench, monkeypatch, tmp_path):
    def closed_run(corner, name, preset, tstop_cycles, **options):
        rows, wave, cpu = simulate(Loop(), preset, tstop_cycles)
        return dict(rows, state=np.full(len(rows["state"]), BOOT)), wave, cpu
    monkeypatch.setattr(bench, "closed_run", closed_run)
    with pytest.raises(bench.SpiceError, match="never loaded"):
        bench.in_lock(corner(tmp_path), "lock", PRESET, bench.LOCK_CYCLES, SCATTER, WALK)


# ------------------------------------------------------------------------------
# Filter starts
# ------------------------------------------------------------------------------

def zero_rests(bench, monkeypatch):
    measured = bench.start_rests
    monkeypatch.setattr(bench, "start_rests",
                        lambda loaded, times: (0.0, 0.0, measured(loaded, times)[2]))


def test_start_rests_measured(bench, monkeypatch, capsys, tmp_path):
    loop = Loop(lock_a=3.5)
    replace_runs(monkeypatch, bench, {"lock": loop})
    passed, printed, lock = run_in_lock(bench, corner(tmp_path), loop, capsys=capsys)
    assert passed
    assert printed["lock_rest_a_ps"] == pytest.approx(126, abs=SCATTER / PS)
    assert printed["lock_rest_b_ps"] == pytest.approx(3, abs=SCATTER / PS)
    assert lock["a"]["uncertainty"][0] == pytest.approx(lock["rest_a"] + SCATTER + WALK)
    assert lock["b"]["uncertainty"][0] == pytest.approx(lock["rest_b"] + SCATTER + WALK)
    assert np.all(lock["a"]["uncertainty"][1:] == SCATTER + WALK)


STARTS = {
    # A's crossing 130 ps early, its sampler deciding as if it were not
    "a early": dict(late_a=(-130 * PS, -4 * PS, -1 * PS), decide_a="steady", lock_a=3.5),
    # B's crossing 200 ps late in its first cycle, its sampler deciding as if it were not
    "b late": dict(late_b=(300 * PS, 200 * PS, 2 * PS), decide_b="steady"),
}


@pytest.mark.parametrize("start", sorted(STARTS))
def test_start_rest_counted_passes(bench, monkeypatch, capsys, tmp_path, start):
    """The first decision of the channel disagrees with its waveform by more
    than the scatter; its measured rest keeps it out of the judgement, and
    without the rest it is judged and fails."""
    loop = Loop(**STARTS[start])
    replace_runs(monkeypatch, bench, {"lock": loop})
    passed, printed, lock = run_in_lock(bench, corner(tmp_path), loop, capsys=capsys)
    assert passed, failed(printed)
    channel = start[0]
    assert not lock[channel]["agree"][0] and not lock[channel]["judged"][0]

    zero_rests(bench, monkeypatch)
    passed, printed, _ = run_in_lock(bench, corner(tmp_path), loop, capsys=capsys)
    assert not passed
    assert {"waveform", f"sense_{channel}", f"threshold_near_{channel}"} & set(failed(printed))


SLOW_STARTS = {
    # A's late crossing fades by 10 ps a cycle, and its sampler follows it
    "a probe": (dict(late_a=tuple(np.arange(130, 0, -10) * PS)), {"reversal"}),
    # B's stays 130 ps late for three B cycles, and its sampler does not see it
    "b steady": (dict(late_b=(130 * PS,) * 6, decide_b="steady"),
                 {"waveform", "sense_b", "threshold_near_b"}),
}


@pytest.mark.parametrize("start", sorted(SLOW_STARTS))
def test_start_transient_beyond_the_rule_fails(bench, monkeypatch, capsys, tmp_path, start):
    """A start whose rest outlasts the channel's first cycle."""
    options, checks = SLOW_STARTS[start]
    loop = Loop(lock_a=2.5, **options)
    replace_runs(monkeypatch, bench, {"lock": loop})
    passed, printed, _ = run_in_lock(bench, corner(tmp_path), loop, capsys=capsys)
    assert not passed and checks & set(failed(printed))


# ------------------------------------------------------------------------------
# Direction, twin, threshold and reference
# ------------------------------------------------------------------------------

def test_first_step_up_fails(bench, monkeypatch, capsys, tmp_path):
    """From above its reference, a run whose first reversal comes at the
    second A update must have stepped down before it."""
    for decisions, direction in (([1, 0, 1, 0, 1], False), ([0, 1, 0, 1, 0], True)):
        loop = Loop(lock_a=0.5, decide_a=sequence(decisions))
        replace_runs(monkeypatch, bench, {"lock": loop})
        _, printed, _ = run_in_lock(bench, corner(tmp_path), loop, capsys=capsys)
        assert checks_of(printed)["reversal"]
        assert checks_of(printed)["one_direction"] == direction


def test_twin_healthy(bench, monkeypatch, capsys, tmp_path):
    loop = Loop(lock_a=3.5)
    replace_runs(monkeypatch, bench, {"lock": loop, "lock_half": replace(loop, move=3 * PS)})
    passed, printed, _ = run_in_lock(bench, corner(tmp_path), loop, twin=True, capsys=capsys)
    assert passed
    twin = {name for name in checks_of(printed) if name.startswith("twin_")}
    assert twin == {"twin_cycles", "twin_a_updates", "twin_signs", "twin_b_updates",
                    "twin_targets", "twin_band", "twin_crossings", "twin_rest",
                    "twin_decisions"}
    assert printed["lock_half_a_updates"] == 2
    assert printed["twin_move_ps"] == pytest.approx(3, abs=SCATTER / PS)


def test_twin_on_a_tie(bench, monkeypatch, capsys, tmp_path):
    """A code on its threshold may decide otherwise at half the step."""
    loop = Loop(lock_a=1.0)
    replace_runs(monkeypatch, bench, {"lock": loop, "lock_half": replace(loop, move=2 * PS)})
    passed, printed, _ = run_in_lock(bench, corner(tmp_path), loop, twin=True, capsys=capsys)
    assert passed, failed(printed)


@pytest.mark.parametrize("channel, decisions", [("a", [0, 1]), ("b", [0])])
def test_twin_deciding_otherwise_fails(bench, monkeypatch, capsys, tmp_path, channel,
                                       decisions):
    loop = Loop(lock_a=1.5)
    twin = replace(loop, **{f"decide_{channel}": sequence(decisions)})
    replace_runs(monkeypatch, bench, {"lock": loop, "lock_half": twin})
    passed, printed, _ = run_in_lock(bench, corner(tmp_path), loop, twin=True, capsys=capsys)
    assert not passed and failed(printed) == ["twin_decisions"]


@pytest.mark.parametrize("channel, shift, near", [
    ("a", 60 * PS, False), ("a", -60 * PS, False), ("a", 0.0, True),
    ("b", 120 * PS, False), ("b", -120 * PS, False), ("b", 0.0, True)])
def test_threshold_against_offset(bench, monkeypatch, capsys, tmp_path, channel, shift, near):
    """A's threshold within 50 ps of its offset, B's bracket of one B code."""
    loop = Loop(lock_a=3.5, lock_b=1.5)
    replace_runs(monkeypatch, bench, {"lock": loop})
    offsets = {"offset_a": OFFSET_A, "offset_b": OFFSET_B}
    offsets[f"offset_{channel}"] += shift
    passed, printed, _ = run_in_lock(bench, corner(tmp_path), loop, capsys=capsys, **offsets)
    assert passed == near
    assert checks_of(printed)[f"threshold_near_{channel}"] == near


@pytest.mark.parametrize("decisions, times, offset, distance", [
    ((0, 0, 1, 1), (10, 20, 90, 100), 50, 0.0),
    ((0, 0, 1, 1), (10, 20, 90, 100), 0, 20.0),
    ((0, 0, 1, 1), (10, 20, 90, 100), 130, 40.0),
    ((1, 0, 1, 0), (90, 20, 100, 10), 95, 5.0)])
def test_bracket_distance_known_answer(bench, decisions, times, offset, distance):
    assert bench.bracket_distance(decisions, times, offset) == pytest.approx(distance)


def test_bracket_distance_one_kind_fails(bench):
    with pytest.raises(ValueError):
        bench.bracket_distance((1, 1, 1), (10, 20, 30), 5)


def test_judged_count_alone(bench, monkeypatch, capsys, tmp_path):
    """A run whose scatter leaves every decision inside its uncertainty
    judges none, and fails on the count alone."""
    loop = Loop(lock_a=3.5)
    replace_runs(monkeypatch, bench, {"lock": loop})
    lock = bench.in_lock(corner(tmp_path), "lock", PRESET, bench.LOCK_CYCLES, 1e-9, WALK)
    capsys.readouterr()
    passed = bench.lock_checks(lock, None, OFFSET_A, OFFSET_B, COMMON, None, VDD)
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, found, value = line.partition(" = ")
        if found:
            printed[name] = float(value)
    assert not passed
    assert printed["lock_judged"] == 0
    assert failed(printed) == ["judged_count"]


@pytest.mark.parametrize("predicted, up, down, settled, miss", [
    (640.0, 637.0, 638.0, 637.5, 2.5), (635.0, 638.0, 637.0, 637.5, -2.5)])
def test_prediction_miss_known_answer(bench, predicted, up, down, settled, miss):
    assert bench.prediction_miss(predicted, up, down) == pytest.approx((settled, miss))


@pytest.mark.parametrize("values", [(float("nan"), 637, 638), (640, None, 638)])
def test_prediction_miss_garbled(bench, values):
    with pytest.raises((ValueError, TypeError)):
        bench.prediction_miss(*values)


@pytest.mark.parametrize("distance, passes", [(None, True), (1.5, True), (-2.0, True),
                                              (3.0, False), (-3.0, False),
                                              (float("nan"), False)])
def test_reference_distance(bench, monkeypatch, capsys, tmp_path, distance, passes):
    """A settled code 3 codes from the prediction that the run started from fails."""
    loop = Loop(lock_a=3.5)
    replace_runs(monkeypatch, bench, {"lock": loop})
    passed, printed, _ = run_in_lock(bench, corner(tmp_path), loop, distance=distance,
                                     capsys=capsys)
    # the limit cycle's centre lies half a code above the reference
    centred = distance is None or abs(0.5 - distance) <= 2
    assert checks_of(printed)["reference"] == passes
    assert passed == (passes and centred)
    if distance is None:
        assert "lock_reference_distance_codes" not in printed
    elif not np.isnan(distance):
        assert printed["lock_reference_distance_codes"] == distance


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


@pytest.mark.parametrize("decisions, toward, expected", [
    ([1, 0, 1, 0, 1], -1, False),
    ([1, 0, 1, 0, 1], 0, True),
    ([0, 1, 0, 1, 0], -1, True),
    ([0, 0, 0, 1, 0], -1, True),
    ([0, 0, 0, 1, 0], 1, False),
])
def test_reversal_check_toward(decisions, toward, expected):
    """A reversal at the second update has one step before it, which must go
    toward the reference."""
    checks = trace.reversal_check(a_rows_of(decisions), 5, 1, toward)
    assert checks["reversal"] and checks["one_direction"] == expected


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
# fitted_threshold and judge
# ------------------------------------------------------------------------------

def test_threshold_bracket_moves_apart():
    """Each side moves away from the other kind by its own uncertainty."""
    low, high = trace.threshold_bracket([0, 1, 0, 1], [10 * PS, 30 * PS, 12 * PS, 28 * PS],
                                        [1 * PS, 2 * PS, 3 * PS, 4 * PS])
    assert (low, high) == (pytest.approx(9 * PS), pytest.approx(32 * PS))
    assert np.all(np.isnan(trace.threshold_bracket([1, 1], [1.0, 2.0], 0)))


def test_fitted_threshold_known_answer():
    times = np.array([240, 225, 240, 225, 240]) * PS
    threshold, sense = trace.fitted_threshold([1, 0, 1, 0, 1], times, 0)
    assert threshold == pytest.approx(232.5 * PS) and sense
    # overlap of 5 ps: a sense within two uncertainties of 2.6 ps, not 2.4 ps
    times = np.array([230, 235, 240, 225, 240]) * PS
    threshold, sense = trace.fitted_threshold([1, 0, 1, 0, 1], times, 2.6 * PS)
    assert threshold == pytest.approx(232.5 * PS) and sense
    assert not trace.fitted_threshold([1, 0, 1, 0, 1], times, 2.4 * PS)[1]


def test_fitted_threshold_weighs_by_uncertainty():
    """A decision known less well pulls the threshold less: a first cycle
    decided 1 at 100 ps with 130 ps of rest leaves the threshold between
    the others."""
    times = np.array([100, 225, 240, 225, 240]) * PS
    uncertainty = np.array([136, 6, 6, 6, 6]) * PS
    threshold, sense = trace.fitted_threshold([1, 0, 1, 0, 1], times, uncertainty)
    assert threshold == pytest.approx(227.5 * PS) and sense
    threshold, sense = trace.fitted_threshold([1, 0, 1, 0, 1], times, 6 * PS)
    assert threshold == pytest.approx(162.5 * PS) and not sense


def test_fitted_threshold_order_matters():
    times = np.array([200, 215, 230, 245, 260]) * PS
    assert trace.fitted_threshold([0, 0, 1, 1, 1], times, 5 * PS)[1]
    assert not trace.fitted_threshold([1, 1, 1, 0, 0], times, 5 * PS)[1]
    # the same pairs of decision and time in another order
    order = [3, 0, 4, 1, 2]
    assert trace.fitted_threshold(np.array([0, 0, 1, 1, 1])[order], times[order], 5 * PS) == \
        trace.fitted_threshold([0, 0, 1, 1, 1], times, 5 * PS)


@pytest.mark.parametrize("decisions", [[0, 0, 0], [1, 1, 1], []])
def test_fitted_threshold_one_kind_fails(decisions):
    threshold, sense = trace.fitted_threshold(decisions, np.full(len(decisions), 225 * PS),
                                              6 * PS)
    assert not sense and np.isnan(threshold)


def test_fitted_threshold_leaves_out_missing_times():
    times = np.array([np.nan, 225, 240, 225, 240]) * PS
    assert trace.fitted_threshold([1, 0, 1, 0, 1], times, 0)[0] == pytest.approx(232.5 * PS)
    assert np.isnan(trace.fitted_threshold([0, 1], [np.nan, 1.0], 0)[0])


@pytest.mark.parametrize("decisions, times", [
    ([0, 1], np.ones(3)),
    ([0, 2, 0], np.ones(3)),
    ([0, 1, -1], np.ones(3)),
])
def test_fitted_threshold_garbled(decisions, times):
    with pytest.raises(ValueError):
        trace.fitted_threshold(decisions, times, 6 * PS)


def test_judge_known_answer():
    times = np.array([240, 225, 230, 236, np.nan]) * PS
    margins, judged, agree = trace.judge([1, 0, 1, 0, 1], times, 232.5 * PS,
                                         np.array([6, 6, 6, 2, 6]) * PS)
    assert margins[:4] == pytest.approx(np.array([7.5, -7.5, -2.5, 3.5]) * PS)
    assert list(judged) == [True, True, False, True, False]
    assert list(agree) == [True, True, False, False, False]


def test_judge_garbled():
    with pytest.raises(ValueError):
        trace.judge([1, 0], [0.0], 0.0, 0.0)
    with pytest.raises(ValueError):
        trace.judge([1, 2], [0.0, 1.0], 0.0, 0.0)
    with pytest.raises(ValueError):
        trace.judge([1], [1.0], 0.0, -1.0)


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


@pytest.mark.parametrize("decisions, centre", [
    ((0, 0, 0, 1, 0), 639.5), ((0, 1, 0, 1, 0), 641.5), ((0, 0, 0, 0, 0), None)])
def test_limit_cycle_centre_known_answer(bench, decisions, centre):
    fine_before, fine = [], []
    code = 642
    for decision in decisions:
        fine_before.append(code)
        code += 1 if decision else -1
        fine.append(code)
    rows = {"dec_a": np.array(decisions), "fine_before": np.array(fine_before),
            "fine": np.array(fine)}
    found = bench.limit_cycle_centre(rows)
    assert (np.isnan(found) if centre is None else found == centre)


@pytest.mark.parametrize("distance, passes", [(-1.5, True), (-3.5, False)])
def test_limit_cycle_centre_against_settled(bench, monkeypatch, capsys, tmp_path, distance,
                                            passes):
    """A limit cycle whose centre lies more than 2 codes from the settled
    code fails check centre, with the reference itself within 2 codes."""
    loop = Loop(lock_a=2.5)
    replace_runs(monkeypatch, bench, {"lock": loop})
    passed, printed, _ = run_in_lock(bench, corner(tmp_path), loop, capsys=capsys,
                                     distance=distance + 1.5)
    assert checks_of(printed)["centre"] == passes
