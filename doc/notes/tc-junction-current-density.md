# TC lost where slow transistors meet fast resistors

## What failed

The tc bench at the crossing of ss MOS and hbt wcs with res and cap bcs (schematic netlist, commit 684a069, runs/crossings.txt) gave a box TC of 66.5 ppm/C at code 10, against the 50 ppm/C row and the 30 ppm/C stretch row. VREF rose almost linearly from 0.59895 V at -40 C to 0.60394 V at 85 C, about +40 uV/K. The locked slow_cold corner gives 23.4 ppm/C (+14 uV/K) on the same bench. The crossing was run at -40, 27 and 85 C, and all three give the same figure, because the bench sweeps the temperature itself.

## Cause

The slope of VBE1 depends on the current density of Q1, and that current is the PTAT voltage over R1, an rhigh string. The sheet resistance of rhigh is 1020 Ohm at res bcs and 1700 Ohm at res wcs, so at this crossing Q1 carries 1.67 times its slow_cold current. Node A then sits VT ln 1.67 = 13.2 mV higher (0.5945 V against 0.5812 V at 27 C, from the bench's table), while the PTAT node E is unchanged (84.1 mV). A higher VBE1 falls more slowly, by about 13.4 mV / 300 K = 45 uV/K. VREF carries VBE1 with a weight of about R3 / R2 = 0.58, so its slope rises by 26 uV/K, on top of the +14 uV/K tilt that the cascoded mirror left (see the note on the TC resistor ratio).

The locked corners pair res wcs with hbt wcs and res bcs with hbt bcs, whose shifts of VBE1 partly cancel. The crossing makes them add. At the opposite crossing (ff, hbt bcs, res and cap wcs) node A is 14 mV lower, the slope falls by about the same amount, and the result is -10.5 uV/K end to end, 19.6 ppm/C with the curvature.

## Fix

Not fixed yet. The slope differs by about 50 uV/K between the two crossings, so a tilt centred between them would still leave about 25 uV/K (42 ppm/C before curvature) at each, which is little margin against 50 ppm/C. The junction current must depend less on the rhigh sheet resistance, or the slope needs its own trim.

## Runs

tc bench, schematic netlist, commit 684a069, runs/crossings.txt:

| Corner | Process, hbt, res and cap | Node A at 27 C | VREF slope | Box TC | Code |
|---|---|---|---|---|---|
| slow_cold | ss, wcs, wcs | 0.5812 V | +14.1 uV/K | 23.4 ppm/C | 8 |
| fast_hot_low (1.08 V) | ff, bcs, bcs | 0.5806 V | +12.9 uV/K | 21.5 ppm/C | 8 |
| ss_passives_fast_cold, _room, _hot | ss, wcs, bcs | 0.5945 V | +40.0 uV/K | 66.5 ppm/C | 10 |
| ff_passives_slow_cold, _room, _hot | ff, bcs, wcs | 0.5672 V | -10.5 uV/K | 19.6 ppm/C | 6 |
