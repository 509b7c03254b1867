#!/usr/bin/env python3
# ==============================================================================
# frontend.py     front-end crossings, drive and comparator delay
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from luzrc import frontbench as fb  # noqa: E402
from luzrc.ngspice import SpiceError, corner_from_env  # noqa: E402

TEMPS = (-40.0, -30.0, 40.0, 85.0)
DELAY_STEP = 0.05e-9
WALK_NEAR = (-100e-12, 100e-12)
WALK_OFFSETS = (-300e-12, -100e-12, 100e-12, 300e-12)
SUPPLY_SPAN = (-5e-9, 5.5e-9)
SUPPLY_NEAR = 200e-12

# Limits that the step-halving check measures margins against
CROSSING_DEG = (30.0, 70.0)
OFFSET_NS = 0.5
CURVATURE_PS = 10.0
DRIVE_PS = 20.0
KICKBACK_PS = 5.0


def show(name, value):
    if value is None or not np.isfinite(value):
        raise SpiceError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")


def drive_shift(low, high, side):
    """Change between the supply ends of a crossing against its ideal-rail reference."""
    error = [getattr(run, f"crossing_{side}") - getattr(run, f"reference_{side}") for run in (low, high)]
    return abs(error[1] - error[0])


def show_cpu(cpu, total_name):
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    show(total_name, sum(cpu.values()))


def corner_bench(corner):
    cpu = {}
    nominal = corner.vdd

    # whole front end: nominal, nominal at half step, supply ends
    conditions = [fb.Condition(nominal, fb.STEP, nodes=True), fb.Condition(nominal, fb.STEP / 2)]
    ends = [vdd for vdd in fb.SUPPLY_ENDS if not np.isclose(vdd, nominal)]
    conditions += [fb.Condition(vdd, fb.STEP) for vdd in ends]
    drives, run = fb.supply_runs(corner, "frontend_supply", conditions)
    cpu["frontend_supply"] = run.cpu_s
    for name in ("node_min_v", "node_margin_v", "max_device_v", "max_gate_bulk_v", "frontend_ma"):
        if name not in run.figures:
            raise SpiceError(f"the nominal run printed no {name}")
        show(name, run.figures[name])
    base, halved = drives[0], drives[1]
    by_vdd = {round(run.vdd, 3): run for run in [base] + drives[2:]}
    low, high = by_vdd[fb.SUPPLY_ENDS[0]], by_vdd[fb.SUPPLY_ENDS[1]]

    degrees = {side: getattr(base, f"crossing_{side}") / fb.T_DRV * 360 for side in "ab"}
    show("crossing_a_deg", degrees["a"])
    show("crossing_b_deg", degrees["b"])
    shifts = {side: drive_shift(low, high, side) * 1e12 for side in "ab"}
    show("drive_shift_a_ps", shifts["a"])
    show("drive_shift_b_ps", shifts["b"])

    checks = []
    for side in "ab":
        half_deg = getattr(halved, f"crossing_{side}") / fb.T_DRV * 360
        checks.append((f"crossing_{side}_deg", degrees[side], half_deg, *CROSSING_DEG))
        # the drive error at nominal, halved, against the drive row's margin
        error = getattr(base, f"crossing_{side}") - getattr(base, f"reference_{side}")
        error_half = getattr(halved, f"crossing_{side}") - getattr(halved, f"reference_{side}")
        checks.append((f"drive_shift_{side}_ps", shifts[side],
                       shifts[side] + abs(error_half - error) * 1e12, None, DRIVE_PS))

    # comparator delay on filter stand-ins over temperature, step and half step
    temps = sorted(set(TEMPS) | {corner.temp})
    slopes = {"a": base.slope_a, "b": base.slope_b}
    delay_conditions = [(nominal, temp, DELAY_STEP) for temp in temps]
    delay_conditions += [(nominal, temp, DELAY_STEP / 2) for temp in temps]
    delays, run = fb.delay_runs(corner, "frontend_delay", slopes, delay_conditions)
    cpu["frontend_delay"] = run.cpu_s
    count = len(temps)
    curvature, curvature_half = {}, {}
    for index, side in enumerate("ab"):
        values = [delays[k][index] for k in range(count)]
        values_half = [delays[count + k][index] for k in range(count)]
        curvature[side] = fb.curvature(temps, values) * 1e12
        curvature_half[side] = fb.curvature(temps, values_half) * 1e12
        checks.append((f"eff_curvature_{side}_ps", curvature[side], curvature_half[side],
                       None, CURVATURE_PS))
    show("eff_curvature_a_ps", curvature["a"])
    show("eff_curvature_b_ps", curvature["b"])
    nominal_delay = delays[temps.index(corner.temp)]

    # walk of the target edge around the predicted effective crossings
    offset = base.d0_time - (fb.SETTLE * fb.T_DRV) - fb.EDGE
    centres = [offset - base.target_lag + getattr(base, f"crossing_{side}") + nominal_delay[k]
               for k, side in enumerate("ab")]
    rows, run = fb.walk(corner, "frontend_walk", nominal, centres[0], centres[1], WALK_NEAR)
    cpu["frontend_walk"] = run.cpu_s
    if not fb.walk_bracketed(rows):
        rows, run = fb.walk(corner, "frontend_walk_wide", nominal, centres[0], centres[1],
                            WALK_OFFSETS)
        cpu["frontend_walk_wide"] = run.cpu_s
    flips = fb.walk_flips(rows)
    for k, side in enumerate("ab"):
        found = abs(flips[k] - getattr(base, f"crossing_{side}")) * 1e9
        show(f"eff_offset_{side}_ns", found)
        half_delay = delays[count + temps.index(corner.temp)][k]
        checks.append((f"eff_offset_{side}_ns", found,
                       found + abs(half_delay - nominal_delay[k]) * 1e9, None, OFFSET_NS))

    # kickback of a target edge just ahead of each filter's crossing
    latest = max(getattr(base, f"crossing_{side}") for side in "ab") + offset
    waves, runs = fb.kick_runs(corner, "frontend_kick", nominal, latest, base.target_lag)
    for case, run in runs.items():
        cpu[f"frontend_kick_{case}"] = run.cpu_s
    for side in "ab":
        moves = []
        for index in range(2):
            move, lead, charge_p, charge_n = fb.kick_move(waves["far", index],
                                                          waves[f"near_{side}", index], side)
            moves.append(abs(move) * 1e12)
            if index == 0:
                charges = (charge_p * 1e15, charge_n * 1e15)
                show(f"kickback_lead_{side}_ns", lead * 1e9)
        show(f"kickback_{side}_ps", moves[0])
        show(f"kickback_{side}_halved_ps", moves[1])
        show(f"kickback_charge_{side}_fc", max(abs(charge) for charge in charges))
        show(f"kickback_charge_{side}_p_fc", charges[0])
        show(f"kickback_charge_{side}_n_fc", charges[1])
        checks.append((f"kickback_{side}_ps", moves[0], moves[1], None, KICKBACK_PS))

    # A figure past its own limit fails its own row and has no margin to halve against
    ratios = []
    for name, figure, halved_figure, low_limit, high_limit in checks:
        ratio = fb.step_ratio(figure, halved_figure, low_limit, high_limit)
        ratios.append(ratio)
        print(f"step check {name}: {figure:.6g} at the step, {halved_figure:.6g} halved, "
              f"ratio {ratio:.4g}")
    finite = [ratio for ratio in ratios if np.isfinite(ratio)]
    if not finite:
        raise SpiceError("no timing figure inside its limits for the step check")
    show("step_ratio", max(finite))
    show("step_checked", len(finite))
    show_cpu(cpu, "frontend_cpu_s")


def supply_bench(corner):
    cpu = {}
    conditions = [fb.Condition(vdd, fb.STEP) for vdd in fb.SUPPLY_ENDS]
    drives, run = fb.supply_runs(corner, "supply_drive", conditions, reference=False)
    cpu["supply_drive"] = run.cpu_s
    low, high = drives
    slopes = {"a": (low.slope_a + high.slope_a) / 2, "b": (low.slope_b + high.slope_b) / 2}
    # mismatch moves the flip by up to a few ns, so the window is wider
    delays, run = fb.delay_runs(corner, "supply_delay", slopes,
                                [(vdd, corner.temp, DELAY_STEP) for vdd in fb.SUPPLY_ENDS],
                                span=SUPPLY_SPAN, near=SUPPLY_NEAR)
    cpu["supply_delay"] = run.cpu_s

    moves = {}
    for k, side in enumerate("ab"):
        moves[side] = ((getattr(high, f"crossing_{side}") + delays[1][k])
                       - (getattr(low, f"crossing_{side}") + delays[0][k])) * 1e12
        show(f"eff_supply_shift_{side}_ps", abs(moves[side]))
    show("eff_supply_diff_ps", abs(moves["a"] - moves["b"]))
    show("swing_shift_pct", abs(high.swing - low.swing) / low.swing * 100)
    show_cpu(cpu, "supply_cpu_s")


def pieces_bench(corner):
    cpu = {}
    results, runs = fb.piece_runs(corner, "pieces", (fb.STEP, fb.STEP / 2))
    cpu["pieces_ideal"], cpu["pieces_level"] = runs[0].cpu_s, runs[1].cpu_s
    by_step = {}
    for vdd, step, high, low, crossing in results:
        by_step.setdefault(step, {})[round(vdd, 3)] = crossing
        show(f"rail_high_{vdd:.2f}_v".replace(".", "p", 1), high)
        show(f"rail_low_{vdd:.2f}_v".replace(".", "p", 1), low)
    slopes = {side: np.mean([crossing[side]["slope"] for *_, crossing in results]) for side in "ab"}
    ends = [(vdd, corner.temp, DELAY_STEP) for vdd in fb.SUPPLY_ENDS]
    delays, run = fb.delay_runs(corner, "pieces_delay", slopes,
                                ends + [(vdd, temp, step / 2) for vdd, temp, step in ends])
    cpu["pieces_delay"] = run.cpu_s

    found = {}
    for index, step in enumerate((fb.STEP, fb.STEP / 2)):
        low, high = (by_step[step][round(vdd, 3)] for vdd in fb.SUPPLY_ENDS)
        comparator = [delays[2 * index + 1][k] - delays[2 * index][k] for k in range(2)]
        for k, side in enumerate("ab"):
            moves = fb.piece_moves(low[side], high[side])
            moves["sampler"] = comparator[k] - moves["preamp"]
            moves["effective"] = high[side]["real"] - low[side]["real"] + comparator[k]
            found[step, side] = moves
    for side in "ab":
        for name, move in found[fb.STEP, side].items():
            show(f"piece_{name}_{side}_ps", move * 1e12)
    show("piece_a_less_b_ps", (found[fb.STEP, "a"]["effective"] - found[fb.STEP, "b"]["effective"]) * 1e12)
    change = max(abs(found[fb.STEP, side][name] - found[fb.STEP / 2, side][name])
                 for side in "ab" for name in found[fb.STEP, side])
    show("piece_halving_ps", change * 1e12)
    show_cpu(cpu, "pieces_cpu_s")


def nodes_bench(corner):
    drives, run = fb.supply_runs(corner, "nodes_drive", [fb.Condition(corner.vdd, fb.STEP, nodes=True)])
    for name in ("node_min_v", "node_margin_v", "max_device_v", "max_gate_bulk_v", "frontend_ma"):
        if name not in run.figures:
            raise SpiceError(f"the run printed no {name}")
        show(name, run.figures[name])
    show("crossing_a_deg", drives[0].crossing_a / fb.T_DRV * 360)
    show("crossing_b_deg", drives[0].crossing_b / fb.T_DRV * 360)
    show("swing_v", drives[0].swing)
    show_cpu({"nodes_drive": run.cpu_s}, "nodes_cpu_s")


def main():
    corner = corner_from_env()
    mode = sys.argv[1] if len(sys.argv) > 1 else "corner"
    if mode == "corner":
        corner_bench(corner)
    elif mode == "supply":
        supply_bench(corner)
    elif mode == "nodes":
        nodes_bench(corner)
    elif mode == "pieces":
        pieces_bench(corner)
    else:
        raise SystemExit(f"unknown mode {mode}")


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        print(f"frontend bench failed: {error}", file=sys.stderr)
        sys.exit(1)
