# The fine DAC's gate line settles over tens of microseconds

## What failed
The in-lock runs at tt (schematic, trtol 1, 0.18 ns) showed the DCO period
rising from 35.01 ns to 35.33 ns over 11 µs, smoothly and not in steps with
the fine code, so the run at the settled code stepped down on every A update
(see the note on the in-lock run's settling). The same deck with fixed codes
from its operating point held 35.7146 ns to within 0.2 ps a period over 4 µs
with and without the front end, and the DCO alone held 35.67 ns at band 9,
fine 650 over 8 µs.

## Cause
The closed-loop deck solved its operating point with the logic's outputs at
zero, and the logic puts out the preset's codes 100 ps later. A run of the
DCO alone with its codes stepped from zero to band 9, fine 650 at 100 ps
reproduced the drift (34.95 ns at 0.3 µs to 35.21 ns at 7 µs), with the fine
DAC's unit gate line vfn moving from 0.5404 V to 0.5360 V and still moving
at 0.5 mV a microsecond. That line carries the gates of 1048 units of
2.5 µm by 20 µm, about 420 pF, on a diode of 25 units fed with about 1 µA,
a time constant near 15 µs. When hundreds of units switch on, the change in
their channel charge pulls the line by several millivolts.

## Fix
The closed-loop deck now holds each analog control bit at the preset's code
until 1 ns, so the operating point has the DAC at the preset code, and the
bench fails if the logic's codes at the release differ from the preset's.
A 0.5 µs run of the in-lock deck at tt then showed 35.66 to 35.68 ns from the
third period on. This matches a product that is presetting, calibrating and
locking over milliseconds, long after the line has settled.

## Still open
The slow line itself stays in the circuit: after a large code change (a
preset, a band change) the DCO frequency creeps for some 50 µs. The fix in
the circuit is a lower impedance on vfn (a buffered gate line or a larger
reference diode) or smaller units; each costs supply current or matching,
and neither has been tried. It is listed in signoff/pending as dac-settling.
