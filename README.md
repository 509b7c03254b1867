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
  drvref (VDD/2 ± 0.375 V)       v                           v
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
SystemVerilog in rtl/, co-simulated in ngspice through d_cosim and Verilator.

## 2. Results

The figures below come from the sign-off run of .ci/run on a clean clone
(the CI run), with every block as its schematic; none comes from an extracted
layout, and none from the model, which is not built yet. Limits marked
"project" are the project's own rows, from the design review; the rest are the
specification's.

| Row | Figure (bench) | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| band_inside | inside_pct (band) | 3.27 | 3.34 | 3.00 | ≥ 1 % |
| band_overlap | overlap_pct (band) | 70.7 | 75.0 | 59.8 | ≥ 20 % |
| band_hold | hold_margin_pct (band) | 3.27 | 2.47 | 2.94 | ≥ 0 % |
| fine_step | fine_step_ppm at -40, 27, 85 °C (band) | 87.2, 84.0, 88.7 | 75.5, 76.6, 81.5 | 89.7, 92.2, 89.8 | 60 to 100 ppm |
| filter_node_low | node_min_v (frontend) | -0.057 | 0.017 | -0.113 | ≥ -0.2 V (project) |
| filter_node_high | node_margin_v (frontend) | 0.171 | 0.237 | 0.116 | ≥ 0 V under VDD + 0.2 V (project) |
| comparator_device_v | max_device_v (frontend) | 1.73 | 1.58 | 1.87 | ≤ 1.95 V (project) |
| comparator_gate_bulk_v | max_gate_bulk_v (frontend) | 1.83 | 1.67 | 1.97, unmet | ≤ 1.95 V (project) |
| crossing_a | crossing_a_deg (frontend) | 47.9 | 64.3 | 33.8 | 30 to 70° (project) |
| crossing_b | crossing_b_deg (frontend) | 46.5 | 69.8 | 30.1 | 30 to 70° (project) |
| dtc_inl | inl_step (dtc) | 0.082 | 0.069 | 0.092 | ≤ 0.15 step (project) |
| lock_typical | locked (loop: settling and reference runs) | 1 | | | = 1 |
| power | power_mw (loop, reference run) | 0.836 | | | ≤ 2.5 mW |

The closed loop at tt is run by the specification's two-run method, because
the whole deck simulates at 70 to 100 CPU seconds a microsecond (see
doc/notes/loop-transistor-speed.md). In the CI run the settling run locked at
A update 22 around fine code 620 and held lock to its end; the bench's
45-minute limit then stopped the reference run, so the loop rows have no CI
figure, and the limit is now 75 minutes. The reference run's deck from that CI
run was rerun outside CI: started at code 628, 8 above the settled code, it
stepped 627, 626, 625, 624, 623 on its 5 A updates, the right count and the
right sign, and drew 0.836 mW with the output at 28.057 MHz. The lock
transient plot and the CPU times below are from the previous complete loop
run at tt (the fit against filter A's crossing), whose reference run
disagreed with its settling run; doc/notes/loop-reference-mismatch.md gives
the three attempts.

| Run (loop bench, tt) | Blocks in transistors | Length | CPU time (s) |
|---|---|---|---|
| DCO tuning | bias, DAC, ring, stand-in loads | 7 points of about 0.6 µs | 86 |
| effective crossings | front end | 3 runs | 266 |
| target path | all | 3 drive cycles | 226 |
| path fit | all but ring, divider and selector | 2 runs of 3 drive cycles | 43 |
| settling | all but ring, divider and selector | 117 drive cycles (134 µs) | 472 |
| reference | all | 15 drive cycles (17 µs) | 1081 |

The rerun of the CI run's reference deck took about 30 CPU minutes for the
same 15 drive cycles, on a machine shared with the rest of the CI run for half
of that time.

The loop at ss and ff, the spur row, the model rows, the supply and jitter
benches, the logic bench and the flow are not done yet; signoff/pending gives
each with its reason.

Rows that are not met yet, and parts of the specification not yet built, are
listed with their reasons in signoff/pending, which CI prints.

## 3. Quick start

On a fresh machine with the tools of section 4, from the repository root:

    make loop        # closed loop at tt; writes doc/plots/lock_transient.png
    bash .ci/run     # the test command: builds, runs pytest and `signoff run`

`make loop` netlists the schematics, builds the logic for d_cosim and runs the
loop bench at the typical corner (about 35 CPU minutes). `.ci/run` installs
the Python packages it needs in build/venv, builds everything from source,
runs the tests, then runs `signoff run signoff/luzrc.toml` whole and prints
signoff/pending.

## 4. Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at tt, ss and ff and judges each figure against the specification's limits. Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending. |
| ngspice 45 | simulation, with XSPICE d_cosim for the logic |
| xschem | netlists the leaf schematics |
| Verilator, Yosys | builds the logic for d_cosim, lint and a synthesis check |
| Python 3.11 with numpy, scipy, matplotlib, pytest | bench scripts, measurements, plots, tests |

The kit is sky130A under $PDK_ROOT.

## 5. Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf schematics (xschem) |
| spice/ | hand-written SPICE levels; spice/behavioural/ holds the fitted clock stand-in of the settling run |
| rtl/ | logic and its d_cosim wrapper |
| benches/ | ngspice decks and command benches |
| luzrc/ | Python: ngspice runs, measurements, deck generation, plots |
| tests/ | pytest tests of the measurements and traces |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| doc/ | review table, register map, design notes, plots |

The PNG plots in doc/plots are generated by luzrc/plots.py (`make plots`)
from the bench output of the runs named in their titles.
