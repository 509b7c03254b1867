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
None for the crossing yet. The front-end run, which settles the filters for
three drive cycles before it searches, put A's filter crossing at 158.84 ns,
15 ps from the loop bench's run, so the bench's prediction stands at tt.

Fixed-code runs of the path deck of commit 1dedf10 at tt (schematic, band 9,
fine 636, code 2187, trtol 7, 0.18 ns) put A's second-cycle crossing at
160.92 ns after d0 at reltol 1e-4, 2e-4 and 3e-4 and at the default reltol,
and repeated it within 1 ps in cycles 3 and 4. The filter difference lay
about 6.7 mV below that of the sign-off run from 150 ns after d0 on, before
that cycle's target edge. The loop bench's path run at code 2185 and reltol
1e-4 put the crossing at 158.82 ns, with its first clk_drv rise at 74.75 ns.
The same deck file run outside the bench, with and without OMP_NUM_THREADS=1,
put it at 160.93 ns, with the first rise at 73.46 ns, and so did the same
deck with a 2.057 µs stop. The first cycles differed by 2.15 ns already. The
deck therefore settles in one of two states within its first drive cycle,
set by the process's environment rather than by the deck, and the state
that agrees with the front-end run (158.8 ns) is not forced.

## Divider start
At the operating point ph0 is low, and the ripple outputs, the Johnson
slaves and the retiming slaves of luzrc_div32 float. At tt the Johnson pair
sat at 0.89 V and all four drive outputs were low, so the first clk_drv rise
came only after the pair had resolved. The path deck now sets these nodes by
.ic (DIVIDER_START of the loop deck), so that the first ph0 rise ripples
through the counter and the second one raises clk_drv. The table below
compares the first clk_drv rise with and without that start (schematic).

| Corner | Plain operating point                     | Divider start                  |
|--------|-------------------------------------------|--------------------------------|
| tt     | 378.9 ns (code 2187, reltol 1e-4)         | 74.3 ns (code 2187, reltol 1e-4) |
| ss     | 329 ns (sign-off run of ae83aa6, code 2950) | 101.7 ns (code 2187, default reltol) |
| ff     | 88 ns (sign-off run of ae83aa6, code 1538)  | 41.8 ns (code 2187, default reltol) |

At tt and reltol 1e-4 the second drive cycle's figures moved by less than
the deck's own scatter: A's crossing by 0.5 ps (160.9252 to 160.9247 ns
after d0) and the target's delay after d0 by 5.1 ps (159.2046 to
159.1995 ns), against 7.7 ps of cycle-to-cycle scatter of that delay. The
path runs therefore end about 0.3 µs earlier at tt and ss. The closed-loop
deck still starts from the plain operating point.
