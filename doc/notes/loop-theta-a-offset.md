# Target path placed by its nominal offset

## 1. Failure

With the probe-code path run removed, the loop bench places theta_a from A's effective crossing and the path's nominal offset of 5.8 ns. In the clean-clone run of ae83aa6 (schematic) the path run at that code met A's crossing 10.4, 16.9 and 10.9 codes away at tt, ss and ff (theta_a_error_codes), and the predicted code moved to 684.4, 582.1 and 696.9 from 645.4 and 448.4 at tt and ss before. Halving the step moved the crossing-to-target time 7.07, 4.57 and 2.32 ps against 3.74, 3.48 and 3.83 ps, so loop_timing was met at ff, missed at tt and missed at ss, where the three-run chain at trtol 1 had met it with 2.27 ps.

## 2. Cause

The path's delay beyond its code differs by corner and is not the 5.8 ns constant, so the runs are not at the code where the settling runs hold theta_a. The target then sits 0.72 to 1.18 ns (70 ps a code) from A's crossing, where the sampler's kickback and the filter's slope are not those of lock.

## 3. Fix

A probe run of the target path now places theta_a. It follows the front-end
run, at the code that A's effective crossing and a path offset of 6.6 ns
give, and is integrated at trtol 7 and ngspice's default reltol for two
drive cycles. theta_a is the probe's code moved by the difference between
A's effective crossing and the probe's second-cycle target delay after d0,
in code times. The probe's own filter crossing does not enter, because
fixed-code runs of the same deck have put it 158.82 ns or 160.92 ns after
d0 at tt (see the note "Target-path figures depend on the ring's start"). The pair's runs
end 40 ns after the later of the probe's second-cycle target edge and A's
crossing, moved by the code change, and the divider starts from a set state,
so clk_drv first rises near 0.1 µs instead of up to 0.39 µs.

The table below gives the loop bench runs with the probe (schematic) beside
the sign-off run of ae83aa6.

| Figure                                   | tt, ae83aa6 | tt, probe | ss, ae83aa6 | ss, probe | ff, ae83aa6 | ff, probe |
|------------------------------------------|-------------|-----------|-------------|-----------|-------------|-----------|
| probe code                               |             | 2186      |             | 2938      |             | 1527      |
| theta_a                                  | 2197        | 2185      | 2950        | 2942      | 1538        | 1539      |
| theta_a's distance from A's crossing (codes) | -10.4   | -0.75     | -16.9       | 1.70      | -10.9       | -11.6     |
| move on halving the step (ps)            | 7.07        | 4.45      | 4.57        | 2.89      | 2.32        | 9.39      |
| quarter of a fine step (ps)              | 3.74        | 3.74      | 3.48        | 3.48      | 3.83        | 3.83      |
| loop_timing                              | missed      | missed    | missed      | met       | met         | missed    |
| predicted lock code                      | 684.4       | 639.5     | 582.1       | 488.5     | 696.9       | 699.8     |
| end of the path pair (ns)                | 2629        | 1990      | 2629        | 2051      | 2629        | 1928      |
| CPU of the probe (s)                     |             | 320       |             | 315       |             | 938       |
| CPU of the pair at 0.18 and 0.09 ns (s)  | 1207, 1278  | 753, 806  | 1190, 1241  | 780, 817  | 1158, 1244  | 697, 759  |
| CPU of the bench (s)                     | 3323        | 2486      | 3235        | 2485      | 3722        | 3184      |

The machine was less loaded in the runs with the probe, whose front-end runs
took 389, 408 and 321 CPU s against 558, 576 and 584 s in the sign-off run.
At ff the probe's code and theta_a lie on either side of a selector step
(dtc_code 55 and 3), where the target delay jumped by about 0.8 ns more than
the 12 code times, so theta_a stayed 11.6 codes from A's crossing. At ff the
halving move rose to 9.39 ps, and at tt it still exceeds its limit (see the
note "Halving move of the target path within the path's own scatter").

## 4. Probe dropped again for the settling chain

The probe run was taken out when the settling pair joined the sign-off run, because it held the chain back by 5.5, 5.3 and 17.8 minutes of wall time (329, 316 and 1065 CPU s at tt, ss and ff in the clean-clone run of b20e758) before anything else could start. theta_a is again A's effective crossing less 6.6 ns in code times. From that run's probe figures it then lies about 1.75, 5.7 and 12 codes from A's crossing at tt, ss and ff, against 0.75, 1.7 and 11.6 codes with the probe, so at ff the probe gained nothing. The pair, the stand-in's fit, the settling runs and the in-lock run all hold the same theta_a, so the proof of lock is made at one code. The loop then locks where A's crossing has moved onto that target, which shifts the lock frequency from 28 MHz by up to 0.47% and the lock code by up to about 55 fine codes (the printed prediction follows it).
