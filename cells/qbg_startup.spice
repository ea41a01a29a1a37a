* qbg_startup: start-up released by the junction branch
.subckt qbg_startup VDD VSS A PG PD PD_B

* weak pull-up on the sense node, 23.6 to 40.4 nA over the corners while PD is low
XMPU1 NPU PD VDD VDD sg13_lv_pmos w=0.15u l=100u as=0.05e-12 ad=0.05e-12 ps=0.9u pd=0.9u
XMPU2 S PD NPU VDD sg13_lv_pmos w=0.15u l=100u as=0.05e-12 ad=0.05e-12 ps=0.9u pd=0.9u

* sense: copies of the Q1 junction current, 180 nA or more once the core runs
XQS1 S A VSS VSS npn13G2 Nx=1 selft=0
XQS2 S A VSS VSS npn13G2 Nx=1 selft=0
XQS3 S A VSS VSS npn13G2 Nx=1 selft=0
XQS4 S A VSS VSS npn13G2 Nx=1 selft=0
XQS5 S A VSS VSS npn13G2 Nx=1 selft=0
XQS6 S A VSS VSS npn13G2 Nx=1 selft=0
XQS7 S A VSS VSS npn13G2 Nx=1 selft=0
XQS8 S A VSS VSS npn13G2 Nx=1 selft=0

* precharge the sense node high in power-down, so the kick starts at the PD edge
XMPRE S PD_B VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.09e-12 ad=0.09e-12 ps=1.2u pd=1.2u ; 1 um, low leakage when off

* replica of the mirror gate drive, biased only while the kick acts
* X over an rhigh resistor tracks the core current, which rhigh sets too; X sits 32 mV above
* the final PG at slow_cold
XMR X X VDD VDD sg13_lv_pmos w=14.4u l=10u as=4.3e-12 ad=4.3e-12 ps=29.6u pd=29.6u
XRR X NR VSS rhigh w=0.5u l=131u
XMRS NR S NRF VSS sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6u pd=2.6u
XMRF NRF PD_B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6u pd=2.6u ; footer, off in power-down

* hold X at VDD in power-down, and pull it up weakly after release
* The weak pull-up, about 2 % of the replica current, keeps X defined for Newton iteration
* without snapping it up at release; its gate is PD, so that its oxide sees no field in
* power-down (design note on the power-down leakage).
XMXP X PD_B VDD VDD sg13_lv_pmos w=0.5u l=1u as=0.15e-12 ad=0.15e-12 ps=1.6u pd=1.6u
XMXW X PD VDD VDD sg13_lv_pmos w=0.15u l=100u as=0.05e-12 ad=0.05e-12 ps=0.9u pd=0.9u

* kick current, eight replica currents
XMKR NKD X VDD VDD sg13_lv_pmos w=23u l=2u as=6.9e-12 ad=6.9e-12 ps=47u pd=47u
XMKD NKD NKD VSS VSS sg13_lv_nmos w=2u l=1u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u
XMKT NT NKD NTF VSS sg13_lv_nmos w=2u l=1u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u
XMKF NTF PD_B VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u ; footer, off in power-down

* kick: a pair that sinks the kick current from PG while PG is above the replica
* The current fades as PG reaches X, so the kick moves PG only as far as the operating point.
XMKA PG PG NT VSS sg13_lv_nmos w=4u l=1u as=1.2e-12 ad=1.2e-12 ps=8.6u pd=8.6u
XMKB VDD X NT VSS sg13_lv_nmos w=4u l=1u as=1.2e-12 ad=1.2e-12 ps=8.6u pd=8.6u

* inject into node A while the kick acts
* two mirror currents into A, which carries 15 pF against about 2 pF on B, let both rise together
XMJ NJ PG VDD VDD sg13_lv_pmos w=18u l=5u as=5.4e-12 ad=5.4e-12 ps=36.6u pd=36.6u
* The switch is an NMOS on the sense node, so the injection fades with the sense voltage; a
* sharp edge here stops power-up transients with a time step too small.
XMJS NJ S A VSS sg13_lv_nmos w=2u l=1u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u

* wire loads
XWNT NT VSS cparasitic c=10f
XWNKD NKD VSS cparasitic c=10f
XWNR NR VSS cparasitic c=10f
XWNJ NJ VSS cparasitic c=10f
.ends qbg_startup
