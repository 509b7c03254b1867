#!/usr/bin/env python3
# ==============================================================================
# dtc.py     DTC linearity, trim and ring tracking at the loop's current
# ==============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from luzrc import dco, dtc  # noqa: E402
from luzrc.ngspice import SpiceError, corner_from_env, run_deck  # noqa: E402

TEMPS      = (-40.0, 27.0, 85.0)
STEP       = 0.18e-9
PERIOD     = 60e-9
HIGH       = 17.857e-9
START      = 5e-9
F_DRIVE    = 875e3
EDGE_RISE  = 100e-12
LOAD       = "40f"
RELTOL     = 1e-5
SECANT     = 32

# ring windows: cycles before the counted one, from the ring nodes alone or
# from a whole state at the same code and temperature, and the longest period
# against the one expected
SETTLE     = 3
SETTLE_ALL = 1
SLACK      = 1.1

# DTC windows: the target edge is expected from the trim ends, with this slack
LATE_RATIO = 1.1
LATE_S     = 0.5e-9

# project limits the bench's own figures are judged against, for the halving check
LIMITS = {"inl_step": (None, 0.15), "tracking_pct": (None, 0.3), "trim_room_pct": (4.0, None),
          "trim_step_ps": (None, 14.0)}

cpu_total = 0.0


def report(name, cpu):
    global cpu_total
    cpu_total += cpu
    print(f"cpu_{name}_s = {cpu:.1f}", flush=True)


# ------------------------------------------------------------------------------
# Ring period at given codes
# ------------------------------------------------------------------------------

# Ring state held at the start of a run. It is taken at a falling edge of op2,
# because with op0 and so the divider's clock held at mid-rail the operating
# point failed gmin and source stepping at tt. The bias nodes follow the ring's
# own ripple and settle over many cycles, but they are held only at the
# temperature and code they were taken at, since held at another temperature
# they took more than four cycles to recover.
RING_NODES = [f"xring.{kind}{k}" for kind in ("op", "on", "vp", "vn") for k in range(4)] + \
             [f"xring.b{k}" for k in range(8)]
BIAS_NODES = ["ictl", "xring.vbn"] + [f"xdac.{node}" for node in
                                      ("nt", "pr", "vfn", "pfs", "vcas", "cs", "fsum")]
STATE      = RING_NODES + BIAS_NODES
LABELS     = {-40.0: "cold", 27.0: "trim", 85.0: "hot"}
CAPTURE    = "xring.op2"


def held_state(state):
    return ".ic " + " ".join(f"v(xdco.{node})={value:.6g}" for node, value in state.items())


def ring_only(state):
    return {node: state[node] for node in RING_NODES}


def ring_run(corner, points, name, step, longest, state=None, settle=SETTLE):
    """Period of one ring cycle at each dco.Point in one ngspice run, counted
    after SETTLE cycles from STATE, or from the DCO testbench's held stage 0.
    Returns the periods, the ring state of every point and the change of the
    period over the last cycle (a bound on the settling error)."""
    first, last = settle + 1, settle + 2
    # from a held state, rising edge k of op0 comes after k - 3/4 periods
    tstop = (last - 0.5 if state else last) * longest
    half = corner.vdd / 2
    results = dco.result_file(corner, name)
    control, previous = [], dco.code_bits(points[0].band, points[0].fine)
    for index, point in enumerate(points):
        control += dco.code_control(point, previous, corner.vdd)
        previous = dco.code_bits(point.band, point.fine)
        control += [f"tran {step:.4g} {tstop:.4g} 0 {step:.4g}",
                    f"meas tran t_before when {dco.PROBE}={half:.4g} rise={settle}",
                    f"meas tran t_first when {dco.PROBE}={half:.4g} rise={first}",
                    f"meas tran t_last when {dco.PROBE}={half:.4g} rise={last}",
                    f"let period_{index} = t_last - t_first",
                    f"let change_{index} = (t_last - t_first) / (t_first - t_before) - 1",
                    f"print period_{index} change_{index} >> {results}"]
        for number, node in enumerate(STATE):
            control += [f"meas tran state_{index}_{number} find v(xdco.{node}) "
                        f"when v(xdco.{CAPTURE})={half:.4g} fall={first}",
                        f"print state_{index}_{number} >> {results}"]
        control.append("destroy all")
    start = held_state(state) if state else dco.start_state(corner.vdd)
    body = "\n".join([dco.bench_text(points[0].band, points[0].fine, corner.vdd), ".option klu",
                      start, "",
                      ".control", "set num_threads=1", "set numdgt=10", *control,
                      *dco.done(results), ".endc"])
    run = run_deck(corner, name, body, levels=(dco.LEVEL,))
    report(name, run.cpu_s)
    figures = dco.read_results(results, run)
    periods, states, change = [], [], 0.0
    for index, point in enumerate(points):
        period = figures.get(f"period_{index}")
        if not isinstance(period, float) or not period > 0:
            raise SpiceError(f"{name}: no period at {point} (see {run.deck.with_suffix('.log')})")
        periods.append(period)
        change = max(change, abs(figures[f"change_{index}"]))
        states.append({node: figures[f"state_{index}_{number}"] for number, node in enumerate(STATE)})
    return periods, states, change


def loop_codes(corner):
    """Band and fine code nearest 28 MHz at the trim temperature, the ring
    period there and a ring state near it.

    Operating points of every band's fine range place the band, one ring run
    at a mid-scale code gives the current for the target, and a secant through
    two fine codes either side of it in one more run gives the code."""
    temp = dtc.TRIM_TEMP
    points = [dco.Point(band, fine, temp) for band in range(dco.BANDS) for fine in (0, 512, 1023)]
    found, cpu = dco.currents(corner, points, "dtc_current")
    report("dtc_current", cpu)

    probe = min((point for point in points if point.fine == 512),
                key=lambda point: abs(math.log(found[point] / dco.PROBE_AMPS)))
    periods, states, _ = ring_run(corner, [probe], "dtc_probe", STEP, 1 / dco.PROBE_LOW_HZ)
    target = found[probe] * (dco.TARGET_HZ * periods[0]) ** (1 / dco.CURRENT_EXPONENT)
    tables = {band: {fine: found[dco.Point(band, fine, temp)] for fine in (0, 512, 1023)}
              for band in range(dco.BANDS)}
    centre = (dco.FINE_CODES - 1) / 2
    band = min(tables, key=lambda b: (abs(dco.code_for(tables[b], target) - centre), b))
    guess = int(round(dco.code_for(tables[band], target)))
    if not 0 <= guess < dco.FINE_CODES:
        raise SpiceError(f"28 MHz lies in no band at {temp:g} C (band {band} needs fine code {guess})")

    low = min(max(guess - SECANT, 0), dco.FINE_CODES - 1 - 2 * SECANT)
    high = low + 2 * SECANT
    periods, states, change = ring_run(corner, [dco.Point(band, low, temp),
                                                dco.Point(band, high, temp)],
                                       "dtc_secant", STEP, SLACK / dco.TARGET_HZ,
                                       ring_only(states[0]))
    f_low, f_high = (1 / period for period in periods)
    fine = dco.fine_for(f_low, f_high, dco.TARGET_HZ, low, high)
    fine = int(round(min(max(fine, 0), dco.FINE_CODES - 1)))
    f_hz = f_low + (f_high - f_low) * (fine - low) / (high - low)
    return band, fine, 1 / f_hz, states[1], change


# ------------------------------------------------------------------------------
# DTC deck
# ------------------------------------------------------------------------------

def level(bit, vdd):
    """The DC level in front of a kit inverter, so that its output is BIT."""
    return 0.0 if bit else vdd


def control_bits(code, cal, gain):
    bits = {f"c{k}": (code >> k) & 1 for k in range(6)}
    bits["cal"] = cal
    bits.update({f"g{k}": (gain >> k) & 1 for k in range(7)})
    return bits


def dtc_text(corner, band, fine, first):
    vdd = corner.vdd
    lines = [".option method=trap",
             f".option reltol={RELTOL:g}",
             f"Vdd vdd 0 {vdd}",
             f"Vdtc vdtc 0 {vdd}",
             f"Vload vload 0 {vdd}",
             "",
             "* bias and DAC at the loop's codes",
             dco.code_drivers(band, fine, vdd),
             "Xbias ibias_dco ibias_cmpa ibias_cmpb vref vdd 0 luzrc_bias",
             "Xdac band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 "
             "fine1 fine0 ibias_dco ictl idtc vdd 0 luzrc_dac",
             "* the ring's ictl diode and the comparator inputs",
             "Xictl ictl ictl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 "
             "pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1",
             *dco.port_load().split("\n")[:2],
             "",
             "* edge, code, cal and gain through kit inverters",
             f"Vedge edge_n 0 pulse({vdd} 0 {START:.6g} {EDGE_RISE:.4g} {EDGE_RISE:.4g} "
             f"{HIGH:.6g} {PERIOD:.6g})",
             "Xedge edge_n 0 0 vdd vdd edge sky130_fd_sc_hd__inv_2"]
    pins = {f"c{k}": f"code{k}" for k in range(6)}
    pins["cal"] = "cal"
    pins.update({f"g{k}": f"gain{k}" for k in range(7)})
    for name, bit in control_bits(*first).items():
        lines.append(f"V{name} {name}_n 0 {level(bit, vdd):.4g}")
        lines.append(f"X{name} {name}_n 0 0 vdd vdd {pins[name]} sky130_fd_sc_hd__inv_2")
    lines += ["",
              "Xdtc edge code5 code4 code3 code2 code1 code0 cal gain6 gain5 gain4 gain3 gain2 "
              "gain1 gain0 idtc target vdtc 0 luzrc_dtc",
              "* two StrongARM clock inputs plus wire",
              f"Cload target 0 {LOAD}"]
    return "\n".join(lines)


def dtc_delays(corner, band, fine, points, name, step, expect=None, power_at=None):
    """Delay from edge to target for each (temp, code, cal, gain).

    Every point is its own transient from the operating point, so each edge
    finds the bias settled, as it is after a whole drive cycle in the loop.
    EXPECT, when given, maps a point to its expected delay, and the run ends
    shortly after it."""
    vdd, half = corner.vdd, corner.vdd / 2
    control, previous = [], control_bits(*points[0][1:])
    for index, (temp, code, cal, gain) in enumerate(points):
        control.append(f"option temp={temp:g}")
        bits = control_bits(code, cal, gain)
        for bit, value in bits.items():
            if previous[bit] != value:
                control.append(f"alter v{bit} dc={level(value, vdd):.4g}")
        previous = bits
        powered = index == power_at
        if powered:
            tstop = START + PERIOD
        elif expect:
            tstop = START + dtc.window(expect(code + cal, gain), HIGH, LATE_RATIO, LATE_S)
        else:
            tstop = START + HIGH
        control += [f"tran 10p {tstop:.6g} 0 {step:.4g}",
                    f"meas tran d trig v(edge) val={half:.4g} rise=1 "
                    f"targ v(target) val={half:.4g} rise=1",
                    f"echo delay_{index} = $&d"]
        if powered:
            control += [f"meas tran q_cycle integ i(vdtc) from=0 to={tstop:.6g}",
                        "meas tran i_rest find i(vdtc) at=1n",
                        f"let p_dtc = -{vdd} * (i_rest + (q_cycle - i_rest * {tstop:.6g}) * {F_DRIVE:.6g})",
                        "echo power = $&p_dtc"]
        control.append("destroy all")
    body = "\n".join([dtc_text(corner, band, fine, points[0][1:]), "", ".control",
                      "set num_threads=1", *control, ".endc"])
    run = run_deck(corner, name, body)
    report(name, run.cpu_s)
    delays = {}
    for index, point in enumerate(points):
        value = run.figures.get(f"delay_{index}")
        if value is None or isinstance(value, list) or not value > 0:
            raise SpiceError(f"{name}: no delay at {point} (see {run.deck.with_suffix('.log')})")
        delays[point] = value
    power = run.figures.get("power") if power_at is not None else None
    if power_at is not None and (power is None or not power > 0):
        raise SpiceError(f"{name}: no supply power (see {run.deck.with_suffix('.log')})")
    return delays, power


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

TOP = dtc.CODES - 1
HALF = 31
TRIM = dtc.TRIM_TEMP
# the trim step is read as the mean over this many codes above the trim, since
# a single code's change is within the simulator's timing noise
TRIM_SPAN = 8


def fullscale(first, last):
    return (last - first) * dtc.CODES / TOP


def end_points():
    # code 31 rather than 63, which at a trim end may come after edge falls
    return [(TRIM, code, 0, gain) for gain in (0, dtc.GAINS - 1) for code in (0, HALF)]


def frozen_points(temps, gain):
    return [(temp, code, 0, g) for temp in temps for g in (gain, gain + TRIM_SPAN)
            for code in (0, TOP)]


def trim_needed(delays, eighth):
    """Needed trim at the trim temperature on the line through both trim ends."""
    ends = [delays[point] for point in end_points()]
    scales = [(ends[1] - ends[0]) * dtc.CODES / HALF, (ends[3] - ends[2]) * dtc.CODES / HALF]
    return dtc.trim_line([0, dtc.GAINS - 1], scales, eighth), scales


def expected(delays):
    """Delay expected at (code, gain), linear in both between the trim ends."""
    at = [delays[point] for point in end_points()]

    def delay(code, gain):
        share = gain / (dtc.GAINS - 1)
        first = at[0] + (at[2] - at[0]) * share
        middle = at[1] + (at[3] - at[1]) * share
        return first + (middle - first) * code / HALF
    return delay


def trim_figures(delays, periods, gain):
    """Trim and tracking figures from the frozen points and ring periods,
    with the item that sets each of them."""
    eighth = {temp: periods[temp] / 8 for temp in TEMPS}
    needed, scales = trim_needed(delays, eighth[TRIM])
    ratios, rooms, trims = {}, {}, {}
    for temp in TEMPS:
        scale = fullscale(delays[temp, 0, 0, gain], delays[temp, TOP, 0, gain])
        longer = fullscale(delays[temp, 0, 0, gain + TRIM_SPAN], delays[temp, TOP, 0, gain + TRIM_SPAN])
        trim = (longer - scale) / TRIM_SPAN
        if not trim > 0:
            raise SpiceError(f"gain code {gain + TRIM_SPAN} does not lengthen the full scale at {temp:g} C")
        ratios[temp] = scale / eighth[temp]
        trims[temp] = trim
        # the trim that the part would need at this temperature, from the local trim step
        rooms[temp] = dtc.trim_room_pct(gain + (eighth[temp] - scale) / trim)
    rooms["needed"] = dtc.trim_room_pct(needed)
    drift = {temp: abs(ratios[temp] / ratios[TRIM] - 1) for temp in TEMPS if temp != TRIM}
    figures = {"trim_needed": needed,
               "trim_room_pct": min(rooms.values()),
               "trim_step_ps": max(trims.values()) * 1e12,
               "trim_min_pct": scales[0] / eighth[TRIM] * 100,
               "trim_max_pct": scales[1] / eighth[TRIM] * 100,
               "tracking_pct": dtc.tracking_pct(ratios),
               "ratio_cold": ratios[TEMPS[0]] / ratios[TRIM],
               "ratio_hot": ratios[TEMPS[-1]] / ratios[TRIM]}
    setters = {"tracking_pct": max(drift, key=drift.get),
               "trim_step_ps": max(trims, key=trims.get),
               "trim_room_pct": min(rooms, key=rooms.get)}
    return figures, setters


def bow(delays, codes, gain):
    first, last = delays[TRIM, 0, 0, gain], delays[TRIM, TOP, 0, gain]
    step = (last - first) / TOP
    return {code: (delays[TRIM, code, 0, gain] - first) / step - code for code in codes}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    corner = corner_from_env()
    band, fine, period, state, settling = loop_codes(corner)
    others = [temp for temp in TEMPS if temp != TRIM]

    # ring at the other temperatures, from the state of the secant's upper code
    found, states, change = ring_run(corner, [dco.Point(band, fine, temp) for temp in others],
                                     "dtc_ring", STEP, SLACK / dco.TARGET_HZ, ring_only(state))
    settling = max(settling, change)
    periods = {TRIM: period, **dict(zip(others, found))}
    starts = {TRIM: (ring_only(state), SETTLE), **{temp: (start, SETTLE_ALL)
                                                  for temp, start in zip(others, states)}}

    # trim ends, then the code sweep at the trim and the frozen trim
    delays, _ = dtc_delays(corner, band, fine, end_points(), "dtc_ends", STEP)
    needed, _ = trim_needed(delays, periods[TRIM] / 8)
    gain = min(max(int(round(needed)), 0), dtc.GAINS - 1 - TRIM_SPAN)
    expect = expected(delays)
    sweep = [(TRIM, code, 0, gain) for code in range(dtc.CODES)]
    calibrated = (TRIM, TOP, 1, gain)
    points = sweep + [calibrated] + [point for point in frozen_points(TEMPS, gain)
                                     if point not in sweep]
    found, power = dtc_delays(corner, band, fine, points, "dtc_codes", STEP, expect,
                              power_at=points.index(calibrated))
    delays.update(found)

    step_s = (delays[sweep[-1]] - delays[sweep[0]]) / TOP
    line = dtc.transfer([delays[point] for point in sweep])
    bows = bow(delays, range(dtc.CODES), gain)
    worst = max(bows, key=lambda code: abs(bows[code]))
    figures, setters = trim_figures(delays, periods, gain)
    figures.update({"step_ps": step_s * 1e12,
                    "fullscale_ns": fullscale(delays[sweep[0]], delays[sweep[-1]]) * 1e9,
                    "cal_step": (delays[calibrated] - delays[sweep[-1]]) / step_s,
                    "trim_gain": gain,
                    "t_dco_ns": periods[TRIM] * 1e9,
                    "t_d0_ns": delays[sweep[0]] * 1e9,
                    "latest_ns": delays[calibrated] * 1e9,
                    "power_uw": power * 1e6,
                    "inl_step": line["inl"],
                    "dnl_step": line["dnl"]})

    # Halving repeat of what sets each figure only: the worst INL code, the
    # temperatures that set tracking, trim step and room, and the trim ends
    # when the needed trim sets the room.
    temps = sorted({TRIM, setters["tracking_pct"], setters["trim_step_ps"],
                    setters["trim_room_pct"]} - {"needed"})
    rings = sorted({TRIM, setters["tracking_pct"], setters["trim_room_pct"]} - {"needed"})
    halved_periods = dict(periods)
    for temp in rings:
        found, _, change = ring_run(corner, [dco.Point(band, fine, temp)],
                                    f"dtc_ring_half_{LABELS[temp]}", STEP / 2,
                                    SLACK * periods[temp], *starts[temp])
        halved_periods[temp] = found[0]
        settling = max(settling, change)
    figures["ring_settle_ppm"] = settling * 1e6
    points = [(TRIM, code, 0, gain) for code in sorted({0, worst, TOP})] + frozen_points(temps, gain)
    if setters["trim_room_pct"] == "needed":
        points += end_points()
    points = list(dict.fromkeys(points))
    halved, _ = dtc_delays(corner, band, fine, points, "dtc_half", STEP / 2, expect)
    halved = {**delays, **halved}
    moved, _ = trim_figures(halved, halved_periods, gain)
    figures["inl_halving_step"] = abs(bow(halved, [worst], gain)[worst] - bows[worst])
    moved["inl_step"] = figures["inl_step"] + figures["inl_halving_step"]

    sound = True
    for name, (low, high) in LIMITS.items():
        ok = dtc.halving_ok(figures[name], moved[name], low, high)
        where = setters.get(name, f"code {worst}")
        where = f"{where:g} C" if isinstance(where, float) else where
        print(f"* halving {name} (set at {where}): {figures[name]:.5g} "
              f"against {moved[name]:.5g}: {'within' if ok else 'beyond'} a tenth of the margin")
        sound = sound and ok
    figures["halving_ok"] = 1 if sound else 0
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"dco_band = {band}")
    print(f"dco_fine = {fine}")
    print(f"cpu_s = {cpu_total:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, KeyError) as error:
        print(f"dtc: {error}", file=sys.stderr)
        sys.exit(1)
