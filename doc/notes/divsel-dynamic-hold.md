# Divider dynamic nodes at ff and 85 °C

## 1. Failure

A divider-only run at ff, 1.89 V and 85 °C (schematic) showed the output node of the third TSPC stage sitting between 0.8 V and 1.0 V while it was meant to hold, and i toggled every 143 ns instead of every 571 ns. At tt, ss and ff (-40 °C) the same netlist counted correctly.

## 2. Cause

The third TSPC stage is clocked at 7 MHz and holds its nodes for 71 ns, and the Johnson flops hold theirs for 143 ns. With minimum-length devices the subthreshold leakage at ff and 85 °C discharges these nodes within that time, and a sagging clock node then turns on both stacks of the next stage.

## 3. Fix

The second and third TSPC stages and both Johnson flops use L = 0.5 µm. The first stage, clocked at 28 MHz, keeps minimum length. After the change the same run at ff, 1.89 V and 85 °C counted correctly and gave a quadrature error of 6.9 ps.

A 5.4 µs cut of the selector testbench at ff, 1.89 V and 85 °C (codes 0, 120 and 5, schematic) then gave exactly one edge per drive cycle at the selected code, with a quadrature error of 3.6 ps. The selector's own C2MOS nodes hold for at most half a DCO cycle.
