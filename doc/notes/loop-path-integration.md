# Integration of the target-path deck

## Setting
The loop bench's two target-path runs (at theta_a, at 0.18 ns and at
0.09 ns a step) are integrated by trap with KLU at trtol 7 and reltol 1e-4.
The stand-in runs keep trtol 1 at ngspice's default reltol.

## Measurement
The setting was chosen from runs of the path deck of commit 61eb12a at tt
(schematic), with fixed codes, KLU, four drive cycles and the
crossing-to-target time taken in cycles 2 to 4, while four to eight runs
shared the machine.
The table below gives the cost of each setting tried and the cycle-to-cycle
scatter of that time.

| trtol | reltol  | max step | CPU per simulated us | scatter  |
|-------|---------|----------|----------------------|----------|
| 1     | default | 0.18 ns  | 608 s                | 30.7 ps  |
| 3     | default | 0.18 ns  | 417 s                | 14.2 ps  |
| 7     | default | 0.18 ns  | 176 s                | 58.5 ps  |
| 7     | default | 0.09 ns  | 505 s                | 14.2 ps  |
| 7     | 1e-4    | 0.18 ns  | 667 s                | 0.3 ps   |
| 1     | 1e-4    | 0.18 ns  | 1120 s               | 0.8 ps   |

A quarter of a fine step is 3.5 to 3.8 ps, so only the two reltol 1e-4 runs
let the halving check resolve it, and trtol 7 is the cheaper of them. The
trtol 1 run at reltol 1e-4 is the tightest reference afforded, and the two
agree within 10 ps.

## Use in the checks
The loop_timing check adds the scatter to the half-step move of the
crossing-to-target time before comparing it with a quarter of a fine step.
The scatter is the larger of the 0.3 ps above and the scatter that either
path run shows over its own cycles after the first. A run of 2.3 drive cycles
often holds only one such cycle, and then the 0.3 ps of the fixed-code runs
at tt stands alone, so the scatter at ss and ff is not measured in the
sign-off run.
The 10 ps offset from the reference does not change between the two steps,
so it does not enter the halving check, but it is added with the scatter to
the uncertainty with which the in-lock runs judge each decision. Each path run prints the scatter of its own cycles after the first
(path_scatter_ps, path_half_scatter_ps) only where it holds two of them.
