# Halving move of the target path within the path's own scatter

## 1. Failure

In the loop bench run at ff with the probe (schematic, theta_a 1539, trtol 7,
reltol 1e-4), halving the step moved the crossing-to-target time by 9.39 ps
against a quarter of a fine step of 3.83 ps, so loop_timing was missed. The
sign-off run of ae83aa6 had met it there with 2.32 ps at code 1538.

## 2. Cause

A's crossing moved by 0.14 ps between the two runs and the target's delay
after d0 by 9.25 ps. At trtol 7 and reltol 1e-4 that delay scatters by
7.7 ps from one drive cycle to the next in a fixed-code run at tt (code
2187, see the note "Integration of the target-path deck"), so the
move of a single cycle between two runs is a draw from that scatter. The
halving moves of the runs with the probe (4.45, 2.89 and 9.39 ps at tt, ss
and ff) and of the sign-off run of ae83aa6 (7.07, 4.57 and 2.32 ps) lie
within it. The check adds the 0.3 ps of the earlier fixed-code runs
(PATH_SCATTER), which understates the scatter at this setting.

## 3. Fix

The check now adds the 6.9 ps crossing-to-target scatter measured on the
present deck (PATH_SCATTER), so loop_timing is missed at every corner until
the path runs go at a setting whose scatter lies well below a quarter of a
fine step. In the earlier fixed-code runs trtol 1 at reltol 1e-4 gave
0.8 ps at 1120 CPU s a simulated µs, about 1.7 times the cost of the present
pair, which the bench's CPU budget does not hold; it has not been measured
near theta_a on the present deck.
