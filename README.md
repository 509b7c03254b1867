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
53ffa7c, with an empty HOME on 8 cores and no other work on the machine.
Every block is its schematic; none comes from an extracted layout or from the
model, which is not built yet. The run took 49.6 minutes of wall time and
317 CPU minutes (19,025 s, user and system, from /usr/bin/time around
.ci/run), and ended SIGNOFF OPEN: 36 of 61 spec items passed and every item
that failed stands in signoff/pending. The fault preamp-pair-standard-vt was
caught. The commit after 53ffa7c changes only this README, a note and
signoff/pending's reasons.

Of the rows below, band_inside, band_overlap, band_hold and fine_step are the
specification's; the others are the project's own rows from the design review
and the architecture's block budgets. Ranges are over the mismatch samples or
the temperatures that a row covers.

| Row | tt | ss | ff | Unit | Result |
|---|---|---|---|---|---|
| band_inside | 3.61 | 3.74 | 3.41 | % | met |
| band_overlap | 68.8 | 75.6 | 58.8 | % | met |
| band_hold | 1.06 | 2 | 1.71 | % | met |
| fine_step | 82.5 to 83.8 | 74.5 to 78.8 | 84.6 to 86.3 | ppm | met |
| loop_timing | 0 | 0 | 0 |  | missed, pending |
| band_carry | -0.288 to -0.02 |  |  | step | met |
| ring_start_op | 8 | 6 | 10 | cycles | met |
| ring_start_latch | 8 | 6 | 10 | cycles | met |
| ring_start_ramp | 6 | 2 | 10 | cycles | missed at ss, pending |
| ring_phase_error | 3.49 | 3.57 | 3.75 | ps | met |
| ring_phase_step | 0.0655 | 0.0198 | 0.0314 | share | met |
| ring_power | 0.41 |  |  | mW | missed, pending |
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
| frontend_step | 0.0615 | 0.0215 | 0.138 | 1 | met |
| effective_supply_a | 7.88 to 125 |  |  | ps | missed, pending |
| effective_supply_b | 28.2 to 259 |  |  | ps | missed, pending |
| effective_supply_difference | 92.8 to 251 |  |  | ps | missed, pending |
| swing_shift | 8.89e-05 to 0.116 |  |  | % | met |
| preamp_tail_v | 0.318 to 0.421 | 0.221 to 0.324 | 0.439 to 0.542 | V | met |
| decision_time | 0.451 to 0.461 | 0.587 to 0.653 | 0.358 to 0.361 | ns | met |
| decision_step | 0.0133 to 0.0217 | 0.00156 to 0.00318 | 0.00616 to 0.0463 | 1 | met |
| preamp_gain_shift | 0.947 to 0.969 |  |  | % | met |
| comparator_power | 0.287 |  |  | mW | met |
| dtc_inl | 0.927 | 0.888 | 0.659 | step | missed, pending |
| dtc_trim_room | -75.7 | -71.4 | -85.8 | % | missed, pending |
| dtc_trim_step | 8.38 | 8.19 | 8.03 | ps | met |
| dtc_tracking | 1.77 | 0.964 | 2.25 | % | missed, pending |
| dtc_halving | 1 | 1 | 1 |  | met |
| selector_mismatch | 1.26 | 1.63 | 1.07 | ps | met |
| selector_code_spread | 1.27 | 1.61 | 1.07 | ps | met |
| selector_edges_min | 1 | 1 | 1 |  | met |
| selector_edges_max | 1 | 1 | 1 |  | met |
| divider_quadrature | 6.97 | 4.4 | 10.4 | ps | met |
| selector_mismatch_step | 0.174 | 0.206 | 0.062 |  | met |
| selector_code_spread_step | 0.148 | 0.122 | 0.000779 |  | met |
| divider_quadrature_step | 0.0279 | 0.0503 | 0.0138 |  | met |

The model rows (trim_error, lock_time, relock_agreement), the jitter row, the
logic bench, the reset test and the flow rows have no bench yet. The closed
loop's rows lock_typical, lock_corners, power and spur have no figure from the
sign-off run, because its loop bench stops after the target path, and
supply_shift comes from `make supply`; signoff/pending gives each with its
reason.

### 2.1 Cost of the run

Each bench's CPU in that run is given below in seconds, as the benches
printed it (the rusage of their own ngspice runs). The comparator and preamp
decks print no CPU of their own.

| Bench | tt | ss | ff | Budget a corner |
|---|---|---|---|---|
| loop (DCO tuning, crossings, probe, two path runs) | 2903 | 2915 | 3637 | 1200 |
| ring | 959 | 972 | 934 | 480 |
| selector | 796 | 795 | 543 | 420 with the comparator and preamp |
| dtc | 566 | 529 | 548 | 480 |
| frontend | 419, and 433 for the 4 supply samples | 328 | 335 | 720 |
| band | 337, and 289 for the 24 carry samples | 312 | 440 | 600 |

The wall time is within the 60 minutes set for the run, and the CPU fell
from 437 minutes in the run of ae83aa6 to 317, but it is over the 250 minutes
set for it, and so is every bench at tt, where the band and front-end
samples run; signoff/pending lists this as ci-budget. Three recorded runs
with changed bench code have been over that figure, and the loop's path pair
at reltol 1e-4 with its probe run and the selector deck at reltol 1e-4 take
146 of the 317 minutes (doc/notes/ci-cpu-budget.md). Against the run of ae83aa6 the DTC bench times
its ring runs from a held ring state (doc/notes/dtc-bench-cost.md), the ring
bench sizes its phase runs in ring cycles and starts the half-step run from
the phase run's end state (doc/notes/ring-phase-window.md), the front-end
bench starts each delay search near the previous result
(doc/notes/frontend-bench-cost.md), the band bench ends its ring runs 4.25
periods after release (doc/notes/dco-band-run-length.md), and the loop bench
places theta_a by a short probe run and ends its path pair after the second
drive cycle (doc/notes/loop-theta-a-offset.md).

Two rows moved for reasons other than cost. The DTC deck had left the
supply of the DAC's code inverters without a source, so the DAC ran at one
fixed code; with the codes applied the DTC draws the current for 28 MHz,
dtc_trim_step is met at every corner and dtc_trim_room, met at tt before, is
missed at every corner (doc/notes/dtc-bench-dac-codes.md). The loop's timing
check now counts the 6.9 ps cycle-to-cycle scatter measured on the present
target-path deck in place of the 0.3 ps of an earlier deck, so loop_timing,
met at ff in the run of ae83aa6 with 2.32 ps, is missed at every corner
(doc/notes/loop-halving-scatter.md).

### 2.2 Closed loop

The loop bench proves lock with runs that can fail: two settling starts, 8
codes either side of the code that its own block runs predict, on a fitted
stand-in of the ring, divider and selector; two in-lock runs of ten drive
cycles on transistors, whose decisions are judged against the waveform; and a
repeat of the transistor target path at half the step. Every transistor run
takes at most 0.18 ns a step. The make loop figures further down come from
runs at trtol 1 with three path runs (a probe code, its half-step repeat and
theta_a), which the bench no longer makes. The closed-loop decks
hold the preset's codes through their operating point, because the fine
DAC's gate line settles with a time constant near 15 µs after a code step
(doc/notes/dac-slow-start.md). In the sign-off run the bench stops after the
target path; `make loop` adds the stand-in's fit, the settling runs and the
in-lock runs. A probe run at ngspice's default reltol places theta_a, and the
path pair at trtol 7 and reltol 1e-4 ends after its second drive cycle. The
sign-off run of 53ffa7c printed the figures below (schematic). The pair's
runs hold one steady drive cycle each, so the timing check counts the 6.9 ps
scatter of fixed-code runs of the same deck at tt, which is over the limit by
itself.

| Figure | tt | ss | ff |
|---|---|---|---|
| preset band | 9 | 21 | 0 |
| fine code for 28 MHz | 635.9 | 496.9 | 646.7 |
| fine step at the crossing (ps) | 14.96 | 13.90 | 15.30 |
| A's effective offset (ns) | 0.225 | 0.350 | 0.090 |
| theta_a's distance from A's crossing (codes) | -0.75 | 1.70 | -11.55 |
| target-path move on halving the step (ps) | 4.45 | 2.89 | 9.39 |
| scatter counted (ps) | 6.9 | 6.9 | 6.9 |
| limit of move and scatter (ps) | 3.74 | 3.48 | 3.83 |
| predicted lock code | 639.5 | 488.5 | 699.8 |
| CPU: DCO tuning, crossings (s) | 284, 520 | 221, 543 | 725, 532 |
| CPU: probe (s) | 413 | 392 | 1127 |
| CPU: path at 0.18 and 0.09 ns (s) | 818, 867 | 856, 902 | 595, 658 |
| CPU of the bench (s) | 2903 | 2915 | 3637 |

At ff the probe's code and theta_a lie on either side of a selector step, so
the pair stayed 11.6 codes from A's crossing
(doc/notes/loop-theta-a-offset.md).

The make loop bench was run at tt, ss and ff on commit c88b6b1 (the same
schematics and deck; ss and ff from benches/loop-inlock.toml with
`--corner`), with three path runs at trtol 1, where halving the step moved
the target path 20.3, 2.27 and 14.2 ps and the predicted codes were 645.4,
448.4 and 594.3. The next table gives the rest.

| Figure | tt | ss | ff |
|---|---|---|---|
| stand-in fit residual at theta_a (ps) | -1.1 | 33.2 | 16.6 |
| settled codes, from above and below | 652.25, 652.75 | not held | 576.75, 577.25 |
| settling_ok | 0 | 0 | 0 |
| CPU of each settling run (s) | 1936, 1935 | 1847, 1903 | 2050, 2049 |

At tt the two settling runs agree with each other and lie 7 codes above the
prediction. The two in-lock runs on transistors (4596 and 4684 CPU s, 384 CPU
s a simulated µs) started at 652 and 658 and both ended in a bang-bang limit
cycle between 653 and 656. Every decision whose margin exceeded its 36 ps
uncertainty agreed with the waveform, and the DCO period held 35.654 to
35.672 ns over the runs. The bench still reports locked = 0, because the run
at the settled code stepped up three codes before it alternated and the run
6 codes above reached the limit cycle after two steps instead of four. The
first update of each run decided against a margin of about -0.9 ns, while
filter A's first crossing after the operating point still came late
(doc/notes/loop-inlock-settling.md). The transistor loop therefore agrees
with the settling runs within one to three codes, and the prediction from
the path runs is the figure that disagrees
(doc/notes/loop-settling-prediction.md). At ss neither settling run held its
code (doc/notes/loop-settling-corners.md), and the in-lock runs at ss and ff
were stopped to leave the machine to the sign-off run. lock_transient.png
shows the four runs at tt.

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

    make loop        # closed loop at tt with its settling and in-lock runs; writes doc/plots/lock_transient.png
    bash .ci/run     # the test command: builds, runs pytest and `signoff run`

`make loop` netlists the schematics, builds the logic for d_cosim and runs the
loop bench at the typical corner with its settling runs and its two in-lock
runs on transistors, from the configuration benches/loop-inlock.toml. It
prints the lock rows and exits non-zero only when the loop did not lock. The
whole bench takes about three hours at tt (three runs at a time), so
it is not part of the sign-off run. `make supply` runs the supply bench at the
three corners. `.ci/run` installs the Python packages it needs in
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
from the bench output of the runs named in their titles. dco_tuning.png
holds the frequency at both fine-code ends of the reachable bands at -40 °C
and 85 °C, from the band bench of the sign-off run of 61877de at tt.
lock_transient.png holds the fine code at each A update of the settling and
in-lock runs of the make loop bench at tt (commit c88b6b1) described in
section 2.1.
