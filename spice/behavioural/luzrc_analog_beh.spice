* ==============================================================================
* luzrc_analog_beh.spice     analog level with the fitted clock stand-in
* ==============================================================================
* Same ports as luzrc_analog. The DTC, drive rails, drivers, filters,
* preamplifiers and samplers are the transistor cells; clk_out is not built.

.subckt luzrc_analog_beh band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ sel_st4 sel_st3 sel_st2 sel_st1 sel_st0 sel_ph2 sel_ph1 sel_ph0
+ dtc_code5 dtc_code4 dtc_code3 dtc_code2 dtc_code1 dtc_code0 dtc_cal
+ dtc_gain8 dtc_gain7 dtc_gain6 dtc_gain5 dtc_gain4 dtc_gain3 dtc_gain2 dtc_gain1 dtc_gain0
+ clk_out clk_drv dec_a dec_b vdd vss
+ dco_f0=28e6 dco_fine0=512 dco_kfine=80e-6 dco_band0=16 dco_kband=0.035
+ sel_offset=0

* fitted oscillator, divider and selector
Xclk band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ sel_st4 sel_st3 sel_st2 sel_st1 sel_st0 sel_ph2 sel_ph1 sel_ph0
+ i q clk_drv qb edge idtc ibias_cmpa ibias_cmpb vref vdd vss luzrc_clock_beh
+ dco_f0=dco_f0 dco_fine0=dco_fine0 dco_kfine=dco_kfine dco_band0=dco_band0
+ dco_kband=dco_kband sel_offset=sel_offset

* transistor DTC and front end
* DTC regulator
Xldo vref vdtc vdd vdd vss luzrc_ldo
Xdtc edge dtc_code5 dtc_code4 dtc_code3 dtc_code2 dtc_code1 dtc_code0 dtc_cal
+ dtc_gain8 dtc_gain7 dtc_gain6 dtc_gain5 dtc_gain4 dtc_gain3 dtc_gain2 dtc_gain1 dtc_gain0
+ idtc target vdtc vss luzrc_dtc
Xfe i q clk_drv qb target ibias_cmpa ibias_cmpb vref dec_a dec_b vdd vss luzrc_frontend

* no output clock in the settling run
Xout vss vss vss vdd vdd clk_out kit_inv2_merged
.ends luzrc_analog_beh
