# DTC bench timed as the loop drives it

## 1. Cost

Timing each DTC edge one drive cycle (1.1429 µs) after the last, as the loop does, costs 13.5 CPU s an edge at a 0.18 ns maximum step over the whole cycle (tt, throwaway runs of a static code-32 chain), about 1,700 s for the bench's 124 edges. The step is therefore held to 0.18 ns only from 0.5 ns before each edge to the end of its window, by a square wave whose every toggle is a breakpoint, and the idle rest of the cycle runs at up to 5 ns. At reltol 1e-5 that cost 3.3 s an edge.

## 2. Failure: a long PWL given to alter

The first version loaded every chain into one ngspice run and changed the waves with `alter @v[pwl] = [ ... ]`. On a line of about 8,000 characters ngspice garbled the PWL without an error (a 0/1 square wave of 800 points read back as the time itself), so the breakpoint wave of a long chain lost its later windows, and a halved run's last edges came 1 to 2.5 ps early. Each chain is now its own ngspice run with its waves written in the netlist on continuation lines, which held 20,000 points in a check.

## 3. Failure: scatter of the halved runs

At reltol 1e-5 halving the step moved single edges by 1.2 to 1.7 ps, not in common: the memory figure moved from 2.93 to 3.24 ps and the INL by 0.025 step, against a tenth of their margins of 0.2 ps and 0.002 step. Other ways of holding the step were tried on the same chain (tt): a 0.18 ns step over the whole cycle gave 10764.3 to 10764.5 ps for code 32 and 0.09 ns the same, but at four times the cost; two pacing sinusoids in quadrature on capacitors, switched on around each edge, gave a largest step of 0.153 ns at 280 MHz and 10764.6 to 10764.9 ps, and 10765.5 ps at 560 MHz.

Fix: reltol 1e-6 for the DTC chains. Halving then moved each edge by 0.20 to 0.33 ps, nearly in common, and the memory figure by under 0.1 ps (code 31 against 32: 2.80 ps at both steps), for about twice the CPU (5.5 s an edge).
