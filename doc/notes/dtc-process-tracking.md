# Full scale of the replica across process corners

## 1. Failure

At the current that gives 28 MHz at each corner, the full scale over T_DCO/8 spans 85% to 119% at tt, 113% to 160% at ss and 67% to 92% at ff over the gain trim (dtc bench, tt, ss and ff, schematic). The trim needed lies at gain 56 at tt, but 35 codes below the range at ss and 38 codes above it at ff, so the calibration cannot succeed at ss or ff.

## 2. Cause

Not yet established. The mirror ratios from idtc to the replica's starve current do not depend on the corner, and the code units hold the ring node's kinds. The leading suspect is the kick described in the note on the bias kick: the replica's starve bias rests between edges and is pulled by about 45 mV during its own transition at tt, while the ring's bias sits at the steady offset of kicks 4.5 ns apart. At tt, decoupling the bias with 10 pF lengthened the full scale by 16% (scratch transients, tt, schematic), so the kick is of the size of the spread, and its share follows the starve overdrive and the swing of vp, which both move with the corner.

## 3. Next steps

The replica needs a starve bias that its own transition does not move, either by a bleed that keeps vp and vn near their levels in the running ring or by a bias buffer fast against the 5 ns transition. The spread must then be measured again before the trim range is set.
