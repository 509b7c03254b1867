#!/usr/bin/env python3
# ==============================================================================
# dtc.py     DTC linearity, trim and ring tracking at the loop's current
# ==============================================================================

import dataclasses
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from luzrc import dco, dtc  # noqa: E402
from luzrc.dtcdeck import (HALF, LEAD, STEP, TOP, TRIM, TRIM_ENDS, Chain,  # noqa: E402
                           dtc_text, end_chains, expected, pair_chain, read_pairs,
                           trim_needed)
from luzrc import dtcdeck  # noqa: E402
from luzrc.ngspice import SpiceError, corner_from_env, run_deck  # noqa: E402

TEMPS      = (-40.0, 27.0, 85.0)
SECANT     = 32
SUPPLIES   = (1.71, 1.89)
COLD       = -40.0

# ring windows: cycles before the counted one, from the ring nodes alone or
# from a whole state at the same code and temperature, and the longest period
# against the one expected
SETTLE     = 3
SETTLE_ALL = 1
SLACK      = 1.1


# project limits the bench's own figures are judged against, for the halving check
LIMITS = {"inl_step": (None, 0.15), "tracking_pct": (None, 0.3), "trim_room_pct": (4.0, None),
          "trim_step_ps": (None, 14.0), "memory_ps": (None, 5.0), "first_edge_ps": (None, 5.0),
          "supply_delay_ps": (None, 40.0)}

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


def dtc_chains(corner, band, fine, chains, name, step, expect=None, power_of=None):
    found, power, cpu = dtcdeck.dtc_chains(corner, band, fine, chains, name, step, expect, power_of)
    report(name, cpu)
    return found, power


# ------------------------------------------------------------------------------
# Bias current
# ------------------------------------------------------------------------------

def idtc_codes(band, fine):
    """The lock code, both ends of its fine range, and the next band."""
    other = band + 1 if band + 1 < dco.BANDS else band - 1
    return [(band, fine), (band, 0), (band, dco.FINE_CODES - 1),
            (other, 0), (other, dco.FINE_CODES - 1)]


def idtc_run(corner, band, fine, name):
    """idtc from operating points at each temperature and code."""
    vdd = corner.vdd
    control, previous = [], dco.code_bits(band, fine)
    points = [(temp, b, f) for temp in TEMPS for b, f in idtc_codes(band, fine)]
    for index, (temp, b, f) in enumerate(points):
        control.append(f"option temp={temp:g}")
        bits = dco.code_bits(b, f)
        control += [f"alter vc_{bit} dc={dco.drive_level(value, vdd):.4g}"
                    for bit, value in bits.items() if previous.get(bit) != value]
        previous = bits
        control += ["op", f"echo idtc_{index} = $&i(vidtc)", "destroy all"]
    body = "\n".join([dtc_text(corner, band, fine, (0, 0, 64)), "", ".control",
                      "set num_threads=1", *control, ".endc"])
    run = run_deck(corner, name, body)
    report(name, run.cpu_s)
    currents = {}
    for index, point in enumerate(points):
        value = run.figures.get(f"idtc_{index}")
        if not isinstance(value, float) or not value > 0:
            raise SpiceError(f"{name}: no idtc at {point} (see {run.deck.with_suffix('.log')})")
        currents.setdefault(point[0], []).append(value)
    return currents


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# the trim step is read as the mean over this many codes above the trim, since
# a single code's change is within the simulator's timing noise
TRIM_SPAN = 8
# code pairs alternated as A and B: one apart across the largest carry, and
# the whole range apart
PAIRS = ((HALF, HALF + 1), (0, TOP))


def fullscale(first, last):
    return (last - first) * dtc.CODES / TOP






def sweep_chain(gain):
    """Every code once, each after a code half the range away as A follows B
    in the loop, then the calibration unit after code 0, as calibration runs it."""
    order = [code for low in range(dtc.CODES // 2) for code in (low, low + dtc.CODES // 2)]
    return Chain(TRIM, gain, ((HALF, 0), (TOP, 0), *((code, 0) for code in order),
                              (0, 0), (TOP, 1), (0, 0)))


def frozen_chains(temps, gain):
    return [pair_chain(temp, g, 0, TOP) for temp in temps for g in (gain, gain + TRIM_SPAN)]


def alternating_chains(gain):
    return [pair_chain(TRIM, gain, first, second, 3) for first, second in PAIRS]


def static_chains(gain):
    return [Chain(TRIM, gain, ((code, 0),) * (LEAD + 2)) for pair in PAIRS for code in pair]




def supply_chain(temp, gain):
    return Chain(temp, gain, ((0, 0),) * (LEAD + 2))


def supply_runs(corner, band, fine, chains, name, step, expect):
    """Code-0 delays of each chain at both supply ends, the regulator fed
    from the bias reference at the same supply, by temperature."""
    found = {chain.temp: [] for chain in chains}
    for vdd in SUPPLIES:
        at = dataclasses.replace(corner, vdd=vdd)
        label = f"{vdd:.2f}".replace(".", "v")
        delays, _ = dtc_chains(at, band, fine, chains, f"{name}_{label}", step, expect)
        for chain in chains:
            found[chain.temp].append(delays[chain][LEAD:])
    return found


def read_sweep(chain, delays):
    codes = {code: delay for (code, cal), delay in
             list(zip(chain.codes, delays))[LEAD:LEAD + dtc.CODES]}
    if sorted(codes) != list(range(dtc.CODES)):
        raise SpiceError("the sweep chain did not time every code once")
    return codes, delays[LEAD + dtc.CODES + 1]


def read_memory(alternating, static, found):
    """Read edges of each code in the alternating chains and in the static
    ones, and the first two edges of each static chain."""
    after, held, first = {}, {}, {}
    for chain in alternating:
        for (code, _), delay in list(zip(chain.codes, found[chain]))[LEAD:]:
            after.setdefault(code, []).append(delay)
    for chain in static:
        code = chain.codes[0][0]
        held[code] = found[chain][LEAD:]
        first[code] = found[chain][:2]
    return after, held, first








def trim_figures(points, periods, gain):
    """Trim and tracking figures from the frozen points and ring periods,
    with the item that sets each of them."""
    eighth = {temp: periods[temp] / 8 for temp in TEMPS}
    needed, scales = trim_needed(points, eighth[TRIM])
    ratios, rooms, trims = {}, {}, {}
    for temp in TEMPS:
        scale = fullscale(points[temp, 0, 0, gain], points[temp, TOP, 0, gain])
        longer = fullscale(points[temp, 0, 0, gain + TRIM_SPAN], points[temp, TOP, 0, gain + TRIM_SPAN])
        trim = (longer - scale) / TRIM_SPAN
        if not trim > 0:
            raise SpiceError(f"gain code {gain + TRIM_SPAN} does not lengthen the full scale at {temp:g} C")
        ratios[temp] = scale / eighth[temp]
        trims[temp] = trim
        # the trim that the part would need at this temperature, from the local trim step
        rooms[temp] = dtc.trim_room_pct(gain + (eighth[temp] - scale) / trim)
    rooms["needed"] = dtc.trim_room_pct(needed)
    drift = {temp: abs(ratios[temp] / ratios[TRIM] - 1) for temp in TEMPS if temp != TRIM}
    top = scales[0] + (scales[1] - scales[0]) * (dtc.GAINS - 1 - TRIM_ENDS[0]) / (TRIM_ENDS[1] - TRIM_ENDS[0])
    figures = {"trim_needed": needed,
               "trim_room_pct": min(rooms.values()),
               "trim_step_ps": max(trims.values()) * 1e12,
               "trim_min_pct": scales[0] / eighth[TRIM] * 100,
               "trim_max_pct": top / eighth[TRIM] * 100,
               "tracking_pct": dtc.tracking_pct(ratios),
               "ratio_cold": ratios[TEMPS[0]] / ratios[TRIM],
               "ratio_hot": ratios[TEMPS[-1]] / ratios[TRIM]}
    setters = {"tracking_pct": max(drift, key=drift.get),
               "trim_step_ps": max(trims, key=trims.get),
               "trim_room_pct": min(rooms, key=rooms.get)}
    return figures, setters


def bow(sweep, codes):
    step = (sweep[TOP] - sweep[0]) / TOP
    return {code: (sweep[code] - sweep[0]) / step - code for code in codes}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    corner = corner_from_env()
    band, fine, period, state, settling = loop_codes(corner)
    others = [temp for temp in TEMPS if temp != TRIM]

    # idtc over the fine range and a band step
    currents = idtc_run(corner, band, fine, "dtc_idtc")
    drifts = {temp: dtc.idtc_move_pct(values) for temp, values in currents.items()}

    # ring at the other temperatures, from the state of the secant's upper code
    found, states, change = ring_run(corner, [dco.Point(band, fine, temp) for temp in others],
                                     "dtc_ring", STEP, SLACK / dco.TARGET_HZ, ring_only(state))
    settling = max(settling, change)
    periods = {TRIM: period, **dict(zip(others, found))}
    starts = {TRIM: (ring_only(state), SETTLE), **{temp: (start, SETTLE_ALL)
                                                  for temp, start in zip(others, states)}}

    # trim ends, then the sweep, the frozen trim and the code memory at the trim
    points = {}
    ends = end_chains()
    found, _ = dtc_chains(corner, band, fine, ends, "dtc_ends", STEP)
    read_pairs(ends, found, points)
    needed, _ = trim_needed(points, periods[TRIM] / 8)
    gain = min(max(int(round(needed)), 0), dtc.GAINS - 1 - TRIM_SPAN)
    expect = expected(points)

    sweep = sweep_chain(gain)
    frozen = [chain for chain in frozen_chains(TEMPS, gain)
              if (chain.temp, chain.gain) != (TRIM, gain)]
    alternating, static = alternating_chains(gain), static_chains(gain)
    chains = [sweep] + frozen + alternating + static
    found, power = dtc_chains(corner, band, fine, chains, "dtc_codes", STEP, expect, power_of=0)
    codes, calibrated = read_sweep(sweep, found[sweep])
    # the (0, 63) alternation's first read edges are the frozen trim's own point
    read_pairs(frozen + [alternating[-1]], found, points)
    after, held, first = read_memory(alternating, static, found)

    # fixed delay at both supply ends, at the corner's temperature and at
    # -40 C in the ss run
    supply_temps = sorted({float(corner.temp)} | ({COLD} if corner.process == "ss" else set()))
    supply = [supply_chain(temp, gain) for temp in supply_temps]
    moves = supply_runs(corner, band, fine, supply, "dtc_supply", STEP, expect)
    shift = dtc.supply_move(moves)

    step_s = (codes[TOP] - codes[0]) / TOP
    line = dtc.transfer([codes[code] for code in range(dtc.CODES)])
    bows = bow(codes, range(dtc.CODES))
    worst = max(bows, key=lambda code: abs(bows[code]))
    figures, setters = trim_figures(points, periods, gain)
    memory = dtc.memory(after, held)
    firsts = dtc.first_edge(first, held)
    figures.update({"step_ps": step_s * 1e12,
                    "fullscale_ns": fullscale(codes[0], codes[TOP]) * 1e9,
                    "cal_step": (calibrated - codes[TOP]) / step_s,
                    "trim_gain": gain,
                    "t_dco_ns": periods[TRIM] * 1e9,
                    "t_d0_ns": codes[0] * 1e9,
                    "latest_ns": calibrated * 1e9,
                    "power_uw": power * 1e6,
                    "inl_step": line["inl"],
                    "dnl_step": line["dnl"],
                    "memory_ps": memory["worst"] * 1e12,
                    "first_edge_ps": firsts["worst"] * 1e12,
                    "idtc_ua": currents[TRIM][0] * 1e6,
                    "idtc_move_pct": max(drifts.values()),
                    "supply_delay_ps": shift["worst"] * 1e12})
    for temp, (low, high) in moves.items():
        figures[f"supply_delay_{LABELS.get(temp, 'corner')}_ps"] = \
            dtc.supply_move({temp: (low, high)})["worst"] * 1e12
    setters.update({"memory_ps": memory["code"], "first_edge_ps": firsts["code"],
                    "supply_delay_ps": shift["case"]})

    # Halving repeat of what sets each figure only: the worst INL code and
    # the sweep's ends, each after the two codes before it in the sweep and
    # at both steps, the temperatures that set tracking, trim step and room,
    # the trim ends when the needed trim sets the room, and the chains that
    # set the memory and first-edge figures.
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

    order = [code for code, _ in sweep.codes]
    tails = [Chain(TRIM, gain, sweep.codes[order.index(code, LEAD) - LEAD:
                                           order.index(code, LEAD) + 1])
             for code in sorted({0, worst, TOP})]
    pairs = frozen_chains(temps, gain)
    if setters["trim_room_pct"] == "needed":
        pairs += end_chains()
    memory_pair = next(chain for chain in alternating if (memory["code"], 0) in chain.codes)
    # both codes of the pair, since the figure compares each with its own
    # static code
    held_chains = [chain for chain in static if (chain.codes[0] in memory_pair.codes or
                                                 chain.codes[0][0] == firsts["code"])]
    repeats = list(dict.fromkeys(tails + pairs + [memory_pair] + held_chains))
    found, _ = dtc_chains(corner, band, fine, repeats, "dtc_half", STEP / 2, expect)
    # The short chains start two edges before the code they time, where the
    # sweep had a long history, so they are compared with themselves at the
    # full step rather than with the sweep.
    tails_full, _ = dtc_chains(corner, band, fine, tails, "dtc_tails", STEP, expect)
    tail_codes = {chain.codes[-1][0]: tails_full[chain][-1] for chain in tails}
    halved_codes = {chain.codes[-1][0]: found[chain][-1] for chain in tails}
    halved_points = dict(points)
    read_pairs(pairs, found, halved_points)
    halved_after, halved_held, halved_first = read_memory([memory_pair], held_chains, found)
    moved, _ = trim_figures(halved_points, halved_periods, gain)
    figures["inl_halving_step"] = abs(bow(halved_codes, [worst])[worst] -
                                      bow(tail_codes, [worst])[worst])
    moved["inl_step"] = figures["inl_step"] + figures["inl_halving_step"]
    moved["memory_ps"] = dtc.memory({**after, **halved_after}, {**held, **halved_held})["worst"] * 1e12
    moved["first_edge_ps"] = dtc.first_edge({**first, **halved_first},
                                            {**held, **halved_held})["worst"] * 1e12
    supply_half = [chain for chain in supply if chain.temp == shift["case"]]
    halved_moves = supply_runs(corner, band, fine, supply_half, "dtc_supply_half", STEP / 2, expect)
    moved["supply_delay_ps"] = dtc.supply_move({**moves, **halved_moves})["worst"] * 1e12

    sound = True
    for name, (low, high) in LIMITS.items():
        ok = dtc.halving_ok(figures[name], moved[name], low, high)
        where = setters.get(name, f"code {worst}")
        where = f"{where:g} C" if isinstance(where, float) else where
        where = f"code {where}" if isinstance(where, int) else where
        print(f"* halving {name} (set at {where}): {figures[name]:.5g} "
              f"against {moved[name]:.5g}: {'within' if ok else 'beyond'} a tenth of the margin")
        sound = sound and ok
    figures["halving_ok"] = 1 if sound else 0
    for temp, values in currents.items():
        print(f"* idtc at {temp:g} C over band {band} and the next, fine 0 to 1023: "
              + " ".join(f"{value * 1e6:.4f}" for value in values) + " uA")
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
