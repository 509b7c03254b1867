# Settling run wandering over three codes

## 1. Failure

In the loop bench's run at tt with the in-lock chain (schematic, commit 615d3d8, settling deck at 0.5 ns, trtol 1 and ngspice's default reltol) both settling runs reached gear 1 after five A updates and held codes 645 to 648. The run started 8 codes below held its last 8 A updates within 646 to 648 (settled code 646.75), but the run started 8 codes above wandered over 645 to 648 in its last 8, a span of 3 against 2, so settling_ok was 0 and the in-lock run was not started. The two runs' means (646.5 and 646.75) agreed within a quarter of a code. The stand-in's fit ended 11.2 ps from the transistor path after three rounds, against 5 ps. Each settling run cost 1527 and 1540 CPU s, 37 CPU s a simulated µs.

## 2. Cause

At the default reltol the settling deck is not accurate enough for its own loop. Fixed-code runs of the stand-in's path deck at tt put the crossing-to-target time of drive cycles 2 to 4 within 4.5 ps of each other at 0.5 ns and the default reltol, and 3.6 ps from a run at 0.18 ns and reltol 1e-4; at reltol 1e-4 they lay within 0.2 ps at 0.5 ns and 0.15 ps from the 0.18 ns run, for 43 against 36 CPU s a simulated µs (throwaway cost runs of the loop decks, tt, schematic). The filter crossing is a zero of a differential signal of a few mV a ns riding near 0.9 V, so the default relative tolerance of the node voltages alone is worth tens of ps there, and the fit rounds could not settle within 5 ps on such a deck.

## 3. Fix

The stand-in's fit runs, the settling runs and the relock run are integrated at reltol 1e-4 with the 0.5 ns step and trtol 1. The first drive cycle after the operating point still puts the crossing-to-target time about 280 ps from the later ones in that deck, so every figure is read from the second cycle on.
