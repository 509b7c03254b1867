# luzrc register map

## 1. Access

The register block sits in the clk_drv domain (875 kHz). A transfer uses a four-phase handshake. The master sets reg_addr, reg_we and, for a write, reg_wdata, and then raises reg_req. The logic passes reg_req through a two-flop synchroniser, performs the access and raises reg_ack. For a read, reg_rdata is valid while reg_ack is high. The master then drops reg_req and the logic drops reg_ack. Address, direction and data must be held from the rise of reg_req until reg_ack rises. A phase takes two to three drive cycles, so a complete transfer takes about 6 µs.

All registers are 16 bits wide. Unused bits read as zero, and writes to read-only registers or unused addresses are ignored.

## 2. Map

The registers are listed in the table below.

| Address | Name | Access | Reset | Content |
|---|---|---|---|---|
| 0x00 | CONTROL | read/write | 0x0001 | enable, restart, gear hold and overrides (section 3) |
| 0x01 | STATUS | read | | state, flags and gear (section 4) |
| 0x02 | BAND | read/write | 16 | band code [4:0] |
| 0x03 | FINE | read/write | 512 | fine code [9:0] |
| 0x04 | TARGET | read/write | 2025 | A target θ_A [13:0] in codes of 1/16384 drive cycle |
| 0x05 | B_PHASE | read | 2025 | tracked B code φ_B [13:0] |
| 0x06 | B_AVERAGE | read | 2025 | average φ̄_B [13:0], integer part |
| 0x07 | B_FRACTION | read | 0 | average φ̄_B [7:0], fraction in 1/256 code |
| 0x08 | DTC_GAIN | read/write | 64 | DTC gain in use [6:0] (section 8) |
| 0x09 | BAND_STEP | read/write | 0 | change of fine code across one band step [9:0] |
| 0x0a | TRIM_A0 | read/write | 0x0000 | a0, signed Q13.2 codes |
| 0x0b | TRIM_A1 | read/write | 0x4000 | a1, signed Q2.14 |
| 0x0c | TRIM_C0 | read/write | 0x0000 | c0, signed Q13.2 codes |
| 0x0d | TRIM_C1 | read/write | 0x4000 | c1, signed Q2.14 |
| 0x0e | GEARS | read/write | 0x0020 | start gear [2:0], relock gear [6:4] |
| 0x0f | LOCK | read/write | 0x0106 | lock tolerance [3:0], lock updates [8:4] |
| 0x10 | LOSS | read/write | 0x4018 | loss threshold [5:0], loss updates [14:8] |
| 0x11 | DTC_GAIN_LOWER | read | 64 | gain result at the lower boundary [6:0] (section 8) |
| 0x12 | DTC_GAIN_UPPER | read | 64 | gain result at the upper boundary [6:0] (section 8) |

Gears are given as an index, where index 0 steps the fine code by 32 and index 5 by 1. The default start gear is 32 steps and the default relock gear is 8 steps. Indices 6 and 7 would give a step of zero, so a GEARS write with either index above 5 is ignored as a whole and the register keeps its previous value. A preset gear above 5 is ignored in the same way, and the fine loop then starts in index 0.

## 3. Control

The CONTROL bits are listed below.

| Bit | Name | Function |
|---|---|---|
| 0 | enable | 1 runs the sequencer. 0 stops it in the idle state with all codes held. |
| 1 | restart | Writing 1 restarts from the bias settling wait and repeats the calibration. Reads as 0. |
| 2 | gear_hold | Holds the fine loop in gear 1 and masks the movement test of loss of lock (section 5). |
| 3 | target_override | θ_A is taken from TARGET instead of the polynomial. |
| 4 | band_hold | The band search is skipped and the band in BAND is kept. |
| 5 | cal_skip | The DTC gain calibration is skipped and both boundary results are kept. |
| 6 | b_hold | B tracking is frozen. |

## 4. Status

The STATUS fields are listed below.

| Bits | Name | Function |
|---|---|---|
| 3:0 | state | sequencer state (table below) |
| 4 | locked | lock flag, also on the locked port (section 5) |
| 5 | cal_done | the DTC gain calibration has finished |
| 6 | cal_fail | the calibration failed at both boundaries and the gain was left at its reset value |
| 7 | band_fail | the acquisition passes reached their limit of 16 without settling |
| 10:8 | gear | current gear index |
| 11 | timeout | a pass, the band step measurement or a boundary lock ran out of drive cycles |
| 12 | b_range | while tracking, the B reading mapped to u lay outside the fitted range of p5 |
| 13 | gain_timeout | the sequencer stopped waiting for the result of the DTC gain trim at a boundary |
| 14 | cal_single | the calibration failed at one boundary, and the other boundary's result is used for both |

The flags cal_fail, cal_single, band_fail, timeout, b_range and gain_timeout stay set until a restart or a preset load. A trim write that repeats the band check from TRACK also clears band_fail, timeout and b_range, but not cal_fail, cal_single or gain_timeout, because the calibration is not repeated.

The sequencer states are encoded as follows.

| Code | State | Activity |
|---|---|---|
| 0 | IDLE | stopped, or waiting for the first clock after reset |
| 1 | SETTLE | bias settling wait of 64 drive cycles |
| 2 | SEARCH | binary band search, 8 A decisions a bit |
| 3 | ACQUIRE | fine acquisition with gears, then the B reading check |
| 4 | BAND_MEASURE | lock in the neighbouring band to measure the band step |
| 5 | CAL_LOCK | A locked on a calibration boundary |
| 6 | CAL_GAIN | DTC gain trim loop at that boundary |
| 7 | REACQUIRE | acquisition passes after calibration |
| 8 | TRACK | tracking, lock detection and band handover |

An acquisition pass ends when A is locked and a 16-cycle average of B has been taken with one-code steps only. Each pass, the band step measurement and each boundary lock is limited to 511 drive cycles from the load of the fine code. A pass that reaches the limit counts as failed even when A is locked, because a stuck or random B decision never gives a steady average, and a failed pass is repeated like one whose reading moved. The limit sets timeout, and after 16 passes band_fail is set and the sequence continues. In the directed Icarus testbench of the pass limit (RTL, behavioural decision model), a start-up with B stuck at either value reached TRACK after 24,074 drive cycles (27.5 ms).

The gain trim at a boundary fails when it reaches either end of its range, and also when it has not finished within 16,384 drive cycles (18.7 ms, 128 trim steps). Neither sets timeout. A trim 4% inside either end of its range needs 75 steps, and in the directed Icarus testbench of the bound (RTL, behavioural decision model) trims of 5 and 122 finished after 9,602 drive cycles at each boundary. The sequencer leaves CAL_GAIN on its own after 16,896 drive cycles (19.3 ms), the trim's limit and one pass of 512, if the trim has not reported a result by then. It then aborts the trim, sets gain_timeout, counts the boundary as failed and moves on (section 8). In the directed Icarus testbench of the gain collision (RTL, behavioural decision model), trims whose results were withheld left CAL_GAIN at that limit at both boundaries, and the calibration ended with STATUS 0x2067.

## 5. Lock and loss of lock

The fine loop declares a lock when the fine code has stayed within the lock tolerance for the number of A updates in LOCK, in gear 1. It declares a loss when the code has moved by more than the loss threshold within the number of updates in LOSS, or sits at 0 or 1023, and it then drops to the relock gear. An update that hands the band over, or that applies a FINE write, restarts the loss window instead. The same test runs in every state in which the fine loop runs, so an acquisition pass, the band step measurement and a boundary lock end only on a lock that still holds.

While gear_hold is set, the movement test and the change to the relock gear are masked. A code at either end still ends the lock, because the DCO has then run out of fine range and its frequency is not controlled.

The locked flag is the fine loop's lock while the sequencer is in TRACK. It is withheld while the last B reading, mapped to u, lies outside p5's fitted range of 1900 to 2150 codes and θ_A comes from the polynomial. A user of the clock takes locked to mean that the frequency is within its tolerance, and with u at the clamp θ_A no longer follows temperature. A B decision stuck high moved θ_A from 2068 to its clamp at 1953 in the directed Icarus testbench (RTL, behavioural decision model), which is 4.5% of frequency by calculation at k = 0.98 rad. locked returns when a reading inside the range is taken, while b_range records the event. With target_override set, θ_A does not depend on B and locked is not withheld.

## 6. Side effects

A write to TARGET, TRIM_A0, TRIM_A1, TRIM_C0 or TRIM_C1 recomputes θ_A and, while tracking, restarts the band check from the band search. The calibration is not repeated. A write to FINE is applied at the next A update in place of that update's step, so the step lands at a fixed phase of the limit cycle. A write that is still waiting when the sequencer loads the fine code (at the start of a band search, a pass, the band step measurement or a boundary lock) is discarded, so a FINE write made while the loop is stopped never replaces the load. Writes to BAND, DTC_GAIN and BAND_STEP take effect at once. A DTC_GAIN write loads both boundary results with the written code, so the gain in use is that code at every θ_A. A write during the gain trim also moves the trim to the written code, from which the trim continues, and the results of that calibration then replace the written code. A write that lands on the drive cycle in which a trim starts is dropped, because the trim starts from its reset value of 64. Band handover while tracking is enabled only when BAND_STEP is not zero.

## 7. Target arithmetic

The A target is computed from the B average as

  u = a0 + a1·φ̄_B,   θ_A = c0 + c1·p5(u)

with u clamped to the range over which p5 was fitted (1900 to 2150 codes), which sets b_range while tracking (section 5). p5 is evaluated in v = (u − 2025)/128 by Horner's rule, one multiply a drive cycle, and θ_A is rounded to an integer code and limited to 0 to 16383. A new θ_A is ready 8 drive cycles after a new average. During start-up θ_A is updated only at the end of each acquisition pass, and while tracking after every average of 256 odd cycles.

## 8. DTC gain calibration

The DTC gain is calibrated after the band step measurement, at the two selector boundaries either side of θ_A. The lower boundary is the code (k, 0), where k is θ_A[13:6] when the calibration starts, and the upper boundary is (k + 1, 0). θ_A can still move during CAL_LOCK, but the boundaries are kept for the whole calibration. The DTC's bias current does not follow the DCO frequency, and with A locked on a boundary the DCO runs up to 1.5% away from its tracking frequency, so the gain found at one boundary is not the gain needed at θ_A.

The nearer boundary is calibrated first. A is locked on the boundary in even cycles, and the fine code must stay at least 32 codes from either end. In odd cycles the samplers compare A's crossing with code 64 of the selector step below the boundary, which uses the 64th unit capacitor reserved for calibration and coincides with the boundary when the gain is correct. The trim steps on the sign of the sum of 64 comparisons, and its result is the rounded mean of the trim codes at the last 8 of 16 reversals. Both results are applied together after the second boundary has been tried.

While the trim is not running, the gain in use is the line through the two results, evaluated at θ_A as

  g = g_lower + (g_upper − g_lower)·d/64,   d = θ_A − 64·k

where d is the signed distance of θ_A from the lower boundary in DTC codes. The line is therefore extended beyond both boundaries when θ_A moves to another selector step. g is rounded to the nearest code, with halves rounded up, and limited to 0 to 127. It follows a change of θ_A or of the results one drive cycle later. During the trim the gain in use is the trim code.

A boundary fails when A does not lock on it within 511 drive cycles, when the fine code leaves its range, or when its trim fails (section 4). The outcomes are listed in the table below.

| Boundaries that failed | DTC_GAIN_LOWER and DTC_GAIN_UPPER | Flags |
|---|---|---|
| none | the result of each boundary | none |
| one | the other boundary's result, in both | cal_single |
| both | 64, in both | cal_fail |

A DTC_GAIN write or a preset load sets both results to the same code, so the line is flat at that code and the gain in use equals it from the edge of the load. DTC_GAIN_LOWER and DTC_GAIN_UPPER read the results in use, and writes to them are ignored. A restart keeps the results of the previous calibration until the new one has ended.

The directed Icarus testbench of the two boundaries (RTL, behavioural decision model) gives the lower boundary a model gain of 50 and the upper boundary 70. In both orders of calibration the results were 51 and 71, because the trim alternates between the model gain and the code above it. The gain in use equalled the line at every θ_A checked, including θ_A far enough out to reach 0 and 127. A trim driven into an end at either boundary, or a boundary on which A did not lock, gave the other boundary's result in both registers with cal_single, and both trims driven into an end gave 64 with cal_fail.
