# Cost of the front-end bench

## 1. Failure

In the clean-clone run of ae83aa6 the front-end bench took 1,015 CPU seconds at tt, 828 s at ss and 763 s at ff, and its four supply samples took 747 s at tt (front-end and front-end supply benches, schematic). The luzrc architecture, section 5, allots the front end 12 CPU minutes a corner, and its mismatch samples run at tt.

## 2. Cause

Three parts of the bench did more work than its figures need:

- Every comparator delay search opened the same 1.2 ns window and bisected it in 19 trials, although the flip moves by 56 ps to 139 ps from -40 °C to 85 °C and by less than 0.1 ps on halving the step.
- The whole front end ran at trtol 1 and reltol 1e-5, although its crossings are judged against margins of nanoseconds.
- The walk set four target delays on each side, while the flip lay between the inner two at every corner.

## 3. Fix

### 3.1 Delay search

The first search at a supply opens its window around the stand-in's zero crossing, as before. A later search at another temperature starts on the line through the results of the two temperatures before it, or at the one result before it, with a window of ±12 ps. A search at half the step starts at the result at the full step with ±0.12 ps, and the supply bench's search at 1.89 V starts at the 1.71 V result with ±200 ps. Each end of a window must be confirmed by a trial that decides on its side. An end that no bisection trial has confirmed is tried once the bracket has shrunk to a quarter of its window, and if it decides wrongly the window moves past that end, twice as far at each further move. The search fails after eight such moves or 48 trials, and a finished side keeps its bracket while the other side goes on. Each trial now ends 9 ns after the later clock edge, instead of at the end of the widest window.

The following table gives the trials of each search (front-end bench, tt, ss and ff, schematic).

| Search | Before | Now |
|---|---|---|
| first temperature, full step | 19 | 17 |
| later temperatures, full step | 19 | 10 to 15 |
| half step | 19 | 3 |

### 3.2 Integration

The nominal condition of the whole front end was run alone at 0.18 ns with several settings (scratch runs of the front-end bench's supply deck, tt, schematic). Each crossing is given against the run at trtol 1 and reltol 1e-6. The swing column is the mean over time points, which the bench used before.

| trtol | reltol | CPU | Crossing A | Crossing B | Reference A | Reference B | Swing, mean over points |
|---|---|---|---|---|---|---|---|
| 1 | 1e-6 | 65.2 s | 0 | 0 | 0 | 0 | 0.667520 V |
| 1 | 1e-5 | 60.8 s | +0.09 ps | +0.01 ps | +0.10 ps | +0.03 ps | 0.666430 V |
| 3 | 1e-5 | 37.5 s | +0.02 ps | +0.02 ps | +0.12 ps | +0.05 ps | 0.666091 V |
| 1 | 1e-4 | 38.4 s | -0.42 ps | -0.22 ps | -0.28 ps | -0.16 ps | 0.665769 V |
| 3 | 1e-4 | 32.4 s | -0.66 ps | -0.29 ps | -0.26 ps | -0.15 ps | 0.665584 V |

The whole front end now runs at trtol 3 and reltol 1e-4, at about half the CPU of the setting before. Its crossings lie within 0.7 ps of the reference, and halving its step moved the drive errors by up to 0.35 ps at tt, against 0.02 ps at reltol 1e-5 (front-end bench, tt, schematic). The rows that read these crossings have margins of nanoseconds (crossing, walk) or are missed by more than 19 ps (drive shift, effective supply). The comparator delay search keeps trtol 1 and reltol 1e-5, because its flips at tt moved by up to 0.06 ps at trtol 3 and reltol 1e-5 (scratch runs of its deck, tt, schematic), twice its bracket, and its curvature figures need that resolution.

The mean swing over time points moved by 0.3% with the setting, because the points crowd around the drivers' edges. Weighted by time, the swing was 0.665088 V in all five runs. The swing is now averaged over time, which removes the grid from swing_shift.

### 3.3 Walk and supply runs

The walk first sets the target at 100 ps before and after each predicted effective crossing. The trials at ±300 ps run only if that pair does not bracket a side's flip, and they then run with the inner pair as before. The walk and the supply bench's runs carry no ideal-rail reference filters, which only the drive shift rows use.

## 4. Result

The following table gives the CPU of each corner (front-end bench and front-end supply bench, schematic). The first column comes from the clean-clone run of ae83aa6, with every bench of the run sharing the machine, and the second from runs of the single bench at each corner.

| Run | ae83aa6 | Now |
|---|---|---|
| tt, whole front end, four conditions | 259 s | 136 s |
| tt, comparator delay, ten searches | 502 s | 104 s |
| tt, walk | 253 s | 57 s |
| tt, corner bench | 1,015 s | 297 s |
| ss, corner bench | 828 s | 295 s |
| ff, corner bench | 763 s | 277 s |
| tt, four supply samples | 747 s | 370 s |

Every row keeps its verdict at every corner. The figures of the rows that the step check and the searches bear on are compared in the following table.

| Figure | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| eff_curvature_a_ps | 7.549 | 7.562 | 8.338 | 8.334 | 7.767 | 7.774 |
| eff_curvature_b_ps | 7.551 | 7.561 | 8.341 | 8.335 | 7.781 | 7.748 |
| eff_offset_a_ns | 0.25808 | 0.25817 | 0.39802 | 0.39794 | 0.12781 | 0.12761 |
| eff_offset_b_ns | 0.25814 | 0.25856 | 0.39831 | 0.39827 | 0.12774 | 0.12766 |
| drive_shift_a_ps | 77.81 | 77.49 | 72.86 | 72.86 | 52.30 | 52.40 |
| drive_shift_b_ps | 62.38 | 62.02 | 59.90 | 59.91 | 39.59 | 39.48 |
| step_ratio | 0.160 | 0.062 | 0.178 | 0.021 | 0.089 | 0.138 |

The curvature figures move by a few hundredths of a picosecond between runs whose searches take their trials in another order, which is about the search's bracket.

On the mismatch samples swing_shift now reads 0.00009% to 0.116%, against 0.0025% to 0.123% before, since the mean over points had added a share of the grid. The effective supply figures moved by up to 4.7 ps. Most of that comes from the searches themselves. On a mismatch sample a flip found through another sequence of trials moved by up to 3.5 ps (sample 3, filter B, 1.71 V), and the 1.89 V search of sample 1 read 122.5 ps with a window of ±100 ps and 124.4 ps with ±200 ps, both at reltol 1e-5. These rows are missed by far more.

## 5. Still open

The searches on mismatch samples scatter by a few picoseconds, which no row counts yet.
