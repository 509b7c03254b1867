# In-lock run that judged none of its corrections

## 1. Failure

Fed made-up traces through the loop bench's own functions, the in-lock checks passed a run in which no decision was judged. Each A decision was judged against a threshold fitted to the same decisions, with an uncertainty of 22 to 36 ps that held the whole fixed-code scatter, the halving move and the offset against trtol 1. In the tt run through the bench's functions only the first of five decisions was judged, in the rest of filter A's start. Random decisions passed 12.6% of in-lock runs. A healthy loop whose lock point lay 0.5 to 3 codes below its start failed on that 130 ps rest, the twin's own cycle and edge checks were not gated, a reversal at the second update passed one_direction whatever its sense, the settling runs counted no edges, and a missing target edge in an A cycle raised ValueError. Most bad-trace tests ran through copies of the checks in the tests.

## 2. Cause

The uncertainty that decided whether a decision was judged summed terms common to the whole run with terms that vary from cycle to cycle, and a fit to the run's own decisions can only leave a disagreeing decision inside an uncertainty of that size. The run started on its settled code, so its corrections carried half a fine step, about 7 ps.

## 3. Fix

The in-lock run starts 4 fine codes above its reference code and B 2 codes above its own, so the first corrections carry 45 to 60 ps for A and 105 ps for B. Each channel's decisions are judged against their own fitted threshold with the uncertainty that varies from cycle to cycle: the fixed-code scatter of the deck's setting, the front end's walk step, and in each channel's first cycle the rest of its filter's start, measured in the run as the move of the crossing after its d0 into the next cycle. The offset against the reference setting and the halving move are common to the run and are added where A's threshold is compared with the front-end bench's effective offset (50 ps). B's threshold is known only to one B code (70 ps), so the offset is measured from the bracket between B's last decision 0 and first decision 1. At least three decisions must be judged, one of them A's, and every judged one must agree. The twin is checked for cycles, edges and code moves as the run is, and its decisions must equal the run's where both runs judge them. A settling run counts its stand-in's DCO periods on the stand-in's drive phase and its target edges in every drive cycle. A malformed trace fails with its reason printed.

The first drive cycle after the operating point has A's crossing 1.2 ns late (fixed-code path run at tt), so the in-lock run keeps two preset cycles.

## 4. Tests

tests/test_lock.py feeds made-up rows and waveforms through in_lock, a_cycle_times, lock_checks and settling, with closed_run replaced. Stuck, inverted (also with the plant's sense turned so that the code still cycles), missing-edge, garbled-code and transient traces fail, and healthy loops with lock points 0 to 3.99 codes below the start pass at the fine steps of tt, ss and ff (15.01, 13.90 and 15.37 ps). The test run prints the measured fractions below (fixed seeds).

| Case | Runs | Pass |
|---|---|---|
| in-lock run and twin, both deciding at random | 2,000 | 0.50% |
| in-lock run alone, deciding at random | 2,000 | 1.55% |
| settling pair, each run deciding at random | 2,000 | 0.10% |
| healthy lock points drawn anywhere 0 to 4 codes below the start | 600 | 96.5% |

Three cases stay in as listed misses (strict xfail). The run alone passes random decisions in 1.55% of runs, because each channel's threshold is fitted to its own decisions and A's 50 ps window around the offset holds more than three fine codes. A lock point exactly 4 codes below the start turns at the sixth update. Of the drawn healthy lock points, 2.5% fail after_within where the rest of A's start turns the first decision, and 1.0% fail twin_decisions where the twin's own scatter turns a decision that both runs judge.
