# Wake-up: kick wind-up and the output hold

## What failed

At fast_hot the op-amp's second stage pulled against the start-up kick. While the kick held PG down, node B ran ahead of node A, the pair steered the tail to D2, D2 fell to about 0.89 V and all twelve M6 devices drove PG up. When the kick let go, PG rose 43 mV above its final value, the core current fell by about 30 % and VCORE dipped from 0.581 to 0.447 V. The buffer's hold was a timer charged by a copy of IB, which is largest at fast_hot, so it released the buffer 3.8 us after PD fell, at the bottom of that dip, and VREF overshot by 1.9 % on its way to its final value.

## What changed

The op-amp is held neutral while the kick acts. A PMOS (XMEQ, 2/0.5 um) ties D2 to D1 until the sense node KICK falls, so M6 carries exactly the load mirror's copy of half the tail and neither fights nor helps the kick. It is switched by STARTED, KICK inverted through a weak inverter with 0.1 pF on its output. A minimum-L switch or a bare inverter output stopped the supply and powerdown benches with a time step too small where the switch opens (typical and fast_hot).

The kick's replica resistor is 185 um instead of 131 um. With the op-amp neutral, the kick pair alone decides where PG lands, and at 131 um it landed 27 to 57 mV below the final PG. At 185 um it lands 17 to 20 mV below at every corner, and PG overshoots its final value after the release by 6 mV at typical, 4 mV at slow_cold and 29 mV at fast_hot (43 mV before).

The hold is one count in qbg_pdctl, with one end, HOLD and REL, for every block that waits for a settled core:
- TM is held at VSS while KICK is high, which is in power-down and while the start-up kicks, so the count starts when the start-up lets go, re-arms on every PD pulse and waits for the start-up on a supply ramp.
- A long PMOS (0.15/100 um) with VDD across its gate charges TM, and the count ends when TM is one PMOS threshold below VDD. The charge current and that swing both grow with VDD and fall with the PMOS threshold, so the count is 6.3 us at typical, 6.0 us at slow_cold and 6.9 us at fast_hot, where the IB copy had given its shortest count.

## Results

Wakeup and powerup benches, schematic blocks around the extracted core, no mismatch:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Wake-up to 0.5 % | 11.5 us | 14.4 us | 12.3 us |
| Highest VREF after PD falls, above final | 0.09 % | 0.00 % | 1.89 % |
| Highest VREF on a 20 us supply ramp, above final | 0.00 % | 1.51 % | 2.65 % |

The fast_hot wake-up still overshoots, for a reason that the hold cannot reach. After the release the fast_hot core undershoots its current, recovers in about 7 us, and VCORE passes its final value by 1.4 % before it settles, 12.2 us after PD falls. A count long enough to wait for that at fast_hot (11 us from the release) is 10 us at slow_cold too, and the slow_cold wake-up then took 18.5 us. On the supply ramps the start-up releases while the supply still rises, and the count ends before the core has settled at slow_cold and fast_hot.

## Attempts that did not help

Each was run with the wakeup deck at all three corners (schematic blocks around the extracted core).

1. A follower kick, the kick pair with a PMOS mirror so that it drives PG both ways onto the replica. PG landed on the replica within 1 us, but the replica sits 22 mV above the final PG at slow_cold, where the core then stayed at low current and the sense never tripped within 20 us.
2. Letting the kick fade over 0.3 to 3 us (an RC on the replica's enable). The neutral op-amp stayed tied longer while the kick pulled PG further down, and VCORE overshot by 10 to 45 %.
3. Sensing node B instead of node A. The release came later, the fast_hot overshoot stayed, and the sense loaded B (VREF +2.5 mV).
4. Injecting into node B as well as node A, in proportion, so that the end of the injection is common mode to the pair. The fast_hot PG overshoot grew to 38 mV.
5. Holding the buffer with its tail running, with its tail on the count's ramp, or with its tail on a 4 us ramp, so that the release does not step the pair's source. The pair's gates kicked the tap node by 2 to 3 % at the release instead, and VREF overshot by 2 to 8 %. A 3 pF input capacitor in place of 1 pF slowed the slow_cold wake-up to 23.5 us.

What is left is the fast_hot core's own recovery after the release (loop crossover 79 kHz there). The rows wakeup_overshoot at fast_hot and powerup_overshoot at slow_cold and fast_hot stay open in signoff/pending with these figures.
