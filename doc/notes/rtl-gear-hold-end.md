# Gear hold kept lock with the code at an end

With gear_hold set, handover off (BAND_STEP of 0) and dec_a stuck at 1, the fine code ran to 1023 in 766 drive cycles and locked stayed 1 (Icarus, RTL, behavioural decision model). With dec_a stuck at 0 the same held at the bottom of the range.

Gear hold masked the whole loss test, including the code at either end, although it is meant to mask only the movement test for the relock test.

Gear hold now masks the movement test and the change to the relock gear only. In the same testbench a code at 1023 or 0 cleared locked with the gear index still at 5, a move of 40 codes under gear hold kept locked, and lock returned about 790 and 1,310 drive cycles after the decisions were released.
