# DTC fixed delay against the supply

## 1. Failure

With the DTC on vdtc from luzrc_ldo, the fixed delay (code 0, read from the third edge on) still moves by more than the 40 ps of the project row dtc_supply_delay between 1.71 V and 1.89 V. The figures are given in the table below (DTC bench, signoff sim, schematic, luzrc_ldo fed from the bias reference at the same supply, trim at the needed gain).

| Corner | Temperature | Delay at 1.71 V | Delay at 1.89 V | Move | Unit |
|---|---|---|---|---|---|
| tt | 27 °C | 9381.5 | 9223.2 | 158.3 | ps |
| ss | 85 °C | 8945.2 | 8807.9 | 137.3 | ps |
| ss | -40 °C | 9547.0 | 9305.1 | 241.9 | ps |
| ff | -40 °C | 9815.3 | 9597.5 | 217.8 | ps |

On vdd the same delay moved by 505 ps at tt.

## 2. Cause

The rail holds. The current into the DTC does not. Operating points of the DTC deck at tt and 27 °C (bias, DAC, luzrc_ldo and DTC at gain 199, hand-run deck, schematic) gave the figures below.

| Supply | vref | vdtc | idtc | Unit |
|---|---|---|---|---|
| 1.71 | 0.7473 | 1.6038 | 7.422 | V, V, V, µA |
| 1.89 | 0.7574 | 1.6017 | 7.598 | V, V, V, µA |

The rail moves by 2.1 mV, which accounts for about 11 ps at 5.4 ps/mV. idtc rises by 2.37% with the supply, and the ramp runs at a current proportional to idtc, so the 9.3 ns delay shortens by roughly that share. idtc is the bias reference's base current mirrored through luzrc_dac, and vref, made in the same cell, moves by 1.35% over the same range.

## 3. Fix

The DTC cannot remove a move of its own input current, and idtc must stay on the base current for the reasons given in the architecture (section 3). The base current of luzrc_bias has to hold within about 0.4% between 1.71 V and 1.89 V at every corner and at -40 °C, so that 9.3 ns moves by under 40 ps together with the rail's share. No fix has been made in the DTC.
