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
| band, fine code at 28 MHz and 27 °C | | 22, 470 | 3, 275 | |
| inl_step | ≤ 0.15 | 1.13 | 0.66 | |
| trim_needed (gain code) | | -35 | 150 | |
| trim_room_pct | ≥ 4 | -27.6 | -35.1 | |
| trim_step_ps | ≤ 14 | 16.2 | 8.99 | |
| tracking_pct | ≤ 0.3 | 0.58 | 2.42 | |
| full scale over T_DCO/8 at -40 °C and 85 °C, against 27 °C | | -0.58, +0.22 | -2.42, +0.52 | |
| halving within a tenth of the margins | 1 | 0 | 1 | |
| CPU time | | 438 s | 451 s | |

## 3. Not run

The crossing of fast transistors with slow passives (ff, res and cap high) was not run.
