# Full scale of the DTC against the ring period

## 1. Failure

With a plain inverter (nMOS 1 µm, pMOS 2 µm) as the threshold on the ramp, the full scale at a fixed idtc of 10 µA rose by 5.2% at -40 °C and fell by 3.8% at 85 °C (scratch transient of the cell, tt, schematic). An nMOS-heavy inverter (5.8 µm against 2 µm) held it within 0.21% of 27 °C at tt, but the same cell moved by 3.8% at ss and 1.0% at ff (dtc bench, ss and ff, schematic), and its full scale changed by -5.4% and +5.6% at 1.71 V and 1.89 V (scratch transient, tt, schematic).

## 2. Cause

An inverter trips at a fixed fraction of vdd, so the ramp swing to the trip follows the supply. The ring does not. At a fixed ictl of 5.5 µA it ran at 27.97, 28.04 and 28.02 MHz at 1.71, 1.80 and 1.89 V (scratch transient of luzrc_ring, tt, schematic).

A flat full scale is also the wrong aim over temperature. The same ring at 5.5 µA ran at 27.33, 28.04 and 28.78 MHz at -40, 27 and 85 °C, with a current exponent of 0.84 between 5 µA and 6 µA (same transient). In lock the loop holds the period, so ictl, and with it idtc, must rise by about 3.1% at -40 °C and fall by about 3.0% at 85 °C. The full scale is inversely proportional to idtc, so a DTC whose own full scale is flat at fixed idtc ends about 3% off T_DCO/8 at either end.

## 3. Fix

The threshold is a common-source stage on the ramp, an LVT pMOS (MTP1, 2.5/0.35) that trips when the ramp has fallen about one Vsg below vdd. That level does not depend on vdd, and the overdrive at the trip current sets its temperature coefficient. The width of MTP1 was chosen so that the full scale at fixed idtc follows the ring. The LVT device leaves headroom for that overdrive at 1.71 V.

The load went through three versions (scratch transients and dtc bench, schematic):

- A current-source load of sink units alone tracked the ring over temperature, but the detector then integrates a current that starts from zero at the trip, and the INL reached 0.78 step at tt.
- A res_high_po load alone gave an INL of 0.26 step, and 0.10 step once 48 fixed units (CF) narrowed the range of ramp slopes. Its trip current followed the resistor corner, so the ratio of full scale to T_DCO/8 moved by +1.5% at -40 °C at ss and by +1.2% at 85 °C at ff.
- The load now is RL (0.35/20) in parallel with 16 sink units (MTN1). About half of the 80 µA trip current follows idtc, and the resistor keeps the stage fast.

## 4. Result

At fixed idtc the full scale is 3.29% long at -40 °C and 2.92% short at 85 °C, with an INL of 0.08 step (dtc bench, tt, schematic). With the current that the ring needs in lock, the ratio of full scale to T_DCO/8 moves by +0.21% and +0.10% at tt, +0.60% and 0.0% at ss, and -0.04% and +0.51% at ff, at -40 °C and 85 °C (dtc bench with scratch ring transients, schematic). The ±0.3% budget is met at tt only. Between 1.71 V and 1.89 V the full scale at fixed idtc moves by +1.1% and -0.9% (scratch transient, tt, schematic), against about 5.5% with the nMOS-heavy inverter.
