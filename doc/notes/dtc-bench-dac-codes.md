# DAC codes in the DTC deck

## 1. Failure

The DTC deck drives the DAC's band and fine inputs through kit inverters supplied from the net vload, and the deck has no source on vload. Every code bit therefore sits at 0 V, and the DAC runs at one fixed code whatever band and fine code the bench finds for 28 MHz. The operating point of the code sweep shows vload at 1e-34 V and every band and fine input below 1e-33 V (dtc bench, ff, schematic).

## 2. Effect

The ring periods are taken at the right codes, because the DCO testbench has its own source on vload, so only the DTC side of each ratio is at the wrong current. A 1.89 V source on vload, at band 1 and fine code 438 (the code for 28 MHz at ff), moved the trim ends as the table shows (scratch transients at 27 °C, ff, schematic, 0.18 ns, reltol 1e-5).

| Point | vload without a source | vload at 1.89 V | Unit |
|---|---|---|---|
| gain 0, code 0 | 6.331 | 5.978 | ns |
| gain 0, code 31 | 7.777 | 7.321 | ns |
| gain 127, code 0 | 8.303 | 7.798 | ns |
| gain 127, code 31 | 10.303 | 9.661 | ns |
| full scale at gain 0, from code 31 | 2.985 | 2.773 | ns |
| full scale at gain 127, from code 31 | 4.129 | 3.846 | ns |

With the codes applied, the full scale at ff is about 7% shorter at both trim ends. The band for 28 MHz is 1 at ff, 9 at tt and 20 at ss (signoff sim, dtc bench, schematic), so the move is expected to be larger at tt and ss. Every DTC figure of the bench so far was taken at the fixed code. Because the ring's current follows the code for 28 MHz at each corner while the DTC's stayed at the fixed code, the fixed code is a candidate cause of the process spread that the note on process tracking describes.

## 3. Fix

The DTC deck now has its own source on vload at vdd, so the DAC runs at the band and fine code that the bench finds for 28 MHz. With it the DTC draws the ring's current for 28 MHz, its full scale at the reset gain grows to about 3.7 ns at every corner, and the trim needed for T_DCO/8 rises to 192, 196 and 200 against the 127 that the trim reaches. The table gives the rows before and after the source was added (dtc bench, single-corner runs, schematic).

| Row | tt before, after | ss before, after | ff before, after | Limit |
|---|---|---|---|---|
| dtc_inl (step) | 1.01, 0.927 | 1.13, 0.888 | 0.631, 0.659 | 0.15 |
| dtc_trim_room (%) | 35.7, -75.7 | -27.7, -71.4 | -49.9, -85.8 | at least 4 |
| dtc_trim_step (ps) | 12.2, 8.38 | 16.2, 8.19 | 8.83, 8.03 | 14 |
| dtc_tracking (%) | 1.84, 1.77 | 1.45, 0.96 | 2.25, 2.25 | 0.3 |

dtc_trim_room at tt, met before only because the DTC ran at the wrong current, is now missed with every other corner, and dtc_trim_step is now met at every corner. The trim range itself is widened with the DTC's regulated rail.
