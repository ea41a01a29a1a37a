# Power-down leakage

With PD high, PG, D2, the start-up's sense node S and its replica node X are pulled to VDD, the footers and the core's header are off, and the buffer holds VREF at ground. What the supply then carries is leakage. At fast_hot (ff, 1.32 V, 85 C) the powerdown bench reads 59.6 nA on the extracted core against the specification's 100 nA, down from 92.5 nA before the trim switches, the op-amp's sink footer and the PD_B pull-up were resized.

Two mechanisms set the current:

- Channel leakage of an off device with VDD across it. In this kit it grows with L for an NMOS and falls with L for a PMOS, so the switch in series with each path is a short NMOS or a long PMOS.
- Gate tunnelling of an NMOS that is on, with its gate at VDD and its channel near ground. The current scales with gate area, not with W alone, and it flows whatever the switch's length.

Before the changes gate tunnelling carried more than half of the current, 33 nA of it in the trim tree, where 15 NMOS switches are on at every code. In single-device runs at ff, 85 C and 1.32 V, an NMOS of 1/0.5 um tunnels 2.5 nA, one of 0.3/0.5 um 0.88 nA and one of 2/1 um 9.2 nA. With 0.72 V on the gate, as in operation, the 1/0.5 um device tunnels 0.09 nA. A PMOS tunnels about 0.3 nA per um2 (4.4 nA for 0.15/100 um with its gate at VSS and its channel at VDD).

## Where the current goes

The table lists every path from VDD at fast_hot with PD high, at code 1000. Each row is one entry from VDD (a device with a terminal on VDD), the node it holds, and the devices that set its current, with their voltages to VSS at the end of the run. The entry currents add up to the supply current. The figures come from the leakage deck at fast_hot on the schematic netlists, at commit abe7cfd for before (the cells of 8ff687c) and at commit 8c2c5af for now.

| Block | Entry from VDD | Devices that set the current | W/L (um) | VG, VD, VS (V) | Mechanism | Before (nA) | Now (nA) |
|---|---|---|---|---|---|---|---|
| qbg_trim | XI0P, holds TRIM0_B | 8 on switches XL1N0 to XL1N14 (even), 2.34 nA each before and 0.86 nA now; XI0N 0.53 nA | 1/0.5, now 0.3/0.5; XI0N 0.3/0.13 | 1.32, 0.01, 0.01; XI0N 0, 1.32, 0 | gate tunnelling; channel | 19.39 | 7.56 |
| qbg_trim | XI1P, holds TRIM1_B | 4 on switches XL2N0 to XL2N6 (even); XI1N | as above | as above | gate tunnelling; channel | 10.00 | 4.08 |
| qbg_trim | XI2P, holds TRIM2_B | on switches XL3N0 and XL3N2; XI2N | as above | as above | gate tunnelling; channel | 5.30 | 2.34 |
| qbg_trim | XI3P, off | XI3P | 0.5/0.3 | 1.32, 0, 1.32 | channel | 0.34 | 0.34 |
| qbg_opamp | XMPG, holds PG | XM7A to XM7F over the footer XM7S (11.67 nA before, 1.25 nA now); XMKA and XMKT over XMKF in the start-up, 0.55 nA | XM7S 12/0.13, now 2/0.13 | XM7S 0, 0.08 (now 0.16), 0 | channel | 12.71 | 2.29 |
| qbg_opamp | XMCP, diode to VCP | XMCS over the footer XMCF, 1.08 nA; the gates of the 15 core cascodes, 1.29 nA | XMCF 2/0.13; cascodes 20/1 | XMCF 0, 0.10, 0; cascodes 1.13, 0.00, 1.07 | channel; gate tunnelling | 2.40 | 2.40 |
| qbg_opamp | XML1, diode to D1, and XMD2, holds D2 | input pair over XMT and the footer XMTF, 1.03 nA; XMD2's gate into PD_B, 0.43 nA | XMTF 2/0.13; XMD2 1/1 | XMTF 0, 0.09, 0; XMD2 0, 1.32, 1.32 | channel; gate tunnelling | 1.83 | 1.82 |
| qbg_opamp | XRB and XMBU, hold NBS and NBX | XMBO into XMB over the footer XMBF; XMBL over XMBLF | XMBO 4/1; XMBF 2/0.13 | XMBO 1.32, 0.06, 1.32 | channel | 0.79 | 0.79 |
| qbg_pdctl | XMP1, off | XMP1 | 1/0.2, now 1/0.5 | 1.32, 0, 1.32 | channel | 1.01 | 0.33 |
| qbg_pdctl | XMP2, holds PD_BUF | XMN2, 0.86 nA; the gates of XMBOFF and XMTR, 0.42 nA | XMN2 0.5/0.13 | XMN2 0, 1.32, 0 | channel; gate tunnelling | 1.41 | 1.41 |
| qbg_startup | XMPRE, holds S | the gate of XMJS into node A, 9.07 nA | XMJS 2/1 | 1.32, 0.00, 0.00 | gate tunnelling | 9.23 | 9.23 |
| qbg_startup | XMXP and XMXW, hold X | XMXW's own gate, 4.37 nA; XRR and XMRS over the footer XMRF, 1.69 nA | XMXW 0.15/100; XMRF 1/0.13 | XMXW 0, 1.32, 1.32; XMRF 0, 1.13, 0 | gate tunnelling; channel | 6.39 | 6.39 |
| qbg_startup | XMKR, off | XMKR into the diode XMKD | 23/2 | 1.32, 0.00, 1.32 | channel, drain junction | 1.14 | 1.14 |
| qbg_startup | XMJ, off | XMJ into XMJS and node A | 18/5 | 1.32, 0.00, 1.32 | channel, drain junction | 0.71 | 0.71 |
| qbg_startup | XMKB | XMKT over the footer XMKF | XMKF 2/0.13 | XMKF 0, 0.11, 0 | channel | 0.55 | 0.55 |
| qbg_buffer | XMH1P, holds HOLD | XMH1N, 5.60 nA; the gates of XMH2N and XMPD, 1.18 nA | XMH1N 0.3/1 | XMH1N 0, 1.32, 0 | channel; gate tunnelling | 6.89 | 6.89 |
| qbg_buffer | XMTD and XMTC, mirror of ND into TM | XMTN, copied into TM and sunk by XMTR | XMTN 0.5/8 | 0, 1.19, 0 | channel | 3.81 | 3.81 |
| qbg_buffer | XM6, off | XM6 into VREF | 10/0.5 | 1.32, 0, 1.32 | channel | 2.44 | 2.44 |
| qbg_buffer | XMPU, holds N1, and XM3 | XM1C and XM2C, the pair and the tail over the footer XMFT, 0.89 nA | XMFT 2/0.13 | XMFT 0, 0.06, 0 | channel | 1.41 | 1.40 |
| qbg_buffer | XMH2P, off | XMH2P | 0.3/0.5 | 1.32, 0, 1.32 | channel | 0.15 | 0.15 |
| qbg_core | XMH, off | XMH into the mirror | 30/1 | 1.32, 1.29, 1.32 | channel | 0.28 | 0.28 |
| qbg_core | 15 cascodes, bulk at VDD | drain and source junctions, into A, B, F, T0 and IB_BUF, 0.19 nA each | 20/1 | 1.13, 0.00, 1.07 | junction | 2.90 | 2.90 |
| | 63 other entries | each under 0.1 nA | | | | 0.78 | 0.79 |
| | Sum of the entries | | | | | 91.84 | 60.05 |
| | Supply current at 400 us | | | | | 91.82 | 60.02 |

The powerdown bench averages the supply current from 300 to 400 us, and there it reads 93.11 nA before and 60.26 nA now on the schematic core, against 92.50 and 59.65 nA on the extracted core. The supply current still falls slowly after 300 us, which is why the average lies above the value at 400 us. The TRIM3 pin carries a further 2.40 nA before and 0.92 nA now at code 1000, mostly the gate of XL4N1, and the bench does not count it. At other codes the split between VDD and the pins changes, but 15 switches are on at every code.

## Changes

| Block | Device | Before | Now | Saving at fast_hot |
|---|---|---|---|---|
| qbg_trim | the 30 NMOS switches of the tree | 1/0.5 um | 0.3/0.5 um | 20.71 nA from VDD, 1.48 nA from the TRIM3 pin |
| qbg_opamp | XM7S, the second-stage sink's footer | 12/0.13 um | 2/0.13 um | 10.42 nA |
| qbg_pdctl | XMP1, the PD_B pull-up | 1/0.2 um | 1/0.5 um | 0.68 nA |

The NMOS switches of the tree keep L 0.5, because a minimum-length NMOS does not turn on near 0.6 V at 1.08 V. At 0.3 um each on gate is about 40 kOhm at slow_cold with its PMOS, which carries most of the current, and no DC current flows through the tree. The narrower switches also tunnel less into the taps in operation. With the trim change alone (commit 8ff687c with the new qbg_trim), VREF at fast_hot falls from 0.60206 to 0.60174 V and the line regulation there from 2.98 to 1.82 mV/V (dc and line benches, extracted core).

In a single-device run at slow_cold, 2.4 uA (about six tail currents) drops 0.94 mV across XM7S at 2 um, against 0.13 mV at 12 um. XMP1 still lifts 50 fF to 90 % within 1.5 ns at slow_cold. The core's header leaks 0.28 nA, so its size is kept.

## Rows after the changes

The runs below are on the extracted core. Before is commit 8ff687c (dc, supply, powerdown, wakeup, line, psrr and tc run again there; trim, loop, powerup and the slow_cold figures from the README, commit 7a6567c, whose cells are the same). Now is commit 8c2c5af.

| Figure | Bench | typical, before | typical, now | fast_hot, before | fast_hot, now | Limit |
|---|---|---|---|---|---|---|
| Power-down current | powerdown | 7.4 nA | 4.6 nA | 92.5 nA | 59.6 nA | 100 nA at fast_hot |
| VREF at code 1000 | dc | 0.59982 V | 0.59971 V | 0.60206 V | 0.60166 V | 0.582 to 0.618 V |
| Box TC, -40 to 85 C | tc | 17.9 ppm/C | 17.4 ppm/C | 25.0 ppm/C | 22.9 ppm/C | 50 ppm/C |
| Line regulation | line | 1.37 mV/V | 1.18 mV/V | 2.98 mV/V | 1.96 mV/V | 5 mV/V |
| PSRR at 1 kHz | psrr | 47.2 dB | 47.7 dB | 45.0 dB | 47.6 dB | 40 dB |
| Supply current | supply | 16.90 uA | 16.87 uA | 24.78 uA | 24.73 uA | 24 uA at typical |
| Wake-up to 0.5 % | wakeup | 9.62 us | 9.58 us | 12.87 us | 12.92 us | 20 us |
| Highest VREF after PD falls | wakeup | 0.6007 V | 0.6009 V | 0.6135 V | 0.6137 V | 0.63 V |
| Highest VREF on a 20 us supply ramp | powerup | 0.601 V | 0.601 V | 0.617 V | 0.617 V | 0.63 V |
| Largest trim step | trim | 0.596 % | 0.596 % | 0.600 % | 0.597 % | 0.6 % |
| Trim coverage | trim | 4.66 % | 4.66 % | 4.65 % | 4.65 % | 4.5 % |
| Core loop phase margin | loop | 60.1 deg | 59.9 deg | 57.6 deg | 57.4 deg | 45 deg |

At slow_cold the same benches read VREF 0.60003 V, line regulation 0.95 mV/V, PSRR 46.1 dB, wake-up 12.88 us with a peak of 0.602 V, a highest VREF of 0.600 V on the supply ramp, and a largest trim step of 0.595 % with a coverage of 4.66 % (4.83 % for a die that reads low), against 0.6001 V, 0.92 mV/V, 45.9 dB, 12.7 us, 0.603 V, 0.600 V, 0.595 %, 4.66 % and 4.83 % in the README.

## Remaining paths

The largest paths left are in the start-up and the buffer. The savings below come from the leakage deck at fast_hot on the schematic core of commit 8c2c5af with each change applied alone.

| Block | Device | Change | Saving |
|---|---|---|---|
| qbg_startup | XMXW | gate from VSS to PD, so that its oxide has no field across it in power-down | 4.4 nA |
| qbg_buffer | XMH1N | 0.3/1 um to 0.3/0.13 um | 5.1 nA |
| qbg_buffer | XMTN | a 0.5/0.13 um footer on PD_B under it | 3.3 nA |

Of these, the gate of XMXW is moved to PD in the circuit; the two buffer devices belong to the hold timer, whose redesign (design note on the wake-up and the output hold) is not in the circuit. With XMXW moved, the powerdown bench reads 55.3 nA at fast_hot (extracted core). With all three it reads 46.9 nA. Wake-up then takes 9.44, 12.63 and 12.91 us at typical, slow_cold and fast_hot, with peaks of 0.601, 0.603 and 0.614 V, and the highest VREF on the 20 us supply ramp is 0.601, 0.600 and 0.617 V.

The gate of XMJS, the start-up's injection switch, is the largest single path (9.1 nA). It cannot simply be made smaller, because the injection then weakens and the wake-up at slow_cold slows from 12.9 us to 18.6 us at 0.5/1 um (6.4 nA less) and to 16.1 us at 1/0.5 um (6.6 nA less).

## The hold, the one-shot and the release

The one-shot, the count, the release ramp and the buffer's release devices (design note on the wake-up and the output hold) add the entries below. They come from the leakage deck at fast_hot on the extracted core with selft=0, with the supply detector not yet in the macro. The powerdown figure of that run is 50.6 nA, against 55.3 nA before, because the buffer's old hold timer is gone.

| Block | Entry from VDD | Devices that set the current | W/L (um) | VG, VD, VS (V) | Mechanism | nA |
|---|---|---|---|---|---|---|
| qbg_pdctl | XMDP, holds HOLDX at VDD | XMDN, the count's weak pull-down, long and so leaky | 0.3/4 | 0, 1.32, 0 | channel | 2.71 |
| qbg_pdctl | XMP2, holds PDBI and PD_BUF | XMN2, off | 0.5/0.13 | 0, 1.32, 0 | channel | 0.86 |
| qbg_pdctl | XMP1, XMLP, XMOP, XMYP, off | each alone | 1/0.5, 0.3/0.5 | 1.32, 0, 1.32 | channel | 0.34, 0.15, 0.15, 0.15 |
| qbg_pdctl | gates on with their channel at VSS | XMTR, XMYN, XMN1, XMCS, XMRR, XMLN, XMON | | 1.32, 0, 0 | gate tunnelling | 1.00 |
| qbg_startup | XMPRE, holds KICK | XMSN and XMEQ, on, their gates | 0.3/0.5, 2/0.5 | 1.32, 0, 0 | gate tunnelling, channel | 2.64 |
| qbg_startup | the gate of XMJS into node A | now sunk by the discharge devices XMDA1 and XMDA2, not by node A's resistor | 2/1 | 1.32, 0, 0 | gate tunnelling | 11.9 |
| qbg_buffer | XMHU, on | its gate; XMPU and XMHU hold N1 | 0.5/0.5 | 0, 1.32, 1.32 | gate tunnelling | 0.11 |
| qbg_buffer | the tail, keep-alive and release devices | XMFT, 0.99 nA through the pair | 2/0.13 | 0, 0.08, 0 | channel | 0.99 |

The count's pull-down XMDN is the largest new path. A minimum-length device there would leak less, but it is strong enough to move the count's end away from one PMOS threshold below VDD, which keeps the count within 6 to 7 us over the corners, so it is kept.

## Running the leakage deck

benches/leakage.sp repeats the powerdown bench (code 1000, PD high from 150 us) and lists every transistor's terminal currents and voltages at 400 us with the ngspice `show` command. It is not a sign-off bench, so you run it through a configuration that includes the macro's:

    mkdir -p build/leakage
    printf 'include = "signoff/quasibandgap.toml"\n\n[[bench]]\nname = "leakage"\ndeck = "benches/leakage.sp"\n' > build/leakage/leakage.toml
    signoff sim build/leakage/leakage.toml leakage --corner fast_hot --samples 0 --schematic

The listing is in the run's run.log. The supply current is the sum of the currents into every terminal on VDD, and the deck prints the supply current at 400 us (ipd_end_na) to check that sum against. Note that PSP reports a PMOS with the signs of an NMOS, so a PMOS's currents and voltages in the listing read negated.
