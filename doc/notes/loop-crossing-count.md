# Filter A's difference crosses zero three times a drive cycle

## What failed
With the front end of the current main branch (buffered drivers), the first
loop bench run at tt stopped in its target-path run: the difference of
filter A's outputs rose through zero three times in each drive cycle
(about 286 ns before d0, 160 ns after d0 and 286 ns after d0), and the bench
required exactly one rising crossing a cycle.

## Cause
The differential output dips through zero near the quadrature drive edges
as well as at its main crossing. Only the crossing after d0 is the one that
the sampler's decision compares with the target edge.

## Fix
The loop bench takes A's crossing as the first rising zero crossing after
d0 in each drive cycle, as the front-end run does. In the settled cycle of
the path run it then lies 158.85 ns after d0, where the front-end run puts
the filter's crossing (158.84 ns).
