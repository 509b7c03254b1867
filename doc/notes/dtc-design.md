# luzrc_dtc, switched-capacitor DTC

## 1. Design

The DTC delays the rising edge from the phase selector by t_d0 + (code + cal)·Δ, with Δ = 69.75 ps at gain 64 and the nominal idtc, so that 64 steps span one selector step (T_DCO/8). Between edges the ramp node is held at vdd by MR. The rising edge closes MG, and the sink MO discharges the ramp with a copy of idtc. The code connects binary groups of a cap_mim_m3_1 unit (1.751 µm square) to the ramp through pMOS switches on their bottom plates, and cal adds one more unit. Forty-eight fixed units (CF) set the minimum ramp capacitance. A common-source detector (MTP1 with its load RL and MTN1) senses the ramp, and two inverters drive target. When edge falls, the ramp is precharged again and target returns low.

The idtc pin is the drain of a pMOS diode built from identical units (W/L 1/2). 230 units are always on, and gain6 to gain0 add 64 to 1 units through drain-side switches. A 74-unit copy feeds the nMOS diode MN with 2.5 µA at gain 64, and MO carries 32 times that current. Only the 2.5 µA copy runs between edges.

MG sits in the source of MO, so MO's channel charge is not taken from the ramp. The charge that MO draws from nbias when it turns on is returned by MK, a MOS capacitor of 18 sink units switched by the same gate signal, and MCD holds nbias.

The detector is an LVT pMOS that trips when the ramp has fallen about one Vsg below vdd, at close to 80 µA. The ramp swing to the trip therefore does not follow vdd. Its temperature coefficient is set by the overdrive of MTP1, and it was chosen so that the full scale at fixed idtc follows the period of luzrc_ring at fixed ictl. In lock the loop moves idtc with the ring current, and the two cancel. Half of the trip current comes from RL and half from MTN1, which follows idtc. A resistor alone made the temperature coefficient follow the resistor corner, and a current source alone made the detector too slow to keep the code line straight.

Because half of the trip current follows the gain trim, a gain step moves the full scale by less than the diode ratio. The trim spans -16.8% to +16.3% of the full scale at gain 64 in steps of 0.27%.

## 2. Ports

The port order of the subcircuit is given in the table.

| Port | Direction | Function |
|---|---|---|
| edge | input | selector edge, full swing, about 18 ns high. Its rising edge is delayed |
| code5 to code0 | input | delay code, MSB first |
| cal | input | adds one unit, the 64th step used by the gain calibration |
| gain6 to gain0 | input | full-scale trim, MSB first. The full scale rises with the code |
| idtc | current input | charging reference, sunk from the cell's pMOS diode, about 10 µA at 28 MHz. The pin sits at 0.87 V at tt |
| target | output | delayed rising edge into both sampler clocks. It falls shortly after edge falls |
| vdd, vss | supply | |

The code, cal and gain inputs must be static while edge is high. After a gain change nbias settles within one drive cycle.

## 3. Performance

The figures below come from benches/dtc.sp at each corner on the schematic. The bench drives edge at 875 kHz through a kit inverter, sinks a fixed 10 µA from idtc and loads target with 40 fF. It sweeps all 64 codes at gain 64, steps the cal unit at code 63, sweeps all 128 gain codes with codes 0 and 63, and repeats codes 0 and 63 at -40, 27 and 85 °C.

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| step_ps (mean Δ, gain 64) | 69.78 | 93.69 | 51.01 | ps |
| fullscale_ns (64·Δ) | 4.466 | 5.996 | 3.265 | ns |
| inl_step | 0.082 | 0.069 | 0.092 | step |
| dnl_step | 0.040 | 0.026 | 0.051 | step |
| cal_step | 0.997 | 0.997 | 0.997 | step |
| trim_min_pct (gain 0 over gain 64) | 83.18 | 83.70 | 82.72 | % |
| trim_max_pct (gain 127 over gain 64) | 116.28 | 115.76 | 116.72 | % |
| trim_step_ps (largest change for one gain code) | 12.11 | 15.89 | 9.05 | ps |
| trim_step_pct (the same, over the full scale at gain 64) | 0.271 | 0.265 | 0.277 | % |
| t_d0_ns (code 0, edge to target at vdd/2) | 6.23 | 7.84 | 4.92 | ns |
| power_uw (vdd, including idtc) | 27.6 | 25.9 | 29.3 | µW |
| fs_drift_pct (largest change from 27 °C at fixed idtc) | 3.29 | 4.55 | 2.54 | % |
| CPU time of the run | 257 | 251 | 258 | s |

Of the supply power at tt, 18 µW is the 10 µA of idtc itself, which flows through the diode. At ss the latest target edge (code 63 with cal) comes 13.8 ns after the edge, 4.0 ns before edge falls.

The trim step in picoseconds scales with the full scale. At ss and ff the fixed 10 µA leaves the full scale far from T_DCO/8, so the relative step is the figure to compare with the 14 ps budget, which is 0.31% of T_DCO/8. After calibration every corner runs near 4.46 ns, where 0.27% is 12.1 ps.

## 4. Tracking of the ring period

The full scale at fixed idtc is meant to follow the ring period at fixed ictl. The table compares them at each corner, with luzrc_ring run alone from an ideal current and its phases loaded with 20 fF (scratch transient, schematic). The ring current is 5.5 µA at tt and ff and 6.6 µA at ss, near the 28 MHz point. The exponent is that of frequency against ictl at 27 °C, between 5 µA and 6 µA at tt and between 5.5 µA and 6.6 µA at ss and ff.

| Corner | DTC at -40 °C | DTC at 85 °C | Ring period at -40 °C | Ring period at 85 °C | Exponent | Ratio at -40 °C | Ratio at 85 °C |
|---|---|---|---|---|---|---|---|
| tt | +3.29% | -2.92% | +2.60% | -2.56% | 0.84 | +0.21% | +0.10% |
| ss | +4.55% | -3.51% | +3.17% | -2.85% | 0.81 | +0.60% | +0.01% |
| ff | +2.54% | -2.13% | +2.19% | -2.24% | 0.85 | -0.04% | +0.51% |

In lock the loop holds the period, so idtc moves by the ring's period change divided by the exponent. The ratio columns give the resulting change of full scale over T_DCO/8 from 27 °C. They rest on a bare ring with an ideal current, and must be confirmed in the closed loop.

At tt the ring at fixed ictl changed by less than 0.25% between 1.71 V and 1.89 V, while the DTC full scale at fixed idtc changed by +1.1% at 1.71 V and -0.9% at 1.89 V (scratch transients, tt, schematic). Between the two supplies a full-scale code difference therefore moves by up to 40 ps against the ring.

## 5. Open points

The ratio of full scale to T_DCO/8 stays within its ±0.3% budget at tt only. At ss it reaches +0.60% at -40 °C and at ff +0.51% at 85 °C, because the detector's temperature coefficient spreads more over the corners than the ring's. The INL and the trim steps are from a schematic without mismatch. The bottom-plate wire load is estimated at 1 fF per unit so that it scales with each bit, and the layout must keep that proportion. The first trim step (gain 0 to 1) reads 8.3 ps at tt against 11.1 ps to 12.1 ps for every other step (the same pattern at ss and ff), and its cause has not been found.
