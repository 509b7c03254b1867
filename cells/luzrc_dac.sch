v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
luzrc_dac.sch     5-bit band and 10-bit fine current DAC
----------------------------------------------------------------} -220 -120 0 0 0.3 0.3 {}
C {ipin.sym} -200 60 0 0 {name=p1 lab=band4}
C {ipin.sym} -200 90 0 0 {name=p2 lab=band3}
C {ipin.sym} -200 120 0 0 {name=p3 lab=band2}
C {ipin.sym} -200 150 0 0 {name=p4 lab=band1}
C {ipin.sym} -200 180 0 0 {name=p5 lab=band0}
C {ipin.sym} -200 210 0 0 {name=p6 lab=fine9}
C {ipin.sym} -200 240 0 0 {name=p7 lab=fine8}
C {ipin.sym} -200 270 0 0 {name=p8 lab=fine7}
C {ipin.sym} -200 300 0 0 {name=p9 lab=fine6}
C {ipin.sym} -200 330 0 0 {name=p10 lab=fine5}
C {ipin.sym} -200 360 0 0 {name=p11 lab=fine4}
C {ipin.sym} -200 390 0 0 {name=p12 lab=fine3}
C {ipin.sym} -200 420 0 0 {name=p13 lab=fine2}
C {ipin.sym} -200 450 0 0 {name=p14 lab=fine1}
C {ipin.sym} -200 480 0 0 {name=p15 lab=fine0}
C {iopin.sym} -200 510 0 0 {name=p16 lab=ibias_dco}
C {opin.sym} -200 540 0 0 {name=p17 lab=ictl}
C {opin.sym} -200 570 0 0 {name=p18 lab=idtc}
C {iopin.sym} -200 600 0 0 {name=p19 lab=vdd}
C {iopin.sym} -200 630 0 0 {name=p20 lab=vss}
T {band DAC} 140 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=Mpb W=2 L=2 nf=1 mult=34 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 300 0 1 {name=l2 lab=ibias_dco}
C {lab_pin.sym} 220 330 0 1 {name=l3 lab=ibias_dco}
C {lab_pin.sym} 220 300 0 1 {name=l4 lab=vdd}
T {bias input, 34 units} 160 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 300 0 0 {name=Mbase W=2 L=2 nf=1 mult=22 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 270 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 440 300 0 1 {name=l6 lab=ibias_dco}
C {lab_pin.sym} 480 330 0 1 {name=l7 lab=nt}
C {lab_pin.sym} 480 300 0 1 {name=l8 lab=vdd}
T {22 units: band step under half the fine range} 420 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=Mb0 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 700 300 0 1 {name=l10 lab=ibias_dco}
C {lab_pin.sym} 740 330 0 1 {name=l11 lab=b0}
C {lab_pin.sym} 740 300 0 1 {name=l12 lab=vdd}
T {1 units} 680 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 300 0 0 {name=Msb0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l13 lab=b0}
C {lab_pin.sym} 960 300 0 1 {name=l14 lab=band0}
C {lab_pin.sym} 1000 330 0 1 {name=l15 lab=nt}
C {lab_pin.sym} 1000 300 0 1 {name=l16 lab=vss}
T {switch into a low node} 940 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 300 0 0 {name=Mb1 W=2 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l18 lab=ibias_dco}
C {lab_pin.sym} 1260 330 0 1 {name=l19 lab=b1}
C {lab_pin.sym} 1260 300 0 1 {name=l20 lab=vdd}
T {2 units} 1200 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=Msb1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l21 lab=b1}
C {lab_pin.sym} 1480 300 0 1 {name=l22 lab=band1}
C {lab_pin.sym} 1520 330 0 1 {name=l23 lab=nt}
C {lab_pin.sym} 1520 300 0 1 {name=l24 lab=vss}
T {switch into a low node} 1460 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 300 0 0 {name=Mb2 W=2 L=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1740 300 0 1 {name=l26 lab=ibias_dco}
C {lab_pin.sym} 1780 330 0 1 {name=l27 lab=b2}
C {lab_pin.sym} 1780 300 0 1 {name=l28 lab=vdd}
T {4 units} 1720 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 300 0 0 {name=Msb2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 270 0 1 {name=l29 lab=b2}
C {lab_pin.sym} 2000 300 0 1 {name=l30 lab=band2}
C {lab_pin.sym} 2040 330 0 1 {name=l31 lab=nt}
C {lab_pin.sym} 2040 300 0 1 {name=l32 lab=vss}
T {switch into a low node} 1980 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=Mb3 W=2 L=2 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 180 520 0 1 {name=l34 lab=ibias_dco}
C {lab_pin.sym} 220 550 0 1 {name=l35 lab=b3}
C {lab_pin.sym} 220 520 0 1 {name=l36 lab=vdd}
T {8 units} 160 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 520 0 0 {name=Msb3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 490 0 1 {name=l37 lab=b3}
C {lab_pin.sym} 440 520 0 1 {name=l38 lab=band3}
C {lab_pin.sym} 480 550 0 1 {name=l39 lab=nt}
C {lab_pin.sym} 480 520 0 1 {name=l40 lab=vss}
T {switch into a low node} 420 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 520 0 0 {name=Mb4 W=2 L=2 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 490 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 700 520 0 1 {name=l42 lab=ibias_dco}
C {lab_pin.sym} 740 550 0 1 {name=l43 lab=b4}
C {lab_pin.sym} 740 520 0 1 {name=l44 lab=vdd}
T {16 units} 680 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 520 0 0 {name=Msb4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 490 0 1 {name=l45 lab=b4}
C {lab_pin.sym} 960 520 0 1 {name=l46 lab=band4}
C {lab_pin.sym} 1000 550 0 1 {name=l47 lab=nt}
C {lab_pin.sym} 1000 520 0 1 {name=l48 lab=vss}
T {switch into a low node} 940 565 0 0 0.2 0.2 {}
T {sum and fine DAC} 140 630 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=Mnt W=1 L=2 nf=1 mult=40 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 710 0 1 {name=l49 lab=nt}
C {lab_pin.sym} 180 740 0 1 {name=l50 lab=nt}
C {lab_pin.sym} 220 770 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 740 0 1 {name=l52 lab=vss}
T {sum diode, 40 units} 160 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 740 0 0 {name=Mfr W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 710 0 1 {name=l53 lab=pf}
C {lab_pin.sym} 440 740 0 1 {name=l54 lab=nt}
C {lab_pin.sym} 480 770 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 480 740 0 1 {name=l56 lab=vss}
T {1/40 of the total: fine reference} 420 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 740 0 0 {name=Mpf W=0.42 L=1 nf=1 mult=279 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 710 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 700 740 0 1 {name=l58 lab=pf}
C {lab_pin.sym} 740 770 0 1 {name=l59 lab=pf}
C {lab_pin.sym} 740 740 0 1 {name=l60 lab=vdd}
T {279 units: LSB is 1/11160 of the total} 680 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 740 0 0 {name=Mf0 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 710 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 960 740 0 1 {name=l62 lab=pf}
C {lab_pin.sym} 1000 770 0 1 {name=l63 lab=f0}
C {lab_pin.sym} 1000 740 0 1 {name=l64 lab=vdd}
T {1 units} 940 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 740 0 0 {name=Msf0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 710 0 1 {name=l65 lab=f0}
C {lab_pin.sym} 1220 740 0 1 {name=l66 lab=fine0}
C {lab_pin.sym} 1260 770 0 1 {name=l67 lab=nt}
C {lab_pin.sym} 1260 740 0 1 {name=l68 lab=vss}
T {switch into a low node} 1200 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 740 0 0 {name=Mf1 W=0.42 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 710 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1480 740 0 1 {name=l70 lab=pf}
C {lab_pin.sym} 1520 770 0 1 {name=l71 lab=f1}
C {lab_pin.sym} 1520 740 0 1 {name=l72 lab=vdd}
T {2 units} 1460 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 740 0 0 {name=Msf1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 710 0 1 {name=l73 lab=f1}
C {lab_pin.sym} 1740 740 0 1 {name=l74 lab=fine1}
C {lab_pin.sym} 1780 770 0 1 {name=l75 lab=nt}
C {lab_pin.sym} 1780 740 0 1 {name=l76 lab=vss}
T {switch into a low node} 1720 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 740 0 0 {name=Mf2 W=0.42 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 710 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2000 740 0 1 {name=l78 lab=pf}
C {lab_pin.sym} 2040 770 0 1 {name=l79 lab=f2}
C {lab_pin.sym} 2040 740 0 1 {name=l80 lab=vdd}
T {4 units} 1980 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=Msf2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 930 0 1 {name=l81 lab=f2}
C {lab_pin.sym} 180 960 0 1 {name=l82 lab=fine2}
C {lab_pin.sym} 220 990 0 1 {name=l83 lab=nt}
C {lab_pin.sym} 220 960 0 1 {name=l84 lab=vss}
T {switch into a low node} 160 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 960 0 0 {name=Mf3 W=0.42 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 930 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 440 960 0 1 {name=l86 lab=pf}
C {lab_pin.sym} 480 990 0 1 {name=l87 lab=f3}
C {lab_pin.sym} 480 960 0 1 {name=l88 lab=vdd}
T {8 units} 420 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 960 0 0 {name=Msf3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l89 lab=f3}
C {lab_pin.sym} 700 960 0 1 {name=l90 lab=fine3}
C {lab_pin.sym} 740 990 0 1 {name=l91 lab=nt}
C {lab_pin.sym} 740 960 0 1 {name=l92 lab=vss}
T {switch into a low node} 680 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 960 0 0 {name=Mf4 W=0.42 L=1 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 930 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 960 960 0 1 {name=l94 lab=pf}
C {lab_pin.sym} 1000 990 0 1 {name=l95 lab=f4}
C {lab_pin.sym} 1000 960 0 1 {name=l96 lab=vdd}
T {16 units} 940 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 960 0 0 {name=Msf4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 930 0 1 {name=l97 lab=f4}
C {lab_pin.sym} 1220 960 0 1 {name=l98 lab=fine4}
C {lab_pin.sym} 1260 990 0 1 {name=l99 lab=nt}
C {lab_pin.sym} 1260 960 0 1 {name=l100 lab=vss}
T {switch into a low node} 1200 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 960 0 0 {name=Mf5 W=0.42 L=1 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 930 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1480 960 0 1 {name=l102 lab=pf}
C {lab_pin.sym} 1520 990 0 1 {name=l103 lab=f5}
C {lab_pin.sym} 1520 960 0 1 {name=l104 lab=vdd}
T {32 units} 1460 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 960 0 0 {name=Msf5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 930 0 1 {name=l105 lab=f5}
C {lab_pin.sym} 1740 960 0 1 {name=l106 lab=fine5}
C {lab_pin.sym} 1780 990 0 1 {name=l107 lab=nt}
C {lab_pin.sym} 1780 960 0 1 {name=l108 lab=vss}
T {switch into a low node} 1720 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 960 0 0 {name=Mf6 W=0.42 L=1 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 930 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2000 960 0 1 {name=l110 lab=pf}
C {lab_pin.sym} 2040 990 0 1 {name=l111 lab=f6}
C {lab_pin.sym} 2040 960 0 1 {name=l112 lab=vdd}
T {64 units} 1980 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1180 0 0 {name=Msf6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1150 0 1 {name=l113 lab=f6}
C {lab_pin.sym} 180 1180 0 1 {name=l114 lab=fine6}
C {lab_pin.sym} 220 1210 0 1 {name=l115 lab=nt}
C {lab_pin.sym} 220 1180 0 1 {name=l116 lab=vss}
T {switch into a low node} 160 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1180 0 0 {name=Mf7 W=0.42 L=1 nf=1 mult=128 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1150 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 440 1180 0 1 {name=l118 lab=pf}
C {lab_pin.sym} 480 1210 0 1 {name=l119 lab=f7}
C {lab_pin.sym} 480 1180 0 1 {name=l120 lab=vdd}
T {128 units} 420 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1180 0 0 {name=Msf7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1150 0 1 {name=l121 lab=f7}
C {lab_pin.sym} 700 1180 0 1 {name=l122 lab=fine7}
C {lab_pin.sym} 740 1210 0 1 {name=l123 lab=nt}
C {lab_pin.sym} 740 1180 0 1 {name=l124 lab=vss}
T {switch into a low node} 680 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1180 0 0 {name=Mf8 W=0.42 L=1 nf=1 mult=256 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1150 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 960 1180 0 1 {name=l126 lab=pf}
C {lab_pin.sym} 1000 1210 0 1 {name=l127 lab=f8}
C {lab_pin.sym} 1000 1180 0 1 {name=l128 lab=vdd}
T {256 units} 940 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1180 0 0 {name=Msf8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1150 0 1 {name=l129 lab=f8}
C {lab_pin.sym} 1220 1180 0 1 {name=l130 lab=fine8}
C {lab_pin.sym} 1260 1210 0 1 {name=l131 lab=nt}
C {lab_pin.sym} 1260 1180 0 1 {name=l132 lab=vss}
T {switch into a low node} 1200 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1180 0 0 {name=Mf9 W=0.42 L=1 nf=1 mult=512 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1150 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1480 1180 0 1 {name=l134 lab=pf}
C {lab_pin.sym} 1520 1210 0 1 {name=l135 lab=f9}
C {lab_pin.sym} 1520 1180 0 1 {name=l136 lab=vdd}
T {512 units} 1460 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1180 0 0 {name=Msf9 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1150 0 1 {name=l137 lab=f9}
C {lab_pin.sym} 1740 1180 0 1 {name=l138 lab=fine9}
C {lab_pin.sym} 1780 1210 0 1 {name=l139 lab=nt}
C {lab_pin.sym} 1780 1180 0 1 {name=l140 lab=vss}
T {switch into a low node} 1720 1225 0 0 0.2 0.2 {}
T {outputs} 140 1290 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=Mictl W=1 L=2 nf=1 mult=40 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l141 lab=ictl}
C {lab_pin.sym} 180 1400 0 1 {name=l142 lab=nt}
C {lab_pin.sym} 220 1430 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 220 1400 0 1 {name=l144 lab=vss}
T {1:1 to the ring} 160 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1400 0 0 {name=Midtc W=1 L=2 nf=1 mult=73 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1370 0 1 {name=l145 lab=idtc}
C {lab_pin.sym} 440 1400 0 1 {name=l146 lab=nt}
C {lab_pin.sym} 480 1430 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 480 1400 0 1 {name=l148 lab=vss}
T {about 10 uA at 28 MHz, tt} 420 1445 0 0 0.2 0.2 {}
T {wire loads, estimated} 140 1510 0 0 0.4 0.4 {}
C {capa.sym} 200 1620 0 0 {name=Cw_nt m=1 value=5f}
C {lab_pin.sym} 200 1590 0 1 {name=l149 lab=nt}
C {lab_pin.sym} 200 1650 0 1 {name=l150 lab=vss}
T {wire estimate} 160 1665 0 0 0.2 0.2 {}
C {capa.sym} 460 1620 0 0 {name=Cw_pf m=1 value=5f}
C {lab_pin.sym} 460 1590 0 1 {name=l151 lab=pf}
C {lab_pin.sym} 460 1650 0 1 {name=l152 lab=vss}
T {wire estimate} 420 1665 0 0 0.2 0.2 {}
C {capa.sym} 720 1620 0 0 {name=Cw_b0 m=1 value=1f}
C {lab_pin.sym} 720 1590 0 1 {name=l153 lab=b0}
C {lab_pin.sym} 720 1650 0 1 {name=l154 lab=vss}
T {wire estimate} 680 1665 0 0 0.2 0.2 {}
C {capa.sym} 980 1620 0 0 {name=Cw_b1 m=1 value=1f}
C {lab_pin.sym} 980 1590 0 1 {name=l155 lab=b1}
C {lab_pin.sym} 980 1650 0 1 {name=l156 lab=vss}
T {wire estimate} 940 1665 0 0 0.2 0.2 {}
C {capa.sym} 1240 1620 0 0 {name=Cw_b2 m=1 value=1f}
C {lab_pin.sym} 1240 1590 0 1 {name=l157 lab=b2}
C {lab_pin.sym} 1240 1650 0 1 {name=l158 lab=vss}
T {wire estimate} 1200 1665 0 0 0.2 0.2 {}
C {capa.sym} 1500 1620 0 0 {name=Cw_b3 m=1 value=1f}
C {lab_pin.sym} 1500 1590 0 1 {name=l159 lab=b3}
C {lab_pin.sym} 1500 1650 0 1 {name=l160 lab=vss}
T {wire estimate} 1460 1665 0 0 0.2 0.2 {}
C {capa.sym} 1760 1620 0 0 {name=Cw_b4 m=1 value=1f}
C {lab_pin.sym} 1760 1590 0 1 {name=l161 lab=b4}
C {lab_pin.sym} 1760 1650 0 1 {name=l162 lab=vss}
T {wire estimate} 1720 1665 0 0 0.2 0.2 {}
C {capa.sym} 2020 1620 0 0 {name=Cw_f0 m=1 value=1f}
C {lab_pin.sym} 2020 1590 0 1 {name=l163 lab=f0}
C {lab_pin.sym} 2020 1650 0 1 {name=l164 lab=vss}
T {wire estimate} 1980 1665 0 0 0.2 0.2 {}
C {capa.sym} 200 1840 0 0 {name=Cw_f1 m=1 value=1f}
C {lab_pin.sym} 200 1810 0 1 {name=l165 lab=f1}
C {lab_pin.sym} 200 1870 0 1 {name=l166 lab=vss}
T {wire estimate} 160 1885 0 0 0.2 0.2 {}
C {capa.sym} 460 1840 0 0 {name=Cw_f2 m=1 value=1f}
C {lab_pin.sym} 460 1810 0 1 {name=l167 lab=f2}
C {lab_pin.sym} 460 1870 0 1 {name=l168 lab=vss}
T {wire estimate} 420 1885 0 0 0.2 0.2 {}
C {capa.sym} 720 1840 0 0 {name=Cw_f3 m=1 value=1f}
C {lab_pin.sym} 720 1810 0 1 {name=l169 lab=f3}
C {lab_pin.sym} 720 1870 0 1 {name=l170 lab=vss}
T {wire estimate} 680 1885 0 0 0.2 0.2 {}
C {capa.sym} 980 1840 0 0 {name=Cw_f4 m=1 value=1f}
C {lab_pin.sym} 980 1810 0 1 {name=l171 lab=f4}
C {lab_pin.sym} 980 1870 0 1 {name=l172 lab=vss}
T {wire estimate} 940 1885 0 0 0.2 0.2 {}
C {capa.sym} 1240 1840 0 0 {name=Cw_f5 m=1 value=1f}
C {lab_pin.sym} 1240 1810 0 1 {name=l173 lab=f5}
C {lab_pin.sym} 1240 1870 0 1 {name=l174 lab=vss}
T {wire estimate} 1200 1885 0 0 0.2 0.2 {}
C {capa.sym} 1500 1840 0 0 {name=Cw_f6 m=1 value=1f}
C {lab_pin.sym} 1500 1810 0 1 {name=l175 lab=f6}
C {lab_pin.sym} 1500 1870 0 1 {name=l176 lab=vss}
T {wire estimate} 1460 1885 0 0 0.2 0.2 {}
C {capa.sym} 1760 1840 0 0 {name=Cw_f7 m=1 value=1f}
C {lab_pin.sym} 1760 1810 0 1 {name=l177 lab=f7}
C {lab_pin.sym} 1760 1870 0 1 {name=l178 lab=vss}
T {wire estimate} 1720 1885 0 0 0.2 0.2 {}
C {capa.sym} 2020 1840 0 0 {name=Cw_f8 m=1 value=1f}
C {lab_pin.sym} 2020 1810 0 1 {name=l179 lab=f8}
C {lab_pin.sym} 2020 1870 0 1 {name=l180 lab=vss}
T {wire estimate} 1980 1885 0 0 0.2 0.2 {}
C {capa.sym} 200 2060 0 0 {name=Cw_f9 m=1 value=1f}
C {lab_pin.sym} 200 2030 0 1 {name=l181 lab=f9}
C {lab_pin.sym} 200 2090 0 1 {name=l182 lab=vss}
T {wire estimate} 160 2105 0 0 0.2 0.2 {}
