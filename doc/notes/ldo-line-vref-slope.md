# Regulator rail follows the reference's own supply slope

## 1. Failure

The rail is made from vref with a divider gain of about 2.5, and vref itself moves by 9 to 13 mV between 1.71 V and 1.89 V (operating points of luzrc_bias alone, tt, ss and ff at -40 °C to 85 °C, schematic). With a plain divider the rail would move by 22 to 33 mV over the supply range against a 4 mV row.

## 2. Fix

A resistor of 160 divider units from vdd into the feedback node (RS0 to RS9) gives the rail a negative vdd share that cancels the average slope of vref. The divider legs (RU, RL) use identical 13 µm units, so their ratio holds over temperature. The regulator's own line rejection is far below the remainder, because the amplifier's mirror load and the native follower keep the pass gate referred to vdd.

## 3. Still open

The slope of vref falls with temperature and differs between corners (from 0.050 at ff, 85 °C to 0.072 at ss, -40 °C), while the cancelling share is a fixed ratio. The remaining move is the difference, multiplied by the divider gain. Over the share sizes tried (112 to 160 units), the worst move at the two temperature ends stayed at 4.9 mV or more over the three corners, and a linear fit of those runs gave no share below 4.6 mV. The share was therefore set to meet the row at tt and ff and leave ss over.

The table gives the moves of the final bench runs at each corner, with the DTC's DC load (ldo bench, schematic).

| Corner | Move at -40 °C | Move at 85 °C |
|---|---|---|
| tt | 3.54 mV | 2.74 mV |
| ss | 5.96 mV | 1.75 mV |
| ff | 1.91 mV | 3.33 mV |

The lasting fix is in the reference. Cascoded output mirrors in luzrc_bias (Mv1, Mv2, lvt pMOS of 2 µm with about 1 V across them) would lower the slope of vref and its spread together.

## 4. Attempt: cascodes biased from a long diode

Mv1 and Mv2 were given lvt pMOS cascodes (Mc1, Mc2, W=8 L=0.5 µm) whose gate came from a diode (W=0.42 L=16 µm) fed by one Mn1 unit at n1. R3 was lengthened to 124.6 µm to restore vref, and the divider was changed to 24 upper and 19 lower units with a supply share of 269 units to match the lower slope. The run was a scratch copy of luzrc_bias and luzrc_ldo (SPICE level, schematic devices), in the regulator bench's DC deck with its own line and bow functions at a 15 µA load, about 1 CPU s a corner. That deck gives the unchanged cell's figures within 0.07 mV of the bench.

The slope of vref fell to 0.028 to 0.046 and the rail met the row. The table gives the figures before and after.

| Corner | Line, before | Line, after | Bow, after | Swing shift at 27 °C, before | Swing shift at 27 °C, after |
|---|---|---|---|---|---|
| tt | 3.53 mV | 3.42 mV | 0.42 mV | -0.03 % | -0.65 % |
| ss | 6.00 mV | 3.20 mV | 2.77 mV | +0.08 % | -0.59 % |
| ff | 3.37 mV | 3.30 mV | 3.40 mV | -0.11 % | -0.69 % |

The drive rails (luzrc_drvref) carry their own supply share, balanced against the old slope of vref, so their swing shift between 1.71 V and 1.89 V went past its 0.2 % row. The diode also let the source-drain voltage of Mv1 rise by 0.23 V over temperature, and the bow at ss and ff moved in opposite directions with its length (8, 12 and 16 µm tried). The bias currents did not move. Not kept.

## 5. Attempt: cascodes at the core's current density, with a supply share into vref

The cascode gate is now one Mp1 diode and one Mc1 diode in series, each at the density of the device it copies, so Mv1 and Mv2 see the source-drain voltage of the Mp1 diode (0.57 to 0.70 V) at every supply and temperature. This removes the mirrors' own supply slope, and vref keeps only the core's slope of 0.029 to 0.041. A res_xhigh_po resistor from vdd into vref then adds back a supply share of about 0.022, set by a resistor ratio, which brings the slope to 0.052 to 0.063 (before 0.050 to 0.072). The regulator's share of 160 units and the drive rails' share therefore stay as they are. A hot leak at vref (Mk) is part of the same change and is described with the rail's bow.

The devices below are added to or changed in luzrc_bias. luzrc_ldo is unchanged.

| Device | Change | Reason |
|---|---|---|
| Mv1, Mv2 | drains to va and vb | cascoded |
| Mc1, Mc2 | pfet_01v8_lvt W=8 L=0.5, va/vb to vref, gate vcas, body vdd | cascodes |
| Mcr | pfet_01v8_lvt W=1 L=2, diode from vdd to vr | Mp1's density at a quarter of the current |
| Mcb | pfet_01v8_lvt W=2 L=0.5, diode from vr to vcas, body vdd | Mc1's density at a quarter of the current |
| Mcn | nfet_01v8 W=10 L=1, vcas to vss, gate n1 | one Mn1 unit |
| RX | res_xhigh_po W=0.35 L=675, vdd to vref | supply share of vref |
| R3 | L from 121.8 to 121.3 µm | vref level with RX |
| Mk | nfet_01v8_lvt W=10 L=1 mult=4, vref to vss, gate r1 | hot leak |
| Cw_vcas, Cw_vr, Cw_va, Cw_vb | 2, 1, 1, 1 fF | wire estimates |

The run was a scratch copy of the schematic, netlisted with xschem, in the regulator bench itself with its own measurement functions. The table gives its figures before and after at each corner, with the DTC's DC load.

| Corner | Line, before | Line, after | Bow, before | Bow, after | CPU, after |
|---|---|---|---|---|---|
| tt | 3.54 mV | 1.16 mV | 5.73 mV | 1.25 mV | 114 s |
| ss | 5.96 mV | 2.71 mV | 3.15 mV | 1.13 mV | 108 s |
| ff | 3.30 mV | 2.67 mV | 8.05 mV | 1.07 mV | 110 s |

The bench's other rows stay met and hardly move. The level at 1.71 V, 85 °C and ss is 1.625 V (before 1.623 V). The phase margin is 50.7, 49.6 and 53.2 degrees, the settling 0.002, 0.18 and 0.001 mV, the start 2.5, 2.4 and 2.6 µs and the power 26, 21 and 33 µW at tt, ss and ff, each within 0.1 degree, 0.005 mV, 0.1 µs and 0.01 µW of the unchanged cell's run.

Operating points of luzrc_bias with the drive rails (-40, -30, 0, 27, 40 and 85 °C, 1.71, 1.8 and 1.89 V, each corner) show ibias_dco, ibias_cmpa and ibias_cmpb unchanged to five digits. The drive swing stays within 0.9, 0.6 and 1.2 % of its 27 °C value at tt, ss and ff (before 0.5, 0.4 and 0.5 %), and its shift between the supply ends is -0.08, -0.09 and +0.02 % at 27 °C and at most 0.14 % at any temperature (before up to 0.43 %). Mc1 keeps 0.25 V across it at ss, -40 °C and 1.71 V.

Two side effects remain. vref now falls by 14, 11 and 19 mV from -40 °C to 85 °C at tt, ss and ff (before 7, 6 and 5 mV), so the rail falls by 37, 29 and 49 mV (before 20, 18 and 15 mV). The swing at 27 °C moves by +0.5 % at ss and -0.7 % at ff against the unchanged cell.

Not run: mismatch samples (the drive swing's supply row is judged on four samples), the front-end supply bench, and the DTC benches, whose temperature rows see the larger linear drift of the rail. The change would be kept, once those runs are done.
