# Selector and divider device count

## 1. Failure

The first selector decoded sel_ph into eight one-hot lines and gated each phase with its own enable flop, and the first divider used static master-slave flops. Together they held 463 transistors. In a 300 ns schematic run of the selector testbench at tt, the transient took 20 s of CPU for 1466 time points (about 14 ms a point), which puts the 21.6 µs testbench near 25 minutes and leaves too little of the closed loop's 30 minutes for the other blocks.

## 2. Cause

Every device is evaluated at every time point, whether it switches or not, and the eight ring phases force short steps every T/16. The cost therefore follows the device count, not the activity.

## 3. Fix

The phase is chosen by two pass-gate trees driven by sel_ph directly, one for the edge and one for the clock of a single window flop, so the decoder and seven of the eight enable flops are gone. The divider flops that are clocked on every DCO cycle are C2MOS, and the Johnson counter is C2MOS with a static inverter on each output. The two cells now hold 299 transistors (107 in the divider, 192 in the selector).
