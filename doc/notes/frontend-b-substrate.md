# Filter B without its substrate capacitance

## 1. Failure

res_generic_po is a two-terminal model, and the extraction reads capacitance only, so neither saw the strip's capacitance to substrate. The 1641 µm × 0.5 µm strip of the first filter B carries about 250 fF of it against 985 fF of MIM, enough to move B's crossing by +5° to +7°, and the narrow strip added ±5.7% of width tolerance.

## 2. Fix

Filter B was resized and its substrate capacitance added in the level above the cell:

| Item | Before | After |
|---|---|---|
| resistor | res_generic_po 0.5 µm × 1641 µm | res_generic_po 1 µm × 1600 µm (about 80 kΩ) |
| capacitor | cap_mim_m3_1 22 µm × 22 µm | cap_mim_m3_1 31 µm × 31 µm (about 2 pF) |
| substrate capacitance | none | 347 fF a strip, half at each end (luzrc_ppf_b_substrate) |

The substrate capacitance comes from the kit's poly-to-field figures in its Magic technology (106.13 aF/µm² and 55.27 aF/µm). With the network in place B crosses at 45.8° at tt (front-end bench, tt, schematic); the corner and crossing figures are in the datasheet tables of the crossing runs.

## 3. Still open

The network is a single π section, not a distributed line. Compared with a uniform RC line it leaves out a bridging term of about -C/6 across each resistor, 58 fF here, whose effect on the crossing has not been simulated.
