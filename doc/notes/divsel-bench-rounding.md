# Rounding of the selector bench's edge times

## 1. Failure

On ideal stand-in sources (tests/cases/selector_standin.sp, every edge on its place, no transistors) the selector bench's former .control block read a code spread of 0.71 ps and a quadrature error of 0.05 ps, where the answer is zero. With the last code's edge moved 0.3 ps or 0.6 ps late it read a phase mismatch of 1 ps either way. On the schematic at tt, the mismatch read 1.3 ps at both steps, so the step check on it read exactly 0.

## 2. Cause

ngspice's interactive meas command stores its result through a "%e" format, which keeps seven significant digits. Edge times near 1.2 µs were therefore held to 1 ps and those near 0.2 µs to 0.1 ps, and each figure was a difference of such times. Recomputing the former arithmetic from the new waveform files, with every crossing rounded to seven digits, gives the former figures exactly (1.3 ps, 1.41429 ps and 6.97 ps at the 0.18 ns step), so the simulation itself is unchanged.

## 3. Fix

The deck now writes its waveforms with wrdata at 15 digits, and benches/selector.py makes every figure from them in double precision. The crossings are interpolated linearly between the two samples around the level, as meas does. A missing crossing, a missing vector, a run that ends early or a step wider than the one asked for stops the script with an error, so the rows get no figure. The selector bench was run by signoff sim at each sign-off corner (schematic) with the former deck at tt and with the present one at all three. The figures are given in the table below, and every row holds at each corner.

| Figure                 | tt, former | tt      | ss      | ff       |
|------------------------|------------|---------|---------|----------|
| phase_mismatch_ps      | 1.3        | 1.2577  | 1.6271  | 1.0713   |
| code_spread_ps         | 1.41429    | 1.2682  | 1.6057  | 1.0668   |
| quadrature_error_ps    | 6.97       | 6.9681  | 4.4038  | 10.352   |
| mismatch_step_ratio    | 0          | 0.17357 | 0.2057  | 0.061983 |
| spread_step_ratio      | 0          | 0.14772 | 0.12169 | 0.00078  |
| quadrature_step_ratio  | 0.0602993  | 0.02793 | 0.05026 | 0.013823 |
| edges_min, edges_max   | 1, 1       | 1, 1    | 1, 1    | 1, 1     |
