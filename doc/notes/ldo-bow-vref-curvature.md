# Regulator rail bows with the reference over temperature

## 1. Failure

Over -40 °C to 85 °C the rail lies up to 5.7 mV (tt), 3.2 mV (ss) and 8.0 mV (ff) from the line through its values at -30 °C and 40 °C, against a 2 mV row (ldo bench, schematic). The largest distance is at 85 °C at every corner, with the rail above the line.

## 2. Cause

vref itself bows by 2.2 mV at tt on the same line (0.7577 V at -40 °C, 0.7565 V at -30 °C, 0.7519 V at 40 °C and 0.7512 V at 85 °C, at 1.8 V, operating points of luzrc_bias alone, schematic). The rail is vref times the divider gain of about 2.5 less the vdd share, so the bow of vref appears 2.5 times larger. The regulator adds almost nothing: the bow of the rail is within 0.3 mV of 2.5 times that of vref at tt.

## 3. Attempts

The divider cannot correct the curvature. The body of res_high_po has a quadratic coefficient of 1.22e-6 /K² and its heads none, so a ratio of a head-heavy leg against a body-heavy one does bend. Cancelling 5.5 mV at 85 °C that way needs a difference of about 0.95 in body share between the legs, which brings a linear drift near 0.5 mV/K. Mixing res_high_po with res_xhigh_po gives only half the needed curvature and a linear drift near 2 mV/K. Neither was built.

## 4. Still open

The curvature has to be removed in luzrc_bias, where vref is the sum of a PTAT and a CTAT current in a resistor.

## 5. Attempt: ratio of the PTAT and CTAT weights

Mv1 and Mv2 were set to 2 and 1 units (R3 99.6 µm) and to 2 and 3 units (R3 44 µm), with the cell otherwise unchanged and vref within 1.3 % of its level. The run was a scratch copy of luzrc_bias (SPICE level, schematic devices), in the regulator bench's DC deck with its own bow function at a 15 µA load, about 1 CPU s a corner. The table gives the figures, with the drive swing's largest distance from its 27 °C value.

| Corner | Bow, 1 : 1 | Bow, 2 : 1 | Bow, 2 : 3 | Swing, 1 : 1 | Swing, 2 : 1 | Swing, 2 : 3 |
|---|---|---|---|---|---|---|
| tt | 5.73 mV | 7.60 mV | 4.79 mV | 0.54 % | 3.87 % | 2.42 % |
| ss | 3.15 mV | 1.52 mV | 0.79 mV | 0.37 % | 3.73 % | 2.20 % |
| ff | 8.06 mV | 10.45 mV | 6.97 mV | 0.48 % | 4.23 % | 2.36 % |

A larger PTAT weight bends the rail further up at 85 °C, so the PTAT current carries more of the curvature than the CTAT current. A larger CTAT weight removes only a fifth of the bow at tt and ff, while the linear drift it brings takes the drive swing past its ±2 % row. Not kept.

## 6. Attempt: hot leak at vref

An lvt nMOS (Mk) from vref to vss, with its gate on r1, the top of the PTAT resistor R1 (57 mV at -40 °C and 84 mV at 85 °C at tt), runs deep below threshold. Its current grows steeply with temperature, so it takes current from R3 mainly at the hot end, where the rail lies above the line. Its gate draws no current, so the bias currents do not move. The run was the same DC deck on the otherwise unchanged cell, with Mk as one device of L=1 µm and W from 260 to 400 µm.

| Corner | No Mk | 260 µm | 300 µm | 350 µm | 400 µm |
|---|---|---|---|---|---|
| tt | 5.73 mV | 1.67 mV | 1.63 mV | 1.58 mV | 2.48 mV |
| ss | 3.15 mV | 1.05 mV | 1.03 mV | 1.35 mV | 1.98 mV |
| ff | 8.06 mV | 2.01 mV | 1.94 mV | 3.00 mV | 4.57 mV |

With 300 µm the row is met at every corner, but only just at ff, and the largest distance is then at 0 °C, a remainder the leak cannot reach. The line stays at 3.54, 6.00 and 3.80 mV. Once the output mirrors are cascoded at the core's current density, as described with the rail's line, the rail bows at most 2.04 mV without Mk, and 40 µm of Mk (4 units of W=10) suffice, leaving 0.4 to 0.5 mV of bow in vref. The regulator bench on that scratch copy of the schematic gives 1.25, 1.13 and 1.07 mV at tt, ss and ff (before 5.73, 3.15 and 8.05 mV), at 108 to 114 CPU s a corner. That combined change would be kept, once the runs listed with the line are done. A leak below threshold follows the threshold voltage exponentially, so its mismatch samples matter more than most.
