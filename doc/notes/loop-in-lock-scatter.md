# In-lock run: crossing-to-target scatter at a 0.18 ns step

## What failed
An in-lock run on transistors at tt (blocks before the merge of the current
main branch, 0.18 ns step) started at fine code 600 and decided 0 on all five
A updates. Against filter A's crossing moved by the front-end run's effective
offset (-4.06 ns), the margins of its settled A cycles were -35.5, -2.6,
+40.7 and +7.3 ps while the code fell by one each time, so the margin moved
by -33 to +43 ps a step where the loop's gain gives about +15 ps. The
decision at +40.7 ps disagreed with the waveform. The output showed
sidebands of -38.8 dBc at 875 kHz and 437.5 kHz and 364 ps of period
deviation over its last eight drive cycles (not a locked window).

## Cause
The deck's crossing-to-target time scatters by about ±30 ps from one A cycle
to the next at this step, twice a fine step's equivalent, and the front-end
run's effective offset comes from a bench with ideal bias currents and an
ideal vref, whereas the loop deck uses luzrc_bias. Both are open.

## Fix
None yet. The bench judges a decision against the waveform only where its
margin exceeds the front-end walk step, the half-step timing move and one
fine step's equivalent together, and the timing row reports the half-step
move of the settled crossing-to-target time.
