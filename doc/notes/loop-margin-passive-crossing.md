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

XRZ is lengthened from 30 to 50 um (50 squares), so the zero sits lower and gives more lead at every corner, and most at res and cap bcs, where it had moved up. On the extracted core the crossing had lost another 5 deg (38.2 deg at 165.7 kHz, runs/crossings.txt on commit 2cb87f5), and the longer XRZ brings it back above the row:

| Corner, loop bench, extracted core | XRZ 30 um | XRZ 50 um |
|---|---|---|
| typical | 51.5 deg, 90.1 kHz | 60.1 deg, 94.8 kHz |
| slow_cold | 50.4 deg, 113.4 kHz | 58.0 deg, 141.6 kHz |
| fast_hot | 52.6 deg, 77.7 kHz | 57.6 deg, 78.8 kHz |
| ss_passives_fast_cold (-40 C) | 38.2 deg, 165.7 kHz | 46.8 deg, 184.0 kHz |
| ss_passives_fast_room (27 C) | 46.7 deg, 115.7 kHz | 54.2 deg, 120.2 kHz |

The wake-up gains from the same change, because the loop rings less after the kick (wakeup bench, extracted core): 12.6 to 9.6 us at typical, 13.1 to 12.9 us at fast_hot, 19.97 to 15.6 us at ff MOS with res and cap wcs at 85 C, and 12.0 to 12.7 us at slow_cold.

## Runs before the fix

loop bench, schematic netlist, commit 684a069 (runs/crossings.txt), and diagnostic copies of its deck at ss_passives_fast_cold (build/crossings/diag/loop/):

| Corner | Phase margin | Crossover |
|---|---|---|
| slow_cold | 55.8 deg | 115.1 kHz |
| ss_passives_fast_cold (-40 C) | 43.1 deg | 167.3 kHz |
| ss_passives_fast_room (27 C) | 49.7 deg | 116.1 kHz |
| ss_passives_fast_hot (85 C) | 54.8 deg | 85.9 kHz |
| ff_passives_slow_hot (85 C) | 62.2 deg | 50.4 kHz |
