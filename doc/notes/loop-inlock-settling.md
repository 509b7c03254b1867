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
In the make loop run of commit c88b6b1 at tt (schematic, 4596 and 4684 CPU
seconds, 384 CPU s a simulated µs) the DCO period then held 35.654 to
35.672 ns over the whole run. The table gives the fine code after each A
update and the margin of its decision against filter A's crossing moved by
the 225 ps effective offset.

| Run | Codes after each update | Margins (ps) |
|---|---|---|
| at the settled code, from 652 | 651, 652, 653, 654, 653 | -845, 63, 37, 14, -10 |
| 6 codes above, from 658 | 657, 656, 655, 656, 655 | -932, -39, 6, 25, 1.5 |

Every decision whose margin exceeded the 36 ps uncertainty agreed with the
waveform. Both runs end in a limit cycle between 653 and 656, one to three
codes above the settled codes 652.25 and 652.75. The bench still reports
locked = 0. The run at the settled code steps up three codes before it
alternates, and the run above reaches the limit cycle after two steps
instead of four.

## Still open
The first update of each run decides against a margin of about -0.9 ns,
because filter A's first crossing after the operating point comes about
0.8 ns late (the drive rails and filters start from a static drive). A
second preset cycle before the first update would keep that decision out of
the proof, at about 7 CPU minutes a run.
