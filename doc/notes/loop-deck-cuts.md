# Cuts of the in-lock deck and its integration setting

## 1. Runs

Each figure below comes from decks built by luzrc/loopdeck.py on the schematic netlists at tt (1.8 V, 27 °C), run in ngspice on one thread, four at a time on the same machine with nothing else running beside them. The closed-loop runs start from band 9, fine code 675, theta_a 2168, phase_b 1986 and gain 68 in gear 1, and run two drive cycles at trtol 7, reltol 1e-4 and a 0.18 ns maximum step. The fixed-code path runs hold fine code 671 and theta_a 2168 for 5.3 drive cycles, and the crossing-to-target time is read in cycles 2 to 5.

## 2. Cost of the cuts

The following table gives the closed-loop deck's CPU a simulated µs, each cut beside a run of the present deck started with it.

| Deck | CPU a simulated µs (s) | Present deck beside it (s) |
|---|---|---|
| code inverters as XSPICE DAC bridges, 81 ps ramps | 147.8 | 181.3 |
| kit inverters with their equal pairs merged as m=2 | 140.4 | 143.5 |

The XSPICE bridges save 18%, but they drive the code bits from an ideal source. In the fixed-code path deck the same change (each bit a DC source at its rail) moved the crossing-to-target time of the steady cycles from 229.2 to 230.2 ps to 212.1 to 220.5 ps. That is a 14 ps shift and an 8.4 ps spread, against 1.0 ps with the kit inverters, so the bridges are not used. The merged pairs are the same devices and save 2%, and every loop deck uses them (spice/kit_inv2_merged.spice). One preset cycle is not used either, because the first drive cycle after the operating point put A's crossing 1.2 ns late (crossing-to-target -1002 ps against 230 ps in the later cycles).

## 3. Integration setting

The next table gives the fixed-code path runs on the merged deck at reltol 1e-4.

| Setting | Crossing to target, cycles 2 to 5 (ps) | Spread (ps) | CPU a simulated µs (s) |
|---|---|---|---|
| trtol 7, 0.18 ns | 230.6, 216.5, 230.7, 230.7 | 14.2 | 123.6 |
| trtol 5, 0.18 ns | 224.5, 234.6, 223.3, 224.8 | 11.3 | 139.7 |
| trtol 3, 0.18 ns | 234.7, 236.6, 236.2, 237.2 | 2.5 | 165.6 |
| trtol 1, 0.18 ns | 241.8, 240.9, 242.0, 241.4 | 1.1 | 220.0 |
| trtol 7, 0.09 ns | 241.1, 243.0, 241.2, 241.8 | 1.9 | 134.2 |

At 0.18 ns the accepted step follows trtol, and at trtol 5 and 7 single cycles jump by 10 to 14 ps. At 0.09 ns the step limit holds the step below trtol's choice, so trtol 7 there scatters by 1.9 ps and lies 0.3 ps from the mean of trtol 1 at 0.18 ns, for 8% more CPU than trtol 7 at 0.18 ns. The path pair and the in-lock run therefore run at 0.09 ns and trtol 7 (their twins at 0.045 ns), and the bench counts 1.9 ps of fixed-code scatter and 0.3 ps of offset. In the clean-clone run of f00e39e the in-lock run at that setting cost 164.9 CPU s a simulated µs at tt (2192 s for 13.3 µs) and its twin at 0.045 ns 229.4 s, with the rest of CI sharing the machine.
