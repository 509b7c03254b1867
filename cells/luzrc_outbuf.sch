v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
luzrc_outbuf.sch    clock output buffer for 2 pF
----------------------------------------------------------------} -220 -420 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
T {taper} 120 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Ms1p W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=stage1}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {small: light load on ph0} 140 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Ms1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=stage1}
C {lab_pin.sym} 220 230 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l7 lab=in}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=vss}
T {2.4:1 p/n in every stage} 140 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=Ms2p W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 220 430 0 1 {name=l10 lab=stage2}
C {lab_pin.sym} 180 400 0 0 {name=l11 lab=stage1}
C {lab_pin.sym} 220 400 0 1 {name=l12 lab=vdd}
T {fan-out 2.4} 140 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=Ms2n W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l13 lab=stage2}
C {lab_pin.sym} 220 630 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l15 lab=stage1}
C {lab_pin.sym} 220 600 0 1 {name=l16 lab=vss}
T {fan-out 2.4} 140 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=Ms3p W=3.0 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 220 830 0 1 {name=l18 lab=stage3}
C {lab_pin.sym} 180 800 0 0 {name=l19 lab=stage2}
C {lab_pin.sym} 220 800 0 1 {name=l20 lab=vdd}
T {fan-out 2.5} 140 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=Ms3n W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l21 lab=stage3}
C {lab_pin.sym} 220 1030 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 180 1000 0 0 {name=l23 lab=stage2}
C {lab_pin.sym} 220 1000 0 1 {name=l24 lab=vss}
T {fan-out 2.5} 140 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=Ms4p W=5.0 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 220 1230 0 1 {name=l26 lab=out}
C {lab_pin.sym} 180 1200 0 0 {name=l27 lab=stage3}
C {lab_pin.sym} 220 1200 0 1 {name=l28 lab=vdd}
T {20 um: drives 2 pF} 140 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=Ms4n W=4.0 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l29 lab=out}
C {lab_pin.sym} 220 1430 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 180 1400 0 0 {name=l31 lab=stage3}
C {lab_pin.sym} 220 1400 0 1 {name=l32 lab=vss}
T {8 um: drives 2 pF} 140 1325 0 0 0.2 0.2 {}
T {estimated wire loads} -220 220 0 0 0.3 0.3 {}
C {capa.sym} -200 280 0 0 {name=Cw_stage1 m=1 value=1f}
C {lab_pin.sym} -200 250 0 1 {name=l33 lab=stage1}
C {lab_pin.sym} -200 310 0 1 {name=l34 lab=vss}
C {capa.sym} -120 280 0 0 {name=Cw_stage2 m=1 value=1f}
C {lab_pin.sym} -120 250 0 1 {name=l35 lab=stage2}
C {lab_pin.sym} -120 310 0 1 {name=l36 lab=vss}
C {capa.sym} -40 280 0 0 {name=Cw_stage3 m=1 value=3f}
C {lab_pin.sym} -40 250 0 1 {name=l37 lab=stage3}
C {lab_pin.sym} -40 310 0 1 {name=l38 lab=vss}
T {estimates, not extracted} -220 340 0 0 0.2 0.2 {}
