# quasibandgap

quasibandgap is a 0.6 V sub-bandgap voltage reference for the analog front end of a wearable biopotential chip. It is a hard macro on IHP SG13G2, built from sg13_lv MOS devices, npn13G2 junctions, rhigh resistors and cap_cmim capacitors, and it runs from 1.08 to 1.32 V. A power-down pin holds VREF low, and a 4-bit trim tap sets VREF in steps of 0.6 %.

The core is a Banba current-mode reference with the resistance-reduction technique (Voltage Reference Circuits for Low Voltage Applications, Section 4.3.2). An injection branch feeds P = 2 times the PTAT current into the PTAT resistor node, so R1 is cut by three and the junction-voltage difference grows to VT ln 24 from a junction ratio of 8.

```
            VDD
             |
   PD --> qbg_pdctl --> PD_B, PD_BUF (to every block)
             |
   +---------+-----------------------------------------+
   | qbg_core: PMOS mirror on PG                        |
   |   M1 (3) -> A : Q1 (32) || R2A                     |
   |   M2 (1) -> B : Q2 (64 x Nx=4) -> E || R2B         |      qbg_trim        qbg_buffer
   |   M3 (2) -> F : Q3 (64 x Nx=8) -> E || R2F         |  T0..T15 -> VCORE --> (+)   OUT --+--> VREF
   |   E : R1                                           |   TRIM[3:0]           (-) <-----+
   |   M4 (1) -> R3 string, 176 units, taps T0..T15     |
   |   input pair on A and B -> D1, D2, TAIL            |
   +----------------------------------------------------+
        ^ PG                 | D1 D2 TAIL
        |                    v
   qbg_startup (senses A) -> qbg_opamp (two-stage Miller) -> PG
```

## Blocks

| Block | File | Contents |
|---|---|---|
| qbg_core | cells/qbg_core.spice, typed out by cells/make_qbg_core.py | junctions, resistor strings, PMOS mirror, op-amp input pair, node-A capacitor |
| qbg_opamp | cells/qbg_opamp.spice | load mirror, tail, second stage, Miller capacitor and nulling resistor, power-down switches |
| qbg_startup | cells/qbg_startup.spice | junction-current sense, kick on PG, power-down precharge |
| qbg_trim | cells/qbg_trim.spice | 16:1 transmission-gate tree on the R3 taps |
| qbg_buffer | cells/qbg_buffer.spice | two-stage unity-gain buffer with output pull-down |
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

## Results

RESULTS_TABLE

## Use

The checks need ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the sign-off command installed on the design machines. Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that every failing item is listed in signoff/pending.

Run the whole circuit at the typical corner (VREF, supply current and TC):

    make typical

Pass the tests (unit tests, the whole sign-off over every corner, then the open items):

    make test

`make spread300` records the VREF spread over 300 mismatch samples in runs/.

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, and the top level |
| benches/ | one ngspice deck a bench, and the tc command bench |
| qbg/ | measurement code (settling, box TC, line regulation, trim coverage, loop gain) |
| tests/ | unit tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the copied limits and the open items |
| doc/ | design review table and design notes |
