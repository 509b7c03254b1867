* luzrc preamplifier: gain at both supply ends
* ==============================================================================
* preamp.sp     preamplifier gain bench at one corner
* ==============================================================================

* ------------------------------------------------------------------------------
* Bias, filter stand-in and clock
* ------------------------------------------------------------------------------

vbias vb   0 {vdd}
vcmp  vc   0 {vdd}
vstim vs   0 {vdd}
xbias ibias_dco ibias_a ibias_b vref vb 0 luzrc_bias
xdco  ibias_dco ibias_dco 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
xdb   ibias_b ibias_b 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1

* 1 mV at the filter, settled before each decision; the source is the filter
* capacitor with a resistance that settles in 6 ns
.param vstep = 1m
vmid mid 0 {vdd/2}
vdf  df  0 pwl(0 {-5*vstep} 20n {-5*vstep} 21n {vstep} 60n {vstep} 61n {-vstep})
ep   sp  mid df 0 0.5
en   sn  mid df 0 -0.5
rsp  sp  inp 6k
rsn  sn  inn 6k
csp  inp 0 1p
csn  inn 0 1p

vst st 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd}
+ 80n {vdd} 80.1n 0 90n 0 90.1n {vdd})
xck st 0 0 vs vs clk sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Preamplifier, sampler and load
* ------------------------------------------------------------------------------

xzcd inp inn ibias_a zp zn vc 0 luzrc_zcd
xsmp clk zp zn dec vc 0 luzrc_sampler
xld  dec 0 0 vs vs dl sky130_fd_sc_hd__inv_2

.option method=trap

.control

* operating point at the crossing
alter @vdf[pwl] = [ 0 0 1u 0 ]
op
let preamp_tail_v = v(xzcd.tail)
let preamp_cm_v   = (v(zp) + v(zn))/2
let preamp_ma     = -i(vcmp)*1000
let half          = v(vb)/2
set vsup = "$&v(vb)"
set static_ma = "$&preamp_ma"
print preamp_tail_v preamp_cm_v preamp_ma

* gain at the crossing, both supply ends
alterparam vdd = 1.71
reset
alter @vdf[pwl] = [ 0 -1m 1u -1m ]
op
let low = v(zp) - v(zn)
set low = "$&low"
alter @vdf[pwl] = [ 0 1m 1u 1m ]
op
let gain = (v(zp) - v(zn) - $low)/2m
set gain_low = "$&gain"
alterparam vdd = 1.89
reset
alter @vdf[pwl] = [ 0 -1m 1u -1m ]
op
let low = v(zp) - v(zn)
set low = "$&low"
alter @vdf[pwl] = [ 0 1m 1u 1m ]
op
let preamp_gain_low  = $gain_low
let preamp_gain_high = (v(zp) - v(zn) - $low)/2m
let preamp_gain_shift_pct = abs(preamp_gain_high - preamp_gain_low)/preamp_gain_low*100
print preamp_gain_low preamp_gain_high preamp_gain_shift_pct

.endc

.end
