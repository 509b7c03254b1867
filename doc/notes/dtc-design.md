# luzrc_dtc, DTC on a replica of one ring stage

## 1. Design

The DTC delays the rising edge from the phase selector by t_d0 + (code + cal)·Δ, where 64·Δ is meant to equal one selector step (T_DCO/8). The delay is made by a replica of one starved stage of luzrc_ring at four times its size, so that its full scale follows the ring period over process, supply and temperature as a ratio of capacitances. Three replica stages are placed in a row:

- The shaping stage is driven by the buffered edge and its complement and loads each output with four times a ring node (four 10 µm MIM squares and four phase-buffer inputs). Its outputs are ring-shaped edges.
- The code stage is the measured stage. Its outputs cp and ramp each carry half a ring node fixed, plus the code units. On the measured edge cp rises and ramp falls, so both transitions of a ring stage are made, with the latch between them.
- The threshold stage takes cp and ramp as a ring stage takes its inputs, so the code stage is judged at the ring's own inverter threshold. Its output dp drives a copy of the ring's phase buffer, which drives target.

Each code unit is a 64th of four ring nodes, built of the ring node's own kinds: a 2.29 µm MIM square whose bottom plate is switched by the unit's bit, and a gate pair (pMOS 4/0.3, nMOS 2/0.3) whose channels are driven to vdtc and vss when the unit is on and to the opposite rails when it is off. The code bits switch 1 to 32 units on each side, and cal switches one more unit. On the ramp side an on unit's plate is held at vdtc through a pMOS (4/0.15) gated by the inverted bit, and an off unit's plate floats near vdtc, so the falling ramp never drives it below vss. On the cp side an on unit's plate is held at vss through an nMOS (2/0.15). A ramp-side plate switched to vss remembered the previous cycle's code (see the note on the code memory). The mix of MIM and gate capacitance sets the temperature coefficient of the full scale (see the note on the unit temperature coefficient).

The idtc pin is the drain of a pMOS diode of W/L 1/2 units. 231 units are always on, and gain8 to gain0 add 256 to 1 units through drain-side switches. A copy of 240 units feeds the replica bias, a vbn diode and a copy of the ring's ictl diode. idtc comes from the bias input current through its own mirror in luzrc_dac, so neither the band nor the fine code moves it (see the note on the DTC current). The replica's starve current therefore no longer follows the ring's, and the gain trim takes up the process spread. The full scale rises with the gain code.

Every device of the cell sits on vdtc, the regulated rail from luzrc_ldo (about 1.60 V), so that the fixed delay does not follow the supply. The inputs come from kit inverters on vdd and reach only gates, so a high level above vdtc turns the pMOS off harder and needs no level shifter. The target output swings to vdtc.

The gain trim is sized on the full scale measured at 27 °C on an ideal 1.60 V rail (DTC decks of 4 edges, reltol 1e-6, 0.18 ns, schematic). Over the gain code the full scale follows FS = α + β·(N + g)/M, where N and M are the diode and copy unit counts, and α is about a quarter of the full scale at every corner. The table gives the fit on the first trim (N = 262, M = 179).

| Corner | α | β | (N + g)/M for FS = T_DCO/8 | Unit |
|---|---|---|---|---|
| tt | 21.1 | 43.6 | 1.81 | % of T_DCO/8 |
| ss | 26.2 | 56.5 | 1.31 | % of T_DCO/8 |
| ff | 17.3 | 33.0 | 2.51 | % of T_DCO/8 |

With N = 231 and M = 240 the needed code at ss and ff lies about 20% of its own value inside the range ends, which leaves room for the drift over temperature and for the rail, and the trim step at ss is about 10.3 ps. A second design check on the ideal rail gave the needed gain as 82.5 at ss and 379 at ff.

## 2. Ports

The port order of the subcircuit is given in the table.

| Port | Direction | Function |
|---|---|---|
| edge | input | selector edge, full swing, about 18 ns high. Its rising edge is delayed |
| code5 to code0 | input | delay code, MSB first |
| cal | input | adds one unit, the 64th step used by the gain calibration |
| gain8 to gain0 | input | full-scale trim, MSB first. The full scale rises with the code |
| idtc | current input | copy of the bias input current from luzrc_dac, sunk from the cell's pMOS diode, 7.7 µA at tt and 27 °C |
| target | output | delayed rising edge into both sampler clocks. It falls after edge falls |
| vdtc, vss | supply | vdtc from luzrc_ldo, about 1.60 V |

The code, cal and gain inputs must be static while edge is high. The loop changes code and cal at 180° of the drive cycle. The net ramp is the falling output of the code stage, which the loop bench probes.

## 3. Performance

The figures below come from benches/dtc.py (signoff sim, dtc bench, schematic) at each corner. The bench finds the band and fine codes that give 28 MHz at 27 °C with the real bias and DAC, loads ictl with the ring's diode and target with 40 fF, and measures T_DCO with the ring at those codes at -40, 27 and 85 °C. The DTC runs on vdtc from luzrc_ldo, which is fed from the bias cell's vref with en at vdd, and the DTC's current is read through a sense source between the two. Every point is timed as the loop drives the DTC: a chain of edges one drive cycle (1.1429 µs) apart, the code changed at 180° of each cycle, and the first two edges after the operating point never read. The code sweep times each code after one half the range away, as A follows B, and the calibration unit after code 0. The trim is the gain code whose full scale equals T_DCO/8 at 27 °C, found on the line through gain 0 and gain 192 (see the note on the trim range), and frozen at the other temperatures. The fixed delay is timed at code 0 and the frozen trim at 1.71 V and 1.89 V, the regulator fed from the bias cell at the same supply, at the corner's own temperature and, in the ss run, also at -40 °C. The ring runs use a 0.18 ns maximum step. The DTC chains use reltol 1e-6 and a step held to 0.18 ns by breakpoints from 0.5 ns before each edge to the end of its window, with up to 5 ns in the idle rest of the cycle, and the chains and ring periods that set each figure are repeated at half of both. The DAC's code inputs in the DTC deck are unpowered, so the DTC side of every figure is at one fixed DAC code (see the note on the DAC codes in the DTC deck).

The figures of the present cell are given in the table below.

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| band, fine code at 28 MHz and 27 °C | 9, 636 | 20, 567 | 1, 438 | |
| idtc at 27 °C (at -40 °C and 85 °C) | 7.493 (7.685, 7.253) | 6.776 (6.914, 6.564) | 8.527 (8.765, 8.264) | µA |
| idtc_move_pct (fine 0 to 1023, band step) | 0 | 0 | 0 | % |
| step_ps (mean Δ at the trim) | 69.39 | 68.89 | 69.80 | ps |
| fullscale_ns | 4.441 | 4.409 | 4.467 | ns |
| inl_step | 0.214 | 0.244 | 0.157 | step |
| dnl_step | 0.034 | 0.044 | 0.025 | step |
| cal_step (at code 63, after code 0) | 0.99 | 0.98 | 0.99 | step |
| trim_needed (gain code at 27 °C) | 198.8 | 78.1 | 372.5 | code |
| trim_room_pct | 38.6 | 15.3 | 24.9 | % |
| trim_min_pct, trim_max_pct (gain 0 and 511 over T_DCO/8) | 64.5, 155.7 | 81.7, 201.5 | 50.3, 118.5 | % |
| trim_step_ps | 8.27 | 11.02 | 5.96 | ps |
| tracking_pct | 0.86 | 1.08 | 1.99 | % |
| full scale over T_DCO/8 at -40 °C and 85 °C, against 27 °C | -0.42, +0.86 | +1.08, -0.83 | -1.59, +1.99 | % |
| memory_ps (31 and 32 alternated, 0 and 63 alternated) | 3.20 | 1.72 | 3.59 | ps |
| first_edge_ps | 0.021 | 0.15 | 0.15 | ps |
| supply_delay_ps (at the corner; at -40 °C in the ss run) | 158.3 | 137.3; 241.9 | 217.8 | ps |
| t_d0_ns | 9.29 | 9.18 | 9.33 | ns |
| latest_ns (code 63 with cal) | 13.73 | 13.59 | 13.80 | ns |
| power_uw (two drive cycles, DTC alone) | 43.9 | 45.1 | 44.6 | µW |
| CPU time of the run | 1499 | 1608 | 1665 | s |

The trim ends are read at code 31, so that code 63 at a trim end cannot fall after edge falls, and the trim step is the mean over the 8 codes above the trim, because one code's change lies within the simulator's noise at the halved step. Halving the step moved every figure by less than a tenth of its distance to its limit, except the INL at ff, which lies 0.0066 step beyond its limit and moved by 0.0007 step, so dtc_halving fails there. The INL's halving repeat times the worst code and both ends each after the two codes before it in the sweep, at both steps, because a chain that starts two edges earlier lies up to 2 ps from the same code late in the sweep.

The target output swings to vdtc and clocks the samplers on vdd. In operating points of one sampler reset pMOS (0.5/0.15) and tail nMOS (2/0.15) with their gates at 1.60 V (hand-run deck, ss and ff, -40 °C and 85 °C, 1.71 V and 1.89 V), the reset pMOS passed at most 85 nA (ff, 85 °C, 1.89 V) against 93 µA when on, and the tail carried 71% to 86% of its current at a full-swing gate.

## 4. Open points

The INL on the 1.60 V rail is 0.16 to 0.24 step, a smooth bow (see the note on the INL on the regulated rail). The fixed delay still moves by 137 to 242 ps between 1.71 V and 1.89 V, because idtc follows the supply (see the note on the fixed delay against the supply). Full scale over T_DCO/8 moves by up to 1.99% (ff) from -40 °C to 85 °C at a frozen trim against ±0.3%, so the gain must be calibrated at both trim temperatures and interpolated by the B reading. The bench takes about three times its CPU budget (see the note on the bench cost). The figures are from a schematic without mismatch.
