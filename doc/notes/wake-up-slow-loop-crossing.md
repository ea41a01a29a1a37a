# Wake-up past 20 us where fast transistors meet slow passives

## What failed

The wakeup bench at the crossing of ff MOS and hbt bcs with res and cap wcs, 85 C and 1.2 V (schematic netlist, commit 684a069, runs/crossings.txt) gave 20.18 us, against the 20 us row. The same crossing gives 15.8 us at 27 C and 15.1 us at -40 C. VREF peaks at 0.5985 V, so the peak row holds.

## Cause

A diagnostic copy of the deck that also saves PG, VCORE, nodes A and B, HOLD and the start-up's sense node S shows where the time goes (times after PD falls):

| Time | S | PG | A | B | VCORE | VREF |
|---|---|---|---|---|---|---|
| 2 us | 0.572 V | 0.731 V | 0.462 V | 0.511 V | 0.375 V | 0 V |
| 3 us | 0.008 V | 0.797 V | 0.470 V | 0.441 V | 0.503 V | 0 V |
| 5 us | 0.014 V | 0.818 V | 0.437 V | 0.375 V | 0.364 V | 0 V |
| 10 us | 0.008 V | 0.774 V | 0.463 V | 0.447 V | 0.473 V | 0.464 V |
| 15 us | 0.007 V | 0.760 V | 0.475 V | 0.477 V | 0.591 V | 0.589 V |
| 17 us | 0.007 V | 0.760 V | 0.475 V | 0.476 V | 0.598 V | 0.598 V |
| 50 us | 0.007 V | 0.761 V | 0.474 V | 0.474 V | 0.593 V | 0.593 V |

The start-up releases at 3 us with node B below node A, and the op-amp drives PG to 0.818 V, 57 mV above its final value, which cuts the core current (VCORE falls back to 0.35 V at 6 us). PG then comes down at about 6 mV/us and reaches its final value at 15 us. Node B now leads A by 2.3 mV, PG passes its final value by 1.6 mV, and VCORE peaks 5.7 mV (1 %) high at 17 us. The loop's crossover at this crossing is 50 kHz, the lowest of every run, because the op-amp bias is the VSG of XMBP (ff and hot, so small) over XRB (rhigh at wcs, so high). The excess therefore decays slowly, and VREF leaves the 0.5 % band for the last time at 20.15 us. The buffer is released by its hold timer at 7.5 us and follows VCORE closely, so it adds nothing.

## Fix

Not fixed yet. This is the Miller slew of the open item miller-slew at its slowest corner, together with the recovery from the PG swing after release. A tail current raised while the start-up acts, or a bias that does not fall with the rhigh sheet resistance, would shorten both.

## Runs

wakeup bench, schematic netlist, commit 684a069 (runs/crossings.txt), and a diagnostic copy of its deck at ff_passives_slow_hot (build/crossings/diag/wake/):

| Corner | Settling | Peak | Loop crossover (loop bench) |
|---|---|---|---|
| slow_cold | 15.40 us | 0.6001 V | 115.1 kHz |
| ff_passives_slow_cold (-40 C) | 15.07 us | 0.5941 V | 109.0 kHz |
| ff_passives_slow_room (27 C) | 15.76 us | 0.5963 V | 71.2 kHz |
| ff_passives_slow_hot (85 C) | 20.18 us | 0.5985 V | 50.4 kHz |
