# ==============================================================================
# plots.py     datasheet plots from bench output
# ==============================================================================
"""Writes doc/plots/*.png from the CSV files that the loop and band benches
leave in build/signoff/.

    python -m luzrc.plots LOOP_DIR BAND_DIR OUT_DIR [--only lock|tuning]"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

F_TARGET = 28e6


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no bench output {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


RUNS = (("settling_up", "-", "settling run from above (fitted ring, divider and selector)"),
        ("settling_down", "-", "settling run from below (fitted ring, divider and selector)"),
        ("lock", "o-", "in-lock run at the settled code (transistors)"),
        ("relock", "s-", "relock after a 0.2% step, gear held at 1 (fitted ring, divider and selector)"))


def lock_transient(loop_dir, out, corner="tt"):
    """Fine code at each A update of the settling, in-lock and relock runs."""
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    for name, style, label in RUNS:
        rows = [row for row in _read(Path(loop_dir) / f"{name}_trace.csv")
                if row["parity"] == "1" and row["state"] == "8"]
        time = [float(row["time"]) * 1e6 for row in rows]
        fine = [int(row["fine"]) for row in rows]
        axes.step(time, fine, style, where="post", markersize=3, label=label)
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("fine code")
    axes.set_title(f"luzrc lock transient at {corner} (schematic)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def tuning_curves(band_dir, out):
    """Frequency at both fine ends of each reachable band, at each temperature,
    as the band bench computes it from its current tables and ring curves."""
    rows = _read(Path(band_dir) / "band_ends.csv")
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    for temp in sorted({float(row["temp_c"]) for row in rows}):
        points = sorted((int(row["band"]), float(row["f_low_hz"]) / 1e6,
                         float(row["f_high_hz"]) / 1e6)
                        for row in rows if float(row["temp_c"]) == temp)
        bands, lows, highs = zip(*points)
        line, = axes.plot(bands, lows, marker=".", label=f"{temp:g} °C, fine 0")
        axes.plot(bands, highs, marker=".", linestyle="--", color=line.get_color(),
                  label=f"{temp:g} °C, fine 1023")
    axes.axhline(F_TARGET / 1e6, color="grey", linestyle=":")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("luzrc DCO tuning at tt (band bench, schematic)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv):
    only = None
    if len(argv) == 5 and argv[3] == "--only" and argv[4] in ("lock", "tuning"):
        only = argv[4]
    elif len(argv) != 3:
        raise SystemExit("usage: python -m luzrc.plots LOOP_DIR BAND_DIR OUT_DIR [--only lock|tuning]")
    loop_dir, band_dir, out_dir = (Path(arg) for arg in argv[:3])
    out_dir.mkdir(parents=True, exist_ok=True)
    if only in (None, "lock"):
        lock_transient(loop_dir, out_dir / "lock_transient.png")
    if only in (None, "tuning"):
        tuning_curves(band_dir, out_dir / "dco_tuning.png")


if __name__ == "__main__":
    main(sys.argv[1:])
