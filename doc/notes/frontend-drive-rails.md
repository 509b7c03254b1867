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
