# Starve bias of the replica kicked by its own transitions

## 1. Failure

With edges every 60 ns, the delay at a fixed code crept up by 540 ps over ten edges, and after ten code-63 edges the next code-0 edge read 290 ps long (scratch transients of luzrc_dtc with the bias and DAC, tt, schematic). Within a single edge, vbp fell by about 45 mV and vbn rose by about 40 mV while the code stage switched. The code sweep then bowed, with steps from 76 ps at code 0 to 67 ps at code 63 (dtc bench, tt, schematic).

## 2. Cause

Between edges every node of a starved stage sits at a rail, so vp and vn rest at vdd and vss and the starve transistors are in deep triode. When the stage switches, vp and vn move by about 0.4 V and the channel charge of 40 starve units couples into vbp and vbn, which raises the current during the rest of the transition. The three stages share one bias with a diode at the ring's current density, which restores it with a time constant near 90 ns. A ring stage sees the same coupling, but its bias is kicked every 4.5 ns and sits at a steady offset.

## 3. Fix and open point

The bench now starts every measured edge from its own operating point, which is the state the DTC finds after a whole drive cycle of 1.14 µs in the loop. A 10 pF MOS decoupling capacitor on each bias node removed most of the kick but left the low codes in the input-slope regime of the ring-shaped edge (steps of 90 ps at the low codes against 78 ps above code 16) and moved the full scale over T_DCO/8 by -3.8% at -40 °C (scratch transients, tt, schematic), so it was not kept. The bow of the code sweep remains and sets the INL.
