# Box TC at fast_hot set by a leaking power-down switch

## What failed

The box TC at fast_hot read 32.0 ppm/C against 8.6 ppm/C at typical and 6.7 ppm/C at slow_cold (tc bench, schematic), and 42.9 ppm/C once the mirror was cascoded. VREF rose smoothly from -40 to 27 C and then bent upwards, by 0.5 mV from 65 to 75 C and 0.7 mV from 75 to 85 C. A rise that grows this fast with temperature is a leakage current, not a resistor or junction term.

## Cause

The tc bench's own table gives V(A) - V(B) at each temperature. The op-amp's input offset moved from -0.19 mV at 27 C to -0.55 mV at 85 C, and the core carries an offset to VREF with a gain of about 3.8, so this alone was 1.4 mV of the 3.2 mV box.

A diagnostic copy of the dc bench at fast_hot printed the device currents on the op-amp's high-impedance nodes. The gate current of the second stage into D2 is about 0.6 nA and changes by only 0.1 nA over temperature, which is 15 uV of offset. The term was XMD2, the power-down switch that pulls D2 to VDD. It was a 1/0.13 um PMOS, and a minimum-length PMOS that is off leaks nanoamperes at fast_hot (the same effect that gave the core's header its 1 um length). About 2 nA into D2 against a pair transconductance of 5.6 uS is the 0.36 mV seen.

## Fix

XMD2 is 1/1 um. It still pulls D2 to VDD in power-down, where it carries no current.

| Op-amp offset V(A) - V(B) | 27 C | 85 C |
|---|---|---|
| XMD2 1/0.13 um | -0.19 mV | -0.55 mV |
| XMD2 1/1 um | -0.16 mV | -0.23 mV |

The tc bench at fast_hot (schematic) then reads 25.2 ppm/C, with the offset moving from -0.11 mV at -40 C to -0.23 mV at 85 C. The rest of the bend at the hot end is junction leakage of the cascode drains into nodes A, B, F and T0 (80 to 100 pA per half unit at 85 C), which the error model carries as a term of its own.
