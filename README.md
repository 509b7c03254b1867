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
b18f583, with an empty HOME on 8 cores and no other work on the machine.
Every block is its schematic; none comes from an extracted layout or from the
model, which is not built yet. The run took 64.2 minutes of wall time and
381 CPU minutes (22,869 s, user and system, from /usr/bin/time around
.ci/run), and ended SIGNOFF OPEN: 40 of 67 spec items passed and every item
that failed stands in signoff/pending. pytest passed 725 tests and listed 5
strict expected failures (the lock checks' misses of signoff/pending row
lock-check-misses), and printed the pass fractions of the lock checks on
made-up random decisions. Among the tests the planted RTL bug
gain-results-swapped was caught by tb_gain_two_boundaries, and signoff
caught the fault preamp-pair-standard-vt. The commit after b18f583 changes
only this README.

Of the rows below, band_inside, band_overlap, band_hold, fine_step, power,
spur, lock_typical and lock_corners are the specification's; the others are the
project's own rows from the design review and the architecture's block
budgets. Ranges are over the mismatch samples or the temperatures that a row
covers, and a row judged at tt alone has no ss or ff figure.

| Row | tt | ss | ff | Unit | Result |
|---|---|---|---|---|---|
| band_inside | 3.61 | 3.74 | 3.41 | % | met |
| band_overlap | 68.8 | 75.6 | 58.8 | % | met |
| band_hold | 1.06 | 2.01 | 1.71 | % | met |
| fine_step | 82.5 to 83.8 | 74.5 to 78.8 | 84.6 to 86.4 | ppm | met |
| power | 1.15 |  |  | mW | met |
| spur | 24 |  |  | dB | missed, pending |
| lock_typical | 1 |  |  |  | met |
| lock_corners | 1 | 0 | 0 |  | met at tt, missed at ss and ff, pending |
| loop_prediction | 0.465 | 2.46 | 0.885 | codes | missed at ss, pending |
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
logic bench, the reset test and the flow rows have no bench yet, and
supply_shift comes from `make supply`; signoff/pending gives each with its
reason. The in-lock run now runs in the sign-off run at tt, so lock_typical,
power and spur have figures there, and lock_corners is met at tt only
(section 2.2). The kickback rows measure the sampler's kick with the target
edge 1 ns ahead of each filter's crossing (doc/notes/frontend-kickback.md).

### 2.1 Cost of the run

Each bench's CPU is given below in seconds, from the same run, as the benches
printed it (the rusage of their own ngspice runs). The run of f00e39e (68.5
minutes, 395 CPU minutes) printed every figure of section 2 identically. The
comparator and preamp decks print no CPU of their own.

| Bench | tt | ss | ff | Budget a corner |
|---|---|---|---|---|
| loop, chain to the settled code | 3348 | 3328 | 3471 | 4200 |
| loop, in-lock run, twin and relock | 2109, 1304, 1149 | | | 6600 at tt |
| ring | 312 | 335 | 313 | 480 |
| selector | 368 | 363 | 452 | 420 with the comparator and preamp |
| dtc | 1537 | 1619 | 1512 | 480 |
| frontend | 258, and 216 for the 4 supply samples | 239 | 244 | 720 |
| band | 121, and 123 for the 24 carry samples | 115 | 149 | 600 |

The loop bench at tt took 7910 CPU s in all. Its chain now repeats the path
run at the placed theta_a, and the path pair runs at 0.09 and 0.045 ns, so
each path run costs about 475 and 600 CPU s against 300 and 440 before. The
in-lock run ran at 158.6 CPU s a simulated µs and ended about 60 minutes into
the run, the last bench to finish. The DTC bench and the selector at ff are
over their budgets; signoff/pending lists the budget as ci-budget.

### 2.2 Closed loop

The loop bench proves lock by the two-run method with runs that can fail.
DCO tuning, the front end's effective crossings and the DTC's trim ends run
side by side, and theta_a is placed from A's crossing and the DTC's own
delay. The target path on transistors at theta_a (0.09 ns, trtol 7, reltol
1e-4) places theta_a again where it misses A's crossing by more than half a
code and then runs once more, beside its twin at 0.045 ns that gives the row
loop_timing. Its crossing-to-target time gives the static-code prediction. A
stand-in of the ring, divider and selector is fitted to the path run, and
two settling runs on it start 8 codes either side of the prediction in gear
8. Each must reach gear 1 with its last 8 A updates within 2 codes and show
32 DCO periods and one target edge in every drive cycle, and the two must
agree within 2 codes. The prediction's distance from their settled code is
the row loop_prediction (doc/notes/loop-prediction.md).

At tt the in-lock run on transistors starts from the prediction right after
the path run, beside the settling pair: A 4 codes above the prediction, B 2
codes above its code from the crossings, two preset cycles and ten drive
cycles. Each A and B decision is judged against its channel's threshold
fitted inside the run, where its margin exceeds the fixed-code scatter, the
walk step and, in the first cycle, the rest of the filter's start. At least
three decisions must be judged, one of them A's, every judged one must
agree, A's threshold must lie within 50 ps of the front-end offset with the
terms common to the run, and the reference code and the limit cycle's centre
must lie within 2 codes of the settled code
(doc/notes/loop-inlock-judging.md). Its half-step twin over the first three
drive cycles and a relock run on the settling deck run beside it. At ss and
ff the in-lock run comes from `make loop`. The sign-off run printed the
figures below (schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| preset band, DTC gain | 9, 68 | 21, 0 | 0, 127 |
| fine code for 28 MHz | 635.9 | 496.9 | 646.6 |
| fine step at the crossing (ps) | 15.01 | 13.90 | 15.37 |
| theta_a placed, placed again | 2168, 2161 | 2907, 2903 | 1534, 1527 |
| path run's miss of A's crossing, again (codes) | -0.42 | 0.01 | -1.02 |
| target-path move on halving the step (ps) | 7.93 | 2.29 | 12.94 |
| predicted lock code | 637.97 | 496.96 | 651.62 |
| settled code from above and below | 637.5, 637.5 | 494.5, 494.5 | 652.5, 652.5 |
| prediction's distance (codes) | 0.46 | 2.46 | 0.89 |
| judged decisions of A and B, agreeing | 5 and 5, all | | |
| A's threshold from the front-end offset (ps) | 3.9 | | |
| limit cycle, its centre from the settled code | 639/640, 2.0 | | |
| power, output frequency over the last 8 cycles | 1.145 mW, 28.026 MHz | | |
| strongest sideband, period deviation | -24.0 dBc, 745.5 ps | | |
| relock after 24 codes (0.2%) | 26 A updates | | |
| loop.locked | 1 | 0 | 0 |

The in-lock run's decision table is in doc/notes/loop-inlock-tt.md. Its last
eight drive cycles hold the approach from code 641 to 639, so the spur and
period figures are not those of a locked window, and the row spur stands in
signoff/pending. The path pair and the in-lock run integrate at 0.09 ns,
where a fixed-code run at tt scattered 1.9 ps and lay 0.3 ps from trtol 1 at
0.18 ns; at 0.18 ns single cycles jumped by 14 ps. The code inverters stay
kit inverters with their equal pairs merged, because XSPICE bridges in their
place moved the fixed-code time by 14 ps (doc/notes/loop-deck-cuts.md).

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

    make loop        # closed loop with its in-lock run at ss and ff
    bash .ci/run     # the test command: builds, runs pytest and `signoff run`

`make loop` netlists the schematics, builds the logic for d_cosim and runs the
loop bench's whole chain at ss and ff from benches/loop-inlock.toml, with the
in-lock run, its twin and the relock beside the settling pair as the sign-off
run has them at tt. It prints loop.locked at each corner and exits non-zero
where a corner did not lock; it has not been run on the present design.
`make loop-approach` starts the in-lock run 6 codes above its reference code
and `make loop-window32` runs it over 32 drive cycles for the drive rate's
lower sub-multiples; neither has been run. `make supply` runs the supply
bench at the three corners. `.ci/run` installs the Python packages it needs
in build/venv, builds everything from source, runs the tests, then runs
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
