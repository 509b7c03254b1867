# Ring starts late after a supply ramp at ss

## 1. Failure

After a 1 µs supply ramp at ss (1.71 V, 85 °C) the ring reached full swing only at 1.16 µs, so the slowest phases showed 3 full-swing cycles between 1.0 µs and 1.3 µs against the 4 that the start-up row asks for (ring bench without its half-step runs, ss, schematic). At tt it showed 7 and at ff 11 (same bench).

## 2. Cause

The ring waits for its control current. The bias cores started only when the supply passed about 1.45 V, near 0.85 µs, and the DAC's small output current then has to pull ictl down across the gates of the four starve devices (about 1.4 pF) from 1.58 V at 1.0 µs to its working level of 0.6 V at 1.2 µs (ramp run with ictl probed, ss, schematic). Until then the stages are starved off. Nothing latches: the ring starts at full swing as soon as ictl settles.

## 3. Not yet fixed

Settling ictl faster means a lower mirror ratio from the diode Mpd to the starve devices, or a start-up pull-down on ictl released by the bias. The first raises the DAC current and changes the band plan, and neither has been run. The row stays as written and is missed at ss.
