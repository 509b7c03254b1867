* wrdata_rc.sp     28 MHz source, RC load and a 1 k supply load
V1   a   0  sin(0 1 28e6)
R1   a   b  1k
C1   b   0  1p
Vdd  vdd 0  1.8
Rdd  vdd 0  1k
.tran 0.5n 200n 0 0.5n
.control
set wr_singlescale
set wr_vecnames
run
wrdata wrdata_rc.txt v(a) v(b) i(vdd)
.endc
.end
