#!/usr/bin/env python3
# ==============================================================================
# band.py     DCO band plan at -40, 27 and 85 C
# ==============================================================================

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from luzrc import dco  # noqa: E402
from luzrc.ngspice import SpiceError, corner_from_env  # noqa: E402

TEMPS = (-40.0, 27.0, 85.0)
ENDS = (-40.0, 85.0)
CHOICE_TEMP = 27.0
STEP_SPAN = 32


def overlap_pct(ends: dict, bands, temp: float) -> float:
    """Worst overlap of adjacent bands, in % of the lower band's fine range."""
    worst = None
    for lower, upper in zip(bands, bands[1:]):
        f_low, f_high = ends[lower, temp]
        share = (f_high - ends[upper, temp][0]) / (f_high - f_low) * 100
        worst = share if worst is None else min(worst, share)
    return worst


def step_points(ends: dict, temp: float) -> tuple:
    """Best band at TEMP and the two fine codes that bracket the target."""
    band = dco.best_band(ends, temp)
    centre = dco.fine_for(*ends[band, temp], dco.TARGET_HZ)
    centre = int(round(min(max(centre, STEP_SPAN), dco.FINE_CODES - 1 - STEP_SPAN)))
    return band, centre - STEP_SPAN, centre + STEP_SPAN


def write_tuning(path: Path, sweeps):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "fine", "temp_c", "f_hz"])
        for sweep in sweeps:
            for result in sweep.results:
                point = result.point
                writer.writerow([point.band, point.fine, f"{point.temp:g}", f"{result.f_hz:.6e}"])


def main():
    corner = corner_from_env()
    cpu = 0.0

    # coverage, every band at mid-scale
    cover = dco.measure(corner, [dco.Point(band, dco.FINE_CODES // 2, CHOICE_TEMP)
                                 for band in range(dco.BANDS)],
                        "band_cover", f_low_hz=16e6, cycles=3)
    cpu += cover.cpu_s
    nearest = min(cover.results, key=lambda result: abs(result.f_hz - dco.TARGET_HZ)).point.band
    bands = [band for band in (nearest - 1, nearest, nearest + 1) if 0 <= band < dco.BANDS]

    # fine range ends of the bands around 28 MHz
    ends, range_sweep = dco.fine_ends(corner, bands, TEMPS, "band_ends")
    cpu += range_sweep.cpu_s
    per_us = range_sweep.cpu_s / (range_sweep.simulated_s * 1e6)

    inside = min(max(dco.margin_pct(*ends[band, temp]) for band in bands) for temp in TEMPS)
    overlap = min(overlap_pct(ends, bands, temp) for temp in ENDS)
    chosen = dco.best_band(ends, CHOICE_TEMP)
    hold = min(dco.margin_pct(*ends[chosen, temp]) for temp in ENDS)

    # fine step around 28 MHz
    brackets = {temp: step_points(ends, temp) for temp in TEMPS}
    points = [dco.Point(band, fine, temp) for temp, (band, low, high) in brackets.items()
              for fine in (low, high)]
    steps = dco.measure(corner, points, "band_step")
    cpu += steps.cpu_s
    found = {(result.point.temp, result.point.fine): result for result in steps.results}
    step_ppm = {}
    for temp, (band, low, high) in brackets.items():
        f_low, f_high = found[temp, low].f_hz, found[temp, high].f_hz
        step_ppm[temp] = (f_high - f_low) / (high - low) / dco.TARGET_HZ * 1e6

    # preset at the corner's own temperature
    own = min(TEMPS, key=lambda temp: abs(temp - corner.temp))
    band, low, high = brackets[own]
    f_low, f_high = found[own, low].f_hz, found[own, high].f_hz
    fine = dco.fine_for(f_low, f_high, dco.TARGET_HZ, low, high)
    supply = (found[own, low].supply_a + found[own, high].supply_a) / 2

    spacing, spacing_cpu = dco.phase_spacing(corner, band, int(round(fine)), own)
    cpu += spacing_cpu

    write_tuning(corner.workdir / "tuning.csv", [cover, range_sweep, steps])

    print(f"inside_pct = {inside:.4f}")
    print(f"overlap_pct = {overlap:.3f}")
    print(f"hold_margin_pct = {hold:.4f}")
    for temp in TEMPS:
        print(f"fine_step_ppm = {step_ppm[temp]:.2f}")
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine:.1f}")
    print(f"cover_low_mhz = {cover.results[0].f_hz / 1e6:.3f}")
    print(f"cover_high_mhz = {cover.results[-1].f_hz / 1e6:.3f}")
    print(f"phase_error_ps = {spacing * 1e12:.2f}")
    print(f"dco_power_mw = {supply * corner.vdd * 1e3:.4f}")
    print(f"dco_cpu_s_per_us = {per_us:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    for temp in TEMPS:
        for band_code in bands:
            f_low, f_high = ends[band_code, temp]
            print(f"* band {band_code} at {temp:g} C: {f_low / 1e6:.4f} to {f_high / 1e6:.4f} MHz")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, KeyError) as error:
        print(f"band: {error}", file=sys.stderr)
        sys.exit(1)
