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

Hold PD low to run the macro. After PD falls, VREF settles within 0.5 % in at most 17.2 us at every corner, and in at most 18.0 us in every one of 30 mismatch samples at typical and at slow_cold (20 us is the limit), so you can start conversions 20 us after PD falls. After PD falls, and on a 20 us power-up ramp with PD low, VREF rises into its band from below and passes its final value by at most 0.4 % at typical, slow_cold and fast_hot. A slow power-up fails this: on a 10 ms ramp VREF rises well above its final value while the supply is still below 1.08 V, because the hold count ends on time and not on the supply. Use VREF only once the supply has reached its range.

The wake-up runs in three steps. The macro stays powered down inside for about 1 us after PD falls (0.6 us at fast_hot, 1.65 us at slow_cold), which also holds after a PD pulse of any width, however short, so a glitch on PD costs you one full wake-up and no more. The start-up then kicks the core, and a count of about 6.5 us lets it settle while VREF is held below its band. Last, the buffer's output follows a ramp up to the core's voltage, so VREF enters its band without slewing past it.

Below 1.08 V the supply is outside the operating range. As the supply falls, the core holds VREF within 0.1 % down to the supply given in the table below; lower, VREF falls with the supply. The macro has no supply detector yet, so a dip does not restart the wake-up: when the supply returns, VREF passes its final value by up to 22 % at fast_hot after a dip to 0.7 V, and by up to 7 % even after a dip to 1.035 V, and it is back within 0.5 % within 6 us of the supply's return (brownout bench, supply edges at VDD per 20 us). If your supply can dip, raise PD during the dip, or wait 6 us after the supply is back before you use VREF.

| Supply below which VREF leaves its 1.08 V value by | typical | slow_cold | fast_hot |
|---|---|---|---|
| 0.1 % | 0.958 V | 0.973 V | 1.016 V |
| 0.5 % | 0.920 V | 0.937 V | 0.971 V |

The figures come from the headroom bench (`signoff sim signoff/quasibandgap.toml headroom --corner CORNER`, extracted core, commit 5fb9c5d's cells), in which the supply falls from the corner's value at 150 V/s. At fast_hot the buffer limits first; the core's own output VCORE holds within 0.1 % down to 0.983 V there.

VREF falls as the code rises, in steps of 0.60 % or less. To trim a die, measure VREF at code 1000 and pick the code whose value is nearest 0.6 V. The codes cover a die that reads up to 4.6 % off at code 1000. The step is a ratio of resistor units, so it holds over temperature and supply, and the correction that a code makes at one temperature carries to the others.

The output is a two-stage buffer, stable with 10 pF and 200 kOhm. Keep the load within these values.

## Figures

Every figure comes from one run of `make test` on a clean clone of commit 5f96035 (signoff/quasibandgap.toml, folder build/signoff/quasibandgap/spec/), with the drawn core extracted and the other blocks as schematics. The bench is named in each row. The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, worst-case resistors, capacitors and junctions) and fast_hot (ff, 1.32 V, 85 C, best-case). Every row of the specification is met; the stretch goal for noise is missed, and so are two rows of the project's own, on the core's state at the end of the wake-up count and on supply dips (below).

| Figure | Bench | typical | slow_cold | fast_hot | Limit | Status | Source |
|---|---|---|---|---|---|---|---|
| VREF at code 1000 | dc | 0.6000 V | 0.6003 V | 0.6020 V | 0.5964 to 0.6036 V at typical, 0.582 to 0.618 V | met | extracted |
| VREF before trim, mean +/- 3 sigma of 30 mismatch samples | dc | 0.5903 to 0.6101 V | | | 0.582 to 0.618 V | met | extracted |
| TC, box, -40 to 85 C, at the centring code | tc | 19.8 ppm/C | 26.9 ppm/C | 25.6 ppm/C | 50 ppm/C (stretch 30) | met, stretch met | extracted |
| Line regulation, 1.08 to 1.32 V | line | 0.66 mV/V | 0.56 mV/V | 1.26 mV/V | 5 mV/V | met | extracted |
| PSRR at 1 kHz, buffer loaded | psrr | 46.9 dB | 45.2 dB | 47.4 dB | 40 dB | met | extracted |
| Supply current, load included | supply | 17.0 uA | | | 24 uA at typical | met | extracted |
| Supply current with PD high | powerdown | | | 50.5 nA | 100 nA | met | extracted |
| Wake-up to 0.5 % after PD falls | wakeup | 13.2 us | 17.2 us | 12.2 us | 20 us | met | extracted |
| Wake-up, worst of 30 mismatch samples | wakeup | 13.7 us | 18.0 us | | 20 us | met | extracted |
| Highest VREF after PD falls | wakeup | 0.600 V | 0.601 V | 0.604 V | 0.63 V | met | extracted |
| The same, above the final value | wakeup | 0.00 % | 0.16 % | 0.38 % | 0.5 % | met | extracted |
| VCORE where the count ends, 30 mismatch samples | wakeup | | | -1.68 to +1.05 % | -0.5 to 0.5 % | missed | extracted |
| Highest VREF on a 20 us supply ramp, PD low | powerup | 0.600 V | 0.601 V | 0.602 V | 0.63 V | met | extracted |
| The same, above the final value | powerup | 0.00 % | 0.14 % | 0.06 % | 0.5 % | met | extracted |
| Back within 0.5 % after a PD pulse of 50 ns to 10 us | pdpulse | 13.1 us | 17.2 us | 12.2 us | 20 us | met | extracted |
| Highest VREF after such a pulse, above the final value | pdpulse | 0.01 % | 0.40 % | 0.36 % | 0.5 % | met | extracted |
| Back within 0.5 % after a supply dip to 0.7, 0.99 or 1.035 V | brownout | 5.0 us | 5.9 us | 4.6 us | 20 us | met | extracted |
| Highest VREF after such a dip, above the final value | brownout | 9.9 % | 3.6 % | 21.8 % | 0.5 % | missed | extracted |
| VREF after a 10 ms supply ramp, PD low | startup | 0.6000 V | 0.6003 V | 0.6020 V | 0.573 to 0.627 V | met | extracted |
| Largest trim step | trim | 0.596 % | 0.595 % | 0.597 % | 0.6 % | met | extracted |
| Trim coverage | trim | 4.66 % | 4.66 % | 4.65 % | 4.5 % | met | extracted |
| Trim coverage of a die that reads low | trim | 4.83 % | 4.83 % | 4.83 % | 4.5 % | met | extracted |
| Core loop phase margin (crossover) | loop | 59.9 deg (95 kHz) | 57.9 deg (141 kHz) | 57.4 deg (79 kHz) | 45 deg | met | extracted |
| Buffer phase margin, 10 pF and 200 kOhm (crossover) | buffer | 85.5 deg (585 kHz) | 87.0 deg (482 kHz) | 85.2 deg (744 kHz) | 45 deg | met | extracted |
| Output noise, 0.1 to 10 Hz | noise | 36.1 uVrms | | | 20 uVrms (stretch) | stretch missed | extracted, estimate from .noise |
| Largest difference of model and transistor VREF, -40 to 85 C | model | 0.10 mV | 0.16 mV | 0.07 mV | 1 mV | met | model against extracted |

VREF rises into its band from below after PD falls, after a PD pulse of any width and on a 20 us supply ramp, but not on a 10 ms ramp (Using the macro). Where the wake-up's count ends, the core itself has not settled at fast_hot in every die: over 30 mismatch samples VCORE sits 1.7 % below to 1.1 % above its final value there. The buffer then follows a ramp that reaches VCORE about 2 us later, and without mismatch VREF passes its final value by 0.38 % at fast_hot; the overshoot over the mismatch samples at fast_hot is not run. A supply dip does not restart the wake-up yet, so VREF passes its final value by up to 22 % when the supply returns (Using the macro). Both rows are open in signoff/pending, with the attempts in the design note on the wake-up and the output hold.

Beyond the three corners, the shortest benches ran where the specification's ranges cross (`make crossings`, runs/crossings.txt, commit 7a6567c), on the circuit before the output hold and the one-shot; that record was not run again. Every row held there except the TC with slow transistors and fast resistors, 66.5 ppm/C, where the low resistance runs the junctions at a higher current density.

Noise is an estimate from a .noise analysis at typical, because ngspice's devices are silent in a transient. The specification asks for noise at typical alone, and at fast_hot the extracted core's operating point comes from ngspice's transient fallback, so no noise figure is given there. The loop margins are measured in a transient by Tian's double injection at sine tones around the crossover, for the same reason; on the extracted core this agreed with an AC analysis within 0.12 deg at typical and slow_cold (runs/tian.txt, commit 19781c6, before the buffer's release devices).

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
| qbg_opamp, qbg_startup, qbg_trim, qbg_buffer, qbg_pdctl | about 46,000 um2 | estimate, three times their summed device area (runs/area.txt, commit 5fb9c5d) |
| Macro | about 0.21 mm2 | sum |

The other blocks are not drawn yet, so their area is an estimate from their devices, dominated by the op-amp's 12 pF Miller capacitor.

![qbg_core layout](qbg_core.png)
