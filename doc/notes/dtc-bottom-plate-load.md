# Wire estimate on the bottom plates bent the code weights

## 1. Failure

With the bottom-plate wire loads estimated as 1 fF for bits 0 to 3 and 3 fF for bits 4 and 5, the weight per unit capacitor came out 10% lower for bit 0 than for bit 5 (scratch transient at fixed codes, tt, schematic).

## 2. Cause

A switched-off unit still loads the ramp through its bottom-plate capacitance in series. That residue was a larger share of a small bit than of a large one, because the wire estimate did not scale with the number of units.

## 3. Fix

Each bottom-plate net carries 1 fF per unit (Cw_bottom0 is 1 fF, Cw_bottom5 32 fF), which is also closer to an array where every unit has its own strap. The per-unit weights then agree within 1% (same deck). Any later layout estimate or extraction of these nets must keep the load proportional to the bit weight, or the DNL at the major carries will grow.
