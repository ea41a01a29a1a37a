# quasibandgap

quasibandgap is a 0.6 V sub-bandgap voltage reference for the analog front end of a wearable biopotential chip. It is a hard macro on IHP SG13G2, built from sg13_lv MOS devices, npn13G2 junctions, rhigh resistors and cap_cmim capacitors, and it runs from 1.08 to 1.32 V. A power-down pin holds VREF low, and a 4-bit trim tap sets VREF in steps of 0.6 %.

The core is a Banba current-mode reference with the resistance-reduction technique (Voltage Reference Circuits for Low Voltage Applications, Section 4.3.2). An injection branch feeds P = 2 times the PTAT current into the PTAT resistor node, so R1 is cut by three and the junction-voltage difference grows to VT ln 24 from a junction ratio of 8.

```
            VDD
             |
   PD --> qbg_pdctl: one-shot of about 1 us --> PD_B, PD_BUF (to every block)
             |        hold count TM from the start-up's release --> HOLDX, release ramp RB
             |
   +---------+-----------------------------------------+
   | qbg_core: cascoded PMOS mirror on PG, VCP          |
   |   M1 (6 halves) -> A : Q1 (32 x Nx=1) || R2A       |
   |   M2 (2) -> B : Q2 (64 x Nx=4) -> E || R2B         |      qbg_trim        qbg_buffer
   |   M3 (4) -> F : Q3 (64 x Nx=8) -> E || R2F         |  T0..T15 -> VCORE --> (+)   OUT --+--> VREF
   |   E : R1                                           |   TRIM[3:0]           (-) <-----+
   |   M4 (2) -> R3 string, 176 units, taps T0..T15     |                 RB --> follows RB up to VCORE
   |   M6 (1) -> IB_BUF, buffer bias                    |
   |   input pair on A and B -> D1, D2, TAIL            |
   +----------------------------------------------------+
        ^ PG, VCP            | D1 D2 TAIL
        |                    v
   qbg_startup (senses A, KICK, STARTED) -> qbg_opamp (two-stage Miller) -> PG, cascode bias VCP
```

## Blocks

| Block | File | Contents |
|---|---|---|
| qbg_core | cells/qbg_core.spice, typed out by cells/make_qbg_core.py; drawn by layout/qbg_core.py | junctions, resistor strings, cascoded PMOS mirror in half units, op-amp input pair, node-A capacitor |
| qbg_opamp | cells/qbg_opamp.spice | load mirror, tail, second stage, Miller capacitor and nulling resistor, cascode bias VCP, power-down switches |
| qbg_startup | cells/qbg_startup.spice | junction-current sense, kick on PG bounded by a replica of the operating point, injection into node A, the op-amp held neutral while the kick acts, discharge of nodes A and B in power-down |
| qbg_trim | cells/qbg_trim.spice | 16:1 transmission-gate tree on the R3 taps |
| qbg_buffer | cells/qbg_buffer.spice | two-stage unity-gain buffer with output pull-down, whose input side follows the release ramp RB up to VCORE |
| qbg_pdctl | cells/qbg_pdctl.spice | one-shot internal power-down of about 1 us, PD_B and PD_BUF, the hold count and the release ramp |
| qbg_por | cells/qbg_por.spice | supply detector, a bandgap comparator; measured alone on the por bench and not yet in the macro (design note on the supply detector) |
| quasibandgap | cells/quasibandgap.spice | top level, connects the blocks |

## Wake-up and power-down

When PD falls, the macro stays in an internal power-down for about 1 us, and so does it after a PD pulse of any width, so that nodes A and B are discharged and the start-up is re-armed. The start-up then kicks the core while the op-amp is held neutral. When the kick lets go, a count of 6 to 7 us runs, and after it the buffer's output follows a ramp up to VCORE instead of slewing, so VREF rises into its band from below. The design note on the wake-up and the output hold gives the design and the variants that were run.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | substrate and ground |
| PD | input | high powers the macro down and holds VREF low |
| TRIM3 to TRIM0 | input | binary trim code; 1000 is the untrimmed code, and VREF falls as the code rises |
| VREF | output | 0.6 V into 10 pF in parallel with 200 kOhm |

## Drawn core

qbg_core is drawn by layout/qbg_core.py from the kit's PCells, with the sizes and counts imported from the netlist writer. It is 674.8 by 249.8 um (0.169 mm2, layout/qbg_core.py). `make layout` writes build/gds/qbg_core.gds and `make picture` writes doc/qbg_core.png.

![qbg_core layout](doc/qbg_core.png)

| Group | Script | Placement |
|---|---|---|
| Resistor array | layout/resistors.py | 17 by 44 rhigh units in a ring of dummies, each string in two point-symmetric halves, 152 by 193 um |
| Junction array | layout/junctions.py | rows of one device type in a palindromic order, Q1 at the centre, each row centred, dummies at the row ends and in a row at top and bottom, ties between the devices, 188 by 150 um |
| Mirror and pair | layout/mirror.py | 15 half units in a mirrored order with the buffer bias at the centre, the cascodes in a second row in the same order, the header outside, the input pair ABBA with dummies |
| Node-A capacitor | layout/mirror.py | four cmim units of 50 by 50 um |

The groups are joined by Metal4 columns and Metal5 trunks on fixed tracks, and every port is labelled on Metal3. signoff/qbg_core.toml checks the drawn core: DRC, LVS, extraction and the row core_vcore, which closes the extracted core's loop with the schematic op-amp, start-up, trim and buffer. `make layoutcheck` counts the rhigh units of every string and tap segment in the extracted netlist against the writer (LVS merges series resistors and accepts 1 %), and measures LU.b and the wide-metal spaces on the GDS. signoff/quasibandgap.toml lists the same layout with `make extraction`'s netlist, Magic's extraction with the schematic's selft=0 on every npn13G2, so every bench of the macro runs on the extracted core with one junction model. The dummies of the junction array are drawn without their emitter window, so that they are not extracted (design note on the extracted operating point).

## Results

The figures below are from one clean-clone run of `.ci/run` (`make test`) on commit 5f96035 (signoff/quasibandgap.toml, table.md and values.csv under build/signoff/quasibandgap/spec/). Every bench of the macro simulates the extracted core with selft=0, with the other blocks as schematics; the bench is named in each row and the limits are the specification's. doc/datasheet.md gives the same figures as a user guide, with plots, the error model and the area.

| Figure | Bench | Netlist | typical | slow_cold | fast_hot | Limit | Status |
|---|---|---|---|---|---|---|---|
| VREF at code 1000 | dc | extracted core | 0.6000 V | 0.6003 V | 0.6020 V | 0.5964 to 0.6036 V typical, 0.582 to 0.618 V | met |
| VREF spread, mean +/- 3 sigma, 30 samples | dc | extracted core | 0.5903 to 0.6101 V | | | 0.582 to 0.618 V | met |
| Box TC, -40 to 85 C, centred code | tc | extracted core | 19.8 ppm/C | 26.9 ppm/C | 25.6 ppm/C | 50 ppm/C (stretch 30) | met, stretch met |
| Line regulation, 1.08 to 1.32 V | line | extracted core | 0.66 mV/V | 0.56 mV/V | 1.26 mV/V | 5 mV/V | met |
| PSRR at 1 kHz, buffer loaded | psrr | extracted core | 46.9 dB | 45.2 dB | 47.4 dB | 40 dB | met |
| Supply current, load included | supply | extracted core | 17.0 uA | | | 24 uA | met |
| Power-down current | powerdown | extracted core | | | 50.5 nA | 100 nA | met |
| Wake-up to 0.5 % | wakeup | extracted core | 13.2 us | 17.2 us | 12.2 us | 20 us | met |
| Wake-up, 30 mismatch samples, worst (project row wakeup_mismatch) | wakeup | extracted core | 13.7 us | 18.0 us | | 20 us | met |
| Highest VREF after PD falls (project row wakeup_peak) | wakeup | extracted core | 0.600 V | 0.601 V | 0.604 V | 0.63 V | met |
| Highest VREF after PD falls above its final value (project row wakeup_overshoot) | wakeup | extracted core | 0.00 % | 0.16 % | 0.38 % | 0.5 % | met |
| VCORE where the count ends, 30 mismatch samples (project row vcore_hold) | wakeup | extracted core | | | -1.68 to +1.05 % | -0.5 to 0.5 % | missed, pending |
| Highest VREF on a 20 us supply ramp (project row powerup_peak) | powerup | extracted core | 0.600 V | 0.601 V | 0.602 V | 0.63 V | met |
| The same above its final value (project row powerup_overshoot) | powerup | extracted core | 0.00 % | 0.14 % | 0.06 % | 0.5 % | met |
| Back within 0.5 % after a PD pulse of 50 ns to 10 us, worst (project row pdpulse_settle) | pdpulse | extracted core | 13.1 us | 17.2 us | 12.2 us | 20 us | met |
| Highest VREF after such a pulse above its final value, worst (project row pdpulse_overshoot) | pdpulse | extracted core | 0.01 % | 0.40 % | 0.36 % | 0.5 % | met |
| Back within 0.5 % after a supply dip to 0.7, 0.99 or 1.035 V, worst (project row brownout_settle) | brownout | extracted core | 5.0 us | 5.9 us | 4.6 us | 20 us | met |
| Highest VREF after such a dip above its final value, worst (project row brownout_overshoot) | brownout | extracted core | 9.9 % | 3.6 % | 21.8 % | 0.5 % | missed, pending |
| Largest trim step | trim | extracted core | 0.596 % | 0.595 % | 0.597 % | 0.6 % | met |
| Trim coverage | trim | extracted core | 4.66 % | 4.66 % | 4.65 % | 4.5 % | met |
| Trim coverage of a die that reads low (project row trim_cover_low) | trim | extracted core | 4.83 % | 4.83 % | 4.83 % | 4.5 % | met |
| VREF after a 10 ms supply ramp | startup | extracted core | 0.6000 V | 0.6003 V | 0.6020 V | 0.573 to 0.627 V | met |
| Core loop phase margin, transient Tian injection | loop | extracted core | 59.9 deg | 57.9 deg | 57.4 deg | 45 deg | met |
| Buffer phase margin, 10 pF and 200 kOhm, transient Tian injection | buffer | extracted core | 85.5 deg | 87.0 deg | 85.2 deg | 45 deg | met |
| Output noise, 0.1 to 10 Hz, estimate from .noise | noise | extracted core | 36.1 uVrms | | | 20 uVrms (stretch) | stretch missed |
| Model against transistors over temperature | model | model vs extracted core | 0.10 mV | 0.16 mV | 0.07 mV | 1 mV | met |
| Model's line regulation against the transistors' (project row model_line) | model | model vs extracted core | 0.02 mV/V | 0.00 mV/V | 0.26 mV/V | 0.5 mV/V | met |
| Core output at code 1000 (qbg_core row core_vcore) | core | extracted core | 0.5997 V | 0.6000 V | 0.6018 V | 0.582 to 0.618 V | met |
| Core area (signoff figure qbg_core.area_um2) | | layout | 168,565 um2 | | | | |

That run ended SIGNOFF PASS for qbg_core. Its quasibandgap run was stopped in the planted faults, where the op-amp fault kept the dc bench's operating point running for minutes. A second clean-clone run on commit fe6f73b, with the same circuit and the same figures, ended SIGNOFF FAIL in its planted faults alone (23 min 52 s on 8 cores): the op-amp fault, now read on the wakeup bench, leaves that row without a value, which signoff does not count as caught, and the weak kick is no longer caught. Both are listed misses in signoff/pending since; the other three planted faults were caught. The failing rows of the spec check are all in signoff/pending: the rows of the second output and the fuse trim, which are not built yet, vcore_hold and brownout_overshoot. The latest clean-clone run, on commit f4ca17e, which changed only the datasheet's text, ended SIGNOFF PASS for qbg_core and SIGNOFF OPEN for quasibandgap, with every failing item listed in signoff/pending (44 min 57 s on 8 cores, above the 30 minutes that CI aims at).

Both loop margins are measured in a transient: after power-up a small sine is injected at the loop cut, by voltage and by current (Tian's method), at a few frequencies around the crossover, because at fast_hot no operating point converges by Newton iteration. On the extracted core the method agreed with the AC analysis within 0.12 deg at typical and slow_cold (`make tian`, runs/tian.txt, commit 19781c6, before the buffer's release devices; not run again). At fast_hot the AC analysis is refused, because its operating point comes from ngspice's transient fallback (row transient-fallback in signoff/pending). `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges (runs/crossings.txt, extracted core, commit 7a6567c, before the output hold and the one-shot; not run again); every row was met there except the TC with slow transistors and fast passives, 66.5 ppm/C. Every open item and its reason is in signoff/pending.

The macro has no logic, so no logic bench, OpenROAD flow or logic fault applies to it.

## Use

The checks need ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest (matplotlib for the datasheet's plots), and `signoff`, the sign-off command installed on the design machines. Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that every failing item is listed in signoff/pending.

Run the whole circuit at the typical corner (VREF, supply current and TC):

    make typical

Pass the tests (unit tests, the whole sign-off over every corner, then the open items):

    make test

`make layout`, `make picture` and `make layoutcheck` draw and check the core, and `make extraction` writes the extracted core with the schematic's selft=0 that the macro's benches simulate. `make startupstep` checks the 10 ms start-up bench's 2 us step against 0.05 us on a 1 ms ramp at each corner (runs/startupstep.txt). `make spread300` records the VREF spread over 300 mismatch samples in runs/, `make steps` records the step estimates of both loop margins at every corner, and `make tian` records both loop margins at every corner beside their AC analyses. `make area` records the area estimate of the undrawn blocks. `make modelsweeps` records the error model's VREF over temperature at all 16 codes and over temperature and supply, and `make plots` draws the datasheet's plots from the last `make test`.

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, and the top level |
| benches/ | one ngspice deck a bench, and the tc command bench |
| qbg/ | measurement code (settling, peaks, box TC, line regulation, trim coverage, loop gain, unit counts), the datasheet's plots and the area estimate |
| model/ | the error model: the core's equations, the block simulations that give their parameters, the model bench and its sweeps |
| tests/ | unit tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the macro and of the drawn core, the copied limits and the open items |
| layout/ | the layout scripts of qbg_core (one a group, and the top level) and the own check of the kit's rules |
| doc/ | datasheet, design review table, design notes, the datasheet's plots and the layout picture |
