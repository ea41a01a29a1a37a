# Core loop relaxation cycle at power-up

## What failed

The first whole-macro power-up transient (wakeup bench, typical, schematic netlist) never settled. VREF wandered between 0.35 and 0.57 V, and the inner nets showed a limit cycle of about 22 us: the start-up pulled PG down, the core overshot to about three times its current (node E at 0.24 V), the op-amp then drove PG up to cut-off, and the start-up fired again. The small-signal loop gain at the operating point (Tian probe at PG, typical) gave only 26 deg of phase margin at 153 kHz.

## Cause

Two faults worked together.

- With the junctions off, nodes A and B are plain RC nodes, and the loop factor is gm R2B [1/(1 + s R2B C_B) - 1/(1 + s R2B C_A / 3)]. It is zero at DC and turns into positive feedback at high frequency unless C_A exceeds 3 C_B. The first cut had 0.6 pF on node A against about 2 pF on node B, so the loop oscillated whenever the core passed through low current.
- The op-amp took its whole bias from the core mirror. When the core current collapsed, the op-amp's sink lost its bias and could no longer pull PG down, so only the start-up could restart the core.

The Miller capacitor of 5.4 pF also put the crossover too close to the node-B pole.

## Fix

- Node A capacitor raised to 15 pF (cap_cmim 100 x 100 um).
- An always-on floor of 0.2 to 0.3 uA (a 0.3/40 um PMOS, off in power-down) added to the op-amp bias diode, so the sink stays alive at any core current.
- Miller capacitor raised to 15 pF (cap_cmim 100 x 100 um).

With these, the power-up transient settles within 35 us at all three corners, and the loop gain at the operating point shows 63 deg at typical and 74 deg at slow_cold (scratch Tian runs with the same cells). The loop bench gives the signed-off figures.
