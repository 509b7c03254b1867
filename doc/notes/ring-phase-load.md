# Ring phases loaded unequally

## 1. Failure

The phase spacing error was 15.2 ps at ss and 19.7 ps at ff against 10 ps, all of it between ph0 and the other phases (band bench, ss and ff, schematic).

## 2. Cause

ph0 drives the divider's clock inputs and the output buffer besides its selector input, while ph1 to ph7 carried 30 fF MIM dummies in their place. Gate capacitance and MIM move in opposite directions across process, so the dummies matched ph0 at no corner but tt.

## 3. Fix

Each of ph1 to ph7 now drives copies of the devices that ph0 sees in the divider and the output buffer, sized as in those cells: the retime inverter (3.0/1.5 µm), the TSPC clock gates lumped into one inverter (1.6/1.25 µm) and the buffer's first inverter (1.0/0.42 µm), all at L = 0.15 µm. Every phase also drives its own selector input. The ring bench loads the ring with the real divider, selector and output buffer, so the row judges the real loads.

## 4. Measurement

The phase buffers switch in about 100 ps. At the 0.18 ns step the worst spacing read 12.3 ps at tt, and 4.3 ps at 0.09 ns (ring bench runs at both steps, tt, schematic), so the error at 0.18 ns is numerical. The phase runs use a finer step, now 0.025 ns, and are checked by halving it.

Released from the symmetric operating point, the ring starts on numerical noise, so runs at the two steps start at different times and were still settling differently in the same window (4.35 ps at 0.05 ns against 3.40 ps at 0.025 ns, tt, schematic). The phase runs therefore start from a fixed differential pattern. The divider's first stage loads ph0 differently on alternate cycles (ph0 to ph1 reads 4.4 ps and 2.2 ps on alternate cycles at tt), so the spacings are averaged over whole pairs of cycles.
