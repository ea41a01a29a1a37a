# Supply detector

qbg_por tells the output hold whether the supply can carry the running core. Its output OK is high while VDD is above the trip and low below it and in power-down. The hold's count is meant to restart whenever OK falls and to run only while OK is high, so a supply dip re-arms the hold and a slow power-up starts the count only above the trip. The cell is self-contained and needs no bias from the macro. It is not yet connected in cells/quasibandgap.spice.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | substrate and ground |
| PD | input | the macro's internal power-down level, full swing, high = off |
| OK | output | full swing, high above the trip, low below it and while PD is high |

## How it works

The trip is set by a bandgap comparator. Two junction groups have their bases on VDD. Q1 (eight unit npn13G2) feeds the common emitter node E1 directly, and Q2 (64 instances of Nx=8, 64 times the area of Q1) feeds it through R1. R2 runs from E1 to ground through the hysteresis unit RH and a footer. A 1:1 PMOS mirror compares the collector currents, with its diode on Q2 (node MIR) and its output on Q1 (node CMP).

The two currents are equal when I R1 = VT ln 64, so at that point the supply is

    VDD = VBE1 + 2 (R2 / R1) VT ln 64

Below it Q2 carries more than Q1 and the mirror holds CMP high. Above it Q1 wins and pulls CMP down. The resistors are rhigh units of 0.5 by 69 um (about 220 kOhm). R1 is 12 units, so the balance current is about 40 nA a side at 27 C, and R2 is 27 units, which puts the trip near 1.03 V.

The spread of the trip comes from two sources. Every npn13G2 instance draws its own area error of 10 %, and the error of the current ratio moves the trip by the PTAT term divided by ln N. A current error of the mirror moves it by the PTAT term times (1/2 + 1/ln N), because it also changes the sum of the currents in R2. Against the former ratio of 8, a ratio of 64 halves the first factor and cuts the second by a quarter, and eight Q1 instances against two cut the area error of the ratio by half. The mirror is 64/2 um in fingers of 8 um, 128 um2 a device. At 30 nA its current mismatch is 1.0 % (40 seeds), against 6.4 % for the former 4/0.5 um. Wider single fingers are avoided, as a 32 um finger showed a source-gate drop 0.1 V higher in the kit's model than four fingers of 8 um.

Q2 runs at a low current density, so at 85 C with slow transistors its collector sits only about 0.1 V above its emitter and the junction saturates by a few percent. RX, a copy of R1 less the offset of the second stage (eleven units), drops the Q1 collector by as much, so both junctions see one collector-emitter voltage at the trip and lose the same share of their current.

A second stage turns CMP into a full-swing level. XMP2 (gate CMP) pulls GOOD up against XMN2, which sinks 1.5 times a copy of the mirror current (XML and XMN3). XMP2 and XML have one size, so GOOD turns where CMP sits 14 mV below MIR, and stays low when no junction current flows and CMP equals MIR. Two inverters follow, the first of them stacked for low leakage in power-down. The hysteresis is one more rhigh unit (RH) below R2, which XMH shorts while OK is high. XMH is driven from OK through about 0.9 MOhm and 40 fF, because a switch that closed within one time step stopped the slow supply ramp with a time step too small.

The junction capacitance of Q2 is about 1.2 pF from its bases to E2. While the supply rises, its charging current would flow through R1 and tip the comparator towards OK high (OK rose at 0.5 V on the 20 us ramp without it). XCG (1.9 pF from E2 to VSS) takes more charge than that capacitance gives, so a rising supply tips it the other way. XCB (0.15 pF from CMP to VDD) keeps CMP up with the supply on a fast ramp, while the mirror has no current yet.

In power-down the footer (XMF1 and XMF2) opens the emitter network, MIR and CMP are pulled to VDD and GOOD to VSS, so OK is low. The bases stay on VDD, and the emitters float up towards it (to 0.15 V below VDD at fast_hot). Every path that holds VDD in power-down is broken by a minimum-length NMOS, a stack of them, or a PMOS of L 0.5 um or more.

When PD falls, two things hold OK low until the comparator has found its state:
- For about 0.3 us (HOLD, decaying through RD and XCD) two stacks of NMOS pull E2 and MIR down. Q2 then runs ahead of Q1 with the mirror on, and the emitter network and MIR approach their end from the side where OK is low.
- For about a microsecond (EQB, rising through RE and XCEQ) XMEQ ties CMP to MIR, so CMP starts its final move near MIR and not at VDD.

The cell has 30 MOS, 72 npn13G2, 74 rhigh units (73 of 0.5 by 69 um and one of 0.5 by 300 um) and five cmim, with ten estimated wire loads.

## Core headroom

You find the supply at which the running macro loses VREF with the headroom bench (benches/headroom.sp, a copy of the line bench). It powers the macro up at the corner's supply, waits 60 us, and lowers VDD at 150 V/s to 0.7 V, through 10 Ohm. The figures below are the supplies at which VREF and VCORE first leave their values at 1.08 V by 0.1 % and by 0.5 %. The direction is down unless noted. The netlist is the extracted core with schematic blocks, taken from commit 8bfac22, before the output hold and its new buffer. On the circuit of commit 5fb9c5d, whose buffer has the release devices, the same bench gives VREF 0.1 % low at 0.958, 0.973 and 1.016 V and VCORE 0.1 % low at 0.933, 0.975 and 0.983 V at typical, slow_cold and fast_hot: the buffer now limits first at fast_hot.

A fall at 1.33 V/ms, as first tried, left VREF 0.9 mV (0.15 %) below its static value, so the rate was lowered to 150 V/s. At half that rate the figures move by 2.5 mV at most (0.974 V against 0.972 V for VREF at 0.1 % at slow_cold, and 1.3 mV or less elsewhere at typical, slow_cold and fast_hot).

| Corner | VREF at 1.08 V | VREF -0.1 % | VREF -0.5 % | VCORE -0.1 % | VCORE -0.5 % |
|---|---|---|---|---|---|
| typical | 0.5994 V | 0.858 V | 0.840 V | 0.933 V | 0.882 V |
| slow_cold | 0.6000 V | 0.974 V | 0.938 V | 0.975 V | 0.938 V |
| fast_hot | 0.6011 V | 0.908 V (up) | 0.797 V | 0.983 V | 0.918 V |
| slow_cold_high | 0.5999 V | 0.971 V | 0.937 V | 0.972 V | 0.938 V |
| fast_hot_low | 0.6012 V | 0.904 V (up) | 0.797 V | 0.989 V | 0.919 V |
| ss_passives_fast_cold | 0.6058 V | 1.003 V | 0.971 V | 1.004 V | 0.971 V |
| ss_passives_fast_room | 0.6083 V | 0.920 V | 0.896 V | 0.978 V | 0.931 V |
| ss_passives_fast_hot | 0.6108 V | 1.002 V (up) | 0.956 V (up) | 1.005 V | 0.941 V |
| ff_passives_slow_cold | 0.5937 V | 0.919 V | 0.882 V | 0.919 V | 0.882 V |
| ff_passives_slow_room | 0.5926 V | 0.828 V | 0.802 V | 0.902 V | 0.844 V |
| ff_passives_slow_hot | 0.5921 V | 0.874 V (up) | 0.745 V | 0.942 V | 0.868 V |

The core itself needs 0.90 to 1.01 V for 0.1 %. At 85 C the buffer's offset grows as the supply falls and first lifts VREF, so VREF holds its value to a lower supply than VCORE does. The highest headroom is at the crossings of slow transistors with fast passives, where the core current is largest. Runs of the same bench on the working tree after the buffer was changed there (not committed) gave 1.052 V (VREF up 0.1 %) and 1.015 V (0.5 %) at ss_passives_fast_hot, and 1.013 V (0.1 %) at fast_hot_low. Once that buffer is committed, you should run this bench again on it.

## Trip points and figures

The por bench (benches/por.sp) runs qbg_por alone, with a minimum inverter as the logic load on its own feed, so that the currents below are the cell's. It powers up with PD high, lets PD fall at 100 us, lowers VDD to 0.85 V over 2 ms and raises it again, then goes to 1.32 V. Two more runs ramp the supply from 0 V with PD low, over 20 us and over 10 ms. The deck fails the run when a measure finds no event, when OK exceeds 0.15 V between 0.3 and 0.8 V of supply on a ramp, or when OK rises on a ramp more than 5 mV below the rising trip.

Every figure below is from the por bench on the schematic of qbg_por (cell sha256 cf9267ff), run through a scratch configuration (build/por/por.toml) that adds the crossings of qbg/crossings.py as corners.

| Corner | Rising trip | Falling trip | Hysteresis | Current at the corner's VDD | Current at 1.32 V | PD high, current | OK after PD falls |
|---|---|---|---|---|---|---|---|
| typical | 1.051 V | 1.009 V | 41.8 mV | 0.118 uA | 0.137 uA | 1.19 nA | 8.1 us |
| slow_cold | 1.054 V | 1.007 V | 47.3 mV | 0.053 uA | 0.077 uA | 0.96 nA | 43.1 us |
| fast_hot | 1.066 V | 1.035 V | 31.4 mV | 0.268 uA | 0.268 uA | 4.19 nA | 3.0 us |
| slow_cold_high | 1.065 V | 0.998 V | 67.1 mV | 0.077 uA | 0.077 uA | 0.98 nA | 7.3 us |
| fast_hot_low | 1.063 V | 1.037 V | 26.8 mV | 0.210 uA | 0.268 uA | 3.87 nA | 12.5 us |
| ss_passives_fast_cold | 1.063 V | 1.020 V | 43.5 mV | 0.106 uA | 0.127 uA | 0.83 nA | 9.0 us |
| ss_passives_fast_room | 1.063 V | 1.027 V | 36.0 mV | 0.152 uA | 0.177 uA | 1.04 nA | 7.8 us |
| ss_passives_fast_hot | 1.062 V | 1.034 V | 27.7 mV | 0.206 uA | 0.234 uA | 2.46 nA | 6.3 us |
| ff_passives_slow_cold | 1.045 V | 0.989 V | 56.3 mV | 0.068 uA | 0.081 uA | 1.07 nA | 8.1 us |
| ff_passives_slow_room | 1.040 V | 0.994 V | 45.8 mV | 0.100 uA | 0.115 uA | 1.54 nA | 7.6 us |
| ff_passives_slow_hot | 1.069 V | 1.035 V | 33.7 mV | 0.158 uA | 0.177 uA | 4.21 nA | 7.9 us |

The PD-high current of the bench is an average over 40 us shortly after power-up. At fast_hot the leakage deck below gives 3.6 nA at 200 us.

Near the trip the first stage has a nanoamp or two to swing CMP, which carries about 0.3 pF, so the comparator lags the bench's ramp of 175 mV/ms by 10 to 20 mV each way, and the hysteresis reads 27 to 67 mV. On a ramp ten times slower (build/por2/tc/slowtrip.py, step limit 2 us) the trips are closer to the static ones. With a step limit of 10 us that ramp stopped with a time step too small at ss_passives_fast_hot and ff_passives_slow_hot, where the hysteresis switches.

| Corner | Rising trip | Falling trip | Hysteresis |
|---|---|---|---|
| typical | 1.042 V | 1.019 V | 22.4 mV |
| slow_cold | 1.040 V | 1.019 V | 21.4 mV |
| fast_hot | 1.062 V | 1.038 V | 23.3 mV |
| slow_cold_high | 1.043 V | 1.017 V | 25.9 mV |
| fast_hot_low | 1.061 V | 1.039 V | 22.8 mV |
| ss_passives_fast_cold | 1.051 V | 1.030 V | 20.5 mV |
| ss_passives_fast_room | 1.054 V | 1.033 V | 20.7 mV |
| ss_passives_fast_hot | 1.059 V | 1.037 V | 22.4 mV |
| ff_passives_slow_cold | 1.030 V | 1.007 V | 23.3 mV |
| ff_passives_slow_room | 1.030 V | 1.006 V | 23.2 mV |
| ff_passives_slow_hot | 1.064 V | 1.040 V | 24.1 mV |

At 85 C the trips sit about 20 mV above those at 27 C. The mirror runs at a source-gate drop of 0.1 to 0.2 V there, so its diode side is not fully saturated, and XMO, which sees a drain voltage 14 mV larger at the trip, carries a little more current than XMD. A longer mirror with a larger drop cuts the rise (variant 4 below).

On the 20 us ramp OK rises early at the four cold corners (slow_cold 0.935 V, slow_cold_high 0.951 V, ss_passives_fast_cold 0.915 V, ff_passives_slow_cold 0.838 V), and the bench fails there. Elsewhere OK stays below 8 mV up to 0.8 V and rises when the ramp has ended. On the 10 ms ramp OK stays below 1.2 mV up to 0.8 V and rises within 4 mV of the bench's rising trip, except at slow_cold_high, where it rises at 1.056 V, 9 mV below that lagging trip, and the bench fails.

The margins below take the headroom as the supply where VREF leaves its value by 0.1 %, and by 0.5 % in parentheses, with the bench's trips.

| Corner | Falling trip above the headroom | Rising trip below 1.08 V |
|---|---|---|
| typical | 151 mV (169 mV) | 29 mV |
| slow_cold | 33 mV (69 mV) | 26 mV |
| fast_hot | 127 mV (238 mV) | 14 mV |
| slow_cold_high | 27 mV (61 mV) | 15 mV |
| fast_hot_low | 133 mV (240 mV) | 17 mV |
| ss_passives_fast_cold | 17 mV (49 mV) | 17 mV |
| ss_passives_fast_room | 107 mV (131 mV) | 17 mV |
| ss_passives_fast_hot | 32 mV (78 mV) | 18 mV |
| ff_passives_slow_cold | 70 mV (107 mV) | 35 mV |
| ff_passives_slow_room | 166 mV (192 mV) | 40 mV |
| ff_passives_slow_hot | 161 mV (290 mV) | 11 mV |

## Mismatch

Thirty mismatch samples at typical (por bench, `--samples 30`) give a rising trip of 1.026 to 1.066 V (sigma 7.8 mV) and a falling trip of 0.984 to 1.024 V (sigma 7.7 mV). Every rising trip is below 1.07 V, and every falling trip is above the core's headroom at typical (0.858 V) and at slow_cold (0.974 V). Nine of the thirty fall below 1.005 V, the headroom at the crossings of slow transistors with fast passives. Every sample passes the ramp checks of the bench, and OK rises 7.1 to 8.8 us after PD falls.

The same seeds on the slower ramp give a rising trip of 1.015 to 1.056 V (sigma 7.9 mV) and a falling trip of 0.993 to 1.033 V (sigma 7.7 mV), with two falling trips below 1.005 V. The mean plus and minus three sigma spans 0.993 to 1.063 V.

With only the junctions drawing mismatch, the first variant below (same junctions and mirror) gave 6.5 mV, and with only the mirror 4.3 mV. The former cell gave 22.5 mV and 42 mV.

## Power-down leakage at fast_hot

A leakage deck (build/por2/porleak.sp, ff, 1.32 V, 85 C, PD high) lists every device's terminal currents at 200 us with the ngspice show command. The cell draws 3.6 nA from VDD there (average from 100 to 200 us), and the PD pin 0.11 nA (gates).

| Entry from VDD | Holds | Current |
|---|---|---|
| XMPD1, XMPD2 | MIR and CMP at VDD, feeding the 64 Q2 collectors (0.79 nA, their junctions at 0.15 V while the emitters float), the equalizer and gate tunnelling | 1.75 nA |
| XMDP | HOLD at VDD against the leakage of XMDN, off with VDD across it | 0.58 nA |
| XML, XMP2 | off, into XMN3 and into GOOD | 0.64 nA |
| XMI1P, XMI2P, XMPI | BAD at VDD, and off | 0.55 nA |
| Sum | | 3.5 nA |

The footer carries 0.38 nA of the junction current to ground.

## Supply dips and PD

A dip from the corner's supply to 0.9 V within 1 us, held for 20 us (build/por2/pordip.sp), brings OK low after 2.9 to 21 us. At six of the eleven corners OK falls only once the supply has started back, so the dip goes unseen. The 3.1 pF on E2 holds E2 while E1 falls through R2, which keeps Q1 ahead for microseconds. When PD rises, OK falls within 3 ns of PD crossing half the supply at every corner.

| Corner | OK low after the dip starts | OK high after the supply returns |
|---|---|---|
| typical | 20.7 us | 9.7 us |
| slow_cold | 21.2 us | 43.9 us |
| fast_hot | 12.2 us | 4.3 us |
| slow_cold_high | 20.9 us | 11.1 us |
| fast_hot_low | 9.1 us | 13.6 us |
| ss_passives_fast_cold | 20.7 us | 10.3 us |
| ss_passives_fast_room | 15.9 us | 8.7 us |
| ss_passives_fast_hot | 11.6 us | 7.2 us |
| ff_passives_slow_cold | 20.9 us | 12.6 us |
| ff_passives_slow_room | 20.7 us | 10.2 us |
| ff_passives_slow_hot | 2.9 us | rises again 14.3 us before the supply returns |

## PD falling at a low supply

The porwake deck (build/por2/porwake.sp) measures how long OK stays above half the supply after PD falls at a fixed supply of 0.6, 0.7, 0.8, 0.9, 0.95 and 0.98 V. OK stays below 7 uV at every level at eight of the eleven corners. At the crossings of slow transistors with fast passives it still pulses high at 0.7 and 0.8 V.

| Corner | 0.7 V | 0.8 V |
|---|---|---|
| ss_passives_fast_cold | none | 14.8 us |
| ss_passives_fast_room | 7.7 us | 8.0 us |
| ss_passives_fast_hot | 4.5 us | 3.7 us |

## Variants

Four variants were run on the bench and on draft decks in build/por2/ (variants 1 to 4 in build/por2/var/). The third is in the cell.

| Variant | Change | Result |
|---|---|---|
| 1 | Q1 of eight instances and Q2 of 64 of Nx=8, R1 13 and R2 30 units of 0.5 by 69 um, mirror 64/2 um in eight fingers, RX as R1, bases switched as before, a pull-down on E2 for 0.3 us after PD falls, XMN2 twice XMN3 | sigma 6.8 mV (rising 1.043 to 1.068 V). OK rose at 0.50 V on the 20 us ramp (the base-emitter charging current of Q2 through R1), OK after PD 6.9 us at typical and 33.8 us at slow_cold, pulses of 18 to 36 us at 0.6 to 0.8 V, as the rising bases pushed MIR above VDD. Trips 25 to 30 mV higher at ss_passives_fast_hot and fast_hot |
| 2 | Bases always on VDD with a footer, the pull-down on E2 gated by PD_B, XCG on E2, R1 12 and R2 27 units, second stage of 2/1 um with XMN2 equal to XMN3 | OK rose at 0.35 V on the 20 us ramp at typical and at 0.32 V on the 10 ms ramp at slow_cold, pulses of 5 to 28 us at 0.6 to 0.8 V, as MIR started at VDD and came down only with the current of Q2 |
| 3 | A pull-down on MIR with the one on E2, XMEQ for about a microsecond after PD falls, XCB on CMP, XMN2 1.5 times XMN3 and RX of eleven units, a smaller second stage | the figures above |
| 4 | Mirror 40/3 um in five fingers, E-node capacitors balanced to VDD (XCG 8 by 8 um, 24 by 24 um from E1 to VDD), no XCB, a weaker pull-down on E1, XMEQ held longer and also turned on by a detector of fast supply rises (26 by 26 um cmim from VDD, 14 units of 0.5 by 300 um) | sigma 7.9 mV (rising 1.019 to 1.060 V, falling 0.989 to 1.029 V), corner trips 1.001 to 1.030 V falling and 1.035 to 1.057 V rising, OK after PD 1.4 to 6.6 us, dips seen after 8.9 us (typical) and 13.7 us (slow_cold). But OK rose at 0.47 to 0.55 V on the 20 us ramp at five corners and above 0.49 V on the 10 ms ramp at slow_cold and slow_cold_high, OK pulsed for 14 us at 0.8 V at slow_cold and for 1.5 to 16 us at 0.6 to 0.98 V at the crossings of slow transistors with fast passives, and the current reached 0.303 uA at fast_hot |

The mirror of variant 4 came from trip runs of variant 3 with only the mirror changed, at typical and at three 85 C corners. 64/2 um put the trips 17 to 21 mV above typical at 85 C, 40/3 um 2 to 11 mV, and 32/4 um gave no rising trip at ss_passives_fast_hot.


## Earlier design

The former cell had two unit Q1 and sixteen unit Q2 (a ratio of 8), R1 of 5 and R2 of 21 rhigh units of 0.5 by 138 um, a 4/0.5 um mirror, and bases switched to VSS in power-down. Its trips lay within 0.998 to 1.025 V falling and 1.023 to 1.052 V rising over every corner and crossing, it drew at most 0.19 uA and 1.2 nA in power-down at fast_hot, OK rose within 43 ns of PD, and a dip to 0.9 V brought OK low within 0.96 to 6.1 us. Its spread over thirty samples was sigma 40 mV, with six rising trips above 1.08 V, and OK pulsed high for 0.7 to 8.5 us when PD fell at 0.6 to 0.98 V, because the rising bases coupled E2 and MIR up and Q1 charged the emitter network before the mirror settled.

| Attempt on the former cell | Result |
|---|---|
| Mirror of 8/1 um | sigma 26 mV, OK rose at 0.71 to 0.74 V on the 20 us ramp at four cold corners |
| Mirror of 8/1 um and a 4 by 4 um cmim from CMP to VDD | sigma 26 mV, every corner passed, hysteresis 29 to 39 mV |
| Mirror of 16/2 um and a 6 by 6 um cmim from CMP to VDD | sigma 24 mV, OK rose at 0.88 to 0.92 V on the 20 us ramp at three cold corners |
| Q2 of sixteen units of Nx=6 against four in Q1, mirror of 16/2 um | OK high at 0.88 V on the 20 us ramp at slow_cold |
| An equalizing PMOS from CMP to MIR in power-down and for 0.4 us after PD falls | wake-up in 0.32 to 0.76 us, pulses remained, as the emitter network kept charging through Q1 |
| Bases on VDD at all times and a footer below R2 | wake-up in 1.1 to 2.0 us, pulses remained |
| A cmim of 4 to 8 um square from CMP to VDD | removed the pulse at 0.7 V at the cold corners, never at 0.95 V |
| Output on the large junction's collector | CMP floated high without current at low supply, and OK rose at 0.08 to 0.53 V on the 20 us ramp |
| Hysteresis switch driven straight from OK | the slow supply ramp stopped with a time step too small at ss_passives_fast_hot |

## Open items

**Speed.** Each trial that cut the spread made the cell slow. Q2 brings about 1.2 pF of base-emitter and 1 pF of collector capacitance, the mirror 0.64 pF of gate, and XCG 1.9 pF more, all at about 40 nA. So the comparator needs microseconds to settle, and a first stage that delivers a nanoamp near the trip needs tens of microseconds to swing CMP. OK rises 3 to 12.5 us after PD falls at most corners and 43 us at slow_cold, where 1.08 V lies only 26 mV above the rising trip. In the macro, where the hold counts 6 to 7 us from OK, the wake-up of 20 us could not be met at slow_cold. The cell already draws 0.27 uA of the 0.3 uA allowed at fast_hot, so faster nodes cannot be bought with current.

**Dips.** A 20 us dip to 0.9 V goes unseen at six corners (table above), so OK does not re-arm the hold there.

**Fast ramps at cold corners.** OK rises at 0.84 to 0.95 V on the 20 us ramp at four cold corners, because the mirror cannot set its source-gate drop while the supply rises, and Q1 pulls CMP down meanwhile.

**Pulses at the slow-transistor, fast-passive crossings.** OK pulses for 3.7 to 14.8 us after PD falls at 0.7 and 0.8 V there.

**85 C.** The rising trip reaches 1.061 to 1.069 V at 85 C. Variant 4's mirror of 40/3 um brings it to 1.044 to 1.053 V. Variant 4 also sees dips sooner and wakes within 7 us. Its failures at low supply probably come from dropping XCB, as variant 2 failed the same way without it, so a next variant would start from variant 4 with XCB back on CMP and the current trimmed below 0.3 uA.

**Integration.** The cell is not yet in the macro. Its own power-down uses PD directly, and OK is meant to reset the hold count. The rows that would judge it (trip, current, power-down current, wake-up) are not in the sign-off configuration.

## Runs

The scratch configurations, draft decks and run folders named in this note were kept under build/, which is not committed; the committed cell and benches/por.sp reproduce the por bench's figures.

Every run of the cell in the table above is recorded in build/por2/ (the logs named below, one folder each), through the scratch configurations build/por/por.toml (the cell) and build/por2/por2.toml (the variant in build/por2/var/qbg_por.spice). The draft decks that measured mismatch without the ramps (mm.py), the trips over temperature and on the slower ramp (tc/), the device characteristics (char/) and the waveforms (wave/) are there too.

| Record | Bench | Corners | Result |
|---|---|---|---|
| v3_* | por | all eleven | the trip table |
| v3_mm | por, 30 mismatch samples | typical | sigma 7.8 mV |
| mm/v3_slow | main run on the slower ramp, 30 samples | typical | sigma 7.9 mV |
| tc/slowtrip.py | main run on the slower ramp | all eleven | the second trip table |
| v3l_fast_hot | porleak | fast_hot | 3.6 nA |
| v3d_* | pordip | all eleven | the dip table |
| v3w_* | porwake | all eleven | pulses at the three crossings |
| final_typical | por on cells/qbg_por.spice | typical | equal to v3_typical |
| v1_*, v2_*, v4_*, v1w_*, v2w_*, v4w_*, v4d_*, mm/v1_*, mm/v3_all, mm/v4_all | por, porwake, pordip and mismatch on the variants | various | the variant table |
| mm/base_* | mismatch of the former cell by device group | typical | junctions 22.5 mV, mirror 42 mV |
| char/mc | mirror and junction pairs over 40 seeds | typical | the current mismatch figures |
