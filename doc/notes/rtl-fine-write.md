# FINE writes replaced a load or were lost

A FINE write waits for the next A update of the fine loop. A write made while the loop was stopped, in IDLE or during the band search, was still waiting when the sequencer loaded the fine code at mid-scale for the acquisition, so the first update jumped to the written code instead of stepping from 512 (Icarus, RTL, a write of 100 gave a first update to 100).

The same testbench showed that a write arriving at the edge of an A update was cleared by that update and never applied, so a FINE write while tracking was lost at one of the two parities of the drive cycle.

A load now discards a waiting write, including one that arrives with the load, and a write that arrives with an update is kept for the next one. In the same testbench the acquisition started from 512 with a first step of 32, and a write while tracking landed at both parities.
