# Error model block runs that did not converge

## What failed

The grid record of `make modelsweeps` at slow_cold put VREF at -30 C and 1.20 V at 0.598327 V, 2.4 mV below its neighbours, and so printed a grid line regulation of 9.56 mV/V against the specification's 5 mV/V (runs/model_grid.txt as recorded on commit 2cb87f5). The buffer block had given an offset of -2.64 mV at that point, against about +55 uV at -40 and -20 C. A rerun on commit 8ff687c gave the same offset and 11.5 mV/V.

## Cause

At that bias point Newton iteration, gmin stepping and source stepping all failed in the buffer deck, and ngspice took its transient operating point instead. That transient runs for 10 us, which is less than the buffer's hold timer needs: TM stood at 0.70 V in place of VDD, the tail footer was partly off, and the offset came from a buffer that had not finished starting. The model read any log without an error line, and nothing checked the terms over temperature.

The mirror block fell back in the same way more often, in its dc sweeps of PG: 9 times at typical, 15 at slow_cold and 10 at fast_hot in one model bench, and 68 times in the slow_cold grid. There the transient lands within 4e-6 of M2's current, which showed as M1 ratio errors that jumped between 1e-11 and 8e-7 from one temperature to the next. Every failing gate converged when it was solved on its own, so the failures came from the sweep's steps, and most lay where VDD - PG is below 0.42 V and the mirror is nearly off.

## Fix

- Every block deck's log must pass the project's check of the operating point (check_converged_log in qbg/loop.py), or the block run is refused and the model bench exits non-zero without a figure.
- The mirror block solves each gate voltage as its own operating point, with VDD - PG from 0.42 to 0.72 V in 2.5 mV steps, in place of a dc sweep over 0.2 to 0.9 V. In the model bench the operating points lie between 0.49 and 0.55 V.
- The mirror, start-up and buffer decks use a pivot ratio of 1e-2 and a 10 TOhm shunt on every node (0.1 pA at 1 V). With these options the failing buffer point converges by gmin stepping, and its offset is +53.7 uV.
- The mirror deck also uses a relative tolerance of 1e-3. At the project's 1e-4, Newton iteration could not settle the gate current of the cascodes (tens of pA) at about one gate voltage in 25,000 (65 C, 1.32 V, VDD - PG of 0.465 V in the typical grid), and gmin and source stepping failed there too. Against 1e-4, the ratio errors near the operating points move by 5e-6 at most over the three grids, which is under 1 uV of VREF.
- Every term of the model has a bound and a limit on its bend, the distance of one value from the straight line through its neighbours in temperature (TERM_BOUNDS in model/build.py). A term beyond either is refused with its name, temperature and supply. The -2.64 mV offset fails both.
- The buffer offset's bound was 0.5 mV. With the buffer's input pair shortened to L 12.5 um for its release (design note on the wake-up and the output hold), the converged offset reaches 0.514 mV at slow_cold (35 C, 1.08 V) and about 0.2 mV at typical, so the model bench stopped at slow_cold. The bound is now 1 mV, which still refuses the -2.64 mV run.

## Runs

Fallbacks to the transient operating point, counted in the block logs:

| Run | Before, commit 8ff687c | After, commit 49badc5 or later |
|---|---|---|
| model bench, typical (mirror block) | 9 | 0 |
| model bench, slow_cold (mirror block) | 15 | 0 |
| model bench, fast_hot (mirror block) | 10 | 0 |
| modelgrid, slow_cold (mirror and buffer blocks) | 68 and 1 | 0 |
| modelgrid, typical and fast_hot | not counted | 0 |

The first grid run with the check, before the mirror's tolerance was relaxed, was refused at typical: `error: model sweep: the mirror block did not converge: an operating point came from ngspice's transient fallback`, with no figure printed for that corner.

With each gate solved on its own over 0.35 to 0.85 V, the mirror block still fell back once at typical and twice at slow_cold with the default pivoting, and once at fast_hot with the options, there at 0.37 V. With the options but a dc sweep it fell back 3 times at typical.
