v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ibias}
C {opin.sym} -300 120 0 0 {name=p4 lab=outp}
C {opin.sym} -300 160 0 0 {name=p5 lab=outn}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {long: mirror accuracy} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=MT W=4 L=1 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=vss}
T {tail, 6 x MB; W/L 24 keeps it saturated at 0.2 V} 320 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 0 0 0 {name=M1 W=32 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 580 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 580 0 0 1 {name=l12 lab=tail}
T {low Vt, wide, body on tail in deep n-well: the tail keeps 0.2 V at ss, -40 C, 1.71 V; four fingers halve the drain load} 600 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 0 {name=M2 W=32 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 860 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 860 0 0 1 {name=l16 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 280 0 0 {name=M3 W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 280 0 0 {name=l18 lab=cm}
C {lab_pin.sym} 20 310 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 20 280 0 1 {name=l20 lab=vdd}
T {low Vt load: output common mode near VDD - 0.5 V, so the sampler pair is well on} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 280 0 0 {name=M4 W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 250 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 260 280 0 0 {name=l22 lab=cm}
C {lab_pin.sym} 300 310 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 300 280 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 560 280 0 0 {name=R1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 250 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 560 310 0 1 {name=l26 lab=cm}
C {lab_pin.sym} 540 280 0 0 {name=l27 lab=vss}
T {CMFB; short load L makes gain track the tail current less} 600 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 280 0 0 {name=R2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 250 0 1 {name=l28 lab=outp}
C {lab_pin.sym} 840 310 0 1 {name=l29 lab=cm}
C {lab_pin.sym} 820 280 0 0 {name=l30 lab=vss}
C {capa.sym} 0 560 0 0 {name=Cw_tail m=1 value=1f}
C {lab_pin.sym} 0 530 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 0 590 0 1 {name=l32 lab=vss}
T {wire load, estimate} 40 490 0 0 0.2 0.2 {}
C {capa.sym} 280 560 0 0 {name=Cw_cm m=1 value=1f}
C {lab_pin.sym} 280 530 0 1 {name=l33 lab=cm}
C {lab_pin.sym} 280 590 0 1 {name=l34 lab=vss}
C {capa.sym} 560 560 0 0 {name=Cw_outp m=1 value=3f}
C {lab_pin.sym} 560 530 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 560 590 0 1 {name=l36 lab=vss}
T {route to sampler, estimate} 600 490 0 0 0.2 0.2 {}
C {capa.sym} 840 560 0 0 {name=Cw_outn m=1 value=3f}
C {lab_pin.sym} 840 530 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 840 590 0 1 {name=l38 lab=vss}
C {capa.sym} 0 840 0 0 {name=Cw_ibias m=1 value=5f}
C {lab_pin.sym} 0 810 0 1 {name=l39 lab=ibias}
C {lab_pin.sym} 0 870 0 1 {name=l40 lab=vss}
T {route from bias block, estimate} 40 770 0 0 0.2 0.2 {}
