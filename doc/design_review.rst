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
     - Pending with the supply bench (``luzrc:spec:supply_shift``).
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
