* qbg_trim: 16:1 trim tap selector
.subckt qbg_trim VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10
+ T11 T12 T13 T14 T15 VCORE

* Bit inverters, static, sized for leakage only
XI0N TRIM0_B TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XI0P TRIM0_B TRIM0 VDD VDD sg13_lv_pmos w=0.5u l=0.3u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XI1N TRIM1_B TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XI1P TRIM1_B TRIM1 VDD VDD sg13_lv_pmos w=0.5u l=0.3u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XI2N TRIM2_B TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XI2P TRIM2_B TRIM2 VDD VDD sg13_lv_pmos w=0.5u l=0.3u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XI3N TRIM3_B TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XI3P TRIM3_B TRIM3 VDD VDD sg13_lv_pmos w=0.5u l=0.3u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* Transmission gates, NMOS 0.3/0.5 um and PMOS 1/0.5 um
* Near 0.6 V at 1.08 V a minimum-L NMOS does not turn on (its threshold is highest at
* minimum L), so the NMOS has L 0.5. It is narrow because 15 NMOS gates sit at VDD over
* grounded taps in power-down, at every code, and at fast_hot each tunnels 2.5 nA at
* 1/0.5 um but 0.9 nA at 0.3/0.5 um. A gate is about 40 kOhm at slow_cold, mostly the
* PMOS, and no DC current flows through the tree.

* Level 1, TRIM0 picks the odd tap
XL1N0 L1_0 TRIM0_B T0 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL1P0 L1_0 TRIM0 T0 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL1N1 L1_0 TRIM0 T1 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL1P1 L1_0 TRIM0_B T1 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL1N2 L1_1 TRIM0_B T2 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL1P2 L1_1 TRIM0 T2 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL1N3 L1_1 TRIM0 T3 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL1P3 L1_1 TRIM0_B T3 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL1N4 L1_2 TRIM0_B T4 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL1P4 L1_2 TRIM0 T4 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL1N5 L1_2 TRIM0 T5 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL1P5 L1_2 TRIM0_B T5 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL1N6 L1_3 TRIM0_B T6 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL1P6 L1_3 TRIM0 T6 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL1N7 L1_3 TRIM0 T7 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL1P7 L1_3 TRIM0_B T7 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL1N8 L1_4 TRIM0_B T8 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL1P8 L1_4 TRIM0 T8 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL1N9 L1_4 TRIM0 T9 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL1P9 L1_4 TRIM0_B T9 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL1N10 L1_5 TRIM0_B T10 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL1P10 L1_5 TRIM0 T10 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL1N11 L1_5 TRIM0 T11 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL1P11 L1_5 TRIM0_B T11 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL1N12 L1_6 TRIM0_B T12 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL1P12 L1_6 TRIM0 T12 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL1N13 L1_6 TRIM0 T13 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL1P13 L1_6 TRIM0_B T13 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL1N14 L1_7 TRIM0_B T14 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL1P14 L1_7 TRIM0 T14 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL1N15 L1_7 TRIM0 T15 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL1P15 L1_7 TRIM0_B T15 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Level 2, TRIM1
XL2N0 L2_0 TRIM1_B L1_0 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL2P0 L2_0 TRIM1 L1_0 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL2N1 L2_0 TRIM1 L1_1 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL2P1 L2_0 TRIM1_B L1_1 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL2N2 L2_1 TRIM1_B L1_2 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL2P2 L2_1 TRIM1 L1_2 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL2N3 L2_1 TRIM1 L1_3 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL2P3 L2_1 TRIM1_B L1_3 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL2N4 L2_2 TRIM1_B L1_4 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL2P4 L2_2 TRIM1 L1_4 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL2N5 L2_2 TRIM1 L1_5 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL2P5 L2_2 TRIM1_B L1_5 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL2N6 L2_3 TRIM1_B L1_6 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL2P6 L2_3 TRIM1 L1_6 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL2N7 L2_3 TRIM1 L1_7 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL2P7 L2_3 TRIM1_B L1_7 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Level 3, TRIM2
XL3N0 L3_0 TRIM2_B L2_0 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL3P0 L3_0 TRIM2 L2_0 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL3N1 L3_0 TRIM2 L2_1 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL3P1 L3_0 TRIM2_B L2_1 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL3N2 L3_1 TRIM2_B L2_2 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL3P2 L3_1 TRIM2 L2_2 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL3N3 L3_1 TRIM2 L2_3 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL3P3 L3_1 TRIM2_B L2_3 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Level 4, TRIM3
XL4N0 VCORE TRIM3_B L3_0 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL4P0 VCORE TRIM3 L3_0 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL4N1 VCORE TRIM3 L3_1 VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL4P1 VCORE TRIM3_B L3_1 VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Wire loads
XWL3A L3_0 VSS cparasitic c=5f
XWL3B L3_1 VSS cparasitic c=5f
XWCORE VCORE VSS cparasitic c=10f

.ends qbg_trim
