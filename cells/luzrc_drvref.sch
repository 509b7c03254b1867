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
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RBI W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {bias, about 5 uA} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=MBN W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l4 lab=nb}
C {lab_pin.sym} 260 0 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 300 0 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MBP W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l8 lab=pb}
C {lab_pin.sym} 540 0 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 580 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=RV W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -30 0 1 {name=l12 lab=vrb}
C {lab_pin.sym} 840 30 0 1 {name=l13 lab=nv}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=vss}
T {loop and sink bias from the buffered vref, so the rail impedance does not follow VDD} 880 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 0 0 0 {name=MNV W=16 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l15 lab=nv}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=nv}
C {lab_pin.sym} 1140 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPD W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l20 lab=pb}
C {lab_pin.sym} 1420 30 0 1 {name=l21 lab=pb}
C {lab_pin.sym} 1420 0 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MRT W=2 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -20 280 0 0 {name=l24 lab=pb}
C {lab_pin.sym} 20 310 0 1 {name=l25 lab=tr}
C {lab_pin.sym} 20 280 0 1 {name=l26 lab=vdd}
T {vref buffer: the bias cell's vref is high impedance} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 280 0 0 {name=MRA W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 250 0 1 {name=l27 lab=tr}
C {lab_pin.sym} 260 280 0 0 {name=l28 lab=vref}
C {lab_pin.sym} 300 310 0 1 {name=l29 lab=ra}
C {lab_pin.sym} 300 280 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 280 0 0 {name=MRB W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 250 0 1 {name=l31 lab=tr}
C {lab_pin.sym} 540 280 0 0 {name=l32 lab=vrb}
C {lab_pin.sym} 580 310 0 1 {name=l33 lab=rb}
C {lab_pin.sym} 580 280 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 280 0 0 {name=MRC W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 250 0 1 {name=l35 lab=ra}
C {lab_pin.sym} 820 280 0 0 {name=l36 lab=ra}
C {lab_pin.sym} 860 310 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 860 280 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 280 0 0 {name=MRD W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 250 0 1 {name=l39 lab=rb}
C {lab_pin.sym} 1100 280 0 0 {name=l40 lab=ra}
C {lab_pin.sym} 1140 310 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1140 280 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 280 0 0 {name=CR model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 250 0 1 {name=l43 lab=rb}
C {lab_pin.sym} 1400 310 0 1 {name=l44 lab=vss}
T {dominant pole} 1440 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1680 280 0 0 {name=MRF W=10 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1700 250 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1660 280 0 0 {name=l46 lab=rb}
C {lab_pin.sym} 1700 310 0 1 {name=l47 lab=vrb}
C {lab_pin.sym} 1700 280 0 1 {name=l48 lab=vss}
T {native follower} 1720 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 280 0 0 {name=MRS W=2 L=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 250 0 1 {name=l49 lab=vrb}
C {lab_pin.sym} 1940 280 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 1980 310 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1980 280 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 560 0 0 {name=R1 W=0.35 L=114 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 530 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 0 590 0 1 {name=l54 lab=t}
C {lab_pin.sym} -20 560 0 0 {name=l55 lab=vss}
T {target 0.4716 VDD + 0.5064 vref: the VDD share cancels vref's own supply slope} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 560 0 0 {name=R2 W=0.35 L=106 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 530 0 1 {name=l56 lab=vrb}
C {lab_pin.sym} 280 590 0 1 {name=l57 lab=t}
C {lab_pin.sym} 260 560 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 560 0 0 {name=R3 W=0.35 L=2440 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 530 0 1 {name=l59 lab=t}
C {lab_pin.sym} 560 590 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 540 560 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 840 0 0 {name=MHT W=16 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l62 lab=th}
C {lab_pin.sym} -20 840 0 0 {name=l63 lab=nv}
C {lab_pin.sym} 20 870 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 20 840 0 1 {name=l65 lab=vss}
T {high rail loop, long devices for gain} 40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 840 0 0 {name=MHA W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 810 0 1 {name=l66 lab=ha}
C {lab_pin.sym} 260 840 0 0 {name=l67 lab=t}
C {lab_pin.sym} 300 870 0 1 {name=l68 lab=th}
C {lab_pin.sym} 300 840 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 840 0 0 {name=MHB W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 810 0 1 {name=l70 lab=gh}
C {lab_pin.sym} 540 840 0 0 {name=l71 lab=vdrv_hi}
C {lab_pin.sym} 580 870 0 1 {name=l72 lab=th}
C {lab_pin.sym} 580 840 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 840 0 0 {name=MHC W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 820 840 0 0 {name=l75 lab=ha}
C {lab_pin.sym} 860 870 0 1 {name=l76 lab=ha}
C {lab_pin.sym} 860 840 0 1 {name=l77 lab=vdd}
T {low Vt load keeps the pair saturated at 1.71 V} 880 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 840 0 0 {name=MHD W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 810 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1100 840 0 0 {name=l79 lab=ha}
C {lab_pin.sym} 1140 870 0 1 {name=l80 lab=gh}
C {lab_pin.sym} 1140 840 0 1 {name=l81 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 840 0 0 {name=CH model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 810 0 1 {name=l82 lab=gh}
C {lab_pin.sym} 1400 870 0 1 {name=l83 lab=vss}
T {dominant pole, about 5 pF} 1440 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1680 840 0 0 {name=MH W=20 L=0.5 nf=4 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1700 810 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1660 840 0 0 {name=l85 lab=gh}
C {lab_pin.sym} 1700 870 0 1 {name=l86 lab=vdrv_hi}
C {lab_pin.sym} 1700 840 0 1 {name=l87 lab=vss}
T {native follower: low output impedance, gate below VDD at 1.71 V} 1720 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1120 0 0 {name=RMA W=0.69 L=28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1090 0 1 {name=l88 lab=vdrv_hi}
C {lab_pin.sym} 0 1150 0 1 {name=l89 lab=m}
C {lab_pin.sym} -20 1120 0 0 {name=l90 lab=vss}
T {26 kohm between the rails: the high rail always sources} 40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 1120 0 0 {name=RMB W=0.69 L=28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 1090 0 1 {name=l91 lab=m}
C {lab_pin.sym} 280 1150 0 1 {name=l92 lab=vdrv_lo}
C {lab_pin.sym} 260 1120 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1120 0 0 {name=RD1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 1090 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 560 1150 0 1 {name=l95 lab=h2}
C {lab_pin.sym} 540 1120 0 0 {name=l96 lab=vss}
T {VDD/2} 600 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1120 0 0 {name=RD2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1090 0 1 {name=l97 lab=h2}
C {lab_pin.sym} 840 1150 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 820 1120 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MLT W=16 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l100 lab=tl}
C {lab_pin.sym} -20 1400 0 0 {name=l101 lab=nv}
C {lab_pin.sym} 20 1430 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l103 lab=vss}
T {low rail loop holds the rails' midpoint at VDD/2} 40 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 1400 0 0 {name=MLA W=8 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 1370 0 1 {name=l104 lab=la}
C {lab_pin.sym} 260 1400 0 0 {name=l105 lab=h2}
C {lab_pin.sym} 300 1430 0 1 {name=l106 lab=tl}
C {lab_pin.sym} 300 1400 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1400 0 0 {name=MLB W=8 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1370 0 1 {name=l108 lab=gl}
C {lab_pin.sym} 540 1400 0 0 {name=l109 lab=m}
C {lab_pin.sym} 580 1430 0 1 {name=l110 lab=tl}
C {lab_pin.sym} 580 1400 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1400 0 0 {name=MLC W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1370 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 820 1400 0 0 {name=l113 lab=la}
C {lab_pin.sym} 860 1430 0 1 {name=l114 lab=la}
C {lab_pin.sym} 860 1400 0 1 {name=l115 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1400 0 0 {name=MLD W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 1370 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 1100 1400 0 0 {name=l117 lab=la}
C {lab_pin.sym} 1140 1430 0 1 {name=l118 lab=gl}
C {lab_pin.sym} 1140 1400 0 1 {name=l119 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1400 0 0 {name=CL model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1370 0 1 {name=l120 lab=gl}
C {lab_pin.sym} 1400 1430 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1400 0 0 {name=ML W=20 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1660 1400 0 0 {name=l123 lab=gl}
C {lab_pin.sym} 1700 1430 0 1 {name=l124 lab=vdrv_lo}
C {lab_pin.sym} 1700 1400 0 1 {name=l125 lab=vss}
T {follower over a fixed sink: the low rail sinks and sources} 1720 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 1400 0 0 {name=MLS W=16 L=4 nf=1 mult=32 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 1370 0 1 {name=l126 lab=vdrv_lo}
C {lab_pin.sym} 1940 1400 0 0 {name=l127 lab=nv}
C {lab_pin.sym} 1980 1430 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 1980 1400 0 1 {name=l129 lab=vss}
T {about 100 uA sink, 2.5 times the stack current} 2000 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1680 0 0 {name=CDD model=cap_mim_m3_1 W=164 L=164 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1650 0 1 {name=l130 lab=vdrv_hi}
C {lab_pin.sym} 0 1710 0 1 {name=l131 lab=vdrv_lo}
T {54 pF across the rails: sized so the ripple after each driver edge moves the crossings by the same time at 1.71 V and 1.89 V} 40 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 1680 0 0 {name=CDH model=cap_mim_m3_1 W=115 L=115 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 1650 0 1 {name=l132 lab=vdrv_hi}
C {lab_pin.sym} 280 1710 0 1 {name=l133 lab=vss}
T {26 pF to vss each} 320 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1680 0 0 {name=CDL model=cap_mim_m3_1 W=115 L=115 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 1650 0 1 {name=l134 lab=vdrv_lo}
C {lab_pin.sym} 560 1710 0 1 {name=l135 lab=vss}
C {capa.sym} 0 1960 0 0 {name=Cw_nb m=1 value=1f}
C {lab_pin.sym} 0 1930 0 1 {name=l136 lab=nb}
C {lab_pin.sym} 0 1990 0 1 {name=l137 lab=vss}
T {wire load, estimate} 40 1890 0 0 0.2 0.2 {}
C {capa.sym} 280 1960 0 0 {name=Cw_pb m=1 value=1f}
C {lab_pin.sym} 280 1930 0 1 {name=l138 lab=pb}
C {lab_pin.sym} 280 1990 0 1 {name=l139 lab=vss}
C {capa.sym} 560 1960 0 0 {name=Cw_nv m=1 value=1f}
C {lab_pin.sym} 560 1930 0 1 {name=l140 lab=nv}
C {lab_pin.sym} 560 1990 0 1 {name=l141 lab=vss}
C {capa.sym} 840 1960 0 0 {name=Cw_tr m=1 value=1f}
C {lab_pin.sym} 840 1930 0 1 {name=l142 lab=tr}
C {lab_pin.sym} 840 1990 0 1 {name=l143 lab=vss}
C {capa.sym} 1120 1960 0 0 {name=Cw_ra m=1 value=1f}
C {lab_pin.sym} 1120 1930 0 1 {name=l144 lab=ra}
C {lab_pin.sym} 1120 1990 0 1 {name=l145 lab=vss}
C {capa.sym} 1400 1960 0 0 {name=Cw_rb m=1 value=2f}
C {lab_pin.sym} 1400 1930 0 1 {name=l146 lab=rb}
C {lab_pin.sym} 1400 1990 0 1 {name=l147 lab=vss}
C {capa.sym} 1680 1960 0 0 {name=Cw_vrb m=1 value=2f}
C {lab_pin.sym} 1680 1930 0 1 {name=l148 lab=vrb}
C {lab_pin.sym} 1680 1990 0 1 {name=l149 lab=vss}
C {capa.sym} 1960 1960 0 0 {name=Cw_t m=1 value=2f}
C {lab_pin.sym} 1960 1930 0 1 {name=l150 lab=t}
C {lab_pin.sym} 1960 1990 0 1 {name=l151 lab=vss}
C {capa.sym} 0 2240 0 0 {name=Cw_th m=1 value=1f}
C {lab_pin.sym} 0 2210 0 1 {name=l152 lab=th}
C {lab_pin.sym} 0 2270 0 1 {name=l153 lab=vss}
C {capa.sym} 280 2240 0 0 {name=Cw_ha m=1 value=1f}
C {lab_pin.sym} 280 2210 0 1 {name=l154 lab=ha}
C {lab_pin.sym} 280 2270 0 1 {name=l155 lab=vss}
C {capa.sym} 560 2240 0 0 {name=Cw_gh m=1 value=2f}
C {lab_pin.sym} 560 2210 0 1 {name=l156 lab=gh}
C {lab_pin.sym} 560 2270 0 1 {name=l157 lab=vss}
C {capa.sym} 840 2240 0 0 {name=Cw_m m=1 value=2f}
C {lab_pin.sym} 840 2210 0 1 {name=l158 lab=m}
C {lab_pin.sym} 840 2270 0 1 {name=l159 lab=vss}
C {capa.sym} 1120 2240 0 0 {name=Cw_h2 m=1 value=2f}
C {lab_pin.sym} 1120 2210 0 1 {name=l160 lab=h2}
C {lab_pin.sym} 1120 2270 0 1 {name=l161 lab=vss}
C {capa.sym} 1400 2240 0 0 {name=Cw_tl m=1 value=1f}
C {lab_pin.sym} 1400 2210 0 1 {name=l162 lab=tl}
C {lab_pin.sym} 1400 2270 0 1 {name=l163 lab=vss}
C {capa.sym} 1680 2240 0 0 {name=Cw_la m=1 value=1f}
C {lab_pin.sym} 1680 2210 0 1 {name=l164 lab=la}
C {lab_pin.sym} 1680 2270 0 1 {name=l165 lab=vss}
C {capa.sym} 1960 2240 0 0 {name=Cw_gl m=1 value=2f}
C {lab_pin.sym} 1960 2210 0 1 {name=l166 lab=gl}
C {lab_pin.sym} 1960 2270 0 1 {name=l167 lab=vss}
C {capa.sym} 0 2520 0 0 {name=Cw_vdrv_hi m=1 value=20f}
C {lab_pin.sym} 0 2490 0 1 {name=l168 lab=vdrv_hi}
C {lab_pin.sym} 0 2550 0 1 {name=l169 lab=vss}
T {rails to both drivers, estimate} 40 2450 0 0 0.2 0.2 {}
C {capa.sym} 280 2520 0 0 {name=Cw_vdrv_lo m=1 value=20f}
C {lab_pin.sym} 280 2490 0 1 {name=l170 lab=vdrv_lo}
C {lab_pin.sym} 280 2550 0 1 {name=l171 lab=vss}
