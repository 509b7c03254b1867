# Effective crossing not settled in the first drive cycles

## 1. Failure

On the first front end (standard-threshold preamplifier and sampler pairs), the supply bench's crossing search at 1.71 V gave decisions that no single threshold explained. At tt, A decided 1 at a target delay of 145.666 ns after the source edge in the seventh drive cycle, and 0 at every delay up to 145.854 ns from the fifteenth cycle on, where a later search settled at 146.126 ns. At ff the same happened with a decision in the seventh cycle and the confirmation probe 15 ps above the last bracket (supply bench crossing runs at 0.18 ns, tt and ff at 27 °C, schematic). The filter crossings themselves were steady within 2 ps from the second cycle on.

At 1.71 V and tt, A's effective crossing lay about 6 ns and B's about 10 ns before their filter crossings (same runs). B's lay outside the first search span of -10 ns, which was widened to -16 ns.

## 2. Cause

The comparator's decision threshold drifts by up to about 0.5 ns over the first 10 to 15 µs after start, while the filters have already settled. This agrees with the sampler input pair sitting below threshold and deciding late in its evaluation phase, so that its decision follows slow changes of its bias and common mode. A bisection that takes one early decision near the flip then closes on a wrong bracket.

## 3. Fix

The search now ends with one probe 15 ps below and one 15 ps above its last bracket, at the end of the run, and a disagreeing decision more than 5 ps from the fewest-disagreement threshold fails the run, so a misled bracket is never reported as a crossing. The lasting fix belongs to the front end, whose revision moves both pairs to low-threshold devices. If early drift remains there, the search needs more settling cycles before its first probe.
