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

The figures below come from the clean-clone sign-off run of 7cfb075.

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| band, fine code at 28 MHz and 27 °C | 9, 636 | 20, 567 | 1, 438 | |
| idtc at 27 °C (at -40 °C and 85 °C) | 7.696 (7.920, 7.428) | 6.864 (7.010, 6.644) | 8.861 (9.164, 8.543) | µA |
| idtc_move_pct (fine 0 to 1023, band step) | 0 | 0 | 0 | % |
| step_ps (mean Δ at the trim) | 69.77 | 74.32 | 60.21 | ps |
| fullscale_ns | 4.465 | 4.756 | 3.854 | ns |
| inl_step | 0.121 | 0.219 | 0.058 | step |
| dnl_step | 0.024 | 0.029 | 0.013 | step |
| cal_step (at code 63, after code 0) | 0.99 | 0.99 | 1.00 | step |
| trim_needed (gain code at 27 °C) | 67.6 | -22.3 | 193.2 | code |
| trim_room_pct | 43.9 | -17.6 | -59.4 | % |
| trim_min_pct, trim_max_pct (gain 0 and 127 over T_DCO/8) | 83.3, 114.7 | 107.2, 148.0 | 63.9, 87.6 | % |
| trim_step_ps | 11.06 | 14.74 | 8.36 | ps |
| tracking_pct | 0.81 | 0.78 | 0.75 | % |
| full scale over T_DCO/8 at -40 °C and 85 °C, against 27 °C | -0.81, -0.42 | -0.78, -0.33 | -0.56, -0.75 | % |
| memory_ps (31 and 32 alternated, 0 and 63 alternated) | 2.79 | 2.78 | 2.27 | ps |
| first_edge_ps | 0.008 | 0.010 | 0.103 | ps |
| t_d0_ns | 8.53 | 9.37 | 7.23 | ns |
| latest_ns (code 63 with cal) | 12.99 | 14.12 | 11.09 | ns |
| power_uw (two drive cycles, idtc included) | 47.5 | 44.7 | 54.2 | µW |
| CPU time of the run | 1350 | 1457 | 1344 | s |

The trim ends are read at code 31, so that code 63 at a trim end cannot fall after edge falls, and the trim step is the mean over the 8 codes above the trim, because one code's change lies within the simulator's noise at the halved step. At ss and ff the trim needed lies outside the range, so the frozen trim is held at 0 and at 119 (the top less the 8 codes of the trim step). Halving the step moved every figure by less than a tenth of its distance to its limit at every corner. The INL's halving repeat times the worst code and both ends each after the two codes before it in the sweep, at both steps, because a chain that starts two edges earlier lies up to 2 ps from the same code late in the sweep at tt (code 34 after codes 33 and 2: 10907.78 ps against 10909.80 ps).

## 4. Open points

The trim does not reach the corners: with idtc from the bias input current the trim needed is -22 at ss and 193 at ff against 0 to 127, so the trim's range must widen, and the step per gain code reaches 14.7 ps at ss. The INL is 0.22 step at ss, worst at code 32 (the largest carry). Full scale over T_DCO/8 moves by up to 0.81% from -40 °C to 85 °C at a frozen trim against ±0.3%, so the gain must be calibrated at both trim temperatures and interpolated by the B reading. An edge whose code alternates with another lies up to 2.8 ps from the same code held (see the note on the code memory). The figures are from a schematic without mismatch.
