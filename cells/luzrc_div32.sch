v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
luzrc_div32.sch    TSPC divide-by-8 and Johnson quadrature divider
----------------------------------------------------------------} -220 -420 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {opin.sym} -200 40 0 0 {name=p2 lab=st4}
C {opin.sym} -200 80 0 0 {name=p3 lab=st3}
C {opin.sym} -200 120 0 0 {name=p4 lab=st2}
C {opin.sym} -200 160 0 0 {name=p5 lab=st1}
C {opin.sym} -200 200 0 0 {name=p6 lab=st0}
C {opin.sym} -200 240 0 0 {name=p7 lab=i}
C {opin.sym} -200 280 0 0 {name=p8 lab=q}
C {opin.sym} -200 320 0 0 {name=p9 lab=ib}
C {opin.sym} -200 360 0 0 {name=p10 lab=qb}
C {iopin.sym} -200 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -200 440 0 0 {name=p12 lab=vss}
T {TSPC divide-by-2 stage 0} 120 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mdiv0_1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=div0_mid1}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=div0_out}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {min L: 28 MHz clock} 140 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=Mdiv0_2 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=div0_mid1}
C {lab_pin.sym} 220 230 0 1 {name=l6 lab=div0_x}
C {lab_pin.sym} 180 200 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=vdd}
T {2:1 p/n: stacked pair} 140 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=Mdiv0_3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l9 lab=div0_x}
C {lab_pin.sym} 220 430 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l11 lab=div0_out}
C {lab_pin.sym} 220 400 0 1 {name=l12 lab=vss}
T {min-ish: latch input} 140 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=Mdiv0_4 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 220 630 0 1 {name=l14 lab=div0_y}
C {lab_pin.sym} 180 600 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 220 600 0 1 {name=l16 lab=vdd}
T {small: precharge} 140 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=Mdiv0_5 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l17 lab=div0_y}
C {lab_pin.sym} 220 830 0 1 {name=l18 lab=div0_mid2}
C {lab_pin.sym} 180 800 0 0 {name=l19 lab=div0_x}
C {lab_pin.sym} 220 800 0 1 {name=l20 lab=vss}
T {1.5x: fast evaluate} 140 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=Mdiv0_6 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l21 lab=div0_mid2}
C {lab_pin.sym} 220 1030 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 180 1000 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 220 1000 0 1 {name=l24 lab=vss}
T {1.5x: fast evaluate} 140 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=Mdiv0_7 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 220 1230 0 1 {name=l26 lab=div0_out}
C {lab_pin.sym} 180 1200 0 0 {name=l27 lab=div0_y}
C {lab_pin.sym} 220 1200 0 1 {name=l28 lab=vdd}
T {2:1 p/n: output} 140 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=Mdiv0_8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l29 lab=div0_out}
C {lab_pin.sym} 220 1430 0 1 {name=l30 lab=div0_mid3}
C {lab_pin.sym} 180 1400 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 220 1400 0 1 {name=l32 lab=vss}
T {min-ish: output pull-down} 140 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=Mdiv0_9 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l33 lab=div0_mid3}
C {lab_pin.sym} 220 1630 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 180 1600 0 0 {name=l35 lab=div0_y}
C {lab_pin.sym} 220 1600 0 1 {name=l36 lab=vss}
T {min-ish: output pull-down} 140 1525 0 0 0.2 0.2 {}
T {TSPC divide-by-2 stage 1} 380 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=Mdiv1_1 W=1.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 480 30 0 1 {name=l38 lab=div1_mid1}
C {lab_pin.sym} 440 0 0 0 {name=l39 lab=div1_out}
C {lab_pin.sym} 480 0 0 1 {name=l40 lab=vdd}
T {L 0.5: holds when fast and hot} 400 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=Mdiv1_2 W=1.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l41 lab=div1_mid1}
C {lab_pin.sym} 480 230 0 1 {name=l42 lab=div1_x}
C {lab_pin.sym} 440 200 0 0 {name=l43 lab=div0_out}
C {lab_pin.sym} 480 200 0 1 {name=l44 lab=vdd}
T {2:1 p/n: stacked pair} 400 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=Mdiv1_3 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l45 lab=div1_x}
C {lab_pin.sym} 480 430 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 440 400 0 0 {name=l47 lab=div1_out}
C {lab_pin.sym} 480 400 0 1 {name=l48 lab=vss}
T {min-ish: latch input} 400 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 600 0 0 {name=Mdiv1_4 W=0.6 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 480 630 0 1 {name=l50 lab=div1_y}
C {lab_pin.sym} 440 600 0 0 {name=l51 lab=div0_out}
C {lab_pin.sym} 480 600 0 1 {name=l52 lab=vdd}
T {small: precharge} 400 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 800 0 0 {name=Mdiv1_5 W=0.75 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 770 0 1 {name=l53 lab=div1_y}
C {lab_pin.sym} 480 830 0 1 {name=l54 lab=div1_mid2}
C {lab_pin.sym} 440 800 0 0 {name=l55 lab=div1_x}
C {lab_pin.sym} 480 800 0 1 {name=l56 lab=vss}
T {1.5x: fast evaluate} 400 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1000 0 0 {name=Mdiv1_6 W=0.75 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 970 0 1 {name=l57 lab=div1_mid2}
C {lab_pin.sym} 480 1030 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 440 1000 0 0 {name=l59 lab=div0_out}
C {lab_pin.sym} 480 1000 0 1 {name=l60 lab=vss}
T {1.5x: fast evaluate} 400 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1200 0 0 {name=Mdiv1_7 W=1.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 480 1230 0 1 {name=l62 lab=div1_out}
C {lab_pin.sym} 440 1200 0 0 {name=l63 lab=div1_y}
C {lab_pin.sym} 480 1200 0 1 {name=l64 lab=vdd}
T {2:1 p/n: output} 400 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1400 0 0 {name=Mdiv1_8 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1370 0 1 {name=l65 lab=div1_out}
C {lab_pin.sym} 480 1430 0 1 {name=l66 lab=div1_mid3}
C {lab_pin.sym} 440 1400 0 0 {name=l67 lab=div0_out}
C {lab_pin.sym} 480 1400 0 1 {name=l68 lab=vss}
T {min-ish: output pull-down} 400 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1600 0 0 {name=Mdiv1_9 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1570 0 1 {name=l69 lab=div1_mid3}
C {lab_pin.sym} 480 1630 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 440 1600 0 0 {name=l71 lab=div1_y}
C {lab_pin.sym} 480 1600 0 1 {name=l72 lab=vss}
T {min-ish: output pull-down} 400 1525 0 0 0.2 0.2 {}
T {TSPC divide-by-2 stage 2} 640 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=Mdiv2_1 W=1.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 740 30 0 1 {name=l74 lab=div2_mid1}
C {lab_pin.sym} 700 0 0 0 {name=l75 lab=div2_out}
C {lab_pin.sym} 740 0 0 1 {name=l76 lab=vdd}
T {L 0.5: holds when fast and hot} 660 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=Mdiv2_2 W=1.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l77 lab=div2_mid1}
C {lab_pin.sym} 740 230 0 1 {name=l78 lab=div2_x}
C {lab_pin.sym} 700 200 0 0 {name=l79 lab=div1_out}
C {lab_pin.sym} 740 200 0 1 {name=l80 lab=vdd}
T {2:1 p/n: stacked pair} 660 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=Mdiv2_3 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l81 lab=div2_x}
C {lab_pin.sym} 740 430 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 700 400 0 0 {name=l83 lab=div2_out}
C {lab_pin.sym} 740 400 0 1 {name=l84 lab=vss}
T {min-ish: latch input} 660 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=Mdiv2_4 W=0.6 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 740 630 0 1 {name=l86 lab=div2_y}
C {lab_pin.sym} 700 600 0 0 {name=l87 lab=div1_out}
C {lab_pin.sym} 740 600 0 1 {name=l88 lab=vdd}
T {small: precharge} 660 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=Mdiv2_5 W=0.75 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l89 lab=div2_y}
C {lab_pin.sym} 740 830 0 1 {name=l90 lab=div2_mid2}
C {lab_pin.sym} 700 800 0 0 {name=l91 lab=div2_x}
C {lab_pin.sym} 740 800 0 1 {name=l92 lab=vss}
T {1.5x: fast evaluate} 660 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=Mdiv2_6 W=0.75 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l93 lab=div2_mid2}
C {lab_pin.sym} 740 1030 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 700 1000 0 0 {name=l95 lab=div1_out}
C {lab_pin.sym} 740 1000 0 1 {name=l96 lab=vss}
T {1.5x: fast evaluate} 660 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=Mdiv2_7 W=1.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 740 1230 0 1 {name=l98 lab=div2_out}
C {lab_pin.sym} 700 1200 0 0 {name=l99 lab=div2_y}
C {lab_pin.sym} 740 1200 0 1 {name=l100 lab=vdd}
T {2:1 p/n: output} 660 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=Mdiv2_8 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1370 0 1 {name=l101 lab=div2_out}
C {lab_pin.sym} 740 1430 0 1 {name=l102 lab=div2_mid3}
C {lab_pin.sym} 700 1400 0 0 {name=l103 lab=div1_out}
C {lab_pin.sym} 740 1400 0 1 {name=l104 lab=vss}
T {min-ish: output pull-down} 660 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1600 0 0 {name=Mdiv2_9 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1570 0 1 {name=l105 lab=div2_mid3}
C {lab_pin.sym} 740 1630 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 700 1600 0 0 {name=l107 lab=div2_y}
C {lab_pin.sym} 740 1600 0 1 {name=l108 lab=vss}
T {min-ish: output pull-down} 660 1525 0 0 0.2 0.2 {}
T {count bits} 900 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=Mst0p W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1000 30 0 1 {name=l110 lab=st0}
C {lab_pin.sym} 960 0 0 0 {name=l111 lab=div0_out}
C {lab_pin.sym} 1000 0 0 1 {name=l112 lab=vdd}
T {min size: selector input} 920 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=Mst0n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l113 lab=st0}
C {lab_pin.sym} 1000 230 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 960 200 0 0 {name=l115 lab=div0_out}
C {lab_pin.sym} 1000 200 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 400 0 0 {name=Mst1p W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1000 430 0 1 {name=l118 lab=st1}
C {lab_pin.sym} 960 400 0 0 {name=l119 lab=div1_out}
C {lab_pin.sym} 1000 400 0 1 {name=l120 lab=vdd}
T {min size: selector input} 920 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=Mst1n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l121 lab=st1}
C {lab_pin.sym} 1000 630 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 960 600 0 0 {name=l123 lab=div1_out}
C {lab_pin.sym} 1000 600 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 800 0 0 {name=Mst2p W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1000 830 0 1 {name=l126 lab=st2}
C {lab_pin.sym} 960 800 0 0 {name=l127 lab=div2_out}
C {lab_pin.sym} 1000 800 0 1 {name=l128 lab=vdd}
T {1.5x: selector and Johnson clock} 920 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1000 0 0 {name=Mst2n W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l129 lab=st2}
C {lab_pin.sym} 1000 1030 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 960 1000 0 0 {name=l131 lab=div2_out}
C {lab_pin.sym} 1000 1000 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 1200 0 0 {name=Mjclkp W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1000 1230 0 1 {name=l134 lab=johnson_clk}
C {lab_pin.sym} 960 1200 0 0 {name=l135 lab=st2}
C {lab_pin.sym} 1000 1200 0 1 {name=l136 lab=vdd}
T {1.5x: clocks two flops} 920 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1400 0 0 {name=Mjclkn W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 1 {name=l137 lab=johnson_clk}
C {lab_pin.sym} 1000 1430 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 960 1400 0 0 {name=l139 lab=st2}
C {lab_pin.sym} 1000 1400 0 1 {name=l140 lab=vss}
T {Johnson counter} 1160 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=Mji_masterp0 W=1.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1260 30 0 1 {name=l142 lab=ji_master_ps}
C {lab_pin.sym} 1220 0 0 0 {name=l143 lab=jq_sb}
C {lab_pin.sym} 1260 0 0 1 {name=l144 lab=vdd}
T {L 0.5: holds 143 ns when hot} 1180 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=Mji_masterp1 W=1.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 170 0 1 {name=l145 lab=ji_master_ps}
C {lab_pin.sym} 1260 230 0 1 {name=l146 lab=ji_m}
C {lab_pin.sym} 1220 200 0 0 {name=l147 lab=johnson_clk}
C {lab_pin.sym} 1260 200 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=Mji_mastern1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 370 0 1 {name=l149 lab=ji_m}
C {lab_pin.sym} 1260 430 0 1 {name=l150 lab=ji_master_ns}
C {lab_pin.sym} 1220 400 0 0 {name=l151 lab=st2}
C {lab_pin.sym} 1260 400 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 600 0 0 {name=Mji_mastern0 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l153 lab=ji_master_ns}
C {lab_pin.sym} 1260 630 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l155 lab=jq_sb}
C {lab_pin.sym} 1260 600 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 800 0 0 {name=Mji_slavep0 W=1.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 770 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1260 830 0 1 {name=l158 lab=ji_slave_ps}
C {lab_pin.sym} 1220 800 0 0 {name=l159 lab=ji_m}
C {lab_pin.sym} 1260 800 0 1 {name=l160 lab=vdd}
T {min size: logic} 1180 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1000 0 0 {name=Mji_slavep1 W=1.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 970 0 1 {name=l161 lab=ji_slave_ps}
C {lab_pin.sym} 1260 1030 0 1 {name=l162 lab=ji_s}
C {lab_pin.sym} 1220 1000 0 0 {name=l163 lab=st2}
C {lab_pin.sym} 1260 1000 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1200 0 0 {name=Mji_slaven1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 1 {name=l165 lab=ji_s}
C {lab_pin.sym} 1260 1230 0 1 {name=l166 lab=ji_slave_ns}
C {lab_pin.sym} 1220 1200 0 0 {name=l167 lab=johnson_clk}
C {lab_pin.sym} 1260 1200 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1400 0 0 {name=Mji_slaven0 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1370 0 1 {name=l169 lab=ji_slave_ns}
C {lab_pin.sym} 1260 1430 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l171 lab=ji_m}
C {lab_pin.sym} 1260 1400 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1600 0 0 {name=Mji_outp W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1570 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1260 1630 0 1 {name=l174 lab=st4}
C {lab_pin.sym} 1220 1600 0 0 {name=l175 lab=ji_s}
C {lab_pin.sym} 1260 1600 0 1 {name=l176 lab=vdd}
T {min size: selector input} 1180 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1800 0 0 {name=Mji_outn W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1770 0 1 {name=l177 lab=st4}
C {lab_pin.sym} 1260 1830 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l179 lab=ji_s}
C {lab_pin.sym} 1260 1800 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2000 0 0 {name=Mjq_masterp0 W=1.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1970 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1260 2030 0 1 {name=l182 lab=jq_master_ps}
C {lab_pin.sym} 1220 2000 0 0 {name=l183 lab=ji_s}
C {lab_pin.sym} 1260 2000 0 1 {name=l184 lab=vdd}
T {L 0.5: holds 143 ns when hot} 1180 1925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2200 0 0 {name=Mjq_masterp1 W=1.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2170 0 1 {name=l185 lab=jq_master_ps}
C {lab_pin.sym} 1260 2230 0 1 {name=l186 lab=jq_m}
C {lab_pin.sym} 1220 2200 0 0 {name=l187 lab=johnson_clk}
C {lab_pin.sym} 1260 2200 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2400 0 0 {name=Mjq_mastern1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2370 0 1 {name=l189 lab=jq_m}
C {lab_pin.sym} 1260 2430 0 1 {name=l190 lab=jq_master_ns}
C {lab_pin.sym} 1220 2400 0 0 {name=l191 lab=st2}
C {lab_pin.sym} 1260 2400 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2600 0 0 {name=Mjq_mastern0 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2570 0 1 {name=l193 lab=jq_master_ns}
C {lab_pin.sym} 1260 2630 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 1220 2600 0 0 {name=l195 lab=ji_s}
C {lab_pin.sym} 1260 2600 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mjq_slavep0 W=1.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l198 lab=jq_slave_ps}
C {lab_pin.sym} 1480 0 0 0 {name=l199 lab=jq_m}
C {lab_pin.sym} 1520 0 0 1 {name=l200 lab=vdd}
T {min size: logic} 1440 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=Mjq_slavep1 W=1.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l201 lab=jq_slave_ps}
C {lab_pin.sym} 1520 230 0 1 {name=l202 lab=jq_s}
C {lab_pin.sym} 1480 200 0 0 {name=l203 lab=st2}
C {lab_pin.sym} 1520 200 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=Mjq_slaven1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l205 lab=jq_s}
C {lab_pin.sym} 1520 430 0 1 {name=l206 lab=jq_slave_ns}
C {lab_pin.sym} 1480 400 0 0 {name=l207 lab=johnson_clk}
C {lab_pin.sym} 1520 400 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=Mjq_slaven0 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l209 lab=jq_slave_ns}
C {lab_pin.sym} 1520 630 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 1480 600 0 0 {name=l211 lab=jq_m}
C {lab_pin.sym} 1520 600 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=Mjq_outp W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1520 830 0 1 {name=l214 lab=jq_sb}
C {lab_pin.sym} 1480 800 0 0 {name=l215 lab=jq_s}
C {lab_pin.sym} 1520 800 0 1 {name=l216 lab=vdd}
T {min size: static copy} 1440 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=Mjq_outn W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l217 lab=jq_sb}
C {lab_pin.sym} 1520 1030 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1480 1000 0 0 {name=l219 lab=jq_s}
C {lab_pin.sym} 1520 1000 0 1 {name=l220 lab=vss}
T {quarter bits} 1680 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=Mxan W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l221 lab=quarter_xor}
C {lab_pin.sym} 1780 30 0 1 {name=l222 lab=st4}
C {lab_pin.sym} 1740 0 0 0 {name=l223 lab=jq_s}
C {lab_pin.sym} 1780 0 0 1 {name=l224 lab=vss}
T {min size: pass-gate xor} 1700 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 200 0 0 {name=Mxap W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 170 0 1 {name=l225 lab=st4}
C {lab_pin.sym} 1780 230 0 1 {name=l226 lab=quarter_xor}
C {lab_pin.sym} 1740 200 0 0 {name=l227 lab=jq_sb}
C {lab_pin.sym} 1780 200 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 400 0 0 {name=Mxbn W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 370 0 1 {name=l229 lab=quarter_xor}
C {lab_pin.sym} 1780 430 0 1 {name=l230 lab=ji_s}
C {lab_pin.sym} 1740 400 0 0 {name=l231 lab=jq_sb}
C {lab_pin.sym} 1780 400 0 1 {name=l232 lab=vss}
T {min size: pass-gate xor} 1700 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 600 0 0 {name=Mxbp W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 570 0 1 {name=l233 lab=ji_s}
C {lab_pin.sym} 1780 630 0 1 {name=l234 lab=quarter_xor}
C {lab_pin.sym} 1740 600 0 0 {name=l235 lab=jq_s}
C {lab_pin.sym} 1780 600 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 800 0 0 {name=Mst3p W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 770 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 1780 830 0 1 {name=l238 lab=st3}
C {lab_pin.sym} 1740 800 0 0 {name=l239 lab=quarter_xor}
C {lab_pin.sym} 1780 800 0 1 {name=l240 lab=vdd}
T {min size: restores the xor} 1700 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1000 0 0 {name=Mst3n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 970 0 1 {name=l241 lab=st3}
C {lab_pin.sym} 1780 1030 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 1740 1000 0 0 {name=l243 lab=quarter_xor}
C {lab_pin.sym} 1780 1000 0 1 {name=l244 lab=vss}
T {retime} 1940 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 0 0 0 {name=Mrclkinp W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 2040 30 0 1 {name=l246 lab=retime_in}
C {lab_pin.sym} 2000 0 0 0 {name=l247 lab=clk}
C {lab_pin.sym} 2040 0 0 1 {name=l248 lab=vdd}
T {isolates ph0 from the clock load} 1960 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 0 {name=Mrclkinn W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 170 0 1 {name=l249 lab=retime_in}
C {lab_pin.sym} 2040 230 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 2000 200 0 0 {name=l251 lab=clk}
C {lab_pin.sym} 2040 200 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 400 0 0 {name=Mrclkp W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 370 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 2040 430 0 1 {name=l254 lab=retime_clk}
C {lab_pin.sym} 2000 400 0 0 {name=l255 lab=retime_in}
C {lab_pin.sym} 2040 400 0 1 {name=l256 lab=vdd}
T {2x: clocks four flops} 1960 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 600 0 0 {name=Mrclkn W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 570 0 1 {name=l257 lab=retime_clk}
C {lab_pin.sym} 2040 630 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 2000 600 0 0 {name=l259 lab=retime_in}
C {lab_pin.sym} 2040 600 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 800 0 0 {name=Mrclkbn W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 770 0 1 {name=l261 lab=retime_clkb}
C {lab_pin.sym} 2040 830 0 1 {name=l262 lab=retime_in}
C {lab_pin.sym} 2000 800 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 2040 800 0 1 {name=l264 lab=vss}
T {sized to match the inverter delay} 1960 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1000 0 0 {name=Mrclkbp W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 970 0 1 {name=l265 lab=retime_in}
C {lab_pin.sym} 2040 1030 0 1 {name=l266 lab=retime_clkb}
C {lab_pin.sym} 2000 1000 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 2040 1000 0 1 {name=l268 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1200 0 0 {name=Mri_masterp0 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1170 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 2040 1230 0 1 {name=l270 lab=ri_master_ps}
C {lab_pin.sym} 2000 1200 0 0 {name=l271 lab=st4}
C {lab_pin.sym} 2040 1200 0 1 {name=l272 lab=vdd}
T {min size: refreshed every cycle} 1960 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1400 0 0 {name=Mri_masterp1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1370 0 1 {name=l273 lab=ri_master_ps}
C {lab_pin.sym} 2040 1430 0 1 {name=l274 lab=ri_m}
C {lab_pin.sym} 2000 1400 0 0 {name=l275 lab=retime_clk}
C {lab_pin.sym} 2040 1400 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1600 0 0 {name=Mri_mastern1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1570 0 1 {name=l277 lab=ri_m}
C {lab_pin.sym} 2040 1630 0 1 {name=l278 lab=ri_master_ns}
C {lab_pin.sym} 2000 1600 0 0 {name=l279 lab=retime_clkb}
C {lab_pin.sym} 2040 1600 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1800 0 0 {name=Mri_mastern0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1770 0 1 {name=l281 lab=ri_master_ns}
C {lab_pin.sym} 2040 1830 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 2000 1800 0 0 {name=l283 lab=st4}
C {lab_pin.sym} 2040 1800 0 1 {name=l284 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 2000 0 0 {name=Mri_slavep0 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1970 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 2040 2030 0 1 {name=l286 lab=ri_slave_ps}
C {lab_pin.sym} 2000 2000 0 0 {name=l287 lab=ri_m}
C {lab_pin.sym} 2040 2000 0 1 {name=l288 lab=vdd}
T {min size: logic} 1960 1925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 2200 0 0 {name=Mri_slavep1 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2170 0 1 {name=l289 lab=ri_slave_ps}
C {lab_pin.sym} 2040 2230 0 1 {name=l290 lab=ri_s}
C {lab_pin.sym} 2000 2200 0 0 {name=l291 lab=retime_clkb}
C {lab_pin.sym} 2040 2200 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 2400 0 0 {name=Mri_slaven1 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2370 0 1 {name=l293 lab=ri_s}
C {lab_pin.sym} 2040 2430 0 1 {name=l294 lab=ri_slave_ns}
C {lab_pin.sym} 2000 2400 0 0 {name=l295 lab=retime_clk}
C {lab_pin.sym} 2040 2400 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 2600 0 0 {name=Mri_slaven0 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2570 0 1 {name=l297 lab=ri_slave_ns}
C {lab_pin.sym} 2040 2630 0 1 {name=l298 lab=vss}
C {lab_pin.sym} 2000 2600 0 0 {name=l299 lab=ri_m}
C {lab_pin.sym} 2040 2600 0 1 {name=l300 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2280 0 0 0 {name=Mout_ip W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 2300 30 0 1 {name=l302 lab=i}
C {lab_pin.sym} 2260 0 0 0 {name=l303 lab=ri_s}
C {lab_pin.sym} 2300 0 0 1 {name=l304 lab=vdd}
T {2:1: rise and fall centred, -40 to 85 C} 2220 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 200 0 0 {name=Mout_in W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 170 0 1 {name=l305 lab=i}
C {lab_pin.sym} 2300 230 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 2260 200 0 0 {name=l307 lab=ri_s}
C {lab_pin.sym} 2300 200 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2280 400 0 0 {name=Mrq_masterp0 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 370 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 2300 430 0 1 {name=l310 lab=rq_master_ps}
C {lab_pin.sym} 2260 400 0 0 {name=l311 lab=jq_sb}
C {lab_pin.sym} 2300 400 0 1 {name=l312 lab=vdd}
T {min size: refreshed every cycle} 2220 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 600 0 0 {name=Mrq_masterp1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 570 0 1 {name=l313 lab=rq_master_ps}
C {lab_pin.sym} 2300 630 0 1 {name=l314 lab=rq_m}
C {lab_pin.sym} 2260 600 0 0 {name=l315 lab=retime_clk}
C {lab_pin.sym} 2300 600 0 1 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2280 800 0 0 {name=Mrq_mastern1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 770 0 1 {name=l317 lab=rq_m}
C {lab_pin.sym} 2300 830 0 1 {name=l318 lab=rq_master_ns}
C {lab_pin.sym} 2260 800 0 0 {name=l319 lab=retime_clkb}
C {lab_pin.sym} 2300 800 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1000 0 0 {name=Mrq_mastern0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 970 0 1 {name=l321 lab=rq_master_ns}
C {lab_pin.sym} 2300 1030 0 1 {name=l322 lab=vss}
C {lab_pin.sym} 2260 1000 0 0 {name=l323 lab=jq_sb}
C {lab_pin.sym} 2300 1000 0 1 {name=l324 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1200 0 0 {name=Mrq_slavep0 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1170 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 2300 1230 0 1 {name=l326 lab=rq_slave_ps}
C {lab_pin.sym} 2260 1200 0 0 {name=l327 lab=rq_m}
C {lab_pin.sym} 2300 1200 0 1 {name=l328 lab=vdd}
T {min size: logic} 2220 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1400 0 0 {name=Mrq_slavep1 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1370 0 1 {name=l329 lab=rq_slave_ps}
C {lab_pin.sym} 2300 1430 0 1 {name=l330 lab=rq_s}
C {lab_pin.sym} 2260 1400 0 0 {name=l331 lab=retime_clkb}
C {lab_pin.sym} 2300 1400 0 1 {name=l332 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1600 0 0 {name=Mrq_slaven1 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1570 0 1 {name=l333 lab=rq_s}
C {lab_pin.sym} 2300 1630 0 1 {name=l334 lab=rq_slave_ns}
C {lab_pin.sym} 2260 1600 0 0 {name=l335 lab=retime_clk}
C {lab_pin.sym} 2300 1600 0 1 {name=l336 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1800 0 0 {name=Mrq_slaven0 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1770 0 1 {name=l337 lab=rq_slave_ns}
C {lab_pin.sym} 2300 1830 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 2260 1800 0 0 {name=l339 lab=rq_m}
C {lab_pin.sym} 2300 1800 0 1 {name=l340 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2280 2000 0 0 {name=Mout_qp W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1970 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 2300 2030 0 1 {name=l342 lab=q}
C {lab_pin.sym} 2260 2000 0 0 {name=l343 lab=rq_s}
C {lab_pin.sym} 2300 2000 0 1 {name=l344 lab=vdd}
T {2:1: rise and fall centred, -40 to 85 C} 2220 1925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 2200 0 0 {name=Mout_qn W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 2170 0 1 {name=l345 lab=q}
C {lab_pin.sym} 2300 2230 0 1 {name=l346 lab=vss}
C {lab_pin.sym} 2260 2200 0 0 {name=l347 lab=rq_s}
C {lab_pin.sym} 2300 2200 0 1 {name=l348 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2280 2400 0 0 {name=Mrib_masterp0 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 2370 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 2300 2430 0 1 {name=l350 lab=rib_master_ps}
C {lab_pin.sym} 2260 2400 0 0 {name=l351 lab=ji_s}
C {lab_pin.sym} 2300 2400 0 1 {name=l352 lab=vdd}
T {min size: refreshed every cycle} 2220 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 2600 0 0 {name=Mrib_masterp1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 2570 0 1 {name=l353 lab=rib_master_ps}
C {lab_pin.sym} 2300 2630 0 1 {name=l354 lab=rib_m}
C {lab_pin.sym} 2260 2600 0 0 {name=l355 lab=retime_clk}
C {lab_pin.sym} 2300 2600 0 1 {name=l356 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2540 0 0 0 {name=Mrib_mastern1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 -30 0 1 {name=l357 lab=rib_m}
C {lab_pin.sym} 2560 30 0 1 {name=l358 lab=rib_master_ns}
C {lab_pin.sym} 2520 0 0 0 {name=l359 lab=retime_clkb}
C {lab_pin.sym} 2560 0 0 1 {name=l360 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2540 200 0 0 {name=Mrib_mastern0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 170 0 1 {name=l361 lab=rib_master_ns}
C {lab_pin.sym} 2560 230 0 1 {name=l362 lab=vss}
C {lab_pin.sym} 2520 200 0 0 {name=l363 lab=ji_s}
C {lab_pin.sym} 2560 200 0 1 {name=l364 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2540 400 0 0 {name=Mrib_slavep0 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 370 0 1 {name=l365 lab=vdd}
C {lab_pin.sym} 2560 430 0 1 {name=l366 lab=rib_slave_ps}
C {lab_pin.sym} 2520 400 0 0 {name=l367 lab=rib_m}
C {lab_pin.sym} 2560 400 0 1 {name=l368 lab=vdd}
T {min size: logic} 2480 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 600 0 0 {name=Mrib_slavep1 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 570 0 1 {name=l369 lab=rib_slave_ps}
C {lab_pin.sym} 2560 630 0 1 {name=l370 lab=rib_s}
C {lab_pin.sym} 2520 600 0 0 {name=l371 lab=retime_clkb}
C {lab_pin.sym} 2560 600 0 1 {name=l372 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2540 800 0 0 {name=Mrib_slaven1 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 770 0 1 {name=l373 lab=rib_s}
C {lab_pin.sym} 2560 830 0 1 {name=l374 lab=rib_slave_ns}
C {lab_pin.sym} 2520 800 0 0 {name=l375 lab=retime_clk}
C {lab_pin.sym} 2560 800 0 1 {name=l376 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2540 1000 0 0 {name=Mrib_slaven0 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 970 0 1 {name=l377 lab=rib_slave_ns}
C {lab_pin.sym} 2560 1030 0 1 {name=l378 lab=vss}
C {lab_pin.sym} 2520 1000 0 0 {name=l379 lab=rib_m}
C {lab_pin.sym} 2560 1000 0 1 {name=l380 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2540 1200 0 0 {name=Mout_ibp W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 1170 0 1 {name=l381 lab=vdd}
C {lab_pin.sym} 2560 1230 0 1 {name=l382 lab=ib}
C {lab_pin.sym} 2520 1200 0 0 {name=l383 lab=rib_s}
C {lab_pin.sym} 2560 1200 0 1 {name=l384 lab=vdd}
T {2:1: rise and fall centred, -40 to 85 C} 2480 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 1400 0 0 {name=Mout_ibn W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 1370 0 1 {name=l385 lab=ib}
C {lab_pin.sym} 2560 1430 0 1 {name=l386 lab=vss}
C {lab_pin.sym} 2520 1400 0 0 {name=l387 lab=rib_s}
C {lab_pin.sym} 2560 1400 0 1 {name=l388 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2540 1600 0 0 {name=Mrqb_masterp0 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 1570 0 1 {name=l389 lab=vdd}
C {lab_pin.sym} 2560 1630 0 1 {name=l390 lab=rqb_master_ps}
C {lab_pin.sym} 2520 1600 0 0 {name=l391 lab=jq_s}
C {lab_pin.sym} 2560 1600 0 1 {name=l392 lab=vdd}
T {min size: refreshed every cycle} 2480 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 1800 0 0 {name=Mrqb_masterp1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 1770 0 1 {name=l393 lab=rqb_master_ps}
C {lab_pin.sym} 2560 1830 0 1 {name=l394 lab=rqb_m}
C {lab_pin.sym} 2520 1800 0 0 {name=l395 lab=retime_clk}
C {lab_pin.sym} 2560 1800 0 1 {name=l396 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2540 2000 0 0 {name=Mrqb_mastern1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 1970 0 1 {name=l397 lab=rqb_m}
C {lab_pin.sym} 2560 2030 0 1 {name=l398 lab=rqb_master_ns}
C {lab_pin.sym} 2520 2000 0 0 {name=l399 lab=retime_clkb}
C {lab_pin.sym} 2560 2000 0 1 {name=l400 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2540 2200 0 0 {name=Mrqb_mastern0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 2170 0 1 {name=l401 lab=rqb_master_ns}
C {lab_pin.sym} 2560 2230 0 1 {name=l402 lab=vss}
C {lab_pin.sym} 2520 2200 0 0 {name=l403 lab=jq_s}
C {lab_pin.sym} 2560 2200 0 1 {name=l404 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2540 2400 0 0 {name=Mrqb_slavep0 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 2370 0 1 {name=l405 lab=vdd}
C {lab_pin.sym} 2560 2430 0 1 {name=l406 lab=rqb_slave_ps}
C {lab_pin.sym} 2520 2400 0 0 {name=l407 lab=rqb_m}
C {lab_pin.sym} 2560 2400 0 1 {name=l408 lab=vdd}
T {min size: logic} 2480 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 2600 0 0 {name=Mrqb_slavep1 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 2570 0 1 {name=l409 lab=rqb_slave_ps}
C {lab_pin.sym} 2560 2630 0 1 {name=l410 lab=rqb_s}
C {lab_pin.sym} 2520 2600 0 0 {name=l411 lab=retime_clkb}
C {lab_pin.sym} 2560 2600 0 1 {name=l412 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=Mrqb_slaven1 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l413 lab=rqb_s}
C {lab_pin.sym} 2820 30 0 1 {name=l414 lab=rqb_slave_ns}
C {lab_pin.sym} 2780 0 0 0 {name=l415 lab=retime_clk}
C {lab_pin.sym} 2820 0 0 1 {name=l416 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=Mrqb_slaven0 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l417 lab=rqb_slave_ns}
C {lab_pin.sym} 2820 230 0 1 {name=l418 lab=vss}
C {lab_pin.sym} 2780 200 0 0 {name=l419 lab=rqb_m}
C {lab_pin.sym} 2820 200 0 1 {name=l420 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=Mout_qbp W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l421 lab=vdd}
C {lab_pin.sym} 2820 430 0 1 {name=l422 lab=qb}
C {lab_pin.sym} 2780 400 0 0 {name=l423 lab=rqb_s}
C {lab_pin.sym} 2820 400 0 1 {name=l424 lab=vdd}
T {2:1: rise and fall centred, -40 to 85 C} 2740 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=Mout_qbn W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l425 lab=qb}
C {lab_pin.sym} 2820 630 0 1 {name=l426 lab=vss}
C {lab_pin.sym} 2780 600 0 0 {name=l427 lab=rqb_s}
C {lab_pin.sym} 2820 600 0 1 {name=l428 lab=vss}
T {estimated wire loads} -220 540 0 0 0.3 0.3 {}
C {capa.sym} -200 600 0 0 {name=Cw_div0_mid1 m=1 value=1f}
C {lab_pin.sym} -200 570 0 1 {name=l429 lab=div0_mid1}
C {lab_pin.sym} -200 630 0 1 {name=l430 lab=vss}
C {capa.sym} -120 600 0 0 {name=Cw_div0_mid2 m=1 value=1f}
C {lab_pin.sym} -120 570 0 1 {name=l431 lab=div0_mid2}
C {lab_pin.sym} -120 630 0 1 {name=l432 lab=vss}
C {capa.sym} -40 600 0 0 {name=Cw_div0_mid3 m=1 value=1f}
C {lab_pin.sym} -40 570 0 1 {name=l433 lab=div0_mid3}
C {lab_pin.sym} -40 630 0 1 {name=l434 lab=vss}
C {capa.sym} 40 600 0 0 {name=Cw_div0_out m=1 value=1f}
C {lab_pin.sym} 40 570 0 1 {name=l435 lab=div0_out}
C {lab_pin.sym} 40 630 0 1 {name=l436 lab=vss}
C {capa.sym} 120 600 0 0 {name=Cw_div0_x m=1 value=1f}
C {lab_pin.sym} 120 570 0 1 {name=l437 lab=div0_x}
C {lab_pin.sym} 120 630 0 1 {name=l438 lab=vss}
C {capa.sym} 200 600 0 0 {name=Cw_div0_y m=1 value=1f}
C {lab_pin.sym} 200 570 0 1 {name=l439 lab=div0_y}
C {lab_pin.sym} 200 630 0 1 {name=l440 lab=vss}
C {capa.sym} -200 700 0 0 {name=Cw_div1_mid1 m=1 value=1f}
C {lab_pin.sym} -200 670 0 1 {name=l441 lab=div1_mid1}
C {lab_pin.sym} -200 730 0 1 {name=l442 lab=vss}
C {capa.sym} -120 700 0 0 {name=Cw_div1_mid2 m=1 value=1f}
C {lab_pin.sym} -120 670 0 1 {name=l443 lab=div1_mid2}
C {lab_pin.sym} -120 730 0 1 {name=l444 lab=vss}
C {capa.sym} -40 700 0 0 {name=Cw_div1_mid3 m=1 value=1f}
C {lab_pin.sym} -40 670 0 1 {name=l445 lab=div1_mid3}
C {lab_pin.sym} -40 730 0 1 {name=l446 lab=vss}
C {capa.sym} 40 700 0 0 {name=Cw_div1_out m=1 value=1f}
C {lab_pin.sym} 40 670 0 1 {name=l447 lab=div1_out}
C {lab_pin.sym} 40 730 0 1 {name=l448 lab=vss}
C {capa.sym} 120 700 0 0 {name=Cw_div1_x m=1 value=1f}
C {lab_pin.sym} 120 670 0 1 {name=l449 lab=div1_x}
C {lab_pin.sym} 120 730 0 1 {name=l450 lab=vss}
C {capa.sym} 200 700 0 0 {name=Cw_div1_y m=1 value=1f}
C {lab_pin.sym} 200 670 0 1 {name=l451 lab=div1_y}
C {lab_pin.sym} 200 730 0 1 {name=l452 lab=vss}
C {capa.sym} -200 800 0 0 {name=Cw_div2_mid1 m=1 value=1f}
C {lab_pin.sym} -200 770 0 1 {name=l453 lab=div2_mid1}
C {lab_pin.sym} -200 830 0 1 {name=l454 lab=vss}
C {capa.sym} -120 800 0 0 {name=Cw_div2_mid2 m=1 value=1f}
C {lab_pin.sym} -120 770 0 1 {name=l455 lab=div2_mid2}
C {lab_pin.sym} -120 830 0 1 {name=l456 lab=vss}
C {capa.sym} -40 800 0 0 {name=Cw_div2_mid3 m=1 value=1f}
C {lab_pin.sym} -40 770 0 1 {name=l457 lab=div2_mid3}
C {lab_pin.sym} -40 830 0 1 {name=l458 lab=vss}
C {capa.sym} 40 800 0 0 {name=Cw_div2_out m=1 value=1f}
C {lab_pin.sym} 40 770 0 1 {name=l459 lab=div2_out}
C {lab_pin.sym} 40 830 0 1 {name=l460 lab=vss}
C {capa.sym} 120 800 0 0 {name=Cw_div2_x m=1 value=1f}
C {lab_pin.sym} 120 770 0 1 {name=l461 lab=div2_x}
C {lab_pin.sym} 120 830 0 1 {name=l462 lab=vss}
C {capa.sym} 200 800 0 0 {name=Cw_div2_y m=1 value=1f}
C {lab_pin.sym} 200 770 0 1 {name=l463 lab=div2_y}
C {lab_pin.sym} 200 830 0 1 {name=l464 lab=vss}
C {capa.sym} -200 900 0 0 {name=Cw_ji_m m=1 value=1f}
C {lab_pin.sym} -200 870 0 1 {name=l465 lab=ji_m}
C {lab_pin.sym} -200 930 0 1 {name=l466 lab=vss}
C {capa.sym} -120 900 0 0 {name=Cw_ji_master_ns m=1 value=1f}
C {lab_pin.sym} -120 870 0 1 {name=l467 lab=ji_master_ns}
C {lab_pin.sym} -120 930 0 1 {name=l468 lab=vss}
C {capa.sym} -40 900 0 0 {name=Cw_ji_master_ps m=1 value=1f}
C {lab_pin.sym} -40 870 0 1 {name=l469 lab=ji_master_ps}
C {lab_pin.sym} -40 930 0 1 {name=l470 lab=vss}
C {capa.sym} 40 900 0 0 {name=Cw_ji_s m=1 value=1f}
C {lab_pin.sym} 40 870 0 1 {name=l471 lab=ji_s}
C {lab_pin.sym} 40 930 0 1 {name=l472 lab=vss}
C {capa.sym} 120 900 0 0 {name=Cw_ji_slave_ns m=1 value=1f}
C {lab_pin.sym} 120 870 0 1 {name=l473 lab=ji_slave_ns}
C {lab_pin.sym} 120 930 0 1 {name=l474 lab=vss}
C {capa.sym} 200 900 0 0 {name=Cw_ji_slave_ps m=1 value=1f}
C {lab_pin.sym} 200 870 0 1 {name=l475 lab=ji_slave_ps}
C {lab_pin.sym} 200 930 0 1 {name=l476 lab=vss}
C {capa.sym} -200 1000 0 0 {name=Cw_johnson_clk m=1 value=1f}
C {lab_pin.sym} -200 970 0 1 {name=l477 lab=johnson_clk}
C {lab_pin.sym} -200 1030 0 1 {name=l478 lab=vss}
C {capa.sym} -120 1000 0 0 {name=Cw_jq_m m=1 value=1f}
C {lab_pin.sym} -120 970 0 1 {name=l479 lab=jq_m}
C {lab_pin.sym} -120 1030 0 1 {name=l480 lab=vss}
C {capa.sym} -40 1000 0 0 {name=Cw_jq_master_ns m=1 value=1f}
C {lab_pin.sym} -40 970 0 1 {name=l481 lab=jq_master_ns}
C {lab_pin.sym} -40 1030 0 1 {name=l482 lab=vss}
C {capa.sym} 40 1000 0 0 {name=Cw_jq_master_ps m=1 value=1f}
C {lab_pin.sym} 40 970 0 1 {name=l483 lab=jq_master_ps}
C {lab_pin.sym} 40 1030 0 1 {name=l484 lab=vss}
C {capa.sym} 120 1000 0 0 {name=Cw_jq_s m=1 value=1f}
C {lab_pin.sym} 120 970 0 1 {name=l485 lab=jq_s}
C {lab_pin.sym} 120 1030 0 1 {name=l486 lab=vss}
C {capa.sym} 200 1000 0 0 {name=Cw_jq_sb m=1 value=1f}
C {lab_pin.sym} 200 970 0 1 {name=l487 lab=jq_sb}
C {lab_pin.sym} 200 1030 0 1 {name=l488 lab=vss}
C {capa.sym} -200 1100 0 0 {name=Cw_jq_slave_ns m=1 value=1f}
C {lab_pin.sym} -200 1070 0 1 {name=l489 lab=jq_slave_ns}
C {lab_pin.sym} -200 1130 0 1 {name=l490 lab=vss}
C {capa.sym} -120 1100 0 0 {name=Cw_jq_slave_ps m=1 value=1f}
C {lab_pin.sym} -120 1070 0 1 {name=l491 lab=jq_slave_ps}
C {lab_pin.sym} -120 1130 0 1 {name=l492 lab=vss}
C {capa.sym} -40 1100 0 0 {name=Cw_quarter_xor m=1 value=1f}
C {lab_pin.sym} -40 1070 0 1 {name=l493 lab=quarter_xor}
C {lab_pin.sym} -40 1130 0 1 {name=l494 lab=vss}
C {capa.sym} 40 1100 0 0 {name=Cw_retime_clk m=1 value=1f}
C {lab_pin.sym} 40 1070 0 1 {name=l495 lab=retime_clk}
C {lab_pin.sym} 40 1130 0 1 {name=l496 lab=vss}
C {capa.sym} 120 1100 0 0 {name=Cw_retime_clkb m=1 value=1f}
C {lab_pin.sym} 120 1070 0 1 {name=l497 lab=retime_clkb}
C {lab_pin.sym} 120 1130 0 1 {name=l498 lab=vss}
C {capa.sym} 200 1100 0 0 {name=Cw_retime_in m=1 value=1f}
C {lab_pin.sym} 200 1070 0 1 {name=l499 lab=retime_in}
C {lab_pin.sym} 200 1130 0 1 {name=l500 lab=vss}
C {capa.sym} -200 1200 0 0 {name=Cw_ri_m m=1 value=1f}
C {lab_pin.sym} -200 1170 0 1 {name=l501 lab=ri_m}
C {lab_pin.sym} -200 1230 0 1 {name=l502 lab=vss}
C {capa.sym} -120 1200 0 0 {name=Cw_ri_master_ns m=1 value=1f}
C {lab_pin.sym} -120 1170 0 1 {name=l503 lab=ri_master_ns}
C {lab_pin.sym} -120 1230 0 1 {name=l504 lab=vss}
C {capa.sym} -40 1200 0 0 {name=Cw_ri_master_ps m=1 value=1f}
C {lab_pin.sym} -40 1170 0 1 {name=l505 lab=ri_master_ps}
C {lab_pin.sym} -40 1230 0 1 {name=l506 lab=vss}
C {capa.sym} 40 1200 0 0 {name=Cw_ri_s m=1 value=1f}
C {lab_pin.sym} 40 1170 0 1 {name=l507 lab=ri_s}
C {lab_pin.sym} 40 1230 0 1 {name=l508 lab=vss}
C {capa.sym} 120 1200 0 0 {name=Cw_ri_slave_ns m=1 value=1f}
C {lab_pin.sym} 120 1170 0 1 {name=l509 lab=ri_slave_ns}
C {lab_pin.sym} 120 1230 0 1 {name=l510 lab=vss}
C {capa.sym} 200 1200 0 0 {name=Cw_ri_slave_ps m=1 value=1f}
C {lab_pin.sym} 200 1170 0 1 {name=l511 lab=ri_slave_ps}
C {lab_pin.sym} 200 1230 0 1 {name=l512 lab=vss}
C {capa.sym} -200 1300 0 0 {name=Cw_rib_m m=1 value=1f}
C {lab_pin.sym} -200 1270 0 1 {name=l513 lab=rib_m}
C {lab_pin.sym} -200 1330 0 1 {name=l514 lab=vss}
C {capa.sym} -120 1300 0 0 {name=Cw_rib_master_ns m=1 value=1f}
C {lab_pin.sym} -120 1270 0 1 {name=l515 lab=rib_master_ns}
C {lab_pin.sym} -120 1330 0 1 {name=l516 lab=vss}
C {capa.sym} -40 1300 0 0 {name=Cw_rib_master_ps m=1 value=1f}
C {lab_pin.sym} -40 1270 0 1 {name=l517 lab=rib_master_ps}
C {lab_pin.sym} -40 1330 0 1 {name=l518 lab=vss}
C {capa.sym} 40 1300 0 0 {name=Cw_rib_s m=1 value=1f}
C {lab_pin.sym} 40 1270 0 1 {name=l519 lab=rib_s}
C {lab_pin.sym} 40 1330 0 1 {name=l520 lab=vss}
C {capa.sym} 120 1300 0 0 {name=Cw_rib_slave_ns m=1 value=1f}
C {lab_pin.sym} 120 1270 0 1 {name=l521 lab=rib_slave_ns}
C {lab_pin.sym} 120 1330 0 1 {name=l522 lab=vss}
C {capa.sym} 200 1300 0 0 {name=Cw_rib_slave_ps m=1 value=1f}
C {lab_pin.sym} 200 1270 0 1 {name=l523 lab=rib_slave_ps}
C {lab_pin.sym} 200 1330 0 1 {name=l524 lab=vss}
C {capa.sym} -200 1400 0 0 {name=Cw_rq_m m=1 value=1f}
C {lab_pin.sym} -200 1370 0 1 {name=l525 lab=rq_m}
C {lab_pin.sym} -200 1430 0 1 {name=l526 lab=vss}
C {capa.sym} -120 1400 0 0 {name=Cw_rq_master_ns m=1 value=1f}
C {lab_pin.sym} -120 1370 0 1 {name=l527 lab=rq_master_ns}
C {lab_pin.sym} -120 1430 0 1 {name=l528 lab=vss}
C {capa.sym} -40 1400 0 0 {name=Cw_rq_master_ps m=1 value=1f}
C {lab_pin.sym} -40 1370 0 1 {name=l529 lab=rq_master_ps}
C {lab_pin.sym} -40 1430 0 1 {name=l530 lab=vss}
C {capa.sym} 40 1400 0 0 {name=Cw_rq_s m=1 value=1f}
C {lab_pin.sym} 40 1370 0 1 {name=l531 lab=rq_s}
C {lab_pin.sym} 40 1430 0 1 {name=l532 lab=vss}
C {capa.sym} 120 1400 0 0 {name=Cw_rq_slave_ns m=1 value=1f}
C {lab_pin.sym} 120 1370 0 1 {name=l533 lab=rq_slave_ns}
C {lab_pin.sym} 120 1430 0 1 {name=l534 lab=vss}
C {capa.sym} 200 1400 0 0 {name=Cw_rq_slave_ps m=1 value=1f}
C {lab_pin.sym} 200 1370 0 1 {name=l535 lab=rq_slave_ps}
C {lab_pin.sym} 200 1430 0 1 {name=l536 lab=vss}
C {capa.sym} -200 1500 0 0 {name=Cw_rqb_m m=1 value=1f}
C {lab_pin.sym} -200 1470 0 1 {name=l537 lab=rqb_m}
C {lab_pin.sym} -200 1530 0 1 {name=l538 lab=vss}
C {capa.sym} -120 1500 0 0 {name=Cw_rqb_master_ns m=1 value=1f}
C {lab_pin.sym} -120 1470 0 1 {name=l539 lab=rqb_master_ns}
C {lab_pin.sym} -120 1530 0 1 {name=l540 lab=vss}
C {capa.sym} -40 1500 0 0 {name=Cw_rqb_master_ps m=1 value=1f}
C {lab_pin.sym} -40 1470 0 1 {name=l541 lab=rqb_master_ps}
C {lab_pin.sym} -40 1530 0 1 {name=l542 lab=vss}
C {capa.sym} 40 1500 0 0 {name=Cw_rqb_s m=1 value=1f}
C {lab_pin.sym} 40 1470 0 1 {name=l543 lab=rqb_s}
C {lab_pin.sym} 40 1530 0 1 {name=l544 lab=vss}
C {capa.sym} 120 1500 0 0 {name=Cw_rqb_slave_ns m=1 value=1f}
C {lab_pin.sym} 120 1470 0 1 {name=l545 lab=rqb_slave_ns}
C {lab_pin.sym} 120 1530 0 1 {name=l546 lab=vss}
C {capa.sym} 200 1500 0 0 {name=Cw_rqb_slave_ps m=1 value=1f}
C {lab_pin.sym} 200 1470 0 1 {name=l547 lab=rqb_slave_ps}
C {lab_pin.sym} 200 1530 0 1 {name=l548 lab=vss}
T {estimates, not extracted} -220 1660 0 0 0.2 0.2 {}
