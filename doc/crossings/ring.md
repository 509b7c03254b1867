# Ring at the crossings of the specification's ranges

## 1. Runs

The ring bench was run once outside CI at the crossings that the specification's ranges allow, on the schematic, with the divider, selector and output buffer as the phases' loads. These runs used the bench without its half-step phase run, to fit the CPU time, so their phase figures carry no step check. Band 16 and fine 512 were used throughout. The corners were a temporary configuration in build/ and are not committed. The ff_rc_high run was started and stopped unfinished, so that crossing has not been run.

The corners run are listed in the next table.

| Corner     | Process | Supply (V) | Temperature (°C) | Resistors and capacitors |
|------------|---------|------------|------------------|--------------------------|
| ss_cold    | ss      | 1.71       | -40              | high                     |
| ff_hot_low | ff      | 1.71       | 85               | low                      |
| ss_rc_low  | ss      | 1.71       | 85               | low                      |
| ff_rc_high | ff      | 1.89       | -40              | high                     |

## 2. Results

The figures are given in the next table, beside the specification corners' runs of the same bench (ss and ff without the half-step run, tt in full). A start count is the full-swing cycles on the slowest phase in the window of its row (0.3 µs to 0.55 µs after release, or 1.0 µs to 1.3 µs for the 1 µs ramp), against at least 4.

| Corner     | Start from operating point | Start from latched pattern | Start after ramp | Phase error (ps) | Frequency (MHz) | DCO power (mW) | CPU (s) |
|------------|----------------------------|----------------------------|------------------|------------------|-----------------|----------------|---------|
| tt         | 8                          | 8                          | 7                | 3.37             | 32.64           | 0.387          | 626     |
| ss         | 6                          | 6                          | 3                | 4.10             | 25.48           | 0.305          | 353     |
| ff         | 10                         | 10                         | 11               | 5.10             | 43.28           | 0.504          | 801     |
| ss_cold    | 6                          | 6                          | 0                | 2.70             | 25.89           | 0.301          | 298     |
| ff_hot_low | 10                         | 10                         | 11               | 3.71             | 40.08           | 0.420          | 384     |
| ss_rc_low  | 10                         | 10                         | 8                | 3.22             | 40.30           | 0.402          | 345     |

## 3. Findings

The ring starts from its operating point and from the latched pattern at every corner run, and its phase spacing stays within 10 ps. It misses the ramp start-up row when slow. At ss_cold the DCO supply current was still rising (59 µA at 1.0 µs, 81 µA at 1.3 µs) and no phase had switched by 1.3 µs, because the bias starts late in the ramp and the DAC current then settles ictl slowly across the starve devices' gates. The same cause gives 3 cycles instead of 4 at ss, where the row ring_start_ramp is missed. The slow and cold case is listed here as unmet and not mended.

At ss_rc_low the low bias resistors raise the DCO current, and band 16, fine 512 runs at 40.30 MHz against 25.48 MHz at ss. This moves the band that holds 28 MHz far from its place at ss, which the band plan has to cover. Its cause is described in the note on the late start after a ramp.
