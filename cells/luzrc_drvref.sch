v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vref}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vdrv_hi}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vdrv_lo}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {self bias, long} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 0 0 0 {name=RB W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l7 lab=vss}
T {bias near 1.5 uA} 320 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MT1 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l9 lab=pb}
C {lab_pin.sym} 580 30 0 1 {name=l10 lab=t1}
C {lab_pin.sym} 580 0 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M1A W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l12 lab=t1}
C {lab_pin.sym} 820 0 0 0 {name=l13 lab=vref}
C {lab_pin.sym} 860 30 0 1 {name=l14 lab=a1}
C {lab_pin.sym} 860 0 0 1 {name=l15 lab=vdd}
T {pMOS pair: vref near 0.75 V} 880 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=M1B W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l16 lab=t1}
C {lab_pin.sym} 1100 0 0 0 {name=l17 lab=f}
C {lab_pin.sym} 1140 30 0 1 {name=l18 lab=o1}
C {lab_pin.sym} 1140 0 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M1C W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l20 lab=a1}
C {lab_pin.sym} 1380 0 0 0 {name=l21 lab=a1}
C {lab_pin.sym} 1420 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l23 lab=vss}
T {long: gain} 1440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=M1D W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l24 lab=o1}
C {lab_pin.sym} -20 280 0 0 {name=l25 lab=a1}
C {lab_pin.sym} 20 310 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 280 0 0 {name=M0 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 250 0 1 {name=l28 lab=s}
C {lab_pin.sym} 260 280 0 0 {name=l29 lab=o1}
C {lab_pin.sym} 300 310 0 1 {name=l30 lab=f}
C {lab_pin.sym} 300 280 0 1 {name=l31 lab=vss}
T {V-to-I follower} 320 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 280 0 0 {name=R0A W=0.35 L=275 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 250 0 1 {name=l32 lab=f}
C {lab_pin.sym} 560 310 0 1 {name=l33 lab=r0m}
C {lab_pin.sym} 540 280 0 0 {name=l34 lab=vss}
T {R0 = 2 units, matched to R0S} 600 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 280 0 0 {name=R0B W=0.35 L=275 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 250 0 1 {name=l35 lab=r0m}
C {lab_pin.sym} 840 310 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 820 280 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 280 0 0 {name=R0S W=0.35 L=275 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 250 0 1 {name=l38 lab=vdrv_hi}
C {lab_pin.sym} 1120 310 0 1 {name=l39 lab=s}
C {lab_pin.sym} 1100 280 0 0 {name=l40 lab=vss}
T {drop of vref/2 below vdrv_hi} 1160 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 280 0 0 {name=RMA W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 250 0 1 {name=l41 lab=vdrv_hi}
C {lab_pin.sym} 1400 310 0 1 {name=l42 lab=m}
C {lab_pin.sym} 1380 280 0 0 {name=l43 lab=vss}
T {midpoint sense, also bleed} 1440 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 560 0 0 {name=RMB W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 530 0 1 {name=l44 lab=m}
C {lab_pin.sym} 0 590 0 1 {name=l45 lab=vdrv_lo}
C {lab_pin.sym} -20 560 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 280 560 0 0 {name=MPN W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 530 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 260 560 0 0 {name=l48 lab=pb}
C {lab_pin.sym} 300 590 0 1 {name=l49 lab=nb}
C {lab_pin.sym} 300 560 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 560 0 0 {name=MNB W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 530 0 1 {name=l51 lab=nb}
C {lab_pin.sym} 540 560 0 0 {name=l52 lab=nb}
C {lab_pin.sym} 580 590 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 580 560 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 560 0 0 {name=MT2 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 530 0 1 {name=l55 lab=t2}
C {lab_pin.sym} 820 560 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 860 590 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 860 560 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 560 0 0 {name=M2A W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 530 0 1 {name=l59 lab=a2}
C {lab_pin.sym} 1100 560 0 0 {name=l60 lab=s}
C {lab_pin.sym} 1140 590 0 1 {name=l61 lab=t2}
C {lab_pin.sym} 1140 560 0 1 {name=l62 lab=vss}
T {nMOS pair: inputs near VDD/2} 1160 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 560 0 0 {name=M2B W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=l63 lab=o2}
C {lab_pin.sym} 1380 560 0 0 {name=l64 lab=m}
C {lab_pin.sym} 1420 590 0 1 {name=l65 lab=t2}
C {lab_pin.sym} 1420 560 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=M2C W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} -20 840 0 0 {name=l68 lab=a2}
C {lab_pin.sym} 20 870 0 1 {name=l69 lab=a2}
C {lab_pin.sym} 20 840 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 280 840 0 0 {name=M2D W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 810 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 260 840 0 0 {name=l72 lab=a2}
C {lab_pin.sym} 300 870 0 1 {name=l73 lab=o2}
C {lab_pin.sym} 300 840 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 560 840 0 0 {name=RZ W=0.35 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 810 0 1 {name=l75 lab=o2}
C {lab_pin.sym} 560 870 0 1 {name=l76 lab=z}
C {lab_pin.sym} 540 840 0 0 {name=l77 lab=vss}
T {lag network: loop crosses before OTA pole} 600 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 840 0 0 {name=CZ model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 810 0 1 {name=l78 lab=z}
C {lab_pin.sym} 840 870 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 840 0 0 {name=MSH W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 810 0 1 {name=l80 lab=vdrv_hi}
C {lab_pin.sym} 1100 840 0 0 {name=l81 lab=o2}
C {lab_pin.sym} 1140 870 0 1 {name=l82 lab=vdrv_lo}
C {lab_pin.sym} 1140 840 0 1 {name=l83 lab=vss}
T {shunt between the rails} 1160 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 840 0 0 {name=RT W=0.69 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 810 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1400 870 0 1 {name=l85 lab=vdrv_hi}
C {lab_pin.sym} 1380 840 0 0 {name=l86 lab=vss}
T {ladder, sets rail current} 1440 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1120 0 0 {name=RBOT W=0.69 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1090 0 1 {name=l87 lab=vdrv_lo}
C {lab_pin.sym} 0 1150 0 1 {name=l88 lab=vss}
C {lab_pin.sym} -20 1120 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 1120 0 0 {name=CDD model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 1090 0 1 {name=l90 lab=vdrv_hi}
C {lab_pin.sym} 280 1150 0 1 {name=l91 lab=vdrv_lo}
T {differential decap: swing ripple} 320 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1120 0 0 {name=CDH model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 1090 0 1 {name=l92 lab=vdrv_hi}
C {lab_pin.sym} 560 1150 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1120 0 0 {name=CDL model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1090 0 1 {name=l94 lab=vdrv_lo}
C {lab_pin.sym} 840 1150 0 1 {name=l95 lab=vss}
C {capa.sym} 1120 1120 0 0 {name=Cw_pb m=1 value=1f}
C {lab_pin.sym} 1120 1090 0 1 {name=l96 lab=pb}
C {lab_pin.sym} 1120 1150 0 1 {name=l97 lab=vss}
T {wire load, estimate} 1160 1050 0 0 0.2 0.2 {}
C {capa.sym} 1400 1120 0 0 {name=Cw_t1 m=1 value=1f}
C {lab_pin.sym} 1400 1090 0 1 {name=l98 lab=t1}
C {lab_pin.sym} 1400 1150 0 1 {name=l99 lab=vss}
C {capa.sym} 0 1400 0 0 {name=Cw_a1 m=1 value=1f}
C {lab_pin.sym} 0 1370 0 1 {name=l100 lab=a1}
C {lab_pin.sym} 0 1430 0 1 {name=l101 lab=vss}
C {capa.sym} 280 1400 0 0 {name=Cw_o1 m=1 value=1f}
C {lab_pin.sym} 280 1370 0 1 {name=l102 lab=o1}
C {lab_pin.sym} 280 1430 0 1 {name=l103 lab=vss}
C {capa.sym} 560 1400 0 0 {name=Cw_f m=1 value=1f}
C {lab_pin.sym} 560 1370 0 1 {name=l104 lab=f}
C {lab_pin.sym} 560 1430 0 1 {name=l105 lab=vss}
C {capa.sym} 840 1400 0 0 {name=Cw_s m=1 value=1f}
C {lab_pin.sym} 840 1370 0 1 {name=l106 lab=s}
C {lab_pin.sym} 840 1430 0 1 {name=l107 lab=vss}
C {capa.sym} 1120 1400 0 0 {name=Cw_m m=1 value=1f}
C {lab_pin.sym} 1120 1370 0 1 {name=l108 lab=m}
C {lab_pin.sym} 1120 1430 0 1 {name=l109 lab=vss}
C {capa.sym} 1400 1400 0 0 {name=Cw_r0m m=1 value=1f}
C {lab_pin.sym} 1400 1370 0 1 {name=l110 lab=r0m}
C {lab_pin.sym} 1400 1430 0 1 {name=l111 lab=vss}
C {capa.sym} 0 1680 0 0 {name=Cw_nb m=1 value=1f}
C {lab_pin.sym} 0 1650 0 1 {name=l112 lab=nb}
C {lab_pin.sym} 0 1710 0 1 {name=l113 lab=vss}
C {capa.sym} 280 1680 0 0 {name=Cw_t2 m=1 value=1f}
C {lab_pin.sym} 280 1650 0 1 {name=l114 lab=t2}
C {lab_pin.sym} 280 1710 0 1 {name=l115 lab=vss}
C {capa.sym} 560 1680 0 0 {name=Cw_a2 m=1 value=1f}
C {lab_pin.sym} 560 1650 0 1 {name=l116 lab=a2}
C {lab_pin.sym} 560 1710 0 1 {name=l117 lab=vss}
C {capa.sym} 840 1680 0 0 {name=Cw_o2 m=1 value=1f}
C {lab_pin.sym} 840 1650 0 1 {name=l118 lab=o2}
C {lab_pin.sym} 840 1710 0 1 {name=l119 lab=vss}
C {capa.sym} 1120 1680 0 0 {name=Cw_z m=1 value=1f}
C {lab_pin.sym} 1120 1650 0 1 {name=l120 lab=z}
C {lab_pin.sym} 1120 1710 0 1 {name=l121 lab=vss}
C {capa.sym} 1400 1680 0 0 {name=Cw_vdrv_hi m=1 value=10f}
C {lab_pin.sym} 1400 1650 0 1 {name=l122 lab=vdrv_hi}
C {lab_pin.sym} 1400 1710 0 1 {name=l123 lab=vss}
T {rails to both driver sets, estimate} 1440 1610 0 0 0.2 0.2 {}
C {capa.sym} 0 1960 0 0 {name=Cw_vdrv_lo m=1 value=10f}
C {lab_pin.sym} 0 1930 0 1 {name=l124 lab=vdrv_lo}
C {lab_pin.sym} 0 1990 0 1 {name=l125 lab=vss}
