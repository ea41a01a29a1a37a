# Operating-point guesses from the power-up

## What failed

The benches that need an operating point (dc, noise and the AC loop benches) took their nodesets from benches/nodeset.spice, which picked the values of typical, slow_cold or fast_hot by the supply alone (1.08, 1.2 or 1.32 V). A crossing such as slow_cold at 1.32 V therefore got the guesses of fast_hot, and Newton iteration stopped there. The values were also out of date once the mirror had its cascodes: PG settles at 0.679 V at typical, against a guess of 0.612 V.

## Cause

Newton iteration converges only from close to the operating state, and that state moves by up to 0.19 V between corners. The junction nodes A, B, F and E follow the temperature, and the supply-side nodes (PG, the cascode sources, D1, D2, the buffer's N1) follow the supply and the process. A deck cannot pick its guesses by temperature, because ngspice knows no temperature in a .param expression (temper is undefined there).

These guess sets were tried on the dc bench, with the schematic netlist, at typical, slow_cold, fast_hot, slow_cold at 1.32 V and fast_hot at 1.08 V (a scratch configuration with the two crossings as corners):

| Guesses | Newton converges | Transient fallback |
|---|---|---|
| none (typical only) | | typical, 60 s |
| T0, VCORE and VREF only | | every corner |
| the typical state, fixed | typical, fast_hot, fast_hot at 1.08 V | slow_cold, slow_cold at 1.32 V |
| the typical state, supply-side nodes as drops below VDD | typical, fast_hot, fast_hot at 1.08 V | slow_cold, slow_cold at 1.32 V |
| the state after a power-up transient of the same deck | typical, slow_cold, slow_cold at 1.32 V | fast_hot, fast_hot at 1.08 V |

After the fallback, every corner was in its operating state (VREF 0.600 to 0.603 V).

## Fix

Every operating-point deck includes benches/powerup.spice in place of the old nodesets. Its .control section runs first: the deck powers up in a transient for 60 us with its supply ramped over 20 us, the settled values of 30 main nets are set as parameters with alterparam, and the circuit is reset. The deck's own .control section then finds the operating point from these guesses. The guesses are therefore those of the corner, crossing and mismatch sample that is being run, whatever its supply.

The ramp is a series source (Vramp, dc 0) under the supply source and is turned off by the same reset. When the supply source itself carried the ramp as a PWL, the transient fallback at fast_hot settled with every node at 0 V, as if the supply had stayed at its value at time 0.

| Bench | typical | slow_cold | slow_cold at 1.32 V | fast_hot | fast_hot at 1.08 V |
|---|---|---|---|---|---|
| dc | 0.5998 V, 9 s | 0.6001 V, 6 s | 0.6003 V, 9 s | 0.6034 V, fallback, 32 s | 0.6028 V, fallback, 20 s |
| noise | 37.1 uVrms, 7 s | 37.2 uVrms, 6 s | 36.6 uVrms, 6 s | fallback, 36 s | fallback, 34 s |
| loopac | 55.22 deg, 10 s | 56.37 deg, 8 s | 56.31 deg, 7 s | refused after the fallback, 55 s | not run |
| bufferac | 70.39 deg, 8 s | 72.07 deg, 7 s | 73.76 deg, 7 s | refused after the fallback, 60 s | not run |

At fast_hot, Newton does not converge even from this state, as the note on operating-point convergence found. The fallback lands in the operating state, and the loopac and bufferac benches refuse their AC analysis there. The noise bench does not check for the fallback, and its fast_hot figures (364 and 174 uVrms) are not valid, but its row is for typical only.

Note that Newton converged at fast_hot and at fast_hot at 1.08 V from the fixed typical guesses, in 1 to 3 s. The benches do not use them because they fail at slow_cold.
