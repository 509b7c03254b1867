# Sampler decisions that no single threshold explained

## 1. Failure

On the first front end (standard-threshold preamplifier and sampler pairs), the supply bench's crossing search at 1.71 V gave decisions that no single threshold explained. At tt, A decided 1 at a target delay of 145.666 ns after the source edge in the seventh drive cycle, and 0 at every delay up to 145.854 ns from the fifteenth cycle on, where a later search settled at 146.126 ns. At ff the same happened with a decision in the seventh cycle and the confirmation probe 15 ps above the last bracket (supply bench crossing runs at 0.18 ns, tt and ff at 27 °C, schematic). The filter crossings themselves were steady within 2 ps from the second cycle on.

At 1.71 V and tt, A's effective crossing lay about 6 ns and B's about 10 ns before their filter crossings (same runs). B's lay outside the first search span of -10 ns, which was widened to -16 ns.

## 2. Cause

These runs used ngspice's default trtol of 7. At that setting the StrongARM's regeneration of about 50 ps gets two or three time points, and its decision can follow the integration error rather than its input, which the front-end work found on its own decks. A decision then depends on which other events share its time steps, so one early decision near the flip closed the bisection on a wrong bracket.

## 3. Fix

The crossing deck runs at trtol = 1. The search also ends with one probe 15 ps below and one 15 ps above its last bracket, at the end of the run, and a disagreeing decision more than 5 ps from the fewest-disagreement threshold fails the run, so a misled bracket is never reported as a crossing. The first front end was not run again at trtol = 1.
