#!/usr/bin/env python3
# ==============================================================================
# supply.py     lock-point shift between 1.71 V and 1.89 V
# ==============================================================================

import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from luzrc import dco, supply, targetpath  # noqa: E402
from luzrc.ngspice import SpiceError, corner_from_env  # noqa: E402
from luzrc.rungraph import Job, run_graph  # noqa: E402

SUPPLIES   = (1.71, 1.89)
LIMIT_PPM  = 2000.0
MAXSTEP    = 0.18e-9
PARALLEL_RUNS = 3
# At the default trtol of 7 the target-path deck integrated the samplers'
# kickback into filter A wrongly (A's crossing 2 ns early), and halving the
# step did not show it, so every run here uses trtol=1.
TRTOL      = 1
PACKAGE    = ROOT / "rtl" / "luzrc_p5_pkg.sv"

# crossing searches, in seconds of target delay about the filter's crossing
WIDE       = supply.Window(-16e-9, 4e-9)
WIDE_STEPS = 15
NEAR       = 2e-9
NEAR_STEPS = 12
RECHECK    = 6e-12
RECHECK_STEPS = 3

# DCO tuning runs
SPARSE     = (0, 8, 16, 24, 31)
SPARSE_LOW = 12e6
ENDS_LOW   = 20e6
COUNT      = 4


# ------------------------------------------------------------------------------
# DCO codes at each supply
# ------------------------------------------------------------------------------

def dco_run(corner, points, name, f_low, cycles):
    return dco.measure(corner, points, name, f_low, cycles, step=MAXSTEP, trtol=TRTOL)


def sparse_point(corner, band):
    """The band at mid-scale at the corner's own supply."""
    return dco_run(corner, [dco.Point(band, dco.FINE_CODES // 2, corner.temp)],
                   f"dco_sparse_b{band}", SPARSE_LOW, 2)


def band_for(sweeps):
    """Band nearest 28 MHz at mid-scale, from the sparse runs in band order."""
    freqs = [sweep.results[0].f_hz for sweep in sweeps]
    if any(b >= a for a, b in zip(freqs[1:], freqs)):
        raise SpiceError("the DCO frequency does not rise with the band code")
    if not freqs[0] <= dco.TARGET_HZ <= freqs[-1]:
        raise SpiceError(f"28 MHz lies outside the band range at mid-scale "
                         f"({freqs[0] / 1e6:.3f} to {freqs[-1] / 1e6:.3f} MHz)")
    return int(round(float(np.interp(dco.TARGET_HZ, freqs, SPARSE))))


def end_point(here, band, fine):
    return dco_run(here, [dco.Point(band, fine, here.temp)],
                   f"dco_{here.vdd:g}_b{band}_f{fine}", ENDS_LOW, COUNT)


def fine_at(here, band, ends):
    """Fine code for 28 MHz from both fine ends of BAND; where the supply
    moved 28 MHz out of it, one band up or down, measured here."""
    f_low, f_high = (sweep.results[0].f_hz for sweep in ends)
    cpu = sum(sweep.cpu_s for sweep in ends)
    fine = dco.fine_for(f_low, f_high, dco.TARGET_HZ)
    if not 0 <= fine <= dco.FINE_CODES - 1:
        step = 1 if fine > dco.FINE_CODES - 1 else -1
        if not 0 <= band + step < dco.BANDS:
            raise SpiceError(f"28 MHz lies outside band {band} at {here.vdd:g} V "
                             f"({f_low / 1e6:.4f} to {f_high / 1e6:.4f} MHz)")
        band += step
        again = dco_run(here, [dco.Point(band, end, here.temp)
                               for end in (0, dco.FINE_CODES - 1)],
                        f"dco_{here.vdd:g}_b{band}_ends", ENDS_LOW, COUNT)
        cpu += again.cpu_s
        f_low, f_high = (result.f_hz for result in again.results)
        fine = dco.fine_for(f_low, f_high, dco.TARGET_HZ)
        if not 0 <= fine <= dco.FINE_CODES - 1:
            raise SpiceError(f"28 MHz lies outside band {band} at {here.vdd:g} V "
                             f"({f_low / 1e6:.4f} to {f_high / 1e6:.4f} MHz)")
    return band, int(round(fine)), cpu


# ------------------------------------------------------------------------------
# Crossings and target path
# ------------------------------------------------------------------------------

def first_crossings(here):
    """Wide search at the first supply, with the filters' slope against ln f."""
    search = supply.Search(WIDE, WIDE, WIDE_STEPS, MAXSTEP, settle=3, slope_cycles=3)
    return supply.measure_crossings(here, search, f"crossing_{here.vdd:g}")


def second_crossings(here, first):
    """Narrow search about the first supply's offsets, the wide one where a
    crossing left it; the slopes are those of the first supply."""
    off_a, off_b = first.t_a - first.filter_a, first.t_b - first.filter_b
    search = supply.Search(supply.Window(off_a - NEAR, off_a + NEAR),
                           supply.Window(off_b - NEAR, off_b + NEAR),
                           NEAR_STEPS, MAXSTEP, settle=3, slope_cycles=0)
    try:
        result = supply.measure_crossings(here, search, f"crossing_{here.vdd:g}")
    except SpiceError as error:
        if "never flip" not in str(error):
            raise
        print(f"note: at {here.vdd:g} V a crossing left the narrow window ({error}); "
              f"searching the wide one", flush=True)
        search = supply.Search(WIDE, WIDE, WIDE_STEPS, MAXSTEP, settle=3, slope_cycles=0)
        wide = supply.measure_crossings(here, search, f"crossing_wide_{here.vdd:g}")
        wide.cpu_s += getattr(error, "cpu_s", 0.0)
        result = wide
    result.slope_a, result.slope_b = first.slope_a, first.slope_b
    return result


def recheck(here, near):
    """The crossings searched again at half the step about their first values;
    how far each moved, widened by half its new bracket, and the CPU seconds."""
    windows = [supply.Window(sum(asked) / 2 - RECHECK, sum(asked) / 2 + RECHECK, absolute=True)
               for asked in (near.asked_a, near.asked_b)]
    search = supply.Search(windows[0], windows[1], RECHECK_STEPS, MAXSTEP / 2, settle=2,
                           slope_cycles=0, confirm=False)
    try:
        again = supply.measure_crossings(here, search, f"recheck_{here.vdd:g}")
    except SpiceError as error:
        if "never flip" not in str(error) and "disagree" not in str(error):
            raise
        raise SpiceError(f"at half the step a crossing moved by more than "
                         f"{RECHECK * 1e12:.0f} ps at {here.vdd:g} V: {error}") from None
    moves = {path: abs(getattr(again, f"t_{path}") - getattr(near, f"t_{path}"))
             + getattr(again, f"gap_{path}") / 2 for path in "ab"}
    return moves, again.cpu_s


def a_code(first):
    return int(round(supply.CODES * first.t_a * dco.TARGET_HZ / supply.DIVIDE))


def target_path(here, tuned, first, maxstep, tag):
    band, fine, _ = tuned
    return targetpath.path(here, band, fine, a_code(first), maxstep, f"path_{tag}_{here.vdd:g}")


# ------------------------------------------------------------------------------
# Run graph
# ------------------------------------------------------------------------------

def jobs(corner, at):
    """Every run of the bench and what it waits for, longest chains first.
    AT holds the corner at each supply."""
    low, high = (at[vdd] for vdd in SUPPLIES)
    sparse = [f"sparse_{band}" for band in SPARSE]
    found = [Job("crossing_low", lambda _: first_crossings(low))]
    found += [Job(name, lambda _, band=band: sparse_point(corner, band))
              for name, band in zip(sparse, SPARSE)]
    found.append(Job("band", lambda done: band_for([done[name] for name in sparse]),
                     tuple(sparse)))
    ends = {vdd: [f"end_{vdd:g}_{fine}" for fine in (0, dco.FINE_CODES - 1)] for vdd in SUPPLIES}
    for vdd in SUPPLIES:
        found += [Job(name, lambda done, vdd=vdd, fine=fine: end_point(at[vdd], done["band"], fine),
                      ("band",))
                  for name, fine in zip(ends[vdd], (0, dco.FINE_CODES - 1))]
    for vdd in SUPPLIES:
        found.append(Job(f"tuned_{vdd:g}",
                         lambda done, vdd=vdd: fine_at(at[vdd], done["band"],
                                                       [done[name] for name in ends[vdd]]),
                         ("band", *ends[vdd])))
    found.append(Job("crossing_high", lambda done: second_crossings(high, done["crossing_low"]),
                     ("crossing_low",)))
    for tag, maxstep in (("step", MAXSTEP), ("half", MAXSTEP / 2)):
        for vdd in SUPPLIES:
            found.append(Job(f"path_{tag}_{vdd:g}",
                             lambda done, vdd=vdd, maxstep=maxstep, tag=tag: target_path(
                                 at[vdd], done[f"tuned_{vdd:g}"], done["crossing_low"],
                                 maxstep, tag),
                             (f"tuned_{vdd:g}", "crossing_low")))
    found.append(Job("recheck_low", lambda done: recheck(low, done["crossing_low"]),
                     ("crossing_low",)))
    found.append(Job("recheck_high", lambda done: recheck(high, done["crossing_high"]),
                     ("crossing_high",)))
    return found


def points_of(crossings, paths):
    return [supply.Point(t_a=crossings[vdd].t_a, t_b=crossings[vdd].t_b,
                         slope_a=crossings[vdd].slope_a, slope_b=crossings[vdd].slope_b,
                         offset=paths[vdd].offset_at(dco.TARGET_HZ)) for vdd in SUPPLIES]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def cpu_of(done):
    """CPU seconds by kind of run."""
    cpu = {"tuning": sum(value.cpu_s for name, value in done.items()
                         if name.startswith(("sparse_", "end_")))}
    cpu["tuning"] += sum(done[f"tuned_{vdd:g}"][2] for vdd in SUPPLIES)
    cpu["crossing"] = done["crossing_low"].cpu_s + done["crossing_high"].cpu_s
    for tag in ("step", "half"):
        cpu[f"path_{tag}"] = sum(done[f"path_{tag}_{vdd:g}"].cpu_s for vdd in SUPPLIES)
    cpu["recheck"] = done["recheck_low"][1] + done["recheck_high"][1]
    return cpu


def main():
    start = time.monotonic()
    corner = corner_from_env()
    slope = supply.p5_slope(PACKAGE.read_text())
    print(f"note: theta_A follows B with the slope of p5's present coefficients at the "
          f"middle of its range ({slope:.4f} code per code, a1 = c1 = 1), "
          f"until p5 and the trim are fitted", flush=True)

    at = {vdd: supply.at_supply(corner, vdd) for vdd in SUPPLIES}
    done = run_graph(jobs(corner, at), workers=PARALLEL_RUNS)
    cpu = cpu_of(done)
    found = {vdd: done[f"crossing_{side}"] for vdd, side in zip(SUPPLIES, ("low", "high"))}
    bands = {vdd: done[f"tuned_{vdd:g}"][0] for vdd in SUPPLIES}
    fines = {vdd: done[f"tuned_{vdd:g}"][1] for vdd in SUPPLIES}
    code = a_code(found[SUPPLIES[0]])

    # lock point at the bench step
    paths = {vdd: done[f"path_step_{vdd:g}"] for vdd in SUPPLIES}
    low, high = points_of(found, paths)
    shift = supply.supply_shift(low, high, slope)

    # the same at half the step
    moves = {f"{side}_{path}": done[f"recheck_{side}"][0][path]
             for side in ("low", "high") for path in "ab"}
    halved_paths = {vdd: done[f"path_half_{vdd:g}"] for vdd in SUPPLIES}
    half_low, half_high = points_of(found, halved_paths)
    halved = supply.supply_shift(half_low, half_high, slope)
    bound = supply.crossing_bound(low, high, slope, moves)
    moved_to = halved.shift_ppm + bound if halved.shift_ppm >= shift.shift_ppm \
        else halved.shift_ppm - bound

    v_low, v_high = SUPPLIES
    two_pi_f = 2 * math.pi * dco.TARGET_HZ / supply.DIVIDE
    figures = {
        "shift_ppm": shift.shift_ppm,
        "continuous_ppm": shift.continuous_ppm,
        "rounding_ppm": shift.rounding_ppm,
        "a_part_ppm": shift.a_ppm,
        "b_part_ppm": shift.b_ppm,
        "path_part_ppm": shift.path_ppm,
        "a_move_ps": (high.t_a - low.t_a) * 1e12,
        "b_move_ps": (high.t_b - low.t_b) * 1e12,
        "path_move_ps": (high.offset - low.offset) * 1e12,
        "a_crossing_ns": low.t_a * 1e9,
        "b_crossing_ns": low.t_b * 1e9,
        "a_offset_ns": (found[v_low].t_a - found[v_low].filter_a) * 1e9,
        "b_offset_ns": (found[v_low].t_b - found[v_low].filter_b) * 1e9,
        "a_gap_ps": max(found[v].gap_a for v in SUPPLIES) * 1e12,
        "edge_scatter_ps": max(max(found[v].scatter_a, found[v].scatter_b)
                               for v in SUPPLIES) * 1e12,
        "b_gap_ps": max(found[v].gap_b for v in SUPPLIES) * 1e12,
        "k_a_rad": (found[v_low].slope_a + found[v_low].filter_a) * two_pi_f,
        "k_b_rad": (found[v_low].slope_b + found[v_low].filter_b) * two_pi_f,
        "band_low": bands[v_low],
        "band_high": bands[v_high],
        "fine_low": fines[v_low],
        "fine_high": fines[v_high],
        "f_path_low_mhz": paths[v_low].f_dco / 1e6,
        "f_path_high_mhz": paths[v_high].f_dco / 1e6,
        "path_offset_low_ns": low.offset * 1e9,
        "code_a": code,
        "half_step_shift_ppm": halved.shift_ppm,
        "half_step_crossing_bound_ppm": bound,
    }
    moved, allowed = abs(moved_to - shift.shift_ppm), abs(LIMIT_PPM - shift.shift_ppm) / 10
    figures["half_step_move_ppm"] = moved
    figures["half_step_allowed_ppm"] = allowed
    for name, seconds in cpu.items():
        figures[f"cpu_{name}_s"] = seconds
    figures["cpu_s"] = sum(cpu.values())
    figures["wall_s"] = time.monotonic() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    supply.halving_check(shift.shift_ppm, moved_to, LIMIT_PPM)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, OSError) as err:
        print(f"supply bench failed: {err}", file=sys.stderr)
        sys.exit(1)
