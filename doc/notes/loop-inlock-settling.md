# In-lock run still settling from its start

## What failed
The two in-lock runs of the make loop bench at tt (schematic, trtol 1,
0.18 ns, preset from the settled code 650, theta_a 2187) took 4331 and
4358 CPU seconds (362 CPU s a simulated µs). The run 6 codes above stepped
toward the settled code on each of its first four A updates, and every
decision agreed with the waveform. The run at the settled code decided 0 on
all five A updates and stepped from 650 to 645, so it showed no limit cycle
(lock_limit_cycle = 0). Its margins against filter A's crossing moved by the
front-end run's offset were -4.16, -2.78, -2.44, -2.13 and -1.85 ns.

## Cause
The margin shrinks by about 0.3 ns every A update after the first, while
one code moves it by about 15 ps, so filter A's crossing is still settling
from the run's start over all ten drive cycles. This is the same slow
transient that puts A's crossing 2.1 ns apart in two starts of one path deck
(see the note on the ring's start). Its node has not been found.

## Fix
None yet. The in-lock runs need a start in which the front end has settled,
or the slow mode must be found and removed in the circuit.
