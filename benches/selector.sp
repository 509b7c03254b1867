* luzrc selector testbench
* ==============================================================================
* selector.sp     divider, phase selector and output buffer testbench
* ==============================================================================

.param tdco  = {1/28e6}
.param tdrv  = {32*tdco}
.param tsync = 100u
.param tedge = 100p

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd    vdd  0 {vdd}
Vss    vss  0 0
Vddout vddo 0 {vdd}

* ------------------------------------------------------------------------------
* Ring phases, 28 MHz, through kit inverters
* ------------------------------------------------------------------------------
Vring0 ring0 0 pulse({vdd} 0 {0*tdco/8} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vring1 ring1 0 pulse({vdd} 0 {1*tdco/8} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vring2 ring2 0 pulse({vdd} 0 {2*tdco/8} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vring3 ring3 0 pulse({vdd} 0 {3*tdco/8} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vring4 ring4 0 pulse({vdd} 0 {4*tdco/8} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vring5 ring5 0 pulse({vdd} 0 {5*tdco/8} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vring6 ring6 0 pulse({vdd} 0 {6*tdco/8} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vring7 ring7 0 pulse({vdd} 0 {7*tdco/8} {tedge} {tedge} {tdco/2-tedge} {tdco})

Xring0 ring0 vss vss vdd vdd ph0 sky130_fd_sc_hd__inv_2
Xring1 ring1 vss vss vdd vdd ph1 sky130_fd_sc_hd__inv_2
Xring2 ring2 vss vss vdd vdd ph2 sky130_fd_sc_hd__inv_2
Xring3 ring3 vss vss vdd vdd ph3 sky130_fd_sc_hd__inv_2
Xring4 ring4 vss vss vdd vdd ph4 sky130_fd_sc_hd__inv_2
Xring5 ring5 vss vss vdd vdd ph5 sky130_fd_sc_hd__inv_2
Xring6 ring6 vss vss vdd vdd ph6 sky130_fd_sc_hd__inv_2
Xring7 ring7 vss vss vdd vdd ph7 sky130_fd_sc_hd__inv_2

* ph0 for the divider and the output buffer has its own inverter, so every
* selector input sees the same load
Xring0d ring0 vss vss vdd vdd ph0_clk sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
Xdiv ph0_clk st4 st3 st2 st1 st0 i q ib qb vdd vss luzrc_div32

Xsel ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 st4 st3 st2 st1 st0
+ sel_st4 sel_st3 sel_st2 sel_st1 sel_st0 sel_ph2 sel_ph1 sel_ph0 edge vdd vss luzrc_selector

Xout ph0_clk clk_out vddo vss luzrc_outbuf

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* two driver sets on each drive phase, a kit inv_4 standing in for each
Xload_i1  i  vss vss vdd vdd load_i1  sky130_fd_sc_hd__inv_4
Xload_i2  i  vss vss vdd vdd load_i2  sky130_fd_sc_hd__inv_4
Xload_q1  q  vss vss vdd vdd load_q1  sky130_fd_sc_hd__inv_4
Xload_q2  q  vss vss vdd vdd load_q2  sky130_fd_sc_hd__inv_4
Xload_ib1 ib vss vss vdd vdd load_ib1 sky130_fd_sc_hd__inv_4
Xload_ib2 ib vss vss vdd vdd load_ib2 sky130_fd_sc_hd__inv_4
Xload_qb1 qb vss vss vdd vdd load_qb1 sky130_fd_sc_hd__inv_4
Xload_qb2 qb vss vss vdd vdd load_qb2 sky130_fd_sc_hd__inv_4

Cdtc   edge    0 10f
Cclock clk_out 0 2p

* ------------------------------------------------------------------------------
* Selector codes, changed 1 ns after ib rises
* ------------------------------------------------------------------------------
* tsync is found by a first, short run, because the divider starts from its
* own power-up state
Vcode_sel_st4 code_sel_st4 0 pwl(0 {vdd}
+ {tsync+0*tdrv} {vdd} {tsync+0*tdrv+0.1n} {vdd} {tsync+1*tdrv} {vdd} {tsync+1*tdrv+0.1n} {vdd} {tsync+2*tdrv} {vdd} {tsync+2*tdrv+0.1n} {vdd} {tsync+3*tdrv} {vdd} {tsync+3*tdrv+0.1n} {vdd}
+ {tsync+4*tdrv} {vdd} {tsync+4*tdrv+0.1n} {vdd} {tsync+5*tdrv} {vdd} {tsync+5*tdrv+0.1n} {vdd} {tsync+6*tdrv} {vdd} {tsync+6*tdrv+0.1n} {vdd} {tsync+7*tdrv} {vdd} {tsync+7*tdrv+0.1n} {vdd}
+ {tsync+8*tdrv} {vdd} {tsync+8*tdrv+0.1n} {vdd} {tsync+9*tdrv} {vdd} {tsync+9*tdrv+0.1n} {vdd} {tsync+10*tdrv} {vdd} {tsync+10*tdrv+0.1n} {vdd})
Vcode_sel_st3 code_sel_st3 0 pwl(0 {vdd}
+ {tsync+0*tdrv} {vdd} {tsync+0*tdrv+0.1n} {vdd} {tsync+1*tdrv} {vdd} {tsync+1*tdrv+0.1n} 0 {tsync+2*tdrv} 0 {tsync+2*tdrv+0.1n} {vdd} {tsync+3*tdrv} {vdd} {tsync+3*tdrv+0.1n} 0
+ {tsync+4*tdrv} 0 {tsync+4*tdrv+0.1n} {vdd} {tsync+5*tdrv} {vdd} {tsync+5*tdrv+0.1n} {vdd} {tsync+6*tdrv} {vdd} {tsync+6*tdrv+0.1n} {vdd} {tsync+7*tdrv} {vdd} {tsync+7*tdrv+0.1n} {vdd}
+ {tsync+8*tdrv} {vdd} {tsync+8*tdrv+0.1n} {vdd} {tsync+9*tdrv} {vdd} {tsync+9*tdrv+0.1n} {vdd} {tsync+10*tdrv} {vdd} {tsync+10*tdrv+0.1n} 0)
Vcode_sel_st2 code_sel_st2 0 pwl(0 {vdd}
+ {tsync+0*tdrv} {vdd} {tsync+0*tdrv+0.1n} {vdd} {tsync+1*tdrv} {vdd} {tsync+1*tdrv+0.1n} 0 {tsync+2*tdrv} 0 {tsync+2*tdrv+0.1n} {vdd} {tsync+3*tdrv} {vdd} {tsync+3*tdrv+0.1n} 0
+ {tsync+4*tdrv} 0 {tsync+4*tdrv+0.1n} {vdd} {tsync+5*tdrv} {vdd} {tsync+5*tdrv+0.1n} {vdd} {tsync+6*tdrv} {vdd} {tsync+6*tdrv+0.1n} 0 {tsync+7*tdrv} 0 {tsync+7*tdrv+0.1n} 0
+ {tsync+8*tdrv} 0 {tsync+8*tdrv+0.1n} 0 {tsync+9*tdrv} 0 {tsync+9*tdrv+0.1n} 0 {tsync+10*tdrv} 0 {tsync+10*tdrv+0.1n} 0)
Vcode_sel_st1 code_sel_st1 0 pwl(0 {vdd}
+ {tsync+0*tdrv} {vdd} {tsync+0*tdrv+0.1n} {vdd} {tsync+1*tdrv} {vdd} {tsync+1*tdrv+0.1n} 0 {tsync+2*tdrv} 0 {tsync+2*tdrv+0.1n} {vdd} {tsync+3*tdrv} {vdd} {tsync+3*tdrv+0.1n} 0
+ {tsync+4*tdrv} 0 {tsync+4*tdrv+0.1n} {vdd} {tsync+5*tdrv} {vdd} {tsync+5*tdrv+0.1n} 0 {tsync+6*tdrv} 0 {tsync+6*tdrv+0.1n} {vdd} {tsync+7*tdrv} {vdd} {tsync+7*tdrv+0.1n} {vdd}
+ {tsync+8*tdrv} {vdd} {tsync+8*tdrv+0.1n} 0 {tsync+9*tdrv} 0 {tsync+9*tdrv+0.1n} 0 {tsync+10*tdrv} 0 {tsync+10*tdrv+0.1n} 0)
Vcode_sel_st0 code_sel_st0 0 pwl(0 {vdd}
+ {tsync+0*tdrv} {vdd} {tsync+0*tdrv+0.1n} {vdd} {tsync+1*tdrv} {vdd} {tsync+1*tdrv+0.1n} 0 {tsync+2*tdrv} 0 {tsync+2*tdrv+0.1n} {vdd} {tsync+3*tdrv} {vdd} {tsync+3*tdrv+0.1n} 0
+ {tsync+4*tdrv} 0 {tsync+4*tdrv+0.1n} 0 {tsync+5*tdrv} 0 {tsync+5*tdrv+0.1n} {vdd} {tsync+6*tdrv} {vdd} {tsync+6*tdrv+0.1n} {vdd} {tsync+7*tdrv} {vdd} {tsync+7*tdrv+0.1n} 0
+ {tsync+8*tdrv} 0 {tsync+8*tdrv+0.1n} {vdd} {tsync+9*tdrv} {vdd} {tsync+9*tdrv+0.1n} 0 {tsync+10*tdrv} 0 {tsync+10*tdrv+0.1n} {vdd})
Vcode_sel_ph2 code_sel_ph2 0 pwl(0 {vdd}
+ {tsync+0*tdrv} {vdd} {tsync+0*tdrv+0.1n} {vdd} {tsync+1*tdrv} {vdd} {tsync+1*tdrv+0.1n} {vdd} {tsync+2*tdrv} {vdd} {tsync+2*tdrv+0.1n} 0 {tsync+3*tdrv} 0 {tsync+3*tdrv+0.1n} {vdd}
+ {tsync+4*tdrv} {vdd} {tsync+4*tdrv+0.1n} 0 {tsync+5*tdrv} 0 {tsync+5*tdrv+0.1n} 0 {tsync+6*tdrv} 0 {tsync+6*tdrv+0.1n} {vdd} {tsync+7*tdrv} {vdd} {tsync+7*tdrv+0.1n} {vdd}
+ {tsync+8*tdrv} {vdd} {tsync+8*tdrv+0.1n} {vdd} {tsync+9*tdrv} {vdd} {tsync+9*tdrv+0.1n} 0 {tsync+10*tdrv} 0 {tsync+10*tdrv+0.1n} 0)
Vcode_sel_ph1 code_sel_ph1 0 pwl(0 {vdd}
+ {tsync+0*tdrv} {vdd} {tsync+0*tdrv+0.1n} {vdd} {tsync+1*tdrv} {vdd} {tsync+1*tdrv+0.1n} {vdd} {tsync+2*tdrv} {vdd} {tsync+2*tdrv+0.1n} {vdd} {tsync+3*tdrv} {vdd} {tsync+3*tdrv+0.1n} {vdd}
+ {tsync+4*tdrv} {vdd} {tsync+4*tdrv+0.1n} 0 {tsync+5*tdrv} 0 {tsync+5*tdrv+0.1n} 0 {tsync+6*tdrv} 0 {tsync+6*tdrv+0.1n} {vdd} {tsync+7*tdrv} {vdd} {tsync+7*tdrv+0.1n} 0
+ {tsync+8*tdrv} 0 {tsync+8*tdrv+0.1n} 0 {tsync+9*tdrv} 0 {tsync+9*tdrv+0.1n} {vdd} {tsync+10*tdrv} {vdd} {tsync+10*tdrv+0.1n} 0)
Vcode_sel_ph0 code_sel_ph0 0 pwl(0 {vdd}
+ {tsync+0*tdrv} {vdd} {tsync+0*tdrv+0.1n} {vdd} {tsync+1*tdrv} {vdd} {tsync+1*tdrv+0.1n} {vdd} {tsync+2*tdrv} {vdd} {tsync+2*tdrv+0.1n} 0 {tsync+3*tdrv} 0 {tsync+3*tdrv+0.1n} {vdd}
+ {tsync+4*tdrv} {vdd} {tsync+4*tdrv+0.1n} {vdd} {tsync+5*tdrv} {vdd} {tsync+5*tdrv+0.1n} 0 {tsync+6*tdrv} 0 {tsync+6*tdrv+0.1n} 0 {tsync+7*tdrv} 0 {tsync+7*tdrv+0.1n} {vdd}
+ {tsync+8*tdrv} {vdd} {tsync+8*tdrv+0.1n} 0 {tsync+9*tdrv} 0 {tsync+9*tdrv+0.1n} {vdd} {tsync+10*tdrv} {vdd} {tsync+10*tdrv+0.1n} 0)

Xcode_st4 code_sel_st4 vss vss vdd vdd sel_st4 sky130_fd_sc_hd__inv_2
Xcode_st3 code_sel_st3 vss vss vdd vdd sel_st3 sky130_fd_sc_hd__inv_2
Xcode_st2 code_sel_st2 vss vss vdd vdd sel_st2 sky130_fd_sc_hd__inv_2
Xcode_st1 code_sel_st1 vss vss vdd vdd sel_st1 sky130_fd_sc_hd__inv_2
Xcode_st0 code_sel_st0 vss vss vdd vdd sel_st0 sky130_fd_sc_hd__inv_2
Xcode_ph2 code_sel_ph2 vss vss vdd vdd sel_ph2 sky130_fd_sc_hd__inv_2
Xcode_ph1 code_sel_ph1 vss vss vdd vdd sel_ph1 sky130_fd_sc_hd__inv_2
Xcode_ph0 code_sel_ph0 vss vss vdd vdd sel_ph0 sky130_fd_sc_hd__inv_2

.control
* ------------------------------------------------------------------------------
* Power-up run to find the phase of the divider
* ------------------------------------------------------------------------------
tran 0.05n 1.8u 0 0.7n
let half = mean(v(vdd))/2
meas tran t_ib when v(ib)=$&half rise=1 td=0.6u
let tsync_new = t_ib + 1n
set tsync_value = "$&tsync_new"
alterparam tsync = $&tsync_new
reset

* ------------------------------------------------------------------------------
* Code run
* ------------------------------------------------------------------------------
tran 0.05n 15.1u 0 0.7n
let half = mean(v(vdd))/2
let tsync_new = $tsync_value
let tdco = 1/28e6
let tdrv = 32*tdco
compose codes values 0 120 5 120 14 23 33 42 51 60 119
let cycles = length(codes)
let offset = vector(cycles)
let edges  = vector(cycles)

* rising edges of the selector output as a 0/1 vector
let high = v(edge) gt half
let last = length(high) - 1
let before = last - 1
let rising = (high[1,$&last] - high[0,$&before]) gt 0
let stamp = time[1,$&last]

let m = 0
while m < cycles
  let t_code = tsync_new + m*tdrv
  let t_i = 0
  let t_e = 0
  meas tran t_i when v(i)=$&half rise=1 td=$&t_code
  let t_open = t_i - tdco/4
  meas tran t_e when v(edge)=$&half rise=1 td=$&t_open
  let offset[m] = t_e - t_i - codes[m]*tdco/8
  let window = (stamp ge t_open) and (stamp lt t_open + tdrv)
  let edges[m] = mean(rising*window)*length(window)
  let m = m + 1
end
* At the 0.7 ns step the edge times carry an integration error of about ten
* picoseconds that depends on the events sharing each step, and it dominates
* mismatch_ps and t0_ns.
let t0 = mean(offset)
let t0_ns = t0*1e9
let mismatch_ps = vecmax(abs(offset - t0))*1e12
let edges_min = vecmin(edges)
let edges_max = vecmax(edges)

* ------------------------------------------------------------------------------
* Quadrature, one late drive cycle
* ------------------------------------------------------------------------------
let t_ref = tsync_new + 8*tdrv
meas tran qi_r  when v(i)=$&half  rise=1 td=$&t_ref
meas tran qq_r  when v(q)=$&half  rise=1 td=$&qi_r
meas tran qib_r when v(ib)=$&half rise=1 td=$&qi_r
meas tran qqb_r when v(qb)=$&half rise=1 td=$&qi_r
meas tran qi_f  when v(i)=$&half  fall=1 td=$&qi_r
meas tran qq_f  when v(q)=$&half  fall=1 td=$&qi_r
let t_half = qi_r + tdrv/2
meas tran qib_f when v(ib)=$&half fall=1 td=$&t_half
meas tran qqb_f when v(qb)=$&half fall=1 td=$&qi_r
compose quad_dev values 0 0 0 0 0 0 0
let quad_dev[0] = qq_r  - qi_r - tdrv/4
let quad_dev[1] = qib_r - qi_r - tdrv/2
let quad_dev[2] = qqb_r - qi_r - 3*tdrv/4
let quad_dev[3] = qi_f  - qi_r - tdrv/2
let quad_dev[4] = qq_f  - qi_r - 3*tdrv/4
let quad_dev[5] = qib_f - qi_r - tdrv
let quad_dev[6] = qqb_f - qi_r - tdrv/4
let quad_error_ps = vecmax(abs(quad_dev))*1e12

* ------------------------------------------------------------------------------
* Output buffer into 2 pF
* ------------------------------------------------------------------------------
let t_late = 13u
meas tran ob_r when v(clk_out)=$&half rise=1 td=$&t_late
meas tran ob_f when v(clk_out)=$&half fall=1 td=$&ob_r
let t_stop = ob_r + 16*tdco
meas tran ob_i avg i(Vddout) from=$&ob_r to=$&t_stop
let outbuf_duty_pct = (ob_f - ob_r)/tdco*100
let outbuf_power_mw = -ob_i*2*half*1e3

let m = 0
while m < cycles
  let code = codes[m]
  let offset_ps = offset[m]*1e12
  let count = edges[m]
  echo "code $&code offset $&offset_ps ps, $&count edges"
  let m = m + 1
end
echo "t0_ns = $&t0_ns"
echo "mismatch_ps = $&mismatch_ps"
echo "edges_per_cycle = $&edges_min"
echo "edges_per_cycle = $&edges_max"
echo "quad_error_ps = $&quad_error_ps"
echo "outbuf_duty_pct = $&outbuf_duty_pct"
echo "outbuf_power_mw = $&outbuf_power_mw"
.endc

.end
