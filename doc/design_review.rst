==============================================================================
luzrc design review
==============================================================================

1. Findings
===========

The plan of luzrc was reviewed before design work by reviewers who had only the
specification and the plan, and a second reading of the plan added five more
cases. Each finding below gives the failing case, its severity, the fix that the
architecture now carries (or the reason for none), and the test or run that
covers it. Where that test belongs to a part not built yet, the pending row that
stands until then is named; signoff/pending holds every such row.

.. list-table:: Findings of the plan review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Per-part trim placed after the fixed p5: fitted at tt, the trimmed error
       reaches -11,500 ppm at ss and 85 °C, and ff has no lock point above 50 °C.
     - critical
     - Trim in the original order, u = a0 + a1·φ̄_B and θ_A = c0 + c1·p5(u),
       so that p5 is evaluated where it was fitted.
     - The logic computes this order (rtl/luzrc_target.sv). The model's
       trim_error at ss and ff and the logic-bench case with φ̄_B outside the
       typical range are pending (``luzrc:spec:trim_error``, ``model``,
       ``logic-bench``).
   * - P2
     - Full-swing square drive kicks the filter nodes to -1.4 V and 3.2 V,
       overstressing the comparator gates; atan(x) is the wrong filter model.
     - critical
     - Drive rails at VDD/2 ± 0.375 V (luzrc_drvref). The model uses the
       square-drive response of the RC network.
     - The front-end bench (benches/frontend.sp) at tt, ss and ff, judged by
       the project rows filter_node_low, filter_node_high, comparator_device_v,
       comparator_gate_bulk_v, crossing_a and crossing_b. At ff the
       preamplifier gates reach 1.974 V against the bulk, over 1.95 V
       (``luzrc:spec:comparator_gate_bulk_v``). The model's crossing against
       the filter bench is pending (``model``).
   * - P3
     - Band chosen before B is read: at ss and ff the loop settles 11% to 20%
       from its final frequency and never searches again.
     - critical
     - B tracks from reset with a 16-cycle average; search and acquisition
       repeat until φ̄_B moves by less than one DTC code.
     - Sequencer in rtl/luzrc_sequencer.sv. Model cold starts at ss, ff and tt and
       the logic-bench case are pending (``model``, ``logic-bench``).
   * - P4
     - Fine code runs out while tracking from -40 °C to 85 °C, and a pinned code
       reads as locked.
     - serious
     - Ring drift budget ±0.5%; band handover 32 codes from an end with the
       stored band step; a code at an end clears locked; loss of lock on net
       movement above 24 codes over 64 updates.
     - band_hold row of the band bench. The model temperature ramp, the noisy
       one-second lock and the logic-bench case are pending (``model``,
       ``logic-bench``).
   * - P5
     - DTC gain calibration stopped on single noisy decisions: 0.2 to 0.35 step
       rms against 0.2 allocated.
     - serious
     - Sign of the sum of 64 comparisons, A held in lock on the boundary,
       rounded mean of the last 8 reversals, 7-bit trim.
     - Calibration in rtl/luzrc_dtc_cal.sv. The 200-seed model calibration and
       the DTC bench with a frozen trim over temperature are pending
       (``model``); benches/dtc.sp gives the trim range and step.
   * - P6
     - The calibration boundary can push the fine code off its range.
     - serious
     - Boundary chosen by the fine code's room; A must hold lock there, else
       cal_fail with the trim at reset.
     - Logic-bench case at 60 ppm a step, code 300, θ_A 0.45 step above the
       lower boundary: pending (``logic-bench``).
   * - P7
     - Error allocation undercounted the extrapolated INL and phase spacing.
     - serious
     - Allocation rebuilt (architecture section 4).
     - Model trim_error with seeded spacing and INL patterns, with and
       without noise: pending (``luzrc:spec:trim_error``).
   * - P8
     - Comparator offset with a supply-dependent slope moves the crossing with
       the supply.
     - serious
     - Fixed drive rails make the slope independent of the supply.
     - Supply bench on mismatch samples: pending (``luzrc:spec:supply_shift``).
   * - P9
     - ΣΔ dither of A's fractional target makes a tone at 875 kHz/32.
     - serious
     - A's target is an integer code.
     - The spur row of the transistor loop at tt (loop bench). The model sweep
       over target positions is pending (``model``).
   * - P10
     - Relock agreement decided by a single update.
     - moderate
     - Gear-hold register bit; the step is written at a fixed phase of the
       limit cycle.
     - Relock run and model relock: pending
       (``luzrc:spec:relock_agreement``).
   * - P11
     - Transistor runs longer than a corner's 30 minutes.
     - serious
     - The lock run starts 8 codes off with a 16-update hold; the spur window
       follows in the same run; the two-run method stands by.
     - The loop bench prints the CPU time of each run (cpu_s).
   * - S1
     - Band search evaluates p5 far outside its fitted range and can keep a
       wrong band (a fifth-order term of 0.1 step grows to 2500 steps).
     - serious
     - u is clamped to p5's fitted range, and the first search starts from the
       mid-range target.
     - Clamp in rtl/luzrc_target.sv. Cold starts from far-off bands at every
       corner and temperature end in the logic bench: pending
       (``logic-bench``).
   * - S2
     - trim_error can pass with analog blocks that have no temperature drift,
       since each corner has one temperature.
     - serious
     - The model takes the DTC, comparators, drive path and ring spacing at
       five or more temperatures from -40 to 85 °C per corner, with one
       mismatch seed throughout, and interpolates them.
     - Pending with the model (``model``, ``luzrc:spec:trim_error``).
   * - S3
     - The supply bench leaves A's target frozen and hides more than half of
       the shift; θ_A rounding is left out.
     - serious
     - The supply bench measures A's and B's crossings against the target path
       at both supplies, solves for the locked frequency with θ_A following B,
       and adds the worst integer rounding.
     - benches/supply.py, run from ``make supply`` (benches/supply.toml)
       because its 70 to 75 CPU minutes a corner do not fit the sign-off run.
       It gave 2713, 2481 and 3781 ppm at tt, ss and ff and fails its
       half-step check (``luzrc:spec:supply_shift``).
   * - S4
     - The band step is never measured when start-up settles in the middle
       half, so a later handover can jump by a whole band.
     - serious
     - The band step is measured in every start-up by locking in a
       neighbouring band and returning if the first was better.
     - Sequencer in rtl/luzrc_sequencer.sv. The logic-bench case of a handover after
       a start in the middle half is pending (``logic-bench``).
   * - S5
     - locked rises after calibration while the temperature loop is still
       thousands of ppm off.
     - serious
     - After calibration, acquisition repeats with the 16-cycle average until
       φ̄_B moves by less than one DTC code; only then the 256-cycle average
       and locked.
     - Sequencer in rtl/luzrc_sequencer.sv. The logic-bench case is pending
       (``logic-bench``).

2. Review of the first loop
===========================

The first closed loop was reviewed after it locked at tt, by reading its
netlists and traces and by short single-corner runs of the front end, the ring
and the clock path. Each finding is listed below with the repair and the bench
row that now judges it. Figures named here come from the schematic benches of
the sign-off run that the README gives.

.. list-table:: Findings of the first-loop review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sampler's nMOS input pair sat below threshold, so its decision
       flipped 4 ns before the zero crossing and moved by nanoseconds with
       temperature and supply.
     - critical
     - Low-threshold input pairs in the preamplifier and the StrongARM, the
       preamplifier's output common mode chosen with them, and its tail sized
       for 0.2 V of saturation at ss, -40 °C, 1.71 V.
     - Comparator bench rows preamp_tail_v, decision_time and decision_step,
       front-end rows effective_offset_a/b and effective_curvature_a/b, at
       every corner. The fault preamp-pair-standard-vt must fail
       preamp_tail_v.
   * - R2
     - Drive rails and drivers moved each crossing by about 500 ps between
       1.71 V and 1.89 V against ideal rails.
     - critical
     - Buffered follower rails at VDD/2 ± 0.33 V, drivers with pre-drivers
       sized under 0.1% of the filter resistor.
     - Front-end rows drive_shift_a/b against identical filters on ideal
       rails, and swing_shift on mismatch samples. The drive shift is still
       42 to 76 ps against 20 ps and stands in signoff/pending.
   * - R3
     - res_generic_po has no substrate capacitance in its model, which moved
       B's crossing by 5° to 7°.
     - serious
     - Filter B widened to 1 µm with a 2 pF capacitor; its substrate
       capacitance is a π section in the front-end level, outside what LVS
       compares.
     - crossing_b at every corner with the network in place. A single π
       section is used, and a finer distributed network was not run.
   * - R4
     - A filter node reached 1.974 V at ff, over the 1.95 V gate limit.
     - serious
     - Swing lowered to 0.66 V.
     - comparator_gate_bulk_v and the node rows at every corner.
   * - R5
     - The fine DAC's unit sat in deep weak inversion, so 16 of 40 samples
       stepped backwards at the 511 to 512 carry.
     - serious
     - Fine DAC segmented: 31 unary segments of 32 units in moderate
       inversion, cascoded switches, mirrored down.
     - band_carry on 24 mismatch samples at tt (every carry's DNL above
       -0.5 step).
   * - R6
     - The ring had a stable latched common-mode state.
     - serious
     - Cross-coupled keepers at three quarters of the stage inverter.
     - Ring rows ring_start_op, ring_start_latch and ring_start_ramp at every
       corner. The ramp start at ss stays pending (the bias starts late).
   * - R7
     - Ring phase spacing missed 10 ps at ss and ff, because only ph0 carried
       its real loads.
     - serious
     - Every phase drives its selector input and copies of the divider and
       buffer inputs.
     - ring_phase_error and ring_phase_step at every corner.
   * - R8
     - The DTC's full scale did not track the ring across process (trim
       needed +19% at ff against +16.7%).
     - critical
     - DTC rebuilt on a replica of a ring stage at the ring's current
       density.
     - DTC rows dtc_trim_room, dtc_tracking, dtc_inl, dtc_trim_step and
       dtc_halving at every corner, at the loop's current. The rows are not
       met yet and stand in signoff/pending with their figures.
   * - R9
     - The band plan was judged on the best-centred band only.
     - moderate
     - Hold margin on every band the middle-half rule accepts at 27 °C,
       overlap on every reachable pair, real divider, selector and buffer as
       the ring's loads.
     - band_hold and band_overlap as redefined, in benches/band.py.
   * - R10
     - The loop bench's proof of lock could not fail: its reference run
       stepped by one code every update in gear 1, and a decision stuck at 0
       gave the right sign.
     - critical
     - Two settling starts 8 codes either side of the code that the block
       measurements predict, which must agree within ±2 codes with each
       other and with the prediction; two in-lock runs on transistors whose
       decisions are judged against the waveform; a half-step repeat of the
       target path.
     - benches/loop.py, with tests/test_loop.py: stuck, random and offset
       decision traces fail the in-lock checks and a healthy trace passes.
       The settling runs take about 32 CPU minutes and the in-lock runs
       about 77 each at tt, so both run from ``make loop`` and lock_typical,
       lock_corners, power, spur and period_deviation stand in
       signoff/pending. At tt both in-lock runs ended in a limit cycle
       between 653 and 656 with every judged decision agreeing with the
       waveform, one to three codes above the settled codes and 8 above
       the prediction (README, section 2.1).
   * - R11
     - The logic could hang on a stuck decision, accepted gear indices that
       stop it, and let a FINE write override the sequencer's load.
     - serious
     - A pass is bounded in drive cycles and a timed-out pass fails with a
       status bit; gear indices above 5 are refused; a load discards a
       pending write.
     - Icarus testbenches in tests/logic/ (tb_pass_timeout, tb_gear_index,
       tb_fine_write), run by tests/test_logic.py; each fails on the logic
       before the repair. The same run of benches covers five further
       repairs (tb_loss_at_end, tb_b_range, tb_settled_loss,
       tb_trim_restart, tb_gain_bound).
   * - R12
     - Measurement code without tests, and run_deck did not check that a run
       finished.
     - moderate
     - Known-answer, both-order and garbled-input tests for each function
       named; run_deck fails on a run without its completion marker.
     - tests/test_dco.py, tests/test_frontend.py, tests/test_frontbench.py,
       tests/test_trace.py, tests/test_measure.py, tests/test_loop.py and
       tests/test_selector.py, which drives the selector bench's
       post-processing with stand-in sources.
   * - R13
     - Every transistor run used a 0.7 ns step, so decisions near lock and
       the period figures were set by the integration error.
     - critical
     - At most 0.18 ns a step in every transistor run that measures a time or
       a frequency, with a halving check in each bench.
     - Halving rows in the band, ring, front-end, DTC, selector and supply
       benches, and loop_timing. The supply bench and the ring's phase and
       release runs integrate at trtol 1 (doc/notes/loop-timing-step.md),
       and the ring's phase runs take 0.025 ns against a 0.0125 ns repeat
       (doc/notes/ring-phase-step.md). The loop bench's two target-path
       runs at theta_a integrate at trtol 7 and reltol 1e-4
       (doc/notes/loop-path-integration.md). At trtol 1 the target path
       moved 20 ps at tt and 14 ps at ff on halving against 3.7 and 3.8 ps
       (``luzrc:spec:loop_timing``).

3. Review of the revision
=========================

The revised plan was read again with small calculations. Its findings are
listed below.

.. list-table:: Findings of the revision review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A 25 ps timing tolerance passed a step that flips every decision, and
       judging decisions against the zero crossing flagged half of a healthy
       limit cycle.
     - serious
     - Tolerance of a quarter of a fine step's equivalent; decisions judged
       against the crossing plus the front-end run's effective offset, only
       where the margin exceeds its uncertainty.
     - benches/loop.py and tests/test_loop.py (offset decision trace, honest
       decisions against an offset waveform).
   * - V2
     - The loop bench's runs did not fit their time.
     - serious
     - In-lock runs of 10 cycles after one preset cycle, run two at a time;
       the selector shares one tree; the deck prints its CPU seconds a
       simulated microsecond.
     - Not met: the settling and in-lock runs take about 32 and 77 CPU
       minutes each at tt (384 CPU s a simulated µs in the in-lock runs) and
       run from ``make loop`` only.
   * - V3
     - A ratiometric DTC with MIM units drifts about 2% over temperature
       against a ring node of gate and junction capacitance.
     - serious
     - Unit loads of the ring node's device kinds.
     - dtc_tracking at every corner. The present ring node is mostly MIM and
       the units mix MIM and gate capacitance; 1.45% to 2.25% remains
       (``luzrc:spec:dtc_tracking``, ``dtc-two-point-gain``).
   * - V4
     - A 0.75 V swing took the filter nodes to 1.97 V at ff.
     - serious
     - Rails at VDD/2 ± 0.33 V.
     - filter_node_high and comparator_gate_bulk_v at every corner.
   * - V5
     - The front-end supply rows did not add up to the supply row.
     - serious
     - Supply allocation rebuilt; swing within 0.2% and gain within 1% over
       supply; effective crossing judged without mismatch for its delay and
       on mismatch samples for its supply shift.
     - swing_shift, preamp_gain_shift, effective_supply_a/b and
       effective_supply_difference on 4 mismatch samples at tt, and the
       supply bench. The effective supply rows stand in signoff/pending.

4. Review of the corners work
=============================

The corners work was reviewed after its third landing, with the target path
measured piece by piece at both supply ends, the lock checks fed made-up
traces and the logic's repairs taken out one at a time. Its findings are
listed below.

.. list-table:: Findings of the corners review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The DTC's delay at code 0 fell 505 ps between 1.71 V and 1.89 V at an
       unchanged bias current and DCO period, about 2,800 ppm of common
       shift against 100 ps allocated.
     - critical
     - The DTC on its own regulated rail (luzrc_ldo), its fixed-delay move at
       most 40 ps between the supply ends.
     - The DTC runs on vdtc from luzrc_ldo in every deck. The regulator's
       line row (ldo_line) and the DTC bench's dtc_supply_delay, with the
       regulator in its deck, at every corner and at slow-cold; the supply
       bench's common shift beside shift_ppm. Not met: the rail moves
       2.1 mV at tt, but idtc from the bias reference's base current moves
       2.37% over supply, so the fixed delay still moves 137 to 242 ps
       (``luzrc:spec:dtc_supply_delay``, ``luzrc:spec:supply_shift``).
   * - W2
     - Path runs timed the DTC's first edge after the operating point, which
       came 341 ps later than one drive cycle on.
     - serious
     - Every path timing from the second drive cycle on; the in-lock run
       starts after two preset cycles.
     - The loop bench's path runs read their second cycle
       (SETTLED_CYCLE), and tests/test_loop.py checks that the preset loads
       at the second clk_drv edge with two preset cycles.
   * - W3
     - The proof of lock failed a loop that locks: the settled codes had to
       match a prediction 7 codes off, the first A update after the filter's
       start was counted, and random decisions passed 8 of 1,024 pairs.
     - serious
     - Two settling starts that agree within 2 codes, the prediction printed
       only; one in-lock run after two preset cycles.
     - loop.settling_ok (row settling) and tests/test_lock.py: stuck,
       inverted, random, missing-edge and start-transient traces, healthy
       loops 0 to 4 codes from the start, and the random-pair fraction
       (0.24% of 10,000 seeded pairs pass the settling pair).
   * - W4
     - One corner's proof did not fit CI: the in-lock run at reltol 1e-4
       costs about 150 CPU minutes.
     - critical
     - Block benches measure once a corner, each bench chooses its
       integration by measurement, fewer devices in the deck, the
       kickback into each filter measured.
     - Every run's CPU is printed beside its figures. The in-lock run,
       its twin and the relock run from ``make loop`` only
       (``luzrc:spec:lock_typical``, ``luzrc:spec:lock_corners``).
   * - W5
     - A DTC_GAIN write landing on the calibration start left the sequencer
       in CAL_GAIN for over 40,000 drive cycles with no flag.
     - serious
     - Start takes priority over the load, and CAL_GAIN has the pass time-out
       with its status bit.
     - Directed testbenches in tests/logic/ for the colliding write and for
       a write arriving with a load.

5. Review of the regulated rail and the lean proof
==================================================

The revision for W1 to W5 was read once with small calculations on the
plan's own figures and the kit's threshold spreads.

.. list-table:: Findings of the second corners review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - A 1.5 V rail puts the DTC within 0.1 to 0.27 V of its knee at ss and
       cold, where 10 mV of rail moves the fixed delay 120 to 710 ps.
     - serious
     - The rail as high as the regulator's headroom allows at 1.71 V, ss and
       85 °C; the DTC's fixed-delay row at 40 ps with the regulator in its
       deck, at every corner and at slow-cold.
     - The rail is 1.61 V at tt and 1.623 V at 1.71 V, ss and 85 °C, with
       87 mV across the pass device (row ldo_level); dtc_supply_delay at
       every corner and at ss, -40 °C.
   * - X2
     - Nothing bounded the rail over temperature, while the DTC's full scale
       moves 0.1 to 0.3% for each mV of its rail.
     - serious
     - The regulator's bow after the line through -30 °C and 40 °C at most
       2 mV; the rail's bow in the trim allocation.
     - Row ldo_bow and dtc_tracking with the regulator in the deck. Not met:
       vref bows 2.2 mV at tt and the rail 3.2 to 8.1 mV
       (``luzrc:spec:ldo_bow``).
   * - X3
     - The supply allocation did not close on the measured figures.
     - serious
     - The common 100 ps split among the blocks, the regulator's line row at
       4 mV, A against B broken down piece by piece.
     - The supply bench in the sign-off run prints the parts of A, B and the
       path, the common shift, A against B and the rounding beside shift_ppm.
       A against B is 6 to 10 ps; the common shift 147 to 186 ps, set by the
       DTC's current.
   * - X4
     - At 360 to 390 CPU s a simulated µs the in-lock run alone is 82 to 89
       minutes against 45, and its twin as long again.
     - critical
     - The twin covers the first three drive cycles, the relock is its own
       settling-deck run beside the in-lock run, and a corner that does not
       fit runs its in-lock run from a make target.
     - Each run prints its CPU seconds a simulated µs. Not met: the in-lock
       run, its twin and the relock run from ``make loop`` only.
   * - X5
     - Five A updates, a reversal and "within 3 codes of its start" failed a
       loop whose boundary lies 3.5 codes from the preset about half the
       time.
     - serious
     - Preset at the rounded mean of both settling runs' last 8 codes; first
       reversal by the fifth A update, one direction before it and within
       one code after; one threshold fitted inside the run, with the right
       sense and within 50 ps of the front-end bench's offset.
     - trace.reversal_check and trace.fitted_threshold in the loop bench,
       and tests/test_lock.py with lock points 0 to 4 codes from the start.
       A lock point exactly 4 codes below the start, where the code sitting
       on it decides 0, turns at the sixth update and fails; the tests keep
       that case and expect the failure.

6. Review of the landings on lock and CI time
=============================================

The loop's settled codes lay 5 to 7 codes above the static-code prediction,
and DTC-only runs with the code alternating as the loop drives it traced this
to the DTC. The findings on the DTC are listed below.

.. list-table:: Findings on the DTC after the lock landings
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - A code-9 edge came 118 ps late after code 19 and 130 ps late after
       code 20 against a static code 9, and the first edge after the
       operating point 272 ps late, because an off unit's ramp-side plate
       switched to vss floated near 0 V and was driven below vss by the
       ramp.
     - critical
     - Ramp-side unit switches as pMOS to the DTC's rail, gated by the
       inverted bit, so that an off plate floats near the rail
       (doc/notes/dtc-code-memory.md). The DTC bench times every point with
       the code changed at 180° of each drive cycle, from the third edge on.
     - Rows dtc_memory and dtc_first_edge of the DTC bench at tt, ss and ff,
       with chains that alternate codes 31 and 32 and codes 0 and 63, and
       tests/test_dtc.py (known answers, both orders, garbled input, a
       remembering plate and a late first edge that must fail, a missed or
       swapped target edge that must be refused).
   * - Y2
     - idtc mirrored the DAC's sum node and moved 10.8% over the fine range
       at tt and 3% more at a band step, about 370 ps of fixed delay
       between the supply ends.
     - serious
     - idtc from the bias input current through its own 1:1 mirror and
       diode, ahead of the band and fine currents
       (doc/notes/dac-idtc-base-current.md).
     - Row dtc_idtc of the DTC bench (operating points at the lock band's
       fine codes 0, the lock code and 1023 and the next band's ends, at
       -40, 27 and 85 °C) at tt, ss and ff, and tests/test_dtc.py.

The lock proof was read against made-up traces fed through the loop bench's
own functions and against the CI time. Its findings are listed below.

.. list-table:: Findings on the proof of lock after the lock landings
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y3
     - The in-lock run passed with no judged decision, because each
       decision was judged against a threshold fitted to the same decisions
       with an uncertainty that held every disagreeing one. Random decisions
       passed 12.6% of in-lock runs, and a healthy loop 0.5 to 3 codes above
       its start failed on the 130 ps rest of filter A's start.
     - critical
     - The run starts 4 fine codes above its reference code and B 2 codes
       above its own. Each channel is judged against its own fitted
       threshold with the uncertainty that varies from cycle to cycle, at
       least three decisions are judged with one of A's, the twin and the
       settling runs are checked for cycles and edges, and a malformed trace
       fails with its reason (doc/notes/loop-inlock-judging.md).
     - tests/test_lock.py through in_lock, a_cycle_times, lock_checks and
       settling, with the random pass fractions printed by the test run
       (0.50% for the in-lock run with its twin, 0.10% for settling pairs).
       The run alone passes 1.55% and stands as a listed miss.
   * - Y4
     - Stuck, inverted, random, missing-edge and transient traces ran
       through copies of the checks in the tests, and a missing target edge
       in an A cycle raised ValueError in a_cycle_times.
     - serious
     - The tests replace closed_run with made-up rows and waveforms and
       call the bench's functions.
     - tests/test_lock.py.
   * - Y5
     - The in-lock run could only start after the settling pair, about 60
       minutes into a corner's chain, and cost 391 CPU s a simulated µs, so
       the chain ending in it did not fit CI.
     - critical
     - The in-lock run, its twin and the relock start from the static-code
       prediction beside the settling pair, and the run fails where the
       prediction misses the settled code by more than 2 codes. θ_A is
       placed again from the path run whenever it misses A's crossing by
       more than half a code.
     - Row loop_prediction at tt, ss and ff, and row lock_typical from the
       in-lock run in the sign-off run at tt.

7. Review of the revision after the landings on lock and CI time
================================================================

The revision for Y1 and Y2 was read against the calibration in the plan.

.. list-table:: Findings on the calibration after the DTC current moved
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z4
     - With idtc no longer following the DCO, a gain calibrated with A on
       one selector boundary, up to 1.5% off the tracking frequency,
       misses T_DCO/8 in tracking by as much. A band-sum current would step
       the fixed delay by 180 to 325 ps at a band handover.
     - critical
     - idtc from the bias input current (Y2). The gain is calibrated at the
       two boundaries either side of θ_A and interpolated in θ to θ_A, with
       a single-boundary fallback flagged in STATUS
       (doc/notes/rtl-gain-two-boundaries.md, doc/registers.md section 8).
     - The directed Icarus testbench tb_gain_two_boundaries with its
       planted bug (results stored under the wrong boundary), and row
       dtc_idtc. The model's error after trim with this calibration and the
       logic bench's band handover case are pending (``model``,
       ``logic-bench``).

The revision for Y3 to Y5 was read against the recorded figures. Its
findings on the lock proof are listed below.

.. list-table:: Findings on the lock proof after the revision
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - With one threshold between the last decision 0 and the first
       decision 1, a run started 4 codes above has margins of at best 52,
       37, 22, 7 and 7 ps at tt against an uncertainty of 22.4 ps, so one
       decision is judged.
     - critical
     - The per-cycle uncertainty holds the fixed-code scatter, the walk
       step and the start's rest only. The offset against the reference
       setting and the halving move are added where A's threshold is
       compared with the offset. B's decisions are judged against their
       own threshold.
     - Healthy made-up loops 0 to 3.99 codes off at the fine steps of tt,
       ss and ff pass with at least three judged decisions
       (tests/test_lock.py). A lock point exactly 4 codes off turns at the
       sixth update and stands as a listed miss.
   * - Z2
     - The cost cut planned for the in-lock run needed the default reltol,
       where the deck scatters 14 to 59 ps a cycle.
     - critical
     - The in-lock run keeps reltol 1e-4 and trtol 7 with a 0.09 ns step,
       whose fixed-code scatter was 1.9 ps at tt. The code inverters stay
       kit inverters with merged pairs, because XSPICE bridges moved the
       fixed-code time by 14 ps (doc/notes/loop-deck-cuts.md).
     - The in-lock run prints its setting's scatter and its CPU a simulated
       µs.
   * - Z3
     - The clean-clone run of 73f10e4 used 508 CPU minutes without the
       in-lock, twin and relock runs.
     - critical
     - The relock is preset from the in-lock run's reference code and runs
       beside it. The in-lock run is in the sign-off run at tt, and at ss
       and ff it runs from make loop.
     - The CPU of each bench in the README from the clean-clone run.
   * - Z5
     - A start from the prediction had no defined outcome where the
       prediction missed the settled code.
     - serious
     - The in-lock run's lock check fails where its reference code lies
       more than 2 codes from the settled code, and the sign-off run never
       reruns.
     - tests/test_lock.py (a settled code 3 codes from the reference fails
       check reference).
