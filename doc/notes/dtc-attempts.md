# Recorded attempts at the DTC rows

## 1. Rows

Four project rows of luzrc_dtc have not yet been met together. Their limits are given in the table.

| Row | Figure | Limit |
|---|---|---|
| dtc_inl | inl_step | at most 0.15 step |
| dtc_trim_room | trim_room_pct | at least 4% |
| dtc_trim_step | trim_step_ps | at most 14 ps |
| dtc_tracking | tracking_pct | at most 0.3% |

Every attempt below was measured with the dtc bench (signoff sim, schematic, no mismatch) at each corner named.

## 2. Attempt 1: replica of one ring stage

The cell is described in the DTC design note. The three replica stages share one starve bias, and the code units are 2.29 µm MIM squares with a gate pair each. The ring node then was a 10 µm MIM square. The figures are those of the design note.

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| inl_step | 1.01 | 1.13 | 0.63 | step |
| trim_needed | 45 | -35 | 165 | code |
| trim_room_pct | 35.7 | -27.6 | -44.6 | % |
| trim_step_ps | 12.18 | 16.20 | 8.82 | ps |
| tracking_pct | 0.77 | 0.58 | 1.05 | % |
| t_d0_ns | 9.17 | 10.61 | 8.18 | ns |
| power_uw | 45.0 | 41.2 | 50.9 | µW |

## 3. Attempt 2: quiet starve bias for the code stage

The starve gates of the code stage were taken from vbp and vbn through 100 kΩ res_high_po resistors and held by MOS capacitors of about 8 pF each (pMOS and nMOS 10/10, ten in parallel). The shaping and threshold stages kept the shared bias, and the units were left as in attempt 1. The ring node is now a 9.5 µm MIM square. The figures below come from the dtc bench (signoff sim, schematic) at tt, with the code stage held at gain 0 because the trim needed lies below the range.

| Figure | tt | Unit |
|---|---|---|
| band, fine code at 28 MHz and 27 °C | 10, 310 | |
| inl_step | 1.84 | step |
| dnl_step | 0.143 | step |
| mean step at code 0 to 8, at code 55 to 63 | 76.0, 63.2 | ps |
| trim_needed | -6.5 | code |
| trim_room_pct | -5.1 | % |
| trim_min_pct, trim_max_pct | 101.9, 138.8 | % |
| trim_step_ps | 13.83 | ps |
| tracking_pct | 0.65 | % |
| t_d0_ns | 8.96 | ns |
| power_uw | 47.2 | µW |
| halving_ok | 0 (trim_step_ps moved by 0.12 ps) | |
| CPU time of the run | 1346 | s |

The quiet bias made the bow worse and lengthened the full scale by about 16%, as the decoupling trial of the note on the bias kick did. The step at the low codes stayed at 76 ps while the step at the high codes fell from 67 ps to 63 ps, so the kick had partly offset a bow of another origin. The remaining suspect for the bow is the charge of the starve source nodes (vpb, vnb), which rest at the rails between edges and are discharged into the output at the start of every transition. That charge settles in a time of the order of the short ramps, so it shortens them more than the long ones. A cascoded starve source or a starve source node held near its running level between edges would address it. Attempt 2 was not kept, and the cell is back at attempt 1.

At ss the bench stopped in its trim-end run: at gain 127 and code 31 the target edge did not arrive inside the measured window (dtc bench, ss, schematic). The runs that finished give the full scale at gain 0 as 129.0% of T_DCO/8 at 27 °C (code 0 at 11.40 ns, code 31 at 14.19 ns, T_DCO 35.75 ns), against 101.9% at tt. The ratio between ss and tt is 1.27, as it was in attempt 1 (112.9% against 87.5%, a ratio of 1.29), so the kick is not the cause of the spread across corners either. The spread follows the capacitor and resistor corner and is still unexplained. The MIM width correction accounts for about 7% of it. ff was not run.

## 4. Open rows

After two attempts the rows dtc_inl, dtc_trim_room, dtc_trim_step and dtc_tracking are still missed, and the cell is at attempt 1. Neither attempt changed the units, so the MIM share of the spread across corners has not been removed. The next attempt should first measure the code stage's bow with the starve source nodes held near their running level, and should split the corner spread by running ss with typical resistors and high capacitors and with high resistors and typical capacitors. Attempt 1 has not been measured again on the present ring with its 9.5 µm node.
