# Wake-up: kick wind-up and the output hold

## What fails

At fast_hot the op-amp's second stage pulls against the start-up kick. While the kick holds PG down, node B runs ahead of node A, the pair steers the tail to D2, D2 falls to about 0.89 V and all twelve M6 devices drive PG up. When the kick lets go, PG rises 43 mV above its final value, the core current falls by about 30 % and VCORE dips from 0.581 to 0.447 V. The buffer's hold is a timer charged by a copy of IB, which is largest at fast_hot, so it releases the buffer 3.8 us after PD falls, at the bottom of that dip, and VREF passes its final value by 2.0 %. The timer and the start-up are re-armed by PD alone, so after a PD pulse of 50 ns the core is kicked while it still runs and the buffer follows it: VREF rises 50 % above its final value at typical and 45 % at fast_hot.

The sign-off now carries these as rows: wakeup_overshoot and powerup_overshoot (highest VREF after PD falls and on the 20 us supply ramp, at most 0.5 % above the run's final value) and the pdpulse bench (PD pulses of 50 ns, 1 us and 10 us while the macro runs, back within 0.5 % in 20 us and never 0.5 % above). The settling row is met at every corner and pulse (17.5 us at most, slow_cold, 50 ns); the overshoot rows are open in signoff/pending with their figures.

## The repair that was built

These changes were built and run (wakeup, powerup and pdpulse decks at every corner, schematic blocks around the extracted core), and are kept in the history (commit 614e704, which brought them back after a first attempt):
- The op-amp held neutral while the kick acts: a PMOS (2/0.5 um) ties D2 to D1 until the sense node falls, so M6 carries the load mirror's copy of half the tail and neither fights nor helps the kick.
- The kick's replica resistor at 185 um instead of 131 um, so that the kick lands PG 17 to 20 mV below its final value at every corner instead of 27 to 57 mV.
- One hold count in qbg_pdctl: TM held at VSS while the sense node is high (in power-down and while the start-up kicks), charged by a long PMOS (0.15/100 um) with VDD across its gate, and ended one PMOS threshold below VDD. The charge current and that swing both grow with VDD and fall with the threshold, so the count is 6.3, 6.0 and 6.9 us at typical, slow_cold and fast_hot, longest where the IB copy gave its shortest.

| Figure, % above the final value | typical | slow_cold | fast_hot |
|---|---|---|---|
| after PD falls, now / with the repair | 0.19 / 0.09 | 0.33 / 0.00 | 2.00 / 1.87 |
| on the 20 us supply ramp | 0.29 / 0.00 | 0.00 / 1.49 | 2.61 / 2.65 |
| after a 50 ns PD pulse | 50.2 / 0.00 | 23.1 / 0.37 | 44.8 / 7.50 |
| after a 1 us PD pulse | 1.80 / 0.00 | 4.34 / 0.00 | 0.60 / 0.62 |
| after a 10 us PD pulse | 0.13 / 0.00 | 2.28 / 0.00 | 1.90 / 1.31 |

The wake-up took 11.5, 14.4 and 12.3 us (9.6, 12.9 and 12.9 us now).

## Why it is not in the circuit

With the repair, the power-up transients of the extracted core stopped with a time step too small 3 to 10 us after the supply ramp, at a junction of Q2 or Q3, while every node moved smoothly: in 3 to 7 of the dc bench's 30 mismatch samples (whose operating point then came from a transient fallback that ran for minutes), in the dc bench at slow_cold (18 minutes, no figure), and in the psrr, line, supply and powerdown benches at one corner or another. The log showed "The temperature limiting function received NaN" with the kit's selft on the extracted junctions. An extraction with the schematic's selft=0 on every junction ran those cases through, but the dc samples and psrr still stopped, with or without the neutral op-amp, without KLU, and with other step limits, each change moving the failure to another sample. The circuit before the repair runs every bench of the sign-off.

## What does not help the overshoot

Each was run with the wakeup deck at every corner, on top of the repair.

1. A follower kick, the kick pair with a PMOS mirror so that it drives PG both ways onto the replica. PG landed on the replica within 1 us, but the replica sits 22 mV above the final PG at slow_cold, where the core then stayed at low current and the sense did not trip within 20 us.
2. Letting the kick fade over 0.3 to 3 us (an RC on the replica's enable). The op-amp stayed tied longer while the kick pulled PG further down, and VCORE overshot by 10 to 45 %.
3. Letting the injection into node A fade over 0.5 or 1.7 us. The fast_hot PG overshoot fell from 29 to 23 and 14 mV, but at slow_cold VCORE overshot by 11 and 15 % and the sense tripped late.
4. Sensing node B instead of node A. The release came later, the fast_hot overshoot stayed, and the sense loaded B (VREF +2.5 mV).
5. Injecting into node B as well as node A, in proportion, so that the end of the injection is common mode to the pair. The fast_hot PG overshoot grew to 38 mV.
6. A hold count long enough to wait for the fast_hot core (11 us from the release). It is 10 us at slow_cold too, and the slow_cold wake-up took 18.5 us.
7. Releasing the buffer differently: its tail running through the hold, its tail on the count's ramp or on a 4 us ramp, half its tail running through the hold, its second stage let go over 3 us, a soft-start header above M6, or a 3 pF input capacitor. The pair's gates kicked the tap node by 2 to 12 % at the release, or the buffer overshot by 2 to 8 % on its own, and the 3 pF capacitor slowed the slow_cold wake-up to 23.5 us.

What is left at fast_hot is the core's own recovery after the kick (loop crossover 79 kHz there, VCORE 1.4 % above its final value about 10 us after PD falls) and the buffer's kick on the tap node when its tail comes on.
