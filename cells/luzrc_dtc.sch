v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1200 0 0 {name=p1 lab=edge}
C {ipin.sym} -400 -1160 0 0 {name=p2 lab=code5}
C {ipin.sym} -400 -1120 0 0 {name=p3 lab=code4}
C {ipin.sym} -400 -1080 0 0 {name=p4 lab=code3}
C {ipin.sym} -400 -1040 0 0 {name=p5 lab=code2}
C {ipin.sym} -400 -1000 0 0 {name=p6 lab=code1}
C {ipin.sym} -400 -960 0 0 {name=p7 lab=code0}
C {ipin.sym} -400 -920 0 0 {name=p8 lab=cal}
C {ipin.sym} -400 -880 0 0 {name=p9 lab=gain6}
C {ipin.sym} -400 -840 0 0 {name=p10 lab=gain5}
C {ipin.sym} -400 -800 0 0 {name=p11 lab=gain4}
C {ipin.sym} -400 -760 0 0 {name=p12 lab=gain3}
C {ipin.sym} -400 -720 0 0 {name=p13 lab=gain2}
C {ipin.sym} -400 -680 0 0 {name=p14 lab=gain1}
C {ipin.sym} -400 -640 0 0 {name=p15 lab=gain0}
C {iopin.sym} -400 -600 0 0 {name=p16 lab=idtc}
C {opin.sym} -400 -560 0 0 {name=p17 lab=target}
C {iopin.sym} -400 -520 0 0 {name=p18 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p19 lab=vss}
T {================================================================
luzrc_dtc.sch     switched-capacitor DTC for the target edge
================================================================} -400 -1420 0 0 0.4 0.4 {}
T {Trimmed idtc diode
----------------------------------------} -40 -1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=MD W=1 L=2 nf=1 mult=230 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -970 0 0 {name=l2 lab=idtc}
C {lab_pin.sym} -20 -1000 0 0 {name=l3 lab=idtc}
C {lab_pin.sym} 20 -1000 0 0 {name=l4 lab=vdd}
T {230 units, trim LSB is one unit} -60 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -1000 0 0 {name=MT0 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -1030 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 240 -970 0 0 {name=l6 lab=trim0}
C {lab_pin.sym} 200 -1000 0 0 {name=l7 lab=idtc}
C {lab_pin.sym} 240 -1000 0 0 {name=l8 lab=vdd}
T {1 diode units for gain0} 160 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -850 0 0 {name=MS0 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -880 0 0 {name=l9 lab=trim0}
C {lab_pin.sym} 240 -820 0 0 {name=l10 lab=idtc}
C {lab_pin.sym} 200 -850 0 0 {name=l11 lab=gainb0}
C {lab_pin.sym} 240 -850 0 0 {name=l12 lab=vdd}
T {drain-side switch, no degeneration} 160 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -670 0 0 {name=MGP0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -700 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 240 -640 0 0 {name=l14 lab=gainb0}
C {lab_pin.sym} 200 -670 0 0 {name=l15 lab=gain0}
C {lab_pin.sym} 240 -670 0 0 {name=l16 lab=vdd}
T {static, min size} 160 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 -550 0 0 {name=MGN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -580 0 0 {name=l17 lab=gainb0}
C {lab_pin.sym} 240 -520 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 200 -550 0 0 {name=l19 lab=gain0}
C {lab_pin.sym} 240 -550 0 0 {name=l20 lab=vss}
T {static, min size} 160 -505 0 0 0.2 0.2 {}
C {capa.sym} 320 -940 0 0 {name=Cw_trim0 m=1 value=1f}
C {lab_pin.sym} 320 -970 0 0 {name=l21 lab=trim0}
C {lab_pin.sym} 320 -910 0 0 {name=l22 lab=vss}
C {capa.sym} 320 -610 0 0 {name=Cw_gainb0 m=1 value=2f}
C {lab_pin.sym} 320 -640 0 0 {name=l23 lab=gainb0}
C {lab_pin.sym} 320 -580 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 -1000 0 0 {name=MT1 W=1 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -1030 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 460 -970 0 0 {name=l26 lab=trim1}
C {lab_pin.sym} 420 -1000 0 0 {name=l27 lab=idtc}
C {lab_pin.sym} 460 -1000 0 0 {name=l28 lab=vdd}
T {2 diode units for gain1} 380 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -850 0 0 {name=MS1 W=0.5 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -880 0 0 {name=l29 lab=trim1}
C {lab_pin.sym} 460 -820 0 0 {name=l30 lab=idtc}
C {lab_pin.sym} 420 -850 0 0 {name=l31 lab=gainb1}
C {lab_pin.sym} 460 -850 0 0 {name=l32 lab=vdd}
T {drain-side switch, no degeneration} 380 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -670 0 0 {name=MGP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -700 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 460 -640 0 0 {name=l34 lab=gainb1}
C {lab_pin.sym} 420 -670 0 0 {name=l35 lab=gain1}
C {lab_pin.sym} 460 -670 0 0 {name=l36 lab=vdd}
T {static, min size} 380 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -550 0 0 {name=MGN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -580 0 0 {name=l37 lab=gainb1}
C {lab_pin.sym} 460 -520 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 420 -550 0 0 {name=l39 lab=gain1}
C {lab_pin.sym} 460 -550 0 0 {name=l40 lab=vss}
T {static, min size} 380 -505 0 0 0.2 0.2 {}
C {capa.sym} 540 -940 0 0 {name=Cw_trim1 m=1 value=1f}
C {lab_pin.sym} 540 -970 0 0 {name=l41 lab=trim1}
C {lab_pin.sym} 540 -910 0 0 {name=l42 lab=vss}
C {capa.sym} 540 -610 0 0 {name=Cw_gainb1 m=1 value=2f}
C {lab_pin.sym} 540 -640 0 0 {name=l43 lab=gainb1}
C {lab_pin.sym} 540 -580 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 -1000 0 0 {name=MT2 W=1 L=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -1030 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 680 -970 0 0 {name=l46 lab=trim2}
C {lab_pin.sym} 640 -1000 0 0 {name=l47 lab=idtc}
C {lab_pin.sym} 680 -1000 0 0 {name=l48 lab=vdd}
T {4 diode units for gain2} 600 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -850 0 0 {name=MS2 W=0.5 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -880 0 0 {name=l49 lab=trim2}
C {lab_pin.sym} 680 -820 0 0 {name=l50 lab=idtc}
C {lab_pin.sym} 640 -850 0 0 {name=l51 lab=gainb2}
C {lab_pin.sym} 680 -850 0 0 {name=l52 lab=vdd}
T {drain-side switch, no degeneration} 600 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -670 0 0 {name=MGP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -700 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 680 -640 0 0 {name=l54 lab=gainb2}
C {lab_pin.sym} 640 -670 0 0 {name=l55 lab=gain2}
C {lab_pin.sym} 680 -670 0 0 {name=l56 lab=vdd}
T {static, min size} 600 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -550 0 0 {name=MGN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -580 0 0 {name=l57 lab=gainb2}
C {lab_pin.sym} 680 -520 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 640 -550 0 0 {name=l59 lab=gain2}
C {lab_pin.sym} 680 -550 0 0 {name=l60 lab=vss}
T {static, min size} 600 -505 0 0 0.2 0.2 {}
C {capa.sym} 760 -940 0 0 {name=Cw_trim2 m=1 value=1f}
C {lab_pin.sym} 760 -970 0 0 {name=l61 lab=trim2}
C {lab_pin.sym} 760 -910 0 0 {name=l62 lab=vss}
C {capa.sym} 760 -610 0 0 {name=Cw_gainb2 m=1 value=2f}
C {lab_pin.sym} 760 -640 0 0 {name=l63 lab=gainb2}
C {lab_pin.sym} 760 -580 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 -1000 0 0 {name=MT3 W=1 L=2 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -1030 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 900 -970 0 0 {name=l66 lab=trim3}
C {lab_pin.sym} 860 -1000 0 0 {name=l67 lab=idtc}
C {lab_pin.sym} 900 -1000 0 0 {name=l68 lab=vdd}
T {8 diode units for gain3} 820 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -850 0 0 {name=MS3 W=0.5 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -880 0 0 {name=l69 lab=trim3}
C {lab_pin.sym} 900 -820 0 0 {name=l70 lab=idtc}
C {lab_pin.sym} 860 -850 0 0 {name=l71 lab=gainb3}
C {lab_pin.sym} 900 -850 0 0 {name=l72 lab=vdd}
T {drain-side switch, no degeneration} 820 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -670 0 0 {name=MGP3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -700 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 900 -640 0 0 {name=l74 lab=gainb3}
C {lab_pin.sym} 860 -670 0 0 {name=l75 lab=gain3}
C {lab_pin.sym} 900 -670 0 0 {name=l76 lab=vdd}
T {static, min size} 820 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -550 0 0 {name=MGN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -580 0 0 {name=l77 lab=gainb3}
C {lab_pin.sym} 900 -520 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 860 -550 0 0 {name=l79 lab=gain3}
C {lab_pin.sym} 900 -550 0 0 {name=l80 lab=vss}
T {static, min size} 820 -505 0 0 0.2 0.2 {}
C {capa.sym} 980 -940 0 0 {name=Cw_trim3 m=1 value=1f}
C {lab_pin.sym} 980 -970 0 0 {name=l81 lab=trim3}
C {lab_pin.sym} 980 -910 0 0 {name=l82 lab=vss}
C {capa.sym} 980 -610 0 0 {name=Cw_gainb3 m=1 value=2f}
C {lab_pin.sym} 980 -640 0 0 {name=l83 lab=gainb3}
C {lab_pin.sym} 980 -580 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1000 0 0 {name=MT4 W=1 L=2 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -1030 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1120 -970 0 0 {name=l86 lab=trim4}
C {lab_pin.sym} 1080 -1000 0 0 {name=l87 lab=idtc}
C {lab_pin.sym} 1120 -1000 0 0 {name=l88 lab=vdd}
T {16 diode units for gain4} 1040 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -850 0 0 {name=MS4 W=0.5 L=0.15 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -880 0 0 {name=l89 lab=trim4}
C {lab_pin.sym} 1120 -820 0 0 {name=l90 lab=idtc}
C {lab_pin.sym} 1080 -850 0 0 {name=l91 lab=gainb4}
C {lab_pin.sym} 1120 -850 0 0 {name=l92 lab=vdd}
T {drain-side switch, no degeneration} 1040 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -670 0 0 {name=MGP4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -700 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1120 -640 0 0 {name=l94 lab=gainb4}
C {lab_pin.sym} 1080 -670 0 0 {name=l95 lab=gain4}
C {lab_pin.sym} 1120 -670 0 0 {name=l96 lab=vdd}
T {static, min size} 1040 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -550 0 0 {name=MGN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -580 0 0 {name=l97 lab=gainb4}
C {lab_pin.sym} 1120 -520 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1080 -550 0 0 {name=l99 lab=gain4}
C {lab_pin.sym} 1120 -550 0 0 {name=l100 lab=vss}
T {static, min size} 1040 -505 0 0 0.2 0.2 {}
C {capa.sym} 1200 -940 0 0 {name=Cw_trim4 m=1 value=1f}
C {lab_pin.sym} 1200 -970 0 0 {name=l101 lab=trim4}
C {lab_pin.sym} 1200 -910 0 0 {name=l102 lab=vss}
C {capa.sym} 1200 -610 0 0 {name=Cw_gainb4 m=1 value=2f}
C {lab_pin.sym} 1200 -640 0 0 {name=l103 lab=gainb4}
C {lab_pin.sym} 1200 -580 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -1000 0 0 {name=MT5 W=1 L=2 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -1030 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1340 -970 0 0 {name=l106 lab=trim5}
C {lab_pin.sym} 1300 -1000 0 0 {name=l107 lab=idtc}
C {lab_pin.sym} 1340 -1000 0 0 {name=l108 lab=vdd}
T {32 diode units for gain5} 1260 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -850 0 0 {name=MS5 W=0.5 L=0.15 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -880 0 0 {name=l109 lab=trim5}
C {lab_pin.sym} 1340 -820 0 0 {name=l110 lab=idtc}
C {lab_pin.sym} 1300 -850 0 0 {name=l111 lab=gainb5}
C {lab_pin.sym} 1340 -850 0 0 {name=l112 lab=vdd}
T {drain-side switch, no degeneration} 1260 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -670 0 0 {name=MGP5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -700 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1340 -640 0 0 {name=l114 lab=gainb5}
C {lab_pin.sym} 1300 -670 0 0 {name=l115 lab=gain5}
C {lab_pin.sym} 1340 -670 0 0 {name=l116 lab=vdd}
T {static, min size} 1260 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -550 0 0 {name=MGN5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -580 0 0 {name=l117 lab=gainb5}
C {lab_pin.sym} 1340 -520 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1300 -550 0 0 {name=l119 lab=gain5}
C {lab_pin.sym} 1340 -550 0 0 {name=l120 lab=vss}
T {static, min size} 1260 -505 0 0 0.2 0.2 {}
C {capa.sym} 1420 -940 0 0 {name=Cw_trim5 m=1 value=1f}
C {lab_pin.sym} 1420 -970 0 0 {name=l121 lab=trim5}
C {lab_pin.sym} 1420 -910 0 0 {name=l122 lab=vss}
C {capa.sym} 1420 -610 0 0 {name=Cw_gainb5 m=1 value=2f}
C {lab_pin.sym} 1420 -640 0 0 {name=l123 lab=gainb5}
C {lab_pin.sym} 1420 -580 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -1000 0 0 {name=MT6 W=1 L=2 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -1030 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1560 -970 0 0 {name=l126 lab=trim6}
C {lab_pin.sym} 1520 -1000 0 0 {name=l127 lab=idtc}
C {lab_pin.sym} 1560 -1000 0 0 {name=l128 lab=vdd}
T {64 diode units for gain6} 1480 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -850 0 0 {name=MS6 W=0.5 L=0.15 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -880 0 0 {name=l129 lab=trim6}
C {lab_pin.sym} 1560 -820 0 0 {name=l130 lab=idtc}
C {lab_pin.sym} 1520 -850 0 0 {name=l131 lab=gainb6}
C {lab_pin.sym} 1560 -850 0 0 {name=l132 lab=vdd}
T {drain-side switch, no degeneration} 1480 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -670 0 0 {name=MGP6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -700 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1560 -640 0 0 {name=l134 lab=gainb6}
C {lab_pin.sym} 1520 -670 0 0 {name=l135 lab=gain6}
C {lab_pin.sym} 1560 -670 0 0 {name=l136 lab=vdd}
T {static, min size} 1480 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -550 0 0 {name=MGN6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -580 0 0 {name=l137 lab=gainb6}
C {lab_pin.sym} 1560 -520 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1520 -550 0 0 {name=l139 lab=gain6}
C {lab_pin.sym} 1560 -550 0 0 {name=l140 lab=vss}
T {static, min size} 1480 -505 0 0 0.2 0.2 {}
C {capa.sym} 1640 -940 0 0 {name=Cw_trim6 m=1 value=1f}
C {lab_pin.sym} 1640 -970 0 0 {name=l141 lab=trim6}
C {lab_pin.sym} 1640 -910 0 0 {name=l142 lab=vss}
C {capa.sym} 1640 -610 0 0 {name=Cw_gainb6 m=1 value=2f}
C {lab_pin.sym} 1640 -640 0 0 {name=l143 lab=gainb6}
C {lab_pin.sym} 1640 -580 0 0 {name=l144 lab=vss}
T {Cw_trim and Cw_gainb are estimates} 220 -440 0 0 0.2 0.2 {}
T {Sink bias
----------------------------------------} 1860 -1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1000 0 0 {name=MC W=1 L=2 nf=1 mult=74 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -1030 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1920 -970 0 0 {name=l146 lab=nbias}
C {lab_pin.sym} 1880 -1000 0 0 {name=l147 lab=idtc}
C {lab_pin.sym} 1920 -1000 0 0 {name=l148 lab=vdd}
T {idtc/4 at gain 64, always on} 1840 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -800 0 0 {name=MN W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -830 0 0 {name=l149 lab=nbias}
C {lab_pin.sym} 1920 -770 0 0 {name=l150 lab=nsource}
C {lab_pin.sym} 1880 -800 0 0 {name=l151 lab=nbias}
C {lab_pin.sym} 1920 -800 0 0 {name=l152 lab=vss}
T {sink unit, Vov near 0.2 V} 1840 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -600 0 0 {name=MNS W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 0 {name=l153 lab=nsource}
C {lab_pin.sym} 1920 -570 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1880 -600 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1920 -600 0 0 {name=l156 lab=vss}
T {replica of one MG unit} 1840 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -800 0 0 {name=MCD W=10 L=10 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -830 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 2170 -770 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 2130 -800 0 0 {name=l159 lab=nbias}
C {lab_pin.sym} 2170 -800 0 0 {name=l160 lab=vss}
T {1.7 pF MOS decap on nbias} 2090 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -600 0 0 {name=MK W=0.42 L=1 nf=1 mult=18 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -630 0 0 {name=l161 lab=edged}
C {lab_pin.sym} 2170 -570 0 0 {name=l162 lab=edged}
C {lab_pin.sym} 2130 -600 0 0 {name=l163 lab=nbias}
C {lab_pin.sym} 2170 -600 0 0 {name=l164 lab=vss}
T {18 units return the gating kick of MO} 2090 -555 0 0 0.2 0.2 {}
C {capa.sym} 2350 -800 0 0 {name=Cw_nbias m=1 value=4f}
C {lab_pin.sym} 2350 -830 0 0 {name=l165 lab=nbias}
C {lab_pin.sym} 2350 -770 0 0 {name=l166 lab=vss}
C {capa.sym} 2350 -600 0 0 {name=Cw_nsource m=1 value=1f}
C {lab_pin.sym} 2350 -630 0 0 {name=l167 lab=nsource}
C {lab_pin.sym} 2350 -570 0 0 {name=l168 lab=vss}
T {Cw_nbias and Cw_nsource are estimates} 2300 -540 0 0 0.2 0.2 {}
T {Gated sink and ramp precharge
----------------------------------------} 1860 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -400 0 0 {name=MO W=0.42 L=1 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 0 {name=l169 lab=ramp}
C {lab_pin.sym} 1920 -370 0 0 {name=l170 lab=sink}
C {lab_pin.sym} 1880 -400 0 0 {name=l171 lab=nbias}
C {lab_pin.sym} 1920 -400 0 0 {name=l172 lab=vss}
T {32 sink units, 80 uA at gain 64} 1840 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=MG W=1 L=0.15 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 0 {name=l173 lab=sink}
C {lab_pin.sym} 1920 -170 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1880 -200 0 0 {name=l175 lab=edged}
C {lab_pin.sym} 1920 -200 0 0 {name=l176 lab=vss}
T {source-side gate keeps channel charge off the ramp} 1840 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -400 0 0 {name=MR W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -430 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 2170 -370 0 0 {name=l178 lab=ramp}
C {lab_pin.sym} 2130 -400 0 0 {name=l179 lab=edged}
C {lab_pin.sym} 2170 -400 0 0 {name=l180 lab=vdd}
T {precharge has the whole low phase} 2090 -355 0 0 0.2 0.2 {}
C {capa.sym} 2350 -200 0 0 {name=Cw_sink m=1 value=2f}
C {lab_pin.sym} 2350 -230 0 0 {name=l181 lab=sink}
C {lab_pin.sym} 2350 -170 0 0 {name=l182 lab=vss}
C {capa.sym} 2350 -400 0 0 {name=Cw_ramp m=1 value=12f}
C {lab_pin.sym} 2350 -430 0 0 {name=l183 lab=ramp}
C {lab_pin.sym} 2350 -370 0 0 {name=l184 lab=vss}
T {Cw_ramp is a 12 fF estimate, the net spans the array} 2300 -340 0 0 0.2 0.2 {}
T {Edge buffer
----------------------------------------} 2660 -1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1000 0 0 {name=MEP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -1030 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 2720 -970 0 0 {name=l186 lab=edgeb}
C {lab_pin.sym} 2680 -1000 0 0 {name=l187 lab=edge}
C {lab_pin.sym} 2720 -1000 0 0 {name=l188 lab=vdd}
T {light load on the selector} 2640 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -850 0 0 {name=MEN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -880 0 0 {name=l189 lab=edgeb}
C {lab_pin.sym} 2720 -820 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 2680 -850 0 0 {name=l191 lab=edge}
C {lab_pin.sym} 2720 -850 0 0 {name=l192 lab=vss}
T {light load on the selector} 2640 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2950 -1000 0 0 {name=MEP2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 -1030 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 2970 -970 0 0 {name=l194 lab=edged}
C {lab_pin.sym} 2930 -1000 0 0 {name=l195 lab=edgeb}
C {lab_pin.sym} 2970 -1000 0 0 {name=l196 lab=vdd}
T {drives MG, MR and MK} 2890 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2950 -850 0 0 {name=MEN2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 -880 0 0 {name=l197 lab=edged}
C {lab_pin.sym} 2970 -820 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 2930 -850 0 0 {name=l199 lab=edgeb}
C {lab_pin.sym} 2970 -850 0 0 {name=l200 lab=vss}
T {drives MG, MR and MK} 2890 -805 0 0 0.2 0.2 {}
C {capa.sym} 3150 -920 0 0 {name=Cw_edgeb m=1 value=2f}
C {lab_pin.sym} 3150 -950 0 0 {name=l201 lab=edgeb}
C {lab_pin.sym} 3150 -890 0 0 {name=l202 lab=vss}
C {capa.sym} 3250 -920 0 0 {name=Cw_edged m=1 value=5f}
C {lab_pin.sym} 3250 -950 0 0 {name=l203 lab=edged}
C {lab_pin.sym} 3250 -890 0 0 {name=l204 lab=vss}
T {Cw_edgeb and Cw_edged are estimates} 3100 -860 0 0 0.2 0.2 {}
T {Code array, binary units
----------------------------------------} -40 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CU0 model=cap_mim_m3_1 W=1.751 L=1.751 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l205 lab=ramp}
C {lab_pin.sym} 0 30 0 0 {name=l206 lab=bottom0}
T {1 units of 1.751 um: 69.75 ps each} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 150 0 0 {name=MW0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 0 180 0 0 {name=l208 lab=bottom0}
C {lab_pin.sym} -40 150 0 0 {name=l209 lab=codeb0}
C {lab_pin.sym} 0 150 0 0 {name=l210 lab=vdd}
T {one switch a unit, RC under 20 ps} -80 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 330 0 0 {name=MBP0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 300 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 0 360 0 0 {name=l212 lab=codeb0}
C {lab_pin.sym} -40 330 0 0 {name=l213 lab=code0}
C {lab_pin.sym} 0 330 0 0 {name=l214 lab=vdd}
T {static, sized for 32 switch gates} -80 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 450 0 0 {name=MBN0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 420 0 0 {name=l215 lab=codeb0}
C {lab_pin.sym} 0 480 0 0 {name=l216 lab=vss}
C {lab_pin.sym} -40 450 0 0 {name=l217 lab=code0}
C {lab_pin.sym} 0 450 0 0 {name=l218 lab=vss}
T {static, sized for 32 switch gates} -80 495 0 0 0.2 0.2 {}
C {capa.sym} 100 100 0 0 {name=Cw_bottom0 m=1 value=1f}
C {lab_pin.sym} 100 70 0 0 {name=l219 lab=bottom0}
C {lab_pin.sym} 100 130 0 0 {name=l220 lab=vss}
C {capa.sym} 100 390 0 0 {name=Cw_codeb0 m=1 value=2f}
C {lab_pin.sym} 100 360 0 0 {name=l221 lab=codeb0}
C {lab_pin.sym} 100 420 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=CU1 model=cap_mim_m3_1 W=1.751 L=1.751 MF=2 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l223 lab=ramp}
C {lab_pin.sym} 260 30 0 0 {name=l224 lab=bottom1}
T {2 units of 1.751 um: 69.75 ps each} 200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 150 0 0 {name=MW1 W=1 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 120 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 260 180 0 0 {name=l226 lab=bottom1}
C {lab_pin.sym} 220 150 0 0 {name=l227 lab=codeb1}
C {lab_pin.sym} 260 150 0 0 {name=l228 lab=vdd}
T {one switch a unit, RC under 20 ps} 180 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 330 0 0 {name=MBP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 300 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 260 360 0 0 {name=l230 lab=codeb1}
C {lab_pin.sym} 220 330 0 0 {name=l231 lab=code1}
C {lab_pin.sym} 260 330 0 0 {name=l232 lab=vdd}
T {static, sized for 32 switch gates} 180 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 450 0 0 {name=MBN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 420 0 0 {name=l233 lab=codeb1}
C {lab_pin.sym} 260 480 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 220 450 0 0 {name=l235 lab=code1}
C {lab_pin.sym} 260 450 0 0 {name=l236 lab=vss}
T {static, sized for 32 switch gates} 180 495 0 0 0.2 0.2 {}
C {capa.sym} 360 100 0 0 {name=Cw_bottom1 m=1 value=2f}
C {lab_pin.sym} 360 70 0 0 {name=l237 lab=bottom1}
C {lab_pin.sym} 360 130 0 0 {name=l238 lab=vss}
C {capa.sym} 360 390 0 0 {name=Cw_codeb1 m=1 value=2f}
C {lab_pin.sym} 360 360 0 0 {name=l239 lab=codeb1}
C {lab_pin.sym} 360 420 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CU2 model=cap_mim_m3_1 W=1.751 L=1.751 MF=4 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l241 lab=ramp}
C {lab_pin.sym} 520 30 0 0 {name=l242 lab=bottom2}
T {4 units of 1.751 um: 69.75 ps each} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 150 0 0 {name=MW2 W=1 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 520 180 0 0 {name=l244 lab=bottom2}
C {lab_pin.sym} 480 150 0 0 {name=l245 lab=codeb2}
C {lab_pin.sym} 520 150 0 0 {name=l246 lab=vdd}
T {one switch a unit, RC under 20 ps} 440 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 330 0 0 {name=MBP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 300 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 520 360 0 0 {name=l248 lab=codeb2}
C {lab_pin.sym} 480 330 0 0 {name=l249 lab=code2}
C {lab_pin.sym} 520 330 0 0 {name=l250 lab=vdd}
T {static, sized for 32 switch gates} 440 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MBN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 420 0 0 {name=l251 lab=codeb2}
C {lab_pin.sym} 520 480 0 0 {name=l252 lab=vss}
C {lab_pin.sym} 480 450 0 0 {name=l253 lab=code2}
C {lab_pin.sym} 520 450 0 0 {name=l254 lab=vss}
T {static, sized for 32 switch gates} 440 495 0 0 0.2 0.2 {}
C {capa.sym} 620 100 0 0 {name=Cw_bottom2 m=1 value=4f}
C {lab_pin.sym} 620 70 0 0 {name=l255 lab=bottom2}
C {lab_pin.sym} 620 130 0 0 {name=l256 lab=vss}
C {capa.sym} 620 390 0 0 {name=Cw_codeb2 m=1 value=2f}
C {lab_pin.sym} 620 360 0 0 {name=l257 lab=codeb2}
C {lab_pin.sym} 620 420 0 0 {name=l258 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=CU3 model=cap_mim_m3_1 W=1.751 L=1.751 MF=8 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l259 lab=ramp}
C {lab_pin.sym} 780 30 0 0 {name=l260 lab=bottom3}
T {8 units of 1.751 um: 69.75 ps each} 720 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 150 0 0 {name=MW3 W=1 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 780 180 0 0 {name=l262 lab=bottom3}
C {lab_pin.sym} 740 150 0 0 {name=l263 lab=codeb3}
C {lab_pin.sym} 780 150 0 0 {name=l264 lab=vdd}
T {one switch a unit, RC under 20 ps} 700 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 330 0 0 {name=MBP3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 780 360 0 0 {name=l266 lab=codeb3}
C {lab_pin.sym} 740 330 0 0 {name=l267 lab=code3}
C {lab_pin.sym} 780 330 0 0 {name=l268 lab=vdd}
T {static, sized for 32 switch gates} 700 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 450 0 0 {name=MBN3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 420 0 0 {name=l269 lab=codeb3}
C {lab_pin.sym} 780 480 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 740 450 0 0 {name=l271 lab=code3}
C {lab_pin.sym} 780 450 0 0 {name=l272 lab=vss}
T {static, sized for 32 switch gates} 700 495 0 0 0.2 0.2 {}
C {capa.sym} 880 100 0 0 {name=Cw_bottom3 m=1 value=8f}
C {lab_pin.sym} 880 70 0 0 {name=l273 lab=bottom3}
C {lab_pin.sym} 880 130 0 0 {name=l274 lab=vss}
C {capa.sym} 880 390 0 0 {name=Cw_codeb3 m=1 value=2f}
C {lab_pin.sym} 880 360 0 0 {name=l275 lab=codeb3}
C {lab_pin.sym} 880 420 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CU4 model=cap_mim_m3_1 W=1.751 L=1.751 MF=16 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l277 lab=ramp}
C {lab_pin.sym} 1040 30 0 0 {name=l278 lab=bottom4}
T {16 units of 1.751 um: 69.75 ps each} 980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 150 0 0 {name=MW4 W=1 L=0.15 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 120 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 1040 180 0 0 {name=l280 lab=bottom4}
C {lab_pin.sym} 1000 150 0 0 {name=l281 lab=codeb4}
C {lab_pin.sym} 1040 150 0 0 {name=l282 lab=vdd}
T {one switch a unit, RC under 20 ps} 960 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 330 0 0 {name=MBP4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 300 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 1040 360 0 0 {name=l284 lab=codeb4}
C {lab_pin.sym} 1000 330 0 0 {name=l285 lab=code4}
C {lab_pin.sym} 1040 330 0 0 {name=l286 lab=vdd}
T {static, sized for 32 switch gates} 960 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 450 0 0 {name=MBN4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 420 0 0 {name=l287 lab=codeb4}
C {lab_pin.sym} 1040 480 0 0 {name=l288 lab=vss}
C {lab_pin.sym} 1000 450 0 0 {name=l289 lab=code4}
C {lab_pin.sym} 1040 450 0 0 {name=l290 lab=vss}
T {static, sized for 32 switch gates} 960 495 0 0 0.2 0.2 {}
C {capa.sym} 1140 100 0 0 {name=Cw_bottom4 m=1 value=16f}
C {lab_pin.sym} 1140 70 0 0 {name=l291 lab=bottom4}
C {lab_pin.sym} 1140 130 0 0 {name=l292 lab=vss}
C {capa.sym} 1140 390 0 0 {name=Cw_codeb4 m=1 value=2f}
C {lab_pin.sym} 1140 360 0 0 {name=l293 lab=codeb4}
C {lab_pin.sym} 1140 420 0 0 {name=l294 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CU5 model=cap_mim_m3_1 W=1.751 L=1.751 MF=32 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l295 lab=ramp}
C {lab_pin.sym} 1300 30 0 0 {name=l296 lab=bottom5}
T {32 units of 1.751 um: 69.75 ps each} 1240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 150 0 0 {name=MW5 W=1 L=0.15 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 120 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 1300 180 0 0 {name=l298 lab=bottom5}
C {lab_pin.sym} 1260 150 0 0 {name=l299 lab=codeb5}
C {lab_pin.sym} 1300 150 0 0 {name=l300 lab=vdd}
T {one switch a unit, RC under 20 ps} 1220 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 330 0 0 {name=MBP5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 300 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 1300 360 0 0 {name=l302 lab=codeb5}
C {lab_pin.sym} 1260 330 0 0 {name=l303 lab=code5}
C {lab_pin.sym} 1300 330 0 0 {name=l304 lab=vdd}
T {static, sized for 32 switch gates} 1220 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 450 0 0 {name=MBN5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 420 0 0 {name=l305 lab=codeb5}
C {lab_pin.sym} 1300 480 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 1260 450 0 0 {name=l307 lab=code5}
C {lab_pin.sym} 1300 450 0 0 {name=l308 lab=vss}
T {static, sized for 32 switch gates} 1220 495 0 0 0.2 0.2 {}
C {capa.sym} 1400 100 0 0 {name=Cw_bottom5 m=1 value=32f}
C {lab_pin.sym} 1400 70 0 0 {name=l309 lab=bottom5}
C {lab_pin.sym} 1400 130 0 0 {name=l310 lab=vss}
C {capa.sym} 1400 390 0 0 {name=Cw_codeb5 m=1 value=2f}
C {lab_pin.sym} 1400 360 0 0 {name=l311 lab=codeb5}
C {lab_pin.sym} 1400 420 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=CUC model=cap_mim_m3_1 W=1.751 L=1.751 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l313 lab=ramp}
C {lab_pin.sym} 1560 30 0 0 {name=l314 lab=bottomc}
T {64th unit for gain calibration} 1500 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 150 0 0 {name=MWC W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 120 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 1560 180 0 0 {name=l316 lab=bottomc}
C {lab_pin.sym} 1520 150 0 0 {name=l317 lab=calb}
C {lab_pin.sym} 1560 150 0 0 {name=l318 lab=vdd}
T {one switch a unit, RC under 20 ps} 1480 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 330 0 0 {name=MBPC W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 300 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 1560 360 0 0 {name=l320 lab=calb}
C {lab_pin.sym} 1520 330 0 0 {name=l321 lab=cal}
C {lab_pin.sym} 1560 330 0 0 {name=l322 lab=vdd}
T {static, sized for 32 switch gates} 1480 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 450 0 0 {name=MBNC W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 420 0 0 {name=l323 lab=calb}
C {lab_pin.sym} 1560 480 0 0 {name=l324 lab=vss}
C {lab_pin.sym} 1520 450 0 0 {name=l325 lab=cal}
C {lab_pin.sym} 1560 450 0 0 {name=l326 lab=vss}
T {static, sized for 32 switch gates} 1480 495 0 0 0.2 0.2 {}
C {capa.sym} 1660 100 0 0 {name=Cw_bottomc m=1 value=1f}
C {lab_pin.sym} 1660 70 0 0 {name=l327 lab=bottomc}
C {lab_pin.sym} 1660 130 0 0 {name=l328 lab=vss}
C {capa.sym} 1660 390 0 0 {name=Cw_calb m=1 value=2f}
C {lab_pin.sym} 1660 360 0 0 {name=l329 lab=calb}
C {lab_pin.sym} 1660 420 0 0 {name=l330 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 0 0 0 {name=CF model=cap_mim_m3_1 W=1.751 L=1.751 MF=48 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l331 lab=ramp}
C {lab_pin.sym} 1820 30 0 0 {name=l332 lab=vdd}
T {48 fixed units keep the slope range narrow} 1760 45 0 0 0.2 0.2 {}
T {Cw_bottom is 1 fF a unit, so the off-state residue scales with the bit} 0 560 0 0 0.2 0.2 {}
T {Cw_codeb and Cw_calb are estimates} 0 600 0 0 0.2 0.2 {}
T {Threshold and target driver
----------------------------------------} 2660 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -400 0 0 {name=MTP1 W=2.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -430 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} 2720 -370 0 0 {name=l334 lab=detect}
C {lab_pin.sym} 2680 -400 0 0 {name=l335 lab=ramp}
C {lab_pin.sym} 2720 -400 0 0 {name=l336 lab=vdd}
T {lvt for headroom, W sets the trip TC} 2640 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2720 -250 0 0 {name=RL W=0.35 L=20 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 2720 -280 0 0 {name=l337 lab=detect}
C {lab_pin.sym} 2720 -220 0 0 {name=l338 lab=vss}
C {lab_pin.sym} 2700 -250 0 0 {name=l339 lab=vss}
T {res_high_po half of the trip load} 2660 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2950 -100 0 0 {name=MTN1 W=0.42 L=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 -130 0 0 {name=l340 lab=detect}
C {lab_pin.sym} 2970 -70 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 2930 -100 0 0 {name=l342 lab=nbias}
C {lab_pin.sym} 2970 -100 0 0 {name=l343 lab=vss}
T {16 sink units, the half that follows idtc} 2890 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2950 -400 0 0 {name=MTP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 -430 0 0 {name=l344 lab=vdd}
C {lab_pin.sym} 2970 -370 0 0 {name=l345 lab=detectb}
C {lab_pin.sym} 2930 -400 0 0 {name=l346 lab=detect}
C {lab_pin.sym} 2970 -400 0 0 {name=l347 lab=vdd}
T {small load on detect} 2890 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2950 -250 0 0 {name=MTN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 -280 0 0 {name=l348 lab=detectb}
C {lab_pin.sym} 2970 -220 0 0 {name=l349 lab=vss}
C {lab_pin.sym} 2930 -250 0 0 {name=l350 lab=detect}
C {lab_pin.sym} 2970 -250 0 0 {name=l351 lab=vss}
T {small load on detect} 2890 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -400 0 0 {name=MTP3 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -430 0 0 {name=l352 lab=vdd}
C {lab_pin.sym} 3220 -370 0 0 {name=l353 lab=target}
C {lab_pin.sym} 3180 -400 0 0 {name=l354 lab=detectb}
C {lab_pin.sym} 3220 -400 0 0 {name=l355 lab=vdd}
T {drives 40 fF of sampler clocks} 3140 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -250 0 0 {name=MTN3 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -280 0 0 {name=l356 lab=target}
C {lab_pin.sym} 3220 -220 0 0 {name=l357 lab=vss}
C {lab_pin.sym} 3180 -250 0 0 {name=l358 lab=detectb}
C {lab_pin.sym} 3220 -250 0 0 {name=l359 lab=vss}
T {drives 40 fF of sampler clocks} 3140 -205 0 0 0.2 0.2 {}
C {capa.sym} 3400 -320 0 0 {name=Cw_detect m=1 value=2f}
C {lab_pin.sym} 3400 -350 0 0 {name=l360 lab=detect}
C {lab_pin.sym} 3400 -290 0 0 {name=l361 lab=vss}
C {capa.sym} 3500 -320 0 0 {name=Cw_detectb m=1 value=2f}
C {lab_pin.sym} 3500 -350 0 0 {name=l362 lab=detectb}
C {lab_pin.sym} 3500 -290 0 0 {name=l363 lab=vss}
T {Cw_detect and Cw_detectb are estimates} 3350 -260 0 0 0.2 0.2 {}
