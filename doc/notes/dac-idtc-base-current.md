# DTC current followed the fine code

## 1. Failure

Midtc mirrored the DAC's sum node nt, which the fine DAC feeds through Mpo. Operating points at tt, 1.8 V, band 9 gave idtc 9.49 µA at fine code 0 and 10.51 µA at 1023 (10.8%), and band 10 raised it by another 3%. Between 1.71 V and 1.89 V the loop moves the fine code from 876 to 404, so the DTC's fixed delay moved by about 370 ps through its current alone.

## 2. Cause

idtc was taken after the base, band and fine currents had joined, so it followed every code that the loop changes.

## 3. Fix

Mpd (34 units of W 2, L 2) copies the bias input current ibias_dco 1:1 into its own nMOS diode Mnd (40 units of W 1, L 2, as the sum diode), and Midtc mirrors that diode. Neither the band switches nor the fine DAC reach it. Midtc was cut from 73 to 54 units so that the trim's middle meets T_DCO/8 at tt: at 57 units a code 0 to 63 chain at gain 64 gave a full scale 5.6% short of T_DCO/8.

Clean-clone sign-off run of 7cfb075 (DTC bench, schematic): idtc was 7.696, 6.864 and 8.861 µA at 27 °C at tt, ss and ff, and did not move in its printed digits (0.1 nA) over fine codes 0, the lock code and 1023 of the lock band and codes 0 and 1023 of the next band, at -40, 27 and 85 °C. The trim needed for T_DCO/8 was 67.6 of 127 at tt, -22.3 at ss and 193.2 at ff, so the trim's range no longer covers the process spread that the ring used to cancel.

## 4. Consequence

The DTC's full scale no longer follows the ring over process, temperature or frequency. Calibration locks A on a selector boundary up to 1.5% off the tracking frequency, so the logic now calibrates the gain at both boundaries either side of θ_A and interpolates in θ (doc/notes/rtl-gain-two-boundaries.md).
