# Selector and divider device count

## 1. Failure

The first selector decoded sel_ph into eight one-hot lines and gated each phase with its own enable flop, and the first divider used static master-slave flops. Together they held 463 transistors. In a 300 ns schematic run of the selector testbench at tt, the transient took 20 s of CPU for 1466 time points (about 14 ms a point), which puts the 21.6 µs testbench near 25 minutes and leaves too little of the closed loop's 30 minutes for the other blocks.

The second selector still had two trees, one for the edge and one for the window clock, with an inverter on each phase for each tree and two flops clocked by fixed phases. With the C2MOS divider it held 299 transistors (107 in the divider, 192 in the selector), and the core of the loop (DCO, divider, selector and DTC) ran at about 98 CPU s a simulated µs at tt and a 0.18 ns step.

## 2. Cause

ngspice evaluates every device at every iteration, because its default has no bypass and bypass moves the ring period. At a 0.18 ns maximum step the number of time points is set by the step. The cost therefore follows the device count of the whole deck, switching or not.

## 3. Fix

The phase is chosen by one pass-gate tree driven by sel_ph directly, shared by the edge and the window clock, and the window is two latches clocked by the selected phase (see the note on the shared tree). The divider flops that are clocked on every DCO cycle are C2MOS, and the Johnson counter is C2MOS with a static inverter on each output. The two cells now hold 221 transistors (107 in the divider, 114 in the selector).

The table gives the CPU time of a deck of DCO, divider, selector and DTC at tt (band 10, fine 620, selector code 120, DTC code 32), one ngspice thread with KLU, 0.18 ns maximum step, schematic. The two cells were run back to back for 0.6 µs each, twice, on a machine loaded with seven other simulations.

| Cells | Transistors in the deck | Iterations | CPU s a simulated µs |
|---|---|---|---|
| previous selector | 620 | 12746 | 115 |
| shared-tree selector | 542 | 12633 | 94 |
