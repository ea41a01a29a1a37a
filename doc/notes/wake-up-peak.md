# VREF peak at wake-up and power-up

When PD falls, or when the supply ramps up with PD low, VREF must rise into its band without passing 0.63 V. The macro now meets this with a bounded start-up kick and a hold inside the buffer. The wakeup and powerup benches print the peak as vref_peak_v, and the project rows wakeup_peak and powerup_peak bound it at every corner.

## What failed

The wakeup bench at typical (schematic netlist, before the change) settled in 14.6 us and met the wakeup row, but VREF peaked at 1.18 V after PD fell at 300 us. The start-up kick, a 1/0.13 um NMOS on PG, pulled PG from 1.2 V to 0.20 V against an operating value of 0.68 V. T0 went to 1.16 V, and the core loop then swung VREF through 1.18, 0.37 and 0.61 V before it settled. In the 20 us supply ramp at the start of the same run VREF reached 1.14 V.

## Cause

Three things added up.

- The kick was a switch with its gate on the precharged sense node. It released only when node A, which carries 15 pF, had charged far enough for the sense junctions to conduct. By then PG was 0.5 V below its operating value.
- Node A charges about three times slower than node B, so B led A during the start and the op-amp wound its first stage (D2) against the kick. After release the Miller capacitor had to be recharged by the 0.38 uA tail, and the core current dipped to about half before it recovered.
- The buffer ran as soon as its bias arrived, so VREF followed every swing of VCORE. When the buffer was held and released, the gates of its input pair kicked the trim tap by about 25 mV, enough for VREF to reach 0.64 V at slow_cold.

## Fix

| Block | Change |
|---|---|
| qbg_startup | The kick is a pair that sinks at most eight replica currents (about 15 uA) from PG while PG is above X. X is a diode-connected replica of the mirror biased by X over an rhigh resistor, so it sits one mirror VSG below VDD and tracks the core current over the corners. The kick fades as PG reaches the operating point, and the replica carries current only while the sense node is high. |
| qbg_startup | While the kick acts, a PG-driven source injects about two mirror currents into node A, so A and B rise together and the op-amp does not wind up. |
| qbg_buffer | A copy of IB charges a 0.6 pF timer node from 0 V. Until it crosses the inverter threshold, N1 is held high, OUT is held low and the tail is off. The tail footer is driven by the timer ramp, so the tail comes on over about 1 us. |
| qbg_buffer | 1 pF on INP cuts the kick of the pair's gates into the trim tap. |

The timer counts only while the core carries current, so it starts both at the PD edge and during a supply ramp. The hold ends 6 to 8 us after the core starts.

## Runs

The figures come from `signoff sim` with the schematic netlists of the changed cells.

| Bench | Corner | t_settle_us | vref_peak_v |
|---|---|---|---|
| wakeup | typical | 12.47 | 0.608 |
| wakeup | slow_cold | 12.99 | 0.604 |
| wakeup | fast_hot | 13.13 | 0.619 |
| wakeup, 30 mismatch samples, worst | typical | 12.81 | 0.615 |
| wakeup, 30 mismatch samples, worst | slow_cold | 14.74 | 0.611 |
| powerup | typical | | 0.605 |
| powerup | slow_cold | | 0.604 |
| powerup | fast_hot | | 0.619 |

The loop and buffer benches give 54.6, 55.8 and 54.4 deg and 73.0, 74.9 and 71.5 deg (typical, slow_cold, fast_hot), and the startup bench still reads 0.5998, 0.6001 and 0.6021 V. The supply current at typical rises from 16.83 to 16.90 uA.

The Miller slew of the core loop is unchanged (12 pF and the 0.38 uA tail, about 16 us for 0.5 V of PG at typical). It no longer sets the wake-up time, because the kick moves PG and the op-amp only trims it, but it is over the 10 us of the wake-up budget.

## Attempts on the way

These runs used a shortened copy of the wakeup deck (sleep from 80 us, wake at 100 us) at typical unless a corner is named, with the cells changed in a scratch copy.

| Attempt | Result |
|---|---|
| kick clamped by a series PMOS whose gate sits one VSG below the replica, bias from the op-amp | PG landed at 0.68 V, but B led A and the core stalled near 60 % current, 23.6 us |
| the same with injection into node A | 13.3 us, peak 0.614 V, but it needs a new port on qbg_startup and qbg_opamp, which the loop-cut wiring of the loop benches does not carry |
| PG tied to the replica through a transmission gate | 11.8 us at typical, but the power-up transient of the loop benches stopped with a time step too small at slow_cold |
| D2 tied to D1 in qbg_opamp by a timer while the start-up acts | no dip after release, 9.2 us, but with the new start-up Newton no longer converged in the loop benches at slow_cold |
| buffer footer driven by the timer without the input capacitor | VREF 0.641 V on the supply ramp at slow_cold |
| 5 pF on INP | no overshoot, but the trim tap then settled in 22 us at typical and 33 us at slow_cold |

In the loop bench at slow_cold the power-up transient also stopped with a time step too small at 20.8 us when the injection switch had minimum L and the kick nodes had no wire load. A 1 um switch and 5 to 10 fF on each kick node removed it.

## Power-down current and two transient failures after the change

The powerdown bench at fast_hot then read 126 nA against at most 100 nA. With PD high, X floated 80 mV below VDD, the 23/2 um kick mirror input leaked 7 nA, and the kick tail sank 39 nA from PG through the pair, which the op-amp's PG pull-up supplied. A PMOS on X that holds it at VDD in power-down, and a minimum-length footer under the kick tail that is off in power-down, bring it to 88.7 nA (powerdown bench, fast_hot, schematic).

The tc bench at typical and slow_cold, whose every temperature starts from a 20 us supply ramp, stopped with a time step too small at 27, 45 and 65 C, and the startup bench at slow_cold (10 ms ramp) at 6.9 ms, each at the release of the kick. The injection into node A was switched by an inverter on the sense node, which cut it off in one step. It is now an NMOS whose gate is the sense node, so the injection fades with the sense voltage, and the inverter is gone. A second pull-up that snapped X to VDD at release had the same effect and was removed. Every tc and startup run then completes, and the wake-up settles in 12.8 us at typical and 15.4 us at slow_cold (worst of 30 samples 16.1 us), with peaks of 0.608 and 0.600 V (wakeup bench, schematic).
