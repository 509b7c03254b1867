# In-lock run at tt in the sign-off run

## 1. Run

The clean-clone run of f00e39e ran the in-lock run at tt in the sign-off run (schematic). Its reference code was the prediction 638 (637.97), with theta_a 2161, B's reference code 1977 from the crossings, band 9 and gain 68. The run was preset 4 codes above at fine code 642 and B 2 codes above at 1979, in gear 1, with two preset cycles and ten drive cycles at 0.09 ns, trtol 7 and reltol 1e-4. A decision was judged where its margin from its channel's fitted threshold exceeded 1.9 ps of fixed-code scatter and a 1 ps walk step, with the start's rest (4.3 ps for A, 0.2 ps for B) added in each channel's first cycle.

The following table gives the decisions of the run.

| Cycle | Channel | Code | Decision | Crossing to target (ps) | Margin (ps) | Uncertainty (ps) | Judged, agrees |
|---|---|---|---|---|---|---|---|
| 0 | A | 642 | 0 | 167.6 | -61.1 | 7.2 | yes, yes |
| 1 | B | 1979 | 1 | 347.2 | 152.8 | 3.1 | yes, yes |
| 2 | A | 641 | 0 | 192.8 | -35.9 | 2.9 | yes, yes |
| 3 | B | 1978 | 1 | 300.1 | 105.7 | 2.9 | yes, yes |
| 4 | A | 640 | 0 | 215.0 | -13.7 | 2.9 | yes, yes |
| 5 | B | 1977 | 1 | 273.4 | 79.0 | 2.9 | yes, yes |
| 6 | A | 639 | 1 | 239.9 | 11.3 | 2.9 | yes, yes |
| 7 | B | 1976 | 0 | 115.5 | -79.0 | 2.9 | yes, yes |
| 8 | A | 640 | 0 | 217.4 | -11.3 | 2.9 | yes, yes |
| 9 | B | 1977 | 1 | 276.9 | 82.5 | 2.9 | yes, yes |

Every check passed and loop.locked was 1. All ten decisions were judged and agreed. A's code stepped down by one an update, turned at the fourth update and held a 639/640 limit cycle, whose centre lies 2.0 codes from the settled code of 637.5. A's threshold of 228.7 ps lay 3.9 ps from the front-end bench's effective offset (12.1 ps with the common terms), and the twin over the first three drive cycles at 0.045 ns made the same decisions. A's crossing-to-target time stepped by 22 to 25 ps a code, against the fine step's 15 ps.

Over the last eight drive cycles the loop drew 1.145 mW, the output ran at 28.026 MHz, and the strongest sideband was -24.0 dBc at 875/8 kHz with 745.5 ps of period deviation. Those cycles hold the approach from code 641 to 639, so they are not a locked window (see signoff/pending, spur). The relock run on the settling deck, preset 24 codes (0.2%) above the reference with the gear held at 1, returned within one code of its 637.5 limit cycle after 26 A updates.

| Run | CPU (s) | CPU a simulated µs (s) |
|---|---|---|
| in-lock, 13.3 µs | 2192 | 164.9 |
| twin, 5.3 µs at 0.045 ns | 1214 | 229.4 |
| relock, 75 µs on the settling deck | 1147 | 15.2 |
