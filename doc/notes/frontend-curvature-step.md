# Comparator delay curvature against the step check

## 1. Failure

The comparator delay (target edge at the sampler against the filter's zero crossing) rises from 204 ps at -40 °C to 295 ps at 85 °C at tt. After the line through -30 °C and 40 °C is removed, 10.0 ps (A) and 7.7 ps (B) are left at 85 °C, against the 10 ps row. Halving the delay search's 0.05 ns step moves these figures by 1.1 ps and 1.6 ps, more than a tenth of their margin, so the frontend_step row fails (7.2 at ss, 1333 at tt, where A has no margin left) (front-end bench, tt and ss, schematic).

## 2. Cause

Most of the delay is the preamplifier's output time constant, whose CMFB resistors and load capacitances change with temperature, and the sampler's aperture. Each delay point moves by about 1 ps between the two steps, while the curvature is a difference of such points.

## 3. Fix

The move on halving came from the simulator's relative tolerance and the search's read-out, not from the step, and is treated in the note "Front-end step check". At reltol 1e-5 the curvature reads 7.55 ps for both filters at tt, and halving the step moves it by 0.04 ps at most (front-end bench, tt, schematic). The 10.0 ps above carried about 2.5 ps of that error.
