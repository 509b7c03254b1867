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
73f10e4, with an empty HOME on 8 cores and no other work on the machine.
Every block is its schematic; none comes from an extracted layout or from the
model, which is not built yet. The run took 72.5 minutes of wall time and
508 CPU minutes (30,486 s, user and system, from /usr/bin/time around
.ci/run), and ended SIGNOFF OPEN: 36 of 63 spec items passed and every item
that failed stands in signoff/pending. pytest passed 659 tests, and the fault
preamp-pair-standard-vt was caught. The commit after 73f10e4 changes only
this README.

Of the rows below, band_inside, band_overlap, band_hold, fine_step,
lock_typical and lock_corners are the specification's; the others are the
project's own rows from the design review and the architecture's block
budgets. Ranges are over the mismatch samples or the temperatures that a row
covers, and a row judged at tt alone has no ss or ff figure.

| Row | tt | ss | ff | Unit | Result |
|---|---|---|---|---|---|
| band_inside | 3.61 | 3.74 | 3.41 | % | met |
| band_overlap | 68.8 | 75.6 | 58.8 | % | met |
| band_hold | 1.06 | 2 | 1.71 | % | met |
| fine_step | 82.5 to 83.8 | 74.5 to 78.8 | 84.6 to 86.3 | ppm | met |
| lock_typical | 0 |  |  |  | missed, pending |
| lock_corners | 0 | 0 | 0 |  | missed, pending |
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
| comparator_power | 0.269 to 0.303 |  |  | mW | met |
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
loop's rows power and spur have no figure from the sign-off run, because the
in-lock run runs from `make loop` only, and supply_shift comes from
`make supply`; signoff/pending gives each with its reason. The kickback rows
are new; the sampler's kick is measured with the target edge 1 ns ahead of
each filter's crossing (doc/notes/frontend-kickback.md).

### 2.1 Cost of the run

Each bench's CPU is given below in seconds (the loop bench from the run of
73f10e4; the other benches from the identical-figure clean-clone run of
2b35eb9, 67.5 minutes and 456 CPU minutes), as the benches
printed it (the rusage of their own ngspice runs). The comparator and preamp
decks print no CPU of their own.

| Bench | tt | ss | ff | Budget a corner |
|---|---|---|---|---|
| loop (DCO tuning, crossings, two path runs, fit, two settling runs) | 6852 | 6768 | 7224 | 5400 |
| ring | 769 | 813 | 765 | 480 |
| selector | 666 | 593 | 569 | 420 with the comparator and preamp |
| dtc | 516 | 470 | 498 | 480 |
| frontend | 446, and 380 for the 4 supply samples | 403 | 397 | 720 |
| band | 258, and 215 for the 24 carry samples | 239 | 339 | 600 |

The loop bench now runs its chain up to the settling pair in the sign-off
run, so the run's CPU rose from 317 minutes (clean-clone run of 53ffa7c) to
508 and its wall time from 49.6 to 72.5 minutes, within the 90 minutes set
for the run. The two settling runs take 3612 to 3970 CPU s of each corner's
loop bench, which with its path pair (1462 to 1537 s) is over the 90 minutes
a corner budgeted. The probe run that placed theta_a was taken out (329 to
1065 CPU s a corner), and the front-end bench gained its three kickback runs
(125 to 130 CPU s a corner). signoff/pending lists the budget as ci-budget.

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
| fine code for 28 MHz | 635.9 | 496.9 | 646.7 |
| fine step at the crossing (ps) | 14.96 | 13.90 | 15.30 |
| A's effective offset (ns) | 0.225 | 0.350 | 0.090 |
| theta_a | 2186 | 2938 | 1527 |
| theta_a's distance from A's crossing (codes) | -1.50 | 4.96 | 11.41 |
| target-path move on halving the step (ps) | 6.68 | 4.09 | 0.59 |
| scatter counted (ps) | 6.9 | 6.9 | 6.9 |
| limit of move and scatter (ps) | 3.74 | 3.48 | 3.83 |
| predicted lock code | 643.0 | 472.1 | 595.1 |
| stand-in's fit against the path run (ps) | 1.12 | -0.14 | -4.21 |
| settled code from above | 649.5 | 475.75 | 579.5 |
| settled code from below | 651.5 | not held | 579.5 |
| settling_ok | 1 | 0 | 1 |
| settled code for the in-lock run | 651 | | 580 |
| CPU: DCO tuning, crossings (s) | 209, 382 | 167, 404 | 557, 396 |
| CPU: path at 0.18 and 0.09 ns (s) | 722, 772 | 743, 794 | 708, 754 |
| CPU: fit rounds (s) | 138, 120, 126 | 121, 120, 111 | 137, 127 |
| CPU: settling runs (s) | 1841, 1854 | 1798, 1814 | 1984, 1986 |
| CPU of a settling run a simulated µs (s) | 44.7, 45.1 | 43.7, 44.1 | 48.2, 48.3 |

At tt and ff both settling runs held their codes and agreed. At ss the run
from below wandered over 475 to 478 in its last 8 updates while phase_b,
preset about 14 codes above where B settles, walked down from 2903 to 2888;
the run from above held 475 to 477 and the two means agree within a code.
At tt the two runs held clean two-code limit cycles, 649/650 and 651/652,
with phase_b alternating one code apart (2003/2004 and 2004/2005), so A's
decision follows B's code. The prediction lies 8 codes below the settled code
at tt and 15 above at ff and is printed only.

The in-lock run itself costs 391 CPU s a simulated µs at tt (5196 CPU s for
13.3 µs) against the 45 CPU minutes it may take, so it is not in the sign-off
run, and `make loop` was not run on the final bench code. The in-lock run,
its twin and the relock were run at tt through the bench's own functions,
preset at code 647 from the settling runs of an earlier run of the bench at
the default reltol (doc/notes/loop-inlock-tt.md). Every in-lock check passed:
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
not lock. It takes about 2.5 hours at tt, three runs at a time. `make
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
