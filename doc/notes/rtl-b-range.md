# Stuck B while tracking went unflagged

With dec_b stuck at 1 after lock, phase_b fell from 2101 to 99 within 4,004 drive cycles and θ_A from 2068 to its clamp at 1953, while locked stayed 1 and no STATUS bit was set (Icarus, RTL, behavioural decision model, calibration skipped). A θ_A move of 115 codes is 4.5% of frequency by calculation at k = 0.98 rad.

The target path clamped u to p5's fitted range without reporting it, and nothing else looked at the B reading once tracking.

The target path now reports a clamped u. In TRACK it sets the new STATUS bit b_range and withholds locked while θ_A comes from the polynomial. In the same testbench b_range was set and locked cleared 1,099 drive cycles after B stuck at 1 and 588 drive cycles after B stuck at 0. Lock returned about 1,020 drive cycles after B recovered, with b_range still set. With target_override the flag was set and locked held. A stuck B is caught only once its average leaves the fitted range, so θ_A can move across the whole range before locked clears.
