# Loop gain from a transient

## What failed

The rows loop_phase_margin and buffer_phase_margin had no figure at fast_hot. Their benches linearised the macro at its operating point by AC analysis with Tian's double injection, and at fast_hot no operating point converged by Newton iteration (junction corner hbt_bcs at 85 C). The operating point then came from ngspice's transient fallback, an AC analysis after it is wrong, and the post step refused it (loop and buffer benches, fast_hot, schematic netlist).

## Cause

An AC analysis needs a converged Newton point, and at fast_hot none is found from the macro's own power-up state. The note on operating-point convergence has the runs behind this.

## Fix

The loop and buffer benches now measure the loop gain in a transient. The macro powers up with its supply ramped over 20 us, and from 80 us five sine tones are injected at the loop cut, from a third to three times the expected crossover. The first five tones are a voltage in series with the cut (a voltage B source, with a 0 V source beside it that senses the probe current), and the next five are a current into the same node. These are the two runs of Tian's method. The tones run back to back, and each starts and stops at a zero crossing. After a settling time of whole periods, the probe node voltage and the probe current are taken over whole periods as phasors, from their products with the sine and cosine of the injected tone (qbg/phasor.py). A response whose first and last periods differ by more than 1 % is refused as not settled. The phasors, referred to the injected amplitude, give the loop gain at each tone by the formula of the AC benches. The crossover and the margin are then interpolated in log frequency by the one polynomial through the five points. Straight lines between the points were off by up to 0.6 deg on the typical loop (AC data sampled at five points), whereas the polynomial was within 0.02 deg.

| Bench | Cut | Tones | Voltage tone | Current tone | Record | Run time |
|---|---|---|---|---|---|---|
| loop | PG, current into the mirror gates | 33 to 300 kHz | 1 mV | 20 nA | 714 us | 31 to 32 s |
| buffer | between VREF and FB, current into VREF | 250 kHz to 2.25 MHz | 1 mV | 100 nA | 232 us | 58 to 71 s |

The run times are for one corner on one thread. The time step is limited to 1/25 of the period of the highest tone, and the tone plan is in benches/tones.spice. Each deck writes its plan to plan.txt, so that the post step reads the windows from the deck and not from a copy. The deck parameter tone_scale scales both amplitudes.

The AC decks are kept as the benches loopac and bufferac, which belong to no row.

## Results

These figures come from `signoff sim` runs of the loop, buffer, loopac and bufferac benches with the schematic netlist (runs/tian.txt).

| Bench | Corner | Transient | AC | Difference |
|---|---|---|---|---|
| loop | typical | 55.28 deg at 91.0 kHz | 55.22 deg at 91.1 kHz | 0.06 deg |
| loop | slow_cold | 56.48 deg at 116.2 kHz | 56.37 deg at 116.5 kHz | 0.11 deg |
| loop | fast_hot | 55.01 deg at 78.5 kHz | 54.98 deg at 78.6 kHz (see below) | 0.03 deg |
| buffer | typical | 70.45 deg at 783.6 kHz | 70.39 deg at 786.4 kHz | 0.06 deg |
| buffer | slow_cold | 72.15 deg at 663.3 kHz | 72.07 deg at 663.6 kHz | 0.08 deg |
| buffer | fast_hot | 68.20 deg at 976.0 kHz | 68.19 deg at 981.6 kHz (see below) | 0.01 deg |

With half the tone amplitude (tone_scale 0.5, typical), the margins were 55.28 deg for the loop and 70.45 deg for the buffer, both within 0.01 deg of the full amplitude, so the tones are small enough to keep the loop linear.

The AC figures at fast_hot did not come from the loopac and bufferac benches. They came from scratch copies of those decks whose nodesets were the typical operating point as fixed values. From those guesses Newton converged at fast_hot in 2 to 3 s, while it does not converge from the state that fast_hot itself settles in after power-up (the guesses of the benches, see the note on operating-point guesses). These two runs are only a check of the transient method at fast_hot.
