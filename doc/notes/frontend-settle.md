# Front-end crossings in the second drive cycle

## 1. Finding

The front-end bench measures its crossings in the third drive cycle after the operating point. Measuring them one cycle earlier would save about 40% of the whole front end's run time, so the bench was run with the crossings taken in the second drive cycle (front-end bench, tt, schematic, stopped after its supply runs). The following table compares both with the bench as committed.

| Figure           | Third cycle | Second cycle |
|------------------|-------------|--------------|
| crossing_a_deg   | 50.0344     | 50.0059      |
| crossing_b_deg   | 45.9744     | 45.9543      |
| drive_shift_a_ps | 77.81       | 79.29        |
| drive_shift_b_ps | 62.38       | 64.06        |
| node_min_v       | 0.117501    | 0.117936     |

The crossings of the second cycle lie 90 ps (A) and 64 ps (B) earlier, and both drive shifts grow by about 1.6 ps.

## 2. Decision

The front end is not settled to picoseconds in its second drive cycle, so the bench keeps two settling cycles before the measured one. Whether the third cycle is settled to a picosecond has not been measured. A run with a fourth cycle would show it.
