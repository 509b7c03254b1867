# DTC bench at the crossings the specification allows

## 1. Runs

The dtc bench (benches/dtc.py, schematic) was run once outside CI at the crossings below, from a temporary configuration with the same bench and rows and these corners in place of the specification's. The bench itself measures every corner at -40, 27 and 85 °C and finds the DCO codes for 28 MHz at 27 °C, so a corner's own temperature does not enter its figures. The slow and cold crossing therefore repeats the ss corner's run, and it gave the ss figures exactly.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow and cold | ss | 1.71 V | -40 °C | high |
| fast and hot at low supply | ff | 1.71 V | 85 °C | low |
| slow transistors, fast passives | ss | 1.71 V | 85 °C | low |

## 2. Results

The table gives the figures of each run next to the rows of the dtc bench.

| Figure | Row | slow and cold | fast and hot, 1.71 V | ss, low passives |
|---|---|---|---|---|
| band, fine code at 28 MHz and 27 °C | | 22, 470 | 3, 275 | 2, 452 | |
| inl_step | ≤ 0.15 | 1.13 | 0.66 | 0.49 | |
| trim_needed (gain code) | | -35 | 150 | 167 | |
| trim_room_pct | ≥ 4 | -27.6 | -35.1 | -52.2 | |
| trim_step_ps | ≤ 14 | 16.2 | 8.99 | 8.82 | |
| tracking_pct | ≤ 0.3 | 0.58 | 2.42 | 3.38 | |
| full scale over T_DCO/8 at -40 °C and 85 °C, against 27 °C | | -0.58, +0.22 | -2.42, +0.52 | -3.38, +1.74 | |
| halving within a tenth of the margins | 1 | 0 | 1 | 1 | |
| CPU time | | 438 s | 451 s | 382 s | |

The trim cannot reach the full scale at any of the three crossings, and the tracking over temperature is worse than at the specification's corners. The ss transistors with low passives behave as the ff corner does (full scale 66% to 92% of T_DCO/8 over the trim, against 113% to 160% with high passives), so the spread of the full scale follows the passive corner more than the transistor corner. The cap_mim_m3_1 model adds its width correction to each side, which moves a 2.29 µm unit by about ±8% between the capacitor corners against ±2% for the ring's 10 µm square, and that accounts for only part of the spread. At ff the tracking grows from 1.05% at 1.89 V to 2.42% at 1.71 V.

## 3. Not run

The crossing of fast transistors with slow passives (ff, res and cap high) was not run.
