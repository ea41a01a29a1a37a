# Planted faults after the output hold

Two of the planted faults stopped doing their job once the output hold, the one-shot and the neutral op-amp were in the circuit.

## The weak kick is no longer caught

startup_weak_kick draws the node-A injection at 3/5 um instead of 18/5 um. Before, the op-amp pushed PG back against the kick while node A charged, and the core woke in 29.6 us at slow_cold. With the op-amp held neutral while the kick acts, the same slip wakes in 19.8 us at slow_cold and 14.7 us at typical (wakeup bench, extracted core), just inside the wakeup row's 20 us. The fault stays in the configuration as a listed miss in signoff/pending, and a slip in the new part guards the wake-up path: hold_count_long draws the count's capacitor 30 um a side instead of 17 um, and the wake-up takes 26 to 30 us at the three corners.

## The swapped op-amp inputs ran for minutes

opamp_inputs_swapped crosses the input pair's gates, so the core loop's feedback is positive. It was read on the startup bench. On the new circuit that bench's 10 ms ramp ran for over 17 minutes at typical without ending, and the dc bench's operating point for over 7 minutes, so a clean-clone run could not finish its faults in CI's time. The fault is now read on the wakeup bench, whose 65 us record is bounded: the faulted macro ends that record with VREF at -2 mV, the post refuses it, and the row gives no value (83 s for the three corners). signoff counts a fault as caught only where a row turns from a pass into a fail with a value, so a row without a value does not catch it (clean-clone run on commit fe6f73b). The fault is a listed miss in signoff/pending until a bounded bench gives the dead core a failing figure.
