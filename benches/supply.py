#!/usr/bin/env python3
# ==============================================================================
# supply.py     lock-point shift between 1.71 V and 1.89 V
# ==============================================================================

import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from luzrc import dco, dtc, dtcdeck, supply, targetpath  # noqa: E402
from luzrc.ngspice import SpiceError, corner_from_env  # noqa: E402
from luzrc.rungraph import Job, run_graph  # noqa: E402

SUPPLIES  = (1.71, 1.89)
LIMIT_PPM = 2000.0
PACKAGE   = ROOT / "rtl" / "luzrc_p5_pkg.sv"
PARALLEL_RUNS = int(os.environ.get("LUZRC_SUPPLY_RUNS", "3"))

# crossing searches, front end alone at trtol 1 (the StrongARM needs it)
STEP          = 0.18e-9
FIRST_WINDOW  = supply.Window(-1.0e-9, 1.5e-9)
FIRST_STEPS   = 11
WIDE          = supply.Window(-16e-9, 4e-9)
WIDE_STEPS    = 15
NEAR          = 0.5e-9
NEAR_STEPS    = 9
SETTLE        = 2
SLOPE_CYCLES  = 3
RECHECK       = 6e-12
RECHECK_STEPS = 3

# Path runs at the loop bench's setting: at 0.09 ns and trtol 7 the
# crossing-to-target time scattered by 1.9 ps over four steady cycles and lay
# 0.3 ps from trtol 1 at 0.18 ns, while reltol 1e-4 removed the 14 to 59 ps
# scatter that every trtol left at the default reltol.
PATH_STEP   = 0.09e-9
PATH_TRTOL  = 7
PATH_RELTOL = 1e-4
# The first target edge comes while the ring still starts (its first periods
# 3% short at tt), so each run goes on to the second and times that one.
PATH_EDGES  = 2

# DTC trim, as the loop bench finds it: any DAC code serves, because idtc
# comes from the bias input current
DTC_BAND, DTC_FINE = 9, 512
SEL_OFFSET = -0.7e-9


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def tuned(here):
    """Band and fine code for 28 MHz at this supply: operating points of every
    band, one mid-scale ring run and a secant through two fine codes."""
    return dco.preset(here, dco.TARGET_HZ, f"dco_{here.vdd:g}")


def dtc_trim(corner):
    """The gain trim for T_DCO/8 at 28 MHz at the corner, from the trim ends
    timed as the loop drives the DTC, and the DTC's delay by code there."""
    chains = dtcdeck.end_chains()
    found, _, cpu = dtcdeck.dtc_chains(corner, DTC_BAND, DTC_FINE, chains, "dtc_trim",
                                       dtcdeck.STEP)
    points = {}
    dtcdeck.read_pairs(chains, found, points)
    needed, _ = dtcdeck.trim_needed(points, 1 / dco.TARGET_HZ / 8)
    gain = min(max(int(round(needed)), 0), dtc.GAINS - 1)
    expect = dtcdeck.expected(points)
    return {"gain": gain, "needed": needed, "delay": lambda code: expect(code, gain),
            "cpu_s": cpu}


def search(here, window_a, window_b, steps, slope_cycles, name):
    """One crossing search, the wide one where a crossing left the window."""
    asked = supply.Search(window_a, window_b, steps, STEP, settle=SETTLE,
                          slope_cycles=slope_cycles)
    try:
        return supply.measure_crossings(here, asked, name)
    except SpiceError as error:
        if "never flip" not in str(error):
            raise
        print(f"note: at {here.vdd:g} V a crossing left its window ({error}); "
              f"searching the wide one", flush=True)
        wide = supply.Search(WIDE, WIDE, WIDE_STEPS, STEP, settle=SETTLE,
                             slope_cycles=slope_cycles)
        result = supply.measure_crossings(here, wide, f"{name}_wide")
        result.cpu_s += getattr(error, "cpu_s", 0.0)
        return result


def first_crossings(here):
    """Search at the first supply, with the filters' slope against ln f."""
    return search(here, FIRST_WINDOW, FIRST_WINDOW, FIRST_STEPS, SLOPE_CYCLES,
                  f"crossing_{here.vdd:g}")


def second_crossings(here, first):
    """Search about the first supply's offsets, with its slopes."""
    off_a, off_b = first.t_a - first.filter_a, first.t_b - first.filter_b
    result = search(here, supply.Window(off_a - NEAR, off_a + NEAR),
                    supply.Window(off_b - NEAR, off_b + NEAR), NEAR_STEPS, 0,
                    f"crossing_{here.vdd:g}")
    result.slope_a, result.slope_b = first.slope_a, first.slope_b
    return result


def recheck(here, found):
    """The crossings searched again at half the step within RECHECK of their
    asked flips."""
    windows = [supply.Window(sum(asked) / 2 - RECHECK, sum(asked) / 2 + RECHECK, absolute=True)
               for asked in (found.asked_a, found.asked_b)]
    asked = supply.Search(windows[0], windows[1], RECHECK_STEPS, STEP / 2, settle=SETTLE,
                          slope_cycles=0, confirm=False)
    try:
        return supply.measure_crossings(here, asked, f"recheck_{here.vdd:g}")
    except SpiceError as error:
        if "never flip" not in str(error) and "disagree" not in str(error):
            raise
        raise SpiceError(f"at half the step a crossing moved by more than "
                         f"{RECHECK * 1e12:.0f} ps at {here.vdd:g} V: {error}") from None


def path_code(first, trim):
    """A's target code placed from its crossing at the first supply, with its
    selector state dropped: the state's ring periods cancel in the offset and
    the run ends a fraction of a drive cycle sooner."""
    return supply.place_code(first.t_a, trim["delay"], SEL_OFFSET) % 512


def path_run(here, tuning, code, trim, maxstep, tag):
    return targetpath.steady_path(here, tuning.band, int(round(tuning.fine)), code, trim["gain"],
                                  PATH_EDGES, maxstep, f"path_{tag}_{here.vdd:g}", PATH_TRTOL,
                                  PATH_RELTOL)


# ------------------------------------------------------------------------------
# Run graph
# ------------------------------------------------------------------------------

def jobs(corner, at):
    """Every run and what it waits for, longest chains first. AT holds the
    corner at each supply."""
    low, high = (at[vdd] for vdd in SUPPLIES)
    found = [Job("crossing_low", lambda _: first_crossings(low)),
             Job("trim", lambda _: dtc_trim(corner))]
    found += [Job(f"tuned_{vdd:g}", lambda _, vdd=vdd: tuned(at[vdd])) for vdd in SUPPLIES]
    found.append(Job("code", lambda done: path_code(done["crossing_low"], done["trim"]),
                     ("crossing_low", "trim")))
    for tag, maxstep in (("step", PATH_STEP), ("half", PATH_STEP / 2)):
        for vdd in SUPPLIES:
            found.append(Job(f"path_{tag}_{vdd:g}",
                             lambda done, vdd=vdd, maxstep=maxstep, tag=tag: path_run(
                                 at[vdd], done[f"tuned_{vdd:g}"], done["code"], done["trim"],
                                 maxstep, tag),
                             (f"tuned_{vdd:g}", "code", "trim")))
    found.append(Job("crossing_high", lambda done: second_crossings(high, done["crossing_low"]),
                     ("crossing_low",)))
    found.append(Job("recheck_low", lambda done: recheck(low, done["crossing_low"]),
                     ("crossing_low",)))
    found.append(Job("recheck_high", lambda done: recheck(high, done["crossing_high"]),
                     ("crossing_high",)))
    return found


def cpu_of(done):
    """CPU seconds by kind of run."""
    cpu = {"tuning": sum(done[f"tuned_{vdd:g}"].cpu_s for vdd in SUPPLIES),
           "dtc_trim": done["trim"]["cpu_s"],
           "crossing": done["crossing_low"].cpu_s + done["crossing_high"].cpu_s,
           "recheck": done["recheck_low"].cpu_s + done["recheck_high"].cpu_s}
    for tag in ("step", "half"):
        cpu[f"path_{tag}"] = sum(done[f"path_{tag}_{vdd:g}"].cpu_s for vdd in SUPPLIES)
    return cpu


# ------------------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------------------

def points_of(crossings, offsets):
    return [supply.Point(t_a=crossings[vdd].t_a, t_b=crossings[vdd].t_b,
                         slope_a=crossings[vdd].slope_a, slope_b=crossings[vdd].slope_b,
                         offset=offsets[vdd]) for vdd in SUPPLIES]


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
    again = {vdd: done[f"recheck_{side}"] for vdd, side in zip(SUPPLIES, ("low", "high"))}
    full = {vdd: done[f"path_step_{vdd:g}"] for vdd in SUPPLIES}
    half = {vdd: done[f"path_half_{vdd:g}"] for vdd in SUPPLIES}
    trim = done["trim"]

    # lock point at the bench step, from each run's last edge
    offsets = {vdd: full[vdd].offset(dco.TARGET_HZ) for vdd in SUPPLIES}
    halved_offsets = {vdd: half[vdd].offset(dco.TARGET_HZ) for vdd in SUPPLIES}
    low, high = points_of(found, offsets)
    shift = supply.supply_shift(low, high, slope)
    parts = supply.accounting(low, high, shift)

    # the same at half the step, bounded by the half-step brackets
    halved_found = {}
    for vdd in SUPPLIES:
        moved = supply.Crossings(**{**found[vdd].__dict__})
        moved.t_a, moved.t_b = again[vdd].t_a, again[vdd].t_b
        halved_found[vdd] = moved
    half_low, half_high = points_of(halved_found, halved_offsets)
    halved = supply.supply_shift(half_low, half_high, slope)
    brackets = {f"{side}_{path}": getattr(again[vdd], f"gap_{path}") / 2
                for vdd, side in zip(SUPPLIES, ("low", "high")) for path in "ab"}
    bound = supply.crossing_bound(half_low, half_high, slope, brackets)
    moved_to = halved.shift_ppm + bound if halved.shift_ppm >= shift.shift_ppm \
        else halved.shift_ppm - bound

    v_low, v_high = SUPPLIES
    two_pi_f = 2 * math.pi * dco.TARGET_HZ / supply.DIVIDE
    figures = dict(parts)
    figures.update({
        "a_crossing_ns": low.t_a * 1e9,
        "b_crossing_ns": low.t_b * 1e9,
        "a_offset_ns": (found[v_low].t_a - found[v_low].filter_a) * 1e9,
        "b_offset_ns": (found[v_low].t_b - found[v_low].filter_b) * 1e9,
        "a_gap_ps": max(found[v].gap_a for v in SUPPLIES) * 1e12,
        "b_gap_ps": max(found[v].gap_b for v in SUPPLIES) * 1e12,
        "edge_scatter_ps": max(max(found[v].scatter_a, found[v].scatter_b)
                               for v in SUPPLIES) * 1e12,
        "k_a_rad": (found[v_low].slope_a + found[v_low].filter_a) * two_pi_f,
        "k_b_rad": (found[v_low].slope_b + found[v_low].filter_b) * two_pi_f,
        "band_low": done[f"tuned_{v_low:g}"].band,
        "band_high": done[f"tuned_{v_high:g}"].band,
        "fine_low": done[f"tuned_{v_low:g}"].fine,
        "fine_high": done[f"tuned_{v_high:g}"].fine,
        "dtc_gain": trim["gain"],
        "dtc_trim_needed": trim["needed"],
        "path_code": done["code"],
        "f_path_low_mhz": full[v_low].f_dco / 1e6,
        "f_path_high_mhz": full[v_high].f_dco / 1e6,
        "path_offset_low_ns": low.offset * 1e9,
        "path_offset_high_ns": high.offset * 1e9,
        "dtc_low_ns": full[v_low].dtc * 1e9,
        "dtc_high_ns": full[v_high].dtc * 1e9,
        "dtc_move_ps": (full[v_high].dtc - full[v_low].dtc) * 1e12,
    })
    for vdd, side in zip(SUPPLIES, ("low", "high")):
        for tag, paths in (("step", full), ("half", half)):
            figures[f"cpu_path_{tag}_{side}_s"] = paths[vdd].cpu_s
    for name in ("crossing_low", "crossing_high", "recheck_low", "recheck_high"):
        figures[f"cpu_{name}_s"] = done[name].cpu_s
    for vdd, side in zip(SUPPLIES, ("low", "high")):
        figures[f"cpu_tuning_{side}_s"] = done[f"tuned_{vdd:g}"].cpu_s
    for vdd, side in zip(SUPPLIES, ("low", "high")):
        for path in "ab":
            figures[f"half_step_{side}_{path}_move_ps"] = \
                (getattr(again[vdd], f"t_{path}") - getattr(found[vdd], f"t_{path}")) * 1e12
        figures[f"half_step_path_{side}_move_ps"] = (halved_offsets[vdd] - offsets[vdd]) * 1e12
    figures["half_step_shift_ppm"] = halved.shift_ppm
    figures["half_step_bracket_bound_ppm"] = bound
    figures["half_step_move_ppm"] = abs(moved_to - shift.shift_ppm)
    figures["half_step_allowed_ppm"] = abs(LIMIT_PPM - shift.shift_ppm) / 10
    for name, seconds in cpu.items():
        figures[f"cpu_{name}_total_s"] = seconds
    figures["cpu_s"] = sum(cpu.values())
    figures["wall_s"] = time.monotonic() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    supply.accounting_check(parts)
    supply.halving_check(shift.shift_ppm, moved_to, LIMIT_PPM)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, OSError) as err:
        print(f"supply bench failed: {err}", file=sys.stderr)
        sys.exit(1)
