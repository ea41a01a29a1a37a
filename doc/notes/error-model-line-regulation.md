# Line sensitivity missing from the error model

## What failed

The model bench on commit 8ff687c (extracted core) gave the model's line regulation as 0.76, 0.73 and 0.75 mV/V against the transistors' 1.37, 0.92 and 2.99 mV/V at typical, slow_cold and fast_hot. At fast_hot the transistors' largest trim step was 0.5998 % and the model's 0.5954 %, the unit ratio 1/168. Over temperature the model followed the transistors within 0.50, 0.69 and 0.10 mV.

## Cause

A diagnostic copy of the macro put 0 V sources in the five mirror drains, in the start-up's pin on node A and in each of the 16 tap pins of the trim tree, and ran the model bench's power-up transient at 1.08 and 1.32 V at each corner's temperature (schematic core). Each candidate term was compared with the model's block runs:

| Candidate | Seen in the macro, typical, 1.08 to 1.32 V | In the model before |
|---|---|---|
| Mirror drains at ideal nodes | I(M4) / I(M2) - 1 from -1.16e-5 to -0.42e-5 | -1.1e-5 to -0.42e-5, from the mirror block |
| M6's drain held at 0.5 V | IB_BUF at 0.25 V, M6's ratio error below 1e-4 | no line term |
| Op-amp bias against the supply | V(A) - V(B) from -90 to -144 uV | -93 to -146 uV, from the op-amp block |
| Leakage into the trim tree | -50 pA into R3 at 1.08 V, +156 pA at 1.32 V | not modelled |

The tree's switches exchange current with the taps of R3, and that current changes sign with the supply. Each current flows down the string through the units below its own tap, and through the units below the selected tap where its own tap is higher, so it adds to VCORE:

| Corner | Into R3 at 1.08 V | Into R3 at 1.32 V | Change of VCORE | Line term |
|---|---|---|---|---|
| typical, 27 C | -50 pA | +156 pA | +130 uV | 0.54 mV/V |
| slow_cold, -40 C | -10 pA | +22 pA | +29 uV | 0.12 mV/V |
| fast_hot, 85 C | -164 pA | +1050 pA | +504 uV | 2.10 mV/V |

Added to the model's figures these give 1.30, 0.85 and 2.85 mV/V, close to the transistors at every corner. The current grows with the supply on the fast corner at -40 C as well as at 85 C, which points to gate current of the switches, and at 85 C junction leakage adds to it. The two were not separated.

The same run showed a second term that the model lacked. The start-up's eight sense junctions draw their base current from node A: 4.5 nA at typical and 27 C, 1.8 nA at slow_cold and -40 C, 8.4 nA at fast_hot and 85 C. This is current that Q1 does not carry, so the junction difference across R1 falls and VREF with it: in the model at typical, 27 C and 1.20 V, the 4.46 nA lowers VREF by 0.371 mV. That is the 0.37 mV by which the model stood above the transistors at 27 C. It moves by under 3 % over the supply, so it adds little to the line figure.

## Fix

The model carries both as terms of its own, each from a block run at the corner:

| Term | Block run | Enters the model as |
|---|---|---|
| Trim tree current I_k into tap k | qbg_trim with its taps held at the core's tap voltages, at every temperature, supply and code asked for | VCORE = I4 R3(n) + sum of I_k R3(min(n, n_k)), with n the units below the selected tap and n_k those below tap k |
| Buffer input current I_in | the buffer block, the current of its input source | -I_in R3(n), drawn at the selected tap |
| Start-up current I_s | qbg_startup with A and PG held at the core's operating point | drawn from node A beside Q1 and R2A |

Model bench on commit c9fab9e (extracted core), after the fix:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Line regulation, model | 1.349 mV/V | 0.911 mV/V | 2.892 mV/V |
| Line regulation, transistors | 1.367 mV/V | 0.917 mV/V | 2.988 mV/V |
| Difference (project row model_line, at most 0.5 mV/V) | 0.018 mV/V | 0.005 mV/V | 0.095 mV/V |
| Largest trim step, model | 0.5960 % | 0.5953 % | 0.6003 % |
| Largest trim step, transistors | 0.5958 % | 0.5952 % | 0.5998 % |
| Model against transistors over temperature (model_agreement) | 0.096 mV | 0.164 mV | 0.040 mV |

The trim step at fast_hot is explained the same way: the tree's currents depend on the code, because the switches that are on change with it, and the model with them gives 0.6003 % against the transistors' 0.5998 %. The row was met at the first attempt.

## Terms of VREF

The model bench prints VREF at each temperature as its PTAT part (Q2's current through the tapped R3), its junction part (R2B's current), the trim tree's part and the buffer's offset, and the same parts as they change from 1.08 to 1.32 V. From -40 to 85 C the PTAT part rises by 114.3 mV and the junction part falls by 113.2 mV at typical (114.2 and 112.7 mV at slow_cold, 114.5 and 112.8 mV at fast_hot), so the drift that remains is the 1 to 1.5 mV between them. Over the supply at fast_hot the trim tree gives 509 uV of the model's 694 uV, the PTAT part 187 uV (the op-amp's offset) and the junction part 56 uV. The remaining misfit over temperature is largest at 85 C (-0.10 mV at typical, -0.16 mV at slow_cold), where some leakage is still not in the model.
