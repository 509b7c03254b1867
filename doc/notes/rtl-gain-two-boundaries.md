# DTC gain calibrated at two boundaries

The DTC's bias current idtc now comes from the bias reference's base current, so the DTC's full scale no longer follows the DCO frequency. The gain trim runs with A locked on a selector boundary, which puts the DCO up to 1.5% away from its tracking frequency, and the gain found there is then not the gain needed at θ_A.

The calibration now runs the gain trim at both boundaries either side of θ_A, (k, 0) and (k + 1, 0) with k taken from θ_A[13:6] when the calibration starts. The nearer boundary comes first. At each boundary A is locked on the boundary in even cycles, and its crossing is compared with the edge at code 64 of the step below in odd cycles, as before. The two results are read in DTC_GAIN_LOWER (0x11) and DTC_GAIN_UPPER (0x12). Outside the trim the gain in use is the line through them at θ_A, extended beyond the boundaries when θ_A moves to another selector step, rounded to the nearest code and limited to 0 to 127. DTC_GAIN reads that gain. A boundary that fails takes the other boundary's result and sets the new STATUS bit cal_single (bit 14), and cal_fail is set only when both fail, with both results at the reset value of 64. A DTC_GAIN write or a preset load sets both results, so the co-simulation wrapper keeps its ports, and its preset gain is in use from the load edge.

The line needs an 8 by 15 bit multiplier, and the Yosys synthesis of luzrc_logic grew from 7,569 to 8,604 cells. The second lock and trim lengthen the start-up, and the healthy start-up of the pass limit testbench reached TRACK after 6,700 drive cycles instead of 3,690.

The directed Icarus testbench tb_gain_two_boundaries (RTL, behavioural decision model) gives the lower boundary a model gain of 50 and the upper boundary 70. The results were 51 and 71 in both orders of calibration, and the gain in use equalled the line at 11 values of θ_A from 1728 to 2304, which include both boundaries, the midpoint, a tie rounded up, one step beyond either boundary and the limits at 0 and 127. A trim driven into an end at either boundary, and a boundary on which A did not lock, gave the other boundary's result in both registers with cal_single. Both trims driven into an end after a good calibration gave 64 with cal_fail. A preset gain of 33 was in use at the first falling edge after the load. With the planted bug tests/faults/gain-results-swapped.patch, which stores each result under the other boundary, the same testbench reported 12 failures. `python -m pytest -q tests/test_logic.py` passed all 26 tests.
