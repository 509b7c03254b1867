# Gated sink disturbed the ramp and its own bias

## 1. Failure

The first DTC gated its 80 µA sink with a switch between the sink transistor MO and the ramp. At every edge the ramp fell from 1.8 V to about 1.1 V within 150 ps, before any code capacitor had been discharged, and the delay per unit capacitor ran from 47 ps for code 1 to 66 ps for code 32 (scratch transient at fixed codes, tt, schematic).

With the switch moved to the source of MO, the ramp stayed clean, but the full scale at fixed idtc still moved by about 4% when the MOS decoupling capacitor on nbias was made four times larger (same scratch deck, tt, schematic).

## 2. Cause

With the switch open, the drain of MO collapses to vss and its channel (32 units of 0.42/1, about 0.5 pF in triode) charges from the ramp when the switch closes. The ramp drop depended on the code capacitance, so the charge did not act as a fixed offset.

At the source, the switch still forms MO's channel at every edge, and the channel charge is drawn through the gate from nbias. The resulting dip in the sink current lasts longer than the ramp, scales with the overdrive of MO and so with temperature.

## 3. Fix

MG sits in the source of MO, and MK, a MOS capacitor of 18 sink units with its gate on nbias and its source and drain on the gate signal edged, returns about the charge that MO draws. The kick then follows the overdrive of MO as its cause does. The nbias decoupling is 1.7 pF (MCD), which also lets nbias settle within one drive cycle after a gain step. The diode MN has a replica of one MG unit in its source (MNS), so the on-resistance of MG does not set the mirror ratio.
