# Gear indices above gear 1

The gear index is three bits wide, and the step is 32 shifted right by the index, so indices 6 and 7 give a step of zero. A GEARS write of 6 or 7 in either field was accepted and read back unchanged. The shift on a reversal tested only for index 5, so 6 went to 7 and 7 wrapped to 0, a 32-code step. In Icarus (RTL, a preset gear of 6 and decisions that reverse at every A update) the code held still for two updates while the index went from 6 to 7 and then to 0.

A GEARS write with either index above 5 is now refused as a whole, the fine loop ignores a load gear above 5, and a reversal shifts the gear only while the index is below 5. The same testbench then saw the index rise from 0 to 5 and the code move at every update.
