# ==============================================================================
# test_selector.py     known-answer and failing tests of the selector figures
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from luzrc import selector

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DECK  = ROOT / "benches" / "selector.sp"
POST  = ROOT / "benches" / "selector.py"

T_DCO  = selector.T_DCO
T_SYNC = selector.T_SYNC
VDD    = 1.8
RAMP   = 100e-12           # edge time of every stand-in source
DELAY  = 300e-12           # stand-in selector delay
LATE   = 10e-12
GRID   = 20e-12
FIRST, LAST = 0, len(selector.STATES) - 1


def targets(delay=DELAY):
    return [T_SYNC + state * T_DCO + phase * T_DCO / 8 + delay
            for state, phase in zip(selector.STATES, selector.PHASES)]


# ------------------------------------------------------------------------------
# Stand-in waveforms
# ------------------------------------------------------------------------------

def pulse_corners(rises, width):
    """Corners of 0-to-VDD pulses crossing mid-supply at each rise and width later."""
    times, values = [0.0], [0.0]
    for rise in rises:
        times += [rise - RAMP / 2, rise + RAMP / 2, rise + width - RAMP / 2, rise + width + RAMP / 2]
        values += [0.0, VDD, VDD, 0.0]
    return times, values


def clock_rises(first, period, stop=selector.T_STOP):
    return list(np.arange(first, stop, period))


def waveforms(edges=None, late=None, swap=(), grid=GRID):
    """Ideal phases, divider outputs and selector edge on one time grid that
    holds every corner. late shifts whole vectors, by name."""
    late = late or {}
    edges = targets() if edges is None else edges
    corners = {"v(edge)": pulse_corners(edges, T_DCO / 2)}
    for phase in range(8):
        name = f"v(ph{phase})"
        first = selector.T_START + phase * T_DCO / 8 + late.get(name, 0.0)
        corners[name] = pulse_corners(clock_rises(first, T_DCO), T_DCO / 2)
    divider = {"v(i)": (0, False), "v(q)": (8, False), "v(ib)": (0, True), "v(qb)": (8, True)}
    for name, (quarter, inverted) in divider.items():
        first = T_SYNC + quarter * T_DCO + late.get(name, 0.0)
        times, values = pulse_corners(clock_rises(first, 32 * T_DCO), 16 * T_DCO)
        corners[name] = (times, [VDD - value for value in values] if inverted else values)

    stop = selector.T_STOP
    time = np.concatenate([np.arange(0, stop, grid), [stop]] + [corner[0] for corner in corners.values()])
    time = np.unique(time[time <= stop])
    time = time[np.concatenate([[True], np.diff(time) > 1e-15])]
    data = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for name, (times, values) in corners.items():
        data[name] = np.interp(time, times, values)
    for first, second in swap:
        data[first], data[second] = data[second], data[first]
    return data


def write_run(path, data):
    names = ["time", *(name for name in data if name != "time")]
    np.savetxt(path, np.column_stack([data[name] for name in names]),
               header=" ".join(names), comments="", fmt="%.15e")


# ------------------------------------------------------------------------------
# One run: known answers
# ------------------------------------------------------------------------------

def test_clean_grid_gives_the_known_figures():
    run = selector.run_figures(waveforms())
    assert run["delay_ps"] == pytest.approx([300] * 8, abs=1e-6)
    assert run["offset_ps"] == pytest.approx([300] * 8, abs=1e-6)
    assert run["edges"] == [1] * 8
    assert run["mismatch_ps"] == pytest.approx(0, abs=1e-6)
    assert run["spread_ps"] == pytest.approx(0, abs=1e-6)
    assert run["quad_ps"] == pytest.approx(0, abs=1e-6)
    assert run["period_ps"] == pytest.approx(0, abs=1e-6)
    assert run["t0_ps"] == pytest.approx(300, abs=1e-6)


def test_delay_rising_with_the_phase():
    edges = [edge + 2e-12 * phase for edge, phase in zip(targets(), selector.PHASES)]
    run = selector.run_figures(waveforms(edges))
    assert run["mismatch_ps"] == pytest.approx(14, abs=1e-6)
    assert run["spread_ps"] == pytest.approx(14, abs=1e-6)
    assert run["t0_ps"] == pytest.approx(307, abs=1e-6)


@pytest.mark.parametrize("late", [FIRST, LAST])
def test_late_phase_input(late):
    run = selector.run_figures(waveforms(late={f"v(ph{selector.PHASES[late]})": LATE}))
    assert run["delay_ps"][late] == pytest.approx(290, abs=1e-6)
    assert run["mismatch_ps"] == pytest.approx(10, abs=1e-6)
    assert run["spread_ps"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("shifts", [(-6, 9), (9, -6), (-9, 6)])
def test_quadrature_worst_of_ib_and_qb(shifts):
    late = {"v(ib)": shifts[0] * 1e-12, "v(qb)": shifts[1] * 1e-12}
    run = selector.run_figures(waveforms(late=late))
    assert run["quad_ps"] == pytest.approx(9, abs=1e-6)
    assert run["mismatch_ps"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("late", [FIRST, LAST])
def test_late_selector_edge(late):
    edges = targets()
    edges[late] += LATE
    run = selector.run_figures(waveforms(edges))
    assert run["mismatch_ps"] == pytest.approx(10, abs=1e-6)
    assert run["spread_ps"] == pytest.approx(10, abs=1e-6)


@pytest.mark.parametrize("code", [FIRST, LAST])
def test_window_with_two_edges(code):
    edges = sorted(targets() + [targets()[code] + T_DCO])
    run = selector.run_figures(waveforms(edges))
    assert run["edges"][code] == 2
    assert (run["edges_min"], run["edges_max"]) == (1, 2)


@pytest.mark.parametrize("code", [FIRST, 3])
def test_window_with_no_edge(code):
    edges = targets()
    del edges[code]
    run = selector.run_figures(waveforms(edges))
    assert run["edges"][code] == 0
    assert (run["edges_min"], run["edges_max"]) == (0, 1)


def test_edge_in_the_wrong_window():
    edges = targets()
    edges[2] += 3 * T_DCO
    run = selector.run_figures(waveforms(edges))
    assert run["edges"][2] == 0 and run["edges"][3] == 2


# ------------------------------------------------------------------------------
# One run: inputs that must fail
# ------------------------------------------------------------------------------

def test_swapped_q_and_qb_fails():
    with pytest.raises(ValueError, match=r"v\(q\) has 0 falling"):
        selector.run_figures(waveforms(swap=[("v(q)", "v(qb)")]))


def test_swapped_i_and_ib_fails():
    with pytest.raises(ValueError, match="i has 1 rising"):
        selector.run_figures(waveforms(swap=[("v(i)", "v(ib)")]))


def test_swapped_phases():
    run = selector.run_figures(waveforms(swap=[("v(ph3)", "v(ph4)")]))
    assert run["delay_ps"][FIRST] == pytest.approx(300 - 1e12 * T_DCO / 8, abs=1e-6)
    assert run["mismatch_ps"] > 4000


@pytest.mark.parametrize("decision", ["random", "stuck"])
def test_wrong_phase_decision(decision):
    if decision == "random":
        chosen = np.random.default_rng(7).integers(0, 8, size=8)
    else:
        chosen = np.zeros(8, dtype=int)
    edges = [edge + (pick - phase) * T_DCO / 8
             for edge, pick, phase in zip(targets(), chosen, selector.PHASES)]
    run = selector.run_figures(waveforms(edges))
    assert run["mismatch_ps"] > 4000
    assert run["spread_ps"] > 4000


def test_missing_last_edge_fails():
    with pytest.raises(ValueError, match="edge has 0 rising"):
        selector.run_figures(waveforms(targets()[:-1]))


@pytest.mark.parametrize("level", [0.0, VDD])
def test_stuck_edge_fails(level):
    data = waveforms()
    data["v(edge)"] = np.full_like(data["time"], level)
    with pytest.raises(ValueError, match="edge has 0 rising"):
        selector.run_figures(data)


def test_missing_quadrature_edge_fails():
    data = waveforms()
    data["v(qb)"] = np.full_like(data["time"], VDD)
    with pytest.raises(ValueError, match="qb"):
        selector.run_figures(data)


def test_dead_supply_fails():
    data = waveforms()
    data["v(vdd)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="supply"):
        selector.run_figures(data)


# ------------------------------------------------------------------------------
# Both runs
# ------------------------------------------------------------------------------

def test_step_ratio_known_answers_in_both_orders():
    assert selector.step_ratio(3.0, 3.1, 5.0) == pytest.approx(0.5)
    assert selector.step_ratio(3.1, 3.0, 5.0) == pytest.approx(0.1 / 0.19)
    assert selector.step_ratio(5.0, 4.0, 5.0) == selector.NO_MARGIN
    assert selector.step_ratio(7.0, 7.0, 5.0) == selector.NO_MARGIN


def run_summary(mismatch=1.0, spread=2.0, quad=10.0, edges=(1, 1)):
    return {"mismatch_ps": mismatch, "spread_ps": spread, "quad_ps": quad, "t0_ps": 50.0,
            "edges_min": edges[0], "edges_max": edges[1]}


def test_figures_come_from_the_coarse_run():
    figures = selector.figures(run_summary(), run_summary(mismatch=1.45, spread=2.3, quad=9.0))
    assert figures["phase_mismatch_ps"] == 1.0
    assert figures["code_spread_ps"] == 2.0
    assert figures["quadrature_error_ps"] == 10.0
    assert figures["mismatch_step_ratio"] == pytest.approx(1.125)
    assert figures["spread_step_ratio"] == pytest.approx(1.0)
    assert figures["quadrature_step_ratio"] == pytest.approx(1.0)


@pytest.mark.parametrize("edges", [((0, 1), (1, 2)), ((1, 2), (0, 1))])
def test_edge_counts_worst_of_both_runs(edges):
    figures = selector.figures(run_summary(edges=edges[0]), run_summary(edges=edges[1]))
    assert (figures["edges_min"], figures["edges_max"]) == (0, 2)


# ------------------------------------------------------------------------------
# Files and the post-processing script
# ------------------------------------------------------------------------------

def test_read_run_accepts_a_whole_run(tmp_path):
    write_run(tmp_path / "run.txt", waveforms())
    data = selector.read_run(tmp_path / "run.txt", 0.18e-9)
    assert selector.run_figures(data)["t0_ps"] == pytest.approx(300, abs=1e-6)


def test_read_run_rejects_a_short_run(tmp_path):
    data = waveforms()
    kept = data["time"] < 0.9 * selector.T_STOP
    write_run(tmp_path / "run.txt", {name: values[kept] for name, values in data.items()})
    with pytest.raises(ValueError, match="ends at"):
        selector.read_run(tmp_path / "run.txt", 0.18e-9)


def test_read_run_rejects_a_missing_vector(tmp_path):
    data = waveforms()
    del data["v(ph5)"]
    write_run(tmp_path / "run.txt", data)
    with pytest.raises(ValueError, match="ph5"):
        selector.read_run(tmp_path / "run.txt", 0.18e-9)


def test_read_run_rejects_a_coarse_step(tmp_path):
    write_run(tmp_path / "run.txt", waveforms(grid=0.15e-9))
    selector.read_run(tmp_path / "run.txt", 0.18e-9)
    with pytest.raises(ValueError, match="step"):
        selector.read_run(tmp_path / "run.txt", 0.09e-9)


def test_read_run_rejects_no_file(tmp_path):
    with pytest.raises(ValueError):
        selector.read_run(tmp_path / "run.txt", 0.18e-9)


def run_post(folder):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def printed(stdout):
    pairs = re.findall(r"^(\w+) = (\S+)$", stdout, flags=re.M)
    return {name: float(value) for name, value in pairs}


def test_post_without_runs_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0 and printed(done.stdout) == {}
    done = run_post(None)
    assert done.returncode != 0 and printed(done.stdout) == {}


def test_post_with_one_run_missing_fails(tmp_path):
    write_run(tmp_path / selector.RUN_FILES[0], waveforms(grid=0.15e-9))
    done = run_post(tmp_path)
    assert done.returncode != 0 and printed(done.stdout) == {}


def write_cpu(folder, totals):
    for name, total in zip(selector.CPU_FILES, totals):
        (folder / name).write_text(f"Transient analysis time = {total}\n")


def test_post_prints_each_run_cpu(tmp_path):
    for name in selector.RUN_FILES:
        write_run(tmp_path / name, waveforms(grid=0.05e-9))
    write_cpu(tmp_path, (200.5, 700.0))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert figures["cpu_coarse_s"] == pytest.approx(200.5)
    assert figures["cpu_half_s"] == pytest.approx(499.5)
    assert figures["cpu_s"] == pytest.approx(700.0)


def test_post_without_cpu_fails(tmp_path):
    for name in selector.RUN_FILES:
        write_run(tmp_path / name, waveforms(grid=0.05e-9))
    write_cpu(tmp_path, (200.5,))
    done = run_post(tmp_path)
    assert done.returncode != 0 and printed(done.stdout) == {}


def test_run_cpu_differences():
    text = "Transient analysis time = 10\nnoise\n  Transient analysis time = 25.5\n"
    assert selector.run_cpu(text) == pytest.approx([10.0, 15.5])


@pytest.mark.parametrize("text", ["", "Transient analysis time = 10\n",
                                  "Transient analysis time = 10\nTransient analysis time = 5\n"])
def test_run_cpu_refuses_a_missing_or_falling_total(text):
    with pytest.raises(ValueError):
        selector.run_cpu(text)


# ------------------------------------------------------------------------------
# The deck's own .control block on stand-in sources
# ------------------------------------------------------------------------------

def test_deck_timing_matches_the_figures():
    text = DECK.read_text()
    for line in [".param tdco  = {1/28e6}", ".param tstart = 10n", ".param tsync = {tstart+tdco}",
                 ".param tstop = {tsync+33.3*tdco}"]:
        assert line in text
    wrdata = re.search(r"^\s*wrdata selector_\{\$r\}\.txt (.*)$", text, flags=re.M)
    assert wrdata and set(wrdata.group(1).split()) == set(selector.VECTORS)


def control_block():
    text = DECK.read_text()
    return text[text.index("\n.control") + 1:text.index("\n.endc") + 6]


def edge_source(edges):
    points = ["0 0"]
    for rise in edges:
        fall = rise + T_DCO / 2
        points += [f"{rise - RAMP / 2:.15e} 0", f"{rise + RAMP / 2:.15e} {VDD}",
                   f"{fall - RAMP / 2:.15e} {VDD}", f"{fall + RAMP / 2:.15e} 0"]
    return "Vedge edge 0 pwl(" + " ".join(points) + ")"


def run_standin(tmp_path, edges=None, swap_i=False):
    netlist = (CASES / "selector_standin.sp").read_text()
    if swap_i:
        netlist = netlist.replace("\nVi  i  0", "\nVi  ib 0").replace("\nVib ib 0", "\nVib i  0")
    deck = "\n".join([netlist, edge_source(targets() if edges is None else edges), "",
                      control_block(), ".end", ""])
    (tmp_path / "standin.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    spice = subprocess.run(["ngspice", "-b", "standin.sp"], cwd=tmp_path, env=env,
                           capture_output=True, text=True, timeout=60)
    assert spice.returncode == 0, spice.stdout + spice.stderr
    return run_post(tmp_path)


@pytest.mark.parametrize("late", [None, FIRST, LAST])
def test_deck_on_stand_in_sources(tmp_path, late):
    edges = targets()
    if late is not None:
        edges[late] += LATE
    done = run_standin(tmp_path, edges)
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    mismatch = 0 if late is None else 10
    assert figures["phase_mismatch_ps"] == pytest.approx(mismatch, abs=1e-3)
    assert figures["code_spread_ps"] == pytest.approx(mismatch, abs=1e-3)
    assert figures["quadrature_error_ps"] == pytest.approx(0, abs=1e-3)
    assert figures["t0_ps"] == pytest.approx(300 + mismatch / 8, abs=1e-3)
    ratio = 0 if late is None else selector.NO_MARGIN
    assert figures["mismatch_step_ratio"] == pytest.approx(ratio, abs=1e-3)
    assert (figures["edges_min"], figures["edges_max"]) == (1, 1)


def test_deck_counts_two_edges_and_none(tmp_path):
    edges = targets()
    edges[1] = edges[0] + T_DCO
    done = run_standin(tmp_path, sorted(edges))
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert (figures["edges_min"], figures["edges_max"]) == (0, 2)


@pytest.mark.parametrize("case", ["missing edge", "swapped i"])
def test_deck_fails_without_its_crossing(tmp_path, case):
    if case == "missing edge":
        done = run_standin(tmp_path, targets()[:-1])
    else:
        done = run_standin(tmp_path, swap_i=True)
    assert done.returncode != 0
    assert printed(done.stdout) == {}


def test_deck_resolves_a_fraction_of_a_ps(tmp_path):
    edges = targets()
    edges[LAST] += 0.3e-12
    done = run_standin(tmp_path, edges)
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert figures["phase_mismatch_ps"] == pytest.approx(0.3, abs=1e-3)
    assert figures["code_spread_ps"] == pytest.approx(0.3, abs=1e-3)
    assert figures["mismatch_step_ratio"] == pytest.approx(0, abs=1e-3)
