# PSRR set by the op-amp bias

## What failed

After the mirror was widened (see the note on line regulation), the psrr bench gave 40.1 dB at typical, 39.2 dB at slow_cold and 40.9 dB at fast_hot (schematic netlist). Doubling the second stage again (8 sink units) made it worse, 38.8 dB at slow_cold.

## Cause

The op-amp took its bias from a 0.8/40 um PMOS with its gate at ground, so the bias current followed (VDD - VT)^2 and grew by about 70 % from 1.08 to 1.32 V. The ripple on the tail and the second-stage sink moved the op-amp's input offset, which reaches VREF multiplied by about 3.8. With an ideal 0.6 uA source in place of that PMOS, the same bench gave 49.6 dB at typical and 50.9 dB at slow_cold.

## Fix

The bias is now the gate drive of a PMOS (XMBP, 8/2 um) across a resistor (XRB, rhigh 0.5 x 320 um, about 0.9 MOhm). XMBO passes the resistor current into the NBIAS diode, and a long NMOS (XMBL, 0.5/80 um) sets XMBP's own current. XMBP's gate drive changes only by the logarithm of that current, so the bias moves by a few percent over the supply range. The bias is 0.4 to 0.5 uA. In power-down XMBL's footer opens and XMBU holds XMBO off, for 60 nA at fast_hot against 57 nA before.

The bias still does not come from the core mirror, because that closes a positive loop on PG (see the note on the core loop).

## Runs

psrr bench, schematic netlist:

| Bias | typical | slow_cold | fast_hot |
|---|---|---|---|
| 0.8/40 um PMOS, gate at ground, second stage of 6 sink units | 40.1 dB | 39.2 dB | 40.9 dB |
| the same with 8 sink units | 39.6 dB | 38.8 dB | 40.4 dB |
| ideal 0.6 uA source (a check, not a circuit) | 49.6 dB | 50.9 dB | |
| XMBP 2/2 um and XMBO 2/2 um | 45.2 dB | 43.5 dB | 43.8 dB |
| XMBP 8/2 um, XMBO 4/1 um, XMBL 0.5/80 um (kept) | 46.6 dB | 46.1 dB | 44.2 dB |

With XMBP at 2/2 um the bias loop ran out of range at slow_cold (XMBO's gate at 52 mV), which the wider XMBP and the weaker XMBL remove (XMBO's gate at 0.15 V).
