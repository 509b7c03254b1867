# Front end at the crossings of the specification's ranges

## 1. Runs

The front end's shortest benches were run once outside CI at four crossings of the specification's process, passive, supply and temperature ranges. They were defined as extra corners in a temporary configuration in build/, which is not committed. The comparator bench runs at -40 °C and 85 °C at every corner. The node run (`benches/frontend.py nodes`) is the nominal condition of the front-end bench alone, with the filters, drive rails, preamplifiers and samplers on the bias cell, at the corner's own temperature. The whole front-end bench, with its effective-crossing walk, delay search and supply runs, was not run at these crossings. Every figure is from the schematic.

The crossings are listed in the table below.

| Crossing | Transistors | Resistors and capacitors | VDD | Temperature |
|---|---|---|---|---|
| ss_cold | ss | high | 1.71 V | -40 °C |
| ff_hot_low | ff | low | 1.71 V | 85 °C |
| ss_lowrc | ss | low | 1.71 V | 85 °C |
| ff_highrc | ff | high | 1.89 V | -40 °C |

## 2. Comparator

The comparator bench gives the following figures, at -40 °C and at 85 °C. The step ratio is the larger of the two, the change of the decision time on halving the step in tenths of its margin.

| Crossing | Preamplifier tail (V) | Decision for 1 mV (ns) | Step ratio | Both comparators (mW) |
|---|---|---|---|---|
| ss_cold | 0.221 / 0.324 | 0.653 / 0.587 | 0.003 | 0.206 / 0.221 |
| ff_hot_low | 0.341 / 0.445 | 0.436 / 0.424 | 0.054 | 0.292 / 0.329 |
| ss_lowrc | 0.209 / 0.307 | 0.670 / 0.590 | 0.006 | 0.274 / 0.286 |
| ff_highrc | 0.452 / 0.561 | 0.358 / 0.363 | 0.048 | 0.304 / 0.358 |

Every row holds. The tightest figure is the preamplifier tail at ss with low resistors at -40 °C, 9 mV above the 0.2 V row, because the bias cell's comparator current rises as its resistors fall.

## 3. Filter nodes and crossings

The node run gives the following figures at each crossing's own temperature.

| Crossing | Lowest node (V) | Margin under VDD + 0.2 V (V) | Largest device voltage (V) | Gate to bulk (V) | Crossing A (°) | Crossing B (°) | Swing (V) |
|---|---|---|---|---|---|---|---|
| ss_cold | 0.120 | 0.319 | 1.268 | 1.591 | 62.8 | 58.7 | 0.672 |
| ff_hot_low | 0.016 | 0.210 | 0.933 | 1.700 | 37.9 | 35.6 | 0.666 |
| ss_lowrc | -0.017 | 0.184 | 1.205 | 1.726 | 36.7 | 37.8 | 0.684 |
| ff_highrc | 0.227 | 0.426 | 0.928 | 1.664 | 64.7 | 55.6 | 0.663 |

Every row holds at these crossings. Both filters stay inside 30° to 70°. Filter A comes closest to an end at ff with high resistors and capacitors (64.7°).

## 4. Not covered

The effective-crossing offset, its temperature curvature, the drive shift against ideal rails and the step check were not run at these crossings, because the whole front-end bench takes 9 to 18 CPU minutes a corner. At tt the drive shift already misses its row (76 ps on A and 61 ps on B against 20 ps), so it is expected to miss at the crossings as well.
