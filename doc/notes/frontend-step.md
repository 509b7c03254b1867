# Front-end step check

## 1. Failure

The frontend_step row read 1332 at tt (front-end bench, tt, schematic, before the fix). Halving the 0.05 ns step of the comparator delay search moved each delay point by up to 1.5 ps, in either direction, so the curvature figures moved by more than a tenth of their margin to the 10 ps row.

The following table gives the curvature figures of that run.

| Figure             | 0.05 ns | 0.025 ns |
|--------------------|---------|----------|
| eff_curvature_a_ps | 9.99    | 8.85     |
| eff_curvature_b_ps | 7.66    | 9.30     |

Filters A and B see the same preamplifier and sampler, yet at the same temperature and step their delays differed by up to 2.2 ps.

## 2. Cause

The error came from the simulator's relative tolerance and not from the step. One picosecond of delay is 22 µV at the preamplifier output, while ngspice's default reltol of 1e-3 allows about a millivolt on nodes near 1.3 V. The flip therefore wandered with the time grid, and halving the step only drew a new error.

The delay deck was rerun at several tolerances with a finer search (scratch runs, tt, schematic, 15 bisection steps, trtol 1). The following table gives the curvature of filter A.

| reltol | 0.05 ns | 0.025 ns | 0.0125 ns |
|--------|---------|----------|-----------|
| 1e-3   | 10.52   | 9.28     | 8.94      |
| 1e-4   | 7.47    | 7.58     |           |
| 1e-5   | 7.46    | 7.46     |           |
| 1e-6   |         | 7.61     |           |

At reltol 1e-3 the figure drifts by 1.6 ps over two halvings and does not settle. From 1e-4 down it stays within 0.15 ps of 7.5 ps, and at 1e-5 A and B agree to within 0.1 ps at every temperature.

Two read-out errors added to it:

- Eleven bisection steps over the 1.2 ns window left a 0.59 ps bracket, which the curvature's extrapolation to 85 °C amplifies by up to 3.3.
- The control script wrote each target edge time through `$&`, which prints six digits, so an edge near 20 ns landed on a 0.1 ps grid while the flip was computed from the unrounded time.

The whole front end had the same fault. Halving its 0.18 ns step at reltol 1e-3 moved the crossings of filters A and B by 3.3 ps and 2.8 ps, while the reference filters on ideal rails, which carry no sampler, moved by 0.15 ps and 0.01 ps (front-end bench, tt, schematic, before the fix). At reltol 1e-5 filter A's crossing moves by 0.10 ps (scratch run, tt, schematic). The sampler's kickback into the filter needs the tighter tolerance.

## 3. Fix

Every front-end deck now runs at trtol 1 and reltol 1e-5. The delay search writes the edge times as vector elements at full precision, runs 16 bisection steps over its 1.2 ns window, and fails when a bracket is wider than 0.03 ps. The supply bench's 10.5 ns window takes 19 steps for the same width. The bench prints every step check by name.

With 14 steps (a 0.073 ps bracket) ff read 0.48, and B's curvature moved by 0.10 ps on halving. With 16 steps it moves by 0.02 ps (front-end bench, ff, schematic). The following table gives the figures with 16 steps (front-end bench, schematic).

| Corner | eff_curvature_a_ps | eff_curvature_b_ps | step_ratio | Set by             | CPU   |
|--------|--------------------|--------------------|------------|--------------------|-------|
| tt     | 7.55               | 7.55               | 0.16       | eff_curvature_a_ps | 795 s |
| ss     | 8.34               | 8.34               | 0.18       | eff_curvature_a_ps | 760 s |
| ff     | 7.77               | 7.78               | 0.089      | eff_curvature_b_ps | 656 s |

Before the fix the bench took 516 s at tt, 467 s at ss and 438 s at ff, and step_ratio read 1332, 7.2 and 4.8. The slowest corner, tt with five temperatures in its delay run, took 13 CPU minutes, well inside the bench's 30 minutes.

The drive shift rows are still missed by the circuit (77.8 ps and 62.4 ps against 20 ps at tt), so their step checks have no margin and do not count toward step_ratio. Their error now moves by 0.03 ps at most on halving, against 3.1 ps before.

The searches now start near the results of earlier ones, and the whole front end runs at trtol 3 and reltol 1e-4, at which the drive errors move by up to 0.35 ps on halving, as described in the note "Cost of the front-end bench".
