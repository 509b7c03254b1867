#!/usr/bin/env python3
# ==============================================================================
# ldo.py     DTC rail regulator: level, line, bow, loop and settling
# ==============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from luzrc import ldo  # noqa: E402
from luzrc.dtcdeck import source  # noqa: E402
from luzrc.ngspice import SpiceError, corner_from_env, run_deck, stop_runs  # noqa: E402

RUNS       = 2
GAIN_SHARE = 0.5
HOT_LOW    = (1.71, 85.0)

# project limits the halving check judges against
LIMITS = {"settle_mv": (None, 0.5), "start_us": (None, 10.0)}

cpu_total = 0.0


def report(name, cpu):
    global cpu_total
    cpu_total += cpu
    print(f"cpu_{name}_s = {cpu:.1f}", flush=True)


def log_of(run):
    return run.deck.with_suffix(".log")


def columns(path, count):
    """Columns of a wrdata file, which must hold COUNT of them."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"unreadable {path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != count:
        raise SpiceError(f"{path} has shape {data.shape}, needs {count} columns")
    return data


def dtc_pins(corner):
    return ldo.subckt_pins(corner.netlist.read_text(), "luzrc_dtc")


# ------------------------------------------------------------------------------
# Rail with the DTC as the loop drives it
# ------------------------------------------------------------------------------

def settle_run(corner, pins, step, name):
    gain = int(round(GAIN_SHARE * (2 ** ldo.gain_bits(pins) - 1)))
    wave = corner.workdir / f"{name}.txt"
    stop = ldo.edge_times()[-1] + ldo.HIGH
    body = "\n".join([".option method=trap klu",
                      f".option reltol={ldo.RELTOL:g}",
                      ldo.settle_text(corner.vdd, pins, gain),
                      "Xdrvref vref vdrv_hi vdrv_lo vdd 0 luzrc_drvref",
                      source("mark", "mark", ldo.marks(step)),
                      "Rmark mark 0 1k",
                      f".tran 10p {stop:.9g} 0 {ldo.IDLE_STEP * step / ldo.STEP:.4g}",
                      ".control", "set num_threads=1", "run",
                      f"wrdata {wave} v(vdtc) i(vsense) v(vref) v(vdrv_hi,vdrv_lo)",
                      ".endc"])
    run = run_deck(corner, name, body)
    data = columns(wave, 8)
    time, rail, current, vref, swing = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    marks = [at - ldo.BEFORE for at in ldo.edge_times()]
    if time[-1] < marks[-1]:
        raise SpiceError(f"{name} stopped at {time[-1]:.4g} s (see {log_of(run)})")
    before = np.interp(marks, time, rail)
    worst, edge = ldo.settle(before, before[0])
    quiet = time < marks[0]
    load = float(np.interp(marks[0], time, current))
    if not load > 0:
        raise SpiceError(f"{name}: the DTC draws {load:.3g} A from its rail (see {log_of(run)})")
    return {"run": run, "before": before, "settle_mv": worst, "edge": edge, "load": load,
            "gain": gain, "dip_mv": (before[0] - rail[~quiet].min()) * 1e3,
            "vref_uv": float(np.max(np.abs(np.interp(marks, time, vref) - vref[quiet][-1]))) * 1e6,
            "swing_ppm": float(np.max(np.abs(np.interp(marks, time, swing) / swing[quiet][-1] - 1)))
            * 1e6}


# ------------------------------------------------------------------------------
# Rail over supply and temperature, power, disabled state
# ------------------------------------------------------------------------------

def dc_run(corner, load):
    supplies = sorted(set(ldo.SUPPLIES) | {corner.vdd})
    control = [".control", "set num_threads=1"]
    for temp in ldo.TEMPS:
        control.append(f"option temp={temp:g}")
        for vdd in supplies:
            control += [f"alter vdd {vdd}", f"alter vreg {vdd}", f"alter ven {vdd}", "op",
                        "let rail = v(vdtc)", "let draw = -i(vreg)",
                        f"echo dcpoint {temp:g} {vdd:g} $&rail $&draw"]
    control += [f"option temp={corner.temp:g}", f"alter vdd {corner.vdd}",
                f"alter vreg {corner.vdd}", "alter ven 0", "alter iload 0", "op",
                "let rail = v(vdtc)", "let draw = -i(vreg)", "echo offpoint $&rail $&draw", ".endc"]
    body = "\n".join([ldo.dc_text(corner.vdd, load), *control])
    run = run_deck(corner, "ldo_dc", body)
    try:
        table, off = ldo.dc_points(run.log, len(ldo.TEMPS) * len(supplies))
    except ValueError as error:
        raise SpiceError(f"ldo_dc: {error} (see {log_of(run)})") from None
    return run, table, off


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop_run(corner, load, name):
    wave = corner.workdir / f"{name}.txt"
    body = "\n".join([".option method=trap",
                      ldo.open_loop(corner.netlist.read_text()),
                      ldo.loop_text(corner.vdd, load),
                      ".control", "set num_threads=1", "ac dec 40 10 1g",
                      f"wrdata {wave} v(vdtc) v(vsense)", ".endc"])
    run = run_deck(corner, name, body)
    data = columns(wave, 6)
    ratio = (data[:, 1] + 1j * data[:, 2]) / (data[:, 4] + 1j * data[:, 5])
    margin, unity = ldo.phase_margin(data[:, 0], -ratio)
    return run, margin, unity, abs(ratio[0])


# ------------------------------------------------------------------------------
# Start from a supply ramp
# ------------------------------------------------------------------------------

def start_run(corner, load_ohms, settled, step, name):
    wave = corner.workdir / f"{name}.txt"
    body = "\n".join([".option method=trap klu",
                      f".option reltol={ldo.RELTOL:g}",
                      ldo.start_text(corner.vdd, load_ohms),
                      f".tran 1n {ldo.START_STOP:.6g} 0 {step:.4g} uic",
                      ".control", "set num_threads=1", "run",
                      f"wrdata {wave} v(vdtc)", ".endc"])
    run = run_deck(corner, name, body)
    data = columns(wave, 2)
    return run, ldo.start_time(data[:, 0], data[:, 1], settled) * 1e6


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def in_parallel(jobs):
    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        futures = [pool.submit(*job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            stop_runs()
            raise


def main():
    corner = corner_from_env()
    pins = dtc_pins(corner)
    print(f"* DTC pins: {' '.join(pins)}")

    full, half = in_parallel([(settle_run, corner, pins, ldo.STEP, "ldo_settle"),
                              (settle_run, corner, pins, ldo.STEP / 2, "ldo_settle_half")])
    report("settle", full["run"].cpu_s)
    report("settle_half", half["run"].cpu_s)
    load = full["load"]
    print(f"* DTC at gain {full['gain']}, codes {ldo.CODES[0]} and {ldo.CODES[1]} alternating: "
          f"DC load {load * 1e6:.2f} uA, deepest dip {full['dip_mv']:.1f} mV")
    print("* rail before edges 1 to {}: ".format(ldo.EDGES)
          + " ".join(f"{value:.5f}" for value in full["before"]) + " V")
    print(f"* vref moved {full['vref_uv']:.1f} uV and the drive swing {full['swing_ppm']:.1f} ppm "
          "before the edges, against their values before the first")

    (dc, table, off), (loop_load, margin_load, unity_load, gain_load), \
        (loop_idle, margin_idle, unity_idle, gain_idle) = in_parallel([
            (dc_run, corner, load),
            (loop_run, corner, load, "ldo_loop_load"),
            (loop_run, corner, 0.0, "ldo_loop_idle")])
    report("dc", dc.cpu_s)
    report("loop_load", loop_load.cpu_s)
    report("loop_idle", loop_idle.cpu_s)

    settled = table[corner.temp, corner.vdd][0]
    (start, start_us), (start_half, start_half_us) = in_parallel([
        (start_run, corner, settled / load, settled, ldo.START_STEP, "ldo_start"),
        (start_run, corner, settled / load, settled, ldo.START_STEP / 2, "ldo_start_half")])
    report("start", start.cpu_s)
    report("start_half", start_half.cpu_s)

    for (temp, vdd), (rail, draw) in sorted(table.items()):
        print(f"* rail at {temp:g} C, {vdd:g} V: {rail:.5f} V, regulator supply "
              f"{draw * 1e6:.2f} uA")
    print(f"* disabled: rail {off[0] * 1e3:.3f} mV, supply {off[1] * 1e9:.2f} nA")

    line, line_temp = ldo.line_move({temp: (table[temp, ldo.SUPPLIES[0]][0],
                                            table[temp, ldo.SUPPLIES[1]][0])
                                     for temp in ldo.ENDS})
    rails = [table[temp, corner.vdd][0] for temp in ldo.TEMPS]
    bowed, bow_temp = ldo.bow(ldo.TEMPS, rails)
    power = ldo.own_power(table[corner.temp, corner.vdd][1], load, corner.vdd)
    print(f"* line worst at {line_temp:g} C, bow worst at {bow_temp:g} C, "
          f"settling worst before edge {full['edge'] + 1}")
    print(f"* loop gain at low frequency {gain_load:.1f} with the DTC's load, "
          f"{gain_idle:.1f} at no load")
    print(f"* phase margin {margin_load:.1f} deg at {unity_load / 1e6:.3f} MHz with the DTC's "
          f"load, {margin_idle:.1f} deg at {unity_idle / 1e6:.3f} MHz at no load")

    figures = {"vdtc_v": settled,
               "vdtc_hot_low_v": table[HOT_LOW[1], HOT_LOW[0]][0],
               "line_mv": line,
               "bow_mv": bowed,
               "settle_mv": full["settle_mv"],
               "phase_margin_deg": min(margin_load, margin_idle),
               "unity_mhz": min(unity_load, unity_idle) / 1e6,
               "start_us": start_us,
               "power_mw": power,
               "load_ua": load * 1e6}
    moved = {"settle_mv": half["settle_mv"], "start_us": start_half_us}
    sound = True
    for name, (low, high) in LIMITS.items():
        ok = ldo.halving_ok(figures[name], moved[name], low, high)
        print(f"* halving {name}: {figures[name]:.5g} against {moved[name]:.5g}: "
              f"{'within' if ok else 'beyond'} a tenth of the margin")
        sound = sound and ok
    figures["halving_ok"] = 1 if sound else 0
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_total:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, KeyError) as error:
        print(f"ldo: {error}", file=sys.stderr)
        sys.exit(1)
