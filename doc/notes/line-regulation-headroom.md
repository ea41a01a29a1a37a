# Line regulation lost at the low supply when hot

## What failed

The first line bench run in a transient (fast_hot process and temperature, schematic netlist) gave 31.9 mV/V. VREF was 0.5939 V at 1.08 V and 0.6016 V at 1.32 V, with most of the loss below 1.17 V. Typical gave 4.73 mV/V and slow_cold 0.37 mV/V.

## Cause

The mirror units were 4/25 um. At 85 C on the fast corner they need 0.78 V of gate drive for their current, while M4's drain sits at T0 (0.63 V, the top of the R3 string) and the header takes 19 mV. At 1.08 V only 0.43 V was left across M4, at the edge of saturation, while M1 and M2 kept 0.57 V. M4 then gave 1.3 % less current than its neighbours.

## Fix

The mirror units are 10/25 um (the bias output for the buffer is 5/25 um), which lowers the overdrive by a factor of about 1.6. The wider gates load PG with about 12 pF, so the op-amp was changed with them. The second stage has twice the current (sink of six tail units, 12 driver units, so that D2 still sits where D1 does), and the Miller capacitor is 12 pF (cap_cmim 89 x 89 um).

## Runs

Each change in a scratch copy. Line bench at fast_hot, loop bench at typical and slow_cold, loopstep at fast_hot, wakeup at slow_cold, supply at typical, all on the schematic netlist:

| Mirror unit | Second stage | Cc | Line, fast_hot | Loop margin, typical / slow_cold | Step estimate, fast_hot | Wake-up, slow_cold | Supply |
|---|---|---|---|---|---|---|---|
| 4/25 um | 3 sink units | 8 pF | 31.9 mV/V | 65.3 / 65.1 deg | 71.6 deg | 7.6 us | 15.8 uA |
| 8/25 um | 3 sink units | 8 pF | 6.60 mV/V | 46.3 / 44.0 deg | 54.1 deg | 11.0 us | |
| 10/25 um | 3 sink units | 8 pF | 4.84 mV/V | 39.5 / 36.9 deg | 49.2 deg | 14.0 us | |
| 10/25 um | 3 sink units | 12 pF | 4.84 mV/V | 53.3 / 54.7 deg | 58.8 deg | 10.3 us | 15.8 uA |
| 10/25 um | 6 sink units | 8 pF | 4.81 mV/V | 55.5 / 50.7 deg | 60.7 deg | 7.5 us | 17.8 uA |
| 10/25 um (kept) | 6 sink units | 12 pF | 4.81 mV/V | 70.9 / 73.5 deg | 72.7 deg | 7.0 us | 17.8 uA |

## Still open at fast_hot

The op-amp bias was then made nearly independent of the supply for the PSRR (see the note on the op-amp bias), and line regulation at fast_hot rose again to 5.78 mV/V. A header of 30 um in place of 10 um (5 mV less drop) brought it to 5.33 mV/V, and the final bias sizes give 5.39 mV/V, against 2.3 mV/V at typical and 0.10 mV/V at slow_cold.

| Attempt | Line, fast_hot |
|---|---|
| 1. mirror units 10/25 um, second stage doubled, Cc 12 pF | 4.81 mV/V, with PSRR 39.2 dB at slow_cold |
| 2. op-amp bias from XMBP's gate drive over XRB | 5.78 mV/V |
| 3. header 30/1 um | 5.33 mV/V |
| 4. final bias sizes (kept) | 5.39 mV/V |

The core alone gives most of it: in attempt 3, VCORE rises by 1.34 mV from 1.08 to 1.32 V, and VREF by 1.28 mV. The sign follows the difference in drain voltage between M4 (T0 at 0.63 V) and M2 (node B), which is 0.14 V at fast_hot, about zero at typical and of the other sign at slow_cold, where the figure is lowest.

## Attempt 5: one cascode on every mirror output

A diagnostic copy of the dc bench at fast_hot split the term. At 1.08 V, M4 (10/25 um) sat at 0.44 V with a saturation voltage of 0.29 V and an output conductance of 33 nS at 1.44 uA, against 13 nS for M2 at 0.58 V. The op-amp offset V(A) - V(B) moved by 0.04 mV over the supply range, which is 0.17 mV of VREF, so the mirror ratio carried about 1.1 mV of the 1.29 mV.

Every mirror output now has the same low-voltage cascode, so all drains of the mirror sit at one voltage whatever T0 and node B do. The mirror is drawn in half units of 9/25 um (1.8 times the old width a unit, for a saturation voltage of 0.24 V), each with a 20/1 um cascode whose gate VCP comes from a 2/20 um PMOS diode on one op-amp tail unit. At fast_hot and 1.08 V this leaves 0.29 V across the mirror and 0.15 V across the cascode of M4, both saturated, and the ratio I(M4) / I(M2) changes by 0.005 % from 1.08 to 1.32 V (budget 0.1 %).

| Corner | Line regulation (line bench, schematic) |
|---|---|
| fast_hot | 2.48 mV/V |
| typical | 1.36 mV/V |
| slow_cold | 0.92 mV/V |

The wider gates add about 9 pF to PG. With the Miller capacitor unchanged at 12 pF the loop bench gives 55.4 deg at typical and 56.6 deg at slow_cold (70.0 and 72.8 deg before).
