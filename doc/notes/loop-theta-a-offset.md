# Target path placed by its nominal offset

## 1. Failure

With the probe-code path run removed, the loop bench places theta_a from A's effective crossing and the path's nominal offset of 5.8 ns. In the clean-clone run of ae83aa6 (schematic) the path run at that code met A's crossing 10.4, 16.9 and 10.9 codes away at tt, ss and ff (theta_a_error_codes), and the predicted code moved to 684.4, 582.1 and 696.9 from 645.4 and 448.4 at tt and ss before. Halving the step moved the crossing-to-target time 7.07, 4.57 and 2.32 ps against 3.74, 3.48 and 3.83 ps, so loop_timing was met at ff, missed at tt and missed at ss, where the three-run chain at trtol 1 had met it with 2.27 ps.

## 2. Cause

The path's delay beyond its code differs by corner and is not the 5.8 ns constant, so the runs are not at the code where the settling runs hold theta_a. The target then sits 0.72 to 1.18 ns (70 ps a code) from A's crossing, where the sampler's kickback and the filter's slope are not those of lock.

## 3. Fix

Not made yet. A short probe run at ngspice's default reltol (about 176 CPU s a simulated µs at tt) can set theta_a before the pair at reltol 1e-4, at about 8 CPU minutes a corner. The two path runs at reltol 1e-4 cost 1158 to 1278 CPU s each in that run.
