* qbg_startup: start-up released by the junction branch
.subckt qbg_startup VDD VSS A B PG D1 D2 PD PD_B KICK STARTED

* weak pull-up on the sense node, 23.6 to 40.4 nA over the corners while PD is low
XMPU1 NPU PD VDD VDD sg13_lv_pmos w=0.15u l=100u as=0.05e-12 ad=0.05e-12 ps=0.9u pd=0.9u
XMPU2 KICK PD NPU VDD sg13_lv_pmos w=0.15u l=100u as=0.05e-12 ad=0.05e-12 ps=0.9u pd=0.9u

* sense: copies of the Q1 junction current, 180 nA or more once the core runs
XQS1 KICK A VSS VSS npn13G2 Nx=1 selft=0
XQS2 KICK A VSS VSS npn13G2 Nx=1 selft=0
XQS3 KICK A VSS VSS npn13G2 Nx=1 selft=0
XQS4 KICK A VSS VSS npn13G2 Nx=1 selft=0
XQS5 KICK A VSS VSS npn13G2 Nx=1 selft=0
XQS6 KICK A VSS VSS npn13G2 Nx=1 selft=0
XQS7 KICK A VSS VSS npn13G2 Nx=1 selft=0
XQS8 KICK A VSS VSS npn13G2 Nx=1 selft=0

* precharge the sense node high in power-down, so the kick starts at the PD edge
XMPRE KICK PD_B VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.09e-12 ad=0.09e-12 ps=1.2u pd=1.2u ; 1 um, low leakage when off

* replica of the mirror gate drive, biased only while the kick acts
* X over an rhigh resistor tracks the core current, which rhigh sets too. At 205 um the kick
* lands PG about 10 to 15 mV below its final value at the three corners.
XMR X X VDD VDD sg13_lv_pmos w=14.4u l=10u as=4.3e-12 ad=4.3e-12 ps=29.6u pd=29.6u
XRR X NR VSS rhigh w=0.5u l=205u
XMRS NR KICK NRF VSS sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6u pd=2.6u
XMRF NRF PD_B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6u pd=2.6u ; footer, off in power-down

* hold X at VDD in power-down, and pull it up weakly after release
* The weak pull-up, about 2 % of the replica current, keeps X defined for Newton iteration
* without snapping it up at release. Its gate is PD, so that it has no field across its
* oxide in power-down.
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

* inject two mirror currents into node A while the kick acts, so that A, which carries 15 pF
* against about 2 pF on B, keeps up with B
* The switch is an NMOS on the sense node, so the injection fades with the sense voltage.
XMJ NJ PG VDD VDD sg13_lv_pmos w=18u l=5u as=5.4e-12 ad=5.4e-12 ps=36.6u pd=36.6u
XMJS NJ KICK A VSS sg13_lv_nmos w=2u l=1u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u

* STARTED, the sense node inverted with a rising edge of about 0.3 us
XMSP STARTED KICK VDD VDD sg13_lv_pmos w=0.15u l=6u as=0.05e-12 ad=0.05e-12 ps=0.9u pd=0.9u
XMSN STARTED KICK VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09e-12 ad=0.09e-12 ps=1.2u pd=1.2u
XCST STARTED VSS cap_cmim w=8u l=8u

* op-amp held neutral while the kick acts: D2 tied to D1, so M6 does not fight the kick
* L 0.5 um, because a minimum-L switch stopped the supply bench with a time step too small
* where it opens (typical).
XMEQ D2 STARTED D1 VDD sg13_lv_pmos w=2u l=0.5u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u

* discharge nodes A and B in power-down, so that a short power-down still ends in a full kick
* Two minimum-L devices in series leak far less into A and B in operation than one.
XMDA1 A PD NDA VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6u pd=1.6u
XMDA2 NDA PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6u pd=1.6u
XMDB1 B PD NDB VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.3u pd=1.3u
XMDB2 NDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.3u pd=1.3u

* wire loads
XWNT NT VSS cparasitic c=10f
XWNKD NKD VSS cparasitic c=10f
XWNR NR VSS cparasitic c=10f
XWNJ NJ VSS cparasitic c=10f
.ends qbg_startup
