# Buffer input pair gain

The first stage of qbg_buffer is an NMOS pair with a PMOS mirror load, and its output N1 drives the PMOS common-source stage M6. In the first cut of the cell the pair was 3/20 um, the load 1/10 um, M6 20/0.5 um, and the pair drains went straight to the load. That version missed the systematic offset target of 0.5 mV at every corner, and the loop gain was far below what the two stages should give.

## What failed

The loop bench breaks the feedback between OUT and FB with 1 GH from OUT to FB and 1 F from the AC source into FB. OUT carries 10 pF of cap_cmim and a 200 kOhm rhigh resistor, INP is 0.6 V, and IB is 0.5 uA (typical), 0.35 uA (slow_cold) or 0.75 uA (fast_hot). The offset is V(OUT) - V(INP) at the operating point.

| Corner | DC loop gain | Offset |
|---|---|---|
| typical | 58.9 dB | 4.9 mV |
| slow_cold | 61.4 dB | 3.4 mV |
| fast_hot | 42.3 dB | 10.8 mV |

## Cause

In this PDK a long NMOS at low current has a poor Early voltage. At 0.5 uA a 3/20 um NMOS has an Early voltage of about 5 V for VDS from 0.3 to 0.5 V, while a 4/10 um PMOS has about 35 V. The first-stage gain was therefore about 55 at typical instead of several hundred. The two pair drains also sit at different voltages, because N1 is set by VGS of M6 and the diode side by VGS of M3. The difference was 0.27 V at typical and 0.38 V at fast_hot, and with an Early voltage of 5 V it unbalances the pair currents by several percent, which reads as millivolts at the input.

## Fix

Each pair device got a self-cascode, a 20/1 um NMOS on the same gate in series with its drain. The short device has a higher threshold than the long one, so it holds the pair drain at 0.14 to 0.34 V without a bias line and multiplies the output resistance of the pair by its own gain of about 25. With only that change the offset fell to 0.49, 0.34 and 1.21 mV and the loop gain rose to 73.7, 76.5 and 56.8 dB (typical, slow_cold, fast_hot).

The rest of the fast_hot error came from the PMOS load, where M4 ran close to the edge of saturation. The load was widened to 6/10 um and M6 changed to 10/0.5 um. A 180 kOhm rppd resistor in series with the drain of the diode M3 drops 0.1 to 0.2 V, so that M3 works at the source-drain voltage of M4. Without that resistor the final cell still shows 0.8 mV at fast_hot.

The final cell gives an offset of at most 0.21 mV in magnitude and a loop gain of at least 63 dB at every corner, for INP from 0.557 to 0.645 V and with either an rhigh or an ideal 200 kOhm load.
