v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d0}
C {ipin.sym} -300 40 0 0 {name=p2 lab=d1}
C {ipin.sym} -300 80 0 0 {name=p3 lab=d2}
C {ipin.sym} -300 120 0 0 {name=p4 lab=d3}
C {opin.sym} -300 160 0 0 {name=p5 lab=outp}
C {opin.sym} -300 200 0 0 {name=p6 lab=outn}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.69 L=164.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=d0}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {x = 1 at 875 kHz, from simulation; about 77 kohm, as filter B, so the preamplifier's load moves A's crossing no more than B's over supply} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 0 0 0 {name=R2 W=0.69 L=164.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 -30 0 1 {name=l4 lab=d2}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 280 0 0 {name=C1 model=cap_mim_m3_1 W=33.5 L=33.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 250 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 0 310 0 1 {name=l8 lab=d1}
T {2.3 pF, RC near 180 ns} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 280 0 0 {name=C2 model=cap_mim_m3_1 W=33.5 L=33.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 250 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 280 310 0 1 {name=l10 lab=d3}
C {capa.sym} 0 560 0 0 {name=Cw_outp m=1 value=3f}
C {lab_pin.sym} 0 530 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 0 590 0 1 {name=l12 lab=vss}
T {route to preamplifier, estimate} 40 490 0 0 0.2 0.2 {}
C {capa.sym} 280 560 0 0 {name=Cw_outn m=1 value=3f}
C {lab_pin.sym} 280 530 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 280 590 0 1 {name=l14 lab=vss}
