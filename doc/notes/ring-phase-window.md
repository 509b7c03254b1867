# Ring phase runs on four cycles

## 1. Design

The phase error, the ring frequency and the DCO power come from four whole cycles (two pairs) of the phase run at 0.025 ns, after five cycles of settling from the differential kick. The half-step run at 0.0125 ns starts from the state in which the phase run ends, settles for two cycles and measures the next four. Both runs are sized in cycles of the period that the operating-point release measures, which runs first, so the slow corner simulates the same number of cycles as the fast one. The saved state reaches the half-step run as an .ic on every node voltage except the source nodes and the kit devices' internal body nodes, which ngspice refuses in .ic.

## 2. Settling after the kick

The next table gives the error of the ph0 to ph1 spacing against T/8 in successive cycles after the kick, from the 0.025 ns phase runs of the clean-clone run of ae83aa6 (schematic). The bench measures cycles 6 to 9.

| Cycle | tt (ps) | ss (ps) | ff (ps) |
|-------|---------|---------|---------|
| 1     | 138.42  | 129.58  | 124.17  |
| 2     | 29.36   | 23.15   | 29.41   |
| 3     | 7.15    | 4.84    | 7.63    |
| 4     | 5.63    | 6.25    | 5.61    |
| 5     | 2.35    | 1.71    | 2.89    |
| 6     | 4.73    | 4.90    | 4.44    |
| 7     | 2.26    | 2.40    | 3.12    |
| 8     | 4.73    | 4.85    | 4.43    |
| 9     | 2.25    | 2.13    | 3.03    |
| 10    | 4.73    | 5.38    | 4.43    |

The spacing alternates because the divider loads ph0 differently on alternate cycles. From the sixth cycle on, each of the two values repeats within 0.3 ps at tt and ff and within 0.6 ps at ss. On the same records, the phase error over cycles 6 to 9 is 3.492, 3.569 and 3.753 ps at tt, ss and ff, against 3.49, 3.57 and 3.754 ps over the former window of 0.2 to 0.45 µs.

A single pair is not enough. The half-step run at tt scatters by up to 1.4 ps from one cycle to the next of the same parity, so on one pair its phase error ranged from 3.30 to 4.30 ps over that record, and on the pair that the bench would measure the step share is 0.115. Over two pairs it ranged from 3.79 to 4.03 ps.

## 3. Half-step start

A run started from the saved state is on its own cycle at once. In scratch runs of the ring decks at ss (schematic), a continuation at 0.025 ns read 1.97 and 4.86 ps in its first two cycles, against 1.94 and 4.85 ps in the last cycles of the phase run that saved the state. A continuation at 0.0125 ns read 2.11 and 5.09 ps, and its later cycles scattered as the half-step run from the kick does (5.44, 2.08, 5.30 and 1.66 ps in the clean-clone run of ae83aa6). At ff the first cycle at 0.0125 ns read 4.53 ps, against 4.48 ps in the settled cycles of the half-step run from the kick.

## 4. Integration

The next table gives the Newton iterations of one ring cycle and the spread of the ph0 to ph1 spacing between cycles of the same parity, on a settled ring at ff unless a corner is named (scratch runs, schematic).

| Step      | trtol | reltol  | Iterations a cycle | Spread                    |
|-----------|-------|---------|--------------------|---------------------------|
| 0.025 ns  | 1     | 1e-3    | 3157               | 0.3 ps                    |
| 0.025 ns  | 7     | 1e-4    | 3314               | 0.55 ps                   |
| 0.025 ns  | 1     | 1e-4    | 4286               | 0.05 ps                   |
| 0.0125 ns | 1     | 1e-3    | 5735               | 0.03 ps, 1.4 ps at tt     |
| 0.0125 ns | 7     | 1e-4    | 5838               | 0.01 ps                   |
| 0.0125 ns | 1     | 1e-4    | 6610               | 7 ps at ss                |

Reltol 1e-4 does not remove the scatter on this deck. At trtol 1 it made the 0.0125 ns run at ss scatter by up to 7 ps, and at trtol 7 it left 0.55 ps at 0.025 ns, so both phase runs stay at trtol 1 and the default reltol and average two pairs of cycles. The releases at 0.18 ns also cost the least at trtol 1, with 1934 iterations a cycle against 2466 at trtol 7 and 2289 at trtol 7 with reltol 1e-4, because at trtol 7 each time point took about twice the iterations.

## 5. Results

The next table gives the phase figures and the bench CPU from single-corner runs of the ring bench with these windows (schematic). The start-up counts are unchanged from the clean-clone run of ae83aa6, in which the bench took 1362, 1236 and 1435 CPU s at tt, ss and ff.

| Corner | Phase error | Half step | Share  | Power     | Bench CPU |
|--------|-------------|-----------|--------|-----------|-----------|
| tt     | 3.492 ps    | 3.918 ps  | 0.0655 | 0.4097 mW | 613 s     |
| ss     | 3.569 ps    | 3.696 ps  | 0.0198 | 0.3241 mW | 718 s     |
| ff     | 3.753 ps    | 3.557 ps  | 0.0314 | 0.5325 mW | 751 s     |
