# Divider quadrature when slow and cold

## 1. Failure

The selector bench at ss, -40 °C and 1.71 V (schematic, outside the sign-off corners) gave a quadrature error of 23.8 ps against 20 ps. Every falling edge of i, q, ib and qb came 23.8 ps after its place, while every rising edge lay within 0.3 ps of it.

## 2. Cause

Each output is an inverter (pMOS 2.4 µm, nMOS 1.0 µm) on a retiming slave, loaded by both driver sets. The falling output waits for the slave's pMOS stack and then the inverter's nMOS, and the balance between the two directions follows temperature: the falling edges were late by 10.8 ps at tt, 12.7 ps at ff and -40 °C, 23.8 ps at ss and -40 °C, and 0.4 ps at ff, 85 °C and 1.71 V.

## 3. Fix

The four output nMOS are widened to 1.2 µm, which centres the error over temperature. The table gives the largest error from a divider-only deck (the divider with both driver sets, 0.18 ns step, reltol 1e-4, trtol 1, schematic) before and after the change, and with 1.4 µm.

| Condition | nMOS 1.0 µm (ps) | nMOS 1.2 µm (ps) | nMOS 1.4 µm (ps) |
|---|---|---|---|
| tt, 27 °C, 1.8 V | 10.8 | 0.2 | 8.5 |
| ss, 85 °C, 1.71 V | 10.3 | 5.2 | 16.5 |
| ff, -40 °C, 1.89 V | 12.7 | 5.1 | 0.8 |
| ss, -40 °C, 1.71 V | 24.0 | 11.6 | 3.0 |
| ff, 85 °C, 1.71 V | 0.4 | 10.9 | 19.0 |
