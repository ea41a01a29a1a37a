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

With the mirror saturated, VREF at fast_hot rises evenly by about 4 mV/V over the whole range, so what is left is the op-amp's own supply sensitivity. Its bias comes from a PMOS whose gate sits at ground, so the tail current grows by about 70 % from 1.08 to 1.32 V. The margin to the limit at fast_hot is 4 %.
