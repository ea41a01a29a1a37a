# Operating point of the extracted core

## What failed

The core bench (extracted qbg_core, closed by the schematic op-amp, start-up, trim and buffer) powers up in its 60 us transient to VCORE 0.59979 V at typical, but the operating point after the reset did not finish in 10 minutes. Newton iteration failed, source stepping failed, and the transient fallback ran on. At slow_cold Newton converged, but the operating point alone took 64 s. On the schematic the same deck (dc bench) converges by Newton in about 7 s.

## Causes

There are two, and they add up.

### Capacitor-only nets of the rhigh bodies

Magic extracts the body of every rhigh unit (its own layer, xres in the kit's Magic technology) as a node of its own. The netlist writer leaves the body out of the resistor's terminals but keeps its capacitances: about 3.9 fF to the substrate, and coupling to neighbouring bodies and to the metal above. Each of the 874 drawn units (722 in the strings, 152 dummies) therefore leaves one net that touches only capacitors, and signoff ties each of them to ground through 1e15 Ohm.

In an operating point the capacitors are open, so each of these rows of the matrix holds only 1e-15 S. ngspice's default absolute pivot threshold (pivtol) is 1e-13, and the sparse solver does not accept such rows as pivots. Each Newton iteration then took 2.4 s instead of about 30 ms. Every rhigh that is drawn has its body node, dummy or not, so a different drawing of the units or of their dummies does not remove these nets.

### Self-heating junctions in Newton iteration

The schematic sets selft=0 on every npn13G2, which is the project's own choice. Magic's extraction writes the junctions as the kit draws them, so the extracted core keeps the kit's default selft=1. With self-heating on, ngspice's VBIC returns NaN in Newton iteration ("The temperature limiting function received NaN") in two cases, found with one or two junctions alone (hbt_typ, hbt_bcs and hbt_wcs):

| Junction | Below 25 C | 25 to about 55 C | From about 60 C |
|---|---|---|---|
| at zero bias (every terminal on ground) | converges | NaN | NaN |
| diode-connected, 0.5 to 0.7 V or 40 nA | converges | converges | NaN at 70 C and 85 C, at 60 C in some corners |

With selft=0 a diode-connected junction at 40 nA converges at every one of these points, and its VBE differs from the self-heating one by 0.45 uV at 27 C.

The junction array of the core has 92 dummies with collector, base and emitter on VSS. They sit at zero bias in every state, so at typical their thermal nodes go to NaN and Newton never declares convergence, although every other node is equal between the last two iterates to the six digits printed. Source stepping fails the same way. At fast_hot every junction goes to NaN. Note that even with selft=0 on every extracted junction, Newton does not converge at fast_hot, and neither does it on the schematic (the emitter-resistance factor of hbt_bcs). The self-heating adds the NaN, but it is not what makes fast_hot fall back.

## Fix

Add `pivtol=1e-16` to the [spice] options of both configurations. It is below the 1e-15 S of the ties, so the solver takes those rows as pivots. On the committed schematic it changes nothing: the dc bench gives the same VREF to eleven digits at typical, slow_cold and fast_hot, in the same time within a second.

The selft of the schematic junctions stays 0. Setting the kit's default there would not make the two netlists agree at the dummies, which only the layout has, and would put the NaN into every Newton iteration of the schematic at fast_hot.

The extracted junctions first kept the kit's self-heating, because signoff simulated the extracted netlist as Magic writes it. Now `make extraction` gives every extracted npn13G2 the schematic's selft=0 (qbg/selft.py), and signoff/quasibandgap.toml simulates that netlist through its `extracted` key, so the schematic and the drawn core share one junction model; the self-heating left out is at most a few uW for the whole array. With the output hold of the design note on the wake-up, the kit's self-heating turned whole power-up transients NaN ("The temperature limiting function received NaN") at the start-up's kick, which selft=0 removes.

The dummies were drawn without their emitter window for the same reason, and still are. Each dummy is a copy of the Nx=1 npn13G2 with every other layer (active, implants, the nSD block, the collector and base contacts and their metal), so its neighbours see the same surroundings, but Magic finds an npn13G2 only where an emitter window lies, and the extracted netlist holds the 160 junctions of Q1, Q2 and Q3 alone. Without the emitter the contact bars fall outside the kit's npn13G2 region, where the ordinary rule asks 0.05 um of Metal1 around a contact bar (CntB.h1); the dummy's Metal1 is widened to that. DRC is clean and LVS matches (qbg_core configuration). With it, Newton converges at typical and slow_cold on the extracted core. At fast_hot every junction still goes to NaN from about 60 C, and the operating point there comes from the transient fallback, as it does on the schematic.

### Guesses for the wake-up nets

The power-up guesses cover 30 nets. The start-up and buffer cells now under revision add 12 internal nets (SB, X, NR, NRF, NKD, NT and NJ in the start-up, FOOT, HOLD, ND, REL and TM in the buffer) that have none. With these cells, Newton no longer converges at slow_cold (101 iterations), and the transient fallback stops with a timestep too small. With guesses for the 12 nets, taken from the same power-up, Newton converges in 59 iterations. The guesses in benches/powerup.spice must follow the nets of those cells once they are settled.

## Runs that fall back

When Newton iteration and source stepping fail, ngspice logs "Note: Transient op started" and takes the operating point from a transient with the supplies ramped up (the optran line of the configurations). The operating point is then the end of that transient, not a converged Newton solution, so an AC or noise analysis there is no linearisation at a converged point. You can find the fallback in a bench's run.log by that line.

Only the benches with an operating point can fall back: dc, noise, core (qbg_core configuration), loopac and bufferac (loop AC configuration), and the block runs of the model bench. Every other bench (supply, powerdown, wakeup, powerup, startup, loop, buffer, loopstep, bufferstep, psrr, line, trim and tc) runs its transients from uic. The table below gives the runs at commit 8ff687c, each bench at every corner and the dc bench with 30 mismatch samples at typical, and the 300 samples of runs/spread300.txt on the same cells.

| Bench | Netlist | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| dc | extracted core | Newton, and the fallback in sample 13 of 30 | Newton | fallback (NaN, then source stepping fails) |
| dc, 300 samples (make spread300, commit 3ac7adf) | extracted core | Newton, and the fallback in samples 13, 78, 185, 193, 258, 290, 295 and 297 | | |
| dc | schematic | Newton, and the fallback in samples 1, 5, 10 and 27 of 30 | Newton | fallback (source stepping fails, no NaN) |
| core | extracted core | Newton | Newton | fallback |
| noise | extracted core | Newton, 37.1 uVrms | Newton, 37.2 uVrms | fallback, 101.4 uVrms, not a figure |
| loopac, bufferac | extracted core | Newton | Newton | fallback, the post refuses the AC figure |
| model, mirror block (MOS only) | schematic | 9 fallbacks in 16 sweeps | 15 fallbacks in 16 sweeps | 10 fallbacks in 16 sweeps |

The schematic, with selft=0 on every junction, falls back at fast_hot and in more typical samples than the extracted core. The noise row is the specification's at typical only, and a noise figure at fast_hot would not be one. The loop margins are measured in a transient at every corner, because an AC analysis at fast_hot would not be one either. The model bench's mirror block has no junction, so its fallback is a matter of the model's own block runs.

## Runs

Core bench, extracted netlist, scratch copies of the run folder. The dummies' selft=0 and the removed nets are diagnostic edits of a scratch netlist only.

| Corner | Netlist and options | Operating point | Time of the op | VCORE |
|---|---|---|---|---|
| typical | as extracted, Newton only | no convergence in 101 iterations (NaN) | 139 s | |
| typical | dummies selft=0 | Newton, 19 iterations | 46.5 s | 0.5997881 V |
| typical | dummies selft=0, pivtol=1e-16 | Newton, 19 iterations | 0.55 s | 0.5997881 V |
| typical | dummies selft=0, capacitor-only nets removed | Newton, 19 iterations | 0.31 s | 0.5997881 V |
| typical | as extracted, pivtol=1e-16 | transient fallback | 62 s | 0.5997883 V |
| slow_cold | as extracted | Newton, 31 iterations | 64 s | 0.6000252 V |
| slow_cold | as extracted, pivtol=1e-16 | Newton, 31 iterations | 0.69 s | 0.6000252 V |
| fast_hot | as extracted, pivtol=1e-16 | transient fallback (source stepping 11 s of it) | 60 s | 0.6035449 V |
| fast_hot | every junction selft=0, pivtol=1e-16 | no convergence in 101 iterations | 2 s | |

The whole core bench with pivtol=1e-16 (`signoff sim` of a scratch configuration, with the start-up and buffer cells under revision):

| Corner | Operating point | Whole bench | VCORE |
|---|---|---|---|
| typical | transient fallback | 86 s | 0.5997731 V |
| slow_cold | Newton and source stepping fail, the fallback stops (timestep too small) | 307 s | no figure |
| slow_cold, 12 wake-up nets guessed (scratch deck) | Newton, 59 iterations, 1.0 s | 23 s | 0.6000249 V |
| fast_hot | transient fallback | 79 s | 0.6022188 V |

Dc bench, committed schematic netlist, with and without pivtol=1e-16:

| Corner | VREF | Time |
|---|---|---|
| typical | 0.5998215 V | 7.0 s, 7.9 s |
| slow_cold | 0.6000998 V | 6.6 s, 8.1 s |
| fast_hot | 0.6020759 V, transient fallback | 19.7 s, 20.4 s |
