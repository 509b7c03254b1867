#!/usr/bin/env python3
# ==============================================================================
# ring.py     DCO ring start-up, phase spacing and power
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from luzrc import dco, ring  # noqa: E402
from luzrc.measure import average_power, read_wrdata  # noqa: E402
from luzrc.ngspice import SpiceError, corner_from_env, run_deck  # noqa: E402

BAND = 16
FINE = 512
STEP = 0.18e-9
PHASE_LIMIT_PS = 10.0

# The phase buffers switch in about 100 ps, so at the 0.18 ns step their
# crossings are off by up to 13 ps; the phase runs take a finer step. At
# 0.05 ns the ph0 edges still moved by up to 1 ps from cycle to cycle.
PHASE_STEP = 0.025e-9

# At the default trtol the phase error moved 1 ps on halving the step, so the
# phase runs keep trtol 1, and so do the two releases. The ramp run only counts
# cycles after a start that the bias sets, and at the default of 7 it cost
# 175 CPU s at ff. The latched release at 7 cost 276 s, against 195 s for the
# operating-point release at 1, so it stays at 1.
PHASE_TRTOL = 1
RAMP_TRTOL = 7

RUN_S = 0.55e-6
WINDOW = (0.3e-6, 0.55e-6)
PHASE_RUN_S = 0.45e-6
PHASE_WINDOW = (0.2e-6, 0.45e-6)
RAMP_S = 1.0e-6
RAMP_RUN_S = 1.3e-6
RAMP_WINDOW = (1.0e-6, 1.3e-6)

# stages 0 and 2 high on both sides, 1 and 3 low: the static state that four
# inverting common-mode stages allow
LATCH = {"op0": 1.5, "on0": 1.5, "op1": 0.2, "on1": 0.2,
         "op2": 1.5, "on2": 1.5, "op3": 0.2, "on3": 0.2}

# A differential pattern starts the phase runs at once and the same way at
# both steps. Released from the symmetric operating point instead, the ring
# starts on numerical noise, so the two steps settle at different times.
KICK = {"op0": 1.5, "on0": 0.2, "op1": 1.5, "on1": 0.2,
        "op2": 0.2, "on2": 1.5, "op3": 0.2, "on3": 1.5}

PROBES = [f"v(ph{k})" for k in range(8)] + ["i(vdco)"]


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


def bench_text(ramp: bool = False, start=None, trtol: float = PHASE_TRTOL) -> str:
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
    if start:
        lines.append(".ic " + " ".join(f"v(xdco.xring.{node})={value:g}"
                                       for node, value in start.items()))
    return "\n".join(lines)


def code_text() -> str:
    """The code inverters' inputs at {vdd} or 0, so that the supply ramp reaches them."""
    bits = dco.code_bits(BAND, FINE)
    lines = []
    for name in dco.BITS:
        level = "0" if bits[name] else "{vdd}"
        lines.append(f"Vc_{name} c_{name} 0 {level}")
        lines.append(f"Xc_{name} c_{name} 0 0 vload vload {name} sky130_fd_sc_hd__inv_2")
    return "\n".join(lines)


def deck(step: float, stop: float, ramp: bool = False, start=None,
         trtol: float = PHASE_TRTOL) -> str:
    return "\n".join([bench_text(ramp, start, trtol), "", ".control", "set num_threads=1",
                      "set wr_singlescale", "set wr_vecnames",
                      f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                      "wrdata waves.txt " + " ".join(PROBES),
                      ".endc"])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(corner, name: str, step: float, stop: float, ramp: bool = False,
             start=None, trtol: float = PHASE_TRTOL):
    """One transient; the phases and the DCO supply current as a record."""
    run = run_deck(corner, name, deck(step, stop, ramp, start, trtol), levels=(dco.LEVEL,))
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
    return waves, run.cpu_s


def spacing(waves, vdd: float) -> tuple:
    edges = ring.phase_edges(waves, vdd / 2, *PHASE_WINDOW)
    worst, period = ring.spacing_error(edges, pairs=True)
    return worst * 1e12, period


def main():
    corner = corner_from_env()
    vdd = corner.vdd
    low, high = 0.2 * vdd, 0.8 * vdd
    cpu = {}

    # phase spacing, full step and half step
    waves, cpu["phase"] = simulate(corner, "ring_phase", PHASE_STEP, PHASE_RUN_S, start=KICK)
    error_ps, period = spacing(waves, vdd)
    power = average_power(waves["time"], waves["i(vdco)"], vdd, *PHASE_WINDOW)
    half, cpu["half"] = simulate(corner, "ring_half", PHASE_STEP / 2, PHASE_RUN_S, start=KICK)
    error_half_ps, period_half = spacing(half, vdd)

    # start from the operating point, the latched pattern and a supply ramp
    released, cpu["op"] = simulate(corner, "ring_op", STEP, RUN_S)
    start_op = ring.fewest_cycles(released, low, high, *WINDOW)
    latched, cpu["latch"] = simulate(corner, "ring_latch", STEP, RUN_S, start=LATCH)
    start_latch = ring.fewest_cycles(latched, low, high, *WINDOW)
    ramped, cpu["ramp"] = simulate(corner, "ring_ramp", STEP, RAMP_RUN_S, ramp=True,
                                  trtol=RAMP_TRTOL)
    start_ramp = ring.fewest_cycles(ramped, low, high, *RAMP_WINDOW)

    share = ring.step_share(error_ps, error_half_ps, PHASE_LIMIT_PS)

    print(f"start_op_cycles = {start_op}")
    print(f"start_latch_cycles = {start_latch}")
    print(f"start_ramp_cycles = {start_ramp}")
    print(f"phase_error_ps = {error_ps:.3f}")
    print(f"phase_error_half_ps = {error_half_ps:.3f}")
    print(f"phase_step_share = {min(share, 99.0):.4f}")
    print(f"f_mhz = {1e-6 / period:.4f}")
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
