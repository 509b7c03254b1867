#!/usr/bin/env python3
# ==============================================================================
# loop.py     closed loop of luzrc on transistors at one corner
# ==============================================================================
"""Closed loop of luzrc at one corner by the specification's two-run method.

The whole lock run on transistors would take about 75 CPU seconds a
simulated microsecond, over two hours for the 100 us it needs, so two runs
stand in its place, each with the logic co-simulated:
  settling run   ring, divider and selector as luzrc_clock_beh, fitted at the
                 corner to the DCO tuning and to a transistor run of the
                 target path; DTC, front end and samplers in transistors.
                 It starts LOCK_ERROR fine codes above the lock point in gear 8
                 and runs until lock has been held for HOLD_UPDATES updates.
  reference run  every analog block in transistors, REFERENCE_CYCLES drive
                 cycles after the preset loads, started in gear 1 at the
                 settled state with the fine code REFERENCE_ERROR above it.
                 It must make one A update every other cycle, each a step
                 of the right sign until the lock code is reached.
locked is 1 only when both hold. Power and period deviation come from the
reference run; spurs need 32 drive cycles on transistors and are not run."""

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from luzrc import dco, frontend, measure, trace  # noqa: E402
from luzrc.loopdeck import (CODES, F_DCO, LEVELS, SETTLING_LEVELS, T_DRIVE,  # noqa: E402
                           Preset, deck)
from luzrc.ngspice import SpiceError, corner_from_env, run_deck  # noqa: E402

LOCK_ERROR = 8
START_GEAR = 8
ACQUIRE_UPDATES = 32
LOCK_UPDATES = 16
HOLD_UPDATES = 16
PATH_CYCLES = 4
PRESET_CYCLES = 4
REFERENCE_CYCLES = 10
REFERENCE_ERROR = 8
SETTLING_STEP = 2e-9
SETTLING_TRTOL = 1
RAMP_HIGH = 0.1
RAMP_LOW = 0.3
SAMPLE_AFTER = 20e-9
TRACKING = 8
CODE_TIME = T_DRIVE / CODES


# ------------------------------------------------------------------------------
# Trace of the logic
# ------------------------------------------------------------------------------

def updates(signals):
    """One row per clk_drv edge, sampled just after the logic has acted."""
    edges = trace.rising_edges(signals["d_clk_drv"])
    if len(edges) < 3:
        raise SpiceError(f"clk_drv rose {len(edges)} times: the divider or DCO did not run")
    after = edges[:-1] + SAMPLE_AFTER
    rows = {"time": edges[:-1],
            "fine": trace.bus_at(signals, "d_fine", 10, after),
            "band": trace.bus_at(signals, "d_band", 5, after),
            "gear": 32 >> trace.bus_at(signals, "d_gear", 3, after),
            "parity": trace.bit_at(signals, "d_parity", after),
            "locked": trace.bit_at(signals, "d_locked", after),
            "state": trace.bus_at(signals, "d_state", 4, after),
            "theta_a": trace.bus_at(signals, "d_theta_a", 14, after),
            "phase_b": trace.bus_at(signals, "d_phase_b", 14, after),
            "code": (trace.bus_at(signals, "d_sel_st", 5, after) << 9)
            | (trace.bus_at(signals, "d_sel_ph", 3, after) << 6)
            | trace.bus_at(signals, "d_dtc_code", 6, after)}
    return rows


def a_updates(rows):
    """The edges that ended an even cycle: the logic then applies B's code."""
    keep = rows["parity"] == 1
    return {name: values[keep] for name, values in rows.items()}


# ------------------------------------------------------------------------------
# Target path
# ------------------------------------------------------------------------------

def edges(wave, name, vdd):
    return measure.edge_times(wave["time"], wave[f"v({name})"], vdd / 2)


def path_timing(corner, preset, name, behavioural=None):
    """The DTC ramp against filter A's drive edge d0, with the preset codes
    held on the outputs before the logic loads them.

    The ramp is slow, so its crossing interpolates well between the time
    points of either run, and d0 does not wait for the filter to settle from
    its operating point. Returns the median delay from d0 rising to the ramp's
    RAMP_HIGH crossing, the ramp's slope, the median delay from d0 rising to
    the target edge (a sharp edge, good to about a time step) and the DCO
    frequency over the last drive cycle (transistor runs only)."""
    probes = ("xana.xdtc.ramp", "xana.target", "xana.xfe.da0")
    body = deck(preset, PATH_CYCLES, f"{name}.vcd", wave=f"{name}.txt",
                behavioural=behavioural, probes=probes,
                maxstep=SETTLING_STEP if behavioural else 0.7e-9,
                trtol=SETTLING_TRTOL if behavioural else 7)
    run = run_deck(corner, name, body, levels=SETTLING_LEVELS if behavioural else LEVELS)
    wave = measure.read_wrdata(corner.workdir / f"{name}.txt")
    time = wave["time"]
    starts = edges(wave, "xana.xfe.da0", corner.vdd)
    starts = starts[starts > T_DRIVE / 2]
    ramp = wave["v(xana.xdtc.ramp)"]
    high = measure.edge_times(time, ramp, corner.vdd - RAMP_HIGH, rising=False)
    low = measure.edge_times(time, ramp, corner.vdd - RAMP_LOW, rising=False)
    targets = edges(wave, "xana.target", corner.vdd)

    delays, slopes, offsets = [], [], []
    for start in starts:
        near = (high > start) & (high < start + T_DRIVE / 2)
        if np.count_nonzero(near) != 1:
            continue
        t_high = high[near][0]
        after = low[low > t_high]
        hits = targets[(targets > start) & (targets < start + T_DRIVE / 2)]
        if len(after) and len(hits) == 1:
            delays.append(t_high - start)
            slopes.append((RAMP_LOW - RAMP_HIGH) / (after[0] - t_high))
            offsets.append(hits[0] - start)
    if not delays:
        raise SpiceError(f"{name}: no DTC ramp and target edge were found after d0")

    clock = edges(wave, "clk_out", corner.vdd) if not behavioural else np.array([])
    clock = clock[clock > time[-1] - T_DRIVE]
    f_dco = (len(clock) - 1) / (clock[-1] - clock[0]) if len(clock) > 8 else float("nan")
    return (float(np.median(delays)), float(np.median(slopes)), float(np.median(offsets)),
            f_dco, run.cpu_s)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def closed_run(corner, preset, cycles, name, behavioural=None):
    body = deck(preset, cycles, f"{name}.vcd", wave=f"{name}.txt", behavioural=behavioural,
                maxstep=SETTLING_STEP if behavioural else 0.7e-9,
                trtol=SETTLING_TRTOL if behavioural else 7)
    run = run_deck(corner, name, body, levels=SETTLING_LEVELS if behavioural else LEVELS)
    rows = updates(trace.read_vcd(corner.workdir / f"{name}.vcd"))
    write_trace(corner.workdir / f"{name}_trace.csv", rows)
    return rows, measure.read_wrdata(corner.workdir / f"{name}.txt"), run.cpu_s


def held_lock(rows):
    """First A update with locked set, and whether it stays set for HOLD_UPDATES
    updates, the declaring one included."""
    a_rows = a_updates(rows)
    declared = np.flatnonzero(a_rows["locked"] == 1)
    if not len(declared):
        return False, None
    first = int(declared[0])
    window = a_rows["locked"][first:first + HOLD_UPDATES]
    return len(window) == HOLD_UPDATES and bool(np.all(window == 1)), first


def reference_check(rows, lock_code):
    """Count and sign of the A corrections once the preset has loaded."""
    tracking = np.flatnonzero(rows["state"] == TRACKING)
    if not len(tracking):
        raise SpiceError("reference run: the logic never entered tracking")
    live = {name: values[tracking[0]:] for name, values in rows.items()}
    a_rows = a_updates(live)
    steps = np.diff(np.concatenate(([lock_code + REFERENCE_ERROR], a_rows["fine"])))
    count_ok = len(a_rows["fine"]) >= REFERENCE_CYCLES // 2 and bool(np.all(np.abs(steps) == 1))
    toward = steps[:min(len(steps), REFERENCE_ERROR - 2)]
    sign_ok = len(toward) > 0 and bool(np.all(toward == -1))
    return count_ok, sign_ok, a_rows


def write_trace(path, rows):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        names = list(rows)
        writer.writerow(names)
        for values in zip(*(rows[name] for name in names)):
            writer.writerow([f"{value:.9e}" if isinstance(value, float) else int(value)
                             for value in values])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    corner = corner_from_env()
    figures = {}
    cpu = {}

    # DCO tuning and effective crossings, on transistors
    tuning = dco.preset(corner, F_DCO)
    cpu["tuning"] = tuning.cpu_s
    crossings = frontend.effective_crossings(corner, F_DCO)
    cpu["crossings"] = crossings.cpu_s
    fine_28 = int(round(tuning.fine))

    # target path on transistors, and the stand-in fitted to it
    guess = int(round(crossings.t_a / CODE_TIME))
    probe = Preset(band=tuning.band, fine=fine_28, theta_a=guess, phase_b=guess, gear=1,
                   gear_hold=True)
    delay, slope, offset, f_path, cpu["path"] = path_timing(corner, probe, "path")
    if not np.isfinite(f_path):
        raise SpiceError("path run: the output clock did not run over its last drive cycle")
    fitted = {"dco_f0": f_path, "dco_fine0": fine_28,
              "dco_kfine": tuning.hz_per_code / tuning.f_hz,
              "dco_band0": tuning.band, "dco_kband": 0.0, "sel_offset": 0.0}
    delay_fit, slope_fit, _, _, cpu["path_fit"] = path_timing(corner, probe, "path_fit", fitted)
    fitted["sel_offset"] = (delay - delay_fit) / T_DRIVE

    # codes whose target edges fall on the effective crossings
    theta_a = guess + int(round((crossings.t_a - offset) / CODE_TIME))
    phase_b = guess + int(round((crossings.t_b - offset) / CODE_TIME))
    # settling run
    cycles = 2 * (ACQUIRE_UPDATES + LOCK_UPDATES + HOLD_UPDATES) + PRESET_CYCLES
    start = Preset(band=tuning.band, fine=fine_28 + LOCK_ERROR, theta_a=theta_a,
                   phase_b=phase_b, gear=START_GEAR)
    rows, _, cpu["settling"] = closed_run(corner, start, cycles, "settling", fitted)
    settled_lock, first = held_lock(rows)
    a_rows = a_updates(rows)
    tail = a_rows["fine"][-HOLD_UPDATES:]
    lock_code = int(round(float(np.mean(tail))))
    trace_locked, trace_index = measure.lock_from_trace(a_rows["fine"], a_rows["gear"])

    # reference run on transistors, started at the settled state
    reference = Preset(band=tuning.band, fine=lock_code + REFERENCE_ERROR, theta_a=theta_a,
                       phase_b=int(a_rows["phase_b"][-1]), gear=1)
    rows_ref, wave, cpu["reference"] = closed_run(corner, reference,
                                                  PRESET_CYCLES + REFERENCE_CYCLES, "reference")
    count_ok, sign_ok, ref_a = reference_check(rows_ref, lock_code)

    clock = edges(wave, "clk_out", corner.vdd)
    in_lock = clock[clock > wave["time"][-1] - REFERENCE_CYCLES / 2 * T_DRIVE]
    f_out = 1.0 / np.mean(np.diff(in_lock))
    figures.update({
        "locked": 1 if (settled_lock and count_ok and sign_ok) else 0,
        "settling_locked": int(settled_lock),
        "settling_lock_update": first if first is not None else -1,
        "settling_trace_lock_update": trace_index if trace_locked else -1,
        "reference_count_ok": int(count_ok),
        "reference_sign_ok": int(sign_ok),
        "reference_a_updates": len(ref_a["fine"]),
        "preset_band": tuning.band,
        "fine_28mhz": tuning.fine,
        "f_path_mhz": f_path / 1e6,
        "lock_code": lock_code,
        "start_error_codes": start.fine - lock_code,
        "theta_a_code": theta_a,
        "phase_b_code": phase_b,
        "sel_offset_cycles": fitted["sel_offset"],
        "fit_slope_ratio": slope_fit / slope,
        "f_out_mhz": f_out / 1e6,
        "f_error_ppm": (f_out / F_DCO - 1) * 1e6,
        "power_mw": measure.average_power(wave["time"], wave["i(vdd)"], corner.vdd,
                                          in_lock[0], in_lock[-1]) * 1e3,
        "period_pp_ps": measure.period_pp(in_lock) * 1e12,
    })
    for name, seconds in cpu.items():
        figures[f"cpu_{name}_s"] = seconds
    figures["cpu_s"] = sum(cpu.values())

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, FileNotFoundError) as err:
        print(f"loop bench failed: {err}", file=sys.stderr)
        sys.exit(1)
