# Cost of the DTC bench

## 1. Failure

The DTC bench passed its 45-minute limit at ff and stopped without figures, after more than 2,700 CPU seconds. At tt and ss it took 2,379 s and 2,076 s.

## 2. Cause

Every run waited for the one before it, and the band search timed bands 0, 16 and 31 and then both fine ends of the chosen band, in ring runs of 0.5 µs to 0.6 µs. The ring with its real loads costs about 200 CPU seconds a simulated microsecond at ff from the symmetric operating point, and about 130 s from the held start state of the DCO testbench.

## 3. Fix

The band comes from operating points of every band and one ring run, as in the DCO preset, and one run at two fine codes 64 apart places the fine code by a secant. The runs at the full and the halved step go two at a time. The CPU time of each run (dtc bench, ff, schematic) is given below.

| Run | CPU |
|---|---|
| Band, operating points and one ring run | 70 s |
| Secant, two fine codes | 106 s |
| Ring periods at three temperatures, 0.18 ns | 269 s |
| Ring periods at three temperatures, 0.09 ns | 351 s |
| Trim ends, 0.18 ns and 0.09 ns | 38 s |
| Code sweep and frozen trim, 77 points, 0.18 ns | 288 s |
| Sampled codes and frozen trim, 23 points, 0.09 ns | 99 s |
| Whole bench | 1,220 s |

The bench took 14 minutes of wall time. The ring runs are now about two thirds of the cost. The row figures of the same run are compared with those of the previous run in the table below.

| Figure | Previous | Now | Unit |
|---|---|---|---|
| inl_step | 0.631 | 0.631 | step |
| trim_room_pct | -49.9 | -49.1 | % |
| trim_step_ps | 8.83 | 8.83 | ps |
| tracking_pct | 2.25 | 2.24 | % |
| halving_ok | 1 | 1 | |
