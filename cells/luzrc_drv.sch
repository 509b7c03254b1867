v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=i}
C {ipin.sym} -300 40 0 0 {name=p2 lab=q}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ib}
C {ipin.sym} -300 120 0 0 {name=p4 lab=qb}
C {opin.sym} -300 160 0 0 {name=p5 lab=d0}
C {opin.sym} -300 200 0 0 {name=p6 lab=d1}
C {opin.sym} -300 240 0 0 {name=p7 lab=d2}
C {opin.sym} -300 280 0 0 {name=p8 lab=d3}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vdrv_hi}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vdrv_lo}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 440 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=a0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input stage, light load on the divider} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=MN0A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=a0}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MP0B W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=a0}
C {lab_pin.sym} 580 30 0 1 {name=l11 lab=b0}
C {lab_pin.sym} 580 0 0 1 {name=l12 lab=vdd}
T {taper, fan-out 8} 600 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MN0B W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l13 lab=b0}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=a0}
C {lab_pin.sym} 860 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=MP0 W=96 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l17 lab=vdrv_hi}
C {lab_pin.sym} 1100 0 0 0 {name=l18 lab=b0}
C {lab_pin.sym} 1140 30 0 1 {name=l19 lab=d0}
C {lab_pin.sym} 1140 0 0 1 {name=l20 lab=vdd}
T {on-resistance under 0.1% of filter B's R at ss, hot} 1160 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN0 W=32 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l21 lab=d0}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=b0}
C {lab_pin.sym} 1420 30 0 1 {name=l23 lab=vdrv_lo}
C {lab_pin.sym} 1420 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MP1A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 280 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 20 310 0 1 {name=l27 lab=a1}
C {lab_pin.sym} 20 280 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 280 280 0 0 {name=MN1A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 250 0 1 {name=l29 lab=a1}
C {lab_pin.sym} 260 280 0 0 {name=l30 lab=qb}
C {lab_pin.sym} 300 310 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 300 280 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 280 0 0 {name=MP1B W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 250 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 540 280 0 0 {name=l34 lab=a1}
C {lab_pin.sym} 580 310 0 1 {name=l35 lab=b1}
C {lab_pin.sym} 580 280 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 280 0 0 {name=MN1B W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 250 0 1 {name=l37 lab=b1}
C {lab_pin.sym} 820 280 0 0 {name=l38 lab=a1}
C {lab_pin.sym} 860 310 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 860 280 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 280 0 0 {name=MP1 W=96 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 250 0 1 {name=l41 lab=vdrv_hi}
C {lab_pin.sym} 1100 280 0 0 {name=l42 lab=b1}
C {lab_pin.sym} 1140 310 0 1 {name=l43 lab=d1}
C {lab_pin.sym} 1140 280 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 280 0 0 {name=MN1 W=32 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 250 0 1 {name=l45 lab=d1}
C {lab_pin.sym} 1380 280 0 0 {name=l46 lab=b1}
C {lab_pin.sym} 1420 310 0 1 {name=l47 lab=vdrv_lo}
C {lab_pin.sym} 1420 280 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MP2A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 560 0 0 {name=l50 lab=i}
C {lab_pin.sym} 20 590 0 1 {name=l51 lab=a2}
C {lab_pin.sym} 20 560 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 280 560 0 0 {name=MN2A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 530 0 1 {name=l53 lab=a2}
C {lab_pin.sym} 260 560 0 0 {name=l54 lab=i}
C {lab_pin.sym} 300 590 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 300 560 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 560 0 0 {name=MP2B W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 530 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 540 560 0 0 {name=l58 lab=a2}
C {lab_pin.sym} 580 590 0 1 {name=l59 lab=b2}
C {lab_pin.sym} 580 560 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 560 0 0 {name=MN2B W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 530 0 1 {name=l61 lab=b2}
C {lab_pin.sym} 820 560 0 0 {name=l62 lab=a2}
C {lab_pin.sym} 860 590 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 860 560 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 560 0 0 {name=MP2 W=96 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 530 0 1 {name=l65 lab=vdrv_hi}
C {lab_pin.sym} 1100 560 0 0 {name=l66 lab=b2}
C {lab_pin.sym} 1140 590 0 1 {name=l67 lab=d2}
C {lab_pin.sym} 1140 560 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 560 0 0 {name=MN2 W=32 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=l69 lab=d2}
C {lab_pin.sym} 1380 560 0 0 {name=l70 lab=b2}
C {lab_pin.sym} 1420 590 0 1 {name=l71 lab=vdrv_lo}
C {lab_pin.sym} 1420 560 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=MP3A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 840 0 0 {name=l74 lab=q}
C {lab_pin.sym} 20 870 0 1 {name=l75 lab=a3}
C {lab_pin.sym} 20 840 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 280 840 0 0 {name=MN3A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 810 0 1 {name=l77 lab=a3}
C {lab_pin.sym} 260 840 0 0 {name=l78 lab=q}
C {lab_pin.sym} 300 870 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 300 840 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 840 0 0 {name=MP3B W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 810 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 540 840 0 0 {name=l82 lab=a3}
C {lab_pin.sym} 580 870 0 1 {name=l83 lab=b3}
C {lab_pin.sym} 580 840 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 840 0 0 {name=MN3B W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l85 lab=b3}
C {lab_pin.sym} 820 840 0 0 {name=l86 lab=a3}
C {lab_pin.sym} 860 870 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 860 840 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 840 0 0 {name=MP3 W=96 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 810 0 1 {name=l89 lab=vdrv_hi}
C {lab_pin.sym} 1100 840 0 0 {name=l90 lab=b3}
C {lab_pin.sym} 1140 870 0 1 {name=l91 lab=d3}
C {lab_pin.sym} 1140 840 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 840 0 0 {name=MN3 W=32 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 810 0 1 {name=l93 lab=d3}
C {lab_pin.sym} 1380 840 0 0 {name=l94 lab=b3}
C {lab_pin.sym} 1420 870 0 1 {name=l95 lab=vdrv_lo}
C {lab_pin.sym} 1420 840 0 1 {name=l96 lab=vss}
C {capa.sym} 0 1120 0 0 {name=Cw_d0 m=1 value=10f}
C {lab_pin.sym} 0 1090 0 1 {name=l97 lab=d0}
C {lab_pin.sym} 0 1150 0 1 {name=l98 lab=vss}
T {route to both filter inputs, estimate} 40 1050 0 0 0.2 0.2 {}
C {capa.sym} 280 1120 0 0 {name=Cw_d1 m=1 value=10f}
C {lab_pin.sym} 280 1090 0 1 {name=l99 lab=d1}
C {lab_pin.sym} 280 1150 0 1 {name=l100 lab=vss}
C {capa.sym} 560 1120 0 0 {name=Cw_d2 m=1 value=10f}
C {lab_pin.sym} 560 1090 0 1 {name=l101 lab=d2}
C {lab_pin.sym} 560 1150 0 1 {name=l102 lab=vss}
C {capa.sym} 840 1120 0 0 {name=Cw_d3 m=1 value=10f}
C {lab_pin.sym} 840 1090 0 1 {name=l103 lab=d3}
C {lab_pin.sym} 840 1150 0 1 {name=l104 lab=vss}
C {capa.sym} 1120 1120 0 0 {name=Cw_a0 m=1 value=1f}
C {lab_pin.sym} 1120 1090 0 1 {name=l105 lab=a0}
C {lab_pin.sym} 1120 1150 0 1 {name=l106 lab=vss}
T {local wire, estimate} 1160 1050 0 0 0.2 0.2 {}
C {capa.sym} 1400 1120 0 0 {name=Cw_b0 m=1 value=5f}
C {lab_pin.sym} 1400 1090 0 1 {name=l107 lab=b0}
C {lab_pin.sym} 1400 1150 0 1 {name=l108 lab=vss}
C {capa.sym} 1680 1120 0 0 {name=Cw_a1 m=1 value=1f}
C {lab_pin.sym} 1680 1090 0 1 {name=l109 lab=a1}
C {lab_pin.sym} 1680 1150 0 1 {name=l110 lab=vss}
C {capa.sym} 1960 1120 0 0 {name=Cw_b1 m=1 value=5f}
C {lab_pin.sym} 1960 1090 0 1 {name=l111 lab=b1}
C {lab_pin.sym} 1960 1150 0 1 {name=l112 lab=vss}
C {capa.sym} 0 1400 0 0 {name=Cw_a2 m=1 value=1f}
C {lab_pin.sym} 0 1370 0 1 {name=l113 lab=a2}
C {lab_pin.sym} 0 1430 0 1 {name=l114 lab=vss}
C {capa.sym} 280 1400 0 0 {name=Cw_b2 m=1 value=5f}
C {lab_pin.sym} 280 1370 0 1 {name=l115 lab=b2}
C {lab_pin.sym} 280 1430 0 1 {name=l116 lab=vss}
C {capa.sym} 560 1400 0 0 {name=Cw_a3 m=1 value=1f}
C {lab_pin.sym} 560 1370 0 1 {name=l117 lab=a3}
C {lab_pin.sym} 560 1430 0 1 {name=l118 lab=vss}
C {capa.sym} 840 1400 0 0 {name=Cw_b3 m=1 value=5f}
C {lab_pin.sym} 840 1370 0 1 {name=l119 lab=b3}
C {lab_pin.sym} 840 1430 0 1 {name=l120 lab=vss}
