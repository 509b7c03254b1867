# Effective crossings move with the supply on mismatch samples

## 1. Failure

On four mismatch samples at tt, the effective crossing moved by 8 ps to 150 ps (A) and 40 ps to 314 ps (B) between 1.71 V and 1.89 V, and A's and B's moves differed by 111 ps to 307 ps, against rows of 50 ps and 20 ps (front-end supply bench, tt, schematic). The drive swing moved by at most 0.12%, inside its 0.2% row.

## 2. Cause

Three parts add up, and only the first has been measured on its own:

- the drive rails' ripple, which moves the crossings by 76 ps (A) and 61 ps (B) against ideal rails without mismatch;
- the preamplifier's input capacitance, mostly Miller capacitance of the 32 µm pair, which loads the filter nodes by several percent of the filter capacitor and changes with the supply (the ideal-rail reference filters, loaded by identical preamplifiers, move by 123 ps (A) and 57 ps (B));
- the comparator offset, which becomes 1 ns to 2 ns of time at the filter's 3.6 mV/ns slope, and which the preamplifier's gain change of about 1% scales.

## 3. Still open

Each part needs its own fix: a lower rail impedance, a cascoded or smaller preamplifier input pair, and a gain that does not follow the bias cell's 1.2% current change. None has been made yet.

## 4. Later measurement

The parts were later measured one by one at tt without mismatch and on the same four samples (A against B over supply, piece by piece, sections 3 and 7). The preamplifier's load moved A's crossing by -123 ps and B's by -56 ps, the rail ripple both by about +90 ps, and on the mismatch samples the comparators' own supply moves (+29 ps to +148 ps on A, -37 ps to -263 ps on B) set the three rows.
