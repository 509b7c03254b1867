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

The figures below come from one clean-clone run of .ci/run on commit
7c9edde, with an empty HOME on 8 cores and no other work on the machine.
Every block is its schematic; none comes from an extracted layout or from the
model, which is not built yet. The run took 38.8 minutes of wall time and
266 CPU minutes (15,939 s, user and system, from /usr/bin/time around
.ci/run), and ended SIGNOFF OPEN: 38 of 66 spec items passed and every item
that failed stands in signoff/pending. pytest passed 707 tests, among them
the planted RTL bug gain-results-swapped, which tb_gain_two_boundaries caught,
and signoff caught the fault preamp-pair-standard-vt. The commit after
7c9edde changes only this README.

Of the rows below, band_inside, band_overlap, band_hold, fine_step,
lock_typical and lock_corners are the specification's; the others are the
project's own rows from the design review and the architecture's block
budgets. Ranges are over the mismatch samples or the temperatures that a row
covers, and a row judged at tt alone has no ss or ff figure.

| Row | tt | ss | ff | Unit | Result |
|---|---|---|---|---|---|
| band_inside | 3.61 | 3.74 | 3.41 | % | met |
| band_overlap | 68.8 | 75.6 | 58.8 | % | met |
| band_hold | 1.06 | 2.01 | 1.71 | % | met |
| fine_step | 82.5 to 83.8 | 74.5 to 78.8 | 84.6 to 86.4 | ppm | met |
| lock_typical | 0 |  |  |  | missed, pending |
| lock_corners | 0 | 0 | 0 |  | missed, pending |
| loop_timing | 0 | 0 | 0 |  | missed, pending |
| band_carry | -0.303 to -0.0399 |  |  | step | met |
| ring_start_op | 8 | 6 | 10 | cycles | met |
| ring_start_latch | 8 | 6 | 10 | cycles | met |
| ring_start_ramp | 5 | 2 | 9 | cycles | missed at ss, pending |
| ring_phase_error | 3.49 | 3.6 | 3.72 | ps | met |
| ring_phase_step | 0.0575 | 0.0051 | 0.0446 | share | met |
| ring_power | 0.42 |  |  | mW | missed, pending |
| filter_node_low | 0.117 | 0.143 | 0.0884 | V | met |
| filter_node_high | 0.315 | 0.343 | 0.287 | V | met |
| comparator_device_v | 1.01 | 0.976 | 1.06 | V | met |
| comparator_gate_bulk_v | 1.68 | 1.57 | 1.8 | V | met |
| crossing_a | 50 | 66.5 | 35.6 | deg | met |
| crossing_b | 46 | 65.8 | 31.4 | deg | met |
| effective_offset_a | 0.258 | 0.398 | 0.128 | ns | met |
| effective_offset_b | 0.259 | 0.398 | 0.128 | ns | met |
| effective_curvature_a | 7.56 | 8.33 | 7.77 | ps | met |
| effective_curvature_b | 7.56 | 8.34 | 7.75 | ps | met |
| drive_shift_a | 77.5 | 72.9 | 52.4 | ps | missed, pending |
| drive_shift_b | 62 | 59.9 | 39.5 | ps | missed, pending |
| kickback_a | 9.97 | 1.54 | 13.7 | ps | missed at tt and ff, pending |
| kickback_b | 6.4 | 0.231 | 10.4 | ps | missed at tt and ff, pending |
| frontend_step | 0.0615 | 0.465 | 0.138 | 1 | met |
| effective_supply_a | 7.88 to 125 |  |  | ps | missed, pending |
| effective_supply_b | 28.2 to 259 |  |  | ps | missed, pending |
| effective_supply_difference | 92.8 to 251 |  |  | ps | missed, pending |
| swing_shift | 8.89e-05 to 0.116 |  |  | % | met |
| preamp_tail_v | 0.318 to 0.421 | 0.221 to 0.324 | 0.439 to 0.542 | V | met |
| decision_time | 0.451 to 0.461 | 0.587 to 0.653 | 0.358 to 0.361 | ns | met |
| decision_step | 0.0133 to 0.0217 | 0.00156 to 0.00318 | 0.00616 to 0.0463 | 1 | met |
| preamp_gain_shift | 0.947 to 0.969 |  |  | % | met |
| comparator_power | 0.287 |  |  | mW | met |
| dtc_inl | 0.121 | 0.219 | 0.0577 | step | missed at ss, pending |
| dtc_trim_room | 43.9 | -17.6 | -59.4 | % | missed at ss and ff, pending |
| dtc_trim_step | 11.1 | 14.7 | 8.36 | ps | missed at ss, pending |
| dtc_tracking | 0.815 | 0.779 | 0.752 | % | missed, pending |
| dtc_halving | 1 | 1 | 1 |  | met |
| dtc_memory | 2.79 | 2.78 | 2.28 | ps | met |
| dtc_first_edge | 0.014 | 0.01 | 0.2 | ps | met |
| dtc_idtc | 0 | 0 | 0 | % | met |
| selector_mismatch | 1.26 | 1.63 | 1.08 | ps | met |
| selector_code_spread | 1.27 | 1.62 | 1.07 | ps | met |
| selector_edges_min | 1 | 1 | 1 |  | met |
| selector_edges_max | 1 | 1 | 1 |  | met |
| divider_quadrature | 6.97 | 4.55 | 10.4 | ps | met |
| selector_mismatch_step | 0.174 | 0.158 | 0.0621 |  | met |
| selector_code_spread_step | 0.148 | 0.148 | 0.0289 |  | met |
| divider_quadrature_step | 0.0279 | 0.0382 | 0.0208 |  | met |

The model rows (trim_error, lock_time, relock_agreement), the jitter row, the
logic bench, the reset test and the flow rows have no bench yet. The closed
loop's rows power and spur have no figure from the sign-off run, because the
in-lock run runs from `make loop` only, and supply_shift comes from
`make supply`; signoff/pending gives each with its reason. The kickback rows
measure the sampler's kick with the target edge 1 ns ahead of each filter's
crossing (doc/notes/frontend-kickback.md). The DTC rows dtc_memory,
dtc_first_edge and dtc_idtc are new: the DTC bench times every point in
chains of edges one drive cycle apart, with the code changed at 180° as the
loop changes it, and reads idtc at the lock code, both ends of the fine range
and across a band step (doc/notes/dtc-code-memory.md,
doc/notes/dac-idtc-base-current.md).

### 2.1 Cost of the run

Each bench's CPU is given below in seconds, from the same run, as the benches
printed it (the rusage of their own ngspice runs). The runs of 7cfb075 (40.5
minutes, 275 CPU minutes) and 53b2f8a (38.4 minutes, 259 CPU minutes) printed
every figure of section 2 identically, except dtc_memory at ff (2.27 ps) and
dtc_first_edge at tt and ff (0.008 and 0.103 ps), which since 7c9edde add
the spread of their static chain's later edges. The comparator and preamp
decks print no CPU of their own.

| Bench | tt | ss | ff | Budget a corner |
|---|---|---|---|---|
| loop (DCO tuning, crossings, DTC trim, two path runs, fit, two settling runs) | 2801 | 2801 | 2975 | 5400 |
| ring | 268 | 280 | 280 | 480 |
| selector | 397 | 476 | 508 | 420 with the comparator and preamp |
| dtc | 1366 | 1447 | 1328 | 480 |
| frontend | 246, and 217 for the 4 supply samples | 230 | 226 | 720 |
| band | 103, and 114 for the 24 carry samples | 94 | 125 | 600 |

The settling runs now cost 19.5 to 20.7 CPU s a simulated µs against 44 to 48 in
the run of 73f10e4, and the run's wall time fell from 72.5 to 38.8
minutes. The DTC's unit switches and the DAC's idtc mirror are the circuit
changes in the settling deck; which of them saves the time was not traced. The DTC bench, which now times its 124 edges one
drive cycle apart at reltol 1e-6 (doc/notes/dtc-bench-loop-timing.md), and
the selector are over their budgets. signoff/pending lists the budget as
ci-budget.

### 2.2 Closed loop

The loop bench proves lock by the two-run method with runs that can fail.
DCO tuning and the front end's effective crossings run side by side, then
the target path on transistors at theta_a at 0.18 ns and 0.09 ns (trtol 7,
reltol 1e-4), which gives the printed, ungated prediction and the row
loop_timing. A stand-in of the ring, divider and selector is fitted to the
path run, and two settling runs on it start 8 codes either side of the
prediction in gear 8. Each must reach gear 1 with its last 8 A updates within
2 codes, and the two must agree within 2 codes; the settled code is the
rounded mean of both runs' last 8 codes. With `make loop` the in-lock run on
transistors follows at the settled code: two preset cycles and ten drive
cycles, with its checks of cycles, A updates, step signs, a first reversal by
the fifth A update and one threshold fitted to its decisions
(doc/notes/loop-proof-of-lock.md), beside its half-step twin over the first
three drive cycles and a relock run on the settling deck. The stand-in's fit,
the settling runs and the relock run integrate at reltol 1e-4, at which the
settling deck's crossing-to-target time repeats within 0.2 ps
(doc/notes/loop-settling-span.md). The sign-off run printed the figures below
(schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| preset band | 9 | 21 | 0 |
| fine code for 28 MHz | 635.9 | 496.9 | 646.6 |
| fine step at the crossing (ps) | 15.01 | 13.90 | 15.37 |
| A's effective offset (ns) | 0.225 | 0.350 | 0.090 |
| DTC trim needed, gain preset | 67.7, 68 | -22.4, 0 | 193.2, 127 |
| theta_a | 2168 | 2907 | 1534 |
| theta_a's distance from A's crossing (codes) | -7.23 | -4.29 | -6.87 |
| target-path move on halving the step (ps) | 10.42 | 5.20 | 10.05 |
| scatter counted (ps) | 6.9 | 6.9 | 6.9 |
| limit of move and scatter (ps) | 3.75 | 3.48 | 3.84 |
| predicted lock code | 669.6 | 518.6 | 678.2 |
| stand-in's fit against the path run (ps) | 0.67 | 0.43 | -0.09 |
| settled code from above | 670.5 | 512.5 | 690.5 |
| settled code from below | 670.5 | 512.5 | 690.5 |
| settled code less the prediction (codes) | 1.4 | -5.6 | 12.8 |
| settling_ok | 1 | 1 | 1 |
| settled code for the in-lock run | 671 | 513 | 691 |
| CPU: DTC trim, DCO tuning, crossings (s) | 61, 69, 182 | 59, 66, 193 | 61, 190, 203 |
| CPU: path at 0.18 and 0.09 ns (s) | 301, 439 | 316, 449 | 303, 427 |
| CPU: fit rounds (s) | 49, 46 | 52, 52 | 57, 50 |
| CPU: settling runs (s) | 827, 827 | 804, 812 | 852, 833 |
| CPU of a settling run a simulated µs (s) | 20.1, 20.1 | 19.5, 19.7 | 20.7, 20.2 |

Both settling runs held the same code at every corner. The loop bench now
presets the DTC gain that the trim needs for T_DCO/8 at 28 MHz, held inside
0 to 127, and places theta_a from the DTC's own delay at that gain, because
the DTC's current no longer follows the ring (doc/notes/loop-theta-placement.md).
The prediction lies 1.4 codes from the settled code at tt, 5.6 at ss and
12.8 at ff and is printed only. Before the DTC's plates were held at the
rail, the run from below did not hold at ss and A's decision followed B's
code at tt (doc/notes/dtc-code-memory.md).

The in-lock run itself costs 391 CPU s a simulated µs at tt (5196 CPU s for
13.3 µs, measured with the DTC before its plates were held at the rail)
against the 45 CPU minutes it may take, so it is not in the sign-off run, and
`make loop` was not run on the present DTC and bench code. The in-lock run,
its twin and the relock were run at tt through the bench's own functions,
with the earlier DTC, preset at code 647 from the settling runs of an earlier
run of the bench at the default reltol (doc/notes/loop-inlock-tt.md). Every in-lock check passed:
the code turned at the second A update and stayed in a 646/647 limit cycle,
the fitted threshold lay 26.6 ps from the front-end offset, and the twin made
the same decisions within 9.9 ps. Over its last eight drive cycles the loop
drew 1.142 mW (power row 2.5 mW), its strongest sideband was -45.4 dBc (spur
row 35 dB), the period deviated by 34.0 ps peak to peak (stretch goal 15 ps)
and the output ran at 28.023 MHz. The relock run after a 0.2% step (24 codes)
returned within one code after 23 A updates. lock_transient.png shows these
runs.

### 2.3 Supply

`make supply` (benches/supply.toml) runs the supply bench at tt, ss and ff,
because its 70 to 75 CPU minutes a corner do not fit the sign-off run. On
commit b2e0fde (schematic, 27 °C) it gave a lock-point shift of 2713, 2481
and 3781 ppm between 1.71 V and 1.89 V against 2000 ppm. The target path's
offset falls by 440 to 517 ps over that range and alone moves the lock point
by 2300 to 2960 ppm, and halving the step moves the figure by 126 to 211 ppm,
over a tenth of its margin, so the bench fails its own step check at every
corner (doc/notes/supply-bench.md).

## 3. Quick start

On a fresh machine with the tools of section 4, from the repository root:

    make loop        # closed loop at tt with its in-lock run; writes doc/plots/lock_transient.png
    bash .ci/run     # the test command: builds, runs pytest and `signoff run`

`make loop` netlists the schematics, builds the logic for d_cosim and runs the
loop bench's whole chain at the typical corner from the configuration
benches/loop-inlock.toml: the block runs and the settling pair of the
sign-off run, then the in-lock run on transistors, its half-step twin and the
relock run. It prints the lock rows and exits non-zero only when the loop did
not lock. It took about 2.5 hours at tt, three runs at a time, with the DTC
before its plates were held at the rail. `make
loop-approach` starts the in-lock run 6 codes above the settled code and
`make loop-window32` runs it over 32 drive cycles for the drive rate's lower
sub-multiples; neither has been run. `make supply` runs the supply bench at
the three corners. `.ci/run` installs the Python packages it needs in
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
| patch | applies the deliberate test bugs of tests/faults to a copy |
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
from the bench output of the runs named in their titles. dco_tuning.png
holds the frequency at both fine-code ends of the reachable bands at -40 °C
and 85 °C, from the band bench of the sign-off run of 61877de at tt.
lock_transient.png holds the fine code at each A update of the settling runs
of the loop bench at tt (commit 615d3d8, default reltol) and of the in-lock
and relock runs preset from them (doc/notes/loop-inlock-tt.md), described in
section 2.2.
