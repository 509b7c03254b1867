# Cost of the closed-loop decks

The loop bench proves lock with two closed-loop decks built by
luzrc/loopdeck.py. The in-lock deck has every analog block in transistors, the
logic co-simulated by d_cosim and the codes through kit inverters. The
settling deck replaces the ring, divider and selector by the fitted stand-in
and keeps the bias, DAC, DTC and front end in transistors. This note gives
what each deck costs a simulated microsecond, what each block adds to that,
how the stand-in's fixed-code path scatters, and which devices can go.

## 1. Runs

Every figure comes from the schematic netlists of commit b20e758 at tt (1.8 V,
27 °C), and the baselines also at ff (1.89 V, -40 °C), in decks built by the
project's deck builders and changed only for the measurement. Each deck ran in
ngspice-45 on one thread, two at a time on two cores of their own, while four
to six other ngspice runs shared the machine. The CPU is the user and system
time of the ngspice process, as luzrc/ngspice.run_deck returns it, divided by
the simulated time. Accepted points and Newton iterations are ngspice's own
counts, which do not depend on the machine.

The in-lock runs start from band 9, fine code 652, theta_a 2187 and phase_b
2003 at tt (the bench's B offset of -184 codes) and from band 0, fine code
700, theta_a 1539 and phase_b 1350 at ff, with gear 1. They run 1.2 µs, about
one drive cycle, with KLU, trap, trtol 7 and a 0.18 ns maximum step. The
settling runs start 8 codes above that fine code at gear 8, with the stand-in
at dco_f0 28 MHz, dco_kfine 80e-6 and sel_offset 0, and run 3 µs at trtol 1
without KLU.

A replaced block is the crudest element that keeps the rest of the deck
running, used only to find what the block costs. The table lists them.

| Block | Element in its place |
|---|---|
| DTC | target copied from the selector's edge by a controlled source, idtc held at its operating point |
| DAC | fixed currents out of ictl and idtc, ibias_dco held at its operating point |
| DAC with bias (settling deck) | fixed currents into both comparator biases and out of idtc, vref held |
| selector | edge copied from clk_drv |
| divider | XSPICE ripple counter of five flip-flops through a DAC bridge |
| front end | resistors on both comparator biases, vref and both decisions |
| code inverters | controlled sources, or XSPICE inverters ahead of the DAC bridge |
| output buffer | clk_out copied from ph0 |
| stand-in's tanh sources | pulse sources at the drive period |

## 2. In-lock deck

The deck holds 943 kit FET instances in 5233 equations: bias 22, DAC 146, ring
117, divider 107, selector 114, DTC 151, drive rails 24, drivers 48,
preamplifiers 12, samplers 46, output buffer 8, and 148 in the 37 code
inverters. The next table gives the cost of each variant at tt and reltol 1e-4
unless stated.

| Variant | Instances removed | CPU per µs | Accepted points | Iterations |
|---|---|---|---|---|
| baseline | 0 | 369 s | 14114 | 76291 |
| baseline, repeated | 0 | 486 s | 14115 | 76297 |
| baseline, third run | 0 | 446 s | 14115 | 76298 |
| baseline, default reltol | 0 | 169 s | 6902 | 29709 |
| baseline at ff | 0 | 360 s | 13833 | 74737 |
| DTC replaced | 151 | 308 s | 14072 | 76009 |
| DAC replaced | 146 | 298 s | 14114 | 76159 |
| selector replaced | 114 | 318 s | 13389 | 71883 |
| divider replaced | 107 | 334 s | 14043 | 74367 |
| front end replaced | 130 | 286 s | 13979 | 75549 |
| code inverters as controlled sources | 148 | over 778 s, stopped at 934 s | | |
| code inverters as XSPICE inverters | 148 | 380 s | 14081 | 75755 |
| output buffer replaced | 8 | 453 s | 13715 | 74046 |
| kit inverters merged (exact) | 74 | 441 s | 14094 | 76192 |

The three baseline runs made the same points and iterations within 90 minutes
and cost 369, 486 and 446 s a µs, so the load of the rest of the machine moves
the CPU of a run by about 30%. Two runs compare well only when they ran side
by side. The merged-inverter run and the repeated baseline did, and the merge
saved 9.4%. The XSPICE-inverter run and the third baseline did, and the 148
instances of the code inverters cost 15%. With controlled sources in their
place the run took more than twice the baseline's CPU and was stopped. The
block rows ran within 30 minutes of the first baseline and compare with it,
but their differences carry part of that noise. The output buffer's row, above
its baseline, shows the noise and no cost of its own.

Device evaluation takes 77% of the transient time. The reltol 1e-4 run needs
4.1 Newton iterations a point and rejects a quarter of its points, so it costs
2.2 times the default-reltol run (2.6 times its iterations). Each block costs
about 0.3 to 0.6 CPU s a µs for each instance it holds, and the selector's
edges also add 5% of the points. The savings of the single blocks add to more
than the ring, bias and logic could leave. They overlap because a smaller
circuit also costs less for each instance that stays, and each row carries
part of the machine's noise.

The deck costs the same at ff as at tt (360 against 369 s a µs, in runs side
by side), because both run the DCO near 28 MHz. A 13.7 µs in-lock run would
take 84 to 111 CPU minutes at reltol 1e-4 and about 39 at the default reltol
(estimates from the tt runs). The 197 s a µs that 45 CPU minutes allow at ff
is met at the default reltol, with its scatter counted in the uncertainty. At
reltol 1e-4 it needs about 46% less, more than all the cuts of section 5 give.

## 3. Settling deck

The deck holds 642 kit FET instances: bias 22, DAC 146, the ring's input
diode, DTC 151, front end 130, 44 in the stand-in's ten inverters and the
unused output inverter, and 148 in the code inverters. The next table gives
the cost of each variant at tt, a 0.5 ns step and the default reltol unless
stated.

| Variant | Instances removed | CPU per µs | Accepted points | Iterations |
|---|---|---|---|---|
| baseline | 0 | 39.9 s | 7072 | 20165 |
| baseline, repeated | 0 | 44.9 s | 7072 | 20165 |
| baseline, reltol 1e-4 | 0 | 55.3 s | 8758 | 27165 |
| baseline at 0.18 ns | 0 | 78.2 s | 17574 | 43375 |
| baseline at 0.18 ns, reltol 1e-4 | 0 | 97.6 s | 19034 | 49374 |
| baseline at ff | 0 | 49.0 s | 7155 | 21162 |
| DTC replaced | 151 | 25.1 s | 6895 | 19529 |
| DAC and bias replaced | 168 | 24.4 s | 7068 | 20190 |
| front end replaced | 130 | 24.9 s | 6454 | 17956 |
| tanh sources as pulse sources | 0 | 41.8 s | 7090 | 18105 |
| kit inverters merged (exact) | 96 | 32.8 s | 7063 | 20069 |

The deck is held by its maximum step rather than by its tolerances (at least
6000 points in 3 µs at 0.5 ns, 16667 at 0.18 ns), so its cost follows the
step, and 0.18 ns costs twice as much as 0.5 ns. DTC, DAC with bias and front
end each cost about 15 s a µs, and the stand-in's behavioural sources cost
nothing that these runs resolve. The merged inverters saved 18 to 27% against
the two baselines. The settling run must keep the DTC, DAC, bias and front
end, so the cuts of section 5 bring it to 18 to 29 s a µs at 0.5 ns and 36 to
50 at 0.18 ns.

## 4. Fixed-code scatter of the stand-in's path

The stand-in is fitted on the fixed-code target path, loopdeck.path_deck with
the stand-in (trtol 1, no KLU, 4.25 drive cycles so that the last cycle holds
its target edge), at band 9, fine code 652 and code 2187 at tt. The first
cycle follows the operating point and lies 245 to 285 ps away from the others,
so the figures come from cycles 2 to 4. The next table gives the time from
filter A's crossing to the target edge in each of them, its spread and mean,
and the cost.

| Maximum step | reltol | CPU per µs | Crossing to target, cycles 2 to 4 | Spread | Mean |
|---|---|---|---|---|---|
| 0.5 ns | default | 46.2 s | -26.84, -22.34, -19.24 ps | 7.6 ps | -22.81 ps |
| 0.25 ns | default | 61.9 s | -24.91, -25.25, -23.00 ps | 2.3 ps | -24.39 ps |
| 0.18 ns | default | 92.0 s | -22.61, -22.78, -23.29 ps | 0.7 ps | -22.89 ps |
| 0.5 ns | 1e-4 | 42.9 s | -20.89, -21.06, -21.08 ps | 0.2 ps | -21.01 ps |
| 0.25 ns | 1e-4 | 64.4 s | -20.72, -20.99, -21.27 ps | 0.5 ps | -20.99 ps |
| 0.18 ns | 1e-4 | 100.3 s | -20.89, -21.30, -21.30 ps | 0.4 ps | -21.16 ps |

At reltol 1e-4 the three steps agree within 0.2 ps on the mean and spread by
0.5 ps at most. At 0.5 ns, reltol 1e-4 takes a third more iterations than the
default (42875 against 32470), and these two runs cost 42.9 and 46.2 s a µs.
Against the run at 0.18 ns and reltol 1e-4 as the reference, a single cycle at
the default reltol lies up to 5.7 ps away at 0.5 ns, 4.1 ps at 0.25 ns and 2.1
ps at 0.18 ns. The fit's 5 ps can therefore be held at 0.5 ns only with reltol
1e-4, and at 0.18 ns with either reltol. An earlier run at 0.5 ns and the
default reltol over 4 drive cycles cost 36.4 s a µs and gave the same first
two of these cycles.

## 5. Cuts

The cell netlists hold no two equal devices in parallel on the same nodes,
since their arrays already use m. The kit inverter sky130_fd_sc_hd__inv_2
holds two equal pairs (nfet 0.65/0.15 and pfet_hvt 1/0.15, each pair on the
same nodes with drain and source swapped), so each pair can be one instance of
m=2 in a project subcircuit. In the merged run the DCO period in the last 0.75
µs agreed with the baseline's within 0.2 ps (35668.8 against 35669.0 ps). The
ring started about 10 ns earlier, as it does from its metastable operating
point whenever the matrix changes.

The next table gives each cut with its expected saving, scaled from the
measured runs (9.4% for 74 instances in the in-lock deck, 18 to 27% for 96 in
the settling deck).

| Cut | Instances, in-lock / settling | Exact | Expected saving, in-lock / settling |
|---|---|---|---|
| each kit inverter as two instances of m=2 (code inverters, stand-in's inverters, unused output inverter) | 74 / 96 | yes | 35 / 7 to 12 s a µs, measured |
| DAC thermometer switches that are off while the run stays in one block of 32 fine codes (48 of 80 at codes 640 to 671), with the 11 segment sources left without a path | 59 / 59 | no | 28 / 4 to 8 s a µs |
| DTC gain legs 0 to 5 and their inverters, off at gain 64 in every loop run | 24 / 24 | no | 11 / 2 to 3 s a µs |
| DAC band legs and switches off at the run's band (3 pairs at band 9, 5 at band 0) | 6 to 10 / 6 to 10 | no | 3 to 5 / 1 s a µs |
| DTC calibration-unit drivers, with the unit's loads tied to the rails, cal low in every loop run | 6 / 6 | no | 3 / 0.5 s a µs |

Only the first cut is exact, and it touches the decks rather than any cell.
The others remove devices whose terminals hold still through a run, which
drops their leakage and junction loads, and they depend on the run's codes.
They would need the DAC and DTC benches run again on the reduced netlist. All
five together would take about 22% off the in-lock deck (to about 290 s a µs
at reltol 1e-4 and 132 at the default reltol, from the first baseline) and 36
to 54% off the settling deck.
