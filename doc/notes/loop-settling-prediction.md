# Settled code above the predicted code

## What failed
In the make loop run at tt (schematic, trtol 1), the two settling runs on the
fitted stand-in started 8 codes either side of the predicted code 645.4 and
held codes 649.25 and 650.5 from their 7th and 8th A update on. They agree
with each other within 1.25 codes, but lie 3.9 and 5.1 codes above the
prediction, outside the ±2 codes that the proof of lock needs, so
settling_ok was 0. The stand-in had been fitted to the transistor target path
within 3.4 ps in two rounds.

## Cause
The stand-in was fitted at the probe code, while the settling runs hold
filter A's target at theta_a, two codes away. In the sign-off run of 61877de
at tt the transistor path moved its crossing-to-target time by about 140 ps
more than the nominal two code times between the probe and theta_a (365 ps
at theta_a against the 225 ps aimed at), because the selector and DTC steps
there are not the nominal 70 ps. The prediction uses the transistor run at
theta_a, and the stand-in, whose selector steps are nominal, carried the
probe's fit to theta_a. Five codes are about 75 ps of crossing-to-target
time, so this is of the right order. The target path's half-step move of
20 ps adds to it.

## Fix
The stand-in is now fitted at theta_a against the transistor path run there.
It did not close the gap. In the make loop runs of commit c88b6b1
(schematic) the fit at theta_a ended at -1.1 ps at tt, and the settling runs
held 652.25 and 652.75, 7 codes above the prediction of 645.4. At ss the fit
ended at 33 ps and neither run held its code (see the note on settling at
ss); the ff runs are described in the same note.

## Still open
The in-lock runs of the same make loop run put the transistor loop's lock
point near 654 (see the note on the in-lock runs), with decisions flipping
where the target edge meets filter A's crossing moved by the front-end run's
offset to within about 25 ps. The offset is therefore not the cause, and the
settling runs, not the prediction, follow the transistor deck. The
prediction rests on the path runs, which last 2.3 drive cycles and are read
in their second cycle, while their first cycle puts A's crossing 760 ps away
from the second. A residue of about 120 ps of that start in the second cycle
would explain the gap. Path runs long enough to show their crossing settled
are the next trial.
