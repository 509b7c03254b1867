#!/usr/bin/env python3
# ==============================================================================
# ring.py     DCO ring start-up, phase spacing and power
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from luzrc import dco, ring  # noqa: E402
from luzrc.measure import average_power, edge_times, read_wrdata  # noqa: E402
from luzrc.ngspice import SpiceError, corner_from_env, run_deck  # noqa: E402

BAND = 16
FINE = 512
STEP = 0.18e-9
PHASE_LIMIT_PS = 10.0

# The phase buffers switch in about 100 ps, so at the 0.18 ns step their
# crossings are off by up to 13 ps; the phase runs take a finer step.
PHASE_STEP = 0.025e-9

# The phase runs keep trtol 1 at the default reltol. At trtol 7 the phase
# error moved 1 ps on halving the step. Reltol 1e-4 did not remove the
# scatter here: with trtol 7 the phase run still scattered by 0.5 ps from
# cycle to cycle at ff, and with trtol 1 the half-step run at ss scattered by
# up to 8 ps. The releases also cost the least at trtol 1 (7735 Newton
# iterations over four cycles at ff, against 9862 at trtol 7 and 9154 at
# trtol 7 with reltol 1e-4). The ramp run only counts cycles after a start
# that the bias sets, and stays at trtol 7.
PHASE_TRTOL = 1
RELEASE_TRTOL = 1
RAMP_TRTOL = 7

RUN_S = 0.55e-6
WINDOW = (0.3e-6, 0.55e-6)
RAMP_S = 1.0e-6
RAMP_RUN_S = 1.3e-6
RAMP_WINDOW = (1.0e-6, 1.3e-6)

# The phase run settles for five cycles after its kick and then measures two
# pairs of cycles, because at tt the half-step run scatters by up to 1 ps
# from one cycle to the next. The half-step run starts from the state in
# which the phase run ends, so it settles for two cycles only.
PHASE_SETTLE_CYCLES = 5
HALF_SETTLE_CYCLES = 2
MEASURED_CYCLES = 4

# stages 0 and 2 high on both sides, 1 and 3 low: the static state that four
# inverting common-mode stages allow
LATCH = {"op0": 1.5, "on0": 1.5, "op1": 0.2, "on1": 0.2,
         "op2": 1.5, "on2": 1.5, "op3": 0.2, "on3": 0.2}

# A differential pattern starts the phase run at once and the same way at
# every corner. Released from the symmetric operating point instead, the ring
# starts on numerical noise, at a time that depends on the step.
KICK = {"op0": 1.5, "on0": 0.2, "op1": 1.5, "on1": 0.2,
        "op2": 0.2, "on2": 1.5, "op3": 0.2, "on3": 1.5}

PROBES = [f"v(ph{k})" for k in range(8)] + ["i(vdco)"]

# Nodes held by sources take no initial condition, nor do the kit devices'
# internal body nodes (named with a #), which ngspice refuses in .ic.
SOURCE_NODES = {"vdco", "vload"} | {f"c_{name}" for name in dco.BITS} \
    | {f"c_sel_{name}" for name in ("st4", "st3", "st2", "st1", "st0", "ph2", "ph1", "ph0")}


# ------------------------------------------------------------------------------
# Testbench text
# ------------------------------------------------------------------------------

def loads() -> str:
    """The cells that the phases drive in luzrc_analog, with their own loads."""
    lines = ["Xdiv ph0 st4 st3 st2 st1 st0 i q ib qb vload 0 luzrc_div32",
             "Xsel ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 st4 st3 st2 st1 st0",
             "+ sel_st4 sel_st3 sel_st2 sel_st1 sel_st0 sel_ph2 sel_ph1 sel_ph0 edge vload 0",
             "+ luzrc_selector",
             "Xout ph0 clk_out vload 0 luzrc_outbuf",
             "Cclock clk_out 0 2p",
             "Cedge edge 0 10f"]
    for name in ("st4", "st3", "st2", "st1", "st0", "ph2", "ph1", "ph0"):
        lines.append(f"Vsel_{name} c_sel_{name} 0 {{vdd}}")
        lines.append(f"Xsel_{name} c_sel_{name} 0 0 vload vload sel_{name} sky130_fd_sc_hd__inv_2")
    for name in ("i", "q", "ib", "qb"):
        lines.append(f"Xdrv_{name} {name} 0 0 vload vload drv_{name} sky130_fd_sc_hd__inv_2")
    return "\n".join(lines)


def supplies(ramp: bool) -> str:
    if ramp:
        wave = f"pwl(0 0 {RAMP_S:.4g} {{vdd}})"
        return f"Vdco vdco 0 {wave}\nVload vload 0 {wave}"
    return "Vdco vdco 0 {vdd}\nVload vload 0 {vdd}"


def code_text() -> str:
    """The code inverters' inputs at {vdd} or 0, so that the supply ramp reaches them."""
    bits = dco.code_bits(BAND, FINE)
    lines = []
    for name in dco.BITS:
        level = "0" if bits[name] else "{vdd}"
        lines.append(f"Vc_{name} c_{name} 0 {level}")
        lines.append(f"Xc_{name} c_{name} 0 0 vload vload {name} sky130_fd_sc_hd__inv_2")
    return "\n".join(lines)


def initial(start=None, state=None) -> list:
    """.ic lines: a pattern on the ring's own nodes, or every node of a saved state."""
    if start:
        return [".ic " + " ".join(f"v(xdco.xring.{node})={value:g}"
                                  for node, value in start.items())]
    if state:
        return [f".ic v({node})={value:.9g}" for node, value in state.items()
                if node not in SOURCE_NODES and "#" not in node]
    return []


def bench_text(ramp: bool, trtol: float, start=None, state=None) -> str:
    codes = " ".join(dco.BITS)
    phases = " ".join(f"ph{k}" for k in range(8))
    lines = [f".option method=trap klu trtol={trtol:g}", supplies(ramp), "",
             "* codes through kit inverters",
             code_text(),
             "",
             "* DCO and the cells on its phases",
             f"Xdco {codes} {phases} idtc ibias_cmpa ibias_cmpb vref vdco 0 luzrc_dco",
             dco.port_load(),
             loads()]
    return "\n".join(lines + initial(start, state))


def deck(step: float, stop: float, trtol: float, ramp: bool = False,
         start=None, state=None, save: bool = False) -> str:
    lines = [bench_text(ramp, trtol, start, state), "", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames",
             f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
             "wrdata waves.txt " + " ".join(PROBES)]
    if save:
        lines += ["set filetype=binary", "write state.raw"]
    return "\n".join(lines + [".endc"])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(corner, name: str, step: float, stop: float, trtol: float,
             ramp: bool = False, start=None, state=None, save: bool = False):
    """One transient; the phases and the DCO supply current as a record, with
    the final state when SAVE is set."""
    text = deck(step, stop, trtol, ramp, start, state, save)
    run = run_deck(corner, name, text, levels=(dco.LEVEL,))
    path = corner.workdir / f"{name}.txt"
    (corner.workdir / "waves.txt").replace(path)
    data = read_wrdata(path)
    waves = {"time": data["time"], "i(vdco)": data.get("i(vdco)")}
    for k in range(8):
        if f"v(ph{k})" not in data:
            raise SpiceError(f"{name}: record has no v(ph{k})")
        waves[f"ph{k}"] = data[f"v(ph{k})"]
    if waves["i(vdco)"] is None:
        raise SpiceError(f"{name}: record has no i(vdco)")
    if waves["time"][-1] < 0.999 * stop:
        raise SpiceError(f"{name}: run stopped at {waves['time'][-1]:.4g} s")
    final = None
    if save:
        raw = corner.workdir / "state.raw"
        final = ring.final_state(raw)
        raw.unlink()
    return waves, run.cpu_s, final


def ring_period(waves, vdd: float, t_from: float, t_to: float) -> float:
    edges = edge_times(waves["time"], waves["ph0"], vdd / 2, rising=True)
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if edges.size < 3:
        raise SpiceError(f"{edges.size} ph0 edges between {t_from:.4g} s and {t_to:.4g} s")
    return float(np.mean(np.diff(edges)))


def phase_window(waves, vdd: float, settle: int) -> tuple:
    edges = edge_times(waves["time"], waves["ph0"], vdd / 2, rising=True)
    return ring.settled_window(edges, settle, MEASURED_CYCLES)


def spacing(waves, vdd: float, window) -> tuple:
    edges = ring.phase_edges(waves, vdd / 2, *window)
    worst, period = ring.spacing_error(edges, pairs=True)
    return worst * 1e12, period


def phase_stop(period: float, settle: int) -> float:
    # The first ph0 edge comes up to a cycle after the start and the cycles
    # after the kick run up to 5 percent long, so one and a half more are run.
    return (settle + MEASURED_CYCLES + 1.5) * period


def main():
    corner = corner_from_env()
    vdd = corner.vdd
    low, high = 0.2 * vdd, 0.8 * vdd
    cpu = {}

    # start from the operating point, which also gives the period
    released, cpu["op"], _ = simulate(corner, "ring_op", STEP, RUN_S, RELEASE_TRTOL)
    start_op = ring.fewest_cycles(released, low, high, *WINDOW)
    period = ring_period(released, vdd, *WINDOW)

    # phase spacing, full step and half step
    stop = phase_stop(period, PHASE_SETTLE_CYCLES)
    waves, cpu["phase"], state = simulate(corner, "ring_phase", PHASE_STEP, stop, PHASE_TRTOL,
                                          start=KICK, save=True)
    window = phase_window(waves, vdd, PHASE_SETTLE_CYCLES)
    error_ps, period_phase = spacing(waves, vdd, window)
    power = average_power(waves["time"], waves["i(vdco)"], vdd, *window)

    stop = phase_stop(period, HALF_SETTLE_CYCLES)
    half, cpu["half"], _ = simulate(corner, "ring_half", PHASE_STEP / 2, stop, PHASE_TRTOL,
                                    state=state)
    window_half = phase_window(half, vdd, HALF_SETTLE_CYCLES)
    error_half_ps, period_half = spacing(half, vdd, window_half)

    # start from the latched pattern and after a supply ramp
    latched, cpu["latch"], _ = simulate(corner, "ring_latch", STEP, RUN_S, RELEASE_TRTOL,
                                        start=LATCH)
    start_latch = ring.fewest_cycles(latched, low, high, *WINDOW)
    ramped, cpu["ramp"], _ = simulate(corner, "ring_ramp", STEP, RAMP_RUN_S, RAMP_TRTOL,
                                      ramp=True)
    start_ramp = ring.fewest_cycles(ramped, low, high, *RAMP_WINDOW)

    share = ring.step_share(error_ps, error_half_ps, PHASE_LIMIT_PS)

    print(f"start_op_cycles = {start_op}")
    print(f"start_latch_cycles = {start_latch}")
    print(f"start_ramp_cycles = {start_ramp}")
    print(f"phase_error_ps = {error_ps:.3f}")
    print(f"phase_error_half_ps = {error_half_ps:.3f}")
    print(f"phase_step_share = {min(share, 99.0):.4f}")
    print(f"f_mhz = {1e-6 / period_phase:.4f}")
    print(f"f_half_mhz = {1e-6 / period_half:.4f}")
    print(f"dco_power_mw = {power * 1e3:.4f}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, KeyError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
