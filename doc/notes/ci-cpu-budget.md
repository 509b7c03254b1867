# CPU of the sign-off run

## 1. Failure

The clean-clone run of .ci/run is held to 60 minutes of wall time and 250 CPU minutes on 8 cores. Of three recorded runs the last two met the wall time, and none met the CPU. Each was a clean clone with an empty HOME on 8 cores, timed by /usr/bin/time around .ci/run (schematic).

| Commit | Wall time | CPU (user and system) | Verdict | Largest bench a corner |
|---|---|---|---|---|
| 61eb12a | 104 min | 557 min (three other ngspice runs on the machine) | SIGNOFF FAIL, DTC at ff over its limit | loop, 3795 to 4876 s |
| ae83aa6 | 58.3 min | 437 min | SIGNOFF OPEN, 35 of 61 items | loop, 3235 to 3722 s |
| 3adce02 | 51.1 min | 322 min | SIGNOFF OPEN, 36 of 61 items | loop, 2880 to 3854 s |
| 53ffa7c (the bench code of 3adce02) | 49.6 min | 317 min | SIGNOFF OPEN, 36 of 61 items | loop, 2903 to 3637 s |
| 2b35eb9 (settling pair added, probe taken out) | 67.5 min | 456 min | SIGNOFF OPEN, 36 of 63 items | loop, 6071 to 6649 s |

The run of 53ffa7c spent its CPU as the next table gives, in seconds, as the benches printed it.

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| loop | 2903 | 2915 | 3637 | 9454 |
| ring | 959 | 972 | 934 | 2864 |
| selector | 796 | 795 | 543 | 2134 |
| dtc | 566 | 529 | 548 | 1644 |
| frontend, with 4 supply samples at tt | 419 + 433 | 328 | 335 | 1515 |
| band, with 24 carry samples at tt | 337 + 289 | 312 | 440 | 1378 |

## 2. Cause

Two timing runs at tolerances tighter than ngspice's default set a floor under the total. The loop bench's target-path pair runs at trtol 7 and reltol 1e-4 over two drive cycles, because its halving check must resolve a quarter of a fine step (3.5 to 3.8 ps); at the default reltol the same deck scatters by 14 to 59 ps from cycle to cycle. The pair took 1253 to 1758 CPU s a corner, 78 minutes over the three corners, and its probe run at the default reltol another 32 minutes (1127 s at ff alone). The selector deck runs its window at reltol 1e-4 and trtol 1 at both steps; trtol 7 cost 34% less but moved the mismatch, spread and quadrature by 0.6 to 0.9 ps, which as an offset puts the mismatch step check over its limit (doc/notes/divsel-bench-tolerance.md). Those runs alone take 146 CPU minutes, and the ring's start-up runs, whose rows count cycles in fixed windows, another 21.

## 3. Fix

Not met after three recorded runs. Each run cut the bench CPU without easing a row, limit, corner, sample count or halving check: the DTC's band from operating points and its fine code by a secant, ring runs from held states with windows sized at 28 MHz, front-end searches started near earlier results, band ring runs ended 4.25 periods after release, and the loop's path pair ended after its second drive cycle with the divider started from a set state. What remains needs a cheaper target-path deck (fewer devices in the DTC's unit loads and the DAC's unit array) or a timing check that a default-tolerance run can resolve; ci-budget stays in signoff/pending with the figures of the run of 53ffa7c.

## 4. Settling pair in the sign-off run

With the settling pair in the sign-off run, the run is judged against the 90 minutes of wall time and about 680 CPU minutes set for the whole chain. The clean-clone run of 2b35eb9 met both (67.5 and 456 minutes), while each corner's loop bench (6071 to 6649 CPU s) was over its 90 CPU minutes and the in-lock run, at 391 CPU s a simulated µs, still does not fit.

## 5. Supply and regulator benches in the sign-off run

The clean-clone run of efe25bc, the first with the supply bench (three runs at a time at each corner) and the regulator bench in it, took 76.0 minutes of wall time and 489 CPU minutes. Up to 13 ngspice runs shared the 8 cores while the loop chains ran, so the chain at tt reached its in-lock run only 30 minutes in and ended at 59 minutes.

The next clean-clone run (a1eb4f7) ran every command bench but the loop under nice, so that the loop chains would keep their cores. It failed after 89.1 minutes and 562 CPU minutes: the ring bench at tt and ss did not finish within its 30 minutes, because nice starved it while nine loop runs held the cores, and the loop chain at tt still ended 68 minutes in, later than without nice, since the loop chains alone hold more runs than there are cores. nice was taken out again. The DTC bench's limit stays at 80 minutes, because it starts about 27 minutes into the run and took up to 40 minutes beside the loop chains.
