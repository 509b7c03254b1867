# Bias start-up held the cores in a wrong state

## 1. Failure

The first luzrc_bias had a self-biased CTAT core (the Vgs of Mn3 across R2) beside the PTAT core, and a start-up that pulled each core's pMOS diode gate to vss through a strong nMOS. At tt the CTAT core settled with Mn4 in triode, c1 at 0.37 V and the start-up still on, and vref read 1.50 V instead of 0.75 V (DC sweep of the cell, tt, schematic). A second version with R2 across the PTAT core's diode had two operating points and jumped to a high-current one at 60 °C (same sweep).

## 2. Cause

The start-up current was larger than the core current, so it drained the pMOS diode that feeds Mn4 and kept c1 below the level that turns the sense device on. The pfet_01v8 mirrors also needed about 1.2 V of gate drive at 1 µA, which left Mn4 no headroom at 1.71 V. With R2 across the diode, the loop gain of the beta multiplier rose above one once Mn1 left weak inversion.

## 3. Fix

The two cores are separate again. The PTAT core gets a weak kick (Mst3, W/L 0.42/4) that a wide low-Vt sense device (Mst2) switches off as soon as the core runs, and the CTAT core is kept out of its zero state by a trickle from the PTAT gate (Mst4), so it needs no kick of its own. The bias mirrors are pfet_01v8_lvt. The DC solution now has the start-up off, with vref between 0.751 V and 0.759 V from -40 to 85 °C at 1.8 V (same sweep, tt, schematic). A power-up transient of the cell has not been run.

## 4. Kit limit met on the way

A pfet_01v8 of W/L 0.42/20 has no valid model bin at ss (BSIM4 stops on a negative Pclm). The pull-up Mst1 is 0.42/8.
