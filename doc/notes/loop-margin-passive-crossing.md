# Core loop margin where slow transistors meet fast passives

## What failed

The loop bench at the crossing of ss MOS and hbt wcs with res and cap bcs, -40 C and 1.2 V (schematic netlist, commit 684a069, runs/crossings.txt) gave a phase margin of 43.1 deg at 167 kHz, against the 45 deg row. The same crossing gives 49.7 deg at 27 C and 54.8 deg at 85 C, and the locked slow_cold corner 55.8 deg at 115 kHz.

## Cause

The tones show the same phase at the same frequency at the crossing and at slow_cold (-138.3 and -139.5 deg at 173 kHz), with 1.6 times the gain at every tone, so the crossover moves up along an unchanged phase curve. Three passives of qbg_opamp set the gain and the compensation zero, and all three are low at res and cap bcs while the second stage and the PG load are MOS:

| Device | Kind | Role |
|---|---|---|
| XRB | rhigh, 640 squares | bias, the VSG of XMBP over XRB |
| XCC | cap_cmim, 89 x 89 um | Miller capacitor, 12 pF typical |
| XRZ | rhigh, 30 squares | nulling resistor in series with XCC |

Diagnostic copies of the loop deck at the crossing, each with one device drawn larger by the ratio of its slow_cold value to its bcs value (rhigh 1700 / 1020 Ohm per square, cmim 1.1 / 0.9), split the term:

| Change in the copy | Phase margin | Crossover |
|---|---|---|
| none | 43.1 deg | 167.3 kHz |
| XRB 320 to 533 um long | 46.2 deg | 107.8 kHz |
| XCC 89 to 98.4 um square | 51.7 deg | 145.8 kHz |
| XRZ 30 to 50 um long | 52.1 deg | 186.7 kHz |
| all three | 62.5 deg | 97.3 kHz |

The nulling resistor is the largest single term. Its zero sits at 1 / (2 pi Cc (Rz - 1/gm6)), and only Rz and Cc follow the passive corner, so at bcs the zero moves up and gives less lead at the crossover. The bias resistor moves the crossover by itself, but the margin barely follows, because the second stage's current comes from the same bias and its pole moves with it.

## Fix

Not fixed yet. A nulling resistor that tracks 1/gm6 (a MOS in triode biased from the second stage) or a larger Rz with margin at bcs would remove the main term. Any change must be checked at the three crossing temperatures and at the wake-up budget, which the Miller capacitor sets.

## Runs

loop bench, schematic netlist, commit 684a069 (runs/crossings.txt), and diagnostic copies of its deck at ss_passives_fast_cold (build/crossings/diag/loop/):

| Corner | Phase margin | Crossover |
|---|---|---|
| slow_cold | 55.8 deg | 115.1 kHz |
| ss_passives_fast_cold (-40 C) | 43.1 deg | 167.3 kHz |
| ss_passives_fast_room (27 C) | 49.7 deg | 116.1 kHz |
| ss_passives_fast_hot (85 C) | 54.8 deg | 85.9 kHz |
| ff_passives_slow_hot (85 C) | 62.2 deg | 50.4 kHz |
