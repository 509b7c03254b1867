# DTC gain trim range

## 1. Failure

The 7-bit gain trim did not reach the corners. In the clean-clone sign-off run of 7cfb075 the trim needed at 27 °C was gain 67.6 at tt, -22.3 at ss and 193.2 at ff against a range of 0 to 127, so dtc_trim_room was 43.9%, -17.6% and -59.4%. The trim spanned 83.3% to 114.7% of T_DCO/8 at tt, 107.2% to 148.0% at ss and 63.9% to 87.6% at ff (DTC bench, schematic, on vdd).

## 2. Cause

idtc is mirrored from the bias reference's base current, so the full scale no longer follows the ring over process. The full scale at a fixed gain code is 1.68 times longer at ss than at ff, while the trim covered a ratio of 1.38 from gain 0 to gain 127.

## 3. Fix

The trim has 9 bits (gain8 to gain0, 1 to 256 units on a diode of 231 units) and the copy to the replica has 240 units. The full scale over the gain code was fitted on decks of four edges at 27 °C on an ideal 1.60 V rail (codes 0 and 31, reltol 1e-6, 0.18 ns, schematic). It follows FS = α + β·(N + g)/M, with N and M the diode and copy unit counts. The fit on the first trim (N = 262, M = 179, gains 0 and 200) predicted the full scale of a second trial (N = 348, M = 302) within 0.2% of T_DCO/8 at ss and ff.

The needed (N + g)/M is 1.31 at ss, 1.81 at tt and 2.51 at ff. N and M were chosen so that the needed code lies about 20% of its own value inside either end, which leaves room for the rail and the drift over temperature, while the trim step at ss stays near 10 ps. On the ideal rail the chosen trim gave the figures below.

| Corner | Full scale at gain 0 | Full scale at gain 128 | Needed gain | Trim step | Unit |
|---|---|---|---|---|---|
| ss | 80.98 | 110.50 | 82.5 | 10.3 | %, %, code, ps |
| ff | 49.41 | 66.51 | 378.7 | 6.0 | %, %, code, ps |

At the top of the range the delay at ss outlasts the selector edge (about 17.9 ns high), so the target never rises: with the first trim the ss deck at gain 200 and code 31 gave no target edge. The bench therefore reads the trim line at gain 0 and gain 192 and extends it over the range. The line is straight in the gain code, because the full scale is linear in N + g.

The figures with the regulator in the deck are in the DTC design note.
