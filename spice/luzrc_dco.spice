* ==============================================================================
* luzrc_dco.spice     DCO: bias, code DAC and eight-phase ring
* ==============================================================================

.subckt luzrc_dco band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 idtc ibias_cmpa ibias_cmpb vref vdd vss

* bias and reference
Xbias ibias_dco ibias_cmpa ibias_cmpb vref vdd vss luzrc_bias

* band and fine DAC
Xdac band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ibias_dco ictl idtc vdd vss luzrc_dac

* ring
Xring ictl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss luzrc_ring

.ends luzrc_dco
