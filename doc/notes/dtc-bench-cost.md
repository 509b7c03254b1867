# Cost of the DTC bench

## 1. Failure

In the clean-clone run of ae83aa6 the DTC bench took 1,196, 1,091 and 1,245 CPU seconds at tt, ss and ff, against 480 s a corner. Its ring runs and their repeat at half the step took 568 s to 690 s of it.

## 2. Cause

The ring periods at -40, 27 and 85 °C were counted from the symmetric operating point over 0.45 µs a temperature, and the same run was repeated at 0.09 ns. The band probe and the secant counted two cycles after four, over windows sized for 18 MHz and 20 MHz. The half-step repeat covered ten sampled codes and the frozen trim at every temperature, whatever set each figure.

## 3. Fix

The bench now runs one ngspice process at a time, as follows.

- The ring runs start from a held state. The probe starts from the DCO testbench's held stage 0, and every later ring run from the ring nodes taken at a falling edge of op2 in the run before it. One period is counted after three cycles, and each window ends 10% after the last counted edge is expected at 28 MHz.
- The 27 °C period comes from the secant's two codes, interpolated at the chosen code, so the full-step ring run covers only -40 °C and 85 °C.
- The code sweep and the frozen trim run in one process. At 27 °C the frozen trim reuses the sweep's own codes 0 and 63, and each point ends 10% plus 0.5 ns after the delay expected from the trim ends.
- Only what sets each figure is repeated at 0.09 ns: the INL code with codes 0 and 63, the frozen points at 27 °C and at the temperatures that set tracking_pct, trim_step_ps and trim_room_pct, the trim ends when the needed trim sets the room, and the ring at 27 °C and at the temperatures that set tracking_pct and trim_room_pct.
- A half-step ring run at -40 °C or 85 °C starts from the whole state of the full-step run at the same temperature, ring and bias nodes, and counts after one cycle. The bias nodes are held only at the temperature and code they were taken at, because a 27 °C state held at 85 °C gave a first period 35% short and was still 6% short in the fourth cycle.
- The ring runs use KLU, which gave the same periods to 0.1 ps at 12% less CPU than the default solver.

The state was first taken at a falling edge of op0. With op0, and so the divider's clock, held at mid-rail, the operating point failed gmin and source stepping at tt and fell back to a transient operating point, and one ring run of two points took over 360 s (dtc bench, tt, schematic). Taken a quarter period later, at a falling edge of op2, op0 rests at a rail, and the same runs took 20 s to 30 s a point (scratch transients, tt, schematic).

The settling measured from each start is given in the table below (scratch transients at ff, band 1 and fine code 438, 0.18 ns, schematic, with the state taken at an edge of op0). The figures are the error of each cycle's period against the settled period.

| Start | Temperature | Cycle 2 | Cycle 3 | Cycle 4 | Unit |
|---|---|---|---|---|---|
| held stage 0 | -40 °C | -16,400 | -2,760 | -400 | ppm |
| held stage 0 | 85 °C | -27,000 | -6,310 | -1,320 | ppm |
| ring nodes at 27 °C | -40 °C | 140 | 14 | 3 | ppm |
| ring nodes at 27 °C | 85 °C | -1,000 to -2,300 | -170 to -470 | -33 to -94 | ppm |
| ring and bias nodes at the same temperature | 27 °C | 17 | 11 | 6 | ppm |

Every ring run prints the change of its counted period against the cycle before it, and the bench prints the largest as ring_settle_ppm, which bounds the settling error of every period it uses.

The DTC points stay at reltol 1e-5 and trtol 7, chosen on twelve codes at gain 119 at ff (27 °C, 0.18 ns, schematic) against reltol 3e-6. The offset is the move of a delay from reltol 3e-6, and the step scatter is the spread of that move between adjacent codes.

| reltol | CPU for 12 points | Offset | Step scatter | Unit |
|---|---|---|---|---|
| 3e-6 | 60.0 | 0 | 0 | s, ps |
| 1e-5 | 46.1 | -1.3 to -4.2 | 0.25 rms, 0.5 at most | s, ps |
| 2e-5 | 41.7 | -3.4 to -10.6 | 1.0 rms, 2.9 at most | s, ps |
| 1e-5, trtol 14 | 39.1 | -3.2 to -9.6 | 0.33 rms, 0.7 at most | s, ps |

At 1e-5 the mean step lies 0.04 ps (0.06%) below the reference, and the offset grows with the code, so it cancels in the ratios of the tracking figure and in the trim step. At 2e-5 the 2.9 ps error of one end point moves the trim step by 0.37 ps, beyond a tenth of its margin at ss (0.22 ps). KLU and an earlier edge (1 ns instead of 5 ns) saved nothing on the DTC deck, and ending each point after its target edge saved 4%, because the CPU goes into the edge itself.

The CPU time of each run at ff is given below, in seconds, for the clean-clone run of ae83aa6 and for the present bench (signoff sim, dtc bench, ff, schematic, on a loaded machine).

| Run | ae83aa6 | Now |
|---|---|---|
| Operating points of every band, and the probe | 77 | 9 and 30 |
| Secant, two fine codes | 126 | 55 |
| Ring periods, 0.18 ns | 302 | 80 |
| Trim ends, 0.18 ns | 23 | 13 |
| Code sweep and frozen trim, 0.18 ns | 210 | 220 |
| Ring periods, 0.09 ns | 388 | 35 and 17 |
| Trim ends, 0.09 ns | 22 | |
| Points that set each figure, 0.09 ns | 98 | 27 |
| Whole bench | 1,245 | 486 |

The same code sweep took 243 s in an earlier run of the present bench, so the load on the machine moves a run by about 10%, and the bench lies within about 10% of its 480 s budget. At tt the bench took 456 s and at ss 406 s, of which the code sweep took 204 s and 179 s (signoff sim, dtc bench, tt and ss, schematic). The code sweep is now the largest run. Its 75 points cost about 3 s each, nearly all of it in the edge at reltol 1e-5.

The row figures at ff are compared in the table below.

| Figure | ae83aa6 | Now | Unit |
|---|---|---|---|
| inl_step | 0.631 | 0.631 | step |
| trim_room_pct | -49.9 | -49.0 | % |
| trim_step_ps | 8.83 | 8.83 | ps |
| tracking_pct | 2.25 | 2.22 | % |
| halving_ok | 1 | 1 | |

The tracking figure and the trim room moved with the ring periods. The 85 °C period is now counted from a held state, 36.335 ns against 36.345 ns from the symmetric start, and the 27 °C period is interpolated on the secant, 0.008% shorter than the ring run gave. The 85 °C period of the half-step run, which starts from the whole state at 85 °C, lies 0.017% above it, and the bench printed a settling bound (ring_settle_ppm) of 563 ppm.

## 4. Regulated rail and wider trim

With luzrc_ldo in every deck and the fixed-delay row added, the bench took 1,499, 1,608 and 1,665 CPU s at tt, ss and ff against 480 s (signoff sim, dtc bench, schematic). The CPU time of each run is given below in seconds.

| Run | tt | ss |
|---|---|---|
| Operating points of every band, and the probe | 3.5 and 13.2 | 3.8 and 12.2 |
| Secant, two fine codes | 24.3 | 21.3 |
| idtc operating points | 7.4 | 8.0 |
| Ring periods, 0.18 ns | 22.4 | 19.4 |
| Trim ends, 0.18 ns | 55.0 | 53.1 |
| Code sweep, frozen trim and code memory, 0.18 ns | 834.6 | 805.4 |
| Fixed delay at 1.71 V and 1.89 V, 0.18 ns | 21.5 and 26.1 | 47.4 and 47.1 |
| Ring periods, 0.09 ns | 18.1 and 13.0 | 10.2 and 15.6 |
| Points that set each figure, 0.09 ns | 352.4 | 447.4 |
| Code tails at 0.18 ns for the INL repeat | 55.6 | 59.9 |
| Fixed delay at 1.71 V and 1.89 V, 0.09 ns | 25.7 and 25.7 | 30.2 and 26.6 |

The DTC edges set the cost. A chain of four edges at tt took 22 to 24 CPU s (hand-run deck on an ideal 1.60 V rail, gain 200, codes 0 and 31, schematic), with 5,981 accepted and 1,206 rejected time points. Each drive cycle takes about 700 accepted points in the timed window, 540 after the selector edge falls, 240 at the code change and about 250 in the rest of the cycle, so reltol 1e-6 rather than the step bound sets the density. Fine marks at twice the spacing changed the CPU by 3%, and a 0.18 ns bound over the whole run instead of the marks cost 2.2 times as much. The code sweep alone holds 69 edges, about 400 s, so a bench that times every code once and repeats what sets each figure at half the step cannot meet 480 s at this reltol. The row stays open.
