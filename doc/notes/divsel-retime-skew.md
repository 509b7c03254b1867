# Divider retime skew

## 1. Failure

In a 5.4 µs cut of the selector testbench at tt (schematic), the rising edges of i, q, ib and qb were placed within 0.5 ps of their quarter positions, but every falling edge came 61 ps late, so i fell 61 ps after ib rose. The limit on quadrature error is 20 ps.

## 2. Cause

The retime flops are C2MOS and took clk directly and the inverted clock from one inverter. An output that falls needs the slave's pull-up, which waits for the inverted clock, while an output that rises needs only the pull-down on clk. The two directions therefore differed by one inverter delay.

## 3. Fix

ph0 is buffered once inside the divider. The true clock is taken from a second inverter and the inverted clock from an always-on pass gate of the same drive, so both reach the slaves together. The selector testbench at tt then gave a quadrature error of 12.9 ps (schematic), and a divider-only run with the same loads gave 4.6 ps at tt, 5.3 ps at ss and 5.9 ps at ff.
