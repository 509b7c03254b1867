# Ring phase error not resolved at the default trtol

## What failed
The ring bench's phase-spacing run at a 0.05 ns step and its repeat at
0.025 ns gave a worst phase error of 4.68 ps and 3.67 ps at tt (sign-off run
of 4ec2e2c, schematic), a move of about 1 ps against a tenth of the 5.3 ps
margin to the 10 ps row. The row ring_phase_step failed at tt and ff.

## Cause
Both runs used ngspice's default trtol of 7, so the time points around each
phase edge were set by the truncation-error control, not by the step cap,
and halving the cap moved them only in part.

## Fix
The ring bench integrates at trtol 1. The same two decks at trtol 1 outside
the bench gave 3.82 ps and 3.49 ps at tt, a move of 0.33 ps, for about 11%
more time points. In the sign-off run of the bench (commit 61877de) the moves
were 0.68 ps at tt (4.17 to 3.49 ps, share 0.117), 1.06 ps at ss (4.63 to
3.57 ps, share 0.197) and 0.06 ps at ff (share 0.009), so the row is still
missed at tt and ss and stands in signoff/pending. A finer step for the
phase runs is the next trial.
