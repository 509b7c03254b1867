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
| 0x08 | DTC_GAIN | read/write | 256 | DTC gain in use [8:0] (section 8) |
| 0x09 | BAND_STEP | read/write | 0 | change of fine code across one band step [9:0] |
| 0x0a | TRIM_A0 | read/write | 0x0000 | a0, signed Q13.2 codes |
| 0x0b | TRIM_A1 | read/write | 0x4000 | a1, signed Q2.14 |
| 0x0c | TRIM_C0 | read/write | 0x0000 | c0, signed Q13.2 codes |
| 0x0d | TRIM_C1 | read/write | 0x4000 | c1, signed Q2.14 |
| 0x0e | GEARS | read/write | 0x0020 | start gear [2:0], relock gear [6:4] |
| 0x0f | LOCK | read/write | 0x0106 | lock tolerance [3:0], lock updates [8:4] |
| 0x10 | LOSS | read/write | 0x4018 | loss threshold [5:0], loss updates [14:8] |
| 0x11 | DTC_GAIN_LOWER | read | 256 | gain result at the lower boundary [8:0] (section 8) |
| 0x12 | DTC_GAIN_UPPER | read | 256 | gain result at the upper boundary [8:0] (section 8) |
| 0x13 | DTC_GAIN_SLOPE | read/write | 0x0000 | gain drift against φ̄_B, signed Q2.14 gain codes per code (section 9) |
| 0x14 | DTC_GAIN_B | read | 2025 | φ̄_B [13:0] when the gain results were last set (section 9) |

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

The gain trim at a boundary fails when it reaches either end of its range, and also when it has not finished within 16,384 drive cycles (18.7 ms, 128 trim steps). Neither sets timeout. A trim 4% inside either end of its range needs about 32 steps, and in the directed Icarus testbench of the bound (RTL, behavioural decision model) trims of 20 and 491 finished after 4,098 and 3,970 drive cycles at each boundary. Stepped one code at a time from 256, the same trims would need about 250 steps, and in a variant of the RTL that steps so, both ran into the limit. The sequencer leaves CAL_GAIN on its own after 16,896 drive cycles (19.3 ms), the trim's limit and one pass of 512, if the trim has not reported a result by then. It then aborts the trim, sets gain_timeout, counts the boundary as failed and moves on (section 8). In the directed Icarus testbench of the gain collision (RTL, behavioural decision model), trims whose results were withheld left CAL_GAIN at that limit at both boundaries, and the calibration ended with STATUS 0x2067.

## 5. Lock and loss of lock

The fine loop declares a lock when the fine code has stayed within the lock tolerance for the number of A updates in LOCK, in gear 1. It declares a loss when the code has moved by more than the loss threshold within the number of updates in LOSS, or sits at 0 or 1023, and it then drops to the relock gear. An update that hands the band over, or that applies a FINE write, restarts the loss window instead. The same test runs in every state in which the fine loop runs, so an acquisition pass, the band step measurement and a boundary lock end only on a lock that still holds.

While gear_hold is set, the movement test and the change to the relock gear are masked. A code at either end still ends the lock, because the DCO has then run out of fine range and its frequency is not controlled.

The locked flag is the fine loop's lock while the sequencer is in TRACK. It is withheld while the last B reading, mapped to u, lies outside p5's fitted range of 1900 to 2150 codes and θ_A comes from the polynomial. A user of the clock takes locked to mean that the frequency is within its tolerance, and with u at the clamp θ_A no longer follows temperature. A B decision stuck high moved θ_A from 2068 to its clamp at 1953 in the directed Icarus testbench (RTL, behavioural decision model), which is 4.5% of frequency by calculation at k = 0.98 rad. locked returns when a reading inside the range is taken, while b_range records the event. With target_override set, θ_A does not depend on B and locked is not withheld.

## 6. Side effects

A write to TARGET, TRIM_A0, TRIM_A1, TRIM_C0 or TRIM_C1 recomputes θ_A and, while tracking, restarts the band check from the band search. The calibration is not repeated. A write to FINE is applied at the next A update in place of that update's step, so the step lands at a fixed phase of the limit cycle. A write that is still waiting when the sequencer loads the fine code (at the start of a band search, a pass, the band step measurement or a boundary lock) is discarded, so a FINE write made while the loop is stopped never replaces the load. Writes to BAND, DTC_GAIN and BAND_STEP take effect at once. A DTC_GAIN write loads both boundary results with the written code, so the gain in use is that code at every θ_A. A write during the gain trim also moves the trim to the written code, from which the trim continues with its current step size, and the results of that calibration then replace the written code. A write that lands on the drive cycle in which a trim starts is dropped, because the trim starts from its reset value of 256. A DTC_GAIN write also takes the current φ̄_B into DTC_GAIN_B, so the written gain is in use at once and then follows the drift slope (section 9). A write to DTC_GAIN_SLOPE takes effect at once and does not restart anything. Band handover while tracking is enabled only when BAND_STEP is not zero.

## 7. Target arithmetic

The A target is computed from the B average as

  u = a0 + a1·φ̄_B,   θ_A = c0 + c1·p5(u)

with u clamped to the range over which p5 was fitted (1900 to 2150 codes), which sets b_range while tracking (section 5). p5 is evaluated in v = (u − 2025)/128 by Horner's rule, one multiply a drive cycle, and θ_A is rounded to an integer code and limited to 0 to 16383. A new θ_A is ready 8 drive cycles after a new average. During start-up θ_A is updated only at the end of each acquisition pass, and while tracking after every average of 256 odd cycles.

## 8. DTC gain calibration

The DTC gain is calibrated after the band step measurement, at the two selector boundaries either side of θ_A. The lower boundary is the code (k, 0), where k is θ_A[13:6] when the calibration starts, and the upper boundary is (k + 1, 0). θ_A can still move during CAL_LOCK, but the boundaries are kept for the whole calibration. The DTC's bias current does not follow the DCO frequency, and with A locked on a boundary the DCO runs up to 1.5% away from its tracking frequency, so the gain found at one boundary is not the gain needed at θ_A.

The nearer boundary is calibrated first. A is locked on the boundary in even cycles, and the fine code must stay at least 32 codes from either end. In odd cycles the samplers compare A's crossing with code 64 of the selector step below the boundary, which uses the 64th unit capacitor reserved for calibration and coincides with the boundary when the gain is correct. The trim steps on the sign of the sum of 64 comparisons. It starts from 256 with steps of 32 codes and halves the step at each reversal, so it crosses the 512-code range in a few steps. A coarse step that would reach either end stops one code short of it. Once the step is one code, the trim counts 16 reversals, and its result is the rounded mean of the trim codes at the last 8 of them. Both results are applied together after the second boundary has been tried.

While the trim is not running, the gain in use is the line through the two results, evaluated at θ_A as

  g = g_lower + (g_upper − g_lower)·d/64,   d = θ_A − 64·k

where d is the signed distance of θ_A from the lower boundary in DTC codes, plus the drift term of section 9. The line is therefore extended beyond both boundaries when θ_A moves to another selector step. g is rounded to the nearest code, with halves rounded up, and limited to 0 to 511. It follows a change of θ_A, of φ̄_B or of the results one drive cycle later. During the trim the gain in use is the trim code.

A boundary fails when A does not lock on it within 511 drive cycles, when the fine code leaves its range, or when its trim fails (section 4). The outcomes are listed in the table below.

| Boundaries that failed | DTC_GAIN_LOWER and DTC_GAIN_UPPER | Flags |
|---|---|---|
| none | the result of each boundary | none |
| one | the other boundary's result, in both | cal_single |
| both | 256, in both | cal_fail |

A DTC_GAIN write or a preset load sets both results to the same code, so the line is flat at that code and the gain in use equals it from the edge of the load. DTC_GAIN_LOWER and DTC_GAIN_UPPER read the results in use, and writes to them are ignored. A restart keeps the results of the previous calibration until the new one has ended.

The directed Icarus testbench of the two boundaries (RTL, behavioural decision model) gives the lower boundary a model gain of 200 and the upper boundary 280. In both orders of calibration the results were 201 and 281, because the trim alternates between the model gain and the code above it. The gain in use equalled the line at every θ_A checked, including θ_A far enough out to reach 0 and 511. A trim driven into an end at either boundary, or a boundary on which A did not lock, gave the other boundary's result in both registers with cal_single, and both trims driven into an end gave 256 with cal_fail.

## 9. Gain drift with temperature

At a frozen trim the DTC's full scale over T_DCO/8 moves by about 0.8% from -40 °C to 85 °C (DTC bench, schematic, in the note on the DTC on a replica of one ring stage), against ±0.3% allowed, so one calibration at start-up does not hold over temperature. The drift is taken up through the B reading. Outside the trim the gain in use is

  g = g_lower + (g_upper − g_lower)·d/64 + s·(φ̄_B − φ̄_cal)

where s is DTC_GAIN_SLOPE in gain codes per code of φ̄_B, φ̄_B is the integer part of the B average (B_AVERAGE), and φ̄_cal is DTC_GAIN_B. s is a signed Q2.14 number, so it covers −2 to +2 gain codes per code in steps of 1/16384. Both terms are added with 14 fraction bits and rounded once, as in section 8. DTC_GAIN_B takes φ̄_B when a calibration ends, when DTC_GAIN is written, and takes the preset B code at a preset load, so the drift term starts from zero at each of them. With s at its reset value of 0 the gain in use is that of section 8.

s is set at trim from the calibrations at the two trim temperatures, -30 °C and 40 °C. At each temperature the calibration runs with DTC_GAIN_SLOPE at 0, and in TRACK the gain g_i (DTC_GAIN), θ_i (TARGET), φ_i (B_AVERAGE) and the slope of the line m_i = (DTC_GAIN_UPPER − DTC_GAIN_LOWER)/64 are read. Then

  s = ((g_2 − g_1) − m·(θ_2 − θ_1)) / (φ_2 − φ_1),   m = (m_1 + m_2)/2

and DTC_GAIN_SLOPE is written with 16384·s, rounded. The term m·(θ_2 − θ_1) is taken out because the line of a start-up calibration already moves the gain as θ_A follows temperature.

The directed Icarus testbench of the gain drift (RTL, behavioural decision model) calibrates with the B reading at 2100, model gains of 200 and 280 and θ_A at 2000, where the line gives 221. With s = +0.375 the gain in use was 236 at φ̄_B = 2140 and 206 at 2060, and with s = −0.375 it was 236 at 2060. Halves rounded up at 2104 and 2096 (223 and 220), the line and the drift term were rounded together at θ_A = 2001 and φ̄_B = 2106 (225, where separate rounding gives 224), and s = +1.5 took the gain to its limits of 511 at 2300 and 0 at 1900. A DTC_GAIN write of 300 at 1900 was in use at once and gave 330 at 1920. With the sign of the reading's move reversed as a planted bug, the same testbench reported 11 failures.
