# quasibandgap datasheet

quasibandgap gives you a 0.6 V reference for the analog front end of a wearable biopotential chip. It is a hard macro on IHP SG13G2 that runs from a 1.08 to 1.32 V supply and draws about 17 uA, load included. Use it where a bandgap's 1.2 V does not fit under the supply: as the reference of the front end's ADC, or as the source of its bias currents. A power-down pin cuts it to about 50 nA, and a 4-bit trim lets you correct each die to within 0.3 % of 0.6 V.

Inside, a current-mode (Banba) core sums a PTAT current and a junction-voltage current in one resistor. An injection branch feeds twice the PTAT current into the PTAT resistor, so that resistor and the effect of the op-amp's offset are cut by three. A 16-tap resistor string carries the output current, and a transmission-gate tree takes the selected tap to a unity-gain buffer that drives VREF.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | ground and substrate |
| PD | input, CMOS level | high powers the macro down and pulls VREF to VSS |
| TRIM3 to TRIM0 | input, CMOS level | trim code, binary; 1000 is the untrimmed code |
| VREF | output | 0.6 V reference |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Load on VREF | up to 10 pF in parallel with 200 kOhm to VSS |
| Supply ramp | 20 us to 10 ms from 0 V, PD low |
| PD and TRIM levels | VSS and VDD, driven through up to 1 kOhm |

## Using the macro

Hold PD low to run the macro. After PD falls, VREF settles within 0.5 % in at most 17.2 us at every corner, and in at most 18.0 us in every one of 30 mismatch samples at typical and at slow_cold (20 us is the limit), so you can start conversions 20 us after PD falls. VREF rises into its band from below: it passes its final value by at most 0.4 % at any corner, after PD falls and on a power-up with PD low alike.

The wake-up runs in three steps. The macro stays powered down inside for about 1 us after PD falls (0.6 us at fast_hot, 1.65 us at slow_cold), which also holds after a PD pulse of any width, however short, so a glitch on PD costs you one full wake-up and no more. The start-up then kicks the core, and a count of about 6.5 us lets it settle while VREF is held below its band. Last, the buffer's output follows a ramp up to the core's voltage, so VREF enters its band without slewing past it.

Below 1.08 V the supply is outside the operating range. The core holds VREF within 0.1 % down to the supply given in the table below; lower, VREF falls with the supply. The macro has no supply detector yet, so a dip does not restart the wake-up: when the supply returns, VREF passes its final value by up to 22 % at fast_hot after a dip to 0.7 V, and by up to 7 % even after a dip to 1.035 V, and it is back within 0.5 % within 6 us of the supply's return (brownout bench, supply edges at VDD per 20 us). If your supply can dip, raise PD during the dip, or wait 6 us after the supply is back before you use VREF.

| Supply below which VREF leaves its 1.08 V value by | typical | slow_cold | fast_hot |
|---|---|---|---|
| 0.1 % | 0.958 V | 0.973 V | 1.016 V |
| 0.5 % | 0.920 V | 0.937 V | 0.971 V |

The figures come from the headroom bench (`signoff sim signoff/quasibandgap.toml headroom --corner CORNER`, extracted core, commit 5fb9c5d's cells), in which the supply falls from the corner's value at 150 V/s. At fast_hot the buffer limits first; the core's own output VCORE holds within 0.1 % down to 0.983 V there.

VREF falls as the code rises, in steps of 0.60 % or less. To trim a die, measure VREF at code 1000 and pick the code whose value is nearest 0.6 V. The codes cover a die that reads up to 4.6 % off at code 1000. The step is a ratio of resistor units, so it holds over temperature and supply, and the correction that a code makes at one temperature carries to the others.

The output is a two-stage buffer, stable with 10 pF and 200 kOhm. Keep the load within these values.

## Figures

Every figure comes from one run of `make test` on a clean clone of commit db1a5cc (signoff/quasibandgap.toml, folder build/signoff/quasibandgap/spec/), with the drawn core extracted and the other blocks as schematics. The bench is named in each row. The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, worst-case resistors, capacitors and junctions) and fast_hot (ff, 1.32 V, 85 C, best-case). Every row of the specification is met; the stretch goal for noise is missed, and so are three rows of the project's own on how VREF enters its band (below).

| Figure | Bench | typical | slow_cold | fast_hot | Limit | Status | Source |
|---|---|---|---|---|---|---|---|
| VREF at code 1000 | dc | 0.5997 V | 0.6000 V | 0.6017 V | 0.5964 to 0.6036 V at typical, 0.582 to 0.618 V | met | extracted |
| VREF before trim, mean +/- 3 sigma of 30 mismatch samples | dc | 0.5866 to 0.6134 V | | | 0.582 to 0.618 V | met | extracted |
| TC, box, -40 to 85 C, at the centring code (8 at every corner) | tc | 17.4 ppm/C | 23.0 ppm/C | 22.9 ppm/C | 50 ppm/C (stretch 30) | met, stretch met | extracted |
| Line regulation, 1.08 to 1.32 V | line | 1.18 mV/V | 0.95 mV/V | 1.96 mV/V | 5 mV/V | met | extracted |
| PSRR at 1 kHz, buffer loaded | psrr | 47.7 dB | 46.1 dB | 47.6 dB | 40 dB | met | extracted |
| Supply current, load included | supply | 16.9 uA | 11.7 uA | 24.7 uA | 24 uA at typical | met | extracted |
| Supply current with PD high | powerdown | | | 55.3 nA | 100 nA | met | extracted |
| Wake-up to 0.5 % after PD falls | wakeup | 9.6 us | 12.9 us | 12.9 us | 20 us | met | extracted |
| Wake-up, worst of 30 mismatch samples | wakeup | 9.8 us | 13.6 us | | 20 us | met | extracted |
| Highest VREF after PD falls | wakeup | 0.601 V | 0.602 V | 0.614 V | 0.63 V | met | extracted |
| The same, above the final value | wakeup | 0.19 % | 0.33 % | 2.00 % | 0.5 % | missed at fast_hot | extracted |
| Highest VREF on a 20 us supply ramp, PD low | powerup | 0.601 V | 0.600 V | 0.617 V | 0.63 V | met | extracted |
| The same, above the final value | powerup | 0.29 % | 0.00 % | 2.61 % | 0.5 % | missed at fast_hot | extracted |
| Back within 0.5 % after a PD pulse of 50 ns, 1 us or 10 us | pdpulse | 10.2 us | 17.5 us | 13.5 us | 20 us | met | extracted |
| Highest VREF after a PD pulse of 50 ns, above the final value | pdpulse | 50.2 % | 23.1 % | 44.8 % | 0.5 % | missed | extracted |
| Highest VREF after a PD pulse of 1 us or 10 us, above the final value | pdpulse | 1.80 % | 4.34 % | 1.90 % | 0.5 % | missed | extracted |
| VREF after a 10 ms supply ramp, PD low | startup | 0.5997 V | 0.6000 V | 0.6017 V | 0.573 to 0.627 V | met | extracted |
| Largest trim step | trim | 0.596 % | 0.595 % | 0.597 % | 0.6 % | met | extracted |
| Trim coverage | trim | 4.66 % | 4.66 % | 4.65 % | 4.5 % | met | extracted |
| Trim coverage of a die that reads low | trim | 4.83 % | 4.83 % | 4.82 % | 4.5 % | met | extracted |
| Core loop phase margin (crossover) | loop | 59.9 deg (95 kHz) | 57.9 deg (141 kHz) | 57.4 deg (79 kHz) | 45 deg | met | extracted |
| Buffer phase margin, 10 pF and 200 kOhm (crossover) | buffer | 72.5 deg (909 kHz) | 74.5 deg (796 kHz) | 71.0 deg (1.11 MHz) | 45 deg | met | extracted |
| Output noise, 0.1 to 10 Hz | noise | 37.1 uVrms | | | 20 uVrms (stretch) | stretch missed | extracted, estimate from .noise |
| Largest difference of model and transistor VREF, -40 to 85 C | model | 0.09 mV | 0.16 mV | 0.04 mV | 1 mV | met | model against extracted |

The active current at slow_cold and fast_hot comes from the supply bench run at those corners on the same commit (`signoff sim signoff/quasibandgap.toml supply --corner CORNER`); the specification bounds it at typical alone.

VREF does not yet rise into its band without passing it. At fast_hot it passes its final value by 2.0 % after PD falls and by 2.6 % on a 20 us supply ramp. After a PD pulse the start-up kicks a core that still runs and the buffer follows it: VREF rises 50 % above its final value after a 50 ns pulse at typical, and up to 4.3 % after pulses of 1 and 10 us. In every case it is back within 0.5 % in 18 us. If your front end samples VREF, wait that long after any PD edge. The repair that was built and measured is in the design note on the wake-up and the output hold, and the rows are open in signoff/pending.

Beyond the three corners, the shortest benches also ran where the specification's ranges cross: slow transistors at 1.32 V, fast ones at 1.08 V, and slow transistors with fast passives and the reverse, each at -40, 27 and 85 C (`make crossings`, runs/crossings.txt, same commit). Every row holds there except the TC with slow transistors and fast resistors, 66.5 ppm/C, where the low resistance runs the junctions at a higher current density; the loop margin there is 46.8 deg at -40 C, and line regulation reaches 4.39 mV/V with fast transistors and slow passives at 85 C.

Noise is an estimate from a .noise analysis at typical (17.3 uV/rtHz at 1 Hz), because ngspice's devices are silent in a transient. The specification asks for noise at typical alone, and at fast_hot the extracted core's operating point comes from ngspice's transient fallback, so no noise figure is given there. The loop margins are measured in a transient by Tian's double injection at sine tones around the crossover, for the same reason; on the extracted core this agrees with an AC analysis within 0.12 deg at typical and slow_cold (runs/tian.txt).

![VREF against temperature](vref_temperature.png)

![VREF against supply](vref_supply.png)

![VREF at the trim codes](vref_codes.png)

![Wake-up](wakeup.png)

The four plots are drawn by `python3 -m qbg.plots` from the line, trim, wakeup and model runs of the same CI run (runs/plots.txt).

## Error model

The error model (model/) predicts VREF from the core's equations with parameters that the model bench simulates at the same corner: the per-instance law of each junction size over temperature, one rhigh unit against its voltage and temperature, the op-amp's offset with the core's input pair at the core's common mode, the mirror's output ratios with their drains held at the core's node voltages, and the buffer's offset at its bias current. The junction, rhigh and mirror blocks are simulated from the core's netlist writer, because ngspice cannot find an operating point of the extracted core's self-heating junctions by Newton iteration at every temperature. The op-amp, start-up, trim and buffer are the schematics, and the comparison runs the whole macro with the extracted core.

| Figure, model / transistors (model bench, same CI run) | typical | slow_cold | fast_hot |
|---|---|---|---|
| Largest difference over -40 to 85 C, code 1000 | 0.09 mV | 0.16 mV | 0.04 mV |
| Line regulation at the corner's temperature | 1.16 / 1.18 mV/V | 0.95 / 0.95 mV/V | 1.84 / 1.96 mV/V |

The model refuses a block run whose operating point came from ngspice's transient fallback, and every term has a bound and a limit on how far it may bend over temperature, so a bad block run stops the bench instead of moving a figure. Its line sensitivity comes mostly from the trim tree: the tree's switches push leakage current into the R3 taps, and that current changes with the supply. The same term explains the larger trim step at fast_hot. The model shows VREF as a PTAT part and a junction part: over temperature the PTAT part rises by about 114 mV and the junction part falls by about 113 mV at every corner (design notes on the error model's convergence and line regulation). Known-answer tests pin the sign and size of every term, and six planted mutations of the model each fail one (runs/model_mutations.txt, `make mutations`).

A planted fault that widens one device of the op-amp's load mirror by 10 % moves VREF by 12 mV at typical; the model, rebuilt from the faulted op-amp, follows it within 0.52 mV over temperature and gives a TC of 88.4 ppm/C where the transistors give 84.7 ppm/C (runs/model_fault.txt, on commit 2cb87f5). model_agreement holds on the fault, and the row vref_typical catches it.

`make modelsweeps` uses the model for what is too long to simulate on transistors: VREF over temperature at all 16 codes, and over temperature and supply at code 1000, at every corner (runs/model_codes.txt and runs/model_grid.txt, with their commit in their first lines).

## Area

| Part | Area | Source |
|---|---|---|
| qbg_core, drawn | 674.8 x 249.8 um, 168,565 um2 | signoff figure qbg_core.area_um2, signoff/qbg_core.toml |
| qbg_opamp, qbg_startup, qbg_trim, qbg_buffer, qbg_pdctl | about 38,200 um2 | estimate, three times their summed device area (runs/area.txt) |
| Macro | about 0.21 mm2 | sum |

The other blocks are not drawn yet, so their area is an estimate from their devices, dominated by the op-amp's 12 pF Miller capacitor.

![qbg_core layout](qbg_core.png)
