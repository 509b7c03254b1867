* search_toy.sp     stand-ins with known sampler delays for the search
.param vdd=1.8
vmid mid 0 0.9

* A: decision on a copy of the ramp 250 ps late
vra ra 0 pwl(0 -0.06 140n 0.36)
vsa sa 0 pwl(0 -0.06 0.25n -0.06 140.25n 0.36)
epa inap mid ra 0 0.5
ena inan mid ra 0 -0.5
vta ta 0 pwl(0 1.8 1n 1.8)
bcka clka 0 v = 1.8 - v(ta)
sha sa hold_a ta 0 track
cha hold_a 0 1p
bdeca deca 0 v = v(hold_a) > 0 ? 1.8 : 0

* B: 400 ps late, steeper ramp
vrb rb 0 pwl(0 -0.08 140n 0.48)
vsb sb 0 pwl(0 -0.08 0.4n -0.08 140.4n 0.48)
epb inbp mid rb 0 0.5
enb inbn mid rb 0 -0.5
vtb tb 0 pwl(0 1.8 1n 1.8)
bckb clkb 0 v = 1.8 - v(tb)
shb sb hold_b tb 0 track
chb hold_b 0 1p
bdecb decb 0 v = v(hold_b) > 0 ? 1.8 : 0

* tracks while the target input is high, holds from its first fall
.model track sw vt=1.79 vh=0 ron=1m roff=1e15
