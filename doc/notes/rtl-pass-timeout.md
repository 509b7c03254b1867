# Start-up hung with a stuck B decision

With dec_b stuck at 1 or 0 and a behavioural A that locks, the start-up stayed in ACQUIRE for good (Icarus, RTL, 120,000 drive cycles without leaving the state). No flag was set.

A pass ended only on a lock with a steady B average, or on its update limit while A was unlocked. A stuck B steps the same way every time, so its step never falls back to one code and no average is steady, while A stays locked and the limit did not apply.

A pass now fails when it reaches 511 drive cycles from its fine-code load, whatever the lock state, and sets the new STATUS bit timeout. The same count bounds the band step measurement and the boundary locks, which also set timeout. With B stuck at either value the start-up reached TRACK after 21,078 drive cycles with band_fail and timeout set. A healthy start-up in the same testbench reached TRACK after 3,690 drive cycles with neither flag, its passes taking about 70 drive cycles each.
