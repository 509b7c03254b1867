# Gain drift with temperature left to one calibration

At a frozen trim the DTC's full scale over T_DCO/8 moves by up to 0.81% from -40 °C to 85 °C (DTC bench, schematic, in the note on the DTC on a replica of one ring stage), against ±0.3%. The logic calibrated the gain once at start-up and held it, so a part started at one end of the range would carry about 0.8% of full-scale error at the other, about 36 ps at every selector boundary that θ_A or φ_B crosses.

The gain in use now adds a drift term to the line of the two boundary results: DTC_GAIN_SLOPE (signed Q2.14 gain codes per code of φ̄_B, written at trim) times the move of φ̄_B since the results were set, held in DTC_GAIN_B. The line and the drift are summed with 14 fraction bits and rounded once, halves up, then limited to 0 to 511. The register map gives the trim procedure for the slope, which takes out the share of the line that already follows θ_A.

In tb_gain_drift (Icarus, RTL, behavioural decision model) a slope of +0.375 moved the gain from 221 to 236 and 206 with φ̄_B 40 codes above and below the calibration reading, a slope of −0.375 gave 236 below it, and a slope of +1.5 reached 511 and 0. A planted bug with the sign of the reading's move reversed made the same testbench report 11 failures.

The 16 by 15 bit multiplier and the wider sum grew the Yosys synthesis of luzrc_logic from 9,206 to 11,142 cells.
