# Integration of the target-path deck

## 1. Setting

The loop bench's two target-path runs (at theta_a, at 0.18 ns and at
0.09 ns a step) are integrated by trap with KLU at trtol 7 and reltol 1e-4.
The probe run that places theta_a uses trtol 7 at ngspice's default reltol,
and the stand-in runs keep trtol 1 at the default reltol.

## 2. Measurement

The setting was measured again, outside the bench, on the path deck of
commit 1dedf10 at tt (schematic), at band 9, fine code 636 and target code
2187, with KLU, trtol 7, a 0.18 ns step, four drive cycles and the
crossing-to-target time taken in cycles 2 to 4. Four of the machine's eight
cores were shared with other runs. At this code the target edge comes about
1.7 ns before A's crossing. The table below gives the cost of each setting
and the cycle-to-cycle scatter of that time.

| reltol  | CPU per simulated µs | Scatter, cycles 2 to 4 | Crossing to target, cycle 2 |
|---------|----------------------|------------------------|-----------------------------|
| 1e-4    | 384 s                | 6.9 ps                 | -1720.6 ps                  |
| 2e-4    | 283 s                | 26.4 ps                | -1735.4 ps                  |
| 3e-4    | 248 s                | 7.5 ps                 | -1739.3 ps                  |
| default | 161 s                | one steady cycle       | -1732.2 ps                  |

The default-reltol run held 2.3 drive cycles, so one steady cycle. At every
setting A's crossing repeated within 1 ps from cycle to cycle (160.92 ns
after d0), and the scatter lies in the target's delay after d0, which varied
by 7.7 ps at reltol 1e-4. No setting keeps the scatter near 1 ps at this
code, so reltol 1e-4 is kept.

## 3. Earlier measurement

The first choice of the setting came from the path deck of commit 61eb12a
at tt (schematic), with the same options and cycles, while four to eight
runs shared the machine. The next table gives those runs.

| trtol | reltol  | Max step | CPU per simulated µs | Scatter  |
|-------|---------|----------|----------------------|----------|
| 1     | default | 0.18 ns  | 608 s                | 30.7 ps  |
| 3     | default | 0.18 ns  | 417 s                | 14.2 ps  |
| 7     | default | 0.18 ns  | 176 s                | 58.5 ps  |
| 7     | default | 0.09 ns  | 505 s                | 14.2 ps  |
| 7     | 1e-4    | 0.18 ns  | 667 s                | 0.3 ps   |
| 1     | 1e-4    | 0.18 ns  | 1120 s               | 0.8 ps   |

The trtol 1 run at reltol 1e-4 was the tightest reference afforded, and the
two runs at reltol 1e-4 agreed within 10 ps.

## 4. Use in the checks

The loop_timing check adds the scatter to the half-step move of the
crossing-to-target time before comparing it with a quarter of a fine step
(3.5 to 3.8 ps). The scatter used is the larger of the 6.9 ps measured on
the present deck at code 2187 (PATH_SCATTER) and the scatter that either
path run shows over its own cycles after the first. The path runs end after
their second drive cycle, so they show none of their own. The 6.9 ps
exceeds a quarter of a fine step by itself, so the check fails at every
corner at this setting.
The 10 ps offset from the trtol 1 reference (PATH_OFFSET_ERROR) does not
change between the two steps, so it does not enter the halving check, but it
is added with the scatter to the uncertainty with which the in-lock runs
judge each decision.
