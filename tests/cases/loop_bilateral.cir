three-pole loop, loaded on both sides of the cut
* T = A(s) ZL / (Ro + ZL) Zg / (Rf + Zg), A(s) = 1000 / ((1 + s/w1) (1 + s/w2)),
* Zg = Rg || Rin || Cin, ZL = (Rf + Zg) || CL, f1 = 1 kHz, f2 = 500 kHz

* amplifier with two real poles and output resistance
Vin inp 0 dc 0
E1 n1 0 inp inn 1000
R1 n1 n2 1k
C1 n2 0 159.154943n
E2 n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 318.309886p
E3 n5 0 n4 0 1
Ro n5 brk 20k
CL brk 0 2p

* feedback divider with input load
Rf brk_fb inn 100k
Rg inn 0 100k
Rin inn 0 400k
Cin inn 0 1p
