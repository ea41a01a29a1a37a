# quasibandgap

quasibandgap is a 0.6 V sub-bandgap voltage reference for the analog front end of a wearable biopotential chip. It is a hard macro on IHP SG13G2, built from sg13_lv MOS devices, npn13G2 junctions, rhigh resistors and cap_cmim capacitors, and it runs from 1.08 to 1.32 V. A power-down pin holds VREF low, and a 4-bit trim tap sets VREF in steps of 0.6 %.

The core is a Banba current-mode reference with the resistance-reduction technique (Voltage Reference Circuits for Low Voltage Applications, Section 4.3.2). An injection branch feeds P = 2 times the PTAT current into the PTAT resistor node, so R1 is cut by three and the junction-voltage difference grows to VT ln 24 from a junction ratio of 8.

```
            VDD
             |
   PD --> qbg_pdctl --> PD_B, PD_BUF (to every block)
             |
   +---------+-----------------------------------------+
   | qbg_core: cascoded PMOS mirror on PG, VCP          |
   |   M1 (6 halves) -> A : Q1 (32 x Nx=1) || R2A       |
   |   M2 (2) -> B : Q2 (64 x Nx=4) -> E || R2B         |      qbg_trim        qbg_buffer
   |   M3 (4) -> F : Q3 (64 x Nx=8) -> E || R2F         |  T0..T15 -> VCORE --> (+)   OUT --+--> VREF
   |   E : R1                                           |   TRIM[3:0]           (-) <-----+
   |   M4 (2) -> R3 string, 176 units, taps T0..T15     |
   |   M6 (1) -> IB_BUF, buffer bias                    |
   |   input pair on A and B -> D1, D2, TAIL            |
   +----------------------------------------------------+
        ^ PG, VCP            | D1 D2 TAIL
        |                    v
   qbg_startup (senses A) -> qbg_opamp (two-stage Miller) -> PG, cascode bias VCP
```

## Blocks

| Block | File | Contents |
|---|---|---|
| qbg_core | cells/qbg_core.spice, typed out by cells/make_qbg_core.py; drawn by layout/qbg_core.py | junctions, resistor strings, cascoded PMOS mirror in half units, op-amp input pair, node-A capacitor |
| qbg_opamp | cells/qbg_opamp.spice | load mirror, tail, second stage, Miller capacitor and nulling resistor, cascode bias VCP, power-down switches |
| qbg_startup | cells/qbg_startup.spice | junction-current sense, kick on PG bounded by a replica of the operating point, injection into node A, power-down precharge |
| qbg_trim | cells/qbg_trim.spice | 16:1 transmission-gate tree on the R3 taps |
| qbg_buffer | cells/qbg_buffer.spice | two-stage unity-gain buffer with output pull-down, held by a timer until the core has settled |
| qbg_pdctl | cells/qbg_pdctl.spice | two inverters for PD_B and PD_BUF |
| quasibandgap | cells/quasibandgap.spice | top level, connects the blocks |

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

The groups are joined by Metal4 columns and Metal5 trunks on fixed tracks, and every port is labelled on Metal3. signoff/qbg_core.toml checks the drawn core: DRC, LVS, extraction and the row core_vcore, which closes the extracted core's loop with the schematic op-amp, start-up, trim and buffer. `make layoutcheck` counts the rhigh units of every string and tap segment in the extracted netlist against the writer (LVS merges series resistors and accepts 1 %), and measures LU.b and the wide-metal spaces on the GDS. The macro's own rows still run on the schematic core, for the reason given in signoff/pending.

## Results

All figures are from the schematic netlist. Unless a row says otherwise, they come from one `signoff run signoff/quasibandgap.toml` of the committed design (table.md and values.csv under build/signoff/quasibandgap/spec/), with the bench named in each row. The limits are those of the specification.

| Figure | Bench | typical | slow_cold | fast_hot | Limit | Status |
|---|---|---|---|---|---|---|
| VREF at code 1000 | dc | 0.5995 V | 0.6005 V | 0.6028 V | 0.5964 to 0.6036 V typical, 0.582 to 0.618 V | met |
| VREF spread, mean +/- 3 sigma, 30 samples | dc | 0.5893 to 0.6091 V | | | 0.582 to 0.618 V | met |
| VREF spread, 300 samples (`make spread300`, runs/spread300.txt) | dc | sigma 3.49 mV, 0.5888 to 0.6097 V | | | 0.582 to 0.618 V | met |
| Box TC, -40 to 85 C, centred code (8 at every corner) | tc | 8.6 ppm/C | 6.7 ppm/C | 32.0 ppm/C | 50 ppm/C (stretch 30) | met, stretch missed at fast_hot |
| Line regulation, 1.08 to 1.32 V | line | 2.24 mV/V | 0.10 mV/V | 5.39 mV/V | 5 mV/V | missed at fast_hot, open |
| PSRR at 1 kHz, buffer loaded | psrr | 46.6 dB | 46.1 dB | 44.2 dB | 40 dB | met |
| Supply current, load included | supply | 16.5 uA | | | 24 uA | met |
| Power-down current | powerdown | | | 60 nA | 100 nA | met |
| Wake-up to 0.5 % of the value before sleep | wakeup | 15.2 us | 8.9 us | 14.3 us | 20 us | met |
| Wake-up, 30 mismatch samples, worst | wakeup | 15.6 us | 9.1 us | | 20 us | met |
| Largest trim step | trim | 0.596 % | 0.595 % | 0.600 % | 0.6 % | met |
| Trim coverage | trim | 4.66 % | 4.66 % | 4.65 % | 4.5 % | met |
| Trim coverage of a die that reads low (project row trim_cover_low) | trim | 4.83 % | 4.83 % | 4.82 % | 4.5 % | met |
| VREF after a 10 ms supply ramp | startup | 0.5994 V | 0.6005 V | 0.6028 V | 0.573 to 0.627 V | met |
| Core loop phase margin (`make tian`, runs/tian.txt) | loop | 55.3 deg | 56.5 deg | 55.0 deg | 45 deg | met |
| Core loop, step estimate | loopstep | 73.7 deg | 76.3 deg (no overshoot) | 72.7 deg | | estimate |
| Buffer phase margin, 10 pF and 200 kOhm (`make tian`, runs/tian.txt) | buffer | 70.5 deg | 72.1 deg | 68.2 deg | 45 deg | met |
| Buffer, step estimate | bufferstep | 65.9 deg | 68.8 deg | 62.2 deg | | estimate |
| Output noise, 0.1 to 10 Hz | noise | 38.4 uVrms | | | 20 uVrms (stretch) | stretch missed |
| Model against transistors | none yet | | | | 1 mV | open |

The loop and buffer benches measure the loop gain in a transient, with Tian's voltage and current injection at five tones around the crossover, because at fast_hot no operating point of the macro converges by Newton iteration and an AC analysis after ngspice's transient operating point is not a linearisation at a converged point. Where Newton converges, the loopac and bufferac benches give the same margins by AC analysis, within 0.11 deg at typical and slow_cold (`make tian`, runs/tian.txt). The loopstep and bufferstep benches step a 1 mV source in series with each loop and estimate the margin from the overshoot (`make steps`, recorded in runs/steps.txt). Every open item and its reason is in signoff/pending.

## Use

The checks need ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the sign-off command installed on the design machines. Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that every failing item is listed in signoff/pending.

Run the whole circuit at the typical corner (VREF, supply current and TC):

    make typical

Pass the tests (unit tests, the whole sign-off over every corner, then the open items):

    make test

`make layout`, `make picture` and `make layoutcheck` draw and check the core. `make spread300` records the VREF spread over 300 mismatch samples in runs/, `make steps` records the step estimates of both loop margins at every corner, and `make tian` records both loop margins at every corner beside their AC analyses.

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, and the top level |
| benches/ | one ngspice deck a bench, and the tc command bench |
| qbg/ | measurement code (settling, peaks, box TC, line regulation, trim coverage, loop gain, unit counts) |
| tests/ | unit tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the macro and of the drawn core, the copied limits and the open items |
| layout/ | the layout scripts of qbg_core (one a group, and the top level) and the own check of the kit's rules |
| doc/ | design review table, design notes and the layout picture |
