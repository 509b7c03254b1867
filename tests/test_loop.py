# ==============================================================================
# test_loop.py     checks of the closed-loop bench on made-up traces
# ==============================================================================

import math
import shutil
import subprocess

import numpy as np
import pytest

from bench_loader import load_bench
from luzrc import measure, ngspice, trace

T = 1.142857e-6
PS = 1e-12


# ------------------------------------------------------------------------------
# Made-up runs
# ------------------------------------------------------------------------------

def live_rows(decisions, start=600, gear=1, skip_b=False, load=False):
    """Rows after the preset load (from it with LOAD): an A update, then a B
    update, and so on. Each A update steps the fine code by GEAR in its
    decision's sense, each B update steps phase_b up on a 0."""
    rows = {key: [] for key in ("time", "fine_before", "fine", "dec_a", "dec_b", "parity",
                                "gear", "locked", "state", "band", "theta_a", "phase_b", "code")}
    fine, phase = start, 2100

    def row(before, after, dec_a, parity, code):
        for key, value in (("time", (len(rows["time"]) + 1) * T), ("fine_before", before),
                           ("fine", after), ("dec_a", dec_a), ("dec_b", 0), ("parity", parity),
                           ("gear", gear), ("locked", 0), ("state", trace.TRACK),
                           ("band", 12), ("theta_a", 2000), ("phase_b", phase),
                           ("code", code)):
            rows[key].append(value)

    if load:
        row(fine, fine, 0, 0, 2000)
    for decision in decisions:
        after = fine + (gear if decision else -gear)
        row(fine, after, decision, 1, phase)
        fine = after
        if not skip_b:
            phase += 1
            row(fine, fine, 0, 0, 2000)
    return {key: np.array(values) for key, values in rows.items()}


# ------------------------------------------------------------------------------
# A updates and step signs
# ------------------------------------------------------------------------------

def test_a_updates_pick_parity_one():
    rows = live_rows([1, 0, 1])
    a_rows = trace.a_updates(rows)
    assert list(a_rows["dec_a"]) == [1, 0, 1]
    assert list(a_rows["fine"]) == [601, 600, 601]
    assert np.all(a_rows["parity"] == 1)


def test_after_load_drops_edges_before_track():
    rows = live_rows([1, 0])
    rows["state"][:2] = [0, trace.TRACK]
    live = trace.after_load(rows)
    assert len(live["time"]) == len(rows["time"]) - 2
    assert live["time"][0] == rows["time"][2]


def test_from_load_keeps_the_load_edge():
    rows = live_rows([1, 0])
    rows["state"][:2] = [0, trace.TRACK]
    loaded = trace.from_load(rows)
    assert len(loaded["time"]) == len(rows["time"]) - 1
    assert loaded["time"][0] == rows["time"][1]


def test_after_load_never_loaded():
    rows = live_rows([1, 0])
    rows["state"][:] = 3
    with pytest.raises(ValueError):
        trace.after_load(rows)
    with pytest.raises(ValueError):
        trace.from_load(rows)


def test_step_signs():
    a_rows = trace.a_updates(live_rows([1, 0, 0, 1]))
    assert np.all(trace.step_signs(a_rows))
    swapped = dict(a_rows, dec_a=1 - a_rows["dec_a"])
    assert not np.any(trace.step_signs(swapped))


def test_step_signs_gear():
    a_rows = trace.a_updates(live_rows([1, 1, 0], gear=8))
    assert np.all(trace.step_signs(a_rows))
    assert not np.any(trace.step_signs(dict(a_rows, gear=np.ones(3, int))))


def test_step_signs_no_move_fails():
    a_rows = trace.a_updates(live_rows([1, 0]))
    a_rows["fine"] = a_rows["fine_before"].copy()
    assert not np.any(trace.step_signs(a_rows))


# ------------------------------------------------------------------------------
# Lock held and settled code
# ------------------------------------------------------------------------------

def test_held_lock_to_the_end():
    a_rows = {"locked": np.array([0, 0, 1, 1, 1, 1])}
    assert trace.held_lock(a_rows, 4) == (True, 2)
    assert trace.held_lock(a_rows, 5) == (False, 2)


def test_held_lock_lost_again():
    a_rows = {"locked": np.array([1, 1, 1, 0, 1, 1])}
    assert trace.held_lock(a_rows, 3) == (False, 4)


def test_held_lock_never():
    assert trace.held_lock({"locked": np.zeros(8, int)}, 1) == (False, None)


def test_held_lock_garbled():
    with pytest.raises(ValueError):
        trace.held_lock({"locked": np.array([0, 2, 1])}, 1)


def test_settled_window():
    a_rows = {"fine": np.array([640, 620, 612, 611, 612, 611, 612, 613, 612]),
              "gear": np.array([8, 4, 1, 1, 1, 1, 1, 1, 1])}
    assert trace.settled_window(a_rows, 7, 2) == (True, 2)
    assert trace.settled_window(a_rows, 8, 2) == (False, None)
    assert trace.settled_window(a_rows, 4, 1) == (False, None)


def test_settled_window_drifting_code():
    a_rows = {"fine": np.arange(600, 620), "gear": np.ones(20, int)}
    assert trace.settled_window(a_rows, 8, 4) == (False, None)


def test_settled_window_not_in_gear_one():
    a_rows = {"fine": np.array([612, 611, 612, 611]), "gear": np.array([1, 2, 1, 1])}
    assert trace.settled_window(a_rows, 3, 2) == (False, None)
    assert trace.settled_window(a_rows, 2, 2) == (True, 2)


def test_settled_code_mean_of_tail():
    a_rows = {"fine": np.array([640, 620, 612, 611, 612, 611])}
    assert trace.settled_code(a_rows, 4) == pytest.approx(611.5)
    with pytest.raises(ValueError):
        trace.settled_code(a_rows, 7)


# ------------------------------------------------------------------------------
# Cycle checks of the closed-loop runs
# ------------------------------------------------------------------------------

def test_cycle_checks_healthy():
    loaded = live_rows([1, 0, 1, 0, 1], load=True)
    checks, reasons = trace.cycle_checks(loaded, [32] * 10, [1] * 10, 10)
    assert all(checks.values()) and reasons == []


def test_cycle_checks_gear_before_the_update():
    """A reversal changes the gear after its step, so each step is judged by
    the gear its edge found."""
    loaded = live_rows([0, 0], gear=8, load=True)
    loaded["gear"][3:] = 4
    checks, _ = trace.cycle_checks(loaded, [32] * 4, [1] * 4, 4)
    assert checks["signs"]
    loaded["gear"][2] = 4
    checks, _ = trace.cycle_checks(loaded, [32] * 4, [1] * 4, 4)
    assert not checks["signs"]


@pytest.mark.parametrize("dco, target, reason", [
    ([32] * 9 + [31], [1] * 10, "cycle 9 holds 31 DCO edges, not 32"),
    ([32] * 10, [1] * 9 + [2], "cycle 9 holds 2 target edges, not 1"),
    ([32] * 10, [0] + [1] * 9, "cycle 0 holds 0 target edges, not 1"),
])
def test_cycle_checks_counts_fail(dco, target, reason):
    checks, reasons = trace.cycle_checks(live_rows([1, 0, 1, 0, 1], load=True), dco, target, 10)
    assert not checks["cycles"] and reason in reasons
    assert all(check for name, check in checks.items() if name != "cycles")


def test_cycle_checks_too_few_cycles_fail():
    checks, reasons = trace.cycle_checks(live_rows([1, 0, 1, 0], load=True), [32] * 8,
                                         [1] * 8, 10)
    assert not checks["cycles"] and "8 drive cycles after the preset load, needs 10" in reasons


def test_cycle_checks_a_update_every_cycle_fails():
    live = live_rows([1, 0, 1, 0, 1, 0, 1, 0, 1, 0], skip_b=True, load=True)
    checks, _ = trace.cycle_checks(live, [32] * 10, [1] * 10, 10)
    assert not checks["a_updates"]


def test_cycle_checks_move_on_b_update_fails():
    live = live_rows([1, 0, 1, 0, 1], load=True)
    live["fine"][2] += 1
    live["fine_before"][3:] += 1
    live["fine"][3:] += 1
    checks, reasons = trace.cycle_checks(live, [32] * 10, [1] * 10, 10)
    assert not checks["a_updates"] and checks["signs"]
    assert "the fine code moved from 601 to 602 at the B update ending cycle 1" in reasons


def test_cycle_checks_wrong_sign_fails():
    live = live_rows([1, 0, 1, 0, 1], load=True)
    live["dec_a"][3] = 1
    checks, _ = trace.cycle_checks(live, [32] * 10, [1] * 10, 10)
    assert not checks["signs"]


def test_cycle_checks_phase_b_fails():
    live = live_rows([1, 0, 1, 0, 1], load=True)
    live["dec_b"][4] = 1
    checks, reasons = trace.cycle_checks(live, [32] * 10, [1] * 10, 10)
    assert not checks["b_updates"]
    assert "phase_b moved by 1 at the edge ending cycle 3, not -1" in reasons


def test_cycle_checks_target_codes_fail():
    live = live_rows([1, 0, 1, 0, 1], load=True)
    live["code"][1] = 2000
    checks, _ = trace.cycle_checks(live, [32] * 10, [1] * 10, 10)
    assert not checks["targets"]
    live = live_rows([1, 0, 1, 0, 1], load=True)
    live["theta_a"][6:] = 2001
    checks, _ = trace.cycle_checks(live, [32] * 10, [1] * 10, 10)
    assert not checks["targets"]


# ------------------------------------------------------------------------------
# Predicted lock code
# ------------------------------------------------------------------------------

def test_predicted_fine_on_crossing():
    assert measure.predicted_fine(600, 28e6, 200e-9, 200e-9, 28e6, 2240, 0.98) == \
        pytest.approx(600)


def test_predicted_fine_one_step():
    # a target 14.3 ps after the crossing needs one code up (80 ppm at k = 0.98)
    step = 0.98 * (32 / 28e6) / (2 * np.pi) * 80e-6
    code = measure.predicted_fine(600, 28e6, 200e-9 + step, 200e-9, 28e6, 28e6 * 80e-6, 0.98)
    assert code == pytest.approx(601, abs=1e-3)
    code = measure.predicted_fine(600, 28e6, 200e-9 - 3 * step, 200e-9, 28e6, 28e6 * 80e-6, 0.98)
    assert code == pytest.approx(597, abs=3e-3)


def test_predicted_fine_dco_off_target():
    # DCO 160 ppm high at the path run's code, target on the crossing's phase:
    # two codes lower
    code = measure.predicted_fine(600, 28e6 * (1 + 160e-6), 200e-9 / (1 + 160e-6), 200e-9,
                                  28e6, 28e6 * 80e-6, 0.98)
    assert code == pytest.approx(598, abs=0.01)


def test_predicted_fine_garbled():
    with pytest.raises(ValueError):
        measure.predicted_fine(600, 28e6, float("nan"), 200e-9, 28e6, 2240, 0.98)
    with pytest.raises(ValueError):
        measure.predicted_fine(600, 28e6, 200e-9, 200e-9, 28e6, -2240, 0.98)


# ------------------------------------------------------------------------------
# run_deck must see the run finish
# ------------------------------------------------------------------------------

def fake_corner(tmp_path):
    return ngspice.Corner(name="tt", header=tmp_path / "header.spice",
                          netlist=tmp_path / "cells.spice", workdir=tmp_path / "run",
                          vdd=1.8, temp=27, process="tt")


def fake_ngspice(monkeypatch, text, code=0):
    def run(command, cwd, log):
        log.write_text(text)
        return code, 1.5
    monkeypatch.setattr(ngspice, "_run", run)


BODY = "V1 a 0 1\nR1 a 0 1k\n.control\nop\necho gain = 2\n.endc"


def test_run_deck_finished(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "gain = 2\nrun_done = 1\n")
    run = ngspice.run_deck(fake_corner(tmp_path), "ok", BODY)
    assert run.figures["gain"] == 2 and run.cpu_s == 1.5
    deck = (tmp_path / "run" / "ok.sp").read_text().splitlines()
    assert deck.index("echo run_done = 1") > deck.index("echo gain = 2")


def test_run_deck_keeps_own_marker(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "gain = 2\nrun_done = 1\n")
    body = BODY.replace("echo gain = 2", "echo gain = 2\necho run_done = 1")
    run = ngspice.run_deck(fake_corner(tmp_path), "own", body)
    assert run.figures["run_done"] == 1
    deck = (tmp_path / "run" / "own.sp").read_text()
    assert deck.count("echo run_done = 1") == 1


@pytest.mark.parametrize("text", ["gain = 2\n", "gain = 2\nrun_do", "", "run_done\n"])
def test_run_deck_unfinished(tmp_path, monkeypatch, text):
    fake_ngspice(monkeypatch, text)
    with pytest.raises(ngspice.SpiceError):
        ngspice.run_deck(fake_corner(tmp_path), "cut", BODY)


def test_run_deck_exit_code(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "gain = 2\nrun_done = 1\n", code=1)
    with pytest.raises(ngspice.SpiceError):
        ngspice.run_deck(fake_corner(tmp_path), "bad", BODY)


def test_run_deck_error_line(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Error: unknown subckt xdut\nrun_done = 1\n")
    with pytest.raises(ngspice.SpiceError):
        ngspice.run_deck(fake_corner(tmp_path), "bad", BODY)


# ------------------------------------------------------------------------------
# The closed-loop deck holds the preset's codes through its operating point
# ------------------------------------------------------------------------------

def hold_lines(preset):
    """The hold network of a closed-loop deck, with each logic output driven
    by the opposite of its preset bit in place of the logic."""
    from luzrc import loopdeck
    body = loopdeck.deck(preset, 2, "x.vcd", "x.txt")
    keep = [line for line in body.splitlines()
            if line.split(" ")[0].startswith(("Vhold", "Ahold", "Anor_", "Aand_", "Aor_"))
            or line.startswith((".model gate_", ".model to_logic", "Vhi ", "Vlo "))]
    start = loopdeck.start_codes(preset)
    keep += ["Aconst [hi lo] [d_hi d_lo] to_logic"]
    keep += [f"Aset_{name} [{'lo' if start[name] else 'hi'}] [d_{name}] to_logic"
             for name in loopdeck.CONTROL]
    keep += [f"Aout [{' '.join('n_' + n for n in loopdeck.CONTROL)}] "
             f"[{' '.join('a_' + n for n in loopdeck.CONTROL)}] to_analog",
             ".model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=100p t_fall=100p)"]
    keep += [f"R_{n} a_{n} 0 1meg" for n in loopdeck.CONTROL]
    return keep, start


def test_hold_gives_the_preset_then_the_logic(tmp_path):
    from luzrc import loopdeck
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not loopdeck.COSIM.is_file():
        pytest.fail(f"{loopdeck.COSIM} is missing: run make rtl")
    preset = loopdeck.Preset(band=9, fine=650, theta_a=2187, phase_b=2004, gear=1)
    lines, start = hold_lines(preset)
    names = loopdeck.CONTROL
    probes = " ".join(f"v(a_{n})" for n in names)
    deck = ["* hold network", ".param vdd=1.8"] + lines + [
        ".control", "tran 10p 3n",
        "linearize", f"wrdata hold.txt {probes}", ".endc", ".end"]
    (tmp_path / "hold.sp").write_text("\n".join(deck) + "\n")
    out = subprocess.run(["ngspice", "-b", "hold.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert out.returncode == 0, out.stdout + out.stderr
    table = np.loadtxt(tmp_path / "hold.txt")
    time = table[:, 0]
    # wrdata writes a time column before each vector
    levels = table[:, 1::2]
    early = levels[np.argmin(abs(time - 0.5e-9))] > 0.9
    late = levels[np.argmin(abs(time - 2.5e-9))] > 0.9
    # the analog side sees the inverse of each bit: n = not code
    assert [int(not bit) for bit in early] == [start[n] for n in names]
    assert [int(not bit) for bit in late] == [1 - start[n] for n in names]


def logic_only_deck(preset, preset_cycles):
    """A closed-loop deck with the analog level replaced by a drive clock and
    quiet samplers, so that only the logic and its boot run."""
    from luzrc import loopdeck
    body = loopdeck.deck(preset, 4, "x.vcd", "x.txt", preset_cycles=preset_cycles)
    lines = ["* logic only", ".param vdd=1.8",
             "Vclk clk_drv 0 pulse(0 1.8 100n 0.1n 0.1n 571n 1.142857u)",
             "Vda dec_a 0 0", "Vdb dec_b 0 0"]
    for line in body.splitlines():
        if line.startswith(("Xana", "Xi_", ".ic", "Cload", "wrdata", "set wr")):
            continue
        if line.startswith("tran "):
            line = "tran 1n 4.5u 0 1n"
        lines.append("save clk_drv" if line.startswith("save ") else line)
    return "\n".join(lines) + "\n.end\n"


@pytest.mark.parametrize("preset_cycles, load_edge", [(1, 0), (2, 1)])
def test_preset_loads_after_its_cycles(tmp_path, preset_cycles, load_edge):
    from luzrc import loopdeck
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not loopdeck.COSIM.is_file():
        pytest.fail(f"{loopdeck.COSIM} is missing: run make rtl")
    preset = loopdeck.Preset(band=9, fine=650, theta_a=2187, phase_b=2004, gear=1)
    (tmp_path / "logic.sp").write_text(logic_only_deck(preset, preset_cycles))
    out = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=tmp_path, capture_output=True,
                         text=True)
    assert out.returncode == 0, out.stdout + out.stderr
    rows = trace.drive_rows(trace.read_vcd(tmp_path / "x.vcd"), stop=4.5e-6)
    assert int(np.flatnonzero(rows["state"] == trace.TRACK)[0]) == load_edge
    # the fine code holds the preset until the first A update after the load
    assert rows["fine"][load_edge] == 650


def test_preset_cycles_garbled():
    from luzrc import loopdeck
    preset = loopdeck.Preset(band=9, fine=650, theta_a=2187, phase_b=2004, gear=1)
    with pytest.raises(ValueError):
        loopdeck.deck(preset, 4, "x.vcd", "x.txt", preset_cycles=3)


def test_path_deck_integration_options():
    from luzrc import loopdeck
    body = loopdeck.path_deck(9, 650, 2187, 2.3, "x.txt", trtol=7, reltol=1e-4)
    assert ".option trtol=7 xtrtol=7 reltol=0.0001" in body.splitlines()
    default = loopdeck.path_deck(9, 650, 2187, 2.3, "x.txt")
    assert "reltol" not in default


def test_path_deck_divider_start():
    from luzrc import loopdeck
    start = [line for line in loopdeck.path_deck(9, 650, 2187, 2.3, "x.txt").splitlines()
             if line.startswith(".ic ")]
    assert len(start) == 1
    assert "v(xana.xdiv.ji_s)={vdd}" in start[0] and "v(xana.xdiv.div2_out)=0" in start[0]
    assert "v(xana.xdiv.ri_s)=0" in start[0] and "v(xana.xdiv.rib_s)={vdd}" in start[0]
    stand_in = loopdeck.path_deck(9, 650, 2187, 2.3, "x.txt", behavioural={"dco_f0": 28e6})
    assert ".ic " not in stand_in


# ------------------------------------------------------------------------------
# Probe placement and the pair's second cycle
# ------------------------------------------------------------------------------

def loop_bench():
    return load_bench("loop")


def test_path_stop_known_answer():
    bench = loop_bench()
    stop = bench.path_stop(2200, 150e-9)
    target = 2200 * bench.CODE_TIME + bench.PATH_OFFSET
    assert stop == pytest.approx(bench.FIRST_DRIVE + 1.5 * bench.T_DRIVE + target
                                 + bench.PATH_MARGIN)


def test_path_stop_follows_the_later_event():
    bench = loop_bench()
    late = bench.path_stop(1000, 200e-9)
    assert late == pytest.approx(bench.FIRST_DRIVE + 1.5 * bench.T_DRIVE + 200e-9
                                 + bench.PATH_MARGIN)
    assert bench.path_stop(1000, 201e-9) > late


@pytest.mark.parametrize("code, crossing", [(float("nan"), 150e-9), (2200, float("inf")),
                                            (-1, 150e-9), (2200, 0.0)])
def test_path_stop_garbled(code, crossing):
    with pytest.raises(ValueError):
        loop_bench().path_stop(code, crossing)


def path_events(stop):
    """Drive edges at 385 ns and 1528 ns, d0 half a cycle on, A's crossing
    158.8 ns after d0 and the target 1 ns after it, up to STOP."""
    drive = np.array([385e-9, 385e-9 + T])
    d0 = drive + T / 2
    events = {"drive": drive, "d0": d0, "cross": d0 + 158.8e-9, "target": d0 + 159.8e-9,
              "out": np.array([])}
    return {name: values[values < stop] for name, values in events.items()}


def test_path_cycles_second_cycle():
    bench = loop_bench()
    stop = 385e-9 + 1.5 * T + 159.8e-9 + 40e-9
    cycles = bench.path_cycles(path_events(stop), stop)
    assert len(cycles["target"]) == 2
    assert cycles["target"][1] - cycles["cross"][1] == pytest.approx(1e-9)


def test_path_cycles_stop_before_second_target_fails():
    bench = loop_bench()
    stop = 385e-9 + 1.5 * T + 159.0e-9
    with pytest.raises(ngspice.SpiceError):
        bench.path_cycles(path_events(stop), stop)


# ------------------------------------------------------------------------------
# Placing theta_a
# ------------------------------------------------------------------------------

def test_theta_placed_on_an_ideal_dtc():
    bench = loop_bench()
    delay = lambda code: 8.5e-9 + code * bench.CODE_TIME  # noqa: E731
    t_a = 2938 * bench.CODE_TIME + bench.SEL_OFFSET + 8.5e-9 + 0.2 * bench.CODE_TIME
    assert bench.place_theta(t_a, delay) == 2938


def test_theta_placed_on_a_long_dtc_lands_nearest():
    bench = loop_bench()
    delay = lambda code: 10.8e-9 + code * 1.28 * bench.CODE_TIME  # noqa: E731
    t_a = 211.559e-9
    theta = bench.place_theta(t_a, delay)
    edge = lambda th: (th // 64) * 64 * bench.CODE_TIME + bench.SEL_OFFSET + delay(th % 64)  # noqa: E731
    assert abs(edge(theta) - t_a) <= 1.28 * bench.CODE_TIME / 2
    for other in range(theta - 100, theta + 100):
        assert abs(edge(other) - t_a) >= abs(edge(theta) - t_a)


@pytest.mark.parametrize("t_a, delay", [(math.nan, lambda code: 8e-9), (-1e-9, lambda code: 8e-9),
                                        (200e-9, lambda code: math.nan)])
def test_theta_placement_refuses_garbled_input(t_a, delay):
    with pytest.raises(ValueError):
        loop_bench().place_theta(t_a, delay)
