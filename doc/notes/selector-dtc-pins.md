# Selector bench left with the DTC's old pins

## 1. Failure

In the clean-clone sign-off run of efe25bc every selector row gave no value at every corner: ngspice stopped on too few parameters for luzrc_dtc in benches/selector.sp. The deck still instanced the DTC with its 7-bit gain and its supply on vdd after the cell took a 9-bit gain and its rail pin vdtc.

## 2. Fix

The deck's DTC, a load on the selector's edge, now has the 9-bit pin list at mid-range gain (256) and code 32, on a bench source at the regulator's level (1.61 V) beside the deck's other ideal rails. The selector bench was run again at tt from the working tree (signoff sim, schematic).
