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
Not isolated. Five codes are about 75 ps of crossing-to-target time. The
candidates, each of that order, are the target path's half-step move of
20 ps, the 2.1 ns spread of A's crossing between two starts of the same path
deck (see the note on the ring's start), and the effective offset, which the
front-end run measures with a target edge from a kit inverter rather than
from the DTC.

## Fix
None yet. The bench reports settling_ok and both settled codes, and the
in-lock runs start from the settled code as the method requires.
