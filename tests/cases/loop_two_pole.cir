two-pole loop, ideal at the cut
* T = 500 / ((1 + s/w1) (1 + s/w2)), f1 = 1 kHz, f2 = 1 MHz

* amplifier with two real poles
Vin inp 0 dc 0
E1 n1 0 inp inn 1000
R1 n1 n2 1k
C1 n2 0 159.154943n
E2 n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 159.154943p
E3 brk 0 n4 0 1

* feedback divider
Rf brk_fb inn 10k
Rg inn 0 10k
