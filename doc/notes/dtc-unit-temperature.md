# Temperature coefficient of the code units

## 1. Failure

With cap_mim_m3_1 units alone (bottom plates switched to vss), the full scale over T_DCO/8 at a frozen trim moved by +4.7% at -40 °C and -4.2% at 85 °C (dtc bench points, tt, schematic). With gate-capacitance units alone (a pMOS and an nMOS gate on each node, channels switched to the rails), it moved by -9.5% and +5.6% (scratch transients, tt, schematic).

## 2. Cause

The ring node on this schematic is a 208 fF MIM capacitor with about 30 fF of gate and junction capacitance from the inverters, the latch and the phase buffer. Neither kind alone follows the ring period over temperature, and the two err in opposite directions.

## 3. Fix

Each code unit is a 2.29 µm square MIM capacitor on a switched bottom plate together with a gate pair of the ring's kinds (pMOS 4/0.3 and nMOS 2/0.3, channels driven to the rails when the unit is on and to the opposite rails when it is off, so that no channel floats). The mix was set between two trial sizes and leaves -0.8% at -40 °C and -0.5% at 85 °C (dtc bench points, tt, schematic). The two ends cannot be zeroed together with this one ratio, because the residual is curved. If the ring node changes its mix of MIM and device capacitance, the units must follow it.
