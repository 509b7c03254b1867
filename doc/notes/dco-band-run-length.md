# Band bench run length

## 1. Failure

In the clean-clone sign-off run of ae83aa6 the band bench took 745, 587 and 941 CPU seconds at tt, ss and ff (schematic), and its 24 carry samples another 372 s at tt, against a budget of 600 s a corner with the samples.

## 2. Cause

Nearly all of the time went into ring runs at a step that the 0.18 ns cap sets (about 6 points a ns), so the cost follows the simulated time. Each run counted one period after three settling ones but ran for 50 ns plus five periods at 88 % of the expected frequency, about 250 ns where the counted rise comes near 143 ns. The last counted rise came 3.94 to 4.03 periods after release at every sign-off corner in that run. The probe sat at the mid-scale code nearest the tt current for 28 MHz, so at ss and ff it ran near 24.7 MHz and 33.1 MHz, and a separate run at 27 °C near 28 MHz followed. Both target runs were repeated at 0.09 ns, although one end set inside_pct, overlap_pct and hold_margin_pct at every corner.

## 3. Fix

The bench now works as follows.

- Each ring run ends a quarter period after the counted rise, with its periods taken at 93 % of the expected frequency, and the probe's at 21 MHz.
- The probe sits at the table code in the middle half whose current lies nearest the 28 MHz current at 27 °C of its process (5.34 µA at tt, 6.35 µA at ss and 4.52 µA at ff). It then lies within 1.5 % of 28 MHz and serves as the 27 °C run. Any other process starts from the tt current, and a probe further from 28 MHz is followed by a 27 °C run as before.
- The half-step repeat runs only at each end that sets a margin figure. fine_step_ppm follows the slope of its curve, which a shift of the curve does not change.
- The step check adds 61 ppm to each halving shift, because reltol 1e-4 moved the home run by -39 ppm, +28 ppm and -61 ppm at tt, ss and ff against the default tolerance.
- Ring runs and operating points use KLU, which gave the same frequency to ten digits at ff and the same currents to 1e-10 on a carry sample at tt, at 14 % to 17 % less CPU.

## 4. Result

The figures of the band bench (signoff sim at each corner, schematic) are compared with the sign-off run of ae83aa6 in the table below. The home run now sits at the probe's table code, so the carries come from band 10 instead of 9 at tt and from band 19 instead of 20 at ss, and the drift and dco_power_mw figures move with the home code.

| Figure             | tt, ae83aa6   | tt, present   | ss, ae83aa6   | ss, present   | ff, ae83aa6   | ff, present   |
|--------------------|---------------|---------------|---------------|---------------|---------------|---------------|
| inside_pct         | 3.6142        | 3.6142        | 3.7422        | 3.7428        | 3.4087        | 3.4089        |
| overlap_pct        | 68.799        | 68.799        | 75.627        | 75.623        | 58.786        | 58.782        |
| hold_margin_pct    | 1.0611        | 1.0611        | 2.0054        | 2.0029        | 1.7057        | 1.7052        |
| fine_step_ppm      | 82.53, 83.80  | 82.53, 83.80  | 74.48, 78.81  | 74.46, 78.82  | 84.63, 86.35  | 84.63, 86.35  |
| carry_dnl_min      | -0.0244       | -0.0250       | -0.0332       | -0.0326       | -0.0179       | -0.0179       |
| step_share         | 0.0075        | 0.0132        | 0.0039        | 0.0062        | 0.0029        | 0.0067        |
| home_mhz           | 27.99677      | 27.85065      | 27.88280      | 27.92352      | 27.94194      | 28.20103      |

The 24 carry samples at tt gave the same carry_dnl_min as in ae83aa6 to four digits on 23 samples, and -0.1308 against -0.1329 on sample 20. The worst stays -0.288 on sample 12.

The CPU time of each part of the same runs is given below. Both machines were shared with other simulations, and an identical run can take half as long again at one time as at another.

| Part                    | tt, ae83aa6 | tt, present | ss, ae83aa6 | ss, present | ff, ae83aa6 | ff, present |
|-------------------------|-------------|-------------|-------------|-------------|-------------|-------------|
| Operating points        | 29.7 s      | 19.7 s      | 42.6 s      | 18.6 s      | 54.3 s      | 36.7 s      |
| Probe                   | 85.4 s      | 27.7 s      | 74.7 s      | 21.3 s      | 80.5 s      | 30.1 s      |
| Ring runs               | 464.2 s     | 156.5 s     | 318.9 s     | 105.0 s     | 613.7 s     | 221.1 s     |
| Half-step runs          | 166.1 s     | 38.7 s      | 150.2 s     | 54.7 s      | 192.6 s     | 56.5 s      |
| Whole bench             | 745.4 s     | 242.7 s     | 586.5 s     | 199.7 s     | 941.0 s     | 344.4 s     |
| Carry samples           | 372.4 s     | 187.7 s     |             |             |             |             |

The ring runs count six points at every corner, because the probe served as the 27 °C run. One end set every margin figure at tt and ff, and both ends at ss.
