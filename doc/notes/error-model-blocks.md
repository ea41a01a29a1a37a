# Block simulations of the error model

## What failed

The first model bench at typical stopped in the junction block: at 85 C the sweep of one npn13G2 from 0.2 to 0.9 V returned a current of about 1e-24 A from its second point on, with the bias column at 0 V, and no error in the log. Once that was mended, the junction law missed the sweep by 0.10 mV at 85 C for Nx=4 and 0.16 mV for Nx=8 over 1 nA to 300 nA.

## Causes

The macro's configuration turns gmin stepping off in its start-up file, because gmin stepping lands the self-biased core in false states. The block decks inherit that file. For a lone junction at 85 C, Newton iteration and source stepping failed at 0.2 V, the transient fallback settled on a state that the dc sweep could not continue from, and every later point was void.

The kit's junction is not an ideal diode at the ends of that range. Below about 2 nA a leakage adds to the forward current at 85 C, and above 100 nA the series resistances start to show, so one IS and NF cannot fit the whole range within 0.1 mV.

## Fix

The block decks restore ngspice's default start (`optran 1 1 1 100n 10u 0`), with gmin stepping, and the junction reader refuses a sweep whose bias column differs from the swept value by more than 1 nV. The law is fitted over 2 nA to 100 nA a junction, which holds the core's 4 to 60 nA, and misses the sweep by at most 62 uV (Nx=8 at 85 C). Model bench, typical, extracted core: the model then agrees with the transistors within 0.50 mV over -40 to 85 C.
