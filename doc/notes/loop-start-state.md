# Target-path figures depend on the ring's start

## What failed
Two runs of the same target-path deck (tt, schematic, band 9, fine 636,
code 2197, trtol 1, 0.18 ns) put filter A's crossing 2.1 ns apart in the
second drive cycle: 158.82 ns after d0 in the loop bench's own run and
160.92 ns in a run of the same deck outside the bench. The target edge's
delay after d0 agreed within 35 ps.

## Cause
The ring starts from the symmetric operating point, and the time at which it
leaves it depends on the run's numerical details (the first output edge came
at 39.4 ns in one run and 30.5 ns in the other). The first drive cycle after
the start is uneven (i high for 349 ns instead of 571 ns in the run outside
the bench). Filter A's differential output
differed by about 7 mV from the first cycle's d0 onwards and still by about
6.6 mV in the second cycle, which is 2 ns at the crossing's slope of about
3.3 mV/ns. The slow part of this transient has not been traced to a node.

A start from a fixed differential pattern on the ring nodes (as the ring
bench uses) was tried on the same deck. It made the divider's first d0 rise
a whole drive cycle later, so the 2.3-cycle run held only one drive cycle
and the bench could not read it.

## Fix
None yet. The front-end run, which settles the filters for three drive
cycles before it searches, put A's filter crossing at 158.84 ns, 15 ps from
the loop bench's run, so the bench's prediction stands at tt. The path runs
need enough cycles to show their crossing settled (a repeat of the
crossing over the last two cycles), which adds about 40% to their cost.
