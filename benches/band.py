#!/usr/bin/env python3
# ==============================================================================
# band.py     DCO band plan and fine DAC carries
# ==============================================================================

import csv
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from luzrc import dco  # noqa: E402
from luzrc.ngspice import SpiceError, corner_from_env  # noqa: E402

TEMPS = (27.0, -40.0, 85.0)
ENDS = (-40.0, 85.0)
CHOICE_TEMP = 27.0
TABLE_CODES = (0, 256, 512, 767, 1023)
CANDIDATE_SPAN = 0.16        # current either side of the 27 C target that can matter
CURVE_SPAN = 0.12            # ring runs either side of the target current
HOME_SPAN = 0.015            # a probe this close to 28 MHz serves as the 27 C run
HALF = dco.MAX_STEP / 2

# Control current for 28 MHz at 27 C by process (band bench of ae83aa6,
# schematic). The probe is placed at the middle-half table code nearest it,
# so that it can serve as the 27 C run. Any other process starts from tt.
HOME_AMPS = {"tt": 5.34e-6, "ss": 6.35e-6, "ff": 4.52e-6}
PROBE_LOW_HZ = 21e6

# reltol 1e-4 moved the home run by -39, +28 and -61 ppm at tt, ss and ff
# against the default, so the step check adds the largest to each halving shift
TOLERANCE_SHIFT = 61e-6

# Ring runs count one period after three settling ones. Against two periods
# after four, this moved hold_margin_pct by 0.03 % at ff and 0.02 % at tt,
# inside margins of over 1 %.
SETTLE = 3
COUNT = 1

# Limits of the project rows, for the time-step check
LIMITS = {"inside_pct": (1.0, None), "overlap_pct": (20.0, None),
          "hold_margin_pct": (0.0, None), "fine_step_ppm": (60.0, 100.0)}


# ------------------------------------------------------------------------------
# Band plan from current tables and ring curves
# ------------------------------------------------------------------------------

@dataclass
class Plan:
    inside: dict          # {temp: margin of the best band}
    overlap: dict         # {temp: worst overlap of reachable pairs}
    hold: float
    step_ppm: dict        # {temp: fine step at 28 MHz}
    accepted: list
    reachable: list
    ends: dict            # {(band, temp): (f_low, f_high)}


def plan(tables: dict, curves: dict) -> Plan:
    """Figures of the band plan. TABLES is {temp: {band: {fine: amps}}},
    CURVES is {temp: dco.Curve}; the curve at 27 C is read only at the target."""
    target = {temp: curves[temp].amps(dco.TARGET_HZ) for temp in TEMPS}
    accepted = dco.accepted_bands(tables[CHOICE_TEMP], target[CHOICE_TEMP])
    if not accepted:
        raise ValueError("no band settles in the middle half at 27 C")

    # accepted bands, their neighbours, and any band that holds the target
    reach = set(accepted)
    reach |= {band + step for band in accepted for step in (-1, 1)}
    for temp in TEMPS:
        for band, table in tables[temp].items():
            if table[0] <= target[temp] <= table[dco.FINE_CODES - 1]:
                reach.add(band)
    reachable = sorted(band for band in reach if band in tables[CHOICE_TEMP])
    if reachable != list(range(reachable[0], reachable[-1] + 1)):
        raise ValueError(f"reachable bands are not consecutive: {reachable}")

    ends = {}
    for temp in ENDS:
        for band in reachable:
            table = tables[temp][band]
            ends[band, temp] = (curves[temp].hz(table[0]), curves[temp].hz(table[dco.FINE_CODES - 1]))
    inside = {temp: max(dco.margin_pct(*ends[band, temp]) for band in reachable) for temp in ENDS}
    overlap = {temp: dco.overlap_pct(ends, reachable, temp) for temp in ENDS}
    hold = min(dco.margin_pct(*ends[band, temp]) for band in accepted for temp in ENDS)

    step_ppm = {}
    for temp in ENDS:
        band = dco.best_band({key: value for key, value in ends.items() if key[1] == temp}, temp)
        table = tables[temp][band]
        per_code = (table[767] - table[256]) / (767 - 256) / target[temp]
        step_ppm[temp] = curves[temp].exponent(target[temp]) * per_code * 1e6
    return Plan(inside, overlap, hold, step_ppm, accepted, reachable, ends)


def figures(result: Plan) -> dict:
    return {"inside_pct": min(result.inside[temp] for temp in ENDS),
            "overlap_pct": min(result.overlap[temp] for temp in ENDS),
            "hold_margin_pct": result.hold,
            "fine_step_ppm": [result.step_ppm[temp] for temp in ENDS]}


def setting_ends(result: Plan) -> list:
    """End temperatures at which inside, overlap and hold take their values."""
    hold = min(((band, temp) for band in result.accepted for temp in ENDS),
               key=lambda key: dco.margin_pct(*result.ends[key]))
    temps = {min(ENDS, key=result.inside.get), min(ENDS, key=result.overlap.get), hold[1]}
    return [temp for temp in ENDS if temp in temps]


def widened(shift: float) -> float:
    """A halving shift of ln f with the tolerance offset added in its own direction."""
    return shift + math.copysign(TOLERANCE_SHIFT, shift)


def margin(name: str, value: float) -> float:
    low, high = LIMITS[name]
    gaps = [value - low] if low is not None else []
    gaps += [high - value] if high is not None else []
    return min(gaps)


def step_check(coarse: dict, fine: dict) -> float:
    """Largest move of a figure on halving the step, as a share of its margin."""
    worst = 0.0
    for name in LIMITS:
        before = coarse[name] if isinstance(coarse[name], list) else [coarse[name]]
        after = fine[name] if isinstance(fine[name], list) else [fine[name]]
        if len(before) != len(after):
            raise ValueError(f"{name}: {len(before)} figures before halving, {len(after)} after")
        for old, new in zip(before, after):
            room = margin(name, old)
            if room <= 0:
                return math.inf
            worst = max(worst, abs(new - old) / room)
    return worst


# ------------------------------------------------------------------------------
# Carries of the fine DAC
# ------------------------------------------------------------------------------

SEGMENT = 32


def carry_codes() -> list:
    """Codes whose currents give every segment carry and the binary carries at mid-scale."""
    codes = {0, dco.FINE_CODES - 1}
    for k in range(1, dco.FINE_CODES // SEGMENT):
        codes |= {SEGMENT * k - 1, SEGMENT * k}
    codes |= {512 + c for c in (1, 2, 3, 4, 7, 8, 15, 16)}
    return sorted(codes)


def carry_dnl(amps: dict) -> dict:
    """DNL of each carry step, in local steps: {(from, to): dnl}.

    The local step of a segment carry is the mean step over the two segments
    around it; the binary carries at mid-scale use the segment that holds them."""
    dnl = {}
    for k in range(1, dco.FINE_CODES // SEGMENT):
        low, high = SEGMENT * (k - 1), SEGMENT * (k + 1) - 1
        local = (amps[high] - amps[low]) / (high - low)
        dnl[SEGMENT * k - 1, SEGMENT * k] = (amps[SEGMENT * k] - amps[SEGMENT * k - 1]) / local - 1
    local = (amps[543] - amps[512]) / 31
    for first in (1, 3, 7, 15):
        dnl[512 + first, 513 + first] = (amps[513 + first] - amps[512 + first]) / local - 1
    if not local > 0:
        raise ValueError("control current does not rise with the fine code")
    return dnl


def carries(corner, band: int) -> tuple:
    points = [dco.Point(band, code, corner.temp) for code in carry_codes()]
    found, cpu = dco.operating_currents(corner, points, "band_carry")
    return carry_dnl({point.fine: found[point] for point in points}), cpu


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def current_tables(corner, bands, temps, name) -> tuple:
    points = [dco.Point(band, fine, temp) for temp in temps for band in bands for fine in TABLE_CODES]
    found, cpu = dco.operating_currents(corner, points, name)
    tables = {temp: {band: {fine: found[dco.Point(band, fine, temp)] for fine in TABLE_CODES}
                     for band in bands} for temp in temps}
    return tables, cpu


def nearest_code(tables: dict, amps: float) -> tuple:
    """Band and fine code nearest AMPS, preferring codes inside the fine range."""
    best = None
    for band, table in tables.items():
        code = dco.code_for(table, amps)
        clipped = min(max(code, 0.0), dco.FINE_CODES - 1.0)
        score = (abs(code - clipped), abs(code - (dco.FINE_CODES - 1) / 2))
        if best is None or score < best[0]:
            best = (score, band, int(round(clipped)))
    return best[1], best[2]


def write_tuning(path: Path, rows):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "fine", "temp_c", "ictl_a", "f_hz", "step_s"])
        for point, amps, f_hz, step in rows:
            writer.writerow([point.band, point.fine, f"{point.temp:g}", f"{amps:.6e}",
                             f"{f_hz:.6e}", f"{step:.3g}"])


def write_ends(path: Path, ends: dict):
    """Frequency at both fine ends of each reachable band, for the tuning plot."""
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "temp_c", "f_low_hz", "f_high_hz"])
        for (band, temp), (f_low, f_high) in sorted(ends.items()):
            writer.writerow([band, f"{temp:g}", f"{f_low:.6e}", f"{f_high:.6e}"])


def sample_run(corner):
    """Mismatch sample: carries of the fine DAC at mid band, from operating
    points only. The fine units scale with the band current, so the carries'
    DNL in steps is the same in every band."""
    dnl, cpu = carries(corner, dco.BANDS // 2)
    worst = min(dnl, key=dnl.get)
    print(f"carry_dnl_min = {dnl[worst]:.4f}")
    print(f"carry_worst_code = {worst[1]}")
    print(f"carry_dnl_mid = {dnl[511, 512]:.4f}")
    print(f"cpu_s = {cpu:.1f}")


def expected_low(amps: float, guess: float) -> float:
    """A frequency safely under what AMPS gives, for the run's length. At ff
    the ring runs came within 1.3 % of the power law from the probe."""
    return 0.93 * dco.TARGET_HZ * (amps / guess) ** 0.85


def probe_point(tables: dict, amps: float) -> dco.Point:
    """Table code in the middle half at 27 C whose current lies nearest AMPS."""
    codes = [(band, fine) for band, table in tables.items() for fine in table
             if dco.MIDDLE[0] <= fine <= dco.MIDDLE[1]]
    band, fine = min(codes, key=lambda code: abs(math.log(tables[code[0]][code[1]] / amps)))
    return dco.Point(band, fine, CHOICE_TEMP)


def main():
    corner = corner_from_env()
    if corner.seed:
        sample_run(corner)
        return
    cpu = {}

    # mid-scale currents at 27 C, the tables of the bands near the expected
    # 28 MHz current, and a probe at the table code nearest it
    mids = [dco.Point(band, 512, CHOICE_TEMP) for band in range(dco.BANDS)]
    found, cpu["current_mid"] = dco.operating_currents(corner, mids, "band_mid")
    expected = HOME_AMPS.get(corner.process, HOME_AMPS["tt"])
    near = [band for band in range(dco.BANDS)
            if abs(math.log(found[mids[band]] / expected)) < CANDIDATE_SPAN]
    if not near:
        raise ValueError(f"no band lies near {expected * 1e6:.3f} uA at 27 C")
    tables, cpu["current_tables"] = current_tables(corner, near, TEMPS, "band_tables")
    probe = probe_point(tables[CHOICE_TEMP], expected)
    probe_run = dco.ring_runs(corner, [probe], "band_probe", PROBE_LOW_HZ, COUNT, SETTLE)
    cpu["probe"] = probe_run.cpu_s
    f_probe = probe_run.results[0].f_hz
    probe_amps = tables[CHOICE_TEMP][probe.band][probe.fine]
    guess = probe_amps * (dco.TARGET_HZ / f_probe) ** (1 / dco.CURRENT_EXPONENT)

    # bands near the current that the probe points to
    bands = [band for band in range(dco.BANDS)
             if abs(math.log(found[mids[band]] / guess)) < CANDIDATE_SPAN]
    if len(bands) < 2:
        raise ValueError(f"fewer than two bands lie near {guess * 1e6:.3f} uA at 27 C")
    missing = [band for band in bands if band not in near]
    if missing:
        extra, cpu["current_extra"] = current_tables(corner, missing, TEMPS, "band_extra")
        for temp in TEMPS:
            tables[temp].update(extra[temp])
    tables = {temp: {band: tables[temp][band] for band in bands} for temp in TEMPS}

    # ring runs: three across the bands at either end, and one near the target
    # at 27 C unless the probe already lies within HOME_SPAN of it
    home = probe
    if abs(math.log(f_probe / dco.TARGET_HZ)) > HOME_SPAN:
        home = dco.Point(*nearest_code(tables[CHOICE_TEMP], guess), CHOICE_TEMP)
    points = [] if home == probe else [home]
    for temp in ENDS:
        for amps in (guess * (1 - CURVE_SPAN), guess, guess * (1 + CURVE_SPAN)):
            points.append(dco.Point(*nearest_code(tables[temp], amps), temp))
    fixed = [dco.Point(home.band, home.fine, temp) for temp in ENDS]
    amps, cpu["current_ring"] = dco.operating_currents(corner, [probe] + points + fixed,
                                                       "band_ring_current")
    lows = [expected_low(amps[point], guess) for point in points]
    sweep = dco.ring_runs(corner, points, "band_ring", lows, COUNT, SETTLE)
    cpu["ring"] = sweep.cpu_s
    measured = {result.point: result for result in sweep.results}
    measured[probe] = probe_run.results[0]

    curves = {}
    for temp in ENDS:
        at = [point for point in points if point.temp == temp]
        if len(set(at)) < 3:
            raise ValueError(f"ring runs at {temp:g} C fall on the same code: {at}")
        curves[temp] = dco.fit_curve([(amps[point], measured[point].f_hz) for point in at])
    # at 27 C the curve is only read at the target, next to the home run, with
    # the mean exponent of the two ends
    exponent = sum(curves[temp].exponent(amps[home]) for temp in ENDS) / len(ENDS)
    curves[CHOICE_TEMP] = dco.Curve((exponent, math.log(measured[home].f_hz)), amps[home], 0.0,
                                    (amps[home], amps[home]))
    result = plan(tables, curves)
    coarse = figures(result)
    rows = [(point, amps[point], measured[point].f_hz, dco.MAX_STEP)
            for point in dict.fromkeys([probe] + points)]

    # The target run of each end that sets inside, overlap or hold is repeated
    # at half the step and read as a shift of its curve. The 27 C curve takes
    # the mean shift. fine_step_ppm follows the curve's slope, which a shift
    # leaves as it is, so an end that sets no margin figure is not repeated.
    setting = setting_ends(result)
    middles = [point for point in points if point.temp in setting][1::3]
    half = dco.ring_runs(corner, middles, "band_half",
                         [lows[points.index(point)] for point in middles], COUNT, SETTLE, HALF)
    cpu["half"] = half.cpu_s
    shifts = {temp: 0.0 for temp in ENDS}
    for again in half.results:
        shifts[again.point.temp] = math.log(again.f_hz / measured[again.point].f_hz)
        rows.append((again.point, amps[again.point], again.f_hz, HALF))
    shifts[CHOICE_TEMP] = sum(shifts[temp] for temp in setting) / len(setting)
    halved = {}
    for temp, base in curves.items():
        coefficients = list(base.coefficients)
        coefficients[-1] += widened(shifts[temp]) if temp in setting + [CHOICE_TEMP] else 0.0
        halved[temp] = replace(base, coefficients=tuple(coefficients))
    fine = figures(plan(tables, halved))
    step_share = step_check(coarse, fine)
    if step_share > 0.1:
        raise ValueError(f"halving the step moves a figure by {step_share:.2f} of its margin")

    # carries at the band that holds 28 MHz at 27 C, nominal devices
    dnl, cpu["carries"] = carries(corner, home.band)
    write_tuning(corner.workdir / "tuning.csv", rows)
    write_ends(corner.workdir / "band_ends.csv", result.ends)

    print(f"inside_pct = {coarse['inside_pct']:.4f}")
    print(f"overlap_pct = {coarse['overlap_pct']:.3f}")
    print(f"hold_margin_pct = {coarse['hold_margin_pct']:.4f}")
    for value in coarse["fine_step_ppm"]:
        print(f"fine_step_ppm = {value:.2f}")
    print(f"step_share = {step_share:.4f}")
    for temp in setting:
        print(f"half_step_shift_ppm = {shifts[temp] * 1e6:.1f}")
    print(f"carry_dnl_min = {min(dnl.values()):.4f}")
    print(f"accepted_bands = {len(result.accepted)}")
    print(f"first_accepted_band = {result.accepted[0]}")
    print(f"reachable_bands = {len(result.reachable)}")
    print(f"home_band = {home.band}")
    print(f"home_fine = {home.fine}")
    print(f"home_mhz = {measured[home].f_hz / 1e6:.5f}")
    for temp in ENDS:
        print(f"curve_residual_ppm = {curves[temp].residual_ppm:.1f}")
        print(f"current_exponent = {curves[temp].exponent(curves[temp].amps(dco.TARGET_HZ)):.4f}")
    for temp, point in zip(ENDS, fixed):
        drift = curves[temp].hz(amps[point]) / measured[home].f_hz - 1
        print(f"drift_pct = {drift * 100:.3f}")
    print(f"dco_power_mw = {measured[home].supply_a * corner.vdd * 1e3:.4f}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    for temp in ENDS:
        for band in result.reachable:
            f_low, f_high = result.ends[band, temp]
            print(f"* band {band} at {temp:g} C: {f_low / 1e6:.4f} to {f_high / 1e6:.4f} MHz")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, KeyError) as error:
        print(f"band: {error}", file=sys.stderr)
        sys.exit(1)
