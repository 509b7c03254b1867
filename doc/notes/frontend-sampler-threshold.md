# Sampler input pair below threshold

## 1. Failure

The preamplifier's pMOS loads set its output common mode at VDD - Vsg, 0.565 V at 27 °C and 0.485 V at -40 °C, against 0.82 V to 0.85 V of threshold on the StrongARM's nMOS input pair. The sampler resolved 2 mV at the filter in 12 ns at 27 °C and not at all at -40 °C, and its decision flipped about 4 ns before filter A's zero crossing (front-end bench, tt, schematic).

## 2. Cause

The loads were standard-threshold pfet_01v8 devices, whose |Vt| is close to 1 V, so the output common mode sat below the sampler pair's threshold. The preamplifier's own tail sat at 0.09 V to 0.14 V, in triode, because the standard-threshold input pair needs most of the VDD/2 common mode of the filter nodes as gate drive.

## 3. Fix

The output common mode and the sampler pair were chosen together:

| Device | Before | After | Reason |
|---|---|---|---|
| preamplifier pair | nfet_01v8 4/0.18 | nfet_01v8_lvt 32/0.15, 4 fingers, body on the tail (deep n-well) | tail at 0.22 V at ss, -40 °C, 1.71 V |
| preamplifier loads | pfet_01v8 4/0.5 | pfet_01v8_lvt 8/0.35 | output common mode about VDD - 0.5 V |
| preamplifier tail | 2/1 × 6 | 4/1 × 6 | saturated at 0.2 V |
| CMFB resistors | 26 µm | 60 µm | gain about 7 with the shorter load |
| sampler pair | nfet_01v8 2/0.15 | nfet_01v8_lvt 2/0.15 | at least 0.3 V over threshold at ss, -40 °C |

The comparator bench now gives 0.22 V on the tail at ss, -40 °C (1.71 V) and decides 1 mV at the filter in 0.65 ns there (comparator bench, ss corner at -40 °C, schematic). A decision within 2 ns at both temperature ends is a project row.

## 4. Still open

The preamplifier gain moves by 0.97% between 1.71 V and 1.89 V at tt (preamp bench, four mismatch samples, schematic), close to the 1% row, because the bias cell's comparator current itself moves by 1.2% over that range. The gain is about 7.4, not the planned 10.
