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
xzcdb fb_p fb_n ibias_cmpb zb_p zb_n vdd vss luzrc_zcd
xsmpb target zb_p zb_n dec_b vdd vss luzrc_sampler

* target route to both samplers
cw_target target vss 10f

.ends luzrc_frontend
