# Wake-up: kick wind-up and the output hold

## What failed

At fast_hot the op-amp's second stage pulled against the start-up kick. While the kick held PG down, node B ran ahead of node A, the pair steered the tail to D2, D2 fell to about 0.89 V and all twelve M6 devices drove PG up. When the kick let go, PG rose 43 mV above its final value, the core current fell by about 30 % and VCORE dipped from 0.581 to 0.447 V. The buffer's hold was a timer charged by a copy of IB, which is largest at fast_hot, so it released the buffer 3.8 us after PD fell, at the bottom of that dip, and VREF overshot by 1.9 %. The timer was reset by PD alone, so after a PD pulse of 50 ns the core was kicked while it still ran and the buffer followed it: VREF rose 50 % above its final value at typical and 45 % at fast_hot (pdpulse bench).

## What changed

The op-amp is held neutral while the kick acts. A PMOS (XMEQ, 2/0.5 um) ties D2 to D1 until the sense node KICK falls, so M6 carries the load mirror's copy of half the tail and neither fights nor helps the kick. It is switched by STARTED, KICK inverted through a weak inverter with 0.1 pF on its output.

The kick's replica resistor is 185 um instead of 131 um. With the op-amp neutral, the kick pair alone decides where PG lands, and at 131 um it landed 27 to 57 mV below the final PG. At 185 um it lands 17 to 20 mV below at every corner, and after the release PG passes its final value by 6 mV at typical, 4 mV at slow_cold and 29 mV at fast_hot (43 mV before).

The hold is one count in qbg_pdctl, with one end, HOLD and REL, for every block that waits for a settled core:
- TM is held at VSS while KICK is high, which it is in power-down and while the start-up kicks, so the count starts when the start-up lets go, re-arms on every PD pulse (KICK is precharged high within 20 ns) and waits for the start-up on a supply ramp.
- A long PMOS (0.15/100 um) with VDD across its gate charges TM, and the count ends when TM is one PMOS threshold below VDD. The charge current and that swing both grow with VDD and fall with the PMOS threshold, so the count is 6.3 us at typical, 6.0 us at slow_cold and 6.9 us at fast_hot, where the IB copy had given its shortest count.

With the new start-up, the power-up transients of the extracted core stopped with a time step too small where its self-heating junctions turned NaN, so the macro's benches now simulate an extraction with the schematic's selft=0 (design note on the extracted operating point).

## Results

FIGURES

The fast_hot wake-up still overshoots, for a reason that the hold does not reach. After the release the fast_hot core undershoots its current, recovers in about 7 us, and VCORE passes its final value by 1.4 % before it settles, 12.2 us after PD falls. A count long enough to wait for that at fast_hot (11 us from the release) is 10 us at slow_cold too, and the slow_cold wake-up then took 18.5 us. On the 20 us supply ramp the start-up releases while the supply still rises, and the count ends before the core has settled at slow_cold and fast_hot.

## Attempts that did not help

Each was run with the wakeup deck at all three corners, schematic blocks around the extracted core.

1. A follower kick, the kick pair with a PMOS mirror so that it drives PG both ways onto the replica. PG landed on the replica within 1 us, but the replica sits 22 mV above the final PG at slow_cold, where the core then stayed at low current and the sense did not trip within 20 us.
2. Letting the kick fade over 0.3 to 3 us (an RC on the replica's enable). The op-amp stayed tied longer while the kick pulled PG further down, and VCORE overshot by 10 to 45 %.
3. Letting the injection into node A fade over 0.5 or 1.7 us. The fast_hot PG overshoot fell from 29 to 23 and 14 mV, but at slow_cold VCORE overshot by 11 and 15 % and the sense tripped late.
4. Sensing node B instead of node A. The release came later, the fast_hot overshoot stayed, and the sense loaded B (VREF +2.5 mV).
5. Injecting into node B as well as node A, in proportion, so that the end of the injection is common mode to the pair. The fast_hot PG overshoot grew to 38 mV.
6. Releasing the buffer differently: its tail running through the hold, its tail on the count's ramp or on a 4 us ramp, half its tail running through the hold, its second stage let go over 3 us, a soft-start header above M6, or a 3 pF input capacitor. The pair's gates kicked the tap node by 2 to 12 % at the release, or the buffer overshot by 2 to 8 % on its own, and the 3 pF capacitor slowed the slow_cold wake-up to 23.5 us.

What is left is the fast_hot core's own recovery after the release (loop crossover 79 kHz there) and the buffer's kick on the tap node when its tail comes on. The rows that these miss stay open in signoff/pending with their figures.

## The planted weak kick

The planted fault startup_weak_kick draws the node-A injection at 3/5 um. With the op-amp held neutral, the core still wakes in 12.8 us at typical and 16.7 us at slow_cold (wakeup deck, extracted core), so the wakeup row no longer catches it, and it stands in signoff/pending as a miss. The hold has a planted fault of its own, hold_count_long, a count capacitor of about three times its area.
