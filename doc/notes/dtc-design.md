# luzrc_dtc, DTC on a replica of one ring stage

## 1. Design

The DTC delays the rising edge from the phase selector by t_d0 + (code + cal)·Δ, where 64·Δ is meant to equal one selector step (T_DCO/8). The delay is made by a replica of one starved stage of luzrc_ring at four times its size, so that its full scale follows the ring period over process, supply and temperature as a ratio of capacitances. Three replica stages are placed in a row:

- The shaping stage is driven by the buffered edge and its complement and loads each output with four times a ring node (four 10 µm MIM squares and four phase-buffer inputs). Its outputs are ring-shaped edges.
- The code stage is the measured stage. Its outputs cp and ramp each carry half a ring node fixed, plus the code units. On the measured edge cp rises and ramp falls, so both transitions of a ring stage are made, with the latch between them.
- The threshold stage takes cp and ramp as a ring stage takes its inputs, so the code stage is judged at the ring's own inverter threshold. Its output dp drives a copy of the ring's phase buffer, which drives target.

Each code unit is a 64th of four ring nodes, built of the ring node's own kinds: a 2.29 µm MIM square whose bottom plate is switched by the unit's bit, and a gate pair (pMOS 4/0.3, nMOS 2/0.3) whose channels are driven to vdd and vss when the unit is on and to the opposite rails when it is off. The code bits switch 1 to 32 units on each side, and cal switches one more unit. On the ramp side an on unit's plate is held at vdd through a pMOS (4/0.15) gated by the inverted bit, and an off unit's plate floats near vdd, so the falling ramp never drives it below vss. On the cp side an on unit's plate is held at vss through an nMOS (2/0.15). A ramp-side plate switched to vss remembered the previous cycle's code (see the note on the code memory). The mix of MIM and gate capacitance sets the temperature coefficient of the full scale (see the note on the unit temperature coefficient).

The idtc pin is the drain of a pMOS diode of W/L 1/2 units. 262 units are always on, and gain6 to gain0 add 64 to 1 units through drain-side switches. A copy of 179 units feeds the replica bias, a vbn diode and a copy of the ring's ictl diode, each at the ring's current density. idtc comes from the bias input current through its own mirror in luzrc_dac, so neither the band nor the fine code moves it (see the note on the DTC current). The replica's starve current therefore no longer follows the ring's, and the gain trim takes up the process spread. The full scale rises with the gain code.

## 2. Ports

The port order of the subcircuit is given in the table.

| Port | Direction | Function |
|---|---|---|
| edge | input | selector edge, full swing, about 18 ns high. Its rising edge is delayed |
| code5 to code0 | input | delay code, MSB first |
| cal | input | adds one unit, the 64th step used by the gain calibration |
| gain6 to gain0 | input | full-scale trim, MSB first. The full scale rises with the code |
| idtc | current input | copy of the bias input current from luzrc_dac, sunk from the cell's pMOS diode, 7.7 µA at tt and 27 °C |
| target | output | delayed rising edge into both sampler clocks. It falls after edge falls |
| vdd, vss | supply | |

The code, cal and gain inputs must be static while edge is high. The loop changes code and cal at 180° of the drive cycle. The net ramp is the falling output of the code stage, which the loop bench probes.

## 3. Performance

The figures below come from benches/dtc.py (signoff sim, dtc bench, schematic) at each corner. The bench finds the band and fine codes that give 28 MHz at 27 °C with the real bias and DAC, loads ictl with the ring's diode and target with 40 fF, and measures T_DCO with the ring at those codes at -40, 27 and 85 °C. Every point is timed as the loop drives the DTC: a chain of edges one drive cycle (1.1429 µs) apart, the code changed at 180° of each cycle, and the first two edges after the operating point never read. The code sweep times each code after one half the range away, as A follows B, and the calibration unit after code 0. The trim is the gain code whose full scale equals T_DCO/8 at 27 °C, found on the line through gain 0 and gain 127, and frozen at the other temperatures. Where the needed code lies outside the range, the trim is held at the nearer end. The ring runs use a 0.18 ns maximum step. The DTC chains use reltol 1e-6 and a step held to 0.18 ns by breakpoints from 0.5 ns before each edge to the end of its window, with up to 5 ns in the idle rest of the cycle, and the chains and ring periods that set each figure are repeated at half of both. The DAC's code inputs in the DTC deck are unpowered, so the DTC side of every figure is at one fixed DAC code (see the note on the DAC codes in the DTC deck).

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| band, fine code at 28 MHz and 27 °C | 11, 277 | 22, 470 | 1, 628 | |
| step_ps (mean Δ at the trim) | 67.97 | 76.17 | 62.42 | ps |
| fullscale_ns | 4.350 | 4.875 | 3.995 | ns |
| inl_step | 1.01 | 1.13 | 0.63 | step |
| dnl_step | 0.083 | 0.087 | 0.069 | step |
| cal_step (at code 63) | 0.96 | 0.95 | 0.99 | step |
| trim_needed (gain code at 27 °C) | 45 | -35 | 165 | code |
| trim_room_pct | 35.7 | -27.6 | -44.6 | % |
| trim_min_pct, trim_max_pct (gain 0 and 127 over T_DCO/8) | 87.5, 122.6 | 112.9, 159.6 | 66.7, 92.3 | % |
| trim_step_ps | 12.18 | 16.20 | 8.82 | ps |
| tracking_pct | 0.77 | 0.58 | 1.05 | % |
| full scale over T_DCO/8 at -40 °C and 85 °C, against 27 °C | -0.77, -0.41 | -0.58, +0.22 | -0.58, -1.05 | % |
| t_d0_ns | 9.17 | 10.61 | 8.18 | ns |
| latest_ns (code 63 with cal) | 13.52 | 15.48 | 12.17 | ns |
| power_uw (at 875 kHz, idtc included) | 45.0 | 41.2 | 50.9 | µW |
| CPU time of the run | 424 | 438 | 437 | s |

The trim ends are read at code 31, so that code 63 at a trim end cannot fall after edge falls, and the trim step is the mean over the 8 codes above the trim, because one code's change lies within the simulator's noise at the halved step. Because the code sweep bows, the full scale read from code 31 is about 3% long, so the trim found on that line leaves the full scale at 97% of T_DCO/8 at tt (4.350 ns against 4.471 ns). Halving the step moved the tracking figure at ss by 0.03%, beyond a tenth of its distance to the limit.

Of the 45.0 µW at tt, 18 µW is idtc itself and 20 µW the replica bias. The transitions cost about 6 µW at 875 kHz.

## 4. Open points

The DTC is not yet ratiometric across process: the trim needed lies far outside the range at ss and ff (see the note on process tracking). The code sweep bows, with a step of 76 ps at code 0 falling to 67 ps at code 63 at tt, so the INL is about 1 step against 0.15 (see the note on the bias kick). Full scale over T_DCO/8 moves by up to 0.8% at tt, 0.6% at ss and 1.05% at ff from -40 °C to 85 °C against ±0.3%, so the gain must be calibrated at both trim temperatures and interpolated by the B reading. The figures are from a schematic without mismatch.

The ring node is now a 9.5 µm MIM square, while the shaping stage's loads and the code stage's fixed half node are still 10 µm squares, so the figures above, taken with the 10 µm ring node, must be measured again on the present ring. A quiet starve bias for the code stage was tried and not kept, because it worsened the INL (see the note on the recorded DTC attempts).
