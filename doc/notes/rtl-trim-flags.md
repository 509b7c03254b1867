# Trim write kept the flags of the previous band check

B stuck at 1 through the start-up set band_fail and timeout. With B healthy again, a TRIM_A0 write in TRACK restarted the band search, and both flags stayed set through the search and after the repeated check reached TRACK with a healthy lock (Icarus, RTL, behavioural decision model, STATUS 0x0d98).

The trim write restarted the search without clearing the flags, which only a restart or a preset load cleared.

A trim write from TRACK now clears band_fail, timeout and b_range. cal_fail is kept, because the calibration is not repeated. In the same testbench STATUS read 0x0002 right after the write and 0x0518 after the repeated check.
