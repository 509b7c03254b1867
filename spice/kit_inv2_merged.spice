* ==============================================================================
* kit_inv2_merged.spice     kit inverter with its equal pairs merged
* ==============================================================================
* The kit's sky130_fd_sc_hd__inv_2 holds two equal nFETs and two equal pFETs
* in parallel. Here each pair is one instance of m=2, the same devices at
* half the instance count, for the decks that hold many of them.
.subckt kit_inv2_merged A VGND VNB VPB VPWR Y
Xn Y A VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 mult=2 m=2
Xp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15 mult=2 m=2
.ends
