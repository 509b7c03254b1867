#!/usr/bin/env python3
# ==============================================================================
# loop.py     closed loop of luzrc at one corner
# ==============================================================================
"""Closed loop of luzrc at one corner by the specification's two-run method.

Block runs first: DCO tuning, the effective crossings of the front end and
the DTC's trim ends, which set the gain preset and place the code of A's
effective crossing (theta_a). The target path on transistors at theta_a
predicts the fine code of lock; a probe at twice the step first places
theta_a again from its own cross-to-target time, and the path run and its
half-step twin then run side by side at that code. Two settling runs with the ring, divider and selector
fitted to the transistor runs start 8 codes either side of the prediction,
and each must settle in gear 1, the two within 2 codes of each other; the
prediction's distance from their settled code is printed.
At the corners named in LUZRC_IN_LOCK the in-lock run on transistors, its
half-step twin over the first three drive cycles and the relock on the
settling deck start from the prediction beside the settling pair, and the
in-lock run fails where the prediction misses the settled code by more than
2 codes."""

import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from luzrc import dco, dtc, dtcdeck, measure, supply, trace  # noqa: E402
from luzrc.loopdeck import (CODES, F_DCO, HOLD_RELEASE, LEVELS, SETTLING_LEVELS,  # noqa: E402
                           STEP, T_DRIVE, Preset, deck, path_deck, start_codes)
from luzrc.ngspice import SpiceError, corner_from_env, run_deck, stop_runs  # noqa: E402

PARALLEL_RUNS = 6
# corners whose chain ends in the in-lock run, its twin and the relock
IN_LOCK = [name for name in os.environ.get("LUZRC_IN_LOCK", "").split(",") if name]
POOL = ThreadPoolExecutor(max_workers=PARALLEL_RUNS)
CODE_TIME = T_DRIVE / CODES
K_FILTER = 0.98           # d phi / d ln RC of the square-driven filter near x = 1

PATH_CYCLES = 2.3
FIRST_DRIVE = 0.12e-6     # latest first clk_drv rise from the divider start
PATH_OFFSET = 6.6e-9      # target path delay beyond its code at tt, first DTC
# Selector and divider share of the path delay beyond the DTC's own delay,
# from the ss path run of the DTC on the base current (11.50 ns beyond the
# code at code 58, of which the DTC gave 11.97 ns in its own deck) and the tt
# path runs of the first DTC (6.6 ns against its 7.55 ns fixed delay).
SEL_OFFSET  = -0.7e-9
DTC_BAND, DTC_FINE = 9, 512  # any code: idtc does not follow the DAC
PATH_MARGIN = 40e-9       # run on after the second cycle's events
SETTLED_CYCLE = 1         # second drive cycle after the operating point

# Path and in-lock integration, from fixed-code path runs at tt (code 671,
# theta_a 2168, cycles 2 to 5, side by side): trtol 7 at 0.09 ns spread the
# crossing-to-target time by 1.9 ps and lay 0.3 ps from trtol 1 at 0.18 ns
# for 134 CPU s a simulated us, while trtol 7 and 5 at 0.18 ns spread it by
# 14 and 11 ps and trtol 3 by 2.5 ps at 166 s (doc/notes/loop-deck-cuts.md).
LOCK_STEP    = STEP / 2
PROBE_STEP   = STEP        # placement probe only, 14 ps of scatter at 0.18 ns
PATH_TRTOL   = 7
PATH_RELTOL  = 1e-4
PATH_SCATTER = 1.9e-12    # cycle-to-cycle scatter of crossing to target
LOCK_SCATTER = PATH_SCATTER
PATH_OFFSET_ERROR = 0.3e-12  # against trtol 1 at 0.18 ns

# effective crossings, about each filter crossing
CROSSING_WINDOW = supply.Window(-16e-9, 4e-9)
CROSSING_STEPS = 15
FIT_ROUNDS = 3
FIT_RESIDUAL = 5e-12

SETTLING_ERROR = 8
SETTLING_GEAR = 8
SETTLING_CYCLES = 36
SETTLING_HOLD = 8
SETTLING_SPAN = 2
# settling deck integration, from fixed-code runs of the stand-in at tt
# (cycles 2 to 4): at the default reltol the crossing-to-target time spread
# 4.5 ps and lay 3.6 ps from a 0.18 ns run; at reltol 1e-4 it spread 0.2 ps
# and lay 0.15 ps from it, for 18% more CPU
SETTLING_STEP   = 0.5e-9
SETTLING_TRTOL  = 1
SETTLING_RELTOL = 1e-4
AGREEMENT = 2

def _setting(name, default, allowed):
    value = int(os.environ.get(name, default))
    if value not in allowed:
        raise SystemExit(f"{name} must be one of {sorted(allowed)}, got {value}")
    return value


# The in-lock run starts LOCK_START fine codes above its reference code and
# B_START codes above B's, and takes its window figures from its last
# WINDOW_CYCLES drive cycles; make targets start it 6 codes above and run a
# 32-cycle window. A lock point up to LOCK_START codes below the start turns
# by update LOCK_START + 1, so a start of 6 needs 14 drive cycles.
LOCK_START = _setting("LUZRC_LOCK_START", 4, range(0, 7))
B_START = 2
WINDOW_CYCLES = _setting("LUZRC_LOCK_WINDOW", 8, (8, 32))
PRESET_CYCLES = 2
REVERSAL_BY = max(5, LOCK_START + 1)
REVERSAL_WITHIN = 1
LOCK_CYCLES = 2 * REVERSAL_BY + WINDOW_CYCLES - 8
THRESHOLD_NEAR   = 50e-12  # fitted threshold against the front-end bench's offset
JUDGED_A         = 1       # fewest judged decisions of A
JUDGED_TOTAL     = 3       # fewest judged decisions of A and B together
REFERENCE_WITHIN = 2       # reference code's largest distance from the settled code
TWIN_CYCLES = 3
# The stand-in builds no output clock (its buffer's input sits on vss), so a
# settling run counts its DCO periods on the stand-in's drive phase.
STAND_IN_PHASE = "xana.xclk.phase"
RELOCK_STEP = 0.002       # frequency step of the relock run
RELOCK_WITHIN = 1
RELOCK_HOLD = 4
RELOCK_MARGIN = 8         # A updates beyond the step's own count
EDGES_PER_CYCLE = 32
END_MARGIN = 0.15e-6
SUBMULTIPLES = tuple(2 ** k for k in range(WINDOW_CYCLES.bit_length()))

PROBES = ("xana.target", "xana.xfe.da0", "xana.xfe.db0", "xana.xfe.vdrv_hi",
          "xana.xfe.vdrv_lo", "xana.xfe.fa_p", "xana.xfe.fa_n", "xana.xfe.fb_p",
          "xana.xfe.fb_n")


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def rising(wave, name, level):
    return measure.edge_times(wave["time"], wave[name], level)


def waveform_events(wave, vdd):
    """Rising edges of the drive, output and target, and for each filter its
    drive edge d0 and its differential's rising zero crossings. A's are also
    d0 and cross, as the path runs read them."""
    time = wave["time"]
    rails = (wave["v(xana.xfe.vdrv_hi)"] + wave["v(xana.xfe.vdrv_lo)"]) / 2
    events = {"drive": rising(wave, "v(clk_drv)", vdd / 2),
              "out": rising(wave, "v(clk_out)", vdd / 2),
              "target": rising(wave, "v(xana.target)", vdd / 2)}
    for channel in "ab":
        events[f"d0_{channel}"] = measure.edge_times(
            time, wave[f"v(xana.xfe.d{channel}0)"] - rails, 0.0)
        events[f"cross_{channel}"] = measure.edge_times(
            time, wave[f"v(xana.xfe.f{channel}_p)"] - wave[f"v(xana.xfe.f{channel}_n)"], 0.0)
    events["d0"], events["cross"] = events["d0_a"], events["cross_a"]
    return events


def path_cycles(events, stop):
    """Per drive cycle: d0, A's zero crossing and the target edge. The cycle
    after the last clk_drv edge counts when the run reaches its target edge."""
    drive = events["drive"]
    bounds = list(zip(drive[:-1], drive[1:]))
    if len(drive) and all(np.count_nonzero((events[name] >= drive[-1]) & (events[name] < stop))
                          == 1 for name in ("d0", "target")) and \
            np.any(events["cross"] > events["d0"][-1]):
        bounds.append((drive[-1], stop))
    if len(bounds) < 2:
        raise SpiceError(f"the path run holds {len(bounds)} drive cycles, needs 2")
    rows = []
    for first, last in bounds:
        d0 = measure.event_in_cycle(events["d0"], first, last)
        rows.append([d0, measure.first_after(events["cross"], d0, last),
                     measure.event_in_cycle(events["target"], first, last)])
    rows = np.array(rows)
    return {"d0": rows[:, 0], "cross": rows[:, 1], "target": rows[:, 2]}


def dco_frequency(events, first, last):
    out = events["out"][(events["out"] >= first) & (events["out"] <= last)]
    if len(out) < EDGES_PER_CYCLE:
        raise SpiceError(f"{len(out)} output edges in a drive cycle")
    return (len(out) - 1) / (out[-1] - out[0])


# ------------------------------------------------------------------------------
# Target path
# ------------------------------------------------------------------------------

def path_run(corner, name, band, fine, theta, step, stop=PATH_CYCLES * T_DRIVE,
             reltol=PATH_RELTOL, behavioural=None, gain=dtc.GAINS // 2):
    """Fixed codes, every block in transistors (or the fitted stand-in)."""
    body = path_deck(band, fine, theta, stop / T_DRIVE, f"{name}.txt", probes=PROBES,
                     maxstep=step, behavioural=behavioural, gain=gain,
                     trtol=SETTLING_TRTOL if behavioural else PATH_TRTOL,
                     reltol=SETTLING_RELTOL if behavioural else reltol)
    run = run_deck(corner, name, body, levels=SETTLING_LEVELS if behavioural else LEVELS)
    wave = measure.read_wrdata(corner.workdir / f"{name}.txt")
    events = waveform_events(wave, corner.vdd)
    cycles = path_cycles(events, stop)
    drive = events["drive"]
    # The first cycle after the operating point puts A's crossing about 1 ns
    # late at tt, so the figures come from the second cycle and the scatter
    # from the cycles after the first.
    steady = (cycles["target"] - cycles["cross"])[SETTLED_CYCLE:]
    settled = {key: values[SETTLED_CYCLE] for key, values in cycles.items()}
    result = {"cycles": cycles, "first_edge": float(drive[0]), "cpu_s": run.cpu_s,
              "scatter": float(np.ptp(steady)) if len(steady) > 1 else math.nan,
              "last_event": float(max(settled["target"], settled["cross"])),
              "target_delay": float(settled["target"] - settled["d0"]),
              "cross_to_target": float(settled["target"] - settled["cross"]),
              "cross_delay": float(settled["cross"] - settled["d0"])}
    if not behavioural:
        result["f_dco"] = dco_frequency(events, drive[0], drive[1])
    return result


def path_stop(theta_a, t_a, offset=PATH_OFFSET):
    """Stop time of a path run at THETA_A: the second drive cycle's target
    edge (OFFSET beyond its code) and A's crossing (T_A after d0, which lies
    half a cycle after clk_drv), from the latest first clk_drv rise, and a
    margin."""
    values = np.array([theta_a, t_a], float)
    if not np.all(np.isfinite(values)) or theta_a < 0 or t_a <= 0:
        raise ValueError(f"path stop needs a code and a crossing time, got {values}")
    last = max(theta_a * CODE_TIME + offset, t_a)
    return FIRST_DRIVE + 1.5 * T_DRIVE + last + PATH_MARGIN


def fit_stand_in(corner, band, fine, theta, transistor, tuning, cpu, gain):
    """luzrc_clock_beh fitted to the transistor DCO, divider and target path
    at the same codes: the DCO frequency at the path run's code, the tuning's
    slope, and the selector offset that gives the settled drive cycle the transistor run's
    time from filter A's crossing to the target edge. That time, not the
    target's delay after d0, sets the lock point, and it holds the divider's
    quadrature timing as well as the selector's."""
    fitted = {"dco_f0": transistor["f_dco"], "dco_fine0": fine,
              "dco_kfine": tuning.hz_per_code / tuning.f_hz,
              "dco_band0": band, "dco_kband": 0.0, "sel_offset": 0.0}
    residual = math.inf
    for round_index in range(FIT_ROUNDS):
        result = path_run(corner, f"path_fit{round_index}", band, fine, theta, SETTLING_STEP,
                          behavioural=fitted, gain=gain)
        cpu[f"path_fit{round_index}"] = result["cpu_s"]
        residual = result["cross_to_target"] - transistor["cross_to_target"]
        if abs(residual) <= FIT_RESIDUAL:
            break
        fitted["sel_offset"] -= residual / T_DRIVE
    return fitted, residual


# ------------------------------------------------------------------------------
# Closed-loop runs
# ------------------------------------------------------------------------------

def closed_run(corner, name, preset, tstop_cycles, behavioural=None, step=None,
               preset_cycles=1):
    transistors = behavioural is None
    body = deck(preset, tstop_cycles, f"{name}.vcd", f"{name}.txt",
                behavioural=behavioural,
                probes=PROBES + ((STAND_IN_PHASE,) if behavioural else ()),
                maxstep=step or (STEP if transistors else SETTLING_STEP),
                trtol=PATH_TRTOL if transistors else SETTLING_TRTOL,
                reltol=PATH_RELTOL if transistors else SETTLING_RELTOL,
                preset_cycles=preset_cycles)
    run = run_deck(corner, name, body, levels=LEVELS if transistors else SETTLING_LEVELS)
    stop = tstop_cycles * T_DRIVE
    signals = trace.read_vcd(corner.workdir / f"{name}.vcd")
    # the operating point held the preset's codes; the logic must put out the
    # same ones when the hold lets go, or the run did not start where it says
    differ = trace.codes_differ(signals, start_codes(preset), HOLD_RELEASE)
    if differ:
        raise SpiceError(f"{name}: at the hold's release the logic's " + ", ".join(differ)
                         + " differ from the preset's codes")
    rows = trace.drive_rows(signals, stop=stop)
    loaded = np.flatnonzero(rows["state"] == trace.TRACK)
    if not len(loaded) or loaded[0] != preset_cycles - 1:
        raise SpiceError(f"{name}: the preset loaded at clk_drv edge "
                         f"{loaded[0] + 1 if len(loaded) else 'none'}, not {preset_cycles}")
    write_trace(corner.workdir / f"{name}_trace.csv", rows)
    wave = measure.read_wrdata(corner.workdir / f"{name}.txt")
    return rows, wave, run.cpu_s


def stand_in_periods(wave):
    """Mid-period times of the stand-in's DCO: its drive phase, in cycles of
    f/32, passing each odd multiple of 1/64."""
    key = f"v({STAND_IN_PHASE})"
    if key not in wave:
        raise SpiceError(f"the settling run wrote no {key}")
    return measure.edge_times(wave["time"], (32 * np.asarray(wave[key])) % 1.0 - 0.5, 0.0)


def settling(corner, name, preset, fitted, cycles=SETTLING_CYCLES):
    """A settling run on the fitted stand-in and its settled code. Every
    drive cycle from the load must hold EDGES_PER_CYCLE DCO periods and one
    target edge (edges_ok), and the codes must move only as the logic moves
    them (codes_ok); the reasons are printed and kept."""
    rows, wave, cpu = closed_run(corner, name, preset, cycles, fitted)
    a_rows = trace.a_updates(trace.after_load(rows))
    held, first = trace.settled_window(a_rows, SETTLING_HOLD, SETTLING_SPAN)
    code = trace.settled_code(a_rows, SETTLING_HOLD) if held else math.nan

    # edges and code moves in every drive cycle
    loaded = trace.from_load(rows)
    bounds = loaded["time"]
    dco_counts = measure.counts_per_cycle(stand_in_periods(wave), bounds)
    target_counts = measure.counts_per_cycle(rising(wave, "v(xana.target)", corner.vdd / 2),
                                             bounds)
    checks, reasons = trace.cycle_checks(loaded, dco_counts, target_counts, len(bounds) - 1,
                                         EDGES_PER_CYCLE)
    edges_ok = checks.pop("cycles")
    for reason in reasons:
        print(f"note: {name}: {reason}", flush=True)
    return {"held": held, "first": first, "code": code, "a_rows": a_rows,
            "phase_b": int(a_rows["phase_b"][-1]), "updates": len(a_rows["fine"]),
            "edges_ok": edges_ok, "codes_ok": all(checks.values()), "reasons": reasons,
            "dco_counts": dco_counts, "target_counts": target_counts, "cpu_s": cpu,
            "cpu_per_us": cpu / (cycles * T_DRIVE * 1e6)}


def _inside(events, first, last):
    events = np.sort(np.asarray(events, float))
    return events[(events >= first) & (events < last)]


def drive_cycles(rows, events, cycles):
    """The first CYCLES drive cycles from the preset load. Returns the rows
    from the load edge on, per cycle each filter's d0 and its first rising
    crossing after d0 and the target edge (NaN where a cycle lacks one), the
    counts of DCO and target edges, and the reasons for what is missing."""
    try:
        loaded = trace.from_load(rows)
    except ValueError as err:
        raise SpiceError(str(err)) from None
    if len(loaded["time"]) < cycles + 1:
        raise SpiceError(f"{len(loaded['time']) - 1} drive cycles after the preset load, "
                         f"needs {cycles}")
    loaded = {key: np.asarray(values)[:cycles + 1] for key, values in loaded.items()}
    bounds = loaded["time"]

    # A filter's difference can pass zero more than once a cycle near the
    # drive edges, so its crossing is the first rising one after its d0.
    times = {key: np.full(cycles, np.nan)
             for key in ("d0_a", "cross_a", "d0_b", "cross_b", "target")}
    reasons = []
    for k, (first, last) in enumerate(zip(bounds[:-1], bounds[1:])):
        for channel in "ab":
            d0 = _inside(events[f"d0_{channel}"], first, last)
            if len(d0) != 1:
                reasons.append(f"cycle {k} holds {len(d0)} drive edges d0 of filter "
                               f"{channel.upper()}, not 1")
                continue
            crossings = _inside(events[f"cross_{channel}"], d0[0], last)
            if not len(crossings):
                reasons.append(f"cycle {k} holds no rising crossing of filter "
                               f"{channel.upper()} after its d0")
                continue
            times[f"d0_{channel}"][k], times[f"cross_{channel}"][k] = d0[0], crossings[0]
        target = _inside(events["target"], first, last)
        if len(target) == 1:
            times["target"][k] = target[0]

    dco_counts = measure.counts_per_cycle(events["out"], bounds)
    target_counts = measure.counts_per_cycle(events["target"], bounds)
    return loaded, times, dco_counts, target_counts, reasons


def a_cycle_times(rows, events, cycles):
    """Filter A's crossing and the target edge in each A cycle (the even
    ones) among the first CYCLES drive cycles from the preset load, NaN
    where one is missing; with the live rows and the cycle bounds."""
    loaded, times, _, _, _ = drive_cycles(rows, events, cycles)
    live = {key: values[1:] for key, values in loaded.items()}
    return live, loaded["time"], times["cross_a"][::2], times["target"][::2]


def start_rests(loaded, times):
    """The rest of each filter's start in its channel's first cycle: the move
    of its crossing after its d0 from that cycle to the next, A's from the
    first drive cycle after the load to the second, B's from the second to
    the third. Returns (rest_a, rest_b, reasons)."""
    reasons = []
    rests = {}
    for channel, first in (("a", 0), ("b", 1)):
        after = times[f"cross_{channel}"] - times[f"d0_{channel}"]
        rests[channel] = float(abs(after[first] - after[first + 1]))
        if not math.isfinite(rests[channel]):
            reasons.append(f"filter {channel.upper()}'s start rest is not measured: a crossing "
                           f"or d0 is missing in cycle {first} or {first + 1}")

    # B's two cycles share one fine code, while the first A update acts
    # between A's two. That one step moves a crossing after d0 by about
    # (k - phi) / k of a fine step, a seventh, which the scatter covers. Any
    # other move of the codes would spoil the rest.
    fine, before = np.asarray(loaded["fine"], int), np.asarray(loaded["fine_before"], int)
    gear = int(loaded["gear"][0])
    step = gear if int(loaded["dec_a"][1]) == 1 else -gear
    if before[1] != fine[0] or fine[1] - fine[0] != step:
        reasons.append(f"the fine code went from {fine[0]} to {fine[1]} between the first two "
                       f"drive cycles, not by the first A update's {step:+d}")
        rests["a"] = math.nan
    if before[2] != fine[1] or fine[2] != fine[1]:
        reasons.append(f"the fine code went from {fine[1]} to {fine[2]} between the second and "
                       "third drive cycles, across a B update")
        rests["b"] = math.nan
    if np.any(np.asarray(loaded["band"][:3]) != loaded["band"][0]):
        reasons.append("the band moved in the first three drive cycles")
        rests = dict.fromkeys(rests, math.nan)
    return rests["a"], rests["b"], reasons


def in_lock(corner, name, preset, cycles, scatter, walk, step=LOCK_STEP,
            preset_cycles=PRESET_CYCLES):
    """In-lock run on transistors from PRESET, which holds the start codes:
    the reference code plus LOCK_START and B's reference code plus B_START.
    After PRESET_CYCLES preset cycles it runs CYCLES drive cycles, checks
    their edges and code moves, and judges each A and B decision against its
    channel's threshold fitted inside the run where the margin exceeds the
    cycle's uncertainty: the fixed-code SCATTER, the front end's WALK step
    and, in each channel's first cycle, the rest of its filter's start. The
    decision table goes to <name>_decisions.csv in the run folder."""
    if cycles < 3:
        raise ValueError(f"an in-lock run needs 3 drive cycles or more, got {cycles}")
    tstop = (T_DRIVE / 2 + (preset_cycles - 1 + cycles) * T_DRIVE + END_MARGIN) / T_DRIVE
    rows, wave, cpu = closed_run(corner, name, preset, tstop, step=step,
                                 preset_cycles=preset_cycles)
    events = waveform_events(wave, corner.vdd)
    loaded, times, dco_counts, target_counts, reasons = drive_cycles(rows, events, cycles)
    checks, found = trace.cycle_checks(loaded, dco_counts, target_counts, cycles,
                                       EDGES_PER_CYCLE)
    checks["crossings"] = not reasons
    reasons += found
    rest_a, rest_b, found = start_rests(loaded, times)
    checks["rest"] = not found
    reasons += found

    # each channel's decisions against its own threshold
    uncertainty = np.full(cycles, scatter + walk)
    uncertainty[:2] += (rest_a, rest_b)
    live = {key: values[1:] for key, values in loaded.items()}
    fits = {}
    for channel, first, code in (("a", 0, "fine"), ("b", 1, "phase_b")):
        index = np.arange(first, cycles, 2)
        decisions = live[f"dec_{channel}"][index].astype(int)
        cross_to_target = times["target"][index] - times[f"cross_{channel}"][index]
        threshold, sense = trace.fitted_threshold(decisions, cross_to_target,
                                                  uncertainty[index])
        margins, judged, agree = trace.judge(decisions, cross_to_target, threshold,
                                             uncertainty[index])
        fits[channel] = {"cycle": index, "code": loaded[code][index], "decision": decisions,
                         "time": cross_to_target, "margin": margins,
                         "uncertainty": uncertainty[index], "judged": judged, "agree": agree,
                         "threshold": threshold, "sense": sense}
    write_decisions(corner.workdir / f"{name}_decisions.csv", fits)
    return {"checks": checks, "reasons": reasons, "a_rows": trace.a_updates(live),
            "a": fits["a"], "b": fits["b"], "rest_a": rest_a, "rest_b": rest_b,
            "scatter": scatter, "walk": walk, "cycles": cycles, "bounds": loaded["time"],
            "wave": wave, "events": events, "cpu_s": cpu,
            "cpu_per_us": cpu / (tstop * T_DRIVE * 1e6)}


def write_decisions(path, fits):
    """One row per decision, in cycle order, times in ps."""
    table = []
    for channel, fit in fits.items():
        for values in zip(fit["cycle"], fit["code"], fit["decision"], fit["time"],
                          fit["margin"], fit["uncertainty"], fit["judged"], fit["agree"]):
            cycle, code, decision, time, margin, uncertainty, judged, agree = values
            table.append([int(cycle), channel, int(code), int(decision), f"{time * 1e12:.3f}",
                          f"{margin * 1e12:.3f}", f"{uncertainty * 1e12:.3f}", int(judged),
                          int(agree)])
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["cycle", "channel", "code", "decision", "cross_to_target_ps",
                         "margin_ps", "uncertainty_ps", "judged", "agree"])
        writer.writerows(sorted(table))


def write_trace(path, rows):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        names = list(rows)
        writer.writerow(names)
        for values in zip(*(rows[name] for name in names)):
            writer.writerow([f"{value:.9e}" if isinstance(value, (float, np.floating))
                             else int(value) for value in values])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

CPU_SPENT = []


def show(**figures):
    """Print figures as soon as a stage has them, so a later failure keeps them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
        if name.startswith("cpu_") and name.endswith("_s") and name != "cpu_per_us_s":
            CPU_SPENT.append(value)


def effective_crossings(corner):
    """Each sampler's effective crossing on the front end alone, at the
    corner's supply, by the supply bench's paused search."""
    search = supply.Search(CROSSING_WINDOW, CROSSING_WINDOW, CROSSING_STEPS, STEP,
                           settle=3, slope_cycles=0)
    return supply.measure_crossings(corner, search, "crossing")


def dtc_trim(corner):
    """The DTC's gain trim for T_DCO/8 at 28 MHz and the DTC's delay by code
    at that trim, from the trim ends timed as the loop drives the DTC. The
    gain is held inside the trim's range, where calibration would leave it."""
    chains = dtcdeck.end_chains()
    found, _, cpu = dtcdeck.dtc_chains(corner, DTC_BAND, DTC_FINE, chains, "dtc_trim",
                                       dtcdeck.STEP)
    points = {}
    dtcdeck.read_pairs(chains, found, points)
    needed, _ = dtcdeck.trim_needed(points, 1 / F_DCO / 8)
    gain = min(max(int(round(needed)), 0), dtc.GAINS - 1)
    expect = dtcdeck.expected(points)
    return {"gain": gain, "needed": needed, "delay": lambda code: expect(code, gain), "cpu_s": cpu}


def place_theta(t_a, delay, sel_offset=SEL_OFFSET):
    """The target code whose edge lands nearest T_A: selector step
    theta // 64 times T_DCO/8, the selector's offset, and the DTC's DELAY at
    code theta % 64."""
    if not (math.isfinite(t_a) and t_a > 0 and math.isfinite(sel_offset)):
        raise ValueError(f"theta placement needs a crossing time, got {t_a!r}")
    first = int(round((t_a - sel_offset - delay(0)) / CODE_TIME))
    best, miss = None, math.inf
    for theta in range(max(first - 2 * dtc.CODES, 0), first + 2 * dtc.CODES + 1):
        edge = (theta // dtc.CODES) * dtc.CODES * CODE_TIME + sel_offset + delay(theta % dtc.CODES)
        if not math.isfinite(edge):
            raise ValueError(f"the DTC's delay at code {theta % dtc.CODES} is not finite")
        if abs(edge - t_a) < miss:
            best, miss = theta, abs(edge - t_a)
    return best


def main():
    corner = corner_from_env()
    pool = POOL

    # DCO tuning, effective crossings and the DTC's trim
    tuning_job = pool.submit(dco.preset, corner, F_DCO)
    crossings_job = pool.submit(effective_crossings, corner)
    trim_job = pool.submit(dtc_trim, corner)
    tuning, crossings, trim = tuning_job.result(), crossings_job.result(), trim_job.result()
    gain = trim["gain"]
    show(cpu_dtc_trim_s=trim["cpu_s"], dtc_trim_needed=trim["needed"], dtc_gain=gain)
    band, fine = tuning.band, int(round(tuning.fine))
    fine_step_s = K_FILTER * T_DRIVE / (2 * math.pi) * tuning.hz_per_code / tuning.f_hz
    offset = crossings.t_a - crossings.filter_a
    show(cpu_tuning_s=tuning.cpu_s, cpu_crossings_s=crossings.cpu_s, preset_band=band,
         fine_28mhz=tuning.fine, fine_step_ps=fine_step_s * 1e12,
         crossing_a_ns=crossings.t_a * 1e9, crossing_b_ns=crossings.t_b * 1e9,
         effective_offset_ns=offset * 1e9, crossing_gap_ps=crossings.gap_a * 1e12)

    # theta_a from A's effective crossing, the selector's offset and the
    # DTC's own delay at the corner. A path run that misses A's crossing by
    # more than half a code places theta_a again from its own
    # cross-to-target time and runs once more beside its half-step twin, so
    # that the prediction extrapolates the fine code over less than a DTC
    # code rather than over the whole miss.
    theta_a = place_theta(crossings.t_a, trim["delay"])
    code = theta_a % dtc.CODES
    path_offset = SEL_OFFSET + trim["delay"](code) - code * CODE_TIME
    show(theta_a_placed=theta_a, path_offset_ns=path_offset * 1e9)
    # A probe at twice the step places theta_a again from its own
    # cross-to-target time, because a placement from the crossings alone
    # missed by 4 to 7 codes. The pair at LOCK_STEP and its half then runs
    # at the new code.
    stop = path_stop(theta_a, crossings.t_a, path_offset)
    probe = path_run(corner, "path_probe", band, fine, theta_a, PROBE_STEP, stop, gain=gain)
    miss = (offset - probe["cross_to_target"]) / CODE_TIME
    show(path_miss_codes_probe=miss, cpu_path_probe_s=probe["cpu_s"])
    theta_a += int(round(miss))
    path_offset -= int(round(miss)) * CODE_TIME
    show(theta_a_placed_again=theta_a)
    stop = path_stop(theta_a, crossings.t_a, path_offset)
    half_job = pool.submit(path_run, corner, "path_half", band, fine, theta_a, LOCK_STEP / 2,
                           stop, gain=gain)
    path = path_run(corner, "path_lock", band, fine, theta_a, LOCK_STEP, stop, gain=gain)
    show(path_miss_codes=(offset - path["cross_to_target"]) / CODE_TIME)
    show(path_stop_ns=stop * 1e9)

    # The stand-in is fitted at theta_a, where the settling runs hold it
    phase_b = theta_a + int(round((crossings.t_b - crossings.t_a) / CODE_TIME))

    # A's effective crossing in the deck: its own filter crossing, which holds
    # the divider's quadrature timing, moved by the front-end run's offset
    predicted = measure.predicted_fine(fine, path["f_dco"], path["target_delay"],
                                       path["cross_delay"] + offset, path["f_dco"],
                                       tuning.hz_per_code, K_FILTER)
    reference = int(round(predicted))
    show(predicted_code=predicted, cpu_path_lock_s=path["cpu_s"])

    # In-lock run and its half-step twin from the prediction, beside the fit
    # and the settling pair; the settled code judges the prediction after.
    in_lock_here = corner.name in IN_LOCK
    walk = max(crossings.gap_a, crossings.gap_b)
    preset = Preset(band=band, fine=reference + LOCK_START, theta_a=theta_a,
                    phase_b=phase_b + B_START, gear=1, gain=gain)
    if in_lock_here:
        lock_job = pool.submit(in_lock, corner, "lock", preset, LOCK_CYCLES, LOCK_SCATTER, walk)
        twin_job = pool.submit(in_lock, corner, "lock_half", preset, TWIN_CYCLES, LOCK_SCATTER,
                               walk, LOCK_STEP / 2)

    cpu = {}
    fitted, fit_residual = fit_stand_in(corner, band, fine, theta_a, path, tuning, cpu, gain)
    show(fit_residual_ps=fit_residual * 1e12, fit_error_ps=abs(fit_residual) * 1e12,
         sel_offset_cycles=fitted["sel_offset"],
         **{f"cpu_{name}_s": seconds for name, seconds in cpu.items()})

    # settling runs on the fitted stand-in from either side, and the relock
    # from the reference plus a 0.2% step with the gear held at 1
    starts = {"up": reference + SETTLING_ERROR, "down": reference - SETTLING_ERROR}
    jobs = {side: pool.submit(settling, corner, f"settling_{side}",
                              Preset(band=band, fine=code, theta_a=theta_a, phase_b=phase_b,
                                     gear=SETTLING_GEAR, gain=gain), fitted)
            for side, code in starts.items()}
    relock_codes = int(round(RELOCK_STEP / (tuning.hz_per_code / tuning.f_hz)))
    if in_lock_here:
        relock_job = pool.submit(settling, corner, "relock",
                                 replace(preset, fine=reference + relock_codes, phase_b=phase_b,
                                         gear_hold=True),
                                 fitted, 2 * (relock_codes + RELOCK_MARGIN) + 2)
    half = half_job.result()
    show(cpu_path_half_s=half["cpu_s"])

    # The pair ends after its second drive cycle, so the scatter of the
    # fixed-code runs at tt stands wherever a run shows less.
    measured = {name: run["scatter"] for name, run in (("path", path), ("path_half", half))
                if math.isfinite(run["scatter"])}
    show(**{f"{name}_scatter_ps": value * 1e12 for name, value in measured.items()})
    scatter = max([PATH_SCATTER, *measured.values()])
    timing_move = abs(path["cross_to_target"] - half["cross_to_target"])
    timing_ok = trace.timing_check(timing_move, scatter, fine_step_s)
    show(timing_ok=int(timing_ok), timing_move_ps=timing_move * 1e12,
         timing_limit_ps=fine_step_s / 4 * 1e12,
         timing_scatter_ps=scatter * 1e12, timing_offset_ps=PATH_OFFSET_ERROR * 1e12,
         frequency_move_ppm=abs(half["f_dco"] / path["f_dco"] - 1) * 1e6,
         f_path_mhz=path["f_dco"] / 1e6, theta_a_code=theta_a, phase_b_code=phase_b,
         target_delay_ns=path["target_delay"] * 1e9, cross_delay_ns=path["cross_delay"] * 1e9,
         cross_to_target_ps=path["cross_to_target"] * 1e12,
         theta_a_error_codes=(offset - path["cross_to_target"]) / CODE_TIME)

    settled = {side: job.result() for side, job in jobs.items()}
    for side, result in settled.items():
        show(**{f"cpu_settling_{side}_s": result["cpu_s"],
                f"settling_{side}_cpu_per_us_s": result["cpu_per_us"],
                f"settled_code_{side}": result["code"] if result["held"] else -1,
                f"settled_lock_update_{side}": result["first"] if result["held"] else -1,
                f"settling_{side}_edges_ok": int(result["edges_ok"]),
                f"settling_{side}_codes_ok": int(result["codes_ok"])})
    held = all(result["held"] for result in settled.values())
    settled_ok = bool(held and all(result["edges_ok"] and result["codes_ok"]
                                   for result in settled.values())
                      and trace.settling_pair(settled["up"]["code"], settled["down"]["code"],
                                              AGREEMENT))
    show(settling_ok=int(settled_ok))
    distance = math.nan
    if held:
        settled_code, miss = prediction_miss(predicted, settled["up"]["code"],
                                             settled["down"]["code"])
        distance = settled_code - reference
        show(settled_code=settled_code, lock_code=trace.lock_code(
                 settled["up"]["a_rows"], settled["down"]["a_rows"], SETTLING_HOLD),
             prediction_from_settled_codes=miss, prediction_distance_codes=abs(miss))
    else:
        print("note: a settling run did not settle, so the prediction has no settled code "
              "to meet")

    if not in_lock_here:
        print(f"note: in-lock, half-step twin and relock runs not run at {corner.name}; "
              f"they run where LUZRC_IN_LOCK names the corner (make loop for ss and ff)")
        show(locked=0)
        print(f"cpu_total_s = {sum(CPU_SPENT):.6g}")
        return

    lock, twin, relock = lock_job.result(), twin_job.result(), relock_job.result()
    common = PATH_OFFSET_ERROR + timing_move
    lock_ok = lock_checks(lock, twin, crossings.t_a - crossings.filter_a,
                          crossings.t_b - crossings.filter_b, common, distance, corner.vdd)
    show(cpu_relock_s=relock["cpu_s"], relock_cpu_per_us_s=relock["cpu_per_us"],
         relock_step_codes=relock_codes, relock_edges_ok=int(relock["edges_ok"]),
         relock_codes_ok=int(relock["codes_ok"]))
    if relock["updates"] >= RELOCK_HOLD:
        end = trace.settled_code(relock["a_rows"], RELOCK_HOLD)
        updates = trace.relock_updates(relock["a_rows"], end, RELOCK_WITHIN, RELOCK_HOLD)
        show(relock_end_code=end, relock_updates=updates if updates else -1)
    show(locked=int(settled_ok and lock_ok))
    print(f"cpu_total_s = {sum(CPU_SPENT):.6g}")


def prediction_miss(predicted, code_up, code_down):
    """The settled code (mean of both settling runs' codes) and the
    prediction's signed miss from it, in fine codes."""
    values = np.array([predicted, code_up, code_down], float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"prediction and settled codes must be finite, got {values}")
    settled_code = (code_up + code_down) / 2
    return settled_code, predicted - settled_code


def limit_cycle_centre(a_rows):
    """Midpoint of the fine codes from A's first reversal on (the code it
    turned at and every code after it); NaN without a reversal."""
    decisions = np.asarray(a_rows["dec_a"], int)
    turns = np.flatnonzero(np.diff(decisions) != 0) + 1
    if not len(turns):
        return math.nan
    codes = np.concatenate((np.asarray(a_rows["fine_before"][turns[0]:], float),
                            np.asarray(a_rows["fine"][turns[0]:], float)))
    return float((codes.min() + codes.max()) / 2)


def bracket_distance(decisions, times, offset, uncertainty=0.0):
    """Distance of OFFSET from the threshold's bracket (trace.threshold_bracket);
    zero inside it."""
    low, high = sorted(trace.threshold_bracket(decisions, times, uncertainty))
    if not (math.isfinite(low) and math.isfinite(high)):
        raise ValueError("the bracket needs decisions of both kinds")
    return max(low - offset, offset - high, 0.0)


def lock_checks(lock, twin, offset_a, offset_b, common, distance, vdd):
    """The in-lock run's checks, its twin's and the reference's, with the
    window figures where all pass. Each channel's fitted threshold must have
    its sense and lie within THRESHOLD_NEAR of the front-end bench's
    effective offset (OFFSET_A, OFFSET_B) once the terms COMMON to the run
    are added. DISTANCE is the reference code's distance from the settled
    code in codes, or None where the reference is the settled code."""
    show(cpu_lock_s=lock["cpu_s"], lock_cpu_per_us_s=lock["cpu_per_us"],
         lock_scatter_ps=lock["scatter"] * 1e12, lock_walk_ps=lock["walk"] * 1e12,
         lock_common_ps=common * 1e12, lock_rest_a_ps=lock["rest_a"] * 1e12,
         lock_rest_b_ps=lock["rest_b"] * 1e12)
    checks, reasons = dict(lock["checks"]), list(lock["reasons"])

    # first reversal, approached from above
    try:
        checks.update(trace.reversal_check(lock["a_rows"], REVERSAL_BY, REVERSAL_WITHIN,
                                           toward=-1 if LOCK_START else 0))
    except ValueError as err:
        checks.update(dict.fromkeys(("reversal", "one_direction", "after_within"), False))
        reasons.append(str(err))
    if not checks["reversal"]:
        reasons.append(f"A's decision does not reverse by update {REVERSAL_BY}")
    elif not checks["one_direction"]:
        reasons.append("the A steps before the first reversal do not all go "
                       + ("down" if LOCK_START else "one way"))
    if checks["reversal"] and not checks["after_within"]:
        reasons.append(f"a fine code after the first reversal lies more than {REVERSAL_WITHIN} "
                       "from the code it turned at")

    # each channel's threshold against the front end's offset. B's code is
    # 70 ps, so its threshold is known only to the bracket between its last
    # decision 0 and first decision 1, and the bracket's nearest point counts.
    for channel, offset in (("a", offset_a), ("b", offset_b)):
        fit = lock[channel]
        away = abs(fit["threshold"] - offset)
        if channel == "b" and fit["sense"]:
            away = bracket_distance(fit["decision"], fit["time"], offset, fit["uncertainty"])
        away += common
        checks[f"sense_{channel}"] = fit["sense"]
        checks[f"threshold_near_{channel}"] = bool(fit["sense"] and away <= THRESHOLD_NEAR)
        if not fit["sense"]:
            reasons.append(f"{channel.upper()}'s decisions are of one kind, or overlap beyond "
                           "their uncertainty")
        else:
            show(**{f"lock_threshold_{channel}_ps": fit["threshold"] * 1e12,
                    f"lock_threshold_{channel}_from_offset_ps": (fit["threshold"] - offset) * 1e12,
                    f"lock_threshold_{channel}_away_ps": away * 1e12})
            if away > THRESHOLD_NEAR:
                reasons.append(f"{channel.upper()}'s threshold lies {away * 1e12:.1f} ps from "
                               "the front end's offset with the common terms, over "
                               f"{THRESHOLD_NEAR * 1e12:.0f} ps")

    # judged decisions, every one agreeing
    judged = {channel: int(np.count_nonzero(lock[channel]["judged"])) for channel in "ab"}
    checks["judged_count"] = (judged["a"] >= JUDGED_A
                              and judged["a"] + judged["b"] >= JUDGED_TOTAL)
    show(lock_judged_a=judged["a"], lock_judged_b=judged["b"],
         lock_judged=judged["a"] + judged["b"])
    if not checks["judged_count"]:
        reasons.append(f"{judged['a']} of A's and {judged['b']} of B's decisions are judged, "
                       f"needs {JUDGED_A} of A's and {JUDGED_TOTAL} in all")
    wrong = sorted(int(cycle) for channel in "ab"
                   for cycle in lock[channel]["cycle"][lock[channel]["judged"]
                                                       & ~lock[channel]["agree"]])
    checks["waveform"] = not wrong
    if wrong:
        reasons.append("judged decisions disagree with the waveform in cycles "
                       + ", ".join(map(str, wrong)))

    # reference code and the limit cycle's centre against the settled code
    checks["reference"] = distance is None or bool(math.isfinite(distance)
                                                   and abs(distance) <= REFERENCE_WITHIN)
    if distance is not None:
        show(lock_reference_distance_codes=distance)
        if not checks["reference"]:
            reasons.append(f"the reference code lies {distance:.3g} codes from the settled "
                           f"code, over {REFERENCE_WITHIN}")
        centre = limit_cycle_centre(lock["a_rows"])
        settled = lock["a_rows"]["fine_before"][0] - LOCK_START + distance
        checks["centre"] = bool(math.isfinite(centre) and math.isfinite(settled)
                                and abs(centre - settled) <= REFERENCE_WITHIN)
        show(lock_centre_code=centre, lock_centre_from_settled_codes=centre - settled)
        if not checks["centre"]:
            reasons.append(f"the limit cycle's centre {centre:.4g} lies more than "
                           f"{REFERENCE_WITHIN} codes from the settled code {settled:.4g}")

    # twin at half the step over the first drive cycles
    if twin is not None:
        checks.update({f"twin_{name}": check for name, check in twin["checks"].items()})
        reasons += [f"twin: {reason}" for reason in twin["reasons"]]
        moves, differ = [], []
        for channel in "ab":
            count = min(len(twin[channel]["cycle"]), len(lock[channel]["cycle"]))
            moves.append(twin[channel]["time"][:count] - lock[channel]["time"][:count])
            # A decision that either run holds inside its uncertainty of the
            # run's threshold may go either way at half the step.
            twin_margin = twin[channel]["time"][:count] - lock[channel]["threshold"]
            sure = (lock[channel]["judged"][:count]
                    & (np.abs(twin_margin) > twin[channel]["uncertainty"][:count]))
            differ += [int(cycle) for cycle, same, judged in zip(
                lock[channel]["cycle"][:count],
                twin[channel]["decision"][:count] == lock[channel]["decision"][:count], sure)
                if judged and not same]
        checks["twin_decisions"] = len(twin["a"]["cycle"]) >= 1 and not differ
        if differ:
            reasons.append("the twin decided otherwise in cycles " + ", ".join(map(str, differ)))
        show(cpu_lock_half_s=twin["cpu_s"], lock_half_cpu_per_us_s=twin["cpu_per_us"],
             lock_half_a_updates=len(twin["a_rows"]["fine"]),
             twin_move_ps=float(np.max(np.abs(np.concatenate(moves)))) * 1e12)

    show(**{f"lock_{name}": int(check) for name, check in checks.items()})
    for reason in reasons:
        print(f"note: lock: {reason}")
    for channel in "ab":
        fit = lock[channel]
        for cycle, code, decision, margin, is_judged, agree in zip(
                fit["cycle"], fit["code"], fit["decision"], fit["margin"], fit["judged"],
                fit["agree"]):
            show(**{f"lock_cycle{cycle}_code": code, f"lock_cycle{cycle}_dec": decision,
                    f"lock_cycle{cycle}_margin_ps": margin * 1e12,
                    f"lock_cycle{cycle}_agree": int(agree) if is_judged else -1})
    lock_ok = all(checks.values())

    print(f"note: {WINDOW_CYCLES} drive cycles resolve sidebands at 875 kHz and its "
          f"sub-multiples down to 875/{WINDOW_CYCLES} kHz; the lower sub-multiples are "
          "left to the model")
    if lock_ok:
        show(**window_figures(lock, vdd))
    return lock_ok


def window_figures(lock, vdd):
    """Power, spur rejection and period deviation over the last WINDOW_CYCLES
    drive cycles, which the limit-cycle check has shown to be in lock."""
    bounds = lock["bounds"]
    first, last = bounds[-1 - WINDOW_CYCLES], bounds[-1]
    wave = lock["wave"]
    out = lock["events"]["out"]
    start = out[out >= first][0]
    edges = out[out >= start][:WINDOW_CYCLES * EDGES_PER_CYCLE + 1]
    if len(edges) != WINDOW_CYCLES * EDGES_PER_CYCLE + 1:
        raise SpiceError("the output clock ended before the window's last period")
    levels = measure.sideband_levels_dbc(wave["time"], wave["v(clk_out)"], edges[0], edges[-1],
                                         WINDOW_CYCLES * EDGES_PER_CYCLE,
                                         [WINDOW_CYCLES // n for n in SUBMULTIPLES])
    figures = {"power_mw": measure.average_power(wave["time"], wave["i(vdd)"], vdd,
                                                 first, last) * 1e3,
               "spur_rejection_db": -max(levels.values()),
               "period_pp_ps": measure.period_pp(edges) * 1e12,
               "f_out_mhz": (len(edges) - 1) / (edges[-1] - edges[0]) / 1e6}
    for bins, level in levels.items():
        figures[f"sideband_{WINDOW_CYCLES // bins}_dbc"] = level
    return figures


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, FileNotFoundError) as err:
        # runs still going in the other thread are stopped, not waited for
        POOL.shutdown(wait=False, cancel_futures=True)
        stop_runs()
        print(f"loop bench failed: {err}", file=sys.stderr)
        sys.exit(1)
