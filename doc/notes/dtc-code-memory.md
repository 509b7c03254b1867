# DTC edge remembered the previous cycle's code

## 1. Failure

In a DTC-only deck at tt (bias, DAC, kit inverters, 40 fF load, an edge every 1.1429 µs, the code changed half-way), a code-9 edge came 118 ps late after code 19 and 130 ps late after code 20, against code 9 held. The first edge after the operating point came 272 ps late. Halving the step moved each by under 0.2 ps. In the loop this made A's crossing follow B's code: the settling runs held A two codes apart for one code of B, the ss run from below wandered while phase_b walked, and the settled code lay 5 to 7 codes above the static-code prediction. The DTC bench had timed every point from its operating point, so its INL (0.93 step at tt), trim room (-76%) and tracking (1.77%) carried the same error.

## 2. Cause

The ramp-side bottom plate of each unit was switched to vss by an nMOS. A unit switched off at the code change starts near 0 V and floats. The falling ramp pushes the plate below vss until the switch's junction conducts, and the unit then loads the ramp like an on unit, about 6.5 ps each. At an operating point every off plate sits at 0 V.

## 3. Fix

The ramp-side switches MUn0 to MUn5 and MUnc are pMOS (W 4, L 0.15, same multiplicity) to the DTC's rail, gated by the inverted bit. An on unit's plate is held at the rail, and an off unit's plate floats near it, so the falling ramp pulls it down only to about 0.4 V and no junction conducts. The cp-side switches stay nMOS to vss.

The DTC bench now times every point as the loop drives the DTC. Each chain is one transient from the operating point with one edge a drive cycle, the code changed at 180°, and the first two edges are never read. The step is held to 0.18 ns from 0.5 ns before each edge to the end of its window by breakpoints, and the idle rest of the cycle runs at up to 5 ns (see the note on the bench's timing).

Clean-clone sign-off run of 7cfb075 (DTC bench, schematic, reltol 1e-6): an edge whose code alternated with another lay at most 2.79, 2.78 and 2.27 ps from the same code held at tt, ss and ff (code 31 against 32 at tt, 2.41 ps for code 0 against 63), the first edge after the operating point lay 0.008, 0.010 and 0.103 ps from the next, and the INL was 0.121, 0.219 and 0.058 step. Before the fix the bench timed each point from its operating point and gave INL 0.93, 0.89 and 0.66 step (clean-clone run of 73f10e4).

## 4. Residue

About 0.09 ps remains for each freshly-off unit, because an off plate that was held at the rail one cycle earlier starts higher than one that has floated for many cycles. Holding the off plate as well would remove the residue and the unit's step with it, because the unit would then load the ramp in both states.
