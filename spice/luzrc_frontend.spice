* ==============================================================================
* luzrc_frontend.spice     drive rails, filters, preamplifiers and samplers
* ==============================================================================

.subckt luzrc_frontend i q ib qb target ibias_cmpa ibias_cmpb vref dec_a dec_b vdd vss

* drive rails
xref  vref vdrv_hi vdrv_lo vdd vss luzrc_drvref

* filter A
xdrva i q ib qb da0 da1 da2 da3 vdrv_hi vdrv_lo vdd vss luzrc_drv
xppfa da0 da1 da2 da3 fa_p fa_n vss luzrc_ppf_a
xzcda fa_p fa_n ibias_cmpa za_p za_n vdd vss luzrc_zcd
xsmpa target za_p za_n dec_a vdd vss luzrc_sampler

* filter B
xdrvb i q ib qb db0 db1 db2 db3 vdrv_hi vdrv_lo vdd vss luzrc_drv
xppfb db0 db1 db2 db3 fb_p fb_n vss luzrc_ppf_b
xsubb db0 db2 fb_p fb_n vss luzrc_ppf_b_substrate
xzcdb fb_p fb_n ibias_cmpb zb_p zb_n vdd vss luzrc_zcd
xsmpb target zb_p zb_n dec_b vdd vss luzrc_sampler

* target route to both samplers
cw_target target vss 10f

.ends luzrc_frontend

* ------------------------------------------------------------------------------
* Substrate capacitance of filter B's resistors
* ------------------------------------------------------------------------------

* The kit's res_generic_po model has no capacitance to substrate, and the
* extraction reads capacitance only, so LVS never sees this network. Each
* 1 um x 1600 um strip is a pi section with half its poly-to-field capacitance
* (106.13 aF/um2 area, 55.27 aF/um edge, from the kit's Magic technology) at
* either end.
.subckt luzrc_ppf_b_substrate d0 d2 outp outn vss
.param width = 1 length = 1600
.param csub = {width*length*106.13e-18 + 2*(width+length)*55.27e-18}
cd0 d0   vss {csub/2}
cd2 d2   vss {csub/2}
cop outp vss {csub/2}
con outn vss {csub/2}
.ends luzrc_ppf_b_substrate
