# Selector bench tolerance and cost

## 1. Failure

The selector bench takes 530 to 790 CPU seconds a corner, against 380 s left for it in the 420 s that the sign-off run allows the selector, comparator and preamplifier decks together. The deck runs its window twice, at the 0.18 ns step and at half of it, with reltol 1e-4 and trtol 1.

## 2. Cause

The run is not limited by its step cap. At 0.18 ns the window of 1.235 µs would need about 6,900 points, but the coarse run takes 32,220 time points (25,094 accepted), because every ring phase, divider output and code source places edges and breakpoints in it. A looser trtol takes fewer points, but it moves the figures.

## 3. Measurement

Both settings were run by signoff sim at ff on the schematic. The trtol 1 run reproduced the sign-off figures of ae83aa6 to every printed digit. The table below gives each run's CPU time from ngspice's own transient time and the figures of the coarse run.

| Setting              | Coarse run | Half-step run | Time points, coarse | Time points, half step | phase_mismatch_ps | code_spread_ps | quadrature_error_ps |
|----------------------|------------|---------------|---------------------|------------------------|-------------------|----------------|---------------------|
| reltol 1e-4, trtol 1 | 377 s      | 409 s         | 32,220              | 37,661                 | 1.0713            | 1.0668         | 10.352              |
| reltol 1e-4, trtol 7 | 206 s      | 311 s         | 18,343              | 24,527                 | 1.6660            | 1.6964         | 9.4263              |

A later run of the trtol 1 deck took the same time points in 253 s and 281 s, because the machine's load changes CPU times by up to half. The time points are the firmer measure. At trtol 7 the pair of runs took 39 % fewer time points and 34 % less CPU, but its figures lay 0.59 ps, 0.63 ps and 0.93 ps from those at trtol 1. Counted in the step check as an offset from the tighter reference, the mismatch offset alone would put mismatch_step_ratio near 1.9 at ff, over its limit of 1. The deck therefore stays at trtol 1.

## 4. Result

The deck now writes each transient's CPU time, and the bench prints cpu_coarse_s, cpu_half_s and their sum cpu_s beside its figures. The bench stays over its share of the sign-off budget until the window or the number of runs changes.
