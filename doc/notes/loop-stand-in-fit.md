# Settling deck fitted on the wrong time

## What failed
At tt, before the blocks of the current main branch were merged, a settling
run started 8 codes above the predicted code settled at fine code 624.25
(limit cycle 623 to 626), 24 codes above the prediction, while an in-lock run
on transistors started at the predicted code stepped down on each of its
five A updates.

## Cause
The stand-in's selector offset was fitted so that the target edge fell as
far after filter A's drive edge d0 as in the transistor target-path run.
The lock point is set by the time from filter A's crossing to the target
edge, and the crossing after d0 depends on all four drive edges. With the
transistor divider the settled crossing came 152.17 ns after d0, with the
stand-in's exact quadrature 151.82 ns, so the fitted settling deck locked
about 0.35 ns (over 20 codes) away from the transistor deck.

## Fix
The selector offset is now fitted on the crossing-to-target time of the
settled drive cycle, and the lock code is predicted from the transistor
deck's own filter crossing moved by the front-end run's effective offset,
rather than from the front-end run's crossing, whose drive comes from ideal
sources through kit inverters.
