# Band plan at crossings of the corners

## 1. Design

The band bench measures the DCO at -40 °C, 27 °C and 85 °C at every corner, at the corner's process, passives and supply. A crossing of the corners therefore changes the band plan only through its process, passives and supply, never through its own temperature.

## 2. Crossings

The crossings that the specification allows, and what was run, are listed below.

| Crossing | Process | Passives | Supply | Run |
|---|---|---|---|---|
| slow and cold | ss | high | 1.71 V | the ss corner run: same process, passives and supply, and the bench covers -40 °C itself |
| fast and hot at low supply | ff | low | 1.71 V | not run |
| passives against transistors | ss | low | 1.71 V | not run |
| passives against transistors | ff | high | 1.89 V | not run |

The ss corner run (band bench, ss, schematic, ring with the stronger keepers, fine DAC units of 1/16 µm before they were enlarged) gave an inside margin of 3.27%, an overlap of 78.1%, a hold margin of 2.13% and fine steps of 70.8 and 75.7 ppm. The three other crossings were prepared in a temporary configuration with their own corners but were not run, because one corner of the bench takes 12 to 19 CPU minutes.

## 3. Expected direction

Each unrun crossing lies between corners that were run. A lower supply at ff slows the ring, and high passives at ff lower the bias current through res_high_po, so both move ff's target toward higher band codes, away from band 0, where the ff corner has its least room (band 1 accepted). Low passives at ss raise the bias current and move ss's target toward lower band codes, away from band 31. These are expectations from the corners' trends and not measurements.
