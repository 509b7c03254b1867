# Cost of the front-end bench

## 1. Failure

In the clean-clone run of ae83aa6 the front-end bench took 1,015 CPU seconds at tt, 828 s at ss and 763 s at ff, and its four supply samples took 747 s at tt (front-end and front-end supply benches, schematic). The luzrc architecture, section 5, allots the front end 12 CPU minutes a corner, with the samples counted at tt.

## 2. Cause

Three parts of the bench did more work than its figures need:

- Every comparator delay search opened the same 1.2 ns window and bisected it in 19 trials, although the flip moves by 56 ps to 139 ps from -40 °C to 85 °C and by less than 0.1 ps on halving the step.
- The whole front end ran at trtol 1, which the sampler's regeneration does not need at reltol 1e-5.
- The walk set four target delays on each side, while the flip lay between the inner two at every corner.

## 3. Fix

### 3.1 Delay search

The first search at a supply opens its window around the stand-in's zero crossing, as before. A later search at another temperature starts on the line through the results of the two temperatures before it, or at the one result before it, with a window of ±12 ps. A search at half the step starts at the result at the full step with ±0.25 ps, and the supply bench's search at 1.89 V starts at the 1.71 V result with ±200 ps. Each end of a window must be confirmed by a trial that decides on its side. An end that no bisection trial has confirmed is tried once the bracket has shrunk to a quarter of its window, and if it decides wrongly the window moves past that end, twice as far at each further move. The search fails after eight such moves or 48 trials, and a finished side keeps its bracket while the other side goes on. Each trial now ends 9 ns after the later clock edge, instead of at the end of the widest window.

The following table gives the trials of each search (front-end bench, tt, ss and ff, schematic).

| Search | Before | Now |
|---|---|---|
| first temperature, full step | 19 | 17 |
| later temperatures, full step | 19 | 10 to 15 |
| half step | 19 | 4 to 5 |

### 3.2 Integration

The nominal condition of the whole front end was run alone at 0.18 ns with several settings (scratch runs of the front-end bench's supply deck, tt, schematic). Each crossing is given against the run at trtol 1 and reltol 1e-6. The swing column is the mean over time points, which the bench used before.

| trtol | reltol | CPU | Crossing A | Crossing B | Reference A | Reference B | Swing, mean over points |
|---|---|---|---|---|---|---|---|
| 1 | 1e-6 | 65.2 s | 0 | 0 | 0 | 0 | 0.667520 V |
| 1 | 1e-5 | 60.8 s | +0.09 ps | +0.01 ps | +0.10 ps | +0.03 ps | 0.666430 V |
| 3 | 1e-5 | 37.5 s | +0.02 ps | +0.02 ps | +0.12 ps | +0.05 ps | 0.666091 V |
| 1 | 1e-4 | 38.4 s | -0.42 ps | -0.22 ps | -0.28 ps | -0.16 ps | 0.665769 V |
| 3 | 1e-4 | 32.4 s | -0.66 ps | -0.29 ps | -0.26 ps | -0.15 ps | 0.665584 V |

The whole front end now runs at trtol 3 and reltol 1e-5. The comparator delay search keeps trtol 1, because its flips at tt moved by up to 0.06 ps at trtol 3, twice its bracket, and its curvature figures need that resolution.

The mean swing over time points moved by 0.3% with the setting, because the points crowd around the drivers' edges. Weighted by time, the swing was 0.665088 V in all five runs. The swing is now averaged over time, which removes the grid from swing_shift.

### 3.3 Walk and supply runs

The walk first sets the target at 100 ps before and after each predicted effective crossing. The trials at ±300 ps run only if that pair does not bracket a side's flip, and they then run with the inner pair as before. The walk and the supply bench's runs carry no ideal-rail reference filters, which only the drive shift rows use.

## 4. Result

The following table gives the CPU of each corner (front-end bench and front-end supply bench, schematic). The first column comes from the clean-clone run of ae83aa6, with every bench of the run sharing the machine, and the second from runs of the single bench at each corner.

| Run | ae83aa6 | Now |
|---|---|---|
| tt, whole front end, four conditions | 259 s | 202 s |
| tt, comparator delay, ten searches | 502 s | 123 s |
| tt, walk | 253 s | 55 s |
| tt, corner bench | 1,015 s | 379 s |
| ss, corner bench | 828 s | 346 s |
| ff, corner bench | 763 s | 296 s |
| tt, four supply samples | 747 s | 422 s |

Every row keeps its verdict at every corner. The figures of the rows that the step check and the searches bear on are compared in the following table.

| Figure | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| eff_curvature_a_ps | 7.549 | 7.529 | 8.338 | 8.301 | 7.767 | 7.764 |
| eff_curvature_b_ps | 7.551 | 7.551 | 8.341 | 8.348 | 7.781 | 7.764 |
| eff_offset_a_ns | 0.25808 | 0.25806 | 0.39802 | 0.39799 | 0.12781 | 0.12783 |
| eff_offset_b_ns | 0.25814 | 0.25811 | 0.39831 | 0.39824 | 0.12774 | 0.12774 |
| drive_shift_a_ps | 77.81 | 77.82 | 72.86 | 72.83 | 52.30 | 52.31 |
| drive_shift_b_ps | 62.38 | 62.36 | 59.90 | 59.91 | 39.59 | 39.60 |
| step_ratio | 0.160 | 0.107 | 0.178 | 0.059 | 0.089 | 0.102 |

The curvature figures moved by up to 0.04 ps between tt runs whose searches took their trials in another order, which is about the search's bracket.

On the mismatch samples swing_shift now reads 0.00008% to 0.116%, against 0.0025% to 0.123% before, since the mean over points had added a share of the grid. The effective supply figures moved by up to 2.9 ps. Most of that comes from the searches themselves, because on a mismatch sample a flip found through another sequence of trials moved by up to 3.5 ps (sample 3, filter B, 1.71 V), and the 1.89 V search of sample 1 read 122.5 ps with a window of ±100 ps and 124.4 ps with ±200 ps. These rows are missed by far more.

## 5. Still open

At tt the corner bench and its samples still take about 800 CPU seconds against 720. The searches on mismatch samples scatter by a few picoseconds, which no row counts yet.
