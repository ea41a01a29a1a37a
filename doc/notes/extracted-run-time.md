# Run time on the extracted core

## What failed

With the drawn core in the macro's configuration, every bench simulates the extracted netlist: 160 junctions, 874 rhigh units each with a body net of its own, and 5622 coupling capacitors. A transient step costs about four times what it does on the schematic. The wakeup bench took 2 min 28 s a run at typical (schematic 42 s), and its 30-sample row at slow_cold took 10 min 24 s on eight threads, which with the same row at typical alone fills most of CI's 30 minutes.

## What was tried

| Change | Wakeup, typical, extracted | Kept |
|---|---|---|
| as before: run to 200 us, sleep 100 us, wake at 300 us, step at most 0.05 us | 12.585 us, peak 0.60613 V, 148 s | |
| largest step 0.5 us | 12.859 us, peak 0.60700 V, 48 s | no, 0.9 mV off in the ringing after release |
| largest step 0.5 us, trtol=1 | 12.822 us, 69 s | no |
| run to 120 us, sleep 50 us, wake at 170 us, step at most 0.05 us | 12.578 us, peak 0.60608 V | yes |
| the same with the KLU solver | 12.579 us, peak 0.60608 V, 57 s | no, see below |

On the schematic the 0.05 us step is settled: 0.01 us gives 12.761 us against 12.756 us.

KLU halves the time of a transient, but not every analysis survives it on this netlist. The dc bench's operating point at typical, which converges by Newton with the sparse solver, fell back to the transient operating point. The TC sweep, several transients in one session, stopped with a time step too small at 55 C and 65 C at the end of the supply ramp, at typical and at fast_hot. The 10 ms startup ramp ran for over 20 minutes at typical and fast_hot without finishing. The single transients from uic (wakeup, loop, buffer, line, trim, psrr, powerup, supply and powerdown) ran at every corner, and the 60 wake-up samples, with figures equal to the sparse solver's within 0.01 deg, 0.01 mV/V, 0.01 dB and 0.2 mV of peak (a record of those runs at commit 3640ff3, since deleted, against the same benches with KLU).

## Fix

Those nine benches carry `.option klu`. The dc, noise, startup, TC and model benches keep the sparse solver.

The wakeup bench runs to 120 us, where VREF has been within 0.01 % of its value since 44 us at typical, sleeps for 50 us, where VREF is below 0.1 uV 10 us after PD rises, and wakes at 170 us. The settling time and the peak agree with the longer run to 7 ns and 0.05 mV.
