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
    | vref                       v
    |              ring (4 differential stages) --ph0--> outbuf --> clk_out (2 pF)
    |                            | ph[7:0]
    v                            +---------------------------+
  drvref (VDD/2 ± 0.33 V)        v                           v
    |  div32 (TSPC /8, Johnson /4) --st[4:0]-------> selector (256 steps)
    |     | i q ib qb, 875 kHz                               | sel_st[4:0] sel_ph[2:0]
    +---> drv --> ppf_a --> zcd --> sampler --dec_a--+       v
    +---> drv --> ppf_b --> zcd --> sampler --dec_b--+   dtc (6 bits, 9-bit gain trim)
                                      ^              |       | target edge, clocks both samplers
                                      +--------------|-------+
                                                     v          vref --> ldo --> vdtc (1.61 V) --> dtc
          clk_drv ----------------------------> logic (875 kHz) --> codes
```

Every analog block is a transistor circuit of kit devices, drawn as one xschem
schematic a block in cells/; the levels above them (luzrc_dco, luzrc_frontend,
luzrc_analog) are hand-written SPICE in spice/. The logic is synthesisable
SystemVerilog in rtl/, co-simulated in ngspice through d_cosim and Verilator,
and its repairs are tested by directed Icarus testbenches in tests/logic/.

## 2. Results

The figures below come from the clean-clone run of .ci/run on commit
a1eb4f7, with an empty HOME on 8 cores and no other work on the machine.
Every block is its schematic; none comes from an extracted layout or from the
model, which is not built yet. The run took 89.1 minutes of wall time and
562 CPU minutes (33,729 s, user and system, from /usr/bin/time around
.ci/run) and ended SIGNOFF FAIL. That commit ran every command bench but the
loop under nice, which starved the ring bench at tt and ss past its 30
minutes, so its rows have no value there; every other row that failed
stands in signoff/pending. The ring figures below come from the clean-clone
run of efe25bc (76.0 minutes, 489 CPU minutes), whose ring bench is the
same; its loop, DTC, regulator, supply and front-end figures, which were
compared, were identical to those below, and its selector deck failed on the
DTC's old pins. The two commits after a1eb4f7 take nice out again and move
the regulator's input check onto luzrc.measure's shared one (4b81237); a
clean-clone run of 4b81237 was started, and its verdict is not yet given
here.
pytest passed 846 tests and listed 5 strict expected failures (the lock
checks' misses of signoff/pending row lock-check-misses). Among the tests the
planted RTL bugs gain-results-swapped and drift-slope-swapped were caught by
their testbenches, and signoff caught the fault preamp-pair-standard-vt.

Of the rows below, supply_shift, spur, power, band_inside, band_overlap,
band_hold, fine_step, lock_typical and lock_corners are the specification's
that have benches; the others are the project's own rows from the design
review and the architecture's block budgets. Ranges are over the mismatch
samples, cases or temperatures that a row covers, and a row judged at one
corner has no figure at the others.

| Row | tt | ss | ff | Unit | Result |
|---|---|---|---|---|---|
| trim_error |  |  |  | ppm | missed, pending |
| trim_error_stretch |  |  |  | ppm | stretch, not met |
| supply_shift | 1952 | 1541 | 2705 | ppm | missed, pending |
| spur | 43.7 |  |  | dB | missed, pending |
| jitter |  |  |  | ps | missed, pending |
| power | 1.17 |  |  | mW | met |
| period_deviation | 56.8 |  |  | ps | stretch, not met |
| band_inside | 3.61 | 3.74 | 3.41 | % | met |
| band_overlap | 68.8 | 75.6 | 58.8 | % | met |
| band_hold | 1.06 | 2.01 | 1.71 | % | met |
| fine_step | 82.5 to 83.8 | 74.5 to 78.8 | 84.6 to 86.4 | ppm | met |
| lock_time |  |  |  | us | missed, pending |
| lock_typical | 1 |  |  |  | met |
| lock_corners | 1 | 0 | 0 |  | missed, pending |
| relock_agreement |  |  |  | % | missed, pending |
| logic_bench |  |  |  |  | missed, pending |
| logic_reset |  |  |  |  | missed, pending |
| flow_routing |  |  |  |  | missed, pending |
| flow_setup |  |  |  | ns | missed, pending |
| flow_hold |  |  |  | ns | missed, pending |
| loop_timing | 0 | 0 | 0 |  | missed, pending |
| loop_prediction | 0.0455 | 1.89 | 1.78 |  | met |
| band_carry | -0.303 to -0.025 | -0.0326 | -0.0179 | step | met |
| ring_start_op | 8 | 6 | 10 | cycles | met in the run of efe25bc |
| ring_start_latch | 8 | 6 | 10 | cycles | met in the run of efe25bc |
| ring_start_ramp | 5 | 2 | 9 | cycles | missed at ss, pending |
| ring_phase_error | 3.49 | 3.6 | 3.72 | ps | met in the run of efe25bc |
| ring_phase_step | 0.0575 | 0.0051 | 0.0446 | share | met in the run of efe25bc |
| ring_power | 0.42 |  |  | mW | missed, pending |
| filter_node_low | 0.0864 | 0.108 | 0.0625 | V | met |
| filter_node_high | 0.287 | 0.312 | 0.261 | V | met |
| comparator_device_v | 1.03 | 0.995 | 1.08 | V | met |
| comparator_gate_bulk_v | 1.71 | 1.6 | 1.83 | V | met |
| crossing_a | 47.1 | 63.3 | 33.4 | deg | met |
| crossing_b | 45.2 | 64.9 | 30.8 | deg | met |
| effective_offset_a | 0.258 | 0.398 | 0.128 | ns | met |
| effective_offset_b | 0.258 | 0.398 | 0.128 | ns | met |
| effective_curvature_a | 7.52 | 8.49 | 7.76 | ps | met |
| effective_curvature_b | 7.56 | 8.33 | 7.77 | ps | met |
| drive_shift_a | 9.52 | 4.63 | 34.7 | ps | missed, pending |
| drive_shift_b | 12.3 | 3.06 | 31.7 | ps | missed, pending |
| kickback_a | 9.34 | 1.69 | 13.9 | ps | missed, pending |
| kickback_b | 7.03 | 0.518 | 10.8 | ps | missed, pending |
| frontend_step | 0.0938 | 0.223 | 0.0468 | 1 | met |
| effective_supply_a | 9.76 to 100 |  |  | ps | missed, pending |
| effective_supply_b | 82.8 to 298 |  |  | ps | missed, pending |
| effective_supply_difference | 132 to 288 |  |  | ps | missed, pending |
| swing_shift | 0.00157 to 0.117 |  |  | % | met |
| preamp_tail_v | 0.318 to 0.421 | 0.221 to 0.324 | 0.439 to 0.542 | V | met |
| decision_time | 0.451 to 0.461 | 0.587 to 0.653 | 0.358 to 0.361 | ns | met |
| decision_step | 0.0133 to 0.0217 | 0.00156 to 0.00318 | 0.00616 to 0.0463 | 1 | met |
| preamp_gain_shift | 0.947 to 0.969 |  |  | % | met |
| comparator_power | 0.269 to 0.303 |  |  | mW | met |
| dtc_inl | 0.213 | 0.241 | 0.157 | step | missed, pending |
| dtc_trim_room | 38.6 | 15.5 | 24.9 | % | met |
| dtc_trim_step | 8.31 | 11 | 5.96 | ps | met |
| dtc_tracking | 0.882 | 0.848 | 1.99 | % | missed, pending |
| dtc_halving | 1 | 1 | 0 |  | missed, pending |
| dtc_memory | 3.35 | 2.45 | 3.59 | ps | met |
| dtc_first_edge | 0.09 | 0.07 | 0.15 | ps | met |
| dtc_idtc | 0 | 0 | 0 | % | met |
| dtc_supply_delay | 164 | 251 | 218 | ps | missed, pending |
| selector_mismatch | 1.27 | 1.54 | 1.08 | ps | met |
| selector_code_spread | 1.28 | 1.56 | 1.08 | ps | met |
| selector_edges_min | 1 | 1 | 1 |  | met |
| selector_edges_max | 1 | 1 | 1 |  | met |
| divider_quadrature | 6.97 | 4.47 | 10.3 | ps | met |
| selector_mismatch_step | 0.153 | 0.0363 | 0.012 |  | met |
| selector_code_spread_step | 0.114 | 0.0331 | 0.0641 |  | met |
| divider_quadrature_step | 0.0279 | 0.0315 | 0.0105 |  | met |
| ldo_line | 3.54 | 5.96 | 3.3 | mV | missed, pending |
| ldo_bow | 5.72 | 3.15 | 8.05 | mV | missed, pending |
| ldo_settle | 0.00175 | 0.175 | 0.000652 | mV | met |
| ldo_phase_margin | 50.7 | 49.5 | 53.2 | deg | met |
| ldo_start | 2.5 | 2.37 | 2.68 | us | met |
| ldo_power | 0.026 | 0.0207 | 0.0331 | mW | met |
| ldo_level |  | 1.62 |  | V | met |
| ldo_halving | 1 | 1 | 1 |  | met |

The model rows (trim_error, lock_time, relock_agreement), the jitter row, the
logic bench, the reset test and the flow rows have no bench yet; signoff/pending
gives each with its reason. The in-lock run runs in the sign-off run at tt
only, so spur, power and lock_corners have figures there alone (section 2.2).

### 2.1 Cost of the run

Each bench's CPU is given below in seconds, from the run of a1eb4f7, as the
benches printed it (the rusage of their own ngspice runs, on a machine that
the benches shared).

| Bench | tt | ss | ff | Budget a corner |
|---|---|---|---|---|
| loop, chain to the settled code | 3691 | 3620 | 3894 | 4200 |
| loop, in-lock run, twin and relock | 2775, 1598, 1497 | | | 6600 at tt |
| supply | 2353 | 2300 | 2242 | 1500 |
| dtc | 1836 | 1995 | 1812 | 480 |
| ldo | 151 | 143 | 159 | 300 |
| frontend | 302, and 233 for the 4 supply samples | | | 720 |
| band | 136, and 131 for the 24 carry samples | 128 | 195 | 600 |
| ring | stopped at 30 minutes | stopped at 30 minutes | 424 | 480 |

The in-lock run ran at 209 CPU s a simulated µs on the shared machine (176
in the run of efe25bc). The DTC and supply benches are over their budgets;
signoff/pending lists them as dtc-bench-cost, supply-cost and ci-budget.

### 2.2 Closed loop

The loop bench proves lock by the two-run method with runs that can fail.
DCO tuning, the front end's effective crossings and the DTC's trim ends run
side by side, and theta_a is placed from A's crossing and the DTC's own
delay at its trimmed gain. A probe of the target path on transistors at
0.18 ns places theta_a again from its own crossing-to-target time, and the
path run at 0.09 ns (trtol 7, reltol 1e-4) then runs at that code beside its
twin at 0.045 ns, which gives the row loop_timing. Its crossing-to-target
time gives the static-code prediction. A stand-in of the ring, divider and
selector is fitted to the path run, and two settling runs on it start 8
codes either side of the prediction in gear 8. Each must reach gear 1 with
its last 8 A updates within 2 codes and show 32 DCO periods and one target
edge in every drive cycle, and the two must agree within 2 codes. The
prediction's distance from their settled code is the row loop_prediction
(doc/notes/loop-prediction.md).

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
| preset band, DTC gain | 9, 199 | 21, 79 | 0, 373 |
| fine code for 28 MHz | 635.9 | 496.9 | 646.6 |
| fine step at the crossing (ps) | 15.01 | 13.90 | 15.37 |
| theta_a placed, placed again from the probe | 2026, 2019 | 2762, 2759 | 1395, 1386 |
| probe's and path run's miss of A's crossing (codes) | -6.55, 0.10 | -3.32, -0.28 | -8.92, -0.38 |
| target-path move on halving the step (ps) | 3.53 | 5.10 | 9.02 |
| predicted lock code | 635.55 | 498.39 | 648.72 |
| settled code from above and below | 635.5, 635.5 | 496.5, 496.5 | 650.5, 650.5 |
| prediction's distance (codes) | 0.05 | 1.89 | 1.78 |
| judged decisions of A and B, agreeing | 4 and 5, all | | |
| A's threshold from the front-end offset (ps) | -5.8 | | |
| limit cycle's centre, from the settled code | 637.5, 2.0 | | |
| power, output frequency over the last 8 cycles | 1.166 mW, 28.0003 MHz | | |
| strongest sideband, period deviation | -43.7 dBc, 56.8 ps | | |
| relock after 24 codes (0.2%) | 26 A updates | | |
| loop.locked | 1 | 0 | 0 |

With the DTC trimmed to T_DCO/8 on its rail, the prediction lies within 2
codes of the settled code at every corner, and the in-lock run's last eight
drive cycles hold its limit cycle, so spur is met at tt (43.7 dB against 35).
The decision table in doc/notes/loop-inlock-tt.md is that of the earlier run
of f00e39e. The path pair and the in-lock run integrate at 0.09 ns, where a
fixed-code run at tt scattered 1.9 ps and lay 0.3 ps from trtol 1 at 0.18 ns;
at 0.18 ns single cycles jumped by 14 ps, which is enough for the probe's
placement only. The code inverters stay kit inverters with their equal pairs
merged, because XSPICE bridges in their place moved the fixed-code time by
14 ps (doc/notes/loop-deck-cuts.md).

### 2.3 Supply and the DTC's rail

The DTC runs from its own rail vdtc, which luzrc_ldo makes from the bias
reference's vref: a pMOS pass device driven through a native follower by a
low-Vt error amplifier, with 200 pF of gate-oxide decoupling in the cell and a
vdd share into the divider that cancels vref's own supply slope. The rail is
1.61 V at tt and 1.623 V at 1.71 V, ss and 85 °C, where the pass device keeps
87 mV. The regulator bench gave the figures below (schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| rail move between 1.71 V and 1.89 V, worst temperature end (mV) | 3.54 | 5.96 | 3.30 |
| rail bow over -40 °C to 85 °C after the line through -30 °C and 40 °C (mV) | 5.73 | 3.15 | 8.05 |
| rail before each target edge against its operating point (mV) | 0.002 | 0.175 | 0.001 |
| phase margin, lower of no load and the DTC's load (degrees) | 50.7 | 49.5 | 53.2 |
| own power (µW) | 26.0 | 20.7 | 33.1 |

The rail's line move at ss and its bow come from vref itself, which the
divider gain of 2.5 carries onto the rail (doc/notes/ldo-line-vref-slope.md,
ldo-bow-vref-curvature.md). The supply bench now runs in the sign-off run.
It tunes the DCO at each supply by a secant, searches the effective
crossings and times the target path in steady state at the loop bench's
setting, and prints the lock point's shift between 1.71 V and 1.89 V with
its parts, as below (schematic, 27 °C).

| Figure | tt | ss | ff |
|---|---|---|---|
| shift_ppm (limit 2000) | 1952 | 1541 | 2705 |
| path's part, A's part, B's part (ppm) | -1119, 386, -300 | -936, 529, -354 | -1451, 94, -118 |
| rounding of theta_a at each supply (ppm) | 459, 459 | 389, 389 | 615, 615 |
| common shift (ps, 100 allowed) | 166.3 | 146.6 | 185.6 |
| A against B (ps, 20 allowed) | 10.3 | 7.8 | 6.3 |
| move on halving the step, allowed (ppm) | 68, 4.8 | 31, 45.9 | 109, 70.5 |

The common shift is the DTC's: its delay still falls 210 to 224 ps, because
idtc, mirrored from the bias reference's base current, rises 2.37% between
the supply ends at tt while vdtc moves 2.1 mV (doc/notes/dtc-supply-delay.md,
supply-common-shift.md). At tt and ff the half-step check fails, so signoff
records no value there, and the row stands in signoff/pending.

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
bench at the three corners from the sign-off configuration, and `make
supply-mismatch` on four fixed-seed mismatch samples at tt, which has not
been run. `.ci/run` installs the Python packages it needs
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
