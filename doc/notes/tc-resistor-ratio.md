# Too much PTAT weight in the first resistor ratio

## What failed

The first TC bench run (typical, schematic netlist of qbg_core) gave a box TC of 151 ppm/C at code 1000. VREF rose almost linearly from 0.5924 V at -40 C to 0.6037 V at 85 C, about +90 uV/K.

## Cause

R2 / R1 = 300 / 17 = 17.6 came from the ideal core equations with the kit's junction law. In the circuit the PTAT term, (R2 / R1) NF VT ln(J N) / (1 + P) per unit of VBE1, carried about 10 % more slope than the falling VBE1 of Q1 at its current, so the PTAT side won. Node A fell by 1.55 mV/K over the range while the PTAT term rose by about 1.64 mV/K (both read off the bench's table of node voltages).

## Fix

R2 / R1 lowered to 16.0 (R2B 288 units, R2A 96, R2F 144, R1 18). At the same R3 the level at code 1000 then fell to 0.5956 V, below the typical window of 0.5964 V, because the bracket VBE1 + PTAT term near zero drift is fixed by the junction near 1.027 V. R3 at code 1000 was raised from 167 to 168 units (string of 176, code k at 176 - k). The step is 1/168 = 0.595 %, inside the 0.587 % to 0.600 % window of the design review, and the string covers 4.83 % low and 4.66 % high.

## Runs

TC bench, schematic netlist, each change in a scratch copy of the core writer:

| R2B / R1 (units) | R3 at code 1000 | Box TC, typical | VREF at code 1000, 27 C |
|---|---|---|---|
| 300 / 17 (first cut) | 167 | 151.4 ppm/C | 0.5983 V |
| 282 / 18 | 167 | 33.2 ppm/C, falling | 0.6027 V |
| 288 / 18 | 167 | 4.0 ppm/C | 0.5956 V |
| 286 / 18 (R2A 95 1/3) | 167 | 13.0 ppm/C, falling | 0.5979 V |
| 286 / 17.75 | 167 | 10.2 ppm/C, rising | 0.6017 V |
| 288 / 18 (kept) | 168 | 4.2 ppm/C typical, 17.0 slow_cold, 19.3 fast_hot | 0.5991 V |

What remains at typical is curvature: VREF is flat to 0.3 mV, with its lowest point near 55 C. At fast_hot it turns up above 55 C.

## After the cascoded mirror

With every mirror output cascoded, VREF rises with temperature at every corner: 17.9 ppm/C at typical, 23.4 ppm/C at slow_cold and 25.0 ppm/C at fast_hot (tc bench, schematic), against 8.6, 6.7 and 32.0 ppm/C before. The curve is now almost a straight tilt. The ratio 288 / 18 was set on the TC bench with the uncascoded mirror, whose output ratio moved with temperature because node B falls by about 1.6 mV/C while T0 stays near 0.63 V. The cascodes removed that term, and with it part of the cancellation. The next even count that could restore it is R1 = 20 (ratio 14.4), far past the 15.9 and 16.1 that already tilt the curve, and R2B must stay a multiple of 6 for R2A and R2F, so the ratio is kept. Every corner meets the 50 ppm/C row and the 30 ppm/C stretch row.
