# A against B over supply, piece by piece

## 1. Failure

Between 1.71 V and 1.89 V at tt the supply bench moved A's effective crossing by -26.7 ps and B's by +17.0 ps, 44 ps apart against the 20 ps that the supply allocation gives A against B (supply bench, tt, 27 °C, schematic). The front-end rows that bound it were missed as well: drive_shift_a and drive_shift_b by 77 ps and 62 ps against 20 ps, and effective_supply_a, effective_supply_b and effective_supply_difference on mismatch samples by 125 ps, 259 ps and 251 ps against 50 ps, 50 ps and 20 ps.

## 2. Method

The front end was measured at 1.71 V and 1.89 V, tt, 27 °C, in the deck of the front-end bench's supply runs (quadrature drive through kit inverters, third drive cycle, trap, trtol 3, reltol 1e-4, 0.18 ns and again at 0.09 ns). Beside the front end and the bench's ideal-rail reference (identical filters on ideal square waves, loaded by identical preamplifiers), the deck carried:

- bare copies of both filters on the ideal square waves, without preamplifiers;
- a second front end whose drive rails are ideal sources at VDD/2 ± 0.33 V, on its own bias cell and kit inverters;
- in a second run, a third front end whose rails are ideal sources at the mean rail voltages that the real luzrc_drvref gave in the first run at the same supply.

The front-end bench builds these runs in its pieces mode (`python3 benches/frontend.py pieces`, run as a command bench with the front end's cells at tt), which no row uses, so it is run by hand. The figures before the fix came from a scratch deck built the same way. Each filter crossing is timed from the rising d0 of its own drivers, as in the bench. The comparator delay (target edge after the filter's zero crossing at which the sampler flips) comes from the bench's delay search on filter stand-ins at each supply, and the preamplifier's part of it from the zero crossing of its output difference against that of its input in the real front end.

The pieces are the differences between neighbouring cases, listed in the following table.

| Piece | Difference |
|---|---|
| filter alone | bare filter |
| preamplifier input load | reference less bare filter |
| drivers | front end on ideal rails at VDD/2 ± 0.33 V less reference |
| rail DC level | front end on ideal rails at the real mean levels less the same at VDD/2 ± 0.33 V |
| rail ripple | real front end less the same on ideal rails at the real mean levels |
| preamplifier delay | preamplifier output crossing less filter crossing |
| sampler | comparator delay less preamplifier delay |

## 3. Pieces

The move of each piece from 1.71 V to 1.89 V at tt, with the cells as they were before the fix of section 6, is given in the following table (ps, a positive move is later at 1.89 V). The runs took about 174 CPU s and 167 CPU s, and 29 CPU s for the delay search, and halving the step changed no piece by more than 0.5 ps.

| Piece | A | B | A less B |
|---|---:|---:|---:|
| filter alone | 0.0 | 0.0 | 0.0 |
| preamplifier input load | -122.9 | -56.4 | -66.5 |
| drivers | -20.5 | -29.4 | +9.0 |
| rail DC level | +2.8 | +1.6 | +1.3 |
| rail ripple | +94.9 | +89.8 | +5.1 |
| preamplifier delay | -7.9 | -8.0 | 0.0 |
| sampler | +10.3 | +10.4 | 0.0 |
| effective crossing | -43.2 | +8.0 | -51.2 |
| drive_shift (drivers and rails) | +77.3 | +62.0 | +15.3 |

The operating figures beside them are given in the following table.

| Figure | 1.71 V | 1.89 V |
|---|---:|---:|
| vdrv_hi, mean (V) | 1.1854 | 1.2759 |
| vdrv_lo, mean (V) | 0.5205 | 0.6112 |
| swing ripple, peak to peak (mV) | 37.4 | 37.2 |
| vdrv_hi and vdrv_lo ripple, peak to peak (mV) | 25.7, 16.6 | 25.7, 17.0 |
| comparator bias current, each (µA) | 10.83 | 10.96 |
| preamplifier gain | 7.98 | 8.06 |
| preamplifier output common mode (V) | 1.178 | 1.354 |

## 4. Why A and B move apart

The filters alone do not move, and the rails' mean level moves the crossings by 3 ps at most, because the swing holds within 0.05%. Three pieces remain.

The charge that the preamplifiers draw from the filter nodes over a drive cycle falls as the supply rises. The filter nodes swing over most of the supply, far beyond the pair's linear range, so the charge comes from the input pair's voltage-dependent gate capacitance over that swing, and the pair's bias shifts with the supply: its outputs sit a pMOS source-gate voltage below VDD and rise by 176 mV while the inputs rise by 90 mV. The small-signal input capacitance at the crossing hardly moves (section 5). The same charge moves a crossing in proportion to the filter's resistance, and filter A's is 2.3 times filter B's (180 kΩ and 77 kΩ), so A moves by -123 ps and B by -56 ps. This is the piece that sets A against B.

The rail ripple moves both crossings by about +90 ps, almost equally. Its amplitude hardly changes with the supply (37.4 mV and 37.2 mV), but its shape does by up to 0.6 mV in the first 60 ns after each driver edge, which the filter integrates into about 1.6 ns of crossing error at 1.71 V and 1.7 ns at 1.89 V. The drivers' gate drive rises with the supply and their on-resistance falls, which moves both crossings by -20 ps to -29 ps.

Because the ripple's +90 ps lies between A's and B's load pieces, A ends early (-43 ps) and B late (+8 ps). Removing the ripple alone would leave both early and still 57 ps apart. A against B can only close through the preamplifier's load, and the effective rows only when the load and the ripple both shrink.

## 5. Attempts

Each attempt was run in a scratch copy of the bench's supply deck with one extra front end for each variant, on its own bias cell and kit inverters, at 1.71 V and 1.89 V, tt, 0.18 ns (schematic, not repeated at half the step). The following table gives each variant with filter A as it was (180 kΩ, 1 pF). A drive shift is the signed change of the crossing against the ideal-rail reference, and a move is the change of the filter crossing itself (ps). Variants of the preamplifier leave the reference's preamplifiers as they were, so their drive shifts are not comparable and are left out.

| Variant | Drive shift A | Drive shift B | Move A | Move B | A less B | CPU of the run (s) |
|---|---:|---:|---:|---:|---:|---:|
| as built | 77.2 | 61.9 | -45.5 | +5.6 | -51.1 | 156 |
| predrivers on a fixed 1.8 V (diagnostic) | 91.5 | 84.7 | | | | 156 |
| ladder current doubled (RMA, RMB 14 µm) | 63.9 | 53.7 | | | | 156 |
| rail capacitors doubled in area | 41.4 | 24.2 | | | | 156 |
| ladder current and sink doubled (about +100 µA) | 22.6 | 12.1 | | | | 156 |
| capacitors, ladder current and sink doubled | 40.9 | 24.8 | -81.9 | -31.5 | -50.4 | 171 |
| 2 µm MIM from each input to the other side's output | | | -64.5 | -2.9 | -61.6 | 171 |
| 3 µm MIM from each input to the other side's output | | | -86.3 | -12.7 | -73.6 | 171 |
| off replica of the input device (16 µm) on the same nodes | | | -34.2 | +11.0 | -45.2 | 140 |
| off replica of the input device (32 µm) on the same nodes | | | -23.5 | +16.1 | -39.5 | 140 |
| 16 µm replica, ladder current and sink doubled | | | -89.7 | -39.3 | -50.4 | 140 |

The predrivers on a fixed supply made the drive shifts larger by 14 ps (A) and 23 ps (B), close to the drivers' piece, so that piece comes from the gate drive of the output devices and the rest is the ripple. Lower rail impedance (more current) and more decoupling each cut the drive shifts, but without a change to the preamplifier's load they only remove the ripple's +90 ps that partly cancels it, and A against B stays near -50 ps. Cross-coupled capacitors from the inputs to the opposite outputs made the load's move larger, because the load's drop with supply is not the Miller capacitance of the pair (a small-signal run gave the preamplifier's differential input capacitance as 46.34 fF at 1.71 V and 46.44 fF at 1.89 V, tt). It comes from the wide swing of the filter nodes through the pair's voltage-dependent gate capacitance, and replicas of the input device removed only a fifth of it.

The load's move follows each filter's resistance, so filter A was given B's impedance at the same RC: 164.5 µm of res_high_po (about 77 kΩ) and 33.5 µm square capacitors (about 2.3 pF). The following table gives the variants with that filter A in every copy, the reference included.

| Variant | Drive shift A | Drive shift B | Move A | Move B | A less B | CPU of the run (s) |
|---|---:|---:|---:|---:|---:|---:|
| rails as built | 97.8 | 93.0 | +43.8 | +36.6 | +7.2 | 103 |
| ladder current and sink doubled | 19.1 | 22.5 | -35.0 | -33.9 | -1.0 | 103 |
| rail capacitors doubled in area | 49.2 | 47.5 | -4.9 | -8.9 | +4.0 | 103 |
| across-rail capacitor doubled only | 67.4 | 63.8 | +13.3 | +7.5 | +5.8 | 124 |
| capacitors, ladder current and sink doubled | 43.0 | 42.7 | -11.1 | -13.7 | +2.5 | 124 |
| rail capacitors at 2.4 times the area | 23.4 | 24.6 | -30.7 | -31.8 | +1.1 | 106 |
| rail capacitors at 2.7 times the area | 9.5 | 12.3 | -44.6 | -44.1 | -0.5 | 106 |
| rail capacitors at 3 times the area | -1.3 | +2.9 | -55.4 | -53.5 | -1.8 | 124 |

With equal filter impedances A and B move together within 7 ps in every variant, so A against B no longer depends on the rails. The rails then set the common move, and the drive shift falls steadily with the decoupling while the crossings' common move goes from +40 ps to -55 ps. The move of the effective crossing adds the comparator's +2.4 ps to each.

## 6. Fix

Filter A uses 164.5 µm resistors and 33.5 µm square capacitors, and the rail capacitors of luzrc_drvref were enlarged to 164 µm square across the rails (about 54 pF) and 115 µm square to vss (about 26 pF each), at the 2.7 times area where both drive shifts fall under 20 ps at tt with about 8 ps of margin. This adds about 0.035 mm² of MIM and no current. Without mismatch the effective crossings then move together by about -42 ps, a little over the 38 ps that the supply allocation gives the comparators and the drive rails together. A smaller capacitor would bring the common move toward zero (2 times the area: -2.5 ps and -6.5 ps), but it misses both drive rows. The filter stand-in of the bench's comparator delay search for A was changed with the filter, to 77 kΩ and 2.3 pF.

## 7. Results

The front-end bench gave the figures below after the fix (schematic, 0.18 ns with the halving check). The figures before it are those of the last clean-clone sign-off run (schematic).

| Figure | tt | ss | ff | tt before | ss before | ff before |
|---|---:|---:|---:|---:|---:|---:|
| drive_shift_a (ps) | 9.52 | 4.63 | 34.66 | 77.5 | 72.9 | 52.4 |
| drive_shift_b (ps) | 12.30 | 3.06 | 31.69 | 62.0 | 59.9 | 39.5 |
| crossing_a (deg) | 47.15 | 63.25 | 33.36 | 50.0 | 66.5 | 35.6 |
| crossing_b (deg) | 45.17 | 64.87 | 30.83 | 46.0 | 65.8 | 31.4 |
| kickback_a (ps) | 9.34 | 1.69 | 13.86 | 9.97 | 1.54 | 13.7 |
| kickback_b (ps) | 7.03 | 0.52 | 10.75 | 6.40 | 0.23 | 10.4 |
| frontend_step | 0.094 | 0.223 | 0.047 | 0.062 | 0.465 | 0.138 |
| CPU of the bench (s) | 262 | 233 | 232 | | | |

Every other row of the bench stayed met at all three corners. Filter A's lower impedance moves its crossing about 3° earlier, and the larger decoupling moves both crossings about 0.8° earlier, which leaves crossing_b 0.83° inside its 30° limit at ff. Both followers of luzrc_drvref stay on over the drive cycle at ss and ff (at least 63 µA in the low follower and 23 µA in the high one, scratch runs of the bench's supply deck at 1.71 V and 1.89 V).

The front-end supply bench on its four mismatch samples at tt gave the figures below (52 to 59 CPU s a sample). The filter crossings are read again from each sample's saved waveforms, and the comparator moves from its delay search.

| Sample | Filter A | Filter B | Comparator A | Comparator B | Effective A | Effective B | A less B |
|---|---:|---:|---:|---:|---:|---:|---:|
| 1 | -47.8 | -46.3 | +148.0 | -87.9 | +100.3 | -134.2 | 234.5 |
| 2 | -46.8 | -42.7 | +29.0 | -168.2 | -17.9 | -211.0 | 193.1 |
| 3 | -41.7 | -45.9 | +90.6 | -36.9 | +49.0 | -82.8 | 131.8 |
| 4 | -38.5 | -35.5 | +28.8 | -262.6 | -9.8 | -298.1 | 288.3 |

The pieces after the fix, from the bench's pieces mode at tt (393 CPU s, largest change of a piece on halving the step 0.66 ps), are given in the following table (ps).

| Piece | A | B | A less B |
|---|---:|---:|---:|
| filter alone | 0.0 | 0.0 | 0.0 |
| preamplifier input load | -54.2 | -56.5 | +2.3 |
| drivers | -37.6 | -29.6 | -8.0 |
| rail DC level | +1.9 | +1.9 | 0.0 |
| rail ripple | +45.0 | +39.7 | +5.3 |
| preamplifier delay | -8.0 | -7.9 | 0.0 |
| sampler | +10.4 | +10.4 | 0.0 |
| effective crossing | -42.5 | -42.1 | -0.4 |

The filter crossings of A and B also move within 4.1 ps of each other on every mismatch sample. The rows are set by the comparators, whose supply moves with mismatch reach +148 ps (A) and -263 ps (B) against +2.4 ps without mismatch. Before the fix the worst figures were 125 ps (A), 259 ps (B) and 251 ps (A less B). A's improved, while B's and the difference grew by the filter's common move and by the removal of the 50 ps by which the old filter A moved against B, which on these samples happened to oppose the comparators' difference.

## 8. Still open

drive_shift_a and drive_shift_b are still missed at ff (34.7 ps and 31.7 ps). The ripple's effect on the crossings is not monotonic in the decoupling, so a rail impedance that does not depend on the capacitors (a flipped voltage follower on each rail) is the lasting fix. effective_supply_a, effective_supply_b and effective_supply_difference are set by the comparators' own supply moves on mismatch samples, which need to be broken down into the preamplifier's gain and output common mode and the sampler's offset as the filter side was here.
