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
one code moves it by about 15 ps. The DCO period rose from 35.01 ns to
35.33 ns over the run while the fine code moved by five: the fine DAC's gate
line was still settling from the deck's operating point, which had the
codes at zero (see the note on the DAC's slow start).

## Fix
The closed-loop deck holds the preset's codes through its operating point.
The in-lock runs are to be repeated from that start.
