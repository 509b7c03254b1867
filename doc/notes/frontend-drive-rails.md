# Drive rails moved the crossings with the supply

## 1. Failure

Against identical filters on ideal rails, filter A's crossing moved by 775 ps and filter B's by 702 ps between 1.71 V and 1.89 V (front-end bench, tt, schematic, with the shunt-regulated luzrc_drvref and the enlarged drivers).

## 2. Cause

The shunt loop of the old luzrc_drvref ran on about 1.5 µA and set the rails through a 12 kΩ ladder from the supply. Its output impedance, and so the rail ripple that each driver edge causes, depended on the supply, and the swing followed VDD through the ladder.

## 3. Fix

luzrc_drvref was redesigned around two followers and two slow loops:

- the high rail is the source of a native nMOS follower (nfet_03v3_nvt), whose gate is set by a long-channel OTA against a target of 0.4716 VDD + 0.5064 vref;
- the low rail is the source of an nMOS follower over an 80 µA sink, whose gate is set by a second OTA that holds the rails' midpoint at VDD/2;
- vref is buffered first, because the bias cell's vref has about 110 kΩ of source resistance.

The VDD share of the high target cancels the bias cell's own vref slope (56 mV/V at tt), so that the swing stays within 0.05% between 1.71 V and 1.89 V at tt (operating point, schematic). The OTA loads are low-threshold pMOS devices. With standard-threshold loads the diode drop of 1.2 V put the input pair in triode at 1.71 V, and the rails were 20 mV off.

A first version took its loop and sink currents from a resistor to VDD. The low follower's current then moved by about 20% over the supply range, and with it the rail impedance, so the shifts were still 530 ps (A) and 470 ps (B). The loop tails and the sink now run from a current set by the buffered vref across a resistor.

## 4. Still open

The rails still sag by about 37 mV peak to peak after each driver edge, because each follower has about 1 kΩ of output resistance against current steps of some 30 µA that decay with the filters' RC. Against ideal rails the crossings sit about 1.8 ns (A) and 1.4 ns (B) late, and they move by 76 ps (A) and 61 ps (B) between 1.71 V and 1.89 V at tt, by 71 ps and 58 ps at ss and by 55 ps and 42 ps at ff, over the 20 ps row (front-end bench, tt, ss and ff, schematic). A rail impedance near 50 Ω up to a few MHz is needed, for example a flipped voltage follower on each rail, and headroom at 1.71 V is its difficulty.

The rail capacitors were later enlarged about 2.7 times in area and filter A was given filter B's impedance, which brought the moves to 9.5 ps (A) and 12.3 ps (B) at tt, 4.6 ps and 3.1 ps at ss and 34.7 ps and 31.7 ps at ff (front-end bench, schematic). The pieces and the attempts are in A against B over supply, piece by piece, sections 3 to 7.
