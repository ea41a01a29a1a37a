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
