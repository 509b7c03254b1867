* luzrc selector testbench
* ==============================================================================
* selector.sp     phase selector and divider testbench
* ==============================================================================

.param tdco  = {1/28e6}
.param tdrv  = {32*tdco}
.param tedge = 100p
.param tstart = 10n
.param tsync = {tstart+tdco}
.param tstop = {tsync+33.3*tdco}
.csparam tstop = {tstop}

* At the default tolerances a 0.18 ns step moves the path delay by about 15 ps
* with the events that share its steps, three times the mismatch limit.
.option klu reltol=1e-4 trtol=1

* ------------------------------------------------------------------------------
* Supplies and drive rails
* ------------------------------------------------------------------------------
Vdd    vdd     0 {vdd}
Vss    vss     0 0
Vdrvhi vdrv_hi 0 {vdd/2+0.33}
Vdrvlo vdrv_lo 0 {vdd/2-0.33}
* the DTC's rail at its regulator's level, as the drive rails above
Vdtc   vdtc    0 1.61

* ------------------------------------------------------------------------------
* Ring phases, 28 MHz, through kit inverters
* ------------------------------------------------------------------------------
Vring0 ring0 0 pulse({vdd} 0 {tstart+0*tdco/8} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vring1 ring1 0 pulse({vdd} 0 {tstart+1*tdco/8} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vring2 ring2 0 pulse({vdd} 0 {tstart+2*tdco/8} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vring3 ring3 0 pulse({vdd} 0 {tstart+3*tdco/8} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vring4 ring4 0 pulse(0 {vdd} {tstart+0*tdco/8} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vring5 ring5 0 pulse(0 {vdd} {tstart+1*tdco/8} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vring6 ring6 0 pulse(0 {vdd} {tstart+2*tdco/8} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vring7 ring7 0 pulse(0 {vdd} {tstart+3*tdco/8} {tedge} {tedge} {tdco/2-tedge} {tdco})

Xring0 ring0 vss vss vdd vdd ph0 sky130_fd_sc_hd__inv_2
Xring1 ring1 vss vss vdd vdd ph1 sky130_fd_sc_hd__inv_2
Xring2 ring2 vss vss vdd vdd ph2 sky130_fd_sc_hd__inv_2
Xring3 ring3 vss vss vdd vdd ph3 sky130_fd_sc_hd__inv_2
Xring4 ring4 vss vss vdd vdd ph4 sky130_fd_sc_hd__inv_2
Xring5 ring5 vss vss vdd vdd ph5 sky130_fd_sc_hd__inv_2
Xring6 ring6 vss vss vdd vdd ph6 sky130_fd_sc_hd__inv_2
Xring7 ring7 vss vss vdd vdd ph7 sky130_fd_sc_hd__inv_2

* ph0 for the divider has its own inverter, so every selector input sees the
* same load
Xring0d ring0 vss vss vdd vdd ph0_clk sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Devices under test and their next stages
* ------------------------------------------------------------------------------
Xdiv ph0_clk st4 st3 st2 st1 st0 i q ib qb vdd vss luzrc_div32

Xsel ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 st4 st3 st2 st1 st0
+ sel_st4 sel_st3 sel_st2 sel_st1 sel_st0 sel_ph2 sel_ph1 sel_ph0 edge vdd vss luzrc_selector

* DTC at mid code and nominal gain, its samplers as a capacitor
Xdtc edge vdd vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss idtc target vdtc vss luzrc_dtc
Iidtc  idtc   0 10u
Ctarget target 0 20f

* both driver sets, each output into 1 pF standing in for its filter
Xdrva i q ib qb da0 da1 da2 da3 vdrv_hi vdrv_lo vdd vss luzrc_drv
Xdrvb i q ib qb db0 db1 db2 db3 vdrv_hi vdrv_lo vdd vss luzrc_drv
Cda0 da0 0 1p
Cda1 da1 0 1p
Cda2 da2 0 1p
Cda3 da3 0 1p
Cdb0 db0 0 1p
Cdb1 db1 0 1p
Cdb2 db2 0 1p
Cdb3 db3 0 1p

* ------------------------------------------------------------------------------
* Divider start state
* ------------------------------------------------------------------------------
* i rises on the second ph0 edge, at tsync. The state was read from a free
* run just before a ph0 edge, so the run needs no search for the divider phase.
.ic v(xdiv.div0_out)=0
.ic v(xdiv.div0_x)={vdd}
.ic v(xdiv.div0_y)={vdd}
.ic v(xdiv.div1_out)=0
.ic v(xdiv.div1_x)={vdd}
.ic v(xdiv.div1_y)={vdd}
.ic v(xdiv.div2_out)=0
.ic v(xdiv.div2_x)={vdd}
.ic v(xdiv.div2_y)={vdd}
.ic v(xdiv.ji_m)=0
.ic v(xdiv.ji_s)=0
.ic v(xdiv.jq_m)={vdd}
.ic v(xdiv.jq_s)=0
.ic v(xdiv.ri_m)=0
.ic v(xdiv.ri_s)={vdd}
.ic v(xdiv.rib_m)={vdd}
.ic v(xdiv.rib_s)=0
.ic v(xdiv.rq_m)=0
.ic v(xdiv.rq_s)={vdd}
.ic v(xdiv.rqb_m)={vdd}
.ic v(xdiv.rqb_s)=0

* ------------------------------------------------------------------------------
* Selector codes, through kit inverters
* ------------------------------------------------------------------------------
* Eight targets, one every four DCO cycles, in states 4, 8, ... 28 and 0 of the
* next drive cycle, with every phase once. A code is set 1.8 cycles before its
* target cycle. The state then ends in binary 11 while both codes end in 00, so
* no mix of their bits can open the window.
Vcode_sel_st4 code_sel_st4 0 pwl(0 {vdd} {tsync+14.2*tdco} {vdd} {tsync+14.2*tdco+0.1n} 0 {tsync+30.2*tdco} 0 {tsync+30.2*tdco+0.1n} {vdd})
Vcode_sel_st3 code_sel_st3 0 pwl(0 {vdd} {tsync+6.2*tdco} {vdd} {tsync+6.2*tdco+0.1n} 0 {tsync+14.2*tdco} 0 {tsync+14.2*tdco+0.1n} {vdd} {tsync+22.2*tdco} {vdd} {tsync+22.2*tdco+0.1n} 0 {tsync+30.2*tdco} 0 {tsync+30.2*tdco+0.1n} {vdd})
Vcode_sel_st2 code_sel_st2 0 pwl(0 0 {tsync+6.2*tdco} 0 {tsync+6.2*tdco+0.1n} {vdd} {tsync+10.2*tdco} {vdd} {tsync+10.2*tdco+0.1n} 0 {tsync+14.2*tdco} 0 {tsync+14.2*tdco+0.1n} {vdd} {tsync+18.2*tdco} {vdd} {tsync+18.2*tdco+0.1n} 0 {tsync+22.2*tdco} 0 {tsync+22.2*tdco+0.1n} {vdd} {tsync+26.2*tdco} {vdd} {tsync+26.2*tdco+0.1n} 0 {tsync+30.2*tdco} 0 {tsync+30.2*tdco+0.1n} {vdd})
Vcode_sel_st1 code_sel_st1 0 pwl(0 {vdd})
Vcode_sel_st0 code_sel_st0 0 pwl(0 {vdd})
Vcode_sel_ph2 code_sel_ph2 0 pwl(0 {vdd} {tsync+6.2*tdco} {vdd} {tsync+6.2*tdco+0.1n} 0 {tsync+10.2*tdco} 0 {tsync+10.2*tdco+0.1n} {vdd} {tsync+14.2*tdco} {vdd} {tsync+14.2*tdco+0.1n} 0 {tsync+22.2*tdco} 0 {tsync+22.2*tdco+0.1n} {vdd} {tsync+26.2*tdco} {vdd} {tsync+26.2*tdco+0.1n} 0 {tsync+30.2*tdco} 0 {tsync+30.2*tdco+0.1n} {vdd})
Vcode_sel_ph1 code_sel_ph1 0 pwl(0 0 {tsync+10.2*tdco} 0 {tsync+10.2*tdco+0.1n} {vdd} {tsync+18.2*tdco} {vdd} {tsync+18.2*tdco+0.1n} 0 {tsync+26.2*tdco} 0 {tsync+26.2*tdco+0.1n} {vdd})
Vcode_sel_ph0 code_sel_ph0 0 pwl(0 0 {tsync+6.2*tdco} 0 {tsync+6.2*tdco+0.1n} {vdd} {tsync+10.2*tdco} {vdd} {tsync+10.2*tdco+0.1n} 0 {tsync+14.2*tdco} 0 {tsync+14.2*tdco+0.1n} {vdd} {tsync+18.2*tdco} {vdd} {tsync+18.2*tdco+0.1n} 0 {tsync+22.2*tdco} 0 {tsync+22.2*tdco+0.1n} {vdd} {tsync+26.2*tdco} {vdd} {tsync+26.2*tdco+0.1n} 0 {tsync+30.2*tdco} 0 {tsync+30.2*tdco+0.1n} {vdd})

Xcode_sel_st4 code_sel_st4 vss vss vdd vdd sel_st4 sky130_fd_sc_hd__inv_2
Xcode_sel_st3 code_sel_st3 vss vss vdd vdd sel_st3 sky130_fd_sc_hd__inv_2
Xcode_sel_st2 code_sel_st2 vss vss vdd vdd sel_st2 sky130_fd_sc_hd__inv_2
Xcode_sel_st1 code_sel_st1 vss vss vdd vdd sel_st1 sky130_fd_sc_hd__inv_2
Xcode_sel_st0 code_sel_st0 vss vss vdd vdd sel_st0 sky130_fd_sc_hd__inv_2
Xcode_sel_ph2 code_sel_ph2 vss vss vdd vdd sel_ph2 sky130_fd_sc_hd__inv_2
Xcode_sel_ph1 code_sel_ph1 vss vss vdd vdd sel_ph1 sky130_fd_sc_hd__inv_2
Xcode_sel_ph0 code_sel_ph0 vss vss vdd vdd sel_ph0 sky130_fd_sc_hd__inv_2

.control
* ------------------------------------------------------------------------------
* Waveforms at the 0.18 ns step and again at half of it
* ------------------------------------------------------------------------------
* benches/selector.py makes the figures from these files. Fifteen digits keep
* every time to well under a femtosecond.
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(vdd) v(i) v(q) v(ib) v(qb) v(edge) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
compose steps values 0.18n 0.09n
foreach r 0 1
  let step = steps[$r]
  tran 0.05n $&tstop 0 $&step
  rusage trantime > selector_cpu_{$r}.txt
  rusage tranpoints
  wrdata selector_{$r}.txt v(vdd) v(i) v(q) v(ib) v(qb) v(edge) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
end
.endc

.end
