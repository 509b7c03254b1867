# Band bench on the ring's real loads

## 1. Failure

With the divider, selector and output buffer as the ring's loads, one corner of the band bench ran past 15 minutes, because it timed every band at three temperatures on the transistor ring. The same bench had used a 0.7 ns step, which moves the DCO's frequency by about 950 ppm.

## 2. Cause

A ring run with its real loads costs about 100 CPU seconds a simulated microsecond at tt at a 0.18 ns step, and each transient also pays for an operating point of the loads. The ring's control current, by contrast, is set by the DAC alone and comes from an operating point in well under a second.

## 3. Fix

The bench separates the two. Operating points give the control current at every code that the band plan needs. Ring runs give frequency against control current, three runs at -40 °C and three at 85 °C (the target current and 12% either side), fitted as a parabola in ln f against ln I, and one run near 28 MHz at 27 °C, where only the target current is needed. Each run starts with stage 0 held apart for its operating point (an .ic on op0 and on0), because from the symmetric operating point the ring with its stronger keepers took 170 ns to start at ss and -40 °C. It counts one period after three settling cycles, since the period settles by about a factor of 8 a cycle once the ring runs (tt and ss, schematic), which leaves some 40 ppm against margins kept in percent of a band. The two middle runs are repeated at 0.09 ns and each shifts its curve, and the bench fails if that moves a figure by more than a tenth of its margin.

The CPU time of each run (band bench, schematic) is given below. The first three rows count two cycles after four settling cycles, the last two rows one period after three. The bench's limit of 30 minutes is sized on ff with room for a loaded machine.

| Corner | Ring runs at 0.18 ns (probe and seven) | Two runs at 0.09 ns | Operating points | Whole bench |
|---|---|---|---|---|
| tt | 651 s | 240 s | 21 s | 15.2 min |
| ss | 521 s | 180 s | 33 s | 12.3 min |
| ff | 824 s | 253 s | 55 s | 18.9 min |
| tt, one period after three | 468 s | 187 s | 30 s | 11.4 min |
| ff, one period after three | 483 s | 167 s | 39 s | 11.5 min |

The shorter count moved hold_margin_pct from 1.74 to 1.71 % at ff and from 1.08 to 1.06 % at tt, and the highest fine_step_ppm at ff from 86.1 to 86.35 ppm. That is more than the roughly 40 ppm that one settling cycle fewer should leave, so part of the move may come from the period count itself. Every band row is still met with a wide margin. The runs are single-corner runs of the band bench without the mismatch samples, on the schematic.
