#!/usr/bin/env python3
# ==============================================================================
# supply.py     lock-point shift between 1.71 V and 1.89 V
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from luzrc import dco, supply, targetpath  # noqa: E402
from luzrc.ngspice import SpiceError, corner_from_env  # noqa: E402

SUPPLIES   = (1.71, 1.89)
LIMIT_PPM  = 2000.0
MAXSTEP    = 0.18e-9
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

def tune(corner, cpu):
    """Band nearest 28 MHz at mid-scale at the corner's own supply, then the
    fine code for 28 MHz at each test supply from the ends of that band or,
    where the supply has moved 28 MHz out of it, of its neighbour."""
    sparse = dco.measure(corner, [dco.Point(band, dco.FINE_CODES // 2, corner.temp)
                                  for band in SPARSE], "dco_sparse", SPARSE_LOW, 2, step=MAXSTEP)
    cpu["tuning"] = sparse.cpu_s
    freqs = [result.f_hz for result in sparse.results]
    if any(b >= a for a, b in zip(freqs[1:], freqs)):
        raise SpiceError("the DCO frequency does not rise with the band code")
    if not freqs[0] <= dco.TARGET_HZ <= freqs[-1]:
        raise SpiceError(f"28 MHz lies outside the band range at mid-scale "
                         f"({freqs[0] / 1e6:.3f} to {freqs[-1] / 1e6:.3f} MHz)")
    band = int(round(float(np.interp(dco.TARGET_HZ, freqs, SPARSE))))

    bands, fines = {}, {}
    for vdd in SUPPLIES:
        here = supply.at_supply(corner, vdd, f"dco_{vdd:g}")
        chosen = band
        # one band up or down when the supply moved 28 MHz off this one
        for attempt in range(2):
            ends = dco.measure(here, [dco.Point(chosen, fine, corner.temp)
                                      for fine in (0, dco.FINE_CODES - 1)],
                               f"dco_ends_{chosen}", ENDS_LOW, COUNT, step=MAXSTEP)
            cpu["tuning"] += ends.cpu_s
            f_low, f_high = (result.f_hz for result in ends.results)
            fine = dco.fine_for(f_low, f_high, dco.TARGET_HZ)
            if 0 <= fine <= dco.FINE_CODES - 1:
                break
            step = 1 if fine > dco.FINE_CODES - 1 else -1
            if attempt or not 0 <= chosen + step < dco.BANDS:
                raise SpiceError(f"28 MHz lies outside band {chosen} at {vdd:g} V "
                                 f"({f_low / 1e6:.4f} to {f_high / 1e6:.4f} MHz)")
            chosen += step
        bands[vdd], fines[vdd] = chosen, int(round(fine))
    return bands, fines


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def crossings_at(corner, cpu):
    """Effective crossings at both supplies; the second search starts from
    the first one's offset against the filter crossing."""
    found = {}
    for vdd in SUPPLIES:
        here = supply.at_supply(corner, vdd, f"crossing_{vdd:g}")
        if not found:
            search = supply.Search(WIDE, WIDE, WIDE_STEPS, MAXSTEP, settle=3, slope_cycles=3)
        else:
            near = found[SUPPLIES[0]]
            off_a, off_b = near.t_a - near.filter_a, near.t_b - near.filter_b
            search = supply.Search(supply.Window(off_a - NEAR, off_a + NEAR),
                                   supply.Window(off_b - NEAR, off_b + NEAR),
                                   NEAR_STEPS, MAXSTEP, settle=3, slope_cycles=0)
        try:
            result = supply.measure_crossings(here, search, "crossing")
        except SpiceError as error:
            if not found or "never flip" not in str(error):
                raise
            print(f"note: at {vdd:g} V a crossing left the narrow window ({error}); "
                  f"searching the wide one")
            search = supply.Search(WIDE, WIDE, WIDE_STEPS, MAXSTEP, settle=3, slope_cycles=0)
            result = supply.measure_crossings(here, search, "crossing_wide")
        if found:
            # the filters' slope against ln f is taken at the first supply
            first = found[SUPPLIES[0]]
            result.slope_a, result.slope_b = first.slope_a, first.slope_b
        cpu["crossing"] = cpu.get("crossing", 0.0) + result.cpu_s
        found[vdd] = result
    return found


def recheck_crossings(corner, found, cpu):
    """Each crossing searched again at half the step, about its first value;
    returns how far each moved, widened by half its new bracket."""
    moves = {}
    for vdd, side in zip(SUPPLIES, ("low", "high")):
        here = supply.at_supply(corner, vdd, f"recheck_{vdd:g}")
        near = found[vdd]
        windows = [supply.Window(sum(asked) / 2 - RECHECK, sum(asked) / 2 + RECHECK, absolute=True)
                   for asked in (near.asked_a, near.asked_b)]
        search = supply.Search(windows[0], windows[1], RECHECK_STEPS, MAXSTEP / 2, settle=2,
                               slope_cycles=0, confirm=False)
        try:
            again = supply.measure_crossings(here, search, "crossing")
        except SpiceError as error:
            raise SpiceError(f"at half the step a crossing moved by more than "
                             f"{RECHECK * 1e12:.0f} ps at {vdd:g} V: {error}") from None
        cpu["recheck"] = cpu.get("recheck", 0.0) + again.cpu_s
        for path in "ab":
            moved = getattr(again, f"t_{path}") - getattr(near, f"t_{path}")
            moves[f"{side}_{path}"] = abs(moved) + getattr(again, f"gap_{path}") / 2
    return moves


def paths_at(corner, bands, fines, code, maxstep, tag, cpu):
    found = {}
    for vdd in SUPPLIES:
        here = supply.at_supply(corner, vdd, f"path_{tag}_{vdd:g}")
        result = targetpath.path(here, bands[vdd], fines[vdd], code, maxstep, "path")
        cpu[f"path_{tag}"] = cpu.get(f"path_{tag}", 0.0) + result.cpu_s
        found[vdd] = result
    return found


def points_of(crossings, paths):
    return [supply.Point(t_a=crossings[vdd].t_a, t_b=crossings[vdd].t_b,
                         slope_a=crossings[vdd].slope_a, slope_b=crossings[vdd].slope_b,
                         offset=paths[vdd].offset_at(dco.TARGET_HZ)) for vdd in SUPPLIES]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    corner = corner_from_env()
    cpu = {}
    slope = supply.p5_slope(PACKAGE.read_text())
    print(f"note: theta_A follows B with the slope of p5's present coefficients at the "
          f"middle of its range ({slope:.4f} code per code, a1 = c1 = 1), "
          f"until p5 and the trim are fitted")

    # lock point at the bench step
    bands, fines = tune(corner, cpu)
    found = crossings_at(corner, cpu)
    code = int(round(supply.CODES * found[SUPPLIES[0]].t_a * dco.TARGET_HZ / supply.DIVIDE))
    paths = paths_at(corner, bands, fines, code, MAXSTEP, "step", cpu)
    low, high = points_of(found, paths)
    shift = supply.supply_shift(low, high, slope)

    # the same at half the step
    moves = recheck_crossings(corner, found, cpu)
    halved_paths = paths_at(corner, bands, fines, code, MAXSTEP / 2, "half", cpu)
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
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    supply.halving_check(shift.shift_ppm, moved_to, LIMIT_PPM)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, OSError) as err:
        print(f"supply bench failed: {err}", file=sys.stderr)
        sys.exit(1)
