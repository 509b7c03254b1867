# Selector ph0 path slowed by the window

## 1. Failure

In the first selector bench run with tight tolerances (tt, schematic, 0.18 ns and 0.09 ns steps alike) the path delay on ph0 was 368 ps against 363 ps on the other seven phases, so the mismatch was 5.2 ps against 5 ps.

## 2. Cause

The window latches were clocked by psel, the node that also drives the edge gate. On ph0 the state changes as the edge passes, so match and window_in switch while the first window latch is transparent, and its switching loads psel through the gate capacitance of its clock devices. No other phase sees the state change during its edge.

## 3. Fix

The window clock wclk and its complement now come from their own inverter on tree_out, and psel drives only the edge gate. The same run then gave 346 ps on ph0 and 344.3 ps to 345.6 ps on the other phases, a mismatch of 1.7 ps.
