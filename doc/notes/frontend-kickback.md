# Sampler kickback into the filters

## 1. Design

Each filter drives its preamplifier (luzrc_zcd), and the preamplifier drives the StrongARM sampler (luzrc_sampler) that the target edge clocks. The preamplifier is the only path from the sampler back to the filter nodes. At the clock edge the sampler pulls its precharged internal nodes down, which kicks both preamplifier outputs, and the gate-drain capacitance of the preamplifier's input pair carries part of that step onto the filter nodes. The preamplifier has no isolation for this yet.

## 2. Method

The front-end bench runs the whole front end three times at its corner's supply and temperature, with a 0 V source between each filter node and its preamplifier input. In the far run the target edge comes after both crossings. In the two near runs it lands 1 ns ahead of filter A's or filter B's zero crossing, as read from the far run. The runs are identical up to the edge, so the difference of a filter's crossing between a near run and the far run is the move that one edge causes. The difference of the source currents, summed from 0.5 ns before the edge to the crossing, is the charge into each filter node.

In lock the edge lands within about 0.4 ns after the crossing. The lead of 1 ns is longer than the longest decision time (0.65 ns at ss), so the crossing sees the whole kick. The kick is measured in the second drive cycle, and each run is repeated at half the step for the front-end step check.

## 3. Results

The following table gives the figures of the front-end bench (schematic, commit 3c1974d). Every move shifts the crossing to an earlier time, and each charge is the larger of the two node charges of a filter.

| Figure               | tt    | ss    | ff     | Row      |
|----------------------|-------|-------|--------|----------|
| kickback_a_ps        | 9.97  | 1.54  | 13.70  | max 5    |
| kickback_b_ps        | 6.40  | 0.23  | 10.37  | max 5    |
| A, half step         | 9.60  | 1.70  | 13.54  |          |
| B, half step         | 6.64  | 0.41  | 10.56  |          |
| kickback_charge_a_fc | 0.369 | 0.377 | 0.282  |          |
| kickback_charge_b_fc | 0.260 | 0.363 | 0.031  |          |

Both rows are missed at tt and ff. The three runs take 126 CPU s at tt with the bench running alone, and 149 s at ss and 133 s at ff with two benches sharing the machine. Taking the far case from the nominal runs of the whole front end, which carry the reference filters and no 0 V sources, would save the far run, but it raised the change on halving the step of B's move from 0.24 ps to 0.70 ps at tt (front-end bench, tt, schematic), enough to fail the step check once the move is near 1 ps, so the bench keeps its own far run.

## 4. Cause

At tt the clock edge lifts both outputs of filter A's preamplifier by about 40 mV in common mode, and 0.37 fC reaches each filter node. Only 0.002 fC of it is differential, which would move the crossing by less than a picosecond, yet the crossing moves by 10 ps (31 µV at 3.1 mV/ns). The common-mode charge drains through the filter capacitors into the drivers, and the two Q-phase driver outputs, one pulled up and one pulled down, moved by 20 µV and 59 µV, so part of the charge turns differential (scratch runs of the bench's far and near decks with the driver nodes written, tt, schematic).

## 5. Isolation tried

A cascode on the preamplifier's input pair (nfet_01v8_lvt, 32/0.15, four fingers, gates on the output common mode) removed the kick. It failed other rows, so it was not kept. The following table gives the figures of each variant (front-end, comparator and preamp benches at tt, and scratch runs of the kick and delay decks, schematic).

| Figure                     | Without cascode | Cascode       | Cascode, 12 µm loads |
|----------------------------|-----------------|---------------|----------------------|
| kickback_a_ps, tt and ff   | 9.97, 13.70     | 0.66, 0.19    |                      |
| kickback_b_ps, tt and ff   | 6.40, 10.37     | 0.61, 0.22    |                      |
| kickback_charge_a_fc, tt   | 0.369           | 0.009         |                      |
| comparator delay at 27 °C  | 0.258 ns        | 0.658 ns      | 0.289 ns             |
| eff_curvature_a_ps         | 7.56            | 25.74         | 2.54                 |
| preamp_tail_v at -40 °C    | 0.318 V         |               | 0.276 V              |
| preamp_gain_shift_pct      | 0.95 to 0.97    |               | 2.71 to 2.73         |

The cascode takes the input pair's output resistance off the outputs, so the output pole and the comparator delay grow, and effective_offset and effective_curvature were missed. Shorter load resistors restored the delay, but the gain is then set by the poly loads and follows the bias current over supply, so preamp_gain_shift was missed. The cascode also lowers the pair's drain voltage, and the tail fell by 42 mV, which leaves no room for the 0.2 V row at ss.

## 6. Integration

The kick runs use the front end's setting, trtol 3 and reltol 1e-4 at 0.18 ns. Halving the step moved the figures by at most 0.37 ps at tt, 0.17 ps at ss and 0.19 ps at ff. At tt the moves lay within 0.31 ps of a run at trtol 1 and reltol 1e-5 (9.75 ps and 6.71 ps), within 0.16 ps of the same runs in the third drive cycle, and the 0 V sources moved the far crossings by 0.12 ps (scratch runs, tt, schematic). These are small against the 5 ps rows and the misses.

With filter A at 77 kΩ and 2.3 pF (A against B over supply, piece by piece, section 6), A's kick at ss fell to about 1.2 ps at 0.18 ns against 1.69 ps at half the step, which failed frontend_step (ratio 1.29, front-end bench, ss, schematic). The kick runs now use the delay search's setting, trtol 1 and reltol 1e-5, which gave 1.69 ps and 1.67 ps at ss (ratio 0.05) and 13.86 ps and 13.85 ps at ff, for 27 to 32 CPU s a run against 23 s before.
