# Preset of the co-simulated logic

## What failed
The logic loaded its preset at the third rising edge of clk_drv after reset,
through the reset synchroniser, so every closed-loop run spent three to four
drive cycles (about 150 CPU s each on transistors) before its first update.

## Cause
The preset inputs act only once the synchronised reset has been released,
which takes two clock edges, and the first edge was used to apply the reset.

## Fix
The co-simulation wrapper (luzrc_cosim) clocks the logic with clk_drv XOR a
boot input. The deck gives three boot pulses of 1 ns in the first 16 ns,
the first while rst_n is low, so the reset and its synchroniser are passed
before the drive clock runs, and the first rising edge of clk_drv loads the
preset inputs as the logic's starting state. No drive cycle is spent on
reset, and the register port is not used. Until that edge the wrapper shows
the preset codes to the analog blocks, so the analog side runs on them from
the operating point. The in-lock runs are therefore the part of a drive
cycle up to that first edge (the preset cycle) and ten drive cycles after it.
