* qbg_opamp: core loop amplifier
.subckt qbg_opamp VDD VSS D1 D2 TAIL PG VCP PD_B

* bias, VSG of XMBP over XRB, into the NBIAS diode; not from the core mirror, which would
* close a positive loop on PG (design note on the op-amp bias and the supply)
XRB VDD NBS VSS rhigh w=0.5u l=320u
XMBP NBX NBS VDD VDD sg13_lv_pmos w=8u l=2u as=2.4e-12 ad=2.4e-12 ps=16.6u pd=16.6u
XMBO NBIAS NBX NBS VDD sg13_lv_pmos w=4u l=1u as=1.2e-12 ad=1.2e-12 ps=8.6u pd=8.6u
XMBL NBX PD_B NBL VSS sg13_lv_nmos w=0.5u l=80u as=0.15e-12 ad=0.15e-12 ps=1.6u pd=1.6u
XMBU NBX PD_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6u pd=1.6u ; holds XMBO off in power-down
XMBLF NBL PD_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6u pd=1.6u ; short L, off in power-down
XMB NBIAS NBIAS NBF VSS sg13_lv_nmos w=2u l=10u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u
XMBF NBF PD_B VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u ; matches the footers below

* tail, 1:1 from the diode
XMT TAIL NBIAS NTF VSS sg13_lv_nmos w=2u l=10u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u
XMTF NTF PD_B VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u ; short L, off in power-down

* core cascode bias, a long PMOS diode on one tail unit: VCP sits one diode drop plus the
* mirror's drain margin below VDD, tracking the mirror's own gate drive
XMCP VCP VCP VDD VDD sg13_lv_pmos w=2u l=20u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u
XMCS VCP NBIAS NCF VSS sg13_lv_nmos w=2u l=10u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u
XMCF NCF PD_B VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u ; short L, off in power-down

* load mirror, long for matching (pair offset budget)
XML1 D1 D1 VDD VDD sg13_lv_pmos w=4u l=10u as=1.2e-12 ad=1.2e-12 ps=8.6u pd=8.6u
XML2 D2 D1 VDD VDD sg13_lv_pmos w=4u l=10u as=1.2e-12 ad=1.2e-12 ps=8.6u pd=8.6u

* second stage, 12 units so that D2 sits where D1 does (no systematic offset)
XM6A PG D2 VDD VDD sg13_lv_pmos w=4u l=10u as=1.2e-12 ad=1.2e-12 ps=8.6u pd=8.6u
XM6B PG D2 VDD VDD sg13_lv_pmos w=4u l=10u as=1.2e-12 ad=1.2e-12 ps=8.6u pd=8.6u
XM6C PG D2 VDD VDD sg13_lv_pmos w=4u l=10u as=1.2e-12 ad=1.2e-12 ps=8.6u pd=8.6u
XM6D PG D2 VDD VDD sg13_lv_pmos w=4u l=10u as=1.2e-12 ad=1.2e-12 ps=8.6u pd=8.6u
XM6E PG D2 VDD VDD sg13_lv_pmos w=4u l=10u as=1.2e-12 ad=1.2e-12 ps=8.6u pd=8.6u
XM6F PG D2 VDD VDD sg13_lv_pmos w=4u l=10u as=1.2e-12 ad=1.2e-12 ps=8.6u pd=8.6u
XM6G PG D2 VDD VDD sg13_lv_pmos w=4u l=10u as=1.2e-12 ad=1.2e-12 ps=8.6u pd=8.6u
XM6H PG D2 VDD VDD sg13_lv_pmos w=4u l=10u as=1.2e-12 ad=1.2e-12 ps=8.6u pd=8.6u
XM6I PG D2 VDD VDD sg13_lv_pmos w=4u l=10u as=1.2e-12 ad=1.2e-12 ps=8.6u pd=8.6u
XM6J PG D2 VDD VDD sg13_lv_pmos w=4u l=10u as=1.2e-12 ad=1.2e-12 ps=8.6u pd=8.6u
XM6K PG D2 VDD VDD sg13_lv_pmos w=4u l=10u as=1.2e-12 ad=1.2e-12 ps=8.6u pd=8.6u
XM6L PG D2 VDD VDD sg13_lv_pmos w=4u l=10u as=1.2e-12 ad=1.2e-12 ps=8.6u pd=8.6u

* second-stage sink, 6x the tail, for a PG pole well above the crossover with the wide mirror gates
XM7A PG NBIAS N7F VSS sg13_lv_nmos w=2u l=10u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u
XM7B PG NBIAS N7F VSS sg13_lv_nmos w=2u l=10u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u
XM7C PG NBIAS N7F VSS sg13_lv_nmos w=2u l=10u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u
XM7D PG NBIAS N7F VSS sg13_lv_nmos w=2u l=10u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u
XM7E PG NBIAS N7F VSS sg13_lv_nmos w=2u l=10u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u
XM7F PG NBIAS N7F VSS sg13_lv_nmos w=2u l=10u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u
* The sink's footer is one tail footer wide, not six. At 12 um it leaked 11.7 nA in
* power-down (fast_hot), and at 2 um it drops under 1 mV in operation.
XM7S N7F PD_B VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u ; short L, off in power-down

* Miller compensation, 12 pF for a 120 kHz crossover with the mirror gates on PG; the nulling
* resistor is 50 squares so that its zero still leads at the crossover with rhigh and cmim at bcs
XCC D2 NCC cap_cmim w=89u l=89u
XRZ NCC PG VSS rhigh w=1u l=50u

* power-down: PG and D2 to VDD, so the mirror and the second stage are off
XMPG PG PD_B VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6u pd=4.6u
XMD2 D2 PD_B VDD VDD sg13_lv_pmos w=1u l=1u as=0.3e-12 ad=0.3e-12 ps=2.6u pd=2.6u ; 1 um: a short one leaks 2 nA into D2 at fast_hot

* wire loads
XWD2 D2 VSS cparasitic c=20f
XWPG PG VSS cparasitic c=40f
.ends qbg_opamp
