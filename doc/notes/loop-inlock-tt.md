# In-lock run at tt after two preset cycles

## 1. Run

The in-lock run, its half-step twin and the relock run were run at tt through the loop bench's own functions (in_lock, lock_checks, settling) from a throwaway driver, preset from the two settling runs of the loop bench's run of commit 615d3d8 (settling deck at ngspice's default reltol, which wandered over three codes in one run, see the note on the settling run's wander). Their rounded mean gave lock code 647, with band 9, theta_a 2185 and phase_b 2004 (schematic). The uncertainty of a decision was 22.4 ps (front-end walk step 1 ps, halving move 4.45 ps, fixed-code scatter 6.9 ps, offset against trtol 1 10 ps).

The following table gives the A updates of the in-lock run.

| A update | Code after | Decision | Crossing to target (ps) | Judged |
|---|---|---|---|---|
| 0 | 646 | 0 | 104.3 | yes, agrees |
| 1 | 647 | 1 | 270.2 | no |
| 2 | 646 | 0 | 232.7 | no |
| 3 | 647 | 1 | 270.8 | no |
| 4 | 646 | 0 | 231.1 | no |

Every check of the in-lock run passed: 32 DCO edges and one target edge in each of the ten drive cycles, A updates in even cycles only, each by one code in its decision's sense, the first reversal at the second update with every code after it within one code of the turn, and a threshold of 251.4 ps fitted to the decisions, 26.6 ps from the front-end bench's effective offset of 224.8 ps. The twin over the first three drive cycles at 0.09 ns made the same two decisions, and its crossing-to-target times lay within 9.9 ps of the run's. Over the last eight drive cycles the loop drew 1.142 mW, its strongest sideband was -45.4 dBc at 875/4 kHz, the period deviated by 34.0 ps peak to peak and the output ran at 28.023 MHz. The relock run, preset 24 codes (0.2%) above the lock code with the gear held at 1, stepped down one code an update and stayed within one code of 647 after 23 A updates.

| Run | CPU (s) | CPU a simulated µs (s) |
|---|---|---|
| in-lock, 13.3 µs | 5196 | 391 |
| twin, 5.3 µs at 0.09 ns | 2404 | 454 |
| relock, 75 µs on the settling deck at the default reltol | 2888 | 38 |

## 2. Open points

The first judged A cycle still put the crossing-to-target time about 130 ps below the later ones, a rest of filter A's start from the operating point; its decision agreed with the waveform. In the limit cycle the crossing-to-target time stepped by about 38 ps between codes 646 and 647 instead of the fine step's 15 ps, and phase_b alternated between 2003 and 2004 with it. The settling runs at reltol 1e-4 of the run of commit a59ad75 (tt) held limit cycles 649/650 and 651/652 with phase_b at 2003/2004 and 2004/2005, two codes of A for one code of B, so A's decision follows B's code (see settling-ss-drift in signoff/pending). The in-lock run costs about 87 CPU minutes at tt against 45, so it runs from `make loop` and not in the sign-off run; `make loop` with the final bench code was not run.
