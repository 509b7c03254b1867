# luzrc_selector, one tree for the edge and the window

## 1. Design

The selector passes one rising edge of the phase ph[sel_ph] in each drive cycle, in the DCO cycle that follows the one in which the divider state st equals sel_st. Each phase enters through its own inverter, so every ring node carries the same load whatever the code. An 8:1 tree of transmission gates, switched by sel_ph and its complements, picks one inverted phase (tree_out). Two inverters on tree_out give psel, which feeds only the edge gate, and wclk with its complement wclk_b, which clock the window. The edge gate is a NAND of psel and window followed by an inverter into the DTC.

The state is compared bit by bit. Each bit uses an inverter on sel_st and an XOR of four devices that passes st through a transmission gate when sel_st is 0 and inverts it, powered from sel_st and its complement, when sel_st is 1. A five-input NOR of the five XOR outputs gives match.

The window is two C2MOS latches clocked by the selected phase itself. The first (window_mid) is transparent while wclk is high and the second (window) while wclk is low, so window changes only while psel is low and the gate passes whole pulses. Their input window_in is taken from match through two transmission gates in parallel. One conducts while wclk is low, so that window_in holds the value of match at the rising edge of the phase. The other conducts while sel_ph2 is 0, so that phases 0 to 3 take match directly at their falling edge.

## 2. Window timing

The table gives, for the target edge at position p (in eighths of a DCO cycle) of cycle s, the edge on which match is sampled. Every sample falls at positions 4 to 7 of cycle s − 1, at least half a DCO cycle (17.9 ns) after the state changed on ph0 and about 4 ns before it changes again. The ripple through the divider to st4 and st3 takes about 3 ns at tt (a 0.5 ns step run, schematic), so it never reaches a sample.

| Phases | Sampled on | Position of the sample | Path to window |
|---|---|---|---|
| 0 to 3 | falling edge before the target | p + 4 of cycle s − 1 | window_mid, window |
| 4 to 7 | rising edge one cycle before the target | p of cycle s − 1 | hold on window_in, window_mid, window |

The window nodes are dynamic and hold for at most half a DCO cycle. They are safe only while no code change makes match true near a change of the tree. The logic sets new codes at 180° of the drive cycle, sixteen DCO cycles after i rises, while the crossings lie between 30° and 70° (targets in cycles 2 to 6). At the moment of a code change match is then false for the old code, the new code and every mix of their bits, so a glitch of the selected phase during the change clocks only zeros through the window, and no edge is passed. A code may change only after the previous edge has passed and while the state differs from the old code, the new code and every mix of their bits.

## 3. Ports

The port order is that of the previous selector.

| Port | Direction | Function |
|---|---|---|
| ph0 to ph7 | input | ring phases, ph[k] rising k/8 of a DCO cycle after ph0 |
| st4 to st0 | input | divider state, MSB first, changing just after ph0 rises |
| sel_st4 to sel_st0 | input | state of the cycle before the edge, MSB first |
| sel_ph2 to sel_ph0 | input | phase of the edge |
| edge | output | rising on the selected phase, high for half a DCO cycle |
| vdd, vss | supply | |

## 4. Size

The selector holds 114 transistors against 192 in the previous design, which had a second tree for the window clock, two retiming flops clocked by fixed phases and 16 phase inverters. In the selector bench (tt, 27 °C, 1.8 V, schematic) the edge follows its phase by 345 ps, and the code of every edge lies on the grid set by i.
