v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
luzrc_bias.sch     PTAT plus CTAT bias and 0.75 V reference
----------------------------------------------------------------} -220 -120 0 0 0.3 0.3 {}
C {opin.sym} -200 60 0 0 {name=p1 lab=ibias_dco}
C {opin.sym} -200 90 0 0 {name=p2 lab=ibias_cmpa}
C {opin.sym} -200 120 0 0 {name=p3 lab=ibias_cmpb}
C {opin.sym} -200 150 0 0 {name=p4 lab=vref}
C {iopin.sym} -200 180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 210 0 0 {name=p6 lab=vss}
T {PTAT core} 140 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=Mp1 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 300 0 1 {name=l2 lab=pg}
C {lab_pin.sym} 220 330 0 1 {name=l3 lab=pg}
C {lab_pin.sym} 220 300 0 1 {name=l4 lab=vdd}
T {low Vt: headroom at 1.71 V} 160 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 300 0 0 {name=Mp2 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 270 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 440 300 0 1 {name=l6 lab=pg}
C {lab_pin.sym} 480 330 0 1 {name=l7 lab=n1}
C {lab_pin.sym} 480 300 0 1 {name=l8 lab=vdd}
T {matches Mp1} 420 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=Mn1 W=10 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 700 300 0 1 {name=l10 lab=n1}
C {lab_pin.sym} 740 330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 300 0 1 {name=l12 lab=vss}
T {wide: weak inversion} 680 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 300 0 0 {name=Mn2 W=10 L=1 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 960 300 0 1 {name=l14 lab=n1}
C {lab_pin.sym} 1000 330 0 1 {name=l15 lab=r1}
C {lab_pin.sym} 1000 300 0 1 {name=l16 lab=vss}
T {8x Mn1} 940 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 300 0 0 {name=R1 W=0.35 L=50.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 270 0 1 {name=l17 lab=r1}
C {lab_pin.sym} 1240 330 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l19 lab=vss}
T {PTAT current} 1200 345 0 0 0.2 0.2 {}
T {CTAT core} 140 410 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 520 0 0 {name=Mp3 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 180 520 0 1 {name=l21 lab=cg}
C {lab_pin.sym} 220 550 0 1 {name=l22 lab=cg}
C {lab_pin.sym} 220 520 0 1 {name=l23 lab=vdd}
T {low Vt: headroom at 1.71 V} 160 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 520 0 0 {name=Mp4 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 490 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 440 520 0 1 {name=l25 lab=cg}
C {lab_pin.sym} 480 550 0 1 {name=l26 lab=c2}
C {lab_pin.sym} 480 520 0 1 {name=l27 lab=vdd}
T {matches Mp3} 420 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=Mn3 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 490 0 1 {name=l28 lab=c2}
C {lab_pin.sym} 700 520 0 1 {name=l29 lab=c1}
C {lab_pin.sym} 740 550 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 740 520 0 1 {name=l31 lab=vss}
T {its Vgs sits across R2} 680 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 520 0 0 {name=Mn4 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 490 0 1 {name=l32 lab=cg}
C {lab_pin.sym} 960 520 0 1 {name=l33 lab=c2}
C {lab_pin.sym} 1000 550 0 1 {name=l34 lab=c1}
C {lab_pin.sym} 1000 520 0 1 {name=l35 lab=vss}
T {follower into R2} 940 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 520 0 0 {name=R2 W=0.35 L=130 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 490 0 1 {name=l36 lab=c1}
C {lab_pin.sym} 1240 550 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=l38 lab=vss}
T {CTAT current} 1200 565 0 0 0.2 0.2 {}
T {start-up} 140 630 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 740 0 0 {name=Mst1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 710 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 180 740 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 220 770 0 1 {name=l41 lab=st}
C {lab_pin.sym} 220 740 0 1 {name=l42 lab=vdd}
T {weak pull-up} 160 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 740 0 0 {name=Mst2 W=10 L=0.5 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 710 0 1 {name=l43 lab=st}
C {lab_pin.sym} 440 740 0 1 {name=l44 lab=n1}
C {lab_pin.sym} 480 770 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 480 740 0 1 {name=l46 lab=vss}
T {low Vt: trips as the core runs} 420 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 740 0 0 {name=Mst3 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 710 0 1 {name=l47 lab=pg}
C {lab_pin.sym} 700 740 0 1 {name=l48 lab=st}
C {lab_pin.sym} 740 770 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 740 740 0 1 {name=l50 lab=vss}
T {kick, off in operation} 680 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 740 0 0 {name=Mst4 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 710 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 960 740 0 1 {name=l52 lab=pg}
C {lab_pin.sym} 1000 770 0 1 {name=l53 lab=c2}
C {lab_pin.sym} 1000 740 0 1 {name=l54 lab=vdd}
T {trickle keeps CTAT core out of zero state} 940 785 0 0 0.2 0.2 {}
T {outputs} 140 850 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 960 0 0 {name=Mv1 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 930 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 180 960 0 1 {name=l56 lab=pg}
C {lab_pin.sym} 220 990 0 1 {name=l57 lab=vref}
C {lab_pin.sym} 220 960 0 1 {name=l58 lab=vdd}
T {PTAT share} 160 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 960 0 0 {name=Mv2 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 930 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 440 960 0 1 {name=l60 lab=cg}
C {lab_pin.sym} 480 990 0 1 {name=l61 lab=vref}
C {lab_pin.sym} 480 960 0 1 {name=l62 lab=vdd}
T {CTAT share} 420 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 960 0 0 {name=R3 W=0.35 L=121.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 930 0 1 {name=l63 lab=vref}
C {lab_pin.sym} 720 990 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 700 960 0 1 {name=l65 lab=vss}
T {0.75 V at tt} 680 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 960 0 0 {name=Ms1 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 930 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 960 960 0 1 {name=l67 lab=pg}
C {lab_pin.sym} 1000 990 0 1 {name=l68 lab=ns}
C {lab_pin.sym} 1000 960 0 1 {name=l69 lab=vdd}
T {PTAT share, DCO} 940 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 960 0 0 {name=Ms2 W=4 L=2 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 930 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1220 960 0 1 {name=l71 lab=cg}
C {lab_pin.sym} 1260 990 0 1 {name=l72 lab=ns}
C {lab_pin.sym} 1260 960 0 1 {name=l73 lab=vdd}
T {2x CTAT: cancels the ring drift} 1200 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 960 0 0 {name=Mns W=2 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 930 0 1 {name=l74 lab=ns}
C {lab_pin.sym} 1480 960 0 1 {name=l75 lab=ns}
C {lab_pin.sym} 1520 990 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1520 960 0 1 {name=l77 lab=vss}
T {2 units: halves the sum} 1460 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 960 0 0 {name=Mno W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 930 0 1 {name=l78 lab=ibias_dco}
C {lab_pin.sym} 1740 960 0 1 {name=l79 lab=ns}
C {lab_pin.sym} 1780 990 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1780 960 0 1 {name=l81 lab=vss}
T {sinks from the DAC} 1720 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 960 0 0 {name=Ma1 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 930 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2000 960 0 1 {name=l83 lab=pg}
C {lab_pin.sym} 2040 990 0 1 {name=l84 lab=ibias_cmpa}
C {lab_pin.sym} 2040 960 0 1 {name=l85 lab=vdd}
T {10 uA with Ma2} 1980 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1180 0 0 {name=Ma2 W=4 L=2 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1150 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 180 1180 0 1 {name=l87 lab=cg}
C {lab_pin.sym} 220 1210 0 1 {name=l88 lab=ibias_cmpa}
C {lab_pin.sym} 220 1180 0 1 {name=l89 lab=vdd}
T {10 uA with Ma1} 160 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1180 0 0 {name=Mb1 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1150 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 440 1180 0 1 {name=l91 lab=pg}
C {lab_pin.sym} 480 1210 0 1 {name=l92 lab=ibias_cmpb}
C {lab_pin.sym} 480 1180 0 1 {name=l93 lab=vdd}
T {as Ma1} 420 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1180 0 0 {name=Mb2 W=4 L=2 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1150 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 700 1180 0 1 {name=l95 lab=cg}
C {lab_pin.sym} 740 1210 0 1 {name=l96 lab=ibias_cmpb}
C {lab_pin.sym} 740 1180 0 1 {name=l97 lab=vdd}
T {as Ma2} 680 1225 0 0 0.2 0.2 {}
T {wire loads, estimated} 140 1290 0 0 0.4 0.4 {}
C {capa.sym} 200 1400 0 0 {name=Cw_pg m=1 value=2f}
C {lab_pin.sym} 200 1370 0 1 {name=l98 lab=pg}
C {lab_pin.sym} 200 1430 0 1 {name=l99 lab=vss}
T {wire estimate} 160 1445 0 0 0.2 0.2 {}
C {capa.sym} 460 1400 0 0 {name=Cw_n1 m=1 value=2f}
C {lab_pin.sym} 460 1370 0 1 {name=l100 lab=n1}
C {lab_pin.sym} 460 1430 0 1 {name=l101 lab=vss}
T {wire estimate} 420 1445 0 0 0.2 0.2 {}
C {capa.sym} 720 1400 0 0 {name=Cw_r1 m=1 value=2f}
C {lab_pin.sym} 720 1370 0 1 {name=l102 lab=r1}
C {lab_pin.sym} 720 1430 0 1 {name=l103 lab=vss}
T {wire estimate} 680 1445 0 0 0.2 0.2 {}
C {capa.sym} 980 1400 0 0 {name=Cw_cg m=1 value=2f}
C {lab_pin.sym} 980 1370 0 1 {name=l104 lab=cg}
C {lab_pin.sym} 980 1430 0 1 {name=l105 lab=vss}
T {wire estimate} 940 1445 0 0 0.2 0.2 {}
C {capa.sym} 1240 1400 0 0 {name=Cw_c1 m=1 value=2f}
C {lab_pin.sym} 1240 1370 0 1 {name=l106 lab=c1}
C {lab_pin.sym} 1240 1430 0 1 {name=l107 lab=vss}
T {wire estimate} 1200 1445 0 0 0.2 0.2 {}
C {capa.sym} 1500 1400 0 0 {name=Cw_c2 m=1 value=2f}
C {lab_pin.sym} 1500 1370 0 1 {name=l108 lab=c2}
C {lab_pin.sym} 1500 1430 0 1 {name=l109 lab=vss}
T {wire estimate} 1460 1445 0 0 0.2 0.2 {}
C {capa.sym} 1760 1400 0 0 {name=Cw_st m=1 value=2f}
C {lab_pin.sym} 1760 1370 0 1 {name=l110 lab=st}
C {lab_pin.sym} 1760 1430 0 1 {name=l111 lab=vss}
T {wire estimate} 1720 1445 0 0 0.2 0.2 {}
C {capa.sym} 2020 1400 0 0 {name=Cw_ns m=1 value=2f}
C {lab_pin.sym} 2020 1370 0 1 {name=l112 lab=ns}
C {lab_pin.sym} 2020 1430 0 1 {name=l113 lab=vss}
T {wire estimate} 1980 1445 0 0 0.2 0.2 {}
