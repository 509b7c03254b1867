# DTC_GAIN write at the start of the gain trim

A DTC_GAIN write whose strobe reached the gain trim at the edge that started it left the start-up in CAL_GAIN for good (Icarus, RTL, behavioural decision model, 60,000 drive cycles without leaving the state, trim at the written 20, STATUS 0x0506). No flag was set.

The trim took the write in place of the start, so it never became active and never reported done, and CAL_GAIN had no limit of its own.

The start now takes priority over a DTC_GAIN write, which is dropped because the trim starts from its reset value. CAL_GAIN also gives up after 16,896 drive cycles, the trim's own limit and one pass, and sets the new STATUS bit gain_timeout with cal_fail. In the directed testbench of the gain collision the colliding write left CAL_GAIN after 2,943 drive cycles with the trim at 71 against a model gain of 70 and no flag, and a trim whose done was withheld left CAL_GAIN after 16,896 drive cycles with STATUS 0x2067.
