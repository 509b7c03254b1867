# DTC linearity on the regulated rail

## 1. Failure

On vdtc (1.60 V from luzrc_ldo) the DTC's INL is 0.214, 0.244 and 0.157 step at tt, ss and ff against 0.15 (DTC bench, signoff sim, schematic, each code timed after a code half the range away). On vdd the first trim gave 0.121, 0.219 and 0.058 step (clean-clone sign-off run of 7cfb075).

## 2. Cause

The transfer is a smooth bow, with no step at the binary carries. At tt the step falls from about 70.5 ps at the low codes to 68.4 ps at the high codes, and the delay in mid-range lies 0.21 step above the end-point line. The step at the carry 31 to 32 is 69.8 ps. The ss sweep has the same shape. Each added unit therefore adds less delay as the ramp gets longer, and the bow grows as the rail drops. The likely cause is the starve devices of the code stage, which have less headroom at 1.60 V than at 1.8 V. This was not isolated by a separate run.

A change of the unit weights does not remove it. A cubic fit of the measured tt and ss sweeps, with the 32-unit and 16-unit groups scaled by -8% to +8%, kept the INL at its unscaled value of 0.20 and 0.23 step (offline calculation on the bench's sweep).

## 3. Fix

Not made. A code stage whose starve current does not depend on the ramp node, for example a cascoded starve source, or a higher rail would address the bow. Neither has been tried.
