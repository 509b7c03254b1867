# Sampler decision depended on the previous decision

## 1. Failure

With the SR latch (NAND gates) driven straight from the StrongARM outputs, the target delay at which filter A's decision flipped was about 1 ns earlier after a 1 than after a 0 (coarse walk of luzrc/frontend.py, tt, schematic).

## 2. Cause

The latch state changes the gate load that each StrongARM output sees during regeneration, so the previous decision becomes an offset.

## 3. Fix

An inverter now buffers each StrongARM output and the latch is built of NOR gates. After the change both interleaved walks agree to within the 0.4 ns coarse step. A first decision after a run of equal decisions can still disagree at the 10 ps scale, so the crossing search takes the threshold with the fewest disagreeing decisions.
