* ==============================================================================
* luzrc_clock_beh.spice     fitted DCO, divider and selector for settling runs
* ==============================================================================
* Stands in for the ring, divider and phase selector in the settling run of the
* two-run method only; the bias and DAC stay transistors, so the comparator
* bias, vref and the DTC current are the real ones. The DCO follows dco_f0 *
* (1 + dco_kfine * (fine - dco_fine0)) * (1 + dco_kband * (band - dco_band0)),
* fitted to the band bench at the corner. The selector's edge rises at drive
* phase sel_offset + code/256 after the rise of i, with sel_offset fitted to a
* transistor run of the target path. Outputs pass through kit inverters.

.subckt luzrc_clock_beh band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ sel_st4 sel_st3 sel_st2 sel_st1 sel_st0 sel_ph2 sel_ph1 sel_ph0
+ i q ib qb edge idtc ibias_cmpa ibias_cmpb vref vdd vss
+ dco_f0=28e6 dco_fine0=512 dco_kfine=80e-6 dco_band0=16 dco_kband=0.035
+ sel_offset=0 sharp=60

* codes
Bband band vss V = (v(band4,vss) > v(vdd,vss)/2 ? 16 : 0) + (v(band3,vss) > v(vdd,vss)/2 ? 8 : 0)
+ + (v(band2,vss) > v(vdd,vss)/2 ? 4 : 0) + (v(band1,vss) > v(vdd,vss)/2 ? 2 : 0)
+ + (v(band0,vss) > v(vdd,vss)/2 ? 1 : 0)
Bfine fine vss V = (v(fine9,vss) > v(vdd,vss)/2 ? 512 : 0) + (v(fine8,vss) > v(vdd,vss)/2 ? 256 : 0)
+ + (v(fine7,vss) > v(vdd,vss)/2 ? 128 : 0) + (v(fine6,vss) > v(vdd,vss)/2 ? 64 : 0)
+ + (v(fine5,vss) > v(vdd,vss)/2 ? 32 : 0) + (v(fine4,vss) > v(vdd,vss)/2 ? 16 : 0)
+ + (v(fine3,vss) > v(vdd,vss)/2 ? 8 : 0) + (v(fine2,vss) > v(vdd,vss)/2 ? 4 : 0)
+ + (v(fine1,vss) > v(vdd,vss)/2 ? 2 : 0) + (v(fine0,vss) > v(vdd,vss)/2 ? 1 : 0)
Bcode code vss V = (v(sel_st4,vss) > v(vdd,vss)/2 ? 128 : 0) + (v(sel_st3,vss) > v(vdd,vss)/2 ? 64 : 0)
+ + (v(sel_st2,vss) > v(vdd,vss)/2 ? 32 : 0) + (v(sel_st1,vss) > v(vdd,vss)/2 ? 16 : 0)
+ + (v(sel_st0,vss) > v(vdd,vss)/2 ? 8 : 0) + (v(sel_ph2,vss) > v(vdd,vss)/2 ? 4 : 0)
+ + (v(sel_ph1,vss) > v(vdd,vss)/2 ? 2 : 0) + (v(sel_ph0,vss) > v(vdd,vss)/2 ? 1 : 0)

* drive phase in cycles of f/32
Bfreq freq vss V = dco_f0 * (1 + dco_kband * (v(band,vss) - dco_band0))
+ * (1 + dco_kfine * (v(fine,vss) - dco_fine0)) / 32e6
Aint freq phase integrate
.model integrate int(gain=1e6 out_ic=0 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1)

* quadrature drive and the selected edge, one DCO half period wide
Bi  ri  vss V = v(vdd,vss) * 0.5 * (1 + tanh(sharp * sin(6.283185307 * v(phase,vss))))
Bq  rq  vss V = v(vdd,vss) * 0.5 * (1 + tanh(sharp * sin(6.283185307 * (v(phase,vss) - 0.25))))
Bib rib vss V = v(vdd,vss) * 0.5 * (1 + tanh(sharp * sin(6.283185307 * (v(phase,vss) - 0.5))))
Bqb rqb vss V = v(vdd,vss) * 0.5 * (1 + tanh(sharp * sin(6.283185307 * (v(phase,vss) - 0.75))))
Bedge redge vss V = v(vdd,vss) * 0.25
+ * (1 + tanh(sharp * sin(6.283185307 * (v(phase,vss) - sel_offset - v(code,vss) / 256))))
+ * (1 - tanh(sharp * sin(6.283185307 * (v(phase,vss) - sel_offset - v(code,vss) / 256 - 1 / 64))))

* kit inverters (pairs merged) give the edges a real source
Xi1 ri  vss vss vdd vdd ni  kit_inv2_merged
Xi2 ni  vss vss vdd vdd i   kit_inv2_merged
Xq1 rq  vss vss vdd vdd nq  kit_inv2_merged
Xq2 nq  vss vss vdd vdd q   kit_inv2_merged
Xb1 rib vss vss vdd vdd nib kit_inv2_merged
Xb2 nib vss vss vdd vdd ib  kit_inv2_merged
Xc1 rqb vss vss vdd vdd nqb kit_inv2_merged
Xc2 nqb vss vss vdd vdd qb  kit_inv2_merged
Xe1 redge vss vss vdd vdd nedge kit_inv2_merged
Xe2 nedge vss vss vdd vdd edge  kit_inv2_merged

* bias and DAC in transistors; the ring's input diode loads ictl
Xbias ibias_dco ibias_cmpa ibias_cmpb vref vdd vss luzrc_bias
Xdac band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ibias_dco ictl idtc vdd vss luzrc_dac
XMring ictl ictl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends luzrc_clock_beh
