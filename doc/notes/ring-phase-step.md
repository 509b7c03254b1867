# Ring phase error step check

## 1. Failure

The ring bench's phase-spacing run at a 0.05 ns step and its repeat at
0.025 ns gave a worst phase error of 4.68 ps and 3.67 ps at tt at ngspice's
default trtol of 7 (sign-off run of 4ec2e2c, schematic). With both runs at
trtol 1 the sign-off run of 61877de still read the moves in the next table,
against a tenth of the margin to the 10 ps row.

| Corner | 0.05 ns | 0.025 ns | Share |
|--------|---------|----------|-------|
| tt     | 4.17 ps | 3.49 ps  | 0.117 |
| ss     | 4.63 ps | 3.57 ps  | 0.197 |
| ff     | 3.70 ps | 3.75 ps  | 0.009 |

## 2. Cause

The worst spacing is always the one after ph0, which carries the divider and
the output buffer and is late by 3.5 to 4.5 ps. In the 0.05 ns runs that
spacing wandered by up to 1 ps from one cycle to the next (2.9, 4.8, 3.0,
5.2 ps at tt), while at 0.025 ns it repeated to 0.01 ps on alternate cycles
(2.26 and 4.73 ps). Averaging six cycles (four at ss) did not remove that
scatter, so the 0.05 ns figure was still numerical.

Part of it is read-out. Each crossing is interpolated linearly between the
two time points around vdd/2. A cubic through the six points around each
ph0 crossing moved it by up to 1.1 ps at 0.05 ns (ss and ff), 0.3 ps at
0.025 ns and 0.1 ps at 0.0125 ns (records of the runs in this note).

## 3. Trials

### 3.1 Finer step pair

The bench's two phase decks were rerun outside the sign-off tool with its
.spiceinit (ngbehavior hsa, one thread), on the corner header and cell
netlist kept with the sign-off run of 61877de. That netlist holds an earlier
fine DAC than the present one, so these runs study the step and not the
circuit (scratch runs, schematic). A step pair of 0.025 and 0.0125 ns at
trtol 1 and the default reltol gave the figures in the next table. The
0.025 ns records at ss and ff are those of the sign-off run, and the tt run
repeated its 3.491 ps exactly.

| Corner | 0.025 ns | 0.0125 ns | Share | CPU at 0.025 ns | CPU at 0.0125 ns |
|--------|----------|-----------|-------|-----------------|------------------|
| tt     | 3.491 ps | 3.840 ps  | 0.054 | 336 s           | 542 s            |
| ss     | 3.569 ps | 3.622 ps  | 0.008 | 262 s           | 584 s            |
| ff     | 3.754 ps | 3.543 ps  | 0.034 | 310 s           | 538 s            |

At ff the 0.0125 ns run is as clean as the 0.025 ns run (ring period 23114
and 23119 ps on alternate cycles in both). At tt and ss the 0.0125 ns run is
the noisier one. Its period scatters by about 10 ps at tt against a clean
two-cycle pattern at 0.025 ns, and its frequency is 490 ppm above the
0.025 ns run's. The finer step is then limited by the default reltol of
1e-3, the effect that the front-end decks met, and not by the step. The
figure still moves by well under a tenth of its margin.

### 3.2 Tighter reltol

Phase runs at reltol 1e-5 were not run. The step pair of section 3.1 already
meets the row, and reltol 1e-4 with trtol 1 cost two to four times the CPU
on the whole-loop deck (Tool notes, section 2). At that cost the 0.0125 ns
run alone would take most of the bench's 45 minutes at ff.

### 3.3 Read-out

The phases are single-ended CMOS outputs and the selector takes their rising
edges, so they are read at vdd/2, interpolated linearly between time points.
Read at the zero of ph(k) minus ph(k+4), a rising and a falling edge are
mixed, and the figure (7.4 ps at tt and 17.2 ps at ss at 0.025 ns) reports
rise and fall skew rather than spacing. The spacings are averaged over whole
pairs of cycles in the 0.2 to 0.45 µs window, which holds six at tt, four at
ss and ten at ff. At 0.025 ns the paired spacings repeat to 0.3 ps or better,
so a longer window would add CPU and little accuracy. The read-out was left
as it is.

## 4. Fix

The phase runs take a 0.025 ns step and are checked against 0.0125 ns at
trtol 1. The next table gives the figures on the present netlist (schematic).

| Corner | 0.025 ns | 0.0125 ns | Share  | Bench CPU | Run                      |
|--------|----------|-----------|--------|-----------|--------------------------|
| tt     | 3.419 ps | 3.756 ps  | 0.0511 | 1286 s    | sign-off run of b42e973  |
| ss     | 3.610 ps | 3.454 ps  | 0.0245 | 1241 s    | sign-off run of b42e973  |
| ff     | 3.484 ps | 3.436 ps  | 0.0073 | 1323 s    | sign-off run of b42e973  |

The 0.0125 ns run takes 520 to 572 s of each corner's CPU. The slowest
corner, ff, takes 22 CPU minutes, inside the bench's limit of 45 minutes.
