# Gain trim bounded only by its step count

The DTC gain trim stopped only on 16 reversals, at either end of the trim, or after 255 steps of 64 comparisons. With comparisons that turned the trim back only at codes 40 and 90, it never finished and stayed in CAL_GAIN for 32,770 drive cycles (37 ms) before cal_fail was set (Icarus, RTL, behavioural decision model).

The trim is now limited to 16,384 drive cycles (18.7 ms, 128 steps) from its start, which sets cal_fail and leaves the trim at its reset value. The same case then ended after 16,386 drive cycles. Trims of 5 and 122, 4% inside either end of the range, still finished after 9,602 drive cycles (75 steps) without failing.
