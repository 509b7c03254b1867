# Settling deck stalls with KLU

## What failed
With `.option klu`, the settling deck (fitted ring, divider and selector,
transistor DTC and front end, co-simulated logic) made no visible progress in
ten CPU minutes on 1 µs at tt. The same deck with the default solver took
12 s for that microsecond, and about 9 CPU s a simulated microsecond over
six drive cycles.

## Cause
Not found. The stand-in's behavioural sources and its XSPICE integrator are
the only elements that the transistor decks lack, and the transistor
closed-loop deck with KLU runs normally (139 CPU s a simulated microsecond
at tt).

## Fix
Only the transistor decks set `.option klu`. The settling runs use the
default solver with trap integration.
