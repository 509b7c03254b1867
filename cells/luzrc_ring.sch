v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
luzrc_ring.sch     four-stage differential starved ring, eight phases
----------------------------------------------------------------} -220 -120 0 0 0.3 0.3 {}
C {iopin.sym} -200 60 0 0 {name=p1 lab=ictl}
C {opin.sym} -200 90 0 0 {name=p2 lab=ph0}
C {opin.sym} -200 120 0 0 {name=p3 lab=ph1}
C {opin.sym} -200 150 0 0 {name=p4 lab=ph2}
C {opin.sym} -200 180 0 0 {name=p5 lab=ph3}
C {opin.sym} -200 210 0 0 {name=p6 lab=ph4}
C {opin.sym} -200 240 0 0 {name=p7 lab=ph5}
C {opin.sym} -200 270 0 0 {name=p8 lab=ph6}
C {opin.sym} -200 300 0 0 {name=p9 lab=ph7}
C {iopin.sym} -200 330 0 0 {name=p10 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p11 lab=vss}
T {starve bias} 140 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=Mpd W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 300 0 1 {name=l2 lab=ictl}
C {lab_pin.sym} 220 330 0 1 {name=l3 lab=ictl}
C {lab_pin.sym} 220 300 0 1 {name=l4 lab=vdd}
T {ictl diode, 1/10 of a starve device} 160 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 300 0 0 {name=Mpc W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 270 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 440 300 0 1 {name=l6 lab=ictl}
C {lab_pin.sym} 480 330 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 480 300 0 1 {name=l8 lab=vdd}
T {copy for the nMOS side} 420 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=Mnd W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 700 300 0 1 {name=l10 lab=vbn}
C {lab_pin.sym} 740 330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 300 0 1 {name=l12 lab=vss}
T {vbn diode} 680 345 0 0 0.2 0.2 {}
T {stage 0, crossed input} 140 410 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=Mps0 W=4 L=1 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 180 520 0 1 {name=l14 lab=ictl}
C {lab_pin.sym} 220 550 0 1 {name=l15 lab=vp0}
C {lab_pin.sym} 220 520 0 1 {name=l16 lab=vdd}
T {starve, long L: flicker} 160 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 520 0 0 {name=Mns0 W=2 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 490 0 1 {name=l17 lab=vn0}
C {lab_pin.sym} 440 520 0 1 {name=l18 lab=vbn}
C {lab_pin.sym} 480 550 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 480 520 0 1 {name=l20 lab=vss}
T {starve, long L: flicker} 420 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 520 0 0 {name=Mpi0n W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 490 0 1 {name=l21 lab=vp0}
C {lab_pin.sym} 700 520 0 1 {name=l22 lab=on3}
C {lab_pin.sym} 740 550 0 1 {name=l23 lab=on0}
C {lab_pin.sym} 740 520 0 1 {name=l24 lab=vdd}
T {2x min L} 680 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 520 0 0 {name=Mni0n W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 490 0 1 {name=l25 lab=on0}
C {lab_pin.sym} 960 520 0 1 {name=l26 lab=on3}
C {lab_pin.sym} 1000 550 0 1 {name=l27 lab=vn0}
C {lab_pin.sym} 1000 520 0 1 {name=l28 lab=vss}
T {2x min L} 940 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 520 0 0 {name=Mpl0n W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 490 0 1 {name=l29 lab=vp0}
C {lab_pin.sym} 1220 520 0 1 {name=l30 lab=op0}
C {lab_pin.sym} 1260 550 0 1 {name=l31 lab=on0}
C {lab_pin.sym} 1260 520 0 1 {name=l32 lab=vdd}
T {latch, 1/4 of the inverter} 1200 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=Mnl0n W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 490 0 1 {name=l33 lab=on0}
C {lab_pin.sym} 1480 520 0 1 {name=l34 lab=op0}
C {lab_pin.sym} 1520 550 0 1 {name=l35 lab=vn0}
C {lab_pin.sym} 1520 520 0 1 {name=l36 lab=vss}
T {latch, 1/4 of the inverter} 1460 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 520 0 0 {name=Mpi0p W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 490 0 1 {name=l37 lab=vp0}
C {lab_pin.sym} 1740 520 0 1 {name=l38 lab=op3}
C {lab_pin.sym} 1780 550 0 1 {name=l39 lab=op0}
C {lab_pin.sym} 1780 520 0 1 {name=l40 lab=vdd}
T {2x min L} 1720 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 520 0 0 {name=Mni0p W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 490 0 1 {name=l41 lab=op0}
C {lab_pin.sym} 2000 520 0 1 {name=l42 lab=op3}
C {lab_pin.sym} 2040 550 0 1 {name=l43 lab=vn0}
C {lab_pin.sym} 2040 520 0 1 {name=l44 lab=vss}
T {2x min L} 1980 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 740 0 0 {name=Mpl0p W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 710 0 1 {name=l45 lab=vp0}
C {lab_pin.sym} 180 740 0 1 {name=l46 lab=on0}
C {lab_pin.sym} 220 770 0 1 {name=l47 lab=op0}
C {lab_pin.sym} 220 740 0 1 {name=l48 lab=vdd}
T {latch, 1/4 of the inverter} 160 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 740 0 0 {name=Mnl0p W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 710 0 1 {name=l49 lab=op0}
C {lab_pin.sym} 440 740 0 1 {name=l50 lab=on0}
C {lab_pin.sym} 480 770 0 1 {name=l51 lab=vn0}
C {lab_pin.sym} 480 740 0 1 {name=l52 lab=vss}
T {latch, 1/4 of the inverter} 420 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 740 0 0 {name=Cop0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 710 0 1 {name=l53 lab=op0}
C {lab_pin.sym} 720 770 0 1 {name=l54 lab=vss}
T {208 fF: sets f and the ring current} 680 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 740 0 0 {name=Con0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 710 0 1 {name=l55 lab=on0}
C {lab_pin.sym} 980 770 0 1 {name=l56 lab=vss}
T {208 fF: sets f and the ring current} 940 785 0 0 0.2 0.2 {}
T {stage 1} 140 850 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=Mps1 W=4 L=1 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 930 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 180 960 0 1 {name=l58 lab=ictl}
C {lab_pin.sym} 220 990 0 1 {name=l59 lab=vp1}
C {lab_pin.sym} 220 960 0 1 {name=l60 lab=vdd}
T {starve, long L: flicker} 160 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 960 0 0 {name=Mns1 W=2 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 930 0 1 {name=l61 lab=vn1}
C {lab_pin.sym} 440 960 0 1 {name=l62 lab=vbn}
C {lab_pin.sym} 480 990 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 480 960 0 1 {name=l64 lab=vss}
T {starve, long L: flicker} 420 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 960 0 0 {name=Mpi1n W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l65 lab=vp1}
C {lab_pin.sym} 700 960 0 1 {name=l66 lab=op0}
C {lab_pin.sym} 740 990 0 1 {name=l67 lab=on1}
C {lab_pin.sym} 740 960 0 1 {name=l68 lab=vdd}
T {2x min L} 680 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 960 0 0 {name=Mni1n W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 930 0 1 {name=l69 lab=on1}
C {lab_pin.sym} 960 960 0 1 {name=l70 lab=op0}
C {lab_pin.sym} 1000 990 0 1 {name=l71 lab=vn1}
C {lab_pin.sym} 1000 960 0 1 {name=l72 lab=vss}
T {2x min L} 940 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 960 0 0 {name=Mpl1n W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 930 0 1 {name=l73 lab=vp1}
C {lab_pin.sym} 1220 960 0 1 {name=l74 lab=op1}
C {lab_pin.sym} 1260 990 0 1 {name=l75 lab=on1}
C {lab_pin.sym} 1260 960 0 1 {name=l76 lab=vdd}
T {latch, 1/4 of the inverter} 1200 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 960 0 0 {name=Mnl1n W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 930 0 1 {name=l77 lab=on1}
C {lab_pin.sym} 1480 960 0 1 {name=l78 lab=op1}
C {lab_pin.sym} 1520 990 0 1 {name=l79 lab=vn1}
C {lab_pin.sym} 1520 960 0 1 {name=l80 lab=vss}
T {latch, 1/4 of the inverter} 1460 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 960 0 0 {name=Mpi1p W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 930 0 1 {name=l81 lab=vp1}
C {lab_pin.sym} 1740 960 0 1 {name=l82 lab=on0}
C {lab_pin.sym} 1780 990 0 1 {name=l83 lab=op1}
C {lab_pin.sym} 1780 960 0 1 {name=l84 lab=vdd}
T {2x min L} 1720 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 960 0 0 {name=Mni1p W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 930 0 1 {name=l85 lab=op1}
C {lab_pin.sym} 2000 960 0 1 {name=l86 lab=on0}
C {lab_pin.sym} 2040 990 0 1 {name=l87 lab=vn1}
C {lab_pin.sym} 2040 960 0 1 {name=l88 lab=vss}
T {2x min L} 1980 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1180 0 0 {name=Mpl1p W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1150 0 1 {name=l89 lab=vp1}
C {lab_pin.sym} 180 1180 0 1 {name=l90 lab=on1}
C {lab_pin.sym} 220 1210 0 1 {name=l91 lab=op1}
C {lab_pin.sym} 220 1180 0 1 {name=l92 lab=vdd}
T {latch, 1/4 of the inverter} 160 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1180 0 0 {name=Mnl1p W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1150 0 1 {name=l93 lab=op1}
C {lab_pin.sym} 440 1180 0 1 {name=l94 lab=on1}
C {lab_pin.sym} 480 1210 0 1 {name=l95 lab=vn1}
C {lab_pin.sym} 480 1180 0 1 {name=l96 lab=vss}
T {latch, 1/4 of the inverter} 420 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1180 0 0 {name=Cop1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1150 0 1 {name=l97 lab=op1}
C {lab_pin.sym} 720 1210 0 1 {name=l98 lab=vss}
T {208 fF: sets f and the ring current} 680 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1180 0 0 {name=Con1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 1150 0 1 {name=l99 lab=on1}
C {lab_pin.sym} 980 1210 0 1 {name=l100 lab=vss}
T {208 fF: sets f and the ring current} 940 1225 0 0 0.2 0.2 {}
T {stage 2} 140 1290 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=Mps2 W=4 L=1 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 180 1400 0 1 {name=l102 lab=ictl}
C {lab_pin.sym} 220 1430 0 1 {name=l103 lab=vp2}
C {lab_pin.sym} 220 1400 0 1 {name=l104 lab=vdd}
T {starve, long L: flicker} 160 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1400 0 0 {name=Mns2 W=2 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1370 0 1 {name=l105 lab=vn2}
C {lab_pin.sym} 440 1400 0 1 {name=l106 lab=vbn}
C {lab_pin.sym} 480 1430 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 480 1400 0 1 {name=l108 lab=vss}
T {starve, long L: flicker} 420 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1400 0 0 {name=Mpi2n W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1370 0 1 {name=l109 lab=vp2}
C {lab_pin.sym} 700 1400 0 1 {name=l110 lab=op1}
C {lab_pin.sym} 740 1430 0 1 {name=l111 lab=on2}
C {lab_pin.sym} 740 1400 0 1 {name=l112 lab=vdd}
T {2x min L} 680 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1400 0 0 {name=Mni2n W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 1 {name=l113 lab=on2}
C {lab_pin.sym} 960 1400 0 1 {name=l114 lab=op1}
C {lab_pin.sym} 1000 1430 0 1 {name=l115 lab=vn2}
C {lab_pin.sym} 1000 1400 0 1 {name=l116 lab=vss}
T {2x min L} 940 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1400 0 0 {name=Mpl2n W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1370 0 1 {name=l117 lab=vp2}
C {lab_pin.sym} 1220 1400 0 1 {name=l118 lab=op2}
C {lab_pin.sym} 1260 1430 0 1 {name=l119 lab=on2}
C {lab_pin.sym} 1260 1400 0 1 {name=l120 lab=vdd}
T {latch, 1/4 of the inverter} 1200 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=Mnl2n W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l121 lab=on2}
C {lab_pin.sym} 1480 1400 0 1 {name=l122 lab=op2}
C {lab_pin.sym} 1520 1430 0 1 {name=l123 lab=vn2}
C {lab_pin.sym} 1520 1400 0 1 {name=l124 lab=vss}
T {latch, 1/4 of the inverter} 1460 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1400 0 0 {name=Mpi2p W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1370 0 1 {name=l125 lab=vp2}
C {lab_pin.sym} 1740 1400 0 1 {name=l126 lab=on1}
C {lab_pin.sym} 1780 1430 0 1 {name=l127 lab=op2}
C {lab_pin.sym} 1780 1400 0 1 {name=l128 lab=vdd}
T {2x min L} 1720 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1400 0 0 {name=Mni2p W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1370 0 1 {name=l129 lab=op2}
C {lab_pin.sym} 2000 1400 0 1 {name=l130 lab=on1}
C {lab_pin.sym} 2040 1430 0 1 {name=l131 lab=vn2}
C {lab_pin.sym} 2040 1400 0 1 {name=l132 lab=vss}
T {2x min L} 1980 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1620 0 0 {name=Mpl2p W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1590 0 1 {name=l133 lab=vp2}
C {lab_pin.sym} 180 1620 0 1 {name=l134 lab=on2}
C {lab_pin.sym} 220 1650 0 1 {name=l135 lab=op2}
C {lab_pin.sym} 220 1620 0 1 {name=l136 lab=vdd}
T {latch, 1/4 of the inverter} 160 1665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1620 0 0 {name=Mnl2p W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1590 0 1 {name=l137 lab=op2}
C {lab_pin.sym} 440 1620 0 1 {name=l138 lab=on2}
C {lab_pin.sym} 480 1650 0 1 {name=l139 lab=vn2}
C {lab_pin.sym} 480 1620 0 1 {name=l140 lab=vss}
T {latch, 1/4 of the inverter} 420 1665 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1620 0 0 {name=Cop2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1590 0 1 {name=l141 lab=op2}
C {lab_pin.sym} 720 1650 0 1 {name=l142 lab=vss}
T {208 fF: sets f and the ring current} 680 1665 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1620 0 0 {name=Con2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 1590 0 1 {name=l143 lab=on2}
C {lab_pin.sym} 980 1650 0 1 {name=l144 lab=vss}
T {208 fF: sets f and the ring current} 940 1665 0 0 0.2 0.2 {}
T {stage 3} 140 1730 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1840 0 0 {name=Mps3 W=4 L=1 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1810 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 180 1840 0 1 {name=l146 lab=ictl}
C {lab_pin.sym} 220 1870 0 1 {name=l147 lab=vp3}
C {lab_pin.sym} 220 1840 0 1 {name=l148 lab=vdd}
T {starve, long L: flicker} 160 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1840 0 0 {name=Mns3 W=2 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1810 0 1 {name=l149 lab=vn3}
C {lab_pin.sym} 440 1840 0 1 {name=l150 lab=vbn}
C {lab_pin.sym} 480 1870 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 480 1840 0 1 {name=l152 lab=vss}
T {starve, long L: flicker} 420 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1840 0 0 {name=Mpi3n W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1810 0 1 {name=l153 lab=vp3}
C {lab_pin.sym} 700 1840 0 1 {name=l154 lab=op2}
C {lab_pin.sym} 740 1870 0 1 {name=l155 lab=on3}
C {lab_pin.sym} 740 1840 0 1 {name=l156 lab=vdd}
T {2x min L} 680 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1840 0 0 {name=Mni3n W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1810 0 1 {name=l157 lab=on3}
C {lab_pin.sym} 960 1840 0 1 {name=l158 lab=op2}
C {lab_pin.sym} 1000 1870 0 1 {name=l159 lab=vn3}
C {lab_pin.sym} 1000 1840 0 1 {name=l160 lab=vss}
T {2x min L} 940 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1840 0 0 {name=Mpl3n W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1810 0 1 {name=l161 lab=vp3}
C {lab_pin.sym} 1220 1840 0 1 {name=l162 lab=op3}
C {lab_pin.sym} 1260 1870 0 1 {name=l163 lab=on3}
C {lab_pin.sym} 1260 1840 0 1 {name=l164 lab=vdd}
T {latch, 1/4 of the inverter} 1200 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1840 0 0 {name=Mnl3n W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1810 0 1 {name=l165 lab=on3}
C {lab_pin.sym} 1480 1840 0 1 {name=l166 lab=op3}
C {lab_pin.sym} 1520 1870 0 1 {name=l167 lab=vn3}
C {lab_pin.sym} 1520 1840 0 1 {name=l168 lab=vss}
T {latch, 1/4 of the inverter} 1460 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1840 0 0 {name=Mpi3p W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1810 0 1 {name=l169 lab=vp3}
C {lab_pin.sym} 1740 1840 0 1 {name=l170 lab=on2}
C {lab_pin.sym} 1780 1870 0 1 {name=l171 lab=op3}
C {lab_pin.sym} 1780 1840 0 1 {name=l172 lab=vdd}
T {2x min L} 1720 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1840 0 0 {name=Mni3p W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1810 0 1 {name=l173 lab=op3}
C {lab_pin.sym} 2000 1840 0 1 {name=l174 lab=on2}
C {lab_pin.sym} 2040 1870 0 1 {name=l175 lab=vn3}
C {lab_pin.sym} 2040 1840 0 1 {name=l176 lab=vss}
T {2x min L} 1980 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2060 0 0 {name=Mpl3p W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2030 0 1 {name=l177 lab=vp3}
C {lab_pin.sym} 180 2060 0 1 {name=l178 lab=on3}
C {lab_pin.sym} 220 2090 0 1 {name=l179 lab=op3}
C {lab_pin.sym} 220 2060 0 1 {name=l180 lab=vdd}
T {latch, 1/4 of the inverter} 160 2105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2060 0 0 {name=Mnl3p W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2030 0 1 {name=l181 lab=op3}
C {lab_pin.sym} 440 2060 0 1 {name=l182 lab=on3}
C {lab_pin.sym} 480 2090 0 1 {name=l183 lab=vn3}
C {lab_pin.sym} 480 2060 0 1 {name=l184 lab=vss}
T {latch, 1/4 of the inverter} 420 2105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2060 0 0 {name=Cop3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 2030 0 1 {name=l185 lab=op3}
C {lab_pin.sym} 720 2090 0 1 {name=l186 lab=vss}
T {208 fF: sets f and the ring current} 680 2105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 2060 0 0 {name=Con3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 2030 0 1 {name=l187 lab=on3}
C {lab_pin.sym} 980 2090 0 1 {name=l188 lab=vss}
T {208 fF: sets f and the ring current} 940 2105 0 0 0.2 0.2 {}
T {phase buffers} 140 2170 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2280 0 0 {name=Mpa0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2250 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 180 2280 0 1 {name=l190 lab=op0}
C {lab_pin.sym} 220 2310 0 1 {name=l191 lab=b0}
C {lab_pin.sym} 220 2280 0 1 {name=l192 lab=vdd}
T {small: slow input edge} 160 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2280 0 0 {name=Mna0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2250 0 1 {name=l193 lab=b0}
C {lab_pin.sym} 440 2280 0 1 {name=l194 lab=op0}
C {lab_pin.sym} 480 2310 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 480 2280 0 1 {name=l196 lab=vss}
T {small: slow input edge} 420 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2280 0 0 {name=Mpb0 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2250 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 700 2280 0 1 {name=l198 lab=b0}
C {lab_pin.sym} 740 2310 0 1 {name=l199 lab=ph0}
C {lab_pin.sym} 740 2280 0 1 {name=l200 lab=vdd}
T {strong: load-insensitive delay} 680 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 2280 0 0 {name=Mnb0 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2250 0 1 {name=l201 lab=ph0}
C {lab_pin.sym} 960 2280 0 1 {name=l202 lab=b0}
C {lab_pin.sym} 1000 2310 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1000 2280 0 1 {name=l204 lab=vss}
T {strong: load-insensitive delay} 940 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2280 0 0 {name=Mpa1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2250 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1220 2280 0 1 {name=l206 lab=op1}
C {lab_pin.sym} 1260 2310 0 1 {name=l207 lab=b1}
C {lab_pin.sym} 1260 2280 0 1 {name=l208 lab=vdd}
T {small: slow input edge} 1200 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2280 0 0 {name=Mna1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2250 0 1 {name=l209 lab=b1}
C {lab_pin.sym} 1480 2280 0 1 {name=l210 lab=op1}
C {lab_pin.sym} 1520 2310 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1520 2280 0 1 {name=l212 lab=vss}
T {small: slow input edge} 1460 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2280 0 0 {name=Mpb1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2250 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1740 2280 0 1 {name=l214 lab=b1}
C {lab_pin.sym} 1780 2310 0 1 {name=l215 lab=ph1}
C {lab_pin.sym} 1780 2280 0 1 {name=l216 lab=vdd}
T {strong: load-insensitive delay} 1720 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 2280 0 0 {name=Mnb1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2250 0 1 {name=l217 lab=ph1}
C {lab_pin.sym} 2000 2280 0 1 {name=l218 lab=b1}
C {lab_pin.sym} 2040 2310 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2040 2280 0 1 {name=l220 lab=vss}
T {strong: load-insensitive delay} 1980 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2500 0 0 {name=Mpa2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2470 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 180 2500 0 1 {name=l222 lab=op2}
C {lab_pin.sym} 220 2530 0 1 {name=l223 lab=b2}
C {lab_pin.sym} 220 2500 0 1 {name=l224 lab=vdd}
T {small: slow input edge} 160 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2500 0 0 {name=Mna2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2470 0 1 {name=l225 lab=b2}
C {lab_pin.sym} 440 2500 0 1 {name=l226 lab=op2}
C {lab_pin.sym} 480 2530 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 480 2500 0 1 {name=l228 lab=vss}
T {small: slow input edge} 420 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2500 0 0 {name=Mpb2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2470 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 700 2500 0 1 {name=l230 lab=b2}
C {lab_pin.sym} 740 2530 0 1 {name=l231 lab=ph2}
C {lab_pin.sym} 740 2500 0 1 {name=l232 lab=vdd}
T {strong: load-insensitive delay} 680 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 2500 0 0 {name=Mnb2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2470 0 1 {name=l233 lab=ph2}
C {lab_pin.sym} 960 2500 0 1 {name=l234 lab=b2}
C {lab_pin.sym} 1000 2530 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1000 2500 0 1 {name=l236 lab=vss}
T {strong: load-insensitive delay} 940 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2500 0 0 {name=Mpa3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2470 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 1220 2500 0 1 {name=l238 lab=op3}
C {lab_pin.sym} 1260 2530 0 1 {name=l239 lab=b3}
C {lab_pin.sym} 1260 2500 0 1 {name=l240 lab=vdd}
T {small: slow input edge} 1200 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2500 0 0 {name=Mna3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2470 0 1 {name=l241 lab=b3}
C {lab_pin.sym} 1480 2500 0 1 {name=l242 lab=op3}
C {lab_pin.sym} 1520 2530 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1520 2500 0 1 {name=l244 lab=vss}
T {small: slow input edge} 1460 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2500 0 0 {name=Mpb3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2470 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 1740 2500 0 1 {name=l246 lab=b3}
C {lab_pin.sym} 1780 2530 0 1 {name=l247 lab=ph3}
C {lab_pin.sym} 1780 2500 0 1 {name=l248 lab=vdd}
T {strong: load-insensitive delay} 1720 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 2500 0 0 {name=Mnb3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2470 0 1 {name=l249 lab=ph3}
C {lab_pin.sym} 2000 2500 0 1 {name=l250 lab=b3}
C {lab_pin.sym} 2040 2530 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 2040 2500 0 1 {name=l252 lab=vss}
T {strong: load-insensitive delay} 1980 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2720 0 0 {name=Mpa4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2690 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 180 2720 0 1 {name=l254 lab=on0}
C {lab_pin.sym} 220 2750 0 1 {name=l255 lab=b4}
C {lab_pin.sym} 220 2720 0 1 {name=l256 lab=vdd}
T {small: slow input edge} 160 2765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2720 0 0 {name=Mna4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2690 0 1 {name=l257 lab=b4}
C {lab_pin.sym} 440 2720 0 1 {name=l258 lab=on0}
C {lab_pin.sym} 480 2750 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 480 2720 0 1 {name=l260 lab=vss}
T {small: slow input edge} 420 2765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2720 0 0 {name=Mpb4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2690 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 700 2720 0 1 {name=l262 lab=b4}
C {lab_pin.sym} 740 2750 0 1 {name=l263 lab=ph4}
C {lab_pin.sym} 740 2720 0 1 {name=l264 lab=vdd}
T {strong: load-insensitive delay} 680 2765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 2720 0 0 {name=Mnb4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2690 0 1 {name=l265 lab=ph4}
C {lab_pin.sym} 960 2720 0 1 {name=l266 lab=b4}
C {lab_pin.sym} 1000 2750 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 1000 2720 0 1 {name=l268 lab=vss}
T {strong: load-insensitive delay} 940 2765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2720 0 0 {name=Mpa5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2690 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 1220 2720 0 1 {name=l270 lab=on1}
C {lab_pin.sym} 1260 2750 0 1 {name=l271 lab=b5}
C {lab_pin.sym} 1260 2720 0 1 {name=l272 lab=vdd}
T {small: slow input edge} 1200 2765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2720 0 0 {name=Mna5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2690 0 1 {name=l273 lab=b5}
C {lab_pin.sym} 1480 2720 0 1 {name=l274 lab=on1}
C {lab_pin.sym} 1520 2750 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1520 2720 0 1 {name=l276 lab=vss}
T {small: slow input edge} 1460 2765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2720 0 0 {name=Mpb5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2690 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 1740 2720 0 1 {name=l278 lab=b5}
C {lab_pin.sym} 1780 2750 0 1 {name=l279 lab=ph5}
C {lab_pin.sym} 1780 2720 0 1 {name=l280 lab=vdd}
T {strong: load-insensitive delay} 1720 2765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 2720 0 0 {name=Mnb5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2690 0 1 {name=l281 lab=ph5}
C {lab_pin.sym} 2000 2720 0 1 {name=l282 lab=b5}
C {lab_pin.sym} 2040 2750 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 2040 2720 0 1 {name=l284 lab=vss}
T {strong: load-insensitive delay} 1980 2765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2940 0 0 {name=Mpa6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2910 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 180 2940 0 1 {name=l286 lab=on2}
C {lab_pin.sym} 220 2970 0 1 {name=l287 lab=b6}
C {lab_pin.sym} 220 2940 0 1 {name=l288 lab=vdd}
T {small: slow input edge} 160 2985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2940 0 0 {name=Mna6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2910 0 1 {name=l289 lab=b6}
C {lab_pin.sym} 440 2940 0 1 {name=l290 lab=on2}
C {lab_pin.sym} 480 2970 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 480 2940 0 1 {name=l292 lab=vss}
T {small: slow input edge} 420 2985 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2940 0 0 {name=Mpb6 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2910 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 700 2940 0 1 {name=l294 lab=b6}
C {lab_pin.sym} 740 2970 0 1 {name=l295 lab=ph6}
C {lab_pin.sym} 740 2940 0 1 {name=l296 lab=vdd}
T {strong: load-insensitive delay} 680 2985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 2940 0 0 {name=Mnb6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2910 0 1 {name=l297 lab=ph6}
C {lab_pin.sym} 960 2940 0 1 {name=l298 lab=b6}
C {lab_pin.sym} 1000 2970 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 1000 2940 0 1 {name=l300 lab=vss}
T {strong: load-insensitive delay} 940 2985 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2940 0 0 {name=Mpa7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2910 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 1220 2940 0 1 {name=l302 lab=on3}
C {lab_pin.sym} 1260 2970 0 1 {name=l303 lab=b7}
C {lab_pin.sym} 1260 2940 0 1 {name=l304 lab=vdd}
T {small: slow input edge} 1200 2985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2940 0 0 {name=Mna7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2910 0 1 {name=l305 lab=b7}
C {lab_pin.sym} 1480 2940 0 1 {name=l306 lab=on3}
C {lab_pin.sym} 1520 2970 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1520 2940 0 1 {name=l308 lab=vss}
T {small: slow input edge} 1460 2985 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2940 0 0 {name=Mpb7 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2910 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 1740 2940 0 1 {name=l310 lab=b7}
C {lab_pin.sym} 1780 2970 0 1 {name=l311 lab=ph7}
C {lab_pin.sym} 1780 2940 0 1 {name=l312 lab=vdd}
T {strong: load-insensitive delay} 1720 2985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 2940 0 0 {name=Mnb7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2910 0 1 {name=l313 lab=ph7}
C {lab_pin.sym} 2000 2940 0 1 {name=l314 lab=b7}
C {lab_pin.sym} 2040 2970 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 2040 2940 0 1 {name=l316 lab=vss}
T {strong: load-insensitive delay} 1980 2985 0 0 0.2 0.2 {}
T {dummy loads match ph0's divider and buffer} 140 3050 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3160 0 0 {name=Cd1 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 3130 0 1 {name=l317 lab=ph1}
C {lab_pin.sym} 200 3190 0 1 {name=l318 lab=vss}
T {30 fF dummy} 160 3205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 3160 0 0 {name=Cd2 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 3130 0 1 {name=l319 lab=ph2}
C {lab_pin.sym} 460 3190 0 1 {name=l320 lab=vss}
T {30 fF dummy} 420 3205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 3160 0 0 {name=Cd3 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 3130 0 1 {name=l321 lab=ph3}
C {lab_pin.sym} 720 3190 0 1 {name=l322 lab=vss}
T {30 fF dummy} 680 3205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 3160 0 0 {name=Cd4 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 3130 0 1 {name=l323 lab=ph4}
C {lab_pin.sym} 980 3190 0 1 {name=l324 lab=vss}
T {30 fF dummy} 940 3205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 3160 0 0 {name=Cd5 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 3130 0 1 {name=l325 lab=ph5}
C {lab_pin.sym} 1240 3190 0 1 {name=l326 lab=vss}
T {30 fF dummy} 1200 3205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3160 0 0 {name=Cd6 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 3130 0 1 {name=l327 lab=ph6}
C {lab_pin.sym} 1500 3190 0 1 {name=l328 lab=vss}
T {30 fF dummy} 1460 3205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 3160 0 0 {name=Cd7 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 3130 0 1 {name=l329 lab=ph7}
C {lab_pin.sym} 1760 3190 0 1 {name=l330 lab=vss}
T {30 fF dummy} 1720 3205 0 0 0.2 0.2 {}
T {wire loads, estimated} 140 3270 0 0 0.4 0.4 {}
C {capa.sym} 200 3380 0 0 {name=Cw_vbn m=1 value=5f}
C {lab_pin.sym} 200 3350 0 1 {name=l331 lab=vbn}
C {lab_pin.sym} 200 3410 0 1 {name=l332 lab=vss}
T {wire estimate} 160 3425 0 0 0.2 0.2 {}
C {capa.sym} 460 3380 0 0 {name=Cw_vp0 m=1 value=2f}
C {lab_pin.sym} 460 3350 0 1 {name=l333 lab=vp0}
C {lab_pin.sym} 460 3410 0 1 {name=l334 lab=vss}
T {wire estimate} 420 3425 0 0 0.2 0.2 {}
C {capa.sym} 720 3380 0 0 {name=Cw_vp1 m=1 value=2f}
C {lab_pin.sym} 720 3350 0 1 {name=l335 lab=vp1}
C {lab_pin.sym} 720 3410 0 1 {name=l336 lab=vss}
T {wire estimate} 680 3425 0 0 0.2 0.2 {}
C {capa.sym} 980 3380 0 0 {name=Cw_vp2 m=1 value=2f}
C {lab_pin.sym} 980 3350 0 1 {name=l337 lab=vp2}
C {lab_pin.sym} 980 3410 0 1 {name=l338 lab=vss}
T {wire estimate} 940 3425 0 0 0.2 0.2 {}
C {capa.sym} 1240 3380 0 0 {name=Cw_vp3 m=1 value=2f}
C {lab_pin.sym} 1240 3350 0 1 {name=l339 lab=vp3}
C {lab_pin.sym} 1240 3410 0 1 {name=l340 lab=vss}
T {wire estimate} 1200 3425 0 0 0.2 0.2 {}
C {capa.sym} 1500 3380 0 0 {name=Cw_vn0 m=1 value=2f}
C {lab_pin.sym} 1500 3350 0 1 {name=l341 lab=vn0}
C {lab_pin.sym} 1500 3410 0 1 {name=l342 lab=vss}
T {wire estimate} 1460 3425 0 0 0.2 0.2 {}
C {capa.sym} 1760 3380 0 0 {name=Cw_vn1 m=1 value=2f}
C {lab_pin.sym} 1760 3350 0 1 {name=l343 lab=vn1}
C {lab_pin.sym} 1760 3410 0 1 {name=l344 lab=vss}
T {wire estimate} 1720 3425 0 0 0.2 0.2 {}
C {capa.sym} 2020 3380 0 0 {name=Cw_vn2 m=1 value=2f}
C {lab_pin.sym} 2020 3350 0 1 {name=l345 lab=vn2}
C {lab_pin.sym} 2020 3410 0 1 {name=l346 lab=vss}
T {wire estimate} 1980 3425 0 0 0.2 0.2 {}
C {capa.sym} 200 3600 0 0 {name=Cw_vn3 m=1 value=2f}
C {lab_pin.sym} 200 3570 0 1 {name=l347 lab=vn3}
C {lab_pin.sym} 200 3630 0 1 {name=l348 lab=vss}
T {wire estimate} 160 3645 0 0 0.2 0.2 {}
C {capa.sym} 460 3600 0 0 {name=Cw_op0 m=1 value=2f}
C {lab_pin.sym} 460 3570 0 1 {name=l349 lab=op0}
C {lab_pin.sym} 460 3630 0 1 {name=l350 lab=vss}
T {wire estimate} 420 3645 0 0 0.2 0.2 {}
C {capa.sym} 720 3600 0 0 {name=Cw_op1 m=1 value=2f}
C {lab_pin.sym} 720 3570 0 1 {name=l351 lab=op1}
C {lab_pin.sym} 720 3630 0 1 {name=l352 lab=vss}
T {wire estimate} 680 3645 0 0 0.2 0.2 {}
C {capa.sym} 980 3600 0 0 {name=Cw_op2 m=1 value=2f}
C {lab_pin.sym} 980 3570 0 1 {name=l353 lab=op2}
C {lab_pin.sym} 980 3630 0 1 {name=l354 lab=vss}
T {wire estimate} 940 3645 0 0 0.2 0.2 {}
C {capa.sym} 1240 3600 0 0 {name=Cw_op3 m=1 value=2f}
C {lab_pin.sym} 1240 3570 0 1 {name=l355 lab=op3}
C {lab_pin.sym} 1240 3630 0 1 {name=l356 lab=vss}
T {wire estimate} 1200 3645 0 0 0.2 0.2 {}
C {capa.sym} 1500 3600 0 0 {name=Cw_on0 m=1 value=2f}
C {lab_pin.sym} 1500 3570 0 1 {name=l357 lab=on0}
C {lab_pin.sym} 1500 3630 0 1 {name=l358 lab=vss}
T {wire estimate} 1460 3645 0 0 0.2 0.2 {}
C {capa.sym} 1760 3600 0 0 {name=Cw_on1 m=1 value=2f}
C {lab_pin.sym} 1760 3570 0 1 {name=l359 lab=on1}
C {lab_pin.sym} 1760 3630 0 1 {name=l360 lab=vss}
T {wire estimate} 1720 3645 0 0 0.2 0.2 {}
C {capa.sym} 2020 3600 0 0 {name=Cw_on2 m=1 value=2f}
C {lab_pin.sym} 2020 3570 0 1 {name=l361 lab=on2}
C {lab_pin.sym} 2020 3630 0 1 {name=l362 lab=vss}
T {wire estimate} 1980 3645 0 0 0.2 0.2 {}
C {capa.sym} 200 3820 0 0 {name=Cw_on3 m=1 value=2f}
C {lab_pin.sym} 200 3790 0 1 {name=l363 lab=on3}
C {lab_pin.sym} 200 3850 0 1 {name=l364 lab=vss}
T {wire estimate} 160 3865 0 0 0.2 0.2 {}
C {capa.sym} 460 3820 0 0 {name=Cw_b0 m=1 value=2f}
C {lab_pin.sym} 460 3790 0 1 {name=l365 lab=b0}
C {lab_pin.sym} 460 3850 0 1 {name=l366 lab=vss}
T {wire estimate} 420 3865 0 0 0.2 0.2 {}
C {capa.sym} 720 3820 0 0 {name=Cw_b1 m=1 value=2f}
C {lab_pin.sym} 720 3790 0 1 {name=l367 lab=b1}
C {lab_pin.sym} 720 3850 0 1 {name=l368 lab=vss}
T {wire estimate} 680 3865 0 0 0.2 0.2 {}
C {capa.sym} 980 3820 0 0 {name=Cw_b2 m=1 value=2f}
C {lab_pin.sym} 980 3790 0 1 {name=l369 lab=b2}
C {lab_pin.sym} 980 3850 0 1 {name=l370 lab=vss}
T {wire estimate} 940 3865 0 0 0.2 0.2 {}
C {capa.sym} 1240 3820 0 0 {name=Cw_b3 m=1 value=2f}
C {lab_pin.sym} 1240 3790 0 1 {name=l371 lab=b3}
C {lab_pin.sym} 1240 3850 0 1 {name=l372 lab=vss}
T {wire estimate} 1200 3865 0 0 0.2 0.2 {}
C {capa.sym} 1500 3820 0 0 {name=Cw_b4 m=1 value=2f}
C {lab_pin.sym} 1500 3790 0 1 {name=l373 lab=b4}
C {lab_pin.sym} 1500 3850 0 1 {name=l374 lab=vss}
T {wire estimate} 1460 3865 0 0 0.2 0.2 {}
C {capa.sym} 1760 3820 0 0 {name=Cw_b5 m=1 value=2f}
C {lab_pin.sym} 1760 3790 0 1 {name=l375 lab=b5}
C {lab_pin.sym} 1760 3850 0 1 {name=l376 lab=vss}
T {wire estimate} 1720 3865 0 0 0.2 0.2 {}
C {capa.sym} 2020 3820 0 0 {name=Cw_b6 m=1 value=2f}
C {lab_pin.sym} 2020 3790 0 1 {name=l377 lab=b6}
C {lab_pin.sym} 2020 3850 0 1 {name=l378 lab=vss}
T {wire estimate} 1980 3865 0 0 0.2 0.2 {}
C {capa.sym} 200 4040 0 0 {name=Cw_b7 m=1 value=2f}
C {lab_pin.sym} 200 4010 0 1 {name=l379 lab=b7}
C {lab_pin.sym} 200 4070 0 1 {name=l380 lab=vss}
T {wire estimate} 160 4085 0 0 0.2 0.2 {}
