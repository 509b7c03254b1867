# Regulator rail not settled before the target edges

## 1. Failure

Beyond its DC load of 13 to 17 µA, the DTC draws 8 to 11 pC from its rail in each drive cycle, at the selector edge and the code change together (settling deck, tt, schematic). The first regulator drove its 20 µm pass device straight from the amplifier output and was compensated by a lag network (200 µm of res_high_po and 0.8 pF) with 100 pF on the rail. Each edge dipped the rail by 70 to 90 mV, and at ss the rail stood 4.9 mV above its operating point before the edges in steady state, because the recovery overshot by 11 mV and decayed over more than a microsecond (scratch runs of the settling deck, ss, schematic). At 1.71 V, ss, 85 °C the pass device had only 80 mV across it, and the loop gain at DC was 15 to 27.

## 2. Cause

The lag network leaves a closed-loop pole near its zero, whose tail has an amplitude of roughly the dip times the ratio of the zero to the unity-gain frequency. The pass gate capacitance sat on the amplifier output, in parallel with the lag resistor, and its pole capped the unity-gain frequency near 1 MHz, so the zero could not be placed well below it. Enlarging the lag capacitor (3.2 pF) made the tail slower and the deviation worse (2.9 mV at tt, 7.0 mV at ss).

## 3. Fix

A native follower (MF) now drives the pass gate, so the amplifier output carries only a few tens of femtofarads and the lag resistor could grow to 700 µm. The rail capacitor is 200 pF of gate oxide, and a 4 µA bleed holds the pass device's gm at no load. The pass device was widened from 20 to 90 µm, which holds the loop gain at DC near 100 at 1.71 V, ss, 85 °C with 87 mV across it. The table gives the final bench runs (ldo bench, schematic).

| Corner | Unity gain, no load | Unity gain, DTC load | Phase margin | Settling | Deepest dip |
|---|---|---|---|---|---|
| tt | 0.85 MHz | 2.00 MHz | 50.7 to 53.9° | 0.0018 mV | 43.9 mV |
| ss | 0.60 MHz | 1.32 MHz | 49.5 to 55.7° | 0.175 mV | 49.2 mV |
| ff | 1.34 MHz | 3.15 MHz | 53.2 to 53.3° | 0.0007 mV | 34.7 mV |
