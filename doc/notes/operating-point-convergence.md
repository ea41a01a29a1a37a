# Operating point of the self-biased macro

## What failed

The dc bench took 50 s at typical, and at slow_cold ngspice's operating point landed in false states: once with B 79 mV above A and VREF at 0.654 V, once in the dead zone with node E at -3 mV and VREF at 0.486 V. Plain Newton from the default guess never converged. It fell back to gmin stepping and then source stepping, and gmin stepping is what found the false states. A power-up transient of the same netlist reached the right state (VREF 0.598 V) at every corner.

## Cause

The core has more than one DC solution, and the r3_cmc model of the 742 rhigh units is costly for each iteration. It also pinches at far-off Newton iterates (singular-matrix warnings on inner resistor nodes). Plain Newton only converges from guesses close to the corner's own state. A second cause was found on the way: ngspice takes only part of one long `.nodeset` card that is continued over several lines.

## Fix

- benches/nodeset.spice gives guesses for every main net, one node a card, picked for the corner by its supply (1.08, 1.2 or 1.32 V).
- The configuration sets `optran 1 0 1 50n 100u 50u`: Newton, then source stepping, then a transient operating point whose supplies ramp up over 50 us, so that the start-up acts as at power-up. gmin stepping is skipped. Without the ramp the transient operating point failed at fast_hot with a timestep too small.
- Every bench that takes a figure from an operating point checks that the core is in its operating state (VREF between 0.5 and 0.7 V, A within 10 mV of B, E above 30 mV) and prints no figure otherwise.

Each operating point now takes 1 to 15 s, and the dc bench at typical takes 5 s.

## AC analyses at fast_hot

### What failed

In the first whole sign-off run with the AC benches, fast_hot gave a PSRR of 12.9 dB and a core-loop margin of 92.7 deg, and the line bench's DC sweep stopped with "timestep too small". At fast_hot no operating point of the macro converges by Newton iteration, so every one came from ngspice's transient fallback (the transient run is kept as the operating point without a Newton polish).

### Cause

Two findings, from the psrr deck with the schematic netlist:

- Newton iteration does not converge at fast_hot even when every node is given, by `.nodeset`, its value from a power-up transient settled for 1 ms. It converges with the same nodesets at 27 C on the fast MOS corner, and at 85 C with the typical junction corner (hbt_typ), so the 85 C junction corner hbt_bcs is what stops it. The root was not found; with gmin stepping from the transient state, Newton converged once into the zero-current state.
- An AC analysis after the transient fallback is not a linearisation at a converged point. At typical, where Newton converges, the same deck gave 42.4 dB after Newton, 21.6 dB after a 100 us transient operating point and 14.8 dB after a 1 ms one, with VREF equal to 0.1 uV in all three.

### Fix

- The psrr bench measures the 1 kHz ripple in a transient: 20 mV of ripple on the supply from 200 us, over one whole period, with VREF's and the supply pin's amplitudes from their products with sine and cosine. It gives 42.41 dB at typical against 42.38 dB by AC after Newton, and 40.5 dB at fast_hot, where a separate Fourier analysis of a 1.2 ms run also gave 40.5 dB.
- The line bench steps the supply from 1.08 to 1.32 V in nine steps of 30 mV in one transient and samples the last 5 us of each level.
- The loop and buffer benches keep their AC analyses. Their post step reads the ngspice log and gives no figure when an operating point came from the transient fallback, so at fast_hot the two margins are not measured and stay open. The benches loopstep and bufferstep step a 1 mV source in series with each loop after power-up and estimate the margin from the overshoot; they run at every corner so the estimate can be compared with the AC figure where both exist.

The guesses picked by the supply were later replaced by guesses from each deck's own power-up, and the loop and buffer margins are now measured in a transient. The notes on operating-point guesses and on loop gain from a transient have those runs.
