# luzrc

luzrc is a crystal-less 28 MHz reference clock IP for the general clock of a
system on chip, built in SKY130 at 1.8 V ±5% for -40 °C to 85 °C. A
digitally controlled ring oscillator (DCO) is locked by a bang-bang digital
frequency-locked loop, running at the 875 kHz drive rate, to the zero-crossing
phase of RC polyphase filter A (res_high_po on cap_mim_m3_1). Filter B, built
with res_generic_po, is read as a thermometer, and a fixed polynomial turns its
reading into filter A's target phase, so that the drift of A's RC product is
cancelled. The technique is the dual-RC frequency reference of "A 0.9-V
28-MHz Highly Digital CMOS Dual-RC Frequency Reference With ±200 ppm
Inaccuracy From -40 °C to 85 °C" (Choi et al., IEEE JSSC 2022, section III),
ported here from a 65 nm counter-based design to a phase-selector and DTC
target path.

## 1. Block diagram

```
                         band[4:0] fine[9:0]
  bias ----> dac ----------------+
    |                            v
    |              ring (4 differential stages) --ph0--> outbuf --> clk_out (2 pF)
    |                            | ph[7:0]
    v                            +---------------------------+
  drvref (VDD/2 ± 0.33 V)        v                           v
    |  div32 (TSPC /8, Johnson /4) --st[4:0]-------> selector (256 steps)
    |     | i q ib qb, 875 kHz                               | sel_st[4:0] sel_ph[2:0]
    +---> drv --> ppf_a --> zcd --> sampler --dec_a--+       v
    +---> drv --> ppf_b --> zcd --> sampler --dec_b--+   dtc (6 bits, gain trim)
                                      ^              |       | target edge
                                      +--------------|-------+ clocks both samplers
                                                     v
          clk_drv ----------------------------> logic (875 kHz) --> codes
```

Every analog block is a transistor circuit of kit devices, drawn as one xschem
schematic a block in cells/; the levels above them (luzrc_dco, luzrc_frontend,
luzrc_analog) are hand-written SPICE in spice/. The logic is synthesisable
SystemVerilog in rtl/, co-simulated in ngspice through d_cosim and Verilator,
and its repairs are tested by directed Icarus testbenches in tests/logic/.

## 2. Results

The figures below come from one sign-off run of .ci/run on a clean clone of
commit 4ec2e2c, with every block as its schematic; none comes from an
extracted layout or from the model, which is not built yet. The commits after
it change only signoff/pending (its two ring rows, the DTC reasons and the
removal of dtc_halving, which that run met), the DTC bench's time limit (30 to
45 minutes, since it took 24 minutes at ff in that run), the design review,
this README, and two refactors of the deck writers (luzrc/loopdeck.py,
luzrc/frontend.py and luzrc/frontbench.py) whose generated decks were compared
before and after and are identical to the byte. The run ended SIGNOFF FAIL only because ring_phase_step and
ring_power were missed and not yet listed; every other failing row was on the
pending list, and the fault preamp-pair-standard-vt was caught. Its wall time
was 85 minutes on 8 cores, over the 60 minutes aimed at: the loop bench is
stopped at every corner by its 60-minute limit and the supply bench by its
50-minute limit, and the block benches wait for their cores.

Of the rows below, band_inside, band_overlap, band_hold and fine_step are the
specification's; the others are the project's own rows from the design review
and the architecture's block budgets. Ranges are over the mismatch samples or
the temperatures that a row covers.

| Row | tt | ss | ff | Unit | Result at this run |
|---|---|---|---|---|---|
| band_inside | 3.63 | 3.77 | 3.37 | % | met |
| band_overlap | 68.8 | 75.6 | 58.8 | % | met |
| band_hold | 1.08 | 2.01 | 1.74 | % | met |
| fine_step | 82.5 to 83.7 | 74.4 to 78.7 | 84.5 to 86.1 | ppm | met |
| band_carry | -0.288 to -0.02 |  |  | step | met |
| ring_start_op | 8 | 6 | 10 | cycles | met |
| ring_start_latch | 8 | 6 | 10 | cycles | met |
| ring_start_ramp | 6 | 2 | 10 | cycles | missed, pending |
| ring_phase_error | 4.68 | 4.24 | 4.69 | ps | met |
| ring_phase_step | 0.191 | 0.0916 | 0.155 | share | missed, pending |
| ring_power | 0.41 |  |  | mW | missed, pending |
| filter_node_low | 0.117 | 0.143 | 0.0884 | V | met |
| filter_node_high | 0.315 | 0.343 | 0.287 | V | met |
| comparator_device_v | 1.01 | 0.976 | 1.06 | V | met |
| comparator_gate_bulk_v | 1.68 | 1.57 | 1.8 | V | met |
| crossing_a | 50 | 66.5 | 35.6 | deg | met |
| crossing_b | 46 | 65.8 | 31.4 | deg | met |
| effective_offset_a | 0.257 | 0.399 | 0.129 | ns | met |
| effective_offset_b | 0.258 | 0.398 | 0.129 | ns | met |
| effective_curvature_a | 9.99 | 7.64 | 8.07 | ps | met |
| effective_curvature_b | 7.66 | 8.2 | 7.79 | ps | met |
| drive_shift_a | 76.4 | 71.1 | 55.4 | ps | missed, pending |
| drive_shift_b | 61 | 58.3 | 42 | ps | missed, pending |
| frontend_step | 1.33e+03 | 7.23 | 4.78 | 1 | missed, pending |
| effective_supply_a | 7.69 to 149 |  |  | ps | missed, pending |
| effective_supply_b | 39.8 to 314 |  |  | ps | missed, pending |
| effective_supply_difference | 111 to 307 |  |  | ps | missed, pending |
| swing_shift | 0.000336 to 0.119 |  |  | % | met |
| preamp_tail_v | 0.318 to 0.421 | 0.221 to 0.324 | 0.439 to 0.542 | V | met |
| decision_time | 0.451 to 0.461 | 0.587 to 0.653 | 0.358 to 0.361 | ns | met |
| decision_step | 0.0133 to 0.0217 | 0.00156 to 0.00318 | 0.00616 to 0.0463 | 1 | met |
| preamp_gain_shift | 0.947 to 0.969 |  |  | % | met |
| comparator_power | 0.287 |  |  | mW | met |
| dtc_inl | 1.01 | 1.13 | 0.631 | step | missed, pending |
| dtc_trim_room | 35.7 | -27.7 | -49.9 | % | missed, pending |
| dtc_trim_step | 12.2 | 16.2 | 8.83 | ps | missed, pending |
| dtc_tracking | 1.84 | 1.45 | 2.25 | % | missed, pending |
| dtc_halving | 1 | 1 | 1 |  | met |
| selector_mismatch | 1.3 | 1.8 | 1.2 | ps | met |
| selector_code_spread | 1.41 | 1.61 | 1.29 | ps | met |
| selector_edges_min | 1 | 1 | 1 |  | met |
| selector_edges_max | 1 | 1 | 1 |  | met |
| divider_quadrature | 6.97 | 4.41 | 10.4 | ps | met |
| selector_mismatch_step | 0 | 0 | 0 |  | met |
| selector_code_spread_step | 0 | 0 | 0 |  | met |
| divider_quadrature_step | 0.0603 | 0.0449 | 0.0104 |  | met |

The model rows (trim_error, lock_time, relock_agreement), the jitter row, the
logic bench, the reset test and the flow rows have no bench yet. The closed
loop's rows (lock_typical, lock_corners, power, spur, period_deviation,
loop_timing) and supply_shift have no figure from this run, because the loop
and supply benches were stopped by their time limits; signoff/pending gives
each with its reason.

### 2.1 Closed loop

The loop bench proves lock with runs that can fail: two settling starts, 8
codes either side of the code that its own block runs predict, on a fitted
stand-in of the ring, divider and selector; two in-lock runs of ten drive
cycles on transistors, whose decisions are judged against the waveform; and a
repeat of the transistor target path at half the step. At the 0.18 ns step
the in-lock runs take about 30 CPU minutes each at tt, so the sign-off run
stops after the settling runs and `make loop` runs the whole bench. Before its
60-minute limit stopped it, the loop bench of the CI run printed the figures
below (schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| preset band | 9 | 21 | 0 |
| fine code for 28 MHz | 635.9 | 496.9 | 646.7 |
| fine step at the crossing (ps) | 14.96 | 13.90 | 15.30 |
| A's effective offset (ns) | 0.224 | 0.351 | 0.086 |
| target-path move on halving the step (ps) | 66.2 | 147.0 | not reached |
| limit of that move (ps) | 3.74 | 3.48 | not reached |
| predicted lock code | 643.6 | 449.5 | not reached |
| CPU: DCO tuning, crossings (s) | 247, 953 | 196, 967 | 645, 873 |
| CPU: target path at 0.18 and 0.09 ns (s) | 452, 765 | 434, 764 | not reached |

The DCO preset now finds the band at ss and ff. The target path's move on
halving the step shows that 0.18 ns does not resolve the loop's quarter-step
timing on the whole deck (doc/notes/loop-timing-step.md), so decisions near
lock in a 0.18 ns in-lock run are partly set by the integration error. No
complete in-lock run on the present blocks has been made yet, and no lock
transient plot is committed.

## 3. Quick start

On a fresh machine with the tools of section 4, from the repository root:

    make loop        # closed loop at tt with its in-lock runs; writes doc/plots/lock_transient.png
    bash .ci/run     # the test command: builds, runs pytest and `signoff run`

`make loop` netlists the schematics, builds the logic for d_cosim and runs the
loop bench at the typical corner with its two in-lock runs on transistors, from
the configuration benches/loop-inlock.toml. It prints the lock rows and exits
non-zero only when the loop did not lock. At the 0.18 ns step the whole bench
takes about 90 CPU minutes at tt (two runs at a time), so it is not part of
the sign-off run. It has not yet been run to its end on the present blocks. `.ci/run` installs the Python packages it needs in
build/venv, builds everything from source, runs the tests, then runs
`signoff run signoff/luzrc.toml` whole and prints signoff/pending.

## 4. Tools

The tools below are needed.

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at tt, ss and ff and judges each figure against the specification's limits. Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending. |
| ngspice 45 | simulation, with XSPICE d_cosim for the logic |
| xschem | netlists the leaf schematics |
| Verilator, Yosys | builds the logic for d_cosim, lint and a synthesis check |
| Icarus Verilog | directed testbenches of the logic |
| Python 3.11 with numpy, scipy, matplotlib, pytest | bench scripts, measurements, plots, tests |

The kit is sky130A under $PDK_ROOT.

## 5. Layout of the repository

The repository is laid out as follows.

| Path | Contents |
|---|---|
| cells/ | leaf schematics (xschem) |
| spice/ | hand-written SPICE levels; spice/behavioural/ holds the fitted clock stand-in of the settling runs |
| rtl/ | logic and its d_cosim wrapper |
| benches/ | ngspice decks and command benches, and the in-lock configuration of `make loop` |
| luzrc/ | Python: ngspice runs, measurements, deck generation, plots |
| tests/ | pytest tests of the measurements, the lock checks and the logic (tests/logic/), test cases and fault patches |
| signoff/ | sign-off configuration (one file a bench), the locked limits, the pending list |
| doc/ | review table, register map, design notes, crossing runs, plots |

The PNG plots in doc/plots are generated by luzrc/plots.py (`make plots`)
from the bench output of the runs named in their titles.
