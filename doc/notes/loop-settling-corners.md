# Settling runs at ss and ff

## What failed
In the make loop runs of commit c88b6b1 (schematic) the stand-in's fit at
theta_a ended at 33.2 ps at ss and 16.6 ps at ff after three rounds, against
5 ps. At ss neither settling run held its code for 8 A updates within a span
of 4. Both reached codes 459 to 462 after about ten updates and then moved
down by about half a code for each code that phase_b moved, ending at 456
and 457, while the prediction was 448.4. At ff both runs held their codes,
576.75 and 577.25, which agree with each other but lie 17 codes below the
prediction of 594.3. At tt they lay 7 codes above it (see the note on the
settled code above the prediction).

## Cause
The fit rounds run at the settling deck's 0.5 ns step. At ss a change of
22 ps in the selector offset moved the stand-in's crossing-to-target time by
59 ps, so the rounds cannot settle within 5 ps. The drift of the settled
code with phase_b has not been traced. The behavioural ring in these runs
does not see the DTC's current, so the coupling must come through the
front end (both samplers are clocked by every target edge) or through the
logic.

## Fix
None yet. The fit and the settling runs need a finer step, which at
0.18 ns costs about three times their 30 CPU minutes, and the coupling from
phase_b to the A decision must be found.

## Fit at reltol 1e-4

With the fit rounds and the settling runs at reltol 1e-4 and the same 0.5 ns step, the clean-clone run of 2b35eb9 (schematic) fitted the stand-in within 1.12, -0.14 and -4.21 ps of the transistor path at tt, ss and ff, and both settling runs held their codes at tt (649.5, 651.5) and ff (579.5, 579.5). At ss the run from above held 475.75 and the run from below wandered over 475 to 478 while phase_b walked from 2903 to 2888, so the coupling from phase_b to the A decision is still open (settling-ss-drift in signoff/pending).
