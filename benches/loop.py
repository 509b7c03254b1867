#!/usr/bin/env python3
# ==============================================================================
# loop.py     closed loop of luzrc at one corner
# ==============================================================================
"""Closed loop of luzrc at one corner by the specification's two-run method.

Block runs first: DCO tuning, the effective crossings of the front end and
the DTC's trim ends, which set the gain preset and place the code of A's
effective crossing (theta_a). The target path on transistors at theta_a, at
its step and at half of it, predicts the fine code of lock (printed, not
gated); a path run that misses A's crossing by more than 16 codes places
theta_a again. Two settling runs with the ring,
divider and selector fitted to the transistor runs start 8 codes either side
of the prediction, and each must settle in gear 1, the two within 2 codes of
each other.
With LUZRC_IN_LOCK=1 the in-lock run on transistors at the settled code, its
half-step twin over the first three drive cycles and the relock run on the
settling deck follow.
Independent runs go three at a time. The path pair and the in-lock run are
integrated at trtol 7 and reltol 1e-4."""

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

PARALLEL_RUNS = 3
IN_LOCK = os.environ.get("LUZRC_IN_LOCK") == "1"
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
# a first path run whose target misses A's crossing by more codes than this
# places theta_a again and repeats the run
PLACE_LIMIT = 16
DTC_BAND, DTC_FINE = 9, 512  # any code: idtc does not follow the DAC
PATH_MARGIN = 40e-9       # run on after the second cycle's events
SETTLED_CYCLE = 1         # second drive cycle after the operating point

# path deck integration, from fixed-code runs at tt (cycles 2 to 4). The
# scatter is that of the present deck at code 2187; the offset was measured
# on an earlier deck and has not been repeated.
PATH_TRTOL   = 7
PATH_RELTOL  = 1e-4
PATH_SCATTER = 6.9e-12    # cycle-to-cycle scatter of crossing to target
PATH_OFFSET_ERROR = 10e-12  # against trtol 1 at reltol 1e-4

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


# The in-lock run starts LOCK_START codes above the settled code and judges
# its last WINDOW_CYCLES drive cycles; make targets run it 6 codes above and
# over 32 cycles.
LOCK_START = _setting("LUZRC_LOCK_START", 0, range(0, 7))
WINDOW_CYCLES = _setting("LUZRC_LOCK_WINDOW", 8, (8, 32))
PRESET_CYCLES = 2
LOCK_CYCLES = WINDOW_CYCLES + 2 + 2 * LOCK_START
REVERSAL_BY = 5 + LOCK_START
REVERSAL_WITHIN = 1
THRESHOLD_NEAR = 50e-12   # fitted threshold against the front-end bench's offset
TWIN_CYCLES = 3
RELOCK_STEP = 0.002       # frequency step of the relock run
RELOCK_WITHIN = 1
RELOCK_HOLD = 4
RELOCK_MARGIN = 8         # A updates beyond the step's own count
EDGES_PER_CYCLE = 32
END_MARGIN = 0.15e-6
SUBMULTIPLES = tuple(2 ** k for k in range(WINDOW_CYCLES.bit_length()))

PROBES = ("xana.target", "xana.xfe.da0", "xana.xfe.vdrv_hi", "xana.xfe.vdrv_lo",
          "xana.xfe.fa_p", "xana.xfe.fa_n")


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def rising(wave, name, level):
    return measure.edge_times(wave["time"], wave[name], level)


def waveform_events(wave, vdd):
    """Rising edges of the drive, output, target and drive edge d0, and filter
    A's rising zero crossings."""
    rails = (wave["v(xana.xfe.vdrv_hi)"] + wave["v(xana.xfe.vdrv_lo)"]) / 2
    return {"drive": rising(wave, "v(clk_drv)", vdd / 2),
            "out": rising(wave, "v(clk_out)", vdd / 2),
            "target": rising(wave, "v(xana.target)", vdd / 2),
            "d0": measure.edge_times(wave["time"], wave["v(xana.xfe.da0)"] - rails, 0.0),
            "cross": measure.edge_times(wave["time"],
                                        wave["v(xana.xfe.fa_p)"] - wave["v(xana.xfe.fa_n)"], 0.0)}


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
             reltol=PATH_RELTOL, behavioural=None, gain=64):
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
                behavioural=behavioural, probes=PROBES,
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


def settling(corner, name, preset, fitted, cycles=SETTLING_CYCLES):
    rows, _, cpu = closed_run(corner, name, preset, cycles, fitted)
    a_rows = trace.a_updates(trace.after_load(rows))
    held, first = trace.settled_window(a_rows, SETTLING_HOLD, SETTLING_SPAN)
    code = trace.settled_code(a_rows, SETTLING_HOLD) if held else math.nan
    return {"held": held, "first": first, "code": code, "a_rows": a_rows,
            "phase_b": int(a_rows["phase_b"][-1]), "updates": len(a_rows["fine"]), "cpu_s": cpu,
            "cpu_per_us": cpu / (cycles * T_DRIVE * 1e6)}


def a_cycle_times(rows, events, cycles):
    """Filter A's crossing and the target edge in each A cycle among the first
    CYCLES live drive cycles, and the cycle bounds from the preset load on."""
    live = trace.after_load(rows)
    if len(live["time"]) < cycles:
        raise SpiceError(f"{len(live['time'])} drive edges after the preset load, needs {cycles}")
    live = {key: values[:cycles] for key, values in live.items()}
    load = rows["time"][np.flatnonzero(rows["state"] == trace.TRACK)[0]]
    bounds = np.concatenate(([load], live["time"]))
    index = np.flatnonzero(live["parity"] == 1)
    starts, ends = bounds[index], bounds[index + 1]
    # filter A's difference can pass zero more than once a cycle near the
    # drive edges, so A's crossing is the first rising one after d0
    crossings = np.array([measure.first_after(events["cross"],
                                              measure.event_in_cycle(events["d0"], a, b), b)
                          for a, b in zip(starts, ends)])
    targets = np.array([measure.event_in_cycle(events["target"], a, b)
                        for a, b in zip(starts, ends)])
    return live, bounds, crossings, targets


def in_lock(corner, name, preset, cycles, offset, uncertainty, step=STEP):
    """Checks of the in-lock run on transistors: the cycles, the A updates and
    their signs, the first reversal, and each decision against one threshold
    fitted inside the run."""
    tstop = (T_DRIVE / 2 + (PRESET_CYCLES - 1 + cycles) * T_DRIVE + END_MARGIN) / T_DRIVE
    rows, wave, cpu = closed_run(corner, name, preset, tstop, step=step,
                                 preset_cycles=PRESET_CYCLES)
    events = waveform_events(wave, corner.vdd)
    live, bounds, crossings, targets = a_cycle_times(rows, events, cycles)
    dco_counts = measure.counts_per_cycle(events["out"], bounds)
    target_counts = measure.counts_per_cycle(events["target"], bounds)
    a_rows = trace.a_updates(live)
    checks = trace.cycle_checks(live, dco_counts, target_counts, cycles, cycles // 2,
                                EDGES_PER_CYCLE)
    threshold, sense = trace.fitted_threshold(a_rows["dec_a"], crossings, targets, uncertainty)
    if sense:
        agree, judged = trace.judge_decisions(a_rows["dec_a"], crossings, targets, threshold,
                                              uncertainty)
    else:
        agree, judged = np.zeros(len(targets), bool), np.zeros(len(targets), bool)
    margins = targets - crossings - (threshold if sense else offset)
    write_trace(corner.workdir / f"{name}_decisions.csv",
                {"time": a_rows["time"], "fine": a_rows["fine"], "dec_a": a_rows["dec_a"],
                 "cross_to_target_s": targets - crossings, "margin_s": margins,
                 "judged": judged.astype(int), "agree": agree.astype(int)})
    return {"checks": checks, "a_rows": a_rows, "agree": agree, "judged": judged,
            "threshold": threshold, "sense": sense, "times": targets - crossings,
            "margins": margins, "bounds": bounds, "wave": wave, "events": events, "cpu_s": cpu,
            "cpu_per_us": cpu / (tstop * T_DRIVE * 1e6)}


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
    gain = min(max(int(round(needed)), 0), 127)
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
    # more than PLACE_LIMIT codes places theta_a again from its own
    # cross-to-target time, because the prediction extrapolates the fine code
    # over the whole miss.
    theta_a = place_theta(crossings.t_a, trim["delay"])
    code = theta_a % dtc.CODES
    path_offset = SEL_OFFSET + trim["delay"](code) - code * CODE_TIME
    show(theta_a_placed=theta_a, path_offset_ns=path_offset * 1e9)
    for attempt in range(2):
        stop = path_stop(theta_a, crossings.t_a, path_offset)
        path = path_run(corner, f"path_lock{'_again' * attempt}", band, fine, theta_a, STEP,
                        stop, gain=gain)
        miss = (offset - path["cross_to_target"]) / CODE_TIME
        show(**{f"path_miss_codes{'_again' * attempt}": miss})
        if attempt or abs(miss) <= PLACE_LIMIT:
            break
        show(cpu_path_first_s=path["cpu_s"])
        theta_a += int(round(miss))
        path_offset -= int(round(miss)) * CODE_TIME
        show(theta_a_placed_again=theta_a)
    show(path_stop_ns=stop * 1e9)

    # The stand-in is fitted at theta_a, where the settling runs hold it, and
    # the half-step path run goes beside the fit and the settling runs.
    phase_b = theta_a + int(round((crossings.t_b - crossings.t_a) / CODE_TIME))
    half_job = pool.submit(path_run, corner, "path_half", band, fine, theta_a, STEP / 2, stop,
                           gain=gain)

    # A's effective crossing in the deck: its own filter crossing, which holds
    # the divider's quadrature timing, moved by the front-end run's offset
    predicted = measure.predicted_fine(fine, path["f_dco"], path["target_delay"],
                                       path["cross_delay"] + offset, path["f_dco"],
                                       tuning.hz_per_code, K_FILTER)
    cpu = {}
    fitted, fit_residual = fit_stand_in(corner, band, fine, theta_a, path, tuning, cpu, gain)
    show(cpu_path_lock_s=path["cpu_s"], fit_residual_ps=fit_residual * 1e12,
         fit_error_ps=abs(fit_residual) * 1e12,
         sel_offset_cycles=fitted["sel_offset"],
         **{f"cpu_{name}_s": seconds for name, seconds in cpu.items()})

    # settling runs on the fitted stand-in, from either side, beside the
    # half-step path run
    starts = {"up": int(round(predicted)) + SETTLING_ERROR,
              "down": int(round(predicted)) - SETTLING_ERROR}
    jobs = {side: pool.submit(settling, corner, f"settling_{side}",
                              Preset(band=band, fine=code, theta_a=theta_a, phase_b=phase_b,
                                     gear=SETTLING_GEAR, gain=gain), fitted)
            for side, code in starts.items()}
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
         theta_a_error_codes=(offset - path["cross_to_target"]) / CODE_TIME,
         predicted_code=predicted)

    settled = {side: job.result() for side, job in jobs.items()}
    for side, result in settled.items():
        show(**{f"cpu_settling_{side}_s": result["cpu_s"],
                f"settling_{side}_cpu_per_us_s": result["cpu_per_us"],
                f"settled_code_{side}": result["code"] if result["held"] else -1,
                f"settled_lock_update_{side}": result["first"] if result["held"] else -1})
    held = all(result["held"] for result in settled.values())
    settled_ok = held and trace.settling_pair(settled["up"]["code"], settled["down"]["code"],
                                              AGREEMENT)
    show(settling_ok=int(settled_ok))
    if not held:
        show(locked=0)
        print("note: a settling run did not settle, so the in-lock and relock runs are not run")
        print(f"cpu_total_s = {sum(CPU_SPENT):.6g}")
        return
    lock_code = trace.lock_code(settled["up"]["a_rows"], settled["down"]["a_rows"], SETTLING_HOLD)
    show(lock_code=lock_code, lock_code_from_prediction=lock_code - predicted)

    if not IN_LOCK:
        print("note: in-lock, half-step twin and relock runs not run; "
              "set LUZRC_IN_LOCK=1 (make loop) to run them")
        show(locked=0)
        print(f"cpu_total_s = {sum(CPU_SPENT):.6g}")
        return

    # in-lock run, its half-step twin and the relock, side by side
    preset = Preset(band=band, fine=lock_code, theta_a=theta_a,
                    phase_b=settled["up"]["phase_b"], gear=1, gain=gain)
    uncertainty = crossings.gap_a + timing_move + scatter + PATH_OFFSET_ERROR
    lock_job = pool.submit(in_lock, corner, "lock", replace(preset, fine=lock_code + LOCK_START),
                           LOCK_CYCLES, offset, uncertainty)
    if LOCK_START or WINDOW_CYCLES != 8:
        lock = lock_job.result()
        lock_ok = lock_checks(lock, None, offset, uncertainty, corner.vdd)
        show(locked=int(settled_ok and lock_ok))
        print(f"cpu_total_s = {sum(CPU_SPENT):.6g}")
        return
    relock_codes = int(round(RELOCK_STEP / (tuning.hz_per_code / tuning.f_hz)))
    relock_cycles = 2 * (relock_codes + RELOCK_MARGIN) + 2
    relock_job = pool.submit(settling, corner, "relock",
                             replace(preset, fine=lock_code + relock_codes, gear_hold=True),
                             fitted, relock_cycles)
    twin_job = pool.submit(in_lock, corner, "lock_half", preset, TWIN_CYCLES, offset,
                           uncertainty, STEP / 2)
    lock, twin, relock = lock_job.result(), twin_job.result(), relock_job.result()
    lock_ok = lock_checks(lock, twin, offset, uncertainty, corner.vdd)

    updates = trace.relock_updates(relock["a_rows"], lock_code, RELOCK_WITHIN, RELOCK_HOLD)
    show(cpu_relock_s=relock["cpu_s"], relock_cpu_per_us_s=relock["cpu_per_us"],
         relock_step_codes=relock_codes, relock_updates=updates if updates else -1)
    show(locked=int(settled_ok and lock_ok))
    print(f"cpu_total_s = {sum(CPU_SPENT):.6g}")


def lock_checks(lock, twin, offset, uncertainty, vdd):
    """The in-lock run's checks and its twin's figures; the window figures
    where the run holds lock."""
    show(cpu_lock_s=lock["cpu_s"], lock_cpu_per_us_s=lock["cpu_per_us"],
         uncertainty_ps=uncertainty * 1e12)
    reversal = trace.reversal_check(lock["a_rows"], REVERSAL_BY, REVERSAL_WITHIN)
    threshold_near = lock["sense"] and abs(lock["threshold"] - offset) <= THRESHOLD_NEAR
    judged = lock["judged"]
    waveform = bool(lock["sense"] and np.all(lock["agree"][judged]))

    checks = dict(lock["checks"], **reversal, threshold_near=threshold_near,
                  waveform=waveform)
    if LOCK_START:
        steps = lock["a_rows"]["fine"] - lock["a_rows"]["fine_before"]
        checks["toward"] = bool(len(steps) and steps[0] < 0)

    # twin: the same decisions over its cycles, and the halving move of the
    # crossing-to-target time in each of them
    if twin is not None:
        common = min(len(twin["times"]), len(lock["times"]))
        checks["twin_decisions"] = bool(
            common >= 1 and np.array_equal(twin["a_rows"]["dec_a"][:common],
                                           lock["a_rows"]["dec_a"][:common]))
        show(cpu_lock_half_s=twin["cpu_s"], lock_half_cpu_per_us_s=twin["cpu_per_us"],
             twin_move_ps=float(np.max(np.abs(twin["times"][:common]
                                                - lock["times"][:common]))) * 1e12)
    show(**{f"lock_{name}": int(check) for name, check in checks.items()})
    if lock["sense"]:
        show(lock_threshold_ps=lock["threshold"] * 1e12,
             lock_threshold_from_offset_ps=(lock["threshold"] - offset) * 1e12)
    show(lock_judged=int(np.count_nonzero(judged)))
    for index, (time, fine, decision, is_judged, agree) in enumerate(zip(
            lock["times"], lock["a_rows"]["fine"], lock["a_rows"]["dec_a"], judged,
            lock["agree"])):
        show(**{f"lock_update{index}_fine": fine, f"lock_update{index}_dec": decision,
                f"lock_update{index}_cross_to_target_ps": time * 1e12,
                f"lock_update{index}_agree": int(agree) if is_judged else -1})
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
