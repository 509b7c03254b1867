# Gain trim too slow for a 9-bit range

The DTC's gain trim was widened from 7 to 9 bits, because the trim needed spans about 67% to 160% of T_DCO/8 over the corners at a step of at most 14 ps. With the trim stepping one code at a time from its reset value of 256, trims of 20 and 491 (4% inside either end) both stopped at the trim's limit of 16,384 drive cycles with cal_fail set and the gain at 256 (Icarus, tb_gain_bound on a copy of the RTL with one-code steps, behavioural decision model).

Such a trim needs about 236 steps to reach the code and 16 more for the reversals, about 32,000 drive cycles at 128 drive cycles a step. Doubling the limit would have doubled the worst start-up time as well.

The trim now starts with steps of 32 codes and halves the step at each reversal. A coarse step that would reach an end stops one code short of it, and only reversals made with one-code steps are counted and averaged, so the end of the trim is unchanged. The limits stay at 16,384 drive cycles for the trim and 16,896 for CAL_GAIN. In the same testbench on the RTL as it stands, the two trims finished after 4,098 and 3,970 drive cycles (about 32 steps) with results of 21 and 492, and a trim that wanders between 160 and 360 still stopped at the limit with cal_fail. With the model gain drawn from 8 codes around the centre at every comparison, trims centred on 100 and 400 finished after at most 4,994 and 5,378 drive cycles with results of 100 and 400.

With 9-bit gains and the coarse steps the Yosys synthesis of luzrc_logic grew from 8,604 to 9,206 cells.
