# No operating point at slow_cold with the kick replica floating

## What failed

The dc bench at the locked slow_cold corner (schematic netlist, commit 684a069, runs/crossings.txt) printed no figure. Newton iteration from the power-up guesses failed, source stepping failed, and the transient fallback stopped with a time step too small and NaN at every node after 140 s. An earlier state of qbg_startup, in which XMXS held the replica node X at VDD whenever the sense node S is low, converged by Newton at the same corner in 10 s (0.6001 V). Every other crossing of the run, slow_cold at 1.32 V included, has its figure.

## Cause

A diagnostic copy of the deck with the transient fallback off (optran 1 0 0 0 1e-6 0) printed Newton's last two iterates. Every node sits at its power-up guess except X, NR and NKD of qbg_startup and the kick tail's footer node NTF, which still move (X 0.9347 V against 0.9349 V). After release S is 8.5 mV, so XMRS is off, and XMXP is off while PD_B is high. X and NR are then held only by the subthreshold current of the diode XMR and by leakage, which are smallest on the slow corner at -40 C, and Newton cannot settle them.

## Fix

Not applied here. A diagnostic copy with XMXS (X S VDD VDD, 0.5/1 um) put back converges by Newton and gives VREF = 0.60010 V. Any device that holds X near VDD after release would do, and the power-up guesses need an entry for every node that the start-up adds.

## Runs

dc bench, slow_cold, schematic netlist:

| State of qbg_startup | Result |
|---|---|
| X held by XMXS after release (working tree, 15:11 UTC) | 0.6001 V, Newton, 10 s |
| commit 684a069, X floating after release | no figure, fallback stopped, 140 s |
| commit 684a069 with XMXS put back (build/crossings/diag/dcop/holdx/) | 0.60010 V, Newton |
