v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
luzrc_ldo.sch     regulator for the DTC rail
================================================================} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vref}
C {opin.sym} -400 -360 0 0 {name=p2 lab=vdtc}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=en_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {enable inverter, minimum size} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=MEN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MOFF W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 580 30 0 1 {name=l11 lab=x}
C {lab_pin.sym} 580 0 0 1 {name=l12 lab=vdd}
T {amplifier output to vdd when disabled} 600 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MDIS W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l13 lab=vdtc}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} 860 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l16 lab=vss}
T {rail to vss when disabled} 880 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=MBS W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} 1140 30 0 1 {name=l19 lab=rbt}
C {lab_pin.sym} 1140 0 0 1 {name=l20 lab=vdd}
T {bias resistor off when disabled} 1160 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RB W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l21 lab=rbt}
C {lab_pin.sym} 1400 30 0 1 {name=l22 lab=nb}
C {lab_pin.sym} 1380 0 0 0 {name=l23 lab=vss}
T {about 2 uA from vdd, since vref can drive gates only} 1440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MBN W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l24 lab=nb}
C {lab_pin.sym} -20 280 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 20 310 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=vss}
T {bias diode, long for matching with the tail} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 280 0 0 {name=MBD W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 250 0 1 {name=l28 lab=nb}
C {lab_pin.sym} 260 280 0 0 {name=l29 lab=en_b}
C {lab_pin.sym} 300 310 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 300 280 0 1 {name=l31 lab=vss}
T {bias gate to vss when disabled} 320 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 280 0 0 {name=MT W=2 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 250 0 1 {name=l32 lab=tail}
C {lab_pin.sym} 540 280 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 580 310 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 580 280 0 1 {name=l35 lab=vss}
T {tail 4 uA: gm of the pair sets the loop bandwidth} 600 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 280 0 0 {name=MBL W=2 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 250 0 1 {name=l36 lab=vdtc}
C {lab_pin.sym} 820 280 0 0 {name=l37 lab=nb}
C {lab_pin.sym} 860 310 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 860 280 0 1 {name=l39 lab=vss}
T {4 uA bleed: keeps the pass device's gm, and so the phase margin, at no load} 880 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 280 0 0 {name=M1 W=5 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 250 0 1 {name=l40 lab=a}
C {lab_pin.sym} 1100 280 0 0 {name=l41 lab=fb}
C {lab_pin.sym} 1140 310 0 1 {name=l42 lab=tail}
C {lab_pin.sym} 1140 280 0 1 {name=l43 lab=vss}
T {low-Vt pair in weak inversion: with inputs near 0.75 V the tail stays saturated at ss, cold} 1160 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 280 0 0 {name=M2 W=5 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 250 0 1 {name=l44 lab=x}
C {lab_pin.sym} 1380 280 0 0 {name=l45 lab=vref}
C {lab_pin.sym} 1420 310 0 1 {name=l46 lab=tail}
C {lab_pin.sym} 1420 280 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=M3 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} -20 560 0 0 {name=l49 lab=a}
C {lab_pin.sym} 20 590 0 1 {name=l50 lab=a}
C {lab_pin.sym} 20 560 0 1 {name=l51 lab=vdd}
T {mirror load to vdd, so the output follows the supply as the pass gate must} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 560 0 0 {name=M4 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 530 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 260 560 0 0 {name=l53 lab=a}
C {lab_pin.sym} 300 590 0 1 {name=l54 lab=x}
C {lab_pin.sym} 300 560 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 560 560 0 0 {name=MF W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 580 530 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 540 560 0 0 {name=l57 lab=x}
C {lab_pin.sym} 580 590 0 1 {name=l58 lab=g}
C {lab_pin.sym} 580 560 0 1 {name=l59 lab=vss}
T {native follower: the pass gate capacitance stays off the amplifier output, whose pole would limit the bandwidth} 600 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 560 0 0 {name=MFS W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 530 0 1 {name=l60 lab=g}
C {lab_pin.sym} 820 560 0 0 {name=l61 lab=nb}
C {lab_pin.sym} 860 590 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 860 560 0 1 {name=l63 lab=vss}
T {follower sink, 2 uA} 880 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 560 0 0 {name=MOFG W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 530 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1100 560 0 0 {name=l65 lab=en}
C {lab_pin.sym} 1140 590 0 1 {name=l66 lab=g}
C {lab_pin.sym} 1140 560 0 1 {name=l67 lab=vdd}
T {pass gate to vdd when disabled} 1160 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 560 0 0 {name=MP W=90 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1380 560 0 0 {name=l69 lab=g}
C {lab_pin.sym} 1420 590 0 1 {name=l70 lab=vdtc}
C {lab_pin.sym} 1420 560 0 1 {name=l71 lab=vdd}
T {pass device, W/L 180 in weak inversion: keeps a loop gain near 100 with 90 mV across it at 1.71 V, ss, 85 C} 1440 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 840 0 0 {name=RZ W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 810 0 1 {name=l72 lab=x}
C {lab_pin.sym} 0 870 0 1 {name=l73 lab=z}
C {lab_pin.sym} -20 840 0 0 {name=l74 lab=vss}
T {lag network: high DC gain, and a zero near 0.8 MHz that a larger capacitor would slow into a settling tail} 40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 840 0 0 {name=CZ model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 810 0 1 {name=l75 lab=z}
C {lab_pin.sym} 280 870 0 1 {name=l76 lab=vdd}
T {lag capacitor to vdd, the output reference} 320 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 840 0 0 {name=MC W=20 L=10 nf=1 mult=120 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 810 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 540 840 0 0 {name=l78 lab=vdtc}
C {lab_pin.sym} 580 870 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 580 840 0 1 {name=l80 lab=vss}
T {200 pF gate-oxide decoupling, the dominant pole: the DTC draws 8 to 11 pC a drive cycle and dips the rail 35 to 50 mV} 600 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 840 0 0 {name=RU0 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 810 0 1 {name=l81 lab=vdtc}
C {lab_pin.sym} 840 870 0 1 {name=l82 lab=ru1}
C {lab_pin.sym} 820 840 0 0 {name=l83 lab=vss}
T {23 units from vdtc to fb} 880 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 840 0 0 {name=RU1 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 810 0 1 {name=l84 lab=ru1}
C {lab_pin.sym} 1120 870 0 1 {name=l85 lab=ru2}
C {lab_pin.sym} 1100 840 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 840 0 0 {name=RU2 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 810 0 1 {name=l87 lab=ru2}
C {lab_pin.sym} 1400 870 0 1 {name=l88 lab=ru3}
C {lab_pin.sym} 1380 840 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1120 0 0 {name=RU3 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1090 0 1 {name=l90 lab=ru3}
C {lab_pin.sym} 0 1150 0 1 {name=l91 lab=ru4}
C {lab_pin.sym} -20 1120 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 1120 0 0 {name=RU4 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 1090 0 1 {name=l93 lab=ru4}
C {lab_pin.sym} 280 1150 0 1 {name=l94 lab=ru5}
C {lab_pin.sym} 260 1120 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1120 0 0 {name=RU5 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 1090 0 1 {name=l96 lab=ru5}
C {lab_pin.sym} 560 1150 0 1 {name=l97 lab=ru6}
C {lab_pin.sym} 540 1120 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1120 0 0 {name=RU6 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1090 0 1 {name=l99 lab=ru6}
C {lab_pin.sym} 840 1150 0 1 {name=l100 lab=ru7}
C {lab_pin.sym} 820 1120 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 1120 0 0 {name=RU7 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1090 0 1 {name=l102 lab=ru7}
C {lab_pin.sym} 1120 1150 0 1 {name=l103 lab=ru8}
C {lab_pin.sym} 1100 1120 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 1120 0 0 {name=RU8 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1090 0 1 {name=l105 lab=ru8}
C {lab_pin.sym} 1400 1150 0 1 {name=l106 lab=ru9}
C {lab_pin.sym} 1380 1120 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=RU9 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1370 0 1 {name=l108 lab=ru9}
C {lab_pin.sym} 0 1430 0 1 {name=l109 lab=ru10}
C {lab_pin.sym} -20 1400 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 1400 0 0 {name=RU10 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 1370 0 1 {name=l111 lab=ru10}
C {lab_pin.sym} 280 1430 0 1 {name=l112 lab=ru11}
C {lab_pin.sym} 260 1400 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1400 0 0 {name=RU11 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 1370 0 1 {name=l114 lab=ru11}
C {lab_pin.sym} 560 1430 0 1 {name=l115 lab=ru12}
C {lab_pin.sym} 540 1400 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1400 0 0 {name=RU12 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1370 0 1 {name=l117 lab=ru12}
C {lab_pin.sym} 840 1430 0 1 {name=l118 lab=ru13}
C {lab_pin.sym} 820 1400 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 1400 0 0 {name=RU13 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1370 0 1 {name=l120 lab=ru13}
C {lab_pin.sym} 1120 1430 0 1 {name=l121 lab=ru14}
C {lab_pin.sym} 1100 1400 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 1400 0 0 {name=RU14 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1370 0 1 {name=l123 lab=ru14}
C {lab_pin.sym} 1400 1430 0 1 {name=l124 lab=ru15}
C {lab_pin.sym} 1380 1400 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1680 0 0 {name=RU15 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1650 0 1 {name=l126 lab=ru15}
C {lab_pin.sym} 0 1710 0 1 {name=l127 lab=ru16}
C {lab_pin.sym} -20 1680 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 1680 0 0 {name=RU16 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 1650 0 1 {name=l129 lab=ru16}
C {lab_pin.sym} 280 1710 0 1 {name=l130 lab=ru17}
C {lab_pin.sym} 260 1680 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1680 0 0 {name=RU17 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 1650 0 1 {name=l132 lab=ru17}
C {lab_pin.sym} 560 1710 0 1 {name=l133 lab=ru18}
C {lab_pin.sym} 540 1680 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1680 0 0 {name=RU18 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1650 0 1 {name=l135 lab=ru18}
C {lab_pin.sym} 840 1710 0 1 {name=l136 lab=ru19}
C {lab_pin.sym} 820 1680 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 1680 0 0 {name=RU19 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1650 0 1 {name=l138 lab=ru19}
C {lab_pin.sym} 1120 1710 0 1 {name=l139 lab=ru20}
C {lab_pin.sym} 1100 1680 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 1680 0 0 {name=RU20 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1650 0 1 {name=l141 lab=ru20}
C {lab_pin.sym} 1400 1710 0 1 {name=l142 lab=ru21}
C {lab_pin.sym} 1380 1680 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1960 0 0 {name=RU21 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1930 0 1 {name=l144 lab=ru21}
C {lab_pin.sym} 0 1990 0 1 {name=l145 lab=ru22}
C {lab_pin.sym} -20 1960 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 1960 0 0 {name=RU22 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 1930 0 1 {name=l147 lab=ru22}
C {lab_pin.sym} 280 1990 0 1 {name=l148 lab=fb}
C {lab_pin.sym} 260 1960 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1960 0 0 {name=RL0 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 1930 0 1 {name=l150 lab=fb}
C {lab_pin.sym} 560 1990 0 1 {name=l151 lab=rl1}
C {lab_pin.sym} 540 1960 0 0 {name=l152 lab=vss}
T {17 units from fb to vss, the same units as above, so the ratio holds over temperature} 600 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1960 0 0 {name=RL1 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1930 0 1 {name=l153 lab=rl1}
C {lab_pin.sym} 840 1990 0 1 {name=l154 lab=rl2}
C {lab_pin.sym} 820 1960 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 1960 0 0 {name=RL2 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1930 0 1 {name=l156 lab=rl2}
C {lab_pin.sym} 1120 1990 0 1 {name=l157 lab=rl3}
C {lab_pin.sym} 1100 1960 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 1960 0 0 {name=RL3 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1930 0 1 {name=l159 lab=rl3}
C {lab_pin.sym} 1400 1990 0 1 {name=l160 lab=rl4}
C {lab_pin.sym} 1380 1960 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2240 0 0 {name=RL4 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2210 0 1 {name=l162 lab=rl4}
C {lab_pin.sym} 0 2270 0 1 {name=l163 lab=rl5}
C {lab_pin.sym} -20 2240 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 2240 0 0 {name=RL5 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 2210 0 1 {name=l165 lab=rl5}
C {lab_pin.sym} 280 2270 0 1 {name=l166 lab=rl6}
C {lab_pin.sym} 260 2240 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 2240 0 0 {name=RL6 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 2210 0 1 {name=l168 lab=rl6}
C {lab_pin.sym} 560 2270 0 1 {name=l169 lab=rl7}
C {lab_pin.sym} 540 2240 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 2240 0 0 {name=RL7 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 2210 0 1 {name=l171 lab=rl7}
C {lab_pin.sym} 840 2270 0 1 {name=l172 lab=rl8}
C {lab_pin.sym} 820 2240 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 2240 0 0 {name=RL8 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 2210 0 1 {name=l174 lab=rl8}
C {lab_pin.sym} 1120 2270 0 1 {name=l175 lab=rl9}
C {lab_pin.sym} 1100 2240 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 2240 0 0 {name=RL9 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 2210 0 1 {name=l177 lab=rl9}
C {lab_pin.sym} 1400 2270 0 1 {name=l178 lab=rl10}
C {lab_pin.sym} 1380 2240 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2520 0 0 {name=RL10 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2490 0 1 {name=l180 lab=rl10}
C {lab_pin.sym} 0 2550 0 1 {name=l181 lab=rl11}
C {lab_pin.sym} -20 2520 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 2520 0 0 {name=RL11 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 2490 0 1 {name=l183 lab=rl11}
C {lab_pin.sym} 280 2550 0 1 {name=l184 lab=rl12}
C {lab_pin.sym} 260 2520 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 2520 0 0 {name=RL12 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 2490 0 1 {name=l186 lab=rl12}
C {lab_pin.sym} 560 2550 0 1 {name=l187 lab=rl13}
C {lab_pin.sym} 540 2520 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 2520 0 0 {name=RL13 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 2490 0 1 {name=l189 lab=rl13}
C {lab_pin.sym} 840 2550 0 1 {name=l190 lab=rl14}
C {lab_pin.sym} 820 2520 0 0 {name=l191 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 2520 0 0 {name=RL14 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 2490 0 1 {name=l192 lab=rl14}
C {lab_pin.sym} 1120 2550 0 1 {name=l193 lab=rl15}
C {lab_pin.sym} 1100 2520 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 2520 0 0 {name=RL15 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 2490 0 1 {name=l195 lab=rl15}
C {lab_pin.sym} 1400 2550 0 1 {name=l196 lab=rl16}
C {lab_pin.sym} 1380 2520 0 0 {name=l197 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2800 0 0 {name=RL16 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2770 0 1 {name=l198 lab=rl16}
C {lab_pin.sym} 0 2830 0 1 {name=l199 lab=vss}
C {lab_pin.sym} -20 2800 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 280 2800 0 0 {name=MRS W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 2770 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 260 2800 0 0 {name=l202 lab=en_b}
C {lab_pin.sym} 300 2830 0 1 {name=l203 lab=rs}
C {lab_pin.sym} 300 2800 0 1 {name=l204 lab=vdd}
T {supply share off when disabled} 320 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 2800 0 0 {name=RS0 W=0.35 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 2770 0 1 {name=l205 lab=rs}
C {lab_pin.sym} 560 2830 0 1 {name=l206 lab=rs1}
C {lab_pin.sym} 540 2800 0 0 {name=l207 lab=vss}
T {160 units from vdd to fb: the negative vdd share cancels vref's own supply slope (about 60 mV/V)} 600 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 2800 0 0 {name=RS1 W=0.35 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 2770 0 1 {name=l208 lab=rs1}
C {lab_pin.sym} 840 2830 0 1 {name=l209 lab=rs2}
C {lab_pin.sym} 820 2800 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 2800 0 0 {name=RS2 W=0.35 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 2770 0 1 {name=l211 lab=rs2}
C {lab_pin.sym} 1120 2830 0 1 {name=l212 lab=rs3}
C {lab_pin.sym} 1100 2800 0 0 {name=l213 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 2800 0 0 {name=RS3 W=0.35 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 2770 0 1 {name=l214 lab=rs3}
C {lab_pin.sym} 1400 2830 0 1 {name=l215 lab=rs4}
C {lab_pin.sym} 1380 2800 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3080 0 0 {name=RS4 W=0.35 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3050 0 1 {name=l217 lab=rs4}
C {lab_pin.sym} 0 3110 0 1 {name=l218 lab=rs5}
C {lab_pin.sym} -20 3080 0 0 {name=l219 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 3080 0 0 {name=RS5 W=0.35 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 3050 0 1 {name=l220 lab=rs5}
C {lab_pin.sym} 280 3110 0 1 {name=l221 lab=rs6}
C {lab_pin.sym} 260 3080 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 3080 0 0 {name=RS6 W=0.35 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 3050 0 1 {name=l223 lab=rs6}
C {lab_pin.sym} 560 3110 0 1 {name=l224 lab=rs7}
C {lab_pin.sym} 540 3080 0 0 {name=l225 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 3080 0 0 {name=RS7 W=0.35 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 3050 0 1 {name=l226 lab=rs7}
C {lab_pin.sym} 840 3110 0 1 {name=l227 lab=rs8}
C {lab_pin.sym} 820 3080 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 3080 0 0 {name=RS8 W=0.35 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 3050 0 1 {name=l229 lab=rs8}
C {lab_pin.sym} 1120 3110 0 1 {name=l230 lab=rs9}
C {lab_pin.sym} 1100 3080 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 3080 0 0 {name=RS9 W=0.35 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 3050 0 1 {name=l232 lab=rs9}
C {lab_pin.sym} 1400 3110 0 1 {name=l233 lab=fb}
C {lab_pin.sym} 1380 3080 0 0 {name=l234 lab=vss}
C {capa.sym} 0 3360 0 0 {name=Cw_x m=1 value=2f}
T {wire load, estimate} 40 3290 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3330 0 1 {name=l235 lab=x}
C {lab_pin.sym} 0 3390 0 1 {name=l236 lab=vss}
C {capa.sym} 280 3360 0 0 {name=Cw_g m=1 value=2f}
C {lab_pin.sym} 280 3330 0 1 {name=l237 lab=g}
C {lab_pin.sym} 280 3390 0 1 {name=l238 lab=vss}
C {capa.sym} 560 3360 0 0 {name=Cw_a m=1 value=1f}
C {lab_pin.sym} 560 3330 0 1 {name=l239 lab=a}
C {lab_pin.sym} 560 3390 0 1 {name=l240 lab=vss}
C {capa.sym} 840 3360 0 0 {name=Cw_fb m=1 value=2f}
C {lab_pin.sym} 840 3330 0 1 {name=l241 lab=fb}
C {lab_pin.sym} 840 3390 0 1 {name=l242 lab=vss}
C {capa.sym} 1120 3360 0 0 {name=Cw_tail m=1 value=1f}
C {lab_pin.sym} 1120 3330 0 1 {name=l243 lab=tail}
C {lab_pin.sym} 1120 3390 0 1 {name=l244 lab=vss}
C {capa.sym} 1400 3360 0 0 {name=Cw_nb m=1 value=1f}
C {lab_pin.sym} 1400 3330 0 1 {name=l245 lab=nb}
C {lab_pin.sym} 1400 3390 0 1 {name=l246 lab=vss}
C {capa.sym} 0 3640 0 0 {name=Cw_en_b m=1 value=1f}
C {lab_pin.sym} 0 3610 0 1 {name=l247 lab=en_b}
C {lab_pin.sym} 0 3670 0 1 {name=l248 lab=vss}
C {capa.sym} 280 3640 0 0 {name=Cw_z m=1 value=1f}
C {lab_pin.sym} 280 3610 0 1 {name=l249 lab=z}
C {lab_pin.sym} 280 3670 0 1 {name=l250 lab=vss}
C {capa.sym} 560 3640 0 0 {name=Cw_vdtc m=1 value=20f}
C {lab_pin.sym} 560 3610 0 1 {name=l251 lab=vdtc}
C {lab_pin.sym} 560 3670 0 1 {name=l252 lab=vss}
