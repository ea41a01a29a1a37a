# Wake-up: the hold, its release and the internal power-down

## The design

When PD falls, or the supply comes up, VREF rises into its band in four steps.

1. The internal power-down PD_BUF ends about 1 us after PD falls (the one-shot below). The start-up kicks PG down to a replica of its operating value while the op-amp is held neutral (D2 tied to D1 by XMEQ), and two mirror currents are injected into node A so that it keeps up with node B.
2. The start-up's sense node KICK falls once the Q1 branch carries current, and STARTED rises about 0.3 us later. STARTED releases the neutral switch and the buffer's N1 pull-up.
3. The count. KICK's fall lets TM charge from a long PMOS with VDD across its gate, and HOLDX falls when TM reaches one PMOS threshold below VDD, 5.8 to 6.8 us after STARTED. The charge current and the threshold swing both grow with VDD and shrink with the PMOS threshold, so the count does not follow the core current, which is largest where the loop is slowest. The count is also held at zero while the supply detector reads low.
4. The release. The buffer's input side runs through M1S, whose gate is the ramp RB, so OUT follows RB up to VCORE and then VCORE. During the count RB is clamped one NMOS gate drive above VSS, which puts OUT at about 0.25 V and M1 near its operating current. After HOLDX falls, RB rises past VCORE within 1 to 3 us and the buffer ends on VCORE as a plain follower.

| Net | Block | Role |
|---|---|---|
| YD | qbg_pdctl | one-shot: falls within ns on PD or a supply trip after the release, charges again through about 1 MOhm |
| PD_BUF, PD_B | qbg_pdctl | internal power-down, from YD, each through about 200 kOhm |
| KICK, STARTED | qbg_startup | sense node of the start-up and its inverse |
| TM, HOLDX, REL | qbg_pdctl | count, its end, and the end inverted |
| RB | qbg_pdctl | release ramp, the gate of the buffer's M1S |

## Why the release is built this way

The buffer's input M1 (75 um2) sits on the tap node, whose source impedance is the lower part of the R3 string, about 620 kOhm. Any change of M1's current moves its channel charge, and that charge comes out of the tap node and returns with a time constant of about 1 us. The buffer therefore must not change M1's state near the release. The variants below were run with a diagnostic copy of the wakeup deck (the macro woken after 10 us, 50 ns and 1 us of power-down, 0.05 us steps, Magic's extraction of the core for the first five rows and the one with selft=0 for the last) at the three corners, and the table gives the worst of the three wakes.

| Release | What happened | Highest VREF above final, typical / slow_cold / fast_hot |
|---|---|---|
| A third input on the feedback side, on RB falling from VDD | the tail followed RB down through M1's turn-on and dragged VCORE 3 % low; at the hand-over the output slewed | 0.27 / 0.63 / 1.54 % |
| M1S under M1, M1's source left floating in the hold | M1's source rose to INP less a threshold; when M1S closed, M1 turned on hard and VCORE dipped 17 % | 0.00 / 2.05 / 0.67 % |
| Split tail under each input, M1S as a switch between the halves | closing the switch before OUT rose doubled M1's current, and N1's release then slewed the output | 3.63 / 4.09 / 7.46 % |
| Tail on from the wake, only N1 held | M1 went from the whole tail to half at the release, kicking the tap node up by 2.7 % | 4.62 / 4.69 / 9.51 % |
| M1S under M1 with a keep-alive current, N1 held to STARTED, M1 at L 12.5 um | M1's operating point changes only where OUT starts to follow RB | 0.02 / 0.11 / 0.98 % |
| The same with RB clamped through the count | kept | 0.01 / 0.40 / 0.38 % (final sizes) |

The pair was shortened from 3/25 to 6/12.5 um at the same area, because the channel charge goes with L squared. Its gm rose with it, so Cc went from 1.2 to 3 pF and the nulling resistor from 200 to 80 kOhm, which keeps the buffer's crossover near 1 MHz.

## fast_hot and the count

At fast_hot the core loop crosses over at 79 kHz against 142 kHz at slow_cold, and after the kick PG swings 25 mV past its final value and rings through most of the count. VCORE is within 0.2 % of its final value when HOLDX falls, but about 1 % high 2 us later. The release ramp is therefore slow, one PMOS of 0.15/80 um charging RB, so that the buffer reaches VCORE after that swing. Each attempt below was run with the diagnostic deck at the three corners.

| Attempt | fast_hot peak | Cost |
|---|---|---|
| The op-amp's tail from the core current (a 2/2 um copy of the buffer bias), so that its gm holds at 85 C: crossover 121 kHz | 0.06 to 0.10 % | line regulation 6.90 mV/V at fast_hot (line bench), because the sink on NBIAS still moves with the supply; with the sink on the core current too, the second stage closed a positive loop and oscillated |
| The same with the nulling resistor at 80 squares of rhigh | 0.05 to 0.08 % | at slow_cold the zero fell into a slow doublet, the loop bench's tones did not settle and the wake-up took 18.8 us |
| STARTED rising over 2 us, so that the neutral switch lets go gradually | 0.06 to 0.58 % | slow_cold wake-up 18.3 us and a peak of 0.51 % there |
| Release ramp at 0.15/60, 0.15/100 and 0.15/80 um (the last with the one-shot's resistor at 275 um instead of 370 um) | 0.73, 0.04 and 0.38 % | slow_cold wake-up 17.3, 18.1 and 17.2 us |

The last is kept. The first would remove the ring at its cause and needs a bias that tracks the core without closing a loop through the sink, which is left open.

## Why the repair of commit 614e704 stopped power-up transients

A review run of that commit found the cause (dc bench, slow_cold, power-up transient of benches/powerup.spice). The log named a Q2 junction, but with `set ngdebug` it showed "node vdd is nan": the whole Newton solution had turned NaN, every retry started from it, and ngspice named the last VBIC instance that limited a junction voltage. The buffer's tail footer had been moved onto REL, a logic edge, while the tail nodes floated on leakage (FOOT 0.244 V, TAIL 0.448 V, C1 0.524 V, C2 0.037 V), so one 0.25 to 0.5 us step had to cross the tail's turn-on. With the largest step at 0.05 us the same circuit ran, and showed that the hard switch-on is a fault of the circuit as well: FOOT fell from 0.26 to 0.004 V in 10 ns and VCORE dipped by 7 %. The earlier version of this note put the stop on the junctions' self-heating, which was not the cause there.

The circuit above brings every held node up from a defined level. Two further causes were found while building it, with the whole-macro power-up of the tc bench (0.5 us steps):

- The extracted junctions carried the kit's selft=1 and their thermal nodes turned NaN ("The temperature limiting function received NaN"). `make extraction` now gives every extracted npn13G2 the schematic's selft=0 (qbg/selft.py), and signoff/quasibandgap.toml simulates that netlist. A junction carries at most about 1 uA at 0.7 V, a few uW for the whole array, so the self-heating left out is negligible.
- The first one-shot charged YD from a long PMOS, which barely conducts below 0.75 V of supply, so the whole macro was let go at once in the middle of a supply ramp and the kick stopped the transient. YD now charges through a resistor and follows a ramp from about 0.5 V, as the circuit did before the one-shot.

With 0.5 us steps some temperatures of the tc bench still stopped at the start-up. The short transients that power up or release run with a largest step of 0.05 us, and the tc and model benches' whole-macro power-ups with 0.2 us.

One more edge was found with the tc bench's power-up at slow_cold and -10 C, with 0.05 us steps: REL, the count's end inverted, came from an unloaded inverter and switched within one step, and the transient stopped with a time step too small. REL now rises over about 0.3 us (a weak pull-up and 0.1 pF), and the tc bench runs at every temperature of the three corners.
