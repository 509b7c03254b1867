# Ring held a latched common mode

## 1. Failure

With the keepers at a quarter of the stage inverter, the ring had a stable static state. Released from the latched pattern (stages 0 and 2 both outputs high, stages 1 and 3 both low), ph0 stayed at 1.8 V and ph5 at 0 V for the whole 0.5 µs transient (band 16, fine 512, tt, schematic, with the divider, selector and output buffer as loads). An operating point found by source stepping sat at the symmetric point and did start, so whether a part starts depended on its power-up history.

## 2. Cause

Every stage inverts the common mode, so the common-mode loop has four inversions and a latched solution exists. Only the cross-coupled keepers oppose it, because they tie each stage's two outputs apart, and at a quarter of the inverter they lost to the inverters that hold the latched pattern. The latched pattern sat between 0.3 and 0.4 of the inverter's width at tt.

## 3. Fix

The keepers are now three quarters of the stage inverter (pMOS 3 µm, nMOS 1.5 µm, L = 0.3 µm) in every stage. Released from the same latched pattern, the ring runs at full swing within 0.4 µs at tt, ss and ff (same bench). The stronger keepers slow the ring by about 6% at a fixed code, which the ring node capacitors take back.
