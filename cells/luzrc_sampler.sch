v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inp}
C {ipin.sym} -300 80 0 0 {name=p3 lab=inn}
C {opin.sym} -300 120 0 0 {name=p4 lab=dec}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {clocked tail} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=xn}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=vss}
T {low Vt input pair, at least 0.3 V over threshold on the preamplifier common mode} 320 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 0 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l9 lab=xp}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 580 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 580 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l13 lab=on}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=op}
C {lab_pin.sym} 860 30 0 1 {name=l15 lab=xn}
C {lab_pin.sym} 860 0 0 1 {name=l16 lab=vss}
T {regeneration} 880 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l17 lab=op}
C {lab_pin.sym} 1100 0 0 0 {name=l18 lab=on}
C {lab_pin.sym} 1140 30 0 1 {name=l19 lab=xp}
C {lab_pin.sym} 1140 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 280 0 0 {name=l22 lab=op}
C {lab_pin.sym} 20 310 0 1 {name=l23 lab=on}
C {lab_pin.sym} 20 280 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 280 280 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 250 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 260 280 0 0 {name=l26 lab=on}
C {lab_pin.sym} 300 310 0 1 {name=l27 lab=op}
C {lab_pin.sym} 300 280 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 280 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 250 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 540 280 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 580 310 0 1 {name=l31 lab=on}
C {lab_pin.sym} 580 280 0 1 {name=l32 lab=vdd}
T {reset} 600 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 280 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 250 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 280 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 860 310 0 1 {name=l35 lab=op}
C {lab_pin.sym} 860 280 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 280 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 250 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1100 280 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1140 310 0 1 {name=l39 lab=xn}
C {lab_pin.sym} 1140 280 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 560 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 20 590 0 1 {name=l43 lab=xp}
C {lab_pin.sym} 20 560 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 280 560 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 530 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 260 560 0 0 {name=l46 lab=on}
C {lab_pin.sym} 300 590 0 1 {name=l47 lab=onb}
C {lab_pin.sym} 300 560 0 1 {name=l48 lab=vdd}
T {buffers: latch state never loads the StrongARM} 320 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 560 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 530 0 1 {name=l49 lab=onb}
C {lab_pin.sym} 540 560 0 0 {name=l50 lab=on}
C {lab_pin.sym} 580 590 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 580 560 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 560 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 530 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 820 560 0 0 {name=l54 lab=op}
C {lab_pin.sym} 860 590 0 1 {name=l55 lab=opb}
C {lab_pin.sym} 860 560 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 560 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 530 0 1 {name=l57 lab=opb}
C {lab_pin.sym} 1100 560 0 0 {name=l58 lab=op}
C {lab_pin.sym} 1140 590 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1140 560 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -20 840 0 0 {name=l62 lab=opb}
C {lab_pin.sym} 20 870 0 1 {name=l63 lab=s1}
C {lab_pin.sym} 20 840 0 1 {name=l64 lab=vdd}
T {SR latch of NOR gates} 40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 840 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 810 0 1 {name=l65 lab=s1}
C {lab_pin.sym} 260 840 0 0 {name=l66 lab=decb}
C {lab_pin.sym} 300 870 0 1 {name=l67 lab=dec}
C {lab_pin.sym} 300 840 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 840 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 810 0 1 {name=l69 lab=dec}
C {lab_pin.sym} 540 840 0 0 {name=l70 lab=opb}
C {lab_pin.sym} 580 870 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 580 840 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 840 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l73 lab=dec}
C {lab_pin.sym} 820 840 0 0 {name=l74 lab=decb}
C {lab_pin.sym} 860 870 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 860 840 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 840 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 810 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1100 840 0 0 {name=l78 lab=onb}
C {lab_pin.sym} 1140 870 0 1 {name=l79 lab=s2}
C {lab_pin.sym} 1140 840 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l81 lab=s2}
C {lab_pin.sym} -20 1120 0 0 {name=l82 lab=dec}
C {lab_pin.sym} 20 1150 0 1 {name=l83 lab=decb}
C {lab_pin.sym} 20 1120 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 280 1120 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1090 0 1 {name=l85 lab=decb}
C {lab_pin.sym} 260 1120 0 0 {name=l86 lab=onb}
C {lab_pin.sym} 300 1150 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 300 1120 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 1120 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1090 0 1 {name=l89 lab=decb}
C {lab_pin.sym} 540 1120 0 0 {name=l90 lab=dec}
C {lab_pin.sym} 580 1150 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 580 1120 0 1 {name=l92 lab=vss}
C {capa.sym} 840 1120 0 0 {name=Cw_tail m=1 value=1f}
C {lab_pin.sym} 840 1090 0 1 {name=l93 lab=tail}
C {lab_pin.sym} 840 1150 0 1 {name=l94 lab=vss}
T {wire load, estimate} 880 1050 0 0 0.2 0.2 {}
C {capa.sym} 1120 1120 0 0 {name=Cw_xn m=1 value=1f}
C {lab_pin.sym} 1120 1090 0 1 {name=l95 lab=xn}
C {lab_pin.sym} 1120 1150 0 1 {name=l96 lab=vss}
C {capa.sym} 0 1400 0 0 {name=Cw_xp m=1 value=1f}
C {lab_pin.sym} 0 1370 0 1 {name=l97 lab=xp}
C {lab_pin.sym} 0 1430 0 1 {name=l98 lab=vss}
C {capa.sym} 280 1400 0 0 {name=Cw_on m=1 value=1f}
C {lab_pin.sym} 280 1370 0 1 {name=l99 lab=on}
C {lab_pin.sym} 280 1430 0 1 {name=l100 lab=vss}
C {capa.sym} 560 1400 0 0 {name=Cw_op m=1 value=1f}
C {lab_pin.sym} 560 1370 0 1 {name=l101 lab=op}
C {lab_pin.sym} 560 1430 0 1 {name=l102 lab=vss}
C {capa.sym} 840 1400 0 0 {name=Cw_decb m=1 value=1f}
C {lab_pin.sym} 840 1370 0 1 {name=l103 lab=decb}
C {lab_pin.sym} 840 1430 0 1 {name=l104 lab=vss}
C {capa.sym} 1120 1400 0 0 {name=Cw_onb m=1 value=1f}
C {lab_pin.sym} 1120 1370 0 1 {name=l105 lab=onb}
C {lab_pin.sym} 1120 1430 0 1 {name=l106 lab=vss}
C {capa.sym} 0 1680 0 0 {name=Cw_opb m=1 value=1f}
C {lab_pin.sym} 0 1650 0 1 {name=l107 lab=opb}
C {lab_pin.sym} 0 1710 0 1 {name=l108 lab=vss}
C {capa.sym} 280 1680 0 0 {name=Cw_s1 m=1 value=1f}
C {lab_pin.sym} 280 1650 0 1 {name=l109 lab=s1}
C {lab_pin.sym} 280 1710 0 1 {name=l110 lab=vss}
C {capa.sym} 560 1680 0 0 {name=Cw_s2 m=1 value=1f}
C {lab_pin.sym} 560 1650 0 1 {name=l111 lab=s2}
C {lab_pin.sym} 560 1710 0 1 {name=l112 lab=vss}
C {capa.sym} 840 1680 0 0 {name=Cw_dec m=1 value=5f}
C {lab_pin.sym} 840 1650 0 1 {name=l113 lab=dec}
C {lab_pin.sym} 840 1710 0 1 {name=l114 lab=vss}
T {route to logic, estimate} 880 1610 0 0 0.2 0.2 {}
