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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdrv_hi}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=d0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {wide: on-resistance under 0.2% of R} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=MN0 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=d0}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=vdrv_lo}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=vss}
T {wide: on-resistance under 0.2% of R} 320 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MP1 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l9 lab=vdrv_hi}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 580 30 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 580 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MN1 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l13 lab=d1}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=qb}
C {lab_pin.sym} 860 30 0 1 {name=l15 lab=vdrv_lo}
C {lab_pin.sym} 860 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MP2 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=vdrv_hi}
C {lab_pin.sym} -20 280 0 0 {name=l18 lab=i}
C {lab_pin.sym} 20 310 0 1 {name=l19 lab=d2}
C {lab_pin.sym} 20 280 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 280 280 0 0 {name=MN2 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 250 0 1 {name=l21 lab=d2}
C {lab_pin.sym} 260 280 0 0 {name=l22 lab=i}
C {lab_pin.sym} 300 310 0 1 {name=l23 lab=vdrv_lo}
C {lab_pin.sym} 300 280 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 280 0 0 {name=MP3 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 250 0 1 {name=l25 lab=vdrv_hi}
C {lab_pin.sym} 540 280 0 0 {name=l26 lab=q}
C {lab_pin.sym} 580 310 0 1 {name=l27 lab=d3}
C {lab_pin.sym} 580 280 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 280 0 0 {name=MN3 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 250 0 1 {name=l29 lab=d3}
C {lab_pin.sym} 820 280 0 0 {name=l30 lab=q}
C {lab_pin.sym} 860 310 0 1 {name=l31 lab=vdrv_lo}
C {lab_pin.sym} 860 280 0 1 {name=l32 lab=vss}
C {capa.sym} 0 560 0 0 {name=Cw_d0 m=1 value=5f}
C {lab_pin.sym} 0 530 0 1 {name=l33 lab=d0}
C {lab_pin.sym} 0 590 0 1 {name=l34 lab=vss}
T {route to filter, estimate} 40 490 0 0 0.2 0.2 {}
C {capa.sym} 280 560 0 0 {name=Cw_d1 m=1 value=5f}
C {lab_pin.sym} 280 530 0 1 {name=l35 lab=d1}
C {lab_pin.sym} 280 590 0 1 {name=l36 lab=vss}
C {capa.sym} 560 560 0 0 {name=Cw_d2 m=1 value=5f}
C {lab_pin.sym} 560 530 0 1 {name=l37 lab=d2}
C {lab_pin.sym} 560 590 0 1 {name=l38 lab=vss}
C {capa.sym} 840 560 0 0 {name=Cw_d3 m=1 value=5f}
C {lab_pin.sym} 840 530 0 1 {name=l39 lab=d3}
C {lab_pin.sym} 840 590 0 1 {name=l40 lab=vss}
