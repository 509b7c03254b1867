* ==============================================================================
* luzrc_analog.spice     every analog block of luzrc
* ==============================================================================

.subckt luzrc_analog band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ sel_st4 sel_st3 sel_st2 sel_st1 sel_st0 sel_ph2 sel_ph1 sel_ph0
+ dtc_code5 dtc_code4 dtc_code3 dtc_code2 dtc_code1 dtc_code0 dtc_cal
+ dtc_gain8 dtc_gain7 dtc_gain6 dtc_gain5 dtc_gain4 dtc_gain3 dtc_gain2 dtc_gain1 dtc_gain0
+ clk_out clk_drv dec_a dec_b vdd vss

* oscillator
Xdco band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 idtc ibias_cmpa ibias_cmpb vref vdd vss luzrc_dco

* drive and target path
Xdiv ph0 st4 st3 st2 st1 st0 i q clk_drv qb vdd vss luzrc_div32
Xsel ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 st4 st3 st2 st1 st0
+ sel_st4 sel_st3 sel_st2 sel_st1 sel_st0 sel_ph2 sel_ph1 sel_ph0 edge vdd vss luzrc_selector
* DTC regulator
Xldo vref vdtc vdd vdd vss luzrc_ldo
Xdtc edge dtc_code5 dtc_code4 dtc_code3 dtc_code2 dtc_code1 dtc_code0 dtc_cal
+ dtc_gain8 dtc_gain7 dtc_gain6 dtc_gain5 dtc_gain4 dtc_gain3 dtc_gain2 dtc_gain1 dtc_gain0
+ idtc target vdtc vss luzrc_dtc

* filters, comparators and samplers
Xfe i q clk_drv qb target ibias_cmpa ibias_cmpb vref dec_a dec_b vdd vss luzrc_frontend

* clock out (clk_drv is the divider's ib, rising at 180 degrees of i)
Xout ph0 clk_out vdd vss luzrc_outbuf
.ends luzrc_analog
