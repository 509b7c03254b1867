* luzrc comparator: preamplifier tail, decision time and power
* ==============================================================================
* comparator.sp     preamplifier and sampler bench at one corner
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

* decision time for 1 mV at the corner's supply, then at half the step
alter @vdf[pwl] = [ 0 -5m 20n -5m 21n 1m 60n 1m 61n -1m ]
tran 2p 100n 0 20p
let half = v(vb)[0]/2
meas tran tc1 when v(clk)=$&half rise=2
meas tran td1 when v(dec)=$&half rise=1 from=20n
meas tran tc2 when v(clk)=$&half rise=3
meas tran td2 when v(dec)=$&half fall=1 from=60n
meas tran qcmp integ i(vcmp) from=30n to=70n
let full = max(td1 - tc1, td2 - tc2)*1e9
set full = "$&full"
let dynamic_c = -qcmp - $static_ma*1e-3*40e-9
let comparators_mw = 2*$vsup*($static_ma*1e-3 + dynamic_c*875e3)*1000
print comparators_mw
tran 1p 100n 0 10p
let half = v(vb)[0]/2
meas tran tc1 when v(clk)=$&half rise=2
meas tran td1 when v(dec)=$&half rise=1 from=20n
meas tran tc2 when v(clk)=$&half rise=3
meas tran td2 when v(dec)=$&half fall=1 from=60n
let decision_ns = $full
let decision_half_step_ns = max(td1 - tc1, td2 - tc2)*1e9
let decision_step_ratio = abs(decision_half_step_ns - decision_ns)/(0.1*(2 - decision_ns))
print decision_ns decision_half_step_ns decision_step_ratio
.endc

.end
