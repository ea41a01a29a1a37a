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
- The op-amp takes its bias from its own source (a 0.8/40 um PMOS, 0.4 to 0.8 uA over the corners, off in power-down) instead of a core mirror output. A mirror-fed bias also closed a positive loop from PG through the sink back to PG, which cost about 30 deg of margin.
- With the margin regained, the Miller capacitor is 8 pF (cap_cmim 73 x 73 um), for a crossover of 110 to 145 kHz.

The power-up and wake-up transients now settle at all three corners. The loop bench gives 66 deg at typical and at slow_cold (schematic netlist).

## Attempts on the way

| Attempt | Wake-up at typical | Note |
|---|---|---|
| node A 15 pF, floor of 0.2 uA on a mirror-fed op-amp bias, Cc 15 pF | 21.3 us | first version that settled |
| kick device 0.3/0.5 um instead of 1/0.13 um | longer ringing | the start-up fired again on each dip |
| pull-up of four 0.15/100 um devices | 35.4 us | re-kicks slower but still present |
| node A 8 pF | 22.1 us | |
| Cc 12 pF, Cc 10 pF, floor doubled | 18.5, 17.2, 15.2 us | |
| no mirror-fed bias, 0.8/40 um source, Cc 15 pF | 18.9 us | margin 79 deg, crossover 61 kHz |
| the same with Cc 8 pF (kept) | 10.9 us | 7.6 us at slow_cold, 12.3 us at fast_hot |

These runs used the wakeup bench's deck at each corner with the schematic netlist, with the cell changed in a scratch copy.

The Miller capacitor was later raised to 12 pF with a wider mirror and a doubled second stage; the note on line regulation has those runs.
