# Ring drift at a fixed code

## 1. Failure

In the first band run the frequency at band 12, fine 512 moved from 27.59 MHz at -40 °C to 28.30 MHz at 27 °C and 28.81 MHz at 85 °C, which is -2.5% and +1.8% (band bench, tt, schematic). The budget is ±0.5%.

## 2. Cause

The bias current for the DAC was the same PTAT and CTAT mix as vref, so it fell by about 520 ppm/K. The ring alone at a fixed control current rises by 370 to 470 ppm/K, and with its current gain of about 0.83 it needs close to 1000 ppm/K from the bias.

## 3. Fix

The DCO branch of the bias takes twice the CTAT share (Ms2, m=2) into a two-unit diode (Mns), so ibias_dco falls by about 950 ppm/K, and the DAC input (Mpb) went from 40 to 34 units to keep the band plan centred. The same code now moves by -0.32% at -40 °C and -0.21% at 85 °C (three-point DCO run, tt, schematic). vref keeps its own mix.

## 4. Still open

At ss the same mix leaves -1.2% to -1.7% at -40 °C and +0.3% to +0.55% at 85 °C for bands 21 to 23 at either end of the fine range (band bench, ss, schematic). The ring's drift and the bias slope both change with the corner, so one fixed mix cannot hold ±0.5% everywhere. The band plan still holds 28 MHz there with 2.5% to spare, but the curvature of the bias, not only its slope, has to be shaped before the budget is met at every corner.
